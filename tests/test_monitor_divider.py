"""The monitor's divider counts cleanly at ngspice's default tolerances, and the count check sees a miscount.

A counting error there skips or doubles a half measurement, and every integrated figure (gain,
CDS residual, the decision) is then wrong while still looking plausible: the C_S/4 fault once read
the same gain as the real design because its run had skipped half B. The monitor benches run at
reltol = 1e-4 (charge accuracy) where ngspice 45 miscounts, so tb_monitor_cds checks its own count and
declares such a run INVALID (docs/cells/monitor.md)."""
from pathlib import Path

from ceripple import spice
from conftest import needs_ngspice

BENCH = Path(__file__).parent / "cases" / "tb_unit_divider.spice"


@needs_ngspice
def test_divider_counts_at_default_tolerances():
    r = spice.run(spice.Job(bench=BENCH, params={"TIGHT": 0}))
    assert r.metrics["div_errors"] == 0


@needs_ngspice
def test_divider_check_can_fail():
    # reltol = 1e-4 (trap) is what made ngspice 45 flip the flops between edges: the same check sees it
    r = spice.run(spice.Job(bench=BENCH, params={"TIGHT": 1}, tag="tight"))
    assert r.metrics["div_errors"] > 0

