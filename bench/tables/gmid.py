#!/usr/bin/env python3
"""gm/ID tables for sg13_lv MOS"""

import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench import spice  # noqa: E402

OUT_DIR = ROOT / "build" / "tables"
RUN_DIR = OUT_DIR / "gmid"
CORNER = ROOT / "bench" / "corners" / "typical.inc"

LENGTHS_UM = [0.13, 0.26, 0.5, 1.0]
WIDTH_UM = 10.0
VDS = 0.6
VGS_START, VGS_STOP, VGS_STEP = 0.15, 1.2, 0.01
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]
COLUMNS = ["L_um", "VGS_V", "ID_per_W_A_per_um", "gm_per_ID_1_per_V",
           "gds_per_ID_1_per_V", "fT_Hz", "Cgg_per_W_F_per_um"]


def instance_name(kind, index):
    return f"@n.xm{index}.nsg13_lv_{kind}"


def write_deck(kind):
    # Drive the PMOS with negative gate and drain voltages so one sweep serves both types.
    sign = 1 if kind == "nmos" else -1
    lines = [f"gm/ID sweep {kind}", f".include {CORNER}"]
    for index, length in enumerate(LENGTHS_UM):
        diffusion = WIDTH_UM * 0.34
        perimeter = 2 * (WIDTH_UM + 0.34)
        lines.append(
            f"XM{index} d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length}u ng=1 "
            f"as={diffusion}p ad={diffusion}p ps={perimeter}u pd={perimeter}u")
    lines += [f"VD d 0 {sign * VDS}", "VG g 0 0", ".control"]
    saves = [f"{instance_name(kind, index)}[{quantity}]"
             for index in range(len(LENGTHS_UM)) for quantity in QUANTITIES]
    lines.append("save " + " ".join(saves))
    if sign > 0:
        lines.append(f"dc VG {VGS_START} {VGS_STOP} {VGS_STEP}")
    else:
        lines.append(f"dc VG {-VGS_START} {-VGS_STOP} {-VGS_STEP}")
    lines.append(f"wrdata {kind}.dat " + " ".join(saves))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_sweep(kind):
    print(f"gmid: running ngspice on the {kind} sweep", flush=True)
    result = spice.run(write_deck(kind), RUN_DIR / kind, outputs=(f"{kind}.dat",))
    return result.data[f"{kind}.dat"]


def read_table(kind, data):
    sweep = data["v-sweep"]
    if sweep.size == 0:
        sys.exit(f"gmid: the {kind} sweep holds no points")
    table = []
    for index, length in enumerate(LENGTHS_UM):
        prefix = instance_name(kind, index)
        for point in range(sweep.size):
            value = {quantity: abs(data[f"{prefix}[{quantity}]"][point]) for quantity in QUANTITIES}
            current = value["ids"]
            if current <= 0:
                continue
            # Overlap caps are reported apart from the intrinsic cgg.
            gate_cap = value["cgg"] + value["cgsol"] + value["cgdol"]
            table.append([length, abs(sweep[point]), current / WIDTH_UM,
                          value["gm"] / current, value["gds"] / current,
                          value["gm"] / (2 * math.pi * gate_cap), gate_cap / WIDTH_UM])
    return table


def write_csv(kind, table):
    path = OUT_DIR / f"gmid_{kind}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow([f"{row[0]:g}", f"{row[1]:.3f}"] + [f"{value:.5g}" for value in row[2:]])
    return path


def summarize(kind, table):
    # Print the point nearest gm/ID = 10 at each length as a sanity line.
    for length in LENGTHS_UM:
        points = [row for row in table if row[0] == length]
        best = min(points, key=lambda row: abs(row[3] - 10))
        print(f"gmid: {kind} L={length:g} um  gm/ID={best[3]:.1f} at VGS={best[1]:.2f} V  "
              f"ID/W={best[2] * 1e6:.2f} uA/um  fT={best[5] / 1e9:.1f} GHz")


def main():
    for kind in ("nmos", "pmos"):
        table = read_table(kind, run_sweep(kind))
        path = write_csv(kind, table)
        print(f"gmid: wrote {path.relative_to(ROOT)} ({len(table)} rows)")
        summarize(kind, table)


if __name__ == "__main__":
    main()
