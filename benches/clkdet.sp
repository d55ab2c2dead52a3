karlrx clock detector bench: clkdet on a clock that stops and restarts, and on a bad input (design review R7)
* Stimulus: benches/clkdet_wave.inc, written by benches/digital_wave.py (its docstring gives the timing).
* At {vdd} and at {vdd} - 90 mV: clkdet on a clock that runs 28 cycles, stops held low, restarts and
* stops held high (EN delay and fall); a second clkdet on a floating, then noisy, then runt-carrying
* input (its EN must stay low). Split from the deserialiser's deck (benches/digital.sp), so that neither
* carries the other's cells or sources.
* Each run writes digital_b0/b1.txt (wrdata); `benches/digital_check.py clkdet` reads them, prints the
* figures and exits 1 if a file, a column or an expected event is missing.
* The clock is ideal full-swing CMOS with 40 ps edges through 10 ohm.

.param vdrop=0
.include benches/clkdet_wave.inc

* ---- supplies, one a clkdet ----
Vcd vcd 0 {vdd-vdrop}
Vch vch 0 {vdd-vdrop}

Bckc ckc_i 0 V = ({vdd-vdrop}) * v(pckc)
Rckc ckc_i ckc 10
Xcd ckc enc vcd 0 clkdet
Cen enc 0 10f
* bad input: mid-rail plus the generator's noise and runts
Bfl fl 0 V = ({vdd-vdrop}) * (0.5 + v(pbad))
Xf fl enf vch 0 clkdet

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* at VDD: the deck as loaded (vdrop = 0), no reset
save v(ckc) v(enc) v(enf) i(vcd) v(vcd)
tran 5p 100n 0 50p
wrdata digital_b0.txt v(ckc) v(enc) v(enf) i(vcd) v(vcd)
destroy all
* at VDD - 90 mV
alterparam vdrop = 0.09
reset
save v(ckc) v(enc) v(enf) i(vcd) v(vcd)
tran 5p 100n 0 50p
wrdata digital_b1.txt v(ckc) v(enc) v(enf) i(vcd) v(vcd)
quit
.endc
.end
