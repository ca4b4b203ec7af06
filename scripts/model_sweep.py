#!/usr/bin/env python3
import argparse
import datetime
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/didt.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
PAGE = ROOT / "doc" / "model.md"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# MODEL AGAINST TRANSISTORS
# (label, model figure, transistor figure, where the transistor figure comes from)
COMPARED = [
    ("Stage-1 gain at 10 MHz", "stage1_gain", "stage1_block_gain", "AC of the leaf chain in the model bench"),
    ("Stage-2 gain at 10 MHz", "stage2_gain", "stage2_block_gain", "AC of the leaf chain in the model bench"),
    ("Follower gain at 10 MHz", "follower_gain", "follower_block_gain", "AC of the leaf chain in the model bench"),
    ("Coil loading at 10 MHz", "coil_loading", "coil_block_loading", "AC of the leaf chain in the model bench"),
    ("Bandwidth (MHz)", "bw_mhz", "ac.bw_mhz", "ac bench, whole macro"),
    ("Output offset sigma (mV)", "offset_sigma_mv", "sens.offset_sigma_mv",
     "sens bench, (vd_up + vd_down) / 2 of its 10 mismatch samples"),
    ("Output noise 1 to 300 MHz at 105 C (mV rms)", "noise_mv_rms", "noise.vn_mv_rms", "noise bench, whole macro"),
    ("Sensitivity (mV/(mA/ns))", "sens_mv_per_ma_ns", "transistor_mv_per_ma_ns",
     "sens deck through didt_core in the model bench"),
    ("Trim range, code +63 less code -63 (mV)", "trim_range_mv", "trim.range_mv", "trim bench, whole macro"),
]

# MODEL PARAMETERS
PARAMETERS = [
    ("M (nH)", "mutual_nh"), ("R_in (kohm)", "input_kohm"), ("C_in (fF)", "input_ff"),
    ("Stage 1 gm a side (mS)", "stage1_gm_ms"), ("Stage 1 RL (ohm)", "stage1_load_ohm"),
    ("Stage 1 Rdeg (ohm)", "stage1_degeneration_ohm"), ("Stage 1 R_tail (kohm)", "stage1_tail_kohm"),
    ("Stage 1 current a side (uA)", "stage1_ua"), ("Stage 1 pole (MHz)", "stage1_bw_mhz"),
    ("Stage 2 gm a side (mS)", "stage2_gm_ms"), ("Stage 2 RL (ohm)", "stage2_load_ohm"),
    ("Stage 2 Rdeg (ohm)", "stage2_degeneration_ohm"), ("Stage 2 R_tail (kohm)", "stage2_tail_kohm"),
    ("Stage 2 current a side (uA)", "stage2_ua"), ("Stage 2 pole (MHz)", "stage2_bw_mhz"),
    ("Follower gm (mS)", "follower_gm_ms"), ("Follower current (uA)", "follower_ua"),
    ("Follower pole (MHz)", "follower_bw_mhz"), ("Reference unit current (uA)", "unit_ua"),
    ("Stage 1 offset sigma, input-referred (mV)", "stage1_offset_sigma_mv"),
    ("Stage 2 offset sigma, input-referred (mV)", "stage2_offset_sigma_mv"),
    ("Follower offset sigma, input-referred (mV)", "follower_offset_sigma_mv"),
    ("Input noise at 100 MHz, at the coil's open-circuit voltage (nV/rtHz)", "input_noise_nv"),
    ("Trim unit current at full code (uA)", "trim_unit_ua"),
    ("Stage 1 output node resistance (ohm)", "stage1_output_ohm"),
    ("Trim step at the output (mV a code)", "trim_step_mv"),
    ("Trim residual bound, half a step (mV)", "trim_residual_mv"),
    ("Rebuilt current, rms error after the steps (mA)", "rebuild_rms_ma"),
    ("Rebuilt current with the trimmed offset, rms error (mA)", "rebuild_trimmed_rms_ma"),
    ("Sensitivity error against the transistors (%)", "sens_error_pct"),
]


class RunError(Exception):
    pass


def printed(path, names=None):
    """{name: value} of the lines 'name = number' in a log, each once and finite."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        if names is not None and name not in names:
            continue
        if name in found:
            raise RunError(f"{path}: {name} printed twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise RunError(f"{path}: {name} = {value} is not a number")
        found[name] = float(value)
    if names is not None and set(names) - set(found):
        raise RunError(f"{path}: no value for {', '.join(sorted(set(names) - set(found)))}")
    return found


def simulate(benches, corner, out, jobs):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--out", str(out), "-j", str(jobs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:]
        raise RunError(f"{' '.join(command)} exited with {done.returncode}: {tail[0] if tail else 'no output'}")
    return " ".join(command)


def offset_sigma(folder, corner):
    """Sample sigma of the output offset over the sens bench's mismatch samples at this corner."""
    samples = sorted(folder.glob(f"{corner}_sample_*"))
    if len(samples) < 2:
        raise RunError(f"{folder}: {len(samples)} mismatch samples at {corner}")
    offsets = []
    for sample in samples:
        levels = printed(sample / "run.log", {"vd_up", "vd_down"})
        offsets.append((levels["vd_up"] + levels["vd_down"]) / 2)
    return statistics.stdev(offsets) * 1e3, len(offsets)


def corner_figures(corner, out, jobs):
    """(model figures, transistor figures, the commands run)."""
    model_out = out / f"model_{corner}"
    macro_out = out / f"macro_{corner}"
    commands = [simulate(["model"], corner, model_out, jobs),
                simulate(["ac", "noise", "sens", "trim"], corner, macro_out, jobs)]
    # A relative out folder is the project's, where signoff runs.
    model = printed(ROOT / model_out / "spec" / "model" / corner / "command.log")
    spec = ROOT / macro_out / "spec"
    sigma, count = offset_sigma(spec / "sens", corner)
    transistors = dict(model)
    transistors["ac.bw_mhz"] = printed(spec / "ac" / corner / "run.log", {"bw_mhz"})["bw_mhz"]
    transistors["noise.vn_mv_rms"] = printed(spec / "noise" / f"{corner}_temp_105" / "run.log",
                                             {"vn_mv_rms"})["vn_mv_rms"]
    transistors["trim.range_mv"] = printed(spec / "trim" / corner / "command.log", {"range_mv"})["range_mv"]
    transistors["sens.offset_sigma_mv"] = sigma
    transistors["sens.samples"] = count
    return model, transistors, commands


def write_page(results, started, out):
    lines = [
        "# Model against transistors",
        "",
        f"Generated by scripts/model_sweep.py (`make model-sweep`), started {started}. Do not edit by hand.",
        "",
        "The model (`model/didt_model.py`) takes its parameters at each corner from the block runs of the `model` "
        "bench, which solves the leaves wired by themselves (not through didt_core): the operating point of every "
        "finger, the AC response of each stage with its next stage as its load, the stage-1 input admittance, .noise "
        "at 105 C and eight fixed-seed DC mismatch samples. The gains are the model's equations on gm, gmb, gds and "
        "the rppd resistances, and the block columns are the same chain's AC ratios. The whole-macro figures come "
        "from the benches named in the last column, at the same corner. Every drawn cell is its extracted layout "
        "(capacitance only). The benches of the whole macro simulate the extraction of didt_core, and the block "
        "runs wire the extracted leaves with the top level's own capacitance on each net, read from that "
        "extraction.",
        "",
        "An offset sigma from eight or ten samples is known to about 25%, so the two offset columns agree only "
        "within that.",
        "",
        "| Figure | Corner | Model | Transistors | Difference | Transistor figure |",
        "|---|---|---|---|---|---|",
    ]
    failures = 0
    for corner, (model, transistors, _, error) in results.items():
        if error:
            failures += 1
            lines.append(f"| all | {corner} | | | | not run: {error} |")
            continue
        for label, name, other, source in COMPARED:
            ours, theirs = model[name], transistors[other]
            difference = 100 * (ours - theirs) / abs(theirs)
            if other == "sens.offset_sigma_mv":
                source = source.replace("10", str(int(transistors["sens.samples"])))
            lines.append(f"| {label} | {corner} | {ours:.4g} | {theirs:.4g} | {difference:+.1f}% | {source} |")
    lines += ["", "## Model parameters", "", "| Parameter | " + " | ".join(results) + " |",
              "|---|" + "---|" * len(results)]
    for label, name in PARAMETERS:
        cells = [f"{results[corner][0][name]:.4g}" if not results[corner][3] else "" for corner in results]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", "## Runs", "", f"Each run keeps its decks and logs under `{out}`.", ""]
    for corner, (_, _, commands, error) in results.items():
        lines += [f"- `{command}`" for command in commands]
    lines += ["", f"{failures} of {len(results)} corners did not run." if failures else "Every run finished.", ""]
    PAGE.write_text("\n".join(lines))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against transistors at three corners")
    parser.add_argument("--out", default="build/signoff/model_sweep", help="folder for the runs")
    parser.add_argument("-j", type=int, default=2, help="cores for each signoff sim")
    args = parser.parse_args(argv)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    out = Path(args.out)
    results = {}
    for corner in CORNERS:
        try:
            results[corner] = (*corner_figures(corner, out, args.j), "")
        except RunError as error:
            results[corner] = ({}, {}, [], str(error))
    failures = write_page(results, started, args.out)
    print(f"model_sweep: {failures} corners did not run; see {PAGE.relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
