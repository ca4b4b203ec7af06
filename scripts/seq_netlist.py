#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_library(text):
    """Pin order and device count of each subcircuit in a SPICE library, continuation lines included."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    devices = {}
    inside = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f"subcircuit {inside} has no .ends before the next .subckt")
            if len(words) < 2:
                raise NetlistError(f"a .subckt line has no name: {line.strip()!r}")
            name = words[1]
            if name in pins:
                raise NetlistError(f"subcircuit {name} is defined twice in the cell library")
            pins[name] = [word for word in words[2:] if "=" not in word]
            devices[name] = 0
            inside = name
        elif keyword == ".ends":
            inside = None
        elif inside is not None and not keyword.startswith("."):
            devices[inside] += 1
    if inside is not None:
        raise NetlistError(f"subcircuit {inside} has no .ends")
    if not pins:
        raise NetlistError("the cell library holds no subcircuit")
    return pins, devices


def convert(netlist, cell_pins, top, devices=None, port_order=None):
    """SPICE text of the top module in a Yosys JSON netlist, on the kit's cell subcircuits.

    Cells whose subcircuit holds no device (fill) are left out when their device counts are given. The subcircuit's
    ports follow port_order when it is given, which must name every port of the module exactly once.
    """
    try:
        design = json.loads(netlist)
        module = design["modules"][top]
        ports = module["ports"]
        cells = module["cells"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise NetlistError(f"no module {top} in the netlist ({error.__class__.__name__}: {error})") from None
    if not cells:
        raise NetlistError(f"module {top} has no cells")
    if port_order is not None:
        if sorted(port_order) != sorted(ports):
            raise NetlistError(f"the ports asked for ({' '.join(port_order)}) are not those of {top} "
                               f"({' '.join(ports)})")
        ports = {port: ports[port] for port in port_order}

    # NET NAMES
    names = {}
    port_names = []
    for port, info in ports.items():
        if port.upper() in SUPPLIES or re.fullmatch(r"n\d+|open_.*", port):
            raise NetlistError(f"port {port} clashes with a supply pin or an inner net")
        if len(info["bits"]) != 1:
            raise NetlistError(f"port {port} is a bus; the subcircuit takes single-bit ports")
        bit = info["bits"][0]
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} are the same net")
        names[bit] = port
        port_names.append(port)

    def net(bit, where):
        if isinstance(bit, str):
            raise NetlistError(f"{where} is tied to constant {bit!r}; ties must be tie cells")
        return names.get(bit, f"n{bit}")

    # INSTANCES
    lines = []
    used = set()
    for instance, cell in sorted(cells.items(), key=lambda item: natural_key(item[0])):
        kind = cell["type"]
        if not kind.startswith("sg13g2_"):
            raise NetlistError(f"instance {instance} is a {kind}, not a kit standard cell")
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} of instance {instance} is not in the kit's cell SPICE")
        if devices is not None and devices[kind] == 0:
            continue
        order = cell_pins[kind]
        if list(order[-2:]) != list(SUPPLIES):
            raise NetlistError(f"subcircuit {kind} does not end in {' '.join(SUPPLIES)}")

        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        unknown = sorted(set(connections) - set(order))
        if unknown:
            raise NetlistError(f"instance {instance} connects {', '.join(unknown)}, which {kind} lacks")

        nodes = []
        for pin in order[:-2]:
            if pin not in connections or not connections[pin]:
                if directions.get(pin) != "output":
                    raise NetlistError(f"input {pin} of instance {instance} is left open")
                nodes.append(f"open_{spice_name(instance)}_{pin}")
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of instance {instance} has {len(bits)} bits")
            nodes.append(net(bits[0], f"pin {pin} of instance {instance}"))
        nodes.extend(SUPPLIES)
        name = spice_name(instance)
        if name in used:
            raise NetlistError(f"instance {instance} takes the SPICE name X{name} of another")
        used.add(name)
        lines.append(f"X{name} {' '.join(nodes)} {kind}")

    return port_names, lines


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def spice_name(name):
    return re.sub(r"\W", "_", name).strip("_")


def write(path, top, port_names, lines, source):
    header = [
        f"* Generated by scripts/seq_netlist.py from {source}, the netlist of {top}. Do not edit.",
        f"* Ports: {' '.join(port_names + list(SUPPLIES))}",
        f".subckt {top} {' '.join(port_names + list(SUPPLIES))}",
    ]
    path.write_text("\n".join(header + lines + [".ends", ""]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE subcircuit of a synthesised netlist on the kit's cells")
    parser.add_argument("netlist", type=Path, help="Yosys JSON of the gate netlist")
    parser.add_argument("cells", type=Path, help="the kit's standard-cell SPICE")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="didt_seq")
    parser.add_argument("--ports", help="port order of the subcircuit, separated by spaces")
    args = parser.parse_args(argv)

    try:
        for path in (args.netlist, args.cells):
            if not path.is_file():
                raise NetlistError(f"missing file {path}")
        cell_pins, devices = read_library(args.cells.read_text())
        port_order = args.ports.split() if args.ports is not None else None
        port_names, lines = convert(args.netlist.read_text(), cell_pins, args.top, devices, port_order)
    except NetlistError as error:
        print(f"error: seq_netlist: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    write(args.output, args.top, port_names, lines, args.netlist.name)
    print(f"seq_netlist: {len(lines)} cells in {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
