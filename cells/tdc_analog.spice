* ----------------------------------------------------------------------------
* tdc_analog.spice    analog top of the flash TDC
* ----------------------------------------------------------------------------

.subckt tdc_analog start_p start_n stop_p stop_n iref rng
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vdd vss

* input buffers
XINSTA start_p start_n sp sn vdd vss tdc_inbuf
XINSTO stop_p  stop_n  kp kn vdd vss tdc_inbuf

* drawn core: delay line with its samplers
XCORE  sp sn rng iref
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vdd vss tdc_core

* STOP tree
XTREE  kp kn
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ vdd vss tdc_stoptree

* estimated wire loads, core edge to encoder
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

.ends tdc_analog
