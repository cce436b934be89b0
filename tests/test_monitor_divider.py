"""The monitor's divider counts cleanly under the benches' clock (1 ns edges, breakpoint train), and the count check sees a miscount.

A counting error there skips or doubles a half measurement, and every integrated figure (gain,
CDS residual, the decision) is then wrong while still looking plausible: the C_S/4 fault once read
the same gain as the real design because its run had skipped half B. ngspice 45 miscounts when
it steps across a clock edge in one large step; 1 ns edges with a breakpoint train around each edge
(benches/lib/edgesteps.spice) count cleanly at every corner. The monitor benches
also check their own count and declare a broken run INVALID (docs/cells/monitor.md)."""
from pathlib import Path

from ceripple import spice

BENCH = Path(__file__).parent / "cases" / "tb_unit_divider.spice"


def test_divider_counts_with_driver_edges_and_steps():
    # the benches' conditions: 1 ns edges plus the edgesteps breakpoint train; every process corner
    # (without the train, 1 ns edges still miscounted at ss/-20 and, with gear, at sf and ff)
    # dense train with trap (the transfer, power and decision benches) and sparse train with gear (the
    # CDS bench), each at every process corner
    jobs = [spice.Job(bench=BENCH, corner=c, temp=t, params={"EDGE": 1e-9, "STEPS": st, "GEAR": g})
            for st, g in ((1, 0), (2, 1))
            for c, t in (("tt", 27), ("ss", -20), ("ff", 85), ("sf", 27), ("fs", 27))]
    for r in spice.run_many(jobs):
        assert r.metrics.get("div_errors") == 0, (r.job, r.metrics, r.error)


def test_divider_check_can_fail():
    # 100 ns clock ramps, no breakpoint train: ngspice 45 steps through the edge and jumps the latches
    r = spice.run(spice.Job(bench=BENCH, params={"EDGE": 100e-9, "STEPS": 0, "GEAR": 0}, tag="slow_edge"))
    assert r.metrics["div_errors"] > 0


# ------------------------------------------------------------------ the divider as drawn (monitor_div_cycles)
import re

import pytest

from ceripple import faults, sim, specfile

ROOT = Path(__file__).resolve().parent.parent
MONITOR = ROOT / "netlist" / "monitor.spice"
DIV_ROW = "monitor_div_cycles"


def _div_log2() -> int:
    m = re.search(r"^\.param\s+DIV_LOG2\s*=\s*(\d+)", (ROOT / "netlist" / "params.spice").read_text(), re.M)
    return int(m.group(1))


def _seq_instances(text: str) -> list[str]:
    block = re.search(faults.SEQ_BLOCK, text, re.M).group(0)
    return [l.split()[0].lower() for l in block.splitlines() if re.match(r"X\w+\s", l)]


def test_the_rows_limits_are_the_designs_measurement_length():
    row = next(r for r in specfile.load()["parameters"] if r["name"] == DIV_ROW)
    d = 2 ** _div_log2()
    assert row["spec"] == {"minimum": d - 0.5, "maximum": d + 0.5}
    assert row["plant"] == "monitor_qt_cone" and "short_plant" not in row


def test_the_cone_holds_every_stage_the_tap_and_the_reset_and_nothing_after_qt():
    text = MONITOR.read_text()
    cone = set(faults.fanin_cone(text, "monitor_seq", "qt"))
    stages = {n for n in _seq_instances(text) if re.fullmatch(r"xc\d+", n)}
    assert len(stages) == _div_log2()
    assert cone == stages | {"xqt", "xrb", "xri"}
    drive = faults.driving_ports(faults._subckts(text))
    assert drive["monitor_dffr"] == {"q", "qb", "vdd", "vss"}    # D, CK and R reach gates only
    assert drive["monitor_inv"] == {"y", "vdd", "vss"}


def test_the_cone_follows_a_damaged_connection():
    text = MONITOR.read_text()
    bad = re.sub(r"^(XC5 c5b )c4b", r"\1c3b", text, flags=re.M)
    assert bad != text
    cone = set(faults.fanin_cone(bad, "monitor_seq", "qt"))
    assert "xc5" in cone and "xc4" not in cone          # stage 4 no longer feeds qt: it is not simulated
    # the derivation keeps exactly the cone's lines, as drawn
    assert "xc5 c5b c3b rsti" in " ".join(faults._logical_lines(re.sub(faults.SEQ_BLOCK, faults._keep_cone(
        "monitor_seq", "qt"), bad, flags=re.M)))


# the logic cells of the cone, as Icarus Verilog reads them (the cross-check's other method: an event-driven
# logic simulation of the same drawn connections). monitor_dffr: nand-based, positive-edge, reset high -> Q 0.
VERILOG_CELLS = """
module monitor_inv(input a, output y); assign y = ~a; endmodule
module monitor_dffr(input d, input ck, input r, output reg q, output qb);
  assign qb = ~q;
  always @(posedge ck or posedge r) if (r) q <= 1'b0; else q <= d;
endmodule
"""
PINS = {"monitor_inv": ["a", "y"], "monitor_dffr": ["d", "ck", "r", "q", "qb"]}


def _verilog(text: str, ncyc: int, nr: int) -> str:
    """The derivation's monitor_seq cone as a Verilog netlist of the cells above, with a test bench that
    clocks PH1 for `ncyc` cycles (rise k in cycle k), releases RST 0.1 cycle before rise `nr` (as the bench: at
    (nr - 0.1) T) and prints qt mid-cycle."""
    block = re.search(faults.SEQ_BLOCK, text, re.M).group(0)
    keep = set(faults.fanin_cone(text, "monitor_seq", "qt"))
    nets, body = set(), []
    for line in faults._logical_lines(block):
        w = line.split()
        if w[0] not in keep:
            continue
        *conn, cell = [x for x in w[1:] if "=" not in x]
        if cell not in PINS:
            raise AssertionError(f"no logic model of {cell} (instance {w[0]} of qt's cone)")
        conn = conn[:len(PINS[cell])]
        nets |= set(conn)
        body.append(f"  {cell} {w[0]}(" + ", ".join(f".{p}({n})" for p, n in zip(PINS[cell], conn)) + ");")
    wires = sorted(nets - {"ph1", "rst"})
    return (VERILOG_CELLS + "module tb;\n  reg ph1 = 0, rst = 1;\n  wire " + ", ".join(wires) + ";\n"
            + "\n".join(body) + f"""
  integer k;
  initial begin
    for (k = 0; k < {ncyc}; k = k + 1) begin
      if (k == {nr}) begin #90 rst = 0; #10; end else #100;
      ph1 = 1; #50 $display("%0d %b", k, qt); #25 ph1 = 0;
    end
    $finish;
  end
endmodule
""")


def _logic_halves(text: str, ncyc: int, nr: int, tmp: Path) -> tuple[int, int]:
    """(half A, half B) counted as the bench counts them, from the logic simulation."""
    import subprocess
    v = tmp / "cone.v"
    v.write_text(_verilog(text, ncyc, nr))
    subprocess.run(["iverilog", "-o", str(tmp / "cone.vvp"), str(v)], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(tmp / "cone.vvp")], check=True, capture_output=True, text=True).stdout
    q = {int(k): b for k, b in re.findall(r"^(\d+) ([01x])$", out, re.M)}
    k0, last = nr - 1, ncyc - 1
    edges = [k for k in range(k0 + 1, ncyc) if q[k] != q[k - 1]][:2]
    k1 = edges[0] if edges else last
    k2 = edges[1] if len(edges) > 1 else last
    return k1 - k0, k2 - k1


def _stuck(text: str) -> str:
    bad = re.sub(r"^XC6 c6b c5b rsti c6 c6b", "XC6 c6 c5b rsti c6 c6b", text, flags=re.M)
    assert bad != text
    return bad


def test_the_drawn_divider_by_spice_and_by_logic_simulation(tmp_path):
    """The row's bench on the design and on a stuck stage 6 (fed its own Q: it never toggles, qt never
    moves, and the run's whole length, a lower bound past D, is the figure), each against an event-driven
    logic simulation of the same drawn cone: the same halves, to the cycle."""
    import shutil
    spec = specfile.load()
    row = next(r for r in spec["parameters"] if r["name"] == DIV_ROW)
    nd = tmp_path / "netlist"
    shutil.copytree(ROOT / "netlist", nd)
    design = MONITOR.read_text()
    (nd / "monitor.spice").write_text(_stuck(design))
    # at typical: the row's own runs hold the other corners
    (cs, c, t, seed, cond, points), = [p for p in sim.row_plan(row, "short") if p[0] == "tt/27"]
    bench = ROOT / "benches" / f"{row['bench']}.spice"
    jobs = [spice.Job(bench=bench, corner=c, temp=t, params=points[0], plant=row["plant"], pdk=spec["pdk"]),
            spice.Job(bench=bench, corner=c, temp=t, params=points[0], plant=row["plant"], netlist_dir=nd,
                      pdk=spec["pdk"], tag="stuck_stage")]
    d = 2 ** _div_log2()
    ncyc = 2 + d + 2      # the bench's TB_NR + D + 2
    for r, text, name in zip(spice.run_many(jobs), (design, _stuck(design)), ("design", "stuck stage 6")):
        assert r.error is None, f"{name}: {r.error}"
        m = r.metrics
        ha, hb = _logic_halves(text, ncyc, 2, tmp_path)
        assert (m["monitor_div_half_a"], m["monitor_div_half_b"]) == (ha, hb), f"{name}: spice {m}, logic {ha} {hb}"
        assert m[DIV_ROW] == ha + hb
        if name == "design":
            assert ha + hb == d
        else:
            assert m[DIV_ROW] > row["spec"]["maximum"]
