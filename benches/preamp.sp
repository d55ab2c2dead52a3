karlrx preamp: gain, bandwidth and output CM into two latches (design review R8)
* Bench preamp (plain ngspice deck). The preamp (cells/preamp.sch) at the corner's
* {vdd} and at {vdd} - 90 mV, input CM 1.0, 1.2 and 1.4 V (the LVDS CM 1.2 V +-0.2 V),
* each output loaded by two latch inputs. NBIAS from an ideal 100 uA into an
* nfet_01v8 W=4 L=0.5 diode (the bias cell's definition), fed from its own source
* so that it does not count in the preamp's supply current.
* Latch load: the real latch cell twice (latch_e and latch_o of the sampler).
* Prints, each the worst of the 2 supplies x 3 input CMs:
*   gain_800m   differential |V(OUTP,OUTN)/V(INP,INN)| at 800 MHz, V/V (min)
*   bw_ghz      -3 dB bandwidth of that differential gain, GHz (min)
*   cm_min_v, cm_max_v   output CM (OUTP+OUTN)/2 at the operating point, V
* and at {vdd}, CM 1.2 V: power_mw (preamp supply current x {vdd}), gain_dc,
* lin_150mv_pct (DC differential output at +-150 mV in, as % of gain_dc x 150 mV)
* and limit_mv (DC differential output at +-400 mV in, the limiting level).
* A measure that fails stops the deck with an error, so no figure is printed stale.
.param droop=0 vcm=1.2
VDD VDD 0 {vdd-droop}
VBS VBS 0 {vdd-droop}
IB VBS NBIAS 100u
XNB NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
VCM CM 0 {vcm}
EP INP CM VID 0 0.5
EN INN CM VID 0 -0.5
VID VID 0 dc 0 ac 1
X1 INP INN OUTP OUTN NBIAS VDD 0 preamp
* the two latches of the sampler (cells/latch.sch) as the load, the lane clock held
* low at the deskew line's levels, referenced to VSS (interface 3: 0.05 V low, 0.95 V
* high): latch_e (CK = CKL low) tracks, latch_o (CK = CKLB high) regenerates, as at
* any instant in the lane. Their supply VDDL is apart, so power_mw is the preamp's.
VDDL VDDL 0 {vdd-droop}
VCKL CKL 0 0.05
VCKLB CKLB 0 0.95
XLE OUTP OUTN CKL CKLB QE QEB NBIAS VDDL 0 latch
XLO OUTP OUTN CKLB CKL QO QOB NBIAS VDDL 0 latch
.control
set num_threads=1
* worst values are kept in control variables (they survive the change of plot)
set gw = 1e9
set bww = 1e30
set cmlo = 1e9
set cmhi = -1e9
set pw = -1
foreach dr 0 0.09
  foreach cmv 1.0 1.2 1.4
    alterparam droop = $dr
    alterparam vcm = $cmv
    reset
    op
    let ocm = (v(OUTP) + v(OUTN)) / 2
    if ocm < $cmlo
      set cmlo = "$&ocm"
    end
    if ocm > $cmhi
      set cmhi = "$&ocm"
    end
    if $dr = 0
      if $cmv = 1.2
        let pwn = -i(VDD) * v(VDD) * 1000
        set pw = "$&pwn"
      end
    end
    set ocmv = "$&ocm"
    ac lin 1 800meg 800meg
    let g800 = mag(v(OUTP) - v(OUTN))
    set g8 = "$&g800"
    ac dec 200 10meg 20g
    let g = mag(v(OUTP) - v(OUTN))
    let f = real(frequency)
    let g3 = g[0] / sqrt(2)
    let bw = -1
    let k = 1
    let n = length(g)
    while k < n
      if g[k] < g3
        let bw = f[k-1] * exp(ln(f[k] / f[k-1]) * (g[k-1] - g3) / (g[k-1] - g[k]))
        break
      end
      let k = k + 1
    end
    if bw < 0
      echo "preamp bench: -3 dB point not found below 20 GHz (droop $dr, CM $cmv)"
      quit 1
    end
    echo "point: droop $dr V, input CM $cmv V: output CM $ocmv V, gain at 800 MHz $g8, bandwidth $&bw Hz"
    if $g8 < $gw
      set gw = "$g8"
    end
    if bw < $bww
      set bww = "$&bw"
    end
  end
end
* DC transfer at {vdd}, CM 1.2 V
alterparam droop = 0
alterparam vcm = 1.2
reset
* 161 points, 5 mV apart: index 0 = -400 mV, 50 = -150 mV, 80 = 0, 110 = +150 mV, 160 = +400 mV
dc VID -0.4 0.4 0.005
let vo = v(OUTP) - v(OUTN)
if length(vo) < 161
  echo "preamp bench: DC sweep incomplete"
  quit 1
end
let gdc = (vo[81] - vo[79]) / 0.01
let vp150 = vo[110]
let vn150 = vo[50]
let vp400 = vo[160]
let vn400 = vo[0]
if gdc < 0
  echo "preamp bench: DC gain of the wrong sign"
  quit 1
end
let lin = 100 * (vp150 - vn150) / (2 * 0.15 * gdc)
let lim = 1000 * (vp400 - vn400) / 2
* a sentinel left in place means a point was not measured: no figure is printed
if $gw > 1e8
  echo "preamp bench: gain not measured"
  quit 1
end
if $bww > 1e29
  echo "preamp bench: bandwidth not measured"
  quit 1
end
if $cmlo > 1e8
  echo "preamp bench: output CM not measured"
  quit 1
end
if $pw < 0
  echo "preamp bench: supply power not measured"
  quit 1
end
let bwg = $bww / 1e9
echo "gain_800m = $gw"
echo "bw_ghz = $&bwg"
echo "cm_min_v = $cmlo"
echo "cm_max_v = $cmhi"
echo "power_mw = $pw"
echo "gain_dc = $&gdc"
echo "lin_150mv_pct = $&lin"
echo "limit_mv = $&lim"
.endc
.end
