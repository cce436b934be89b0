"""Shared geometry of the layout generator (layout/gen.py and layout/banks.py both build on it).

Everything here is drawing arithmetic: units, the Tcl writer that paints in Magic, the reader of a
scratch cell, a device's terminal pads, the left-edge track packer, the one row placer and the tap
rings and bars. No device size is written here; sizes come from the schematic (layout/netlist.py).
Coordinates are Magic internal units: U = 200 per um (1 unit = 5 nm, magscale 1 2).

Where the files go: the layout folder is $CERIPPLE_LAYOUT_DIR (default build/layout; a relative path
is taken from the repository root, where signoff/layout.sh runs); scratch cells go to its tmp/.
The schematic folder is $CERIPPLE_NETLIST_DIR (default netlist/), read by ceripple.netlist.
"""
from __future__ import annotations

import json
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))
from netlist import read_cell, read_params  # noqa: E402,F401  (re-exported for gen/banks)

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
RING_M1 = 52     # metal1 strap along a ring or bar (0.26: an mcon with 0.045 / 0.06 enclosure)
MCON = 34
NWELL_OVER = 100 # n-well beyond the n-tap ring centre line
TRACK_EXT = V1 // 2 + 40   # metal2 track beyond its outermost via centre
TRACK_GAP = 80             # metal2 end-to-end gap between nets sharing a track
LABEL_BACK = 46            # a net label sits this far left of the track's first via, on bare metal2
TAP_EVERY = 2000  # a tap strap at least this often along a row (10 um; LU.2/LU.3)
STRAP_GAP = 320   # device-to-strap-centre clearance
RING_SIDE = 300   # ring centre line to the first device of a row
# A ring or bar is strapped in metal1 along its length with an mcon at least every CONTACT_PITCH
# (5 um): the li under it alone is ~13 ohm/sq, so a long ring would sit at a different potential
# far from its tie. The licon strip under it runs the whole side (cuts every 0.34 um).
CONTACT_PITCH = 1000
M1_SPACE = 40     # metal1 strap kept this far from a foreign metal1 shape it meets (met1.2: 0.14)
MCON_END = 60     # an mcon centre this far inside its metal1 strap end (0.06 enclosure + half cut)
# Thick-oxide block (native nfet_03v3_nvt) in an NMOS row: its MV p-tap ring lies HV_CLEAR beyond
# the devices' bounding boxes above and below (ring diffusion 0.3 um from the gate poly; the MV
# diffusion-to-MV-tap rule is 0.37 um) and HV_SEP from the 1.8 V devices beside it (LV-to-MV
# diffusion 0.27 um; the thick-oxide layer the kit derives reaches 0.185 um beyond MV diffusion and
# closes gaps under 0.7 um, so 1.8 V diffusion is kept well clear of it: inside it, it would read
# back from the GDS as an MV device).
HV_CLEAR = 100
HV_SEP = 400
# n-well of one net to n-well of another: nwell.2a 1.27 um, plus the wells' overhang of their rings
WELL_SEP = 2 * (NWELL_OVER + 40) + 254 + 66


def _dir(env: str, default: Path) -> Path:
    v = os.environ.get(env)
    if not v:
        return default
    p = Path(v)
    return (p if p.is_absolute() else ROOT / p).resolve()


def layout_dir() -> Path:
    """Where CELL.mag / .gds / .place.json go ($CERIPPLE_LAYOUT_DIR, default build/layout)."""
    return _dir("CERIPPLE_LAYOUT_DIR", ROOT / "build" / "layout")


def tmp_dir() -> Path:
    return layout_dir() / "tmp"


def netlist_dir() -> Path:
    """The schematic folder the generator reads ($CERIPPLE_NETLIST_DIR, default netlist/)."""
    return _dir("CERIPPLE_NETLIST_DIR", ROOT / "netlist")


def design_params() -> dict:
    """The evaluated values of params.spice in the netlist folder (recorded in CELL.place.json)."""
    f = netlist_dir() / "params.spice"
    return read_params(f.read_text()) if f.is_file() else {}


def write_place(cell: str, place: dict) -> Path:
    """CELL.place.json: positions for the fault scripts and the tests, plus where the sizes came from:
    the netlist folder read ("netlist_dir", absolute) and the evaluated params.spice values ("params")."""
    place = {"cell": cell, "units_per_um": U, "netlist_dir": str(netlist_dir()),
             "params": design_params(), **place}
    f = layout_dir() / f"{cell}.place.json"
    f.write_text(json.dumps(place, indent=1))
    return f


def um(v: int) -> str:
    return f"{v / U:.3f}um"


def fmt(x: float) -> str:
    return f"{x:.4f}".rstrip("0").rstrip(".")


def even(v: int) -> int:
    """Down to an even unit: every edge stays on the 0.01 um grid when a half-width is added."""
    return v - v % 2


def dev_cell(cell: str, dev: dict) -> str:
    """Scratch cell of a device: one per distinct drawing (model, per-finger W, L, fingers), so a
    cell of hundreds of identical logic transistors runs the kit generator only a few times."""
    if dev["kind"] == "cap":
        sig = f"cap_{fmt(dev['w'])}x{fmt(dev['l'])}"
    else:
        sig = f"{dev['model'].split('__')[-1]}_w{fmt(dev['w'] / dev['nf'])}_l{fmt(dev['l'])}_nf{dev['nf']}_m{dev['m']}"
    return f"{cell}__{sig}".replace(".", "p").replace("/", "_")


NAME_OK = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def label_names(nets, taken=()) -> dict[str, str]:
    """Label text for each net: the schematic name where Magic takes it as it is; a hierarchical name
    (XA1_0[1]/XN/n1) with every other character as '_' (Magic reads '/' and '[]' in a label as a path
    and an array index). A name that would clash with another net's or a taken one gets no label."""
    out, used = {}, set(taken)
    for n in nets:
        s = n if NAME_OK.fullmatch(n) else re.sub(r"[^A-Za-z0-9_]", "_", n)
        if not NAME_OK.fullmatch(s) or s in used:
            continue
        used.add(s)
        out[n] = s
    return out


# ---------------------------------------------------------------- a drawn device's geometry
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


def bbox(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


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


# Diffusion types of a transistor scratch cell. The kit generator draws the 1.8 V devices in
# ndiff/pdiff (with their contact types) and the thick-oxide ones (nfet_03v3_nvt, the 3.3/5 V
# devices) in the medium-voltage types mvndiff/mvpdiff: the tech file derives the thick-oxide (HVI)
# and, for a native gate (nnfet), the implant layers from those, so a device is thick-oxide exactly
# when its scratch cell holds an MV diffusion.
LV_DIFF = ("ndiff", "pdiff", "ndiffc", "pdiffc")
MV_DIFF = ("mvndiff", "mvpdiff", "mvndiffc", "mvpdiffc")


def device_geometry(path: Path, dev: dict) -> dict:
    """Bounding box and terminal pads (metal1 groups: gate pads above/below the diffusion, S/D strips
    alternating drain, source, drain, ... from the left) of a transistor's scratch cell, and whether
    it is a thick-oxide device ("thick": drawn in MV diffusion)."""
    lay = read_mag(path)
    allr = [r for k, v in lay.items() if k != "checkpaint" for r in v]
    bb = bbox(allr)
    diff = [r for k in LV_DIFF + MV_DIFF for r in lay.get(k, [])]
    if not diff:
        raise SystemExit(f"gen: {dev['name']}: no diffusion in {path.name} (types {sorted(lay)})")
    dy1, dy2 = min(r[1] for r in diff), max(r[3] for r in diff)
    pads = groups(lay.get("metal1", []) + lay.get("viali", []))
    gates = [p for p in pads if p[1] >= dy2 or p[3] <= dy1]
    sds = sorted((p for p in pads if p not in gates), key=lambda p: p[0])
    if len(gates) != dev["nf"] or len(sds) != dev["nf"] + 1:
        raise SystemExit(f"gen: {dev['name']}: found {len(gates)} gate and {len(sds)} S/D pads, expected nf={dev['nf']}")
    terms = [("g", p) for p in gates] + [("d" if i % 2 == 0 else "s", p) for i, p in enumerate(sds)]
    return {"bbox": bb, "terms": terms, "thick": any(k in lay for k in MV_DIFF)}


# ---------------------------------------------------------------- placement and tracks
def row_place(row, geo, x0: int = 0, gap: int = ROW_GAP):
    """One row of devices from x0 to the right, `gap` (ROW_GAP) apart, with a tap strap inserted before a
    device that would end more than TAP_EVERY from the last tap (the ring side RING_SIDE left of x0
    counts as the first). Returns ({name: x origin}, right end, [strap centre x])."""
    x, out, last, straps = x0, {}, x0 - RING_SIDE, []
    for d in row:
        bb = geo[d["name"]]["bbox"]
        if x + (bb[2] - bb[0]) - last > TAP_EVERY:
            sx = even(x + STRAP_GAP - gap)
            straps.append(sx)
            last = sx
            x = sx + STRAP_GAP
        ox = x - bb[0]
        ox += (-ox) % 2          # keep everything on the 0.01 um grid
        out[d["name"]] = ox
        x = ox + bb[2] + gap
    return out, x - gap, straps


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


# ---------------------------------------------------------------- Magic commands
class Tcl:
    def __init__(self):
        self.lines: list[str] = []

    def paint(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.lines.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}; paint {layer}")

    def rect_c(self, layer, cx, cy, w, h):
        self.paint(layer, cx - w // 2, cy - h // 2, cx - w // 2 + w, cy - h // 2 + h)

    def label(self, text, layer, rect, port: int | None = None):
        """A label on `layer` covering `rect` (which must lie on that layer's shape). A port label
        covers a real area so the GDS carries a pin shape (met1 68/16, met2 69/16) as well as text."""
        x1, y1, x2, y2 = rect
        self.lines += [f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}", f"label {text} c {layer}"]
        if port is not None:
            self.lines.append(f"port make {port}")


def _free(lo: int, hi: int, blocked) -> list[tuple[int, int]]:
    """Parts of [lo, hi] not in any blocked interval."""
    out, cur = [], lo
    for a, b in sorted(blocked):
        if b < cur or a > hi:
            continue
        if a > cur:
            out.append((cur, a))
        cur = max(cur, b)
    if cur < hi:
        out.append((cur, hi))
    return out


def mcon_points(lo: int, hi: int, pitch: int = CONTACT_PITCH) -> list[int]:
    """mcon centres along a metal1 strap from lo to hi: both ends (MCON_END in) and evenly between,
    no two more than `pitch` apart; none on a strap too short to hold one."""
    a, b = lo + MCON_END, hi - MCON_END
    if b < a:
        return []
    n = max(1, math.ceil((b - a) / pitch))
    return sorted({even(a + (b - a) * k // n) for k in range(n + 1)})


def tap_line(t: Tcl, ax, ay, bx, by, diff, con, keep_out=(), inset: int = RING_INSET,
             pitch: int = CONTACT_PITCH, end_clear: int = 0, strap: bool = True) -> list[tuple[int, int]]:
    """One straight tap (a ring side or a bar) on its centre line (ax,ay)-(bx,by): tap diffusion,
    li, a licon strip over its whole length but `inset` at both ends, and a metal1 strap with an mcon
    at least every `pitch`. The strap stops M1_SPACE short of each keep-out rectangle (a metal1
    column of another net crossing the tap); the li below it runs on. No mcon within `end_clear` of
    either end (a ring's vertical sides leave the corners to the horizontal ones: two mcons there
    would be closer than mcon.2). Without `strap` only the diffusion, li and licon strip are drawn
    (a side that terminal stubs cross everywhere). Returns the mcon centres."""
    hd, hl, hc, hm = RING_DIFF // 2, RING_LI // 2, RING_CON // 2, RING_M1 // 2
    t.paint(diff, ax - hd, ay - hd, bx + hd, by + hd)
    t.paint("locali", ax - hl, ay - hl, bx + hl, by + hl)
    horiz = ay == by
    if horiz:
        t.paint(con, ax + inset, ay - hc, bx - inset, by + hc)
    else:
        t.paint(con, ax - hc, ay + inset, bx + hc, by - inset)
    if not strap:
        return []
    lo, hi = (ax - hm, bx + hm) if horiz else (ay - hm, by + hm)
    blocked = []
    for k in keep_out:
        if horiz and k[1] - M1_SPACE < ay + hm and k[3] + M1_SPACE > ay - hm:
            blocked.append((k[0] - M1_SPACE - hm, k[2] + M1_SPACE + hm))
        if not horiz and k[0] - M1_SPACE < ax + hm and k[2] + M1_SPACE > ax - hm:
            blocked.append((k[1] - M1_SPACE - hm, k[3] + M1_SPACE + hm))
    pts = []
    for a, b in _free(lo, hi, blocked):
        if b - a < RING_M1:
            continue
        if horiz:
            t.paint("metal1", a, ay - hm, b, ay + hm)
        else:
            t.paint("metal1", ax - hm, a, ax + hm, b)
        for v in mcon_points(max(a, lo + end_clear), min(b, hi - end_clear), pitch):
            p = (v, ay) if horiz else (ax, v)
            t.rect_c("viali", p[0], p[1], MCON, MCON)
            pts.append(p)
    return pts


def ring(t: Tcl, x1, y1, x2, y2, diff, con, rings_out: list, keep_out=(), net=None, kind=None,
         hstrap: bool = True) -> dict:
    """Closed tap ring on the rectangle (x1,y1)-(x2,y2) (centre lines), contacted all round: licon
    strips on every side, metal1 strap with mcons at least every CONTACT_PITCH (see tap_line).
    A tie is a metal1 shape of the ring's net that overlaps the strap (no mcon of its own, which
    could land closer than mcon.2 to one of the strap's). Appends its record {kind, net, centre,
    mcon, pitch} to rings_out and returns it. Without `hstrap` the horizontal sides carry no metal1
    strap (li and licon only: a ring hugging a row, crossed by every terminal stub); its vertical
    sides then run their strap and mcons to the corners."""
    pts = []
    for (ax, ay, bx, by) in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        h = ay == by
        pts += tap_line(t, ax, ay, bx, by, diff, con, keep_out, end_clear=0 if h or not hstrap else 200,
                        strap=hstrap or not h)
    kind = kind or (("mv" if diff.startswith("mv") else "") + ("ntap" if "nsub" in diff else "ptap"))
    rec = {"kind": kind, "net": net, "centre": [x1, y1, x2, y2], "mcon": sorted(set(pts)),
           "pitch": CONTACT_PITCH, **({} if hstrap else {"hstrap": False})}
    rings_out.append(rec)
    return rec
