"""Rows measured by a Python check rather than an ngspice bench: the area estimate from the
netlists (until the top layout exists), and DRC/LVS results written by signoff/ scripts."""
from __future__ import annotations

import json
import time
from pathlib import Path

from ceripple import provenance
from ceripple.netlist import NetlistError, evaluate, read_cell, read_params  # noqa: F401 (re-exported)
from ceripple.spice import BUILD, ROOT

CELLS = ("scbc", "monitor", "comparator", "coldstart")
MIM_HALO = 1.5        # um added to each side pitch: capm-to-capm spacing 0.84 um + m3 enclosure
DEV_PAD_W, DEV_PAD_L = 0.9, 1.2   # um: diffusion contacts / spacing around a transistor
ROUTING = 1.4         # routing and well overhead on transistor area
SIGNOFF = BUILD / "signoff"


def device_areas(cell: str) -> tuple[float, float]:
    """(MiM footprint, transistor footprint) in um^2 of one cell, from its flattened schematic."""
    mim = mos = 0.0
    for d in read_cell(cell)["devices"]:
        if d["kind"] == "cap":
            mim += d["m"] * (d["w"] + MIM_HALO) * (d["l"] + MIM_HALO)
        else:
            mos += d["m"] * (d["w"] + DEV_PAD_W * d["nf"]) * (d["l"] + DEV_PAD_L) * ROUTING
    return mim, mos


def area_row(row, view):
    res = {"row": row["name"], "view": view, "corners": {}, "errors": []}
    per, total, missing = {}, 0.0, []
    for cell in CELLS:
        f = ROOT / "netlist" / f"{cell}.spice"
        if not f.is_file():
            missing.append(cell)
            continue
        placed = BUILD / "layout" / f"{cell}.place.json"
        if placed.is_file():  # a drawn layout beats the estimate: its bounding box
            d = json.loads(placed.read_text())
            x0, y0, x1, y1 = d["bbox"]
            a = (x1 - x0) * (y1 - y0) / d["units_per_um"] ** 2
            per[cell] = {"layout_um2": a}
            total += a
            continue
        try:
            mim, mos = device_areas(cell)
        except NetlistError as e:
            res["errors"].append(str(e))
            continue
        per[cell] = {"mim_um2": mim, "mos_um2": mos, "estimate": True}
        total += mim + mos
    if missing:
        res["errors"].append(f"netlists missing for {', '.join(missing)}: area incomplete")
    else:
        res["corners"]["tt/27"] = {"value": total * 1e-6, "points": [{"cond": {}, "seed": None,
                                   "metrics": {"area": total * 1e-6}, "cells": per}]}
    return res


def signoff_row(row, view):
    """DRC/LVS: the sum of errors over the cells the signoff scripts reported; None when no
    report exists (NOT MEASURED). A report that is unreadable or stale (ceripple/provenance.py: made
    from other layout/ or netlist/ files, or the files it checked have changed) is not counted: its
    reason goes into the result's errors ("tt/27: ..."), and the row then has no value."""
    kind = row["bench"].split(":", 1)[1]
    reports = sorted(SIGNOFF.glob(f"*.{kind}.json")) if SIGNOFF.is_dir() else []
    if not reports:
        return None
    pts, errs = [], []
    for r in reports:
        d, why = provenance.read_report(r)
        if why:
            errs.append(f"tt/27: {why}")
            continue
        pts.append({"cond": {"cell": d["cell"]}, "seed": None, "metrics": {row["name"]: d["errors"]},
                    "report": d.get("report")})
    res = {"row": row["name"], "view": view, "errors": errs, "corners": {}}
    if not errs:
        total = sum(p["metrics"][row["name"]] for p in pts)
        res["corners"]["tt/27"] = {"value": total, "points": pts}
    return res


def run(row, view):
    kind = row["bench"]
    if kind == "py:area":
        return area_row(row, view)
    if kind.startswith("signoff:"):
        return signoff_row(row, view)
    raise ValueError(f"{row['name']}: unknown python bench '{kind}'")
