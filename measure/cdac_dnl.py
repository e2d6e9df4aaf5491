"""DNL of the binary CDAC at the major transitions of the magnitude search."""

import sys

import numpy as np

from measure.dc import column, read_table
from measure.logfile import MeasureError, main

TABLE = "cdac_dnl.txt"
CYCLE_S = 15.625e-9
FIRST_CYCLE_S = 10e-9
FRAME_CYCLES = 32
READ_BEFORE_S = 0.3e-9
SPAN = 511

# codes read in each frame, one every two cycles from cycle 10
# A code read twice is averaged, which cancels a slow drift of the plates.
FRAMES = (
    (0, 1, 2, 3, 4, 7, 8, 15, 16),
    (31, 32, 63, 64, 127, 128, 128, 127, 64, 63),
    (255, 256, 0, 511, 511, 0, 256, 255),
)
SPAN_FRAME = 2
TRANSITIONS = tuple(1 << bit for bit in range(9))


def read_moment(frame, slot):
    return FIRST_CYCLE_S + (FRAME_CYCLES * frame + 10 + 2 * slot) * CYCLE_S - READ_BEFORE_S


def readings(table):
    """[{code: top-plate difference}] for each frame."""
    times = np.asarray(column(table, "time"))
    difference = np.asarray(column(table, "v(topp)")) - np.asarray(column(table, "v(topn)"))
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise MeasureError("the table's times do not rise")
    if not np.all(np.isfinite(difference)):
        raise MeasureError("the table holds a value that is not finite")
    frames = []
    for frame, codes in enumerate(FRAMES):
        reads = {}
        for slot, code in enumerate(codes):
            moment = read_moment(frame, slot)
            if not times[0] <= moment <= times[-1]:
                raise MeasureError(f"the table ends before {moment * 1e9:.2f} ns")
            reads.setdefault(code, []).append(float(np.interp(moment, times, difference)))
        frames.append({code: float(np.mean(values)) for code, values in reads.items()})
    return frames


def transition_dnl(frames):
    """({transition code: DNL in LSB}, LSB in volts at the top plates)."""
    # Both codes of a step come from one frame, so its sampled charge cancels. The
    # LSB is the mean step over the nine-bit span, read in the mid-scale frame where
    # codes 0 and 511 sit about equally far either side of the balance point.
    span = frames[SPAN_FRAME]
    lsb = (span[SPAN] - span[0]) / SPAN
    if not lsb > 0:
        raise MeasureError(f"the top-plate difference falls from code 0 to {SPAN} ({lsb * 1e3:.4g} mV a code)")
    dnl = {}
    for code in TRANSITIONS:
        held = [reads for reads in frames if code in reads and code - 1 in reads]
        if not held:
            raise MeasureError(f"no frame reads both sides of code {code}")
        dnl[code] = (held[0][code] - held[0][code - 1]) / lsb - 1
    return dnl, lsb


def figures(folder):
    dnl, lsb = transition_dnl(readings(read_table(folder / TABLE)))
    for code, value in dnl.items():
        print(f"code {code - 1} to {code}: step {value + 1:.4f} LSB")
    worst = max(dnl, key=lambda code: abs(dnl[code]))
    result = {f"dnl_lsb_{code}": value for code, value in dnl.items()}
    result.update({"dnl_worst_lsb": abs(dnl[worst]), "dnl_worst_code": worst, "lsb_top_mv": 1e3 * lsb})
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
