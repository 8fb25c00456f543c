#!/usr/bin/env python3
"""Synthesise nwf_logic with the stock flow and write it as a SPICE netlist of kit cells"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELLS = KIT / "spice" / "sky130_fd_sc_hd.spice"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
OUTPUT = ROOT / "build" / "logic"

SUPPLIES = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}
PORTS = ["clk", "pd"] + [f"therm{k}" for k in range(1, 32)] + [f"dout{bit}" for bit in range(5)] + ["valid"]

# Each net between cells gets the wire of a net across half the logic's block (about 25 um at
# 0.1 fF/um), because the synthesised netlist has no placement yet.
WIRE_LOAD = "2.5f"

HEADER = "* {title} (written by tools/logic_netlist.py from {source})\n"


def synthesise(work):
    """Run the flow's synthesis step in its own folder and return the netlist it wrote."""
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, NWF_ROOT=str(ROOT))
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "synth"]
    print("logic_netlist: synthesising nwf_logic with the stock flow", flush=True)
    result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    (work / "synth.log").write_text(result.stdout + result.stderr)
    netlist = work / "results" / "sky130hd" / "nwf_logic" / "base" / "1_2_yosys.v"
    if result.returncode != 0 or not netlist.is_file():
        raise SystemExit(f"logic_netlist: synthesis failed, see {work / 'synth.log'}")
    return netlist


def cell_pins(library_text):
    """Return each kit cell's pins in the order of its SPICE subcircuit."""
    pins = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", library_text, re.MULTILINE | re.IGNORECASE):
        pins[match.group(1)] = match.group(2).split()
    return pins


def pin_directions(liberty_lines):
    """Return the direction of every signal pin of every cell in a Liberty file."""
    directions = {}
    cell = pin = None
    for line in liberty_lines:
        found = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            cell, pin = found.group(1), None
            continue
        found = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            pin = found.group(1)
            continue
        found = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
        if found and cell and pin:
            directions[(cell, pin)] = found.group(1)
            pin = None
    return directions


def cell_text(library_text, name):
    """Return one kit cell's subcircuit, unchanged."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n", library_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"logic_netlist: the kit has no cell {name}")
    return match.group(0)


def spice_net(name):
    """Return a SPICE node name for a Verilog net or bit."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    bit = re.fullmatch(r"(\w+)\s*\[\s*(\d+)\s*\]", name)
    if bit:
        return f"{bit.group(1)}{bit.group(2)}"
    if not re.fullmatch(r"[\w$\[\].]+", name):
        raise ValueError(f"logic_netlist: cannot name net {name!r}")
    return "n" + re.sub(r"[^\w]", "_", name) if name.startswith("_") else re.sub(r"[^\w]", "_", name)


def parse_netlist(text):
    """Return the module's name, port bits and instances from a flat structural Verilog netlist.

    Every statement must be a declaration or a cell instance with named connections, so that
    nothing in the netlist is silently dropped.
    """
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if len(modules) != 1:
        raise ValueError(f"logic_netlist: expected one module, found {len(modules)}")
    name, _, body = modules[0]

    ports = []
    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.fullmatch(r"(input|output|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\\\S+|[\w$]+)", statement)
        if declaration:
            kind, _, high, low, net = declaration.groups()
            if kind in ("input", "output"):
                if high is None:
                    ports.append(spice_net(net))
                else:
                    step = 1 if int(low) <= int(high) else -1
                    ports += [f"{net}{bit}" for bit in range(int(low), int(high) + step, step)]
            continue
        instance = re.fullmatch(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*)\)", statement)
        if not instance:
            raise ValueError(f"logic_netlist: cannot read statement: {statement[:120]}")
        cell, label, connections = instance.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
            pins[pin] = net.strip()
        if not pins or len(pins) != connections.count("."):
            raise ValueError(f"logic_netlist: cannot read the connections of {label}")
        instances.append((cell, label.lstrip("\\"), pins))
    return name, ports, instances


def subcircuit(ports, instances, library_text, directions, title):
    """Return the kit cells used and a subcircuit that instantiates them on vddd and vssd.

    An output that the netlist leaves out gets a node of its own, and an input left out fails.
    """
    pins_of = cell_pins(library_text)
    lines = []
    nets = set()
    sources = {}
    for number, (cell, label, pins) in enumerate(instances):
        if cell not in pins_of:
            raise ValueError(f"logic_netlist: the kit has no cell {cell}")
        nodes = []
        for pin in pins_of[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin not in pins and directions.get((cell, pin)) != "output":
                raise ValueError(f"logic_netlist: {label} leaves pin {pin} of {cell} out")
            elif pins.get(pin, "") == "":
                nodes.append(f"open_{number}_{pin.lower()}")
            elif re.fullmatch(r"1'b[01]", pins[pin]):
                raise ValueError(f"logic_netlist: {label} ties {pin} to a constant; the flow should map it to a tie cell")
            else:
                node = spice_net(pins[pin])
                source = pins[pin].lstrip("\\").replace(" ", "")
                if sources.setdefault(node, source) != source:
                    raise ValueError(f"logic_netlist: nets {sources[node]} and {source} would both be {node}")
                nodes.append(node)
                nets.add(node)
        extra = set(pins) - set(pins_of[cell])
        if extra:
            raise ValueError(f"logic_netlist: {label} names pins {sorted(extra)} that {cell} does not have")
        lines.append(f"x{number} {' '.join(nodes)} {cell}")

    if sorted(ports) != sorted(PORTS):
        raise ValueError(f"logic_netlist: the netlist's ports are not those of nwf_logic: {ports}")
    inner = sorted(nets - set(PORTS))
    used = sorted({cell for cell, _, _ in instances})

    text = [HEADER.format(title=title, source="the stock flow's synthesis"), "* kit cells, unchanged\n"]
    text += [cell_text(library_text, cell) for cell in used]
    text.append(f"\n.subckt nwf_logic {' '.join(PORTS)} vddd vssd\n")
    text += [line + "\n" for line in lines]
    text.append("\n* estimated wire loads\n")
    text += [f"cwire_{net} {net} vssd {WIRE_LOAD}\n" for net in inner]
    text.append(".ends nwf_logic\n")
    return "".join(text), len(instances), used


def macro_with_gates(macro_text):
    """Return the macro with its co-simulated logic replaced by the gate netlist.

    The XSPICE devices and models of the logic go, with the comments just above them.
    """
    kept = []
    comments = []
    removed = set()
    skipping = False
    for line in macro_text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first in ("alogic_in", "alogic", "alogic_out") or (first == ".model" and words[1].startswith("nwf_logic_")):
            removed.add(words[1] if first == ".model" else first)
            comments = []
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if line.startswith("*") and kept:
            comments.append(line)
            continue
        if first == ".ends" and "natwakeflash" in line:
            kept += ["* logic as kit cells on its own supply",
                     "xlogic clkl sleep " + " ".join(f"therm{k}" for k in range(1, 32))
                     + " dout0 dout1 dout2 dout3 dout4 valid vddd vssd nwf_logic", ""]
        kept += comments + [line]
        comments = []
    kept += comments

    wanted = {"alogic_in", "alogic", "alogic_out", "nwf_logic_in", "nwf_logic_rtl", "nwf_logic_out"}
    if removed != wanted:
        raise ValueError(f"logic_netlist: the macro's co-simulated logic is not as expected: {sorted(removed)}")
    if not kept or not kept[0].startswith("*"):
        raise ValueError("logic_netlist: the macro netlist has no title line")
    kept[0] = HEADER.format(title="natwakeflash macro with its logic as kit cells",
                            source="spice/natwakeflash.spice").rstrip()
    text = "\n".join(kept) + "\n"
    return re.sub(r"\n{3,}", "\n\n", text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="a flow netlist to convert instead of synthesising")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()
    args.output.mkdir(parents=True, exist_ok=True)

    netlist = args.netlist or synthesise(args.output / "synth")
    library_text = CELLS.read_text()
    try:
        name, ports, instances = parse_netlist(netlist.read_text())
        if name != "nwf_logic":
            raise ValueError(f"logic_netlist: the netlist's module is {name}, not nwf_logic")
        with open(LIBERTY) as handle:
            directions = pin_directions(handle)
        text, count, used = subcircuit(ports, instances, library_text, directions, "nwf_logic as kit cells")
        macro = macro_with_gates((ROOT / "spice" / "natwakeflash.spice").read_text())
    except ValueError as error:
        raise SystemExit(str(error))

    # write both files
    (args.output / "nwf_logic.spice").write_text(text)
    (args.output / "natwakeflash.spice").write_text(macro)
    print(f"logic_netlist: {count} cells of {len(used)} kinds in {args.output / 'nwf_logic.spice'}", flush=True)
    print(f"logic_netlist: macro with the gate netlist in {args.output / 'natwakeflash.spice'}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
