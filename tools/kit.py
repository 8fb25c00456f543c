"""Kit corners and ngspice runs for the design scripts"""
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "natwakeflash.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def corners():
    """Return the locked corners as a dict keyed by name."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def header(corner, mismatch=False, seed=1):
    """Return the model header of one corner, in the same order as the sign-off runs."""
    spec = corners()[corner] if isinstance(corner, str) else corner
    process = spec["process"]
    res = {"high": "high", "low": "low"}.get(spec.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(spec.get("cap"), "nom")
    rescap = {"nom": "typical"}.get(res, res), {"nom": "typical"}.get(cap, cap)
    continuous = COMBINED / "continuous"
    lines = [
        f"* {spec['name']}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{res}.spice",
        f".include {continuous}/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{rescap[0]}__cap_{rescap[1]}.spice",
        f".include {COMBINED}/rescap/res_{rescap[0]}__cap_{rescap[1]}__lin.spice",
        f".option seed={seed}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=600):
    """Run one ngspice deck in its own folder and return the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder, capture_output=True, text=True, timeout=timeout,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {path}, see {name}.log")

    # a measure that failed leaves its old value or none, so it fails the run
    failed = [line.strip() for line in log.splitlines()
              if re.search(r"\bfailed\b", line) and re.search(r"\bmeas|=\s*failed", line, re.IGNORECASE)]
    if failed:
        raise RuntimeError(f"{len(failed)} measures failed in {path}, first: {failed[0]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def cells(*names):
    """Return .include lines for the project's SPICE files."""
    return "".join(f".include {ROOT / 'spice' / (name + '.spice')}\n" for name in names)
