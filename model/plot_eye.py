#!/usr/bin/env python3
"""Lane eye plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_eye.py LANE_NPZ PNG")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"plot_eye: reading {source}")
    data = np.load(source)
    t, ui = data["t"], float(data["ui"])
    times, halves, usable = data["times"], data["halves"], data["usable"]

    # fold two UI around each sampling instant of the compared bits
    span = np.linspace(-ui, ui, 161)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for half, name, colour in ((0, "even", "tab:blue"), (1, "odd", "tab:orange")):
        trace = data[name]
        for instant in times[usable & (halves == half)]:
            if instant - ui < t[0] or instant + ui > t[-1]:
                continue
            axes.plot(span * 1e12, np.interp(instant + span, t, trace) * 1e3, color=colour,
                      alpha=0.15, linewidth=0.7)
        axes.plot([], [], color=colour, label=f"{name} summer")
    axes.axvline(0, color="black", linewidth=0.8, linestyle="--", label="sampling instant")
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(f"Transistor lane, {data['corner']} corner, long fibre, 200 uA pp")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_eye: wrote {target}")


if __name__ == "__main__":
    main()
