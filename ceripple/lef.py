"""The LEF abstract of the top cell, the block's hand-over view for placement and routing: reading what
Magic writes, checking it against the specification's pin table and the drawn box, and whether the
committed copy views/<cell>.lef is the LEF of today's layout.

signoff/lef.sh CELL writes build/layout/CELL.lef from the layout (Magic `lef write -hide`: the pins and
one obstruction over the rest of the block) and its report build/signoff/CELL.lef.json (the problems
`check` finds, and the provenance stamp of the layout read and of the LEF written). The inventory view
<cell>/lef is built only when that report is fresh, of the design's netlist, with 0 problems, and the
committed views/<cell>.lef is byte-identical to the LEF it checked (`view_reason`).

    python3 -m ceripple.lef check FILE.lef CELL [--place CELL.place.json]
        -> the problems, one a line; exit 1 if any, 2 on bad input
    python3 -m ceripple.lef magic CELL --place CELL.place.json
        -> the Magic commands that set the boundary and each pin's class and use (read by signoff/lef.sh)

The gates of `check` (coordinates in µm; a tolerance of TOL, half the 0.005 µm grid):
  the macro is CELL, CLASS BLOCK; SIZE is the drawn box's width and height and ORIGIN is (-x0, -y0), so
  that the LEF's frame 0..W, 0..H is the box (place.json "bbox", the box the spec's area row uses);
  the pins are exactly the spec's (each missing and each extra pin a problem); each pin's DIRECTION and
  USE are the spec's (DIRECTION_OF, use_of); each pin has a PORT RECT on a routing layer, every one of
  its RECTs lies inside the box and one on a routing layer reaches the box's edge (the pin can be
  reached from outside the block); there is an OBS with at least one RECT, all inside the box.

It imports ceripple.paths, ceripple.provenance, ceripple.pybench (the rule of a design-form report) and
ceripple.specfile, none of which imports it (ceripple.inventory does).
"""
from __future__ import annotations

import json
import os
import re
import sys
from pathlib import Path

from ceripple import provenance, pybench, specfile
from ceripple.provenance import _show
from ceripple.paths import BUILD, ROOT

VIEWS = ROOT / "views"
SIGNOFF = BUILD / "signoff"
LAYOUT = BUILD / "layout"
TOL = 0.0025                      # µm: half the 0.005 µm manufacturing grid
_EPS = 1e-9                       # float noise of the decimal text
ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
# the spec's pin direction -> the LEF DIRECTION (ground is a rail the block both sinks and sources)
DIRECTION_OF = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT", "ground": "INOUT"}
# the LEF DIRECTION -> Magic's `port class`
_MAGIC_CLASS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "bidirectional"}


def use_of(pin: dict) -> str:
    """The LEF USE of a pin of the spec's pin table. The table has no use column; the rule: direction
    ground is the block's ground (GROUND); direction inout is a supply rail (POWER): each signal of the
    block flows one way (input or output), and its one bidirectional pin is the store rail VSTORE, which
    the converter charges and the monitor, comparator and logic draw from; every other pin is a SIGNAL."""
    d = pin.get("direction")
    return "GROUND" if d == "ground" else "POWER" if d == "inout" else "SIGNAL"


# ----------------------------------------------------------------------------------------------- reading
class _Tokens:
    """The LEF text as (token, line) pairs: quoted strings, ';' and words; '#' starts a comment."""

    def __init__(self, text: str):
        self.toks: list[tuple[str, int]] = []
        for n, line in enumerate(text.splitlines(), 1):
            line = re.sub(r'#(?=(?:[^"]*"[^"]*")*[^"]*$).*', "", line)
            self.toks += [(t, n) for t in re.findall(r'"[^"]*"|;|[^\s;]+', line)]
        self.i = 0
        self.last = self.toks[-1][1] if self.toks else 1

    def more(self) -> bool:
        return self.i < len(self.toks)

    def line(self) -> int:
        return self.toks[self.i][1] if self.more() else self.last

    def next(self, what: str) -> str:
        if not self.more():
            raise ValueError(f"line {self.last}: file ends where {what} was expected")
        t = self.toks[self.i][0]
        self.i += 1
        return t

    def statement(self, key: str) -> list[str]:
        """The words of a statement up to its ';' (consumed)."""
        out = []
        while True:
            t = self.next(f"';' ending {key}")
            if t == ";":
                return out
            if t.upper() in ("END", "PIN", "PORT", "OBS", "MACRO"):
                raise ValueError(f"line {self.toks[self.i - 1][1]}: {key} statement not ended by ';' before {t}")
            out.append(t)


def _numbers(words: list[str], n: int | None, key: str, line: int) -> list[float]:
    if words[:1] and words[0].upper() == "MASK":
        words = words[2:]
    try:
        vals = [float(w) for w in words]
    except ValueError:
        raise ValueError(f"line {line}: {key} wants numbers, got '{' '.join(words)}'")
    if (n is not None and len(vals) != n) or (n is None and (len(vals) < 6 or len(vals) % 2)):
        raise ValueError(f"line {line}: {key} wants {n or 'an even count >= 6 of'} numbers, got {len(vals)}")
    return vals


def _shapes(tk: _Tokens, where: str) -> list[tuple[str, tuple[float, float, float, float]]]:
    """The LAYER/RECT/POLYGON statements of a PORT or OBS up to its END: [(layer, (x0, y0, x1, y1))].
    A polygon is kept as its bounding box (its extreme points are its vertices, so it lies inside the
    box and touches its edge exactly when its bounding box does)."""
    out, layer = [], None
    while True:
        line = tk.line()
        key = tk.next(f"END of {where}").upper()
        if key == "END":
            return out
        words = tk.statement(key)
        if key == "LAYER":
            if not words:
                raise ValueError(f"line {line}: LAYER without a name in {where}")
            layer = words[0]
        elif key in ("RECT", "POLYGON"):
            if layer is None:
                raise ValueError(f"line {line}: {key} before any LAYER in {where}")
            v = _numbers(words, 4 if key == "RECT" else None, key, line)
            xs, ys = v[0::2], v[1::2]
            out.append((layer, (min(xs), min(ys), max(xs), max(ys))))
        # VIA, CLASS, WIDTH, ...: no shape the gates read


def _end(tk: _Tokens, name: str, what: str) -> None:
    line = tk.line()
    got = tk.next(f"the name after END of {what}")
    if got != name:
        raise ValueError(f"line {line}: END {got} closes {what}")


def _pin(tk: _Tokens, name: str) -> dict:
    pin = {"direction": None, "use": None, "ports": []}
    while True:
        line = tk.line()
        key = tk.next(f"END {name}").upper()
        if key == "END":
            _end(tk, name, f"PIN {name}")
            return pin
        if key == "PORT":
            pin["ports"].append(_shapes(tk, f"a PORT of pin {name}"))
            continue
        words = tk.statement(key)
        if key in ("DIRECTION", "USE"):
            if not words:
                raise ValueError(f"line {line}: {key} of pin {name} names nothing")
            pin[key.lower()] = " ".join(words).upper()


def _macro(tk: _Tokens, name: str) -> dict:
    m = {"macro": name, "class": None, "foreign": None, "origin": (0.0, 0.0), "size": None, "pins": {},
         "obs": None}
    while True:
        line = tk.line()
        key = tk.next(f"END {name}").upper()
        if key == "END":
            _end(tk, name, f"MACRO {name}")
            return m
        if key == "PIN":
            pname = tk.next("a pin name")
            if pname in m["pins"]:
                raise ValueError(f"line {line}: pin {pname} defined twice")
            m["pins"][pname] = _pin(tk, pname)
            continue
        if key == "OBS":
            m["obs"] = (m["obs"] or []) + _shapes(tk, "OBS")
            continue
        words = tk.statement(key)
        if key == "CLASS":
            m["class"] = " ".join(words).upper()
        elif key == "FOREIGN":
            m["foreign"] = words[0] if words else None
        elif key == "ORIGIN":
            m["origin"] = tuple(_numbers(words, 2, "ORIGIN", line))
        elif key == "SIZE":
            if len(words) != 3 or words[1].upper() != "BY":
                raise ValueError(f"line {line}: SIZE wants 'w BY h', got '{' '.join(words)}'")
            m["size"] = tuple(_numbers([words[0], words[2]], 2, "SIZE", line))


def parse(text: str) -> dict:
    """The one MACRO of a LEF file as Magic writes it: {"macro", "class", "foreign", "origin": (x, y),
    "size": (w, h) or None, "pins": {name: {"direction", "use", "ports": [[(layer, rect)]]}},
    "obs": [(layer, rect)] or None when there is no OBS}, a rect being (x0, y0, x1, y1) in µm in the
    cell's coordinates (the LEF frame is these plus ORIGIN). A malformed file: ValueError, one line."""
    tk = _Tokens(text)
    macros = []
    while tk.more():
        line = tk.line()
        key = tk.next("a statement").upper()
        if key == "MACRO":
            macros.append(_macro(tk, tk.next("a macro name")))
        elif key == "END":
            what = tk.next("LIBRARY after END").upper()
            if what != "LIBRARY":
                raise ValueError(f"line {line}: END {what} outside any MACRO")
            break
        elif key in ("UNITS", "PROPERTYDEFINITIONS"):
            while not (tk.next(f"END {key}").upper() == "END" and tk.more() and tk.toks[tk.i][0].upper() == key):
                pass
            tk.next(key)
        else:
            tk.statement(key)          # VERSION, DIVIDERCHAR, BUSBITCHARS, NOWIREEXTENSIONATPIN, ...
    if len(macros) != 1:
        raise ValueError(f"{len(macros)} MACROs: the LEF of a block holds one" if macros else "no MACRO")
    return macros[0]


# ------------------------------------------------------------------------------------------------ gates
def _f(v: float) -> str:
    return f"{v:.3f}"


def _r(r) -> str:
    return " ".join(_f(v) for v in r)


def check(lef: dict, cell: str, pins: dict, box_um) -> list[str]:
    """The problems of a parsed LEF (`parse`) of `cell` against the spec's pin table `pins` ({name:
    {direction, ...}}) and the drawn box box_um = (x0, y0, x1, y1) in µm; each one line, [] when none."""
    probs = []
    x0, y0, x1, y1 = (float(v) for v in box_um)
    w, h = x1 - x0, y1 - y0
    if lef["macro"] != cell:
        probs.append(f"MACRO {lef['macro']} is not the cell {cell}")
    if lef["class"] != "BLOCK":
        probs.append(f"CLASS {lef['class'] or '(none)'}: a hard block is CLASS BLOCK")
    if lef["size"] is None:
        probs.append(f"no SIZE (the drawn box is {_f(w)} BY {_f(h)} µm)")
    else:
        for what, got, want in (("width", lef["size"][0], w), ("height", lef["size"][1], h)):
            if abs(got - want) > TOL + _EPS:
                probs.append(f"SIZE {what} {_f(got)} µm is not the drawn box's {_f(want)} µm (tolerance {TOL} µm)")
    for axis, got, want in (("x", lef["origin"][0], -x0), ("y", lef["origin"][1], -y0)):
        if abs(got - want) > TOL + _EPS:
            probs.append(f"ORIGIN {axis} {_f(got)} µm is not {_f(want)} (the drawn box's lower left corner "
                         f"{_f(x0)} {_f(y0)} moved to 0 0; tolerance {TOL} µm)")

    # shapes against the drawn box (the frame 0..W, 0..H once ORIGIN is right; a wrong SIZE or ORIGIN is
    # its own problem above, not one more for every pin)
    def inside(r):
        return r[0] >= x0 - TOL - _EPS and r[1] >= y0 - TOL - _EPS and r[2] <= x1 + TOL + _EPS and r[3] <= y1 + TOL + _EPS

    def gap(r):     # how far the rect stays inside the box's nearest edge (<= 0: it reaches or crosses it)
        return min(r[0] - x0, r[1] - y0, x1 - r[2], y1 - r[3])

    def frame(r):   # a rect in the LEF frame, as a reader of the LEF sees it
        return (r[0] - x0, r[1] - y0, r[2] - x0, r[3] - y0)

    got = lef["pins"]
    for name in pins:
        if name not in got:
            probs.append(f"pin {name} of the spec's pin table is missing")
    for name in got:
        if name not in pins:
            probs.append(f"pin {name} is not in the spec's pin table")
    for name, spin in pins.items():
        if name not in got:
            continue
        p = got[name]
        want = DIRECTION_OF.get(spin.get("direction"))
        if p["direction"] != want:
            probs.append(f"pin {name}: DIRECTION {p['direction'] or '(none)'}, the spec's direction "
                         f"{spin.get('direction')} is {want}")
        want = use_of(spin)
        if p["use"] != want:
            probs.append(f"pin {name}: USE {p['use'] or '(none)'}, the spec's {spin.get('direction')} pin is {want}")
        shapes = [s for port in p["ports"] for s in port]
        routed = [r for layer, r in shapes if layer in ROUTING]
        if not routed:
            probs.append(f"pin {name} has no PORT RECT on a routing layer ({', '.join(ROUTING)})")
        out = [(layer, r) for layer, r in shapes if not inside(r)]
        if out:
            probs.append(f"pin {name}: {len(out)} RECT(s) outside the macro box 0 0 {_f(w)} {_f(h)}, e.g. "
                         f"{out[0][0]} {_r(frame(out[0][1]))}")
        # a rect crossing the edge reaches it (being outside is its own problem above)
        if routed and not any(gap(r) <= TOL + _EPS for r in routed):
            near = min(routed, key=gap)
            probs.append(f"pin {name} reaches no edge of the macro box (nearest RECT {_r(frame(near))}, "
                         f"{_f(gap(near))} µm inside 0 0 {_f(w)} {_f(h)}): not reachable from outside the block")
    if not lef["obs"]:
        probs.append("no OBS with a RECT: the router would see the block's inside as free")
    else:
        out = [(layer, r) for layer, r in lef["obs"] if not inside(r)]
        if out:
            probs.append(f"OBS: {len(out)} RECT(s) outside the macro box 0 0 {_f(w)} {_f(h)}, e.g. "
                         f"{out[0][0]} {_r(frame(out[0][1]))}")
    return probs


# ----------------------------------------------------------------------------------------- spec, layout
def _spec_path() -> Path:
    return Path(os.environ.get("CERIPPLE_SPEC") or specfile.SPEC)


def spec_pins(cell: str) -> dict:
    """The spec's pin table, the pins of its top cell (the last of cells:); ValueError for another cell
    or a pin without a known direction."""
    spec = specfile.load(_spec_path())
    top = spec["cells"][-1]
    if cell != top:
        raise ValueError(f"the spec's pin table is the top cell's ({top}), not {cell}'s")
    pins = spec["pins"]
    if not isinstance(pins, dict) or not pins:
        raise ValueError(f"{_spec_path()}: pins: must map each pin to its direction")
    for name, p in pins.items():
        if not isinstance(p, dict) or p.get("direction") not in DIRECTION_OF:
            raise ValueError(f"{_spec_path()}: pin {name}: direction must be one of {', '.join(DIRECTION_OF)}")
    return pins


def place_box(path) -> tuple[float, float, float, float]:
    """The drawn box of a layout in µm: its place.json "bbox" over "units_per_um"; ValueError, one line."""
    path = Path(path)
    try:
        d = json.loads(path.read_text())
        upm = float(d["units_per_um"])
        box = [float(v) / upm for v in d["bbox"]]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ValueError(f"{path}: no drawn box (bbox, units_per_um) ({type(e).__name__}: {e})")
    if len(box) != 4 or upm <= 0 or box[2] <= box[0] or box[3] <= box[1]:
        raise ValueError(f"{path}: bbox {d['bbox']} is not x0 y0 x1 y1 with x1 > x0, y1 > y0")
    return tuple(box)


def magic_setup(cell: str, place) -> list[str]:
    """The Magic commands run before `lef write`: the boundary (FIXED_BBOX, given in µm so that it does
    not depend on Magic's internal grid) and each spec pin's class and use. `port` only prints a message
    for a name that is no port of the layout, so each pin's class and use are read back: a pin without
    its port label prints LEF_NOPORT and is left out of the LEF (a problem `check` names)."""
    box = place_box(place)
    um = " ".join(f"{v:.6f}".rstrip("0").rstrip(".") + "um" for v in box)
    out = [f"property FIXED_BBOX {{{um}}}"]
    for name, p in spec_pins(cell).items():
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise ValueError(f"pin name '{name}' is not a plain name")
        cls, use = _MAGIC_CLASS[DIRECTION_OF[p["direction"]]], use_of(p).lower()
        out.append(f"port {name} class {cls}; port {name} use {use}; if {{[port {name} class] ne \"{cls}\" "
                   f"|| [port {name} use] ne \"{use}\"}} {{puts \"LEF_NOPORT {name}\"}}")
    return out


# ----------------------------------------------------------------------------------- the inventory view
def report_path(cell: str) -> Path:
    return SIGNOFF / f"{cell}.lef.json"


def committed(cell: str) -> Path:
    """The committed hand-over LEF: views/<cell>.lef in the repository."""
    return VIEWS / f"{cell}.lef"


def _design_form_reason(d: dict, where: str) -> str | None:
    """None when the report is of the design's netlist (form full, netlist/): pybench.design_form_reason,
    after the report names both its form and its netlist folder (lef.sh always writes both, so a report
    without them is not one of its)."""
    if d.get("form") is None or d.get("netlist_dir") is None:
        return f"{where} does not name its form and netlist folder (re-run signoff/lef.sh {d.get('cell', '?')})"
    return pybench.design_form_reason(d, where)


def view_reason(cell: str) -> tuple[bool, str]:
    """(True, evidence) when build/signoff/<cell>.lef.json is fresh (provenance.read_report), of the
    design's netlist, with 0 problems, and views/<cell>.lef is byte-identical to the LEF it checked;
    else (False, one line why)."""
    rep = report_path(cell)
    where = _show(rep)
    d, why = provenance.read_report(rep)
    if why:
        return False, why
    why = _design_form_reason(d, where)
    if why:
        return False, why
    lef = d.get("checked", {}).get("lef") if d.get("kind") == "lef" else None
    if not isinstance(lef, dict) or "sha" not in lef:
        return False, f"{where} records no LEF it wrote (re-run signoff/lef.sh {cell})"
    if d["errors"] != 0:
        first = (d.get("problems") or ["?"])[0]
        return False, f"the LEF of {cell} has {d['errors']} problem(s), first: {first}"
    c, shown = committed(cell), _show(committed(cell))
    if not c.is_file():
        return False, f"{shown} missing: run make lef and commit it"
    if provenance.file_hash(c) != lef["sha"]:
        return False, f"{shown} differs from the LEF of today's layout ({lef['path']}): run make lef and commit it"
    size = d.get("size") or ["?", "?"]
    return True, (f"{shown} is the LEF of today's layout: {d.get('pins', '?')} pins, SIZE {size[0]} BY {size[1]} µm, "
                  f"0 problems")


# ------------------------------------------------------------------------------------------------ CLI
USAGE = ("usage: python3 -m ceripple.lef check FILE.lef CELL [--place CELL.place.json]\n"
         "       python3 -m ceripple.lef magic CELL --place CELL.place.json")


def _args(argv: list[str], n: int) -> tuple[list[str], str | None]:
    pos, place, i = [], None, 0
    while i < len(argv):
        if argv[i] == "--place" and i + 1 < len(argv):
            place, i = argv[i + 1], i + 2
        elif argv[i].startswith("-"):
            raise ValueError(f"unknown option {argv[i]}")
        else:
            pos.append(argv[i])
            i += 1
    if len(pos) != n:
        raise ValueError(f"wants {n} argument(s), got {len(pos)}")
    return pos, place


def main(argv: list[str]) -> int:
    if not argv or argv[0] not in ("check", "magic"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if argv[0] == "magic":
            (cell,), place = _args(argv[1:], 1)
            if place is None:
                raise ValueError("magic wants --place CELL.place.json")
            print("\n".join(magic_setup(cell, place)))
            return 0
        (f, cell), place = _args(argv[1:], 2)
        box = place_box(place or LAYOUT / f"{cell}.place.json")
        pins = spec_pins(cell)
        try:
            text = Path(f).read_text()
        except (OSError, UnicodeDecodeError) as e:
            raise ValueError(f"cannot read {f} ({type(e).__name__})")
        try:
            lef = parse(text)
        except ValueError as e:
            raise ValueError(f"{f}: {e}")
    except (ValueError, specfile.SpecError) as e:
        print(f"lef: {e}", file=sys.stderr)
        return 2
    probs = check(lef, cell, pins, box)
    for p in probs:
        print(p)
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
