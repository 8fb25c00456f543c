#!/usr/bin/env python3
"""Run one bench deck at one corner outside sign-off"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


def inline(path, seen=None):
    """Return a deck body with the project's includes read in place."""
    seen = set() if seen is None else seen
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = kit.ROOT / match.group(1)
            if target.exists():
                if target not in seen:
                    seen.add(target)
                    lines.append(inline(target, seen))
                continue
        lines.append(line.replace("$ROOT", str(kit.ROOT)))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--folder", help="run folder (default build/sim/DECK_CORNER)")
    args = parser.parse_args()

    # put the corner header under the title line
    body = inline(args.deck).splitlines()
    deck = body[0] + "\n" + kit.header(args.corner, args.mismatch, args.seed) + "\n".join(body[1:]) + "\n"
    folder = Path(args.folder or kit.ROOT / "build" / "sim" / f"{Path(args.deck).stem}_{args.corner}")
    print(f"simulate: {args.deck} at {args.corner} in {folder}", flush=True)
    figures = kit.run(deck, folder, timeout=1800)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
