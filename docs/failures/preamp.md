# Design failures: preamp, ckbuf, clkrx

Runs named "design-time" were decks under /tmp, outside the tree, made while
sizing; the others are `signoff sim signoff/karlrx.toml BENCH --corner C`.

- **Output CM followed VDD (preamp).** Mirror loads with a 1.25-1.5 mirror ratio
  pushing current into resistors to a VDD divider gave an output CM of 0.88 to
  1.16 V (design-time, tt / ss_cold 1.62 V / ff_hot 1.89 V). Cause: at L = 0.35
  the lvt pfet's output conductance (~50 uS) makes the mirror's excess current
  track VDD - Vsg, the same thing that put the plain mirror at 0.72 V (R8). Fix:
  a small CMFB: sense resistors, an lvt pair comparing the sensed CM with NBIAS,
  a pfet injecting into the load resistors' common node; CM 1.04-1.08 V at every
  corner (bench preamp, all five corners).
- **Mirror pole too low (preamp).** A W=20 lvt pfet mirror at 100 uA put the
  mirror pole near 1.3 GHz: 1.33 GHz bandwidth at tt (design-time). Fix: smaller
  mirror at higher current density (W=20 at 250 uA).
- **res_xhigh_po in the CM sense divider (preamp).** `preamp --corner ff_cold`:
  "singular matrix: check node x1.xrb3.t1" in the DC sweep, gain_dc = 0.12 and
  limit_mv = 394 from a garbage solution. Cause: the model's voltage-dependent
  body resistance. Fix: res_high_po units (W=0.35 L=19.1) for all six.
- **Offset larger than estimated (preamp).** A W=16 L=0.25 pair gave 3.05 mV
  input-referred sigma (design-time, 30 mismatch samples, tt), not the ~2.1 mV
  an AVt of 5 mV.um predicts: the kit's lvt mismatch is nearer 8 mV.um. Fix:
  W=24 L=0.35 pair, 2.22 mV (same run, same seeds).
- **Bandwidth with the real latch (preamp).** With cells/latch.sch in place of the
  10 fF-a-side estimate: bw_ghz = 1.445 at ss_hot (`preamp --corner ss_hot`,
  RL 1.5 kohm). Fix: RL 1.1 kohm, tails 500 uA: 1.65 GHz, gain 3.53.
- **Bench printed a sentinel as a figure (preamp bench).** A control vector went
  out of scope when the plot changed; gain_800m = 1e9 was printed (tt, first
  version). Fix: worst values kept in control variables; any sentinel left stops
  the deck with an error before a figure is printed.
- **Duty error of inverter buffers at a 1.05 V input CM (ckbuf).** Plain
  inverters with regular pfets: 35-80 ps duty error (design-time, tt); with lvt
  pull-ups and a cross-coupled pair: -17 ps at tt, -49 ps at ss_cold and
  1.24 ps/mV (`clkrx`, all corners). Causes: the pull-ups' gates at 1.05 V leave
  them starved at 1.62 V; and the foot loop held the stage-1 output CM near 1.0 V,
  0.05-0.27 V above the stage-2 trip. Fix: lvt followers shift the pull-up gates
  down ~0.5 V; the foot is driven through a replica of the stage-2 inverter, so
  the stage-1 output CM sits at the stage-2 trip: |duty| <= 6.3 ps and
  <= 0.19 ps/mV at every corner (`clkrx`, all five).
- **Replica loop without its filter (ckbuf).** XB carried ~90 mV of 800 MHz
  ripple and the ss_hot duty error jumped between -77 and +34 ps (design-time).
  Cause: the MOS filter capacitor was wired by its drain, not its gate. Fix: gate
  on XB, 50 kohm averaging resistors (pole ~50 MHz, loop gain ~10).
- **Crossing vectors not computed (clkrx bench).** `<` inside `let` was read as a
  redirection; the deck stopped with "no delay measured" (tt). Fix: `lt`/`ge`.
