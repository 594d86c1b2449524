================================================
kemlin-tdc 4-bit flash time-to-digital converter
================================================

IHP SG13G2, sg13_lv devices, one 1.2 V supply. Phase detector of a digital
PLL at 250 MS/s.

1. Description
==============

kemlin-tdc measures the time from a START edge (the reference clock) to a
STOP edge (the divided clock) and gives it as a 4-bit code once a period of
the conversion clock. The fine range serves locked tracking and the coarse
range serves acquisition. The specification's nominal LSB is about 30 ps in
the fine range and about 60 ps in the coarse range, and section 4 gives the
measured LSB at each corner.

START runs down a differential line of current-steering delay cells. STOP
fans out through a balanced inverter tree and clocks one two-stage sampler
on each of the 16 taps. Each sampler compares the two sides of its tap, so
it resolves their crossing: a clocked input pair discharges two precharged
drains, the first drain to fall sets a cross-coupled NOR latch powered from
the rails, and a NAND set-reset latch holds the decision. The encoder captures the 16 bits on the falling edge of CLK,
removes single bubbles by a majority of three, decodes the first zero and
registers the code on the rising edge. The range pin switches whole PMOS
units of the bias diode, so the range ratio is a ratio of device counts.

The delay line with its bias and the 16 samplers form the drawn core,
tdc_core, with each sampler directly under its tap. The input buffers and
the STOP tree are transistor schematics with estimated wire loads. The
blocks are shown below.

.. code-block:: text

    start_p/n -> [tdc_inbuf] -> +---------------- tdc_core (drawn) ----------------+
                                | DL -> D0 -> D1 -> ... -> D15 -> D16  delay line   |
                                |        |     |            |                       |
                                |       S0    S1   ...     S15         samplers     |
                                |        |     |            |                       |
    iref, rng ----------------> | bias   t0    t1   ...     t15                     |
                                +---------^-----^------------^----------------------+
    stop_p/n  -> [tdc_inbuf] -> [tdc_stoptree 1-2-4-16] -> ck0 .. ck15
                                t0..t15 -> tdc_encoder -> code[3:0] @ CLK

No feedback amplifier and no self-biased block occurs. The bias is a plain
current mirror fed from the iref pin, so no stability or start-up figure
applies.

2. Pins
=======

The pins of the hard IP are listed in the following table.

==========  =========  ===========================================================
Pin         Direction  Function
==========  =========  ===========================================================
start_p/n   in         START, reference clock, differential, 50 % duty
stop_p/n    in         STOP, divided clock, differential, 50 % duty
iref        in         reference current, 20 uA into the pin
rng         in         range, 0 fine, 1 coarse, static during a conversion
clk         in         conversion clock at the conversion rate, in phase with START
rst_n       in         reset of the encoder, active low, asserted asynchronously
code[3:0]   out        conversion result
vdd, vss    supply     1.08 to 1.32 V
==========  =========  ===========================================================

rst_n may be asserted at any time, and must be released from a register
on the rising edge of clk, 1.0 ns at most after it. code changes just after
a rising edge of clk and holds for one period, so a register on clk with up
to 1.0 ns of setup takes it on the next rising edge. For a conversion whose
START is in phase with rising edge n, that register takes the code on
rising edge n + 3 (section 3.2).

3. Operation and timing
=======================

3.1 Conversion
--------------

Let dt be the STOP edge time minus the START edge time at the pins and T
the period of CLK. The code edges lie at dt(k) = t0 + k LSB for k = 1 to
15, where the offset t0 depends on the range and the corner (section 4.5) and
is removed by the PLL loop. Below the first edge the code is 0 and above
the last it is 15. START is a 50 % clock, so a STOP that comes well before
START finds the previous falling edge in the line, and the taps below it
read 0. Tap 0 qualifies the code and the decode takes the first zero, so
any pattern with tap 0 unset reads 0. The transfer is therefore a sawtooth
that saturates at 0 and 15 over the capture window and repeats with period
T.

3.2 Latency and capture window
------------------------------

For a conversion whose START is in phase with rising edge n of clk, the
encoder captures the thermometer code on the following falling edge,
retimes it on rising edge n + 1 and changes code just after rising
edge n + 2. A register clocked by clk therefore takes conversion n on
rising edge n + 3, and the loop sees a delay of three periods.

Every latch must have settled at the capture edge, T/2 after START. The
capture window therefore ends where the STOP path (input buffer and tree)
and the sampler's decision reach the falling edge of clk. The end of the
window at each corner is given in section 4.5. A STOP after the window is not
seen at that capture, and the code read is the previous conversion's. Code
0 therefore means both a STOP before the first code edge and a STOP well
after the window, which the code alone cannot tell apart. At 500 MS/s the
window is shorter than full scale at ss_cold (section 4.6).

3.3 Range change
----------------

rng may change between conversions. It switches the units of the bias
diode, and the delay of the line follows as the bias settles. The model
reads rng at each rising STOP edge and holds it for that conversion. The
first conversions after a range change should not be used until the bias
has settled, which own row range_settle holds to 10 conversions, counted
until full scale is within 0.5 LSB of its final value (section 4.3 gives
the count). t0 and the LSB both change with the range, so the lock point
moves when the range changes. Section 4.5 gives t0 per range and the coarse
code nearest the fine lock point.

3.4 Transfer
------------

The transfer at three corners is plotted below, from the ramp bench of
sign-off run ci-f0c7273 (extracted core, input buffers and tree schematic). The
plot is generated by ``doc/make_plots.py`` from that run's folder, as are the
plots of sections 4.7 and 5.

.. image:: transfer.png

3.5 Using the model in a loop bench
-----------------------------------

The real-number model (section 9) and the encoder share the timescale
1ps/1fs. A loop bench compiles them in the
order ``model/tdc_model.sv rtl/tdc_encoder.sv``, followed by its own files,
so a bench without a timescale of its own takes 1ps/1fs. A coarser
timescale rounds the half-periods of a DCO in the bench and can keep the
loop from locking.

.. code-block:: text

    iverilog -g2012 -o loop.vvp model/tdc_model.sv rtl/tdc_encoder.sv pll_bench.sv
    vvp -n loop.vvp +tdc_params=model/params/ss_cold.params

The bench instantiates ``tdc_model`` with start, stop, rng, clk and rst_n
and reads code[3:0]. START and CLK must be the same 50 % clock.

The model takes its times from a parameter file, one for each corner in
``model/params/`` (tt.params, ss_cold.params and ff_hot.params). The file
is named by the parameter PARAMS, which defaults to
``model/params/tt.params``, relative to the folder in which the simulator
runs. The plusarg ``+tdc_params=FILE`` replaces the file of every instance
left at the default, while an instance given another PARAMS keeps its own
file, so two instances can run at two corners in one bench.

4. Electrical characteristics
=============================

4.1 Conditions and sources
--------------------------

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and ff_hot
(1.32 V, 105 C), and the drawn core is also held at ss_hot (1.08 V,
105 C). IREF is 20 uA, fine range, 250 MS/s unless stated. Every figure
is from sign-off run ci-f0c7273, the whole ``.ci/run`` on a clean clone of
revision f0c7273 (signoff 1.6c), unless the text names another run. In the
Source column, extracted means that the drawn core (line, bias and
samplers) was simulated from its extraction (capacitance only), with the
input buffers and the STOP tree as transistor schematics with estimated
wire loads, and model means the real-number model set from such transistor
runs.

4.2 Converter
-------------

The figures of the whole converter, from the ramp bench, are given in the
following table.

==========================================  ============  ========  ========  ========  =========
Figure                                      Limit         tt        ss_cold   ff_hot    Source
==========================================  ============  ========  ========  ========  =========
Missing codes and reversals (ramp)          0             0         0         0         extracted
Jump codes that differ from the ramp        0 (own)       0         0         0         extracted
Worst \|DNL\|, 2 ps ramp                    0.5 LSB       0.077     0.112     0.067     extracted
Worst \|INL\| of the code edges                           0.101     0.082     0.093     extracted
LSB from the code edges                                   35.3 ps   38.3 ps   32.1 ps   extracted
Offset t0, fine                                           -214 ps   -313 ps   -167 ps   extracted
Supply power, whole converter               8 mW at tt    7.90 mW   6.41 mW   9.75 mW   extracted
Supply power of the encoder, in the above   0.6 mW (own)  0.51 mW   0.40 mW   0.67 mW   routed
Nonzero codes, STOP 1.7 to 0.9 ns early     0 (own)       0         0         not run   extracted
Model code edges against the ramp           0.25 LSB      0.078     not run   not run   model
==========================================  ============  ========  ========  ========  =========

The supply power is the analog top's, averaged over the ramp, and that of
the routed encoder, run on the kit's cell netlists with its extracted
wiring beside the ramp at the same corner and rate; section 6 gives the
conditions and the two parts.

The ramp runs in 2 ps steps with a 20 ps largest time step, which keeps the
code edges to within about 1.5 ps of each other but makes them late, so
the offset of the ramp lies a few ps above the model's.
The sampler outputs, the encoder clock and rstn of each transistor run are
replayed into the encoder RTL in Icarus at their crossings of half the
supply. The model's code edges lie within 2.7 ps (0.078 LSB, edge 2) of
the agree bench's own ramp at tt, which runs in 4 ps steps at a 2 ps
largest time step, with an offset error of -0.6 ps.
The jump rows convert 20 large jumps both ways after the ramp, each checked
against the code that the ramp's edges give for its dt. The codes
alternate slightly in width from tap to tap (by one 2 ps step at tt and
by up to 0.12 LSB at ff_hot), because the extracted wiring of tp is 0.5 fF
larger than that of tn and the two sides take turns to rise; with the
former StrongARM sampler the alternation reached 0.16 LSB at ss_cold. At
ss_cold the worst code is code 4 (-0.11 LSB). A ramp step of 2 ps is
0.06 LSB at tt, so alternations below that are not resolved.

4.3 Delay line of the drawn core
--------------------------------

The figures of the extracted core from its own ``dline`` bench are given in
the following table, at the four corners of the core.

==========================================  ============  ========  ========  ========  ========  =========
Figure                                      Limit         tt        ss_cold   ff_hot    ss_hot    Source
==========================================  ============  ========  ========  ========  ========  =========
Fine LSB, tap-to-tap                        20 to 45 ps   35.0 ps   38.0 ps   32.0 ps   42.0 ps   extracted
Coarse LSB, tap-to-tap                                    70.5 ps   75.6 ps   64.3 ps   83.1 ps   extracted
Coarse-to-fine ratio                        1.8 to 2.2    2.01      1.99      2.01      1.98      extracted
Worst \|INL\| of the tap delays, fine       0.3 LSB       0.012     0.058     0.034     0.046     extracted
Worst \|INL\| of the tap delays, coarse                   0.18      0.08      0.21      0.09      extracted
Tap crossing, fraction of the supply        0.35 to 0.65  0.66 to   0.74 to   0.56 to   0.73 to   extracted
                                            (own)         0.68      0.82      0.65      0.81
Smallest tap slope at the crossing          12 mV/ps      27.9      15.2      36.4      13.2      extracted
                                            (own)
Fixed part of the fine delay                0.25 (own)    0.55      0.55      0.56      0.58      extracted
vbp, fine range                                           0.37 V    0.22 V    0.53 V    0.23 V    extracted
Conversions to settle after a range step    10 (own)      1         1         not run   not run   extracted
==========================================  ============  ========  ========  ========  ========  =========

At ss, 1.32 V, 105 C the core gives a fine LSB of 38.6 ps, a ratio of 1.98,
a crossing of up to 0.67 of the supply and a slope of at least 27.9 mV/ps
(own slow-hot rows of ``signoff/tdc.toml``). The settling after a range
step comes from the settle bench, which runs where its row is held. The INL of the tap delays is a
stretch row of the specification, held in the fine range. The crossing and the fixed part miss their own rows at
every corner (section 10 of the design notes), the slope meets its row.
The specification's nominal LSB is about 30 ps fine and about 60 ps
coarse; the measured centre at tt is 35.0 ps and 70.5 ps, 1.0 ps and
2.5 ps above the design's own centre of 30 +- 4 ps and 60 +- 8 ps, with the
bias at 240 uA. The drawn tap wiring is 4.3 fF a side against the 1.0 fF
that the sizing counted, and the current that would bring the LSB to the
centre would take the converter over its power limit (section 6).

4.4 LSB against the reference current
-------------------------------------

The LSB sets the phase-detector gain of the loop and follows the reference
current. The following table gives it at IREF of 18, 20 and 22 uA, from the
same ``dline`` runs (the deck's own transients at each current).

=========  =====================  =====================  =====================
Corner     Fine LSB, 18/20/22 uA  Coarse LSB, 18/20/22   Ratio, 18/20/22 uA
=========  =====================  =====================  =====================
tt         36.7 / 35.0 / 33.5 ps  73.9 / 70.5 / 67.5 ps  2.01 / 2.01 / 2.01
ss_cold    39.9 / 38.0 / 36.4 ps  79.3 / 75.6 / 72.3 ps  1.99 / 1.99 / 1.99
ff_hot     33.6 / 32.0 / 30.7 ps  67.2 / 64.3 / 61.7 ps  2.00 / 2.01 / 2.01
ss_hot     44.0 / 42.0 / 40.4 ps  87.2 / 83.1 / 79.6 ps  1.98 / 1.98 / 1.97
=========  =====================  =====================  =====================

A reference 10 % low moves the LSB by about 5 %, because the delay follows
about the square root of 1/IREF. At ss_hot a reference of 18 uA gives a
fine LSB of 44.0 ps, within the specification's 45 ps.

4.5 Offset per range and capture window
---------------------------------------

The offset t0 of each range and the end of the capture window are given in
the following table from the model, set by the nominal block runs of the
same run at each corner. The fine t0 of the whole-converter ramp is given
in section 4.2 beside it. The window ends where the last sampler's latch,
150 ps after its clock in the model, meets the capture edge T/2 after
START.

=========  ===========  ===========  ======================  =====================  =========
Corner     t0, fine     t0, coarse   Coarse code at fine     Window end, 250 /      Source
                                     code 8                  500 MS/s
=========  ===========  ===========  ======================  =====================  =========
tt         -216 ps      -186 ps      3                       1525 / 525 ps          model
ss_cold    -318 ps      -289 ps      3                       1377 / 377 ps          model
ff_hot     -167 ps      -138 ps      3                       1596 / 596 ps          model
=========  ===========  ===========  ======================  =====================  =========

In the transistor runs, every jump at dt = 494 ps read code 15 at 250 MS/s
at every corner, so the window holds full scale there. At 500 MS/s the
window is shorter than full scale (section 4.6). rng is read at each rising
STOP edge, so a range change moves the lock point at once by the difference
of the two offsets, and a loop that switches from coarse to fine should
expect its code to move as the table gives.

4.6 Conversion rate of 500 MS/s
-------------------------------

The 500 MS/s ramp is a stretch goal of the specification. It runs in 4 ps
steps, since its rows count code errors and jump errors alone. Its figures
are given in the following table.

=========================================  =====  ===============  ===============  ========  =========
Figure, 500 MS/s                           Limit  tt               ss_cold          ff_hot    Source
=========================================  =====  ===============  ===============  ========  =========
Missing codes and reversals                0      no figure        no figure        0         extracted
Jump codes that differ from the ramp       0      **4 of 20**      **8 of 20**      0         extracted
Worst \|DNL\|, 4 ps steps                         no figure        no figure        0.125     extracted
Power, whole converter                            9.27 mW          7.45 mW          11.55 mW  extracted
=========================================  =====  ===============  ===============  ========  =========

At tt the jumps to dt = 494 ps read 0 or 9 instead of 15, and at ss_cold
the jumps to dt = 272 and 494 ps read the codes of the conversions before
them. The STOP path
(input buffer and tree) and the sampler's decision end after the capture
edge at T/2 = 1 ns, so the ramp bench withholds the ramp figures of those
runs. The model puts the end of the window at 525 ps (tt) and 377 ps
(ss_cold) at 500 MS/s (section 4.5).

4.7 DNL per code
----------------

The DNL of each code at three corners is plotted below, from the same run.

.. image:: dnl.png

5. Mismatch
===========

The model bench runs the line, the STOP tree and the samplers of the
extracted core with three fixed mismatch samples of the kit at each
corner, and once more with the kit's mismatch parameters at zero. The
nominal times set the real-number model at the corner, so the systematic
DNL is kept, and the per-instance differences give the sigmas, with the
skew drawn per driver at every tree level. The model's Monte Carlo (2000
trials, fixed seed) gives the DNL at 3 sigma, the worst code of
\|mean\| + 3 sigma. The figures of run ci-f0c7273 are given in the following
table, as the worst of the three samples.

=========================================  =============  ==========  ==========  ==========  =========
Figure, worst of three samples             Limit          tt          ss_cold     ff_hot      Source
=========================================  =============  ==========  ==========  ==========  =========
Fine-range DNL at 3 sigma                  0.7 LSB        0.260       0.484       0.284       model
Cell delay sigma, D1 to D15                0.065 LSB own  0.018       0.052       0.017       extracted
STOP leaf skew sigma                       0.04 LSB own   0.028       0.033       0.029       schematic
Sampler aperture sigma                     0.025 LSB own  **0.048**   **0.086**   **0.034**   extracted
Sampler offset sigma, input-referred       (9 mV aim)     26 to 48    31 to 53    24 to 41    extracted
                                                          mV          mV          mV
Nominal \|DNL\| of the model, worst code                  0.048                               model
=========================================  =============  ==========  ==========  ==========  =========

The offsets come from the sampler deck's log, as the aperture difference
times the tap slope. Bold figures are not met. The specification's DNL at
3 sigma is met at every corner, and the cell and skew shares are met at
every corner. The aperture share is missed at every corner, by two to
3.4 times at ss_cold. The samples draw the kit's mismatch device by device
in the order of the extraction, so the worst sample moves when a device is
added or removed (design notes, section 10.8). With the former StrongARM sampler the DNL at
3 sigma was 1.16 to 1.41 LSB at ss_cold (run ci-f6180d2), because the
falling tap turned its input device off before the latch had resolved
(design notes, section 10.6). The sampler deck still counts 24 to 46
undecided runs a sample at ss_cold; those inspected on the schematic lay
within 0.1 ps of a flip. The model's aperture
includes the delay that the samplers, fired at once, add to their taps,
which the sampler deck's nominal pass measures.

The model's DNL spread per code is plotted below.

.. image:: model_dnl.png

6. Power
========

The supply power of the whole converter, fine range at 250 MS/s, is given
in the following table from the ramp bench of run ci-f0c7273. The analog
top (extracted core, input buffers and STOP tree) is averaged over the
ramp. The encoder is the one that the stock flow routed (176 cells of the
kit, 36 of them registers, and 9 sg13g2_buf_4 in its clock tree), run as the
kit's cell netlists with each net's extracted wiring (0.40 pF in all) as a
capacitor to ground, beside the ramp at the same corner, clocked at
250 MHz with the code of a locked loop that steps by two or three codes
each conversion about mid-scale (6 8 10 7 9), and averaged over two whole
patterns. The limit is 8 mW at tt, encoder included.

==================  ========  ========  ========  =========
Figure              tt        ss_cold   ff_hot    Source
==================  ========  ========  ========  =========
Analog top          7.39 mW   6.00 mW   9.08 mW   extracted
Encoder             0.51 mW   0.40 mW   0.67 mW   routed
Whole converter     7.90 mW   6.41 mW   9.75 mW   extracted
==================  ========  ========  ========  =========

In the Source column, routed means the flow's routed netlist of the kit's
standard cells with its extracted wiring capacitance. The delay line's
cells draw their load current at all times, while the samplers, the STOP
tree and the input buffers draw current at the clock edges, and the
encoder takes about 2.0 pJ a conversion at tt (design notes, section
10.8). The bias gives 240 uA into its diode (twelve times iref), which
leaves 0.10 mW to the limit at tt; a bias of 260 uA would bring the fine
LSB at tt to 33.7 ps, within the design's own centre, but the whole
converter to about 8.25 mW. The power stays above the design's aim of
6 mW.

7. Encoder timing
=================

The encoder went through the kit's stock OpenROAD flow at 250 MHz with the
slow and fast corners, and was timed in OpenSTA at each corner with a 5 %
derate on the flow's extracted parasitics. The thermometer inputs are timed
against the falling capture edge with an input delay of 1.5 ns after the
rising edge. The figures are given in the following table.

================================================  ==========  ==========  ==========
Figure                                            slow        fast        Limit
================================================  ==========  ==========  ==========
Worst setup slack, 250 MHz, 5 % derate            0.546 ns    0.529 ns    0
Worst hold slack, 250 MHz, 5 % derate             0.250 ns    0.203 ns    0
Routing violations                                0                       0
Setup slack at 500 MHz, register and output       0.172 ns                0 (stretch)
================================================  ==========  ==========  ==========

The encoder has 176 cells, 36 of them registers, on a core of
10288 um\ :sup:`2`.

The platform's slow and fast Liberty are at 1.08 V, 125 C and 1.32 V,
-40 C. At 500 MHz the thermometer inputs are left out, because the latches
settle after the falling edge there. The encoder's own bench around the
model (ramps in both ranges, jumps, a single bubble at every position,
early STOPs with tap 0 unset, a range change and reset mid-run) counted 0
failures in 2662 checks, and the reset test in Icarus found 0 unknown
output bits in 234 checks.

8. Layout of the core
=====================

The core, ``tdc_core``, contains the delay line with its bias and the 16
samplers, with dummy samplers under the end cells DL and D16. It is signed
off on its own, with DRC, LVS, the extraction (capacitance only) in the
dline bench at tt, ss_cold, ff_hot and ss_hot (ss, 1.08 V, 105 C), the tap
wiring of the extraction, and the project's own measurement of two of the
kit's rules (LU.b and the wide-metal spacing).

The core is drawn from the kit's PCells by three KLayout Python scripts.
``layout/tdc_sampler.py`` draws one sampler, ``layout/tdc_delayline.py``
draws the line with its bias, and ``layout/tdc_core.py`` places them and
draws the taps and the rails. ``make layout`` writes
``build/gds/tdc_core.gds`` and the picture below.

Cells DL, D0 to D15 and D16 sit in one row at one pitch, so every tap sees
the same neighbours. Each sampler sits directly under its cell at the same
pitch, with its inputs below the tap drains, so the tap wiring is a short
vertical Metal4 run of the same length on every tap. tp and tn of a tap run
at least 1 um apart, and no tap crosses its partner. The dummy samplers sit
in precharge with both inputs on vdd, so that the end samplers see the same
neighbours as the rest. The clock pins ck0 to ck15 and the latch outputs t0
to t15 leave on Metal2 at the lower edge, at the cell pitch. The samplers'
top supply rail is joined to the lower rail of the line. Their bottom
ground rail and their inner supply rails run along the sampler row and are
strapped to the line's rails at its far end. The bias sits at
the input end, with its mirror and its diode units each in a
common-centroid row with end dummies, so that the fine and coarse units
share one centroid. Substrate ties are placed so that every N+ area lies
within 20 um of one, which the own rule measurement checks.

The core measures 5126 um\ :sup:`2` (148.9 um by 34.4 um) and passes
the kit's DRC and an LVS match in run ci-f0c7273, with 0 violations of the
own rule measurement. Its extracted tap wiring is given in the following
table, with the coupling between tp and tn of a tap counted twice.

=======================================  ============  ==========  =========
Figure                                   Limit         Value       Source
=======================================  ============  ==========  =========
Largest wiring of one tap side           1.0 fF (own)  4.28 fF     extracted
Largest difference between taps          0.2 fF (own)  0.043 fF    extracted
=======================================  ============  ==========  =========

The wiring is 4.3 fF on tp and 3.8 fF on tn. About 3.2 fF of it lies in
the cell, in the contact strips of the 3 um loads and the pair beside
their supply and tail strips and in the gate landings of the next cell,
about 0.9 fF in the Metal4 runs down to the samplers, which leave from the
lower end of the load drain strips, and about 0.4 fF in the samplers
(design notes, section 10.4). The own
row of 1.0 fF is not met and is listed in ``signoff/pending``, so the
core's own run ends with SIGNOFF OPEN; the locked fine LSB is met at all
four corners.

The input buffers and the STOP tree are not drawn yet and are judged as
schematics with estimated wire loads.

.. image:: tdc_core_layout.png

9. Model for loop simulation
============================

``model/tdc_model.sv`` is a real-number SystemVerilog model of the analog
top. It drives the encoder RTL, so its code has the latency and the
sawtooth of the silicon. It takes START and STOP as logic edges, rng, CLK
and rst_n. Bit k flips at dt = S + D[r][k] + a[k] - P - L[k], where S is
the START insertion delay, D[r][k] the delay from the line input to tap k
in range r, a[k] the sampler's aperture time, P the STOP insertion delay and
L[k] the clock arrival at sampler k. The times are read from a parameter
file, one name a line with its values in ps, chosen as section 3.5 gives.

The parameter files of the three corners, from the nominal block runs of
sign-off run ci-f0c7273 on the extracted core, are in ``model/params/``.
They are written by ``tdcmeas/modelbench.py`` and copied unchanged from the
nominal pass of the model bench's first sample at each corner. A small
loop bench (a divide-by-32 DCO near 8 GHz, a PI filter on the code, no
timescale of its own), compiled in the order of section 3.5 and run with
each corner's file of run ci-f0c7273, held code 8 over the last 500 of
4000 reference cycles, dithering by one code at tt and ff_hot; it is not
part of the project. Each latch takes its new value 150 ps after its
clock, and rng is read as section 3.3 gives. A bench can draw mismatch by
changing the model's delay, leaf and aperture arrays hierarchically and
calling its task ``settle()``, as the model's Monte Carlo does
(``benches/tb_model_mc.sv``).

The model's edges agree with a whole-converter ramp at tt within the
figure of section 4.2 (model_edges), where the model is set from nominal
block runs at tt.
