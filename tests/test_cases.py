"""The shared damage cases' harness (ceripple/cases.py) without ngspice: a tiny git tree, case folders with
tiny patches against a throwaway file, and fake simulation and verdict functions. A patch passes its case
only when a row FAILs through a figure; a pass, an unmet row, a run without a figure, a patch that does
not apply and a control that fails or has no result each fail it; bad input is one line and exit 2."""
from __future__ import annotations

import json
import os
import subprocess
import time
from pathlib import Path

import pytest
import yaml

from ceripple import cases, sim, specfile

GOOD = "good\n"


def _patch(new: str, comment: str = "# a deliberate damage of the throwaway file") -> str:
    return (f"{comment}\n"
            "diff --git a/design.txt b/design.txt\n"
            "--- a/design.txt\n"
            "+++ b/design.txt\n"
            "@@ -1 +1 @@\n"
            "-good\n"
            f"+{new}\n")


def vd(row, verdict, value=1.0, errored=False, corner="tt/27", note=None):
    return {"row": row, "corner": corner, "verdict": verdict, "value": value, "unit": "nW", "errored": errored,
            "note": note if note is not None else f"{verdict} note of {row}"}


@pytest.fixture
def env(tmp_path):
    """A tiny tree (a git repository: tracked, untracked, ignored and executable files), a case folder
    c-x with one patch, shared_cases.yaml naming it, and recorders of the fakes' calls."""
    tree = tmp_path / "tree"
    tree.mkdir()
    (tree / "design.txt").write_text(GOOD)
    (tree / "run.sh").write_text("#!/bin/sh\n")
    (tree / "run.sh").chmod(0o755)
    (tree / ".gitignore").write_text("build/\n")
    (tree / "build").mkdir()
    (tree / "build" / "old.txt").write_text("an old result\n")
    subprocess.run(["git", "init", "-q"], cwd=tree, check=True)
    subprocess.run(["git", "add", "design.txt", "run.sh", ".gitignore"], cwd=tree, check=True)
    (tree / "extra.txt").write_text("untracked, not ignored\n")
    folder = tmp_path / "shared" / "c-x"
    folder.mkdir(parents=True)
    (folder / "README.md").write_text("a case\n")
    (folder / "damage.patch").write_text(_patch("damaged"))
    cfile = tmp_path / "shared_cases.yaml"
    cfile.write_text(yaml.safe_dump({"c-x": {"rows": ["r1", "r2"], "corners": ["tt/27"], "expect": "FAIL"}}))

    class Env:
        pass
    e = Env()
    e.tree, e.folder, e.cfile, e.out = tree, folder, cfile, tree / "build" / "cases"
    e.sims, e.verdicts = [], []
    e.sim_rc = 0
    e.damaged = [vd("r1", "FAIL", 250.0, note="FAIL, not on spec/unmet.yaml: 250 nW against <= 60 nW"),
                 vd("r2", "PASS", 1.0)]
    e.control = lambda rows, corners, form: [vd(r, "PASS") for r in rows for _ in corners]

    def fake_sim(copy, rows, corners, log):
        e.sims.append((copy, list(rows), list(corners)))
        return e.sim_rc, "sim tail"

    def fake_verdict(copy, rows, corners, form):
        text = (copy / "design.txt").read_text()
        e.verdicts.append((copy, text))
        # the damaged copy gives the scenario's verdicts; an undamaged one passes
        return e.damaged if text != GOOD else [vd(r, "PASS") for r in rows]

    def run(dirs=None):
        return cases.run_cases([str(d) for d in (dirs or [e.folder])], root=tree, cases_file=cfile, out=e.out,
                               sim=fake_sim, verdict=fake_verdict, control=e.control, threads=2)
    e.run = run
    return e


def test_a_row_failing_by_its_figure_passes_the_case(env, capsys):
    assert env.run() == 0
    out = capsys.readouterr().out
    assert "FAIL, not on spec/unmet.yaml: 250 nW against <= 60 nW" in out     # the checker's note is shown
    assert "all as expected" in out.splitlines()[-1]
    copy = env.out / "c-x" / "damage"
    assert env.sims == [(copy, ["r1", "r2"], ["tt/27"])]
    # the copy: the patch applied (inside build/ of a git checkout), tracked and untracked files with their
    # modes, nothing of build/
    assert (copy / "design.txt").read_text() == "damaged\n"
    assert (env.tree / "design.txt").read_text() == GOOD
    assert (copy / "extra.txt").is_file() and not (copy / "build").exists()
    assert os.stat(copy / "run.sh").st_mode & 0o777 == 0o755


def test_the_copy_is_emptied_first(env):
    stale = env.out / "c-x" / "damage" / "stale.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("from an earlier run\n")
    assert env.run() == 0
    assert not stale.exists()


@pytest.mark.parametrize("verdict", ["PASS", "UNMET", "LISTED-PASS"])
def test_rows_that_pass_or_are_unmet_fail_the_case(env, capsys, verdict):
    env.damaged = [vd("r1", verdict, 30.0), vd("r2", "PASS", 1.0)]
    assert env.run() == 1
    err = capsys.readouterr().err
    assert "c-x/damage" in err and "no row FAILs" in err


@pytest.mark.parametrize("damaged", [
    [vd("r1", "FAIL", None, errored=True, note="ERROR tt/27: step budget exhausted"), vd("r2", "PASS")],
    # a figure on one row does not make up for the other giving none
    [vd("r1", "FAIL", 250.0), vd("r2", "FAIL", None, errored=True, note="FAIL, NOT MEASURED")],
    [vd("r1", "UNMET", None, errored=True, note="NOT MEASURED; listed NOT MEASURED"), vd("r2", "PASS")],
    [vd("r1", "FAIL", 250.0)],     # r2 gave no verdict at all
], ids=["error", "one-row-errored", "unmet-not-measured", "row-missing"])
def test_a_run_without_a_figure_fails_the_case(env, capsys, damaged):
    env.damaged = damaged
    assert env.run() == 1
    assert "proves nothing" in capsys.readouterr().err


def test_a_simulation_that_could_not_run_fails_the_case(env, capsys):
    env.sim_rc = 4
    assert env.run() == 1
    assert "the simulation could not run at tt/27 (exit 4)" in capsys.readouterr().err
    assert env.verdicts == []


def test_a_patch_that_does_not_apply_fails_the_case(env, capsys):
    (env.folder / "damage.patch").write_text(_patch("damaged").replace("-good", "-something else"))
    assert env.run() == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "damage.patch does not apply" in err[0]
    assert env.sims == [] and env.verdicts == []


def test_a_patch_that_is_not_a_patch_fails_the_case(env, capsys):
    (env.folder / "damage.patch").write_text("# only a comment\n")
    assert env.run() == 1
    assert "damage.patch" in capsys.readouterr().err


def test_a_second_patch_dropped_in_is_run_too(env, capsys):
    (env.folder / "another.patch").write_text(_patch("damaged another way", "# another damage"))
    assert env.run() == 0
    copies = sorted(c.name for c, *_ in env.sims)
    assert copies == ["another", "damage"]
    assert (env.out / "c-x" / "another" / "design.txt").read_text() == "damaged another way\n"
    out = capsys.readouterr().out
    assert "c-x/another: ok" in out and "c-x/damage: ok" in out


def test_one_bad_patch_among_good_ones_fails_the_case(env, capsys):
    (env.folder / "zz_stale.patch").write_text(_patch("x").replace("-good", "-gone"))
    assert env.run() == 1
    assert "zz_stale.patch does not apply" in capsys.readouterr().err


def _one_line_exit_2(env, capsys, dirs=None):
    assert env.run(dirs) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1, err
    assert env.sims == []
    return err[0]


def test_a_folder_without_patches_is_bad_input(env, capsys):
    (env.folder / "damage.patch").unlink()
    assert "holds no *.patch" in _one_line_exit_2(env, capsys)


def test_a_folder_without_an_entry_is_bad_input(env, capsys):
    other = env.folder.parent / "c-unknown"
    other.mkdir()
    (other / "a.patch").write_text(_patch("damaged"))
    assert "no entry" in _one_line_exit_2(env, capsys, [env.folder, other])


def test_a_folder_that_does_not_exist_is_bad_input(env, capsys):
    assert "does not exist" in _one_line_exit_2(env, capsys, [env.folder.parent / "c-missing"])


@pytest.mark.parametrize("entry", [
    {"rows": ["r1"], "corners": ["tt/27"], "expect": "PASS"},
    {"rows": [], "corners": ["tt/27"], "expect": "FAIL"},
    {"rows": ["r1"], "corners": ["tt"], "expect": "FAIL"},
    {"rows": ["r1"], "corners": ["tt/27"]},
])
def test_a_malformed_entry_is_bad_input(env, capsys, entry):
    env.cfile.write_text(yaml.safe_dump({"c-x": entry}))
    _one_line_exit_2(env, capsys)


def test_a_control_that_fails_fails_the_case(env, capsys):
    env.control = lambda rows, corners, form: [vd("r1", "FAIL", 70.0), vd("r2", "PASS")]
    assert env.run() == 1
    err = capsys.readouterr().err
    assert "c-x/(unpatched)" in err and "does not pass" in err


def test_a_control_without_a_figure_fails_the_case(env, capsys):
    env.control = lambda rows, corners, form: [vd("r1", "UNMET", None, errored=True), vd("r2", "PASS")]
    assert env.run() == 1
    assert "gives no figure" in capsys.readouterr().err


def test_a_control_without_a_result_is_an_error(env, capsys):
    def control(rows, corners, form):
        raise cases.NoControlResult("no result of row r1 in build/results/short/schematic: run make test first")
    env.control = control
    assert env.run() == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "run make test first" in err[0]
    assert env.sims == []


def test_the_real_control_without_a_result_says_run_make_test(tmp_path, monkeypatch):
    row = specfile.load()["parameters"][0]
    monkeypatch.setattr(sim, "results_dir", lambda view, form="short": tmp_path)
    with pytest.raises(cases.NoControlResult, match="run make test first"):
        cases.control_verdict([row["name"]], row["corners"][:1], "short")


def test_a_row_the_specification_does_not_have_is_bad_input():
    with pytest.raises(cases.CaseInputError, match="not a row of the specification"):
        cases.verdict_rows(["no_such_row"], ["tt/27"], "short")
    assert cases.main(["verdict", "--rows", "no_such_row", "--corners", "tt/27"]) == 2


# the checker's own verdict on a synthetic row, as the verdict step reads it

ROW = {"name": "fake_power", "cell": "monitor", "description": "a synthetic row", "required": "<= 60 nW",
       "spec": {"maximum": 60}, "unit": "nW", "scale": 1.0e9, "bench": "tb_fake", "metric": "p",
       "corners": ["tt/27", "ss/-20"]}


def _result(tmp_path, values: dict, errors=()):
    pts = {cs: [{"cond": {}, "seed": None, "metrics": {"p": v * 1e-9}}] for cs, v in values.items()}
    res = {"row": ROW["name"], "view": "schematic", "form": "short", "errors": list(errors), "time": time.time(),
           "corners": {cs: {**sim.reduce_row(ROW, p), "points": p} for cs, p in pts.items()}}
    (tmp_path / f"{ROW['name']}.json").write_text(json.dumps(res))


def _verdicts(tmp_path, corners=("tt/27",), entries=()):
    spec = {**specfile.load(), "parameters": [ROW]}
    return cases.verdict_rows([ROW["name"]], list(corners), "short", spec=spec, entries=list(entries), rdir=tmp_path)


def test_the_checker_fails_a_figure_past_its_limit(tmp_path):
    _result(tmp_path, {"tt/27": 250.0, "ss/-20": 10.0})
    got = _verdicts(tmp_path)
    assert [(d["corner"], d["verdict"], d["value"], d["errored"]) for d in got] == [("tt/27", "FAIL", pytest.approx(250.0), False)]
    assert "250 nW against <= 60 nW" in got[0]["note"]
    ok, why = cases.judge_patch(cases.Case("c", None, [ROW["name"]], ["tt/27"], "FAIL", []), got)
    assert ok and "250 nW" in why


def test_the_checker_reads_an_error_or_no_result_as_no_figure(tmp_path):
    _result(tmp_path, {"ss/-20": 10.0}, errors=["tt/27 {} seed=None: INVALID step budget exhausted at t=1e-3"])
    got = _verdicts(tmp_path)
    assert [(d["verdict"], d["value"], d["errored"]) for d in got] == [("FAIL", None, True)]
    (tmp_path / f"{ROW['name']}.json").unlink()
    got = _verdicts(tmp_path)
    assert got[0]["errored"] and got[0]["value"] is None


def test_a_listed_row_within_its_bound_is_unmet_with_its_figure(tmp_path):
    _result(tmp_path, {"tt/27": 80.0, "ss/-20": 10.0})
    entry = {"kind": "row", "row": ROW["name"], "corners": ["tt/27"], "measured": 90.0, "reason": "r",
             "closes_by": "c", "ci": True, "view": "schematic"}
    got = _verdicts(tmp_path, entries=[entry])
    assert [(d["verdict"], d["value"], d["errored"]) for d in got] == [("UNMET", pytest.approx(80.0), False)]
    ok, _ = cases.judge_control(cases.Case("c", None, [ROW["name"]], ["tt/27"], "FAIL", []), got)
    assert ok


def test_the_shared_cases_file_names_every_case():
    entries = cases.load_entries()
    assert set(entries) >= {"c-top-wiring", "c-top-code", "c-divider-stage", "c-monitor-power", "c-lvs-damage"}
    assert entries["c-lvs-damage"] == {"check": "lvs"}
    assert all(e["expect"] == "FAIL" for e in entries.values() if "check" not in e)


# ---------------------------------------------------------------- check: lvs (schematic damage)

CELLX = (".subckt cellx A B VDD VSS\n"
         "XM1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1\n"
         ".ends cellx\n")


def _netlist_patch(old: str, new: str, path: str = "netlist/cellx.spice") -> str:
    return ("# a deliberate damage of a made-up cell's schematic\n"
            f"diff --git a/{path} b/{path}\n--- a/{path}\n+++ b/{path}\n@@ -1,3 +1,3 @@\n"
            f" .subckt cellx A B VDD VSS\n-{old}\n+{new}\n .ends cellx\n")


@pytest.fixture
def lvs_env(env):
    (env.tree / "netlist").mkdir()
    (env.tree / "netlist" / "cellx.spice").write_text(CELLX)
    (env.tree / "netlist" / "params.spice").write_text(".param X=1\n")
    subprocess.run(["git", "add", "netlist"], cwd=env.tree, check=True)
    for p in env.folder.glob("*.patch"):
        p.unlink()
    env.cfile.write_text(yaml.safe_dump({"c-x": {"check": "lvs"}}))
    return env


@pytest.mark.parametrize("entry", [{"check": "drc"}, {"check": "lvs", "rows": ["r1"]},
                                   {"check": "lvs", "expect": "FAIL"}])
def test_a_malformed_lvs_entry_is_bad_input(env, capsys, entry):
    env.cfile.write_text(yaml.safe_dump({"c-x": entry}))
    _one_line_exit_2(env, capsys)


@pytest.mark.parametrize("patch, says", [
    (_patch("damaged"), "changes netlist/ files only"),
    (_netlist_patch("XM1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1",
                    "XM1 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1"), "no LVS verdict can be derived"),
    (_netlist_patch("XM1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1",
                    "XM1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.1 l=1"), "no LVS verdict can be derived"),
    # derivable (W +2 %: FAIL is due), but no LVS of the made-up cell to compare with: a tool that could
    # not run is never a verdict
    (_netlist_patch("XM1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1",
                    "XM1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.2 l=1"), "no current LVS of the undamaged cellx"),
])
def test_an_lvs_patch_that_cannot_be_judged_fails_the_case(lvs_env, capsys, patch, says):
    (lvs_env.folder / "damage.patch").write_text(patch)
    assert lvs_env.run() == 1
    err = capsys.readouterr().err
    assert "c-x/damage" in err and says in err, err
    assert lvs_env.sims == []            # no simulation for an LVS case


def _corner_env(env, by_corner):
    """The case over three corners (tt first, the entry's order); the damaged copy's verdicts per corner."""
    env.cfile.write_text(yaml.safe_dump({"c-x": {"rows": ["r1", "r2"], "corners": ["tt/27", "ff/85", "ss/-20"],
                                                 "expect": "FAIL"}}))
    env.control = lambda rows, corners, form: [vd(r, "PASS", corner=cs) for r in rows for cs in corners]
    calls = []

    def verdict(copy, rows, corners, form):
        assert len(corners) == 1
        calls.append(corners[0])
        return [dict(d, corner=corners[0]) for d in by_corner[corners[0]]]
    return calls, (lambda: cases.run_cases([str(env.folder)], root=env.tree, cases_file=env.cfile, out=env.out,
                                           sim=lambda copy, rows, corners, log: (env.sims.append(list(corners)) or 0,
                                                                                 "tail"),
                                           verdict=verdict, control=env.control, threads=1))


PASSING = [vd("r1", "PASS"), vd("r2", "UNMET", 50.0)]
FAILING = [vd("r1", "FAIL", 466.0, note="FAIL, worse than listed"), vd("r2", "PASS")]


def test_the_first_corner_that_fails_ends_the_patch(env):
    calls, run = _corner_env(env, {"tt/27": FAILING, "ff/85": PASSING, "ss/-20": PASSING})
    assert run() == 0
    assert calls == ["tt/27"] and env.sims == [["tt/27"]]


def test_a_patch_that_fails_at_one_corner_only_is_found_there(env, capsys):
    # one item just past the limit at the last corner while the others pass: the case is shown
    calls, run = _corner_env(env, {"tt/27": PASSING, "ff/85": PASSING, "ss/-20": FAILING})
    assert run() == 0
    assert calls == ["tt/27", "ff/85", "ss/-20"]
    assert "r1 ss/-20 FAILs" in capsys.readouterr().out


def test_a_patch_that_passes_at_every_corner_fails_the_case(env, capsys):
    calls, run = _corner_env(env, {"tt/27": PASSING, "ff/85": PASSING, "ss/-20": PASSING})
    assert run() == 1
    assert calls == ["tt/27", "ff/85", "ss/-20"]
    assert "no row FAILs at any corner" in capsys.readouterr().err


def test_a_corner_without_a_figure_ends_the_patch_unshown(env, capsys):
    calls, run = _corner_env(env, {"tt/27": PASSING, "ff/85": [vd("r1", "FAIL", None, errored=True), vd("r2", "PASS")],
                                   "ss/-20": FAILING})
    assert run() == 1
    assert calls == ["tt/27", "ff/85"]
    assert "gave no figure" in capsys.readouterr().err


def _err(note, errors):
    return dict(vd("r1", "FAIL", None, errored=True, note=note), errors=errors)


RUN = "tt/27 {'ISRC': 1e-06} seed=None: tb_x-tt-0: "


@pytest.mark.parametrize("errors, shown", [
    # the bench refused the run for the circuit's behaviour: the design fails the row
    ([RUN + "invalid run: sequencer miscounted 1 times"], True),
    ([RUN + "tb_x.spice: validity gate block_pdelta > 5e-08 does not hold: block_pdelta = 1e-09 (limit 5e-08)"],
     True),
    # a tool that could not run, or ran out of its budget, shows nothing
    ([RUN + "step budget exhausted (30000 accepted time points)"], False),
    ([RUN + "invalid run: step budget exhausted at t=1e-3 s (30000 accepted points)"], False),
    ([RUN + "ngspice reported 'doAnalyses: TRAN:  Timestep too small'"], False),
    ([RUN + "CPU backstop: stopped after 1500 CPU-s (limit 1500 s = 5 x the bench's reference); a hang"], False),
    ([RUN + "invalid run: sequencer miscounted 1 times", RUN + "ngspice reported 'singular matrix'"], False),
    ([], False),
])
def test_a_run_its_bench_refused_is_a_fail_and_a_tool_failure_is_not(env, capsys, errors, shown):
    env.damaged = [_err("ERROR tt/27: " + (errors[0] if errors else "no result"), errors), vd("r2", "PASS")]
    assert env.run() == (0 if shown else 1)
    text = capsys.readouterr()
    assert ("refused the run for the circuit's behaviour" in text.out) == shown
    if not shown:
        assert "gave no figure" in text.err


SPEC_ROWS = {"parameters": [{"name": "r1", "conditions": {"ISRC": [1e-6], "ORDER": [0, 1]}},
                            {"name": "r2", "conditions": {"ISRC": [1e-6], "ORDER": [0, 1]},
                             "short": {"ISRC": [1e-6], "ORDER": [0, 1]}}]}


def _with_spec(env, conditions):
    (env.tree / "spec").mkdir()
    (env.tree / "spec" / "ceripple.yaml").write_text(yaml.safe_dump(SPEC_ROWS))
    subprocess.run(["git", "add", "spec/ceripple.yaml"], cwd=env.tree, check=True)
    env.cfile.write_text(yaml.safe_dump({"c-x": {"rows": ["r1", "r2"], "corners": ["tt/27"], "expect": "FAIL",
                                                 "conditions": conditions}}))


def test_a_case_may_run_its_rows_at_a_subset_of_their_conditions(env):
    _with_spec(env, {"ORDER": [0]})
    assert env.run() == 0
    got = yaml.safe_load((env.out / "c-x" / "damage" / "spec" / "ceripple.yaml").read_text())
    assert [r["conditions"]["ORDER"] for r in got["parameters"]] == [[0], [0]]
    assert got["parameters"][1]["short"]["ORDER"] == [0]
    # the tree's own spec is untouched
    assert yaml.safe_load((env.tree / "spec" / "ceripple.yaml").read_text()) == SPEC_ROWS


def test_the_narrowed_values_are_tried_one_at_a_time_until_one_fails(env, capsys):
    # a damage that shows in ORDER 1 only (SEL stuck: both measurements on C_INT1) is still found
    _with_spec(env, {"ORDER": [0, 1]})
    orders = []

    def verdict(copy, rows, corners, form):
        order = yaml.safe_load((copy / "spec" / "ceripple.yaml").read_text())["parameters"][0]["conditions"]["ORDER"]
        orders.append(order)
        return FAILING if order == [1] else PASSING
    rc = cases.run_cases([str(env.folder)], root=env.tree, cases_file=env.cfile, out=env.out,
                         sim=lambda copy, rows, corners, log: (0, "tail"), verdict=verdict, control=env.control,
                         threads=1)
    assert rc == 0 and orders == [[0], [1]]
    assert "r1 tt/27 ORDER=1 FAILs" in capsys.readouterr().out


@pytest.mark.parametrize("conditions", [{"ORDER": [2]}, {"NOSUCH": [0]}, {"ORDER": []}, {"ORDER": "0"},
                                        {"ORDER": [0], "ISRC": [1e-6]}])
def test_a_narrowing_the_rows_do_not_have_is_bad_input(env, capsys, conditions):
    _with_spec(env, conditions)
    assert env.run() == 2
    assert capsys.readouterr().err.startswith("cases: ")
    assert env.sims == []


# ---------------------------------------------------------------- every folder under the case root

def _run_all(env, root):
    return cases.run_cases([], root=env.tree, cases_file=env.cfile, out=env.out, sim=None, verdict=None,
                           control=env.control, threads=2, all_root=root)


def test_all_runs_every_folder_under_the_root(env, capsys, monkeypatch):
    second = env.folder.parent / "c-y"
    second.mkdir()
    (second / "other.patch").write_text(_patch("damaged too"))
    env.cfile.write_text(yaml.safe_dump({n: {"rows": ["r1", "r2"], "corners": ["tt/27"], "expect": "FAIL"}
                                         for n in ("c-x", "c-y")}))
    seen = []
    monkeypatch.setattr(cases, "collect", lambda dirs, entries, cf: seen.extend(Path(d).name for d in dirs) or [])
    assert _run_all(env, env.folder.parent) == 0
    assert seen == ["c-x", "c-y"]
    assert "2 case folders under" in capsys.readouterr().out


@pytest.mark.parametrize("make, says", [
    ("new_folder", "has no entry"),
    ("stale_entry", "which"),
    ("no_root", "does not exist"),
    ("empty_root", "holds no case folder"),
])
def test_all_refuses_a_folder_without_an_entry_and_an_entry_without_a_folder(env, capsys, make, says):
    root = env.folder.parent
    if make == "new_folder":
        (root / "c-new").mkdir()
        (root / "c-new" / "a.patch").write_text(_patch("damaged"))
    elif make == "stale_entry":
        env.cfile.write_text(yaml.safe_dump({"c-x": {"rows": ["r1"], "corners": ["tt/27"], "expect": "FAIL"},
                                             "c-gone": {"rows": ["r1"], "corners": ["tt/27"], "expect": "FAIL"}}))
    elif make == "no_root":
        root = root / "missing"
    else:
        root = root / "empty"
        root.mkdir()
    assert _run_all(env, root) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and says in err[0], err
    if make == "new_folder":
        assert "c-new" in err[0]


def test_make_cases_runs_every_folder_under_the_shared_root():
    # run inside make test too: no parent make's flags, no "Entering directory" lines
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")}
    out = subprocess.run(["make", "-n", "--no-print-directory", "cases"], cwd=cases.ROOT, capture_output=True,
                         text=True, check=True, env=env).stdout
    cmd = [l for l in out.splitlines() if "ceripple.cases" in l]
    assert len(cmd) == 1 and cmd[0].endswith("-m ceripple.cases --all ../shared/cases"), out


def test_the_command_line_wants_folders_or_all_not_both(capsys):
    assert cases.main([]) == 2
    assert cases.main(["--all", "x", "y"]) == 2
    assert "not both or neither" in capsys.readouterr().err
