==========================
kemlin-tdc design review
==========================

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases through it by hand. A second reading of the plan and
the specification added cases S1 and S2. The first cut was then read as a
design review together with the plan for the drawn core, the model and the
flow, which added cases R8 to R12 and F1 to F5. The table below keeps each fault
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
     - Encoder latency checked in Icarus (``make encoder-test``) and in the
       ``encoder`` bench. The ``flow`` bench runs the stock OpenROAD flow at
       250 MHz and OpenSTA at slow and fast with a 5 % derate (rows
       flow_setup_slack and flow_hold_slack) and prints the 500 MHz setup
       slack (own stretch row flow_setup_500).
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
     - Own rows mismatch_cell, mismatch_skew and mismatch_aperture, each
       share in LSB of the same run at tt, ss_cold and ff_hot with three
       samples (benches ``mm_line``, ``mm_tree``, ``mm_sampler``). The skew
       holds its share; the cell misses at ss_cold and the aperture at every
       corner, both listed (design notes, section 7). The model bench puts
       the sigmas together, and its row dnl_3sigma_model is met at every
       corner once the sampler's latch devices were enlarged (design notes,
       section 7.5).
   * - R7
     - Leaves that share a tree driver are correlated, so a model of
       independent leaves underestimates code 7.
     - low
     - The model draws skew per driver at every level of the tree.
     - The model bench takes the sigma of each tree level from the added
       delay of every branch, group and leaf driver in the tree deck, draws
       one shift per driver in each trial, and prints the model's sigma at
       codes 3, 7 and 11 beside the change of those code widths in each
       transistor sample (design notes, section 8.2).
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
     - The model bench takes per-tap delays, leaf arrivals and aperture
       times from mismatch-free block runs at each corner as its means, and
       its sigmas from the differences between the mismatch and nominal
       runs.
     - Model bench: the model's parameter file holds the nominal times of
       the corner, and the Monte Carlo prints each code's mean DNL beside
       its sigma (design notes, section 8.2).
   * - R8
     - At 500 MS/s and ss_cold a STOP beyond full scale reaches the
       samplers about 0.5 ns late, and the latches settle after the capture
       edge at T/2, so the code is the previous conversion's.
     - medium (stretch)
     - None yet. A shorter STOP path, a faster decision or capture on a
       delayed STOP comes after the specification is built.
     - Own stretch row jumps_500 at every corner (4 errors at ss_cold,
       design notes section 3.2); listed in ``signoff/pending``.
   * - R9
     - Reltol 1e-4 was kept on a 2 ps ramp that cannot tell a 0.1 ps error
       from a 2 ps one, and CI was estimated at 95 to 100 minutes.
     - high
     - Options chosen on tap crossing times. Reltol 3e-4 and 1e-3 move
       crossings by 1.1 to 6.0 ps, so 1e-4 stays. The same runs show that
       the 20 ps largest step of the ramp leaves crossings up to 16 ps late
       against a converged run, because the transistor charges lie below
       the default charge tolerance. The accurate settings cost 2.4 to 2.7
       times the CPU and are not affordable in the ramp.
     - Table of settings against timing error and CPU in the design notes
       (section 2.5); per-check times of the whole ``.ci/run`` in section 4.
   * - R10
     - The two input buffers drive different loads, so a model that takes
       one buffer delay for both is off by up to the whole model_edges
       limit.
     - medium
     - The model's block benches give the START and STOP insertion delays
       with their real loads.
     - The agree bench takes S from the line deck (START buffer into the
       line) and P from the tree deck (STOP buffer into the tree and its
       dummy), and prints each edge error and the offset error on its own
       (design notes, section 8.3).
   * - R11
     - On a fresh machine ``make test`` fails for want of pytest and scipy,
       and the README's run command runs every ramp variant.
     - low
     - ``make setup`` installs what the tests and benches import; ``make
       test`` and ``make ramp-tt`` call it. ``make ramp-tt`` runs the
       fine-range 250 MS/s ramp at tt alone and prints its figures.
     - Both README commands run in a clean clone with an empty HOME.
   * - R12
     - The longest LSB is at slow and hot, not at ss_cold, and the fixed
       ramp span ends short of 2 LSB past edge 15 there.
     - high
     - Confirmed on the extracted line: 47.8 ps at ss, 1.08 V, 105 C and
       45.4 ps at ss, 1.32 V, 105 C, against 45 ps. The fine range runs out
       of headroom there (vbp at 0.12 V, the bias mirror in triode). Not
       mended yet. The ramp span is set from the extracted edges.
     - Own rows lsb_fine_slow_hot (unmet, listed in ``signoff/pending``
       with three recorded attempts, design notes section 6.4) and
       lsb_ratio_slow_hot (met, 1.86 and 1.97) on ``dline``; crossings
       tables in the design notes, section 6.
   * - F1
     - Once the core is drawn, a circuit fault that patches only its
       schematic never reaches the extracted netlist that the rows
       simulate.
     - high
     - The range-pin fault patches ``cells/tdc_bias.spice`` and the layout
       script alike, and its build redraws the core.
     - Fault range_pin_inverted, caught by spec:lsb_ratio in
       ``signoff run signoff/tdc.toml``.
   * - F2
     - With the tap-route estimate only in ``tdc_analog``, the ``dline``
       bench and the model see a lighter line than the converter.
     - high
     - One load block, ``tdc_taproute``, instantiated by ``tdc_analog``, the
       ``dline`` bench and the mismatch benches.
     - ``cells/tdc_taproute.spice``; the ``dline`` LSB against the ramp LSB
       in the design notes (section 4).
   * - F3
     - More LSB from the drawn wiring moves edge 15 past the fixed ramp
       span, so the ramp gives no figures.
     - high
     - Span set from the extracted edges at tt, ss_cold and ff_hot with
       2 LSB to spare at each end.
     - Ramp rows give figures at every corner on the extracted line
       (design notes, section 4).
   * - F4
     - Paired tp and tn wiring couples twice, and the wiring budget per tap
       side is a few fF.
     - medium
     - tp and tn leave 2.3 um apart on Metal2 and jump on Metal3 tracks 1 um
       apart. The extracted wiring is 2.76 fF (tp) and 2.17 fF (tn) a tap,
       coupling counted twice, equal on every tap within 0.03 fF.
     - Bench ``tapcap`` (own row tap_wiring_spread) in
       ``signoff/tdc_delayline.toml``; lsb_fine on the extraction.
   * - F5
     - No single size slip in one delay cell fails the model's 3 sigma DNL.
     - medium
     - The slipped-driver fault goes in the STOP tree, which stays
       schematic.
     - Fault ``tests/faults/driver_slip.patch`` (group 1 NMOS at 2 um) on
       spec:dnl_3sigma_model at every corner; 2.04 and 2.08 LSB at tt in a
       scratch run (design notes, section 8.2).
