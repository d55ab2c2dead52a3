karlrx offset: input-referred offset of the data sampler, preamp and both latches (design review R9)
* Bench offset (plain ngspice deck). The data sampler of one lane, the listed cell `sampler` (the
* preamp driving latch_e and latch_o; drawn, so signoff gives its extracted netlist), NBIAS from the
* bias cell on an ideal IREF of 100 uA, input CM 1.2 V, at the corner's {vdd}. The deck drives
* only the sampler's own input pins, INP/INN and its clock pair CKL/CKLB (a deck of one block may);
* the preamp's output-CM loop runs free from this run's operating point. Run as the locked row's
* 30 mismatch samples at tt (signoff's fixed seeds; architecture, section 4: preamp and latch
* offset, one staircase transient a sample).
* Clock: CKL/CKLB from PULSE sources at the deskew line's levels, 0.05/0.95 V, 100 ps 0-100 % edges,
* 800 MHz, as the latch and preamp benches drive them; CKL rises (crossing) at 0.3225 ns +
* k x 1.25 ns. latch_e decides on CKL rising, latch_o on CKL falling.
* Input: one differential staircase, one clock period a step, up from -26 mV to +26 mV and down
* again (29 levels a sweep, 58 periods, 73 ns). Levels, in mV either side of zero:
*   0, 0.5 ... 3 in 0.5;  4, 5, 6;  8, 10;  14;  20;  26
* so the steps are 0.5 mV near zero, where most samples flip, and 20 mV (the locked row's limit)
* is a level (see offset_mv below). Step j holds from -0.2025 ns + j x 1.25 ns (a 50 ps ramp
* 100 ps after a CKL falling crossing; step 0 from the operating point): latch_e samples it 525 ps
* later and latch_o 1.15 ns later, when the preamp (about 1.7 GHz) has long settled. The up sweep
* reads each latch's threshold after decisions of 0, the down sweep after decisions of 1: the
* latch keeps a memory of its last decision (hyst_mv: up to 1.75 mV, 0.71 mV on average, either
* sign, in the 30-sample run at tt of commit 42b3a77), so both sweeps count.
* Read per step at fixed instants of the transient (on the 5 ps grid of `linearize`):
*   V(vd) and VP - VN 62.5 ps before each CKL crossing, i.e. before the clock edge starts
*   (VP - VN as the mean of the two readings); QE at CKL rise + 852.5 ps and QO at CKL fall +
*   852.5 ps (each decision is valid from CK rise + 575 ps to CK fall + 550 ps, latch rows),
*   against VDD/2.
* A latch's flip point in a sweep lies between the last level of its old decision and the next
* level. A latch or a preamp output that does not flip in a sweep (an offset beyond 26 mV, or a
* stuck output) gives the failing figure 99 for every offset figure, never a pass.
* Accuracy: trap integration, reltol 1e-3, steps of at most 40 ps. Against gear, reltol 1e-4 and
* steps of at most 5 ps (2.5 ps grid) on the decks of samples 3, 9, 12, 15, 18 and 20 of the
* 30-sample run of commit 7d03b96 (these settings, a finer staircase; design-time decks): the same
* 24 flip brackets, VP - VN's zero within 0.032 mV, at about 4-6 times less CPU time. This
* staircase (run of commit 42b3a77) brackets the same thresholds but one, latch_o of sample 12 in
* the down sweep, which sits at the 3.0 mV level itself and falls on its other side after the
* coarser step before it. Looser settings moved flip points by a level (the design failures,
* offset bench).
* Resolution: 0.5 mV up to 3 mV, 1 mV up to 6 mV, then 2, 4 and 6 mV; the signed figures of a
* sample beyond 6 mV are that coarse, offset_mv's verdict at 20 mV is exact.
* Prints (mV, input-referred, signed unless said):
*   offset_mv          worst |threshold| over both latches and both sweeps, read as the larger
*                      magnitude of the two levels around each flip: an upper bound within one
*                      step; since +-20 mV are levels, it is at most 20 exactly when every
*                      threshold is (the locked row `offset`)
*   offset_e_mv        latch_e's offset: the mean of its up and down flip points, each the middle
*                      of the two levels around it (preamp and latch together)
*   offset_o_mv        the same for latch_o
*   offset_pre_mv      the preamp's own offset: the input at which VP - VN crosses zero (linear
*                      between levels), mean of both sweeps
*   offset_latch_mv    latch_e's part referred to the input through the preamp's gain:
*                      offset_e_mv - offset_pre_mv
*   offset_latch_o_mv  the same for latch_o
*   hyst_mv            largest |up flip - down flip| of a latch (its memory of the last decision)
*   gain_pre           the preamp's slope d(VP - VN)/d(INP - INN) around its zero crossing, V/V
*   latch_vos_e_mv, latch_vos_o_mv   each latch's offset at its own input: VP - VN at its flip
*                      points (mean of both sweeps)
*   flips_e, flips_o   decision changes counted over both sweeps (2 for a clean threshold)
* the sampler is the listed cell (its extracted netlist, from signoff)

* staircase: nm levels each side of zero, nst = 2 nm + 1 a sweep; tper the clock period; tst the
* start of step 0; trmp each step's ramp
.param nm=14 nst=29 tper=1.25n tst=-0.2025n trmp=50p vcm=1.2

VDD vdd 0 {vdd}
IREF iref 0 100u
Xbias iref nbias ndly vdd 0 bias
VCK ckl 0 PULSE(0.05 0.95 0.2725n 100p 100p 525p 1.25n)
VCKB cklb 0 PULSE(0.95 0.05 0.2725n 100p 100p 525p 1.25n)
* the differential input in volts: step index j = periods since tst, held at 2 nst - 1 after;
* signed level index u = j - nm on the way up, 2 nst - 1 - j - nm on the way down (the top level
* twice); mag(m) the level table above; each step ramps from the last level over trmp
.func jst(t) = min(max(floor((t - tst) / tper), 0), 2 * nst - 1)
.func ju(j) = (j < nst ? j : 2 * nst - 1 - j) - nm
.func mag(m) = m <= 6 ? 0.5e-3 * m : (m <= 9 ? 3e-3 + 1e-3 * (m - 6) : (m <= 11 ? 6e-3 + 2e-3 * (m - 9) : (m <= 12 ? 14e-3 : (m <= 13 ? 20e-3 : 26e-3))))
.func lev(j) = sgn(ju(j)) * mag(abs(ju(j)))
.func rmp(t) = max(1 - (t - tst - tper * floor((t - tst) / tper)) / trmp, 0)
BVD vd 0 V = lev(jst(time)) + (lev(max(jst(time) - 1, 0)) - lev(jst(time))) * rmp(time)
BINP inp 0 V = {vcm} + v(vd) / 2
BINN inn 0 V = {vcm} - v(vd) / 2
Xs inp inn ckl cklb qe qo vp vn nbias vdd 0 sampler
* QE/QO load: the deserialiser's capture latch input and its wire, about 5 fF each (as the latch bench)
CQE qe 0 5f
CQO qo 0 5f
.save v(vd) v(vp) v(vn) v(qe) v(qo) v(vdd)
.option method=trap reltol=1e-3
* the staircase's parameters, as vectors for the control section
.csparam nstv=nst
.csparam tpv=tper
.control
set num_threads=1
let nst2 = 2 * nstv
* the last reading (latch_o's decision on the last step) is at 0.3225 ns + (nst2 - 0.5) tper + 852.5 ps
let tstop = 0.3225e-9 + (nst2 - 0.5) * tpv + 0.9e-9
tran 5p $&tstop 0 40p
linearize
let tsv = time[1] - time[0]
let npts = length(time)
let wd = v(vp) - v(vn)
* per step j: the input, VP - VN, and the two decisions
let x = 0 * vector(nst2)
let w = 0 * vector(nst2)
let de = 0 * vector(nst2)
let dop = 0 * vector(nst2)
let vhalf = v(vdd)[0] / 2
* reading instants of step j, from its CKL rise crossing tc: tc - 62.5 ps and tc + tper/2 -
* 62.5 ps (input, VP - VN), tc + 852.5 ps (QE) and tc + tper/2 + 852.5 ps (QO); each must be a
* point of the grid, or the run is void
let toff = vector(4)
let toff[0] = -62.5e-12
let toff[1] = tpv / 2 - 62.5e-12
let toff[2] = 852.5e-12
let toff[3] = tpv / 2 + 852.5e-12
let ix = vector(4)
let j = 0
let k = 0
let tc = 0
let tk = 0
while j < nst2
  let tc = 0.3225e-9 + j * tpv
  let k = 0
  while k < 4
    let tk = tc + toff[k]
    let ix[k] = floor(tk / tsv + 0.5)
    if ix[k] >= npts
      echo "offset bench: reading instant $&tk s lies beyond the transient: the run is void"
      quit 1
    end
    if abs(time[ix[k]] - tk) > tsv / 100
      echo "offset bench: reading instant $&tk s is not on the linearized grid: the run is void"
      quit 1
    end
    let k = k + 1
  end
  let x[j] = v(vd)[ix[0]]
  let w[j] = (wd[ix[0]] + wd[ix[1]]) / 2
  if v(qe)[ix[2]] > vhalf
    let de[j] = 1
  end
  if v(qo)[ix[3]] > vhalf
    let dop[j] = 1
  end
  let j = j + 1
end
* Flip points. Up sweep j = 0 .. nst - 1 (rising input): the threshold lies between the last
* step decided 0 and the next; down sweep j = nst .. 2 nst - 1: between the last step decided 1
* and the next. bnd: the larger magnitude of those two levels, over both latches and sweeps. A
* sweep that does not start and end on opposite decisions has no flip: the offset figures are
* then 99 mV (failing), with a line saying so.
let nf = 0
let lat = 0
let dd = de
let fu = 0 * vector(2)
let fd = 0 * vector(2)
let vu = 0 * vector(2)
let vdn = 0 * vector(2)
let nfl = 0 * vector(2)
let found = 0 * vector(2)
let k = 0
let jl = 0
let bnd = 0
while lat < 2
  if lat = 0
    let dd = de
  else
    let dd = dop
  end
  let found[lat] = 1
  if (dd[0] = 1) | (dd[nstv - 1] = 0) | (dd[nstv] = 0) | (dd[nst2 - 1] = 1)
    let found[lat] = 0
  end
  let nf = 0
  let k = 1
  while k < nst2
    if dd[k] <> dd[k - 1]
      let nf = nf + 1
    end
    let k = k + 1
  end
  let nfl[lat] = nf
  if found[lat] = 1
    * up sweep: the last step decided 0
    let jl = nstv - 1
    while dd[jl] = 1
      let jl = jl - 1
    end
    let fu[lat] = (x[jl] + x[jl + 1]) / 2
    let vu[lat] = (w[jl] + w[jl + 1]) / 2
    if abs(x[jl]) > bnd
      let bnd = abs(x[jl])
    end
    if abs(x[jl + 1]) > bnd
      let bnd = abs(x[jl + 1])
    end
    * down sweep: the last step decided 1
    let jl = nst2 - 1
    while dd[jl] = 0
      let jl = jl - 1
    end
    let fd[lat] = (x[jl] + x[jl + 1]) / 2
    let vdn[lat] = (w[jl] + w[jl + 1]) / 2
    if abs(x[jl]) > bnd
      let bnd = abs(x[jl])
    end
    if abs(x[jl + 1]) > bnd
      let bnd = abs(x[jl + 1])
    end
  end
  let lat = lat + 1
end
* the preamp's zero crossing in each sweep (linear between the steps that straddle it), and
* its slope over two steps either side of the up sweep's crossing
let pfound = 1
if (w[0] >= 0) | (w[nstv - 1] <= 0) | (w[nstv] <= 0) | (w[nst2 - 1] >= 0)
  let pfound = 0
end
let pu = 0
let pd = 0
let gpre = 0
if pfound = 1
  let jl = nstv - 1
  while w[jl] > 0
    let jl = jl - 1
  end
  let pu = x[jl] + (x[jl + 1] - x[jl]) * (0 - w[jl]) / (w[jl + 1] - w[jl])
  let ja = jl - 2
  let jb = jl + 3
  if ja < 0
    let ja = 0
  end
  if jb > nstv - 1
    let jb = nstv - 1
  end
  let gpre = (w[jb] - w[ja]) / (x[jb] - x[ja])
  let jl = nst2 - 1
  while w[jl] < 0
    let jl = jl - 1
  end
  let pd = x[jl] + (x[jl + 1] - x[jl]) * (0 - w[jl]) / (w[jl + 1] - w[jl])
end
* figures in mV; a flip not found gives 99 (failing), and the deck says which
let offw = 0
let offe = 99
let offo = 99
let ofp = 99
let ofle = 99
let oflo = 99
let hys = 99
let lve = 99
let lvo = 99
if found[0] = 0
  echo "offset bench: latch_e's decision does not flip in one or both sweeps: its figures set to 99 mV"
  let offw = 99
end
if found[1] = 0
  echo "offset bench: latch_o's decision does not flip in one or both sweeps: its figures set to 99 mV"
  let offw = 99
end
if pfound = 0
  echo "offset bench: VP - VN does not cross zero in one or both sweeps: the preamp's figures set to 99 mV"
  let offw = 99
end
if offw < 99
  let offw = 1000 * bnd
  let offe = 1000 * (fu[0] + fd[0]) / 2
  let offo = 1000 * (fu[1] + fd[1]) / 2
  let ofp = 1000 * (pu + pd) / 2
  let ofle = offe - ofp
  let oflo = offo - ofp
  let hys = 1000 * vecmax(abs(fu - fd))
  let lve = 1000 * (vu[0] + vdn[0]) / 2
  let lvo = 1000 * (vu[1] + vdn[1]) / 2
end
let fue = 1000 * fu[0]
let fde = 1000 * fd[0]
let fuo = 1000 * fu[1]
let fdo = 1000 * fd[1]
let pum = 1000 * pu
let pdm = 1000 * pd
let nfe = nfl[0]
let nfo = nfl[1]
echo "offset: flip points (mV), up / down sweep: latch_e $&fue / $&fde, latch_o $&fuo / $&fdo; VP - VN zero $&pum / $&pdm"
echo "offset_mv = $&offw"
echo "offset_e_mv = $&offe"
echo "offset_o_mv = $&offo"
echo "offset_pre_mv = $&ofp"
echo "offset_latch_mv = $&ofle"
echo "offset_latch_o_mv = $&oflo"
echo "hyst_mv = $&hys"
echo "gain_pre = $&gpre"
echo "latch_vos_e_mv = $&lve"
echo "latch_vos_o_mv = $&lvo"
echo "flips_e = $&nfe"
echo "flips_o = $&nfo"
.endc
.end
