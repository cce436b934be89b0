coldstart start-up: a source held at 0.30 V into an empty store
*@ cpu: 1590 (ff/85, TRAMP 10 us: the whole 20 ms window, 1586 CPU-s; measured 2026-12-17, 8-11 runs sharing 8 cores)
*@ cells: coldstart
* Conditions (all from the runner): VIN the source voltage (V; the specification's "from 0.3 V"), TRAMP
* the source's ramp 0 -> VIN (s; the fast and slow light ramps), CSTORE store capacitance (F), TWIN
* simulated-time window (s; the row's limit, 20e-3 for the spec row, shorter for the CI form and a
* planted-fault check: a shorter window can only read "not reached", never pass sooner):
* coldstart_time = 1 when 1.0 V is not reached within TWIN. TWIN is a run condition only: this bench
* defines no .param/.csparam TWIN. It bounds simulated time, never wall time.
* The source is held at VIN by an ideal bench source: a solar cell at a light where it sits near 0.40 V
* would start the cell from an easier input than the specification's.
VSRC vin 0 PWL(0 0 {TRAMP} {VIN})
VIS vin vin_c 0
XCS vin_c vstore 0 csdone coldstart
CST vstore 0 {CSTORE}
.ic v(vstore)=0
* method=trap: with Gear and long steps the ring's unstable start-up equilibrium is integrated as
* stable (BDF damps growing modes when h*lambda is large), so a ring that starts in trap and in
* reality (noise) sat still at ff 85 in Gear with a 100-200 ns step.
.option method=trap reltol=3e-3 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
echo "COND TRAMP $&TRAMP"
echo "COND VIN $&VIN"
echo "COND CSTORE $&CSTORE"
echo "COND TWIN $&TWIN"
* max step 200 ns: about 1/20 of the clock period expected at tt with 0.8 pF ring nodes; a 20 ms run
* then takes ~95 s at tt. ff clocks faster and would need a finer step. Window: TWIN from the runner.
* The run simulates at most TWIN: the budget is counted per simulated ms, the most any run took (the
* planted fault's ring starts at once and runs fast; healthy runs: tt/27 21340 per ms to 1.02 V at 3.0 ms,
* ff/85 21028 per ms over the whole 20 ms (420552 points), ss/-20 5317; TRAMP 10 ms: ff/85 15785, tt/27
* 10345, ss/-20 5207, the fault 8010)
* step budget: reference 32167 accepted points per simulated ms (128665 in 4 ms: tt/27, TRAMP 10 us, planted fault coldstart_no_native, TWIN 4 ms; measured 2026-12-17), 1.5x
let budget = ceil(1.5 * 32167 * TWIN/1e-3)
* $& prints 6 significant digits (1.2E+06 past 999999) and stop after takes digits only: the count is
* spelled as its thousands and three digits
let bk = floor(budget/1000)
let br = budget - 1000*bk
let b1 = floor(br/100)
let b2 = floor(br/10) - 10*b1
let b3 = br - 100*b1 - 10*b2
stop after $&bk$&b1$&b2$&b3
stop when v(vstore) > 1.02
tran 200n $&TWIN 0 200n uic
* the stop at v(vstore) > 1.02 is intended and ends the run short of the budget; the budget's end is not
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
end
* not reached within TWIN reads 1 s (past any limit). Whether 1.0 V was reached is read from the waveform
* first: a failed meas leaves its vector undefined, and reading one is an error of the run
let vsmax = vecmax(v(vstore))
let tcsv = 1
if vsmax > 1.0
  meas tran tcs when v(vstore)=1.0 cross=1
  let tcsv = tcs
end
let tend = tcsv
if tend > TWIN
  let tend = TWIN
end
meas tran vinavg avg v(vin) from=0 to=$&tend
meas tran iinavg avg i(VIS) from=0 to=$&tend
meas tran vsend find v(vstore) at=$&tend
echo "METRIC coldstart_time $&tcsv"
echo "METRIC coldstart_vin $&vinavg"
echo "METRIC coldstart_iin $&iinavg"
echo "METRIC coldstart_vstore_end $&vsend"
.endc
