#!/usr/bin/env python3
"""Writes the README's results table from the last whole sign-off run (build/signoff/aurcol)."""

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- RESULTS BEGIN -->", "<!-- RESULTS END -->"


class ResultsError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    found = []
    data = tomllib.loads(Path(config).read_text())
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        found += rows_of(included)
    return found + data.get("spec", [])


def worst(row, measured):
    """The (value, where, netlist) that lies nearest to failing the row's bound, or None."""
    if not measured:
        return None
    if "max" in row and "min" not in row:
        return max(measured, key=lambda entry: entry[0])
    if "min" in row and "max" not in row:
        return min(measured, key=lambda entry: entry[0])
    low, high = row["min"], row["max"]
    return min(measured, key=lambda entry: min(entry[0] - low, high - entry[0]))


def status(row, value):
    if value is None:
        return "not measured"
    good = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    if not good and row.get("out_of_reach"):
        return "missed (out of reach)"
    return ("met" if good else "missed") + (" (stretch)" if row.get("stretch") else "")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def table(rows, values, labels=None):
    lines = ["| Row | Limit | Value | Unit | Where | Netlist | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        picked = worst(row, values.get(row["name"], []))
        value, where, netlist = picked if picked else (None, "", "")
        if picked and labels and row["name"] in labels:
            netlist = labels[row["name"]]
        shown = "" if value is None else f"{value:.4g}"
        lines.append(f"| {row['name']} | {limit_text(row)} | {shown} | {row.get('unit', '')} | {where} | {netlist} | {status(row, value)} |")
    return "\n".join(lines)


def extracted_core(text):
    """True when a run's cells.spice defines core as an extracted netlist, with its wiring capacitors inside."""
    inside, wiring = False, 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            wiring += 1
    return wiring > 0


def netlists(run, rows):
    """The netlist to show for each row: 'extracted core' where its bench's runs simulated the drawn core.

    signoff labels a run 'schematic' whenever any other cell in it is a schematic, although the core it simulates
    is the extracted one, so the label is taken from the run's own cells.spice."""
    shown = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        files = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
        if files and all(extracted_core(path.read_text()) for path in files):
            shown[row["name"]] = "extracted core"
    return shown


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise ResultsError(f"{path} lacks the columns row, where, value and netlist")
            for entry in reader:
                try:
                    number = float(entry["value"])
                except ValueError:
                    raise ResultsError(f"{path}: {entry['row']} has the value {entry['value']!r}") from None
                if not math.isnan(number):
                    values.setdefault(entry["row"], []).append((number, entry["where"], entry["netlist"]))
    except OSError as error:
        raise ResultsError(f"no values from a run: {error}") from None
    return values


def verdict(report):
    try:
        data = json.loads(Path(report).read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"no readable report: {error}") from None
    if not isinstance(data, dict) or "verdict" not in data:
        raise ResultsError(f"{report} has no verdict")
    return str(data["verdict"])


def origin(run):
    """The commit of the tree that a run was made in (it may be a clean clone) and the time of its report."""
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "an unknown commit"
    stamp = datetime.datetime.fromtimestamp((Path(run) / "report.json").stat().st_mtime, datetime.timezone.utc)
    return commit, stamp


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/aurcol.toml")
    parser.add_argument("--run", default="build/signoff/aurcol")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args()
    run = Path(arguments.run)
    try:
        rows = rows_of(arguments.config)
        text = table(rows, read_values(run / "spec" / "values.csv"), netlists(run, rows))
        said = verdict(run / "report.json")
        readme = Path(arguments.readme).read_text()
        if BEGIN not in readme or END not in readme:
            raise ResultsError(f"{arguments.readme} has no results markers")
    except (OSError, KeyError, tomllib.TOMLDecodeError, ResultsError) as error:
        sys.exit(f"results: {error}")
    commit, stamp = origin(run)
    stamp = f"{stamp:%Y-%m-%d %H:%M} UTC"
    head = (f"Generated by scripts/results.py from `signoff run signoff/aurcol.toml` of {stamp} on commit {commit}, "
            f"whose verdict was SIGNOFF {said}. Each value is the row's worst over its corners, "
            "samples and points. Netlist is signoff's label, except that rows whose runs simulated the drawn core's "
            "extraction say so, because signoff calls such a run schematic while its other cells are.")
    body = f"{BEGIN}\n{head}\n\n{text}\n{END}"
    Path(arguments.readme).write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: body, readme, flags=re.S))


if __name__ == "__main__":
    main()
