karlrx latch: the sampler's latch at the deskew line's clock levels (design review L2, L3, L8, L10)
* Bench latch (plain ngspice deck). One latch (cells/latch.sch) alone, ideal differential input.
* Clock: CK/CKB from PULSE sources swinging between ckl and ckh, referenced to VSS as the deskew line's
* last stage drives them (interface 3): 0.05/0.95 V, and the extremes 0.10/0.85 V and 0.0/1.05 V,
* 100 ps 0-100 % (60 ps 20-80 %) edges, 800 MHz; CK rises (crossing) at 0.3225 ns + k x 1.25 ns.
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
*   and the same three per clock-level set (_nom 0.05/0.95, _narrow 0.10/0.85, _wide 0.0/1.05)
*   power_uw           latch supply power at {vdd}, CM 1.05 V, 0.05/0.95 V clock, over 4 clock periods
*   cin_track_ff       DP input capacitance in the track phase (CK low), .ac at 100 MHz, CM 1.05 V
* Test pattern: one transient per supply x clock levels x CM holds every small input, each polarity once
* (bits of 625 ps, CK rises on even bits, A = 400 mV, the preamp's limiting swing):
*   -A -A -A -A | +20m -A -A -A | +10m -A -A -A | +5m -A -A -A | +2m -A -A +A +A +A |
*   -20m +A +A +A | -10m +A +A +A | -5m +A +A +A | -2m +A +A +A | +A +A
* so every small input (bits 4, 8, 12, 16, 22, 26, 30, 34) follows an opposite decision and an opposite
* track phase (memory), and is followed by an opposite input in the track phase and an opposite next
* decision (hold), as in the twelve-bit pattern this bench ran once per amplitude before (four transients
* of 15.3 ns at a 1 ps step per setting; now one of 24 ns at a 5 ps largest step: 0.5-0.7 CPU-minute a corner
* instead of about 5.3).
.param cm=1.05 ckl=0.05 ckh=0.95 vdrop=0
VDD vdd 0 {vdd-vdrop}
VBI vbi 0 {vdd-vdrop}
IREF vbi nb 100u
* stands in for the bias cell: 100 uA into the NBIAS diode of the contract
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
VCK ck 0 PULSE({ckl} {ckh} 0.2725n 100p 100p 525p 1.25n)
VCKB ckb 0 PULSE({ckh} {ckl} 0.2725n 100p 100p 525p 1.25n)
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
BDP dp 0 V={cm + v(vd)/2}
BDN dn 0 V={cm - v(vd)/2}
VDPAC dpl dp DC 0 AC 1
XL dpl dn ck ckb qp qn nb vdd 0 latch
* QP/QN load: the deserialiser's capture latch input and its wire, about 5 fF each
CLP qp 0 5f
CLN qn 0 5f
* only what the checks read is kept
.save v(qp) v(qn) v(vdd) vdd#branch vdpac#branch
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
let cqs = vector(3)
let holds = vector(3)
let mins = vector(3)
let cqs[0] = 0
let cqs[1] = 0
let cqs[2] = 0
let holds[0] = 1
let holds[1] = 1
let holds[2] = 1
let mins[0] = 0
let mins[1] = 0
let mins[2] = 0
let pwr = -1
let cmlist = vector(3)
let cmlist[0] = 1.05
let cmlist[1] = 0.95
let cmlist[2] = 1.15
let ckls = vector(3)
let ckhs = vector(3)
let ckls[0] = 0.05
let ckhs[0] = 0.95
let ckls[1] = 0.10
let ckhs[1] = 0.85
let ckls[2] = 0.0
let ckhs[2] = 1.05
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
while idr < 2
  let dr = drops[idr]
  alterparam vdrop = $&dr
  let ilv = 0
  while ilv < 3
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
      * clk-q and hold are judged at 10 mV
      if cqv[1] > cq_worst
        let cq_worst = cqv[1]
      end
      if hdv[1] < hold_worst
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
      if minin > minin_worst
        let minin_worst = minin
      end
      if minin > mins[ilv]
        let mins[ilv] = minin
      end
      if mindec > mindec_worst
        let mindec_worst = mindec
      end
      let ic = ic + 1
    end
    let ilv = ilv + 1
  end
  let idr = idr + 1
end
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
echo "power_uw = $&pwr"
echo "cin_track_ff = $&cin_ff"
.endc
.end
