"""Guard-ring check on a flat Magic layout (build/layout/CELL.mag by default).

Passes only if
  1. a closed p-tap (substrate tap) ring surrounds every device of the cell: no path through
     non-tap area leads from outside the layout to any transistor gate or MiM capacitor, and
  2. every p-channel gate is closed in by an n-tap ring the same way (n-well ring where there is n-well).
A ring with one gap anywhere fails (the outside region then reaches the devices).

    python3 layout/check_guard_ring.py CELL [--mag path/to/CELL.mag]
exit 0 = rings closed, 1 = a device is not enclosed (message says which), 2 = usage / no layout.
"""
from __future__ import annotations

import argparse
import re
import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent))
from gen import read_mag  # noqa: E402  one .mag reader for the layout scripts
from pathlib import Path

import numpy as np
from scipy import ndimage

ROOT = Path(__file__).resolve().parent.parent
PTAP = ("psubdiff", "psubdiffcont")
NTAP = ("nsubdiff", "nsubdiffcont")
NGATES = ("nmos", "nmoslvt", "nfet", "nfetlvt", "nshort", "nmoshvt")
PGATES = ("pmos", "pmoslvt", "pfet", "pfetlvt", "pshort", "pmoshvt")
CAPS = ("mimcap", "mimcapcontact")


def enclosed(walls: list, targets: list) -> list[int]:
    """Indices of target rectangles reachable from outside without crossing a wall rectangle."""
    if not targets:
        return []
    allr = walls + targets
    xs = sorted({v for r in allr for v in (r[0], r[2])})
    ys = sorted({v for r in allr for v in (r[1], r[3])})
    xs = [xs[0] - 10] + xs + [xs[-1] + 10]
    ys = [ys[0] - 10] + ys + [ys[-1] + 10]
    xi = {v: i for i, v in enumerate(xs)}
    yi = {v: i for i, v in enumerate(ys)}
    wall = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
    for r in walls:
        wall[xi[r[0]]:xi[r[2]], yi[r[1]]:yi[r[3]]] = True
    lab, _ = ndimage.label(~wall)                    # 4-connected open regions
    outside = lab[0, 0]
    bad = []
    for k, r in enumerate(targets):
        cells = lab[xi[r[0]]:xi[r[2]], yi[r[1]]:yi[r[3]]]
        if outside != 0 and np.any(cells == outside):
            bad.append(k)
    return bad


def check(mag: Path) -> list[str]:
    lay = read_mag(mag)
    ptap = [r for k in PTAP for r in lay.get(k, [])]
    ntap = [r for k in NTAP for r in lay.get(k, [])]
    devs = [(k, r) for k in NGATES + PGATES + CAPS for r in lay.get(k, [])]
    pg = [(k, r) for k in PGATES for r in lay.get(k, [])]
    if not devs:
        return [f"{mag}: no devices found"]
    errs = []
    bad = enclosed(ptap, [r for _, r in devs])
    if bad:
        k, r = devs[bad[0]]
        errs.append(f"{len(bad)} device shape(s) not inside a closed p-tap ring (first: {k} at "
                    f"({r[0] / 200:.2f}, {r[1] / 200:.2f}) um)")
    bad = enclosed(ntap, [r for _, r in pg])
    if bad:
        k, r = pg[bad[0]]
        errs.append(f"{len(bad)} p-channel gate(s) not inside a closed n-tap ring (first: {k} at "
                    f"({r[0] / 200:.2f}, {r[1] / 200:.2f}) um)")
    return errs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--mag", type=Path)
    a = ap.parse_args(argv)
    mag = a.mag or ROOT / "build" / "layout" / f"{a.cell}.mag"
    if not mag.is_file():
        print(f"check_guard_ring: {mag} not found (run signoff/layout.sh {a.cell})", file=sys.stderr)
        return 2
    errs = check(mag)
    for e in errs:
        print(f"check_guard_ring: {a.cell}: {e}", file=sys.stderr)
    if not errs:
        print(f"check_guard_ring: {a.cell}: closed p-tap ring around all devices, n-tap ring around all p-channel gates")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
