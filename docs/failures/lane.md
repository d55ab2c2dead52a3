# Lane integration: design failures

- **Behavioural lane deck stalled at 82 ns** (stand-in run, tt, before any
  transistor block). The stand-in delay lines were built from ideal
  transmission lines of 13-640 ps, one per code bit; their breakpoints drove the
  time step to femtoseconds and the run crawled (3 min for 82 ns, then stuck).
  Fix: stand-in delay stages as slew-limited ramps with a comparator (no short
  ideal lines); the lane's own decks keep ideal lines only inside the channel.
- **Code choice took a whole UI more delay than needed** (stand-in run, tt, real
  channel): choosing the (strobe, deskew) pair by residual alone picked strobe 59
  (1.09 ns) where strobe 29 gave the same centring. A UI more of clock delay
  only swaps even and odd bits but doubles the delay that drifts with the supply.
  Fix: among pairs within 3 ps of the best residual, fewest whole UI first.
- **The lane deck costs far more than 1 CPU-s per bit** (lane deck, tt, with
  preamp, latch, ckbuf, bias and deskew in transistors, the rest stand-ins):
  about 10.6 CPU-s per ns of transient (2.6 Newton iterations per 5 ps step,
  51 ms a step) plus ~2 min of set-up and DC operating point, i.e. ~6.6 CPU-s
  per bit. Cause: eight transistor deskew lines (196 devices each, the lane's
  own and the seven on the spine) are most of the devices. Letting the time
  step grow (max step 20 ps instead of 5 ps) made it slower: 775 steps but
  9.5 iterations each and 54 rejected (10 ns probe deck, same corner). Fix:
  not yet; cheaper code finding (coarse-then-fine strobe table, nine deskew
  codes, a 32-bit probe) and 328 bits in the lane deck; the whole-transistor
  deck is estimated at ~18 CPU-s per ns (~1 h at tt).
- **Words not loaded: LD retimed on its own edges** (whole-transistor probe
  deck, tt, strobe 0, deskew 16, 40 bits; build/behav/run12, not committed).
  LD leaves div4 0.42 ns after CKS falls, i.e. 1.05 ns after CKS rises; the
  transistor deskew line delays CKS by ~0.70-1.14 ns over codes 0-31 (875 ps
  at 12, 987 ps at 20, tt), so CKL's rising edges fall on LD's transitions:
  the second LD pulse (21.16-22.32 ns) had no CKL rising edge inside it
  (21.128, 22.366 ns) and the holding register kept the old word. Cause: the
  contract placed LD from CKS falling assuming a short deskew delay; the span
  of lane-clock edges (deskew 0-31) now covers LD's edges. Fix: not in this
  block; LD's launch must sit half a CKS period from the middle of the deskew
  span (e.g. from CKS rising through a delay tracking the deskew cells, R12),
  or the deskew code-0 delay must shrink. Reported to the lead.
- **Clock path moves ~1.4-1.6 ps/mV with the droop** (same probe deck): the
  90 mV step at a WCK edge shifted CKS edges by ~128 ps and CKL edges by
  ~145 ps over the next two cycles (row limit 0.5 ps/mV, budget 0.2). Cause:
  ~3 ns of clock path (strobe_dly 1.8 ns at code 0, deskew ~0.9 ns) whose
  cells are not yet supply-compensated. Fix: not in this block; reported.
