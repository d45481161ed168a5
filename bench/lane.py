#!/usr/bin/env python3
"""Sumlux transistor lane"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel, measure, prbs, spice  # noqa: E402

UI = 625e-12
LATENCY_BITS = 24
IREF = 20e-6
LEVELS = ["spice/afe.sp", "spice/dfe.sp", "spice/slice.sp"]


def bits_of(value, count, signed=False):
    """Static code bits, LSB first, as node names vdd or vss."""
    low, high = (-(1 << (count - 1)), (1 << (count - 1)) - 1) if signed else (0, (1 << count) - 1)
    if not low <= value <= high:
        raise ValueError(f"code {value} does not fit {count} {'signed ' if signed else ''}bits")
    value &= (1 << count) - 1
    return ["vdd" if value >> bit & 1 else "vss" for bit in range(count)]


def code_pins(codes):
    """Pins of the slice that carry static codes, in its port order."""
    tap = codes["tap"]
    pins = bits_of(codes["rdac"], 8) + bits_of(codes["ctle"], 4)
    pins += bits_of(abs(tap), 6) + ["vdd" if tap < 0 else "vss"] + ["vss"]
    for name in ("thr_d0", "thr_e0", "thr_d1", "thr_e1"):
        pins += bits_of(codes[name], 8, signed=True)
    return pins


def slice_instance(codes):
    """The slice with its codes tied, its words loaded by logic inputs."""
    words = [f"dq{bit}" for bit in range(8)] + [f"eq{bit}" for bit in range(8)]
    pins = ["pad", "ck0", "ck180", "iref", "rstb"] + code_pins(codes) + words
    pins += ["ck200", "ck100", "vdd", "vss"]
    lines = ["Xslice " + " ".join(pins[:5])]
    lines += ["+ " + " ".join(pins[start:start + 12]) for start in range(5, len(pins), 12)]
    lines[-1] += " slice"
    lines += [f"Xload{name} load{name} {name} vlogic vss sg13g2_inv_1" for name in words]
    lines += ["Xload200 load200 ck200 vlogic vss sg13g2_inv_4", "Xload100 load100 ck100 vlogic vss sg13g2_inv_2"]
    return "\n".join(lines)


def common(header, netlist, vdd):
    """Models, cells, levels and bench sources shared by both decks."""
    levels = "\n".join(f".include {ROOT / path}" for path in LEVELS)
    return f"""* Sumlux transistor lane
.include {header}
.include {netlist}
{levels}
.include {ROOT / 'bench' / 'photodiode.sp'}
.include sg13g2_stdcell.spice

* supplies: the slice, the logic inputs that load it, the photodiode bias, ground
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vpd pdbias 0 {vdd}
Vss vss 0 0

* 20 uA reference with a real source impedance
Iref vref iref {IREF}
Rref vref iref 1meg
Vref vref 0 {vdd}
Cref iref 0 0.5p
"""


def op_deck(header, netlist, vdd, codes):
    """Operating point of the front end at the mean photocurrent."""
    pp = codes["pp_ua"] * 1e-6
    return common(header, netlist, vdd) + f"""
* photodiode held at the mean light
Vx x 0 0.5
Xpd x pad pdbias photodiode pp={pp}

* clocks parked, divider in reset
Vck0 ck0 0 0
Vck180 ck180 0 {vdd}
Vrstb rstb 0 0

{slice_instance(codes)}

.control
op
let tiacm = v(xslice.xafe.tia_out)
let repcm = v(xslice.xafe.rep_out)
let gm2r1 = @n.xslice.xafe.xtia.xm2.nsg13_lv_pmos[gm] * @n.xslice.xafe.xtia.xr1.nr1[r_dc]
print tiacm repcm gm2r1
.endc
.end
"""


def tran_deck(header, netlist, vdd, codes, bits, stop):
    """PRBS7 through the channel and the whole slice."""
    pp = codes["pp_ua"] * 1e-6
    fibre = codes["fibre"]
    times, values = prbs.pwl(bits, UI)
    source = spice.pwl_source("Vbits", "bitsrc", "0", times, values)
    phase = codes["clock_phase_ps"] * 1e-12
    edge = 50e-12
    return common(header, netlist, vdd) + f"""
.include {ROOT / 'bench' / f'channel_{fibre}.sp'}

* PRBS7 into the channel and photodiode
{source}Rbits bitsrc bits 50
Xchannel bits x channel_{fibre}
Xpd x pad pdbias photodiode pp={pp}

* complementary 800 MHz clocks through 50 ohm
Vck0 ck0s 0 pulse(0 {vdd} {phase - edge / 2} {edge} {edge} {UI - edge} {2 * UI})
Vck180 ck180s 0 pulse({vdd} 0 {phase - edge / 2} {edge} {edge} {UI - edge} {2 * UI})
Rck0 ck0s ck0 50
Rck180 ck180s ck180 50

* divider reset released after 2 ns
Vrstb rstbs 0 pwl(0 0 2n 0 2.1n {vdd})
Rrstb rstbs rstb 1k

{slice_instance(codes)}

.options klu
.control
save v(ck0) v(ck180) v(ck200) v(xslice.xdfe.sume_p) v(xslice.xdfe.sume_n)
+ v(xslice.xdfe.sumo_p) v(xslice.xdfe.sumo_n) v(xslice.xafe.tia_out) v(xslice.xafe.rep_out)
+ {' '.join(f'v(dq{bit})' for bit in range(8))} i(vdd)
tran 5p {stop} 0 20p
let isupply = -i(vdd)
let even = v(xslice.xdfe.sume_p) - v(xslice.xdfe.sume_n)
let odd = v(xslice.xdfe.sumo_p) - v(xslice.xdfe.sumo_n)
let tiaout = v(xslice.xafe.tia_out)
let repout = v(xslice.xafe.rep_out)
let clock0 = v(ck0)
let clock180 = v(ck180)
let word = v(ck200)
{chr(10).join(f'let q{bit} = v(dq{bit})' for bit in range(8))}
wrdata lane.dat isupply even odd tiaout repout clock0 clock180 word {' '.join(f'q{bit}' for bit in range(8))}
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"lane: {name} is not set; run the lane through signoff")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", default=str(ROOT / "bench" / "lane_codes.toml"))
    parser.add_argument("--settle", type=int, default=40, help="settling bits")
    parser.add_argument("--check", type=int, default=160, help="compared bits")
    parser.add_argument("--sample-delay-ps", type=float, default=None,
                        help="bench clock edge to sampling instant (default: from the codes)")
    args = parser.parse_args()

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SystemExit(f"lane: {path} not found")
    with open(args.codes, "rb") as handle:
        codes = tomllib.load(handle)
    sample_delay = (args.sample_delay_ps if args.sample_delay_ps is not None
                    else codes["sample_delay_ps"][corner]) * 1e-12

    # run the front-end operating point
    print(f"lane: operating point at {corner}", flush=True)
    result = spice.run(op_deck(header, netlist, vdd, codes), folder / "op")
    tia_out = result.measure("tiacm")
    rep_out = result.measure("repcm")
    gm2r1 = result.measure("gm2r1")

    # run PRBS7 through the whole slice
    count = args.settle + args.check + LATENCY_BITS
    bits = prbs.prbs7(count)
    stop = count * UI + channel.FIBRE_DELAY
    print(f"lane: {count} bits of PRBS7, {stop * 1e9:.1f} ns of transient at {corner}", flush=True)
    result = spice.run(tran_deck(header, netlist, vdd, codes, bits, stop), folder / "tran",
                       outputs=("lane.dat",))
    # drop the repeated time points that ngspice writes at breakpoints
    raw = result.data["lane.dat"]
    keep = np.concatenate((np.diff(np.real(raw["time"])) > 0, [True]))
    data = {name: np.real(vector)[keep] for name, vector in raw.items()}
    t = data["time"]

    # compare the deserialised words with the bits sent
    words = [data[f"q{bit}"] for bit in range(8)]
    received = measure.read_words(t, data["word"], words, vdd / 2)
    errors, compared, shift = measure.compare(bits, received, args.settle, args.check)
    print(f"lane: {received.size} bits read, sent bit = read bit + {shift}", flush=True)

    # sample the slicer inputs at the sampling instants
    even_times = measure.crossings(t, data["clock0"], vdd / 2, "rise") + sample_delay
    odd_times = measure.crossings(t, data["clock180"], vdd / 2, "rise") + sample_delay
    start = args.settle * UI + channel.FIBRE_DELAY
    even_times = even_times[(even_times > start) & (even_times < t[-1])]
    odd_times = odd_times[(odd_times > start) & (odd_times < t[-1])]
    times = np.concatenate((even_times, odd_times))
    halves = np.concatenate((np.zeros(even_times.size), np.ones(odd_times.size)))
    order = np.argsort(times)
    times, halves = times[order], halves[order]
    values = np.where(halves == 0, measure.sample(t, data["even"], times),
                      measure.sample(t, data["odd"], times))
    first_bit = int(round(times[0] / UI))
    lag = measure.align(values, bits, range(first_bit - 16, first_bit + 1))
    index = np.arange(values.size) + lag
    usable = (index >= args.settle) & (index < bits.size)
    eyes = {}
    for half, name in ((0, "even"), (1, "odd")):
        keep = usable & (halves == half)
        eyes[name] = measure.inner_eye(values[keep], bits[index[keep]])
    worst_half, eye = measure.worst(eyes)

    # integrate the slice's supply over the compared window
    energy = measure.energy_per_bit(t, data["isupply"], vdd, start, t[-1], UI)
    energy += vdd * IREF * UI

    # keep the traces for the eye plot
    np.savez_compressed(folder / "lane.npz", t=t, even=data["even"], odd=data["odd"],
                        times=times, halves=halves, bits=bits, index=index, usable=usable,
                        ui=UI, corner=corner)

    print(f"lane: worst eye on the {worst_half} half, {compared} bits compared after {args.settle}")
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"energy_pj = {energy * 1e12:.3f}")
    print(f"eye_height_mv = {eye * 1e3:.2f}")
    print(f"eye_even_mv = {eyes['even'] * 1e3:.2f}")
    print(f"eye_odd_mv = {eyes['odd'] * 1e3:.2f}")
    print(f"tia_out_cm_v = {tia_out:.4f}")
    print(f"replica_out_cm_v = {rep_out:.4f}")
    print(f"gm2r1 = {gm2r1:.3f}")


if __name__ == "__main__":
    main()
