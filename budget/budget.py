"""Noise and distortion budget of fagus-swap against the SNDR row."""

import math
import sys

BOLTZMANN = 1.380649e-23

# converter
FULL_SCALE_VPP = 1.6
TONE_DBFS = -1.0
LSB = 1.85e-3
HOT = 273.15 + 85

# sampling network, per half
CM = 1.5e-12
CX = 1.5e-12
FOLLOWER_GAIN = 0.9

# comparator, input-referred at the top plates (.noise estimate)
COMPARATOR_NOISE = 0.2e-3
CM_OVER_CT = 0.5

# CDAC unit mismatch and the bit weights it acts on
UNIT_SIGMA = 0.009

# follower third harmonic after the swap fold
FOLLOWER_HD3_DBC = -62.0

# swap flips, settling residue, offset-estimate error
OFFSET_ESTIMATE_SIGMA_LSB = 0.15
SETTLING_SIGMA_LSB = 0.25
SWAP_FLIP_POWER = 0.5e-7


def signal_power():
    amplitude = FULL_SCALE_VPP / 2 * 10 ** (TONE_DBFS / 20)
    return amplitude**2 / 2


def quantization():
    return LSB**2 / 12


def sampling_noise():
    # Each half samples kT/C on CM and on CX at the top plate, and the follower
    # and switch noise band-limited by the same capacitor adds about as much again.
    # Referred to the input through the follower gain and CM/CT.
    top_plate = 2 * BOLTZMANN * HOT / (CM + CX)
    differential = 2 * top_plate
    with_followers = 2 * differential
    return with_followers / (FOLLOWER_GAIN * CM_OVER_CT) ** 2


def comparator_noise():
    return (COMPARATOR_NOISE / (FOLLOWER_GAIN * CM_OVER_CT)) ** 2


def cdac_mismatch():
    # Binary array of unit capacitors: the error power over a busy signal is
    # about half the worst transition's, which is the MSB against the rest.
    units = 511
    worst_transition = UNIT_SIGMA**2 * units * LSB**2
    return worst_transition / 2


def follower_distortion():
    return signal_power() * 10 ** (FOLLOWER_HD3_DBC / 10)


def swap_and_settling():
    return SWAP_FLIP_POWER + (SETTLING_SIGMA_LSB * LSB) ** 2 + (OFFSET_ESTIMATE_SIGMA_LSB * LSB) ** 2


def table():
    return [
        ("quantization", quantization()),
        ("kT/C, followers and switches", sampling_noise()),
        ("main comparator noise", comparator_noise()),
        ("CDAC mismatch", cdac_mismatch()),
        ("follower distortion", follower_distortion()),
        ("swap flips, settling, offset estimate", swap_and_settling()),
    ]


def sndr_db(rows):
    return 10 * math.log10(signal_power() / sum(power for _, power in rows))


def main():
    rows = table()
    print(f"{'source':40s} {'V^2 (input)':>12s}")
    for name, power in rows:
        print(f"{name:40s} {power:12.3e}")
    print(f"{'total':40s} {sum(power for _, power in rows):12.3e}")
    print(f"signal {signal_power():.3f} V^2, SNDR {sndr_db(rows):.1f} dB (row: at least 50 dB)")
    return 0 if sndr_db(rows) >= 50 else 1


if __name__ == "__main__":
    sys.exit(main())
