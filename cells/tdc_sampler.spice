* ----------------------------------------------------------------------------
* tdc_sampler.spice    two-stage sampler, precharged pair into a NOR latch
* ----------------------------------------------------------------------------
* The input pair only discharges its precharged drains. The latch that takes
* the decision is powered from the rails, so it completes and holds its
* outputs after the falling tap has turned its pair device off.

.subckt tdc_sampler inp inn clk q qb vdd vss

* ---- First stage ------------------------------------------------------------

* tail and input pair
XMT    tail     clk      vss      vss  sg13_lv_nmos w=2u l=0.13u ng=2     $ two 1 um fingers, clk pin 2.8 fF in precharge
XMIP   drain_p  inp      tail     vss  sg13_lv_nmos w=0.8u l=0.25u        $ input 1.05 fF in precharge; more area lengthens the slow-hot LSB
XMIN   drain_n  inn      tail     vss  sg13_lv_nmos w=0.8u l=0.25u        $ matches XMIP

* precharge
XMPP   drain_p  clk      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u   $ outpulls the hold switch when clk falls
XMPN   drain_n  clk      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u   $ matches XMPP

* A winning side whose tap falls stops discharging its drain once the pair
* device turns off. The hold switch takes that drain on to the tail from the
* latch output, so it never rests near the NOR's trip point. Its source is
* the tail and not vss, because on vss it held the drain low through the
* precharge and the latch never reset.
XMHP   drain_p  set      tail     vss  sg13_lv_nmos w=0.3u l=0.13u   $ small, loads set lightly
XMHN   drain_n  reset    tail     vss  sg13_lv_nmos w=0.3u l=0.13u   $ matches XMHP

* ---- Second stage -----------------------------------------------------------

* Two NOR gates, each fed by one drain and cross-coupled, so both outputs sit
* low while the drains are high. The side whose drain falls first rises and
* shuts the other out. The latch draws nothing through the input pair.

* set = nor(drain_p, reset)
XMSN1  set      drain_p  vss      vss  sg13_lv_nmos w=0.4u l=0.13u   $ holds set low in precharge
XMSN2  set      reset    vss      vss  sg13_lv_nmos w=0.4u l=0.13u   $ cross-coupled
XMSP1  stack_s  reset    vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u   $ wide for the two-high stack, shuts set out once reset rises
XMSP2  set      drain_p  stack_s  vdd  sg13_lv_pmos w=1.2u l=0.13u   $ trips as drain_p falls

* reset = nor(drain_n, set)
XMRN1  reset    drain_n  vss      vss  sg13_lv_nmos w=0.4u l=0.13u   $ matches XMSN1
XMRN2  reset    set      vss      vss  sg13_lv_nmos w=0.4u l=0.13u   $ matches XMSN2
XMRP1  stack_r  set      vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u   $ matches XMSP1
XMRP2  reset    drain_n  stack_r  vdd  sg13_lv_pmos w=1.2u l=0.13u   $ matches XMSP2

* ---- Output latch -----------------------------------------------------------

* set and reset are low in precharge and one rises at the decision. Their
* inverters feed the NAND set-reset latch, which holds q and qb through the
* precharge that follows. A NOR latch on set and reset took 0.48 ns to q at
* ss_cold through its two-high PMOS.
XMIPS  set_n    set      vdd      vdd  sg13_lv_pmos w=0.2u l=0.13u   $ only restores set_n in precharge
XMINS  set_n    set      vss      vss  sg13_lv_nmos w=0.6u l=0.13u   $ low trip point, turns as set rises
XMIPR  reset_n  reset    vdd      vdd  sg13_lv_pmos w=0.2u l=0.13u   $ matches XMIPS
XMINR  reset_n  reset    vss      vss  sg13_lv_nmos w=0.6u l=0.13u   $ matches XMINS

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
