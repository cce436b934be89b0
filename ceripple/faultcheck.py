"""Planted faults through the real checker: a spec row is run on a netlist derived by
ceripple.faults, and the checker's verdict on it is returned with the run's figures.  A fault is
caught when its figure moves against the real design's as ceripple.faults.EXPECTED predicts (and,
where the real row is not on spec/unmet.yaml, when the checker reports the faulted row FAIL).

    python -m ceripple.faultcheck PLANT [--corner tt/27] [--form short|full]
"""
from __future__ import annotations

import argparse
import copy
import json
import sys

from ceripple import check, faults, sim, specfile, unmet


def _row(spec, row_name: str, plant: str | None, corners, extra: dict | None = None) -> dict:
    """A copy of spec row `row_name` limited to `corners`, without Monte Carlo, with `plant` applied and
    the conditions in `extra` ({name: value}) set in both forms."""
    rows = [r for r in spec["parameters"] if r["name"] == row_name]
    if not rows:
        raise specfile.SpecError(f"no spec row named {row_name}")
    row = copy.deepcopy(rows[0])
    row["corners"] = list(corners)
    row["mc"] = False
    for sec in ("conditions", "short"):
        if sec in row or sec == "conditions":
            row[sec] = {**(row.get(sec) or {}), **{k: [float(v)] for k, v in (extra or {}).items()}}
    if plant:
        row["plant"] = plant
        row.setdefault("metric", row_name)   # the bench prints the real row's name
        row["name"] = f"{row_name}__{plant}"
    return row


def runs_many(cases, corners=("tt/27",), form="short", spec=None):
    """[{corner: {"status", "value", "note", "metrics"}}], one per case (row, plant, extra conditions),
    run in one parallel batch; "metrics" is the METRIC dict of the corner's one run (None if it gave none)."""
    spec = spec or specfile.load()
    rows = [_row(spec, row_name, plant, corners, extra) for row_name, plant, extra in cases]
    out = sim.run_rows(rows, form=form, log=lambda *_: None, record_times=False) if rows else {}
    res = []
    for row in rows:
        per = {}
        for r, cs, st, v, m, mc, note in check.evaluate({**spec, "parameters": [row]}, "schematic", form):
            pts = out.get(row["name"], {}).get("corners", {}).get(cs, {}).get("points", [])
            if len(pts) > 1:
                raise specfile.SpecError(f"{row['name']} {cs}: a planted fault is compared on one run, got {len(pts)}")
            per[cs] = {"status": st, "value": v, "note": note, "metrics": pts[0]["metrics"] if pts else None}
        res.append(per)
    return res


def real_metrics(spec, row_name, corner="tt/27", form="short"):
    """The real design's METRICs of `row_name` at `corner` from the last run of that form (make test /
    make signoff run the benches first); runs it now if that run did not give it.  One run expected."""
    f = sim.results_dir("schematic", form) / f"{row_name}.json"
    if f.is_file():
        pts = json.loads(f.read_text())["corners"].get(corner, {}).get("points", [])
        pts = [p for p in pts if p["seed"] is None]
        if len(pts) == 1:
            return pts[0]["metrics"]
    got = runs_many([(row_name, None, None)], (corner,), form, spec)[0][corner]
    if got["metrics"] is None:
        raise specfile.SpecError(f"real design: {row_name} at {corner} gave no figure: {got['note']}")
    return got["metrics"]


def extra_conditions(plant, real: dict) -> dict:
    """The faulted run's extra conditions; "real" takes the real design's figure (the start-up time,
    rounded up to 0.1 ms, is the faulted run's window)."""
    _, _, _, _, extra = faults.EXPECTED[plant]
    out = {}
    for k, v in extra.items():
        if v == "real" and k == "TWIN":
            t = real["coldstart_time"]
            if not 0 < t < 1:
                raise specfile.SpecError(f"real design did not start (coldstart_time {t}): no window to compare at")
            out[k] = round(-(-t // 1e-4) * 1e-4, 6)
        else:
            out[k] = v
    return out


def caught(plants, corner="tt/27", form="short", spec=None):
    """{plant: (caught, why)}: every plant in one parallel batch, each against the real design."""
    spec = spec or specfile.load()
    listed = unmet.index(unmet.load(None, spec))
    rows = {r["name"]: r for r in spec["parameters"]}
    cases, real = [], {}
    for p in plants:
        row_name = faults.EXPECTED[p][0]
        real[p] = real_metrics(spec, row_name, corner, form)
        cases.append((row_name, p, extra_conditions(p, real[p])))
    got = runs_many(cases, (corner,), form, spec)
    out = {}
    for (row_name, p, _), per in zip(cases, got):
        g = per[corner]
        metric = faults.EXPECTED[p][1]
        if g["metrics"] is None or metric not in g["metrics"]:
            out[p] = (False, f"faulted run gave no {metric}: {g['note']}")
            continue
        ok, why = faults.moved(p, rows[row_name], real[p].get(metric, real[p].get(row_name)), g["metrics"][metric])
        if ok and (row_name, corner) not in listed and g["status"] != "FAIL":
            ok, why = False, f"{why}; but the checker reads the faulted {row_name} as {g['status']}, not FAIL"
        out[p] = (ok, why + ("" if (row_name, corner) not in listed else f" [real {row_name} {corner} is on spec/unmet.yaml]"))
    return out


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="ceripple.faultcheck")
    p.add_argument("plant", nargs="+", choices=sorted(faults.EXPECTED))
    p.add_argument("--corner", default="tt/27")
    p.add_argument("--form", choices=sim.FORMS, default="short")
    a = p.parse_args(argv)
    res = caught(a.plant, a.corner, a.form)
    for plant, (ok, why) in res.items():
        print(f"{plant}: {'CAUGHT' if ok else 'NOT caught'}: {why}")
    return 0 if all(ok for ok, _ in res.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
