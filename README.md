# Sumlux receive slice

Sumlux is the receive slice of a 1.6 Gb/s NRZ optical receiver in IHP SG13G2
1.2 V CMOS. It takes the current of an 850 nm photodiode behind a short or a
long multimode fibre and delivers 16-bit words at 100 MHz. The front end is a
common-gate TIA whose input resistance is lowered by a common-source PMOS
active feedback, after the stage of Lu et al., "Design of a CMOS Broadband
Transimpedance Amplifier With Active Feedback" (IEEE Transactions on VLSI
Systems, 2010), Section II. A replica TIA makes the signal pseudo-differential,
and a current DAC at the signal TIA's input removes the mean photocurrent. Two
capacitively degenerated stages form the CTLE, and a half-rate one-tap DFE
feeds StrongARM data and error slicers, whose decisions a CMOS 1:8
deserialiser brings to 200 MHz. SystemVerilog logic forms the 16-bit words at
100 MHz and trains every code of the slice.

```
 PRBS7 -> VCSEL pole -> Gaussian fibre -> photodiode 200 fF           (bench)
                                            |
                      pad_esd --> tia (signal) <-- rdac, divider
                                   |
            bias --> tia (replica) |--> ctle_stage --> ctle_stage
                                                           |
                                  +------------------------+
                                  v                        v
                          summer (even) <--tap-- summer (odd)
                           |        |    --tap-->  |        |
                      slicer d0  slicer e0     slicer d1  slicer e1
                           \_________\______ deser x2 ____/________/
                                         | 8 bits at 200 MHz each
                                         v
                      rtl: word align, PRBS7 check, sequencer, offset loop, LMS, registers
 ck0, ck180 (800 MHz) --> clkbuf --> clkdiv (400, 200, 100 MHz)
```

## Results

The lane bench measures the blocks at each corner, chooses the gain for the
level that arrives, runs the statistical-eye model on those measurements,
lets the SystemVerilog logic train the slice on the bit-level form of the
model, and then runs the whole transistor lane with the codes that the logic
found. Each lane run carries PRBS7 over the long fibre at 200 uA pp, 40
settling bits and then at least 140 compared bits. A run of this length
proves no low error rate. The TIA, signal and replica, is simulated as
extracted from its layout (capacitance only). Every other block is simulated
from its schematic, with junction areas and estimated wire loads, so a figure
marked "extracted TIA" comes from a run in which only the TIA is extracted.
Model figures are estimates at a BER of 1e-12 with the front end's noise from
`.noise`, the slicer's decision noise from seeded transient runs, and 3 ps rms
of clock jitter.

| Figure | Typical | Slow | Fast | Limit | From |
|---|---|---|---|---|---|
| Lane bit errors, codes from the logic | 0 in 141 | 0 in 141 | 0 in 141 | 0 in at least 127 | extracted TIA |
| Lane inner eye at the slicer input, at the sampling instant (mV) | 77.27 | 73.75 | 73.18 | none | extracted TIA |
| Model eye on the same bits, tap, rdac and instant, superposed pulses (mV) | 84.09 | 82.36 | 78.77 | none | model |
| Model against transistors, eye height (%) | 8.83 | 11.67 | 7.65 | at most 20 | both |
| The same with the static curve (%) | 8.38 | 10.10 | 7.19 | none | both |
| Energy, TIA to deserialiser with clock buffers (pJ/bit) | 3.792 | 2.976 | 4.807 | 16 (stretch 10), typical; 5 at every corner (own row) | extracted TIA |
| Sample delay, bench edge to sampling instant (ps) | 109.6 | 149.1 | 84.6 | none | schematic |
| Long fibre's codes chosen: divider, load, summer gain | 1, 2, 2 | 1, 0, 2 | 1, 3, 2 | none | lane bench's gain rule |
| Short fibre's codes chosen: divider, load, summer gain | 2, 2, 2 | 3, 1, 2 | 2, 2, 2 | none | lane bench's gain rule |
| Codes found on the long fibre: rdac, tap, dlev (CTLE 5) | 75, 12, 27 | 80, 10, 36 | 68, 12, 20 | none | logic on the model |
| TIA output common mode, signal and replica (V) | 0.848, 0.848 | 0.673, 0.673 | 0.971, 0.971 | none | extracted TIA |
| Long fibre opening at 1e-12 (mV) | 56.92 | 52.99 | 48.99 | at least 20 at slow, and at every corner (own row) | model |
| Short fibre opening at 1e-12, 400 uA pp (mV) | 133.80 | 134.44 | 89.06 | at least 20 at slow, and at every corner (own row) | model |
| Slicer decision noise (mV rms) | 0.86 | 1.04 | 1.28 | none | schematic |
| Superposition gap, long and short fibre (% of the main cursor) | 3.07, 2.92 | 3.98, 3.12 | 3.55, 2.67 | at most 10 (own rows) | schematic blocks, extracted TIA |
| First post-cursor left behind a one, long (lane) and short (pulses) (%) | 1.02, 0.52 | 2.53, 0.23 | 0.71, 0.31 | at most 10 (own rows) | both |
| First post-cursor left behind a zero, long (lane) and short (pulses) (%) | 2.11, 1.06 | 4.82, 1.09 | 0.27, 0.26 | at most 10 (own rows) | both |
| Error decision's kick at the data slicer's input (mV) | 0.01 | 0.00 | 0.03 | at most 5 (own row) | schematic |

The superposition gap is a full pulse against four quarter pulses at the
model's cursor instants, with the clocks parked, the decision latches held
and the tap at the model's code, and the same pulses save every stage's
output. The table gives each stage's gap and the added part, the steering of
each stage (the largest share of its pair current that the signal moves) and
M2's lowest current over the ones as a share of its bias, from the same runs.

| Figure, long fibre | Typical | Slow | Fast | Target |
|---|---|---|---|---|
| Divider, load and summer gain codes | 1, 2, 2 | 1, 0, 2 | 1, 3, 2 | none |
| Gap at the TIA output (%) | 0.55 | 0.61 | 0.41 | at most 1.5 |
| Added by CTLE stage 1, stage 2, the summers (%) | 0.68, 1.23, 0.61 | 2.03, 0.53, 0.80 | 0.44, 2.12, 0.58 | at most 1.5 each, not met at slow and fast |
| Steering of CTLE stage 1, stage 2, the summers | 0.233, 0.235, 0.217 | 0.279, 0.218, 0.260 | 0.215, 0.265, 0.195 | at most 0.3 |
| M2's lowest current over its bias | 0.862 | 0.849 | 0.879 | at least 1/3 |

| Figure, short fibre | Typical | Slow | Fast | Target |
|---|---|---|---|---|
| Divider, load and summer gain codes | 2, 2, 2 | 3, 1, 2 | 2, 2, 2 | none |
| Gap at the TIA output (%) | 1.01 | 0.95 | 0.76 | at most 2.5 |
| Added by CTLE stage 1, stage 2, the summers (%) | -0.01, 1.09, 0.82 | 0.37, 0.74, 1.06 | 0.08, 1.32, 0.51 | at most 1.5 each |
| Steering of CTLE stage 1, stage 2, the summers | 0.242, 0.246, 0.222 | 0.243, 0.224, 0.269 | 0.240, 0.233, 0.168 | at most 0.3 |
| M2's lowest current over its bias | 0.861 | 0.868 | 0.877 | at least 1/3 |

The figures come from the long-fibre lane at each corner (lane bench,
extracted TIA), which prints both fibres' levels. The long fibre's first
CTLE stage at slow adds 2.03% and its second stage at fast 2.12% (Design
notes, Lane runs with the two-branch divider, and `signoff/pending`).

The tia bench drives the extracted TIA from the photodiode's 200 fF junction
through pad_esd, with rdac at the short fibre's code and the divider at its
input and a ctle_stage as its load. It reads each node's capacitance with the
other node held at AC ground, and gives the input pole as 1/(2 pi Rin Cin)
with the feedback closed and the drain pole from the drain node's own
conductance and capacitance. Its figures come from
`signoff sim signoff/sumlux.toml tia --corner typical,slow,fast` (about 61 CPU
seconds for the three corners), with the divider at code 0 unless a row says
otherwise.

| Figure | Typical | Slow | Fast | Limit | From |
|---|---|---|---|---|---|
| DC transimpedance, 350 fF at the input (dBOhm) | 56.90 | 59.43 | 55.09 | at least 58 at slow | extracted TIA |
| Transimpedance step at divider codes 1, 2, 3 (dB) | -3.46, -9.41, -10.74 | -3.36, -9.22, -10.53 | -3.52, -9.55, -10.89 | none | extracted TIA |
| Input noise to 1.6 GHz, .noise (uA rms) | 0.61 | 0.63 | 0.62 | at most 1.5 at slow (100 C) | extracted TIA |
| Bandwidth (GHz), no peaking | 1.16 | 0.92 | 1.33 | none | extracted TIA |
| Input pole, drain pole (GHz) | 1.33, 1.22 | 1.08, 1.09 | 1.49, 1.39 | none | extracted TIA |
| Input pole over drain pole | 1.09 | 0.99 | 1.07 | near 2 in the design (Design notes, Front end) | extracted TIA |
| gm2*R1 | 0.93 | 0.98 | 0.90 | 0.8 to 1.25 (design budget) | extracted TIA |
| Input node capacitance (fF) | 666 | 694 | 651 | none | extracted TIA |

The lane figures come from the lane bench at each corner
(`signoff sim signoff/sumlux.toml lane --corner typical,slow,fast`, 28, 28 and
30 CPU minutes in its ngspice runs at typical, slow and fast in the last
clean-clone run below), which
also prints the model figures; `.ci/run` runs the same bench. The energy is the charge drawn from
the slice's supply over the compared bits, plus the 20 uA reference, times the
supply voltage. The photodiode bias, which carries the mean photocurrent, and
the logic inputs that load the words have supplies of their own and are not
counted.

With the slice linear, the model's eye on the lane's bits from superposed
pulses agrees with the transistors within 12%, so row model_agreement and the
bit-level model that trains the logic both superpose pulses, and the figure
with the static curve is printed beside it. The recorded short-fibre lane at slow
(`make lane-short`, extracted TIA, divider code 3, load 1, gain code 2, codes
from the logic: rdac 149, tap 7, dlev 50, about 17 minutes and 1611 CPU
seconds) gives 0 errors in 140 bits and an inner eye of 152.20 mV, against
162.87 mV from the model on the same bits (7.01%), at 3.624 pJ/bit, and its
eye is `doc/lane_eye_short.png`. At 50 uA pp at slow (`make lane-small`,
about 15 minutes and 1501 CPU seconds) the gain rule turns the divider off
(code 0, load 3, gain code 2), and the lane gives 0 errors in 140 bits and an
inner eye of 51.28 mV against 57.96 mV from the model (13.01%) at
2.817 pJ/bit. The model's opening there is 16.74 mV at 1e-12, with 2.19 mV rms
of front-end noise, under the 20 mV that the long fibre's row asks at
200 uA pp. At ss, 1.14 V and 0 C (`make lane-cold`, extracted TIA, two-branch
divider at code 1, load 1, gain code 2, codes from the logic: rdac 84, tap 12,
dlev 31, about 17 minutes and 1705 CPU seconds) the lane gives 0 errors in
141 bits and an inner eye of 70.08 mV, against 77.94 mV from the model on the
same bits (11.21%), at 3.214 pJ/bit. These three runs ran beside each other
on the present design. The phase sweep at slow (`make phase-sweep`, extracted
TIA, about 28 minutes and 85 CPU minutes) ran on the summer before its tap
DAC's switches moved to the tap pair's side (Design notes, Tap loop over the
UI at small taps) and was not run again. It gave 0 errors at all nine phases
from -100 to +100 ps, and the eye peaked at the chosen phase (74.58 mV,
against 73.78 and 68.07 mV at -25 and +25 ps), within the 25 ps that the
design review asks for, as did the model's eye (`doc/phase_sweep.png`). The
open items are listed in `signoff/pending`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| CTLE peaking at 800 MHz, top and bottom code, worst over the load codes, four summers at gain code 2 as load, referred to an ideal source behind 1 kohm and 60 fF on each side that stands in for the TIA, typical, slow, fast | 12.68, 13.68, 11.14 dB and -2.45, -2.51, -2.45 dB | at least 10 and at most 2, at slow | `signoff sim signoff/sumlux.toml ctle --corner typical,slow,fast` |
| TIA output on a run of zeros, ss, 1.14 V, 0 C, long and short fibre | 0.727 and 0.762 V (short fibre at divider code 2) | at least 0.60 (own rows) | `signoff sim signoff/sumlux.toml cold --corner slow --at temp=0`, figures from the clean-clone sign-off run |
| First CTLE tail VDS on a run of zeros, ss, 1.14 V, 0 C, long and short fibre | 0.219 and 0.243 V | at least 0.15 (own rows) | the same run |
| VDS less VDSAT of M1 and of the follower sink on a run of zeros, worst finger, ss, 1.14 V, 0 C, extracted TIA, long and short fibre | 0.224 and 0.255 V, 0.141 and 0.172 V | none | the same run |
| TIA cell: DRC errors, LVS, area, wiring | 0, match, 814.2 um2, 71.2 fF | 0 and a match | `signoff run signoff/tia.toml` |
| TIA cell input resistance, replica's sink and 350 fF, extracted | 162.7 to 213.9 ohm (fast to slow) | at most 300 ohm (own row) | the same run |
| rdac worst step over all codes, 20 mismatch samples, typical | +0.415 LSB (sample 11, code 176) | above 0 (own row) | `signoff sim signoff/sumlux.toml rdac --corner typical --samples 20` |
| Slicer residual offset after trim, worst of four over 20 mismatch samples, typical | 9.13 mV (sample 10, e1 at the midscale carry), 6.13 mV or less in the other 19 | at most 12 mV | `signoff sim signoff/sumlux.toml slicer --corner typical --samples 20` |
| Slicer trim, largest of four, same run | 30 threshold codes (sample 8, d1) | none | the same run |
| Logic bench: failures, cases, unknown outputs after reset | 0, 49, 0 | 0, at least 6, 0 | `make logic` |
| Tap loop through both halves of the DFE, 5 mV decision, tap code 5 and code 44, typical, slow, fast | 403.5 and 375.1, 552.5 and 523.0, 302.1 and 273.9 ps | at most 625 ps (own row) | `signoff sim signoff/sumlux.toml tap_loop --corner typical,slow,fast` |
| Tap loop at ss, 1.14 V, 0 C, tap code 5 and code 44 | 598.5 and 573.5 ps | at most 610 ps (own row) | `signoff sim signoff/sumlux.toml tap_loop --corner slow --at temp=0` |
| Summer time constant at ss, 1.14 V, 0 C, t90 - t50 over ln 5, tap code 5 and code 44 | 16.5 and 27.3 ps | at most 77 ps (own row) | the same run |
| Tap step at the other half's summer, same runs, signed positive when it subtracts, tap code 5 and code 44 | 17.0 and 169.1, 18.7 and 215.0, 16.5 and 151.1 mV | above 0 (own row) | the same runs |

The figures in the table above are schematic runs except the TIA's,
which are extracted, and the logic bench, which runs the RTL in Icarus around
the bit-level model at every corner. The TIA cell's layout,
`doc/tia_layout.png`, is plotted by `layout/tia.py` from the GDS that it
draws. The lane eye at typical, folded over two UI around each sampling
instant of the compared bits, is `doc/lane_eye.png`, made by
`model/plot_eye.py` from the lane run above. The channel loss of both
fibres, from ngspice AC runs of the generated ladders, is
`doc/channel_loss.png`.

![Lane eye at typical](doc/lane_eye.png)

The slicer bench runs the offset loop's crossing search (`model/crossing.py`,
the search of `rtl/offset_cal.sv`) on the four slicers of each mismatch
sample. Its decisions carry no noise: a noiseless decision repeats, so each
trial is one decision counted as the loop's window of 16, and a code that the
second crossing meets again keeps its count. The slicer's decision noise is
in the model instead. The residuals above 4 mV all sit at the threshold DAC's
midscale carry (Design notes, Slicer and clock buffer).
Both fibres train through the channel-mode register, and the logic bench
switches between them without a reset at every corner.
`doc/training_trace.png`, made by `tb/plot_training.py`
(`make training-plot`), shows one bring-up on each fibre at typical, and
`doc/margin_scan.png`, made by `model/plot_margin.py` (`make margin-plot`),
scans the model's error rate against the threshold on both fibres.
`doc/datasheet.rst` is the user guide to the slice, with both fibres at every
corner.
`signoff/pending` lists every open item with its reason.

## Blocks

Every leaf block is one hand-written SPICE subcircuit in `spice/`, on sg13_lv
MOS, rsil, rppd and cap_cmim, with junction areas and estimated wire loads. The
levels above (`afe.sp`, `dfe.sp`, `slice.sp`) only connect leaves.

| Block | Ports | Function |
|---|---|---|
| pad_esd | pad, core, vdd, vss | Kit ESD diodes and pad metal, 150 fF at the input bias |
| tia | in, out, vb, isink, isinkf, vdd, vss | Common-gate M1 with its rsil load R1 (1.5 kohm), PMOS feedback M2 (about 200 uA, rsil in its source) driven from M1's drain through an NMOS follower, fixed input sink; drawn by `layout/tia.py` |
| divider | in, vb, isink, divide0, divide1, vdd, vss | Two switched common-gate branches in parallel with M1, of one and four times its width, each on its own share of R1 and its own sink, which leave M1 about 0.68, 0.35 and 0.30 of the input current at codes 1, 2 and 3 |
| bias | iref, vb, isink, isinkf, repsink, irdac, ictle1, ictle2, isume, isumo, vdd, vss | Reference mirrors, TIA and follower sink references, replica input load (32 uA and 350 fF) |
| rdac | out, code0 to code7, iref, vdd, vss | 8-bit NMOS sink at the signal TIA's input, 2.5 uA a code, its upper five bits thermometer-coded into 31 segments of eight units |
| ctle_stage | inp, inn, outp, outn, rs0, rs1, cs0, cs1, load0, load1, ibias, vload, vdd, vss | Source-degenerated cascoded pair with switched Rs and Cs, loads hung from vload, and two switched output shunts for the load code (first stage only); the first stage's vload sits 0.1 V below vdd |
| summer | inp, inn, tapp, tapn, tap0 to tap6, zero, sgain0, sgain1, outp, outn, ibias, vdd, vss | Lightly degenerated main pair plus a tap pair steered by the other half's decision and fed by a 6-bit DAC whose switches sit between its cells and the tap pair, two output shunts for the gain code (0.35 to 1.54), output common mode held at 0.75 vdd; each half has one for its data slicer and one for its error slicer |
| slicer | inp, inn, thr0 to thr7, ck, q, qb, vdd, vss | StrongARM latch with SR latch, neutralised input pair and a threshold DAC of 1.63 to 2.15 mV a code (slow to fast and 1.84 at typical in the lane bench's slicer runs, 1.63 at ss, 1.14 V, 0 C in `make lane-cold`), its upper three bits thermometer-coded |
| thermo | b0 to b2, t1 to t7, n1 to n7, vdd, vss | Static three-bit to seven-line thermometer decoder inside each slicer's threshold DAC |
| clkbuf | ck0, ck180, cke, cko, ckd, vdd, vss | CMOS clock buffers for the slicers and the divider |
| clkdiv | ck, ck400, ck200, ck100, rstb, vdd, vss | Divide by 2, 4 and 8 with reset |
| deser | de, do, cke, cko, ck200, q0 to q7, vdd, vss | 1:4 on each half-rate stream, 8 bits at 200 MHz |

Polarity is fixed for the whole slice. More light raises the signal TIA's
output, every stage is non-inverting from (inp - inn) to (outp - outn), and a
higher rdac or threshold code gives fewer ones. In each word q0 is the
earliest bit, and the even bits (q0, q2, q4, q6) come from the slicers clocked
on ck0.

The logic in `rtl/` (SystemVerilog, one module a file, top `sumlux_logic`)
captures both words on the falling edge of ck200, trims the four slicers and
centres rdac with one offset loop, adapts the tap and dlev with sign-sign LMS,
and checks PRBS7 before it reports READY. `rtl/README.md` gives its ports,
states and registers. The statistical-eye model and its bit-level form are in
`model/` (`stateye.py`, `eye_model.py`, `bitlevel.py`). The block runs that
feed them are plain decks in `bench/` (see Block decks), which the modules of
`bench/blocks/` run and read.

## Getting started

You need ngspice and signoff on PATH and the
IHP SG13G2 PDK in `$PDK_ROOT`. Two commands do all the set-up on a fresh
machine, because each target first installs the Python packages of
`requirements.txt` into `build/venv`:

```
make lane    # model, logic and transistor lane at typical: prints its figures and writes doc/lane_eye.png
make test    # the pytest suite
```

A lane run takes about 20 minutes and 33 CPU minutes. `make lane-cold` runs
the same lane at ss, 1.14 V and 0 C, where the TIA output sits lowest (about
16 minutes and 33 CPU minutes). `make lane-short` runs it over the short
fibre at 400 uA pp at slow (about 19 minutes and 35 CPU minutes), `make lane-small` runs the long
fibre at 50 uA pp at slow (about 16 minutes and 30 CPU minutes), and
`make phase-sweep` runs the long-fibre lane at slow at nine bench clock
phases, four at a time (about 31 minutes and 92 CPU minutes). These times come from a machine loaded
with other runs. Each target records its result even when a row misses, and
fails only when the run does not complete. `make logic` runs
the logic bench and the reset test on the committed model parameters, and
`make params` regenerates those parameters (`model/params/*.toml`) from the
model bench at each corner. `make flow` runs the logic's OpenROAD flow (see
Logic flow), and `make training-plot` and `make margin-plot` redraw
`doc/training_trace.png` and `doc/margin_scan.png`.

`make layout` draws the TIA cell into `build/layout/tia.gds`, which every
target that simulates the slice needs, and `make layout-plot` also plots it.
`make tables` builds the gm/ID and inverter delay tables that the blocks are
sized from, `make channel` regenerates both channel ladders and the loss plot,
`make channel-check` regenerates the ladders in memory and fails when a word
differs or a number moves by more than 1e-5 relative (the vector fit's last
digits follow the machine's linear algebra), and `make signoff` prints the open items and runs the whole sign-off.

The ctle, cold, tia, rdac and tap_loop decks run through signoff at any corner
(`signoff sim signoff/sumlux.toml ctle --corner slow`). The other design decks
in `bench/` (`frontend.sp`, `summer_tap.sp`, `slicer.sp`, `deser.sp`) include
`bench/corners/typical.inc`, which you swap for `slow.inc`, `fast.inc` or one
of the crossed corners (`ss_cold.inc`, `ff_hot.inc`, `ss_bcs.inc`,
`ff_wcs.inc`). Run
them from a folder under `build/` that holds a copy of the PDK's `.spiceinit`
(with `set num_threads=1` added) and links named `bench` and `spice` to those
folders, with `PDK=ihp-sg13g2 ngspice -b bench/NAME.sp`.

### Block decks

The model and lane benches make their block runs from the plain decks below,
which run by hand in the same way. Each deck takes what changes from run to
run (codes, light, PWL sources, stop time, search spans) from one small run
file that it includes from `bench/runs/`. The committed run files are
examples for the long fibre at 200 uA pp with the mode's codes, written by
the `example()` function of the deck's module in `bench/blocks/`, and a
pytest case fails when one differs from what its module writes. In a bench
run, `bench/spice.py` copies the deck into the run folder with its corner
include replaced by the sign-off's header, its cell includes by the
sign-off's netlist (with the extracted TIA) and its run-file include by the
`run.inc` that the module writes there. Every other line runs as written.
The CPU seconds are those of the lane bench at fast
(`signoff sim signoff/sumlux.toml lane --corner fast`, extracted TIA, on a
quiet machine), where every figure was the same as before the decks moved
out of the model's Python.

| Deck | Run | Figures | CPU s at fast |
|---|---|---|---|
| `slice_pulse.sp` | One bit of light through the channel and the clocked slice, at tap 0 and, for the tapped pulse, at the model's tap | Pulse at the slicer input (cursors, eye centre, tap code, gain from the pulse), and the tap step at the sampling instant | 53 to 54, tapped 51 |
| `slice_dc.sp` | Operating points over rdac, a light step, the tap step, .noise at the mean light and the static curve | gain_mv_per_ua, lsb_ua, zero_ua, tap_mv, front-end noise, static curve and M2's current against light | 97 to 103 |
| `slice_parked.sp` | The slice with clocks parked and latches held, on a full or quarter pulse or on the gain rule's level pattern | Superposition gaps, each stage's gap and steering, M2's lowest current, post-cursors after the tap, and the gain rule's main cursor and one level | 21 to 25 a pulse, 27 to 29 a level run |
| `slice_op.sp` | Operating point at the mean light with the lane's codes | TIA output common modes, signal and replica | 14 |
| `slice_lane.sp` | PRBS7 through the channel and the whole slice with the logic's codes | Bit errors, eyes, energy, post-cursors | 415 |
| `slicer_threshold.sp` | Threshold search of two slicers at +-64 codes | Threshold LSB | 70 |
| `slicer_sampling.sp` | Step searches at the slicer pins | Sample delay and aperture | 64 |
| `slicer_timing.sp` | Tap loop through both summers at tap code 44, clock to q, supply currents and three kick cases | tap_loop_ps, kick_small_mv, kick_dlev_mv | 104 |
| `slicer_summer.sp` | Summer output during trim | Common mode and output resistance | 0.3 |
| `slicer_integration.sp` | Slicer clock and integrating drains over three decisions | Integration time | 3 |
| `slicer_frozen.sp` | The slicer held at the start of evaluation, operating point and .noise | Input pair threshold, pair current, input-referred density | 0.5 |
| `slicer_staircase.sp` | Decisions on a noiseless and a seeded noisy staircase | Decision noise, offset and memory (noise_mv, offset_mv) | 17 and 98 |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(read `signoff help`). It runs the benches of `signoff/sumlux.toml` at the
typical, slow and fast corners and holds each figure to the specification's
limits, which are copied unchanged into `signoff/sumlux.limits.toml`. The
drawn TIA cell has a configuration of its own, `signoff/tia.toml`, which
checks its DRC in the kit's KLayout deck and its LVS, extracts it, and holds
its input resistance at the same three corners. `signoff/sumlux.toml` then
simulates that extraction in place of the TIA's schematic. Each run's last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list of open items in
`signoff/pending`, which CI prints on every run. Two whole `.ci/run`s on
clean clones of the design before the tap DAC's switches moved, with an empty
HOME, were green in 21.6 and 21.7 minutes (1296 and 1304 s) on 8 cores and
125.8 and 125.2 CPU-minutes (124 min 49 s user and 57 s system, and 124 min
17 s user and 55 s system time of their children, from the shell's `times`),
within the 30 minutes and 150 CPU-minutes that CI must stay within, but over
the aim of 20 minutes and 100 CPU-minutes, which stays in `signoff/pending`.
The spec check of `signoff/sumlux.toml` took 1186 and 1194 s of them and its
faults 67 s. A later run of the same decks (3c5e1e0, a helper merged in the
Python only) took 23.9 minutes and 144.2 CPU-minutes with every figure the
same, because each of its ngspice runs took 12 to 18% more CPU time (the
lanes 1599, 1558 and 1657 CPU seconds). The clean-clone run of the present
design (d40168c) was green in 27.3 minutes (1640 s) and took 155.4
CPU-minutes (154 min 19 s user and 1 min 7 s system), over the 150 that CI
must stay within, with a spec check of 1477 s and faults of 116 s. Its lanes'
ngspice runs took 1691, 1705 and 1808 CPU seconds and the model bench's at
slow 888, 19 to 23% more than in the first run. The tap_loop deck's second
tap code adds about 3.4 CPU-minutes (seven runs of about 29 CPU seconds,
three of them the fault's), and the model bench at slow on the present and
the earlier summer, run side by side on the same machine, took 789 and 784
CPU seconds in ngspice. A second clean-clone run an hour later (bf8b270, two
pytest cases added) printed the same row values but took 31.6 minutes
(1894 s) and 180.0 CPU-minutes (178 min 41 s user and 1 min 18 s system),
with lanes of 1993, 1993 and 2063 CPU seconds. The tap_loop deck at slow and
at ss, 1.14 V, 0 C, run alone on the quiet machine, took 131 CPU seconds
before that run and 154 after it, so the machine itself ran about 17%
slower. The clean-clone run of the offset loop's rail probe (911e5e8, six
logic-bench cases added), with an empty HOME and only the system's PATH and
the kit's and flow's variables set, was green in 24.8 minutes (1487 s) and
142.9 CPU-minutes (141 min 48 s user and 1 min 7 s system), with a spec check
of 1330 s, faults of 114 s and lanes of 1555, 1559 and 1614 CPU seconds, and
every row value the same except logic_cases and the flow's slacks. That is
within both limits by less than the machine's own variation, so the overruns
stay listed in `signoff/pending`. In the spec
check the three lanes run their block runs before their transients, beside
the model bench at slow, the slicer trim's 20 mismatch samples and the flow.
Each bench makes all of its own runs, so the model bench at slow repeats 18
of the lane bench's block runs there (734 CPU seconds). The lanes' ngspice
runs took 1418, 1394 and 1469 CPU seconds at typical, slow and fast in the
first run, and every figure of every bench in both runs was the one that a
sign-off run gave before the block runs moved into decks (Design notes, The model and lane benches shared
their block runs).
Rows of the project's own hold the front end's headroom at ss, 1.14 V, 0 C,
rdac's monotonicity under mismatch, and the DFE's tap loop and sign. Four
faults, each a patch applied to a copy, must be caught:

| Fault | Patch | Caught by |
|---|---|---|
| Sign of the tap update swapped | `tests/faults/lms_sign.patch` | the logic bench (row logic_failures) |
| A CTLE wire estimate typed as 5 pF instead of 5 fF | `tests/faults/ctle_wire_unit.patch` | the ctle bench at slow (row ctle_peaking_top, 0.97 dB against at least 10) |
| R1's rows left unlinked at the vdd end in the layout script | `tests/faults/tia_open_r1.patch` | LVS of the tia cell |
| The even summer's tap wired to its own half's decision (d0, d0b) instead of the odd half's | `tests/faults/dfe_tap_own_half.patch` | the tap_loop bench at every corner (row tap_loop) |

## Logic flow

`make flow` takes the logic in `rtl/` through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2) in `build/flow`,
on two cores unless you set `NUM_CORES`. `flow/run_flow.py` copies the RTL and
`flow/sumlux_logic.sdc` into its work folder, runs the flow to the final
database, and times the routed database in OpenSTA on the flow's own
extraction at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty, one corner at a time. It prints the figures below and exits non-zero
when a stage fails or a report that it reads is missing or cannot be parsed.
The sign-off bench `flow` runs the same script once. On two cores of an idle
machine `make flow` takes about 3 minutes and 276 to 293 CPU seconds.

The SDC times ck200 and ck100 as related clocks. The divider's skew, the high
time of ck200 and the deserialiser's output delay after the ck200 rise come
from `bench/deser.sp` at slow and fast, and the SDC names the figures that
each bound was taken from. rst_n is asynchronous, so it is held to 5 ns from
the pin to each synchroniser flop and has no hold check. A 5% derate, late and
early, applies at both corners. The platform's RCX rules hold a single corner,
so the script scales every resistance and capacitance of the flow's
extraction for each corner by the widest spread of Metal1 to Metal5 in the
SG13G2 Process Specification (Sections 2.13 and 2.17), which is R x1.227 and
C x1.206 at slow and R x0.773 and C x0.794 at fast.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Period of ck100 (ns) | 10 | 10 | at most 10 |
| Derate (%) | 5 | 5 | at least 5 |
| Setup slack (ns) | 0.906 | 1.973 | at least 0 |
| Hold slack (ns) | 0.159 | 0.099 | at least 0 |
| Routing DRC, antenna and unrouted nets | 0 | 0 | 0 |

These come from the flow bench of the clean-clone `.ci/run` above, on the
routed layout with the flow's RC extraction scaled to each corner.

## Folders

| Folder | Contents |
|---|---|
| spice/ | One block a file, and the levels above |
| layout/ | gdstk script of the TIA cell |
| flow/ | OpenROAD flow configuration, SDC and script for the logic |
| bench/ | ngspice design and block decks, the channel ladders, the ngspice runner, the lane and slicer trim scripts |
| bench/blocks/ | The modules that write each block deck's run file, run it and read its results |
| bench/runs/ | Example run files of the block decks, written by `bench/blocks/` |
| model/ | Channel fit, PRBS7, statistical eye, bit-level model and its parameters, plots |
| rtl/, tb/ | SystemVerilog logic, and its cocotb bench and reset test on Icarus |
| signoff/ | Sign-off configuration, the copied limits, the open items |
| tests/ | pytest cases, with cases/ and faults/ |
| doc/ | Design review, design notes, plots |
