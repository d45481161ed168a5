Design review
=============

The plan was read against the specification before any circuit was designed,
and concrete cases were worked through its own numbers. Each
finding below has a failing case, a severity, the fix taken into the plan, and
the run or test that covers it. Where that run is not built yet, it is said
so, and the item is listed in ``signoff/pending``.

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
       56 uA. gm2*R1 stays within 0.8 to 1.25.
     - The front-end design deck (``bench/frontend.sp``) at typical, slow,
       fast and ss at 1.14 V and 0 C, and the lane, which prints the TIA
       output common mode and gm2*R1 at each corner it runs.
   * - R3
     - Long fibre, tap at zero: inside the open eye the ones fraction is 64/127
       for about 37 codes, so a loop aimed at one half stops at an edge of the
       eye, with about 6 mV of margin on one side.
     - high
     - The offset loop finds the codes where the ones fraction falls through
       3/4 and through 1/4 and keeps their midpoint.
     - Logic-bench cases on the bit-level model. Not built yet.
   * - R4
     - The slicers sample later than the bench clock edge by the clkbuf delay
       and the StrongARM aperture, about 100 ps at slow, and the DFE eye falls
       to 42% at 100 ps late.
     - high
     - A block run of clkbuf and slicer measures the delay, and the bench phase
       is the eye centre less that delay. Both eye heights are read at the
       real sampling instant.
     - ``bench/slicer.sp`` prints ``sample_delay_ps`` (102, 139 and 78 ps at
       typical, slow and fast), and the lane reads the eye at the bench edge
       plus that delay. The phase sweep at slow is not built yet.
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
     - In the lane, rdac sits at the signal TIA's input. The tia bench of the
       sign-off configuration is not built yet.
   * - R7
     - The starting dlev is applied before the slicer trims, so the error
       slicer trims absorb it.
     - medium
     - dlev is held at zero through calibration and loaded on entering ADAPT.
     - A logic-bench case. Not built yet.
   * - R8
     - After a loss of light a self-synchronising PRBS7 checker predicts zeros
       from zeros and reads READY with no errors.
     - medium
     - The checker seeds once and then runs its own generator, and a word of
       zeros counts as errors.
     - A logic-bench case with the light removed. Not built yet.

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
       to 2.67 uA over the corners, so code 255 sinks 594 to 681 uA. The logic
       case that trains the short fibre at every corner is not built yet.
   * - S2
     - PRBS7 has plateaus of the ones fraction at 96/127 and 32/127, both just
       above the 3/4 and 1/4 targets, so both crossings land at a plateau's
       upper end and the midpoint moves by about 0.2 of a half swing.
     - high
     - Symmetric targets away from the plateaus, such as 13/16 and 3/16, with
       a logic case that has a large post-cursor.
     - Not built yet.
   * - S3
     - The deserialiser and the logic's first register both use the rising
       edge of ck200, and the logic's clock tree can delay its edge past the
       moment the word changes.
     - high
     - The logic captures words on the falling edge of ck200, and the flow
       times ck200 and ck100 as related clocks with deserialiser delays from
       transistor runs.
     - The lane reads each word on the falling edge of ck200. The logic and
       flow are not built yet.
   * - S4
     - At slow on the short fibre M2 nearly turns off on long runs of ones, so
       the TIA's gain depends on the bits before and a pulse response from a
       baseline of zeros can misstate the eye by more than 20%.
     - medium
     - A recorded transistor lane over the short fibre at 400 uA pp at slow,
       holding the model to 20%.
     - Not built yet.
   * - S5
     - Transient runs in ngspice have no device noise and .noise cannot
       linearise a StrongARM, so the model would take zero slicer noise.
     - high
     - A slicer noise figure at each corner from seeded transient noise and a
       fit of the decision probability, which the model must have.
     - Not built yet.
