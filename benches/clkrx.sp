karlrx clkrx: clock receiver delay, duty error and supply sensitivity (design review R1, R2)
* Bench clkrx (plain ngspice deck): lane/clkrx.spice (two preamps + ckbuf) driven
* by an 800 MHz differential sine at 1.2 V CM (after the channel's 4 dB the
* forwarded clock is close to a sine; a sine has the gentlest slope at its
* crossings), at 700 mVppd (launched) and 400 mVppd (below the ~440 mVppd left
* after the channel), each at {vdd} and at {vdd} - 90 mV. NBIAS from an ideal
* 100 uA into an nfet_01v8 W=4 L=0.5 diode, on its own source.
* Loads (estimates): CK and CKB each drive the strobe line input, 15 fF; CK also
* drives clkdet's input, ~8 fF (two 1.68 um pfets and two 0.84 um nfets at L=0.15
* in cells/clkdet.sch). The strobe_dly cell itself (code 0, own supply and NDLY)
* in place of the 15 fF was run once, `signoff sim ... clkrx --corner tt`:
* delay 212 ps, duty error 2.8 ps, 0.079 ps/mV, against 224 ps, 3.1 ps and
* 0.089 ps/mV with the estimate; it took 11 minutes against 30 s, so the bench
* keeps the (slightly heavier) estimate.
* Timing: V(INP,INN) crosses zero rising at k*T and falling at k*T + T/2
* (T = 1.25 ns). CK crossings of VDD/2 are taken over exactly five periods,
* 5.0 to 11.25 ns (after the preamp's CM loop has settled); each edge's phase
* is their mean time modulo T. A count other than five stops the deck.
* Prints:
*   delay_ps          input crossing to CK crossing, the longer edge, at {vdd}, worst amplitude
*   delay_rise_ps, delay_fall_ps   each edge at {vdd}, 400 mVppd
*   duty_err_ps       CK high time minus T/2, the largest in magnitude of the four runs (signed)
*   duty_err_abs_ps   its magnitude
*   ps_per_mv         (delay at {vdd}-0.09 - delay at {vdd}) / 90 mV, the largest magnitude of
*                     rising and falling edges and both amplitudes
*   ps_per_mv_rise, ps_per_mv_fall  signed, at 400 mVppd
*   power_mw          clkrx supply power at {vdd}, 700 mVppd
.include $ROOT/lane/clkrx.spice
.param droop=0 amp=0.7
VDD VDD 0 {vdd-droop}
VBS VBS 0 {vdd-droop}
IB VBS NBIAS 100u
XNB NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
VINP INP 0 sin(1.2 {amp/4} 800meg 0 0 0)
VINN INN 0 sin(1.2 {amp/4} 800meg 0 0 180)
XRX INP INN CK CKB NBIAS VDD 0 clkrx
CLSTB CK 0 15f
CLSTBB CKB 0 15f
CLDET CK 0 8f
.control
set num_threads=1
set per = 1.25e-9
set dmax = -1
set dutyw = 0
set sens = 0
set pw = -1
foreach a 0.7 0.4
  foreach dr 0 0.09
    alterparam amp = $a
    alterparam droop = $dr
    reset
    tran 1p 11.3n 0 1p
    let t = time
    let n = length(t)
    let y = v(CK) - v(VDD) / 2
    let y0 = y[0,n-2]
    let y1 = y[1,n-1]
    let ta = t[0,n-2]
    let tb = t[1,n-1]
    let tc = ta + (tb - ta) * y0 / (y0 - y1 + 1e-30)
    let inw = (ta ge 5e-9) * (ta lt 11.25e-9)
    let cr = (y0 lt 0) * (y1 ge 0) * inw
    let cf = (y0 gt 0) * (y1 le 0) * inw
    let nr = mean(cr) * length(cr)
    let nf = mean(cf) * length(cf)
    if nr < 4.5
      echo "clkrx bench: $&nr rising CK crossings in five periods (amp $a, droop $dr)"
      quit 1
    end
    if nr > 5.5
      echo "clkrx bench: $&nr rising CK crossings in five periods (amp $a, droop $dr)"
      quit 1
    end
    if nf < 4.5
      echo "clkrx bench: $&nf falling CK crossings in five periods (amp $a, droop $dr)"
      quit 1
    end
    if nf > 5.5
      echo "clkrx bench: $&nf falling CK crossings in five periods (amp $a, droop $dr)"
      quit 1
    end
    * phase in [0, T) of each edge: mean crossing time minus the window's centre period (6 T)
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
    echo "point: amp $a Vppd, droop $dr V: CK rise delay $&dr_ps ps, fall delay $&df_ps ps, duty error $&dut ps"
    set dr_{$a}_{$dr} = "$&dr_ps"
    set df_{$a}_{$dr} = "$&df_ps"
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
      if $a = 0.7
        let pwv = -mean(i(VDD)) * (v(VDD)[0]) * 1000
        set pw = "$&pwv"
      end
    end
  end
end
if $dmax < 0
  echo "clkrx bench: no delay measured"
  quit 1
end
if $pw < 0
  echo "clkrx bench: supply power not measured"
  quit 1
end
let sr7 = ($dr_0.7_0.09 - $dr_0.7_0) / 90
let sf7 = ($df_0.7_0.09 - $df_0.7_0) / 90
let sr4 = ($dr_0.4_0.09 - $dr_0.4_0) / 90
let sf4 = ($df_0.4_0.09 - $df_0.4_0) / 90
let sens = abs(sr7)
if abs(sf7) > sens
  let sens = abs(sf7)
end
if abs(sr4) > sens
  let sens = abs(sr4)
end
if abs(sf4) > sens
  let sens = abs(sf4)
end
let dabs = abs($dutyw)
echo "delay_ps = $dmax"
echo "delay_rise_ps = $dr_0.4_0"
echo "delay_fall_ps = $df_0.4_0"
echo "duty_err_ps = $dutyw"
echo "duty_err_abs_ps = $&dabs"
echo "ps_per_mv = $&sens"
echo "ps_per_mv_rise = $&sr4"
echo "ps_per_mv_fall = $&sf4"
echo "power_mw = $pw"
.endc
.end
