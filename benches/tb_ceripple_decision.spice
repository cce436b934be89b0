ceripple decision: monitor + comparator pick the better of two converter settings DELTA apart in power
*@ cpu: 17000 (ss/-20 40 uA, extrapolated: tt/27 40 uA ~8500 for the 58-cycle run, from 4744 CPU-s for the same sequence shortened to 31 cycles and the decision, x2.0 ss/tt CPU a cycle (10 against 12 cycles); measured 2026-12-17 on a loaded 8-core machine)
*@ cells: monitor comparator
* Conditions: ISRC (A), FSW (the converter clock at ISRC, spec rule), ORDER (0: the better setting first, on C_INT1; 1: the worse first), DELTA
* (target power difference: only echoed, it made KB), KB (setting B's switch-resistance factor, from ceripple.decision for
* that DELTA), TB_NZ (1: transient noise on). Run with the monitor_d8 derivation (D = 8).
*
* Converter: the bench-only 1:4 stand-in of tb_monitor_transfer (time-scaled to TB_FB = 10 kHz with
* every cap scaled by TB_F/TB_FB, so the ripple per cycle and V_IN are those of the real converter at
* TB_F), with its switch resistances scaled by a factor: setting A = 1, setting B = KB. The real scbc
* cannot be used here: at its own clock the nA integrator needs D = 256 cycles a measurement, and
* five measurements of the real converter are ~1500 cycles (hours in ngspice); docs/cells/monitor.md.
* At one clock frequency the charge per cycle, hence the FLY1 ripple, is proportional to the power
* delivered at the fixed store voltage, which is what the monitor integrates.
*
* Sequence (B_j = start of measurement j; controls change a quarter measurement before a boundary,
* where the monitor latches HOLD and SEL):
*   j = 0 .. N-1   setting 1, integrate on C_INT1 (SEL 0)
*   j = N          hold; the setting changes to 2 and the converter settles
*   j = N+1 .. 2N  setting 2, integrate on C_INT2 (SEL 1)
*   then hold, FIRE the comparator (INP = VINT1, INN = VINT2; DOUT = 1 if setting 1 integrated more).
* The powers of both settings are measured in this run over their own integration windows.
* Noise: a source in series with FLY1T carrying the sampling kT/C of C_S (0.66 pF: 79 uV) and the
* OTA's integrated input noise (tb_monitor_noise: 322 uV), sqrt of the sum of squares, a fresh Gaussian
* value every cycle (fixed seed TB_SEED), stepped at 0.4 of the cycle, 0.33 cycle before the nearest
* sampling instant, so every sample of C_S sees one independent value with the full variance.
* The values are drawn in .control (sgauss) and loaded into the PWL: ngspice 45's trnoise source made
* this deck abort ("timestep too small") at PH2 edges, also at zero amplitude and on a shifted grid.
* Comparator offset: TB_VCMP = 1 mV adverse at its input, about the MC sigma of tb_comparator_offset
* (1.07 mV, 30 seeds): the decision must hold with the comparator not at its best. N = 2 measurements a
* setting keeps one run near 50 converter cycles (~5 min); the real controller integrates longer
* (docs/cells/ceripple.md), which scales signal by N and noise by sqrt(N), so N = 2 is the hard case.
.param TB_F = {FSW}
.param TB_FB = 10k
.param TB_K = {TB_F/TB_FB}
.param TB_D = {pwr(2, DIV_LOG2)}
.param TB_N = 2
* held measurements between the settings: the converter's V_IN settles (one was too few at 1 uA)
.param TB_NH = 2
.param TB_NR = 4
.param TB_TNO = {0.02/TB_FB}
* the clock starts 0.3 cycle after t = 0 (no edge on the initial operating point)
.param TB_TD = {0.3/TB_FB}
.param TB_TR = {(TB_NR + 0.9)/TB_FB + TB_TD}
.param TB_B0 = {(TB_NR + TB_D/2 + 1)/TB_FB + TB_TD}
.param TB_DT = {TB_D/TB_FB}
.param TB_Q = {0.25*TB_D/TB_FB}
.param TB_C1 = {TB_B0 + TB_N*TB_DT - TB_Q}
.param TB_C2 = {TB_B0 + (TB_N+TB_NH)*TB_DT - TB_Q}
.param TB_C3 = {TB_B0 + (2*TB_N+TB_NH)*TB_DT - TB_Q}
.param TB_TF = {TB_B0 + (2*TB_N+TB_NH)*TB_DT + 1/TB_FB}
.param TB_TE = {TB_TF}
.param TB_K1 = {ORDER > 0.5 ? KB : 1}
.param TB_K2 = {ORDER > 0.5 ? 1 : KB}
.param TB_NZ = 1
.param TB_SEED = 7
.param TB_VN = {TB_NZ*sqrt(1.380649e-23*300/0.66e-12 + 322e-6*322e-6)}
.param TB_VCMP = 1m
.csparam TB_B0 = {TB_B0}
.csparam TB_DT = {TB_DT}
.csparam TB_D = {TB_D}
.csparam TB_N = {TB_N}
.csparam TB_NH = {TB_NH}
.csparam TB_TF = {TB_TF}
.csparam TB_TE = {TB_TE}
.csparam TB_FB = {TB_FB}
.csparam TB_VCMP = {TB_VCMP}
.csparam TB_VN = {TB_VN}
.csparam TB_TD = {TB_TD}
.csparam TB_SEED = {TB_SEED}

Xsol vin 0 solar iph={ISRC}
CIN vin 0 {0.2n*TB_K}
VST vst 0 1.2
* delivered charge integrated by the solver (as in tb_monitor_transfer)
Bq 0 qdel I = i(VST)
Cq qdel 0 1n
Rq qdel 0 1e18
.ic v(qdel)=0
* the setting changes at TB_C1 (a time expression: a control node V(ks) in these B sources made
* ngspice crawl at ns steps from t = 0)
.func gsw(x) {1/(200*(time < TB_C1 ? TB_K1 : TB_K2)*(1+exp(-(x-0.6)*40))) + 1e-12}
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
.ic v(vin)=0.30 v(f1t)=0.30 v(f1b)=0 v(f2t)=0.30 v(f2b)=0 v(f3t)=0.30 v(f3b)=0
* Two copies of the phases, same instants: the stand-in's smooth switches follow 100 ns ramps
* (ph1s/ph2s), the monitor sees 1 ns edges as from the converter's gate drivers (ph1/ph2). On long
* steps across its clock edges ngspice 45 jumps the flops' latches to their other state (docs/cells/
* monitor.md, "Divider and tolerances"); 1 ns edges and the breakpoint trains below keep the steps
* short there. The monitor samples at the start of each ramp, before the stand-in's switches change
* (they switch at mid-ramp, 0.6 V).
VP1S ph1s 0 PULSE(0 1.2 {TB_TD} 100n 100n {0.75/TB_FB - TB_TNO - 100n} {1/TB_FB})
VP1 ph1 0 PULSE(0 1.2 {TB_TD} 1n 1n {0.75/TB_FB - TB_TNO - 1n} {1/TB_FB})
VP2S ph2s 0 PULSE(0 1.2 {0.75/TB_FB + TB_TD} 100n 100n {0.25/TB_FB - TB_TNO - 100n} {1/TB_FB})
VP2 ph2 0 PULSE(0 1.2 {0.75/TB_FB + TB_TD} 1n 1n {0.25/TB_FB - TB_TNO - 1n} {1/TB_FB})
* breakpoint trains: <= 100 ps steps for 2 ns after every monitor phase edge (benches/lib/edgesteps.spice)
XBK1 edgesteps td={TB_TD} w={0.75/TB_FB - TB_TNO} per={1/TB_FB}
XBK2 edgesteps td={0.75/TB_FB + TB_TD} w={0.25/TB_FB - TB_TNO} per={1/TB_FB}
VNZ f1t f1tn PWL(0 0 1 0)

* charge accuracy: chgtol well below one C_S ripple packet (~40 fC); reltol 1e-4
* abstol 1e-12, not 1e-15: the latter stopped runs with "timestep too small" (docs/cells/monitor.md, session 12)
.option chgtol=1e-18 abstol=1e-12 reltol=1e-4
VDDM vdd 0 1.2
IBM vdd ibias 5n
VRST rst 0 PULSE(1.2 0 {TB_TR} 1n 1n 1 2)
VHOLD hold 0 PWL(0 0 {TB_C1} 0 {TB_C1 + 1n} 1.2 {TB_C2} 1.2 {TB_C2 + 1n} 0 {TB_C3} 0 {TB_C3 + 1n} 1.2)
VSEL sel 0 PWL(0 0 {TB_C2} 0 {TB_C2 + 1n} 1.2)
XMON vdd 0 ibias ph1 ph2 f1tn f1b rst sel hold vint1 vint2 monitor
* comparator bias pin as a mirror output (the cell ends it on a gate; see tb_ceripple_power)
BIC vddc ibc I = 5n*(1 - exp(-(v(vddc) - v(ibc))/0.05))
VFIRE fire 0 PULSE(0 1.2 1 10n 10n 40u 2)
* The comparator decides in a second, short transient on the held values (plus its offset at the
* allowed worst case against the right answer): with its inputs on VINT1/VINT2 during the integration
* the 40 uA runs stopped with "timestep too small" at a PH2 fall (trouble node its input source). Its
* kickback on C_INT is the comparator_kickback row (tb_comparator_offset), not this bench.
VCP cinp 0 0.5
VCN cinn 0 0.5
* unpowered during the integration transient (even idle on DC inputs, its nodes stopped the 40 uA runs
* with "timestep too small", trouble node its input source); powered for the decision transient
VDDC vddc 0 0
XCMP vddc 0 ibc cinp cinn fire dout comparator

.control
echo "COND ISRC $&ISRC"
echo "COND FSW $&FSW"
echo "COND ORDER $&ORDER"
echo "COND DELTA $&DELTA"
echo "COND KB $&KB"
* step budgets, 1.5x a reference count (measured 2026-12-17). Integration transient: 2743 accepted points
* per converter cycle over its TB_TE*TB_FB cycles (58.3 at D = 8): ss/-20 40 uA, extrapolated: tt/27 40 uA
* takes 2449 a cycle over a whole run of the same sequence shortened to NRESET 1, N 1, NH 1 (76652 points
* in 31.3 cycles: first setting 2622 a cycle, hold 2766, second setting 2161), ss/tt 1.12 over the first
* 10 cycles (26556 against 23704), ff/tt 1.00 (23726), tt/27 1 uA 0.76x, and ORDER 1 with setting B's
* KB = 62 first (1 uA) counts as ORDER 0. The decision transient has its own budget, below.
* No `option interp`: under it ngspice counts `stop after` in interpolated output points (a bound on
* simulated time, not on steps); each transient keeps its accepted points and `linearize` then puts the
* vectors on the same tstep grid the interpolation gave (same figures).
setseed $&TB_SEED
let prev = 0
let k = 0
let ncyc = floor(TB_TE*TB_FB) + 1
set pw = ( 0 0 )
while k < ncyc
  let ta = (k + 0.4)/TB_FB + TB_TD
  let tb = ta + 1u
  let nv = TB_VN*sgauss(0)
  set pw = ( $pw $&ta $&prev $&tb $&nv )
  let prev = nv
  let k = k + 1
end
alter @vnz[pwl] = [ $pw ]
let tmax = 0.05/TB_FB
let budget = ceil(1.5*2743*TB_TE*TB_FB)
* $& prints 6 significant digits (past 999999, e.g. on the real D = 256 divider, stop after could not
* parse it): the count is spelled as its thousands and its last three digits
let bud_k = floor(budget/1000)
let bud_r = budget - 1000*bud_k
let bud_1 = floor(bud_r/100)
let bud_2 = floor(bud_r/10) - 10*bud_1
let bud_3 = bud_r - 100*bud_1 - 10*bud_2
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
* Sequencing check over the NC cycles from T_S (as in tb_monitor_cds), all settings and the hold: divider stage 0 toggles every
* cycle and qt every D/2 cycles; a figure integrated on a broken sequence is not a measurement.
let nerr = 0
let nq = 0
let j = 0
let ts = TB_B0 + 0.5/TB_FB
meas tran c0p find v(xmon.xseq.c0) at=$&ts
meas tran qtp find v(xmon.xseq.qt) at=$&ts
while j lt (2*TB_N+TB_NH)*TB_D
  let j = j + 1
  let ts = TB_B0 + (j + 0.5)/TB_FB
  meas tran c0c find v(xmon.xseq.c0) at=$&ts
  meas tran qtc find v(xmon.xseq.qt) at=$&ts
  if abs(c0c - c0p) lt 0.6
    let nerr = nerr + 1
  end
  if abs(qtc - qtp) gt 0.6
    let nq = nq + 1
  end
  let c0p = c0c
  let qtp = qtc
end
let nerr = nerr + abs(nq - 2*(2*TB_N+TB_NH)*TB_D/TB_D)
set seq_s = "$&nerr"
let b0 = TB_B0
let b1 = TB_B0 + TB_N*TB_DT
let b2 = TB_B0 + (TB_N+TB_NH)*TB_DT
let b3 = TB_B0 + (2*TB_N+TB_NH)*TB_DT
meas tran qa0 find v(qdel) at=$&b0
meas tran qa1 find v(qdel) at=$&b1
meas tran qb0 find v(qdel) at=$&b2
meas tran qb1 find v(qdel) at=$&b3
let p1 = 1.2e-9*(qa1 - qa0)/(b1 - b0)
let p2 = 1.2e-9*(qb1 - qb0)/(b3 - b2)
let tpre = TB_TF - 0.1/TB_FB
meas tran v1 find v(vint1) at=$&tpre
meas tran v2 find v(vint2) at=$&tpre
set v1_s = "$&v1"
set v2_s = "$&v2"
set p1_s = "$&p1"
set p2_s = "$&p2"
* adverse offset: on INN when setting 1 is the better one (ORDER 0), on INP when it is the worse
let vcp = v1 + (ORDER gt 0.5)*TB_VCMP
let vcn = v2 + (ORDER lt 0.5)*TB_VCMP
alter vcp dc = vcp
alter vcn dc = vcn
alter vddc dc = 1.2
alter @vfire[pulse] = [ 0 1.2 5u 10n 10n 40u 1 ]
* the decision transient's own budget (fixed 50 us): reference 11870 accepted points (tt/27 with the
* comparator's inputs 10 uV apart; ss/-20 11297, ff/85 10773; 1 mV apart 10898; measured 2026-12-17), 1.5x.
* Exactly equal inputs at ss/-20 stalled at the first clock edge after FIRE (a hang, not a decision).
delete all
stop after 17805
tran 10n 50u 0 5n
let npts = length(time)
if npts >= 17805
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
  quit
end
unlet npts
linearize
meas tran vd find v(dout) at=49u
let nerr = $seq_s
let v1 = $v1_s
let v2 = $v2_s
let p1 = $p1_s
let p2 = $p2_s
let dv = v1 - v2
* (gt, not '>': in the control language '>' redirects output to a file)
let want = p1 gt p2
let got = vd gt 0.6
let ok = want eq got
let dlt = 100*abs(p1 - p2)/max(p1, p2)
echo "# setting 1: $&p1 W, setting 2: $&p2 W, VINT1-VINT2 = $&dv V, DOUT = $&vd V"
if nerr gt 0
  echo "INVALID sequencer miscounted $&nerr times (docs/cells/monitor.md)"
else
  echo METRIC decision_ok $&ok
  * margin: |dv| is what the power difference the two settings actually had (dlt, %, measured here over
  * their own windows: the decision_delta row) built on the caps; the target DELTA is only what KB was
  * calibrated for, and the calibration's error would scale the margin. The smallest difference still
  * carried past the TB_VCMP offset is dlt x TB_VCMP/|dv| (the signal is proportional to the difference)
  let dmin = dlt*TB_VCMP/max(abs(dv), 1e-9)
  echo METRIC decision_dmin $&dmin
  echo METRIC decision_delta $&dlt
  echo METRIC decision_vdiff $&dv
  echo METRIC decision_p1 $&p1
  echo METRIC decision_p2 $&p2
end
.endc
.end
