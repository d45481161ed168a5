#!/usr/bin/env python3
# TIA superposition pulses
import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import spice  # noqa: E402
from bench.blocks import pulse, superposition  # noqa: E402
from bench.blocks.slice import UI, mean_code  # noqa: E402
from model import channel, prbs  # noqa: E402

# Operating-point options of the slice decks, which bench/slice_bench.inc holds for them
OPERATING_POINT = ".options rshunt=1e12 noopiter"
MODES = {"long": {"pp_ua": 200.0, "ctle": 5, "divide": 0},
         "short": {"pp_ua": 400.0, "ctle": 0, "divide": 2}}
HEIGHTS = {"full": 1.0, "quarter": superposition.QUARTER}
PROBE = "@n.x{copy}.xtia.xm2.nsg13_lv_pmos[ids]"


def copies():
    """Every case and height of the superposition figure, in deck order."""
    return [(case, height) for case in superposition.CASES for height in HEIGHTS]


def code_nodes(code, count):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(count))


def frontend(mode):
    """Channel, photodiode, pad and both TIAs with rdac, bias and a ctle_stage load, per copy."""
    rdac = code_nodes(mean_code(mode["pp_ua"]), 8)
    ctle = code_nodes(mode["ctle"], 4).split()
    divide = " ".join("vdd" if mode["divide"] >> bit & 1 else "0" for bit in range(2))
    return f"""
.subckt frontend bits out rep vdd pdbias
Xchannel bits x channel
Xpd x pad pdbias photodiode pp={mode['pp_ua']:g}u
Xpad pad in vdd 0 pad_esd

* 20 uA reference with a real source impedance
Iref vdd iref 20u
Rref vdd iref 1meg
Cref iref 0 0.5p
Xbias iref vb isink isinkf repsink irdac ictle1 ictle2 isume isumo vdd 0 bias

* signal TIA with its divider and rdac at the mean code, replica with its sink in bias
Xtia in out vb isink isinkf vdd 0 tia
Xdiv in vb isink {divide} vdd 0 divider
Xrdac in {rdac} irdac vdd 0 rdac
Xrep repsink rep vb isink isinkf vdd 0 tia

* first CTLE stage at the fibre's code and the top load code, other bias outputs on diodes
XRCM vdd vload1 0 rsil w=0.5u l=46u m=2
Xctle out rep ctlep ctlen {ctle[2]} {ctle[3]} {ctle[0]} {ctle[1]} vdd vdd ictle1 vload1 vdd 0 ctle_stage
XL2 ictle2 ictle2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3 isume isume 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL4 isumo isumo 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends frontend
"""


def deck(corner, fibre):
    """Four front ends, one a case and height, each fed its own bit of light."""
    mode = MODES[fibre]
    bits = np.zeros(pulse.PULSE_BITS, dtype=np.uint8)
    bits[pulse.PULSE_BIT] = 1
    stop = pulse.PULSE_BITS * UI + channel.FIBRE_DELAY
    channel_text = (ROOT / "bench" / f"channel_{fibre}.sp").read_text()
    channel_text = channel_text.replace(f"channel_{fibre}", "channel")

    lines = [f"TIA superposition pulses, {fibre} fibre",
             f".include {ROOT / 'bench' / 'corners' / f'{corner}.inc'}"]
    lines += [f".include {ROOT / path}" for path in
              ("spice/pad_esd.sp", "spice/tia.sp", "spice/divider.sp", "spice/bias.sp", "spice/rdac.sp",
               "spice/ctle_stage.sp", "bench/photodiode.sp")]
    lines += [channel_text, frontend(mode), "VDD vdd 0 {vdd}", "VPD pdbias 0 {vdd}"]

    # Light from each case's base by its height for one bit
    saves = []
    for index, (case, height) in enumerate(copies()):
        base, amplitude = superposition.CASES[case]
        times, values = prbs.pwl(bits, UI, v0=base, v1=base + amplitude * HEIGHTS[height])
        lines.append(spice.pwl_source(f"Vbits{index}", f"src{index}", "0", times, values))
        lines.append(f"Rbits{index} src{index} bits{index} 50")
        lines.append(f"X{index} bits{index} out{index} rep{index} vdd pdbias frontend")
        saves += [f"v(out{index})", f"v(rep{index})", PROBE.format(copy=index)]

    names = []
    for index in range(len(copies())):
        names += [f"d{index}", f"m{index}"]
    lets = [f"let d{index} = v(out{index}) - v(rep{index})" for index in range(len(copies()))]
    lets += [f"let m{index} = {PROBE.format(copy=index)}" for index in range(len(copies()))]
    lines += [".options klu", OPERATING_POINT, ".control", "save " + " ".join(saves),
              f"tran 5p {stop} 0 {pulse.PULSE_STEP}", *lets,
              "wrdata pulses.dat " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines)


def records(data, fibre):
    """(t, mV) of each copy's pulse against its own level before the light arrives, and M2 in uA."""
    record = spice.distinct_times(data)
    t = record["time"]
    arrival = pulse.PULSE_BIT * UI + channel.FIBRE_DELAY - 4.0 * channel.sigma(fibre)
    window = (t >= arrival - 2 * UI) & (t <= arrival)
    if np.count_nonzero(window) < 2:
        raise spice.SpiceError("the record holds no baseline before the light arrives")
    pulses, m2 = {}, {}
    for index, key in enumerate(copies()):
        trace = record[f"d{index}"]
        pulses[key] = (t - pulse.PULSE_BIT * UI, 1e3 * (trace - np.mean(trace[window])))
        m2[key] = 1e6 * np.abs(record[f"m{index}"])
    return pulses, m2


def run_fibre(corner, fibre, folder):
    print(f"tia_pulse: {fibre} fibre at {corner}, four pulses in one deck", flush=True)
    result = spice.run(deck(corner, fibre), Path(folder) / fibre, outputs=("pulses.dat",))
    pulses, m2 = records(result.data["pulses.dat"], fibre)
    figures = superposition.figures_of(pulses)
    figures["m2_min_ua"] = float(min(np.min(trace) for trace in m2.values()))
    figures["m2_ones_ua"] = float(m2[("falling", "full")][0])
    figures["m2_zeros_ua"] = float(m2[("rising", "full")][0])
    return figures


def main():
    parser = argparse.ArgumentParser(description="TIA output superposition gap against the replica")
    parser.add_argument("--corner", default="typical", help="name of a file in bench/corners")
    parser.add_argument("--fibre", choices=[*MODES, "both"], default="both")
    parser.add_argument("--folder", default=str(ROOT / "build" / "tia_pulse"))
    arguments = parser.parse_args()
    if not (ROOT / "bench" / "corners" / f"{arguments.corner}.inc").is_file():
        parser.error(f"no corner file bench/corners/{arguments.corner}.inc")

    fibres = list(MODES) if arguments.fibre == "both" else [arguments.fibre]
    folder = Path(arguments.folder) / arguments.corner
    with ThreadPoolExecutor(max_workers=len(fibres)) as pool:
        results = dict(zip(fibres, pool.map(lambda fibre: run_fibre(arguments.corner, fibre, folder), fibres)))

    for fibre, figures in results.items():
        for case in superposition.CASES:
            print(f"{fibre}_{case}_gap_pct = {figures[case]['gap_pct']:.3f}")
            print(f"{fibre}_{case}_gap_cursor = {figures[case]['gap_cursor']}")
            print(f"{fibre}_{case}_main_mv = {figures[case]['main_mv']:.3f}")
        print(f"{fibre}_gap_pct = {figures['superposition_pct']:.3f}")
        print(f"{fibre}_m2_min_ua = {figures['m2_min_ua']:.2f}")
        print(f"{fibre}_m2_ones_ua = {figures['m2_ones_ua']:.2f}")
        print(f"{fibre}_m2_zeros_ua = {figures['m2_zeros_ua']:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tia_pulse: ngspice took {usage.ru_utime + usage.ru_stime:.1f} CPU seconds", flush=True)


if __name__ == "__main__":
    main()
