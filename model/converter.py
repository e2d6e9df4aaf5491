"""fagus-swap conversion: front end, swap decision, SAR on the CDAC thresholds, offset estimate and correction."""

from dataclasses import dataclass

import numpy as np

from model.blocks import CYCLE_S, SAMPLE_RATE_HZ

OFFSET_FRAMES = 8
SWAP_LEAD_S = CYCLE_S  # last swap strobe before the sampling edge
FULL_SCALE_STEP_V = 1.6  # the settle run's step, +0.8 V to -0.8 V


@dataclass
class Noise:
    """Random draws of one run. Each is off (None) for the noiseless DC and linearity runs."""

    generator: np.random.Generator = None

    def normal(self, sigma, shape):
        if self.generator is None or sigma == 0:
            return np.zeros(shape)
        return self.generator.normal(0.0, sigma, shape)


def bits_of(words):
    words = np.asarray(words, dtype=np.int64)
    return np.stack([(words >> bit) & 1 for bit in range(10)], axis=-1)


def threshold(parameters, words):
    """Magnitude at which each DAC word sits at the main comparator's trip point."""
    return parameters.code_zero_v + parameters.lsb_v * (bits_of(words) @ np.array(parameters.cdac.bit_units))


def main_offset_v(parameters):
    """Nominal trip point at the top plates, the mean of the two common-mode levels."""
    return float(np.mean(parameters.comparators.main_offset_v))


def search(parameters, magnitudes, noise):
    """Ten-step SAR on the sampled magnitudes. The comparator is high while the DAC
    word's threshold lies above the magnitude, and a high clears the trial bit."""
    magnitudes = np.asarray(magnitudes, dtype=float)
    words = np.zeros(magnitudes.shape, dtype=np.int64)
    gain = parameters.run.top_gain
    offset = main_offset_v(parameters)
    sigma = parameters.comparators.main_noise_v
    for bit in range(9, -1, -1):
        trial = words | (1 << bit)
        top = gain * (threshold(parameters, trial) - magnitudes) - offset + noise.normal(sigma, magnitudes.shape)
        words = np.where(top > 0, words, trial)
    return words


def offset_quarters(words):
    """Offset estimate of the eight offset frames in quarter LSB, as fs_sar keeps it."""
    words = [int(word) for word in words]
    if len(words) != OFFSET_FRAMES:
        raise ValueError(f"{len(words)} offset frames, not {OFFSET_FRAMES}")
    total = sum(words) & 0x1FFF
    return ((total + 2) >> 2) & 0xFFF


def correct(words, swaps, quarters):
    """r = M - MOFF with two fraction bits, the sign applied over all bits, then
    one rounding and saturation at DOUT, exactly as fs_sar."""
    words = np.asarray(words, dtype=np.int64)
    swaps = np.asarray(swaps, dtype=bool)
    residue = 2 * words - quarters
    signed = np.where(swaps, ~residue, residue)
    rounded = (signed + 2) >> 2
    return np.clip(rounded, -512, 511)


def sampled(parameters, before, at_edge, previous, noise):
    """Magnitude on the CDAC at the sampling edge, and the swap decision.

    before: input at the last swap strobe, at_edge: input at the sampling edge,
    previous: input at the strobe before the last (all at the follower gates).
    """
    front, settle = parameters.front, parameters.settle
    offset = parameters.comparators.swap_offset_v
    swap = before < offset
    flipped = swap != (previous < offset)
    routed = np.where(swap, -at_edge, at_edge)
    magnitude = front.transfer(routed)

    # the swap comparator's kick, not yet recovered at the edge
    magnitude = magnitude + np.interp(np.abs(at_edge), settle.levels, settle.excess)

    # a flip at the last strobe moves the magnitude by twice itself, with 12 ns to settle
    magnitude = magnitude + np.where(flipped, settle.flip_fraction * 2 * magnitude, 0.0)

    magnitude = magnitude + noise.normal(parameters.kt_c_sigma_v(), magnitude.shape)
    return magnitude, swap


def offset_estimate(parameters, noise):
    """Eight offset frames with the follower gates tied to the input common mode."""
    magnitudes = np.full(OFFSET_FRAMES, float(parameters.front.transfer(0.0)))
    magnitudes = magnitudes + noise.normal(parameters.kt_c_sigma_v(), magnitudes.shape)
    return offset_quarters(search(parameters, magnitudes, noise))


def convert(parameters, before, at_edge, previous, noise, held=None):
    """held: input at the sampling edge of each sample's previous frame, by default
    the sample before it (and none before the first)."""
    at_edge = np.asarray(at_edge, float)
    quarters = offset_estimate(parameters, noise)
    magnitudes, swaps = sampled(parameters, np.asarray(before, float), at_edge, np.asarray(previous, float), noise)
    if parameters.settle.step_residue:
        if held is None:
            held = np.concatenate((at_edge[:1], at_edge[:-1]))
        steps = np.abs(at_edge - np.asarray(held, float))
        magnitudes = magnitudes + parameters.settle.step_residue * steps / FULL_SCALE_STEP_V
    return correct(search(parameters, magnitudes, noise), swaps, quarters)


def convert_dc(parameters, volts):
    """Static inputs, noiseless, as the transistor dc run converts them."""
    volts = np.asarray(volts, float)
    quiet = Noise()
    quarters = offset_estimate(parameters, quiet)
    magnitudes, swaps = sampled(parameters, volts, volts, volts, quiet)
    return correct(search(parameters, magnitudes, quiet), swaps, quarters)


DIRECTION_STEP_S = 1e-9


def delayed(front, edges, level):
    """Moments whose input each sampling edge holds, through the input network's
    tracking delay at that sample's routed level and direction. The routing is
    the input's sign at the last swap strobe, so after a late zero crossing the
    routed magnitude is negative and falls. The input at the mean delay finds
    the delay closely enough."""
    near = edges - front.delay_s
    routing = np.where(level(near - SWAP_LEAD_S) < 0, -1.0, 1.0)
    routed = routing * level(near)
    falling = routed < routing * level(near - DIRECTION_STEP_S)
    return edges - front.delay(np.abs(routed), falling)


def tone(parameters, samples, cycles, amplitude, phase, seed):
    """A coherent tone at 2 MS/s, with the input network's delay at each sample's
    level and the swap lead."""
    frequency = cycles * SAMPLE_RATE_HZ / samples
    edges = np.arange(samples) / SAMPLE_RATE_HZ

    def at(moments):
        return amplitude * np.sin(2 * np.pi * frequency * moments + phase)

    moments = delayed(parameters.front, edges, at)

    def level(shift):
        return at(moments - shift)

    noise = Noise(np.random.default_rng(seed))
    return convert(parameters, level(SWAP_LEAD_S), level(0.0), level(2 * SWAP_LEAD_S), noise)


def tone_at(parameters, instants, level, after_offset):
    """A tone converted at given sampling instants, noiseless.

    level(moments) gives the differential input at the source. A sample marked in
    after_offset follows an offset frame, in which the follower gates sat at the
    input common mode, so its frame starts from zero input.
    """
    moments = delayed(parameters.front, np.asarray(instants, float), level)
    at_edge = level(moments)
    after_offset = np.asarray(after_offset, bool)
    if after_offset.shape != at_edge.shape or not after_offset[0]:
        raise ValueError("the first sample must follow an offset frame")
    held = np.where(after_offset, 0.0, np.concatenate(([0.0], at_edge[:-1])))
    return convert(parameters, level(moments - SWAP_LEAD_S), at_edge, level(moments - 2 * SWAP_LEAD_S), Noise(), held)
