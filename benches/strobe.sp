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
* Codes: every code 0..63 in one transient, six clock periods a code (tc = 7.5 ns).
* The code pins are stepped by pulse sources (piecewise linear, 100 ps ramps), bit b a
* square wave of period 2^(b+1) tc, so the code counts up by one every tc. Code k is
* applied 0.45 ns before the input's rising crossing number 2 + 6k (1-based); the edges
* measured for code k are rising crossing number 5 + 6k and the falling crossing that
* follows it, 4.2 ns after the code change. The line's enables ramp in 2-4 ns (slew-
* limited in stb_dec) and each loaded stage, settling to ~2 % in a half period, carries
* a changed edge spacing on to the next few edges, so the edges that follow a code
* change move for ~5 ns at ss_hot (design-time run, thermometer carry 55 -> 56): the
* measured pair is taken after that. Each output crossing is the first one, in the
* input's direction, after the input crossing plus the previous code's delay less
* 0.3 ns (code 0: after the input crossing), so an edge that a code change squeezes away
* cannot shift the pairing. Both measured edges must leave the spine before code k+1 is
* applied (checked for every code: the falling edge leaves the input 4.825 ns after the
* change, so a delay longer than 2.675 ns fails the run; the longest, code 63 at ss_hot,
* is 2.46 ns). Six periods, not seven: the measured edges and the 4.2 ns before them are
* the same; the seventh period only idled after the measured pair had left the spine.
* Run time (architecture section 4): the line's edges hold the step at its 10 ps maximum
* (every point, no rejected point), so the run costs points x Newton iterations x device
* loads; KLU (option klu) gives the same points and the same figures as the default
* sparse solver at ~3/4 of its time.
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
*   power_mw     the line's own supply power at {vdd} over the first two codes
* Any failed measurement, a missing edge or a delay outside its code's window stops the
* deck with a non-zero exit: no figure is printed from a default.
.include $ROOT/lane/clkpath.spice
.param vlev={vdd}
.param tck=1.25n tc={6*tck} lead=0.45n tin1=0.53n
.param t0={tin1 + tck - lead}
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
Xsp cksh ckshb cksf cksfb ndly vdd 0 spine
Xown cksf cksfb ndly vdd 0 dsk_stub
Xc2c cksh ckshb ck4 ck4b ndly vdd 0 c2c
Cc4 ck4 0 10f
Cc4b ck4b 0 10f

* code bits: bit b toggles every 2^b codes
Vs0 s0 0 pulse(0 {vlev} {t0 + 1*tc - 50p} 100p 100p {1*tc - 100p} {2*tc})
Vs1 s1 0 pulse(0 {vlev} {t0 + 2*tc - 50p} 100p 100p {2*tc - 100p} {4*tc})
Vs2 s2 0 pulse(0 {vlev} {t0 + 4*tc - 50p} 100p 100p {4*tc - 100p} {8*tc})
Vs3 s3 0 pulse(0 {vlev} {t0 + 8*tc - 50p} 100p 100p {8*tc - 100p} {16*tc})
Vs4 s4 0 pulse(0 {vlev} {t0 + 16*tc - 50p} 100p 100p {16*tc - 100p} {32*tc})
Vs5 s5 0 pulse(0 {vlev} {t0 + 32*tc - 50p} 100p 100p {32*tc - 100p} {64*tc})

* KLU: the same time points and figures as the default sparse solver, in less time
.options klu

.control
set num_threads=1
* the corner's supply, read from the operating point
op
let vn = v(vdd)
set vn_s = "$&vn"
destroy all
setplot const
let tck = 1.25e-9
let tc = 6 * tck
let lead = 0.45e-9
let tin1 = 0.53e-9
let t0 = tin1 + tck - lead
let tstop = t0 + 64 * tc + 0.1e-9
let nc = 64
let dd = vector(4 * nc)
let pwr = 0
set lev = 0
foreach lv hi lo
  if $lev = 0
    let vl = $vn_s
  else
    let vl = $vn_s - 0.09
  end
  alterparam vlev = $&vl
  reset
  tran 10p $&tstop
  let k = 0
  let dprev = 0
  while k < nc
    let n = 5 + 6 * k
    let tk = t0 + k * tc
    let tir = -1
    let tif = -1
    let tor = -1
    let tof = -1
    meas tran tir when v(cki)=v(ckib) rise=$&n
    meas tran tif when v(cki)=v(ckib) fall=$&n
    let tdr = tir + dprev - 0.3e-9
    let tdf = tif + dprev - 0.3e-9
    if k = 0
      let tdr = tir
      let tdf = tif
    end
    meas tran tor when v(cksf)=v(cksfb) rise=1 td=$&tdr
    meas tran tof when v(cksf)=v(cksfb) fall=1 td=$&tdf
    let dr = tor - tir
    let df = tof - tif
    if tir < tk + 4.0e-9 | tir > tk + 4.4e-9 | tif < tir | tor < tir | tof < tif | tor > tk + tc | tof > tk + tc
      echo "strobe bench: code $&k at $lv: edges out of their window (tin $&tir $&tif, tout $&tor $&tof, code from $&tk)"
      quit 1
    end
    let drp = dr * 1e12
    let dfp = df * 1e12
    let dprev = dr
    if df < dr
      let dprev = df
    end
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
    let dd[$lev * 2 * nc + k] = drp
    let dd[$lev * 2 * nc + nc + k] = dfp
    let k = k + 1
  end
  if $lev = 0
    let ta = t0
    let tb = t0 + 2 * tc
    let idut = 1
    meas tran idut avg i(vdut) from=$&ta to=$&tb
    let pwr = -idut * vl * 1e3
    if pwr <= 0
      echo "strobe bench: the line's supply current was not measured"
      quit 1
    end
  end
  set lev = 1
end
* summary over both supplies and edges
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
.endc
.end
