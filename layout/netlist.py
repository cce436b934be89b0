"""Read one cell's schematic (netlist/<cell>.spice + netlist/params.spice) into a device list.

The layout scripts take every size from here, so a size is written only in the netlist.
    python3 layout/netlist.py CELL          -> JSON on stdout
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ceripple.pybench import evaluate, read_params  # noqa: E402

MOS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
       "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
CAP = ("sky130_fd_pr__cap_mim_m3_1",)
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


def read_cell(cell: str, netlist_dir: Path | None = None) -> dict:
    nd = netlist_dir or ROOT / "netlist"
    path = nd / f"{cell}.spice"
    if not path.is_file():
        raise SystemExit(f"netlist: {path} not found")
    params = read_params((nd / "params.spice").read_text()) if (nd / "params.spice").is_file() else {}
    lines = logical_lines(path.read_text())
    params = read_params("\n".join(l for l in lines if l.lower().startswith(".param")), params)
    ports, devices, inside = None, [], False
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            toks = line.split()
            inside = toks[1] == cell
            if inside:
                ports = [t for t in toks[2:] if "=" not in t]
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside or line[0] not in "xX":
            continue
        # "name=value" with value possibly {expr with spaces}
        props = {k.lower(): evaluate(v, params)
                 for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", line)}
        head = re.sub(r"\w+\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", "", line).split()
        name, nets, model = head[0], head[1:-1], head[-1]
        mult = int(round(props.get("m", 1) * props.get("mf", 1)))
        if model in MOS:
            d, g, s, b = nets
            w, l = props["w"], props["l"]
            nf = int(props.get("nf", 0)) or max(1, int(-(-w // FINGER_W_MAX)))
            devices.append({"name": name, "model": model, "kind": "pfet" if "pfet" in model else "nfet",
                            "nets": {"d": d, "g": g, "s": s, "b": b},
                            "w": w, "l": l, "nf": nf, "m": mult})
        elif model in CAP:
            c0, c1 = nets
            devices.append({"name": name, "model": model, "kind": "cap",
                            "nets": {"top": c0, "bot": c1}, "w": props["w"], "l": props["l"], "m": mult})
        else:
            raise SystemExit(f"netlist: {cell}: device {name} model {model} has no layout generator here")
    if ports is None:
        raise SystemExit(f"netlist: no .subckt {cell} in {path}")
    return {"cell": cell, "ports": ports, "devices": devices}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: netlist.py CELL")
    json.dump(read_cell(sys.argv[1]), sys.stdout, indent=1)
