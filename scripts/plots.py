#!/usr/bin/env python3
"""Draws the datasheet's curves and writes its generated tables from the last whole sign-off run. Both are generated."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from aurcol import darktemp, model  # noqa: E402
from aurcol.logread import BenchError, values  # noqa: E402

import results  # noqa: E402  (scripts/results.py, beside this script)

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN, END = "<!-- TABLES BEGIN -->", "<!-- TABLES END -->"
POINT = re.compile(r"^\* point\s+(\S+)\s+(\S+) fA\s+model\s+(\S+) mV\s+(long|short)\s+transistors\s+(\S+) mV\s+(long|short)")
MODEL_ROWS = [
    ("conversion_gain_uv", "Conversion gain at the column line", "uV/e-", "{:.3f}"),
    ("node_ff", "pd node capacitance", "fF", "{:.2f}"),
    ("k_eff", "Bank gain k_eff (bank L)", "", "{:.4f}"),
    ("column_swing_v", "Linear column swing", "V", "{:.3f}"),
    ("read_noise_uv", "Read noise at the column line (estimate)", "uV rms", "{:.1f}"),
    ("reset_noise_e", "Reset noise after CDS", "e- rms", "{:.1f}"),
    ("offset_fpn_mv", "Offset FPN at the column line, 10 samples", "mV", "{:.3f}"),
    ("bank_mismatch_pct", "Bank gain mismatch, 10 samples", "%", "{:.3f}"),
    ("dark_current_fa", "Net dark current out of pd, silicon", "fA", "{:.2f}"),
    ("long_offset_mv", "Dark long read's offset beyond bank L's own (select edge and releases), delivered", "mV", "{:.2f}"),
    ("short_offset_mv", "Dark short read's offset, delivered", "mV", "{:.2f}"),
    ("trip_well", "Comparator trip, share of the well", "", "{:.3f}"),
    ("seam_fa", "Seam photocurrent, silicon", "fA", "{:.1f}"),
    ("dr_db", "Dynamic range, dual capture", "dB", "{:.1f}"),
    ("dr_single_db", "Dynamic range, long capture alone", "dB", "{:.1f}"),
    ("seam_dip_db", "SNR dip at the seam", "dB", "{:.1f}"),
    ("transfer_error_pct", "Model against transistors, share of full swing", "%", "{:.3f}"),
]
POWER_NAMES = ["column_current_ua", "bias_share_ua"]
STANDBY_NAMES = ["idle_standby_na", "bias_ua", "bias_standby_ua", "array_sleep_na_per_column"]
DARK_NAMES = ["node_current_fa", "dark_long_pct", "dark_short_pct"]
SEAM_ROWS = [
    ("node_ff", "pd node capacitance, from the trials' pd fall", "fF", "{:.2f}"),
    ("trip_drop_v", "Trip as a pd drop (limit 0.34 to 0.44 V)", "V", "{:.3f}"),
    ("drop_room_mv", "Held x_l from a 0.34 V drop to the trip (limit 16 mV)", "mV", "{:.1f}"),
    ("column_swing_v", "Linear column swing", "V", "{:.3f}"),
    ("trip_excursion_v", "Column excursion at the trip, select edge included", "V", "{:.3f}"),
    ("linear_room_v", "Linear room above the trip (limit 0.1 V)", "V", "{:.3f}"),
    ("comparator_offset_mv", "Comparator's decision against vth, at x_l", "mV", "{:.1f}"),
    ("trip_well", "Trip, share of a fixed 40000 e- well (out of reach)", "", "{:.3f}"),
]
CLOCKS = ["compressed_clocks_per_row", "silicon_clocks_per_row", "silicon_bias_awake_clocks_per_row"]
CLOCK = 62.5e-9
COLUMNS = 320


def model_run(run, corner):
    """Transfer points and parameters of the model bench at a corner."""
    folder = Path(run, "spec", "model", corner)
    text = (folder / "command.log").read_text()
    points = []
    for line in text.splitlines():
        match = POINT.match(line)
        if match:
            label, current, predicted, model_capture, measured, capture = match.groups()
            points.append((label, float(current) * 1e-15, float(predicted) * 1e-3, float(measured) * 1e-3,
                           capture == "long"))
    if len(points) < 3:
        raise BenchError(f"{folder} holds fewer than three transfer points")
    fields = json.loads((folder / "model_parameters.json").read_text())
    parameters = model.Parameters(**fields).check()
    figures = values(text, [name for name, *_ in MODEL_ROWS])
    return points, parameters, figures


def transfer_curve(points, parameters, source, out):
    top = max(current for _, current, *_ in points)
    currents = [top * k / 600 for k in range(601)]
    seam = model.seam_current(parameters)
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axis.plot([i * 1e15 for i in currents], [1e3 * model.delivered_pick(i, parameters) for i in currents], label="model")
    for long, marker, name in ((True, "o", "transistors, long picked"), (False, "s", "transistors, short picked")):
        chosen = [p for p in points if p[4] == long]
        axis.plot([p[1] * 1e15 for p in chosen], [p[3] * 1e3 for p in chosen], marker, markersize=4, label=name)
    axis.axvline(seam * 1e15, color="gray", linestyle=":", label=f"seam {seam * 1e15:.0f} fA")
    axis.set_xscale("symlog", linthresh=100)
    axis.set_xlim(left=0)
    axis.set_xlabel("photocurrent on silicon (fA)")
    axis.set_ylabel("delivered S1 - S0 (mV)")
    axis.set_title("Column transfer curve, " + source, fontsize=7)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(out, "transfer.png"))


def snr_curves(corners, source, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner, parameters in corners.items():
        low = model.smallest_current(parameters)
        top = 0.95 * model.largest_current(parameters)
        currents = [low * (top / low) ** (k / 400) for k in range(401)]
        axis.plot([i * 1e15 for i in currents], [model.snr(i, parameters) for i in currents],
                  label=f"{corner}, DR {model.dynamic_range_db(parameters):.1f} dB")
    axis.set_xscale("log")
    axis.set_xlabel("photocurrent on silicon (fA)")
    axis.set_ylabel("SNR (dB)")
    axis.set_title("SNR with each corner's block-simulated parameters, " + source, fontsize=7)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(Path(out, "snr.png"))


def dark_share_curve(run, out, corners=("ss_cold", "tt", "ff_hot")):
    """Dark share of each capture against temperature, from the darktemp bench of every corner."""
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in corners:
        points = darktemp.read_sweep(Path(run, "spec", "darktemp", corner, "darktemp.txt"))
        temperatures = [t for t, _ in points]
        axis.plot(temperatures, [darktemp.share_pct(i, darktemp.LONG_CAPTURE) for _, i in points], label=f"{corner}, long")
        axis.plot(temperatures, [darktemp.share_pct(i, darktemp.SHORT_CAPTURE) for _, i in points], "--",
                  label=f"{corner}, short")
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("share of the 40000 e- well (%)")
    axis.set_title("Net pd node current of a dark pixel, negative fills the node", fontsize=8)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(out, "darkshare.png"))


def power(run, corner, clocks, vdd):
    """Currents of a column and its share of colbias, awake and asleep, and the energy of one pixel read on silicon."""
    read = values(Path(run, "spec", "column", f"{corner}_iph_0", "run.log").read_text(), POWER_NAMES)
    sleep = values(Path(run, "spec", "powerdown", corner, "run.log").read_text(), STANDBY_NAMES)
    row = clocks["silicon_clocks_per_row"]
    read_clocks = clocks["compressed_clocks_per_row"]
    bias_awake = clocks["silicon_bias_awake_clocks_per_row"]
    # The compressed row holds the read and the 13-clock sleep between its captures, so its average stands for
    # that many clocks of a silicon row.
    column_charge = read["column_current_ua"] * 1e-6 * read_clocks + sleep["idle_standby_na"] * 1e-9 * (row - read_clocks)
    bias_charge = (sleep["bias_ua"] * bias_awake + sleep["bias_standby_ua"] * (row - bias_awake)) * 1e-6 / COLUMNS
    average = (column_charge + bias_charge) / row
    return {
        "column_read_ua": read["column_current_ua"],
        "column_sleep_na": sleep["idle_standby_na"],
        "bias_awake_ua": sleep["bias_ua"],
        "bias_standby_ua": sleep["bias_standby_ua"],
        "array_sleep_na": sleep["array_sleep_na_per_column"],
        "average_na": average * 1e9,
        "energy_nj": vdd * average * row * CLOCK * 1e9,
    }


def tables(run, figures_by_corner, powers, source):
    lines = [f"Generated by scripts/plots.py from {source}.", "", "**Model parameters, from the model bench's own block runs at each corner**", "",
             "| Parameter | Unit | " + " | ".join(figures_by_corner) + " |", "|---|---|" + "---|" * len(figures_by_corner)]
    for name, text, unit, form in MODEL_ROWS:
        lines.append(f"| {text} | {unit} | " + " | ".join(form.format(f[name]) for f in figures_by_corner.values()) + " |")
    lines += ["", "**Current and energy, one column with its 320th of colbias**", "",
              "| Figure | Unit | " + " | ".join(powers) + " |", "|---|---|" + "---|" * len(powers)]
    rows = [("column_read_ua", "Column, average over a read", "uA", "{:.2f}"),
            ("column_sleep_na", "Column asleep", "nA", "{:.3f}"),
            ("bias_awake_ua", "colbias awake (whole array)", "uA", "{:.0f}"),
            ("bias_standby_ua", "colbias in standby (whole array)", "uA", "{:.2f}"),
            ("array_sleep_na", "Array asleep, a column with its colbias share", "nA", "{:.1f}"),
            ("average_na", "Average over a silicon row", "nA", "{:.1f}"),
            ("energy_nj", "Energy a pixel read (one 1.88 ms row)", "nJ", "{:.3f}")]
    for name, text, unit, form in rows:
        lines.append(f"| {text} | {unit} | " + " | ".join(form.format(p[name]) for p in powers.values()) + " |")

    lines += ["", "**Seam, all 320 comparators deciding on the vth line (seam bench)**", "",
              "| Figure | Unit | " + " | ".join(figures_by_corner) + " |", "|---|---|" + "---|" * len(figures_by_corner)]
    seams = {corner: values(Path(run, "spec", "seam", corner, "post.log").read_text(), [name for name, *_ in SEAM_ROWS])
             for corner in figures_by_corner}
    for name, text, unit, form in SEAM_ROWS:
        lines.append(f"| {text} | {unit} | " + " | ".join(form.format(seam[name]) for seam in seams.values()) + " |")

    lines += ["", "**Dark charge of a pixel read in real time (pixel bench), share of the 40000 e- well**", "",
              "| Corner | Net node current at the replica's bias (fA) | Long capture, 30 ms | Short capture, 1.875 ms |",
              "|---|---|---|---|"]
    for corner in figures_by_corner:
        dark = values(Path(run, "spec", "pixel", corner, "run.log").read_text(), DARK_NAMES)
        lines.append(f"| {corner} | {dark['node_current_fa']:.2f} | {dark['dark_long_pct']:.2f} % | {dark['dark_short_pct']:.2f} % |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/aurcol")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    arguments = parser.parse_args()
    run = Path(arguments.run)
    try:
        commit, stamp = results.origin(run)
        source = (f"`signoff run signoff/aurcol.toml` of {stamp:%Y-%m-%d %H:%M} UTC on commit {commit}, "
                  f"whose verdict was SIGNOFF {results.verdict(run / 'report.json')}")
        runs = {corner: model_run(run, corner) for corner in CORNERS}
        clocks = values((run / "spec" / "logic" / "tt" / "command.log").read_text(), CLOCKS)
        limits = tomllib.loads(Path("signoff/aurcol.limits.toml").read_text())
        vdd = {corner["name"]: corner["vdd"] for corner in limits["corner"]}
        powers = {corner: power(run, corner, clocks, vdd[corner]) for corner in CORNERS}
        short = f"run of {stamp:%Y-%m-%d} on {commit}"
        transfer_curve(runs["tt"][0], runs["tt"][1], f"model bench at tt, {short}", arguments.out)
        snr_curves({corner: parameters for corner, (_, parameters, _) in runs.items()}, short, arguments.out)
        dark_share_curve(run, arguments.out)
        text = tables(run, {corner: figures for corner, (_, _, figures) in runs.items()}, powers, source)
        sheet = Path(arguments.datasheet)
        document = sheet.read_text()
        if BEGIN not in document or END not in document:
            raise BenchError(f"{sheet} has no {BEGIN} ... {END} block")
        head, rest = document.split(BEGIN, 1)
        sheet.write_text(head + BEGIN + "\n" + text + "\n" + END + rest.split(END, 1)[1])
    except (OSError, KeyError, ValueError, BenchError, model.ModelError, darktemp.SweepError, results.ResultsError) as error:
        sys.exit(f"plots: {error}")
    print(f"transfer.png, snr.png, darkshare.png and the datasheet's tables from {run}")


if __name__ == "__main__":
    main()
