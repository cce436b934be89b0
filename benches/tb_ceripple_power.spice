ceripple power: monitor + comparator average power at 1.2 V while tracking, on the real converter
*@ cpu: 3000 (the full form, D = 256, 280 cycles: extrapolated from the D = 8 runs, 9.2 CPU-s a cycle, 32 cycles in 254-295 CPU-s at tt/27, ss/-20 and ff/85, 1 and 40 uA; measured 2026-12-17)
*@ cells: scbc monitor comparator
*@ valid: ceripple_latch_split > 0.6
* conditions: ISRC (A), FSW (Hz), CODE (width code). The converter runs from the solar model into an
* ideal 1.2 V store (Vsto); the monitor and comparator are supplied by their own ideal 1.2 V source (Vmon)
* so that their current is measured alone; in the block both are the store. Their bias currents are
* drawn from Vmon too (in the block they come from the store).
* One measurement window = one full divider period (D converter cycles, the monitor's structural
* divider, netlist/monitor.spice) after a settling stretch; one comparator decision falls inside it
* (conservative: the block decides once per two windows), and one in the settling stretch (below).
.param ctot_est=129.5p ron_est={8e3/max(CODE,1)}
.param vc_est={min(0.7, (1.2 + ISRC/4*(9/(ctot_est*FSW) + 20*ron_est))/4)}
.param tper={1/FSW}
.param DCYC={2**DIV_LOG2}
.param NSET=24
.csparam DIV_LOG2={DIV_LOG2}
.param TFIRE={(NSET + 0.5*DCYC)*tper}

Xsol vsrc 0 solar iph={ISRC}
Vmeas vsrc VIN 0
Vsto VSTORE 0 1.2
Vmon VMON 0 1.2
* CLK 75 % high (PH1 = parallel phase), see docs/flow.md
Vclk CLK 0 PULSE(1.2 0 {0.75*tper} 1n 1n {0.25*tper-1n} {tper})
Ven EN 0 1.2
VS0 SW0 0 {1.2*(CODE - 2*floor(CODE/2))}
VS1 SW1 0 {1.2*(floor(CODE/2) - 2*floor(CODE/4))}
VS2 SW2 0 {1.2*(floor(CODE/4) - 2*floor(CODE/8))}
VS3 SW3 0 {1.2*(floor(CODE/8) - 2*floor(CODE/16))}
X1 VIN VSTORE 0 CLK EN SW0 SW1 SW2 SW3 PH1 PH2 FLY1T FLY1B scbc
* monitor controls: reset for the first two cycles, integrate on C_INT1, never hold
Vrst RST 0 PULSE(1.2 0 {2*tper} 1n 1n 1 2)
Vsel SEL 0 0
Vhold HOLD 0 0
IBM VMON IBIAS_MON 5n
* The monitor's phases are bench copies of the converter's (1 ns edges, TNO after each CLK edge,
* ending with it) plus breakpoint trains: on long steps across the converter's own gate-delayed edges
* ngspice 45 jumps the monitor's static flops (docs/cells/monitor.md, "Divider and tolerances"); the
* miscounting divider then toggles far more than once a cycle and its energy counts as monitor power
* (an earlier run read 114 nW with qt toggling every 4 cycles instead of every 128). The monitor
* still samples FLY1 of the real converter: ph1m ends at the CLK fall that ends the converter's PH1.
.param TNO={0.02*tper}
VPM1 ph1m 0 PULSE(0 1.2 {TNO} 1n 1n {0.75*tper - TNO - 1n} {tper})
VPM2 ph2m 0 PULSE(0 1.2 {0.75*tper + TNO} 1n 1n {0.25*tper - TNO - 1n} {tper})
XBK1 edgesteps_sparse td={TNO} w={0.75*tper - TNO} per={tper}
XBK2 edgesteps_sparse td={0.75*tper + TNO} w={0.25*tper - TNO} per={tper}
* A power bench, not a charge bench: ngspice's default tolerances, gear and the sparse train (as
* tb_monitor_seq; the sequence check below voids a miscounting run). Same deck at tt/27 40 uA on the
* monitor_d8 derivation, 6 settling cycles (measured 2026-12-17): chgtol 1e-18 / reltol 1e-4 / trap / the
* 20 x 100 ps train 230.5 nW (823 CPU-s); default / trap / that train 232.8 nW (326 CPU-s); default /
* gear / sparse 231.3 nW (219 CPU-s); chgtol 1e-16 / gear / sparse 229.4 nW; with the bench's 24 settling
* cycles, chgtol 1e-18 / reltol 1e-4 / trap / dense 239.1 nW (1892 CPU-s), default / trap / dense 240.5 nW,
* default / gear / sparse 237.1 nW (317 CPU-s): the tolerances move the figure by 1 %. abstol 1e-12, not
* 1e-15: the latter stopped runs with "timestep too small" (docs/cells/monitor.md, "abstol 1e-12")
.option abstol=1e-12 method=gear
X2 VMON 0 IBIAS_MON ph1m ph2m FLY1T FLY1B RST SEL HOLD VINT1 VINT2 monitor
* comparator bias as a mirror output (the cell ends the pin on a gate: an ideal source has no DC solution)
BIC VMON IBIAS_CMP I = 5n*(1 - exp(-(v(VMON) - v(IBIAS_CMP))/0.05))
* FIRE twice: once in the settling stretch, so that the comparator's output latch (Q/QB) holds a decision
* when the window opens, as in the block, which decides every other measurement; and once inside the
* window. The operating point leaves a bistable at its symmetric point, a state no real latch holds for
* more than nanoseconds after power-up: at ff 85, 1 uA, with the first FIRE inside the window, Q = QB =
* 0.50 V until it, the latch and its buffers conducting through (~1100 nW a cycle against 230-360 after
* it), and the window read 704 nW; the gate below refuses a window that opens on an undecided latch.
* The first FIRE has no breakpoint train: which way it decides does not matter, only that it does (the
* gate), and the train cost ~8000 accepted points a FIRE.
.param TFIRE0={4*tper}
Vfire FIRE 0 PWL(0 0 {TFIRE0} 0 {TFIRE0 + 10n} 1.2 {TFIRE0 + 10u} 1.2 {TFIRE0 + 10u + 10n} 0
+ {TFIRE} 0 {TFIRE + 10n} 1.2 {TFIRE + 10u} 1.2 {TFIRE + 10u + 10n} 0)
X3 VMON 0 IBIAS_CMP VINT1 VINT2 FIRE DOUT comparator
* 2 ns breakpoints for 2 us after FIRE: the latch must regenerate on small steps (docs/cells/comparator.md)
Vbk bk 0 PULSE(0 1 {TFIRE} 1n 1n 1n 4n 500)
Rbk bk 0 1meg
.ic v(VIN)={vc_est} v(FLY1T)={vc_est} v(FLY1B)=0 v(x1.t2)={vc_est} v(x1.b2)=0 v(x1.t3)={vc_est} v(x1.b3)=0 v(x1.h)={vc_est} v(x1.vhi)={vc_est+1.1}

.control
echo "COND ISRC $&ISRC"
echo "COND FSW $&FSW"
echo "COND CODE $&CODE"
* step budget: reference 662 accepted points per converter cycle, the FIRE train's included (ss/-20 40 uA
* on D = 8: 21183 in 32 cycles; tt/27 20684, ff/85 20943, and at 1 uA 20764-21044; measured 2026-12-17),
* 1.5x, over the run's nset + D cycles (280 at D = 256, extrapolated).
let per = 1/FSW
let dcyc = 2^DIV_LOG2
let nset = 24
let budget = ceil(1.5*662*(nset + dcyc))
* $& prints 6 significant digits (1.49145E+06 past 999999, which stop after cannot parse): the count is
* spelled as its thousands and its last three digits
let bud_k = floor(budget/1000)
let bud_r = budget - 1000*bud_k
let bud_1 = floor(bud_r/100)
let bud_2 = floor(bud_r/10) - 10*bud_1
let bud_3 = bud_r - 100*bud_1 - 10*bud_2
stop after $&bud_k$&bud_1$&bud_2$&bud_3
let tstart = nset*per
let tstop = (nset + dcyc)*per
let tmax = per/30
let tstep = per/50
tran $&tstep $&tstop 0 $&tmax
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
  quit
end
let per = 1/FSW
let dcyc = 2^DIV_LOG2
let tstart = 24*per
let tstop = (24 + dcyc)*per
let pmon_t = 1.2*i(vmon)*(-1)
let pst_t = 1.2*i(vsto)
meas tran pmon AVG pmon_t from=$&tstart to=$&tstop
meas tran pst AVG pst_t from=$&tstart to=$&tstop
let ovh = pmon/max(pst, 1e-15)
* the comparator's output latch when the window opens: decided (|Q - QB| near VSTORE) after the first FIRE
meas tran qo find v(x3.q) at=$&tstart
meas tran qbo find v(x3.qb) at=$&tstart
let split = abs(qo - qbo)
* Sequencing check over the window (as in tb_monitor_seq): divider stage 0 toggles every cycle and
* qt twice per D cycles; power measured on a miscounting divider is not the monitor's power.
let nerr = 0
let nq = 0
let j = 0
let ts = tstart + 0.5*per
meas tran c0p find v(x2.xseq.c0) at=$&ts
meas tran qtp find v(x2.xseq.qt) at=$&ts
while j lt dcyc - 1
  let j = j + 1
  let ts = tstart + (j + 0.5)*per
  meas tran c0c find v(x2.xseq.c0) at=$&ts
  meas tran qtc find v(x2.xseq.qt) at=$&ts
  if abs(c0c - c0p) lt 0.6
    let nerr = nerr + 1
  end
  if abs(qtc - qtp) gt 0.6
    let nq = nq + 1
  end
  let c0p = c0c
  let qtp = qtc
end
let nerr = nerr + abs(nq - 2)
if nerr gt 0
  echo INVALID ceripple_power sequence errors $&nerr (divider miscounted; figures not a measurement)
end
echo METRIC ceripple_monitor_power $&pmon
echo METRIC ceripple_pstore $&pst
echo METRIC ceripple_mppt_overhead $&ovh
echo METRIC ceripple_latch_split $&split
.endc
.end
