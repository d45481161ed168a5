Design review
=============

The plan was read against the specification before any circuit was designed,
and concrete cases were worked through its own numbers. Each
finding below has a failing case, a severity, the fix taken into the plan, and
the run or test that covers it. Where that run is not built yet, it is said
so, and the item is listed in ``signoff/pending``.

A block run of the model or lane bench named below is a plain deck in
``bench/``, which the modules of ``bench/blocks/`` run at the bench's corner
and read. The slice decks are ``slice_pulse.sp`` (pulse and tapped pulse),
``slice_dc.sp``, ``slice_parked.sp`` (superposition pulses and level runs),
``slice_op.sp`` and ``slice_lane.sp``, and the slicer decks are
``slicer_threshold.sp``, ``slicer_sampling.sp``, ``slicer_timing.sp`` (tap
loop and kickback), ``slicer_summer.sp``, ``slicer_integration.sp``,
``slicer_frozen.sp`` and ``slicer_staircase.sp``. The README's table of block
decks gives what each one measures.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow corner, CTLE code 15: with 1 + gm*Rs/2 = 1.88, the zero at
       175 MHz and the output pole at 1.6 GHz, one stage gives 4.1 dB at
       800 MHz, so the pair gives 8.2 dB against the 10 dB row. The bench
       loaded the second stage with one summer.
     - high
     - Each stage is sized for 1 + gm*Rs/2 of at least 2.3 at slow, a zero at
       or below 175 MHz and an output pole at or above 1.6 GHz with both
       summers as its load.
     - The ctle bench (``bench/ctle.sp``) at slow, codes 15 and 0, with both
       summers on the second stage (rows ctle_peaking_top and
       ctle_peaking_bottom), and ``tests/test_ctle_deck.py``, which runs the
       same deck on two RC networks of known peaking.
   * - R2
     - rsil is 1.40 times typical at slow and 0.79 at fast. A fixed TIA sink
       moves the output common mode to 0.50 V at slow and gm2*R1 from 0.5 to
       2.2.
     - high
     - Each TIA sink tracks VSG/R, with VSG from a diode-connected copy of M2
       across an rsil copy of R1, so M1 carries VSG2/R1 at every corner. The
       fixed 40 uA share for M2 was dropped in the circuit, because the
       replica's 32 uA (or the matching rdac excess on the signal side)
       already flows through M1 and M2, and both together would put M2 near
       56 uA. The replica's 32 uA was later taken off the sink, so M2
       carries the difference between its copy's VSG and its own over R1,
       as in a constant-gm bias. gm2*R1
       stays within 0.8 to 1.25.
     - The front-end design deck (``bench/frontend.sp``) at typical, slow,
       fast and the four crossed corners (Design notes, Front end), and the
       lane, which prints the TIA output common mode and gm2*R1 at each
       corner it runs.
   * - R3
     - Long fibre, tap at zero: inside the open eye the ones fraction is 64/127
       for about 37 codes, so a loop aimed at one half stops at an edge of the
       eye, with about 6 mV of margin on one side.
     - high
     - The offset loop finds the codes where the ones fraction falls through
       13/16 and through 3/16 (see S2) and keeps their midpoint.
     - Logic-bench cases on the bit-level model (``tb/run_logic.py``): long
       and short fibre with a +-20 uA front-end offset, rdac within 2 codes
       of the eye centre.
   * - R4
     - The slicers sample later than the bench clock edge by the clkbuf delay
       and the StrongARM aperture, about 100 ps at slow, and the DFE eye falls
       to 42% at 100 ps late.
     - high
     - A block run of clkbuf and slicer measures the delay, and the bench phase
       is the eye centre less that delay. Both eye heights are read at the
       real sampling instant.
     - The model and lane benches measure the delay in the same run
       (``bench/slicer_sampling.sp``: 108.8, 148.0 and 84.2 ps at typical, slow
       and fast), set the bench phase from it, and read both eyes at the bench
       edge plus that delay. ``make phase-sweep`` sweeps the lane at slow by
       100 ps either way in 25 ps steps (extracted TIA): 0 errors at every
       phase, but the eye peaks at +50 ps (213.4 against 208.7 mV at the
       chosen phase), outside 25 ps, and in three later runs too (Design
       notes, Lane), so the item stays in ``signoff/pending``.
   * - R5
     - A photodiode current from 0 to 4/3 of pp gives 267 uA pp and a 133 uA
       mean for the 200 uA rows.
     - high
     - The current is pp*(1/3 + x) for a light level x from 0 to 1.
     - ``tests/test_photodiode.py``: long runs settle at 266.7 and 66.7 uA
       within 1%, and the PRBS7 mean is 166.7 uA within 1%.
   * - R6
     - rdac at 365 uA is the largest noise source and adds 40 to 110 fF at the
       input, so a tia bench without it judges a lighter, quieter TIA.
     - medium
     - The tia bench includes pad_esd, the photodiode and rdac at the short
       fibre's code, with the ctle_stage load.
     - The tia bench (``bench/tia.sp``) at every corner, on the extracted
       TIA, with rdac at the short fibre's code and a ctle_stage as the load
       (rows tia_gain and tia_noise at slow). It prints the input node's
       capacitance from the operating point.
   * - R7
     - The starting dlev is applied before the slicer trims, so the error
       slicer trims absorb it.
     - medium
     - dlev is held at zero through calibration and loaded on entering ADAPT.
     - Logic-bench case with a starting dlev of 40 codes and error-slicer
       offsets of +-10 mV: the trims end within one code of minus the offset
       and ADAPT starts at 40.
   * - R8
     - After a loss of light a self-synchronising PRBS7 checker predicts zeros
       from zeros and reads READY with no errors.
     - medium
     - The checker seeds once and then runs its own generator, and a word of
       zeros counts as errors.
     - Logic-bench cases with the light removed after ADAPT (ends in FAULT with
       errors) and after CAL_REPLICA and RECENTRE (end in FAULT on a
       time-out).

Second review
-------------

The cases below were found by reading the plan and the specification, with no
simulation. Each held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Short fibre at 400 uA pp: the ones carry 533 uA and the threshold must
       reach about 525 to 565 uA of photocurrent, but rdac at 2 uA a code
       reaches only 478 uA at code 255, so short-fibre training always ends
       flagged.
     - high
     - rdac's LSB is raised to 2.5 uA (637.5 uA full scale) and the replica
       keeps its 32 uA sink, so the threshold reaches 605 uA.
     - rdac in ``spice/rdac.sp``. ``bench/frontend.sp`` gives an LSB of 2.33
       to 2.67 uA over the corners, so code 255 sinks 594 to 681 uA. The
       logic bench trains the short fibre at 400 uA pp at every corner with
       rdac inside both crossings.
   * - S2
     - PRBS7 has plateaus of the ones fraction at 96/127 and 32/127, both just
       above the 3/4 and 1/4 targets, so both crossings land at a plateau's
       upper end and the midpoint moves by about 0.2 of a half swing.
     - high
     - Symmetric targets away from the plateaus, 13/16 and 3/16, with a logic
       case that has a large post-cursor.
     - Logic-bench case with the first post-cursor at 0.8 of the main at every
       corner: rdac ends within 0.5 codes of the eye centre after the DFE.
   * - S3
     - The deserialiser and the logic's first register both use the rising
       edge of ck200, and the logic's clock tree can delay its edge past the
       moment the word changes.
     - high
     - The logic captures words on the falling edge of ck200, and the flow
       times ck200 and ck100 as related clocks with deserialiser delays from
       transistor runs.
     - The lane reads each word on the falling edge of ck200, and word_align
       captures both words on it. ``flow/sumlux_logic.sdc`` times ck200 and
       ck100 as related clocks, with the divider's skew, ck200's high time
       and the deserialiser's output delay from ``bench/deser.sp`` at slow
       and fast, and the flow bench (rows flow_setup_slow to flow_hold_fast)
       holds the routed logic to them.
   * - S4
     - At slow on the short fibre M2 nearly turns off on long runs of ones, so
       the TIA's gain depends on the bits before and a pulse response from a
       baseline of zeros can misstate the eye by more than 20%.
     - medium
     - A recorded transistor lane over the short fibre at 400 uA pp at slow,
       holding the model to 20%.
     - ``make lane-short`` (extracted TIA): 0 errors in 140 bits, but the
       model's eye is 33.0% above the transistors' (1015.6 against
       763.7 mV), because the summer cannot swing the short fibre's main
       cursor. The item stays in ``signoff/pending`` for the gain plan.
   * - S5
     - Transient runs in ngspice have no device noise and .noise cannot
       linearise a StrongARM, so the model would take zero slicer noise.
     - high
     - A slicer noise figure at each corner from seeded transient noise and a
       fit of the decision probability, which the model must have.
     - The slicer noise decks (``bench/slicer_staircase.sp`` and the three
       that size its noise) in the model and lane benches at every corner
       (noise_mv of 1.02, 1.05 and 1.01 mV at typical, slow and fast), and
       ``tests/test_slicer_noise.py``. The model stops without the figure.

Third review
------------

The first lane was read as built (netlists, the lane's waveforms at typical
and the figures of a sign-off run on a clean clone), and the plan for the
logic, the model and the corners was read against the specification. Each
case below held for the design as it stood then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Slow corner: StrongARM and SR latch took 362 ps from clock to q
       against 270 ps in the tap-loop budget, so the other half's tap settled
       after the next sampling instant, and the lane at slow gave 25 errors in
       172 bits with the typical codes.
     - high
     - A common-mode loop holds the summer output at 0.75 vdd with a
       0.8 kohm load, and the StrongARM has a wider tail and regenerative
       pairs. The slicers and summers draw about 1.07 mA more at typical.
     - Rows tap_loop and tap_loop_cold of the tap_loop bench at tap codes 5
       and 44 (see L20a), and the lane at every corner gives 0 errors with
       the logic's codes.
   * - L2
     - In the lane at typical the differential summer output dipped by 32 mV
       (median, up to 48 mV) in the 30 ps before the sampling instant. The
       data and error slicers share each summer output, so the error slicer
       deciding near dlev saw a moved signal.
     - medium
     - Cross-coupled 2 fF neutralising capacitors on the input pair and
       the lower-impedance summer. The kick with a 5 mV input fell from 7.0 to
       0.8 mV at typical and lands about 100 ps before the decision. A
       decision near dlev still kicks by 7 to 16 mV inside the error slicer's
       aperture, and it is listed as open.
     - The slicer timing deck of the lane bench (``bench/slicer_timing.sp``)
       prints kick_small_mv, kick_dlev_mv and kick_lead_ps at every corner,
       and the lane reads its
       eye at the sampling instant.
   * - L3
     - A slicer with no offset, read by the offset loop as plain binary like
       rdac: the ones fraction is 1/2 at code 0, near 0 for codes 1 to 127
       and near 1 for 128 to 255, so the loop flags a rail and the commonest
       case ends in FAULT.
     - high
     - The loop works in offset binary for every DAC with rails at 0 and 255.
       The register block converts its code for a slicer as thr = code - 128
       and adds dlev with saturation for the error slicers.
     - Logic-bench cases with slicer offsets of 0, +1 and -1 LSB, which end
       trimmed and unflagged, and a case that runs the loop against the
       reference search of ``model/crossing.py``.
   * - L4
     - Short fibre at 400 uA pp with rdac at its lowest LSB (2.33 uA, 594 uA
       at code 255): a +32 uA front-end offset puts the 3/16 crossing past the
       rail, so the link ends in FAULT while the eye centre is well inside the
       range.
     - medium
     - A crossing beyond a rail is taken at the rail. A target is flagged when
       both crossings lie beyond a rail, and rdac with one crossing beyond a
       rail when d0's threshold DAC, with rdac held at that rail, finds the
       eye centre beyond d0's trim on the rail's side. An unflagged clipped
       midpoint lies within half the clipped distance of the centre.
     - Logic-bench cases on the short fibre with rdac's LSB at 2.33 uA and a
       +32 uA offset at every corner, one whose offset puts the 3/16
       crossing past the rail, and eye centres 4 codes inside codes 255 and
       0: all train unflagged. Offsets beyond the range end flagged (L4a).
   * - L4a
     - Eye centre a few codes past rdac's rail, one crossing inside: READY or
       PRBS errors, unflagged.
     - medium
     - L4's rail probe.
     - Logic-bench cases, centres at rdac 259 and -4 on both fibres: FAULT,
       RANGE, rdac flagged.
   * - L5
     - ss, 1.14 V, 0 C: the TIA output sat at 0.575 V in the dark and fell to
       0.49 V on a run of zeros of the long fibre, which left the first CTLE
       stage's signal-side tail with 44 mV. That is pattern memory that one
       tap cannot remove, and no locked corner looks there.
     - high
     - The TIA output is taken from a tap at three quarters of R1, while M2's
       gate stays on M1's drain, so the output sits a quarter of VSG2 higher.
       It reads 0.655 V on zeros with 0.160 V of tail. The transimpedance
       falls by 2.5 dB (59.2 dBOhm at slow).
     - Bench ``cold`` at slow with ``--at temp=0`` (rows tia_out_zeros_cold
       and ctle_tail_zeros_cold of the project's configuration), and
       ``make lane-cold`` (0 errors in 141 bits).
   * - L6
     - The specification designs the TIA with gm2*R1 = 1 and the input pole
       near twice the drain pole. As built, the two poles sit close together
       (1.46 GHz of bandwidth at typical, 1.04 GHz at slow, no peaking), and
       no run printed either pole.
     - medium
     - The tia bench prints both poles, their ratio, gm2*R1 and the bandwidth
       at every corner. The ratio stays near 1, because M1's output
       conductance at L = 0.13 um and 0.3 V of VDS cancels most of the
       active feedback, and five M1 variants at slow (wider, longer, twice
       the current) raised the ratio to 1.03 at most while each lost
       bandwidth. The design notes give the runs (Front end).
     - The tia bench at typical, slow and fast on the extracted TIA, and the
       variant runs of the same bench at slow in the design notes.
   * - L7
     - In 100 fixed-seed mismatch samples at typical, 47 had a negative rdac
       step, the worst -2.4 LSB at the MSB. A loop that crosses the MSB can
       step back, and the short fibre's crossings straddle code 128.
     - medium
     - The upper five bits of rdac switch 31 equal segments of eight units
       through a static decoder, so every carry trades eight units for seven.
       The input capacitance is unchanged.
     - The rdac bench (``bench/rdac.sp``), all 256 codes at three output
       levels in 20 fixed-seed samples at typical (row rdac_monotone of the
       project's configuration), which prints the worst step.
   * - make
     - ``make lane`` ran ``signoff sim`` behind a dash, so a lane that could
       not run still let the target pass and plot an old eye.
     - medium
     - The dash is removed, so a failed run stops the target.
     - ``make lane``.

Fourth review
-------------

The drawn TIA was read in the lane bench's own figures and in a sign-off run of
a clean clone, and the gain plan was read against the landed design. Each case
below held for the design before the gain plan. The figures under "Covered by"
come from the lane bench at typical, slow and fast with the extracted TIA
(``signoff sim signoff/sumlux.toml lane``, block runs on the schematic), unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L8
     - Long fibre at 200 uA pp: the main cursor at the slicer input was 433 mV
       at slow (250 typical, 151 fast) against an inner-eye budget of 60 mV,
       the summer swung from -447 to +547 mV, and superposed pulses overstated
       the eye by 24.5, 46.3 and 20.2%.
     - high
     - Each half has a data summer and an error summer of half the former
       size, with a lightly degenerated pair and a gain code of two shunts
       across the output (``spice/summer.sp``). The long fibre runs at code 2
       (gain 1.22 to 1.30 over the corners, against 1.94 before). Pulses
       taken at the TIA output showed that the TIA, not the summer, sets most
       of the gap (Design notes, Gain plan).
     - Rows model_agreement (9.60, 5.52 and 11.92% at typical, slow and
       fast, met, with the model's static curve), superposition_long,
       post_one_long and post_zero_long. The superposition row and the
       post-cursor behind a one are not met and are listed in
       ``signoff/pending``.
   * - L9
     - Short fibre at 400 uA pp at slow: the model's opening of 958.8 mV was
       more than the summer can swing, and dlev sat on its rail in the logic
       bench, so the LMS kept the starting tap.
     - high
     - The short fibre runs at gain code 0 (0.34 to 0.35). Its main cursor at
       slow is 180.2 mV and dlev trains to 52 codes at slow (18 at fast, 31
       at typical) in the logic bench.
     - Row superposition_short (not met, listed), the logic bench's short
       fibre cases at every corner, and ``make lane-short`` (0 errors in 140
       bits, model within 9.01%).
   * - L10
     - The main cursor moved 2.9 to 1 from slow to fast, so the slow corner
       had the widest eye and fast the narrowest (249.6 against 89.6 mV).
     - medium
     - The summer's gain is now a ratio of resistors and holds within 6% over
       the corners, and it falls slightly at slow. The TIA and CTLE still
       give 2.6 to 1 on the long fibre.
     - Rows opening_long_every_corner and opening_short_every_corner (at
       least 20 mV at every corner).
   * - L11
     - A decision near dlev kicked the shared summer output by 7.5, 10.3 and
       18.4 mV at slow, typical and fast (25.2 mV at ff with passives at
       wcs), before the data decision.
     - medium
     - The error slicer has a summer of its own, so its kick stays on that
       summer's output. The block run now tells the error slicer's part from
       the data slicer's own kick by a second run with the error threshold
       far away.
     - Row kickback at every corner, from the slicer timing deck of the lane
       bench (``bench/slicer_timing.sp``), and the crossed-corner runs in the
       design notes.
   * - L12
     - Compression judged from a DC sweep missed the tap and the edges, and a
       static curve after pulses from a run of zeros would count the zero
       side's compression twice.
     - medium
     - Superposition is judged on pulses: the full pulse against four
       quarter pulses on the same baseline, rising after zeros and falling
       after ones, at the model's cursor instants (``bench/slice_parked.sp``).
     - Rows superposition_long and superposition_short at every corner.
   * - L13
     - Halving the CTLE's gm would have cut the top-code peaking to about
       7 dB, and the TIA has 0.79 dB over tia_gain at slow.
     - high
     - The cut is made in the summers, after the CTLE, and the CTLE and TIA
       are unchanged. The ctle bench loads the second stage with the four
       summers at the long fibre's gain code 2.
     - Rows ctle_peaking_top, ctle_peaking_bottom, tia_gain and tia_noise.
   * - L14
     - The error threshold is trim plus dlev, saturating at 127 codes. With
       58.88 mV of offset, an error slicer trimmed toward dlev reached about
       95 codes while the long fibre trained dlev to 106 at slow, and nothing
       flagged it.
     - medium
     - The gain plan keeps both fibres' one levels inside the reach (Design
       notes, Gain plan), and STATUS bit 26 flags an error threshold that
       saturated from ADAPT on.
     - Logic-bench cases at slow with e0 and e1 at +60 and -60 mV (trains
       with the bit clear, dlev 79 against a reach of 90 codes) and with a
       starting dlev of 120 (the bit is set).

Fifth review
------------

The level plan was read against the landed design and the clean-clone
figures (L17 to L21), and L15 and L16 came from the lane's waveforms and from
runs of the lane bench and the logic bench at other amplitudes. Each case
below held for the design before the level plan. The figures under "Covered
by" come from the lane bench at typical, slow and fast with the extracted TIA
(``signoff sim signoff/sumlux.toml lane``, block runs on the schematic), in
that order, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L15
     - Long fibre at 200 uA pp: the TIA output ran from -72 to +139 mV at
       slow against its replica, because M2 took about 55 uA of swing on
       32 uA of bias and cut off on the ones. The slicer-input gap was 22.4,
       25.1 and 18.4% (long) and 50.3, 93.0 and 44.6% (short), and the tap
       left 28 to 29% of the main cursor behind a one.
     - high
     - M2 is driven from M1's drain through a source follower, degenerated
       in rsil and biased at about 200 uA. An input divider, the first CTLE
       stage's load code and the summer gain cut the level stage by stage,
       and the second CTLE stage's pair is kept saturated (Design notes,
       Level plan).
     - Rows superposition_long (3.07, 3.98 and 3.55%), superposition_short
       (2.92, 3.12 and 2.67%), post_one_long (1.02, 2.53 and 0.71%, lane) and
       post_one_short (0.52, 0.23 and 0.31%, pulses) in the clean-clone
       sign-off run, and the stage gaps printed beside them. The phase sweep
       (``make phase-sweep``, on the summer before its tap DAC's switches
       moved) gave 0 errors at all nine phases and peaked at the chosen phase
       (74.58 mV).
   * - L16
     - The long fibre at 100 uA pp at fast and 50 uA pp at slow stopped in
       the block runs at the tapped-pulse check, whose test tap was fixed
       while the pulse shrank, and the logic on the bit-level model ended in
       FAULT at CHECK at 50 uA pp.
     - medium
     - The tapped pulse runs at the model's own tap (at least 4 codes), and
       the bench runs from 50 to 400 uA pp (``--pp`` or ``SUMLUX_PP``).
     - ``make lane-small`` (long fibre at 50 uA pp at slow, divider off by
       the gain rule, two-branch divider): 0 errors in 140 bits, inner eye
       51.28 mV against 57.96 mV from the model, superposition gap 1.26%. The
       logic-bench
       case at slow with a quarter of the long fibre's light on its 200 uA
       pp codes trains to READY with no model errors.
   * - L17
     - The long fibre's main cursor at the slicer input was 270.4 mV at slow
       and 99.8 mV at fast. One gain code per fibre scales every corner
       alike, so at slow the second CTLE stage and the summers steered 54 to
       67% of their current.
     - high
     - The lane bench chooses the divider, load and summer gain codes at
       each corner by a written rule on parked level runs, with each stage's
       steering at most 0.3 and the one level inside dlev's reach, and the
       logic trains with the chosen codes.
     - The gain choice and each stage's steering printed at every corner.
       With the two-branch divider the long fibre takes divider code 1 with
       load 2, 0 and 3, and the short fibre codes 2, 3 and 2 with load 2, 1
       and 2 (typical, slow, fast, gain code 2 throughout), and no stage
       steers more than 0.279 (clean-clone sign-off run). The logic does not
       choose the gain from the measured level at bring-up
       (``signoff/pending``).
   * - L18
     - Short fibre at 400 uA pp: M2 needed 133 to 167 uA of bias, and M1's
       drain fell by 0.25 to 0.31 V on the zeros from about 0.30 V of VDS.
       No row looked at the short fibre's zeros at ss, 1.14 V, 0 C.
     - high
     - A switched common-gate divider in parallel with M1 takes about half of
       the input current, with its drain on its own R1/2
       (``spice/divider.sp``), and M2 carries about 200 uA.
     - Rows tia_out_zeros_cold_short (0.762 V) and ctle_tail_zeros_cold_short
       (0.243 V) of the cold deck at ss, 1.14 V, 0 C, extracted TIA, with the
       divider at code 2, and ``make lane-cold`` (0 errors in 141 bits,
       inner eye 70.08 mV, with the two-branch divider at code 1).
   * - L19
     - Shares of 3% for each of four stages added to 12 and 14% against the
       10% rows, and agreement errors ran at about 1.5 times the gap.
     - medium
     - 1.5% (long) and 2.5% (short) for the TIA and 1.5% added by each later
       stage, the gap also printed in % of the inner eye, and the static
       curve kept only until superposed pulses agree within 15%.
     - With the two-branch divider (clean-clone sign-off run): long fibre
       0.41 to 0.61% at the TIA and up to 2.03% added by the first CTLE
       stage at slow and 2.12% by the second at fast (``signoff/pending``),
       short fibre 0.76 to 1.01% at the TIA and at most 1.32% added by a
       later stage. Superposed pulses agree with the lane within 7.65 to
       11.67%, so row model_agreement and the bit-level model both superpose
       pulses, and the curved figure is printed beside it.
   * - L20
     - The tap loop at ss, 1.14 V, 0 C read 587 of 610 ps with the summer
       settling at about 67 ps, and the tap_loop bench held gain code 2
       whatever the modes used.
     - medium
     - The summer's time constant is held to 77 ps at ss, 1.14 V, 0 C, and
       the bench runs at gain code 2, the highest-resistance code that any
       mode uses.
     - Rows tap_loop_cold (598.5 ps) and summer_tau_cold (27.3 ps, from
       t90 - t50 over ln 5 of the summer's step) of the tap_loop bench at
       ss, 1.14 V, 0 C, worst of tap codes 5 and 44.
   * - L20a
     - The tap-loop rows held code 44 only. At slow, codes 9 to 7 took 630
       to 823 ps.
     - high
     - The DAC's switches moved to the tap-pair side of its cells.
     - Rows tap_loop, tap_loop_cold and summer_tau_cold at codes 5 and 44.
   * - L21
     - The summer's common-mode loop held about 254 uA at slow, and a trained
       tap of 22 to 41 codes took 13 to 24% of it from the main pair, while
       the pulse runs had the tap at zero.
     - medium
     - The superposition pulses run with the clocks parked, the decision
       latches held by ``.ic`` and the tap at the model's code.
     - The lane bench's superposition pulses (tap 13, 9 and 9 on the long
       fibre).

Sixth review
------------

The two-branch input divider, its register fields and the gain rule that
steps it were read against the specification and the level plan by a
reviewer who had no part in the change. The cases were worked by hand and
with small schematic decks (operating points, .ac and .noise at slow and at
ss, 1.14 V, 0 C, about 250 CPU seconds in all). The extracted TIA, the
layout and the lane, model and logic benches were not run for this review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Rows tia_gain and tia_noise are judged with both branches off, the
       highest transimpedance. The long fibre uses code 1 and the short
       fibre codes 2 and 3, where every source after M1 is referred to the
       input through M1's share. At slow the input-referred noise to 1.6 GHz
       is 0.63, 0.90, 1.69 and 1.93 uA rms at codes 0 to 3, and the
       transimpedance steps are -3.36, -9.22 and -10.53 dB.
     - medium
     - None in the circuit, since the division is what keeps the short
       fibre's stages linear and that fibre carries twice the light. The
       noise at each code is printed, and the model takes its front-end noise
       from the dc runs at the chosen code, so the eye figures carry it. The
       rows keep their limits at code 0.
     - The tia bench prints ``noise_ua_divide1`` to ``3`` beside the
       transimpedance steps (0.896, 1.689 and 1.934 uA at slow,
       ``signoff sim signoff/sumlux.toml tia --corner slow``, extracted TIA
       with the divider on the schematic, 28 CPU seconds).
   * - D2
     - At ss, 1.14 V, 0 C in the dark, M1 carries 13.68 sink units against
       the 13 that the branch sinks assume (12.8 to 13.2 at the other
       corners), so branch A carries 7.3 uA and branch B 14.7 uA more than
       their sinks, and the TIA output moves by 5.4, 11.0 and 11.8 mV at
       codes 1 to 3. An excess of 15 uA stopped a lane run at slow before
       the sinks were raised to 52 units.
     - low
     - The offset loop trims it out with rdac once the mode is applied,
       which comes before the replica calibration. Sinks that track M2 were
       not simulated.
     - ``make lane-cold`` with the two-branch divider: 0 errors in 141 bits,
       inner eye 70.08 mV against 77.94 mV from the model, rdac 84.
   * - D3
     - With both branches off, the divider adds 170 fF at the TIA input (516
       against 686 fF at slow, short fibre's mean), which takes the input
       pole from 1.45 to 1.09 GHz, the pole ratio from 1.21 to 0.91 and the
       bandwidth from 1.13 to 0.96 GHz.
     - low
     - None. Code 0 serves only the weakest light, where the gain rule turns
       the divider off.
     - The tia bench's pole figures on the extracted TIA (README table), and
       ``make lane-small`` with the two-branch divider: 0 errors in 140 bits,
       inner eye 51.28 mV.

The review found these to hold: a code step from 0 to 2 at slow settles at
the TIA output within 0.4 mV in 20 us, well inside the slicer calibrations
that the logic runs before the replica calibration; M1 keeps 0.113 V over
VDSAT at code 2 on the short fibre's zeros at slow; the branches and sinks
that are off draw 13 nA or less; codes 1 to 3 show no peaking; the MODE and
CODES fields neither overlap nor disagree with the benches' pin order; and
the gain rule ends, with at most 17 level runs on the long fibre and 9 on
the short from the lane's starting modes.
