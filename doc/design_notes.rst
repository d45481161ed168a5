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
  0.87 and 1.26 GHz, still under the 1.6 GHz of the plan.

Cascodes cost tail headroom
  The tail VDS fell from 0.163 to 0.144 V at slow because the input devices
  needed more VGS at their lower VDS. Widening them from 48 to 64 um restored
  0.161 V.

Tap full scale short
  A 0.5 um DAC unit gave 101 mV at typical, because the narrow finger carries
  about 14% less than its share and the main pair's output resistance lowers
  the load. A 0.6 um unit gives 127 mV (``bench/summer_tap.sp``).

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
