ceripple block: the top cell as netlist/ceripple.spice wires it picks the converter setting that delivers more
*@ cpu: 400 (tt/27, ORDER 0: 296 CPU-s alone, 2026-12-17; 400 CPU-s with 8 runs sharing 8 cores, 2026-12-18)
*@ cells: scbc monitor comparator coldstart ceripple
*@ stimulus: phase_edgesteps
*@ valid: block_pdelta > 5e-08
*@ valid: block_latch_split > 0.6
* The whole block, `ceripple` as netlist/ceripple.spice wires its four cells, is the device under test:
* no cell is instantiated here, so a wrong connection inside the top (a plate, a phase, an integration cap
* or a comparator input on the wrong pin) is simulated as drawn. Around it only what the block's pins
* see: the solar model on VIN, an ideal 1.2 V store on VSTORE (its ammeter is the delivered power), the
* converter clock, the width code, the two 5 nA bias currents and the monitor and comparator controls.
*
* Conditions: ISRC (A), FSW (the converter clock, the spec's rule), CODEA and CODEB (the width codes of the
* two settings), ORDER (0: setting A first, integrated on C_INT1; 1: setting B first).
* Sequence (B_j = start of measurement j, the cycle of a qt edge; controls change a quarter measurement
* before a boundary, where the monitor latches HOLD and SEL):
*   reset TB_NR cycles; j = 0: the first setting, on C_INT1 (SEL 0); a quarter measurement before B_1 the
*   code switches to the second setting and SEL rises; j = 1: the second setting, on C_INT2; HOLD rises a
*   quarter measurement before B_2; one cycle later FIRE rises (INP = VINT1, INN = VINT2).
* Figures:
*   block_decision_ok: 1 when DOUT names the setting that delivered more energy into the store over its
*     own measurement window (DOUT = 1 when C_INT1 holds more delivered energy: the pin table), else 0.
*   block_slope: (VINT1 - VINT2)/(P1 - P2) in V/W, the integrated ripple against the delivered power:
*     positive when the monitor's output rises with delivered power (spec row monitor_linearity, min_slope).
*   block_p1, block_p2: the power into the store over each setting's window (the monitor's and
*     comparator's draw from the store included: both windows carry the same).
*   block_pdelta: |P1 - P2|, a validity gate (> 50 nW): code 1 delivers ~100 nW more than code 0 at 1 uA
*     (101.9 nW at tt, measured 2026-12-17); two windows that deliver alike (a top whose converter does not
*     run, or a clock or a code on the wrong pin) make no decision worth reading, and the run is void.
* Why the monitor needs no stand-in phases here: its static flops are clocked by the converter's own PH1
* and PH2; the breakpoints of `phase_edgesteps` (ceripple/seqref.py, at the corner's measured phase edges)
* keep ngspice's steps short across them, and the count check below voids a run whose divider miscounted.
.param TB_T = {1/FSW}
.param TB_D = {pwr(2, DIV_LOG2)}
.param TB_NR = 2
* CLK rises at k*TB_T, k >= 1 (the phase_edgesteps convention): no edge on the initial operating point.
* RST falls in PH2 of cycle TB_NR; the divider counts the PH1 rises from cycle TB_NR + 1 on, so qt first
* toggles at the D/2-th, cycle TB_NR + D/2 (measurement 0 starts there)
.param TB_TR = {(TB_NR + 0.9)*TB_T}
.param TB_B0 = {(TB_NR + TB_D/2)*TB_T}
.param TB_DT = {TB_D*TB_T}
.param TB_Q = {0.25*TB_DT}
.param TB_C1 = {TB_B0 + TB_DT - TB_Q}
.param TB_C2 = {TB_B0 + 2*TB_DT - TB_Q}
.param TB_TF = {TB_B0 + 2*TB_DT + TB_T}
.param TB_TE = {TB_TF + 45u}
.param TB_K1 = {ORDER > 0.5 ? CODEB : CODEA}
.param TB_K2 = {ORDER > 0.5 ? CODEA : CODEB}
.csparam TB_T = {TB_T}
.csparam TB_D = {TB_D}
.csparam TB_B0 = {TB_B0}
.csparam TB_DT = {TB_DT}
.csparam TB_TF = {TB_TF}
.csparam TB_TE = {TB_TE}
.csparam TB_C1 = {TB_C1}
* hand estimate of the flying-cap voltage for the first setting (as tb_ceripple_power)
.param ctot_est=129.5p ron_est={8e3/max(TB_K1,1)}
.param vc_est={min(0.7, (1.2 + ISRC/4*(9/(ctot_est*FSW) + 20*ron_est))/4)}
* bit k of width code c, as a 0 / 1.2 V level
.func bit(c, k) {1.2*(floor(c/pwr(2,k)) - 2*floor(c/pwr(2,k+1)))}

Xsol VIN 0 solar iph={ISRC}
VST VSTORE 0 1.2
VCLK CLK 0 PULSE(0 1.2 {TB_T} 1n 1n {0.75*TB_T - 1n} {TB_T})
VEN EN 0 1.2
VS0 SW0 0 PWL(0 {bit(TB_K1,0)} {TB_C1} {bit(TB_K1,0)} {TB_C1 + 1n} {bit(TB_K2,0)})
VS1 SW1 0 PWL(0 {bit(TB_K1,1)} {TB_C1} {bit(TB_K1,1)} {TB_C1 + 1n} {bit(TB_K2,1)})
VS2 SW2 0 PWL(0 {bit(TB_K1,2)} {TB_C1} {bit(TB_K1,2)} {TB_C1 + 1n} {bit(TB_K2,2)})
VS3 SW3 0 PWL(0 {bit(TB_K1,3)} {TB_C1} {bit(TB_K1,3)} {TB_C1 + 1n} {bit(TB_K2,3)})
* bias currents into the pins, from the store (pin table); the comparator's pin ends on a gate, so its
* source saturates (an ideal current source into a gate has no DC solution), as in tb_ceripple_power
IBM VSTORE IBIAS_MON 5n
BIC VSTORE IBIAS_CMP I = 5n*(1 - exp(-(v(VSTORE) - v(IBIAS_CMP))/0.05))
VRST RST 0 PULSE(1.2 0 {TB_TR} 1n 1n 1 2)
VSEL SEL 0 PWL(0 0 {TB_C1} 0 {TB_C1 + 1n} 1.2)
VHOLD HOLD 0 PWL(0 0 {TB_C2} 0 {TB_C2 + 1n} 1.2)
* FIRE once in the reset (its decision is of nothing, only that it is one) and once to decide: the
* operating point leaves the comparator's output latch at its symmetric point (Q = QB = 0.48-0.50 V at every
* corner, the comparator alone: 83 nA from the store at tt), a state no running latch holds; the first FIRE
* resolves it before the windows open, as in the block, which has decided before (gate block_latch_split)
.param TB_F0 = {1.2*TB_T}
VFIRE FIRE 0 PWL(0 0 {TB_F0} 0 {TB_F0 + 10n} 1.2 {TB_F0 + 10u} 1.2 {TB_F0 + 10u + 10n} 0
+ {TB_TF} 0 {TB_TF + 10n} 1.2 {TB_TF + 40u} 1.2 {TB_TF + 40u + 10n} 0)
XDUT VIN VSTORE 0 CLK EN SW0 SW1 SW2 SW3 IBIAS_MON IBIAS_CMP RST SEL HOLD FIRE DOUT CSDONE ceripple
.ic v(VIN)={vc_est} v(xdut.fly1t)={vc_est} v(xdut.fly1b)=0 v(xdut.xscbc.t2)={vc_est} v(xdut.xscbc.b2)=0 v(xdut.xscbc.t3)={vc_est} v(xdut.xscbc.b3)=0 v(xdut.xscbc.h)={vc_est} v(xdut.xscbc.vhi)={vc_est+1.1}
XBK phase_edgesteps
* 4 ns breakpoints for 2 us after FIRE: the latch regenerates on small steps (docs/cells/comparator.md)
Vbk bk 0 PULSE(0 1 {TB_TF} 1n 1n 1n 4n 500)
Rbk bk 0 1meg
* gear (as tb_monitor_seq and tb_ceripple_power) at reltol 1e-4: the store's ammeter carries the drivers'
* gate charge at every edge, microamps against the ~100 nW the two settings differ by, and ngspice's default
* reltol (1e-3) left tens of nW in its average. Same run (tt/27, 1 uA, ORDER 0), power in the two windows:
* default -46.7 / -147.6 nW (trap -9.0 / -146.4; chgtol 1e-16 -29.7 / -47.7), reltol 1e-4 +54.3 / -47.6 nW
* (296 CPU-s), reltol 1e-4 with chgtol 1e-18 +54.3 / -47.7 nW (941 CPU-s); VINT1 - VINT2 10.3-10.5 mV in all
* (measured 2026-12-17)
.option method=gear reltol=1e-4

.control
echo "COND ISRC $&ISRC"
echo "COND FSW $&FSW"
echo "COND CODEA $&CODEA"
echo "COND CODEB $&CODEB"
echo "COND ORDER $&ORDER"
* step budget: reference 1001 accepted points per converter cycle (25020 in the 25 cycles of tt/27, ORDER 0;
* measured 2026-12-17), 1.5x
let ncyc = ceil(TB_TE/TB_T)
let budget = ceil(1.5*1001*ncyc)
stop after $&budget
let tmax = TB_T/30
tran $&tmax $&TB_TE 0 $&tmax
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
  quit
end
unlet npts
* Sequencing check over both measurements (as tb_ceripple_decision): divider stage 0 toggles every cycle,
* qt every D/2 cycles; a figure integrated on a broken sequence is not a measurement.
let nerr = 0
let nq = 0
let j = 0
let ts = TB_B0 + 0.5*TB_T
meas tran c0p find v(xdut.xmon.xseq.c0) at=$&ts
meas tran qtp find v(xdut.xmon.xseq.qt) at=$&ts
while j lt 2*TB_D - 1
  let j = j + 1
  let ts = TB_B0 + (j + 0.5)*TB_T
  meas tran c0c find v(xdut.xmon.xseq.c0) at=$&ts
  meas tran qtc find v(xdut.xmon.xseq.qt) at=$&ts
  if abs(c0c - c0p) lt 0.6
    let nerr = nerr + 1
  end
  if abs(qtc - qtp) gt 0.6
    let nq = nq + 1
  end
  let c0p = c0c
  let qtp = qtc
end
* qt toggles at B_0 + D/2, B_1 and B_1 + D/2 between the first and the last sample (B_0 and B_2 lie outside)
let nerr = nerr + abs(nq - 3)
let b0 = TB_B0
let b1 = TB_B0 + TB_DT
let b2 = TB_B0 + 2*TB_DT
* i(vst) > 0: current into the store, delivered. Setting 1 over B_0 .. C_1 (its code until the switch,
* which falls a quarter measurement before B_1), setting 2 over its whole measurement B_1 .. B_2; the
* monitor's two samples of measurement j fall in cycles B_j + 1 and B_j + D/2 + 1, inside both windows.
* the comparator's output latch when the first window opens: decided by the FIRE in the reset
meas tran qo find v(xdut.xcmp.q) at=$&b0
meas tran qbo find v(xdut.xcmp.qb) at=$&b0
let split = abs(qo - qbo)
let c1 = TB_C1
meas tran e1 integ i(vst) from=$&b0 to=$&c1
meas tran e2 integ i(vst) from=$&b1 to=$&b2
let p1 = 1.2*e1/(c1 - b0)
let p2 = 1.2*e2/(b2 - b1)
let tpre = TB_TF - 0.1*TB_T
meas tran v1 find v(xdut.vint1) at=$&tpre
meas tran v2 find v(xdut.vint2) at=$&tpre
let tdec = TB_TF + 40u
meas tran vd find v(dout) at=$&tdec
let dv = v1 - v2
* (gt, not '>': in the control language '>' redirects output to a file)
let want = p1 gt p2
let got = vd gt 0.6
let ok = want eq got
let slope = dv/(p1 - p2)
echo "# setting 1: $&p1 W, setting 2: $&p2 W, VINT1-VINT2 = $&dv V, DOUT = $&vd V"
if nerr gt 0
  echo "INVALID sequencer miscounted $&nerr times (docs/cells/monitor.md, Divider and tolerances)"
else
  echo METRIC block_decision_ok $&ok
  echo METRIC block_slope $&slope
  echo METRIC block_p1 $&p1
  echo METRIC block_p2 $&p2
  echo METRIC block_vdiff $&dv
  let pdelta = abs(p1 - p2)
  echo METRIC block_pdelta $&pdelta
  echo METRIC block_latch_split $&split
end
.endc
.end
