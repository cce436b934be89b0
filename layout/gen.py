"""Layout generator behind layout/<cell>.tcl (run inside Magic through layout/lib.tcl).

    python3 layout/gen.py devices CELL   -> LAYOUT/tmp/CELL_devices.tcl
        draws every transistor (and one unit of every MiM cap size) of the schematic, each distinct
        drawing in its own scratch cell, with the kit's device generator (sky130::<model>_draw), so
        the next step can read its geometry.
    python3 layout/gen.py assemble CELL  -> LAYOUT/tmp/CELL_assemble.tcl, LAYOUT/CELL.place.json
        reads the scratch cells and places and routes them. A cell with MiM caps, more than
        BANK_MIN_DEVICES transistors or more than one n-well net goes to layout/banks.py; a small
        cell is drawn here: a PMOS row (inside one n-well with an n-tap ring) and an NMOS row, every
        terminal with a metal1 stub to a metal2 track of its net in the channel next to the row, a
        net's tracks in different channels joined by a metal1 column at the right, and a p-tap
        (substrate) ring around the whole cell.
LAYOUT is $CERIPPLE_LAYOUT_DIR (default build/layout), the schematic $CERIPPLE_NETLIST_DIR/CELL.spice
(default netlist/); see layout/geom.py, which holds the geometry both assemblers share.

Routing plan of a small cell (all coordinates in Magic internal units, 1 = 5 nm):
    outer p-tap ring
      Cg_p   : PMOS gate tracks         (gate contacts on top of the PMOS)
      PMOS row                           } n-well with n-tap ring
      Csd_p  : PMOS source/drain tracks }
      Csd_n  : NMOS source/drain tracks
      NMOS row                          (gate contacts below the NMOS)
      Cg_n   : NMOS gate tracks
    columns (metal1, one per net that spans channels or is a port) at the right of the rows
Every size comes from layout/netlist.py (the schematic); nothing here is a device size.
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from geom import (V1, STUB, TRACK_W, TRACK_P, COL_W, COL_P, CH_CLEAR, NWELL_OVER,  # noqa: E402
                  RING_DIFF, RING_LI, RING_CON, RING_INSET, TRACK_EXT, RING_SIDE, LABEL_BACK,
                  Tcl, um, fmt, dev_cell, device_geometry, label_names, left_edge, ring,
                  row_place, read_cell, tmp_dir, write_place)

GEN_OPTS = {"pfet": "guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100",
            "nfet": "guard 0 topc 0 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100"}


def draw_call(dev: dict) -> str:
    """The kit generator call for one device (per-finger width = W/nf)."""
    model = dev["model"]
    wf = dev["w"] / dev["nf"]
    par = f"w {fmt(wf)} l {fmt(dev['l'])} nf {dev['nf']} m {dev['m']} {GEN_OPTS[dev['kind']]}"
    return (f"sky130::{model}_draw [dict merge [sky130::{model}_defaults] {{{par}}}]")


BANK_MIN_DEVICES = 100   # larger cells (or cells with MiM caps) go to layout/banks.py
CHUNK_NF = 4      # fingers per generator instance; a wider device is drawn as parallel chunks


def matched_pairs(devices: list[dict]) -> dict[str, str]:
    """Matched pairs among the chunked transistors: same kind, model, W, L, fingers and m, the same
    source and bulk net, different gate and drain nets (a differential pair). Returns {first: second}
    in netlist order; each device is in at most one pair."""
    def key(d):
        return (d["kind"], d["model"], d["w"], d["l"], d["nf"], d["m"], d["nets"]["s"], d["nets"]["b"])
    cand = [d for d in devices if d["kind"] != "cap" and d["nf"] > CHUNK_NF]
    pairs, used = {}, set()
    for i, a in enumerate(cand):
        if a["name"] in used:
            continue
        for b in cand[i + 1:]:
            if (b["name"] not in used and key(a) == key(b) and a["nets"]["g"] != b["nets"]["g"]
                    and a["nets"]["d"] != b["nets"]["d"]):
                pairs[a["name"]] = b["name"]
                used |= {a["name"], b["name"]}
                break
    return pairs


def chunk_sizes(nf: int, even: bool = False) -> list[int]:
    """Fingers per chunk. A single device: CHUNK_NF, CHUNK_NF, ..., rest. A matched pair: an even
    number of chunks (the common-centroid pattern needs one) as equal as possible, the larger ones
    placed symmetrically from both ends so each side's finger centroid stays in the middle."""
    if not even:
        out, left = [], nf
        while left > 0:
            out.append(min(CHUNK_NF, left))
            left -= out[-1]
        return out
    k = -(-nf // CHUNK_NF)
    if k % 2 and nf > k:
        k += 1
    base, rem = divmod(nf, k)
    sizes = [base] * k
    for i in range(rem):              # outermost first, alternating ends
        sizes[i // 2 if i % 2 == 0 else k - 1 - i // 2] += 1
    return sizes


def centroid_order(n: int) -> list[int]:
    """Side (0 = A, 1 = B) of each of 2n chunk slots: ABBA ABBA ... (common centroid for even n;
    an odd n ends with AB)."""
    out = []
    for i in range(n):
        out += [0, 1] if i % 2 == 0 else [1, 0]
    return out


def units(devices: list[dict]) -> list[dict]:
    """Transistors as drawn: a device of more than CHUNK_NF fingers becomes parallel chunks
    (netgen merges parallel devices back into the schematic's one W). The chunks of a matched pair
    (see matched_pairs) are interleaved in a common-centroid row ABBA ABBA ... at the place of the
    pair's first device, so both halves see the same wiring, tail strap and row position."""
    def chunks(d, sizes):
        out = []
        for k, n in enumerate(sizes):
            out.append(dict(d, unit=f"{d['name']}_{k}", part=k, nf=n, w=d["w"] * n / d["nf"]))
        return out
    pairs = matched_pairs(devices)
    second = set(pairs.values())
    byname = {d["name"]: d for d in devices}
    out = []
    for d in devices:
        if d["kind"] == "cap" or d["name"] in second:
            continue
        if d["name"] in pairs:
            b = byname[pairs[d["name"]]]
            sizes = chunk_sizes(d["nf"], even=True)
            ca, cb = chunks(d, sizes), chunks(b, sizes)
            for i, side in enumerate(centroid_order(len(sizes))):
                slot = i // 2
                c = (ca if side == 0 else cb)[slot]
                out.append(dict(c, pair=(d["name"], b["name"])))
            continue
        if d["nf"] <= CHUNK_NF:
            out.append(dict(d, unit=d["name"], part=0))
            continue
        out += chunks(d, chunk_sizes(d["nf"]))
    return out


def cmd_devices(cell: str) -> Path:
    net = read_cell(cell)
    net["devices"] = units(net["devices"])
    tmp = tmp_dir()
    tmp.mkdir(parents=True, exist_ok=True)
    for f in tmp.glob(f"{cell}__*.mag"):
        f.unlink()
    out, done = [], set()
    caps = [d for d in read_cell(cell)["devices"] if d["kind"] == "cap"]
    for dev in net["devices"] + caps:
        name = dev_cell(cell, dev)
        if name in done:
            continue
        done.add(name)
        call = draw_call(dev) if dev["kind"] != "cap" else (
            f"sky130::{dev['model']}_draw [dict merge [sky130::{dev['model']}_defaults] "
            f"{{w {fmt(dev['w'])} l {fmt(dev['l'])}}}]")
        out += [f"load {name} -silent", "box values 0 0 0 0", call, f"save {name}"]
    p = tmp / f"{cell}_devices.tcl"
    p.write_text("\n".join(out) + "\n")
    return p


# ---------------------------------------------------------------- assembly (small cells)
def cmd_assemble(cell: str) -> Path:
    net = read_cell(cell)
    devs = units(net["devices"])
    for d in devs:
        d["name"] = d["unit"]
    pf = [d for d in devs if d["kind"] == "pfet"]
    nf_ = [d for d in devs if d["kind"] == "nfet"]
    wellnets = {d["nets"]["b"] for d in pf}
    subnets = {d["nets"]["b"] for d in nf_}
    # the bank assembler also takes several n-well nets (one well and ring per net), and thick-oxide
    # devices (MV diffusion: the natives), which need a block with an MV tap ring of their own
    tmp = tmp_dir()
    thick = any(device_geometry(tmp / f"{dev_cell(cell, d)}.mag", d)["thick"] for d in devs)
    if (any(d["kind"] == "cap" for d in net["devices"]) or len(devs) > BANK_MIN_DEVICES
            or len(wellnets) > 1 or thick):
        from banks import assemble_banks
        return assemble_banks(cell, net, devs)
    if len(subnets) > 1:
        raise SystemExit(f"gen: {cell}: one substrate net expected, got {subnets}")
    wellnet = next(iter(wellnets), None)
    subnet = next(iter(subnets), None) or ("VSS" if "VSS" in net["ports"] else None)
    geo = {d["name"]: device_geometry(tmp / f"{dev_cell(cell, d)}.mag", d) for d in devs}

    # rows: x placement, origin of each device
    px, pxend, pstraps = row_place(pf, geo)
    nx, nxend, nstraps = row_place(nf_, geo)
    xrow_end = max(pxend, nxend, 0)

    # channel membership: (channel, net) -> list of stub x; stubs carry their pad
    chans = {"Cg_p": [], "Csd_p": [], "Csd_n": [], "Cg_n": []}
    for d in devs:
        for tname, pad in geo[d["name"]]["terms"]:
            netname = d["nets"][tname]
            ch = ("Cg_" if tname == "g" else "Csd_") + ("p" if d["kind"] == "pfet" else "n")
            chans[ch].append((netname, d["name"], pad))
    tracks = {ch: list(dict.fromkeys(n for n, _, _ in v)) for ch, v in chans.items()}
    nets_ch: dict[str, set] = {}
    for ch, ns in tracks.items():
        for n in ns:
            nets_ch.setdefault(n, set()).add(ch)
    colnets = [n for n in dict.fromkeys(list(net["ports"]) + list(nets_ch))
               if n in nets_ch and (len(nets_ch[n]) > 1 or n in net["ports"] or n in (wellnet, subnet))]
    for p in net["ports"]:
        if p not in nets_ch and p not in (subnet,):
            raise SystemExit(f"gen: {cell}: port {p} connects to no device")

    col_x0 = xrow_end + 300
    colx = {n: col_x0 + i * COL_P + COL_W // 2 for i, n in enumerate(colnets)}
    x_right = col_x0 + len(colnets) * COL_P + 200
    x_left = -RING_SIDE

    # left-edge track assignment: nets whose spans in a channel do not overlap share a track
    def stub_x(dname, kind, pad):
        cx = (pad[0] + pad[2]) // 2 + (px[dname] if kind == "pfet" else nx[dname])
        return cx - cx % 2
    kinds = {d["name"]: d["kind"] for d in devs}
    spans: dict[tuple, list] = {}
    for ch, items in chans.items():
        for netname, dname, pad in items:
            spans.setdefault((ch, netname), []).append(stub_x(dname, kinds[dname], pad))
    trk, ntr = {}, {}
    for ch in chans:
        ivs = []
        for (c, n), xs in spans.items():
            if c == ch:
                xs = xs + ([colx[n]] if n in colx else [])
                ivs.append((min(xs) - TRACK_EXT, max(xs) + TRACK_EXT, n))
        ntr[ch] = left_edge(ivs, ch, trk)

    # vertical stack (y grows upward); ring centre lines and row origins
    def ext(row, k):
        return [geo[d["name"]]["bbox"][k] for d in row] or [0]
    y = 0
    ring_out_bottom = y
    y += 400
    # Cg_n tracks: outward from NMOS row bottom
    n_cg = ntr["Cg_n"]
    nrow_bottom = y + max(n_cg - 1, 0) * TRACK_P + CH_CLEAR + TRACK_W
    ny = nrow_bottom - min(ext(nf_, 1))
    ny += ny % 2
    nrow_top = ny + max(ext(nf_, 3))
    n_sdn = ntr["Csd_n"]
    csdn_top = nrow_top + CH_CLEAR + max(n_sdn - 1, 0) * TRACK_P + TRACK_W
    ring_n_bottom = csdn_top + 400          # n-tap ring lower centre line
    n_sdp = ntr["Csd_p"]
    prow_bottom = ring_n_bottom + 200 + max(n_sdp - 1, 0) * TRACK_P + CH_CLEAR + TRACK_W
    py = prow_bottom - min(ext(pf, 1))
    py += py % 2
    prow_top = py + max(ext(pf, 3))
    n_cgp = ntr["Cg_p"]
    cgp_top = prow_top + CH_CLEAR + max(n_cgp - 1, 0) * TRACK_P + TRACK_W
    ring_n_top = cgp_top + 200
    ring_out_top = ring_n_top + 400

    def track_y(ch, i):
        if ch == "Cg_n":
            return nrow_bottom - CH_CLEAR - i * TRACK_P - TRACK_W // 2
        if ch == "Csd_n":
            return nrow_top + CH_CLEAR + i * TRACK_P + TRACK_W // 2
        if ch == "Csd_p":
            return prow_bottom - CH_CLEAR - i * TRACK_P - TRACK_W // 2
        return prow_top + CH_CLEAR + i * TRACK_P + TRACK_W // 2

    t = Tcl()
    t.lines += ["snap internal", f"load {cell} -silent", "select top cell", "erase *"]
    # devices: the kit generator's cells (drawn by cmd_devices), placed and flattened
    placed = []
    for d in devs:
        ox = px[d["name"]] if d["kind"] == "pfet" else nx[d["name"]]
        oy = py if d["kind"] == "pfet" else ny
        bb = geo[d["name"]]["bbox"]
        # the instance's bounding-box lower-left goes to the box; flattened into the cell
        t.lines += [f"box values {um(ox + bb[0])} {um(oy + bb[1])} {um(ox + bb[0])} {um(oy + bb[1])}",
                    f"set inst [getcell {dev_cell(cell, d)}]", "flatten -doinplace $inst"]
        placed.append({"name": d["name"], "kind": d["kind"], "origin": [ox, oy],
                       "bbox": [bb[0] + ox, bb[1] + oy, bb[2] + ox, bb[3] + oy],
                       "terms": [[tn, [p[0] + ox, p[1] + oy, p[2] + ox, p[3] + oy]]
                                 for tn, p in geo[d["name"]]["terms"]]})
    offs = {p["name"]: p["origin"] for p in placed}

    # stubs and tracks
    track_x: dict[tuple, list] = {}
    for ch, items in chans.items():
        for netname, dname, pad in items:
            ox, oy = offs[dname]
            x1, y1, x2, y2 = pad[0] + ox, pad[1] + oy, pad[2] + ox, pad[3] + oy
            cx = (x1 + x2) // 2
            cx -= cx % 2
            ty = track_y(ch, trk[(ch, netname)])
            if ty > y2:   # going up
                t.paint("metal1", cx - STUB // 2, y2 - 20, cx + STUB // 2, ty + V1 // 2 + 20)
            else:
                t.paint("metal1", cx - STUB // 2, ty - V1 // 2 - 20, cx + STUB // 2, y1 + 20)
            t.rect_c("via1", cx, ty, V1, V1)
            track_x.setdefault((ch, netname), []).append(cx)
    for (ch, netname), xs in track_x.items():
        if netname in colx:
            xs = xs + [colx[netname]]
        ty = track_y(ch, trk[(ch, netname)])
        t.paint("metal2", min(xs) - TRACK_EXT, ty - TRACK_W // 2, max(xs) + TRACK_EXT, ty + TRACK_W // 2)

    # columns; a column of another net than the ring's crossing a ring keeps the ring's metal1
    # strap away (the strap is cut there, the li and licon run on)
    col_rect = {}
    for n, cx in colx.items():
        ys = [track_y(ch, trk[(ch, n)]) for ch in nets_ch[n]]
        lo, hi = min(ys) - V1 // 2 - 80, max(ys) + V1 // 2 + 20
        if n == wellnet:
            hi = max(hi, ring_n_top + 40)
        if n == subnet:
            lo = min(lo, ring_out_bottom - 40)
        col_rect[n] = (cx - COL_W // 2, lo, cx + COL_W // 2, hi)
        t.paint("metal1", *col_rect[n])
        for ch in nets_ch[n]:
            t.rect_c("via1", cx, track_y(ch, trk[(ch, n)]), V1, V1)

    # tap straps across the rows (latch-up: every diffusion within ~10 um of a tap)
    hd, hl, hc = RING_DIFF // 2, RING_LI // 2, RING_CON // 2
    for sx in pstraps:
        t.paint("nsubdiff", sx - hd, ring_n_bottom, sx + hd, ring_n_top)
        t.paint("locali", sx - hl, ring_n_bottom, sx + hl, ring_n_top)
        t.paint("nsubdiffcont", sx - hc, ring_n_bottom + RING_INSET + 40, sx + hc, ring_n_top - RING_INSET - 40)
    ptop = ring_n_bottom - NWELL_OVER - 40 - 160 if pf else ring_out_top
    for sx in nstraps:
        t.paint("psubdiff", sx - hd, ring_out_bottom, sx + hd, ptop)
        t.paint("locali", sx - hl, ring_out_bottom, sx + hl, ptop)
        t.paint("psubdiffcont", sx - hc, ring_out_bottom + RING_INSET + 40, sx + hc, ptop - RING_INSET)

    # wells and rings
    rings = []
    if pf:
        nw = (x_left - NWELL_OVER - 40, ring_n_bottom - NWELL_OVER - 40, x_right + NWELL_OVER + 40, ring_n_top + NWELL_OVER + 40)
        t.paint("nwell", *nw)
        ring(t, x_left, ring_n_bottom, x_right, ring_n_top, "nsubdiff", "nsubdiffcont", rings,
             keep_out=[r for n, r in col_rect.items() if n != wellnet], net=wellnet)
    ring(t, x_left - 500, ring_out_bottom, x_right + 500, ring_out_top, "psubdiff", "psubdiffcont", rings,
         keep_out=[r for n, r in col_rect.items() if n != subnet], net=subnet)

    # port labels (pin shapes) on the port columns, in schematic order
    for i, p in enumerate(net["ports"], start=1):
        if p in colx:
            cx = colx[p]
            ys = [track_y(ch, trk[(ch, p)]) for ch in nets_ch[p]]
            cy = min(ys) - V1 // 2 - 50 if p != subnet else ring_out_bottom + 200
            t.label(p, "metal1", (cx - COL_W // 2, cy - 20, cx + COL_W // 2, cy + 20), port=i)
    # internal nets keep their schematic names in the extraction (the benches probe e.g. xa.outp in
    # the pex view too, and without a name extresist drops the net's coupling caps): a plain label
    # (no port) on the net's column, else on its first metal2 track
    internal = [n for n in nets_ch if n not in net["ports"]]
    for n, text in label_names(internal, taken=net["ports"]).items():
        if n in colx:
            cx = colx[n]
            cy = min(track_y(ch, trk[(ch, n)]) for ch in nets_ch[n]) - V1 // 2 - 50
            t.label(text, "metal1", (cx, cy, cx, cy))
        else:
            ch = sorted(nets_ch[n])[0]
            cx, cy = min(track_x[(ch, n)]) - LABEL_BACK, track_y(ch, trk[(ch, n)])
            t.label(text, "metal2", (cx, cy, cx, cy))
    t.lines += ["select clear", "cd ..", f"save {cell}", f"gds write {cell}"]
    p = tmp / f"{cell}_assemble.tcl"
    p.write_text("\n".join(t.lines) + "\n")
    write_place(cell, {"devices": placed, "wellnet": wellnet, "subnet": subnet, "rings": rings,
                       "columns": colx, "straps": {"ntap": pstraps, "ptap": nstraps},
                       "labels": sorted(label_names(internal, taken=net["ports"]).values()),
                       "bbox": [x_left - 500 - RING_DIFF, ring_out_bottom - RING_DIFF, x_right + 500 + RING_DIFF,
                                ring_out_top + RING_DIFF]})
    return p


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("devices", "assemble"):
        raise SystemExit("usage: gen.py devices|assemble CELL")
    f = cmd_devices if sys.argv[1] == "devices" else cmd_assemble
    print(f(sys.argv[2]))
