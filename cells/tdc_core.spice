* ----------------------------------------------------------------------------
* tdc_core.spice    drawn core: delay line with a sampler under each tap
* ----------------------------------------------------------------------------
* The dummy samplers under DL and D16 give the end samplers the same
* neighbours as the rest. They sit in precharge with both inputs on vdd.

.subckt tdc_core inp inn rng iref
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vdd vss

XLINE  inp inn rng iref
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vdd vss tdc_delayline

* samplers
XS0    tp0  tn0  ck0  t0  tb0  vdd vss tdc_sampler
XS1    tp1  tn1  ck1  t1  tb1  vdd vss tdc_sampler
XS2    tp2  tn2  ck2  t2  tb2  vdd vss tdc_sampler
XS3    tp3  tn3  ck3  t3  tb3  vdd vss tdc_sampler
XS4    tp4  tn4  ck4  t4  tb4  vdd vss tdc_sampler
XS5    tp5  tn5  ck5  t5  tb5  vdd vss tdc_sampler
XS6    tp6  tn6  ck6  t6  tb6  vdd vss tdc_sampler
XS7    tp7  tn7  ck7  t7  tb7  vdd vss tdc_sampler
XS8    tp8  tn8  ck8  t8  tb8  vdd vss tdc_sampler
XS9    tp9  tn9  ck9  t9  tb9  vdd vss tdc_sampler
XS10   tp10 tn10 ck10 t10 tb10 vdd vss tdc_sampler
XS11   tp11 tn11 ck11 t11 tb11 vdd vss tdc_sampler
XS12   tp12 tn12 ck12 t12 tb12 vdd vss tdc_sampler
XS13   tp13 tn13 ck13 t13 tb13 vdd vss tdc_sampler
XS14   tp14 tn14 ck14 t14 tb14 vdd vss tdc_sampler
XS15   tp15 tn15 ck15 t15 tb15 vdd vss tdc_sampler

* end dummies
XSL    vdd  vdd  vss  qdl qbdl vdd vss tdc_sampler
XSR    vdd  vdd  vss  qdr qbdr vdd vss tdc_sampler

.ends tdc_core
