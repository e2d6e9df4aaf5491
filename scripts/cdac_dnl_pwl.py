#!/usr/bin/env python3
"""Prints the FN, FP and DAC bit PWL sources of benches/cdac_dnl.sp, which are pasted into the deck."""

# frame magnitude (V) and the nine-bit codes it reads, one a strobe
CYCLE = 15.625
FIRST = 10.0
FRAMES = [
    (-0.086, [0, 1, 2, 3, 4, 7, 8, 15, 16, 16]),
    (0.034, [31, 32, 63, 64, 127, 128, 128, 127, 64, 63]),
    (0.327, [255, 256, 0, 511, 511, 0, 256, 255, 255, 255]),
]

def fmt(t):
    s = f"{t:.4f}".rstrip("0").rstrip(".")
    return s + "n"

def wrap(head, words, width=100):
    lines, line = [], head + " pwl("
    for i, w in enumerate(words):
        piece = w + (")" if i == len(words) - 1 else "")
        if len(line) + 1 + len(piece) > width:
            lines.append(line)
            line = "+ " + piece
        else:
            line += ("" if line.endswith("(") else " ") + piece
    lines.append(line)
    return "\n".join(lines)

def events():
    out = []
    for f, (_, codes) in enumerate(FRAMES):
        base = FIRST + 500 * f
        for s, code in enumerate(codes):
            t = 0.0 if (f == 0 and s == 0) else base + CYCLE * (1 if s == 0 else 9 + 2 * s)
            out.append((t, code))
    return out

def bit_pwl(bit):
    ev = events()
    level = lambda c: "{vdd}" if (c >> bit) & 1 else "0"
    words = ["0", level(ev[0][1])]
    cur = level(ev[0][1])
    for t, c in ev[1:]:
        new = level(c)
        if new != cur:
            words += [fmt(t), cur, fmt(t + 0.1), new]
            cur = new
    return wrap(f"vdac{bit + 1} dac{bit + 1}_source 0", words)

def mag_pwl(name, rest, sign):
    words = ["0", f"{rest + sign * FRAMES[0][0] / 2:.4g}"]
    for f in range(1, len(FRAMES)):
        t = 460 + 500 * (f - 1)
        words += [fmt(t), f"{rest + sign * FRAMES[f - 1][0] / 2:.4g}", fmt(t + 1), f"{rest + sign * FRAMES[f][0] / 2:.4g}"]
    return wrap(f"v{name} {name}_source 0", words)

print(mag_pwl("fn", 0.2, 1))
print(mag_pwl("fp", 1.0, -1))
print()
for bit in range(8, -1, -1):
    print(bit_pwl(bit))
    print()
