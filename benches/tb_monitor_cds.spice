monitor CDS: residual input-referred offset with a planted amplifier offset VOS (plant: ota_offset)
*@ cpu: 1800 (ss/-20 full form, 2 x 33 cycles: extrapolated from tt/27 CI form, 984-1029 CPU-s for 2 x 21 cycles, and ss/tt 1.10 over 13 cycles; measured 2026-12-17, loaded 8 cores)
*@ cells: monitor
* Conditions: VOS (the planted offset; the runner derives the netlist with `VOS ninv_os ninv {VOS}`),
* NMEAS (measurements integrated from reset; full form 2, CI form 1) and NRESET (converter cycles under
* reset before the first measurement; full form 8, CI form 4). Both whole numbers >= 1, else INVALID.
* Run with the short-divider derivation as well (docs/cells/monitor.md, "Derivation monitor_d8"):
* every figure here is per measurement, and D enters only as the number of cycles the OTA has to
* settle in (D/2 - 2 of them per half), see the doc.
*
* The same transient is run twice in this deck: once with VOS as given, once with VOS = 0
* (alterparam + reset). Ripple, sampling instants, charge injection and the OTA's own offset are
* identical in both runs, so their difference is the planted offset's effect alone:
*   cds_residual = (dV(VOS) - dV(0)) / (N * g),   g = dV(0) / (N * ripple_sampled)
* dV = VINT1 - VINT2 after N = NMEAS measurements from reset (VINT2 is the unused cap, held at VR);
* ripple_sampled = V(FLY1) at the PH1 fall minus at the following PH2 fall, mid-window.
* Without CDS the residual would be 2*VOS (both halves add the offset); with CDS ~0.
*
* Stand-in converter (bench only, ideal switches): the 1:4 series-parallel stage, 75 % PH1, at
* TB_FB = 10 kHz so the nA OTA and VR (follower time constant ~25 us after each park step) settle
* inside the D/2 - 2 = 2 transfer cycles of D = 8. Its caps are scaled by TB_K = TB_F/TB_FB so that the
* flying-cap ripple equals the real converter's at TB_F (ripple = Q/C); the switches keep 200 ohm, so
* RC per period is the same fraction as in the real converter (and the solver sees gentle edges).
.param TB_ISRC = 10u
.param TB_F = {2.3e5*pwr(TB_ISRC/1e-6, 0.575)}
.param TB_FB = 10k
.param TB_K = {TB_F/TB_FB}
.param TB_D = {pwr(2, DIV_LOG2)}
.param TB_N = {NMEAS}
.param TB_NR = {NRESET}
.param TB_TNO = {0.02/TB_FB}
.param TB_TR = {(TB_NR + 0.9)/TB_FB}
.param TB_T0 = {(TB_NR + TB_D/2 + 1)/TB_FB}
.param TB_T1 = {TB_T0 + TB_N*TB_D/TB_FB}
.param TB_TH = {TB_T1 - 0.25*TB_D/TB_FB}
.param TB_TE = {TB_T1 + 4/TB_FB}
.csparam TB_T0 = {TB_T0}
.csparam TB_T1 = {TB_T1}
.csparam TB_TE = {TB_TE}
.csparam TB_FB = {TB_FB}
.csparam TB_N = {TB_N}
.csparam TB_NR = {TB_NR}
.csparam TB_D = {TB_D}

Xsol vin 0 solar iph={TB_ISRC}
* V_IN is on a flying cap in both phases; CIN only carries the non-overlap gaps
CIN vin 0 {0.2n*TB_K}
VST vst 0 1.2
* switch = smooth conductance 1/200 ohm, logistic in the phase voltage around 0.6 V: the hysteretic
* `sw` model made ngspice stop with "timestep too small" at phase edges (tt, twice)
.func gsw(x) {1/(200*(1+exp(-(x-0.6)*40))) + 1e-12}
B11 f1t vin I = V(f1t,vin)*gsw(V(ph1s))
B12 f1b 0 I = V(f1b)*gsw(V(ph1s))
B13 f2t vin I = V(f2t,vin)*gsw(V(ph1s))
B14 f2b 0 I = V(f2b)*gsw(V(ph1s))
B15 f3t vin I = V(f3t,vin)*gsw(V(ph1s))
B16 f3b 0 I = V(f3b)*gsw(V(ph1s))
B21 f1b vin I = V(f1b,vin)*gsw(V(ph2s))
B22 f1t f2b I = V(f1t,f2b)*gsw(V(ph2s))
B23 f2t f3b I = V(f2t,f3b)*gsw(V(ph2s))
B24 f3t vst I = V(f3t,vst)*gsw(V(ph2s))
C1 f1t f1b {43.2p*TB_K}
C2 f2t f2b {43.2p*TB_K}
C3 f3t f3b {43.2p*TB_K}
* near the steady state (V_IN + 3 V_C = 1.2 V, V_C ~ V_IN), so TB_NR = NRESET cycles settle it
.ic v(vin)=0.30 v(f1t)=0.30 v(f1b)=0 v(f2t)=0.30 v(f2b)=0 v(f3t)=0.30 v(f3b)=0
* Two copies of the phases, same instants: the stand-in's smooth switches follow 100 ns ramps
* (ph1s/ph2s), the monitor sees 1 ns edges as from the converter's gate drivers (ph1/ph2). On long
* steps across its clock edges ngspice 45 jumps the flops' latches to their other state (docs/cells/
* monitor.md, "Divider and tolerances"); 1 ns edges and the breakpoint trains below keep the steps
* short there. The monitor samples at the start of each ramp, before the stand-in's switches change
* (they switch at mid-ramp, 0.6 V).
VP1S ph1s 0 PULSE(0 1.2 0 100n 100n {0.75/TB_FB - TB_TNO - 100n} {1/TB_FB})
VP1 ph1 0 PULSE(0 1.2 0 1n 1n {0.75/TB_FB - TB_TNO - 1n} {1/TB_FB})
VP2S ph2s 0 PULSE(0 1.2 {0.75/TB_FB} 100n 100n {0.25/TB_FB - TB_TNO - 100n} {1/TB_FB})
VP2 ph2 0 PULSE(0 1.2 {0.75/TB_FB} 1n 1n {0.25/TB_FB - TB_TNO - 1n} {1/TB_FB})
* breakpoint trains: a restart at 0, 0.7 and 1.4 ns after every monitor phase edge (benches/lib/
* edgesteps_sparse.spice), with method=gear below. With the trapezoidal rule the divider's output rang at
* some edges (c0 overshot to 1.415 V) and the step stalled there for minutes, more with a sparse train than
* a dense one; gear damps that ringing (docs/cells/monitor.md, "The CI form"): tt 27 686 CPU-s against
* 1009 (dense, trap), same figures. The count check below still voids a run that miscounts.
XBK1 edgesteps_sparse td=0 w={0.75/TB_FB - TB_TNO} per={1/TB_FB}
XBK2 edgesteps_sparse td={0.75/TB_FB} w={0.25/TB_FB - TB_TNO} per={1/TB_FB}

* charge accuracy: chgtol well below one C_S ripple packet (~40 fC); reltol 1e-4
* abstol 1e-12, not 1e-15: the latter stopped runs with "timestep too small" (docs/cells/monitor.md, session 12)
.option chgtol=1e-18 abstol=1e-12 reltol=1e-4 method=gear
VDDM vdd 0 1.2
IBM vdd ibias 5n
VRST rst 0 PULSE(1.2 0 {TB_TR} 1n 1n 1 2)
VHOLD hold 0 PULSE(0 1.2 {TB_TH} 1n 1n 1 2)
VSEL sel 0 0
XMON vdd 0 ibias ph1 ph2 f1t f1b rst sel hold vint1 vint2 monitor

.control
* step budget: reference 1510 accepted points per converter cycle of one transient (ss/-20: the tt/27
* CI-form runs took 31055-31187 points in 21 cycles, 1485 a cycle, and ss/tt is 1.017 over the first 13
* cycles, ff/tt 0.96; measured 2026-12-17), 1.5x. One transient is TB_TE*TB_FB = NRESET + D/2 + 1 +
* NMEAS*D + 4 cycles (CI form 21, full form 33). Each transient of a run gets it: `reset` drops `stop
* after`, so it is set again after each reset.
* No `option interp`: under it ngspice counts `stop after` in interpolated output points (a bound on
* simulated time, not on steps); the transient keeps its accepted points and `linearize` then puts the
* vectors on the same tstep grid the interpolation gave (same figures).
* NMEAS and NRESET set the instants of every window below: a fraction would misplace them
let cfgok = (TB_N ge 1) & (TB_N eq floor(TB_N)) & (TB_NR ge 1) & (TB_NR eq floor(TB_NR))
if cfgok eq 0
  echo "INVALID NMEAS=$&TB_N NRESET=$&TB_NR: both must be whole numbers >= 1"
  quit
end
let tmax = 0.05/TB_FB
let budget = ceil(1.5*1510*TB_TE*TB_FB)
* $& prints 6 significant digits (past 999999, e.g. on the real D = 256 divider, stop after could not
* parse it): the count is spelled as its thousands and its last three digits
let bud_k = floor(budget/1000)
let bud_r = budget - 1000*bud_k
let bud_1 = floor(bud_r/100)
let bud_2 = floor(bud_r/10) - 10*bud_1
let bud_3 = bud_r - 100*bud_1 - 10*bud_2
* the two runs: VOS as given, then VOS = 0; vectors live in their plot, so the figures carried from
* one run to the next are kept as strings. With VOS = 0 the two are one run: it is run once (residual 0;
* the gain alone is measured, as the planted C_S fault needs)
set seq_s = 0
set run = 0
set vlist = ( $&VOS 0 )
set single = 0
if abs(VOS) lt 1e-15
  set vlist = ( 0 )
  set single = 1
end
foreach vos $vlist
  alterparam VOS = $vos
  reset
  stop after $&bud_k$&bud_1$&bud_2$&bud_3
  tran $&tmax $&TB_TE
  let npts = length(time)
  if npts >= budget
    let tl = time[npts-1]
    echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
    quit
  end
  unlet npts
  linearize
  * Sequencing check over the N*D cycles from TB_T0: divider stage 0 toggles every cycle and qt
  * every D/2 cycles (2N times). ngspice 45 has been seen to jump the static flops to their other
  * state on long steps across clock edges (docs/cells/monitor.md): a figure integrated on a broken sequence is
  * not a measurement, so the run then declares itself INVALID.
  let nerr = $seq_s
  let nq = 0
  let j = 0
  let ts = TB_T0 + 0.5/TB_FB
  meas tran c0p find v(xmon.c0) at=$&ts
  meas tran qtp find v(xmon.qt) at=$&ts
  while j lt TB_N*TB_D
    let j = j + 1
    let ts = TB_T0 + (j + 0.5)/TB_FB
    meas tran c0c find v(xmon.c0) at=$&ts
    meas tran qtc find v(xmon.qt) at=$&ts
    if abs(c0c - c0p) lt 0.6
      let nerr = nerr + 1
    end
    if abs(qtc - qtp) gt 0.6
      let nq = nq + 1
    end
    let c0p = c0c
    let qtp = qtc
  end
  let nerr = nerr + abs(nq - 2*TB_N)
  set seq_s = "$&nerr"
  * read a little before the end: the interpolated grid need not hold TB_TE itself
  let trd = TB_TE - 0.1/TB_FB
  meas tran v1 find v(vint1) at=$&trd
  meas tran v2 find v(vint2) at=$&trd
  let dv = v1 - v2
  if $run eq 0
    let fly = v(f1t) - v(f1b)
    let tk = TB_T0 + floor(0.5*TB_N*TB_D)/TB_FB
    let ta = tk + 0.75/TB_FB - 0.03/TB_FB
    let tb = tk + 1/TB_FB - 0.03/TB_FB
    meas tran fa find fly at=$&ta
    meas tran fb find fly at=$&tb
    let rip = fa - fb
    set rip_s = "$&rip"
    set dvos_s = "$&dv"
  else
    set dv0_s = "$&dv"
  end
  set run = 1
end
if $single eq 1
  set dv0_s = "$dvos_s"
end
let seqerr = $seq_s
let rip = $rip_s
let dvos = $dvos_s
let dv0 = $dv0_s
let g = dv0/(TB_N*rip)
let res = (dvos - dv0)/(TB_N*g)
echo "# ripple=$&rip dV(VOS)=$&dvos dV(0)=$&dv0 gain/measurement=$&g (C_S/C_INT ~0.20) sequence errors=$&seqerr"
if seqerr gt 0
  echo "INVALID sequencer miscounted $&seqerr times (state jumps, docs/cells/monitor.md)"
else
  echo METRIC cds_residual $&res
  echo METRIC monitor_gain $&g
end
.endc
.end
