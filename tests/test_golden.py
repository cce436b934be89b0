"""The golden cross-check of the monitor's split (make signoff): the flat monitor, its real sequencer
clocked by the real converter (SEQ = 1), against the analog core on the replayed reference sequence
(SEQ = 0), same run otherwise, at every corner of the cds_residual row. The two must agree on the
residual within 0.1 mV and on the gain within 1 % of the flat figure: the replay is then a faithful
stand-in for the sequencer wherever the core benches use it.

Both run at 1 uA (37.5 kHz) on the D = 16 divider (derivation ota_offset_d16): there the transfer (6
cycles, 160 us) settles in the fewest converter cycles, so the comparison is of two settled figures (on
D = 8 both would read an unsettled transfer, a figure the replay's few-ns edge placement moves; at the
row's 10 uA the settled D = 64 flat run takes ~1 CPU-hour, its flops clocked with breakpoint trains). The
flat run is in make signoff only (tests/test_planted.py's way: `make test` does not collect it).

Known failure: at ss -20 the residuals differ by 0.96 mV. The core's residual there moves by up to 1.1 mV
for a 1 ns move of the half-A window's opening (tests/cases/replay_edge_sensitivity.py): the regular-Vt
sampling gate barely conducts at mid-rail at -20 C, so the sample depends on when the window opened
(docs/cells/monitor.md, golden cross-check). It passes once the full-range sampling switch is in."""
import json

import pytest

from ceripple import sim, specfile, spice
from ceripple.paths import BUILD, ROOT

PLANT = "ota_offset_d16"
ISRC = 1e-6
TOL_RES = 0.1e-3      # V, input-referred residual
TOL_GAIN = 0.01       # relative


def _jobs():
    spec = specfile.load()
    row = next(r for r in spec["parameters"] if r["name"] == "cds_residual")
    cond = {k: v[0] for k, v in row["short"].items() if k != "TXMIN"}
    cond["CHGTOL"] = 1e-16   # both runs at the full form's accuracy: the comparison is at 0.1 mV
    cond["ISRC"] = ISRC
    cond["W0"] = 8        # the real divider waits D/2 = 8 cycles after the release; the replay the same
    base = sim._derive(row.get("derived"), cond)
    out = []
    for cs in row["corners"]:
        c, t = specfile.parse_corner(cs)
        for seq in (0, 1):
            p = {**base, "SEQ": seq}
            out.append((cs, seq, spice.Job(bench=ROOT / "benches" / f"{row['bench']}.spice", corner=c, temp=t,
                                           params=p, plant=PLANT, pdk=spec["pdk"], tag="golden")))
    return out


@pytest.fixture(scope="module")
def results():
    jobs = _jobs()
    res = spice.run_many([j for _, _, j in jobs])
    out = {}
    for (cs, seq, _), r in zip(jobs, res):
        assert r.error is None, f"{cs} SEQ={seq}: {r.error}"
        out.setdefault(cs, {})[seq] = r.metrics
    (BUILD / "results" / "full").mkdir(parents=True, exist_ok=True)
    (BUILD / "results" / "full" / "golden_monitor.json").write_text(json.dumps(out, indent=1))
    return out


@pytest.mark.parametrize("cs", [c for c in specfile.load()["parameters"] if c["name"] == "cds_residual"][0]["corners"])
def test_flat_monitor_agrees_with_the_core_on_the_replay(results, cs):
    core, flat = results[cs][0], results[cs][1]
    dres = abs(core["cds_residual"] - flat["cds_residual"])
    dg = abs(core["monitor_gain"] - flat["monitor_gain"]) / abs(flat["monitor_gain"])
    assert dres <= TOL_RES, f"{cs}: residual core {core['cds_residual']*1e3:.4f} mV, flat {flat['cds_residual']*1e3:.4f} mV"
    assert dg <= TOL_GAIN, f"{cs}: gain core {core['monitor_gain']:.5f}, flat {flat['monitor_gain']:.5f}"
