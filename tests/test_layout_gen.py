"""The layout generator's own logic (layout/geom.py, layout/banks.py, layout/gen.py), without Magic.

The assembler is run on a small schematic made here, with scratch cells that stand in for the kit
generator's output (the same layers and pad arrangement the generator reads), so every test runs in
well under a second: one module of shared geometry and no import circle, the cap grid (each cap's
units neighbours, each cap next to the channel), a label on every internal net, pins on ports, one
n-well and ring per well net, and ring contacts at the stated pitch.
"""
from __future__ import annotations

import itertools
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import banks  # noqa: E402
import geom  # noqa: E402


def test_no_import_circle():
    # banks (and geom) load without gen; gen imports banks only when it assembles
    code = ("import sys; sys.path.insert(0, 'layout'); import banks, geom, check_guard_ring; "
            "print(sorted(m for m in ('gen', 'banks', 'geom') if m in sys.modules))")
    r = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == ["['banks',", "'geom']"], r.stdout
    for f in ("banks.py", "geom.py", "check_guard_ring.py"):
        text = (ROOT / "layout" / f).read_text()
        assert not re.search(r"^\s*(import gen\b|from gen import)", text, re.M), f


def test_one_row_placer():
    names = [f for f in ("gen.py", "banks.py") if "def row_place" in (ROOT / "layout" / f).read_text()]
    assert names == []
    geo = {f"d{i}": {"bbox": (0, 0, 500, 300)} for i in range(12)}
    row = [{"name": n} for n in geo]
    xs, end, straps = geom.row_place(row, geo, x0=1000)
    assert min(xs.values()) >= 1000 and end > max(xs.values())
    # a tap strap at least every TAP_EVERY along the row (the ring side counts as the first)
    taps = [1000 - geom.RING_SIDE] + straps
    for d in row:
        x = xs[d["name"]]
        assert x + 500 - max(t for t in taps if t <= x) <= geom.TAP_EVERY
    assert all(v % 2 == 0 for v in list(xs.values()) + straps)


# ---------------------------------------------------------------- cap grid
def design_flying_caps() -> list[int]:
    """Unit counts of scbc's caps in the design (netlist/ with its params.spice)."""
    net = geom.read_cell("scbc", ROOT / "netlist")
    return [int(d["m"]) for d in net["devices"] if d["kind"] == "cap"]


@pytest.mark.parametrize("ms", [design_flying_caps(), [2, 2, 2, 4, 2, 2], [1], [5], [3, 1],
                                [7, 7, 1, 1, 1], [20, 3, 3, 3]])
def test_grid_keeps_each_cap_together_next_to_the_channel(ms):
    px, py = 5692, 5400
    plan = banks.grid_plan(ms, px, py)
    cells = [c for s in plan["slots"] for c in s]
    assert len(cells) == len(set(cells)) == sum(ms)                      # one unit per slot
    assert all(0 <= c < plan["cols"] and 0 <= r < plan["rows"] for c, r in cells)
    for m, s in zip(ms, plan["slots"]):
        assert len(s) == m
        assert banks.grid_connected(s), s                                  # units are neighbours
        assert any(r == 0 for _, r in s), s                                # a unit drops to the channel


def test_grid_of_the_design_is_near_square_and_full():
    ms = design_flying_caps()
    plan = banks.grid_plan(ms, 5692, 5400)
    w, h = plan["cols"] * 5692, plan["rows"] * 5400
    assert max(w, h) / min(w, h) < 1.3
    assert plan["cols"] * plan["rows"] - sum(ms) < plan["rows"]          # less than a column empty


def test_snake_neighbours():
    for rows in (1, 2, 5):
        for p in range(30):
            a, b = banks.snake(p, rows), banks.snake(p + 1, rows)
            assert abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1


# ---------------------------------------------------------------- taps
def test_mcon_points_pitch():
    for lo, hi in ((0, 120), (0, 1000), (0, 1001), (-300, 37000)):
        pts = geom.mcon_points(lo, hi)
        assert pts and pts[0] == lo + geom.MCON_END and abs(pts[-1] - (hi - geom.MCON_END)) <= 1
        assert all(b - a <= geom.CONTACT_PITCH for a, b in zip(pts, pts[1:]))
    assert geom.mcon_points(0, 100) == []          # too short to hold an mcon inside its ends


def test_tap_line_strap_stops_at_a_foreign_column():
    t = geom.Tcl()
    col = (4000, -500, 4052, 500)                  # a metal1 column crossing the bar at y = 0
    pts = geom.tap_line(t, 0, 0, 10000, 0, "psubdiff", "psubdiffcont", keep_out=[col])
    m1 = [tuple(round(float(v.rstrip(";")[:-2]) * geom.U) for v in l.split()[2:6])
          for l in t.lines if l.endswith("paint metal1")]
    assert len(m1) == 2
    for r in m1:
        assert r[2] <= col[0] - geom.M1_SPACE or r[0] >= col[2] + geom.M1_SPACE
    xs = sorted(p[0] for p in pts)
    left, right = [x for x in xs if x < 4000], [x for x in xs if x > 4000]
    for side in (left, right):
        assert side and all(b - a <= geom.CONTACT_PITCH for a, b in zip(side, side[1:]))


# ---------------------------------------------------------------- the assembler on a made-up cell
CELL = "tcell"
NETLIST = """* a made-up cell: pfets on two well nets (VDD and the internal wb), nfets, two grid caps
.subckt tcell A B VDD VSS
XP1 y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35
XP2 y B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35
XP3 n2 y wb wb sky130_fd_pr__pfet_01v8_lvt W={WP} L=0.35
XP4 wb A VDD wb sky130_fd_pr__pfet_01v8 W=1 L=0.35
XN1 y A n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XN3 n2 y VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15
XC1 t1 n2 sky130_fd_pr__cap_mim_m3_1 W={CW} L={CW} mf={CM} m={CM}
XC2 wb VSS sky130_fd_pr__cap_mim_m3_1 W={CW} L={CW} mf=2 m=2
XN4 t1 A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends tcell
"""
PARAMS = ".param WP=3 CW=5 CM=5\n"


def fake_mos(nf: int, w: float, pfet: bool, thick: bool = False) -> str:
    """A scratch cell laid out like the kit generator's transistor: diffusion, nf+1 metal1 S/D
    strips, nf gate pads above (pfet) or below (nfet) the diffusion. A thick-oxide one (the native
    nfet_03v3_nvt) is drawn in the MV types the kit generator uses for it."""
    h, p = int(round(w * 200)), 200
    diff = ("mv" if thick else "") + ("pdiff" if pfet else "ndiff")
    rects = {diff: [(0, 0, nf * p + 34, h)], "metal1": []}
    for i in range(nf + 1):
        rects["metal1"].append((i * p, 10, i * p + 34, h - 10))
    for i in range(nf):
        y = (h + 40, h + 90) if pfet else (-90, -40)
        rects["metal1"].append((i * p + 80, y[0], i * p + 154, y[1]))
    return mag(rects)


def fake_cap(w: float) -> str:
    s = int(round(w * 200))
    return mag({"metal3": [(-40, -40, s + 332, s + 40)], "mimcap": [(0, 0, s, s)],
                "mimcapcontact": [(40, 40, s - 40, s - 40)], "metal4": [(39, 39, s - 39, s - 39),
                                                                       (s + 240, -28, s + 336, s + 28)],
                "via3": [(s + 256, -12, s + 320, 12)]})


def mag(rects: dict) -> str:
    out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for k, rs in rects.items():
        out.append(f"<< {k} >>")
        out += [f"rect {r[0]} {r[1]} {r[2]} {r[3]}" for r in rs]
    return "\n".join(out + ["<< end >>"]) + "\n"


@pytest.fixture(scope="module")
def assembled(tmp_path_factory):
    base = tmp_path_factory.mktemp("gen")
    nd, ld = base / "netlist", base / "layout"
    nd.mkdir()
    (nd / f"{CELL}.spice").write_text(NETLIST)
    (nd / "params.spice").write_text(PARAMS)
    mp = pytest.MonkeyPatch()
    mp.setenv("CERIPPLE_NETLIST_DIR", str(nd))
    mp.setenv("CERIPPLE_LAYOUT_DIR", str(ld))
    try:
        import gen
        net = geom.read_cell(CELL)
        (ld / "tmp").mkdir(parents=True)
        for d in gen.units(net["devices"]) + [d for d in net["devices"] if d["kind"] == "cap"]:
            f = ld / "tmp" / f"{geom.dev_cell(CELL, d)}.mag"
            f.write_text(fake_cap(d["w"]) if d["kind"] == "cap" else
                         fake_mos(d["nf"], d["w"] / d["nf"], d["kind"] == "pfet"))
        bulk = {u["unit"]: u["nets"]["b"] for u in gen.units(net["devices"])}
        tcl = Path(gen.cmd_assemble(CELL)).read_text()
        place = json.loads((ld / f"{CELL}.place.json").read_text())
    finally:
        mp.undo()
    return {"net": net, "tcl": tcl, "place": place, "netlist_dir": nd, "bulk": bulk}


def test_place_json_records_its_sources(assembled):
    pl = assembled["place"]
    assert pl["netlist_dir"] == str(assembled["netlist_dir"].resolve())
    assert pl["params"] == {"WP": 3.0, "CW": 5.0, "CM": 5.0}
    assert pl["units_per_um"] == geom.U and len(pl["bbox"]) == 4


def test_every_internal_net_is_labelled_and_ports_are_pins(assembled):
    net, tcl = assembled["net"], assembled["tcl"].splitlines()
    nets = {n for d in net["devices"] for n in d["nets"].values()}
    internal = nets - set(net["ports"])
    assert internal == {"y", "n1", "n2", "wb", "t1"}
    labels = {}
    for i, l in enumerate(tcl):
        m = re.fullmatch(r"label (\S+) c (metal\d)", l)
        if m:
            box = [float(v[:-2]) for v in tcl[i - 1].split()[2:6]]
            port = i + 1 < len(tcl) and tcl[i + 1].startswith("port make")
            labels[m.group(1)] = (box, port)
    for n in internal:
        assert n in labels and not labels[n][1], n                         # plain label, no port
    for k, p in enumerate(net["ports"], start=1):
        box, port = labels[p]
        assert port and box[2] > box[0] and box[3] > box[1], p             # a pin shape, not a point
        assert f"port make {k}" in tcl[tcl.index(f"label {p} c metal2") + 1]


def test_one_well_and_ring_per_well_net(assembled):
    pl = assembled["place"]
    wells = pl["wells"]
    assert {w["net"] for w in wells} == {"VDD", "wb"}
    for a, b in itertools.combinations(wells, 2):
        if a["bank"] == b["bank"]:
            assert a["x"][1] + geom.WELL_SEP <= b["x"][0] or b["x"][1] + geom.WELL_SEP <= a["x"][0]
    nrings = [r for r in pl["rings"] if r["kind"] == "ntap"]
    assert sorted(r["net"] for r in nrings) == sorted(w["net"] for w in wells)
    # every pfet inside the ring of its own bulk net
    for d in pl["devices"]:
        if d["kind"] != "pfet":
            continue
        r = [r["centre"] for r in nrings if r["net"] == assembled["bulk"][d["name"]]]
        bb = d["bbox"]
        assert any(c[0] < bb[0] and bb[2] < c[2] and c[1] < bb[1] and bb[3] < c[3] for c in r), d["name"]


def test_rings_contacted_at_the_stated_pitch(assembled):
    pl = assembled["place"]
    assert pl["rings"] and pl["rings"][-1]["kind"] == "ptap"
    for r in pl["rings"]:
        x1, y1, x2, y2 = r["centre"]
        pts = [tuple(p) for p in r["mcon"]]
        assert r["pitch"] == geom.CONTACT_PITCH == 1000                   # 5 um
        for side in ([p[0] for p in pts if p[1] == y1], [p[0] for p in pts if p[1] == y2],
                     [p[1] for p in pts if p[0] == x1], [p[1] for p in pts if p[0] == x2]):
            side = sorted(side)
            assert side, r
            assert all(b - a <= geom.CONTACT_PITCH for a, b in zip(side, side[1:])), r
    for b in pl["bar_contacts"]:
        xs = sorted(p[0] for p in b["mcon"])
        assert xs and all(q - p <= geom.CONTACT_PITCH for p, q in zip(xs, xs[1:]))


def test_caps_drawn_as_a_grid_with_every_unit(assembled):
    pl = assembled["place"]
    units: dict[str, list] = {}
    for c in pl["caps"]:
        units.setdefault(c["name"], []).append(tuple(c["grid"]))
    assert {k: len(v) for k, v in units.items()} == {"XC1": 5, "XC2": 2}
    assert all(banks.grid_connected(v) for v in units.values())
    # the plates keep clear of the bank area: the cap block starts above the cap channel, and no
    # transistor lies under it (column floor plan: the banks stand beside the block, above the channel)
    ch = pl["channels"]["Ccap"]
    assert pl["floorplan"] == "column"
    assert min(c["bbox"][1] for c in pl["caps"]) > ch[1]
    cap_x1 = min(c["bbox"][0] for c in pl["caps"])
    assert all(d["bbox"][2] < cap_x1 and d["bbox"][1] > ch[1] for d in pl["devices"])


def test_column_groups_keep_gate_nets_inside_a_bank(assembled):
    # every net of few devices that is neither a port, a well nor a cap plate stays in one bank
    pl, net = assembled["place"], assembled["net"]
    bank = {d["name"]: d["bank"] for d in pl["devices"]}
    import gen
    devs = {u["unit"]: u for u in gen.units(net["devices"])}
    capnets = {n for d in net["devices"] if d["kind"] == "cap" for n in d["nets"].values()}
    bulk = {u["nets"]["b"] for u in devs.values()}
    on: dict[str, set] = {}
    for name, u in devs.items():
        for n in u["nets"].values():
            on.setdefault(n, set()).add(bank[name])
    for n, bs in on.items():
        if n not in net["ports"] and n not in capnets and n not in bulk:
            assert len(bs) == 1, (n, bs)


def test_clusters_pool_small_groups_and_centre_the_driver():
    def dev(name, kind, d, g, s, b, l=0.15):
        return {"name": name, "kind": kind, "l": l, "nets": {"d": d, "g": g, "s": s, "b": b}}
    devs = []
    for k in range(4):            # four segments: an internal gate net each, an enable port each
        devs += [dev(f"A{k}", "nfet", f"g{k}", f"SW{k}", "VSS", "VSS"),
                 dev(f"B{k}", "nfet", f"g{k}", "PH", "VSS", "VSS"),
                 dev(f"S{k}a", "nfet", f"t{k}", f"g{k}", "VSS", "VSS"),
                 dev(f"S{k}b", "nfet", f"t{k}", f"g{k}", "VSS", "VSS")]
    # the phase driver: PH on more than CLUSTER_FANOUT devices
    devs += [dev("D1", "nfet", "PH", "c1", "VSS", "VSS"), dev("D2", "nfet", "c1", "CLK", "VSS", "VSS"),
             dev("D3", "nfet", "c1", "CLK", "VSS", "VSS"), dev("D4", "nfet", "PH", "c1", "VSS", "VSS")]
    # a delay line of long-channel devices from the driver's c1 back to it through D5
    devs += [dev(f"L{i}", "nfet", f"e{i}", "c1" if i == 0 else f"e{i - 1}", "VSS", "VSS", l=1) for i in range(4)]
    devs += [dev("D5", "nfet", "c1", "e3", "VSS", "VSS")]
    devs += [dev(f"F{i}", "nfet", "PH", f"x{i}", "VSS", "VSS") for i in range(banks.CLUSTER_FANOUT)]
    devs += [dev("P1", "nfet", "h", "PH", "VSS", "VSS")]      # a pump device: on a cap plate only
    caps = [{"nets": {"top": "h", "bot": "VSS"}}]
    g = banks.clusters(devs, ["PH", "CLK"] + [f"SW{k}" for k in range(4)], caps)
    names = [sorted(d["name"] for d in grp) for grp in g]
    assert names[0] == sorted(["P1"] + [f"F{i}" for i in range(banks.CLUSTER_FANOUT)])   # pooled, first
    segs = [n for n in names[1:] if any(x.startswith("A") for x in n)]
    assert len(segs) == 4 and all(len(n) == 4 for n in segs)
    assert names[3] == ["D1", "D2", "D3", "D4", "D5"]                                    # driver central,
    assert names[4] == ["L0", "L1", "L2", "L3"]                                          # its delay line beside it


def test_order_rows_shortens_nets_and_keeps_wells_together():
    def dev(name, kind, g, b):
        return {"name": name, "kind": kind, "nets": {"d": "VDD", "g": g, "s": "VDD", "b": b}}
    bp = [dev("p0", "pfet", "a", "W1"), dev("p1", "pfet", "b", "W2"), dev("p2", "pfet", "a", "W1"),
          dev("p3", "pfet", "b", "W2"), dev("p4", "pfet", "a", "W1")]
    bn = [dev("n0", "nfet", "a", "VSS"), dev("n1", "nfet", "b", "VSS"), dev("n2", "nfet", "a", "VSS")]
    wid = {d["name"]: 400 for d in bp + bn}
    p, n = banks.order_rows(bp, bn, wid, {"VDD", "VSS", "W1", "W2"})
    wells = [d["nets"]["b"] for d in p]
    assert wells == sorted(wells) or wells == sorted(wells, reverse=True)     # one block per well
    assert sorted(d["name"] for d in p + n) == sorted(d["name"] for d in bp + bn)
    xs = {d["name"]: i for i, d in enumerate(n)}
    assert abs(xs["n0"] - xs["n2"]) == 1                                         # a's nfets side by side


def test_label_names_unique_and_magic_safe():
    out = geom.label_names(["a", "XA1_0[1]/XN/n1", "XA1_0_1__XN_n1", "x/y"], taken=["x_y"])
    assert out == {"a": "a", "XA1_0[1]/XN/n1": "XA1_0_1__XN_n1"}
    assert all(re.fullmatch(r"[A-Za-z_]\w*", v) for v in out.values())


# ---------------------------------------------------------------- thick-oxide (native) devices
def test_device_geometry_reads_thick_oxide_cells(tmp_path):
    for thick in (False, True):
        f = tmp_path / f"m{thick}.mag"
        f.write_text(fake_mos(2, 0.42, False, thick=thick))
        g = geom.device_geometry(f, {"name": "XM", "nf": 2})
        assert g["thick"] is thick
        assert sorted(t for t, _ in g["terms"]) == ["d", "d", "g", "g", "s"]
        assert all(p[3] <= 0 for t, p in g["terms"] if t == "g")          # nfet gate pads below
    f = tmp_path / "empty.mag"
    f.write_text(mag({"metal1": [(0, 0, 10, 10)]}))
    with pytest.raises(SystemExit, match="no diffusion"):
        geom.device_geometry(f, {"name": "XE", "nf": 1})


def test_order_rows_keeps_the_thick_oxide_block_together():
    def dev(name, g):
        return {"name": name, "kind": "nfet", "nets": {"d": f"d{name}", "g": g, "s": "VSS", "b": "VSS"}}
    bn = [dev("n0", "a"), dev("h0", "a"), dev("n1", "b"), dev("h1", "b"), dev("n2", "a"), dev("h2", "a")]
    _, n = banks.order_rows([], bn, {d["name"]: 400 for d in bn}, {"VSS"}, thick={"h0", "h1", "h2"})
    kinds = [d["name"][0] for d in n]
    assert sorted(d["name"] for d in n) == sorted(d["name"] for d in bn)
    assert "".join(kinds) in ("nnnhhh", "hhhnnn")                            # one block each


def test_cap_drops_of_a_small_unit_stay_apart():
    # a 4 x 4 um unit put both drops at one x (its metal4 drop's via3 then joined the plates)
    for plate, top in (((-586, -440, 586, 440), (-506, -360, 214, 360)),      # 4 x 4 um
                       ((-486, -340, 486, 340), (-406, -260, 114, 260)),      # 3 x 3 um
                       ((-3986, -3840, 3986, 3840), (-3906, -3760, 3614, 3760))):
        bx = geom.even(plate[0] + banks.DROP_IN)
        tx = banks.drop_x(bx, top)
        assert abs(tx - bx) >= banks.DROP_SEP
        assert top[0] <= tx - banks.JW // 2 and tx + banks.JW // 2 <= top[2]
    # a large unit keeps its drop DROP_IN inside the top plate's right edge (scbc, monitor unchanged)
    assert banks.drop_x(-3586, (-3906, -3760, 3614, 3760)) == 3614 - banks.DROP_IN


NCELL = "ncell"
NNETLIST = """* a made-up cell with native devices: small enough for the row-pair assembler but for the natives
.subckt ncell A B VDD VSS
XP1 y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35
XN1 y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM1 A y m VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.8
XM2 m y B VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.8
XN2 B y VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM3 B A VSS VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.8
.ends ncell
"""


@pytest.fixture(scope="module")
def native(tmp_path_factory):
    base = tmp_path_factory.mktemp("gen_native")
    nd, ld = base / "netlist", base / "layout"
    nd.mkdir()
    (nd / f"{NCELL}.spice").write_text(NNETLIST)
    mp = pytest.MonkeyPatch()
    mp.setenv("CERIPPLE_NETLIST_DIR", str(nd))
    mp.setenv("CERIPPLE_LAYOUT_DIR", str(ld))
    try:
        import gen
        net = geom.read_cell(NCELL)
        (ld / "tmp").mkdir(parents=True)
        for d in gen.units(net["devices"]):
            (ld / "tmp" / f"{geom.dev_cell(NCELL, d)}.mag").write_text(
                fake_mos(d["nf"], d["w"] / d["nf"], d["kind"] == "pfet", thick="nvt" in d["model"]))
        tcl = Path(gen.cmd_assemble(NCELL)).read_text()
        place = json.loads((ld / f"{NCELL}.place.json").read_text())
    finally:
        mp.undo()
    return {"net": net, "tcl": tcl, "place": place}


def painted(tcl: str, layer: str) -> list[tuple[int, ...]]:
    out = []
    for l in tcl.splitlines():
        if l.endswith(f"paint {layer}"):
            out.append(tuple(round(float(v.rstrip(";")[:-2]) * geom.U) for v in l.split()[2:6]))
    return out


def test_natives_get_a_thick_oxide_block_with_an_mv_ring(native):
    pl, tcl = native["place"], native["tcl"]
    # natives go to the bank assembler (the row-pair one has no MV ring)
    assert "thick_blocks" in pl and len(pl["thick_blocks"]) == 1
    blk = pl["thick_blocks"][0]
    assert sorted(blk["devices"]) == ["XM1", "XM2", "XM3"]
    ring = [r for r in pl["rings"] if r["kind"] == "mvptap"]
    assert len(ring) == 1 and ring[0]["net"] == "VSS" and ring[0]["hstrap"] is False
    assert [r["kind"] for r in pl["rings"]][-1] == "ptap"                    # the outer ring stays last
    x1, y1, x2, y2 = ring[0]["centre"]
    dev = {d["name"]: d for d in pl["devices"]}
    for n in blk["devices"]:                                                  # natives inside their ring
        bb = dev[n]["bbox"]
        assert x1 + geom.RING_SIDE <= bb[0] and bb[2] <= x2 - geom.RING_SIDE
        assert y1 + geom.HV_CLEAR <= bb[1] and bb[3] <= y2 - geom.HV_CLEAR
    for n in ("XN1", "XN2"):                                                  # 1.8 V devices kept clear
        bb = dev[n]["bbox"]
        assert bb[2] + geom.HV_SEP <= x1 or bb[0] >= x2 + geom.HV_SEP
    # the ring is drawn in MV tap types, and no 1.8 V tap touches the block
    mv = painted(tcl, "mvpsubdiff")
    assert mv and painted(tcl, "mvpsubdiffcont")
    assert any(r[0] <= x1 <= r[2] and r[1] <= y1 and y2 <= r[3] for r in mv)
    for r in painted(tcl, "psubdiff"):
        assert r[2] < x1 - geom.RING_DIFF or r[0] > x2 + geom.RING_DIFF or r[3] < y1 - 200 or r[1] > y2 + 200, r
    # contacted on its vertical sides at the stated pitch, tied by metal1 at its right side
    for x in (x1, x2):
        ys = sorted(p[1] for p in ring[0]["mcon"] if p[0] == x)
        assert ys and all(b - a <= geom.CONTACT_PITCH for a, b in zip(ys, ys[1:]))
    assert any(r[0] <= x2 <= r[2] and r[1] <= y2 < r[3] for r in painted(tcl, "metal1"))
