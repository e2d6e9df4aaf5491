"""Spectral, static and agreement figures of converted codes."""

import numpy as np

from model.blocks import ModelError

NOMINAL_LSB_V = 1.85e-3


def spectrum(codes):
    """One-sided power of each bin 0 to N/2 of a coherent record, no window."""
    codes = np.asarray(codes, float)
    if codes.ndim != 1 or len(codes) < 16 or len(codes) % 2:
        raise ModelError(f"a record of {codes.shape} codes")
    if not np.all(np.isfinite(codes)):
        raise ModelError("a code is not finite")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    return power


def sndr_sfdr(codes, signal_bin):
    """SNDR and SFDR in dB of a tone in the given bin. Every other bin but DC is noise or a spur."""
    power = spectrum(codes)
    if not 0 < signal_bin < len(power) - 1:
        raise ModelError(f"signal bin {signal_bin} lies outside 1 to {len(power) - 2}")
    signal = power[signal_bin]
    rest = np.delete(power, [0, signal_bin])
    if signal <= 0 or signal <= rest.max():
        raise ModelError("the largest bin is not the tone")
    return 10 * np.log10(signal / rest.sum()), 10 * np.log10(signal / rest.max())


def agreement(model_codes, transistor_codes):
    """Largest code difference over inputs converted by both, as {volts: code}."""
    if not transistor_codes:
        raise ModelError("no transistor codes")
    missing = [volts for volts in transistor_codes if volts not in model_codes]
    if missing:
        raise ModelError(f"the model did not convert {missing}")
    return max(abs(model_codes[volts] - code) for volts, code in transistor_codes.items())


def gain_error_pct(points):
    """Gain through zero fitted to (volts, code) points, against the nominal LSB."""
    volts = np.array([volts for volts, _ in points])
    codes = np.array([code for _, code in points])
    gain = float(volts @ codes / (volts @ volts))
    return 100 * (gain * NOMINAL_LSB_V - 1)


def linearity(inputs, codes):
    """Transition levels, DNL and INL (best-fit line) of a slow static sweep.

    Returns (codes, levels, dnl, inl) for every code whose both transitions the
    sweep crosses. A missing code has a DNL of -1.
    """
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, int)
    if np.any(np.diff(inputs) <= 0):
        raise ModelError("the sweep does not rise")
    if np.any(np.diff(codes) < 0):
        raise ModelError("the codes fall somewhere along a rising sweep")
    first, last = int(codes[0]) + 1, int(codes[-1])
    if last - first < 10:
        raise ModelError(f"the sweep crosses only codes {first} to {last}")
    steps = np.arange(first, last + 1)
    levels = inputs[np.searchsorted(codes, steps, side="left")]
    widths = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = widths / lsb - 1
    slope, intercept = np.polyfit(steps, levels, 1)
    inl = (levels - (slope * steps + intercept)) / slope
    return steps[:-1], levels[:-1], dnl, inl[:-1]
