"""The committed datasheet (ceripple/datasheet.py): the inventory view ceripple/datasheet is built only
when the committed datasheet of the run's form agrees with that run's figures, figure by figure, to the
list's 1 %; a figure just past that (on either side, of one row among many, of a row that stopped giving
one or started to), an edited markdown, a missing sidecar or another form's datasheet is not built."""
import json
from argparse import Namespace

import pytest

from ceripple import check, datasheet, inventory, specfile, unmet
from ceripple.paths import ROOT

SPEC = {"parameters": [{"name": "p_max", "spec": {"maximum": 60.0}},
                       {"name": "offset", "spec": {"maximum": 5e-3}},
                       {"name": "eff", "spec": {"minimum": 0.5}}]}
FIGS = {("p_max", "tt/27"): ("FAIL", 237.1), ("p_max", "ss/-20"): ("FAIL", 193.4),
        ("p_max", "ff/85"): ("FAIL", 770.0), ("offset", "tt/27"): ("PASS", 0.0),
        ("eff", "tt/27"): ("PASS", 0.8), ("eff", "tt/27", "pex"): ("PASS", 0.78),
        ("eff", "ss/-20"): ("NOT MEASURED", None)}


def write(tmp_path, figs=FIGS, form="short", text="# datasheet\n| p_max | 237 |\n"):
    md = tmp_path / "datasheet.md"
    md.write_text(text)
    datasheet.write_sidecar(md, form, figs, text, ["abc123"])
    return md


def agree(md, now, form="short"):
    return datasheet.agree(form, now, SPEC, md)


def test_tolerance_is_the_lists():
    assert datasheet.TOLERANCE == unmet.TOLERANCE


def test_same_figures_agree(tmp_path):
    ok, why = agree(write(tmp_path), dict(FIGS))
    assert ok and "6 figures of the run of abc123" in why, why


@pytest.mark.parametrize("key", [("p_max", "tt/27"), ("p_max", "ff/85"), ("eff", "tt/27"), ("eff", "tt/27", "pex")])
@pytest.mark.parametrize("factor, ok", [(1.0099, True), (0.9901, True), (1.0102, False), (0.9898, False)])
def test_one_figure_past_one_percent_on_either_side_is_stale(tmp_path, key, factor, ok):
    """one figure of several moved just past / just inside 1 % up or down, the rest unchanged"""
    md = write(tmp_path)
    now = dict(FIGS)
    st, v = now[key]
    now[key] = (st, v * factor)
    got, why = agree(md, now)
    assert got is ok, why
    if not ok:
        assert "stale" in why and f"{key[0]} {key[1]}" in why and "1 figure(s)" in why, why
        if len(key) == 3:
            assert "pex" in why


@pytest.mark.parametrize("v, ok", [(0.0099 * 5e-3, True), (0.0101 * 5e-3, False), (-0.0101 * 5e-3, False)])
def test_a_figure_near_zero_is_held_to_one_percent_of_its_limit(tmp_path, v, ok):
    md = write(tmp_path)
    assert agree(md, {**FIGS, ("offset", "tt/27"): ("PASS", v)})[0] is ok


def test_a_figure_gone_or_new_is_stale(tmp_path):
    md = write(tmp_path)
    ok, why = agree(md, {**FIGS, ("p_max", "ss/-20"): ("ERROR", None)})
    assert not ok and "no figure now" in why, why
    ok, why = agree(md, {**FIGS, ("eff", "ss/-20"): ("PASS", 0.7)})
    assert not ok and "no figure committed" in why, why
    # a row x corner this run has and the datasheet does not name at all
    ok, why = agree(md, {**FIGS, ("eff", "ff/85"): ("PASS", 0.7)})
    assert not ok and "eff ff/85" in why, why
    # a row x corner that gave no figure in either is no difference
    assert agree(md, {**FIGS, ("eff", "ff/85"): ("NOT MEASURED", None)})[0]


def test_edited_markdown_missing_sidecar_other_form_no_figures(tmp_path):
    md = write(tmp_path)
    md.write_text(md.read_text().replace("237", "60"))
    ok, why = agree(md, dict(FIGS))
    assert not ok and "not the text" in why, why
    md = write(tmp_path)
    datasheet.sidecar(md).unlink()
    ok, why = agree(md, dict(FIGS))
    assert not ok and "names no run" in why, why
    md = write(tmp_path, form="full")
    ok, why = agree(md, dict(FIGS))
    assert not ok and "full form's figures" in why, why
    md = write(tmp_path, figs={k: ("NOT MEASURED", None) for k in FIGS})
    ok, why = agree(md, {k: ("NOT MEASURED", None) for k in FIGS})
    assert not ok and "no figure" in why, why
    (tmp_path / "datasheet.md").unlink()
    ok, why = agree(md, dict(FIGS))
    assert not ok and "missing" in why, why
    md = write(tmp_path)
    ok, why = agree(md, None)
    assert not ok and "not compared" in why, why


def test_sidecar_is_written_with_the_markdown_by_the_checker(tmp_path, monkeypatch):
    """check.write_datasheet writes the sidecar of exactly the markdown it wrote and the figures given"""
    spec = specfile.load()
    md = tmp_path / "ds.md"
    monkeypatch.setattr(check, "views_side_by_side", lambda *a, **k: [])
    import ceripple.plots as plots
    monkeypatch.setattr(plots, "scbc_model_vs_sim", lambda *a, **k: [])
    monkeypatch.setattr(plots, "from_results", lambda *a, **k: [])
    check.write_datasheet([], [], spec, "schematic", "short", md, (), dict(FIGS))
    d = json.loads(datasheet.sidecar(md).read_text())
    assert d["form"] == "short" and len(d["figures"]) == len(FIGS)
    ok, why = datasheet.agree("short", dict(FIGS), SPEC, md)
    assert ok, why
    assert "simulated at commit" in md.read_text() and "ds.json" in md.read_text()


def test_inventory_view_compares_the_committed_file_of_the_form(tmp_path, monkeypatch):
    spec = specfile.load()
    md = write(tmp_path)
    monkeypatch.setitem(datasheet.COMMITTED, "short", md)
    inv = {"views": {"ceripple": ["datasheet"]}, "benches": [], "faults": [], "features": []}
    sp = {**spec, "inventory": inv}
    got = {i: (b, w) for k, i, b, w in inventory.evaluate(sp, "short", "schematic", dict(FIGS))}
    assert got["ceripple/datasheet"][0], got
    moved = {**FIGS, ("p_max", "tt/27"): ("FAIL", 250.0)}
    got = {i: (b, w) for k, i, b, w in inventory.evaluate(sp, "short", "schematic", moved)}
    assert not got["ceripple/datasheet"][0] and "stale" in got["ceripple/datasheet"][1]
    # a run that writes the committed datasheet of its form: built by that write
    got = {i: (b, w) for k, i, b, w in inventory.evaluate(sp, "short", "schematic", moved, True)}
    assert got["ceripple/datasheet"][0] and "written by this run" in got["ceripple/datasheet"][1]
    # the full form reads its own committed file, absent here
    monkeypatch.setitem(datasheet.COMMITTED, "full", tmp_path / "datasheet-full.md")
    got = {i: (b, w) for k, i, b, w in inventory.evaluate(sp, "full", "schematic", dict(FIGS))}
    assert not got["ceripple/datasheet"][0] and "missing" in got["ceripple/datasheet"][1]


def test_handover_views_only_on_the_top_cell(tmp_path):
    text = (ROOT / "spec" / "ceripple.yaml").read_text()
    bad = text.replace("    monitor:    [schematic, layout, drc, lvs, pex]",
                       "    monitor:    [schematic, layout, drc, lvs, pex, lef]")
    assert bad != text
    f = tmp_path / "spec.yaml"
    f.write_text(bad)
    with pytest.raises(specfile.SpecError, match="hand-over views"):
        specfile.load(f)


def test_committed_datasheet_holds_figures_and_says_where_from():
    """docs/datasheet.md, the CI form's: its sidecar names the form and commits, it is the text the sidecar
    was written with, and it holds figures (whether they are this run's is the inventory view's check)"""
    md = datasheet.COMMITTED["short"]
    d = json.loads(datasheet.sidecar(md).read_text())
    assert d["form"] == "short" and d["commits"], d.get("commits")
    assert sum(1 for x in d["figures"] if x[4] is not None) > 50
    import hashlib
    assert hashlib.sha256(md.read_bytes()).hexdigest() == d["md_sha"]
    assert "simulated at commit" in md.read_text()


# ------------------------------------------------------------------ what the extracted column says it holds
from ceripple import check as _check


@pytest.mark.parametrize("lines, kind", [
    (["C1 a b 1f", "C2 a 0 2f", "X1 a b c nfet"], "C with coupling, no R"),
    (["C1 a 0 1f", "C2 b VSS 2f"], "C to ground, no R"),
    (["C1 a b 1f", "R1 a a.1 10", "R2 b b.1 5"], "R+C"),
])
def test_the_extracted_column_is_named_by_the_netlists_element_lines(tmp_path, monkeypatch, lines, kind):
    f = tmp_path / "x.pex.spice"
    f.write_text("* extracted\n.subckt x a b\n" + "\n".join(lines) + "\n.ends\n")
    monkeypatch.setattr(_check.spice, "view_file", lambda cell, view: f)
    e = _check.pex_elements("x")
    assert e["R"] == sum(l.startswith("R") for l in lines) and e["C"] == sum(l.startswith("C") for l in lines)
    assert _check.extracted_kind([e]) == kind
    assert ("not in the figures" in _check._elements_text(e)) == (e["R"] == 0)


def test_mixed_or_missing_extracted_netlists_are_named_so(tmp_path, monkeypatch):
    rc = {"path": "a", "R": 3, "C": 2, "coupling": 1}
    c = {"path": "b", "R": 0, "C": 2, "coupling": 1}
    assert _check.extracted_kind([rc, c]) == "R+C in part, see below"
    assert _check.extracted_kind([rc, None]) == "netlist not found"
    monkeypatch.setattr(_check.spice, "view_file", lambda cell, view: tmp_path / "none.spice")
    assert _check.pex_elements("x") is None


# ------------------------------------------------------------------ figures the cell notes quote from CI's run
# (note, row, corner, the text the note prints, its significant digits): a note that quotes CI's figure must
# quote the committed datasheet's (docs/datasheet.json, held to every CI run), so it cannot go stale unseen
QUOTED = [
    ("docs/cells/scbc.md", "scbc_sleep_leak", "ff/85", "1.17 nA", 3),
    ("docs/cells/scbc.md", "scbc_sleep_leak", "tt/27", "0.017 nA", 2),
    ("docs/cells/comparator.md", "comparator_static", "tt/27", "2.28 pA", 3),
    ("docs/cells/comparator.md", "comparator_static", "ff/85", "34.1 pA", 3),
    ("docs/cells/comparator.md", "comparator_static", "ss/-20", "3.31 pA", 3),
]


@pytest.mark.parametrize("note, row, corner, text, digits", QUOTED)
def test_a_cell_note_quoting_cis_figure_quotes_the_datasheets(note, row, corner, text, digits):
    from ceripple.paths import ROOT
    figures = {(r, c, v): x for r, c, v, _, x in json.loads((ROOT / "docs" / "datasheet.json").read_text())["figures"]}
    got = figures[(row, corner, "schematic")]
    assert f"{got:.{digits}g}" == text.split()[0], f"{note}: {row} {corner} quoted {text}, the datasheet has {got:.4g}"
    body = " ".join((ROOT / note).read_text().split())
    assert f"{corner.replace('/', ' ').replace('-', '−')} °C {text}" in body or text in body, f"{note} does not quote {text}"
