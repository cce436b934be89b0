monitor divider as drawn: converter cycles per measurement, counted by the transistor-level divider
*@ cpu: 160 (tt/27 158.9, ss/-20 151.4, ff/85 158.4 CPU-s, 3 runs sharing 8 cores; measured 2026-12-18)
*@ cells: monitor
*@ valid: monitor_div_asym <= 1
* The divider of netlist/monitor.spice as drawn: the run's derivation monitor_qt_cone (ceripple/faults.py)
* keeps of `monitor_seq` every instance through which a signal can reach the top counter bit qt (its
* fan-in cone, found on the netlist's connections: the reset inverters, every counter stage, the tap) and
* drops the phase sequencer that qt feeds. No stage is cut: the short-form benches' monitor_d8 deletes
* five of them, and a fault there would never reach the simulator.
* Clocked by ideal PH1 / PH2 at FSW, PH1 for 3/4 of the period, TB_TNO non-overlap, 1 ns edges, gear, and
* the sparse breakpoint train after PH1's edges (benches/lib/edgesteps_sparse.spice; docs/cells/monitor.md,
* "Divider and tolerances"): without it the divider alone counted right at tt and ss -20 but not at ff 85
* (halves 32 apart, ngspice stepping across a clock edge; measured 2026-12-18). The divider's clock is PH1;
* PH2 reaches no stage of the design's cone.
* Reset for TB_NR cycles; SEL and HOLD low. qt toggles D/2 PH1 rises after the reset release (the
* first half of a measurement), then every D/2. The run lasts TB_NR + D + 2 cycles of the design's
* D = 2^DIV_LOG2: both edges of a divider that counts D (the second at the PH1 rise of cycle TB_NR + D - 1),
* and two halves of one that counts less.
* Figures (PH1 rises counted, each edge taken at its crossing of VSTORE/2):
*   monitor_div_half_a: PH1 rises from the reset release to qt's first edge;
*   monitor_div_half_b: PH1 rises from qt's first edge to its second;
*   monitor_div_cycles: their sum, the converter cycles per measurement. A half whose edge the run does
*     not reach counts the cycles to the end of the run, so the sum is then a lower bound (> D: a divider
*     that counts more than D fails as one);
*   monitor_div_asym: |half_a - half_b| when both edges were seen (else 0), a validity gate (<= 1): a
*     measurement is two equal halves.
.param TB_T = {1/FSW}
.param TB_D = {pwr(2, DIV_LOG2)}
.param TB_NR = 2
.param TB_TNO = {min(5n, 0.01*TB_T)}
.param TB_TRST = {(TB_NR - 0.1)*TB_T}
.param TB_NCYC = {TB_NR + TB_D + 2}
.param TB_TE = {TB_NCYC*TB_T}
.csparam TB_T = {TB_T}
.csparam TB_NR = {TB_NR}
.csparam TB_TE = {TB_TE}
.csparam TB_TRST = {TB_TRST}
.csparam TB_NCYC = {TB_NCYC}
VDD vdd 0 1.2
VP1 ph1 0 PULSE(0 1.2 0 1n 1n {0.75*TB_T - TB_TNO - 1n} {TB_T})
VP2 ph2 0 PULSE(0 1.2 {0.75*TB_T} 1n 1n {0.25*TB_T - TB_TNO - 1n} {TB_T})
VRST rst 0 PULSE(1.2 0 {TB_TRST} 1n 1n 1 2)
VSEL sel 0 0
VHOLD hold 0 0
XBK1 edgesteps_sparse td=0 w={0.75*TB_T - TB_TNO} per={TB_T}
Xs vdd 0 ph1 ph2 rst sel hold rsti sa sb sp tr int1 int2 fb p monitor_seq
.option method=gear

.control
echo "COND FSW $&FSW"
* step budget: reference 170 accepted points per converter cycle (42343-42938 in the 260 cycles of tt/27,
* ss/-20 and ff/85 at 1.5 MHz; measured 2026-12-18), 1.5x; `stop after` is given the count digit by digit ($& prints a count
* this large in exponent form)
let budget = ceil(1.5*170*TB_NCYC)
let bud_k = floor(budget/1000)
let bud_r = budget - 1000*bud_k
let bud_1 = floor(bud_r/100)
let bud_2 = floor(bud_r/10) - 10*bud_1
let bud_3 = bud_r - 100*bud_1 - 10*bud_2
let tmax = TB_T/20
stop after $&bud_k$&bud_1$&bud_2$&bud_3
tran $&tmax $&TB_TE 0 $&tmax
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
  quit
end
echo "# $&npts accepted points"
* qt sampled in the middle of every cycle after the reset release (PH1 rise k at k*TB_T, k >= 0; an edge
* follows its PH1 rise by the stages' delay, nanoseconds): the first two changes are the edges; an edge
* the run does not reach stands at its last cycle
let k0 = floor(TB_TRST/TB_T)
let klast = floor(TB_TE/TB_T + 0.5) - 1
let k1 = klast
let k2 = klast
let nedge = 0
let ts = (k0 + 0.5)*TB_T
meas tran qprev find v(xs.qt) at=$&ts
let k = k0
while k lt klast
  let k = k + 1
  let ts = (k + 0.5)*TB_T
  meas tran qnow find v(xs.qt) at=$&ts
  if abs(qnow - qprev) gt 0.6
    let nedge = nedge + 1
    if nedge eq 1
      let k1 = k
    end
    if nedge eq 2
      let k2 = k
    end
  end
  let qprev = qnow
end
let ha = k1 - k0
let hb = k2 - k1
let ncyc = ha + hb
* the halves compared only when the run saw both edges (else the sum is a lower bound, judged as one)
let asym = abs(ha - hb)*(nedge ge 2)
echo "# qt edges at cycles $&k1 and $&k2 ($&nedge in the run), reset released in cycle $&k0"
echo METRIC monitor_div_half_a $&ha
echo METRIC monitor_div_half_b $&hb
echo METRIC monitor_div_cycles $&ncyc
echo METRIC monitor_div_asym $&asym
.endc
.end
