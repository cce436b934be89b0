"""The top level's placer and router (layout/top.py) without Magic: well under a second.

A made-up grid and made-up cell drawings stand in for the cells' .mag files: the router keeps to
free nodes and apart from other nets, the pin finder lands a via inside a track Magic stores in
pieces, a mirrored instance maps its shapes as Magic's transform does, the floor plan puts the
flying-cap ports on one level without overlaps, and the LVS schematic writer finds the top's cells.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "signoff"))
import top  # noqa: E402


def test_imports_one_way():
    code = ("import sys; sys.path.insert(0, 'layout'); import top; "
            "print(sorted(m for m in ('gen', 'banks', 'geom', 'top') if m in sys.modules))")
    r = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "['geom', 'top']"
    for f in ("gen.py", "banks.py", "geom.py", "check_guard_ring.py"):
        assert "import top" not in (ROOT / "layout" / f).read_text()


def grid(n=20):
    return top.Grid(0, 0, (n - 1) * top.PITCH, (n - 1) * top.PITCH)


def test_router_avoids_blocks_and_other_nets():
    g = grid()
    # a wall on both layers with one gap at j = 15
    for layer in (0, 1):
        for j in range(20):
            if j != 15:
                g.block[layer][10 * g.ny + j] = 1
    allow = bytearray(b"\x01" * (g.nx * g.ny))
    p1 = top.route_net(g, 0, [(0, 2, 5), (0, 17, 5)], allow)
    nodes = {(l, i, j) for path in p1 for (l, i, j) in path}
    assert (0, 2, 5) in nodes and (0, 17, 5) in nodes
    assert all(not g.block[l][i * g.ny + j] for l, i, j in nodes)
    assert any(i == 10 and j == 15 for _, i, j in nodes)      # through the gap
    # a second net never takes a node of the first on the same layer (through the gap it can
    # only pass on the other layer)
    p2 = top.route_net(g, 1, [(0, 2, 8), (0, 17, 8)], allow)
    nodes2 = {(l, i, j) for path in p2 for (l, i, j) in path}
    assert not nodes & nodes2
    assert {l for l, i, j in nodes2 if i == 10} == {1 - l for l, i, j in nodes if i == 10 and j == 15}


def test_router_joins_a_tree_of_three():
    g = grid()
    allow = bytearray(b"\x01" * (g.nx * g.ny))
    paths = top.route_net(g, 3, [(1, 1, 1), (1, 18, 1), (0, 10, 18)], allow)
    assert len(paths) == 2
    owned = {(l, k) for l in (0, 1) for k, o in enumerate(g.owner[l]) if o == 3}
    for l, i, j in ((1, 1, 1), (1, 18, 1), (0, 10, 18)):
        assert (l, i * g.ny + j) in owned


def test_runs_merge_straight_steps_and_find_vias():
    segs, vias = top.runs([(0, 0, 0), (0, 1, 0), (0, 2, 0), (1, 2, 0), (1, 2, 1), (1, 2, 2)])
    assert segs == [(0, (0, 0), (2, 0)), (1, (2, 0), (2, 2))]
    assert vias == [(2, 0)]


def test_mirrored_instance_matches_magic_transform():
    geo = {"bbox": (-841, -41, 49287, 63515), "layers": {}, "ports": {}}
    p = top.Placed("Xmon", "monitor", geo, 0, 33476, flip=True)
    a, b, c, d, e, f = p.transform()
    for x, y in ((0, 0), (1000, 2000), (49287, 63515)):
        assert p.pt(x, y) == (a * x + b * y + c, d * x + e * y + f)
    assert p.rect(geo["bbox"]) == p.box


def test_pin_spot_inside_a_track_in_pieces():
    # a metal2 track stored as three pieces around a via1, the label on its left end
    track = [(0, 0, 400, 60), (400, 0, 452, 60), (452, 0, 2000, 60)]
    geo = {"bbox": (0, 0, 2000, 60), "ports": {"A": ("metal2", (0, 0, 60, 60), 1)},
           "layers": {"metal2": [track[0], track[2]], "via1": [track[1]]}}
    spots, comp = top.pin_spots(geo, "A")
    assert spots and len(comp) == 3
    for x, y in spots[:50]:
        assert top.VIA2 // 2 <= x <= 2000 - top.VIA2 // 2 and y - top.VIA2 // 2 >= 0 and y + top.VIA2 // 2 <= 60


def test_metal1_pin_reaches_its_own_track():
    # a metal1 column with a via1 onto a metal2 track of the net: the via2 goes on that track
    geo = {"bbox": (0, 0, 3000, 3000), "ports": {"B": ("metal1", (2000, 100, 2052, 140), 1)},
           "layers": {"metal1": [(2000, 100, 2052, 1000)], "via1": [(2000, 800, 2052, 852)],
                      "metal2": [(500, 796, 2000, 856), (2052, 796, 2100, 856)]}}
    spots, _ = top.pin_spots(geo, "B")
    assert spots and all(796 < y < 856 for _, y in spots)


def test_edge_pins_keep_apart():
    g = grid(200)
    box = (0, 0, 199 * top.PITCH, 199 * top.PITCH)
    want = {f"P{k}": ("top", 10000) for k in range(5)}
    pins = top.edge_pins(want, box, g)
    xs = sorted(g.xy(node[1], node[2])[0] for node, _ in pins.values())
    assert all(b - a >= 6 * top.U for a, b in zip(xs, xs[1:]))
    assert all(node[2] == g.ny - 1 for node, _ in pins.values())


def test_floorplan_apart_and_flying_caps_level():
    def cell(w, h):
        return {"bbox": (0, 0, w, h)}
    cells = {"scbc": cell(77000, 61000), "monitor": cell(50000, 63500), "comparator": cell(38500, 12000),
             "coldstart": cell(101000, 28500)}
    fly = {"scbc": 11000, "monitor": 37400}
    plan = top.floorplan(cells, fly)
    boxes = {c: (x, y, x + cells[c]["bbox"][2], y + cells[c]["bbox"][3]) for c, (x, y, _) in plan.items()}
    for a in boxes:
        for b in boxes:
            if a < b:
                A, B = boxes[a], boxes[b]
                assert A[2] <= B[0] or B[2] <= A[0] or A[3] <= B[1] or B[3] <= A[1], (a, b)
    assert plan["scbc"][1] + fly["scbc"] == plan["monitor"][1] + fly["monitor"]
    assert plan["monitor"][2] and not plan["scbc"][2]
    assert boxes["monitor"][2] < boxes["scbc"][0]


def test_top_schematic_read_and_its_cells_found():
    t = top.read_top(ROOT / "netlist")
    assert [i["cell"] for i in t["inst"]] == ["scbc", "monitor", "comparator", "coldstart"]
    assert t["ports"][:3] == ["VIN", "VSTORE", "VSS"]
    cmp_ = next(i for i in t["inst"] if i["cell"] == "comparator")
    assert cmp_["map"]["INP"] == "VINT1" and cmp_["map"]["INN"] == "VINT2"
    import flatparams
    text = (ROOT / "netlist" / "ceripple.spice").read_text()
    assert flatparams.instanced_cells(text, ROOT / "netlist") == ["scbc", "monitor", "comparator", "coldstart"]
    for c in ("scbc", "monitor", "comparator", "coldstart"):
        assert flatparams.instanced_cells((ROOT / "netlist" / f"{c}.spice").read_text(), ROOT / "netlist") == []


def test_open_route_found_from_the_record():
    """The planted fault `opennet` (signoff/faults.py) decides from the top's route record which via parts
    the cells: metal3 over metal4 without a via3 is no connection, abutting metal of one layer is."""
    import faults
    hw = top.WIRE // 2

    def pad(x, y):
        return [x - hw, y - hw, x + hw, y + hw]

    def via(x, y):
        return {"at": [x, y], "pad": pad(x, y), "via3": [x - 32, y - 32, x + 32, y + 32]}

    def stack(x, y):   # a pin stack: via2, metal3 pad, via3, metal4 stub
        return {"inst": f"X{x}", "port": "P", "node": [1, 0, 0],
                "shapes": [["via2", x - 28, y - 28, x + 28, y + 28], ["metal3", *pad(x, y)],
                           ["via3", x - 32, y - 32, x + 32, y + 32], ["metal4", *pad(x, y)]]}
    # metal4 up from the first pin, metal3 across (two abutting pieces), metal4 down to the second pin
    rec = {"wires": [["metal4", -hw, 0 - hw, hw, 2000 + hw], ["metal3", -hw, 2000 - hw, 1000, 2000 + hw],
                     ["metal3", 1000, 2000 - hw, 3000 + hw, 2000 + hw], ["metal4", 3000 - hw, -hw, 3000 + hw, 2000 + hw]],
           "vias": [via(0, 2000), via(3000, 2000)], "ends": [["metal4", *pad(0, 0)], ["metal4", *pad(3000, 0)]],
           "access": [stack(0, 0), stack(3000, 0)]}
    assert not faults.opened(rec)
    assert all(faults.opened(rec, drop=v) for v in rec["vias"])
    assert faults.opened(rec, cut=(2, (2000, 2000 - hw, 2200, 2000 + hw)))
    # a second metal4 path beside the first via keeps the net whole when that via goes
    rec["wires"].append(["metal4", -hw, 2000 - hw, 1000 + hw, 2000 + hw])
    rec["vias"].append(via(1000, 2000))
    assert not faults.opened(rec, drop=rec["vias"][0]) and faults.opened(rec, drop=rec["vias"][1])
