# karlrx logic (SystemVerilog)

The slice's logic on the word clock (architecture, sections 3 and 5). One module a file:

| module | what it does |
|---|---|
| `karlrx_core` | top: 8 x Q[7:0] captured on WCK's falling edge; logic clock WCK/2 exported (`lclk`); whole logic held in reset by clkdet's EN (asserted at once, released on the clock); `strobe[5:0]`, `deskew[8][4:0]` through the slew limiters; APB on `lclk`; `trained`, `timed_out` |
| `gearbox` | 1:2, word16 = {later byte, earlier byte}, bit 0 earliest; pairing from the logic clock's divider flop, the same for every lane |
| `prbs7_gen` | x^7 + x^6 + 1, 16 bits a cycle (loopback self-test source) |
| `prbs7_chk` | self-synchronising checker, one a lane; a word of sixteen equal bits (PRBS7's longest run is 7) counts as 16 errors, so a lane stuck at 0 or 1 fails; saturating error counter; its last seven bits (a sequence state) go to the training |
| `train_seq` | the start-up hold and the training (below) |
| `win_rec` | one lane's windows in the two strobe sweeps, by bit |
| `udiv` | sequential divider for the training's three divisions |
| `code_slew` | a code moves at most one LSB a logic clock (so at most one every two word clocks), manual codes too |
| `regs` | APB: control, status, strobe and deskew codes with manual override, time-out, start-up hold, error counts, per-lane windows (map in `regs.sv`) |

## Training (`train_seq`)

Start-up hold (design review D4; architecture, section 3). clkdet's EN holds the
whole logic in reset while the forwarded clock is absent, and releases it on the
clock, at power-up and at every return of the clock. From that release the
training judges nothing for `HOLD` logic cycles (register 0x14, bits [15:0],
default 128: 1.28 us at the 100 MHz logic clock), while the latch clock driver's
coupling (about 0.3 us from a static clock) and the strobe line's duty loop
(about 190-300 ns) settle (figures of design review D4; no transistor run of the
start from a static clock is built yet); STATUS bit 3 reads 1 while the hold runs. The hold
ends once a reset; a later write of `HOLD` starts no new hold (a restart through
CTRL does not wait again: the clock has been running). Every register returns to
its reset value while the clock is absent, so the hold after a return of the
clock is always the default. The time-out T is counted from the hold's end.

Every setting is judged over N = 8 words (16 bits a lane) after M = 4 settling
words, counted once every code has reached its target; a lane passes when none
of those words had an error or was stuck.

1. Strobe 0..63 with every deskew at 0 (sweep A), then again with every deskew at
   31 (sweep B). Each lane's run of passing codes is the window of one bit; the bit
   is told by the data (the checker's sequence position less a free-running phase,
   mod 127), so windows are matched by bit, not by their order (second review,
   case 1). The sweeps are joined on one axis: B's codes shifted by the deskew
   range in strobe codes, measured in place as the mean shift of every edge both
   sweeps saw.
2. The earliest bit whose window is whole in the most lanes; the strobe where the
   most lanes' window centres of that bit lie within deskew reach (the middle of
   the best run of strobe codes), so that a lane beyond reach is the one that
   fails and is flagged (L5).
3. Coarse deskew from each centre through the measured step ratio; then both
   edges of every lane again: at strobe s - a the deskew sweeps 0..31 for the
   left edge, at s + a it sweeps 31..0 for the right edge (a = the mean
   half-window), and each deskew goes to the middle of its two edges (second
   review, case 4); the strobe offsets cancel unless s - a or s + a saturates,
   and are converted through the ratio when one does.
4. Pass when every lane is error-free and all eight give the same word in the same
   cycle for K = 32 words; else the next bit with a whole window in as many lanes;
   when none is left, sweep again. After T logic cycles (register, default 16384,
   164 us) time out, flagging the lanes that failed the last check, and return to
   that check's codes, so that the lanes which passed it keep working.

The codes are found at the die temperature of the training and are not tracked:
once trained, the logic holds its strobe and deskew codes until the next reset
or restart, and nothing follows temperature afterwards. The sampling clock
passes the clock preamp, the strobe line, the spine and the deskew line,
current-mode stages whose delay moves with temperature, while the data passes
one preamp, so the trained sampling instant moves against the data as the die
warms or cools. Codes trained at one end of the temperature range are not to be
held at the other: run the training again (a 1 written to CTRL bit 8, register 0x00,
with the host sending PRBS7 on every pair) after the die temperature has moved. No run here
holds one temperature's codes at another, so no allowed temperature move is
given.

All code arithmetic saturates. A training closes 37.6-37.9 us after the clock
starts, the 1.28 us hold included (closing cases of the rtl bench at the five
corners' tables; `signoff sim signoff/karlrx.toml rtl` on commit 8b5d975, folder
build/signoff/rtl_8b5d975, which read failures 0, trained_corners 5,
timeout_corners 5, 119 cases, 263 CPU-s).

## Benches

- `python3 rtl/bench.py`: the rtl bench (signoff bench `rtl`, command, no corners):
  Verilator lint, Yosys synthesis (latches), and cocotb runs on Icarus with eight
  behavioural lanes (`tests/rtl/lanes.py`) at every corner's delay tables
  `rtl/tables/<corner>.json`. It fails for a missing, malformed or stale table.
  `--synth-tables` runs it on tables synthesised from the design targets
  (`tests/rtl/synth_tables.py`), for development only.
  Besides the training cases at every corner's tables, it runs at the typical
  corner's tables the clock-absence, stuck-lane, manual and loopback cases and two
  cases of the start-up hold: every lane erring (each byte XORed with a random
  nonzero mask) for the first 0.4 us after the clock starts, which must train
  to the same codes and record the same windows as the same start without the
  errors; and the clock stopping in sweep B (strobe code 20) and returning,
  where the hold must run again. Every training case checks that the first word
  the training counts was sampled at least 1 us after the clock started (the
  edge that counts it, less four logic clocks of pipeline from the lanes to the
  checker's flag). With HOLD's reset value set to 0 the first case fails: the
  first word counted is sampled 92 ns after the clock starts, the windows
  recorded differ, and the training closes on another bit, at strobe 7 instead
  of 34 (commit 8b5d975 so changed in a scratch copy, `--corners tt --only
  startup`; the design failures, section of the logic's start-up hold).
- Its fault: `tests/faults/logic_code_slew_two_lsb.patch` (a `[[fault]]` of the
  logic's sign-off part) lets `code_slew` move a code two LSB a clock; the
  bench's per-clock slew check fails its cases, so the row rtl_failures fails
  (commit 8b5d975 with the patch, `python3 rtl/bench.py` in a scratch copy:
  failures 119 of 119 cases, trained_corners 0, timeout_corners 0, 261 CPU-s).
- `python3 rtl/train.py --tables T.json --phase-ps P ... --out codes.json`: the
  training call used by the model bench.
- `python3 rtl/tables/make_tables.py`: the delay tables, from the strobe and
  deskew benches at the five corners (run after `make netlists`).
- `python3 rtl/plot_trace.py --corner tt`: the training-trace plot.
