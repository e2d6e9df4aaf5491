from pathlib import Path

import pytest

from measure import pd
from measure.logfile import MeasureError, read_values

CASES = Path(__file__).parent / "cases" / "pd"

# 0.5 uA into the core at zero input, 0.7 uA at +0.8 V, 0.45 uA at -0.8 V
CONVERTER = {
    "zero_supply_ua": -0.4, "zero_reference_ua": -0.1,
    "plus_supply_ua": -0.6, "plus_reference_ua": -0.1,
    "minus_supply_ua": -0.4, "minus_reference_ua": 0.05,
    "plus_input_ua": -1.3, "minus_input_ua": 1.2,
    "restart_us": 0.5,
}
# 0.2 uA into the logic, every control low
LOGIC = {
    "pd_logic_i_avg": -0.2e-6, "pd_logic_v": 1.2,
    "pd_trk_max": 0.0, "pd_smp_max": 0.0, "pd_cks_max": 0.0, "pd_ckc_max": 0.0, "pd_short_max": 0.0,
}


def write_logs(folder, converter=CONVERTER, logic=LOGIC):
    if converter is not None:
        (folder / pd.CONVERTER_LOG).write_text("".join(f"{name} = {value:.6g}\n" for name, value in converter.items()))
    if logic is not None:
        (folder / pd.LOGIC_LOG).write_text("".join(f"{name:<20}=  {value:.6e}\n" for name, value in logic.items()))


def test_drawn_known_answer():
    assert pd.drawn_ua(-0.6, -0.1) == pytest.approx(0.7)


def test_drawn_counts_a_returning_reference():
    assert pd.drawn_ua(-0.4, 0.05) == pytest.approx(0.45)


def test_drawn_swapped_supply_sign_fails():
    with pytest.raises(MeasureError):
        pd.drawn_ua(0.6, -0.1)


def test_worst_input_known_answer():
    found = pd.converter_figures(CONVERTER)
    assert found["converter_ua"] == pytest.approx(0.7)
    assert found["supply_ua"] == pytest.approx(0.6)
    assert found["reference_ua"] == pytest.approx(0.1)
    assert found["zero_ua"] == pytest.approx(0.5)
    assert found["minus_ua"] == pytest.approx(0.45)
    assert found["input_ua"] == pytest.approx(1.3)
    assert found["restart_us"] == pytest.approx(0.5)


def test_worst_input_in_both_orders():
    swapped = CONVERTER | {
        "plus_supply_ua": CONVERTER["minus_supply_ua"], "plus_reference_ua": CONVERTER["minus_reference_ua"],
        "minus_supply_ua": CONVERTER["plus_supply_ua"], "minus_reference_ua": CONVERTER["plus_reference_ua"],
    }
    assert pd.converter_figures(swapped)["converter_ua"] == pytest.approx(0.7)
    assert pd.converter_figures(swapped)["minus_ua"] == pytest.approx(0.7)
    assert pd.converter_figures(CONVERTER)["plus_ua"] == pytest.approx(0.7)


def test_swapped_sign_in_one_core_fails():
    with pytest.raises(MeasureError):
        pd.converter_figures(CONVERTER | {"minus_supply_ua": 0.4})


def test_missing_core_fails():
    table = dict(CONVERTER)
    del table["minus_reference_ua"]
    with pytest.raises(MeasureError):
        pd.converter_figures(table)


def test_logic_known_answer():
    assert pd.logic_ua(LOGIC) == pytest.approx(0.2)
    assert pd.logic_ua(LOGIC | {"pd_logic_i_avg": -0.4e-6}) == pytest.approx(0.4)


def test_logic_swapped_sign_fails():
    with pytest.raises(MeasureError):
        pd.logic_ua(LOGIC | {"pd_logic_i_avg": 0.2e-6})


def test_logic_control_left_high_fails():
    with pytest.raises(MeasureError):
        pd.logic_ua(LOGIC | {"pd_ckc_max": 1.2})


def test_figures_add_the_logic(tmp_path):
    write_logs(tmp_path)
    found = pd.figures(tmp_path)
    assert found["current_ua"] == pytest.approx(0.9)
    assert found["converter_ua"] == pytest.approx(0.7)
    assert found["logic_ua"] == pytest.approx(0.2)


def test_missing_logic_log_fails(tmp_path):
    write_logs(tmp_path, logic=None)
    with pytest.raises(MeasureError):
        pd.figures(tmp_path)


def test_missing_converter_log_fails(tmp_path):
    write_logs(tmp_path, converter=None)
    with pytest.raises(MeasureError):
        pd.figures(tmp_path)


def test_garbled_log_fails(tmp_path):
    write_logs(tmp_path)
    text = (tmp_path / pd.CONVERTER_LOG).read_text().replace("plus_supply_ua = -0.6", "plus_supply_ua = n/a")
    (tmp_path / pd.CONVERTER_LOG).write_text(text)
    with pytest.raises(MeasureError):
        pd.figures(tmp_path)


def test_deck_log_at_fast_and_hot():
    # ngspice's own lines from a run of the converter deck at ff_hot: 6.844 uA
    # from the supply and 0.348 uA from the reference at zero input
    found = pd.converter_figures(read_values(CASES / "ff_hot_pd.log"))
    assert found["converter_ua"] == pytest.approx(6.84409 + 0.348029)
    assert found["input_ua"] == pytest.approx(1.41666)
    assert found["restart_us"] == pytest.approx(0.383347)
