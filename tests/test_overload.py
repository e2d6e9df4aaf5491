import pytest

from measure import overload
from measure.dc import read_table
from measure.logfile import MeasureError

VDD = 1.2
SWEEP = [(0.78, 421, 0), (0.82, 443, 1), (0.9, 449, 1), (1.2, 452, 1),
         (-0.78, -422, 0), (-0.82, -444, 1), (-0.9, -450, 1), (-1.2, -452, 1)]


def write_sweep(path, frames, ovr_column=True, step=1e-9, frame=500e-9):
    names = ["time", "v(vd)", "v(smp)", "v(dvalid)"] + [f"v(dout{bit})" for bit in reversed(range(10))]
    if ovr_column:
        names.append("v(ovr)")
    rows, time = [], 0.0
    for volts, code, over in frames:
        word = code & 0x3FF
        for tick in range(int(frame / step)):
            moment = tick * step
            valid = 480e-9 <= moment < 495e-9
            row = [time + moment, volts, VDD * (moment < 125e-9), VDD * valid]
            row += [VDD * (word >> bit & 1) for bit in reversed(range(10))]
            if ovr_column:
                row.append(VDD * over * (moment >= 480e-9))
            rows.append(row)
        time += frame
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_sweep_decodes_codes_and_flag(tmp_path):
    table = read_table(write_sweep(tmp_path / "overload_codes.txt", SWEEP))
    assert overload.frames(table) == SWEEP
    assert overload.check(SWEEP) == []


def test_flag_must_follow_the_code():
    frames = list(SWEEP)
    frames[1] = (0.82, 443, 0)
    assert any("OVR 0 with code +443" in miss for miss in overload.check(frames))


def test_flag_inside_full_scale_is_a_miss():
    frames = list(SWEEP)
    frames[0] = (0.78, 433, 1)
    assert any("OVR high at +0.780 V" in miss for miss in overload.check(frames))


def test_wrapped_code_is_a_miss():
    frames = list(SWEEP)
    frames[3] = (1.2, -512, 1)
    misses = overload.check(frames)
    assert any("wrong sign" in miss for miss in misses)
    assert any("code falls" in miss for miss in misses)


@pytest.mark.parametrize("order", [1, -1])
def test_falling_code_is_found_in_either_order(order):
    frames = list(SWEEP)
    frames[1], frames[2] = (0.82, 450, 1), (0.9, 444, 1)
    frames = frames[::order]
    assert sum("code falls" in miss for miss in overload.check(frames)) == 1


def test_falling_negative_code_is_found():
    frames = list(SWEEP)
    frames[6] = (-0.9, -440, 1)
    assert any("code falls from -444 to -440" in miss for miss in overload.check(frames))


def test_missing_flag_column_fails(tmp_path):
    table = read_table(write_sweep(tmp_path / "overload_codes.txt", SWEEP, ovr_column=False))
    with pytest.raises(MeasureError):
        overload.frames(table)


def test_one_sided_sweep_fails():
    with pytest.raises(MeasureError):
        overload.check([volts_code for volts_code in SWEEP if volts_code[0] > 0])


def test_figures_fail_on_a_broken_rule(tmp_path):
    frames = list(SWEEP)
    frames[2] = (0.9, 449, 0)
    write_sweep(tmp_path / "overload_codes.txt", frames)
    with pytest.raises(MeasureError):
        overload.figures(tmp_path)


def test_figures_of_a_good_sweep(tmp_path):
    write_sweep(tmp_path / "overload_codes.txt", SWEEP)
    found = overload.figures(tmp_path)
    assert found["largest_code"] == 452 and found["smallest_code"] == -452 and found["misses"] == 0


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        overload.figures(tmp_path)
