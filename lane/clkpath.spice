* clkpath: the karlrx forwarded-clock path, shared by the eight lanes
* (hand-written level; leaf cells are xschem under cells/).
*   term        100 ohm across the clock pad pair
*   bias        IREF (100 uA sunk by the bench) -> NBIAS (tails), NDLY (delay cells)
*   clkrx       the data preamp + ckbuf: full-swing CK/CKB (lane/clkrx.spice)
*   clkdet      EN after clean clock cycles; holds div4 in reset otherwise
*   strobe_dly  6-bit strobe S0..S5 -> CKS/CKSB on the spine
*   spine       wire load of the CKS/CKSB run past 8 lanes
*   div4        WCK (200 MHz) and LD from CKS, for all eight lanes
*   7 more lanes: their deskew cells as real loads on the spine, each deskew
*               output loaded like one lane's clock net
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
* the seven other lanes: deskew at the middle code 16 (D4=1), outputs loaded as
* a lane's clock net: 22 fF of wire (lane/lane.spice CWL1) plus ~40 fF of latch
* and deser clock gates (estimate, two latches and nine flip-flops)
Xd1 CKS CKSB k1 k1b VSS VSS VSS VSS VDD NDLY VDD VSS deskew
Xd2 CKS CKSB k2 k2b VSS VSS VSS VSS VDD NDLY VDD VSS deskew
Xd3 CKS CKSB k3 k3b VSS VSS VSS VSS VDD NDLY VDD VSS deskew
Xd4 CKS CKSB k4 k4b VSS VSS VSS VSS VDD NDLY VDD VSS deskew
Xd5 CKS CKSB k5 k5b VSS VSS VSS VSS VDD NDLY VDD VSS deskew
Xd6 CKS CKSB k6 k6b VSS VSS VSS VSS VDD NDLY VDD VSS deskew
Xd7 CKS CKSB k7 k7b VSS VSS VSS VSS VDD NDLY VDD VSS deskew
CWK1 k1 VSS 62f
CWK1B k1b VSS 62f
CWK2 k2 VSS 62f
CWK2B k2b VSS 62f
CWK3 k3 VSS 62f
CWK3B k3b VSS 62f
CWK4 k4 VSS 62f
CWK4B k4b VSS 62f
CWK5 k5 VSS 62f
CWK5B k5b VSS 62f
CWK6 k6 VSS 62f
CWK6B k6b VSS 62f
CWK7 k7 VSS 62f
CWK7B k7b VSS 62f
.ends
