* clkpath: the karlrx forwarded-clock path, shared by the eight lanes
* (hand-written level; leaf cells are xschem under cells/).
*   term        100 ohm across the clock pad pair
*   bias        IREF (100 uA sunk by the bench) -> NBIAS (tails), NDLY (delay cells)
*   clkrx       the data preamp + ckbuf: full-swing CK/CKB (lane/clkrx.spice)
*   clkdet      EN after clean clock cycles; holds div4 in reset otherwise
*   strobe_dly  6-bit strobe S0..S5 -> CKS/CKSB on the spine
*   spine       wire load of the CKS/CKSB run past 8 lanes
*   div4        WCK (200 MHz) and LD from CKS, for all eight lanes
*   7 more lanes: the input stages of their deskew lines as real loads on the spine
* The lane under test taps the spine at its far end (CKS/CKSB ports).
.subckt clkpath CKP CKN IREF S0 S1 S2 S3 S4 S5 CKS CKSB WCK LD NBIAS NDLY VDD VSS
Xterm CKP CKN VSS term
Xbias IREF NBIAS NDLY VDD VSS bias
Xrx CKP CKN CK CKB NBIAS VDD VSS clkrx
Xdet CK EN VDD VSS clkdet
Xstb CK CKB CKS CKSB S0 S1 S2 S3 S4 S5 NDLY VDD VSS strobe_dly
Xdiv CKS CKSB EN WCK LD VDD VSS div4
* spine: 8 lanes at ~100 um pitch, 800 um of metal per clock net at ~0.2 fF/um
* (wide M3 with neighbours), one 20 fF segment per lane pitch; its resistance
* (~80 ohm end to end) is left out, so all segments sit on the one net
CWS1 CKS VSS 20f
CWS2 CKS VSS 20f
CWS3 CKS VSS 20f
CWS4 CKS VSS 20f
CWS5 CKS VSS 20f
CWS6 CKS VSS 20f
CWS7 CKS VSS 20f
CWS8 CKS VSS 20f
CWSB1 CKSB VSS 20f
CWSB2 CKSB VSS 20f
CWSB3 CKSB VSS 20f
CWSB4 CKSB VSS 20f
CWSB5 CKSB VSS 20f
CWSB6 CKSB VSS 20f
CWSB7 CKSB VSS 20f
CWSB8 CKSB VSS 20f
* LD and WCK run the same 800 um to the eight lanes and the logic
CWLD LD VSS 160f
CWW WCK VSS 160f
* the seven other lanes: each loads the spine with its deskew line's input
* stage (the first inverter of cells/deskew on CKI and on CKIB: pfet W=2,
* nfet W=1, L=0.15), switching into a 5 fF load. The rest of those
* lines never reaches the spine, so it is left out of this level: a whole
* deskew per lane would add 1,800 devices and half the lane deck's run time.
Xd1 CKS CKSB VDD VSS dsk_in
Xd2 CKS CKSB VDD VSS dsk_in
Xd3 CKS CKSB VDD VSS dsk_in
Xd4 CKS CKSB VDD VSS dsk_in
Xd5 CKS CKSB VDD VSS dsk_in
Xd6 CKS CKSB VDD VSS dsk_in
Xd7 CKS CKSB VDD VSS dsk_in
.ends

* dsk_in: the input stage of one deskew line (cells/deskew, first inverter of
* each side, sizes copied from it), used as a lane's load on the spine. Its
* outputs carry ~5 fF, the gates of the stage that follows in the line. In
* the cell the nfet's source goes through the NDLY current limiter; here it
* goes to VSS, so only the gate load on the spine is modelled, not that stage's
* own delay (which no node of the lane under test sees).
.subckt dsk_in CKI CKIB VDD VSS
XMP1 x1 CKI VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 x1 CKI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 x2 CKIB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 x2 CKIB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CW1 x1 VSS 5f
CW2 x2 VSS 5f
.ends
