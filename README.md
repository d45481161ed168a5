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
deserialiser brings to 200 MHz.

```
 PRBS7 -> VCSEL pole -> Gaussian fibre -> photodiode 200 fF           (bench)
                                            |
                      pad_esd --> tia (signal) <-- rdac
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
 ck0, ck180 (800 MHz) --> clkbuf --> clkdiv (400, 200, 100 MHz)
```

## Results

Every figure below comes from a schematic simulation in ngspice, with
junction areas and estimated wire loads. Nothing is drawn or extracted yet,
and no figure comes from the model, which is not written yet. The lane carries
PRBS7 over the long fibre at 200 uA pp with the codes set by hand in
`bench/lane_codes.toml` (rdac 79, CTLE 9, tap 44), 40 settling bits and then
at least 160 compared bits. A run of this length proves no low error rate.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lane at typical: bit errors | 0 in 172 bits | 0 in at least 127 | `make lane` (`signoff sim signoff/sumlux.toml lane --corner typical`) |
| Lane at typical: energy, TIA to deserialiser with clock buffers | 2.37 pJ/bit | 16 (stretch 10) | the same run |
| Lane at typical: inner eye at the slicer input, at the sampling instant | 181 mV | none | the same run |
| Lane at typical: TIA output common mode, signal and replica | 0.698 and 0.706 V | none | the same run |
| Lane at typical: gm2*R1 of the signal TIA | 1.12 | 0.8 to 1.25 (design budget) | the same run |
| Lane at slow, codes set for typical | 25 errors in 172 bits, eye closed, 1.96 pJ/bit | 0 | `make signoff` (`signoff run signoff/sumlux.toml`), lane at slow |
| Lane at fast, codes set for typical | 0 errors in 172 bits, eye 60.4 mV, 2.83 pJ/bit | 0 | the same run, lane at fast |
| CTLE peaking at 800 MHz, slow, top and bottom code | 11.55 and -3.90 dB | at least 10, at most 2 | `signoff sim signoff/sumlux.toml ctle --corner slow` |
| TIA DC transimpedance, slow, schematic | 61.8 dBOhm | at least 58, on the extracted TIA | `bench/frontend.sp` at slow |
| TIA input noise to 1.6 GHz, slow, schematic | 0.50 uA rms | at most 1.5, on the extracted TIA | `bench/frontend.sp` at slow |
| Slicer clock to q, 5 mV input, typical and slow | 268 to 278 ps, 362 to 367 ps | 270 ps (design budget) | `bench/slicer.sp` |
| Slicer threshold LSB, typical | 2.00 mV | 2 mV (design budget) | `bench/slicer.sp` |
| Deserialiser word order, typical, slow, fast | 0 errors in 304 bits each | none | `bench/deser.sp` |

The energy is the charge drawn from the slice's supply over the compared bits,
plus the 20 uA reference, times the supply voltage. The photodiode bias, which
carries the mean photocurrent, and the logic inputs that load the words have
supplies of their own and are not counted.

The lane eye at typical, folded over two UI around each sampling instant of
the compared bits, is `doc/lane_eye.png`, made by `model/plot_eye.py` from the
run above. The channel loss of both fibres, from ngspice AC runs of the
generated ladders, is `doc/channel_loss.png`.

![Lane eye at typical](doc/lane_eye.png)

The slow corner misses the lane with the typical codes, because the slicer's
clock to q of 362 ps lets the tap settle after the even sampling instant and
rdac's step moves with the corner. The model rows, the slicer trim row, the
logic and flow rows, the drawn TIA and the four faults are not built yet.
`signoff/pending` lists every open item with its reason.

## Blocks

Every leaf block is one hand-written SPICE subcircuit in `spice/`, on sg13_lv
MOS, rsil and cap_cmim, with junction areas and estimated wire loads. The
levels above (`afe.sp`, `dfe.sp`, `slice.sp`) only connect leaves.

| Block | Ports | Function |
|---|---|---|
| pad_esd | pad, core, vdd, vss | Kit ESD diodes and pad metal, 150 fF at the input bias |
| tia | in, out, vb, isink, vdd, vss | Common-gate M1, PMOS feedback M2 from out to in, rsil load R1, input sink |
| bias | iref, vb, isink, repsink, irdac, ictle1, ictle2, isume, isumo, vdd, vss | Reference mirrors, rsil-tracking TIA sink reference, replica input load (32 uA and 350 fF) |
| rdac | out, code0 to code7, iref, vdd, vss | 8-bit NMOS sink at the signal TIA's input, 2.5 uA a code |
| ctle_stage | inp, inn, outp, outn, rs0, rs1, cs0, cs1, ibias, vdd, vss | Source-degenerated pair with switched Rs and Cs |
| summer | inp, inn, tapp, tapn, tap0 to tap6, zero, outp, outn, ibias, vdd, vss | Main pair plus a tap pair steered by the other half's decision |
| slicer | inp, inn, thr0 to thr7, ck, q, qb, vdd, vss | StrongARM latch with SR latch and a threshold DAC, 2 mV a code |
| clkbuf | ck0, ck180, cke, cko, ckd, vdd, vss | CMOS clock buffers for the slicers and the divider |
| clkdiv | ck, ck400, ck200, ck100, rstb, vdd, vss | Divide by 2, 4 and 8 with reset |
| deser | de, do, cke, cko, ck200, q0 to q7, vdd, vss | 1:4 on each half-rate stream, 8 bits at 200 MHz |

Polarity is fixed for the whole slice. More light raises the signal TIA's
output, every stage is non-inverting from (inp - inn) to (outp - outn), and a
higher rdac or threshold code gives fewer ones. In each word q0 is the
earliest bit, and the even bits (q0, q2, q4, q6) come from the slicers clocked
on ck0.

## Getting started

You need ngspice and signoff on PATH and the
IHP SG13G2 PDK in `$PDK_ROOT`. Two commands do all the set-up on a fresh
machine, because each target first installs the Python packages of
`requirements.txt` into `build/venv`:

```
make lane    # the transistor lane at typical: prints its figures and writes doc/lane_eye.png
make test    # the pytest suite
```

`make tables` builds the gm/ID and inverter delay tables that the blocks are
sized from, `make channel` regenerates both channel ladders and the loss plot,
and `make signoff` prints the open items and runs the whole sign-off.

The ctle deck runs through signoff at any corner
(`signoff sim signoff/sumlux.toml ctle --corner slow`). The other design decks
in `bench/` (`frontend.sp`, `summer_tap.sp`, `slicer.sp`, `deser.sp`) include
`bench/corners/typical.inc`, which you swap for `slow.inc` or `fast.inc`. Run
them from a folder under `build/` that holds a copy of the PDK's `.spiceinit`
and links named `bench` and `spice` to those folders, with
`PDK=ihp-sg13g2 ngspice -b bench/NAME.sp`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(read `signoff help`). It runs the benches of `signoff/sumlux.toml` at the
typical, slow and fast corners and holds each figure to the specification's
limits, which are copied unchanged into `signoff/sumlux.limits.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list of open items in
`signoff/pending`, which CI prints on every run.

## Folders

| Folder | Contents |
|---|---|
| spice/ | One block a file, and the levels above |
| bench/ | ngspice design decks, the channel ladders, the lane script and its codes |
| model/ | Channel fit, PRBS7, ngspice runner, lane measurements and plots |
| signoff/ | Sign-off configuration, the copied limits, the open items |
| tests/ | pytest cases |
| doc/ | Design review, design notes, plots |
