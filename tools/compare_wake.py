#!/usr/bin/env python3
"""Check that doubling the tap capacitance lengthens the wake-up"""
import re
import sys


def wake_ns(path):
    """Return the wake_ns figure of one wake bench log."""
    found = re.findall(r"^wake_ns = ([-+0-9.eE]+)$", open(path).read(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"compare_wake: {path} holds {len(found)} wake_ns lines, expected one")
    return float(found[0])


def main():
    design, doubled = (wake_ns(path) for path in sys.argv[1:3])
    print(f"compare_wake: {design:.2f} ns as designed, {doubled:.2f} ns with the taps doubled")
    if doubled <= design:
        raise SystemExit("compare_wake: the wake bench does not see the ladder")


if __name__ == "__main__":
    main()
