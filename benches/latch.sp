karlrx latch: the sampler's latch at the clock its driver gives it (design review L2, L3, L8, L10, E3)
* Bench latch (plain ngspice deck). One latch (cells/latch.sch) alone, ideal differential input.
* Clock (design review E3): CK/CKB from PULSE sources, referenced to VSS as the deskew line's last stage
* (the latch clock driver, cells/dsk_out.sch) drives them, with that driver's slowest edge: 170 ps 20-80 %
* (its slowest over the five corners, 169.7 ps at ff_hot; linear ramps of 283.3 ps 0-100 %), 800 MHz; CK
* rises (crossing) at 0.3225 ns + k x 1.25 ns. Four level sets: nominal 0.05/0.95 V; narrow 0.10/0.85 V,
* interface 3's lowest high level under its highest low level (the deskew rows hold the driver to
* them at the five corners; the driver's highest low level is 0.055 V, at ff_hot); wide 0.0/1.05 V
* (interface 3's highest); and low 0.10/0.76 V, the driver's lowest high level over the corners and
* the crossings (0.764 V at the crossing ss_cold_rclow, where the driver misses its interface's 0.85 V).
* The latch rows take the worst of the first three (the interface); the low set is printed apart
* (_low figures, their own rows), so that the latch is judged at the clock the driver gives it at
* every crossing as well (design review E3).
* Supply {vdd} and {vdd} - 90 mV (signoff sets {vdd} per corner).
* Output contract (re-derived from the deserialiser's capture, design review L3): the deserialiser takes
* QE/QO on the c2c copy of the lane clock, which lags CKL by 0.1-0.4 ns, and captures QE at that copy's
* falling edge, i.e. at CK fall + 0.1-0.4 ns, and its capture flop (a dffr) is given 150 ps of setup and
* of hold (60 ps of hold failed in the digital bench at tt). So a decision must be valid from CK fall +
* 0.1 ns - 150 ps = CK rise + 575 ps until CK fall + 0.4 ns + 150 ps = CK fall + 550 ps, whatever comes
* next at the input: the latch holds each decision in a set-reset stage until the next one.
* Prints (worst over supplies x clock levels x input CM 0.95, 1.05 and 1.15 V):
*   clk_q_ps           CK rise (crossing) to QP and QN both within 10 % of their rails (last entry), 10 mV input
*   min_input_mv       smallest tested |input| (20, 10, 5, 2 mV) such that it and every larger one resolves
*                      right and stays valid from CK rise + 575 ps to CK fall + 550 ps
*   min_decided_mv     smallest tested |input| (and all larger) whose decision is right at CK fall + 550 ps
*   hold_after_fall_ps CK fall to the first output leaving its band for the next, opposite decision, 10 mV
*                      (each event checked against the waveform 5 ps either side, L10)
*   and the same three per clock-level set (_nom 0.05/0.95, _narrow 0.10/0.85, _wide 0.0/1.05,
*   _low 0.10/0.76: the low set is in no worst above)
*   power_uw           latch supply power at {vdd}, CM 1.05 V, 0.05/0.95 V clock, over 4 clock periods
*   cin_track_ff       DP input capacitance in the track phase (CK low), .ac at 100 MHz, CM 1.05 V
* Aperture (the budget's line "latch aperture and resolution", architecture section 4; design review E3),
* at the narrow levels (and again at the low levels: aperture_ps_low), CM 1.05 V, {vdd} and {vdd} - 90 mV,
* from trials of one clock period each (after one
* opposite decision) with a data edge at position tau from the CK rise crossing:
*   aperture_ps        the latch's aperture and resolution: the largest over both supplies of tau_h - tau_s,
*                      where tau_s is the latest edge position at which the new bit is still captured (valid
*                      from CK rise + 575 ps to CK fall + 550 ps) after either previous decision, the earlier of
*                      the two, and tau_h the earliest position from which the old bit is captured after either,
*                      the later of the two: a data edge inside [tau_s, tau_h] may give neither bit in time, or
*                      the bit of the wrong side, depending on the decision before it (the latch's memory). The
*                      edge: -400 to +400 mV (the preamp's limiting swing) at 2 mV/ps, linear over 400 ps, the
*                      preamp input's eye slope (about 1.9 mV/ps at tt, model bench) without the preamp's gain
*                      of at least 3, so slower than the latch ever sees. Each bound by bisection to 0.44 ps
*                      between -400 and +500 ps; both ends of each search must give the expected decisions, else
*                      the figure is 1000 (a search that finds nothing fails the row)
*   aperture_ps_hi, aperture_ps_lo        the same at {vdd} and at {vdd} - 90 mV
*   aperture_ps_low, _low_hi, _low_lo     the same three at the low levels (0.10/0.76 V)
*   aperture_centre_ps_hi, _lo            (tau_s + tau_h) / 2, the latch's own sampling instant after the CK
*                                         crossing; aperture_centre_ps_per_mv its move between the levels / 90 mV
*   isf_10_ps, isf_90_ps, isf_width_ps    the small-signal sampling window at {vdd} - 90 mV, narrow levels: a step from
*                      -a to +b at tau flips the decision where the fraction of the decision's weight on the
*                      input before tau is b / (a + b) (in the linear limit), so steps of -45 -> +5 mV and -5 ->
*                      +45 mV mark where 10 % and 90 % of the weight has passed (10 ps steps, the regenerative
*                      pair's sign read just before CK falls); isf_width_ps = isf_90_ps - isf_10_ps. Printed, no
*                      row: it is the window's shape (a linear filter on the data, whose crossing it delays by
*                      the window's centre), not a timing loss each side
* Test pattern: one transient per supply x clock levels x CM holds every small input, each polarity once
* (bits of 625 ps, CK rises on even bits, A = 400 mV, the preamp's limiting swing):
*   -A -A -A -A | +20m -A -A -A | +10m -A -A -A | +5m -A -A -A | +2m -A -A +A +A +A |
*   -20m +A +A +A | -10m +A +A +A | -5m +A +A +A | -2m +A +A +A | +A +A
* so every small input (bits 4, 8, 12, 16, 22, 26, 30, 34) follows an opposite decision and an opposite
* track phase (memory), and is followed by an opposite input in the track phase and an opposite next
* decision (hold), as in the twelve-bit pattern this bench ran once per amplitude before (four transients
* of 15.3 ns at a 1 ps step per setting; now one of 24 ns at a 5 ps largest step).
* Cost: 61-77 CPU-s a corner (signoff sim runs of commit 51a8325), about half of it the aperture's 130 trials
* of 2.06-2.75 ns at a 5 ps largest step (in a design-time prototype of the 10 % / 90 % searches at tt, a
* 1-2 ps largest step moved those points by at most 0.35 ps; the capture searches were not compared).
.param cm=1.05 ckl=0.05 ckh=0.95 vdrop=0
* the driver's slowest edge: 170 ps 20-80 % is a linear ramp of 170 / 0.6 = 283.3 ps
.param tr=283.333p
* aperture trials (apt = 1): previous bit p0 to 0.66 ns, then p1, an edge of 2 x he centred at tk + tau, then p2
.param apt=0 tk=1.5725n tau=0 p0=-0.4 p1=-0.4 p2=0.4 he=200p
VDD vdd 0 {vdd-vdrop}
VBI vbi 0 {vdd-vdrop}
IREF vbi nb 100u
* stands in for the bias cell: 100 uA into the NBIAS diode of the contract
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
VCK ck 0 PULSE({ckl} {ckh} {0.3225n - tr/2} {tr} {tr} {625p - tr} 1.25n)
VCKB ckb 0 PULSE({ckh} {ckl} {0.3225n - tr/2} {tr} {tr} {625p - tr} 1.25n)
* the differential input in volts, 50 ps bit edges centred between CK crossings (the list above)
VPD vd 0 PWL(0n -400m 0.61n -400m 0.66n -400m 1.235n -400m 1.285n -400m 1.86n -400m 1.91n -400m 2.485n -400m
+ 2.535n 20m 3.11n 20m 3.16n -400m 3.735n -400m 3.785n -400m 4.36n -400m 4.41n -400m 4.985n -400m 5.035n 10m
+ 5.61n 10m 5.66n -400m 6.235n -400m 6.285n -400m 6.86n -400m 6.91n -400m 7.485n -400m 7.535n 5m 8.11n 5m
+ 8.16n -400m 8.735n -400m 8.785n -400m 9.36n -400m 9.41n -400m 9.985n -400m 10.035n 2m 10.61n 2m 10.66n -400m
+ 11.235n -400m 11.285n -400m 11.86n -400m 11.91n 400m 12.485n 400m 12.535n 400m 13.11n 400m 13.16n 400m
+ 13.735n 400m 13.785n -20m 14.36n -20m 14.41n 400m 14.985n 400m 15.035n 400m 15.61n 400m 15.66n 400m
+ 16.235n 400m 16.285n -10m 16.86n -10m 16.91n 400m 17.485n 400m 17.535n 400m 18.11n 400m 18.16n 400m
+ 18.735n 400m 18.785n -5m 19.36n -5m 19.41n 400m 19.985n 400m 20.035n 400m 20.61n 400m 20.66n 400m 21.235n 400m
+ 21.285n -2m 21.86n -2m 21.91n 400m 22.485n 400m 22.535n 400m 23.11n 400m 23.16n 400m 23.735n 400m 23.785n 400m
+ 24.36n 400m 24.41n 400m 24.985n 400m)
* the aperture trials' input (2 x he is 400 ps for the 2 mV/ps edge, 10 ps for the window's steps)
VAP va 0 PWL(0 {p0} 0.61n {p0} 0.66n {p1} {tk + tau - he} {p1} {tk + tau + he} {p2} 10n {p2})
BDP dp 0 V={cm + ((1 - apt)*v(vd) + apt*v(va))/2}
BDN dn 0 V={cm - ((1 - apt)*v(vd) + apt*v(va))/2}
VDPAC dpl dp DC 0 AC 1
XL dpl dn ck ckb qp qn nb vdd 0 latch
* QP/QN load: the deserialiser's capture latch input and its wire, about 5 fF each
CLP qp 0 5f
CLN qn 0 5f
* only what the checks read is kept
.save v(qp) v(qn) v(vdd) vdd#branch vdpac#branch v(xl.lop) v(xl.lon)
.option method=gear reltol=1e-4
.control
set num_threads=1
* every vector is created here, before the first analysis, so that the loops see them in every plot
let vddv = 0
let vh = 0
let vl = 0
let cq_worst = 0
let hold_worst = 1
let minin_worst = 0
let mindec_worst = 0
let cqs = vector(4)
let holds = vector(4)
let mins = vector(4)
let cqs[0] = 0
let cqs[1] = 0
let cqs[2] = 0
let cqs[3] = 0
let holds[0] = 1
let holds[1] = 1
let holds[2] = 1
let holds[3] = 1
let mins[0] = 0
let mins[1] = 0
let mins[2] = 0
let mins[3] = 0
let pwr = -1
let cmlist = vector(3)
let cmlist[0] = 1.05
let cmlist[1] = 0.95
let cmlist[2] = 1.15
let ckls = vector(4)
let ckhs = vector(4)
let ckls[0] = 0.05
let ckhs[0] = 0.95
let ckls[1] = 0.10
let ckhs[1] = 0.85
let ckls[2] = 0.0
let ckhs[2] = 1.05
let ckls[3] = 0.10
let ckhs[3] = 0.76
let drops = vector(2)
let drops[0] = 0
let drops[1] = 0.09
let amps = vector(4)
let amps[0] = 20
let amps[1] = 10
let amps[2] = 5
let amps[3] = 2
* the small-input events: bit index, polarity (1: QP must end high), amplitude index
let evk = vector(8)
let evs = vector(8)
let eva = vector(8)
let evk[0] = 4
let evk[1] = 8
let evk[2] = 12
let evk[3] = 16
let evk[4] = 22
let evk[5] = 26
let evk[6] = 30
let evk[7] = 34
let evs[0] = 1
let evs[1] = 1
let evs[2] = 1
let evs[3] = 1
let evs[4] = 0
let evs[5] = 0
let evs[6] = 0
let evs[7] = 0
let eva[0] = 0
let eva[1] = 1
let eva[2] = 2
let eva[3] = 3
let eva[4] = 0
let eva[5] = 1
let eva[6] = 2
let eva[7] = 3
* per amplitude, within one transient: valid in the window, decided, clk-q, hold (both polarities)
let okv = vector(4)
let decv = vector(4)
let cqv = vector(4)
let hdv = vector(4)
let idr = 0
let ilv = 0
let ic = 0
let ie = 0
let dr = 0
let cklv = 0
let ckhv = 0
let cmv = 0
let minin = 0
let mindec = 0
let chain_ok = 1
let chain_dec = 1
let ia = 0
let sg = 0
let ampmv = 0
let okx = 0
let decx = 0
let cqx = 0
let hx = 0
let tk = 0
let tf = 0
let tw1 = 0
let tw2 = 0
let tend = 0
let ta = -1
let tb = -1
let ha = -1
let hb = -1
let tev = 0
let tbe = 0
let taf = 0
let t1 = 0
let t2 = 0
let iavg = 0
let cin_ff = -1
let cq_ps = 0
let hold_ps = 0
let x = 0
* the aperture trials (jobs): supply drop, kind (0: the new bit captured, 1: the old bit captured, 2: the
* regenerative pair's sign positive just before CK falls), previous bit p0, p1 before the edge, p2 after it,
* half edge he; each job's result tau (s) and whether both ends of its search gave the expected decisions.
* Jobs 0-3 at {vdd}, 4-7 at {vdd} - 90 mV: the new bit after an old and after a new previous decision, the
* old bit after a new and after an old one (the latch's memory moves each bound); 8, 9 the window's 10 %
* and 90 % points
let jdr = vector(10)
let jkd = vector(10)
let jp0 = vector(10)
let jp1 = vector(10)
let jp2 = vector(10)
let jhe = vector(10)
let jres = vector(10)
let jok = vector(10)
let jdr[0] = 0
let jkd[0] = 0
let jp0[0] = -0.4
let jp1[0] = -0.4
let jp2[0] = 0.4
let jhe[0] = 200e-12
let jdr[1] = 0
let jkd[1] = 0
let jp0[1] = 0.4
let jp1[1] = -0.4
let jp2[1] = 0.4
let jhe[1] = 200e-12
let jdr[2] = 0
let jkd[2] = 1
let jp0[2] = 0.4
let jp1[2] = -0.4
let jp2[2] = 0.4
let jhe[2] = 200e-12
let jdr[3] = 0
let jkd[3] = 1
let jp0[3] = -0.4
let jp1[3] = -0.4
let jp2[3] = 0.4
let jhe[3] = 200e-12
let jdr[4] = 0.09
let jkd[4] = 0
let jp0[4] = -0.4
let jp1[4] = -0.4
let jp2[4] = 0.4
let jhe[4] = 200e-12
let jdr[5] = 0.09
let jkd[5] = 0
let jp0[5] = 0.4
let jp1[5] = -0.4
let jp2[5] = 0.4
let jhe[5] = 200e-12
let jdr[6] = 0.09
let jkd[6] = 1
let jp0[6] = 0.4
let jp1[6] = -0.4
let jp2[6] = 0.4
let jhe[6] = 200e-12
let jdr[7] = 0.09
let jkd[7] = 1
let jp0[7] = -0.4
let jp1[7] = -0.4
let jp2[7] = 0.4
let jhe[7] = 200e-12
let jdr[8] = 0.09
let jkd[8] = 2
let jp0[8] = -0.045
let jp1[8] = -0.045
let jp2[8] = 0.005
let jhe[8] = 5e-12
let jdr[9] = 0.09
let jkd[9] = 2
let jp0[9] = -0.005
let jp1[9] = -0.005
let jp2[9] = 0.045
let jhe[9] = 5e-12
let ij = 0
let kd = 0
let it = 0
let lo = 0
let hi = 0
let tau = 0
let g = 0
let pr = 0
let okj = 1
let dv = 0
let dd = 0
let qpmin = 0
let qpmax = 0
let qnmin = 0
let qnmax = 0
let vj = 0
let tcore = 1.5725e-9 + 480e-12
let tca = 1.5725e-9 + 575e-12
let tcb = 1.5725e-9 + 1175e-12
let ap_hi = 1000
let ap_lo = 1000
let ap = 1000
let cen_hi = 1000
let cen_lo = 1000
let cen_hi0 = 1000
let cen_lo0 = 1000
let cen_pmv = 1000
let iap = 0
let nj = 10
let apck = vector(2)
let apck[0] = 0.85
let apck[1] = 0.76
let apv = vector(2)
let aphiv = vector(2)
let aplov = vector(2)
let isf10 = 1000
let isf90 = 1000
let isfw = 1000
while idr < 2
  let dr = drops[idr]
  alterparam vdrop = $&dr
  let ilv = 0
  while ilv < 4
    let cklv = ckls[ilv]
    let ckhv = ckhs[ilv]
    alterparam ckl = $&cklv
    alterparam ckh = $&ckhv
    let ic = 0
    while ic < 3
      let cmv = cmlist[ic]
      alterparam cm = $&cmv
      reset
      tran 5p 24n
      let vddv = v(vdd)[0]
      let vh = 0.9*vddv
      let vl = 0.1*vddv
      let okv[0] = 1
      let okv[1] = 1
      let okv[2] = 1
      let okv[3] = 1
      let decv[0] = 1
      let decv[1] = 1
      let decv[2] = 1
      let decv[3] = 1
      let cqv[0] = 0
      let cqv[1] = 0
      let cqv[2] = 0
      let cqv[3] = 0
      let hdv[0] = 1
      let hdv[1] = 1
      let hdv[2] = 1
      let hdv[3] = 1
      let ie = 0
      while ie < 8
        let sg = evs[ie]
        let ia = eva[ie]
        * qh: the output that must end high for this event, ql: the one that must end low
        let qh = sg*v(qp) + (1-sg)*v(qn)
        let ql = sg*v(qn) + (1-sg)*v(qp)
        let tk = 0.3225e-9 + evk[ie]*625e-12
        let tf = tk + 625e-12
        let tw1 = tk + 575e-12
        let tw2 = tf + 550e-12
        let tend = tk + 2400e-12
        let ta = -1
        let tb = -1
        let ha = -1
        let hb = -1
        let okx = 1
        let decx = 1
        meas tran dhi find qh at=$&tw2
        meas tran dlo find ql at=$&tw2
        meas tran whmin min qh from=$&tw1 to=$&tw2
        meas tran wlmax max ql from=$&tw1 to=$&tw2
        meas tran ta when qh=$&vh cross=last from=$&tk to=$&tw2
        meas tran tb when ql=$&vl cross=last from=$&tk to=$&tw2
        meas tran ha when qh=$&vh fall=1 from=$&tf to=$&tend
        meas tran hb when ql=$&vl rise=1 from=$&tf to=$&tend
        if dhi <= dlo
          let decx = 0
        end
        if (whmin < vh) | (wlmax > vl)
          let okx = 0
        end
        if (ta < 0) | (tb < 0) | (dhi < vh) | (dlo > vl)
          let cqx = 1e-9
        else
          let cqx = ta - tk
          if tb - tk > cqx
            let cqx = tb - tk
          end
        end
        * hold: CK fall to the first output leaving its band (the next, opposite decision);
        * checked against the waveform 5 ps either side of the event (design review L10)
        let hx = 0
        if (ha > 0) & (hb > 0)
          let hx = ha - tf
          let tev = ha
          if hb < ha
            let hx = hb - tf
            let tev = hb
          end
          let tbe = tev - 5e-12
          let taf = tev + 5e-12
          meas tran qhb find qh at=$&tbe
          meas tran qlb find ql at=$&tbe
          meas tran qha find qh at=$&taf
          meas tran qla find ql at=$&taf
          if (qhb < vh) | (qlb > vl) | ((qha > vh) & (qla < vl))
            echo "latch bench: hold event at $&tev s does not match the waveform"
            quit 1
          end
        end
        if (dhi < vh) | (dlo > vl)
          let hx = 0
        end
        if okx = 0
          let okv[ia] = 0
        end
        if decx = 0
          let decv[ia] = 0
        end
        if cqx > cqv[ia]
          let cqv[ia] = cqx
        end
        if hx < hdv[ia]
          let hdv[ia] = hx
        end
        if ia = 1
          let x = evk[ie]
          echo "events bit $&x: CK rise $&tk, high side in band $&ta, low side in band $&tb, CK fall $&tf, high side leaves $&ha, low side leaves $&hb"
        end
        let ie = ie + 1
      end
      * the ladder 20, 10, 5, 2 mV: the smallest amplitude that, with every larger one, passes
      let minin = 0
      let mindec = 0
      let chain_ok = 1
      let chain_dec = 1
      let ia = 0
      while ia < 4
        let ampmv = amps[ia]
        if okv[ia] & chain_ok
          let minin = ampmv
        else
          let chain_ok = 0
        end
        if decv[ia] & chain_dec
          let mindec = ampmv
        else
          let chain_dec = 0
        end
        let okx = okv[ia]
        let decx = decv[ia]
        let cqx = cqv[ia]
        let hx = hdv[ia]
        echo "vdd $&vddv ck $&cklv/$&ckhv cm $&cmv amp_mv $&ampmv : valid_in_window $&okx decided $&decx clk_q_s $&cqx hold_s $&hx"
        let ia = ia + 1
      end
      * clk-q and hold are judged at 10 mV; the rows' worst over the interface's sets (not the low set)
      if (cqv[1] > cq_worst) & (ilv < 3)
        let cq_worst = cqv[1]
      end
      if (hdv[1] < hold_worst) & (ilv < 3)
        let hold_worst = hdv[1]
      end
      if cqv[1] > cqs[ilv]
        let cqs[ilv] = cqv[1]
      end
      if hdv[1] < holds[ilv]
        let holds[ilv] = hdv[1]
      end
      if (cmv = 1.05) & (ilv = 0) & (idr = 0)
        let t1 = 0.3225e-9 + 4*625e-12
        let t2 = t1 + 5e-9
        meas tran iavg avg i(vdd) from=$&t1 to=$&t2
        let pwr = -iavg*vddv*1e6
      end
      if minin = 0
        let minin = 1000
      end
      if mindec = 0
        let mindec = 1000
      end
      if (minin > minin_worst) & (ilv < 3)
        let minin_worst = minin
      end
      if minin > mins[ilv]
        let mins[ilv] = minin
      end
      if (mindec > mindec_worst) & (ilv < 3)
        let mindec_worst = mindec
      end
      let ic = ic + 1
    end
    let ilv = ilv + 1
  end
  let idr = idr + 1
end
* ---- the aperture (row latch_aperture): one job after another, each a bisection on tau ----
* tau = lo must give g = 1 and tau = hi g = 0 (checked first: a search that finds nothing fails), then
* eleven halvings of 900 ps (0.44 ps). g is the kind's decision: 0 the new bit captured, 1 the old bit
* not captured, 2 the regenerative pair's sign positive
* Two passes: the narrow levels (0.10/0.85 V: row latch_aperture, jobs 0-9) and the low levels
* (0.10/0.76 V: row latch_aperture_low, jobs 0-7)
alterparam apt = 1
alterparam ckl = 0.10
alterparam cm = 1.05
let iap = 0
while iap < 2
let vj = apck[iap]
alterparam ckh = $&vj
let nj = 10
if iap = 1
  let nj = 8
end
let ap_hi = 1000
let ap_lo = 1000
let ij = 0
while ij < nj
  let kd = jkd[ij]
  let vj = jdr[ij]
  alterparam vdrop = $&vj
  let vj = jp0[ij]
  alterparam p0 = $&vj
  let vj = jp1[ij]
  alterparam p1 = $&vj
  let vj = jp2[ij]
  alterparam p2 = $&vj
  let vj = jhe[ij]
  alterparam he = $&vj
  let lo = -400e-12
  let hi = 500e-12
  let okj = 1
  let it = -2
  while it < 11
    let tau = (lo + hi)/2
    if it = -2
      let tau = lo
    end
    if it = -1
      let tau = hi
    end
    alterparam tau = $&tau
    reset
    let g = 0
    if kd = 2
      tran 5p 2.06n
      let dv = v(xl.lop) - v(xl.lon)
      meas tran dd find dv at=$&tcore
      if dd > 0
        let g = 1
      end
    else
      tran 5p 2.75n
      let vddv = v(vdd)[0]
      let vh = 0.9*vddv
      let vl = 0.1*vddv
      meas tran qpmin min v(qp) from=$&tca to=$&tcb
      meas tran qpmax max v(qp) from=$&tca to=$&tcb
      meas tran qnmin min v(qn) from=$&tca to=$&tcb
      meas tran qnmax max v(qn) from=$&tca to=$&tcb
      if kd = 0
        if (qpmin >= vh) & (qnmax <= vl)
          let g = 1
        end
      else
        let g = 1
        if (qnmin >= vh) & (qpmax <= vl)
          let g = 0
        end
      end
    end
    if it = -2
      if g = 0
        let okj = 0
        let it = 99
      end
    end
    if it = -1
      if g = 1
        let okj = 0
        let it = 99
      end
    end
    if it >= 0
      if it < 99
        if g = 1
          let lo = tau
        else
          let hi = tau
        end
      end
    end
    let it = it + 1
  end
  let jok[ij] = okj
  let jres[ij] = (lo + hi)/2
  if kd = 0
    let jres[ij] = lo
  end
  if kd = 1
    let jres[ij] = hi
  end
  let x = jres[ij]*1e12
  let vj = jdr[ij]
  echo "aperture pass $&iap, job $&ij: drop $&vj V, kind $&kd, both ends as expected $&okj, tau $&x ps"
  let ij = ij + 1
end
* each level: tau_s the earliest of the two new-bit bounds, tau_h the latest of the two old-bit bounds
if jok[0] & jok[1] & jok[2] & jok[3]
  let x = jres[0]
  if jres[1] < x
    let x = jres[1]
  end
  let dv = jres[2]
  if jres[3] > dv
    let dv = jres[3]
  end
  let ap_hi = (dv - x)*1e12
  let cen_hi = (dv + x)*0.5e12
end
if jok[4] & jok[5] & jok[6] & jok[7]
  let x = jres[4]
  if jres[5] < x
    let x = jres[5]
  end
  let dv = jres[6]
  if jres[7] > dv
    let dv = jres[7]
  end
  let ap_lo = (dv - x)*1e12
  let cen_lo = (dv + x)*0.5e12
end
let apv[iap] = ap_hi
if ap_lo > ap_hi
  let apv[iap] = ap_lo
end
let aphiv[iap] = ap_hi
let aplov[iap] = ap_lo
if iap = 0
  if jok[0] & jok[1] & jok[2] & jok[3] & jok[4] & jok[5] & jok[6] & jok[7]
    let cen_pmv = (cen_lo - cen_hi)/90
  end
  if jok[8] & jok[9]
    let isf10 = jres[8]*1e12
    let isf90 = jres[9]*1e12
    let isfw = isf90 - isf10
  end
  let cen_hi0 = cen_hi
  let cen_lo0 = cen_lo
end
let iap = iap + 1
end
let ap = apv[0]
let cen_hi = cen_hi0
let cen_lo = cen_lo0
alterparam apt = 0
alterparam vdrop = 0
alterparam ckl = 0.05
alterparam ckh = 0.95
alterparam cm = 1.05
reset
ac lin 1 100meg 100meg
let cin_ff = abs(imag(i(vdpac)))/(2*3.14159265*100e6)*1e15
let cq_ps = cq_worst*1e12
let hold_ps = hold_worst*1e12
* failure markers: clk_q_ps 1000 (no valid output by CK fall + 550 ps), min_input_mv 1000 (none resolved),
* hold_after_fall_ps 0 (output not valid at CK fall + 550 ps, or no next decision seen)
echo "clk_q_ps = $&cq_ps"
echo "min_input_mv = $&minin_worst"
echo "min_decided_mv = $&mindec_worst"
echo "hold_after_fall_ps = $&hold_ps"
let x = cqs[0]*1e12
echo "clk_q_ps_nom = $&x"
let x = cqs[1]*1e12
echo "clk_q_ps_narrow = $&x"
let x = cqs[2]*1e12
echo "clk_q_ps_wide = $&x"
let x = mins[0]
echo "min_input_mv_nom = $&x"
let x = mins[1]
echo "min_input_mv_narrow = $&x"
let x = mins[2]
echo "min_input_mv_wide = $&x"
let x = holds[0]*1e12
echo "hold_after_fall_ps_nom = $&x"
let x = holds[1]*1e12
echo "hold_after_fall_ps_narrow = $&x"
let x = holds[2]*1e12
echo "hold_after_fall_ps_wide = $&x"
let x = cqs[3]*1e12
echo "clk_q_ps_low = $&x"
let x = mins[3]
echo "min_input_mv_low = $&x"
let x = holds[3]*1e12
echo "hold_after_fall_ps_low = $&x"
echo "power_uw = $&pwr"
* aperture failure marker: 1000 (an end of a search gave the wrong decision)
echo "aperture_ps = $&ap"
let x = aphiv[0]
echo "aperture_ps_hi = $&x"
let x = aplov[0]
echo "aperture_ps_lo = $&x"
let x = apv[1]
echo "aperture_ps_low = $&x"
let x = aphiv[1]
echo "aperture_ps_low_hi = $&x"
let x = aplov[1]
echo "aperture_ps_low_lo = $&x"
echo "aperture_centre_ps_hi = $&cen_hi"
echo "aperture_centre_ps_lo = $&cen_lo"
echo "aperture_centre_ps_per_mv = $&cen_pmv"
echo "isf_10_ps = $&isf10"
echo "isf_90_ps = $&isf90"
echo "isf_width_ps = $&isfw"
echo "cin_track_ff = $&cin_ff"
.endc
.end
