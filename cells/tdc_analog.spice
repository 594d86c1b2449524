* ----------------------------------------------------------------------------
* tdc_analog.spice    analog top of the flash TDC
* ----------------------------------------------------------------------------

.subckt tdc_analog start_p start_n stop_p stop_n iref rng
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vdd vss

* input buffers
XINSTA start_p start_n sp sn vdd vss tdc_inbuf
XINSTO stop_p  stop_n  kp kn vdd vss tdc_inbuf

* delay line with bias
XLINE  sp sn rng iref
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vdd vss tdc_delayline

* estimated tap route to the samplers
XROUTE
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vss tdc_taproute

* STOP tree
XTREE  kp kn
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ vdd vss tdc_stoptree

* samplers
XS0     tp0  tn0  ck0  t0  tb0  vdd vss tdc_sampler
XS1     tp1  tn1  ck1  t1  tb1  vdd vss tdc_sampler
XS2     tp2  tn2  ck2  t2  tb2  vdd vss tdc_sampler
XS3     tp3  tn3  ck3  t3  tb3  vdd vss tdc_sampler
XS4     tp4  tn4  ck4  t4  tb4  vdd vss tdc_sampler
XS5     tp5  tn5  ck5  t5  tb5  vdd vss tdc_sampler
XS6     tp6  tn6  ck6  t6  tb6  vdd vss tdc_sampler
XS7     tp7  tn7  ck7  t7  tb7  vdd vss tdc_sampler
XS8     tp8  tn8  ck8  t8  tb8  vdd vss tdc_sampler
XS9     tp9  tn9  ck9  t9  tb9  vdd vss tdc_sampler
XS10    tp10 tn10 ck10 t10 tb10 vdd vss tdc_sampler
XS11    tp11 tn11 ck11 t11 tb11 vdd vss tdc_sampler
XS12    tp12 tn12 ck12 t12 tb12 vdd vss tdc_sampler
XS13    tp13 tn13 ck13 t13 tb13 vdd vss tdc_sampler
XS14    tp14 tn14 ck14 t14 tb14 vdd vss tdc_sampler
XS15    tp15 tn15 ck15 t15 tb15 vdd vss tdc_sampler

* estimated wire loads, sampler to encoder
XWQ0   t0   vss cparasitic c=5f
XWQ1   t1   vss cparasitic c=5f
XWQ2   t2   vss cparasitic c=5f
XWQ3   t3   vss cparasitic c=5f
XWQ4   t4   vss cparasitic c=5f
XWQ5   t5   vss cparasitic c=5f
XWQ6   t6   vss cparasitic c=5f
XWQ7   t7   vss cparasitic c=5f
XWQ8   t8   vss cparasitic c=5f
XWQ9   t9   vss cparasitic c=5f
XWQ10  t10  vss cparasitic c=5f
XWQ11  t11  vss cparasitic c=5f
XWQ12  t12  vss cparasitic c=5f
XWQ13  t13  vss cparasitic c=5f
XWQ14  t14  vss cparasitic c=5f
XWQ15  t15  vss cparasitic c=5f
XWB0   tb0  vss cparasitic c=5f           $ equal load on both latch sides
XWB1   tb1  vss cparasitic c=5f           $ equal load on both latch sides
XWB2   tb2  vss cparasitic c=5f           $ equal load on both latch sides
XWB3   tb3  vss cparasitic c=5f           $ equal load on both latch sides
XWB4   tb4  vss cparasitic c=5f           $ equal load on both latch sides
XWB5   tb5  vss cparasitic c=5f           $ equal load on both latch sides
XWB6   tb6  vss cparasitic c=5f           $ equal load on both latch sides
XWB7   tb7  vss cparasitic c=5f           $ equal load on both latch sides
XWB8   tb8  vss cparasitic c=5f           $ equal load on both latch sides
XWB9   tb9  vss cparasitic c=5f           $ equal load on both latch sides
XWB10  tb10 vss cparasitic c=5f           $ equal load on both latch sides
XWB11  tb11 vss cparasitic c=5f           $ equal load on both latch sides
XWB12  tb12 vss cparasitic c=5f           $ equal load on both latch sides
XWB13  tb13 vss cparasitic c=5f           $ equal load on both latch sides
XWB14  tb14 vss cparasitic c=5f           $ equal load on both latch sides
XWB15  tb15 vss cparasitic c=5f           $ equal load on both latch sides

.ends tdc_analog
