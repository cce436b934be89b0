"""The LEF abstract of the top cell (ceripple/lef.py, signoff/lef.sh, views/ceripple.lef).

Unit tests of the reader and of every gate of `check` on a made-up block with the spec's 17 pins
(tests/cases/lef/base.lef, drawn box -10 -5 190 145 µm in ceripple.place.json): each variant is the base
with one text substituted, one case just past the gate's limit that must fail (naming the pin, with every
other pin right) and one just inside it that must pass. Then `view_reason` on made-up reports, and the
flow on the real layout with Magic: lef.sh writes a LEF with 0 problems, the committed views/ceripple.lef
is that LEF, a second run gives the same bytes, a copy with one pin's DIRECTION changed is not counted,
a LEF changed after its report makes the report stale, and a layout that lost a pin's port is caught.

The file runs after tests/test_signoff.py (pytest takes the files in name order): that one lays the cells
and the top out anew, which would make a LEF report made before it stale (Magic writes a timestamp into each
.mag), so the flow here reuses its layouts and the report it writes is the one the checker reads."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ceripple import lef, provenance

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef"
BASE = (CASES / "base.lef").read_text()
PLACE = CASES / "ceripple.place.json"
BOX = (-10.0, -5.0, 190.0, 145.0)
CELL = "ceripple"
ENV = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
for _k in ("CERIPPLE_SPEC", "CERIPPLE_NETLIST_DIR", "CERIPPLE_LAYOUT_DIR", "LEF_OUT"):
    ENV.pop(_k, None)


@pytest.fixture(autouse=True)
def _clean_env(monkeypatch):
    for k in ("CERIPPLE_SPEC", "CERIPPLE_NETLIST_DIR", "CERIPPLE_LAYOUT_DIR", "LEF_OUT"):
        monkeypatch.delenv(k, raising=False)


@pytest.fixture(scope="module")
def pins():
    return lef.spec_pins(CELL)


def sub(old: str, new: str, text: str = BASE) -> str:
    assert text.count(old) == 1, f"'{old}' is not once in the case"
    return text.replace(old, new)


def block(name: str, text: str = BASE) -> str:
    m = re.search(rf"^  PIN {name}\n.*?^  END {name}\n", text, re.S | re.M)
    assert m, f"no PIN {name} in the case"
    return m.group(0)


def in_pin(name: str, old: str, new: str) -> str:
    """The base with `old` replaced by `new` inside PIN name only."""
    b = block(name)
    return sub(b, sub(old, new, b))


def problems(text: str, pins: dict, cell: str = CELL) -> list[str]:
    return lef.check(lef.parse(text), cell, pins, BOX)


def one(probs: list[str], *words: str) -> str:
    assert len(probs) == 1, f"want one problem, got {probs}"
    for w in words:
        assert w in probs[0], f"'{w}' not in: {probs[0]}"
    assert "\n" not in probs[0]
    return probs[0]


# --------------------------------------------------------------------------------------------- the case
def test_base_case_has_the_spec_pins_and_passes(pins):
    m = lef.parse(BASE)
    assert list(m["pins"]) == list(pins) and len(pins) == 17
    assert m["macro"] == CELL and m["class"] == "BLOCK" and m["size"] == (200.0, 150.0) and m["origin"] == (10.0, 5.0)
    assert m["pins"]["CLK"]["ports"][1] == [("met3", (55.0, 120.0, 65.0, 121.0)), ("via3", (60.05, 120.05, 60.45, 120.45))]
    assert len(m["obs"]) == 5
    assert lef.place_box(PLACE) == BOX
    assert problems(BASE, pins) == []


def test_use_rule_from_the_pin_table(pins):
    uses = {n: lef.use_of(p) for n, p in pins.items()}
    assert uses.pop("VSS") == "GROUND" and uses.pop("VSTORE") == "POWER"
    assert set(uses.values()) == {"SIGNAL"}
    assert lef.use_of({"direction": "ground"}) == "GROUND" and lef.use_of({"direction": "inout"}) == "POWER"
    assert lef.use_of({"direction": "input"}) == lef.use_of({"direction": "output"}) == "SIGNAL"


# ------------------------------------------------------------------------------------- boundary: SIZE, ORIGIN
@pytest.mark.parametrize("old,new,fails", [
    ("SIZE 200.000 BY 150.000", "SIZE 200.005 BY 150.000", "SIZE width"),
    ("SIZE 200.000 BY 150.000", "SIZE 199.995 BY 150.000", "SIZE width"),
    ("SIZE 200.000 BY 150.000", "SIZE 200.002 BY 150.000", None),
    ("SIZE 200.000 BY 150.000", "SIZE 199.998 BY 150.000", None),
    ("SIZE 200.000 BY 150.000", "SIZE 200.000 BY 150.005", "SIZE height"),
    ("SIZE 200.000 BY 150.000", "SIZE 200.000 BY 150.002", None),
    ("  SIZE 200.000 BY 150.000 ;\n", "", "no SIZE"),
    ("ORIGIN 10.000 5.000", "ORIGIN 10.005 5.000", "ORIGIN x"),
    ("ORIGIN 10.000 5.000", "ORIGIN 10.002 5.000", None),
    ("ORIGIN 10.000 5.000", "ORIGIN 10.000 4.995", "ORIGIN y"),
    ("ORIGIN 10.000 5.000", "ORIGIN 10.000 4.998", None),
])
def test_size_and_origin_are_the_drawn_box(pins, old, new, fails):
    probs = problems(sub(old, new), pins)
    if fails:
        one(probs, fails)
    else:
        assert probs == []


def test_macro_name_and_class(pins):
    one(problems(sub("END ceripple\n", "END ceripple_x\n", sub("MACRO ceripple\n", "MACRO ceripple_x\n")), pins),
        "MACRO ceripple_x", "cell ceripple")
    one(problems(BASE, pins, cell="comparator"), "MACRO ceripple", "cell comparator")
    one(problems(sub("CLASS BLOCK", "CLASS CORE"), pins), "CLASS CORE")
    one(problems(sub("  CLASS BLOCK ;\n", ""), pins), "CLASS (none)")


# -------------------------------------------------------------------------------------- the pin set
def test_missing_pin(pins):
    one(problems(sub(block("SW2"), ""), pins), "pin SW2", "missing")


def test_extra_pin(pins):
    extra = block("SW2").replace("SW2", "SPARE").replace("100.000 143.000", "120.000 143.000").replace("100.500", "120.500")
    one(problems(sub("  OBS\n", extra + "  OBS\n"), pins), "pin SPARE", "not in the spec's pin table")


def test_renamed_pin_is_one_missing_and_one_extra(pins):
    probs = problems(sub(block("SW2"), block("SW2").replace("SW2", "SW22")), pins)
    assert sorted(probs) == sorted(["pin SW2 of the spec's pin table is missing", "pin SW22 is not in the spec's pin table"])


# ------------------------------------------------------------------------------------- DIRECTION, USE
@pytest.mark.parametrize("pin,old,new", [
    ("CLK", "INPUT", "OUTPUT"), ("DOUT", "OUTPUT", "INPUT"), ("CSDONE", "OUTPUT", "INPUT"),
    ("VSS", "INOUT", "INPUT"), ("VSTORE", "INOUT", "OUTPUT"), ("RST", "INPUT", "INOUT"),
])
def test_direction_of_one_pin_wrong(pins, pin, old, new):
    one(problems(in_pin(pin, f"DIRECTION {old} ;", f"DIRECTION {new} ;"), pins), f"pin {pin}:", f"DIRECTION {new}", old)


def test_direction_missing_on_one_pin(pins):
    one(problems(in_pin("SEL", "    DIRECTION INPUT ;\n", ""), pins), "pin SEL:", "DIRECTION (none)")


@pytest.mark.parametrize("pin,old,new", [
    ("VSS", "    USE GROUND ;\n", ""), ("VSS", "USE GROUND", "USE SIGNAL"), ("VSS", "USE GROUND", "USE POWER"),
    ("VSTORE", "USE POWER", "USE SIGNAL"), ("VSTORE", "USE POWER", "USE GROUND"),
    ("EN", "USE SIGNAL", "USE POWER"), ("DOUT", "USE SIGNAL", "USE GROUND"), ("CLK", "USE SIGNAL", "USE CLOCK"),
])
def test_use_of_one_pin_wrong(pins, pin, old, new):
    one(problems(in_pin(pin, old, new), pins), f"pin {pin}:", "USE")


# ------------------------------------------------------------------------- pin shapes: inside, reaching the edge
# a pin on each edge: its touching RECT, which coordinate lies on the edge and which way is inward
EDGES = [("RST", (-10.0, 35.0, -8.0, 35.5), 0, +1), ("DOUT", (188.0, 100.0, 190.0, 100.5), 2, -1),
         ("CLK", (60.0, 143.0, 60.5, 145.0), 3, -1), ("VIN", (20.0, -5.0, 20.5, -3.0), 1, +1)]


def _rect(r) -> str:
    return " ".join(f"{v:.3f}" for v in r)


def _moved(r, i, d):
    r = list(r)
    r[i] += d
    return tuple(r)


@pytest.mark.parametrize("pin,rect,i,inward", EDGES, ids=[e[0] for e in EDGES])
def test_pin_reaches_the_edge(pins, pin, rect, i, inward):
    assert problems(in_pin(pin, _rect(rect), _rect(rect)), pins) == []          # exactly on the edge
    assert problems(in_pin(pin, _rect(rect), _rect(_moved(rect, i, inward * 0.002))), pins) == []
    one(problems(in_pin(pin, _rect(rect), _rect(_moved(rect, i, inward * 0.005))), pins),
        f"pin {pin} reaches no edge")


@pytest.mark.parametrize("pin,rect,i,inward", EDGES, ids=[e[0] for e in EDGES])
def test_pin_rect_inside_the_box(pins, pin, rect, i, inward):
    assert problems(in_pin(pin, _rect(rect), _rect(_moved(rect, i, -inward * 0.002))), pins) == []
    one(problems(in_pin(pin, _rect(rect), _rect(_moved(rect, i, -inward * 0.005))), pins),
        f"pin {pin}:", "outside the macro box")


def test_pin_on_a_routing_layer(pins):
    one(problems(in_pin("RST", "LAYER met3", "LAYER via2"), pins), "pin RST has no PORT RECT on a routing layer")
    for layer in ("met5", "met1", "li1"):
        assert problems(in_pin("RST", "LAYER met3", f"LAYER {layer}"), pins) == []
    # CLK's edge RECT on a cut layer: its routing RECT inside does not reach the edge
    one(problems(in_pin("CLK", "LAYER met4", "LAYER via3"), pins), "pin CLK reaches no edge")


def test_a_pin_of_two_rects_reaches_the_edge_with_one(pins):
    # VSTORE: an edge RECT and a strap inside; the strap alone does not reach the edge
    assert problems(BASE, pins) == []
    one(problems(in_pin("VSTORE", "        RECT 30.000 -5.000 30.500 -3.000 ;\n", ""), pins), "pin VSTORE reaches no edge")


# --------------------------------------------------------------------------------------------------- OBS
def test_obs(pins):
    obs = re.search(r"^  OBS\n.*?^  END\n", BASE, re.S | re.M).group(0)
    one(problems(sub(obs, ""), pins), "no OBS")
    one(problems(sub(obs, "\n".join(l for l in obs.splitlines() if "RECT" not in l) + "\n"), pins), "no OBS")
    on_box = "RECT -10.000 -5.000 190.000 145.000"
    assert problems(sub("RECT -9.500 -4.500 189.500 144.500", on_box), pins) == []
    one(problems(sub("RECT -9.500 -4.500 189.500 144.500", "RECT -10.005 -5.000 190.000 145.000"), pins),
        "OBS", "outside the macro box")
    one(problems(sub("RECT -9.500 -4.500 189.500 144.500", "RECT -10.000 -5.000 190.000 145.005"), pins),
        "OBS", "outside the macro box")


# ---------------------------------------------------------------------------------------------- reading
@pytest.mark.parametrize("old,new,says", [
    ("END ceripple\n", "", "END LIBRARY closes MACRO ceripple"),
    ("188.000 100.000 190.000 100.500", "188.000 100.000 190.000", "RECT wants 4 numbers"),
    ("188.000 100.000 190.000 100.500", "188.000 100.000 190.000 abc", "RECT wants numbers"),
    ("  SIZE 200.000 BY 150.000 ;", "  SIZE 200.000 150.000 ;", "SIZE wants 'w BY h'"),
    ("  SIZE 200.000 BY 150.000 ;", "  SIZE 200.000 BY 150.000", "not ended by ';'"),
    ("  END SW2\n", "  END SW3\n", "END SW3 closes PIN SW2"),
    ("  OBS\n", block("SW2") + "  OBS\n", "pin SW2 defined twice"),
])
def test_malformed_lef_is_a_one_line_error(old, new, says):
    with pytest.raises(ValueError) as e:
        lef.parse(sub(old, new))
    assert says in str(e.value) and "\n" not in str(e.value)


def test_rect_before_layer_no_macro_and_a_cut_file():
    with pytest.raises(ValueError, match="file ends where END VIN was expected"):
        lef.parse(BASE[:BASE.index("  END VIN")])
    with pytest.raises(ValueError, match="RECT before any LAYER"):
        lef.parse(in_pin("RST", "      LAYER met3 ;\n", ""))
    with pytest.raises(ValueError, match="no MACRO"):
        lef.parse("VERSION 5.7 ;\nEND LIBRARY\n")
    two = BASE.replace("END LIBRARY\n", "") + BASE[BASE.index("MACRO"):]
    with pytest.raises(ValueError, match="2 MACROs"):
        lef.parse(two)


# --------------------------------------------------------------------------------------------------- CLI
def cli(*args):
    return subprocess.run([sys.executable, "-m", "ceripple.lef", *args], cwd=ROOT, env=ENV, capture_output=True, text=True)


def test_cli_check(tmp_path, pins):
    r = cli("check", str(CASES / "base.lef"), CELL, "--place", str(PLACE))
    assert r.returncode == 0 and r.stdout == "", r.stderr
    bad = tmp_path / "bad.lef"
    bad.write_text(in_pin("DOUT", "DIRECTION OUTPUT", "DIRECTION INPUT"))
    r = cli("check", str(bad), CELL, "--place", str(PLACE))
    assert r.returncode == 1 and r.stdout.splitlines() == problems(bad.read_text(), pins)


@pytest.mark.parametrize("args", [
    ["check", "tests/cases/lef/none.lef", CELL, "--place", str(PLACE)],       # no such file
    ["check", "MALFORMED", CELL, "--place", str(PLACE)],                      # written below
    ["check", str(CASES / "base.lef"), "comparator", "--place", str(PLACE)],  # not the pin table's cell
    ["check", str(CASES / "base.lef"), CELL, "--place", str(CASES / "base.lef")],  # no drawn box
    ["check", str(CASES / "base.lef"), CELL, "--nokit"],
    ["check", str(CASES / "base.lef")],
    ["magic", CELL],
    [],
])
def test_cli_bad_input_exits_2_with_one_line(tmp_path, args):
    bad = tmp_path / "malformed.lef"
    bad.write_text(sub("  SIZE 200.000 BY 150.000 ;", "  SIZE 200.000 BY ;"))
    r = cli(*[str(bad) if a == "MALFORMED" else a for a in args])
    assert r.returncode == 2 and r.stdout == ""
    assert len(r.stderr.strip().splitlines()) == (1 if args else 2), r.stderr


def test_magic_setup_sets_the_box_in_um_and_each_pin(pins):
    lines = lef.magic_setup(CELL, PLACE)
    assert lines[0] == "property FIXED_BBOX {-10um -5um 190um 145um}"
    assert len(lines) == 1 + len(pins)
    byname = {re.match(r"port (\w+) ", l).group(1): l for l in lines[1:]}
    assert "class bidirectional; port VSS use ground;" in byname["VSS"]
    assert "class bidirectional; port VSTORE use power;" in byname["VSTORE"]
    assert "class output; port DOUT use signal;" in byname["DOUT"]
    assert "class input; port CLK use signal;" in byname["CLK"]
    assert all("LEF_NOPORT" in l for l in byname.values())


# ---------------------------------------------------------------------------------- view_reason, made up
@pytest.fixture
def made_up(tmp_path, monkeypatch):
    """A report as lef.sh writes it on the base case (stamped from today's sources), and its committed
    copy, in tmp_path; -> (report path, generated LEF, committed LEF, report dict writer)."""
    gen, com, rep = tmp_path / "ceripple.lef", tmp_path / "views" / "ceripple.lef", tmp_path / "ceripple.lef.json"
    gen.write_text(BASE)
    com.parent.mkdir()
    com.write_text(BASE)
    monkeypatch.setattr(lef, "report_path", lambda cell: rep)
    monkeypatch.setattr(lef, "committed", lambda cell: com)

    def write(**over):
        d = {"cell": CELL, "kind": "lef", "form": "full", "netlist_dir": "netlist", "errors": 0, "problems": [],
             "lef": str(gen), "pins": 17, "size": ["200.000", "150.000"],
             **provenance.stamp(CELL, {"mag": PLACE, "lef": gen})}
        d.update(over)
        rep.write_text(json.dumps(d))
    write()
    return rep, gen, com, write


def test_view_reason_built_only_on_a_clean_fresh_report_and_the_same_bytes(made_up):
    rep, gen, com, write = made_up
    ok, why = lef.view_reason(CELL)
    assert ok and "0 problems" in why and "17 pins" in why
    com.write_text(in_pin("CLK", "DIRECTION INPUT", "DIRECTION OUTPUT"))
    ok, why = lef.view_reason(CELL)
    assert not ok and "differs from the LEF of today's layout" in why and "make lef" in why
    com.unlink()
    ok, why = lef.view_reason(CELL)
    assert not ok and "missing" in why
    com.write_text(BASE)
    assert lef.view_reason(CELL)[0]


@pytest.mark.parametrize("over,says", [
    ({"errors": 1, "problems": ["pin SW2 of the spec's pin table is missing"]}, "1 problem(s), first: pin SW2"),
    ({"form": "small", "netlist_dir": "build/forms/small/netlist"}, "small form"),
    ({"form": None, "netlist_dir": None}, "does not name its form"),
    ({"kind": "drc"}, "records no LEF"),
])
def test_view_reason_refuses_a_report(made_up, over, says):
    made_up[3](**over)
    ok, why = lef.view_reason(CELL)
    assert not ok and says in why and "\n" not in why


def test_view_reason_stale_or_missing_report(made_up):
    rep, gen, com, write = made_up
    gen.write_text(BASE + "# changed\n")
    ok, why = lef.view_reason(CELL)
    assert not ok and "has changed since the report was made" in why and "signoff/lef.sh" in why
    rep.unlink()
    ok, why = lef.view_reason(CELL)
    assert not ok and "missing" in why


# ------------------------------------------------------------------------------------- the flow, with Magic
CELLS = ("comparator", "monitor", "scbc", "coldstart", "ceripple")
LAYOUT = ROOT / "build" / "layout"


def sh(*args, env=None):
    return subprocess.run(list(args), cwd=ROOT, env=dict(ENV, **(env or {})), capture_output=True, text=True)


@pytest.fixture(scope="module")
def laid_out():
    """The design's layouts in build/layout, made if missing (an existing one is reused: regenerating
    would make the other sign-off reports on it stale)."""
    for c in CELLS:
        if not all((LAYOUT / f"{c}.{ext}").is_file() for ext in ("mag", "place.json")):
            r = sh("bash", "signoff/layout.sh", c)
            assert r.returncode == 0, f"layout.sh {c} failed:\n{r.stdout}\n{r.stderr}"
    return LAYOUT


@pytest.fixture(scope="module")
def flow(laid_out):
    r = sh("bash", "signoff/lef.sh", CELL)
    assert r.returncode == 0, f"lef.sh {CELL} failed:\n{r.stdout}\n{r.stderr}"
    return json.loads(lef.report_path(CELL).read_text())


def copy_layout(dst: Path) -> Path:
    dst.mkdir()
    for c in CELLS:
        for ext in ("mag", "place.json"):
            shutil.copy(LAYOUT / f"{c}.{ext}", dst / f"{c}.{ext}")
    return dst


def test_lef_of_the_layout_is_clean_and_committed(flow):
    d = flow
    assert d["cell"] == CELL and d["kind"] == "lef" and d["form"] == "full" and d["netlist_dir"] == "netlist"
    assert d["errors"] == 0 and d["problems"] == [] and d["pins"] == 17
    assert d["lef"] == f"build/layout/{CELL}.lef" and d["checked"]["lef"]["path"] == d["lef"]
    assert set(d["checked"]) == {"mag", "place", "lef"} | {f"mag_{c}" for c in CELLS[:-1]}
    rep, why = provenance.read_report(lef.report_path(CELL))
    assert why is None, why
    # the drawn box of place.json, not Magic's bounding box of the geometry
    box = lef.place_box(LAYOUT / f"{CELL}.place.json")
    m = lef.parse((ROOT / d["lef"]).read_text())
    assert m["size"] == pytest.approx((box[2] - box[0], box[3] - box[1]), abs=1e-6)
    assert d["size"] == [f"{box[2] - box[0]:.3f}", f"{box[3] - box[1]:.3f}"]
    assert lef.committed(CELL).read_bytes() == (ROOT / d["lef"]).read_bytes(), \
        "views/ceripple.lef is not the LEF of today's layout: run make lef"
    ok, why = lef.view_reason(CELL)
    assert ok, why


def test_changed_direction_in_the_committed_copy_is_not_counted(flow, tmp_path, monkeypatch):
    text = lef.committed(CELL).read_text()
    b = block("DOUT", text)
    changed = tmp_path / "ceripple.lef"
    changed.write_text(sub(b, sub("DIRECTION OUTPUT", "DIRECTION INPUT", b), text))
    monkeypatch.setattr(lef, "committed", lambda cell: changed)
    ok, why = lef.view_reason(CELL)
    assert not ok and "differs from the LEF of today's layout" in why
    # and the gates name it
    one(lef.check(lef.parse(changed.read_text()), CELL, lef.spec_pins(CELL), lef.place_box(LAYOUT / f"{CELL}.place.json")),
        "pin DOUT:", "DIRECTION INPUT")


def test_lef_is_deterministic_and_a_changed_lef_makes_its_report_stale(flow, tmp_path):
    d = copy_layout(tmp_path / "layout")
    r = sh("bash", "signoff/lef.sh", CELL, env={"CERIPPLE_LAYOUT_DIR": str(d), "LEF_OUT": str(tmp_path)})
    assert r.returncode == 0, f"{r.stdout}\n{r.stderr}"
    assert (d / f"{CELL}.lef").read_bytes() == (ROOT / flow["lef"]).read_bytes(), "a second run wrote other bytes"
    rep_path = tmp_path / f"{CELL}.lef.json"
    rep, why = provenance.read_report(rep_path)
    assert why is None and rep["errors"] == 0
    assert not list(tmp_path.glob("*.stamp.json*")) and not (d / f"{CELL}.tmp.lef").exists()
    with open(d / f"{CELL}.lef", "a") as f:
        f.write("\n")
    rep, why = provenance.read_report(rep_path)
    assert rep is None and "has changed since the report was made" in why


def test_a_layout_that_lost_a_pin_port_is_caught(flow, tmp_path):
    d = copy_layout(tmp_path / "layout")
    mag = d / f"{CELL}.mag"
    text = mag.read_text()
    m = re.search(r"^(rlabel \S+ [-\d ]+ CSDONE\n)port \d+ \S+\n", text, re.M)
    assert m, "no CSDONE port label in the layout"
    mag.write_text(text.replace(m.group(0), m.group(1)))
    r = sh("bash", "signoff/lef.sh", CELL, env={"CERIPPLE_LAYOUT_DIR": str(d), "LEF_OUT": str(tmp_path)})
    assert r.returncode == 1, f"{r.stdout}\n{r.stderr}"
    assert "no port label in the layout for the spec's pin(s) CSDONE" in r.stderr
    rep = json.loads((tmp_path / f"{CELL}.lef.json").read_text())
    assert rep["errors"] == 1 and rep["problems"] == ["pin CSDONE of the spec's pin table is missing"]


def test_lef_sh_bad_input_exits_2(laid_out, tmp_path):
    for args, env, says in [
        (["nokit"], {}, "nokit.mag"), (["comparator"], {}, "the top cell's (ceripple)"),
        ([CELL], {"CERIPPLE_LAYOUT_DIR": str(tmp_path)}, "missing"), ([], {}, "usage"),
    ]:
        r = sh("bash", "signoff/lef.sh", *args, env=dict(env, LEF_OUT=str(tmp_path)))
        assert r.returncode == 2 and says in r.stderr and len(r.stderr.strip().splitlines()) == 1, (args, r.stderr)
