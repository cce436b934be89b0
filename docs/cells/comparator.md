# comparator — design notes

`.subckt comparator VSTORE VSS IBIAS_CMP INP INN FIRE DOUT` (netlist/comparator.spice). DOUT = 1 when INP > INN.
DOUT holds until the next rising edge of FIRE.

## Topology
This is a mirrored double-tail dynamic comparator. It uses no bias current.
- **Stage 1, dynamic PMOS preamp.** The tail is a pfet_01v8 0.42/4 switched by FIREB. The input pair is
  pfet_01v8_lvt **160/2 µm**. While FIRE is low, nfet resets hold the drains DIP/DIN at 0. While FIRE is high,
  each drain integrates upward at a rate set by its side's current.
- **Stage 2, latch.** P3/P4 are pfet lvt 8/1 gated by DI, and hold OUTP/OUTN high. The cross-coupled core is
  lvt: pfets 2/0.5 and nfets 6/1. Its tail is two regular-Vt nfets 1/1 in parallel, one gated by DIP and one
  by DIN.
  - The tail conducts only once DI passes Vtn. So P3/P4 and the latch do not fight while the preamp integrates.
  - There is no FIRE-gated tail and no crowbar current. This matters because at ss −20 °C / VCM 0.9 V
    the integration lasts ~40 µs.
  - The two tail devices share the LT node, so their mismatch is only common-mode.
- **After a decision.** A NAND/inverter (DONE), plus pull-ups in series with a FIREB-gated pfet, drives both DI
  fully to VSTORE. This shuts P3/P4 and the pair off for the rest of the FIRE pulse.
- **Output.** A NAND SR latch and an inverter give DOUT. A dummy inverter balances the load.
- **IBIAS_CMP is not used.** The pin ends on the gate of one pfet_01v8 0.42/0.5, whose S/D/B are on VSTORE.
  - The cell therefore draws nothing from the bias source.
  - A real mirror output feeding the pin saturates at the rail. The benches model it like that: 5 nA ×
    (1 − exp(−(V_rail − V_pin)/50 mV)), on its own rail VDDB.
  - An ideal 5 nA source into a bare gate has no DC solution.
- **Device choice for leakage.** Some devices are OFF between decisions and sit in a VSTORE→VSS path: the FIRE
  inverter, the preamp tail, the DI resets, the latch tail, the DONE logic, the pull-ups, the SR latch and the
  buffers. All of these are regular-Vt pfet_01v8/nfet_01v8.
  - lvt is kept only for the input pair, P3/P4 and the latch core. Each of these is behind a regular-Vt off
    device between decisions.
  - An all-lvt cell draws 11.7 nA static (with the 5 nA pin diode counted as well).
- **Why the input pair is lvt:** the inputs reach 0.9 V. A regular pfet_01v8 would be cut off there.

Kit MC (pfet pairs at 20–200 nA, diode-connected):
- σ(ΔVgs): pfet_01v8_lvt 4/1: 7.8 mV; 40/1: 2.1 mV; 20/2: 2.4 mV.
- For comparison, pfet_01v8 4/1: 4.1 mV.
- `m=` does not average mismatch, so each device is drawn as one wide instance.

Sizing variants: tt 27 °C, VCM 0.6, seeds 1–10, scratch decks of netlist variants.
**Warning:** resizing changes the model bin, so a given seed does not keep the same draw across variants.
| variant | σ (n=10) |
|---|---|
| as drawn | 1.00 mV |
| pair 640/2 | 0.81 mV |
| latch core ×2 W | 0.93 mV |
| P3/P4 32/1 + latch core ×2–4 area | 1.95 mV |
| P3/P4 2/1, latch tail 2/0.5 (n=20) | 1.65 mV |
| P3/P4 4/1, latch tail 1/0.5 | 1.19 mV |

From the first two rows, the pair gives ≈ 0.7 mV of the 1.0 mV and the rest of the cell ≈ 0.7 mV.

## Simulation notes
- **Latch needs small steps.** The latch must regenerate on steps of a few ns. With tmax ≈ 50 ns, the
  trapezoidal rule parks it on its balance point.
  - Checked: the power bench without the breakpoint source gave 3 wrong decisions out of 5, and 56 nW from a
    half-latched state.
  - With the breakpoint source it gave 0 wrong decisions and 0.84 nW.
- **How each bench keeps steps small:**
  - The offset bench uses tmax 3 ns.
  - The power bench keeps tmax at 50 ns. It adds a dummy PWL source (VBK, repeated every 1 ms with `r=0`) whose
    2 ns breakpoints cover the 2 µs after each FIRE edge.
- **Power bench checks.** It reads DOUT back after each of its 5 decisions and prints `comparator_errors`.
- **Offset bench probe.** The offset bench first runs a probe decision at 2 mV.
  - If the probe has not decided within 1.2 µs, every time in the bench is stretched ×50. This is printed as
    `comparator_time_scale`.
  - Only ss −20 °C / VCM 0.9 V needed the stretch.
- **MCONLY=1:** instance B (the 3.3 pF-cap kickback instance) is not fired during the offset search.

## Measured (schematic view, from runs under build/runs/ via `python -m ceripple run`)
Power bench conditions: one decision per 1 ms, 5 mV differential input, FIRE high 10 µs, VCM 0.6.
- Power counts only VSTORE current. The bias source is on its own rail and is not counted.
- Static is the average i(VDD) over 0.3–0.95 ms and 4.3–4.95 ms (the larger of the two).
- The bench sets gmin to 1e-16 S: at ngspice's default (1e-12 S per junction) the simulator's conductances
  were most of the static figure.

Static current (row comparator_static), CI's run (docs/datasheet.md, the run of 9a65132, 2026-12-17): tt 27
2.28 pA, ff 85 34.1 pA, ss −20 3.31 pA. The table below is an older run (2026-12-16, at the default gmin): its
power and energy columns stand as measured then, its static column was the simulator's gmin (26 / 59 / 20 pA)
and is not the cell's.

| corner | power @1 dec/ms | energy/decision | static (VSTORE), 2026-12-16, default gmin | errors |
|---|---|---|---|---|
| tt 27 | 0.84 nW | 0.84 pJ | (26 pA) | 0/5 |
| ff 85 | 2.85 nW | 2.8 pJ | (59 pA) | 0/5 |
| ss −20 | 0.42 nW | 0.42 pJ | (20 pA) | 0/5 |

At one decision per 32 ms, this is ≈ 0.1 nW at ff 85.

Offset bench, nominal (no mismatch):
| corner, VCM | offset | delay @1 mV | kickback diff (peak) | kickback single-ended | held diff |
|---|---|---|---|---|---|
| tt 27, 0.6 | 6 µV | 457 ns | 0.16 mV | 24 mV | −35 µV |
| ss −20, 0.6 | 6 µV | 764 ns | 0.05 mV | 4.6 mV | −9 µV |
| ff 85, 0.6 | −6 µV | 336 ns | 0.27 mV | 72 mV | 6 µV |
| ss −20, 0.3 | 6 µV | 626 ns | 0.25 mV | 46 mV | −1 µV |
| ss −20, 0.9 | −6 µV | **37 µs** | 0.04 mV | 1.3 mV | 0 |
| ff 85, 0.9 | 6 µV | 435 ns | 0.34 mV | 16 mV | 98 µV |
| ff 85, 0.3 | **1.5 mV** | **no valid decision** | 0.17 mV | 161 mV | 0 |

The offset resolution is ±6 µV (an 11-step search over ±12 mV).

Mismatch MC, offset-only mode, VCM 0.6, seeds 1..n:
| corner | n | mean | σ | worst abs |
|---|---|---|---|---|
| tt 27 | 30 | 0.13 mV | 1.09 mV | 2.29 mV |
| ss −20 | 10 | 0.39 mV | 0.93 mV | 1.94 mV |
| ff 85 | 10 | 0.45 mV | 1.37 mV | 2.31 mV |

## Post-layout (extracted view)
Nominal offset, tt 27 °C, VCM 0.6, `MCONLY=1` (`bash signoff/pex.sh comparator`, then `python -m ceripple run
benches/tb_comparator_offset.spice ... --view pex`):
| view / layout | offset | time scale |
|---|---|---|
| schematic | +0.006 mV | 1 |
| pex, old layout (chunks AAAA BBBB, internal nets unlabelled) | +11.4 mV | 1 (probe failed) |
| same pex, OUTP/OUTN aliased by hand (scratch copy) | +0.80 mV | 50 |
| old layout, internal nets labelled (complete coupling caps) | −0.81 mV | 50 |
| **ABBA ABBA pair, labelled (current generator)** | **−0.11 mV** | 50 |

- The +11.4 mV was mostly a measurement artefact. The extracted DI nodes carry ~115–250 fF of wiring, so the
  preamp integrates ~2.5× slower and the latch has not finished at 1.3 µs. The bench's probe reads `xa.outp`,
  which did not exist in the unlabelled pex netlist. The ×50 stretch therefore never happened and DOUT was read
  before the decision. Once the nodes are named, the probe stretches time (×50 at tt 27 °C in pex).
- Without labels, the extraction also dropped the coupling caps of internal nets (DIP 114 fF instead of ~250 fF).
- With complete caps, the residual from the AAAA BBBB placement was −0.81 mV. The common-centroid pair brings it to −0.11 mV.
- Sensitivity (schematic + 1 fF on DIN): +0.51 mV/fF. DI cap matching is therefore the critical term.
  Extracted total on DIP/DIN now: 249.1 / 250.7 fF.
- At tt 27 °C the pex view needs the ×50 time stretch (decision > 1.2 µs), whereas the schematic does not. Delay and
  kickback on pex have not been re-measured.

## Known open issues
- **ff 85 °C, VCM 0.3 V fails.**
  - The pair's source (TAIL) sits only ≈ 0.3 V + Vsg ≈ 0.7 V. The latch trips when DI ≈ 0.7 V.
  - DIP/DIN therefore run into TAIL before the trip. The pair leaves saturation and the differential on DI
    collapses from ≈ 4 mV to 0.
  - The decision is then random: the nominal offset is 1.5 mV, and DOUT does not follow a ±1 mV overdrive.
  - A lower trip point fixes it: P3/P4 2/1 with a latch tail 2/0.5 decides at ff/0.3 (264 ns) but gives
    σ = 1.65 mV (n=20) at tt.
  - The change that fixes it: a trip point that tracks TAIL, or an NMOS pair for the low range.
  - ss −20 °C / 0.3 V is fine.
- **ss −20 °C, VCM 0.9 V is slow.** The decision takes ≈ 37 µs because the pair has |Vgs| ≤ 0.3 V there.
  FIRE must stay high longer than that; the 10 µs FIRE of the power bench would not be enough at this corner.
- **σ at ff 85 (1.37 mV, n=10) has little margin** against the 1.5 mV limit. tt (1.09 mV, n=30) meets it.
  The spec's 200-seed MC has not been run.
- **Common-mode kickback is large at low VCM:** 161 mV single-ended at ff/0.3 and 72 mV at ff/0.6. This is the
  pair's channel charge. It returns when FIRE falls (held CM ≤ 0.5 mV). The differential kickback is
  ≤ 0.34 mV everywhere.
