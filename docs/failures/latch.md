# latch: design failures

- **Converter outputs stuck mid-rail** (first cut, iteration deck of the latch alone, tt, CM 1.05 V).
  What failed: the current-source inverters' outputs rose to only ~1.45 V and took ~500 ps, so clk-q
  was ~500 ps. Cause: pfet_01v8 (W=2, L=0.15) gates saw a latch low level of 0.95 V, i.e. 0.85 V of
  Vsg, ~25 uA; the 0.85 V swing (200 uA x ~4 kohm) was too small for the kit's pfet threshold.
  Fix: 300 uA tail and ~4.2 kohm res_high_po loads (1.25 V swing), pfet_01v8_lvt (L=0.35, the
  smallest length the kit bins) in the converters.
- **Mirror node held the previous decision** (iteration deck, ss_cold, 1.71 V, CM 0.95 V). What
  failed: the converter output for the new decision fought its mirror sink for ~120 ps. Cause: the
  mirror diode (M812/M822) charged during the track phase by a large opposite input only discharges
  through itself, sub-threshold, and the x3 mirror kept sinking. Fix: M815/M825 ground the mirror
  nodes while CK is low.
- **Parameter check stop in the kit model** (iteration deck, ff_hot and tt). What failed: ngspice
  stopped at BSIM4 parameter checking for nfet_01v8 W=6 nf=2 (ff_hot) and W=6 nf=3 (tt); nfet_01v8_lvt
  W=6 nf=4 L=0.3 stopped at ss_cold. Cause: those bins of the kit's continuous model give negative
  Pclm/u0 at those corners. Fix: sizes that check at all five corners (W=5 nf=2, lvt W=8 nf=4 L=0.25).
- **Clock-to-output over 250 ps at the slow corners** (benches/latch.sp, ss_hot and ss_cold, see
  the datasheet figures). What failed: the contract's 250 ps. Cause: the iteration deck had no
  junction areas (ad/as = 0); with the schematic's junction areas the latch nodes carry ~30 % more
  capacitance, and at ss_hot the track gain drops to ~3 while a 400 mV opposite bit 290 ps before the
  edge leaves a residual of the same order as 10 mV x gain. Not fixed yet: open in signoff/pending
  (latch_clk_q) with the best figure.
