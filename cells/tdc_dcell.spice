* ----------------------------------------------------------------------------
* tdc_dcell.spice    current-steering differential delay cell
* ----------------------------------------------------------------------------
* The tail steers a fixed current between two PMOS current-source loads, so
* each edge slews at about I/C and the delay follows the bias current.

.subckt tdc_dcell inp inn outp outn vbp vbn vdd vss

* input pair
XMINP  outn inp  tail vss sg13_lv_nmos w=1u   l=0.13u        $ sinks the load current near the rail, small gate load on the previous tap
XMINN  outp inn  tail vss sg13_lv_nmos w=1u   l=0.13u        $ matches XMINP

* tail
XMTAIL tail vbn  vss  vss sg13_lv_nmos w=6u   l=0.26u ng=6   $ six units, twice the load current, so both edges slew alike

* current-source loads, three bias units each
XMLDP  outp vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u ng=3   $ three units, sets the rising slew; 0.26 um cuts the output conductance that spread the range ratio
XMLDN  outn vbp  vdd  vdd sg13_lv_pmos w=3u   l=0.26u ng=3   $ matches XMLDP

.ends tdc_dcell
