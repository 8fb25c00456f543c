#!/usr/bin/env python3
"""Wake-up time of the whole macro"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure.wake import valid_cycle, wake_cycle  # noqa: E402

# code centres 29, 24, 16, 7 and 2, visited in turn, one a cycle
LEVELS_LSB = (13.5, 8.5, 0.5, -8.5, -13.5)
SLEEP_CYCLES = 2
AWAKE_CYCLES = 24
REFERENCE_WARM_UP = 4
REFERENCE_ROUNDS = 2
PD_FALL = macro.edge(SLEEP_CYCLES) - 1.3e-9


def level_name(level):
    return ("p" if level > 0 else "m") + f"{abs(level):.1f}".replace(".", "")


def wake_time(samples, settled, pd_fall):
    """Return the time from pd falling to the edge after which every code is within 1 LSB of settled.

    The code of a sample appears at dout on the next rising edge, so that edge ends the wake-up.
    """
    return macro.edge(wake_cycle(samples, settled) + 1) - pd_fall


def settled_codes(extra):
    """Return each level's code from a short run that starts awake with the ladder at its operating point."""
    cycles = REFERENCE_WARM_UP + REFERENCE_ROUNDS * len(LEVELS_LSB)
    levels = [LEVELS_LSB[cycle % len(LEVELS_LSB)] for cycle in range(cycles)]
    reads = range(REFERENCE_WARM_UP, cycles)
    print(f"wake: settled reference, {cycles} cycles awake", flush=True)
    measures = macro.transient("settled", levels, reads=reads, extra=extra)
    found = macro.codes(measures, reads)

    # A level that sits on a transition may read two neighbouring codes in turn. A wake-up code
    # must then lie within 1 LSB of both, and a spread over more than one code fails.
    settled = {}
    for level in LEVELS_LSB:
        codes = sorted({code for cycle, (code, _) in zip(reads, found) if levels[cycle] == level})
        if codes[-1] - codes[0] > 1:
            raise SystemExit(f"wake: level {level} LSB reads codes {codes} in the settled reference")
        settled[level] = codes
        print(f"wake: level {level:+.1f} LSB settles at code {' or '.join(map(str, codes))}", flush=True)
    return settled


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extra-tap-cap", help="bench-only capacitance added on every tap, such as 4p")
    args = parser.parse_args()
    extra = ""
    if args.extra_tap_cap:
        extra = "".join(f"cextra{k} xmacro.xcore.t{k} 0 {args.extra_tap_cap}\n" for k in range(1, 32))
    settled = settled_codes(extra)

    # start asleep from the operating point, so the taps rest at refn, and release pd between edges
    cycles = SLEEP_CYCLES + AWAKE_CYCLES
    levels = [LEVELS_LSB[cycle % len(LEVELS_LSB)] for cycle in range(cycles)]
    vdd = macro.vdd()
    pd_points = [(0, vdd), (PD_FALL - 50e-12, vdd), (PD_FALL + 50e-12, 0)]
    print(f"wake: {cycles} cycles, pd falls at {PD_FALL * 1e9:.2f} ns", flush=True)
    measures = macro.transient("wake", levels, pd_points=pd_points, extra=extra)
    found = macro.codes(measures, range(cycles))
    samples = [(cycle, levels[cycle], code) for cycle, (code, _) in enumerate(found) if cycle >= SLEEP_CYCLES]

    # keep each code beside its settled one, for the datasheet's wake-up plot
    (macro.run_folder("wake") / "codes.txt").write_text("".join(
        f"{(macro.edge(cycle) - PD_FALL) * 1e9:.3f} {level:+.1f} {code} {settled[level][0]}\n" for cycle, level, code in samples))

    # time each level as if its codes were the only ones checked, then all together
    for level in LEVELS_LSB:
        own = [(cycle, lev, code if lev == level else settled[lev][0]) for cycle, lev, code in samples]
        print(f"wake_{level_name(level)}_ns = {wake_time(own, settled, PD_FALL) * 1e9:.2f}")
    wake_ns = wake_time(samples, settled, PD_FALL) * 1e9

    # valid is read as a level, so an unknown output fails
    try:
        first = valid_cycle([(cycle, measures[f"c{cycle}v"]) for cycle in range(cycles)], vdd)
    except ValueError as error:
        raise SystemExit(f"wake: {error}") from None
    if first < SLEEP_CYCLES:
        raise SystemExit(f"wake: valid is high at sample {first}, before pd falls")
    valid_ns = (macro.edge(first + 1) - PD_FALL) * 1e9
    print(f"valid_ns = {valid_ns:.2f}")
    print(f"valid_after_wake_ns = {valid_ns - wake_ns:.2f}")
    print(f"wake_ns = {wake_ns:.2f}")


if __name__ == "__main__":
    main()
