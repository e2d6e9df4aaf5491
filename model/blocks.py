"""Block parameters of the converter model, read from the block runs of one corner."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import dc, kick
from measure.logfile import MeasureError

BOLTZMANN = 1.380649e-23

# MIM density of the kit at the typical corner, and its sidewall term
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18
MIM_CORNER_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# converter timing
CYCLE_S = 15.625e-9
SAMPLE_RATE_HZ = 2e6

# model_cdac.sp: cycle 0 of frame 0 at 10 ns, 32-cycle frames, ten DAC words a
# frame, each read 0.3 ns before its strobe on the even cycles 10 to 28
CDAC_FIRST_CYCLE_S = 10e-9
CDAC_READ_BEFORE_S = 0.3e-9
CDAC_FRAMES = (
    (0.0, (0, 1, 2, 4, 8, 16, 32, 64, 128, 256)),
    (0.327, (512, 511, 510, 513, 514, 0, 1023, 508, 516, 512)),
    (0.54, (766, 767, 768, 769, 770, 764, 772, 767, 768, 0)),
)

# model_settle.sp: the sampling edge of each frame and, for the late flip, the
# settled value 150 ns later. The step's frame before it is the last level.
SETTLE_LEVELS = ((0.05, 135e-9), (0.35, 322.5e-9), (0.7, 510e-9), (0.8, 697.5e-9))
SETTLE_STEP = (-0.8, 885e-9)
SETTLE_FLIP = (0.083, 1072.5e-9, 1222.5e-9)


class ModelError(Exception):
    pass


@dataclass
class Table:
    names: list
    data: np.ndarray

    def __getitem__(self, name):
        try:
            return self.data[:, self.names.index(name.lower())]
        except ValueError:
            raise ModelError(f"the table has no column {name}") from None


def read_table(path):
    """A wrdata table with vector names on its first line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path} holds {max(len(lines) - 1, 0)} rows")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise ModelError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not finite")
    return Table(names, data)


def echoed(path, name):
    """Every value that a deck printed as 'name = number', in order."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    pattern = re.compile(rf"^{name}\s*=\s*(\S+)", re.M)
    found = []
    for word in pattern.findall(path.read_text(errors="replace")):
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{path}: {name} is not a number ({word})") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: {name} is {word}")
        found.append(value)
    if not found:
        raise ModelError(f"{path} prints no {name}")
    return found


def at(table, column, moment):
    times = table["time"]
    if not times[0] <= moment <= times[-1]:
        raise ModelError(f"the run ends before {moment * 1e9:.1f} ns")
    return float(np.interp(moment, times, table[column]))


# CDAC capacitors from the netlist

def mim_farads(width_um, length_um, scale):
    return width_um * length_um * MIM_AREA_F_PER_UM2 * scale + 2 * (width_um + length_um) * MIM_EDGE_F_PER_UM


def micrometres(word):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", word)
    if not match:
        raise ModelError(f"cannot read the size {word}")
    return float(match[1]) * (1 if match[2] else 1e6)


def cdac_capacitors(netlist, cap_corner):
    """{(top node, bottom node): farads} of the fs_cdac subcircuit."""
    path = Path(netlist)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    if cap_corner not in MIM_CORNER_SCALE:
        raise ModelError(f"unknown capacitor corner {cap_corner!r}")
    text = path.read_text(errors="replace")
    body = re.search(r"(?ims)^\.subckt\s+fs_cdac\b(.*?)^\.ends", text)
    if not body:
        raise ModelError(f"{path} holds no fs_cdac")
    capacitors = {}
    for line in body[1].splitlines():
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise ModelError(f"{path}: {words[0]} has no w and l")
        key = (words[1].upper(), words[2].upper())
        farads = mim_farads(micrometres(sizes["w"]), micrometres(sizes["l"]), MIM_CORNER_SCALE[cap_corner])
        capacitors[key] = capacitors.get(key, 0.0) + farads
    if not capacitors:
        raise ModelError(f"{path}: fs_cdac holds no cap_cmim")
    return capacitors


def series(first, second):
    return first * second / (first + second)


@dataclass
class Cdac:
    """Capacitor weights of the nine bits and the half-unit bit, per half."""

    bit_units: list  # dac bit k in LSB, from the netlist
    top_farads: dict  # total capacitance on each top plate
    signal_farads: dict
    shift_farads: dict


def cdac_from_netlist(capacitors):
    def between(top, bottom):
        value = capacitors.get((top, bottom), 0.0) + capacitors.get((bottom, top), 0.0)
        if value <= 0:
            raise ModelError(f"no capacitor between {top} and {bottom}")
        return value

    unit = between("TOPP", "BOT1")
    halves = {"TOPP": (9, 7, 5, 3, 1), "TOPN": (8, 6, 4, 2)}
    farads = {}
    for top, bits in halves.items():
        for bit in bits:
            farads[bit] = between(top, f"BOT{bit}")
    farads[0] = series(between("BOT0", "MID0"), between("MID0", "TOPN"))
    bit_units = [farads[bit] / unit for bit in range(10)]

    top, signal, shift = {}, {}, {}
    for plate, bottom, half_unit in (("TOPP", "CXBP", series(between("FIXGP", "MIDGP"), between("MIDGP", "TOPP"))),
                                     ("TOPN", "CXBN", farads[0])):
        # the half units hang on their midpoints, in series
        direct = sum(value for (a, b), value in capacitors.items() if plate in (a, b) and "MID" not in a + b)
        top[plate] = direct + half_unit
        shift[plate] = between(plate, bottom)
        signal[plate] = top[plate] - shift[plate]
    return Cdac(bit_units, top, signal, shift)


# block runs

@dataclass
class Front:
    """Swap switches and follower pair: static transfer and tracking delay."""

    inputs: np.ndarray  # differential input at the source, routing straight
    magnitudes: np.ndarray  # FN - FP + RP - RN
    # tracking delay against the routed level, for a rising and a falling magnitude
    rise_levels: np.ndarray = field(default_factory=lambda: np.array([]))
    rise_delays_s: np.ndarray = field(default_factory=lambda: np.array([]))
    fall_levels: np.ndarray = field(default_factory=lambda: np.array([]))
    fall_delays_s: np.ndarray = field(default_factory=lambda: np.array([]))

    def transfer(self, routed):
        return np.interp(routed, self.inputs, self.magnitudes)

    def gain(self, volts):
        return float(np.interp(volts, self.inputs, np.gradient(self.magnitudes, self.inputs)))

    @property
    def delay_s(self):
        return float(np.mean(np.concatenate((self.rise_delays_s, self.fall_delays_s))))

    def delay(self, routed, falling):
        """Tracking delay at a routed level, between the measured levels, for a
        magnitude that falls where falling is set and rises elsewhere."""
        return np.where(falling, np.interp(routed, self.fall_levels, self.fall_delays_s),
                        np.interp(routed, self.rise_levels, self.rise_delays_s))


RAMP_SLOPE_WINDOW_S = 5e-9


def ramp_delays(folder, front, settle):
    """Tracking delays from the track deck's ramps through the sampling edge, as
    (rise levels, rise delays, fall levels, fall delays) in volts and seconds.

    A ramp passes its level exactly at the sampling edge, so the sampled magnitude
    is M = transfer + excess - gain * S * delay, where S is the input's slope at
    the edge and the transfer and the kick's excess come from their own runs. The
    delay runs from the input at the source to what the top plates hold, so it
    counts the top-plate switches' opening after SMP too. A falling magnitude
    lags more than a rising one, because each follower's current source alone
    pulls its output back.
    """
    path = Path(folder) / "model_track.txt"
    try:
        table = dc.read_table(path)
        times, edges = kick.sampling_edges(table)
        inputs = np.asarray(dc.column(table, "v(vd)", "vd"))
        magnitudes = np.asarray(dc.column(table, "magnitude_a"))
    except MeasureError as error:
        raise ModelError(f"track run: {error}") from None
    ramps = {"rise": {}, "fall": {}}
    for edge in edges:
        level = float(np.interp(edge, times, inputs))
        slope = float(np.interp(edge + RAMP_SLOPE_WINDOW_S, times, inputs) - np.interp(edge - RAMP_SLOPE_WINDOW_S, times, inputs))
        slope /= 2 * RAMP_SLOPE_WINDOW_S
        if abs(slope) < 1e5:
            raise ModelError(f"track run: the input is not ramping at the edge at {level:.3f} V")
        way = ramps["rise" if slope > 0 else "fall"]
        if round(level, 3) in way:
            raise ModelError(f"track run: {level:.3f} V is ramped the same way twice")
        static = float(front.transfer(level)) + float(np.interp(level, settle.levels, settle.excess))
        way[round(level, 3)] = (static - float(np.interp(edge, times, magnitudes))) / (front.gain(level) * slope)
    found = []
    for name, way in ramps.items():
        if len(way) < 3:
            raise ModelError(f"track run: {len(way)} levels {name}, not three or more")
        levels = np.array(sorted(way))
        delays = np.array([way[level] for level in levels])
        if not np.all((delays > 0) & (delays < 50e-9)):
            raise ModelError(f"track run: {name} delays {delays * 1e9} ns")
        found += [levels, delays]
    return tuple(found)


def front_from_run(folder):
    table = read_table(Path(folder) / "model_front.txt")
    inputs, magnitudes = table["v(vd)"], table["magnitude"]
    if np.any(np.diff(inputs) <= 0):
        raise ModelError("model_front.txt: the sweep does not rise")
    if inputs[0] > -0.15 or inputs[-1] < 0.8:
        raise ModelError(f"model_front.txt: the sweep spans {inputs[0]:.2f} to {inputs[-1]:.2f} V, not -0.15 to 0.8 V")
    if np.any(np.diff(magnitudes) <= 0):
        raise ModelError("model_front.txt: the magnitude does not rise with the input")
    return Front(inputs, magnitudes)


@dataclass
class Settle:
    """Sampled magnitude against the static transfer, and the settling residues."""

    levels: np.ndarray  # input magnitude
    excess: np.ndarray  # sampled less static magnitude, with the converter's swap strobes
    step_residue: float  # full-scale step, magnitude volts
    flip_fraction: float  # residue of a late flip over the flip's size


KICK_LEVELS_MIN = 8


def kick_excess(folder, front):
    """(levels, excess) of the kick run's strobed front end against the static transfer.

    The run's levels are not the dc bench's inputs, so the agreement at those
    inputs does not rest on them. Levels of either sign are taken by magnitude,
    and two at one magnitude are averaged.
    """
    try:
        points = kick.samples(dc.read_table(Path(folder) / "kick.txt"))
    except MeasureError as error:
        raise ModelError(f"kick run: {error}") from None
    found = {}
    for level, strobed, _ in points:
        found.setdefault(round(abs(level), 6), []).append(strobed - float(front.transfer(abs(level))))
    if len(found) < KICK_LEVELS_MIN:
        raise ModelError(f"kick run: {len(found)} levels, not {KICK_LEVELS_MIN} or more")
    levels = np.array(sorted(found))
    return levels, np.array([float(np.mean(found[level])) for level in levels])


def settle_from_run(folder, front):
    table = read_table(Path(folder) / "model_settle.txt")
    levels, excess = kick_excess(folder, front)
    volts, edge = SETTLE_STEP
    step_residue = at(table, "magnitude", edge) - at(table, "magnitude", SETTLE_LEVELS[-1][1])
    volts, edge, settled = SETTLE_FLIP
    final = at(table, "magnitude", settled)
    if final <= 0.5 * float(front.transfer(volts)):
        raise ModelError(f"the flip frame settled at {final * 1e3:.1f} mV, so the routing did not flip")
    flip_fraction = (at(table, "magnitude", edge) - final) / (2 * final)
    return Settle(levels, excess, step_residue, flip_fraction)


@dataclass
class Comparators:
    main_offset_v: list  # at 0.55 V and 0.72 V top-plate common mode
    main_noise_v: float  # .noise estimate, top plates
    swap_offset_v: float


def comparators_from_run(folder):
    log = Path(folder) / "model_comparator.log"
    offsets = echoed(log, "main_offset_mv")
    if len(offsets) != 2:
        raise ModelError(f"{log}: {len(offsets)} main offsets, not 2")
    noise = echoed(log, "main_noise_uv")[-1]
    if not 1 < noise < 5000:
        raise ModelError(f"{log}: main noise {noise} uV")
    swap = echoed(log, "swap_offset_mv")[-1]
    for value in offsets + [swap]:
        if abs(value) > 5.9:
            raise ModelError(f"{log}: a trip point ({value} mV) sits at the end of its search")
    return Comparators([1e-3 * value for value in offsets], 1e-6 * noise, 1e-3 * swap)


@dataclass
class CdacRun:
    """CDAC and main comparator: top-plate gain, code-0 threshold and measured thresholds."""

    top_gain: float  # top-plate differential per volt of magnitude
    bit_mv: list  # single-bit steps at zero magnitude, dac bits 0 to 9
    thresholds: list = field(default_factory=list)  # (magnitude, dac word at threshold)
    carry_mv: float = 0.0  # 512 less 511 near its threshold


def cdac_frame_reads(table):
    reads = []
    for frame, (magnitude, codes) in enumerate(CDAC_FRAMES):
        first = CDAC_FIRST_CYCLE_S + 32 * CYCLE_S * frame
        for slot, code in enumerate(codes):
            moment = first + (10 + 2 * slot) * CYCLE_S - CDAC_READ_BEFORE_S
            reads.append((frame, magnitude, code, at(table, "v(topp)", moment) - at(table, "v(topn)", moment)))
    return reads


def crossings(points):
    """Dac words where the top-plate difference crosses zero, from lines through
    the readings near it. Words on either side of a carry into bit 8 or 9 get
    lines of their own, because a wrong MSB weight makes the DAC non-monotonic
    there, and every line whose zero falls among its own words counts."""
    groups = {}
    for code, volts in points:
        groups.setdefault(int(code) >> 8, []).append((float(code), float(volts)))
    found = []
    for group, readings in groups.items():
        codes = np.array([code for code, _ in readings])
        volts = np.array([value for _, value in readings])
        if len(set(codes)) < 2:
            continue
        slope, intercept = np.polyfit(codes, volts, 1)
        if slope <= 0:
            raise ModelError("the top-plate difference does not rise with the DAC word")
        zero = -intercept / slope
        if group * 256 <= zero < (group + 1) * 256:
            found.append(float(zero))
    if not found:
        raise ModelError("no line through the readings crosses zero among its own DAC words")
    return sorted(found)


def cdac_from_run(folder):
    reads = cdac_frame_reads(read_table(Path(folder) / "model_cdac.txt"))
    at_zero = {code: volts for frame, _, code, volts in reads if frame == 0}
    second = {code: volts for frame, _, code, volts in reads if frame == 1}
    magnitude = CDAC_FRAMES[1][0]
    top_gain = (at_zero[0] - second[0]) / magnitude
    if not 0.2 < top_gain < 1:
        raise ModelError(f"top-plate gain {top_gain:.3f} V/V")
    bit_mv = [1e3 * (at_zero[1 << bit] - at_zero[0]) for bit in range(9)]
    bit_mv.append(1e3 * (second[512] - second[0]))
    thresholds = [(0.0 + at_zero[0] / top_gain, 0.0)]
    for frame in (1, 2):
        points = [(code, volts) for number, _, code, volts in reads if number == frame and abs(volts) < 0.02]
        thresholds += [(CDAC_FRAMES[frame][0], word) for word in crossings(points)]
    return CdacRun(top_gain, bit_mv, thresholds, 1e3 * (second[512] - second[511]))


@dataclass
class Parameters:
    front: Front
    settle: Settle
    comparators: Comparators
    cdac: Cdac
    run: CdacRun
    temperature_c: float
    code_zero_v: float = 0.0  # magnitude at the code-0 threshold
    lsb_v: float = 0.0  # magnitude per LSB at the thresholds
    threshold_fit_lsb: list = field(default_factory=list)

    def kt_c_sigma_v(self):
        """Sampled noise in magnitude volts: kT/C of each top plate, and as much again
        from the followers and switches, referred through the top-plate gain."""
        kelvin = 273.15 + self.temperature_c
        plates = sum(BOLTZMANN * kelvin / farads for farads in self.cdac.top_farads.values())
        return math.sqrt(2 * plates) / self.run.top_gain


def fit_thresholds(parameters):
    """Code-0 threshold and LSB from the measured thresholds, with the netlist's bit weights."""
    weights = np.array(parameters.cdac.bit_units)
    rows, targets = [], []
    for magnitude, word in parameters.run.thresholds:
        whole = int(math.floor(word))
        units = float(weights @ np.array([(whole >> bit) & 1 for bit in range(10)]))
        units += (word - whole) * weights[0]
        rows.append([1.0, units])
        targets.append(magnitude)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    parameters.code_zero_v, parameters.lsb_v = float(solution[0]), float(solution[1])
    if not 1e-3 < parameters.lsb_v < 3e-3:
        raise ModelError(f"fitted LSB {parameters.lsb_v * 1e3:.3f} mV")
    parameters.threshold_fit_lsb = [float(value) for value in (np.array(rows) @ solution - np.array(targets)) / parameters.lsb_v]
    return parameters


def parameters_from_runs(folder, netlist, cap_corner, temperature_c):
    front = front_from_run(folder)
    settle = settle_from_run(folder, front)
    front.rise_levels, front.rise_delays_s, front.fall_levels, front.fall_delays_s = ramp_delays(folder, front, settle)
    parameters = Parameters(
        front=front,
        settle=settle,
        comparators=comparators_from_run(folder),
        cdac=cdac_from_netlist(cdac_capacitors(netlist, cap_corner)),
        run=cdac_from_run(folder),
        temperature_c=temperature_c,
    )
    return fit_thresholds(parameters)
