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
* Start: the running steady state. The latch clock driver (dsk_out) is AC-coupled:
* its pfet gates GA/GB hang from VB through 160 kohm behind 400 fF (tau about 64 ns).
* In the product the clock runs for tens of microseconds (training, about 36 us)
* before any decision counts, so each coupling capacitor holds mean(XA) - mean(VB),
* the mean of its pre-driver side less the gates' bias, and the gates swing about VB.
* A transient started from a still clock does not hold that state: the operating
* point (clock at its midpoint) leaves a mismatched line at one rail, and the
* capacitors charge to the static pre-driver levels (gates 0.4-0.6 V apart, decaying
* with 64 ns); after a code step the wave's mean moves and decays the same way.
* The start from a still clock is a separate property (the latch clock start-up
* row), not this one. So each code is simulated on its own, codes static, and the
* capacitors' state at t = 0 is set as the running state: switches SGA/SGB hold
* GA/GB at VB + VGA / VB + VGB through the transient's operating point and open at
* 1 ps (VB is the driver's own bias node, so the hold carries no net current out
* of it). Pass 1: VGA = (XA - XB)/2 at the operating point (the middle of a 50 %
* wave between the two static levels), VGB = -VGA; the gates' mean offset from VB
* over two whole periods of the window is what that guess missed (the wave's
* own duty error, unequal high and low levels). Pass 2: VGA, VGB less those
* offsets; pass 3: a secant step from passes 1 and 2 (the hold is referred to VB,
* which moves with the held gates). The duty is measured on pass 3; each pass's
* remaining gate offsets are printed (clkduty: lines) to show the start settled.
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

VDD vdd 0 {vdd}
Iref iref 0 100u

* forwarded clock at the pads: 800 MHz sine, 1.2 V CM, 220 mV peak a side pair
VCP ckp 0 sin(1.2 0.11 800meg 0 0 0)
VCN ckn 0 sin(1.2 0.11 800meg 0 0 180)
* the data pair, static
VDP dp 0 1.225
VDN dn 0 1.175

* code pins, static in each transient: 0 (codes 0/0), then altered to the supply
* (strobe 63, deskew 31: the full codes)
VS0 s0 0 dc 0
VS1 s1 0 dc 0
VS2 s2 0 dc 0
VS3 s3 0 dc 0
VS4 s4 0 dc 0
VS5 s5 0 dc 0
VD0 d0 0 dc 0
VD1 d1 0 dc 0
VD2 d2 0 dc 0
VD3 d3 0 dc 0
VD4 d4 0 dc 0

Xcp ckp ckn iref s0 s1 s2 s3 s4 s5 cks cksb wck ld nbias ndly vdd 0 clkpath
* the strobe line's duty loop held at its balance (VC = VR) in every run, the
* nominal runs' settled state (a free loop settled within 2 mV of it in the strobe
* line's design-time runs). In the mismatch samples this is the line WITHOUT its loop's
* correction: a start that settles a free loop (120-250 ns from no correction at
* code 63) is not built into this bench yet, so those figures are not the product's
EVCS xcp.xstb.vc 0 xcp.xstb.vr 0 1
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

* the coupling capacitors' start state (see the header): the driver's gates held
* at VB + VGA / VB + VGB through the transient's operating point, let go at 1 ps;
* open, the switches leave 1 Tohm on the 160 kohm gate bias (no effect)
VGA gaf xdsk.xout.vb dc 0
VGB gbf xdsk.xout.vb dc 0
SGA gaf xdsk.xout.ga hold 0 shold
SGB gbf xdsk.xout.gb hold 0 shold
VHOLD hold 0 pwl(0 1 1p 0)
.model shold sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
option klu
* codes 0/0 (code pins at 0): the clock's first edge reaches CKL about 2.2 ns after
* the start at tt, so two periods from 3.0 ns; full codes (code pins at the supply,
* strobe 63 / deskew 31): first edge about 4.1 ns, upstream duty steady from about
* 5.5 ns (design runs at tt, nominal and sample 1), so two periods from 7.0 ns
set code = 0
while $code < 2
  if $code = 0
    set w0 = 3.0n
    set w1 = 5.5n
    set t1 = 5.5n
    set t2 = 6.8n
  else
    set w0 = 7.0n
    set w1 = 9.5n
    set t1 = 9.5n
    set t2 = 10.8n
    alter vs0 dc = $vsup
    alter vs1 dc = $vsup
    alter vs2 dc = $vsup
    alter vs3 dc = $vsup
    alter vs4 dc = $vsup
    alter vs5 dc = $vsup
    alter vd0 dc = $vsup
    alter vd1 dc = $vsup
    alter vd2 dc = $vsup
    alter vd3 dc = $vsup
    alter vd4 dc = $vsup
  end
  * pass 1: the gates at VB +/- half the pre-driver's static difference
  op
  if $code = 0
    let vs = v(vdd)
    set vsup = $&vs
  end
  let dga = (v(xdsk.xout.xa) - v(xdsk.xout.xb)) / 2
  let dgb = -dga
  set sga = $&dga
  set sgb = $&dgb
  alter vga dc = $sga
  alter vgb dc = $sgb
  * time step at most 20 ps (it was 5 ps): about a third of the CPU time; the duty
  * figures moved by 0.01-0.24 ps against 5 ps at the five corners
  tran 5p $t1 0 20p
  let ga = v(xdsk.xout.ga) - v(xdsk.xout.vb)
  let gb = v(xdsk.xout.gb) - v(xdsk.xout.vb)
  meas tran ea1 avg ga from=$w0 to=$w1
  meas tran eb1 avg gb from=$w0 to=$w1
  let ea1m = ea1 * 1e3
  let eb1m = eb1 * 1e3
  set sea1 = $&ea1m
  set seb1 = $&eb1m
  * pass 2: less what pass 1 missed
  let dga = $sga - ea1
  let dgb = $sgb - eb1
  set sga2 = $&dga
  set sgb2 = $&dgb
  alter vga dc = $sga2
  alter vgb dc = $sgb2
  tran 5p $t1 0 20p
  let ga = v(xdsk.xout.ga) - v(xdsk.xout.vb)
  let gb = v(xdsk.xout.gb) - v(xdsk.xout.vb)
  meas tran ea2 avg ga from=$w0 to=$w1
  meas tran eb2 avg gb from=$w0 to=$w1
  let ea2m = ea2 * 1e3
  let eb2m = eb2 * 1e3
  set sea2 = $&ea2m
  set seb2 = $&eb2m
  * pass 3: a secant step on each gate from passes 1 and 2 (the hold is referred to
  * VB, which moves with the held gates, so one step of -1 V/V overshoots: by up to
  * 1.8 times at ss_cold); a secant slope under 0.2 V/V is not trusted (step -1)
  let ka = (ea2 - $sea1 / 1e3) / ($sga2 - $sga)
  let kb = (eb2 - $seb1 / 1e3) / ($sgb2 - $sgb)
  if abs(ka) < 0.2
    let ka = -1
  end
  if abs(kb) < 0.2
    let kb = -1
  end
  let dga = $sga2 - ea2 / ka
  let dgb = $sgb2 - eb2 / kb
  alter vga dc = $&dga
  alter vgb dc = $&dgb
  tran 5p $t2 0 20p
  let ga = v(xdsk.xout.ga) - v(xdsk.xout.vb)
  let gb = v(xdsk.xout.gb) - v(xdsk.xout.vb)
  meas tran ea3 avg ga from=$w0 to=$w1
  meas tran eb3 avg gb from=$w0 to=$w1
  let ea3m = ea3 * 1e3
  let eb3m = eb3 * 1e3
  echo "clkduty: code set $code: gates' mean less VB (GA / GB), pass 1 $sea1 / $seb1 mV, pass 2 $sea2 / $seb2 mV, pass 3 $&ea3m / $&eb3m mV"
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
