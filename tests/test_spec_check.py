"""Spec validation, reduction and the checker's statuses (including the ratchet)."""
import copy
import json
from argparse import Namespace

import pytest
import yaml

from ceripple import check, sim, specfile


@pytest.fixture
def spec():
    return specfile.load()


def test_spec_loads_with_every_brief_row(spec):
    names = {r["name"] for r in spec["parameters"]}
    for n in ("monitor_power", "monitor_linearity", "decision_ok", "cds_residual", "coldstart_time", "area"):
        assert n in names
    for r in spec["parameters"]:
        assert r["brief"] is not None or r.get("added")


@pytest.mark.parametrize("mutate,msg", [
    (lambda s: s["parameters"][0].pop("bench"), "missing 'bench'"),
    (lambda s: s["parameters"][0].update(spec={"maximum": "sixty"}), "not a number"),
    (lambda s: s["parameters"][0].update(spec={}), "minimum and/or maximum"),
    (lambda s: s["parameters"][0].update(corners=["tt27"]), "corner/temperature"),
    (lambda s: s["parameters"][0].update(corners=["xx/27"]), "not one of"),
    (lambda s: s["parameters"][1].update(name=s["parameters"][0]["name"]), "duplicate"),
    (lambda s: s["parameters"][0].update(brief=None), "added: true"),
    (lambda s: s["parameters"][0].update(conditions={"ISRC": ["lots"]}), "not a number"),
    (lambda s: s["cells"]["scbc"].update(status="done"), "status"),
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


def _results(tmp_path, monkeypatch, spec, value):
    monkeypatch.setattr(check, "results_dir", lambda view: tmp_path)
    row = next(r for r in spec["parameters"] if r["name"] == "cds_residual")
    (tmp_path / "cds_residual.json").write_text(json.dumps({
        "row": "cds_residual", "errors": [], "form": "short",
        "corners": {c: {"value": value, "points": [{}]} for c in row["corners"]}}))
    return row


def test_checker_statuses_and_ratchet(tmp_path, monkeypatch, spec, capsys):
    _results(tmp_path, monkeypatch, spec, 3.0)        # fails its 2 mV limit
    rows = check.evaluate(spec)
    st = {(r[0]["name"], r[1]): r[2] for r in rows}
    assert st[("cds_residual", "tt/27")] == "FAIL"
    assert st[("area", "tt/27")] == "NOT MEASURED"
    args = Namespace(spec=None, view="schematic", datasheet="", strict=False, ratchet=True)
    assert check.main(args) == 0                        # monitor in design: shown, not blocking
    held = copy.deepcopy(spec)
    held["cells"]["monitor"]["status"] = "meets_spec"
    f = tmp_path / "held.yaml"
    f.write_text(yaml.safe_dump(held))
    args.spec = str(f)
    assert check.main(args) == 1                        # ratchet holds
    args.ratchet = False
    assert check.main(args) == 1


def test_not_measured_fails_strict(tmp_path, monkeypatch, spec):
    _results(tmp_path, monkeypatch, spec, 1.0)
    args = Namespace(spec=None, view="schematic", datasheet="", strict=True, ratchet=False)
    assert check.main(args) == 1                        # many rows NOT MEASURED


def test_scale_is_numeric(spec):
    for r in spec["parameters"]:
        assert isinstance(r.get("scale", 1.0), float) or isinstance(r.get("scale", 1), int)


def test_error_lines_are_filed_under_their_corner():
    # sim.run_rows writes "tt/27 {cond} seed=..: why" for a run and "tt/27: why" for a reduction;
    # both must land on tt/27 (a KeyError on tt/27 once hid a planted-fault run that printed nothing)
    from ceripple.check import _err_corner
    assert _err_corner("tt/27 {'ISRC': 1e-06} seed=None: timeout") == "tt/27"
    assert _err_corner("ff/85: cds_residual: bench printed no METRIC cds_residual") == "ff/85"
    assert _err_corner("something else") == "-"
