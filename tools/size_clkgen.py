#!/usr/bin/env python3
"""nwf_clkgen sizing"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

CORNERS = ("tt_27C_1v80", "ss_m20C_1v70", "ss_85C_1v70", "ff_85C_1v90")
EDGE_MAX = 60e-12
LEAD_MIN = 0.3e-9
LEAD_MAX = 1.8e-9
HALF_PERIOD = 2.5e-9
TRK_FALL = 0.1e-9
PRE_RISE = -1.2e-9
LOADS = {"pre": 0.6e-12, "lat": 0.5e-12, "trkb": 60e-15, "trk": 15e-15, "clkl": 20e-15}

# A 10-90% edge is taken as 1.8 times the delay at the same fanout, as the unit testbench shows at tt.
EDGE_PER_DELAY = 1.8
# Gate capacitance of the unit inverter (Wn 1 um, Wp 2 um) includes its Miller share.
MILLER = 1.5
# Stage delay of a 0.42/1 um inverter at length L is the unit's fanout-1 delay times 0.75 (L/0.15)^2,
# fitted to the tt run of the unit testbench.
LONG_EXPONENT = 2.0
LONG_FIT = 0.75


def unit_input_f(corner):
    """Return the input capacitance of the unit inverter from the gate tables."""
    nfet = tables.lookup(corner, "nfet_01v8", 0.15, 5.0, "cgg_w_f_per_um")
    pfet = tables.lookup(corner, "pfet_01v8", 0.15, 5.0, "cgg_w_f_per_um")
    return MILLER * (1.0 * nfet + 2.0 * pfet)


def delay_at(corner, fanout):
    """Interpolate the unit inverter delay at any fanout, log-linear between the table points."""
    delays = tables.inverter(corner)
    points = sorted(delays)
    fanout = min(fanout, points[-1] * 2)
    low, high = points[0], points[1]
    for low, high in zip(points, points[1:]):
        if fanout <= high:
            break
    slope = (delays[high] - delays[low]) / (high - low)
    return delays[low] + slope * (fanout - low)


def final_stage(corner, load):
    """Return the smallest final inverter (in units) whose edge meets the limit at this corner."""
    cin = unit_input_f(corner)
    for units in range(1, 400):
        fanout = load / (units * cin)
        if EDGE_PER_DELAY * delay_at(corner, fanout) <= EDGE_MAX:
            return units, fanout
    raise RuntimeError(f"no driver up to 400 units meets the edge at {corner}")


def main():
    print("size_clkgen: reading build/tables", flush=True)
    for corner in CORNERS:
        try:
            tables.inverter(corner)
            tables.load(corner, "nfet_01v8", 0.15)
        except FileNotFoundError as error:
            sys.exit(f"size_clkgen: {error}")

    # size each final driver at the slowest corner
    print("final drivers, in unit inverters (Wn 1 um, Wp 2 um):", flush=True)
    for name, load in LOADS.items():
        units = max(final_stage(corner, load)[0] for corner in CORNERS)
        stages = max(1, math.ceil(math.log(units) / math.log(4)))
        print(f"  {name}: load {load * 1e15:.0f} fF, final stage {units} units, "
              f"{stages} stages at a taper of about 4", flush=True)

    # set the delay line that places the rising edge of pre
    target = HALF_PERIOD + PRE_RISE - 0.2e-9
    print(f"pre delay line: {target * 1e9:.2f} ns from the falling clk edge, less 0.2 ns of driver", flush=True)
    for length in (0.5, 0.58):
        stage = tables.inverter("tt_27C_1v80")[1] * LONG_FIT * (length / 0.15) ** LONG_EXPONENT
        count = target / stage
        print(f"  L = {length} um: about {stage * 1e12:.0f} ps a stage, {count:.1f} stages", flush=True)

    # check the lead of pre over the aperture across corners
    nominal = tables.inverter("tt_27C_1v80")[1]
    for corner in CORNERS:
        scale = tables.inverter(corner)[1] / nominal
        lead = TRK_FALL - (PRE_RISE + (scale - 1.0) * (target + 0.2e-9))
        status = "ok" if LEAD_MIN <= lead <= LEAD_MAX else "out of range"
        print(f"  {corner}: delay scale {scale:.2f}, pre leads the aperture by {lead * 1e9:.2f} ns, {status}",
              flush=True)


if __name__ == "__main__":
    main()
