"""Real-time dark shares of both captures against temperature, from the darktemp bench's node current sweep."""

import math
import os
import sys
from pathlib import Path

WELL_CHARGE = 40000 * 1.602177e-19  # C
LONG_CAPTURE = 30e-3  # s, on silicon
SHORT_CAPTURE = LONG_CAPTURE / 16
REPORTED = (27.0, 70.0)  # C


class SweepError(Exception):
    pass


def read_sweep(path):
    """(temperature, node current) pairs from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no sweep at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SweepError(f"{path} holds fewer than two points")
    names = [name.lower() for name in lines[0]]
    if names != ["temp-sweep", "node_current"]:
        raise SweepError(f"{path} has columns {' '.join(lines[0])}, not temp-sweep and node_current")
    points = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            point = (float(words[0]), float(words[1]))
        except (ValueError, IndexError):
            point = (math.nan, math.nan)
        if len(words) != 2 or not all(map(math.isfinite, point)):
            raise SweepError(f"{path}:{number} is not a pair of numbers: {' '.join(words)}")
        points.append(point)
    return points


def at(points, temperature):
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if t0 <= temperature <= t1:
            return i0 + (i1 - i0) * (temperature - t0) / (t1 - t0)
    raise SweepError(f"the sweep from {points[0][0]} to {points[-1][0]} C does not reach {temperature} C")


def share_pct(current, capture):
    """Share of the well that a node current fills (positive) or takes back (negative) over a capture."""
    return 100 * current * capture / WELL_CHARGE


def figures(points):
    result = {}
    for temperature in REPORTED:
        current = at(points, temperature)
        label = f"{temperature:.0f}c"
        result[f"node_current_fa_{label}"] = current * 1e15
        result[f"dark_long_pct_{label}"] = share_pct(current, LONG_CAPTURE)
        result[f"dark_short_pct_{label}"] = share_pct(current, SHORT_CAPTURE)
    return result


def main():
    try:
        result = figures(read_sweep(Path(os.environ["SIGNOFF_DIR"], "darktemp.txt")))
    except (KeyError, SweepError) as error:
        print(f"darktemp: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
