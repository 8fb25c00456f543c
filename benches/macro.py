"""Whole-macro transients for the command benches"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402

LSB = 0.7 / 32
PERIOD = 5e-9
FIRST_EDGE = 2.5e-9
COMMON_MODE = 1.0
LEAVES = ("nwf_bootstrap", "nwf_comparator", "nwf_ladder", "nwf_powerdown", "nwf_clkgen")
LEVELS = ("nwf_array", "nwf_core", "natwakeflash")
CLOCK_BUFFER = ROOT / "build" / "stdcells" / "clkbuf_4.spice"
LOGIC = ROOT / "build" / "rtl" / "nwf_logic.vvp"
# the macro with its logic as kit cells, both written by tools/logic_netlist.py
GATES = (ROOT / "build" / "logic" / "nwf_logic.spice", ROOT / "build" / "logic" / "natwakeflash.spice")
INPUT_DELAY = 1.5e-9
INPUT_EDGE = 100e-12
READ_DELAY = 7.5e-9
CAPTURE_DELAY = 2.5e-9
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)", re.MULTILINE)
SETTINGS = ("ci", "trtol1", "fine")
SESSION_MARK = "session_transient"
ANALYSIS = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)")
PIPE_MARK = "pipe_batch_done"
ASSIGNED = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*Error|failed!|aborted|[Tt]imestep too small")
# a pipe's buffer holds 64 kB, so a batch that fits is never left half written
PIPE_BATCH = 16000


def corner():
    """Return the corner that sign-off set, or the typical one outside it."""
    return os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80")


def vdd():
    """Return the corner's supply voltage."""
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return kit.corners()[corner()]["vdd"]


def settings():
    """Return the solver settings: ci, or trtol1 and fine for the accuracy references."""
    chosen = os.environ.get("NWF_SETTINGS", "ci")
    if chosen not in SETTINGS:
        raise SystemExit(f"NWF_SETTINGS is {chosen}, expected one of {', '.join(SETTINGS)}")
    return chosen


def solver(logic):
    """Return the control lines that set the solver for a deck with or without the logic."""
    lines = ["set num_threads=1", "option klu"]
    chosen = settings()
    if chosen == "fine":
        lines.append("option reltol=1e-4")

    # ngspice drops trtol to 1 for any XSPICE device, which costs 2.5 times the timepoints
    if logic and chosen == "ci":
        lines.append("set xtrtol=7")
    return lines


def run_folder(name):
    """Return a fresh folder for one run, under sign-off's own folder where there is one."""
    suffix = "" if settings() == "ci" else f"-{settings()}"
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sim" / "macro" / (corner() + suffix)))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def preamble(leaves):
    """Return the corner's models and cells, as sign-off gives them or from the kit and the leaves outside it."""
    if "SIGNOFF_HEADER" in os.environ:
        return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    return kit.header(corner()) + kit.cells(*leaves)


def circuit(logic=True, gates=False):
    """Return the models, the leaf cells and the levels above them, with or without the logic.

    With gates, the logic is the synthesised netlist of kit cells in place of its RTL.
    """
    if logic and not gates and not LOGIC.exists():
        raise FileNotFoundError(f"{LOGIC} is missing: run make rtl")
    for path in GATES if gates else ():
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run make logic-netlist")
    text = preamble(LEAVES)
    if not CLOCK_BUFFER.exists():
        raise FileNotFoundError(f"{CLOCK_BUFFER} is missing: run make cells")
    text += CLOCK_BUFFER.read_text() + "\n"
    levels = [ROOT / "spice" / f"{name}.spice" for name in (LEVELS if logic else LEVELS[:-1])]
    if gates:
        levels = levels[:-1] + list(GATES)
    for path in levels:
        text += path.read_text().replace("$ROOT", str(ROOT)) + "\n"
    text += (ROOT / "benches" / "sources.inc").read_text() + "\n"
    if logic:
        text += (ROOT / "benches" / "macro.inc").read_text() + "\n"
    else:
        therm = " ".join(f"therm{k}" for k in range(1, 32))
        text += f"xcore vinp vinn refp refn clk pd trim0 trim1 trim2 trim3 {therm} clkl sleep vdda vssa nwf_core\n"
    return text


def edge(cycle):
    """Return the time of the rising clock edge that samples `cycle`."""
    return FIRST_EDGE + cycle * PERIOD


def staircase(levels_lsb, start_lsb=None):
    """Return PWL points for the two input pins, one differential level a sample, in LSB."""
    start = levels_lsb[0] if start_lsb is None else start_lsb
    positive, negative = [(0.0, COMMON_MODE + start * LSB / 2)], [(0.0, COMMON_MODE - start * LSB / 2)]
    previous = start
    for cycle, level in enumerate(levels_lsb):
        if level == previous:
            continue
        change = edge(cycle - 1) + INPUT_DELAY
        for points, sign in ((positive, 1), (negative, -1)):
            points.append((change, COMMON_MODE + sign * previous * LSB / 2))
            points.append((change + INPUT_EDGE, COMMON_MODE + sign * level * LSB / 2))
        previous = level
    return positive, negative


def sine_inputs(amplitude, signal_bin, samples, first):
    """Return the two pin sources of a coherent differential sine of `samples` samples.

    The sine is shifted so that a run's first recorded sample is sample `first` of the record,
    which lets a long record be split into runs that each start with their own warm-up.
    """
    positive, negative = sine_parameters(amplitude, signal_bin, samples, first)
    return f"vinp inp_source 0 sin({positive})\nvinn inn_source 0 sin({negative})\n"


def sine_alter(amplitude, signal_bin, samples, first):
    """Return control lines that give sine_inputs' sources the sine of a run starting at sample `first`."""
    positive, negative = sine_parameters(amplitude, signal_bin, samples, first)
    return [f"alter @vinp[sin] = [ {positive} ]", f"alter @vinn[sin] = [ {negative} ]"]


def sine_parameters(amplitude, signal_bin, samples, first):
    """Return the SIN parameters of vinp and vinn as text."""
    frequency = signal_bin / samples / PERIOD
    phase = (360.0 * signal_bin * first / samples) % 360.0
    return [f"{COMMON_MODE} {sign * amplitude:.9g} {frequency:.9g} 0 0 {phase:.6g}" for sign in (1, -1)]


def pwl(name, node, points):
    """Return a PWL voltage source line."""
    body = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({body})\n"


def transient(name, levels_lsb, **options):
    """Run one transient of the whole macro and return the printed measures (see transient_deck)."""
    deck, setup, steps = transient_deck(levels_lsb, **options)
    return run(name, deck + "\n".join([".control"] + setup + steps + [".endc", ".end", ""]))


def transient_deck(levels_lsb, trim_code=8, pd_points=None, cycles=None, reads=None, save=(), extra="",
                   logic=True, inputs=None, measure=(), gates=False):
    """Return one transient of the whole macro as its deck, its setup lines and its control steps.

    The deck has no control block. The setup lines set the solver and the saved vectors, and the
    steps run the transient and print its measures, so a session can run the steps of several.
    levels_lsb gives the differential input of each sample; reads lists the samples whose
    output code is read one cycle later. pd_points, if given, is the PWL of the pd pin. Without
    the logic, the comparators' outputs are read instead, in the same cycle at the capture edge.
    inputs, if given, are source lines for inp_source and inn_source in place of the levels.
    With gates, the logic runs as its netlist of kit cells.
    """
    cycles = len(levels_lsb) + 1 if cycles is None else cycles
    reads = range(len(levels_lsb)) if reads is None else reads
    deck = "natwakeflash macro transient\n" + circuit(logic, gates)
    deck += f".param trim_code={trim_code}\n"
    if inputs is None:
        positive, negative = staircase(levels_lsb)
        inputs = pwl("vinp", "inp_source", positive) + pwl("vinn", "inn_source", negative)
    deck += inputs
    deck += pwl("vpd", "pd", pd_points) if pd_points else "vpd pd 0 0\n"
    deck += extra
    stop = edge(cycles) + 1e-9

    setup = solver(logic and not gates) + [probes(logic, save)]
    return deck, setup, reading(reads, logic, stop) + list(measure)


def probes(logic, save):
    """Return the control line that saves the read outputs and the vectors in save."""
    if logic:
        outputs = [f"v(dout{bit})" for bit in range(5)] + ["v(valid)"]
    else:
        outputs = [f"v(therm{k})" for k in range(1, 32)]
    return "save " + " ".join(outputs + list(save))


def reading(reads, logic, stop):
    """Return control lines that run the transient and read each sample's code."""
    lines = [f"tran 100p {stop:.6g}"]
    for cycle in reads:
        if logic:
            at = edge(cycle) + READ_DELAY
            for bit in range(5):
                lines.append(f"meas tran c{cycle}b{bit} find v(dout{bit}) at={at:.6g}")
            lines.append(f"meas tran c{cycle}v find v(valid) at={at:.6g}")
        else:
            at = edge(cycle) + CAPTURE_DELAY
            for k in range(1, 32):
                lines.append(f"meas tran c{cycle}t{k} find v(therm{k}) at={at:.6g}")
    return lines


def run(name, deck, measured=True):
    """Run one deck in its own folder and return the measures it printed, or its log."""
    folder = run_folder(name)
    (folder / "run.sp").write_text(deck.replace("\n.endc", "\nrusage all\n.endc", 1))
    print(f"{name}: ngspice in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE) or "failed!" in log:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    elapsed = ELAPSED.search(log)
    if elapsed:
        print(f"{name}: {float(elapsed.group(1)):.0f} s", flush=True)
    if not measured:
        return log
    measures = {}
    for line in log.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    return measures


def session(name, deck, transients):
    """Run several transients of one deck in one ngspice session and return each one's measures.

    deck holds the title, the circuit and the sources, without a control block. Each transient is
    a list of control lines: the alter lines that set it up, its tran, and its meas and wrdata
    lines, and the first one's list starts with the solver and save lines. The circuit is
    expanded once. Without d_cosim in the deck, a second tran after alter gives the same result
    as a fresh run, so this never serves a deck with the RTL logic. Each transient's analysis
    time is printed from ngspice's own count.
    """
    if "d_cosim" in deck:
        raise ValueError("a deck with d_cosim keeps one transient a session")
    lines = [".control"]
    for index, transient in enumerate(transients):
        lines += [f"echo {SESSION_MARK} {index}"] + list(transient) + ["rusage trantime"]
    lines += [f"echo {SESSION_MARK} end", ".endc", ".end", ""]
    folder = run_folder(name)
    log = run(name, deck + "\n".join(lines), measured=False)

    # split the printed measures at each transient's mark
    found, current, analysis = [], None, []
    for line in log.splitlines():
        text = line.strip()
        if text.startswith(SESSION_MARK):
            if current is not None:
                found.append(current)
            current = {} if not text.endswith(" end") else None
            continue
        match = MEASURE.match(text)
        if match and current is not None:
            current[match.group(1).lower()] = float(match.group(2))
        match = ANALYSIS.match(text)
        if match and current is not None:
            analysis.append(float(match.group(1)))
    if len(found) != len(transients):
        raise RuntimeError(f"{len(found)} of {len(transients)} transients finished in {folder}, see run.log")

    # ngspice sums its analysis time over the session
    for index, (before, after) in enumerate(zip([0.0] + analysis, analysis)):
        print(f"{name}: transient {index} took {after - before:.0f} s of analysis", flush=True)
    return found


class Pipe:
    """One ngspice in pipe mode, in its own run folder, that runs control lines as they are sent.

    Every batch of lines ends with an echo of a numbered mark, and each wait reads ngspice's output
    up to that mark or to its end, so an ngspice that dies ends the wait with an error. The log
    keeps everything ngspice printed, each command echoed after its prompt.
    """

    def __init__(self, name, deck):
        self.name = name
        self.folder = run_folder(name)
        (self.folder / "run.sp").write_text(deck)
        self.log = (self.folder / "run.log").open("w")
        self.marks = 0
        print(f"{name}: ngspice session in {self.folder}", flush=True)
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        errors="replace")

        # wait until the deck is parsed and expanded
        try:
            self.command([])
        except BaseException:
            self.process.kill()
            self.drain()
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.finish()
        else:
            self.process.kill()
            self.drain()
        return False

    def command(self, lines):
        """Send control lines, wait until ngspice has run them all, and return the lines it printed."""
        printed = []
        for batch in batches(lines):
            printed += self.send(batch)
        return printed

    def send(self, batch):
        self.marks += 1
        mark = f"{PIPE_MARK} {self.marks}"
        try:
            self.process.stdin.write("".join(line + "\n" for line in batch) + f"echo {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError(f"{self.name}: ngspice has ended, see {self.folder}/run.log") from None

        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError(f"{self.name}: ngspice ended before {mark}, see {self.folder}/run.log")
            self.log.write(line)
            text = line.strip()
            if text == mark:
                break
            printed.append(text)
        self.log.flush()
        failed = [text for text in printed if FAILURE.search(text)]
        if failed:
            raise RuntimeError(f"{self.name}: ngspice printed '{failed[0]}', see {self.folder}/run.log")
        return printed

    def finish(self):
        """Print the session's elapsed time into its log, as a batch run does, and quit."""
        elapsed = ELAPSED.search("\n".join(self.command(["rusage all"])))
        if elapsed:
            print(f"{self.name}: {float(elapsed.group(1)):.0f} s", flush=True)
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        code = self.drain()
        if code != 0:
            raise RuntimeError(f"{self.name}: ngspice quit with status {code}, see {self.folder}/run.log")

    def drain(self):
        """Log what ngspice prints until it ends, and return its exit status."""
        self.log.write(self.process.stdout.read())
        self.log.close()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except BrokenPipeError:
                pass
        return self.process.wait()


def batches(lines, size=PIPE_BATCH):
    """Split control lines into batches that each fit in a pipe's buffer with room to spare."""
    batch, length = [], 0
    for line in lines:
        if len(line) + 1 > size:
            raise ValueError(f"a control line of {len(line)} characters is over the pipe batch of {size}")
        if batch and length + len(line) + 1 > size:
            yield batch
            batch, length = [], 0
        batch.append(line)
        length += len(line) + 1
    yield batch


def printed_measures(printed, names):
    """Return the named measures from lines that ngspice printed, failing on any missing or unread one."""
    found = {}
    for text in printed:
        match = ASSIGNED.match(text)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise RuntimeError(f"measure {name} was not printed")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise RuntimeError(f"measure {name} printed '{found[name]}', which is not a number") from None
    return values


def thermometer_codes(measures, reads):
    """Return the number of comparators that decided 1 in each read sample."""
    threshold = vdd() / 2
    found = []
    for cycle in reads:
        keys = [f"c{cycle}t{k}" for k in range(1, 32)]
        missing = [key for key in keys if key not in measures]
        if missing:
            raise RuntimeError(f"measures missing for sample {cycle}: {missing[:3]}")
        found.append(sum(measures[key] > threshold for key in keys))
    return found


def codes(measures, reads):
    """Return the output code and valid flag of each read sample."""
    threshold = vdd() / 2
    found = []
    for cycle in reads:
        keys = [f"c{cycle}b{bit}" for bit in range(5)] + [f"c{cycle}v"]
        missing = [key for key in keys if key not in measures]
        if missing:
            raise RuntimeError(f"measures missing for sample {cycle}: {missing}")
        code = sum((measures[f"c{cycle}b{bit}"] > threshold) << bit for bit in range(5))
        found.append((code, measures[f"c{cycle}v"] > threshold))
    return found
