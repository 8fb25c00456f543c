#!/usr/bin/env python3
"""Print how long each bench run of a sign-off took"""
import sys
from collections import defaultdict
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py build/signoff/NAME")
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_times: {spec} is missing, so no bench ran")

    # time each run folder from its first file to its last
    runs = defaultdict(list)
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
        if times:
            runs[folder.parent.name].append((folder.name, max(times) - min(times)))
    if not runs:
        raise SystemExit(f"bench_times: no run folders under {spec}")

    print(f"{'bench':8} {'runs':>5} {'longest s':>10} {'total s':>9}  longest run")
    for bench, entries in sorted(runs.items()):
        name, longest = max(entries, key=lambda entry: entry[1])
        total = sum(seconds for _, seconds in entries)
        print(f"{bench:8} {len(entries):5d} {longest:10.0f} {total:9.0f}  {name}")


if __name__ == "__main__":
    main()
