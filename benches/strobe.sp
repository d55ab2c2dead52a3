karlrx strobe: strobe line delay at every code 0..63, both edges, at {vdd} and {vdd} - 90 mV
* Bench strobe (plain ngspice deck). The strobe line (cells/strobe_dly.sch) with its real
* load: the spine of lane/clkpath.spice (eight RC sections, seven deskew input-stage
* stand-ins), the c2c at the spine head (driving 10 fF of div4 input), and one more
* stand-in at the far end for the lane's own deskew input. Delay is taken from the
* line's input crossing (CKI = CKIB) to the crossing of the spine's far end (F = FB),
* where the lane under test taps it.
* Input: the clock preamp's output levels, not the preamp itself: CM 1.05 V, 0.4 V
* differential peak, 800 MHz, 120 ps 0-100 % ramps rounded by 1 kohm / 40 fF a side,
* from sources that do not move with the supply (the preamp holds its output CM
* against VSS).
* Supply: one transient at {vdd}, one at {vdd} - 90 mV (alterparam vlev); the bias cell,
* the line, the spine loads and the code levels all sit on that supply; IREF 100 uA ideal.
* Codes: every code 0..63 in one transient, counting up, the clock running throughout.
* Code k is applied (100 ps ramps on the changed pins) 0.45 ns before a rising input
* crossing and held for np[k] clock periods; its measured pair is the rising crossing
* mk[k] periods after that crossing and the falling crossing after it. The line's
* enables ramp in 2-4 ns (slew-limited in stb_dec) and their tails move the next edges
* for a few ns; how much depends on how many units switch. Settling runs of this bench's
* development (ten periods a code, codes 0..23 at tt, ss_hot, ss_cold) give, for the
* rising edge at 2.95 ns / 4.2 ns after the change: codes entered by one unit turning on
* (every odd code) -0.1 / 0.0 ps at worst (ss_hot); three units -1.4 / -0.4 ps; seven
* -2.2 / -0.6 ps; a thermometer carry (fifteen) -2.8 / -0.8 ps. So mk = 2 (2.95 ns)
* for odd codes and mk = 3 (4.2 ns, as in the six-periods-a-code deck before) for even
* ones. np[k] = mk[k] + 3 leaves the measured falling edge (which enters 1.075 ns after
* the settling) 2.675 ns to leave the spine before the next code; mk[k] + 2 (1.425 ns)
* for codes 0..11, whose delay is 0.6-1.2 ns at every corner (the longest delay, code 63
* at ss_hot, is 2.46 ns). Both measured edges must leave the spine before code k+1 is
* applied, which is checked for every code and fails the run otherwise. Each output
* crossing is the first one, in the input's direction, after the input crossing plus the
* previous code's delay less 0.3 ns (code 0: after the input crossing), so an edge that
* a code change squeezes away cannot shift the pairing.
* Run time (architecture section 4). The run costs time points x Newton iterations
* (three a point; about three quarters of the time is device loading). The edges need the
* 10 ps step ceiling: against a 2.5 ps ceiling (tt, codes 0..11, this bench's
* development) 10 ps reads +1.5..+1.9 ps, 12.5 ps +2.3..+3.0, 20 ps +5.8..+7.6, 5 ps
* +0.3..+0.4; Gear integration is three to four times worse at the same ceiling, and
* a step left to the truncation-error control (trtol 1 or 0.3) reads +5..+24 ps. The
* ceiling is 10 ps through the whole run: the line's duty loop runs free and integrates
* the spine head's duty in every period, and coarse steps between the measured flights
* (as this deck took while the loop was held) misread that duty by 20-40 ps a period: in a
* design-time run at tt the loop's integrator wandered over 35 mV through the sweep and the
* line's duty through the measured pairs by up to 26 ps. The run is still stopped and
* resumed at each measured pair (`stop when`): the window's end is the far end's falling
* crossing, looked for from (previous code's delay + 0.3 ns) after the measured rising
* input crossing, when the far end must be high (else the run fails).
* Start and settling: the loop starts at the nominal balance read from the operating point
* of each supply level (VC = VZ = VR, the sense nodes at the spine head's common mode, by
* .ic); the clock's start from a static line kicks it, so code 0 is held for nset = 48
* periods (60 ns) before its measured pair (at code 0 the loop settles within 3 ps in
* 38.8-51.5 ns over the five corners, spinedc bench, commit 3c0272d). Code 0's delay D for
* its window is read during that settling (the far end's rising crossing 0.3-1.55 ns after
* the input's). The loop keeps running through the sweep; the summary prints the largest move
* of its integrator VZ from a code's change to the code's measured rising output crossing
* (loop_vz_drift_*, with the code) and the range of VC - VR at the measured input crossings
* (loop_vcr_*). The carries into a thermometer segment kick the loop: at tt the line's duty
* through the measured pairs (fall less rise delay) moves by up to -8.6 ps at the code after
* a carry and returns within about three codes (run H_stb_tt of commit 3c0272d).
* KLU (option klu) gives the same points and figures as the default sparse solver.
* Prints, for each code NN = 00..63 (ps, input crossing to output crossing):
*   rise_hi_cNN, fall_hi_cNN   at {vdd}
*   rise_lo_cNN, fall_lo_cNN   at {vdd} - 90 mV
* and the summary:
*   step_ps      largest step between neighbouring codes (both edges, both supplies)
*   min_step_ps  smallest such step (every step must be positive)
*   range_ps     code 63 less code 0, the smallest over edges and supplies
*   code0_ps     code 0 delay, the largest over edges and supplies
*   ps_per_mv    largest |delay at {vdd} - 90 mV less delay at {vdd}| / 90 mV over every
*                code and both edges; ps_per_mv_code and ps_per_mv_edge say where (1 rise, 2 fall)
*   power_mw     the line's own supply power at {vdd}, code 0, its first four clock periods
* and, at each level LV (hi, lo), the duty loop's state over the sweep:
*   loop_vz_drift_LV_mv, loop_vz_drift_LV_code   largest move of VZ within a code, and where
*   loop_vcr_LV_min_mv, loop_vcr_LV_max_mv       VC - VR at the measured input crossings
* Any failed measurement, a missing edge or a delay outside its code's window stops the
* deck with a non-zero exit: no figure is printed from a default.
.include $ROOT/lane/clkpath.spice
.param vlev={vdd} vc0=1.2 vz0=1.2 fm0=1.6
.param tck=1.25n tin1=0.53n
Vsup vdd 0 {vlev}
Vdut vdut 0 {vlev}
Iref iref 0 100u
Xbias iref nbias ndly vdd 0 bias

* input pair: clock preamp output levels
Vp pa 0 pulse(0.85 1.25 {tin1 - 60p} 120p 120p 505p {tck})
Vn pb 0 pulse(1.25 0.85 {tin1 - 60p} 120p 120p 505p {tck})
Rp pa cki 1k
Rn pb ckib 1k
Cp cki 0 40f
Cn ckib 0 40f

Xdut cki ckib cksh ckshb s0 s1 s2 s3 s4 s5 ndly vdut 0 strobe_dly
* The line's duty loop (stb_dcc) runs free: no source on any node of the line or its loop.
* Its start: the nominal balance read from this deck's operating point (control section):
* VC = VZ = VR and the sense nodes FP = FN = their mean, by .ic (held in the operating
* point, let go at t = 0).
.ic v(xdut.vc)={vc0}
.ic v(xdut.xdcc.vz)={vz0}
.ic v(xdut.xdcc.fp)={fm0}
.ic v(xdut.xdcc.fn)={fm0}
Xsp cksh ckshb cksf cksfb ndly vdd 0 spine
Xown cksf cksfb ndly vdd 0 dsk_stub
Xc2c cksh ckshb ck4 ck4b ndly vdd 0 c2c
Cc4 ck4 0 10f
Cc4b ck4b 0 10f

* code pins: piecewise linear, written by the control section from the schedule
Vs0 s0 0 pwl(0 0 1n 0)
Vs1 s1 0 pwl(0 0 1n 0)
Vs2 s2 0 pwl(0 0 1n 0)
Vs3 s3 0 pwl(0 0 1n 0)
Vs4 s4 0 pwl(0 0 1n 0)
Vs5 s5 0 pwl(0 0 1n 0)

* KLU: the same time points and figures as the default sparse solver, in less time
.options klu
* Only the vectors the control section reads are kept: the same figures as keeping every
* node (codes 0..7 at tt), for about 8 % less CPU with eight runs side by side
.save v(cki) v(ckib) v(cksf) v(cksfb) v(cksh) v(ckshb) v(vdd) v(xdut.vc) v(xdut.vr) v(xdut.xdcc.vz) i(vdut)

.control
set num_threads=1
* The supply levels this run sweeps, each from its own operating point and its own start, so
* a level's figures do not depend on the other's: both here; benches/lane.py runs its sweep
* as one deck a level, side by side, changing this line alone (the summary needs both)
set levels = ( hi lo )
* the corner's supply, read from the operating point
op
let vn = v(vdd)
set vn_s = "$&vn"
destroy all
setplot const
let tck = 1.25e-9
let lead = 0.45e-9
let tin1 = 0.53e-9
let nc = 64
* ---- schedule: code k is applied at tk[k] (100 ps ramp), lead before a rising input
* crossing, and holds for np[k] periods; its measured pair is the rising crossing mk[k]
* periods after that crossing and the falling one after it
let np = vector(nc)
let mk = vector(nc)
let tk = vector(nc + 1)
let nr = vector(nc)
let nset = 48
let k = 0
let ncr = 1 + nset
let tk[0] = tin1 + (1 + nset) * tck - lead
while k < nc
  let mk[k] = 3
  if k - 2 * floor(k / 2) = 1
    let mk[k] = 2
  end
  let np[k] = mk[k] + 3
  if k < 12
    let np[k] = mk[k] + 2
  end
  let nr[k] = ncr + 1 + mk[k]
  let tk[k + 1] = tk[k] + np[k] * tck
  let ncr = ncr + np[k]
  let k = k + 1
end
let tstop = tk[nc] + 0.1e-9
let dd = vector(4 * nc)
let pwr = 0
set nlev = 0
foreach lv $levels
  strcmp lvhi $lv hi
  if $lvhi = 0
    set lev = 0
  else
    set lev = 1
  end
  if $lev = 0
    let vl = $vn_s
  else
    let vl = $vn_s - 0.09
  end
  alterparam vlev = $&vl
  reset
  * the loop's start at this level: VR and the spine head's common mode at the operating point
  * (clock static, code 0), set as .ic on VC, VZ (VR) and the sense nodes FP, FN (the mean)
  op
  let vr0 = v(xdut.vr)
  let fm = (v(cksh) + v(ckshb)) / 2
  if vr0 < 0.5 | vr0 > 1.7
    echo "strobe bench: VR at the operating point is $&vr0 V at $lv"
    quit 1
  end
  alterparam vc0 = $&vr0
  alterparam vz0 = $&vr0
  alterparam fm0 = $&fm
  reset
  * code pins: bit b (weight w) changes at every multiple of w
  let b = 0
  let w = 1
  while b < 6
    let nch = floor((nc - 1) / w)
    let pw = vector(2 + 4 * nch)
    let pw[0] = 0
    let pw[1] = 0
    let i = 2
    let k = w
    while k < nc
      let old = floor((k - 1) / w) - 2 * floor((k - 1) / (2 * w))
      let new = floor(k / w) - 2 * floor(k / (2 * w))
      let pw[i] = tk[k] - 50e-12
      let pw[i + 1] = old * vl
      let pw[i + 2] = tk[k] + 50e-12
      let pw[i + 3] = new * vl
      let i = i + 4
      let k = k + w
    end
    if b = 0
      alter @vs0[pwl] = pw
    end
    if b = 1
      alter @vs1[pwl] = pw
    end
    if b = 2
      alter @vs2[pwl] = pw
    end
    if b = 3
      alter @vs3[pwl] = pw
    end
    if b = 4
      alter @vs4[pwl] = pw
    end
    if b = 5
      alter @vs5[pwl] = pw
    end
    let b = b + 1
    let w = 2 * w
  end
  * ---- the run, 10 ps ceiling throughout: the loop settles through nset periods at code 0;
  * code 0's D is read during the settling, from the far end's rising crossing 0.3-1.55 ns
  * after the input's (code 0's delay is 0.6-1.2 ns at every corner), three periods before
  * its measured pair; each code's run is stopped at (D + 0.2 ns) before its measured rising
  * input crossing (D: the previous code's delay) and resumed to its window's end.
  let tin0 = tin1 + (nr[0] - 1) * tck
  let tprobe = tin0 - 2e-9
  unset nostepsizelimit
  stop when time > $&tprobe
  tran 10p $&tstop
  let n0 = nr[0] - 3
  let tp0 = -1
  let tq0 = -1
  meas tran tp0 when v(cki)=v(ckib) rise=$&n0
  let tq1 = tp0 + 0.3e-9
  meas tran tq0 when v(cksf)=v(cksfb) rise=1 td=$&tq1
  let dprev = tq0 - tp0
  if tp0 < 0 | tq0 < 0 | dprev > 1.55e-9
    echo "strobe bench: no code-0 delay read during the settling at $lv (input $&tp0, far end $&tq0)"
    quit 1
  end
  let dvz = vector(nc)
  let vcr = vector(nc)
  let k = 0
  while k < nc
    let n = nr[k]
    let tin = tin1 + (n - 1) * tck
    if k >= 0
      let tfine = tin - dprev - 0.2e-9
      delete all
      stop when time > $&tfine
      resume
      * fine until the far end's falling crossing of the measured pair, looked for from
      * a time after its rising crossing (previous code's delay + 0.3 ns; steps are 16-28 ps)
      let tarm = tin + dprev + 0.3e-9
      delete all
      stop when time > $&tarm
      resume
      let dv = v(cksf) - v(cksfb)
      let dnow = dv[length(dv) - 1]
      if dnow <= 0
        echo "strobe bench: code $&k at $lv: the far end is not high 0.3 ns after the previous code's delay"
        quit 1
      end
      delete all
      stop when v(cksf) < v(cksfb)
      resume
    end
    let tv = time
    let tce = tv[length(tv) - 1]
    if tce >= tstop - 1e-12
      echo "strobe bench: code $&k at $lv: the run ended before the measured falling edge left the spine"
      quit 1
    end
    let tc0 = tk[k]
    let tc1 = tk[k + 1]
    let tlo = tc0 + lead + mk[k] * tck - 0.2e-9
    let thi = tc0 + lead + mk[k] * tck + 0.2e-9
    let tir = -1
    let tif = -1
    let tor = -1
    let tof = -1
    meas tran tir when v(cki)=v(ckib) rise=$&n
    meas tran tif when v(cki)=v(ckib) fall=$&n
    let tdr = tir + dprev - 0.3e-9
    let tdf = tif + dprev - 0.3e-9
    meas tran tor when v(cksf)=v(cksfb) rise=1 td=$&tdr
    meas tran tof when v(cksf)=v(cksfb) fall=1 td=$&tdf
    let dr = tor - tir
    let df = tof - tif
    * tof is interpolated inside the last step before the stop, so it is at most tce; 1 fs of
    * slack for rounding (ff_hot, code 48: tof and tce both printed 3.22971E-07 and the deck stopped)
    if tir < tlo | tir > thi | tif < tir | tor < tir | tof < tif | tor > tc1 - 50e-12 | tof > tc1 - 50e-12 | tof > tce + 1e-15
      echo "strobe bench: code $&k at $lv: edges out of their window (tin $&tir $&tif, tout $&tor $&tof, code from $&tc0 to $&tc1, fine to $&tce)"
      quit 1
    end
    let dprev = dr
    if df < dr
      let dprev = df
    end
    let dd[$lev * 2 * nc + k] = dr * 1e12
    let dd[$lev * 2 * nc + nc + k] = df * 1e12
    * the loop's state over this code: VZ (its integrator) from the code's change to the measured
    * pair's rising output crossing, and VC - VR at the measured rising input crossing
    let za = -9
    let zb = -9
    let ca = -9
    let cb = -9
    meas tran za find v(xdut.xdcc.vz) at=$&tc0
    meas tran zb find v(xdut.xdcc.vz) at=$&tor
    meas tran ca find v(xdut.vc) at=$&tir
    meas tran cb find v(xdut.vr) at=$&tir
    if za < 0 | zb < 0 | ca < 0 | cb < 0
      echo "strobe bench: code $&k at $lv: the loop's state was not read"
      quit 1
    end
    let dvz[k] = abs(zb - za) * 1e3
    let vcr[k] = (ca - cb) * 1e3
    let k = k + 1
  end
  let zmax = 0
  let zcode = 0
  let cmin = 1e9
  let cmax = -1e9
  let k = 0
  while k < nc
    if dvz[k] > zmax
      let zmax = dvz[k]
      let zcode = k
    end
    if vcr[k] < cmin
      let cmin = vcr[k]
    end
    if vcr[k] > cmax
      let cmax = vcr[k]
    end
    let k = k + 1
  end
  echo "loop_vz_drift_{$lv}_mv = $&zmax"
  echo "loop_vz_drift_{$lv}_code = $&zcode"
  echo "loop_vcr_{$lv}_min_mv = $&cmin"
  echo "loop_vcr_{$lv}_max_mv = $&cmax"
  delete all
  resume
  let k = 0
  while k < nc
    let drp = dd[$lev * 2 * nc + k]
    let dfp = dd[$lev * 2 * nc + nc + k]
    if k < 10
      set nn = "0$&k"
    else
      set nn = "$&k"
    end
    if $lev = 0
      echo "rise_hi_c$nn = $&drp"
      echo "fall_hi_c$nn = $&dfp"
    else
      echo "rise_lo_c$nn = $&drp"
      echo "fall_lo_c$nn = $&dfp"
    end
    let k = k + 1
  end
  if $lev = 0
    let ta = tk[0]
    let tb = tk[0] + 4 * tck
    let idut = 1
    meas tran idut avg i(vdut) from=$&ta to=$&tb
    let pwr = -idut * vl * 1e3
    if pwr <= 0
      echo "strobe bench: the line's supply current was not measured"
      quit 1
    end
  end
  let nl = $nlev + 1
  set nlev = "$&nl"
end
* summary over both supplies and edges, when both were run
if $nlev = 2
  let stmax = -1e9
  let stmin = 1e9
  let rng = 1e9
  let c0 = -1e9
  let kmax = 0
  let kcode = -1
  let kedge = 0
  let s = 0
  while s < 4
    let base = s * nc
    let k = 1
    while k < nc
      let st = dd[base + k] - dd[base + k - 1]
      if st > stmax
        let stmax = st
      end
      if st < stmin
        let stmin = st
      end
      let k = k + 1
    end
    let r = dd[base + nc - 1] - dd[base]
    if r < rng
      let rng = r
    end
    if dd[base] > c0
      let c0 = dd[base]
    end
    let s = s + 1
  end
  let e = 0
  while e < 2
    let k = 0
    while k < nc
      let sens = abs(dd[2 * nc + e * nc + k] - dd[e * nc + k]) / 90
      if sens > kmax
        let kmax = sens
        let kcode = k
        let kedge = e + 1
      end
      let k = k + 1
    end
    let e = e + 1
  end
  echo "step_ps = $&stmax"
  echo "min_step_ps = $&stmin"
  echo "range_ps = $&rng"
  echo "code0_ps = $&c0"
  echo "ps_per_mv = $&kmax"
  echo "ps_per_mv_code = $&kcode"
  echo "ps_per_mv_edge = $&kedge"
  echo "power_mw = $&pwr"
else
  echo "strobe bench: one supply level ($levels) swept: per-code lines only"
end
.endc
.end
