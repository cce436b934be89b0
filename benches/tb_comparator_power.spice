tb_comparator_power -- average VSTORE power at one decision per ms, and the current between decisions
*@ cells: comparator
* Conditions: VCM (input common mode, V; 0.6 if not given).
* The 5 nA IBIAS_CMP source hangs on VSTORE, so i(VDD) includes it.
* The 5 mV input flips sign 50 us before every decision (outside the static window) so DOUT toggles each time.
VDD VSTORE 0 1.2
IB VSTORE IBIAS 5n
VF FIRE 0 PULSE(0 1.2 100u 10n 10n 10u 1m)
VCMS cm 0 DC 0.6
VSG sg 0 PULSE(-1 1 1.05m 1u 1u 998u 2m)
BP inp 0 V = v(cm) + 0.0025*v(sg)
BN inn 0 V = v(cm) - 0.0025*v(sg)
X1 VSTORE 0 IBIAS inp inn FIRE dout comparator
.control
let vc = 0.6
let vc = vcm
alter vcms dc = vc
tran 1n 5.05m 0 50n
* five whole periods, each with one decision at its start + 0.05 ms
meas tran iavg avg i(vdd) from=50u to=5.05m
meas tran ist avg i(vdd) from=0.3m to=0.95m
meas tran ist2 avg i(vdd) from=4.3m to=4.95m
let p = -1.2*iavg
let st = max(-ist, -ist2)
let e = p*1e-3
let pcell = p - 1.2*5n
echo "METRIC comparator_power $&p"
echo "METRIC comparator_static $&st"
echo "METRIC comparator_energy_per_decision $&e"
echo "METRIC comparator_power_cell_only $&pcell"
meas tran d1 find v(dout) at=0.5m
meas tran d2 find v(dout) at=1.5m
echo "METRIC comparator_power_dout1 $&d1"
echo "METRIC comparator_power_dout2 $&d2"
.endc
.end
