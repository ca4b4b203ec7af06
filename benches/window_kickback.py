#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import numpy as np  # noqa: E402
from sim_runs import read_table  # noqa: E402

COLUMNS = ("time", "vd", "v(flag_hi)", "v(flag_lo)", "v(vdd)")
SWITCHING, QUIET = 1, 15


def load(path):
    table = read_table(path, COLUMNS)
    time = np.array(table["time"])
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not rise on every row")
    return {name: np.array(values) for name, values in table.items()}


def flags_set(run):
    """Whether each flag ends above half the supply."""
    half = run["v(vdd)"][-1] / 2
    return bool(run["v(flag_hi)"][-1] > half), bool(run["v(flag_lo)"][-1] > half)


def kickback_mv(switching, quiet):
    """Largest difference of the two runs' outp - outn, on the switching run's time points, in mV."""
    start = max(switching["time"][0], quiet["time"][0])
    end = min(switching["time"][-1], quiet["time"][-1])
    inside = (switching["time"] >= start) & (switching["time"] <= end)
    if inside.sum() < 2:
        raise ValueError("the two runs share no time span")
    other = np.interp(switching["time"][inside], quiet["time"], quiet["vd"])
    return float(np.max(np.abs(switching["vd"][inside] - other)) * 1e3)


def judge(switching, quiet):
    if flags_set(switching) != (True, True):
        raise ValueError(f"code {SWITCHING} did not set both flags, so its comparators did not switch")
    if flags_set(quiet) != (False, False):
        raise ValueError(f"code {QUIET} set a flag, so it does not hold the comparators still")
    return kickback_mv(switching, quiet)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = judge(load(folder / f"kick_code_{SWITCHING}"), load(folder / f"kick_code_{QUIET}"))
    except (OSError, ValueError) as error:
        print(f"window_kickback: {error}", file=sys.stderr)
        return 1
    print(f"kickback_mv = {result:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
