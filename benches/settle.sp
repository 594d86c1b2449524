* settle: range-step settling of the drawn core's line
* ----------------------------------------------------------------------------
* settle.sp    full scale of the line after a range step
* ----------------------------------------------------------------------------
* rng steps between two conversions, fine to coarse in one run and coarse to
* fine in the other; the full scale (tap 0 to tap 15) of every conversion is
* read from the saved taps.

.param iref=20u
.param rngv=0
.param rngw=1
.param tper=4n
.param tstep={0.5n+3.75*tper}

* supply and reference
VDD    vsrc   0     {vdd}
RVDD   vsrc   vdd   0.5
IREF   vdd    iref  {iref}
VRNG   rngs   0     pwl(0 {rngv*vdd} {tstep} {rngv*vdd} {tstep+50p} {rngw*vdd})
RRNG   rngs   rng   200

* START through the input buffer, 200 ohm and 50 ps edges
VSTP   sps    0     pulse(0 {vdd} 0.5n 50p 50p {tper/2-50p} {tper})
VSTN   sns    0     pulse({vdd} 0 0.5n 50p 50p {tper/2-50p} {tper})
RSTP   sps    stp   200
RSTN   sns    stn   200
XIN    stp stn dp dn vdd 0 tdc_inbuf

* core with its samplers in precharge, clocks held low
XDUT   dp dn rng iref
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vdd 0 tdc_core

* Each sampler's NAND latch holds either state while its clock is low, so
* the operating point has more than one solution; the nodeset sets the
* latch outputs low, as in the dline deck, where Newton's method found none
* without it at ss_cold in the fine range.
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
+ v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

.meas tran step_period param='tper'
.meas tran step_time   param='tstep'

.save v(tp0) v(tn0) v(tp15) v(tn15)

.control
set filetype=binary

* fine to coarse
tran 5p 64n 0 20p
write rngup.raw v(tp0) v(tn0) v(tp15) v(tn15)

* coarse to fine
alterparam rngv=1
alterparam rngw=0
reset
tran 5p 64n 0 20p
write rngdown.raw v(tp0) v(tn0) v(tp15) v(tn15)
quit
.endc
