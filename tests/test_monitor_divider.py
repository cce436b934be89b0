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
