* mm_tree: STOP leaf arrival times, with and without mismatch
* ----------------------------------------------------------------------------
* mm_tree.sp    STOP leaf arrivals of one mismatch sample and of nominal
* ----------------------------------------------------------------------------
* The START line runs in the same circuit and sets the LSB. STOP is placed
* so that the leaves rise after tap 15 has crossed at every corner. The taps
* then see the samplers in precharge, as in the line bench, and no sampler
* kickback reaches the LSB.

.param iref=20u
.param tstart=50p
.param tstop=0.55n

* supply and reference
VDD    vsrc   0     {vdd}
RVDD   vsrc   vdd   0.5
IREF   vdd    iref  {iref}
VRNG   rngs   0     0
RRNG   rngs   rng   200

* START and STOP through the input buffers, 200 ohm and 50 ps edges
VSTP   sps    0     pulse(0 {vdd} {tstart} 50p 50p 2n 4n)
VSTN   sns    0     pulse({vdd} 0 {tstart} 50p 50p 2n 4n)
RSTP   sps    stp   200
RSTN   sns    stn   200
VOPP   ops    0     pulse(0 {vdd} {tstop} 50p 50p 2n 4n)
VOPN   ons    0     pulse({vdd} 0 {tstop} 50p 50p 2n 4n)
ROPP   ops    opp   200
ROPN   ons    opn   200
XINSTA stp stn sp sn vdd 0 tdc_inbuf
XINSTO opp opn kp kn vdd 0 tdc_inbuf

* delay line with bias
XLINE  sp sn rng iref
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vdd 0 tdc_delayline

* estimated tap route to the samplers
XROUTE
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ 0 tdc_taproute

* STOP tree
XTREE  kp kn
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ vdd 0 tdc_stoptree

* samplers
XS0    tp0  tn0  ck0  t0  tb0  vdd 0 tdc_sampler
XS1    tp1  tn1  ck1  t1  tb1  vdd 0 tdc_sampler
XS2    tp2  tn2  ck2  t2  tb2  vdd 0 tdc_sampler
XS3    tp3  tn3  ck3  t3  tb3  vdd 0 tdc_sampler
XS4    tp4  tn4  ck4  t4  tb4  vdd 0 tdc_sampler
XS5    tp5  tn5  ck5  t5  tb5  vdd 0 tdc_sampler
XS6    tp6  tn6  ck6  t6  tb6  vdd 0 tdc_sampler
XS7    tp7  tn7  ck7  t7  tb7  vdd 0 tdc_sampler
XS8    tp8  tn8  ck8  t8  tb8  vdd 0 tdc_sampler
XS9    tp9  tn9  ck9  t9  tb9  vdd 0 tdc_sampler
XS10   tp10 tn10 ck10 t10 tb10 vdd 0 tdc_sampler
XS11   tp11 tn11 ck11 t11 tb11 vdd 0 tdc_sampler
XS12   tp12 tn12 ck12 t12 tb12 vdd 0 tdc_sampler
XS13   tp13 tn13 ck13 t13 tb13 vdd 0 tdc_sampler
XS14   tp14 tn14 ck14 t14 tb14 vdd 0 tdc_sampler
XS15   tp15 tn15 ck15 t15 tb15 vdd 0 tdc_sampler

* estimated wire loads, sampler to encoder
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
XWB0   tb0  0 cparasitic c=5f
XWB1   tb1  0 cparasitic c=5f
XWB2   tb2  0 cparasitic c=5f
XWB3   tb3  0 cparasitic c=5f
XWB4   tb4  0 cparasitic c=5f
XWB5   tb5  0 cparasitic c=5f
XWB6   tb6  0 cparasitic c=5f
XWB7   tb7  0 cparasitic c=5f
XWB8   tb8  0 cparasitic c=5f
XWB9   tb9  0 cparasitic c=5f
XWB10  tb10 0 cparasitic c=5f
XWB11  tb11 0 cparasitic c=5f
XWB12  tb12 0 cparasitic c=5f
XWB13  tb13 0 cparasitic c=5f
XWB14  tb14 0 cparasitic c=5f
XWB15  tb15 0 cparasitic c=5f

.save v(vsrc) v(stp) v(stn) v(opp) v(opn) v(kp) v(kn) v(tp0) v(tn0) v(tp15) v(tn15)
+ v(xtree.branch0) v(xtree.branch1) v(xtree.group0) v(xtree.group1) v(xtree.group2) v(xtree.group3)
+ v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9) v(ck10) v(ck11) v(ck12) v(ck13) v(ck14) v(ck15)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Sample with mismatch
* ----------------------------------------------------------------------------
tran 2p 1.15n
meas tran supply find v(vsrc) at=0
let half = supply/2
meas tran tap0_mm   when v(tp0)=v(tn0)   cross=1
meas tran tap15_mm  when v(tp15)=v(tn15) cross=1
meas tran stop_mm   when v(opp)=v(opn)   cross=1
meas tran start_mm    when v(stp)=v(stn)   cross=1
meas tran input_mm    when v(kp)=v(kn)     cross=1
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
tran 2p 1.15n
meas tran supply find v(vsrc) at=0
let half = supply/2
meas tran tap0_nom   when v(tp0)=v(tn0)   cross=1
meas tran tap15_nom  when v(tp15)=v(tn15) cross=1
meas tran stop_nom   when v(opp)=v(opn)   cross=1
meas tran start_nom   when v(stp)=v(stn)   cross=1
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
