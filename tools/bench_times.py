#!/usr/bin/env python3
"""Print how long each bench run of a sign-off took"""
import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

SAMPLE = re.compile(r"_sample_\d+$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)", re.MULTILINE)


def run_seconds(folder):
    """Return the time of the ngspice run in folder, or None where the folder holds no run.

    ngspice's own elapsed time is used where the log has it. Otherwise the run is timed from the
    folder's own files, from the deck to the last file written, never following a link.
    """
    files = [entry for entry in os.scandir(folder) if entry.is_file(follow_symlinks=False)]
    decks = [entry for entry in files if entry.name.endswith(".sp")]
    if not decks:
        return None
    for entry in files:
        if entry.name.endswith(".log"):
            found = ELAPSED.findall(Path(entry.path).read_text(errors="replace"))
            if found:
                return sum(float(value) for value in found)
    start = min(entry.stat(follow_symlinks=False).st_mtime for entry in decks)
    return max(entry.stat(follow_symlinks=False).st_mtime for entry in files) - start


def bench_runs(spec):
    """Return {(bench, corner): [(run, seconds)]} for every run folder under spec."""
    runs = defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir() and not path.is_symlink()):
        for root, folders, _ in os.walk(bench, followlinks=False):
            seconds = run_seconds(root)
            if seconds is None:
                continue
            parts = Path(root).relative_to(bench).parts
            # count each mismatch sample as a run of its corner
            corner = SAMPLE.sub("", parts[0]) if parts else "-"
            runs[(bench.name, corner)].append(("/".join(parts[1:]) or ".", seconds))
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off folders such as build/signoff/natwakeflash")
    parser.add_argument("--total", action="store_true", help="print only the total over every folder")
    args = parser.parse_args()

    total = 0.0
    for folder in args.folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise SystemExit(f"bench_times: {spec} is missing, so no bench ran")
        runs = bench_runs(spec)
        if not runs:
            raise SystemExit(f"bench_times: no run folders under {spec}")
        if not args.total:
            print(f"bench_times: {folder}")
            print(f"{'bench':8} {'corner':14} {'runs':>5} {'longest s':>10} {'total s':>9}  longest run")
        benches = defaultdict(float)
        for (bench, corner), entries in sorted(runs.items()):
            name, longest = max(entries, key=lambda entry: entry[1])
            seconds = sum(value for _, value in entries)
            total += seconds
            benches[bench] += seconds
            if not args.total:
                print(f"{bench:8} {corner:14} {len(entries):5d} {longest:10.0f} {seconds:9.0f}  {name}")

        # sum each bench over its corners
        if not args.total:
            print("bench_times: " + ", ".join(f"{bench} {seconds / 60:.1f}" for bench, seconds in sorted(benches.items()))
                  + " core-minutes")
    print(f"bench_times: simulated time {total / 60:.1f} core-minutes")


if __name__ == "__main__":
    sys.exit(main())
