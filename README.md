# ceripple

A SkyWater SKY130 harvester IP block for mm-scale sensor nodes: two tiny solar cells (0.25–0.45 V, 1–40 µA)
charge a 1.2 V store through an integrated 1:4 series-parallel switched-capacitor boost converter (`scbc`),
with maximum-power-point tracking by ripple sensing (`monitor`: a sampling capacitor across a flying capacitor
and a CDS switched-capacitor integrator; `comparator`: PMOS-input preamp + clocked latch) and a native-device
cold-start oscillator (`coldstart`). Top cell: `ceripple`.

## Quick start (fresh machine, `$PDK_ROOT` pointing at the kit, ngspice/magic/netgen installed)

```
make signoff
make test
```

`make signoff` is the main job: install, full-form benches at every corner and Monte Carlo, DRC/LVS/PEX,
strict check (NOT MEASURED fails), datasheet. `make test` is the CI short form: unit tests, short-form benches
at typical and extreme corners with a short fixed-seed Monte Carlo, the planted faults, and the checker
(failing on any FAIL of a cell marked `status: meets_spec`). `make help` lists every target.

## Where things are
- `spec/ceripple.yaml` — the specification table (the one place limits live), pins, conditions.
- `netlist/` — one subcircuit per cell (LVS source of truth); `netlist/params.spice` — sizes owned by `make size`.
- `benches/tb_<cell>_<what>.spice` — ngspice benches; the runner contract is in `docs/flow.md`.
- `ceripple/` — hand model (`model.py`), sizing, runner (`spice.py`), bench driver (`sim.py`), checker (`check.py`).
- `layout/`, `signoff/` — Magic Tcl layout and DRC/LVS/PEX scripts.
- `docs/hand_analysis.md` — equations, numbers, and the frozen limits; `docs/datasheet.md` — last results.

## Status (2026-12-16, session 12; the datasheet holds the last run's figures)
- `scbc`: meets its rows at tt 27 / ss −20 / ff 85 (conversion 63–81 %, end-to-end 45 % at 1 µA and 58–74 % at
  10–40 µA, sleep leakage ≤ 1.25 nA, switch stress 1.70 V); `status: meets_spec`, held by the ratchet.
- `comparator`: offset σ 1.07 mV (30-seed MC, tt), kickback ≤ 0.27 mV, static ≤ 59 pA. DRC/LVS clean; the
  layout draws the input pair common-centroid (ABBA ABBA) and labels every net, and the extracted view's
  nominal offset is −0.11 mV (schematic +0.006 mV); extracted MC not yet run (docs/cells/comparator.md).
- `monitor`: DRC/LVS clean (regenerated with this session's clock gate on the sequencer flops). The benches
  drive the monitor with 1 ns phases plus a breakpoint train around each edge and check their own count
  (docs/cells/monitor.md). Session 12: the "timestep too small" stops of the ff CDS, power and decision
  decks came from abstol = 1e-15 (branch currents of ideal sources on gates); the benches now use 1e-12 and
  the tt CDS figures are unchanged: residual −0.053 mV with a planted 5 mV offset (limit 2 mV), gain 0.1895
  per measurement (floor 0.1), sequence errors 0. The CDS rows stay `make signoff` only (one run ~27 min on
  a free core; 95 % of its time points sit in the edge breakpoint trains). monitor_linearity 0.35 %FS at tt
  is from session 11. ss/ff monitor rows: not measured (the ff CDS run reached its 5000 s limit on a shared
  machine this session).
- Planted faults in simulation are `make signoff` only (`make signoff` now runs tests/test_planted.py with
  CERIPPLE_SIGNOFF=1): the C_S/4 and tied-off-swap runs need the CDS bench, and the no-native cold-start
  run simulates the full 20 ms (6.3 ms after 1935 s here). By hand this session, a shortened CDS deck
  (N = 1, 4 reset cycles, 3 × 700 ps train; not committed) caught C_S/4: gain 0.045 against the 0.1 floor.
  CI keeps the layout faults (guard ring removed, device mis-sized, spacing cut) live.
- Monitor power (`tb_ceripple_power`, real converter, D = 256): session 11's 114 nW at 40 µA was, by that session's
  own later note, measured on a miscounting divider (qt every 4 cycles instead of every 128): void; the bench now
  checks its own count. The sequencer flops are clock-gated (docs/hand_analysis.md section 9). The
  D = 256 runs at 1 and 40 µA did not finish in 5000 s on the shared machine this session, so monitor_power
  and mppt_overhead are NOT MEASURED; both rows left the CI form (they only timed out there) and run in
  `make signoff` with a 2 h timeout. Upper bounds from the D = 8 derivation (hand runs, section 9):
  37.9 nW at 1 µA (under 60 nW), 106 nW at 10 µA, 239 nW at 40 µA (inconclusive there).
- Top-level decision (`tb_ceripple_decision`): the stand-in calibration ran at default tolerances and lost
  charge at KS = 1 (81.8 nW instead of 90.8 nW at 1 µA), which is why setting B sat 10.7 % instead of 3 %
  below A at 1 µA; fixed (docs/cells/ceripple.md). With abstol 1e-12 the chain runs through again: the one
  completed run (1 µA, ORDER 0, old calibration) decided correctly (+2.93 mV, Δ 10.69 %). The four runs with
  the corrected calibration hit the 3000 s row timeout on the loaded machine: decision rows NOT MEASURED.
  By hand afterwards, corrected calibration, 1 µA ORDER 0: Δ 2.06 %, +0.37 mV, **wrong decision** (the
  bench's 1 mV adverse comparator offset wins with N = 2 measurements a setting): an honest FAIL at 1 µA.
  40 µA ORDER 0: Δ 1.65 %, +9.08 mV, correct (dmin 0.33 %). Other orders/currents not run.
- `coldstart`: see docs/cells/coldstart.md for the current state (honest FAIL unless stated there).
- Area 0.178 mm² (this session) (drawn monitor/comparator bounding boxes + netlist estimates): FAIL against 0.12 mm².
