karlrx digital cells bench: div4 -> LD -> deser at 32 lane-clock delays (design review L7, R6, R12)
* Stimulus: benches/digital_wave.inc, written by benches/digital_wave.py (its docstring gives the timing).
* Run A, at {vdd} and at {vdd} - 90 mV: div4 on the shared clock CKS with an ideal EN that rises
* mid-cycle; the deserialiser on its own clock CKD, which lags CKS by 32 evenly spaced delays from 0.52 to
* 1.27 ns, one a word (the deskew line's CKL 0.539-1.234 ns behind the spine's crossing over codes 0..31,
* corners and both levels, with 20/40 ps for the spine's propagation and the c2c loads; div4 and the
* deserialiser are clocked through the same c2c cell, whose delays cancel); QE/QO ideal sources timed as the
* latch's output contract gives them in CKD's time (c2c 150-290 ps: valid from CKD's edge + 0.425 ns to
* + 0.885 ns, the complement elsewhere). Every word is read from Q[7:0] at WCK's
* falling edge by benches/digital_check.py.
* The clock detector has its own deck (benches/clkdet.sp): an idle cell costs its every device at every
* time step and its sources' corners are breakpoints of the step, so neither run carries the other's.
* Each run writes digital_a0/a1.txt (wrdata); benches/digital_check.py reads them, prints the
* figures and exits 1 if a file, a column or an expected event is missing.
* Clocks are ideal full-swing CMOS with 40 ps edges, standing for the c2c cells (designed by the strobe
* part); 10 ohm source resistances (ideal sources straight onto gates stall the time step).
* Time step: 20 ps ceiling, default tolerances. Checked against a reference (the first 40 ns at tt, ceiling
* 5 ps, reltol 1e-4): WCK, LD and Q[7:0] cross mid-rail within 11 ps of it (50 ps ceiling: 40 ps, late;
* 10 ps: 4 ps at 1.5 times the iterations). Most points come from the sources' corners, not the ceiling.

.param vdrop=0
.include benches/digital_wave.inc

* ---- supplies, one a cell so that each cell's power is read apart ----
Vdv vdv 0 {vdd-vdrop}
Vds vds 0 {vdd-vdrop}

* ---- shared clock, EN, lane clock and the latches' outputs ----
Bcks cks_i 0 V = ({vdd-vdrop}) * v(pcks)
Bcksb cksb_i 0 V = ({vdd-vdrop}) * (1 - v(pcks))
Bckd ckd_i 0 V = ({vdd-vdrop}) * v(pckd)
Bckdb ckdb_i 0 V = ({vdd-vdrop}) * (1 - v(pckd))
Ben en 0 V = ({vdd-vdrop}) * v(pen)
Bqe qe 0 V = ({vdd-vdrop}) * v(pqe)
Bqo qo 0 V = ({vdd-vdrop}) * v(pqo)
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* at VDD: the deck as loaded (vdrop = 0), no reset
save v(cks) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ckd) v(xds.ldr) i(vdv) i(vds) v(vdv)
tran 5p 170.5n 0 20p
wrdata digital_a0.txt v(cks) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ckd) v(xds.ldr) i(vdv) i(vds) v(vdv)
destroy all
* at VDD - 90 mV
alterparam vdrop = 0.09
reset
save v(cks) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ckd) v(xds.ldr) i(vdv) i(vds) v(vdv)
tran 5p 170.5n 0 20p
wrdata digital_a1.txt v(cks) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ckd) v(xds.ldr) i(vdv) i(vds) v(vdv)
quit
.endc
.end
