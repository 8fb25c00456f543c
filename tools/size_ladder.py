#!/usr/bin/env python3
"""Reference ladder and power-down sizing"""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import simulate  # noqa: E402
import tables  # noqa: E402

LSB = 0.700 / 32
REFP, REFN, SOURCE = 1.25, 0.75, 25.0
SEGMENT_SPAN = 0.350
TAP_SPAN = SEGMENT_SPAN * 30 / 32

# budgets
LADDER_POWER_MAX = 0.6e-3
KICK_CHARGE = 15e-15
KICK_ERROR_MAX = 0.25 * LSB
SPAN_STEP = 0.5 * LSB
CODES = 16
NOMINAL_CODE = 8
WAKE_MAX = 40e-9

# chosen sizes
UNIT = (5.73, 0.8)
SEGMENT_UNITS = 3
CAP_PLATE = 28.0
CAP_PLATES = 2
SWITCH_FRACTION = 0.2
BIT0_UNITS = 1 / 6
# U/2 + U/5, from the whole circuit's span at code 8 at tt_27C_1v80
FIXED_UNITS = 1 / 2 + 1 / 5
TOP_SWITCH_WIDTH = 150
SWITCH_LOAD = 30e-15
BENCH = kit.ROOT / "benches" / "ladder_unit.sp"


def check_tables():
    """Stop with a clear message when the sizing tables are missing."""
    for corner in kit.corners():
        for name in ("nfet_01v8.csv", "pfet_01v8.csv", "inverter.csv"):
            path = tables.OUT / corner / name
            if not path.exists():
                sys.exit(f"size_ladder: {path} is missing, run `make tables` first")


def probe(corner):
    """Measure the unit resistor and the switches' on-resistance at one corner."""
    deck = kit.header(corner)
    deck += "vdd vdd 0 {vdd}\n"
    deck += f"vunit unit 0 1\nxunit unit 0 0 sky130_fd_pr__res_high_po w={UNIT[0]} l={UNIT[1]}\n"
    deck += "vbottom bottom 0 0.78\nvbottom_drop bottom_drain bottom 1m\n"
    deck += tables.mos("bottom", "bottom_drain", "vdd", "bottom", "0", "nfet_01v8_lvt", 20, 0.15)
    deck += "vtop top 0 1.2\nvtop_drop top_drain top -1m\n"
    deck += tables.mos("top", "top_drain", "0", "top", "top", "pfet_01v8", 20, 0.15)
    deck += "vpd refp 0 1.25\nvpd_drop pd_drain refp -1m\n"
    deck += tables.mos("pd", "pd_drain", "0", "refp", "refp", "pfet_01v8", 20, 0.15)
    deck += ".control\nset num_threads=1\nop\n"
    for name, source, scale in (("unit_ohm", "vunit", 1.0), ("bottom_ohm_um", "vbottom_drop", 20e-3),
                                ("top_ohm_um", "vtop_drop", 20e-3), ("pd_ohm_um", "vpd_drop", 20e-3)):
        deck += f"let {name} = {scale} / abs(i({source}))\necho \"{name} = $&{name}\"\n"
    deck += ".endc\n.end\n"
    return kit.run(deck, kit.ROOT / "build" / "sim" / "reference" / "probe", f"probe_{corner}")


def fundamental(end_ratio, odd):
    """Return k^2 of the slowest even (or odd) mode of a line with series resistance at both ends."""
    low, high = (0.0, math.pi) if not odd else (math.pi / 2, math.pi)
    for _ in range(60):
        half = (low + high) / 2
        if not odd:
            residual = math.cos(half) - end_ratio * 2 * half * math.sin(half)
            low, high = (half, high) if residual > 0 else (low, half)
        else:
            residual = math.tan(half) + end_ratio * 2 * half
            low, high = (half, high) if residual < 0 else (low, half)
    return (2 * half) ** 2


def size(corner):
    """Print the sizes and their budgets at one corner."""
    print(f"size_ladder: probing devices at {corner}", flush=True)
    device = probe(corner)
    vdd = kit.corners()[corner]["vdd"]
    unit = device["unit_ohm"]

    # string resistance from the power budget
    segment = unit / SEGMENT_UNITS
    string = 32 * segment
    series = string * ((REFP - REFN) / SEGMENT_SPAN - 1)
    current = (REFP - REFN) / (string + series)
    print(f"  unit {UNIT[0]}/{UNIT[1]} um: {unit:.1f} ohm, segment {segment:.1f} ohm, string {string:.0f} ohm")
    print(f"  series at code 8 {series:.0f} ohm, ladder power {current * vdd * 1e6:.0f} uW "
          f"(budget {LADDER_POWER_MAX * 1e6:.0f} uW)")
    if current * vdd > LADDER_POWER_MAX:
        print("  ladder power over budget")

    # tap capacitance from the kick, counting the tap's own plate only
    plate = 2e-15 * (CAP_PLATE + 0.15) ** 2
    tap = CAP_PLATES * plate
    print(f"  tap {CAP_PLATES} x {CAP_PLATE}/{CAP_PLATE} um: {tap * 1e12:.2f} pF, kick "
          f"{KICK_CHARGE / tap / LSB:.3f} LSB (budget {KICK_ERROR_MAX / LSB:.2f}), "
          f"minimum {KICK_CHARGE / KICK_ERROR_MAX * 1e12:.2f} pF")

    # wake and drain time constants with the end resistance
    total = 31 * tap
    end_ratio = series / 2 / string
    common = string * total / fundamental(end_ratio, odd=False)
    difference = string * total / fundamental(end_ratio, odd=True)
    drain = 4 * string * total / math.pi ** 2
    amplitude = 4 / math.pi * (1.0 - REFN)
    print(f"  tau common {common * 1e9:.1f} ns, tap 16 within 10 mV after about "
          f"{common * math.log(amplitude / 0.01) * 1e9:.0f} ns")
    print(f"  tau difference {difference * 1e9:.1f} ns, 90% of span after about "
          f"{difference * math.log(10) * 1e9:.0f} ns (budget {WAKE_MAX * 1e9:.0f} ns)")
    print(f"  drain tau 4RC/pi^2 {drain * 1e9:.0f} ns, 5 tau {5 * drain * 1e9:.0f} ns")

    # trim weights and switches
    bit0 = BIT0_UNITS * unit
    step = 2 * (1 - SWITCH_FRACTION) * bit0
    slope = 2 * (30 / 32) * SEGMENT_SPAN ** 2 / (REFP - REFN) / string
    print(f"  trim bit 0 {bit0:.1f} ohm a side, step {step:.1f} ohm, "
          f"{slope * step / LSB:.2f} LSB of T31 - T1 at code 8 (target {SPAN_STEP / LSB:.2f})")
    for bit in range(4):
        weight = bit0 * 2 ** bit
        switch = SWITCH_FRACTION * weight
        print(f"  bit {bit}: {weight:.1f} ohm, switch {switch:.2f} ohm: "
              f"NMOS lvt {device['bottom_ohm_um'] / switch:.0f} um, PMOS {device['top_ohm_um'] / switch:.0f} um")
    fixed = FIXED_UNITS * unit
    remainder = series - 2 * SOURCE - 2 * fixed - 2 * 7 * bit0 - 2 * SWITCH_FRACTION * 8 * bit0
    print(f"  fixed {fixed:.1f} ohm a side, left for the top switch {remainder:.1f} ohm: "
          f"PMOS {device['pd_ohm_um'] / max(remainder, 1e-3):.0f} um")

    # The simulated span at code 8 came out 0.17 LSB wide with 190 um, so the switch was
    # narrowed to put code 8 on the nominal span at tt.
    print(f"  top switch as drawn {TOP_SWITCH_WIDTH} um: {device['pd_ohm_um'] / TOP_SWITCH_WIDTH:.1f} ohm")

    # drivers from the inverter table
    delay = tables.inverter(corner)
    unit_input = 3 * 1.0 * tables.lookup(corner, "nfet_01v8", 0.15, 10, "cgg_w_f_per_um")
    fanout = SWITCH_LOAD / unit_input
    print(f"  sleep and wake: {SWITCH_LOAD * 1e15:.0f} fF is fanout {fanout:.1f} of a unit inverter, "
          f"a 2x driver gives about {delay[4] * 1e12:.0f} ps")


def codes(corner):
    """Run the ladder bench's DC point at every trim code and print the span."""
    print(f"size_ladder: span at every code at {corner}", flush=True)
    vdd = kit.corners()[corner]["vdd"]
    body = simulate.inline(BENCH).splitlines()
    netlist = body[1:body.index(".control")]
    deck = body[0] + "\n" + kit.header(corner) + "\n".join(netlist) + "\n"
    deck += ".control\nset num_threads=1\nalter @vpd[pulse] = [ 0 0 5n 50p 50p 445n 10u ]\n"
    for code in range(CODES):
        for bit in range(4):
            deck += f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}\n"
        deck += "op\n"
        deck += f"let span{code} = (v(t31) - v(t1)) / {LSB}\necho \"span_lsb_code{code} = $&span{code}\"\n"
    deck += ".endc\n.end\n"
    figures = kit.run(deck, kit.ROOT / "build" / "sim" / "reference" / f"codes_{corner}", "codes")
    spans = [figures[f"span_lsb_code{code}"] for code in range(CODES)]
    for code, span in enumerate(spans):
        step = "" if code == 0 else f"  step {2 * (span - spans[code - 1]):+.3f}"
        print(f"  code {code:2d}: t31 - t1 = {span:.3f} LSB, T31 - T1 - 30 = {2 * span - 30:+.3f} LSB{step}")
    return spans


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner (default all four)")
    parser.add_argument("--codes", action="store_true", help="also simulate the span at all 16 codes")
    args = parser.parse_args()
    check_tables()
    corners = args.corner or list(kit.corners())
    for corner in corners:
        size(corner)
    if args.codes:
        reach = {corner: codes(corner) for corner in corners}
        print("size_ladder: reach of T31 - T1 - 30 at codes 0 and 15")
        for corner, spans in reach.items():
            print(f"  {corner}: {2 * spans[0] - 30:+.2f} to {2 * spans[-1] - 30:+.2f} LSB, "
                  f"code 8 {2 * spans[NOMINAL_CODE] - 30:+.2f} LSB")


if __name__ == "__main__":
    main()
