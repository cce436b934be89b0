monitor sequencer alone: every output that steers a switch against the reference sequence, delays, energy
*@ cpu: 1300 (full form, D = 256, 645 cycles: extrapolated from the D = 8 runs, 25 cycles in 44-60 CPU-s at tt/27, ss/-20, ff/85 and 1/10/40 uA; measured 2026-12-17, 6 runs sharing 8 cores)
*@ cells: monitor
*@ post: monitor_seq
* The transistor-level `monitor_seq` alone (netlist/monitor.spice), clocked by PH1 / PH2 at the converter's
* f_sw (FSW, derived from ISRC by the spec's rule), CLK high = PH1 for 3/4 of the period, TB_TNO
* non-overlap before each phase's end, 1 ns edges as from the converter's drivers. D = 2^DIV_LOG2 (the
* short form runs the D = 8 derivation monitor_d8, the full form the real D = 256).
* Stimulus: reset for TB_NR cycles; SEL rises inside the first measurement (so the second integrates on
* C_INT2) and HOLD inside the second's half B (so the third holds): every output moves.
* The check is Python's (runner hook `*@ post: monitor_seq`, ceripple/seqref.py check_run): it rebuilds the
* reference sequence from the specification on this run's own input edges and compares every checked
* signal (qt qa qab qb qa2 ien sl slb_q w and the outputs rsti sa sb sp tr int1 int2 fb P), from the reset
* release on: a missing edge, an extra one, or a pulse >= 0.2 ns where the signal should hold is an error
* (METRIC monitor_seq_errors). An output edge later than TB_DMAX after its cause counts as missing.
* This deck prints the energy the sequencer draws: per measurement (from one qt edge of half A to the next),
* per idle converter cycle (cycle k+3 of each half, where only the divider moves), and from the PH1 / PH2
* sources per cycle (the load the sequencer puts on the converter's phase drivers).
.param TB_T = {1/FSW}
.param TB_D = {pwr(2, DIV_LOG2)}
.param TB_NR = 2
.param TB_TNO = {min(5n, 0.01*TB_T)}
.param TB_TRST = {(TB_NR - 0.1)*TB_T}
* first qt edge: the (D/2)-th PH1 rise after the reset release
.param TB_K0 = {TB_NR + TB_D/2 - 1}
.param TB_TSEL = {(TB_K0 + 0.5*TB_D)*TB_T + 0.3*TB_T}
.param TB_THOLD = {(TB_K0 + 1.75*TB_D)*TB_T + 0.3*TB_T}
.param TB_NCYC = {TB_K0 + 2*TB_D + 4}
.param TB_TE = {TB_NCYC*TB_T}
.param TB_DMAX = 20n
.csparam TB_T = {TB_T}
.csparam TB_D = {TB_D}
.csparam TB_K0 = {TB_K0}
.csparam TB_TE = {TB_TE}
.csparam TB_TRST = {TB_TRST}
.csparam TB_DMAX = {TB_DMAX}
.csparam TB_NCYC = {TB_NCYC}

VDD vdd 0 1.2
VP1 ph1 0 PULSE(0 1.2 0 1n 1n {0.75*TB_T - TB_TNO - 1n} {TB_T})
VP2 ph2 0 PULSE(0 1.2 {0.75*TB_T} 1n 1n {0.25*TB_T - TB_TNO - 1n} {TB_T})
VRST rst 0 PULSE(1.2 0 {TB_TRST} 1n 1n 1 2)
VSEL sel 0 PULSE(0 1.2 {TB_TSEL} 1n 1n 1 2)
VHOLD hold 0 PULSE(0 1.2 {TB_THOLD} 1n 1n 1 2)
* breakpoint trains after every phase edge (benches/lib/edgesteps_sparse.spice) and gear: the static
* flops need short steps across their clock edges (docs/cells/monitor.md, "Divider and tolerances")
XBK1 edgesteps_sparse td=0 w={0.75*TB_T - TB_TNO} per={TB_T}
XBK2 edgesteps_sparse td={0.75*TB_T} w={0.25*TB_T - TB_TNO} per={TB_T}
Xs vdd 0 ph1 ph2 rst sel hold rsti sa sb sp tr int1 int2 fb p monitor_seq
* each output loaded as by the core's gates (a logic input, ~2-4 fF, plus wire)
CLrsti rsti 0 5f
CLsa sa 0 5f
CLsb sb 0 5f
CLsp sp 0 5f
CLtr tr 0 5f
CLi1 int1 0 5f
CLi2 int2 0 5f
CLfb fb 0 5f
CLp p 0 5f
.option method=gear

.control
echo "COND ISRC $&ISRC"
echo "COND FSW $&FSW"
* step budget: reference 284 accepted points per converter cycle (the most of the D = 8 runs: 7091 in 25
* cycles at ss/-20, 10 uA; 6888-7091 over tt/27, ss/-20, ff/85 and 1/10/40 uA; measured 2026-12-17), 1.5x.
* The run is TB_NCYC = D/2 + 2D + 5 cycles (25 at D = 8, 645 at D = 256).
let budget = ceil(1.5*284*TB_NCYC)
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
* data for the Python check: inputs and every checked signal on the accepted points
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata seq.txt v(ph1) v(ph2) v(rst) v(sel) v(hold) v(xs.qt) v(xs.qa) v(xs.qab) v(xs.qb) v(xs.qa2) v(xs.ien) v(xs.sl) v(xs.slb_q) v(xs.w) v(rsti) v(sa) v(sb) v(sp) v(tr) v(int1) v(int2) v(fb) v(p)
let tchk = TB_TRST + 0.02*TB_T
echo "t_check $&tchk dmax $&TB_DMAX" > seqcfg.txt
* energy: the second measurement (qt edges at cycles K0 + D and K0 + 2D), the idle cycles k+3 of its two
* halves, and the phase sources over the same measurement
let ta = (TB_K0 + TB_D)*TB_T
let tb = (TB_K0 + 2*TB_D)*TB_T
meas tran qmeas integ i(vdd) from=$&ta to=$&tb
let ti1 = ta + 3*TB_T
let ti2 = ti1 + TB_T
let ti3 = ta + (0.5*TB_D + 3)*TB_T
let ti4 = ti3 + TB_T
meas tran qi1 integ i(vdd) from=$&ti1 to=$&ti2
meas tran qi2 integ i(vdd) from=$&ti3 to=$&ti4
* a phase input is a gate load: its driver (on VSTORE) takes the charge that flows in on each rise from
* the store, and the charge flowing back on the fall is lost to VSS, so E = VSTORE x the inflowing charge
let ip1 = -i(vp1)*(-i(vp1) gt 0)
let ip2 = -i(vp2)*(-i(vp2) gt 0)
meas tran qp1 integ ip1 from=$&ta to=$&tb
meas tran qp2 integ ip2 from=$&ta to=$&tb
let emeas = -1.2*qmeas
let eidle = -1.2*(qi1 + qi2)/2
let ephase = 1.2*(qp1 + qp2)/TB_D
echo METRIC monitor_seq_e_meas $&emeas
echo METRIC monitor_seq_e_idle $&eidle
echo METRIC monitor_seq_e_phase $&ephase
.endc
.end
