#!/usr/bin/env python3
"""Write the include files above the leaf cells"""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PITCH_UM = 12
FEED_UM = 20
WIRE_FF_PER_UM = 0.1
TRIM_GATES = "trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3"


def words(prefix, indices):
    return " ".join(f"{prefix}{k}" for k in indices)


def wire(net, length_um, ground="vssa"):
    return f"cwire_{net} {net} {ground} {length_um * WIRE_FF_PER_UM:.1f}f"


def array():
    """Return the array include, 31 slices with their estimated wire loads."""
    lines = ["* natwakeflash comparator array (written by tools/make_levels.py)", "",
             f".subckt nwf_array hp hn {words('t', range(1, 32))}",
             f"+ pre lat {words('therm', range(1, 32))} vdda vssa", ""]

    # place one slice per position, slice k between taps k and 32-k
    for k in range(1, 32):
        lines.append(f"xslice{k} hp hn t{k} t{32 - k} pre lat therm{k} thermb{k} vdda vssa nwf_comparator")

    # load the shared lines along the whole stack
    stack = 31 * PITCH_UM + FEED_UM
    lines += ["", f"* hold nodes and clocks run the stack, {stack} um"]
    lines += [wire(net, stack) for net in ("hp", "hn", "pre", "lat")]

    # load each tap with its run to slices k and 32-k
    lines += ["", "* taps run from the ladder to slices k and 32-k"]
    lines += [wire(f"t{k}", abs(2 * k - 32) * PITCH_UM + FEED_UM) for k in range(1, 32)]

    # load the outputs with 40 um to the capture flip-flop and its 2 fF input
    lines += ["", "* outputs run 40 um to the capture flip-flop, 2 fF input"]
    for k in range(1, 32):
        lines.append(f"cwire_therm{k} therm{k} vssa {40 * WIRE_FF_PER_UM + 2:.1f}f")
        lines.append(wire(f"thermb{k}", 10))
    lines += ["", ".ends nwf_array", ""]
    return "\n".join(lines)


def core():
    """Return the analog core: the five leaf blocks and the array, with their wire loads."""
    gates = TRIM_GATES
    lines = ["* natwakeflash analog core (written by tools/make_levels.py)", "",
             ".subckt nwf_core vinp vinn refp refn clk pd trim0 trim1 trim2 trim3",
             f"+ {words('therm', range(1, 32))}", "+ clkl sleep vdda vssa", "",
             "xfront vinp vinn hp hn trk trkb vdda vssa nwf_bootstrap",
             "xclock clk wake trk trkb pre lat clkl vdda vssa nwf_clkgen",
             f"xarray hp hn {words('t', range(1, 32))}",
             f"+ pre lat {words('therm', range(1, 32))} vdda vssa nwf_array",
             f"xpower pd trim0 trim1 trim2 trim3 refp rtop sleep wake {gates} vdda vssa nwf_powerdown",
             f"xladder rtop refn {words('t', range(1, 32))}",
             f"+ {gates} vdda vssa nwf_ladder", ""]

    # load the block-to-block lines of the floorplan
    lines += ["* clock generator beside the switches, logic beside the array"]
    lines += [wire("trk", 60), wire("trkb", 60), wire("clkl", 150), wire("sleep", 150), wire("wake", 100)]
    lines += [wire("rtop", 50), wire("vinp", 80), wire("vinn", 80)]
    lines += ["", ".ends nwf_core", ""]
    return "\n".join(lines)


def macro():
    """Return the macro: the analog core and the logic as RTL through d_cosim."""
    high_first = list(range(31, 0, -1))
    into = f"[sleep clkl {words('therm', high_first)}]"
    digital = f"[dsleep dclkl {words('dtherm', high_first)}]"
    out_digital = "[dvalid ddout4 ddout3 ddout2 ddout1 ddout0]"
    lines = ["* natwakeflash macro (written by tools/make_levels.py)", "",
             ".subckt natwakeflash vinp vinn refp refn clk pd trim0 trim1 trim2 trim3",
             "+ dout4 dout3 dout2 dout1 dout0 valid vdda vssa vddd vssd", "",
             "xcore vinp vinn refp refn clk pd trim0 trim1 trim2 trim3",
             f"+ {words('therm', range(1, 32))}", "+ clkl sleep vdda vssa nwf_core", "",
             "* logic as RTL, first net of each list as its top bit",
             f"alogic_in {into}", f"+ {digital} nwf_logic_in",
             f"alogic {digital}", f"+ {out_digital} nwf_logic_rtl",
             f"alogic_out {out_digital} [valid dout4 dout3 dout2 dout1 dout0] nwf_logic_out",
             "* one threshold at half the supply, because a level between in_low and in_high is unknown and",
             "* a clock edge through it would clock the logic twice (0 to x, then x to 1)",
             ".model nwf_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=30p fall_delay=30p",
             '.model nwf_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nwf_logic.vvp"]',
             ".model nwf_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p",
             "", ".ends natwakeflash", ""]
    return "\n".join(lines)


PREAMP = ("xmia", "xmra", "xmib", "xmrb", "xmta", "xmtb", "xrlp", "xrln", "xcnxp", "xcnxn", "xcnsp", "xcnsn")


def preamp_devices():
    """Return one slice's preamp device lines, copied from nwf_comparator."""
    found = {}
    for line in (ROOT / "spice" / "nwf_comparator.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in PREAMP:
            found[fields[0]] = fields
    missing = [name for name in PREAMP if name not in found]
    if missing:
        raise SystemExit(f"make_levels: {', '.join(missing)} missing from nwf_comparator")
    return [found[name] for name in PREAMP]


def runs(indices):
    """Split sorted slice numbers into runs of at most four neighbours."""
    groups, run = [], []
    for k in indices:
        if run and (k != run[-1] + 1 or len(run) == 4):
            groups.append(run)
            run = []
        run.append(k)
    return groups + [run]


def full_slice(k):
    return [f"xs{k} hp hn t{k} t{32 - k} pre lat q{k} qb{k} vdda vssa nwf_comparator"]


def preamp_copy(k, count):
    """Return the preamp of slice k drawn once for `count` slices, its devices multiplied by m.

    ngspice applies m on an instance of nwf_comparator to none of the kit devices inside it,
    so the copies are written device by device.
    """
    nodes = {"tp": f"t{k}", "tn": f"t{32 - k}"}
    lines = []
    for fields in preamp_devices():
        name, rest = fields[0], fields[1:]
        terminals = [nodes.get(node, node if node in ("hp", "hn", "pre", "vdda", "vssa") else f"{node}_{k}")
                     for node in rest if "=" not in node and not node.startswith("sky130")]
        model = [field for field in rest if field.startswith("sky130")]
        sizes = [field for field in rest if "=" in field]
        multiplier = [f"m={count}"] if count > 1 else []
        lines.append(" ".join([f"{name}_{k}"] + terminals + model + sizes + multiplier))
    return lines


def preamp_groups(indices):
    lines = []
    for members in runs(indices):
        k = members[len(members) // 2]
        lines.append(f"* slices {members[0]} to {members[-1]}" if len(members) > 1 else f"* slice {k}")
        lines += preamp_copy(k, len(members))
    return lines


def slice_load(tested):
    """Return the slice bench's array around the slices under test: the other slices' preamps and the wires."""
    lines = ["* the array around the slices under test (written by tools/make_levels.py)", "",
             "* slices under test"]
    for k in tested:
        lines += full_slice(k)
        lines.append(f"cq{k} q{k} vssa {40 * WIRE_FF_PER_UM + 2:.1f}f")
        lines.append(wire(f"qb{k}", 10))

    # give each judged tap its second gate from the partner's preamp, the rest in runs with m
    partners = [32 - k for k in tested if 32 - k != k]
    lines += ["", "* the other slices' preamps: partners of the slices under test one by one, so that every",
              "* judged tap drives its two gates, the rest in runs of neighbours drawn once with m"]
    for k in partners:
        lines += [f"* slice {k}"] + preamp_copy(k, 1)
    lines += preamp_groups([k for k in range(1, 32) if k not in tested and k not in partners])

    # load the shared lines and the taps as the array does
    stack = 31 * PITCH_UM + FEED_UM
    lines += ["", f"* hold nodes and clocks run the stack, {stack} um"]
    lines += [wire(net, stack) for net in ("hp", "hn", "pre", "lat")]
    lines += ["", "* taps run from the ladder to slices k and 32-k"]
    lines += [wire(f"t{k}", abs(2 * k - 32) * PITCH_UM + FEED_UM) for k in range(1, 32)]
    lines.append("")
    return "\n".join(lines)


if __name__ == "__main__":
    for name, text in (("nwf_array", array()), ("nwf_core", core()), ("natwakeflash", macro())):
        path = ROOT / "spice" / f"{name}.spice"
        path.write_text(text)
        print(f"make_levels: wrote {path.relative_to(ROOT)}")
    for name, tested in (("slice_load", (31,)), ("positions_load", (31, 24, 16))):
        path = ROOT / "benches" / f"{name}.inc"
        path.write_text(slice_load(tested))
        print(f"make_levels: wrote {path.relative_to(ROOT)}")
