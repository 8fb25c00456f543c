#!/usr/bin/env python3
"""Comparator slice sizing"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import tables  # noqa: E402

TYPICAL = "tt_27C_1v80"
WORST = "ss_m20C_1v70"
CORNERS = (TYPICAL, WORST)
LSB = 0.7 / 32
TAP_STEP = 0.35 / 32
FREQUENCY = 200e6

# offset budget, input-referred sigma in volts
PAIR_SIGMA = 2.5e-3
LOAD_SIGMA = 1e-3
LATCH_SIGMA = 2e-3
GATE_LIMIT = 30e-15

# preamp operating point
PREAMP_CURRENT = 150e-6
GAIN_TARGET = 4.0
GAIN_FLOOR = 3.0
PEDESTAL = 0.05
PRE_ON = 2.8e-9
PERIOD = 5e-9

# chosen sizes, in um
INPUT_W, INPUT_L = 9.2, 0.5
TAIL_W, TAIL_L = 1.0, 0.6
LOAD_W, LOAD_L = 1.41, 41.0
LATCH_W, LATCH_L = 4.0, 0.3


def vth_sigma(device, width, length):
    """Return the kit's threshold mismatch sigma of one device, in volts."""
    text = (kit.COMBINED / "continuous" / "models_global.spice").read_text()
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise SystemExit(f"no mismatch constant for {device} in the kit")
    area_factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return float(match.group(1)) * area_factor / math.sqrt(width * length)


def sheet_resistance():
    """Return the nominal res_high_po sheet resistance and its mismatch constant."""
    params = (kit.COMBINED / "continuous" / "parameters_res_nom.spice").read_text()
    sheet = re.search(r"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{?([0-9.]+)", params)
    globals_text = (kit.COMBINED / "continuous" / "models_global.spice").read_text()
    match = re.search(r"sw_mm_sky130_fd_pr__res_high_po\s*=\s*([0-9.eE+-]+)", globals_text)
    if not sheet or not match:
        raise SystemExit("res_high_po constants not found in the kit")
    return float(sheet.group(1)), float(match.group(1))


def gm_id_at(corner, device, length, density):
    """Invert a table: the gm/ID at which a device runs at a given current per um."""
    table = tables.load(corner, device, length)
    order = np.argsort(table["id_w_a_per_um"])
    return float(np.interp(density, table["id_w_a_per_um"][order], table["gm_id"][order]))


def main():
    for corner in CORNERS:
        if not (tables.OUT / corner / "nfet_01v8.csv").exists():
            raise SystemExit(f"build/tables/{corner} is missing: run make tables first")

    # size the input devices for offset
    print("size: input pairs", flush=True)
    device_sigma = vth_sigma("nfet_01v8", INPUT_W, INPUT_L)
    pair_sigma = math.sqrt(2) * device_sigma
    print(f"  {INPUT_W}/{INPUT_L} um, WL {INPUT_W * INPUT_L:.2f} um2, "
          f"pair sigma {pair_sigma * 1e3:.2f} mV (budget {PAIR_SIGMA * 1e3:.1f})")
    if pair_sigma > PAIR_SIGMA * 1.02:
        raise SystemExit("input pair offset over budget")

    # check the gate capacitance and the operating point
    density = PREAMP_CURRENT / 4 / INPUT_W
    for corner in CORNERS:
        gm_id = gm_id_at(corner, "nfet_01v8", INPUT_L, density)
        cgg = tables.lookup(corner, "nfet_01v8", INPUT_L, gm_id, "cgg_w_f_per_um") * INPUT_W
        vgs = tables.lookup(corner, "nfet_01v8", INPUT_L, gm_id, "vgs_v")
        print(f"  {corner}: {density * 1e6:.2f} uA/um, gm/ID {gm_id:.1f}, Vgs {vgs:.3f} V, "
              f"Cgg {cgg * 1e15:.1f} fF (limit {GATE_LIMIT * 1e15:.0f})")
        if cgg > GATE_LIMIT:
            raise SystemExit(f"input gate capacitance over the limit at {corner}")

    # headroom of the low pair at taps 31/1
    print("size: tail switches", flush=True)
    low_gate = 0.825 + TAP_STEP - PEDESTAL
    for corner in CORNERS:
        gm_id = gm_id_at(corner, "nfet_01v8", INPUT_L, density)
        vgs = tables.lookup(corner, "nfet_01v8", INPUT_L, gm_id, "vgs_v")
        centre_source = 1.0 - PEDESTAL - vgs
        print(f"  {corner}: source at 16/16 {centre_source * 1e3:.0f} mV, tail on-resistance "
              f"{centre_source / (PREAMP_CURRENT / 2) / 1e3:.2f} kohm for {PREAMP_CURRENT / 2 * 1e6:.0f} uA, "
              f"low pair at 31/1 gate {low_gate:.3f} V, {low_gate - vgs:+.3f} V over its nominal Vgs")
    print(f"  chosen {TAIL_W}/{TAIL_L} um, gated by pre, triode (set in simulation)")

    # size the loads for gain and load mismatch
    print("size: loads", flush=True)
    sheet, resistor_match = sheet_resistance()
    gm_id = gm_id_at(TYPICAL, "nfet_01v8", INPUT_L, density)
    gm = gm_id * PREAMP_CURRENT / 4
    load = GAIN_TARGET / gm
    squares = load / sheet
    print(f"  gm {gm * 1e6:.0f} uS, load {load / 1e3:.1f} kohm for gain {GAIN_TARGET}, "
          f"{squares:.1f} squares of {sheet:.0f} ohm")
    resistance = sheet * (LOAD_L + 0.247) / LOAD_W
    drop = PREAMP_CURRENT / 2 * resistance
    load_sigma = math.sqrt(2) * resistor_match / math.sqrt(LOAD_W * LOAD_L) * drop / (gm * resistance)
    print(f"  chosen {LOAD_W}/{LOAD_L} um, about {resistance / 1e3:.1f} kohm, drop {drop:.2f} V, "
          f"load offset {load_sigma * 1e3:.2f} mV (budget {LOAD_SIGMA * 1e3:.1f})")

    # size the StrongARM inputs through the preamp gain
    print("size: StrongARM", flush=True)
    latch_pair = math.sqrt(2) * vth_sigma("nfet_01v8", LATCH_W, LATCH_L)
    referred = latch_pair / GAIN_FLOOR
    print(f"  inputs {LATCH_W}/{LATCH_L} um, pair sigma {latch_pair * 1e3:.2f} mV, "
          f"{referred * 1e3:.2f} mV at the input for gain {GAIN_FLOOR} (budget {LATCH_SIGMA * 1e3:.1f})")
    total = math.sqrt(2 * pair_sigma ** 2 + load_sigma ** 2 + referred ** 2)
    print(f"  offset total at balanced pairs {total * 1e3:.2f} mV (target 4.5)")

    # estimate power
    print("size: power", flush=True)
    vdd = kit.corners()[TYPICAL]["vdd"]
    preamp_power = PREAMP_CURRENT * vdd * PRE_ON / PERIOD
    switched = 2 * (8 + 3) * 1e-15 + 2 * 3e-15 + 5e-15
    latch_power = switched * vdd ** 2 * FREQUENCY
    print(f"  preamp {preamp_power * 1e6:.0f} uW at {PRE_ON / PERIOD:.0%} duty, "
          f"latch about {latch_power * 1e6:.0f} uW from {switched * 1e15:.0f} fF switched")
    print(f"  one LSB {LSB * 1e3:.3f} mV, 0.1 LSB at the latch {GAIN_TARGET * 0.1 * LSB * 1e3:.1f} mV")
    print("size: done")


if __name__ == "__main__":
    main()
