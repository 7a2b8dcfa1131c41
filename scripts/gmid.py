#!/usr/bin/env python3
"""gm/ID tables of the kit's core devices at tt and 27 C, for sizing."""

import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

DEVICES = {
    "nfet_01v8": ("n", 0.15),
    "nfet_01v8_lvt": ("n", 0.35),
    "pfet_01v8": ("p", 0.15),
}
LENGTHS = [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]
WIDTH = 5.0
VDS = 0.9
QUANTITIES = ["id", "gm", "gds", "vth", "cgg"]


def deck(device, kind, length, lib):
    name = f"sky130_fd_pr__{device}"
    sign = "" if kind == "n" else "-"
    area = WIDTH * 0.29
    lines = [
        f"* gm/ID sweep of {device} at L = {length}",
        f".lib {lib} tt",
        ".temp 27",
        f"VD d 0 {sign}{VDS}",
        "VG g 0 0",
        f"XM d g 0 0 {name} w={WIDTH} l={length} ad={area} as={area} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}",
        ".control",
        "set num_threads=1",
        f"dc VG 0 {sign}1.8 {sign}0.01",
    ]
    probe = f"m.xm.m{name}"
    for quantity in QUANTITIES:
        lines.append(f"let {quantity}_v = abs(@{probe}[{quantity}])")
    lines.append("wrdata sweep.txt " + " ".join(f"{quantity}_v" for quantity in QUANTITIES))
    lines += [".endc", ".end"]
    probes = [f".save @{probe}[{quantity}]" for quantity in QUANTITIES]
    return "\n".join(lines[:6] + probes + lines[6:]) + "\n"


def sweep(device, kind, length, lib, folder):
    work = folder / f"{device}_{length}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.sp").write_text(deck(device, kind, length, lib))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    table = work / "sweep.txt"
    if done.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice failed on {device} L={length}: {done.stdout[-400:]} {done.stderr[-400:]}")
    rows = []
    for line in table.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        # wrdata repeats the sweep value before each vector
        vgs, values = abs(float(words[0])), [float(word) for word in words[1::2]]
        rows.append((vgs, *values))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    arguments = parser.parse_args()
    lib = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    if not lib.exists():
        sys.exit(f"no kit models at {lib}")
    folder = Path(arguments.out)
    jobs = {(device, length): (device, kind, length, lib, folder / "runs")
            for device, (kind, shortest) in DEVICES.items() for length in LENGTHS if length >= shortest}
    with concurrent.futures.ProcessPoolExecutor(os.cpu_count()) as pool:
        results = dict(zip(jobs, pool.map(sweep, *zip(*jobs.values()))))
    for device in DEVICES:
        out = ["L_um,VGS_V,ID_per_W_uA_um,gm_ID_per_V,gm_gds,vth_V,cgg_per_W_fF_um"]
        for length in [length for name, length in results if name == device]:
            for vgs, current, gm, gds, vth, cgg in results[(device, length)]:
                if current <= 0 or gds <= 0:
                    continue
                out.append(f"{length},{vgs:.3f},{current / WIDTH * 1e6:.5g},{gm / current:.4g},{gm / gds:.4g},{vth:.4f},{cgg / WIDTH * 1e15:.4g}")
        (folder / f"{device}.csv").write_text("\n".join(out) + "\n")
        print(f"{device}: {len(out) - 1} points in {folder / (device + '.csv')}")


if __name__ == "__main__":
    main()
