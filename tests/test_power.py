import pytest

from measure import power
from measure.logfile import MeasureError, values

# 200 uA from VDD and 16 uA from VREF at 1.2 V, 40 uA into the logic
CONVERTER = {
    "supply_v": 1.2, "reference_v": 1.2, "i_vdd_avg": -200e-6, "i_vref_avg": -16e-6,
    "dvalid_max": 1.2, "swp_min": 0.0, "swp_max": 1.2,
    "followers_i": 100e-6, "replicas_i": 50e-6, "reference_i": 15e-6, "dividers_i": 10e-6,
    "sampling_i": 1e-6, "comparators_i": 20e-6,
}
LOGIC = {"logic_i_avg": -40e-6, "logic_v": 1.2, "logic_dvalid": 1.2}


def meas_log(table):
    """Lines as ngspice prints its measures."""
    return "".join(f"{name:<20}=  {value:.6e} from=  9.893750e-07 to=  4.489375e-06\n" for name, value in table.items())


def write_logs(folder, converter=CONVERTER, logic=LOGIC):
    if converter is not None:
        (folder / power.CONVERTER_LOG).write_text(meas_log(converter))
    if logic is not None:
        (folder / power.LOGIC_LOG).write_text(meas_log(logic))


def test_total_uw_known_answer():
    assert power.total_uw(1.2, -200e-6, 1.2, -10e-6) == pytest.approx(252.0)


def test_total_uw_counts_a_returning_reference():
    assert power.total_uw(1.2, -200e-6, 1.2, 10e-6) == pytest.approx(228.0)


def test_total_uw_swapped_sign_fails():
    with pytest.raises(MeasureError):
        power.total_uw(1.2, 200e-6, 1.2, 10e-6)


def test_figures_known_answer_and_breakdown(tmp_path):
    write_logs(tmp_path)
    found = power.figures(tmp_path)
    assert found["converter_uw"] == pytest.approx(259.2)
    assert found["logic_uw"] == pytest.approx(48.0)
    assert found["total_uw"] == pytest.approx(307.2)
    assert found["followers_uw"] == pytest.approx(120.0)
    assert found["replicas_uw"] == pytest.approx(60.0)
    assert found["reference_uw"] == pytest.approx(30.0)
    assert found["comparators_uw"] == pytest.approx(24.0)
    # VREF less the dividers, and the sampling drivers on VDD
    assert found["cdac_uw"] == pytest.approx(8.4)
    assert found["other_uw"] == pytest.approx(16.8)


def test_figures_count_both_supplies_and_the_logic(tmp_path):
    write_logs(tmp_path, converter=CONVERTER | {"i_vref_avg": -10e-6, "dividers_i": 10e-6})
    without_cdac = power.figures(tmp_path)
    assert without_cdac["total_uw"] == pytest.approx(307.2 - 7.2)
    assert without_cdac["cdac_uw"] == pytest.approx(1.2)
    write_logs(tmp_path, logic=LOGIC | {"logic_i_avg": -80e-6})
    assert power.figures(tmp_path)["total_uw"] == pytest.approx(307.2 + 48.0)


def test_swapped_supply_sign_fails(tmp_path):
    write_logs(tmp_path, converter=CONVERTER | {"i_vdd_avg": 200e-6})
    with pytest.raises(MeasureError):
        power.figures(tmp_path)


def test_swapped_logic_sign_fails(tmp_path):
    write_logs(tmp_path, logic=LOGIC | {"logic_i_avg": 40e-6})
    with pytest.raises(MeasureError):
        power.figures(tmp_path)


def test_swapped_branch_sign_fails(tmp_path):
    write_logs(tmp_path, converter=CONVERTER | {"followers_i": -100e-6})
    with pytest.raises(MeasureError):
        power.figures(tmp_path)


@pytest.mark.parametrize("missing", ["converter", "logic"])
def test_missing_log_fails(tmp_path, missing):
    write_logs(tmp_path, **{missing: None})
    with pytest.raises(MeasureError):
        power.figures(tmp_path)


def test_missing_value_fails(tmp_path):
    write_logs(tmp_path, converter={name: value for name, value in CONVERTER.items() if name != "comparators_i"})
    with pytest.raises(MeasureError):
        power.figures(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_logs(tmp_path)
    log = tmp_path / power.CONVERTER_LOG
    log.write_text(log.read_text().replace("-2.000000e-04", "-2.0e-4x"))
    with pytest.raises(MeasureError):
        power.figures(tmp_path)


def test_no_conversion_fails(tmp_path):
    write_logs(tmp_path, converter=CONVERTER | {"dvalid_max": 0.0})
    with pytest.raises(MeasureError):
        power.figures(tmp_path)
    write_logs(tmp_path, logic=LOGIC | {"logic_dvalid": 0.0})
    with pytest.raises(MeasureError):
        power.figures(tmp_path)


def test_idle_swap_comparator_fails(tmp_path):
    write_logs(tmp_path, converter=CONVERTER | {"swp_min": 1.2})
    with pytest.raises(MeasureError):
        power.figures(tmp_path)


def test_meas_lines_with_windows_are_read():
    table = values("i_vdd_avg           =  -1.500000e-04 from=  1.000000e-06 to=  2.000000e-06\n")
    assert table["i_vdd_avg"] == pytest.approx(-1.5e-4)
