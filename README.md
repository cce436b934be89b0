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
- `monitor`: DRC/LVS clean. The divider/sequencer miscount that made earlier figures untrustworthy is
  a simulator artefact at long steps across clock edges; the benches now drive the monitor with 1 ns
  phases plus a breakpoint train around each edge (`benches/lib/edgesteps.spice`) and check their own
  count (docs/cells/monitor.md, "Divider and tolerances"). Valid runs this session, tt 27 °C:
  CDS residual −0.05 mV with a planted 5 mV offset (limit 2 mV), gain 0.190 per measurement
  (floor 0.1); transfer at 1–40 µA counted cleanly, monitor_linearity 0.35 %FS (limit 3 %FS).
  Not yet: ff/85 CDS stops with "timestep too small" at the planted-offset source, ss/ff transfer runs
  timed out on a loaded machine, and one CDS run is 27 min, so the CDS rows (and with them the
  monitor's planted-fault tests) are `make signoff` only; run by hand this session, the C_S/4 fault
  was caught (gain 0.045 against the 0.1 floor). Power at 1.2 V with the real converter: earlier
  sessions measured 32.7 nW at 1 µA and 114 nW at 40 µA (FAIL against 60 nW: the always-clocked
  sequencer flops, docs/hand_analysis.md section 9); re-run this session at 40 µA: 113.9 nW (FAIL,
  1008 s a run); the 1 µA run (mppt_overhead) timed out at 900 s.
- Top-level decision (`tb_ceripple_decision`, stand-in converter + real monitor + comparator): with the
  1 ns phases the run stops with "timestep too small" at the first clock edge (trouble node the idle
  comparator's supply branch), so the decision rows are not measured; earlier hand runs (100 ns
  phases) are void, their sequence was not checked. `make signoff` only.
- `coldstart`: see docs/cells/coldstart.md for the current state (honest FAIL unless stated there).
- Area 0.168 mm² (drawn monitor/comparator bounding boxes + netlist estimates): FAIL against 0.12 mm².
