#!/usr/bin/env python3
"""Types the routed netlist of the logic out as instances of the kit's sky130_fd_sc_hd SPICE cells."""

import argparse
import os
import re
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
ROUTED = PROJECT / "build/flow/results/sky130hd/bpsk_modulator/base/6_final.v"
OUTPUT = PROJECT / "build/flow/bpsk_modulator.spice"
PORTS = ["clk", "tx_en", "tx_data", "mod", "bit_clock"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# fill, tap and decap cells hold no logic and only add capacitance and devices to the transient
SKIPPED = re.compile(r"sky130_fd_sc_hd__(fill|tap|decap)")

INSTANCE = re.compile(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


class NetlistError(Exception):
    """A netlist or cell library that cannot be typed out."""


def kit_pins(library):
    """Pin order of every cell, from the .subckt lines of the kit's SPICE file."""
    pins = {}
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"{library}: no .subckt lines")
    return pins


def node(net, names):
    """A SPICE node for a Verilog net; constants go to the supplies."""
    net = net.strip()
    if net in ("1'b1", "1'h1"):
        return "vdd"
    if net in ("1'b0", "1'h0"):
        return "vss"
    if net.startswith("\\"):
        net = net[1:]
    if net not in names:
        clean = re.sub(r"[^A-Za-z0-9_]", "_", net)
        while clean in names.values():
            clean += "_"
        names[net] = clean
    return names[net]


def type_out(verilog, library, module="bpsk_modulator", name=None):
    """The .subckt text and (instances kept, instances skipped)."""
    text = re.sub(r"//.*", "", Path(verilog).read_text())
    match = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError(f"{verilog}: no module {module}")
    body = match.group(1)
    if re.search(r"\bassign\b", body):
        raise NetlistError(f"{verilog}: assign statements are not typed out")

    pins = kit_pins(library)
    names = {port: port for port in PORTS}
    name = name or module
    lines = [f".subckt {name} {' '.join(PORTS)} vdd vss"]
    kept = skipped = floating = 0
    for cell, instance, connections in INSTANCE.findall(body):
        if SKIPPED.match(cell):
            skipped += 1
            continue
        if cell not in pins:
            raise NetlistError(f"{instance}: no SPICE cell {cell} in {library}")
        wiring = dict(CONNECTION.findall(connections))
        unknown = set(wiring) - set(pins[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif wiring.get(pin):
                nodes.append(node(wiring[pin], names))
            else:
                floating += 1
                nodes.append(f"open_{floating}")
        lines.append(f"x{node(instance, names)} {' '.join(nodes)} {cell}")
        kept += 1
    if kept == 0:
        raise NetlistError(f"{verilog}: no cells")
    missing = [port for port in PORTS if not any(f" {port} " in f"{line} " for line in lines[1:])]
    if missing:
        raise NetlistError(f"{verilog}: ports {', '.join(missing)} reach no cell")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", kept, skipped


def main(argv=None):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", type=Path, default=ROUTED)
    parser.add_argument("--library", type=Path, default=kit)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--name", help="name of the subcircuit, the module's by default")
    args = parser.parse_args(argv)
    try:
        text, kept, skipped = type_out(args.verilog, args.library, name=args.name)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* {args.verilog.name} as sky130_fd_sc_hd cells\n" + text)
    print(f"{args.output}: {kept} cells, {skipped} fill, tap and decap cells skipped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
