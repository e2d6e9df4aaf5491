import pytest

from measure import kick
from measure.logfile import MeasureError

VDD = 1.2
LSB = 1.85e-3
FRAME = 200e-9
EDGE = 130e-9


def table(levels, excess_lsb, gain=0.9, step=1e-9):
    """A table as the kick deck writes it. Front end B gives gain times the level's
    magnitude. A adds the excess (in input LSB) only from 20 ns before each sampling
    edge to 20 ns after it, and 5 mV the other way outside that window, so a
    reading at the wrong edge or time is far off."""
    names = ["time", "v(vd)", "v(smpa)", "magnitude_a", "magnitude_b"]
    rows = []
    for index, (level, extra) in enumerate(zip(levels, excess_lsb)):
        for tick in range(int(FRAME / step)):
            moment = tick * step
            single = gain * abs(level)
            near = abs(moment - EDGE) < 20e-9
            strobed = single + (extra * LSB * gain if near else -5e-3)
            rows.append([index * FRAME + moment, level, VDD * (moment < EDGE), strobed, single])
    return names, rows


def write(folder, names, rows):
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    (folder / "kick.txt").write_text(text)


LEVELS = [0.1, 0.3, 0.5, 0.6, -0.6, -0.3]


def test_known_excess_and_table(tmp_path):
    write(tmp_path, *table(LEVELS, [0.0, 0.02, -0.1, 0.5, 0.05, 0.0]))
    result = kick.figures(tmp_path)
    assert result["excess_lsb"] == pytest.approx(0.5, abs=0.01)
    assert result["worst_level_v"] == pytest.approx(0.6)
    assert result["levels"] == 6
    lines = (tmp_path / kick.TABLE).read_text().split("\n")
    assert lines[0].split() == ["level_v", "excess_mv", "excess_lsb"]
    rows = {float(line.split()[0]): [float(word) for word in line.split()[1:]] for line in lines[1:] if line}
    assert sorted(rows) == sorted(LEVELS)
    assert rows[0.5][1] == pytest.approx(-0.1, abs=0.01)
    assert rows[0.5][0] == pytest.approx(-0.1 * LSB * 0.9 * 1e3, rel=0.02)


def test_excess_referred_through_the_gain():
    # the same magnitude excess in volts reads twice the LSB at half the gain
    points = [(0.3, 0.6 * 0.3 + 1e-3, 0.6 * 0.3), (0.6, 0.6 * 0.6, 0.6 * 0.6)]
    low = kick.excess(points)
    points = [(0.3, 1.2 * 0.3 + 1e-3, 1.2 * 0.3), (0.6, 1.2 * 0.6, 1.2 * 0.6)]
    high = kick.excess(points)
    assert low[0][2] == pytest.approx(1e-3 / 0.6 / LSB, rel=1e-3)
    assert low[0][2] == pytest.approx(2 * high[0][2], rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, -0.4), (-0.3, 0.4)])
def test_worst_in_both_orders(tmp_path, first, second):
    write(tmp_path, *table(LEVELS, [0.0, first, 0.0, second, 0.0, 0.0]))
    result = kick.figures(tmp_path)
    assert result["excess_lsb"] == pytest.approx(0.4, abs=0.01)
    assert result["worst_level_v"] == pytest.approx(0.6)
    write(tmp_path, *table(LEVELS, [0.0, second, 0.0, first, 0.0, 0.0]))
    result = kick.figures(tmp_path)
    assert result["excess_lsb"] == pytest.approx(0.4, abs=0.01)
    assert result["worst_level_v"] == pytest.approx(0.3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        kick.figures(tmp_path)


def test_garbled_table_fails(tmp_path):
    names, rows = table(LEVELS, [0.0] * 6)
    write(tmp_path, names, rows)
    text = (tmp_path / "kick.txt").read_text().split("\n")
    text[50] = "1e-9 0.1 garbage 0.2 0.2"
    (tmp_path / "kick.txt").write_text("\n".join(text))
    with pytest.raises(MeasureError):
        kick.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    names, rows = table(LEVELS, [0.0] * 6)
    write(tmp_path, names[:-1], [row[:-1] for row in rows])
    with pytest.raises(MeasureError):
        kick.figures(tmp_path)


def test_no_sampling_edge_fails(tmp_path):
    names, rows = table(LEVELS, [0.0] * 6)
    write(tmp_path, names, [row[:2] + [VDD] + row[3:] for row in rows])
    with pytest.raises(MeasureError):
        kick.figures(tmp_path)


def test_one_level_of_a_sign_takes_the_other_sign_gain():
    # B's gain is 0.9 for positive levels and the one negative level has no slope of its own
    points = [(0.1, 0.09, 0.09), (0.3, 0.27, 0.27), (0.6, 0.54, 0.54), (-0.3, 0.27 + 0.9 * LSB, 0.27)]
    rows = dict((level, lsb) for level, _, lsb in kick.excess(points))
    assert rows[-0.3] == pytest.approx(1.0, rel=1e-3)


def test_one_level_of_each_sign_fails(tmp_path):
    write(tmp_path, *table([0.3, -0.3], [0.0] * 2))
    with pytest.raises(MeasureError):
        kick.figures(tmp_path)


def test_garbled_gain_fails():
    # B's magnitude falls with the level: a swapped sign somewhere upstream
    points = [(0.1, 0.5, 0.5), (0.3, 0.3, 0.3), (0.6, 0.1, 0.1)]
    with pytest.raises(MeasureError):
        kick.excess(points)
