"""What a DRC/LVS/PEX report was made from, so that a report left over from an earlier layout (or from
a sign-off script that died before writing its own) is never read as a result.

Each report written by signoff/drc.sh, lvs.sh and pex.sh carries a stamp:

    {"sources_sha": sha256 of every file under layout/ and netlist/ (what the layout is generated from),
     "pdk": the kit named by the specification's `pdk:` when the report was made,
     "checked": {name: {"path": file the check read (or, for PEX, wrote), "sha": its sha256}}}

`stale_reason(report)` is None only when all of that still holds for the current files; otherwise it
is one line saying why the report must not be used. A report without a stamp is stale.

    python3 -m ceripple.provenance stamp CELL name=path ...   # the stamp as JSON (for the shell scripts)
    python3 -m ceripple.provenance check REPORT.json ...       # exit 1 and the reason for a stale one

A leaf module: it imports ceripple.paths and the standard library only.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import sys
from pathlib import Path

from ceripple.paths import BUILD, ROOT

# the folders a cell's layout is generated from (layout/CELL.tcl -> lib.tcl -> gen.py / banks.py /
# netlist.py reading netlist/CELL.spice and params.spice). Conservative: a change to any file in them
# makes every report stale.
SOURCE_DIRS = ("layout", "netlist")
SOURCE_ROOT = ROOT
SIGNOFF = BUILD / "signoff"
PEX = BUILD / "pex"
SCRIPT = {"drc": "signoff/drc.sh", "lvs": "signoff/lvs.sh", "pex": "signoff/pex.sh", "lef": "signoff/lef.sh"}


def _skip(name: str) -> bool:
    """Files that are not sources: byte code, editor backups, dot files."""
    return name.startswith(".") or name == "__pycache__" or name.endswith((".pyc", "~"))


def source_files(root: Path | None = None) -> list[tuple[str, Path]]:
    """[(name, file)] of every source file, sorted by name: the files under root/layout and
    root/netlist, plus the netlist folder CERIPPLE_NETLIST_DIR when it is set (the layout and LVS then
    read the netlist from there)."""
    root = Path(root or SOURCE_ROOT)
    dirs = [(d, root / d) for d in SOURCE_DIRS]
    alt = os.environ.get("CERIPPLE_NETLIST_DIR")
    if alt and Path(alt).resolve() != (root / "netlist").resolve():
        dirs.append(("CERIPPLE_NETLIST_DIR", Path(alt)))
    out = []
    for label, d in dirs:
        if not d.is_dir():
            continue
        for dirpath, dirnames, filenames in os.walk(d):
            dirnames[:] = [n for n in dirnames if not _skip(n)]
            for n in filenames:
                if not _skip(n):
                    f = Path(dirpath) / n
                    if f.is_file():
                        out.append((f"{label}/{f.relative_to(d).as_posix()}", f))
    return sorted(out)


def sources_hash(cell: str | None = None, root: Path | None = None) -> str:
    """sha256 over the sorted (relative path, bytes) of the files the layout of `cell` is generated
    from. Today every cell's is the same set (see SOURCE_DIRS), so `cell` does not change the result."""
    h = hashlib.sha256()
    for name, f in source_files(root):
        data = f.read_bytes()
        for part in (name.encode(), data):
            h.update(len(part).to_bytes(8, "little"))
            h.update(part)
    return h.hexdigest()


def file_hash(path) -> str:
    h = hashlib.sha256()
    with open(_abs(path), "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def current_pdk() -> str | None:
    """The kit the specification names (top-level `pdk:` of CERIPPLE_SPEC or spec/ceripple.yaml), read
    without a YAML parser so that this module stays standard-library only; None if there is none."""
    spec = Path(os.environ.get("CERIPPLE_SPEC") or ROOT / "spec" / "ceripple.yaml")
    try:
        text = spec.read_text()
    except OSError:
        return None
    m = re.search(r"^pdk:\s*['\"]?([^'\"\s#]+)", text, re.M)
    return m.group(1) if m else None


def _abs(path) -> Path:
    p = Path(path)
    return p if p.is_absolute() else ROOT / p


def _show(path) -> str:
    """A path as recorded in a report: relative to the project when inside it, else absolute."""
    p = _abs(path).resolve()
    try:
        return p.relative_to(ROOT).as_posix()
    except ValueError:
        return str(p)


def stamp(cell: str, checked_files: dict) -> dict:
    """The provenance fields of a report on `cell` made from the current sources and checked_files
    ({name: path}); each file must exist."""
    return {"sources_sha": sources_hash(cell), "pdk": current_pdk(),
            "checked": {name: {"path": _show(p), "sha": file_hash(p)} for name, p in checked_files.items()}}


def stale_reason(report: dict, path=None) -> str | None:
    """None when `report` was made from the current layout/ and netlist/, for the kit the
    specification names, and every file it checked still exists unchanged; else one line saying why
    not. `path` (the report file) is only used in the message."""
    cell = report.get("cell", "?") if isinstance(report, dict) else "?"
    kind = report.get("kind") if isinstance(report, dict) else None
    if kind is None and path is not None:
        m = re.search(r"\.(drc|lvs|pex)\.json$", str(path))
        kind = m.group(1) if m else None
    where = _show(path) if path is not None else (
        f"build/signoff/{cell}.{kind}.json" if kind else f"the sign-off report of {cell}")
    rerun = f"(stale: re-run {SCRIPT.get(kind, 'signoff/<check>.sh')} {cell})"
    if not isinstance(report, dict) or "sources_sha" not in report or not isinstance(report.get("checked"), dict) \
            or not report["checked"]:
        return f"{where} has no provenance stamp (sources_sha, checked), so what it was made from is unknown {rerun}"
    if report["sources_sha"] != sources_hash(cell):
        return f"{where} was made from other sources than the current layout/ and netlist/ {rerun}"
    pdk = current_pdk()
    if report.get("pdk") != pdk:
        return f"{where} was made for kit {report.get('pdk')!r}, the specification names {pdk!r} {rerun}"
    for name, c in sorted(report["checked"].items()):
        if not isinstance(c, dict) or "path" not in c or "sha" not in c:
            return f"{where}: checked file '{name}' has no path/sha {rerun}"
        f = _abs(c["path"])
        if not f.is_file():
            return f"{where}: {c['path']} ({name}) no longer exists {rerun}"
        if file_hash(f) != c["sha"]:
            return f"{where}: {c['path']} ({name}) has changed since the report was made {rerun}"
    return None


def read_report(path) -> tuple[dict | None, str | None]:
    """(the report, None) when `path` is a readable sign-off report made from the current sources with an
    integer error count; else (None, one line why). The one reader of build/signoff/*.json."""
    path = Path(path)
    where = _show(path)
    if not path.is_file():
        return None, f"{where} missing"
    try:
        d = json.loads(path.read_text())
        why = stale_reason(d, path)
        if why is None:
            d["errors"] = int(d["errors"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as e:
        return None, f"{where} unreadable ({type(e).__name__}: {e})"
    return (None, why) if why else (d, None)


def pex_report(cell: str) -> Path:
    return SIGNOFF / f"{cell}.pex.json"


def pex_stale_reason(cell: str) -> str | None:
    """None when build/pex/CELL.pex.spice is the extraction of the current layout (its report
    build/signoff/CELL.pex.json exists, is not stale and records that very netlist); else one line."""
    rep = pex_report(cell)
    where = _show(rep)
    if not rep.is_file():
        return f"{where} missing: no current extraction of {cell} (run signoff/pex.sh {cell})"
    d, why = read_report(rep)
    if why:
        return why if "unreadable" not in why else f"{why} (stale: re-run signoff/pex.sh {cell})"
    net = _show(PEX / f"{cell}.pex.spice")
    if d.get("checked", {}).get("pex", {}).get("path") != net:
        return f"{where} does not record the sha of {net} (stale: re-run signoff/pex.sh {cell})"
    return None


def _main(argv: list[str]) -> int:
    if len(argv) >= 2 and argv[0] == "stamp":
        files = {}
        for a in argv[2:]:
            name, eq, p = a.partition("=")
            if not eq or not name or not p:
                print(f"provenance: bad argument '{a}' (want name=path)", file=sys.stderr)
                return 2
            if not _abs(p).is_file():
                print(f"provenance: {p} not found", file=sys.stderr)
                return 2
            files[name] = p
        print(json.dumps(stamp(argv[1], files), indent=1))
        return 0
    if len(argv) >= 2 and argv[0] == "check":
        rc = 0
        for p in argv[1:]:
            try:
                why = stale_reason(json.loads(Path(p).read_text()), p)
            except (OSError, ValueError) as e:
                why = f"{p} unreadable ({e})"
            if why:
                print(why)
                rc = 1
        return rc
    print("usage: python3 -m ceripple.provenance stamp CELL name=path ... | check REPORT.json ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(_main(sys.argv[1:]))
