# scbc — fixed 1:4 series-parallel SC up-converter (VIN → VSTORE 1.2 V)

`.subckt scbc VIN VSTORE VSS CLK EN SW0 SW1 SW2 SW3 PH1 PH2 FLY1T FLY1B` (netlist/scbc.spice)

## Topology
Three flying caps C1..C3 (each CF_M × `cap_mim_m3_1` CF_W×CF_L = 43.0 pF, measured), ten switches.

| phase | switches closed | node levels |
|---|---|---|
| PH1 (charge, parallel) | S1–S3: Tk→VIN, S4–S6: Bk→VSS | Tk = VIN, Bk = 0 |
| PH2 (deliver, series) | S7: VIN→B1, S8: T1→B2, S9: T2→B3, S10: T3→VSTORE | VSTORE = VIN + 3Vc |

FLY1T/FLY1B = T1/B1. Input decoupling: 4 × (25×25 µm) MiM ≈ 5.1 pF, 2,500 µm² (only holds VIN
through the non-overlap dead time).

MiM plates: c0 = top, c1 = metal3 bottom (magic extraction order). Both plates of a flying cap swing by
the same k·VIN, so bottom-plate loss is equal either way; the metal3 plate goes on Bk (lower potential; for
C1 it is driven only from VIN/VSS switches, so its parasitic charge does not pass through other caps or
disturb the FLY1T/FLY1B ripple the monitor samples). NB: the kit model has no bottom-plate capacitance,
so that loss (~0.6 %·C·ΔV²·f) is NOT in the simulated figures below.

## Clock and CLK duty
PH1 follows CLK high, PH2 CLK low (two NOR gates cross-coupled through 4-inverter L=1 µm delay chains,
then AND with EN). **CLK must be high for ¾ of the period.** The source is a current source: in PH1 it
must supply 3 caps, in PH2 one. With 50 % duty the charge mismatch per cycle (= Iout·T) has to go into an
input cap: at 40 µA, 1 MHz that needs ~200 pF for 50 mV; with 5 pF VIN is pushed into the cell diode in
PH2. Measured (tt, 40 µA, CODE 15, 1 MHz): 50 % duty e2e 0.41 → 75 % duty e2e 0.63.
(Alternative, if the oscillator cannot give 75 %: CLK at 2·f_sw and a ÷2 in this cell.)

## Switch drive (revised for ff 85 °C; every off pfet now has a reverse Vgs)
- S4–S6 (to VSS): nfet_01v8_lvt, gate 0/1.2 V from VSTORE logic.
- S1–S3, S7 (conduct at VIN): nfet_01v8_lvt, gate 0/1.2 V from VSTORE logic: Vgs = 1.2−VIN = 0.75–0.9 V on,
  −VIN (S1–S3) or 0 (S7) off. nfet_01v8_lvt leaks < 1 nA per segment at ff 85 °C there (measured), no fix needed.
- S8 (at 2VIN), S9 (at 3VIN): pfet_01v8_lvt, bulk on the upper terminal, gate **straight from 1.2 V logic**
  (0 on / 1.2 off). Off (PH1, terminals at VIN / 0): Vgs = +0.75..0.9 V. On: |Vgs| = 2VIN / 3VIN.
  No AC-coupled gate (`scbc_boot`, gate Tk−1.1 / Tk): its off state is Vgs = 0.
- S10 (to VSTORE): pfet_01v8_lvt, gate driven from `scbc_hinv` = NAND(PH2, SWk) on a pumped rail **vhi ≈ VIN+1.15 V**
  (1.58–1.59 V measured at 40 µA): off Vgs = +0.35..0.4 V. vhi pump: 2.5 pF MiM (h) kicked by an inverter on
  PH1, h clamped to VIN by an nfet in PH1, pfet rectifier to a 2.5 pF reservoir; EN low ties vhi to VSTORE.
  Referenced to VIN, not VSTORE, so vhi ≤ 0.45+1.2 V stays below 1.8 V.
- Sequencing (gate delays after a PH2 edge): S10 +1 on both edges; S8/S9 +3 (INV of AND(PH2,SWk), weak pull-up
  so they open slowly); S7 closes at +2 and opens at +4 (NAND(g2b, g89)). Closing: the column hangs from VSTORE
  first (no 4·VIN peak on t3). Opening: S10 first while S9/S8/S7 still tie the column to VIN's decoupling, S7 last.
  Tried and measured: S8/S9 off the first NAND with S10 later → t3 = 1.62 V (tt 40 µA); S7 opening first → 1.90 V;
  S8/S9 together with S10 → 1.72 V; S8/S9 fast (wp 2 µm/unit) → 1.78 V; now 1.70 V. The kit MiM model has no
  bottom-plate capacitance, so the floating column has almost no capacitance to ground in simulation.
- Logic uses standard-Vt nfet_01v8/pfet_01v8 (pfet_01v8_lvt leaks 0.7 nA/µm at 1.2 V).

## Why every off pfet needs a reverse Vgs: ff 85 °C with Vgs = 0 off-pfets (measured, scratch deck with a 0 V ammeter on every switch segment, 10 µA, 375 kHz, CODE 7)
Average current of each switch over the PH1 / PH2 / dead-time windows showed two Vgs = 0 off-pfet paths:
- **S10**, gate at VSTORE when off, Vsd = 1.2−VIN = 0.85 V during PH1 (¾ of the period): −0.26/−0.41/−0.46/−0.88 µA
  for segments 0..3 (segment 3 disabled at CODE 7 but leaking most: 12 µm) = **2.0 µA from the store into t3**,
  against 1.96 µA delivered in PH2. ≈ 0.1 µA/µm for pfet_01v8_lvt at ff 85 °C, Vgs = 0.
- **S8, S9** (AC-coupled gate = upper terminal when off): 1.1 µA each in PH1 from T1/T2 (= VIN) to B2/B3 (= 0 via S5/S6),
  i.e. 2.2 µA of the 10 µA source dumped to ground.
- nfets, dead-time currents and the non-overlap were fine (S7 in PH1 and S4 in PH2: < 3 nA per segment).
After the fix (first version of it: S8/S9 from the NAND, S10 on vhi) the same deck gave ≤ 1.3 nA per S10 segment and
≤ 0.35 nA per S8/S9 segment in PH1, P_store +2.4 µW (was −0.56 µW).
Cost elsewhere (not separated): S8's on-drive fell from 1.1 V to 2·VIN, and the extra drivers, the vhi pump and the
slower S8/S9 opening add store-side charge per cycle: ss −20 °C 40 µA eff_conv 0.685 → 0.632, tt 10 µA 0.795 → 0.790.

## EN low
PH1=PH2=0, vhi = VSTORE: all switches off. Store → source path is S10 (off, Vsd≈0) in series with S3 (off).

## Measured (this revision; runner `python -m ceripple run`, FSW = 3.75e10·ISRC, CLK 75 % high, ideal 1.2 V store)
Efficiency bench: 40 cycles, P_store averaged over cycles 25–40; scbc_settle = |P(25–40) − P(10–25)|/P.
| corner | T °C | ISRC | FSW | CODE | eff_conv | eff_e2e | VIN V | P_store µW | settle |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1 µA | 37.5 kHz | 1 | 0.805 | 0.448 | 0.321 | 0.108 | 0.15 % |
| tt | 27 | 10 µA | 375 kHz | 7 | 0.790 | 0.734 | 0.340 | 2.35 | 0.01 % |
| tt | 27 | 40 µA | 1.5 MHz | 15 | 0.680 | 0.596 | 0.365 | 9.41 | 0.06 % |
| ss | −20 | 1 µA | 37.5 kHz | 1 | 0.813 | 0.445 | 0.322 | 0.107 | 0.15 % |
| ss | −20 | 10 µA | 375 kHz | 7 | 0.762 | 0.724 | 0.354 | 2.31 | 0.01 % |
| ss | −20 | 40 µA | 1.5 MHz | 15 | 0.632 | 0.579 | 0.396 | 9.15 | 0.02 % |
| ff | 85 | 1 µA | 37.5 kHz | 1 | 0.733 | 0.406 | 0.320 | 0.098 | 0.94 % |
| ff | 85 | 10 µA | 375 kHz | 7 | 0.787 | 0.727 | 0.336 | 2.32 | 0.00 % |
| ff | 85 | 40 µA | 1.5 MHz | 15 | 0.685 | 0.590 | 0.356 | 9.32 | 0.03 % |
(before the fix, ff 85 °C: 10 µA P_store −0.56 µW; 40 µA eff_conv 0.41–0.48; 1 µA the store fed the cell 2.8 µA.)
The ff 85 °C / 1 µA settle figure is window noise, not drift: 10-cycle averages over 100 cycles scatter ±1 %
about 0.082 µW with no trend.

Sleep leakage (tb_scbc_leakage, EN low, code 15, op, gmin 1e-16 S): source dark, CI's run (docs/datasheet.md,
the run of 9a65132, 2026-12-17): ff 85 °C 1.17 nA, tt 27 °C 0.017 nA, ss −20 °C 0.0008 nA (an independent .op
of the converter with EN low gave 1.174 nA at ff 85 and 0.017 nA at tt). The lit source (10 µA) runs in make
signoff only and has no figure of today's bench: the 1.00 nA (ff 85) / 0.085 nA (tt) once written here came
from a run of 2026-12-16 at ngspice's default gmin (1e-12 S), which was most of the tt figure (the bench's
comment), as was that run's dark 0.091 nA.
Stress (tb_scbc_stress, 40 µA, 1.5 MHz, code 15, every terminal pair of every converter device incl. vhi pump and
drivers, last period): tt 27 °C **1.70 V**, ff −20 °C 1.68 V (limit 1.8 V); vhi max 1.59 V. Worst pair: t3 to VSS
(S3/S6 gate/bulk) when S8/S9 open. Margin is thin: t3's peak tracks VIN (0.36 V here).
`python -m ceripple sim --cell scbc --jobs 2` runs every scbc row; the verdict is the checker's (`docs/datasheet.md` holds CI's).

## Layout and the extracted view (layout/scbc.tcl; docs/signoff.md, "Layout generator")
Drawn from the netlist by the bank assembler's column floor plan: the 110 MiM units (3 × 34 flying, 4 input
decoupling, 2 pump, 2 vhi reservoir; 25 × 25 µm, `cap_mim_m3_1`, metal3 bottom plate on Bk) in a grid at the
right, nothing routed under the flying caps; a column of narrow banks at the left, one per group of devices that
share internal nets (the pump, each switch segment with its drivers, the clock core, each delay chain); one
n-well per pfet bulk net (VSTORE, vhi, FLY1T for S8, t2 for S9), each in its own tied n-tap ring. Design form
387 × 304 µm = 0.118 mm²; DRC 0 (Magic drc(full), KLayout), LVS clean from the GDS, guard rings closed, in CI.

**A sizing error the layout found.** The first extraction lost 16 points at 10 µA with the parasitic caps
removed: `m=` on the driver subcircuits (`scbc_and2 ... m=8`, `scbc_hinv ... m=8`) is their own sizing
parameter (W = 0.84·m, one device, as ngspice simulates it), but the netlist reader behind the layout and the
LVS reference took it as a copy count too, so segment 3's drivers were drawn 64× instead of 8×, and LVS, reading
the same list, passed. The reader now follows ngspice, and `tests/test_netlist_twin.py` holds every cell's flat
device list to ngspice's own `listing expand`.

**Extracted efficiency** (tt 27 °C, the rule's point: 375 kHz code 7 at 10 µA, 1.5 MHz code 15 at 40 µA; 40
cycles, the schematic's bench; measured 2026-12-17):

| view of the same layout | 10 µA | 40 µA |
|---|---|---|
| schematic | 79.0 % | 68.0 % |
| extracted devices only (parasitic caps removed) | 77.4 % | 65.9 % |
| extracted, first floor plan (logic wiring 1.35 pF) | 48.9 % | 34.0 % |
| **extracted (the pex view: C to substrate and coupling), column floor plan** | **56.7 %** | **43.2 %** |
| Magic's R+C file (not simulated, see below) | −24.0 % | −22.4 % |

Every pF switched at 1.2 V each cycle costs ~0.54 µW at 375 kHz, 18 % of the 3 µW the cell gives at 10 µA: the
logic and gate wiring (0.79 pF), the pump nodes h/xp (0.29 pF, 0.23 of it the pump cap's own plate coupling)
and the MiM bottom plates (~0.35 pF each on FLY1B, b2, b3) take ~22 points. At 1 µA the extracted converter
reads 40.7 % conversion, 23.3 % end to end. The rows are on spec/unmet.yaml on the extracted view; the cure is a
power stage drawn as tiles beside the cap array (drivers abutting their switches, logic in abutted cells, a short
pump), issue 23. The stress row passes on the extracted view (1.59–1.61 V against 1.8 V).

**Why the extracted view carries no resistance.** Magic's R+C flow (extresist with coupling extraction) ran the
converter backwards, and not through its resistors: scaled by 0.1 or 0.001, or with the flying nets' sub-nodes
merged, it still read −23.6 %. It writes each resistive net's capacitance twice: the coupling caps, and again
the whole net's capacitance as node caps to substrate (t2 4.37 pF against 2.25 pF; b2 to VSS 2.48 pF against
0.37 pF; PH2 133 against 75 fF), so the flying caps' plate-to-plate coupling (2.06 pF each, in parallel with the
MiM, harmless) became 2.1 pF to ground on each plate, charged and discharged every cycle. signoff/pex.sh
therefore writes the simulated view without resistance and keeps the R+C file beside it for the nets'
resistance (switch to the farthest flying-cap unit 150–380 Ω, against switch on-resistances of about a kΩ);
tests/test_signoff.py holds b2's capacitance to substrate to the kit's bottom-plate figure.

## Bench speed (tb_scbc_efficiency)
120 → 40 cycles, .ic on every cap node from the hand model (VIN, Tk = Vc, Bk = 0, h = Vc, vhi = Vc+1.1 V).
Settling study (10-cycle window averages over 100–150 cycles, tt 1/40 µA, ff 85 °C 1/10 µA): after the first 10
cycles P_store is flat within window noise (0.1–0.3 %, ±1 % at 1 µA). Integration: default trapezoidal kept —
method=gear moved P_store by 1.5 % (numerical damping), max step per/60 vs per/30 moved it < 0.1 %, per/15 0.1 %
and not faster (step count is set by the edges). 40 cycles instead of 120 take a run from ~17 s to ~8–13 s on
the same machine.

## Older measurements (previous revision, AC-coupled S8/S9, S10 gate at VSTORE) — superseded
Benches tb_scbc_efficiency / _leakage / _stress:
- tt 27 °C, 40 µA, 1.5 MHz, CODE 15: eff_conv 0.708, eff_e2e 0.607, VIN 0.355 V (P_mpp 15.8 µW at 0.45 V)
- sleep leakage tt 27 °C: 0.067 nA dark, 0.061 nA at 40 µA light
- switch stress tt 27 °C, 40 µA, 1.5 MHz, CODE 15: max |V| any terminal pair 1.42 V (gated-keeper
  version: 1.90 V, removed)

## Sweep (tb_scbc_efficiency, FSW = 3.75e10·ISRC, 120 cycles, average over last 40; CLK 75 % duty)
| corner | T °C | ISRC | FSW | CODE | eff_conv | eff_e2e | VIN |
|---|---|---|---|---|---|---|---|
| tt | 27 | 1 µA | 37.5 kHz | 1 | 0.634 | 0.352 | 0.320 |
| tt | 27 | 1 µA | 37.5 kHz | 3 | 0.354* | 0.179* | 0.314 |
| tt | 27 | 2 µA | 75 kHz | 1 | 0.799 | 0.639 | 0.331 |
| tt | 27 | 5 µA | 187.5 kHz | 3 | 0.818 | 0.756 | 0.334 |
| tt | 27 | 10 µA | 375 kHz | 7 | 0.795 | 0.731 | 0.334 |
| tt | 27 | 20 µA | 750 kHz | 7 | 0.763 | 0.688 | 0.350 |
| tt | 27 | 40 µA | 1.5 MHz | 15 | 0.708 | 0.607 | 0.355 |
| ss | −20 | 1 µA | 37.5 kHz | 1 | 0.871 | 0.791 | 0.330 |
| ss | −20 | 40 µA | 1.5 MHz | 15 | 0.685 | 0.505 | 0.374 |
| ff | 85 | 40 µA | 1.5 MHz | 15 | 0.406 | 0.379 | 0.345 |
| ff | 85 | 1 µA | 37.5 kHz | 1 | — | store discharges 2.8 µA | 0.240 |
(* not settled: pout changed 2× between the last two 40-cycle windows.)
At 1 µA (tt) the source's open-circuit voltage is only ~0.35 V and its MPP ~0.24 V, below the 0.30 V a 1:4
needs; at ff/85 °C VOC < 0.30 V and the store feeds back through S10 — the controller must hold EN low then.
