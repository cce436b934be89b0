"""Rows measured by a Python check rather than an ngspice bench: the area estimate from the
netlists (until the top layout exists), and DRC/LVS results written by signoff/ scripts."""
from __future__ import annotations

import json
import os
import time
from pathlib import Path

from ceripple import forms, provenance
from ceripple.netlist import NetlistError, evaluate, read_cell, read_params  # noqa: F401 (re-exported)
from ceripple.spice import BUILD, ROOT

CELLS = ("scbc", "monitor", "comparator", "coldstart")
MIM_HALO = 1.5        # um added to each side pitch: capm-to-capm spacing 0.84 um + m3 enclosure
DEV_PAD_W, DEV_PAD_L = 0.9, 1.2   # um: diffusion contacts / spacing around a transistor
ROUTING = 1.4         # routing and well overhead on transistor area
SIGNOFF = BUILD / "signoff"
LAYOUT = BUILD / "layout"


def device_areas(cell: str) -> tuple[float, float]:
    """(MiM footprint, transistor footprint) in um^2 of one cell, from its flattened schematic (the
    design's netlist/, whatever CERIPPLE_NETLIST_DIR says)."""
    mim = mos = 0.0
    for d in read_cell(cell, forms.DESIGN_NETLIST)["devices"]:
        if d["kind"] == "cap":
            mim += d["m"] * (d["w"] + MIM_HALO) * (d["l"] + MIM_HALO)
        else:
            mos += d["m"] * (d["w"] + DEV_PAD_W * d["nf"]) * (d["l"] + DEV_PAD_L) * ROUTING
    return mim, mos


def drawn_area(cell: str) -> tuple[float | None, str | None]:
    """(bounding-box area in um^2, None) of the design's drawn layout of `cell` (build/layout/CELL.place.json),
    or (None, why not). Only a layout of the full form counts: a place.json that records another netlist
    folder or other parameters, or draws another number of MiM units than the design's netlist/ (a small
    form's layout), is not the design's (ceripple/forms.py layout_mismatch)."""
    placed = LAYOUT / f"{cell}.place.json"
    if not placed.is_file():
        return None, None
    try:
        d = json.loads(placed.read_text())
        x0, y0, x1, y1 = d["bbox"]
        a = (x1 - x0) * (y1 - y0) / d["units_per_um"] ** 2
    except (OSError, ValueError, KeyError, TypeError, ZeroDivisionError) as e:
        return None, f"{placed.relative_to(ROOT) if placed.is_relative_to(ROOT) else placed} unreadable ({e})"
    why = forms.layout_mismatch(cell, d, forms.DESIGN_NETLIST)
    return (None, f"{why}: not the design's layout") if why else (a, None)


def area_row(row, view):
    """The block's area: the drawn top (ceripple) bounding box of the design's form where it exists, else
    the sum over the cells (each its drawn box, or its netlist estimate); the cells' figures are kept
    beside it in the point."""
    res = {"row": row["name"], "view": view, "corners": {}, "errors": []}
    per, total, missing = {}, 0.0, []
    for cell in CELLS:
        f = ROOT / "netlist" / f"{cell}.spice"
        if not f.is_file():
            missing.append(cell)
            continue
        a, why = drawn_area(cell)
        if a is not None:  # a drawn layout of the design beats the estimate: its bounding box
            per[cell] = {"layout_um2": a}
            total += a
            continue
        try:
            mim, mos = device_areas(cell)
        except NetlistError as e:
            res["errors"].append(str(e))
            continue
        per[cell] = {"mim_um2": mim, "mos_um2": mos, "estimate": True}
        if why:
            per[cell]["layout_refused"] = why
        total += mim + mos
    top, why = drawn_area("ceripple") if (ROOT / "netlist" / "ceripple.spice").is_file() else (None, None)
    if top is not None:
        per["ceripple"] = {"layout_um2": top, "sum_of_cells_um2": total}
        total = top
    elif why:
        per["ceripple"] = {"layout_refused": why}
    if missing:
        res["errors"].append(f"netlists missing for {', '.join(missing)}: area incomplete")
    else:
        res["corners"]["tt/27"] = {"value": total * 1e-6, "points": [{"cond": {}, "seed": None,
                                   "metrics": {"area": total * 1e-6}, "cells": per}]}
    return res


def design_form_reason(d: dict, where: str) -> str | None:
    """None when a fresh sign-off report is of the design's netlist (form "full", netlist/); else one line.
    A report of a smaller form (build/forms/<form>/, ceripple/forms.py) or of a netlist tried elsewhere is
    not the design's result. A report that does not name its form is the design's only while no other
    netlist folder is in use (CERIPPLE_NETLIST_DIR unset or netlist/): its fresh stamp then proves it, since
    a report made with another folder hashes that folder into its sources_sha (ceripple/provenance.py)."""
    form, nd = d.get("form"), d.get("netlist_dir")
    if form is None and nd is None:
        alt = os.environ.get("CERIPPLE_NETLIST_DIR")
        if alt and forms.which(alt) != "full":
            return (f"{where} does not say which form and netlist folder it was made from, and CERIPPLE_NETLIST_DIR "
                    f"names {alt}: not counted as the design's (re-run its sign-off script)")
        return None
    if form is None or nd is None:
        return f"{where} names its form or its netlist folder but not both (re-run its sign-off script)"
    if form != "full" or forms.which(nd) != "full":
        shown = form if form != "full" else forms.which(nd)
        return (f"{where} is a report of the {shown} form (netlist {nd}), not of the design's netlist/: "
                f"not counted (the design's reports are the full form's)")
    return None


def signoff_row(row, view):
    """DRC/LVS: the sum of errors over the cells the signoff scripts reported; None when no
    report exists (NOT MEASURED). A report that is unreadable or stale (ceripple/provenance.py: made
    from other layout/ or netlist/ files, or the files it checked have changed) is not counted: its
    reason goes into the result's errors ("tt/27: ..."), and the row then has no value. The same holds
    for a report that is not of the design's netlist (a small form's, ceripple/forms.py): only full-form
    reports are the design's."""
    kind = row["bench"].split(":", 1)[1]
    reports = sorted(SIGNOFF.glob(f"*.{kind}.json")) if SIGNOFF.is_dir() else []
    if not reports:
        return None
    pts, errs = [], []
    for r in reports:
        d, why = provenance.read_report(r)
        if not why:
            try:
                where = r.relative_to(ROOT).as_posix()
            except ValueError:
                where = str(r)
            why = design_form_reason(d, where)
        if why:
            errs.append(f"tt/27: {why}")
            continue
        pts.append({"cond": {"cell": d["cell"]}, "seed": None, "metrics": {row["name"]: d["errors"]},
                    "report": d.get("report"), "form": d.get("form", "full"), "netlist_dir": d.get("netlist_dir", "netlist")})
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
