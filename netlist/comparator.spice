* comparator -- PMOS-input dynamic preamp + latch (mirrored double-tail), SR-latched output.
* No bias current: the preamp integrates on its own drain nodes while FIRE is high and stops by
* itself (drains pulled to VSTORE), so between decisions only leakage flows.
* Leakage: every device that is OFF between decisions and sits across VSTORE-VSS is regular-Vt
* (pfet_01v8/nfet_01v8); lvt is kept only where the signal needs it (input pair, latch core behind
* a regular-Vt tail). lvt off-current at ff 85 C is ~100x the regular device's.
* Why PMOS lvt input: inputs reach 0.9 V in a 1.2 V domain; regular pfet_01v8 would be cut off there.
.subckt comparator VSTORE VSS IBIAS_CMP INP INN FIRE DOUT

* the cell needs no bias: the pin ends on a gate only, so a (saturating) bias source draws nothing
XMB VSTORE IBIAS_CMP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.5

* FIRE inverter: FIREB drives the preamp tail and the preamp reset
XIFP FIREB FIRE VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.35
XIFN FIREB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35

* ---- stage 1: dynamic PMOS preamp ----
* weak long tail: the gain is V_DI,trip*gm/I, so the pair must integrate slowly in weak inversion
XMT TAIL FIREB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=4
* 160x2 um: sigma(dVgs) ~0.85 mV from the kit MC of 20/2 (2.4 mV) scaled by area; one wide device
* because m= does not average mismatch in the kit MC
XM1 DIP INP TAIL VSTORE sky130_fd_pr__pfet_01v8_lvt w=160 l=2
XM2 DIN INN TAIL VSTORE sky130_fd_pr__pfet_01v8_lvt w=160 l=2
* hold the integrating nodes at 0 between decisions
XR1 DIP FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XR2 DIN FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5

* ---- stage 2: latch; pfets gated by DI are both its reset and its input ----
* the faster-rising DI (smaller input, INN < INP -> DIN) releases its output first
XP3 OUTP DIP VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XP4 OUTN DIN VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=8 l=1
* the latch nfets run in weak inversion when it trips, so their dVth maps ~1:1 onto DI; large
* area keeps that term well below the preamp's (it is divided by the preamp gain only)
XL1 OUTP OUTN VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XL2 OUTN OUTP VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XL3 OUTP OUTN LT VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1
XL4 OUTN OUTP LT VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1
* latch tail gated by DIP and DIN (in parallel, so their mismatch is common-mode): it starts to
* conduct only as DI passes Vtn, so P3/P4 and the latch do not fight (no crowbar current) during
* the slow integration, which at ss -20 C / VCM 0.9 V lasts tens of us. Regular Vt: DI = 0 between
* decisions, and these are the off devices of the lvt latch's leakage path.
XLT1 LT DIP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XLT2 LT DIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1

* once one output has fallen, pull both DI fully to VSTORE: otherwise DI creeps up on the dying
* pair current and P3/P4 leak uA into the low output for the rest of the FIRE pulse
XC1 DONE OUTP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XC2 DONE OUTN VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XC3 DONE OUTP NC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
XC4 NC OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
XC5 DONEB DONE VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XC6 DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
* FIREB in series: when FIRE falls the pull-ups must let go at once, or they fight the DI reset
XU0 PU FIREB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XU1 DIP DONEB PU VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XU2 DIN DONEB PU VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.35

* ---- NAND SR latch: both OUT high (reset) holds; OUTN low sets Q ----
XA1 Q OUTN VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.5 l=0.35
XA2 Q QB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.5 l=0.35
XA3 Q OUTN NA VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35
XA4 NA QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35
XB1 QB OUTP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.5 l=0.35
XB2 QB Q VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.5 l=0.35
XB3 QB OUTP NB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35
XB4 NB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35

* output buffer from QB keeps the latch's two sides equally loaded (dummy on Q)
XO1 DOUT QB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.35
XO2 DOUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35
XD1 QD Q VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.35
XD2 QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35
.ends comparator
