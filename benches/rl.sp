karlrx rl: differential input return loss of the receiver input, pads included
* Bench rl (plain ngspice .ac deck). What the channel sees at its receiver end:
* the pad pair, 200 fF on each pin to ground (board/pad.spice) + term
* (cells/term.sch) + the preamp's input (cells/preamp.sch), its outputs loaded
* by two latch inputs each (estimated 10 fF a latch input, bench capacitors, as
* in benches/preamp.sp, until cells/latch.sch exists), NBIAS from an ideal
* 100 uA into an nfet_01v8 W=4 L=0.5 diode (the bias cell's definition), VDD
* from {vdd}. The clock pair's input is the same pad + term + preamp (clkrx),
* with ckbuf on the preamp's outputs instead of latches, so this deck stands
* for both pairs.
* Reference: 100 ohm differential (50 ohm a side), 1 V differential EMF around
* the 1.2 V input common mode held by the bench sources:
*   Gamma = 2 V(INP,INN) - 1 = (Zin - 100) / (Zin + 100)
*   return_loss_db = min over 10 MHz .. 800 MHz of -20 log10 |Gamma|
* term_diff_ohm: DC resistance INP to INN of a second term instance, from
* +-50 mV about 1.2 V (poly heads and the corner's res and temperature included).
* term_cm_ohm_800mhz: |Z| of a third term instance with INP and INN driven
* together at 800 MHz: the two halves in parallel (25 ohm) plus the CM capacitor.
.include $ROOT/board/pad.spice
VDD VDD 0 {vdd}
VSP sp 0 dc 1.2 ac 0.5
VSN sn 0 dc 1.2 ac 0.5 180
RSP sp INP 50
RSN sn INN 50
XPAD INP INN pad
XTERM INP INN 0 term
* the receiver's input: preamp, bias diode, two latch loads per output
IB VDD NBIAS 100u
XNB NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
XPA INP INN OUTP OUTN NBIAS VDD 0 preamp
CLAT1P OUTP 0 10f
CLAT2P OUTP 0 10f
CLAT1N OUTN 0 10f
CLAT2N OUTN 0 10f
* DC resistance of the termination alone
VRP rp 0 dc 1.25
VRN rn 0 dc 1.15
XTR rp rn 0 term
* common-mode impedance of the termination (both pins driven together)
VCMT cmt 0 dc 1.2 ac 1
XTC cmt cmt 0 term
.control
set num_threads=1
op
let term_diff_ohm = 0.1 / (-i(VRP))
echo "term_diff_ohm = $&term_diff_ohm"
ac lin 800 10meg 800meg
let gam = 2 * (v(INP) - v(INN)) - 1
let rl = -db(gam)
let return_loss_db = vecmin(rl)
echo "return_loss_db = $&return_loss_db"
let rl_800 = rl[length(rl) - 1]
echo "return_loss_800mhz_db = $&rl_800"
let zcm = 1 / mag(i(VCMT))
let term_cm_ohm_800mhz = zcm[length(zcm) - 1]
echo "term_cm_ohm_800mhz = $&term_cm_ohm_800mhz"
.endc
.end
