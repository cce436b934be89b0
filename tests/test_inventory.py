"""The inventory (what the specification names beyond its rows) and the release rule: an item counts as
built only on this run's evidence; an item not built and not listed fails CI, one built and still listed
fails CI; a release needs three recorded attempts and an analysis for every entry left on the list."""
import json
from argparse import Namespace

import pytest
import yaml

from ceripple import check, cli, inventory, provenance, specfile, unmet


@pytest.fixture
def spec():
    return specfile.load()


@pytest.fixture
def evidence(tmp_path, monkeypatch):
    """Evidence folders in tmp_path: results, sign-off reports, fault records."""
    res, sig, flt = tmp_path / "results", tmp_path / "signoff", tmp_path / "faults"
    for d in (res, sig, flt):
        d.mkdir()
    monkeypatch.setattr(inventory, "results_dir", lambda view, form="short": res)
    monkeypatch.setattr(inventory, "SIGNOFF", sig)
    monkeypatch.setattr(inventory, "FAULTS", flt)
    return res, sig, flt


def _inv(views=None, benches=(), faults=(), features=()):
    return {"views": views or {}, "benches": list(benches), "faults": list(faults), "features": list(features)}


def _item_entry(kind, item, **kw):
    return {"kind": kind, "item": item, "measured": "NOT BUILT", "reason": "r", "closes_by": "c", **kw}


def _verdict(spec, inv, entries, form="short"):
    return {(k, i): (vd, why) for k, i, vd, why, _ in check.item_verdicts({**spec, "inventory": inv}, entries, form)}


def test_committed_inventory_and_list_agree_by_kind(spec):
    entries = unmet.load(None, spec)
    items = specfile.inventory_items(spec)
    assert len(items["fault"]) == 10 and len(items["feature"]) == 4
    assert {c for c in spec["inventory"]["views"]} == set(spec["cells"])
    bk = unmet.by_kind(entries)
    assert all(bk[k] > 0 for k in unmet.KINDS)
    assert unmet.length_text(entries).startswith(f"{len(entries)} entries (")


@pytest.mark.parametrize("caught, built", [(True, True), (False, False)])
def test_fault_counts_only_when_its_test_caught_it(spec, evidence, caught, built):
    inv = _inv(faults=[{"name": "net_opened", "check": "lvs", "what": "w"}])
    assert _verdict(spec, inv, [])[("fault", "net_opened")][0] == "FAIL"        # no record: not built
    inventory.record_fault("net_opened", "tests/x.py::test_a", True)
    inventory.record_fault("net_opened", "tests/x.py::test_b", caught)          # every test must catch it
    vd = _verdict(spec, inv, [])[("fault", "net_opened")][0]
    assert vd == ("BUILT" if built else "FAIL")


def test_not_built_and_not_listed_fails_listed_is_unmet_built_and_listed_fails(spec, evidence):
    inv = _inv(features=[{"name": "canary_cell", "row": "no_such_row_yet", "what": "w"}])
    assert _verdict(spec, inv, [])[("feature", "canary_cell")][0] == "FAIL"
    e = _item_entry("feature", "canary_cell")
    assert _verdict(spec, inv, [e])[("feature", "canary_cell")][0] == "UNMET"
    # built: the feature's row exists and gave a figure in this run
    res, _, _ = evidence
    inv = _inv(features=[{"name": "canary_cell", "row": "comparator_static", "what": "w"}])
    (res / "comparator_static.json").write_text(json.dumps({"corners": {"tt/27": {"value": 1}}}))
    assert _verdict(spec, inv, [])[("feature", "canary_cell")][0] == "BUILT"
    vd, why = _verdict(spec, inv, [e])[("feature", "canary_cell")]
    assert vd == "LISTED-BUILT" and "remove it" in why
    # listed for its CI cost and built in the full form: stays unmet, as rows do
    cost = _item_entry("feature", "canary_cell", ci=False, cost="1 CPU-h")
    assert _verdict(spec, inv, [cost], "full")[("feature", "canary_cell")][0] == "UNMET"


def test_bench_counts_only_when_a_row_ran_it(spec, evidence):
    res, _, _ = evidence
    inv = _inv(benches=[{"name": "tb_comparator_power", "what": "w"}])
    assert _verdict(spec, inv, [])[("bench", "tb_comparator_power")][0] == "FAIL"
    (res / "comparator_static.json").write_text(json.dumps({"corners": {}, "errors": ["tt/27: x"]}))
    assert _verdict(spec, inv, [])[("bench", "tb_comparator_power")][0] == "FAIL"   # ran, no figure
    (res / "comparator_static.json").write_text(json.dumps({"corners": {"tt/27": {"value": 1}}}))
    assert _verdict(spec, inv, [])[("bench", "tb_comparator_power")][0] == "BUILT"


@pytest.mark.parametrize("report, stale, built", [
    ({"errors": 0}, None, True),                 # fresh, 0 errors: just inside
    ({"errors": 1}, None, False),                # one error: just past
    ({"errors": 0}, "made from other sources", False),
])
def test_layout_counts_only_with_fresh_clean_drc_and_lvs(spec, evidence, monkeypatch, report, stale, built):
    _, sig, _ = evidence
    monkeypatch.setattr(provenance, "stale_reason", lambda d, p=None: stale)
    for kind in ("drc", "lvs"):
        (sig / f"comparator.{kind}.json").write_text(json.dumps({"cell": "comparator", **report}))
    inv = _inv(views={"comparator": ["drc", "lvs", "layout"]})
    v = _verdict(spec, inv, [])
    for item in ("comparator/drc", "comparator/lvs", "comparator/layout"):
        assert v[("view", item)][0] == ("BUILT" if built else "FAIL"), v[("view", item)]
    # the layout needs both: a clean DRC with no LVS report is no layout
    (sig / "comparator.lvs.json").unlink()
    assert _verdict(spec, inv, [])[("view", "comparator/layout")][0] == "FAIL"


def test_check_fails_naming_an_unbuilt_unlisted_item(spec, evidence, tmp_path, monkeypatch, capsys):
    one = {**spec, "parameters": [], "inventory": _inv(features=[{"name": "canary_cell", "row": "x", "what": "w"}])}
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(one))
    u = tmp_path / "unmet.yaml"

    def run(entries):
        u.write_text(yaml.safe_dump({"unmet": entries}))
        return check.main(Namespace(spec=str(f), unmet=str(u), view="schematic", form="short", datasheet=""))
    assert run([]) == 1
    assert "check: feature canary_cell: not built and not on spec/unmet.yaml" in capsys.readouterr().err
    assert run([_item_entry("feature", "canary_cell")]) == 0
    out = capsys.readouterr().out
    assert "spec/unmet.yaml holds 1 entry (0 row, 0 view, 0 bench, 0 fault, 1 feature)" in out


@pytest.mark.parametrize("entry, msg", [
    (_item_entry("fault", "no_such_fault"), "not a fault of the spec's inventory"),
    (_item_entry("bench", "tb_scbc_leakage", measured=3.0), "must be 'NOT BUILT'"),
    (_item_entry("gadget", "x"), "kind 'gadget'"),
    (_item_entry("view", "scbc/layout", corners=["tt/27"]), "unknown field"),
    (_item_entry("view", "scbc/layout", attempts=[{"commit": "abc1234", "change": "x"}]), "exactly commit, change and figure"),
    (_item_entry("view", "scbc/layout", attempts=[{"commit": "HEAD", "change": "x", "figure": 1}]), "not a git commit"),
    (_item_entry("view", "scbc/layout", analysis="docs/hand_analysis.md §99"), "does not have"),
    (_item_entry("view", "scbc/layout", analysis="see the notes"), "must read 'docs/hand_analysis.md"),
])
def test_malformed_item_entries_are_clear_errors(spec, tmp_path, entry, msg):
    f = tmp_path / "unmet.yaml"
    f.write_text(yaml.safe_dump({"unmet": [entry]}))
    with pytest.raises(unmet.UnmetError, match=msg):
        unmet.load(f, spec)


def _attempts(n):
    return [{"commit": f"{i:07x}abc", "change": f"try {i}", "figure": 0.15 + i / 100} for i in range(n)]


@pytest.mark.parametrize("attempts, analysis, blocks", [
    (2, "docs/hand_analysis.md §5", True),      # one attempt short
    (3, None, True),                            # no analysis
    (3, "docs/hand_analysis.md §5", False),     # both: shown out of reach, does not block
])
def test_release_needs_three_attempts_and_an_analysis(spec, monkeypatch, tmp_path, capsys, attempts, analysis, blocks):
    e = {"kind": "row", "row": "area", "corners": ["tt/27"], "measured": 0.178, "reason": "r", "closes_by": "c",
         "attempts": _attempts(attempts), **({"analysis": analysis} if analysis else {})}
    f = tmp_path / "unmet.yaml"
    f.write_text(yaml.safe_dump({"unmet": [e]}))
    entries = unmet.load(f, spec)                                   # valid either way
    assert (unmet.blocking(entries) != []) == blocks
    monkeypatch.setattr(unmet, "load", lambda path=None, sp=None: entries)
    monkeypatch.setattr(check, "main", lambda a: 0)                 # the full-form check itself passes here
    rc = cli.main(["release", "--dry-run"])
    err = capsys.readouterr()
    if blocks:
        assert rc == 1 and "short of 3 recorded attempts and an analysis" in err.err and "area" in err.err
    else:
        assert rc == 0 and "could be tagged" in err.out
        # it stays printed as unmet, with its best figure
        text = "\n".join(unmet.table(entries, spec))
        assert "0.178 mm2" in text and "(out of reach)" in text and "0.17" in text
