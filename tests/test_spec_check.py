"""Spec validation, reduction, the unmet list and the checker's verdicts (one rule a test)."""
import copy
import json
import re
import time
from argparse import Namespace

import pytest
import yaml

from ceripple import check, sim, specfile, spice, unmet
from ceripple.paths import ROOT


@pytest.fixture
def spec():
    return specfile.load()


def test_spec_loads_with_every_required_row(spec):
    names = {r["name"] for r in spec["parameters"]}
    for n in ("monitor_power", "monitor_linearity", "decision_ok", "cds_residual", "coldstart_time", "area"):
        assert n in names
    for r in spec["parameters"]:
        assert r["required"] is not None or r.get("added")


@pytest.mark.parametrize("mutate,msg", [
    (lambda s: s["parameters"][0].pop("bench"), "missing 'bench'"),
    (lambda s: s["parameters"][0].update(spec={"maximum": "sixty"}), "not a number"),
    (lambda s: s["parameters"][0].update(spec={}), "minimum and/or maximum"),
    (lambda s: s["parameters"][0].update(corners=["tt27"]), "corner/temperature"),
    (lambda s: s["parameters"][0].update(corners=["xx/27"]), "not one of"),
    (lambda s: s["parameters"][1].update(name=s["parameters"][0]["name"]), "duplicate"),
    (lambda s: s["parameters"][0].update(required=None), "added: true"),
    (lambda s: s["parameters"][0].pop("required"), "missing 'required'"),
    (lambda s: s["parameters"][0].update(conditions={"ISRC": ["lots"]}), "not a number"),
    (lambda s: s.update(cells={"scbc": {"status": "meets_spec"}}), "list of cell names"),
    (lambda s: s.pop("pdk"), "missing 'pdk'"),
    (lambda s: s.update(pdk=""), "pdk must name the kit"),
    # a wall-clock limit is no longer a spec key: runs are limited by counts in their benches
    (lambda s: s["parameters"][0].update(timeout=900), "'timeout' is retired"),
    (lambda s: s["default_conditions"].update(temperature={"typical": 27}), "numeric minimum and maximum"),
])
def test_malformed_rows_are_clear_errors(spec, mutate, msg, tmp_path):
    bad = copy.deepcopy(spec)
    mutate(bad)
    f = tmp_path / "bad.yaml"
    f.write_text(yaml.safe_dump(bad))
    with pytest.raises(specfile.SpecError, match=msg):
        specfile.load(f)


def test_limit_check():
    row = {"spec": {"maximum": 2}}
    assert specfile.limit_check(row, 1.5) == (True, 0.5)
    assert specfile.limit_check(row, 2.5)[0] is False
    row = {"spec": {"minimum": 50}}
    assert specfile.limit_check(row, 49)[0] is False


def test_reduce_worst_and_mc():
    row = {"name": "x", "spec": {"maximum": 2}, "scale": 1e3, "abs": True}
    pts = [{"cond": {}, "seed": s, "metrics": {"x": v}} for s, v in [(1, 1e-3), (2, -1.5e-3), (3, 0.5e-3)]]
    red = sim.reduce_row(row, pts)
    assert red["value"] == pytest.approx(1.5)
    assert red["mc"]["n"] == 3 and red["mc"]["worst"] == pytest.approx(-1.5)


def test_reduce_fit_measures_nonlinearity():
    row = {"name": "lin", "spec": {"maximum": 3}, "fit": {"x": "p", "y": "v"}}
    line = [{"cond": {}, "seed": None, "metrics": {"p": x, "v": 2 * x + 1}} for x in range(6)]
    assert sim.reduce_row(row, line)["value"] == pytest.approx(0, abs=1e-9)
    bent = [{"cond": {}, "seed": None, "metrics": {"p": x, "v": x * x}} for x in range(6)]
    assert sim.reduce_row(row, bent)["value"] > 3


def test_tuned_pick_and_plan(spec):
    row = next(r for r in spec["parameters"] if r["name"] == "scbc_eff_conv")
    plan = sim.row_plan(row, "short")
    assert len(plan) == len(row["short"]["ISRC"]) * len(row["corners"])
    assert len(plan[0][5]) == 1                          # short form: the rule's point only
    pts = sim.row_plan(row, "full")[0][5]
    assert len(pts) == 9 and all("FSW" in p and 1 <= p["CODE"] <= 15 for p in pts)


def _write(tmp_path, name, corners, value=None, errors=(), form="short"):
    """The row's result as ceripple sim writes it: every run of the form's plan at `corners` giving `value`
    (in the row's unit), each with its run's stats, the time it was written, the reduction of its points."""
    row = next(r for r in specfile.load()["parameters"] if r["name"] == name)
    metric, scale = row.get("metric", name), row.get("scale", 1.0)
    res = {"row": name, "view": "schematic", "form": form, "errors": list(errors), "corners": {}, "time": time.time()}
    by = {}
    for cs, c, t, seed, cond, _ in sim.row_plan(row, form, derive=False):
        if cs in corners:
            by.setdefault(cs, []).append({"cond": cond, "seed": seed, "metrics": {metric: value / scale},
                                          "stats": {"cpu_s": 1.0, "seed": seed}})
    for cs, pts in by.items():
        res["corners"][cs] = {**sim.reduce_row(row, pts), "points": pts}
    (tmp_path / f"{name}.json").write_text(json.dumps(res))


@pytest.fixture
def one_row(tmp_path, monkeypatch, spec):
    """A spec of one row (cds_residual, max 2 mV) whose results live in tmp_path, and an unmet list file."""
    monkeypatch.setattr(check, "results_dir", lambda view, form="short": tmp_path)
    row = next(r for r in spec["parameters"] if r["name"] == "cds_residual")
    # no inventory: these cases are about the row alone (tests/test_inventory.py covers the items)
    one = {**spec, "parameters": [row], "inventory": {"views": {}, "benches": [], "faults": [], "features": []}}
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(one))

    def run(entries, form="short"):
        u = tmp_path / "unmet.yaml"
        u.write_text(yaml.safe_dump({"unmet": entries}))
        return check.main(Namespace(spec=str(f), unmet=str(u), view="schematic", form=form, datasheet=""))
    return row, run


def _entry(corners, **kw):
    return {"row": "cds_residual", "corners": corners, "measured": 3.0, "reason": "r", "closes_by": "c", **kw}


def test_unlisted_fail_fails(tmp_path, one_row, capsys):
    row, run = one_row
    _write(tmp_path, "cds_residual", row["corners"], 2.001)          # just past the 2 mV limit
    assert run([]) == 1
    assert "not on spec/unmet.yaml" in capsys.readouterr().err
    _write(tmp_path, "cds_residual", row["corners"], 1.999)          # just inside
    assert run([]) == 0


def test_unlisted_not_measured_fails(tmp_path, one_row, capsys):
    row, run = one_row
    _write(tmp_path, "cds_residual", row["corners"][:1], 1.0)        # one corner measured, the others not
    assert run([]) == 1
    err = capsys.readouterr().err
    assert f"cds_residual {row['corners'][1]}: NOT MEASURED, not on spec/unmet.yaml" in err
    assert run([_entry(row["corners"][1:], measured="NOT MEASURED")]) == 0


def test_unlisted_error_fails(tmp_path, one_row, capsys):
    row, run = one_row
    cs = row["corners"][0]
    # a corner with a figure from one condition and an error on another is not measured in full
    _write(tmp_path, "cds_residual", row["corners"], 1.0, errors=[f"{cs} {{'VOS': -0.005}} seed=None: step budget exhausted"])
    assert run([]) == 1
    assert f"cds_residual {cs}: ERROR, not on spec/unmet.yaml" in capsys.readouterr().err
    # listed as giving no figure: as listed; listed with a figure: it stopped being measured, and fails
    assert run([_entry([cs], measured="NOT MEASURED")]) == 0
    assert run([_entry([cs])]) == 1
    assert f"cds_residual {cs}: ERROR: listed at 3 mV, now no figure" in capsys.readouterr().err


def test_listed_pass_fails_until_removed(tmp_path, one_row, capsys):
    row, run = one_row
    _write(tmp_path, "cds_residual", row["corners"], 1.0)
    assert run([_entry(row["corners"][:1])]) == 1
    assert "remove it from spec/unmet.yaml" in capsys.readouterr().err
    assert run([]) == 0


def test_listed_fail_is_unmet_in_ci_and_fails_the_full_form(tmp_path, one_row, capsys):
    row, run = one_row
    _write(tmp_path, "cds_residual", row["corners"], 3.0)
    assert run([_entry(row["corners"])]) == 0
    assert "UNMET" in capsys.readouterr().out
    _write(tmp_path, "cds_residual", row["corners"], 3.0, form="full")
    assert run([_entry(row["corners"])], form="full") == 1             # signoff: the list must be empty
    _write(tmp_path, "cds_residual", row["corners"], 1.0, form="full")
    assert run([], form="full") == 0


def test_listed_for_cost_only_passing_in_full_form_stays_unmet(tmp_path, one_row, capsys):
    row, run = one_row
    e = _entry(row["corners"][1:], ci=False, cost="30 CPU-min a run")
    _write(tmp_path, "cds_residual", row["corners"][:1], 1.0)
    assert run([e]) == 0                                  # CI: the listed corners are not run there
    _write(tmp_path, "cds_residual", row["corners"], 1.0, form="full")
    assert run([e], form="full") == 1                     # signoff: fails while the list holds a row
    err = capsys.readouterr().err
    assert "remove it" not in err and "short of 3 recorded attempts" in err


def test_datasheet_says_what_the_run_saw(tmp_path, one_row, spec):
    row, run = one_row
    _write(tmp_path, "cds_residual", row["corners"], 3.0)
    vrows = check.verdicts(check.evaluate({**spec, "parameters": [row]}), [_entry(row["corners"][:1])])
    out = tmp_path / "ds" / "datasheet.md"
    check.write_datasheet(vrows, [{**_entry(row["corners"][:1]), "kind": "row"}], {**spec, "parameters": [row]},
                          "schematic", "short", out)
    text = out.read_text()
    assert "0 PASS, 2 FAIL, 1 UNMET (on the list)" in text
    assert "spec/unmet.yaml holds 1 entry (1 row, 0 view, 0 bench, 0 fault, 0 feature)" in text
    assert "FAIL (3 mV, margin -1; not on the list)" in text and "UNMET (FAIL, 3 mV; on the list)" in text


@pytest.mark.parametrize("entry,msg", [
    ({"row": "nosuchrow"}, "no spec row"),
    ({"corners": ["ss/85"]}, "not one of the row's corners"),
    ({"measured": "lots"}, "must be a number"),
    ({"reason": ""}, "missing 'reason'"),
    ({"ci": False}, "needs its CPU cost"),
    ({"cost": "1 h"}, "only for entries with ci: false"),
    ({"conditions": {"VOS": [1.0]}}, "not among the row's"),
    ({"colour": "red"}, "unknown field"),
])
def test_malformed_unmet_entries_are_clear_errors(spec, tmp_path, entry, msg):
    e = {**_entry(["tt/27"]), **entry}
    f = tmp_path / "unmet.yaml"
    f.write_text(yaml.safe_dump({"unmet": [e]}))
    with pytest.raises(unmet.UnmetError, match=msg):
        unmet.load(f, spec)


def test_duplicate_unmet_entry_is_an_error(spec, tmp_path):
    f = tmp_path / "unmet.yaml"
    f.write_text(yaml.safe_dump({"unmet": [_entry(["tt/27"]), _entry(["tt/27", "ff/85"])]}))
    with pytest.raises(unmet.UnmetError, match="already listed"):
        unmet.load(f, spec)


def test_the_committed_list_loads_and_ci_false_rows_are_not_planned(spec):
    entries = unmet.load(None, spec)
    skip = unmet.not_in_ci(entries)
    for r in spec["parameters"]:
        planned = {p[0] for p in sim.row_plan(r, "short", skip=skip)} if not r["bench"].startswith(("py:", "signoff:")) else set(r["corners"])
        assert planned == {cs for cs in r["corners"] if (r["name"], cs) not in skip}, r["name"]


def test_every_simulated_row_runs_at_typical_and_two_extremes(spec):
    # the CI form runs every corner of a row; layout rows (area, DRC, LVS) have no process corner; a
    # top-level row (the top cell simulated whole: one run confirms the chain) runs at typical, and its
    # bench must instantiate the top cell itself
    for r in spec["parameters"]:
        if r["bench"].startswith(("py:", "signoff:")):
            assert r["corners"] == ["tt/27"], r["name"]
            continue
        if r.get("top_level"):
            text = (ROOT / "benches" / f"{r['bench']}.spice").read_text()
            assert r["corners"] == ["tt/27"], r["name"]
            assert "ceripple" in spice.cells_of(text), r["name"]
            assert re.search(r"^X\S*\s.*\sceripple\s*$", text, re.M | re.I), r["name"]
            continue
        cs = {specfile.parse_corner(c) for c in r["corners"]}
        assert ("tt", 27.0) in cs, r["name"]
        extremes = [c for c in cs if c[0] in ("ss", "ff") or c[1] in (-20.0, 85.0)]
        assert len(extremes) >= 2 and {c[0] for c in extremes} >= {"ss", "ff"}, r["name"]


def _corner_case(spec, tmp_path, corner):
    bad = copy.deepcopy(spec)
    row = next(r for r in bad["parameters"] if r["name"] == "comparator_static")
    row["corners"] = [c for c in row["corners"] if not c.startswith("ff/")] + [corner]
    f = tmp_path / "t.yaml"
    f.write_text(yaml.safe_dump(bad))
    return f


def test_default_temperature_bounds_every_corner(spec, tmp_path):
    # default_conditions.temperature [-20, 85] C bounds the corners' temperatures: one grid step past
    # either end is an error naming the row; exactly at either end passes
    t = spec["default_conditions"]["temperature"]
    assert (t["minimum"], t["maximum"]) == (-20, 85)
    for r in spec["parameters"]:
        for c in r["corners"]:
            assert t["minimum"] <= specfile.parse_corner(c)[1] <= t["maximum"], (r["name"], c)
    for corner in ("ff/85.5", "ss/-20.5"):
        with pytest.raises(specfile.SpecError, match=rf"comparator_static.*{corner}.*outside default_conditions"):
            specfile.load(_corner_case(spec, tmp_path, corner))
    for corner in ("ff/85", "ss/-20"):
        specfile.load(_corner_case(spec, tmp_path, corner))


def test_spec_names_a_kit_under_pdk_root(spec):
    from ceripple import spice
    assert spec["pdk"] == "sky130A"
    assert spice.kit_lib(spec["pdk"]).is_file()


def test_retired_ratchet_keys_are_errors(spec, tmp_path):
    bad = copy.deepcopy(spec)
    bad["parameters"][0]["short_corners"] = []
    f = tmp_path / "bad.yaml"
    f.write_text(yaml.safe_dump(bad))
    with pytest.raises(specfile.SpecError, match="retired"):
        specfile.load(f)


def test_scale_is_numeric(spec):
    for r in spec["parameters"]:
        assert isinstance(r.get("scale", 1.0), float) or isinstance(r.get("scale", 1), int)


def test_error_lines_are_filed_under_their_corner():
    # sim.run_rows writes "tt/27 {cond} seed=..: why" for a run and "tt/27: why" for a reduction;
    # both must land on tt/27 (a KeyError on tt/27 once hid a planted-fault run that printed nothing)
    from ceripple.check import _err_corner
    assert _err_corner("tt/27 {'ISRC': 1e-06} seed=None: step budget exhausted") == "tt/27"
    assert _err_corner("ff/85: cds_residual: bench printed no METRIC cds_residual") == "ff/85"
    assert _err_corner("something else") == "-"


def test_sim_fails_when_no_bench_ran(spec, monkeypatch, capsys, tmp_path):
    # every corner of the selected row listed ci: false: the short form runs nothing, and says so; its
    # (empty) result goes to the test's folder, never over the run's build/results
    monkeypatch.setattr(sim, "results_dir", lambda view, form="short": tmp_path / form / view)
    row = next(r for r in spec["parameters"] if r["name"] == "comparator_static")
    monkeypatch.setattr(unmet, "load", lambda path, sp: [
        {"row": row["name"], "corners": row["corners"], "measured": "NOT MEASURED", "reason": "r",
         "closes_by": "c", "ci": False, "cost": "1 h"}])
    a = Namespace(spec=None, form="short", view="schematic", cell=None, only=[row["name"]], corners=None, jobs=1)
    assert sim.main(a) == 4
    assert "no bench ran" in capsys.readouterr().err


def test_release_is_refused_while_the_list_holds_a_row(monkeypatch, tmp_path, capsys):
    from ceripple import cli
    monkeypatch.setattr(check, "results_dir", lambda view, form="short": tmp_path)
    monkeypatch.setattr(unmet, "load", lambda path=None, sp=None: [_entry(["tt/27"])])
    assert cli.main(["release", "--dry-run"]) == 1
    assert "spec/unmet.yaml holds 1 of 1 entries short of 3 recorded attempts" in capsys.readouterr().err
    # an empty list is not enough: the full-form check must pass (here: nothing measured)
    monkeypatch.setattr(unmet, "load", lambda path=None, sp=None: [])
    assert cli.main(["release", "--dry-run"]) == 1
    assert "full-form check" in capsys.readouterr().err


@pytest.mark.parametrize("change, ok", [
    (lambda r: None, True),
    (lambda r: r.update(corners=["tt/27", "ss/-20"]), False),     # a second corner on a top-level row
    (lambda r: r.update(corners=["ss/-20"]), False),
    (lambda r: r.update(top_level="yes"), False),
])
def test_a_top_level_row_runs_at_typical_only(spec, tmp_path, change, ok):
    bad = copy.deepcopy(spec)
    row = next(r for r in bad["parameters"] if r.get("top_level"))
    change(row)
    f = tmp_path / "t.yaml"
    f.write_text(yaml.safe_dump(bad))
    if ok:
        specfile.load(f)
    else:
        with pytest.raises(specfile.SpecError, match="top_level"):
            specfile.load(f)
