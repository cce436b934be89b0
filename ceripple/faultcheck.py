"""Planted faults through the real checker.  Each fault of ceripple.faults.EXPECTED is a copy of its
spec row, run at faults.FAULT_CORNER on the derived netlist; `ceripple sim` runs these copies in the
same batch as the benches (so they share the cores), and tests/test_planted.py compares them.  A fault
is caught when, at every condition, its figure moves against the real design's as EXPECTED predicts,
and, where the real row is not on spec/unmet.yaml, the checker also reads the faulted row FAIL.

    python -m ceripple.faultcheck [PLANT ...] [--form short|full]
"""
from __future__ import annotations

import argparse
import json
import sys

from ceripple import check, faults, sim, specfile, unmet


def moved(plant: str, row: dict, real: dict, faulted: dict) -> tuple[bool, str]:
    """(the fault moved its figure as predicted, why); real/faulted: the runs' METRIC dicts (SI units)."""
    _, metric, rule, k, extra = faults.EXPECTED[plant]
    for who, m in (("real", real), ("faulted", faulted)):
        if metric not in m:
            return False, f"the {who} run printed no METRIC {metric}"
    r, f = real[metric], faulted[metric]
    if rule == "falls":
        ok = r != 0 and f / r <= 1 / k
        return ok, f"{metric}: faulted {f:.4g} vs real {r:.4g} (ratio {f / r if r else float('nan'):.3g}, must be <= 1/{k:g})"
    if rule == "past_limit":
        scale = row.get("scale", 1.0)
        fv, rv = (abs(x * scale) if row.get("abs") else x * scale for x in (f, r))
        f_ok, f_m = specfile.limit_check(row, fv)
        _, r_m = specfile.limit_check(row, rv)
        ok = not f_ok and f_m < r_m
        return ok, (f"{row['name']}: faulted {fv:.4g} {row['unit']} (margin {f_m:.3g}) vs real {rv:.4g} "
                    f"(margin {r_m:.3g}): must be past the limit")
    raise faults.FaultError(f"unknown rule '{rule}' for planted fault {plant}")


def _points(name, form):
    """{condition key: metrics} of row `name` at the fault corner in the last run of `form`, or None."""
    f = sim.results_dir("schematic", form) / f"{name}.json"
    if not f.is_file():
        return None
    pts = json.loads(f.read_text())["corners"].get(faults.FAULT_CORNER, {}).get("points", [])
    return {json.dumps(p["cond"], sort_keys=True): p["metrics"] for p in pts if p["seed"] is None} or None


def _key(cond: dict, drop) -> str:
    return json.dumps({k: v for k, v in cond.items() if k not in drop}, sort_keys=True)


def caught(plants=None, form="short", spec=None, run_missing=True):
    """{plant: (caught, why)}.  Figures come from the last `ceripple sim` of `form` (real rows and fault
    copies); whatever that run did not give is run now, in one parallel batch."""
    spec = spec or specfile.load()
    plants = sorted(plants or faults.EXPECTED)
    listed = unmet.index(unmet.load(None, spec))
    byname = {r["name"]: r for r in spec["parameters"]}
    frows = {p: faults.fault_row(spec, p) for p in plants}
    # the real row copy runs at the fault corner only, whatever the list says of it (ci: false or not)
    reals = {faults.EXPECTED[p][0] for p in plants}
    todo = [r for r in frows.values() if _points(r["name"], form) is None]
    for name in sorted(reals):
        if _points(name, form) is None:
            todo.append(faults.at_fault_corner(byname[name]))
    if todo and run_missing:
        sim.run_rows(todo, form=form, log=lambda *_: None, record_times=False, pdk=spec["pdk"])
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
        st = next((s for r, cs, s, *_ in check.evaluate({**spec, "parameters": [frows[p]]}, "schematic", form)), "?")
        if (row_name, faults.FAULT_CORNER) in listed:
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
