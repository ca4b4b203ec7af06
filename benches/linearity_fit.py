#!/usr/bin/env python3
import os
import re
import sys

POINT = re.compile(r"^lin_point\s+(\S+)\s+(\S+)\s*$")
LEVELS = 13


def read_points(text):
    points = []
    for line in text.splitlines():
        if not line.startswith("lin_point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise ValueError(f"unreadable plateau line: {line!r}")
        try:
            level, value = float(match.group(1)), float(match.group(2))
        except ValueError as error:
            raise ValueError(f"unreadable plateau line: {line!r}") from error
        points.append((level, value))
    return points


def fit(points):
    """Least-squares line through the plateaus, and its full scale.

    Full scale is the fitted output at the end of the span that lies farther
    from zero, so one side of the range and not the peak-to-peak swing."""
    if len(points) < 3:
        raise ValueError(f"{len(points)} plateau points, need at least 3")
    levels = [level for level, _ in points]
    if len(set(levels)) != len(levels):
        raise ValueError("repeated ramp level")
    count = len(points)
    mean_x = sum(levels) / count
    mean_y = sum(value for _, value in points) / count
    sxx = sum((x - mean_x) ** 2 for x in levels)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    offset = mean_y - slope * mean_x
    full_scale = max(abs(slope * x) for x in levels)
    if full_scale == 0:
        raise ValueError("flat response, no full scale")
    return slope, offset, full_scale


def deviations_pct(points):
    slope, offset, full_scale = fit(points)
    return [100 * (y - (slope * x + offset)) / full_scale for x, y in points]


def nonlinearity_pct(points):
    return max(abs(error) for error in deviations_pct(points))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log = os.path.join(folder, "run.log")
    try:
        with open(log) as handle:
            points = read_points(handle.read())
        if len(points) != LEVELS:
            raise ValueError(f"{len(points)} plateau points in {log}, expected {LEVELS}")
        result = nonlinearity_pct(points)
    except (OSError, ValueError) as error:
        print(f"linearity_fit: {error}", file=sys.stderr)
        return 1
    print(f"nl_pct_fs = {result:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
