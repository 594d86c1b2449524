* ----------------------------------------------------------------------------
* tdc_sampler.spice    StrongARM sense amplifier with NAND set-reset latch
* ----------------------------------------------------------------------------

.subckt tdc_sampler inp inn clk q qb vdd vss

* ---- StrongARM --------------------------------------------------------------

* tail and input pair
XMT    tail     clk      vss      vss  sg13_lv_nmos w=3u l=0.13u ng=2     $ twice the width, clk pin 3.6 fF in precharge
XMIP   drain_p  inp      tail     vss  sg13_lv_nmos w=0.8u l=0.25u        $ input 1.0 fF in precharge; twice the area took the slow-hot LSB past 45 ps with the drawn taps
XMIN   drain_n  inn      tail     vss  sg13_lv_nmos w=0.8u l=0.25u        $ matches XMIP

* The tail is common to both sides, so its spread reaches the aperture
* through the decision delay, which the wider tail shortens from 43 to 39 ps
* at ss_cold.

* The pair runs near threshold at the tap crossing (vdd/2). At l=0.25u it
* carries about four times the current of a 0.13u device at ss, -20 C,
* because the short device has the higher threshold, and its offset is lower.

* regeneration
XMRP   set_n    reset_n  drain_p  vss  sg13_lv_nmos w=1u l=0.26u     $ four times the area of 0.5/0.13, halves the threshold spread
XMRN   reset_n  set_n    drain_n  vss  sg13_lv_nmos w=1u l=0.26u     $ matches XMRP
XMUP   set_n    reset_n  vdd      vdd  sg13_lv_pmos w=0.6u l=0.26u   $ four times the area of 0.3/0.13, as XMRP
XMUN   reset_n  set_n    vdd      vdd  sg13_lv_pmos w=0.6u l=0.26u   $ matches XMUP

* At the slow corner the pair has little gain before regeneration starts, so
* the threshold mismatch of the latch devices reaches the input almost
* undivided. At 0.5/0.13 and 0.3/0.13 it set most of the aperture spread.

* precharge
XMPP   set_n    clk      vdd      vdd  sg13_lv_pmos w=0.2u l=0.13u   $ least size, keeps the clk load low
XMPN   reset_n  clk      vdd      vdd  sg13_lv_pmos w=0.2u l=0.13u   $ matches XMPP

* The pair drains are equalized rather than pulled to vdd. They settle
* together near vdd - vth through XMRP and XMRN, which skips the first
* discharge phase and leaves no memory of the previous decision.
XMEQ   drain_p  clk      drain_n  vdd  sg13_lv_pmos w=0.2u l=0.13u   $ equal start on both drains

* ---- NAND set-reset latch ----------------------------------------------------

* Each feedback input drives the NMOS next to the output because it is the
* last input to arrive.

* q = nand(set_n, qb)
XMQP1  q        set_n    vdd      vdd  sg13_lv_pmos w=0.4u l=0.13u   $ drives 3 fF encoder input
XMQP2  q        qb       vdd      vdd  sg13_lv_pmos w=0.4u l=0.13u   $ holds q high
XMQN1  q        qb       stack_q  vss  sg13_lv_nmos w=0.4u l=0.13u   $ two-high stack
XMQN2  stack_q  set_n    vss      vss  sg13_lv_nmos w=0.4u l=0.13u   $ two-high stack

* qb = nand(reset_n, q)
XMBP1  qb       reset_n  vdd      vdd  sg13_lv_pmos w=0.4u l=0.13u   $ matches XMQP1
XMBP2  qb       q        vdd      vdd  sg13_lv_pmos w=0.4u l=0.13u   $ matches XMQP2
XMBN1  qb       q        stack_qb vss  sg13_lv_nmos w=0.4u l=0.13u   $ matches XMQN1
XMBN2  stack_qb reset_n  vss      vss  sg13_lv_nmos w=0.4u l=0.13u   $ matches XMQN2

.ends tdc_sampler
