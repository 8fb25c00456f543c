#!/usr/bin/env python3
"""Self-checking logic testbench around the real-number model, in Icarus"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/nwf_logic_tb.sv", "rtl/nwf_model.sv", "rtl/nwf_logic.sv"]
FIGURES = ("failures", "reset_unknowns")
LSB = 0.7 / 32
TRIM_CODES = 16

# offsets at the specification's limit sigma, so that thresholds are unevenly spaced
OFFSET_SIGMA_MV = 6
OFFSET_SEED = 1


def ideal_parameters():
    """Return model parameters of an ideal converter whose span grows 0.5 LSB a trim code."""
    lines = [
        "# nwf_model parameters v1",
        "source_resistance 50",
        "aperture_delay 1e-10",
        "hold_capacitance p 1.2e-12",
        "hold_capacitance n 1.2e-12",
        "on_resistance p 0.5 20",
        "on_resistance p 1.5 20",
        "on_resistance n 0.5 20",
        "on_resistance n 1.5 20",
        "held_error -1 0",
        "held_error 1 0",
        "slice_offset 16 0",
    ]
    for code in range(TRIM_CODES):
        scale = 1 + (code - 8) * 0.5 / 30
        for k in range(1, 32):
            lines.append(f"tap {code} {k} {1.0 + (k - 16) * LSB / 2 * scale:.7f}")
    return "\n".join(lines) + "\n"


def read_figures(text):
    """Return the testbench's figures, each printed once as an integer after a finished run."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"logic: {name} is not a count: {line.strip()}")
        if name in found:
            raise ValueError(f"logic: {name} printed twice")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"logic: the testbench printed no {', '.join(missing)}")
    if not re.search(r"\$finish called", text):
        raise ValueError("logic: the testbench did not reach $finish")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    folder.mkdir(parents=True, exist_ok=True)

    # write the parameters and build
    parameters = folder / "ideal_parameters.txt"
    parameters.write_text(ideal_parameters())
    image = folder / "nwf_logic_tb.vvp"
    print("logic: building the testbench", flush=True)
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / source) for source in SOURCES],
        capture_output=True, text=True,
    )
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        raise SystemExit(f"logic: iverilog failed, see {folder / 'build.log'}")

    # run, passing the progress lines on
    print(f"logic: running with offsets of {OFFSET_SIGMA_MV} mV sigma, seed {OFFSET_SEED}", flush=True)
    run = subprocess.run(
        ["vvp", "-n", str(image), f"+model_parameters={parameters}",
         f"+offset_sigma_mv={OFFSET_SIGMA_MV}", f"+offset_seed={OFFSET_SEED}"],
        cwd=folder, capture_output=True, text=True,
    )
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    for line in log.splitlines():
        if line.startswith(("logic:", "nwf_model:")):
            print(line, flush=True)
    if run.returncode != 0:
        raise SystemExit(f"logic: vvp exited with {run.returncode}, see {folder / 'run.log'}")
    try:
        figures = read_figures(log)
    except ValueError as error:
        raise SystemExit(str(error))

    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
