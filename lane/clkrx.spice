* clkrx: the forwarded-clock receiver (hand-written level; leaf cells are xschem
* under cells/): the data preamplifier (cells/preamp.sch) + ckbuf (cells/ckbuf.sch).
*   Xpre1, Xpre2  two instances of the data preamp in parallel (inputs, outputs,
*                 NBIAS tied): the same cell, twice the pair area for the clock,
*                 so the input-referred offset falls by sqrt(2): 2.2 mV sigma for
*                 one preamp (30-sample tt mismatch run of cells/preamp.sch) ->
*                 ~1.6 mV, near the 1.5 mV the duty budget asks of the clock
*                 preamp (design review R2). Gain and bandwidth stay those of one
*                 preamp (twice the gm, half the load resistance, twice the
*                 capacitance); supply current and input capacitance double.
*   Xbuf          two inverter stages, self-referenced to the preamp's output CM,
*                 with a cross-coupled pair that holds CK/CKB complementary.
* Wire loads (CW*): the preamps sit at the clock pads and the ckbuf at the head
* of the strobe line, ~100 um apart (M2 at ~0.2 fF/um, with neighbours):
* 20 fF on each preamp output net. CK/CKB run ~50 um from the ckbuf to the strobe
* line input and to clkdet: 10 fF each.
.subckt clkrx INP INN CK CKB NBIAS VDD VSS
Xpre1 INP INN OP ON NBIAS VDD VSS preamp
Xpre2 INP INN OP ON NBIAS VDD VSS preamp
CWOP OP VSS 20f
CWON ON VSS 20f
Xbuf OP ON CK CKB VDD VSS ckbuf
CWCK CK VSS 10f
CWCKB CKB VSS 10f
.ends
