"""Planted layout faults, each derived by script from the real layout in build/layout/.

    python3 signoff/faults.py [--form FORM] KIND CELL [DEVICE | NET | PIN [ONTO]]
      missize  -> one transistor drawn narrower than the schematic (LVS: property error)
      spacing  -> a metal1 tab leaving 0.07 um to its neighbour (met1.2: 0.14) (DRC)
      noring   -> the outer p-tap guard ring erased (guard ring check)
      flycap   -> a flying cap's top plate (metal4 over the capm) tied to its bottom plate (metal3 via
                  its via3 strip) in one unit (LVS: FLY1T and FLY1B one net); DEVICE picks the cap
      mimcut   -> two adjacent MiM units' capm-to-capm space one grid step (0.005 um) below the kit's
                  capm.2a rule (DRC, both decks)
      mimrule  -> the same space exactly at the rule (the control: DRC, both decks, must pass)
      opennet  -> (the top, ceripple) one route of a net that joins two cells opened: one via3 of the route
                  taken out (a metal cut where no via separates the cells) (LVS); NET picks the net
      pinmove  -> (the top) one top-level pin's label moved onto another pin's shape (LVS); PIN picks it
                  (default: the last pin of the .subckt line), ONTO the other pin (default: the nearest
                  pin on the same side and layer)
Each writes <faults>/<kind>_<cell>/<cell>.mag and .gds (and fault.json: what was changed) and prints
that folder. <faults> is build/faults for the design's layout; --form FORM (ceripple/forms.py) takes the
form's layout from build/forms/FORM/layout and writes under build/forms/FORM/faults. Without --form the
form is the one CERIPPLE_NETLIST_DIR names, as for the sign-off scripts (CERIPPLE_LAYOUT_DIR overrides
the layout folder). The layout itself is not touched. Positions come from <layout>/<cell>.place.json
(written by layout/gen.py with the layout) and the shapes of <layout>/<cell>.mag, so the fault follows
the layout when it changes; no coordinate is written here. For a hierarchical layout (the top: place.json
lists "instances") the cells' .mag files are copied beside the faulted top so that Magic writes the whole
GDS from the fault folder; the top's place.json records each route's wires, vias and pin stacks ("routes")
and each pin's label box ("pins"), which opennet and pinmove read.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ceripple import forms  # noqa: E402
from ceripple.netlist import read_cell  # noqa: E402

LAYOUT = ROOT / "build" / "layout"
FAULTS = ROOT / "build" / "faults"
U = 200


def um(v: float) -> str:
    return f"{v / U:.3f}um"


def kit() -> str:
    """The kit the specification names (top-level pdk:; CERIPPLE_SPEC points at another spec file),
    as signoff/common.sh reads it."""
    import yaml
    spec = Path(os.environ.get("CERIPPLE_SPEC") or ROOT / "spec" / "ceripple.yaml")
    return yaml.safe_load(spec.read_text())["pdk"]


def magic(folder: Path, cell: str, body: list[str]) -> None:
    pdk = kit()
    rc = Path(os.environ["PDK_ROOT"]) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rc.is_file():
        raise SystemExit(f"faults: kit '{pdk}' (spec pdk:) has no Magic rc under PDK_ROOT ({rc})")
    tcl = folder / "fault.tcl"
    tcl.write_text("\n".join([f"cd {folder}", f"load {cell} -silent", "select top cell", "snap internal",
                              *body, "select clear", f"save {cell}", f"gds write {cell}",
                              "quit -noprompt"]) + "\n")
    log = folder / "fault.log"
    with open(log, "w") as f:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                       stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=False)
    if not (folder / f"{cell}.gds").is_file():
        raise SystemExit(f"faults: magic did not write {folder / cell}.gds, see {log}")


def prepare(kind: str, cell: str) -> tuple[Path, dict]:
    src = LAYOUT / f"{cell}.mag"
    place = LAYOUT / f"{cell}.place.json"
    if not src.is_file() or not place.is_file():
        raise SystemExit(f"faults: {src} / {place} missing: run signoff/layout.sh {cell} first")
    pl = json.loads(place.read_text())
    if pl.get("units_per_um", U) != U:
        raise SystemExit(f"faults: {place} has {pl.get('units_per_um')} units per um, this script {U}")
    folder = FAULTS / f"{kind}_{cell}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(src, folder / f"{cell}.mag")
    # a hierarchical layout: its cells beside it, so that Magic loads (and writes to the GDS) the same
    # cells the layout uses
    for c in dict.fromkeys(i["cell"] for i in pl.get("instances", [])):
        if not (LAYOUT / f"{c}.mag").is_file():
            raise SystemExit(f"faults: {cell} uses {c}, but {LAYOUT / c}.mag is missing")
        shutil.copy(LAYOUT / f"{c}.mag", folder / f"{c}.mag")
    return folder, pl


def mag_rects(cell: str) -> dict[str, list[tuple[int, int, int, int]]]:
    """{layer: [(x1, y1, x2, y2)]} of the flat layout <layout>/<cell>.mag, in its internal units
    (magscale 1 2: 5 nm, the units of place.json)."""
    return mag_rects_of(LAYOUT / f"{cell}.mag")


def mag_rects_of(path: Path) -> dict[str, list[tuple[int, int, int, int]]]:
    """{layer: [(x1, y1, x2, y2)]} of the paint of one .mag file (its own shapes, not its cells')."""
    out: dict[str, list] = {}
    layer = None
    for line in path.read_text().splitlines():
        if line.startswith("<< ") and line.endswith(" >>"):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer:
            out.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
    return out


def inside(r, b) -> bool:
    return b[0] <= r[0] and b[1] <= r[1] and r[2] <= b[2] and r[3] <= b[3]


def touches(r, b) -> bool:
    return r[0] < b[2] and b[0] < r[2] and r[1] < b[3] and b[1] < r[3]


def bbox(rs):
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def mim_units(cell: str, pl: dict) -> list[dict]:
    """The MiM units of place.json's "caps", each with its capm rectangle (mimcap and its contact,
    read from the .mag inside the unit's box)."""
    rects = mag_rects(cell)
    capm = rects.get("mimcap", []) + rects.get("mimcapcontact", [])
    units = []
    for c in pl.get("caps", []):
        b = tuple(c["bbox"])
        mine = [r for r in capm if inside(r, b)]
        if mine:
            units.append({**c, "bbox": b, "capm": bbox(mine)})
    return units


def missize(cell: str) -> Path:
    """Cut the lower quarter of the channel of the widest single-finger transistor (W -> 0.75 W)."""
    folder, pl = prepare("missize", cell)
    cands = [d for d in pl["devices"] if d["kind"] in ("nfet", "pfet")
             and sum(1 for t, _ in d["terms"] if t == "g") == 1]
    if not cands:
        raise SystemExit("faults: no single-finger transistor to mis-size")
    d = max(cands, key=lambda d: max(p[3] - p[1] for t, p in d["terms"] if t != "g"))
    sd = [p for t, p in d["terms"] if t != "g"]
    y1 = min(p[1] for p in sd)
    y2 = max(p[3] for p in sd)
    cut = y1 + (y2 - y1) // 4
    x1, x2 = d["bbox"][0], d["bbox"][2]
    diff = "pdiff,pdiffc,pmoslvt,pmos" if d["kind"] == "pfet" else "ndiff,ndiffc,nmoslvt,nmos"
    magic(folder, cell, [f"box values {um(x1)} {um(y1 - 40)} {um(x2)} {um(cut)}", f"erase {diff}"])
    (folder / "fault.json").write_text(json.dumps({"kind": "missize", "device": d["name"]}))
    return folder


def spacing(cell: str) -> Path:
    """A metal1 tab from one source/drain strip toward its neighbour, 0.07 um short of touching it."""
    folder, pl = prepare("spacing", cell)
    for d in pl["devices"]:
        sd = sorted((p for t, p in d["terms"] if t != "g"), key=lambda p: p[0])
        if len(sd) >= 2:
            a, b = sd[0], sd[1]
            ymid = (max(a[1], b[1]) + min(a[3], b[3])) // 2
            magic(folder, cell, [f"box values {um(a[2])} {um(ymid - 30)} {um(b[0] - 14)} {um(ymid + 30)}",
                                 "paint metal1"])
            (folder / "fault.json").write_text(json.dumps({"kind": "spacing", "device": d["name"]}))
            return folder
    raise SystemExit("faults: no pair of strips found")


def noring(cell: str) -> Path:
    """Erase the outermost p-tap ring (all four sides)."""
    folder, pl = prepare("noring", cell)
    r = [g for g in pl["rings"] if g["kind"] == "ptap"][-1]["centre"]
    x1, y1, x2, y2 = r
    h = 60
    body = []
    for bx in ((x1 - h, y1 - h, x2 + h, y1 + h), (x1 - h, y2 - h, x2 + h, y2 + h),
               (x1 - h, y1 - h, x1 + h, y2 + h), (x2 - h, y1 - h, x2 + h, y2 + h)):
        body += [f"box values {um(bx[0])} {um(bx[1])} {um(bx[2])} {um(bx[3])}",
                 "erase psubdiff,psubdiffcont,locali,viali"]
    magic(folder, cell, body)
    (folder / "fault.json").write_text(json.dumps({"kind": "noring"}))
    return folder


def flycap(cell: str, device: str | None = None) -> Path:
    """Tie a flying cap's plates together in one of its units: a metal4 bar from the top plate (the metal4
    over the capm contact) to the metal4 of the unit's own bottom-plate via3 strip. The flying caps are the
    schematic's caps with both plates off the substrate net, in netlist order (DEVICE picks one)."""
    folder, pl = prepare("flycap", cell)
    sub = pl.get("subnet")
    net = read_cell(cell)
    fly = [d["name"] for d in net["devices"] if d["kind"] == "cap" and d["nets"]["top"] != d["nets"]["bot"]
           and sub not in (d["nets"]["top"], d["nets"]["bot"])]
    if device:
        if device not in fly:
            raise SystemExit(f"faults: {device} is not a flying cap of {cell} (those are: {', '.join(fly) or 'none'})")
        fly = [device]
    units = [u for u in mim_units(cell, pl) if u["name"] in fly]
    if not units:
        raise SystemExit(f"faults: no drawn unit of a flying cap of {cell} ({', '.join(fly) or 'none in the schematic'})")
    u = min(units, key=lambda u: (fly.index(u["name"]), u["bbox"][1], u["bbox"][0]))
    c = u["capm"]
    strips = [r for r in mag_rects(cell).get("via3", []) if inside(r, u["bbox"]) and not touches(r, c)]
    if not strips:
        raise SystemExit(f"faults: unit {u['name']} at {list(u['bbox'])} has no bottom-plate via3 outside its capm")
    cx, cy = (c[0] + c[2]) // 2, (c[1] + c[3]) // 2
    s = min(strips, key=lambda r: abs((r[0] + r[2]) // 2 - cx) + abs((r[1] + r[3]) // 2 - cy))
    sx, sy = (s[0] + s[2]) // 2, (s[1] + s[3]) // 2
    h = 100   # half width of the bar: 1 um of metal4
    if s[0] >= c[2] or s[2] <= c[0]:          # strip beside the capm: a horizontal bar at the strip's height
        y = min(max(sy, c[1] + 2 * h), c[3] - 2 * h)
        bar = (min(cx, sx), y - h, max(cx, sx), y + h)
    else:                                      # strip above or below: a vertical bar
        x = min(max(sx, c[0] + 2 * h), c[2] - 2 * h)
        bar = (x - h, min(cy, sy), x + h, max(cy, sy))
    magic(folder, cell, [f"box values {um(bar[0])} {um(bar[1])} {um(bar[2])} {um(bar[3])}", "paint metal4"])
    (folder / "fault.json").write_text(json.dumps({"kind": "flycap", "device": u["name"], "top": u["top"],
                                                   "bot": u["bot"], "unit_bbox": list(u["bbox"]), "bar": list(bar)}))
    return folder


def kit_capm_space_rule() -> float:
    """capm.2a, the minimum capm-to-capm space in um, read from both of the kit's decks; they must agree.
    sky130A: Magic tech `spacing *mimcap *mimcap 840 touching_ok "MiM cap spacing < %d (capm.2a)"` (nm)
    and KLayout sky130A_mr.drc `capm.space(0.84, euclidian).output("capm.2a", ...)`: 0.84 um."""
    pdk = kit()
    lt = Path(os.environ["PDK_ROOT"]) / pdk / "libs.tech"
    tech = (lt / "magic" / f"{pdk}.tech").read_text()
    deck = (lt / "klayout" / "drc" / f"{pdk}_mr.drc").read_text()
    m = re.search(r"^\s*spacing\s+\*mimcap\s+\*mimcap\s+(\d+)\b.*capm\.2a", tech, re.M)
    k = re.search(r"^\s*capm\.space\(\s*([0-9.]+)\s*,.*\"capm\.2a\"", deck, re.M)
    if not m or not k:
        raise SystemExit(f"faults: capm.2a not found in the kit's Magic tech file / KLayout deck ({lt})")
    mag, kl = int(m.group(1)) / 1000, float(k.group(1))   # the Magic DRC section's distances are in nm
    if abs(mag - kl) > 1e-9:
        raise SystemExit(f"faults: the kit's decks disagree on capm.2a (Magic {mag} um, KLayout {kl} um)")
    return kl


def mim_pair(cell: str, pl: dict, gap: int) -> tuple[dict, dict, str, tuple]:
    """Two adjacent MiM units (a, b) whose capm can be brought to `gap` (internal units): same capm
    extent across the gap, no other capm between, the same bottom-plate net, and no foreign metal3, via2
    or via3 near the met3 fill that joins their plates. Prefers dummies, then units of one cap.
    -> (a, b, axis of the gap "x" or "y", the met3 fill rectangle)"""
    units = mim_units(cell, pl)
    rects = mag_rects(cell)
    cands = []
    for a in units:
        for b in units:
            ca, cb = a["capm"], b["capm"]
            if (ca[0], ca[2]) == (cb[0], cb[2]) and cb[1] > ca[3]:
                axis = "y"
            elif (ca[1], ca[3]) == (cb[1], cb[3]) and cb[0] > ca[2]:
                axis = "x"
            else:
                continue
            i = 1 if axis == "y" else 0
            if cb[i] - ca[i + 2] <= gap or a["bot"] != b["bot"]:
                continue
            lo, hi = ca[i + 2], cb[i]
            if any(u is not a and u is not b and touches(u["capm"], (ca[0], lo, ca[2], hi) if axis == "y"
                                                            else (lo, ca[1], hi, ca[3])) for u in units):
                continue
            ba, bb = a["bbox"], b["bbox"]
            if axis == "y":
                fill = (max(ba[0], bb[0]), ba[3], min(ba[2], bb[2]), bb[1])
            else:
                fill = (ba[2], max(ba[1], bb[1]), bb[0], min(ba[3], bb[3]))
            if fill[2] <= fill[0] or fill[3] < fill[1]:
                continue
            own = bbox([ba, bb, fill])
            near = (fill[0] - 300, fill[1] - 300, fill[2] + 300, fill[3] + 300)   # 1.5 um > capm.11 1.34 um
            foreign = [r for lay in ("metal3", "via2", "via3") for r in rects.get(lay, [])
                       if touches(r, near) and not inside(r, own)]
            # the capm grows over the whole gap: no via at all within 0.2 um of it (capm.5 0.14 um,
            # capm.8 0.1 um), the units' own bottom-plate via3 strips included
            grow = (ca[0] - 40, lo - 40, ca[2] + 40, hi + 40) if axis == "y" else (lo - 40, ca[1] - 40, hi + 40, ca[3] + 40)
            vias = [r for lay in ("via2", "via3") for r in rects.get(lay, []) if touches(r, grow)]
            if foreign or vias:
                continue
            dummy = a["top"] == a["bot"] and b["top"] == b["bot"]
            cands.append(((not dummy, a["name"] != b["name"], ca[1], ca[0], axis), a, b, axis, fill))
    if not cands:
        raise SystemExit(f"faults: {cell} has no pair of adjacent MiM units on one bottom net with a clear gap")
    _, a, b, axis, fill = min(cands, key=lambda c: c[0])
    return a, b, axis, fill


def mimspace(cell: str, below: bool) -> Path:
    """Bring one MiM unit's capm to the kit's capm.2a space from its neighbour (below=False: exactly the
    rule; below=True: one grid step, 0.005 um, less). The second unit's capm is extended toward the first
    across its whole edge (it stays a rectangle, capm.7), and what must come with it: the metal3 under
    it, as one fill joining both bottom plates (the same net), so that the plates' metal3 encloses the
    capm (capm.3) and no bottom-plate edge faces the other unit (capm.2b, capm.11). Only capm.2a is
    then at stake."""
    kind = "mimcut" if below else "mimrule"
    folder, pl = prepare(kind, cell)
    rule = kit_capm_space_rule()
    step = 1                                   # one grid step: 0.005 um = 1 internal unit
    rule_u = round(rule * U)
    if abs(rule_u - rule * U) > 1e-6:
        raise SystemExit(f"faults: capm.2a {rule} um is off the {1 / U} um grid")
    gap = rule_u - (step if below else 0)
    a, b, axis, fill = mim_pair(cell, pl, gap)
    ca, cb = a["capm"], b["capm"]
    if axis == "y":
        ext = (cb[0], ca[3] + gap, cb[2], cb[1])
    else:
        ext = (ca[2] + gap, cb[1], cb[0], cb[3])
    body = [f"box values {um(fill[0])} {um(fill[1])} {um(fill[2])} {um(fill[3])}", "paint metal3",
            f"box values {um(ext[0])} {um(ext[1])} {um(ext[2])} {um(ext[3])}", "paint mimcap"]
    magic(folder, cell, body)
    (folder / "fault.json").write_text(json.dumps({
        "kind": kind, "units": [a["name"], b["name"]], "capm": [list(ca), list(cb)], "axis": axis,
        "rule_um": rule, "space_um": gap / U, "capm_extension": list(ext), "metal3_fill": list(fill)}))
    return folder


def top_record(cell: str, pl: dict, key: str) -> dict:
    if not pl.get("instances") or key not in pl:
        raise SystemExit(f"faults: {LAYOUT / cell}.place.json has no \"{key}\" record of a routed top "
                         f"(a top laid out by layout/top.py records it: re-run signoff/layout.sh {cell})")
    return pl[key]


def _touch(a, b) -> bool:
    """Two shapes of one layer joined (overlap, or an abutting edge of positive length)."""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


CONNECTS = {"via2": ("metal3",), "via3": ("metal3", "metal4")}


def route_parts(shapes: list[tuple[str, tuple]]) -> list[int]:
    """Connected parts of a net's top-level shapes [(layer, rect)]: metal of one layer joins where it
    touches, a via joins the metals it overlaps (via2: metal3 and the cell's pin below it). -> the part
    index of each shape."""
    n = len(shapes)
    up = list(range(n))

    def find(a):
        while up[a] != a:
            up[a] = up[up[a]]
            a = up[a]
        return a
    for a in range(n):
        la, ra = shapes[a]
        for b in range(a + 1, n):
            lb, rb = shapes[b]
            if la == lb and la.startswith("metal"):
                joined = _touch(ra, rb)
            elif lb in CONNECTS.get(la, ()) or la in CONNECTS.get(lb, ()):
                joined = touches(ra, rb)
            else:
                joined = False
            if joined:
                up[find(a)] = find(b)
    return [find(a) for a in range(n)]


def opened(rec: dict, drop=None, cut=None) -> bool:
    """True when the net's route no longer joins its cells: the pin stacks onto the cells' ports fall in
    more than one part once the via `drop` (a "vias" entry) is taken out or the wire `cut` = (index into
    "wires", gap rectangle) is cut."""
    shapes = []
    for k, (lay, *r) in enumerate(rec["wires"]):
        r = tuple(r)
        if cut and cut[0] == k:
            g = cut[1]
            if r[2] - r[0] >= r[3] - r[1]:
                shapes += [(lay, (r[0], r[1], g[0], r[3])), (lay, (g[2], r[1], r[2], r[3]))]
            else:
                shapes += [(lay, (r[0], r[1], r[2], g[1])), (lay, (r[0], g[3], r[2], r[3]))]
        else:
            shapes.append((lay, r))
    for v in rec["vias"]:
        shapes += [("metal3", tuple(v["pad"])), ("metal4", tuple(v["pad"]))]
        if v is not drop:
            shapes.append(("via3", tuple(v["via3"])))
    shapes += [(lay, tuple(r)) for lay, *r in rec["ends"]]
    heads = []
    for a in rec["access"]:
        # the stack's lowest shape is where it meets the cell: its via2, or its metal3 pad on the cell's
        # own metal3 (a port reached by a via3 alone)
        heads.append(len(shapes))
        shapes += [(lay, tuple(r)) for lay, *r in a["shapes"]]
    part = route_parts(shapes)
    return len({part[h] for h in heads}) > 1


def opennet(cell: str, net: str | None = None) -> Path:
    """Open one route of a net that joins two cells and is no top-level pin (NET; default the first such
    net the router laid). The via3 taken out is the one nearest the middle of the route among those whose
    removal parts the cells' pin stacks; Magic erases its cut and paints its metal3 and metal4 pads back,
    so only the via is gone. Where no single via parts them, a 1 um gap is cut across the middle of the
    longest wire that does."""
    folder, pl = prepare("opennet", cell)
    routes = top_record(cell, pl, "routes")
    pins = pl.get("pins", {})
    two = [n for n, r in routes.items() if n not in pins and len({a["inst"] for a in r["access"]}) >= 2]
    if net:
        if net not in two:
            raise SystemExit(f"faults: {net} is not a routed net of {cell} joining two cells without a pin "
                             f"(those are: {', '.join(two) or 'none'})")
        two = [net]
    if not two:
        raise SystemExit(f"faults: {cell} routes no net between two cells")
    n = two[0]
    rec = routes[n]
    if opened(rec):
        raise SystemExit(f"faults: the recorded route of {n} does not join its cells as it stands")
    body, what = [], {}
    vias = [v for v in rec["vias"] if opened(rec, drop=v)]
    if vias:
        v = vias[len(vias) // 2]
        body = [f"box values {um(v['via3'][0])} {um(v['via3'][1])} {um(v['via3'][2])} {um(v['via3'][3])}",
                "erase via3",
                f"box values {um(v['pad'][0])} {um(v['pad'][1])} {um(v['pad'][2])} {um(v['pad'][3])}",
                "paint metal3", "paint metal4"]
        what = {"via3_removed": v["via3"], "at": v["at"]}
    else:
        for k in sorted(range(len(rec["wires"])), key=lambda k: -max(rec["wires"][k][3] - rec["wires"][k][1],
                                                                     rec["wires"][k][4] - rec["wires"][k][2])):
            lay, *r = rec["wires"][k]
            horiz = r[2] - r[0] >= r[3] - r[1]
            if max(r[2] - r[0], r[3] - r[1]) < 5 * U:
                break
            m = ((r[0] + r[2]) // 2) if horiz else ((r[1] + r[3]) // 2)
            gap = (m - U // 2, r[1], m + U // 2, r[3]) if horiz else (r[0], m - U // 2, r[2], m + U // 2)
            if opened(rec, cut=(k, gap)):
                body = [f"box values {um(gap[0])} {um(gap[1])} {um(gap[2])} {um(gap[3])}", f"erase {lay}"]
                what = {"cut": list(gap), "layer": lay}
                break
    if not body:
        raise SystemExit(f"faults: no single via or wire of {n} parts its cells")
    magic(folder, cell, body)
    left = mag_rects_of(folder / f"{cell}.mag")
    if "via3_removed" in what and any(touches(r, tuple(what["via3_removed"])) for r in left.get("via3", [])):
        raise SystemExit(f"faults: the via3 of {n} at {what['at']} is still in {folder / cell}.mag")
    (folder / "fault.json").write_text(json.dumps({
        "kind": "opennet", "net": n, "cells": sorted({a["inst"] for a in rec["access"]}), **what}))
    return folder


def pinmove(cell: str, pin: str | None = None, onto: str | None = None) -> Path:
    """Move one top-level pin's label (PIN; default the last pin of the .subckt line) onto another pin's
    shape (ONTO; default the nearest pin on the same side and layer): Magic erases the label in its own
    box and writes it, with its port number, in the other pin's label box. The layout then names two
    pins on one net and leaves the moved pin's own net without its name."""
    folder, pl = prepare("pinmove", cell)
    pins = top_record(cell, pl, "pins")
    order = sorted(pins, key=lambda n: pins[n].get("port", 0))
    if any("label" not in pins[n] for n in order):
        raise SystemExit(f"faults: {LAYOUT / cell}.place.json records no label box of its pins (re-run signoff/layout.sh {cell})")
    pin = pin or order[-1]
    if pin not in pins:
        raise SystemExit(f"faults: {pin} is not a pin of {cell} (those are: {', '.join(order)})")
    a = pins[pin]
    if onto is None:
        same = [n for n in order if n != pin and pins[n]["side"] == a["side"] and pins[n]["layer"] == a["layer"]]
        if not same:
            raise SystemExit(f"faults: no other pin of {cell} on the {a['side']} side in {a['layer']}")
        c = ((a["label"][0] + a["label"][2]) / 2, (a["label"][1] + a["label"][3]) / 2)
        onto = min(same, key=lambda n: abs((pins[n]["label"][0] + pins[n]["label"][2]) / 2 - c[0])
                   + abs((pins[n]["label"][1] + pins[n]["label"][3]) / 2 - c[1]))
    if onto not in pins or onto == pin:
        raise SystemExit(f"faults: {onto} is not another pin of {cell}")
    b = pins[onto]
    ra, rb = a["label"], b["label"]
    magic(folder, cell, [f"box values {um(ra[0])} {um(ra[1])} {um(ra[2])} {um(ra[3])}", "erase labels",
                         f"box values {um(rb[0])} {um(rb[1])} {um(rb[2])} {um(rb[3])}",
                         f"label {pin} c {b['layer']}", f"port make {a['port']}"])
    # the faulted .mag must carry the label where it was moved to, and nowhere else
    got = [l.split() for l in (folder / f"{cell}.mag").read_text().splitlines()
           if l.startswith(("rlabel ", "flabel ")) and l.split()[-1] == pin]
    if [[int(v) for v in t[2:6]] for t in got] != [list(rb)]:
        raise SystemExit(f"faults: {pin}'s label not moved as intended in {folder / cell}.mag: {got}")
    (folder / "fault.json").write_text(json.dumps({"kind": "pinmove", "pin": pin, "onto": onto,
                                                   "from": ra, "to": rb, "layer": b["layer"]}))
    return folder


KINDS = {"missize": missize, "spacing": spacing, "noring": noring, "flycap": flycap,
         "mimcut": lambda c: mimspace(c, True), "mimrule": lambda c: mimspace(c, False),
         "opennet": opennet, "pinmove": pinmove}
EXTRA = {"flycap": 1, "opennet": 1, "pinmove": 2}     # the optional arguments after CELL


def main(argv: list[str]) -> Path:
    global LAYOUT, FAULTS
    form = None
    if argv[:1] == ["--form"]:
        if len(argv) < 2:
            raise SystemExit("faults: --form needs a form name")
        form, argv = argv[1], argv[2:]
    if len(argv) < 2 or argv[0] not in KINDS or len(argv) > 2 + EXTRA.get(argv[0], 0):
        raise SystemExit("usage: faults.py [--form FORM] missize|spacing|noring|flycap|mimcut|mimrule|opennet|pinmove "
                         "CELL (flycap: [DEVICE]; opennet: [NET]; pinmove: [PIN [ONTO]])")
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("faults: PDK_ROOT is not set")
    try:
        if form is not None:
            d = forms.dirs(form)
            forms.make(form)
            os.environ.update(forms.env(form))
        else:
            form = forms.which(os.environ.get("CERIPPLE_NETLIST_DIR", forms.DESIGN_NETLIST))
            d = forms.dirs(form)
    except forms.FormError as e:
        raise SystemExit(str(e))
    LAYOUT = Path(os.environ.get("CERIPPLE_LAYOUT_DIR") or d["layout"])
    FAULTS = Path(d["faults"])
    why = forms.check_layout(argv[1], LAYOUT, os.environ.get("CERIPPLE_NETLIST_DIR", forms.DESIGN_NETLIST))
    if why:
        raise SystemExit(f"faults: {why} (form {form})")
    return KINDS[argv[0]](*argv[1:])


if __name__ == "__main__":
    print(main(sys.argv[1:]))
