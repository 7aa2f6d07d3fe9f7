#!/usr/bin/env python3
"""gm/ID tables of the 1.8 V devices at the three corners"""

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.3, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.3, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.3, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "slow_cold": ("ss", 1.62, -40),
    "fast_hot": ("ff", 1.98, 125),
}
WIDTH = 5.0
COLUMNS = ["l_um", "vgs", "vds", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat"]


def deck(device, polarity, lengths, process, vdd, temp, out):
    """One ngspice deck that sweeps Vgs at Vds = vdd/2 for every length."""
    sign = 1 if polarity == "n" else -1
    lib = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    area = WIDTH * 0.29
    lines = [
        f"* gm/ID sweep {device} {process}",
        f".lib {lib} {process}",
        f".temp {temp}",
        f"vd d 0 {sign * vdd / 2}",
        "vg g 0 0",
    ]
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 "
                     f"ad={area} as={area} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    saves = []
    for index in range(len(lengths)):
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"{inner}[id]", f"{inner}[gm]", f"{inner}[gds]", f"{inner}[cgg]", f"{inner}[vth]", f"{inner}[vdsat]"]
    lines.append("save " + " ".join(saves))
    lines.append(f"dc vg 0 {sign * vdd} {sign * 0.01}")
    lines.append(f"wrdata {out} " + " ".join(saves))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner):
    polarity, lengths = DEVICES[device]
    process, vdd, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder, "sweep.txt")
        path = Path(folder, "sweep.sp")
        path.write_text(deck(device, polarity, lengths, process, vdd, temp, out))
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
        if done.returncode != 0 or not out.exists():
            sys.exit(f"gmid: ngspice failed for {device} at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        data = np.loadtxt(out, skiprows=1)
    rows = []
    vgs = data[:, 0]
    for index, length in enumerate(lengths):
        block = data[:, 1 + 6 * index:7 + 6 * index]
        current, gm, gds, cgg, vth, vdsat = (np.abs(block[:, k]) for k in range(6))
        for point in range(len(vgs)):
            if current[point] < 1e-12:
                continue
            rows.append([length, abs(vgs[point]), vdd / 2, current[point] / WIDTH, gm[point] / current[point],
                         gm[point] / max(gds[point], 1e-15), gm[point] / (2 * np.pi * max(cgg[point], 1e-18)),
                         vth[point], vdsat[point]])
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    # Run each device and corner
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: sweep(*job), jobs)))

    # Write one table a device and corner
    for (device, corner), rows in results.items():
        path = folder / f"{device}.{corner}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows([[f"{value:.6g}" for value in row] for row in rows])
        print(f"gmid: wrote {path} ({len(rows)} points)")


if __name__ == "__main__":
    main()
