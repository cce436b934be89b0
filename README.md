# ceripple

A SkyWater SKY130 harvester IP block for mm-scale sensor nodes: two tiny solar cells (0.25–0.45 V, 1–40 µA)
charge a 1.2 V store through an integrated 1:4 series-parallel switched-capacitor boost converter (`scbc`),
with maximum-power-point tracking by ripple sensing (`monitor`: a sampling capacitor across a flying capacitor
and a CDS switched-capacitor integrator; `comparator`: PMOS-input preamp + clocked latch) and a native-device
cold-start oscillator (`coldstart`). Top cell: `ceripple`.

## Quick start (fresh machine, `$PDK_ROOT` pointing at the kit, ngspice/magic/netgen/klayout/bc installed)

```
make signoff
make test
```

`make signoff` is the main job: install, sizing report, layout with DRC/LVS/PEX, full-form benches at every
corner with the full Monte Carlo, the planted faults, the full check and `docs/datasheet-full.md`. It fails while
`spec/unmet.yaml` holds an entry short of three recorded attempts and an analysis. `make test` is CI (`.ci/run`): unit and sign-off tests, the short-form benches
at every corner of every row (typical and the extremes, a short fixed-seed Monte Carlo; the top-level rows,
which simulate the whole `ceripple` netlist, at typical), **except what `spec/unmet.yaml` marks `ci: false`**:
today the three decision rows (decision_ok, decision_delta, decision_dmin: `tb_ceripple_decision` is ~55 CPU-min
a run, so no CI run gives their figure; make signoff runs them), mppt_overhead (the power bench at 1 uA, ~270
CPU-s a corner, past CI's budget beside the rest) and the extracted views of the monitor, the comparator and the
cold start. monitor_power runs in CI at 40 uA on the divider cut to D = 8, an upper bound of the design's power
that does not hold the five divider stages it removes (a fault drawing power there shows in make signoff only). Also in CI: the converter's rows
on its extracted layout (every cell is laid out and signed off in the unit step), every planted fault,
and the checker, which writes `build/datasheet.md` and holds the committed `docs/datasheet.md` to this
run's figures. After it `.ci/run` also runs `make cases`, the shared damage
cases (`../shared/cases/`, expectations in `tests/cases/shared_cases.yaml`): each patch, applied to a copy of the
tree, must fail its rows through a measured figure (or its bench's own check of the circuit, never a tool that
could not run), and the unpatched design must pass them or stand on the unmet list; the LVS case
(`c-lvs-damage`) instead gives each damaged schematic the LVS verdict its change and the kit's netgen tolerance
call for (docs/signoff.md, LVS). `make signoff` and `make test` print the unmet list, with its length by kind, at their end.
`make help` lists every target; `make release` refuses to tag while the list blocks a release. Every ngspice
run is limited by counts (a step budget per transient, a CPU-time backstop), never by wall-clock seconds.

## Where things are
- `spec/ceripple.yaml` — the specification table (the one place limits live), pins, conditions, and the
  inventory of everything else it names (views, benches, planted faults, next-release features).
- `spec/unmet.yaml` — the one list of what is not yet met or built (the checker's only exception).
- `netlist/` — one subcircuit per cell (LVS source of truth); `netlist/params.spice` — sizes owned by `make size`.
- `benches/tb_<cell>_<what>.spice` — ngspice benches; the runner contract is in `docs/flow.md`.
- `ceripple/` — hand model (`model.py`), sizing, runner (`spice.py`), bench driver (`sim.py`), checker (`check.py`).
- `layout/`, `signoff/` — Magic Tcl layout and DRC/LVS/PEX scripts.
- `docs/hand_analysis.md` — equations, numbers, and the frozen limits; `docs/datasheet.md` — the CI form's figures.
- `views/ceripple.lef` — the block's LEF abstract (pins with their layers and shapes, its drawn size), written
  from the signed-off layout by `make lef`.
- Reference documents — cited by title and section (e.g. "Power Management Circuits for Miniature Sensor
  Systems, §3.2"); `make refs` copies them unchanged into `build/references/` (not in the repository).

## Pins that differ from what their names suggest
- `IBIAS_CMP` **takes no DC current.** The comparator is dynamic and needs no bias (its row comparator_static
  asks for no static current), and the pin ends on the gate of one pfet. A current-source output from VSTORE
  in the pin table's range (2–10 nA) saturates at VSTORE and delivers nothing. With no source, tie the pin
  to VSTORE. An ideal current source without compliance has no operating point on this pin.
  `tests/test_pins.py` measures this (tests/cases/tb_unit_ibias_cmp.spice): tied to VSTORE, the pin takes
  0 A, and the cell decides ±5 mV both ways.
- `IBIAS_MON` takes its 2–10 nA into a diode-connected nfet to VSS. The pin sits at 0.23–0.44 V over the
  range and the corners (tt 0.31–0.37, ff 85 0.23–0.30, ss −20 0.38–0.44 V), so a source from VSTORE needs
  0.76 V of compliance. `tests/test_pins.py` measures it at tt, at both ends of the range.

The pin table (`spec/ceripple.yaml` `pins:`), `docs/flow.md` and the datasheet's pin section say the same.

## Status
What the block meets is what the checker says, nowhere else:
- `docs/datasheet.md`: the CI form's table, committed: every row at every corner `make test` runs, PASS / FAIL /
  UNMET with its number and margin, and the commit the figures were simulated at (written by `make datasheet`
  after `make test`; the figures at full precision in `docs/datasheet.json` beside it). The rows CI does not
  run (`ci: false` on the list) have no figure there. Every CI run compares it with its own figures
  (`build/datasheet.md`): a committed figure more than 1 % from this run's leaves the inventory view
  `ceripple/datasheet` not built, so a datasheet left behind by a change fails CI until it is written anew
  and committed. `docs/datasheet-full.md` is make signoff's table (full form, full Monte Carlo); no full run
  has been made, so it does not exist yet.
- The block's hand-over views are items of the specification's inventory like the cells' layouts:
  `ceripple/lef` (built when `views/ceripple.lef` is the LEF of today's layout, its pins those of the pin
  table with their directions and uses), `ceripple/datasheet` (above) and `ceripple/model`, a behavioural
  model of the block's pins, which is not built and stands on `spec/unmet.yaml`.
- `spec/unmet.yaml`: the one list of what is not yet met or not yet built: rows (with corners, last value),
  views, benches, planted faults and features, each with its reason and the change expected to close it
  (`make unmet` prints it, with its length by kind). A row not on the list must pass in CI, and an inventory
  item not on it must be built, on this run's evidence.
- Engineering reasons (limits, corners, bench forms) live in `docs/hand_analysis.md`; cell notes in `docs/cells/`.
