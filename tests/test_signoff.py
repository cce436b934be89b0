"""Sign-off flow: layout -> DRC (Magic + KLayout) -> LVS (netgen, from the GDS) -> guard ring -> PEX on the
comparator, the monitor and scbc (the design's netlist, the full form), DRC and LVS of scbc's small form
(ceripple/forms.py: CF_M = 2), the area row's drawn bounding boxes (full form only), and the planted
faults each check must catch: a mis-sized device, a metal1 spacing cut, the guard ring removed, a flying
cap's plates shorted, a MiM-to-MiM space one grid step below the kit rule (with the control exactly
at the rule), and on the whole block (small form) a net between two cells opened and a pin label moved
onto another pin (each with the unfaulted block's LVS as the control)."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ceripple import forms, inventory, provenance, pybench

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
ENV = dict(os.environ, PDK_ROOT=PDK)
for _k in ("CERIPPLE_SPEC", "CERIPPLE_NETLIST_DIR", "CERIPPLE_LAYOUT_DIR", "DRC_MAG", "DRC_GDS", "DRC_OUT",
           "LVS_MAG", "LVS_GDS", "LVS_OUT"):
    ENV.pop(_k, None)

# the tools and the kit are checked once for the session (tests/conftest.py): a missing one is an error


def sh(*args, env=None):
    return subprocess.run(list(args), cwd=ROOT, env=dict(ENV, **(env or {})), capture_output=True, text=True)


def form_env(form: str) -> dict:
    """The environment of the sign-off scripts for `form` (its netlist folder written first)."""
    if form == "full":
        return {}
    forms.make(form)
    return forms.env(form)


_layouts: dict[tuple, subprocess.CompletedProcess] = {}


def layout(cell: str, form: str = "full") -> Path:
    """Build the cell's layout in `form` once per session; a cell without its netlist or layout script is
    an error. -> the layout folder."""
    if (cell, form) not in _layouts:
        for f in (ROOT / "netlist" / f"{cell}.spice", ROOT / "layout" / f"{cell}.tcl"):
            assert f.is_file(), f"{f.relative_to(ROOT)} missing: {cell} cannot be signed off"
        _layouts[(cell, form)] = sh("bash", "signoff/layout.sh", cell, env=form_env(form))
    r = _layouts[(cell, form)]
    assert r.returncode == 0, f"layout.sh {cell} ({form} form) failed:\n{r.stdout}\n{r.stderr}"
    return forms.dirs(form)["layout"]


# full form (the design): DRC, LVS, guard ring, PEX. scbc's full form costs ~70 s (KLayout ~55 s of it), so
# CI checks the design's own converter, not only a stand-in: its reports count in the drc / lvs rows
CELLS = ["comparator", "monitor", "scbc", "coldstart"]
FORM_CELLS = [("small", "scbc")]             # and scbc's small form, the planted faults' base
LAID_OUT = sorted(p.stem for p in (ROOT / "layout").glob("*.tcl") if p.stem != "lib")


def report(form: str, cell: str, kind: str, folder: Path | None = None) -> dict:
    return json.loads(((folder or forms.dirs(form)["signoff"]) / f"{cell}.{kind}.json").read_text())


def assert_form(d: dict, form: str):
    nd = forms.dirs(form)["netlist"].relative_to(ROOT).as_posix()
    assert d["form"] == form and d["netlist_dir"] == nd, f"report of form {d.get('form')} / {d.get('netlist_dir')}"


# ------------------------------------------------------------------------- DRC / LVS / ring / PEX, full form
@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean(cell):
    layout(cell)
    r = sh("bash", "signoff/drc.sh", cell)
    d = report("full", cell, "drc")
    assert d["cell"] == cell and d["errors"] == d["magic"] + d["klayout"]
    assert_form(d, "full")
    assert r.returncode == 0 and d["errors"] == 0, f"{cell}: DRC {d}\n{r.stderr}"


def lvs_hint(cell: str, folder: Path) -> str:
    lay = folder / f"{cell}.lvs_layout.spice"
    if lay.is_file() and " VSS VSS sky130_fd_pr__cap_mim" in lay.read_text() and \
            " VSS VSS sky130_fd_pr__cap_mim" not in (ROOT / "netlist" / f"{cell}.spice").read_text():
        return "\nthe layout's dummy caps (VSS-VSS) are not in the schematic: see docs/signoff.md (XCDUM line)"
    return ""


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_clean(cell):
    """LVS compares the GDS read back into Magic (not the .mag) with the schematic; the stamp covers the GDS."""
    layout(cell)
    r = sh("bash", "signoff/lvs.sh", cell)
    d = report("full", cell, "lvs")
    assert r.returncode == 0 and d["errors"] == 0 and d["unique_match"] and not d["property_errors"], \
        f"{cell}: LVS {d}\n{r.stderr}{lvs_hint(cell, ROOT / 'build/signoff')}"
    assert_form(d, "full")
    assert set(d["checked"]) == {"gds", "schematic", "params"}, d["checked"]
    assert d["checked"]["gds"]["path"] == f"build/layout/{cell}.gds"


@pytest.mark.parametrize("cell", CELLS)
def test_guard_ring_closed(cell):
    layout(cell)
    r = sh("python3", "layout/check_guard_ring.py", cell)
    assert r.returncode == 0, r.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_pex_view_has_schematic_ports(cell):
    layout(cell)
    r = sh("bash", "signoff/pex.sh", cell)
    assert r.returncode == 0, r.stderr
    text = (ROOT / "build/pex" / f"{cell}.pex.spice").read_text()
    head = next(l for l in text.splitlines() if l.lower().startswith(".subckt"))
    sch = next(l for l in (ROOT / "netlist" / f"{cell}.spice").read_text().splitlines()
               if l.lower().startswith(f".subckt {cell} "))
    assert head.split()[1:] == sch.split()[1:], (head, sch)
    assert_form(report("full", cell, "pex"), "full")


# ------------------------------------------------------------------------- forms: scbc's small form in CI
@pytest.mark.parametrize("form,cell", FORM_CELLS)
def test_form_drc_clean(form, cell):
    lay = layout(cell, form)
    assert lay == ROOT / "build/forms" / form / "layout" and (lay / f"{cell}.gds").is_file()
    r = sh("bash", "signoff/drc.sh", cell, env=form_env(form))
    d = report(form, cell, "drc")
    assert_form(d, form)
    assert d["checked"]["gds"]["path"] == f"build/forms/{form}/layout/{cell}.gds"
    assert r.returncode == 0 and d["errors"] == 0, f"{cell} ({form} form): DRC {d}\n{r.stderr}"


@pytest.mark.parametrize("form,cell", FORM_CELLS)
def test_form_lvs_clean(form, cell):
    layout(cell, form)
    r = sh("bash", "signoff/lvs.sh", cell, env=form_env(form))
    d = report(form, cell, "lvs")
    assert_form(d, form)
    assert d["checked"]["schematic"]["path"] == f"build/forms/{form}/netlist/{cell}.spice"
    assert d["checked"]["gds"]["path"] == f"build/forms/{form}/layout/{cell}.gds"
    assert r.returncode == 0 and d["errors"] == 0 and d["unique_match"] and not d["property_errors"], \
        f"{cell} ({form} form): LVS {d}\n{r.stderr}"


def test_small_form_differs_from_the_design_only_in_its_parameters():
    nd = forms.make("small")
    got = pybench.read_params((nd / "params.spice").read_text())
    want = pybench.read_params((ROOT / "netlist/params.spice").read_text())
    assert got == dict(want, CF_M=2) and want["CF_M"] != 2, (got, want)
    for f in (ROOT / "netlist").glob("*.spice"):
        if f.name != "params.spice":
            assert (nd / f.name).read_bytes() == f.read_bytes(), f.name


def test_form_report_never_goes_to_the_design_reports(tmp_path):
    """A small-form DRC/LVS pointed at build/signoff stops with one line and leaves the design's report
    alone."""
    layout("comparator")
    for script, var in (("drc.sh", "DRC_OUT"), ("lvs.sh", "LVS_OUT")):
        kind = script[:3]
        rep = ROOT / "build/signoff" / f"comparator.{kind}.json"
        before = rep.read_bytes() if rep.is_file() else None
        r = sh("bash", f"signoff/{script}", "comparator", env=dict(form_env("small"), **{var: "build/signoff"}))
        assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "small form" in r.stderr, r.stderr
        assert (rep.read_bytes() if rep.is_file() else None) == before


@pytest.mark.parametrize("form,cell", FORM_CELLS)
def test_small_form_report_is_not_counted_as_the_design(form, cell, tmp_path, monkeypatch):
    """The checker's drc/lvs rows count the design's (full-form) reports only: a small-form report is an
    error of the row, never a count, even where its provenance stamp holds (CERIPPLE_NETLIST_DIR set)."""
    layout(cell, form)
    for kind in ("drc", "lvs"):
        src = forms.dirs(form)["signoff"] / f"{cell}.{kind}.json"
        monkeypatch.setenv("CERIPPLE_NETLIST_DIR", str(forms.dirs(form)["netlist"]))
        # the report of this session's test_form_* run, made again if it is missing or no longer fresh
        if not src.is_file() or provenance.stale_reason(json.loads(src.read_text())):
            assert sh("bash", f"signoff/{kind}.sh", cell, env=form_env(form)).returncode in (0, 1)
        d = json.loads(src.read_text())
        assert provenance.stale_reason(d) is None
        assert_form(d, form)
        shutil.copy(src, tmp_path / src.name)
        monkeypatch.setattr(pybench, "SIGNOFF", tmp_path)
        row = {"name": kind, "bench": f"signoff:{kind}"}
        for netlist_dir in (str(forms.dirs(form)["netlist"]), None):
            if netlist_dir:
                monkeypatch.setenv("CERIPPLE_NETLIST_DIR", netlist_dir)
            else:
                monkeypatch.delenv("CERIPPLE_NETLIST_DIR", raising=False)
            res = pybench.signoff_row(row, "schematic")
            assert "tt/27" not in res["corners"], f"a {form}-form report was counted as the design's: {res}"
            assert len(res["errors"]) == 1, res["errors"]
            if netlist_dir:   # its stamp holds: the form is what refuses it
                assert f"{form} form" in res["errors"][0] and "not of the design" in res["errors"][0], res
                # nor does the inventory count it as the design's drc / lvs view
                monkeypatch.setattr(inventory, "SIGNOFF", tmp_path)
                ok, why = inventory._report(cell, kind)
                assert not ok and f"{form} form" in why, why
        (tmp_path / src.name).unlink()


def test_extracted_view_counts_the_bottom_plate_once():
    """The simulated extracted view (build/pex/scbc.pex.spice) holds each flying cap's bottom plate to
    substrate at about what the kit gives (12.4 aF/um2 of metal3 under the MiM, ../shared/kit-facts.md) plus
    its wiring, not that net's whole capacitance again: Magic's R+C flow with coupling wrote 2.48 pF from b2
    to VSS (the plate-to-plate coupling counted a second time, to ground), which ran the converter backwards."""
    layout("scbc")
    r = sh("bash", "signoff/pex.sh", "scbc")
    assert r.returncode == 0, r.stderr
    units = sum(1 for c in json.loads((ROOT / "build/layout/scbc.place.json").read_text())["caps"] if c["name"] == "XC2")
    plate = units * 25 * 25 * 12.4e-18           # F, the metal3 plate area of C2 (25 x 25 um units)
    to_vss = 0.0
    for line in (ROOT / "build/pex/scbc.pex.spice").read_text().splitlines():
        p = line.split()
        if line.startswith("C") and {q.split(".")[0] for q in p[1:3]} == {"b2", "VSS"}:
            v = p[3]
            to_vss += float(v[:-1]) * {"f": 1e-15, "p": 1e-12}[v[-1]] if v[-1] in "fp" else float(v)
    assert units == 34 and 0.5 * plate < to_vss < 2.5 * plate, f"b2 to VSS {to_vss * 1e12:.3f} pF against the plate's {plate * 1e12:.3f} pF"


def test_top_drc_and_lvs_clean():
    """The whole block as one cell (layout/ceripple.tcl: the four cells as subcells, routed, pins on its
    edge, VSS rings): Magic drc(full) on the hierarchy and KLayout on the top GDS, and LVS of the top GDS
    against netlist/ceripple.spice, in the design's form. Its reports count in the drc / lvs rows."""
    for cell in CELLS:
        layout(cell)
    layout("ceripple")
    r = sh("bash", "signoff/drc.sh", "ceripple")
    d = report("full", "ceripple", "drc")
    assert r.returncode == 0 and d["errors"] == 0 and d["magic"] == 0 and d["klayout"] == 0, f"DRC {d}\n{r.stderr}"
    r = sh("bash", "signoff/lvs.sh", "ceripple")
    d = report("full", "ceripple", "lvs")
    assert r.returncode == 0 and d["errors"] == 0 and d["unique_match"], f"LVS {d}\n{r.stderr}"
    assert_form(d, "full")


def test_area_row_takes_full_form_layouts_only(tmp_path, monkeypatch):
    """Every cell with a layout script gets its drawn bounding box from the design's layout in build/layout;
    a place.json of the small form (or one drawing another number of MiM units) is not taken."""
    monkeypatch.delenv("CERIPPLE_NETLIST_DIR", raising=False)
    for cell in LAID_OUT:
        layout(cell)
    res = pybench.area_row({"name": "area"}, "schematic")
    assert res["errors"] == [], res["errors"]
    cells = res["corners"]["tt/27"]["points"][0]["cells"]
    box = {}
    for cell in LAID_OUT:
        pl = json.loads((ROOT / "build/layout" / f"{cell}.place.json").read_text())
        x0, y0, x1, y1 = pl["bbox"]
        box[cell] = (x1 - x0) * (y1 - y0) / pl["units_per_um"] ** 2
        assert cells[cell]["layout_um2"] == pytest.approx(box[cell]), cells
    # the block's figure is the drawn top's box where the top is laid out, the cells' boxes beside it
    assert res["corners"]["tt/27"]["value"] == pytest.approx(box["ceripple"] * 1e-6)
    assert cells["ceripple"]["sum_of_cells_um2"] == pytest.approx(sum(a for c, a in box.items() if c != "ceripple"))
    # the small form's layout where the design's would be: refused, the estimate is used instead
    for form, cell in FORM_CELLS:
        small = layout(cell, form)
        lay = tmp_path / "layout"
        lay.mkdir(exist_ok=True)
        pl = json.loads((small / f"{cell}.place.json").read_text())
        monkeypatch.setattr(pybench, "LAYOUT", lay)
        (lay / f"{cell}.place.json").write_text(json.dumps(pl))
        c = pybench.area_row({"name": "area"}, "schematic")["corners"]["tt/27"]["points"][0]["cells"][cell]
        assert "layout_um2" not in c and c.get("estimate") and "not the design's" in c["layout_refused"], c
        # a place.json that does not say where it came from: the drawn MiM units give it away
        for k in ("netlist_dir", "params"):
            pl.pop(k, None)
        (lay / f"{cell}.place.json").write_text(json.dumps(pl))
        c = pybench.area_row({"name": "area"}, "schematic")["corners"]["tt/27"]["points"][0]["cells"][cell]
        assert "layout_um2" not in c and "unit" in c["layout_refused"], c


def test_stamp_and_layout_of_another_form_are_refused():
    """drc/lvs/pex check that the layout read was made from the netlist folder of the form."""
    layout("comparator")
    env = dict(form_env("small"), CERIPPLE_LAYOUT_DIR=str(ROOT / "build/layout"))
    for script in ("drc.sh", "lvs.sh", "pex.sh"):
        r = sh("bash", f"signoff/{script}", "comparator", env=env)
        assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "netlist" in r.stderr, \
            (script, r.stderr)


# ------------------------------------------------------------------------- planted faults
def fault(kind: str, cell: str, form: str = "full", *extra) -> Path:
    args = ["python3", "signoff/faults.py"] + (["--form", form] if form != "full" else []) + [kind, cell, *extra]
    f = sh(*args)
    assert f.returncode == 0, f.stderr
    folder = Path(f.stdout.strip())
    assert folder.parent == forms.dirs(form)["faults"], folder
    return folder


@pytest.mark.fault("device_missized")
def test_fault_missized_device_fails_lvs():
    layout("comparator")
    folder = fault("missize", "comparator")
    r = sh("bash", "signoff/lvs.sh", "comparator",
           env={"LVS_GDS": str(folder / "comparator.gds"), "LVS_OUT": str(folder)})
    d = report("full", "comparator", "lvs", folder)
    assert d["checked"]["gds"]["path"].endswith("missize_comparator/comparator.gds")
    assert r.returncode != 0 and d["errors"] > 0
    # the fault is a size, not a connection: netgen must report it as a property error
    assert d["property_errors"], f"mis-sized device not reported as a property error: {d}"


@pytest.mark.fault("spacing_cut")
def test_fault_spacing_fails_drc():
    layout("comparator")
    folder = fault("spacing", "comparator")
    r = sh("bash", "signoff/drc.sh", "comparator",
           env={"DRC_MAG": str(folder / "comparator.mag"), "DRC_GDS": str(folder / "comparator.gds"),
                "DRC_OUT": str(folder)})
    d = report("full", "comparator", "drc", folder)
    assert r.returncode != 0
    assert d["magic"] > 0 and d["klayout"] > 0, f"both decks must flag the 0.07 um metal1 gap: {d}"


@pytest.mark.fault("guard_ring_removed")
@pytest.mark.parametrize("cell", ["monitor", "comparator"])
def test_fault_ring_removed_fails_ring_check(cell):
    layout(cell)
    folder = fault("noring", cell)
    ok = sh("python3", "layout/check_guard_ring.py", cell)
    bad = sh("python3", "layout/check_guard_ring.py", cell, "--mag", str(folder / f"{cell}.mag"))
    assert ok.returncode == 0, ok.stderr
    assert bad.returncode == 1, f"ring check passed a layout without its ring: {bad.stdout}{bad.stderr}"


@pytest.mark.fault("flycap_plates_shorted")
@pytest.mark.parametrize("form,cell", FORM_CELLS)
def test_fault_flycap_plates_shorted_fails_lvs(form, cell):
    """One unit of a flying cap (C1..C3 of the netlist) gets its top plate tied to its bottom plate;
    LVS of that GDS must fail (the two plate nets merge), while the unchanged layout matches."""
    layout(cell, form)
    folder = fault("flycap", cell, form)
    f = json.loads((folder / "fault.json").read_text())
    assert f["device"] in ("XC1", "XC2", "XC3") and f["top"] != f["bot"], f
    r = sh("bash", "signoff/lvs.sh", cell, env=dict(form_env(form), LVS_GDS=str(folder / f"{cell}.gds"),
                                                   LVS_OUT=str(folder)))
    d = report(form, cell, "lvs", folder)
    assert_form(d, form)
    assert r.returncode == 1 and d["errors"] > 0 and not d["unique_match"], f"shorted flying cap passed LVS: {d}"
    ok = sh("bash", "signoff/lvs.sh", cell, env=form_env(form))
    assert ok.returncode == 0, f"the unchanged {cell} ({form} form) must pass LVS for the fault to mean anything"


MIM_CASES = [("full", "monitor")] + FORM_CELLS     # the monitor's C_INT array; scbc's flying-cap grid


def capm_space_violations(gds: Path, cell: str, d_um: float) -> int:
    """The number of capm (89/44) pairs of the GDS closer than d_um (KLayout, euclidean)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    reg = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(89, 44)))
    reg.merge()
    return reg.space_check(round(d_um / ly.dbu)).count()


def mim_drc(kind: str, form: str, cell: str):
    layout(cell, form)
    folder = fault(kind, cell, form)
    f = json.loads((folder / "fault.json").read_text())
    r = sh("bash", "signoff/drc.sh", cell, env=dict(form_env(form), DRC_MAG=str(folder / f"{cell}.mag"),
                                                   DRC_GDS=str(folder / f"{cell}.gds"), DRC_OUT=str(folder)))
    d = report(form, cell, "drc", folder)
    assert f["rule_um"] == 0.84, f"capm.2a of the kit changed: {f}"
    return folder, f, r, d


@pytest.mark.fault("mim_spacing_cut")
@pytest.mark.parametrize("form,cell", MIM_CASES)
def test_fault_mim_space_below_rule_fails_drc(form, cell):
    """Two adjacent MiM units brought to capm.2a - 0.005 um: both decks must flag capm.2a."""
    folder, f, r, d = mim_drc("mimcut", form, cell)
    assert f["space_um"] == pytest.approx(f["rule_um"] - 0.005), f
    assert capm_space_violations(folder / f"{cell}.gds", cell, f["rule_um"]) >= 1, "the GDS has no capm pair below the rule"
    assert r.returncode == 1 and d["magic"] > 0 and d["klayout"] > 0, f"both decks must flag the cut: {d}"
    assert "(capm.2a)" in Path(d["report"]).read_text(), "Magic did not report capm.2a"
    assert "'capm.2a'" in Path(d["klayout_report"]).read_text(), "KLayout did not report capm.2a"


@pytest.mark.fault("mim_spacing_cut")
@pytest.mark.parametrize("form,cell", MIM_CASES)
def test_mim_space_at_rule_passes_drc(form, cell):
    """The control: the same two units exactly at capm.2a pass both decks (the gate is at the rule)."""
    folder, f, r, d = mim_drc("mimrule", form, cell)
    assert f["space_um"] == pytest.approx(f["rule_um"]), f
    gds = folder / f"{cell}.gds"
    assert capm_space_violations(gds, cell, f["rule_um"]) == 0
    assert capm_space_violations(gds, cell, f["rule_um"] + 0.005) >= 1, "no capm pair exactly at the rule"
    assert r.returncode == 0 and d["magic"] == 0 and d["klayout"] == 0, f"a space at the rule must pass: {d}\n{r.stderr}"


# ------------------------------------------------------------------------- planted faults on the top
# The whole block in the small form (CF_M = 2: the cheapest top that is still the design's hierarchy).
# Each LVS of the top takes about 70 s (the hierarchical extraction): the control, the unfaulted top's LVS,
# runs once a session, beside the first fault's LVS (CI has two cores).
TOP_FORM = "small"
_top_control: dict = {}


def lvs_start(cell: str, form: str, folder: Path | None = None) -> subprocess.Popen:
    env = dict(ENV, **form_env(form))
    if folder is not None:
        env.update(LVS_GDS=str(folder / f"{cell}.gds"), LVS_OUT=str(folder))
    return subprocess.Popen(["bash", "signoff/lvs.sh", cell], cwd=ROOT, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def snapshot(*folders: Path) -> dict:
    return {p: p.read_bytes() for d in folders if d.is_dir() for p in sorted(d.iterdir()) if p.is_file()}


def top_fault_lvs(kind: str, *extra) -> tuple[dict, subprocess.CompletedProcess, dict, str]:
    """Plant `kind` on the top's layout of TOP_FORM and run LVS of its GDS, with the control beside it;
    the layout folders (the form's and build/layout) must come out of the fault script byte for byte.
    -> (fault.json, the LVS run, its report, the netgen report's text)"""
    for cell in CELLS:
        layout(cell, TOP_FORM)
    lay = layout("ceripple", TOP_FORM)
    before = snapshot(lay, ROOT / "build/layout")
    folder = fault(kind, "ceripple", TOP_FORM, *extra)
    assert snapshot(lay, ROOT / "build/layout") == before, f"faults.py {kind} changed a layout folder"
    procs = {"fault": lvs_start("ceripple", TOP_FORM, folder)}
    if "control" not in _top_control:
        procs["control"] = lvs_start("ceripple", TOP_FORM)
    done = {}
    for k, p in procs.items():
        out, err = p.communicate()
        done[k] = subprocess.CompletedProcess(p.args, p.returncode, out, err)
    if "control" in done:
        _top_control["control"] = (done["control"], report(TOP_FORM, "ceripple", "lvs"))
    ok, d0 = _top_control["control"]
    assert ok.returncode == 0 and d0["errors"] == 0 and d0["unique_match"], \
        f"the unfaulted top ({TOP_FORM} form) must pass LVS for the fault to mean anything: {d0}\n{ok.stderr}"
    d = report(TOP_FORM, "ceripple", "lvs", folder)
    assert_form(d, TOP_FORM)
    assert d["checked"]["gds"]["path"].endswith(f"faults/{kind}_ceripple/ceripple.gds"), d["checked"]
    return json.loads((folder / "fault.json").read_text()), done["fault"], d, Path(d["report"]).read_text()


@pytest.mark.fault("net_opened")
def test_fault_top_net_opened_fails_lvs():
    """One via3 of the route joining the monitor's VINT1 to the comparator's INP taken out (the metal of
    both layers left in place): LVS of the top must fail on that net, while the unfaulted top matches."""
    f, r, d, text = top_fault_lvs("opennet", "VINT1")
    assert f["net"] == "VINT1" and f["cells"] == ["Xcmp", "Xmon"], f
    assert r.returncode == 1 and d["errors"] > 0 and not d["unique_match"], f"opened VINT1 passed LVS: {d}"
    assert "Netlists do not match" in text and "Net: VINT1" in text, "netgen did not report VINT1 as the mismatch"


def test_fault_top_pin_label_moved_fails_lvs():
    """DOUT's pin label moved onto the nearest pin of its edge (FIRE's pin shape): the block then has
    two pins on one net and DOUT's net without its pin. LVS of the top must fail on the pins."""
    f, r, d, text = top_fault_lvs("pinmove", "DOUT")
    assert f["pin"] == "DOUT" and f["onto"] == "FIRE" and f["from"] != f["to"], f
    assert r.returncode == 1 and d["errors"] > 0 and not d["unique_match"], f"moved DOUT label passed LVS: {d}"
    assert "failed pin matching" in text, "netgen did not report the pins as the mismatch"


# ------------------------------------------------------------------------- placement
def test_monitor_cint_common_centroid_with_dummy_ring():
    """C_INT1/C_INT2 units share one centroid and every one of them is inside the dummy ring."""
    layout("monitor")
    pl = json.loads((ROOT / "build/layout/monitor.place.json").read_text())
    caps = pl["caps"]
    groups: dict[str, list] = {}
    for c in caps:
        if not c["name"].startswith("dummy_"):
            groups.setdefault(c["name"], []).append(c["bbox"])
    pair = [n for n, v in groups.items() if len(v) > 1]
    assert len(pair) == 2, f"expected one matched pair of multi-unit caps, got {pair}"
    cen = {n: (sum((b[0] + b[2]) / 2 for b in groups[n]) / len(groups[n]),
               sum((b[1] + b[3]) / 2 for b in groups[n]) / len(groups[n])) for n in pair}
    (ax, ay), (bx, by) = cen.values()
    assert abs(ax - bx) <= 2 and abs(ay - by) <= 2, f"centroids differ: {cen}"
    dummies = [c["bbox"] for c in caps if c["name"].startswith("dummy_")]
    m = len(groups[pair[0]])
    assert len(dummies) == 4 * (m + 2) - 2 * m
    arr = dummies + groups[pair[0]] + groups[pair[1]]
    x1, y1 = min(b[0] for b in arr), min(b[1] for b in arr)
    x2, y2 = max(b[2] for b in arr), max(b[3] for b in arr)
    for b in groups[pair[0]] + groups[pair[1]]:
        assert b[0] > x1 and b[1] > y1 and b[2] < x2 and b[3] < y2, "active unit on the array edge (no dummy outside)"
