"""Small-signal model of the di/dt monitor, and the current rebuilt from its output.

The model is a cascade of the coil and three stages. Every parameter is taken per corner from block runs
of the leaves (scripts/model_bench.py), and the coil from benches/coil.spice. Units are SI throughout.

Coil (the specification's paragraph on the technique; ngspice manual, coupled inductors):

    (1)  M = K * sqrt(L1 * L2)
    (2)  v_oc(s) = s * M * i_line(s)
    (3)  v_in / v_oc = Z_in / (Z_in + R2 + s * L2),   Z_in = R_in || 1 / (s * C_in)

    R_in and C_in are the differential input resistance and capacitance of stage 1 (Rb, its switches, the pair
    with Miller on Cgd), read at 10 MHz from the block run, where L2 carries the coil current into the stage.

Gain stages (di/dt monitor architecture, Signal budget; Razavi, Design of Analog CMOS Integrated Circuits,
chapter Single-Stage Amplifiers, common-source stage with source degeneration). Each side of a pair sees half
the degeneration resistor in parallel with its tail, a current source under its enable switch, and the pair's
body sits on vss:

    (4)  R_tail = r_t + r_sw + (gm_sw + gmb_sw) * r_sw * r_t,   r_t = 1 / gds_t, r_sw = 1 / gds_sw
    (5)  Rs = (Rdeg / 2) || R_tail
    (6)  A = gm * RL / (1 + (gm + gmb) * Rs + (RL + Rs) * gds)

    With gds = 0, eta = gmb / gm and no tail this is the plan's A = RL / ((1 + eta) * Rdeg / 2 + 1 / gm). gm, gmb
    and gds are the sums over the fingers of one side at the operating point. RL and Rdeg are the rppd devices'
    resistance at their operating point with their contacts (r_dc of the kit's r3_cmc model, which equals the
    small-signal resistance to 0.01% at the loads' bias; its r_ac leaves the contacts out). The tail's own gds
    is not small: at tt R_tail is about 20 kohm in stage 2 against 0.7 kohm of Rdeg / 2, worth 2% of gain.

Followers (same chapter, source follower with a current-source load):

    (7)  Af = gm / (gm + gmb + gds + gds_load)

Poles (di/dt monitor architecture, Bandwidth and input capacitance). Each stage is one pole at the -3 dB
frequency f_k of its own block response, read with its next stage as its load, so the node capacitance that the
pole implies is C_k = 1 / (2 * pi * f_k * R_k):

    (8)  H_k(s) = A_k / (1 + s / (2 * pi * f_k))
    (9)  H(s) = s * M * v_in/v_oc(s) * H_1(s) * H_2(s) * H_f(s)        (output volts per ampere of line current)
    (10) S = M * R_in / (R_in + R2) * A1 * A2 * Af                       (output volts per ampere per second)

Untrimmed offset. The offset comes from block runs with fixed-seed mismatch, not from the kit's mismatch
coefficients. The leaf chain is solved at DC eight times, with seeds 1 to 8 and the kit's mismatch sections, so
ngspice draws every finger of the extracted layout on its own. Each sample's shift of the stage outputs from the
nominal run is referred to each stage's input with the block gains, each stage's sigma is the rms over the
samples, and the output sigma is their sum in power through the gains of (6) and (7):

    (11) sigma_out^2 = Af^2 * (sigma_f^2 + A2^2 * (sigma_2^2 + A1^2 * sigma_1^2))

Noise. i_n(f) is the chain's input-referred noise in amperes of line current per root hertz, from .noise of
the block run at 105 C with the sparse solver (KLU gives wrong noise), so the output noise density and its rms
over a band are

    (12) e_out(f) = i_n(f) * |H(j * 2 * pi * f)|,   v_n^2 = integral of e_out^2 df

Offset trim (di/dt monitor architecture, Offset trim). The DAC sinks n units of current I_u from one stage-1
output, chosen by the sign. Each side of stage 1 is a degenerated common-source stage, so its output node has
the load in parallel with the pair's drain resistance raised by the degeneration, and the differential step at
the output is

    (14) R_1 = RL || (r_o * (1 + (gm + gmb) * Rs) + Rs),   r_o = 1 / gds
    (15) dV = I_u * R_1 * A2 * Af                                         (output volts per code)

I_u is the mean unit current at full code, read at the unit devices of the DAC. Binary weights of unit devices
give 63 steps a side, and the search ends on the nearer of the two codes about zero, so

    (16) range = 2 * 63 * dV,   |residual| <= dV / 2

Rebuilt current (the specification's stretch row). The line carries six alternating 100 mA steps with 2 ns
edges every 500 ns. Its output through (9), plus noise drawn from (12) at 105 C and one draw of the offset of
(11), is integrated. The output is averaged over the 200 ns before each step k to give v_k, and the integral
restarts at the start t_a of that window from the line's level there, since the coil sees only changes:

    (13) i_rebuilt(t) = i_line(t_a) + (1 / S) * integral from t_a to t of (v - v_k) dt

The error is the rms of i_rebuilt - i_line over the 50 ns from the start of each step's edge, pooled over the
steps. Most of it is the chain's delay through the edges, not noise.
"""

import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# STEP PATTERN OF THE REBUILD
STEP_HEIGHT = 0.100
STEP_EDGE = 2e-9
STEP_PERIOD = 500e-9
STEP_COUNT = 6
LINE_BASE = 0.100
REFERENCE_WINDOW = 200e-9
ERROR_WINDOW = 50e-9
SAMPLE_TIME = 50e-12

# OFFSET TRIM
TRIM_CODES = 63


class ModelError(Exception):
    pass


def spice_number(word):
    """A SPICE value such as 52.3n, 1meg or 0.25."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise ModelError(f"unreadable SPICE number {word!r}")
    return float(match[1]) * SPICE_SCALE.get(match[2] or "", 1.0)


# COIL
@dataclass(frozen=True)
class Coil:
    l1: float
    l2: float
    r2: float
    coupling: float

    @property
    def mutual(self):
        return self.coupling * math.sqrt(self.l1 * self.l2)  # (1)


def read_coil(path):
    """L1, L2, R2 and K of the subcircuit didt_coil."""
    text = Path(path).read_text()
    body = re.search(r"(?ims)^\.subckt\s+didt_coil\b.*?$(.*?)^\.ends\b", text)
    if not body:
        raise ModelError(f"{path} holds no subcircuit didt_coil")
    values = {}
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        name = words[0].upper()
        if name in ("L1", "L2", "R2"):
            values[name] = spice_number(words[3])
        elif name.startswith("K"):
            values["K"] = spice_number(words[3])
    missing = [name for name in ("L1", "L2", "R2", "K") if name not in values]
    if missing:
        raise ModelError(f"didt_coil in {path} lacks {', '.join(missing)}")
    return Coil(values["L1"], values["L2"], values["R2"], values["K"])


# STAGES
def tail_resistance(tail_gds, switch_gm, switch_gmb, switch_gds):
    """Resistance into the enable switch of one side, with the tail source under it."""
    source, switch = 1 / tail_gds, 1 / switch_gds
    return source + switch + (switch_gm + switch_gmb) * switch * source  # (4)


@dataclass(frozen=True)
class Stage:
    gm: float
    gmb: float
    gds: float
    load: float
    degeneration: float
    tail: float
    bandwidth: float

    @property
    def source_resistance(self):
        half = self.degeneration / 2
        return half * self.tail / (half + self.tail)  # (5)

    @property
    def gain(self):
        source = self.source_resistance
        return self.gm * self.load / (1 + (self.gm + self.gmb) * source + (self.load + source) * self.gds)  # (6)

    @property
    def node_capacitance(self):
        return 1 / (2 * math.pi * self.bandwidth * self.load)

    @property
    def output_resistance(self):
        if self.gds == 0:
            return self.load
        source = self.source_resistance
        drain = (1 + (self.gm + self.gmb) * source) / self.gds + source
        return self.load * drain / (self.load + drain)  # (14)


@dataclass(frozen=True)
class Follower:
    gm: float
    gmb: float
    gds: float
    load_gds: float
    bandwidth: float

    @property
    def gain(self):
        return self.gm / (self.gm + self.gmb + self.gds + self.load_gds)  # (7)

    @property
    def node_capacitance(self):
        return (self.gm + self.gmb + self.gds + self.load_gds) / (2 * math.pi * self.bandwidth)


def pole(stage, s):
    return stage.gain / (1 + s / (2 * math.pi * stage.bandwidth))  # (8)


# WHOLE CHAIN
@dataclass(frozen=True)
class Model:
    coil: Coil
    input_resistance: float
    input_capacitance: float
    stage1: Stage
    stage2: Stage
    follower: Follower

    def coil_loading(self, s):
        z_in = 1 / (1 / self.input_resistance + s * self.input_capacitance)
        return z_in / (z_in + self.coil.r2 + s * self.coil.l2)  # (3)

    def transfer(self, frequency):
        """Output volts per ampere of line current at each frequency."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        chain = pole(self.stage1, s) * pole(self.stage2, s) * pole(self.follower, s)
        return s * self.coil.mutual * self.coil_loading(s) * chain  # (9)

    @property
    def gain(self):
        return self.stage1.gain * self.stage2.gain * self.follower.gain

    @property
    def sensitivity(self):
        """Output volts per ampere per second of line slew."""
        loading = self.input_resistance / (self.input_resistance + self.coil.r2)
        return self.coil.mutual * loading * self.gain  # (10)

    def bandwidth(self, reference=10e6):
        """-3 dB frequency of the response to di/dt, relative to its value at the reference frequency."""
        frequency = np.logspace(math.log10(reference), 11, 4000)
        response = np.abs(self.transfer(frequency)) / (2 * math.pi * frequency)
        below = np.nonzero(response < response[0] / math.sqrt(2))[0]
        if not below.size:
            raise ModelError("the model's response does not fall by 3 dB below 100 GHz")
        low, high = frequency[below[0] - 1], frequency[below[0]]
        target = response[0] / math.sqrt(2)
        for _ in range(60):
            middle = math.sqrt(low * high)
            value = abs(self.transfer([middle])[0]) / (2 * math.pi * middle)
            low, high = (middle, high) if value > target else (low, middle)
        return math.sqrt(low * high)

    def output_offset_sigma(self, sigma_stage1, sigma_stage2, sigma_follower):
        """Output sigma from the input-referred sigma of each stage."""
        inner = sigma_stage2 ** 2 + (self.stage1.gain * sigma_stage1) ** 2
        return self.follower.gain * math.sqrt(sigma_follower ** 2 + self.stage2.gain ** 2 * inner)  # (11)

    def trim_step(self, unit_current):
        """Output volts per code of the offset trim."""
        return unit_current * self.stage1.output_resistance * self.stage2.gain * self.follower.gain  # (15)

    def trim_range(self, unit_current, codes=TRIM_CODES):
        return 2 * codes * self.trim_step(unit_current)  # (16)

    def output_noise_density(self, frequency, line_noise):
        return np.asarray(line_noise) * np.abs(self.transfer(frequency))  # (12)

    def output_noise_rms(self, frequency, line_noise, low=1e6, high=300e6):
        return band_rms(frequency, self.output_noise_density(frequency, line_noise), low, high)


def band_rms(frequency, density, low, high):
    """rms over [low, high] of a density given on a rising grid, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise ModelError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {low:.3g} to {high:.3g} Hz")
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return math.sqrt(np.trapezoid(power, grid))


def sensitivity_error_pct(model, transistors):
    """Magnitude of the model's error against the transistors, in percent."""
    if not transistors or not math.isfinite(transistors) or not math.isfinite(model):
        raise ModelError(f"no error can be formed from model {model} and transistors {transistors}")
    return abs(model - transistors) / abs(transistors) * 100


# REBUILT CURRENT
def step_pattern(count=STEP_COUNT, height=STEP_HEIGHT, edge=STEP_EDGE, period=STEP_PERIOD, base=LINE_BASE,
                 dt=SAMPLE_TIME):
    """Time, line current and the start of each step: alternating steps with linear edges, one period apart,
    the first one period in. An even count returns the line to its base, so the record is periodic."""
    if count % 2:
        raise ModelError("the step count must be even, so the line ends where it starts")
    samples = int(round((count + 1) * period / dt))
    time = np.arange(samples) * dt
    starts = period * (1 + np.arange(count))
    line = np.full(samples, base)
    for number, start in enumerate(starts):
        sign = 1 if number % 2 == 0 else -1
        line += sign * height * np.clip((time - start) / edge, 0, 1)
    return time, line, starts


def respond(transfer, time, line):
    """Output of a transfer function (volts per ampere) to a periodic line current sampled evenly."""
    dt = time[1] - time[0]
    frequency = np.fft.rfftfreq(len(time), dt)
    return np.fft.irfft(np.fft.rfft(line) * transfer(frequency), len(time))


def noise_samples(count, dt, frequency, density, generator):
    """Samples of a noise with this one-sided density (V/rtHz), taken as zero outside its grid, drawn from a
    seeded numpy generator."""
    white = generator.standard_normal(count)
    bins = np.fft.rfftfreq(count, dt)
    inside = (bins >= frequency[0]) & (bins <= frequency[-1])
    shaped = np.zeros(bins.size)
    shaped[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(density)))
    # Unit white noise has a one-sided density of 2 dt, so each bin is scaled to the wanted density.
    return np.fft.irfft(np.fft.rfft(white) * shaped / math.sqrt(2 * dt), count)


def rebuild(time, output, line, starts, sensitivity, window=REFERENCE_WINDOW):
    """The rebuilt current of (13). Segment k runs from the start of its reference window to the start of the
    next one. The stretch before the first window is integrated from the start of the record with the first
    window's level."""
    dt = time[1] - time[0]
    anchors = [int(round(max(start - window, 0.0) / dt)) for start in starts]
    rebuilt = np.empty_like(output)
    for number, start in enumerate(starts):
        reference = (time >= start - window) & (time < start)
        if not reference.any():
            raise ModelError(f"no samples in the reference window before the step at {start:.3g} s")
        level = output[reference].mean()
        first = 0 if number == 0 else anchors[number]
        last = anchors[number + 1] if number + 1 < len(starts) else len(time)
        if number == 0 and anchors[0] > 0:
            spans = [(0, anchors[0]), (anchors[0], last)]
        else:
            spans = [(first, last)]
        for begin, end in spans:
            part = output[begin:end] - level
            integral = np.concatenate(([0.0], np.cumsum((part[1:] + part[:-1]) / 2) * dt))
            rebuilt[begin:end] = line[begin] + integral / sensitivity
    return rebuilt


def rebuild_error(time, line, rebuilt, starts, window=ERROR_WINDOW):
    """rms of the rebuilt current's error over the window after the start of every step, pooled."""
    chosen = np.zeros(time.size, dtype=bool)
    for start in starts:
        chosen |= (time >= start) & (time < start + window)
    if not chosen.any():
        raise ModelError("no samples after the steps")
    return math.sqrt(np.mean((rebuilt[chosen] - line[chosen]) ** 2))


def rebuilt_current(model, noise_frequency=None, noise_density=None, offset_sigma=0.0, offset_level=0.0, seed=1):
    """Time, line current and rebuilt current for the step pattern through the model.

    noise_density is the output noise (V/rtHz) on noise_frequency. The output offset is offset_level plus one
    draw of offset_sigma (V). Both draws come from one generator with this seed."""
    generator = np.random.default_rng(seed)
    time, line, starts = step_pattern()
    output = respond(model.transfer, time, line) + offset_level + offset_sigma * generator.standard_normal()
    if noise_density is not None:
        output = output + noise_samples(time.size, time[1] - time[0], np.asarray(noise_frequency),
                                        np.asarray(noise_density), generator)
    return time, line, rebuild(time, output, line, starts, model.sensitivity)


# RECORD OF ONE CORNER
def save(path, model, noise_frequency, noise_density, offset_sigma, offset_level):
    """The model of one corner with its output noise (V/rtHz) and offset (V), for plots."""
    record = {"model": asdict(model), "noise_frequency": list(map(float, noise_frequency)),
              "noise_density": list(map(float, noise_density)), "offset_sigma": float(offset_sigma),
              "offset_level": float(offset_level)}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    """The model and the keyword arguments of rebuilt_current, as save wrote them."""
    record = json.loads(Path(path).read_text())
    parts = record["model"]
    model = Model(Coil(**parts["coil"]), parts["input_resistance"], parts["input_capacitance"],
                  Stage(**parts["stage1"]), Stage(**parts["stage2"]), Follower(**parts["follower"]))
    return model, {"noise_frequency": np.array(record["noise_frequency"]),
                   "noise_density": np.array(record["noise_density"]),
                   "offset_sigma": record["offset_sigma"], "offset_level": record["offset_level"]}
