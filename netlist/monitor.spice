* monitor -- ripple-sensing harvested-energy monitor: C_SAMPLE across flying cap 1, CDS SC integrator.
* Design notes, timing and the offset/fault substitution lines: docs/cells/monitor.md.
*
* One measurement = D = 2^DIV_LOG2 converter cycles, in two halves:
*   half A: C_S takes V_high (across FLY1 during PH1), then dumps it into the integrator
*   half B: C_S takes V_low  (across FLY1 during PH2), then dumps it with C_INT flipped (P)
* Flipping C_INT between the halves subtracts the two samples (Q += C_S*(V_high - V_low)) while the
* amplifier offset enters both halves with the same sign at the OTA but opposite sign on C_INT, so it
* cancels inside every measurement instead of accumulating (the CDS of the reference design).
* HOLD/SEL are latched only at a measurement boundary, so a measurement is never cut in half.

* ---------------------------------------------------------------- logic cells (1.2 V, regular Vt
* devices: the divider runs for ever, regular Vt keeps its leakage at the pA level)
.subckt monitor_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends monitor_inv

.subckt monitor_invs A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends monitor_invs

.subckt monitor_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 Y A m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends monitor_nand2

.subckt monitor_nand3 A B C Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 Y A m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 m2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends monitor_nand3

.subckt monitor_nor2 A B Y VDD VSS
XP1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y B m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends monitor_nor2

.subckt monitor_xor2 A B Y VDD VSS
X1 A B n1 VDD VSS monitor_nand2
X2 A n1 n2 VDD VSS monitor_nand2
X3 B n1 n3 VDD VSS monitor_nand2
X4 n2 n3 Y VDD VSS monitor_nand2
.ends monitor_xor2

* logic transmission gate (inside the flip-flop)
.subckt monitor_tgl A B EN ENB VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends monitor_tgl

* static edge-triggered D flip-flop (six-NAND, 7474 structure), rising edge, asynchronous reset
* R (high) to Q=0. Chosen over a TG master-slave: no two-phase clock skew, so a toggle stage
* (D = QB) cannot race through; static, because the divided clock can be as slow as a few Hz.
.subckt monitor_dffr D CK R Q QB VDD VSS
Xr R rb VDD VSS monitor_inv
X1 n4 n2 n1 VDD VSS monitor_nand2
X2 n1 rb CK n2 VDD VSS monitor_nand3
X3 n2 CK n4 n3 VDD VSS monitor_nand3
X4 n3 rb D n4 VDD VSS monitor_nand3
X5 n2 QB Q VDD VSS monitor_nand2
X6 Q n3 rb QB VDD VSS monitor_nand3
.ends monitor_dffr

* clock gate: GCK = CK while the enable E (latched while CK is low, so it cannot change inside a
* high phase) is 1, else 0. The sequencer flops only need their clock in the two cycles around a qt
* edge; clocked every cycle, their 7474 internal nodes pulse on each edge (about 14 fF a flop, 40 % of
* the monitor's power at 1.5 MHz, docs/hand_analysis.md section 9). A TG latch whose input holds
* still only moves its clock gates.
.subckt monitor_cg CK E GCK VDD VSS
Xi CK ckb VDD VSS monitor_inv
XT1 E l ckb CK VDD VSS monitor_tgl
Xl l lb VDD VSS monitor_inv
Xf lb lf VDD VSS monitor_inv
XT2 lf l CK ckb VDD VSS monitor_tgl
Xg ckb lb GCK VDD VSS monitor_nor2
.ends monitor_cg

* analog switch: lvt transmission gate, L=0.35 (FLY1T reaches ~0.9 V: the pfet carries it there,
* the nfet near 0 V; L=0.35 for low off-leakage on the held nodes)
.subckt monitor_tg A B EN ENB VDD VSS wn=0.5 wp=1
XN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35
XP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35
.ends monitor_tg

* C_S switch, regular Vt: the parked C_S top plate sits at VR + V_FLY1 (~0.9 V); through lvt switches
* it lost 1.7 mV in 25 us (tt, 27 C), 6 % of a 28 mV ripple. Regular Vt still conducts over the
* 0-0.9 V range (pfet at the top, nfet at the bottom) and leaks far less.
.subckt monitor_tgr A B EN ENB VDD VSS wn=0.5 wp=1
XN A EN B VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.35
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.35
.ends monitor_tgr

* ---------------------------------------------------------------- amplifier
* 5-transistor OTA, PMOS lvt input (input common mode VR ~0.45 V leaves the tail in saturation at
* ss/-20 C), subthreshold at ~5 nA tail. INN is the inverting input.
* Large-area input pair for low 1/f and low mismatch; long loads for gain.
.subckt monitor_ota INN INP OUT VBP VDD VSS
XT tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XM1 d1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XM2 OUT INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8
XM4 OUT d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8
.ends monitor_ota

* bias: pin diode -> nfet mirror -> pfet diode (VBP) for the OTA tail.
* VR: C_S's reference plate always pulls VR down when it lands on it (FLY1B <= VR), so VR is the
* source of an nfet follower (pull-up exponential in the error, pull-down a 2.5 nA sink).
* VR = Vsg of a pfet diode (~0.45 V): the PMOS-input OTA keeps its tail in saturation at ss/-20 C
* and the integrator output has +-0.3 V of room around it.
.subckt monitor_bias IBIAS VBP VR VDD VSS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XMP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XMN2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
* gate of the follower: Vgs(n) + Vsg(p) at 2.5 nA
XMR vrg VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMG vrg vrg vrp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XMD vrp VSS VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
* follower and its 2.5 nA sink
XMF VDD vrg VR VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XMS VR IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XCR VR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends monitor_bias

* ---------------------------------------------------------------- the cell
* `monitor` is one LVS unit (one layout); inside it the sequencer (`monitor_seq`: divider, phase flops,
* clock gates and their logic) and the analog core (`monitor_core`: the sampling switches and their
* drivers, OTA, bias, C_S, C_INT1/2 with dummies, the C_INT switches) are two subcircuits, so that each
* can be verified apart (benches/tb_monitor_seq.spice; the core on sequences replayed from the Python
* reference, ceripple/seqref.py) and the flat cell confirms the pair (docs/cells/monitor.md).
.subckt monitor VSTORE VSS IBIAS_MON PH1 PH2 FLY1T FLY1B RST SEL HOLD VINT1 VINT2
XSEQ VSTORE VSS PH1 PH2 RST SEL HOLD rsti sa sb sp tr int1 int2 fb P monitor_seq
XCORE VSTORE VSS IBIAS_MON PH1 PH2 FLY1T FLY1B rsti sa sb sp tr int1 int2 fb P VINT1 VINT2 monitor_core
.ends monitor

* ---------------------------------------------------------------- sequencer
* Outputs (each steers switches of the core): rsti (reset), sa / sb (the half-A / half-B sampling
* windows, gated with PH1 / PH2 inside the core), sp (C_S polarity), tr (transfer), int1 / int2 (C_INT
* connected), fb (OTA unity feedback), P (C_INT polarity).
.subckt monitor_seq VSTORE VSS PH1 PH2 RST SEL HOLD rsti sa sb sp tr int1 int2 fb P
* ---- divider: ripple counter clocked by PH1, D = 2^8 = 256 cycles per measurement.
* Structural: DIV_LOG2 in params.spice must equal the number of stages here (8). ngspice 45's .if
* breaks the kit library's parameter evaluation, so the stage count cannot follow the parameter;
* to change D, add/remove XCk lines and move the XQT tap. Benches shorten it to D = 8 by derivation
* monitor_d8 (delete lines XC3..XC7, tap c2b; docs/cells/monitor.md): keep one stage per line.
XRB RST rstb VSTORE VSS monitor_inv
XRI rstb rsti VSTORE VSS monitor_inv
XC0 c0b PH1 rsti c0 c0b VSTORE VSS monitor_dffr
XC1 c1b c0b rsti c1 c1b VSTORE VSS monitor_dffr
XC2 c2b c1b rsti c2 c2b VSTORE VSS monitor_dffr
XC3 c3b c2b rsti c3 c3b VSTORE VSS monitor_dffr
XC4 c4b c3b rsti c4 c4b VSTORE VSS monitor_dffr
XC5 c5b c4b rsti c5 c5b VSTORE VSS monitor_dffr
XC6 c6b c5b rsti c6 c6b VSTORE VSS monitor_dffr
XC7 c7b c6b rsti c7 c7b VSTORE VSS monitor_dffr
* qt: top counter bit, period D cycles (1 = half A)
XQT c7b qt VSTORE VSS monitor_inv

* ---- phase sequencer. qt changes at PH1 rise of cycle k; qa one cycle later (k+1), qb at k+2,
* qa2 at PH2 of k+1. W = qa xor qb marks cycle k+1: C_S samples, C_INT floats and flips.
* XFA/XFB see PH1 only while qt, qa, qb differ (E1 = dta or w), XFA2 sees PH2 only while qa2 lags
* qa (E2): the gated edges are the same PH1/PH2 edges two gate delays later, so the sequence is unchanged.
XFA qt g1 rsti qa qab VSTORE VSS monitor_dffr
XFB qa g1 rsti qb qbb VSTORE VSS monitor_dffr
XFA2 qa g2 rsti qa2 qa2b VSTORE VSS monitor_dffr
XDTB dta dtab VSTORE VSS monitor_inv
XE1 dtab wb e1 VSTORE VSS monitor_nand2
XCG1 PH1 e1 g1 VSTORE VSS monitor_cg
XE2 qa qa2 e2 VSTORE VSS monitor_xor2
XCG2 PH2 e2 g2 VSTORE VSS monitor_cg
XW qa qb w VSTORE VSS monitor_xor2
XWB w wb VSTORE VSS monitor_inv
XDT qt qa dta VSTORE VSS monitor_xor2
* transfer: from cycle k+2 to the next qt change (C_S off the converter, on the integrator): qt = qb.
* One gate of two flop outputs that never change together: nor(dta, w) pulsed at k+1, when dta fell
* and w rose through two xors of unequal delay.
XTRX qt qb trx VSTORE VSS monitor_xor2
XTR trx tr VSTORE VSS monitor_inv
* sampling windows, gated with the phase in the core (monitor_core, XSH/XSL):
*   half A: qa and not qa2 -> PH1 of k+1 (C_S opens at the PH1 fall: V_high). qa2b, not w: w falls
*     1.6-2.0 ns after PH1 rises at k+2, and nand(w, qa, PH1) pulsed there for ~2 ns with park off.
*   half B: w and not qa -> PH2 of k+1 (opens at the PH2 fall: V_low); PH2 is low when w falls.
XSWA qa qa2b sab VSTORE VSS monitor_nand2
XSWAI sab sa VSTORE VSS monitor_inv
XSWB w qab sbb VSTORE VSS monitor_nand2
XSWBI sbb sb VSTORE VSS monitor_inv
* integrate enable and select, latched at the start of half A (qa2 rise, inside W)
XHB HOLD holdb VSTORE VSS monitor_inv
XFE holdb qa2 rsti ien ienb VSTORE VSS monitor_dffr
XFS SEL qa2 rsti sl slb_q VSTORE VSS monitor_dffr
* C_INT polarity P (CDS swap). Planted fault "no swap": tie this line's input to VSTORE.
XPB qa2 P VSTORE VSS monitor_buf
* C_S transfer polarity sp: 1 in normal operation; with the swap tied off it alternates per half, so
* the circuit still differences V_high - V_low but without offset cancel. sp = not(P xor qa2d) taken by
* a flop on the gated PH1 edges (k+1, k+2), when P and qa2d have long settled: the xor alone glitched
* 0.34 ns at each qa2 edge (P and qa2d skewed by their loads), swapping the parked plate. Reset: sp = 1.
XQD qa2 qa2d VSTORE VSS monitor_buf
XSP P qa2d spx VSTORE VSS monitor_xor2
XSPF spx g1 rsti spq sp VSTORE VSS monitor_dffr
* C_INT k connected (orientation switches) only outside W
XI1 ien slb_q wb int1 int1b VSTORE VSS monitor_and3
XI2 ien sl wb int2 int2b VSTORE VSS monitor_and3
* OTA unity feedback when not integrating, and during PH2 of W (keeps out near VR while C_INT floats;
* PH2 inside W keeps a gap to the C_INT switches at both ends)
XFW w PH2 fwb VSTORE VSS monitor_nand2
XFB1 ien fwb fb VSTORE VSS monitor_nand2
.ends monitor_seq

* ---------------------------------------------------------------- analog core
.subckt monitor_core VSTORE VSS IBIAS_MON PH1 PH2 FLY1T FLY1B rsti sa sb sp tr int1 int2 fb P VINT1 VINT2
XBIAS IBIAS_MON vbp vr VSTORE VSS monitor_bias
* the amplifier; its inverting input is node ninv (offset planting point, see docs/cells/monitor.md)
XOTA ninv vr out vbp VSTORE VSS monitor_ota
XPI P Pb VSTORE VSS monitor_inv
XFBB fb fbb VSTORE VSS monitor_inv
* sampling: the window from the sequencer gated with the converter's own phase, so C_S opens a fixed
* two gates after the PH1 / PH2 fall whatever the sequencer's delays
XSH sa PH1 shb VSTORE VSS monitor_nand2
XSL sb PH2 slb VSTORE VSS monitor_nand2
XS shb slb smpr VSTORE VSS monitor_nand2
* Switch order (each step a two-long-inverter delay later): park off; csb on FLY1B (smp); csa on
* FLY1T (smpd) ... csb off (bottom-plate sampling: the charge is frozen before the FLY1T switch
* injects); csa off; park on. C_S never floats for long: floating, the sampling switches' injection
* pushed both plates 0.18 V down (csb to -0.2 V, junction forward-biased, charge lost).
XSD1 smpr smpx1 VSTORE VSS monitor_invs
XSD2 smpx1 smp VSTORE VSS monitor_invs
XSB smp smpb VSTORE VSS monitor_inv
XSD3 smp smpx2 VSTORE VSS monitor_invs
XSD4 smpx2 smpd VSTORE VSS monitor_invs
XSDB smpd smpdb VSTORE VSS monitor_inv
XPK smpr smpd pk VSTORE VSS monitor_nor2

* ---- C_S sampling (transfer-phase TGs sized small: their charge injection lands on ninv)
XCS csa csb sky130_fd_pr__cap_mim_m3_1 w={CS_W} l={CS_L}
XSA csa FLY1T smpd smpdb VSTORE VSS monitor_tgr wn=1 wp=2
XSB2 csb FLY1B smp smpb VSTORE VSS monitor_tgr wn=1 wp=2
* transfer (C_S's signal plate onto ninv) only while parked (pk): break-before-make against the sampling
* switches by construction. tr rises at the PH1 rise of k+2, a non-overlap and two gates after the half-B
* sample ends at the PH2 fall, about when csa's sampling switch opens; without pk in the gate FLY1T could
* see ninv for a moment.
XG1 tr sp pk ta1b VSTORE VSS monitor_nand3
XG1I ta1b ta1 VSTORE VSS monitor_inv
XG2 tr spb_n pk ta2b VSTORE VSS monitor_nand3
XSPB sp spb_n VSTORE VSS monitor_inv
XG2I ta2b ta2 VSTORE VSS monitor_inv
* park: C_S's reference plate (csb for sp=1) on VR whenever C_S is not sampling, so the transfer
* (csa to ninv, starting at cycle k+2 on tr) always finds the other plate already on VR
XG3 pk sp pk1b VSTORE VSS monitor_nand2
XG3I pk1b pk1 VSTORE VSS monitor_inv
XG4 pk spb_n pk2b VSTORE VSS monitor_nand2
XG4I pk2b pk2 VSTORE VSS monitor_inv
XTA1 csa ninv ta1 ta1b VSTORE VSS monitor_tgr wn=0.5 wp=1
XTB1 csb vr pk1 pk1b VSTORE VSS monitor_tgr wn=0.5 wp=1
XTA2 csb ninv ta2 ta2b VSTORE VSS monitor_tgr wn=0.5 wp=1
XTB2 csa vr pk2 pk2b VSTORE VSS monitor_tgr wn=0.5 wp=1

* ---- feedback and integration caps. VINTk is the X plate of C_INTk; held: Y plate on VR.
XFBS ninv out fb fbb VSTORE VSS monitor_tg wn=0.5 wp=1
XCI1 VINT1 y1 sky130_fd_pr__cap_mim_m3_1 w={CI_W} l={CI_L} mult={CI_M} m={CI_M}
XCI2 VINT2 y2 sky130_fd_pr__cap_mim_m3_1 w={CI_W} l={CI_L} mult={CI_M} m={CI_M}
* dummy ring of the C_INT1/C_INT2 common-centroid array, both plates on VSS: the layout draws
* 4*(CI_M+2)-2*CI_M units around the matched ones (layout/banks.py) and LVS must see them
XCDUM VSS VSS sky130_fd_pr__cap_mim_m3_1 w={CI_W} l={CI_L} mult={2*CI_M+8} m={2*CI_M+8}
XK1 VINT1 y1 ninv out vr int1 P Pb rsti VSTORE VSS monitor_cint_sw
XK2 VINT2 y2 ninv out vr int2 P Pb rsti VSTORE VSS monitor_cint_sw
.ends monitor_core

.subckt monitor_buf A Y VDD VSS
X1 A m VDD VSS monitor_inv
X2 m Y VDD VSS monitor_inv
.ends monitor_buf

.subckt monitor_and3 A B C Y YB VDD VSS
X1 A B C YB VDD VSS monitor_nand3
X2 YB Y VDD VSS monitor_inv
.ends monitor_and3

* switches of one integration cap: P=1: X on ninv, Y on out; P=0: Y on ninv, X on out;
* not integrating: Y on VR (X floats = held output); reset: X on VR too.
* Internal nodes are named k*: SPICE names are case-blind, and an internal "pb" was the port PB, which
* shorted an inverter output onto Pb (the P=0 switches then never closed: the cause of the stuck
* integrator). EN is delayed (end) so the ninv/out switches close only after Y has left VR and Y
* returns to VR only after they opened (break-before-make: no ninv-VR short at the edges).
.subckt monitor_cint_sw X Y NINV OUT VRX EN P PB RST VDD VSS
Xd1 EN kd1 VDD VSS monitor_invs
Xd2 kd1 kend VDD VSS monitor_invs
Xa EN kend P ka_b VDD VSS monitor_nand3
Xai ka_b ka VDD VSS monitor_inv
Xb EN kend PB kb_b VDD VSS monitor_nand3
Xbi kb_b kb VDD VSS monitor_inv
Xe EN kend kyr VDD VSS monitor_nor2
Xei kyr kyr_b VDD VSS monitor_inv
Xr RST krstb VDD VSS monitor_inv
XXN X NINV ka ka_b VDD VSS monitor_tg wn=0.5 wp=1
XYO Y OUT ka ka_b VDD VSS monitor_tg wn=0.5 wp=1
XYN Y NINV kb kb_b VDD VSS monitor_tg wn=0.5 wp=1
XXO X OUT kb kb_b VDD VSS monitor_tg wn=0.5 wp=1
XYR Y VRX kyr kyr_b VDD VSS monitor_tg wn=0.5 wp=1
XXR X VRX RST krstb VDD VSS monitor_tg wn=0.5 wp=1
.ends monitor_cint_sw
