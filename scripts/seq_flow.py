#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "didt_seq"
CORNERS = ("slow", "fast")
THREADS = 2
CLOCK_GATE = "sg13g2_and2_1"


class FlowError(Exception):
    pass


def read_corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners of 6_corner_slack.rpt."""
    found = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and words[0] == "corner":
            corner = words[1]
            if corner in found:
                raise FlowError(f"corner {corner} appears twice in the slack report")
            found[corner] = {}
            continue
        if len(words) != 2 or words[0] not in ("setup", "hold") or corner is None:
            raise FlowError(f"unreadable line {number} of the slack report: {line.strip()!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise FlowError(f"unreadable slack on line {number}: {line.strip()!r}") from None
        if value != value:
            raise FlowError(f"slack on line {number} is not a number")
        if words[0] in found[corner]:
            raise FlowError(f"{words[0]} slack appears twice at corner {corner}")
        found[corner][words[0]] = value

    for corner in corners:
        for check in ("setup", "hold"):
            if check not in found.get(corner, {}):
                raise FlowError(f"the slack report has no {check} slack at corner {corner}")
    setup = min(found[corner]["setup"] for corner in corners)
    hold = min(found[corner]["hold"] for corner in corners)
    return setup, hold, found


def count_route_violations(drc_report, route_metrics):
    """Violations left by the detailed router, from its DRC report and its metrics, which must agree."""
    listed = sum(line.startswith("violation type") for line in drc_report.splitlines())
    try:
        metrics = json.loads(route_metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}") from None

    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"the route metrics have no count {key}")
        counts[key] = value

    if listed != counts["detailedroute__route__drc_errors"]:
        raise FlowError(f"the DRC report lists {listed} violations but the metrics count "
                        f"{counts['detailedroute__route__drc_errors']}")
    return counts["detailedroute__route__drc_errors"] + counts["detailedroute__antenna__violating__nets"]


def read_instances(netlist):
    """Cell, name and pin connections of every instance in a flat Verilog netlist."""
    instances = []
    for kind, name, pins in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", netlist, flags=re.M | re.S):
        instances.append((kind, name, dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", pins))))
    return instances


def check_clock_gate(netlist, clock="clk", enable="run"):
    """Name of the one AND clock gate in a routed netlist, between the clock port and the flops' clock tree."""
    instances = read_instances(netlist)
    gates = [(name, pins) for kind, name, pins in instances if kind == CLOCK_GATE]
    if len(gates) != 1:
        raise FlowError(f"the routed netlist holds {len(gates)} instances of {CLOCK_GATE}, not one")
    name, pins = gates[0]
    inputs = [pins.get("A"), pins.get("B")]
    if inputs.count(clock) != 1:
        raise FlowError(f"exactly one input of the clock gate {name} must be on the clock port {clock}")

    # Buffers that placement and CTS add are looked through, to the net that the RTL named.
    buffered = {pins.get("X"): pins.get("A") for kind, _, pins in instances if re.fullmatch(r"sg13g2_buf_\d+", kind)}

    def source(net):
        seen = set()
        while net in buffered and net not in seen:
            seen.add(net)
            net = buffered[net]
        return net

    other = inputs[1 - inputs.index(clock)]
    if source(other) != enable:
        raise FlowError(f"the other input of the clock gate {name} is on {other}, not on the net {enable}")

    gated = pins.get("X")
    if not gated:
        raise FlowError(f"output X of the clock gate {name} is open")
    flops = [(flop, pins.get("CLK")) for kind, flop, pins in instances if "CLK" in pins]
    if not flops:
        raise FlowError("the routed netlist holds no flop")
    for flop, net in flops:
        if source(net) != gated:
            raise FlowError(f"the clock of {flop} does not come from the clock gate {name}")
    return name


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def run_flow(flow_home, out_dir):
    """Run the stock flow from synthesis to the final report into out_dir."""
    make = tool("make")
    for name in ("yosys", "openroad", "klayout"):
        tool(name)
    if not (flow_home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"no platform {PLATFORM} under {flow_home}")

    # A run left by hand would let make skip steps, so every run starts empty.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out_dir / folder, ignore_errors=True)
    out_dir.mkdir(parents=True, exist_ok=True)

    command = [make, "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out_dir}",
               f"NUM_CORES={THREADS}", "FLOW_VARIANT=base", "finish"]
    log = out_dir / "flow.log"
    with log.open("w") as stream:
        run = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise FlowError(f"the flow failed with {run.returncode}; see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenROAD flow of the sequencer")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    out_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")

    try:
        if not args.reports_only:
            run_flow(flow_home, out_dir)
        reports = out_dir / "reports" / PLATFORM / DESIGN / "base"
        logs = out_dir / "logs" / PLATFORM / DESIGN / "base"
        setup, hold, corners = read_corner_slack(read_file(reports / "6_corner_slack.rpt"))
        violations = count_route_violations(read_file(reports / "5_route_drc.rpt"),
                                            read_file(logs / "5_2_route.json"))
        results = out_dir / "results" / PLATFORM / DESIGN / "base"
        if not (results / "6_final.gds").is_file():
            raise FlowError("the flow wrote no final GDS")
        check_clock_gate(read_file(results / "6_final.v"))
    except FlowError as error:
        print(f"error: seq_flow: {error}", file=sys.stderr)
        return 1

    for corner, slack in corners.items():
        print(f"seq_flow: {corner}: setup {slack['setup']:.4f} ns, hold {slack['hold']:.4f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
