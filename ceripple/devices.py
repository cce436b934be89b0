"""The MOS devices of netlist/ against the specification's device rule for switches and logic
(nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um): every device line grouped by cell, subcircuit, model
and L, with its instances, and whether it follows the rule. The README's section on the departure holds
this table as `python3 -m ceripple.devices` prints it (tests/test_devices.py compares them), so the list of
devices that differ from the rule cannot go stale.

A leaf module beside ceripple.paths and ceripple.netlist.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ceripple.netlist import evaluate, logical_lines, read_params
from ceripple.paths import ROOT

RULE_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
RULE_L = 0.35
PREFIX = "sky130_fd_pr__"


@dataclass
class Group:
    cell: str
    subckt: str
    model: str
    l_text: str
    l_um: float | None
    instances: list[str] = field(default_factory=list)

    @property
    def follows(self) -> bool:
        return self.model in RULE_MODELS and self.l_um is not None and abs(self.l_um - RULE_L) < 1e-9


def _defaults(line: str) -> dict:
    return {k: v for k, v in re.findall(r"(\w+)=(\S+)", line)}


def groups(netlist_dir: Path | None = None) -> list[Group]:
    """Every MOS device line of the cells' netlist files, grouped (cell, subcircuit, model, L)."""
    nd = Path(netlist_dir or ROOT / "netlist")
    params = read_params((nd / "params.spice").read_text()) if (nd / "params.spice").is_file() else {}
    out: dict[tuple, Group] = {}
    for f in sorted(nd.glob("*.spice")):
        if f.name == "params.spice":
            continue
        sub, local = None, {}
        for line in logical_lines(f.read_text()):
            t = line.split()
            if t[0].lower() == ".subckt":
                sub = t[1]
                local = dict(params)
                for k, v in _defaults(line).items():
                    try:
                        local[k] = evaluate(v, local)
                    except ValueError:
                        pass
                continue
            if t[0].lower().startswith(".ends"):
                sub = None
                continue
            models = [x for x in t if x.startswith(PREFIX) and "fet" in x]
            if t[0][:1] not in "xXmM" or not models:
                continue
            m = re.search(r"\bl=(\S+)", line, re.I)
            l_text = m.group(1) if m else "?"
            try:
                l_um = evaluate(l_text, local) if m else None
            except ValueError:
                l_um = None
            key = (f.stem, sub or f.stem, models[0], l_text)
            g = out.setdefault(key, Group(f.stem, sub or f.stem, models[0], l_text, l_um))
            g.instances.append(t[0])
    return list(out.values())


def table(netlist_dir: Path | None = None) -> str:
    # "lvt, L 0.35": whether the group is of the rule's devices; the rule speaks of switches and logic, so a
    # "no" on an analog device (the OTA, the comparator's input pair, a native) is no departure
    rows = ["| cell | subcircuit | model | L (um) | devices | lvt, L 0.35 |", "|---|---|---|---|---|---|"]
    for g in groups(netlist_dir):
        l = (f"{g.l_um:g}" if g.l_um is not None else "?") + ("" if g.l_text == f"{g.l_um:g}" else f" ({g.l_text})")
        inst = " ".join(g.instances) if len(g.instances) <= 8 else f"{' '.join(g.instances[:6])} ... ({len(g.instances)})"
        rows.append(f"| {g.cell} | {g.subckt} | {g.model[len(PREFIX):]} | {l} | {inst} | "
                    f"{'yes' if g.follows else 'no'} |")
    return "\n".join(rows)


if __name__ == "__main__":
    print(table(Path(sys.argv[1]) if len(sys.argv) > 1 else None))
