#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# TOP-LEVEL WIRE BUDGETS (fF)
BUDGETS = {
    "coilp": 5, "coiln": 5,
    "s1p": 6, "s1n": 6, "s2p": 6, "s2n": 6,
    "outp": 10, "outn": 10,
    "nbias": 30,
}

LEAVES = ("didt_bias", "didt_stage1", "didt_stage2", "didt_follower", "didt_clamp", "didt_trim")

# LOAD OF THE TRIM DAC ON STAGE 1 (fF)
# The extraction does not tell the DAC's taps from the pair's own wires, so the whole top-level share of
# the net is counted with the DAC's own capacitance.
DAC_PORTS = {"s1p": "outp", "s1n": "outn"}
DAC_BUDGET = 10

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def value_of(text):
    text = text.lower()
    try:
        if text[-1] in SUFFIXES:
            return float(text[:-1]) * SUFFIXES[text[-1]]
        return float(text)
    except (IndexError, ValueError):
        raise NetlistError(f"unreadable value {text!r}") from None


def statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    joined = []
    for line in raw:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation with nothing before it")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_subckt(path, name):
    """Ports, instances and per-net capacitance (F) of one subcircuit."""
    ports, instances, capacitance = None, [], {}
    for line in statements(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if head == ".ends":
            return ports, instances, capacitance
        if head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{path}: short capacitor line {line!r}")
            farads = value_of(words[3])
            for net in words[1:3]:
                capacitance[net] = capacitance.get(net, 0.0) + farads
        elif head.startswith("x"):
            instances.append((words[0], words[-1], words[1:-1]))
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    raise NetlistError(f"{path}: subcircuit {name} has no .ends")


def joined_ports(hierarchy, top, leaves):
    """For each net of the top schematic, the (leaf, port) pairs that it joins."""
    _, instances, _ = read_subckt(hierarchy, top)
    joins = {}
    for instance, cell, nets in instances:
        if cell not in leaves:
            continue
        ports = leaves[cell][0]
        if len(ports) != len(nets):
            raise NetlistError(f"{instance} has {len(nets)} nets, {cell} has {len(ports)} ports")
        for net, port in zip(nets, ports):
            joins.setdefault(net, []).append((cell, port))
    return joins


def split(macro_caps, leaves, joins, nets, where):
    """For each net: the macro's capacitance, the leaves' own on the ports it joins, and the difference, in fF."""
    rows = {}
    for net in nets:
        if net not in macro_caps:
            raise NetlistError(f"{where}: net {net} carries no capacitance")
        if net not in joins:
            raise NetlistError(f"net {net} joins no drawn leaf")
        total = macro_caps[net] * 1e15
        own = 0.0
        for cell, port in joins[net]:
            caps = leaves[cell][2]
            if port not in caps:
                raise NetlistError(f"{cell}: port {port} carries no capacitance")
            own += caps[port] * 1e15
        rows[net] = (total, own, total - own)
    return rows


def shares(macro, hierarchy, leaf_dir, top="didt_core"):
    """Budget rows from the macro's extracted netlist and one extracted netlist a leaf."""
    _, _, macro_caps = read_subckt(macro, top)
    leaves = {cell: read_subckt(Path(leaf_dir) / f"{cell}.spice", cell) for cell in LEAVES}
    rows = split(macro_caps, leaves, joined_ports(hierarchy, top, leaves), BUDGETS, macro)
    return [(net, *rows[net], budget) for net, budget in BUDGETS.items()]


def dac_loads(macro, hierarchy, leaf_dir, top="didt_core"):
    """For each stage-1 output: the DAC's own capacitance on its port, the top-level share and their sum, in fF."""
    _, _, macro_caps = read_subckt(macro, top)
    leaves = {cell: read_subckt(Path(leaf_dir) / f"{cell}.spice", cell) for cell in LEAVES}
    rows = split(macro_caps, leaves, joined_ports(hierarchy, top, leaves), DAC_PORTS, macro)
    loads = []
    for net, port in DAC_PORTS.items():
        caps = leaves["didt_trim"][2]
        if port not in caps:
            raise NetlistError(f"didt_trim: port {port} carries no capacitance")
        own = caps[port] * 1e15
        loads.append((net, own, rows[net][2], own + rows[net][2], DAC_BUDGET))
    return loads


def shares_in(netlist, hierarchy, nets, top="didt_core"):
    """Top-level share in fF of each net, from one netlist that holds the macro and its leaves."""
    _, _, macro_caps = read_subckt(netlist, top)
    leaves = {cell: read_subckt(netlist, cell) for cell in LEAVES}
    rows = split(macro_caps, leaves, joined_ports(hierarchy, top, leaves), nets, netlist)
    return {net: row[2] for net, row in rows.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="top-level share of each budgeted net's capacitance")
    parser.add_argument("--macro", default=ROOT / "build" / "extracted" / "didt_core.spice")
    parser.add_argument("--leaves", default=ROOT / "build" / "extracted")
    parser.add_argument("--hierarchy", default=ROOT / "circuit" / "didt_core.spice")
    args = parser.parse_args(argv)
    try:
        rows = shares(args.macro, args.hierarchy, args.leaves)
        loads = dac_loads(args.macro, args.hierarchy, args.leaves)
    except NetlistError as error:
        print(f"wire_budget: {error}", file=sys.stderr)
        return 1
    print("| Net | Macro (fF) | Leaves' own (fF) | Top level (fF) | Budget (fF) | |")
    print("|---|---|---|---|---|---|")
    over = 0
    for net, total, own, top, budget in rows:
        state = "within" if top <= budget else "over"
        over += state == "over"
        print(f"| {net} | {total:.2f} | {own:.2f} | {top:.2f} | {budget} | {state} |")
    print()
    print("| Stage-1 output | DAC's own (fF) | Top level (fF) | DAC load (fF) | Budget (fF) | |")
    print("|---|---|---|---|---|---|")
    for net, own, top, load, budget in loads:
        state = "within" if load <= budget else "over"
        over += state == "over"
        print(f"| {net} | {own:.2f} | {top:.2f} | {load:.2f} | {budget} | {state} |")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
