#!/usr/bin/env python3
"""Prints the FN, FP and DAC bit PWL sources of benches/cdac_dnl.sp, which are pasted into the deck."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.cdac_dnl import CYCLE_S, FIRST_CYCLE_S, FRAME_CYCLES, FRAMES  # noqa: E402

# magnitude of each frame (V), near the balance point of the codes it reads
MAGNITUDES = (-0.086, 0.034, 0.327)

# The deck sets a code on every odd cycle from 9 to 27, ten a frame, so the
# measure's shorter frames hold their last code to the end.
CODES_PER_FRAME = 10

CYCLE_NS = CYCLE_S * 1e9
FIRST_NS = FIRST_CYCLE_S * 1e9
FRAME_NS = FRAME_CYCLES * CYCLE_NS


def nanoseconds(time):
    return f"{time:.4f}".rstrip("0").rstrip(".") + "n"


def wrap(head, words, width=100):
    lines, line = [], head + " pwl("
    for index, word in enumerate(words):
        piece = word + (")" if index == len(words) - 1 else "")
        if len(line) + 1 + len(piece) > width:
            lines.append(line)
            line = "+ " + piece
        else:
            line += ("" if line.endswith("(") else " ") + piece
    lines.append(line)
    return "\n".join(lines)


def code_changes():
    """(time in ns, code) of every code the DAC lines are set to."""
    changes = []
    for frame, codes in enumerate(FRAMES):
        codes = list(codes) + [codes[-1]] * (CODES_PER_FRAME - len(codes))
        start = FIRST_NS + FRAME_NS * frame
        for slot, code in enumerate(codes):
            if frame == 0 and slot == 0:
                time = 0.0
            else:
                time = start + CYCLE_NS * (1 if slot == 0 else 9 + 2 * slot)
            changes.append((time, code))
    return changes


def bit_pwl(bit):
    def level(code):
        return "{vdd}" if (code >> bit) & 1 else "0"

    changes = code_changes()
    present = level(changes[0][1])
    words = ["0", present]
    for time, code in changes[1:]:
        new = level(code)
        if new != present:
            words += [nanoseconds(time), present, nanoseconds(time + 0.1), new]
            present = new
    return wrap(f"vdac{bit + 1} dac{bit + 1}_source 0", words)


def follower_pwl(name, rest, sign):
    def volts(frame):
        return f"{rest + sign * MAGNITUDES[frame] / 2:.4g}"

    words = ["0", volts(0)]
    for frame in range(1, len(MAGNITUDES)):
        time = 460 + FRAME_NS * (frame - 1)
        words += [nanoseconds(time), volts(frame - 1), nanoseconds(time + 1), volts(frame)]
    return wrap(f"v{name} {name}_source 0", words)


print(follower_pwl("fn", 0.2, 1))
print(follower_pwl("fp", 1.0, -1))
print()
for bit in range(8, -1, -1):
    print(bit_pwl(bit))
    print()
