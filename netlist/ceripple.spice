* ceripple -- top level: converter, ripple monitor, comparator, cold start on one store.
* The cells are included beside this file by the runner (bench line `*@ cells: scbc monitor comparator
* coldstart ceripple`); pins as in spec/ceripple.yaml.
.subckt ceripple VIN VSTORE VSS CLK EN SW0 SW1 SW2 SW3 IBIAS_MON IBIAS_CMP RST SEL HOLD FIRE DOUT CSDONE
Xscbc VIN VSTORE VSS CLK EN SW0 SW1 SW2 SW3 PH1 PH2 FLY1T FLY1B scbc
Xmon VSTORE VSS IBIAS_MON PH1 PH2 FLY1T FLY1B RST SEL HOLD VINT1 VINT2 monitor
Xcmp VSTORE VSS IBIAS_CMP VINT1 VINT2 FIRE DOUT comparator
Xcold VIN VSTORE VSS CSDONE coldstart
.ends ceripple
