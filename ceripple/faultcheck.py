"""Planted faults through the real checker.  Each fault of ceripple.faults.EXPECTED is a copy of its
spec row, run at faults.FAULT_CORNER on the derived netlist; `ceripple sim` runs these copies in the
same batch as the benches (so they share the cores), and tests/test_planted.py compares them.  A fault
is caught when, at every condition, its figure moves against the real design's as EXPECTED predicts,
and, where the real row is not on spec/unmet.yaml at the faulted run's conditions (an entry covers only
the conditions it lists), the checker also reads the faulted row FAIL. What the batch did not give is
run here into build/fault_results/<form>/, never over a row's result of the batch.

    python -m ceripple.faultcheck [PLANT ...] [--form short|full]
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from ceripple import check, faults, sim, specfile, unmet


def moved(plant: str, row: dict, real: dict, faulted: dict) -> tuple[bool, str]:
    """(the fault moved its figure as predicted, why); real/faulted: the runs' METRIC dicts (SI units)."""
    _, metric, rule, k, extra = faults.EXPECTED[plant]
    for who, m in (("real", real), ("faulted", faulted)):
        if metric not in m:
            return False, f"the {who} run printed no METRIC {metric}"
    r, f = real[metric], faulted[metric]
    for who, v in (("real", r), ("faulted", f)):
        if not specfile.is_figure(v):
            return False, f"{metric}: the {who} figure {v} is not a finite number"
    if rule == "falls":
        # the faulted figure must shrink towards zero on the real one's side: a figure that changes sign
        # (real -0.19, faulted +0.5) has not fallen, whatever the ratio says (nor has one that reads 0)
        same = f * r > 0
        ok = r != 0 and same and f / r <= 1 / k
        return ok, (f"{metric}: faulted {f:.4g} vs real {r:.4g} (ratio {f / r if r else float('nan'):.3g}, must be "
                    f"<= 1/{k:g}, same sign{'' if same else '; the sign is not the real one: not a fall'})")
    if rule == "past_limit":
        scale = row.get("scale", 1.0)
        fv, rv = (abs(x * scale) if row.get("abs") else x * scale for x in (f, r))
        f_ok, f_m = specfile.limit_check(row, fv)
        _, r_m = specfile.limit_check(row, rv)
        ok = not f_ok and f_m < r_m
        return ok, (f"{row['name']}: faulted {fv:.4g} {row['unit']} (margin {f_m:.3g}) vs real {rv:.4g} "
                    f"(margin {r_m:.3g}): must be past the limit")
    raise faults.FaultError(f"unknown rule '{rule}' for planted fault {plant}")


def own_dir(form: str) -> Path:
    """Where the fault check writes the runs it makes itself (build/fault_results/<form>/): never the
    batch's build/results/<form>/schematic, whose row results are the checker's evidence."""
    return sim.BUILD / "fault_results" / form


def _where(name, form):
    """The folder holding row `name`'s figures at the fault corner: the batch's results when its run of
    `form` gave some there, else the fault check's own runs; None when neither did."""
    for d in (sim.results_dir("schematic", form), own_dir(form)):
        f = d / f"{name}.json"
        if not f.is_file():
            continue
        try:
            c = json.loads(f.read_text())["corners"].get(faults.FAULT_CORNER, {})
        except (ValueError, KeyError, AttributeError):
            continue
        if any(p.get("seed") is None for p in c.get("points", [])):
            return d
    return None


def _points(name, form):
    """{condition key: metrics} of row `name` at the fault corner in the last run of `form` (the batch's,
    else the fault check's own), or None."""
    d = _where(name, form)
    if d is None:
        return None
    pts = json.loads((d / f"{name}.json").read_text())["corners"][faults.FAULT_CORNER]["points"]
    return {json.dumps(p["cond"], sort_keys=True): p["metrics"] for p in pts if p["seed"] is None} or None


def _key(cond: dict, drop) -> str:
    return json.dumps({k: v for k, v in cond.items() if k not in drop}, sort_keys=True)


def caught(plants=None, form="short", spec=None, run_missing=True):
    """{plant: (caught, why)}.  Figures come from the last `ceripple sim` of `form` (real rows and fault
    copies); whatever that run did not give is run now, in one parallel batch."""
    spec = spec or specfile.load()
    plants = sorted(plants or faults.EXPECTED)
    listed = unmet.index(unmet.load(None, spec))   # {(row, corner): entry}; an entry covers only its conditions
    byname = {r["name"]: r for r in spec["parameters"]}
    frows = {p: faults.fault_row(spec, p) for p in plants}
    # the real row copy runs at the fault corner only, whatever the list says of it (ci: false or not)
    reals = {faults.EXPECTED[p][0] for p in plants}
    todo = [r for r in frows.values() if _points(r["name"], form) is None]
    for name in sorted(reals):
        if _points(name, form) is None:
            todo.append(faults.at_fault_corner(byname[name]))
    if todo and run_missing:
        # into the fault check's own folder: a re-run of the real row at the fault corner must never
        # replace the batch's result of that row (an errored row would read as measured)
        sim.run_rows(todo, form=form, log=lambda *_: None, record_times=False, pdk=spec["pdk"], outdir=own_dir(form))
    out = {}
    for p in plants:
        row_name, _, _, _, extra = faults.EXPECTED[p]
        real, bad = _points(row_name, form), _points(frows[p]["name"], form)
        if not real or not bad:
            out[p] = (False, f"no figure from the {'real' if not real else 'faulted'} run of {row_name} at "
                             f"{faults.FAULT_CORNER} (see build/results/{form}/schematic)")
            continue
        realk = {_key(json.loads(k), extra): m for k, m in real.items()}
        whys, ok = [], True
        for k, m in bad.items():
            r = realk.get(_key(json.loads(k), extra))
            if r is None:
                ok, why = False, f"no real run at the faulted run's conditions {k}"
            else:
                okk, why = moved(p, byname[row_name], r, m)
                ok = ok and okk
            whys.append(why)
        st = next((s for r, cs, s, *_ in check.evaluate({**spec, "parameters": [frows[p]]}, "schematic", form,
                                                         rdir=_where(frows[p]["name"], form))), "?")
        entry = listed.get((row_name, faults.FAULT_CORNER))
        keys = set(byname[row_name].get("conditions") or {})
        if entry is not None and all(unmet.covers(entry.get("conditions"), {c: v for c, v in json.loads(k).items()
                                                                              if c in keys}) for k in bad):
            whys.append(f"real {row_name} {faults.FAULT_CORNER} is on spec/unmet.yaml")
        elif st != "FAIL":
            ok = False
            whys.append(f"the checker reads the faulted {row_name} as {st}, not FAIL")
        out[p] = (ok, "; ".join(whys))
    return out


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="ceripple.faultcheck")
    p.add_argument("plant", nargs="*", help=f"default: all of {', '.join(sorted(faults.EXPECTED))}")
    p.add_argument("--form", choices=sim.FORMS, default="short")
    a = p.parse_args(argv)
    unknown = set(a.plant) - set(faults.EXPECTED)
    if unknown:
        p.error(f"unknown planted fault {', '.join(sorted(unknown))} (one of {', '.join(sorted(faults.EXPECTED))})")
    res = caught(a.plant or None, a.form)
    for plant, (ok, why) in res.items():
        print(f"{plant}: {'CAUGHT' if ok else 'NOT caught'}: {why}")
    return 0 if all(ok for ok, _ in res.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
