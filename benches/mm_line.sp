* mm_line: tap-to-tap delays of the delay line, with and without mismatch
* ----------------------------------------------------------------------------
* mm_line.sp    tap delays of one mismatch sample and of nominal
* ----------------------------------------------------------------------------
* The sample's transient runs first. Zeroing the kit's mismatch parameters
* and resetting then rebuilds the same circuit with nominal devices, so both
* sets of taps come from one run and one operating point each.

.param iref=20u
.param rngv=0

* transient length; the coarse range needs about 2 ns
.param tlen=1.15n
.csparam tlen={tlen}

* supply and reference
VDD    vsrc   0     {vdd}
RVDD   vsrc   vdd   0.5
IREF   vdd    iref  {iref}
VRNG   rngs   0     {rngv*vdd}
RRNG   rngs   rng   200

* START through the input buffer, 200 ohm and 50 ps edges
VSTP   sps    0     pulse(0 {vdd} 50p 50p 50p 2n 4n)
VSTN   sns    0     pulse({vdd} 0 50p 50p 50p 2n 4n)
RSTP   sps    stp   200
RSTN   sns    stn   200
XIN    stp stn dp dn vdd 0 tdc_inbuf

* core with its samplers in precharge, clock pins held low
XDUT   dp dn rng iref
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vdd 0 tdc_core

* Each sampler's NAND latch holds either state while its clock is low, so
* the operating point has more than one solution; the nodeset sets the
* latch outputs low, as in the dline deck, where Newton's method found none
* without it at ss_cold in the fine range.
.nodeset v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0
+ v(t8)=0 v(t9)=0 v(t10)=0 v(t11)=0 v(t12)=0 v(t13)=0 v(t14)=0 v(t15)=0

.save v(stp) v(stn) v(dp) v(dn)
+ v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15)
+ v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Sample with mismatch
* ----------------------------------------------------------------------------
tran 2p $&tlen
meas tran start_mm when v(stp)=v(stn)   cross=1
meas tran input_mm when v(dp)=v(dn)     cross=1
meas tran tap0_mm  when v(tp0)=v(tn0)   cross=1
meas tran tap1_mm  when v(tp1)=v(tn1)   cross=1
meas tran tap2_mm  when v(tp2)=v(tn2)   cross=1
meas tran tap3_mm  when v(tp3)=v(tn3)   cross=1
meas tran tap4_mm  when v(tp4)=v(tn4)   cross=1
meas tran tap5_mm  when v(tp5)=v(tn5)   cross=1
meas tran tap6_mm  when v(tp6)=v(tn6)   cross=1
meas tran tap7_mm  when v(tp7)=v(tn7)   cross=1
meas tran tap8_mm  when v(tp8)=v(tn8)   cross=1
meas tran tap9_mm  when v(tp9)=v(tn9)   cross=1
meas tran tap10_mm when v(tp10)=v(tn10) cross=1
meas tran tap11_mm when v(tp11)=v(tn11) cross=1
meas tran tap12_mm when v(tp12)=v(tn12) cross=1
meas tran tap13_mm when v(tp13)=v(tn13) cross=1
meas tran tap14_mm when v(tp14)=v(tn14) cross=1
meas tran tap15_mm when v(tp15)=v(tn15) cross=1

* ----------------------------------------------------------------------------
* Same circuit, nominal devices
* ----------------------------------------------------------------------------
alterparam sg13g2_lv_nmos_delvto_mm=0
alterparam sg13g2_lv_nmos_factuo_mm=0
alterparam sg13g2_lv_nmos_dw_mm=0
alterparam sg13g2_lv_nmos_dl_mm=0
alterparam sg13g2_lv_pmos_delvto_mm=0
alterparam sg13g2_lv_pmos_factuo_mm=0
alterparam sg13g2_lv_pmos_dw_mm=0
alterparam sg13g2_lv_pmos_dl_mm=0
reset
tran 2p $&tlen
meas tran start_nom when v(stp)=v(stn)   cross=1
meas tran input_nom when v(dp)=v(dn)     cross=1
meas tran tap0_nom  when v(tp0)=v(tn0)   cross=1
meas tran tap1_nom  when v(tp1)=v(tn1)   cross=1
meas tran tap2_nom  when v(tp2)=v(tn2)   cross=1
meas tran tap3_nom  when v(tp3)=v(tn3)   cross=1
meas tran tap4_nom  when v(tp4)=v(tn4)   cross=1
meas tran tap5_nom  when v(tp5)=v(tn5)   cross=1
meas tran tap6_nom  when v(tp6)=v(tn6)   cross=1
meas tran tap7_nom  when v(tp7)=v(tn7)   cross=1
meas tran tap8_nom  when v(tp8)=v(tn8)   cross=1
meas tran tap9_nom  when v(tp9)=v(tn9)   cross=1
meas tran tap10_nom when v(tp10)=v(tn10) cross=1
meas tran tap11_nom when v(tp11)=v(tn11) cross=1
meas tran tap12_nom when v(tp12)=v(tn12) cross=1
meas tran tap13_nom when v(tp13)=v(tn13) cross=1
meas tran tap14_nom when v(tp14)=v(tn14) cross=1
meas tran tap15_nom when v(tp15)=v(tn15) cross=1
quit
.endc
