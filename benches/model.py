#!/usr/bin/env python3
"""Real-number model of the macro at one corner"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402
import macro  # noqa: E402
from measure import density, held as held_wave, records, spectrum, trim  # noqa: E402

LSB = macro.LSB
COMMON_MODE = 1.0
SOURCE_RESISTANCE = 50.0
CODES = 16
MIDDLE_CODE = 8
POSITIONS = (31, 24, 16)
SLICE_DECISIONS = 8
SLICE_START = 2.5e-9
HELD_LEVELS_LSB = np.linspace(-16.0, 16.0, 8)
HELD_WARM_UP = 3
AC_FREQUENCY = 100e6
FORMAT = "# nwf_model parameters v1"
MODEL_SOURCES = ("rtl/nwf_model.sv", "rtl/nwf_logic.sv", "benches/model_bench.sv")
CELL_INCLUDE = re.compile(r"^\s*\.include\s+spice/\w+\.spice\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)

SIGMA_MV = 6.0
SEEDS = range(1, 17)
DIES = range(1, 1001)
SINE_BIN, SINE_LENGTH = 2039, 4096
SINE_AMPLITUDE = 0.35 * 10 ** (-0.5 / 20)
DENSITY_BIN, DENSITY_LENGTH = 1021, 8192
DENSITY_AMPLITUDE = 0.35 * 1.1
SPAN_LIMIT_LSB = 0.5


def log(line):
    print(line, flush=True)


def run_folder(name):
    """Return the folder of one run, under sign-off's own folder where there is one."""
    if "SIGNOFF_DIR" in os.environ:
        base = Path(os.environ["SIGNOFF_DIR"])
    else:
        base = ROOT / "build" / "model" / macro.corner()
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def preamble():
    """Return the corner's models and the cells, as sign-off gives them or from the kit outside it."""
    if "SIGNOFF_HEADER" in os.environ:
        return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    return kit.header(macro.corner()) + kit.cells(*macro.LEAVES)


def block_deck(name, parameters=""):
    """Return a block deck of benches/ with the corner's models and cells in place of its own copies."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if CELL_INCLUDE.match(line):
            continue
        match = INCLUDE.match(line)
        if match and not Path(match.group(2)).is_absolute():
            line = match.group(1) + str(ROOT / match.group(2))
        body.append(line)
    return lines[0] + "\n" + preamble() + parameters + "\n".join(body) + "\n"


def simulate(name, deck):
    """Run one block deck in its own folder and return its log, failing on any ngspice error."""
    folder = run_folder(name)
    start = time.monotonic()
    kit.run(deck, folder, name="run", timeout=1200)
    log(f"model: {name} ran in {time.monotonic() - start:.0f} s")
    return (folder / "run.log").read_text(), folder


def ladder_taps():
    """Return the DC tap voltages at every trim code, as taps[code][k - 1]."""
    text, _ = simulate("ladder", block_deck("model_ladder.sp"))
    taps = np.full((CODES, 31), np.nan)
    code = None
    for line in text.splitlines():
        match = re.match(r"^trim code (\d+)\s*$", line)
        if match:
            code = int(match.group(1))
            continue
        match = re.match(r"^v\(t(\d+)\)\s*=\s*(\S+)\s*$", line)
        if match and code is not None:
            taps[code][int(match.group(1)) - 1] = float(match.group(2))
    if not np.all(np.isfinite(taps)):
        raise RuntimeError("model: the ladder run did not print every tap at every code")
    return taps


def on_resistance():
    """Return each switch's on-resistance against its pin voltage, as {side: [(volts, ohms)]}."""
    text, _ = simulate("ron", block_deck("model_ron.sp"))
    if "model_ron: every measure ran" not in text:
        raise RuntimeError("model: the on-resistance run reports a failed measure")
    table = {"p": [], "n": []}
    for line in text.splitlines():
        match = re.match(r"^on_resistance ([pn]) (\S+) (\S+)\s*$", line)
        if match:
            table[match.group(1)].append((float(match.group(2)), float(match.group(3))))
    for side, points in table.items():
        if len(points) != 5:
            raise RuntimeError(f"model: {len(points)} on-resistance points for side {side}, expected 5")
        table[side] = sorted(points)
    return table


def tap_difference(taps, code, k):
    """Return V(t_k) - V(t_32-k) at a trim code: comparator k's threshold without offsets."""
    return taps[code][k - 1] - taps[code][31 - k]


def slice_offsets(taps, common):
    """Return each tested slice's offset in the held domain, against the ladder's DC taps at the middle code.

    The slices sample the input through the switches. Where a switch cannot bring the input to a
    slice's threshold, so that its search saturates, the slices are searched again with their hold
    nodes driven directly, and the switches' failure reaches the model through their own runs.
    """
    centres = {k: tap_difference(taps, MIDDLE_CODE, k) for k in POSITIONS}
    offsets = slice_search(centres, common, direct=False)
    if offsets is None:
        log("model: searching the slices again with their hold nodes driven directly")
        offsets = slice_search(centres, common, direct=True)
    if offsets is None:
        raise RuntimeError("model: a slice search saturated with its hold nodes driven directly")
    return offsets


def slice_search(centres, common, direct):
    """Run the slice deck; return the offsets, or None when a search saturated."""
    parameters = "".join(f".param center{k}={centres[k]:.9g}\n" for k in POSITIONS)
    parameters += f".param common={common:.9g} direct={int(direct)}\n"
    name = "slice_direct" if direct else "slice"
    text, folder = simulate(name, block_deck("model_slice.sp", parameters))
    figures = {}
    for line in text.splitlines():
        match = kit.FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))

    # a search whose decisions all agree has run into its window's end
    for k in POSITIONS:
        for name in (f"found{k}", f"ones{k}"):
            if name not in figures:
                raise RuntimeError(f"model: the slice run printed no {name}")
        ones = round(figures[f"ones{k}"])
        if ones in (0, SLICE_DECISIONS):
            log(f"model: the search of slice {k} saturated, {ones} of {SLICE_DECISIONS} decisions were 1")
            return None

    # read the held difference at each slice's last decision, at the lat edge
    table = records.read_table(folder / "held.txt", 6)
    clock, difference, lat, search = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    edges = held_wave.rising_crossings(clock, lat, macro.vdd() / 2)
    offsets = {}
    for slot, k in enumerate(POSITIONS):
        sample = len(POSITIONS) * (SLICE_DECISIONS - 1) + slot + 1
        edge = SLICE_START + sample * macro.PERIOD
        found = edges[(edges > edge) & (edges < edge + macro.PERIOD / 2)]
        if found.size != 1:
            raise RuntimeError(f"model: no single lat edge after sample {sample} of the slice run")
        held = held_wave.sample(clock, difference, found)[0]
        applied = held_wave.sample(clock, search, [edge])[0]
        offsets[k] = figures[f"found{k}"] + (held - applied) - centres[k]
        log(f"model: slice {k}/{32 - k} threshold {1e3 * figures[f'found{k}']:+.2f} mV at the search source, "
            f"held error {1e3 * (held - applied):+.2f} mV at lat, offset {1e3 * offsets[k]:+.2f} mV against the taps")
    return offsets


def held_errors():
    """Return the held error against the DC level, the hold capacitances, the aperture delay and the common mode.

    The whole core runs without the logic, a warm-up and then one sample at each level. In the
    same session the clocks are then held in the state at the aperture (switches off, preamps on,
    latches in reset) and an AC run at each level reads the capacitance of each hold node.
    """
    levels = [HELD_LEVELS_LSB[0]] * HELD_WARM_UP + list(HELD_LEVELS_LSB)
    positive, negative = macro.staircase(levels)
    deck = "natwakeflash held error under the array\n" + macro.circuit(logic=False)
    deck += macro.pwl("vinp", "inp_source", positive) + macro.pwl("vinn", "inn_source", negative)
    deck += "vpd pd 0 0\n"

    # hold the clocks and drive the hold nodes through 1 Tohm, shorted only for the AC runs
    forced = {"trk": "0", "trkb": "{vdd}", "pre": "{vdd}", "lat": "0"}
    for node, value in forced.items():
        deck += f"rforce{node} xcore.{node} force{node} 1t\nvforce{node} force{node} 0 {value}\n"
    deck += ("rforcehp xcore.hp forcehp 1t\nvforcehp forcehp 0 dc 1.0 ac 1\n"
             "rforcehn xcore.hn forcehn 1t\nvforcehn forcehn 0 dc 1.0 ac 1 180\n")
    stop = macro.edge(len(levels)) + 0.5e-9
    control = macro.solver(logic=False) + [
        "save v(xcore.hp) v(xcore.hn) v(xcore.lat) v(xcore.trk) v(clk) i(vforcehp) i(vforcehn)",
        f"tran 100p {stop:.6g}",
        "wrdata held.txt v(xcore.hp) v(xcore.hn) v(xcore.lat) v(xcore.trk) v(clk)"]
    control += [f"alter rforce{node} 1m" for node in list(forced) + ["hp", "hn"]]
    for level in HELD_LEVELS_LSB:
        control += [f"alter vforcehp dc = {COMMON_MODE + level * LSB / 2:.9g}",
                    f"alter vforcehn dc = {COMMON_MODE - level * LSB / 2:.9g}",
                    f"ac lin 1 {AC_FREQUENCY:.6g} {AC_FREQUENCY:.6g}",
                    f"let capacitance_p = abs(imag(i(vforcehp))) / (2 * pi * {AC_FREQUENCY:.6g})",
                    f"let capacitance_n = abs(imag(i(vforcehn))) / (2 * pi * {AC_FREQUENCY:.6g})",
                    f'echo "hold_capacitance {level * LSB:.9g} $&capacitance_p $&capacitance_n"']
    deck += "\n".join([".control"] + control + [".endc", ".end", ""])
    text, folder = simulate("held", deck)

    table = records.read_table(folder / "held.txt", 10)
    clock = table[:, 0]
    positive, negative, lat, trk, clk = (table[:, column] for column in (1, 3, 5, 7, 9))
    half = macro.vdd() / 2
    lat_edges = held_wave.rising_crossings(clock, lat, half)
    clock_edges = held_wave.rising_crossings(clock, clk, half)
    trk_falls = held_wave.rising_crossings(clock, -trk, -half)

    def near(edges, sample):
        edge = macro.edge(sample)
        found = edges[(edges > edge - 0.5e-9) & (edges < edge + macro.PERIOD / 2)]
        if found.size != 1:
            raise RuntimeError(f"model: no single edge near sample {sample} of the held run")
        return found[0]

    # held error and common mode at the lat edge of each level
    points, commons = [], []
    for index, level in enumerate(HELD_LEVELS_LSB):
        at = [near(lat_edges, HELD_WARM_UP + index)]
        high, low = held_wave.sample(clock, positive, at)[0], held_wave.sample(clock, negative, at)[0]
        points.append((level * LSB, high - low - level * LSB))
        commons.append((high + low) / 2)
    common = float(np.mean(commons))

    # capacitance of each hold node at every level, of which the model takes the mean
    values = []
    for line in text.splitlines():
        match = re.match(r"^hold_capacitance (\S+) (\S+) (\S+)\s*$", line)
        if match:
            values.append([float(match.group(2)), float(match.group(3))])
    values = np.array(values)
    if values.shape != (len(HELD_LEVELS_LSB), 2) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RuntimeError(f"model: the held run gave {len(values)} hold capacitances, expected {len(HELD_LEVELS_LSB)}")
    capacitance = {"p": float(values[:, 0].mean()), "n": float(values[:, 1].mean())}

    # aperture: trk falling after the rising clk edge at the pin
    delays = [near(trk_falls, sample) - near(clock_edges, sample) for sample in range(HELD_WARM_UP, len(levels))]
    aperture = float(np.mean(delays))
    log(f"model: hold capacitance {1e12 * values[:, 0].min():.3f} to {1e12 * values[:, 0].max():.3f} pF (p), "
        f"{1e12 * values[:, 1].min():.3f} to {1e12 * values[:, 1].max():.3f} pF (n), aperture {1e12 * aperture:.1f} ps after clk")
    log("model: held error " + " ".join(f"{1e3 * error:+.2f}" for _, error in points) + " mV at "
        + " ".join(f"{level:+.1f}" for level in HELD_LEVELS_LSB) + f" LSB, common mode {common:.4f} V")
    return points, capacitance, aperture, common


def block_runs():
    """Run every block at this corner and return the model's parameters."""
    taps = ladder_taps()
    log(f"model: span of the taps {2 * (taps[0][30] - taps[0][0]) / LSB:.2f} to "
        f"{2 * (taps[-1][30] - taps[-1][0]) / LSB:.2f} LSB over the trim codes")
    resistance = on_resistance()
    for side in "pn":
        log(f"model: on-resistance {side} " + " ".join(f"{ohms:.1f}" for _, ohms in resistance[side])
            + " ohm at " + " ".join(f"{volts:.4f}" for volts, _ in resistance[side]) + " V")
    errors, capacitance, aperture, common = held_errors()
    offsets = slice_offsets(taps, common)
    return {
        "source_resistance": SOURCE_RESISTANCE,
        "aperture_delay": aperture,
        "hold_capacitance": capacitance,
        "on_resistance": resistance,
        "held_error": errors,
        "slice_offset": offsets,
        "taps": taps,
    }


def write_parameters(parameters, path, corner=None):
    """Write the model's parameter file."""
    lines = [FORMAT + ": one keyword and its numbers a line, in volts, ohms, farads and seconds:"
             " source_resistance OHMS, aperture_delay SECONDS, hold_capacitance p|n FARADS,"
             " on_resistance p|n PIN_VOLTS OHMS, held_error DIFFERENCE_VOLTS ERROR_VOLTS,"
             " slice_offset POSITION VOLTS, tap CODE INDEX VOLTS"]
    if corner:
        lines.append(f"# {corner}, from the model bench's own block runs")
    lines.append(f"source_resistance {parameters['source_resistance']:.9g}")
    lines.append(f"aperture_delay {parameters['aperture_delay']:.9g}")
    for side in "pn":
        lines.append(f"hold_capacitance {side} {parameters['hold_capacitance'][side]:.9g}")
    for side in "pn":
        lines += [f"on_resistance {side} {volts:.9g} {ohms:.9g}" for volts, ohms in parameters["on_resistance"][side]]
    lines += [f"held_error {level:.9g} {error:.9g}" for level, error in parameters["held_error"]]
    lines += [f"slice_offset {k} {offset:.9g}" for k, offset in sorted(parameters["slice_offset"].items())]
    taps = parameters["taps"]
    for code in range(CODES):
        lines += [f"tap {code} {k} {taps[code][k - 1]:.9g}" for k in range(1, 32)]
    Path(path).write_text("\n".join(lines) + "\n")


def ideal_parameters(offsets=None):
    """Return a parameter set of an ideal quantiser: taps at (k - 16) LSB / 2 about the common mode."""
    taps = np.array([[COMMON_MODE + (k - 16) * LSB / 2 for k in range(1, 32)] for _ in range(CODES)])
    return {
        "source_resistance": SOURCE_RESISTANCE,
        "aperture_delay": 100e-12,
        "hold_capacitance": {"p": 1.2e-12, "n": 1.2e-12},
        "on_resistance": {"p": [(0.8, 20.0), (1.2, 20.0)], "n": [(0.8, 20.0), (1.2, 20.0)]},
        "held_error": [(-0.4, 0.0), (0.4, 0.0)],
        "slice_offset": dict(offsets or {16: 0.0, 31: 0.0}),
        "taps": taps,
    }


# Icarus runs of the model

def compile_model(folder):
    """Compile the model with the output logic and the bench stimulus, and return the image."""
    image = Path(folder) / "model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"model: iverilog failed:\n{result.stdout}{result.stderr}")
    return image


class Model:
    """The compiled model with one parameter file, run once for each record."""

    def __init__(self, folder, parameters_path):
        self.folder = Path(folder)
        self.parameters = Path(parameters_path)
        self.image = compile_model(self.folder)
        self.runs = 0
        self.seconds = 0.0

    def run(self, trim_code, seed, sigma_mv, stimulus):
        """Run one record and return its output codes; stimulus holds the bench's plusargs."""
        self.runs += 1
        codes_path = self.folder / f"codes{self.runs:05d}.txt"
        command = ["vvp", "-n", str(self.image), f"+model_parameters={self.parameters}", f"+trim={trim_code}",
                   f"+offset_seed={seed}", f"+offset_sigma_mv={sigma_mv}", f"+codes={codes_path}"] + stimulus
        start = time.monotonic()
        result = subprocess.run(command, capture_output=True, text=True, cwd=self.folder)
        self.seconds += time.monotonic() - start
        output = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
            raise RuntimeError(f"model: vvp failed on {' '.join(command)}:\n{output}")
        codes = records.read_table(codes_path, 1)[:, 0].astype(int)
        codes_path.unlink()
        return codes

    def levels(self, trim_code, seed, sigma_mv, levels_volts, held=False):
        """Return the output code of one sample at each differential DC level, and the held values if asked."""
        levels_path = self.folder / "levels.txt"
        levels_path.write_text("".join(f"{level:.12g}\n" for level in levels_volts))
        stimulus = [f"+levels={levels_path}"]
        held_path = self.folder / "held.txt"
        if held:
            stimulus.append(f"+held={held_path}")
        codes = self.run(trim_code, seed, sigma_mv, stimulus)
        if codes.size != len(levels_volts):
            raise RuntimeError(f"model: {codes.size} codes for {len(levels_volts)} levels")
        if not held:
            return codes
        values = records.read_table(held_path, 1)[:, 0]
        if values.size != len(levels_volts):
            raise RuntimeError(f"model: {values.size} held values for {len(levels_volts)} levels")
        return codes, values

    def sine(self, trim_code, seed, sigma_mv, amplitude, signal_bin, length):
        """Return the output codes of a coherently sampled sine of differential peak amplitude."""
        frequency = signal_bin / length / macro.PERIOD
        codes = self.run(trim_code, seed, sigma_mv, [f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}",
                                                     f"+samples={length}"])
        if codes.size != length:
            raise RuntimeError(f"model: {codes.size} codes for a record of {length}")
        return codes


# the model's thresholds and codes at DC, in Python

class Twin:
    """The model's static part in Python: the same thresholds, and the code of a settled DC level."""

    def __init__(self, parameters):
        self.parameters = parameters
        held = np.array(parameters["held_error"])
        self.held_levels, self.held_errors = held[:, 0], held[:, 1]
        positions = sorted(parameters["slice_offset"])
        if positions[0] != 16:
            raise ValueError("the slice offsets need position 16")
        self.positions = np.array(positions, dtype=float)
        self.position_offsets = np.array([parameters["slice_offset"][k] for k in positions])
        systematic = np.array([self.systematic_offset(k) for k in range(1, 32)])
        self.base = np.array([[tap_difference(parameters["taps"], code, k) for k in range(1, 32)]
                              for code in range(CODES)]) + systematic
        self.drawn = {}

    def systematic_offset(self, k):
        centre = np.interp(16.0, self.positions, self.position_offsets)
        if k >= 16:
            return float(np.interp(float(k), self.positions, self.position_offsets))
        return 2.0 * centre - float(np.interp(float(32 - k), self.positions, self.position_offsets))

    def thresholds(self, trim_code, seed, sigma_mv):
        if (seed, sigma_mv) not in self.drawn:
            self.drawn[(seed, sigma_mv)] = random_offsets(seed, sigma_mv)
        return self.base[trim_code] + self.drawn[(seed, sigma_mv)]

    def held(self, levels_volts):
        levels = np.asarray(levels_volts, dtype=float)
        return levels + np.interp(levels, self.held_levels, self.held_errors)

    def codes(self, thresholds, levels_volts):
        """Return the output code of each settled DC level, through the logic's bubble correction."""
        decided = self.held(levels_volts)[:, None] > np.asarray(thresholds)[None, :]
        return encode(decided)


def random_offsets(seed, sigma_mv):
    """Return the 31 random offsets in volts that the model draws for a seed (xorshift32, Box-Muller)."""
    state = (seed * 2654435761 + 0x9E3779B9) & 0xFFFFFFFF
    if state == 0:
        state = 1

    def uniform():
        nonlocal state
        state ^= (state << 13) & 0xFFFFFFFF
        state ^= state >> 17
        state ^= (state << 5) & 0xFFFFFFFF
        return (state + 0.5) / 4294967296.0

    for _ in range(8):
        uniform()
    offsets = []
    for _ in range(31):
        radius = math.sqrt(-2.0 * math.log(uniform()))
        angle = 2.0 * 3.14159265358979323846 * uniform()
        offsets.append((sigma_mv * 1e-3) * (radius * math.cos(angle)))
    return np.array(offsets)


def encode(decided):
    """Return nwf_logic's code for rows of decisions of comparators 1 to 31."""
    decided = np.atleast_2d(np.asarray(decided, dtype=bool))
    below = np.concatenate([np.ones((decided.shape[0], 1), bool), decided[:, :-1]], axis=1)
    above = np.concatenate([decided[:, 1:], np.zeros((decided.shape[0], 1), bool)], axis=1)
    corrected = (below & decided) | (decided & above) | (below & above)
    following = np.concatenate([corrected[:, 1:], np.zeros((decided.shape[0], 1), bool)], axis=1)
    tops = corrected & ~following
    codes = np.zeros(decided.shape[0], dtype=int)
    for k in range(1, 32):
        codes |= np.where(tops[:, k - 1], k, 0)
    return codes


def comparator_transition(twin, thresholds):
    """Return the DC level in volts at which each given threshold is met in the held domain."""
    thresholds = np.asarray(thresholds, dtype=float)
    low = np.full(thresholds.shape, -2.0 * 16 * LSB)
    high = np.full(thresholds.shape, 2.0 * 16 * LSB)
    if np.any(twin.held(low) >= thresholds) or np.any(twin.held(high) <= thresholds):
        raise ValueError("a threshold lies outside twice the full scale")
    for _ in range(60):
        middle = 0.5 * (low + high)
        above = twin.held(middle) > thresholds
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def span_error(twin, thresholds):
    """Return T31 - T1 - 30 LSB in LSB, from comparators 31 and 1 as the span bench finds them."""
    first, last = comparator_transition(twin, [thresholds[0], thresholds[30]])
    return (last - first) / LSB - 30


def trim_die(read, log_line=None):
    """Run the production trim on one die and return its code and the reason when the trim failed.

    A die that the trim cannot place keeps the last code that the trim read, as a tester would
    leave it, so that its SNDR is still judged.
    """
    last = []

    def reading(code, levels):
        last.append(code)
        return read(code, levels)

    try:
        code, _ = trim.trim(reading, log=log_line or (lambda line: None))
    except (ValueError, RuntimeError) as error:
        if not last:
            raise
        return last[-1], str(error)
    return code, ""


def trim_share(parameters, dies=DIES, sigma_mv=SIGMA_MV):
    """Return the share of the fixed dies whose span error after trim lies within the limit, and the failures."""
    twin = Twin(parameters)
    within, failures = 0, 0
    for seed in dies:
        def read(code, levels_lsb, seed=seed):
            return twin.codes(twin.thresholds(code, seed, sigma_mv), np.asarray(levels_lsb) * LSB)

        code, reason = trim_die(read)
        if reason:
            failures += 1
            continue
        if abs(span_error(twin, twin.thresholds(code, seed, sigma_mv))) <= SPAN_LIMIT_LSB:
            within += 1
    return within / len(dies), failures


def main():
    corner = macro.corner()
    log(f"model: block runs at {corner}")
    start = time.monotonic()
    parameters = block_runs()
    log(f"model: block runs took {time.monotonic() - start:.0f} s")
    folder = run_folder("icarus")
    path = folder / "parameters.txt"
    write_parameters(parameters, path, corner)
    model = Model(folder, path)

    # trim each die on the model, then record a sine near Nyquist at its code
    results = []
    failures = 0
    for seed in SEEDS:
        def read(code, levels_lsb, seed=seed):
            return model.levels(code, seed, SIGMA_MV, np.asarray(levels_lsb) * LSB)

        code, reason = trim_die(read)
        if reason:
            failures += 1
            log(f"model: the trim failed on seed {seed} ({reason}), which keeps code {code}")
        codes = model.sine(code, seed, SIGMA_MV, SINE_AMPLITUDE, SINE_BIN, SINE_LENGTH)
        result = spectrum.analyse(codes, SINE_BIN, length=SINE_LENGTH)
        results.append((result["sndr_db"], seed, code, result, codes))
        log(f"model: seed {seed} at code {code}, SNDR {result['sndr_db']:.2f} dB, "
            f"SFDR {result['sfdr_db']:.2f} dB, THD {result['thd_dbc']:.2f} dBc")
    sndr, seed, code, worst, worst_codes = min(results, key=lambda entry: entry[0])
    log(f"model: lowest SNDR on seed {seed} at code {code}")

    # keep the worst die's record for the datasheet
    (folder / "sine_worst.txt").write_text("".join(f"{value}\n" for value in worst_codes))

    # code density of an overdriven sine on that die; a record that misses an end code has no DNL
    codes = model.sine(code, seed, SIGMA_MV, DENSITY_AMPLITUDE, DENSITY_BIN, DENSITY_LENGTH)
    (folder / "density.txt").write_text("".join(f"{value}\n" for value in codes))
    counts = density.histogram(codes)
    missing = [index for index, count in enumerate(counts) if count == 0]
    linearity = None
    if counts[0] and counts[-1]:
        linearity = density.linearity(codes)
    else:
        log(f"model: the code-density record never reaches codes {missing}, so it gives no DNL or INL")
    log(f"model: {model.runs} model runs took {model.seconds:.0f} s")

    # span after trim over many dies, from the same parameters in Python
    start = time.monotonic()
    share, twin_failures = trim_share(parameters)
    log(f"model: {len(DIES)} dies trimmed in Python in {time.monotonic() - start:.0f} s, "
        f"the trim failed on {twin_failures}")

    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {worst['sfdr_db']:.3f}")
    print(f"thd_dbc = {worst['thd_dbc']:.3f}")
    print(f"enob = {(sndr - 1.76) / 6.02:.3f}")
    print(f"missing_codes = {len(missing)}")
    if linearity is not None:
        print(f"dnl_lsb = {np.max(np.abs(linearity['dnl'])):.3f}")
        print(f"inl_lsb = {np.max(np.abs(linearity['inl'])):.3f}")
    print(f"trim_share = {share:.3f}")
    print(f"trim_failures = {failures}")


if __name__ == "__main__":
    main()
