import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parent.parent / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

SCHEMATIC = """* cell schematic
.subckt cell A B G VSS
xwide A G B VSS sg13_lv_nmos w=6u l=0.2u ng=2 $ two parallel units
xnarrow B G A VSS sg13_lv_nmos w=2u l=0.2u ng=1
xlong A G B VSS sg13_lv_nmos w=5u l=0.5u ng=1
.ends cell"""

EXTRACTED = """* cell, extracted by Magic
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=0.2u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=2p pd=6u as=5p ps=12u w=4u l=0.2u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.2u pre_layout=0
Cw0 A B 1.5e-15
.ends cell"""


def restored(extracted=EXTRACTED, schematic=SCHEMATIC):
    groups = merge_fingers.schematic_devices(schematic.splitlines(), "cell")
    lines = "\n".join(line for line in merge_fingers.merge(extracted.splitlines(), groups)).splitlines()
    devices = {}
    for line in lines:
        if line.startswith("x"):
            words = line.split()
            devices[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return lines, devices


def test_parallel_fingers_become_the_schematic_instances():
    _, devices = restored()
    assert sorted(devices) == ["xlong", "xnarrow", "xwide"]
    nets, values = devices["xwide"]
    assert nets == ["A", "G", "B", "VSS"]
    assert (values["w"], values["ng"]) == ("6u", "2")
    # A carries 1p + 5p and B 3p + 2p; xwide takes 6/8 of each
    assert values["ad"] == "4.5p" and values["as"] == "3.75p"
    assert values["pd"] == "12u" and values["ps"] == "10.5u"


def test_instance_drawn_the_other_way_round_gets_its_own_drain_side():
    _, devices = restored()
    nets, values = devices["xnarrow"]
    assert nets == ["B", "G", "A", "VSS"]
    assert values["ad"] == "1.25p" and values["as"] == "1.5p"
    assert values["pd"] == "3.5u" and values["ps"] == "4u"


def test_dummy_goes_and_capacitors_pass_through():
    lines, devices = restored()
    assert "xlong" in devices and not any(line.startswith("X3") for line in lines)
    assert "Cw0 A B 1.5e-15" in lines
    assert lines[1] == ".subckt cell A B G VSS" and lines[-1] == ".ends cell"


def test_width_short_of_the_schematic_fails():
    with pytest.raises(merge_fingers.NetlistError):
        restored(extracted=EXTRACTED.replace("as=5p ps=12u w=4u", "as=5p ps=12u w=3u"))


def test_group_missing_from_the_schematic_fails():
    with pytest.raises(merge_fingers.NetlistError):
        restored(schematic=SCHEMATIC.replace("xlong A G B VSS sg13_lv_nmos w=5u l=0.5u ng=1\n", ""))


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.NetlistError):
        restored(extracted=EXTRACTED.replace("w=5u l=0.5u", "w=5x l=0.5u"))


def test_missing_area_fails():
    with pytest.raises(merge_fingers.NetlistError):
        restored(extracted=EXTRACTED.replace("as=3p ", ""))


def test_file_without_subcircuit_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    with pytest.raises(SystemExit):
        merge_fingers.main(tmp_path / "empty.spice", tmp_path / "schematic.spice", tmp_path / "out.spice")
