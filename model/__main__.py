"""Converter model of one corner: block parameters, a near-Nyquist tone, the DC inputs and linearity.

With the argument "blocks" it reads no whole-converter run and gives no agreement figure.
With "tone" it converts the tone bench's sampling instants and compares the SNDR
and SFDR with the transistors' codes.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import dc, kick, tone
from measure.logfile import MeasureError
from model import converter, measures
from model.blocks import ModelError, parameters_from_runs

SAMPLES = 4096
TONE_BIN = 2047
TONE_DBFS = -1.0
FULL_SCALE_V = 0.8
TONE_PHASE = 0.3
DC_INPUTS = (0.70, -0.70, 0.35, -0.35, 0.05, -0.05, 0.004, -0.004)
SWEEP_STEP_V = measures.NOMINAL_LSB_V / 16


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "" and name != "SIGNOFF_SEED":
        raise ModelError(f"{name} is not set")
    return value


def transistor_codes(folder):
    try:
        found = dc.conversions(dc.read_table(folder / "dc_codes.txt"))
    except MeasureError as error:
        raise ModelError(f"transistor dc run: {error}") from None
    codes = {}
    for volts, code in found:
        for wanted in DC_INPUTS:
            if abs(volts - wanted) < 1e-6:
                codes[wanted] = code
    missing = [volts for volts in DC_INPUTS if volts not in codes]
    if missing:
        raise ModelError(f"the transistor dc run converted no {missing}")
    return codes


def show(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"  ({note})" if note else ""))


def swap_kick_lsb(folder):
    """Largest excess of the kick run, input-referred, as its own bench reports it."""
    try:
        rows = kick.excess(kick.samples(dc.read_table(folder / "kick.txt")))
    except MeasureError as error:
        raise ModelError(f"kick run: {error}") from None
    return max(abs(lsb) for _, _, lsb in rows)


def block_parameters(parameters):
    front, settle, comparators, cdac, run = (parameters.front, parameters.settle, parameters.comparators,
                                             parameters.cdac, parameters.run)
    print("block parameters")
    show("follower_gain_0v", front.gain(0.0), "magnitude per input volt, routing straight")
    show("follower_gain_0p7v", front.gain(0.7))
    show("follower_gain_neg0p1v", front.gain(-0.1), "below zero, routing wrong")
    for way, levels, delays in (("rise", front.rise_levels, front.rise_delays_s), ("fall", front.fall_levels, front.fall_delays_s)):
        for level, delay in zip(levels, delays):
            show(f"track_delay_{way}_ns_{level:g}v".replace(".", "p"), 1e9 * delay,
                 "input to the top plates' sample, track run, 4 V/us ramp through the sampling edge")
    for volts, excess in zip(settle.levels, settle.excess):
        show(f"sampled_excess_mv_{volts:g}v".replace(".", "p"), 1e3 * excess,
             "kick run, strobed front end less static magnitude")
    show("step_residue_mv", 1e3 * settle.step_residue, "+0.8 V to -0.8 V step")
    show("flip_residue_fraction", settle.flip_fraction, "of the 2|VD| move, 83 mV flip at the last strobe")
    for level, offset in zip((0.55, 0.72), comparators.main_offset_v):
        show(f"main_offset_mv_{level:g}v".replace(".", "p"), 1e3 * offset, "nominal")
    show("swap_offset_mv", 1e3 * comparators.swap_offset_v, "nominal")
    show("main_noise_uv", 1e6 * comparators.main_noise_v,
         ".noise estimate of the input pair over its integration window, not a transient noise run")
    for plate in ("TOPP", "TOPN"):
        half = "plus" if plate == "TOPP" else "minus"
        show(f"cm_{half}_pf", 1e12 * cdac.signal_farads[plate], "signal section, netlist")
        show(f"cx_{half}_pf", 1e12 * cdac.shift_farads[plate], "level-shift section, netlist")
    show("kt_c_sigma_uv", 1e6 * parameters.kt_c_sigma_v(), "magnitude volts")
    show("top_gain", run.top_gain, "top-plate volts per magnitude volt")
    show("code_zero_mv", 1e3 * parameters.code_zero_v, "magnitude at the code-0 threshold")
    show("lsb_mv", 1e3 * parameters.lsb_v, "magnitude volts")
    units = [run.bit_mv[bit] / cdac.bit_units[bit] for bit in range(10)]
    for bit in range(10):
        half = "plus" if bit % 2 else "minus"
        show(f"bit{bit}_{half}_mv", run.bit_mv[bit], f"{units[bit]:.4f} mV a unit, at zero magnitude")
    show("msb_carry_lsb", 1e-3 * run.carry_mv / (run.top_gain * parameters.lsb_v), "512 less 511 near its threshold, 0.5 if ideal")
    for (magnitude, word), error in zip(run.thresholds, parameters.threshold_fit_lsb):
        show(f"threshold_fit_lsb_{word / 2:.1f}".replace(".", "p"), error, f"at {magnitude:.3f} V")


def tone_bench(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model tone")
    for name, kind in (("bin", int), ("samples", int), ("chunks", int), ("phase", float), ("dbfs", float)):
        parser.add_argument(f"--{name}", type=kind, required=True)
    options = parser.parse_args(arguments)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        signal = tone.Tone(options.bin, options.samples, options.chunks, options.phase, options.dbfs)
        record = tone.read_record(folder, signal)
        parameters = parameters_from_runs(folder, environment("SIGNOFF_NETLIST"), environment("SIGNOFF_CAP"),
                                          float(environment("SIGNOFF_TEMP")))
        block_parameters(parameters)

        model_codes = converter.tone_at(parameters, record.instants, signal.level, record.after_offset)
        nominal = 1 / measures.NOMINAL_LSB_V
        gain, delay = tone.check_fit(signal, record.instants, record.codes, nominal, "transistors")
        model_gain, model_delay = tone.check_fit(signal, record.instants, model_codes, nominal, "model")
        sndr, sfdr = measures.sndr_sfdr(record.codes, signal.bin)
        model_sndr, model_sfdr = measures.sndr_sfdr(model_codes, signal.bin)

        table = folder / "tone_record.txt"
        table.write_text("sample instant_s input_v transistor_code model_code\n" + "".join(
            f"{index} {instant:.12e} {volts:.6f} {code} {model}\n" for index, (instant, volts, code, model)
            in enumerate(zip(record.instants, record.inputs, record.codes, model_codes))))
        print(f"record table: {table}")

        difference = model_codes - record.codes
        about = (f"{signal.samples} samples in {signal.chunks} chunks, bin {signal.bin}, {signal.dbfs:g} dBFS,"
                 f" {signal.frequency / 1e3:.2f} kHz, noiseless")
        print("figures")
        show("sndr_db", sndr, "transistors, " + about)
        show("sfdr_db", sfdr, "transistors")
        show("model_sndr_db", model_sndr, "model at the same instants")
        show("model_sfdr_db", model_sfdr)
        show("sndr_gap_db", abs(model_sndr - sndr), "model less transistors, either way")
        show("sfdr_gap_db", model_sfdr - sfdr, "model less transistors, reported")
        show("code_difference_rms_lsb", float(np.sqrt(np.mean(difference ** 2))), "model less transistors")
        show("code_difference_max_lsb", float(np.max(np.abs(difference))))
        show("gain_error_pct", 100 * (gain / nominal - 1), "sine fit to the transistor codes, against 1.85 mV")
        show("model_gain_error_pct", 100 * (model_gain / nominal - 1))
        show("delay_ns", 1e9 * delay, "of the transistor codes behind the tone at the sampling edges")
        show("model_delay_ns", 1e9 * model_delay)
    except (ModelError, MeasureError, ValueError) as problem:
        print(f"tone bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


def main(arguments):
    if arguments[:1] == ["tone"]:
        return tone_bench(arguments[1:])
    if arguments not in ([], ["blocks"]):
        print("usage: python3 -m model [blocks | tone --bin N --samples N --chunks N --phase RAD --dbfs DB]",
              file=sys.stderr)
        return 2
    with_transistors = not arguments
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        seed = int(environment("SIGNOFF_SEED") or 1)
        parameters = parameters_from_runs(folder, environment("SIGNOFF_NETLIST"), environment("SIGNOFF_CAP"),
                                          float(environment("SIGNOFF_TEMP")))
        block_parameters(parameters)

        amplitude = FULL_SCALE_V * 10 ** (TONE_DBFS / 20)
        codes = converter.tone(parameters, SAMPLES, TONE_BIN, amplitude, TONE_PHASE, seed)
        sndr, sfdr = measures.sndr_sfdr(codes, TONE_BIN)

        model_codes = dict(zip(DC_INPUTS, (int(code) for code in converter.convert_dc(parameters, DC_INPUTS))))
        if with_transistors:
            transistors = transistor_codes(folder)
            for volts in DC_INPUTS:
                print(f"input {volts:+.3f} V: model {model_codes[volts]:+d}, transistors {transistors[volts]:+d}")

        sweep = np.arange(-0.82, 0.82, SWEEP_STEP_V)
        steps, levels, dnl, inl = measures.linearity(sweep, converter.convert_dc(parameters, sweep))
        table = folder / "model_linearity.txt"
        table.write_text("code transition_v dnl_lsb inl_lsb\n" + "".join(
            f"{code} {level:.6f} {d:.4f} {i:.4f}\n" for code, level, d, i in zip(steps, levels, dnl, inl)))
        print(f"linearity table: {table}")

        print("figures")
        show("kick_excess_lsb", swap_kick_lsb(folder),
             "kick run on transistors, strobed less once-strobed front end, largest over its levels")
        show("sndr_db", sndr, f"{SAMPLES} samples, bin {TONE_BIN}, {TONE_DBFS:g} dBFS, seed {seed}")
        show("sfdr_db", sfdr)
        if with_transistors:
            show("agreement_lsb", measures.agreement(model_codes, transistors), "eight DC inputs, noiseless model")
        show("gain_error_pct", measures.gain_error_pct(list(model_codes.items())), "reported, not judged")
        show("inl_lsb", float(np.max(np.abs(inl))), "best-fit line, static sweep")
        show("dnl_lsb", float(np.max(np.abs(dnl))))
    except (ModelError, ValueError) as problem:
        print(f"model failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
