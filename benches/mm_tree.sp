* mm_tree: STOP leaf arrival times, with and without mismatch
* ----------------------------------------------------------------------------
* mm_tree.sp    STOP leaf arrivals of one mismatch sample and of nominal
* ----------------------------------------------------------------------------
* The tree drives the clock pins of the core, as in the converter. START is
* held low, so the line is idle and the samplers resolve settled taps. The
* LSB that scales the skew comes from the line bench of the same sample.

.param iref=20u
.param tstop=100p

* supply and reference
VDD    vsrc   0     {vdd}
RVDD   vsrc   vdd   0.5
IREF   vdd    iref  {iref}
VRNG   rngs   0     0
RRNG   rngs   rng   200

* START held low, STOP through its input buffer, 200 ohm and 50 ps edges
VSTP   sps    0     0
VSTN   sns    0     {vdd}
RSTP   sps    stp   200
RSTN   sns    stn   200
VOPP   ops    0     pulse(0 {vdd} {tstop} 50p 50p 2n 4n)
VOPN   ons    0     pulse({vdd} 0 {tstop} 50p 50p 2n 4n)
ROPP   ops    opp   200
ROPN   ons    opn   200
XINSTA stp stn sp sn vdd 0 tdc_inbuf
XINSTO opp opn kp kn vdd 0 tdc_inbuf

* core, idle line and samplers
XCORE  sp sn rng iref
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vdd 0 tdc_core

* STOP tree
XTREE  kp kn
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ vdd 0 tdc_stoptree

* estimated wire loads, core edge to encoder
XWQ0   t0   0 cparasitic c=5f
XWQ1   t1   0 cparasitic c=5f
XWQ2   t2   0 cparasitic c=5f
XWQ3   t3   0 cparasitic c=5f
XWQ4   t4   0 cparasitic c=5f
XWQ5   t5   0 cparasitic c=5f
XWQ6   t6   0 cparasitic c=5f
XWQ7   t7   0 cparasitic c=5f
XWQ8   t8   0 cparasitic c=5f
XWQ9   t9   0 cparasitic c=5f
XWQ10  t10  0 cparasitic c=5f
XWQ11  t11  0 cparasitic c=5f
XWQ12  t12  0 cparasitic c=5f
XWQ13  t13  0 cparasitic c=5f
XWQ14  t14  0 cparasitic c=5f
XWQ15  t15  0 cparasitic c=5f

.save v(vsrc) v(stp) v(stn) v(opp) v(opn) v(kp) v(kn)
+ v(xtree.branch0) v(xtree.branch1) v(xtree.group0) v(xtree.group1) v(xtree.group2) v(xtree.group3)
+ v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9) v(ck10) v(ck11) v(ck12) v(ck13) v(ck14) v(ck15)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Sample with mismatch
* ----------------------------------------------------------------------------
tran 2p 0.9n
meas tran supply find v(vsrc) at=0
let half = supply/2
meas tran stop_mm    when v(opp)=v(opn)   cross=1
meas tran input_mm   when v(kp)=v(kn)     cross=1
meas tran branch0_mm when v(xtree.branch0)=$&half rise=1
meas tran branch1_mm when v(xtree.branch1)=$&half rise=1
meas tran group0_mm  when v(xtree.group0)=$&half  fall=1
meas tran group1_mm  when v(xtree.group1)=$&half  fall=1
meas tran group2_mm  when v(xtree.group2)=$&half  fall=1
meas tran group3_mm  when v(xtree.group3)=$&half  fall=1
meas tran leaf0_mm  when v(ck0)=$&half  rise=1
meas tran leaf1_mm  when v(ck1)=$&half  rise=1
meas tran leaf2_mm  when v(ck2)=$&half  rise=1
meas tran leaf3_mm  when v(ck3)=$&half  rise=1
meas tran leaf4_mm  when v(ck4)=$&half  rise=1
meas tran leaf5_mm  when v(ck5)=$&half  rise=1
meas tran leaf6_mm  when v(ck6)=$&half  rise=1
meas tran leaf7_mm  when v(ck7)=$&half  rise=1
meas tran leaf8_mm  when v(ck8)=$&half  rise=1
meas tran leaf9_mm  when v(ck9)=$&half  rise=1
meas tran leaf10_mm when v(ck10)=$&half rise=1
meas tran leaf11_mm when v(ck11)=$&half rise=1
meas tran leaf12_mm when v(ck12)=$&half rise=1
meas tran leaf13_mm when v(ck13)=$&half rise=1
meas tran leaf14_mm when v(ck14)=$&half rise=1
meas tran leaf15_mm when v(ck15)=$&half rise=1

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
tran 2p 0.9n
meas tran supply find v(vsrc) at=0
let half = supply/2
meas tran stop_nom    when v(opp)=v(opn)   cross=1
meas tran input_nom   when v(kp)=v(kn)     cross=1
meas tran branch0_nom when v(xtree.branch0)=$&half rise=1
meas tran branch1_nom when v(xtree.branch1)=$&half rise=1
meas tran group0_nom  when v(xtree.group0)=$&half  fall=1
meas tran group1_nom  when v(xtree.group1)=$&half  fall=1
meas tran group2_nom  when v(xtree.group2)=$&half  fall=1
meas tran group3_nom  when v(xtree.group3)=$&half  fall=1
meas tran leaf0_nom  when v(ck0)=$&half  rise=1
meas tran leaf1_nom  when v(ck1)=$&half  rise=1
meas tran leaf2_nom  when v(ck2)=$&half  rise=1
meas tran leaf3_nom  when v(ck3)=$&half  rise=1
meas tran leaf4_nom  when v(ck4)=$&half  rise=1
meas tran leaf5_nom  when v(ck5)=$&half  rise=1
meas tran leaf6_nom  when v(ck6)=$&half  rise=1
meas tran leaf7_nom  when v(ck7)=$&half  rise=1
meas tran leaf8_nom  when v(ck8)=$&half  rise=1
meas tran leaf9_nom  when v(ck9)=$&half  rise=1
meas tran leaf10_nom when v(ck10)=$&half rise=1
meas tran leaf11_nom when v(ck11)=$&half rise=1
meas tran leaf12_nom when v(ck12)=$&half rise=1
meas tran leaf13_nom when v(ck13)=$&half rise=1
meas tran leaf14_nom when v(ck14)=$&half rise=1
meas tran leaf15_nom when v(ck15)=$&half rise=1
quit
.endc
