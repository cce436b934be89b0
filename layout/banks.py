"""Bank assembler for large cells and cells with MiM capacitors (called by layout/gen.py assemble).

Floor plan (y grows upward, all coordinates in Magic internal units, 1 = 5 nm):

    outer p-tap ring ------------------------------------------------------------------
      MiM block: common-centroid array of a matched pair (ABBA / BAAB) inside a ring of dummy
                 units (both plates on the substrate net), and a grid of the other caps
      Ccap     : metal2 tracks of the cap nets (cap plates come down on metal3 / metal4)
    p-tap bar
      bank B-1 : Cg_p / PMOS row / Csd_p (one n-well and n-tap ring per well net) Csd_n / NMOS row / Cg_n
    p-tap bar
      ...
      bank 0
    outer p-tap ring ------------------------------------------------------------------

Each bank is the row pair of gen.py (metal1 stubs from every terminal to a metal2 track of its
net in the channel next to the row). A bank's p-channel devices are grouped by their bulk (n-well)
net; each group gets its own n-well and n-tap ring, WELL_SEP from the next (nwell.2a). Tracks of one
net in different channels (and banks, and the cap channel) are joined by one vertical metal3 jumper
with a via2 on each track. The jumper x is picked near the net's terminals in a free 0.7 um slot, so
the tracks stay short and are shared (left-edge packing). Each n-tap ring is tied to its well net
and each p-tap bar to the substrate net by a metal1 tie right of the devices. No metal2 runs under
a MiM cap: the transistors sit below the cap channel, never under the block.
Every size comes from the schematic (layout/netlist.py); dummy units copy the matched caps' unit.

Column floor plan (a cell with MiM caps and no matched pair: the converter, whose switched wiring is
lost charge every cycle): the cap channel runs along the bottom, the cap block stands on it at the
right, and the banks are stacked in a narrow column at the left, one per group of devices that belong
together (clusters: a switch segment with its drivers, the clock core, each delay line, the pump),
each bank's rows ordered for short nets (order_rows). Gate nets then stay inside their bank.
"""
from __future__ import annotations

import itertools
import math
from pathlib import Path

from geom import (U, Tcl, ring, tap_line, um, dev_cell, device_geometry, read_mag, bbox, even,
                  left_edge, row_place, label_names, tmp_dir, write_place,
                  ROW_GAP, STUB, V1, TRACK_W, TRACK_P, CH_CLEAR, RING_SIDE, WELL_SEP, HV_CLEAR, HV_SEP,
                  RING_DIFF, RING_LI, RING_CON, RING_INSET, NWELL_OVER, TRACK_EXT, LABEL_BACK)

V2 = 56          # via2 (0.2 cut + 0.04 metal2 surround each side)
V2_M3 = 70       # metal3 pad over a via2 (met3.4: 0.065)
V3 = 64          # via3 (0.2 cut + 0.06)
V3_PAD = 80      # metal3 / metal4 pad around a via3
JW = 60          # metal3 jumper / cap line width (0.3)
JP = 140         # jumper slot pitch (0.7)
TARGET_W = 150 * U   # bank width aimed at (um), at least the cap block's width
CAP_GAP_ROW = 320    # plate-to-plate space between rows of the cap array (capm to foreign met3: 1.34 um)
CAP_LINE_M = 300     # plate edge to first line in a column gap
CAP_SINGLE_GAP = 1000
CAP_VIA_DROP = 400   # plate bottom to the via3 row under the cap block
DUMMY_DROP_W = 100
# cap grid (caps that are not a matched pair): plates CAP_GAP apart in both directions. Two plates
# of different caps are then 1.6 um apart and a plate 1.8 um from a foreign capm (Magic: 1.34 um).
CAP_GAP = 320
BRIDGE_IN = 200      # a bridge stops this far inside the plates it joins (keeps it off the corners)
M4_BAR_OFF = 100     # metal4 bar (horizontal top-plate join) above the lower plate's top edge ...
M4_BAR_W = 120       # ... and its width: 0.5 um or more from the kit's metal4 bottom-plate strips
M4_STUB_W = 300      # metal4 stub from a top plate up to its bar
CAP_TOP_MARGIN = 300 # block top above the top plates (room for the top row's bars)
DROP_IN = 400        # a drop line's distance inside its plate (metal3) / top plate (metal4) edge
DROP_SEP = 200       # least distance between a unit's two drops (its metal4 drop ends in a via3 onto
                     # metal3 under the block, beside the bottom plate's metal3 drop)


def drop_x(bx: int, tp) -> int:
    """x of a unit's top-plate (metal4) drop: DROP_IN inside the top plate's right edge, unless that
    comes within DROP_SEP of the bottom plate's drop at bx (a small unit: a 4 x 4 um plate puts both
    at one x, and the via3 at the foot of the metal4 drop would join the plates). Then it moves
    DROP_SEP left of bx, or right of it where the top plate has no room on the left."""
    tx = even(tp[2] - DROP_IN)
    if abs(tx - bx) >= DROP_SEP:
        return tx
    if bx - DROP_SEP - JW // 2 >= tp[0]:
        return bx - DROP_SEP
    return bx + DROP_SEP


def cap_geometry(path: Path) -> dict:
    lay = read_mag(path)
    allr = [r for k, v in lay.items() if k != "checkpaint" for r in v]
    return {"bbox": bbox(allr), "plate": bbox(lay["metal3"]), "capm": bbox(lay["mimcap"]),
            "top": bbox(lay["mimcapcontact"])}


def cc_pattern(m: int) -> list[list[int]]:
    """Two rows of m columns; 0 = first cap, 1 = second; row 1 is row 0 inverted (common centroid)."""
    r0 = []
    for i in range(m):
        k = i if i < m / 2 else m - 1 - i
        r0.append(0 if k % 2 == 0 else 1)
    return [r0, [1 - v for v in r0]]


# ---------------------------------------------------------------- cap grid
def snake(p: int, rows: int) -> tuple[int, int]:
    """(column, row) of position p along a column snake: column 0 upward, column 1 downward, ...
    Consecutive positions are always grid neighbours."""
    col, r = divmod(p, rows)
    return col, (r if col % 2 == 0 else rows - 1 - r)


def grid_plan(ms: list[int], pitch_x: int, pitch_y: int) -> dict:
    """Grid placement of caps of one unit size with ms[i] units each. Every cap takes a run of
    consecutive positions along a column snake (so its units are neighbours, joined by bridges), and
    every run holds a position of row 0, next to the cap channel below, where its plates drop. Between
    runs a few positions may stay empty for that. Picks the number of rows and the order of the caps
    that give the smallest enclosing square (then the smallest area): a near-square block.
    Returns {"rows", "cols", "slots": [[(col, row), ...] per cap, in the order of ms]}."""
    n = sum(ms)
    if n == 0:
        return {"rows": 0, "cols": 0, "slots": [[] for _ in ms]}
    seqs = set(itertools.permutations(ms)) if len(ms) <= 7 else {tuple(sorted(ms, reverse=True)),
                                                                   tuple(sorted(ms))}
    best = None
    for rows in range(1, n + 1):
        for seq in sorted(seqs):
            p, starts = 0, []
            for m in seq:
                col = p // rows           # first row-0 position at or after p
                b = col * rows if col % 2 == 0 else col * rows + rows - 1
                if b < p:                 # past an upward column's foot: the next column runs
                    b = (col + 2) * rows - 1   # downward and ends in row 0
                s = max(p, b - m + 1)
                starts.append(s)
                p = s + m
            cols = (p - 1) // rows + 1
            w, h = cols * pitch_x, rows * pitch_y
            key = (max(w, h), w * h, rows, seq)
            if best is None or key < best[0]:
                best = (key, rows, cols, seq, starts)
    _, rows, cols, seq, starts = best
    pool: dict[int, list[int]] = {}
    for i, m in enumerate(ms):
        pool.setdefault(m, []).append(i)
    slots: list[list] = [[] for _ in ms]
    for m, s in zip(seq, starts):
        i = pool[m].pop(0)
        slots[i] = [snake(q, rows) for q in range(s, s + m)]
    return {"rows": rows, "cols": cols, "slots": slots}


def grid_connected(cells: list[tuple[int, int]]) -> bool:
    """True when the grid cells form one 4-connected group (a cap's units joined by bridges)."""
    cells = set(cells)
    if not cells:
        return True
    todo, seen = [next(iter(cells))], set()
    while todo:
        c = todo.pop()
        if c in seen:
            continue
        seen.add(c)
        todo += [(c[0] + dx, c[1] + dy) for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1))
                 if (c[0] + dx, c[1] + dy) in cells]
    return seen == cells


def plan_grid(cell: str, caps: list[dict], x0: int, place) -> tuple[list, list, int, int, dict]:
    """Caps of one unit size as a grid_plan block from x0 (plates of row 0 at y = 0). Units of one cap
    that are grid neighbours are joined by a metal3 bridge between their bottom plates and a metal4
    join between their top plates (straight across a row gap; a bar in the row gap above for a
    column neighbour, since the kit draws a metal4 strip on the bottom plate's right edge). Each unit
    of row 0 drops its bottom plate (metal3) and top plate (metal4) straight down to the cap channel.
    Returns paint, lines, right edge, top edge and the block record."""
    g = cap_geometry(tmp_dir() / f"{dev_cell(cell, caps[0])}.mag")
    pw, ph = g["plate"][2] - g["plate"][0], g["plate"][3] - g["plate"][1]
    pitch_x, pitch_y = pw + CAP_GAP, ph + CAP_GAP
    pitch_x += pitch_x % 2
    pitch_y += pitch_y % 2
    plan = grid_plan([int(c["m"]) for c in caps], pitch_x, pitch_y)
    paint, lines, at = [], [], {}
    for c, cells in zip(caps, plan["slots"]):
        for k, (col, row) in enumerate(cells):
            u = place(c, x0 + col * pitch_x, row * pitch_y, c["name"], c["nets"]["top"], c["nets"]["bot"],
                      unit=k, grid=(col, row))
            at[(col, row)] = (c["name"], u)
    for (col, row), (name, u) in at.items():
        p, tp = u["plate"], u["top"]
        nb = at.get((col + 1, row))
        if nb and nb[0] == name:                       # column neighbour to the right
            q, tq = nb[1]["plate"], nb[1]["top"]
            paint.append(("metal3", p[2] - 10, max(p[1], q[1]) + BRIDGE_IN, q[0] + 10, min(p[3], q[3]) - BRIDGE_IN))
            xa = even((tp[0] + tp[2]) // 2)
            xb = even((tq[0] + tq[2]) // 2)
            yb = p[3] + M4_BAR_OFF
            for xs, t_ in ((xa, tp), (xb, tq)):
                paint.append(("metal4", xs - M4_STUB_W // 2, t_[3] - 10, xs + M4_STUB_W // 2, yb + M4_BAR_W))
            paint.append(("metal4", xa - M4_STUB_W // 2, yb, xb + M4_STUB_W // 2, yb + M4_BAR_W))
        nb = at.get((col, row + 1))
        if nb and nb[0] == name:                       # row neighbour above
            q, tq = nb[1]["plate"], nb[1]["top"]
            paint.append(("metal3", p[0] + BRIDGE_IN, p[3] - 10, p[2] - BRIDGE_IN, q[1] + 10))
            paint.append(("metal4", tp[0] + BRIDGE_IN, tp[3] - 10, tp[2] - BRIDGE_IN, tq[1] + 10))
        if row == 0:                                   # drops to the cap channel
            c = next(c for c in caps if c["name"] == name)
            bx = even(p[0] + DROP_IN)
            paint.append(("metal3", bx - JW // 2, -CAP_VIA_DROP, bx + JW // 2, p[1] + 10))
            lines.append((c["nets"]["bot"], bx, "metal3", -CAP_VIA_DROP))
            tx = drop_x(bx, tp)
            paint.append(("metal4", tx - JW // 2, -CAP_VIA_DROP, tx + JW // 2, tp[1] + 10))
            lines.append((c["nets"]["top"], tx, "metal4", -CAP_VIA_DROP))
    right = x0 + plan["cols"] * pitch_x - CAP_GAP
    top = plan["rows"] * pitch_y - CAP_GAP + CAP_TOP_MARGIN
    rec = {"caps": [c["name"] for c in caps], "rows": plan["rows"], "cols": plan["cols"],
           "pitch": [pitch_x, pitch_y], "x0": x0}
    return paint, lines, right, top, rec


def plan_caps(cell: str, caps: list[dict], subnet: str):
    """Cap block in local coordinates (plate bottoms of the lowest row at y = 0, left edge x = 0).
    Returns units [dict], paint list, lines [(net, x, layer, y_top)] that run down to
    y = -CAP_VIA_DROP, the block's width and height, and the grid blocks drawn."""
    units, paint, lines, blocks = [], [], [], []
    dummies = [c for c in caps if c["nets"]["top"] == c["nets"]["bot"]]
    caps = [c for c in caps if c not in dummies]
    by_size: dict[tuple, list] = {}
    for c in caps:
        by_size.setdefault((c["w"], c["l"], c["m"]), []).append(c)
    # a matched pair: two caps of the same unit and count whose dummy ring the schematic lists (both
    # plates on one net, same unit). Without those dummies LVS would see an extra device, and two
    # caps that merely share a size (scbc's pump and reservoir) are no pair.
    dsizes = {(d["w"], d["l"]) for d in dummies}
    pairs = [v for k, v in by_size.items() if k[2] > 1 and len(v) == 2 and k[:2] in dsizes]
    paired = {id(c) for v in pairs for c in v}
    singles = [c for c in caps if id(c) not in paired]
    x = 0
    top_y = 0

    def place(c, ox_ll, oy_ll, name, ntop, nbot, unit=0, grid=None):
        g = cap_geometry(tmp_dir() / f"{dev_cell(cell, c)}.mag")
        ox, oy = ox_ll - g["bbox"][0], oy_ll - g["plate"][1]
        units.append({"cell": dev_cell(cell, c), "ox": ox, "oy": oy, "name": name, "top": ntop, "bot": nbot,
                      "unit": unit, "grid": grid, "g": g})
        sh = lambda r: (r[0] + ox, r[1] + oy, r[2] + ox, r[3] + oy)  # noqa: E731
        return {k: sh(v) for k, v in g.items() if k != "bbox"} | {"bbox": sh(g["bbox"])}

    for a, b in pairs:
        m = a["m"]
        g = cap_geometry(tmp_dir() / f"{dev_cell(cell, a)}.mag")
        uw, uh = g["bbox"][2] - g["bbox"][0], g["plate"][3] - g["plate"][1]
        gapw = CAP_LINE_M + JW // 2 + 3 * JP + JW // 2 + CAP_LINE_M
        gapw += gapw % 2
        pat = cc_pattern(m)
        ncol, nrow = m + 2, 4
        nd = ncol * nrow - 2 * m
        if dummies:   # the schematic lists the dummy ring (LVS sees it as one device with both pins shorted)
            dn = sum(d["m"] for d in dummies)
            dsz = {(d["w"], d["l"]) for d in dummies}
            if dn != nd or dsz != {(a["w"], a["l"])} or {d["nets"]["top"] for d in dummies} != {subnet}:
                raise SystemExit(f"gen: {cell}: the common-centroid array of {a['name']}/{b['name']} has {nd} dummy units "
                                 f"of {a['w']:g} x {a['l']:g} um on {subnet}; the schematic's dummy caps give {dn} x {sorted(dsz)}")
        cols_x = [x + i * (uw + gapw) for i in range(ncol)]
        rows_y = [j * (uh + CAP_GAP_ROW) for j in range(nrow)]
        grid = {}
        seen: dict[str, int] = {}
        for j in range(nrow):
            for i in range(ncol):
                active = 1 <= j <= 2 and 1 <= i <= m
                if active:
                    c = (a, b)[pat[j - 1][i - 1]]
                    nm, nt, nb = c["name"], c["nets"]["top"], c["nets"]["bot"]
                else:
                    c, nm, nt, nb = a, f"dummy_{a['name']}_{i}_{j}", subnet, subnet
                k = seen[nm] = seen.get(nm, -1) + 1
                grid[(i, j)] = (place(c, cols_x[i], rows_y[j], nm, nt, nb, unit=k, grid=(i, j)), active, nt, nb)
        for (i, j), (u, active, nt, nb) in grid.items():
            p, tp = u["plate"], u["top"]
            if active:
                # bottom plate: metal3 stub into the gap at the right, line slot j-1
                lx = p[2] + CAP_LINE_M + JW // 2 + (j - 1) * JP
                sy = p[1] + 600
                paint.append(("metal3", p[2] - 10, sy, lx + JW // 2, sy + 300))
                lines.append((nb, lx, "metal3", sy + 300))
                # top plate: metal4 stub into the gap at the left, line slot 3-(j-1)
                gl = grid[(i - 1, j)][0]["bbox"][2]
                lx4 = gl + CAP_LINE_M + JW // 2 + (3 - (j - 1)) * JP
                sy4 = p[1] + 1200
                paint.append(("metal4", lx4 - JW // 2, sy4, tp[0] + 10, sy4 + 300))
                lines.append((nt, lx4, "metal4", sy4 + 300))
                continue
            # dummies: bridges to the next dummy (metal3 plates and metal4 top plates)
            for (di, dj) in ((0, 1), (1, 0)):
                nb_ = grid.get((i + di, j + dj))
                if not nb_ or nb_[1]:
                    continue
                q, tq = nb_[0]["plate"], nb_[0]["top"]
                if j == 0 and dj == 0:
                    continue          # bottom row: lines pass between these, each has its own drop
                if dj == 1:           # vertical bridge
                    cx = (max(p[0], tq[0]) + min(p[2], tq[2])) // 2
                    cx -= cx % 2
                    paint.append(("metal3", cx - 600, p[3] - 10, cx + 600, q[1] + 10))
                    paint.append(("metal4", cx - 600, tp[3] - 10, cx + 600, tq[1] + 10))
                else:                 # horizontal bridge (top row, outside every line)
                    cy = (p[1] + p[3]) // 2
                    cy -= cy % 2
                    paint.append(("metal3", p[2] - 10, cy - 600, q[0] + 10, cy + 600))
                    paint.append(("metal4", tp[2] - 10, cy - 600, tq[0] + 10, cy + 600))
            if j == 0:   # bottom-row dummy: both plates down to the substrate net track
                cx = (tp[0] + tp[2]) // 2
                cx -= cx % 2
                paint.append(("metal3", cx - DUMMY_DROP_W // 2, -CAP_VIA_DROP, cx + DUMMY_DROP_W // 2, p[1] + 10))
                paint.append(("metal4", cx - DUMMY_DROP_W // 2, -CAP_VIA_DROP - V3_PAD // 2, cx + DUMMY_DROP_W // 2, tp[1] + 10))
                lines.append((subnet, cx, "via3", -CAP_VIA_DROP))
        x = cols_x[-1] + uw + CAP_SINGLE_GAP
        top_y = max(top_y, rows_y[-1] + uh)
    if dummies and not pairs:
        raise SystemExit(f"gen: {cell}: dummy caps in the schematic but no matched pair to surround")
    # the other caps: one grid block per unit size, left to right
    sizes: dict[tuple, list] = {}
    for c in singles:
        sizes.setdefault((c["w"], c["l"]), []).append(c)
    for grp in sizes.values():
        p_, l_, right, top, rec = plan_grid(cell, grp, x, place)
        paint += p_
        lines += l_
        blocks.append(rec)
        x = right + CAP_SINGLE_GAP
        top_y = max(top_y, top)
    return units, paint, lines, max(x - CAP_SINGLE_GAP, 0), top_y, blocks


# ---------------------------------------------------------------- banks
def well_groups(pf: list[dict]) -> list[tuple[str, list[dict]]]:
    """A bank's p-channel devices grouped by bulk (n-well) net, in order of first appearance."""
    out: dict[str, list] = {}
    for d in pf:
        out.setdefault(d["nets"]["b"], []).append(d)
    return list(out.items())


COL_TRACK_P = 220    # column floor plan: metal2 track pitch (0.8 um between 0.3 um tracks)
COL_JUMPER_P = 300   # ... and metal3 jumper pitch (1.2 um between jumpers)
COL_ROW_GAP = 120    # ... and device-to-device gap in a row (0.6 um: diffusion, poly, metal1 rules hold)
CLUSTER_FANOUT = 12  # a net on more devices than this (a phase, a supply) does not tie a cluster
DELAY_L = 4         # a device this many times the cell's shortest L or longer is a delay element
CLUSTER_MIN = 4      # a group of fewer devices joins the pooled bank of such groups


def clusters(devs: list[dict], ports, caps: list[dict]) -> list[list[dict]]:
    """Transistors in groups that belong together, for the column floor plan: devices joined by an
    internal net (not a port, no MiM plate, no well or substrate) form a group (a gate and its
    drivers); groups of at least CLUSTER_MIN devices that share a port of small fanout (a converter
    segment's enable) are one group. Nets of high fanout (the clock phases, the supplies) join none.
    The small rest (single devices on cap or rail nets: a charge pump) is pooled into one group,
    returned first: it goes next to the cap channel, where its cap plates come down. The group that
    drives the most high-fanout nets (the clock) goes to the middle of the others, so its lines to
    every group are short. Groups keep the netlist order otherwise."""
    bulk = {d["nets"]["b"] for d in devs}
    capnets = {n for c in caps for n in c["nets"].values()}
    fan: dict[str, set] = {}
    for d in devs:
        for n in d["nets"].values():
            fan.setdefault(n, set()).add(d["name"])
    par = {d["name"]: d["name"] for d in devs}

    def find(x):
        while par[x] != x:
            par[x] = par[par[x]]
            x = par[x]
        return x

    def join(names):
        names = list(names)
        for a in names[1:]:
            par[find(a)] = find(names[0])
    free = {n for n, ds in fan.items() if n not in bulk and n not in capnets and len(ds) <= CLUSTER_FANOUT}
    # a delay line (nets between long-channel devices only: the non-overlap chains) is a group of its
    # own, a small bank of its own: the delay and so the dead time grow with its node capacitance
    byname = {d["name"]: d for d in devs}
    lmin = min(d["l"] for d in devs)
    slow = {n for n in free - set(ports) if all(byname[x]["l"] >= DELAY_L * lmin for x in fan[n])}
    for n in slow:
        join(fan[n])
    delay = {x for n in slow for x in fan[n]}
    for n in free - set(ports) - slow:
        join(fan[n] - delay)
    size = lambda x: sum(1 for d in devs if find(d["name"]) == find(x))  # noqa: E731
    for n in free & set(ports):
        big = [x for x in fan[n] if size(x) >= CLUSTER_MIN]
        if len(big) > 1:
            join(big)
    groups: dict[str, list] = {}
    for d in devs:
        groups.setdefault(find(d["name"]), []).append(d)
    big = [g for g in groups.values() if len(g) >= CLUSTER_MIN]
    rest = [d for g in groups.values() if len(g) < CLUSTER_MIN for d in g]
    if len(big) > 2:
        hot = {n for n, ds in fan.items() if len(ds) > CLUSTER_FANOUT and n not in bulk}
        drives = lambda g: sum(1 for d in g if d["nets"].get("d") in hot or d["nets"].get("s") in hot)  # noqa: E731
        clk = max(big, key=drives)
        # its satellites (groups it shares an internal net with: the delay lines) beside it
        own = {n for d in clk for n in d["nets"].values()} & (free - set(ports))
        sat = [g for g in big if g is not clk and any(n in own for d in g for n in d["nets"].values())]
        rest_ = [g for g in big if g is not clk and not any(g is x for x in sat)]
        h = len(rest_) // 2
        big = rest_[:h] + sat[:len(sat) // 2] + [clk] + sat[len(sat) // 2:] + rest_[h:]
    return ([rest] if rest else []) + big


def order_rows(bp: list[dict], bn: list[dict], wid: dict, quiet: set, thick=frozenset()) -> tuple[list, list]:
    """Order of a bank's devices that keeps its nets short: the PMOS row as blocks of one well net
    each (the blocks and the devices inside a block may move), the NMOS row as at most two blocks,
    the 1.8 V devices and the thick-oxide ones (names in `thick`, each block free inside, the two may
    swap). Cost: the sum over nets (but the quiet ones: supplies, wells) of the x span of their
    devices in both rows, with a well or thick-oxide boundary counted as its width. Local search
    (move a device, swap two blocks) until no move helps; deterministic. Returns the PMOS row (well
    blocks contiguous) and the NMOS row (thick-oxide block contiguous)."""
    gap = WELL_SEP + 2 * RING_SIDE + 400
    hgap = 2 * (HV_SEP + RING_SIDE)
    blocks = [list(ds) for _, ds in well_groups(bp)]
    nblocks = [b for b in ([d for d in bn if d["name"] not in thick], [d for d in bn if d["name"] in thick]) if b]

    def centres():
        c, x = {}, 0
        for k, blk in enumerate(blocks):
            if k:
                x += gap
            for d in blk:
                c[d["name"]] = x + wid[d["name"]] // 2
                x += wid[d["name"]]
        x = 0
        for k, blk in enumerate(nblocks):
            if k:
                x += hgap
            for d in blk:
                c[d["name"]] = x + wid[d["name"]] // 2
                x += wid[d["name"]]
        return c

    def cost():
        c, span = centres(), {}
        for d in bp + bn:
            for n in set(d["nets"].values()) - quiet:
                lo, hi = span.get(n, (c[d["name"]], c[d["name"]]))
                span[n] = (min(lo, c[d["name"]]), max(hi, c[d["name"]]))
        return sum(hi - lo for lo, hi in span.values())

    best = cost()
    for _ in range(20):
        improved = False
        for seq in blocks + nblocks:
            for i in range(len(seq)):
                for j in range(len(seq)):
                    if i == j:
                        continue
                    d = seq.pop(i)
                    seq.insert(j, d)
                    c = cost()
                    if c < best:
                        best, improved = c, True
                        break
                    seq.insert(i, seq.pop(j))
        for i in range(len(blocks)):
            for j in range(i + 1, len(blocks)):
                blocks[i], blocks[j] = blocks[j], blocks[i]
                c = cost()
                if c < best:
                    best, improved = c, True
                else:
                    blocks[i], blocks[j] = blocks[j], blocks[i]
        if len(nblocks) == 2:
            nblocks.reverse()
            c = cost()
            if c < best:
                best, improved = c, True
            else:
                nblocks.reverse()
        if not improved:
            break
    return [d for blk in blocks for d in blk], [d for blk in nblocks for d in blk]


def place_nrow(bn: list[dict], geo: dict, thick, gap: int) -> tuple[dict, int, list, list]:
    """The NMOS row from x = 0: runs of 1.8 V devices placed as they come (row_place, with p-tap
    straps), each run of thick-oxide devices (a native nfet_03v3_nvt) inside a thick-oxide block of
    its own: an MV p-tap ring RING_SIDE round its devices, MV p-tap straps inside, HV_SEP between the
    ring and the 1.8 V devices (1.8 V diffusion must stay outside the thick-oxide layer the kit
    derives from the MV diffusion: LV-to-MV diffusion 0.27 um, the HVI 0.185 um beyond it and
    bridged across 0.7 um gaps). Returns ({name: x}, right end, [1.8 V strap x], [block])."""
    nx, nst, hv, x, end = {}, [], [], 0, -gap
    for k, (is_hv, run) in enumerate(itertools.groupby(bn, key=lambda d: d["name"] in thick)):
        run = list(run)
        if is_hv:
            x0 = x + (HV_SEP + RING_SIDE if k else 0)
            sx, send, sst = row_place(run, geo, x0=x0, gap=gap)
            hv.append({"x1": x0 - RING_SIDE, "x2": send + RING_SIDE, "straps": sst,
                       "devs": [d["name"] for d in run]})
            end = send + RING_SIDE
            x = end + HV_SEP
        else:
            sx, end, sst = row_place(run, geo, x0=x, gap=gap)
            nst += sst
            x = end + gap
        nx.update(sx)
    return nx, end, nst, hv


def assemble_banks(cell: str, net: dict, devs: list[dict]) -> Path:
    pf = [d for d in devs if d["kind"] == "pfet"]
    nf_ = [d for d in devs if d["kind"] == "nfet"]
    subnets = {d["nets"]["b"] for d in nf_}
    if len(subnets) > 1:
        raise SystemExit(f"gen: {cell}: one substrate net expected, got {subnets}")
    wellnets = list(dict.fromkeys(d["nets"]["b"] for d in pf))
    subnet = next(iter(subnets), None) or ("VSS" if "VSS" in net["ports"] else None)
    caps = [d for d in net["devices"] if d["kind"] == "cap"]
    tmp = tmp_dir()
    geo = {d["name"]: device_geometry(tmp / f"{dev_cell(cell, d)}.mag", d) for d in devs}
    thick = {d["name"] for d in devs if geo[d["name"]]["thick"]}
    if any(d["kind"] == "pfet" for d in devs if d["name"] in thick):
        raise SystemExit(f"gen: {cell}: thick-oxide p-channel devices are not drawn yet (no MV n-well block)")

    cunits, cpaint, clines, cap_w, cap_h, cap_blocks = plan_caps(cell, caps, subnet)

    # Floor plan. Column (a cell with MiM caps and no matched-pair array: the converter): one narrow
    # bank per group of devices that belong together (banks.clusters), stacked in a column left of
    # the cap block, the cap channel below both. Every gate net then stays inside its bank (a few
    # um of track instead of a bank as wide as the cap block), and the lines that leave a bank (the
    # phases, the cap plates) are short metal3 jumpers up the column. Charge switched on this wiring
    # every cycle is lost. Stack (the monitor, large cells): banks as wide as the cap block below it.
    column = bool(caps) and not any(c["nets"]["top"] == c["nets"]["bot"] for c in caps)
    # column: logic lines spaced wider than the minimum (track and jumper coupling is switched charge)
    tp, jp = (COL_TRACK_P, COL_JUMPER_P) if column else (TRACK_P, JP)
    rgap = COL_ROW_GAP if column else ROW_GAP
    if column:
        grp = clusters(devs, net["ports"], caps)
        nb = len(grp)
        bank_of = {d["name"]: b for b, g in enumerate(grp) for d in g}
        pf = [d for g in grp for d in g if d["kind"] == "pfet"]
        nf_ = [d for g in grp for d in g if d["kind"] == "nfet"]
    else:
        # ---- banks: consecutive slices of the netlist order (keeps a subcircuit's devices together)
        wid = {d["name"]: geo[d["name"]]["bbox"][2] - geo[d["name"]]["bbox"][0] + ROW_GAP for d in devs}
        tot = {k: sum(wid[d["name"]] for d in devs if d["kind"] == k) for k in ("pfet", "nfet")}
        nb = max(1, math.ceil(max(tot.values()) / max(TARGET_W, cap_w)))
        bank_of, acc = {}, {"pfet": 0, "nfet": 0}
        for d in devs:
            bank_of[d["name"]] = min(nb - 1, int(acc[d["kind"]] * nb / max(tot[d["kind"]], 1)))
            acc[d["kind"]] += wid[d["name"]]
    banks = []
    wdev = {d["name"]: geo[d["name"]]["bbox"][2] - geo[d["name"]]["bbox"][0] + rgap for d in devs}
    quiet = {d["nets"]["b"] for d in devs} | ({subnet} if subnet else set())
    for b in range(nb):
        bp = [d for d in pf if bank_of[d["name"]] == b]
        bn = [d for d in nf_ if bank_of[d["name"]] == b]
        if column:
            bp, bn = order_rows(bp, bn, wdev, quiet, thick)
        # PMOS row: one well segment per bulk net, WELL_SEP apart (ring centre lines)
        segs, px, x, pend = [], {}, 0, 0
        for k, (wn, ds) in enumerate(well_groups(bp)):
            if k:
                x = segs[-1]["x2"] + WELL_SEP + RING_SIDE
            sx, send, sst = row_place(ds, geo, x0=x, gap=rgap)
            px.update(sx)
            segs.append({"net": wn, "devs": [d["name"] for d in ds], "x1": x - RING_SIDE,
                         "tie": send + 400, "x2": send + 400 + RING_SIDE, "straps": sst})
            pend = send
        if not column:   # the thick-oxide devices of a stack bank as one block at the row's end
            bn = [d for d in bn if d["name"] not in thick] + [d for d in bn if d["name"] in thick]
        nx, nend, nst, hv = place_nrow(bn, geo, thick, rgap)
        banks.append({"p": [d for s in segs for d in bp if d["name"] in s["devs"]], "n": bn, "px": px, "nx": nx,
                      "segs": segs, "end": max(pend, nend, 0), "nst": nst, "hv": hv})
    xrow_end = max(b["end"] for b in banks)
    x_left = -RING_SIDE
    x_tie_w = xrow_end + 400
    x_tie_s = x_tie_w + 300
    x_right = x_tie_s + 400 if column else max(x_tie_s + 400, cap_w + 300)
    # column: the cap block starts right of the banks' bars (plates never over a transistor)
    cap_x0 = even(x_right + 500 + 800) if column else 0
    for bk in banks:
        if bk["segs"]:
            bk["segs"][0]["x1"] = x_left
            if not column:   # column: a well ends at its own devices (no n-well area on a pumped net)
                bk["segs"][-1].update(tie=x_tie_w, x2=x_right)

    # ---- channels: (bank, name) -> [(net, x, what, payload)]
    CH = ("Cg_n", "Csd_n", "Csd_p", "Cg_p")
    chans: dict = {(b, c): [] for b in range(nb) for c in CH}
    chans[(nb, "Ccap")] = []
    origin = {}
    for b, bk in enumerate(banks):
        for d in bk["p"] + bk["n"]:
            ox = bk["px"][d["name"]] if d["kind"] == "pfet" else bk["nx"][d["name"]]
            origin[d["name"]] = ox
            for tname, pad in geo[d["name"]]["terms"]:
                ch = ("Cg_" if tname == "g" else "Csd_") + ("p" if d["kind"] == "pfet" else "n")
                cx = (pad[0] + pad[2]) // 2 + ox
                cx -= cx % 2
                chans[(b, ch)].append((d["nets"][tname], cx, "stub", (d["name"], pad)))
        for s in bk["segs"]:
            chans[(b, "Csd_p")].append((s["net"], s["tie"], "tie", None))
        for j, h in enumerate(bk["hv"]):   # a thick-oxide block's ring: tied at its right side
            chans[(b, "Csd_n")].append((subnet, h["x2"], "tie", j))
        if subnet:
            chans[(b, "Csd_n")].append((subnet, x_tie_s, "tie", None))
    clines = [(n_, lx + cap_x0, layer, ytop) for n_, lx, layer, ytop in clines]
    for n_, lx, layer, ytop in clines:
        chans[(nb, "Ccap")].append((n_, lx, "cap", (layer, ytop)))
    bank_chs = [(b, c) for b in range(nb) for c in CH]
    # channel order from the bottom up (jumpers are allotted in this order)
    order = {k: i for i, k in enumerate(([(nb, "Ccap")] + bank_chs) if column else (bank_chs + [(nb, "Ccap")]))}

    nets_ch: dict[str, list] = {}
    for k, items in chans.items():
        for n_, *_ in items:
            if k not in nets_ch.setdefault(n_, []):
                nets_ch[n_].append(k)
    for p in net["ports"]:
        if p not in nets_ch:
            raise SystemExit(f"gen: {cell}: port {p} connects to no device")

    # ---- metal3 jumpers: slot per net, conservative vertical extent in channel-index space
    nslot = (x_right - 200 - (x_left + 200)) // jp
    slot_x = lambda k: x_left + 200 + k * jp  # noqa: E731
    occ: list[list] = [[] for _ in range(nslot + 1)]
    top_idx = order[(nb, "Ccap")]
    for n_, lx, layer, ytop in clines:
        for k in range(nslot + 1):
            if abs(slot_x(k) - lx) < JW // 2 + V3_PAD // 2 + 60 + DUMMY_DROP_W // 2:
                occ[k].append((top_idx, top_idx + 1))
    jx = {}
    multi = [n_ for n_, ks in nets_ch.items() if len(ks) > 1]
    multi.sort(key=lambda n_: -(max(order[k] for k in nets_ch[n_]) - min(order[k] for k in nets_ch[n_])))
    for n_ in multi:
        lo = min(order[k] for k in nets_ch[n_])
        hi = max(order[k] for k in nets_ch[n_])
        xs = sorted(x for k in nets_ch[n_] for m_, x, *_ in chans[k] if m_ == n_)
        k0 = min(max(0, (xs[len(xs) // 2] - x_left - 200) // jp), nslot)
        for dk in range(0, 2 * nslot + 2):
            k = k0 + (dk + 1) // 2 * (1 if dk % 2 else -1)
            if 0 <= k <= nslot and all(hi < a or lo > b_ for a, b_ in occ[k]):
                occ[k].append((lo, hi))
                jx[n_] = slot_x(k)
                break
        else:
            raise SystemExit(f"gen: {cell}: no free jumper slot for net {n_}")

    # ---- track assignment (left-edge) per channel
    trk, ntr = {}, {}
    for k, items in chans.items():
        spans: dict[str, list] = {}
        for n_, x, *_ in items:
            spans.setdefault(n_, []).append(x)
        ivs = []
        for n_, xs in spans.items():
            xs = xs + ([jx[n_]] if n_ in jx else [])
            ivs.append((min(xs) - TRACK_EXT, max(xs) + TRACK_EXT, n_))
        ntr[k] = left_edge(ivs, k, trk)
        if column and k[1] != "Ccap":
            # tracks with the most stubs nearest the row: every stub's metal1 runs from its pad
            # across the tracks below its own, so the busy nets get the short stubs
            load = [0] * ntr[k]
            for n_, *_ in items:
                load[trk[(k, n_)]] += 1
            rank = {i: r for r, i in enumerate(sorted(range(ntr[k]), key=lambda i: (-load[i], i)))}
            for n_ in spans:
                trk[(k, n_)] = rank[trk[(k, n_)]]

    # ---- vertical stack
    def ext(row, i):
        return [geo[d["name"]]["bbox"][i] for d in row] or [0]
    if column:   # cap channel at the bottom, the bank column above it
        ccap_bottom = 300
        ccap_top = ccap_bottom + CH_CLEAR + max(ntr[(nb, "Ccap")] - 1, 0) * tp + TRACK_W + CH_CLEAR
        y = ccap_top + 300
    else:
        y = 0
    bars = []
    for b, bk in enumerate(banks):
        bars.append(y)
        y += 400
        n_cg = ntr[(b, "Cg_n")]
        nrow_bottom = y + max(n_cg - 1, 0) * tp + CH_CLEAR + TRACK_W
        ny = nrow_bottom - min(ext(bk["n"], 1))
        ny += ny % 2
        nrow_top = ny + max(ext(bk["n"], 3))
        csdn_top = nrow_top + CH_CLEAR + max(ntr[(b, "Csd_n")] - 1, 0) * tp + TRACK_W
        ring_n_bottom = csdn_top + 400
        prow_bottom = ring_n_bottom + 200 + max(ntr[(b, "Csd_p")] - 1, 0) * tp + CH_CLEAR + TRACK_W
        py = prow_bottom - min(ext(bk["p"], 1))
        py += py % 2
        prow_top = py + max(ext(bk["p"], 3))
        cgp_top = prow_top + CH_CLEAR + max(ntr[(b, "Cg_p")] - 1, 0) * tp + TRACK_W
        ring_n_top = cgp_top + 200
        for h in bk["hv"]:
            h["y"] = [ny + min(geo[n]["bbox"][1] for n in h["devs"]) - HV_CLEAR,
                      ny + max(geo[n]["bbox"][3] for n in h["devs"]) + HV_CLEAR]
        bk.update(ny=ny, py=py, nrow_bottom=nrow_bottom, nrow_top=nrow_top, prow_bottom=prow_bottom,
                  prow_top=prow_top, ring_n=(ring_n_bottom, ring_n_top))
        y = ring_n_top + 400
    top_bar = y
    bars.append(top_bar)
    if not column:
        ccap_bottom = top_bar + 300
        ccap_top = ccap_bottom + CH_CLEAR + max(ntr[(nb, "Ccap")] - 1, 0) * tp + TRACK_W + CH_CLEAR
    cap_y0 = ccap_top + 200 + CAP_VIA_DROP
    cap_y0 += cap_y0 % 2
    ring_out_top = cap_y0 + cap_h + 500 if caps else top_bar
    if column:
        ring_out_top = max(ring_out_top, top_bar)

    def track_y(k, i):
        b, ch = k
        if ch == "Ccap":
            return ccap_bottom + CH_CLEAR + i * tp + TRACK_W // 2
        bk = banks[b]
        if ch == "Cg_n":
            return bk["nrow_bottom"] - CH_CLEAR - i * tp - TRACK_W // 2
        if ch == "Csd_n":
            return bk["nrow_top"] + CH_CLEAR + i * tp + TRACK_W // 2
        if ch == "Csd_p":
            return bk["prow_bottom"] - CH_CLEAR - i * tp - TRACK_W // 2
        return bk["prow_top"] + CH_CLEAR + i * tp + TRACK_W // 2

    t = Tcl()
    t.lines += ["snap internal", f"load {cell} -silent", "select top cell", "erase *"]
    placed = []
    for b, bk in enumerate(banks):
        for d in bk["p"] + bk["n"]:
            ox = origin[d["name"]]
            oy = bk["py"] if d["kind"] == "pfet" else bk["ny"]
            bb = geo[d["name"]]["bbox"]
            t.lines += [f"box values {um(ox + bb[0])} {um(oy + bb[1])} {um(ox + bb[0])} {um(oy + bb[1])}",
                        f"set inst [getcell {dev_cell(cell, d)}]", "flatten -doinplace $inst"]
            placed.append({"name": d["name"], "kind": d["kind"], "bank": b, "origin": [ox, oy],
                           "bbox": [bb[0] + ox, bb[1] + oy, bb[2] + ox, bb[3] + oy],
                           "terms": [[tn, [p[0] + ox, p[1] + oy, p[2] + ox, p[3] + oy]]
                                     for tn, p in geo[d["name"]]["terms"]]})
    capplaced = []
    for u in cunits:
        bb = u["g"]["bbox"]
        X, Y = u["ox"] + bb[0] + cap_x0, u["oy"] + bb[1] + cap_y0
        t.lines += [f"box values {um(X)} {um(Y)} {um(X)} {um(Y)}",
                    f"set inst [getcell {u['cell']}]", "flatten -doinplace $inst"]
        capplaced.append({"name": u["name"], "unit": u["unit"], "grid": u["grid"], "top": u["top"], "bot": u["bot"],
                          "bbox": [X, Y, u["ox"] + bb[2] + cap_x0, u["oy"] + bb[3] + cap_y0]})
    for layer, x1, y1, x2, y2 in cpaint:
        t.paint(layer, x1 + cap_x0, y1 + cap_y0, x2 + cap_x0, y2 + cap_y0)

    # stubs, ties, cap lines and tracks
    for k, items in chans.items():
        for n_, x, what, pay in items:
            ty = track_y(k, trk[(k, n_)])
            if what == "stub":
                dname, pad = pay
                b = k[0]
                oy = banks[b]["py"] if k[1].endswith("_p") else banks[b]["ny"]
                y1, y2 = pad[1] + oy, pad[3] + oy
                if ty > y2:
                    t.paint("metal1", x - STUB // 2, y2 - 20, x + STUB // 2, ty + V1 // 2 + 20)
                else:
                    t.paint("metal1", x - STUB // 2, ty - V1 // 2 - 20, x + STUB // 2, y1 + 20)
                t.rect_c("via1", x, ty, V1, V1)
            elif what == "tie":
                # metal1 from the track onto the metal1 strap of the ring / bar (its mcons tie it)
                bk = banks[k[0]]
                ry = (bk["ring_n"][0] if k[1] == "Csd_p" else bars[k[0]] if pay is None
                      else bk["hv"][pay]["y"][1])
                t.paint("metal1", x - STUB // 2, min(ry, ty) - 40, x + STUB // 2, max(ry, ty) + 40)
                t.rect_c("via1", x, ty, V1, V1)
            else:  # cap line: from its top (in the cap block) down to the track
                layer, ytop = pay
                yv = cap_y0 - CAP_VIA_DROP
                if layer == "metal4":
                    t.paint("metal4", x - JW // 2, yv - V3_PAD // 2, x + JW // 2, ytop + cap_y0)
                if layer in ("metal4", "via3"):
                    t.rect_c("metal4", x, yv, V3_PAD, V3_PAD)
                    t.rect_c("metal3", x, yv, V3_PAD, V3_PAD)
                    t.rect_c("via3", x, yv, V3, V3)
                    t.paint("metal3", x - JW // 2, ty, x + JW // 2, yv)
                else:
                    t.paint("metal3", x - JW // 2, ty, x + JW // 2, ytop + cap_y0)
                t.rect_c("metal3", x, ty, V2_M3, V2_M3)
                t.rect_c("via2", x, ty, V2, V2)
    track_x0 = {}
    for (k, n_), i in trk.items():
        xs = [x for m_, x, *_ in chans[k] if m_ == n_] + ([jx[n_]] if n_ in jx else [])
        ty = track_y(k, i)
        track_x0[(k, n_)] = min(xs)
        t.paint("metal2", min(xs) - TRACK_EXT, ty - TRACK_W // 2, max(xs) + TRACK_EXT, ty + TRACK_W // 2)
    for n_, x in jx.items():
        ys = [track_y(k, trk[(k, n_)]) for k in nets_ch[n_]]
        t.paint("metal3", x - JW // 2, min(ys) - V2_M3 // 2, x + JW // 2, max(ys) + V2_M3 // 2)
        for yy in ys:
            t.rect_c("metal3", x, yy, V2_M3, V2_M3)
            t.rect_c("via2", x, yy, V2, V2)

    # taps: straps across the rows, p-tap bars between banks, an n-well and n-tap ring per well
    # segment, the outer ring; every ring and bar strapped in metal1 with mcons (geom.tap_line)
    hd, hl, hc = RING_DIFF // 2, RING_LI // 2, RING_CON // 2
    rings, bar_recs = [], []
    for b, bk in enumerate(banks):
        rb, rt = bk["ring_n"]
        for s in bk["segs"]:
            for sx in s["straps"]:
                t.paint("nsubdiff", sx - hd, rb, sx + hd, rt)
                t.paint("locali", sx - hl, rb, sx + hl, rt)
                t.paint("nsubdiffcont", sx - hc, rb + RING_INSET + 40, sx + hc, rt - RING_INSET - 40)
            t.paint("nwell", s["x1"] - NWELL_OVER - 40, rb - NWELL_OVER - 40, s["x2"] + NWELL_OVER + 40, rt + NWELL_OVER + 40)
            ring(t, s["x1"], rb, s["x2"], rt, "nsubdiff", "nsubdiffcont", rings, net=s["net"])
        # thick-oxide blocks: MV p-tap straps across the block, then its closed MV p-tap ring (no
        # metal1 strap along the top and bottom sides, which every terminal stub of the block crosses;
        # the vertical sides carry it, the right one tied to the substrate net's track above)
        for h in bk["hv"]:
            y1, y2 = h["y"]
            for sx in h["straps"]:
                t.paint("mvpsubdiff", sx - hd, y1, sx + hd, y2)
                t.paint("locali", sx - hl, y1, sx + hl, y2)
                t.paint("mvpsubdiffcont", sx - hc, y1 + RING_INSET + 40, sx + hc, y2 - RING_INSET - 40)
            ring(t, h["x1"], y1, h["x2"], y2, "mvpsubdiff", "mvpsubdiffcont", rings, net=subnet, hstrap=False)
        ptop = rb - NWELL_OVER - 40 - 160 if bk["p"] else bars[b + 1]
        for sx in bk["nst"]:
            t.paint("psubdiff", sx - hd, bars[b], sx + hd, ptop)
            t.paint("locali", sx - hl, bars[b], sx + hl, ptop)
            t.paint("psubdiffcont", sx - hc, bars[b] + RING_INSET + 40, sx + hc, ptop - RING_INSET)
    xo1, xo2 = x_left - 500, x_right + 500
    xb2 = xo2                       # bars end here (column: at the bank column's right edge)
    if column:
        xo2 = max(xo2, cap_x0 + cap_w + 500)
    for by in (bars if column else bars[1:]):
        if by == ring_out_top:
            continue
        pts = tap_line(t, xo1, by, xb2, by, "psubdiff", "psubdiffcont", inset=RING_INSET, end_clear=200)
        bar_recs.append({"y": by, "mcon": pts})
    ring(t, xo1, 0, xo2, ring_out_top, "psubdiff", "psubdiffcont", rings, net=subnet)

    # port labels: a pin shape (label over an area of the track) on a metal2 track of the net
    for i, p in enumerate(net["ports"], start=1):
        k = nets_ch[p][0]
        x = next(x for m_, x, *_ in chans[k] if m_ == p)
        ty = track_y(k, trk[(k, p)])
        t.label(p, "metal2", (x - 60, ty - TRACK_W // 2, x + 60, ty + TRACK_W // 2), port=i)
    # internal nets keep their schematic names in the extraction (and, after extresist, their
    # coupling caps): a plain label on the net's first metal2 track
    internal = [n_ for n_ in nets_ch if n_ not in net["ports"]]
    names = label_names(internal, taken=net["ports"])
    for n_, text in names.items():
        k = nets_ch[n_][0]
        # on the track's end beyond its first via (a label on a via would move to the via layer)
        x, ty = track_x0[(k, n_)] - LABEL_BACK, track_y(k, trk[(k, n_)])
        t.label(text, "metal2", (x, ty, x, ty))
    t.lines += ["select clear", "cd ..", f"save {cell}", f"gds write {cell}"]
    out = tmp / f"{cell}_assemble.tcl"
    out.write_text("\n".join(t.lines) + "\n")
    write_place(cell, {
        "banks": nb, "devices": placed, "caps": capplaced, "cap_blocks": cap_blocks,
        "cap_origin": [cap_x0, cap_y0], "floorplan": "column" if column else "stack", "wellnet": wellnets[0] if wellnets else None, "wellnets": wellnets,
        "subnet": subnet, "rings": [r for k in ("ntap", "mvptap", "ptap") for r in rings if r["kind"] == k],
        "wells": [{"bank": b, "net": s["net"], "x": [s["x1"], s["x2"]], "y": list(bk["ring_n"])}
                  for b, bk in enumerate(banks) for s in bk["segs"]],
        **({"thick_blocks": [{"bank": b, "x": [h["x1"], h["x2"]], "y": h["y"], "devices": h["devs"],
                               "straps": h["straps"]} for b, bk in enumerate(banks) for h in bk["hv"]]}
           if thick else {}),
        "bars": bars, "bar_contacts": bar_recs, "jumpers": jx, "labels": sorted(names.values()),
        "straps": {"ntap": [[x for s in b["segs"] for x in s["straps"]] for b in banks], "ptap": [b["nst"] for b in banks]},
        "channels": {"Ccap": [ccap_bottom, ccap_top]},
        "bbox": [xo1 - RING_DIFF, -RING_DIFF, xo2 + RING_DIFF, ring_out_top + RING_DIFF]})
    return out

