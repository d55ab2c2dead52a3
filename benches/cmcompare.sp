karlrx cmcompare: supply sensitivity per ns of delay, first-cut CMOS delay cell against the current-mode cell
* Bench cmcompare (plain ngspice deck), run at ss_cold only:
*   signoff sim signoff/karlrx.toml cmcompare --corner ss_cold
* Both at {vdd} and at {vdd} - 90 mV, IREF 100 uA ideal into the bias cell (on the same supply).
* (a) The first-cut cell of the CMOS strobe line (commit 6fa783c, cells/gen/delay.py; its sizes
*     copied here as the subcircuit cmos_cell): a current-limited inverter (pfet 2/0.15 pull-up,
*     nfet 1/0.15 pull-down in series with a 4/0.5 NDLY mirror), nine switched units on its slow
*     node (pfet switch 0.42/0.15 + nfet gate capacitor 0.93/0.15), then two restoring
*     inverters (2/1 um). Four cells in a row, driven by kit inverters from an 800 MHz pulse;
*     delay from the input of cell 2 to the output of cell 4 (three cells), at code 0 (every
*     switch open) and at full load (every switch closed).
* (b) The current-mode cell (cells/stb_cml.sch with four stb_unit on its outputs), as it
*     stands in the strobe line (cells/strobe_dly.sch), driven at the clock preamp's output
*     levels (1.05 V CM, 0.4 V differential peak): delay across its stages 3..6 (four
*     stages, each with four units), at code 0 (units off) and code 63 (units on).
* Prints, for each of cmos_code0, cmos_full, cml_code0, cml_full:
*   <name>_delay_ps   delay at {vdd}, rising input edge
*   <name>_ps_per_mv  (delay at {vdd} - 90 mV less delay at {vdd}) / 90 mV, worse edge
*   <name>_ps_per_mv_per_ns   that over the delay in ns
.param vlev={vdd} enc=0 code=0
Vsup vdd 0 {vlev}
Iref iref 0 100u
Xbias iref nbias ndly vdd 0 bias

* (a) first-cut CMOS cells
.subckt cmos_cell A Y EN NDLY VDD VSS
XMP X A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0
XMN X A S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0
XMS S NDLY VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4.0
XW1 C1 EN X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XC1 VSS C1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.93
XW2 C2 EN X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XC2 VSS C2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.93
XW3 C3 EN X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XC3 VSS C3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.93
XW4 C4 EN X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XC4 VSS C4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.93
XW5 C5 EN X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XC5 VSS C5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.93
XW6 C6 EN X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XC6 VSS C6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.93
XW7 C7 EN X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XC7 VSS C7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.93
XW8 C8 EN X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XC8 VSS C8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.93
XW9 C9 EN X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XC9 VSS C9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.93
XRP O X VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0
XRN O X VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0
XTP Y O VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0
XTN Y O VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0
.ends
Vpa pa 0 pulse(0 {vlev} 100p 40p 40p 585p 1250p)
XQ1 qa pa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XN1 qa pa 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
Vena ena 0 {vlev*(1-enc)}
Xc1 qa y1 ena ndly vdd 0 cmos_cell
Xc2 y1 y2 ena ndly vdd 0 cmos_cell
Xc3 y2 y3 ena ndly vdd 0 cmos_cell
Xc4 y3 y4 ena ndly vdd 0 cmos_cell
Cy4 y4 0 5f

* (b) the current-mode line
Vp ip 0 pulse(0.85 1.25 0.47n 120p 120p 505p 1.25n)
Vn in 0 pulse(1.25 0.85 0.47n 120p 120p 505p 1.25n)
Rp ip cki 1k
Rn in ckib 1k
Cp cki 0 40f
Cn ckib 0 40f
Xdut cki ckib cko ckob s0 s1 s2 s3 s4 s5 ndly vdd 0 strobe_dly
Cko cko 0 200f
Ckob ckob 0 200f
Vs0 s0 0 {vlev*code}
Vs1 s1 0 {vlev*code}
Vs2 s2 0 {vlev*code}
Vs3 s3 0 {vlev*code}
Vs4 s4 0 {vlev*code}
Vs5 s5 0 {vlev*code}

.control
set num_threads=1
op
let vn = v(vdd)
set vn_s = "$&vn"
destroy all
foreach cs 0 1
  foreach lv 0 0.09
    let vl = $vn_s - $lv
    let vh = vl / 2
    alterparam vlev = $&vl
    alterparam enc = $cs
    alterparam code = $cs
    reset
    tran 2p 8n
    let a = -1
    let b = -1
    let c = -1
    let d = -1
    * cmos: cell 2 input (y1) to cell 4 output (y4); three inverting cells, so y1 rising -> y4 falling
    meas tran a trig v(y1) val=$&vh rise=4 targ v(y4) val=$&vh fall=4
    meas tran b trig v(y1) val=$&vh fall=4 targ v(y4) val=$&vh rise=4
    let g3 = v("xdut.np[3]") - v("xdut.nn[3]")
    let g7 = v("xdut.np[7]") - v("xdut.nn[7]")
    meas tran t3r when g3=0 rise=4
    meas tran t3f when g3=0 fall=4
    meas tran t7r when g7=0 rise=4
    meas tran t7f when g7=0 fall=4
    let c = t7r - t3r
    let d = t7f - t3f
    if a <= 0 | b <= 0 | c <= 0 | d <= 0
      echo "cmcompare: a delay was not measured (code $cs, droop $lv)"
      quit 1
    end
    set a_{$cs}_{$lv} = "$&a"
    set b_{$cs}_{$lv} = "$&b"
    set c_{$cs}_{$lv} = "$&c"
    set d_{$cs}_{$lv} = "$&d"
  end
end
* sensitivity: worse of the two edges, per ns of the nominal delay
let ar0 = ($a_0_0.09 - $a_0_0) / 90 * 1e12
let af0 = ($b_0_0.09 - $b_0_0) / 90 * 1e12
let ar1 = ($a_1_0.09 - $a_1_0) / 90 * 1e12
let af1 = ($b_1_0.09 - $b_1_0) / 90 * 1e12
let cr0 = ($c_0_0.09 - $c_0_0) / 90 * 1e12
let cf0 = ($d_0_0.09 - $d_0_0) / 90 * 1e12
let cr1 = ($c_1_0.09 - $c_1_0) / 90 * 1e12
let cf1 = ($d_1_0.09 - $d_1_0) / 90 * 1e12
let k_a0 = max(abs(ar0), abs(af0))
let k_a1 = max(abs(ar1), abs(af1))
let k_c0 = max(abs(cr0), abs(cf0))
let k_c1 = max(abs(cr1), abs(cf1))
let da0 = $a_0_0 * 1e12
let da1 = $a_1_0 * 1e12
let dc0 = $c_0_0 * 1e12
let dc1 = $c_1_0 * 1e12
let n_a0 = k_a0 / (da0 / 1000)
let n_a1 = k_a1 / (da1 / 1000)
let n_c0 = k_c0 / (dc0 / 1000)
let n_c1 = k_c1 / (dc1 / 1000)
echo "cmos_code0_delay_ps = $&da0"
echo "cmos_code0_ps_per_mv = $&k_a0"
echo "cmos_code0_ps_per_mv_per_ns = $&n_a0"
echo "cmos_full_delay_ps = $&da1"
echo "cmos_full_ps_per_mv = $&k_a1"
echo "cmos_full_ps_per_mv_per_ns = $&n_a1"
echo "cml_code0_delay_ps = $&dc0"
echo "cml_code0_ps_per_mv = $&k_c0"
echo "cml_code0_ps_per_mv_per_ns = $&n_c0"
echo "cml_full_delay_ps = $&dc1"
echo "cml_full_ps_per_mv = $&k_c1"
echo "cml_full_ps_per_mv_per_ns = $&n_c1"
echo "signed ps/mV, rise then fall: cmos code0 $&ar0 $&af0 full $&ar1 $&af1; cml code0 $&cr0 $&cf0 full $&cr1 $&cf1"
.endc
.end
