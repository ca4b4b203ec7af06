#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_bench import NUMBER, ROOT, BenchError, command_inputs, simulate, write_deck  # noqa: E402
from trim_bench import TEMPERATURE, check_converged, check_started, read_trail, search  # noqa: E402

DECK = ROOT / "benches" / "window_trip.sp"
SEARCH_DECK = ROOT / "benches" / "trim_search.sp"
SEARCH_AT = "* TRIM SEARCH"
SEARCH_END = "* CODE FOUND, HELD OVER TEMPERATURE"
SWEEP_START_NS = 40.0

# Code 8 sweeps from 12 to 52 mA/ns, and its rate keeps the comparator's delay at a step 10% over the trip,
# times the rate, under 2% of the trip. Code 1 sweeps from 0.5 to 12.5 mA/ns. At 10% over its trip the
# comparator has about 1 mV of overdrive at s2, so its product is printed but not held to 2%.
SWEEPS = {
    8: {"start": 12.0, "rate": 0.06, "span": 40.0, "limits": (24.0, 40.0), "held": True},
    1: {"start": 0.5, "rate": 0.03, "span": 12.0, "limits": (2.0, 6.0), "held": False},
}
MAX_SWEEP_ERROR_PCT = 2.0

SWEEP = re.compile(rf"window_sweep sign = (-?1) plot = (\w+) t_set = ({NUMBER})")
STEP = re.compile(rf"window_step sign = (-?1) plot = (\w+) level = ({NUMBER}) t_set = ({NUMBER})")


@dataclass
class Flag:
    sign: int
    plot: str
    t_set: float
    level: float | None = None


def search_lines():
    """The trim bench's search, from its control part up to the drift of the code found."""
    lines = SEARCH_DECK.read_text().splitlines()
    try:
        start = next(number for number, line in enumerate(lines) if line.strip().lower() == ".control")
        end = lines.index(SEARCH_END)
    except (StopIteration, ValueError):
        raise BenchError(f"{SEARCH_DECK} has no control part ending in {SEARCH_END!r}") from None
    return lines[start + 1:end]


def control_lines(code):
    sweep = SWEEPS[code]
    stop = SWEEP_START_NS + sweep["span"] / sweep["rate"]
    return [*search_lines(),
            f"set window_code = {code}",
            f"set sweep_start = {sweep['start']:g}",
            f"set sweep_rate = {sweep['rate']:g}",
            f"set sweep_stop = {stop:g}n"]


def read_flags(text):
    sweeps, steps = [], []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("window_"):
            continue
        if match := SWEEP.fullmatch(line):
            sweeps.append(Flag(int(match[1]), match[2], float(match[3])))
        elif match := STEP.fullmatch(line):
            steps.append(Flag(int(match[1]), match[2], float(match[4]), float(match[3])))
        else:
            raise BenchError(f"window trip: unparsed line {line[:160]!r}")
    if [flag.sign for flag in sweeps] != [1, -1] or [flag.sign for flag in steps] != [1, -1]:
        raise BenchError(f"window trip: sweeps of signs {[flag.sign for flag in sweeps]} and steps of signs "
                         f"{[flag.sign for flag in steps]}, expected one of each sign, rising first")
    return sweeps, steps


def trip_of(flag, sweep):
    """Line di/dt in mA/ns when the flag rose; zero when it rose before the sweep began."""
    elapsed = flag.t_set * 1e9 - SWEEP_START_NS
    if elapsed < 0:
        return 0.0
    return sweep["start"] + sweep["rate"] * elapsed


def worse(trips, limits):
    """The trip with the least margin to either limit of the row."""
    low, high = limits
    return min(trips, key=lambda trip: min(trip - low, high - trip))


def judge(text, temp, code):
    sweep = SWEEPS[code]
    check_converged(text)
    steps, chosen, drift = read_trail(text)
    if drift:
        raise BenchError("window trip: the search held its code over temperature, which this bench does not ask")
    trim_code, _, trimmed, _ = search(steps, chosen)
    check_started(steps)
    sweeps, delays = read_flags(text)
    plots = [step.plot for step in steps] + [flag.plot for flag in sweeps + delays]
    if len(set(plots)) != len(plots):
        raise BenchError(f"window trip: a plot is printed twice ({', '.join(plots)}), so an analysis made none")
    temperatures = [float(word) for word in TEMPERATURE.findall(text)]
    if temperatures != [float(temp)] * len(plots):
        raise BenchError(f"window trip: analyses at {temperatures} C, expected {len(plots)} at {temp:g} C")

    trips = [trip_of(flag, sweep) for flag in sweeps]
    figures = {"trim_code": trim_code, "residual_mv": abs(trimmed) * 1e3,
               "trip_hi_ma_ns": trips[0], "trip_lo_ma_ns": trips[1],
               "trip_ma_ns": worse(trips, sweep["limits"])}

    # SWEEP RATE
    # A flag set before its sweep began gives no delay to judge, and its trip of zero fails the row already.
    errors = []
    for trip, step in zip(trips, delays):
        if trip <= 0:
            continue
        if abs(step.level - 1.1 * trip) > 1e-3 * trip + 1e-6:
            raise BenchError(f"window trip: the step went to {step.level:g} mA/ns, not 10% over the trip {trip:g}")
        delay = step.t_set * 1e9 - SWEEP_START_NS
        if delay <= 0:
            raise BenchError(f"window trip: the flag rose {-delay:g} ns before its step")
        errors.append(100 * delay * sweep["rate"] / trip)
        figures[f"delay_{'hi' if step.sign > 0 else 'lo'}_ns"] = delay
    if errors:
        figures["sweep_error_pct"] = max(errors)
        if sweep["held"] and max(errors) >= MAX_SWEEP_ERROR_PCT:
            raise BenchError(f"window trip: the sweep moves {max(errors):.3g}% of the trip within the comparator's "
                             f"delay, against {MAX_SWEEP_ERROR_PCT}%, so the sweep is too fast")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="excursion window trip after the offset trim")
    parser.add_argument("--code", type=int, choices=sorted(SWEEPS), default=8)
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, temp = command_inputs()
    except (KeyError, ValueError, OSError) as error:
        print(f"error: window_bench: needs the SIGNOFF_ variables of a command bench ({error})", file=sys.stderr)
        return 2

    try:
        deck = write_deck(folder / "trip", DECK, header, netlist, probes_at=SEARCH_AT,
                          probe_text=control_lines(args.code))
        figures = judge(simulate(deck), temp, args.code)
    except (BenchError, OSError, ValueError) as error:
        print(f"error: window_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
