* coldstart: 0.3 V solar -> empty store cold start, built on native NMOS (sky130_fd_pr__nfet_03v3_nvt).
* A slow native/lvt-PMOS ring on the solar input clocks a 6-stage cross-coupled pump into the store;
* an lvt PMOS header gated by CSDONE starves the ring once the store-powered detector says done.
* Only the natives pull down at 0.3 V: nfet_01v8_lvt (Vth ~0.5 V) is deep in subthreshold there, so with
* them replaced the ring's low level and the pump's input switches both fail.

* Native L = 0.8 (best on/off at 0.3 V of the three bins; also legal for nfet_01v8_lvt, so the
* native-replaced netlist still simulates). PMOS ~50x wider: at ss -20 C the lvt PMOS gives ~5 nA/um at
* 0.3 V against the native's ~43 nA/um zero-Vgs leak; measured VTC at k = 40: high 0.22 V (ss),
* low 0.02 V (ff 85), gain 8 / 5.6 / 2.6 (ss / tt / ff).
.subckt cs_inv in out vdd vss nw=0.42 pw=20
XMN out in vss vss sky130_fd_pr__nfet_03v3_nvt w={nw} l=0.8
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pw} l=0.35
.ends cs_inv

* Cross-coupled doubler stage: each gate sees +-VCLK about its channel, so the native refills the
* low node with only 0.3 V of drive; the PMOS pair hands charge up with no diode drop.
.subckt cs_stage in out ck ckb vss
XNA in b a vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.8
XNB in a b vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.8
XPA out b a out sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
XPB out a b out sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
XCA a ck sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCB b ckb sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends cs_stage

.subckt coldstart VIN VSTORE VSS CSDONE
* -- oscillator supply header: Vsg = VIN while CSDONE is low (store-side logic cannot output more
*    than the empty store), reverse-biased by ~0.9 V once CSDONE follows the 1.2 V store.
*    Wide because at ss -20 C the lvt PMOS passes only ~5 nA/um at 0.3 V.
XHDR vdo CSDONE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 m=4
* -- 5-stage ring; 0.2 pF per node puts ss -20 C near 190 kHz (tt ~5 MHz, limited by the source)
XR1 r5 r1 vdo VSS cs_inv
XR2 r1 r2 vdo VSS cs_inv
XR3 r2 r3 vdo VSS cs_inv
XR4 r3 r4 vdo VSS cs_inv
XR5 r4 r5 vdo VSS cs_inv
XCR1 r1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCR2 r2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCR3 r3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCR4 r4 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCR5 r5 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* -- two-phase buffers for the 6 x 2 pF per phase
XB1 r5 b1 vdo VSS cs_inv nw=0.42 pw=20
XB2 b1 ck vdo VSS cs_inv nw=3 pw=150
XB3 ck b3 vdo VSS cs_inv nw=0.42 pw=20
XB4 b3 ckb vdo VSS cs_inv nw=3 pw=150
* -- 6 stages: 0.3 V + 6 x ~0.25 V leaves margin above 1.0 V at ss
XP1 VIN p1 ck ckb VSS cs_stage
XP2 p1 p2 ck ckb VSS cs_stage
XP3 p2 p3 ck ckb VSS cs_stage
XP4 p3 p4 ck ckb VSS cs_stage
XP5 p4 p5 ck ckb VSS cs_stage
XP6 p5 p6 ck ckb VSS cs_stage
* -- output switch: regular (not lvt) PMOS so that at Vgs = 0 after handover its ff 85 C leak stays
*    small; during start-up its Vsg is the pump output (> 1 V), and its well diode helps at first
XOUT VSTORE CSDONE p6 VSTORE sky130_fd_pr__pfet_01v8 w=10 l=0.5
* -- store-level detector: a diode stack against a gate-grounded leaker, so it draws leakage only.
*    At low store voltage the stack is off and x sits low, so CSDONE starts low (pump on).
XD1 VSTORE VSTORE d1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
XD2 d1 d1 d2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
XD3 d2 d2 x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
XLK x VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
* hysteresis: while not done, an extra leaker holds x down; it lets go once done
XHY x xb y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XLK2 y VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2
XI1P xb x VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1
XI1N xb x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XI2P CSDONE xb VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1
XI2N CSDONE xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends coldstart
