"""The shared damage cases (``python3 -m ceripple.cases CASE_DIR ...``, ``make cases``): each `*.patch` of a
case folder is a deliberate damage of the design; applied to a copy of the tree, it must make the
specification's rows named for the case in tests/cases/shared_cases.yaml FAIL through a measured figure,
while the unpatched design passes those rows or stands on spec/unmet.yaml with its figure.

For each case folder (its name keys tests/cases/shared_cases.yaml: rows, corners, expect) and each of its
`*.patch` files (sorted; every one is run, whatever its name):

1. a copy of the tree (the files `git ls-files --cached --others --exclude-standard` lists at the root,
   with their modes; no build/) is made in build/cases/<case>/<patch stem>/, emptied first;
2. the patch is applied there with `git apply` (a patch that does not apply fails the case);
3. corner by corner, in the entry's order: ``ceripple sim --form short --view schematic --param ROW ...
   --corners <that corner's process corner>`` runs in the copy, on the copy's own package (cwd and
   PYTHONPATH the copy); it must exit 0;
4. ``python3 -m ceripple.cases verdict`` in the copy gives the checker's verdict on exactly those rows at
   that corner (check.evaluate and check.verdicts against the real unmet list), one JSON object per row;
5. expect FAIL holds when some row FAILs with a figure, or its bench refused the run for the circuit's
   behaviour (REFUSAL_RE: its own INVALID check, a validity gate), and none of them is without a figure for
   another reason (an ngspice error, a step budget, no result: a run that gave no figure proves nothing) at
   that corner; the first such corner
   ends the patch (CI fails on a FAIL at any corner), a corner where every row passes or stays within the
   list goes on to the next.

The control: the unpatched tree's verdict on the same rows and corners, from this run's results
(build/results/short/schematic, written by make test), must be PASS or UNMET with a figure.

An entry `check: lvs` (a case of schematic damage for the LVS gate) names no rows: each patch must change
one netlist/ file of a copy, and ceripple/lvsdamage.py derives from the change itself and the kit's netgen
setup the verdict LVS must give (a size past the tolerance FAIL, inside it PASS, ports of a cell in another
order FAIL at every cell that instantiates it by position) and compares the damaged netlist, with
signoff/lvs.sh, against the layout netlist the design's own LVS (make test) extracted from today's layout,
drawn from the undamaged netlist. The control, for every patch: the undamaged netlist through the same
comparison passes. A change no verdict can be derived of, or a comparison that gives no report, fails.

Patches run concurrently (a thread pool of spice.nproc() threads, each sim with its default workers).
Exit 0 when every patch and every control is as expected, 1 otherwise (each failure one line), 2 on bad
input (a folder that does not exist, has no patch or no entry; a malformed entry). `--all ROOT` (make cases:
ROOT = ../shared/cases) runs every folder under ROOT: a folder without an entry, or an entry without a
folder, is bad input naming it, never a silent skip."""
from __future__ import annotations

import argparse
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ceripple.paths import BUILD, ROOT

CASES_FILE = ROOT / "tests" / "cases" / "shared_cases.yaml"
OUT = BUILD / "cases"
FORM = "short"
EXPECTS = ("FAIL",)
ENTRY_KEYS = {"rows", "corners", "expect"}
# optional: conditions {NAME: [v1, v2, ...]}, one condition of the rows: the patched copy runs them at
# NAME = v1 alone first (its spec narrowed to it), then v2, ..., stopping at the first that FAILs, as it
# does over the corners. A narrowed run can only make a FAIL rarer, never one appear: a patch that FAILs
# there FAILs the whole row too; the values not listed are not tried.
OPTIONAL_KEYS = {"conditions"}
LVS_KEYS = {"check"}          # check: lvs, alone (ceripple/lvsdamage.py derives each patch's verdict)


class CaseInputError(Exception):
    """Bad input: a case folder, a patch list or an entry of shared_cases.yaml (exit 2)."""


class NoControlResult(Exception):
    """The unpatched design has no result of a row in this run (exit 1: run make test first)."""


class PatchFailure(Exception):
    """One line why a patch could not be judged (it did not apply, the simulation could not run...)."""


@dataclass
class Case:
    name: str
    folder: Path
    rows: list[str]
    corners: list[str]
    expect: str
    patches: list[Path]
    conditions: dict = field(default_factory=dict)
    check: str = "rows"        # "rows": a row's figure must FAIL; "lvs": LVS of a damaged schematic


@dataclass
class Outcome:
    case: str
    patch: str
    ok: bool
    reason: str
    verdicts: list[dict] = field(default_factory=list)


# ---------------------------------------------------------------- inputs

def load_entries(path: Path = CASES_FILE) -> dict[str, dict]:
    """{case name: {rows, corners, expect}} of shared_cases.yaml, validated; else CaseInputError."""
    path = Path(path)
    try:
        doc = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise CaseInputError(f"{_rel(path)} not found")
    except yaml.YAMLError as e:
        raise CaseInputError(f"{_rel(path)}: not valid YAML ({str(e).splitlines()[0]})")
    if not isinstance(doc, dict) or not doc:
        raise CaseInputError(f"{_rel(path)}: must map each case folder's name to its rows, corners and expect")
    for name, e in doc.items():
        where = f"{_rel(path)}: {name}"
        if isinstance(e, dict) and "check" in e:
            if set(e) != LVS_KEYS or e["check"] != "lvs":
                raise CaseInputError(f"{where}: a check entry is exactly check: lvs (its verdicts are derived "
                                     f"from each patch)")
            continue
        if not isinstance(e, dict) or not ENTRY_KEYS <= set(e) <= ENTRY_KEYS | OPTIONAL_KEYS:
            raise CaseInputError(f"{where}: needs exactly {', '.join(sorted(ENTRY_KEYS))} "
                                 f"(and optionally {', '.join(sorted(OPTIONAL_KEYS))})")
        conds = e.get("conditions", {})
        if not isinstance(conds, dict) or not all(isinstance(k, str) and isinstance(v, list) and v and
                                                  all(isinstance(x, (int, float)) for x in v)
                                                  for k, v in conds.items()):
            raise CaseInputError(f"{where}: conditions must map a condition's name to a non-empty list of numbers")
        if len(conds) > 1:
            raise CaseInputError(f"{where}: conditions narrows one condition, got {', '.join(conds)}")
        for k in ("rows", "corners"):
            if not isinstance(e[k], list) or not e[k] or not all(isinstance(x, str) and x for x in e[k]):
                raise CaseInputError(f"{where}: {k} must be a non-empty list of names")
        from ceripple import specfile
        for cs in e["corners"]:
            try:
                specfile.parse_corner(cs)
            except specfile.SpecError as err:
                raise CaseInputError(f"{where}: {err}")
        if e["expect"] not in EXPECTS:
            raise CaseInputError(f"{where}: expect must be one of {', '.join(EXPECTS)}, got {e['expect']!r}")
    return doc


def case_folders(root, entries: dict[str, dict], cases_file: Path = CASES_FILE) -> list[Path]:
    """Every case folder under `root` (../shared/cases: each subfolder, sorted), so that none is skipped
    unseen; bad input (CaseInputError) when the root does not exist or holds no folder, and when an entry
    of shared_cases.yaml names a folder the root does not hold (an expectation with nothing to run). A
    folder without an entry is collect()'s one-line error."""
    root = Path(root)
    if not root.is_dir():
        raise CaseInputError(f"case root {root} does not exist")
    folders = sorted(d for d in root.iterdir() if d.is_dir())
    if not folders:
        raise CaseInputError(f"case root {root} holds no case folder")
    stale = sorted(set(entries) - {d.name for d in folders})
    if stale:
        raise CaseInputError(f"{_rel(cases_file)} has an entry for {stale[0]}, which {root} does not hold")
    return folders


def collect(dirs, entries: dict[str, dict], cases_file: Path = CASES_FILE) -> list[Case]:
    """The cases the folders name, each with every `*.patch` it holds (sorted); else CaseInputError."""
    out, seen = [], set()
    for d in dirs:
        folder = Path(d)
        if not folder.is_dir():
            raise CaseInputError(f"case folder {d} does not exist")
        name = folder.resolve().name
        if name in seen:
            raise CaseInputError(f"case {name} is given twice")
        seen.add(name)
        if name not in entries:
            raise CaseInputError(f"case {name} ({d}) has no entry in {_rel(cases_file)}")
        patches = sorted(p for p in folder.glob("*.patch") if p.is_file())
        if not patches:
            raise CaseInputError(f"case {name} ({d}) holds no *.patch")
        e = entries[name]
        if e.get("check") == "lvs":
            out.append(Case(name, folder, [], [], "derived", patches, {}, "lvs"))
            continue
        out.append(Case(name, folder, list(e["rows"]), list(e["corners"]), e["expect"], patches,
                        dict(e.get("conditions") or {})))
    return out


# ---------------------------------------------------------------- the copy

def tree_files(root: Path = ROOT) -> list[str]:
    """The tree's files as git sees them (tracked and untracked, not ignored), never under build/."""
    r = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=root,
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise CaseInputError(f"git ls-files at {root} failed: {_last(r.stderr)}")
    files = [f for f in r.stdout.split("\0") if f and f.split("/")[0] != "build"]
    if not files:
        raise CaseInputError(f"git ls-files at {root} lists no file")
    return sorted(set(files))


def make_copy(root: Path, dest: Path, files: list[str]) -> None:
    """dest (emptied first) holds each file of `files` from root, with its mode; a file deleted from the
    working tree is not copied (the copy is the working tree)."""
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    for f in files:
        src = root / f
        if not src.exists() and not src.is_symlink():
            continue
        dst = dest / f
        dst.parent.mkdir(parents=True, exist_ok=True)
        if src.is_symlink():
            os.symlink(os.readlink(src), dst)
        elif src.is_dir():      # a submodule's folder
            shutil.copytree(src, dst, symlinks=True)
        else:
            shutil.copyfile(src, dst)
            shutil.copymode(src, dst)


def _git_env(copy: Path) -> dict:
    """git run in the copy must not find the repository the copy sits in (build/ of the checkout): from a
    subfolder of a repository `git apply` skips every path outside it and reports success."""
    env = {k: v for k, v in os.environ.items() if k not in ("GIT_DIR", "GIT_WORK_TREE")}
    env["GIT_CEILING_DIRECTORIES"] = str(copy.resolve().parent)
    return env


def apply_patch(copy: Path, patch: Path, root: Path) -> list[str]:
    """`git apply` the patch inside the copy -> the files it changed; PatchFailure naming it when it does
    not apply or changes no file of the tree."""
    env = _git_env(copy)
    patch = patch.resolve()
    r = subprocess.run(["git", "apply", "--numstat", str(patch)], cwd=copy, capture_output=True, text=True, env=env)
    if r.returncode != 0:
        raise PatchFailure(f"{patch.name} is not a patch git can read: {_last(r.stderr)}")
    paths = [ln.split("\t", 2)[2] for ln in r.stdout.splitlines() if ln.count("\t") >= 2]
    if not paths:
        raise PatchFailure(f"{patch.name} changes no file")
    r = subprocess.run(["git", "apply", str(patch)], cwd=copy, capture_output=True, text=True, env=env)
    if r.returncode != 0:
        raise PatchFailure(f"{patch.name} does not apply to the tree: {_last(r.stderr)}")
    if all(_same(root / p, copy / p) for p in paths):
        raise PatchFailure(f"{patch.name} applied but changed nothing in the copy")
    return paths


def narrow_spec(copy: Path, rows: list[str], conditions: dict) -> None:
    """The copy's spec (spec/ceripple.yaml) with each of `rows` run at `conditions` only."""
    f = copy / "spec" / "ceripple.yaml"
    f.write_text(yaml.safe_dump(narrowed(yaml.safe_load(f.read_text()), rows, conditions), sort_keys=False))


def narrowed(spec: dict, rows: list[str], conditions: dict) -> dict:
    """`spec` (changed in place and returned) with each of `rows` run at `conditions` only (each a subset of
    the row's own values, in both forms); CaseInputError when a row lacks the condition or a value."""
    byname = {r["name"]: r for r in spec["parameters"]}
    for name in rows:
        row = byname.get(name)
        if row is None:
            raise CaseInputError(f"row {name} is not a row of the specification")
        for sec in ("conditions", "short"):
            have = row.get(sec)
            if sec == "short" and have is None:
                continue
            for k, vals in conditions.items():
                if k not in (have or {}):
                    raise CaseInputError(f"row {name} has no condition {k} to narrow ({sec})")
                keep = [v for v in have[k] if any(float(v) == float(x) for x in vals)]
                if len(keep) != len(vals):
                    raise CaseInputError(f"row {name}: {k} {vals} not among its {sec} values {have[k]}")
                have[k] = keep
    return spec


def _same(a: Path, b: Path) -> bool:
    if a.is_file() != b.is_file():
        return False
    return not a.is_file() or a.read_bytes() == b.read_bytes()


def _copy_env(copy: Path) -> dict:
    env = {k: v for k, v in os.environ.items() if k not in ("GIT_DIR", "GIT_WORK_TREE")}
    env["PYTHONPATH"] = str(copy)
    return env


def process_corners(corners: list[str]) -> list[str]:
    from ceripple import specfile
    return list(dict.fromkeys(specfile.parse_corner(cs)[0] for cs in corners))


def run_sim(copy: Path, rows: list[str], corners: list[str], log: Path) -> tuple[int, str]:
    """``ceripple sim`` of the rows at the process corners of `corners`, in the copy on its own package:
    (exit code, last line of its output); the whole output goes to `log`."""
    env = _copy_env(copy)
    r = subprocess.run([sys.executable, "-c", "import ceripple.paths as p; print(p.ROOT)"], cwd=copy, env=env,
                       capture_output=True, text=True)
    if r.returncode != 0 or Path(r.stdout.strip()).resolve() != copy.resolve():
        raise PatchFailure(f"the copy does not import its own package (ceripple from {r.stdout.strip() or '?'}: "
                           f"{_last(r.stderr)})")
    cmd = [sys.executable, "-m", "ceripple", "sim", "--form", FORM, "--view", "schematic"]
    for row in rows:
        cmd += ["--param", row]
    cmd += ["--corners", ",".join(process_corners(corners))]
    with open(log, "w") as fh:
        fh.write("$ " + " ".join(cmd) + "\n")
        fh.flush()
        rc = subprocess.run(cmd, cwd=copy, env=env, stdout=fh, stderr=subprocess.STDOUT).returncode
    return rc, _last(log.read_text())


def run_verdict(copy: Path, rows: list[str], corners: list[str], form: str = FORM) -> list[dict]:
    """The checker's verdict in the copy (``python3 -m ceripple.cases verdict``), parsed; PatchFailure when
    it cannot be read or was not the copy's own."""
    cmd = [sys.executable, "-m", "ceripple.cases", "verdict", "--rows", ",".join(rows),
           "--corners", ",".join(corners), "--form", form]
    r = subprocess.run(cmd, cwd=copy, env=_copy_env(copy), capture_output=True, text=True)
    if r.returncode != 0:
        raise PatchFailure(f"the verdict could not be read (exit {r.returncode}): {_last(r.stderr or r.stdout)}")
    out = []
    for ln in r.stdout.splitlines():
        if not ln.startswith("{"):
            continue
        try:
            d = json.loads(ln)
        except ValueError:
            raise PatchFailure(f"the verdict printed a line that is not JSON: {ln[:120]}")
        if Path(d.get("root", "")).resolve() != copy.resolve():
            raise PatchFailure(f"the verdict was read in {d.get('root')}, not in the copy")
        out.append(d)
    return out


# ---------------------------------------------------------------- the checker's verdict on some rows

def verdict_rows(rows: list[str], corners: list[str], form: str = FORM, spec=None, entries=None, rdir=None) -> list[dict]:
    """The checker's verdict on exactly `rows` at `corners` (check.evaluate on a copy of the spec holding
    only those rows, check.verdicts against the unmet list): [{row, corner, verdict, value, unit, note,
    errored, root}], errored when the row x corner has no figure (ERROR, NOT MEASURED, no result, or errors
    recorded for that corner). CaseInputError for a row or corner the spec does not have."""
    from ceripple import check, specfile, unmet
    try:
        spec = spec if spec is not None else specfile.load()
        entries = entries if entries is not None else unmet.load(None, spec)
    except specfile.SpecError as e:
        raise CaseInputError(str(e))
    byname = {r["name"]: r for r in spec["parameters"]}
    for name in rows:
        if name not in byname:
            raise CaseInputError(f"row {name} is not a row of the specification")
        missing = [cs for cs in corners if cs not in byname[name]["corners"]]
        if missing:
            raise CaseInputError(f"row {name} has no corner {missing[0]} (its corners: {' '.join(byname[name]['corners'])})")
    sub = {**spec, "parameters": [byname[n] for n in dict.fromkeys(rows)]}
    out = []
    for row, label, vd, v, m, mc, note, blocking, info in check.verdicts(
            check.evaluate(sub, "schematic", form, entries, rdir=rdir), entries, form):
        cs = info["corner"]
        if cs not in corners:
            continue
        st = info.get("status")
        value = float(v) if specfile.is_figure(v) else None
        errored = (st in ("ERROR", "NOT MEASURED") or value is None or bool(info.get("errors"))
                   or note == "no result")
        d = {"row": row["name"], "corner": cs, "verdict": vd, "value": value, "unit": row["unit"], "note": note,
             "errored": errored, "root": str(ROOT), "what": row.get("description", ""),
             "errors": [str(e) for e in info.get("errors") or []]}
        if label != cs:
            d["part"] = label
        out.append(d)
    return out


def control_verdict(rows: list[str], corners: list[str], form: str = FORM) -> list[dict]:
    """The unpatched design's verdict from this run's results (build/results/<form>/schematic, make test);
    NoControlResult when a row has none."""
    from ceripple.sim import results_dir
    rdir = results_dir("schematic", form)
    verdicts = verdict_rows(rows, corners, form, rdir=rdir)    # the rows and corners are checked first
    for name in rows:
        if not (rdir / f"{name}.json").is_file():
            raise NoControlResult(f"no result of row {name} in {_rel(rdir)}: run make test first")
    return verdicts


# ---------------------------------------------------------------- judging

def _missing(case: Case, got: list[dict]) -> tuple[str, str] | None:
    """The first (row, corner) of the case that `got` has no verdict of, or None."""
    have = {(d["row"], d["corner"]) for d in got}
    return next(((r, cs) for r in case.rows for cs in case.corners if (r, cs) not in have), None)


# A run the bench itself refused, after ngspice ran cleanly, because the circuit did not behave as the bench
# checks it must (its own INVALID line: a sequencer that miscounts; or a validity gate that does not hold:
# two settings that deliver alike) is the design failing the row, not a tool that could not run: the
# runner words these "invalid run: ..." and "validity gate ... does not hold" (ceripple/spice.py). A step
# budget, an ngspice error, the CPU backstop or a missing result are never read as a FAIL.
REFUSAL_RE = re.compile(r"invalid run: (?!step budget)|validity gate .* does not hold")


def refused(d: dict) -> bool:
    """The row x corner gave no figure only because its bench refused the run (REFUSAL_RE, every error)."""
    errs = d.get("errors") or []
    return d["verdict"] == "FAIL" and bool(errs) and all(REFUSAL_RE.search(str(e)) for e in errs)


def judge_patch(case: Case, got: list[dict]) -> tuple[bool | None, str]:
    """expect FAIL: some row x corner FAILs with a figure, or its bench refused the run for the circuit's
    behaviour (refused); none is without a figure for any other reason. (ok, one line): ok True when shown,
    False when a row gave no figure, None when every row passed or stayed within the list (the next corner
    or condition value may still show it)."""
    miss = _missing(case, got)
    if miss:
        return False, f"no verdict of {miss[0]} at {miss[1]}: a run that gave no figure proves nothing"
    for d in got:
        if d["errored"] and not refused(d):
            return False, (f"{d['row']} {d['corner']} gave no figure ({d['verdict']}: {d['note']}): a run that gave "
                           f"no figure proves nothing")
    fails = [d for d in got if d["verdict"] == "FAIL" and d["value"] is not None]
    if fails:
        d = fails[0]
        return True, (f"{d['row']} {d.get('part', d['corner'])} FAILs at {_fig(d)}: {d['note']}"
                      + (f" ({d['what']})" if d.get("what") else ""))
    refusals = [d for d in got if d["errored"] and refused(d)]
    if refusals:
        d = refusals[0]
        return True, (f"{d['row']} {d.get('part', d['corner'])} FAILs: its bench refused the run for the "
                      f"circuit's behaviour: {d['errors'][0]}" + (f" ({d['what']})" if d.get("what") else ""))
    seen = "; ".join(f"{d['row']} {d.get('part', d['corner'])} {d['verdict']}" for d in got)
    return None, f"no row FAILs (expected FAIL through a figure): {seen}"


def judge_control(case: Case, got: list[dict]) -> tuple[bool, str]:
    """The unpatched design: every row x corner PASS or UNMET, with its figure."""
    miss = _missing(case, got)
    if miss:
        return False, f"the unpatched design has no verdict of {miss[0]} at {miss[1]}"
    for d in got:
        if d["verdict"] not in ("PASS", "UNMET") or d["errored"]:
            why = "gives no figure" if d["errored"] else "does not pass and is not on spec/unmet.yaml"
            return False, (f"the unpatched design {why}: {d['row']} {d.get('part', d['corner'])} {d['verdict']} "
                           f"{_fig(d)}: {d['note']}")
    return True, "the unpatched design: " + "; ".join(f"{d['row']} {d.get('part', d['corner'])} {d['verdict']} "
                                                      f"{_fig(d)}" for d in got)


def steps_of(case: Case) -> list[tuple[str, dict | None]]:
    """The patched copy's runs in order: each corner of the entry, and within it each value of its one
    narrowed condition (conditions: {NAME: [v1, v2, ...]}) alone, or the rows' whole plan there."""
    if not case.conditions:
        return [(cs, None) for cs in case.corners]
    (name, values), = case.conditions.items()
    return [(cs, {name: [v]}) for cs in case.corners for v in values]


def run_patch(case: Case, patch: Path, root: Path, out: Path, files: list[str], sim, verdict) -> Outcome:
    """One patch of a case, in its own copy of the tree: apply, then step by step (steps_of: corner by
    corner in the entry's order, and value by value of its narrowed condition) simulate, read the verdict
    and judge. The first step where a row FAILs through a figure ends it (a FAIL anywhere fails CI), a step
    without a figure ends it as not shown, and a step where every row passes or stays within the list goes
    on to the next one."""
    stem = patch.stem
    copy = out / case.name / stem
    seen: list[dict] = []
    try:
        make_copy(root, copy, files)
        apply_patch(copy, patch, root)
        spec_file = copy / "spec" / "ceripple.yaml"
        patched_spec = spec_file.read_text() if case.conditions else None
        for i, (cs, narrow) in enumerate(steps_of(case)):
            if narrow:
                spec_file.write_text(patched_spec)
                narrow_spec(copy, case.rows, narrow)
            at = cs + (" " + " ".join(f"{k}={v[0]:g}" for k, v in narrow.items()) if narrow else "")
            log = out / case.name / f"{stem}.{i}.sim.log"
            rc, tail = sim(copy, case.rows, [cs], log)
            if rc != 0:
                return Outcome(case.name, stem, False, f"the simulation could not run at {at} (exit {rc}): {tail} "
                                                       f"(log: {_rel(log)})", seen)
            got = [dict(d, part=at) if narrow else d for d in verdict(copy, case.rows, [cs], FORM)]
            seen += got
            ok, why = judge_patch(dataclasses.replace(case, corners=[cs]), got)
            if ok is not None:
                return Outcome(case.name, stem, ok, why, seen)
    except PatchFailure as e:
        return Outcome(case.name, stem, False, str(e), seen)
    except Exception as e:     # no reason is lost: an unexpected error fails the patch, named
        return Outcome(case.name, stem, False, f"{type(e).__name__}: {e}", seen)
    return Outcome(case.name, stem, False, "no row FAILs at any corner of the entry (expected FAIL through a "
                   "figure): " + "; ".join(f"{d['row']} {d.get('part', d['corner'])} {d['verdict']}" for d in seen),
                   seen)


def run_lvs_patch(case: Case, patch: Path, root: Path, out: Path, files: list[str]) -> Outcome:
    """One patch of a `check: lvs` case: applied to its copy of the tree, its one netlist/ change judged by
    ceripple/lvsdamage.py (the verdict derived from the change, the damaged netlist against the layout
    drawn from the undamaged one), after the undamaged netlist passes the same comparison (the control)."""
    from ceripple import lvsdamage
    stem = patch.stem
    copy = out / case.name / stem
    seen: list[dict] = []
    try:
        make_copy(root, copy, files)
        paths = apply_patch(copy, patch, root)
        outside = [p for p in paths if not re.fullmatch(r"netlist/\w+\.spice", p)]
        if outside:
            raise PatchFailure(f"{patch.name} changes {outside[0]}: an LVS case changes netlist/ files only")
        new = {Path(p).name: (copy / p).read_text() for p in paths if (copy / p).is_file()}
        try:
            dmg = lvsdamage.derive(root / "netlist", new)
        except lvsdamage.DamageError as e:
            raise PatchFailure(f"no LVS verdict can be derived: {e}")
        control = lvsdamage.run(dataclasses.replace(dmg, files={}), out / case.name / f"{stem}.control",
                                stop_at_fail=False)
        seen += [_lvs_row(r, "(undamaged)", "the control: the undamaged netlist") for r in control]
        if lvsdamage.verdict(control) != "PASS":
            raise PatchFailure(f"the undamaged netlist does not pass the same comparison ({', '.join(dmg.judged)}): "
                               f"no control")
        runs = lvsdamage.run(dmg, out / case.name / f"{stem}.lvs", stop_at_fail=dmg.expect == "FAIL")
        seen += [_lvs_row(r, stem, dmg.why) for r in runs]
        got = lvsdamage.verdict(runs)
        cells = ", ".join(f"{r.cell} {r.verdict} ({r.errors} errors{', property errors' if r.property_errors else ''})"
                          for r in runs)
        if got != dmg.expect:
            return Outcome(case.name, stem, False, f"LVS {got} where {dmg.expect} is due: {dmg.why}; {cells}", seen)
        return Outcome(case.name, stem, True, f"LVS {got} as due: {dmg.why}; {cells}", seen)
    except (PatchFailure, lvsdamage.ToolFailure) as e:
        return Outcome(case.name, stem, False, str(e), seen)
    except Exception as e:     # no reason is lost: an unexpected error fails the patch, named
        return Outcome(case.name, stem, False, f"{type(e).__name__}: {e}", seen)


def _lvs_row(r, part: str, note: str) -> dict:
    return {"row": f"lvs {r.cell}", "corner": "-", "part": part, "verdict": r.verdict, "value": float(r.errors),
            "unit": "errors", "note": note}


def run_cases(dirs, *, root: Path = ROOT, cases_file: Path = CASES_FILE, out: Path | None = None,
              sim=None, verdict=None, control=None, threads: int | None = None, log=print,
              all_root: Path | None = None) -> int:
    """0 when every patch of every case and every control is as expected, 1 otherwise, 2 on bad input.
    all_root: run every case folder under it instead of `dirs` (case_folders).
    sim, verdict, control: the simulation, the patched copy's verdict and the unpatched design's verdict
    (default run_sim, run_verdict, control_verdict; tests give their own)."""
    sim, verdict, control = sim or run_sim, verdict or run_verdict, control or control_verdict
    out = Path(out) if out is not None else OUT
    try:
        entries = load_entries(cases_file)
        if all_root is not None:
            dirs = case_folders(all_root, entries, cases_file)
            log(f"cases: {len(dirs)} case folder{'s' if len(dirs) != 1 else ''} under {all_root}: "
                + " ".join(d.name for d in dirs))
        cases = collect(dirs, entries, cases_file)
        for c in cases:
            if c.conditions:       # the narrowing must hold on the tree's own spec before any copy is made
                narrowed(yaml.safe_load((root / "spec" / "ceripple.yaml").read_text()), c.rows, c.conditions)
        controls = {}
        for c in cases:
            if c.check == "rows":
                controls[c.name] = control(c.rows, c.corners, FORM)
        files = tree_files(root)
    except CaseInputError as e:
        print(f"cases: {e}", file=sys.stderr)
        return 2
    except NoControlResult as e:
        print(f"cases: {e}", file=sys.stderr)
        return 1
    outcomes = [Outcome(c.name, "(unpatched)", *judge_control(c, controls[c.name]), controls[c.name])
                for c in cases if c.check == "rows"]
    jobs = [(c, p) for c in cases for p in c.patches]
    if threads is None:
        from ceripple import spice
        threads = spice.nproc()
    log(f"cases: {len(jobs)} patch{'es' if len(jobs) != 1 else ''} of {len(cases)} case{'s' if len(cases) != 1 else ''} "
        f"on {threads} thread{'s' if threads != 1 else ''}, each in its own copy under {_rel(out)}/")
    done = {}
    with ThreadPoolExecutor(max_workers=max(1, threads)) as pool:
        futs = {(pool.submit(run_lvs_patch, c, p, root, out, files) if c.check == "lvs" else
                 pool.submit(run_patch, c, p, root, out, files, sim, verdict)): (c.name, p.stem) for c, p in jobs}
        for f in as_completed(futs):
            o = f.result()
            done[futs[f]] = o
            log(f"cases: {o.case}/{o.patch}: {'as expected' if o.ok else 'NOT as expected'}")
    outcomes += [done[(c.name, p.stem)] for c, p in jobs]
    log("")
    log("| case | patch | row | corner | verdict | figure | note |")
    log("|---|---|---|---|---|---|---|")
    for o in outcomes:
        for d in o.verdicts:
            log(f"| {o.case} | {o.patch} | {d['row']} | {d.get('part', d['corner'])} | {d['verdict']} | {_fig(d)} "
                f"| {d['note']} |")
        if not o.verdicts:
            log(f"| {o.case} | {o.patch} | - | - | - | - | {o.reason} |")
    log("")
    for o in outcomes:
        log(f"cases: {o.case}/{o.patch}: {'ok' if o.ok else 'FAILED'}: {o.reason}")
    bad = [o for o in outcomes if not o.ok]
    np_ = len(jobs)
    nrows = sum(1 for c in cases if c.check == "rows")
    log(f"cases: {np_ - sum(1 for o in bad if o.patch != '(unpatched)')} of {np_} patches as expected (a row FAILs "
        f"through a figure; LVS gives the verdict derived from the damage), "
        f"{nrows - sum(1 for o in bad if o.patch == '(unpatched)')} of {nrows} "
        f"unpatched controls pass or are listed: {'all as expected' if not bad else f'{len(bad)} not as expected'}")
    for o in bad:
        print(f"cases: {o.case}/{o.patch}: {o.reason}", file=sys.stderr)
    return 1 if bad else 0


# ---------------------------------------------------------------- formatting and command line

def _fig(d: dict) -> str:
    from ceripple.check import fmtv
    return "-" if d.get("value") is None else f"{fmtv(d['value'])} {d.get('unit', '')}".strip()


def _last(text: str) -> str:
    lines = [ln.strip() for ln in (text or "").splitlines() if ln.strip()]
    return lines[-1][:300] if lines else "(no output)"


def _rel(p: Path) -> str:
    p = Path(p)
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def _split(s: str) -> list[str]:
    items = [x.strip() for x in s.split(",")]
    if not all(items):
        raise argparse.ArgumentTypeError(f"'{s}' has an empty item")
    return items


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["verdict"]:
        p = argparse.ArgumentParser(prog="python3 -m ceripple.cases verdict",
                                    description="the checker's verdict on some rows and corners, one JSON object each")
        p.add_argument("--rows", type=_split, required=True, help="comma list of spec rows")
        p.add_argument("--corners", type=_split, required=True, help="comma list of corners (tt/27)")
        p.add_argument("--form", choices=("short", "full"), default=FORM)
        a = p.parse_args(argv[1:])
        try:
            got = verdict_rows(a.rows, a.corners, a.form)
        except CaseInputError as e:
            print(f"cases verdict: {e}", file=sys.stderr)
            return 2
        for d in got:
            print(json.dumps(d))
        return 0
    p = argparse.ArgumentParser(prog="python3 -m ceripple.cases",
                                description="apply each patch of each shared case folder to a copy of the tree; "
                                            "each must FAIL its rows through a measured figure")
    p.add_argument("case_dirs", nargs="*", metavar="CASE_DIR")
    p.add_argument("--all", metavar="ROOT", dest="all_root",
                   help="every case folder under ROOT (make cases: ../shared/cases); each needs an entry")
    a = p.parse_args(argv)
    if bool(a.case_dirs) == bool(a.all_root):
        print("cases: give either case folders or --all ROOT, not both or neither", file=sys.stderr)
        return 2
    return run_cases(a.case_dirs, all_root=a.all_root)


if __name__ == "__main__":
    raise SystemExit(main())
