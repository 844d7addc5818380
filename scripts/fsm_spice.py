#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.

Cell pins are written in the kit's SPICE order, VPWR and VPB go to the rail,
VGND and VNB to vss, and every kit cell that is used is appended.
"""

import argparse
import json
import sys

RAIL_PINS = {"VPWR", "VPB"}
GROUND_PINS = {"VGND", "VNB"}


class NetlistError(Exception):
    pass


def read_kit(text):
    """Return {cell: (pins, lines)} for every .subckt in a kit SPICE file."""
    cells = {}
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())

    name = None
    body = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError("kit .subckt line without a name")
            name = words[1]
            body = [line]
            pins = words[2:]
        elif name is not None:
            body.append(line)
            if words and words[0].lower() == ".ends":
                cells[name] = (pins, body)
                name = None
    if name is not None:
        raise NetlistError(f"kit cell {name} has no .ends")
    return cells


def port_nets(module):
    """Map each port bit to a SPICE name: clk, code_in0, code_in1 ..."""
    names = {}
    order = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        if info.get("offset", 0) != 0 or info.get("upto", 0):
            raise NetlistError(f"port {port} is not numbered from 0 upward")
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} bit {index} is the constant {bit}")
            name = port if len(bits) == 1 else f"{port}{index}"
            if bit in names:
                raise NetlistError(f"port {name} is shorted to {names[bit]}")
            names[bit] = name
            order.append(name)
    return names, order


def to_spice(netlist, kit, top, rail="rail", ground="vss"):
    """Return the SPICE text of module top, with the kit cells it uses."""
    if top not in netlist.get("modules", {}):
        raise NetlistError(f"module {top} is not in the netlist")
    module = netlist["modules"][top]
    names, order = port_nets(module)

    def net(bit):
        if bit == "0":
            return ground
        if bit == "1":
            return rail
        if not isinstance(bit, int):
            raise NetlistError(f"undriven or unknown bit {bit}")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt {top} " + " ".join(order + [rail, ground])]
    used = []
    for count, (cell_name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} is of type {kind}, which the kit lacks")
        pins, _ = kit[kind]
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"cell {cell_name} has pin {pin}, which {kind} lacks")
        nodes = []
        for pin in pins:
            if pin in RAIL_PINS:
                nodes.append(rail)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"cell {cell_name} pin {pin} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            elif directions.get(pin) == "output":
                nodes.append(f"open{count}_{pin.lower()}")
            else:
                raise NetlistError(f"input {pin} of cell {cell_name} is not connected")
        lines.append(f"x{count} " + " ".join(nodes) + f" {kind}")
        if kind not in used:
            used.append(kind)
    lines.append(".ends")

    for kind in used:
        lines.append("")
        lines.extend(kit[kind][1])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kit", help="the kit's SPICE library of standard cells")
    parser.add_argument("output")
    parser.add_argument("--json", help="Yosys JSON netlist")
    parser.add_argument("--top", default="cal_fsm")
    parser.add_argument("--cells", nargs="+", default=[],
                        help="write only these kit cells")
    args = parser.parse_args(argv)

    try:
        with open(args.kit) as handle:
            kit = read_kit(handle.read())
        if args.json:
            with open(args.json) as handle:
                text = to_spice(json.load(handle), kit, args.top)
        elif args.cells:
            missing = [cell for cell in args.cells if cell not in kit]
            if missing:
                raise NetlistError("the kit lacks " + " ".join(missing))
            text = "\n".join("\n".join(kit[cell][1]) + "\n" for cell in args.cells)
        else:
            raise NetlistError("give --json or --cells")
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"fsm_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
