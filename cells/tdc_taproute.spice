* ----------------------------------------------------------------------------
* tdc_taproute.spice    estimated tap route, core edge to samplers
* ----------------------------------------------------------------------------
* The drawn core ends its taps at its lower edge. The route from there to
* the sampler inputs is not drawn yet and is held here, 2 fF a tap side, in
* every bench that loads the line with samplers.

.subckt tdc_taproute
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vss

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

.ends tdc_taproute
