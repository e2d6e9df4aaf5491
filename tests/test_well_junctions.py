import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

spec = importlib.util.spec_from_file_location("well_junctions", Path(__file__).parent.parent / "scripts" / "well_junctions.py")
well_junctions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(well_junctions)

NETLIST = """* cell, extracted
.subckt cell OUT SRC VDD VSS
Cw0 OUT VSS 1e-15
.ends cell"""


def draw(path, nwell_net="OUT", isolated_net="SRC", ring_net="VDD", nwell_size=10.0, labels=True):
    """A 10 um n-well with its tap, an isolated p-well whose opening is 10 um square
    in a 2 um ring, and a substrate tie, each tapped up to a labelled Metal1 pad."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def tap(x, y, p_type, net):
        box(well_junctions.ACTIV, x, y, x + 1, y + 1)
        if p_type:
            box(well_junctions.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        box(well_junctions.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)
        box((8, 0), x, y, x + 1, y + 1)
        if labels:
            top.shapes(layout.layer(8, 25)).insert(db.DText(net, db.DTrans(x + 0.5, y + 0.5)))

    box(well_junctions.NWELL, 0, 0, nwell_size, nwell_size)
    tap(1, 1, False, nwell_net)

    ring = db.Region(db.Box(20000, 0, 34000, 14000)) - db.Region(db.Box(22000, 2000, 32000, 12000))
    top.shapes(layout.layer(*well_junctions.NWELL)).insert(ring)
    box(well_junctions.NBULAY, 20.5, 0.5, 33.5, 13.5)
    tap(20.3, 0.3, False, ring_net)
    tap(24, 4, True, isolated_net)

    tap(40, 0, True, "VSS")
    layout.write(str(path))
    return path


def test_known_wells_and_their_nets(tmp_path):
    found = sorted(well_junctions.wells(draw(tmp_path / "cell.gds")))
    assert len(found) == 2
    isolated, nwell = found
    assert isolated[:3] == ("isolated", "SRC", "VDD")
    assert isolated[3] == pytest.approx(100.0) and isolated[4] == pytest.approx(40.0)
    assert nwell[:3] == ("nwell", "OUT", "VSS")
    assert nwell[3] == pytest.approx(100.0) and nwell[4] == pytest.approx(40.0)


def test_capacitance_at_zero_and_at_the_built_in_voltage():
    # n-well: 70.13 aF/um2 x 100 + 471.3 aF/um x 40 + 389.8 aF/um x 14.4
    assert well_junctions.capacitance("nwell", 100.0, 40.0, 0.0) == pytest.approx(31.479e-15, rel=1e-4)
    # isolated p-well: 967.2 aF/um2 x 100 + 436 aF/um x (40 - 3)
    assert well_junctions.capacitance("isolated", 100.0, 40.0, 0.0) == pytest.approx(112.852e-15, rel=1e-4)
    area_only = well_junctions.capacitance("isolated", 100.0, 3.0, 0.7312)
    assert area_only == pytest.approx(96.72e-15 / 2 ** 0.3436, rel=1e-4)


def test_capacitors_carry_the_well_and_its_bias(tmp_path):
    found = well_junctions.wells(draw(tmp_path / "cell.gds"))
    lines = well_junctions.capacitors(found, {"OUT": 0.0, "SRC": 0.0})
    assert lines[0].startswith("Cwell_src_1 SRC VDD 112.9f ")
    assert lines[1].startswith("Cwell_out_1 OUT VSS 31.48f ")
    wider = well_junctions.capacitors(well_junctions.wells(draw(tmp_path / "wide.gds", nwell_size=20.0)),
                                      {"OUT": 0.0, "SRC": 0.0})
    assert float(wider[1].split()[3][:-1]) > 1.5 * 31.48


def test_more_reverse_bias_less_capacitance():
    low = well_junctions.capacitance("nwell", 100.0, 40.0, 0.2)
    high = well_junctions.capacitance("nwell", 100.0, 40.0, 0.9)
    assert high < low < well_junctions.capacitance("nwell", 100.0, 40.0, 0.0)
    with pytest.raises(well_junctions.LayoutError):
        well_junctions.capacitance("nwell", 100.0, 40.0, -0.1)


def test_wells_on_supplies_are_left_out(tmp_path):
    found = well_junctions.wells(draw(tmp_path / "cell.gds", nwell_net="VDD", isolated_net="VSS"))
    assert found == []


def test_lines_go_before_ends():
    lines = well_junctions.add(NETLIST.splitlines(), ["Cwell_out_1 OUT VSS 1f"], "cell.gds")
    assert lines[-1] == ".ends cell" and lines[-2] == "Cwell_out_1 OUT VSS 1f"
    with pytest.raises(well_junctions.LayoutError):
        well_junctions.add(NETLIST.splitlines()[:-1], [], "cell.gds")


def test_missing_or_garbled_input_fails(tmp_path):
    gds = draw(tmp_path / "cell.gds")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(SystemExit):
        well_junctions.main([str(tmp_path / "none.gds"), str(netlist), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        well_junctions.main([str(gds), str(netlist), str(tmp_path / "out.spice"), "OUT=0.7"])
    with pytest.raises(SystemExit):
        well_junctions.main([str(gds), str(netlist), str(tmp_path / "out.spice"), "OUT=high", "SRC=0.7"])
    with pytest.raises(well_junctions.LayoutError):
        well_junctions.wells(draw(tmp_path / "bare.gds", labels=False))
    with pytest.raises(well_junctions.LayoutError):
        well_junctions.wells(draw(tmp_path / "narrow.gds", nwell_size=2.5))
    well_junctions.main([str(gds), str(netlist), str(tmp_path / "out.spice"), "OUT=0.7", "SRC=0.7"])
    assert "Cwell_out_1 OUT VSS" in (tmp_path / "out.spice").read_text()
