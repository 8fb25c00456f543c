#!/usr/bin/env python3
"""Run one piece of a whole-macro bench at the CI and the fine settings

The pieces run on the netlist that sign-off simulates (the extracted drawn cells and the other
leaves' schematics), taken from any sign-off folder of the natwakeflash configuration, with the
corner's own model header. Each piece and setting runs in its own folder under build/accuracy,
and the pieces run side by side, one ngspice run a core.
"""
import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402

SETTINGS = ("ci", "fine")


def piece_command(piece):
    """Return the Python that runs one piece and prints its result as JSON on its last line."""
    if piece.startswith("ramp"):
        index = int(piece[4:])
        return ("import json, numpy, ramp\n"
                "levels = list(numpy.arange(ramp.START_LSB, ramp.STOP_LSB + ramp.STEP_LSB / 2, ramp.STEP_LSB))\n"
                f"first, part = ramp.pieces(levels)[{index}]\n"
                "print(json.dumps({'levels': [float(level) for level in part], 'codes': ramp.segment(first, part)}))\n")
    if piece.startswith("search"):
        code, first_guess, last_guess = piece[6:].split(":")
        return ("import json, macro, span\n"
                "with macro.Pipe('search', span.session_deck()) as pipe:\n"
                f"    first, last = span.Session(pipe).search({int(code)}, {float(first_guess)}, {float(last_guess)})\n"
                "print(json.dumps({'t1_lsb': first, 't31_lsb': last, 'span_error_lsb': last - first - 30}))\n")
    raise SystemExit(f"accuracy: unknown piece {piece}, expected rampN or searchCODE:T1:T31")


def run(piece, setting, corner, netlist):
    """Run one piece at one setting and return its result."""
    folder = ROOT / "build" / "accuracy" / corner / f"{piece.replace(':', '_')}-{setting}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    environment = os.environ | {
        "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(kit.corners()[corner]["vdd"]),
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
        "NWF_SETTINGS": setting, "PYTHONPATH": str(ROOT / "benches"),
    }
    print(f"accuracy: {piece} at {corner}, settings {setting}, in {folder}", flush=True)
    result = subprocess.run([sys.executable, "-c", piece_command(piece)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "piece.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"accuracy: {piece} at {setting} failed, see {folder / 'piece.log'}")
    return json.loads(result.stdout.strip().splitlines()[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pieces", nargs="+", help="ramp0, ramp1, ramp2 or searchCODE:T1:T31 (guesses in LSB)")
    parser.add_argument("--corner", default="ss_m20C_1v70")
    parser.add_argument("--netlist", required=True, help="cells.spice from a sign-off run folder")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args()
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise SystemExit(f"accuracy: {netlist} is missing")

    # run every piece at both settings side by side
    jobs = [(piece, setting) for piece in args.pieces for setting in SETTINGS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], args.corner, netlist), jobs))
    found = dict(zip(jobs, results))
    for piece in args.pieces:
        coarse, fine = found[(piece, "ci")], found[(piece, "fine")]
        if "codes" in coarse:
            differ = [(level, a, b) for level, a, b in zip(coarse["levels"], coarse["codes"], fine["codes"]) if a != b]
            print(f"{piece}: {len(coarse['codes'])} codes, {len(differ)} differ" +
                  "".join(f"; {level:+.2f} LSB reads {a} and {b}" for level, a, b in differ))
        else:
            print(f"{piece}: " + ", ".join(f"{name} {coarse[name]:+.4f} and {fine[name]:+.4f}" for name in coarse))


if __name__ == "__main__":
    main()
