"""The extracted view's subset of a row (`pex:` in the spec): validated against the row, planned by the
runner and expected by the checker at those corners and conditions only, set beside the schematic's
figure over the same conditions; a bench that drives a part of a cell is not run on the extracted view."""
import copy
import json
import time

import pytest
import yaml

from ceripple import check, sim, specfile, spice
from ceripple.paths import ROOT


@pytest.fixture
def spec():
    return specfile.load()


def _row(spec, name="scbc_eff_conv"):
    return next(r for r in spec["parameters"] if r["name"] == name)


@pytest.mark.parametrize("pex,msg", [
    ({"corners": ["ss/85"]}, "pex corners"),                              # not a corner of the row
    ({"corners": []}, "pex corners"),
    ({"conditions": {"ISRC": [11e-6]}}, "pex conditions ISRC"),           # not a value the row runs
    ({"conditions": {"ISRC": []}}, "pex conditions ISRC"),
    ({"conditions": {"VIN": [0.3]}}, "each of the row's conditions"),     # not a condition of the row
    ({"speed": 2}, "pex must be false or give"),
    ({"grid": {"KF": [9.0], "KC": [1.0]}}, "pex grid"),                  # not a point of the tune grid
    ({"grid": {"KF": [1.0]}}, "pex grid"),                                # every key of the grid
    ({}, "pex must be false or give"),
])
def test_malformed_pex_subset_is_a_clear_error(spec, pex, msg, tmp_path):
    bad = copy.deepcopy(spec)
    _row(bad)["pex"] = pex
    f = tmp_path / "bad.yaml"
    f.write_text(yaml.safe_dump(bad))
    with pytest.raises(specfile.SpecError, match=msg):
        specfile.load(f)


def test_the_extracted_plan_is_the_subset_and_the_schematic_plan_is_whole(spec):
    r = _row(spec)
    for form in ("short", "full"):
        pex = sim.row_plan(r, form, derive=False, view="pex")
        assert {p[0] for p in pex} == set(r["pex"]["corners"])
        assert sorted(p[4]["ISRC"] for p in pex) == sorted(r["pex"]["conditions"]["ISRC"])
        sch = sim.row_plan(r, form, derive=False)
        assert {p[0] for p in sch} == set(r["corners"])          # the schematic keeps every corner
        # the extracted view runs the grid point it names; the schematic its form's whole grid
        assert all(len(p[5]) == 1 for p in sim.row_plan(r, form, view="pex"))
    assert all(len(p[5]) == 9 for p in sim.row_plan(r, "full"))
    assert len(sim.row_plan(r, "full", derive=False)) == len(r["corners"]) * len(r["conditions"]["ISRC"])
    # the checker expects the same runs the runner plans, view by view
    assert set(check._expected(r, "full", "pex")) == set(r["pex"]["corners"])
    assert set(check._expected(r, "full")) == set(r["corners"])


def test_a_bench_driving_a_part_of_a_cell_has_no_extracted_view():
    for b, inner in (("tb_monitor_cds", ["monitor_core"]), ("tb_monitor_transfer", ["monitor_core"]),
                     ("tb_scbc_efficiency", []), ("tb_comparator_offset", [])):
        assert spice.inner_subckts_used((ROOT / "benches" / f"{b}.spice").read_text()) == inner


def _result(name, form, view, cs, pts):
    return {"row": name, "view": view, "form": form, "errors": [], "started": time.time(), "time": time.time(),
            "corners": {cs: {"value": None, "points": pts}}}


def test_side_by_side_uses_the_schematic_figure_at_the_extracted_conditions(spec, tmp_path, monkeypatch):
    """The schematic ran 2-40 uA, the extracted view 10 and 40 uA: the schematic column is its figure over
    10 and 40 uA (the minimum of those two), not over the whole range; a factor-two error in the subset
    (taking the 2 uA point) would show."""
    r = _row(spec)
    monkeypatch.setattr(check, "results_dir", lambda view, form="short": tmp_path / form / view)
    pt = lambda i, e: {"cond": {"ISRC": i}, "seed": None, "metrics": {"scbc_eff_conv": e}}  # noqa: E731
    sch = [pt(2e-6, 0.40), pt(5e-6, 0.70), pt(1e-5, 0.80), pt(2e-5, 0.82), pt(4e-5, 0.75)]
    for view, pts in (("schematic", sch), ("pex", [pt(1e-5, 0.78), pt(4e-5, 0.72)])):
        d = tmp_path / "full" / view
        d.mkdir(parents=True)
        (d / "scbc_eff_conv.json").write_text(json.dumps(_result("scbc_eff_conv", "full", view, "tt/27", pts)))
    st, v = check._schematic_at(r, "tt/27", r["pex"]["conditions"], "full")
    assert st == "PASS" and v == pytest.approx(75.0)
    st, v = check._schematic_at(r, "ss/-20", r["pex"]["conditions"], "full")
    assert (st, v) == ("NOT MEASURED", None)


# ------------------------------------------------------------------ unmet entries of the extracted view
from ceripple import unmet  # noqa: E402


def _load(spec, tmp_path, entries):
    f = tmp_path / "unmet.yaml"
    f.write_text(yaml.safe_dump({"unmet": entries}))
    return unmet.load(f, spec)


def _e(**kw):
    return {"row": "scbc_eff_conv", "corners": ["tt/27"], "measured": 40.0, "reason": "r", "closes_by": "c", **kw}


@pytest.mark.parametrize("entry,msg", [
    (_e(view="layout"), "view 'layout' is not one of"),
    (_e(view="pex", corners=["ss/-20"]), "on the pex view"),       # the row does not run there extracted
])
def test_malformed_view_entries_are_clear_errors(spec, tmp_path, entry, msg):
    with pytest.raises(unmet.UnmetError, match=msg):
        _load(spec, tmp_path, [entry])


def test_an_entry_covers_its_own_view_only(spec, tmp_path):
    """A pex entry and a schematic entry of the same row and corner may both stand; each covers its view:
    a schematic FAIL is not excused by the extracted view's entry, nor the other way round."""
    es = _load(spec, tmp_path, [_e(view="pex")])
    assert unmet.index(es) == {} and set(unmet.index(es, "pex")) == {("scbc_eff_conv", "tt/27")}
    es2 = _load(spec, tmp_path, [_e(view="pex"), _e()])          # not a duplicate: two views
    assert len(es2) == 2
    row = _row(spec)

    def ev(view, v):
        return (row, "tt/27", "FAIL", v, v - 55, None, "", {"view": view, "corner": "tt/27", "points": [],
                                                            "errors": [], "expected": set(), "hard": False})
    out = check.verdicts([ev("pex", 40.0), ev("schematic", 40.0)], es, "full")
    assert [o[2] for o in out] == ["UNMET", "FAIL"]                # the schematic's FAIL is not listed
    out = check.verdicts([ev("pex", 30.0)], es, "full")            # worse than listed on its own view
    assert out[0][2] == "FAIL"


def test_extracted_runs_have_their_own_cpu_reference():
    """An extracted run may cost more than a schematic run: its backstop and cost hint come from
    `*@ cpu_pex:` where the bench gives one, else from `*@ cpu:`."""
    b = ROOT / "benches" / "tb_scbc_efficiency.spice"
    text = "*@ cpu: 40\n*@ cpu_pex: 400\n"
    assert spice.bench_cpu(b, text, view="pex") == 400.0 and spice.bench_cpu(b, text) == 40.0
    assert spice.cpu_limit(b, text, view="pex") == 10 * spice.cpu_limit(b, text)
    text = "*@ cpu: 40\n"
    assert spice.bench_cpu(b, text, view="pex") == spice.bench_cpu(b, text) == 40.0


def test_a_row_kept_off_the_extracted_view(spec, tmp_path, capsys):
    """pex: false keeps a row off the extracted view (the runner says so); no entry can list it there."""
    r = copy.deepcopy(_row(spec, "monitor_power"))
    assert r["pex"] is False
    assert sim._has_view(r, "pex") is False and "pex: false" in capsys.readouterr().out
    with pytest.raises(unmet.UnmetError, match="on the pex view"):
        _load(spec, tmp_path, [{"row": "monitor_power", "view": "pex", "corners": ["tt/27"], "measured": 70.0,
                                "reason": "r", "closes_by": "c"}])
