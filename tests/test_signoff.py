"""Sign-off flow: layout -> DRC (Magic + KLayout) -> LVS (netgen) -> guard ring, on the comparator
(and the monitor when its layout script exists), plus three planted faults each check must catch."""
from __future__ import annotations

import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
ENV = dict(os.environ, PDK_ROOT=PDK)

# the tools and the kit are checked once for the session (tests/conftest.py): a missing one is an error


def sh(*args, env=None):
    return subprocess.run(list(args), cwd=ROOT, env=dict(ENV, **(env or {})), capture_output=True, text=True)


_layouts: dict[str, subprocess.CompletedProcess] = {}


def layout(cell: str) -> None:
    """Build the cell's layout once per session; a cell without its netlist or layout script is an error."""
    if cell not in _layouts:
        for f in (ROOT / "netlist" / f"{cell}.spice", ROOT / "layout" / f"{cell}.tcl"):
            assert f.is_file(), f"{f.relative_to(ROOT)} missing: {cell} cannot be signed off"
        _layouts[cell] = sh("bash", "signoff/layout.sh", cell)
    r = _layouts[cell]
    assert r.returncode == 0, f"layout.sh {cell} failed:\n{r.stdout}\n{r.stderr}"


CELLS = ["comparator", "monitor"]


@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean(cell):
    layout(cell)
    r = sh("bash", "signoff/drc.sh", cell)
    d = json.loads((ROOT / "build/signoff" / f"{cell}.drc.json").read_text())
    assert d["cell"] == cell and d["errors"] == d["magic"] + d["klayout"]
    assert r.returncode == 0 and d["errors"] == 0, f"{cell}: DRC {d}\n{r.stderr}"


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_clean(cell):
    layout(cell)
    r = sh("bash", "signoff/lvs.sh", cell)
    d = json.loads((ROOT / "build/signoff" / f"{cell}.lvs.json").read_text())
    hint = ""
    lay = ROOT / "build/signoff" / f"{cell}.lvs_layout.spice"
    if lay.is_file() and " VSS VSS sky130_fd_pr__cap_mim" in lay.read_text() and \
            " VSS VSS sky130_fd_pr__cap_mim" not in (ROOT / "netlist" / f"{cell}.spice").read_text():
        hint = "\nthe layout's dummy caps (VSS-VSS) are not in the schematic: see docs/signoff.md (XCDUM line)"
    assert r.returncode == 0 and d["errors"] == 0 and d["unique_match"] and not d["property_errors"], \
        f"{cell}: LVS {d}\n{r.stderr}{hint}"


@pytest.mark.parametrize("cell", CELLS)
def test_guard_ring_closed(cell):
    layout(cell)
    r = sh("python3", "layout/check_guard_ring.py", cell)
    assert r.returncode == 0, r.stderr


@pytest.mark.fault("device_missized")
def test_fault_missized_device_fails_lvs():
    layout("comparator")
    f = sh("python3", "signoff/faults.py", "missize", "comparator")
    assert f.returncode == 0, f.stderr
    folder = Path(f.stdout.strip())
    r = sh("bash", "signoff/lvs.sh", "comparator",
           env={"LVS_MAG": str(folder / "comparator.mag"), "LVS_OUT": str(folder)})
    d = json.loads((folder / "comparator.lvs.json").read_text())
    assert r.returncode != 0 and d["errors"] > 0
    # the fault is a size, not a connection: netgen must report it as a property error
    assert d["property_errors"], f"mis-sized device not reported as a property error: {d}"


@pytest.mark.fault("spacing_cut")
def test_fault_spacing_fails_drc():
    layout("comparator")
    f = sh("python3", "signoff/faults.py", "spacing", "comparator")
    assert f.returncode == 0, f.stderr
    folder = Path(f.stdout.strip())
    r = sh("bash", "signoff/drc.sh", "comparator",
           env={"DRC_MAG": str(folder / "comparator.mag"), "DRC_GDS": str(folder / "comparator.gds"),
                "DRC_OUT": str(folder)})
    d = json.loads((folder / "comparator.drc.json").read_text())
    assert r.returncode != 0
    assert d["magic"] > 0 and d["klayout"] > 0, f"both decks must flag the 0.07 um metal1 gap: {d}"


@pytest.mark.fault("guard_ring_removed")
@pytest.mark.parametrize("cell", ["monitor", "comparator"])
def test_fault_ring_removed_fails_ring_check(cell):
    layout(cell)
    f = sh("python3", "signoff/faults.py", "noring", cell)
    assert f.returncode == 0, f.stderr
    folder = Path(f.stdout.strip())
    ok = sh("python3", "layout/check_guard_ring.py", cell)
    bad = sh("python3", "layout/check_guard_ring.py", cell, "--mag", str(folder / f"{cell}.mag"))
    assert ok.returncode == 0, ok.stderr
    assert bad.returncode == 1, f"ring check passed a layout without its ring: {bad.stdout}{bad.stderr}"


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
