"""gm/ID table look-up"""

import argparse
import csv
from pathlib import Path

import numpy as np


def table(device, corner, folder="build/gmid"):
    path = Path(folder, f"{device}.{corner}.csv")
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make gmid")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def at(device, corner, length, gm_id, folder="build/gmid"):
    """Operating point of a device of the given length at the given gm/ID, in strong-to-moderate inversion."""
    data = table(device, corner, folder)
    lengths = np.unique(data["l_um"])
    if not np.any(np.isclose(lengths, length)):
        raise ValueError(f"{device} has no table at L = {length} um; lengths are {', '.join(f'{x:g}' for x in lengths)}")
    pick = np.isclose(data["l_um"], length)
    order = np.argsort(data["gm_id"][pick])
    result = {}
    for key in ("vgs", "id_per_w", "gm_gds", "ft_hz", "vth", "vdsat"):
        result[key] = float(np.interp(gm_id, data["gm_id"][pick][order], data[key][pick][order]))
    return result


def main():
    parser = argparse.ArgumentParser(description="Print a device's operating point at a gm/ID")
    parser.add_argument("device")
    parser.add_argument("length", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("--corner", action="append")
    arguments = parser.parse_args()
    for corner in arguments.corner or ["tt", "slow_cold", "fast_hot"]:
        point = at(arguments.device, corner, arguments.length, arguments.gm_id)
        print(f"{arguments.device} L={arguments.length:g} gm/ID={arguments.gm_id:g} {corner}: "
              + " ".join(f"{key}={value:.4g}" for key, value in point.items()))


if __name__ == "__main__":
    main()
