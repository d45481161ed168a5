Sumlux receive slice
====================

Sumlux is the receive slice of a 1.6 Gb/s NRZ optical receiver in IHP SG13G2
1.2 V CMOS. You connect an 850 nm photodiode behind a short or a long
multimode fibre to its pad, give it complementary 800 MHz clocks and a 20 uA
reference, and it delivers 16-bit words at 100 MHz. The photocurrent enters a
common-gate TIA with a PMOS active feedback, and a replica TIA makes the signal
pseudo-differential. A current DAC (rdac) at the signal TIA's input removes
the mean photocurrent, and a divider of two switched branches beside it takes
a third, two thirds or 70% of the light when the level would overdrive the
CTLE. Two capacitively degenerated stages form the CTLE, and a
half-rate one-tap DFE feeds StrongARM data and error slicers. A CMOS 1:8
deserialiser brings their decisions to 200 MHz, and the logic forms the words,
trains every code and checks PRBS7 before it reports READY.

Every figure in this guide names the run that made it and says whether it
comes from the model, the schematic or the extracted layout. Only the TIA is
extracted (capacitance only). Every other block is simulated from its schematic
with junction areas and estimated wire loads. The channels are the project's
own models of a VCSEL pole and a Gaussian fibre, and no compliance with a
standard is claimed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.2 V within 5%
   * - Junction temperature
     - 0 to 100 C
   * - Line rate
     - 1.6 Gb/s NRZ (UI 625 ps)
   * - Clocks ck0, ck180
     - Complementary 800 MHz, through 50 ohm
   * - Reference current into iref
     - 20 uA
   * - Photodiode
     - 200 fF junction, 150 fF pad with ESD at the input
   * - Light, 6 dB extinction
     - Short fibre 400 uA pp, long fibre 200 uA pp (mean 5/6 of pp)
   * - Fibre loss at 800 MHz
     - Short 3 dB, long 14 dB

Corners: typical is tt at 1.2 V and 27 C, slow is ss at 1.14 V and 100 C with
rsil and cap_cmim at wcs, and fast is ff at 1.26 V and 0 C with them at bcs.

Ports
-----

Analog slice (``spice/slice.sp``):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - pad
     - in
     - Photodiode current; more light raises the signal TIA's output
   * - ck0, ck180
     - in
     - 800 MHz clocks; even bits are sampled on ck0
   * - iref
     - in
     - 20 uA reference
   * - rstb
     - in
     - Divider reset, active low
   * - rdac0 to rdac7
     - in
     - rdac code, 2.5 uA a code at typical; a higher code gives fewer ones
   * - rs0, rs1, cs0, cs1
     - in
     - CTLE code {rs1 rs0 cs1 cs0}
   * - divide0, divide1
     - in
     - TIA input divider code, 0 for the full transimpedance and 3 for the least
   * - load0, load1
     - in
     - Load code of the first CTLE stage, 0 the lowest gain and 3 the highest
   * - tap0 to tap6
     - in
     - DFE tap, magnitude in tap0 to tap5, tap6 set for a negative tap
   * - zero
     - in
     - Shorts the summer inputs and turns the tap off during slicer trim
   * - sgain0, sgain1
     - in
     - Summer gain code, 0 the lowest gain (0.35) and 3 the highest (1.54)
   * - d0thr, e0thr, d1thr, e1thr (8 bits each)
     - in
     - Slicer thresholds, two's complement, 1.63 to 2.15 mV a code from slow to fast
   * - dq0 to dq7, eq0 to eq7
     - out
     - Data and error words at 200 MHz, dq0 the earliest bit
   * - ck200, ck100
     - out
     - Divided clocks for the logic
   * - vdd, vss
     - supply
     - 1.2 V supply

The logic (``rtl/``, top ``sumlux_logic``) has the ports listed in
``rtl/README.md``. Its code outputs drive the slice's code inputs of the same
names, and its status output gives the state code, READY, FAULT and a flag for
any DAC out of range.

Bring-up
--------

The logic brings the link up by itself once you set run. Hold rst_n low until
the divider's clocks run, release it, load both channel modes (or keep their
reset values), and write CTRL with run set and the fibre bit of the fibre in
use. The sequencer then steps through the states below and stops in READY or
FAULT, which you read in STATUS. A complete bring-up takes about 21,800
cycles of ck100 (218 us).

.. list-table::
   :header-rows: 1

   * - State
     - What the logic does
   * - SETTLE
     - Waits 64 cycles
   * - MODE
     - Applies the selected mode's CTLE code
   * - CAL_SLICER
     - Trims d0, d1, e0 and e1 in turn with zero asserted
   * - CAL_REPLICA
     - Centres rdac on live data, with the tap and dlev at zero
   * - ADAPT
     - Loads the mode's starting tap and dlev and adapts both by sign-sign LMS
   * - RECENTRE
     - Centres rdac again with the adapted tap live
   * - READAPT
     - Adapts the tap and dlev in fine steps
   * - CHECK
     - Counts PRBS7 errors over 16,384 bits
   * - READY
     - The link checked with no errors

Each step has a time-out. FAULT gives the failed step and the reason (a
time-out, a DAC out of range or PRBS errors). The offset loop finds the codes
where the ones fraction of the selected slicer falls through 13/16 and 3/16
and keeps their midpoint, so the same loop serves rdac and the four trims. A
DAC whose two crossings both lie beyond a rail is flagged. When one rdac
crossing lies beyond a rail, the loop holds rdac at that rail, finds both
crossings again with d0's threshold DAC, and flags rdac when their midpoint
lies beyond d0's trim on the rail's side, that is when the eye centre lies
beyond rdac's range. That pass then takes about 2,430 cycles more.
``doc/training_trace.png`` shows one bring-up on each fibre.

Registers
---------

You write the registers through reg_addr, reg_wdata and reg_we, sampled on
ck100, and read them on reg_rdata one cycle after the address. Other
addresses read as zero.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
   * - 0
     - CTRL
     - read, write
     - run [0], long fibre [1] (reset 0b10)
   * - 1
     - MODE_SHORT
     - read, write
     - CTLE code [3:0], starting tap [14:8] in sign and magnitude, starting
       dlev [22:16], summer gain [25:24], first-stage load code [27:26], TIA
       divider [29:28] (reset 0, 6, 47, 2, 2, 2)
   * - 2
     - MODE_LONG
     - read, write
     - As MODE_SHORT (reset 5, 11, 32, 2, 2, 1)
   * - 3
     - STATUS
     - read
     - State code [3:0], READY [4], FAULT [5], state code of the failed step
       [9:6], fault reason [11:10], fault DAC [14:12], flags [20:16], clipped
       [25:21], error threshold saturated [26]
   * - 4
     - CODES
     - read
     - rdac [7:0], CTLE [11:8], summer gain [13:12], load code [15:14], tap
       pins [22:16], dlev [29:23], TIA divider [31:30]
   * - 5
     - TRIMS
     - read
     - Loop codes of d0 [7:0], d1 [15:8], e0 [23:16], e1 [31:24]
   * - 6
     - PRBS
     - read
     - Error count [15:0], seeded [16]
   * - 7
     - THRESHOLDS
     - read
     - thr_d0 [7:0], thr_e0 [15:8], thr_d1 [23:16], thr_e1 [31:24]

STATUS bit 26 tells you that an error slicer's threshold, its trim plus dlev,
went beyond the 8-bit range and was held at the rail at some cycle from ADAPT
to READY. The bit stays set until the next bring-up enters SETTLE, so you still
see it at READY, in FAULT or after you clear run. It does not fault the link,
but when it is set, dlev and the tap may have settled away from the channel's
own values.

The fault reason is 1 for a time-out, 2 for a DAC out of range and 3 for PRBS
errors in CHECK. The DAC index in the fault, flag and clipped fields is 0 for
rdac, then d0, d1, e0 and e1. ``rtl/README.md`` gives the state codes and the
loop's timing.

Channel modes
-------------

The slice holds one channel mode for each fibre, and CTRL bit 1 selects the
long fibre's. Each mode gives the CTLE code, the divider, the first stage's
load code and the summer gain code, which are applied when bring-up reaches
MODE, and the tap and dlev from which adaptation starts. The gain codes keep
every stage in its linear range and the one level inside dlev's reach (see
Level plan). The fields reset to the modes chosen at typical, so you need not
load them there, and bring-up trains every other code. At another corner you
load the mode that the table below gives for that corner, whose divider, load
and gain codes are those of the Level plan.

To move the link to the other fibre, you write CTRL with the new fibre bit and
run still set. The logic restarts bring-up from SETTLE one cycle after the
write, applies the new mode and reports READY again after about 21,800 cycles
of ck100. A write that changes a field of the selected mode register while run
is set restarts bring-up in the same way, and a write to the other mode
register takes effect the next time that mode is selected. Clearing run stops
bring-up in RESET. The CTLE keeps the old mode's code through SETTLE.

The table gives the modes that the logic bench loads at each corner (from the
model's pulses at that corner) and the codes that the logic found on the
bit-level model with them (``tb/run_logic.py``, RTL in Icarus). dlev trains off
its rail on both fibres at every corner. The logic bench reads the committed
parameters, which still come from the summer before its tap DAC's switches
moved (``signoff/pending``), so the lane bench, which writes its own, finds
taps a code higher on the long fibre (see Results).

.. list-table::
   :header-rows: 1

   * - Fibre, corner
     - Mode: CTLE, divider, load, gain, starting tap, starting dlev
     - Found: rdac, tap, dlev
   * - Long, 200 uA pp, typical
     - 5, 1, 2, 2, 11, 32
     - 74, 11, 29
   * - Long, slow
     - 5, 1, 0, 2, 9, 39
     - 80, 9, 36
   * - Long, fast
     - 5, 1, 3, 2, 11, 24
     - 68, 11, 20
   * - Short, 400 uA pp, typical
     - 0, 2, 2, 2, 6, 47
     - 136, 6, 44
   * - Short, slow
     - 0, 3, 1, 2, 7, 54
     - 149, 7, 50
   * - Short, fast
     - 0, 2, 2, 2, 5, 28
     - 121, 5, 27

The logic bench also switches the mode from each fibre to the other at READY
at every corner, and during CAL_SLICER and CAL_REPLICA at typical, and each
case retrains to READY with no PRBS errors.

Level plan
----------

The slice is held linear stage by stage, so that superposed pulses describe
it. Three codes of each mode cut the level where it would leave a stage's
range: the divider ahead of the TIA's M1, the first CTLE stage's load code
ahead of the second stage and the summers, and the summer gain code, which
shunts the summers' outputs. The lane bench chooses them at each corner by a
written rule on parked level runs. While the first CTLE stage steers more
than 0.28 of its current, the divider code steps up, and the divider leaves
M1 about 0.68, 0.35 and 0.30 of the light at codes 1, 2 and 3. Then a later
stage above 0.28, or a one level beyond dlev's reach of 150 mV, lowers the
load code, and at load 0 a one level beyond the reach takes the summers from
gain code 2 to 1. The rule aims 4% under the 0.3 budget because a level run
reads the summers a few percent lower than the superposition pulses. The
summer gains come from ``bench/summer_tap.sp`` (schematic).

.. list-table::
   :header-rows: 1

   * - Summer gain code
     - Slow
     - Typical
     - Fast
   * - 0
     - 0.344
     - 0.351
     - 0.347
   * - 1
     - 0.365
     - 0.368
     - 0.362
   * - 2
     - 1.223
     - 1.278
     - 1.298
   * - 3
     - 1.538
     - 1.545
     - 1.537

The table gives the codes chosen and the resulting levels at the slicer
input from the lane bench's level runs (``bench/slice_parked.sp``), and the
model's opening.

.. list-table::
   :header-rows: 1

   * - Fibre, corner
     - Divider, load, gain
     - Main cursor (mV)
     - One level (mV)
     - Model opening at 1e-12 (mV)
   * - Long, typical
     - 1, 2, 2
     - 121.4
     - 87.8
     - 56.92
   * - Long, slow
     - 1, 0, 2
     - 132.3
     - 91.0
     - 52.99
   * - Long, fast
     - 1, 3, 2
     - 107.3
     - 81.0
     - 48.99
   * - Short, typical
     - 2, 2, 2
     - 174.1
     - 102.9
     - 133.80
   * - Short, slow
     - 3, 1, 2
     - 181.5
     - 113.2
     - 134.44
   * - Short, fast
     - 2, 2, 2
     - 125.4
     - 71.1
     - 89.06

A full pulse differs from four quarter pulses by 3.1 to 4.0% of the main
cursor on the long fibre and by 2.7 to 3.1% on the short fibre (lane bench,
``bench/slice_parked.sp``, rows superposition_long and superposition_short). Every stage of both
fibres steers 0.28 or less of its current, and every stage adds 1.5% or less
of gap, except two of the long fibre's. Its first CTLE stage adds 2.03% at
slow (divider code 1), and its second stage adds 2.12% at fast (load 3),
because load 2 would scale its inner eye at fast, 78.7 mV in the model, by
about 0.75, under the 60 mV of the gain window.

Results
-------

The figures below come from the lane bench at each corner
(``signoff sim signoff/sumlux.toml lane --corner typical,slow,fast``) and the
other benches named, on the design as it stands, except those of the
short-fibre lane, which come from ``make lane-short``. The lane bench makes
its block runs from the plain decks of ``bench/`` that the README lists under
Block decks, and its PRBS run is ``bench/slice_lane.sp``. A lane run carries
PRBS7 through the channel, the photodiode and the whole slice in ngspice, with 40
settling bits and at least 127 compared bits, so it proves no low error rate.
The model's openings are estimates at a BER of 1e-12 with the front end's
noise from ``.noise``, the slicer's decision noise from seeded transient runs,
an offset of half a threshold step and half an rdac step at the slicer input
(1.54 to 2.26 mV over both fibres and the three corners in the lane bench),
which is the offset loop's own quantisation, and 3 ps rms of clock jitter,
from superposed pulses. They hold no mismatch offset: the residual after trim
in the slicer mismatch run, up to 9.13 mV, is not in them. The model's eye on
the lane's bits superposes the pulses as the bit-level model does.

Long fibre at 200 uA pp, CTLE code 5, divider at code 1 or 2:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - From
   * - Model opening at 1e-12 (mV)
     - 56.92
     - 52.99
     - 48.99
     - at least 20 at slow
     - model (lane bench)
   * - Lane bit errors, codes from the logic
     - 0 in 141
     - 0 in 141
     - 0 in 141
     - 0 in at least 127
     - extracted TIA (lane bench)
   * - Lane inner eye at the slicer input, at the sampling instant (mV)
     - 77.27
     - 73.75
     - 73.18
     - none
     - extracted TIA (lane bench)
   * - Model eye on the same bits, tap, rdac and instant (mV)
     - 84.09
     - 82.36
     - 78.77
     - none
     - model (lane bench)
   * - Model against transistors, eye height (%)
     - 8.83
     - 11.67
     - 7.65
     - at most 20
     - both (lane bench)
   * - Energy, TIA to deserialiser with clock buffers (pJ/bit)
     - 3.792
     - 2.976
     - 4.807
     - at most 16 at typical (stretch 10)
     - extracted TIA (lane bench)
   * - Divider, load and summer gain codes
     - 1, 2, 2
     - 1, 0, 2
     - 1, 3, 2
     - none
     - lane bench's gain rule
   * - Codes found: rdac, tap, dlev
     - 75, 12, 27
     - 80, 10, 36
     - 68, 12, 20
     - none
     - logic on the model (lane bench)

At 50 uA pp at slow (``make lane-small``) the gain rule turns the divider
off, and the lane gives 0 errors in 140 bits with an inner eye of 51.28 mV,
against 57.96 mV from the model (13.01%). The model's opening there is
16.74 mV at 1e-12, under the 20 mV that the long fibre's row asks at
200 uA pp. A sweep of the bench clock phase at slow (``make phase-sweep``,
extracted TIA), run on the summer before its tap DAC's switches moved,
gave 0 errors at nine phases from -100 to +100 ps, with the eye's peak at
the chosen phase (74.58 mV, against 73.78 and 68.07 mV at -25 and +25 ps).

Short fibre at 400 uA pp, CTLE code 0, divider at code 2 or 3:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - From
   * - Model opening at 1e-12 (mV)
     - 133.80
     - 134.44
     - 89.06
     - at least 20 at slow
     - model (lane bench)
   * - Lane bit errors, codes from the logic
     - not run
     - 0 in 140
     - not run
     - 0 in at least 127
     - extracted TIA (``make lane-short``)
   * - Lane inner eye at the slicer input (mV)
     - not run
     - 152.20
     - not run
     - none
     - extracted TIA (``make lane-short``)
   * - Model eye on the same bits (mV)
     - not run
     - 162.87
     - not run
     - none
     - model (``make lane-short``)
   * - Model against transistors, eye height (%)
     - not run
     - 7.01
     - not run
     - at most 20
     - both (``make lane-short``)
   * - Energy (pJ/bit)
     - not run
     - 3.624
     - not run
     - none at slow
     - extracted TIA (``make lane-short``)
   * - Divider, load and summer gain codes
     - 2, 2, 2
     - 3, 1, 2
     - 2, 2, 2
     - none
     - lane bench's gain rule
   * - Codes found: rdac, tap, dlev
     - 136, 6, 44
     - 149, 7, 50
     - 121, 5, 27
     - none
     - logic on the model (logic bench)

Front end, CTLE, slicers and DFE:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - From
   * - TIA DC transimpedance, 350 fF at the input (dBOhm)
     - 56.90
     - 59.43
     - 55.09
     - at least 58 at slow
     - extracted TIA (tia bench)
   * - TIA input noise to 1.6 GHz, ``.noise`` (uA rms)
     - 0.61
     - 0.63
     - 0.62
     - at most 1.5 at slow (100 C)
     - extracted TIA (tia bench)
   * - TIA transimpedance step at divider codes 1, 2, 3 (dB)
     - -3.46, -9.41, -10.74
     - -3.36, -9.22, -10.53
     - -3.52, -9.55, -10.89
     - none
     - extracted TIA (tia bench)
   * - TIA input noise to 1.6 GHz at divider codes 1, 2, 3 (uA rms)
     - 0.90, 1.82, 2.08
     - 0.90, 1.69, 1.93
     - 0.91, 1.92, 2.19
     - none (the row above holds at code 0)
     - extracted TIA (tia bench)
   * - CTLE peaking at 800 MHz, top code, worst load code, summers at gain code 2, referred to an ideal source behind 1 kohm and 60 fF on each side that stands in for the TIA (dB)
     - 12.68
     - 13.68
     - 11.14
     - at least 10 at slow
     - schematic (ctle bench)
   * - CTLE peaking at 800 MHz, bottom code, worst load code, same source (dB)
     - -2.45
     - -2.51
     - -2.45
     - at most 2 at slow
     - schematic (ctle bench)
   * - Slicer trim, largest of four over 20 mismatch samples (threshold codes)
     - 30 (d1, sample 8)
     - not run
     - not run
     - none
     - schematic (slicer bench)
   * - Slicer residual offset after trim, same samples (mV)
     - 9.13 (e1, sample 10)
     - not run
     - not run
     - at most 12
     - schematic (slicer bench)
   * - Tap loop through both halves, 5 mV decision, tap code 5 and code 44 (ps)
     - 403.5, 375.1
     - 552.5, 523.0
     - 302.1, 273.9
     - at most 625
     - schematic (tap_loop bench)
   * - Error decision's kick at the data slicer's input (mV)
     - 0.01
     - 0.00
     - 0.03
     - at most 5 (own row)
     - schematic (lane bench, ``bench/slicer_timing.sp``)

The TIA figures come from the tia bench, whose deck holds no summer. The CTLE
and tap-loop figures come from ``signoff sim`` of their benches at each
corner. The tap-loop bench runs tap code 5, the smallest tap that the logic
trains to on either fibre at any corner, and code 44, and a small tap settles
slowest. At ss, 1.14 V and 0 C the loop takes 598.5 ps at code 5 and 573.5 ps
at code 44 against 610 ps, and the summer settles with a time constant of
27.3 ps or less against 77 ps (own rows).

The slicer offsets are measured at typical, where the kit draws its mismatch,
by the offset loop's crossing search on noiseless decisions in each of the 20
fixed-seed samples (slicer bench in the clean-clone sign-off run, schematic,
about 52 CPU seconds a sample when run alone). The trim code is the threshold
code that the search settles on, so it gives the offset before trim in
threshold steps. The
CTLE's top code gives 11.14 dB at fast, where the specification holds no row,
against 13.68 dB at slow.

.. list-table::
   :header-rows: 1

   * - Slicer
     - Trim code, largest (threshold codes)
     - Trim code, standard deviation (threshold codes)
     - Residual after trim, worst (mV)
   * - d0
     - 25 (sample 15)
     - 10.3
     - 3.12 (sample 5)
   * - e0
     - -17 (sample 3)
     - 10.1
     - 6.12 (sample 8)
   * - d1
     - -30 (sample 8)
     - 13.1
     - 2.62 (sample 12)
   * - e1
     - -23 (sample 2)
     - 12.2
     - 9.12 (sample 10)

The worst residual, 9.12 mV on e1 in sample 10, sits at the threshold DAC's
midscale carry (code 128).

The logic, routed by the kit's stock OpenROAD flow with a 5% derate, closes
at a 10 ns period with 0.906 ns of setup and 0.159 ns of hold slack at slow,
1.973 and 0.099 ns at fast, and no routing, antenna or unrouted-net violation
(flow bench of a clean-clone ``.ci/run``, routed layout with the flow's RC
extraction scaled to the maximum wire RC at slow and the minimum at fast).

Plots
-----

Each plot is committed with the script that makes it.

.. list-table::
   :header-rows: 1

   * - Plot
     - Shows
     - Made by
   * - ``doc/lane_eye.png``
     - Lane eye at the slicer input, long fibre at typical, folded over two UI
       around each sampling instant (extracted TIA)
     - ``make lane`` (``model/plot_eye.py``)
   * - ``doc/lane_eye_short.png``
     - The same for the short fibre at slow (extracted TIA)
     - ``make lane-short``
   * - ``doc/margin_scan.png``
     - Model BER against the threshold's distance from the eye centre, both
       fibres at every corner
     - ``make margin-plot`` (``model/plot_margin.py``)
   * - ``doc/phase_sweep.png``
     - Lane errors and eye height against the bench clock phase at slow
       (extracted TIA and model)
     - ``make phase-sweep`` (``model/plot_phase.py``)
   * - ``doc/training_trace.png``
     - Codes and the ones fraction at d0 against time through one bring-up
       on each fibre at typical (logic on the model)
     - ``make training-plot`` (``tb/plot_training.py``)
   * - ``doc/tia_layout.png``
     - The drawn TIA cell
     - ``make layout-plot`` (``layout/tia.py``)
   * - ``doc/channel_loss.png``
     - Loss of both fibres' channel ladders (ngspice AC runs)
     - ``make channel`` (``bench/plot_channel.py``)

The margin scan uses the committed bit-level parameters, which hold no clock
jitter and no quantisation offset, so its windows at 1e-12 (57.5, 48.1 and
33.7 mV on the long fibre, 176.1, 58.1 and 121.5 mV on the short one, at
typical, slow and fast) are wider than the openings above.

.. image:: lane_eye.png

.. image:: margin_scan.png

.. image:: training_trace.png

Limitations
-----------

The long fibre's first CTLE stage adds 2.03% of gap at slow and its second
stage 2.12% at fast, above the 1.5% that the level plan aims at. Its
superposition gap of 3.1 to 4.0% stays within the 10% row. With both
divider branches off, the TIA's bandwidth is about 9% lower than with the
former one-step divider, which only the weakest light uses.

The channel modes reset to the codes chosen at typical. The logic does not
choose the divider, load and gain codes from the level that arrives, so at
another corner you load the codes of the level plan's table.

The data slicer's own decision moves its input by up to 8.6 mV before it
decides at ff with inputs near dlev (2.9 to 3.5 mV at ss), while the error
decision's part stays under 0.03 mV.

At the crossed corners the summer's output common mode sits 45 to 95 mV under
0.75 vdd at ff (schematic decks in the design notes, run before the level
plan).

The flow's timing scales one nominal RC extraction to each corner, with
the via cuts held near the maximum resistance at fast.

``signoff/pending`` lists every open item with its figure.
