* coldstart: 0.3 V solar -> empty store cold start, built on native NMOS (sky130_fd_pr__nfet_03v3_nvt).
* Ring oscillator of native-pull-down / lvt-PMOS inverters on the solar input, buffered into two
* clock phases, a 4-stage cross-coupled (native NMOS + lvt PMOS) charge pump into the store, and a
* store-powered level detector that raises CSDONE, opens the pump output and starves the oscillator.
* Only the natives can pull down at 0.3 V: an ordinary NMOS (nfet_01v8_lvt, Vth ~0.5 V) is deep in
* subthreshold there, so without them the ring never swings.

* Inverter for the solar domain. Native L = 0.8 um (Vth ~ +0.1 V tt, the bin with the best on/off
* ratio at 0.3 V); the PMOS is ~20x wider so that at ss -20 C its 5 nA/um still beats the native's
* zero-Vgs leakage and the output can go high.
.subckt cs_inv in out vdd vss nw=0.42 pw=8
XMN out in vss vss sky130_fd_pr__nfet_03v3_nvt w={nw} l=0.8
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pw} l=0.35
.ends cs_inv

* One cross-coupled pump stage. The clocks swing 0..VIN, so each gate sees +-VIN relative to its
* channel; the native NMOS is what refills the low node with only VIN of gate drive.
.subckt cs_stage in out ck ckb vss cu=2
XNA in b a vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.8
XNB in a b vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.8
XPA out b a out sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
XPB out a b out sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
XCA a ck sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCB b ckb sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends cs_stage

.subckt coldstart VIN VSTORE VSS CSDONE
* -- oscillator supply: native header, gate pulled to VIN until CSDONE, then to VSS; at zero gate
* drive the rail collapses to where header leakage equals the stalled ring's draw
XHDR VIN gen vdo VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
XGP gen CSDONE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XGN gen CSDONE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
* -- 5-stage ring
XR1 r5 r1 vdo VSS cs_inv
XR2 r1 r2 vdo VSS cs_inv
XR3 r2 r3 vdo VSS cs_inv
XR4 r3 r4 vdo VSS cs_inv
XR5 r4 r5 vdo VSS cs_inv
* ring node load: slows the ring so the buffers can swing the pump caps fully each half period
XCR1 r1 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCR2 r2 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCR3 r3 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCR4 r4 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCR5 r5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* -- clock buffers (x4 taper) and the complementary phase
XB1 r5 b1 vdo VSS cs_inv nw=1.7 pw=32
XB2 b1 ck vdo VSS cs_inv nw=6.8 pw=256
XB3 ck b3 vdo VSS cs_inv nw=1.7 pw=32
XB4 b3 b4 vdo VSS cs_inv nw=1.7 pw=64
XB5 b4 ckb vdo VSS cs_inv nw=6.8 pw=256
* -- 4-stage pump
XP1 VIN p1 ck ckb VSS cs_stage
XP2 p1 p2 ck ckb VSS cs_stage
XP3 p2 p3 ck ckb VSS cs_stage
XP4 p3 p4 ck ckb VSS cs_stage
* -- output switch: on while CSDONE is low, off (Vgs = 0, well at the store) once done so the
*    store cannot drain back through the pump
XOUT VSTORE CSDONE p4 VSTORE sky130_fd_pr__pfet_01v8_lvt w=40 l=1
* -- level detector on the store: four lvt PMOS diodes (~0.25 V each at pA) against a long lvt NMOS
*    leaking pA, so the detector draws only leakage; positive feedback (XHY) latches the decision
XD1 VSTORE d1 d1 VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XD2 d1 d2 d2 VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XD3 d2 d3 d3 VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XD4 d3 x x VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XDL x VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XHY x xb VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XI1P xb x VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XI1N xb x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XI2P CSDONE xb VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XI2N CSDONE xb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
.ends coldstart
