import pytest

from measure import dc, offset, settle
from measure.logfile import MeasureError, values

VDD = 1.2


# dc: code decoding and code error

def frame_table(conversions, step=1e-9, frame=500e-9, droop=None):
    """A table as the dc deck writes it: each frame samples, then shows its code.

    VCMT sits at 0.70 V and the top plates at 0.72 V, except in the frame whose
    index is droop, where both are 50 mV lower from 400 ns on.
    """
    names = ["time", "v(vd)", "v(smp)", "v(dvalid)"] + [f"v(dout{bit})" for bit in reversed(range(10))]
    names += ["vcmt", "top_cm"]
    rows, time = [], 0.0
    for index, (volts, code) in enumerate(conversions):
        word = code & 0x3FF
        for tick in range(int(frame / step)):
            moment = tick * step
            sampling = moment < 125e-9
            valid = 480e-9 <= moment < 495e-9
            bits = [VDD * (word >> bit & 1) for bit in reversed(range(10))]
            low = 0.05 if index == droop and moment >= 400e-9 else 0.0
            rows.append([time + moment, volts, VDD * sampling, VDD * valid, *bits, 0.70 - low, 0.72 - low])
        time += frame
    return names, rows


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_conversions_decode_signed_codes(tmp_path):
    write(tmp_path / "dc_codes.txt", *frame_table([(0.35, 189), (-0.35, -190), (0.004, 2)]))
    found = dc.conversions(dc.read_table(tmp_path / "dc_codes.txt"))
    assert found == [(0.35, 189), (-0.35, -190), (0.004, 2)]


def test_code_error_known_answer():
    # gain 540 codes/V; one point 3 codes off
    points = [(0.7, 378), (-0.7, -378), (0.35, 189 + 3), (-0.35, -189), (0.05, 27), (-0.05, -27)]
    gain, error = dc.code_error(points)
    assert gain == pytest.approx(540, abs=1.0)
    assert error == pytest.approx(3, abs=0.3)


def test_code_error_catches_halved_gain_on_one_side():
    points = [(0.7, 378), (-0.7, -189), (0.35, 189), (-0.35, -95)]
    _, error = dc.code_error(points)
    assert error > 50


def test_code_error_needs_both_signs():
    with pytest.raises(MeasureError):
        dc.code_error([(0.7, 378), (0.35, 189)])


def test_figures_keep_full_scale_out_of_the_fit(tmp_path):
    inner = [(0.7, 378), (-0.7, -378), (0.35, 189), (-0.35, -189), (0.05, 27), (-0.05, -27), (0.004, 2), (-0.004, -3)]
    clipped = [(0.8, 400), (-0.8, -432)]
    write(tmp_path / "dc_codes.txt", *frame_table(inner + clipped))
    result = dc.figures(tmp_path)
    assert result["code_error_lsb"] < 1
    assert result["fullscale_error_lsb"] == pytest.approx(32, abs=1)
    assert result["conversions"] == 10


def test_levels_at_the_last_strobe(tmp_path):
    # the strobe falls 437.5 ns into a frame, after the droop at 400 ns and
    # before the next frame, so only the drooping frame reads low
    points = [(0.7, 378), (-0.7, -378), (0.8, 432)]
    for droop in (0, 1):
        write(tmp_path / "dc_codes.txt", *frame_table(points, droop=droop))
        result = dc.figures(tmp_path)
        assert result["vcmt_min_v"] == pytest.approx(0.65)
        assert result["vcmt_max_v"] == pytest.approx(0.70)
        assert result["top_cm_min_v"] == pytest.approx(0.67)
        assert result["top_cm_max_v"] == pytest.approx(0.72)


def test_table_without_levels_fails(tmp_path):
    names, rows = frame_table([(0.35, 189), (-0.35, -190)])
    write(tmp_path / "dc_codes.txt", names[:-2], [row[:-2] for row in rows])
    with pytest.raises(MeasureError):
        dc.conversions(dc.read_table(tmp_path / "dc_codes.txt"))


def test_garbled_table_fails(tmp_path):
    names, rows = frame_table([(0.35, 189), (-0.35, -190)])
    write(tmp_path / "dc_codes.txt", names, rows)
    text = (tmp_path / "dc_codes.txt").read_text().replace("1.200000e+00", "1.2e+0x", 1)
    (tmp_path / "dc_codes.txt").write_text(text)
    with pytest.raises(MeasureError):
        dc.read_table(tmp_path / "dc_codes.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        dc.figures(tmp_path)


def test_no_conversion_fails(tmp_path):
    names, rows = frame_table([(0.35, 189)])
    rows = [row[:3] + [0.0] + row[4:] for row in rows]
    write(tmp_path / "dc_codes.txt", names, rows)
    with pytest.raises(MeasureError):
        dc.conversions(dc.read_table(tmp_path / "dc_codes.txt"))


# settle: worst case in either order

def test_settle_known_answer_and_worst_in_both_orders():
    first = values("err_full_up_mv = 0.2\nerr_flip_down_mv = -0.6\nlsb_out_mv = 1.6\n")
    second = values("err_flip_down_mv = -0.6\nerr_full_up_mv = 0.2\nlsb_out_mv = 1.6\n")
    assert settle.settle_error_lsb(first) == (pytest.approx(0.375), "err_flip_down_mv")
    assert settle.settle_error_lsb(second) == (pytest.approx(0.375), "err_flip_down_mv")


def test_settle_missing_lsb_fails():
    with pytest.raises(MeasureError):
        settle.settle_error_lsb(values("err_full_up_mv = 0.2\n"))


def test_settle_no_case_fails():
    with pytest.raises(MeasureError):
        settle.settle_error_lsb(values("lsb_out_mv = 1.6\n"))


# offset: referral to the input

def test_offset_known_answer_and_sign():
    # the top plates fall 0.4 mV per input mV, so -1.2 mV at zero input balances at -3 mV
    assert offset.residual_mv(-1.2, -9.2, 20) == pytest.approx(-3.0)
    assert offset.residual_mv(1.2, -6.8, 20) == pytest.approx(3.0)


def test_offset_dead_step_fails():
    with pytest.raises(MeasureError):
        offset.residual_mv(1.0, 1.0, 20)


def test_offset_missing_value_fails(tmp_path):
    (tmp_path / "run.log").write_text("top_zero_mv = 1.0\nstep_mv = 20\n")
    with pytest.raises(MeasureError):
        offset.figures(tmp_path)
