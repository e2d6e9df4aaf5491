import math

import numpy as np
import pytest

from measure import tone
from measure.logfile import MeasureError
from model import converter, measures
from model.__main__ import main as model_main
from model.blocks import Cdac, CdacRun, Comparators, Front, Parameters, Settle

VDD = 1.2
IDEAL_LSB_V = 1.6 / 1024
STEP_S = 5e-9
SMP_FALL_S = 112.5e-9  # between two points of the table
IDEAL_SNDR_DB = 6.02 * 10 + 1.76


def ideal_codes(volts):
    return np.clip(np.round(np.asarray(volts) / IDEAL_LSB_V), -512, 511).astype(int)


def chunk_table(signal, chunk, frames=None, amplitude=1.0, codes_at=lambda moment: moment, sign=1, lead=None):
    """A chunk table as the tone deck writes it: eight offset frames without DVALID,
    then one frame a sample, each coded by an ideal quantizer at codes_at(its edge)."""
    frames = signal.chunk_samples if frames is None else frames
    lead = chunk * signal.chunk_samples * tone.FRAME_S if lead is None else lead

    def level(moments):
        return amplitude * signal.level(np.asarray(moments) + lead)

    names = ["time", "vd", "smp", "dvalid"] + [f"dout{bit}" for bit in reversed(range(10))] + ["vcmt", "top_cm"]
    lines = [" ".join(names)]
    ticks = int(tone.FRAME_S / STEP_S)
    for frame in range(tone.OFFSET_FRAMES + frames):
        start = frame * tone.FRAME_S
        normal = frame >= tone.OFFSET_FRAMES
        word = 0
        if normal:
            word = int(sign * ideal_codes(level(codes_at(start + SMP_FALL_S)))) & 0x3FF
        bits = " ".join(f"{VDD * (word >> bit & 1):g}" for bit in reversed(range(10)))
        for tick in range(ticks):
            moment = tick * STEP_S
            sampling = moment < SMP_FALL_S
            valid = normal and 480e-9 <= moment < 495e-9
            lines.append(f"{start + moment:.9e} {level(start + moment):.9e} {VDD * sampling:g} {VDD * valid:g} {bits} 0.7 0.72")
    return "\n".join(lines) + "\n"


def write_chunks(folder, signal, **changes):
    for chunk in range(signal.chunks):
        (folder / f"tone_{chunk}_codes.txt").write_text(chunk_table(signal, chunk, **changes))


FULL = tone.Tone(bin=117, samples=256, chunks=4, phase=0.613, dbfs=0.0)
BENCH = tone.Tone(bin=29, samples=64, chunks=4, phase=0.613, dbfs=-1.0)


# transistor record

def test_ideal_quantizer_known_answer(tmp_path):
    write_chunks(tmp_path, FULL)
    record = tone.read_record(tmp_path, FULL)
    sndr, _ = measures.sndr_sfdr(record.codes, FULL.bin)
    assert sndr == pytest.approx(IDEAL_SNDR_DB, abs=0.3)
    gain, delay = tone.check_fit(FULL, record.instants, record.codes, 1 / IDEAL_LSB_V, "transistors")
    assert gain * IDEAL_LSB_V == pytest.approx(1, abs=0.002)
    assert abs(delay) < 0.1e-9


def test_record_keeps_the_global_order(tmp_path):
    write_chunks(tmp_path, BENCH)
    record = tone.read_record(tmp_path, BENCH)
    expected = tone.OFFSET_FRAMES * tone.FRAME_S + SMP_FALL_S + tone.FRAME_S * np.arange(64)
    assert record.instants == pytest.approx(expected, abs=1e-12)
    assert list(record.codes) == list(ideal_codes(BENCH.level(expected)))
    assert list(np.flatnonzero(record.after_offset)) == list(range(0, 64, 16))


def test_half_amplitude_loses_six_db(tmp_path):
    half = tone.Tone(FULL.bin, FULL.samples, FULL.chunks, FULL.phase, -20 * math.log10(2))
    write_chunks(tmp_path, half)
    sndr, _ = measures.sndr_sfdr(tone.read_record(tmp_path, half).codes, half.bin)
    assert sndr == pytest.approx(IDEAL_SNDR_DB - 6.02, abs=0.5)


def test_codes_at_half_gain_fail(tmp_path):
    write_chunks(tmp_path, BENCH)
    record = tone.read_record(tmp_path, BENCH)
    with pytest.raises(MeasureError):
        tone.check_fit(BENCH, record.instants, record.codes // 2, 1 / IDEAL_LSB_V, "transistors")
    with pytest.raises(MeasureError):
        tone.check_fit(BENCH, record.instants, record.codes * 2, 1 / IDEAL_LSB_V, "transistors")


def test_input_at_twice_the_tone_fails(tmp_path):
    write_chunks(tmp_path, BENCH, amplitude=2.0)
    with pytest.raises(MeasureError):
        tone.read_record(tmp_path, BENCH)


def test_swapped_sign_fails(tmp_path):
    write_chunks(tmp_path, BENCH, sign=-1)
    record = tone.read_record(tmp_path, BENCH)
    with pytest.raises(MeasureError):
        tone.check_fit(BENCH, record.instants, record.codes, 1 / IDEAL_LSB_V, "transistors")


def test_codes_from_the_rising_edge_fail(tmp_path):
    write_chunks(tmp_path, BENCH, codes_at=lambda moment: moment - SMP_FALL_S)
    record = tone.read_record(tmp_path, BENCH)
    with pytest.raises(MeasureError):
        tone.check_fit(BENCH, record.instants, record.codes, 1 / IDEAL_LSB_V, "transistors")


def test_chunk_out_of_place_fails(tmp_path):
    write_chunks(tmp_path, BENCH)
    (tmp_path / "tone_3_codes.txt").write_text(chunk_table(BENCH, 3, lead=2 * BENCH.chunk_samples * tone.FRAME_S))
    with pytest.raises(MeasureError):
        tone.read_record(tmp_path, BENCH)


@pytest.mark.parametrize("frames", [15, 17])
def test_chunk_with_the_wrong_number_of_samples_fails(tmp_path, frames):
    write_chunks(tmp_path, BENCH)
    (tmp_path / "tone_2_codes.txt").write_text(chunk_table(BENCH, 2, frames=frames))
    with pytest.raises(MeasureError):
        tone.read_record(tmp_path, BENCH)


def test_missing_chunk_fails(tmp_path):
    write_chunks(tmp_path, BENCH)
    (tmp_path / "tone_3_codes.txt").unlink()
    with pytest.raises(MeasureError):
        tone.read_record(tmp_path, BENCH)


def test_garbled_chunk_fails(tmp_path):
    write_chunks(tmp_path, BENCH)
    path = tmp_path / "tone_2_codes.txt"
    lines = path.read_text().split("\n")
    middle = len(lines) // 2
    lines[middle] = " ".join(lines[middle].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        tone.read_record(tmp_path, BENCH)
    lines[middle] = lines[middle] + " x"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        tone.read_record(tmp_path, BENCH)


def test_tone_must_be_coherent():
    with pytest.raises(MeasureError):
        tone.Tone(bin=32, samples=64, chunks=8, phase=0.613, dbfs=-1)
    with pytest.raises(MeasureError):
        tone.Tone(bin=29, samples=64, chunks=6, phase=0.613, dbfs=-1)


# the model at given instants

def constant_delay(delay_s):
    return np.array([0.0, 1.0]), np.array([delay_s, delay_s]), np.array([0.0, 1.0]), np.array([delay_s, delay_s])


def ideal_parameters(delay_s=0.0, step_residue=0.0):
    """A converter whose LSB is 1.6 V / 1024 and whose magnitude is the routed input
    plus 48 LSB, which the offset frames remove, so a swap decided before a zero
    crossing still finds its magnitude."""
    units = [0.5] + [float(2 ** (bit - 1)) for bit in range(1, 10)]
    cdac = Cdac(units, {"TOPP": 3e-12, "TOPN": 3e-12}, {}, {})
    inputs = np.linspace(-1, 1, 201)
    parameters = Parameters(front=Front(inputs, inputs + 48 * IDEAL_LSB_V, *constant_delay(delay_s)),
                            settle=Settle(np.array([0.0, 1.0]), np.zeros(2), step_residue, 0.0),
                            comparators=Comparators([0.0, 0.0], 0.0, 0.0), cdac=cdac,
                            run=CdacRun(top_gain=0.5, bit_mv=[0.0] * 10), temperature_c=27)
    parameters.code_zero_v, parameters.lsb_v = 0.0, IDEAL_LSB_V
    return parameters


def bench_instants(signal):
    instants = tone.OFFSET_FRAMES * tone.FRAME_S + SMP_FALL_S + tone.FRAME_S * np.arange(signal.samples)
    return instants, np.arange(signal.samples) % signal.chunk_samples == 0


def test_model_of_an_ideal_quantizer_known_answer():
    signal = tone.Tone(FULL.bin, FULL.samples, FULL.chunks, FULL.phase, -1.0)
    instants, after_offset = bench_instants(signal)
    codes = converter.tone_at(ideal_parameters(), instants, signal.level, after_offset)
    assert np.max(np.abs(codes - ideal_codes(signal.level(instants)))) <= 1
    assert measures.sndr_sfdr(codes, signal.bin)[0] == pytest.approx(IDEAL_SNDR_DB - 1, abs=0.5)


def test_model_follows_the_amplitude_and_sign():
    instants, after_offset = bench_instants(BENCH)
    codes = converter.tone_at(ideal_parameters(), instants, BENCH.level, after_offset)
    halved = converter.tone_at(ideal_parameters(), instants, lambda moments: BENCH.level(moments) / 2, after_offset)
    negated = converter.tone_at(ideal_parameters(), instants, lambda moments: -BENCH.level(moments), after_offset)
    expected = BENCH.level(instants) / IDEAL_LSB_V
    assert np.max(np.abs(codes - expected)) <= 1
    assert np.max(np.abs(halved - expected / 2)) <= 1
    assert np.max(np.abs(negated + expected)) <= 1


def test_model_samples_the_input_its_delay_earlier():
    instants, after_offset = bench_instants(BENCH)
    codes = converter.tone_at(ideal_parameters(delay_s=40e-9), instants, BENCH.level, after_offset)
    assert np.max(np.abs(codes - BENCH.level(instants - 40e-9) / IDEAL_LSB_V)) <= 1
    assert np.max(np.abs(codes - BENCH.level(instants + 40e-9) / IDEAL_LSB_V)) > 20


def test_model_starts_each_chunk_from_an_offset_frame():
    # A full-scale step leaves 16 LSB. A chunk's first sample steps from zero, and
    # every other one from the sample before, which near Nyquist has the other sign.
    signal = tone.Tone(BENCH.bin, BENCH.samples, BENCH.chunks, BENCH.phase, -6.0)
    instants, after_offset = bench_instants(signal)
    parameters = ideal_parameters(step_residue=16 * IDEAL_LSB_V)
    chunked = converter.tone_at(parameters, instants, signal.level, after_offset)
    volts = signal.level(instants)
    held = np.where(after_offset, 0.0, np.roll(volts, 1))
    routing = np.sign(signal.level(instants - converter.SWAP_LEAD_S))
    expected = (volts + 16 * IDEAL_LSB_V * np.abs(volts - held) / 1.6 * routing) / IDEAL_LSB_V
    assert np.max(np.abs(chunked - expected)) <= 1
    whole = converter.tone_at(parameters, instants, signal.level, np.arange(signal.samples) == 0)
    firsts = after_offset & (np.arange(signal.samples) > 0)
    assert list(whole[~firsts]) == list(chunked[~firsts])
    assert np.all(np.abs(whole[firsts]) >= np.abs(chunked[firsts]))
    assert np.sum(firsts) == 3
    assert np.sum(np.abs(whole[firsts]) > np.abs(chunked[firsts]) + 1) >= 2
    with pytest.raises(ValueError):
        converter.tone_at(parameters, instants, signal.level, np.roll(after_offset, 1))


def test_tone_mode_fails_outside_a_signoff_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["tone", "--bin", "29", "--samples", "64", "--chunks", "4", "--phase", "0.613", "--dbfs", "-1"]
    assert model_main(arguments) == 1
    with pytest.raises(SystemExit):
        model_main(["tone", "--bin", "29"])


def test_delay_follows_each_samples_level_and_direction():
    inputs = np.linspace(-1, 1, 201)
    levels = np.array([0.0, 1.0])
    front = Front(inputs, inputs, levels, np.array([2e-9, 12e-9]), levels, np.array([4e-9, 14e-9]))
    edges = np.array([100e-9, 600e-9])
    rising = converter.delayed(front, edges, lambda moments: 0.5 + 1e3 * (moments - 100e-9))
    falling = converter.delayed(front, edges, lambda moments: 0.5 - 1e3 * (moments - 100e-9))
    assert rising[0] == pytest.approx(edges[0] - 7e-9, abs=0.1e-9)
    assert falling[0] == pytest.approx(edges[0] - 9e-9, abs=0.1e-9)
    # a negative input that grows in magnitude rises
    away = converter.delayed(front, edges, lambda moments: -0.5 - 1e3 * (moments - 100e-9))
    assert away[0] == pytest.approx(edges[0] - 7e-9, abs=0.1e-9)
