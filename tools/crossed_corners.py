#!/usr/bin/env python3
"""Run each block's unit bench at the crossed corners and hold it to the block budgets"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# crossings of process, supply, temperature and passives that the locked corners leave out
CROSSED = [
    {"name": "ss_m20C_1v90", "process": "ss", "vdd": 1.9, "temp": -20, "res": "high", "cap": "high"},
    {"name": "ff_85C_1v70", "process": "ff", "vdd": 1.7, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ff_m20C_1v90", "process": "ff", "vdd": 1.9, "temp": -20, "res": "low", "cap": "low"},
    {"name": "ss_m20C_1v70_rclow", "process": "ss", "vdd": 1.7, "temp": -20, "res": "low", "cap": "low"},
    {"name": "ff_85C_1v90_rchigh", "process": "ff", "vdd": 1.9, "temp": 85, "res": "high", "cap": "high"},
    {"name": "sf_m20C_1v70", "process": "sf", "vdd": 1.7, "temp": -20},
    {"name": "fs_85C_1v70", "process": "fs", "vdd": 1.7, "temp": 85},
]

# block budgets: figure, bound, limit
BUDGETS = {
    "bootstrap_unit": [(f"ron_{k}", "max", 25) for k in range(5)]
    + [("gate_sag_pct", "max", 5), ("vstress_max_v", "max", 1.95)]
    + [(f"qnet_{level}_fc", "abs", 5) for level in ("lo", "mid", "hi")],
    "comparator_unit": [(f"decision_minus_{k}", "max", 0) for k in (31, 16)]
    + [(f"decision_plus_{k}", "min", 1) for k in (31, 16)]
    + [(f"decision_time_{edge}_ns_{k}", "max", 1.5) for edge in ("rise", "fall") for k in (31, 16)]
    + [(f"preamp_gain_{k}", "min", 3) for k in (31, 16)],
    "clkgen_unit": [("edge_max_ps", "max", 60), ("pre_lead_ns", "min", 0.3)],
    "ladder_unit": [("tap_kick_lsb", "abs", 0.25), ("span90_ns", "max", 40)],
    "powerdown_unit": [("refp_ua", "abs", 1)],
}


def judge(figures, budgets):
    """Return (figure, value, bound, met) rows; a figure the bench did not print is a miss."""
    rows = []
    for name, kind, limit in budgets:
        value = figures.get(name)
        if value is None:
            rows.append((name, None, f"{kind} {limit}", False))
            continue
        met = {"max": value <= limit, "min": value >= limit, "abs": abs(value) <= limit}[kind]
        rows.append((name, value, f"{kind} {limit}", met))
    return rows


def run(bench, corner, folder):
    """Run one unit bench at one crossed corner and return its judged rows."""
    lines = Path(kit.ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = "\n".join(line.replace("$ROOT", str(kit.ROOT)) for line in lines[1:])
    body = body.replace(".include spice/", f".include {kit.ROOT}/spice/").replace("$PDK_ROOT", str(kit.PDK_ROOT))
    deck = lines[0] + "\n" + kit.header(corner) + body + "\n"
    try:
        figures = kit.run(deck, folder / corner["name"] / bench, timeout=1200)
    except Exception as error:  # a crash is a miss, with its reason
        return [(f"run ({error})", None, "runs", False)]
    return judge(figures, BUDGETS[bench])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(kit.ROOT / "build" / "crossed"))
    args = parser.parse_args()
    folder = Path(args.folder)

    # run every bench at every crossing
    jobs = [(bench, corner) for corner in CROSSED for bench in BUDGETS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: (job, run(job[0], job[1], folder)), jobs))

    # print one line per judged figure, and the misses at the end
    misses = []
    print(f"{'corner':20} {'bench':16} {'figure':28} {'value':>10}  bound")
    for (bench, corner), rows in results:
        for name, value, bound, met in rows:
            shown = "none" if value is None else f"{value:.4g}"
            print(f"{corner['name']:20} {bench:16} {name:28} {shown:>10}  {bound}{'' if met else '  MISSED'}")
            if not met:
                misses.append((corner["name"], bench, name, shown))
    print(f"crossed: {len(misses)} figures missed their budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
