"""The width code at the block's pins against the converter's weights (spec row block_code_error).

The row's bench, tb_ceripple_code, reads the converter's charging-path conductance at each of the 16 codes
by an .ac point, in the top cell as netlist/ceripple.spice wires it and in the converter cell alone. Here:

- the same conductances by another method, a large-signal transient (tests/cases/tb_unit_code_tran.spice: a
  small sine on VIN, the current projected on it), at every code and in both circuits, within 2 %; the
  figure computed from the transient's conductances must agree with the bench's, and the code each of the
  block's readings is nearest to on the converter cell's must be the code applied;
- tops wired otherwise (two code bits exchanged, one bit feeding two of the converter's inputs), drawn
  from the design's netlist in the test's folder, must read past the row's limit. The shared case
  c-top-code (the four bits in reverse order) is make cases'."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ceripple import sim, specfile, spice

ROOT = Path(__file__).resolve().parent.parent
ROW = "block_code_error"
TRAN = ROOT / "tests" / "cases" / "tb_unit_code_tran.spice"
# the transient's own settings: 8 periods for the flying caps to settle about the sine (the slowest
# path, code 1, has a time constant of ~5 periods at 10 MHz), 2 averaged; 5 mV keeps it small-signal
TRAN_PARAMS = {"VIN_A": 0.005, "NSET": 8, "NAVG": 2}
TOL_G = 0.02          # relative, per code and circuit: transient against .ac (0.1-0.6 % measured at codes
                      # 1-15; code 0, the gate and junction paths alone, 3.6 % or 0.014 units in the block)
TOL_UNITS = 0.05      # units, the figure by the two methods


def _row(spec):
    return next(r for r in spec["parameters"] if r["name"] == ROW)


def _job(spec, overrides=None, tag=""):
    row = _row(spec)
    (cs, c, t, seed, cond, points), = sim.row_plan(row, "short")
    return spice.Job(bench=ROOT / "benches" / f"{row['bench']}.spice", corner=c, temp=t, params=points[0],
                     pdk=spec["pdk"], overrides=overrides or {}, tag=tag)


def _limit(spec) -> float:
    return float(_row(spec)["spec"]["maximum"])


def _error(g: list[float], gref: list[float]) -> float:
    """The row's figure from 16 conductance pairs, as the bench computes it."""
    unit = gref[1] - gref[0]
    return max(abs(a - b) for a, b in zip(g, gref)) / unit


@pytest.fixture(scope="module")
def spec():
    return specfile.load()


@pytest.fixture(scope="module")
def runs(spec):
    job = _job(spec)
    tran = spice.Job(bench=TRAN, corner=job.corner, temp=job.temp,
                     params={"VIN": job.params["VIN"], "VIN_F": job.params["VIN_F"], **TRAN_PARAMS}, pdk=spec["pdk"])
    ac, tr = spice.run_many([job, tran])
    assert ac.error is None, ac.error
    assert tr.error is None, tr.error
    return ac.metrics, tr.metrics


def test_the_transient_reads_the_conductances_the_bench_reads(runs):
    """Within 2 % of the reading, or 0.05 units where that is more (code 0: no segment on)."""
    ac, tr = runs
    unit = tr["tran_gref_1"] - tr["tran_gref_0"]
    for c in range(16):
        for a, b in ((f"block_code_g_{c}", f"tran_g_{c}"), (f"block_code_gref_{c}", f"tran_gref_{c}")):
            tol = max(TOL_G * tr[b], TOL_UNITS * unit)
            assert abs(ac[a] - tr[b]) < tol, f"code {c}: {a} {ac[a]:.4g} S by .ac, {tr[b]:.4g} S by transient"


def test_the_figure_by_the_transient_agrees_and_each_code_reads_as_itself(runs, spec):
    ac, tr = runs
    g = [tr[f"tran_g_{c}"] for c in range(16)]
    gref = [tr[f"tran_gref_{c}"] for c in range(16)]
    e = _error(g, gref)
    assert abs(e - ac[ROW]) < TOL_UNITS, f"{ROW}: {ac[ROW]:.4g} units by the bench, {e:.4g} by the transient"
    assert ac[ROW] < _limit(spec) and e < _limit(spec)
    # the code at the block's pins is the converter cell's code nearest to what the block's converter reads
    for c in range(16):
        nearest = min(range(16), key=lambda k: abs(g[c] - gref[k]))
        assert nearest == c, f"the block at code {c} reads as the converter's code {nearest}"


def _rewire(text: str, order: list[str]) -> str:
    """The design's top netlist with the converter instance's four code inputs on the nets `order`."""
    line = next(l for l in text.splitlines() if l.startswith("Xscbc "))
    words = line.split()
    assert words[6:10] == ["SW0", "SW1", "SW2", "SW3"], line
    return text.replace(line, " ".join(words[:6] + order + words[10:]))


# (the converter's SW0..SW3 inputs on these block nets, the codes that must move by a unit or more)
WIRINGS = {"sw1_sw2_exchanged": ["SW0", "SW2", "SW1", "SW3"],
           "sw0_also_on_sw1": ["SW0", "SW0", "SW2", "SW3"]}


def test_a_top_wiring_the_code_otherwise_fails_the_row(spec, tmp_path):
    text = (ROOT / "netlist" / "ceripple.spice").read_text()
    jobs = []
    for name, order in WIRINGS.items():
        f = tmp_path / f"ceripple_{name}.spice"
        f.write_text(_rewire(text, order))
        assert f.read_text() != text
        jobs.append(_job(spec, overrides={"ceripple": f}, tag=name))
    lim = _limit(spec)
    for name, r in zip(WIRINGS, spice.run_many(jobs)):
        assert r.error is None, f"{name}: {r.error}"
        assert r.metrics[ROW] > lim, f"{name}: {ROW} {r.metrics[ROW]:.4g} units, within the limit {lim}"


def test_the_rewiring_helper_only_moves_the_code_inputs():
    text = (ROOT / "netlist" / "ceripple.spice").read_text()
    out = _rewire(text, ["SW3", "SW2", "SW1", "SW0"])
    changed = [(a, b) for a, b in zip(text.splitlines(), out.splitlines()) if a != b]
    assert len(changed) == 1
    assert re.search(r"CLK EN SW3 SW2 SW1 SW0 PH1", changed[0][1])
