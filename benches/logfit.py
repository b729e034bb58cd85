#!/usr/bin/env python3
"""Best-fit log line of the column voltage against photocurrent."""
import math
import os
import sys

SPAN_LOW = 10.5e-12
SPAN_HIGH = 95e-9


def read_sweep(path):
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: expected two columns, got {len(words)}")
            current, voltage = (float(word) for word in words)
            if not (math.isfinite(current) and math.isfinite(voltage)):
                raise ValueError(f"{path}:{number}: value is not finite")
            if current <= 0:
                raise ValueError(f"{path}:{number}: photocurrent must be positive")
            points.append((current, voltage))
    if len(points) < 3:
        raise ValueError(f"{path}: {len(points)} points, at least 3 needed")
    return points


def fit(points):
    xs = [math.log10(current) for current, _ in points]
    ys = [voltage for _, voltage in points]
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    if sxx == 0:
        raise ValueError("the sweep holds a single photocurrent")
    slope = sxy / sxx
    if slope == 0:
        raise ValueError("the column does not respond to light")
    offset = mean_y - slope * mean_x
    deviation = max(abs(y - (offset + slope * x)) for x, y in zip(xs, ys)) / abs(slope)
    return {
        "dev_dec": deviation,
        "col_slope_mv_dec": abs(slope) * 1e3,
        "col_low_v": min(ys),
        "col_high_v": max(ys),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "lin.txt")
    try:
        points = read_sweep(path)
        currents = [current for current, _ in points]
        if min(currents) > SPAN_LOW or max(currents) < SPAN_HIGH:
            raise ValueError(f"{path}: sweep spans {min(currents):.3g} A to {max(currents):.3g} A, "
                             "not 10 pA to 100 nA")
        figures = fit(points)
    except (OSError, ValueError) as error:
        print(f"logfit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
