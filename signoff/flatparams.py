"""Copy netlist/<cell>.spice into build/ with every {expression} and parameter name evaluated
against netlist/params.spice (netgen reads numbers, not expressions). The source stays netlist/.
    python3 signoff/flatparams.py CELL OUT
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


if __name__ == "__main__":
    cell, dst = sys.argv[1], Path(sys.argv[2])
    nd = Path(os.environ.get("CERIPPLE_NETLIST_DIR", ROOT / "netlist"))
    params = read_params((nd / "params.spice").read_text())
    dst.parent.mkdir(parents=True, exist_ok=True)
    text = (nd / f"{cell}.spice").read_text()
    dst.write_text(flat_cell(cell) if has_subckt_params(text) else flatten(text, params))
    print(dst)
