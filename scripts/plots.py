"""Datasheet plots from one model bench run: output spectrum, INL and DNL, follower transfer.

Usage: python3 scripts/plots.py [RUN_FOLDER] [OUTPUT_FOLDER]
The run folder is a model bench run at the typical corner, by default the one
that `signoff run` leaves in build/signoff/fagus_swap/spec/model/tt.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import converter, measures  # noqa: E402
from model.__main__ import FULL_SCALE_V, SAMPLES, TONE_BIN, TONE_DBFS, TONE_PHASE  # noqa: E402
from model.blocks import SAMPLE_RATE_HZ, parameters_from_runs, read_table  # noqa: E402

SEED = 1
TYPICAL_TEMP_C = 27.0


def spectrum_plot(folder, output):
    parameters = parameters_from_runs(folder, folder / "cells.spice", "typ", TYPICAL_TEMP_C)
    amplitude = FULL_SCALE_V * 10 ** (TONE_DBFS / 20)
    codes = converter.tone(parameters, SAMPLES, TONE_BIN, amplitude, TONE_PHASE, SEED)
    sndr, sfdr = measures.sndr_sfdr(codes, TONE_BIN)
    power = measures.spectrum(codes)
    full_scale = 512.0 ** 2 * SAMPLES ** 2 / 2
    frequency = np.arange(len(power)) * SAMPLE_RATE_HZ / SAMPLES
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(frequency[1:] / 1e3, 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"model, tt, {TONE_DBFS:g} dBFS at {frequency[TONE_BIN] / 1e3:.1f} kHz: "
                   f"SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "model_spectrum.png", dpi=100)
    plt.close(figure)


def linearity_plot(folder, output):
    table = read_table(folder / "model_linearity.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(table["code"], table["dnl_lsb"], linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(table["code"], table["inl_lsb"], linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("model, tt, static sweep, best-fit line", fontsize=9)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "model_linearity.png", dpi=100)
    plt.close(figure)


def follower_plot(folder, output):
    table = read_table(folder / "model_front.txt")
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(table["v(vd)"], table["v(fn)"], label="FN")
    axes.plot(table["v(vd)"], table["v(fp)"], label="FP")
    axes.plot(table["v(vd)"], table["magnitude"], label="magnitude")
    axes.set_xlabel("VINP - VINN, routing held (V)")
    axes.set_ylabel("V")
    axes.set_title("follower pair transfer, tt, extracted core (model bench front deck)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "follower_transfer.png", dpi=100)
    plt.close(figure)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/fagus_swap/spec/model/tt")
    output = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    if not (folder / "model_linearity.txt").is_file():
        sys.exit(f"{folder} holds no model bench run")
    spectrum_plot(folder, output)
    linearity_plot(folder, output)
    follower_plot(folder, output)


if __name__ == "__main__":
    main()
