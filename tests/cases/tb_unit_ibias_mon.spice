unit-test bench: IBIAS_MON takes the bias current the pin table gives it, at a pin voltage inside VSTORE
*@ cells: monitor
*@ cpu: 20 (an op of the monitor's bias cell: ~8 CPU-s, mostly the kit's model loading)
* The pin reaches only the monitor's bias cell (monitor_core: XBIAS IBIAS_MON ... monitor_bias), a diode-
* connected nfet to VSS: an ideal source of IB into it must find an operating point, the pin between VSS
* and VSTORE (the compliance a source from VSTORE needs is VSTORE - V(pin)).
VDD VSTORE 0 1.2
IB VSTORE IBIAS {IB}
X1 IBIAS vbp vr VSTORE 0 monitor_bias
.control
op
let v = v(IBIAS)
echo METRIC ibias_mon_pin_voltage $&v
.endc
.end
