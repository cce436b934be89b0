monitor transfer: integrator output vs power delivered to the store (stand-in 1:4 converter)
*@ cpu: 14500 (ss/-20 40 uA, 33 cycles: extrapolated from 10 cycles, 4382 CPU-s; ff/85 2518, tt/27 ~600 for the same 10; measured 2026-12-17 on a loaded 8-core machine)
*@ cells: monitor
* Condition: ISRC (solar photocurrent). Meant to run with the short-divider derivation monitor_d8
* (docs/cells/monitor.md); D is read from DIV_LOG2, so it also runs (slowly) on the real netlist.
*
* Stand-in converter (ideal switches, bench only): the 1:4 series-parallel stage, 75 % PH1. The real
* converter runs at TB_F(ISRC) (0.23 MHz at 1 uA .. 1.9 MHz at 40 uA, the ripple then spans
* ~25 .. ~120 mV). The bench runs it at TB_FB = 10 kHz with every converter capacitor scaled by
* TB_K = TB_F/TB_FB: same ripple per cycle (ripple = charge per cycle / C), same V_IN and power,
* while the nA OTA and VR (~25 us after each park step) settle inside the D/2 - 2 = 2 transfer cycles
* of D = 8. The switches keep 200 ohm, so RC per period is the same fraction as in the real converter.
*
* Figures:
*   monitor_pdel = power into the store over the integration window.
*   monitor_vint = the integrator output the monitor builds in a fixed TB_TW = 1 ms of real time
*     with the real divider (2^8 cycles per measurement at TB_F):
*       (VINT1 - VINT2)/TB_N * TB_TW*TB_F/256
*     (VINT1 - VINT2)/TB_N is the measured step per measurement (VINT2 is the unused cap held at
*     VR). A fixed time window is what makes the output track energy: the step per measurement
*     follows the ripple, ~ISRC/TB_F, and the number of measurements per window follows TB_F.
.param TB_F = {2.3e5*pwr(ISRC/1e-6, 0.575)}
.param TB_FB = 10k
.param TB_K = {TB_F/TB_FB}
.param TB_D = {pwr(2, DIV_LOG2)}
.param TB_TW = 1m
.param TB_N = 2
.param TB_NR = 8
.param TB_TNO = {0.02/TB_FB}
.param TB_TR = {(TB_NR + 0.9)/TB_FB}
.param TB_T0 = {(TB_NR + TB_D/2 + 1)/TB_FB}
.param TB_T1 = {TB_T0 + TB_N*TB_D/TB_FB}
.param TB_TH = {TB_T1 - 0.25*TB_D/TB_FB}
.param TB_TE = {TB_T1 + 4/TB_FB}
.csparam TB_T0 = {TB_T0}
.csparam TB_T1 = {TB_T1}
.csparam TB_TE = {TB_TE}
.csparam TB_F = {TB_F}
.csparam TB_FB = {TB_FB}
.csparam TB_N = {TB_N}
.csparam TB_D = {TB_D}
.csparam TB_TW = {TB_TW}

Xsol vin 0 solar iph={ISRC}
* V_IN is on a flying cap in both phases; CIN only carries the non-overlap gaps
CIN vin 0 {0.2n*TB_K}
VST vst 0 1.2
* delivered charge, integrated by the solver (the interpolated output grid is too coarse for the
* sub-us current pulses into the store): V(qdel) = charge into the store source's + node / 1 nF
* (1 nF keeps V(qdel) at volts, inside the solver's tolerances; Rq only gives the node a DC path)
Bq 0 qdel I = i(VST)
Cq qdel 0 1n
Rq qdel 0 1e18
.ic v(qdel)=0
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
* near the steady state (V_IN + 3 V_C = 1.2 V, V_C ~ V_IN), so TB_NR cycles settle it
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
* breakpoint trains: <= 100 ps steps for 2 ns after every monitor phase edge (benches/lib/edgesteps.spice)
XBK1 edgesteps td=0 w={0.75/TB_FB - TB_TNO} per={1/TB_FB}
XBK2 edgesteps td={0.75/TB_FB} w={0.25/TB_FB - TB_TNO} per={1/TB_FB}

* charge accuracy: chgtol well below one C_S ripple packet (~40 fC); reltol 1e-4
* abstol 1e-12, not 1e-15: the latter stopped runs with "timestep too small" (docs/cells/monitor.md, session 12)
.option chgtol=1e-18 abstol=1e-12 reltol=1e-4
VDDM vdd 0 1.2
IBM vdd ibias 5n
VRST rst 0 PULSE(1.2 0 {TB_TR} 1n 1n 1 2)
VHOLD hold 0 PULSE(0 1.2 {TB_TH} 1n 1n 1 2)
VSEL sel 0 0
XMON vdd 0 ibias ph1 ph2 f1t f1b rst sel hold vint1 vint2 monitor

.control
* step budget: reference 4600 accepted points per converter cycle (ss/-20 40 uA, extrapolated from 10
* cycles: at tt/27 40 uA the 33-cycle run is ~2000 a cycle (runs of 17 and 18 cycles), ss/tt is 2.27 over
* the same 10-cycle window (44124 against 19431 points; at ss/-20 ngspice stalls at many clock edges, up to
* 11081 points in one cycle), ff/tt 1.68 (one such stall, 14210 points in a cycle), tt/27 10 uA 1.01x and
* 1 uA 0.93x; measured 2026-12-17), 1.5x. The transient is TB_TE*TB_FB = TB_NR + D/2 + 1 + TB_N*D + 4
* cycles (33 at D = 8).
* No `option interp`: under it ngspice counts `stop after` in interpolated output points (a bound on
* simulated time, not on steps); the transient keeps its accepted points and `linearize` then puts the
* vectors on the same tstep grid the interpolation gave (same figures).
let budget = ceil(1.5*4600*TB_TE*TB_FB)
* $& prints 6 significant digits (past 999999, e.g. on the real D = 256 divider, stop after could not
* parse it): the count is spelled as its thousands and its last three digits
let bud_k = floor(budget/1000)
let bud_r = budget - 1000*bud_k
let bud_1 = floor(bud_r/100)
let bud_2 = floor(bud_r/10) - 10*bud_1
let bud_3 = bud_r - 100*bud_1 - 10*bud_2
stop after $&bud_k$&bud_1$&bud_2$&bud_3
let tmax = 0.05/TB_FB
tran $&tmax $&TB_TE
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
  quit
end
unlet npts
linearize
* Sequencing check over the NC cycles from T_S (as in tb_monitor_cds): divider stage 0 toggles every
* cycle and qt every D/2 cycles; a figure integrated on a broken sequence is not a measurement.
let nerr = 0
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
let nerr = nerr + abs(nq - 2*TB_N*TB_D/TB_D)
let trd = TB_TE - 0.1/TB_FB
meas tran qa0 find v(qdel) at=$&TB_T0
meas tran qa1 find v(qdel) at=$&TB_T1
let q_del = 1e-9*(qa1 - qa0)
meas tran v1 find v(vint1) at=$&trd
meas tran v2 find v(vint2) at=$&trd
meas tran vin_avg avg v(vin) from=$&TB_T0 to=$&TB_T1
let pdel = 1.2*q_del/(TB_T1 - TB_T0)
let dvm = (v1 - v2)/TB_N
let vint = dvm*TB_TW*TB_F/256
* sampled ripple: V(FLY1) at the PH1 fall minus at the following PH2 fall, one cycle mid-window
let tk = TB_T0 + floor(0.5*TB_N*TB_D)/TB_FB
let ta = tk + 0.75/TB_FB - 0.03/TB_FB
let tb = tk + 1/TB_FB - 0.03/TB_FB
let fly = v(f1t) - v(f1b)
meas tran fa find fly at=$&ta
meas tran fb find fly at=$&tb
let ripple = fa - fb
let g = dvm/ripple
echo "# TB_F=$&TB_F vin=$&vin_avg ripple=$&ripple dV/measurement=$&dvm gain=$&g v1=$&v1 v2=$&v2"
if nerr gt 0
  echo "INVALID sequencer miscounted $&nerr times (docs/cells/monitor.md)"
else
  echo METRIC monitor_vint $&vint
  echo METRIC monitor_pdel $&pdel
end
.endc
.end
