# Sign-off flow (layout, DRC, LVS, PEX, guard ring, planted faults)

All scripts run from any directory. Each takes `CELL`, needs `PDK_ROOT` (the kit files are used where
they are installed, never copied) and writes only under `build/`. The kit is the one the specification names
(`pdk:` at the top of `spec/ceripple.yaml`, or of the file `CERIPPLE_SPEC` points at): `signoff/common.sh` reads it
and takes the Magic rc, netgen setup and KLayout deck from `$PDK_ROOT/<pdk>/libs.tech/`; a kit that is not under
`$PDK_ROOT` stops the script with one line (exit 2). They exit with code 2 and one line when a tool, the kit or the cell is missing,
and with code 1 and the report path when a check fails.

| step | command | output |
|---|---|---|
| layout | `bash signoff/layout.sh CELL` | `build/layout/CELL.mag`, `.gds`, `.place.json` (device/ring positions) |
| DRC | `bash signoff/drc.sh CELL` | `build/signoff/CELL.drc.json` `{cell, kind, errors, magic, klayout, report, klayout_report, seconds}` + stamp |
| LVS | `bash signoff/lvs.sh CELL` | `build/signoff/CELL.lvs.json` `{cell, kind, errors, unique_match, property_errors, report, seconds}` + stamp |
| PEX | `bash signoff/pex.sh CELL` | `build/pex/CELL.pex.spice` (for `VIEW=pex`) and `build/signoff/CELL.pex.json` `{cell, kind, errors, netlist, resistors, capacitors, seconds}` + stamp |
| guard ring | `python3 layout/check_guard_ring.py CELL [--mag F]` | exit 0 closed / 1 open |
| faults | `python3 signoff/faults.py missize\|spacing\|noring CELL` | `build/faults/<kind>_CELL/` |
| tests | `python3 -m pytest -q tests/test_signoff.py` | ~55 s (13 tests) |
| stale reports | `python3 -m pytest -q tests/test_stale_report.py` | ~15 s (16 tests) |

## Layout (`layout/CELL.tcl` → `layout/lib.tcl` → `layout/gen.py`)
`signoff/layout.sh` runs `magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc layout/CELL.tcl` (`$PDK`: the specification's `pdk:`, sky130A).
The script sources `layout/lib.tcl`, which works in two passes:

1. `layout/netlist.py` reads `netlist/CELL.spice` with `netlist/params.spice`. It evaluates
   parameters with `ceripple.pybench`, expands the file's own subcircuits and returns a flat device list. Every W, L and cap size
   comes from there. No size is written in `layout/`. A device wider than 10 µm is drawn
   as `nf = ceil(W/10)` fingers. More than 4 fingers are drawn as parallel chunks of at most 4 fingers,
   and netgen merges them back into the schematic's one device.
   - **Matched pairs** (`gen.matched_pairs`): two chunked transistors with the same model, W, L, nf and m, the same
     source and bulk net, and different gate and drain nets (the comparator's XM1/XM2). Their chunks are split
     evenly into an even number of chunks and drawn interleaved, common-centroid, at the place of the pair's first device:
     `A B B A A B B A` for 4 + 4 chunks. Both drain tracks and the tail (source) track then span the same
     x range, so both halves see the same wiring, tail strap and row position. No coordinates are written for one cell.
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
   - port labels (`port make i` in schematic order) on the port columns, in metal1;
   - a plain label (not a port) on every internal net, on its column (metal1) or its track (metal2). Without it
     the extracted netlist names internal nets `a_X_Y` and, after `extresist`, **drops their coupling caps**
     (the comparator's DIP/DIN showed 114/118 fF instead of ~250 fF). The benches also probe internal nodes
     (`xa.outp` in tb_comparator_offset), which must exist in the pex view too.
4. A cell with MiM capacitors or more than 100 transistors (the monitor) is assembled by `layout/banks.py` instead:
   - **banks**: the transistors are cut into consecutive slices of the netlist order (a subcircuit stays together),
     as many as needed for rows of about 150 µm (at least the cap block's width). Each bank is the row pair above:
     PMOS row in its own n-well with a closed n-tap ring, NMOS row, the same four track channels. A p-tap bar runs
     between banks and joins the outer ring.
   - **metal3 jumpers** instead of right-hand columns: all tracks of one net (in any channel, bank, or the cap
     channel) are joined by one vertical metal3 line with a via2 on each track. Its x is a free 0.7 µm slot as close
     as possible to the median of the net's terminals, so the metal2 tracks stay short and are shared.
   - the n-well net is tied to each bank's n-tap ring and the substrate net to each p-tap bar by a metal1 tie right of the rows.
   - **MiM block** above the banks (kit generator `sky130::sky130_fd_pr__cap_mim_m3_1_draw`, one unit per scratch cell):
     the matched pair (two caps with the same W, L and m > 1: C_INT1/C_INT2) is a 2 × m common-centroid array
     (ABBA / BAAB for m = 4). It sits inside a ring of dummy units of the same size (4·(m+2) − 2m = 16 for m = 4), with both plates on the substrate net.
     The top-row and side dummies are joined by metal3 and metal4 bridges, and each bottom-row dummy drops to the VSS track.
     Each active unit takes its bottom plate (metal3) into the column gap at its right and its top plate (metal4) into the gap
     at its left. Each gap has four line slots, so no line crosses another. The metal4 lines go down to metal3 through a via3 row under the array.
     The other caps (C_S, the VR decap) stand to the right and each plate drops straight down. All lines end
     with a via2 on a metal2 track of the **cap channel** (`Ccap`) between the top p-tap bar and the caps.
     Lines keep 1.5 µm or more from a foreign MiM cap (Magic: metal3 to capm 1.34 µm).
   - Netgen does not drop the dummy caps. They extract as cap devices with both pins on VSS, which netgen merges into one
     device. **The schematic must therefore list them** (see the monitor section below). When the schematic lists dummy caps
     (a cap with both pins on one net), the generator checks that they match the ring it draws (count, size, net), and stops otherwise.
   - Scratch cells are shared by identical devices (same model, finger width, L, nf), so the kit generator runs 16 times for the monitor, not 522.

## Report provenance (`ceripple/provenance.py`)
Every DRC, LVS and PEX report carries a stamp of what it was made from:
- `sources_sha`: sha256 over the sorted (relative path, contents) of every file under `layout/` and `netlist/`
  (and of `CERIPPLE_NETLIST_DIR` when set). A change to any of them makes every report stale.
- `pdk`: the kit the specification named when the report was made.
- `checked`: `{name: {path, sha}}` of the files the check read: DRC `mag` and `gds`; LVS `mag` and `schematic`
  (`netlist/CELL.spice`); PEX `mag` and `pex`, the sha of the extracted netlist `build/pex/CELL.pex.spice` itself.
  With `DRC_MAG`/`DRC_GDS`/`LVS_MAG` (planted faults) these are the files actually checked.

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

## LVS (`signoff/lvs.sh`)
Magic `extract all` and `ext2spice lvs` on a copy of the .mag in `build/signoff/ext_CELL/`. Netgen cannot
evaluate `{PARAM}`, so `signoff/flatparams.py` writes `build/signoff/CELL.lvs_schematic.spice`, a copy
of `netlist/CELL.spice` with every parameter expression evaluated. `netlist/` stays the source.
If the file's subcircuits take parameters (the monitor's `monitor_tg wn= wp=`), netgen cannot pass them down. flatparams then
writes the cell flat instead: `layout/netlist.py` expands the subcircuits with their parameters, and each device is written with its evaluated W/L/m.
`CERIPPLE_NETLIST_DIR` (layout and LVS) reads the netlist from another folder. It is used only to try a netlist change in `build/` before it goes into `netlist/`.
Then `netgen -batch lvs "<layout> CELL" "<schematic> CELL" <pdk>_setup.tcl` (`sky130A_setup.tcl`). `errors` = 0 only if the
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

## Results (comparator, netlist with 37 transistors, M1/M2 W=160 L=2, drawn ABBA ABBA)
| step | result | time |
|---|---|---|
| layout | 193 × 60 µm (outer ring included) | 1.0 s |
| DRC | Magic 0, KLayout 0 (FEOL+BEOL+offgrid) | 0.8 s + 4.6 s |
| LVS | unique match, 0 property errors, 37 = 37 devices (layout chunks and fingers merged: 30 parallel merges) | 0.7 s + 0.1 s |
| PEX | 670 R, 695 C, internal nets named; nominal offset tt 27 °C VCM 0.6: −0.11 mV (schematic +0.006 mV), see docs/cells/comparator.md | 0.7 s |
| guard ring | closed p-tap ring, n-tap ring around all pfets | <1 s |
| faults | missize → LVS property error; spacing → Magic 4 / KLayout 2; noring → ring check exit 1 | — |
| `pytest tests/test_signoff.py` | all comparator cases pass | — |

## Results (monitor, netlist with 522 transistors + C_S, C_INT1/2 (4 × 20×20 each), VR decap 30×30)
| step | result | time |
|---|---|---|
| layout | 3 banks, 269 × 240 µm including the outer ring; 178 metal3 jumpers; 8 + 16 dummy + 2 MiM units | 2.2 s |
| DRC | Magic 0, KLayout 0 (FEOL+BEOL+offgrid) | 1.5 s + 15–20 s |
| LVS | **with the dummy line below in the schematic**: unique match, 0 property errors, 530 = 530 devices, 235 nets. Without it: 1 extra device (the merged VSS–VSS dummy cap), so LVS fails | 1.5 s + 0.1 s |
| PEX | `build/pex/monitor.pex.spice`, schematic port order; 4403 R, 3042 C | 2 s |
| guard ring | closed p-tap ring and bars around everything (caps included), one n-tap ring per bank | <1 s |
| faults | noring → ring check exit 1 (655 device shapes open); spacing (by hand) → Magic 2 / KLayout 1 | — |

The line the monitor netlist needs (after `XCI2`, same parameters as the array):
```
* dummy ring of the C_INT1/C_INT2 common-centroid array (both plates on VSS; layout/banks.py draws 4*(CI_M+2)-2*CI_M units)
XCDUM VSS VSS sky130_fd_pr__cap_mim_m3_1 w={CI_W} l={CI_L} mult={2*CI_M+8} m={2*CI_M+8}
```


## Not done yet
- The monitor's LVS test fails until `netlist/monitor.spice` has the `XCDUM` line above. The layout is drawn with the dummies either way.
- The common-centroid array assumes two rows (2 × m). The bank split follows the netlist order; no placement optimisation.
- The missize/spacing fault tests run on the comparator only. The monitor has the noring test and a common-centroid check.
