"""Read one cell's schematic (netlist/<cell>.spice + netlist/params.spice) into a flat device list.

The layout scripts and the area estimate take every size from here, so a size is written only in
the netlist.      python3 -m ceripple.netlist CELL          -> JSON on stdout
"""
from __future__ import annotations

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
       "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_03v3_nvt")
CAP = ("sky130_fd_pr__cap_mim_m3_1",)


class NetlistError(SystemExit):
    """A netlist the flattener cannot read (a SystemExit so the layout scripts stop with its line)."""


def read_params(text: str, params: dict | None = None) -> dict:
    """.param lines of a netlist evaluated in order (later names may use earlier ones)."""
    params = dict(params or {})
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                params[k] = evaluate(v, params)
    return params


def evaluate(v: str, params: dict) -> float:
    expr = v.strip("{}'")
    try:
        return float(expr)
    except ValueError:
        try:
            return float(eval(expr, {"__builtins__": {}}, params))
        except Exception:
            raise ValueError(f"cannot evaluate '{v}' with the netlist's parameters")
FINGER_W_MAX = 10.0   # um: wider devices are split into nf equal fingers


def logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


PROP = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def subckts(lines: list[str], kinds: str = "xX") -> dict[str, dict]:
    """name -> {ports, defaults, body} of every .subckt in `lines` (logical lines); body: the element lines
    whose first letter is in `kinds` (instances by default)."""
    subs, cur = {}, None
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            toks = line.split()
            cur = toks[1]
            subs[cur] = {"ports": [t for t in toks[2:] if "=" not in t],
                         "defaults": dict(PROP.findall(" ".join(t for t in toks[2:] if "=" in t))), "body": []}
        elif low.startswith(".ends"):
            cur = None
        elif cur and line[0] in kinds:
            subs[cur]["body"].append(line)
    return subs


def read_cell(cell: str, netlist_dir: Path | None = None) -> dict:
    """Flat device list of CELL: instances of the file's own subcircuits are expanded
    (hierarchical names joined by '/', subcircuit parameters passed down)."""
    nd = netlist_dir or Path(os.environ.get("CERIPPLE_NETLIST_DIR", ROOT / "netlist"))
    path = nd / f"{cell}.spice"
    if not path.is_file():
        raise NetlistError(f"netlist: {path} not found")
    params = read_params((nd / "params.spice").read_text()) if (nd / "params.spice").is_file() else {}
    lines = logical_lines(path.read_text())
    params = read_params("\n".join(l for l in lines if l.lower().startswith(".param")), params)
    subs = subckts(lines)
    if cell not in subs:
        raise NetlistError(f"netlist: no .subckt {cell} in {path}")
    devices: list[dict] = []

    def expand(name, netmap, prefix, scope, depth=0):
        if depth > 20:
            raise NetlistError(f"netlist: subcircuit recursion through {name}")
        for line in subs[name]["body"]:
            props = {k.lower(): evaluate(v, scope) for k, v in PROP.findall(line)}
            head = PROP.sub("", line).split()
            iname, nets, model = head[0], head[1:-1], head[-1]
            gnets = [netmap.get(n, prefix + n) for n in nets]
            mult = int(round(props.get("m", props.get("mf", 1))))  # m is what ngspice multiplies by; mf mirrors it for LVS
            full = prefix + iname
            if model in subs:
                sub = subs[model]
                inner = dict(scope)
                for k, v in sub["defaults"].items():
                    inner[k] = evaluate(v, scope)
                for k, v in PROP.findall(line):
                    inner[k] = evaluate(v, scope)
                # m= on a subcircuit: that many parallel copies, as ngspice multiplies its devices; but a
                # subcircuit that declares m itself (scbc_and2 ... m=1, W={0.84*m}) takes it as its own
                # sizing parameter and ngspice draws one copy at that size (tests/test_netlist_twin.py holds
                # this reading to ngspice's own expanded listing)
                copies = 1 if "m" in {k.lower() for k in sub["defaults"]} else mult
                for i in range(copies):
                    tag = f"[{i}]" if copies > 1 else ""
                    inner_map = dict(zip(sub["ports"], gnets))
                    expand(model, inner_map, full + tag + "/", inner, depth + 1)
            elif model in MOS:
                d, g, s_, b = gnets
                w, l = props["w"], props["l"]
                nf = int(props.get("nf", 0)) or max(1, int(-(-w // FINGER_W_MAX)))
                devices.append({"name": full, "model": model, "kind": "pfet" if "pfet" in model else "nfet",
                                "nets": {"d": d, "g": g, "s": s_, "b": b}, "w": w, "l": l, "nf": nf, "m": mult})
            elif model in CAP:
                c0, c1 = gnets
                devices.append({"name": full, "model": model, "kind": "cap", "nets": {"top": c0, "bot": c1},
                                "w": props["w"], "l": props["l"], "m": mult})
            else:
                raise NetlistError(f"netlist: {cell}: device {full} model {model} has no layout generator here")

    ports = subs[cell]["ports"]
    expand(cell, {p: p for p in ports}, "", params)
    return {"cell": cell, "ports": ports, "devices": devices}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: netlist.py CELL")
    json.dump(read_cell(sys.argv[1]), sys.stdout, indent=1)
