# Sign-off flow (layout, DRC, LVS, PEX, guard ring, planted faults)

All scripts run from any directory. Each takes `CELL`, needs `PDK_ROOT` (the kit files are used where
they are installed, never copied) and writes only under `build/`. The kit is the one the specification names
(`pdk:` at the top of `spec/ceripple.yaml`, or of the file `CERIPPLE_SPEC` points at): `signoff/common.sh` reads it
and takes the Magic rc, netgen setup and KLayout deck from `$PDK_ROOT/<pdk>/libs.tech/`; a kit that is not under
`$PDK_ROOT` stops the script with one line (exit 2). They exit with code 2 and one line when a tool, the kit, the cell or its
layout is missing (or the layout is of another netlist form, see Forms), and with code 1 and the report path when a check fails.

| step | command | output (design's netlist; a form's: under `build/forms/<form>/`) |
|---|---|---|
| layout | `bash signoff/layout.sh CELL` | `build/layout/CELL.mag`, `.gds`, `.place.json` (device/ring positions, netlist folder, parameters) |
| DRC | `bash signoff/drc.sh CELL` | `build/signoff/CELL.drc.json` `{cell, kind, form, netlist_dir, errors, magic, klayout, report, klayout_report, seconds}` + stamp |
| LVS | `bash signoff/lvs.sh CELL` | `build/signoff/CELL.lvs.json` `{cell, kind, form, netlist_dir, errors, unique_match, property_errors, report, seconds}` + stamp |
| PEX | `bash signoff/pex.sh CELL` | `build/pex/CELL.pex.spice` (for `VIEW=pex`) and `build/signoff/CELL.pex.json` `{cell, kind, form, netlist_dir, errors, netlist, resistors, capacitors, seconds}` + stamp |
| a form | `python3 -m ceripple.forms run small CELL [layout] [drc] [lvs] [pex]` | `build/forms/small/{netlist,layout,signoff,pex}/` |
| guard ring | `python3 layout/check_guard_ring.py CELL [--mag F]` | exit 0 closed / 1 open |
| faults | `python3 signoff/faults.py [--form F] missize\|spacing\|noring\|flycap\|mimcut\|mimrule\|opennet\|pinmove CELL` | `build/faults/<kind>_CELL/` (a form's: `build/forms/F/faults/`) |
| tests | `python3 -m pytest -q tests/test_signoff.py` | ~11 min (48 tests with tests/test_top_layout.py), 6 cores |
| stale reports | `python3 -m pytest -q tests/test_stale_report.py` | ~11 s (22 tests); both files together 3 min 35 s |

Make: `make layout|drc|lvs|pex [CELL=c] [LAYOUT_FORM=full|small]` (default: every cell of `SIGNOFF_CELLS` = comparator,
monitor, scbc, in the design's form). `make signoff` runs layout, DRC, LVS and PEX of the three in the design's form;
`make test` (CI) runs them through `tests/test_signoff.py` in the unit step: comparator and monitor in the design's form,
scbc's DRC and LVS in its small form (and scbc's design layout, for the area row only).

## Forms (`ceripple/forms.py`)
The design is the netlist in `netlist/` (the **full** form). A smaller form is a copy of `netlist/` with some parameters of
`params.spice` replaced, so that CI can draw and check a cell in seconds: the **small** form has `CF_M = 2` unit caps per flying
cap instead of 34 (scbc's MiM grid shrinks from 10 × 11 to 3 × 6 units; comparator and monitor do not use `CF_M`).
`python3 -m ceripple.forms make small` writes `build/forms/small/netlist/` afresh (a header line says it is not the design's);
`python3 -m ceripple.forms env small` prints the two variables the generator and the scripts read (`CERIPPLE_NETLIST_DIR`,
`CERIPPLE_LAYOUT_DIR`); `python3 -m ceripple.forms run small CELL layout drc lvs` runs the scripts in that form (every step
runs, nothing after a failed layout; exit: the first failing step's).

`signoff/common.sh` tells the form from the netlist folder read: `netlist/` is `full` (layout `build/layout`, reports
`build/signoff`, extraction `build/pex`); `build/forms/<form>/netlist` is `<form>`, and all its output stays in
`build/forms/<form>/` (`layout`, `signoff`, `pex`, `faults`); any other folder (a netlist change tried outside `netlist/`) is
form `other` (`build/forms/other/`). So a small-form result never lands where the design's are:
- every DRC/LVS/PEX report records `form` and `netlist_dir`;
- a script of a form other than `full` refuses to write into `build/signoff` (`DRC_OUT`/`LVS_OUT=build/signoff`: one line, exit 2,
  the design's report untouched);
- DRC, LVS and PEX check that the layout they read is of the netlist folder they use (`python3 -m ceripple.forms check-layout`):
  its `place.json` must record that folder (`netlist_dir`) and its evaluated parameters (`params`), and must draw as many MiM
  units of each cap as the folder's netlist says (this last check also holds for a place.json that records neither). A mismatch
  is one line and exit 2.

**The checker counts the design's reports only.** Its `drc` and `lvs` rows (`ceripple/pybench.py signoff_row`) read
`build/signoff/*.json` and take a report only if it is fresh (provenance, below) **and** says `form: full` with `netlist_dir`
the design's `netlist/`. A report of another form, or one that does not say, is an error of the row (`tt/27: ... is a report of
the small form (netlist build/forms/small/netlist), not of the design's netlist/: not counted`), never a count, even where its
stamp holds. The choice: CI's scbc results are of the small form and stay apart (`build/forms/small/signoff/`); they prove the
flow and the generator on every change, but they are not the design's DRC/LVS. The design's scbc reports come from
`make signoff` (full form). In CI the checker's drc/lvs rows therefore sum comparator and monitor, and scbc's drc/lvs views
stay on `spec/unmet.yaml` until a full-form run. Tests: `tests/test_signoff.py::test_small_form_report_is_not_counted_as_the_design`
(a real small-form report, fresh under its own netlist folder, given to the checker) and
`tests/test_stale_report.py::test_report_of_another_form_is_not_counted`.

**The area row** (`pybench.area_row`) takes a cell's drawn bounding box from `build/layout/CELL.place.json` only when that
layout is of the design's netlist (the same check as above against `netlist/`); otherwise it uses the netlist estimate and
records why (`layout_refused`). CI builds the design's layout of every cell with a layout script (comparator, monitor, scbc;
scbc's full form takes about 3 s), so the area row has the drawn size of all three.

## Layout generator (`layout/CELL.tcl` → `layout/lib.tcl` → `layout/gen.py`, `layout/banks.py`, `layout/geom.py`)
`signoff/layout.sh CELL` runs `magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc layout/CELL.tcl`
(`$PDK`: the specification's `pdk:`, sky130A). Folders (the interface the sign-off scripts use):
- the schematic is read from `$CERIPPLE_NETLIST_DIR` (default `netlist/`): `CELL.spice` with that folder's `params.spice`;
- everything is written to `$CERIPPLE_LAYOUT_DIR` (default: the form's folder of `signoff/common.sh`, `build/layout` for the design):
  `CELL.mag`, `CELL.gds`, `CELL.place.json`, `CELL.layout.log` and the scratch cells in `tmp/`. Relative folders are taken from the repository root.
- `CELL.place.json` holds `bbox` and `units_per_um` (200: Magic units of 5 nm), `netlist_dir` (the absolute folder read),
  `params` (the evaluated `params.spice` values used), the devices, caps (one entry per drawn MiM unit, named after its
  schematic cap, with its grid slot), wells, rings (with their mcon positions), bars, jumpers and labels.

Small form for CI: copy `netlist/` (e.g. to `/tmp/x/netlist`, or `build/forms/small/netlist`) and set `CF_M=2` in the copy's
`params.spice`; then `CERIPPLE_NETLIST_DIR=<copy> bash signoff/layout.sh scbc`. No size is written in `layout/`: W, L, finger
counts, MiM unit size and unit counts all come from the netlist folder.

Modules (one direction of imports: `gen` → `banks` → `geom`; `check_guard_ring` → `geom`):
- `layout/geom.py`: units (`um`, `fmt`), the `Tcl` writer (paint, labels, pins), `read_mag`, `device_geometry`, the one row placer
  `row_place`, the left-edge track packer, tap lines and rings, the folders and `write_place`. Shared by both assemblers.
- `layout/gen.py devices CELL`: `layout/netlist.py` flattens the schematic (subcircuits expanded, parameters evaluated). A device
  wider than 10 µm is drawn as `nf = ceil(W/10)` fingers; more than 4 fingers become parallel chunks of at most 4 (netgen merges
  them back). **Matched pairs** (`gen.matched_pairs`: same model, W, L, nf, m, source and bulk, different gate and drain: the
  comparator's XM1/XM2) are drawn interleaved, common-centroid (`A B B A A B B A`). Each distinct drawing (model, finger W, L,
  nf) is one scratch cell drawn by the kit generator (`sky130::sky130_fd_pr__{n,p}fet_01v8[_lvt]_draw`, `guard 0`, gate contact on
  top for pfets, at the bottom for nfets; `sky130::sky130_fd_pr__cap_mim_m3_1_draw` for one MiM unit). The native
  `nfet_03v3_nvt` is drawn by its own kit generator (`sky130::sky130_fd_pr__nfet_03v3_nvt_draw`, same options), which
  paints it in the thick-oxide Magic types (`mvndiff` / `mvndiffc`, native gate `nnfet`): `geom.device_geometry` reads
  those as well and marks the device **thick** (its scratch cell holds an MV diffusion; no model name is listed).
- `layout/gen.py assemble CELL` reads the scratch cells (metal1 pads → gate / source / drain by position), places and flattens them
  and draws the rest. Small cells (no MiM cap, ≤ 100 transistors, one n-well net: the comparator) are drawn here:
  - a PMOS row in one n-well with a closed n-tap ring, an NMOS row below; each terminal gets a metal1 stub to a metal2 track of
    its net in the row's channel (PMOS gates above, PMOS S/D below, NMOS S/D above, NMOS gates below; left-edge track sharing);
  - a net found in several channels (and every port) gets a metal1 column at the right, with via1 onto its tracks;
  - tap straps across the rows at least every 10 µm (LU.2/LU.3), a closed p-tap ring around the cell.
- Cells with MiM caps, more than 100 transistors, several n-well nets or thick-oxide devices (the monitor, scbc,
  coldstart) go to `layout/banks.py`.
  Two floor plans, chosen from the schematic:
  - **stack** (a matched-pair cap array, the monitor; large cells without caps): banks as wide as the cap block below it,
    each a consecutive slice of the netlist order, rows of about 150 µm (at least the cap block's width).
  - **column** (MiM caps and no matched pair: scbc). Every pF switched at 1.2 V each cycle costs the converter
    ~0.54 µW at 10 µA, so the switched wiring is kept short: one narrow bank per **group** (`banks.clusters`): devices
    joined by an internal net (not a port, no MiM plate, no well or substrate net, on ≤ `CLUSTER_FANOUT` = 12 devices) are
    one group; groups of ≥ 4 devices that share such a port (a segment's `SWk`) merge. A **delay line** (internal nets
    between devices of L ≥ 4 × the cell's shortest L only: the non-overlap chains XD1A..D, XD2A..D) is a group of its own:
    its node capacitance sets the dead time, and the dead time costs efficiency (measured on the C-only extraction:
    without the clock nets' wiring 55.8 → 60.8 % at 10 µA, 41.1 → 48.8 % at 40 µA). scbc: the pooled rest (the pump
    XPX, XMCL, XMRC, XMSL: fewer than 4 devices per group) first, next to the cap channel where XCP/XCR come down;
    then segment 0, segment 1, the clock core (XICK, XNO1/2, XE1/2: the group that drives the phases, in the middle),
    the two delay lines beside it, segments 2 and 3 (XA1_k, XA2_k, XS1_k..XS10_k, XB_k, XC7_k, XH_k, 32 devices each).
    The banks stand in a column left of the cap block, the cap channel under both; every gate net stays in its bank.
    In each bank `banks.order_rows` orders the devices (PMOS well blocks and the devices in them, NMOS row) for the
    shortest total span of its nets (local search, deterministic); the tracks with the most stubs lie nearest the row.
    Tracks at 1.1 µm pitch, jumpers at 1.5 µm, devices 0.6 µm apart (the stack: 0.7 / 0.7 / 1.2 µm); a well ends at
    its own devices.
  - each bank is the row pair above with the same four channels; a p-tap bar between banks (column: under each bank and
    over the last, across the column) joins the outer ring. Tracks of one net in different channels
    and banks are joined by one vertical **metal3 jumper** (via2 on each track) in a free 0.7 µm slot near the median of the net's terminals.
  - **thick-oxide block** (`banks.place_nrow`; coldstart's natives): in a bank's NMOS row the thick devices form one
    contiguous block (`order_rows` moves devices inside the 1.8 V block and the thick block, and may swap the two), closed in
    by an **MV p-tap ring** (`mvpsubdiff` / `mvpsubdiffcont`, li) `RING_SIDE` = 1.5 µm beside and `HV_CLEAR` = 0.5 µm above
    and below the devices, with MV p-tap straps inside at least every 10 µm. The ring stands `HV_SEP` = 2 µm from the 1.8 V
    devices beside it: LV-to-MV diffusion is 0.27 µm in the kit's rules, and the HVI layer Magic derives reaches 0.185 µm beyond
    MV diffusion and bridges gaps under 0.7 µm; a 1.8 V diffusion under it would read back from the GDS as an MV device.
    Every terminal stub of the block crosses the ring's top and bottom sides, so those carry li and a licon strip but no
    metal1 strap; the vertical sides carry the strap (mcon every 5 µm) and the right one is tied to the substrate net's
    track in the S/D channel above. No 1.8 V tap touches the block (LV and MV diffusion may not touch). `place.json`:
    `thick_blocks` (bank, x, y, devices, straps) and a ring of kind `mvptap` (`hstrap: false`). Thick-oxide pfets (an MV
    n-well block) are not drawn yet: the generator stops with one line.
  - **one n-well per well net**: a bank's pfets are grouped by bulk net; each group has its own n-well and closed n-tap ring,
    tied to that net; wells of different nets are `WELL_SEP` = 3.0 µm apart between ring centre lines (n-well to n-well
    1.6 µm, nwell.2a 1.27 µm). scbc has four: VSTORE (logic, S10), vhi (the `scbc_hinv` drivers, XMRC, XMSL), FLY1T (S8), t2 (S9).
  - **MiM block** above the banks (column: right of them), with the **cap channel** (`Ccap`, metal2) under it (stack:
    between it and the top p-tap bar; column: at the bottom of the cell, the jumpers run up the bank column from it). No metal2 and no
    transistor lies under a cap (the flying caps' bottom plates swing; checked on the drawn scbc: 0 metal2 shapes in the block).
    - A matched pair (two caps of the same unit and m > 1 whose dummy ring the schematic lists: the monitor's C_INT1/C_INT2 with
      XCDUM) is a 2 × m common-centroid array (ABBA / BAAB) inside a ring of 4·(m+2) − 2m dummy units, both plates on the substrate
      net; the generator checks that the schematic's dummies match the ring it draws. Two caps that merely share a size (scbc's
      XCP/XCR) are no pair.
    - Every other cap is placed in a **grid** (`banks.grid_plan`), one block per unit size: each cap takes a run of consecutive
      slots along a column snake (column 0 upward, column 1 downward, ...), so its units are grid neighbours; every run holds a
      slot of row 0, next to the channel (a slot is left empty when needed). Rows and cap order are chosen for the smallest
      enclosing square. Neighbour units of one cap are joined by a **metal3 bridge** between their bottom plates and a **metal4**
      join between their top plates (straight across the row gap for units one above the other; a metal4 bar in the row gap
      above for side-by-side units, because the kit draws a metal4 strip of the bottom plate along the unit's right edge).
      Plates 1.6 µm apart (a foreign capm ≥ 1.8 µm from any metal3). Each unit of row 0 drops its bottom plate (metal3) and
      top plate (metal4, via3 to metal3 under the block) to its net's track in the cap channel. The two drops of a unit
      stand at least `DROP_SEP` = 1 µm apart (`banks.drop_x`): on a 4 × 4 µm unit (coldstart's XCR1) both fell on one x and
      the via3 at the foot of the metal4 drop joined the plates (LVS: r1 merged with VSS); units of 5 µm and more keep
      their old position.
    - Plates follow the schematic: `cap_mim_m3_1` pin c0 = top (capm / via3 / metal4), c1 = metal3 bottom plate; the metal3
      plate goes on the c1 net (Bk for the flying caps: the extracted layout lists `XC1` as `FLY1T FLY1B`).
    - scbc, design (CF_M = 34): one 10 × 11 block of 25 × 25 µm units, 110 units, no empty slot; small form (CF_M = 2): 3 × 6.
  - Scratch cells are shared by identical devices, so the kit generator runs a few dozen times, not hundreds.
- **Rings and bars** (`geom.ring`, `geom.tap_line`): tap diffusion, li, a licon strip along each whole side (cuts every
  0.34 µm), and a metal1 strap along the ring with an **mcon at least every 5 µm** (`CONTACT_PITCH`; positions in
  place.json; a thick-oxide block's ring: on its vertical sides only, see above). A tie is a metal1 shape of the ring's net onto the strap: p-tap ring and bars to the substrate net (VSS) right of
  the rows, each n-tap ring to its well net (its track in the PMOS S/D channel). Where a metal1 column of another net crosses a
  ring (small cells), the strap stops 0.2 µm short of it and the li runs on.
- **Ports** are pins: a label over an area of the net's metal (metal2 track in banks, metal1 column in small cells) and
  `port make i` in schematic order, so the GDS carries the pin layer (met1 68/16, met2 69/16) with the text (68/5, 69/5).
- **Every internal net** gets a plain label (no port) on its first track (or its column). Without it the extracted netlist
  names the net `a_X_Y` and, after `extresist`, drops its coupling caps (the comparator's DIP/DIN showed 114/118 fF instead of
  ~250 fF); the benches probe internal nodes (`xa.outp`). A hierarchical name (`XA1_0[1]/XN/n1`) is labelled with `_` for each
  character Magic would read as a path or index (`XA1_0_1__XN_n1`); a name that would clash gets no label.

Tests without Magic: `python3 -m pytest -q tests/test_layout_gen.py` (< 1 s: no import circle, one row placer, the grid keeps
each cap's units neighbours and next to the channel, labels on every internal net, pins on ports, one well and ring per well net,
ring contacts at the stated pitch; the assembler runs on a made-up cell with stand-in scratch cells; thick-oxide cells read as
such, the thick block kept contiguous, a small unit's drops apart, and a made-up cell with three natives drawn in an MV p-tap
ring clear of the 1.8 V devices and taps). `tests/test_ring_check.py` also holds a native inside its own MV ring (passes,
fails without licon or tie, and guards its native alone).

### Layout results (this revision; each command pinned to 2 cores)
| cell, form | layout (wall, `layout.sh`) | size incl. outer ring | Magic DRC / KLayout DRC | LVS | ring check |
|---|---|---|---|---|---|
| comparator | 1.8 s | 193 × 60 µm | 0 / 0 (1.6 s + 7.0 s) | unique match | exit 0 |
| monitor | 3.7 s | 251 × 318 µm, 5 banks, 5 wells | 0 / 0 (2.9 s + 19.6 s) | unique match | exit 0 |
| scbc, design (CF_M = 34), column | 3.0 s | 387 × 304 µm = 0.118 mm², 8 banks, 21 wells, 10 × 11 MiM grid | 0 / 0 (1.3 s + 41 s) | unique match | exit 0 |
| scbc, small (CF_M = 2), column | 2.0 s | 245 × 307 µm, 8 banks, 21 wells, 3 × 6 MiM grid | 0 / 0 (1.2 s + 8.8 s) | unique match | exit 0 |
| coldstart, column (6 cores) | 1.8 s | 507 × 143 µm = 0.072 mm², 3 banks, 9 wells, 2 thick-oxide blocks (16 + 3 natives), MiM blocks 1 × 8 (38 × 38), 1 × 4 (3 × 3), 4 × 4, 16 × 16 | 0 / 0 (1.4 s + 16 s) | unique match, 78 = 78 devices, 44 nets (2.1 s + 0.0 s) | exit 0 |

The thick-oxide block and the small-unit drop rule leave the other cells as they were: comparator, monitor and scbc
regenerate to the same `.mag` (but its timestamp) and `place.json` as before them. coldstart's PEX: 1.8 s, 374 C (R+C view 2540 R).

scbc switched wiring (C-only extraction, design form, fF, total C of each net to everything): logic and gate nets
(every net but VSS, VSTORE, VIN, FLY1T/B, t2, b2, t3, b3, vhi, h, xp) 1,350 in the stack floor plan → ~790 in the column;
h + xp 312 → 288, of which 2 × 117 is XCP's own plate-to-plate coupling (the kit unit's, as for every MiM unit: 60 fF);
the rest 78 → 53. Efficiency on that extraction (tt, 10 µA / 40 µA, schematic 79.0 / 68.0 %): stack 48.9 / 34.0 %,
column 56.7 / 43.2 %; with every logic and pump net's wiring removed (the rest kept) 69.6 / 58.6 %.

GDS pins (read back with the klayout Python module): comparator 7 shapes on 68/16, monitor 12 and scbc 13 on 69/16, one per port.
No metal2 or via shape inside the scbc MiM block (either form).

## Top level (`layout/ceripple.tcl` → `layout/top.py`, `layout/geom.py`)
`bash signoff/layout.sh ceripple` lays out the whole block, netlist/ceripple.spice, **hierarchically**: the four cells are
instances of their own `.mag` in the same layout folder (`python3 layout/top.py cells` runs `signoff/layout.sh CELL` first for a
cell that is missing there or is of another form, `ceripple.forms check-layout`); the top draws only its own shapes. Output as
for a cell: `ceripple.mag` (four `use` lines), `ceripple.gds` (the five cells), `ceripple.place.json` (`bbox`, `units_per_um`,
`netlist_dir`, `params`, `instances` with origin and mirroring, `pins` (layer, label box, port number), `route_um` per net, `routes` (per net its wires, vias, end pads and port via stacks: the planted faults read them), `labels`, `rings`, `bridges`, `grid`).
Small form: `python3 -m ceripple.forms make small`, then
`CERIPPLE_NETLIST_DIR=build/forms/small/netlist CERIPPLE_LAYOUT_DIR=build/forms/small/layout bash signoff/layout.sh ceripple`.
- **Floor plan** (`top.floorplan`): cold start at the bottom; above it the monitor, mirrored so its flying-cap and phase ports
  face the converter, with the comparator above it; the converter (scbc) 40 µm right of the monitor, lifted so FLY1T sits at
  the monitor's FLY1T level (FLY1T/FLY1B: 124 / 141 µm of route each, straight across the channel). scbc's ports all lie
  on its left edge, its MiM block on its right.
- **Routing** (`top.route_net`): a maze router (A*, tree growing from the first terminal) on a 1 µm grid, metal3 preferred
  horizontal, metal4 preferred vertical, 0.5 µm wires and pads. A node is unused on a layer within 0.55 µm (half a wire plus
  the 0.3 µm rule) of any cell metal3/metal4 shape, and on both layers within 2 µm of every MiM block (scbc's flying caps,
  the monitor's and cold start's caps): no top wire lies over a cap. A net may cross a cell only when it has a port in that
  cell; its own nodes are barred to every other net. Order: FLY1T, FLY1B, PH1, PH2, VINT1, VINT2, VSS, VSTORE, VIN, then
  the rest. Shared nets are one tree each (VSS: 1109 µm, VSTORE 984 µm, VIN 814 µm in the design form).
- **Pin access** (`top.pin_access`): each cell port gets a via2 (+ metal3 pad, via3) on its own metal2, at the spot nearest its
  label where the via lies wholly in the track (Magic stores a track in pieces around its contacts: joined on a bitmap),
  the pad keeps 0.3 µm from all the cell's metal3, the contacts keep off the cell's own via2/via3 (Magic refuses a contact
  that partly overlaps one of a subcell), and a metal4 stub reaches the nearest free grid node. The comparator's metal1
  ports are reached on the metal2 track their column's via1 lands on; a port with no free spot on metal2 (the monitor's
  RST) gets a via3 straight onto the middle of its own metal3 jumper. Metal3 nodes near each pad are closed to every net
  (the pad is off the grid); the 3 × 3 metal4 nodes around a pin node belong to its net, and the stub's edges go out to
  the neighbour line's wire edge so a wire of the net beside it leaves no notch.
- **Pins**: the 17 pins of the `.subckt` line on the block's edge, in that order (`port make i`): metal4 on the top and bottom
  edges, metal3 on the left (GDS: 10 on 71/16, 7 on 70/16); the converter's by the top edge, the analog part's by the left,
  cold start's and the shared supplies (VIN, VSTORE, VSS) by the bottom. PH1, PH2, FLY1T, FLY1B, VINT1, VINT2 carry plain labels.
- **Rings**: a VSS p-tap ring 3 µm around the monitor + comparator and one 7 µm around all four cells (`geom.ring`: licon strip
  along every side, metal1 strap, mcon at least every 5 µm), each tied by a metal1 bar to a cell's own VSS ring at one of
  its mcons (the analog ring to the monitor's, the outer ring to scbc's).

Sign-off of the top:
- LVS: `signoff/flatparams.py` sees that ceripple.spice instantiates cells defined in their own files
  (`instanced_cells`) and writes each of them flat (as their own LVS does) followed by the top's `.subckt`; `lvs.sh` then
  checks the layouts with `flatparams.py check-layout` (each cell's with `ceripple.forms check-layout`, the top's
  place.json against the folder and its parameters), makes every instanced cell's ports from its labels (schematic
  order) before the top's, and netgen compares hierarchically (each cell, then the top). A cell's own LVS is unchanged
  (same schematic file byte for byte; comparator, coldstart, small scbc re-run: unique match).
- **DRC: `signoff/drc.sh ceripple` stops at its form check** (exit 2: `ceripple.forms check-layout` reads the schematic
  with `ceripple.netlist.read_cell`, which cannot expand instances of cells in other files). The figures below were taken
  with the same script, its form check answered by `signoff/flatparams.py check-layout` (a `PYTHON` wrapper under
  `build/`). Fix needed in `ceripple/forms.py` (check a hierarchical cell per instanced cell) or `ceripple/netlist.py`
  (read an instanced cell from its own file).
- Guard ring: `check_guard_ring.py ceripple` refuses the hierarchical .mag (exit 2, "not flat"). On a Magic `flatten` of the
  top (`--mag`): every device inside closed, contacted p-tap rings tied to VSS; it still fails on 19 n-tap rings, each
  tied to a cell's own well net (`Xscbc.FLY1T`, `Xcold.vdd`, ...), because it looks up p-channel bulk nets in
  netlist/ceripple.spice, which holds no devices. Not a layout fault; the check needs the cells' bulk nets.

| form | layout | size (bbox) | Magic DRC / KLayout DRC | LVS (extract, netgen) |
|---|---|---|---|---|
| small (CF_M = 2) | 12–14 s (cells present; +6 s to lay out monitor, comparator, coldstart) | 558 × 631 µm | 0 / 0 (3.8 s + 32 s, 6 cores) | unique match, every cell and the top (70 s, 0.1 s) |
| design (CF_M = 34) | 15.6 s (cells present) | 700 × 624 µm = 0.437 mm² | 0 / 0 (5.4 s + 66 s, 3 cores) | unique match, every cell and the top (69 s, 0.2 s) |

Not done yet: wider supply wires (all routes 0.5 µm), a shield or spacing rule between the flying-cap routes and the
clock/phase routes beyond the router's order, the empty area under the lifted converter, the two top-level open points
above (DRC form check, ring check on a hierarchy). The hierarchical extraction takes most of LVS's time.

## Report provenance (`ceripple/provenance.py`)
Every DRC, LVS and PEX report carries a stamp of what it was made from:
- `sources_sha`: sha256 over the sorted (relative path, contents) of every file under `layout/` and `netlist/`
  (and of `CERIPPLE_NETLIST_DIR` when set). A change to any of them makes every report stale. A form's report is therefore
  fresh only while `CERIPPLE_NETLIST_DIR` names the same form's folder (check it with
  `CERIPPLE_NETLIST_DIR=build/forms/small/netlist python3 -m ceripple.provenance check build/forms/small/signoff/scbc.lvs.json`).
- `pdk`: the kit the specification named when the report was made.
- `checked`: `{name: {path, sha}}` of the files the check read: DRC `mag` and `gds`; LVS `gds`, `schematic`
  (`netlist/CELL.spice`) and `params` (`netlist/params.spice`); PEX `mag` and `pex`, the sha of the extracted netlist
  `build/pex/CELL.pex.spice` itself. With `DRC_MAG`/`DRC_GDS`/`LVS_GDS` (planted faults) these are the files actually checked.
- beside the stamp, `form` and `netlist_dir` (Forms, above).

The files are hashed before the tools read them. Each script deletes its old report as soon as it knows the cell, and writes the new one
last, so a script that stops early leaves no report. The checker (`ceripple/pybench.py`, rows `drc` and `lvs`) refuses a
report whose stamp is missing or no longer matches the current files. The reason goes into the row's
errors (`tt/27: build/signoff/CELL.drc.json was made from other sources than the current layout/ and netlist/ (stale: re-run signoff/drc.sh CELL)`),
and the row is then an ERROR with no value, never 0 errors. `provenance.pex_stale_reason(CELL)` gives the same for the PEX
view (missing or stale `build/signoff/CELL.pex.json`). By hand: `python3 -m ceripple.provenance check build/signoff/CELL.drc.json`
(exit 1 and the reason when stale); `python3 -m ceripple.provenance stamp CELL name=path ...` prints a stamp.

## DRC (`signoff/drc.sh`)
Magic `drc style drc(full)`, `drc check`, `drc list count total` on the .mag (list of errors in
`CELL.magic_drc.txt`). Then KLayout in batch with the kit deck `<pdk>_mr.drc` (`sky130A_mr.drc`), using `feol=true beol=true
offgrid=true` and no density check. The count is the number of `<item>` in the lyrdb. `errors` = magic + klayout.

## LVS (`signoff/lvs.sh`): from the GDS
LVS compares the GDS, the file that leaves the project, not the .mag. In an empty folder `build/signoff/ext_CELL/`, Magic
runs `gds read build/layout/CELL.gds` and loads `CELL` (a GDS without that cell stops the script). It makes the schematic's ports from their
labels in the schematic's order (`findlabel NAME`, `port make i`; a port whose label is missing from the GDS stops the script
with its name), then runs `extract all` and `ext2spice lvs`. Nothing of the .mag is read. Netgen cannot
evaluate `{PARAM}`, so `signoff/flatparams.py` writes `build/signoff/CELL.lvs_schematic.spice`, a copy
of `netlist/CELL.spice` with every parameter expression evaluated. `netlist/` stays the source.
If the file's subcircuits take parameters (the monitor's `monitor_tg wn= wp=`), netgen cannot pass them down. flatparams then
writes the cell flat instead: `layout/netlist.py` expands the subcircuits with their parameters, and each device is written with its evaluated W/L/m.
`CERIPPLE_NETLIST_DIR` (layout and LVS) reads the netlist from another folder: a form's (Forms, above) or a netlist change
tried in `build/` before it goes into `netlist/` (form `other`).
Then `netgen -batch lvs "<layout> CELL" "<schematic> CELL" <pdk>_setup.tcl` (`sky130A_setup.tcl`). `errors` = 0 only if the
report says the circuits match uniquely and has no property errors. Otherwise it is the number of bad nets and elements (at least 1).
`LVS_GDS` / `LVS_OUT` give another GDS and output folder (planted faults); `LVS_MAG` is refused (one line: LVS reads the GDS);
`LVS_EXTRACTED` compares a layout netlist an earlier run extracted (below). The report names the layout netlist netgen
read, with its sha256 (`layout_netlist`).

| cell (form) | LVS from the GDS | time (gds read + extract, netgen) |
|---|---|---|
| comparator (full) | unique match, 37 = 37 devices, 0 property errors | 1.5 s, 0.0 s |
| monitor (full) | unique match, 820 = 820 devices, 404 nets | 5.1 s, 0.1 s |
| scbc (full, CF_M = 34) | unique match, 251 = 251 devices, 118 nets | 8.4 s, 0.1 s |
| scbc (small, CF_M = 2) | unique match | 6.0 s, 0.1 s |

**Schematic damage (`ceripple/lvsdamage.py`, `LVS_EXTRACTED`).** LVS must also fail when only the schematic
changes. The kit's netgen setup holds every MOS kind of the design to 1 % in W and L
(`tolerance {l 0.01} {w 0.01}`, read from the setup, not typed here), and the block instantiates its
cells by position. `tests/test_signoff_lvs_damage.py` damages a copy of `netlist/`:

- one device's W or L by ±1.25 % must FAIL with a property error, and by ±0.75 % must PASS. This is done
  for a lvt pfet and a regular nfet of the comparator (W and L, each side) and for one device of each other
  cell.
- two ports of the comparator's, the monitor's or scbc's `.subckt` line swapped must fail the block's LVS.
  The cell's own LVS passes, because it makes its layout's ports from the schematic's own names.
- the undamaged copy through the same comparison passes, for every cell and the block.

The comparison reads the layout netlist that the design's own clean LVS extracted from today's layout. That
layout was drawn from the undamaged `netlist/`, and the report names the netlist with its sha256.
`LVS_EXTRACTED` skips the GDS read and the extraction, so a damage costs one netgen run (about 1 s) instead
of the block's 2-minute extraction.

The verdict each damage must get is derived from the change itself and the setup:
- past the tolerance (against the old value and against the mean, either way netgen may take it): FAIL;
- inside it: PASS;
- within 10 % of the tolerance: no verdict (refused as input);
- ports reordered: FAIL at every cell that instantiates the damaged one by position.

`make cases` runs the shared case `c-lvs-damage` through the same route (`check: lvs` in
`tests/cases/shared_cases.yaml`): each patch applied to a copy, its one changed netlist file judged, after
the undamaged netlist passes the same comparison.

## PEX (`signoff/pex.sh`)
Magic extraction with capacitance, coupling and resistance (`extresist all`, `ext2spice extresist on`,
`cthresh 0.01`, lvs-style device cards) of the .mag. The result is `build/pex/CELL.pex.spice`, a `.subckt CELL` whose
port order is checked against the schematic header of the netlist folder in use (the script fails if they differ).
The runner includes it for `VIEW=pex` (docs/flow.md). In a form other than the design's, the script writes
`build/forms/<form>/pex/CELL.pex.spice` and `build/forms/<form>/signoff/CELL.pex.json`, which the runner never reads.

The simulated extracted view (`build/pex/CELL.pex.spice`) is Magic's capacitance extraction with coupling and
no resistance; the R+C extraction (extresist) is written beside it as `build/pex/CELL.rc.spice` for the nets'
resistance. With coupling on, Magic 8.3's extresist writes each resistive net's capacitance a second time as
node caps to substrate (scbc: t2 4.37 against 2.25 pF, PH2 133 against 75 fF), which made the converter run
backwards in simulation; docs/cells/scbc.md has the measurements. `tests/test_signoff.py` holds scbc's b2 to
substrate to the kit's MiM bottom-plate figure (12.4 aF/µm² of plate, within 0.5–2.5×).

## LEF (`signoff/lef.sh`, `ceripple/lef.py`): the top's abstract, `views/ceripple.lef`
Magic `lef write -hide` on `build/layout/ceripple.mag`: each pin with its shapes and layer, one obstruction over
the rest of the block. Before writing, the macro's boundary is set (property `FIXED_BBOX`) to the drawn box of
`ceripple.place.json`, the box the area row uses (Magic's own box of the geometry is 3.8 µm narrower), and each
pin of the spec's pin table gets its DIRECTION and USE with `port ... class/use` (read back from Magic; a pin
without a port label is reported). `ceripple/lef.py` then checks the LEF against the pin table and the box:
the macro's name and class, SIZE and ORIGIN to within half the 5 nm grid, exactly the table's pins, each pin's
direction and use, each pin on a routing layer with every shape inside the box and one on its edge, an
obstruction. The report `build/signoff/ceripple.lef.json` carries the provenance stamp of the layout read
and of the LEF written. `make lef` copies the LEF to `views/ceripple.lef`, the committed hand-over copy; the
inventory view `ceripple/lef` is built only when that copy is byte-identical to the LEF of today's layout
with 0 problems (`tests/test_signoff_lef.py` holds every gate to a case just past it and one just inside it).

## Guard ring check (`layout/check_guard_ring.py`)
The check works on the flat .mag. On a coordinate-compressed grid, the p-tap shapes (`psubdiff`,
`psubdiffcont`) are walls. The open region connected to the outside must not reach any transistor gate
or MiM cap shape. The same test runs with n-tap walls for every p-channel gate. One gap in a ring is
enough to fail.

## Planted faults (`signoff/faults.py`, exercised by `tests/test_signoff.py`)
Each fault is derived from the generated layout of its form (`build/layout/` for the design, `build/forms/F/layout/` with
`--form F`). Positions come from `CELL.place.json` and the shapes of `CELL.mag`; no coordinate is written in the script.
The layout itself is not touched. The faulted `.mag` and `.gds` go to `build/faults/<kind>_CELL/` (`build/forms/F/faults/...`),
with a `fault.json` that says what was changed. The faults are:
- `missize`: in the widest single-finger transistor (comparator: XP3, W = 8 µm), Magic erases
  the lower quarter of the diffusion. LVS of the faulted GDS (`LVS_GDS`) then fails with **property errors** (the topology
  still matches uniquely).
- `spacing`: a metal1 tab from one source/drain strip stops 0.07 µm short of the next one
  (met1.2 is 0.14 µm). DRC fails in **both** Magic and KLayout. The test asserts each count is > 0.
- `noring`: the outer p-tap ring is erased. `check_guard_ring.py` then fails. The test also checks
  that the unmodified layout passes.
- `flycap` (spec fault `flycap_plates_shorted`): a flying cap is a schematic cap with both plates off the substrate net. The
  script takes the first in netlist order (scbc: XC1, FLY1T/FLY1B). In its lowest drawn unit, a 1 µm metal4 bar runs from the
  top plate (the metal4 over the capm contact) to the metal4 of the unit's own bottom-plate via3 strip, found in the .mag inside
  the unit's box. LVS of that GDS must fail, because the two plate nets merge. The test also checks that the unchanged layout matches.
- `mimcut` / `mimrule` (spec fault `mim_spacing_cut`): the kit's MiM-to-MiM rule is **capm.2a = 0.84 µm**. Magic
  `sky130A.tech` has `spacing *mimcap *mimcap 840 touching_ok "MiM cap spacing < %d (capm.2a)"` (the DRC section is in nm), and KLayout
  `sky130A_mr.drc` has `capm.space(0.84, euclidian).output("capm.2a", ...)`. The script reads both at run time and stops if they
  disagree. It picks two adjacent MiM units from place.json. They must have the same capm extent across the gap, no other capm
  between them, the same bottom-plate net, no foreign metal3/via2/via3 nearby and no via within 0.2 µm of the gap; dummies are
  taken first, then units of one cap. The script extends the second unit's capm over its whole edge toward the first, so that the
  capm-to-capm space is **0.835 µm** (`mimcut`, one 0.005 µm grid step below the rule) or **0.84 µm** (`mimrule`, exactly the rule).
  It also fills the metal3 between the two bottom plates, which must move with the capm: this keeps the capm.3 enclosure and
  makes one bottom plate, so capm.2b and capm.11 do not come into play. Only capm.2a is then tested. In the tests, `mimcut` must fail
  **both** decks, with capm.2a named in both reports, and `mimrule` must pass both with 0 errors. The klayout module also
  measures the GDS itself: `mimrule` has no capm pair below the rule and one pair exactly at it.

- `opennet` (spec fault `net_opened`) and `pinmove`, on the whole block (`ceripple`, hierarchical): the script copies the
  cells' `.mag` files beside the faulted top, so Magic writes the whole GDS from the fault folder. `layout/top.py` records
  in `ceripple.place.json` what it draws for each routed net (`routes`: `wires` as drawn, `vias` with the via3 cut and its
  pads, `ends`, `access` = each cell port's via stack) and for each pin its `layer`, `label` box and `port` number (`labels`:
  the plain labels of the internal nets); the drawn top is unchanged by the record (`.mag` identical apart from its timestamp).
  - `opennet [NET]`: a net that joins two cells and has no pin (default: the first the router laid; the test names
    VINT1, the monitor's output to the comparator's INP). From the record, the script finds the via3s whose removal parts
    the cells' pin stacks (metal of one layer joins where it touches, metal3 over metal4 only through a via3), takes the one
    in the middle, and Magic erases that cut and paints its metal3 and metal4 pads back: only the via is gone. Where no single
    via parts them, a 1 µm gap is cut across the longest wire that does. The script checks that the cut is gone from the
    faulted `.mag`. LVS of that GDS must fail (netgen: the top's net count differs, `Net: VINT1` in the mismatch).
  - `pinmove [PIN [ONTO]]`: Magic erases the pin's label in its recorded box and writes it, with its port number, in
    another pin's label box (default PIN: the last of the `.subckt` line; ONTO: the nearest pin on the same side and layer;
    the test moves DOUT onto FIRE, 15 µm apart on the left edge). The top then names two pins on FIRE's net and DOUT's
    net has no pin: LVS must fail (netgen: `Top level cell failed pin matching`). This kind has no name in the spec's
    fault inventory, so its test is not marked.
  Both tests run in the small form (CF_M = 2) and check that the fault script leaves the form's layout folder and
  `build/layout` byte for byte; the unfaulted top's LVS (the control) runs once a session, beside the first fault's LVS.

| fault | cell (form) | result |
|---|---|---|
| missize | comparator (full) | LVS from GDS: property error, exit 1 |
| spacing | comparator (full) | Magic and KLayout > 0 |
| noring | comparator, monitor (full) | ring check exit 1 (unchanged layout: exit 0) |
| flycap | scbc (small, XC1) | LVS errors = 2, not unique, exit 1 (unchanged: unique match) |
| flycap | scbc (full, XC1) | LVS errors = 2, exit 1 |
| mimcut | monitor (full: C_INT array dummies 0,0 / 0,1) | Magic 1 (capm.2a), KLayout 1 (capm.2a) |
| mimrule | monitor (full) | Magic 0, KLayout 0 |
| mimcut | scbc (small: two XC1 units) | Magic 1 (capm.2a), KLayout 1 (capm.2a) |
| mimrule | scbc (small) | Magic 0, KLayout 0 |
| mimcut / mimrule | scbc (full: two XCP units) | Magic 1, KLayout 1 (capm.2a) / Magic 0, KLayout 0 |
| opennet | ceripple (small, VINT1: via3 at (87.0, 511.0) µm, Xmon → Xcmp) | LVS errors = 2, not unique, exit 1 (unchanged top: unique match, errors 0) |
| pinmove | ceripple (small, DOUT onto FIRE) | LVS errors = 1, not unique ("failed pin matching"), exit 1 (unchanged top: unique match) |

Fault classes of the specification that these tests catch (each test marked `fault(name)` records its outcome for the checker):
`device_missized`, `spacing_cut`, `guard_ring_removed`, `flycap_plates_shorted` (scbc, small form in CI), `mim_spacing_cut`
(monitor and scbc's small form in CI, with the at-rule control) and `net_opened` (the whole block's small form in CI, with
the unfaulted block's LVS as the control).

## Results (comparator, netlist with 37 transistors, M1/M2 W=160 L=2, drawn ABBA ABBA)
| step | result | time |
|---|---|---|
| DRC | Magic 0, KLayout 0 (FEOL+BEOL+offgrid) | 1.2 s + 5.9 s |
| LVS (from GDS) | unique match, 0 property errors, 37 = 37 devices (layout chunks and fingers merged) | 1.5 s + 0.0 s |
| PEX | 670 R, 695 C, internal nets named; nominal offset tt 27 °C VCM 0.6: −0.11 mV (schematic +0.006 mV), see docs/cells/comparator.md | 1.0 s |
| guard ring | closed p-tap ring, n-tap ring around all pfets | <1 s |
| faults | missize → LVS property error; spacing → Magic and KLayout > 0; noring → ring check exit 1 | — |

## Results (monitor, netlist with 522 transistors + C_S, C_INT1/2 (4 × 20×20 each), VR decap 30×30)
| step | result | time |
|---|---|---|
| DRC | Magic 0, KLayout 0 (FEOL+BEOL+offgrid) | 2–3 s + 20 s |
| LVS (from GDS) | unique match, 0 property errors, 820 = 820 devices, 404 nets (the schematic lists the dummy ring, `XCDUM`) | 5.1 s + 0.1 s |
| PEX | `build/pex/monitor.pex.spice`, schematic port order | 6 s |
| guard ring | closed | <4 s |
| faults | noring → ring check exit 1; mimcut → Magic 1 / KLayout 1 (capm.2a); mimrule → 0 / 0 | — |

## Results (scbc)
| step | design (CF_M = 34) | small form (CF_M = 2, CI) |
|---|---|---|
| layout | 2.3–3.0 s, 387 × 304 µm (0.118 mm²) | 2.0 s, 245 × 307 µm |
| DRC | Magic 0, KLayout 0 (1.3 s + 39 s) | Magic 0, KLayout 0 (1.2 s + 8 s) |
| LVS (from GDS) | unique match, 0 errors (~5 s) | unique match (~5 s) |
| PEX | 4599 R, 3055 C (1.1 s); extracted efficiency in docs/cells/scbc.md | not run |
| faults | flycap → LVS errors; mimrule → 0 / 0; mimcut → 1 / 1 (capm.2a) | flycap → LVS errors; mimcut → 1 / 1; mimrule → 0 / 0 |

## Not done yet
- The common-centroid array assumes two rows (2 × m). The bank split follows the netlist order; no placement optimisation.
- The missize/spacing fault tests run on the comparator only.
- PEX still extracts the .mag (LVS reads the GDS).
