unit-test bench: IBIAS_MON takes the bias current the pin table gives it, at a pin voltage inside VSTORE
*@ cells: monitor
*@ cpu: 20 (an op of two copies of the monitor's bias cell: ~9 CPU-s, mostly the kit's model loading)
* The pin reaches only the monitor's bias cell (monitor_core: XBIAS IBIAS_MON ... monitor_bias), a diode-
* connected nfet to VSS: an ideal source into it must find an operating point with the pin between VSS
* and VSTORE (the compliance a source from VSTORE needs is VSTORE - V(pin)). One copy at each end of the
* pin table's range, 2 and 10 nA.
VDD VSTORE 0 1.2
ILO VSTORE blo 2n
IHI VSTORE bhi 10n
X1 blo vbp1 vr1 VSTORE 0 monitor_bias
X2 bhi vbp2 vr2 VSTORE 0 monitor_bias
.control
op
let vlo = v(blo)
let vhi = v(bhi)
echo METRIC ibias_mon_pin_voltage_2n $&vlo
echo METRIC ibias_mon_pin_voltage_10n $&vhi
.endc
.end
