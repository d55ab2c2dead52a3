karlrx clkduty: duty error of the latches' clock pair over the whole clock path (design review L4, R2)
* Bench clkduty (plain ngspice deck). The whole sampling clock path of one lane, in
* transistors, from the clock pads to the latches' clock pair: term, the clock receiver's
* preamps, the strobe line, the spine with seven other lanes' loads (lane/clkpath.spice),
* and the lane under test's clock: its spine tap, deskew line, the two latches (the
* sampler, lane/sampler.spice) and the lane's c2c, with the wires of lane/lane.spice.
* The deserialiser behind the c2c is left out (it loads only the c2c's CMOS outputs,
* here 15 fF a side as in the lane), since it holds 40 % of the lane's devices and
* does not touch CKL/CKLB; this keeps a mismatch sample near half a minute.
* Source: the forwarded 800 MHz clock at the pads as a differential sine (after the
* channel's 4 dB it is close to one), 1.2 V CM, 440 mVppd (700 mVppd less 4 dB), so an
* offset of any stage turns into duty error as it does in the lane. The data pair sits
* at a static +50 mV, so the latches decide every edge as in the lane.
* The codes step in one transient: strobe 0 / deskew 0 until 7 ns, then strobe 63 /
* deskew 31 (the full codes) until the end, after a settling time.
* Measured on V(CKL) - V(CKLB): each high time (rising crossing to the next falling
* crossing) over two clock periods after each code has settled, their mean less half
* the period (625 ps). A missing crossing fails its measure and voids the run; a window
* whose two periods are not 1.25 ns each (a lost or extra edge) stops the deck.
* Run at every corner (nominal) and, for the L4 row, as a 30-sample mismatch run at tt
* (signoff's fixed seeds): the architecture's duty line is the worst of the samples.
* Prints:
*   duty_c0_ps      CKL high time minus 625 ps at codes 0/0 (signed)
*   duty_full_ps    the same at codes 63/31 (signed)
*   duty_err_abs_ps the larger magnitude of the two
.include $ROOT/lane/clkrx.spice
.include $ROOT/lane/clkpath.spice
.include $ROOT/lane/sampler.spice

.param tsw=7n
VDD vdd 0 {vdd}
Iref iref 0 100u

* forwarded clock at the pads: 800 MHz sine, 1.2 V CM, 220 mV peak a side pair
VCP ckp 0 sin(1.2 0.11 800meg 0 0 0)
VCN ckn 0 sin(1.2 0.11 800meg 0 0 180)
* the data pair, static
VDP dp 0 1.225
VDN dn 0 1.175

* code pins: 0 until tsw, then the full codes
VS0 s0 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
VS1 s1 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
VS2 s2 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
VS3 s3 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
VS4 s4 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
VS5 s5 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
VD0 d0 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
VD1 d1 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
VD2 d2 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
VD3 d3 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
VD4 d4 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})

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

.control
set num_threads=1
option klu
* time step at most 20 ps (it was 5 ps): about a third of the CPU time (ff_hot: 70 s at 5 ps,
* 45 s at 10 ps, 25 s at 20 ps); the duty figures move by 0.01-0.24 ps against 5 ps at the five
* corners (largest at ff_cold, full codes), against a 9 ps row
tran 5p 17n 0 20p
let vd = v(ckl) - v(cklb)
* codes 0/0: two periods from 3.0 ns; full codes: two periods from 13 ns (the code
* decoders are slew-limited: the line settles about 5 ns after the codes step)
meas tran r0a when vd=0 rise=1 from=3.0n
meas tran r0b when vd=0 rise=2 from=3.0n
meas tran r0c when vd=0 rise=3 from=3.0n
meas tran f0a when vd=0 fall=1 from=3.0n
meas tran f0b when vd=0 fall=2 from=3.0n
meas tran f0c when vd=0 fall=3 from=3.0n
meas tran r1a when vd=0 rise=1 from=13n
meas tran r1b when vd=0 rise=2 from=13n
meas tran r1c when vd=0 rise=3 from=13n
meas tran f1a when vd=0 fall=1 from=13n
meas tran f1b when vd=0 fall=2 from=13n
meas tran f1c when vd=0 fall=3 from=13n
let per0 = (r0c - r0a) / 2
let per1 = (r1c - r1a) / 2
* each high time runs from a rising crossing to the next falling one: if the
* window opens on a falling crossing, the falls pair from the second one on
if f0a > r0a
  let hi0 = ((f0a - r0a) + (f0b - r0b)) / 2
else
  let hi0 = ((f0b - r0a) + (f0c - r0b)) / 2
end
if f1a > r1a
  let hi1 = ((f1a - r1a) + (f1b - r1b)) / 2
else
  let hi1 = ((f1b - r1a) + (f1c - r1b)) / 2
end
* a window that did not hold two whole periods of 1.25 ns stops the deck
if abs(per0 - 1.25e-9) > 5e-12
  echo "clkduty: codes 0/0: CKL period is not 1.25 ns over two cycles"
  quit 1
end
if abs(per1 - 1.25e-9) > 5e-12
  echo "clkduty: full codes: CKL period is not 1.25 ns over two cycles"
  quit 1
end
let duty_c0 = (hi0 - 625e-12) * 1e12
let duty_full = (hi1 - 625e-12) * 1e12
let duty_abs = abs(duty_c0)
if abs(duty_full) > duty_abs
  let duty_abs = abs(duty_full)
end
echo "duty_c0_ps = $&duty_c0"
echo "duty_full_ps = $&duty_full"
echo "duty_err_abs_ps = $&duty_abs"
.endc
.end
