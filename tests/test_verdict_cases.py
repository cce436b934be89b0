"""One item just past its limit while the rest pass, generated from the spec (never typed per row).

For every row and every check that spans several items (corners, conditions, Monte Carlo seeds, the
cells of the DRC/LVS rows), synthetic results put exactly one item 0.1 % of the limit beyond it (one count
for a count limit) with every other item inside: the row must FAIL and the checker must exit non-zero;
the same item just inside: the row PASSes and the checker exits 0. Both sides of an |x| row, a strict
limit at the limit itself, and each other term of the verdict (ERROR, NOT MEASURED, listed but passing,
an inventory item not built and not listed) are generated the same way."""
from __future__ import annotations

import itertools
import json
import statistics
import time
from argparse import Namespace

import numpy as np
import pytest
import yaml

from ceripple import check, inventory, provenance, pybench, sim, specfile

SPEC = specfile.load()
COUNT_UNITS = {"count", "errors", "1=correct"}
NO_INVENTORY = {"views": {}, "benches": [], "faults": [], "features": []}
SIM_ROWS = [r for r in SPEC["parameters"] if not r["bench"].startswith(("py:", "signoff:"))]
PY_ROWS = [r for r in SPEC["parameters"] if r["bench"] == "py:area"]
SIGNOFF_ROWS = [r for r in SPEC["parameters"] if r["bench"].startswith("signoff:")]


def _grid(d):
    keys = list(d or {})
    return [dict(zip(keys, v)) for v in itertools.product(*(d[k] for k in keys))] or [{}]


def items(row):
    """[(corner, cond, seed)] of the row's full form."""
    mc = row.get("mc") or {}
    out = []
    for cs in row["corners"]:
        seeds = [sim.MC_SEED_BASE + i for i in range(mc.get("seeds", 0))] if cs in mc.get("corners", []) else []
        for cond in _grid(row.get("conditions")):
            for seed in seeds or [None]:
                out.append((cs, cond, seed))
    return out


def sides(row):
    """[(side, value just past, value just inside)] in the row's unit, for each limit of the row."""
    lim, count = row["spec"], row["unit"] in COUNT_UNITS
    out = []
    if "maximum" in lim:
        m = lim["maximum"]
        past = m + 1 if count else m + 0.001 * abs(m)
        inside = (m - 1 if lim.get("strict") else m) if count else m - 0.001 * abs(m)
        out.append(("max", past, inside))
    if "minimum" in lim:
        m = lim["minimum"]
        past = m - 1 if count else m - 0.001 * abs(m)
        inside = (m + 1 if lim.get("strict") else m) if count else m + 0.001 * abs(m)
        out.append(("min", past, inside))
    return out


def comfortable(row):
    """A value well inside every limit of the row."""
    lim = row["spec"]
    if "maximum" in lim and "minimum" in lim:
        return (lim["maximum"] + lim["minimum"]) / 2
    if "maximum" in lim:
        return lim["maximum"] / 2 if lim["maximum"] > 0 else lim["maximum"] - (0 if not lim.get("strict") else 1)
    return lim["minimum"] * 2 if lim["minimum"] > 0 else lim["minimum"] + 1


def _fit_points(target, n):
    """x, y whose straight-line fit deviates by `target` %FS at its worst (one point bent), on a transfer
    of the design's size (0.1-9.4 uW delivered, 2e4 V/W: well above the row's min_slope)."""
    x = np.linspace(0.1e-6, 9.4e-6, n)

    def dev(d):
        y = 2e4 * x
        y[n // 2] += d
        a, b = np.polyfit(x, y, 1)
        return float(np.max(np.abs(y - (a * x + b))) / np.ptp(y) * 100), y
    lo, hi = 0.0, 1.0
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if dev(mid)[0] < target else (lo, mid)
    return x, dev((lo + hi) / 2)[1]


def _stats(seed):
    """What ceripple sim records of each run (its ngspice run's CPU seconds and seed): the full form's
    checker asks every point for it."""
    return {"stats": {"cpu_s": 1.0, "accepted": 100, "seed": seed}}


def results(row, value_at):
    """The row's results JSON as ceripple sim writes it; value_at(corner, cond, seed) -> value in the
    row's unit (None: that run errored). A fit row takes a per-corner value (its items are corners); a
    sigma row a per-corner sigma made from its seeds."""
    metric, scale = row.get("metric", row["name"]), row.get("scale", 1.0)
    res = {"row": row["name"], "view": "schematic", "form": "full", "corners": {}, "errors": [], "time": time.time()}
    by = {}
    for cs, cond, seed in items(row):
        by.setdefault(cs, []).append((cond, seed))
    for cs, its in by.items():
        pts = []
        if "fit" in row:
            v = value_at(cs, None, None)
            if v is None:
                res["errors"].append(f"{cs} {{}} seed=None: synthetic error")
                continue
            x, y = _fit_points(v, len(its))
            pts = [{"cond": c, "seed": s, "metrics": {row["fit"]["x"]: float(xi), row["fit"]["y"]: float(yi)}, **_stats(s)}
                   for (c, s), xi, yi in zip(its, x, y)]
        elif row.get("reduce") == "sigma":
            v = value_at(cs, None, None)
            if v is None:
                res["errors"].append(f"{cs} {its[0][0]} seed={its[0][1]}: synthetic error")
                continue
            base = [(-1) ** i for i in range(len(its))]
            k = v / statistics.stdev(base)
            pts = [{"cond": c, "seed": s, "metrics": {metric: b * k / scale}, **_stats(s)} for (c, s), b in zip(its, base)]
        else:
            for c, s in its:
                v = value_at(cs, c, s)
                if v is None:
                    res["errors"].append(f"{cs} {c} seed={s}: synthetic error")
                    continue
                pts.append({"cond": c, "seed": s, "metrics": {metric: v / scale}, **_stats(s)})
        if pts and not any(e.startswith(cs + " ") for e in res["errors"]):
            res["corners"][cs] = {**sim.reduce_row(row, pts), "points": pts}
    return res


@pytest.fixture
def run(tmp_path, monkeypatch):
    """run(row, results, entries=()) -> (checker exit code, {corner: verdict}); run.status: {corner: the
    measurement's own status (PASS, FAIL, ERROR, NOT MEASURED)} of the last call."""
    monkeypatch.setattr(check, "results_dir", lambda view, form="short": tmp_path)

    def _run(row, res, entries=()):
        (tmp_path / f"{row['name']}.json").write_text(json.dumps(res))
        spec = {**SPEC, "parameters": [row], "inventory": NO_INVENTORY}
        f, u = tmp_path / "spec.yaml", tmp_path / "unmet.yaml"
        f.write_text(yaml.safe_dump(spec))
        u.write_text(yaml.safe_dump({"unmet": list(entries)}))
        rc = check.main(Namespace(spec=str(f), unmet=str(u), view="schematic", form="full", datasheet=""))
        raw = check.evaluate(spec, "schematic", "full")
        _run.status = {cs: st for _, cs, st, *_ in raw}
        vd = {cs: v for _, cs, v, *_ in check.verdicts(raw, [dict(e, kind="row", ci=True) for e in entries], "full")}
        return rc, vd
    return _run


def _item_ids(row):
    its = items(row)
    if "fit" in row or row.get("reduce") == "sigma":
        return [(cs, None, None) for cs in row["corners"]]
    # every corner, and in each the first and the last condition/seed
    out = []
    for cs in row["corners"]:
        mine = [i for i in its if i[0] == cs]
        out += [mine[0]] + ([mine[-1]] if len(mine) > 1 else [])
    return out


def _cases():
    out = []
    for r in SIM_ROWS:
        for item in _item_ids(r):
            for side, past, inside in sides(r):
                for sign in (("+", "-") if r.get("abs") else ("+",)):
                    out.append(pytest.param(r, item, (side, past, inside, sign),
                                            id=f"{r['name']}-{item[0]}-{json.dumps(item[1])}-{item[2]}-{side}{sign}"))
    return out


CASES = _cases()


@pytest.mark.parametrize("row, item, side", CASES)
def test_one_item_just_past_fails_and_just_inside_passes(run, row, item, side):
    name, past, inside, sign = side
    k = -1 if sign == "-" else 1
    ok = comfortable(row)

    def at(v):
        return lambda cs, c, s: k * v if (cs, c, s) == item or ("fit" in row or row.get("reduce") == "sigma") and cs == item[0] else ok
    rc, vd = run(row, results(row, at(past)))
    assert rc == 1 and vd[item[0]] == "FAIL", (vd, past)
    assert all(v == "PASS" for cs, v in vd.items() if cs != item[0]), vd
    rc, vd = run(row, results(row, at(inside)))
    assert rc == 0 and set(vd.values()) == {"PASS"}, (vd, inside)


@pytest.mark.parametrize("row", [r for r in SPEC["parameters"] if r["spec"].get("strict")] or [None])
def test_strict_limit_fails_at_the_limit_itself(run, row):
    assert row is not None, "the spec has no strict limit ('<': equal fails) to test"
    lim = row["spec"].get("maximum", row["spec"].get("minimum"))
    assert specfile.limit_check(row, lim)[0] is False
    assert specfile.limit_check(row, lim * (0.999 if "maximum" in row["spec"] else 1.001))[0] is True


@pytest.mark.parametrize("row", SIM_ROWS, ids=lambda r: r["name"])
def test_each_other_term_of_the_verdict_fails(run, row):
    ok = comfortable(row)
    first = _item_ids(row)[0]
    # ERROR: one run of one corner gave no figure, every other run passes
    rc, vd = run(row, results(row, lambda cs, c, s: None if (cs, c, s) == first or
                              (("fit" in row or row.get("reduce") == "sigma") and cs == first[0]) else ok))
    assert rc == 1 and vd[first[0]] == "FAIL" and run.status[first[0]] == "ERROR", (vd, run.status)
    assert all(v == "PASS" for cs, v in vd.items() if cs != first[0]), vd
    # NOT MEASURED: one corner missing
    res = results(row, lambda cs, c, s: ok)
    del res["corners"][first[0]]
    rc, vd = run(row, res)
    assert rc == 1 and vd[first[0]] == "FAIL" and run.status[first[0]] == "NOT MEASURED", (vd, run.status)
    # listed but passing
    entry = {"row": row["name"], "corners": [first[0]], "measured": "NOT MEASURED", "reason": "r", "closes_by": "c"}
    rc, vd = run(row, results(row, lambda cs, c, s: ok), [entry])
    assert rc == 1 and vd[first[0]] == "LISTED-PASS", vd
    # all pass, nothing listed
    rc, vd = run(row, results(row, lambda cs, c, s: ok))
    assert rc == 0 and set(vd.values()) == {"PASS"}, vd


@pytest.mark.parametrize("row", PY_ROWS, ids=lambda r: r["name"])
def test_area_just_past_and_just_inside(run, row):
    for v, want in ((row["spec"]["maximum"] * 1.001, ("FAIL", 1)), (row["spec"]["maximum"], ("FAIL", 1)),
                    (row["spec"]["maximum"] * 0.999, ("PASS", 0))):
        res = {"row": row["name"], "view": "schematic", "form": "full", "time": time.time(), "errors": [],
               "corners": {"tt/27": {"value": v, "points": [{"cond": {}, "seed": None, "metrics": {row["name"]: v}}]}}}
        rc, vd = run(row, res)
        assert (vd["tt/27"], rc) == want, (v, vd)


@pytest.mark.parametrize("row", SIGNOFF_ROWS, ids=lambda r: r["name"])
@pytest.mark.parametrize("bad", SPEC["cells"])
def test_one_cell_one_count_past(run, tmp_path, monkeypatch, row, bad):
    kind = row["bench"].split(":")[1]
    folder = tmp_path / "signoff"
    folder.mkdir()
    monkeypatch.setattr(pybench, "SIGNOFF", folder)
    monkeypatch.setattr(provenance, "stale_reason", lambda d, p=None: None)

    def reports(errors_of_bad):
        for c in SPEC["cells"]:
            (folder / f"{c}.{kind}.json").write_text(json.dumps({"cell": c, "errors": errors_of_bad if c == bad else 0}))
        return {**pybench.signoff_row(row, "schematic"), "form": "full"}     # as ceripple sim records it
    rc, vd = run(row, reports(row["spec"]["maximum"] + 1))
    assert rc == 1 and vd["tt/27"] == "FAIL", vd
    rc, vd = run(row, reports(row["spec"]["maximum"]))
    assert rc == 0 and vd["tt/27"] == "PASS", vd
    # the row names each cell with its count
    spec = {**SPEC, "parameters": [row], "inventory": NO_INVENTORY}
    note = check.evaluate(spec, "schematic", "full")[0][6]
    assert all(f"{c} 0" in note for c in SPEC["cells"]), note
    # a stale report of that one cell: ERROR, never a count of 0
    monkeypatch.setattr(provenance, "stale_reason", lambda d, p=None: "stale" if d["cell"] == bad else None)
    rc, vd = run(row, reports(0))
    assert rc == 1 and vd["tt/27"] == "FAIL" and run.status["tt/27"] == "ERROR", (vd, run.status)


@pytest.mark.parametrize("kind", ("view", "bench", "fault", "feature"))
def test_one_inventory_item_not_built_and_not_listed_fails(tmp_path, monkeypatch, kind):
    names = specfile.inventory_items(SPEC)[kind]
    for bad in (names[0], names[-1]):
        monkeypatch.setattr(inventory, "evaluate", lambda spec, form="short", view="schematic", figures=None, writing=False: [
            (k, i, not (k == kind and i == bad), "synthetic") for k, ns in specfile.inventory_items(SPEC).items()
            for i in ns])
        iv = check.item_verdicts(SPEC, [], "short")
        fails = [(k, i) for k, i, vd, _, blocking in iv if blocking]
        assert fails == [(kind, bad)]
    monkeypatch.setattr(inventory, "evaluate", lambda spec, form="short", view="schematic", figures=None, writing=False: [
        (k, i, True, "synthetic") for k, ns in specfile.inventory_items(SPEC).items() for i in ns])
    assert not [r for r in check.item_verdicts(SPEC, [], "short") if r[4]]
