* karlrx deskew bench: every code 0..31 in one transient per supply level, from the spine pair to the latch clock pair
*
* What it measures (architecture section 4, "Supply sensitivity" and "Delay lines"; design review L1, L2, R3):
*   the delay from the input pair's crossing (CKI = CKIB) to the latch clock pair's crossing
*   (CKL = CKLB, the deskew's CKO/CKOB) for rising and falling edges at every code, at {vdd}
*   ("hi") and at {vdd} - 90 mV ("lo"), each level one transient with the code pins stepped
*   every 3.25 ns (two clock periods and a fifth: the first edges launched 0.6 ns or more after the
*   code step are measured, and the slowest output crossing, 1.26 ns behind its input at ss_hot
*   code 31, lands before the next step). The window was 3.75 ns with edges from 1 ns after the
*   step: the shorter window moves no per-code delay by more than 0.7 ps at any of the five corners
*   (0.5 ps at tt) and a 0.35 ns wait moved one by 2.0 ps at ss_hot, so 0.6 ns it is.
*   The deskew line's duty loop (dsk_dcc) runs free: the clock runs 60 ns at code 0 before
*   the sweep, so the loop has settled from the clock's start (its VZ drift over the two
*   periods before the sweep is printed, deskew: lines); it keeps running through the sweep.
* Prints, per code: rise_hi_cNN, fall_hi_cNN, rise_lo_cNN, fall_lo_cNN (ps, NN = 00..31).
* Figures:
*   step_ps       largest step between adjacent codes, both edges, both supply levels
*   min_step_ps   smallest such step (every step must be positive)
*   range_ps      code 31 less code 0, the smallest over both edges and both levels
*   range_max_ps  the same, the largest (the "less than one UI" check)
*   code0_ps      the code-0 delay, the larger edge, at {vdd}
*   ps_per_mv     largest |delay(lo) - delay(hi)| / 90 mV over every code and both edges
*   ckl_low_max_v, ckl_high_min_v, ckl_high_max_v: CKL and CKLB levels over every code and both levels
*   ckl_edge_min_ps, ckl_edge_max_ps: CKL 20-80 % rise and fall times at codes 0 and 31, both levels
*   power_mw      the deskew's own supply power at {vdd}, the larger of codes 0 and 31
*   cin_ff        the charge one input pin draws over its 0.42 V transition, per volt (the spine's load a lane)
* Any failed measurement voids the run: signoff fails a run with a failed measure or an ngspice error.
*
* Around the cell: ideal supply {vdd} (VSUP for the bias and the input, VDUT for the cell, VLAT
* for the load latches, all three stepped together), IREF 100 uA sunk into the bias cell (NDLY). Input: the spine's interface 2
* levels, VDD and VDD - 0.42 V, from ideal sources referenced to VDD with 60 ps edges, 800 MHz,
* both pins starting at their mid level so the driver's coupling capacitors start balanced.
* Load a side (interface 3): the clock pins of two latches of today's cell (CK of one and CKB of
* the other on each net; their DP/DN held 0.1 V apart at the preamp's output CM), 22 fF of wire, and
* 5 fF standing in for the lane's c2c input (the lane's c2c is not part of this deck).
* Code pins: static CMOS levels (0 or the supply), 50 ps edges.

* the supply level of each transient (vsp: {vdd}, then {vdd} - 90 mV)
.param vsp={vdd}
Vsup vdd 0 {vsp}
Vdut vdut 0 {vsp}
Vlat vlat 0 {vsp}
Iref iref 0 100u
Xbias iref nbias ndly vdd 0 bias

* spine pair: 0 and -0.42 V against VDD; rising differential crossings at 0.1 ns + n * 1.25 ns
Vi1 cki vdd pwl(0 -0.21 100p -0.21 130p 0 695p 0 755p -0.42 1320p -0.42 1350p -0.21) r=100p
Vi2 ckib vdd pwl(0 -0.21 100p -0.21 130p -0.42 695p -0.42 755p 0 1320p 0 1350p -0.21) r=100p

* code k from 63 ns + k * 3.25 ns for 3.25 ns (60 ns at code 0 first: the duty loop settles): unit waveforms u0..u4 (bit b toggles every 2^b windows), scaled to the supply
Vu0 u0 0 pwl(0 0 50p 0 3.25n 0 3.3n 1 6.5n 1 6.55n 0) r=50p td=63n
Vu1 u1 0 pwl(0 0 50p 0 6.5n 0 6.55n 1 13n 1 13.05n 0) r=50p td=63n
Vu2 u2 0 pwl(0 0 50p 0 13n 0 13.05n 1 26n 1 26.05n 0) r=50p td=63n
Vu3 u3 0 pwl(0 0 50p 0 26n 0 26.05n 1 52n 1 52.05n 0) r=50p td=63n
Vu4 u4 0 pwl(0 0 50p 0 52n 0 52.05n 1 104n 1 104.05n 0) r=50p td=63n
Bd0 d0 0 v=v(u0)*v(vdd)
Bd1 d1 0 v=v(u1)*v(vdd)
Bd2 d2 0 v=v(u2)*v(vdd)
Bd3 d3 0 v=v(u3)*v(vdd)
Bd4 d4 0 v=v(u4)*v(vdd)

Xdut cki ckib cko ckob d0 d1 d2 d3 d4 ndly vdut 0 deskew

* load: two latches' clock pins, 22 fF wire and 5 fF (c2c stand-in) a side
Vdp dp 0 1.10
Vdn dn 0 1.00
XLA dp dn cko ckob qa qab nbias vlat 0 latch
XLB dp dn ckob cko qb qbb nbias vlat 0 latch
CW1 cko 0 22f
CW2 ckob 0 22f
CC1 cko 0 5f
CC2 ckob 0 5f

* Only the vectors the control section reads are kept (as the strobe bench does)
.save v(vdd) v(cki) v(ckib) v(cko) v(ckob) v(xdut.xdcc.vz) i(vdut) i(vi1)

.control
set num_threads=1
* no KLU here: it gave the same figures for about 15 % less CPU, but its op reports a singular
* matrix at some corners, which benches/lane.py (the model and lane benches run this deck) refuses
op
let vnom = v(vdd)
set vnom_s = $&vnom
let vlow = vnom - 0.09
set vlow_s = $&vlow
* loop counters and values carried across transients are strings (each tran starts a new plot)
set run = 0
while $run < 2
  if $run = 0
    set vs = $vnom_s
    set lv = hi
  else
    set vs = $vlow_s
    set lv = lo
  end
  alterparam vsp = $vs
  * The deskew line's duty loop runs free from the operating point: the clock runs at
  * code 0 for 60 ns before the code sweep starts (the code pins' steps are 60 ns later
  * than the clock's start), long enough for the loop to settle from the start kick
  * (the latch clock pair's first pulse, about 0.6 ns long, as the pair leaves its
  * balanced operating point: 25-60 ns in design-time decks). VZ's drift over the two
  * periods before the sweep is printed to show it settled.
  reset
  * the 20 ps step ceiling holds the delays: 40 ps moved them by up to 11 ps
  tran 10p 167n 0 20p
  meas tran y0 find v(xdut.xdcc.vz) at=60.1n
  meas tran y1 find v(xdut.xdcc.vz) at=62.6n
  let dy = (y1 - y0) * 1e6
  echo "deskew: $lv: the duty loop's VZ drifts $&dy uV over the two periods before the sweep"
  let dxi = v(cki) - v(ckib)
  let dxo = v(cko) - v(ckob)
  let dr = vector(32)
  let df = vector(32)
  let lmax = 0
  let hmin = 10
  let hmax = 0
  let emin = 1
  let emax = 0
  let pmax = 0
  let k = 0
  let gr = 0.15e-9
  let gf = 0.15e-9
  while k < 32
    let ws = 63e-9 + k * 3.25e-9
    let tm = ws + 0.6e-9
    let te = ws + 3.25e-9
    meas tran tir when dxi=0 rise=1 td=$&tm
    meas tran tif when dxi=0 fall=1 td=$&tm
    let tdr = tir + gr
    let tdf = tif + gf
    meas tran tor when dxo=0 rise=1 td=$&tdr
    meas tran tof when dxo=0 fall=1 td=$&tdf
    let dr[k] = tor - tir
    let df[k] = tof - tif
    let gr = dr[k] - 0.4e-9
    let gf = df[k] - 0.4e-9
    if gr < 0.15e-9
      let gr = 0.15e-9
    end
    if gf < 0.15e-9
      let gf = 0.15e-9
    end
    meas tran l1 min v(cko) from=$&tm to=$&te
    meas tran l2 min v(ckob) from=$&tm to=$&te
    meas tran h1 max v(cko) from=$&tm to=$&te
    meas tran h2 max v(ckob) from=$&tm to=$&te
    let lmax = max(lmax, max(l1, l2))
    let hmin = min(hmin, min(h1, h2))
    let hmax = max(hmax, max(h1, h2))
    if k = 0 | k = 31
      let v2 = l1 + 0.2 * (h1 - l1)
      let v8 = l1 + 0.8 * (h1 - l1)
      meas tran e1 when v(cko)=$&v2 rise=1 td=$&tm
      meas tran e2 when v(cko)=$&v8 rise=1 td=$&e1
      meas tran e3 when v(cko)=$&v8 fall=1 td=$&tm
      meas tran e4 when v(cko)=$&v2 fall=1 td=$&e3
      let er = e2 - e1
      let ef = e4 - e3
      let emin = min(emin, min(er, ef))
      let emax = max(emax, max(er, ef))
      if $run = 0
        meas tran iav avg i(vdut) from=$&tm to=$&te
        let pw = -iav * $vnom_s * 1e3
        let pmax = max(pmax, pw)
        if k = 0
          let tq = tir - 0.05e-9
          let tq2 = tir + 0.3e-9
          meas tran qin integ i(vi1) from=$&tq to=$&tq2
          let cin = abs(qin) / 0.42 * 1e15
        end
      end
    end
    let k = k + 1
  end
  * per-code lines of the data interface
  let k = 0
  while k < 32
    let pr = dr[k] * 1e12
    let pf = df[k] * 1e12
    if k < 10
      echo "rise_{$lv}_c0$&k = $&pr"
      echo "fall_{$lv}_c0$&k = $&pf"
    else
      echo "rise_{$lv}_c$&k = $&pr"
      echo "fall_{$lv}_c$&k = $&pf"
    end
    let k = k + 1
  end
  if $run = 0
    let rhi = dr
    let fhi = df
    set hiplot = $curplot
    set lmax0 = $&lmax
    set hmin0 = $&hmin
    set hmax0 = $&hmax
    set emin0 = $&emin
    set emax0 = $&emax
    set pmax0 = $&pmax
    set cin0 = $&cin
  end
  let nrun = $run + 1
  set run = $&nrun
end

* summary: the lo-level vectors dr/df are in the current plot, the hi level's in its own
* (each level's start passes make plots of their own before it)
let rhi = {$hiplot}.rhi
let fhi = {$hiplot}.fhi
let stmax = -1
let stmin = 1
let kmax = 0
let kat = 0
let k = 1
while k < 32
  let j = k - 1
  let s1 = rhi[k] - rhi[j]
  let s2 = fhi[k] - fhi[j]
  let s3 = dr[k] - dr[j]
  let s4 = df[k] - df[j]
  let stmax = max(stmax, max(max(s1, s2), max(s3, s4)))
  let stmin = min(stmin, min(min(s1, s2), min(s3, s4)))
  let k = k + 1
end
let k = 0
while k < 32
  let q1 = abs(dr[k] - rhi[k])
  let q2 = abs(df[k] - fhi[k])
  if q1 > kmax
    let kmax = q1
    let kat = k
  end
  if q2 > kmax
    let kmax = q2
    let kat = k + 100
  end
  let k = k + 1
end
let r1 = rhi[31] - rhi[0]
let r2 = fhi[31] - fhi[0]
let r3 = dr[31] - dr[0]
let r4 = df[31] - df[0]
let rmin = min(min(r1, r2), min(r3, r4))
let rmax = max(max(r1, r2), max(r3, r4))
let c0 = max(rhi[0], fhi[0])
let lmax = max($lmax0, lmax)
let hmin = min($hmin0, hmin)
let hmax = max($hmax0, hmax)
let emin = min($emin0, emin)
let emax = max($emax0, emax)
let o_step = stmax * 1e12
let o_mins = stmin * 1e12
let o_rng = rmin * 1e12
let o_rngx = rmax * 1e12
let o_c0 = c0 * 1e12
let o_kmv = kmax * 1e12 / 90
let o_emin = emin * 1e12
let o_emax = emax * 1e12
echo "ps_per_mv worst at code $&kat (a code + 100 is the falling edge)"
echo "step_ps = $&o_step"
echo "min_step_ps = $&o_mins"
echo "range_ps = $&o_rng"
echo "range_max_ps = $&o_rngx"
echo "code0_ps = $&o_c0"
echo "ps_per_mv = $&o_kmv"
echo "ckl_low_max_v = $&lmax"
echo "ckl_high_min_v = $&hmin"
echo "ckl_high_max_v = $&hmax"
echo "ckl_edge_min_ps = $&o_emin"
echo "ckl_edge_max_ps = $&o_emax"
echo "power_mw = $pmax0"
echo "cin_ff = $cin0"
.endc
.end
