* ----------------------------------------------------------------------------
* tdc_dcell.spice    current-steering differential delay cell
* ----------------------------------------------------------------------------
* The tail steers its current between two PMOS current-source loads, so each
* edge slews at a bias current over the tap capacitance.

.subckt tdc_dcell inp inn outp outn vbp vbn vdd vss

* input pair
XMINP  outn inp  tail vss sg13_lv_nmos w=2u   l=0.13u        $ one 2 um finger a side; at 1 um the taps crossed near the rail
XMINN  outp inn  tail vss sg13_lv_nmos w=2u   l=0.13u        $ matches XMINP

* tail, four times the load current
XMTAIL tail vbn  vss  vss sg13_lv_nmos w=12u  l=0.26u ng=6   $ six 2 um fingers; the fast falling edge pulls the crossing down from the rail

* current-source loads, three bias units each
XMLDP  outp vbp  vdd  vdd sg13_lv_pmos w=9u   l=0.26u ng=3   $ three 3 um units at about 27 uA/um, so vbp stays above 0.2 V at the slow conditions
XMLDN  outn vbp  vdd  vdd sg13_lv_pmos w=9u   l=0.26u ng=3   $ matches XMLDP

.ends tdc_dcell
