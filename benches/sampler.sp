karlrx sampler: the drawn data sampler alone, on its own pins (signoff/sampler.toml)
* Bench sampler (plain ngspice deck). The sampler (cells/sampler.sch: preamp, latch_e, latch_o),
* which signoff gives as its extracted layout (layout/sampler.tcl, wiring capacitance), driven on
* its own input and clock pins by ideal sources, as its own deck may:
*   INP/INN   input CM 1.2 V, differential bits of 625 ps (1.6 Gb/s), 30 ps edges, each 100 ps
*             ahead of the middle between two clock crossings (the preamp's delay)
*   CKL/CKLB  0.05/0.95 V (the deskew line's levels, interface 3), 800 MHz, 100 ps 0-100 % edges;
*             CKL rises (crossing) at 1.05 ns + k x 1.25 ns
*   NBIAS     100 uA into an nfet_01v8 W=4 L=0.5 diode (the bias cell's definition), its own supply
*   QE/QO     5 fF each (the deserialiser's capture latch and wire)
* Pattern: bits of +-sm (latch_e's, CKL rising) alternate in sign, each after a bit of +-lg of the
* other sign (latch_o's, CKL falling): +sm +lg -sm -lg ... So QE changes at every CKL rise, on an
* input that follows an opposite one. Two transients:
*   sm = lg = 50 mV   +50 +50 -50 -50 ...: every bit after an opposite one, about the eye that
*                     the lane's channel leaves at the input (design-time lane runs)
*   sm = 10 mV, lg = 200 mV   the latch bench's case (a small input after a large opposite one),
*                     through the preamp: its settling decides it
* Prints:
*   clk_q_ps          CKL rise (crossing) to QE within 10 % of its rail, worst of QE's last four
*                     changes (two rising, two falling), 50 mV bits
*   decision_errors   QE's decisions (at CKL rise + 575 ps, the latch rows' contract) and QO's
*                     (at CKL fall + 575 ps) against the input, bits 2..15, 50 mV bits
*   decision_errors_small  the same, 10 mV after 200 mV
*   vpvn_gain_800m, vpvn_bw_ghz  the preamp's differential gain VP-VN at 800 MHz and its -3 dB
*                     bandwidth, into the two latches and the drawn wires (CKL low, CKLB high:
*                     latch_e tracks, latch_o regenerates)
.param cm=1.2 sm=0.05 lg=0.05
VDD vdd 0 {vdd}
VBI vbi 0 {vdd}
IREF vbi nbias 100u
XMB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
VCK ckl 0 PULSE(0.05 0.95 1n 100p 100p 525p 1.25n)
VCKB cklb 0 PULSE(0.95 0.05 1n 100p 100p 525p 1.25n)
* bit n is sampled at 1.05 ns + n x 625 ps; its edges sit 412.5 ps ahead of that
VPW vw 0 PWL(0 0 0.6375n 0 0.6675n {sm} 1.2625n {sm} 1.2925n {lg} 1.8875n {lg} 1.9175n {-sm}
+ 2.5125n {-sm} 2.5425n {-lg} 3.1375n {-lg} 3.1675n {sm} 3.7625n {sm} 3.7925n {lg} 4.3875n {lg}
+ 4.4175n {-sm} 5.0125n {-sm} 5.0425n {-lg} 5.6375n {-lg} 5.6675n {sm} 6.2625n {sm} 6.2925n {lg}
+ 6.8875n {lg} 6.9175n {-sm} 7.5125n {-sm} 7.5425n {-lg} 8.1375n {-lg} 8.1675n {sm} 8.7625n {sm}
+ 8.7925n {lg} 9.3875n {lg} 9.4175n {-sm} 10.0125n {-sm} 10.0425n {-lg} 10.6375n {-lg} 10.6675n {sm}
+ 11.2625n {sm})
VAC vid vw DC 0 AC 1
EP inp cmn vid 0 0.5
EN inn cmn vid 0 -0.5
VCM cmn 0 {cm}
XS inp inn ckl cklb qe qo vp vn nbias vdd 0 sampler
CQE qe 0 5f
CQO qo 0 5f
.option method=gear reltol=1e-4
.control
set num_threads=1
ac dec 40 10meg 20g
let g = mag(v(vp) - v(vn))
let g3 = g[0] / sqrt(2)
meas ac g800 find g at=800e6
meas ac fbw when g=$&g3 fall=1
let bw = fbw / 1e9
echo "vpvn_gain_800m = $&g800"
echo "vpvn_bw_ghz = $&bw"
tran 2p 11.5n 0 5p
let vh = 0.9 * v(vdd)[0]
let vl = 0.1 * v(vdd)[0]
let vm = 0.5 * v(vdd)[0]
* QE rises at CKL rises 4 and 6 (+10 mV bits 8 and 12), falls at 5 and 7 (bits 10 and 14)
meas tran cr4 trig v(ckl) val=0.5 rise=1 td=5.8n targ v(qe) val=$&vh rise=1 td=5.8n
meas tran cf5 trig v(ckl) val=0.5 rise=1 td=7.05n targ v(qe) val=$&vl fall=1 td=7.05n
meas tran cr6 trig v(ckl) val=0.5 rise=1 td=8.3n targ v(qe) val=$&vh rise=1 td=8.3n
meas tran cf7 trig v(ckl) val=0.5 rise=1 td=9.55n targ v(qe) val=$&vl fall=1 td=9.55n
let cq = cr4
if cf5 > cq
  let cq = cf5
end
if cr6 > cq
  let cq = cr6
end
if cf7 > cq
  let cq = cf7
end
let cqps = cq * 1e12
echo "clk_q_ps = $&cqps"
* decisions: QE at CKL rise k + 575 ps (bit 2k, sign + for even k), QO at CKL fall k + 575 ps
* (bit 2k+1, the sign of bit 2k)
let errs = 0
let k = 1
while k < 8
  let te = 1.05e-9 + k * 1.25e-9 + 575e-12
  let tq = 1.675e-9 + k * 1.25e-9 + 575e-12
  let want = 1 - (k - 2 * floor(k / 2))
  meas tran qev find v(qe) at=$&te
  meas tran qov find v(qo) at=$&tq
  if (qev > vm) ne want
    let errs = errs + 1
  end
  if (qov > vm) ne want
    let errs = errs + 1
  end
  let k = k + 1
end
echo "decision_errors = $&errs"
alterparam sm = 0.01
alterparam lg = 0.2
reset
tran 2p 11.5n 0 5p
let vm = 0.5 * v(vdd)[0]
let errs = 0
let k = 1
while k < 8
  let te = 1.05e-9 + k * 1.25e-9 + 575e-12
  let tq = 1.675e-9 + k * 1.25e-9 + 575e-12
  let want = 1 - (k - 2 * floor(k / 2))
  meas tran qev find v(qe) at=$&te
  meas tran qov find v(qo) at=$&tq
  if (qev > vm) ne want
    let errs = errs + 1
  end
  if (qov > vm) ne want
    let errs = errs + 1
  end
  let k = k + 1
end
echo "decision_errors_small = $&errs"
quit
.endc
.end
