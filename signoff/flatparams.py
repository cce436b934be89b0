"""Copy netlist/<cell>.spice into build/ with every {expression} and parameter name evaluated
against netlist/params.spice (netgen reads numbers, not expressions). The source stays netlist/.
    python3 signoff/flatparams.py CELL OUT
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ceripple.pybench import evaluate, read_params  # noqa: E402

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


if __name__ == "__main__":
    cell, dst = sys.argv[1], Path(sys.argv[2])
    nd = ROOT / "netlist"
    params = read_params((nd / "params.spice").read_text())
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(flatten((nd / f"{cell}.spice").read_text(), params))
    print(dst)
