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
* next at the input: the latch holds
* each decision in a set-reset stage until the next one. (The first lane's contract, valid from CK rise
* + 250 ps to CK fall + 40 ps, came from a deserialiser that captured at CK fall itself.)
* Prints (worst over supplies x clock levels x input CM 0.95, 1.05 and 1.15 V):
*   clk_q_ps           CK rise (crossing) to QP and QN both within 10 % of their rails (last entry), 10 mV input
*   min_input_mv       smallest tested |input| (20, 10, 5, 2 mV) such that it and every larger one resolves
*                      right and stays valid from CK rise + 575 ps to CK fall + 550 ps
*   min_decided_mv     smallest tested |input| (and all larger) whose decision is right at CK fall + 550 ps
*   hold_after_fall_ps CK fall to the first output leaving its band for the next, opposite decision
*                      (each event checked against the waveform 5 ps either side, L10)
*   and the same three per clock-level set (_nom 0.05/0.95, _narrow 0.10/0.85, _wide 0.0/1.05)
*   power_uw           latch supply power at {vdd}, 10 mV, CM 1.05 V, 0.05/0.95 V clock, over 4 periods
*   cin_track_ff       DP input capacitance in the track phase (CK low), .ac at 100 MHz, CM 1.05 V
* Test pattern (12 bits of 625 ps, repeated; CK rises on even bits): sampled -A, +a, -A, +A, -a, +A with
* an unsampled bit before each small one equal to the big one before it, and an opposite unsampled big
* bit and an opposite sampled big bit after each small one: every small input follows an opposite
* decision and an opposite track phase (memory), and is followed by an opposite input in the track
* phase and an opposite next decision (hold). A = 400 mV (preamp limiting). Measured in the second
* period (small bits 14 and 20).
.param cm=1.05 amp=10m abig=0.4 ckl=0.05 ckh=0.95 vdrop=0
VDD vdd 0 {vdd-vdrop}
VBI vbi 0 {vdd-vdrop}
IREF vbi nb 100u
* stands in for the bias cell: 100 uA into the NBIAS diode of the contract
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
VCK ck 0 PULSE({ckl} {ckh} 0.2725n 100p 100p 525p 1.25n)
VCKB ckb 0 PULSE({ckh} {ckl} 0.2725n 100p 100p 525p 1.25n)
* big (pbig) and small (psm) unit patterns, 50 ps bit edges centred between CK crossings
VPB pbig 0 PWL(0n -1 0.61n -1 0.66n -1 1.235n -1 1.285n 0 1.86n 0 1.91n -1 2.485n -1 2.535n -1 3.11n -1 3.16n 1
+ 3.735n 1 3.785n 1 4.36n 1 4.41n 1 4.985n 1 5.035n 0 5.61n 0 5.66n 1 6.235n 1 6.285n 1 6.86n 1
+ 6.91n -1 7.485n -1 7.535n -1 8.11n -1 8.16n -1 8.735n -1 8.785n 0 9.36n 0 9.41n -1 9.985n -1
+ 10.035n -1 10.61n -1 10.66n 1 11.235n 1 11.285n 1 11.86n 1 11.91n 1 12.485n 1 12.535n 0 13.11n 0
+ 13.16n 1 13.735n 1 13.785n 1 14.36n 1 14.41n -1 14.985n -1 15.035n -1 15.61n -1 15.66n -1)
VPS psm 0 PWL(0n 0 0.61n 0 0.66n 0 1.235n 0 1.285n 1 1.86n 1 1.91n 0 2.485n 0 2.535n 0 3.11n 0 3.16n 0 3.735n 0
+ 3.785n 0 4.36n 0 4.41n 0 4.985n 0 5.035n -1 5.61n -1 5.66n 0 6.235n 0 6.285n 0 6.86n 0 6.91n 0
+ 7.485n 0 7.535n 0 8.11n 0 8.16n 0 8.735n 0 8.785n 1 9.36n 1 9.41n 0 9.985n 0 10.035n 0 10.61n 0
+ 10.66n 0 11.235n 0 11.285n 0 11.86n 0 11.91n 0 12.485n 0 12.535n -1 13.11n -1 13.16n 0 13.735n 0
+ 13.785n 0 14.36n 0 14.41n 0 14.985n 0 15.035n 0 15.61n 0 15.66n 0)
BVD vd 0 V={abig*v(pbig) + amp*v(psm)}
BDP dp 0 V={cm + v(vd)/2}
BDN dn 0 V={cm - v(vd)/2}
VDPAC dpl dp DC 0 AC 1
XL dpl dn ck ckb qp qn nb vdd 0 latch
* QP/QN load: the deserialiser's capture latch input and its wire, about 5 fF each
CLP qp 0 5f
CLN qn 0 5f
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
let idr = 0
let ilv = 0
let ic = 0
let dr = 0
let cklv = 0
let ckhv = 0
let cmv = 0
let minin = 0
let mindec = 0
let chain_ok = 1
let chain_dec = 1
let ia = 0
let av = 0
let ampmv = 0
let ok_both = 1
let dec_both = 1
let cq_this = 0
let hold_this = 1
let tk = 0
let tf = 0
let tw1 = 0
let tw2 = 0
let tn = 0
let tend = 0
let ta = -1
let tb = -1
let ha = -1
let hb = -1
let tev = 0
let tbe = 0
let taf = 0
let cqx = 0
let hx = 0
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
      let minin = 0
      let mindec = 0
      let chain_ok = 1
      let chain_dec = 1
      let ia = 0
      while ia < 4
        let ampmv = amps[ia]
        let av = amps[ia]*1e-3
        alterparam amp = $&av
        reset
        tran 1p 15.3n
        let vddv = v(vdd)[0]
        let vh = 0.9*vddv
        let vl = 0.1*vddv
        let ok_both = 1
        let dec_both = 1
        let cq_this = 0
        let hold_this = 1
      * edge 14: qp must end high, qn low; the next decision (k+2) is opposite
      let tk = 0.3225e-9 + 14*625e-12
      let tf = tk + 625e-12
      let tw1 = tk + 575e-12
      let tw2 = tf + 550e-12
      let tn = tk + 1250e-12
      let tend = tk + 2400e-12
      let ta = -1
      let tb = -1
      let ha = -1
      let hb = -1
      meas tran dhi find v(qp) at=$&tw2
      meas tran dlo find v(qn) at=$&tw2
      meas tran whmin min v(qp) from=$&tw1 to=$&tw2
      meas tran wlmax max v(qn) from=$&tw1 to=$&tw2
      meas tran ta when v(qp)=$&vh cross=last from=$&tk to=$&tw2
      meas tran tb when v(qn)=$&vl cross=last from=$&tk to=$&tw2
      meas tran ha when v(qp)=$&vh fall=1 from=$&tf to=$&tend
      meas tran hb when v(qn)=$&vl rise=1 from=$&tf to=$&tend
      if dhi <= dlo
        let dec_both = 0
      end
      if (whmin < vh) | (wlmax > vl)
        let ok_both = 0
      end
      if (ta < 0) | (tb < 0) | (dhi < vh) | (dlo > vl)
        let cq_this = 1e-9
      else
        let cqx = ta - tk
        if tb - tk > cqx
          let cqx = tb - tk
        end
        if cqx > cq_this
          let cq_this = cqx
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
        meas tran qhb find v(qp) at=$&tbe
        meas tran qlb find v(qn) at=$&tbe
        meas tran qha find v(qp) at=$&taf
        meas tran qla find v(qn) at=$&taf
        if (qhb < vh) | (qlb > vl) | ((qha > vh) & (qla < vl))
          echo "latch bench: hold event at $&tev s does not match the waveform"
          quit 1
        end
      end
      if (dhi < vh) | (dlo > vl)
        let hx = 0
      end
      if hx < hold_this
        let hold_this = hx
      end
      if ampmv = 10
        echo "events edge 14: CK rise $&tk, qp in band $&ta, qn in band $&tb, CK fall $&tf, qp leaves $&ha, qn leaves $&hb"
      end

      * edge 20: qn must end high, qp low; the next decision (k+2) is opposite
      let tk = 0.3225e-9 + 20*625e-12
      let tf = tk + 625e-12
      let tw1 = tk + 575e-12
      let tw2 = tf + 550e-12
      let tn = tk + 1250e-12
      let tend = tk + 2400e-12
      let ta = -1
      let tb = -1
      let ha = -1
      let hb = -1
      meas tran dhi find v(qn) at=$&tw2
      meas tran dlo find v(qp) at=$&tw2
      meas tran whmin min v(qn) from=$&tw1 to=$&tw2
      meas tran wlmax max v(qp) from=$&tw1 to=$&tw2
      meas tran ta when v(qn)=$&vh cross=last from=$&tk to=$&tw2
      meas tran tb when v(qp)=$&vl cross=last from=$&tk to=$&tw2
      meas tran ha when v(qn)=$&vh fall=1 from=$&tf to=$&tend
      meas tran hb when v(qp)=$&vl rise=1 from=$&tf to=$&tend
      if dhi <= dlo
        let dec_both = 0
      end
      if (whmin < vh) | (wlmax > vl)
        let ok_both = 0
      end
      if (ta < 0) | (tb < 0) | (dhi < vh) | (dlo > vl)
        let cq_this = 1e-9
      else
        let cqx = ta - tk
        if tb - tk > cqx
          let cqx = tb - tk
        end
        if cqx > cq_this
          let cq_this = cqx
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
        meas tran qhb find v(qn) at=$&tbe
        meas tran qlb find v(qp) at=$&tbe
        meas tran qha find v(qn) at=$&taf
        meas tran qla find v(qp) at=$&taf
        if (qhb < vh) | (qlb > vl) | ((qha > vh) & (qla < vl))
          echo "latch bench: hold event at $&tev s does not match the waveform"
          quit 1
        end
      end
      if (dhi < vh) | (dlo > vl)
        let hx = 0
      end
      if hx < hold_this
        let hold_this = hx
      end
      if ampmv = 10
        echo "events edge 20: CK rise $&tk, qn in band $&ta, qp in band $&tb, CK fall $&tf, qn leaves $&ha, qp leaves $&hb"
      end

        if ok_both & chain_ok
          let minin = ampmv
        else
          let chain_ok = 0
        end
        if dec_both & chain_dec
          let mindec = ampmv
        else
          let chain_dec = 0
        end
        if ampmv = 10
          if cq_this > cq_worst
            let cq_worst = cq_this
          end
          if hold_this < hold_worst
            let hold_worst = hold_this
          end
          if cq_this > cqs[ilv]
            let cqs[ilv] = cq_this
          end
          if hold_this < holds[ilv]
            let holds[ilv] = hold_this
          end
          if (cmv = 1.05) & (ilv = 0) & (idr = 0)
            let t1 = 0.3225e-9 + 8*625e-12
            let t2 = t1 + 5e-9
            meas tran iavg avg i(vdd) from=$&t1 to=$&t2
            let pwr = -iavg*vddv*1e6
          end
        end
        echo "vdd $&vddv ck $&cklv/$&ckhv cm $&cmv amp_mv $&ampmv : valid_in_window $&ok_both decided $&dec_both clk_q_s $&cq_this hold_s $&hold_this"
        let ia = ia + 1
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
alterparam amp = 10m
reset
ac lin 1 100meg 100meg
let cin_ff = abs(imag(i(vdpac)))/(2*3.14159265*100e6)*1e15
let cq_ps = cq_worst*1e12
let hold_ps = hold_worst*1e12
* failure markers: clk_q_ps 1000 (no valid output by CK fall + 550 ps), min_input_mv 1000 (none resolved),
* hold_after_fall_ps 0 (output not valid at CK fall + 460 ps, or no next decision seen)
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
