#!/usr/bin/env python3
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_bench import NUMBER, ROOT, BenchError, check_log, command_inputs, simulate, write_deck  # noqa: E402

DECK = ROOT / "benches" / "trim_search.sp"
WEIGHTS = (32, 16, 8, 4, 2, 1)
FULL_SCALE = 63
DRIFT_TEMPS = (-40.0, 105.0)

# The enabled macro draws 0.87 mA or more at every corner (ss_cold, with mismatch), and the reference's
# zero-current state next to nothing.
MIN_SUPPLY = 0.5e-3  # A

# Dynamic gmin stepping is how every operating point of the macro converges. Anything past it is a fallback.
FALLBACK = re.compile(r"gmin stepping failed|true gmin|source stepping|transient op|convergence|iteration limit|"
                      r"singular matrix", re.I)
TEMPERATURE = re.compile(rf"^\s*Doing analysis at TEMP = ({NUMBER})", re.M)
OPERATING_POINT = re.compile(rf"trim_op code = ({NUMBER}) plot = (\w+) vd = ({NUMBER}) idd = ({NUMBER})")
DONE = re.compile(rf"trim_done code = ({NUMBER})")
DRIFT = re.compile(rf"trim_drift temp = ({NUMBER}) code = ({NUMBER}) plot = (\w+) vd = ({NUMBER}) idd = ({NUMBER})")


@dataclass
class Step:
    code: int
    plot: str
    vd: float
    idd: float
    temp: float | None = None


def integer(word, line):
    value = float(word)
    if value != round(value):
        raise BenchError(f"trim search: code {word} is not an integer in {line!r}")
    return int(round(value))


def finite(word, line):
    value = float(word)
    if not math.isfinite(value):
        raise BenchError(f"trim search: value {word} is not finite in {line!r}")
    return value


# NGSPICE OUTPUT
def read_trail(text):
    """The operating points, the code that ngspice chose and the drift points, in the order printed."""
    steps, chosen, drift = [], [], []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("trim_"):
            continue
        if match := OPERATING_POINT.fullmatch(line):
            steps.append(Step(integer(match[1], line), match[2], finite(match[3], line), finite(match[4], line)))
        elif match := DONE.fullmatch(line):
            chosen.append(integer(match[1], line))
        elif match := DRIFT.fullmatch(line):
            drift.append(Step(integer(match[2], line), match[3], finite(match[4], line), finite(match[5], line),
                              temp=finite(match[1], line)))
        else:
            raise BenchError(f"trim search: unparsed line {line[:160]!r}")
    return steps, chosen, drift


def expect_code(steps, index, code, what):
    if index >= len(steps):
        raise BenchError(f"trim search: the trail ends after {len(steps)} operating points, before {what}")
    if steps[index].code != code:
        raise BenchError(f"trim search: operating point {index + 1} is code {steps[index].code}, "
                         f"expected {code} ({what})")
    return steps[index]


def search(steps, chosen):
    """Code, residual and full-scale steps of the search trail, checked against the search that it implies."""
    offset = expect_code(steps, 0, 0, "the untrimmed offset")
    side = -1 if offset.vd > 0 else 1
    found, found_vd, above, above_vd = 0, offset.vd, None, None
    for index, weight in enumerate(WEIGHTS, start=1):
        trial = found + side * weight
        step = expect_code(steps, index, trial, f"bit of weight {weight}")
        if step.vd * side < 0:
            found, found_vd = trial, step.vd
        else:
            above, above_vd = trial, step.vd
    code, trimmed = found, found_vd
    if above is not None and abs(above_vd) < abs(found_vd):
        code, trimmed = above, above_vd

    # FULL SCALE
    high = expect_code(steps, len(WEIGHTS) + 1, FULL_SCALE, "full scale up")
    low = expect_code(steps, len(WEIGHTS) + 2, -FULL_SCALE, "full scale down")
    if len(steps) != len(WEIGHTS) + 3:
        raise BenchError(f"trim search: {len(steps)} operating points, expected {len(WEIGHTS) + 3}")
    if chosen != [code]:
        raise BenchError(f"trim search: ngspice chose {chosen or 'no code'}, the trail gives {code}")
    return code, offset.vd, trimmed, high.vd - low.vd


def check_converged(text):
    check_log(text, "trim search")
    fallback = next((line for line in text.splitlines() if FALLBACK.search(line)), None)
    if fallback:
        raise BenchError(f"trim search: operating point not converged directly or by gmin stepping: "
                         f"{fallback.strip()[:160]}")


def check_started(every):
    """Every operating point in a plot of its own, with the reference started."""
    plots = [step.plot for step in every]
    if len(set(plots)) != len(plots):
        raise BenchError(f"trim search: a plot is printed twice ({', '.join(plots)}), so an analysis made none")
    low_supply = next((step for step in every if step.idd < MIN_SUPPLY), None)
    if low_supply:
        raise BenchError(f"trim search: the macro draws {low_supply.idd * 1e3:.3g} mA at code {low_supply.code}, "
                         f"so its reference has not started")


def judge(text, temp):
    """Figures of one search, after checking that every step of its trail is the one that the search implies."""
    check_converged(text)
    steps, chosen, drift = read_trail(text)
    code, offset, trimmed, reach = search(steps, chosen)

    # DRIFT OF THE CODE FOUND
    if [step.temp for step in drift] != list(DRIFT_TEMPS):
        raise BenchError(f"trim search: drift points at {[step.temp for step in drift]} C, "
                         f"expected {list(DRIFT_TEMPS)}")
    if any(step.code != code for step in drift):
        raise BenchError(f"trim search: a drift point does not hold code {code}")

    # OPERATING POINTS
    check_started(steps + drift)
    temperatures = [float(word) for word in TEMPERATURE.findall(text)]
    expected = [float(temp)] * len(steps) + list(DRIFT_TEMPS)
    if temperatures != expected:
        raise BenchError(f"trim search: analyses at {temperatures} C, expected {expected}")

    return {
        "trim_code": code,
        "offset_mv": offset * 1e3,
        "trimmed_mv": trimmed * 1e3,
        "residual_mv": abs(trimmed) * 1e3,
        "range_mv": reach * 1e3,
        "drift_cold_mv": (drift[0].vd - trimmed) * 1e3,
        "drift_hot_mv": (drift[1].vd - trimmed) * 1e3,
    }


def main():
    try:
        folder, header, netlist, temp = command_inputs()
    except (KeyError, ValueError, OSError) as error:
        print(f"error: trim_bench: needs the SIGNOFF_ variables of a command bench ({error})", file=sys.stderr)
        return 2

    try:
        deck = write_deck(folder / "search", DECK, header, netlist)
        found = judge(simulate(deck), temp)
    except (BenchError, OSError, ValueError) as error:
        print(f"error: trim_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
