* sampler: the data sampler of one lane (hand-written level; leaf cells are xschem under cells/).
*   preamp   two-OTA preamplifier, INP/INN -> OUTP/OUTN (exposed as VP/VN for the eye probe)
*   latch_e  samples VP-VN on CKL rising  (CK=CKL,  CKB=CKLB), QP -> QE
*   latch_o  samples VP-VN on CKL falling (CK=CKLB, CKB=CKL),  QP -> QO
* QN of each latch drives only its output inverter's twin (kept for symmetry of the load); it is left
* unconnected here. Each latch holds its decision until its next one (set-reset stage, design review
* L3), so QE is valid from CKL rising + clk-q to the next CKL rising and QO likewise from CKL falling.
* CKL/CKLB come from the deskew line referenced to VSS (0-0.10 V low, 0.85-1.05 V high); each of them
* drives one latch's CK and the other's CKB. Each latch adds about 8 fF per input side in the track
* phase (latch bench, cin_track_ff 7.8 fF at tt), so the preamp sees about 16 fF per side from the
* latches plus the wire below.
.subckt sampler INP INN CKL CKLB QE QO VP VN NBIAS VDD VSS
Xpre INP INN VP VN NBIAS VDD VSS preamp
Xlate VP VN CKL CKLB QE QEN NBIAS VDD VSS latch
Xlato VP VN CKLB CKL QO QON NBIAS VDD VSS latch
* preamp output to the two latch input pairs: ~40 um of metal 2 each (the latches sit either side
* of the preamp), ~0.1 fF/um to substrate and neighbours
CWVP VP VSS 4f
CWVN VN VSS 4f
.ends
