"""Planted layout faults, each derived by script from the real layout in build/layout/.

    python3 signoff/faults.py [--form FORM] KIND CELL [DEVICE]
      missize  -> one transistor drawn narrower than the schematic (LVS: property error)
      spacing  -> a metal1 tab leaving 0.07 um to its neighbour (met1.2: 0.14) (DRC)
      noring   -> the outer p-tap guard ring erased (guard ring check)
      flycap   -> a flying cap's top plate (metal4 over the capm) tied to its bottom plate (metal3 via
                  its via3 strip) in one unit (LVS: FLY1T and FLY1B one net); DEVICE picks the cap
      mimcut   -> two adjacent MiM units' capm-to-capm space one grid step (0.005 um) below the kit's
                  capm.2a rule (DRC, both decks)
      mimrule  -> the same space exactly at the rule (the control: DRC, both decks, must pass)
Each writes <faults>/<kind>_<cell>/<cell>.mag and .gds (and fault.json: what was changed) and prints
that folder. <faults> is build/faults for the design's layout; --form FORM (ceripple/forms.py) takes the
form's layout from build/forms/FORM/layout and writes under build/forms/FORM/faults. Without --form the
form is the one CERIPPLE_NETLIST_DIR names, as for the sign-off scripts (CERIPPLE_LAYOUT_DIR overrides
the layout folder). The layout itself is not touched. Positions come from <layout>/<cell>.place.json
(written by layout/gen.py with the layout) and the shapes of <layout>/<cell>.mag, so the fault follows
the layout when it changes; no coordinate is written here.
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
    return folder, pl


def mag_rects(cell: str) -> dict[str, list[tuple[int, int, int, int]]]:
    """{layer: [(x1, y1, x2, y2)]} of the flat layout <layout>/<cell>.mag, in its internal units
    (magscale 1 2: 5 nm, the units of place.json)."""
    out: dict[str, list] = {}
    layer = None
    for line in (LAYOUT / f"{cell}.mag").read_text().splitlines():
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


KINDS = {"missize": missize, "spacing": spacing, "noring": noring, "flycap": flycap,
         "mimcut": lambda c: mimspace(c, True), "mimrule": lambda c: mimspace(c, False)}


def main(argv: list[str]) -> Path:
    global LAYOUT, FAULTS
    form = None
    if argv[:1] == ["--form"]:
        if len(argv) < 2:
            raise SystemExit("faults: --form needs a form name")
        form, argv = argv[1], argv[2:]
    if len(argv) not in (2, 3) or argv[0] not in KINDS or (len(argv) == 3 and argv[0] != "flycap"):
        raise SystemExit("usage: faults.py [--form FORM] missize|spacing|noring|flycap|mimcut|mimrule CELL "
                         "(flycap: [DEVICE])")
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
    if argv[0] == "flycap":
        return flycap(argv[1], argv[2] if len(argv) == 3 else None)
    return KINDS[argv[0]](argv[1])


if __name__ == "__main__":
    print(main(sys.argv[1:]))
