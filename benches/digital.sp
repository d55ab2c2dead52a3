karlrx digital cells bench: clkdet -> div4 -> LD -> deser, word check
* CKS: 800 MHz full swing, 40 ps edges, from t0 = 2 ns; it stops held LOW after 28 cycles, restarts on a
* whole cycle 21.5 ns later, and stops held HIGH after 14 more cycles (EN must fall within 20 ns both times).
* Lane clock CKL = CKS delayed by {dsk}; QE/QO are ideal sources timed as the latch contract gives them:
* the bit is valid from 250 ps after its lane-clock edge until 40 ps after the opposite edge (the bench
* keeps 10 ps inside the hold end) and is the complement elsewhere, so any sample outside the window errs.
* The control block runs four transients (dsk = 0.55 and 1.3 ns, the span of lane-clock delays behind CKS that the
* deskew line gives over codes and corners (design review R12), each at {vdd} and at {vdd} - 90 mV; the two at
* dsk = 1.3 ns stop after the first clock segment, to save time) writing
* digital_run0..3.txt; benches/digital_check.py reads them and prints the figures (exit 1 if any is
* missing or unparsed). A second clkdet sees a bad input (floating, noisy, runts) and must not give EN.

.param vdd=1.8
.param dsk=0.55n vdrop=0
.param tper=1.25n t0=2n
.param tstop1={2n + 28.75*1.25n} trest={2n + 46*1.25n} tstop2={2n + 60.25*1.25n}

* ---- supplies, one per cell so that each cell's power is read apart ----
Vcd vcd 0 {vdd-vdrop}
Vdv vdv 0 {vdd-vdrop}
Vds vds 0 {vdd-vdrop}

* ---- clocks ----
Vrc rawc 0 PULSE(0 1 {t0} 40p 40p {tper/2-40p} {tper})
Vrl rawl 0 PULSE(0 1 {t0+dsk} 40p 40p {tper/2-40p} {tper})
Bcks cks_i 0 V = ({vdd-vdrop}) * ((time < {tstop1}) ? v(rawc) : ((time < {trest}) ? 0 : ((time < {tstop2}) ? v(rawc) : 1)))
Bcksb cksb_i 0 V = ({vdd-vdrop}) - v(cks_i)
Bckl ckl_i 0 V = ({vdd-vdrop}) * ((time < {tstop1}+{dsk}) ? v(rawl) : ((time < {trest}+{dsk}) ? 0 : ((time < {tstop2}+{dsk}) ? v(rawl) : 1)))
Bcklb cklb_i 0 V = ({vdd-vdrop}) - v(ckl_i)

* 10 ohm source resistance on each clock (ideal sources straight onto gates stall the time step)
Rcks cks_i cks 10
Rcksb cksb_i cksb 10
Rckl ckl_i ckl 10
Rcklb cklb_i cklb 10

* ---- data as the latches give it ----
* be/bo: the even/odd bits of the 32-bit stream d(j) = 01000100 11101001 01110111 01111000 (j = 0..31,
* repeating; even bit of lane-clock cycle n = d(2n mod 32), odd = d(2n+1 mod 32)), changing 250 ps before the lane clock
* edge (inside the invalid span, off the clock breakpoints) with 30 ps ramps. ge/go = 0 inside the valid window (fully valid 250 ps after the edge, leaving at
* 640 ps, mid-rail 655 ps, i.e. 30 ps after the opposite edge: inside the contract's 40 ps), 1 elsewhere.
* QE = be XOR ge: the complement of the bit outside its window.
Vbe be 0 PWL(0n 0 0.03n 0 1.25n 0 1.28n 0 2.5n 0 2.53n 0 3.75n 0 3.78n 0 5n 0 5.03n 1 6.25n 1 6.28n 1 7.5n 1 7.53n 1 8.75n 1 8.78n 0 10n 0 10.03n 0 11.25n 0 11.28n 1 12.5n 1 12.53n 0 13.75n 0 13.78n 1 15n 1 15.03n 0 16.25n 0 16.28n 1 17.5n 1 17.53n 1 18.75n 1 18.78n 0 20n 0) r=0 td={t0+dsk-0.25n}
Vbo bo 0 PWL(0n 0 0.03n 1 1.25n 1 1.28n 0 2.5n 0 2.53n 1 3.75n 1 3.78n 0 5n 0 5.03n 1 6.25n 1 6.28n 0 7.5n 0 7.53n 0 8.75n 0 8.78n 1 10n 1 10.03n 1 11.25n 1 11.28n 1 12.5n 1 12.53n 1 13.75n 1 13.78n 1 15n 1 15.03n 1 16.25n 1 16.28n 1 17.5n 1 17.53n 0 18.75n 0 18.78n 0 20n 0) r=0 td={t0+dsk+tper/2-0.25n}
Vge ge 0 PULSE(1 0 {t0+dsk+0.22n} 30p 30p 0.39n {tper})
Vgo go 0 PULSE(1 0 {t0+dsk+tper/2+0.22n} 30p 30p 0.39n {tper})
Bqe qe 0 V = ({vdd-vdrop}) * (v(be) + v(ge) - 2*v(be)*v(ge))
Bqo qo 0 V = ({vdd-vdrop}) * (v(bo) + v(go) - 2*v(bo)*v(go))

* ---- the cells ----
Xcd cks en vcd 0 clkdet
Xdv cks cksb en wck ld vdv 0 div4
Xds qe qo ckl cklb ld q0 q1 q2 q3 q4 q5 q6 q7 vds 0 deser

* ---- loads: LD spine to eight lanes, logic clock root, RTL flop inputs ----
Cld ld 0 150f
Cwck wck 0 50f
Cq0 q0 0 15f
Cq1 q1 0 15f
Cq2 q2 0 15f
Cq3 q3 0 15f
Cq4 q4 0 15f
Cq5 q5 0 15f
Cq6 q6 0 15f
Cq7 q7 0 15f

* ---- one more clkdet with a bad input: floating (mid-rail DC) to 30 ns, then mid-rail + uniform noise of
* +-0.2 V in 50 ps steps to 60 ns, then runts of 0.4 Vpp about mid-rail at 800 MHz to the end (windows
* with 1 ns ramps, so the input stays continuous). Its EN must stay low.
Vch vch 0 {vdd-vdrop}
Vfn fln 0 DC 0 TRRANDOM(1 50p 1.234p 0.2 0)
Vfr flr 0 PULSE(-0.2 0.2 {t0+0.1n} 40p 40p {tper/2-40p} {tper})
Vw1 w1 0 PWL(0 0 30n 0 31n 1 59n 1 60n 0)
Vw2 w2 0 PWL(0 0 60n 0 61n 1)
Bfl fl 0 V = ({(vdd-vdrop)/2}) + v(fln)*v(w1) + v(flr)*v(w2)
Xf fl enf vch 0 clkdet

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(cks) v(ckl) v(en) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vcd) i(vdv) i(vds) v(vcd) v(enf)
* run 0: dsk = 0.55 ns, VDD
alterparam dsk = 0.55n
alterparam vdrop = 0
reset
tran 5p 100n 0 50p
wrdata digital_run0.txt v(cks) v(ckl) v(en) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vcd) i(vdv) i(vds) v(vcd) v(enf)
* run 1: dsk = 1.3 ns, VDD; first clock segment only (no restart), to save time
alterparam dsk = 1.3n
alterparam vdrop = 0
alterparam trest = 1
alterparam tstop2 = 2
reset
tran 5p 60n 0 50p
wrdata digital_run1.txt v(cks) v(ckl) v(en) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vcd) i(vdv) i(vds) v(vcd) v(enf)
* run 2: dsk = 0.55 ns, VDD - 90 mV
alterparam dsk = 0.55n
alterparam vdrop = 0.09
alterparam trest = 59.5n
alterparam tstop2 = 77.3125n
reset
tran 5p 100n 0 50p
wrdata digital_run2.txt v(cks) v(ckl) v(en) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vcd) i(vdv) i(vds) v(vcd) v(enf)
* run 3: dsk = 1.3 ns, VDD - 90 mV; first clock segment only
alterparam dsk = 1.3n
alterparam vdrop = 0.09
alterparam trest = 1
alterparam tstop2 = 2
reset
tran 5p 60n 0 50p
wrdata digital_run3.txt v(cks) v(ckl) v(en) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vcd) i(vdv) i(vds) v(vcd) v(enf)
quit
.endc
.end
