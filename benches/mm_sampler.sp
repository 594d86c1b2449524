* mm_sampler: sampler aperture times, with and without mismatch
* ----------------------------------------------------------------------------
* mm_sampler.sp    sampler aperture times by bisection on the clock delay
* ----------------------------------------------------------------------------
* Each sampler of the core sees its own tap and its own clock through a copy
* of a tree leaf driver. The aperture time is the clock crossing at which the
* decision flips, less the tap crossing of the same transient. All 16 clock
* delays are bisected at once.
*
* The samplers fire one after the other, each a little before its own tap
* crosses, and a fired sampler loads its tap harder. Every later tap
* therefore crosses later than with all clocks late, by about 1.8 ps more
* per tap at tt, so the tap crossing is taken from the same transient and
* never from the probe run.
*
* The differential slope of each tap at its crossing comes from the probe
* run, where every sampler is still in precharge. The input-referred offset
* of a sampler is its aperture difference to nominal times that slope.

.param iref=20u
.param tstart=50p

* clock source delays in ps, late for the probe run
.param delay0=1150  delay1=1150  delay2=1150  delay3=1150
.param delay4=1150  delay5=1150  delay6=1150  delay7=1150
.param delay8=1150  delay9=1150  delay10=1150 delay11=1150
.param delay12=1150 delay13=1150 delay14=1150 delay15=1150

* supply and reference
VDD    vsrc   0     {vdd}
RVDD   vsrc   vdd   0.5
IREF   vdd    iref  {iref}
VRNG   rngs   0     0
RRNG   rngs   rng   200

* START through the input buffer, 200 ohm and 50 ps edges
VSTP   sps    0     pulse(0 {vdd} {tstart} 50p 50p 2n 4n)
VSTN   sns    0     pulse({vdd} 0 {tstart} 50p 50p 2n 4n)
RSTP   sps    stp   200
RSTN   sns    stn   200
XIN    stp stn dp dn vdd 0 tdc_inbuf

* core, its samplers clocked from the ck pins
XCORE  dp dn rng iref
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vdd 0 tdc_core

* Each sampler's NAND latch holds either state while its clock is low, so
* the operating point has more than one solution; the nodeset sets the
* latch outputs low, as in the dline deck, where Newton's method found none
* without it at ss_cold in the fine range.
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
+ v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

* ----------------------------------------------------------------------------
* Clock drivers
* ----------------------------------------------------------------------------
* Each source stands for a group node of the tree. Its 50 ps ramp matches
* the group node's falling edge at tt (31 ps from 80 % to 20 %). The driver
* and wire copy the tree's leaf 0.

VCK0   gs0  0 pulse({vdd} 0 {delay0*1p}  50p 50p 5n 10n)
VCK1   gs1  0 pulse({vdd} 0 {delay1*1p}  50p 50p 5n 10n)
VCK2   gs2  0 pulse({vdd} 0 {delay2*1p}  50p 50p 5n 10n)
VCK3   gs3  0 pulse({vdd} 0 {delay3*1p}  50p 50p 5n 10n)
VCK4   gs4  0 pulse({vdd} 0 {delay4*1p}  50p 50p 5n 10n)
VCK5   gs5  0 pulse({vdd} 0 {delay5*1p}  50p 50p 5n 10n)
VCK6   gs6  0 pulse({vdd} 0 {delay6*1p}  50p 50p 5n 10n)
VCK7   gs7  0 pulse({vdd} 0 {delay7*1p}  50p 50p 5n 10n)
VCK8   gs8  0 pulse({vdd} 0 {delay8*1p}  50p 50p 5n 10n)
VCK9   gs9  0 pulse({vdd} 0 {delay9*1p}  50p 50p 5n 10n)
VCK10  gs10 0 pulse({vdd} 0 {delay10*1p} 50p 50p 5n 10n)
VCK11  gs11 0 pulse({vdd} 0 {delay11*1p} 50p 50p 5n 10n)
VCK12  gs12 0 pulse({vdd} 0 {delay12*1p} 50p 50p 5n 10n)
VCK13  gs13 0 pulse({vdd} 0 {delay13*1p} 50p 50p 5n 10n)
VCK14  gs14 0 pulse({vdd} 0 {delay14*1p} 50p 50p 5n 10n)
VCK15  gs15 0 pulse({vdd} 0 {delay15*1p} 50p 50p 5n 10n)

RCK0   gs0  g0  200
RCK1   gs1  g1  200
RCK2   gs2  g2  200
RCK3   gs3  g3  200
RCK4   gs4  g4  200
RCK5   gs5  g5  200
RCK6   gs6  g6  200
RCK7   gs7  g7  200
RCK8   gs8  g8  200
RCK9   gs9  g9  200
RCK10  gs10 g10 200
RCK11  gs11 g11 200
RCK12  gs12 g12 200
RCK13  gs13 g13 200
RCK14  gs14 g14 200
RCK15  gs15 g15 200

XMPL0  ck0  g0  vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL0  ck0  g0  0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL1  ck1  g1  vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL1  ck1  g1  0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL2  ck2  g2  vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL2  ck2  g2  0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL3  ck3  g3  vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL3  ck3  g3  0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL4  ck4  g4  vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL4  ck4  g4  0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL5  ck5  g5  vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL5  ck5  g5  0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL6  ck6  g6  vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL6  ck6  g6  0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL7  ck7  g7  vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL7  ck7  g7  0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL8  ck8  g8  vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL8  ck8  g8  0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL9  ck9  g9  vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL9  ck9  g9  0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL10 ck10 g10 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL10 ck10 g10 0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL11 ck11 g11 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL11 ck11 g11 0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL12 ck12 g12 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL12 ck12 g12 0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL13 ck13 g13 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL13 ck13 g13 0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL14 ck14 g14 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL14 ck14 g14 0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2
XMPL15 ck15 g15 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
XMNL15 ck15 g15 0   0   sg13_lv_nmos w=1.5u l=0.2u ng=2

XCL0   ck0  0 cparasitic c=1.5f
XCL1   ck1  0 cparasitic c=1.5f
XCL2   ck2  0 cparasitic c=1.5f
XCL3   ck3  0 cparasitic c=1.5f
XCL4   ck4  0 cparasitic c=1.5f
XCL5   ck5  0 cparasitic c=1.5f
XCL6   ck6  0 cparasitic c=1.5f
XCL7   ck7  0 cparasitic c=1.5f
XCL8   ck8  0 cparasitic c=1.5f
XCL9   ck9  0 cparasitic c=1.5f
XCL10  ck10 0 cparasitic c=1.5f
XCL11  ck11 0 cparasitic c=1.5f
XCL12  ck12 0 cparasitic c=1.5f
XCL13  ck13 0 cparasitic c=1.5f
XCL14  ck14 0 cparasitic c=1.5f
XCL15  ck15 0 cparasitic c=1.5f

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
* Wire estimates from the core edge to the encoder, as in the analog top

XWQ0   q0   0 cparasitic c=5f
XWQ1   q1   0 cparasitic c=5f
XWQ2   q2   0 cparasitic c=5f
XWQ3   q3   0 cparasitic c=5f
XWQ4   q4   0 cparasitic c=5f
XWQ5   q5   0 cparasitic c=5f
XWQ6   q6   0 cparasitic c=5f
XWQ7   q7   0 cparasitic c=5f
XWQ8   q8   0 cparasitic c=5f
XWQ9   q9   0 cparasitic c=5f
XWQ10  q10  0 cparasitic c=5f
XWQ11  q11  0 cparasitic c=5f
XWQ12  q12  0 cparasitic c=5f
XWQ13  q13  0 cparasitic c=5f
XWQ14  q14  0 cparasitic c=5f
XWQ15  q15  0 cparasitic c=5f

.save v(vsrc)
+ v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15)
+ v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15)
+ v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9) v(ck10) v(ck11) v(ck12) v(ck13) v(ck14) v(ck15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Search settings
* ----------------------------------------------------------------------------
* Each sampler keeps a bracket in aperture time, the clock pin crossing less
* the tap crossing of the same transient, bounded only by decisions that were
* measured. Each step moves every clock source by the distance between its
* target and the aperture time that the step before really gave, plus the
* drift of its tap, and narrows the bracket with what it gets.
*
* A fired sampler loads its tap, and how much depends on its decision, so
* every later tap moves with the decisions before it, by up to 3 ps per
* sampler while the clocks are far from their flips. To keep those moves
* small, the first steps of the sample's pass aim every clock at one common
* aperture time, halved by the majority of decisions, and each tap crossing
* is predicted from a running mean of its crossings. The nominal pass starts
* from the mean of the sample's aperture times with a narrower bracket, and
* from the tap drifts that the sample's pass ended with.
*
* A sampler whose decisions all fall on one side has that bound moved out by
* reach, so a bracket that missed its flip still closes. The common bracket
* is centred on the aperture times of the drawn core, about -65 ps at
* ss_cold and -40 to -50 ps at tt and ff_hot with the two-stage sampler
* (-60 to -80 ps with the former StrongARM): centred at -30 ps, one sampler
* at ss_cold ran out of steps while it walked out to its flip.
let center = -55e-12
let width = 64e-12
let common_steps = 3
let nominal_width = 8e-12
let reach = 8e-12
let resolution = 0.5e-12
let steps = 18
let probe = 1150

* The decision is read from the latch output q (high: the clock came after
* the tap crossed) at the end of each run. The sampler's own nodes are not
* ports of the drawn core, so they are not probed. A sampler whose latch has
* not resolved leaves its NAND latch between states, so runs end 1 ns after
* tap 15 crosses in the probe run, the time that every latch is given to
* settle at ss_cold. A q within 0.2 V of mid-supply at the end counts as
* undecided.
let margin = 1.0e-9
let decided = 0.2

setplot new
set store = $curplot
let tap = vector(16)
let shift = vector(16) * 0
let last_tap = vector(16)
let trend = vector(16)
let launch = vector(16)
let offset = vector(16)
let early = vector(16)
let late = vector(16)
let early_seen = vector(16)
let late_seen = vector(16)
let early_tap = vector(16)
let late_tap = vector(16)
let slope = vector(16)
let driver = vector(16)
let aperture_mm = vector(16)
let resolved = vector(16) * 0
let undecided = 0
let inconsistent = 0
echo > bisection.log

let pass = 0
while pass < 2
  if pass = 0
    set tag = mm
  else
    set tag = nom
    alterparam sg13g2_lv_nmos_delvto_mm=0
    alterparam sg13g2_lv_nmos_factuo_mm=0
    alterparam sg13g2_lv_nmos_dw_mm=0
    alterparam sg13g2_lv_nmos_dl_mm=0
    alterparam sg13g2_lv_pmos_delvto_mm=0
    alterparam sg13g2_lv_pmos_factuo_mm=0
    alterparam sg13g2_lv_pmos_dw_mm=0
    alterparam sg13g2_lv_pmos_dl_mm=0
  end

  * ---- probe run, every clock late -----------------------------------------
  let n = 0
  while n < 16
    set k = $&n
    alterparam delay$k = $&probe
    let n = n + 1
  end
  reset
  tran 2p 1.3n
  set run = $curplot
  let half = v(vsrc)[0] / 2
  let n = 0
  while n < 16
    set k = $&n
    meas tran tap$k when v(tp$k)=v(tn$k) cross=1 >> bisection.log
    meas tran pin$k when v(ck$k)=$&half rise=1 >> bisection.log
    let rate$k = deriv(v(tp$k) - v(tn$k))
    meas tran slope$k find rate$k at=tap$k >> bisection.log
    let n = n + 1
  end
  setplot $store
  let common_early = center - width / 2
  let common_late = center + width / 2
  let n = 0
  while n < 16
    set k = $&n
    let tap[n] = {$run}.tap$k
    let last_tap[n] = tap[n]
    let trend[n] = tap[n] + shift[n]
    let launch[n] = probe * 1e-12
    let offset[n] = {$run}.pin$k - {$run}.tap$k
    let driver[n] = {$run}.pin$k - probe * 1e-12
    let slope[n] = {$run}.slope$k
    let early[n] = common_early
    let late[n] = common_late
    if pass = 1
      let early[n] = mean_mm - nominal_width / 2
      let late[n] = mean_mm + nominal_width / 2
    end
    let early_seen[n] = 0
    let late_seen[n] = 0
    let n = n + 1
  end
  let tap0_{$tag} = tap[0]
  let tap15_{$tag} = tap[15]
  print tap0_{$tag} tap15_{$tag}
  let stop_time = tap[15] + margin
  destroy $run

  * ---- bisection ------------------------------------------------------------
  let step = 0
  let open = 16
  while step < steps & open > 0
    let common = pass eq 0 & step lt common_steps
    let n = 0
    while n < 16
      set k = $&n
      let target = (early[n] + late[n]) / 2
      if common
        let target = (common_early + common_late) / 2
      end
      let launch[n] = launch[n] + target - offset[n] + trend[n] - last_tap[n]
      let picoseconds = launch[n] * 1e12
      alterparam delay$k = $&picoseconds
      let n = n + 1
    end
    reset
    tran 2p $&stop_time
    set run = $curplot
    let half = v(vsrc)[0] / 2
    let last = length(time) - 1
    let n = 0
    while n < 16
      set k = $&n
      meas tran tap$k when v(tp$k)=v(tn$k) cross=1 >> bisection.log
      meas tran pin$k when v(ck$k)=$&half rise=1 >> bisection.log
      let final$k = v(q$k)[last] - half
      let n = n + 1
    end
    setplot $store
    let votes = 0
    let n = 0
    while n < 16
      set k = $&n
      let got = {$run}.pin$k - {$run}.tap$k
      let offset[n] = got
      let last_tap[n] = {$run}.tap$k
      let trend[n] = (trend[n] + last_tap[n]) / 2
      let outputs = {$run}.final$k
      if abs(outputs) < decided
        let undecided = undecided + 1
      end
      * q high: the clock came after the tap crossed
      if outputs > 0
        let votes = votes + 1
        if late_seen[n] = 0 | got < late[n]
          let late[n] = got
          let late_tap[n] = {$run}.tap$k
          let late_seen[n] = 1
        end
        if early_seen[n] = 0 & late[n] - early[n] < 2 * resolution
          let early[n] = late[n] - reach
        end
      else
        if early_seen[n] = 0 | got > early[n]
          let early[n] = got
          let early_tap[n] = {$run}.tap$k
          let early_seen[n] = 1
        end
        if late_seen[n] = 0 & late[n] - early[n] < 2 * resolution
          let late[n] = early[n] + reach
        end
      end
      if early_seen[n] * late_seen[n] > 0 & early[n] > late[n]
        let inconsistent = inconsistent + 1
      end
      let n = n + 1
    end
    if common
      if votes > 7
        let common_late = (common_early + common_late) / 2
      else
        let common_early = (common_early + common_late) / 2
      end
      let n = 0
      while n < 16
        if early_seen[n] = 0
          let early[n] = common_early
          if late[n] - early[n] < 2 * resolution
            let early[n] = late[n] - reach
          end
        end
        if late_seen[n] = 0
          let late[n] = common_late
          if late[n] - early[n] < 2 * resolution
            let late[n] = early[n] + reach
          end
        end
        let n = n + 1
      end
    end
    destroy $run
    let step = step + 1
    let open = 0
    let n = 0
    while n < 16
      if early_seen[n] * late_seen[n] = 0 | late[n] - early[n] > resolution
        let open = open + 1
      end
      let n = n + 1
    end
  end
  let steps_{$tag} = step
  print steps_{$tag}

  * ---- results --------------------------------------------------------------
  * A bracket that closed on itself (early above late by less than the
  * resolution) comes from the tap edge moving with earlier decisions, and
  * its middle is kept.
  let total = 0
  let count = 0
  let n = 0
  while n < 16
    set k = $&n
    let shift[n] = last_tap[n] - tap[n]
    let aperture = (early[n] + late[n]) / 2
    let slope{$k}_{$tag}_mvps = slope[n] * 1e-9
    if early_seen[n] * late_seen[n] > 0
      let aperture{$k}_{$tag}_ps = aperture * 1e12
      let bracket{$k}_{$tag}_ps = (late[n] - early[n]) * 1e12
      print aperture{$k}_{$tag}_ps bracket{$k}_{$tag}_ps slope{$k}_{$tag}_mvps
      let total = total + aperture
      let count = count + 1
      let narrow = abs(late[n] - early[n]) le resolution
      if pass = 0 & narrow
        let aperture_mm[n] = aperture
        let resolved[n] = 1
      end
      if pass = 1 & narrow
        if resolved[n] = 1
          let offset{$k}_mv = (aperture_mm[n] - aperture) * slope[n] * 1e3
          print offset{$k}_mv
          let resolved[n] = 2
        end
      end
    else
      echo sampler $k not bracketed in the $tag pass
      print slope{$k}_{$tag}_mvps
    end
    let n = n + 1
  end
  if pass = 0 & count > 0
    let mean_mm = total / count
  end

  * tap 0 has no earlier sampler, so its shift is its own kickback alone
  let kickback_{$tag}_ps = ((early_tap[0] + late_tap[0]) / 2 - tap[0]) * 1e12
  print kickback_{$tag}_ps
  let pass = pass + 1
end
let undecided_runs = undecided
let inconsistent_decisions = inconsistent
print undecided_runs inconsistent_decisions

* ---- taps under the common clock ---------------------------------------------
* In the converter every sampler fires at once, from the STOP tree, about
* 64 ps before the tap that sets the code crosses, so the samplers on that
* tap and the one before it are fired while it crosses, and their inputs
* load it. The bisection above fires each sampler at its own flip, and the
* probe run fires none, so neither gives that crossing. After the nominal
* pass, one run for each tap fires all 16 clocks at the instant that the
* tap's sampler flips (probe crossing plus its nominal aperture) and stops
* 100 ps after the tap's probe crossing; the tap's crossing in that run less
* its probe crossing is printed as fired<k>_nom_ps. Added to the nominal
* aperture it gives the model's aperture against the line run's taps.
* Scratch run at tt on the drawn core: 1.3 ps at tap 0, 2.6 ps at tap 1 and
* 3.1 to 3.3 ps from tap 2 on.
let n = 0
while n < 16
  set k = $&n
  let aim = tap[n] + (early[n] + late[n]) / 2
  let j = 0
  while j < 16
    set m = $&j
    let picoseconds = (aim - driver[j]) * 1e12
    alterparam delay$m = $&picoseconds
    let j = j + 1
  end
  let until = tap[n] + 100e-12
  reset
  tran 2p $&until
  set run = $curplot
  meas tran fired$k when v(tp$k)=v(tn$k) cross=1 >> bisection.log
  setplot $store
  let fired{$k}_nom_ps = ({$run}.fired$k - tap[n]) * 1e12
  print fired{$k}_nom_ps
  destroy $run
  let n = n + 1
end

* ---- input-referred offset ---------------------------------------------------
* The sigma is left out unless every sampler was resolved in both passes.
let input_offset = vector(16) * 0
let complete = 0
let n = 0
while n < 16
  set k = $&n
  if resolved[n] = 2
    let input_offset[n] = offset{$k}_mv
    let complete = complete + 1
  end
  let n = n + 1
end
if complete = 16
  let offset_sigma_mv = stddev(input_offset)
  print offset_sigma_mv
else
  echo offset sigma not taken, a sampler was not resolved in both passes
end
quit
.endc
