"""The checker trusts nothing it has not checked. Each case below once read PASS (or UNMET, or "caught",
or "could be tagged") with synthetic results planted in place of a run's; each is planted here as it was,
and the check must fail naming the row, the corner and the cause, while the case just inside passes.
Results are written to tmp folders the way `ceripple sim` writes them; no simulation runs."""
from __future__ import annotations

import copy
import json
import math
import time
from argparse import Namespace
from pathlib import Path

import pytest
import yaml

from ceripple import check, cli, faultcheck, faults, inventory, provenance, pybench, sim, specfile, spice, unmet

SPEC = specfile.load()
ROWS = {r["name"]: r for r in SPEC["parameters"]}
NO_INVENTORY = {"views": {}, "benches": [], "faults": [], "features": []}
COUNT_UNITS = {"count", "errors", "1=correct"}
# a full-form entry with its three attempts and an analysis no longer blocks the full form by itself
OUT_OF_REACH = {"attempts": [{"commit": f"{i:07x}abc", "change": f"try {i}", "figure": 3.0} for i in range(3)],
                "analysis": "docs/hand_analysis.md §4"}
NAN = float("nan")


def a_row(name, **edit):
    """A copy of the spec's row with `edit`; a row whose corners or conditions are edited drops its
    extracted-view subset (`pex:`), which must be a subset of them."""
    r = copy.deepcopy(ROWS[name])
    if {"corners", "conditions"} & set(edit):
        r.pop("pex", None)
    r.update(edit)
    return r


def entry(row, corners, measured, **kw):
    return {"row": row, "corners": corners, "measured": measured, "reason": "r", "closes_by": "c", **kw}


def result(row, form, at, view="schematic", skip=frozenset()):
    """The row's result as ceripple sim writes it for every run of the form's plan (less `skip`, the
    unmet list's ci: false runs): at(corner, cond, seed) -> the figure in the row's unit, a dict of the
    run's METRICs, or None (the run errored)."""
    metric, scale = row.get("metric", row["name"]), row.get("scale", 1.0)
    res = {"row": row["name"], "view": view, "form": form, "corners": {}, "errors": [], "time": time.time()}
    by = {}
    for cs, c, t, seed, cond, _ in sim.row_plan(row, form, skip=skip, derive=False):
        v = at(cs, cond, seed)
        if v is None:
            res["errors"].append(f"{cs} {cond} seed={seed}: synthetic error")
            continue
        m = v if isinstance(v, dict) else {metric: v / scale}
        by.setdefault(cs, []).append({"cond": cond, "seed": seed, "metrics": m,
                                      "stats": {"cpu_s": 1.0, "accepted": 100, "seed": seed}})
    for cs, pts in by.items():
        try:
            red = sim.reduce_row(row, pts)
        except ValueError:
            red = {"value": 60.0}    # what a planted file says where the reduction refuses its points
        res["corners"][cs] = {**red, "points": pts}
    return res


@pytest.fixture
def checker(tmp_path, monkeypatch, capsys):
    """Results, sign-off reports and the spec in tmp_path; .run(rows, entries, form, inv) -> (rc, out, err)."""
    base = tmp_path / "results"

    def rdir(view, form="short"):
        return base / form / view
    for mod in (check, sim, inventory):
        monkeypatch.setattr(mod, "results_dir", rdir)
    monkeypatch.setattr(sim, "BUILD", tmp_path / "build")

    class Checker:
        dir = staticmethod(rdir)

        @staticmethod
        def write(res):
            d = rdir(res["view"], res["form"])
            d.mkdir(parents=True, exist_ok=True)
            (d / f"{res['row']}.json").write_text(json.dumps(res))

        @staticmethod
        def run(rows, entries=(), form="short", inv=NO_INVENTORY, view="schematic"):
            f, u = tmp_path / "spec.yaml", tmp_path / "unmet.yaml"
            f.write_text(yaml.safe_dump({**SPEC, "parameters": list(rows), "inventory": inv}))
            u.write_text(yaml.safe_dump({"unmet": list(entries)}))
            capsys.readouterr()
            rc = check.main(Namespace(spec=str(f), unmet=str(u), view=view, form=form, datasheet=""))
            cap = capsys.readouterr()
            return rc, cap.out, cap.err
    return Checker()


# ---------------------------------------------------------------- 1. an entry covers only its conditions
def test_an_entry_covers_only_the_conditions_it_lists(checker):
    r = ROWS["cds_residual"]                       # the full form runs VOS +5 mV and -5 mV
    e = entry("cds_residual", ["tt/27"], 3.0, conditions={"VOS": [-5e-3]}, **OUT_OF_REACH)

    def at(plus):
        return lambda cs, c, s: (3.0 if c["VOS"] < 0 else plus) if cs == "tt/27" else 1.0
    for plus in (3.0, 2.001):                      # the listed -5 mV once hid a FAIL at +5 mV
        checker.write(result(r, "full", at(plus)))
        rc, out, err = checker.run([r], [e], "full")
        assert rc == 1 and "check: cds_residual tt/27 [VOS=0.005]: FAIL, not on spec/unmet.yaml" in err, err
    checker.write(result(r, "full", at(1.999)))   # just inside at +5 mV; -5 mV as listed
    rc, out, err = checker.run([r], [e], "full")
    assert rc == 0, err
    assert "| tt/27 [VOS=-0.005] | 3 |" in out and "UNMET" in out and "| tt/27 [VOS=0.005] | 2 |" in out


def test_a_ci_false_entry_skips_only_its_conditions(checker):
    r = a_row("cds_residual", short={**ROWS["cds_residual"]["short"], "VOS": [5e-3, -5e-3]})
    e = {**entry("cds_residual", ["tt/27"], 3.0, conditions={"VOS": [-5e-3]}), "kind": "row", "ci": False, "cost": "1 h"}
    skip = unmet.not_in_ci([e])
    plan = sim.row_plan(r, "short", skip=skip, derive=False)
    assert [p[4]["VOS"] for p in plan if p[0] == "tt/27"] == [5e-3]
    assert all(sorted(p[4]["VOS"] for p in plan if p[0] == cs) == [-5e-3, 5e-3] for cs in ("ss/-20", "ff/85"))
    # a listed row x corner still runs unless ci: false
    assert [p[4]["VOS"] for p in sim.row_plan(r, "short", skip=unmet.not_in_ci([{**e, "ci": True}]), derive=False)
            if p[0] == "tt/27"] == [5e-3, -5e-3]
    # make test's result: the listed condition not run (UNMET), the other one judged on its own
    for plus, rc in ((1.999, 0), (2.001, 1)):
        checker.write(result(r, "short", lambda cs, c, s: plus if cs == "tt/27" else 1.0, skip=skip))
        got, out, err = checker.run([r], [{k: v for k, v in e.items() if k != "kind"}])
        assert got == rc, err
        assert "| tt/27 [VOS=-0.005] | - |" in out and "UNMET (NOT MEASURED" in out, out
        assert rc == 0 or "check: cds_residual tt/27 [VOS=0.005]: FAIL, not on spec/unmet.yaml" in err, err


def test_the_fault_check_reads_an_entry_by_its_conditions(checker, monkeypatch):
    real, frow = ROWS["monitor_gain"], faults.fault_row(SPEC, "csample_quarter")
    # real 0.4, faulted 0.12: a fall past 1/3 that the checker reads PASS (>= 0.1), at the fault's VOS = 0
    checker.write(result(real, "short", lambda cs, c, s: 0.4))
    checker.write(result(frow, "short", lambda cs, c, s: 0.12))
    e = {**entry("monitor_gain", ["tt/27"], 0.05), "kind": "row", "ci": True}

    def caught(entries):
        monkeypatch.setattr(unmet, "load", lambda path=None, sp=None: entries)
        return faultcheck.caught(["csample_quarter"], "short", spec=SPEC, run_missing=False)["csample_quarter"]
    ok, why = caught([{**e, "conditions": {"VOS": [-5e-3]}}])     # lists VOS -5 mV, not the fault's VOS 0
    assert not ok and "as PASS, not FAIL" in why, why
    ok, why = caught([e])                                          # lists every condition at tt/27
    assert ok and "on spec/unmet.yaml" in why, why


# ---------------------------------------------------------------- 2. a listed row gets worse or stops
def _area(v, errors=()):
    return {"row": "area", "view": "schematic", "form": "short", "time": time.time(), "errors": list(errors),
            "corners": {} if v is None else {"tt/27": {"value": v, "points": [{"cond": {}, "seed": None,
                                                                               "metrics": {"area": v}}]}}}


@pytest.mark.parametrize("value, rc, says", [
    (50.0, 1, "area tt/27: FAIL, worse than listed: 50 mm2 is worse than the listed 0.178"),
    (0.178 * 1.011, 1, "worse than listed"),                     # just past the 1 % tolerance
    (0.178 * 1.009, 0, None),                                    # just inside
    (0.178, 0, None),
])
def test_a_listed_maximum_row_fails_when_worse(checker, value, rc, says):
    checker.write(_area(value))
    got, out, err = checker.run([ROWS["area"]], [entry("area", ["tt/27"], 0.178)])
    assert got == rc, (value, err)
    assert says is None or says in err, err
    assert "improved" not in out


def test_a_listed_row_fails_when_it_stops_being_measured(checker):
    checker.write(_area(None, ["tt/27: netlists missing for scbc: area incomplete"]))
    rc, out, err = checker.run([ROWS["area"]], [entry("area", ["tt/27"], 0.178)])
    assert rc == 1 and "check: area tt/27: ERROR: listed at 0.178 mm2, now no figure" in err, err
    # listed as giving no figure: as listed
    rc, out, err = checker.run([ROWS["area"]], [entry("area", ["tt/27"], "NOT MEASURED")])
    assert rc == 0, err


@pytest.mark.parametrize("value, improved", [(0.150, True), (0.178 * 0.989, True), (0.178 * 0.991, False)])
def test_a_better_listed_figure_asks_for_its_number_and_does_not_fail(checker, value, improved):
    checker.write(_area(value))
    rc, out, err = checker.run([ROWS["area"]], [entry("area", ["tt/27"], 0.178)])
    assert rc == 0, err
    line = f"check: area tt/27: improved: {unmet.fmt(value)} mm2 is better than the listed 0.178; " \
           f"write measured: {unmet.fmt(value)} in spec/unmet.yaml"
    assert (line in out) == improved, out


@pytest.mark.parametrize("factor, rc", [(0.989, 1), (0.991, 0), (1.0, 0)])
def test_a_listed_minimum_row_worsens_downwards(checker, factor, rc):
    r = ROWS["monitor_gain"]                        # minimum 0.1; listed at 0.08
    checker.write(result(r, "short", lambda cs, c, s: 0.08 * factor if cs == "ss/-20" else 0.08))
    got, out, err = checker.run([r], [entry("monitor_gain", r["corners"], 0.08)])
    assert got == rc, err
    assert rc == 0 or "check: monitor_gain ss/-20: FAIL, worse than listed" in err, err


# ---------------------------------------------------------------- 3. non-finite figures, currents
@pytest.mark.parametrize("first, second", [(60.0, NAN), (NAN, 60.0), (60.0, float("inf")), (float("-inf"), 60.0)])
def test_a_non_finite_point_is_an_error_in_either_order(checker, first, second):
    r = ROWS["scbc_eff_conv"]                       # minimum 55 %; the short form runs 10 and 40 uA
    res = result(r, "short", lambda cs, c, s: {10e-6: first, 40e-6: second}[c["ISRC"]] if cs == "tt/27" else 60.0)
    res["corners"]["tt/27"]["value"] = 60.0         # what the reduction once recorded for [60, NaN]
    checker.write(res)
    rc, out, err = checker.run([r])
    assert rc == 1 and "check: scbc_eff_conv tt/27: ERROR tt/27: scbc_eff_conv: non-finite METRIC scbc_eff_conv" in err, err
    with pytest.raises(ValueError, match="non-finite"):
        sim.reduce_row(r, res["corners"]["tt/27"]["points"])
    checker.write(result(r, "short", lambda cs, c, s: 60.0))
    assert checker.run([r])[0] == 0


@pytest.mark.parametrize("value, rc", [(float("-inf"), 1), (NAN, 1), (100.1, 1), (99.9, 0), (-99.9, 0)])
def test_a_non_finite_recorded_figure_is_an_error(checker, value, rc):
    r = ROWS["comparator_static"]                   # |I| <= 100 pA
    res = result(r, "short", lambda cs, c, s: 50.0)
    # as planted: -inf as such; a finite figure as the reduction records it (the row reads |I|)
    res["corners"]["tt/27"]["value"] = abs(value) if math.isfinite(value) else value
    res["corners"]["tt/27"]["points"][0]["metrics"]["comparator_static"] = value / r["scale"]
    checker.write(res)
    got, out, err = checker.run([r])
    assert got == rc, err
    if not math.isfinite(value):
        assert f"check: comparator_static tt/27: ERROR tt/27: the recorded figure {value} is not a finite number" in err


@pytest.mark.parametrize("value, rc", [(-500.0, 1), (-5.005, 1), (5.005, 1), (-4.995, 0), (4.995, 0)])
def test_a_current_reads_its_magnitude(checker, value, rc):
    r = ROWS["scbc_sleep_leak"]                     # |I| <= 5 nA: a back-fed store (negative) leaks as much
    checker.write(result(r, "short", lambda cs, c, s: value if cs == "tt/27" else 1.0))
    got, out, err = checker.run([r])
    assert got == rc, err
    assert "| |I| <= 5 nA |" in out, out
    if rc:
        assert f"check: scbc_sleep_leak tt/27: FAIL, not on spec/unmet.yaml: {check.fmtv(abs(value))} nA against |I| <= 5 nA" in err


def test_every_current_row_reads_the_magnitude():
    currents = [r for r in SPEC["parameters"] if r["unit"] in ("A", "mA", "uA", "nA", "pA")]
    assert currents and all(r.get("abs") is True for r in currents), [r["name"] for r in currents if not r.get("abs")]
    assert all(check.limit_text(r).startswith("|I| ") for r in currents)


# ---------------------------------------------------------------- 4. two-sided limits
@pytest.mark.parametrize("at10, at40, rc", [
    (56.0, 90.09, 1),       # just past the maximum, the minimum inside
    (54.945, 89.0, 1),      # just past the minimum, the maximum inside (once read as its maximum only)
    (55.055, 89.91, 0),     # both just inside
])
def test_a_two_sided_limit_is_checked_on_both_sides(checker, at10, at40, rc):
    r = a_row("scbc_eff_conv", spec={"minimum": 55, "maximum": 90})
    checker.write(result(r, "short", lambda cs, c, s: {10e-6: at10, 40e-6: at40}[c["ISRC"]] if cs == "ss/-20" else 70.0))
    got, out, err = checker.run([r])
    assert got == rc, err
    if rc:
        worse = at10 if at10 < 55 else at40
        assert f"check: scbc_eff_conv ss/-20: FAIL, not on spec/unmet.yaml: {check.fmtv(worse)} %" in err, err
    red = sim.reduce_row(r, [{"cond": {}, "seed": None, "metrics": {"scbc_eff_conv": v / 100}} for v in (at10, at40)])
    assert red["sides"] == {"min": pytest.approx(min(at10, at40)), "max": pytest.approx(max(at10, at40))}


def test_worst_of_a_two_sided_row_is_the_extreme_with_the_smaller_margin():
    r = {"spec": {"minimum": 55, "maximum": 90}}
    assert specfile.worst(r, [56, 90.5]) == 90.5 and specfile.worst(r, [54.5, 89]) == 54.5
    assert specfile.worst({"spec": {"maximum": 2}}, [1, 3, 2]) == 3
    with pytest.raises(ValueError, match="non-finite"):
        specfile.worst({"spec": {"maximum": 2}}, [1, NAN])


# ---------------------------------------------------------------- 5. the linearity's transfer
PDEL = {1e-6: 8.9e-8, 2e-6: 2.3e-7, 5e-6: 7.5e-7, 10e-6: 2.3e-6, 20e-6: 4.7e-6, 40e-6: 9.4e-6}   # W, as the design


def _transfer(slope_at_tt):
    def at(cs, c, s):
        x = PDEL[c["ISRC"]]
        slope = slope_at_tt if cs == "tt/27" else 2e4
        y = 0.1 if slope is None else 1e-3 + slope * x
        return {"monitor_pdel": x, "monitor_vint": y}
    return at


@pytest.mark.parametrize("slope, rc, why", [
    (None, 1, "flat"), (-2e4, 1, "inverted"), (1e-6, 1, "too shallow"), (999.0, 1, "too shallow"),
    (1001.0, 0, None), (2e4, 0, None)])
def test_linearity_needs_a_transfer_of_the_right_sign_above_its_floor(checker, slope, rc, why):
    r = ROWS["monitor_linearity"]
    assert r["fit"]["min_slope"] == 1000 and 2e4 > 10 * r["fit"]["min_slope"]   # the design well above it
    checker.write(result(r, "short", _transfer(slope)))
    got, out, err = checker.run([r])
    assert got == rc, err
    if why:
        assert "check: monitor_linearity tt/27: transfer slope" in err and why in err, err
        # a figure on the list does not cover a transfer that is no transfer
        got, out, err = checker.run([r], [entry("monitor_linearity", ["tt/27"], 7.45)])
        assert got == 1 and why in err and "the list covers no untrusted result" in err, err


@pytest.mark.parametrize("edit, msg", [
    ({"scale": 100.0}, "takes no 'scale'"), ({"abs": True}, "takes no 'abs'"),
    ({"mc": {"seeds": 10, "short_seeds": 0, "corners": ["tt/27"]}}, "no Monte Carlo seeds"),
    ({"fit": {"x": "monitor_pdel", "y": "monitor_vint"}}, "min_slope"),
    ({"fit": {"x": "monitor_pdel", "y": "monitor_vint", "min_slope": 0}}, "non-zero"),
])
def test_a_fit_row_refuses_scale_abs_and_seeds(tmp_path, edit, msg):
    spec = copy.deepcopy(SPEC)
    next(r for r in spec["parameters"] if r["name"] == "monitor_linearity").update(edit)
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(spec))
    with pytest.raises(specfile.SpecError, match=msg):
        specfile.load(f)


def test_a_fit_refuses_a_seeded_point():
    r = ROWS["monitor_linearity"]
    pts = [{"cond": {"ISRC": i}, "seed": None if i < 40e-6 else 1000,
            "metrics": {"monitor_pdel": x, "monitor_vint": 2e4 * x}} for i, x in PDEL.items()]
    with pytest.raises(ValueError, match="Monte Carlo seed"):
        sim.reduce_row(r, pts)


# ---------------------------------------------------------------- 6. fault runs never write a row's result
def _fake_runs(metrics_of, ran):
    def run_many(jobs, workers=None, progress=None):
        ran.extend(jobs)
        out = []
        for j in jobs:
            m, err = metrics_of(j)
            out.append(spice.Result(job={"bench": Path(j.bench).stem, "corner": j.corner, "temp": j.temp,
                                         "params": j.params, "seed": j.seed},
                                    metrics=m, wall=0.0, rundir="", error=err, stats={"cpu_s": 1.0, "seed": j.seed}))
        return out
    return run_many


@pytest.mark.parametrize("batch_errored", [True, False])
def test_the_fault_check_never_writes_a_rows_result(checker, monkeypatch, batch_errored):
    real, frow = ROWS["monitor_gain"], faults.fault_row(SPEC, "csample_quarter")
    checker.write(result(real, "short", lambda cs, c, s: None if cs == "tt/27" and batch_errored else 0.19))
    checker.write(result(frow, "short", lambda cs, c, s: 0.05))
    batch = checker.dir("schematic", "short") / "monitor_gain.json"
    before = batch.read_bytes()
    ran = []
    monkeypatch.setattr(spice, "run_many", _fake_runs(lambda j: ({"monitor_gain": 0.19}, None), ran))
    monkeypatch.setattr(unmet, "load", lambda path=None, sp=None: [])
    ok, why = faultcheck.caught(["csample_quarter"], "short", spec=SPEC)["csample_quarter"]
    assert ok, why
    assert batch.read_bytes() == before, "the fault check rewrote the batch's result of monitor_gain"
    assert bool(ran) == batch_errored
    assert (faultcheck.own_dir("short") / "monitor_gain.json").is_file() == batch_errored
    rc, out, err = checker.run([real])
    if batch_errored:
        assert rc == 1 and "check: monitor_gain tt/27: ERROR, not on spec/unmet.yaml: ERROR tt/27" in err, err
    else:
        assert rc == 0, err


# ---------------------------------------------------------------- 7. errored tune points
GRID = [(kf, kc) for kf in (0.7, 1.0, 1.4) for kc in (0.5, 1.0, 2.0)]


@pytest.mark.parametrize("errored, rc", [(GRID[1:], 1), (GRID[:1], 1), ([], 0)])
def test_an_errored_tune_point_is_an_error_of_the_row(checker, monkeypatch, errored, rc):
    r = a_row("scbc_eff_conv", corners=["tt/27"], conditions={"ISRC": [10e-6]})

    def metrics_of(j):
        if (j.params["KF"], j.params["KC"]) in errored:
            return {}, "synthetic: step budget exhausted"
        return {"scbc_eff_conv": 0.6, "scbc_pout": 1e-6 * j.params["KF"]}, None
    ran = []
    monkeypatch.setattr(spice, "run_many", _fake_runs(metrics_of, ran))
    res = sim.run_rows([r], form="full", log=lambda *_: None, record_times=False)["scbc_eff_conv"]
    assert len(ran) == 9 and len(res["errors"]) == len(errored), res["errors"]
    got, out, err = checker.run([r], form="full")
    assert got == rc, err
    if rc:
        assert "check: scbc_eff_conv tt/27: ERROR, not on spec/unmet.yaml: ERROR tt/27 {'ISRC': 1e-05} seed=None: " \
               "tune point" in err, err


# ---------------------------------------------------------------- 8. every cell's sign-off report
DRC_INV = {"views": {"comparator": ["drc"], "monitor": ["drc"]}, "benches": [], "faults": [], "features": []}


@pytest.fixture
def reports(tmp_path, monkeypatch):
    """Stamped DRC reports (provenance.stamp: today's layout/ and netlist/) in a tmp sign-off folder."""
    folder = tmp_path / "signoff"
    folder.mkdir()
    for mod in (pybench, inventory):
        monkeypatch.setattr(mod, "SIGNOFF", folder)
    gds = tmp_path / "x.gds"
    gds.write_text("layout\n")

    def write(cell, errors=0, **edit):
        d = {"cell": cell, "kind": "drc", "errors": errors, **provenance.stamp(cell, {"gds": gds}), **edit}
        (folder / f"{cell}.drc.json").write_text(json.dumps(d))
    return folder, write


def _drc_result(checker):
    res = pybench.signoff_row(ROWS["drc"], "schematic") or {"row": "drc", "view": "schematic", "corners": {}, "errors": []}
    checker.write({**res, "form": "short", "time": time.time()})
    return res


def test_a_missing_or_stale_report_fails_its_row(checker, reports):
    folder, write = reports
    write("comparator")
    write("monitor")
    _drc_result(checker)
    rc, out, err = checker.run([ROWS["drc"]], inv=DRC_INV)
    assert rc == 0, err                                           # both fresh, 0 errors: just inside
    (folder / "monitor.drc.json").unlink()
    _drc_result(checker)                                          # the result sums the cells it found
    rc, out, err = checker.run([ROWS["drc"]], inv=DRC_INV)
    assert rc == 1 and "check: drc tt/27: ERROR, not on spec/unmet.yaml: ERROR tt/27: no drc report of monitor: " \
                       "signoff/monitor.drc.json missing" in err, err
    # the cell's view on the list: its report is not asked for
    rc, out, err = checker.run([ROWS["drc"]], [{"kind": "view", "item": "monitor/drc", "measured": "NOT BUILT",
                                                 "reason": "r", "closes_by": "c"}], inv=DRC_INV)
    assert rc == 0, err
    write("monitor", sources_sha="0" * 64)                        # made from other sources
    rc, out, err = checker.run([ROWS["drc"]], inv=DRC_INV)
    assert rc == 1 and "check: drc tt/27: ERROR, not on spec/unmet.yaml: ERROR tt/27: " in err, err
    assert "signoff/monitor.drc.json was made from other sources" in err, err


def test_a_result_that_disagrees_with_its_report_fails(checker, reports):
    folder, write = reports
    write("comparator")
    write("monitor")
    _drc_result(checker)
    write("monitor", errors=1)                                    # the report now counts one
    rc, out, err = checker.run([ROWS["drc"]], inv=DRC_INV)
    assert rc == 1 and "check: drc tt/27: ERROR tt/27: the result gives monitor 0, its report 1" in err, err


# ---------------------------------------------------------------- 9. release reads every view, this run's
def comfortable(row):
    lim = row["spec"]
    if "maximum" in lim and "minimum" in lim:
        return (lim["maximum"] + lim["minimum"]) / 2
    if "maximum" in lim:
        return lim["maximum"] / 2 if lim["maximum"] > 0 else lim["maximum"]
    return lim["minimum"] * 2 if lim["minimum"] > 0 else lim["minimum"] + 1


def full_result(row, view="schematic", value=None):
    if "fit" in row:
        return result(row, "full", lambda cs, c, s: {row["fit"]["x"]: PDEL[c["ISRC"]],
                                                     row["fit"]["y"]: 2e4 * PDEL[c["ISRC"]]}, view)
    if row.get("reduce") == "sigma":
        return result(row, "full", lambda cs, c, s: row["spec"]["maximum"] / 2 * (-1) ** (s or 0), view)
    v = comfortable(row) if value is None else value
    return result(row, "full", lambda cs, c, s: v(cs) if callable(v) else v, view)


@pytest.fixture
def release(checker, tmp_path, monkeypatch, capsys):
    """A whole full-form run of the spec planted in tmp folders (every row on the schematic, the comparator's
    offset on the extracted view, every cell's DRC and LVS report), the list empty, every inventory item
    built; -> (write a row's result, release --dry-run -> (rc, stderr))."""
    folder = tmp_path / "signoff"
    folder.mkdir()
    monkeypatch.setattr(pybench, "SIGNOFF", folder)
    monkeypatch.setattr(provenance, "stale_reason", lambda d, p=None: None)
    monkeypatch.setattr(provenance, "pex_stale_reason", lambda cell: None)
    monkeypatch.setattr(unmet, "load", lambda path=None, sp=None: [])
    monkeypatch.setattr(inventory, "evaluate", lambda spec, form="short", view="schematic", figures=None, writing=False: [
        (k, i, True, "planted") for k, ns in specfile.inventory_items(spec).items() for i in ns])
    for kind in ("drc", "lvs"):
        for c in SPEC["cells"]:
            (folder / f"{c}.{kind}.json").write_text(json.dumps({"cell": c, "kind": kind, "errors": 0}))
    for r in SPEC["parameters"]:
        if r["bench"].startswith("signoff:"):
            res = pybench.signoff_row(r, "schematic")
            checker.write({**res, "form": "full", "time": time.time()})
        elif r["bench"].startswith("py:"):
            v = comfortable(r)
            checker.write({"row": r["name"], "view": "schematic", "form": "full", "time": time.time(), "errors": [],
                           "corners": {cs: {"value": v, "points": [{"cond": {}, "seed": None, "metrics": {r["name"]: v}}]}
                                       for cs in r["corners"]}})
        else:
            checker.write(full_result(r))
    checker.write(full_result(ROWS["comparator_offset"], "pex", 1.0))

    def dry_run():
        capsys.readouterr()
        rc = cli.main(["release", "--dry-run"])
        cap = capsys.readouterr()
        return rc, cap.out, cap.err
    return checker.write, dry_run, folder


def test_release_could_be_tagged_on_a_whole_run(release):
    _, dry_run, _ = release
    rc, out, err = dry_run()
    assert rc == 0 and "could be tagged" in out, err


def test_release_refuses_a_result_dated_before_its_sources(release):
    write, dry_run, _ = release
    res = full_result(ROWS["scbc_eff_conv"])
    res["time"] = 0.0                                   # 1970
    write(res)
    rc, out, err = dry_run()
    assert rc == 1 and "check: scbc_eff_conv tt/27: ERROR tt/27: made 1970-01-01 00:00:00 UTC, before" in err, err


def test_release_refuses_a_run_without_its_monte_carlo_seeds(release):
    write, dry_run, _ = release
    r = ROWS["comparator_offset"]
    res = full_result(r)
    for c in res["corners"].values():
        c["points"] = [dict(c["points"][0], seed=None, stats={"cpu_s": 1.0, "seed": None})]
        c.pop("mc", None)
        c["value"] = sim.reduce_row(r, c["points"])["value"]
    write(res)
    rc, out, err = dry_run()
    assert rc == 1 and "check: comparator_offset tt/27: ERROR tt/27: not measured at" in err and "seed=1000" in err, err


def test_release_refuses_a_run_without_its_stats(release):
    write, dry_run, _ = release
    res = full_result(ROWS["comparator_kickback"])
    for p in res["corners"]["ff/85"]["points"]:
        p.pop("stats")
    write(res)
    rc, out, err = dry_run()
    assert rc == 1 and "check: comparator_kickback ff/85: ERROR ff/85: the run at" in err and "carries no stats" in err, err


def test_release_refuses_without_the_drc_reports(release):
    _, dry_run, folder = release
    (folder / "scbc.drc.json").unlink()
    rc, out, err = dry_run()
    assert rc == 1 and "check: drc tt/27: ERROR, not on spec/unmet.yaml: ERROR tt/27: no drc report of scbc" in err, err


@pytest.mark.parametrize("mv, rc", [(50.0, 1), (5.005, 1), (4.995, 0)])
def test_release_reads_the_extracted_view(release, mv, rc):
    write, dry_run, _ = release
    write(full_result(ROWS["comparator_offset"], "pex", lambda cs: mv if cs == "tt/27" else 1.0))
    got, out, err = dry_run()
    assert got == rc, err
    if rc:
        assert f"check: comparator_offset tt/27 pex: FAIL, not on spec/unmet.yaml: {check.fmtv(mv)} mV" in err, err


def test_an_extracted_row_needs_a_current_extraction(release, monkeypatch):
    _, dry_run, _ = release
    monkeypatch.setattr(provenance, "pex_stale_reason",
                        lambda cell: "signoff/comparator.pex.json missing: no current extraction of comparator")
    rc, out, err = dry_run()
    assert rc == 1 and "check: comparator_offset tt/27 pex: ERROR tt/27: signoff/comparator.pex.json missing" in err, err


@pytest.mark.parametrize("offset, rc", [(-1.0, 1), (1.0, 0)])
def test_a_full_result_no_older_than_its_newest_source(checker, offset, rc):
    r = ROWS["comparator_kickback"]
    newest = max(f.stat().st_mtime for f in check._sources(r, "schematic"))
    res = full_result(r)
    res["time"] = newest + offset
    checker.write(res)
    got, out, err = checker.run([r], form="full")
    assert got == rc, err
    assert rc == 0 or "made " in err and "before" in err


def test_a_recorded_figure_must_be_what_its_points_give(checker):
    r = ROWS["comparator_kickback"]
    res = result(r, "short", lambda cs, c, s: 0.5)
    res["corners"]["ss/-20"]["value"] = 0.1
    checker.write(res)
    rc, out, err = checker.run([r])
    assert rc == 1 and "check: comparator_kickback ss/-20: ERROR ss/-20: recorded 0.1 mV, its points give 0.5" in err


# ---------------------------------------------------------------- 10. falls keeps the sign
@pytest.mark.parametrize("real, faulted, ok", [
    (-0.19, 0.5, False),           # the sign changed: once counted as caught (ratio -2.6 <= 1/3)
    (0.19, -0.01, False), (0.19, 0.0, False),
    (0.19, 0.19 / 3.0 * 0.999, True), (0.19, 0.19 / 3.0 * 1.001, False),   # just inside 1/k, just past it
    (-0.19, -0.06, True), (-0.19, -0.064, False),
])
def test_falls_needs_the_real_figures_sign(real, faulted, ok):
    got, why = faultcheck.moved("csample_quarter", ROWS["monitor_gain"], {"monitor_gain": real}, {"monitor_gain": faulted})
    assert got == ok, why
    if real * faulted < 0:
        assert "not a fall" in why


# ---------------------------------------------------------------- 11. a --corners override that selects nothing
@pytest.mark.parametrize("corners", ["sf", "tt/85", "ss,fs", ""])
def test_a_corners_override_that_selects_nothing_is_an_error(corners, capsys):
    a = Namespace(spec=None, form="short", view="schematic", cell=None, only=["comparator_static"],
                  corners=corners, jobs=1)
    assert sim.main(a) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "--corners" in err[0] and "ff/85 tt/27 ss/-20" in err[0], err


@pytest.mark.parametrize("corners", [["ff"], ["tt/27"], ["ss/-20", "tt"]])
def test_a_corners_override_that_selects_a_corner_is_taken(corners):
    r = ROWS["comparator_static"]
    assert sim._select_corners([r], corners) == [r]
    assert {p[0] for p in sim.row_plan(r, "short", corners, derive=False)} == \
        {cs for cs in r["corners"] if sim.override_selects(corners, cs)}


# ---------------------------------------------------------------- the list's own entries
@pytest.mark.parametrize("e, msg", [
    (entry("monitor_linearity", ["tt/27"], 7.45, conditions={"ISRC": [1e-6]}), "spans all its conditions"),
    (entry("comparator_offset_sigma", ["tt/27"], 2.0, conditions={"VCM": [0.6]}), "spans all its conditions"),
    (entry("scbc_sleep_leak", ["tt/27"], -6.0), "measured must be >= 0"),
    (entry("area", ["tt/27"], ".inf"), "finite number"),
])
def test_an_entry_the_checker_could_not_hold_is_refused(tmp_path, e, msg):
    f = tmp_path / "unmet.yaml"
    f.write_text(yaml.safe_dump({"unmet": [e]}).replace("'.inf'", ".inf"))
    with pytest.raises(unmet.UnmetError, match=msg):
        unmet.load(f, SPEC)
