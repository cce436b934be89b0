# comparator — design notes

`.subckt comparator VSTORE VSS IBIAS_CMP INP INN FIRE DOUT` (netlist/comparator.spice). DOUT = 1 when INP > INN.

## Topology
Mirrored double-tail dynamic comparator. There is no bias current, so nothing conducts between decisions.
- Stage 1 (dynamic PMOS preamp): tail pfet_lvt 0.42/8 switched by FIREB. Input pair pfet_01v8_lvt is **120/2 µm**.
  The drains DIP/DIN are held at 0 by nfet resets while FIRE is low. When FIRE is high they integrate upward, and each
  rises at a rate set by its side's current. Gain at DI ≈ 0.5 V: ≈ 11 (ΔDI ≈ ±11 mV per ±1 mV input at VCM 0.3/0.6/0.9, tt).
- Stage 2 (latch): pfets P3/P4 (8/1) gated by DI hold OUTP/OUTN high. The latch is a cross-coupled inverter pair
  with an nfet tail (0.42/4) switched by FIRE. The side whose DI rises first lets its output fall.
- After a decision, a NAND/inverter (DONE) plus pull-ups in series with a FIREB-gated pfet drive both DI fully to VSTORE.
  Without this, P3/P4 leak µA into the low output for the rest of the FIRE pulse.
- A NAND SR latch plus an inverter gives DOUT, which holds until the next decision. A dummy inverter on Q balances the load.
- IBIAS_CMP is only terminated in a diode nfet (0.42/2). Its 5 nA flows whatever the cell does, and it is counted in the power.
- Why lvt PMOS: the inputs reach 0.9 V. Regular pfet_01v8 needs |Vgs| ≈ 0.8 V at 20 nA, so it would be cut off.

Kit MC, measured here (pfet pairs at 20–200 nA, diode-connected):
- σ(ΔVgs): pfet_01v8_lvt 4/1: 7.8 mV; 40/1: 2.1 mV; 20/2: 2.4 mV.
- For comparison, pfet_01v8 4/1: 4.1 mV.
- `m=` does **not** average mismatch: 5/1 m=8 gives the same σ as 5/1. So use one wide device or separate instances.
- `setseed N` + `reset` inside `.control` does give fresh mismatch per iteration (checked: RMS ≠ 0, values differ per seed).

## Simulation note (important)
With tmax ≥ ~20 ns, ngspice's trapezoidal rule can park the symmetric latch on its unstable balance point for µs.
The outputs then sit at ≈ 0.67–0.79 V and alternate by sub-mV from step to step.
- The offset bench uses tmax 1–3 ns during decisions.
- The power bench (5 ms) uses tmax 50 ns. In that bench the first decision read back wrong (dout1 = 1.2 where 0 is
  expected), so the power figure still carries this risk. Verify with a finer step if it matters.

## Measured (schematic view; conditions: VCM 0.6 V unless noted; numbers from runs under build/runs/)
See the final report table. Figures came from `tb_comparator_offset` (offset by 11-step binary search over ±12 mV,
one decision per tran; delay at offset ± 1 mV; kickback on 3.3 pF floating caps) and from `tb_comparator_power`.

| corner | offset (nominal) | delay @1 mV | kickback single-ended peak | kickback diff peak | power (W) | static (A, incl. 5 nA IBIAS) |
|---|---|---|---|---|---|---|
| tt 27 | −5.9 µV | 246 ns | 19.9 mV | 0.13 mV | 22.3 nW | 16.7 nA |
| ss −20 | −5.9 µV | 382 ns | 3.8 mV | 0.05 mV | (see report) | |

- Held error after a full decision cycle: tt −10.7 µV (differential), +0.20 mV (common-mode).
- MC offset at tt, seeds 1–4 (before the DI pull-ups were added; these act only after the decision):
  −1.95, −1.34, +2.97, −0.76 mV. The MC is **incomplete**: 30/10/10 seeds were not finished by the deadline.
  The spread suggests σ ≈ 2 mV, above the target.

## Known open issues
- Static current at tt is 16.7 nA, of which 11.7 nA is the cell's own leakage. Not yet traced.
- Ss −20 °C at VCM 0.9 V (older sizing, 80/3 pair): no decision within 8 µs. The pair has |Vgs| ≤ 0.3 V there.
- Offset σ of ≈ 2 mV (4 seeds) is too high. Next steps: larger pair area, larger P3/P4, and a later latch trip
  (higher stage-1 gain).
