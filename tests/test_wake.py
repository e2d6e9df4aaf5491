import math

import pytest

from measure import wake
from measure.logfile import MeasureError

VDD = 1.2
FRAME = 500e-9
STEP = 1e-9
RUNNING = 1.7e-6
PD_RISE = 1010e-9
PD_FALL = 1900e-9
# The core comes back as 1 - exp(-t / 100 ns), so it enters the 1% band 460.5 ns
# after PD falls.
RECOVERY = 100e-9


def core_current(moment, back=True):
    if moment < PD_RISE:
        return RUNNING
    if moment < PD_FALL:
        return 0.0
    if not back:
        return 0.3 * RUNNING
    return RUNNING * (1 - math.exp(-(moment - PD_FALL) / RECOVERY))


def wake_table(codes, pd=True, back=True, collapse=True, valid_in_pd=False):
    """The wake deck's table: one frame a code, or none for a frame given as None.

    PD is high from 1010 ns to 1900 ns when pd is set.
    """
    names = ["time", "v(vd)", "v(pd)", "v(smp)", "v(dvalid)"] + [f"v(dout{bit})" for bit in reversed(range(10))]
    names += ["vcmt", "top_cm", "core"]
    rows, time = [], 0.0
    word = 0
    for code in codes:
        if code is not None:
            word = code & 0x3FF
        for tick in range(int(FRAME / STEP)):
            moment = time + tick * STEP
            powered_down = pd and PD_RISE <= moment < PD_FALL
            sampling = tick * STEP < 125e-9 and not powered_down
            valid = code is not None and 480e-9 <= tick * STEP < 495e-9
            valid = valid and (valid_in_pd or not powered_down)
            bits = [VDD * (word >> bit & 1) for bit in reversed(range(10))]
            current = core_current(moment, back) if pd else RUNNING
            if not collapse and powered_down:
                current = 0.5 * RUNNING
            rows.append([moment, 0.7, VDD * powered_down, VDD * sampling, VDD * valid, *bits, 0.70, 0.72, current])
        time += FRAME
    return dict(zip([name.lower() for name in names], map(list, zip(*rows))))


# two codes before PD, PD over frames 2 and 3, two wake frames, two codes after
CODES = [378, 379, None, None, None, None, 380, 377]


def test_known_answer():
    found = wake.figures_from(wake_table(CODES))
    # the first DVALID after PD rises at 3000 + 480 ns
    assert found["first_valid_us"] == pytest.approx((3480e-9 - PD_FALL) * 1e6, abs=2e-3)
    assert found["code_step_lsb"] == pytest.approx(1.5)
    assert found["restart_us"] == pytest.approx(0.4605, abs=2e-3)
    assert found["codes_before"] == 2
    assert found["codes_after"] == 2


def test_largest_step_in_both_orders():
    early = wake.figures_from(wake_table([378, 378, None, None, None, None, 382, 379]))
    late = wake.figures_from(wake_table([378, 378, None, None, None, None, 379, 382]))
    assert early["code_step_lsb"] == pytest.approx(4)
    assert late["code_step_lsb"] == pytest.approx(4)


def test_negative_step_counts():
    found = wake.figures_from(wake_table([378, 378, None, None, None, None, 374, 378]))
    assert found["code_step_lsb"] == pytest.approx(4)


def test_no_power_down_fails():
    with pytest.raises(MeasureError):
        wake.figures_from(wake_table(CODES, pd=False))


def test_reference_left_on_in_power_down_fails():
    with pytest.raises(MeasureError):
        wake.figures_from(wake_table(CODES, collapse=False))


def test_reference_not_back_fails():
    with pytest.raises(MeasureError):
        wake.figures_from(wake_table(CODES, back=False))


def test_code_in_power_down_fails():
    with pytest.raises(MeasureError):
        wake.figures_from(wake_table([378, 379, 380, None, None, None, 380, 377], valid_in_pd=True))


def test_no_code_after_power_down_fails():
    with pytest.raises(MeasureError):
        wake.figures_from(wake_table([378, 379, None, None, None, None, None, None]))


def test_missing_column_fails():
    table = wake_table(CODES)
    del table["core"]
    with pytest.raises(MeasureError):
        wake.figures_from(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        wake.figures(tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "wake_codes.txt").write_text("time v(pd)\n0 0\n1e-9 1.2V\n")
    with pytest.raises(MeasureError):
        wake.figures(tmp_path)
