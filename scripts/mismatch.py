#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sim_runs  # noqa: E402

CORNER = "tt"
SAMPLES = 100
PAGE = sim_runs.ROOT / "doc" / "mismatch.md"

# FIGURES
# (bench, figure, file the figure is printed in, what it is)
FIGURES = [
    ("sens", "mv_per_ma_ns", "run.log", "sensitivity on ramps of ±20 mA/ns"),
    ("linearity", "nl_pct_fs", "post.log", "nonlinearity over ±60 mA/ns"),
    ("function", "settle_mv", "run.log", "wake-up settling 1 us after enable"),
    ("function", "final_offset_mv", "run.log", "differential output before the ramps, signed"),
    ("trim", "trim_code", "command.log", "trim code found, signed"),
    ("trim", "residual_mv", "command.log", "output offset at the trim code found"),
]

# Bins of the trim search's distribution: codes in fives about zero, the residual in tenths of a millivolt.
CODE_BINS = [(-63, -58)] + [(5 * step - 2, 5 * step + 2) for step in range(-11, 12)] + [(58, 63)]
RESIDUAL_BINS = [(step / 10, (step + 1) / 10) for step in range(10)] + [(1.0, math.inf)]


def mean(values):
    if not values:
        raise ValueError("no values")
    return sum(values) / len(values)


def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} values, need at least 2 for a sigma")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def worst(values, low=None, high=None):
    """Index of the value nearest its limit, or of the largest magnitude when there is no limit."""
    if not values:
        raise ValueError("no values")
    if low is None and high is None:
        def badness(value):
            return abs(value)
    else:
        def badness(value):
            margins = []
            if low is not None:
                margins.append(value - low)
            if high is not None:
                margins.append(high - value)
            return -min(margins)
    return max(range(len(values)), key=lambda index: badness(values[index]))


def outside(values, low=None, high=None):
    return sum(1 for value in values if (low is not None and value < low) or (high is not None and value > high))


def row_for(config, bench, figure, corner):
    """The row that holds a figure's mismatch samples at a corner, else any row that holds it there."""
    rows = [row for row in config.get("spec", []) if row.get("figure") == f"{bench}.{figure}"
            and corner in row.get("corners", [corner])]
    sampled = [row for row in rows if row.get("samples")]
    for candidates in (sampled, rows):
        if candidates:
            return candidates[0]
    return None


def limit_text(row):
    if row is None:
        return "none, no row holds it"
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        bound = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        bound = f"at least {low:g}{unit}"
    else:
        bound = f"at most {high:g}{unit}"
    return f"{bound} ({row['name']})"


def sample_folders(folder, corner):
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = {}
    for path in folder.iterdir() if folder.is_dir() else []:
        match = pattern.match(path.name)
        if match:
            found[int(match.group(1))] = path
    return dict(sorted(found.items()))


def collect(spec, bench, figure, log, corner, expected):
    """Values by sample number, the nominal value, and the samples that gave none."""
    folders = sample_folders(spec / bench, corner)
    values, failed = {}, []
    for number in range(1, expected + 1):
        path = folders.get(number)
        try:
            if path is None:
                raise ValueError("no run folder")
            values[number] = sim_runs.read_figure((path / log).read_text(), figure)
        except (OSError, ValueError):
            failed.append(number)
    try:
        nominal = sim_runs.read_figure((spec / bench / corner / log).read_text(), figure)
    except (OSError, ValueError):
        nominal = None
    return values, nominal, failed


def number(value):
    return "n/a" if value is None else f"{value:.5g}"


def histogram(values, bins, closed):
    """Count of values in each bin, (low, high) with both ends in when closed, else low in and high out."""
    counts = []
    for low, high in bins:
        if closed:
            counts.append(sum(1 for value in values if low <= value <= high))
        else:
            counts.append(sum(1 for value in values if low <= value < high))
    if sum(counts) != len(values):
        raise ValueError(f"{len(values) - sum(counts)} values fall outside every bin")
    return counts


def trim_section(results):
    """Tables of the trim codes found and of the residual offsets, non-empty bins only."""
    found = {result["figure"]: list(result["values"].values()) for result in results if result["bench"] == "trim"}
    codes, residuals = found.get("trim_code", []), found.get("residual_mv", [])
    lines = ["", "## Trim search", "",
             f"Each sample is trimmed by the search of the trim bench at {CORNER}, and the tables give the spread of "
             "the code that it finds and of the output offset left at that code.", "",
             "| Code | Samples |", "|---|---|"]
    for (low, high), count in zip(CODE_BINS, histogram(codes, CODE_BINS, closed=True)):
        if count:
            lines.append(f"| {low} to {high} | {count} |")
    lines += ["", "| Residual (mV) | Samples |", "|---|---|"]
    for (low, high), count in zip(RESIDUAL_BINS, histogram(residuals, RESIDUAL_BINS, closed=False)):
        if count:
            label = f"{low:.1f} or more" if math.isinf(high) else f"{low:.1f} to {high:.1f}"
            lines.append(f"| {label} | {count} |")
    return lines


def page(results, command, out, note):
    lines = [
        "<!-- Generated by scripts/mismatch.py (make mismatch). Edits are lost at the next run. -->",
        "",
        "# Mismatch at the typical corner",
        "",
        f"We run {SAMPLES} fixed-seed mismatch samples of the sensitivity, linearity, function and trim benches at "
        f"{CORNER}.",
        "Sample N is simulated with ngspice's seed N and the kit's mismatch model sections.",
        f"The netlist is that of the sign-off runs ({note}).",
        "Sigma is the sample standard deviation.",
        "Worst is the sample nearest its limit, or the largest in magnitude where no row holds the figure.",
        "The nominal value is the same bench without mismatch.",
        "",
        "The samples come from this run:",
        "",
        "```",
        " ".join(command),
        "```",
        "",
        "| Figure | What | Limit (row) | Nominal | Mean | Sigma | Worst (sample) | Outside limit | Without value | Run folders |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        values = result["values"]
        numbers = list(values)
        samples = [values[key] for key in numbers]
        if len(samples) >= 2:
            index = worst(samples, result["low"], result["high"])
            stats = (number(mean(samples)), number(sigma(samples)),
                     f"{number(samples[index])} ({numbers[index]})")
        else:
            stats = ("n/a", "n/a", "n/a")
        lines.append(
            f"| {result['bench']}.{result['figure']} | {result['about']} | {result['limit']} | "
            f"{number(result['nominal'])} | {stats[0]} | {stats[1]} | {stats[2]} | "
            f"{outside(samples, result['low'], result['high'])} | {len(result['failed'])} | "
            f"{out}/spec/{result['bench']}/{CORNER}_sample_N |")
    lines += trim_section(results)
    failures = [result for result in results if result["failed"]]
    if failures:
        lines += ["", "Samples that gave no value:", ""]
        lines += [f"- {result['bench']}.{result['figure']}: {', '.join(map(str, result['failed']))}"
                  for result in failures]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/signoff/mismatch")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)

    benches = sorted({bench for bench, _, _, _ in FIGURES}, key=[figure[0] for figure in FIGURES].index)
    command = ["signoff", "sim", sim_runs.CONFIG, *benches, "--corner", CORNER, "--samples", str(SAMPLES),
               "--out", args.out, "-j", str(args.jobs)]
    config = sim_runs.load_config()
    try:
        if args.reuse:
            spec = sim_runs.ROOT / args.out / "spec"
        else:
            spec, command = sim_runs.simulate(benches, CORNER, args.out, args.jobs, samples=SAMPLES)
    except RuntimeError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        spec = sim_runs.ROOT / args.out / "spec"

    # SAMPLES
    results = []
    for bench, figure, log, about in FIGURES:
        row = row_for(config, bench, figure, CORNER)
        values, nominal, failed = collect(spec, bench, figure, log, CORNER, SAMPLES)
        results.append({
            "bench": bench, "figure": figure, "about": about, "limit": limit_text(row),
            "low": row.get("min") if row else None, "high": row.get("max") if row else None,
            "values": values, "nominal": nominal, "failed": failed,
        })

    PAGE.write_text(page(results, command, args.out, sim_runs.netlist_note(config)))
    print(f"wrote {PAGE}")

    status = 0
    for result in results:
        name = f"{result['bench']}.{result['figure']}"
        samples = list(result["values"].values())
        if result["nominal"] is None:
            print(f"mismatch: {name}: the run without mismatch gave no value", file=sys.stderr)
            status = 1
        if result["failed"]:
            print(f"mismatch: {name}: {len(result['failed'])} of {SAMPLES} samples gave no value", file=sys.stderr)
            status = 1
        if outside(samples, result["low"], result["high"]):
            print(f"mismatch: {name}: samples outside {result['limit']}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
