#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import didt_model  # noqa: E402
import wire_budget  # noqa: E402
from didt_model import Follower, Model, ModelError, Stage  # noqa: E402

COIL = ROOT / "benches" / "coil.spice"
CORE = ROOT / "circuit" / "didt_core.spice"
CHAIN_NETS = ("coilp", "coiln", "s1p", "s1n", "s2p", "s2n", "outp", "outn", "nbias", "vcm")
SENS_DECK = ROOT / "benches" / "sens.sp"
BLOCK_AC = ROOT / "model" / "block_ac.sp"
BLOCK_OFFSET = ROOT / "model" / "block_offset.sp"
BLOCK_TRIM = ROOT / "model" / "block_trim.sp"

NOISE_TEMP = 105
OFFSET_SEEDS = range(1, 9)
REBUILD_SEED = 1
WORKERS = 2

# Wire loads of the core that the leaf chain takes over, by net.

# Instance of each leaf in model/leaf_chain.spice
INSTANCES = {"bias": "xbias", "stage1": "xs1", "stage2": "xs2", "follower": "xf", "trim": "xt"}
TRIM_UNITS = 63

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open|^Undefined parameter|"
                   r"^Too (few|many) parameters|no such vector|can't find|Unknown model type", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+\S+|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)|^\w+ *= +failed\s*$",
                            re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# NGSPICE OUTPUT
def check_log(text, what):
    """Raise BenchError on any line of an ngspice log that makes its results worthless."""
    for pattern, kind in ((ERROR, "error"), (FAILED_MEASURE, "failed measure")):
        found = pattern.search(text)
        if found:
            line = next(line for line in text.splitlines() if pattern.search(line))
            raise BenchError(f"{what}: ngspice {kind}: {line.strip()[:160]}")


def read_values(text, names, what):
    """{name: value} of lines 'name = number' that ngspice printed, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise BenchError(f"{what}: {name} was printed twice")
        if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
            raise BenchError(f"{what}: garbled value {line.strip()!r}")
        found[name] = float(match[2])
    missing = sorted(set(names) - set(found))
    if missing:
        raise BenchError(f"{what}: no value for {', '.join(missing[:4])}" + " and more" * (len(missing) > 4))
    return found


def read_table(path, vectors, complex_values):
    """Columns of an ngspice wrdata file: the scale and one array for each vector."""
    width = 3 if complex_values else 2
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if len(rows) < 10:
        raise BenchError(f"{path}: {len(rows)} rows")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise BenchError(f"{path}: unreadable number") from None
    if table.ndim != 2 or table.shape[1] != width * vectors:
        raise BenchError(f"{path}: {table.shape[1] if table.ndim == 2 else 0} columns, not {width * vectors}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0) or any(np.any(table[:, width * k] != scale) for k in range(vectors)):
        raise BenchError(f"{path}: the frequencies do not rise or do not agree between columns")
    if complex_values:
        return scale, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]
    return scale, [table[:, 2 * k + 1] for k in range(vectors)]


# NETLIST
def read_subcircuits(text):
    """{name: [(instance, nodes, model, {parameter: word})]} of the .subckt blocks of a netlist."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            plain = [word.lower() for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current.append((keyword, plain[:-1], plain[-1], parameters))
    return found


def devices(subcircuit, model, gate=None, channel=None, terminals=None):
    """Instances of a kit device: a MOS by its gate and the two nets of its channel, either way round, or a
    resistor by its two terminals."""
    chosen = []
    for instance, nodes, kind, _ in subcircuit:
        if kind != model:
            continue
        if terminals is not None and len(nodes) >= 2 and {nodes[0], nodes[1]} == set(terminals):
            chosen.append(instance)
        elif gate is not None and len(nodes) == 4 and nodes[1] == gate and {nodes[0], nodes[2]} == set(channel):
            chosen.append(instance)
    return chosen


def probes(netlist):
    """{group: [(vector, parameter)]} of the operating-point values that the model needs, found by the nets
    of each device in the leaves of the netlist."""
    circuits = read_subcircuits(netlist)
    missing = [f"didt_{leaf}" for leaf in INSTANCES if f"didt_{leaf}" not in circuits]
    if missing:
        raise BenchError(f"the netlist defines no {', '.join(missing)}")

    def mos(leaf, gate, channel):
        return devices(circuits[f"didt_{leaf}"], "sg13_lv_nmos", gate=gate, channel=channel), "mos"

    def rppd(leaf, terminals):
        return devices(circuits[f"didt_{leaf}"], "rppd", terminals=terminals), "rppd"

    groups = {}
    for stage in ("stage1", "stage2"):
        groups[f"{stage}.pair_p"] = mos(stage, "inp", ("outn", "src_p"))
        groups[f"{stage}.pair_n"] = mos(stage, "inn", ("outp", "src_n"))
        groups[f"{stage}.load_p"] = rppd(stage, ("vdd", "outp"))
        groups[f"{stage}.load_n"] = rppd(stage, ("vdd", "outn"))
        groups[f"{stage}.degeneration"] = rppd(stage, ("src_p", "src_n"))
        groups[f"{stage}.tail_p"] = mos(stage, "nbias", ("tail_p", "vss"))
        groups[f"{stage}.tail_n"] = mos(stage, "nbias", ("tail_n", "vss"))
        groups[f"{stage}.switch_p"] = mos(stage, "en", ("src_p", "tail_p"))
        groups[f"{stage}.switch_n"] = mos(stage, "en", ("src_n", "tail_n"))
    groups["follower.pair_p"] = mos("follower", "inp", ("drain_p", "outp"))
    groups["follower.pair_n"] = mos("follower", "inn", ("drain_n", "outn"))
    groups["follower.load_p"] = mos("follower", "nbias", ("outp", "vss"))
    groups["follower.load_n"] = mos("follower", "nbias", ("outn", "vss"))
    groups["bias.unit"] = mos("bias", "nbias", ("nbias", "vss"))
    units = [mos("trim", "nbias", (f"unit{bit}", "vss"))[0] for bit in range(6)]
    groups["trim.units"] = [instance for bit in units for instance in bit], "mos"
    if len(groups["trim.units"][0]) != TRIM_UNITS:
        raise BenchError(f"the DAC has {len(groups['trim.units'][0])} unit devices, not {TRIM_UNITS}")

    empty = [group for group, (found, _) in groups.items() if not found]
    if empty:
        raise BenchError(f"no devices found for {', '.join(empty)} in the netlist")
    table = {}
    for group, (found, kind) in groups.items():
        path = INSTANCES[group.split(".")[0]]
        if kind == "mos":
            table[group] = [(f"@n.{path}.{instance}.nsg13_lv_nmos[{name}]", name) for instance in found
                            for name in ("gm", "gmb", "gds", "ids")]
        else:
            table[group] = [(f"@n.{path}.{instance}.nr1[r_dc]", "r_dc") for instance in found]
    return table


def probe_lines(table):
    return [f"print {vector}" for entries in table.values() for vector, _ in entries]


def sum_probes(table, values):
    """{group: {parameter: total}}: conductances and currents add over fingers, resistors in parallel."""
    totals = {}
    for group, entries in table.items():
        sums = {}
        for vector, name in entries:
            value = values[vector.lower()]
            if name == "r_dc":
                if value <= 0:
                    raise BenchError(f"{vector} is {value}")
                sums["g"] = sums.get("g", 0.0) + 1 / value
            else:
                sums[name] = sums.get(name, 0.0) + value
        if "g" in sums:
            sums = {"r": 1 / sums["g"]}
        totals[group] = sums
    return totals


# DECKS
def wire_loads(netlist):
    """The top level's own capacitance on each net of the leaf chain, from the drawn macro's extraction, as lines.
    Coupling between two chain nets is taken to ground."""
    try:
        shares = wire_budget.shares_in(netlist, CORE, CHAIN_NETS)
    except wire_budget.NetlistError as error:
        raise BenchError(f"top-level wiring: {error}") from None
    lines = []
    for net, value in shares.items():
        if value < 0:
            raise BenchError(f"top-level wiring: {net} holds {value:.3g} fF less than its leaves")
        lines.append(f"XWIRE_{net} {net} 0 cparasitic c={value:.4g}f")
    return lines


def header_variant(header, temp=None, seed=None):
    """The header at another temperature, or with the kit's mismatch sections and a seed."""
    if temp is not None:
        header, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", header)
        if count != 1:
            raise BenchError("the header has no single .temp line")
    if seed is not None:
        section = r"(?m)^(\.lib[ \t]+\S*/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib[ \t]+\w+?)(?:_mismatch)?[ \t]*$"
        header, count = re.subn(section, r"\1_mismatch", header)
        if count != 5:
            raise BenchError(f"the header has {count} of the 5 kit sections that have mismatch")
        header, count = re.subn(r"(?m)^(\.option\s+.*\bseed=)\d+", rf"\g<1>{seed}", header)
        if count != 1:
            raise BenchError("the header sets no seed")
    return header


def expand(path, leaves, parents=()):
    """A deck's lines with $ROOT filled in and the project's includes read in, less files that define only leaves
    (the netlist holds those)."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        other = Path(match[1])
        if not other.is_absolute():
            other = path.parent / other
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", other.read_text())}
        if defined and defined <= leaves:
            continue
        if other in parents:
            raise BenchError(f"{other} includes itself")
        lines += expand(other, leaves, (*parents, path))
    return lines


def write_deck(folder, template, header, netlist, extra=(), probes_at="* DEVICE PROBES", probe_text=()):
    """The template with the header and the netlist included after its title, and the project's files read in."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    leaves = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
    title, *body = expand(template, leaves)
    if probe_text:
        if probes_at not in body:
            raise BenchError(f"{template} has no line {probes_at!r}")
        where = body.index(probes_at)
        body[where:where + 1] = list(probe_text)
    control = next((number for number, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    body[control:control] = list(extra)
    deck = folder / "run.sp"
    deck.write_text("\n".join([title, f".include {folder / 'header.spice'}", f".include {netlist}", *body]) + "\n")
    return deck


def command_inputs():
    """Run folder, header text, netlist path and temperature that signoff gives a command bench."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_TEMP"]))


def simulate(deck):
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {done.returncode}")
    check_log(text, str(log))
    return text


# BLOCK FIGURES
def crossing(frequency, ratio, reference=10e6):
    """Gain at the reference frequency and the first frequency above it where the ratio is 3 dB down."""
    magnitude = np.abs(ratio)
    level = np.interp(math.log(reference), np.log(frequency), magnitude)
    above = frequency > reference
    low = np.nonzero(above & (magnitude < level / math.sqrt(2)))[0]
    if not low.size:
        raise BenchError("a block response does not fall by 3 dB within the sweep")
    k = low[0]
    before, after = math.log(magnitude[k - 1]), math.log(magnitude[k])
    fraction = (math.log(level / math.sqrt(2)) - before) / (after - before)
    return level, math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1]))


def block_model(folder, table):
    """The model's parameters from one run of block_ac.sp, and the block figures beside them."""
    text = (folder / "run.log").read_text(errors="replace")
    names = {vector.lower() for entries in table.values() for vector, _ in entries}
    values = read_values(text, names | {"offset_s1", "offset_s2", "offset_out"}, str(folder / "run.log"))
    totals = sum_probes(table, values)

    frequency, (vin, v1, v2, vout, iline, icoil) = read_table(folder / "chain_ac.txt", 6, True)
    gain1, band1 = crossing(frequency, v1 / vin)
    gain2, band2 = crossing(frequency, v2 / v1)
    gainf, bandf = crossing(frequency, vout / v2)
    at = int(np.argmin(np.abs(frequency - 10e6)))
    admittance = -icoil[at] / vin[at]
    input_resistance = 1 / admittance.real
    input_capacitance = admittance.imag / (2 * math.pi * frequency[at])
    coil = didt_model.read_coil(COIL)
    loading = abs(vin[at] / (2j * math.pi * frequency[at] * coil.mutual * iline[at]))

    noise_frequency, (output_noise, line_noise) = read_table(folder / "chain_noise.txt", 2, False)

    def side(group, name):
        return (totals[f"{group}_p"][name] + totals[f"{group}_n"][name]) / 2

    def stage(name, band):
        tails = []
        for end in "pn":
            switch = totals[f"{name}.switch_{end}"]
            tails.append(didt_model.tail_resistance(totals[f"{name}.tail_{end}"]["gds"], switch["gm"], switch["gmb"],
                                                    switch["gds"]))
        return Stage(gm=side(f"{name}.pair", "gm"), gmb=side(f"{name}.pair", "gmb"), gds=side(f"{name}.pair", "gds"),
                     load=side(f"{name}.load", "r"), degeneration=totals[f"{name}.degeneration"]["r"],
                     tail=sum(tails) / 2, bandwidth=band)

    follower = Follower(gm=side("follower.pair", "gm"), gmb=side("follower.pair", "gmb"),
                        gds=side("follower.pair", "gds"), load_gds=side("follower.load", "gds"), bandwidth=bandf)
    model = Model(coil, input_resistance, input_capacitance, stage("stage1", band1),
                  stage("stage2", band2), follower)
    unit = reference_current(totals, folder)
    block = {"gains": (gain1, gain2, gainf), "loading": loading, "unit": unit, "levels": values,
             "noise": (noise_frequency, line_noise, output_noise),
             "currents": (side("stage1.pair", "ids"), side("stage2.pair", "ids"), side("follower.pair", "ids"))}
    return model, block


def reference_current(totals, where):
    """Current of the reference's unit diode. A run whose operating point found the beta multiplier's zero-current
    state is refused, because its stages carry no bias."""
    unit = totals["bias.unit"]["ids"]
    if not unit > 1e-6:
        raise BenchError(f"{where}: the reference's unit carries {unit * 1e6:.3g} uA, so it has not started")
    return unit


def trim_unit(text, table, where):
    """Mean current of the DAC's unit devices at full code, once the reference is seen to have started."""
    groups = {group: table[group] for group in ("bias.unit", "trim.units")}
    values = read_values(text, {vector.lower() for entries in groups.values() for vector, _ in entries}, where)
    totals = sum_probes(groups, values)
    reference_current(totals, where)
    unit = totals["trim.units"]["ids"] / TRIM_UNITS
    if not unit > 0:
        raise BenchError(f"{where}: the DAC's units carry {unit * 1e6:.3g} uA at full code")
    return unit


def offset_sample(text, table, nominal, gains, where):
    """Input-referred offsets of one mismatch sample, once its reference is seen to have started."""
    names = {"offset_s1", "offset_s2", "offset_out"} | {vector.lower() for vector, _ in table["bias.unit"]}
    values = read_values(text, names, where)
    reference_current(sum_probes({"bias.unit": table["bias.unit"]}, values), where)
    return stage_offsets(values, nominal, gains)


def stage_offsets(levels, nominal, gains):
    """Input-referred offset of each stage in one sample, from its shift against the nominal run."""
    shift = [levels[name] - nominal[name] for name in ("offset_s1", "offset_s2", "offset_out")]
    gain1, gain2, gainf = gains
    return shift[0] / gain1, shift[1] / gain2 - shift[0], shift[2] / gainf - shift[1]


def write_decks(folder, header, netlist, temp):
    table = probes(netlist.read_text())
    wires = wire_loads(netlist)
    lines = probe_lines(table)
    decks = {"block": write_deck(folder / "block", BLOCK_AC, header, netlist, wires, probe_text=lines)}
    if temp != NOISE_TEMP:
        decks["block_hot"] = write_deck(folder / "block_hot", BLOCK_AC, header_variant(header, temp=NOISE_TEMP),
                                        netlist, wires, probe_text=lines)
    unit_lines = probe_lines({"bias.unit": table["bias.unit"]})
    for seed in OFFSET_SEEDS:
        decks[f"offset_{seed}"] = write_deck(folder / f"offset_{seed}", BLOCK_OFFSET, header_variant(header, seed=seed),
                                             netlist, wires, probe_text=unit_lines)
    trim_lines = probe_lines({group: table[group] for group in ("bias.unit", "trim.units")})
    decks["trim"] = write_deck(folder / "trim", BLOCK_TRIM, header, netlist, wires, probe_text=trim_lines)
    decks["macro"] = write_deck(folder / "macro", SENS_DECK, header, netlist)
    return table, decks


def figures(folder, table, logs):
    """Every figure that the bench prints, by name."""
    model, block = block_model(folder / "block", table)
    hot, hot_block = block_model(folder / "block_hot", table) if "block_hot" in logs else (model, block)
    transistors = read_values(logs["macro"], {"mv_per_ma_ns"}, "macro sens deck")["mv_per_ma_ns"]
    predicted = model.sensitivity * 1e9

    # OFFSET
    samples = [offset_sample(logs[f"offset_{seed}"], table, block["levels"], block["gains"], f"offset sample {seed}")
               for seed in OFFSET_SEEDS]
    sigmas = [math.sqrt(sum(sample[k] ** 2 for sample in samples) / len(samples)) for k in range(3)]
    offset_sigma = model.output_offset_sigma(*sigmas)
    offset_level = block["levels"]["offset_out"]

    # OFFSET TRIM
    unit_current = trim_unit(logs["trim"], table, "trim deck")
    trim_step = model.trim_step(unit_current)

    # NOISE AT 105 C AND REBUILT CURRENT
    noise_frequency, line_noise, _ = hot_block["noise"]
    noise_density = hot.output_noise_density(noise_frequency, line_noise)
    time, line, rebuilt = didt_model.rebuilt_current(model, noise_frequency, noise_density, offset_sigma,
                                                     offset_level, REBUILD_SEED)
    trimmed = didt_model.rebuilt_current(model, noise_frequency, noise_density, 0.0, trim_step / 2, REBUILD_SEED)
    didt_model.save(folder / "model.json", model, noise_frequency, noise_density, offset_sigma, offset_level)
    input_noise = np.interp(math.log(100e6), np.log(noise_frequency), line_noise) * 2 * math.pi * 100e6 \
        * model.coil.mutual

    return {
        "sens_mv_per_ma_ns": predicted,
        "sens_error_pct": didt_model.sensitivity_error_pct(predicted, transistors),
        "rebuild_rms_ma": didt_model.rebuild_error(time, line, rebuilt, didt_model.step_pattern()[2]) * 1e3,
        "rebuild_trimmed_rms_ma": didt_model.rebuild_error(*trimmed, didt_model.step_pattern()[2]) * 1e3,
        "transistor_mv_per_ma_ns": transistors,
        "mutual_nh": model.coil.mutual * 1e9,
        "coil_loading": model.input_resistance / (model.input_resistance + model.coil.r2),
        "coil_block_loading": block["loading"],
        "input_kohm": model.input_resistance / 1e3,
        "input_ff": model.input_capacitance * 1e15,
        "stage1_gain": model.stage1.gain,
        "stage2_gain": model.stage2.gain,
        "follower_gain": model.follower.gain,
        "stage1_block_gain": block["gains"][0],
        "stage2_block_gain": block["gains"][1],
        "follower_block_gain": block["gains"][2],
        "stage1_gm_ms": model.stage1.gm * 1e3,
        "stage2_gm_ms": model.stage2.gm * 1e3,
        "follower_gm_ms": model.follower.gm * 1e3,
        "stage1_load_ohm": model.stage1.load,
        "stage2_load_ohm": model.stage2.load,
        "stage1_degeneration_ohm": model.stage1.degeneration,
        "stage2_degeneration_ohm": model.stage2.degeneration,
        "stage1_tail_kohm": model.stage1.tail / 1e3,
        "stage2_tail_kohm": model.stage2.tail / 1e3,
        "stage1_ua": block["currents"][0] * 1e6,
        "stage2_ua": block["currents"][1] * 1e6,
        "follower_ua": block["currents"][2] * 1e6,
        "unit_ua": block["unit"] * 1e6,
        "stage1_bw_mhz": model.stage1.bandwidth / 1e6,
        "stage2_bw_mhz": model.stage2.bandwidth / 1e6,
        "follower_bw_mhz": model.follower.bandwidth / 1e6,
        "stage1_node_ff": model.stage1.node_capacitance * 1e15,
        "stage2_node_ff": model.stage2.node_capacitance * 1e15,
        "follower_node_ff": model.follower.node_capacitance * 1e15,
        "bw_mhz": model.bandwidth() / 1e6,
        "offset_mv": offset_level * 1e3,
        "offset_sigma_mv": offset_sigma * 1e3,
        "stage1_offset_sigma_mv": sigmas[0] * 1e3,
        "stage2_offset_sigma_mv": sigmas[1] * 1e3,
        "follower_offset_sigma_mv": sigmas[2] * 1e3,
        "trim_unit_ua": unit_current * 1e6,
        "trim_step_mv": trim_step * 1e3,
        "trim_range_mv": model.trim_range(unit_current) * 1e3,
        "trim_residual_mv": trim_step / 2 * 1e3,
        "stage1_output_ohm": model.stage1.output_resistance,
        "input_noise_nv": input_noise * 1e9,
        "noise_mv_rms": hot.output_noise_rms(noise_frequency, line_noise) * 1e3,
    }


def main():
    try:
        folder, header, netlist, temp = command_inputs()
    except (KeyError, ValueError, OSError) as error:
        print(f"error: model_bench: needs the SIGNOFF_ variables of a command bench ({error})", file=sys.stderr)
        return 2

    try:
        table, decks = write_decks(folder, header, netlist, temp)

        # The whole macro's transient is the longest run, so it starts first.
        order = ["macro", *[name for name in decks if name != "macro"]]
        with ThreadPoolExecutor(WORKERS) as pool:
            logs = dict(zip(order, pool.map(lambda name: simulate(decks[name]), order)))

        found = figures(folder, table, logs)
        bad = [name for name, value in found.items() if not math.isfinite(value)]
        if bad:
            raise BenchError(f"{', '.join(bad)} not finite")
    except (BenchError, ModelError, OSError, ArithmeticError, ValueError, KeyError) as error:
        print(f"error: model_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
