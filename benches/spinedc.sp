karlrx spinedc: the spine's far-end duty with the strobe line's duty loop free, 90 mV droop toggled every word, codes 0 and 63
* Bench spinedc (plain ngspice deck; design review D1). The strobe line (cells/strobe_dly.sch)
* with the load of benches/strobe.sp: the spine of lane/clkpath.spice (eight RC sections,
* seven deskew input-stage stand-ins), the c2c at the spine head (10 fF of div4 input), and one
* more stand-in at the far end for the lane's own deskew input. The duty is read at the far
* end F/FB, the lane's tap (CKS/CKSB of clkpath): high time less half the period, in ps.
* Input: the clock preamp's output levels (as benches/strobe.sp): CM 1.05 V, 0.4 V differential
* peak, 800 MHz, 120 ps ramps rounded by 1 kohm / 40 fF a side, from sources that do not move
* with the supply; IREF 100 uA ideal.
* The loop runs free: no source on any node of the line or its loop. It starts from the state
* of a line without mismatch, found in this run: an operating point with the clock static gives
* VR and the spine head's common mode (the mean of CKO and CKOB, which the sense nodes FP/FN
* average to); .ic then sets VC = VZ = VR and FP = FN = that mean (ngspice holds an .ic net
* during the operating point and lets it go at t = 0). The clock starts at t = 0 from a
* static line, which kicks the loop (the line's output stays static for its delay, 0.6-2.5 ns):
* that kick is the settling test.
* Per code (0, then 63; code pins static at the supply or ground), one transient:
*   0 .. tdr (100.8 ns): supply at {vdd}; the loop settles from the clock's start. The far end's
*     duty of every period is read; settle_cNN_ns is the far-end time of the last period whose
*     duty lies more than 3 ps from its final value (the mean over the periods of the last
*     15 ns before tdr); kick_cNN_ps the largest distance from it.
*   tdr .. tdr + 30 ns: the supply steps 90 mV down and up every 5 ns (100 ps edges, one word
*     of the 200 MHz word clock a level, as the lane bench's droop), three cycles.
*     Each far-end period (rising crossing tr to the next, tr2) is at a level if no supply
*     edge lies in [tr - D - 0.2 ns, tr2], D the line's delay (its first far-end rising
*     crossing after the first input rising crossing, from the static start of this run,
*     less whole periods into the window of the code's delay at every corner): its edges left
*     the input and reached the far end at one level. Rows: spine_duty_cNN_ps, the
*     largest |duty| over those periods at both levels; printed per level as duty_cNN_hi_min/max,
*     duty_cNN_lo_min/max. The periods whose edges were in flight across a supply edge carry the
*     line's delay change with the supply (strobe_supply, architecture section 4's supply line,
*     not its duty line): printed, no row, as step_duty_cNN_ps (largest |duty| over every
*     period of the droop window).
*   VC - VR (mV) at each level: vcr_cNN_hi_min/max, vcr_cNN_lo_min/max over every time point of
*     the levels (the loop's proportional path carries a few mV of 800 MHz ripple), and their
*     means vcr_cNN_hi_avg, vcr_cNN_lo_avg.
* Time step: 10 ps ceiling through the whole run (the strobe bench's ceiling for its delays; the
* loop integrates the duty of every period, which coarser steps misread). Run time: 86-99 CPU-s a
* corner (runs H_sdc_C of commit 3c0272d). Any failed measurement stops the deck with a non-zero exit.
.include $ROOT/lane/clkpath.spice
.param code=0 vc0=1.2 vz0=1.2 fm0=1.6
.param tck=1.25n tin1=0.53n tdr=100.8n
Vsup vdd 0 pulse({vdd} {vdd-0.09} {tdr} 100p 100p 4.9n 10n)
Iref iref 0 100u
Xbias iref nbias ndly vdd 0 bias

* input pair: clock preamp output levels
Vp pa 0 pulse(0.85 1.25 {tin1 - 60p} 120p 120p 505p {tck})
Vn pb 0 pulse(1.25 0.85 {tin1 - 60p} 120p 120p 505p {tck})
Rp pa cki 1k
Rn pb ckib 1k
Cp cki 0 40f
Cn ckib 0 40f

Xdut cki ckib cksh ckshb s0 s1 s2 s3 s4 s5 ndly vdd 0 strobe_dly
Xsp cksh ckshb cksf cksfb ndly vdd 0 spine
Xown cksf cksfb ndly vdd 0 dsk_stub
Xc2c cksh ckshb ck4 ck4b ndly vdd 0 c2c
Cc4 ck4 0 10f
Cc4b ck4b 0 10f

* code pins: static CMOS levels at the line's supply
Vs0 s0 0 {vdd*(code%2)}
Vs1 s1 0 {vdd*(floor(code/2)%2)}
Vs2 s2 0 {vdd*(floor(code/4)%2)}
Vs3 s3 0 {vdd*(floor(code/8)%2)}
Vs4 s4 0 {vdd*(floor(code/16)%2)}
Vs5 s5 0 {vdd*(floor(code/32)%2)}

* the loop's start: the nominal balance, read from this deck's operating point (control section)
.ic v(xdut.vc)={vc0}
.ic v(xdut.xdcc.vz)={vz0}
.ic v(xdut.xdcc.fp)={fm0}
.ic v(xdut.xdcc.fn)={fm0}

.options klu

* Only the vectors the control section reads are kept (as the strobe bench does)
.save v(cki) v(ckib) v(cksf) v(cksfb) v(cksh) v(ckshb) v(xdut.vc) v(xdut.vr)

.control
set num_threads=1
let tdr = 100.8e-9
let tck = 1.25e-9
let tstop = tdr + 30e-9 + 1.5e-9
let nlev = 6
foreach cc 0 63
  alterparam code = $cc
  alterparam vc0 = 1.2
  alterparam vz0 = 1.2
  alterparam fm0 = 1.6
  reset
  * ---- the nominal balance: VR and the spine head's common mode at the operating point (clock static)
  op
  let vr0 = v(xdut.vr)
  let fm = (v(cksh) + v(ckshb)) / 2
  if vr0 < 0.5 | vr0 > 1.7
    echo "spinedc bench: code $cc: VR at the operating point is $&vr0 V"
    quit 1
  end
  alterparam vc0 = $&vr0
  alterparam vz0 = $&vr0
  alterparam fm0 = $&fm
  reset
  * ---- one transient from the operating point with the loop's .ic; 10 ps ceiling
  tran 10p $&tstop
  * ---- the line's delay D: the first far-end rising crossing after the first input rising crossing
  let tin0 = -1
  let tf0 = -1
  meas tran tin0 when v(cki)=v(ckib) rise=1
  meas tran tf0 when v(cksf)=v(cksfb) rise=1 td=$&tin0
  * the static start may lose the first edges in the line, so the delay is taken modulo the
  * period into the window that the strobe bench's delays fall in at every corner:
  * (0.2, 1.45] ns at code 0 (0.6-1.2 ns), (1.7, 2.95] ns at code 63 (1.9-2.5 ns)
  let dmx = 1.45e-9
  if $cc > 0
    let dmx = 2.95e-9
  end
  let dl = tf0 - tin0
  if tin0 < 0 | tf0 < 0 | dl > 20e-9
    echo "spinedc bench: code $cc: no far-end edge within 20 ns of the first input edge (input $&tin0, far end $&tf0)"
    quit 1
  end
  while dl > dmx
    let dl = dl - tck
  end
  if dl <= dmx - tck
    echo "spinedc bench: code $cc: the line's delay falls outside its window ($&dl s)"
    quit 1
  end
  let dex = dl + 0.2e-9
  * ---- every far-end period: rising crossing tr, its high time and its period (trig/targ
  * differences: meas rounds its results to 7 digits, 0.1 ps at 100 ns, but not a difference)
  let dv = v(cksf) - v(cksfb)
  let np = 0
  let tra = vector(200)
  let dua = vector(200)
  let t2a = vector(200)
  let tcur = tf0 - 0.1e-9
  let tlast = tstop - 2 * tck
  let go = 1
  while go > 0
    let tr = -1
    meas tran tr when dv=0 rise=1 td=$&tcur
    if tr < 0
      echo "spinedc bench: code $cc: no far-end rising crossing after $&tcur"
      quit 1
    end
    if tr > tlast
      let go = 0
    else
      let hi = -1
      let per = -1
      meas tran hi trig dv val=0 rise=1 td=$&tcur targ dv val=0 fall=1 td=$&tcur
      meas tran per trig dv val=0 rise=1 td=$&tcur targ dv val=0 rise=2 td=$&tcur
      if hi <= 0 | per <= hi | per > 1.6 * tck
        echo "spinedc bench: code $cc: far-end period after $&tr not measured (high $&hi, period $&per)"
        quit 1
      end
      let tra[np] = tr
      let t2a[np] = tr + per
      let dua[np] = (hi - per / 2) * 1e12
      let np = np + 1
      let tcur = tr + per - 0.05e-9
      if np > 198
        echo "spinedc bench: code $cc: more far-end periods than the window holds"
        quit 1
      end
    end
  end
  if np < 90
    echo "spinedc bench: code $cc: only $&np far-end periods (clock lost?)"
    quit 1
  end
  * ---- settling from the clock's start: final value, kick, last period outside +-3 ps
  let fsum = 0
  let fn = 0
  let i = 0
  while i < np
    if tra[i] > tdr - 15e-9 & t2a[i] < tdr
      let fsum = fsum + dua[i]
      let fn = fn + 1
    end
    let i = i + 1
  end
  if fn < 8
    echo "spinedc bench: code $cc: too few periods for the settled value"
    quit 1
  end
  let fin = fsum / fn
  let kick = 0
  let tset = 0
  let i = 0
  while i < np
    if t2a[i] < tdr
      let dev = abs(dua[i] - fin)
      if dev > kick
        let kick = dev
      end
      if dev > 3
        let tset = tra[i] * 1e9
      end
    end
    let i = i + 1
  end
  * ---- droop window: periods at one level, and every period that a supply edge may reach
  let hmin = 1e9
  let hmax = -1e9
  let lmin = 1e9
  let lmax = -1e9
  let nh = 0
  let nl = 0
  let sworst = 0
  let i = 0
  while i < np
    if t2a[i] > tdr
      if abs(dua[i]) > sworst
        let sworst = abs(dua[i])
      end
      let ts = tra[i] - dex
      let m = floor((ts - tdr) / 5e-9)
      let lo0 = tdr + m * 5e-9 + 0.1e-9
      let hi0 = tdr + (m + 1) * 5e-9
      if m >= 0 & ts > lo0 & t2a[i] < hi0
        if m - 2 * floor(m / 2) = 0
          let nl = nl + 1
          if dua[i] < lmin
            let lmin = dua[i]
          end
          if dua[i] > lmax
            let lmax = dua[i]
          end
        else
          let nh = nh + 1
          if dua[i] < hmin
            let hmin = dua[i]
          end
          if dua[i] > hmax
            let hmax = dua[i]
          end
        end
      end
    end
    let i = i + 1
  end
  if nh < 2 | nl < 2
    echo "spinedc bench: code $cc: too few periods at a level ($&nh high, $&nl low)"
    quit 1
  end
  let dworst = abs(hmin)
  if abs(hmax) > dworst
    let dworst = abs(hmax)
  end
  if abs(lmin) > dworst
    let dworst = abs(lmin)
  end
  if abs(lmax) > dworst
    let dworst = abs(lmax)
  end
  * ---- VC - VR at each level (every time point of the level, after its 100 ps edge)
  let vcr = (v(xdut.vc) - v(xdut.vr)) * 1e3
  let chmin = 1e9
  let chmax = -1e9
  let clmin = 1e9
  let clmax = -1e9
  let chs = 0
  let cls = 0
  let m = 0
  while m < nlev
    let ta = tdr + m * 5e-9 + 0.1e-9
    let tb = tdr + (m + 1) * 5e-9
    let xa = 1e9
    let xb = 1e9
    let xc = 1e9
    meas tran xa min vcr from=$&ta to=$&tb
    meas tran xb max vcr from=$&ta to=$&tb
    meas tran xc avg vcr from=$&ta to=$&tb
    if xa > 1e8 | xb > 1e8 | xc > 1e8
      echo "spinedc bench: code $cc: VC - VR not measured at level $&m"
      quit 1
    end
    if m - 2 * floor(m / 2) = 0
      let clmin = min(clmin, xa)
      let clmax = max(clmax, xb)
      let cls = cls + xc / 3
    else
      let chmin = min(chmin, xa)
      let chmax = max(chmax, xb)
      let chs = chs + xc / 3
    end
    let m = m + 1
  end
  let dlp = dl * 1e12
  echo "line_delay_c{$cc}_ps = $&dlp"
  echo "settled_duty_c{$cc}_ps = $&fin"
  echo "kick_c{$cc}_ps = $&kick"
  echo "settle_c{$cc}_ns = $&tset"
  echo "duty_c{$cc}_hi_min = $&hmin"
  echo "duty_c{$cc}_hi_max = $&hmax"
  echo "duty_c{$cc}_lo_min = $&lmin"
  echo "duty_c{$cc}_lo_max = $&lmax"
  echo "spine_duty_c{$cc}_ps = $&dworst"
  echo "step_duty_c{$cc}_ps = $&sworst"
  echo "vcr_c{$cc}_hi_min = $&chmin"
  echo "vcr_c{$cc}_hi_max = $&chmax"
  echo "vcr_c{$cc}_hi_avg = $&chs"
  echo "vcr_c{$cc}_lo_min = $&clmin"
  echo "vcr_c{$cc}_lo_max = $&clmax"
  echo "vcr_c{$cc}_lo_avg = $&cls"
end
.endc
.end
