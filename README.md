# kemlin-tdc

kemlin-tdc is a 4-bit flash time-to-digital converter, hard IP on IHP SG13G2
(sg13_lv devices, one 1.2 V supply). It is the phase detector of a digital PLL
at 250 MS/s. The fine range serves locked tracking and the coarse range
serves acquisition, and the specification's nominal LSB is about 30 ps fine
and about 60 ps coarse. Every circuit is a hand-written SPICE subcircuit, and
the encoder is synthesisable SystemVerilog. In the whole-converter
simulations the sampler outputs and the encoder clock are replayed into the
encoder in Icarus, since the encoder drives nothing back into the analog part. The core, the delay
line with its bias and a sampler under each tap, is drawn from the kit's
PCells by KLayout scripts, and every simulation of the converter uses its
extracted netlist.

## 1. Design

A START edge runs down a differential line of current-steering delay cells.
A STOP edge fans out through a balanced inverter tree and clocks one
two-stage sampler on each tap. Each sampler compares the two sides of its
tap, so it resolves their crossing: a clocked input pair discharges two
precharged drains, the first drain to fall sets a cross-coupled NOR latch
powered from the rails, and a NAND set-reset latch holds the decision. The encoder captures the 16 latched bits, removes single bubbles
and registers the 4-bit code on the bench clock CLK.

```
 start_p/n -> [tdc_inbuf] -> +---------------- tdc_core (drawn) ----------------+
                             | DL -> D0 -> D1 -> ... -> D15 -> D16  delay line   |
                             |        |     |            |                       |
                             |       S0    S1   ...     S15         samplers     |
                             |        |     |            |                       |
 iref, rng ----------------> | bias   t0    t1   ...     t15                     |
                             +---------^-----^------------^----------------------+
 stop_p/n  -> [tdc_inbuf] -> [tdc_stoptree 1-2-4-16] -> ck0 .. ck15
                             t0..t15 -> tdc_encoder (SystemVerilog) -> code[3:0] @ CLK
```

Each delay cell steers a tail current between two PMOS current-source loads,
so every edge slews at the bias current over the tap capacitance. The range
pin switches whole units of the PMOS bias diode, so the coarse-to-fine
current ratio is a ratio of device counts.

The blocks and their ports are listed in the following table.

| Block | File | Ports |
|---|---|---|
| Delay cell | cells/tdc_dcell.spice | inp inn outp outn vbp vbn vdd vss |
| Bias | cells/tdc_bias.spice | iref rng vbn vbp vdd vss |
| Delay line | cells/tdc_delayline.spice | inp inn rng iref tp0..tp15 tn0..tn15 vdd vss |
| Sampler | cells/tdc_sampler.spice | inp inn clk q qb vdd vss |
| Core (drawn) | cells/tdc_core.spice | inp inn rng iref ck0..ck15 t0..t15 tp0..tp15 tn0..tn15 vdd vss |
| Input buffer | cells/tdc_inbuf.spice | inp inn outp outn vdd vss |
| STOP tree | cells/tdc_stoptree.spice | inp inn ck0..ck15 vdd vss |
| Analog top | cells/tdc_analog.spice | start_p start_n stop_p stop_n iref rng t0..t15 vdd vss |
| Encoder | rtl/tdc_encoder.sv | clk rst_n therm[15:0] code[3:0] |
| Real-number model | model/tdc_model.sv | start stop rng clk rst_n code[3:0] |

The core, `tdc_core`, holds the delay line with its bias and 16 samplers,
which are neither drawn nor signed off on their own. The taps stay ports of
the core so that the benches can reach them. It is drawn by three short
KLayout scripts: `layout/tdc_sampler.py` draws one sampler,
`layout/tdc_delayline.py` the line with its bias, and `layout/tdc_core.py`
places them and draws the taps and the rails. `make layout` writes
`build/gds/tdc_core.gds` and a picture in `doc/tdc_core_layout.png`. DL, D0
to D15 and D16 sit in one row at one pitch, and each sampler sits directly
under its cell at the same pitch, so the tap wiring is a short vertical run
of the same length on every tap. Dummy samplers sit under DL and D16, so
that the end samplers see the same neighbours as the rest. The clock pins
ck0 to ck15 and the latch outputs t0 to t15 leave on the lower edge. The
bias sits at the input end with its mirror and its diode units each in a
common-centroid row with end dummies.

The top-level pins are described below.

| Pin | Direction | Function |
|---|---|---|
| start_p, start_n | in | START, reference clock, differential, 50 % duty |
| stop_p, stop_n | in | STOP, divided clock, differential, 50 % duty |
| iref | in | reference current, 20 uA into the pin |
| rng | in | range, 0 fine, 1 coarse, static during a conversion |
| clk | in | encoder clock at the conversion rate, in phase with START |
| rst_n | in | asynchronous reset of the encoder, active low |
| code[3:0] | out | conversion result, taken by a register on clk at rising edge n + 3 for a START in phase with rising edge n |
| vdd, vss | supply | 1.08 to 1.32 V |

Let dt be the STOP edge time minus the START edge time at the pins. Code k
(k = 1 to 15) begins at dt = t0 + k LSB, where the offset t0 depends on the
range and the corner and is removed by the PLL loop. Below the first edge
the code is 0, above the last it is 15, and any pattern with tap 0 unset
reads 0. The datasheet gives t0, the LSB and the capture window at each
corner.

## 2. Results

The datasheet (doc/datasheet.rst) gives every figure with its conditions.
The core, the delay line with its bias and its 16 samplers, is drawn, and
every converter bench simulates its extraction, capacitance only, with the
input buffers and the STOP tree as transistor schematics with estimated wire
loads, in ngspice, with the sampler outputs replayed into the encoder RTL
in Icarus. The sign-off
command labels such rows 'on the schematic', because not every block is
extracted. Model figures come from the real-number model set from such
transistor runs at the same corner. Every figure below was taken by the
whole sign-off run ci-f0c7273, which `.ci/run` made on a clean clone of
revision f0c7273 (`make signoff`, signoff 1.6c), in the bench named in the
second column. The ramp is fine range at 250 MS/s unless the row says
otherwise, and ss_hot is ss, 1.08 V, 105 C.

| Figure | Bench | Limit | tt | ss_cold | ff_hot | ss_hot | Source |
|---|---|---|---|---|---|---|---|
| Missing codes and reversals | ramp | 0 | 0 | 0 | 0 | | extracted |
| Worst \|DNL\| | ramp | 0.5 LSB | 0.077 | 0.112 | 0.067 | | extracted |
| LSB from the code edges | ramp | | 35.3 ps | 38.3 ps | 32.1 ps | | extracted |
| Offset t0, fine | ramp | | -214 ps | -313 ps | -167 ps | | extracted |
| Supply power, whole converter with its encoder | ramp | 8 mW at tt | 7.90 mW | 6.41 mW | 9.75 mW | | extracted |
| Encoder's share of the supply power (own) | ramp | 0.6 mW at tt | 0.51 mW | 0.40 mW | 0.67 mW | | routed |
| Jump codes that differ from the ramp (own) | ramp | 0 | 0 | 0 | 0 | | extracted |
| Missing codes and reversals, 500 MS/s (stretch) | ramp | 0 | **no figure** | **no figure** | 0 | | extracted |
| Jump codes that differ, 500 MS/s (stretch) | ramp | 0 | **4** | **8** | 0 | | extracted |
| Nonzero codes, STOP 1.7 to 0.9 ns early, coarse (own) | ramp | 0 | 0 | 0 | not run | | extracted |
| Fine LSB, tap-to-tap | dline | 20 to 45 ps | 35.0 ps | 38.0 ps | 32.0 ps | 42.0 ps | extracted |
| Coarse LSB, tap-to-tap | dline | | 70.5 ps | 75.6 ps | 64.3 ps | 83.1 ps | extracted |
| Coarse-to-fine ratio | dline | 1.8 to 2.2 | 2.01 | 1.99 | 2.01 | 1.98 | extracted |
| Worst \|INL\| of the tap delays (stretch) | dline | 0.3 LSB | 0.012 | 0.058 | 0.034 | 0.046 | extracted |
| Tap crossing, fraction of the supply (own) | dline | 0.35 to 0.65 | **0.66 to 0.68** | **0.74 to 0.82** | **0.56 to 0.65** | **0.73 to 0.81** | extracted |
| Smallest tap slope at the crossing (own) | dline | 12 mV/ps | 27.9 | 15.2 | 36.4 | 13.2 | extracted |
| Fixed part of the fine delay (own) | dline | 0.25 | **0.55** | **0.55** | **0.56** | **0.58** | extracted |
| Conversions to settle after a range step (own) | settle | 10 | 1 | 1 | | | extracted |
| Tap wiring, largest tap side (own) | tapcap | 1.0 fF | **4.28 fF** | | | | extracted |
| Fine-range DNL at 3 sigma, worst of 3 samples | model | 0.7 LSB | 0.260 | 0.484 | 0.284 | | model |
| Nominal model DNL (own) | model | 0.2 LSB | 0.048 | | | | model |
| Cell delay mismatch sigma (own) | model | 0.065 LSB | 0.018 | 0.052 | 0.017 | | extracted |
| STOP leaf skew sigma (own) | model | 0.04 LSB | 0.028 | 0.033 | 0.029 | | schematic |
| Sampler aperture sigma (own) | model | 0.025 LSB | **0.048** | **0.086** | **0.034** | | extracted |
| Model code edges against the transistors | agree | 0.25 LSB | 0.078 (2.7 ps) | | | | model |
| Failed checks of the encoder bench | encoder | 0 | 0 | | | | RTL |
| Unknown output bits after reset | encoder | 0 | 0 | | | | RTL |
| Routing violations, setup and hold slack | flow | 0, 0, 0 | 0, 0.524 ns, 0.183 ns (worst of slow and fast) | | | | flow |

The ss_hot column comes from the core's own configuration
(`signoff/tdc_core.toml`); the slow-hot own rows of `signoff/tdc.toml`
give the same fine LSB and ratio at 1.08 V, and 38.6 ps and 1.98 at 1.32 V.
Figures in bold are unmet and listed in `signoff/pending` with their cause
and attempts. The redesigned cell meets the locked fine LSB and ratio at
all four corners, 42.0 ps at ss_hot, but its taps still cross at 0.56 to
0.82 of the supply, and the drawn tap wiring is 4.3 fF a side against
1.0 fF. The supply power at tt is 7.90 mW against the locked 8 mW, of it
0.51 mW in the encoder, which the ramp bench runs as routed by the stock
flow on the kit's cell netlists with its extracted wiring, beside the
analog top. The bias gives 240 uA, the most that this leaves, so the fine
LSB at tt is 35.0 ps and the coarse 70.5 ps, 1.0 and 2.5 ps above the
design's own centre of 30 +- 4 and 60 +- 8 ps. The samplers are
two-stage: a clocked input pair discharges two precharged drains into a
cross-coupled NOR latch powered from the rails. The former StrongARM
missed the specification's row dnl_3sigma_model at ss_cold (1.16 to
1.41 LSB against 0.7), because the falling tap turned its input device off
before the latch had resolved (design notes, section 10.6); the two-stage
sampler meets it at every corner (0.34 to 0.48 LSB at ss_cold). The
model's code edges lie within 2.7 ps (0.078 LSB) of the transistors at
tt, with an offset error of -0.6 ps, once the model's aperture holds the
delay that the samplers, fired at once, add to their taps.
In run ci-f0c7273 `signoff run signoff/tdc.toml` ended with SIGNOFF FAIL,
for the range-pin fault below, with every unmet row listed, and the core's
own run with SIGNOFF OPEN: it meets DRC, LVS and the locked fine LSB, with
only the own tap-wiring row listed. At
500 MS/s the jumps read stale codes at tt and ss_cold, where the STOP path
and the sampler decision end after the capture edge at T/2 = 1 ns. Of the
four planted faults, the dropped dummy fails LVS of the core, the slipped
tree driver takes the nominal model's DNL to 2.03 LSB and the shifted
majority window gives 32 encoder bench failures. In run ci-f0c7273 the
inverted range pin found no operating point at ss_cold, so its fault gave
no figure there and that check failed; the dline deck now carries a
1 Tohm node shunt for it (design notes, section 10.8), and in a run of
the faults alone (`signoff run --only faults signoff/tdc.toml`, revision
faf1a4a) the inverted range pin took the ratio to 1.13 at every corner.
The whole `.ci/run`
took 104 minutes, with scratch runs sharing the machine, above the
80 minute aim and within the 120 minute limit; the design notes, section
4.4, give the cost of each part of the run.

## 3. Use

The project needs the sign-off command `signoff`, installed on the design
machines, with ngspice, Icarus Verilog, KLayout, Magic, Netgen, OpenROAD,
Yosys, the stock OpenROAD flow under `$FLOW_HOME` and the IHP SG13G2 kit
under `$PDK_ROOT`. `make setup` installs the Python packages that
the measurement code, the layout scripts and the tests import (numpy, scipy,
pytest, matplotlib and klayout), and the commands below call it.

Draw the core, route the encoder and run one fine-range ramp at 250 MS/s
at the typical corner. `make encoder` takes the encoder through the stock
flow (about two minutes), and the ramp bench runs the routed encoder, the
kit's cell netlists with the extracted wiring of each net, beside the ramp,
so that the power is that of the whole converter. `make ramp-tt` runs the
configuration `benches/ramp_tt.toml`, which holds that one run, prints only
its figures and rows (code errors, DNL, power, the encoder's share of it and
jump errors against the specification's limits) and exits with 0 when they
are met.
`make ramp-tt SIMFLAGS=--schematic` runs the core from its schematic.

    make ramp-tt

Run the tests (the measurement package's pytest cases and the encoder's
Icarus test):

    make test

`make flow` runs the encoder through the stock OpenROAD flow and times it at
the slow and fast corners, as the sign-off's flow bench does.

`make signoff` draws the core and runs `signoff run` on both configurations.
`signoff/tdc_core.toml` holds the drawn core: DRC, LVS, extraction, its
`dline` bench on the extraction at tt, ss_cold, ff_hot and ss_hot (ss,
1.08 V, 105 C), the tap wiring rows of `tapcap` and the own rule
measurement. `signoff/tdc.toml` holds the whole converter with the extracted
core, every check at every corner. Each run ends with its verdict line, and
only `SIGNOFF PASS` is signed off. `signoff/pending` lists every row not yet
met and every bench, cell and fault not yet built, and CI prints it after
the verdicts.

## 4. Documents

The design notes (doc/design_notes.rst) keep every design failure met on the
way, with its cause and fix, and the runs that set the main choices. The
design review (doc/design_review.rst) keeps the faults found in the plan and
the test or run that covers each.
