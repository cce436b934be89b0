* coldstart (fourth attempt): 0.3-0.45 V solar -> empty store.
* Subthreshold CMOS ring (lvt) + buffers clock a 4-stage cross-coupled (Pelliconi) charge pump whose
* NMOS switches are native nfet_03v3_nvt; a store-powered latch detector raises CSDONE and cuts the
* VIN supply of ring and buffers (PMOS header) and isolates the pump from the store.
* Native devices are essential in the pump: the switch NMOS sees only Vgs = VIN (0.3-0.45 V) when on,
* with its source up to ~1.2 V above the substrate (body effect). See docs/cells/coldstart.md.

* lvt CMOS inverter, sub-threshold at 0.3-0.45 V. Measured per um at |Vgs| = Vds = 0.45 V:
* NMOS L 1: ss-20 19 nA, tt 105 nA, ff85 411 nA (L 0.35: 10 / 89 / 489 nA; NMOS off-leak ~pA);
* PMOS L 0.35: ss 153 nA, tt 2.1 uA, ff 7.3 uA, but off-leak (Vgs = 0) at ff 85 145 nA.
* So the NMOS is wide (L 1) and the PMOS ~1/10-1/4 of it (L 0.35). The lvt PMOS's on-current at ss -20
* and its off-leak at ff 85 are about equal per um: every um of driver PMOS that speeds up ss costs
* ~0.1 uA of static crowbar at ff, where it pulls VIN down (ff runs at VIN ~0.33 V with 4.3 uA drawn).
.subckt cs_inv a y vdd vss wn=8 wp=0.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35
XN y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=1
.ends cs_inv

* Pelliconi stage: native cross-coupled NMOS pair from the stage input, lvt PMOS pair to the stage
* output (well on the output). The off native sees Vgs = 0 (its gate is the other node, at the input
* level) with Vds = Vclk, so its reverse leak is what limits the pump at ff 85. Natives are used at
* L = 0.8 only (the L = 0.5 bin leaks ~11 uA/um at Vgs = 0) and at the minimum width, and each one
* is a stack of two (off leak at Vgs = 0, Vsb 0.44 V, per um: tt 25 nA, ff 217 nA, against 78 /
* 583 nA for one device; on at Vgs = 0.44 V ~4 uA/um at every corner). Without the stacks the
* store saturated near 1.07 V at ff 85 (measured trend), with them ~1.26 V.
.subckt cs_pst1 in out ck ckb vss wn=0.42 wp=10
XN1 in b m1 vss sky130_fd_pr__nfet_03v3_nvt w={wn} l=0.8
XN1B m1 b a vss sky130_fd_pr__nfet_03v3_nvt w={wn} l=0.8
XN2 in a m2 vss sky130_fd_pr__nfet_03v3_nvt w={wn} l=0.8
XN2B m2 a b vss sky130_fd_pr__nfet_03v3_nvt w={wn} l=0.8
XP1 out b a out sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35
XP2 out a b out sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35
XCA a ck sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCB b ckb sky130_fd_pr__cap_mim_m3_1 w=38 l=38
.ends cs_pst1

.subckt coldstart VIN VSTORE VSS CSDONE
* -- supply header: on while CSDONE = 0 (Vsg = VIN), reverse-biased (Vgs = VSTORE - VIN) after handover
XHD vdd CSDONE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35
* -- 5-stage ring (lvt, ~20 fF MiM per node; r1's stage and cap differ so the start-up trajectory is
*    not symmetric). Measured clock period: ss -20 ~6.2 us, ff 85 ~0.41 us. The ring inverter is
*    sized NMOS-heavy (8/1 vs 0.42/0.35) so that its trip point at ff stays near mid-supply (gain 4.2
*    at the trip point, ff 85, 0.39 V); with 4/1 it trips at 0.8 VDD and the ring did not start at ff.
*    One tapered chain (fanout ~3) from r5; its last node a3 drives the ck driver directly and the
*    ckb driver through one more inverter (XB3), so the phases are complementary with one inverter
*    of skew. Each driver carries four 2.9 pF pump caps.
XR1 r5 r1 vdd VSS cs_inv wn=10 wp=0.42
XR2 r1 r2 vdd VSS cs_inv
XR3 r2 r3 vdd VSS cs_inv
XR4 r3 r4 vdd VSS cs_inv
XR5 r4 r5 vdd VSS cs_inv
XCR1 r1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCR2 r2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR3 r3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR4 r4 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR5 r5 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XA1 r5 a1 vdd VSS cs_inv wn=4 wp=0.42
XA2 a1 a2 vdd VSS cs_inv wn=15 wp=3
XA3 a2 a3 vdd VSS cs_inv wn=40 wp=6
XB3 a3 b3 vdd VSS cs_inv wn=40 wp=6
XA4 a3 ck vdd VSS cs_inv wn=100 wp=24
XB4 b3 ckb vdd VSS cs_inv wn=100 wp=24
* -- 4-stage pump from VIN into po, then an output switch to the store
XP1 VIN p1 ck ckb VSS cs_pst1
XP2 p1 p2 ck ckb VSS cs_pst1
XP3 p2 p3 ck ckb VSS cs_pst1
XP4 p3 po ck ckb VSS cs_pst1
* -- output switch: regular PMOS (Vgs = 0 leak ~1 pA/um at ff 85, 1.2 V), gate on CSDONE, well on the
*    store. At an empty store it needs Vsg = po ~ 0.8 V, which the pump (open circuit ~5 x VIN)
*    supplies: the pump output simply rides that much above the store; the source-well diode
*    conducts in parallel early on. After handover it isolates the static pump from the store.
XOUT VSTORE CSDONE po VSTORE sky130_fd_pr__pfet_01v8 w=4 l=0.35
* -- store detector (store domain). A regular PMOS diode (XDP) from the store into x against a sink of
*    three stacked natives with gates on VSS (the upper ones see Vgs < 0). The native sink current
*    rises ~100x from ss -20 to ff 85, which raises the diode drop there and cancels most of the
*    threshold's Vth drift: measured rising threshold (store ramp 0.9 V/ms) ss -20 1.187 V,
*    tt 1.200 V, ff 85 1.141 V. x -> inverter XI1 (lvt NMOS input) -> xb -> XI2 -> CSDONE.
*    Latch: CSDONE turns XLAT on (xb held low) and XI1P2 off (no fight); two more inverters then
*    open XSWP, which cuts the diode path, so x falls to 0 and nothing conducts (latched store
*    current 13 pA tt, 0.25 nA ff 85). XI1P2 is lvt so that xb follows the store at low voltage and
*    CSDONE cannot fire early; XSWP is switched by the delayed copy csd2 so that it only opens after
*    the latch has taken (switching it by CSDONE directly gave a stuck mid-level at ff).
XSWP n1 csd2 VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5
XDP x x n1 VSTORE sky130_fd_pr__pfet_01v8 w=4 l=0.5
XS1 x VSS s1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8
XS2 s1 VSS s3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8
XS3 s3 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8
XI1P2 n2 CSDONE VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XI1P xb x n2 VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XI1N xb x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XLAT xb CSDONE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XI2P CSDONE xb VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=2 l=0.5
XI2N CSDONE xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XI3P csb CSDONE VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1
XI3N csb CSDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XI4P csd2 csb VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1
XI4N csd2 csb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
* -- CSDONE hold-down while the store is empty: the header gates (CSDONE) would otherwise follow VIN
*    through their gate-source capacitance and starve the ring; a 0.5 pF MiM keeps CSDONE near 0,
*    an lvt NMOS at Vgs = 0 (pA) drains what leaks in
XCD CSDONE VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCDL CSDONE VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
.ends coldstart
