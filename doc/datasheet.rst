Sumlux receive slice
====================

Sumlux is the receive slice of a 1.6 Gb/s NRZ optical receiver in IHP SG13G2
1.2 V CMOS. You connect an 850 nm photodiode behind a short or a long
multimode fibre to its pad, give it complementary 800 MHz clocks and a 20 uA
reference, and it delivers 16-bit words at 100 MHz. The photocurrent enters a
common-gate TIA with a PMOS active feedback, and a replica TIA makes the signal
pseudo-differential. A current DAC (rdac) at the signal TIA's input removes
the mean photocurrent. Two capacitively degenerated stages form the CTLE, and a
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
   * - tap0 to tap6
     - in
     - DFE tap, magnitude in tap0 to tap5, tap6 set for a negative tap
   * - zero
     - in
     - Shorts the summer inputs and turns the tap off during slicer trim
   * - d0thr, e0thr, d1thr, e1thr (8 bits each)
     - in
     - Slicer thresholds, two's complement, about 2 mV a code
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
time-out, a DAC out of range or PRBS errors), and a DAC whose two crossings
both lie beyond a rail is flagged. The offset loop finds the codes where the
ones fraction of the selected slicer falls through 13/16 and 3/16 and keeps
their midpoint, so the same loop serves rdac and the four trims.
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
       dlev [22:16] (reset 0, 14, 127)
   * - 2
     - MODE_LONG
     - read, write
     - As MODE_SHORT (reset 5, 18, 58)
   * - 3
     - STATUS
     - read
     - State code [3:0], READY [4], FAULT [5], state code of the failed step
       [9:6], fault reason [11:10], fault DAC [14:12], flags [20:16], clipped
       [25:21]
   * - 4
     - CODES
     - read
     - rdac [7:0], CTLE [11:8], tap pins [22:16], dlev [30:24]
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

The fault reason is 1 for a time-out, 2 for a DAC out of range and 3 for PRBS
errors in CHECK. The DAC index in the fault, flag and clipped fields is 0 for
rdac, then d0, d1, e0 and e1. ``rtl/README.md`` gives the state codes and the
loop's timing.

Channel modes
-------------

The slice holds one channel mode for each fibre, and CTRL bit 1 selects the
long fibre's. Each mode gives the CTLE code that is applied when bring-up
reaches MODE and the tap and dlev from which adaptation starts. Their reset
values are the modes that the model gives at typical, so you need not load
them, and bring-up trains every other code.

To move the link to the other fibre, you write CTRL with the new fibre bit and
run still set. The logic restarts bring-up from SETTLE one cycle after the
write, applies the new mode and reports READY again after about 21,800 cycles
of ck100. A write that changes a field of the selected mode register while run
is set restarts bring-up in the same way, and a write to the other mode
register takes effect the next time that mode is selected. Clearing run stops
bring-up in RESET. The CTLE keeps the old mode's code through SETTLE.

The table gives the modes that the logic bench loads at each corner (from the
model's pulses at that corner) and the codes that the logic found on the
bit-level model with them (``tb/run_logic.py``, RTL in Icarus). At typical and
slow the short fibre's one level lies beyond dlev's reach, so dlev ends at 127
and the tap keeps its starting value there (see Limitations).

.. list-table::
   :header-rows: 1

   * - Fibre, corner
     - Mode: CTLE, starting tap, starting dlev
     - Found: rdac, tap, dlev
   * - Long, 200 uA pp, typical
     - 5, 18, 58
     - 75, 18, 52
   * - Long, slow
     - 5, 34, 116
     - 80, 34, 106
   * - Long, fast
     - 5, 13, 31
     - 70, 13, 27
   * - Short, 400 uA pp, typical
     - 0, 14, 127
     - 138, 14, 127
   * - Short, slow
     - 0, 28, 127
     - 147, 28, 127
   * - Short, fast
     - 0, 8, 95
     - 130, 8, 90

The logic bench also switches the mode from each fibre to the other at READY
at every corner, and during CAL_SLICER and CAL_REPLICA at typical, and each
case retrains to READY with no PRBS errors.

Results
-------

The figures below come from the sign-off run of a clean clone (``.ci/run``),
except those of the short-fibre lane, which come from ``make lane-short``.
The sign-off holds the TIA and CTLE rows at slow only, so their typical and
fast figures come from ``signoff sim signoff/sumlux.toml tia --corner X`` and
``ctle --corner X`` on the same design. A lane run
carries PRBS7 through the channel, the photodiode and the whole slice in
ngspice, with 40 settling bits and at least 127 compared bits, so it proves no
low error rate. The model's openings are estimates at a BER of 1e-12 with the
front end's noise from ``.noise``, the slicer's decision noise from seeded
transient runs, the offset loop's residual offset and 3 ps rms of clock
jitter.

Long fibre at 200 uA pp, CTLE code 5:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - From
   * - Model opening at 1e-12 (mV)
     - 151.1
     - 249.6
     - 89.6
     - at least 20 at slow
     - model (lane bench)
   * - Lane bit errors, codes from the logic
     - 0 in 141
     - 0 in 140
     - 0 in 141
     - 0 in at least 127
     - extracted TIA (lane bench)
   * - Lane inner eye at the slicer input, at the sampling instant (mV)
     - 152.4
     - 208.7
     - 100.8
     - none
     - extracted TIA (lane bench)
   * - Model eye on the same bits, tap and instant (mV)
     - 189.7
     - 305.3
     - 121.1
     - none
     - model (lane bench)
   * - Model against transistors, eye height (%)
     - 24.5, missed
     - 46.3, missed
     - 20.2, missed
     - at most 20
     - both (lane bench)
   * - Energy, TIA to deserialiser with clock buffers (pJ/bit)
     - 3.21
     - 2.45
     - 4.10
     - at most 16 at typical (stretch 10)
     - extracted TIA (lane bench)
   * - Codes found: rdac, tap, dlev
     - 75, 18, 52
     - 80, 34, 106
     - 70, 13, 27
     - none
     - logic on the model (logic bench)

Short fibre at 400 uA pp, CTLE code 0:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - From
   * - Model opening at 1e-12 (mV)
     - 640.9
     - 958.8
     - 406.6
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
     - 763.7
     - not run
     - none
     - extracted TIA (``make lane-short``)
   * - Model eye on the same bits (mV)
     - not run
     - 1015.6
     - not run
     - none
     - model (``make lane-short``)
   * - Model against transistors, eye height (%)
     - not run
     - 33.0, missed
     - not run
     - at most 20
     - both (``make lane-short``)
   * - Energy (pJ/bit)
     - not run
     - 2.66
     - not run
     - none at slow
     - extracted TIA (``make lane-short``)
   * - Codes found: rdac, tap, dlev
     - 138, 14, 127
     - 147, 28, 127
     - 130, 8, 90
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
     - 56.70
     - 58.79
     - 54.95
     - at least 58 at slow
     - extracted TIA (tia bench)
   * - TIA input noise to 1.6 GHz, ``.noise`` (uA rms)
     - 0.52
     - 0.55
     - 0.53
     - at most 1.5 at slow (100 C)
     - extracted TIA (tia bench)
   * - CTLE peaking at 800 MHz, top code (dB)
     - 10.07
     - 11.61
     - 8.38
     - at least 10 at slow
     - schematic (ctle bench)
   * - CTLE peaking at 800 MHz, bottom code (dB)
     - -3.43
     - -3.85
     - -3.28
     - at most 2 at slow
     - schematic (ctle bench)
   * - Slicer offset before trim, worst of four over 20 mismatch samples (mV)
     - 58.88 (d1, sample 8)
     - not run
     - not run
     - none
     - schematic (slicer bench)
   * - Slicer residual offset after trim, same samples (mV)
     - 8.63 (e1, sample 10)
     - not run
     - not run
     - at most 12
     - schematic (slicer bench)
   * - Tap loop through both halves, 5 mV decision (ps)
     - 375
     - 515
     - 274
     - at most 625
     - schematic (tap_loop bench)

The slicer offsets are measured at typical, where the kit draws its mismatch,
by the offset loop's crossing search on noiseless decisions in each of the 20
fixed-seed samples (slicer bench, schematic). The CTLE's top code gives
8.38 dB at fast, where the specification holds no row, against 11.61 dB at
slow.

.. list-table::
   :header-rows: 1

   * - Slicer
     - Offset before trim, worst (mV)
     - Offset before trim, standard deviation (mV)
     - Residual after trim, worst (mV)
   * - d0
     - -43.88 (sample 15)
     - 17.6
     - 3.12 (sample 5)
   * - e0
     - 31.88 (sample 3)
     - 17.5
     - 4.38 (sample 12)
   * - d1
     - 58.88 (sample 8)
     - 25.7
     - 1.88 (sample 13)
   * - e1
     - 47.62 (sample 2)
     - 23.9
     - 8.63 (sample 10)

The residual offsets above 4 mV sit at the threshold DAC's midscale carry.

The logic, routed by the kit's stock OpenROAD flow with a 5% derate, closes
at a 10 ns period with 1.305 ns of setup and 0.264 ns of
hold slack at slow, 1.957 and 0.096 ns at fast, and no
routing, antenna or unrouted-net violation (flow bench, routed layout with the
flow's nominal RC extraction).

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
     - ``make channel`` (``model/plot_channel.py``)

The margin scan uses the committed bit-level parameters, which hold no clock
jitter and no residual offset, so its windows at 1e-12 (161.0, 265.5 and
96.9 mV on the long fibre, 652.5, 978.3 and 416.5 mV on the short one, at
typical, slow and fast) are wider than the openings above.

.. image:: lane_eye.png

.. image:: margin_scan.png

.. image:: training_trace.png

Limitations
-----------

The model's eye height misses the 20% agreement with the transistors on the
long fibre at every corner and on the short fibre at slow. The summer
compresses the zero side, so the superposed pulse responses overstate the
eye, most of all at slow and on the short fibre, whose main cursor the summer
cannot swing. The short fibre's model opening is therefore optimistic.

On the short fibre at typical and slow the one level lies beyond dlev's reach
of 127 codes, so dlev ends on its rail and the tap keeps the mode's starting
value. The link still trains to READY with no errors on the model, and the
lane at slow carries 140 bits with no errors.

The lane eye at slow peaks 50 ps later than the bench phase that the model
chooses, although it is flat within 2.3% from that phase to 100 ps later.

A decision of an error slicer near dlev kicks the shared summer output by
7.5 to 18.4 mV inside the data slicer's aperture (25.2 mV at ff with the
passives at wcs), and the model does not carry it.

At the crossed corners, gm2*R1 reaches 1.31 at ff with the passives at wcs,
over its 1.25 design bound, and the top CTLE code gives 9.19 dB at ss with
the passives at bcs (schematic decks in the design notes).

The flow's timing uses one nominal RC extraction at both corners.

``signoff/pending`` lists every open item with its figure.
