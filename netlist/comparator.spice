* comparator -- PMOS-input dynamic preamp + latch (mirrored double-tail), SR-latched output.
* No bias current is needed: the preamp integrates on its own drain nodes while FIRE is high,
* then stops by itself (drains reach VSTORE), so between decisions nothing conducts.
* IBIAS_CMP only terminates the 5 nA pin current in a diode (its source must land somewhere).
* Why PMOS lvt input: inputs reach 0.9 V in a 1.2 V domain; regular pfet_01v8 would be cut off there.
.subckt comparator VSTORE VSS IBIAS_CMP INP INN FIRE DOUT

* pin termination; 5 nA flows regardless of what the cell does with it
XMB IBIAS_CMP IBIAS_CMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2

* FIRE inverter: FIREB drives the preamp tail and the preamp reset
XIFP FIREB FIRE VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XIFN FIREB FIRE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35

* ---- stage 1: dynamic PMOS preamp ----
* weak long tail: the pair must integrate for ~0.1-1 us (gain = V_trip*gm/I needs a slow ramp)
XMT TAIL FIREB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
* 120x2 um (240 um2): pair sigma(dVth) ~1 mV by the kit MC of smaller pairs; wide W/L keeps some
* current at INP/INN = 0.9 V where |Vgs| <= 0.3 V (one wide device: m= does not average mismatch in MC)
XM1 DIP INP TAIL VSTORE sky130_fd_pr__pfet_01v8_lvt w=120 l=2
XM2 DIN INN TAIL VSTORE sky130_fd_pr__pfet_01v8_lvt w=120 l=2
* hold the integrating nodes at 0 between decisions
XR1 DIP FIREB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XR2 DIN FIREB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35

* ---- stage 2: latch; pfets gated by DI are both its reset and its input ----
* the faster-rising DI (smaller input, INN < INP -> DIN) releases its output first
* strong enough to hold OUTP/OUTN high against the latch tail while DI is low
XP3 OUTP DIP VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XP4 OUTN DIN VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XL1 OUTP OUTN VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XL2 OUTN OUTP VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XL3 OUTP OUTN LT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XL4 OUTN OUTP LT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XLT LT FIRE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4

* once one output has fallen, pull both DI fully to VSTORE: otherwise DI creeps up on the dying
* pair current and P3/P4 leak uA into the low output for the rest of the FIRE pulse
XC1 DONE OUTP VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XC2 DONE OUTN VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XC3 DONE OUTP NC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XC4 NC OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XC5 DONEB DONE VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XC6 DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* FIREB in series: when FIRE falls the pull-ups must let go at once, or they fight the DI reset
XU0 PU FIREB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XU1 DIP DONEB PU VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XU2 DIN DONEB PU VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35

* ---- NAND SR latch: both OUT high (reset) holds; OUTN low sets Q ----
XA1 Q OUTN VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XA2 Q QB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XA3 Q OUTN NA VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XA4 NA QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XB1 QB OUTP VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XB2 QB Q VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XB3 QB OUTP NB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XB4 NB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35

* output buffer from QB keeps the latch's two sides equally loaded (dummy on Q)
XO1 DOUT QB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XO2 DOUT QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XD1 QD Q VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XD2 QD Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
.ends comparator
