#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "didt_seq.sv"
BENCH = ROOT / "benches" / "didt_seq_tb.sv"
TOP = "didt_seq_tb"
FIGURES = ("failures", "unknown_outputs")
KIT_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")

# Each finding of the bench is one line starting with its tag, so the
# summary can be checked against them.
TAGS = {"failures": "FAIL ", "unknown_outputs": "UNKNOWN "}

SUMMARY = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def judge(returncode, output):
    """Figures of one vvp run, or BenchError when the run can't be trusted."""
    if returncode < 0:
        raise BenchError(f"vvp was killed by signal {-returncode}")
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")

    found = {}
    for line in output.splitlines():
        match = SUMMARY.match(line)
        if not match or match[1] not in FIGURES:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise BenchError(f"{name} was printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"garbled summary line {line.strip()!r}")
        found[name] = int(value)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench printed no summary for {', '.join(missing)}")

    for name, tag in TAGS.items():
        listed = sum(line.startswith(tag) for line in output.splitlines())
        if listed != found[name]:
            raise BenchError(f"the bench reported {name} as {found[name]} but listed {listed}")
    return found


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def kit_models():
    """The kit's Verilog models of its standard cells, for the clock gate that the sequencer instantiates."""
    folder = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"missing kit cell model {path}")
    return [str(path) for path in paths]


def simulate(rtl, out_dir):
    """Compile and run the bench, returning vvp's exit code and output."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    models = kit_models()
    out_dir.mkdir(parents=True, exist_ok=True)
    compiled = out_dir / f"{TOP}.vvp"
    compiled.unlink(missing_ok=True)

    # COMPILE
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-s", TOP, "-o", str(compiled), *models, str(rtl), str(BENCH)],
                           capture_output=True, text=True)
    (out_dir / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not compiled.exists():
        first = (build.stderr or build.stdout).strip().splitlines()[:1]
        raise BenchError(f"iverilog failed with {build.returncode}: {first[0] if first else 'no message'}")

    # RUN
    run = subprocess.run([vvp, "-n", str(compiled)], capture_output=True, text=True, cwd=out_dir)
    output = run.stdout + run.stderr
    (out_dir / "sim.log").write_text(output)
    return run.returncode, output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus bench of the sequencer")
    parser.add_argument("--rtl", type=Path, default=RTL, help="sequencer source to simulate")
    args = parser.parse_args(argv)
    out_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_sim")

    try:
        returncode, output = simulate(args.rtl, out_dir)

        # Bench lines go to stderr with a prefix, so none of them can be
        # read as a figure.
        for line in output.splitlines():
            match = SUMMARY.match(line)
            if not match or match[1] not in FIGURES:
                print(f"vvp: {line}", file=sys.stderr)

        figures = judge(returncode, output)
    except BenchError as error:
        print(f"error: seq_sim: {error}; see {out_dir}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
