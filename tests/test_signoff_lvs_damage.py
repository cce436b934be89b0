"""The LVS gate against damage to the schematic alone (ceripple/lvsdamage.py, signoff/lvs.sh LVS_EXTRACTED).

Besides the planted layout faults, CI damages a copy of the netlist in two more ways and LVS alone must
fail each: one device's W or L just past the kit's netgen tolerance (the setup holds MOS W and L to 1 %),
and two ports of a cell's .subckt line swapped. Each size damage has its case just past the tolerance on
either side (must FAIL) and just inside it (must PASS), on devices of every MOS kind of the design and in
every cell that is signed off; the port swap must fail the LVS of the block, which instantiates the cell by
position (the cell's own LVS pairs ports by name and passes, which is why the block is the one judged).

The derivation of the expected verdict is tested without tools first; the runs then compare each damaged
copy with the layout netlist the design's own LVS extracted from today's layout (tests/test_signoff.py,
which pytest runs before this file, draws the layouts and writes those reports; each comparison is one
netgen run, about a second)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from ceripple import lvsdamage as L
from ceripple.netlist import logical_lines

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
SETUP = L.setup_file()
MOS = ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
       "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_03v3_nvt")
PAST, INSIDE = 1.0125, 1.0075          # 1.25 % and 0.75 % against the kit's 1 %


def text(cell: str) -> str:
    return (NETLIST / f"{cell}.spice").read_text()


def device_line(cell: str, model: str | None = None, prop: str = "w") -> tuple[str, str, float]:
    """The first device line of the cell's netlist (of `model` when given) whose `prop` is a plain number:
    (its raw line, the instance name, the value)."""
    for raw in text(cell).splitlines():
        t = raw.split()
        if not t or t[0][:1] not in "xX" or (model and model not in t):
            continue
        if not any(x in t for x in MOS):
            continue
        m = re.search(rf"\b{prop}=([0-9.]+)(?=\s|$)", raw, re.I)
        if m:
            return raw, t[0], float(m.group(1))
    raise AssertionError(f"no MOS line with a plain {prop}= in netlist/{cell}.spice" + (f" of {model}" if model else ""))


def scaled(cell: str, factor: float, prop: str = "w", model: str | None = None) -> tuple[dict, str]:
    raw, name, v = device_line(cell, model, prop)
    new = re.sub(rf"\b({prop})=[0-9.]+(?=\s|$)", lambda m: f"{m.group(1)}={v * factor:.6g}", raw, count=1, flags=re.I)
    t = text(cell)
    assert t.count(raw) == 1
    return {f"{cell}.spice": t.replace(raw, new)}, name


def swapped(cell: str, a: str, b: str) -> dict:
    t = text(cell)
    m = re.search(rf"^\.subckt\s+{cell}\b.*$", t, re.M)
    toks = m.group(0).split()
    i, j = toks.index(a), toks.index(b)
    toks[i], toks[j] = toks[j], toks[i]
    return {f"{cell}.spice": t.replace(m.group(0), " ".join(toks), 1)}


# ------------------------------------------------------------------ the derivation, no tools

def test_the_kit_holds_every_mos_kind_of_the_design_to_one_percent():
    tol = L.tolerances(SETUP)
    used = {m for p in NETLIST.glob("*.spice") for m in MOS if m in p.read_text()}
    assert used, "no MOS model found in netlist/"
    for m in used:
        assert tol[m] == {"l": 0.01, "w": 0.01} or (tol[m]["w"], tol[m]["l"]) == (0.01, 0.01), (m, tol[m])


def test_a_loosened_setup_is_read_as_loosened(tmp_path):
    """the tolerance is the setup's, never a number of ours: the same damage is inside a 20 % setup"""
    s = tmp_path / "setup.tcl"
    s.write_text(SETUP.read_text().replace("tolerance {l 0.01} {w 0.01}", "tolerance {l 0.2} {w 0.2}")
                 .replace("tolerance {w 0.01} {l 0.01}", "tolerance {w 0.2} {l 0.2}"))
    files, name = scaled("comparator", PAST)
    assert L.derive(NETLIST, files, SETUP).expect == "FAIL"
    assert L.derive(NETLIST, files, s).expect == "PASS"


@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("factor, expect", [(PAST, "FAIL"), (2 - PAST, "FAIL"), (INSIDE, "PASS"), (2 - INSIDE, "PASS")])
def test_size_verdict_on_either_side_of_the_tolerance(prop, factor, expect):
    files, name = scaled("comparator", factor, prop)
    d = L.derive(NETLIST, files, SETUP)
    assert (d.cell, d.kind, d.expect, d.judged) == ("comparator", "size", expect, ["comparator"]), d
    assert name in d.why and ("past" if expect == "FAIL" else "inside") in d.why


@pytest.mark.parametrize("factor", [1.01, 0.99, 1.0095, 1.0105])
def test_no_verdict_within_the_margin_of_the_tolerance(factor):
    files, _ = scaled("comparator", factor)
    with pytest.raises(L.DamageError, match="no verdict derived"):
        L.derive(NETLIST, files, SETUP)


def test_port_order_judged_at_the_block():
    d = L.derive(NETLIST, swapped("comparator", "INP", "INN"), SETUP)
    assert (d.kind, d.expect, d.judged) == ("port order", "FAIL", ["ceripple"]), d
    d = L.derive(NETLIST, swapped("monitor", "VINT1", "VINT2"), SETUP)
    assert d.judged == ["ceripple"] and d.cell == "monitor"
    # the block itself is instantiated by nothing: its port order connects nothing here
    with pytest.raises(L.DamageError, match="no netlist instantiates ceripple"):
        L.derive(NETLIST, swapped("ceripple", "FIRE", "DOUT"), SETUP)


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("XM1 DIP INP TAIL", "XM1 DIP INN TAIL", 1), "nodes or model"),
    (lambda t: t.replace("XM1 DIP INP TAIL VSTORE sky130_fd_pr__pfet_01v8_lvt", "XM1 DIP INP TAIL VSTORE sky130_fd_pr__pfet_01v8", 1), "nodes or model"),
    (lambda t: t.replace("w=160 l=2\nXM2", "w=162 l=2.03\nXM2", 1).replace("w=160 l=2\n", "w=162 l=2\n", 1), "one line"),
    (lambda t: t.replace("XM1 DIP INP TAIL VSTORE sky130_fd_pr__pfet_01v8_lvt w=160", "XM1 DIP INP TAIL VSTORE sky130_fd_pr__pfet_01v8_lvt w={160*1.02}", 1), "not a plain number"),
    (lambda t: t.replace("* the cell needs no bias", "* a comment changed", 1), "not one line"),
    (lambda t: t.replace(".subckt comparator VSTORE VSS IBIAS_CMP INP INN FIRE DOUT",
                         ".subckt comparator VSTORE VSS IBIAS_CMP INP INX FIRE DOUT", 1), "more than the order"),
])
def test_a_change_no_verdict_can_be_derived_of_is_refused(edit, says):
    t = text("comparator")
    new = edit(t)
    assert new != t
    with pytest.raises(L.DamageError, match=says):
        L.derive(NETLIST, {"comparator.spice": new}, SETUP)


# ------------------------------------------------------------------ the runs (netgen against today's layout)

@pytest.fixture(scope="module")
def reports():
    """The design's own clean LVS of each cell and of the block (tests/test_signoff.py made them)."""
    for c in ("comparator", "monitor", "scbc", "coldstart", "ceripple"):
        L.undamaged(c)      # ToolFailure (an error, never a pass) when a report is missing or stale
    return L.SIGNOFF


def damage_run(files: dict, tmp_path, stop=True):
    d = L.derive(NETLIST, files, SETUP)
    runs = L.run(d, tmp_path / "lvs", stop_at_fail=stop)
    return d, runs


@pytest.mark.parametrize("cell", ["comparator", "monitor", "scbc", "coldstart", "ceripple"])
def test_control_the_undamaged_copy_passes(reports, tmp_path, cell):
    d = L.Damage(cell, "size", "PASS", [cell], "control")
    runs = L.run(d, tmp_path / "lvs")
    assert [(r.cell, r.verdict, r.errors) for r in runs] == [(cell, "PASS", 0)], runs


@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"])
@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("factor", [PAST, 2 - PAST, INSIDE, 2 - INSIDE])
def test_comparator_size_damage(reports, tmp_path, model, prop, factor):
    files, name = scaled("comparator", factor, prop, model)
    d, runs = damage_run(files, tmp_path)
    assert L.verdict(runs) == d.expect, (name, prop, factor, runs)
    if d.expect == "FAIL":
        assert runs[0].property_errors and runs[0].unique_match, runs      # a property error, nothing else


@pytest.mark.parametrize("cell", ["monitor", "scbc", "coldstart"])
@pytest.mark.parametrize("factor", [PAST, INSIDE])
def test_every_cell_size_damage(reports, tmp_path, cell, factor):
    """one device of each other signed-off cell: just past fails, just inside passes (scbc and the cold
    start hold the lvt switches and the native devices)"""
    files, name = scaled(cell, factor)
    d, runs = damage_run(files, tmp_path)
    assert L.verdict(runs) == d.expect == ("FAIL" if factor == PAST else "PASS"), (cell, name, runs)


@pytest.mark.parametrize("cell, a, b", [("comparator", "INP", "INN"), ("monitor", "VINT1", "VINT2"),
                                        ("scbc", "PH1", "PH2")])
def test_swapped_ports_fail_the_block(reports, tmp_path, cell, a, b):
    files = swapped(cell, a, b)
    d, runs = damage_run(files, tmp_path)
    assert d.judged == ["ceripple"] and [(r.cell, r.verdict) for r in runs] == [("ceripple", "FAIL")], runs
    rep = Path(runs[0].report).read_text()
    assert "Netlists do not match" in rep or "failed pin matching" in rep or "Mismatch" in rep, rep[-2000:]


def test_swapped_ports_pass_the_cells_own_lvs(reports, tmp_path):
    """the cell's own LVS makes its layout's ports from the schematic's names: the order cannot show there"""
    files = swapped("comparator", "INP", "INN")
    d = L.Damage("comparator", "port order", "PASS", ["comparator"], "own", files)
    runs = L.run(d, tmp_path / "lvs")
    assert [(r.cell, r.verdict) for r in runs] == [("comparator", "PASS")], runs


def test_a_report_that_is_not_current_gives_no_verdict(reports, tmp_path):
    rep = json.loads((L.SIGNOFF / "comparator.lvs.json").read_text())
    # the layout netlist it names changed since: no verdict
    lay = tmp_path / "layout.spice"
    lay.write_text(Path(rep["layout_netlist"]["path"]).read_text() + "\n* changed\n")
    (tmp_path / "comparator.lvs.json").write_text(json.dumps({**rep, "layout_netlist": {**rep["layout_netlist"],
                                                                                       "path": str(lay)}}))
    with pytest.raises(L.ToolFailure, match="layout netlist"):
        L.undamaged("comparator", tmp_path)
    (tmp_path / "comparator.lvs.json").write_text(json.dumps({**rep, "errors": 3}))
    with pytest.raises(L.ToolFailure, match="does not pass LVS"):
        L.undamaged("comparator", tmp_path)
    with pytest.raises(L.ToolFailure, match="no current LVS"):
        L.undamaged("monitor", tmp_path)
    # a report of another form, or one that does not say its form, is not the design's
    (tmp_path / "comparator.lvs.json").write_text(json.dumps({**rep, "form": "small",
                                                              "netlist_dir": "build/forms/small/netlist"}))
    with pytest.raises(L.ToolFailure, match="small form"):
        L.undamaged("comparator", tmp_path)
    (tmp_path / "comparator.lvs.json").write_text(json.dumps({**rep, "form": None, "netlist_dir": None}))
    with pytest.raises(L.ToolFailure, match="does not name its form"):
        L.undamaged("comparator", tmp_path)


@pytest.mark.parametrize("env, says", [
    ({"LVS_EXTRACTED": "build/no_such.spice"}, "missing or empty"),
    ({"LVS_EXTRACTED": "netlist/comparator.spice", "LVS_GDS": "build/layout/comparator.gds"}, "one layout only"),
])
def test_lvs_extracted_bad_input_is_one_line_and_exit_2(tmp_path, env, says):
    import os
    import subprocess
    e = {k: v for k, v in os.environ.items() if not k.startswith(("LVS_", "CERIPPLE_"))}
    e.update(env, LVS_OUT=str(tmp_path))
    r = subprocess.run(["bash", "signoff/lvs.sh", "comparator"], cwd=ROOT, env=e, capture_output=True, text=True)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and says in r.stderr, r.stderr
