* ramp: whole converter and encoder, STOP ramp in 2 ps steps, then code jumps
* ----------------------------------------------------------------------------
* ramp.sp    whole converter, STOP ramp then large code jumps
* ----------------------------------------------------------------------------
* STOP runs at one period plus the step, so conversion n sees dt = dtlo + n*step.
* After the ramp, STOP is taken from five fixed-dt trains in turn, so the codes
* jump both ways by up to full scale. The bench command runs this deck in
* segments, measures dt of every conversion from the source waveforms, replays
* the sampler outputs, clk and rstn into the encoder RTL and reads the code at
* the encoder's fixed latency.

.param fs_mhz=250
.param rngv=0
.param iref=20u
.param tper={1e-6/fs_mhz}
.param step=2p
.param dtlo=-380p
.param dthi=424p
.param nramp={floor((dthi-dtlo)/step+0.5)+1}
.param njump=20
.param jlo=-360p
.param jhi=530p
.param tfirst={2*tper}
.param tswitch={tfirst+(nramp-1)*tper+dthi+tper/2+20p}
.param tjump={tfirst+(nramp+0.75)*tper+(jlo+jhi)/2+25p}
.param tstop={tfirst+(nramp+njump+3)*tper}
.csparam tstop={tstop}

* Largest time step. At 20 ps the code edges keep their spacing to about
* 1.5 ps but come up to 16 ps late, because the device charges lie below
* the charge tolerance. The model's agreement is taken at 2 ps.
.param tmax=20p
.csparam tmax={tmax}

* supply and reference
VDD    vsrc   0     {vdd}
RVDD   vsrc   vdd   0.5
IREF   vdd    iref  {iref}
VRNG   rngs   0     {rngv*vdd}
RRNG   rngs   rng   200

* START, a 50 % clock in phase with CLK
VSTA   sas    0     pulse(0 {vdd} {tfirst} 50p 50p {tper/2-50p} {tper})
BSTAN  sans   0     v = {vdd} - v(sas)
RSTAP  sas    sap   200
RSTAN  sans   san   200

* STOP trains: the ramp, and five fixed offsets across the nominal ramp span
* (jlo to jhi), which stay put when the ramp is run in segments or moved. The
* jumps then also show that a run confined to one code is converting at all.
VSRMP  srmp   0     pulse(0 {vdd} {tfirst+dtlo} 50p 50p {tper/2-50p} {tper+step})
VSJA   sja    0     pulse(0 {vdd} {tfirst+jlo+0.04*(jhi-jlo)} 50p 50p {tper/2-50p} {tper})
VSJB   sjb    0     pulse(0 {vdd} {tfirst+jlo+0.96*(jhi-jlo)} 50p 50p {tper/2-50p} {tper})
VSJC   sjc    0     pulse(0 {vdd} {tfirst+jlo+0.33*(jhi-jlo)} 50p 50p {tper/2-50p} {tper})
VSJD   sjd    0     pulse(0 {vdd} {tfirst+jlo+0.71*(jhi-jlo)} 50p 50p {tper/2-50p} {tper})
VSJE   sje    0     pulse(0 {vdd} {tfirst+jlo+0.52*(jhi-jlo)} 50p 50p {tper/2-50p} {tper})

* STOP is held low from the fall of the last ramp pulse until tjump, and the
* trains take turns at tjump and every period after it. That instant lies
* midway between the end of the latest train's fall (0.96 of the span after
* jlo, plus half a period and one edge) and the rise of the earliest train in
* the next period (0.04 of the span after jlo), where every train is low at
* 250 and 500 MS/s alike, so conversion nramp has no STOP and no switch makes
* an edge. Jump order a b c d a e b c e d.
BSTOP  sos    0     v = time < tswitch ? v(srmp) : time < tjump ? 0 :
+ (floor((time-tjump)/tper) - 10*floor((time-tjump)/(10*tper))) == 0 ? v(sja) :
+ (floor((time-tjump)/tper) - 10*floor((time-tjump)/(10*tper))) == 1 ? v(sjb) :
+ (floor((time-tjump)/tper) - 10*floor((time-tjump)/(10*tper))) == 2 ? v(sjc) :
+ (floor((time-tjump)/tper) - 10*floor((time-tjump)/(10*tper))) == 3 ? v(sjd) :
+ (floor((time-tjump)/tper) - 10*floor((time-tjump)/(10*tper))) == 4 ? v(sja) :
+ (floor((time-tjump)/tper) - 10*floor((time-tjump)/(10*tper))) == 5 ? v(sje) :
+ (floor((time-tjump)/tper) - 10*floor((time-tjump)/(10*tper))) == 6 ? v(sjb) :
+ (floor((time-tjump)/tper) - 10*floor((time-tjump)/(10*tper))) == 7 ? v(sjc) :
+ (floor((time-tjump)/tper) - 10*floor((time-tjump)/(10*tper))) == 8 ? v(sje) : v(sjd)
BSTON  sons   0     v = {vdd} - v(sos)
RSTOP  sos    sop   200
RSTON  sons   son   200

* converter
XDUT   sap san sop son iref rng
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vdd 0 tdc_analog

* encoder clock and reset, saved for the replay
VCLK   clks   0     pulse(0 {vdd} {tfirst} 50p 50p {tper/2-50p} {tper})
RCLK   clks   clk   200
VRST   rsts   0     pwl(0 0 {tfirst-tper/2} 0 {tfirst-tper/2+50p} {vdd})
RRST   rsts   rstn  200

* ramp parameters for the post, and supply power over the ramp
.meas tran ramp_period      param='tper'
.meas tran ramp_first       param='tfirst'
.meas tran ramp_conversions param='nramp'
.meas tran ramp_jumps       param='njump'
.meas tran ramp_vdd         param='vdd'
.meas tran ivdd avg i(VDD) from={tfirst} to={tfirst+nramp*tper}
.meas tran power_mw param='-ivdd*vdd*1e3'

.control
set filetype=binary
save v(sas) v(sos) v(clk) v(rstn) i(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
tran $&tmax $&tstop
write ramp.raw v(sas) v(sos) v(clk) v(rstn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
quit
.endc
