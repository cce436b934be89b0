"""The monitor's divider counts cleanly with the drivers' 1 ns clock edges, and the count check sees a miscount.

A counting error there skips or doubles a half measurement, and every integrated figure (gain,
CDS residual, the decision) is then wrong while still looking plausible: the C_S/4 fault once read
the same gain as the real design because its run had skipped half B. With 100 ns clock ramps
at reltol = 1e-4 ngspice 45 miscounts; with the drivers' 1 ns edges it does not. The monitor benches
also check their own count and declare a broken run INVALID (docs/cells/monitor.md)."""
from pathlib import Path

from ceripple import spice
from conftest import needs_ngspice

BENCH = Path(__file__).parent / "cases" / "tb_unit_divider.spice"


@needs_ngspice
def test_divider_counts_with_driver_edges():
    r = spice.run(spice.Job(bench=BENCH, params={"EDGE": 1e-9}))
    assert r.metrics["div_errors"] == 0


@needs_ngspice
def test_divider_check_can_fail():
    # 100 ns clock ramps: ngspice 45 steps through the edge and jumps the latches; the same check sees it
    r = spice.run(spice.Job(bench=BENCH, params={"EDGE": 100e-9}, tag="slow_edge"))
    assert r.metrics["div_errors"] > 0
