unit-test bench: the comparator's IBIAS_CMP pin tied to VSTORE (what the pin table says to do without a bias source)
*@ cells: comparator
*@ cpu: 20 (tt/27: ~10 CPU-s, an op and a 24 us transient)
* The pin ends on a gate: tied to VSTORE through an ammeter (VPIN) it takes only that gate's leakage,
* and the cell still decides both ways (+5 mV then -5 mV at 0.6 V common mode, one 3 us FIRE pulse each).
VDD VSTORE 0 1.2
VPIN VSTORE IBIAS 0
VF FIRE 0 PULSE(0 1.2 2u 10n 10n 3u 12u)
VSG sg 0 PWL(0 1 10u 1 10.1u -1 24u -1)
BP inp 0 V = 0.6 + 0.0025*v(sg)
BN inn 0 V = 0.6 - 0.0025*v(sg)
X1 VSTORE 0 IBIAS inp inn FIRE dout comparator
.option gmin=1e-16
.control
op
let ipin = i(VPIN)
echo METRIC ibias_cmp_pin_current $&ipin
* step budget: reference 12045 accepted points (tt/27, measured 2026-12-18; a 2 ns max step over 24 us), 2x
stop after 24000
tran 1n 24u 0 2n
let npts = length(time)
if npts >= 24000
  echo "INVALID step budget exhausted ($&npts accepted points)"
end
meas tran d0 find v(dout) at=8u
meas tran d1 find v(dout) at=20u
echo METRIC dout_plus $&d0
echo METRIC dout_minus $&d1
.endc
.end
