karlrx digital cells bench: div4 -> LD -> deser, each clocked through its own c2c cell, at 32 lane-clock lags (design review L7, R6, R12, D3)
* Stimulus: benches/digital_wave.inc, written by benches/digital_wave.py (its docstring gives the timing).
* Run A, at {vdd} and at {vdd} - 90 mV: div4 clocked through the spine head's c2c (Xc4) from the spine pair's
* levels (VDD and VDD - 0.42 V, 130 ps ramps), with an ideal EN that rises mid-cycle; the deserialiser clocked
* through the lane's c2c (Xcl) from the latch clock pair's levels (0.10/0.76 V, VSS-referenced, 283.3 ps ramps:
* the latch clock driver's lowest high level and slowest edge, 170 ps 20-80 %, design review E3),
* lagging the spine pair by 32 evenly spaced lags from 0.52 to 1.27 ns, one a word (the deskew line's CKL
* 0.539-1.234 ns behind the spine's crossing over codes 0..31, corners and both levels, with 40 ps for the
* spine's propagation and 20 ps below); QE/QO ideal sources timed as the latch's output contract gives them
* in CKL's own time (valid from CKL's edge + 575 ps to + 1175 ps, the complement elsewhere). The two c2c
* cells' different delays are simulated (design review D3), not assumed to cancel.
* Every word is read from Q[7:0] at WCK's falling edge by benches/digital_check.py, which also reads LD at
* XLR's D input (the LD pin: XLR's master is its only load in deser) against XLR's clock (the lane c2c's
* CK falling, at the deser pin) for each word's sample.
* Each run writes digital_a0/a1.txt (wrdata); benches/digital_check.py reads them, prints the
* figures and exits 1 if a file, a column or an expected event is missing.
* The c2c cells' NDLY comes from the bias cell on an ideal 100 uA IREF (the IP's input); its input pairs
* see the sources through 10 ohm (ideal sources straight onto gates stall the time step).
* Time step: 20 ps ceiling, default tolerances. Checked against a reference (the first 40 ns at tt, ceiling
* 5 ps, reltol 1e-4, design-time copy of this deck on commit ada9594): both c2c outputs, CKX, LD, LDR, G, WCK
* and Q[7:0] cross mid-rail within 2.8 ps of it.

.param vdrop=0
.include benches/digital_wave.inc

* ---- supplies, one a block so that div4's and the deserialiser's power are read apart ----
Vdv vdv 0 {vdd-vdrop}
Vds vds 0 {vdd-vdrop}
Vcc vcc 0 {vdd-vdrop}

* ---- bias for the two c2c cells ----
Iref iref 0 100u
Xbias iref nbx ndly vcc 0 bias

* ---- spine pair (div4's c2c input) and latch clock pair (the lane's c2c input) ----
Bsp sp_i 0 V = ({vdd-vdrop}) - 0.42 * (1 - v(pcks))
Bsn sn_i 0 V = ({vdd-vdrop}) - 0.42 * v(pcks)
* the latch clock pair at 0.10/0.76 V (design review E3)
Blp lp_i 0 V = 0.10 + 0.66 * v(pckl)
Bln ln_i 0 V = 0.10 + 0.66 * (1 - v(pckl))
Rsp sp_i sp 10
Rsn sn_i sn 10
Rlp lp_i lp 10
Rln ln_i ln 10
Xc4 sp sn ck4 ck4b ndly vcc 0 c2c
Xcl lp ln ckd ckdb ndly vcc 0 c2c
* c2c outputs: to div4 ~30 um (as in lane/clkpath.spice), to the deserialiser ~100 um (lane/lane.spice)
Cc4 ck4 0 5f
Cc4b ck4b 0 5f
Ccd ckd 0 15f
Ccdb ckdb 0 15f

* ---- EN and the latches' outputs ----
Ben en 0 V = ({vdd-vdrop}) * v(pen)
Bqe qe_i 0 V = ({vdd-vdrop}) * v(pqe)
Bqo qo_i 0 V = ({vdd-vdrop}) * v(pqo)
Rqe qe_i qe 10
Rqo qo_i qo 10
* latch outputs to the deser, ~60 um each (lane/lane.spice)
Cqe qe 0 9f
Cqo qo 0 9f

Xdv ck4 ck4b en wck ld vdv 0 div4
Xds qe qo ckd ckdb ld q0 q1 q2 q3 q4 q5 q6 q7 vds 0 deser

* loads: LD and WCK run 800 um to the eight lanes and the logic (lane/clkpath.spice); RTL flop inputs with their wire
Cld ld 0 160f
Cwck wck 0 160f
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
save v(ck4) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ldr) v(xds.g) v(xds.ckx) i(vdv) i(vds) v(vdv)
tran 5p 170.5n 0 20p
wrdata digital_a0.txt v(ck4) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ldr) v(xds.g) v(xds.ckx) i(vdv) i(vds) v(vdv)
destroy all
* at VDD - 90 mV
alterparam vdrop = 0.09
reset
save v(ck4) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ldr) v(xds.g) v(xds.ckx) i(vdv) i(vds) v(vdv)
tran 5p 170.5n 0 20p
wrdata digital_a1.txt v(ck4) v(ckd) v(wck) v(ld) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xds.ldr) v(xds.g) v(xds.ckx) i(vdv) i(vds) v(vdv)
quit
.endc
.end
