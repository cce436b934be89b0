unit-test bench: the monitor's first three divider stages (monitor_dffr toggles) under the benches' time step
*@ cpu: 40 (ss/-20 dense train: 39.5 CPU-s; tt/27 37.0, ff/85 36.5, sf/27 34.0, fs/27 38.3, sparse 19-25; measured 2026-12-17 on a loaded 8-core machine)
*@ cells: monitor
* A ripple counter clocked at the benches' 10 kHz, run at their 5 us maximum step and reltol = 1e-4.
* METRIC div_errors counts mid-cycle samples where stage 0 did not toggle (0 for a working counter).
* EDGE is the clock's rise/fall time, STEPS = 1 adds the dense breakpoint train (benches/lib/
* edgesteps.spice), STEPS = 2 the sparse one (edgesteps_sparse.spice); GEAR = 1 integrates with gear, as
* tb_monitor_cds does with the sparse train. 1 ns edges with the train (what the monitor benches use) count cleanly at every
* corner; 100 ns edges without it made ngspice 45 step 8-14 ns through the edge and jump the flops'
* latches (docs/cells/monitor.md, "Divider and tolerances"): the check can fail.
VDD vdd 0 1.2
VP1 ph1 0 PULSE(0 1.2 0 {EDGE} {EDGE} {73u - EDGE} 100u)
VRST rst 0 PULSE(1.2 0 50u 1n 1n 1 2)
XBK edgesteps td={STEPS > 0.5 ? (STEPS < 1.5 ? 0 : 1) : 1} w=73u per=100u
XBKS edgesteps_sparse td={STEPS > 1.5 ? 0 : 1} w=73u per=100u
XRB rst rstb vdd 0 monitor_inv
XRI rstb rsti vdd 0 monitor_inv
XC0 c0b ph1 rsti c0 c0b vdd 0 monitor_dffr
XC1 c1b c0b rsti c1 c1b vdd 0 monitor_dffr
XC2 c2b c1b rsti c2 c2b vdd 0 monitor_dffr
.control
* step budget: reference accepted points of the 3 ms transient, by breakpoint train (1 ns edges; measured
* 2026-12-17), 1.5x: dense train (STEPS = 1) 18646 (ss/-20; tt/27 18435, ff/85 18317, sf/27 18456, fs/27
* 18505), sparse train with gear (STEPS = 2) 5265 (ss/-20; tt/27 5210, ff/85 5165, sf/27 5241, fs/27 5258),
* no train with 100 ns edges (STEPS = 0, the test's miscounting run) 2047 (tt/27)
let budget = 3071
if STEPS > 0.5
  let budget = 27969
end
if STEPS > 1.5
  let budget = 7898
end
stop after $&budget
option reltol=1e-4
if GEAR > 0.5
  option method=gear
end
tran 5u 3m
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
  quit
end
let k = 1
let err = 0
meas tran prev find v(c0) at=150u
while k lt 28
  let tk = (k + 1)*100u + 50u
  meas tran cur find v(c0) at=$&tk
  if abs(cur - prev) lt 0.6
    let err = err + 1
  end
  let prev = cur
  let k = k + 1
end
echo METRIC div_errors $&err
.endc
.end
