* coldstart (third attempt): 0.3 V solar -> empty store, native-NMOS-only in the VIN domain.
* Why native only: at 0.3 V an lvt NMOS (Vth ~0.5 V) is deep in subthreshold and an lvt PMOS is too
* weak at ss and leaks at ff (attempt 2); the native nfet_03v3_nvt (Vth ~0) is the only device
* with a usable on/off ratio between Vgs 0.3 V and 0 V.

* E/D inverter. Load: native with gate on its source (Vgs = 0, a current source).
* Driver: three natives stacked on the same gate. At Vin ~ 0 the stack's inner nodes rise and give the
* upper devices a negative Vgs, so off-current falls far more than on-current. A single 10x-wide
* driver (the brief's first idea) out-leaks the load at Vin = 0 and the output never rises
* (measured high 1 mV ss / 10 mV ff). Trip-point gain 1.57 tt at wl/wd = 0.84/0.42,
* but only 0.78 at ff 85 (see docs/cells/coldstart.md).
.subckt cs_edinv in out vdd vss wl=0.84 wd=0.42
XL vdd out out vss sky130_fd_pr__nfet_03v3_nvt w={wl} l=0.8
XD1 out in a vss sky130_fd_pr__nfet_03v3_nvt w={wd} l=0.8
XD2 a in b vss sky130_fd_pr__nfet_03v3_nvt w={wd} l=0.8
XD3 b in vss vss sky130_fd_pr__nfet_03v3_nvt w={wd} l=0.8
.ends cs_edinv

* Dickson transfer device: diode-connected native. Near zero Vth gives ~0 forward drop at nA;
* the source terminal rides on the pump node, so body effect raises Vth in the upper stages and
* cuts the reverse (Vgs = 0) leak there.
.subckt cs_dio a k vss
XM a a k vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.8
.ends cs_dio

.subckt coldstart VIN VSTORE VSS CSDONE
* -- 5-stage ring; ~1 pF per node sets the clock (load current / C), 0.1 pF gave 1.7 MHz at tt
XR1 r5 r1 VIN VSS cs_edinv
XR2 r1 r2 VIN VSS cs_edinv
XR3 r2 r3 VIN VSS cs_edinv
XR4 r3 r4 VIN VSS cs_edinv
XR5 r4 r5 VIN VSS cs_edinv
XCR1 r1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR2 r2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR3 r3 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR4 r4 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR5 r5 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* -- stop: clamping one ring node to VSS freezes the ring (lvt: off at CSDONE = 0, on at ~1 V)
XSTP r1 CSDONE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
* -- two phases: the ring swings only ~0.05-0.18 V, two E/D stages per phase restore it
*    and the wide last stage drives the 3 pump caps of its phase
XB1 r5 b1 VIN VSS cs_edinv
XB2 b1 ck VIN VSS cs_edinv wl=6 wd=3
XB3 r2 b3 VIN VSS cs_edinv
XB4 b3 ckb VIN VSS cs_edinv wl=6 wd=3
* -- 6-stage Dickson: 0.3 V + 6 x ~0.2 V of clock leaves margin over 1.0 V
XD0 VIN p1 VSS cs_dio
XD1 p1 p2 VSS cs_dio
XD2 p2 p3 VSS cs_dio
XD3 p3 p4 VSS cs_dio
XD4 p4 p5 VSS cs_dio
XD5 p5 p6 VSS cs_dio
XD6 p6 po VSS cs_dio
XC1 p1 ck sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 p2 ckb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 p3 ck sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 p4 ckb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 p5 ck sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 p6 ckb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* -- output switch: on (Vsg ~ pump output) while CSDONE = 0; Vgs = 0 against the store after done
XOUT VSTORE CSDONE po VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
* -- store detector: two lvt diodes against an lvt leaker; x low while the store is low,
*    so CSDONE defaults to 0 (pump on)
XD1S VSTORE VSTORE d1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XD2S d1 d1 x VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XLK x VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XI1P xb x VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1
XI1N xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XI2P CSDONE xb VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1
XI2N CSDONE xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends coldstart
