"""Forms of the design's netlist for layout and sign-off, and which form a layout or report is of.

The design is the netlist in netlist/ (the FULL form: netlist/params.spice as it is). A smaller form is a
copy of netlist/ with some parameters of params.spice replaced, made under build/forms/<form>/netlist/,
so that CI can draw and check a cell quickly (scbc's small form: CF_M = 2 unit caps per flying cap
instead of 34). Everything made from a form stays under build/forms/<form>/ (layout, signoff, pex,
faults) and every report names its form and netlist folder, so a small-form result is never read as
the design's: the design's reports are build/signoff/*.json of the full form only.

    python3 -m ceripple.forms make small            -> build/forms/small/netlist/ (printed)
    python3 -m ceripple.forms env small             -> the shell exports of the form (eval "$(...)")
    python3 -m ceripple.forms run small CELL [layout] [drc] [lvs] [pex]
                                                    -> the sign-off scripts on CELL in that form
                                                       (default: layout drc lvs)
    python3 -m ceripple.forms which NETLIST_DIR     -> the form a netlist folder is (full, small, other)
    python3 -m ceripple.forms check-layout CELL LAYOUT_DIR NETLIST_DIR
                                                    -> exit 1 and one line when LAYOUT_DIR/CELL.place.json
                                                       was made from another netlist folder or parameters

A leaf module besides ceripple.paths and ceripple.netlist (no simulator, no spec parser).
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ceripple.netlist import NetlistError, read_cell, read_params
from ceripple.paths import BUILD, ROOT

DESIGN_NETLIST = ROOT / "netlist"
# the forms and the parameters of netlist/params.spice each replaces; "full" is the design itself
FORMS: dict[str, dict[str, float]] = {
    "full": {},
    "small": {"CF_M": 2},          # 2 unit caps per flying cap (the design: CF_M = 34)
}
STEPS = ("layout", "drc", "lvs", "pex")
OTHER = "other"                    # a netlist folder that is neither netlist/ nor a form's copy


class FormError(Exception):
    pass


def form_root(form: str) -> Path:
    """Where everything made from `form` goes: build/ for the full form, build/forms/<form>/ else."""
    return BUILD if form == "full" else BUILD / "forms" / form


def dirs(form: str) -> dict[str, Path]:
    """The folders of a form: its netlist, layout, sign-off reports, extracted netlists, planted faults."""
    if not re.fullmatch(r"[A-Za-z0-9_]+", form or ""):
        raise FormError(f"forms: bad form name '{form}'")
    r = form_root(form)
    return {"netlist": DESIGN_NETLIST if form == "full" else r / "netlist", "layout": r / "layout",
            "signoff": r / "signoff", "pex": r / "pex", "faults": r / "faults"}


def show(p) -> str:
    p = Path(p).resolve()
    try:
        return p.relative_to(ROOT).as_posix()
    except ValueError:
        return str(p)


def which(netlist_dir) -> str:
    """The form a netlist folder is: 'full' for netlist/, the form's name for build/forms/<form>/netlist,
    else 'other' (a netlist tried in a folder of its own)."""
    p = Path(netlist_dir)
    p = (p if p.is_absolute() else ROOT / p).resolve()
    if p == DESIGN_NETLIST.resolve():
        return "full"
    forms_dir = (BUILD / "forms").resolve()
    if p.name == "netlist" and p.parent.parent == forms_dir and re.fullmatch(r"[A-Za-z0-9_]+", p.parent.name) \
            and p.parent.name != "full":
        return p.parent.name
    return OTHER


def make(form: str, dest: Path | None = None) -> Path:
    """Write the form's netlist folder afresh from netlist/ (the full form: netlist/ itself) and return it;
    dest: write it there instead (a folder of its own, so that it is form 'other' to the sign-off scripts;
    the full form is then a plain copy)."""
    if form not in FORMS:
        raise FormError(f"forms: unknown form '{form}' (known: {', '.join(FORMS)})")
    d = Path(dest) if dest is not None else dirs(form)["netlist"]
    if form == "full" and dest is None:
        return d
    tmp = d.with_name(d.name + ".tmp")
    shutil.rmtree(tmp, ignore_errors=True)
    shutil.copytree(DESIGN_NETLIST, tmp, ignore=shutil.ignore_patterns("__pycache__", "*.pyc", ".*", "*~"))
    pf = tmp / "params.spice"
    text = pf.read_text()
    for name, value in FORMS[form].items():
        pat = re.compile(rf"^(\.param\b.*?\b{re.escape(name)}\s*=\s*)(\S+)", re.I | re.M)
        hits = pat.findall(text)
        if len(hits) != 1:
            shutil.rmtree(tmp, ignore_errors=True)
            raise FormError(f"forms: netlist/params.spice sets {name} {len(hits)} times on .param lines "
                            f"(form '{form}' needs exactly one)")
        text = pat.sub(lambda m: f"{m.group(1)}{value:g}", text)
    if FORMS[form]:             # the full form's copy (dest) keeps params.spice as it is
        head = (f"* FORM {form}: a copy of netlist/params.spice with "
                + ", ".join(f"{k}={v:g}" for k, v in FORMS[form].items())
                + " (ceripple/forms.py); not the design's netlist\n")
        pf.write_text(head + text)
        got = read_params(pf.read_text())
        for name, value in FORMS[form].items():
            if not math.isclose(got.get(name, math.nan), value):
                shutil.rmtree(tmp, ignore_errors=True)
                raise FormError(f"forms: {name} reads {got.get(name)} in the '{form}' params.spice, want {value:g}")
    shutil.rmtree(d, ignore_errors=True)
    d.parent.mkdir(parents=True, exist_ok=True)
    tmp.rename(d)
    return d


def env(form: str) -> dict[str, str]:
    """The environment the layout generator and the sign-off scripts read for `form`."""
    d = dirs(form)
    return {"CERIPPLE_NETLIST_DIR": str(d["netlist"]), "CERIPPLE_LAYOUT_DIR": str(d["layout"])}


def _same(a, b) -> bool:
    try:
        return math.isclose(float(a), float(b), rel_tol=1e-9, abs_tol=1e-15)
    except (TypeError, ValueError):
        return str(a) == str(b)


def layout_mismatch(cell: str, place: dict, netlist_dir) -> str | None:
    """None when a layout's place.json (its dict) is of the netlist folder `netlist_dir`; else one line
    saying why not. Checked: the folder it records ("netlist_dir"), the evaluated parameters it used
    ("params"), and, whether or not those are recorded, the number of drawn MiM units of each cap of the
    schematic (a cap whose plates are on two nets) against the cap's m in that folder."""
    nd = Path(netlist_dir)
    nd = (nd if nd.is_absolute() else ROOT / nd).resolve()
    rec = place.get("netlist_dir")
    if rec is not None:
        rp = Path(rec)
        rp = (rp if rp.is_absolute() else ROOT / rp).resolve()
        if rp != nd:
            return f"layout of {cell} was made from {show(rp)}, not from {show(nd)}"
    try:
        params = read_params((nd / "params.spice").read_text()) if (nd / "params.spice").is_file() else {}
    except (OSError, NetlistError) as e:
        return f"cannot read {show(nd)}/params.spice ({e})"
    try:
        net = read_cell(cell, nd)
    except (OSError, NetlistError) as e:
        # the top instantiates cells defined in their own files and draws no device itself: its record is
        # held to the folder and the parameters (each cell's own layout to its netlist, flatparams.py)
        if place.get("caps") or place.get("devices") or not place.get("instances"):
            return f"cannot read {show(nd)}/{cell}.spice ({e})"
        net = {"devices": []}
    rp = place.get("params")
    if isinstance(rp, dict):
        for k in sorted(set(rp) & set(params)):
            if not _same(rp[k], params[k]):
                return f"layout of {cell} was made with {k}={rp[k]}, {show(nd)}/params.spice has {k}={params[k]:g}"
    caps = place.get("caps")
    if isinstance(caps, list):
        drawn: dict[str, int] = {}
        for c in caps:
            if isinstance(c, dict) and isinstance(c.get("name"), str):
                drawn[c["name"]] = drawn.get(c["name"], 0) + 1
        for d in net["devices"]:
            if d["kind"] != "cap" or d["nets"]["top"] == d["nets"]["bot"]:
                continue
            m = int(round(d["m"]))
            if drawn.get(d["name"], 0) != m:
                return (f"layout of {cell} draws {drawn.get(d['name'], 0)} unit(s) of {d['name']}, "
                        f"{show(nd)} has m={m}")
    return None


def check_layout(cell: str, layout_dir, netlist_dir) -> str | None:
    """layout_mismatch for LAYOUT_DIR/CELL.place.json; a missing or unreadable file is a reason too."""
    f = Path(layout_dir) / f"{cell}.place.json"
    if not f.is_file():
        return f"{show(f)} missing: run signoff/layout.sh {cell} for this form"
    try:
        place = json.loads(f.read_text())
    except (OSError, ValueError) as e:
        return f"{show(f)} unreadable ({e})"
    if not isinstance(place, dict):
        return f"{show(f)} is not a placement record"
    return layout_mismatch(cell, place, netlist_dir)


def run(form: str, cell: str, steps: list[str]) -> int:
    """The sign-off scripts on `cell` in `form`, in the order given (default: layout drc lvs). Every
    step runs, except that nothing runs after a failed layout; the first failing step's code."""
    bad = [s for s in steps if s not in STEPS]
    if bad:
        raise FormError(f"forms: unknown step(s) {', '.join(bad)} (known: {', '.join(STEPS)})")
    make(form)
    e = dict(os.environ, **env(form))
    rc = 0
    for s in steps or ["layout", "drc", "lvs"]:
        r = subprocess.run(["bash", str(ROOT / "signoff" / f"{s}.sh"), cell], cwd=ROOT, env=e)
        if r.returncode != 0:
            print(f"forms: {s} of {cell} in the {form} form failed (exit {r.returncode})", file=sys.stderr)
            rc = rc or r.returncode
            if s == "layout":
                break
    return rc


def _main(argv: list[str]) -> int:
    try:
        if len(argv) == 2 and argv[0] == "make":
            print(show(make(argv[1])))
            return 0
        if len(argv) == 2 and argv[0] == "env":
            if argv[1] not in FORMS:
                raise FormError(f"forms: unknown form '{argv[1]}' (known: {', '.join(FORMS)})")
            for k, v in env(argv[1]).items():
                print(f"export {k}={v}")
            return 0
        if len(argv) >= 3 and argv[0] == "run":
            return run(argv[1], argv[2], argv[3:])
        if len(argv) == 2 and argv[0] == "which":
            print(which(argv[1]))
            return 0
        if len(argv) == 4 and argv[0] == "check-layout":
            why = check_layout(argv[1], argv[2], argv[3])
            if why:
                print(why, file=sys.stderr)
                return 1
            return 0
    except FormError as e:
        print(str(e), file=sys.stderr)
        return 2
    print("usage: python3 -m ceripple.forms make FORM | env FORM | run FORM CELL [step ...] | which DIR | "
          "check-layout CELL LAYOUT_DIR NETLIST_DIR", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(_main(sys.argv[1:]))
