coldstart start-up: solar source into an empty store
*@ cells: coldstart
* Conditions (all from the runner): ISRC photocurrent (A), TRAMP photocurrent ramp 0->ISRC (s),
* CSTORE store capacitance (F), TWIN simulated-time window (s; the row's limit, 20e-3 for the spec row,
* shorter for a planted-fault check): coldstart_time = 1 when 1.0 V is not reached within TWIN.
* TWIN is a run condition only: this bench defines no .param/.csparam TWIN. It bounds simulated time,
* never wall time.
XSOL vin 0 solar iph={ISRC} tramp={TRAMP}
VIS vin vin_c 0
XCS vin_c vstore 0 csdone coldstart
CST vstore 0 {CSTORE}
.ic v(vstore)=0 v(vin)=0
* method=trap: with Gear and long steps the ring's unstable start-up equilibrium is integrated as
* stable (BDF damps growing modes when h*lambda is large), so a ring that starts in trap and in
* reality (noise) sat still at ff 85 in Gear with a 100-200 ns step.
.option method=trap reltol=3e-3 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
* max step 200 ns: about 1/20 of the clock period expected at tt with 0.8 pF ring nodes; a 20 ms run
* then takes ~95 s at tt. ff clocks faster and would need a finer step. Window: TWIN from the runner.
stop when v(vstore) > 1.02
tran 200n $&TWIN 0 200n uic
meas tran tcs when v(vstore)=1.0 cross=1
if tcs > 0
  let tcsv = tcs
else
  let tcsv = 1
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
