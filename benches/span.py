#!/usr/bin/env python3
"""Span trim at one corner, then T1 and T31 by a search inside one transient

The analog core runs without the logic here: the trim reads how many comparators decided 1 at
the logic's capture edge, which is the code for a thermometer without bubbles, and the logic has
no part in where the transitions lie. Leaving it out halves the run time.

Every trim run and the search are transients of one ngspice session in pipe mode, so the core
is parsed and expanded once. Between transients only sources change, by alter.
"""
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure import trim  # noqa: E402

WARM_UP = 3
LEVELS_A_RUN = 32
DECISIONS = 7
WINDOW_LSB = 1.0
SECOND_WARM_UP = 2
WINDOW_START = 2.6e-9
WINDOW_WIDTH = 0.76e-9
WINDOW_EDGE = 20e-12
FIRST_SAMPLES = range(WARM_UP, WARM_UP + DECISIONS)
JUMP = FIRST_SAMPLES[-1] + 1
LAST_SAMPLES = range(JUMP + 1 + SECOND_WARM_UP, JUMP + 1 + SECOND_WARM_UP + DECISIONS)
PIN_TOLERANCE = 1e-3
TRIM_BITS = 4
PROBES = ([f"v(therm{k})" for k in range(1, 32)] + [f"v(trim{bit})" for bit in range(TRIM_BITS)]
          + ["v(acc)"])


def ladder_spans():
    """Return T31 - T1 of the ladder's own DC taps at each trim code, in LSB, from one run of the ladder alone."""
    vdd = macro.vdd()
    taps = " ".join(f"t{k}" for k in range(1, 32))
    deck = "natwakeflash span ladder taps\n" + macro.preamble(("nwf_ladder", "nwf_powerdown"))
    deck += ("vdda vdda 0 {vdd}\n"
             "vssa vssa 0 0\n"
             "vrefp refp_source 0 1.25\n"
             "rrefp refp_source refp 25\n"
             "vrefn refn_source 0 0.75\n"
             "rrefn refn_source refn 25\n"
             + "".join(f"vtrim{bit} trim{bit} 0 0\n" for bit in range(TRIM_BITS)) +
             "vpd pd 0 0\n"
             "xpower pd trim0 trim1 trim2 trim3 refp rtop sleep wake trim_n0 trim_n1 trim_n2 trim_n3 "
             "trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_powerdown\n"
             f"xladder rtop refn {taps} trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 "
             "vdda vssa nwf_ladder\n")
    lines = [".control", "set num_threads=1"]
    for code in range(trim.CODES):
        lines += [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)!r}" for bit in range(TRIM_BITS)]
        lines += ["op", f"let top{code} = v(t31)", f"let bottom{code} = v(t1)", f"print top{code} bottom{code}"]
    deck += "\n".join(lines + [".endc", ".end", ""])

    found = macro.run("ladder", deck)
    missing = [code for code in range(trim.CODES) if f"top{code}" not in found or f"bottom{code}" not in found]
    if missing:
        raise RuntimeError(f"the ladder run printed no taps at codes {missing}")
    return [2 * (found[f"top{code}"] - found[f"bottom{code}"]) / macro.LSB for code in range(trim.CODES)]


def replay(guess, decisions):
    """Return the search's level after each decision, in LSB; a decision of 1 moves it down."""
    level, levels = guess, []
    for rank, decided in enumerate(decisions, start=1):
        level += (-1 if decided else 1) * WINDOW_LSB * 2.0 ** -rank
        levels.append(level)
    return levels


def session_deck():
    """Return the core with the trim's pin sources and the search's accumulator, all idle until altered."""
    lsb, half = macro.LSB, macro.vdd() / 2
    rate = 1e-9 * WINDOW_LSB * lsb / (WINDOW_WIDTH + WINDOW_EDGE)
    deck = "natwakeflash span trim and search\n" + macro.circuit(logic=False)

    # Each pin source stands on a source of the search that holds 0 V until the search moves
    # the accumulator, so a trim run drives the pins with its own PWL levels and nothing else.
    # Idle sources are plain DC, because a pulse or PWL sets breakpoints even at zero amplitude.
    deck += ("vinp inp_source inp_search 0\n"
             "vinn inn_source inn_search 0\n"
             "einp inp_search 0 acc 0 0.5\n"
             "einn inn_search 0 acc 0 -0.5\n"
             "vpd pd 0 0\n")

    # One accumulator on 1 nF holds the differential input level. Each decision moves it during
    # a window after the capture edge, so the next sample sees the new level 1.6 ns before its edge.
    # Linear sources drive the pins, because ideal nonlinear sources there stall the solver.
    deck += ("vupdate update 0 0\n"
             "vsample sample 0 -1\n"
             "vcentre centre 0 0\n"
             "racc acc centre 1g\n"
             "cacc acc 0 1n\n"
             "ijump 0 acc 0\n")
    terms = []
    for therm, samples in (("therm1", FIRST_SAMPLES), ("therm31", LAST_SAMPLES)):
        gate = f"(v(sample) > {samples[0] - 0.5} ? (v(sample) < {samples[-1] + 0.5} ? 1 : 0) : 0)"
        terms.append(f"(v({therm}) > {half:.6g} ? -1 : 1)*{gate}*pow(2, -(v(sample)-{samples[0] - 1}))")
    deck += f"bdecide 0 acc i={rate:.9g}*v(update)*({' + '.join(terms)})\n"

    lines = [".control"] + macro.solver(logic=False) + ["save " + " ".join(PROBES)]
    return deck + "\n".join(lines + [".endc", ".end", ""])


def pin_sources(positive, negative):
    """Return the alter lines that give the pin sources their PWL points.

    ngspice takes a source's operating point from its DC value where one is given, and these
    sources have one, so it is set to the PWL's first value as a source without one would take.
    """
    lines = []
    for name, pairs in (("vinp", positive), ("vinn", negative)):
        lines.append(f"alter {name} dc = {pairs[0][1]:.6g}")
        lines.append(f"alter @{name}[pwl] = [ " + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in pairs) + " ]")
    return lines


class Session:
    """The trim runs and the search as transients of one ngspice session."""

    def __init__(self, pipe):
        self.pipe = pipe
        self.transients = 0

    def transient(self, label, code, sources, stop, measures, check_time):
        """Run one transient at a trim code and return its measures, after checking its trim pins."""
        vdd = macro.vdd()
        bits = [(code >> bit) & 1 for bit in range(TRIM_BITS)]
        setup = [f"alter vtrim{bit} dc = {vdd * value!r}" for bit, value in enumerate(bits)] + sources
        started = time.monotonic()
        self.pipe.command(setup + [f"tran 100p {stop:.6g}"])
        seconds = time.monotonic() - started
        self.transients += 1

        # a tran that did not run would leave the measures on the last one's plot
        plot = [line for line in self.pipe.command(["echo $curplot"]) if re.fullmatch(r"tran\d+", line)]
        if plot != [f"tran{self.transients}"]:
            raise RuntimeError(f"{label} left the plot at {plot}, expected tran{self.transients}")

        pins = [f"trim_pin{bit}" for bit in range(TRIM_BITS)]
        lines = [f"meas tran {pin} find v(trim{bit}) at={check_time:.6g}" for bit, pin in enumerate(pins)]
        lines += [line for _, line in measures]
        found = macro.printed_measures(self.pipe.command(lines), pins + [name for name, _ in measures])

        levels = [found[pin] for pin in pins]
        print(f"span: {label} at code {code}, trim pins " + " ".join(f"{level:.3f}" for level in levels)
              + f" V, {seconds:.0f} s", flush=True)
        for bit, (level, value) in enumerate(zip(levels, bits)):
            if abs(level - vdd * value) > PIN_TOLERANCE:
                raise RuntimeError(f"{label}: trim{bit} reads {level:.4f} V at code {code}")
        return found

    def read(self, code, levels):
        """Return the output code at each input level, in runs of at most LEVELS_A_RUN levels.

        Each run starts with a short warm-up at its first level. A pass of both dithered levels in
        one run (67 cycles) took up to 657 s on a loaded machine, over the 10-minute budget a run.
        """
        levels = [float(level) for level in levels]
        print(f"span: code {code}, {len(levels)} levels", flush=True)
        found = []
        for start in range(0, len(levels), LEVELS_A_RUN):
            part = levels[start:start + LEVELS_A_RUN]
            stimulus = [part[0]] * WARM_UP + part
            reads = range(WARM_UP, len(stimulus))
            stop = macro.edge(len(stimulus) + 1) + 1e-9
            positive, negative = macro.staircase(stimulus)
            sources = pin_sources(positive, negative)

            # the idle search must leave the accumulator, and so the pins' offset, at exactly 0 V
            measures = [("acc_low", "meas tran acc_low min v(acc)"), ("acc_high", "meas tran acc_high max v(acc)")]
            for cycle in reads:
                at = macro.edge(cycle) + macro.CAPTURE_DELAY
                measures += [(f"c{cycle}t{k}", f"meas tran c{cycle}t{k} find v(therm{k}) at={at:.6g}")
                             for k in range(1, 32)]
            label = f"run {self.transients + 1:02d}"
            result = self.transient(label, code, sources, stop, measures, macro.edge(reads[0]))
            if result["acc_low"] != 0 or result["acc_high"] != 0:
                raise RuntimeError(f"{label}: the idle search accumulator moved "
                                   f"({result['acc_low']:.3g} to {result['acc_high']:.3g} V)")
            codes = macro.thermometer_codes(result, reads)
            print(f"span: {label} codes " + " ".join(str(value) for value in codes), flush=True)
            found += codes
        return found

    def search(self, code, first_guess, last_guess):
        """Return T1 and T31 in LSB, each within WINDOW_LSB / 2^DECISIONS of the search's end."""
        lsb, period = macro.LSB, macro.PERIOD
        stop = macro.edge(LAST_SAMPLES[-1] + 1)
        area = WINDOW_WIDTH + WINDOW_EDGE
        steps = [(0, -1)]
        for sample in range(LAST_SAMPLES[-1] + 1):
            steps += [(macro.edge(sample), sample - 1), (macro.edge(sample) + 10e-12, sample)]
        window = macro.edge(JUMP) + WINDOW_START
        jump_current = 1e-9 * (last_guess - first_guess) * lsb / area
        jump = [(0, 0), (window, 0), (window + WINDOW_EDGE, jump_current),
                (window + WINDOW_EDGE + WINDOW_WIDTH, jump_current), (window + 2 * WINDOW_EDGE + WINDOW_WIDTH, 0)]

        # pins on the common mode, with the accumulator's level on top; jump from the T1 search
        # to the T31 search by the difference of the guesses
        still = [(0, macro.COMMON_MODE), (stop, macro.COMMON_MODE)]
        sources = pin_sources(still, still) + [
                   f"alter vcentre dc = {first_guess * lsb:.9g}",
                   f"alter @vupdate[pulse] = [ 0 1 {macro.FIRST_EDGE + WINDOW_START:.6g} {WINDOW_EDGE:.6g} "
                   f"{WINDOW_EDGE:.6g} {WINDOW_WIDTH:.6g} {period:.6g} ]",
                   f"alter @vsample[pwl] = [ {' '.join(f'{moment:.6g} {value}' for moment, value in steps)} ]",
                   f"alter @ijump[pwl] = [ {' '.join(f'{moment:.6g} {value:.9g}' for moment, value in jump)} ]"]

        measures = []
        for name, therm, samples in (("first", "therm1", FIRST_SAMPLES), ("last", "therm31", LAST_SAMPLES)):
            for sample in samples:
                at = macro.edge(sample) + macro.CAPTURE_DELAY
                measures.append((f"d{name}{sample}", f"meas tran d{name}{sample} find v({therm}) at={at:.6g}"))
        measures.append(("accfirst", f"meas tran accfirst find v(acc) at={macro.edge(JUMP) + macro.CAPTURE_DELAY:.6g}"))
        measures.append(("acclast", f"meas tran acclast find v(acc) at={stop - 0.1e-9:.6g}"))
        found = self.transient("search", code, sources, stop, measures, macro.edge(FIRST_SAMPLES[0]))

        result = {}
        start = first_guess
        for name, transition, samples in (("first", "T1", FIRST_SAMPLES), ("last", "T31", LAST_SAMPLES)):
            decisions = [found[f"d{name}{sample}"] > macro.vdd() / 2 for sample in samples]
            print(f"span: {transition} decisions " + "".join("1" if decided else "0" for decided in decisions), flush=True)

            # a search whose decisions all agree has run into its window's end
            if len(set(decisions)) == 1:
                raise SystemExit(f"span: the {transition} search saturated at {start:+.3f} LSB +- {WINDOW_LSB} LSB")
            expected = replay(start, decisions)[-1]
            reached = found[f"acc{name}"] / lsb
            # the accumulator integrates its steps, so it may drift by a small part of the last step
            if abs(reached - expected) > 0.5 * WINDOW_LSB * 2.0 ** -DECISIONS:
                raise SystemExit(f"span: the {transition} search reached {reached:+.4f} LSB, its decisions give {expected:+.4f}")
            result[name] = expected
            start = expected + last_guess - first_guess
        return result["first"], result["last"]


def main():
    print(f"span: trim at {macro.corner()}", flush=True)
    try:
        # Start at the code nearest 30 LSB on the ladder's own taps rather than at the widest
        # code. The end comparators widen the whole circuit's span by 0.6 to 2.7 LSB over the
        # corners, so the start lies within five codes of the result, and a level at +-15 LSB
        # that falls outside the code range there steps inward. From this start the trim took
        # one or two passes fewer than from code 15 and chose the same code at every corner.
        spans = ladder_spans()
        start = min(range(trim.CODES), key=lambda code: abs(spans[code] - 30))
        print("span: ladder T31 - T1 " + " ".join(f"{value:.2f}" for value in spans) + " LSB at codes 0 to 15, "
              f"start at code {start}", flush=True)

        with macro.Pipe("session", session_deck()) as pipe:
            session = Session(pipe)
            code, history = trim.trim(session.read, start=start, log=lambda line: print(line, flush=True))
            _, first_guess, last_guess = [entry for entry in history if entry[0] == code][-1]
            first, last = session.search(code, first_guess, last_guess)
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"span: {error}") from None
    print(f"trim_code = {code}")
    print(f"t1_lsb = {first:.3f}")
    print(f"t31_lsb = {last:.3f}")
    print(f"span_error_lsb = {last - first - 30:.3f}")


if __name__ == "__main__":
    main()
