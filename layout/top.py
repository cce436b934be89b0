"""Top level of the block (netlist/ceripple.spice): its cells placed as subcells, routed, ringed.

    python3 layout/top.py cells      makes sure every cell the top instantiates has a layout of this
                                     netlist folder in the layout folder (runs signoff/layout.sh CELL
                                     for a missing one or one of another form)
    python3 layout/top.py assemble   -> LAYOUT/tmp/ceripple_assemble.tcl, LAYOUT/ceripple.place.json

The cells stay as they are (each its own .mag/.gds in the layout folder, used as an instance); the
top draws only its own shapes:
  - routing on a 1 um grid in metal3 (preferred horizontal) and metal4 (preferred vertical), with a
    via stack (via1 / via2 / via3) down onto each cell port's pin shape. A route may cross a cell only
    when its net has a port in that cell, never a MiM block (the flying caps' bottom plates swing),
    and keeps the kit's spacing to every metal3/metal4 shape of the cells (maze router, `route_net`);
  - a pin shape with its label (a port, in the order of the .subckt line) on the block's edge for
    every top-level pin;
  - a VSS p-tap ring around the analog part (monitor + comparator) and one around the whole block,
    each contacted along its length (geom.ring) and tied through metal1 to a cell's own VSS ring.
Floor plan (`floorplan`): the converter (scbc) right of the monitor, the monitor mirrored so its
flying-cap and phase ports face the converter's port edge and lifted so FLY1T/FLY1B run straight
across the channel; the comparator above the monitor; cold start under both.
Imports: top -> geom (and the schematic reader layout/netlist.py); nothing imports top.
"""
from __future__ import annotations

import heapq
import json
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import numpy as np  # noqa: E402
from geom import (U, RING_M1, Tcl, even, groups, layout_dir, netlist_dir, read_mag, ring,  # noqa: E402
                  tmp_dir, um, write_place)
from netlist import logical_lines  # noqa: E402

TOP = "ceripple"
PITCH = 200          # routing grid, 1 um
WIRE = 100           # metal3/metal4 wire and pad width (0.5 um: pad area 0.25 um2 >= met3.6 / met4.4a 0.24)
SPACE = 60           # metal3 / metal4 spacing (met3.2, met4.2: 0.3 um)
BLOCK_R = WIRE // 2 + SPACE   # a grid node closer than this to a cell's metal3/4 is not used on that layer
CAP_KEEP = 400       # a MiM block is kept free of top routing this far beyond its plates (2 um)
VIA2, VIA3 = 56, 64   # Magic contact sizes (cut plus its metal enclosure)
CHANNEL = 40 * U     # converter to analog part
GAP_Y = 25 * U       # cold start to the cells above
GAP_CMP = 16 * U     # comparator above the monitor
RING_CLEAR = 3 * U   # a cell's edge to the centre line of the analog ring
OUTER_CLEAR = 7 * U  # the cells' union to the centre line of the outer ring
EDGE = 4 * U         # outer ring centre line to the block edge (pins lie on the edge)
COST_WRONG = 2       # step against a layer's preferred direction
COST_VIA = 4
# nets routed first: the flying-cap nodes (short, before anything can run beside them), then the
# phases and the integrator outputs, then the supplies; the rest after
FIRST = ("FLY1T", "FLY1B", "PH1", "PH2", "VINT1", "VINT2", "VSS", "VSTORE", "VIN")
M3_TYPES = ("metal3", "via2", "via3", "mimcap", "mimcapcontact", "m3contact")
M4_TYPES = ("metal4", "via3", "mimcapcontact", "via4", "m4contact")


# ---------------------------------------------------------------- the schematic's top
def read_top(nd: Path | None = None) -> dict:
    """Ports and instances of netlist/ceripple.spice (`X<name> nets... <cell>`), and each instanced
    cell's port order from its own netlist/<cell>.spice."""
    nd = nd or netlist_dir()
    subs, cur = {}, None
    for line in logical_lines((nd / f"{TOP}.spice").read_text()):
        t = line.split()
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = {"ports": [p for p in t[2:] if "=" not in p], "inst": []}
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][0] in "xX":
            subs[cur]["inst"].append({"name": t[0], "nets": t[1:-1], "cell": t[-1]})
    if TOP not in subs:
        raise SystemExit(f"top: no .subckt {TOP} in {nd}/{TOP}.spice")
    top = subs[TOP]
    for ins in top["inst"]:
        ports = None
        for line in logical_lines((nd / f"{ins['cell']}.spice").read_text()):
            t = line.split()
            if t[0].lower() == ".subckt" and t[1] == ins["cell"]:
                ports = [p for p in t[2:] if "=" not in p]
        if ports is None or len(ports) != len(ins["nets"]):
            raise SystemExit(f"top: {ins['name']}: {ins['cell']} has ports {ports}, instance has {len(ins['nets'])} nets")
        ins["ports"] = ports
        ins["map"] = dict(zip(ports, ins["nets"]))
    return top


def cmd_cells() -> str:
    """Lay out every cell the top uses that has no layout of this netlist folder yet."""
    top = read_top()
    done = []
    for cell in dict.fromkeys(i["cell"] for i in top["inst"]):
        r = subprocess.run([sys.executable, "-m", "ceripple.forms", "check-layout", cell, str(layout_dir()),
                            str(netlist_dir())], cwd=HERE.parent, capture_output=True, text=True)
        if r.returncode == 0 and (layout_dir() / f"{cell}.mag").is_file() and (layout_dir() / f"{cell}.gds").is_file():
            continue
        r = subprocess.run(["bash", "signoff/layout.sh", cell], cwd=HERE.parent, capture_output=True, text=True)
        if r.returncode != 0:
            raise SystemExit(f"top: layout of {cell} failed: {r.stderr.strip() or r.stdout.strip()}")
        done.append(cell)
    return "top: cells laid out: " + (" ".join(done) or "none (all present)")


# ---------------------------------------------------------------- a cell as drawn
def read_cell_layout(path: Path) -> dict:
    """Layers, paint bounding box and port labels ({name: (layer, rect, index)}) of a cell's .mag."""
    lay = read_mag(path)
    rects = [r for k, v in lay.items() if k not in ("checkpaint",) for r in v]
    bb = (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))
    ports, last = {}, None
    for line in path.read_text().splitlines():
        t = line.split()
        if t[:1] == ["rlabel"] or t[:1] == ["flabel"]:
            last = (t[-1], t[1], tuple(int(v) for v in t[2:6]))
        elif t[:1] == ["port"] and last:
            ports[last[0]] = (last[1], last[2], int(t[1]))
            last = None
    return {"layers": lay, "bbox": bb, "ports": ports}


class Placed:
    """A cell instance: its bounding box's lower left at (x, y), mirrored left-right when `flip`."""
    def __init__(self, name, cell, geo, x, y, flip=False):
        self.name, self.cell, self.geo, self.x, self.y, self.flip = name, cell, geo, x, y, flip
        b = geo["bbox"]
        self.w, self.h = b[2] - b[0], b[3] - b[1]

    def pt(self, x, y):
        b = self.geo["bbox"]
        return (self.x + (b[2] - x if self.flip else x - b[0]), self.y + y - b[1])

    def rect(self, r):
        (ax, ay), (bx, by) = self.pt(r[0], r[1]), self.pt(r[2], r[3])
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    @property
    def box(self):
        return (self.x, self.y, self.x + self.w, self.y + self.h)

    def transform(self):
        """Magic `transform a b c d e f` of the instance (cell coordinates -> top)."""
        b = self.geo["bbox"]
        if self.flip:
            return (-1, 0, self.x + b[2], 0, 1, self.y - b[1])
        return (1, 0, self.x - b[0], 0, 1, self.y - b[1])


def floorplan(cells: dict[str, dict], fly_y: dict[str, int]) -> dict[str, tuple[int, int, bool]]:
    """Lower-left corner and mirroring of each cell (by the cell's role in the top: converter scbc,
    monitor, comparator, cold start). `fly_y` is the height of FLY1T's port in scbc and in the monitor:
    the converter is lifted (or the monitor) so the two meet on one level across the channel."""
    w = {c: g["bbox"][2] - g["bbox"][0] for c, g in cells.items()}
    h = {c: g["bbox"][3] - g["bbox"][1] for c, g in cells.items()}
    y0 = h["coldstart"] + GAP_Y
    lift = fly_y["monitor"] - fly_y["scbc"]
    ym, ys = (y0, y0 + lift) if lift >= 0 else (y0 - lift, y0)
    xs = w["monitor"] + CHANNEL
    out = {"coldstart": (0, 0, False), "monitor": (0, ym, True), "scbc": (even(xs), even(ys), False),
           "comparator": (0, even(ym + h["monitor"] + GAP_CMP), False)}
    return {c: (even(x), even(y), f) for c, (x, y, f) in out.items()}


# ---------------------------------------------------------------- routing grid
class Grid:
    """Nodes (layer, i, j) at (x0 + i*PITCH, y0 + j*PITCH); layer 0 = metal3, 1 = metal4."""
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0 = x0, y0
        self.nx = (x1 - x0) // PITCH + 1
        self.ny = (y1 - y0) // PITCH + 1
        n = self.nx * self.ny
        self.block = [bytearray(n), bytearray(n)]      # static: cells' metal and MiM blocks
        self.owner = [[-1] * n, [-1] * n]              # a net's wire or reserved pin area
        self.cellmask: dict[str, bytearray] = {}

    def xy(self, i, j):
        return self.x0 + i * PITCH, self.y0 + j * PITCH

    def ij(self, x, y):
        return round((x - self.x0) / PITCH), round((y - self.y0) / PITCH)

    def span(self, lo, hi, n, org):
        """Node indices k with lo < org + k*PITCH < hi."""
        a = max(0, (lo - org) // PITCH + 1)
        b = min(n - 1, -((org - hi) // PITCH) - 1)
        return a, b

    def nodes(self, r, grow):
        """Indices of the nodes closer than `grow` to rectangle r (either axis)."""
        ia, ib = self.span(r[0] - grow, r[2] + grow, self.nx, self.x0)
        ja, jb = self.span(r[1] - grow, r[3] + grow, self.ny, self.y0)
        return [i * self.ny + j for i in range(ia, ib + 1) for j in range(ja, jb + 1)]

    def mark(self, arr, r, grow):
        ia, ib = self.span(r[0] - grow, r[2] + grow, self.nx, self.x0)
        ja, jb = self.span(r[1] - grow, r[3] + grow, self.ny, self.y0)
        if ia > ib or ja > jb:
            return
        ny = self.ny
        one = b"\x01" * (jb - ja + 1)
        for i in range(ia, ib + 1):
            arr[i * ny + ja:i * ny + jb + 1] = one


def route_net(g: Grid, net: int, terms: list[tuple[int, int, int]], allowed: bytearray) -> list[list]:
    """Connect the terminals (layer, i, j) of one net: grow a tree from the first, each time joining
    the terminal nearest the tree by A* (Manhattan heuristic to the tree's bounding box; a step along
    a layer's preferred direction costs 1, against it COST_WRONG, a via3 COST_VIA). A node is usable
    when `allowed` (the net's view of the cells) and not blocked and not another net's. Returns the
    paths (lists of nodes); raises SystemExit when a terminal cannot be reached."""
    nx, ny = g.nx, g.ny
    nn = nx * ny
    blk, own = g.block, g.owner

    def free(l, k):
        return allowed[k] and not blk[l][k] and own[l][k] in (-1, net)

    tree = {terms[0][0] * nn + terms[0][1] * ny + terms[0][2]}
    tb = [terms[0][1], terms[0][2], terms[0][1], terms[0][2]]
    paths = []
    left = list(terms[1:])
    while left:
        left.sort(key=lambda t: max(tb[0] - t[1], 0, t[1] - tb[2]) + max(tb[1] - t[2], 0, t[2] - tb[3]))
        t = left.pop(0)
        s = t[0] * nn + t[1] * ny + t[2]
        if s in tree:
            continue
        dist = {s: 0}
        prev = {}
        heap = [(0, 0, s)]
        found = None
        while heap:
            f, d, u = heapq.heappop(heap)
            if u in tree:
                found = u
                break
            if d > dist.get(u, 1 << 60):
                continue
            l, k = divmod(u, nn)
            i, j = divmod(k, ny)
            cand = []
            if i > 0:
                cand.append((l, k - ny, i - 1, j, 1 if l == 0 else COST_WRONG))
            if i < nx - 1:
                cand.append((l, k + ny, i + 1, j, 1 if l == 0 else COST_WRONG))
            if j > 0:
                cand.append((l, k - 1, i, j - 1, 1 if l == 1 else COST_WRONG))
            if j < ny - 1:
                cand.append((l, k + 1, i, j + 1, 1 if l == 1 else COST_WRONG))
            cand.append((1 - l, k, i, j, COST_VIA))
            for l2, k2, i2, j2, c in cand:
                v = l2 * nn + k2
                if v not in tree and not free(l2, k2):
                    continue
                nd = d + c
                if nd < dist.get(v, 1 << 60):
                    dist[v] = nd
                    prev[v] = u
                    h = max(tb[0] - i2, 0, i2 - tb[2]) + max(tb[1] - j2, 0, j2 - tb[3])
                    heapq.heappush(heap, (nd + h, nd, v))
        if found is None:
            raise SystemExit(f"top: net {net}: terminal {t} cannot be reached")
        path = [found]
        while path[-1] != s:
            path.append(prev[path[-1]])
        nodes = []
        for v in path:
            l, k = divmod(v, nn)
            own[l][k] = net
            tree.add(v)
            i, j = divmod(k, ny)
            nodes.append((l, i, j))
            tb = [min(tb[0], i), min(tb[1], j), max(tb[2], i), max(tb[3], j)]
        paths.append(nodes)
    return paths


def runs(path):
    """A node path as straight runs [(layer, (i1, j1), (i2, j2))] and vias [(i, j)]."""
    segs, vias = [], []
    k = 0
    while k < len(path) - 1:
        a, b = path[k], path[k + 1]
        if a[0] != b[0]:
            vias.append((a[1], a[2]))
            k += 1
            continue
        d = (b[1] - a[1], b[2] - a[2])
        m = k + 1
        while m < len(path) - 1 and path[m + 1][0] == a[0] and (path[m + 1][1] - path[m][1], path[m + 1][2] - path[m][2]) == d:
            m += 1
        segs.append((a[0], (a[1], a[2]), (path[m][1], path[m][2])))
        k = m
    return segs, vias


# ---------------------------------------------------------------- pin access
def near(r, rects, space):
    """True when rectangle r comes closer than `space` to any of rects."""
    for q in rects:
        if q[0] < r[2] + space and r[0] < q[2] + space and q[1] < r[3] + space and r[1] < q[3] + space:
            return True
    return False


def component(rects, seed):
    """The rectangles of one layer connected to `seed` (a label's rectangle)."""
    def touch(a, b):
        return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]
    out, todo, left = [], [seed], list(rects)
    while todo:
        s = todo.pop()
        keep = []
        for r in left:
            (out.append(r), todo.append(r)) if touch(r, s) else keep.append(r)
        left = keep
    return out


CARRY = {"metal2": ("metal2", "via1", "via2", "m2contact"), "metal1": ("metal1", "viali", "via1", "mcon")}


def pin_spots(geo, name, res=2):
    """Candidate via2 centres (cell coordinates) on the metal2 of port `name`, nearest the label first:
    where a via2 square lies wholly inside the metal2 with 0.09 um more along one axis (via2.4a).
    A metal1 pin (a column of a small cell) is reached through its own metal2 tracks: the metal2 that
    the column's via1s land on. Magic stores a track in pieces around its contacts: the pieces are
    joined here on a bitmap of `res` units per pixel."""
    layer, lr, _ = geo["ports"][name]
    lay = geo["layers"]
    m2 = [r for t in CARRY["metal2"] for r in lay.get(t, [])]
    if layer == "metal1":
        col = component([r for t in CARRY["metal1"] for r in lay.get(t, [])], lr)
        comp = []
        for v in (r for r in col if r in lay.get("via1", [])):
            if v not in comp:
                comp += [r for r in component(m2, v) if r not in comp]
    else:
        comp = component(m2, lr)
    if not comp:
        return [], []
    bx, by = min(r[0] for r in comp), min(r[1] for r in comp)
    W = (max(r[2] for r in comp) - bx) // res + 1
    H = (max(r[3] for r in comp) - by) // res + 1
    bm = np.zeros((W, H), dtype=np.int32)
    for r in comp:
        bm[(r[0] - bx) // res:(r[2] - bx) // res, (r[1] - by) // res:(r[3] - by) // res] = 1
    ii = np.zeros((W + 1, H + 1), dtype=np.int64)
    ii[1:, 1:] = bm.cumsum(0).cumsum(1)
    cx0, cy0 = (lr[0] + lr[2]) // 2, (lr[1] + lr[3]) // 2
    spots = set()
    a, l = VIA2 // res + 1, (VIA2 + 36) // res + 1
    for kx, ky in ((l, a), (a, l)):
        if W < kx or H < ky:
            continue
        full = ii[kx:, ky:] - ii[:-kx, ky:] - ii[kx:, :-ky] + ii[:-kx, :-ky] == kx * ky
        xs, ys = np.nonzero(full)
        spots |= {(even(int(bx + x * res + kx * res // 2)), even(int(by + y * res + ky * res // 2))) for x, y in zip(xs, ys)}
    return sorted(spots, key=lambda p: (abs(p[0] - cx0) + abs(p[1] - cy0), p)), comp


def pin_access(g: Grid, inst: Placed, port: str, net: int, taken: set, allowed: bytearray):
    """Via stack from the pin of `port` up to metal4 and the metal4 grid node it joins: the first spot
    whose metal2 pad (metal1 pins), metal3 pad and metal4 stub keep the kit's spacing to the cell's
    shapes and whose node is free and not next to another net's pin. Returns (node, [(layer, rect)])."""
    geo = inst.geo
    spots, comp = pin_spots(geo, port)
    lay = geo["layers"]
    cb = [(x - 1, y - 1, x + 1, y + 1) for x, y in spots] or [geo["ports"][port][1]]
    zone = (min(r[0] for r in cb) - 1000, min(r[1] for r in cb) - 1000,
            max(r[2] for r in cb) + 1000, max(r[3] for r in cb) + 1000)

    def local(types):
        return [r for t in types for r in lay.get(t, []) if near(r, [zone], 0)]
    m3, m4 = local(M3_TYPES), local(M4_TYPES)
    # the pin net's own metal3 (a jumper its via2s land on) may touch the pad
    own = []
    for v in (r for r in comp if r in lay.get("via2", [])):
        own += [r for r in component(m3, v) if r not in own]
    foreign3 = [r for r in m3 if r not in own]
    via2 = [r for r in lay.get("via2", []) if near(r, [zone], 0)]
    via3 = [r for t in ("via3", "mimcapcontact") for r in lay.get(t, []) if near(r, [zone], 0)]
    hw = WIRE // 2

    def sq(x, y, a):
        return (x - a // 2, y - a // 2, x + a // 2, y + a // 2)
    # a via2 whose pad is clear of all the cell's metal3 (a pad partly over the net's own metal3
    # would leave notches)
    back = [inst.rect(r) for r in m4]
    # last: a via3 straight onto the net's own metal3 (a jumper of the cell), in the middle of a
    # straight piece so the pad's bulge stays clear of the jumper's ends
    alt = []
    for r in own:
        w, h = r[2] - r[0], r[3] - r[1]
        if h >= w and h >= 400:
            alt += [((r[0] + r[2]) // 2 // 2 * 2, even(y), True) for y in range(r[1] + 200, r[3] - 199, 20)]
        elif w > h and w >= 400:
            alt += [(even(x), (r[1] + r[3]) // 2 // 2 * 2, True) for x in range(r[0] + 200, r[2] - 199, 20)]
    for sx, sy, on3 in [(x, y, False) for x, y in spots[:6000]] + alt:
        shapes = []
        p3 = sq(sx, sy, WIRE)
        if near(p3, foreign3 if on3 else m3, SPACE) or near(p3, m4, SPACE):
            continue
        # contacts of one type may not partly overlap the cell's (Magic), cuts 0.2 um apart (via2.2)
        if (not on3 and near(sq(sx, sy, VIA2), via2, 40)) or near(sq(sx, sy, VIA3), via3, 40):
            continue
        tx, ty = inst.pt(sx, sy)
        i, j = g.ij(tx, ty)
        if not (0 <= i < g.nx and 0 <= j < g.ny):
            continue
        k = i * g.ny + j
        if g.block[1][k] or not allowed[k] or g.owner[1][k] not in (-1, net):
            continue
        if any(abs(i - a) <= 2 and abs(j - b) <= 2 for (a, b, n2) in taken if n2 != net):
            continue
        gx, gy = g.xy(i, j)
        # one solid metal4 rectangle over the pad and the node: an L of two bars leaves a notch
        # against a wire that arrives at the node
        # Its edges off the node's own wire lines go out to the neighbour line's wire edge: a wire of
        # the net on that line would otherwise run closer than the spacing rule beside it (a notch)
        stub = [(gx - hw if tx >= gx else gx - PITCH - hw, gy - hw if ty >= gy else gy - PITCH - hw,
                 gx + hw if tx <= gx else gx + PITCH + hw, gy + hw if ty <= gy else gy + PITCH + hw)]
        if any(near(s, back, SPACE) for s in stub):
            continue
        if not on3:
            shapes.append(("via2", (tx - VIA2 // 2, ty - VIA2 // 2, tx + VIA2 // 2, ty + VIA2 // 2)))
        shapes += [("metal3", (tx - hw, ty - hw, tx + hw, ty + hw)),
                   ("via3", (tx - VIA3 // 2, ty - VIA3 // 2, tx + VIA3 // 2, ty + VIA3 // 2))]
        shapes += [("metal4", s) for s in stub]
        return (1, i, j), shapes
    raise SystemExit(f"top: no place for a via stack on {inst.cell} port {port}")


def edge_pins(nets_side: dict, box, g: Grid, spacing=6 * U):
    """Top-level pins on the block edge: each net on its side (left, right, top, bottom) near its
    wanted position, at least `spacing` apart. Returns {net: (node, side)}."""
    out, used = {}, {}
    for net, (side, want) in nets_side.items():
        horiz = side in ("top", "bottom")
        lo, hi = (box[0] + 4 * U, box[2] - 4 * U) if horiz else (box[1] + 4 * U, box[3] - 4 * U)
        pos = min(max(want, lo), hi)
        taken = used.setdefault(side, [])
        step, k = 0, 0
        while any(abs(pos + step - p) < spacing for p in taken) or not lo <= pos + step <= hi:
            k += 1
            step = (k + 1) // 2 * PITCH * (1 if k % 2 else -1)
        pos += step
        taken.append(pos)
        if horiz:
            i, _ = g.ij(pos, 0)
            j = 0 if side == "bottom" else g.ny - 1
            out[net] = ((1, i, j), side)
        else:
            _, j = g.ij(0, pos)
            i = 0 if side == "left" else g.nx - 1
            out[net] = ((0, i, j), side)
    return out


# ---------------------------------------------------------------- assembly
def cmd_assemble() -> Path:
    top = read_top()
    ld = layout_dir()
    cells = {c: read_cell_layout(ld / f"{c}.mag") for c in dict.fromkeys(i["cell"] for i in top["inst"])}
    for role in ("scbc", "monitor", "comparator", "coldstart"):
        if role not in cells:
            raise SystemExit(f"top: the floor plan places scbc, monitor, comparator and coldstart; {role} is not instanced")
    fly = {c: cells[c]["ports"]["FLY1T"][1][1] - cells[c]["bbox"][1] for c in ("scbc", "monitor")}
    plan = floorplan(cells, fly)
    insts = {i["name"]: Placed(i["name"], i["cell"], cells[i["cell"]], *plan[i["cell"]]) for i in top["inst"]}
    byname = {i["name"]: i for i in top["inst"]}
    ub = (min(p.box[0] for p in insts.values()), min(p.box[1] for p in insts.values()),
          max(p.box[2] for p in insts.values()), max(p.box[3] for p in insts.values()))
    oring = (ub[0] - OUTER_CLEAR, ub[1] - OUTER_CLEAR, ub[2] + OUTER_CLEAR, ub[3] + OUTER_CLEAR)
    g = Grid(oring[0] - EDGE, oring[1] - EDGE, oring[2] + EDGE, oring[3] + EDGE)
    box = (g.x0 - PITCH // 2, g.y0 - PITCH // 2, g.x0 + (g.nx - 1) * PITCH + PITCH // 2,
           g.y0 + (g.ny - 1) * PITCH + PITCH // 2)

    # static obstacles: every cell's metal3 / metal4 (kept BLOCK_R from a node), its MiM blocks with
    # a margin on both layers
    for p in insts.values():
        lay = p.geo["layers"]
        for l, types in ((0, M3_TYPES), (1, M4_TYPES)):
            for tname in types:
                for r in lay.get(tname, []):
                    g.mark(g.block[l], p.rect(r), BLOCK_R)
        caps = lay.get("mimcap", []) + lay.get("mimcapcontact", [])
        if caps:
            for cb in groups(caps):
                for l in (0, 1):
                    g.mark(g.block[l], p.rect(cb), CAP_KEEP)
        g.cellmask[p.name] = bytearray(g.nx * g.ny)
        g.mark(g.cellmask[p.name], p.box, 0)

    nets = list(dict.fromkeys([n for n in FIRST if n in {x for i in top["inst"] for x in i["nets"]}]
                              + [x for i in top["inst"] for x in i["nets"]]))
    nid = {n: k for k, n in enumerate(nets)}
    pins_of = {n: [(i["name"], port) for i in top["inst"] for port, x in i["map"].items() if x == n] for n in nets}

    def allowed_for(n):
        a = np.ones(g.nx * g.ny, dtype=np.uint8)
        mine = {ins for ins, _ in pins_of[n]}
        for name, m in g.cellmask.items():
            if name not in mine:
                a &= 1 - np.frombuffer(bytes(m), dtype=np.uint8)
        return bytearray(a.tobytes())

    allowed = {n: allowed_for(n) for n in nets}

    # top-level pins: a net of one cell leaves by the side nearest that cell's port; the converter's
    # by the top, cold start's by the bottom, the analog part's by the left
    side_of = {"scbc": "top", "coldstart": "bottom", "monitor": "left", "comparator": "left"}
    want = {}
    for n in top["ports"]:
        if not pins_of.get(n):
            raise SystemExit(f"top: pin {n} connects to no cell")
        ins, port = pins_of[n][0]
        p = insts[ins]
        x, y = p.pt(*p.geo["ports"][port][1][:2])
        side = side_of[p.cell]
        if len({insts[i].cell for i, _ in pins_of[n]}) > 1:
            side = "bottom" if any(insts[i].cell == "coldstart" for i, _ in pins_of[n]) else side
        want[n] = (side, x if side in ("top", "bottom") else y)
    epins = edge_pins(want, box, g)

    # terminals: via stacks onto the cells' pins, the edge pins; the pin areas are reserved
    taken, shapes, terms = set(), [], {n: [] for n in nets}
    access: dict[str, list] = {}
    for n in nets:
        if n in epins:
            (l, i, j), _ = epins[n]
            terms[n].append((l, i, j))
            taken.add((i, j, nid[n]))
        for ins, port in pins_of[n]:
            node, sh = pin_access(g, insts[ins], port, nid[n], taken, allowed[n])
            terms[n].append(node)
            taken.add((node[1], node[2], nid[n]))
            # no route of any net on metal3 near the pad (it sits off the grid; the net's own
            # metal4 reaches it through the stub)
            pad = next(r for lay, r in sh if lay == "metal3")
            for k in g.nodes(pad, BLOCK_R):
                g.owner[0][k] = -2
            shapes += [(n, lay, r) for lay, r in sh]
            access.setdefault(n, []).append({"inst": ins, "port": port, "node": list(node),
                                             "shapes": [[lay, *r] for lay, r in sh]})
            # the pin's metal4 stub reaches up to 0.75 um from its node: the 3 x 3 nodes around it
            # are the net's own
            for di in (-1, 0, 1):
                for dj in (-1, 0, 1):
                    a, b = node[1] + di, node[2] + dj
                    if 0 <= a < g.nx and 0 <= b < g.ny:
                        g.owner[1][a * g.ny + b] = nid[n]
    for n, ((l, i, j), _) in epins.items():
        for d in (-1, 0, 1):
            a, b = (i + d, j) if l == 1 else (i, j + d)
            if 0 <= a < g.nx and 0 <= b < g.ny:
                g.owner[l][a * g.ny + b] = nid[n]

    paths = {}
    for n in nets:
        if len(terms[n]) < 2:
            continue
        paths[n] = route_net(g, nid[n], terms[n], allowed[n])

    # ---------------------------------------------------------------- drawing
    t = Tcl()
    t.lines += ["snap internal", f"cd {ld}", f"load {TOP} -silent", "select top cell", "erase *"]
    # getcell puts the cell's bounding box's lower left on the box; `sideways` mirrors it in place
    for p in insts.values():
        t.lines += [f"box values {um(p.x)} {um(p.y)} {um(p.x)} {um(p.y)}", f"set inst [getcell {p.cell}]",
                    "select cell $inst", f"identify {p.name}"]
        if p.flip:
            t.lines += ["sideways"]
        t.lines += ["select clear"]
    hw = WIRE // 2
    length = {}
    # what each net's route draws, recorded as drawn (the planted faults open a route from it)
    drawn: dict[str, dict] = {}
    for n, ps in paths.items():
        tot = 0
        rec = drawn[n] = {"wires": [], "vias": [], "ends": [], "access": access.get(n, [])}
        for path in ps:
            segs, vias = runs(path)
            for l, (i1, j1), (i2, j2) in segs:
                (x1, y1), (x2, y2) = g.xy(i1, j1), g.xy(i2, j2)
                r = (min(x1, x2) - hw, min(y1, y2) - hw, max(x1, x2) + hw, max(y1, y2) + hw)
                t.paint("metal3" if l == 0 else "metal4", *r)
                rec["wires"].append(["metal3" if l == 0 else "metal4", *r])
                tot += abs(x2 - x1) + abs(y2 - y1)
            for i, j in vias:
                x, y = g.xy(i, j)
                t.paint("metal3", x - hw, y - hw, x + hw, y + hw)
                t.paint("metal4", x - hw, y - hw, x + hw, y + hw)
                t.rect_c("via3", x, y, VIA3, VIA3)
                rec["vias"].append({"at": [x, y], "pad": [x - hw, y - hw, x + hw, y + hw],
                                    "via3": [x - VIA3 // 2, y - VIA3 // 2, x - VIA3 // 2 + VIA3, y - VIA3 // 2 + VIA3]})
        length[n] = round(tot / U, 1)
    for n, lay, r in shapes:
        t.paint(lay, *r)
    # every routed net's end pads (a terminal reached with no segment on its layer still gets metal)
    for n in paths:
        for (l, i, j) in terms[n]:
            x, y = g.xy(i, j)
            t.paint("metal3" if l == 0 else "metal4", x - hw, y - hw, x + hw, y + hw)
            drawn[n]["ends"].append(["metal3" if l == 0 else "metal4", x - hw, y - hw, x + hw, y + hw])

    # rings: analog part (monitor + comparator) and the whole block, tied to a cell's own VSS ring
    rings = []
    ana = [p for p in insts.values() if p.cell in ("monitor", "comparator")]
    ab = (min(p.box[0] for p in ana) - RING_CLEAR, min(p.box[1] for p in ana) - RING_CLEAR,
          max(p.box[2] for p in ana) + RING_CLEAR, max(p.box[3] for p in ana) + RING_CLEAR)
    ab = tuple(even(v) for v in ab)
    ring(t, *ab, "psubdiff", "psubdiffcont", rings, net="VSS", kind="ptap")
    ob = tuple(even(v) for v in oring)
    ring(t, *ob, "psubdiff", "psubdiffcont", rings, net="VSS", kind="ptap")
    bridges = []
    mon = next(p for p in ana if p.cell == "monitor")
    bridges.append(tie(t, mon, ab[0], "VSS"))
    conv = next(p for p in insts.values() if p.cell == "scbc")
    bridges.append(tie(t, conv, ob[2], "VSS"))

    # pins on the edge (port make in the order of the .subckt line), plain labels on the internal nets
    pin_shapes, labels = {}, {}
    for k, n in enumerate(top["ports"], start=1):
        (l, i, j), side = epins[n]
        x, y = g.xy(i, j)
        r = {"left": (box[0], y - hw, x + hw, y + hw), "right": (x - hw, y - hw, box[2], y + hw),
             "bottom": (x - hw, box[1], x + hw, y + hw), "top": (x - hw, y - hw, x + hw, box[3])}[side]
        t.paint("metal3" if l == 0 else "metal4", *r)
        t.label(n, "metal3" if l == 0 else "metal4", r, port=k)
        pin_shapes[n] = {"layer": "metal3" if l == 0 else "metal4", "label": list(r), "port": k}
    for n in nets:
        if n in top["ports"] or n not in paths:
            continue
        l, i, j = paths[n][0][len(paths[n][0]) // 2]
        x, y = g.xy(i, j)
        t.label(n, "metal3" if l == 0 else "metal4", (x - hw, y - hw, x + hw, y + hw))
        labels[n] = {"layer": "metal3" if l == 0 else "metal4", "label": [x - hw, y - hw, x + hw, y + hw]}
    t.lines += ["select clear", f"save {TOP}", f"gds write {TOP}"]
    tmp = tmp_dir()
    tmp.mkdir(parents=True, exist_ok=True)
    f = tmp / f"{TOP}_assemble.tcl"
    f.write_text("\n".join(t.lines) + "\n")
    write_place(TOP, {"bbox": list(box), "instances": [
        {"name": p.name, "cell": p.cell, "origin": [p.x, p.y], "mirror": p.flip, "box": list(p.box)} for p in insts.values()],
        "pins": {n: {"side": s, "node": list(nd), **pin_shapes.get(n, {})} for n, (nd, s) in epins.items()},
        "labels": labels, "routes": drawn, "route_um": length, "rings": rings, "bridges": bridges, "grid": {"pitch": PITCH, "x0": g.x0, "y0": g.y0}})
    return f


def tie(t: Tcl, p: Placed, x_ring: int, net: str) -> list:
    """A metal1 bar from a top ring's vertical side at x_ring to the nearest vertical side of the
    cell's own outer ring of `net`, at one of that ring's mcons (so its strap is there)."""
    place = json.loads((layout_dir() / f"{p.cell}.place.json").read_text())
    outer = max((r for r in place["rings"] if r["net"] == net and r["kind"] == "ptap"),
                key=lambda r: (r["centre"][2] - r["centre"][0]) * (r["centre"][3] - r["centre"][1]))
    c = outer["centre"]
    pts = [p.pt(x, y) for x, y in outer["mcon"] if x in (c[0], c[2])]
    x, y = min(pts, key=lambda q: (abs(q[0] - x_ring), abs(q[1] - (p.y + p.h // 2))))
    hm = RING_M1 // 2 + 4
    t.paint("metal1", min(x, x_ring) - hm, y - hm, max(x, x_ring) + hm, y + hm)
    return [min(x, x_ring), y, max(x, x_ring), y]


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("cells", "assemble"):
        raise SystemExit("usage: top.py cells|assemble")
    print(cmd_cells() if sys.argv[1] == "cells" else cmd_assemble())
