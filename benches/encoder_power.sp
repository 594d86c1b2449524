* encoder_power: routed encoder on the kit's cells, clocked with a locked code
* ----------------------------------------------------------------------------
* encoder_power.sp    supply power of the routed encoder
* ----------------------------------------------------------------------------
* The ramp bench runs this deck beside its segments and adds its power to the
* analog top's. The encoder's own supply is the only one measured; clk, rst_n
* and therm come from buffers on a supply of their own, as the samplers'
* latches and the user's clock driver lie outside the encoder.

.param fs_mhz=250
.param tper={1e-6/fs_mhz}
.param tfirst={2*tper}
.param te=50p
.param npattern=2
.param tmeas={tfirst+5*tper}
.param tstop={tmeas+5*npattern*tper+tper/2}
.csparam tstop={tstop}

* The latches settle about 0.8 ns after the rising edge of clk for a STOP
* near mid-scale (STOP path 0.3 ns, decision 0.4 ns at tt).
.param tlatch=0.8n
.param tbits={tfirst+tlatch}

* supplies: encoder, measured, and the drivers
VENC   venc   0     {vdd}
VDRV   vdrv   0     {vdd}

* clock and reset through the SDC's driving cell
VCLK   clks   0     pulse(0 {vdd} {tfirst} {te} {te} {tper/2-te} {tper})
RCLK   clks   clka  200
XDCLK  clk clka vdrv 0 sg13g2_buf_4
VRST   rsts   0     pwl(0 0 {tfirst-tper/2} 0 {tfirst-tper/2+te} {vdd})
RRST   rsts   rsta  200
XDRST  rstn rsta vdrv 0 sg13g2_buf_4

* Code pattern of a locked loop, 6 8 10 7 9 repeated, each conversion two or
* three steps from the last, which toggles more bits than a loop that holds
* one code. Taps 0 to 6 read 1 and taps 11 to 15 read 0 throughout; taps 7
* to 10 follow the pattern, one conversion a period.
VHI    bhi    0     {vdd}
VLO    blo    0     0
VB7    b7s    0     pwl(0 {vdd} {te} 0 {tper} 0 {tper+te} {vdd} {5*tper} {vdd} r=0 td={tbits})
VB8    b8s    0     pwl(0 {vdd} {te} 0 {tper} 0 {tper+te} {vdd} {3*tper} {vdd} {3*tper+te} 0
+                       {4*tper} 0 {4*tper+te} {vdd} {5*tper} {vdd} r=0 td={tbits})
VB9    b9s    0     pwl(0 {vdd} {te} 0 {2*tper} 0 {2*tper+te} {vdd} {3*tper} {vdd} {3*tper+te} 0
+                       {4*tper} 0 {4*tper+te} {vdd} {5*tper} {vdd} r=0 td={tbits})
VB10   b10s   0     pwl(0 0 {2*tper} 0 {2*tper+te} {vdd} {3*tper} {vdd} {3*tper+te} 0 {5*tper} 0 r=0 td={tbits})
XD0    therm0  bhi  vdrv 0 sg13g2_buf_4
XD1    therm1  bhi  vdrv 0 sg13g2_buf_4
XD2    therm2  bhi  vdrv 0 sg13g2_buf_4
XD3    therm3  bhi  vdrv 0 sg13g2_buf_4
XD4    therm4  bhi  vdrv 0 sg13g2_buf_4
XD5    therm5  bhi  vdrv 0 sg13g2_buf_4
XD6    therm6  bhi  vdrv 0 sg13g2_buf_4
XD7    therm7  b7s  vdrv 0 sg13g2_buf_4
XD8    therm8  b8s  vdrv 0 sg13g2_buf_4
XD9    therm9  b9s  vdrv 0 sg13g2_buf_4
XD10   therm10 b10s vdrv 0 sg13g2_buf_4
XD11   therm11 blo  vdrv 0 sg13g2_buf_4
XD12   therm12 blo  vdrv 0 sg13g2_buf_4
XD13   therm13 blo  vdrv 0 sg13g2_buf_4
XD14   therm14 blo  vdrv 0 sg13g2_buf_4
XD15   therm15 blo  vdrv 0 sg13g2_buf_4

* encoder as routed, its wiring capacitance on every net
XENC   clk rstn
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ code0 code1 code2 code3
+ venc 0 tdc_encoder_routed

* the SDC's output load, the next stage's register and its wire
XLC0   code0  0     cparasitic c=10f
XLC1   code1  0     cparasitic c=10f
XLC2   code2  0     cparasitic c=10f
XLC3   code3  0     cparasitic c=10f

* power over whole patterns, after one pattern of warm-up
.meas tran encoder_ivdd avg i(VENC) from={tmeas} to={tmeas+5*npattern*tper}
.meas tran encoder_power_mw param='-encoder_ivdd*vdd*1e3'
.meas tran encoder_period param='tper'

* every code bit toggles in the pattern (6 8 10 7 9), so a dead encoder,
* which would draw next to nothing, is caught by its swing
.meas tran code0_high max v(code0) from={tmeas} to={tmeas+5*npattern*tper}
.meas tran code0_low min v(code0) from={tmeas} to={tmeas+5*npattern*tper}
.meas tran code1_high max v(code1) from={tmeas} to={tmeas+5*npattern*tper}
.meas tran code1_low min v(code1) from={tmeas} to={tmeas+5*npattern*tper}
.meas tran code2_high max v(code2) from={tmeas} to={tmeas+5*npattern*tper}
.meas tran code2_low min v(code2) from={tmeas} to={tmeas+5*npattern*tper}
.meas tran code3_high max v(code3) from={tmeas} to={tmeas+5*npattern*tper}
.meas tran code3_low min v(code3) from={tmeas} to={tmeas+5*npattern*tper}

* The average over whole patterns needs no finer time step than the logic's
* edges: a 1e-3 relative tolerance and a 50 ps largest step give 0.3 % more
* than 1e-4 and 10 ps at tt over one pattern, in a third of the time.
.option reltol=1e-3

.control
save i(venc) v(clk) v(therm8) v(code0) v(code1) v(code2) v(code3)
tran 50p $&tstop
write encoder.raw i(venc) v(clk) v(therm8) v(code0) v(code1) v(code2) v(code3)
quit
.endc
