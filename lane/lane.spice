* lane: one karlrx data lane (hand-written level; leaf cells are xschem under cells/).
*   lane_ana  the lane's analogue part (below): term, sampler, deskew line, c2c and their wires
*   deser     1:8: QE/QO shift registers on CKD, holding register loaded on LD
* VP VN CKL CKLB are ports so the bench can probe the eye and the sampling clock.
.subckt lane INP INN CKS CKSB LD D0 D1 D2 D3 D4 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ VP VN CKL CKLB NBIAS NDLY VDD VSS
Xana INP INN CKS CKSB D0 D1 D2 D3 D4 QE QO CKD CKDB VP VN CKL CKLB NBIAS NDLY VDD VSS
+ lane_ana
Xdes QE QO CKD CKDB LD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS deser
* c2c output to the deserialiser's eight flops a side, ~100 um
CWD1 CKD VSS 15f
CWD2 CKDB VSS 15f
* latch outputs to the deser, ~60 um each
CWQ1 QE VSS 9f
CWQ2 QO VSS 9f
.ends

* lane_ana: the lane without its deserialiser, so that a bench can run the lane's clock
* branch and its loads (the start-up run, the settling pass of the lane bench) without the
* deserialiser's 1242 MOSFETs; `lane` above adds the deserialiser and its wires.
*   term    100 ohm res_high_po across the pad pair
*   sampler preamp + latch_e (CKL rising) + latch_o (CKL falling), cells/sampler.sch (drawn)
*   deskew  5-bit per-lane delay in current mode: the spine pair CKS/CKSB (current mode, levels
*           VDD and about VDD - 0.4 V) -> the latches' clock pair CKL/CKLB (levels referenced to
*           VSS: about 0 V and tail current * resistance, about 0.95 V at tt)
*   c2c     CKL/CKLB -> CKD/CKDB, full-swing CMOS for the deserialiser only (outside the sampling
*           path; ports CKI CKIB CK CKB NDLY VDD VSS, NDLY biasing its input stages)
.subckt lane_ana INP INN CKS CKSB D0 D1 D2 D3 D4 QE QO CKD CKDB VP VN CKL CKLB NBIAS NDLY
+ VDD VSS
Xterm INP INN VSS term
* If the latch gains a full-swing clock pin for a device that does not set the sampling
* instant (precharge, reset; interface 3), it connects here to CKD/CKDB from Xc2c, never to CKL.
Xsamp INP INN CKL CKLB QE QO VP VN NBIAS VDD VSS sampler
Xdsk CKSL CKSBL CKL CKLB D0 D1 D2 D3 D4 NDLY VDD VSS deskew
Xc2c CKL CKLB CKD CKDB NDLY VDD VSS c2c
* spine tap: the lane's deskew input sits beside the spine, ~20 um of metal 3 at ~0.15 fF/um
* and ~40 ohm (the spine's own wire and its eight taps are in lane/clkpath.spice)
RTS CKS CKSL 40
RTSB CKSB CKSBL 40
CTS CKSL VSS 3f
CTSB CKSBL VSS 3f
* lane clock wire: deskew output to the two latches and the c2c, ~150 um of metal within the
* lane at ~0.15 fF/um (interface 3's 22 fF a side)
CWL1 CKL VSS 22f
CWL2 CKLB VSS 22f
.ends
