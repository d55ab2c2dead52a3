* latch bench: one latch alone, ideal differential input, 800 MHz full-swing clock
* Prints (worst over input CM 0.95, 1.05 and 1.15 V):
*   clk_q_ps           CK rise (50 %) to QP and QN both within 10 % of their rails, 10 mV input, worst sign
*   min_input_mv       smallest tested |input| (20, 10, 5, 2, 1 mV) such that it and every larger one
*                      resolves right and stays valid from CK rise + 250 ps to CK fall + 40 ps
*   min_decided_mv     smallest tested |input| (and all larger) whose decision at CK fall is right, any time
*   hold_after_fall_ps CK fall (50 %) to the first output leaving its 10 % band, opposite 400 mV at the input
*   power_uw           latch supply power at 10 mV, CM 1.05 V, over 4 clock periods (bias diode excluded)
*   cin_track_ff       DP input capacitance in the track phase (CK low), .ac at 100 MHz, CM 1.05 V
* Test pattern (8 bits of 625 ps, repeated): sampled bits -A, +a, +A, -a with an unsampled bit equal to
* the preceding sampled big bit between them, and the bit after each small one opposite at 400 mV:
* every small input follows an opposite decision and an opposite track phase, and is followed by an
* opposite input at CK fall (worst case for memory and for hold). A = 400 mV (preamp limiting).
* Supply from {vdd} (signoff sets it per corner).
.param cm=1.05 amp=10m abig=0.4
VDD vdd 0 {vdd}
VBI vbi 0 {vdd}
IREF vbi nb 100u
* stands in for the bias cell: 100 uA into the NBIAS diode of the contract
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
* clock: 50 % of the k-th rising edge at 0.3225 ns + k x 1.25 ns, 45 ps edges
VCK ck 0 PULSE(0 {vdd} 0.3n 45p 45p 580p 1.25n)
VCKB ckb 0 PULSE({vdd} 0 0.3n 45p 45p 580p 1.25n)
* unit patterns: big bits (pbig) and small bits (psm); bit edges 50 ps, centred between CK rises and falls
* bits j = 0..7 of 625 ps centred on 0.3225 ns + j x 625 ps (CK rises at even j), written out for two periods:
*   big  -1 -1  0 -1 +1 +1  0 +1      small  0  0 +1  0  0  0 -1  0
VPB pbig 0 PWL(0n -1 0.61n -1 0.66n -1 1.235n -1 1.285n 0 1.86n 0 1.91n -1 2.485n -1 2.535n 1 3.11n 1 3.16n 1 3.735n 1
+ 3.785n 0 4.36n 0 4.41n 1 4.985n 1 5.035n -1 5.61n -1 5.66n -1 6.235n -1 6.285n 0 6.86n 0 6.91n -1 7.485n -1
+ 7.535n 1 8.11n 1 8.16n 1 8.735n 1 8.785n 0 9.36n 0 9.41n 1 9.985n 1 10.04n -1 10.61n -1 10.66n -1)
VPS psm 0 PWL(0n 0 0.61n 0 0.66n 0 1.235n 0 1.285n 1 1.86n 1 1.91n 0 2.485n 0 2.535n 0 3.11n 0 3.16n 0 3.735n 0
+ 3.785n -1 4.36n -1 4.41n 0 4.985n 0 5.035n 0 5.61n 0 5.66n 0 6.235n 0 6.285n 1 6.86n 1 6.91n 0 7.485n 0
+ 7.535n 0 8.11n 0 8.16n 0 8.735n 0 8.785n -1 9.36n -1 9.41n 0 9.985n 0 10.04n 0 10.61n 0 10.66n 0)
BVD vd 0 V={abig*v(pbig) + amp*v(psm)}
BDP dp 0 V={cm + v(vd)/2}
BDN dn 0 V={cm - v(vd)/2}
VDPAC dpl dp DC 0 AC 1
XL dpl dn ck ckb qp qn nb vdd 0 latch
* QP/QN load: a deser latch input and its wire, about 5 fF each
CLP qp 0 5f
CLN qn 0 5f
.option method=gear reltol=1e-4
.control
set num_threads=1
* every vector is created here, before the first analysis, so that the loops see them in every plot
let vddv = 0
let vh = 0
let vl = 0
let t5 = 0.3225e-9 + 5*1.25e-9
let t7 = 0.3225e-9 + 7*1.25e-9
let cq_worst = 0
let hold_worst = 1
let minin_worst = 0
let mindec_worst = 0
let pwr = -1
let cmlist = vector(3)
let cmlist[0] = 1.05
let cmlist[1] = 0.95
let cmlist[2] = 1.15
let amps = vector(5)
let amps[0] = 20
let amps[1] = 10
let amps[2] = 5
let amps[3] = 2
let amps[4] = 1
let ic = 0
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
let tend = 0
let ta = -1
let tb = -1
let ha = -1
let hb = -1
let cqx = 0
let hx = 0
let t1 = 0
let t2 = 0
let iavg = 0
let cin_ff = -1
let cq_ps = 0
let hold_ps = 0
op
let vddv = v(vdd)
let vh = 0.9*vddv
let vl = 0.1*vddv
while ic < 3
  let cmv = cmlist[ic]
  alterparam cm = $&cmv
  let minin = 0
  let mindec = 0
  let chain_ok = 1
  let chain_dec = 1
  let ia = 0
  while ia < 5
    let ampmv = amps[ia]
    let av = amps[ia]*1e-3
    alterparam amp = $&av
    reset
    tran 1p 10.3n
    let ok_both = 1
    let dec_both = 1
    let cq_this = 0
    let hold_this = 1
      * edge at tk: qp must end high, qn low
      let tk = t5
      let tf = tk + 625e-12
      let tw1 = tk + 250e-12
      let tw2 = tf + 40e-12
      let tend = tf + 300e-12
      let ta = -1
      let tb = -1
      let ha = -1
      let hb = -1
      meas tran dhi find v(qp) at=$&tf
      meas tran dlo find v(qn) at=$&tf
      meas tran whmin min v(qp) from=$&tw1 to=$&tw2
      meas tran wlmax max v(qn) from=$&tw1 to=$&tw2
      meas tran ta when v(qp)=$&vh cross=last from=$&tk to=$&tf
      meas tran tb when v(qn)=$&vl cross=last from=$&tk to=$&tf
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
      let hx = 300e-12
      if ha > 0
        let hx = ha - tf
      end
      if (hb > 0) & (hb - tf < hx)
        let hx = hb - tf
      end
      if (dhi < vh) | (dlo > vl)
        let hx = 0
      end
      if hx < hold_this
        let hold_this = hx
      end
      * edge at tk: qn must end high, qp low
      let tk = t7
      let tf = tk + 625e-12
      let tw1 = tk + 250e-12
      let tw2 = tf + 40e-12
      let tend = tf + 300e-12
      let ta = -1
      let tb = -1
      let ha = -1
      let hb = -1
      meas tran dhi find v(qn) at=$&tf
      meas tran dlo find v(qp) at=$&tf
      meas tran whmin min v(qn) from=$&tw1 to=$&tw2
      meas tran wlmax max v(qp) from=$&tw1 to=$&tw2
      meas tran ta when v(qn)=$&vh cross=last from=$&tk to=$&tf
      meas tran tb when v(qp)=$&vl cross=last from=$&tk to=$&tf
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
      let hx = 300e-12
      if ha > 0
        let hx = ha - tf
      end
      if (hb > 0) & (hb - tf < hx)
        let hx = hb - tf
      end
      if (dhi < vh) | (dlo > vl)
        let hx = 0
      end
      if hx < hold_this
        let hold_this = hx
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
      if cmv = 1.05
        let t1 = 0.3225e-9 + 4*1.25e-9
        let t2 = t1 + 5e-9
        meas tran iavg avg i(vdd) from=$&t1 to=$&t2
        let pwr = -iavg*vddv*1e6
      end
    end
    echo "cm $&cmv amp_mv $&ampmv : valid_in_window $&ok_both decided $&dec_both clk_q_s $&cq_this hold_s $&hold_this"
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
  if mindec > mindec_worst
    let mindec_worst = mindec
  end
  let ic = ic + 1
end
alterparam cm = 1.05
alterparam amp = 10m
reset
ac lin 1 100meg 100meg
let cin_ff = abs(imag(i(vdpac)))/(2*3.14159265*100e6)*1e15
let cq_ps = cq_worst*1e12
let hold_ps = hold_worst*1e12
* failure markers: clk_q_ps 1000 (no valid output before CK fall), min_input_mv 1000 (no amplitude resolved)
echo "clk_q_ps = $&cq_ps"
echo "min_input_mv = $&minin_worst"
echo "min_decided_mv = $&mindec_worst"
echo "hold_after_fall_ps = $&hold_ps"
echo "power_uw = $&pwr"
echo "cin_track_ff = $&cin_ff"
.endc
.end
