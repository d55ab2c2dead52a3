* clkpath: the karlrx forwarded-clock path, shared by the eight lanes
* (hand-written level; leaf cells are xschem under cells/).
*   term        100 ohm across the clock pad pair
*   bias        IREF (100 uA sunk by the bench) -> NBIAS (tails), NDLY (delay cells)
*   clkrx       two data preamps in parallel -> OP/ON (current mode), and ckbuf on
*               OP/ON -> CK/CKB (CMOS) for clkdet only (lane/clkrx.spice)
*   clkdet      EN after clean clock cycles; holds div4 in reset otherwise
*   strobe_dly  6-bit strobe line S0..S5, fed from OP/ON directly, current mode;
*               its spine driver gives CKSH/CKSHB at the spine head (interface 2)
*   spine       the CKS/CKSB wire past the eight lanes, with the input stages of
*               seven more lanes' deskew lines; the lane under test taps its far
*               end (ports CKS/CKSB)
*   c2c         at the spine head: current mode -> CMOS for div4 (interface 4)
*   div4        WCK (200 MHz) and LD from the strobed clock, for all eight lanes
* The sampling clock stays differential and current mode from the clock preamp
* to the lane's deskew line (design review L1); full swing only in ckbuf and c2c,
* outside the sampling path. Ports as before.
.subckt clkpath CKP CKN IREF S0 S1 S2 S3 S4 S5 CKS CKSB WCK LD NBIAS NDLY VDD VSS
Xterm CKP CKN VSS term
Xbias IREF NBIAS NDLY VDD VSS bias
Xrx CKP CKN OP ON CK CKB NBIAS VDD VSS clkrx
Xdet CK EN VDD VSS clkdet
Xstb OP ON CKSH CKSHB S0 S1 S2 S3 S4 S5 NDLY VDD VSS strobe_dly
Xsp CKSH CKSHB CKS CKSB NDLY VDD VSS spine
Xc2c CKSH CKSHB CK4 CK4B NDLY VDD VSS c2c
* c2c outputs to div4, ~30 um
CWC4 CK4 VSS 5f
CWC4B CK4B VSS 5f
Xdiv CK4 CK4B EN WCK LD VDD VSS div4
* LD and WCK run the same 800 um to the eight lanes and the logic
CWLD LD VSS 160f
CWW WCK VSS 160f
.ends

* spine: CKS/CKSB from the strobe line's driver at the head (A, AB) to the
* lane under test at the far end (F, FB). 8 lanes at ~100 um pitch: 800 um of
* wide M3 a net at ~0.2 fF/um and ~0.1 ohm/um, as eight RC sections of
* 10 ohm and 20 fF; lane k's deskew input taps section k. Taps 1..7 carry the
* seven other lanes' deskew input stages (dsk_stub); tap 8 (F, FB) is the lane
* under test, whose own deskew line the lane deck (or a bench's own stub) adds.
* The c2c at the head is added by clkpath (or the bench).
.subckt spine A AB F FB NDLY VDD VSS
R1 A s1 10
R2 s1 s2 10
R3 s2 s3 10
R4 s3 s4 10
R5 s4 s5 10
R6 s5 s6 10
R7 s6 s7 10
R8 s7 F 10
C1 s1 VSS 20f
C2 s2 VSS 20f
C3 s3 VSS 20f
C4 s4 VSS 20f
C5 s5 VSS 20f
C6 s6 VSS 20f
C7 s7 VSS 20f
C8 F VSS 20f
RB1 AB b1 10
RB2 b1 b2 10
RB3 b2 b3 10
RB4 b3 b4 10
RB5 b4 b5 10
RB6 b5 b6 10
RB7 b6 b7 10
RB8 b7 FB 10
CB1 b1 VSS 20f
CB2 b2 VSS 20f
CB3 b3 VSS 20f
CB4 b4 VSS 20f
CB5 b5 VSS 20f
CB6 b6 VSS 20f
CB7 b7 VSS 20f
CB8 FB VSS 20f
Xd1 s1 b1 NDLY VDD VSS dsk_stub
Xd2 s2 b2 NDLY VDD VSS dsk_stub
Xd3 s3 b3 NDLY VDD VSS dsk_stub
Xd4 s4 b4 NDLY VDD VSS dsk_stub
Xd5 s5 b5 NDLY VDD VSS dsk_stub
Xd6 s6 b6 NDLY VDD VSS dsk_stub
Xd7 s7 b7 NDLY VDD VSS dsk_stub
.ends

* dsk_stub: STAND-IN for the input stage of one lane's deskew line, as a load
* on the spine, until the deskew line's own input stage is merged: an
* nfet_01v8_lvt differential pair W=2 L=0.15 (twice the strobe line's stage),
* its tail ~45 uA from NDLY (nfet_01v8 W=3 L=1), res_high_po loads (~9.5 kohm)
* to VDD, ~5 fF of next-stage gates on each output. Its gate and Miller
* capacitance (~3-4 fF a side) is what the spine sees, to be replaced
* by the deskew line's input stage when that cell is merged.
.subckt dsk_stub INP INN NDLY VDD VSS
XM1 on INP t VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XM2 op INN t VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XMT t NDLY VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1
XR1 on VDD VSS sky130_fd_pr__res_high_po W=0.35 L=9
XR2 op VDD VSS sky130_fd_pr__res_high_po W=0.35 L=9
CO1 on VSS 5f
CO2 op VSS 5f
.ends
