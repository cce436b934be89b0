"""A DRC/LVS/PEX report is read only if it was made from the current files: its provenance stamp
(ceripple/provenance.py) must match layout/, netlist/, the kit the specification names and every file
it checked. A stale report or one without a stamp is refused, and the checker's row gets the reason
as an error instead of a count. The sign-off scripts take the kit from the specification's pdk:."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ceripple import provenance, pybench

ROOT = Path(__file__).resolve().parent.parent
ENV = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
for _k in ("CERIPPLE_SPEC", "CERIPPLE_NETLIST_DIR", "CERIPPLE_LAYOUT_DIR", "DRC_MAG", "DRC_GDS", "DRC_OUT",
           "LVS_MAG", "LVS_GDS", "LVS_OUT"):
    ENV.pop(_k, None)
DRC_ROW = {"name": "drc", "bench": "signoff:drc"}


def sh(*args, env=None):
    return subprocess.run(list(args), cwd=ROOT, env=dict(ENV, **(env or {})), capture_output=True, text=True)


@pytest.fixture(autouse=True)
def _clean_env(monkeypatch):
    for k in ("CERIPPLE_SPEC", "CERIPPLE_NETLIST_DIR"):
        monkeypatch.delenv(k, raising=False)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """A DRC report on the comparator made by the real flow: layout.sh, then drc.sh on a copy of the
    layout (DRC_MAG/DRC_GDS/DRC_OUT, as the planted-fault tests do), so that another layout run meanwhile
    does not touch the files this report checked. -> (report folder, report path)"""
    # the layout of this session is reused: regenerating it (Magic stamps the date into the GDS) would
    # make the sign-off tests' reports on build/layout stale for the checker that reads them after
    if not all((ROOT / "build/layout" / f"comparator.{ext}").is_file() for ext in ("mag", "gds")):
        r = sh("bash", "signoff/layout.sh", "comparator")
        assert r.returncode == 0, f"layout.sh comparator failed:\n{r.stdout}\n{r.stderr}"
    d = tmp_path_factory.mktemp("fresh_drc")
    for ext in ("mag", "gds"):
        shutil.copy(ROOT / "build/layout" / f"comparator.{ext}", d / f"comparator.{ext}")
    r = sh("bash", "signoff/drc.sh", "comparator",
           env={"DRC_MAG": str(d / "comparator.mag"), "DRC_GDS": str(d / "comparator.gds"), "DRC_OUT": str(d)})
    assert r.returncode == 0, f"drc.sh comparator failed:\n{r.stdout}\n{r.stderr}"
    rep = d / "comparator.drc.json"
    assert rep.is_file()
    assert not list(d.glob("*.stamp.json")), "drc.sh left its stamp scratch file behind"
    return d, rep


def load(rep: Path) -> dict:
    return json.loads(rep.read_text())


def copy_report(fresh, dst: Path, **edit) -> Path:
    """The fresh report copied into dst (a folder the checker is pointed at), with fields replaced."""
    d = load(fresh[1])
    d.update(edit)
    dst.mkdir(parents=True, exist_ok=True)
    out = dst / "comparator.drc.json"
    out.write_text(json.dumps(d))
    return out


def checker_row(monkeypatch, folder: Path):
    monkeypatch.setattr(pybench, "SIGNOFF", folder)
    return pybench.signoff_row(DRC_ROW, "schematic")


def assert_refused(res, words):
    assert res is not None
    assert "tt/27" not in res["corners"], f"a stale report was counted: {res}"
    assert len(res["errors"]) == 1 and res["errors"][0].startswith("tt/27: "), res["errors"]
    for w in words:
        assert w in res["errors"][0], (w, res["errors"][0])


def test_report_records_its_provenance(fresh):
    folder, rep = fresh
    d = load(rep)
    assert d["kind"] == "drc" and d["errors"] == 0 and d["pdk"] == provenance.current_pdk()
    assert d["sources_sha"] == provenance.sources_hash("comparator")
    assert set(d["checked"]) == {"mag", "gds"}
    assert d["form"] == "full" and d["netlist_dir"] == "netlist"     # made from the design's netlist/
    for name in ("mag", "gds"):
        assert Path(d["checked"][name]["path"]) == folder / f"comparator.{name}"
        assert d["checked"][name]["sha"] == provenance.file_hash(folder / f"comparator.{name}")


def test_fresh_report_is_accepted(fresh, monkeypatch):
    """The case just inside: nothing changed since the report was made."""
    folder, rep = fresh
    assert provenance.stale_reason(load(rep)) is None
    res = checker_row(monkeypatch, folder)
    assert res["errors"] == [], res
    assert res["corners"]["tt/27"]["value"] == 0


def test_changed_sources_make_the_report_stale(fresh, monkeypatch, tmp_path):
    _, rep = fresh
    src = tmp_path / "src"
    for d in provenance.SOURCE_DIRS:
        shutil.copytree(ROOT / d, src / d, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(provenance, "SOURCE_ROOT", src)
    # an exact copy of layout/ and netlist/ hashes the same: the hash is of the contents
    assert provenance.stale_reason(load(rep)) is None
    f = src / "netlist" / "comparator.spice"
    f.write_text(f.read_text() + "* one more comment line\n")
    why = provenance.stale_reason(load(rep), rep)
    assert why and "other sources" in why and "drc.sh comparator" in why, why
    assert "\n" not in why
    res = checker_row(monkeypatch, rep.parent)
    assert_refused(res, ["other sources", "comparator.drc.json"])
    # a layout script changed (not a netlist) counts as well
    f.write_text(f.read_text().replace("* one more comment line\n", ""))
    assert provenance.stale_reason(load(rep)) is None
    g = src / "layout" / "gen.py"
    g.write_bytes(g.read_bytes() + b"\n")
    assert provenance.stale_reason(load(rep)) is not None


def test_netlist_read_from_elsewhere_makes_the_report_stale(fresh, monkeypatch, tmp_path):
    """CERIPPLE_NETLIST_DIR (layout and LVS read the netlist from there) is part of the sources."""
    _, rep = fresh
    alt = tmp_path / "netlist"
    shutil.copytree(ROOT / "netlist", alt)
    (alt / "comparator.spice").write_text((alt / "comparator.spice").read_text() + "* tried here\n")
    monkeypatch.setenv("CERIPPLE_NETLIST_DIR", str(alt))
    assert "other sources" in (provenance.stale_reason(load(rep)) or "")


def test_changed_gds_makes_the_report_stale(fresh, monkeypatch, tmp_path):
    folder, rep = fresh
    gds = tmp_path / "comparator.gds"
    shutil.copy(folder / "comparator.gds", gds)
    d = load(rep)
    d["checked"]["gds"]["path"] = str(gds)
    out = copy_report(fresh, tmp_path / "signoff", checked=d["checked"])
    assert provenance.stale_reason(load(out)) is None   # same bytes elsewhere: still the file checked
    data = bytearray(gds.read_bytes())
    data[len(data) // 2] ^= 0x01
    gds.write_bytes(bytes(data))
    why = provenance.stale_reason(load(out), out)
    assert why and str(gds) in why and "changed" in why, why
    assert_refused(checker_row(monkeypatch, out.parent), [str(gds), "changed"])
    gds.unlink()
    why = provenance.stale_reason(load(out), out)
    assert why and "no longer exists" in why, why
    assert_refused(checker_row(monkeypatch, out.parent), ["no longer exists"])


@pytest.mark.parametrize("drop", [("sources_sha", "checked", "pdk"), ("checked",), ("sources_sha",)])
def test_report_without_provenance_is_refused(fresh, monkeypatch, tmp_path, drop):
    d = load(fresh[1])
    for k in drop:
        d.pop(k)
    out = tmp_path / "comparator.drc.json"
    out.write_text(json.dumps(d))
    why = provenance.stale_reason(d, out)
    assert why and "provenance" in why and "drc.sh comparator" in why, why
    assert_refused(checker_row(monkeypatch, tmp_path), ["provenance"])


@pytest.mark.parametrize("edit", [{"form": "small", "netlist_dir": "build/forms/small/netlist"},
                                  {"form": "full", "netlist_dir": "build/forms/small/netlist"},
                                  {"form": "other", "netlist_dir": "/tmp/netlist"}])
def test_report_of_another_form_is_not_counted(fresh, monkeypatch, tmp_path, edit):
    """Its stamp holds, but the report is not of the design's netlist (ceripple/forms.py): an error of the
    row, never a count."""
    out = copy_report(fresh, tmp_path, **edit)
    assert provenance.stale_reason(load(out)) is None
    assert_refused(checker_row(monkeypatch, tmp_path), ["not of the design's netlist"])


@pytest.mark.parametrize("drop", ["form", "netlist_dir"])
def test_report_that_names_half_its_form_is_refused(fresh, monkeypatch, tmp_path, drop):
    d = load(fresh[1])
    d.pop(drop)
    (tmp_path / "comparator.drc.json").write_text(json.dumps(d))
    assert_refused(checker_row(monkeypatch, tmp_path), ["but not both"])


def test_report_without_its_form_counts_only_without_another_netlist_folder(fresh, monkeypatch, tmp_path):
    """A report that does not name its form (made before reports did): its fresh stamp proves the design's
    netlist only while no other netlist folder is in use, since such a folder is part of sources_sha."""
    d = load(fresh[1])
    d.pop("form")
    d.pop("netlist_dir")
    (tmp_path / "comparator.drc.json").write_text(json.dumps(d))
    res = checker_row(monkeypatch, tmp_path)
    assert res["errors"] == [] and res["corners"]["tt/27"]["value"] == 0, res
    alt = tmp_path / "small" / "netlist"
    shutil.copytree(ROOT / "netlist", alt)
    monkeypatch.setenv("CERIPPLE_NETLIST_DIR", str(alt))
    monkeypatch.setattr(provenance, "stale_reason", lambda d, p=None: None)   # even were its stamp to hold
    assert_refused(checker_row(monkeypatch, tmp_path), ["does not say which form", "CERIPPLE_NETLIST_DIR"])


def test_report_with_empty_checked_is_refused(fresh):
    d = load(fresh[1])
    d["checked"] = {}
    assert provenance.stale_reason(d) is not None


def test_report_for_another_kit_is_refused(fresh, monkeypatch, tmp_path):
    spec = tmp_path / "ceripple.yaml"
    spec.write_text(nokit_spec())
    monkeypatch.setenv("CERIPPLE_SPEC", str(spec))
    why = provenance.stale_reason(load(fresh[1]))
    assert why and "nokit" in why, why


def test_one_stale_report_among_fresh_ones_gives_no_count(fresh, monkeypatch, tmp_path):
    """Two cells' reports, one stale: the row is an error, not the sum of the fresh one."""
    folder = tmp_path / "signoff"
    copy_report(fresh, folder)
    d = load(fresh[1])
    d.pop("sources_sha")
    d["cell"] = "monitor"
    (folder / "monitor.drc.json").write_text(json.dumps(d))
    assert_refused(checker_row(monkeypatch, folder), ["monitor.drc.json", "signoff/drc.sh monitor"])


def test_unreadable_report_is_an_error(monkeypatch, tmp_path):
    (tmp_path / "comparator.drc.json").write_text('{"cell": "comparator", "errors": 0')
    assert_refused(checker_row(monkeypatch, tmp_path), ["comparator.drc.json"])


def test_pex_stale_reason(monkeypatch, tmp_path):
    signoff, pex = tmp_path / "signoff", tmp_path / "pex"
    signoff.mkdir()
    pex.mkdir()
    monkeypatch.setattr(provenance, "SIGNOFF", signoff)
    monkeypatch.setattr(provenance, "PEX", pex)
    why = provenance.pex_stale_reason("comparator")
    assert why and "missing" in why and "pex.sh comparator" in why, why
    net = pex / "comparator.pex.spice"
    net.write_text(".subckt comparator a b\nR1 a b 1\n.ends\n")
    rep = signoff / "comparator.pex.json"
    rep.write_text(json.dumps({"cell": "comparator", "kind": "pex", "errors": 0,
                               **provenance.stamp("comparator", {"pex": net})}))
    assert provenance.pex_stale_reason("comparator") is None
    net.write_text(".subckt comparator a b\nR1 a b 2\n.ends\n")
    why = provenance.pex_stale_reason("comparator")
    assert why and "changed" in why, why
    # a report that does not record the pex netlist itself
    other = tmp_path / "other.spice"
    other.write_text("* x\n")
    rep.write_text(json.dumps({"cell": "comparator", "kind": "pex", "errors": 0,
                               **provenance.stamp("comparator", {"mag": other})}))
    why = provenance.pex_stale_reason("comparator")
    assert why and "comparator.pex.spice" in why, why


def test_stamp_cli(tmp_path):
    f = tmp_path / "x.txt"
    f.write_text("x\n")
    r = sh("python3", "-m", "ceripple.provenance", "stamp", "comparator", f"x={f}")
    assert r.returncode == 0, r.stderr
    d = json.loads(r.stdout)
    assert d["sources_sha"] == provenance.sources_hash("comparator")
    assert d["checked"] == {"x": {"path": str(f), "sha": provenance.file_hash(f)}}
    assert sh("python3", "-m", "ceripple.provenance", "stamp", "comparator", "nopath").returncode == 2


def nokit_spec() -> str:
    text = (ROOT / "spec" / "ceripple.yaml").read_text()
    new, n = re.subn(r"^pdk:.*$", "pdk: nokit", text, flags=re.M)
    assert n == 1, "spec/ceripple.yaml has no single top-level pdk: line"
    return new


@pytest.mark.parametrize("script,outvar,kind", [("drc.sh", "DRC_OUT", "drc"), ("lvs.sh", "LVS_OUT", "lvs")])
def test_unknown_kit_in_spec_stops_the_script(tmp_path, script, outvar, kind):
    """pdk: nokit -> one line naming nokit, exit 2; and the script's old report is gone (it stopped
    before writing one)."""
    spec = tmp_path / "ceripple.yaml"
    spec.write_text(nokit_spec())
    out = tmp_path / "out"
    out.mkdir()
    old = out / f"comparator.{kind}.json"
    old.write_text(json.dumps({"cell": "comparator", "errors": 0}))
    r = sh("bash", f"signoff/{script}", "comparator", env={"CERIPPLE_SPEC": str(spec), outvar: str(out)})
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    assert len(lines) == 1 and "nokit" in lines[0], r.stderr
    assert not old.exists(), f"{script} left its old report behind when it stopped"
