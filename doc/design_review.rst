==========================
kemlin-tdc design review
==========================

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases through it by hand. A second reading of the plan and
the specification added cases S1 and S2. The table below keeps each fault
that held, its severity, the fix, and the test or run that covers it. Where
the part is not built yet, the row says so and the item stands in
``signoff/pending``.

1. Findings
===========

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A starved inverter fast enough for a 30 ps LSB is dominated by its
       unstarved delay, which grows 1.4 times at the slow corner, so the
       range ratio leaves 1.8 to 2.2.
     - high
     - Confirmed in simulation (design notes, section 1.1). The cell is the
       current-steering pair with PMOS current-source loads, at L = 0.26 um,
       and the range count ratio is 8/3.
     - ``dline`` bench at tt, ss_cold and ff_hot with IREF of 10, 20 and
       40 uA (design notes, section 1.3); rows lsb_fine and lsb_ratio.
   * - R2
     - A 500-conversion ramp of 600 PSP transistors takes 30 to 100 minutes,
       past the time of one run and of CI.
     - high
     - Ramp span cut to 840 ps (421 conversions), the ramp run as four
       segments side by side and joined, reltol kept at 1e-4.
     - CPU time per conversion at ss_cold (7.9 s) and the wall time of the
       whole sign-off run (49 minutes), with per-check times (design notes,
       section 4).
   * - R3
     - A count of ones between a falling-edge capture and a rising-edge
       output misses setup at the slow corner.
     - high
     - Capture on the falling edge, re-register on the rising edge with no
       logic between, then majority and first-zero decode over a whole
       cycle.
     - Encoder latency checked in Icarus (``make encoder-test``). The flow
       rows flow_setup_slack and flow_hold_slack are pending with the flow
       script.
   * - R4
     - With a 50 % START, an early STOP finds the previous falling edge in
       the line, and a count of ones reads up to code 10 instead of 0.
     - medium
     - Tap 0 qualifies the code, and the decode takes the first zero after
       bubble correction.
     - Icarus patterns with t0 = 0 and ones above (``make encoder-test``);
       own row early_stop: the whole converter in the coarse range with dt
       from -1.7 to -0.9 ns in 50 ps steps reads code 0 in all 17
       conversions, at tt and ss_cold.
   * - R5
     - The reference diode at 20 uA with several pF settles in tens of ns,
       so 13 to 110 conversions after a range change are wrong.
     - medium
     - vbp is set by a 180 uA diode with 0.7 pF; the ranges are measured as
       separate operating points.
     - Own row range_settle in the ``dline`` bench (steps both ways), at tt
       and ss_cold: 2 conversions.
   * - R6
     - A mismatch budget set in ps at 30 ps reaches 0.79 LSB at a 24 ps
       LSB.
     - medium
     - Allocation in LSB at the shortest-LSB corner, total 0.10 LSB, longer
       devices in the tree.
     - The model bench with sigmas printed in LSB (pending).
   * - R7
     - Leaves that share a tree driver are correlated, so a model of
       independent leaves underestimates code 7.
     - low
     - The model draws skew per driver at every level of the tree.
     - Model per-code sigma at codes 3, 7 and 11 against the transistor
       samples (pending).
   * - S1
     - A one-way ramp in 2 ps steps passes a converter whose latches fail to
       reset or whose capture takes the previous conversion, because each
       tap changes once and successive codes differ by one.
     - high
     - After the ramp, every ramp run converts 20 large jumps both ways
       (codes 0, 15, 2, 11 and 7 at tt, in a fixed order). Each jump is checked
       against the code that the same run's ramp edges give for its own dt,
       at the fixed latency, and the ramp figures are withheld if one
       differs.
     - Own rows jumps (every corner, 250 MS/s: no error) and jumps_500
       (stretch: 4 errors at ss_cold, design notes section 3.2), figure
       ``ramp.jump_errors``; ``tests/test_waveform.py`` plants a stale
       sequence.
   * - S2
     - The model's 3 sigma DNL can leave out systematic DNL: block benches
       with one mismatch sample give sigmas around a zero mean, so a
       systematic 0.45 LSB code plus 0.09 LSB of random sigma reads about
       0.27 LSB in the model where the truth is 0.72.
     - medium
     - The model bench will take per-tap delays and skews from mismatch-free
       block runs at each corner as its means, and its sigmas from the
       differences between the mismatch and nominal runs.
     - Model bench (pending, with this rule in its entry).
