* ----------------------------------------------------------------------------
* tdc_delayline.spice    bias, dummies and sixteen tapped delay cells
* ----------------------------------------------------------------------------
* DL sits at the input end with its inputs tied, and D16 loads D15 like every
* other stage, so all tapped cells see the same neighbours and load.

.subckt tdc_delayline inp inn rng iref
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vdd vss

XBIAS iref rng vbn vbp vdd vss tdc_bias

* end dummies
XDL   vdd  vss  dlp  dln  vbp vbn vdd vss tdc_dcell
XD16  tp15 tn15 d16p d16n vbp vbn vdd vss tdc_dcell

* tapped cells
XD0   inp  inn  tp0  tn0  vbp vbn vdd vss tdc_dcell
XD1   tp0  tn0  tp1  tn1  vbp vbn vdd vss tdc_dcell
XD2   tp1  tn1  tp2  tn2  vbp vbn vdd vss tdc_dcell
XD3   tp2  tn2  tp3  tn3  vbp vbn vdd vss tdc_dcell
XD4   tp3  tn3  tp4  tn4  vbp vbn vdd vss tdc_dcell
XD5   tp4  tn4  tp5  tn5  vbp vbn vdd vss tdc_dcell
XD6   tp5  tn5  tp6  tn6  vbp vbn vdd vss tdc_dcell
XD7   tp6  tn6  tp7  tn7  vbp vbn vdd vss tdc_dcell
XD8   tp7  tn7  tp8  tn8  vbp vbn vdd vss tdc_dcell
XD9   tp8  tn8  tp9  tn9  vbp vbn vdd vss tdc_dcell
XD10  tp9  tn9  tp10 tn10 vbp vbn vdd vss tdc_dcell
XD11  tp10 tn10 tp11 tn11 vbp vbn vdd vss tdc_dcell
XD12  tp11 tn11 tp12 tn12 vbp vbn vdd vss tdc_dcell
XD13  tp12 tn12 tp13 tn13 vbp vbn vdd vss tdc_dcell
XD14  tp13 tn13 tp14 tn14 vbp vbn vdd vss tdc_dcell
XD15  tp14 tn14 tp15 tn15 vbp vbn vdd vss tdc_dcell

* estimated wire loads, tap to sampler
XWP0  tp0  vss cparasitic c=2f
XWN0  tn0  vss cparasitic c=2f
XWP1  tp1  vss cparasitic c=2f
XWN1  tn1  vss cparasitic c=2f
XWP2  tp2  vss cparasitic c=2f
XWN2  tn2  vss cparasitic c=2f
XWP3  tp3  vss cparasitic c=2f
XWN3  tn3  vss cparasitic c=2f
XWP4  tp4  vss cparasitic c=2f
XWN4  tn4  vss cparasitic c=2f
XWP5  tp5  vss cparasitic c=2f
XWN5  tn5  vss cparasitic c=2f
XWP6  tp6  vss cparasitic c=2f
XWN6  tn6  vss cparasitic c=2f
XWP7  tp7  vss cparasitic c=2f
XWN7  tn7  vss cparasitic c=2f
XWP8  tp8  vss cparasitic c=2f
XWN8  tn8  vss cparasitic c=2f
XWP9  tp9  vss cparasitic c=2f
XWN9  tn9  vss cparasitic c=2f
XWP10 tp10 vss cparasitic c=2f
XWN10 tn10 vss cparasitic c=2f
XWP11 tp11 vss cparasitic c=2f
XWN11 tn11 vss cparasitic c=2f
XWP12 tp12 vss cparasitic c=2f
XWN12 tn12 vss cparasitic c=2f
XWP13 tp13 vss cparasitic c=2f
XWN13 tn13 vss cparasitic c=2f
XWP14 tp14 vss cparasitic c=2f
XWN14 tn14 vss cparasitic c=2f
XWP15 tp15 vss cparasitic c=2f
XWN15 tn15 vss cparasitic c=2f

.ends tdc_delayline
