#!/usr/bin/env python3
# Channel loss plot
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench import spice  # noqa: E402
from model import channel  # noqa: E402

OUTPUT = channel.ROOT / "doc" / "channel_loss.png"
F_STOP = 3.2e9
POINTS = 321
FLOOR_DB = -60
COLOURS = {"short": "tab:blue", "long": "tab:red"}


def ladder_ac(fibre, folder):
    deck = f"""ladder ac sweep
.include {channel.ladder_path(fibre)}
vin in 0 dc 0 ac 1
xchannel in out channel_{fibre}
.control
ac lin {POINTS} 10meg {F_STOP:.6e}
wrdata ac.txt v(out)
.endc
.end
"""
    data = spice.run(deck, folder, outputs=("ac.txt",)).data["ac.txt"]
    return data["frequency"], data["v(out)"]


def main():
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    f = np.linspace(0.0, F_STOP, 641)

    with tempfile.TemporaryDirectory(prefix="plot_channel_") as scratch:
        for fibre in channel.FIBRES:
            colour = COLOURS[fibre]
            target = 20 * np.log10(np.maximum(np.abs(channel.response(f, fibre)), 1e-12))
            axes.plot(f / 1e9, target, color=colour, lw=2.0, alpha=0.5, label=f"{fibre}, target")

            # Run the generated ladder through ngspice
            print(f"{fibre}: running ngspice .ac on {channel.ladder_path(fibre).relative_to(channel.ROOT)}")
            f_spice, h_spice = ladder_ac(fibre, Path(scratch) / fibre)
            ladder = 20 * np.log10(np.abs(h_spice))
            axes.plot(f_spice / 1e9, ladder, color=colour, lw=1.0, ls="--", label=f"{fibre}, SPICE ladder")

            loss = -np.interp(channel.F_NYQUIST, f_spice, ladder)
            print(f"{fibre}: ladder loss {loss:.3f} dB at 800 MHz")

    axes.axvline(channel.F_NYQUIST / 1e9, color="0.4", lw=0.8, ls=":")
    axes.text(channel.F_NYQUIST / 1e9 + 0.04, FLOOR_DB + 4, "800 MHz", color="0.3", fontsize=8)
    axes.set_xlim(0, F_STOP / 1e9)
    axes.set_ylim(FLOOR_DB, 3)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|H| (dB)")
    axes.set_title("Channel response, target and ngspice .ac of the ladder", fontsize=10)
    axes.grid(True, lw=0.4, alpha=0.5)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(channel.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
