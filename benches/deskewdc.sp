karlrx deskewdc: the latch clock pair's duty with the deskew line's duty loop free, 90 mV droop toggled every word, codes 0 and 31
* Bench deskewdc (plain ngspice deck; design review D1, the per-lane loop). The deskew line
* (cells/deskew.sch: its stages, the latch clock driver dsk_out and its duty loop dsk_dcc, which
* senses CKL/CKLB and steers the driver's pfet gates GA/GB) with the load of benches/deskew.sp:
* a side, the clock pins of two latches (CK of one and CKB of the other on each net, their DP/DN
* held 0.1 V apart at the preamp's output CM), 22 fF of wire and 5 fF for the lane's c2c input.
* The duty is read at the latch clock pair CKL/CKLB (the line's CKO/CKOB): high time of
* CKL - CKLB less half the period, in ps.
* Input: the spine's interface 2 levels, VDD and VDD - 0.42 V, from sources referenced to VDD
* (as benches/deskew.sp: 60 ps edges, 800 MHz, both pins starting at their mid level); IREF
* 100 uA ideal.
* The loop runs free: no source on any node of the line or its loop. Its start is the balance
* of the line with the clock static, found in this run: an operating point with both input pins
* at their mid level (the line and its driver balanced, the loop closed at DC) gives VZ, the
* integrator's node; .ic sets VZ to it (ngspice holds an .ic net during the transient's operating
* point and lets it go at t = 0). The clock starts at t = 0.1 ns from that static balance; the
* pair's first edges and the driver's coupling leaving its balanced charge kick the loop: that
* kick is the settling test.
* Per code (0, then 31; code pins static at the supply or ground), one transient:
*   0 .. tdr (80.8 ns): supply at {vdd}; the loop settles from the clock's start. The duty of
*     every CKL period is read; settle_cNN_ns is the time of the last period whose duty lies more
*     than 3 ps from its settled value (the mean over the periods of the last 15 ns before tdr);
*     kick_cNN_ps the largest distance from it.
*   tdr .. tdr + 30 ns: the supply steps 90 mV down and up every 5 ns (100 ps edges, one word
*     of the 200 MHz word clock a level, as the lane bench's droop), three cycles.
*     Each CKL period (rising crossing tr to the next, tr2) is at a level if no supply edge lies
*     in [tr - D - 0.2 ns, tr2], D the line's delay (input rising crossing to the next CKL
*     rising crossing, read 5 ns before tdr, taken modulo the period into the window of the
*     code's delay at every corner): its edges entered the line and reached CKL at one level.
*     Rows: ckl_duty_cNN_ps, the largest |duty| over those periods at both levels; printed per
*     level as duty_cNN_hi_min/max, duty_cNN_lo_min/max. The periods whose edges were in flight
*     across a supply edge carry the line's delay change with the supply (deskew_supply, not
*     the duty line): printed, no row, as step_duty_cNN_ps (largest |duty| over every period
*     of the droop window).
*   The loop's state at each level (every time point of the level after its 100 ps edge), in mV:
*     its integrator VZ (vz_cNN_hi_min/max, vz_cNN_lo_min/max) and the steering pair's input
*     difference VI - KD (vik_cNN_hi_min/max, vik_cNN_lo_min/max; VI carries the proportional
*     path's 800 MHz ripple, and jumps at each supply edge, since VI follows the supply through
*     its pfet pair and mirror while KD does not), vik_cNN_hi_avg and vik_cNN_lo_avg their means
*     over the levels; vz_cNN_set_mv and vik_cNN_set_mv the means over the 15 ns before tdr,
*     vz_cNN_drift_mv VZ's move over those 15 ns (means of its first and last 2.5 ns), to show
*     that the loop rests there; vz_cNN_op_mv the operating point's VZ.
* Time step: 10 ps ceiling through the whole run (the strobe and spinedc benches' ceiling; the
* loop integrates the duty of every period, which coarser steps misread; a 20 ps ceiling read the
* rows within 0.22 ps at tt but moved the settling by one period, and was not taken). Run time:
* 62.6-75.5 CPU-s a corner (signoff sim runs dkdc_C of commit 0b7f57d, three at a time). Any
* failed measurement stops the deck with a non-zero exit.
* No KLU (benches/deskew.sp: its operating point reports a singular matrix at some corners).

.param code=0 vz0=0.6
.param tdr=80.8n
Vsup vdd 0 pulse({vdd} {vdd-0.09} {tdr} 100p 100p 4.9n 10n)
Iref iref 0 100u
Xbias iref nbias ndly vdd 0 bias

* spine pair: 0 and -0.42 V against VDD; rising differential crossings at 0.1 ns + n * 1.25 ns
Vi1 cki vdd pwl(0 -0.21 100p -0.21 130p 0 695p 0 755p -0.42 1320p -0.42 1350p -0.21) r=100p
Vi2 ckib vdd pwl(0 -0.21 100p -0.21 130p -0.42 695p -0.42 755p 0 1320p 0 1350p -0.21) r=100p

* code pins: static CMOS levels at the line's supply (bit b of the code)
Ed0 d0 0 vdd 0 {code%2}
Ed1 d1 0 vdd 0 {floor(code/2)%2}
Ed2 d2 0 vdd 0 {floor(code/4)%2}
Ed3 d3 0 vdd 0 {floor(code/8)%2}
Ed4 d4 0 vdd 0 {floor(code/16)%2}

Xdut cki ckib cko ckob d0 d1 d2 d3 d4 ndly vdd 0 deskew

* load: two latches' clock pins, 22 fF wire and 5 fF (c2c stand-in) a side
Vdp dp 0 1.10
Vdn dn 0 1.00
XLA dp dn cko ckob qa qab nbias vdd 0 latch
XLB dp dn ckob cko qb qbb nbias vdd 0 latch
CW1 cko 0 22f
CW2 ckob 0 22f
CC1 cko 0 5f
CC2 ckob 0 5f

* the loop's start: its static balance, read from this deck's operating point (control section)
.ic v(xdut.xdcc.vz)={vz0}

* Only the vectors the control section reads are kept (as the strobe bench does)
.save v(cki) v(ckib) v(cko) v(ckob) v(xdut.xdcc.kd) v(xdut.xdcc.vi) v(xdut.xdcc.vz)

.control
set num_threads=1
let tdr = 80.8e-9
let tck = 1.25e-9
let tstop = tdr + 30e-9 + 1.5e-9
let nlev = 6
foreach cc 0 31
  alterparam code = $cc
  alterparam vz0 = 0.6
  reset
  * ---- the static balance: VZ at the operating point (clock static at its mid level)
  op
  let vzop = v(xdut.xdcc.vz)
  let dop = (v(cko) - v(ckob)) * 1e3
  if vzop < 0.2 | vzop > 1.6
    echo "deskewdc bench: code $cc: VZ at the operating point is $&vzop V"
    quit 1
  end
  let vzopm = vzop * 1e3
  * carried across the transient as strings (the transient makes a plot of its own)
  set vzop_s = $&vzopm
  set dop_s = $&dop
  alterparam vz0 = $&vzop
  reset
  * ---- one transient from the operating point with the loop's .ic; 10 ps ceiling
  tran 10p $&tstop 0 10p
  * ---- the line's delay D, read at the end of the settling window
  let tin0 = -1
  let tf0 = -1
  let tq = tdr - 5e-9
  meas tran tin0 when v(cki)=v(ckib) rise=1 td=$&tq
  let tq = tin0 + 0.15e-9
  meas tran tf0 when v(cko)=v(ckob) rise=1 td=$&tq
  if tin0 < 0 | tf0 < 0
    echo "deskewdc bench: code $cc: no CKL edge after the input edge at $&tin0"
    quit 1
  end
  * the delay modulo the period into the window that the deskew bench's delays fall in at
  * every corner: (0.2, 1.45] ns at code 0 (0.56-0.86 ns), (0.5, 1.75] ns at code 31 (0.92-1.26 ns;
  * the delays read at the five corners, signoff sim runs dkdc_C of commit 0b7f57d)
  let dmx = 1.45e-9
  if $cc > 0
    let dmx = 1.75e-9
  end
  let dl = tf0 - tin0
  while dl > dmx
    let dl = dl - tck
  end
  if dl <= dmx - tck
    echo "deskewdc bench: code $cc: the line's delay falls outside its window ($&dl s)"
    quit 1
  end
  let dex = dl + 0.2e-9
  * ---- every CKL period: rising crossing tr, its high time and its period (trig/targ
  * differences: meas rounds its results to 7 digits, 0.1 ps at 100 ns, but not a difference)
  let dv = v(cko) - v(ckob)
  let np = 0
  let tra = vector(200)
  let dua = vector(200)
  let t2a = vector(200)
  let tcur = 0.25e-9
  let tlast = tstop - 2 * tck
  let go = 1
  while go > 0
    let tr = -1
    meas tran tr when dv=0 rise=1 td=$&tcur
    if tr < 0
      echo "deskewdc bench: code $cc: no CKL rising crossing after $&tcur"
      quit 1
    end
    if tr > tlast
      let go = 0
    else
      * from just before this rising crossing: the first falling crossing after it ends its high time
      let tcur = tr - 0.05e-9
      let hi = -1
      let per = -1
      meas tran hi trig dv val=0 rise=1 td=$&tcur targ dv val=0 fall=1 td=$&tcur
      meas tran per trig dv val=0 rise=1 td=$&tcur targ dv val=0 rise=2 td=$&tcur
      if hi <= 0 | per <= hi | per > 1.6 * tck
        echo "deskewdc bench: code $cc: CKL period after $&tr not measured (high $&hi, period $&per)"
        quit 1
      end
      let tra[np] = tr
      let t2a[np] = tr + per
      let dua[np] = (hi - per / 2) * 1e12
      let np = np + 1
      let tcur = tr + per - 0.05e-9
      if np > 198
        echo "deskewdc bench: code $cc: more CKL periods than the window holds"
        quit 1
      end
    end
  end
  if np < 80
    echo "deskewdc bench: code $cc: only $&np CKL periods (clock lost?)"
    quit 1
  end
  * ---- settling from the clock's start: settled value, kick, last period outside +-3 ps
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
    echo "deskewdc bench: code $cc: too few periods for the settled value"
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
    echo "deskewdc bench: code $cc: too few periods at a level ($&nh high, $&nl low)"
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
  * ---- the loop's state: VZ and VI - KD, settled (15 ns before tdr) and at each level
  let vzm = v(xdut.xdcc.vz) * 1e3
  let vik = (v(xdut.xdcc.vi) - v(xdut.xdcc.kd)) * 1e3
  let ta = tdr - 15e-9
  let tb = ta + 2.5e-9
  let tc = tdr - 2.5e-9
  let zset = 1e9
  let kset = 1e9
  let zd0 = 1e9
  let zd1 = 1e9
  meas tran zset avg vzm from=$&ta to=$&tdr
  meas tran kset avg vik from=$&ta to=$&tdr
  meas tran zd0 avg vzm from=$&ta to=$&tb
  meas tran zd1 avg vzm from=$&tc to=$&tdr
  if zset > 1e8 | kset > 1e8 | zd0 > 1e8 | zd1 > 1e8
    echo "deskewdc bench: code $cc: the loop's settled state not measured"
    quit 1
  end
  let zhmin = 1e9
  let zhmax = -1e9
  let zlmin = 1e9
  let zlmax = -1e9
  let khmin = 1e9
  let khmax = -1e9
  let klmin = 1e9
  let klmax = -1e9
  let khs = 0
  let kls = 0
  let m = 0
  while m < nlev
    let ta = tdr + m * 5e-9 + 0.1e-9
    let tb = tdr + (m + 1) * 5e-9
    let xa = 1e9
    let xb = 1e9
    let xc = 1e9
    let xd = 1e9
    let xe = 1e9
    meas tran xa min vzm from=$&ta to=$&tb
    meas tran xb max vzm from=$&ta to=$&tb
    meas tran xc min vik from=$&ta to=$&tb
    meas tran xd max vik from=$&ta to=$&tb
    meas tran xe avg vik from=$&ta to=$&tb
    if xa > 1e8 | xb > 1e8 | xc > 1e8 | xd > 1e8 | xe > 1e8
      echo "deskewdc bench: code $cc: the loop's state not measured at level $&m"
      quit 1
    end
    if m - 2 * floor(m / 2) = 0
      let zlmin = min(zlmin, xa)
      let zlmax = max(zlmax, xb)
      let klmin = min(klmin, xc)
      let klmax = max(klmax, xd)
      let kls = kls + xe / 3
    else
      let zhmin = min(zhmin, xa)
      let zhmax = max(zhmax, xb)
      let khmin = min(khmin, xc)
      let khmax = max(khmax, xd)
      let khs = khs + xe / 3
    end
    let m = m + 1
  end
  let dlp = dl * 1e12
  let zdr = zd1 - zd0
  echo "line_delay_c{$cc}_ps = $&dlp"
  echo "op_ckl_diff_c{$cc}_mv = $dop_s"
  echo "vz_c{$cc}_op_mv = $vzop_s"
  echo "settled_duty_c{$cc}_ps = $&fin"
  echo "kick_c{$cc}_ps = $&kick"
  echo "settle_c{$cc}_ns = $&tset"
  echo "duty_c{$cc}_hi_min = $&hmin"
  echo "duty_c{$cc}_hi_max = $&hmax"
  echo "duty_c{$cc}_lo_min = $&lmin"
  echo "duty_c{$cc}_lo_max = $&lmax"
  echo "ckl_duty_c{$cc}_ps = $&dworst"
  echo "step_duty_c{$cc}_ps = $&sworst"
  echo "vz_c{$cc}_set_mv = $&zset"
  echo "vz_c{$cc}_hi_min = $&zhmin"
  echo "vz_c{$cc}_hi_max = $&zhmax"
  echo "vz_c{$cc}_lo_min = $&zlmin"
  echo "vz_c{$cc}_lo_max = $&zlmax"
  echo "vz_c{$cc}_drift_mv = $&zdr"
  echo "vik_c{$cc}_set_mv = $&kset"
  echo "vik_c{$cc}_hi_min = $&khmin"
  echo "vik_c{$cc}_hi_max = $&khmax"
  echo "vik_c{$cc}_lo_min = $&klmin"
  echo "vik_c{$cc}_lo_max = $&klmax"
  echo "vik_c{$cc}_hi_avg = $&khs"
  echo "vik_c{$cc}_lo_avg = $&kls"
end
.endc
.end
