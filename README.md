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
that does not hold the five divider stages it removes (a fault drawing power there shows in make signoff only);
that those stages count, 2^DIV_LOG2 = 256 converter cycles a measurement, CI checks on the divider as drawn
(row monitor_div_cycles, docs/cells/monitor.md). Also in CI: the converter's rows
on its extracted layout (every cell is laid out and signed off in the unit step), every planted fault,
and the checker, which writes `build/datasheet.md` and holds the committed `docs/datasheet.md` to this
run's figures. After it `.ci/run` also runs `make cases`, the shared damage
cases: every folder under `../shared/cases/` (expectations in `tests/cases/shared_cases.yaml`; a folder without an
entry there, or an entry without a folder, fails with one line naming it): each patch, applied to a copy of the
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

## Where the devices differ from the specification's device rule
The specification asks: "Switches and logic use nfet_01v8_lvt and pfet_01v8_lvt (L of 0.35 um)." The design
follows it only for
- scbc's power switches S1–S10 (lvt at L = LSW = 0.35 µm);
- the monitor's integrator transmission gates (`monitor_tg`);
- the cold start's ring and driver pfets, pump transfer pfets and supply header.

**The rest of the switches and logic are regular-Vt `nfet_01v8` / `pfet_01v8`**, mostly at L 0.15 (nfet) and
0.35 µm (pfet). This covers:
- the converter's clock, drivers and gate-boost devices: `scbc_inv`, `scbc_nand2`, `scbc_nor2`, `scbc_hinv`,
  `scbc_dinv`, XMCL, XMRC, XMSL;
- all the monitor's logic and clock gates: `monitor_inv`, `monitor_nand2/3`, `monitor_nor2`, `monitor_tgl`,
  `monitor_invs`;
- the sampling switches of C_S (`monitor_tgr`, at L 0.35);
- the comparator's FIRE inverter, resets, DONE logic, pull-ups, SR latch and buffers, and its tail;
- the cold start's detector, latch and output switch XOUT. Its ring nfets and detector inverters are lvt,
  but at L 1 or 4 µm.

The analog devices (the OTA and its bias, the comparator's input pair and latch core, the cold start's
natives) are outside the rule.

**The measured reason is leakage.** `tests/cases/tb_unit_ioff.spice` gives the off-current per µm of width
at Vgs = 0 and |Vds| = 1.2 V. `tests/test_devices.py` re-measures tt 27 and ff 85 against this table:

| device (W = 1 µm) | tt 27 | ff 85 | ss −20 |
|---|---|---|---|
| pfet_01v8_lvt, L 0.35 (the rule) | 2.4 nA | 274 nA | 1.52 pA |
| pfet_01v8, L 0.35 (the design's logic) | 0.0105 pA | 0.0889 pA | 0.0104 pA |
| nfet_01v8_lvt, L 0.35 (the rule) | 0.581 pA | 30.2 pA | 0.0149 pA |
| nfet_01v8, L 0.15 (the design's logic) | 0.142 pA | 22.6 pA | 0.0102 pA |
| nfet_01v8, L 0.35 | 0.0954 pA | 4.24 pA | 0.0109 pA |

- **The pfet decides it.** The rule's pfet leaks about 2·10^5 times the regular one at tt and 3·10^6 times
  at ff 85. Every µm of it held off toward the store costs about 0.27 µA at ff 85.
- **Compare the scale.** The block harvests 1 µA at 0.3 V at its low end (0.3 µW), and the monitor's power
  limit is 60 nW. Logic on the rule's devices would leak more than the block harvests.
- **The nfets differ less.** Regular-Vt at L 0.15 leaks 4x less than lvt at 0.35 at tt, and about the
  same at ff 85; it keeps the logic in one device family.

**The price is paid in the monitor.** The regular-Vt C_S sampling switch barely conducts with FLY1 near
mid-rail at ss −20. `docs/cells/monitor.md` traces monitor_sampling_error and monitor_linearity (both on
`spec/unmet.yaml`) and the CI form's ±1 mV cds_residual spread at ss to it; the cure it names is a switch
that conducts over FLY1's whole range.

Every MOS device line of `netlist/`, grouped, as `python3 -m ceripple.devices` prints it; the last column says
whether a group is of the rule's devices, which is a departure only for switches and logic
(`tests/test_devices.py` fails when this table and the netlists differ):

<!-- devices:begin -->
| cell | subcircuit | model | L (um) | devices | lvt, L 0.35 |
|---|---|---|---|---|---|
| coldstart | cs_inv | pfet_01v8_lvt | 0.35 | XP | yes |
| coldstart | cs_inv | nfet_01v8_lvt | 1 | XN | no |
| coldstart | cs_pst1 | nfet_03v3_nvt | 0.8 | XN1 XN1B XN2 XN2B | no |
| coldstart | cs_pst1 | pfet_01v8_lvt | 0.35 | XP1 XP2 | yes |
| coldstart | coldstart | pfet_01v8_lvt | 0.35 | XHD | yes |
| coldstart | coldstart | pfet_01v8 | 0.35 | XOUT | no |
| coldstart | coldstart | pfet_01v8 | 0.5 | XSWP XDP XI2P | no |
| coldstart | coldstart | nfet_03v3_nvt | 0.8 | XS1 XS2 XS3 | no |
| coldstart | coldstart | pfet_01v8_lvt | 4 | XI1P2 XI1P | no |
| coldstart | coldstart | nfet_01v8_lvt | 1 | XI1N XCDL | no |
| coldstart | coldstart | nfet_01v8 | 0.5 | XLAT | no |
| coldstart | coldstart | nfet_01v8 | 1 | XI2N XI3N XI4N | no |
| coldstart | coldstart | pfet_01v8 | 1 | XI3P XI4P | no |
| comparator | comparator | pfet_01v8 | 0.5 | XMB | no |
| comparator | comparator | pfet_01v8 | 0.35 | XIFP XC1 XC2 XC5 XU0 XU1 ... (13) | no |
| comparator | comparator | nfet_01v8 | 0.35 | XIFN XC3 XC4 XC6 XA3 XA4 ... (10) | no |
| comparator | comparator | pfet_01v8 | 4 | XMT | no |
| comparator | comparator | pfet_01v8_lvt | 2 | XM1 XM2 | no |
| comparator | comparator | nfet_01v8 | 0.5 | XR1 XR2 | no |
| comparator | comparator | pfet_01v8_lvt | 1 | XP3 XP4 | no |
| comparator | comparator | pfet_01v8_lvt | 0.5 | XL1 XL2 | no |
| comparator | comparator | nfet_01v8_lvt | 1 | XL3 XL4 | no |
| comparator | comparator | nfet_01v8 | 1 | XLT1 XLT2 | no |
| monitor | monitor_inv | pfet_01v8 | 0.15 | XP | no |
| monitor | monitor_inv | nfet_01v8 | 0.15 | XN | no |
| monitor | monitor_invs | pfet_01v8 | 1 | XP | no |
| monitor | monitor_invs | nfet_01v8 | 1 | XN | no |
| monitor | monitor_nand2 | pfet_01v8 | 0.15 | XP1 XP2 | no |
| monitor | monitor_nand2 | nfet_01v8 | 0.15 | XN1 XN2 | no |
| monitor | monitor_nand3 | pfet_01v8 | 0.15 | XP1 XP2 XP3 | no |
| monitor | monitor_nand3 | nfet_01v8 | 0.15 | XN1 XN2 XN3 | no |
| monitor | monitor_nor2 | pfet_01v8 | 0.15 | XP1 XP2 | no |
| monitor | monitor_nor2 | nfet_01v8 | 0.15 | XN1 XN2 | no |
| monitor | monitor_tgl | nfet_01v8 | 0.15 | XN | no |
| monitor | monitor_tgl | pfet_01v8 | 0.15 | XP | no |
| monitor | monitor_tg | nfet_01v8_lvt | 0.35 | XN | yes |
| monitor | monitor_tg | pfet_01v8_lvt | 0.35 | XP | yes |
| monitor | monitor_tgr | nfet_01v8 | 0.35 | XN | no |
| monitor | monitor_tgr | pfet_01v8 | 0.35 | XP | no |
| monitor | monitor_ota | pfet_01v8_lvt | 4 | XT | no |
| monitor | monitor_ota | pfet_01v8_lvt | 2 | XM1 XM2 | no |
| monitor | monitor_ota | nfet_01v8_lvt | 8 | XM3 XM4 | no |
| monitor | monitor_bias | nfet_01v8_lvt | 4 | XMB XMN2 XMG XMF XMS | no |
| monitor | monitor_bias | pfet_01v8_lvt | 4 | XMP XMR XMD | no |
| scbc | scbc_inv | pfet_01v8 | 0.35 | XMP | no |
| scbc | scbc_inv | nfet_01v8 | 0.15 ({l}) | XMN | no |
| scbc | scbc_dinv | pfet_01v8 | 1 | XMP | no |
| scbc | scbc_dinv | nfet_01v8 | 1 | XMN | no |
| scbc | scbc_nand2 | pfet_01v8 | 0.35 | XMPA XMPB | no |
| scbc | scbc_nand2 | nfet_01v8 | 0.15 ({l}) | XMNA XMNB | no |
| scbc | scbc_nor2 | pfet_01v8 | 0.35 | XMPA XMPB | no |
| scbc | scbc_nor2 | nfet_01v8 | 0.15 ({l}) | XMNA XMNB | no |
| scbc | scbc_hinv | pfet_01v8 | 0.35 | XMPA XMPB | no |
| scbc | scbc_hinv | nfet_01v8 | 0.15 | XMNA XMNB | no |
| scbc | scbc | nfet_01v8 | 0.15 | XMCL | no |
| scbc | scbc | pfet_01v8 | 0.35 | XMRC XMSL | no |
| scbc | scbc | nfet_01v8_lvt | 0.35 ({LSW}) | XS1_0 XS2_0 XS3_0 XS4_0 XS5_0 XS6_0 ... (28) | yes |
| scbc | scbc | pfet_01v8_lvt | 0.35 ({LSW}) | XS8_0 XS9_0 XS10_0 XS8_1 XS9_1 XS10_1 ... (12) | yes |
<!-- devices:end -->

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
