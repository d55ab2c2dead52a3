* host: the far-end LVDS driver (bench part, not silicon).
* A bridge-switched current driver: the four bridge switches steer a current IB
* into OUTP and back out of OUTN (or the reverse); its Norton equivalent is one
* floating source of IB * PAT, PAT = the switch state in [-1, +1] (the pattern
* node that benches/lane.py writes as a PWL, with linear 200 ps ramps, so 20-80 %
* edges of 120 ps). Source impedance: 100 ohm single-ended per side to the 1.2 V
* common mode (IEEE 1596.3 allows 40-140 ohm), i.e. 200 ohm across the pair.
* Calibration: into a 100 ohm load the bridge current divides 200 : 100, so
*   I(load) = IB * 200 / (200 + 100); IB = 5.25 mA gives 3.5 mA, VOD = 350 mV,
*   700 mVppd (the LVDS standard's VOD, read by the lane bench on a replica).
* Ports: PAT (pattern, volts = switch state), OUTP OUTN (the driven pair).
.subckt host PAT OUTP OUTN ib=5.25m rs=100 vcm=1.2
Vcm cm 0 {vcm}
* the bridge: IB * PAT flows from OUTN through the switches into OUTP
Bsw OUTN OUTP I = {ib} * max(-1, min(1, v(PAT)))
* source (back-termination) resistance of each output to the common mode
Rsp OUTP cm {rs}
Rsn OUTN cm {rs}
.ends
