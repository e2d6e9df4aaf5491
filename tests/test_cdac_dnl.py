from pathlib import Path

import pytest

from measure import cdac_dnl
from measure.logfile import MeasureError

CASES = Path(__file__).parent / "cases" / "cdac_dnl"
UNIT_V = 0.8e-3


def difference(code, extra_units, frame):
    """Top-plate difference at a code: UNIT_V a unit, one unit a code, the extra
    units of each transition added to every code from it up, and a sampled charge
    that differs from frame to frame."""
    units = code + sum(extra for start, extra in extra_units.items() if code >= start)
    return UNIT_V * units - (0.2, 0.07, -0.21)[frame]


def table(extra_units, step=1e-9):
    """A table as the deck writes it. Each reading holds for 2 ns around its read
    moment, and every other time carries 0.4 V, so a reading at the wrong time is
    far off."""
    moments = {}
    for frame, codes in enumerate(cdac_dnl.FRAMES):
        for slot, code in enumerate(codes):
            moments[round(cdac_dnl.read_moment(frame, slot) / step)] = difference(code, extra_units, frame)
    rows = []
    last = max(moments) + 3
    for tick in range(last):
        near = [value for centre, value in moments.items() if abs(tick - centre) <= 1]
        topp = 0.7 + (near[0] if near else 0.4) / 2
        topn = 0.7 - (near[0] if near else 0.4) / 2
        rows.append([tick * step, topp, topn, 0.0])
    return ["time", "v(topp)", "v(topn)", "v(cmp)"], rows


def write(folder, names, rows):
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    (folder / cdac_dnl.TABLE).write_text(text)


def test_exact_binary_array_has_no_dnl(tmp_path):
    write(tmp_path, *table({}))
    result = cdac_dnl.figures(tmp_path)
    for code in cdac_dnl.TRANSITIONS:
        assert result[f"dnl_lsb_{code}"] == pytest.approx(0.0, abs=1e-6)
    assert result["lsb_top_mv"] == pytest.approx(0.8, rel=1e-6)


def test_wide_mid_code(tmp_path):
    # half a unit extra from code 256 up: the span is 511.5 units, so the LSB is
    # 511.5/511 units and the mid-code step 1.5 units
    write(tmp_path, *table({256: 0.5}))
    result = cdac_dnl.figures(tmp_path)
    lsb_units = 511.5 / 511
    assert result["dnl_lsb_256"] == pytest.approx(1.5 / lsb_units - 1, abs=1e-5)
    assert result["dnl_lsb_128"] == pytest.approx(1 / lsb_units - 1, abs=1e-5)
    assert result["dnl_worst_lsb"] == pytest.approx(0.4985, abs=1e-3)
    assert result["dnl_worst_code"] == 256
    assert result["lsb_top_mv"] == pytest.approx(0.8 * lsb_units, rel=1e-6)


def test_narrow_step_gives_negative_dnl(tmp_path):
    write(tmp_path, *table({8: -0.25}))
    result = cdac_dnl.figures(tmp_path)
    lsb_units = 510.75 / 511
    assert result["dnl_lsb_8"] == pytest.approx(0.75 / lsb_units - 1, abs=1e-5)
    assert result["dnl_lsb_16"] == pytest.approx(1 / lsb_units - 1, abs=1e-5)
    assert result["dnl_worst_lsb"] == pytest.approx(0.2495, abs=1e-3)
    assert result["dnl_worst_code"] == 8


@pytest.mark.parametrize("first, second", [(0.3, -0.45), (-0.45, 0.3)])
def test_worst_in_both_orders(tmp_path, first, second):
    write(tmp_path, *table({16: first, 64: second}))
    result = cdac_dnl.figures(tmp_path)
    worst = 16 if abs(first) > abs(second) else 64
    assert result["dnl_worst_code"] == worst
    assert result["dnl_worst_lsb"] == pytest.approx(max(abs(first), abs(second)), abs=5e-3)


def test_nominal_run(tmp_path):
    # the rows either side of each read moment of the nominal run at the typical corner
    (tmp_path / cdac_dnl.TABLE).write_text((CASES / "tt_nominal.txt").read_text())
    result = cdac_dnl.figures(tmp_path)
    assert result["dnl_lsb_256"] == pytest.approx(-0.0071, abs=2e-4)
    assert result["dnl_lsb_128"] == pytest.approx(0.0236, abs=2e-4)
    assert result["dnl_worst_code"] == 128
    assert result["lsb_top_mv"] == pytest.approx(0.8107, abs=1e-4)


def test_falling_difference_fails(tmp_path):
    names, rows = table({})
    write(tmp_path, names, [[row[0], row[2], row[1], row[3]] for row in rows])
    with pytest.raises(MeasureError):
        cdac_dnl.figures(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        cdac_dnl.figures(tmp_path)


def test_garbled_table_fails(tmp_path):
    names, rows = table({})
    write(tmp_path, names, rows)
    lines = (tmp_path / cdac_dnl.TABLE).read_text().split("\n")
    lines[len(lines) // 2] = "1.2e-06 0.7 garbled 0"
    (tmp_path / cdac_dnl.TABLE).write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        cdac_dnl.figures(tmp_path)


def test_short_table_fails(tmp_path):
    names, rows = table({})
    write(tmp_path, names, rows[: len(rows) // 2])
    with pytest.raises(MeasureError):
        cdac_dnl.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    names, rows = table({})
    write(tmp_path, ["time", "v(topp)", "v(cmp)"], [[row[0], row[1], row[3]] for row in rows])
    with pytest.raises(MeasureError):
        cdac_dnl.figures(tmp_path)
