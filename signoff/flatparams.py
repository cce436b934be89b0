"""Copy netlist/<cell>.spice into build/ with every {expression} and parameter name evaluated
against netlist/params.spice (netgen reads numbers, not expressions). The source stays netlist/.
    python3 signoff/flatparams.py CELL OUT
    python3 signoff/flatparams.py check-layout CELL LAYOUT_DIR NETLIST_DIR
A hierarchical file (the top, netlist/ceripple.spice: instances of cells each defined in its own
netlist/<cell>.spice) is written as each instanced cell flat (as its own LVS writes it) followed by
the file's own .subckt; `check-layout` then holds every instanced cell's layout to the netlist folder
(ceripple/forms.py check-layout, per cell) and the top's place.json to the folder and its parameters.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from ceripple.pybench import evaluate, read_params  # noqa: E402
from netlist import logical_lines, read_cell  # noqa: E402

PROP = re.compile(r"(\b\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def flatten(text: str, params: dict) -> str:
    out, lines = [], []
    for raw in text.splitlines():          # join continuation lines first
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    params = read_params("\n".join(l for l in lines if l.lower().startswith(".param")), params)
    for line in lines:
        s = line.strip()
        if s.lower().startswith(".param"):
            continue
        if s[:1] in "xXmMcCrR" and "=" in s:
            line = PROP.sub(lambda m: f"{m.group(1)}={evaluate(m.group(2), params):.6g}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def has_subckt_params(text: str) -> bool:
    """True when a .subckt header declares parameters (name=value): netgen cannot pass them down."""
    return any(l.lower().startswith(".subckt") and "=" in l for l in logical_lines(text))


def flat_cell(cell: str) -> str:
    """The cell as one flat .subckt (layout/netlist.py expands the file's own subcircuits with their
    parameters); used when the file has parameterised subcircuits. Sizes stay the schematic's."""
    net = read_cell(cell)
    out = [f"* {cell}: flattened by signoff/flatparams.py from netlist/{cell}.spice (LVS only)",
           f".subckt {cell} " + " ".join(net["ports"])]
    for d in net["devices"]:
        name = "X" + d["name"].replace("/", "_")
        mult = f" m={d['m']}" if d["m"] != 1 else ""
        if d["kind"] == "cap":
            out.append(f"{name} {d['nets']['top']} {d['nets']['bot']} {d['model']} w={d['w']:.6g} l={d['l']:.6g}{mult}")
        else:
            n = d["nets"]
            out.append(f"{name} {n['d']} {n['g']} {n['s']} {n['b']} {d['model']} w={d['w']:.6g} l={d['l']:.6g}{mult}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def instanced_cells(text: str, nd: Path) -> list[str]:
    """Cells the file instantiates but does not define, each found as nd/<cell>.spice (in order,
    depth first: a cell's own such cells before it). Empty for a file that holds all it uses."""
    lines = logical_lines(text)
    defined = {l.split()[1] for l in lines if l.lower().startswith(".subckt")}
    out: list[str] = []
    for l in lines:
        if l[:1] in "xX":
            model = [t for t in l.split() if "=" not in t][-1]
            if model not in defined and model not in out and (nd / f"{model}.spice").is_file():
                out += [c for c in instanced_cells((nd / f"{model}.spice").read_text(), nd) if c not in out]
                out.append(model)
    return out


def hier_cell(cell: str, nd: Path, params: dict) -> str:
    """A hierarchical cell for netgen: every instanced cell flat (read_cell with that cell's own file),
    then the file itself with its parameters evaluated."""
    text = (nd / f"{cell}.spice").read_text()
    parts = [f"* {cell}: hierarchical, written by signoff/flatparams.py from {nd} (LVS only)"]
    for sub in instanced_cells(text, nd):
        parts.append(flat_cell(sub))
    parts.append(flatten(text, params))
    return "\n".join(parts)


def check_layout(cell: str, layout_dir: Path, nd: Path) -> str | None:
    """None when the hierarchical cell's layout and all its cells' layouts are of the netlist folder."""
    from ceripple.forms import check_layout as cell_check, show
    import json
    subs = instanced_cells((nd / f"{cell}.spice").read_text(), nd)
    if not subs:                 # a flat cell: the form's own check (place.json, parameters, MiM units)
        return cell_check(cell, layout_dir, nd)
    for sub in subs:
        why = cell_check(sub, layout_dir, nd)
        if why:
            return why
    f = layout_dir / f"{cell}.place.json"
    if not f.is_file():
        return f"{show(f)} missing: run signoff/layout.sh {cell} for this form"
    place = json.loads(f.read_text())
    rec = Path(place.get("netlist_dir", ""))
    if (rec if rec.is_absolute() else ROOT / rec).resolve() != nd.resolve():
        return f"layout of {cell} was made from {show(rec)}, not from {show(nd)}"
    params = read_params((nd / "params.spice").read_text()) if (nd / "params.spice").is_file() else {}
    for k, v in sorted((place.get("params") or {}).items()):
        if k in params and abs(float(v) - params[k]) > 1e-9 * max(1.0, abs(params[k])):
            return f"layout of {cell} was made with {k}={v}, {show(nd)}/params.spice has {k}={params[k]:g}"
    return None


def _abs(p: str) -> Path:
    q = Path(p)
    return q if q.is_absolute() else (ROOT / q).resolve()


if __name__ == "__main__":
    if sys.argv[1] == "check-layout":
        cell, ld, nd = sys.argv[2], _abs(sys.argv[3]), _abs(sys.argv[4])
        why = check_layout(cell, ld, nd)       # a flat cell: the form's own check; the top: cell by cell
        if why:
            print(why)
            sys.exit(1)
        sys.exit(0)
    cell, dst = sys.argv[1], Path(sys.argv[2])
    nd = Path(os.environ.get("CERIPPLE_NETLIST_DIR", ROOT / "netlist"))
    params = read_params((nd / "params.spice").read_text())
    dst.parent.mkdir(parents=True, exist_ok=True)
    text = (nd / f"{cell}.spice").read_text()
    if instanced_cells(text, nd):
        dst.write_text(hier_cell(cell, nd, params))
    else:
        dst.write_text(flat_cell(cell) if has_subckt_params(text) else flatten(text, params))
    print(dst)
