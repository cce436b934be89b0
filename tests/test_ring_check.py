"""The guard-ring check (layout/check_guard_ring.py) on the small layouts of tests/cases/ring/: every
device type the kit's Magic tech file extracts must sit inside the p-tap ring (p-channel ones inside an
n-tap ring too), and every ring must carry its minimum licon count and be tied to its supply net."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import check_guard_ring as ring  # noqa: E402

CASE = ROOT / "tests" / "cases" / "ring" / "ring_ok.mag"
# the device types, read from the kit's tech file as the check reads them (a missing kit stops the
# session in tests/conftest.py before this runs)
TECH = ring.load_tech(ring.tech_file(ring.kit()))
DEVICE_TYPES = sorted(TECH.devices)
GROUND = "VSS"

INSIDE_BOTH = (2300, 600)      # lower left of the slot grid inside the n-tap ring (units of 5 nm)
INSIDE_P_ONLY = (600, 1500)    # inside the p-tap ring, outside the n-tap ring
OUTSIDE = (4300, 1000)         # right of the p-tap ring


class Mag:
    """ring_ok.mag as editable sections: layer -> rect lines, and the label lines."""

    def __init__(self, path: Path = CASE):
        self.head, self.layers, self.labels = [], {}, []
        cur = None
        for line in path.read_text().splitlines():
            if line.startswith("<< "):
                cur = line[3:-3]
                if cur not in ("labels", "end"):
                    self.layers.setdefault(cur, [])
            elif cur is None:
                self.head.append(line)
            elif cur == "labels":
                self.labels.append(line)
            elif line.startswith("rect "):
                self.layers[cur].append(tuple(int(v) for v in line.split()[1:5]))

    def add(self, layer, r):
        self.layers.setdefault(layer, []).append(tuple(r))
        return self

    def drop(self, layer, keep=lambda r: False):
        self.layers[layer] = [r for r in self.layers[layer] if keep(r)]
        return self

    def write(self, path: Path) -> Path:
        out = list(self.head)
        for k, rs in self.layers.items():
            out += [f"<< {k} >>"] + [f"rect {r[0]} {r[1]} {r[2]} {r[3]}" for r in rs]
        out += ["<< labels >>"] + self.labels + ["<< end >>"]
        path.write_text("\n".join(out) + "\n")
        return path


def slot(origin, k, size=40, pitch=60, per_row=16):
    x, y = origin[0] + (k % per_row) * pitch, origin[1] + (k // per_row) * pitch
    return (x, y, x + size, y + size)


def errors(mag: Mag, tmp_path: Path, name="case") -> list[str]:
    return ring.check(mag.write(tmp_path / f"{name}.mag"), TECH, GROUND)


def with_all_types(outside: str | None = None, where=OUTSIDE) -> Mag:
    """The case with one shape of every device type inside both rings, except `outside` at `where`."""
    m = Mag()
    for k, t in enumerate(DEVICE_TYPES):
        m.add(t, slot(where, 0) if t == outside else slot(INSIDE_BOTH, k))
    return m


def test_the_case_passes(tmp_path):
    assert errors(Mag(), tmp_path) == []


def test_the_tech_file_names_the_devices_the_old_list_missed():
    # found outside the ring without a word from the old hand-typed list: the cold-start native
    # (nnmos: nfet_03v3_nvt), thick-oxide and native thick-oxide MOS, the second MiM plate, the
    # varactor, the high-resistance poly resistor (xhrpoly, named ppolyres in the tech file)
    assert {"nnmos", "mvnnmos", "mvnmos", "mvpmos", "mimcap2", "varactor", "nmos", "mimcap"} <= TECH.devices
    assert TECH.canon["xhrpoly"] in TECH.devices
    assert {"pmos", "pmoslvt", "mvpmos"} <= TECH.pchannel <= TECH.devices
    assert not {"nmos", "nnmos", "mvnnmos", "mvnmos", "varactor"} & TECH.pchannel


def test_every_device_type_inside_both_rings_passes(tmp_path):
    assert errors(with_all_types(), tmp_path) == []


@pytest.mark.parametrize("dtype", DEVICE_TYPES)
def test_one_device_type_outside_the_ring_fails(tmp_path, dtype):
    # every other type inside passes; this one, right of the p-tap ring, fails and is named alone
    errs = errors(with_all_types(outside=dtype), tmp_path)
    p = [e for e in errs if "closed p-tap ring" in e]
    assert len(p) == 1 and p[0].startswith(f"1 device shape(s) not inside a closed p-tap ring: {dtype} "), errs
    # a p-channel gate outside is outside its n-tap ring as well; nothing else may fail
    assert len(errs) == (2 if dtype in TECH.pchannel else 1), errs


@pytest.mark.parametrize("dtype", DEVICE_TYPES)
def test_one_device_type_inside_the_ring_passes(tmp_path, dtype):
    assert errors(Mag().add(dtype, slot(INSIDE_BOTH, 0)), tmp_path) == []


@pytest.mark.parametrize("dtype", DEVICE_TYPES)
def test_only_p_channel_types_need_the_n_tap_ring(tmp_path, dtype):
    errs = errors(Mag().add(dtype, slot(INSIDE_P_ONLY, 0)), tmp_path)
    if dtype in TECH.pchannel:
        assert len(errs) == 1 and f"not inside a closed n-tap ring: {dtype} " in errs[0], errs
    else:
        assert errs == []


def test_a_device_drawn_under_another_name_of_its_type_is_caught(tmp_path):
    # 'xhrpoly' is a second name of the tech file's ppolyres: the check reads both
    errs = errors(Mag().add("xhrpoly", slot(OUTSIDE, 0)), tmp_path)
    assert len(errs) == 1 and "ring: ppolyres " in errs[0], errs


def test_a_ring_with_a_gap_fails(tmp_path):
    m = Mag()
    m.layers["psubdiff"][0] = (-41, -41, 1900, 41)   # lower side cut from x = 9.5 to 9.7 um
    m.add("psubdiff", (1940, -41, 4041, 41))
    errs = errors(m, tmp_path)
    assert errs and "not inside a closed p-tap ring: nmos, pmos " in errs[0], errs


# -- contacts: at least ceil(perimeter / 30 um) licon cuts per ring (3 on the p-tap ring of the case,
#    1 on its n-tap ring)
def test_minimum_counts_of_the_case():
    # bounding boxes of the case's rings (tap diffusion edges), in units of 5 nm
    assert ring.min_cuts((-41, -41, 4041, 2441), 200) == 3
    assert ring.min_cuts((2159, 459, 3441, 2041), 200) == 1
    # at the limit: a perimeter of exactly 60 um needs 2, a unit more needs 3
    assert ring.min_cuts((0, 0, 4000, 2000), 200) == 2 and ring.min_cuts((0, 0, 4000, 2001), 200) == 3


@pytest.mark.parametrize("keep,ok", [(3, True), (2, False), (0, False)])
def test_p_ring_contact_count(tmp_path, keep, ok):
    m = Mag()
    m.layers["psubdiffcont"] = m.layers["psubdiffcont"][:keep]
    errs = errors(m, tmp_path)
    if ok:
        assert errs == []
    else:
        assert any(e.startswith("p-tap ring at") and f": {keep} licon cut(s), at least 3 needed" in e
                   for e in errs), errs


@pytest.mark.parametrize("keep,ok", [(1, True), (0, False)])
def test_n_ring_contact_count(tmp_path, keep, ok):
    m = Mag()
    m.layers["nsubdiffcont"] = m.layers["nsubdiffcont"][:keep]
    errs = errors(m, tmp_path)
    if ok:
        assert errs == []
    else:
        assert any(e.startswith("n-tap ring at") and ": 0 licon cut(s), at least 1 needed" in e
                   for e in errs), errs


@pytest.mark.parametrize("length,ok", [(170, True), (169, False)])
def test_contact_strip_counts_its_cuts(tmp_path, length, ok):
    # one strip in place of the three squares: 0.85 um holds three 0.17 um cuts at 0.34 um pitch
    # (the kit's licon array), 0.845 um only two
    m = Mag().drop("psubdiffcont").add("psubdiffcont", (1000, -17, 1000 + length, 17))
    assert (errors(m, tmp_path) == []) is ok


def gds_boundaries(path: Path, layer: int, datatype: int) -> int:
    """Polygons (BOUNDARY records) on layer/datatype of a GDSII stream (Magic writes the cell flat)."""
    data, i, n, cur = path.read_bytes(), 0, 0, None
    while i + 4 <= len(data):
        size, rec = int.from_bytes(data[i:i + 2], "big"), data[i + 2]
        if size < 4:
            break
        body = data[i + 4:i + size]
        if rec == 0x08:                                   # BOUNDARY
            cur = [None, None]
        elif rec == 0x0D and cur is not None:             # LAYER
            cur[0] = int.from_bytes(body[:2], "big")
        elif rec == 0x0E and cur is not None:             # DATATYPE
            cur[1] = int.from_bytes(body[:2], "big")
        elif rec == 0x11:                                 # ENDEL
            n += cur == [layer, datatype]
            cur = None
        i += size
    return n


def test_cut_count_matches_the_kit_gds(tmp_path):
    # the cuts the check counts are the licon squares Magic writes to GDS for the same contact areas
    # (strip lengths on both sides of each cut-count step: 0.335/0.34, 0.505/0.51, 0.845/0.85 um)
    strips = [(100, 1900), (2003, 2037), (2101, 2170), (2301, 2500), (2603, 2671), (2700, 2767),
              (2800, 2901), (2950, 3052), (3100, 3269), (3300, 3470)]
    m = Mag().drop("psubdiffcont").drop("nsubdiffcont")     # the p-tap ring's cuts alone
    for a, b in strips:
        m.add("psubdiffcont", (a, -17, b, 17))
    m.write(tmp_path / "cuts.mag")
    want = sum(ring.cuts(r, TECH.cut, 200 / 1000) for r in m.layers["psubdiffcont"])
    rc = Path(os.environ["PDK_ROOT"]) / TECH.path.stem / "libs.tech" / "magic" / f"{TECH.path.stem}.magicrc"
    (tmp_path / "w.tcl").write_text(f"cd {tmp_path}\nload cuts -silent\ngds write cuts\nquit -noprompt\n")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tmp_path / "w.tcl")],
                       cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert (tmp_path / "cuts.gds").is_file(), r.stdout + r.stderr
    # 66/44: the kit's licon GDS layer (the tech file's CONT)
    assert gds_boundaries(tmp_path / "cuts.gds", 66, 44) == want == 26 + 1 + 1 + 3 + 1 + 1 + 1 + 2 + 2 + 3


# -- ties: the p-tap ring to the ground pin, the n-tap ring to a port other than ground
def test_ring_without_its_only_tie_fails(tmp_path):
    m = Mag().drop("viali", keep=lambda r: r[1] > 0)      # the ring's mcon gone
    errs = errors(m, tmp_path)
    assert len(errs) == 1 and errs[0].startswith("p-tap ring at") and "not tied to VSS" in errs[0], errs


@pytest.mark.parametrize("gap,ok", [(0, True), (1, False)])
def test_ring_tie_cut_in_its_metal(tmp_path, gap, ok):
    # the VSS strap in two pieces: abutting they are one conductor; 5 nm apart the tie is cut
    m = Mag().drop("metal1", keep=lambda r: r[0] != 3770)
    m.add("metal1", (3770, -30, 3830, 200)).add("metal1", (3770, 200 + gap, 3830, 500))
    errs = errors(m, tmp_path)
    assert (errs == []) is ok, errs
    if not ok:
        assert len(errs) == 1 and "p-tap ring" in errs[0] and "not tied to VSS" in errs[0], errs


def test_ring_tied_to_another_net_fails(tmp_path):
    m = Mag()
    m.labels = [l.replace(" VSS", " VIN") for l in m.labels]
    errs = errors(m, tmp_path)
    assert len(errs) == 1 and "not tied to VSS (its conductors reach VIN)" in errs[0], errs


def test_n_ring_without_its_tie_fails(tmp_path):
    m = Mag().drop("viali", keep=lambda r: r[1] < 0)
    errs = errors(m, tmp_path)
    assert len(errs) == 1 and errs[0].startswith("n-tap ring at") and "no label" in errs[0], errs


def test_n_ring_tied_to_ground_or_to_no_port_fails(tmp_path):
    m = Mag()
    m.labels = [l.replace(" VSTORE", " VSS") for l in m.labels]
    errs = errors(m, tmp_path, "to_ground")
    assert len(errs) == 1 and "n-tap ring" in errs[0] and "other than VSS" in errs[0], errs
    m = Mag()
    m.labels = [l for l in m.labels if l != "port 2 nsew"]          # VSTORE only a plain label
    errs = errors(m, tmp_path, "no_port")
    assert len(errs) == 1 and "n-tap ring" in errs[0], errs


def test_n_ring_tied_to_a_well_net_of_the_schematic(tmp_path):
    # a well of its own (scbc: the pumped rail vhi, a switch whose bulk rides on its upper terminal)
    # is an internal net: a plain label of a net the schematic uses as p-channel bulk ties the ring
    m = Mag()
    m.labels = [l.replace(" VSTORE", " vhi") for l in m.labels if l != "port 2 nsew"]
    f = m.write(tmp_path / "well.mag")
    assert ring.check(f, TECH, GROUND, wells={"vhi"}) == []
    for wells in ((), {"t2"}, {"VSS"}):
        errs = ring.check(f, TECH, GROUND, wells=wells)
        assert len(errs) == 1 and errs[0].startswith("n-tap ring at") and "reach vhi" in errs[0], errs


def test_well_nets_come_from_the_schematic():
    # the design's converter: pfet bulks other than its ports; no schematic, no extra nets
    assert ring.well_nets("scbc") == {"vhi", "t2"}
    assert ring.well_nets("case") == set()


# -- the command: exit codes and one-line errors
def run(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "check_guard_ring.py"), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, **(env or {})))


def test_command_exit_codes(tmp_path):
    assert run("case", "--mag", CASE).returncode == 0
    bad = run("case", "--mag", Mag().add("nnmos", slot(OUTSIDE, 0)).write(tmp_path / "out.mag"))
    assert bad.returncode == 1 and "nnmos" in bad.stderr
    miss = run("case", "--mag", tmp_path / "none.mag")
    assert miss.returncode == 2 and "not found" in miss.stderr


@pytest.mark.parametrize("edit,why", [
    (lambda t: t.replace("tech sky130A", "tech nokit"), "drawn in tech 'nokit'"),
    (lambda t: t.replace("<< nmos >>", "<< nolayer >>"), "layer 'nolayer'"),
    (lambda t: t.replace("<< end >>", "use sub sub_0\n<< end >>"), "not flat"),
])
def test_unreadable_layout_is_an_error(tmp_path, edit, why):
    f = tmp_path / "bad.mag"
    f.write_text(edit(CASE.read_text()))
    r = run("case", "--mag", f)
    assert r.returncode == 2 and why in r.stderr and r.stderr.count("\n") == 1, r.stderr


def test_a_kit_not_installed_is_an_error(tmp_path):
    spec = tmp_path / "spec.yaml"
    spec.write_text((ROOT / "spec" / "ceripple.yaml").read_text().replace("pdk: sky130A", "pdk: nokit", 1))
    r = run("case", "--mag", CASE, env={"CERIPPLE_SPEC": str(spec)})
    assert r.returncode == 2 and "kit 'nokit'" in r.stderr and r.stderr.count("\n") == 1, r.stderr
    r = run("case", "--mag", CASE, env={"PDK_ROOT": str(tmp_path)})
    assert r.returncode == 2 and "no Magic tech file" in r.stderr, r.stderr


def test_no_devices_is_an_error(tmp_path):
    m = Mag().drop("nmos").drop("pmos")
    r = run("case", "--mag", m.write(tmp_path / "empty.mag"))
    assert r.returncode == 1 and "no devices found" in r.stderr


# -- a thick-oxide block: a native nfet_03v3_nvt (nnmos) inside its own MV p-tap ring, itself inside
#    the outer ring (the layout generator draws the natives' block so)
MV_RING = (300, 1300, 1700, 2100)      # centre lines, inside the p-tap ring, left of the n-tap ring
NATIVE = (900, 1650, 1100, 1750)


def with_mv_ring(contacts=True, tie=True) -> Mag:
    m = Mag().add("nnmos", NATIVE)
    x1, y1, x2, y2 = MV_RING
    for r in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        m.add("mvpsubdiff", (r[0] - 41, r[1] - 41, r[2] + 41, r[3] + 41))
        m.add("locali", (r[0] - 25, r[1] - 25, r[2] + 25, r[3] + 25))
    if contacts:
        m.add("mvpsubdiffcont", (x1 - 17, y1 + 100, x1 + 17, y2 - 100))
    if tie:   # mcon, a metal1 strap on the left side and a VSS label on it
        m.add("viali", (x1 - 17, 1683, x1 + 17, 1717)).add("metal1", (x1 - 26, y1, x1 + 26, y2))
        m.labels += [f"rlabel metal1 {x1} 1800 {x1} 1800 0 VSS"]
    return m


def test_native_in_its_mv_ring_passes(tmp_path):
    assert "nnmos" in TECH.devices and "nnmos" not in TECH.pchannel
    assert errors(with_mv_ring(), tmp_path) == []


def test_mv_ring_without_contacts_or_tie_fails(tmp_path):
    # without its licon the ring reaches no conductor either: both faults are named
    errs = errors(with_mv_ring(contacts=False), tmp_path, "nocut")
    assert len(errs) == 2 and "0 licon cut(s)" in errs[0] and "not tied to VSS" in errs[1], errs
    errs = errors(with_mv_ring(tie=False), tmp_path, "notie")
    assert len(errs) == 1 and errs[0].startswith("p-tap ring at") and "not tied to VSS" in errs[0], errs


def test_mv_ring_alone_guards_its_native(tmp_path):
    # the outer ring's left side cut open: the native stays closed in by its MV ring, the nmos does not
    m = with_mv_ring().drop("psubdiff", keep=lambda r: not (r[0] == -41 and r[2] == 41))
    errs = errors(m, tmp_path)
    assert len(errs) == 1 and "not inside a closed p-tap ring: nmos" in errs[0], errs
