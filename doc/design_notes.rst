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

Inline comments after a star
  A ``*`` comment on an element line fails with "unknown parameter". Inline
  comments use ``;`` or ``$``.

Silent failed measures
  ngspice exits with 0 after a failed measure or a missing vector and reports
  it only on standard error, so ``model/spice.py`` reads both streams and
  raises on those lines.

Front end
---------

OTA output lost headroom at fast
  The rsil string of the VSG/R reference sat 59 mV off the copied VSG and M2
  rose to 74 uA, because the low gate voltage of the mirror device MV left the
  OTA's output device in triode. MV was moved to strong inversion (1 um by
  2 um) and the OTA to L = 2 um. The error is now under 6 mV
  (``bench/frontend.sp``, fast).

Sink mirror ratio of 14.5 instead of 16
  Channel-length modulation at L = 0.5 um, with the reference diode at 0.5 V
  and the sink at 0.32 V, dropped M2 to 26 uA at ss, 0 C. The reference diode
  is now closed through an M1 copy so that its VDS matches the TIA input, and
  the ratio is 16.0 to 16.2.

M2 carried 20% more than its copy at the same VSG
  M2 runs at a VSD near 0.87 V against the copy's 0.5 V. The copy's current
  was set to 7 uA instead of 9 uA to make up for it.

gm2*R1 reached 1.3 at slow with M2 at 40 uA
  R1 rises by 1.40 at slow while gm2 at a fixed current falls only about 8% at
  100 C. gm2*R1 is now centred at 1.0 at typical with M2 near 36 uA, and no
  fixed 40 uA share is added to the sink, because the replica's 32 uA (or the
  matching rdac excess on the signal side) already flows through M1 and M2.
  The deck gives gm2*R1 from 0.94 to 1.16 over typical, slow, fast and ss at
  1.14 V, 0 C.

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

TIA output common mode low at ss, 1.14 V, 0 C
  ``bench/frontend.sp`` gives 0.575 V there (0.630 V at slow), under the
  0.60 V budget. A wider M2 would raise it at the cost of capacitance at the
  output and bandwidth. This is open.

Input pole not at twice the drain pole
  The two poles sit close together (gm1 about 3.4 mS, about 50 fF at the drain
  node), so the TIA's bandwidth is 1.46 GHz at typical and 1.04 GHz at slow.
  The response has no peaking. This is open.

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

Tap full scale short
  A 0.5 um DAC unit gave 101 mV at typical, because the narrow finger carries
  about 14% less than its share and the main pair's output resistance lowers
  the load. A 0.6 um unit gives 127 mV (``bench/summer_tap.sp``).

rdac is not monotone under mismatch
  In 100 fixed-seed mismatch samples at typical, 47 have a negative step, with
  a worst step of -2.4 LSB at the MSB. This stays open. Thermometer coding of
  the upper bits, or larger units behind a cascode, would fix it within the
  input capacitance budget, and neither is done yet.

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

StrongARM too slow at slow
  Regeneration stalls near mid-rail at 1.14 V and 100 C, with a time constant
  of about 45 ps. Sizing sweeps gained about 15%, and clock to q is still
  362 to 367 ps at slow against a budget of 270 ps (``bench/slicer.sp``). This
  is open and leaves about 5 ps of the tap loop's 105 ps margin at slow.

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

Threshold LSB moves with the corner
  The LSB is 2.00 mV at typical, 1.03 mV at slow and 3.34 mV at fast, because
  the reference ladder is a fixed fraction of vdd while the input common mode
  moves. The transfer is monotone at every corner measured. A ladder that
  tracks the summer's common mode is needed and is not built yet.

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
  fast lane gave no errors in 172 bits. This is open: the slicer must regain
  its 200 ps budget at slow, and the codes per corner come from the logic,
  which is not written yet.
