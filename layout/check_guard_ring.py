"""Guard-ring check on a flat Magic layout (build/layout/CELL.mag by default).

Passes only if
  1. a closed p-tap (substrate tap) ring surrounds every device of the cell: no path through
     non-tap area leads from outside the layout to any device shape. The device types are those the
     kit's Magic tech file extracts as devices (its `device` lines), read at run time, so a device
     type this script never named (a native or thick-oxide transistor, a second MiM plate, a
     varactor, a poly resistor) is held to the ring like any other;
  2. every p-channel transistor (a MOS device type the tech file extracts in n-well) is closed in by
     an n-tap ring the same way;
  3. every ring (a connected set of tap shapes that closes in at least one device) is contacted and
     tied: at least the minimum count of licon cuts on its tap diffusion (rule below), and a
     conducting path (the tech file's `connect` rules) from the ring to a label of its supply net:
     the p-tap ring to the ground pin of the specification, an n-tap ring to a port that is not ground
     or to a net the schematic uses as a p-channel bulk (a well of its own, e.g. a pumped rail or a
     switch whose bulk rides on its upper terminal: a plain label of that net is enough; the schematic
     is netlist/CELL.spice, or $CERIPPLE_NETLIST_DIR/CELL.spice, when it exists).
A ring with one gap anywhere fails (the outside region then reaches the devices); so does a ring with
its contacts removed or its tie cut (a drawn ring that reaches no supply guards nothing).

    python3 layout/check_guard_ring.py CELL [--mag path/to/CELL.mag]
exit 0 = rings closed, contacted and tied; 1 = a device is not enclosed or a ring is not contacted or
not tied (message says which); 2 = usage, no layout, no kit, or a layout or tech file it cannot read.
The kit is the one the specification names (top-level pdk:; CERIPPLE_SPEC points at another spec
file), under $PDK_ROOT.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from collections import defaultdict
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from geom import read_mag  # noqa: E402  one .mag reader for the layout scripts

import numpy as np  # noqa: E402
import yaml  # noqa: E402
from scipy import ndimage  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Tap types (canonical names of the kit's tech file; checked against it at run time). The thick-oxide
# taps count too: a ring round thick-oxide or native devices is drawn in them.
PTAP = ("psubdiff", "psubdiffcont", "mvpsubdiff", "mvpsubdiffcont")
NTAP = ("nsubdiff", "nsubdiffcont", "mvnsubdiff", "mvnsubdiffcont")
PTAP_CONTACTS = ("psubdiffcont", "mvpsubdiffcont")   # tap diffusion with licon cuts to li
NTAP_CONTACTS = ("nsubdiffcont", "mvnsubdiffcont")

# Minimum contact count of a ring. A tap diffusion is a tap only near its licon cuts: the kit's
# latch-up rule (the tech file's ptap_reach / ntap_reach checks) counts a tap as reaching 15 um from a
# tap licon centre. A ring that is a tap all the way round therefore needs a licon at least every
# 2 x 15 um of its length: at least ceil(P / 30 um) cuts for a ring whose bounding box has perimeter P
# (and never fewer than one). This is a count, not a spacing: cuts bunched on one side still pass it.
TAP_REACH_UM = 15.0

# Magic's built-in layers: no kit type, no device, no conductor
BUILTIN = ("checkpaint", "error_p", "error_s", "error_ps", "magnet", "fence", "rotate")


class InputError(RuntimeError):
    """A layout, tech file or specification the check cannot read: exit 2, never a verdict."""


def _sections(path: Path) -> dict[str, list[list[str]]]:
    """Top-level sections of a Magic tech file: name -> logical lines (comments cut, '\\' continuations
    joined), each split into tokens. A section opens with its name alone at column 0 and closes with
    'end' at column 0."""
    secs: dict[str, list[list[str]]] = {}
    cur, pend = None, ""
    for raw in path.read_text(errors="replace").splitlines():
        if cur is None:
            m = re.match(r"^([a-z]\w*)\s*(#.*)?$", raw)
            if m:
                cur = m.group(1)
                secs.setdefault(cur, [])
            continue
        if re.match(r"^end\s*(#.*)?$", raw):
            cur, pend = None, ""
            continue
        line = pend + raw.split("#", 1)[0]
        if line.rstrip().endswith("\\"):
            pend = line.rstrip()[:-1] + " "
            continue
        pend = ""
        if line.strip():
            secs[cur].append(line.split())
    return secs


class Tech:
    """What the ring check reads from the kit's Magic tech file: type names, device types, the
    p-channel ones, connectivity, the licon cut geometry and the layout unit."""

    def __init__(self, path: Path):
        self.path = path
        s = _sections(path)
        for need in ("types", "contact", "connect", "extract", "cifoutput"):
            if need not in s:
                raise InputError(f"{path}: no '{need}' section")
        self.canon: dict[str, str] = {}   # any name of a type -> its first (canonical) name
        self.plane: dict[str, str] = {}
        for tok in s["types"]:
            names = tok[1].split(",")
            for n in names:
                self.canon[n] = names[0]
            self.plane[names[0]] = tok[0].lstrip("-")
        for n in PTAP + NTAP:
            if self.canon.get(n) != n:
                raise InputError(f"{path}: no tap type '{n}'")
        self.contacts: dict[str, set[str]] = {}   # contact type -> the types it joins (its residues)
        for tok in s["contact"]:
            if tok[0] in self.canon and len(tok) > 1:
                self.contacts[self.canon[tok[0]]] = {self.canon[t] for t in tok[1:] if t in self.canon}
        self.aliases = {tok[0]: tok[1] for tok in s.get("aliases", []) if len(tok) >= 2}

        self.conn: dict[str, set[str]] = defaultdict(set)   # type -> the types it connects to
        for tok in s["connect"]:
            if len(tok) >= 2:
                a, b = self.expand(tok[0]), self.expand(tok[1])
                for t in a:
                    self.conn[t] |= b
                for t in b:
                    self.conn[t] |= a

        # device lines of every extract style: `device CLASS MODEL TYPES ...`, TYPES the types that
        # identify the device. A MOS device whose line names nwell (its well) is p-channel.
        self.devices: set[str] = set()
        self.pchannel: set[str] = set()
        for tok in s["extract"]:
            if tok[0] != "device":
                continue
            if len(tok) < 4:
                raise InputError(f"{path}: device line without its types: {' '.join(tok)}")
            ids = self.expand(tok[3])
            self.devices |= ids
            if tok[1] in ("mosfet", "msubcircuit") and any(
                    self.canon.get(p.lstrip("*+").split("/")[0]) == "nwell"
                    for t in tok[4:] for p in t.split(",")):
                self.pchannel |= ids
        if not self.devices:
            raise InputError(f"{path}: no device lines in its extract section")
        taps = set(PTAP + NTAP)
        if taps - set(self.conn):
            raise InputError(f"{path}: tap type(s) {sorted(taps - set(self.conn))} connect to nothing")
        if self.devices & taps:
            raise InputError(f"{path}: tap type(s) {sorted(self.devices & taps)} extract as devices")

        # the GDS output style (the first of cifoutput): its unit, and the cut array of the layer the
        # tap contacts write (border, size, separation in nm) -> licon cuts per contact area
        out = s["cifoutput"]
        nm_per_lambda, cur, self.cut = None, None, None
        for tok in out[1:]:
            if tok[0] == "style":
                break
            if tok[0] == "scalefactor":
                nm_per_lambda = float(tok[1]) * (1 if "nanometers" in tok else 10)
            elif tok[0] == "layer":
                # a CIF layer may be built from other CIF layers, which are no types
                cur = self.expand(tok[2], strict=False) if len(tok) > 2 else set()
            elif tok[0] == "templayer":
                cur = None
            elif tok[0] in ("squares", "squares-grid") and cur and "psubdiffcont" in cur and self.cut is None:
                self.cut = tuple(float(v) for v in tok[1:4])
        if nm_per_lambda is None or self.cut is None:
            raise InputError(f"{path}: no GDS scale or tap contact cut array in its first cifoutput style")
        self.nm_per_lambda = nm_per_lambda

    def expand(self, spec: str, strict: bool = True) -> set[str]:
        """Canonical types of a Magic type list: 'a,b' names, '*t' = t and every contact joining t,
        aliases expanded, 'space' and '/plane' qualifiers dropped. An unknown name is an error unless
        not `strict` (then it is skipped)."""
        out: set[str] = set()
        for part in spec.split(","):
            part = part.strip()
            star = part.startswith("*")
            name = part.lstrip("*").split("/")[0]
            if not name or name == "space":
                continue
            if name in self.aliases:
                got = self.expand(self.aliases[name], strict)
            elif name in self.canon:
                got = {self.canon[name]}
            elif strict:
                raise InputError(f"{self.path}: unknown type '{name}' in '{spec}'")
            else:
                continue
            if star:
                got |= {c for c, res in self.contacts.items() if res & got}
            out |= got
        return out


@lru_cache(maxsize=None)
def load_tech(path: Path) -> Tech:
    return Tech(path)


def kit() -> str:
    """The kit the specification names (top-level pdk:), as signoff/common.sh reads it."""
    spec = Path(os.environ.get("CERIPPLE_SPEC") or ROOT / "spec" / "ceripple.yaml")
    if not spec.is_file():
        raise InputError(f"specification {spec} not found")
    d = yaml.safe_load(spec.read_text())
    pdk = d.get("pdk") if isinstance(d, dict) else None
    if not pdk:
        raise InputError(f"{spec} names no kit (top-level pdk:)")
    return pdk


def ground_net() -> str:
    """The specification's ground pin: the net the p-tap ring must be tied to."""
    spec = Path(os.environ.get("CERIPPLE_SPEC") or ROOT / "spec" / "ceripple.yaml")
    pins = (yaml.safe_load(spec.read_text()) or {}).get("pins") or {}
    g = [p for p, v in pins.items() if isinstance(v, dict) and v.get("direction") == "ground"]
    if len(g) != 1:
        raise InputError(f"{spec}: one ground pin expected (pins: direction: ground), got {g}")
    return g[0]


def tech_file(pdk: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set (point it at the directory holding the kit the specification names)")
    f = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.tech"
    if not f.is_file():
        raise InputError(f"kit '{pdk}' (spec pdk:) has no Magic tech file under PDK_ROOT ({f})")
    return f


def enclosed(walls: list, targets: list) -> list[int]:
    """Indices of target rectangles reachable from outside without crossing a wall rectangle."""
    if not targets:
        return []
    allr = walls + targets
    xs = sorted({v for r in allr for v in (r[0], r[2])})
    ys = sorted({v for r in allr for v in (r[1], r[3])})
    xs = [xs[0] - 10] + xs + [xs[-1] + 10]
    ys = [ys[0] - 10] + ys + [ys[-1] + 10]
    xi = {v: i for i, v in enumerate(xs)}
    yi = {v: i for i, v in enumerate(ys)}
    wall = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
    for r in walls:
        wall[xi[r[0]]:xi[r[2]], yi[r[1]]:yi[r[3]]] = True
    lab, _ = ndimage.label(~wall)                    # 4-connected open regions
    outside = lab[0, 0]
    bad = []
    for k, r in enumerate(targets):
        cells = lab[xi[r[0]]:xi[r[2]], yi[r[1]]:yi[r[3]]]
        if outside != 0 and np.any(cells == outside):
            bad.append(k)
    return bad


BUCKET = 2000   # spatial index cell (internal units, 10 um at 200 units/um)


def _index(rects: list) -> dict:
    idx = defaultdict(list)
    for i, (_, r) in enumerate(rects):
        for bx in range(r[0] // BUCKET, r[2] // BUCKET + 1):
            for by in range(r[1] // BUCKET, r[3] // BUCKET + 1):
                idx[(bx, by)].append(i)
    return idx


def _near(idx: dict, r) -> set[int]:
    return {j for bx in range(r[0] // BUCKET, r[2] // BUCKET + 1)
            for by in range(r[1] // BUCKET, r[3] // BUCKET + 1) for j in idx.get((bx, by), ())}


def _touch(a, b) -> bool:
    """Overlap, a shared edge or a shared corner (closed rectangles)."""
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _joined(a, b) -> bool:
    """Electrically joined: overlap or a shared edge of positive length (Magic joins tiles along
    edges; a corner alone joins nothing)."""
    return _touch(a, b) and (min(a[2], b[2]) > max(a[0], b[0]) or min(a[3], b[3]) > max(a[1], b[1]))


def components(rects: list) -> list[list[int]]:
    """Groups of rectangles that touch (a corner too: it closes a ring against 4-connected paths)."""
    idx, seen, out = _index(rects), [False] * len(rects), []
    for i in range(len(rects)):
        if seen[i]:
            continue
        seen[i], todo, comp = True, [i], []
        while todo:
            k = todo.pop()
            comp.append(k)
            for j in _near(idx, rects[k][1]):
                if not seen[j] and _touch(rects[k][1], rects[j][1]):
                    seen[j] = True
                    todo.append(j)
        out.append(comp)
    return out


def reach(start: list, rects: list, idx: dict, conn: dict) -> set[int]:
    """Indices of `rects` (type, box) joined to the start indices through the tech's connect rules."""
    seen, todo = set(start), list(start)
    while todo:
        k = todo.pop()
        t, r = rects[k]
        ok = conn.get(t, ())
        for j in _near(idx, r):
            if j not in seen and rects[j][0] in ok and _joined(r, rects[j][1]):
                seen.add(j)
                todo.append(j)
    return seen


def read_header(mag: Path) -> tuple[str | None, float, list[str], list[tuple[str, tuple, str, bool]]]:
    """tech name, internal units per lambda (magscale), `use` lines, labels (layer, box, text, port)."""
    tech, scale, uses, labels = None, 1.0, [], []
    in_labels = False
    for line in mag.read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "tech" and len(tok) > 1:
            tech = tok[1]
        elif tok[0] == "magscale" and len(tok) == 3:
            scale = float(tok[2]) / float(tok[1])
        elif tok[0] == "use":
            uses.append(line)
        elif tok[0] == "<<":
            in_labels = tok[1] == "labels"
        elif in_labels and tok[0] in ("rlabel", "flabel"):
            nums = [t for t in tok[2:] if re.fullmatch(r"-?\d+", t)]
            if len(nums) < 4:
                raise InputError(f"{mag}: unreadable label line: {line}")
            labels.append((tok[1], tuple(int(v) for v in nums[:4]), tok[-1], False))
        elif in_labels and tok[0] == "port" and labels:
            labels[-1] = labels[-1][:3] + (True,)
    return tech, scale, uses, labels


def cuts(r, cut: tuple[float, float, float], units_per_nm: float) -> int:
    """Licon cuts Magic writes into one contact area: an array of `size` squares at `size + sep`
    pitch, `border` in from each edge (the tech file's squares rule of the contact's GDS layer)."""
    border, size, sep = (v * units_per_nm for v in cut)
    nx = math.floor((r[2] - r[0] - 2 * border + sep) / (size + sep) + 1e-9)
    ny = math.floor((r[3] - r[1] - 2 * border + sep) / (size + sep) + 1e-9)
    return max(nx, 0) * max(ny, 0)


def min_cuts(bbox, units_per_um: float) -> int:
    per = 2 * ((bbox[2] - bbox[0]) + (bbox[3] - bbox[1])) / units_per_um
    return max(1, math.ceil(per / (2 * TAP_REACH_UM) - 1e-9))


def _um(r, u) -> str:
    return f"({r[0] / u:.2f}, {r[1] / u:.2f}) um"


def well_nets(cell: str) -> set[str]:
    """The schematic's p-channel bulk nets other than a port (as the layout labels them), or none when
    the cell has no readable schematic (then an n-tap ring must reach a port)."""
    try:
        from geom import label_names, read_cell
        net = read_cell(cell)
    except (SystemExit, OSError, ValueError, KeyError):
        return set()
    bulks = [d["nets"]["b"] for d in net["devices"] if d.get("kind") == "pfet"]
    return set(label_names(dict.fromkeys(b for b in bulks if b not in net["ports"])).values())


def check(mag: Path, tech: Tech, ground: str, wells=()) -> list[str]:
    tname, scale, uses, labels = read_header(mag)
    if tname != tech.path.stem:
        raise InputError(f"{mag}: layout is drawn in tech '{tname}', the kit is '{tech.path.stem}'")
    if uses:
        raise InputError(f"{mag}: not flat ({len(uses)} subcell use(s)); the check reads one flat cell")
    u = 1000.0 / tech.nm_per_lambda * scale            # internal units per um
    raw = read_mag(mag)
    rects: list[tuple[str, tuple]] = []
    for name, rs in raw.items():
        if name in BUILTIN:
            continue
        if name not in tech.canon:
            raise InputError(f"{mag}: layer '{name}' is no type of {tech.path.name}")
        rects += [(tech.canon[name], r) for r in rs]
    devs = [(t, r) for t, r in rects if t in tech.devices]
    if not devs:
        return [f"{mag}: no devices found"]
    errs = []
    pg = [(t, r) for t, r in devs if t in tech.pchannel]
    rings = (("p-tap", PTAP, PTAP_CONTACTS, devs), ("n-tap", NTAP, NTAP_CONTACTS, pg))
    for kind, taps, cons, targets in rings:
        walls = [(t, r) for t, r in rects if t in taps]
        bad = enclosed([r for _, r in walls], [r for _, r in targets])
        if bad:
            k, r = targets[bad[0]]
            what = "device shape(s)" if kind == "p-tap" else "p-channel gate(s)"
            errs.append(f"{len(bad)} {what} not inside a closed {kind} ring: "
                        f"{', '.join(sorted({targets[i][0] for i in bad}))} (first: {k} at {_um(r, u)})")
    # each ring: contacted and tied. Connectivity runs over every shape the connect rules join.
    live = [(t, r) for t, r in rects if t in tech.conn]
    idx = _index(live)
    for kind, taps, cons, targets in rings:
        at = [i for i, (t, _) in enumerate(live) if t in taps]
        for comp in components([live[i] for i in at]):
            ring = [live[at[k]] for k in comp]
            if len(enclosed([r for _, r in ring], [r for _, r in targets])) == len(targets):
                continue                                  # closes in no device: a strap or a stray tap
            box = (min(r[0] for _, r in ring), min(r[1] for _, r in ring),
                   max(r[2] for _, r in ring), max(r[3] for _, r in ring))
            per = 2 * ((box[2] - box[0]) + (box[3] - box[1])) / u
            n = sum(cuts(r, tech.cut, u / 1000.0) for t, r in ring if t in cons)
            need = min_cuts(box, u)
            if n < need:
                errs.append(f"{kind} ring at {_um(box, u)}: {n} licon cut(s), at least {need} needed "
                            f"(one per {2 * TAP_REACH_UM:g} um of its {per:.1f} um perimeter)")
            got = reach([at[k] for k in comp], live, idx, tech.conn)
            nets = set()
            for layer, lb, text, port in labels:
                lt = tech.canon.get(layer)
                if any(j in got and _touch(lb, live[j][1]) and (live[j][0] == lt or live[j][0] in tech.conn.get(lt, ()))
                       for j in _near(idx, lb)):
                    nets.add((text, port))
            names = sorted({t for t, _ in nets})
            if kind == "p-tap" and ground not in names:
                errs.append(f"p-tap ring at {_um(box, u)} is not tied to {ground} (its conductors reach "
                            f"{', '.join(names) or 'no label'})")
            if kind == "n-tap" and not any(t != ground and (p or t in wells) for t, p in nets):
                errs.append(f"n-tap ring at {_um(box, u)} is not tied to a supply port other than {ground} "
                            f"nor to a p-channel bulk net of the schematic"
                            f"{' (' + ', '.join(sorted(wells)) + ')' if wells else ''} "
                            f"(its conductors reach {', '.join(names) or 'no label'})")
    return errs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--mag", type=Path)
    a = ap.parse_args(argv)
    mag = a.mag or ROOT / "build" / "layout" / f"{a.cell}.mag"
    if not mag.is_file():
        print(f"check_guard_ring: {mag} not found (run signoff/layout.sh {a.cell})", file=sys.stderr)
        return 2
    try:
        errs = check(mag, load_tech(tech_file(kit())), ground_net(), well_nets(a.cell))
    except (InputError, OSError, ValueError, yaml.YAMLError) as e:
        print(f"check_guard_ring: {a.cell}: {e}", file=sys.stderr)
        return 2
    for e in errs:
        print(f"check_guard_ring: {a.cell}: {e}", file=sys.stderr)
    if not errs:
        print(f"check_guard_ring: {a.cell}: closed, contacted and tied p-tap ring around all devices, "
              f"n-tap ring around all p-channel gates")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
