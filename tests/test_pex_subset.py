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
    ({"speed": 2}, "pex must give"),
    ({}, "pex must give"),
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
