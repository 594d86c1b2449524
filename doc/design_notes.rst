==============================
kemlin-tdc design notes
==============================

These notes keep each design failure met while building the converter, with
its cause and fix, and the runs that set the main choices. Every figure is
from the schematic (transistor netlists with estimated wire loads) unless it
says otherwise. Scratch runs are named by what they ran; bench runs by the
command, for example ``signoff sim signoff/tdc.toml dline --corner tt``.

1. Delay cell choice
====================

1.1 Starved pseudo-differential inverter (rejected)
---------------------------------------------------

The first cell was a pair of current-starved inverters (starve device of
W = 2/4 um, L = 0.26 um; switches of 1/2 um at 0.13 um) with weak
cross-coupled keepers, in a 17-cell line with 4 fF per tap. A scratch
transient at tt, with the starve current set by an ideal diode reference,
gave the following stage delays.

=====================  ==============
Starve current         Stage delay
=====================  ==============
100 uA                 146 ps
200 uA                 105 ps
400 uA                 89 ps
fully on (no starve)   78 ps
fully on, no keepers   65 ps
=====================  ==============

Cause: the unstarved delay of the stacked inverter with its real load is
65 to 78 ps at tt, more than twice the 30 ps LSB, and with slow input edges
both starved paths conduct at once and fight. A fit of delay = a + b/I gives
a = 73 ps. The review's condition that the starved part be at least 70 % of
the fine LSB cannot be met, so the range ratio could never reach 2.

Fix: the current-steering differential cell of the architecture's fallback.

1.2 Current-steering cell, first sizing
---------------------------------------

The cell is an NMOS pair (1 um, 0.13 um) on a tail from vbn, with PMOS
current-source loads from vbp. Each edge slews at the steered current over
the tap capacitance, so the delay follows the bias current. The first
sizing used 0.13 um current sources and a count ratio of 5/2 in the bias.
The ``dline`` bench (scratch copy, stand-in samplers) gave:

=========  ==========  ============  =======
Corner     Fine LSB    Coarse LSB    Ratio
=========  ==========  ============  =======
tt         31.2 ps     56.4 ps       1.81
ss_cold    30.9 ps     67.4 ps       2.18
ff_hot     27.3 ps     45.0 ps       1.65
=========  ==========  ============  =======

Cause: the 0.13 um loads and tails have a high output conductance. The
operating points of the bias diode and the cell loads differ in drain
voltage, so the cell current ratio was 1.79 to 1.89 for a unit ratio of 2.5
(scratch ``.op`` of bias and one cell), and the difference moved with the
corner.

Fix: loads, tails and bias units at L = 0.26 um, and a count ratio of 8/3
(three fine units, eight coarse). The ratio is above 2 because the delay
falls slower than 1/I at high current (section 1.3).

1.3 Three-corner result and reference sweep (R1)
------------------------------------------------

The chosen cell was run in the ``dline`` bench (delay line with bias, driven
by ``tdc_inbuf``, loaded by 16 samplers in precharge), fine and coarse as
separate operating points, at IREF of 10, 20 and 40 uA. The 20 uA column is
the bench's own setting and was confirmed by
``signoff sim signoff/tdc.toml dline --corner tt``.

=========  =======  ============  ============  ===========  =========
Corner     IREF     Fine LSB      Coarse LSB    Ratio        Fine INL
=========  =======  ============  ============  ===========  =========
tt         10 uA    54.4 ps       114.2 ps      2.10
tt         20 uA    35.1 ps       68.7 ps       1.96         0.015
tt         40 uA    26.2 ps       42.3 ps       1.61
ss_cold    10 uA    61.9 ps       129.5 ps      2.09
ss_cold    20 uA    37.1 ps       76.3 ps       2.06         0.035
ss_cold    40 uA    26.5 ps       46.7 ps       1.76
ff_hot     10 uA    48.0 ps       98.7 ps       2.06
ff_hot     20 uA    31.9 ps       61.5 ps       1.93         0.009
ff_hot     40 uA    23.4 ps       38.8 ps       1.66
=========  =======  ============  ============  ===========  =========

A least-squares fit of delay = a + b/IREF over the three points leaves at
most 0.8 ps (fine) and 1.8 ps (coarse) of residual, so the current-dependent
part scales as 1/IREF. The fixed part a is 14 to 17 ps in the fine range and
20 ps in the coarse range at every corner. It does not grow at the slow
corner as an inverter's unstarved delay does, because every edge in this
cell is still a current into a capacitance. The current-dependent part is
53 % (tt) to 63 % (ss_cold) of the fine LSB at 20 uA. That is below the
review's 70 %, but the ratio spread over the corners is 0.13 and stays inside
1.8 to 2.2 at 20 uA. Only 20 uA is a condition of the specification; at
40 uA the ratio falls out of range, as the fixed part predicts.

The range step settles within 2 conversions at tt, ss_cold and ff_hot (R5,
same runs), because vbp is held by a 180 uA diode with 0.7 pF.

2. Simulation
=============

2.1 The last analysis ran twice
-------------------------------

A deck with a ``.control`` block and no ``quit`` ran its last analysis a
second time when ngspice exited in batch mode, which doubled the dline run
and restarted the encoder's co-simulation, whose second start failed
("This VVP simulation has already run"). Fix: every control block ends with
``quit``.

2.2 Ramp run time (R2)
----------------------

The whole converter has 600 MOSFETs. A scratch ramp at tt took 5.7 s of CPU
per conversion at reltol = 1e-4 (572 time points a conversion), 4.4 s at
3e-4 and 3.4 s at 1e-3. The 1e-3 run placed the edge of code 9 2 ps later
than the 1e-4 run, which the DNL budget cannot absorb, so 1e-4 stays. With
421 ramp conversions and 20 jumps, one run is about 40 minutes at tt, above
the 25 minutes that the plan allows. The ramp is therefore a command bench
(``tdcmeas.rampbench``) that runs the deck in four segments side by side,
each with two warm-up conversions that are dropped, and joins them before any
figure is taken. The CPU time at ss_cold and the wall times of the whole
sign-off run are in section 4.

2.3 Device count of the STOP tree
---------------------------------

The first tree wrote every finger of its wide drivers as its own instance
(160 MOSFETs), so that each finger drew its own mismatch. That made the tree
a quarter of the converter's devices, and of its simulation time. The
drivers are now multi-finger devices (52 MOSFETs in the tree, 492 in the
converter). The kit then draws one mismatch for all fingers of a device,
which a scratch 20-seed run at tt showed as pessimistic: the skew sigma across
the two halves of the tree (code 7) was 1.0 ps with multi-finger devices
against 0.65 ps with single fingers. The mismatch bench of the tree
holds it within its share (section 7).

2.4 Ramp span
-------------

The ramp must show code 0 and code 15 with 2 LSB to spare at every corner,
from one fixed span. Scratch ramps in 25 ps steps placed the outer edges at
-162 and 338 ps (tt), -238 and 288 ps (ss_cold) and -112 and 338 ps
(ff_hot), because the STOP tree's insertion delay moves t0 with the corner.
The span was -350 to 440 ps, 396 conversions, for the schematic line.

The extracted line has a longer LSB, and edge 15 lies 16 cell delays from the
START pin, so the span was set again from scratch ramps of the extracted line
in 8 ps steps over -500 to 700 ps (``signoff sim`` of a scratch configuration
with ``--at step=8p``). The outer edges were -144 and 432 ps at tt
(LSB 41.1 ps), -224 and 376 ps at ss_cold (42.9 ps) and -112 and 408 ps at
ff_hot (37.1 ps). With 2 LSB to spare at each end they ask for -310 to
514 ps, and the span is -330 to 530 ps, 431 conversions. The jump trains take
the same span.

2.5 Simulation options on continuous figures (R9)
-------------------------------------------------

The fine-range transient of the ``dline`` bench (line with bias, input
buffer, tap route and 16 samplers in precharge, schematic) was run once per
setting at tt, ss_cold and ff_hot, and the 16 tap crossing times were
compared. The settings were reltol of 1e-4, 3e-4 and 1e-3 with gear, each
under the ramp's own step control (``tran 20p``, so a largest step of
20 ps), and the same with a largest step of 1 to 10 ps and with a tighter
charge tolerance. The reference is the run with a 1 ps largest step, where
every reltol gives the same crossings within 0.004 ps. The scratch decks were
the ``dline`` run folders of ``signoff sim`` with their options and
``tran`` line replaced, one ngspice process a run, three at a time. The
following table gives the worst difference of any tap crossing time, the
worst error of one tap-to-tap delay, and the CPU time of the 3.2 ns
transient. No run stopped on 'timestep too small'.

========  ===========================  ==========  ==========  =========  ======
Corner    Setting                      Against     Against     Worst      CPU
                                       1e-4 run    converged   spacing
========  ===========================  ==========  ==========  =========  ======
tt        reltol 1e-4, 20 ps step      0           15.9 ps     1.45 ps    2.5 s
tt        reltol 3e-4, 20 ps step      3.8 ps      19.6 ps     1.93 ps    2.7 s
tt        reltol 1e-3, 20 ps step      4.5 ps      20.4 ps     1.58 ps    2.0 s
tt        reltol 1e-4, 5 ps step       14.1 ps     1.8 ps      0.14 ps    4.9 s
tt        reltol 1e-4, 2 ps step       15.7 ps     0.23 ps     0.02 ps    9.6 s
tt        reltol 1e-4, chgtol 1e-18    15.4 ps     0.50 ps     0.07 ps    9.1 s
ss_cold   reltol 1e-4, 20 ps step      0           10.8 ps     1.38 ps    3.0 s
ss_cold   reltol 3e-4, 20 ps step      1.1 ps      11.2 ps     1.00 ps    2.7 s
ss_cold   reltol 1e-3, 20 ps step      1.5 ps      9.6 ps      0.88 ps    2.2 s
ss_cold   reltol 1e-4, 5 ps step       10.3 ps     0.56 ps     0.09 ps    5.3 s
ss_cold   reltol 1e-4, 2 ps step       10.8 ps     0.07 ps     0.01 ps    11.0 s
ss_cold   reltol 1e-4, chgtol 1e-18    10.5 ps     0.27 ps     0.07 ps    8.6 s
ff_hot    reltol 1e-4, 20 ps step      0           13.6 ps     1.19 ps    2.9 s
ff_hot    reltol 3e-4, 20 ps step      5.8 ps      19.4 ps     1.84 ps    2.4 s
ff_hot    reltol 1e-3, 20 ps step      6.0 ps      19.6 ps     1.71 ps    2.3 s
ff_hot    reltol 1e-4, 5 ps step       11.2 ps     2.3 ps      0.17 ps    4.7 s
ff_hot    reltol 1e-4, 2 ps step       13.2 ps     0.32 ps     0.03 ps    11.2 s
ff_hot    reltol 1e-4, chgtol 1e-18    13.3 ps     0.30 ps     0.04 ps    9.9 s
========  ===========================  ==========  ==========  =========  ======

Under the ramp's step control, 3e-4 and 1e-3 move tap crossings by 1.1 to
6.0 ps from the 1e-4 run, far past the 0.5 ps allowed, so reltol stays at
1e-4 and no sign-off time is won from it.

The table shows a larger fault in the setting itself. With a 20 ps largest
step, the 1e-4 run is 10.8 to 15.9 ps late at tap 15 against the converged
run, a single tap-to-tap delay is off by up to 1.45 ps, and the LSB reads
2 to 3 % long. Reltol hardly matters, because the step is not held by the
truncation error of the transistor charges. Those charges are a few fC,
below ngspice's default charge tolerance (chgtol = 1e-14 C), so only the
largest step bounds the error. A chgtol of 1e-18 C brings the crossings
within 0.5 ps at a 20 ps largest step, and a 2 ps largest step within
0.33 ps.

Both accurate settings cost 2.4 to 2.7 times the CPU in the whole converter.
A short ramp at tt (41 ramp conversions, 20 jumps and 8 warm-up conversions,
four segments, on the shared machine) took the following CPU per conversion.

==============================  ====================
Setting                         CPU per conversion
==============================  ====================
reltol 1e-4, 20 ps step         8.3 s
reltol 3e-4, 20 ps step         6.2 s
reltol 1e-3, 20 ps step         4.5 s
reltol 1e-4 with KLU            8.8 s
reltol 1e-4, chgtol 1e-17       22.5 s
reltol 1e-4, 2 ps step          19.6 s
==============================  ====================

At 20 s per conversion the six full ramps alone would take about two hours
on eight cores, so the ramp keeps reltol 1e-4 with its 20 ps step, and its
figures carry the error above: code edges are placed to within about
1.5 ps of each other (0.04 LSB of DNL) but up to 16 ps late in absolute
terms, and its LSB reads 2 to 3 % long. The function, DNL and jump rows hold
with that error. The line's own figures (lsb_fine, lsb_ratio, inl_fine) come
from the ``dline`` bench, whose ``tran 2p`` makes its largest step 2 ps, so
they are within 0.33 ps of the converged run. The mismatch benches use a
2 ps largest step as well. The aperture part was run with ``mm_sampler``
(section 7): its run folders of seed 1 at tt, ss_cold and ff_hot, copied,
with reltol or the largest step changed, one ngspice process a run. The
table gives the worst change of the 16 aperture times of the nominal pass
and of the sample's pass against the reltol 1e-4 run with its 2 ps step,
and the CPU time of one 1.3 ns transient at tt (16 to 18 transients a
run). The bisection resolves an aperture time to 0.5 ps, so changes below
about 0.25 ps are within its resolution.

==============================  ==========  ==========  ==========  ===============
Setting                         tt          ss_cold     ff_hot      CPU (tt)
==============================  ==========  ==========  ==========  ===============
reltol 1e-4, 2 ps step          0           0           0           10.6 s
reltol 3e-4, 2 ps step          0.11 ps     0.00 ps     0.00 ps     10.6 s
reltol 1e-3, 2 ps step          0.04 ps     0.10 ps     0.03 ps     9.8 s
reltol 1e-4, 20 ps step         0.67 ps     0.63 ps     0.53 ps     6.4 s
==============================  ==========  ==========  ==========  ===============

At a 2 ps largest step reltol changes neither the aperture times nor the
CPU time, because the step holds the error; the ramp's 20 ps step moves
them by up to 0.67 ps. The mismatch benches therefore keep reltol 1e-4 of
the configuration with their 2 ps step. The model's agreement with the transistors needs
absolute edges within 9 ps, so its block runs and its ramp must share one
step control, chosen from this table.

3. Blocks
=========

3.1 Sampler at the slow corner
------------------------------

With a static 20 mV input at a common mode of vdd/2, the StrongARM takes
1006 ps from clk to q at ss_cold (436 ps at tt), because its input pair sits
near threshold at 0.54 V. Crossing-point sampling never holds the inputs
there: the taps keep slewing apart at 30 to 50 mV/ps after the crossing, so
the decision is set within the aperture and resolves from a large input.
The whole-converter ramp and jump runs at ss_cold are the check of this. The
static figure is kept here because a slower sampler would eat into the
capture window at 500 MS/s.

3.2 Capture at 500 MS/s, slow corner
------------------------------------

At ss_cold and 500 MS/s, 8 of the 20 jump conversions of the first sign-off
run read the code of the conversion before them, all with dt between 277 and
433 ps, while the ramp part of the same run was monotonic, as the
stale-capture case predicts. In the second run, with the jumps spread over
the whole span (section 3.3), the 4 jumps to dt = 408 ps read 0 or 8, the
codes of the conversions before them. With the extracted line and the
span of section 2.4 the sign-off run of revision fafa665 gave 8 errors of
20: the jumps to dt = 496 ps read 0 or 8 (the codes before them) and those
to dt = 281 ps read 10 for 12. Cause: the STOP path is about 0.5 ns at ss_cold (input buffer
212 ps, tree 300 ps), and the sampler then needs up to a few hundred ps to
set its latch, so for dt above about 280 ps the latch changes after the
encoder's capture edge at T/2 = 1 ns. The plan's capture window assumed the
STOP path and the decision to fit in 0.5 ns. The row is a stretch row and
stays unmet. The fixes in reach are a shorter STOP path (two inverters fewer
between the STOP pin and the samplers) or a matching delay in the START path,
which moves t0 and the whole code range earlier in the window.

3.3 Jump trains moved with the segments
---------------------------------------

The first segmented ramp placed the five jump trains as fractions of the
segment's own dt span, so in the last segment they all fell between 277 and
433 ps and the jumps covered only codes 14 and 15. Fix: the jump trains take
their own span (jlo, jhi), the nominal ramp span, which no segment or row
changes.

3.4 Early-STOP run could pass without converting
------------------------------------------------

The early_stop row counts nonzero codes in a coarse-range run whose STOP
comes 1.7 to 0.9 ns before START. A converter or encoder that never leaves
code 0 would pass it. Fix: that run also converts the 20 jumps across the
nominal span, and the bench prints no figure when none of them reads a
nonzero code. A first try switched from the early ramp to the jump trains at
a fixed phase of the period, which put two STOP edges near one START edge
(``two STOP edges near the START edge`` from the bench, scratch run at tt).
Fix: STOP is held low from the fall of the last ramp pulse to three quarters
into the following period, so one conversion between the ramp and the jumps
has no STOP, and the bench checks that it has none.

3.5 Jump trains switched on a falling edge at 500 MS/s
------------------------------------------------------

After the ramp span was widened to -330 to 530 ps (section 2.4), the whole
sign-off run on the commit that added the mismatch benches gave no 500 MS/s
figures at any corner: every segment stopped on 'two STOP edges near the
START edge'. Cause: the jump trains took turns at three quarters of a period,
1.5 ns at 500 MS/s, while the latest train (496 ps after START, 950 ps high,
50 ps edges) was still falling until 1.546 ns, so switching from a low train
to it drew a STOP edge 0.5 ns before START. Fix: the trains take turns
midway between the end of the latest train's fall and the rise of the
earliest in the next period (0.8125 of a period at 500 MS/s, 0.78 at 250),
computed in the deck from jlo and jhi; ``tests/test_ramp_deck.py``
evaluates the deck's own expressions at both rates and fails on the old
switch instant. A scratch 500 MS/s ramp at tt in 8 ps steps then gave 0 code
errors and 0 jump errors. The 250 MS/s conversions are unchanged, since
every train was already low at both switch instants there.

4. Run time (R2)
================

The figures below are from the second whole sign-off run, ``.ci/run`` on a
clean clone of the project with an empty HOME (``make signoff``, that is
``signoff run -j 2 signoff/tdc.toml``). Each ramp run starts four ngspice
processes, so eight simulations shared the eight cores for most of the run.

The ramp bench prints the CPU time of its simulations divided by the ramp,
jump and warm-up conversions (``ramp.cpu_s_per_conversion``). Each segment
also simulates two lead-in periods, the gap conversion and two tail periods,
which are in the CPU time but not in the count, so the figures overstate the
cost of one conversion by about 6 %. They are in the following table.

=========  ===========  ===========
Corner     250 MS/s     500 MS/s
=========  ===========  ===========
tt         9.0 s        7.4 s
ss_cold    7.9 s        6.8 s
ff_hot     8.5 s        8.4 s
=========  ===========  ===========

The same conversion took 5.7 s at tt with the 600-device converter when the
machine was less loaded (scratch run, section 2.2), so about a third of these
figures is the cost of a fully loaded machine. One conversion at ss_cold is
7.9 s of CPU, and one 250 MS/s ramp run (396 ramp conversions, 20 jumps,
8 warm-up) is 14 to 17 minutes of wall time in four segments.

The sign-off run's checks took the times in the following table.

===========================================  =========
Check or run                                 Time
===========================================  =========
lock                                         0 s
spec, all benches at two at a time           2962 s
 ramp tt, 250 / 500 MS/s                     1028 / 799 s
 ramp ss_cold, 250 / 500 MS/s                867 / 786 s
 ramp ff_hot, 250 / 500 MS/s                 958 / 940 s
 ramp early STOP, tt / ss_cold               106 / 89 s
 dline tt / ss_cold / ff_hot                 92 / 104 / 104 s
logic, liberty, arcs, reference, rebuilt     not applicable
goals, faults                                not applicable
whole ``.ci/run``                            49.4 min
===========================================  =========

The first whole run started every bench at once (``-j 8``), 32 ngspice
processes on eight cores, and its spec check took 3561 s. Two benches at a
time is the default of ``make signoff`` since. The third run, on the final
bench code (early-STOP runs also converting the 20 jumps, section 3.4), took
54.3 minutes for the whole ``.ci/run``, 3252 s of it in the spec check, with
the same figures as the second.

4.1 Run with the drawn core and the mismatch benches
----------------------------------------------------

The last whole ``.ci/run`` on a clean clone of revision fafa665 with an
empty HOME took 77.7 minutes on eight cores (560 minutes of user CPU), above
the 60 minute target and within the 120 minute limit. ``make signoff`` ran
``signoff run -j 4 signoff/tdc.toml`` and, alongside it,
``signoff run -j 2 signoff/tdc_delayline.toml``. Times are wall times of
each run folder on the shared machine.

===============================================  ======================================
Check or run                                     Time
===============================================  ======================================
set-up, RTL, layout, pytest, encoder test        about 1 min
tdc: spec, all benches                           4506 s
 ramp tt / ss_cold / ff_hot, 250 MS/s            2828 / 2573 / 2781 s (from the start)
 ramp tt, 500 MS/s                               2582 s (from the start)
 ramp ss_cold / ff_hot, 500 MS/s                 1348 / 1460 s (from 43 min)
 ramp early STOP, tt / ss_cold                   519 / 421 s
 dline tt / ss_cold / ff_hot                     182 / 174 / 217 s
 dline ss, 105 C, 1.08 / 1.32 V                  163 / 173 s
 mm_line, 9 runs                                 190 s in total
 mm_tree, 9 runs                                 182 s in total
 mm_sampler, 9 runs                              1711 s in total, 156 to 222 s each
tdc: faults (range pin, redraw and dline runs)   141 s
tdc_delayline: DRC, LVS, extraction              28 s
tdc_delayline: spec (dline at three corners,     720 s, alongside the above
 tap wiring, rules)
tdc_delayline: faults (dropped dummy, LVS)       10 s
whole ``.ci/run``                                77.7 min
===============================================  ======================================

The six full ramp runs are about 80 % of the CPU time: the first four ran
together for 43 to 47 minutes with four ngspice processes each, and the two
500 MS/s runs at ss_cold and ff_hot followed for 22 to 24 minutes, so the
critical path is two ramps long. The ramp costs 10.5 to 12.1 s of CPU a
conversion at 250 MS/s in this run (431 ramp conversions, 20 jumps, 8 warm-up)
and 8.1 to 10.9 s at 500 MS/s. The cheaper settings of section 2.5 move the
tap crossings by more than the 0.5 ps allowed, so none was taken, and no row
or corner was dropped. The mismatch benches added about 35 minutes of CPU and
ran in the last 14 minutes. The 60 minute target needs the ramp's CPU cut by
about a quarter at the same accuracy.

4.2 Run with the model, encoder and flow benches
------------------------------------------------

The last whole ``.ci/run``, named ci-4c45941 in the datasheet, ran on a
clean clone of revision 4c45941 with an empty HOME and took 106.5 minutes
(6389 s) on eight cores, above the 60 minute target and within the 120
minute limit. It ended with SIGNOFF OPEN for ``signoff/tdc.toml`` (the three
own rows of ``signoff/pending`` unmet, every specification row met) and
SIGNOFF PASS for ``signoff/tdc_delayline.toml``. The first run of the same
design, on revision c91fe3a, was stopped after 55 minutes, when its order
showed that the agree ramp would start last; the agree bench was then split
into eight segments. The following table gives the wall time of each run
folder, from its first to its last file, on the shared machine.

===============================================  ======================================
Check or run                                     Time
===============================================  ======================================
set-up, RTL, layout, pytest, encoder test        about 1 min
tdc: spec, all benches                           4687 s
 ramp tt / ss_cold / ff_hot, 250 MS/s            2639 / 2388 / 2586 s (from the start)
 ramp tt, 500 MS/s                               2379 s (from the start)
 ramp ss_cold / ff_hot, 500 MS/s                 1169 / 1268 s (from 40 min)
 ramp early STOP, tt / ss_cold                   448 / 423 s
 dline tt / ss_cold / ff_hot                     152 / 151 / 141 s
 dline ss, 105 C, 1.08 / 1.32 V                  250 / 178 s
 model, 9 runs                                   190 to 270 s each, 46 to 63 min
 agree (block runs and 8-segment ramp)           1030 s, from 61 min
 encoder / flow                                  2 / 65 s
tdc: faults                                      1683 s
 driver slip, model at 9 corner-samples          177 to 437 s each, about two at once
 range pin, redraw and dline at three corners    379 s
 majority window, encoder                        2 s
tdc_delayline: DRC, LVS, extraction              22 s
tdc_delayline: spec (dline at three corners,     660 s, alongside the above
 tap wiring, rules)
whole ``.ci/run``                                106.5 min
===============================================  ======================================

The ramps ran at 9.9 to 11.2 s of CPU a conversion at 250 MS/s and 7.1 to
10.1 s at 500 MS/s. The sign-off command starts the runs in the order of the
specification's rows, so the model and agree benches, whose rows follow
the ramp and dline rows, start after the long ramps and lengthen the tail.
The faults add 28 minutes, almost all of it the nine model runs of the
slipped-driver fault, which run about two at a time, each bound by its
sampler deck (the 16-transient bisection, about 200 s on one thread).
Levers that keep every row and corner are a sampler deck that runs its
mismatch and nominal passes as two processes, which halves the wall time
of each model run, and fewer warm-up conversions in the ramp segments.

4.3 Run with the drawn core and its samplers
--------------------------------------------

The whole ``.ci/run`` of revision 52cf343, named ci-52cf343 in the
datasheet, ran on a clean clone with an empty HOME, with ``signoff run -j 4
signoff/tdc.toml`` and ``signoff run -j 2 signoff/tdc_core.toml`` side by
side. The run folder times below are wall times on the shared machine, from
the start of the spec check. For about twelve minutes near its end four
scratch model runs (section 10.6) shared the machine with it, which
lengthened the model, agree and slow-hot runs.

===============================================  ======================================
Check or run                                     Time
===============================================  ======================================
set-up, RTL, layout, pytest, encoder test        about 1 min
tdc_core: DRC, LVS, extraction, dline at four    1316 s for the spec check, alongside
 corners, tapcap, rules, dropped-dummy fault
tdc: all six ramps, 250 and 500 MS/s             started together, ended at 44.6 to
                                                 51.2 min (tt 49.0, ss_cold 51.2,
                                                 ff_hot 46.0 at 250 MS/s)
 dline tt / ss_cold / ff_hot                     401 / 368 / 403 s, from 49 min
 model, 9 samples                                129 to 474 s each, 57 to 85 min
 encoder / flow                                  2 / 102 s
 agree (block runs and 8-segment ramp)           ended after 80 min
 ramp early STOP, tt / ss_cold                   ended at 93 and 94 min
 dline ss, 105 C, 1.08 / 1.32 V                  710 / 259 s, from 85 and 97 min
 model, nominal at tt (dnl_nominal_model)        202 s, from 98 min
tdc: spec check                                  6468 s
tdc: faults (range pin, driver slip, majority)  957 s
whole ``.ci/run``                                124 min
===============================================  ======================================

The ramps ran at 12.9 to 14.6 s of CPU a conversion (tt 14.6, ss_cold
13.8, ff_hot 14.4 at 250 MS/s; 12.0 to 12.9 at 500 MS/s) with 24 ngspice
processes on eight cores, against 12.7 and 11.8 s in the short ramps on a
quieter machine (section 10.4) and 9.9 to 11.2 s with the former line. The
spans of section 10.5 give 348, 385 and 319 conversions. The spec check
alone took 108 minutes on the shared machine, far above the 80 minute aim,
and with the faults the whole run took 124 minutes, past the 120 minute
limit of CI, so the time plan must be redone before the next whole run. Most of the CPU lies in the six ramps, whose conversions
cost about 30 % more than with the former line, and the dline deck doubled
its length with the reference sweep that the fixed-part row needs at every
corner. Levers that keep every row and corner, not tried in this revision,
are shorter range-step transients in the dline deck (the bias settles in
one conversion), the agree ramp started first, and the model's sampler
deck with fewer bisection steps once its brackets start on the flips.

4.4 Time plan of the replayed encoder
-------------------------------------

The run of section 4.3 missed the CI limit, so the time plan was redone on
scratch runs before the next whole run. A ramp deck of 14 conversions at
tt (segment deck of run ci-52cf343, extracted core, 30 ps steps, one
ngspice process each, run side by side on the shared machine) was taken
with and without the encoder's co-simulation, and a 4-conversion version
of it with each part of the co-simulation left out. The following table
gives the CPU time of the short runs and the time points of the long ones.

====================================================  ==============  ===========
Deck                                                  CPU, 9 periods  Points a
                                                                      period
====================================================  ==============  ===========
encoder co-simulated (adc bridges, Icarus, dac)        91.6 s          576
co-simulation without the dac bridges                  90.1 s
adc bridges alone, no Icarus                           91.0 s
no encoder                                             57.9 s          372
====================================================  ==============  ===========

The analog-to-digital bridges alone cost the third of the time points,
whatever the digital side does, and the encoder drives nothing back into
the analog part. The ramp deck therefore saves the sampler outputs, the
encoder clock and rstn, and ``tdcmeas.replay`` feeds their crossings of half
the supply, at the interpolated instants, into the encoder RTL in Icarus
(``benches/tb_encoder_replay.sv``), whose code is read at the same latency
as before. A scratch ramp at tt in 50 ps steps with 20 jumps, on the same
segment netlist, read the same code at every ramp and jump conversion as
the co-simulated ramp of run ci-52cf343 gives at those dt. The same runs
checked three option settings against the reltol 1e-4 run: reltol 1e-3 cut
the CPU time to 55 % but moved tap crossings by up to 10.9 ps, trtol = 1
changed nothing, and method=trap moved them by up to 1.8 ps for about 15 % less
time, so the options stay as they are (section 2.5).

Three more changes keep every row and corner. The 500 MS/s ramps, whose
rows count code errors and jump errors alone, take 4 ps steps
(``tdcmeas.rampbench``), which resolve an LSB of 33 ps or more; the DNL rows
keep 2 ps steps at 250 MS/s. The two 64 ns range-step transients moved from
the dline deck, which runs at nine corner settings and in the range-pin
fault, to a settle deck that runs only where the settling row is held (tt
and ss_cold). The agree bench runs its block decks and its transistor ramp
side by side.

The whole ``.ci/run`` of revision f6180d2, named ci-f6180d2 in the
datasheet, ran on a clean clone with an empty HOME (``make signoff``,
``signoff run -j 4`` of ``signoff/tdc.toml`` beside ``signoff run -j 2`` of
``signoff/tdc_core.toml``). Two design runs of up to three ngspice processes
shared the machine with it. The times below are wall times from the start
of the spec check.

===============================================  ======================================
Check or run                                     Time
===============================================  ======================================
set-up, RTL, layout, pytest, encoder test        about 2 min
tdc_core: DRC, LVS, extraction, dline at four    28 / 10 / 10 s, spec check 750 s,
 corners, tapcap, rules, dropped-dummy fault      faults 13 s, alongside
tdc: ramps tt / ss_cold / ff_hot, 250 MS/s       1939 / 1956 / 1851 s, from 0 s
 ramps tt / ss_cold / ff_hot, 500 MS/s           976 / 899 / 375 s, one after another
 dline tt / ss_cold / ff_hot                     108 to 136 s, from 31 min
 model, 9 samples                                308 to 588 s each, 33 to 54 min
 agree (block decks beside an 8-segment ramp)    1039 s, from 48 min
 encoder / flow                                  2 / 90 s
 ramp early STOP, tt / ss_cold                   315 / 303 s
 dline ss, 105 C, 1.08 / 1.32 V                  192 / 171 s
 settle tt / ss_cold                             181 / 156 s
 model, nominal at tt (dnl_nominal_model)        293 s, from 60 min
tdc: spec check                                  3892 s
tdc: faults (range pin, driver slip, majority)  323 s
whole ``.ci/run``                                4234 s (70.6 min)
===============================================  ======================================

The ramps ran at 7.2 to 7.9 s of CPU a conversion at 250 MS/s and 5.9 to
6.8 s at 500 MS/s, against 12.0 to 14.6 s in run ci-52cf343. The whole run
took 71 minutes against 124, within the CI limit and above the 60 minute
aim. After the ramps the four slots of ``-j 4`` held runs of one or two
ngspice processes, so the machine was half idle from 37 minutes on, and
the agree bench, the longest of them, started only at 48 minutes, after
the nine model samples, and ended the spec check. More slots for the
second half of the run is the next lever.

The two-stage sampler (section 10.6) adds nine devices to each of the 18
samplers, 162 in the core, and its CPU per conversion was not measured on
a short ramp before the next whole run; a scratch ramp at tt in 20 ps
steps was run for its code edges only. The whole ``.ci/run`` of revision
7aeb866, named ci-7aeb866 in the datasheet, then ran on a clean clone
with an empty HOME and nothing else on the machine. Its times are given in
the following table, from the start of the spec check.

===============================================  ======================================
Check or run                                     Time
===============================================  ======================================
set-up, RTL, layout, pytest, encoder test        about 2 min
tdc_core: DRC, LVS, extraction, dline at four    39 / 2 / 2 s, spec check 807 s,
 corners, tapcap, rules, dropped-dummy fault      faults 10 s, alongside
tdc: ramps tt / ss_cold / ff_hot, 250 MS/s       2002 / 2042 / 1910 s, from 0 s
 ramps tt / ss_cold / ff_hot, 500 MS/s           1056 / 900 / 446 s, one after another
 dline tt / ss_cold / ff_hot                     140 to 148 s, from 33 min
 model, 9 samples                                374 to 823 s each, 35 to 64 min
 agree (block decks beside a 12-segment ramp)    1505 s, from 51 min
 encoder / flow                                  4 / 126 s
 ramp early STOP, tt / ss_cold                   616 / 546 s
 dline ss, 105 C, 1.08 / 1.32 V                  337 / 340 s
 settle tt / ss_cold                             345 / 328 s
 model, nominal at tt (dnl_nominal_model)        422 s, from 72 min
tdc: spec check                                  4740 s
tdc: faults (range pin, driver slip, majority)  418 s
whole ``.ci/run``                                5179 s (86.3 min)
===============================================  ======================================

The ramps ran at 9.5 to 10.4 s of CPU a conversion at 250 MS/s and 8.1 to
9.2 s at 500 MS/s, about 30 % more than with the StrongARM. The whole run
took 86 minutes, within the 120 minute CI limit and above the 80 minute
aim. The agree bench started at 51 minutes, after the nine model samples,
and ended at 76 minutes, and the nominal model at tt ended the spec check.
More slots after the ramps, so that the agree bench starts with them, is
the next lever, together with a second stage of fewer devices.

The core then changed twice (section 10.4): the sampler runs leave from
the lower end of the load drain strips, and the bias gave 260 uA (back at
240 uA since, section 10.8). The
device count is the same, and a short ramp at ss_cold on the new
extraction (``signoff sim signoff/tdc.toml ramp --corner ss_cold --at
dtlo=-100p --at dthi=-20p``, 41 conversions and 20 jumps, four segments
beside one dline run) took 8.7 s of CPU a conversion at 250 MS/s and
7.4 s at 500 MS/s, against 9.5 and 8.1 s in the whole run ci-7aeb866, so
the time plan was kept. The whole ``.ci/run`` of revision 1118a80, named
ci-1118a80 in the datasheet, ran on a clean clone with an empty HOME and
nothing else on the machine. Its times are given in the following table,
from the start of ``.ci/run``, whose set-up, RTL, layout and tests took
less than a minute.

===============================================  ======================================
Check or run                                     Time
===============================================  ======================================
tdc_core: DRC, LVS, extraction                   17 / 12 / 11 s
tdc_core: dline at four corners, tapcap, rules   302 to 335 s each, spec check 667 s,
 dropped-dummy fault                              faults 8 s, alongside
tdc: ramps tt / ss_cold / ff_hot, 250 MS/s       1692 / 1727 / 1651 s, from 0.3 min
 ramps tt / ss_cold / ff_hot, 500 MS/s           886 / 770 / 344 s, one after another
 dline tt / ss_cold / ff_hot                     123 to 128 s, from 28 min
 model, 9 samples                                297 to 583 s each, 30 to 51 min
 agree (block decks beside a 12-segment ramp)    1222 s, from 44 min
 encoder / flow                                  3 / 105 s
 ramp early STOP, tt / ss_cold                   509 / 455 s
 dline ss, 105 C, 1.08 / 1.32 V                  281 / 247 s
 settle tt / ss_cold                             308 / 267 s
 model, nominal at tt (dnl_nominal_model)        393 s, from 59 min
tdc: spec check                                  3908 s
tdc: faults (range pin, driver slip, majority)  365 s
whole ``.ci/run``                                4288 s (71.5 min)
===============================================  ======================================

The ramps ran at 8.2 to 8.8 s of CPU a conversion at 250 MS/s and 6.7 to
7.8 s at 500 MS/s. The whole run took 71.5 minutes, within the 80 minute
aim and above the 60 minute target; the agree bench started at 44 minutes
instead of 51 and ended the block runs at 64 minutes, and the nominal
model at tt ended the spec check at 65 minutes. The ramps took about 15 %
less CPU a conversion than in run ci-7aeb866, with the same device count
and the same time step, and both runs had the machine to themselves; the
cause was not looked into. The next levers are the same as above.

The ramp bench then took on the routed encoder's power run beside its
segments (section 10.8), 137 to 205 s of CPU a ramp run at 250 and
500 MS/s, so about 20 minutes of CPU over the eight ramp runs of a
sign-off, and the bias went back to 240 uA, two mirror fingers fewer in
the extraction. The whole ``.ci/run`` of revision f0c7273, named
ci-f0c7273 in the datasheet, ran on a clean clone with an empty HOME, but
not alone: a scratch model run at ss_cold (two samples, three to six
ngspice processes) shared the machine for its first 21 minutes, and two
scratch sampler decks from 67 to 86 minutes. Its times are given in the
following table, from the start of ``.ci/run``.

===============================================  ======================================
Check or run                                     Time
===============================================  ======================================
tdc_core: DRC, LVS, extraction                   44 / 2 / 2 s
tdc_core: dline at four corners, tapcap, rules   520 to 682 s each, spec check 1239 s,
 dropped-dummy fault                              faults 11 s, alongside
tdc: ramps tt / ss_cold / ff_hot, 250 MS/s       2545 / 2576 / 2451 s, from 1.4 min
 ramps tt / ss_cold / ff_hot, 500 MS/s           1488 / 999 / 463 s, from 1, 26, 42 min
 dline tt / ss_cold / ff_hot                     153 to 164 s, from 43 min
 model, 9 samples                                389 to 911 s each, 46 to 76 min
 agree (block decks beside a 12-segment ramp)    1831 s, from 62 min
 encoder / flow                                  3 / 134 s
 ramp early STOP, tt / ss_cold                   812 / 707 s
 dline ss, 105 C, 1.08 / 1.32 V                  457 / 381 s
 settle tt / ss_cold                             422 / 370 s
 model, nominal at tt (dnl_nominal_model)        478 s, from 88 min
tdc: spec check                                  5683 s
tdc: faults (range pin, driver slip, majority)  490 s
whole ``.ci/run``                                6255 s (104 min)
===============================================  ======================================

The ramps ran at 10.8 to 11.7 s of CPU a conversion at 250 MS/s against
8.2 to 8.8 s in run ci-1118a80, on a netlist of the same size, so most of
the 33 extra minutes is the load that the scratch runs and the encoder
runs added to an already full machine; a run alone was not made. The run
stays within the 120 minute limit and misses the 80 minute aim, and the
range-pin fault failed (section 10.8).

5. Drawn core
=============

5.1 Layout
----------

The delay line with its bias is drawn by ``layout/tdc_delayline.py`` from
the kit's PCells (``make layout``, about 4 s). DL, D0 to D15 and D16 sit in
one row at a 5 um pitch. Each cell has its two loads as one six-finger PMOS
mirrored about the cell's centre, its input pair as one two-finger device
on a shared tail, and its tail above. tp and tn leave on Metal2 to the lower
edge 2.3 um apart and reach the next cell on two Metal3 tracks 1 um apart,
and no tap crosses its own partner. The bias sits at the input end. Its
mirror row holds XMREF on the two centre fingers with XMMIR on nine fingers
either side and a vss dummy at each end. Its diode row is ordered
C F C C N F F C C (fine, coarse and the vbn unit N), which puts the fine and
the coarse centroids both on the vbn unit, with a vdd dummy at each end.
A ptap strip under the vss rail keeps every NMOS within about 6.5 um of a
substrate tie. The core is 1312 um\ :sup:`2`.

The dummies at the row ends are whole delay cells (DL, D16), which the
schematic holds as well. The device dummies of the bias rows have every
terminal on one rail, so LVS drops them and the schematic needs none.

The following failures were met while drawing.

=====================================  ==========================================
Failure                                Cause and fix
=====================================  ==========================================
DRC pSD.b                              Single-finger diode units at a 1.6 um
                                       pitch left 0.30 um gaps in pSD (0.31 um
                                       allowed). One pSD box now covers the row.
DRC M2.c1                              A Via1 sat on a Metal2 jog where the tap
                                       left the pair drain. The via moved onto
                                       a Metal1 extension inside the straight
                                       Metal2 wire.
Rows judged on the schematic           The input buffer, tap route and samplers
                                       were listed as cells without layout, so
                                       kind analog held every row to the
                                       schematic. They are now plain
                                       subcircuits through ``[spice] include``.
lsb_fine 44.3 ps at ss_cold            The taps ran 0.82 um apart (0.49 fF of
                                       partner coupling) and the jump tracks ran
                                       over the tail. A vdd shield between the
                                       taps cut the coupling to 0.28 fF but added
                                       0.33 fF to each side, so it was dropped.
                                       tn moved to the outer load drain, 2.3 um
                                       from tp, the tracks were lowered and the
                                       tail rises on Metal1. The LSB went to
                                       43.7 and then 42.5 ps.
=====================================  ==========================================

5.2 Extracted tap capacitance
-----------------------------

The bench ``tapcap`` of ``signoff/tdc_delayline.toml`` sums the capacitors
of the extraction on every tap, with the coupling between tp and tn counted
twice. The following table gives what it printed
(``signoff sim signoff/tdc_delayline.toml tapcap``).

=========================  ==========  ==========  ==================
Net                        Wiring      Of which    Spread over taps
                                       partner
=========================  ==========  ==========  ==================
tp, partner counted twice  2.76 fF     0.32 fF     0.03 fF (tp15)
tn, partner counted twice  2.17 fF     0.32 fF     below 0.01 fF
vbp                        54 fF
vbn                        40 fF
=========================  ==========  ==========  ==================

The architecture's budget assumed 1.2 to 1.9 ps for each added femtofarad.
The extraction shows more. With every capacitor that touches a tap removed
from the extraction, ``dline`` at ss_cold gave 32.8 ps against 37.1 ps on
the schematic, because the extracted devices carry ``pre_layout=0`` and lose
the model's estimate of their own wiring (about 4.3 ps). The drawn tap
wiring then adds 9.7 ps, about 4 ps for each femtofarad on a tap side. At
the longest-LSB condition (ss, 1.08 V, 105 C), where the schematic reads
41.8 ps, the 45 ps limit therefore leaves about 0.8 fF a side over the
schematic, and the drawn 2.2 to 2.8 fF exceed it (section 6).

5.3 Figures on the extraction
-----------------------------

The following table gives the ``dline`` figures of the extracted line next
to the schematic's, from ``signoff sim`` of the two configurations at each
corner.

=========  ===================  ===================  ==============
Corner     Fine LSB, schematic  Fine LSB, extracted  Ratio, extr.
=========  ===================  ===================  ==============
tt         35.05 ps             40.62 ps             2.02
ss_cold    37.12 ps             42.50 ps             2.14
ff_hot     31.86 ps             36.87 ps             2.00
=========  ===================  ===================  ==============

5.4 Sampler layout
------------------

The sampler is drawn by ``layout/tdc_sampler.py`` from the kit's PCells
(run alone, ``klayout -zz -r layout/tdc_sampler.py`` with the kit's
``KLAYOUT_PATH`` writes ``build/gds/tdc_sampler.gds``). The script can also be imported, and
its ``draw(layout)`` returns the cell, so that the core script can place
18 copies under the line. The cell is 5.0 um wide and 20.775 um tall
(103.9 um\ :sup:`2`), with its origin at the lower left corner. Every shape
but the rails, wells and implants keeps 0.3 um from the side edges.

The cell is built as five rows between six rails, from the bottom up.

=====  =================================  ===================================
Row    Devices                            Rails, y (um)
=====  =================================  ===================================
1      NAND latch (XMQ*, XMB*)            vss 0.14 to 0.94, vdd 4.60 to 4.90
2      inverter pair (XMIPS, XMINS,       vss 7.65 to 8.05
       XMIPR, XMINR), PMOS below
3      NOR latch (XMS*, XMR*)             vdd 12.50 to 12.90
4      precharge, hold switches, input    vss 19.215 to 19.615
       pair, tail, PMOS below
5      none                               vdd 19.975 to 20.775
=====  =================================  ===================================

The NOR latch and the input stage are mirrored about x = 3.155 um, so that
the inputs land where the line's tp and tn leave each slot. Each NOR has its
drain input on the inner gate and its cross-coupled input on the outer gate,
next to vdd in the PMOS stack. The two cross-couplings are poly jumpers, one
under the NMOS and one over the PMOS, so that the clk line can rise between
the NORs on Metal2. In the input stage each side has one Metal1 column for
the drain (precharge, hold switch and pair, outer strips) and one for the
tail (hold switch and pair, inner strips), and the tail bar joins the inner
columns under the tail. Each input's gate contact is 3.99 um below the top
edge. The inverter pair is one two-finger column on a shared source at the
left of row 2, above the NAND inputs that it drives. Its 0.2 um PMOS fingers
sit 0.03 and 0.09 um right of the NMOS ones, so the gate lines widen between
the rows.

The four inner rails (rows 1 to 4) run from edge to edge, so the copies
join them into lines along the row. ``layout/tdc_core.py`` takes the vss
rails to the vss strap past the last sampler and the vdd rails to a second
strap 0.6 um further right, which meets the top rails' vdd line at y = 0.
Links inside the cell would have to cross row 3, which the NOR columns
fill from 1.64 to 4.67 um.

The following table gives the ports. Each is a pin shape and a label on
its metal.

=======  =======  ============  ===================================
Port     Layer    x (um)        Edge
=======  =======  ============  ===================================
inp      Metal2   1.89          riser from y 16.64 to 17.385
inn      Metal2   4.42          riser from y 16.64 to 17.385
clk      Metal2   4.03          bottom
q        Metal2   1.48          bottom
qb       Metal2   3.01          bottom
vss      Metal1   full width    bottom rail, y 0.14 to 0.94, ptap
vdd      Metal1   full width    top rail, y 19.975 to 20.775, ntap
=======  =======  ============  ===================================

No Metal3 or above is drawn. DRC and LVS were run on the whole core with
``signoff run -j 1 signoff/tdc_core.toml --only drc,lvs``. The kit's deck
found no error and netgen matched the core to its schematic, 27 devices in
each sampler. A script of KLayout region checks on ``build/gds/tdc_core.gds``
found no N+ area outside a well more than 20 um from a substrate tie (LU.b)
and no wide-metal spacing short of 0.22 um on Metal1 or 0.24 um on Metal2
to Metal4 (the only Metal2 wider than 0.39 um are the two straps, 0.6 um
apart). The following failures were met while drawing.

=====================================  ==========================================
Failure                                Cause and fix
=====================================  ==========================================
DRC pSD.b between the NOR PMOS         The two NOR columns stand 0.39 um apart,
                                       and their implants left a 0.03 um gap.
                                       One pSD box now covers both.
DRC M1.d at the drain contacts         The Via1 landings on the contacts of the
                                       NOR drain inputs were 0.063 um\ :sup:`2`.
                                       Each now has a 0.34 by 0.3 um landing,
                                       0.05 um higher, clear of the stack strip.
DRC M1.b at five places                The drain columns ran 0.02 um past the
                                       pair into the input contacts' spacing,
                                       the tail columns started 0.02 um below
                                       the hold switches, and the tail's clk
                                       contact sat 0.15 um above its drain
                                       strip. The columns now end on the PCell
                                       strips and the contact sits 0.35 um above
                                       the tail.
DRC M1.b at the core's vdd strap       The vdd line past the last sampler ended
                                       0.04 um under the line's vdd rail. It now
                                       overlaps it.
=====================================  ==========================================

The whole configuration was then run (``signoff run -j 1
signoff/tdc_core.toml``). It ended OPEN, with every check passed but the
tap_wiring row, which is on the pending list. The following table gives the
fine LSB of the extracted core that it printed, with the slow-hot case at
1.32 V from ``signoff sim -j 1 signoff/tdc.toml dline --corner ss_cold``
(input buffer as schematic). With the StrongARM sampler the ss_hot figure
was 43.2 ps.

=====================  ==========
Corner                 Fine LSB
=====================  ==========
tt                     35.55 ps
ss_cold                38.56 ps
ff_hot                 32.53 ps
ss_hot (1.08 V)        42.64 ps
ss, 105 C, 1.32 V      39.21 ps
=====================  ==========

The same extraction gives a tap wiring of 4.52 fF on tp and 3.94 fF on tn,
partner coupling (0.45 fF) counted twice, against 4.8 and 4.2 fF with the
StrongARM sampler, and 0.041 fF of spread over the taps of one side. The
spread row is met and the tap_wiring row (1 fF) is still missed.

6. Crossings
============

6.1 Conditions and passives
---------------------------

Each block's shortest bench was run once outside sign-off at the crossings
that the specification's ranges allow, from a scratch configuration that
holds the kit's corners below and the project's cells, with the line from its
extraction. The passives of this design are the estimated wire loads
(``cparasitic`` in the tap route, the STOP tree and the encoder wires), which
follow the kit's capacitor corner (0.9 times at bcs, 1.1 times at wcs). The
extracted wiring of the core is plain capacitance and follows no corner, and
the MOS decoupling devices of the bias are transistors and follow the MOS
corner. The IP holds no resistor or MIM capacitor. The passives were
therefore crossed against the transistors by giving ss the bcs capacitors
and ff the wcs capacitors.

6.2 Delay line
--------------

The following table gives the ``dline`` figures of the extracted line at
every crossing (``signoff sim`` of the scratch configuration, one run a
condition).

==============  =======  ======  =====  ==========  ============  =======  =========
Condition       Process  Supply  Temp   Fine LSB    Coarse LSB    Ratio    Settling
==============  =======  ======  =====  ==========  ============  =======  =========
tt              tt       1.20 V  27 C   40.62 ps    82.23 ps      2.025    2
ss_cold         ss       1.08 V  -20 C  42.50 ps    91.15 ps      2.145    2
ff_hot          ff       1.32 V  105 C  36.87 ps    73.71 ps      1.999    2
ss, hot, low    ss       1.08 V  105 C  47.80 ps    89.09 ps      1.864    2
ss, hot, high   ss       1.32 V  105 C  45.36 ps    89.57 ps      1.975    2
ff, hot, low    ff       1.08 V  105 C  38.43 ps    72.86 ps      1.896    2
ff, cold, high  ff       1.32 V  -20 C  36.08 ps    75.18 ps      2.084    2
ss, bcs caps    ss       1.08 V  -20 C  41.07 ps    87.63 ps      2.134    2
ff, wcs caps    ff       1.32 V  105 C  38.23 ps    76.74 ps      2.008    2
==============  =======  ======  =====  ==========  ============  =======  =========

The ratio holds everywhere. The fine LSB misses 45 ps at ss and 105 C at
both supply ends, so the longest LSB is at slow and hot as the review
predicted (R12). The case is kept as the own rows lsb_fine_slow_hot and
lsb_ratio_slow_hot of ``signoff/tdc.toml`` (ss_cold with 105 C, at 1.08 V
and 1.32 V), and the LSB row stands in ``signoff/pending``.

6.3 Whole converter
-------------------

The whole converter (extracted line, every other block as schematic, the
encoder in Icarus) ran a fine-range ramp at 250 MS/s in 8 ps steps from
-500 to 700 ps, then its 20 jumps, at each crossing. The coarse step keeps
the run short, so the DNL below is quantised to 8 ps and shows only that no
code is near missing. The following table gives the figures that the ramp
bench printed.

==============  ======  ============  ========  ==========  ==========  ===========
Condition       Code    Jump errors   LSB       Edge 1      Edge 15     Worst \|DNL\|
                errors                                                  (8 ps step)
==============  ======  ============  ========  ==========  ==========  ===========
tt              0       0 of 20       41.1 ps   -144 ps     432 ps      0.17
ss_cold         0       0 of 20       42.9 ps   -224 ps     376 ps      0.12
ff_hot          0       0 of 20       37.1 ps   -112 ps     408 ps      0.14
ss, hot, low    0       0 of 20       48.0 ps   -240 ps     432 ps      0.00
ss, hot, high   0       0 of 20       45.1 ps   -144 ps     488 ps      0.11
ff, hot, low    0       0 of 20       38.3 ps   -160 ps     376 ps      0.16
ff, cold, high  0       0 of 20       36.6 ps   -88 ps      424 ps      0.13
ss, bcs caps    0       0 of 20       41.1 ps   -224 ps     352 ps      0.17
ff, wcs caps    0       0 of 20       38.3 ps   -104 ps     432 ps      0.16
==============  ======  ============  ========  ==========  ==========  ===========

The converter works at every crossing: no missing code, no reversal and no
jump that reads another code than its dt gives. Only the slow-hot LSB of
section 6.2 is out of range.

6.4 Cause of the slow-hot miss
------------------------------

At ss, 1.08 V and 105 C the fine range runs out of headroom. A transient of
the schematic line there put vbp at 0.12 V, so the PMOS diode units carry
their 60 uA with 0.96 V across them and the bias mirror (XMMIR) sits in
triode. A sweep of IREF on the schematic (20, 22 and 24 uA) fits
delay = a + b/IREF with a fixed part of 24 ps at ss, 1.08 V, 105 C against
11 ps at ss_cold, so there the LSB follows the current weakly and the
coarse range less so. On top of this the drawn tap wiring adds 4 ps a
femtofarad (section 5.2). The three attempts below were made on the
schematic at the crossings, each with its own scratch copy of
``tdc_dcell`` and ``tdc_bias``.

=======================================  =================================================
Attempt                                  Result (schematic)
=======================================  =================================================
1. PMOS units and loads 1.5 um wide,     Fine LSB 33.1 ps at ss, hot, low, but the ratio
   same current                          rises to 2.44 there and 2.23 at ss_cold, while
                                         the drain capacitance takes tt to 37.8 ps.
2. PMOS units and loads 2 um wide        Ratio from 1.65 (ff, cold, high) to 2.56 (ss, hot,
                                         low), tt fine LSB 40.8 ps.
3. PMOS units and loads 1.2 um wide      Ratio 1.85 to 2.17 and fine LSB 38.2 ps at ss, hot,
                                         low, but 40.3 ps at ss, hot, high. The extraction
                                         adds 14 to 16 % to the LSB and 0.07 to 0.09 to the
                                         ratio, which gives about 46.5 ps and, at ss_cold,
                                         a ratio near 2.25, both out of range.
=======================================  =================================================

Wider PMOS units restore the headroom but add drain capacitance to every tap,
and the ratio moves with the headroom in both directions, so no width alone
holds both rows. More current (IREF 24 uA equivalent) shortens the slow-hot
LSB to 38.9 ps on the schematic but lowers the ratio there to 1.71. The mend
needs less tap capacitance as well as more headroom: smaller sampler input
devices or a shorter tap route, with the PMOS units resized, and the core
redrawn. It is left open, with the rows listed.


7. Mismatch
===========

7.1 Benches
-----------

Three short block benches give the per-instance figures: ``mm_line`` (each
tap-to-tap delay of the fine range, D1 to D15), ``mm_tree`` (each leaf's
arrival after the STOP crossing at the pins, with the START line running so
that the LSB comes from the same run) and ``mm_sampler`` (each sampler's
aperture time, the clock crossing at its pin less its tap crossing at the
flip of the decision, found by bisection on 16 clock sources, each through a
copy of a tree leaf driver, with the real line in front). Every deck loads
the line with ``tdc_taproute`` and 16 samplers, as the converter does, and
simulates the extracted line (capacitance only) like every bench of
``signoff/tdc.toml``.

Each deck runs the sample's mismatch first, then sets the kit's eight
mismatch parameters of the low-voltage MOS devices to zero and resets, which
rebuilds the same circuit with nominal devices, and runs again. The post
script ``tdcmeas/mismatch.py`` prints each instance's nominal and sample
value, their difference, the common shift, the worst instance and the
sigma of the differences about their mean, in ps and in LSB of the same
run's nominal line. It fails when every instance equals nominal (no draw),
when a sampler's bracket is wider than 0.5 ps, when a tree leaf rises
before tap 15 has crossed (the samplers would then load a running line), and
on any missing or repeated figure. A run without the kit's mismatch libraries stops on the
missing parameters, so no run without mismatch can pass. The decks use
``tran 2p`` (a 2 ps largest step, section 2.5).

The decks were also run as command benches that write
``.include $SIGNOFF_HEADER`` and ``.include $SIGNOFF_NETLIST`` in front of
the deck body, as the model bench will: ``mm_line`` and ``mm_tree`` at tt,
two samples, gave the same sigmas to the last digit as the deck benches
(0.04341 and 0.02747 LSB; 0.01602 and 0.00727 LSB). ``mm_sampler`` was not
run that way.

7.2 Sigmas at three corners
---------------------------

Runs: ``signoff sim signoff/tdc.toml mm_line|mm_tree|mm_sampler --corner C
--samples 3`` at tt, ss_cold and ff_hot on revision 9379c57, seeds 1 to 3,
extracted line, all other blocks schematic; the sign-off run of revision
fafa665 (section 4.1) gave every value again to the last digit. Sigma of the per-instance differences in LSB, samples 1, 2, 3,
against the allocation of the architecture, section 4 (at the shortest-LSB
corner; the rows hold it at every corner).

=========  =========  ======================  ======================  ======================
Corner     LSB        Cell (max 0.065)        Leaf skew (max 0.04)    Aperture (max 0.025)
=========  =========  ======================  ======================  ======================
tt         40.62 ps   0.043 / 0.027 / 0.036   0.016 / 0.007 / 0.016   0.047 / 0.038 / 0.062
ss_cold    42.50 ps   0.113 / 0.086 / 0.116   0.021 / 0.009 / 0.021   0.116 / 0.097 / 0.178
ff_hot     36.87 ps   0.032 / 0.019 / 0.025   0.015 / 0.008 / 0.016   0.042 / 0.035 / 0.047
=========  =========  ======================  ======================  ======================

In ps the same figures are 1.1 to 1.8 ps (cell), 0.30 to 0.66 ps (skew) and
1.6 to 2.5 ps (aperture) at tt, and 3.7 to 4.9, 0.37 to 0.89 and 4.1 to
7.6 ps at ss_cold. The bias mirror moves the whole line by up to 2.2 ps a
cell between samples (the common shift), which is gain and not DNL, and is
left out of the sigmas.

The code-width sigma sqrt(s_cell^2 + 2 s_skew^2 + 2 s_os^2) from the worst
sample of each bench is 0.10 LSB at tt and 0.08 LSB at ff_hot, within the
total of 0.10 LSB, but 0.28 LSB at ss_cold. The skew is well inside its
share, with the tree's multi-finger drivers (section 2.3). The cell share is
met at tt and ff_hot and missed at ss_cold. The aperture share is missed at
every corner, by about 2 times at tt and ff_hot and 4 to 7 times at
ss_cold. Both misses are listed in the pending list with these figures.

7.3 Cause
---------

Both misses are input offsets divided by the slope of the tap differential
at its crossing. A nominal fine-range transient of the extracted line put
that slope at 16.6 mV/ps at tt and 7.2 mV/ps at ss_cold, while the LSB
grows only from 40.6 to 42.5 ps. At ss_cold the taps swing from 0.46 to
1.08 V and cross at 0.91 V, and the cell's tail node sits at 0.10 V at the
crossing (0.14 V at tt): the 1 um input pair carries its current with a
large gate drive, the tail is in triode and the steering is slow. The same
offset in mV then costs 2.3 times the time.

The share of each device group was taken on three seeds at tt and ss_cold
by switching off the mismatch (the kit's ``mm_ok = 0``) of all but one group
in scratch copies of the extracted netlist (``mm_line``, fine range,
cell sigma in LSB, root mean square of the seeds):

=====================  =======  =======
Group with mismatch    tt       ss_cold
=====================  =======  =======
Input pairs            0.033    0.096
Loads                  0.012    0.031
Tails                  0.004    0.017
Bias                   0.001    0.001
=====================  =======  =======

In the sampler at ss_cold (seeds 1 and 3) the input pair alone gives
0.066 LSB and the latch and precharge devices alone 0.083 to 0.146 LSB,
because the pair's gain before regeneration is low at the slow corner, so
even a perfect latch leaves the pair above its share of 0.025 LSB.

7.4 Attempts
------------

Each attempt was run on scratch copies of the run folders of section 7.2
(extracted line, the device lines edited; no redrawn layout).

=================================================  ==========================================================
Attempt                                            Result (extracted line, scratch)
=================================================  ==========================================================
1. Cell input pair 2 um (was 1 um)                 Cell sigma 0.018 to 0.035 LSB at ss_cold and 0.013 to
                                                   0.023 at tt, but the fine LSB rises to 51.1 ps at
                                                   ss_cold (limit 45 ps) and 44.6 ps at tt.
2. Cell input pair 1.5 um                          Cell sigma 0.027 to 0.047 LSB at ss_cold, fine LSB
                                                   48.2 ps at ss_cold, out of range.
3. Cell input pair 1.5 um and 22 mirror fingers    Cell sigma 0.031 to 0.052 LSB at ss_cold, 0.028 to
   (22 % more current)                             0.047 at ss, 1.08 V, 105 C; fine LSB 37.4 ps (tt),
                                                   44.1 ps (ss_cold, 0.9 ps margin) and 49.2 ps at ss,
                                                   1.08 V, 105 C, worse than the 47.8 ps of section 6.4.
                                                   Ratio not run.
4. Sampler latch, precharge and equaliser devices  Aperture sigma at ss_cold 0.093 / 0.077 / 0.133 LSB
   twice as wide                                   (was 0.116 / 0.097 / 0.178), 0.047 at tt (seed 1).
=================================================  ==========================================================

A wider input pair meets the cell share but loads every tap, and the LSB at
the slow corners leaves its range; more current makes up for it at ss_cold
but not at slow and hot, where the bias already runs out of headroom
(section 6.4). The cell, the sampler and the slow-hot LSB therefore need one
mend: more headroom for the cell's tail and a steeper tap crossing (lower
gate drive in the pair at the same current, loads with less overdrive),
then the sampler's offset sized against the steeper slope, and the core
redrawn. That redesign is not done here; the three rows stay listed.

7.5 Sampler latch devices and the model's DNL
---------------------------------------------

The model bench (section 8) puts the block sigmas together. With the
samplers of section 7.4 before attempt 4, ``signoff sim signoff/tdc.toml
model --corner ss_cold --samples 3`` gave dnl_3sigma of 0.516 to 0.865 LSB,
so sample 3 missed the specification's 0.7 LSB at ss_cold, while tt gave
0.216 and 0.272 (two samples). The aperture share was the largest term.
Because the sampler stays a schematic, its latch could be resized without
redrawing the core. The regenerating pair (XMRP, XMRN) went from
0.5/0.13 um to 1/0.26 um and the cross-coupled PMOS (XMUP, XMUN) from
0.3/0.13 um to 0.6/0.26 um, four times the area each, which halves their
threshold spread, while the input pair and so the tap load are unchanged.
The same model runs, in a scratch copy of the project with only the sampler
changed, gave the following figures (three samples each). Sign-off run
ci-4c45941 (section 4.2) gave the same figures to the last digit.

=========  ==========================  ==========================
Corner     Aperture sigma (LSB)        dnl_3sigma (LSB, max 0.7)
=========  ==========================  ==========================
tt         0.040 to 0.050 (was 0.038   0.236 to 0.285
           to 0.062)
ss_cold    0.072 to 0.109 (was 0.097   0.427 to 0.608
           to 0.178)
ff_hot     0.038 to 0.042 (was 0.035   0.261 to 0.271
           to 0.047)
=========  ==========================  ==========================

The mismatch-related undecided bisection runs at ss_cold fell from 94 to
103 a sample to 37 to 52, so the longer latch devices do not slow the
decision where the tap slews. A short fine-range ramp at ss_cold and
250 MS/s (20 ps steps, 20 jumps) with the new sampler gave 0 code errors and
0 jump errors. This is the fifth attempt on the mismatch rows and the second
on the sampler. The model's DNL is met at every corner with it, and the
aperture share of the own row (0.025 LSB) is still missed at every corner,
so that row stays listed.

A sixth attempt, the third on the sampler, gave the input pair twice the
area (1.6/0.25 um) on top of the enlarged latch, in the same scratch copy at
ss_cold with three samples. The aperture sigma fell only to 0.058 and
0.069 LSB (samples 1 and 2, from 0.079 and 0.072), while the larger gates
loaded every tap and the nominal fine LSB rose from 42.5 to 46.4 ps, above
the 45 ps limit. In sample 3 the longer line put tap 15 after the tree
deck's STOP, so that run gave no figure. The pair's offset over the tap
slope sets the aperture spread at ss_cold: the pair alone gave 0.066 LSB
(section 7.3), so the 0.025 LSB share needs about (0.066 / 0.025)^2 = 7 times
its area, several femtofarads more on each tap side at 1.2 to 4 ps per
femtofarad, and the LSB leaves its range long before. With this line the
own aperture row is out of reach. The steeper tap crossing of the mend in
section 7.4 is the way to it, and the specification's DNL at 3 sigma, which
the share serves, is met.


7.6 Sampler against the redesigned slope
----------------------------------------

The sampler is resized for the slope of the redesigned cell (at least
12 mV/ps at every corner) and a fine LSB near 30 ps. The aperture share of
0.025 LSB then asks for an input-referred offset sigma of about
0.025 x 12 mV/ps x 30 ps = 9 mV. Because the line in the project is still
today's (7 to 10 mV/ps at ss_cold), the sampler bench states each
sampler's offset in mV, the aperture difference to nominal times the tap's
differential slope at its crossing, so that the figure carries over to the
new cell.

``benches/mm_sampler.sp`` now drives the drawn core netlist (``tdc_core``,
its samplers clocked from the ck pins) with the leaf driver copies as
before. It prints each sampler's aperture time, the slope of its tap at the
crossing (``slope<k>_nom_mvps``, from the probe run, where every sampler is
in precharge), its offset (``offset<k>_mv``) and ``offset_sigma_mv``. The names
that ``tdcmeas/mismatch.py`` and ``tdcmeas/modelbench.py`` read are kept.
The decision is read from q, because the StrongARM's own nodes are not
ports of the drawn core. The first run ended 0.4 ns after tap 15 crossed,
as before, and gave offsets up to 214 mV at tt: a StrongARM that has not
resolved holds both NAND outputs high, so q read as a late clock. The runs
now end 1 ns after tap 15 crosses. With the larger input pair the sample's
pass at tt left samplers 12 to 15 unresolved after its 14 steps (brackets
up to 1.1 ps), so the search now takes up to 18 steps, and the offset sigma
is printed only when every bracket is within 0.5 ps.

The attempts below were run with ``signoff sim`` on a scratch
configuration that holds the core's schematic files, ``cells/tdc_inbuf.spice``
and this bench alone (``mm_sampler --corner ss_cold --schematic --samples 3``,
seeds 1 to 3). The input and clk capacitances come from an AC run of one
sampler at a common mode of 0.9 V, in precharge and while evaluating. The
LSB is the nominal tap-to-tap delay of the same runs.

============================  =====================  ==================  ===========  ===========  =======
Sizes (ss_cold)               Offset sigma (mV)      Aperture sigma      Input        clk          LSB
                              samples 1, 2, 3        (ps)                (fF)         (fF)
============================  =====================  ==================  ===========  ===========  =======
Today: tail 1.5/0.13,         43.8 / 32.2 / 32.7     4.53 / 3.07 / 3.41  1.0 / 2.7    2.5 / 3.5    29.2 ps
pair 0.8/0.25
1. Tail 3/0.13, 2 fingers     32.8 / 34.6 / 30.0     3.37 / 3.29 / 3.18  1.0 / 2.7    3.5 / 5.8    29.2 ps
2. As 1, pair 1.6/0.25        30.4 / 27.3 / 30.0     3.52 / 2.98 / 3.53  1.9 / 5.4    3.6 / 5.8    33.1 ps
3. As 2, precharge 0.4/0.26   28.8 / 25.9 / 26.2     3.33 / 2.79 / 3.10  1.9 / 5.4    5.6 / 6.5    33.1 ps
4. As 2, regen 2/0.26,        28.1 / 26.3 / 25.2     3.22 / 2.84 / 2.98  1.9 / 5.4    3.6 / 5.8    33.1 ps
cross pair 1.2/0.26
============================  =====================  ==================  ===========  ===========  =======

Attempt 2 is the one drawn and kept in ``cells/tdc_sampler.spice``. At tt
the same bench gave 31.8, 30.7 and 31.3 mV (1.54, 1.51 and 1.56 ps, or
0.048 LSB of 31.7 ps, at a tap slope near 20 mV/ps), against 45.1, 38.0
and 36.8 mV (1.94, 1.63 and 1.60 ps, LSB 27.8 ps) with today's sizes. At
ff_hot it gave 34.4, 35.7 and 29.6 mV (1.20, 1.26 and 1.05 ps, LSB
29.4 ps). Attempt 3 costs 2 fF more on each clk pin for 5 to 12 % less
spread, and attempt 4, 5 to 16 % less, would need the cell redrawn about
1.6 um taller and slows the decision (9 to 20 undecided runs a sample
against 4 to 9).

Three findings set the limit. The mismatch of one group at a time (the
kit's ``mm_ok = 0`` on every other device, sizes of attempt 2, samples 1
and 2) gave 19.6 and 15.1 mV for the input pair alone, 23.2 and 17.4 mV for
the regenerating and cross-coupled pairs alone and 10.1 and 8.0 mV for the
tail alone, so the pair and the latch must shrink together. The tail is
common to both sides and acts mainly through the decision delay, which at
ss_cold is 43 ps after the clock crossing with today's sizes, 39 ps with the
wider tail and 35 ps with attempt 2 (nominal aperture of sampler 8).
Second, the spread behaves as an input voltage: the figures at tt and at
ss_cold agree within 15 % while the tap slopes differ by about 2.4 times, so
the mV figures carry over to the redesigned slope. Third, a static bench of 32 samplers, with the input
bisected at a fixed common mode of 0.9 V, read about half of that for
today's sizes (15.3 and 17.0 mV at ss_cold, 14.5 and 16.4 mV at tt), so
only a bench with a slewing tap gives the offset that counts.

The share is therefore out of reach within the ledger. With the latch
halved as well, the pair would have to give about 6 mV alone, which takes
five to ten times its present area. In precharge that is some 7 to 17 fF
more on each tap side, or 30 to 70 ps of LSB at ss_cold at the 4.3 ps/fF
that attempt 2 showed (29.2 to 33.1 ps for 0.9 fF). Attempt 2 is the best
that an input capacitance of twice today's keeps, with an aperture sigma of
3.0 to 3.5 ps at ss_cold, about 0.1 LSB against the share of 0.025 LSB. The
row mismatch_aperture stays listed with these figures.

The decision was checked on one sampler of attempt 2 at ss_cold, with a tap
ramp of 12 mV/ps crossing at a set time after the clock edge (scratch deck,
nominal devices). At a common mode of 0.9 V, a crossing within 2 ps of the
flip set the outputs 0.78 ns after the clock edge. At 0.54 V, near the
crossing that the redesigned cell aims at, the input pair runs close to its
threshold: about 4 ps from the flip the outputs settled after 0.93 ns, and
a crossing nearer the flip had not settled 2.2 ns after the edge. A
redesigned cell that crosses near mid-supply therefore needs the sampler's
decision time checked again before the capture window at ss_cold is relied
on. Undecided bisection runs at ss_cold fell from 23 to 39 a sample to 4
to 9.


8. Real-number model
====================

8.1 Model and its parameters
----------------------------

``model/tdc_model.sv`` reduces the analog top to times in ps: the START
insertion S (START pin crossing to the line input crossing), the cell
delays d[r][j] of both ranges, the STOP insertion P (STOP pin crossing to
the tree input crossing), the leaf arrivals L[k] (tree input to the rising
clock of sampler k) and the aperture times a[k] (clock crossing less tap
crossing at an even decision). Bit k flips at dt = S + D[r][k] + a[k] - P -
L[k], with D the cumulative delay. The model keeps the last START edges of
both polarities, so an early STOP that finds a falling edge in the line
reads 0 at tap 0, and it drives the encoder RTL itself.

The model and agree benches (``tdcmeas/modelbench.py``) run the three
mismatch decks of section 7 and the line deck once more in the coarse range
(``rngv = 1``, a 2 ns transient) through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, four ngspice processes side by side. The line deck
gives S from its START pin and line input crossings, the tree deck gives P
from the STOP pin and tree input crossings and L from the leaves, each
input buffer with its real load (R10). The sampler deck gives a[k] with the
real line in front and a leaf driver copy behind each clock. The
parameter file, ``tdc_model.params`` in the run folder, holds the nominal
times of the corner, so the systematic DNL of the blocks is kept (S2).

8.2 Model bench
---------------

The sample's mismatch runs give the sigmas: the cell delay sigma over D1 to
D15, the aperture sigma over the 16 samplers, and the tree's skew by level
(R7) from the added delay of each branch driver (2), group driver (4) and
leaf driver (16) against its parent, each as the sample standard deviation
of its differences to nominal. The branch level has one degree of freedom
in a sample, so its sigma is the roughest. The Monte Carlo
(``benches/tb_model_mc.sv``, 2000 trials, seed 7321) draws each cell delay,
each aperture time and each driver from its own normal distribution around
the model's nominal times, so leaves under one driver move together, and
reads the code edges from the model. It prints the mean and sigma of the
DNL of codes 1 to 14 against the trial's own LSB, and dnl_3sigma as the
worst code of \|mean\| + 3 sigma. The bench also prints the sigma at codes
3, 7 and 11, which sit across a group, a branch and a group boundary, and
beside them the change of the same code widths in the transistor sample
(from the block differences), so that the model's sigma can be held
against the spread of those codes over the samples. The mismatch rows of
section 7 take their figures from the same bench, so the three mismatch
decks run once a sample.

The planted fault of the STOP tree (one group driver's NMOS at 2 um for
8 um) moves leaves 4 to 7 late. In the fault run of sign-off run
ci-4c45941 it gave dnl_3sigma of 2.05 to 2.12 LSB at tt, 3.05 to 3.25 LSB at
ss_cold and 1.92 to 1.96 LSB at ff_hot, far above 0.7 LSB at every corner
(F5).

8.3 Agree bench
---------------

The agree bench runs the same decks with nominal devices at tt (the
mismatch pass taken out), sets the model from them and compares the
model's code edges with those of a whole-converter ramp over the span of the
ramp bench in 4 ps steps. The ramp keeps a 2 ps largest time step
(``tmax = 2p``), because at the ramp bench's 20 ps step tap 15 comes up to
16 ps late (section 2.5), more than half the 0.25 LSB limit. The model's
own ramp runs through the same encoder in 0.2 ps steps, and both sets of
edges go through the same analysis (``tdcmeas.transfer``). The first run,
``signoff sim signoff/tdc.toml agree --corner tt`` with the samplers before
section 7.5, gave the following figures.

==================================  ==============
Figure                              Value
==================================  ==============
START insertion S                   120.9 ps
STOP insertion P                    138.5 ps
LSB, model and ramp                 40.57 ps
Offset error (mean edge error)      -6.3 ps, -0.155 LSB
Worst edge error                    -0.205 LSB (edge 14)
Edge error less the offset          0.049 LSB
==================================  ==============

Every model edge is early, by 4.3 to 8.3 ps. The spread about the mean is
within the 4 ps quantisation of the ramp, so the error is an offset. Its
likely cause is the load that fired samplers put on the line: in the
converter all samplers fire at once, and the samplers below the START front
fire while their taps are still slewing, which slows the cells after them,
while the model's tap times come from the line with every sampler in
precharge. The limit is met with a margin of 0.045 LSB. The same run with
the enlarged latch devices of section 7.5 moved every edge about 11 ps
earlier in model and transistors alike and gave an offset error of -5.9 ps
(-0.145 LSB) and a worst edge error of 0.195 LSB, and sign-off run
ci-4c45941 (section 4.2) gave the same figures.


8.4 Nominal model row and the slipped driver
--------------------------------------------

The slipped-driver fault was caught on dnl_3sigma_model, which reran the
model bench at nine corner-samples and took 28 minutes of sign-off run
ci-4c45941 (section 4.2). It is now aimed at the own row
dnl_nominal_model, which needs one model run at tt without a mismatch
sample. The sign-off command sets an empty ``SIGNOFF_SEED`` for such a run
and leaves the kit's mismatch sections out of its header. The model bench
then runs the four block decks with the mismatch pass taken out, writes the
model's parameters from them and reads the DNL from the model's own fine
ramp in 0.2 ps steps over the span of the ramp deck. The row holds the worst
\|DNL\| to 0.2 LSB. A run with a sample does as before and prints no
dnl_nominal.

The block decks now instantiate tdc_core and load each block as the
converter does. The line deck holds the core's clock pins low, so the taps
see the samplers in precharge while the edge runs down the line. The tree
deck drives the core's clock pins with START held low, so the line is idle
and the samplers resolve settled taps; the LSB that scales its skew comes
from the line deck of the same sample. The bench starts the sampler deck
and runs the three short decks one after another beside it, so one model
run uses two ngspice processes.

The figures below come from
``signoff sim signoff/tdc.toml model --corner tt --schematic --samples 0``
on the work tree and on a scratch copy with
``tests/faults/driver_slip.patch`` applied (``patch -p1``). The core was
simulated from its schematic, because its layout is not drawn yet, so the
block times are schematic and the DNL is the model's.

==================================  ==================  ==================
Figure                              Clean               Slipped driver
==================================  ==================  ==================
Fine LSB, line deck                 27.79 ps            27.79 ps
START and STOP insertion            120.3, 138.5 ps     120.3, 138.5 ps
Spread of the leaf arrivals         0.001 ps            73.5 ps
Model LSB                           27.86 ps            27.36 ps
Model offset t0                     -212.0 ps           -204.7 ps
Model code errors                   0                   2
dnl_nominal (worst code)            0.024 LSB (1)       2.458 LSB (7)
Wall time of the run                99 s                91 s
==================================  ==================  ==================

The NMOS of the group 1 driver at 2 um delays leaves 4 to 7 by 73 ps, which
is 2.6 LSB at the shorter LSB of the core, so code edges 4 to 7 fall below
edges 2 and 3. Codes 2 and 4 vanish and code 7 spans 3.5 LSB. The fault
run fails the row by a factor of 12 and costs one model run of about
1.5 minutes instead of nine. The clean figure is close to the resolution of
the model's ramp (0.2 ps, about 0.014 LSB of DNL at this LSB). A group of
four leaves late by x moves its first edge down and widens its last code by
x, so the row fails for a systematic group skew above about 0.2 LSB, 5.6 ps
at this LSB.


9. Encoder bench and flow
=========================

9.1 Self-checking bench and reset test
--------------------------------------

``benches/tb_encoder.sv`` drives the model and the encoder RTL with START
and CLK at 250 MHz and one STOP a conversion, and works out each expected
code from the model's own edges (``code_edge``): bit k is the level of the
START clock at dt - e[k] in the range of that conversion, and a reference
decode written in the bench (majority of each bit with its neighbours, tap 0
uncorrected, first zero) gives the code, which a register clocked by clk
(``loop_code``, as a loop filter would take it) must hold a quarter period
after rising edge n + 3. The cases are a ramp in 1 ps steps in both
ranges, jumps both ways, a single bubble at every position 1 to 15 in both
ranges (each made by moving one aperture time of the model so that bit k
flips 0.4 LSB after bit k + 1), bubbles at tap 0, early STOPs from -1.7 to
-0.9 ns (t0 = 0 with ones above), a range change within a ramp, and reset
asserted mid-run for several cycles and for pulses between clock edges. Points
closer than 0.5 ps to a model edge are skipped and counted. The model's
parameter file of this bench holds fixed times of typical size with a
per-tap spread, because no corner bears on the logic.

``benches/tb_encoder_reset.sv`` starts with every input unknown and the
clock running, asserts reset and counts unknown code bits at every clock
edge from then on. A run of ``bash benches/encoder.sh`` on the work tree
gave 0 failures of 2661 checks (35 points skipped) and 0 unknown bits in
234 checks, in about 1.2 s. With the planted fault
(``tests/faults/majority_window_shifted.patch``, the upper neighbour of the
majority taken one bit too high) the bench counted 32 failures, all in the
single-bubble cases. Scratch copies with other slips were also caught: a
read one cycle early or late (251 and 253 failures), a constant 1 above
bit 15 (160), a decode mask error (138), and a missing asynchronous reset on
any register (1 to 2 failures, and 4 to 12 unknown bits in the reset test).
Sign-off run ci-4c45941 gave 0 failures and 0 unknown bits, and its fault
run 32 failures with the planted patch.

9.2 OpenROAD flow
-----------------

``flow/flow.sh`` runs the stock flow on ``tdc_encoder`` (``flow/config.mk``,
CORNERS = slow fast, 4 ns clock, fixed seed, two cores) to the finished
design, then loads it once per corner in OpenROAD with the flow's SPEF and a
5 % derate (``flow/timing.tcl``). The SDC (``flow/constraint.sdc``) gives
therm an input delay of 1.5 ns (max) and -1.5 ns (min) against the rising
edge, so setup is checked at the falling capture edge, code an output delay
of 1.0 ns (max) and 0 ns (min), and rst_n the release budget of code, so
recovery and removal are checked. At 500 MHz the thermometer inputs are left
out, because the latches settle after the falling edge at 1 ns (section
3.2), and the figure covers the register and output paths. Two runs from
scratch on the work tree gave the same layout and figures: 176 cells (36
registers), 0 routing violations, setup slack 0.546 ns (slow) and 0.529 ns
(fast), hold slack 0.250 ns (slow) and 0.203 ns (fast), and 0.172 ns of
setup slack at 500 MHz (the code output path at the slow corner), in about
75 s. Sign-off run ci-4c45941 gave the same figures. The platform's slow and fast Liberty are at 1.08 V, 125 C and 1.32 V,
-40 C, wider than the specification's corners, and are the only views of
these cells on this machine.

9.3 Latency as a register sees it, and the timescale
----------------------------------------------------

The encoder registers the code on rising edge n + 2 for a conversion whose
START is on rising edge n, so a loop filter register clocked by clk takes
it on rising edge n + 3, three periods after START. The earlier figure of
2.5 periods counted to the instant at which code changes and did not say
which edge a register uses. The encoder bench now reads ``loop_code``, a
register on clk, a quarter period after rising edge n + 3, and expects 0
where rst_n was low at any time from the capture of the conversion to that
edge. In scratch copies a read on rising edge n + 2 gave 254 failures and
on rising edge n + 4 gave 250, so the bench holds the latency exactly.

The model, the encoder and its co-simulation wrapper now share the
timescale 1ps/1fs, as do every bench and the encoder's own test. A loop
bench with no timescale of its own, compiled after them in the order
``model/tdc_model.sv rtl/tdc_encoder.sv`` and then the bench, takes
1ps/1fs, which Icarus reports as an inherited timescale. With the encoder at
1ps/1ps before, such a bench rounded a DCO's half-periods to whole
picoseconds.

The model's parameter file now defaults to ``model/params/tt.params``,
relative to the folder in which the simulator runs. The plusarg
``+tdc_params=FILE`` applies only to instances that leave PARAMS at that
default, and an instance given another PARAMS keeps its own file. The
encoder bench holds a second model instance with the ss_cold file and
checks that the plusarg leaves it alone, and ``benches/encoder.sh`` runs the
reset test without the plusarg. In scratch copies a model in which the
plusarg overrode every instance gave 1 failure, and a work tree without
``model/params/tt.params`` stopped the reset test at time 0.

``bash benches/encoder.sh`` on the work tree (model and encoder RTL in
Icarus) gave 0 failures in 2662 checks (35 points skipped) and 0 unknown
bits in 234 checks, and ``bash tests/encoder/run_encoder_test.sh`` (encoder
RTL alone) passed 746 checks. The planted majority-window fault still gave
32 failures.


10. Headroom redesign
=====================

The cell keeps its class: an NMOS pair on a tail from vbn steers the tail
current between two PMOS current-source loads from vbp, and vbp comes from a
plain mirror of iref into switched PMOS diode units. The redesign gives the
loads and the diode units a current density of about 22 uA/um, so that vbp
sits near 0.25 V at the slow conditions, and sizes the tail for four load
currents, so that the falling edge is quicker and the crossing moves down
from the rail. The fine range uses 3 of 13 diode units.

The design runs used the schematic core with 1.0 fF from every tap side to
ground, the wiring budget of the core with its samplers under the taps, in a
scratch copy of ``benches/dline.sp``. The committed deck carries no wiring,
because the extraction of the drawn core provides it. Every figure of this
section is schematic.

10.1 Ledger
-----------

The tap capacitance was taken two ways. The ``dline`` deck was run with 0,
1 and 2 fF on every tap side (fine and coarse transients of the deck at
20 uA, scratch copies, final sizes), which gives the LSB sensitivity and the
effective capacitance, LSB over sensitivity. Each device on a tap side was
then driven alone by a 0.7 V/ns ramp, with its other terminals at their
voltages at the crossing, and its mean current from 0.58 to 0.93 V gave its
capacitance. The drain devices were held off, so their figure is junction
and overlap capacitance, and the sampler was taken in precharge.

The following table gives the ledger of one tap side with the final sizes.

==================================  ========================  ============  ============
Part                                Size                      ss_cold       ss, 1.08 V,
                                                                            105 C
==================================  ========================  ============  ============
Load drains (XMLDP)                 3 x 3 um / 0.26 um        5.6 fF        5.7 fF
Pair drain (XMINN)                  2 x 1 um / 0.13 um        1.3 fF        1.3 fF
Next-cell pair gate (XMINP)         2 x 1 um / 0.13 um        2.8 fF        2.8 fF
Sampler input (XMIP)                0.8 um / 0.25 um          2.2 fF        2.1 fF
Wiring budget                                                 1.0 fF        1.0 fF
Sum of the parts                                              12.9 fF       12.9 fF
Effective, LSB over sensitivity                               14.7 fF       14.9 fF
Fine LSB at 0 / 1 / 2 fF added                                34.79 /       38.57 /
                                                              37.33 /       41.33 /
                                                              39.88 ps      44.10 ps
Sensitivity                                                   2.55 ps/fF    2.77 ps/fF
==================================  ========================  ============  ============

The effective capacitance exceeds the sum by about 2 fF. The single-device
ramps leave out the Miller share of the pair's gate-to-drain overlap, whose
two ends swing in opposite directions, and that is the likely rest. The load
drains are the largest part, because the 22 uA/um that keeps vbp up costs
about 3.7 fF a side over the former 1 um units. The LSB at
ss, 1.08 V, 105 C is 1.21 times the LSB at tt, so the centre at tt and the
capacitance a side set the slow-hot LSB together. The following table gives
the fine LSB at slow-hot that each tt centre allows, at the final current
and at the sensitivity above.

=====================  =================  ====================================
Fine LSB at tt         Fine LSB at        Capacitance that may still be added
                       slow-hot           a side at slow-hot, to 42 / 45 ps
=====================  =================  ====================================
30 ps                  36.4 ps            2.0 fF / 3.1 fF
34.0 ps (final)        41.3 ps            0.24 fF / 1.33 fF
37.0 ps                45.0 ps            none
=====================  =================  ====================================

A 30 ps centre needs about a third more current than the final design,
because the LSB follows about the square root of 1/IREF (section 10.2). A
sampler input pair of twice its present gate area adds about 2.2 fF a
side and takes the slow-hot LSB to about 47 ps, over the specification's
45 ps, and four times the area adds about 6.6 fF and 18 ps. At the final
current the sampler input can grow by about 1.3 fF a side (about 1.6 times
its gate area) before the slow-hot LSB reaches 45 ps. A larger sampler needs
more cell current, about a quarter more for twice its area at a 42 ps
slow-hot LSB, which takes the line past the power aim.

10.2 Attempts
-------------

Each attempt was a scratch transient of the ``dline`` deck's fine and
coarse runs (ngspice on copies of the cells, schematic core, 1.0 fF a side),
at tt and at ss, 1.08 V, 105 C (slow-hot below), with IREF of 18, 20 and
22 uA where f is given. Power is the line and bias at rest at tt. The
starting point gave 31.4 ps, a ratio of 1.92, a crossing of 0.74 to 0.76 of
the supply and 19.6 mV/ps at tt, and 37.4 ps, 1.76, 0.80 to 0.86, 6.7 mV/ps
and vbp of 0.119 V at slow-hot.

1. Tail of nine units (three load currents). The slow-hot slope rose to
   11.2 mV/ps, but the crossing stayed at 0.76 to 0.82 and the ratio fell to
   1.64.
2. Pair of two 1 um fingers on top of 1. The crossing at tt came to 0.56 to
   0.66 and the slope to 29.4 mV/ps; slow-hot gave 42.1 ps, a ratio of 1.70,
   a crossing of 0.68 to 0.70 and vbp of 0.119 V. f was 0.41 at tt.
3. Load and diode units of 2 um, 11 and 5 units, 300 uA mirror. vbp rose
   to 0.229 V at slow-hot, but the ratio fell to 1.58 at both conditions and
   the fine LSB rose to 36.4 ps at tt.
4. Load current cut to 120 uA with a tail of four load currents. The fine
   LSB rose to 43.1 ps at tt and 49.0 ps at slow-hot, and the crossing
   alternated from tap to tap (0.40 and 0.66 of the supply at tt). Pair
   fingers of 2 um on top of it gave 59.3 ps at tt.
5. Units of 1.5 um, tail of three and four load currents. Slow-hot gave
   40.2 to 40.8 ps and a ratio of 1.84 to 1.85, with a crossing of 0.69 to
   0.74 and vbp of 0.178 V.
6. Units of 2.5 um with the tail as a switch (eight load currents). vbp was
   0.263 V at slow-hot and f was 0.53 to 0.54 at all four conditions run, so
   the ratio held at 1.575 to 1.601 with 8/3 units. With 13/3 units the
   ratio was 2.01 at tt and at slow-hot, but the coarse tap delays alternated
   by up to 35 % (crossing 0.23 to 0.67 at tt), because a tail in triode lets
   the input common mode through.
7. Pair of three 1 um fingers on 6. The slow-hot crossing came to 0.60 to
   0.66, but the fine LSB rose to 45.2 ps there and the coarse delays
   alternated by 40 %.
8. Tail of two load currents in saturation and a pair of four 1 um fingers.
   The tail node stayed above 0.2 V at the crossing, yet f was 0.45 and the
   fine LSB 46.9 ps at tt and 52.3 ps at slow-hot.
9. Units of 3 um at 200 uA with the tail as a switch. 33.1 ps and 64.0 ps
   at tt, 40.2 ps and a ratio of 1.89 at slow-hot, but a crossing of 0.70 to
   0.78 and coarse delays alternating by 29 %, at 6.0 mW.
10. Units of 3 um at 200 uA with a tail of four load currents, the result
    below. The coarse tap delays vary by at most 18 %, the crossing is 0.74
    to 0.81 at slow-hot and the slope 14.3 mV/ps.
11. Tail fingers of 4 um on 10. 33.5 ps at tt, and 40.8 ps, a crossing of
    0.72 to 0.79 and 15.3 mV/ps at slow-hot, but the coarse delays vary by
    21 % at tt. Not taken.
12. Tail at L = 0.5 um on 10. 41.7 ps, a crossing of 0.76 to 0.82 and
    12.5 mV/ps at slow-hot, worse than 10.

The fixed part f stayed between 0.34 and 0.61 wherever it was measured. Over 18 to
22 uA the fine LSB follows about the 0.4th to 0.6th power of 1/IREF, not
1/IREF, so the count ratio was set from the measured ratio (13/3) rather
than from 2.2.

10.3 Result
-----------

The following table gives the ``dline`` figures of the final sizes from
``signoff sim`` of a scratch configuration holding the five conditions and
the deck with 1.0 fF on every tap side (``-j 2``). Power is the line and
bias at rest at tt, from the scratch transients of section 10.2; the rest of
the converter adds about 0.5 to 1 mW.

=======================  =======  =======  =======  ===========  ===========
Figure                   tt       ss_cold  ff_hot   ss, 1.08 V,  ss, 1.32 V,
                                                    105 C        105 C
=======================  =======  =======  =======  ===========  ===========
Fine LSB (ps)            34.03    37.33    31.03    41.33        37.37
Coarse LSB (ps)          66.02    71.25    59.76    78.27        71.00
Ratio                    1.940    1.909    1.926    1.894        1.900
Ratio at 18 / 22 uA      1.944 /  1.914 /  1.927 /  1.902 /      1.903 /
                         1.936    1.904    1.924    1.886        1.898
Fine LSB at 18 / 22 uA   35.55 /  39.01 /  32.37 /  43.09 /      38.97 /
(ps)                     32.71    35.87    29.87    39.81        35.98
Crossing, fine (of vdd)  0.66 to  0.75 to  0.56 to  0.74 to      0.66 to
                         0.69     0.82     0.66     0.81         0.68
Slope, fine (mV/ps)      29.3     15.3     38.2     14.3         29.5
Crossing, coarse         0.38 to  0.53 to  0.31 to  0.50 to      0.37 to
                         0.68     0.72     0.63     0.70         0.66
f fine / coarse          0.59 /   0.58 /   0.60 /   0.61 /       0.60 /
                         0.57     0.56     0.59     0.57         0.59
vbp fine / coarse (V)    0.393 /  0.240 /  0.559 /  0.260 /      0.464 /
                         0.552    0.382    0.740    0.429        0.643
Settling (conversions)   1        1        1        1            1
Fine INL (LSB)           0.012    0.051    0.039    0.038        0.008
Power, line and bias     6.0 mW
=======================  =======  =======  =======  ===========  ===========

The specification's rows hold at every condition: the fine LSB is within 20
to 45 ps and the ratio within 1.8 to 2.2, also at 18 and 22 uA. The design
centre holds at tt (34.0 ps against 30 +- 4 ps, 66.0 ps against
60 +- 8 ps), the slow-hot fine LSB is 41.3 ps against 42 ps, and the ratio
lies within 1.85 to 2.15 everywhere. The slope is at least 14.3 mV/ps at
every tap and condition, and the range step settles within one conversion.

The following aims are not met, and the reasons stand in section 10.2:

- The crossing stays above 0.65 of the supply at every condition but ff_hot
  (0.82 at ss_cold). The pair would need three or more fingers,
  which takes the slow-hot LSB past 45 ps at this current.
- f is 0.56 to 0.61 against 0.25. The falling edge is set by the pair as much
  as by the tail, so the LSB follows about the square root of 1/IREF. The
  ratio is nevertheless flat (1.89 to 1.94) because f hardly moves with the
  corner.
- The tail is in triode at the crossing at the slow conditions. At
  ss, 1.08 V, 105 C its drain sits at 0.076 V at the crossing of tap 8, with
  vbn at 0.735 V, and the loads of the taps that cross highest (0.81 of the
  supply) have about 0.2 V across them, at the edge of saturation.
- vbp is 0.240 V at ss_cold against 0.25 V. The bias units would need about
  5 % less current a unit, which costs about 3 % of LSB at tt.
- The power of the line and bias at rest is 6.0 mW at tt, so the converter
  will be near 6.5 to 7 mW against the aim of 6 mW (limit 8 mW). The line
  draws about 270 uA a cell at rest against 200 uA of diode-unit current.
- The coarse tap delays vary by up to 18 % between neighbours at tt
  (coarse INL 0.18 LSB), because the coarse range starts from a low
  crossing at tap 0 and settles down the line.

The committed deck, without the wiring budget, gave the following figures
(``signoff sim signoff/tdc.toml dline --corner tt,ss_cold,ff_hot
--schematic -j 2``, which also runs each corner at 105 C and 1.08 and
1.32 V). Every row of the configuration on the dline bench was met on the
schematic.

=============================  ========  ========  ========  ========  ========
Figure                         tt        ss_cold   ff_hot    ss, 1.08  ss, 1.32
                                                             V, 105 C  V, 105 C
=============================  ========  ========  ========  ========  ========
Fine LSB (ps)                  31.78     34.79     29.15     38.57     34.63
Coarse LSB (ps)                61.07     65.55     55.67     72.01     65.13
Ratio                          1.922     1.884     1.910     1.867     1.880
Crossing, fine (of vdd)        0.68 to   0.74 to   0.56 to   0.73 to   0.67 to
                               0.69      0.84      0.65      0.82      0.68
Slope, fine (mV/ps)            31.0      16.1      40.9      15.0      31.5
f fine / coarse                0.60 /    0.60 /    0.61 /    0.62 /    0.61 /
                               0.57      0.56      0.60      0.57      0.59
Settling (conversions)         1         1         1         1         1
=============================  ========  ========  ========  ========  ========

The planted range-pin fault (``tests/faults/range_pin_inverted.patch``) was
written for eight diode units. It is redone on the 13 units: the three fine
units go on rng and the ten others on vdd, in ``cells/tdc_bias.spice`` and in
the layout script's switch table alike, so that its build redraws the core
with the fault.

10.4 Drawn core and the extracted taps
--------------------------------------

The core, ``tdc_core``, is drawn by ``layout/tdc_core.py``: the line of
``layout/tdc_delayline.py`` with the sizes above (finger widths and counts
are constants at the top of that script), and below it 18 samplers of
``layout/tdc_sampler.py`` at the 5 um cell pitch, the outer two in
precharge with their inputs on vdd. Each sampler hangs from the line's vdd
rail, so the two rails and wells merge, and its vss rail reaches the line's
vss rail through a strap at the output end. The first drawing of the new
sizes passed DRC and LVS as it stood.

Cause of the first failure. The first extraction of the core, with the
sampler pair at twice its area (1.6 um by 0.25 um) and the taps on
Metal2, gave 5.13 fF (tp) and 4.35 fF (tn) of wiring a tap side, and a
fine LSB of 49.6 ps at ss, 1.08 V, 105 C (``signoff sim
signoff/tdc_core.toml dline --corner ss_hot``), against the locked 45 ps.
The ledger had counted 1.0 fF of wiring. The extracted capacitors of tap 8
(tp side) show where it lies: 1.0 fF to vdd (the load source strips of the
PCell beside the drain strips, and the rails), 0.77 fF to vss and the
substrate, 0.6 fF to tn of the previous tap (its gate route and landing
beside the pair), 0.49 fF to its own partner, and 0.3 fF each to vbp and to
the cell tails. Most of it is the contact strips of 3 um devices and the
crossings that every tap must make, not the run to the sampler.

Each following attempt was one extraction and one ``dline`` run at
ss, 1.08 V, 105 C (``signoff sim signoff/tdc_core.toml dline --corner
ss_hot``), all extracted.

==============================================  ==========  =========  =======  ==========
Attempt                                         Wiring, tp  Fine LSB   Ratio    Slope
                                                (fF)        (ps)                (mV/ps)
==============================================  ==========  =========  =======  ==========
1. Taps on Metal4 over the loads and samplers   4.81        49.1
2. 1 on 1, sampler pair back at 0.8 um          4.78        46.9
3. 2 with load and diode units of 2 um          4.38        45.9
4. 2 with a 1.5 um pair and 220 uA              4.65        44.5       1.93     7.8
5. 2 with units of 2.5 um and 220 uA            4.58        44.8       2.13     14.9
6. 2 with 240 uA                                4.78        43.2       1.99     13.1
7. 5 with 240 uA                                4.58        42.8       2.14     14.5
8. 6 with the run leaving from the lower end    4.28        42.0       1.98     13.2
   of a load drain strip
9. 8 with 260 uA (design centre below, undone  4.28        40.6       1.97     12.7
   in section 10.8)
==============================================  ==========  =========  =======  ==========

Fix. The taps run down on Metal4, the sampler input pair stays at
0.8 um by 0.25 um, and the bias mirror gave 240 uA (24 fingers against
the reference's 2) instead of 200 uA; attempts 8 and 9 below come later. The narrower pair of attempt 4 halved
the slow-hot slope, and the 2.5 um units of attempt 7 raised the ratio
towards 2.2, so the chosen design keeps the cell of section 10.3 at the
higher current. At 240 uA vbp is 0.23 V at ss, 1.08 V, 105 C, below the
0.25 V that the redesign aimed at, and a short whole-converter ramp at tt
(41 conversions and 20 jumps, extracted core) drew 7.37 mW against the
specification's 8 mW. The wiring stays above its own 1.0 fF row; reaching it
needs a cell whose drains are not 3 um contact strips beside supply strips,
which the headroom of section 10.3 rules out at this pitch.

The same short ramps (``signoff sim signoff/tdc.toml ramp`` with the span
and rate set by ``--at``) took 12.7 s of CPU a conversion at tt and 11.8 s
at ss_cold on the extracted core, against 9.9 to 11.2 s with the former
extracted line.

Where the wiring lies. With the two-stage sampler the extraction gave
4.52 fF (tp) and 3.94 fF (tn) a tap side (run ci-7aeb866). Three scratch
extractions of tap 8 took parts away to see what each costs: without the
samplers (the Metal4 runs still drawn down to their pins) 4.12 and 3.55 fF,
and without the samplers and the Metal4 runs (the taps labelled on their
upper stacks) 3.19 and 2.67 fF. So the samplers' own wiring costs about
0.4 fF a side, the Metal4 runs about 0.9 fF, about half of it as coupling to the
partner and to the previous tap's complement, whose runs lie 2.5 um away on
each side, and the rest, about 3.2 fF (tp) and 2.7 fF (tn), lies in the
cell: the load drain strips beside the vdd strips of the 3 um fingers
(0.87 fF to vdd), the pair's drain and tail strips (0.26 fF to the tail),
the gate landings of the next cell, where tp(k) and tn(k) cross (0.23 fF
partner coupling, counted twice) and tn(k-1) meets the drain of its own
pair (0.34 fF), and 0.59 fF to the substrate. The in-cell part alone is
three times the row's 1.0 fF; each of its terms follows from the device
sizes that the headroom of section 10.3 asks for, so the row stays out of
reach at this pitch and is listed with its best figure.

Attempt 8 takes the sampler run from the lower end of a load drain strip
(the strip under the run for tp, the outer strip for tn) instead of from
the tap vias above the loads, so that the Metal4 run no longer crosses
the 3 um load band. Two other scratch extractions were worse: the jumps
on Metal5 instead of Metal3 (5.03 fF, the extra via stacks couple to the
neighbouring taps) and the runs on Metal5 from the lower strip end
(4.36 fF). Attempt 8 passed DRC and LVS and gave 4.28 fF (tp) and 3.75 fF
(tn), a fine LSB of 35.0 ps at tt (coarse 70.5 ps, ratio 2.01) and
42.0 ps at ss, 1.08 V, 105 C (``signoff sim signoff/tdc_core.toml dline``,
extracted), against 35.5 and 42.6 ps before.

Design centre. With attempt 8 the fine LSB at tt was 35.0 ps against the
centre's 30 +- 4 ps, and the coarse LSB 70.5 ps against 60 +- 8 ps. A
further 1 ps needs about 0.45 fF less a side, which the terms above do not
give, or about 6 % more line current (the LSB follows about the square
root of 1/IREF, section 10.2). At tt the core and the input buffer draw
5.61 mA before START (scratch copy of the dline deck with the supply
current measured at 0.45 ns, extracted), 6.7 mW of the 7.4 mW that the
ramp measures; by count the line and its bias carry about 4.7 mA of it
(18 cells with one load side on at 240 uA, and the bias branches). The
mirror's fingers are 10 uA each, so the next step is 26 fingers, 260 uA:

=================================  =========  ==========  =======  ===========
Bias into the diode                Fine LSB   Coarse LSB  Ratio    Power at tt
                                   at tt      at tt                (short ramp,
                                                                   analog top)
=================================  =========  ==========  =======  ===========
240 uA (24 fingers, attempt 8)     35.0 ps    70.5 ps     2.01     7.39 mW
260 uA (26 fingers)                33.7 ps    67.9 ps     2.01     7.74 mW
=================================  =========  ==========  =======  ===========

The LSBs come from ``signoff sim signoff/tdc_core.toml dline --corner tt``
and the power from a short ramp at tt (``signoff sim signoff/tdc.toml ramp
--corner tt --at dtlo=-100p --at dthi=-20p``, 41 conversions and 20 jumps,
extracted core), which gave 7.3896 mW at 240 uA against 7.389 mW from the
whole ramp of run ci-7aeb866. The precedence of the redesign puts the LSB
centre before the power aim of 6 mW, which 240 uA missed as well, so the
bias was set to 260 uA. Those power figures are the analog top's alone;
with the encoder counted, 260 uA puts the whole converter over the
specification's 8 mW, and the bias is back at 240 uA (section 10.8), with
the fine and coarse LSBs at tt outside the design centre.

10.5 Ramp span of each corner
-----------------------------

The ramp used one span for every corner, wide enough for the corner with
the earliest first edge and the one with the latest last edge. With the
drawn core the offset t0 moves by about 100 ps from ss_cold to ff_hot, so
one span would cost 392 conversions a run where each corner needs 310 to
370. The ramp bench therefore takes the span of its corner from a table in
``tdcmeas/rampbench.py``, the deck's own span is the union of the three,
and a span that a row sets (the early-STOP case) stands over both.

Cause of the failure. The first table was set from the model at each
corner, set by nominal block runs (``signoff sim signoff/tdc.toml model
--corner C --samples 0``), with 2.4 LSB to spare. In the first whole run on
the drawn core the ramp at ss_cold gave no figures: it ended 1.95 LSB above
its last edge, not 2.0. The ramp runs at a 20 ps largest time step, which
puts its code edges up to 16 ps late against the 2 ps runs that set the
model (section 2.5), and at ss_cold its edge 15 lay 13 ps (0.34 LSB) later
than the model's. The ramps at tt and ff_hot gave their figures, with
2.2 LSB to spare at the top.

Fix. The spans now hold about 2.6 LSB on each side of the edges that the
whole-converter ramps gave at tt and ff_hot, and of the model's first edge
and the ramp's last edge at ss_cold: -286 to 408 ps at tt, -396 to 372 ps at
ss_cold and -240 to 396 ps at ff_hot, 348, 385 and 319 conversions. The
bench's tests check that each corner takes its own span, that the deck's
span holds all three and that a span set by the run stands.

10.6 Sampler aperture spread at ss_cold
---------------------------------------

Failure. In sign-off run ci-52cf343 the model bench gave a fine-range DNL
at 3 sigma of 1.42, 1.17 and 1.32 LSB at ss_cold (three samples), against
the specification's 0.7 LSB, with a sampler aperture sigma of 0.25 to
0.31 LSB (10 to 12 ps). At tt and ff_hot the same bench gave 0.22 to
0.30 LSB, with aperture sigmas of 0.031 to 0.041 LSB, and the cell and skew
sigmas held their shares at every corner (cell 0.009 to 0.044 LSB, skew
0.014 to 0.035 LSB). The row was met by the former line (0.608 LSB at
ss_cold), so the redesigned core fails it.

First reading, from the figures alone. The spread comes from a few samplers in
each sample whose flip moves by 18 to 30 ps (samplers 1, 3, 12 and 15 of
the first sample), not from a broad spread, and the sampler deck counted
167 to 208 runs in which a latch had not decided 1 ns after the last tap
crossed, against 16 to 23 at tt and 29 to 39 at ff_hot. The taps of the redesigned cell
cross at 0.74 to 0.82 of the supply at ss_cold, where the StrongARM's
input pair is far into strong inversion, so its drains fall quickly and
regeneration starts from a small difference, slowly and with the latch's
own mismatch in control. A time shift of 25 ps is an input offset of
about 400 mV at the tap slope of 15 mV/ps, which no threshold mismatch
gives; it is a slow decision, and in the converter such a sampler is
undecided at the capture edge near its flip. The waveforms further below
show why the decision does not finish.

Attempt. The sampler's tail was taken back to 1.5 um (two 0.75 um
fingers, drawn with the latch band kept in place, DRC and LVS clean):
``signoff sim signoff/tdc.toml model --corner ss_cold --schematic
--samples 2`` gave 0.24 LSB of aperture sigma and 1.55 LSB at 3 sigma,
against 0.34 and 1.82 LSB with the 3 um tail in the same scratch run, so
the tail is not the cause and the change was not kept.

Second attempt. The equaliser was replaced by two 0.2 um PMOS that
precharge the pair drains to vdd, as in the usual StrongARM, so that the
pair first discharges them by a threshold before the regenerating NMOS
conduct. The same schematic command on two scratch clones, side by side,
gave the following figures at ss_cold.

==========================  =============  ===============  ==============
Sampler                     Offset sigma   Aperture sigma   DNL, 3 sigma
==========================  =============  ===============  ==============
drains equalised (drawn)    171 / 199 mV   0.29 / 0.34 LSB  1.62 / 1.82
drains precharged to vdd    149 / 140 mV   0.26 / 0.24 LSB  1.56 / 1.48
==========================  =============  ===============  ==============

The precharge took only 15 to 30 % off the offset, far from the factor of
two that the row needs, and it left 140 to 175 undecided runs, so it was
not kept either.

Waveforms. The model bench on the schematic core (``signoff sim -j 1
signoff/tdc.toml model --corner ss_cold --schematic --samples 2``) gave
dnl_3sigma of 1.62 and 1.82 LSB, an aperture sigma of 0.290 and 0.337 LSB
(9.96 and 11.56 ps at a 34.3 ps LSB), an offset sigma of 171 and 199 mV and
126 and 127 undecided runs. Its nominal pass alone, where the 16 samplers
are identical, gave apertures in two groups, -46 to -50 ps and -59 to
-63 ps (spread 16.9 ps), and a nominal model DNL of 0.39 LSB. The spread is
therefore not a threshold mismatch.

The StrongARM's own nodes were then saved in copies of the sampler deck,
nominal devices, with every clock set at one aperture time before its tap
crossing (-62, -55 and -48 ps). At the clock edge tn is near 1.0 V and tp
near 0.3 V. The tail node starts at 1.12 V and takes 20 to 30 ps to
fall, and the drains start to fall 30 to 40 ps after the clock crossing,
while the tap crosses. Where the n side leads, tn falls below the pair's
threshold about 45 ps after the crossing and turns XMIN off before the
latch has resolved. Far from the flip reset_n stops at 0.27 to 0.46 V
instead of 0 V. Near the flip (samplers 0 and 3 at -48 ps) reset_n stops at
0.44 to 0.46 V, set_n droops to 0.70 V and recovers only to 0.86 V 0.8 ns
later, and drain_n climbs back from 0.12 to 0.42 V as XMIN turns off.
Neither output is then a logic level, and the NAND latch reads q by its
own threshold (0.39 and 0.56 V at the end of the run, read as a late clock
although the n side led). The decision thus moves over a band of 10 to
15 ps in which both outputs hang. In the same runs every fired sampler
delayed the later taps by about 3.3 ps each (tap 15 crossed 48 to 51 ps
later than in the probe run), and by how much depends on whether the
earlier outputs hang, so the bisection, which moves all 16 clocks at once,
lands at either end of the band. Where the p
side wins, tp keeps rising and set_n falls to 0 V within 0.2 to 0.3 ns.

A scratch deck of one sampler on ideal tap waveforms (tap 8 of the probe
run, driven as a current into 14.7 fF, so that kickback stays on the tap;
24 samplers of one mismatch draw, seed 1, bisected on the StrongARM outputs)
gave the same hanging outputs on the n side. Its decision time far from the
flip was 0.17 ns on the p side, and near the flip it grew with a time
constant of about 0.26 ns, the latch's regeneration at ss_cold. With the
tap held apart from the rest of the line, the sample's aperture sigma was
only 1.44 ps (1.49 ps when read from q), or 21 mV at 15 mV/ps. The
threshold mismatch of the sampler is therefore far below the 140 to 200 mV
that the sampler deck reports, and the ss_cold spread comes from the
hanging n-side decision together with the tap delays that it causes in the
line.

The following table gives the attempts. The single-sampler sweeps are
scratch decks of nominal devices with one sampler for each clock time in
one transient, and "window" is the span of clock times in which the
StrongARM outputs differ by less than 0.5 V after 0.5 ns.

=========================================  ===================================================
Attempt (ss_cold, schematic)               Result
=========================================  ===================================================
0. Cell as drawn                           Single-sampler sweep: flip at -53 ps, window about
                                           14 ps, n side outputs 0.5 to 0.6 V apart after 1 ns.
1. Tail 0.5/1 um (current-limited)         Flip at -165 ps, decision 0.37 ns far from the
                                           flip, window about 45 ps even after 1 ns.
2. Tail 1/0.5 um                           Flip at -84 ps, window about 26 ps, n side outputs
                                           0.55 to 0.77 V apart after 1 ns.
3. Regenerating pair 2/0.26 um             Window about 23 ps, n side outputs 0.45 to 0.55 V
                                           apart after 1 ns.
4. Drains precharged to vdd (two           Window about 15 ps, n side outputs 0.58 to 0.64 V
   0.2/0.13 um PMOS) in place of XMEQ      apart after 1 ns. Single-sampler mismatch deck:
                                           1.62 ps against 1.44 ps for the cell as drawn.
5. Hold pair 0.5/0.26 um from set_n and    Both decisions reach full swing after 1 ns, but
   reset_n straight to the tail, gates     the window after 0.5 ns is about 30 ps. Model bench,
   cross-coupled                           sample 1 (command above): the mismatch pass used
                                           all 18 steps, samplers 5 and 12 were not bracketed
                                           and the others spread from -38 to -90 ps. The run
                                           was stopped without a DNL figure. Not kept.
=========================================  ===================================================

No attempt was kept, so the sampler, its layout and the tap load are
unchanged, and the slow-hot LSB was not run again. A weaker tail slows the
decision and widens the band. A larger latch or a drain precharge leaves the
n side hanging, because the pull-down of the winning side still runs through
the pair device that the falling tap turns off. The hold pair completes the
decision of a lone sampler, but in the core it did not give resolved
apertures.

Open. The sampler must finish its decision before the falling tap turns its
pair device off, about 45 ps after the crossing at ss_cold, or hold it
without that device. Candidates are a two-stage (double-tail) sampler whose
latch has its own tail and does not draw through the input pair, and a
lower tap crossing at the slow corner. The sampler deck also needs to report
a sampler whose outputs hang at the end of a run apart from its decision,
since q alone reads a hanging pair of outputs as either value.

Fix. The StrongARM was replaced by a two-stage sampler
(``cells/tdc_sampler.spice``). The first stage is the input pair on a
clocked tail, with its drains precharged to vdd by two PMOS. Each drain
drives one input of a NOR gate, and the two NOR gates are cross-coupled, so
both outputs (set and reset) sit low in precharge and the side whose drain
falls first rises and shuts the other out. The NOR gates are powered from
the rails and draw nothing through the input pair, so the decision
completes and holds after the falling tap has turned its pair device off.
A small NMOS from each drain to the tail, gated by that side's output,
takes a winning drain that stopped part way on down to the tail. Two
inverters with a low trip point feed set_n and reset_n to the NAND
set-reset latch of the former cell, which holds q and qb through the next
precharge. The ports and the sense are unchanged.

The second stage has no tail of its own, so it needs no clock inverter. A
double-tail second stage (PMOS tail on the inverted clock) was tried first
in a scratch single-sampler deck. Its 0.6/0.3 um clock inverter released
the latch tail only as the first drain finished falling, both drains were
low before set and reset rose, and the latch resolved from its own
imbalance, to the wrong side for early clocks. A NOR set-reset latch on set
and reset took 0.48 ns to q at ss_cold through its two-high PMOS, so the
inverters and the NAND latch were kept instead.

The following table gives the sizes.

=====================  ==================  =========================================
Devices                Size (um)           Reason
=====================  ==================  =========================================
Tail                   2/0.13, 2 fingers   clk load below that of the former cell
Input pair             0.8/0.25            input load as the former cell
Drain precharge        0.3/0.13            outpulls the hold switch at precharge
Hold switches          0.3/0.13            light load on set and reset
NOR NMOS               0.4/0.13            hold set and reset low in precharge
NOR PMOS (two-high)    1.2/0.13            set rises in about 70 ps at ss_cold
Inverters              0.6/0.13 N,         low trip point
                       0.2/0.13 P
NAND latch             0.4/0.13            as the former cell
=====================  ==================  =========================================

The model bench on the schematic core gave the following figures
(``signoff sim -j 1 signoff/tdc.toml model --corner C --schematic
--samples 2``). Each cell gives samples 1 / 2.

==============================  ===============  ===============  ===============
Figure (schematic)              ss_cold          tt               ff_hot
==============================  ===============  ===============  ===============
DNL at 3 sigma (LSB)            0.613 / 0.339    0.341 / 0.143    0.346 / 0.225
Aperture sigma (LSB)            0.116 / 0.042    0.070 / 0.020    0.052 / 0.018
Offset sigma (mV)               69.8 / 25.3      68.6 / 19.9      63.1 / 21.8
Undecided runs                  15 / 19          0 / 0            0 / 0
Nominal DNL (LSB)               0.126            0.032            0.115
Nominal aperture spread (ps)    7.18             1.33             3.71
==============================  ===============  ===============  ===============

The run without mismatch gave one undecided run at ss_cold and none at tt
and ff_hot. The nominal apertures at ss_cold lie in one group, 7.18 ps
wide against 16.9 ps in two groups for the former cell. The row
mismatch_aperture (0.025 LSB) is still missed at every corner, as it was
with the former cell. Sample 1 gives nearly the same input-referred offsets
at ss_cold and tt (about 100 mV on samplers 0, 2, 4 and 8), so they are
offsets of that draw and not bisection noise. Their cause was not found.
The bench's offset takes in the line's mismatch wherever it moves the tap
crossing level. In a scratch deck with ideal taps (nominal devices), 20 mV
more on both taps moved the flip by 2.3 ps, and by 3.0 ps for the former
cell, so a share of the figure may come from the line.

A copy of the sampler deck of sample 2 that printed every undecided run
(stopped after its mismatch pass) printed three, each within 0.1 ps of the
sampler's flip, with q at 0.36 to 0.72 V. The second stage regenerates
slowly at its metastable point, probably because its NMOS and PMOS are
both near threshold at 0.54 V and -20 C. A scratch deck with static inputs
at 0.85 V (nominal devices) gave q 0.89, 0.53 and 0.37 ns after the clock
for 1, 10 and 30 mV, a time constant of about 150 ps.

A scratch deck of 12 samplers on copies of the ideal tap 8 (ss_cold
mismatch, seed 11, clock in 1.5 ps steps) gave a flip sigma of 1.16 ps
(0.034 LSB) over the 9 samplers whose decision is monotonic in the clock
time. The other 3 decided late, then early, then late again over one or
two steps. Nominal devices on the same taps, with the clock 75 ps after the
flip, gave 0.125 ns from the clock to set and 0.335 ns to q, against
0.090 ns to set_n and 0.324 ns to q for the former cell in the same deck.
Within 0.75 ps of the flip q took up to 0.94 ns.

The input and clock loads were taken from a small-signal run at ss_cold
(clk low, inputs at 0.85 V, schematic). The clk pin is 2.78 fF (3.48 fF for
the former cell), and each input is 1.05 fF (1.00 fF). The slow-hot fine
LSB (``signoff sim -j 1 signoff/tdc.toml dline --corner ss_cold
--schematic``) is 38.03 ps at 1.08 V and 34.23 ps at 1.32 V, against 38.05
and 34.25 ps with the former cell.

Drawn. The two-stage sampler was then drawn (section 5.4), and the core
passes DRC and LVS with it. In sign-off run ci-7aeb866 (extracted core,
three mismatch samples a corner) the model bench gave a fine-range DNL at
3 sigma of 0.333 to 0.477 LSB at ss_cold, against 1.16 to 1.41 LSB with
the StrongARM in run ci-f6180d2, so the specification's row is met at every
corner (table in the datasheet, section 5). The sampler deck still counted
26 to 48 undecided runs a sample at ss_cold and none at tt; the ones
inspected on the schematic lay within 0.1 ps of a flip, where the second
stage regenerates slowly, and those of this run were not inspected. The
whole-converter ramp at ss_cold gave a worst DNL of 0.077 LSB, against
0.158 LSB with the StrongARM, and 8 of 20 jump errors at 500 MS/s against
19. The aperture sigma is 0.050 to 0.085 LSB at ss_cold and 0.027 to
0.050 LSB at tt (offset sigma 31 to 53 mV and 26 to 49 mV), so the own
row mismatch_aperture stays missed at every corner. Open: a faster second
stage at ss_cold, the cause of the large offsets of some samplers, and the
effect on offset of the two cross-couplings, which are drawn as poly
jumpers of unequal length.

10.7 Model edges at the shorter LSB
-----------------------------------

Failure. The agree bench of run ci-52cf343 gave a worst code edge 9.7 ps
from the whole-converter ramp at tt (0.267 LSB at the 36.1 ps LSB, against
the specification's 0.25 LSB) and an offset error of -6.3 ps. The former
line met the row at 0.195 LSB (7.9 ps at 40.6 ps), so the row is lost by
the shorter LSB, as the review of the plan foresaw, and not by a larger
edge error.

Cause. The block decks that set the model load the line with the drawn
samplers in precharge, and the sampler deck clocks each sampler near its
own flip while the others fire at other times. In the converter every
sampler fires at once, about 64 ps before the tap that sets the code
crosses, so the samplers on that tap and the one before it have fired
while it crosses, and their inputs load it. A scratch copy of the agree
bench's sampler deck (nominal devices, tt) with all 16 clocks fired at the
flip instant of one sampler, one run a tap, gave the tap crossing 1.27 ps
(tap 0), 2.65 ps (tap 1) and 3.10 to 3.28 ps (taps 2 to 15) later than with
every sampler in precharge, about half the offset error.

Fix. The sampler deck's nominal pass ends with those 16 runs, each
stopped 100 ps after its tap's probe crossing, and prints the delay as
fired<k>_nom_ps; the model bench adds it to the nominal aperture, so the
model's aperture is taken against the line run's taps. The runs add about
a minute of CPU at tt. ``signoff sim signoff/tdc.toml agree --corner tt``
on the extracted core then gave the following edge errors (model less
transistors, transistor ramp in 4 ps steps at a 2 ps largest time step).

===========================  ===============  ===============
Figure                       Run ci-52cf343   With the fix
===========================  ===============  ===============
Offset error                 -6.34 ps         -3.23 ps
Shape error                  0.093 LSB        0.090 LSB
Worst edge (edge 15)         9.70 ps          6.50 ps
Worst edge in LSB            0.267 LSB        0.179 LSB
===========================  ===============  ===============

The row is met with 0.07 LSB to spare. With the two-stage sampler
(section 10.6) sign-off run ci-7aeb866 gave a worst edge of 3.1 ps
(0.088 LSB, edge 6), an offset error of -0.9 ps and a shape error of
0.061 LSB. Edge 15 still lies 3.7 ps beyond
the others (0.18 LSB against 0.07 to 0.11 LSB), which points at the last
cell or the last leaf, where the line's end dummy and the tree's outer
leaf differ from the rest. The nominal model's DNL at tt (``signoff sim
signoff/tdc.toml model --corner tt``) is 0.034 LSB with the fix, against
0.055 LSB in run ci-52cf343.

10.8 Power of the whole converter
---------------------------------

Failure. The ramp bench's power was -I(VDD) times vdd of the analog top
alone, because the encoder runs in Icarus on the replayed sampler outputs
(section 4.4) and draws nothing there. The encoder sits behind the IP's
clk, rst_n and code pins and draws from the same vdd, so the
specification's power row holds it as well. With the bias at 260 uA
(section 10.4) the analog top drew 7.74 mW at tt (run ci-1118a80), 0.26 mW
under the limit, and no run had counted the encoder.

Bench. The ramp bench now runs, beside its four segments, the routed
encoder at the same corner and rate (``benches/encoder_power.sp``, with the
netlist typed out by ``tdcmeas/encoder_power.py``), and its power figure is
the sum of the two. The encoder is the stock flow's netlist of the kit's
cells (``6_final.cdl``: 176 cells, 36 of them registers and 9 sg13g2_buf_4
of the clock tree), with each net's wiring from the flow's extraction
(``6_final.spef``, 0.40 pF in all) lumped to ground as a kit capacitor, on
the kit's cell SPICE netlists. clk, rst_n and the 16 thermometer bits come
from sg13g2_buf_4 cells on a supply of their own, the code outputs carry
the SDC's 10 fF, and the bits follow a locked loop's code pattern (6 8 10 7
9, two or three steps a conversion), settling 0.8 ns after the rising clock
edge as the latches do. The figure is the encoder supply's mean over two
whole patterns after one pattern of warm-up. The own row encoder_power
holds it to 0.6 mW at tt, what the limit leaves beside the analog top's
7.4 mW.

The runs below were made at tt on the flow's netlist of revision c7e4a4f,
one ngspice process each (scratch copies of the deck, outside the
sign-off runs).

===============================================  =========  ======
Encoder deck at tt                               Power      CPU
===============================================  =========  ======
reltol 1e-4, 10 ps largest step, eight patterns  0.5075 mW  1553 s
reltol 1e-4, 10 ps, one pattern                  0.5075 mW  374 s
reltol 1e-4, 50 ps, one pattern                  0.5067 mW  291 s
reltol 1e-3, 50 ps, one pattern                  0.5091 mW  137 s
reltol 1e-3, 50 ps, two patterns (the bench)     0.5090 mW  198 s
the bench without the wiring capacitors          0.4771 mW  186 s
===============================================  =========  ======

The bench's settings read 0.3 % high, against 100 uW of margin, and the
wiring takes 0.032 mW of the 0.509 mW. The encoder takes 1.97 to 2.08 pJ a
conversion over the pattern, 60 % of it while clk is high and 40 % while
it is low, and 27 nA at the operating point before the reset is released.
Its code outputs read the pattern, 6 8 10 7 9, at the latency that the pin
table gives.

With the bias at 260 uA the whole converter therefore drew about 8.25 mW
at tt (7.74 mW and 0.51 mW).

Cause. The design-centre step of section 10.4 spent the margin to the
limit, 0.26 mW, on the LSB centre, and the encoder alone draws twice that.

Attempt 1 (fix). The bias mirror goes back from 26 to 24 fingers, 240 uA
into the diode, the drawing of attempt 8 in section 10.4. A scratch ramp at
tt (``signoff sim benches/ramp_tt.toml ramp --corner tt``, extracted core,
beside one dline run) gave 7.387 mW for the analog top and 0.509 mW for the
encoder, 7.896 mW in all, with no code or jump error, a worst DNL of
0.077 LSB and an LSB of 35.3 ps from the code edges; ``signoff sim
signoff/tdc_core.toml dline`` gave a fine LSB of 35.0 ps at tt (coarse
70.5 ps, ratio 2.01, crossing 0.66 to 0.68) and 42.0 ps at ss, 1.08 V,
105 C. The whole run ci-f0c7273 gave the same at tt (7.39 and 0.51 mW,
7.90 mW), 6.41 mW at ss_cold and 9.75 mW at ff_hot, and met every row at
each corner where run ci-1118a80 had met it.

Listed misses. The crossing rows came out lower than at 260 uA (0.66 to
0.68 of the supply at tt, up to 0.82 at ss_cold, 0.6501 at ff_hot and
0.81 at ss_hot, against 0.68 to 0.69, 0.83, 0.65 and 0.82), the fixed part
the same (0.55 to 0.58), the tap wiring and the 500 MS/s jumps unchanged
(4.28 fF; 4 and 8 of 20). The aperture sigma, worst of three samples, read
0.048 / 0.086 / 0.034 LSB at tt / ss_cold / ff_hot against 0.043 / 0.077 /
0.034 in run ci-1118a80, 11 to 12 % more at tt and ss_cold. The samples
draw the kit's mismatch device by device in netlist order, and the
extraction now holds two mirror fingers fewer, so every sampler drew other
values. To tell the draw from the bias, scratch copies of this run's
sampler deck at tt, samples 1 and 2, were run with IREF at 21.67 uA, which
gives the 260 uA of the former bias on the same draws: 0.0505 and
0.0385 LSB, against 0.0483 and 0.0354 LSB at 20 uA. For the same draws the
240 uA bias gives 4 to 8 % less, so the change between the two runs is
the draw's and not the circuit's, and the fix stands.

The fine LSB at tt lies 1 ps above the design centre of 30 +- 4 ps and the
coarse LSB 2.5 ps above 60 +- 8 ps. The centre is the design's own aim and
ranks below the specification's power limit; the specification asks for
about 30 ps and a fine LSB within 20 to 45 ps at every corner, which is
met. Another 20 uA of bias costs about 0.35 mW, more than the 0.10 mW
left, so the centre stays out of reach with this tap wiring and is listed
in ``signoff/pending``.

Operating point at ss_cold. At 240 uA the dline deck's fine-range
transients at ss_cold found no operating point on the extracted core
(gmin and source stepping and the transient op failed; the first whole
run, of revision b853312, was stopped there). Each sampler's NAND latch
holds either state while its clock is low, and a nodeset of the latch
outputs low let gmin stepping finish at once in a scratch copy of the deck
(the same nodeset went into the settle and mismatch decks, which hold the
same samplers). In run ci-f0c7273 the planted range-pin fault then found
no operating point at ss_cold at 22 uA, its node voltages running to NaN,
so the fault gave no figure there and the fault check failed. In a scratch
copy of that deck (the faulted extraction, the dline deck's five
transients at ss_cold) a 1 Tohm shunt on every node (``.option
rshunt=1e12``, about 1 pA at the supply) let source stepping finish in
every transient, while neither a 1e-11 gmin nor the nodeset alone did, so
the dline deck carries the shunt. On the unfaulted core at ss_cold the
shunt moved vbp by less than 1 uV.
In ``signoff run --only faults signoff/tdc.toml`` of revision faf1a4a
each faulted run then failed its row: the range pin took the ratio to
1.13 at tt, ss_cold and ff_hot with no failed operating point, the
slipped driver the nominal model's DNL to 2.03 LSB, and the shifted
majority window gave 32 encoder bench failures; the run's clean pass of
the same rows, and so its verdict, had not ended when these notes were
written. The whole
``.ci/run`` of revision 78e9843, which carries the shunt, was still
running when these notes were written; its first ramps gave the same
power figures as run ci-f0c7273 (7.8962 mW at tt) and its dline runs the
same LSBs to 0.003 ps.
