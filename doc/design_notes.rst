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
against 0.65 ps with single fingers. The mismatch benches will judge it.

2.4 Ramp span
-------------

The ramp must show code 0 and code 15 with 2 LSB to spare at every corner,
from one fixed span. Scratch ramps in 25 ps steps placed the outer edges at
-162 and 338 ps (tt), -238 and 288 ps (ss_cold) and -112 and 338 ps
(ff_hot), because the STOP tree's insertion delay moves t0 with the corner.
The span is -350 to 440 ps, 396 conversions.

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
codes of the conversions before them. Cause: the STOP path is about 0.5 ns at ss_cold (input buffer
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
