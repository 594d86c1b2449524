==========================
kemlin-tdc design review
==========================

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases through it by hand. A second reading of the plan and
the specification added cases S1 and S2. The first cut was then read as a
design review together with the plan for the drawn core, the model and the
flow, which added cases R8 to R12 and F1 to F5. The converter as signed off,
with its drawn line, model, encoder flow and datasheet, was read again in the
same way, which added R13 to R25, and the plan for the next step (the core
redrawn with its samplers under the taps, and the cell and bias redesigned
for headroom) was reviewed by a fresh reader, which added F6 to F10. The
table below keeps each fault that held, its severity, the fix, and the test
or run that covers it. Where the part is not built yet, the row says so and
the item stands in ``signoff/pending``.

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
       samples (benches ``mm_line``, ``mm_tree``, ``mm_sampler``). On the
       redesigned core the cell and skew shares are met at every corner and
       the aperture share is missed at every corner (listed). The model
       bench puts the sigmas together; its row dnl_3sigma_model is met at
       every corner with the two-stage sampler, 0.27 / 0.48 / 0.29 LSB at
       tt / ss_cold / ff_hot in run ci-7aeb866, against 1.41 LSB at ss_cold
       with the StrongARM in run ci-f6180d2 (design notes, section 10.6).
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
       45.4 ps at ss, 1.32 V, 105 C, against 45 ps. Mended by the redesigned
       cell and bias, the samplers drawn under the taps and a 240 uA bias
       (design notes, sections 10.3, 10.4 and 10.8). The ramp span of each
       corner is set from the extracted edges (section 10.5).
     - Own rows lsb_fine_slow_hot and lsb_ratio_slow_hot on ``dline``, and
       lsb_fine of ``signoff/tdc_core.toml`` at ss_hot: 42.0 ps and a ratio
       of 1.98 at ss, 1.08 V, 105 C on the extracted core (run
       ci-f0c7273).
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
     - The route from tap to sampler is drawn in the core, ``tdc_core``, and
       extracted with it, and the estimate is deleted (R14). ``tdc_analog``,
       the ``dline`` deck and the model's block decks all instantiate the
       same core, so no bench sees a lighter line than the converter.
     - The ``dline`` LSB against the ramp LSB at each corner, both on the
       extracted core, in the design notes (section 4).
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
     - Each sampler is drawn directly under its tap, so the tap wiring is a
       vertical Metal4 run of the same length on every tap. tp and tn
       run at least 1 um apart, and no tap crosses its partner. The budget
       is set against the LSB at ss_cold and at ss, 1.08 V, 105 C (R14).
     - Bench ``tapcap`` on the extracted core (own rows tap_wiring and
       tap_wiring_spread) in ``signoff/tdc_core.toml``; lsb_fine on the
       extraction at four corners.
   * - F5
     - No single size slip in one delay cell fails the model's 3 sigma DNL.
     - medium
     - The slipped-driver fault goes in the STOP tree, which stays
       schematic.
     - Fault ``tests/faults/driver_slip.patch`` (group 1 NMOS at 2 um), now
       aimed at spec:dnl_nominal_model (F9).
   * - R13
     - On the extracted line the taps cross 0.17 to 0.19 V below the supply
       at the slow conditions, with vbp at 0.12 V, so the bias mirror, the
       loads and the tail are in triode there. The slope at the crossing
       falls from 16.4 mV/ps at tt to 5.7 mV/ps at ss, 1.08 V, 105 C, which
       gives the slow-hot LSB miss, the spread of the ratio and the mismatch
       misses at ss_cold.
     - high
     - The cell and bias are redesigned for headroom. At every corner and at
       ss, 1.08 V, 105 C the crossing common mode must lie between 0.35 and
       0.65 of the supply, the differential slope at the crossing must be at
       least 12 mV/ps, every current source and the bias mirror must be in
       saturation at the crossing, and the fixed part of the fine delay must
       be at most 25 % of the fine LSB. The redesigned cell (tail of four
       load currents, 2 um pair, 3 um loads and diode units, 13/3 units)
       meets the slope everywhere, 13.1 mV/ps at worst, but not the crossing
       (0.56 to 0.82 of the supply) nor the fixed part (0.54 to 0.57), and
       vbp is 0.23 V at ss, 1.08 V, 105 C. Twelve attempts and the ledger
       are in the design notes, section 10; the unmet rows are listed.
     - Own rows on the crossing common mode and the slope of every tap in
       the ``dline`` bench, at every corner and at slow-hot. ``dline`` also
       prints the fixed part from its fit of the delay against 1/IREF at 18,
       20 and 22 uA.
   * - R14
     - The 2 fF route estimate and 2.2 to 2.8 fF of drawn tap wiring, at
       about 4 ps a femtofarad, are about 17 ps of the 42.5 ps fine LSB at
       ss_cold, some 40 % of the tap load.
     - high
     - The samplers are drawn under their taps in one core, ``tdc_core``,
       and the route estimate ``tdc_taproute`` is deleted. Tap wiring is held
       to 1.0 fF a side, with the coupling to the partner counted twice, as
       an own row. The extraction gives 4.8 fF: most of it lies in the
       contact strips of the 3 um loads beside their supply strips and in
       the crossings that every tap makes, so the row is listed and the
       slow-hot LSB is held by the bias current instead (design notes,
       section 10.4).
     - Bench ``tapcap`` on the extracted core (own rows tap_wiring and
       tap_wiring_spread); lsb_fine of ``signoff/tdc_core.toml`` at tt,
       ss_cold, ff_hot and ss_hot.
   * - R15
     - The fine LSB is 40.6 ps at tt and the coarse 82 ps, against the
       specification's nominal of about 30 and 60 ps, and a loop's in-band
       quantisation noise grows as the square of the LSB (2.6 dB). The
       datasheet called the centre about 40 ps without saying that it
       departs from the nominal.
     - medium
     - The design centre at tt is 26 to 34 ps fine and 52 to 68 ps coarse,
       with the fine LSB at most 42 ps at ss, 1.08 V, 105 C. It is an aim
       and not a locked row, and it gives way to every locked row and to the
       model's DNL (F8). The datasheet gives the specification's nominal
       beside the measured LSB. With the tap runs taken from the lower end
       of the load drain strips and the bias at 240 uA, which the power
       limit sets, the fine LSB is 35.0 ps and the coarse 70.5 ps at tt,
       1.0 and 2.5 ps above the centre, and the fine LSB 42.0 ps at ss,
       1.08 V, 105 C (design notes, sections 10.4 and 10.8).
     - ``dline`` at tt and ss_hot (run ci-f0c7273); the datasheet's LSB
       table.
   * - R16
     - The drawn line's locked rows held lsb_fine at tt, ss_cold and ff_hot
       only, so its configuration gave SIGNOFF PASS while the fine LSB was
       47.8 ps against 45 ps at ss, 1.08 V, 105 C, inside the
       specification's ranges.
     - high
     - The core's locked limits add a fourth corner, ss_hot (ss, 1.08 V,
       105 C, wcs passives), and replace those of the drawn line.
     - lsb_fine of ``signoff/tdc_core.toml`` at tt, ss_cold, ff_hot and
       ss_hot.
   * - R17
     - The whole sign-off run took 106.5 of its 120 minutes, much of it in
       the slipped-driver fault, which reran the model bench at nine
       corner-samples. Any added extraction or bench would push it past the
       limit.
     - high
     - The slipped driver is aimed at a row of one model run (F9), the
       shorter LSB cuts the ramp conversions, and fewer warm-up conversions
       are run. The target is 80 minutes with no row or corner dropped.
     - Per-check times of the first whole run on ``tdc_core`` in the design
       notes (section 4).
   * - R18
     - The LSB sets the phase-detector gain of the PLL and follows the
       reference current, but the datasheet gave no LSB against iref, so a
       user could not budget the gain for a reference tolerance of a few
       percent.
     - medium
     - The datasheet gives the fine and coarse LSB and the ratio at iref of
       18, 20 and 22 uA at tt.
     - The datasheet's table of LSB against iref, from the ``dline`` runs
       named beside it.
   * - R19
     - The plan claimed that 10 mV of sampler offset moves the decision by
       well under 1 ps. At the measured slopes it is 0.6 ps at tt and 1.4 to
       1.8 ps at the slow conditions, and the input-referred sampler offset
       is near 33 mV.
     - low
     - Claim corrected. The sampler is resized against the redesigned
       slope, for about 10 mV input-referred, which the aperture share needs
       at 12 mV/ps and a 33 ps LSB.
     - Own row mismatch_aperture at every corner, missed: 0.050, 0.085 and
       0.035 LSB in run ci-7aeb866 with the two-stage sampler (0.041, 0.309
       and 0.035 LSB with the StrongARM in run ci-f6180d2). The sampler deck
       prints the input-referred offset in mV in its log (26 to 53 mV at
       every corner); the model bench does not print it as a figure yet.
   * - R20
     - A loop bench with no timescale of its own, compiled in the documented
       order, took the encoder's 1ps/1ps, so a DCO's half-periods rounded to
       1 ps and the loop never locked. The datasheet gave no timescale.
     - medium
     - The model, the encoder and its co-simulation wrapper share 1ps/1fs,
       and the datasheet gives the timescale and the compile order
       (section 3.5).
     - The encoder bench and reset test are compiled in the documented
       order. A bench without a timescale, compiled after the model and the
       encoder, takes 1ps/1fs (design notes, section 9.3).
   * - R21
     - The latency was given as 2.5 periods, with the code valid at the next
       rising edge. A loop filter clocked by clk takes conversion n on rising
       edge n + 3, so a loop designed on 2.5 periods has the wrong delay in
       its phase margin.
     - medium
     - The datasheet gives the latency as a register clocked by clk sees it,
       three periods.
     - The encoder bench's latency check: a register on clk (``loop_code``)
       read after rising edge n + 3 must hold the expected code. Scratch
       copies that read on edge n + 2 or n + 4 gave 254 and 250 failures
       (``bash benches/encoder.sh``, model and RTL in Icarus, design notes
       section 9.3).
   * - R22
     - The model's default parameter file was not in the repository, so a
       run without the plusarg stopped at time 0. The plusarg replaced
       PARAMS of every instance, so two instances could not take two
       corners.
     - low
     - PARAMS defaults to ``model/params/tt.params``, and an instance given
       its own PARAMS keeps it against ``+tdc_params``.
     - The encoder bench runs the reset test on the model without the
       plusarg, and holds a second model instance on the ss_cold file that
       the plusarg must leave alone.
   * - R23
     - t0 differs by range (about -202 ps fine and -162 ps coarse at tt in
       the model), while the datasheet called it a constant and gave neither
       the coarse t0 nor the instant at which rng is read. A loop that
       switches from coarse to fine sees its lock point move by 330 to
       460 ps.
     - low
     - The datasheet gives t0 per range and corner, the coarse code nearest
       the fine lock point, and the instant at which rng is read (each rising
       STOP edge, held for that conversion).
     - The datasheet's table of t0 per range, from the runs named beside it;
       datasheet section 3.3.
   * - R24
     - A STOP after the capture window (about 1.5 ns after START at tt and
       1.4 ns at ss_cold) reads the previous conversion's code, which was
       not documented, so code 0 means both early and very late.
     - low
     - The datasheet states the stale code and gives the end of the window
       at each corner. A late flag is later work.
     - The datasheet's table of the capture window per corner; datasheet
       section 3.2.
   * - R25
     - ``make ramp-tt`` exited with an error on a good design and printed
       rows under conditions it had not run (function_500 and jumps_500 met
       at 250 MS/s, early_stop missed with 342 nonzero codes), because its
       overrides collapsed every ramp variant onto one run.
     - medium
     - ``make ramp-tt`` runs a configuration of its own,
       ``benches/ramp_tt.toml``, which holds one fine-range ramp at 250 MS/s
       at tt and the rows of that run alone, and exits with 0 when they are
       met.
     - ``make ramp-tt`` on a fresh clone.
   * - F6
     - With every source in saturation, the range ratio is about
       f + (1 - f) times the count ratio, where f is the fixed part of the
       fine delay. The count ratio 8/3 then gives 2.25 to 2.50 for f of 25
       to 10 %, out of range, and ss_cold already shows it (f = 26 %, ratio
       2.145).
     - high
     - The count ratio is chosen from the measured fixed part. The fixed
       part of the redesigned cell stays at 0.54 to 0.57 of the fine LSB,
       because its falling edge is set by the pair as much as by the bias,
       so the count ratio is 13/3, not about 2.2, and the ratio is 1.99 to
       2.02 at the four corners of the core. The range-pin fault is redone
       on the 13 units.
     - The fixed part from the ``dline`` fit at 18, 20 and 22 uA in both
       ranges, printed beside lsb_ratio at every corner and at slow-hot;
       fault range_pin_inverted on spec:lsb_ratio.
   * - F7
     - The model's edge error is a time. The worst edge, 0.195 LSB at
       40.6 ps, is 7.9 ps with an offset of -5.9 ps, which becomes 0.26 LSB
       at 30 ps against the limit of 0.25, and a larger sampler pair on
       lighter taps makes it worse.
     - high
     - The edge error is budgeted at 6 ps at tt. The block decks that set
       the model load the line, tree and samplers as the converter does, or
       the difference becomes a model parameter.
     - ``agree`` at tt on the new core (row model_edges), printing the worst
       edge error and the offset error in ps and in LSB: 6.5 ps (0.179 LSB)
       and -3.2 ps in run ci-f6180d2, 3.1 ps (0.088 LSB) and -0.9 ps in run
       ci-7aeb866 with the two-stage sampler, with the delay of the fired samplers
       on their taps in the model's aperture (design notes, section 10.7).
       The model's offset at tt lies 4 ps from that of the 2 ps ramp at its
       20 ps largest step.
   * - F8
     - Drawing the samplers under the taps saves 13 to 15 ps of LSB at
       ss_cold, but the 30 ps centre, a wider cell pair for headroom, wider
       loads and a larger sampler pair for the aperture share need about
       36 ps. Closing the gap with current takes about twice the line
       current, about 8 mW at tt.
     - high
     - A per-side ledger of tap capacitance against the LSB at ss_cold and
       slow-hot, with the centre as the variable, sets the sizes before the
       core is drawn. The order of precedence is every locked row at every
       corner, then the model's DNL at 3 sigma, the centre and the own
       mismatch shares. A share out of reach at the chosen centre stays
       listed with the ledger as its analysis. The ledger (design notes,
       section 10.1) counted 1.0 fF of wiring; the drawn core has 4.3 fF
       after eight layout attempts (section 10.4), so the sampler pair stays
       at its former size and the bias gives 240 uA, the most that the
       power limit leaves with the encoder counted (section 10.8). The fine
       LSB is 35.0 ps and the coarse 70.5 ps at tt (run ci-f0c7273), 1.0 and
       2.5 ps above the centre, at 7.90 mW against the 6 mW aim and the
       locked 8 mW.
     - The ledger in the design notes; ``dline`` slope and LSB, the
       sampler's offset and input capacitance at ss_cold and slow-hot,
       ``tapcap``, and the ramp's power at tt.
   * - F9
     - With the slipped driver aimed at a tree bench, no circuit fault would
       move a figure of the model, and aiming it back at dnl_3sigma_model
       costs nine model runs.
     - medium
     - Own row dnl_nominal_model at tt, the worst \|DNL\| of the model set
       from nominal block runs (one model run, at most 0.2 LSB), with the
       slipped driver aimed at it.
     - Fault ``tests/faults/driver_slip.patch`` on spec:dnl_nominal_model.
       With the core simulated from its schematic, the model gave 0.024 LSB
       clean and 2.458 LSB with the slip, in one run of about 1.5 minutes
       (``signoff sim signoff/tdc.toml model --corner tt --schematic
       --samples 0``, design notes section 8.4).
   * - F10
     - The 80-minute plan overcounted the fault's saving, counted a split of
       the sampler deck that saves nothing once the fault is re-aimed, and
       took the CPU per conversion as unchanged, while the drawn samplers
       move 288 devices into the extraction and add 36. At 25 % more CPU a
       conversion the plan gives about 83 minutes.
     - medium
     - The CPU per conversion is measured on the extracted core by a short
       ramp (41 conversions) at ss_cold before the whole run, and the time
       plan is redone from it with 10 % margin, with more ramp segments if
       the longest runs do not finish together.
     - CPU per conversion at tt and ss_cold (12.7 and 11.8 s, short ramps
       on the extracted core) and per-check times of the whole runs
       ci-52cf343, ci-f6180d2 and ci-7aeb866, in the design notes (sections 4.3, 4.4
       and 10.4).
   * - R26
     - A STOP high for 94 % of the period leaves too short a precharge:
       14 of 16 codes wrong at ss_cold.
     - medium
     - Pin tables give STOP's 50 % duty, as START's.
     - Datasheet and README pin tables.
   * - R27
     - Power counted the analog top only; the routed encoder adds 0.51 mW,
       8.25 mW at tt.
     - high
     - Ramp bench adds the routed encoder; bias back to 240 uA.
     - Own row encoder_power; 7.90 mW at tt (run ci-f0c7273).
