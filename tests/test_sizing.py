"""Sizing search: the NSGA-II code path on problems with a known answer, bound and infeasibility
errors, and the params file round trip."""
import math

import numpy as np
import pytest

from ceripple import model as M
from ceripple import sizing as S
from ceripple.pybench import read_params


def _schaffer(xs):
    # f1 = x^2 + y^2, f2 = (x-1)^2 + y^2: Pareto set y = 0, 0 <= x <= 1; front f2 = (1 - sqrt f1)^2
    F = [[x["x"] ** 2 + x["y"] ** 2, (x["x"] - 1) ** 2 + x["y"] ** 2] for x in xs]
    return F, np.zeros((len(xs), 0))


def test_search_finds_known_front():
    res = S.search(_schaffer, {"x": (-2.0, 3.0), "y": (-2.0, 2.0)}, 2, 0, pop=40, gen=100, seed=3,
                   seeds=[{"x": 2.5, "y": 1.5}], log=lambda *a: None)
    X, F = res.X, res.F
    ix, iy = res.names.index("x"), res.names.index("y")
    assert len(F) >= 20
    # NSGA-II keeps a few stragglers at the ends of the front (where the trade-off is weak),
    # so the bulk is held tight and the worst loosely
    assert np.median(np.abs(X[:, iy])) < 0.01 and np.all(np.abs(X[:, iy]) < 0.15)
    assert np.all((X[:, ix] > -0.05) & (X[:, ix] < 1.05))
    f2_exact = (1 - np.sqrt(np.clip(F[:, 0], 0, None))) ** 2
    err = np.abs(F[:, 1] - f2_exact)
    assert np.quantile(err, 0.9) < 0.01 and err.max() < 0.1
    # inverted generational distance to the analytic front: spacing of 40 points gives ~0.0125
    t = np.linspace(0, 1, 201)
    pf = np.c_[t ** 2, (1 - t) ** 2]
    igd = np.mean(np.min(np.linalg.norm(pf[:, None, :] - F[None, :, :], axis=2), axis=1))
    assert igd < 0.02
    assert F[:, 0].min() < 0.01 and F[:, 1].min() < 0.01
    assert len(res.history) == 100 and res.converged_gen <= 100


def test_constrained_search_respects_constraint():
    # with x >= 0.6 the front shrinks to x in [0.6, 1]
    def ev(xs):
        F, _ = _schaffer(xs)
        return F, [[0.6 - x["x"]] for x in xs]
    res = S.search(ev, {"x": (-2.0, 3.0), "y": (-2.0, 2.0)}, 2, 1, pop=30, gen=40, seed=2, log=lambda *a: None)
    ix = res.names.index("x")
    assert res.X[:, ix].min() >= 0.6 - 1e-9
    assert res.X[:, ix].min() < 0.65


@pytest.mark.parametrize("bounds, msg", [
    ({"x": (1.0, 0.0)}, "lower 1.0 > upper 0.0"),
    ({"x": ("a", 1.0)}, "not a finite number"),
    ({"x": (0.0, float("nan"))}, "not a finite number"),
    ({"x": (0.0,)}, "expected (lower, upper)"),
])
def test_malformed_bound(bounds, msg):
    with pytest.raises(S.BoundError, match=msg.replace("(", r"\(").replace(")", r"\)")):
        S.search(_schaffer, dict(bounds, y=(0.0, 1.0)), 2, 0, pop=8, gen=1, log=lambda *a: None)


def test_malformed_bound_cli(capsys, tmp_path):
    rc = S.main(["--bound", "gain=0.5,0.05", "--out", str(tmp_path / "p.spice"), "--docs", str(tmp_path)])
    err = capsys.readouterr().err.strip()
    assert rc == 2 and err.startswith("sizing: bound gain: lower 0.5 > upper 0.05")
    assert len(err.splitlines()) == 1
    assert not (tmp_path / "p.spice").exists()


def test_impossible_constraint_is_infeasible():
    def ev(xs):
        F, _ = _schaffer(xs)
        return F, [[1.0 + x["x"] ** 2] for x in xs]   # never <= 0
    with pytest.raises(S.InfeasibleError, match="no feasible point"):
        S.search(ev, {"x": (-1.0, 1.0), "y": (-1.0, 1.0)}, 2, 1, pop=8, gen=2, log=lambda *a: None)


def test_real_problem_impossible_area(capsys):
    # the ceripple problem itself with an area limit no design meets; widths fixed so that only
    # one converter optimum is computed and the test stays fast
    with pytest.raises(S.InfeasibleError):
        S.run_sizing(pop=8, gen=2, workers=1, log=lambda *a: None,
                     bound_overrides={"w_n_unit": (0.5, 0.5), "w_p_unit": (1.5, 1.5)},
                     limit_overrides={"area_mm2": 1e-3})


def test_real_problem_small_run_beats_seed():
    r = S.run_sizing(pop=12, gen=4, workers=1, log=lambda *a: None,
                     bound_overrides={"w_n_unit": (0.5, 0.5), "w_p_unit": (1.5, 1.5)})
    fg, lim = r["chosen_fg"], r["lim"]
    assert all(g <= 0 for g in fg.constraints(lim))
    assert not fg.saturated and fg.v_int_max <= M.V_INT_MAX
    # the seed (hand design) has 3 sigma comparator offset ~ half the signal; any feasible point
    # must have a smaller offset and therefore a smaller worst ratio
    assert fg.ratio < r["seed_fg"].ratio
    assert r["bench"]["n_evals"] == 12 * 4


def test_linearity_is_zero_for_proportional_case():
    # at fixed D, V_int is proportional to I_out; P_store = V*I_out - P_gate, so with the gate
    # loss removed (no code, no f dependence) the fit is exact
    d = M.Design()
    ops = [M.OpPoint(i, 1e5, 1, 0.3, i, i / 5, 0, 1.2 * i / 5, 0, 0, 0, (i / 5) / 1e5 / d.c_fly)
           for i in (1e-6, 5e-6, 40e-6)]
    assert S.linearity_pct(ops, d) < 1e-9
    ops[1].p_store *= 1.1
    assert S.linearity_pct(ops, d) > 0.3   # 10 % at 1/8 of full scale, spread over the fit


def test_write_params_round_trip(tmp_path):
    d = M.Design(c_sample=0.9e-12, c_int=4.1e-12, w_n_unit=0.537, w_p_unit=2.123, div_log2=7)
    p = tmp_path / "params.spice"
    v = S.write_params(d, p)
    got = read_params(p.read_text())
    assert set(got) == {"CF_W", "CF_L", "CF_M", "CS_W", "CS_L", "CI_W", "CI_L", "CI_M",
                        "WSW_N_UNIT", "WSW_P_UNIT", "LSW", "DIV_LOG2"}
    for k, val in v.items():
        assert got[k] == pytest.approx(val, abs=1e-12), k
    assert got["WSW_N_UNIT"] == 0.54 and got["WSW_P_UNIT"] == 2.12 and got["DIV_LOG2"] == 7
    for k in ("CS_W", "CI_W", "CF_W"):
        assert (got[k] * 2) == round(got[k] * 2)       # 0.5 um grid
    cs = M.MIM_CA * got["CS_W"] * got["CS_L"] + M.MIM_CP * 2 * (got["CS_W"] + got["CS_L"])
    ci = got["CI_M"] * (M.MIM_CA * got["CI_W"] * got["CI_L"] + M.MIM_CP * 2 * (got["CI_W"] + got["CI_L"]))
    cf = 3 * got["CF_M"] * (M.MIM_CA * got["CF_W"] * got["CF_L"] + M.MIM_CP * 2 * (got["CF_W"] + got["CF_L"]))
    # half a grid step on a ~20 um side is ~5 % of the value at most
    assert cs == pytest.approx(d.c_sample, rel=0.05)
    assert ci == pytest.approx(d.c_int, rel=0.05)
    assert cf == pytest.approx(d.c_fly_tot, rel=0.02)
    # comment style of netlist/params.spice: every non-.param line is a '*' comment
    assert all(l.startswith(("*", ".param")) for l in p.read_text().splitlines())


def test_mim_side_inverts_capacitance():
    for c in (0.3e-12, 0.662e-12, 1.269e-12):
        s = S.mim_side(c, grid=1e-6)
        assert S._mim_c(s, s) == pytest.approx(c, rel=1e-4)
    assert S.mim_side(0.662e-12) == 18.0   # the hand design's 18x18 um sampling cap


def test_convergence_detection():
    h = [{"gen": g + 1, "hv": hv, "best": [b], "evals": 10 * (g + 1)}
         for g, (hv, b) in enumerate([(1, 5), (2, 4), (2.5, 3), (2.51, 3), (2.52, 2.99)])]
    assert S.convergence(h) == (3, 30)
