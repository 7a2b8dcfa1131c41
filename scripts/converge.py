#!/usr/bin/env python3
"""Runs the decks that compare absolute levels between runs or edges at ngspice's default tolerance and at a tenth of
it, and prints how far each figure moves against a tenth of its row's limit."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "converge"

# (configuration, its copy at reltol 1e-4, bench, corner), each at the corner where its rows have least margin.
# The seam bench at ss_cold finds no operating point at reltol 1e-4 (colbias settles at a wrong state), so it runs
# at ff_hot, where seam_drop is nearest its edge.
RUNS = [
    ("signoff/aurcol.toml", "converge/aurcol-converge.toml", "model", "ff_hot"),
    ("signoff/aurcol.toml", "converge/aurcol-converge.toml", "seam", "ff_hot"),
    ("signoff/aurcol.toml", "converge/aurcol-converge.toml", "pattern", "ff_hot"),
    ("signoff/core.toml", "converge/core-converge.toml", "core", "ff_hot"),
]
POINT = re.compile(r"^\* point (\S+)\s.*\stransistors\s+(-?[\d.]+) mV")
SWING = re.compile(r"^full_swing_mv\s*=\s*(\S+)")
POINT_SHARE = 0.001  # a model point may move a tenth of the 1 % agreement limit, as a share of full swing


class ConvergeError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    data = tomllib.loads((ROOT / config).read_text())
    found = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found.update(rows_of(name))
    found.update({row["name"]: row for row in data.get("spec", [])})
    return found


def bound(row):
    """A tenth of the row's limit: of its band's width where it has two edges, else of its one edge."""
    if "min" in row and "max" in row:
        return 0.1 * (row["max"] - row["min"])
    edge = row.get("max", row.get("min"))
    if edge is None:
        raise ConvergeError(f"row {row['name']} has no limit")
    if edge == 0:
        raise ConvergeError(f"row {row['name']} has a limit of zero, which leaves no tenth to move by")
    return 0.1 * abs(edge)


def read_values(path, corner):
    """Each row's value at the corner from a run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ConvergeError(f"no values at {path}")
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("where", "").replace(",", " ").split()[0:1] != [corner]:
                continue
            try:
                values[entry["row"]] = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise ConvergeError(f"{path}: row {entry.get('row')} holds no number") from None
    if not values:
        raise ConvergeError(f"{path} holds no row at {corner}")
    return values


def read_points(path):
    """The model's transfer points as transistors read them (mV), and the full swing (mV), from its command log."""
    path = Path(path)
    if not path.is_file():
        raise ConvergeError(f"no model log at {path}")
    points, swing = {}, None
    for line in path.read_text(errors="replace").splitlines():
        match = POINT.match(line)
        if match:
            points[match.group(1)] = float(match.group(2))
        match = SWING.match(line)
        if match:
            swing = float(match.group(1))
    if not points or swing is None or not swing > 0:
        raise ConvergeError(f"{path} holds no transfer points or no full swing")
    return points, swing


def compare(default, tight, bounds):
    """(name, default, tight, change, bound, moved) for every figure of the default run. A figure missing from the
    tight run is an error."""
    lines = []
    for name, value in default.items():
        if name not in tight:
            raise ConvergeError(f"the run at a tenth of the tolerance gave no {name}")
        change = tight[name] - value
        lines.append((name, value, tight[name], change, bounds[name], abs(change) >= bounds[name]))
    return lines


def simulate(config, bench, corner, label):
    out = OUT / f"{label}-{bench}-{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{label}-{bench}-{corner}.log").write_text(result.stdout + result.stderr)
    return out


def judge(config, tight_config, bench, corner):
    """Both runs of one bench at one corner, compared."""
    with ThreadPoolExecutor(2) as pool:
        default_job = pool.submit(simulate, config, bench, corner, "default")
        tight_job = pool.submit(simulate, tight_config, bench, corner, "tight")
        default_out, tight_out = default_job.result(), tight_job.result()
    rows = rows_of(config)
    default = read_values(default_out / "spec" / "values.csv", corner)
    tight = read_values(tight_out / "spec" / "values.csv", corner)
    lines = compare(default, tight, {name: bound(rows[name]) for name in default})
    if bench == "model":
        log = Path("spec", "model", corner, "command.log")
        points, swing = read_points(default_out / log)
        tight_points, _ = read_points(tight_out / log)
        lines += compare({f"point {name}": value for name, value in points.items()},
                         {f"point {name}": value for name, value in tight_points.items()},
                         {f"point {name}": POINT_SHARE * swing for name in points})
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="benches run at once, each as two ngspice runs")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    options = parser.parse_args(arguments)
    runs = [run for run in RUNS if not options.bench or run[2] in options.bench]
    if not runs:
        parser.error(f"no run of {options.bench}")
    OUT.mkdir(parents=True, exist_ok=True)
    failed = False
    with ThreadPoolExecutor(options.jobs) as pool:
        jobs = [(bench, corner, pool.submit(judge, config, tight, bench, corner)) for config, tight, bench, corner in runs]
        for bench, corner, job in jobs:
            try:
                lines = job.result()
            except (ConvergeError, OSError, KeyError) as error:
                print(f"{bench} {corner}: {error}")
                failed = True
                continue
            for name, value, tight, change, limit, moved in lines:
                print(f"{bench:8s} {corner:8s} {name:24s} {value:12.6g} {tight:12.6g} {change:+12.4g} "
                      f"{limit:10.4g} {'MOVED' if moved else 'converged'}")
                failed |= moved
    print("converge:", "some figure moved by a tenth of its limit or more" if failed else "every figure converged")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
