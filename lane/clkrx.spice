* clkrx: the forwarded-clock receiver (hand-written level; leaf cells are xschem
* under cells/): the data preamplifier (cells/preamp.sch) + ckbuf (cells/ckbuf.sch).
*   Xpre1, Xpre2  two instances of the data preamp in parallel (inputs, outputs,
*                 NBIAS tied): the same cell, twice the pair area for the clock,
*                 so the input-referred offset falls by sqrt(2): 2.1 mV sigma for
*                 one preamp (30-sample tt mismatch run of cells/preamp.sch,
*                 design-time) -> ~1.5 mV, the 1.5 mV the duty budget asks of the clock
*                 preamp (design review R2). Gain and bandwidth stay those of one
*                 preamp (twice the gm, half the load resistance, twice the
*                 capacitance); supply current and input capacitance double.
*   OP, ON        the preamp outputs (CM 0.95-1.15 V, held by the preamp's own
*                 CM loop against VSS): they feed the strobe line's input stage
*                 directly (interface 1), so the sampling clock stays current mode
*                 from the clock preamp to the latches' clock pair (design review L1).
*   Xbuf          ckbuf, two inverter stages self-referenced to the preamp's output
*                 CM, with a cross-coupled pair that holds CK/CKB complementary.
*                 It hangs on OP/ON and drives clkdet only: it is out of the
*                 sampling path.
* Wire loads (CW*): the preamps sit at the clock pads, the strobe line's input and
* the ckbuf ~100 um away (M2 at ~0.2 fF/um, with neighbours): 20 fF on each preamp
* output net. CK runs ~50 um to clkdet: 10 fF (CKB the same, for balance).
* Port change (the current-mode clock path): OP and ON are ports now (they were internal), for the
* strobe line; CK/CKB keep their names and now feed clkdet only.
.subckt clkrx INP INN OP ON CK CKB NBIAS VDD VSS
Xpre1 INP INN OP ON NBIAS VDD VSS preamp
Xpre2 INP INN OP ON NBIAS VDD VSS preamp
CWOP OP VSS 20f
CWON ON VSS 20f
Xbuf OP ON CK CKB VDD VSS ckbuf
CWCK CK VSS 10f
CWCKB CKB VSS 10f
.ends
