"""Evidence that each item of the spec's `inventory:` is built, from this run's outputs only (never a
flag typed by hand).  `evaluate(spec, form, view)` gives one line an item:

- view   <cell>/schematic: netlist/<cell>.spice defines `.subckt <cell>` (the LVS source);
         <cell>/drc, <cell>/lvs: build/signoff/<cell>.<kind>.json made from today's layout/ and netlist/
         (its provenance stamp, ceripple/provenance.py) with 0 errors; <cell>/layout: both;
         <cell>/pex: a fresh extraction report and a row of that cell measured on the extracted view in
         this form;
         <cell>/lef: build/signoff/<cell>.lef.json (signoff/lef.sh) made from today's layout with 0
         problems (the spec's pins with their direction and use, the drawn box), and the committed
         views/<cell>.lef byte-identical to the LEF it checked (ceripple/lef.py);
         <cell>/model: a behavioural model of the block's pins, compared with the transistor-level
         block; none is built, and no evidence yet counts one as built;
         <cell>/datasheet: the committed datasheet of this form (docs/datasheet.md for the CI form)
         agrees with this run's figures, or this run writes it (ceripple/datasheet.py);
- bench  a spec row ran it and gave a figure in this form (build/results/<form>/<view>);
- fault  its test, marked `@pytest.mark.fault(name)`, ran in this run and caught the fault
         (tests/conftest.py writes build/evidence/faults/<name>.json; make test / make signoff clear it
         first);
- feature the spec row that measures it exists and gave a figure in this form.
"""
from __future__ import annotations

import json
import re

from ceripple import datasheet, pybench, provenance, specfile
from ceripple.paths import BUILD, ROOT
from ceripple.sim import results_dir

EVIDENCE = BUILD / "evidence"
FAULTS = EVIDENCE / "faults"
SIGNOFF = BUILD / "signoff"


def record_fault(name: str, test: str, caught: bool) -> None:
    """Called by the test session for each test marked fault(name): all its tests must catch it."""
    FAULTS.mkdir(parents=True, exist_ok=True)
    f = FAULTS / f"{name}.json"
    d = json.loads(f.read_text()) if f.is_file() else {"fault": name, "tests": {}}
    d["tests"][test] = bool(caught)
    f.write_text(json.dumps(d, indent=1))


def _results(form, view):
    rdir = results_dir(view, form)
    out = {}
    for f in rdir.glob("*.json") if rdir.is_dir() else []:
        try:
            out[f.stem] = json.loads(f.read_text())
        except ValueError:
            continue
    return out


def _measured(res: dict | None) -> bool:
    """A result with a finite figure at some corner (a NaN or an infinity is no figure)."""
    if not isinstance(res, dict) or not isinstance(res.get("corners"), dict):
        return False
    return any(isinstance(c, dict) and specfile.is_figure(c.get("value")) for c in res["corners"].values())


def _report(cell: str, kind: str) -> tuple[bool, str]:
    """A DRC or LVS report of this run's sources with 0 errors (provenance.read_report reads it)."""
    d, why = provenance.read_report(SIGNOFF / f"{cell}.{kind}.json")
    if why:
        return False, why
    # a report of a smaller form (the CI copy of scbc with 2 units per flying cap) is not the design's
    why = pybench.design_form_reason(d, f"{cell}.{kind}.json")
    if why:
        return False, why
    if d["errors"] != 0:
        return False, f"{kind} {d['errors']} errors"
    return True, f"{kind} 0 errors"


def _view(spec, cell, view, form, results, figures=None, writing=False) -> tuple[bool, str]:
    if view == "schematic":
        f = ROOT / "netlist" / f"{cell}.spice"
        ok = f.is_file() and re.search(rf"^\.subckt\s+{cell}\b", f.read_text(), re.M | re.I) is not None
        return ok, f"netlist/{cell}.spice {'defines' if ok else 'does not define'} .subckt {cell}"
    if view in ("drc", "lvs"):
        return _report(cell, view)
    if view == "layout":
        d, l = _report(cell, "drc"), _report(cell, "lvs")
        return d[0] and l[0], f"{d[1]}; {l[1]}"
    if view == "lef":
        from ceripple import lef
        return lef.view_reason(cell)
    if view == "model":
        # the evidence of a model is a row measuring it against the transistor-level block; no bench
        # does yet, so nothing here can count one as built
        return False, f"no behavioural model of {cell} (DOUT against the two integrated energies, CSDONE, the pin currents)"
    if view == "datasheet":
        if writing:
            return True, f"{provenance._show(datasheet.COMMITTED[form])} written by this run from its figures"
        return datasheet.agree(form, figures, spec)
    if view != "pex":
        return False, f"no evidence rule for the view '{view}' (ceripple/inventory.py)"
    why = provenance.pex_stale_reason(cell)    # the same check that lets sim run the extracted view
    if why:
        return False, why
    pex = _results(form, "pex")
    rows = [r["name"] for r in spec["parameters"] if r["cell"] == cell and _measured(pex.get(r["name"]))]
    return bool(rows), (f"rows on the extracted view: {', '.join(rows)}" if rows
                        else f"no row of {cell} measured on the extracted view in the {form} form")


def evaluate(spec: dict, form: str = "short", view: str = "schematic", figures: dict | None = None,
             writing: bool = False) -> list[tuple[str, str, bool, str]]:
    """[(kind, item, built, evidence)] for every inventory item. figures: this run's {key: (status,
    value)} (check.measured_by_view) the committed datasheet is compared with; writing: this run writes
    the committed datasheet of its form."""
    inv = spec["inventory"]
    results = _results(form, view)
    out = []
    for cell, views in inv["views"].items():
        for v in views:
            out.append(("view", f"{cell}/{v}", *_view(spec, cell, v, form, results, figures, writing)))
    for b in inv["benches"]:
        rows = [r["name"] for r in spec["parameters"] if r["bench"] == b["name"] and _measured(results.get(r["name"]))]
        out.append(("bench", b["name"], bool(rows), f"figures in rows {', '.join(rows)}" if rows
                    else f"no row ran it in the {form} form"))
    for flt in inv["faults"]:
        f = FAULTS / f"{flt['name']}.json"
        tests = json.loads(f.read_text())["tests"] if f.is_file() else {}
        ok = bool(tests) and all(tests.values())
        why = (f"caught by {len(tests)} test(s)" if ok else
               f"not caught by {', '.join(t for t, c in tests.items() if not c)}" if tests else
               "no test of this run proves it caught")
        out.append(("fault", flt["name"], ok, why))
    byname = {r["name"]: r for r in spec["parameters"]}
    for ft in inv["features"]:
        ok = ft["row"] in byname and _measured(results.get(ft["row"]))
        out.append(("feature", ft["name"], ok, f"row {ft['row']} " + ("measured" if ok else
                    "measured nothing" if ft["row"] in byname else "does not exist yet")))
    return out
