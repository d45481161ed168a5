Design notes
============

Each note records a design failure met while the slice was built, with its
cause and its fix. Figures come from schematic runs of the deck named.

Channel
-------

Real-pole sections could not follow the delayed Gaussian
  With few poles, or with too little of the delay left inside the fit, the
  vector fit missed the target response by 1 to 9%, and scikit-rf turned real
  starting poles into complex pairs. The fit now keeps 3.5 sigma of delay
  inside and starts from four real and four complex poles (short fibre) or five
  complex pairs (long fibre), which leaves errors of 7.7e-5 and 1.5e-4. Each
  complex pair is built as two RC nodes cross-coupled by controlled sources.

Two-point AC sweep returned one point
  ``ac lin 2 1k 800meg`` in ngspice 45 returned only the 1 kHz point. The tests
  use three points.

Cursors outside the record came back silently
  ``channel.cursors()`` sampled the pulse with ``np.interp``, which holds the
  end values, so a pre-cursor asked for before the record's start came back as
  the first sample, and a NaN in the pulse gave NaN cursors. It now checks the
  trace and samples through ``measure.sample()``, which raises on both, and
  ``tests/test_channel.py`` holds both cases.

Inline comments after a star
  A ``*`` comment on an element line fails with "unknown parameter". Inline
  comments use ``;`` or ``$``.

Silent failed measures
  ngspice exits with 0 after a failed measure or a missing vector and reports
  it only on standard error, so ``bench/spice.py`` reads both streams and
  raises on those lines.

Front end
---------

OTA output lost headroom at fast
  The rsil string of the VSG/R reference sat 59 mV off the copied VSG and M2
  rose to 74 uA, because the low gate voltage of the mirror device MV left the
  OTA's output device in triode. MV was moved to strong inversion (1 um by
  2 um) and the OTA to L = 2 um, which brought the error under 6 mV
  (``bench/frontend.sp``, fast). The OTA now has a PMOS input and MV is 2 um
  by 2 um (see gm2*R1 at ff with rsil at wcs).

Sink mirror ratio of 14.5 instead of 16
  Channel-length modulation at L = 0.5 um, with the reference diode at 0.5 V
  and the sink at 0.32 V, dropped M2 to 26 uA at ss, 0 C. The reference diode
  is now closed through an M1 copy so that its VDS matches the TIA input, and
  the ratio is 16.0 to 16.2.

M2 carried 20% more than its copy at the same VSG
  M2 runs at a VSD near 0.87 V against the copy's 0.5 V. The copy's current
  was set to 7 uA instead of 9 uA to make up for it. It is now 16 uA, because
  M2 no longer carries the replica's share (see gm2*R1 at ff with rsil at
  wcs).

gm2*R1 reached 1.3 at slow with M2 at 40 uA
  R1 rises by 1.40 at slow while gm2 at a fixed current falls only about 8% at
  100 C. gm2*R1 is now centred at 1.0 at typical with M2 near 36 uA, and no
  fixed 40 uA share is added to the sink. The replica's 32 uA, or the
  matching rdac excess on the signal side, was later taken off the sink (see
  gm2*R1 at ff with rsil at wcs).

rdac gate switching loaded the input
  Gate switches left the on-units' gates on a high-resistance node and added
  177 to 231 fF and 0.16 uA rms at the input. rdac now switches the sources,
  with one switch a unit and a shared 4 pF gate line, and adds 82 to 86 fF.

Mirror reference noise reached the input
  kT/C noise on a 1 pF gate filter, multiplied by the rdac and sink mirror
  ratios, gave 0.25 uA rms. Both gate lines now carry 4 pF.

Bias outputs 7% high
  Channel-length modulation of the NMOS that feeds the PMOS reference (0.69 V
  against 0.40 V) raised every output. That device is now 6% narrower.

TIA output low on the long fibre's zeros at ss, 1.14 V, 0 C
  The output sat at 0.575 V in the dark and 0.490 V on a run of zeros of the
  long fibre, which left the first CTLE stage's signal-side tail with 44 mV
  (``bench/cold.sp``). M2 at 16, 24 and 32 um reached only 0.543, 0.569 and
  0.585 V, and pushed gm2*R1 out of its budget. R1 is now split, and the
  output is taken from a tap at three quarters of R1 while M1's drain and M2's
  gate stay at the full R1. The output then sits a quarter of VSG2 higher. On
  zeros it reads 0.655 V with 0.160 V of tail, and the DC transimpedance falls
  by 2.5 dB to 59.2 dBOhm at slow (``bench/frontend.sp``). The signal at the
  slicer falls by the same quarter.

Input pole near the drain pole, not at twice it
  The tia bench (``bench/tia.sp``) reads each node's capacitance at 100 MHz
  with the other node held at AC ground, and gives the poles in the design's
  form: the input pole from the closed-loop input resistance and the input
  node's capacitance, the drain pole from the drain node's own conductance
  and capacitance. On the extracted TIA, with a real ctle_stage as the load
  and rdac at the short fibre's code, the input pole is 1.72, 1.24 and
  2.11 GHz and the drain pole 1.80, 1.49 and 1.98 GHz at typical, slow and
  fast, a ratio of 0.96, 0.83 and 1.06. The bandwidth is 1.20, 0.90 and
  1.47 GHz with no peaking, and the input node carries 485, 503 and 471 fF
  (with the bias of gm2*R1 at ff with rsil at wcs).

  The ratio is low because M1's output conductance nearly cancels the active
  feedback. At L = 0.13 um and 0.30 V of VDS, M1's gds is 0.26 mS against
  gm2 of 0.45 mS at slow, so closing the loop raises the input conductance
  by 1.27 times instead of the 2.27 times that gm2*R1 = 1.27 would give. Five
  variants were run through the same bench at slow on the schematic, before
  R1 was drawn in rows, and none moved the ratio above 1.03:

  ============================================  =========  ========  =====
  M1                                            Rin (ohm)  BW (GHz)  ratio
  ============================================  =========  ========  =====
  32 um, L 0.13 um (as built)                   234        0.95      0.83
  64 um, L 0.13 um                              229        0.87      0.96
  64 um, L 0.26 um                              235        0.87      0.96
  48 um, L 0.20 um                              236        0.92      0.91
  64 um, twice the current (bleed)              177        0.86      0.99
  128 um, L 0.26 um, twice the current (bleed)  190        0.68      1.03
  ============================================  =========  ========  =====

  A wider or longer M1 adds as much capacitance at the drain as it removes
  resistance at the input. The bleed was an ideal copy of the added sink
  current into the drain with a 16 um PMOS for its drain capacitance, and
  that drain alone cost 30 fF. The bandwidth falls in every case. A ratio of
  2 would need M1's VDS well above 0.3 V, which the output's headroom on the
  long fibre's zeros at ss, 0 C does not leave. The stage is kept with its
  poles close together. It has no peaking, its noise at slow is 0.53 uA rms,
  and the CTLE's code makes up
  the bandwidth in a lane that is error-free at every corner.

gm2*R1 of 1.31 at ff with rsil at wcs
  Within one process corner rsil moves by 1.32 from bcs to wcs, which leaves
  about 4% for everything else in the 0.8 to 1.25 budget. ff with passives at
  wcs runs at 0 C and ss with passives at bcs at 100 C, so R1 is nearly the
  same at both (2079 and 2123 ohm), and the spread was M2's current, 45.1
  against 31.0 uA. M2 carried the replica's 32 uA plus the sink's error, and
  at ff the sink ran 4.8% high: the bias OTA's PMOS load sat 0.18 V off its
  output and left the string 9.9 mV above the copy's VSG (8.6 mV below at
  ss), the mirrors added 2.6%, and the 0.4 um copy units carried 8.5 against
  7.0 uA. With a fixed share in M2, gm2*R1 also follows R1 from 1585 ohm
  (fast) to 2786 ohm (slow). ``bench/frontend.sp`` gave 0.863 (ss, passives
  at bcs) to 1.273 (ff, passives at wcs) in the dark. Units of 0.8 um with the
  copy at 6 uA had given 1.246 at ff with wcs and 0.842 at ss with bcs, with
  no margin. Three changes were run on schematic copies at the seven corners
  (typical, slow, fast and the four crossings):

  ===================================================  ==============
  Change                                               gm2*R1
  ===================================================  ==============
  R1 3.5% shorter                                      0.816 to 1.227
  Sink less the replica's 32 uA, 15 uA copy of M2      0.820 to 1.212
  The same with a PMOS-input OTA and full-width units  0.890 to 1.160
  ===================================================  ==============

  The third held the budget, but its OTA tail sat at 0.10 to 0.13 V of VSD,
  under its saturation voltage, and carried 3.9 to 4.35 uA instead of 5 uA.
  The pair's inputs sit one copy VSG under vdd, so the tail gets only that
  VSG less the pair's own.

  The sink now takes the replica's 32 uA off its reference, so M2 carries the
  difference between its copy's VSG and its own over R1, which follows 1/R1
  as in a constant-gm bias. The copy of M2 runs at 16 uA in eight full-width
  units. The OTA has a PMOS pair in its own well with NMOS mirror loads at
  MV's current density. Its tail is mirrored from a weak-inversion diode of
  its own, and the pair is 8 um by 0.5 um with three fingers a side for a low
  VSG. MV is 2 um wide, so that the OTA output stays 0.25 V or more under the
  tail at ss. The wide pair adds a pole at the string node, and the
  compensation is 5 pF.

  At the seven corners ``bench/frontend.sp`` gives gm2*R1 of 0.910 to 1.162
  in the dark and 0.896 to 1.140 on the long fibre (schematic, about
  8 CPU seconds a run at slow). The tail has 0.195 to 0.255 V of VSD against
  a saturation voltage of 0.099 to 0.134 V and carries 4.81 to 5.27 uA. The
  OTA is 0.7 mV or less off, and a 20 to 21 uA reference step overshoots by
  2.0% or less. From a 1 us supply ramp with every node at 0 V, the bias
  leaves its zero-current state within about 1 us and settles to the DC
  point within 0.02% at every corner. On the extracted TIA the tia bench
  gives gm2*R1 of 1.04, 1.16 and 0.98 at typical, slow and fast.

Sink reference mismatch set the spread of gm2*R1
  M2 carries only about 35 uA of the TIA's 250 uA input sink, so a 1% error
  in the sink moves M2 by about 7%. With a single reference unit against the
  sixteen of each sink, 20 mismatch samples at typical (``bench/frontend.sp``,
  kit mismatch, fixed seeds) gave gm2*R1 in the dark a sigma of 0.108 and a
  worst case of 1.284, where the sink units carried 17.6 uA against 15.6 uA
  in the reference. The reference is now four units, with its PMOS source,
  its M1 copy and its 2 uA offset devices scaled by four, so each sink unit
  carries what it did before. On the same seeds the sigma is 0.075 and the
  range 0.938 to 1.165. The figures over the seven corners do not change, the
  input noise falls by about 1%, and the front end draws 52.5 uA more at
  typical. The long fibre's spread stays near 0.13 (0.784 to 1.240), because
  the deck picks the rdac code from a single unit's current, where the slice
  centres rdac on its output.

CTLE and summer
---------------

Cs switches turned off
  The first Cs bank put each switch between two series capacitors. Their
  plates floated to about 1.1 V through gate leakage and turned the switches
  off, so the stage gave 2 to 4 dB. Each capacitor is now split in two halves,
  each switched to the opposite source.

First sizing gave 7 dB at slow
  Each stage output carried about 180 fF, mostly the next stage's wide input
  pair and its Miller capacitance, so the output pole was at 560 MHz. Rs and
  the tail currents were raised and cascodes with their gates at vdd were
  added. ``bench/ctle.sp`` now gives 11.55 dB at slow, with output poles of
  0.87 and 1.26 GHz, still under the 1.6 GHz budget.

Cascodes cost tail headroom
  The tail VDS fell from 0.163 to 0.144 V at slow because the input devices
  needed more VGS at their lower VDS. Widening them from 48 to 64 um restored
  0.161 V.

Top-code peaking short at ss with rsil at bcs
  With ss transistors and rsil and cap_cmim at bcs, the top CTLE code gave
  9.23 dB at 800 MHz with the inputs at 0.60 V in ``bench/ctle.sp`` (four
  summers at gain code 2 as load), against the 10 dB held at slow. Low rsil
  lowers gm*Rs while the slow transistors keep gm low, and only R0
  degenerates the top code. R0 is now 140 um long instead of 120 um
  (1.94 kohm typical), and the top code gives 10.80 dB at that crossing and
  13.40 dB at slow. Codes 5 and 0, which the long and the short fibre use, see
  R0 in parallel with the rs1 branch, so that branch was shortened to keep
  the parallel value. Its switch is not small beside the branch's rsil: an
  operating point gave 0.23 kohm in the first stage and 1.23 kohm in the
  second at typical, because the second stage's sources sit near 0.54 V, so
  shortening the rsil alone cannot hold both stages. Each half of the branch
  went from 29 to 28.5 um and the switch from 4 to 5.2 um. Codes 5 and 0 move
  by at most 0.015 dB in DC and 800 MHz gain at typical, slow and fast, and
  by at most 0.028 dB at the four crossings (schematic, about 8 CPU seconds a
  ctle run at slow). Codes 8 to 15 gain 1 to 1.7 dB of peaking.

Tap full scale short
  A 0.5 um DAC unit gave 101 mV at typical, because the narrow finger carries
  about 14% less than its share and the main pair's output resistance lowers
  the load. A 0.6 um unit gives 127 mV (``bench/summer_tap.sp``).

Tap loop over the UI at small taps
  The tap-loop bench ran at tap code 44, four to nine times the taps that the
  logic trains to (5 to 11), and at slow the loop took 630, 782 and 823 ps at
  codes 9, 8 and 7 against 625 ps. The tap pair's common source carried the
  drains of all six DAC cells, 78.75 um, whatever the code. At the crossing of
  the tap gates both tap devices are off, the node falls, and only the code's
  current (about 12 uA at code 8) and the tap device's small gm bring it back.
  Its swing also reached the DAC's gate line through the cells' gate-drain
  capacitance and cut the tap current by about a fifth for a nanosecond.
  Each cell's switch now sits between the cell and the tap pair, at 0.15 um a
  unit, so the node carries 9.45 um of switch drain and the gate line moves
  1.3 mV at code 8 at slow, against 14.9 mV before. The bench now runs codes
  5 and 44 (``bench/tap_loop.sp``, schematic, about 65 CPU seconds a corner
  against 36 for code 44 alone):

  .. list-table::
     :header-rows: 1

     * - Loop at code 5 and code 44 (ps)
       - Before
       - After
     * - Typical
       - 520.9, 384.6
       - 403.5, 375.1
     * - Slow
       - 904.6, 536.1
       - 552.5, 523.0
     * - Fast
       - 362.5, 279.6
       - 302.1, 273.9
     * - ss, 1.14 V, 0 C
       - 874.6, 587.0
       - 598.5, 573.5

  A sweep of codes 5 to 12, 16, 24, 32, 40 and 44 at slow and at ss, 1.14 V,
  0 C (26 runs of the same deck, about 880 CPU seconds on a loaded machine)
  gave its worst at code 5 at both points, and its best at codes 16 to 24
  (516.4 and 568.6 ps). The step per code is now nearer a straight line: at
  slow code 5 gives 12.63 mV at one output pair in an operating point against
  13.40 mV before, and code 63 gives 144.51 against 144.94 mV. The switch of
  the largest bit drops 26 mV or less at code 63. Three other forms were run
  at code 8 at slow: switches at the top at their sources' widths (781.6 ps,
  no gain, since the node still carried 78.75 um), at a quarter of those
  widths (547.6 ps, but 615.4 ps at code 5 at ss, 1.14 V, 0 C), and the old
  DAC with about 600 fF of MIM on its gate line (761.6 ps). Switches at a
  sixteenth gained 7 ps at ss, 1.14 V, 0 C and were not taken, because the
  two smallest would both sit at the minimum width and no longer scale with
  their bits. A cell that is off now rests with its drain at vss, so a bit
  that turns on draws that charge from the tap pair. Steps between codes 7
  and 8 at slow, on a summer alone with 15 fF on each output, moved its output
  pair by up to 21 and 25 mV from its final value against 11 and 15 mV
  before, and settled within 2 mV in 425 ps against 623 and 829 ps. The tap
  code changes only in ADAPT and READAPT.

  With the tap at zero, the tap device whose gate is high joined its summer
  output to the common source, so the pulse runs, which run at tap 0, saw the
  78.75 um of drains on one output. Without them the long fibre's pulse at
  slow moved: a pre-cursor of 24.87 against 26.59 mV, a first post-cursor of
  47.51 against 43.92 mV, the sampling phase 15 ps earlier, and a tap step of
  2.373 against 2.443 mV a code at DC (model stage of ``signoff sim`` of bench
  lane, and of bench model on the earlier summer, both at slow). The lane
  bench at typical, slow and fast (extracted TIA, 83 CPU minutes) met every
  row, with taps of 12, 10 and 12 on the long fibre against 11, 9 and 11, and
  ``make lane-cold``, ``lane-short`` and ``lane-small`` gave 0 errors. The
  cold deck's TIA output on the long fibre's zeros at ss, 1.14 V, 0 C reads
  0.727 V against 0.730 V with the earlier summer (bench cold run on both,
  rdac at code 84 in each), and M1's and the follower sink's margins over
  VDSAT 0.224 and 0.141 V against 0.227 and 0.144 V. Written
  from those lane runs, the bit-level parameters pass 42 of the logic bench's
  43 cases. The long fibre at 50 uA pp on its 200 uA pp codes at slow ends in
  FAULT at CHECK with 1 PRBS error in 16,384 bits. At a quarter of the light
  its first post-cursor, 11.9 mV, falls midway between tap codes 2 and 3, so
  the tap leaves 2.4 mV where it left 1.2 mV, and the rdac codes with no
  error in 400,000 model bits at tap 2 narrowed from 29 to 31 to code 30
  alone. The logic chose 31. The committed parameters were kept from the
  earlier summer, and the item is listed in ``signoff/pending``.

  The clean-clone ``.ci/run`` of this design with an empty HOME (d40168c) was
  green in 27.3 minutes and took 155.4 CPU-minutes (154 min 19 s user and
  1 min 7 s system from ``times``), with a spec check of 1477 s and faults of
  116 s. Its lanes' ngspice runs took 1691, 1705 and 1808 CPU seconds and the
  model bench's at slow 888, against 1599, 1558, 1657 and 868 in the
  144.2 CPU-minute run of the earlier design. The deck's second code accounts
  for about 3.4 CPU-minutes of the rise (seven runs, three of them the
  fault's, of about 29 CPU seconds more each). The model bench at slow on
  both summers, run side by side on the same machine, took 784 CPU seconds
  in ngspice on the earlier one and 789 on this one, which points to the
  machine's own speed that day for the rest. A second clean-clone run an
  hour later (bf8b270, two pytest cases added) printed the same row values
  in 31.6 minutes and 180.0 CPU-minutes, with lanes of 1993, 1993 and 2063
  CPU seconds. The tap_loop deck at slow and at ss, 1.14 V, 0 C took 131 CPU
  seconds alone on the quiet machine before that run and 154 after it.
  Both runs are over what CI must stay within, and ``signoff/pending`` lists
  them (ci_time).

rdac is not monotone under mismatch
  The binary rdac had a negative step in 7 of 20 fixed-seed samples at
  typical in ``bench/rdac.sp``, the worst -0.93 LSB at code 128. A unit of
  0.3 by 1 um varies by about 0.056 LSB, but the kit draws an instance's
  width and length error once for all of its ``m`` copies, so the 128-unit
  MSB carried about 2 LSB of error against the 127 units below it. The upper
  five bits now switch 31 equal segments of eight of the same units through
  a static decoder (188 minimum devices that draw only leakage), so a carry
  trades eight units for seven and the boundary step has a sigma of
  0.26 LSB. The worst step is +0.415 LSB in the 20 samples and +0.118 LSB in
  a run of 100, and the input capacitance (80.8 fF at code 128) and the
  TIA's figures are unchanged. Units of L = 1.25 or 1.5 um matched better,
  but at slow they brought the units near triode at the 0.315 V input and
  cut the TIA's bandwidth by 7 to 16%.

Slicer and clock buffer
-----------------------

Threshold devices stronger than the input pair
  With their gates at vdd or vss, one minimum threshold device moved the
  threshold by 226 mV, because it conducts before the input pair and pulls the
  tail node up during precharge. Each bit is now a balanced pair of devices
  whose gates sit at one of two levels near the input common mode.

Kickback on the threshold gates
  With weak switches and no decoupling, the tail swing moved the gates of the
  widest bit by 0.3 to 0.5 V, so code 0 read -76 mV and the transfer was not
  monotone. The switches now scale with the bit weight and each level carries
  about 100 fF of MIM decoupling.

Tap loop too long at slow
  StrongARM and SR latch took 362 ps from clock to q at slow, where
  regeneration stalls near mid-rail at 1.14 V and 100 C. The summer's fixed
  tail met rsil at 1.40 times typical, so its output common mode fell to
  0.72 V with the tap on and its time constant was 79 ps. A common-mode loop
  now holds the summer output at 0.75 vdd with a 0.8 kohm load, and the
  StrongARM has a wider tail and regenerative pairs. The tap loop, from the
  slicer's clock edge to the other summer within 10% of its step, is 342, 484
  and 246 ps at typical, slow and fast, and 524 ps at ss, 1.14 V, 0 C
  (``bench/slicer_timing.sp``). The slicers and summers draw about 1.07 mA
  more at typical.

Summer common-mode loop stuck at its floor
  A 64 um tail device needed about 0.46 V on its gate, below the loop
  amplifier's output floor, so the common mode sat 50 mV low. A 16 um by
  0.5 um tail device (gate at 0.62 to 0.66 V) and 2 um long sense devices fixed
  it. With a large differential output the gate sensing still puts the common
  mode 7 to 36 mV below 0.75 vdd, most at fast.

Decision memory in the StrongARM
  The 0.3 um precharge devices on fp and fn left 10 mV of the last decision
  between them at typical. With an input that toggles every cycle this made
  clock to q look 30 to 100 ps faster, and the first lane's slicer figures were
  taken that way. fp and fn now have no precharge device and start near
  vdd - Vt, and equalisers bring the residue under 0.1 mV.

State-dependent latch load
  Driving the output latch from the StrongARM nodes made their load depend on
  q, which gave 1 to 2 mV of state-dependent offset. Inverter buffers now
  isolate them.

NOR set-reset latch too slow
  At slow it took 115 ps for qb and 140 ps for q through series PMOS into
  8 fF. Buffered set and reset drivers with a weak keeper replaced it, at 55
  and 96 ps.

Threshold ladder power
  At 25 uA the ladder made four slicers draw 4 x 129 uW. It now runs at 20 uA.

Binary weights from scaled widths
  A 0.15 um device carries 1.55 times the current per um of a 1.2 um one, so
  the bit weights now use parallel copies of one unit device.

Threshold LSB moved with the corner
  The LSB was 2.00 mV at typical, 1.03 mV at slow and 3.34 mV at fast, because
  the reference ladder is a fraction of vdd while the summer's common mode
  followed rsil. Even with the common mode matched, 0.15 um threshold units
  against 2.5 um input fingers gave 1.34 to 2.60 mV. The summer now holds its
  output at 0.75 vdd, the ladder is centred there, and the input pair is built
  from 0.3 um fingers that match 0.3 um threshold units. The block run gives
  1.58 to 2.38 mV at all seven corners, monotone (with the 9.2 mV fine step
  that the thermometer change below later widened). The single-slicer design
  deck (``bench/slicer.sp``, ideal source, threshold read at the source) reads
  about 15% lower than the block run, with 1.52 mV at slow, and the cause is
  not found.

Kickback onto the shared summer output
  The input pair's Cgd coupled the split of fp and fn onto the summer output
  that the data and error slicers share. Cross-coupled 2 fF MIM neutralising
  capacitors and the lower-impedance summer cut the kick with a 5 mV input from
  7.0 to 0.8 mV at typical, and it lands 98 ps before the decision. A decision
  near dlev still kicks by 9.2 mV at typical, 6.8 mV at slow and 15.9 mV at
  fast, about 12 ps after the clock edge and inside the error slicer's
  aperture, because the input devices are in triode there and Cgd no longer
  matches the fixed capacitor. It shifts dlev by a fixed amount rather than
  the tap. An isolating stage or a summer output for each slicer would remove
  it, and neither is built.

Residual offset stuck at the midscale carry
  In the first 20-sample trim run (an earlier slicer, ``bench/slicer_trim.py``
  at typical) two samples ended at 12.2 and 15.3 mV against the 12 mV limit.
  In both the loop stayed at code 128 with both crossings there, because the
  step from thr -1 to thr 0 switches every bit at once and mismatch of the
  minimum threshold devices opened a gap wider than the offset. Without
  mismatch the present slicer still has a 2.9 mV step at that carry (-2.29 mV
  at thr -1, +0.65 mV at thr 0). With the present slicer's 0.3 um threshold
  units the 20-sample run (the slicer bench in a sign-off run of a clean
  clone) still misses once: in sample 10 e0 stays at code 128 with 15.66 mV,
  while the other 19 samples end at 9.66 mV or less, and the worst offset
  before trim is 49.28 mV.

  Fix: the upper three bits now drive seven equal thermometer units of
  weight 2 through a static decoder (``spice/thermo.sp``), bit 4 drives one
  coarse unit, and the ladder makes a coarse unit 16 fine units instead of
  17.5 (about 15.5 in effect, since the wider gate swing compresses it). At
  the midscale carry one weight-2 unit then turns against bit 4 and the fine
  bits, so the mismatch of that step falls by about 2.2, and each carry into
  the coarse levels steps less than a fine step: in the trim deck of
  ``bench/slicer_trim.py`` (schematic, no mismatch) at typical, 1.45 mV from
  thr -1 to 0 and 1.41 mV from 15 to 16, against 1.73 and 1.87 mV a code on
  the even and odd halves. In the 20-sample run
  (the slicer bench in the sign-off run of a clean clone) the worst residual
  is 8.63 mV, in sample 10, where e1 stays at code 128 across a midscale step
  of more than 8 mV; the next are 4.38 mV in samples 8 and 12, where e0 also
  stays at code 128, and the worst offset before trim is 58.88 mV
  (sample 8). The decoder and the units add 69 devices to each slicer. In a
  30 ns run of the lane's deck at typical the transient took 13% longer, and
  the operating point 25 s longer, because source stepping failed there and
  ngspice fell back to a transient operating point (mended by the shunt in
  Sign-off run too long). A thermometer over all four upper bits would cut
  the midscale mismatch by a further 1.7 at 107 more devices a slicer.

dlev short of the long fibre's ones at slow
  With a coarse unit of 16 fine units instead of 17.5, the top codes carry
  about 9% less, and in the lane at slow the LMS held dlev at its limit of
  127 codes (tap 39; it was 123 before). The fine step went from 9.2 to
  11.2 mV at typical, which widens every code by about 21%. The logic now
  trains dlev to 49, 106 and 27 codes at typical, slow and fast (lane bench,
  schematic), and the block run's LSB is 2.17, 1.86 and 2.47 mV there.

Threshold DAC not linear (bench)
  The trim deck once read thr -64, -32, +32 and +64 as -150.0, -57.9, +48.8
  and +87.2 mV without mismatch. That deck drove inp alone, so the input
  common mode moved by half the signal and the input pair's gm with it. The
  deck now drives the slicer differentially about the summer's common mode,
  as the summer does, and reads (schematic, no mismatch) -111.1, -56.0,
  +60.0 and +119.4 mV on the present slicer at typical (the same codes of
  opposite sign on the other slicers give the mirror within 0.9 mV): 1.73 mV
  a code on the even half and 1.87 on the odd half, linear within 1.5%.

Decisions moved with the time step
  At ngspice's default reltol the slicer's decisions moved by up to 6 mV
  between a 5 ps and a 50 ps time step. At reltol=1e-4 they agree within
  0.3 mV, so the noise deck sets it. The trim deck uses reltol=1e-3 with
  trtol=2, which kept the four offsets of sample 10 within 0.35 mV of
  reltol=1e-4 (default trtol: within 1.2 mV) in 0.7 of the time.

Slicer noise fit failed on decision memory
  On the earlier slicer at slow the decisions of a noiseless staircase
  alternated, because the threshold after a one sat about 5 mV above the
  threshold after a zero. The fit in ``bench/blocks/slicer_noise.py`` now has one
  threshold for each previous decision and reports the difference as
  memory_mv. The present slicer's equalisers bring it to 0.33 to 0.36 mV.

Tap loop bench drifted from its operating point
  In ``bench/tap_loop.sp`` the operating point left the SR latches balanced,
  so the tap gates sat near mid-rail and the tap DAC's drain fell to 0.09 V.
  Once the latches resolved, the summer's common-mode loop, with its pole near
  1 MHz, drifted for the whole run, and at typical the tap's half step was
  117 mV at the first event and 92 mV later. An ``.ic`` on every latch output
  and on the regenerative nodes of the evaluating slicers now starts the run
  decided, and the control voltage then stays within 4 mV.

5 mV decisions went the wrong way
  A trial aimed at 5 mV from the operating point landed near 2 to 3 mV at
  typical. There a d0 decision at -3.2 mV came out one, and a marginal d1 bit
  changed the taps that the correction was read with. The trial now aims at
  10 mV, where every marginal bit decides as intended, and one step by the
  summer's gain brings each event to 5.0 to 5.4 mV. Each bit boundary is
  placed 250 ps after the previous bench edge, so the input step has settled
  by the event edge (a boundary midway left 24 mV of it at slow). The loop
  through both halves is 375, 515 and 274 ps at typical, slow and fast, 23 to
  29 ps longer than the lane's block run, which loops one summer from
  separate inputs.

Second circuit fault
  ``tests/faults/dfe_tap_own_half.patch`` wires the even summer's tap to d0
  and d0b instead of d1 and d1b. The even summer then follows the even
  decision, half a clock period after the odd decision that it must subtract,
  and row tap_loop misses at 999.7, 1134.2 and 902.5 ps at typical, slow and
  fast (``signoff sim`` of bench tap_loop on a patched copy, schematic). A
  swapped polarity (d1b, d1), run once at typical and not kept as a fault,
  is caught by row tap_sign at -197.7 mV.

Divider and deserialiser
------------------------

Word register hold window of 114 ps at slow
  ck200 reaches the word register 300 to 600 ps after the cke rising edge,
  while the shift stages moved about 150 ps after the cke falling edge. Four
  long-channel delay stages (about 260 ps at typical) on cke and cko inside the
  deserialiser widen the window to at least 492 ps (``bench/deser.sp``).

Odd first stage setup window of 297 ps at slow
  The clock sat early in the slicer output's valid window. The same delay
  stages fixed it, to at least 600 ps.

Stand-in clock buffer too slow
  A four-inverter stand-in put cke 146 ps after the bench edge at typical. The
  deck now uses two inverters (67, 88 and 122 ps at fast, typical and slow).

Flip-flop characterisation with slow clock edges
  82 flip-flops on one inverter-driven clock gave 700 ps edges, so the first
  characterisation was invalid. It was rerun with complementary phases of
  60 ps edges.

Divider skew measured at a light ck100 load
  ``bench/deser.sp`` loaded ck100 with 20 fF and put ck100 24 ps ahead of
  ck200 at slow and 14 ps ahead at fast. The routed logic's ck100 port carries
  48 to 51 fF at slow in the flow's extraction (16 fF of root-buffer pin, the
  rest wire from the placed pin), and its ck200 port 27 to 29 fF. The deck now
  loads ck100 with 55 fF, which puts ck100 55 ps behind ck200 at slow and
  25 ps behind at fast, and the SDC takes those bounds. The crossing from the
  ck200 falling edge to ck100 keeps 2.347 ns of setup slack at fast
  (``signoff sim signoff/sumlux.toml flow``, routed layout).

Lane
----

DFE tap added ISI in the first stand-in lane
  With behavioural stand-ins the eye closed further as the tap grew. The
  sampling instant was half a UI late, so the first pre-cursor at the sampling
  instant was four times the post-cursor and the tap cancelled the wrong one.
  A regression of the sampled slicer input on the bits around it now guides the
  hand-set clock phase and tap.

Stand-ins and transistors did not mix
  A lane of transistor front-end, CTLE and summer with XSPICE stand-ins for the
  slicers and the deserialiser stopped at 49 ns with "timestep too small" on
  the supply branch, at a clock edge. Those stand-ins were not pursued, because
  the transistor slicers were ready.

Transistor lane too slow
  The first whole transistor lane of 248 bits did not finish in signoff's 20
  minutes. The KLU solver (which agrees with the sparse solver to 0.1 mV on the
  TIA output), a 20 ps maximum step and a latency margin cut from 48 to 24 bits
  bring it to about 10 minutes. An 8 ns cut of the deck gave 84 s with the
  sparse solver and a 5 ps step, and 27 s with KLU and a 25 ps step.

Slow lane closed with the typical codes
  With the codes set by hand at typical, the lane at slow gave 25 errors in
  172 bits and a closed eye (the lane at slow in ``signoff run``). A fit of
  the sampled slicer input on the bits around it, from a run of the same lane
  at slow outside CI, shows about 170 mV of the first post-cursor left at the
  sampling instant, so the tap decision from
  the odd slicer arrives too late (clock to q of 362 ps at slow), and rdac at
  code 79 leaves about 40 mV of offset because its step is 2.37 uA there. The
  fast lane gave no errors in 172 bits. The faster tap loop and the codes that
  the logic now finds on the model at each corner closed it: the lane at slow
  gives 0 errors in 172 bits with the tap loop at 484 ps (the lane bench at
  slow, schematic).

Model eye 33% above the transistors' on the short fibre at slow
  The short-fibre lane at slow (``make lane-short``, extracted TIA, 400 uA pp,
  CTLE 0, codes from the logic: rdac 147, tap 28, dlev 127) has no errors in
  140 bits, but its inner eye is 763.7 mV against 1015.6 mV from the model on
  the same bits, 33.0%. The summer's differential output spans -597 to
  +749 mV there, against -446 to +547 mV on the long fibre, and the ones at
  the sampling instant bunch within 64 mV (487 to 551 mV) while the zeros
  spread over 169 mV. The model superposes a 1103 mV main cursor that the
  summer cannot swing. The short mode now runs the summers at gain code 0
  (see Gain plan), and the model applies the static curve after summing the
  cursors as light (see Model). The same target gives 0 errors in 140 bits,
  an inner eye of 117.5 mV against 128.1 mV from the model (9.01%), and
  2.45 pJ/bit, with the codes rdac 146, tap 36 and dlev 52 (with the bias of
  gm2*R1 at ff with rsil at wcs, about 1740 CPU seconds).

Lane eye peaks 50 ps after the chosen phase at slow
  The phase sweep (``make phase-sweep``, extracted TIA, long fibre, 0 errors
  at every phase) gives 208.7 mV at the chosen phase and 213.4 mV at +50 ps.
  The transistor eye is flat within 2.3% from 0 to +100 ps and falls only on
  the early side (140.4 mV at -100 ps), while the model's noise-free eye peaks
  at the chosen phase (305.3 mV) and falls to 217.7 mV at +100 ps. The bench
  phase comes from the model's eye centre, so it lands at the early end of
  the transistors' plateau. The cause of the late plateau is not established,
  and the phase is unchanged.

  With the gain plan's summers the sweep (``make phase-sweep``, about 4500
  CPU seconds) gives 0 errors at all nine phases and 132.7 mV at the chosen
  phase, and the eye rises to 145.7, 146.8, 146.6 and 145.0 mV at +25, +50,
  +75 and +100 ps, so it still peaks at +50 ps. The model's eye with the
  static curve follows it within 4% at every phase (135.9 mV at the chosen
  phase, 152.3 mV at +50 ps). The bench phase comes from the eye centre of
  the superposed pulses, which lies about 50 ps early.

  A third run chose the model's instant where the eye through the static
  curve, on two periods of PRBS7 with the tap that cancels the first
  post-cursor, is widest. That put the long fibre's instant 76 ps later at
  slow (the short fibre's 3 ps later), the logic then trained tap 14 instead
  of 22, and the sweep (``make phase-sweep``, about 4200 CPU seconds, with
  the CTLE's R0 before it was lengthened and the bias before M2's current
  followed 1/R1) gave 0 errors at all nine phases and 134.2 mV at the chosen
  phase. The eye
  rose to 143.0 and 144.1 mV at +25 and +50 ps and fell to 139.3 mV at
  +75 ps, so it still peaks at +50 ps, and the curved model peaks there too
  (145.2 mV). The cause lies in the tap rather than the instant. The logic's
  LMS trains on superposed pulses and cancels the first post-cursor of those
  pulses, which is smaller than the post-cursor behind a one in the
  transistors (see Model). With that tap fixed, the curved model's eye
  peaks 35 to 40 ps after any instant from -30 to +100 ps around the
  pulses' centre, and with tap 28 to 36 it peaks at the pulses' centre
  itself (150.6 mV at slow). The instant was returned to the pulses' eye
  centre, and the item waits on the bit-level model (``bitlevel_curve``).

  A fourth run, with the top-code R0 of the CTLE and the bias of gm2*R1 at
  ff with rsil at wcs, chose the instant on the superposed pulses again
  (``make phase-sweep``, about 4320 CPU seconds). It gave 0 errors at all
  nine phases, 131.4 mV at the chosen phase, 145.1, 148.8 and 148.4 mV at
  +25, +50 and +75 ps and about 147 mV at +100 ps (``doc/phase_sweep.png``),
  so the eye peaks at +50 ps as before. The curved model's eye is highest from
  +50 to +75 ps and stays 0 to 7% above the transistors at every phase, read
  from the plot.

  With the level plan the tap that the logic trains on superposed pulses is
  also the tap that the transistors need, and the sweep (``make
  phase-sweep``, about 31 minutes and 92 CPU minutes on a loaded machine)
  gives 0 errors at all nine phases, 66.88 mV at the chosen phase and
  69.75 mV at -25 ps, the peak, with 64.77 and 60.91 mV at -50 and +25 ps.
  The model's eye peaks at the chosen phase (74.75 mV). It lies within 12% of
  the transistors' from -100 ps to the chosen phase, and 13 to 15% above them
  at +25 and +50 ps.

  With the two-branch divider the sweep (27.9 minutes and 5091 CPU seconds)
  gives 0 errors at all nine phases, and both the transistors' eye (74.58 mV)
  and the model's (82.18 mV) peak at the chosen phase. The transistors give
  73.78 and 68.07 mV at -25 and +25 ps, and 55.54 and 45.96 mV at -100 and
  +100 ps.

make lane stopped before its plot
  ``signoff sim`` exits non-zero when a row misses as well as when a run
  fails, and model_agreement misses at every corner, so ``make lane`` stopped
  before it drew the eye and ``make lane-cold`` reported a failure for a run
  that had completed. The lane bench now writes its figures to a record
  (``long_lane.txt`` or ``short_lane.txt`` in the bench's folder) as its last
  step, and each lane target removes the record first, runs the bench, and
  fails only when the record is missing.

Gain plan
---------

The gain after the TIA is set in the DFE summers, for each channel mode, and
the TIA and CTLE are unchanged. Each half has a data summer and an error summer
of its own (``spice/dfe.sp``), each half the size of the former shared summer,
so that the CTLE sees the same load and the error slicer's kick stays off the
data slicer's input. Each summer has a pair with 0.4 kohm of rsil
degeneration, a 1.6 kohm load and two shunts across its output that the gain
code switches (``spice/summer.sp``). The shunts carry no common-mode current,
so the common-mode loop is untouched, and the tap current sees the same load
as the signal, so the tap step scales with the gain. The gains below come from
``bench/summer_tap.sp`` (schematic, about 17 CPU seconds a corner).

.. list-table::
   :header-rows: 1

   * - Gain code
     - Slow
     - Typical
     - Fast
   * - 0 (short fibre)
     - 0.344
     - 0.351
     - 0.347
   * - 1
     - 0.365
     - 0.368
     - 0.362
   * - 2 (long fibre)
     - 1.223
     - 1.278
     - 1.298
   * - 3
     - 1.538
     - 1.545
     - 1.537

The former summer gave 1.94 to 1.98. The TIA and CTLE still move the main
cursor by 2.6 to 1 from slow to fast on the long fibre, so the gain of each
mode sits between two limits. At slow, the highest-gain corner, the one level
must stay inside dlev's reach, which is (127 less the worst trim) times the
lowest threshold LSB: with 64.1 mV of offset before trim (35 codes at
typical, slicer bench) and 1.63 mV a code at slow, that is 150 mV. At fast,
the lowest-gain corner, the inner eye must stay at 60 mV or more.

The table gives each fibre's levels after the change, from the lane bench's
block runs and the logic bench (``tb/run_logic.py``) on their parameters. The
one level is the dlev that the logic trains, times the corner's threshold LSB.

.. list-table::
   :header-rows: 1

   * - Fibre, corner
     - Main cursor (mV)
     - One level (mV)
     - Model opening (mV)
     - Lane inner eye (mV)
   * - Long, typical
     - 158.5
     - 68.1
     - 91.7
     - 99.0
   * - Long, slow
     - 270.4
     - 128.7
     - 148.3
     - 131.4
   * - Long, fast
     - 99.8
     - 43.0
     - 51.7
     - 69.9
   * - Short, typical
     - 120.4
     - 57.0
     - 98.8
     - not run
   * - Short, slow
     - 180.2
     - 84.7
     - 148.9
     - 117.5
   * - Short, fast
     - 81.4
     - 38.7
     - 56.9
     - not run

Both one levels stay inside the 150 mV reach, the long fibre's with 21 mV to
spare, and the lane's inner eye at fast is 69.9 mV (with the bias of gm2*R1
at ff with rsil at wcs). The short-fibre lane at
slow (``make lane-short``) carries 140 bits with no errors, and its summer
output spans -100 to +124 mV, against -597 to +749 mV before. The lane bench
takes about 5600 CPU seconds for its three corners with the added block runs
(``signoff sim signoff/sumlux.toml lane``, wall 21 minutes on a loaded
machine), and ``make lane-short`` about 1820 CPU seconds. The six
superposition pulses of a corner take about 70 to 100 CPU seconds each at
slow, and the light sweep is one ``.dc`` in the dc deck.

Superposition is limited by the TIA
  Pulses taken once outside the benches, with a copy of the pulse deck that
  also saved the TIA and CTLE outputs (schematic TIA, long fibre, summers as
  they were before the gain plan), give a gap of 28.2% at the TIA output,
  21.6% at the CTLE output and 29.3% at the slicer input at slow, and 24.8%,
  21.4% and 23.5% at typical. On the short fibre at slow the TIA alone gives
  33.1%. The present summers give 23.6% at the slicer input at slow in the
  lane bench. M2 carries about 32 uA at the mean light, while a light swing
  of I moves it by gm2*R1/(1 + gm2*R1) of I, about 55 uA on the long fibre.
  M2 therefore cuts off on the ones, the feedback opens, and the
  transimpedance rises toward 0.75 R1. The lane bench's light sweep at slow
  gives -192 mV at the low light level, +6 mV midway and +334 mV at the high
  level. A cut after the TIA cannot bring the gap under 10%. M2 would need
  several times the light swing in bias at the same gm2, which takes about
  0.25 V more VSG2, and that moves the TIA output, the CTLE input and the L5
  headroom by as much. The superposition and post-cursor rows stay in
  ``signoff/pending`` with their figures.

M2 cut off on the ones
  A pulse run of the TIA alone, with pad, photodiode, rdac at the pulse runs'
  code, replica and a ctle_stage load, and the four superposition pulses in
  one deck (about 25 CPU seconds a fibre at slow, schematic), gives 15.2% on
  a rising and 16.6% on a falling pulse of the long fibre at slow, and 34.9%
  and 19.0% on the short fibre. In a light sweep at slow M2 carries 85 uA on
  the long fibre's zeros and 0.6 uA on its ones, and the slope of the output
  against light runs from 644 to 1828 ohm. The 28.2% and 24.8% above were not
  reproduced with the quarter pulse of ``bench/slice_parked.sp``; a quarter
  pulse made by scaling pp, which also lowers the light's floor, gives 27.1%
  and 22.4%.

  Two changes were run on schematic copies of the TIA and bias. In the first,
  a 16 um M2 with 75 um of rsil in its source ran at 74 to 127 uA, with the
  tap at 0.62 of an R1 made 15% longer. The long fibre's gap fell to 9.4% or
  less, but the larger VSG2 came out of M1's drain. On the long fibre's zeros
  at ss, 1.14 V, 0 C, M1 kept 0.080 V and the CTLE tail 0.147 V. The
  transimpedance at slow fell to 57.5 dBOhm, and M2 still cut off on the
  short fibre (34.1%).

  In the second, an NMOS source follower (16 um by 0.26 um, on two sink
  units) drives M2's gate from M1's drain, so that M2's VSG exceeds the drop
  across R1 by the follower's VGS. M2 is 8 um by 0.18 um with 45 um of rsil
  in its source, and its bias copy is degenerated in the same ratio and held
  across the R1 string. M2 then carries 52 uA or more on the ones of both
  fibres at all seven corners. The gap at the TIA output is 2.2% or less on
  the long fibre and 8.2% or less on the short fibre at typical, slow and
  fast, and gm2*R1 is 0.96 to 0.99. The transimpedance stays within 0.33 dB
  of the present TIA's, the bandwidth is 1 to 6% higher and the noise 6 to
  8% higher (0.56 uA rms at slow). On the long fibre's zeros at ss, 1.14 V,
  0 C, the output sits at 0.713 V with 0.208 V of CTLE tail. The front end
  draws 0.41 to 0.65 mW more. M1 keeps only 0.084 V on the short fibre's
  zeros at slow, and the follower's sink leaves saturation there.

  With both CTLE stages and the four summers behind it, the long fibre's gap
  at slow grows from 1.0% at the TIA output to 3.9%, 16.1% and 19.1% after
  each stage, and the short fibre's from 8.1% to 59.1%. The slice's own pulse
  deck gives 22.5% at slow on the long fibre against 27.8% with the present
  TIA. The second CTLE stage and the summers compress at these levels too, so
  the TIA is unchanged and both superposition rows stay open.

Degeneration shunted by its tails at slow
  The first gain code switched rsil branches in the pair's degeneration,
  from 14 kohm at code 0. At slow the pair's sources sat at 0.22 V, the
  split tail devices were in triode, and their low resistance to ground
  shunted the degeneration, so code 0 gave 0.56 at slow, 0.37 at typical and
  0.30 at fast. Shunts across the output set the codes instead, and the
  degeneration is a fixed 0.4 kohm, which the tails barely load.

Shunt parasitics lengthened the tap loop
  A 12.8 kohm rsil shunt for code 2, 914 um of 0.5 um rsil, hangs tens of fF
  of body capacitance on the summer outputs, and the tap loop at slow was
  607 ps in ``bench/tap_loop.sp``, against 536 ps with the shunt in rppd
  (row limit 625 ps, 610 ps less the aperture). That shunt is now rppd,
  whose 12.3 um adds little capacitance. It takes 17% of the gain, so rppd's
  smaller corner swing moves code 2 by about 6% over the corners.

Tap-loop bench decisions went the wrong way
  With the summer at 1.2 instead of 1.9, the bench's 100 mV big bits no
  longer outweighed the 44-code tap, the decisions before each event
  followed the tap, and the measures of clock to q found no edge. The big
  bits are now 150 mV. The deck's stand-in test (``tests/test_tap_loop_deck.py``)
  passes at 100 and 150 mV, and reads the loop 14 ps long at 250 mV, which was
  not traced.

Kick figure counted the data slicer's own kick
  With the error slicer on a summer of its own, a decision near dlev still
  moved the data slicer's input by 6.6 mV at fast before the data decision.
  A second run with the error slicer's threshold far below the input, so
  that it decides at once, gives 6.59 mV. The kick is the data slicer's own,
  made while it decides on its 137 mV input, and it cannot change that
  decision. The block run now reports as kick_dlev_mv the difference of the
  two runs from the clock edge to the data decision, which is the part that
  the error decision makes, and keeps the total as kick_dlev_total_mv.

Superposition pulses with the clocks parked
  A superposition deck with both clocks held low would take half the time
  of a clocked one, but the operating point leaves each decision latch at
  mid-rail, and the latch then resolves nanoseconds into the run and kicks
  the other half's summer through the tap switches. With the latches held by
  ``.ic``, the long fibre's zero level at the slicer input at slow still sat
  at -311.8 mV against -278.9 mV with the clocks running, and the full
  pulse's main cursor came out 8.6% lower (runs of the earlier summers). The
  superposition pulses therefore ran with the clocks, as the pulse runs do,
  and each fibre's pulse run served as its full rising pulse. They now run
  parked again, with the tap at the model's code (see Level plan).

Level plan
----------

The slice is now held linear stage by stage. The TIA's M2 never cuts off, an
input divider cuts the light ahead of M1 when the first CTLE stage would
steer too far, the first stage's load code cuts the gain ahead of the second
stage and the summers, and each stage's share of the superposition gap and
its steering are printed from the lane bench's pulse runs at every corner.
The steering of a stage is the largest share of its pair current that the
signal moves, (I1 - I2)/(I1 + I2) over the pulse. The targets are a gap of
1.5% (long fibre) and 2.5% (short fibre) at the TIA output, 1.5% added by
each later stage, and a steering of 0.3 or less in every stage.

M2 cut off on the ones (second round)
  In the TIA before this plan M2 carried about 32 uA at the mean light and
  the light swing moved it by about 55 uA, so it cut off on the ones and the
  transimpedance rose toward 0.75 R1 (see Gain plan). M2 is now 16 um with
  0.64 kohm of rsil in its source, and a 48 um NMOS follower on 23 uA drives
  its gate from M1's drain, so that its VSG is the drop across R1 plus the
  follower's VGS. It carries about 200 uA and stays above 0.77 of its bias
  on the ones of both fibres at slow. R1 is 1.5 kohm with the output at M1's
  drain, and the input sink is a fixed copy of the bias sink (24 units). On
  the schematic, a pulse run of the TIA alone (``bench/tia_pulse.py``, about
  25 CPU seconds a fibre) gives a gap of 1.14% (long) and 1.04% (short) at
  slow, 1.02% and 0.81% at typical and 0.78% and 0.41% at fast. The
  transimpedance at slow is 59.43 dBOhm and the noise 0.60 uA rms (tia bench,
  extracted TIA).

M1 had no headroom on the short fibre's zeros
  Whatever tap of R1 the output takes, M2 must carry gm2*R1/(1 + gm2*R1) of
  the input swing, and M1's drain hangs on the whole of R1, so at 400 uA pp
  the drain fell 0.25 to 0.31 V on the zeros. The short fibre now turns on
  ``spice/divider.sp``: a 64 um common-gate device in parallel with M1, its
  drain on its own R1/2 so that it sees M1's VDS at every light level, its
  own sink, and its gate switched between vb and ground. It takes about half
  of the input current (-5.76 dB of transimpedance at slow, tia bench). On
  the short fibre's zeros at ss, 1.14 V, 0 C the TIA output sits at
  0.741 V and the first CTLE tail at 0.229 V, now rows of their own (cold
  deck, extracted TIA).

Divider in two branches
  With the one step of about half, the short fibre's first CTLE stage still
  steered 0.345, 0.429 and 0.325 of its current at typical, slow and fast,
  and the long fibre's steered 0.312 at fast without the divider, so the
  step that it needed cost the eye at fast (59.0 mV in the model against the
  60 mV of the gain window). The divider now has two branches, each a
  common-gate device at M1's current density with its drain on R1 over its
  width ratio and a sink of its own, switched by divide0 and divide1. Branch
  A is M1's size (32 um, 13 sink units) and branch B four times it (128 um,
  52 units). M1 with its feedback shows about (1 + gm2*R1) times its own gm
  at the input, so with branches of x times M1's width in all it keeps about
  2/(2 + x) of the signal. ``bench/frontend.sp`` (schematic, 23 to 42 CPU
  seconds a corner) reads the share from the transimpedance at 1 kHz against
  code 0's at the short fibre's zeros, mean and ones (133.3, 333.3 and
  533.3 uA):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Code 1
       - Code 2
       - Code 3
       - Front end at codes 1, 2, 3 (mW)
     * - typical
       - 0.671 (0.651 to 0.682)
       - 0.338 (0.323 to 0.347)
       - 0.290 (0.276 to 0.298)
       - 1.17, 1.97, 2.24
     * - slow
       - 0.679 (0.656 to 0.688)
       - 0.345 (0.329 to 0.354)
       - 0.297 (0.282 to 0.305)
       - 1.01, 1.74, 1.98
     * - fast
       - 0.666 (0.647 to 0.678)
       - 0.333 (0.319 to 0.342)
       - 0.285 (0.273 to 0.294)
       - 1.34, 2.24, 2.53
     * - ss, 0 C
       - 0.673 (0.650 to 0.684)
       - 0.339 (0.322 to 0.349)
       - 0.291 (0.276 to 0.300)
       - 1.01, 1.73, 1.97
     * - ff, 100 C
       - 0.671 (0.650 to 0.686)
       - 0.338 (0.322 to 0.351)
       - 0.290 (0.276 to 0.301)
       - 1.13, 1.91, 2.18
     * - ss, passives bcs
       - 0.667 (0.642 to 0.680)
       - 0.333 (0.314 to 0.344)
       - 0.285 (0.269 to 0.295)
       - 1.04, 1.77, 2.01
     * - ff, passives wcs
       - 0.678 (0.661 to 0.688)
       - 0.345 (0.333 to 0.353)
       - 0.297 (0.286 to 0.304)
       - 1.31, 2.20, 2.50

  The share is given at the mean, with its range from the ones to the zeros
  in brackets. It falls by 4.7, 7.3 and 7.5% from the zeros to the ones at
  slow, against 6.2% for the one-step divider (0.525 to 0.493) in the same
  deck. At code 2, the least division that the short fibre starts from, M2
  keeps at least 0.833 of its bias on the short fibre's ones at the seven
  points, and on its zeros M1 keeps 0.113 V and the follower's sink 0.092 V
  over VDSAT at slow (0.071 V before), the least of the seven. gm2*R1 in the
  dark is 0.88 to 1.01.

  A branch whose sink carries less than the branch at M1's density leaves the
  difference flowing into the input, as extra light would. M1 carries 12.8
  to 13.2 sink units at typical, slow and fast. With 50 units on branch B,
  B carried 15 uA more than its sink at slow, which moved the TIA output by
  14 mV at code 2 (about 43 uA at the input), and the short fibre's logic
  found rdac 16 codes above the mean code. The offset loop removes it, but
  the pulse runs sit at the mean code, and on the long fibre at slow at code
  2 and load 2 the tapped pulse's zeros lay only 21 mV below the threshold,
  so the pre-cursor turned the tap and the lane bench stopped at its
  tapped-pulse check. With 52 units the TIA output moves by 2.3, 4.2 and
  -2.7 mV at code 2 at typical, slow and fast, and by up to 18 mV at the
  crossings, where M1's density and the sink unit part (schematic,
  ``bench/frontend.sp`` at the long fibre's mean).

  The first stage's steering falls about as the share does. On the short
  fibre at slow (lane bench level runs, extracted TIA) it steers 0.281 at
  code 2 and 0.238 at code 3, where the shares alone, from 0.429 at the
  one-step divider's 0.514, would give 0.289 and 0.248. With 50 units on
  branch B the offset above raised these to 0.317 and 0.277. A branch B of
  three times M1 would leave about 0.34 of the light at code 3, so the short
  fibre at slow would sit near the 0.25 target with no step left.

  With both branches off, their source junctions and gate overlap add to
  the input node. At code 0 on the long fibre ``bench/frontend.sp`` gives a
  bandwidth of 1.15 GHz at slow against 1.30 GHz with the one-step divider,
  and 0.580 against 0.549 uA rms of noise (schematic). Code 0 now serves only
  the weakest light, since the long fibre at 200 uA pp takes code 1 or 2.
  When a branch is on its gm lowers the input resistance, so the input pole
  rises with it.

Lane runs with the two-branch divider
  The lane bench was run on the long fibre at typical, slow and fast
  (``signoff sim signoff/sumlux.toml lane --corner typical``, and so on) and
  on the short fibre at slow (``make lane-short``), all on the extracted TIA,
  with the gain rule at 0.28. Each run chooses both fibres' codes and prints
  both fibres' levels from its pulse runs:

  .. list-table::
     :header-rows: 1

     * - Fibre, corner
       - Divider, load, gain
       - Steering of CTLE 1, CTLE 2, summers
       - Gap at the TIA, then added by CTLE 1, CTLE 2, summers (%)
       - M2 low share
       - Noise-free inner eye (mV)
       - Model opening (mV)
     * - Long, typical
       - 1, 2, 2
       - 0.233, 0.235, 0.216
       - 0.55, 0.68, 1.23, 0.62
       - 0.862
       - 83.9
       - 56.91
     * - Long, slow
       - 1, 0, 2
       - 0.279, 0.218, 0.259
       - 0.61, 2.04, 0.53, 0.80
       - 0.849
       - 82.1
       - 52.99
     * - Long, fast
       - 1, 3, 2
       - 0.215, 0.265, 0.194
       - 0.41, 0.44, 2.12, 0.60
       - 0.879
       - 78.7
       - 48.96
     * - Short, typical
       - 2, 2, 2
       - 0.242, 0.246, 0.223
       - 1.01, -0.01, 1.09, 0.83
       - 0.861
       - 159.7
       - 133.97
     * - Short, slow
       - 3, 1, 2
       - 0.243, 0.224, 0.269
       - 0.95, 0.37, 0.74, 1.06
       - 0.868
       - 162.4
       - 134.38
     * - Short, fast
       - 2, 2, 2
       - 0.240, 0.233, 0.168
       - 0.76, 0.08, 1.32, 0.52
       - 0.877
       - 115.6
       - 88.77

  Every stage of the short fibre meets 0.3 and 1.5% at the three corners.
  The long fibre's first stage at slow adds 2.04% at 0.279 (code 1, load 0)
  and its second stage at fast 2.12% at 0.265 (code 1, load 3), so those two
  stay open (``signoff/pending``). Load 2 at fast would scale the inner eye
  of 78.7 mV by about 0.75, under the 60 mV of the gain window.

  The long-fibre lanes carry 141 bits with no errors at each corner, with
  inner eyes of 78.05, 74.58 and 71.69 mV against 83.96, 82.18 and 78.80 mV
  from the model (7.57, 10.19 and 9.92%) at 3.786, 2.976 and 4.807 pJ/bit
  at typical, slow and fast (4.993 pJ/bit at fast with the one-step
  divider, because code 1 runs one M1's current where the one step ran
  two). They took 15.4, 14.2 and 17.8 minutes and 1903, 1799 and 2121 CPU
  seconds. The short-fibre lane at slow carries 140 bits with no errors
  (rdac 149, tap 7, dlev 50) and an inner eye of 150.90 mV against
  162.79 mV (7.88%), at 3.626 pJ/bit, in 15.4 minutes and 1826 CPU seconds.

  These runs are the fourth attempt at the short fibre's levels, after a
  first-stage tail of 30 and 40 uA, the first stage's loads under vdd and
  the summer gain step. Earlier runs of the same bench at slow are kept as
  figures. With the targets at 0.3 and 50 sink units on branch B, the short
  fibre took code 3 and load 1 and its summers steered 0.310 and added
  1.57% (2114 CPU seconds). With targets of 0.25 and 0.27, the run stopped
  at the tapped-pulse check (see the sink units above). With 52 units and
  targets of 0.25 and 0.28, the long fibre took code 2 and load 3 at slow
  and met every stage (0 errors in 141 bits, inner eye 72.79 mV, 1717 CPU
  seconds), but the logic bench's quarter-light case at slow then failed.

Long fibre's stages over the level plan
  A larger branch A was tried against the long fibre's 2.04% at slow and
  2.12% at fast. With branch A at 1.5 times M1 (48 um, 20 sink units, two
  of R1's rows), code 1 kept 0.576, 0.584 and 0.570 of the signal at
  typical, slow and fast (``bench/frontend.sp``, schematic, 23 to 40 CPU
  seconds a corner). The lane bench at slow and fast (extracted TIA) then
  took codes 1, 1, 2 and 1, 3, 2. The first stage at slow steered 0.255 and
  added 1.61%, and the second stage at fast steered 0.248 and added 1.81%,
  so neither met 1.5%. The steering fell to 0.91 and 0.94 of its former
  value while the share fell to 0.86, so part of it does not scale with the
  signal, and the rising pulse's gap is the larger one (3.82 against 1.14%
  at slow). The cost was 11 mV of the fast corner's opening (37.72 against
  48.96 mV, inner eye 67.4 against 78.8 mV) and 0.1 pJ/bit there (4.902
  against 4.807, under a budget of 5). The tia bench at slow (extracted
  TIA) gave 1.04 against 0.90 uA rms of input noise at code 1 and 0.90
  against 0.92 GHz of bandwidth at code 0. The slow corner's opening rose
  from 52.99 to 54.19 mV. The two lane runs (``signoff sim
  signoff/sumlux.toml lane --corner slow``, and fast) took 1745 and 1838
  CPU seconds. Branch A is back at M1's size.

  Load 2 at fast would scale the second stage's input by 0.75, but would
  need summer gain code 3 to keep the inner eye over 60 mV. At code 3 the tap
  loop at ss, 1.14 V, 0 C is 607.8 ps against 610 ps and the summer's time
  constant 44.6 ps (tap_loop bench at code 3, schematic, 29 CPU seconds),
  which leaves no room for the layout, so code 3 stays out of the gain
  rule. Meeting 1.5% on the long fibre needs a more linear second stage at
  fast (a larger tail or degeneration against the peaking), which
  ``signoff/pending`` keeps open with the figures above.

Second CTLE stage in triode
  With the TIA linear, the short fibre's gap still grew from 1.6% after the
  first CTLE stage to 9.7% after the second at typical (lane bench pulses,
  schematic TIA). The second stage's input common mode is the first stage's
  output, about 1.0 V, which puts its sources at 0.50 V, while its cascode
  gates at vdd hold the pair's drains at 0.59 to 0.63 V. Its pair ran at 56
  and 130 mV of VDS against 149 and 135 mV of VDSAT, and its gm rose by 9%
  as the pulse moved it off the zero level. A switch in the degeneration was
  ruled out first: a linear 900 ohm resistor in its place left 8.5%. The
  first stage's loads now hang from vload1, 0.32 kohm of rsil below vdd, so
  that its output and the second stage's sources sit 0.1 V lower. On copies
  of the same pulses the second stage's gap fell to 4.4% at typical with
  0.33 kohm and to 3.9% with 0.45 kohm, and the long fibre's from 3.3% to
  1.2%. A larger first-stage tail (30 and 40 uA of bias) did the same but
  raised the gain at slow by half.

Gain chosen for the level that arrives
  A gain code fixed per fibre scales every corner alike, while the main cursor
  moves about 2.5 to 1 from slow to fast. The lane bench therefore chooses the
  gain at each corner by a written rule (``bench/blocks/gain.py``, GainChoice).
  Each step is a parked level run, with a lone one and then eight ones, that
  prints the steering of each stage and the one level. While the first CTLE
  stage steers more than 0.28, the divider code steps up and the load code
  returns to 3. A divider code whose share of the light (0.68, 0.35 and 0.30
  of code 0's at codes 1 to 3) would leave the steering more than a tenth
  above 0.28 is skipped, as for the load code below. Then a later stage
  above 0.28, or a one level beyond dlev's reach (150 mV), lowers the first
  stage's load code, and once that is at 0, a one level beyond the reach
  takes the summers from gain code 2 to 1. The gain code shunts the summer's
  output, so it does not move the summer's steering (0.374 at code 2 and
  0.406 at code 1 on the short fibre at slow). The target of 0.28 sits 4%
  under the 0.3 budget, because a level run reads the summers lower than the
  superposition pulses at the model's tap (0.297 against 0.310 on the short
  fibre at slow). A tighter first-stage target of 0.25 was tried, because
  the long fibre's first stage at slow had added 2.04% of gap at 0.279 in a
  run with the divider's sink offset below. It took the long fibre at slow
  to divider code 2, where the front-end noise at the slicer rose from 1.75
  to 2.40 mV rms, and the logic bench's case of a quarter of the light on
  the 200 uA pp codes at slow then ended in errors at CHECK. Each level run takes about 39 CPU seconds at slow with the extracted
  TIA (one run timed alone). The logic then trains with the chosen codes,
  which the channel-mode register carries (load [27:26] and divide [29:28]
  of each mode).

Gain rule ran its level runs one after another
  On the short fibre at slow the rule stepped through load codes 3, 2, 1 and
  0 and then the summer gain, six level runs in turn of about 100 s of wall
  time each on a loaded machine, and the model bench passed its time-out. A
  load code's level scales by about 0.75, 0.80 and 0.83 a step (level runs
  at slow), so the rule now skips a code whose steering or one level, scaled
  from the last run, would still fail by more than a tenth. On the figures
  of the recorded runs it lands on the same codes with one or two runs
  fewer on the short fibre.

Operating point failed with the divider on
  With the divider on, source stepping alone failed on the parked and the
  clocked decks at slow and at typical ("timestep too small" in the
  transient operating point), with a decision latch at mid-rail. Every
  clocked deck now starts the four decision latches apart by ``.ic``, which
  the first clock edge overwrites, and gmin stepping is allowed again, which
  took no longer on the failing decks (9.7 against 9.3 CPU seconds on a
  0.2 ns cut of the pulse deck).

Cold deck read device parameters inside the extracted TIA
  The extraction names the TIA's devices by finger and in no fixed order.
  M1 becomes 16 devices (``x8`` to ``x81``, some drawn with drain and source
  swapped) and the follower's sink 8, so ``@n.xtia.xm1.nsg13_lv_nmos``
  exists only on the schematic, and the cold deck failed on the extraction.
  The deck now calls ``bench/fingers.py``, which lists the instances of M1
  and of the follower's sink from the cells that signoff writes next to the
  deck, by model, gate and the nets at drain and source. It prints the worst
  finger's VDS less VDSAT (the PSP instance's ``vds`` and ``vdss``) on both
  fibres' zeros. An empty list or a device that cannot be read voids the
  run.

  .. list-table::
     :header-rows: 1

     * - VDS less VDSAT on a run of zeros, ss, 1.14 V, 0 C (V)
       - Cold bench, extracted TIA, long and short
       - ``bench/frontend.sp``, schematic, long and short
     * - M1
       - 0.224, 0.237
       - 0.225, 0.237
     * - Follower sink
       - 0.141, 0.154
       - 0.143, 0.153

  The cold bench (``signoff sim signoff/sumlux.toml cold --corner slow --at
  temp=0``) took 88 and 131 CPU seconds in two runs on a loaded machine. With
  ``--schematic`` it prints the same margins to the sixth digit, so the 1 to
  2 mV against ``bench/frontend.sp`` come from the two decks and not from the
  extraction.

  These figures were taken with the one-step divider on for the short fibre.
  With the two-branch divider at code 2 the clean-clone sign-off run's cold
  bench gives 0.227 and 0.255 V for M1 and 0.144 and 0.172 V for the follower
  sink (long and short fibre), with the TIA output at 0.730 and 0.762 V and
  the first CTLE tail at 0.219 and 0.243 V.

Linear TIA at the corners and crossings
  ``bench/frontend.sp`` (schematic, about 10 CPU seconds a corner) was run on
  the linear TIA at the three corners and the four crossings. The table gives
  M2's lowest current over the ones as a share of its bias, and the VDS less
  VDSAT of M1 and of the follower's sink on a run of zeros, with rdac at each
  fibre's code and the one-step divider on for the short fibre (see Divider in
  two branches for the present divider).

  .. list-table::
     :header-rows: 1

     * - Corner
       - M2 low share, long and short
       - M1 margin, long and short (V)
       - Follower sink margin, long and short (V)
       - TIA output on zeros, long (V)
     * - typical
       - 0.783, 0.779
       - 0.270, 0.277
       - 0.257, 0.263
       - 0.794
     * - slow
       - 0.766, 0.758
       - 0.084, 0.091
       - 0.063, 0.071
       - 0.601
     * - fast
       - 0.803, 0.804
       - 0.421, 0.424
       - 0.412, 0.415
       - 0.929
     * - ss, 0 C
       - 0.757, 0.749
       - 0.225, 0.237
       - 0.143, 0.153
       - 0.728
     * - ff, 100 C
       - 0.797, 0.798
       - 0.244, 0.245
       - 0.252, 0.253
       - 0.712
     * - ss, passives bcs
       - 0.764, 0.758
       - 0.182, 0.198
       - 0.150, 0.166
       - 0.703
     * - ff, passives wcs
       - 0.801, 0.801
       - 0.352, 0.346
       - 0.342, 0.336
       - 0.848

  The slow corner, at 100 C, leaves the least margin, 0.063 V on the
  follower's sink. At ss, 1.14 V, 0 C the cold deck gives the margins on the
  extracted TIA as well (above). gm2*R1 runs from
  0.88 to 1.01 and the front end draws 1.15 to 1.46 mW over the seven.

Cold lane stopped at the tapped-pulse check
  ``make lane-cold`` (ss, 1.14 V, 0 C, extracted TIA) stopped at the long
  fibre's tapped-pulse check, which found the tap moving the pulse at two
  bits (-41.11 and -38.43 mV) where it expected one. The pulse runs hold rdac
  at the nominal mean code (79), while the logic trains 95 there, so the
  threshold sits 31 mV below the middle of the light on the static curve.
  The tap at 11 codes lifts the zeros by 19 mV, the first pre-cursor reaches
  +8.0 mV and is decided as a one, and the main cursor's tap follows that
  decision as it should. The loop was sound, and the check had assumed a
  single one.

  The pulse runs now save both decision latches, and the check judges each
  bit by the decision that steered its tap. The step is still read at the
  bit after the main cursor. A bit whose tap follows a one must move by at
  least half of that step, and every other bit by at most half. Saving two
  more vectors leaves the transients as they were (the tapped cold pulse
  rerun with them matched the saved one exactly). At the other corners the check passed
  with one moved bit, which is the bit now read, so their figures do not
  move. The lane bench at typical gives the same figures as before (0 errors
  in 141 bits, inner eye 76.84 mV, 8.12%), and on its pulse runs the former
  and the present check both read 1.9979 mV a code. On the saved pulse runs
  of the 50 uA pp lane at slow both read 2.5039.

  The cold lane then gives 0 errors in 141 bits and an inner eye of
  61.83 mV, against 69.30 mV from the model on the same bits (12.08%). The
  tap step is 1.708 mV a code at DC and 1.747 at the sampling instant. The
  run took 15.9 minutes and 1958 CPU seconds on a loaded machine, and a
  repeat held to three cores gave the same record in 16.1 minutes and 1823
  CPU seconds (lane bench, extracted TIA, ss, 1.14 V, 0 C).

  With the two-branch divider the cold lane takes divider code 1, load 1 and
  gain code 2, and gives 0 errors in 141 bits and an inner eye of 69.89 mV,
  against 77.97 mV from the model (11.56%), at 3.218 pJ/bit, with rdac 84,
  tap 12 and dlev 31 from the logic (``make lane-cold``, 15.6 minutes and
  1943 CPU seconds beside the 50 uA pp lane). The branch sinks' offset at
  this corner, which the review of the divider found, is trimmed out by
  rdac. The 50 uA pp lane at slow gives 0 errors in 140 bits and an inner
  eye of 53.30 mV against 58.04 mV (8.90%) with the divider off
  (``make lane-small``, 13.7 minutes and 1665 CPU seconds).

Clipped-crossing case lost its margin
  The logic-bench case that puts the short fibre's 3/16 crossing past the
  rail found its offset by a noiseless search plus 8 uA. With the divider on,
  the short fibre's gain is 0.62 mV/uA at typical, and the noise moved the
  crossing back inside the range (rdac 178 at +28 uA, no crossing at the
  rail). The offset now adds four sigma of the slicer input's noise in uA of
  photocurrent (+38 uA), and the case passes with the rail reached.

Channel ladders differed in their last digits on another machine
  The vector fit iterates in floating point, and a clean clone regenerated
  the ladders with values moved by up to 2e-7 relative, so CI's comparison
  with the committed files failed. ``make channel-check`` now compares word
  by word and each number to 1e-5 relative.

First-stage load code cost peaking
  The load code's shunts across the first stage's output also load its
  peaking network, and with the shunts in rppd behind PMOS switches the
  top code's peaking at slow fell from 13.40 to 12.98 dB. With vload1 the
  ctle bench gives 12.68, 13.68 and 11.14 dB at the top code and -2.45,
  -2.51 and -2.45 dB at the bottom code at typical, slow and fast, worst
  over the load codes (schematic, about 50 CPU seconds for the three
  corners).

Superposition pulses with the tap at zero
  The pulse runs once held the tap at zero, while a trained tap of 22 to 41
  codes takes 13 to 24% of the summer's current from its main pair. The
  superposition and level runs now park both clocks low, hold the decision
  latches by ``.ic`` and set the tap at the model's code, and they save every
  stage's output, each pair's currents and M2's current. A parked pulse takes
  about 16 CPU seconds at slow with the schematic TIA of the earlier design,
  against 70 to 100 for a clocked one.

Summer time constant read through the switch edge
  The tap_loop bench first read the summer's time constant from 10% to 90% of
  its step over ln 9, which gave 90 ps at ss, 1.14 V, 0 C because the step
  includes the tap switch's own edge. It now reads t90 - t50 over ln 5, which
  starts after the switch has turned, and gives 33.4 ps there (row
  summer_tau_cold, limit 77 ps, about 42 CPU seconds).

Slicer trim was the longest bench in CPU time
  The slicer bench's 20 mismatch samples took 1224 CPU seconds. Its
  operating points now skip the plain Newton attempt, a decision already
  taken at the same threshold and input is reused, and a trial stops once
  every odd latch has split. The bench takes 856 CPU seconds with the same
  figures (residual 9.125 mV, offset before trim 64.125 mV).

Model agreement on superposed pulses
  With the TIA linear, the model's eye on the lane's bits from superposed
  pulses agrees with the transistors within 8.3 to 11.9% over the corners,
  and the static curve gives 7.8 to 11.5%. Row model_agreement and the
  bit-level model that trains the logic therefore both superpose pulses, and
  the lane record prints the curved figure beside it (lane bench, extracted
  TIA).

Crossed corners
---------------

Each block's shortest deck was run once outside CI at four crossings that the
specification's ranges allow: ss at 1.14 V and 0 C, ff at 1.14 V and 100 C, ss
transistors with rsil and cap_cmim at bcs, and ff transistors with rsil and
cap_cmim at wcs (``bench/corners/ss_cold.inc``, ``ff_hot.inc``,
``ss_bcs.inc``, ``ff_wcs.inc``). The front end, CTLE, summer and deserialiser
figures come from ``bench/frontend.sp``, ``bench/ctle.sp``,
``bench/summer_tap.sp`` and ``bench/deser.sp``, and the slicer figures from
the slicer block decks (``bench/slicer_threshold.sp``, ``slicer_sampling.sp``
and ``slicer_timing.sp``), all schematic. Peaking is given with the CTLE
inputs at 0.60 V, and in brackets at the TIA's own dark common mode.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C
     - ff, 100 C
     - ss, passives bcs
     - ff, passives wcs
   * - TIA output, dark and on zeros (V)
     - 0.718, 0.655
     - 0.852, 0.792
     - 0.762, 0.694
     - 0.922, 0.868
   * - First CTLE tail VDS on zeros (V)
     - 0.160
     - 0.418
     - 0.248
     - 0.430
   * - gm2*R1 (budget 0.8 to 1.25)
     - 0.98
     - 1.11
     - 0.88
     - 1.31, over
   * - TIA DC transimpedance (dBOhm), bandwidth (GHz), noise (uA rms)
     - 57.5, 1.48, 0.48
     - 56.9, 1.21, 0.58
     - 58.0, 1.21, 0.54
     - 56.3, 1.69, 0.50
   * - CTLE peaking, top and bottom code (dB)
     - 9.68 (11.24), -3.35
     - 10.01 (10.21), -3.65
     - 9.19 (10.06), -3.45
     - 11.52 (12.22), -3.48
   * - Summer tap settling and time constant (ps)
     - 154, 72
     - 124, 51
     - 144, 66
     - 128, 53
   * - Tap loop (ps), slicer clock to q (ps), threshold LSB (mV)
     - 524, 433, 1.63
     - 296, 224, 1.94
     - 467, 376, 1.58
     - 260, 187, 2.38
   * - Deserialiser errors in 304 bits, narrowest window (ps)
     - 0, 443
     - 0, 536
     - 0, 474
     - 0, 579

Every block works at every crossing, and the threshold transfer is monotone at
each. The ss, 0 C case missed the TIA's headroom on the long fibre's zeros and
was mended (see Front end), and it is now held by two rows of the project's
configuration and ``make lane-cold``. Two cases missed and were mended later:
gm2*R1 of 1.31 at ff with passives at wcs (see Front end) and the top code's
9.19 dB at ss with passives at bcs (see CTLE and summer). With the present
bias gm2*R1 is 0.96, 1.03, 0.91 and 1.16 at the four crossings in the dark
(``bench/frontend.sp``, schematic). A decision near dlev kicks the
summer output by 23.6 mV at ff with passives at wcs. At ff and 100 C the
deserialiser deck took its slicer and buffer delays from the slow corner,
because it picks them by vdd.

The table was run with the earlier threshold DAC. With the thermometer-coded
DAC the slicer block runs (``bench/slicer_threshold.sp`` and
``bench/slicer_timing.sp``, schematic) was repeated
at three of the crossings: the tap loop takes 533 ps at ss and 0 C, 304 ps at
ff, 100 C and 1.14 V, and 263 ps at ff with passives at wcs; the threshold
LSB is 1.84, 2.17 and 2.70 mV; and a decision near dlev kicks by 6.4, 16.9
and 25.2 mV.
The crossing at ss with passives at bcs was not rerun for the slicer.

After the DFE was split into a data and an error summer for each half, the
CTLE, summer, tap-loop and slicer runs were repeated at the four crossings
(schematic, about 3900 CPU seconds in all). The table gives the figures in the
order ss at 0 C, ff at 1.14 V and 100 C, ss with passives at bcs, and ff with
passives at wcs.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C
     - ff, 100 C
     - ss, passives bcs
     - ff, passives wcs
   * - CTLE peaking, top and bottom code, inputs at 0.60 V (dB)
     - 9.74, -3.29
     - 10.05, -3.62
     - 9.23, -3.41
     - 11.54, -3.46
   * - Summer gain at code 2 and code 0 (``bench/summer_tap.sp``)
     - 1.30, 0.39
     - 1.19, 0.33
     - 1.14, 0.35
     - 1.42, 0.36
   * - Summer tap settling and time constant (ps)
     - 151, 67
     - 120, 47
     - 144, 63
     - 122, 48
   * - Tap loop through both halves (ps), ``bench/tap_loop.sp``
     - 587
     - 337
     - 516
     - 302
   * - Tap loop (ps) and threshold LSB (mV), slicer block decks
     - 569, 1.63
     - 334, 2.01
     - 498, 1.60
     - 294, 2.44
   * - Error decision's kick at the data slicer's input (mV)
     - 0.005
     - 0.017
     - 0.012
     - 0.011
   * - Data slicer's own kick before its decision, 137 to 153 mV input (mV)
     - 2.90
     - 8.05
     - 3.46
     - 8.60

R0 was then lengthened and the rs1 branch resized (see CTLE and summer). The
top code now gives 11.27, 11.73, 10.80 and 13.28 dB at the four crossings in
the order of the table, and the bottom code moves by less than 0.01 dB
(``bench/ctle.sp``, schematic).

Summer output common mode low at ff
  At ff the summer's output sits below 0.75 vdd at every tap setting:
  0.796 V against 0.855 V at 1.14 V and 100 C, and 0.873 V against 0.945 V
  with passives at wcs (``bench/ctle.sp``, half-scale tap). The
  common-mode amplifier is at its floor there, with ctl at 0.542 V and cmt
  at 0.457 V, so XC2 is near triode. Tail devices of 4 um instead of 6 um
  raised it by about 30 mV at the ff crossings and no more
  (``bench/summer_tap.sp``), and were not kept. No limit covers it, the
  threshold LSB stays monotone at both crossings, and the amplifier is not
  changed.

Layout
------

R1 drawn in rows carried more head resistance than its copies
  The TIA cell (``layout/tia.py``) draws R1 as four straight rsil rows joined
  on Metal1, and the rsil model adds a 9 ohm contact head at each end of a
  row. Drawn at the schematic's lengths, R1 came out 54 ohm above the
  one-row copies of it in bias, which set M1's current as VSG2 over R1. M2
  then carried the difference, and gm2*R1 in the tia bench rose from 1.25 to
  1.36 at slow. The three upper rows are now 35.38 um each, 3.9 um shorter in
  all, and the schematic lists the same four rows, so the extraction and the
  copies agree again (gm2*R1 of 1.23 at slow on the extracted cell in
  ``bench/tia.sp``, and 1.16 with the present bias).

Sink junctions overstated
  The sink's 16 units share their diffusions when drawn as fingers, so each
  unit's drain is 0.247 um^2 (its source 0.271 um^2) instead of 0.442 um^2.
  The schematic now carries the drawn areas.

Model
-----

rdac trained 7 codes off the centre
  The pulse starts at the zero level, where the summer compresses, so its DC
  gain (1.84 mV/uA at typical) is 20% below the gain at mid-scale (2.28). With
  the mid-scale gain in the parameters the logic trained rdac to 68 instead of
  75, about 40 mV off centre in the lane. The parameters now carry the pulse's
  own DC gain, and the mid-scale gain serves only the half-step offset term.

Slice operating points slow to converge
  gmin stepping never converges on the slice's latches, and ``.nodeset`` did
  not help. ``.options gminsteps=0`` cuts an operating point from 47 s to 16 s
  with the same answer. The tap step therefore comes from two short transients
  (tap off and on), because the latches sit at their metastable point in any
  operating point.

Tap step read before it settled
  ``make lane-cold`` stops in the dc deck of the short fibre at ss, 1.14 V
  and 0 C, where the two halves give tap steps of 0.492 and 0.388 mV a code,
  more than the block run's 20% check allows. The same deck with the bias and
  CTLE of the previous design gave the same figures, so the gain plan's
  summers brought it in. Each tap transient runs for 6 ns, and the summer
  outputs with the tap on are still moving. Run for 12 ns the halves agreed
  within 1% at ss and 0 C, and run for 40 ns they agree within 0.3% at slow,
  where the long fibre's step falls from 2.45 to 2.27 mV and the short
  fibre's from 0.567 to 0.412 mV (schematic decks of the lane bench's block
  runs). The settled step is not the one that the loop sees, though. With
  40 ns tap transients the lane bench gave 7.38%, 0.52% and 10.89% at
  typical, slow and fast (eyes 101.3, 139.2 and 70.7 mV, about 2550 CPU
  seconds a corner against 1790), and ``make lane-cold`` ran through with
  0 errors in 141 bits and 1.23%, but the short-fibre lane at slow trained
  tap 49 instead of 36, the tap over-cancelled (the post-cursor left was
  -31% behind a one and -27% behind a zero), and the eye fell to 91.1 mV
  against 128.3 mV from the model (40.85%). The tap transients were returned
  to 6 ns. A tap step taken at the loop's own timing for each fibre, as the
  long fibre's tapped pulse run gives it, would serve both, and is not built.
  The make target also read its record from a folder that the sign-off no
  longer writes (``slow_temp_0`` for ``slow_temp_0.0``), which is mended.

Model eye above the transistor eye (row model_agreement)
  The model's noise-free eye on the lane's bits, tap and sampling instant
  exceeds the transistors' by 24.2% at typical (189.5 against 152.6 mV) and
  43.7% at slow (306.9 against 213.5 mV), and meets the 20% limit at fast
  (121.1 against 101.1 mV, 19.8%) in the lane bench. The slice's transfer
  from light to slicer input is not linear, with the zero side compressed. At
  slow, with rdac at the mean code, a run of zeros sits at -311 mV and a run of
  ones at +548 mV. A single one from the zero level peaks at 435 mV, while a
  single zero from the one level dips by 702 mV and leaves 370 mV at the next
  bit. The first post-cursor left after the tap therefore depends on the
  current bit (-32 mV for a zero, +69 mV for a one at slow with tap 33), and no
  single tap step cancels it. The worst level is a one after a zero that
  follows a run of ones (110 mV in the lane against 189 mV from
  superposition). Three attempts are recorded, each with the lane at typical,
  slow and fast or on its samples:

  1. The long fibre's CTLE code was lowered from 9 to 5 for less swing at the
     summer. With an early stand-in for the slicer timing figures the error at
     typical fell from 47.9% to 28.3%, and with the final slicer it is 24.3%
     (slow 43.7%, fast 19.8%). The code stays.
  2. The tap step was measured as it acts in the loop, from a pulse of the
     whole slice with the tap on (2.22, 3.01 and 1.95 mV a code at typical,
     slow and fast against 2.19, 2.48 and 2.08 mV at DC), and the model and
     the logic used it. The lane gave 24.9%, 52.1% and 16.2%, worse at typical
     and slow, so the model keeps the DC step and the lane prints both.
  3. A rising pulse after zeros and a falling pulse after ones, with the eye
     enumerated over the cursor window, evaluated on the lane's bits without a
     lane run, gave 26.0%, 41.1% and 20.1% and errs low (112.7 against
     152.4 mV at typical). It was not taken into the model.

  4. The gain plan cut the summers' gain to 1.22 to 1.30 on the long fibre
     (see Gain plan). With the model unchanged, the lane bench gave 20.7%,
     37.2% and 13.1%, and the transistor eyes 98.3, 132.7 and 69.7 mV.
  5. The model now sums the pulse cursors as light and applies the static
     curve of the slicer input against light once, after the sum. The lane
     bench's dc deck sweeps the light from -0.3 to 1.3 of pp at the pulse
     runs' rdac code in one ``.dc``. Each cursor is taken back to light
     through the curve's inverse from the zero level, because a pulse from a
     run of zeros already carries the curve's slope there, and the lane's
     rdac code shifts the light by its current over pp. A pytest case with a
     tanh slice checks the form (``tests/test_eye_model.py``). The lane bench
     gives 8.30%, 2.46% and 10.92% at typical, slow and fast (model
     106.50, 135.95 and 77.31 mV against 98.34, 132.68 and 69.70 mV), and the
     recorded short-fibre lane at slow 13.17% (149.85 against 132.40 mV). The
     row is met. With the bias of gm2*R1 at ff with rsil at wcs (see Front
     end) the lane bench gives 9.60%, 5.52% and 11.92% (108.54, 138.67 and
     78.17 mV against 99.03, 131.42 and 69.85 mV) and the short-fibre lane
     9.01% (128.11 against 117.52 mV).

  The bit-level model that the logic trains on was given the same form and
  the logic bench was run on it once (parameters from the lane bench's block
  runs at the three corners): 9 of 40 cases missed. The offset loop's
  midpoint of the 13/16 and 3/16 crossings landed 3 to 15 codes from the eye
  centre of the curved levels (15 on the short fibre at typical), the tap
  and dlev trained higher (tap 41 and dlev 89 at slow, against 22 and 78),
  so the +-60 mV case saturated, and three light-loss cases missed because
  that model kept its levels from before the light was removed. In the lane
  bench with the codes that the logic found on that model (tap 21 and 13 at
  typical and fast, against 12 and 8), the transistor eye grew from 98.3 to
  107.7 mV at typical and from 69.7 to 77.7 mV at fast, and the model held it
  within 2.3% and 6.1%, so the curved model chooses the better tap. The
  bit-level model was kept linear for now, so the logic still trains on
  superposed pulses, and the two forms differ. That item stays in ``signoff/pending``:
  the offset loop's centring must be judged on the curved levels first,
  because the transistors' levels are curved too.

  A second try, in a copy of the tree, gave the bit-level model the static
  curve with each fibre's parameters carrying the lane bench's light sweep
  (curve_light, curve_mv and curve_rdac at the mean code). The cursors were
  summed as light over the PRBS7 period, rdac and any offset current shifted
  the light by their current over pp, and the curve was applied once before
  the tap. With the light off every bit sat at the dark level, -1/3 of pp,
  and on a straight curve the levels equalled the linear model's within
  3e-12 mV. The testbench took the eye centre and the post-cursor left by
  the tap on the same curved levels. On the lane bench's parameters the
  logic bench (about 300 CPU seconds a run) missed 7 of 40 cases with the
  offset loop's 13/16 and 3/16 targets and 6 of 40 with 9/16 and 7/16,
  against 0 of 40 on the linear model. The light-loss cases passed.

  The short fibre's rdac ended 14 to 15 codes below the centre of the curved
  levels with either pair. rdac moves the light at the TIA input, so the
  loop's midpoint in codes is the middle of the inner eye in light. Without
  noise or tap the loop lands within a code of that point at every corner
  (144, 153 and 136 at typical, slow and fast), while the centre of the
  curved levels lies at 153.2, 158.6 and 144.9, because the short fibre's
  ones sit where the curve flattens. No pair from 13/3 to 9/7 moved the
  short fibre's code by more than about 2 codes. Targets near one half also
  put both crossings of a shorted slicer on one code, so every trim rounded
  up (+1 where +0.13 to +0.39 codes were expected).

  The tap and dlev trained higher on the curved model (tap 21, 41 and 13 and
  dlev 46, 89 and 24 on the long fibre at typical, slow and fast, against
  12, 22 and 8 and 37, 78 and 20), because the LMS votes on ones, and the
  post-cursor behind them through the curve is 86.5, 205.5 and 49.7 mV
  against 50.9, 108.5 and 32.2 mV in the pulses. At slow tap 41 narrows the
  noise-free curved eye at the pulses' instant to 130.9 mV, against
  135.3 mV with tap 22 and 150.6 mV with tap 27, so a tap voted on the ones
  alone over-cancels the zeros. The one level of 145 to 155 mV at slow also
  reaches past the gain plan's 150 mV reach, and e1 saturated in the
  +-60 mV case. The targets stay at 13/16 and 3/16 and the bit-level model
  stays linear. A centring loop that judges the eye at the slicer's own
  threshold and a tap vote that weighs ones and zeros alike were not tried.

Sign-off run too long
  A whole ``.ci/run`` on a clean clone took about 52 minutes on 8 cores, with
  41 minutes in the sign-off's spec check. The slicer trim bench cost about
  10 CPU minutes a sample, because the four slicers and the clock buffer ran
  at reltol=1e-4 and each of the 18 search steps was a transient of 16 noisy
  decisions, and signoff starts those 20 samples ahead of the three lanes.
  With the thermometer-coded slicer the lane's transient also grew by 27%
  (598 against 472 s for the same 142 ns deck at typical, 9424 time points in
  both), since the decoders add 69 devices to each slicer. Fixes, in the
  order they were made: the trim's decisions carry no noise, so each trial is
  one decision of a two-cycle transient and a code met again keeps its count
  (9 trials instead of 18), with reltol=1e-3 and trtol=2 and bisections of
  8 steps; the lane compares 141 bits instead of 173 (at least 127 are
  needed); the lane's block runs go three at a time, with the slicer timing
  and sampling runs side by side; the model bench leaves out the tap-loop and
  kickback run, which the model does not use; the threshold search spans
  +-0.3 V in 11 steps instead of +-0.6 V in 13; a 1 Tohm shunt at every node
  lets source stepping find the slice's operating point, where it failed on
  some codes and ngspice fell back to a transient operating point; the logic
  bench runs four cases at a time; and the gm/ID and delay tables build
  beside the sign-off, the delay sweep as one deck a width. The run times of
  the clean-clone CI runs were 35.5 minutes, 32.1 minutes and then
  29.1 minutes. With the flow (about 1100 CPU seconds on two cores), the
  tap-loop bench and ten more logic cases added, three clean-clone runs took
  33.0, 32.1 and 40.6 minutes. The sign-off starts the slicer trim's samples before
  the lanes, and the lane at slow spent about 10 of its 18 minutes in the
  slicer block run, whose sampling and tap-loop runs wait for the threshold
  search. With the gain plan's summers, a clean-clone run took 27.7 minutes
  (spec check 1384 s, faults 230 s), although each lane corner now runs six
  more pulses. The cause of the shorter run was not measured. With the bias,
  CTLE and flow changes after it, a clean-clone run took 35.0 minutes (spec
  check 1767 s, faults 280 s). In that run the slicer trim's 20 samples held
  the cores for the first five minutes, the three lanes then ran from 5 to
  30 minutes into the spec check (1400 to 1460 s each, against about
  1790 CPU seconds each when run alone), and the flow bench took 24 minutes
  of wall time on its two cores beside them. A second clean-clone run took
  34.0 minutes (spec check 1722 s, faults 264 s) with the same figures.

  With the level plan, a clean-clone run with an empty HOME first stopped
  when the model bench at slow passed its 15-minute time-out, after 33.6
  minutes and 204 CPU-minutes. That bench's gain rule runs up to six level
  runs in turn on the short fibre at slow, each about 100 s of wall time on
  the loaded machine. With 30 minutes the run was green in 30.9 minutes and
  192.9 CPU-minutes (spec check 1732 s, faults 73 s). The CTLE fault now runs
  the ctle bench instead of the model bench, which took the faults from 264 to
  73 s. Folder times in the first run's lane at slow give the slicer block runs
  (timing 467 s, sampling 439 s, threshold 311 s), the slicer noise's fine
  search (274 s), the dc decks (283 and 196 s), the level runs (75 to 133 s
  each, nine of them) and the lane transient (466 s) as the longest steps.
  With the gain rule skipping the load codes that clearly fail, a third
  clean-clone run was green in 30.5 minutes and 191.1 CPU-minutes (spec check
  1704 s, faults 82 s) with the same codes and figures.

  A fourth clean-clone run, on the same design with the documents brought up
  to date, took 28.9 minutes and 181.2 CPU-minutes. Three changes cut the CPU
  time after it. The model bench at slow ran the same decks as the lane bench
  at slow, 1063 CPU seconds in 19 ngspice runs when run alone
  (``signoff sim signoff/sumlux.toml model --corner slow``, schematic and
  extracted TIA). Both benches now share a folder beside their run folders,
  keyed by a digest of each deck and the files that it includes, less their
  comment lines. The first bench to reach a deck runs it while holding the
  deck's lock, and the other waits and copies its log and outputs, with a
  note in its own run folder. A failed run is not shared, and the sign-off
  empties the folder at each run. Each ngspice run now leaves its own CPU
  seconds beside its log, and the lane bench prints the sum for its folder.
  The slicer trim no longer bisects the offset before trim, which no row
  reads and which the trim code gives in threshold steps. That took the trim
  from 23 to 16 transients a sample and from 74 to 52 CPU seconds on sample 1
  at typical (two runs each, alternated, schematic). The dc deck runs on KLU
  and switches to the sparse solver for its .noise, which KLU does not run.
  That took the long fibre's dc deck at slow from 134 to 114 CPU seconds, with
  the same noise spectrum and static curves within 5 uV. KLU on the slicer
  block decks gave no saving that stood out from the machine's load (sampling
  133 against 154 CPU seconds, threshold 119 against 107), and on the slicer
  noise staircase a transient stopped with a time step too small, so those
  decks stay on the sparse solver. Skipping ngspice's first Newton attempt at
  the operating point saved 1 of 38 CPU seconds on a level run and was left
  out.
  With these cuts and the two-branch divider, a fifth clean-clone run was
  green in 26.5 minutes and 150.0 CPU-minutes (spec check 1465 s, faults
  79 s), 0.6 s over the 150 CPU-minutes. In it the model bench at slow made
  its 19 runs (966 CPU seconds) and the lane at slow copied them and made
  10 more block runs (436 CPU seconds), while the lanes at typical and fast
  took 1412 and 1416 CPU seconds in their block runs.

  A later clean-clone run took 156 CPU-minutes, and in it the lane at typical
  spent 1974 CPU seconds in 29 ngspice runs. Six changes to the deck
  generators cut that time and leave the lane's figures as they were. The
  parked superposition and level decks put their light two bits in instead of
  eight, because they sit at their operating point until it arrives, and the
  superposition pulses end eight bits after the light's bit instead of nine,
  which holds the last post-cursor with 1 ns to spare at the latest model
  instant. Their traces moved by at most 0.008 mV and the long fibre's gap
  from 3.081 to 3.076%. Every slice deck and slicer block deck now skips the
  plain Newton attempt at the operating point (noopiter), which failed on
  every deck before gmin stepping took over, and the results agreed within
  1e-8. It was left out earlier for saving 1 of 38 CPU seconds on one level
  run, but a corner holds about 30 operating points of the whole slice. The dc
  deck takes its last code and the light step from one two-point light sweep,
  whose second point starts from the first (``lit`` moved by 9 nV). The
  threshold search starts two halvings in and the sampling search reads the
  second clock edge over 400 ps, and both keep the cells of the earlier
  searches (0.29 mV and 0.39 ps). The kick transients end 0.25 ns after the
  last time that they measure. The sampling figures stayed within 0.001 ps and
  the threshold and timing figures were the same at typical, slow and fast.
  Each changed deck of the clean-clone run at typical and its new form, run
  side by side on two cores (``ngspice -b``, schematic with the extracted
  TIA, the shorter superposition pulses in a later run), took these CPU
  seconds:

  ===========================  =====  ======  =====
  Decks                        Count  Before  After
  ===========================  =====  ======  =====
  slicer_blocks                    3   346.9  267.1
  superposition pulses             8   230.8  173.7
  level runs                       5   179.4  151.9
  dc decks                         2   214.3  186.3
  pulse decks                      3   146.2  142.0
  operating point                  1    16.9   15.5
  ===========================  =====  ======  =====

  That is 198 CPU seconds less, and the lane transient's operating point adds
  about 1.5. Before the light sweep and the shorter superposition tail, the
  lane bench at typical (``signoff sim signoff/sumlux.toml lane --corner
  typical``, schematic with the extracted TIA) wrote the same
  ``long_lane.txt`` and codes and met every row in 1491 CPU seconds. The
  untouched slicer noise runs took 14% less there than in the clean-clone run,
  which shared the machine with the other lanes. Shortcuts that moved a figure
  were left out. At the second clock edge the thresholds sat at 109.29 and
  -124.79 mV instead of 112.34 and -123.21 mV, the tap loop's step at -302
  instead of -234 mV, and the error slicer's late decision at 138.1 instead of
  164.8 ps. A 20 ps step in the threshold search gave 115.01 and -129.35 mV. A
  10 ps step in the sampling search would save a further 19 CPU seconds, but
  it moved the sample delay, aperture or 10% point by one 0.39 ps cell at each
  corner.

Logic flow spent most of its time in detailed route
  On two cores ``make flow`` took 721 CPU seconds (user and system time of
  its child processes from ``times``), and detailed route took 565 of them.
  The router began with 1417 violations, nearly all Metal2 spacing and shorts
  beside cell pins, and needed five iterations to clear them. Its first three
  iterations reroute every region that holds a violation, at 140 to 170 CPU
  seconds each. Pin access, which global and detailed route each run, took
  another 46 to 51 CPU seconds every time.

  Every Metal1 pin lands on a Metal2 track through Via1 with a min-area
  patch, which global routing does not count. With 30% of every layer held
  back, global routing put half of the wire on Metal2 and almost none on
  Metal4 and Metal5. ``flow/fastroute.tcl`` now holds back 85% of Metal2,
  60% of Metal3 and 20% of Metal4 and Metal5, which moves the vertical wires
  up to Metal4. Placement also leaves one site free on each side of every
  cell (``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and
  ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` set to 1), because pin access spent
  most of its time on the shared access patterns of abutted cells. Each row
  below is one ``make flow`` on the same RTL and SDC. Flow and route give CPU
  seconds for the whole flow (from ``times``) and for the detailed route step
  alone, and the slacks are in ns.

  ==============  ====  =====  =======================  =====  =====  =====  =====
  Change          Flow  Route  Violations by iteration  Setup  Hold   Setup  Hold
                                                        slow   slow   fast   fast
  ==============  ====  =====  =======================  =====  =====  =====  =====
  None            721   565    1417, 598, 530, 5, 0     0.634  0.132  1.971  0.098
  Layer reserve   404   246    686, 98, 83, 0           0.793  0.164  1.970  0.098
  Cell padding    459   340    1152, 369, 279, 1, 1, 0  0.593  0.208  1.972  0.098
  Both            276   159    693, 91, 56, 0           0.762  0.177  1.971  0.099
  ==============  ====  =====  =======================  =====  =====  =====  =====

  Two more runs with both changes took 290 and 293 CPU seconds with the same
  violations and slacks. Pin access now takes 13 CPU seconds in each route
  step. Every run closed with no routing, antenna or unrouted-net violation.
  A placement density of 0.70 took 296 CPU seconds, and both 0.50 and two
  sites of padding in global placement took longer (412 and 386 CPU
  seconds). In those two runs a single Metal3 spacing violation held for
  nine iterations and cost about 130 CPU seconds, and a small change to the
  RTL can bring such a violation back.

  With the deck and flow changes above, a clean-clone ``.ci/run`` with an
  empty HOME was green in 23.0 minutes on 8 cores and 127.4 CPU-minutes
  (126 min 22 s user and 1 min 2 s system time from ``times``), against
  156.0 CPU-minutes for the same design before them. Its spec check took
  1252 s and its faults 76 s. The lanes' ngspice runs took 1573 CPU seconds
  at typical and 1677 at fast, the lane and the model bench at slow 1107 and
  467 while they shared 19 runs, and the flow 429 s of wall time. Every row
  gave the figure of the run before it, apart from 0.01 on the short fibre's
  superposition gap and model opening, and the flow's new slacks.

  A second clean-clone run of the same design, with only the documents
  changed, gave every figure again but took 26.8 minutes and 149.3
  CPU-minutes (148 min 5 s user and 1 min 11 s system). The lanes' ngspice
  runs took 1863 and 1926 CPU seconds at typical and fast and the lane and
  model bench at slow 1035 and 817, 12 to 18% more than in the first run,
  and the logic bench's cases 929 against 744 seconds. One slicer trim deck
  run alone took 4.71 CPU seconds during that run and 4.22 earlier in the
  day, so the machine's own speed moved by about as much. The CPU time of a
  whole run therefore varies by some 15% on the same design, and on a slow
  day less than a minute of the 150 CPU-minutes is left. The largest parts
  are still the three lanes (26 to 32 CPU-minutes each, the one at slow
  with the model bench), the slicer trim's 20 samples (52 CPU seconds a
  sample when timed alone) and the logic bench's 43 cases (744 and 929
  seconds of case time in the two runs).

  Reading the slicer trim's first decision instead of its second cut the 20
  samples from about 1040 to 686 CPU seconds (``signoff sim
  signoff/sumlux.toml slicer --corner typical``), but the first decision
  after the operating point moved trim codes by up to 5 codes (d0 of sample
  16 at -11 against -16) and the worst residual from 9.125 to 9.375 mV, so
  the trim still reads the second.

The model and lane benches shared their block runs
  The model bench at slow and the lane bench at slow ran the same decks, and
  a folder keyed by a digest of each deck let the second bench copy the first
  one's results, so one bench's figures stood on another's runs. The decks
  themselves were Python strings in ``model/``, beside the model's
  equations, and none of them could be opened and run by hand. Every block
  run is now a plain deck in ``bench/`` with a small run file (README, Block
  decks), each driven by one module of ``bench/blocks/``, and the shared
  folder is gone, so each bench makes all of its own runs. ``model/`` holds
  the model alone and imports nothing from ``bench/``.

  Each deck was checked against the whole sign-off run of the design before
  the move (596ee30, extracted TIA), with that run's own header and netlist
  at the same corner. The new runs gave the same figures to the last digit
  that the benches print:

  ====================================  =======  ==============================================
  Decks                                 Corners  Compared
  ====================================  =======  ==============================================
  slicer_staircase and the three        fast,    all 11 figures of the slicer noise run to the
  slicer noise decks before it          slow     last binary digit, and a slicer trim sample's output
  slicer_threshold, sampling, timing    fast,    all 36 figures at fast, all 9 of the model
                                        slow     bench at slow, and every measure line of the logs
  slice_parked                          fast     pulse.dat byte for byte in all 12 runs (level
                                                 runs and superposition pulses)
  slice_dc                              fast     both outputs byte for byte, every printed value
  slice_pulse, slice_op, slice_lane     fast     pulses within 5e-7 mV, lane.dat within 1e-9 V,
                                                 every lane figure
  ====================================  =======  ==============================================

  The lane bench at fast with the new decks (``signoff sim
  signoff/sumlux.toml lane --corner fast``) then printed the same 73 figure
  lines as the sign-off run before the move, and wrote the same
  ``params.toml`` and ``long_lane.txt``. It took 1437 CPU seconds in its 27
  ngspice runs against 1644 in the sign-off run, which shared the machine
  with the other benches, so the machine's load, not the decks, made the
  difference. Two cuts that leave every figure as it was were kept: the
  frozen slicer's threshold and its .noise density now come from one run,
  and the integration-time run ends at 2.6 ns instead of 3.85 ns, after the
  second slicer clock edge that it reads. Together they save about 2 CPU
  seconds a corner. Keeping the element order of the old decks mattered in
  one place. With the odd summers placed after the slicers in the slicer
  decks' shared include, the threshold at -64 codes moved from -142.894 to
  -142.890 mV at fast, so the odd summers sit between two includes as before.
  Two ngspice habits mattered too. A vector that ``$&`` puts into a control
  command keeps six significant digits, so the pulse, lane and staircase
  decks give their stop times on ``.tran`` cards, the parked deck's stop
  times need fewer digits, and the dc module refuses a light step or span
  that six digits would round. A ``.csparam`` value can arrive one or two ulps off (0.15
  came back so), which moved the sixth digit of one bisection midpoint of
  the threshold search at slow, so that search takes its reach in mV.

  In the sign-off run before the move the block runs and lane transients
  took these CPU seconds (count of runs in brackets). At slow the lane bench
  copied 19 of its runs from the model bench, which now makes its own 19 and
  adds their 716 CPU seconds to a sign-off run.

  ====================  ==========  ==========  ==========  ==========
  Runs                  Typical     Slow        Fast        Model bench
                                                            at slow
  ====================  ==========  ==========  ==========  ==========
  PRBS lane             419 (1)     372 (1)     477 (1)
  Slicer timing         129 (1)     128 (1)     126 (1)
  Slicer threshold      86 (1)      copied      84 (1)      89 (1)
  Slicer sampling       72 (1)      copied      78 (1)      78 (1)
  Staircases            125 (2)     copied      126 (2)     119 (2)
  Other slicer noise    7 (4)       copied      6 (4)       7 (4)
  dc decks              205 (2)     copied      225 (2)     187 (2)
  Pulse decks           153 (3)     98 (2)      180 (3)     51 (1)
  Superposition         179 (8)     173 (8)     194 (8)
  Level runs            166 (5)     32 (1)      133 (4)     185 (6)
  Operating point       15 (1)      10 (1)      16 (1)
  Total                 1554        814         1644        716
  ====================  ==========  ==========  ==========  ==========

  About 3.7 CPU seconds of every slice run go on ngspice's subcircuit and
  parameter expansion before any analysis (``rusage all`` on the operating
  point deck at fast), which no deck change removes. The rest is analysis,
  and the cuts that would reach 100 CPU-minutes for a whole CI run all move
  figures, so they were left out:

  - The PRBS lane with a 40 ps time step limit instead of 20 ps took 446.95
    against 476.64 CPU seconds at fast, but the inner eye moved from 71.69
    to 71.13 mV and the model agreement from 9.92 to 10.79% (the sign-off
    run's deck at fast, run alone, read through the lane bench's analysis).
  - The parked decks at 40 ps saved about 25% on a level run (33 to 23 CPU
    seconds) and 12% on a superposition pulse, but the long fibre's gap at
    its peak moved from 3.64 to 3.74%, the post-cursors behind a one and a
    zero from 0.72 and -0.53% to 1.07 and -0.15%, and a level run's main
    cursor from 157.5 to 157.2 mV.
  - The slicer decks at coarser steps: the threshold search at 20 ps took
    51.7 against 73.1 CPU seconds but moved the thresholds from 132.112 and
    -142.894 to 138.924 and -154.983 mV; the sampling search at 10 ps took
    49.7 against 62.3 but moved the 10% point by one 0.39 ps cell (aperture
    8.593 to 8.983 ps); the timing deck at 4 ps took 61.8 against 101.0 but
    moved 22 of its 24 figures (tap loop 272.627 to 272.439 ps, kick_dlev_mv
    0.0261 to 0.0249 mV).
  - The dc deck's .noise at 10 points a decade instead of 20 moved the
    front-end noise from 1.368 to 1.371 mV rms (long fibre at fast).
  - A clocked pulse record ended before 13.2 ns moved the long fibre's gain
    from the pulse, which trains the logic, from 0.83144 to 0.83121 mV/uA.

  Ending the slicer decks' transients at their last measured instants left
  the figures the same but saved 1 to 2% of their time points, which is
  under the machine's spread, so those decks keep their margins.

  A clean-clone ``.ci/run`` with an empty HOME on the block decks (fe9e8dd)
  was green in 21.6 minutes on 8 cores and 125.8 CPU-minutes (124 min 49 s
  user and 57 s system from ``times``), with a spec check of 1186 s and
  faults of 67 s. Every figure line that the benches printed (866 of them,
  over the lane, model, tia, ctle, cold, tap_loop, rdac, slicer, logic and
  flow benches at each corner and sample that they ran) and every row's
  value were the same as in the sign-off run before the move, and so were
  the lanes' ``params.toml``, ``codes.toml`` and ``long_lane.txt``. The
  whole run's CPU time went as follows. The slicer trim, logic bench and
  flow were timed alone, and the rest is what remains of the run's total.

  ===============================================  ===========
  Part                                             CPU seconds
  ===============================================  ===========
  Lane bench's ngspice runs, typical, slow, fast   1418, 1394,
                                                   1469
  Model bench's ngspice runs at slow               734
  Slicer trim, 20 samples (``signoff sim``)        919
  Logic bench, 43 cases (``make logic``)           397
  Flow (``make flow``, earlier runs)               276 to 293
  Tables and pytest                                46 and 27
  Everything else                                  about 860
  ===============================================  ===========

  Everything else holds the lanes' Python (the statistical eye and the
  logic's training), the ctle, cold, tia, rdac and tap_loop decks, the
  faults, the TIA's own sign-off and the set-up. The aim of 100
  CPU-minutes needs about 26 CPU-minutes less. The cuts above would save
  about 10 of them together, and each moves figures, so the aim is out of
  reach with the benches as they run now and stays in ``signoff/pending``.
  A second clean-clone run (5bb6c7b, documents and the example run files'
  mode only changed) was green in 21.7 minutes and 125.2 CPU-minutes (124 min
  17 s user and 55 s system, spec check 1194 s, faults 67 s), with the same
  866 figure lines and row values again. The dc deck then took M2's fingers
  as a list in its run file, as the parked deck does, and its runs of both
  fibres at fast again wrote the sign-off run's ``curve.dat`` and
  ``noise.dat`` byte for byte. A later clean-clone run (3c5e1e0, the slicer
  noise run files written by the slice decks' helper) gave the same figures
  again but took 23.9 minutes and 144.2 CPU-minutes (143 min 4 s user and
  1 min 8 s system, spec check 1322 s). Its ngspice runs each took 12 to 18%
  more CPU time than in the first run (the lanes 1599, 1558 and 1657 CPU
  seconds, the model bench 868), so the machine ran slower, and on such a
  day CI keeps about 6 of its 150 CPU-minutes in hand.

A CTLE code slip does not close the long fibre's eye
  The circuit fault that must fail row model_long at slow was first tried as
  a slip in the CTLE's code switches at the long mode's code 5. A Cs switch
  tied to cs1 for cs0 gave 201.2 mV against 250.8 mV, both Cs switches of
  bit 1 tied on gave 212.1 mV, and the Rs switch of bit 0 driven from the bit
  instead of its complement gave 302.9 mV, so code 5 is not the best code at
  slow. The always-present 100 fF drawn ten times too wide gave 137.1 mV.
  Slips that cut the CTLE's gain (a tail mirror ten times too wide, a signal
  pair device or load ten times off, the Rs switch of bit 1 tied off) made
  the block runs stop at a tap check, and a stop is no catch. Three stopped
  at the tapped pulse, where the large test tap moved a second decision,
  and the load stopped at the DC tap step, which differed by 36% between
  the halves. The fault kept is the wire
  estimate at the signal-side output of ctle_stage typed as 5 pF instead of
  5 fF (``tests/faults/ctle_wire_unit.patch``). It first stopped at the same
  tapped pulse in a sign-off run, so the model bench now leaves that run out,
  as it already left out the tap loop. The tapped pulse only gives the tap
  step at the sampling instant that the lane reports, and the model uses the
  DC tap step. With the fault the model's long opening at slow is -50.6 mV.
  The fault now fails row ctle_peaking_top instead (0.97 dB at slow against
  at least 10 dB), because the ctle bench takes about 20 CPU seconds at slow,
  while the model bench runs every block run of the corner.

Tap-loop deck test crashed at random
  The pytest stand-ins of the tap_loop deck delayed the slicer's decision by
  ngspice's lossless line, and over the deck's several transients ngspice
  died with signal 11 in 12 of 24 work folders of different path lengths
  (``tests/test_tap_loop_deck.py``). A 40-section LC ladder of the same
  200 ps and 50 ohm takes its place, and no run of 48 crashed.

Logic
-----

Sign-sign LMS stopped short of the post-cursor
  On the stand-in channel a tap started at 0 stopped at 24 where 38 cancels
  the first post-cursor, and a swapped update sign still passed. Sign-sign LMS
  puts dlev at the median of the ones, so a first pre-cursor larger than the
  post-cursor left after the tap sets the error sign by itself. The tap and
  dlev now take votes only from ones with a zero after them and a zero two
  bits before, which leaves the previous bit as the only ISI that the error
  sees. The tap then converges from 0 and from its starting value.

rdac off the eye centre after the DFE
  CAL_REPLICA centres rdac with the tap at zero, and uneven leftover ISI
  (pre-cursor +54.8 mV, second post-cursor -35.6 mV on a typical model) moved
  the midpoint of the 13/16 and 3/16 crossings 2.1 codes off the eye that the
  DFE opens. RECENTRE now runs the same loop on rdac again with the adapted
  tap live and dlev held, and READAPT lets the tap and dlev follow in fine
  steps. The large post-cursor case ends within 0.5 codes of the centre at
  every corner (``tb/run_logic.py``).

Trim check that assumed no slicer offset
  The case that runs the offset loop against the reference search without
  noise held every slicer trim to thr 0. The corner's measured slicer offset
  stays in the model, and after the threshold DAC change it read -0.37 mV at
  typical, so the loop rightly ended at thr +1 on all four slicers and the
  case missed. The case now runs the reference search on each slicer with its
  input shorted and holds each trim to that code, as it already did for rdac
  (``tb/run_logic.py``: 0 failures in 27 cases).

Reset released without synchronisation
  Every flop took rst_n directly, so its release was untimed. Assertion stays
  asynchronous, and release goes through two-flop synchronisers on rising
  ck100 and on falling ck200 for the capture stage.

dlev on its rail on the short fibre
  At 400 uA pp the one level lies about 181 codes above the data slicer's
  threshold at typical and 314 at slow, beyond dlev's reach of 127 codes, so
  the error slicer reads 1 on every one and the tap keeps the channel mode's
  starting value. The short-fibre cases therefore show that the starting tap
  is good, not that the LMS adapted. At fast dlev settles at 102. The short
  mode now runs the summers at gain code 0 (see Gain plan), and dlev trains
  off its rail at every corner (31, 52 and 18 codes at typical, slow and
  fast).

Error slicer held at its rail by a large offset
  The error slicers take trim plus dlev in one 8-bit sum that saturates at
  +127, so an error slicer trimmed t codes above midscale follows dlev only
  up to 127 - t. Before the gain plan, dlev trained to 106 to 111 codes of
  1.86 mV on the long fibre at slow, and with -60 mV of offset at e1 the trim
  was +32 codes, so e1 stopped at 95 codes and its threshold sat on the rail
  from ADAPT on, with nothing to report it (``tb/run_logic.py`` on the
  bit-level model). STATUS bit 26 now flags an error threshold that
  saturates from ADAPT to READY and keeps it until the next bring-up, and
  the gain plan brings the one level inside the reach: at slow dlev trains
  to 79 codes and the +-60 mV case ends with e1's reach at 90 codes, the bit
  clear.

Fibre bit ignored while running
  CTRL's fibre bit was read only in MODE and ADAPT, so a write that changed it
  while the link ran left the old CTLE code, tap and rdac in place. The cases
  that change the fibre during CAL_SLICER and CAL_REPLICA stayed in those
  states and finished with the other mode's CTLE code. A write that changes
  the selected channel mode while run is set now restarts bring-up from
  SETTLE in any state, and the new mode's CTLE code, starting tap and dlev are
  applied as in a first bring-up. Both directions retrain to READY with no
  PRBS errors at every corner (``tb/run_logic.py``: 0 failures in 37 cases).

Offset loop finished a measurement cut short
  The offset loop leaves a crossing search only when it ends, and it ignores a
  start while busy. With run cleared during CAL_SLICER, the next bring-up's
  start for d0 was lost, and the old search's done, counted on live data after
  zero was released, was taken as d0's result. d0 ended at thr +32 where
  +0.17 codes was expected. The same happened after a mode change when the
  loop was not stopped. The sequencer now holds the loop idle in RESET and
  SETTLE, and every trim ends at 0 in those cases.

Eye centre just past rdac's rail ended unflagged
  The loop flagged a DAC only when both crossings lay beyond a rail. With the
  eye centre a few codes past a rail of rdac, the near crossing still lies
  inside, and the loop kept the midpoint of it and the rail, half the
  clipped distance short of the centre. On the bit-level model at typical,
  centres at rdac 259 and -4 ended READY with no errors on the short fibre
  (rdac 225 and 30) and in FAULT at CHECK with PRBS errors on the long fibre,
  all unflagged. Reading the ones fraction at the rail cannot tell these
  from the short fibre's centres at 251 and 4, which must train: in all six
  cases rdac at the rail read 512 of 1,016 ones, the open eye's own density.
  With one rdac crossing beyond a rail, the loop now holds rdac at that rail,
  searches both crossings with d0's threshold DAC, restores d0's trim, and
  flags rdac when their midpoint lies beyond d0's trim on the rail's side.
  The four centres past the rails end in FAULT at CAL_REPLICA with RANGE, and
  the centres at 251 and 4 train to READY with no errors (``tb/run_logic.py``:
  0 failures in 49 cases; the six new cases take about 39 CPU seconds). The
  other 43 cases print the same codes as before, trims included, except the
  case with the short fibre's 3/16 crossing past the rail, whose rdac moved
  from 186 to 187 because the probe's 2,430 cycles shift the noise draws. The
  CAL_REPLICA and RECENTRE time-outs rose from 3,000 to 6,000 cycles for the
  probe, and ``make flow`` closes with 0.906 ns of setup slack at slow.

Flow
----

Stale path ends crashed the timer
  In ``flow/sta.tcl``, reading the points of a path end after the next
  ``find_timing_paths`` or ``worst_slack`` stopped openroad with signal 11.
  Each path end is now read before the next search.

Edits during a flow run sent make back to synthesis
  The SDC and the RTL are prerequisites of every stage, so an edit during a
  run re-ran the flow from synthesis. ``flow/run_flow.py`` now copies both
  into its work folder first.

Derate read on too short a path
  The script measures the derate by timing the worst path with and without
  it. On a short path the early ratio came out as 0.947 instead of 0.95, so
  it now measures on the longest of the worst paths, where the ratios read
  0.95 and 1.05.

One extraction timed at both corners
  The platform's RCX rules hold a single corner, so slow and fast were timed
  on the same nominal wire RC. ``flow/run_flow.py`` now scales every
  resistance and capacitance of ``6_final.spef`` before each corner is timed,
  by the widest ratio to the target over Metal1 to Metal5 in the SG13G2
  Process Specification (Sections 2.13 and 2.17): R x1.227 and C x1.206 at
  slow, R x0.773 and C x0.794 at fast. The specification gives no spread of
  the coupling capacitance, so the area figures scale it too. On one routed
  database, setup slack at slow fell from 1.036 to 0.597 ns, and the other
  slacks moved by less than 2 ps (``signoff sim signoff/sumlux.toml flow``,
  routed layout, about 690 CPU seconds). With the ck100 skew below the flow
  routes another database, and the clean-clone sign-off run gives 0.911 and
  0.262 ns of setup and hold slack at slow and 1.970 and 0.098 ns at fast. The extraction holds the via cuts at the tech LEF's
  20 ohm, the specification's maximum, and scales them with the wires, so
  fast keeps them near 15 ohm against 5 ohm. With every resistance at x0.25
  the fast slacks moved by 3 ps or less.

ck100 skew taken at a stale load
  The SDC's ck100 skew of 25 to 56 ps came from ``bench/deser.sp`` with ck100
  loaded by 55 fF. With the scaled extraction the routed ck100 port carries
  65.9 to 66.5 fF at slow and 51.3 to 51.7 fF at fast (OpenSTA's
  ``report_net`` on the routed database). The deck now loads ck100 with 67 fF
  at slow and typical and 52 fF at fast, which puts ck100 81.7 to 81.9 ps
  behind ck200 at slow and 21.7 to 22.5 ps at fast (schematic, about
  120 CPU seconds a corner), and the SDC takes 21 to 82 ps. Timed with 20 to
  82 ps on the same routed database, the worst slacks did not move.
