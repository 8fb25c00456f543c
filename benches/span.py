#!/usr/bin/env python3
"""Span trim at one corner, then T1 and T31 by a search inside one transient

The analog core runs without the logic here: the trim reads how many comparators decided 1 at
the logic's capture edge, which is the code for a thermometer without bubbles, and the logic has
no part in where the transitions lie. Leaving it out halves the run time.
"""
import sys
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
runs = 0


def read(code, levels):
    """Return the output code at each input level, in runs of at most LEVELS_A_RUN levels.

    Each run starts with a short warm-up at its first level. A pass of both dithered levels in
    one run (67 cycles) took up to 657 s on a loaded machine, over the 10-minute budget a run.
    """
    global runs
    levels = [float(level) for level in levels]
    found = []
    for start in range(0, len(levels), LEVELS_A_RUN):
        part = levels[start:start + LEVELS_A_RUN]
        runs += 1
        stimulus = [part[0]] * WARM_UP + part
        reads = range(WARM_UP, len(stimulus))
        measures = macro.transient(f"run{runs:02d}_code{code}", stimulus, trim_code=code, reads=reads, logic=False)
        found += macro.thermometer_codes(measures, reads)
    return found


def replay(guess, decisions):
    """Return the search's level after each decision, in LSB; a decision of 1 moves it down."""
    level, levels = guess, []
    for rank, decided in enumerate(decisions, start=1):
        level += (-1 if decided else 1) * WINDOW_LSB * 2.0 ** -rank
        levels.append(level)
    return levels


def search_deck(code, first_guess, last_guess):
    """Return the deck that searches T1 and then T31, one decision a cycle, and its decision samples."""
    first_samples = range(WARM_UP, WARM_UP + DECISIONS)
    jump = first_samples[-1] + 1
    last_start = jump + 1 + SECOND_WARM_UP
    last_samples = range(last_start, last_start + DECISIONS)
    lsb, half = macro.LSB, macro.vdd() / 2
    stop = macro.edge(last_samples[-1] + 1)
    area = WINDOW_WIDTH + 20e-12
    rate = 1e-9 * WINDOW_LSB * lsb / area

    # One accumulator on 1 nF holds the differential input level. Each decision moves it during
    # a window after the capture edge, so the next sample sees the new level 1.6 ns before its edge.
    # Linear sources drive the pins, because ideal nonlinear sources there stall the solver.
    steps = " ".join(f"{macro.edge(sample):.6g} {sample - 1} {macro.edge(sample) + 10e-12:.6g} {sample}"
                     for sample in range(last_samples[-1] + 1))
    window = macro.edge(jump) + WINDOW_START
    jump_current = 1e-9 * (last_guess - first_guess) * lsb / area
    deck = "natwakeflash span search\n" + macro.circuit(logic=False) + f".param trim_code={code}\n"
    deck += (f"vupdate update 0 pulse(0 1 {macro.FIRST_EDGE + WINDOW_START:.6g} 20p 20p {WINDOW_WIDTH:.6g} "
             f"{macro.PERIOD:.6g})\n"
             f"vsample sample 0 pwl(0 -1 {steps})\n"
             f"vcentre centre 0 {first_guess * lsb:.9g}\n"
             "racc acc centre 1g\n"
             "cacc acc 0 1n\n")
    terms = []
    for therm, samples in (("therm1", first_samples), ("therm31", last_samples)):
        gate = f"(v(sample) > {samples[0] - 0.5} ? (v(sample) < {samples[-1] + 0.5} ? 1 : 0) : 0)"
        terms.append(f"(v({therm}) > {half:.6g} ? -1 : 1)*{gate}*pow(2, -(v(sample)-{samples[0] - 1}))")
    deck += f"bdecide 0 acc i={rate:.9g}*v(update)*({' + '.join(terms)})\n"

    # move from the T1 search to the T31 search by the difference of the guesses
    deck += (f"ijump 0 acc pwl(0 0 {window:.6g} 0 {window + 20e-12:.6g} {jump_current:.9g} "
             f"{window + 20e-12 + WINDOW_WIDTH:.6g} {jump_current:.9g} {window + 40e-12 + WINDOW_WIDTH:.6g} 0)\n")
    deck += ("vmid mid 0 1.0\n"
             "einp inp_source mid acc 0 0.5\n"
             "einn inn_source mid acc 0 -0.5\n"
             "vpd pd 0 0\n")

    lines = [".control"] + macro.solver(logic=False)
    lines += ["save v(therm1) v(therm31) v(acc)", f"tran 100p {stop:.6g}"]
    for name, therm, samples in (("first", "therm1", first_samples), ("last", "therm31", last_samples)):
        for sample in samples:
            lines.append(f"meas tran d{name}{sample} find v({therm}) at={macro.edge(sample) + macro.CAPTURE_DELAY:.6g}")
    lines.append(f"meas tran accfirst find v(acc) at={macro.edge(jump) + macro.CAPTURE_DELAY:.6g}")
    lines.append(f"meas tran acclast find v(acc) at={stop - 0.1e-9:.6g}")
    deck += "\n".join(lines + [".endc", ".end", ""])
    return deck, {"first": first_samples, "last": last_samples}


def search(code, first_guess, last_guess):
    """Return T1 and T31 in LSB, each within WINDOW_LSB / 2^DECISIONS of the search's end."""
    deck, samples = search_deck(code, first_guess, last_guess)
    measures = macro.run(f"search_code{code}", deck)
    found = {}
    start = first_guess
    for name, transition in (("first", "T1"), ("last", "T31")):
        keys = [f"d{name}{sample}" for sample in samples[name]] + [f"acc{name}"]
        missing = [key for key in keys if key not in measures]
        if missing:
            raise SystemExit(f"span: measures missing from the search: {missing[:3]}")
        decisions = [measures[f"d{name}{sample}"] > macro.vdd() / 2 for sample in samples[name]]
        print(f"span: {transition} decisions " + "".join("1" if decided else "0" for decided in decisions), flush=True)

        # a search whose decisions all agree has run into its window's end
        if len(set(decisions)) == 1:
            raise SystemExit(f"span: the {transition} search saturated at {start:+.3f} LSB +- {WINDOW_LSB} LSB")
        expected = replay(start, decisions)[-1]
        reached = measures[f"acc{name}"] / macro.LSB
        # the accumulator integrates its steps, so it may drift by a small part of the last step
        if abs(reached - expected) > 0.5 * WINDOW_LSB * 2.0 ** -DECISIONS:
            raise SystemExit(f"span: the {transition} search reached {reached:+.4f} LSB, its decisions give {expected:+.4f}")
        found[name] = expected
        start = expected + last_guess - first_guess
    return found["first"], found["last"]


def main():
    print(f"span: trim at {macro.corner()}", flush=True)
    code, history = trim.trim(read, log=lambda line: print(line, flush=True))
    _, first_guess, last_guess = [entry for entry in history if entry[0] == code][-1]
    first, last = search(code, first_guess, last_guess)
    print(f"trim_code = {code}")
    print(f"t1_lsb = {first:.3f}")
    print(f"t31_lsb = {last:.3f}")
    print(f"span_error_lsb = {last - first - 30:.3f}")


if __name__ == "__main__":
    main()
