* karlrx strobe_dly bench: delay CKI->CKO at every code 0..63 (rising and falling CKI edges),
* then codes 0 and 63 again at {vdd} - 90 mV for the supply coefficient.
* Prints step_ps (largest step), min_step_ps (smallest step), range_ps (code 63 less code 0,
* the smaller of the two edges), code0_ps (the larger of the two edges), ps_per_mv (largest
* magnitude over codes 0 and 63, rising and falling, between {vdd} and {vdd} - 0.09 V).
* Each code's delays are echoed as "code N rise_ps R fall_ps F" (not judged).
* Around the cells only: ideal supply, ideal 100 uA reference sunk from IREF, ideal 800 MHz
* pulses shaped into real edges by two kit inverters a side, code pins from DC sources.
* Loads: 60 fF a side (spine: 8 deskew inputs + div4 + the long wire), as wire loads CW*

Vfix vfix 0 {vdd}
Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}
Iref iref 0 100u
Xbias iref nbias ndly vdd 0 bias

* 800 MHz complementary clock: ideal pulses with 40 ps ramps, given real edges by two kit inverters a side (the first on a fixed rail, the second on the drooping supply)
Vpa pa 0 pulse(0 {vdd} 100p 40p 40p 585p 1250p)
Vpb pb 0 pulse({vdd} 0 100p 40p 40p 585p 1250p)
XQ1a qa pa vfix vfix sky130_fd_pr__pfet_01v8 L=0.15 W=2
XN1a qa pa 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
XQ2a cki qa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4
XN2a cki qa 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2
XQ1b qb pb vfix vfix sky130_fd_pr__pfet_01v8 L=0.15 W=2
XN1b qb pb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
XQ2b ckib qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4
XN2b ckib qb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2

Xdut cki ckib cko ckob s0 s1 s2 s3 s4 s5 ndly vdut 0 strobe_dly
CWO cko 0 60f
CWOB ckob 0 60f
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0
.control
set num_threads=1
op
let vnom = v(vdd)
set vnom_s = $&vnom
destroy all
let vnom = $vnom_s
let vlow = vnom - 0.09
let nmax = 63
let idx = 0
let fails = 0
set maxst = -1e9
set minst = 1e9
set rng = 1
while idx < nmax + 3
  if idx <= nmax
    let code = idx
    let vc = vnom
  else
    let code = (idx - nmax - 1) * nmax
    let vc = vlow
  end
  let vh = vc / 2
  alter vsup dc = vc
  alter vdut dc = vc
  let rem = code
  let bit = 0
  while bit < 6
    let b = rem - 2 * floor(rem / 2)
    let rem = floor(rem / 2)
    let vb = b * vc
    alter vs$&bit dc = vb
    let bit = bit + 1
  end
  tran 5p 7n
  let dr = -1
  let df = -1
  let ti = -1
  let tj = -1
  meas tran ti when v(cki)=$&vh rise=3
  meas tran tj when v(cki)=$&vh fall=3
  if idx = 0 | idx = nmax + 1
    * code 0: count edges from the start (no edge is lost at the shortest delay)
    meas tran dr trig v(cki) val=$&vh rise=3 targ v(cko) val=$&vh rise=3
    meas tran df trig v(cki) val=$&vh fall=3 targ v(cko) val=$&vh fall=3
  else
    * later codes: the output edge that follows the input edge by about the last delay
    * (a long line can lose its first edge at start-up, so edges are not counted)
    let tdr = ti + $gr - 0.6e-9
    let tdf = tj + $gf - 0.6e-9
    let cr = -1
    let cf = -1
    meas tran cr when v(cko)=$&vh rise=1 td=$&tdr
    meas tran cf when v(cko)=$&vh fall=1 td=$&tdf
    if cr > 0 & ti > 0
      let dr = cr - ti
    end
    if cf > 0 & tj > 0
      let df = cf - tj
    end
  end
  let dskew = -1
  if dr > 0
    let tk = ti + dr - 0.3e-9
    meas tran dskew trig v(cko) val=$&vh rise=1 td=$&tk targ v(ckob) val=$&vh fall=1 td=$&tk
  end
  let iav = 1
  meas tran iav avg i(vdut) from=3.5n to=6n
  set dr_s = $&dr
  set df_s = $&df
  set dk_s = $&dskew
  set iav_s = $&iav
  destroy all
  let dr = $dr_s
  let df = $df_s
  let dskew = $dk_s
  let iav = $iav_s
  if dr <= 0 | df <= 0 | iav > 0
    echo "code $&code measure failed at vdd $&vc"
    let fails = fails + 1
  end
  let drp = dr * 1e12
  let dfp = df * 1e12
  let skp = dskew * 1e12
  if idx <= nmax
    echo "code $&code rise_ps $&drp fall_ps $&dfp cko_ckob_skew_ps $&skp"
    if idx = 0
      let pw = -iav * vc * 1e3
      echo "power_mw_code0 $&pw"
      set r0 = $&drp
      set f0 = $&dfp
    else
      let sr = drp - $rp
      let sf = dfp - $fp
      if sr > $maxst
        set maxst = $&sr
      end
      if sf > $maxst
        set maxst = $&sf
      end
      if sr < $minst
        set minst = $&sr
      end
      if sf < $minst
        set minst = $&sf
      end
    end
    if idx = nmax
      let pw = -iav * vc * 1e3
      echo "power_mw_codemax $&pw"
      set rmx = $&drp
      set fmx = $&dfp
    end
    set rp = $&drp
    set fp = $&dfp
    set gr = $&dr
    set gf = $&df
    if idx = nmax
      set grm = $&dr
      set gfm = $&df
    end
  else
    set gr = $grm
    set gf = $gfm
    echo "droop code $&code rise_ps $&drp fall_ps $&dfp"
    if idx = nmax + 1
      let kr0 = (drp - $r0) / 90
      let kf0 = (dfp - $f0) / 90
    else
      let krm = (drp - $rmx) / 90
      let kfm = (dfp - $fmx) / 90
    end
  end
  let idx = idx + 1
end
let rngr = $rmx - $r0
let rngf = $fmx - $f0
let rng = rngr
if rngf < rngr
  let rng = rngf
end
let c0 = $r0
if $f0 > $r0
  let c0 = $f0
end
let kmax = abs(kr0)
if abs(kf0) > kmax
  let kmax = abs(kf0)
end
if abs(krm) > kmax
  let kmax = abs(krm)
end
if abs(kfm) > kmax
  let kmax = abs(kfm)
end
echo "ps_per_mv_signed code0 rise $&kr0 fall $&kf0 code63 rise $&krm fall $&kfm"
echo "range_by_edge rise_ps $&rngr fall_ps $&rngf"
if fails = 0
  echo "step_ps = $maxst"
  echo "min_step_ps = $minst"
  echo "range_ps = $&rng"
  echo "code0_ps = $&c0"
  echo "ps_per_mv = $&kmax"
else
  echo "$&fails measures failed: no figures printed"
end
.endc
.end
