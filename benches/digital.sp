karlrx digital cells bench: div4 -> LD -> deser at 32 lane-clock delays, and clkdet (design review L7, R6, R7, R12)
* Stimulus: benches/digital_wave.inc, written by benches/digital_wave.py (its docstring gives the timing).
* Run A (runa = 1), at {vdd} and at {vdd} - 90 mV: div4 on the shared clock CKS with an ideal EN that rises
* mid-cycle; the deserialiser on its own clock CKD, which lags CKS by 32 evenly spaced delays from 0.52 to
* 1.27 ns, one a word (the deskew line's CKL 0.539-1.234 ns behind the spine's crossing over codes 0..31,
* corners and both levels, with 20/40 ps for the spine's propagation and the c2c loads; div4 and the
* deserialiser are clocked through the same c2c cell, whose delays cancel); QE/QO ideal sources timed as the
* latch's output contract gives them in CKD's time (c2c 150-290 ps: valid from CKD's edge + 0.425 ns to
* + 0.885 ns, the complement elsewhere). Every word is read from Q[7:0] at WCK's
* falling edge by benches/digital_check.py.
* Run B (runb = 1), at both levels: clkdet on a clock that runs 28 cycles, stops held low, restarts and
* stops held high (EN delay and fall); a second clkdet on a floating, then noisy, then runt-carrying
* input (its EN must stay low).
* Each run writes digital_a0/a1/b0/b1.txt (wrdata); benches/digital_check.py reads them, prints the
* figures and exits 1 if a file, a column or an expected event is missing.
* Clocks are ideal full-swing CMOS with 40 ps edges, standing for the c2c cells (designed by the strobe
* part); 10 ohm source resistances (ideal sources straight onto gates stall the time step).

.param vdrop=0 runa=1 runb=0
.include benches/digital_wave.inc

* ---- supplies, one a cell so that each cell's power is read apart ----
Vdv vdv 0 {vdd-vdrop}
Vds vds 0 {vdd-vdrop}
Vcd vcd 0 {vdd-vdrop}
Vch vch 0 {vdd-vdrop}

* ---- run A: shared clock, EN, lane clock and the latches' outputs ----
Bcks cks_i 0 V = ({vdd-vdrop}) * {runa} * v(pcks)
Bcksb cksb_i 0 V = ({vdd-vdrop}) * {runa} * (1 - v(pcks))
Bckd ckd_i 0 V = ({vdd-vdrop}) * {runa} * v(pckd)
Bckdb ckdb_i 0 V = ({vdd-vdrop}) * {runa} * (1 - v(pckd))
Ben en 0 V = ({vdd-vdrop}) * {runa} * v(pen)
Bqe qe 0 V = ({vdd-vdrop}) * {runa} * v(pqe)
Bqo qo 0 V = ({vdd-vdrop}) * {runa} * v(pqo)
Rcks cks_i cks 10
Rcksb cksb_i cksb 10
Rckd ckd_i ckd 10
Rckdb ckdb_i ckdb 10

Xdv cks cksb en wck ld vdv 0 div4
Xds qe qo ckd ckdb ld q0 q1 q2 q3 q4 q5 q6 q7 vds 0 deser

* loads: LD spine to eight lanes, logic clock root, RTL flop inputs with their wire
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

* ---- run B: clkdet on a clock that stops and restarts, and on a bad input ----
Bckc ckc_i 0 V = ({vdd-vdrop}) * {runb} * v(pckc)
Rckc ckc_i ckc 10
Xcd ckc enc vcd 0 clkdet
Cen enc 0 10f
Bfl fl 0 V = ({vdd-vdrop}) * {runb} * (0.5 + v(pbad))
Xf fl enf vch 0 clkdet

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option klu
* run A at VDD
alterparam runa = 1
alterparam runb = 0
alterparam vdrop = 0
reset
save v(cks) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ckd) v(xds.ldr) i(vdv) i(vds) v(vdv)
tran 5p 175.5n 0 50p
wrdata digital_a0.txt v(cks) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ckd) v(xds.ldr) i(vdv) i(vds) v(vdv)
destroy all
* run A at VDD - 90 mV
alterparam vdrop = 0.09
reset
save v(cks) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ckd) v(xds.ldr) i(vdv) i(vds) v(vdv)
tran 5p 175.5n 0 50p
wrdata digital_a1.txt v(cks) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ckd) v(xds.ldr) i(vdv) i(vds) v(vdv)
destroy all
* run B at VDD
alterparam runa = 0
alterparam runb = 1
alterparam vdrop = 0
reset
save v(ckc) v(enc) v(enf) i(vcd) v(vcd)
tran 5p 100n 0 50p
wrdata digital_b0.txt v(ckc) v(enc) v(enf) i(vcd) v(vcd)
destroy all
* run B at VDD - 90 mV
alterparam vdrop = 0.09
reset
save v(ckc) v(enc) v(enf) i(vcd) v(vcd)
tran 5p 100n 0 50p
wrdata digital_b1.txt v(ckc) v(enc) v(enf) i(vcd) v(vcd)
quit
.endc
.end
