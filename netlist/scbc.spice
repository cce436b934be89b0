* scbc -- fixed 1:4 series-parallel switched-capacitor up-converter, VIN (0.30-0.45 V) -> VSTORE (1.2 V)
*
* Topology (three flying caps C1..C3, ten switches S1..S10):
*   PH1 (charge, parallel):  S1..S3 tie each top plate Tk to VIN, S4..S6 tie each bottom plate Bk to VSS.
*   PH2 (deliver, series):   S7 VIN->B1, S8 T1->B2, S9 T2->B3, S10 T3->VSTORE, so VSTORE = VIN + 3 Vc.
*   Node levels (PH1 / PH2): Tk = VIN / (k+1) VIN, Bk = 0 / k VIN; no power node exceeds VSTORE by design
*   (only the S10 gate rail vhi does, <= VIN+1.2 V).
*
* Switch drive, chosen per switch so that every gate swings a full 1.2 V about the potential the
* switch conducts at, and no terminal pair sees more than 1.8 V:
*   S4..S6 (to VSS): nfet, gate 0/1.2 V straight from VSTORE logic -- source is VSS.
*   S10 (to VSTORE): pfet, gate vhi/0 V (scbc_hinv on the pumped rail vhi ~ VIN+1.1 V): off at
*      Vgs = vhi-1.2 = +0.2..0.4 V. With the gate at VSTORE (Vgs = 0) the lvt pfet leaked ~0.1 uA/um at
*      ff 85 C (Vsd = 1.2-VIN in PH1, 3/4 of the time): 2 uA from the store at code 7, all 4 segments,
*      enabled or not -- the store fed the converter.
*   S1..S3, S7 (conduct at VIN = 0.30-0.45 V): nfet, gate 0/1.2 V from VSTORE logic. This is the
*      "level shift off VSTORE" case: Vgs = 1.2 - VIN = 0.75-0.9 V (2-2.5x the R_on of a 1.2 V drive).
*      Off: Vgs = -VIN (S1..S3) or 0 with Vds <= 3 VIN (S4..S7): nfet_01v8_lvt leakage there is < 1 nA
*      per segment at ff 85 C (measured), so they need no reverse drive.
*   S8 (T1->B2, conducts at 2 VIN) and S9 (T2->B3, 3 VIN): pfet, bulk on its upper terminal, gate
*      straight from the 1.2 V NAND (0 on / 1.2 off). Off (PH1, both terminals at VIN / 0) Vgs = 1.2-VIN =
*      +0.75..0.9 V: super cut-off. The earlier AC-coupled drive (gate = Tk-1.1 / Tk) had Vgs = 0 when
*      off and leaked VIN -> VSS through S8 / S9 and S5 / S6 in PH1: 2.2 uA of the 10 uA source at ff 85 C.
*      Cost: on-drive |Vgs| = 2 VIN / 3 VIN = 0.6-0.9 / 0.9-1.35 V instead of 1.1 V for S8.
*   Sequencing (gate delays after a PH2 edge): S10 +1 both edges (NAND(PH2,SWk) on vhi); S8, S9 +3
*      (g89 = INV(AND(PH2,SWk))); S7 closes at +2 and opens at +4 (NAND(g2b, g89): held on until S8/S9
*      are open). Closing: t3 is tied to VSTORE first, so the column hangs from the store; if S10 closed
*      last, t3 stood at 4 VIN for a moment (1.62 V at tt 40 uA, measured; 1.8 V at VIN = 0.45 V).
*      Opening: S10 first, while S9/S8/S7 still tie the column to VIN's decoupling cap, so its gate edge
*      only nudges the column; then S8/S9, then S7. Opening S7 first, or S8/S9 together with S10, left
*      a floating column that the gate edges kicked to t3 = 1.72-1.90 V (measured; the kit MiM model has
*      no bottom-plate cap to damp it).
*   Each switch = 4 binary segments (1,2,4,8 units of WSW_N_UNIT / WSW_P_UNIT, L=LSW); segment k gets
*   gate edges only when SWk=1 (its drive is an AND/NAND of the phase with SWk).
*
* MiM plates: cap_mim_m3_1 pin c0 = top (capm/via3 side), c1 = metal3 bottom plate (magic extraction
* order). Both plates of each flying cap swing by the same k*VIN, so the 0.6 % bottom-plate charge costs
* the same energy on either plate; the metal3 plate goes on the bottom node Bk because Bk is always at the
* lower potential (less stress to substrate) and, for C1, B1 is driven only from the stiff VIN/VSS
* switches so the parasitic charge never passes through another flying cap and does not disturb the
* FLY1T/FLY1B ripple that the monitor samples. (The kit model itself carries no bottom-plate cap.)
* Pump cap XCP puts metal3 on the inverter side so its parasitic loads a driver, not h.
* Input decoupling: 4 units of CF_W x CF_L MiM (~5.1 pF, 2500 um2) on VIN, to hold VIN during the
* non-overlap dead time when the source current has nowhere else to go.
*
* EN low: both phases low -> every switch off, vhi tied to VSTORE; the store only sees S10 (off, Vgs=0) in
* series with S3 (off, Vgs=-VIN) towards the source.
* PH1 / PH2 pins: the two non-overlapping phases (already gated by EN) as 1.2 V logic.

* Logic uses standard-Vt devices: pfet_01v8_lvt leaks ~0.7 nA/um at Vsd=1.2 V (tt, measured), which in
* the ~200 um of driver pfets would drain ~90 nA from the store in sleep; pfet_01v8 leaks < 1 fA/um.
.subckt scbc_inv a y vdd vss wn=0.42 wp=1 l=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.35
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l}
.ends scbc_inv

* delay inverter: long channels set the dead time (a few ns) without extra capacitors
.subckt scbc_dinv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1
.ends scbc_dinv

.subckt scbc_nand2 a b y vdd vss wn=0.84 wp=1 l=0.15
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.35
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.35
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 W={wn} L={l}
XMNB n1 b vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l}
.ends scbc_nand2

.subckt scbc_nor2 a b y vdd vss wn=0.42 wp=2 l=0.15
XMPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.35
XMPB y b n1 vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.35
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l}
.ends scbc_nor2

* AND2 with both polarities out: yb = NAND(a,b), y = a AND b; sized by m (segment weight)
.subckt scbc_and2 a b y yb vdd vss m=1
XN a b yb vdd vss scbc_nand2 wn={0.84*m} wp={1*m}
XI yb y vdd vss scbc_inv wn={0.84*m} wp={2*m}
.ends scbc_and2


* S10 gate driver on the raised rail vhi: NAND(SWk, PH2), the first gate after a PH2 edge (S10 closes
* and opens before the others, see Sequencing). Off level = vhi (~VIN+1.1 V > VSTORE) so the lvt S10
* sits at Vgs = +0.2..0.4 V (super cut-off) instead of 0. Standard-Vt devices: with input 1.2 V the pfet still
* sees Vgs = 1.2-vhi = -0.3..-0.45 V and must not conduct.
.subckt scbc_hinv a b y vhi vss m=1
XMPA y a vhi vhi sky130_fd_pr__pfet_01v8 W={1*m} L=0.35
XMPB y b vhi vhi sky130_fd_pr__pfet_01v8 W={1*m} L=0.35
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 W={0.84*m} L=0.15
XMNB n1 b vss vss sky130_fd_pr__nfet_01v8 W={0.84*m} L=0.15
.ends scbc_hinv

.subckt scbc VIN VSTORE VSS CLK EN SW0 SW1 SW2 SW3 PH1 PH2 FLY1T FLY1B
* flying caps: c0 (top) on Tk, c1 (metal3 bottom) on Bk
XC1 FLY1T FLY1B sky130_fd_pr__cap_mim_m3_1 W={CF_W} L={CF_L} mf={CF_M} m={CF_M}
XC2 t2 b2 sky130_fd_pr__cap_mim_m3_1 W={CF_W} L={CF_L} mf={CF_M} m={CF_M}
XC3 t3 b3 sky130_fd_pr__cap_mim_m3_1 W={CF_W} L={CF_L} mf={CF_M} m={CF_M}
XCDEC VIN VSS sky130_fd_pr__cap_mim_m3_1 W={CF_W} L={CF_L} mf=4 m=4

* two-phase non-overlapping clock: each NOR waits for the other phase's delayed low
XICK CLK clkb VSTORE VSS scbc_inv
XNO1 clkb d2 p1r VSTORE VSS scbc_nor2
XNO2 CLK d1 p2r VSTORE VSS scbc_nor2
XD1A p1r d1a VSTORE VSS scbc_dinv
XD1B d1a d1b VSTORE VSS scbc_dinv
XD1C d1b d1c VSTORE VSS scbc_dinv
XD1D d1c d1 VSTORE VSS scbc_dinv
XD2A p2r d2a VSTORE VSS scbc_dinv
XD2B d2a d2b VSTORE VSS scbc_dinv
XD2C d2b d2c VSTORE VSS scbc_dinv
XD2D d2c d2 VSTORE VSS scbc_dinv
XE1 p1r EN PH1 ph1b VSTORE VSS scbc_and2 m=2
XE2 p2r EN PH2 ph2b VSTORE VSS scbc_and2 m=4


* vhi rail for the S10 off level. At ff 85 C a 0 V Vgs lvt pfet leaks ~0.1 uA/um at Vsd 0.85 V: with
* the gate at VSTORE the 22.5 um of S10 fed ~2 uA from the store back into t3 during PH1 (measured,
* 10 uA / CODE 7), more than the converter delivered. Pump: h is clamped to VIN in PH1 (nfet, Vgs = 1.2-VIN)
* while xp is low, xp rises at PH1's end and lifts h to ~VIN+1.15 V, which the pfet passes onto the
* reservoir. Referenced to VIN, not VSTORE, so vhi <= 0.45+1.2 = 1.65 V stays inside the 1.8 V limit.
* S10 gates draw ~0.15 pC per cycle from vhi at code 15; Cp = Cr = 2.5 pF keeps the droop < 0.1 V.
* EN low: the pump stops, the sleep pfet ties vhi to VSTORE so S10 never floats on.
XPX PH1 xp VSTORE VSS scbc_inv wn=1 wp=2
XCP h xp sky130_fd_pr__cap_mim_m3_1 W={CF_W} L={CF_L} mf=2 m=2
XMCL h PH1 VIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMRC vhi PH1 h vhi sky130_fd_pr__pfet_01v8 W=2 L=0.35
XCR vhi VSS sky130_fd_pr__cap_mim_m3_1 W={CF_W} L={CF_L} mf=2 m=2
XMSL vhi EN VSTORE vhi sky130_fd_pr__pfet_01v8 W=0.42 L=0.35

* Per segment: XB's pfet is weak (0.42 um per unit) on purpose: S8/S9 open slowly, so most of their
* gate charge still flows out through the conducting channel instead of kicking the column above them,
* which is left floating once S10 is open (t3 peak 1.78 -> 1.70 V at tt 40 uA, measured).
* ---- segment 0 (weight 1) ----
XA1_0 PH1 SW0 g1_0 g1b_0 VSTORE VSS scbc_and2 m=1
XA2_0 PH2 SW0 g2_0 g2b_0 VSTORE VSS scbc_and2 m=1
XS1_0 FLY1T g1_0 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={1*WSW_N_UNIT} L={LSW}
XS2_0 t2 g1_0 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={1*WSW_N_UNIT} L={LSW}
XS3_0 t3 g1_0 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={1*WSW_N_UNIT} L={LSW}
XS4_0 FLY1B g1_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={1*WSW_N_UNIT} L={LSW}
XS5_0 b2 g1_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={1*WSW_N_UNIT} L={LSW}
XS6_0 b3 g1_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={1*WSW_N_UNIT} L={LSW}
XB_0 g2_0 g89_0 VSTORE VSS scbc_inv wn={0.84*1} wp={0.42*1}
XC7_0 g2b_0 g89_0 g7_0 VSTORE VSS scbc_nand2 wn={0.84*1} wp={1*1}
XS7_0 FLY1B g7_0 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={1*WSW_N_UNIT} L={LSW}
XS8_0 b2 g89_0 FLY1T FLY1T sky130_fd_pr__pfet_01v8_lvt W={1*WSW_P_UNIT} L={LSW}
XS9_0 b3 g89_0 t2 t2 sky130_fd_pr__pfet_01v8_lvt W={1*WSW_P_UNIT} L={LSW}
XH_0 SW0 PH2 g10_0 vhi VSS scbc_hinv m=1
XS10_0 t3 g10_0 VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt W={1*WSW_P_UNIT} L={LSW}

* ---- segment 1 (weight 2) ----
XA1_1 PH1 SW1 g1_1 g1b_1 VSTORE VSS scbc_and2 m=2
XA2_1 PH2 SW1 g2_1 g2b_1 VSTORE VSS scbc_and2 m=2
XS1_1 FLY1T g1_1 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={2*WSW_N_UNIT} L={LSW}
XS2_1 t2 g1_1 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={2*WSW_N_UNIT} L={LSW}
XS3_1 t3 g1_1 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={2*WSW_N_UNIT} L={LSW}
XS4_1 FLY1B g1_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*WSW_N_UNIT} L={LSW}
XS5_1 b2 g1_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*WSW_N_UNIT} L={LSW}
XS6_1 b3 g1_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*WSW_N_UNIT} L={LSW}
XB_1 g2_1 g89_1 VSTORE VSS scbc_inv wn={0.84*2} wp={0.42*2}
XC7_1 g2b_1 g89_1 g7_1 VSTORE VSS scbc_nand2 wn={0.84*2} wp={1*2}
XS7_1 FLY1B g7_1 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={2*WSW_N_UNIT} L={LSW}
XS8_1 b2 g89_1 FLY1T FLY1T sky130_fd_pr__pfet_01v8_lvt W={2*WSW_P_UNIT} L={LSW}
XS9_1 b3 g89_1 t2 t2 sky130_fd_pr__pfet_01v8_lvt W={2*WSW_P_UNIT} L={LSW}
XH_1 SW1 PH2 g10_1 vhi VSS scbc_hinv m=2
XS10_1 t3 g10_1 VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt W={2*WSW_P_UNIT} L={LSW}

* ---- segment 2 (weight 4) ----
XA1_2 PH1 SW2 g1_2 g1b_2 VSTORE VSS scbc_and2 m=4
XA2_2 PH2 SW2 g2_2 g2b_2 VSTORE VSS scbc_and2 m=4
XS1_2 FLY1T g1_2 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={4*WSW_N_UNIT} L={LSW}
XS2_2 t2 g1_2 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={4*WSW_N_UNIT} L={LSW}
XS3_2 t3 g1_2 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={4*WSW_N_UNIT} L={LSW}
XS4_2 FLY1B g1_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={4*WSW_N_UNIT} L={LSW}
XS5_2 b2 g1_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={4*WSW_N_UNIT} L={LSW}
XS6_2 b3 g1_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={4*WSW_N_UNIT} L={LSW}
XB_2 g2_2 g89_2 VSTORE VSS scbc_inv wn={0.84*4} wp={0.42*4}
XC7_2 g2b_2 g89_2 g7_2 VSTORE VSS scbc_nand2 wn={0.84*4} wp={1*4}
XS7_2 FLY1B g7_2 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={4*WSW_N_UNIT} L={LSW}
XS8_2 b2 g89_2 FLY1T FLY1T sky130_fd_pr__pfet_01v8_lvt W={4*WSW_P_UNIT} L={LSW}
XS9_2 b3 g89_2 t2 t2 sky130_fd_pr__pfet_01v8_lvt W={4*WSW_P_UNIT} L={LSW}
XH_2 SW2 PH2 g10_2 vhi VSS scbc_hinv m=4
XS10_2 t3 g10_2 VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt W={4*WSW_P_UNIT} L={LSW}

* ---- segment 3 (weight 8) ----
XA1_3 PH1 SW3 g1_3 g1b_3 VSTORE VSS scbc_and2 m=8
XA2_3 PH2 SW3 g2_3 g2b_3 VSTORE VSS scbc_and2 m=8
XS1_3 FLY1T g1_3 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={8*WSW_N_UNIT} L={LSW}
XS2_3 t2 g1_3 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={8*WSW_N_UNIT} L={LSW}
XS3_3 t3 g1_3 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={8*WSW_N_UNIT} L={LSW}
XS4_3 FLY1B g1_3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={8*WSW_N_UNIT} L={LSW}
XS5_3 b2 g1_3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={8*WSW_N_UNIT} L={LSW}
XS6_3 b3 g1_3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={8*WSW_N_UNIT} L={LSW}
XB_3 g2_3 g89_3 VSTORE VSS scbc_inv wn={0.84*8} wp={0.42*8}
XC7_3 g2b_3 g89_3 g7_3 VSTORE VSS scbc_nand2 wn={0.84*8} wp={1*8}
XS7_3 FLY1B g7_3 VIN VSS sky130_fd_pr__nfet_01v8_lvt W={8*WSW_N_UNIT} L={LSW}
XS8_3 b2 g89_3 FLY1T FLY1T sky130_fd_pr__pfet_01v8_lvt W={8*WSW_P_UNIT} L={LSW}
XS9_3 b3 g89_3 t2 t2 sky130_fd_pr__pfet_01v8_lvt W={8*WSW_P_UNIT} L={LSW}
XH_3 SW3 PH2 g10_3 vhi VSS scbc_hinv m=8
XS10_3 t3 g10_3 VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt W={8*WSW_P_UNIT} L={LSW}

.ends scbc
