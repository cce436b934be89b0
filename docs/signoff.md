# Sign-off flow (layout, DRC, LVS, PEX, guard ring, planted faults)

All scripts run from any directory. Each takes `CELL`, needs `PDK_ROOT` (the kit files are used where
they are installed, never copied) and writes only under `build/`. They exit with code 2 and one line when a tool, the kit or the cell is missing,
and with code 1 and the report path when a check fails.

| step | command | output |
|---|---|---|
| layout | `bash signoff/layout.sh CELL` | `build/layout/CELL.mag`, `.gds`, `.place.json` (device/ring positions) |
| DRC | `bash signoff/drc.sh CELL` | `build/signoff/CELL.drc.json` `{cell, errors, magic, klayout, report, klayout_report, seconds}` |
| LVS | `bash signoff/lvs.sh CELL` | `build/signoff/CELL.lvs.json` `{cell, errors, unique_match, property_errors, report, seconds}` |
| PEX | `bash signoff/pex.sh CELL` | `build/pex/CELL.pex.spice` (for `VIEW=pex`) |
| guard ring | `python3 layout/check_guard_ring.py CELL [--mag F]` | exit 0 closed / 1 open |
| faults | `python3 signoff/faults.py missize\|spacing\|noring CELL` | `build/faults/<kind>_CELL/` |
| tests | `python3 -m pytest -q tests/test_signoff.py` | ~25 s |

## Layout (`layout/CELL.tcl` → `layout/lib.tcl` → `layout/gen.py`)
`signoff/layout.sh` runs `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/CELL.tcl`.
The script sources `layout/lib.tcl`, which works in two passes:

1. `layout/netlist.py` reads `netlist/CELL.spice` with `netlist/params.spice`. It evaluates
   parameters with `ceripple.pybench`, expands the file's own subcircuits and returns a flat device list. Every W, L and cap size
   comes from there. No size is written in `layout/`. A device wider than 10 µm is drawn
   as `nf = ceil(W/10)` fingers. More than 4 fingers are drawn as parallel chunks of at most 4 fingers,
   and netgen merges them back into the schematic's one device.
2. `gen.py devices` emits calls to the kit generators
   (`sky130::sky130_fd_pr__{n,p}fet_01v8[_lvt]_draw` with the kit's `_defaults` merged in,
   `guard 0`, gate contact on top for pfets and at the bottom for nfets). Each device goes into its own
   scratch cell `build/layout/tmp/CELL__<dev>.mag`.
3. `gen.py assemble` reads those scratch cells' rectangles (metal1 pads → gate / source / drain by
   position). It then places the devices, flattens them into `CELL`, and draws the rest:
   - a PMOS row inside one n-well with a closed **n-tap ring**, and an NMOS row below it;
   - each terminal gets a metal1 stub to a metal2 track of its net in the row's channel. The channels are: PMOS gates
     above, PMOS S/D below, NMOS S/D above, NMOS gates below. Tracks are shared by nets whose spans do not overlap
     (left-edge assignment);
   - a net found in several channels (and every port) gets a metal1 column at the right, with via1 onto its tracks;
   - tap straps across the rows at least every 10 µm (n-tap in the well, p-tap outside), for LU.2/LU.3;
   - a closed **p-tap (substrate) ring** around the whole cell. The bulk nets connect to the n-tap ring (pfet bulk net)
     and to the outer ring (nfet bulk net) with an mcon where their column crosses the ring;
   - port labels (`port make i` in schematic order) on the port columns, in metal1.

## DRC (`signoff/drc.sh`)
Magic `drc style drc(full)`, `drc check`, `drc list count total` on the .mag (list of errors in
`CELL.magic_drc.txt`). Then KLayout in batch with the kit deck `sky130A_mr.drc`, using `feol=true beol=true
offgrid=true` and no density check. The count is the number of `<item>` in the lyrdb. `errors` = magic + klayout.

## LVS (`signoff/lvs.sh`)
Magic `extract all` and `ext2spice lvs` on a copy of the .mag in `build/signoff/ext_CELL/`. Netgen cannot
evaluate `{PARAM}`, so `signoff/flatparams.py` writes `build/signoff/CELL.lvs_schematic.spice`, a copy
of `netlist/CELL.spice` with every parameter expression evaluated. `netlist/` stays the source.
Then `netgen -batch lvs "<layout> CELL" "<schematic> CELL" sky130A_setup.tcl`. `errors` = 0 only if the
report says the circuits match uniquely and has no property errors. Otherwise it is the number of bad nets and elements (at least 1).

## PEX (`signoff/pex.sh`)
Magic extraction with capacitance, coupling and resistance (`extresist all`, `ext2spice extresist on`,
`cthresh 0.01`, lvs-style device cards). The result is `build/pex/CELL.pex.spice`, a `.subckt CELL` whose
port order is checked against the schematic header (the script fails if they differ).
The runner includes it for `VIEW=pex` (docs/flow.md).

## Guard ring check (`layout/check_guard_ring.py`)
The check works on the flat .mag. On a coordinate-compressed grid, the p-tap shapes (`psubdiff`,
`psubdiffcont`) are walls. The open region connected to the outside must not reach any transistor gate
or MiM cap shape. The same test runs with n-tap walls for every p-channel gate. One gap in a ring is
enough to fail.

## Planted faults (`signoff/faults.py`, exercised by `tests/test_signoff.py`)
Each fault is derived from the real layout in `build/layout/`. Positions come from `CELL.place.json`. The faults are:
- `missize`: in the widest single-finger transistor (comparator: XP3, W = 8 µm), Magic erases
  the lower quarter of the diffusion. LVS then fails with **property errors** (the topology still matches uniquely).
- `spacing`: a metal1 tab from one source/drain strip stops 0.07 µm short of the next one
  (met1.2 is 0.14 µm). DRC fails in **both** Magic and KLayout. The test asserts each count is > 0.
- `noring`: the outer p-tap ring is erased. `check_guard_ring.py` then fails. The test also checks
  that the unmodified layout passes.

## Results (comparator, netlist as of this writing: 36 transistors, M1/M2 W=120 L=2)
| step | result | time |
|---|---|---|
| layout | 168 × 54 µm (outer ring included) | 2.0 s |
| DRC | Magic 0, KLayout 0 (FEOL+BEOL+offgrid) | 1.2 s + 7.3 s |
| LVS | unique match, 0 property errors, 36 = 36 devices (layout chunks and fingers merged: 22 parallel merges) | 0.9 s + 0.1 s |
| PEX | 559 R, 435 C; ngspice reads it (operating point and `tb_comparator_offset --view pex` ran) | 0.8 s |
| guard ring | closed p-tap ring, n-tap ring around all pfets | <1 s |
| faults | missize → LVS property error; spacing → Magic 4 / KLayout 2; noring → ring check exit 1 | — |
| `pytest tests/test_signoff.py` | 6 passed, 4 skipped (monitor) | ~25 s |

## Not done yet
- **monitor**: `layout/netlist.py` already flattens its hierarchy (522 transistors + 4 MiM caps).
  Still missing: the MiM cap placement in `gen.py` (C_INT1/C_INT2 as a common centroid with dummy caps
  around them; C_S; the VR decap), cap plate routing (metal3 bottom plate / metal4 top plate, down to the
  metal2 tracks) and `layout/monitor.tcl`. Until then the monitor tests skip with that reason.
- The single PMOS/NMOS row pair gives a long, flat cell. A cell the size of the monitor should use several row pairs (banks)
  with the columns shared.
