"""Planted layout faults, each derived by script from the real layout in build/layout/.

    python3 signoff/faults.py missize CELL   -> one transistor drawn narrower than the schematic
    python3 signoff/faults.py spacing CELL   -> a metal1 tab leaving 0.07 um to its neighbour (met1.2: 0.14)
    python3 signoff/faults.py noring  CELL   -> the outer p-tap guard ring erased
Each writes build/faults/<kind>_<cell>/<cell>.mag and .gds and prints that folder. The layout in
build/layout/ is not touched. Positions come from build/layout/<cell>.place.json (written by
layout/gen.py with the layout), so the fault follows the layout when it changes.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout"
U = 200


def um(v: float) -> str:
    return f"{v / U:.3f}um"


def kit() -> str:
    """The kit the specification names (top-level pdk:; CERIPPLE_SPEC points at another spec file),
    as signoff/common.sh reads it."""
    import yaml
    spec = Path(os.environ.get("CERIPPLE_SPEC") or ROOT / "spec" / "ceripple.yaml")
    return yaml.safe_load(spec.read_text())["pdk"]


def magic(folder: Path, cell: str, body: list[str]) -> None:
    pdk = kit()
    rc = Path(os.environ["PDK_ROOT"]) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rc.is_file():
        raise SystemExit(f"faults: kit '{pdk}' (spec pdk:) has no Magic rc under PDK_ROOT ({rc})")
    tcl = folder / "fault.tcl"
    tcl.write_text("\n".join([f"cd {folder}", f"load {cell} -silent", "select top cell", "snap internal",
                              *body, "select clear", f"save {cell}", f"gds write {cell}",
                              "quit -noprompt"]) + "\n")
    log = folder / "fault.log"
    with open(log, "w") as f:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                       stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=False)
    if not (folder / f"{cell}.gds").is_file():
        raise SystemExit(f"faults: magic did not write {folder / cell}.gds, see {log}")


def prepare(kind: str, cell: str) -> tuple[Path, dict]:
    src = LAYOUT / f"{cell}.mag"
    place = LAYOUT / f"{cell}.place.json"
    if not src.is_file() or not place.is_file():
        raise SystemExit(f"faults: {src} / {place} missing: run signoff/layout.sh {cell} first")
    folder = ROOT / "build" / "faults" / f"{kind}_{cell}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(src, folder / f"{cell}.mag")
    return folder, json.loads(place.read_text())


def missize(cell: str) -> Path:
    """Cut the lower quarter of the channel of the widest single-finger transistor (W -> 0.75 W)."""
    folder, pl = prepare("missize", cell)
    cands = [d for d in pl["devices"] if d["kind"] in ("nfet", "pfet")
             and sum(1 for t, _ in d["terms"] if t == "g") == 1]
    if not cands:
        raise SystemExit("faults: no single-finger transistor to mis-size")
    d = max(cands, key=lambda d: max(p[3] - p[1] for t, p in d["terms"] if t != "g"))
    sd = [p for t, p in d["terms"] if t != "g"]
    y1 = min(p[1] for p in sd)
    y2 = max(p[3] for p in sd)
    cut = y1 + (y2 - y1) // 4
    x1, x2 = d["bbox"][0], d["bbox"][2]
    diff = "pdiff,pdiffc,pmoslvt,pmos" if d["kind"] == "pfet" else "ndiff,ndiffc,nmoslvt,nmos"
    magic(folder, cell, [f"box values {um(x1)} {um(y1 - 40)} {um(x2)} {um(cut)}", f"erase {diff}"])
    (folder / "fault.json").write_text(json.dumps({"kind": "missize", "device": d["name"]}))
    return folder


def spacing(cell: str) -> Path:
    """A metal1 tab from one source/drain strip toward its neighbour, 0.07 um short of touching it."""
    folder, pl = prepare("spacing", cell)
    for d in pl["devices"]:
        sd = sorted((p for t, p in d["terms"] if t != "g"), key=lambda p: p[0])
        if len(sd) >= 2:
            a, b = sd[0], sd[1]
            ymid = (max(a[1], b[1]) + min(a[3], b[3])) // 2
            magic(folder, cell, [f"box values {um(a[2])} {um(ymid - 30)} {um(b[0] - 14)} {um(ymid + 30)}",
                                 "paint metal1"])
            (folder / "fault.json").write_text(json.dumps({"kind": "spacing", "device": d["name"]}))
            return folder
    raise SystemExit("faults: no pair of strips found")


def noring(cell: str) -> Path:
    """Erase the outermost p-tap ring (all four sides)."""
    folder, pl = prepare("noring", cell)
    r = [g for g in pl["rings"] if g["kind"] == "ptap"][-1]["centre"]
    x1, y1, x2, y2 = r
    h = 60
    body = []
    for bx in ((x1 - h, y1 - h, x2 + h, y1 + h), (x1 - h, y2 - h, x2 + h, y2 + h),
               (x1 - h, y1 - h, x1 + h, y2 + h), (x2 - h, y1 - h, x2 + h, y2 + h)):
        body += [f"box values {um(bx[0])} {um(bx[1])} {um(bx[2])} {um(bx[3])}",
                 "erase psubdiff,psubdiffcont,locali,viali"]
    magic(folder, cell, body)
    (folder / "fault.json").write_text(json.dumps({"kind": "noring"}))
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("missize", "spacing", "noring"):
        raise SystemExit("usage: faults.py missize|spacing|noring CELL")
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("faults: PDK_ROOT is not set")
    print({"missize": missize, "spacing": spacing, "noring": noring}[sys.argv[1]](sys.argv[2]))
