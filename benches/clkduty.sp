karlrx clkduty: duty error of the latches' clock pair over the whole clock path, every loop free (design review L4, R2, D1, D2)
* Bench clkduty (plain ngspice deck). The whole sampling clock path of one lane, in
* transistors, from the clock pads to the latches' clock pair: term, the clock receiver's
* preamps, the strobe line with its duty loop, the spine with seven other lanes' loads
* (lane/clkpath.spice), and the lane under test's clock: its spine tap, deskew line, the
* two latches (the sampler, drawn: its extracted netlist) and the lane's c2c, with the wires of
* lane/lane.spice. The deserialiser behind the c2c is left out (it loads only the c2c's
* CMOS outputs, here 15 fF a side as in the lane): it holds 40 % of the lane's devices
* and does not touch CKL/CKLB.
* Source: the forwarded 800 MHz clock at the pads as a differential sine (after the
* channel's 4 dB it is close to one), 1.2 V CM, 440 mVppd (700 mVppd less 4 dB), so an
* offset of any stage turns into duty error as it does in the lane. It starts at its
* peak, so the operating point puts every stage on one rail (at its midpoint a
* mismatched line sits anywhere, and at ss_cold the operating point was not found).
* The data pair sits at a static +50 mV, so the latches decide every edge.
*
* No source or switch touches a node of the IP: every loop runs free. What holds state
* over many clock periods:
*   - the strobe line's duty loop (stb_dcc): its integrator node VZ (on XCI), its
*     output VC and its sense filter nodes FP/FN (RF into the first pair's gates);
*   - the latch clock driver's coupling capacitors (dsk_out): its gates GA/GB (RGA/RGB
*     from VB, 400 fF, about 64 ns);
*   - the deskew line's duty loop (dsk_dcc): its integrator node VZ (on CI) and its
*     sense filter nodes SP/SN (RSP/RSN from the limiter's LP/LN).
* These nodes get .ic values (parameters i_*), found in this run from the operating
* point, for the transient's start only: the strobe loop's VZ and VC at its reference
* VR (the balance of a line without mismatch), FP/FN at the middle of the static
* SP/SN, the deskew loop's VZ at KD (its steering pair's reference, where a line with
* no duty error rests), SP/SN at the middle of LP/LN, the gates at VB +/- half the
* pre-driver's static difference; every other node takes its DC value from them.
* Then the loops run free for tfree = 100 ns after the clock's first edge reaches CKL.
* A line without mismatch rests by then: at ss_hot, the full codes, the CKL duty read
* +30.1 ps at 60 ns (the bench read 14.6 ps there with a 60 ns free run), -2.7 ps at
* 80 ns, +1.3 ps at 100 ns and +0.55 ps at 300 ns (design-time deck of this bench with
* its free run at 300 ns, commit e630adb). A mismatched sample starts farther from its
* rest and needs more: the 30-sample run outside CI (benches/clkduty_mc.py) sets tfree
* to 300 ns. Each code set is one transient; the drift of each loop's integrator and of
* GA - GB over the measured periods is printed (clkduty: lines) to show how far from
* settled the measurement was taken.
* (Starts from .ic values stepped by secants over short passes did not converge:
* the latch clock pair's first pulse after a static start kicks the deskew loop's
* sense filter, see the design failures.)
* Measured on V(CKL) - V(CKLB): each high time (rising crossing to the next falling
* crossing) over two clock periods (from tfree + 2.2 ns at codes 0/0, tfree + 4.1 ns at
* the full codes), their mean less half the period
* (625 ps). A missing crossing fails its measure and voids the run; a window whose
* two periods are not 1.25 ns each (a lost or extra edge) stops the deck.
* Run at every corner (nominal) and, for the L4 row, as a 30-sample mismatch run at tt
* (signoff's fixed seeds): the architecture's duty line is the worst of the samples.
* Prints:
*   duty_c0_ps      CKL high time minus 625 ps at codes 0/0 (signed)
*   duty_full_ps    the same at codes 63/31 (signed)
*   duty_err_abs_ps the larger magnitude of the two
.include $ROOT/lane/clkrx.spice
.include $ROOT/lane/clkpath.spice

* code pins (cpin 0: codes 0/0; 1: the supply, the full codes) and the start values of the state nodes, set per pass
.param cpin=0
.param i_vz=0 i_fp=0 i_fn=0 i_ga=0 i_gb=0 i_dz=0 i_dp=0 i_dn=0

VDD vdd 0 {vdd}
Iref iref 0 100u

* forwarded clock at the pads: 800 MHz sine, 1.2 V CM, 220 mV peak a side pair, from its peak
VCP ckp 0 sin(1.2 0.11 800meg 0 0 90)
VCN ckn 0 sin(1.2 0.11 800meg 0 0 270)
* the data pair, static
VDP dp 0 1.225
VDN dn 0 1.175

* code pins, static in each transient: 0 (codes 0/0) or the supply (strobe 63, deskew 31)
VS0 s0 0 {cpin*vdd}
VS1 s1 0 {cpin*vdd}
VS2 s2 0 {cpin*vdd}
VS3 s3 0 {cpin*vdd}
VS4 s4 0 {cpin*vdd}
VS5 s5 0 {cpin*vdd}
VD0 d0 0 {cpin*vdd}
VD1 d1 0 {cpin*vdd}
VD2 d2 0 {cpin*vdd}
VD3 d3 0 {cpin*vdd}
VD4 d4 0 {cpin*vdd}

Xcp ckp ckn iref s0 s1 s2 s3 s4 s5 cks cksb wck ld nbias ndly vdd 0 clkpath
* the lane under test, its clock side as in lane/lane.spice
RTS cks cksl 40
RTSB cksb cksbl 40
CTS cksl 0 3f
CTSB cksbl 0 3f
Xdsk cksl cksbl ckl cklb d0 d1 d2 d3 d4 ndly vdd 0 deskew
Xsamp dp dn ckl cklb qe qo vp vn nbias vdd 0 sampler
Xc2c ckl cklb ckd ckdb ndly vdd 0 c2c
CWL1 ckl 0 22f
CWL2 cklb 0 22f
CWD1 ckd 0 15f
CWD2 ckdb 0 15f
CWQ1 qe 0 9f
CWQ2 qo 0 9f

* start values of the state nodes (transient start only; see the header)
.ic v(xcp.xstb.xdcc.vz)={i_vz} v(xcp.xstb.vc)={i_vz} v(xcp.xstb.xdcc.fp)={i_fp} v(xcp.xstb.xdcc.fn)={i_fn}
.ic v(xdsk.ga)={i_ga} v(xdsk.gb)={i_gb}
.ic v(xdsk.xdcc.vz)={i_dz} v(xdsk.xdcc.sp)={i_dp} v(xdsk.xdcc.sn)={i_dn}

.control
set num_threads=1
option klu
* the loops' free run before the measured periods (the one line that the mismatch run
* outside CI, benches/clkduty_mc.py, replaces: it reads the samples after 300 ns)
setplot const
let tfree = 100e-9
set code = 0
while $code < 2
  * codes 0/0: the clock's first edge reaches CKL about 2.2 ns after the start at tt;
  * full codes (strobe 63, deskew 31): about 4.1 ns. The loops run free for tfree
  * after that, then two periods are measured.
  if $code = 0
    let wv = tfree + 2.2e-9
    let t2v = wv + 3.8e-9
    alterparam cpin = 0
  else
    let wv = tfree + 4.1e-9
    let t2v = wv + 3.9e-9
    alterparam cpin = 1
  end
  let w1v = wv + 2.5e-9
  set w0 = "$&wv"
  set w1 = "$&w1v"
  set t2 = "$&t2v"
  reset
  * the start values, from the operating point (clock at its peak: one rail)
  op
  let x = v(xcp.xstb.vr)
  set s_vz = $&x
  let x = (v(xcp.cksh) + v(xcp.ckshb)) / 2
  set s_fp = $&x
  set s_fn = $&x
  let x = v(xdsk.xdcc.kd)
  set s_dz = $&x
  let x = (v(xdsk.xdcc.lp) + v(xdsk.xdcc.ln)) / 2
  set s_dp = $&x
  set s_dn = $&x
  let dx = (v(xdsk.xout.xa) - v(xdsk.xout.xb)) / 2
  let x = v(xdsk.xout.vb) + dx
  set s_ga = $&x
  let x = v(xdsk.xout.vb) - dx
  set s_gb = $&x
  alterparam i_vz = $s_vz
  alterparam i_fp = $s_fp
  alterparam i_fn = $s_fn
  alterparam i_dz = $s_dz
  alterparam i_dp = $s_dp
  alterparam i_dn = $s_dn
  alterparam i_ga = $s_ga
  alterparam i_gb = $s_gb
  reset
  tran 5p $t2 0 20p
  * what is still moving over the two measured periods: each loop's integrator
  * and the gates' difference (the coupling capacitors' charge)
  meas tran z0 find v(xcp.xstb.xdcc.vz) at=$w0
  meas tran z1 find v(xcp.xstb.xdcc.vz) at=$w1
  meas tran y0 find v(xdsk.xdcc.vz) at=$w0
  meas tran y1 find v(xdsk.xdcc.vz) at=$w1
  let e = v(xdsk.ga) - v(xdsk.gb)
  meas tran g0 find e at=$w0
  meas tran g1 find e at=$w1
  let m1 = (z1 - z0) * 1e6
  let m2 = (y1 - y0) * 1e6
  let m3 = (g1 - g0) * 1e6
  let vcr = (v(xcp.xstb.vc) - v(xcp.xstb.vr)) * 1e3
  meas tran mvcr avg vcr from=$w0 to=$w1
  echo "clkduty: code set $code: over the measured periods the strobe loop's VZ drifts $&m1 uV (VC - VR $&mvcr mV), the deskew loop's VZ $&m2 uV, GA - GB $&m3 uV"
  let vd = v(ckl) - v(cklb)
  meas tran ra when vd=0 rise=1 from=$w0
  meas tran rb when vd=0 rise=2 from=$w0
  meas tran rc when vd=0 rise=3 from=$w0
  meas tran fa when vd=0 fall=1 from=$w0
  meas tran fb when vd=0 fall=2 from=$w0
  meas tran fc when vd=0 fall=3 from=$w0
  let per = (rc - ra) / 2
  * each high time runs from a rising crossing to the next falling one: if the
  * window opens on a falling crossing, the falls pair from the second one on
  if fa > ra
    let hi = ((fa - ra) + (fb - rb)) / 2
  else
    let hi = ((fb - ra) + (fc - rb)) / 2
  end
  * a window that did not hold two whole periods of 1.25 ns stops the deck
  if abs(per - 1.25e-9) > 5e-12
    if $code = 0
      echo "clkduty: codes 0/0: CKL period is not 1.25 ns over two cycles"
    else
      echo "clkduty: full codes: CKL period is not 1.25 ns over two cycles"
    end
    quit 1
  end
  let duty = (hi - 625e-12) * 1e12
  if $code = 0
    set duty_c0 = $&duty
  else
    set duty_full = $&duty
  end
  let code = $code + 1
  set code = $&code
end
let duty_c0 = $duty_c0
let duty_full = $duty_full
let duty_abs = abs(duty_c0)
if abs(duty_full) > duty_abs
  let duty_abs = abs(duty_full)
end
echo "duty_c0_ps = $&duty_c0"
echo "duty_full_ps = $&duty_full"
echo "duty_err_abs_ps = $&duty_abs"
.endc
.end
