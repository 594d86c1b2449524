* ----------------------------------------------------------------------------
* tdc_bias.spice    unit-device mirror bias with range switch
* ----------------------------------------------------------------------------
* vbp comes from a PMOS diode of thirteen 3 um units. The fine range (rng = 0)
* uses three of them, the coarse range (rng = 1) all thirteen. The count ratio
* is 13/3 rather than about 2, because the falling edge is set by the pair as
* much as by the bias, and the delay follows about the inverse square root of
* the current. vbn follows vbp through two PMOS units into an NMOS diode.

.subckt tdc_bias iref rng vbn vbp vdd vss

* reference from iref, 20 uA in
XMREF  iref iref vss  vss sg13_lv_nmos w=2u   l=0.5u  ng=2   $ 10 uA per finger, long for mirror accuracy
XMMIR  vbp  iref vss  vss sg13_lv_nmos w=24u  l=0.5u  ng=24  $ twelve times XMREF, 240 uA into the diode; 260 uA put the whole converter with its encoder over 8 mW, 200 uA the slow-hot LSB at 46.9 ps

* PMOS diode units, each behind its own NMOS switch
XMPU1  pd1  vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ fine unit, same device as a cell load finger
XMSW1  pd1  vdd  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ always on, matches the range switches
XMPU2  pd2  vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ fine unit
XMSW2  pd2  vdd  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ always on
XMPU3  pd3  vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ fine unit
XMSW3  pd3  vdd  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ always on
XMPU4  pd4  vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ coarse unit
XMSW4  pd4  rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU5  pd5  vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ coarse unit
XMSW5  pd5  rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU6  pd6  vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ coarse unit
XMSW6  pd6  rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU7  pd7  vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ coarse unit
XMSW7  pd7  rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU8  pd8  vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ coarse unit
XMSW8  pd8  rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU9  pd9  vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ coarse unit
XMSW9  pd9  rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU10 pd10 vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ coarse unit
XMSW10 pd10 rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU11 pd11 vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ coarse unit
XMSW11 pd11 rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU12 pd12 vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ coarse unit
XMSW12 pd12 rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range
XMPU13 pd13 vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ coarse unit
XMSW13 pd13 rng  vbp  vss sg13_lv_nmos w=1u   l=0.13u        $ on in the coarse range

* vbn branch
XMPN1  vbn  vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ two units, 160 uA in the fine range (two thirds of the diode current)
XMPN2  vbn  vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u        $ second unit
XMND   vbn  vbn  vss  vss sg13_lv_nmos w=2u   l=0.26u        $ vbn diode, one tail finger at two units' current, so the tail asks for four load currents

* decoupling
XMCP   vdd  vbp  vdd  vdd sg13_lv_pmos w=10u  l=5u           $ about 0.7 pF, holds vbp through the 17 edges
XMCN   vss  vbn  vss  vss sg13_lv_nmos w=10u  l=5u           $ about 0.7 pF on vbn

.ends tdc_bias
