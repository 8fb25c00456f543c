#!/usr/bin/env python3
"""nwf_bootstrap sizing"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

CORNERS = ("tt_27C_1v80", "ss_m20C_1v70", "ss_85C_1v70", "ff_85C_1v90")
RON_MAX = 25.0
SAG_MAX = 0.05
CHARGE_MAX = 5e-15
INPUT_HIGH = 1.175
HOLD_CAP = 1.0e-12
SOURCE_OHM = 50.0 + 25.0
TRACK_S = 2.5e-9
MIM_F_PER_UM2 = 2.0e-15
LENGTH = 0.15

# Body effect at the top of the input range, estimated for nfet_01v8 (gamma 0.45, 2phiF 0.8 V).
GAMMA = 0.45
PHI = 0.8
# Velocity saturation: triode conductance is 2 Id/Vov times (1 + Vov/(Esat L)), Esat L about 1 V at 0.15 um.
ESAT_L = 1.0
# Boosted node other than the switch gate: pass pfet, charge pfet, plate and pass-gate devices.
OTHER_GATE_F = 45e-15
OXIDE_F_PER_UM2 = 8.4e-15


def body_shift(vsb):
    """Return the threshold rise of an nfet with its source vsb above the bulk."""
    return GAMMA * ((PHI + vsb) ** 0.5 - PHI ** 0.5)


def ron_per_um(corner, vgs):
    """Return the on-resistance of 1 um of switch at one gate drive, from the nfet table."""
    table = tables.load(corner, "nfet_01v8", LENGTH)
    vgs_column = table["vgs_v"]
    if not vgs_column.min() <= vgs <= vgs_column.max():
        raise ValueError(f"Vgs {vgs:.2f} V is outside the nfet table at {corner}")
    order = vgs_column.argsort()
    current = float(tables.np.interp(vgs, vgs_column[order], table["id_w_a_per_um"][order]))
    gm_id = float(tables.np.interp(vgs, vgs_column[order], table["gm_id"][order]))
    overdrive = 2.0 / gm_id
    return overdrive / (2.0 * current * (1.0 + overdrive / ESAT_L))


def main():
    print("size_bootstrap: reading build/tables", flush=True)
    for corner in CORNERS:
        try:
            tables.load(corner, "nfet_01v8", LENGTH)
        except FileNotFoundError as error:
            sys.exit(f"size_bootstrap: {error}")

    # size the boost capacitor against charge sharing
    width = 48.0
    gate_f = width * LENGTH * OXIDE_F_PER_UM2 * 1.4 + OTHER_GATE_F
    boost_f = 8.0 * gate_f
    side = (boost_f / MIM_F_PER_UM2) ** 0.5
    print(f"boost node {gate_f * 1e15:.0f} fF, boost cap {boost_f * 1e15:.0f} fF "
          f"(MIM about {side:.0f} x {side:.0f} um)", flush=True)

    # check on-resistance at the top of the input range
    print(f"switch {width:.0f}/{LENGTH} um, on-resistance at {INPUT_HIGH} V in:", flush=True)
    worst = 0.0
    for corner in CORNERS:
        vdd = tables.kit.corners()[corner]["vdd"]
        boost = vdd * boost_f / (boost_f + gate_f)
        vgs = boost - body_shift(INPUT_HIGH)
        ron = ron_per_um(corner, vgs) / width
        worst = max(worst, ron)
        print(f"  {corner}: boost {boost:.2f} V, effective Vgs {vgs:.2f} V, {ron:.1f} ohm", flush=True)
    status = "meets" if worst <= RON_MAX else "misses"
    print(f"worst on-resistance {worst:.1f} ohm, {status} the {RON_MAX:.0f} ohm budget", flush=True)

    # estimate the charge that the compensation cap must return
    channel = width * LENGTH * OXIDE_F_PER_UM2 * 1.0
    overlap = width * 0.25e-15 * 1.7
    left = channel / 2 + overlap
    print(f"charge left on the hold node before compensation about {left * 1e15:.0f} fC, "
          f"compensation cap {left / 1.8 * 1e15:.0f} fF from a full-swing edge", flush=True)
    print(f"budget after compensation {CHARGE_MAX * 1e15:.0f} fC, "
          f"about {CHARGE_MAX / HOLD_CAP * 1e3:.0f} mV on 1 pF", flush=True)

    # check tracking and sag
    tau = (SOURCE_OHM + worst) * HOLD_CAP
    print(f"tracking tau {tau * 1e12:.0f} ps, {TRACK_S / tau:.0f} time constants in the track phase", flush=True)
    sag = 0.02 * gate_f / (boost_f + gate_f)
    print(f"gate sag from a 50 mV hold-node dip through Cgs about {sag * 100:.2f}% "
          f"(budget {SAG_MAX * 100:.0f}%)", flush=True)


if __name__ == "__main__":
    main()
