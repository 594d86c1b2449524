* dline: tap delays of the drawn core in both ranges
* ----------------------------------------------------------------------------
* dline.sp    tap delays in both ranges
* ----------------------------------------------------------------------------
* Fine and coarse are two separate transients, each from its own operating
* point, so a slow bias settle can never leak into the ratio. Four short
* transients at IREF of 18 and 22 uA give the fixed part of the delay. The
* range-step settling has a deck of its own (settle.sp).

.param iref=20u
.param rngv=0
.param tper=4n

* supply and reference
VDD    vsrc   0     {vdd}
RVDD   vsrc   vdd   0.5
IREF   vdd    iref  {iref}
VRNG   rngs   0     {rngv*vdd}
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
* latch outputs low, without which Newton's method found none at ss_cold
* in the fine range.
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
+ v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

* With the range pin inverted (the planted fault) the transients at 22 uA
* at ss_cold still found no operating point, their nodes running to NaN. A
* 1 Tohm shunt on every node (about 1 pA, and a millisecond on a femtofarad)
* lets source stepping finish there.
.option rshunt=1e12

.save v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15)
+ v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15)
+ v(vsrc) v(xdut.xline.vbp)

.control
set filetype=binary

* fine range
tran 2p 3.2n
meas tran tf0  when v(tp0)=v(tn0)   cross=1
meas tran tf1  when v(tp1)=v(tn1)   cross=1
meas tran tf2  when v(tp2)=v(tn2)   cross=1
meas tran tf3  when v(tp3)=v(tn3)   cross=1
meas tran tf4  when v(tp4)=v(tn4)   cross=1
meas tran tf5  when v(tp5)=v(tn5)   cross=1
meas tran tf6  when v(tp6)=v(tn6)   cross=1
meas tran tf7  when v(tp7)=v(tn7)   cross=1
meas tran tf8  when v(tp8)=v(tn8)   cross=1
meas tran tf9  when v(tp9)=v(tn9)   cross=1
meas tran tf10 when v(tp10)=v(tn10) cross=1
meas tran tf11 when v(tp11)=v(tn11) cross=1
meas tran tf12 when v(tp12)=v(tn12) cross=1
meas tran tf13 when v(tp13)=v(tn13) cross=1
meas tran tf14 when v(tp14)=v(tn14) cross=1
meas tran tf15 when v(tp15)=v(tn15) cross=1
meas tran vbp_fine_v find v(xdut.xline.vbp) at=0.45n
write fine.raw v(vsrc) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15)

* coarse range, a new operating point
alterparam rngv=1
reset
tran 2p 3.2n
meas tran tc0  when v(tp0)=v(tn0)   cross=1
meas tran tc1  when v(tp1)=v(tn1)   cross=1
meas tran tc2  when v(tp2)=v(tn2)   cross=1
meas tran tc3  when v(tp3)=v(tn3)   cross=1
meas tran tc4  when v(tp4)=v(tn4)   cross=1
meas tran tc5  when v(tp5)=v(tn5)   cross=1
meas tran tc6  when v(tp6)=v(tn6)   cross=1
meas tran tc7  when v(tp7)=v(tn7)   cross=1
meas tran tc8  when v(tp8)=v(tn8)   cross=1
meas tran tc9  when v(tp9)=v(tn9)   cross=1
meas tran tc10 when v(tp10)=v(tn10) cross=1
meas tran tc11 when v(tp11)=v(tn11) cross=1
meas tran tc12 when v(tp12)=v(tn12) cross=1
meas tran tc13 when v(tp13)=v(tn13) cross=1
meas tran tc14 when v(tp14)=v(tn14) cross=1
meas tran tc15 when v(tp15)=v(tn15) cross=1
meas tran vbp_coarse_v find v(xdut.xline.vbp) at=0.45n
write coarse.raw v(vsrc) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15)

* reference current 18 and 22 uA, both ranges
alterparam iref=18u
alterparam rngv=0
reset
tran 2p 3.2n
write fine18.raw v(vsrc) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15)
alterparam rngv=1
reset
tran 2p 3.2n
write coarse18.raw v(vsrc) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15)
alterparam iref=22u
reset
tran 2p 3.2n
write coarse22.raw v(vsrc) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15)
alterparam rngv=0
reset
tran 2p 3.2n
write fine22.raw v(vsrc) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15)

quit
.endc
