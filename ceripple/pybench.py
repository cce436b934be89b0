"""Rows measured by a Python check rather than an ngspice bench: the area estimate from the
netlists (until the top layout exists), and DRC/LVS results written by signoff/ scripts."""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

from ceripple.spice import BUILD, ROOT

CELLS = ("scbc", "monitor", "comparator", "coldstart")
MIM_HALO = 1.5        # um added to each side pitch: capm-to-capm spacing 0.84 um + m3 enclosure
DEV_PAD_W, DEV_PAD_L = 0.9, 1.2   # um: diffusion contacts / spacing around a transistor
ROUTING = 1.4         # routing and well overhead on transistor area
SIGNOFF = BUILD / "signoff"


def read_params(text: str, params: dict | None = None) -> dict:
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


def device_areas(text: str, params: dict) -> tuple[float, float]:
    """(MiM footprint, transistor footprint) in um^2 of one netlist's devices, counted flat
    per subcircuit definition (instances of own subcircuits multiply their contents)."""
    subckts, cur, top = {}, None, []
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            cur = line.split()[1]
            subckts[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif cur and line[:1] in "xXmM":
            subckts[cur].append(line)

    def area_of(name, seen=()):
        mim = mos = 0.0
        local = dict(params)
        for line in subckts.get(name, []):
            toks = line.split()
            props = {k.lower(): evaluate(v, local) for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line)}
            mult = props.get("mf", 1) * props.get("m", 1)
            model = next((t for t in toks[1:] if "=" not in t and (t.startswith("sky130") or t in subckts)), None)
            if model is None:
                continue
            if "cap_mim" in model:
                mim += mult * (props["w"] + MIM_HALO) * (props["l"] + MIM_HALO)
            elif model.startswith("sky130_fd_pr__") and "w" in props:
                mos += mult * (props["w"] + DEV_PAD_W) * (props["l"] + DEV_PAD_L) * ROUTING
            elif model in subckts and model not in seen:
                a, b = area_of(model, seen + (name,))
                mim, mos = mim + mult * a, mos + mult * b
        return mim, mos

    used = {t for lines in subckts.values() for l in lines for t in l.split() if t in subckts}
    tops = [s for s in subckts if s not in used]
    mim = mos = 0.0
    for s in tops:
        a, b = area_of(s)
        mim, mos = mim + a, mos + b
    return mim, mos


def area_row(row, view):
    params = read_params((ROOT / "netlist" / "params.spice").read_text())
    res = {"row": row["name"], "view": view, "corners": {}, "errors": []}
    per, total, missing = {}, 0.0, []
    for cell in CELLS:
        f = ROOT / "netlist" / f"{cell}.spice"
        if not f.is_file():
            missing.append(cell)
            continue
        mim, mos = device_areas(f.read_text(), params)
        per[cell] = {"mim_um2": mim, "mos_um2": mos}
        total += mim + mos
    if missing:
        res["errors"].append(f"netlists missing for {', '.join(missing)}: area incomplete")
    else:
        res["corners"]["tt/27"] = {"value": total * 1e-6, "points": [{"cond": {}, "seed": None,
                                   "metrics": {"area": total * 1e-6}, "cells": per}]}
    return res


def signoff_row(row, view):
    """DRC/LVS: the sum of errors over the cells the signoff scripts reported; None when no
    report exists (NOT MEASURED)."""
    kind = row["bench"].split(":", 1)[1]
    reports = sorted(SIGNOFF.glob(f"*.{kind}.json")) if SIGNOFF.is_dir() else []
    if not reports:
        return None
    pts, errs = [], []
    for r in reports:
        d = json.loads(r.read_text())
        pts.append({"cond": {"cell": d["cell"]}, "seed": None, "metrics": {row["name"]: d["errors"]},
                    "report": d.get("report")})
    total = sum(p["metrics"][row["name"]] for p in pts)
    return {"row": row["name"], "view": view, "errors": errs,
            "corners": {"tt/27": {"value": total, "points": pts}}}


def run(row, view):
    kind = row["bench"]
    if kind == "py:area":
        return area_row(row, view)
    if kind.startswith("signoff:"):
        return signoff_row(row, view)
    raise ValueError(f"{row['name']}: unknown python bench '{kind}'")
