# Design failures: channel, pads, termination, return-loss bench

- **An impossible loss target was accepted.** `pytest tests/test_channel.py`
  (case `test_impossible_target_refused[60.0]`) failed: `model/channel.py`
  fitted a 60 dB channel without complaint. Cause: the skin and dielectric
  coefficients scale with the target, so the scale search always found a
  solution, although eight lumped cells carrying that much loss each no longer
  keep the ladder at 50 ohm (eq. 4 of the model). Fix: the generator now
  refuses any target for which the ladder alone, connectors out, reflects more
  than -30 dB anywhere to 2 GHz (R_dc alone gives -38.5 dB; the limit falls at
  about 11 dB with 8 cells); the test passes.
- **Pad part did not fit its user.** `bench/pad.spice` was first written as a
  one-pin `.subckt pad A VSS`; `benches/lane.py` instantiates it once per pair
  (`Xpdh hdp hdn pad`), which would have put 200 fF across the pair instead of
  200 fF from each pin to ground. Found by reading the lane bench. Fix: the pad
  is a pair part, `.subckt pad P N`, 200 fF from each pin to node 0, and
  `benches/rl.sp` uses it so (rl at tt unchanged: 31.77 dB, `signoff sim
  signoff/karlrx.toml rl --corner tt`).
