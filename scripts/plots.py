#!/usr/bin/env python3
"""Draws the datasheet's main curves from the model bench of the last whole sign-off run. The PNGs are generated."""

import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from aurcol import model  # noqa: E402
from aurcol.logread import BenchError, values  # noqa: E402

POINT = re.compile(r"^\* point\s+(\S+) fA\s+model\s+(\S+) mV\s+transistors\s+(\S+) mV")
NAMES = ["conversion_gain_uv", "k_eff", "output_offset_mv", "q_sat_e", "column_swing_v", "reset_noise_e",
         "dark_current_fa", "read_noise_budget_uv", "offset_fpn_budget_mv", "bank_mismatch_budget_pct"]


def read_run(log):
    text = log.read_text()
    points = [tuple(float(word) for word in match.groups()) for match in map(POINT.match, text.splitlines()) if match]
    if len(points) < 3:
        raise BenchError(f"{log} holds fewer than three transfer points")
    found = values(text, NAMES)
    parameters = model.Parameters(
        conversion_gain_uv=found["conversion_gain_uv"], bank_gain=found["k_eff"],
        output_offset_v=found["output_offset_mv"] / 1e3, q_sat=found["q_sat_e"], swing_v=found["column_swing_v"],
        read_noise_uv=found["read_noise_budget_uv"], reset_noise_e=found["reset_noise_e"],
        offset_fpn_mv=found["offset_fpn_budget_mv"], bank_mismatch_pct=found["bank_mismatch_budget_pct"],
        dark_current=found["dark_current_fa"] * 1e-15).check()
    return points, parameters


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/aurcol")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    log = Path(arguments.run, "spec", "model", arguments.corner, "command.log")
    try:
        points, parameters = read_run(log)
    except (OSError, BenchError, model.ModelError) as error:
        sys.exit(f"plots: {error}")
    commit = subprocess.run(["git", "-C", str(log.parent), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    stamp = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    source = f"model bench, signoff run of {stamp} on {commit or 'an uncommitted tree'}, {arguments.corner}"

    # TRANSFER CURVE
    top = 0.95 * model.largest_current(parameters)
    currents = [top * k / 400 for k in range(401)]
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axis.plot([i * 1e15 for i in currents],
              [1e3 * model.delivered(model.picked(i, parameters)[1], parameters) for i in currents], label="model")
    axis.plot([p[0] for p in points], [p[2] for p in points], "o", markersize=4, label="transistors")
    axis.set_xscale("symlog", linthresh=100)
    axis.set_xlabel("photocurrent on silicon (fA)")
    axis.set_ylabel("delivered S1 - S0 (mV)")
    axis.set_title("Column transfer curve, " + source, fontsize=7)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(arguments.out, "transfer.png"))

    # SNR AND THE SEAM
    low = model.smallest_current(parameters)
    currents = [low * (top / low) ** (k / 400) for k in range(401)]
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axis.plot([i * 1e15 for i in currents], [model.snr(i, parameters) for i in currents], label="merged, ratio 16")
    single = [i for i in currents if i < model.seam_current(parameters)]
    axis.plot([i * 1e15 for i in single], [model.snr_capture(i, parameters.t_long, parameters) for i in single],
              "--", label="long capture alone")
    axis.set_xscale("log")
    axis.set_xlabel("photocurrent on silicon (fA)")
    axis.set_ylabel("SNR (dB)")
    axis.set_title(f"SNR, DR {model.dynamic_range_db(parameters):.1f} dB, " + source, fontsize=7)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(Path(arguments.out, "snr.png"))
    print(f"transfer.png and snr.png from {log}")


if __name__ == "__main__":
    main()
