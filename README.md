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

RESULTS_TABLE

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

You need the tools of the `chip` machine on PATH (ngspice, signoff) and the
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
