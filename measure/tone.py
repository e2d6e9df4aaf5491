"""The tone bench's record: chunk tables read back into one coherent record of codes."""

import math
from dataclasses import dataclass

import numpy as np

from measure import dc
from measure.logfile import MeasureError

FULL_SCALE_V = 0.8
FRAME_S = 500e-9
OFFSET_FRAMES = 2

# Every sampling edge of a chunk must sit this close to its place on the
# 500 ns grid, and the input there this close to the tone.
EDGE_TOLERANCE_S = 1e-9
INPUT_TOLERANCE_V = 0.2e-3

# A sine fitted to the codes must lie this close to the tone, or the codes do not
# belong to the instants (a swapped sign or sampling edge, a wrong gain).
GAIN_TOLERANCE = 0.2
DELAY_LIMIT_S = 30e-9


@dataclass
class Tone:
    """Coherent tone of the record: sample g is taken near g * FRAME_S."""

    bin: int
    samples: int
    chunks: int
    phase: float
    dbfs: float

    def __post_init__(self):
        if self.samples < 16 or self.samples % 2 or self.chunks < 1 or self.samples % self.chunks:
            raise MeasureError(f"{self.samples} samples in {self.chunks} chunks")
        if not 0 < self.bin < self.samples // 2 or math.gcd(self.bin, self.samples) != 1:
            raise MeasureError(f"bin {self.bin} of {self.samples} samples is not a coherent tone")

    @property
    def chunk_samples(self):
        return self.samples // self.chunks

    @property
    def amplitude(self):
        return FULL_SCALE_V * 10 ** (self.dbfs / 20)

    @property
    def frequency(self):
        return self.bin / (self.samples * FRAME_S)

    def level(self, instants):
        return self.amplitude * np.sin(2 * np.pi * self.frequency * np.asarray(instants, float) + self.phase)


@dataclass
class Record:
    """Global sample order: instant on the tone's own time, input there, code."""

    instants: np.ndarray
    inputs: np.ndarray
    codes: np.ndarray
    after_offset: np.ndarray  # first sample of a chunk, whose frame follows an offset frame


def chunk_record(folder, tone, chunk):
    path = folder / f"tone_{chunk}_codes.txt"
    found = dc.sampled_frames(dc.read_table(path))
    if len(found) != tone.chunk_samples:
        raise MeasureError(f"{path.name}: {len(found)} samples converted, not {tone.chunk_samples}")
    lead = chunk * tone.chunk_samples * FRAME_S
    return [(instant + lead, volts, code) for instant, volts, code, _ in found]


def read_record(folder, tone):
    rows = []
    for chunk in range(tone.chunks):
        rows += chunk_record(folder, tone, chunk)
    instants = np.array([instant for instant, _, _ in rows])
    inputs = np.array([volts for _, volts, _ in rows])
    codes = np.array([code for _, _, code in rows])

    # sampling edges on one grid, first sample in the first frame after the offset frames
    grid = instants[0] + FRAME_S * np.arange(tone.samples)
    late = np.abs(instants - grid)
    if late.max() > EDGE_TOLERANCE_S:
        sample = int(np.argmax(late))
        raise MeasureError(f"sample {sample} is taken {late[sample] * 1e9:.2f} ns off the 500 ns grid")
    if not OFFSET_FRAMES * FRAME_S < instants[0] < (OFFSET_FRAMES + 1) * FRAME_S:
        raise MeasureError(f"the first sample is taken at {instants[0] * 1e9:.1f} ns, not in frame {OFFSET_FRAMES}")

    off = np.abs(inputs - tone.level(instants))
    if off.max() > INPUT_TOLERANCE_V:
        sample = int(np.argmax(off))
        raise MeasureError(f"sample {sample}: the input at the edge is {off[sample] * 1e3:.2f} mV off the tone")

    after_offset = np.arange(tone.samples) % tone.chunk_samples == 0
    return Record(instants, inputs, codes, after_offset)


def sine_fit(tone, instants, codes):
    """Gain in codes per volt and delay in seconds of a sine of the tone's frequency
    fitted to the codes, against the tone at the instants."""
    angle = 2 * np.pi * tone.frequency * np.asarray(instants, float) + tone.phase
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, np.asarray(codes, float), rcond=None)
    gain = math.hypot(in_phase, quadrature) / tone.amplitude
    delay = math.atan2(-quadrature, in_phase) / (2 * np.pi * tone.frequency)
    return gain, delay


def check_fit(tone, instants, codes, nominal_gain, who):
    """The fit, or an error where the codes do not follow the tone at these instants."""
    gain, delay = sine_fit(tone, instants, codes)
    if abs(gain / nominal_gain - 1) > GAIN_TOLERANCE:
        raise MeasureError(f"{who}: the codes follow the tone with {gain / nominal_gain:.2f} times the nominal gain")
    if abs(delay) > DELAY_LIMIT_S:
        raise MeasureError(f"{who}: the codes follow the tone {delay * 1e9:.1f} ns late")
    return gain, delay
