* lane: one karlrx data lane (hand-written level; leaf cells are xschem under cells/).
*   term    100 ohm res_high_po across the pad pair
*   sampler preamp + latch_e (CKL rising) + latch_o (CKL falling), lane/sampler.spice
*   deskew  5-bit per-lane delay of the strobed clock CKS -> lane clock CKL
*   deser   1:8: QE/QO shift registers on CKL, holding register loaded on LD
* VP VN CKL CKLB are ports so the bench can probe the eye and the sampling clock.
.subckt lane INP INN CKS CKSB LD D0 D1 D2 D3 D4 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ VP VN CKL CKLB NBIAS NDLY VDD VSS
Xterm INP INN VSS term
Xsamp INP INN CKL CKLB QE QO VP VN NBIAS VDD VSS sampler
Xdsk CKS CKSB CKL CKLB D0 D1 D2 D3 D4 NDLY VDD VSS deskew
Xdes QE QO CKL CKLB LD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS deser
* lane clock wire: deskew output to the two latches and the deser, ~150 um of
* metal within the lane at ~0.15 fF/um
CWL1 CKL VSS 22f
CWL2 CKLB VSS 22f
* latch outputs to the deser, ~60 um each
CWQ1 QE VSS 9f
CWQ2 QO VSS 9f
.ends
