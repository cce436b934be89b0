coldstart start-up: solar at ~0.3 V into an empty store
*@ cells: coldstart
* Conditions (all from the runner): ISRC photocurrent (A), TRAMP photocurrent ramp 0->ISRC (s),
* CSTORE store capacitance (F), TSIM simulated window (s).
* Shared solar model (tests/cases/solar.spice) with its built-in linear photocurrent ramp.
XSOL vin 0 solar iph={ISRC} tramp={TRAMP}
* zero-volt sense so the average input can be read per run
VIS vin vin_c 0
XCS vin_c vstore 0 csdone coldstart
CST vstore 0 {CSTORE}
* every node starts at 0 V: the empty-store condition
.ic v(vstore)=0 v(vin)=0
.option method=gear reltol=3e-3 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
let tmax = TSIM
* the step must resolve the MHz clock or the ring is stepped over
let dtmax = 40n
* stop as soon as the store is past 1.0 V and CSDONE has had time to answer
stop when v(vstore) > 1.05
tran $&dtmax $&tmax uic
meas tran tcs when v(vstore)=1.0 cross=1
if tcs > 0
  let tcsv = tcs
else
  let tcsv = 1
end
let tend = tcsv
if tend > tmax
  let tend = tmax
end
meas tran vinavg avg v(vin) from=0 to=$&tend
meas tran iinavg avg i(VIS) from=0 to=$&tend
echo "METRIC coldstart_time $&tcsv"
echo "METRIC coldstart_vin $&vinavg"
echo "METRIC coldstart_iin $&iinavg"
.endc
