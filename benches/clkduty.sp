karlrx clkduty: duty error of the latches' clock pair over the whole clock path, every loop free (design review L4, R2, D1, D2)
* Bench clkduty (plain ngspice deck). The whole sampling clock path of one lane, in
* transistors, from the clock pads to the latches' clock pair: term, the clock receiver's
* preamps, the strobe line with its duty loop, the spine with seven other lanes' loads
* (lane/clkpath.spice), and the lane under test's clock: its spine tap, deskew line, the
* two latches (the sampler, lane/sampler.spice) and the lane's c2c, with the wires of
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
* No source or switch touches a node of the IP: every loop runs free in every pass.
* What holds state over many clock periods, and how its running value is found in
* this run (each code set simulated on its own, codes static):
*   - the strobe line's duty loop (stb_dcc): its integrator node VZ (on XCI), its
*     output VC (started at VZ: no current in RZ, the integrator at rest) and its
*     sense filter nodes FP/FN (RF into the first pair's gates);
*   - the latch clock driver's coupling capacitors (dsk_out): its gates GA/GB (RGA/RGB
*     from VB, 400 fF, about 64 ns).
* These nodes get .ic values (parameters i_*) for the transient's start only; every
* other node, AN/AP and VM of the loop among them, takes its DC value from them.
* Pass 1 starts from the operating point: VZ at the loop's reference VR (the balance
* of a line without mismatch), FP/FN at the middle of the static SP/SN, the gates at
* VB +/- half the pre-driver's static difference. Each pass reads, over two whole
* clock periods of its window: the drift of VZ (VZ(end) - VZ(start): zero once the
* loop's integrator sits at its balance), the means of SP/SN (the settled FP/FN) and
* the gates' mean less VB (zero once the capacitors hold their running charge). The
* next pass starts FP/FN at those means, the gates' common and differential parts
* by steps of their own (below), VZ by a 3 mV trial step against its drift (pass 2),
* then by secant steps. The duty is measured on pass 4; its remaining VZ
* drift and gate offsets are printed (clkduty: lines) to show the start settled.
* Measured on V(CKL) - V(CKLB): each high time (rising crossing to the next falling
* crossing) over two clock periods (from 3.0 ns at codes 0/0, 7.0 ns at the full
* codes, once the line carries a steady wave), their mean less half the period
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
.include $ROOT/lane/sampler.spice

* code pins (cpin 0: codes 0/0; 1: the supply, the full codes) and the start values of the state nodes, set per pass
.param cpin=0
.param i_vz=0 i_fp=0 i_fn=0 i_ga=0 i_gb=0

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
.ic v(xdsk.xout.ga)={i_ga} v(xdsk.xout.gb)={i_gb}

.control
set num_threads=1
option klu
set code = 0
while $code < 2
  if $code = 0
    set w0 = 3.0n
    set w1 = 5.5n
    set t1 = 5.5n
    set t2 = 6.8n
    alterparam cpin = 0
  else
    set w0 = 7.0n
    set w1 = 9.5n
    set t1 = 9.5n
    set t2 = 10.8n
    alterparam cpin = 1
  end
  reset
  * pass 1's start from the operating point (clock at its peak: one rail)
  op
  let p_vz = v(xcp.xstb.vr)
  let p_fp = (v(xcp.cksh) + v(xcp.ckshb)) / 2
  let p_fn = p_fp
  let dx = (v(xdsk.xout.xa) - v(xdsk.xout.xb)) / 2
  let p_ga = v(xdsk.xout.vb) + dx
  let p_gb = v(xdsk.xout.vb) - dx
  set s_vz = $&p_vz
  set s_fp = $&p_fp
  set s_fn = $&p_fn
  set s_ga = $&p_ga
  set s_gb = $&p_gb
  set pass = 1
  while $pass < 5
    alterparam i_vz = $s_vz
    alterparam i_fp = $s_fp
    alterparam i_fn = $s_fn
    alterparam i_ga = $s_ga
    alterparam i_gb = $s_gb
    reset
    if $pass < 4
      tran 5p $t1 0 20p
    else
      tran 5p $t2 0 20p
    end
    * what the pass left unsettled, over two whole periods of its window
    meas tran z0 find v(xcp.xstb.xdcc.vz) at=$w0
    meas tran z1 find v(xcp.xstb.xdcc.vz) at=$w1
    meas tran msp avg v(xcp.cksh) from=$w0 to=$w1
    meas tran msn avg v(xcp.ckshb) from=$w0 to=$w1
    let fd = v(xcp.xstb.xdcc.fp) - v(xcp.xstb.xdcc.fn)
    meas tran mf avg fd from=$w0 to=$w1
    let sd = v(xcp.cksh) - v(xcp.ckshb)
    meas tran es avg sd from=$w0 to=$w1
    let ga = v(xdsk.xout.ga) - v(xdsk.xout.vb)
    let gb = v(xdsk.xout.gb) - v(xdsk.xout.vb)
    meas tran ea avg ga from=$w0 to=$w1
    meas tran eb avg gb from=$w0 to=$w1
    let dz = z1 - z0
    let dzu = dz * 1e6
    let eam = ea * 1e3
    let ebm = eb * 1e3
    let esm = es * 1e3
    let mfm = mf * 1e3
    echo "clkduty: code set $code pass $pass: VZ $s_vz V drifts $&dzu uV, SP - SN $&esm mV, FP - FN $&mfm mV, gates' mean less VB (GA / GB) $&eam / $&ebm mV"
    if $pass < 4
      * FP/FN: the means of what they filter
      set s_fp = $&msp
      set s_fn = $&msn
      * VZ: a 3 mV trial step against its drift, then secant steps on the drift (at
      * most 30 mV a step)
      if $pass = 1
        let nz = $s_vz + 3e-3
        if dz > 0
          let nz = $s_vz - 3e-3
        end
      else
        let kz = (dz - $q_dz) / ($s_vz - $q_vz)
        let nz = $s_vz - dz / kz
        if nz > $s_vz + 0.03
          let nz = $s_vz + 0.03
        end
        if nz < $s_vz - 0.03
          let nz = $s_vz - 0.03
        end
      end
      * gates: their common and differential parts step apart (the common part
      * moves VB, the pair's bias, with it: about 0.3 V/V of the start value reaches
      * the mean less VB; the differential part about 1 V/V), at first by those
      * slopes, then by secant steps; a secant slope outside 0.1-2 V/V is not trusted
      let cm = (ea + eb) / 2
      let dm = (ea - eb) / 2
      let sc = ($s_ga + $s_gb) / 2
      let sd = ($s_ga - $s_gb) / 2
      let kc = 0.3
      let kd = 1
      if $pass > 1
        let kc = (cm - $q_cm) / (sc - $q_sc)
        let kd = (dm - $q_dm) / (sd - $q_sd)
        if kc < 0.1
          let kc = 0.3
        end
        if kc > 2
          let kc = 0.3
        end
        if kd < 0.1
          let kd = 1
        end
        if kd > 2
          let kd = 1
        end
      end
      let nc = sc - cm / kc
      let nd = sd - dm / kd
      let na = nc + nd
      let nb = nc - nd
      set q_cm = $&cm
      set q_dm = $&dm
      set q_sc = $&sc
      set q_sd = $&sd
      set q_vz = $s_vz
      set q_dz = $&dz
      set s_vz = $&nz
      set s_ga = $&na
      set s_gb = $&nb
    end
    let pass = $pass + 1
    set pass = $&pass
  end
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
