import numpy as np
import pytest

from model import converter, measures
from model.__main__ import main as model_main
from model.blocks import (Cdac, CdacRun, Comparators, Front, ModelError, Parameters, Settle, crossings, echoed, front_from_run,
                          kick_excess, ramp_delays, read_table)

SAMPLES = 4096
TONE_BIN = 2047


def tone(*spurs):
    """A full tone in TONE_BIN plus (bin, dBc) spurs."""
    moments = np.arange(SAMPLES)
    codes = 400 * np.sin(2 * np.pi * TONE_BIN * moments / SAMPLES + 0.3)
    for where, dbc in spurs:
        codes += 400 * 10 ** (dbc / 20) * np.sin(2 * np.pi * where * moments / SAMPLES + 1.1)
    return codes


# spectrum

def test_one_spur_sets_both_figures():
    sndr, sfdr = measures.sndr_sfdr(tone((1000, -60)), TONE_BIN)
    assert sndr == pytest.approx(60.0, abs=0.01)
    assert sfdr == pytest.approx(60.0, abs=0.01)


def test_second_spur_lowers_sndr_only():
    sndr, sfdr = measures.sndr_sfdr(tone((1000, -60), (333, -70)), TONE_BIN)
    assert sndr == pytest.approx(-10 * np.log10(1e-6 + 1e-7), abs=0.01)
    assert sfdr == pytest.approx(60.0, abs=0.01)


def test_spur_at_nyquist_counts_once():
    # every sample of a Nyquist cosine is +-a, so its power is a^2, twice a sine's
    moments = np.arange(SAMPLES)
    codes = tone() + 400 * 1e-3 * np.cos(np.pi * moments)
    assert measures.sndr_sfdr(codes, TONE_BIN)[1] == pytest.approx(60.0 - 10 * np.log10(2), abs=0.01)


def test_a_record_without_its_tone_fails():
    with pytest.raises(ModelError):
        measures.sndr_sfdr(tone()[: SAMPLES - 1], TONE_BIN)
    with pytest.raises(ModelError):
        measures.sndr_sfdr(tone(), 1000)
    codes = tone()
    codes[5] = np.nan
    with pytest.raises(ModelError):
        measures.sndr_sfdr(codes, TONE_BIN)


# agreement with the transistor codes

def test_agreement_is_the_worst_input_either_way():
    model = {0.7: 376, 0.35: 187, -0.35: -187}
    transistors = {0.7: 375, 0.35: 190, -0.35: -186}
    assert measures.agreement(model, transistors) == 3
    assert measures.agreement(transistors, model) == 3
    assert measures.agreement({0.7: 379, 0.35: 187, -0.35: -187}, transistors) == 4


def test_agreement_needs_every_transistor_input():
    with pytest.raises(ModelError):
        measures.agreement({0.7: 376}, {0.7: 376, 0.35: 187})
    with pytest.raises(ModelError):
        measures.agreement({0.7: 376}, {})


# correction, as fs_sar does it

@pytest.mark.parametrize("word, quarters, swap, expected", [
    (118, 240, False, -1),  # r = -1
    (118, 240, True, 1),  # r = -1, sign changed after the swap decision
    (0, 240, False, -60),  # r = -60
    (0, 240, True, 60),
    (121, 240, False, 1),  # r = +0.5 rounds up
    (121, 240, True, -1),
    (1023, 0, False, 511),  # saturation
    (1023, 0, True, -512),
    (0, 4095, False, -512),
    (0, 4095, True, 511),
])
def test_correction_by_hand(word, quarters, swap, expected):
    assert converter.correct([word], [swap], quarters)[0] == expected


def test_offset_estimate_keeps_two_fraction_bits():
    assert converter.offset_quarters([120] * 8) == 240
    assert converter.offset_quarters([120] * 7 + [121]) == 240
    assert converter.offset_quarters([121] * 8) == 242
    with pytest.raises(ValueError):
        converter.offset_quarters([120] * 7)


# SAR search on ideal weights

def ideal_parameters(offset=0.0):
    units = [0.5] + [float(2 ** (bit - 1)) for bit in range(1, 10)]
    cdac = Cdac(units, {"TOPP": 3e-12, "TOPN": 3e-12}, {}, {})
    run = CdacRun(top_gain=0.5, bit_mv=[0.0] * 10)
    parameters = Parameters(front=None, settle=None, comparators=Comparators([offset, offset], 0.0, 0.0),
                            cdac=cdac, run=run, temperature_c=27)
    parameters.code_zero_v, parameters.lsb_v = 0.0, 1e-3
    return parameters


def test_search_finds_the_half_lsb_word():
    words = converter.search(ideal_parameters(), [0.1005 + 1e-6, 0.1005 - 1e-6, 0.0003], converter.Noise())
    assert list(words) == [201, 200, 0]


def test_comparator_offset_moves_the_code_its_way():
    # a trip point 1 mV high at the top plates is 2 LSB of magnitude at a gain of 0.5
    words = converter.search(ideal_parameters(offset=1e-3), [0.1001], converter.Noise())
    assert words[0] == 204


# linearity

def test_missing_code_gives_dnl_of_minus_one():
    inputs = np.linspace(0, 0.1, 20001)
    codes = np.floor(inputs / 1e-3).astype(int)
    codes[codes == 50] = 51
    steps, levels, dnl, inl = measures.linearity(inputs, codes)
    assert dnl[list(steps).index(50)] == pytest.approx(-1, abs=0.02)
    assert dnl[list(steps).index(51)] == pytest.approx(1, abs=0.02)
    assert max(abs(dnl[list(steps).index(20)]), abs(dnl[list(steps).index(80)])) < 0.02


def test_falling_codes_fail():
    with pytest.raises(ModelError):
        measures.linearity([0, 1, 2] * 10, [0] * 30)


# ngspice output

def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        read_table(tmp_path / "model_front.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "model_cdac.txt"
    path.write_text("time v(topp) v(topn)\n0 0.7 0.7\n1e-9 0.7\n2e-9 0.7 0.7\n")
    with pytest.raises(ModelError):
        read_table(path)
    path.write_text("time v(topp) v(topn)\n0 0.7 0.7\n1e-9 0.7 nan\n2e-9 0.7 0.7\n")
    with pytest.raises(ModelError):
        read_table(path)


def test_log_without_its_value_fails(tmp_path):
    path = tmp_path / "model_comparator.log"
    path.write_text("main_offset_mv = 0.1 at 0.55 V\nmain_noise_uv = \n")
    assert echoed(path, "main_offset_mv") == [0.1]
    with pytest.raises(ModelError):
        echoed(path, "main_noise_uv")
    with pytest.raises(ModelError):
        echoed(path, "swap_offset_mv")


def test_front_sweep_must_rise(tmp_path):
    inputs = np.arange(-0.2, 0.8501, 0.05)
    magnitudes = 0.89 * inputs
    magnitudes[5] = magnitudes[4]
    rows = "".join(f"{x:.4f} {x:.4f} 0 0 0 0 {y:.6f}\n" for x, y in zip(inputs, magnitudes))
    (tmp_path / "model_front.txt").write_text("v-sweep v(vd) v(fn) v(fp) v(rn) v(rp) magnitude\n" + rows)
    with pytest.raises(ModelError):
        front_from_run(tmp_path)


def test_crossing_between_readings():
    assert crossings([(511, -0.25e-3), (510, -0.65e-3), (509, -1.05e-3)]) == pytest.approx([511.625])
    assert crossings([(520, 0.4e-3), (524, 2.0e-3)]) == pytest.approx([519])
    with pytest.raises(ModelError):
        crossings([(511, -0.25e-3), (510, 0.15e-3)])
    with pytest.raises(ModelError):
        crossings([(511, 0.25e-3), (511, 0.26e-3)])


def test_crossings_on_both_sides_of_a_short_msb():
    # 512 sits 26 half-LSB words (0.4 mV each) below 511, so one magnitude
    # meets a threshold on each side of the carry
    readings = [(508, 1.4e-3), (510, 2.2e-3), (511, 2.6e-3), (512, -8.0e-3), (513, -7.6e-3), (516, -6.4e-3)]
    assert crossings(readings) == pytest.approx([504.5, 532])


# command line

def test_unknown_mode_is_refused():
    assert model_main(["transistors"]) == 2
    assert model_main(["blocks", "blocks"]) == 2


@pytest.mark.parametrize("arguments", [[], ["blocks"]])
def test_either_mode_fails_outside_a_signoff_run(arguments, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_CAP", "SIGNOFF_TEMP", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    assert model_main(arguments) == 1


# kick run

def kick_table(path, levels, strobed_extra):
    """A kick.txt with one sampling edge a level: SMP falls at 100 ns into each
    200 ns frame, magnitude A is 0.9 x |level| plus its extra and B is 0.9 x |level|."""
    rows = []
    for frame, (level, extra) in enumerate(zip(levels, strobed_extra)):
        start = 200e-9 * frame
        for moment, smp in ((start + 1e-9, 1.2), (start + 99.9e-9, 1.2), (start + 100.1e-9, 0.0), (start + 199e-9, 0.0)):
            a = 0.9 * abs(level) + extra
            b = 0.9 * abs(level)
            rows.append(f"{moment:.6e} {level} {smp} {a} {b} 0.6 0.6 0.6 0.6\n")
    path.write_text("time v(vd) v(smpa) magnitude_a magnitude_b v(vinpa) v(vinna) v(vinpb) v(vinnb)\n" + "".join(rows))


def linear_front():
    inputs = np.arange(-0.2, 0.8501, 0.01)
    return Front(inputs, 0.9 * inputs)


def test_kick_excess_is_sampled_less_static(tmp_path):
    levels = [0.1, 0.2, 0.3, 0.45, 0.55, 0.6, 0.65, 0.78, -0.6]
    extra = [0.0, 0.0, 0.0, 1e-3, 2e-3, 3e-3, 1e-3, 0.0, 1e-3]
    kick_table(tmp_path / "kick.txt", levels, extra)
    found, excess = kick_excess(tmp_path, linear_front())
    assert list(found) == pytest.approx([0.1, 0.2, 0.3, 0.45, 0.55, 0.6, 0.65, 0.78])
    # +0.6 V and -0.6 V are averaged
    assert excess * 1e3 == pytest.approx([0, 0, 0, 1, 2, 2, 1, 0], abs=1e-6)


def test_kick_run_with_too_few_levels_fails(tmp_path):
    kick_table(tmp_path / "kick.txt", [0.1, 0.2, 0.3, 0.45, 0.55, 0.6, 0.65], [0.0] * 7)
    with pytest.raises(ModelError):
        kick_excess(tmp_path, linear_front())


def test_missing_or_garbled_kick_run_fails(tmp_path):
    with pytest.raises(ModelError):
        kick_excess(tmp_path, linear_front())
    (tmp_path / "kick.txt").write_text("time v(vd) v(smpa) magnitude_a magnitude_b\n0 0.1 1.2 x 0.09\n")
    with pytest.raises(ModelError):
        kick_excess(tmp_path, linear_front())


def test_swap_kick_figure_is_the_largest_excess_in_lsb(tmp_path):
    from model.__main__ import swap_kick_lsb
    levels = [0.1, 0.2, 0.3, 0.45, 0.55, 0.6, 0.65, 0.78, -0.6]
    kick_table(tmp_path / "kick.txt", levels, [0.0, 0.0, 0.0, 1e-3, -3e-3, 2e-3, 1e-3, 0.0, 1e-3])
    assert swap_kick_lsb(tmp_path) == pytest.approx(3e-3 / 0.9 / 1.85e-3, rel=1e-3)
    kick_table(tmp_path / "kick.txt", levels, [0.0, 0.0, 0.0, 1e-3, 3e-3, -2e-3, 1e-3, 0.0, 1e-3])
    assert swap_kick_lsb(tmp_path) == pytest.approx(3e-3 / 0.9 / 1.85e-3, rel=1e-3)
    (tmp_path / "kick.txt").unlink()
    with pytest.raises(ModelError):
        swap_kick_lsb(tmp_path)


# track run

def track_table(path, ramps, delay_s, gain=0.9):
    """A model_track.txt with one ramp a frame, its level reached at the SMP edge,
    and a magnitude that is gain x the input delay_s earlier."""
    rows = []
    for frame, (level, slope) in enumerate(ramps):
        edge = 100e-9 + 200e-9 * frame
        for offset, smp in ((-10e-9, 1.2), (-5e-9, 1.2), (-0.1e-9, 1.2), (0.1e-9, 0.0), (5e-9, 0.0), (10e-9, 0.0)):
            moment = edge + offset
            rows.append(f"{moment:.6e} {level + slope * offset} {smp} {gain * (level + slope * (offset - delay_s))}\n")
    path.write_text("time v(vd) v(smpa) magnitude_a\n" + "".join(rows))


def quiet_settle():
    return Settle(np.array([0.1, 0.8]), np.zeros(2), 0.0, 0.0)


BOTH_WAYS = [(0.2, 4e6), (0.2, -4e6), (0.5, 4e6), (0.5, -4e6), (0.7, 4e6), (0.7, -4e6)]


@pytest.mark.parametrize("delay_s", [3e-9, 6e-9])
def test_ramp_delays_known_answer(tmp_path, delay_s):
    track_table(tmp_path / "model_track.txt", BOTH_WAYS, delay_s)
    rise_levels, rise, fall_levels, fall = ramp_delays(tmp_path, linear_front(), quiet_settle())
    assert list(rise_levels) == pytest.approx([0.2, 0.5, 0.7])
    assert list(fall_levels) == pytest.approx([0.2, 0.5, 0.7])
    assert rise == pytest.approx([delay_s] * 3, rel=1e-3)
    assert fall == pytest.approx([delay_s] * 3, rel=1e-3)


def test_falling_ramps_lag_more_in_their_own_table(tmp_path):
    track_table(tmp_path / "model_track.txt", [ramp for ramp in BOTH_WAYS if ramp[1] > 0], 3e-9)
    rising = (tmp_path / "model_track.txt").read_text()
    track_table(tmp_path / "model_track.txt", [ramp for ramp in BOTH_WAYS if ramp[1] < 0], 4e-9)
    falling = (tmp_path / "model_track.txt").read_text().split("\n", 1)[1]
    # the falling frames follow the rising ones, 600 ns later
    shifted = []
    for line in falling.splitlines():
        words = line.split()
        shifted.append(" ".join([f"{float(words[0]) + 600e-9:.6e}"] + words[1:]))
    (tmp_path / "model_track.txt").write_text(rising + "\n".join(shifted) + "\n")
    _, rise, _, fall = ramp_delays(tmp_path, linear_front(), quiet_settle())
    assert rise == pytest.approx([3e-9] * 3, rel=1e-3)
    assert fall == pytest.approx([4e-9] * 3, rel=1e-3)


def test_ramp_delay_does_not_depend_on_the_order_of_the_ramps(tmp_path):
    track_table(tmp_path / "model_track.txt", BOTH_WAYS[::-1], 4e-9)
    assert ramp_delays(tmp_path, linear_front(), quiet_settle())[1] == pytest.approx([4e-9] * 3, rel=1e-3)


def test_level_ramped_the_same_way_twice_fails(tmp_path):
    track_table(tmp_path / "model_track.txt", BOTH_WAYS + [(0.5, 4e6)], 4e-9)
    with pytest.raises(ModelError):
        ramp_delays(tmp_path, linear_front(), quiet_settle())


def test_too_few_levels_one_way_fails(tmp_path):
    track_table(tmp_path / "model_track.txt", BOTH_WAYS[:-1], 4e-9)
    with pytest.raises(ModelError):
        ramp_delays(tmp_path, linear_front(), quiet_settle())


def test_missing_or_flat_track_run_fails(tmp_path):
    with pytest.raises(ModelError):
        ramp_delays(tmp_path, linear_front(), quiet_settle())
    track_table(tmp_path / "model_track.txt", [(level, 0.0) for level, _ in BOTH_WAYS], 4e-9)
    with pytest.raises(ModelError):
        ramp_delays(tmp_path, linear_front(), quiet_settle())


def test_level_ramped_one_way_takes_the_static_transfer(tmp_path):
    # 0.1 V falling alone, against a linear front of gain 0.9 and no excess
    track_table(tmp_path / "model_track.txt", BOTH_WAYS + [(0.1, -4e6)], 5e-9)
    _, _, fall_levels, fall = ramp_delays(tmp_path, linear_front(), quiet_settle())
    assert list(fall_levels) == pytest.approx([0.1, 0.2, 0.5, 0.7])
    assert fall == pytest.approx([5e-9] * 4, rel=1e-3)
    # an excess the run does not have reads as a delay error of excess / (gain * slope)
    settle = Settle(np.array([0.1, 0.8]), np.array([0.36e-3, 0.36e-3]), 0.0, 0.0)
    assert ramp_delays(tmp_path, linear_front(), settle)[3][0] == pytest.approx(5e-9 - 0.1e-9, rel=1e-3)
