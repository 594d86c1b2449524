* ----------------------------------------------------------------------------
* tdc_bias.spice    unit-device mirror bias with range switch
* ----------------------------------------------------------------------------
* vbp comes from a PMOS diode of eight 1 um units. The fine range (rng = 0)
* uses three of them, the coarse range (rng = 1) all eight, so every cell
* current drops by the count ratio 8/3. The ratio is above 2 because the delay
* falls slower than 1/I at high current. vbn follows vbp through a PMOS unit
* into an NMOS diode.

.subckt tdc_bias iref rng vbn vbp vdd vss

* reference from iref, 20 uA in
XMREF  iref iref vss  vss sg13_lv_nmos w=2u   l=0.5u  ng=2   $ 10 uA per finger, long for mirror accuracy
XMMIR  vbp  iref vss  vss sg13_lv_nmos w=18u  l=0.5u  ng=18  $ nine times XMREF, 180 uA into the PMOS diode

* PMOS diode units, each behind its own NMOS switch
XMPU1  pd1  vbp  vdd  vdd sg13_lv_pmos w=1u   l=0.26u        $ fine unit, same device as a cell load finger
XMSW1  pd1  vdd  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ always on, matches the range switches
XMPU2  pd2  vbp  vdd  vdd sg13_lv_pmos w=1u   l=0.26u        $ fine unit
XMSW2  pd2  vdd  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ always on
XMPU3  pd3  vbp  vdd  vdd sg13_lv_pmos w=1u   l=0.26u        $ fine unit
XMSW3  pd3  vdd  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ always on
XMPU4  pd4  vbp  vdd  vdd sg13_lv_pmos w=1u   l=0.26u        $ coarse unit
XMSW4  pd4  rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU5  pd5  vbp  vdd  vdd sg13_lv_pmos w=1u   l=0.26u        $ coarse unit
XMSW5  pd5  rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU6  pd6  vbp  vdd  vdd sg13_lv_pmos w=1u   l=0.26u        $ coarse unit
XMSW6  pd6  rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU7  pd7  vbp  vdd  vdd sg13_lv_pmos w=1u   l=0.26u        $ coarse unit
XMSW7  pd7  rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU8  pd8  vbp  vdd  vdd sg13_lv_pmos w=1u   l=0.26u        $ coarse unit
XMSW8  pd8  rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range

* vbn branch
XMPN   vbn  vbp  vdd  vdd sg13_lv_pmos w=1u   l=0.26u        $ one unit, 60 uA in the fine range
XMND   vbn  vbn  vss  vss sg13_lv_nmos w=1u   l=0.26u        $ vbn diode, same finger as the cell tails

* decoupling
XMCP   vdd  vbp  vdd  vdd sg13_lv_pmos w=10u  l=5u           $ about 0.7 pF, holds vbp through the 17 edges
XMCN   vss  vbn  vss  vss sg13_lv_nmos w=10u  l=5u           $ about 0.7 pF on vbn

.ends tdc_bias
