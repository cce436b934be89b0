"""Layout generator behind layout/<cell>.tcl (run inside Magic through layout/lib.tcl).

    python3 layout/gen.py devices CELL   -> build/layout/tmp/CELL_devices.tcl
        draws every transistor of the schematic, each in its own scratch cell, with the kit's
        device generator (sky130::<model>_draw), so the next step can read its geometry.
    python3 layout/gen.py assemble CELL  -> build/layout/tmp/CELL_assemble.tcl, build/layout/CELL.place.json
        reads the scratch cells, places the devices in a PMOS row (inside one n-well with an n-tap
        ring) and an NMOS row, routes every terminal with a metal1 stub to a metal2 track of its
        net in the channel next to the row, joins a net's tracks in different channels with a
        metal1 column at the right, and surrounds the whole cell with a p-tap (substrate) ring.

Routing plan (all coordinates in Magic internal units, 1 = 5 nm):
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

import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from netlist import read_cell  # noqa: E402

BUILD = ROOT / "build" / "layout"
TMP = BUILD / "tmp"
U = 200                      # internal units per um

# routing geometry (internal units)
V1 = 52          # via1 (Magic contact area: 0.15 cut + 0.055 surround each side)
STUB = 52        # metal1 stub width
TRACK_W = 60     # metal2 track width
TRACK_P = 140    # metal2 track pitch
COL_W = 52       # metal1 column width
COL_P = 160      # column pitch
ROW_GAP = 240    # space between device bounding boxes in a row
CH_CLEAR = 160   # row edge to first track
RING_DIFF = 82   # tap diffusion ring width (0.41)
RING_LI = 50     # li ring width (0.25)
RING_CON = 34    # licon strip (0.17)
RING_INSET = 80  # contact strip ends kept back from the ring corners
NWELL_OVER = 100 # n-well beyond the n-tap ring centre line
MCON = 34
TRACK_EXT = V1 // 2 + 40   # metal2 track beyond its outermost via centre
TRACK_GAP = 80             # metal2 end-to-end gap between nets sharing a track

GEN_OPTS = {"pfet": "guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100",
            "nfet": "guard 0 topc 0 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100"}


def um(v: int) -> str:
    return f"{v / U:.3f}um"


def dev_cell(cell: str, dev: dict) -> str:
    """Scratch cell of a device: one per distinct drawing (model, per-finger W, L, fingers), so a
    cell of hundreds of identical logic transistors runs the kit generator only a few times."""
    if dev["kind"] == "cap":
        sig = f"cap_{fmt(dev['w'])}x{fmt(dev['l'])}"
    else:
        sig = f"{dev['model'].split('__')[-1]}_w{fmt(dev['w'] / dev['nf'])}_l{fmt(dev['l'])}_nf{dev['nf']}_m{dev['m']}"
    return f"{cell}__{sig}".replace(".", "p").replace("/", "_")


def fmt(x: float) -> str:
    return f"{x:.4f}".rstrip("0").rstrip(".")


def draw_call(dev: dict) -> str:
    """The kit generator call for one device (per-finger width = W/nf)."""
    model = dev["model"]
    wf = dev["w"] / dev["nf"]
    par = f"w {fmt(wf)} l {fmt(dev['l'])} nf {dev['nf']} m {dev['m']} {GEN_OPTS[dev['kind']]}"
    return (f"sky130::{model}_draw [dict merge [sky130::{model}_defaults] {{{par}}}]")


BANK_MIN_DEVICES = 100   # larger cells (or cells with MiM caps) go to layout/banks.py
CHUNK_NF = 4      # fingers per generator instance; a wider device is drawn as parallel chunks
TAP_EVERY = 2000  # internal units (10 um): a tap strap at least this often along a row (LU.2/LU.3)
STRAP_GAP = 320   # device-to-strap-centre clearance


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
    TMP.mkdir(parents=True, exist_ok=True)
    for f in TMP.glob(f"{cell}__*.mag"):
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
    p = TMP / f"{cell}_devices.tcl"
    p.write_text("\n".join(out) + "\n")
    return p


# ---------------------------------------------------------------- geometry of a drawn device
def read_mag(path: Path) -> dict[str, list[tuple[int, int, int, int]]]:
    layers: dict[str, list] = {}
    cur = None
    for line in path.read_text().splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            cur = m.group(1)
            continue
        if line.startswith("rect ") and cur:
            x1, y1, x2, y2 = map(int, line.split()[1:5])
            layers.setdefault(cur, []).append((x1, y1, x2, y2))
    return layers


def left_edge(ivs, ch, trk) -> int:
    """Left-edge track assignment of net intervals [(left, right, net)] in channel ch: fills
    trk[(ch, net)] with a track index and returns the number of tracks."""
    ends: list[int] = []
    for l_, r_, n_ in sorted(ivs):
        for i, e in enumerate(ends):
            if e + TRACK_GAP <= l_:
                ends[i] = r_
                trk[(ch, n_)] = i
                break
        else:
            ends.append(r_)
            trk[(ch, n_)] = len(ends) - 1
    return len(ends)


def touch(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def groups(rects):
    """Connected groups of rectangles -> list of bounding boxes."""
    rects = list(rects)
    seen, out = [False] * len(rects), []
    for i in range(len(rects)):
        if seen[i]:
            continue
        seen[i] = True
        stack, bb = [i], list(rects[i])
        while stack:
            k = stack.pop()
            for j in range(len(rects)):
                if not seen[j] and touch(rects[k], rects[j]):
                    seen[j] = True
                    stack.append(j)
                    r = rects[j]
                    bb = [min(bb[0], r[0]), min(bb[1], r[1]), max(bb[2], r[2]), max(bb[3], r[3])]
        out.append(tuple(bb))
    return out


def device_geometry(path: Path, dev: dict) -> dict:
    lay = read_mag(path)
    allr = [r for k, v in lay.items() if k != "checkpaint" for r in v]
    bbox = (min(r[0] for r in allr), min(r[1] for r in allr), max(r[2] for r in allr), max(r[3] for r in allr))
    diff = [r for k in ("ndiff", "pdiff", "ndiffc", "pdiffc") for r in lay.get(k, [])]
    dy1, dy2 = min(r[1] for r in diff), max(r[3] for r in diff)
    pads = groups(lay.get("metal1", []) + lay.get("viali", []))
    gates = [p for p in pads if p[1] >= dy2 or p[3] <= dy1]
    sds = sorted((p for p in pads if p not in gates), key=lambda p: p[0])
    if len(gates) != dev["nf"] or len(sds) != dev["nf"] + 1:
        raise SystemExit(f"gen: {dev['name']}: found {len(gates)} gate and {len(sds)} S/D pads, expected nf={dev['nf']}")
    terms = [("g", p) for p in gates] + [("d" if i % 2 == 0 else "s", p) for i, p in enumerate(sds)]
    return {"bbox": bbox, "terms": terms}


# ---------------------------------------------------------------- assembly
class Tcl:
    def __init__(self):
        self.lines: list[str] = []

    def paint(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.lines.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}; paint {layer}")

    def rect_c(self, layer, cx, cy, w, h):
        self.paint(layer, cx - w // 2, cy - h // 2, cx - w // 2 + w, cy - h // 2 + h)


def ring(t: Tcl, x1, y1, x2, y2, diff, con, lines_out):
    """Closed tap ring on the rectangle (x1,y1)-(x2,y2) (centre lines)."""
    hd, hl, hc = RING_DIFF // 2, RING_LI // 2, RING_CON // 2
    for (ax, ay, bx, by) in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        t.paint(diff, ax - hd, ay - hd, bx + hd, by + hd)
        t.paint("locali", ax - hl, ay - hl, bx + hl, by + hl)
        if ay == by:
            t.paint(con, ax + RING_INSET, ay - hc, bx - RING_INSET, by + hc)
        else:
            t.paint(con, ax - hc, ay + RING_INSET, bx + hc, by - RING_INSET)
    lines_out.append((x1, y1, x2, y2))


def cmd_assemble(cell: str) -> Path:
    net = read_cell(cell)
    devs = units(net["devices"])
    for d in devs:
        d["name"] = d["unit"]
    if any(d["kind"] == "cap" for d in net["devices"]) or len(devs) > BANK_MIN_DEVICES:
        from banks import assemble_banks
        return assemble_banks(cell, net, devs)
    pf = [d for d in devs if d["kind"] == "pfet"]
    nf_ = [d for d in devs if d["kind"] == "nfet"]
    wellnets = {d["nets"]["b"] for d in pf}
    subnets = {d["nets"]["b"] for d in nf_}
    if len(wellnets) > 1 or len(subnets) > 1:
        raise SystemExit(f"gen: {cell}: one n-well net and one substrate net expected, got {wellnets} / {subnets}")
    wellnet = next(iter(wellnets), None)
    subnet = next(iter(subnets), None) or ("VSS" if "VSS" in net["ports"] else None)

    geo = {d["name"]: device_geometry(TMP / f"{dev_cell(cell, d)}.mag", d) for d in devs}

    # rows: x placement, origin of each device
    def row_place(row):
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
            ox += (-ox) % 2          # keep everything on the 0.01 um grid
            out[d["name"]] = ox
            x = ox + bb[2] + ROW_GAP
        return out, x - ROW_GAP, straps
    px, pxend, pstraps = row_place(pf)
    nx, nxend, nstraps = row_place(nf_)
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
    x_left = -300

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

    # columns
    for n, cx in colx.items():
        ys = [track_y(ch, trk[(ch, n)]) for ch in nets_ch[n]]
        lo, hi = min(ys) - V1 // 2 - 80, max(ys) + V1 // 2 + 20
        if n == wellnet:
            hi = max(hi, ring_n_top + 40)
        if n == subnet:
            lo = min(lo, ring_out_bottom - 40)
        t.paint("metal1", cx - COL_W // 2, lo, cx + COL_W // 2, hi)
        for ch in nets_ch[n]:
            t.rect_c("via1", cx, track_y(ch, trk[(ch, n)]), V1, V1)
        if n == wellnet:
            t.rect_c("viali", cx, ring_n_top, MCON, MCON)
        if n == subnet:
            t.rect_c("viali", cx, ring_out_bottom, MCON, MCON)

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
        ring(t, x_left, ring_n_bottom, x_right, ring_n_top, "nsubdiff", "nsubdiffcont", rings)
    ring(t, x_left - 500, ring_out_bottom, x_right + 500, ring_out_top, "psubdiff", "psubdiffcont", rings)

    # port labels on a metal2 track (or the column) of the net
    for i, p in enumerate(net["ports"], start=1):
        if p in colx:
            cx = colx[p]
            ys = [track_y(ch, trk[(ch, p)]) for ch in nets_ch[p]]
            cy = min(ys) - V1 // 2 - 50 if p != subnet else ring_out_bottom + 200
            t.lines.append(f"box values {um(cx)} {um(cy)} {um(cx)} {um(cy)}")
            t.lines.append(f"label {p} c metal1")
            t.lines.append(f"port make {i}")
    # internal nets keep their schematic names in the extraction (the benches probe e.g. xa.outp in
    # the pex view too): a plain label (no port) on the net's column, else on its first metal2 track
    for n in nets_ch:
        if n in net["ports"] or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", n):
            continue
        if n in colx:
            cx = colx[n]
            cy = min(track_y(ch, trk[(ch, n)]) for ch in nets_ch[n]) - V1 // 2 - 50
            layer = "metal1"
        else:
            ch = sorted(nets_ch[n])[0]
            cx, cy, layer = min(track_x[(ch, n)]), track_y(ch, trk[(ch, n)]), "metal2"
        t.lines += [f"box values {um(cx)} {um(cy)} {um(cx)} {um(cy)}", f"label {n} c {layer}"]
    t.lines += ["select clear", "cd ..", f"save {cell}", f"gds write {cell}"]
    p = TMP / f"{cell}_assemble.tcl"
    p.write_text("\n".join(t.lines) + "\n")
    place = {"cell": cell, "units_per_um": U, "devices": placed, "wellnet": wellnet, "subnet": subnet,
             "rings": [{"kind": "ntap" if i == 0 and pf else "ptap", "centre": r} for i, r in enumerate(rings)],
             "columns": colx, "straps": {"ntap": pstraps, "ptap": nstraps},
             "bbox": [x_left - 500 - RING_DIFF, ring_out_bottom - RING_DIFF, x_right + 500 + RING_DIFF,
                      ring_out_top + RING_DIFF]}
    (BUILD / f"{cell}.place.json").write_text(json.dumps(place, indent=1))
    return p


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("devices", "assemble"):
        raise SystemExit("usage: gen.py devices|assemble CELL")
    f = cmd_devices if sys.argv[1] == "devices" else cmd_assemble
    print(f(sys.argv[2]))
