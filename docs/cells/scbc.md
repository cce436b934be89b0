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

## Clock and CLK duty — needs the lead's attention
PH1 follows CLK high, PH2 CLK low (two NOR gates cross-coupled through 4-inverter L=1 µm delay chains,
then AND with EN). **CLK must be high for ¾ of the period.** The source is a current source: in PH1 it
must supply 3 caps, in PH2 one. With 50 % duty the charge mismatch per cycle (= Iout·T) has to go into an
input cap: at 40 µA, 1 MHz that needs ~200 pF for 50 mV; with 5 pF VIN is pushed into the cell diode in
PH2. Measured (tt, 40 µA, CODE 15, 1 MHz): 50 % duty e2e 0.41 → 75 % duty e2e 0.63.
(Alternative, if the oscillator cannot give 75 %: CLK at 2·f_sw and a ÷2 in this cell.)

## Switch drive (every gate swings 1.2 V about the level its switch conducts at)
- S4–S6 (to VSS): nfet_01v8_lvt, gate 0/1.2 V from VSTORE logic.
- S10 (to VSTORE): pfet_01v8_lvt, bulk VSTORE, gate 1.2/0 V.
- S1–S3, S7 (conduct at VIN): nfet_01v8_lvt with gate 0/1.2 V from VSTORE logic (level shift off
  VSTORE): Vgs = 1.2−VIN = 0.75–0.9 V. A bootstrap would need refresh devices outside 0..1.8 V.
- S8 (at 2VIN) and S9 (at 3VIN): pfet_01v8_lvt, AC-coupled (`scbc_boot`): MiM coupling cap 5×5·m µm from
  the NAND(PH2,SWk) output to the gate, cross-coupled pfet refresh pair referenced to the switch's upper
  terminal (T1/T2, also its bulk), so gate = Tk−1.1 V (on) / Tk (off). Refresh side clocked by PH2 for
  every segment so disabled segments cannot drift (a gated keeper was tried: 1.9 V gate stress).
- Segments: 1,2,4,8 × WSW_N_UNIT / WSW_P_UNIT at LSW; segment k only gets edges when SWk=1.
- Logic uses standard-Vt nfet_01v8/pfet_01v8: pfet_01v8_lvt leaks 0.7 nA/µm at 1.2 V (measured); with lvt
  logic the sleep leakage was 94 nA, with standard-Vt 0.067 nA.

## EN low
PH1=PH2=0: all switches off. Store → source path is S10 (off, Vsd≈0) in series with S3 (off).

## Measured (see final table in the lead's report; benches tb_scbc_efficiency / _leakage / _stress)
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
