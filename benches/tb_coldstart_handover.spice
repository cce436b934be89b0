coldstart handover: store driven up to 1.2 V, CSDONE threshold and idle currents
*@ cells: coldstart
* Conditions (from the runner): ISRC photocurrent (A), TRAMP photocurrent ramp (s).
* The store is an ideal source here so that its current is the cell's draw from the store: it ramps
* 0 -> 1.3 V over 1 ms (gives the CSDONE trip level), comes back to 1.2 V and is held there.
XSOL vin 0 solar iph={ISRC} tramp={TRAMP}
VIS vin vin_c 0
XCS vin_c vst_c 0 csdone coldstart
VST vstore 0 pwl(0 0 1m 1.3 1.2m 1.2)
VSS vstore vst_c 0
.option method=gear reltol=1e-3 abstol=1e-13 vntol=1e-6
.control
tran 200n 4m uic
let vhalf = v(vstore)/2
let dv = v(csdone) - vhalf
meas tran tdone when dv=0 rise=1
if tdone > 0
  meas tran vdone find v(vstore) at=$&tdone
else
  let vdone = 99
end
* idle window: after the store has been back at 1.2 V for 2 ms
meas tran iqst avg i(VSS) from=3.5m to=4m
meas tran iqin avg i(VIS) from=3.5m to=4m
meas tran vcs avg v(csdone) from=3.5m to=4m
meas tran vinv avg v(vin) from=3.5m to=4m
echo "METRIC coldstart_vdone $&vdone"
echo "METRIC coldstart_csdone $&vcs"
echo "METRIC coldstart_iq_store $&iqst"
echo "METRIC coldstart_iq_vin $&iqin"
echo "METRIC coldstart_vin_idle $&vinv"
.endc
