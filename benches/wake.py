#!/usr/bin/env python3
"""Wake-up time of the whole macro"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure.wake import wake_cycle  # noqa: E402

# code centres 29, 24, 16, 7 and 2, visited in turn, one a cycle
LEVELS_LSB = (13.5, 8.5, 0.5, -8.5, -13.5)
SLEEP_CYCLES = 4
AWAKE_NS = 300
PD_FALL = macro.edge(SLEEP_CYCLES) - 1.3e-9


def level_name(level):
    return ("p" if level > 0 else "m") + f"{abs(level):.1f}".replace(".", "")


def wake_time(samples, settled, pd_fall):
    """Return the time from pd falling to the edge after which every code is within 1 LSB of settled.

    The code of a sample appears at dout on the next rising edge, so that edge ends the wake-up.
    """
    return macro.edge(wake_cycle(samples, settled) + 1) - pd_fall


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extra-tap-cap", help="bench-only capacitance added on every tap, such as 4p")
    args = parser.parse_args()

    # hold pd high, release it between edges and stay awake past 300 ns
    cycles = SLEEP_CYCLES + int(AWAKE_NS / 5) + 2 * len(LEVELS_LSB)
    levels = [LEVELS_LSB[cycle % len(LEVELS_LSB)] for cycle in range(cycles)]
    vdd = macro.vdd()
    pd_points = [(0, vdd), (PD_FALL - 50e-12, vdd), (PD_FALL + 50e-12, 0)]
    extra = ""
    if args.extra_tap_cap:
        extra = "".join(f"cextra{k} xmacro.xcore.t{k} 0 {args.extra_tap_cap}\n" for k in range(1, 32))
    print(f"wake: {cycles} cycles, pd falls at {PD_FALL * 1e9:.2f} ns", flush=True)
    measures = macro.transient("wake", levels, pd_points=pd_points, cycles=cycles + 2, extra=extra)
    found = macro.codes(measures, range(cycles))

    # settle each level on its last two samples, which must agree
    samples = [(cycle, levels[cycle], code) for cycle, (code, _) in enumerate(found) if cycle >= SLEEP_CYCLES]
    settled = {}
    for level in LEVELS_LSB:
        tail = [code for cycle, lev, code in samples if lev == level][-2:]
        if macro.edge(cycles - 2 * len(LEVELS_LSB)) - PD_FALL < AWAKE_NS * 1e-9:
            raise SystemExit("wake: the run is shorter than 300 ns awake")
        if abs(tail[0] - tail[1]) > 0:
            raise SystemExit(f"wake: level {level} LSB has not settled, last codes {tail}")
        settled[level] = tail[-1]
        print(f"wake: level {level:+.1f} LSB settles at code {settled[level]}", flush=True)

    # time each level as if its codes were the only ones checked, then all together
    for level in LEVELS_LSB:
        own = [(cycle, lev, code if lev == level else settled[lev]) for cycle, lev, code in samples]
        print(f"wake_{level_name(level)}_ns = {wake_time(own, settled, PD_FALL) * 1e9:.2f}")
    valid = [cycle for cycle, (_, flag) in enumerate(found) if flag and cycle >= SLEEP_CYCLES]
    if valid:
        print(f"valid_ns = {(macro.edge(valid[0] + 1) - PD_FALL) * 1e9:.2f}")
    else:
        print("wake: valid never rose", flush=True)
    print(f"wake_ns = {wake_time(samples, settled, PD_FALL) * 1e9:.2f}")


if __name__ == "__main__":
    main()
