#!/usr/bin/env python3
"""Inverter delay tables for sg13_lv MOS"""

import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench import spice  # noqa: E402

OUT_DIR = ROOT / "build" / "tables"
RUN_DIR = OUT_DIR / "delay"
CORNER = ROOT / "bench" / "corners" / "typical.inc"

NMOS_WIDTHS_UM = [0.5, 1.0, 2.0, 4.0]
PMOS_RATIO = 2.0
LENGTH_UM = 0.13
FANOUTS = [1, 2, 4, 8]
LOADS_FF = [2, 5, 10, 20, 50]
PERIOD_PS = 2000
EDGE_PS = 30
COLUMNS = ["Wn_um", "Wp_um", "load", "fanout", "C_load_fF", "tphl_ps", "tplh_ps",
           "tp_ps", "fall_ps", "rise_ps"]


def mos(name, drain, gate, source, kind, width):
    diffusion = width * 0.34
    perimeter = 2 * (width + 0.34)
    return (f"{name} {drain} {gate} {source} {source} sg13_lv_{kind} w={width:g}u "
            f"l={LENGTH_UM}u ng=1 as={diffusion:g}p ad={diffusion:g}p "
            f"ps={perimeter:g}u pd={perimeter:g}u")


def inverter(name, out, inp, width):
    return [mos(f"XN{name}", out, inp, "0", "nmos", width),
            mos(f"XP{name}", out, inp, "vdd", "pmos", width * PMOS_RATIO)]


def cases():
    for width in NMOS_WIDTHS_UM:
        for fanout in FANOUTS:
            yield {"width": width, "load": "fanout", "fanout": fanout, "cap": 0.0}
        for cap in LOADS_FF:
            yield {"width": width, "load": "cap", "fanout": 0, "cap": float(cap)}


def write_deck(case_list, first=0):
    """One deck for the cases given, numbered from first."""
    lines = ["inverter delay sweep", f".include {CORNER}",
             "VDD vdd 0 {vdd}",
             f"VIN src 0 pulse(0 {{vdd}} 100p {EDGE_PS}p {EDGE_PS}p "
             f"{PERIOD_PS / 2 - EDGE_PS}p {PERIOD_PS}p)"]
    measures = []
    for index, case in enumerate(case_list, start=first):
        width = case["width"]
        tag = f"c{index}"
        # Shape the input edge with two stages that carry the same fan-out as the stage under test.
        shaping_fanout = case["fanout"] if case["load"] == "fanout" else 4
        lines += inverter(f"{tag}a", f"{tag}_a", "src", width)
        lines += inverter(f"{tag}b", f"{tag}_in", f"{tag}_a", width)
        for dummy in range(shaping_fanout - 1):
            lines += inverter(f"{tag}ad{dummy}", f"{tag}_ad{dummy}", f"{tag}_a", width)
            lines += inverter(f"{tag}bd{dummy}", f"{tag}_bd{dummy}", f"{tag}_in", width)
        lines += inverter(f"{tag}dut", f"{tag}_out", f"{tag}_in", width)
        if case["load"] == "fanout":
            for load in range(case["fanout"]):
                lines += inverter(f"{tag}l{load}", f"{tag}_l{load}", f"{tag}_out", width)
                lines += inverter(f"{tag}m{load}", f"{tag}_m{load}", f"{tag}_l{load}", width)
        else:
            lines.append(f"XC{tag} {tag}_out 0 cparasitic c={case['cap']:g}f")

        # Measure the second period so the start-up edge is left out.
        start = PERIOD_PS * 1e-12
        half = "'vdd/2'"
        low, high = "'0.2*vdd'", "'0.8*vdd'"
        measures += [
            f".meas tran {tag}_tphl trig v({tag}_in) val={half} rise=1 td={start:g} "
            f"targ v({tag}_out) val={half} fall=1 td={start:g}",
            f".meas tran {tag}_tplh trig v({tag}_in) val={half} fall=1 td={start:g} "
            f"targ v({tag}_out) val={half} rise=1 td={start:g}",
            f".meas tran {tag}_fall trig v({tag}_out) val={high} fall=1 td={start:g} "
            f"targ v({tag}_out) val={low} fall=1 td={start:g}",
            f".meas tran {tag}_rise trig v({tag}_out) val={low} rise=1 td={start:g} "
            f"targ v({tag}_out) val={high} rise=1 td={start:g}",
        ]
    lines += measures
    lines += [f".tran 1p {2.2 * PERIOD_PS:g}p", ".end", ""]
    return "\n".join(lines)


def run_decks(case_list):
    """One ngspice run for each width, four at once, since the step follows the fastest case."""
    print("delay: running ngspice on the inverter sweep, one deck a width", flush=True)
    groups = []
    for width in NMOS_WIDTHS_UM:
        indices = [index for index, case in enumerate(case_list) if case["width"] == width]
        if indices != list(range(indices[0], indices[-1] + 1)):
            sys.exit("delay: the cases of one width are not consecutive")
        groups.append((width, indices[0], [case_list[index] for index in indices]))
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        logs = pool.map(lambda group: spice.run(write_deck(group[2], group[1]),
                                                RUN_DIR / f"wn{group[0]:g}").log, groups)
        return "\n".join(logs)


def read_measures(log, count):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(c\d+_\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    # A failed .meas prints no value, so every expected name must be present.
    missing = [f"c{index}_{name}" for index in range(count)
               for name in ("tphl", "tplh", "fall", "rise")
               if f"c{index}_{name}" not in values]
    if missing:
        sys.exit(f"delay: measures failed: {' '.join(missing[:8])}")
    return values


def build_table(case_list, values):
    table = []
    for index, case in enumerate(case_list):
        tag = f"c{index}"
        tphl, tplh = values[f"{tag}_tphl"] * 1e12, values[f"{tag}_tplh"] * 1e12
        table.append([case["width"], case["width"] * PMOS_RATIO, case["load"], case["fanout"],
                      case["cap"], tphl, tplh, (tphl + tplh) / 2,
                      values[f"{tag}_fall"] * 1e12, values[f"{tag}_rise"] * 1e12])
    return table


def write_csv(table):
    path = OUT_DIR / "delay_inv.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow([f"{row[0]:g}", f"{row[1]:g}", row[2], row[3], f"{row[4]:g}"]
                            + [f"{value:.2f}" for value in row[5:]])
    return path


def summarize(table):
    print(f"delay: {'Wn':>4} {'load':>8} {'tphl':>7} {'tplh':>7} {'tp':>7} {'fall':>7} {'rise':>7}")
    for row in table:
        load = f"FO{row[3]}" if row[2] == "fanout" else f"{row[4]:g}fF"
        print(f"delay: {row[0]:4g} {load:>8} " + " ".join(f"{value:7.1f}" for value in row[5:]))
    fo4 = [row[7] for row in table if row[2] == "fanout" and row[3] == 4]
    print(f"delay: FO4 delay {min(fo4):.1f} to {max(fo4):.1f} ps over the widths")

    # Fit delay against load capacitance per width for a drive resistance figure.
    for width in NMOS_WIDTHS_UM:
        points = [(row[4], row[7]) for row in table if row[0] == width and row[2] == "cap"]
        (c_low, t_low), (c_high, t_high) = points[0], points[-1]
        slope = (t_high - t_low) / (c_high - c_low)
        print(f"delay: Wn={width:g} um  {slope:.2f} ps/fF  (Reff {slope * 1e3 / 0.69:.0f} ohm)")


def main():
    case_list = list(cases())
    values = read_measures(run_decks(case_list), len(case_list))
    table = build_table(case_list, values)
    path = write_csv(table)
    print(f"delay: wrote {path.relative_to(ROOT)} ({len(table)} rows)")
    summarize(table)


if __name__ == "__main__":
    main()
