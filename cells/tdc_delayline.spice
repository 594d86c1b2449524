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

.ends tdc_delayline
