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

## Status (2026-12-16; the datasheet holds the last run's figures)
- `scbc`: meets its rows at tt 27 / ss −20 / ff 85 (conversion 63–81 %, end-to-end 45 % at 1 µA and 58–74 % at
  10–40 µA, sleep leakage ≤ 1.25 nA, switch stress 1.70 V); `status: meets_spec`, held by the ratchet.
- `comparator`: offset σ 1.07 mV (30-seed MC, tt), kickback ≤ 0.27 mV, static ≤ 59 pA. DRC/LVS clean; the
  layout draws the input pair common-centroid (ABBA ABBA) and labels every net, and the extracted view's
  nominal offset is −0.11 mV (schematic +0.006 mV); extracted MC not yet run (docs/cells/comparator.md).
- `monitor`: **its transient figures are not trustworthy yet**: at the tolerances the benches need, ngspice 45
  jumps the divider's static flops to their other state between clock edges (docs/cells/monitor.md,
  "Divider and tolerances"); `tb_monitor_cds` now checks its own count and declares such runs INVALID.
  DRC/LVS clean; CDS works (residual 22.6 µV with a planted 5 mV offset; 0.176 V with the swap tied
  off, caught in CI); integrator gain row (monitor_gain ≥ 0.1, the decision's floor) catches C_S/4 in CI.
  Power at 1.2 V with the real converter: 32.7 nW at 1 µA (PASS), 114 nW at 40 µA (FAIL against 60 nW:
  the always-clocked sequencer flops, docs/hand_analysis.md section 9). monitor_linearity is not trusted yet
  and runs only in `make signoff`.
- Top-level decision (`tb_ceripple_decision`, stand-in converter + real monitor + comparator): written and
  run by hand at 1 and 40 µA; it is not yet a clean pass (calibration drift, order asymmetry, see
  docs/cells/ceripple.md); the rows run in `make signoff` only (30+ CPU-minutes a run).
- `coldstart`: see docs/cells/coldstart.md for the current state (honest FAIL unless stated there).
- Area 0.168 mm² (drawn monitor/comparator bounding boxes + netlist estimates): FAIL against 0.12 mm².
