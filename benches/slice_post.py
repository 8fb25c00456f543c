#!/usr/bin/env python3
"""Latch time constant of the slice deck's last cycle"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import latch  # noqa: E402


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.exists():
        raise SystemExit(f"slice: {log} is missing")
    # a latch too slow to reach 800 mV in the run gives no tau, and its offset still stands
    try:
        times = latch.split_times(log.read_text())
    except ValueError as error:
        print(f"slice: no tau_ps, {error}", flush=True)
        return
    fit, steps = latch.tau(times)
    print("slice: tau of each octave " + " ".join(f"{1e12 * step:.1f}" for step in steps) + " ps", flush=True)
    if fit is None:
        print("slice: ln(split) is not straight from 200 to 800 mV, so there is no tau_ps", flush=True)
        return
    print(f"tau_ps = {1e12 * fit:.2f}")


if __name__ == "__main__":
    main()
