"""Bank assembler for large cells and cells with MiM capacitors (called by layout/gen.py assemble).

Floor plan (y grows upward, all coordinates in Magic internal units, 1 = 5 nm):

    outer p-tap ring ------------------------------------------------------------------
      MiM block: common-centroid array of the matched pair (ABBA / BAAB) inside a ring of
                 dummy units (both plates on the substrate net), then the other caps
      Ccap     : metal2 tracks of the cap nets (cap plates come down on metal3 / metal4)
    p-tap bar
      bank B-1 : Cg_p / PMOS row / Csd_p (n-well, n-tap ring) Csd_n / NMOS row / Cg_n
    p-tap bar
      ...
      bank 0
    outer p-tap ring ------------------------------------------------------------------

Each bank is the row pair of gen.py (metal1 stubs from every terminal to a metal2 track of its
net in the channel next to the row). Tracks of one net in different channels (and banks, and the
cap channel) are joined by one vertical metal3 jumper with a via2 on each track. The jumper x is
picked near the net's terminals in a free 0.7 um slot, so the tracks stay short and are shared
(left-edge packing). The n-well net is tied to each bank's n-tap ring and the substrate net to
each p-tap bar by a metal1 tie right of the rows.
Every size comes from the schematic (layout/netlist.py); dummy units copy the matched caps' unit.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import gen
from gen import (BUILD, TMP, U, Tcl, ring, um, dev_cell, device_geometry, read_mag,
                 ROW_GAP, TAP_EVERY, STRAP_GAP, STUB, V1, TRACK_W, TRACK_P, CH_CLEAR,
                 RING_DIFF, RING_LI, RING_CON, RING_INSET, NWELL_OVER, MCON, TRACK_EXT, TRACK_GAP)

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


def bbox(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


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


def plan_caps(cell: str, caps: list[dict], subnet: str):
    """Cap block in local coordinates (plate bottoms of the lowest row at y = 0, left edge x = 0).
    Returns units [(cell, ox, oy, name, net_top, net_bot)], paint list, lines
    [(net, x, layer, y_top)] that run down to y = -CAP_VIA_DROP, and the block's width and height."""
    units, paint, lines = [], [], []
    dummies = [c for c in caps if c["nets"]["top"] == c["nets"]["bot"]]
    caps = [c for c in caps if c not in dummies]
    by_size: dict[tuple, list] = {}
    for c in caps:
        by_size.setdefault((c["w"], c["l"], c["m"]), []).append(c)
    pairs = [v for k, v in by_size.items() if k[2] > 1 and len(v) == 2]
    paired = {id(c) for v in pairs for c in v}
    singles = [c for c in caps if id(c) not in paired]
    x = 0
    top_y = 0

    def place(c, ox_ll, oy_ll, name, ntop, nbot):
        g = cap_geometry(TMP / f"{dev_cell(cell, c)}.mag")
        ox, oy = ox_ll - g["bbox"][0], oy_ll - g["plate"][1]
        units.append((dev_cell(cell, c), ox, oy, name, ntop, nbot, g))
        sh = lambda r: (r[0] + ox, r[1] + oy, r[2] + ox, r[3] + oy)  # noqa: E731
        return {k: sh(v) for k, v in g.items() if k != "bbox"} | {"bbox": sh(g["bbox"])}

    for a, b in pairs:
        m = a["m"]
        g = cap_geometry(TMP / f"{dev_cell(cell, a)}.mag")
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
        for j in range(nrow):
            for i in range(ncol):
                active = 1 <= j <= 2 and 1 <= i <= m
                if active:
                    c = (a, b)[pat[j - 1][i - 1]]
                    nm, nt, nb = c["name"], c["nets"]["top"], c["nets"]["bot"]
                else:
                    c, nm, nt, nb = a, f"dummy_{a['name']}_{i}_{j}", subnet, subnet
                grid[(i, j)] = (place(c, cols_x[i], rows_y[j], nm, nt, nb), active, nt, nb)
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
    for c in singles:
        for k in range(c["m"]):
            u = place(c, x, 0, c["name"] if c["m"] == 1 else f"{c['name']}_{k}", c["nets"]["top"], c["nets"]["bot"])
            p, tp = u["plate"], u["top"]
            bx = p[0] + 400
            paint.append(("metal3", bx - JW // 2, -CAP_VIA_DROP, bx + JW // 2, p[1] + 10))
            lines.append((c["nets"]["bot"], bx, "metal3", -CAP_VIA_DROP))
            tx = tp[2] - 400
            tx -= tx % 2
            paint.append(("metal4", tx - JW // 2, -CAP_VIA_DROP, tx + JW // 2, tp[1] + 10))
            lines.append((c["nets"]["top"], tx, "metal4", -CAP_VIA_DROP))
            x = u["bbox"][2] + CAP_SINGLE_GAP
            top_y = max(top_y, p[3])
    return units, paint, lines, max(x - CAP_SINGLE_GAP, 0), top_y


def row_place(row, geo):
    x, out, last, straps = 0, {}, -300, []
    for d in row:
        bb = geo[d["name"]]["bbox"]
        if x + (bb[2] - bb[0]) - last > TAP_EVERY:
            sx = x + STRAP_GAP - ROW_GAP
            sx -= sx % 2
            straps.append(sx)
            last = sx
            x = sx + STRAP_GAP
        ox = x - bb[0]
        ox += (-ox) % 2
        out[d["name"]] = ox
        x = ox + bb[2] + ROW_GAP
    return out, x - ROW_GAP, straps


def assemble_banks(cell: str, net: dict, devs: list[dict]) -> Path:
    pf = [d for d in devs if d["kind"] == "pfet"]
    nf_ = [d for d in devs if d["kind"] == "nfet"]
    wellnets = {d["nets"]["b"] for d in pf}
    subnets = {d["nets"]["b"] for d in nf_}
    if len(wellnets) > 1 or len(subnets) > 1:
        raise SystemExit(f"gen: {cell}: one n-well net and one substrate net expected, got {wellnets} / {subnets}")
    wellnet = next(iter(wellnets), None)
    subnet = next(iter(subnets), None) or ("VSS" if "VSS" in net["ports"] else None)
    caps = [d for d in net["devices"] if d["kind"] == "cap"]
    geo = {d["name"]: device_geometry(TMP / f"{dev_cell(cell, d)}.mag", d) for d in devs}

    cunits, cpaint, clines, cap_w, cap_h = plan_caps(cell, caps, subnet)

    # ---- banks: consecutive slices of the netlist order (keeps a subcircuit's devices together)
    wid = {d["name"]: geo[d["name"]]["bbox"][2] - geo[d["name"]]["bbox"][0] + ROW_GAP for d in devs}
    tot = {k: sum(wid[d["name"]] for d in devs if d["kind"] == k) for k in ("pfet", "nfet")}
    nb = max(1, math.ceil(max(tot.values()) / max(TARGET_W, cap_w)))
    bank_of, acc = {}, {"pfet": 0, "nfet": 0}
    for d in devs:
        bank_of[d["name"]] = min(nb - 1, int(acc[d["kind"]] * nb / max(tot[d["kind"]], 1)))
        acc[d["kind"]] += wid[d["name"]]
    banks = []
    for b in range(nb):
        bp = [d for d in pf if bank_of[d["name"]] == b]
        bn = [d for d in nf_ if bank_of[d["name"]] == b]
        px, pend, pst = row_place(bp, geo)
        nx, nend, nst = row_place(bn, geo)
        banks.append({"p": bp, "n": bn, "px": px, "nx": nx, "end": max(pend, nend, 0), "pst": pst, "nst": nst})
    xrow_end = max(b["end"] for b in banks)
    x_left = -300
    x_tie_w = xrow_end + 400
    x_tie_s = x_tie_w + 300
    x_right = max(x_tie_s + 400, cap_w + 300)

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
        if wellnet and bk["p"]:
            chans[(b, "Csd_p")].append((wellnet, x_tie_w, "tie", None))
        if subnet:
            chans[(b, "Csd_n")].append((subnet, x_tie_s, "tie", None))
    for n_, lx, layer, ytop in clines:
        chans[(nb, "Ccap")].append((n_, lx, "cap", (layer, ytop)))
    order = {k: i for i, k in enumerate([(b, c) for b in range(nb) for c in CH] + [(nb, "Ccap")])}

    nets_ch: dict[str, list] = {}
    for k, items in chans.items():
        for n_, *_ in items:
            if k not in nets_ch.setdefault(n_, []):
                nets_ch[n_].append(k)
    for p in net["ports"]:
        if p not in nets_ch:
            raise SystemExit(f"gen: {cell}: port {p} connects to no device")

    # ---- metal3 jumpers: slot per net, conservative vertical extent in channel-index space
    nslot = (x_right - 200 - (x_left + 200)) // JP
    slot_x = lambda k: x_left + 200 + k * JP  # noqa: E731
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
        k0 = min(max(0, (xs[len(xs) // 2] - x_left - 200) // JP), nslot)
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
        ntr[k] = gen.left_edge(ivs, k, trk)

    # ---- vertical stack
    def ext(row, i):
        return [geo[d["name"]]["bbox"][i] for d in row] or [0]
    y = 0
    bars = []
    for b, bk in enumerate(banks):
        bars.append(y)
        y += 400
        n_cg = ntr[(b, "Cg_n")]
        nrow_bottom = y + max(n_cg - 1, 0) * TRACK_P + CH_CLEAR + TRACK_W
        ny = nrow_bottom - min(ext(bk["n"], 1))
        ny += ny % 2
        nrow_top = ny + max(ext(bk["n"], 3))
        csdn_top = nrow_top + CH_CLEAR + max(ntr[(b, "Csd_n")] - 1, 0) * TRACK_P + TRACK_W
        ring_n_bottom = csdn_top + 400
        prow_bottom = ring_n_bottom + 200 + max(ntr[(b, "Csd_p")] - 1, 0) * TRACK_P + CH_CLEAR + TRACK_W
        py = prow_bottom - min(ext(bk["p"], 1))
        py += py % 2
        prow_top = py + max(ext(bk["p"], 3))
        cgp_top = prow_top + CH_CLEAR + max(ntr[(b, "Cg_p")] - 1, 0) * TRACK_P + TRACK_W
        ring_n_top = cgp_top + 200
        bk.update(ny=ny, py=py, nrow_bottom=nrow_bottom, nrow_top=nrow_top, prow_bottom=prow_bottom,
                  prow_top=prow_top, ring_n=(ring_n_bottom, ring_n_top))
        y = ring_n_top + 400
    top_bar = y
    bars.append(top_bar)
    ccap_bottom = top_bar + 300
    ccap_top = ccap_bottom + CH_CLEAR + max(ntr[(nb, "Ccap")] - 1, 0) * TRACK_P + TRACK_W + CH_CLEAR
    cap_y0 = ccap_top + 200 + CAP_VIA_DROP
    cap_y0 += cap_y0 % 2
    ring_out_top = cap_y0 + cap_h + 500 if caps else top_bar

    def track_y(k, i):
        b, ch = k
        if ch == "Ccap":
            return ccap_bottom + CH_CLEAR + i * TRACK_P + TRACK_W // 2
        bk = banks[b]
        if ch == "Cg_n":
            return bk["nrow_bottom"] - CH_CLEAR - i * TRACK_P - TRACK_W // 2
        if ch == "Csd_n":
            return bk["nrow_top"] + CH_CLEAR + i * TRACK_P + TRACK_W // 2
        if ch == "Csd_p":
            return bk["prow_bottom"] - CH_CLEAR - i * TRACK_P - TRACK_W // 2
        return bk["prow_top"] + CH_CLEAR + i * TRACK_P + TRACK_W // 2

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
    for cname, ox, oy, name, ntop, nbot, g in cunits:
        bb = g["bbox"]
        X, Y = ox + bb[0], oy + bb[1] + cap_y0
        t.lines += [f"box values {um(X)} {um(Y)} {um(X)} {um(Y)}",
                    f"set inst [getcell {cname}]", "flatten -doinplace $inst"]
        capplaced.append({"name": name, "top": ntop, "bot": nbot, "bbox": [X, Y, ox + bb[2], oy + bb[3] + cap_y0]})
    for layer, x1, y1, x2, y2 in cpaint:
        t.paint(layer, x1, y1 + cap_y0, x2, y2 + cap_y0)

    # stubs, ties, cap lines and tracks
    for k, items in chans.items():
        for n_, x, what, pay in items:
            ty = track_y(k, trk[(k, n_)])
            if what == "stub":
                dname, pad = pay
                b = k[0]
                oy = banks[b]["py"] if k[1].endswith("_p") else banks[b]["ny"]
                ox = origin[dname]
                y1, y2 = pad[1] + oy, pad[3] + oy
                if ty > y2:
                    t.paint("metal1", x - STUB // 2, y2 - 20, x + STUB // 2, ty + V1 // 2 + 20)
                else:
                    t.paint("metal1", x - STUB // 2, ty - V1 // 2 - 20, x + STUB // 2, y1 + 20)
                t.rect_c("via1", x, ty, V1, V1)
            elif what == "tie":
                bk = banks[k[0]]
                ry = bk["ring_n"][0] if k[1] == "Csd_p" else bars[k[0]]
                t.paint("metal1", x - STUB // 2, min(ry, ty) - 40, x + STUB // 2, max(ry, ty) + 40)
                t.rect_c("viali", x, ry, MCON, MCON)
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
    for (k, n_), i in trk.items():
        xs = [x for m_, x, *_ in chans[k] if m_ == n_] + ([jx[n_]] if n_ in jx else [])
        ty = track_y(k, i)
        t.paint("metal2", min(xs) - TRACK_EXT, ty - TRACK_W // 2, max(xs) + TRACK_EXT, ty + TRACK_W // 2)
    for n_, x in jx.items():
        ys = [track_y(k, trk[(k, n_)]) for k in nets_ch[n_]]
        t.paint("metal3", x - JW // 2, min(ys) - V2_M3 // 2, x + JW // 2, max(ys) + V2_M3 // 2)
        for yy in ys:
            t.rect_c("metal3", x, yy, V2_M3, V2_M3)
            t.rect_c("via2", x, yy, V2, V2)

    # taps: straps across the rows, p-tap bars between banks, n-tap ring per bank, outer ring
    hd, hl, hc = RING_DIFF // 2, RING_LI // 2, RING_CON // 2
    rings = []
    for b, bk in enumerate(banks):
        rb, rt = bk["ring_n"]
        for sx in bk["pst"]:
            t.paint("nsubdiff", sx - hd, rb, sx + hd, rt)
            t.paint("locali", sx - hl, rb, sx + hl, rt)
            t.paint("nsubdiffcont", sx - hc, rb + RING_INSET + 40, sx + hc, rt - RING_INSET - 40)
        ptop = rb - NWELL_OVER - 40 - 160 if bk["p"] else bars[b + 1]
        for sx in bk["nst"]:
            t.paint("psubdiff", sx - hd, bars[b], sx + hd, ptop)
            t.paint("locali", sx - hl, bars[b], sx + hl, ptop)
            t.paint("psubdiffcont", sx - hc, bars[b] + RING_INSET + 40, sx + hc, ptop - RING_INSET)
        if bk["p"]:
            t.paint("nwell", x_left - NWELL_OVER - 40, rb - NWELL_OVER - 40, x_right + NWELL_OVER + 40, rt + NWELL_OVER + 40)
            ring(t, x_left, rb, x_right, rt, "nsubdiff", "nsubdiffcont", rings)
    xo1, xo2 = x_left - 500, x_right + 500
    for by in bars[1:]:
        if by == ring_out_top:
            continue
        t.paint("psubdiff", xo1 - hd, by - hd, xo2 + hd, by + hd)
        t.paint("locali", xo1 - hl, by - hl, xo2 + hl, by + hl)
        t.paint("psubdiffcont", xo1 + RING_INSET, by - hc, xo2 - RING_INSET, by + hc)
    ring(t, xo1, 0, xo2, ring_out_top, "psubdiff", "psubdiffcont", rings)

    # port labels on a metal2 track of the net
    for i, p in enumerate(net["ports"], start=1):
        k = nets_ch[p][0]
        x = next(x for m_, x, *_ in chans[k] if m_ == p)
        ty = track_y(k, trk[(k, p)])
        t.lines += [f"box values {um(x)} {um(ty)} {um(x)} {um(ty)}", f"label {p} c metal2", f"port make {i}"]
    t.lines += ["select clear", "cd ..", f"save {cell}", f"gds write {cell}"]
    out = TMP / f"{cell}_assemble.tcl"
    out.write_text("\n".join(t.lines) + "\n")
    place = {"cell": cell, "units_per_um": U, "banks": nb, "devices": placed, "caps": capplaced,
             "wellnet": wellnet, "subnet": subnet,
             "rings": [{"kind": "ntap", "centre": r} for r in rings[:-1]] + [{"kind": "ptap", "centre": rings[-1]}],
             "bars": bars, "jumpers": jx, "straps": {"ntap": [b["pst"] for b in banks], "ptap": [b["nst"] for b in banks]},
             "bbox": [xo1 - RING_DIFF, -RING_DIFF, xo2 + RING_DIFF, ring_out_top + RING_DIFF]}
    (BUILD / f"{cell}.place.json").write_text(json.dumps(place, indent=1))
    return out
