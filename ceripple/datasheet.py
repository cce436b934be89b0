"""The committed datasheet and what it came from.

The checker writes a datasheet (a markdown table, ceripple/check.py) beside a sidecar JSON holding the
same run's figures at full precision, the form, the commits the results were simulated at and the
sha256 of the markdown it was written with. Two of them are committed, one a form:

    docs/datasheet.md       the CI form (make test, then make datasheet)
    docs/datasheet-full.md  the full form (make signoff writes it)

The inventory view `ceripple/datasheet` is built in a run of form F only when the committed datasheet of
F agrees with that run: written by this very run, or its figures, row by row and corner by corner, are
this run's to the unmet list's tolerance (1 %) and its markdown is the one its sidecar was written with.
A committed datasheet left behind by a change to the design, a bench or the runner is therefore seen.

It imports ceripple.paths, ceripple.provenance, ceripple.specfile and ceripple.unmet (the list's
tolerance), none of which imports it.
"""
from __future__ import annotations

import hashlib
import json
import subprocess
from pathlib import Path

from ceripple.paths import ROOT
from ceripple.provenance import _show
from ceripple.specfile import is_figure
from ceripple.unmet import TOLERANCE

COMMITTED = {"short": ROOT / "docs" / "datasheet.md", "full": ROOT / "docs" / "datasheet-full.md"}
# figures agree to the list's tolerance (unmet.TOLERANCE): a rerun of the same sources on another machine
# moves the last digits, a real change of a figure is larger
SHOWN = 4        # differing figures named in the one-line reason


def git_head(root: Path = ROOT) -> str:
    """The commit the checkout is at ('abc123def456', with '+changes' when tracked files differ from it), or
    'no git checkout': what a run's results and a datasheet name as their source."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                              text=True)
        if head.returncode != 0:
            return "no git checkout"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True)
    except OSError:
        return "no git checkout"
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def sidecar(md: Path) -> Path:
    return Path(md).with_suffix(".json")


def _key(k) -> tuple[str, str, str]:
    """(row, corner, view) of a checker key: (row, corner) on the schematic, (row, corner, view) else."""
    return (k[0], k[1], "schematic") if len(k) == 2 else (k[0], k[1], k[2])


def _value(v) -> float | None:
    """A figure as a float, or None for no figure (specfile.is_figure)."""
    return float(v) if is_figure(v) else None


def figure_list(figures: dict) -> list[list]:
    """[[row, corner, view, status, value]] sorted, from {key: (status, value)} (check.measured_by_view)."""
    return sorted(([*_key(k), st, _value(v)] for k, (st, v) in figures.items()), key=lambda x: x[:3])


def write_sidecar(md: Path, form: str, figures: dict, text: str, commits: list[str]) -> Path:
    side = sidecar(md)
    d = {"form": form, "commits": commits, "md_sha": hashlib.sha256(text.encode()).hexdigest(),
         "figures": figure_list(figures)}
    side.write_text(json.dumps(d, indent=0) + "\n")
    return side


def _scale(spec: dict | None, row: str) -> float:
    """The row's limit magnitude (a floor for the tolerance of a figure near zero), 0 when none."""
    for r in (spec or {}).get("parameters", []):
        if r["name"] == row:
            lims = [abs(x) for x in (r.get("spec") or {}).values() if isinstance(x, (int, float))]
            return max(lims, default=0.0)
    return 0.0


def differ(a, b, scale: float = 0.0) -> bool:
    if a is None or b is None:
        return (a is None) != (b is None)
    return abs(a - b) > TOLERANCE * max(abs(a), abs(b), scale)


def agree(form: str, figures: dict | None, spec: dict | None = None, path: Path | None = None) -> tuple[bool, str]:
    """(built, one line) for the committed datasheet of `form` against this run's figures
    ({key: (status, value)}, check.measured_by_view); figures None: nothing to compare with."""
    md = Path(path or COMMITTED[form])
    side = sidecar(md)
    where = _show(md)
    if not md.is_file():
        return False, f"{where} missing (make datasheet FORM={form} after the run, then commit it)"
    if not side.is_file():
        return False, f"{where} has no {side.name} beside it: it names no run its figures came from"
    try:
        d = json.loads(side.read_text())
        committed = {tuple(x[:3]): x[4] for x in d["figures"]}
        dform, commits, sha = d["form"], d.get("commits") or [], d["md_sha"]
    except (OSError, ValueError, KeyError, TypeError, IndexError) as e:
        return False, f"{_show(side)} unreadable ({type(e).__name__}: {e})"
    if hashlib.sha256(md.read_bytes()).hexdigest() != sha:
        return False, f"{where} is not the text its {side.name} was written with (edited by hand?)"
    if dform != form:
        return False, f"{where} holds the {dform} form's figures; this run is the {form} form"
    if not any(v is not None for v in committed.values()):
        return False, f"{where} holds no figure"
    if figures is None:
        return False, f"{where} not compared: no figures of this run"
    now = {_key(k): _value(v) for k, (_, v) in figures.items()}
    bad = []
    for k in sorted(set(now) | set(committed)):
        a, b = committed.get(k), now.get(k)
        if differ(a, b, _scale(spec, k[0])):
            view = "" if k[2] == "schematic" else f" {k[2]}"
            bad.append(f"{k[0]} {k[1]}{view}: {_fmt(a)} committed, {_fmt(b)} now")
    n = sum(1 for v in committed.values() if v is not None)
    run = f"the run of {', '.join(commits)}" if commits else "a run that names no commit"
    if bad:
        more = f" and {len(bad) - SHOWN} more" if len(bad) > SHOWN else ""
        return False, (f"{where} is stale: {len(bad)} figure(s) differ from this run's by more than "
                       f"{TOLERANCE:.0%} ({'; '.join(bad[:SHOWN])}{more}): make datasheet FORM={form} and commit it")
    return True, f"{where}: {n} figures of {run}, this run's to {TOLERANCE:.0%}"


def _fmt(v) -> str:
    return "no figure" if v is None else f"{v:.4g}"
