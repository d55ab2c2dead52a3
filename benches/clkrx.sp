karlrx clkrx: clock receiver against the data preamp, supply sensitivity and duty (design review R1, R2, L1)
* Bench clkrx (plain ngspice deck). The clock receiver of lane/clkrx.spice (two preamps
* in parallel, OP/ON current mode, ckbuf on OP/ON for clkdet) with its real load on
* OP/ON: the strobe line (cells/strobe_dly.sch, code 0, its spine load as 200 fF a
* side); CK loaded by clkdet's input (~8 fF). Beside it, the data path's share: one data
* preamp (cells/preamp.sch) loaded by 10 fF a side, the two latches of the sampler as the
* preamp's own design estimate (the latch's ports are being changed for its new clock
* levels, so the bench does not instance it).
* Both fed by the same 800 MHz differential sine at 1.2 V CM (after the channel's 4 dB the
* forwarded clock is close to a sine; data edges cross zero at the same instants), at
* 700 mVppd and 400 mVppd, each at {vdd} and at {vdd} - 90 mV. NBIAS from an ideal 100 uA
* into an nfet_01v8 W=4 L=0.5 diode on its own source; IREF 100 uA into the bias cell (NDLY).
* What the figures mean since the current-mode clock path: the sampling clock leaves the clock receiver at
* OP/ON and stays current mode to the latches, so the clock receiver's delay is input
* crossing -> OP/ON crossing. Its supply coefficient counts against the data preamp's own
* (input -> OUTP/OUTN crossing): clock receiver minus data preamp <= 0.2 ps/mV
* (architecture section 4), row clkrx_supply. The duty error printed is that of OP/ON,
* the receiver's own share of the lane clock's duty error at the nominal corner; the
* lane clock's duty is judged by the whole-clock-path mismatch run, not here. ckbuf's CK
* (clkdet only, outside the sampling path) is printed for its delay and duty only.
* Timing: V(INP,INN) crosses zero rising at k*T and falling at k*T + T/2 (T = 1.25 ns).
* Crossings are taken over exactly five periods, 5.0 to 11.25 ns; each edge's phase is
* their mean time modulo T. A count other than five stops the deck.
* Prints:
*   delay_ps        input -> OP/ON crossing, the longer edge, at {vdd}, worst amplitude
*   data_delay_ps   input -> data preamp output crossing, same
*   ps_per_mv       |(clock rx change) - (data preamp change)| / 90 mV, worst of edges and amplitudes
*   ps_per_mv_clk   the clock receiver's own change / 90 mV, worst magnitude
*   duty_err_ps     OP/ON high time minus T/2, the largest magnitude of the four runs (signed)
*   duty_err_abs_ps its magnitude
*   ckbuf_delay_ps, ckbuf_duty_err_ps   CK (to clkdet), at {vdd}, 400 mVppd
*   c2c_duty_err_ps the c2c's CK high time minus T/2, largest magnitude over its four inputs (strobe
*                   output, three VSS-referenced level pairs) and both supplies (signed)
*   c2c_lv_delay_ps, c2c_lv_delay_lo_ps   c2c delay from the 0.05/0.95 V pair, at {vdd} and {vdd} - 90 mV
*   c2c_narrow_delay_ps, c2c_narrow_delay_lo_ps   the same from the 0.10/0.76 V pair
*   c2c_spine_delay_ps, c2c_spine_delay_lo_ps   the spine-head c2c's own delay, strobe output (cko - ckob) crossing
*                   to CS crossing, the longer edge, 700 mVppd, at {vdd} and {vdd} - 90 mV (div4's c2c against
*                   the lanes' c2c: the digital bench takes their delays as equal to within +40/-20 ps)
*   power_mw        clock receiver supply power at {vdd}, 700 mVppd
.include $ROOT/lane/clkrx.spice
.param droop=0 amp=0.7
VDD VDD 0 {vdd-droop}
VDL VDL 0 {vdd-droop}
VBS VBS 0 {vdd-droop}
IB VBS NBIAS 100u
XNB NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
Iref iref 0 100u
Xbias iref nbx ndly VDL 0 bias
VINP INP 0 sin(1.2 {amp/4} 800meg 0 0 0)
VINN INN 0 sin(1.2 {amp/4} 800meg 0 0 180)
XRX INP INN OP ON CK CKB NBIAS VDD 0 clkrx
CLDET CK 0 8f
CLDETB CKB 0 8f
Xstb OP ON cko ckob s0 s0 s0 s0 s0 s0 ndly VDL 0 strobe_dly
Vs0 s0 0 0
Cko cko 0 200f
Ckob ckob 0 200f
XDP INP INN DOP DON NBIAS VDL 0 preamp
CDP DOP 0 10f
CDN DON 0 10f
* c2c checks (interface 4), 30 fF on each output (div4 or the deserialiser):
*   XCS on the strobe line's output (spine levels, VDD-referenced, its real swing);
*   XCL, XCM, XCH on the deskew's VSS-referenced levels from sources: 0.05/0.95 V (nominal),
*   0.10/0.76 V (interface 3's highest low level under the latch clock driver's lowest high level,
*   0.764 V at the crossing ss_cold_rclow) and 0.0/1.05 V (interface 3's highest), with the driver's
*   slowest edge (design review E3): 170 ps 20-80 % (169.7 ps at ff_hot), a linear ramp of
*   {trl} = 283.3 ps 0-100 %, crossing at k*T.
.param trl=283.333p
XCS cko ckob CS CSB ndly VDL 0 c2c
CCS CS 0 30f
CCSB CSB 0 30f
VLP LP 0 pulse(0.05 0.95 {1.25n - trl/2} {trl} {trl} {625p - trl} 1.25n)
VLN LN 0 pulse(0.95 0.05 {1.25n - trl/2} {trl} {trl} {625p - trl} 1.25n)
XCL LP LN CL CLB ndly VDL 0 c2c
VMP MP 0 pulse(0.10 0.76 {1.25n - trl/2} {trl} {trl} {625p - trl} 1.25n)
VMN MN 0 pulse(0.76 0.10 {1.25n - trl/2} {trl} {trl} {625p - trl} 1.25n)
XCM MP MN CM CMB ndly VDL 0 c2c
VHP HP 0 pulse(0.0 1.05 {1.25n - trl/2} {trl} {trl} {625p - trl} 1.25n)
VHN HN 0 pulse(1.05 0.0 {1.25n - trl/2} {trl} {trl} {625p - trl} 1.25n)
XCH HP HN CH CHB ndly VDL 0 c2c
CCL CL 0 30f
CCLB CLB 0 30f
CCM CM 0 30f
CCMB CMB 0 30f
CCH CH 0 30f
CCHB CHB 0 30f
.control
set num_threads=1
set per = 1.25e-9
set dmax = -1
set ddmax = -1
set dutyw = 0
set c2cw = 0
set pw = -1
foreach a 0.7 0.4
  foreach dr 0 0.09
    alterparam amp = $a
    alterparam droop = $dr
    reset
    tran 2p 11.3n 0 2p
    let t = time
    let n = length(t)
    let ta = t[0,n-2]
    let tb = t[1,n-1]
    let inw = (ta ge 5e-9) * (ta lt 11.25e-9)
    * three signals: clock receiver OP-ON, data preamp DOP-DON, ckbuf CK - VDD/2
    foreach sig 1 2 3 4 5 6 7 8
      if $sig = 4
        let y = v(CS) - v(VDL) / 2
      end
      if $sig = 5
        let y = v(CL) - v(VDL) / 2
      end
      if $sig = 6
        let y = v(CM) - v(VDL) / 2
      end
      if $sig = 7
        let y = v(CH) - v(VDL) / 2
      end
      if $sig = 8
        let y = v(cko) - v(ckob)
      end
      if $sig = 1
        let y = v(OP) - v(ON)
      end
      if $sig = 2
        let y = v(DOP) - v(DON)
      end
      if $sig = 3
        let y = v(CK) - v(VDD) / 2
      end
      let y0 = y[0,n-2]
      let y1 = y[1,n-1]
      let tc = ta + (tb - ta) * y0 / (y0 - y1 + 1e-30)
      let cr = (y0 lt 0) * (y1 ge 0) * inw
      let cf = (y0 gt 0) * (y1 le 0) * inw
      let nr = mean(cr) * length(cr)
      let nf = mean(cf) * length(cf)
      if nr < 4.5 | nr > 5.5 | nf < 4.5 | nf > 5.5
        echo "clkrx bench: $&nr rising and $&nf falling crossings of signal $sig in five periods (amp $a, droop $dr)"
        quit 1
      end
      let phr = mean(cr * tc) * length(cr) / nr - 6 * $per
      let phf = mean(cf * tc) * length(cf) / nf - 6 * $per
      let dly_r = phr
      let dly_f = phf - $per / 2
      if dly_f < 0
        let dly_f = dly_f + $per
      end
      let hi = phf - phr
      if hi < 0
        let hi = hi + $per
      end
      let dut = (hi - $per / 2) * 1e12
      let dr_ps = dly_r * 1e12
      let df_ps = dly_f * 1e12
      echo "point: signal $sig (1 OP/ON, 2 data preamp, 3 CK, 4 c2c on the strobe output, 5-7 c2c on 0.05/0.95, 0.10/0.76, 0.0/1.05 V, 8 strobe output), amp $a Vppd, droop $dr V: rise delay $&dr_ps ps, fall delay $&df_ps ps, duty error $&dut ps"
      set r_{$sig}_{$a}_{$dr} = "$&dr_ps"
      set f_{$sig}_{$a}_{$dr} = "$&df_ps"
      set u_{$sig}_{$a}_{$dr} = "$&dut"
      if $sig = 1
        if abs(dut) > abs($dutyw)
          set dutyw = "$&dut"
        end
        if $dr = 0
          if dr_ps > $dmax
            set dmax = "$&dr_ps"
          end
          if df_ps > $dmax
            set dmax = "$&df_ps"
          end
        end
      end
      if $sig > 3 & $sig < 8
        if abs(dut) > abs($c2cw)
          set c2cw = "$&dut"
        end
      end
      if $sig = 2
        if $dr = 0
          if dr_ps > $ddmax
            set ddmax = "$&dr_ps"
          end
          if df_ps > $ddmax
            set ddmax = "$&df_ps"
          end
        end
      end
    end
    if $dr = 0
      if $a = 0.7
        let pwv = -mean(i(VDD)) * (v(VDD)[0]) * 1000
        set pw = "$&pwv"
      end
    end
  end
end
if $dmax < 0 | $ddmax < 0 | $pw < 0
  echo "clkrx bench: a delay or the power was not measured"
  quit 1
end
let sens = 0
let sclk = 0
foreach a 7 4
  if $a = 7
    let cr = ($r_1_0.7_0.09 - $r_1_0.7_0) / 90
    let cf = ($f_1_0.7_0.09 - $f_1_0.7_0) / 90
    let dr = ($r_2_0.7_0.09 - $r_2_0.7_0) / 90
    let df = ($f_2_0.7_0.09 - $f_2_0.7_0) / 90
  else
    let cr = ($r_1_0.4_0.09 - $r_1_0.4_0) / 90
    let cf = ($f_1_0.4_0.09 - $f_1_0.4_0) / 90
    let dr = ($r_2_0.4_0.09 - $r_2_0.4_0) / 90
    let df = ($f_2_0.4_0.09 - $f_2_0.4_0) / 90
  end
  echo "ps/mV at 0.$a Vppd: clock rx rise $&cr fall $&cf, data preamp rise $&dr fall $&df"
  if abs(cr - dr) > sens
    let sens = abs(cr - dr)
  end
  if abs(cf - df) > sens
    let sens = abs(cf - df)
  end
  if abs(cr) > sclk
    let sclk = abs(cr)
  end
  if abs(cf) > sclk
    let sclk = abs(cf)
  end
end
let dabs = abs($dutyw)
echo "delay_ps = $dmax"
echo "data_delay_ps = $ddmax"
echo "ps_per_mv = $&sens"
echo "ps_per_mv_clk = $&sclk"
echo "duty_err_ps = $dutyw"
echo "duty_err_abs_ps = $&dabs"
echo "ckbuf_delay_ps = $r_3_0.4_0"
echo "ckbuf_duty_err_ps = $u_3_0.4_0"
echo "c2c_duty_err_ps = $c2cw"
echo "c2c_lv_delay_ps = $r_5_0.7_0"
echo "c2c_lv_delay_lo_ps = $r_5_0.7_0.09"
echo "c2c_narrow_delay_ps = $r_6_0.7_0"
echo "c2c_narrow_delay_lo_ps = $r_6_0.7_0.09"
* the spine-head c2c's own delay: signal 4's phase less signal 8's, modulo a period, longer edge
let sdr = $r_4_0.7_0 - $r_8_0.7_0
let sdf = $f_4_0.7_0 - $f_8_0.7_0
let sdrl = $r_4_0.7_0.09 - $r_8_0.7_0.09
let sdfl = $f_4_0.7_0.09 - $f_8_0.7_0.09
let perps = $per * 1e12
if sdr < 0
  let sdr = sdr + perps
end
if sdf < 0
  let sdf = sdf + perps
end
if sdrl < 0
  let sdrl = sdrl + perps
end
if sdfl < 0
  let sdfl = sdfl + perps
end
let sd = sdr
if sdf > sd
  let sd = sdf
end
let sdl = sdrl
if sdfl > sdl
  let sdl = sdfl
end
echo "c2c_spine_delay_ps = $&sd"
echo "c2c_spine_delay_lo_ps = $&sdl"
echo "power_mw = $pw"
.endc
.end
