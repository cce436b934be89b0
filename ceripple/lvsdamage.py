"""Schematic damage for the LVS gate: one change to a copy of the netlist, the layout drawn from the
undamaged copy, LVS (signoff/lvs.sh) of the damaged copy against it.

LVS compares the drawn layout with the schematic, so a schematic that no longer says what was drawn must
fail it. Two kinds of change are judged here, each with the verdict LVS must give derived from the change
itself and the kit's own netgen setup, never typed by hand:

- size: one device line whose only change is a property the setup holds to a tolerance (MOS: W and L to
  1 %). Past the tolerance LVS must FAIL (a property error), inside it PASS. Within MARGIN of the
  tolerance (relative to either the old value or the mean of the two, which netgen may use) no verdict is
  derived: the change is refused as input;
- port order: a `.subckt` line whose ports are the same names in another order. The cell's own LVS pairs
  ports by name and cannot see it; a netlist that instantiates the cell by position connects its nets to
  other ports, so the LVS of every such parent (the top) must FAIL.

Any other change is refused (DamageError): a verdict this module cannot derive is no verdict.

    tolerances(setup)              {device model: {property: relative tolerance}} from the netgen setup
    derive(old_dir, new_files)     -> Damage (the cell, kind, the LVS runs to make and the verdict)
    run(damage, work)              -> [LvsRun]: netgen of the damaged copy against the layout netlist the
                                      design's own clean LVS extracted from today's layout (drawn from
                                      the undamaged netlist/), for each judged cell

The layout is never drawn again: the design's LVS (make test's unit step, signoff/lvs.sh) has extracted
today's layout and matched it to the undamaged netlist/, and its report names that layout netlist with its
hash; signoff/lvs.sh (LVS_EXTRACTED) compares the same netlist with the damaged schematic, so a damage
costs a netgen run (a second, not the top's two-minute extraction).

It imports ceripple.paths, ceripple.netlist, ceripple.forms, ceripple.provenance and ceripple.pybench.
"""
from __future__ import annotations

import difflib
import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ceripple import forms, provenance, pybench
from ceripple.netlist import logical_lines
from ceripple.paths import BUILD, ROOT

SIGNOFF = BUILD / "signoff"       # the design's sign-off reports (make test's unit step writes them)

MARGIN = 0.1       # no verdict is derived within 10 % of the tolerance (0.9 % .. 1.1 % for 1 %)
PROP = re.compile(r"^(\w+)=(\S+)$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DamageError(Exception):
    """A change whose LVS verdict cannot be derived (bad input), one line."""


class ToolFailure(Exception):
    """Layout or LVS did not run to a report (a failure, never a verdict), one line."""


@dataclass
class Damage:
    cell: str                  # the cell whose netlist file changed
    kind: str                  # "size" | "port order"
    expect: str                # "FAIL" | "PASS": the verdict of the judged LVS runs
    judged: list[str]          # the cells whose LVS decides (size: the cell; port order: its parents)
    why: str                   # one line: the change against the setup's tolerance or the parents
    files: dict[str, str] = field(default_factory=dict)   # netlist file name -> damaged text


@dataclass
class LvsRun:
    cell: str
    verdict: str               # "PASS" | "FAIL"
    errors: int
    property_errors: bool
    unique_match: bool
    report: str


# ---------------------------------------------------------------- the kit's tolerances

def setup_file(pdk_root: str | None = None, pdk: str = "sky130A") -> Path:
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / pdk / "libs.tech" / "netgen" / f"{pdk}_setup.tcl"


def tolerances(setup: Path) -> dict[str, dict[str, float]]:
    """{model: {property: tolerance}} from a netgen setup: each `set devices {}` section's `lappend
    devices ...` names take the section's first `tolerance {p v} ...`."""
    try:
        text = Path(setup).read_text()
    except OSError as e:
        raise DamageError(f"cannot read the netgen setup {setup} ({e.strerror})")
    out: dict[str, dict[str, float]] = {}
    for sec in re.split(r"^\s*set\s+devices\s*\{\s*\}", text, flags=re.M)[1:]:
        devs = [d for m in re.finditer(r"^\s*lappend\s+devices\s+(.+)$", sec, re.M) for d in m.group(1).split()]
        m = re.search(r"\btolerance\s+((?:\{\s*\w+\s+[0-9.eE+-]+\s*\}\s*)+)", sec)
        if not devs or not m:
            continue
        tol = {k: float(v) for k, v in re.findall(r"\{\s*(\w+)\s+([0-9.eE+-]+)\s*\}", m.group(1))}
        for d in devs:
            out.setdefault(d, tol)
    if not out:
        raise DamageError(f"{setup} holds no device tolerance")
    return out


# ---------------------------------------------------------------- what changed

def number(v: str) -> float:
    """A SPICE number (1.5, 2e-6, 0.42u, 3meg); ValueError for an expression or a parameter."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", v.strip())
    if not m:
        raise ValueError(v)
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def _subckt_cells(lines: list[str]) -> list[str]:
    return [l.split()[1] for l in lines if l.lower().startswith(".subckt") and len(l.split()) > 1]


def parents_of(cell: str, netlists: dict[str, str]) -> list[str]:
    """The cells (their netlist file's .subckt) with an instance of `cell` by position: an X line whose
    last token that is no property is `cell`."""
    out = []
    for name, text in sorted(netlists.items()):
        lines = logical_lines(text)
        subs = _subckt_cells(lines)
        for l in lines:
            t = [x for x in l.split() if "=" not in x]
            if t and t[0][:1] in "xX" and len(t) > 2 and t[-1] == cell and subs and subs[0] != cell:
                out.append(subs[0])
                break
    return sorted(set(out))


def _changed_line(old: str, new: str, fname: str) -> tuple[str, str]:
    a, b = logical_lines(old), logical_lines(new)
    ops = [op for op in difflib.SequenceMatcher(a=a, b=b, autojunk=False).get_opcodes() if op[0] != "equal"]
    if len(ops) != 1 or ops[0][0] != "replace" or ops[0][2] - ops[0][1] != 1 or ops[0][4] - ops[0][3] != 1:
        raise DamageError(f"{fname}: the change is not one line replaced by one line (comments aside)")
    return a[ops[0][1]], b[ops[0][3]]


def derive(old_dir: Path, new_files: dict[str, str], setup: Path | None = None) -> Damage:
    """The damage of `new_files` ({file name in the netlist folder: damaged text}) against the netlist
    folder old_dir, and the verdict LVS must give; DamageError when none can be derived."""
    old_dir = Path(old_dir)
    changed = {n: t for n, t in new_files.items() if not (old_dir / n).is_file() or (old_dir / n).read_text() != t}
    if len(changed) != 1:
        raise DamageError(f"the damage must change exactly one netlist file, it changes {len(changed)}")
    (fname, text), = changed.items()
    if not re.fullmatch(r"\w+\.spice", fname) or not (old_dir / fname).is_file() or fname == "params.spice":
        raise DamageError(f"{fname}: not a cell's netlist file of {old_dir.name}/")
    cell = fname[:-len(".spice")]
    o, n = _changed_line((old_dir / fname).read_text(), text, fname)
    netlists = {p.name: p.read_text() for p in sorted(old_dir.glob("*.spice")) if p.name != "params.spice"}
    if o.lower().startswith(".subckt") and n.lower().startswith(".subckt"):
        to, tn = o.split(), n.split()
        po, pn = [x for x in to[2:] if "=" not in x], [x for x in tn[2:] if "=" not in x]
        if to[1] != tn[1] or to[1] != cell or sorted(po) != sorted(pn) or po == pn or \
                [x for x in to[2:] if "=" in x] != [x for x in tn[2:] if "=" in x]:
            raise DamageError(f"{fname}: the .subckt line changes more than the order of {cell}'s ports")
        moved = [f"{a}->{b}" for a, b in zip(po, pn) if a != b]
        parents = parents_of(cell, netlists)
        if not parents:
            raise DamageError(f"{fname}: no netlist instantiates {cell} by position, so its port order "
                              f"connects nothing: no LVS verdict to derive")
        return Damage(cell, "port order", "FAIL", parents,
                      f"{cell}'s ports in another order ({', '.join(moved)}); {', '.join(parents)} instantiate(s) it "
                      f"by position, so the connections change and its LVS must fail", {fname: text})
    to, tn = o.split(), n.split()
    if not to or to[0][:1] not in "xXmM" or to[0] != tn[0]:
        raise DamageError(f"{fname}: the changed line is neither one device's line nor the .subckt line")
    pos_o, pos_n = [x for x in to if "=" not in x], [x for x in tn if "=" not in x]
    if pos_o != pos_n:
        raise DamageError(f"{fname}: {to[0]}'s nodes or model change, not only its size")
    model = pos_o[-1]
    po = dict(PROP.match(x).groups() for x in to if PROP.match(x))
    pn = dict(PROP.match(x).groups() for x in tn if PROP.match(x))
    if set(po) != set(pn):
        raise DamageError(f"{fname}: {to[0]} gains or loses a property")
    keys = [k for k in po if po[k] != pn[k]]
    tols = tolerances(setup or setup_file())
    if model not in tols:
        raise DamageError(f"{fname}: the netgen setup holds no tolerance for {model}")
    past, inside, parts = [], [], []
    for k in keys:
        if k.lower() not in tols[model]:
            raise DamageError(f"{fname}: {to[0]}'s {k} has no tolerance in the netgen setup for {model}")
        try:
            a, b = number(po[k]), number(pn[k])
        except ValueError:
            raise DamageError(f"{fname}: {to[0]}'s {k} is not a plain number ({po[k]} -> {pn[k]})")
        tol = tols[model][k.lower()]
        rel = [abs(b - a) / abs(a), abs(b - a) / abs((a + b) / 2)] if a and a + b else [float("inf")] * 2
        parts.append(f"{k} {po[k]} -> {pn[k]} ({(b - a) / a * 100:+.3g} %, tolerance {tol * 100:g} %)")
        if min(rel) > tol * (1 + MARGIN):
            past.append(k)
        elif max(rel) < tol * (1 - MARGIN):
            inside.append(k)
        else:
            raise DamageError(f"{fname}: {to[0]}'s {k} changes by {(b - a) / a * 100:+.3g} %, within "
                              f"{MARGIN:.0%} of the {tol * 100:g} % tolerance: no verdict derived")
    expect = "FAIL" if past else "PASS"
    return Damage(cell, "size", expect, [cell],
                  f"{to[0]} ({model}) {'; '.join(parts)}: {'past' if past else 'inside'} the kit's tolerance",
                  {fname: text})


# ---------------------------------------------------------------- the runs

def _sh(args: list[str], env: dict) -> subprocess.CompletedProcess:
    return subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True)


def _last(s: str) -> str:
    lines = [l for l in (s or "").strip().splitlines() if l.strip()]
    return lines[-1] if lines else "(no message)"


def undamaged(cell: str, reports: Path = SIGNOFF) -> Path:
    """The layout netlist of `cell` that the design's own LVS extracted from today's layout and matched
    to the undamaged netlist/: its report (reports/CELL.lvs.json) fresh (provenance stamp), of the full
    form, 0 errors and a unique match, and the extracted file the one it names. ToolFailure else."""
    rep = Path(reports) / f"{cell}.lvs.json"
    d, why = provenance.read_report(rep)
    if why:
        raise ToolFailure(f"no current LVS of the undamaged {cell} to compare against ({why})")
    why = (f"{provenance._show(rep)} does not name its form and netlist folder"
           if d.get("form") is None or d.get("netlist_dir") is None else pybench.design_form_reason(d, provenance._show(rep)))
    if why:
        raise ToolFailure(why)
    if d["errors"] != 0 or not d.get("unique_match"):
        raise ToolFailure(f"the undamaged {cell} does not pass LVS ({d['errors']} errors): no control")
    lay = d.get("layout_netlist") or {}
    f = Path(lay.get("path", ""))
    if not f.is_file() or provenance.file_hash(f) != lay.get("sha"):
        raise ToolFailure(f"{provenance._show(rep)} names no layout netlist that is still as it wrote it "
                          f"(re-run signoff/lvs.sh {cell})")
    return f


def run(damage: Damage, work: Path, reports: Path = SIGNOFF, stop_at_fail: bool = True) -> list[LvsRun]:
    """LVS of the damaged netlist against the design's layout: work/netlist, a fresh copy of netlist/
    with the damaged files written over it, compared (signoff/lvs.sh, LVS_EXTRACTED) with the layout
    netlist the design's own clean LVS extracted (undamaged()), for each judged cell; reports in
    work/lvs. Stops after the first FAIL when stop_at_fail. ToolFailure when a run gives no verdict."""
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    nd = forms.make("full", work / "netlist")
    for name, text in damage.files.items():
        (nd / name).write_text(text)
    env = {k: v for k, v in os.environ.items() if k not in ("LVS_GDS", "LVS_MAG", "CERIPPLE_SPEC",
                                                             "CERIPPLE_LAYOUT_DIR")}
    env.update(PDK_ROOT=env.get("PDK_ROOT", "/opt/pdk"), CERIPPLE_NETLIST_DIR=str(nd), LVS_OUT=str(work / "lvs"))
    out = []
    for c in damage.judged:
        r = _sh(["bash", "signoff/lvs.sh", c], dict(env, LVS_EXTRACTED=str(undamaged(c, reports))))
        rep = work / "lvs" / f"{c}.lvs.json"
        if r.returncode not in (0, 1) or not rep.is_file():
            raise ToolFailure(f"LVS of {c} gave no report (exit {r.returncode}): {_last(r.stderr)}")
        try:
            d = json.loads(rep.read_text())
            errors, unique = int(d["errors"]), bool(d["unique_match"])
        except (ValueError, KeyError, TypeError) as e:
            raise ToolFailure(f"LVS report of {c} unreadable ({type(e).__name__})")
        ok = r.returncode == 0 and errors == 0 and unique
        if (r.returncode == 0) != ok:
            raise ToolFailure(f"LVS of {c}: exit {r.returncode} disagrees with its report ({errors} errors)")
        out.append(LvsRun(c, "PASS" if ok else "FAIL", errors, bool(d.get("property_errors")), unique,
                          str(d.get("report", ""))))
        if stop_at_fail and not ok:
            break
    return out


def verdict(runs: list[LvsRun]) -> str:
    return "FAIL" if any(r.verdict == "FAIL" for r in runs) else "PASS"
