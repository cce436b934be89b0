"""Sizing search: NSGA-II over the hand model (ceripple.model), seeded by Design().

    python -m ceripple.sizing [--pop N --gen N --out PATH --verify]

Objectives: worst decision-error ratio over the light levels, monitor power at the brightest
operating point.  Constraints: the spec's area, integrator range, linearity, comparator offset
sigma and MPPT overhead limits, all read from spec/ceripple.yaml.  The converter optimum
(best_setting) depends only on c_fly_tot, the switch unit widths and V_store, so it is computed
once per width pair (on a grid) and cached; the monitor figures on top are microseconds.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import math
import sys
import time
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from ceripple import model as M
from ceripple import specfile
from ceripple.spice import BUILD, ROOT

# ------------------------------------------------------------------------------ search space
# C_SAMPLE is bounded around C_FLY1/64.8: the ratio that makes the sampled ripple a fixed fraction
# of the flying-cap ripple in the hand analysis; x0.5..x2 keeps the charge-sharing attenuation
# C_f/(C_f+C_s) above 0.97 while letting kT/C and area trade.
CS_REF_DIV = 64.8
CS_SCALE = (0.5, 2.0)
# Width grid: the converter part is cached per width pair, so a grid makes cache hits likely;
# 0.05 um is below what the converter optimum resolves (it is flat within 1 % over +-0.1 um).
WIDTH_STEP = 0.05

DEFAULT_BOUNDS = {
    "w_n_unit": (0.2, 2.0),        # um per width-code unit (bits weigh 1, 2, 4, 8)
    "w_p_unit": (0.5, 5.0),
    "cs_scale": CS_SCALE,          # C_SAMPLE = C_FLY1/64.8 * cs_scale
    "gain": (0.05, 0.5),           # C_SAMPLE/C_INT
    "v_int_target": (0.15, M.V_INT_MAX),   # above V_INT_MAX div_for would aim at saturation
    "i_bias_ota": None,            # from the spec's IBIAS_MON pin range
    "comp_area": (25.0, 400.0),    # um^2, one input device, W/L kept at the hand design's 4
}
VAR_UNITS = {"w_n_unit": "um", "w_p_unit": "um", "cs_scale": "x C_FLY1/64.8", "gain": "",
             "v_int_target": "V", "i_bias_ota": "A", "comp_area": "um^2"}
RATIO_TARGET = 0.7   # chosen point: decision error at most 70 % of the signal (30 % for model error)
HV_REF = (2.0, 200e-9)   # hypervolume reference (ratio, W): beyond both is useless anyway
CONVERGE_TOL = 0.01
# Without a converter guard the search lowers monitor power by skewing the switch widths until
# best_setting picks a lower f_sw, giving away ~8 % of delivered power (~800 nW at 40 uA) to save
# ~20 nW of divider power.  The system's figure is net power, so net power (P_store - P_monitor)
# may not fall more than NET_TOL below the hand design's at any light level.
NET_TOL = 0.01


class SizingError(ValueError):
    """One-line reason; main() prints it and exits 2."""


class BoundError(SizingError):
    pass


class InfeasibleError(SizingError):
    pass


def check_bounds(bounds: dict) -> dict:
    out = {}
    for name, b in bounds.items():
        try:
            lo, hi = b
        except (TypeError, ValueError):
            raise BoundError(f"bound {name}: expected (lower, upper), got {b!r}")
        for v in (lo, hi):
            if isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) or not math.isfinite(v):
                raise BoundError(f"bound {name}: '{v}' is not a finite number")
        if lo > hi:
            raise BoundError(f"bound {name}: lower {lo} > upper {hi}")
        out[name] = (float(lo), float(hi))
    return out


def parse_bound(text: str) -> tuple[str, tuple]:
    """NAME=LO,HI from the command line; a non-number stays a string so check_bounds names it."""
    name, _, rng = text.partition("=")
    parts = rng.split(",")
    if not name or len(parts) != 2:
        raise BoundError(f"bound '{text}': expected NAME=LO,HI")

    def num(s):
        try:
            return float(s)
        except ValueError:
            return s
    return name.strip(), (num(parts[0]), num(parts[1]))


# ------------------------------------------------------------------------------ spec limits
@dataclass
class Limits:
    area_mm2: float
    linearity_pct: float
    comp_sigma: float        # V
    overhead: float          # fraction of delivered power at the dimmest level
    power: float             # W, reported against, not a constraint (it is an objective)
    isrc: list               # light levels of the decision-error objective
    i_max: float             # power operating point
    i_min: float
    v_store: float
    ibias: tuple
    net_ref: list | None = None   # seed's P_store - P_monitor per light level (set by run_sizing)


def _row(spec, name):
    for r in spec["parameters"]:
        if r["name"] == name:
            return r
    raise SizingError(f"spec has no row '{name}'")


def _max_si(spec, name):
    r = _row(spec, name)
    if "maximum" not in r["spec"]:
        raise SizingError(f"spec row '{name}' has no maximum")
    return float(r["spec"]["maximum"]) / float(r.get("scale", 1.0))   # YAML 1.1 reads 1.0e3 as a string


def limits_from_spec(spec: dict) -> Limits:
    dc = spec.get("default_conditions", {})
    isrc = _row(spec, "monitor_linearity")["conditions"]["ISRC"]
    rng = spec["pins"]["IBIAS_MON"]["range"]
    return Limits(area_mm2=_max_si(spec, "area"), linearity_pct=_max_si(spec, "monitor_linearity"),
                  comp_sigma=_max_si(spec, "comparator_offset_sigma"),
                  overhead=_max_si(spec, "mppt_overhead"), power=_max_si(spec, "monitor_power"),
                  isrc=[float(i) for i in isrc], i_max=float(dc["ISRC"]["maximum"]),
                  i_min=float(dc["ISRC"]["minimum"]), v_store=float(dc["VSTORE"]["typical"]),
                  ibias=(float(rng[0]), float(rng[1])))


# ------------------------------------------------------------------------------ converter cache
def _conv_key(d: M.Design, iph: float):
    return (d.c_fly_tot, round(d.w_n_unit, 4), round(d.w_p_unit, 4), d.v_store, iph)


def _best_ops(args):
    fields, currents = args
    d = M.Design(**fields)
    return [M.best_setting(i, d) for i in currents]


class ConverterCache:
    def __init__(self, workers: int = 2):
        self.ops: dict = {}
        self.workers = workers
        self.computed = 0
        self.seconds = 0.0

    def fill(self, designs, currents):
        """Compute the missing (width pair, current) optima, in parallel over width pairs."""
        todo = {}
        for d in designs:
            if any(_conv_key(d, i) not in self.ops for i in currents):
                todo[_conv_key(d, 0.0)[:4]] = d
        if not todo:
            return
        t0 = time.time()
        jobs = [({"c_fly_tot": d.c_fly_tot, "w_n_unit": d.w_n_unit, "w_p_unit": d.w_p_unit,
                  "v_store": d.v_store}, list(currents)) for d in todo.values()]
        if self.workers > 1 and len(jobs) > 1:
            with cf.ProcessPoolExecutor(max_workers=self.workers) as ex:
                results = list(ex.map(_best_ops, jobs))
        else:
            results = [_best_ops(j) for j in jobs]
        for d, ops in zip(todo.values(), results):
            for i, op in zip(currents, ops):
                self.ops[_conv_key(d, i)] = op
        self.computed += len(jobs) * len(currents)
        self.seconds += time.time() - t0

    def get(self, d, iph):
        k = _conv_key(d, iph)
        if k not in self.ops:
            self.fill([d], [iph])
        return self.ops[k]


# ------------------------------------------------------------------------------ the problem
def snap_width(w):
    return round(round(w / WIDTH_STEP) * WIDTH_STEP, 4)


def design_from(x: dict, base: M.Design) -> M.Design:
    c_fly1 = base.c_fly_tot / 3
    cs = c_fly1 / CS_REF_DIV * x["cs_scale"]
    area = x["comp_area"]
    aspect = base.comp_w_in / base.comp_l_in
    return replace(base, w_n_unit=snap_width(x["w_n_unit"]), w_p_unit=snap_width(x["w_p_unit"]),
                   c_sample=cs, c_int=cs / x["gain"], v_int_target=x["v_int_target"],
                   i_bias_ota=x["i_bias_ota"], comp_w_in=math.sqrt(area * aspect),
                   comp_l_in=math.sqrt(area / aspect))


def x_from(d: M.Design) -> dict:
    return {"w_n_unit": d.w_n_unit, "w_p_unit": d.w_p_unit,
            "cs_scale": d.c_sample / (d.c_fly_tot / 3 / CS_REF_DIV), "gain": d.gain,
            "v_int_target": d.v_int_target, "i_bias_ota": d.i_bias_ota,
            "comp_area": d.comp_w_in * d.comp_l_in}


def linearity_pct(ops, d: M.Design) -> float:
    """Largest deviation of V_int from a straight-line fit against delivered power, % of the
    largest V_int, at one fixed D over the light levels (the spec row's measurement).  D is
    the one div_for picks at the brightest level, the only D that keeps all levels in range."""
    top = max(ops, key=lambda o: o.iph)
    dd = replace(d, div_log2=M.div_for(top, d))
    v = np.array([M.integrator_out(o, dd) for o in ops])
    p = np.array([float(o.p_store) for o in ops])
    a, b = np.polyfit(p, v, 1)
    return float(np.max(np.abs(v - (a * p + b))) / np.max(v) * 100)


@dataclass
class Figures:
    ratio: float                 # worst decision-error ratio
    power: float                 # W at i_max
    per_current: list            # (iph, ratio, v_int, D, f, code, p_store)
    area: float
    v_int_max: float
    linearity: float
    comp_sigma: float
    overhead: float
    saturated: bool
    net: list                    # P_store - P_monitor per light level

    def net_margin(self, ref):
        """worst relative shortfall of net power against ref (<= 0 is met)"""
        if not ref:
            return -1.0
        return max((r * (1 - NET_TOL) - n) / abs(r) for n, r in zip(self.net, ref))

    def constraints(self, lim: Limits):
        """<= 0 is met; each scaled by its limit so that the violation sums are comparable."""
        return [self.area / lim.area_mm2 - 1, self.v_int_max / M.V_INT_MAX - 1,
                self.linearity / lim.linearity_pct - 1, self.comp_sigma / lim.comp_sigma - 1,
                self.overhead / lim.overhead - 1, self.net_margin(lim.net_ref)]


CONSTRAINT_NAMES = ("area", "integrator range", "linearity", "comparator offset sigma", "MPPT overhead",
                    "net power vs hand design")


def figures(d: M.Design, lim: Limits, cache: ConverterCache) -> Figures:
    ops = [cache.get(d, i) for i in lim.isrc]
    per, vmax, sat = [], 0.0, False
    for op in ops:
        r, s, v = M.decision_error(op.iph, d, op=op)
        per.append((op.iph, float(r), float(v), d.d(op), float(op.f), op.code, float(op.p_store)))
        vmax, sat = max(vmax, float(v)), sat or bool(s)
    top = cache.get(d, lim.i_max)
    dim = cache.get(d, lim.i_min)
    p_dim = float(dim.p_store)
    overhead = M.monitor_power(dim, d) / p_dim if p_dim > 0 else math.inf
    return Figures(ratio=max(p[1] for p in per), power=float(M.monitor_power(top, d)), per_current=per,
                   area=float(M.area(d)), v_int_max=vmax, linearity=linearity_pct(ops, d),
                   comp_sigma=float(M.comp_offset_sigma(d)), overhead=float(overhead), saturated=sat,
                   net=[float(o.p_store) - float(M.monitor_power(o, d)) for o in ops])


# ------------------------------------------------------------------------------ generic search
@dataclass
class SearchResult:
    X: np.ndarray             # final population (feasible first-front members), search units
    F: np.ndarray
    G: np.ndarray
    names: list
    history: list = field(default_factory=list)   # per generation dict
    n_evals: int = 0
    seconds: float = 0.0
    converged_gen: int = 0
    converged_evals: int = 0


def _hv(F, ref):
    from pymoo.indicators.hv import HV
    if len(F) == 0:
        return 0.0
    F = np.asarray(F, float)
    ok = np.all(F < np.asarray(ref), axis=1)
    return float(HV(ref_point=np.asarray(ref, float))(F[ok])) if ok.any() else 0.0


def search(evaluate, bounds: dict, n_obj: int, n_constr: int, pop: int = 40, gen: int = 30,
           seed: int = 1, seeds: list | None = None, hv_ref=None, log=print) -> SearchResult:
    """NSGA-II over `bounds` (name -> (lo, hi); lo == hi fixes a variable).  evaluate(list of
    dicts) -> (F [n, n_obj], G [n, n_constr]); G <= 0 is feasible.  `seeds` (dicts) go into the
    initial population.  Raises BoundError / InfeasibleError."""
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.problem import Problem
    from pymoo.optimize import minimize
    from pymoo.core.callback import Callback

    bounds = check_bounds(bounds)
    free = [k for k, (lo, hi) in bounds.items() if hi > lo]
    fixed = {k: lo for k, (lo, hi) in bounds.items() if hi == lo}
    if not free:
        raise BoundError("no free variable: every bound has lower == upper")
    xl = np.array([bounds[k][0] for k in free])
    xu = np.array([bounds[k][1] for k in free])
    counter = {"n": 0}

    def to_dicts(X):
        return [dict(fixed, **dict(zip(free, row))) for row in np.atleast_2d(X)]

    class P(Problem):
        def __init__(self):
            super().__init__(n_var=len(free), n_obj=n_obj, n_ieq_constr=n_constr, xl=xl, xu=xu)

        def _evaluate(self, X, out, *a, **k):
            F, G = evaluate(to_dicts(X))
            counter["n"] += len(X)
            out["F"] = np.asarray(F, float)
            if n_constr:
                out["G"] = np.asarray(G, float)

    history = []
    ref = np.asarray(hv_ref, float) if hv_ref is not None else None
    t0 = time.time()

    class CB(Callback):
        def notify(self, algo):
            F = algo.pop.get("F")
            cv = algo.pop.get("CV").ravel() if n_constr else np.zeros(len(F))
            ok = cv <= 0
            Ff = F[ok]
            best = Ff.min(axis=0) if ok.any() else np.full(n_obj, np.nan)
            h = _hv(Ff, ref if ref is not None else F.max(axis=0) * 1.1 + 1e-12) if ok.any() else 0.0
            history.append({"gen": algo.n_gen, "n_feasible": int(ok.sum()), "best": best.tolist(),
                            "hv": h, "evals": counter["n"], "t": time.time() - t0})
            log(f"gen {algo.n_gen:3d}  feasible {int(ok.sum()):3d}/{len(F)}  best "
                + "  ".join(f"f{j + 1}={b:.4g}" for j, b in enumerate(best)) + f"  hv {h:.4g}")

    sampling = _default_sampling()
    if seeds:
        # the seeds plus uniform random points, as an explicit initial population
        rng = np.random.default_rng(seed)
        base = xl + rng.random((pop, len(free))) * (xu - xl)
        S = np.array([[np.clip(s[k], bounds[k][0], bounds[k][1]) for k in free] for s in seeds])
        base[: min(len(S), pop)] = S[:pop]
        sampling = base
    algo = NSGA2(pop_size=pop, sampling=sampling,
                 eliminate_duplicates=True)
    res = minimize(P(), algo, ("n_gen", gen), seed=seed, callback=CB(), verbose=False)
    pop_ = res.pop
    F, X = pop_.get("F"), pop_.get("X")
    G = pop_.get("G") if n_constr else np.zeros((len(F), 0))
    cv = pop_.get("CV").ravel() if n_constr else np.zeros(len(F))
    ok = cv <= 0
    if not ok.any():
        worst = ""
        if n_constr:
            j = int(np.argmin(np.max(G, axis=0)))  # the constraint closest to being met
            worst = f" (least-violated constraint #{j + 1} still off by {np.min(G[:, j]):.3g})"
        raise InfeasibleError(f"no feasible point in the final population after {gen} generations{worst}")
    from pymoo.util.nds.non_dominated_sorting import NonDominatedSorting
    Ff, Xf, Gf = F[ok], X[ok], G[ok]
    front = NonDominatedSorting().do(Ff, only_non_dominated_front=True)
    out = SearchResult(X=Xf[front], F=Ff[front], G=Gf[front], names=free, history=history,
                       n_evals=counter["n"], seconds=time.time() - t0)
    out.fixed = fixed
    out.converged_gen, out.converged_evals = convergence(history)
    return out


def _default_sampling():
    from pymoo.operators.sampling.rnd import FloatRandomSampling
    return FloatRandomSampling()


def convergence(history) -> tuple[int, int]:
    """The generation after which neither the hypervolume nor any best objective moved by more
    than CONVERGE_TOL (relative), and the evaluations spent up to it."""
    if not history:
        return 0, 0
    last = 0
    for a, b in zip(history, history[1:]):
        moved = b["hv"] > a["hv"] * (1 + CONVERGE_TOL) if a["hv"] > 0 else b["hv"] > 0
        for x, y in zip(a["best"], b["best"]):
            if np.isnan(x) and not np.isnan(y):
                moved = True
            elif not np.isnan(y) and abs(y - x) > CONVERGE_TOL * abs(x):
                moved = True
        if moved:
            last = history.index(b)
    return history[last]["gen"], history[last]["evals"]


# ------------------------------------------------------------------------------ ceripple search
def ceripple_bounds(lim: Limits, overrides: dict | None = None) -> dict:
    b = dict(DEFAULT_BOUNDS)
    b["i_bias_ota"] = lim.ibias
    for k, v in (overrides or {}).items():
        if k not in b:
            raise BoundError(f"bound {k}: unknown variable (one of {', '.join(b)})")
        b[k] = v
    return check_bounds(b)


def make_evaluator(lim: Limits, base: M.Design, cache: ConverterCache, stats: dict):
    def evaluate(xs):
        ds = [design_from(x, base) for x in xs]
        cache.fill(ds, sorted(set(lim.isrc) | {lim.i_max, lim.i_min}))
        t0 = time.time()
        F, G = [], []
        for d in ds:
            fg = figures(d, lim, cache)
            # a saturated point is already infeasible through the range constraint; the objective
            # is floored too so that a saturated point never looks good on the front plot
            F.append([fg.ratio if not fg.saturated else max(fg.ratio, 10.0), fg.power])
            G.append(fg.constraints(lim))
        stats["model_s"] = stats.get("model_s", 0.0) + time.time() - t0
        stats["n"] = stats.get("n", 0) + len(ds)
        return F, G
    return evaluate


def choose(F: np.ndarray, feasible=None, target=RATIO_TARGET) -> int:
    """Lowest power with ratio <= target; if none meets it, the lowest ratio (feasible rows only)."""
    F = np.asarray(F, float)
    feas = np.ones(len(F), bool) if feasible is None else np.asarray(feasible, bool)
    if not feas.any():
        raise InfeasibleError("no front point stays feasible once snapped to drawn values")
    ok = np.where(feas & (F[:, 0] <= target))[0]
    if len(ok):
        return int(ok[np.argmin(F[ok, 1])])
    idx = np.where(feas)[0]
    return int(idx[np.argmin(F[idx, 0])])


# ------------------------------------------------------------------------------ drawn values
def _mim_c(w, l):
    return M.MIM_CA * w * l + M.MIM_CP * 2 * (w + l)


def mim_side(c, grid=0.5):
    """Square MiM side (um) of capacitance c on the grid (area plus periphery, as params.spice)."""
    a, b = M.MIM_CA, 4 * M.MIM_CP
    s = (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)
    return max(grid, round(s / grid) * grid)


def drawn(d: M.Design, ci_m: int = 4) -> dict:
    """The params-file values of d and the design those values actually make."""
    cf_w = cf_l = 25.0   # unit flying cap: the size the ladder layout is tiled with
    cf_m = max(1, round(d.c_fly_tot / 3 / _mim_c(cf_w, cf_l)))
    cs = mim_side(d.c_sample)
    ci = mim_side(d.c_int / ci_m)
    vals = {"CF_W": cf_w, "CF_L": cf_l, "CF_M": cf_m, "CS_W": cs, "CS_L": cs, "CI_W": ci, "CI_L": ci,
            "CI_M": ci_m, "WSW_N_UNIT": round(d.w_n_unit, 2), "WSW_P_UNIT": round(d.w_p_unit, 2),
            "LSW": 0.35}
    snapped = replace(d, c_sample=_mim_c(cs, cs), c_int=ci_m * _mim_c(ci, ci),
                      w_n_unit=vals["WSW_N_UNIT"], w_p_unit=vals["WSW_P_UNIT"])
    return {"values": vals, "design": snapped}


def write_params(design: M.Design, path, div_log2: int | None = None, note: str = "") -> dict:
    """Write the sizing parameter file (same names and comment style as netlist/params.spice).
    DIV_LOG2: design.div_log2, else `div_log2`, else what div_for picks at 10 uA (the netlists'
    default; the MPPT table sets it per light level)."""
    dw = drawn(design)
    v, dd = dw["values"], dw["design"]
    if design.div_log2 is not None:
        div_log2 = design.div_log2
    if div_log2 is None:
        div_log2 = M.div_for(M.best_setting(10e-6, dd), dd)
    v["DIV_LOG2"] = int(div_log2)
    cf1 = v["CF_M"] * _mim_c(v["CF_W"], v["CF_L"])
    lines = [
        "* ceripple sizing parameters -- the one place a size the sizing search owns is written.",
        "* Written by `make size` (ceripple/sizing.py) from the NSGA-II search over the hand model;"
        " see docs/sizing.md.",
        "* Every netlist and bench reads these names; no size is typed twice.",
    ]
    if note:
        lines.append(f"* {note}")
    lines += [
        f"* Flying capacitance: 3 flying caps (1:4 series-parallel), each CF_M unit MiM caps of CF_W x CF_L um.",
        f"*   {v['CF_W']:g}x{v['CF_L']:g} um unit = {_mim_c(v['CF_W'], v['CF_L']) * 1e12:.3g} pF;"
        f" {v['CF_M']} units -> {cf1 * 1e12:.1f} pF per cap, {3 * cf1 * 1e12:.1f} pF total.",
        f".param CF_W={v['CF_W']:g} CF_L={v['CF_L']:g} CF_M={v['CF_M']}",
        f"* Sampling cap {design.c_sample * 1e12:.3f} pF = C_FLY1/64.8 x {x_from(design)['cs_scale']:.3f}"
        f" -> {v['CS_W']:g}x{v['CS_L']:g} um ({dd.c_sample * 1e12:.3f} pF).",
        f".param CS_W={v['CS_W']:g} CS_L={v['CS_L']:g}",
        f"* Each integration cap: CI_M units of CI_W x CI_L ({v['CI_M']} x {dd.c_int / v['CI_M'] * 1e12:.3f} pF"
        f" = {dd.c_int * 1e12:.3f} pF); gain Cs/Cint = {dd.gain:.3f}.",
        f".param CI_W={v['CI_W']:g} CI_L={v['CI_L']:g} CI_M={v['CI_M']}",
        "* Converter switch unit widths (um) at L = 0.35 um; bits weigh 1,2,4,8 units.",
        f".param WSW_N_UNIT={v['WSW_N_UNIT']:g} WSW_P_UNIT={v['WSW_P_UNIT']:g} LSW={v['LSW']:g}",
        "* Monitor clock division (converter cycles per integrator sample), log2; the 10 uA value,"
        " the MPPT table sets it per light level.",
        f".param DIV_LOG2={v['DIV_LOG2']}",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return v


# ------------------------------------------------------------------------------ reports
def report_figs(fg: Figures, lim: Limits) -> list[str]:
    rows = ["| ISRC (uA) | f_sw (kHz) | code | P_store (uW) | net (uW) | net / hand design | D | V_int (mV)"
            " | error ratio | margin to 1 |", "|---|---|---|---|---|---|---|---|---|---|"]
    ref = lim.net_ref or fg.net
    for (i, r, v, D, f, code, p), n, nr in zip(fg.per_current, fg.net, ref):
        rows.append(f"| {i * 1e6:g} | {f / 1e3:.0f} | {code} | {p * 1e6:.3f} | {n * 1e6:.3f} | {n / nr:.3f} | {D} |"
                    f" {v * 1e3:.0f} | {r:.3f} | {1 - r:+.3f} |")
    rows += ["", "| figure | model | limit | margin |", "|---|---|---|---|",
             f"| monitor power at {lim.i_max * 1e6:g} uA | {fg.power * 1e9:.1f} nW | {lim.power * 1e9:g} nW (spec) |"
             f" {(lim.power - fg.power) * 1e9:+.1f} nW |",
             f"| area | {fg.area:.4f} mm2 | {lim.area_mm2:g} mm2 | {lim.area_mm2 - fg.area:+.4f} mm2 |",
             f"| integrator peak | {fg.v_int_max * 1e3:.0f} mV | {M.V_INT_MAX * 1e3:.0f} mV |"
             f" {(M.V_INT_MAX - fg.v_int_max) * 1e3:+.0f} mV |",
             f"| linearity (fixed D) | {fg.linearity:.2f} %FS | {lim.linearity_pct:g} %FS |"
             f" {lim.linearity_pct - fg.linearity:+.2f} %FS |",
             f"| comparator offset sigma | {fg.comp_sigma * 1e3:.2f} mV | {lim.comp_sigma * 1e3:g} mV |"
             f" {(lim.comp_sigma - fg.comp_sigma) * 1e3:+.2f} mV |",
             f"| MPPT overhead at {lim.i_min * 1e6:g} uA | {fg.overhead * 100:.1f} % | {lim.overhead * 100:g} % |"
             f" {(lim.overhead - fg.overhead) * 100:+.1f} % |",
             f"| worst decision-error ratio | {fg.ratio:.3f} | {RATIO_TARGET} (choice), 1 (fails) |"
             f" {RATIO_TARGET - fg.ratio:+.3f} |"]
    return rows


def plot(res: SearchResult, seed_f, chosen_f, path, power_limit=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=90)
    o = np.argsort(res.F[:, 0])
    ax.plot(res.F[o, 0], res.F[o, 1] * 1e9, ".-", color="0.4", label="Pareto front (feasible)")
    ax.plot(seed_f[0], seed_f[1] * 1e9, "s", color="tab:orange", label="seed: hand Design()")
    ax.plot(chosen_f[0], chosen_f[1] * 1e9, "*", ms=13, color="tab:red", label="chosen (drawn values)")
    ax.axvline(RATIO_TARGET, ls=":", color="tab:red", lw=0.8, label=f"ratio target {RATIO_TARGET}")
    if power_limit:
        ax.axhline(power_limit * 1e9, ls="--", color="tab:blue", lw=0.8, label="spec power limit")
    ax.set_xlabel("worst decision-error ratio")
    ax.set_ylabel("monitor power at 40 uA (nW)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def _fmt_x(x):
    return ", ".join(f"{k}={v:.4g}" for k, v in x.items())


def write_md(path, res, bounds, seed_d, seed_fg, chosen_d, chosen_fg, lim, bench, params_path, pv):
    x = x_from(chosen_d)
    f_top = max(chosen_fg.per_current)[4]
    p_div = 4 * chosen_d.c_logic * chosen_d.v_store ** 2 * f_top
    seed_ok = all(g <= 0 for g in seed_fg.constraints(lim))
    lines = [
        "# Sizing search",
        "",
        "Generated by `make size` (`python -m ceripple.sizing`); numbers are the hand model's"
        " (`ceripple/model.py`), not simulation. `make size-verify` compares with ngspice.",
        "",
        "## Search",
        "",
        f"NSGA-II (pymoo), population {bench['pop']}, {bench['gen']} generations, seed {bench['seed']};"
        " the hand-model `Design()` is in the initial population.",
        "",
        "| variable | lower | upper | unit |", "|---|---|---|---|",
    ]
    for k, (lo, hi) in bounds.items():
        lines.append(f"| {k} | {lo:g} | {hi:g} | {VAR_UNITS.get(k, '')} |")
    lines += [
        "",
        f"C_SAMPLE = C_FLY1/{CS_REF_DIV} x cs_scale with cs_scale in [{CS_SCALE[0]}, {CS_SCALE[1]}]"
        f" (C_FLY1 = {seed_d.c_fly_tot / 3 * 1e12:.2f} pF: {seed_d.c_fly_tot / 3 / CS_REF_DIV * 1e12 * CS_SCALE[0]:.3f}"
        f" ... {seed_d.c_fly_tot / 3 / CS_REF_DIV * 1e12 * CS_SCALE[1]:.3f} pF); C_INT = C_SAMPLE/gain."
        f" Switch widths are on a {WIDTH_STEP} um grid (the converter optimum is cached per width pair)."
        " The divider D is not a search variable: `div_for` picks it per light level from"
        " v_int_target. The comparator input device keeps W/L = 4; its area is a variable.",
        "",
        "Objectives: (1) worst decision-error ratio (`decision_error`) over ISRC = "
        + ", ".join(f"{i * 1e6:g}" for i in lim.isrc) + " uA; (2) `monitor_power` at the"
        f" {lim.i_max * 1e6:g} uA operating point.",
        "",
        "Constraints (limits read from spec/ceripple.yaml): area; integrator output <= V_INT_MAX at"
        " every level (saturation = infeasible); linearity: V_int against delivered power over the"
        " light levels at one fixed D (the D chosen at the brightest level), largest deviation from"
        " a least-squares line in % of the largest V_int; comparator offset sigma"
        " (`comp_offset_sigma`, the comparator_offset_sigma row); MPPT overhead at the dimmest level;"
        f" net power P_store - P_monitor at every level at least {1 - NET_TOL:.0%} of the hand design's"
        " (without it the search skews the switch widths so that best_setting picks a lower f_sw,"
        " giving away ~8 % of delivered power to save ~20 nW of divider power)."
        " Monitor power against its 60 nW row is an objective and is reported, not constrained.",
        "",
        "## Run",
        "",
        f"- wall time {bench['wall']:.1f} s on {bench['workers']} worker(s); {bench['n_evals']} design evaluations",
        f"- model evaluations/s (monitor figures on cached converter optima): {bench['evals_per_s']:.0f};"
        f" end to end incl. converter optima: {bench['evals_per_s_total']:.1f}/s",
        f"- converter optima computed: {bench['conv_computed']} best_setting calls in {bench['conv_s']:.1f} s",
        f"- converged at generation {bench['conv_gen']} ({bench['conv_evals']} evaluations):"
        f" after it neither hypervolume nor a best objective moved by > {CONVERGE_TOL:.0%}",
        f"- final front: {len(res.F)} feasible non-dominated points",
        "",
        "![front](sizing_pareto.png)",
        "",
        "## Chosen point",
        "",
        f"Rule: the lowest monitor power among front points with worst decision-error ratio <= {RATIO_TARGET}"
        " (30 % of the error budget kept for what the hand model leaves out: the comparator's real"
        " offset distribution, OTA settling, kickback across corners). It is then snapped to drawn"
        " values (capacitor sides on a 0.5 um grid, widths 0.01 um) and re-evaluated; the figures"
        " below are those of the drawn design.",
        "",
        f"- variables: {_fmt_x(x)}",
        f"- C_SAMPLE {chosen_d.c_sample * 1e12:.3f} pF, C_INT {chosen_d.c_int * 1e12:.3f} pF (gain {chosen_d.gain:.3f}),"
        f" switch units n {chosen_d.w_n_unit:g} um / p {chosen_d.w_p_unit:g} um, OTA bias {chosen_d.i_bias_ota * 1e9:.2f} nA,"
        f" comparator pair {chosen_d.comp_w_in:.1f}/{chosen_d.comp_l_in:.2f} um",
        f"- params written to `{params_path}`: " + " ".join(f"{k}={v:g}" for k, v in pv.items()),
        "- the comparator pair size is not a params.spice name: netlist/comparator.spice must take it by hand.",
        "",
    ]
    lines += report_figs(chosen_fg, lim)
    lines += ["", "## Seed (hand-model Design())", "",
              f"Seed figures: ratio {seed_fg.ratio:.3f}, power {seed_fg.power * 1e9:.1f} nW;"
              f" {'feasible' if seed_ok else 'infeasible: ' + ', '.join(n for n, g in zip(CONSTRAINT_NAMES, seed_fg.constraints(lim)) if g > 0)}.",
              ""]
    lines += report_figs(seed_fg, lim)
    lines += ["", "## Model notes", "",
              "- The model gives the comparator input area no cost except offset: area() does not count it"
              " and comp_e_dec/comp_kick are fixed, so a larger pair is free in the model; the upper bound"
              " (400 um^2) is what stops it. The kickback bench should be re-run at the chosen size.",
              f"- Monitor power at {lim.i_max * 1e6:g} uA is dominated by the divider, 4 c_logic V^2 f_sw ="
              f" {p_div * 1e9:.1f} nW at the {f_top / 1e3:.0f} kHz best_setting picks, which no monitor variable"
              f" changes; with the OTA at its lowest bias the model's floor is {chosen_fg.power * 1e9:.1f} nW against"
              f" the {lim.power * 1e9:g} nW limit"
              + (" (not met: a lower f_sw at full light, a smaller c_logic or a divider clocked from a"
                 " slower phase is needed)." if chosen_fg.power > lim.power else "."),
              "- The front is narrow in power for the same reason: the OTA bias is the only power lever"
              " and it sits at its lower bound; the spread is in the decision-error ratio.",
              ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


# ------------------------------------------------------------------------------ verify
EFF_BENCH = ROOT / "benches" / "tb_scbc_efficiency.spice"
# allowed model-vs-simulation disagreement: the hand model lumps R_on per switch and ignores
# the drivers' short-circuit current, so 15 % on power and 0.07 on efficiency are the tolerance
# the hand analysis claims for it
TOL_POWER_REL = 0.15
TOL_EFF_ABS = 0.07
TOL_VIN_ABS = 0.02


def verify(d: M.Design, lim: Limits, pv: dict, cache: ConverterCache, log=print, workers=2) -> int:
    """Simulate the chosen point where benches exist; returns the number of figures outside tolerance."""
    import shutil
    from ceripple import spice
    log("\nverify: model vs simulation for the chosen point (tt/27)")
    nd = BUILD / "sizing" / "netlist"
    nd.mkdir(parents=True, exist_ok=True)
    for f in (ROOT / "netlist").glob("*.spice"):
        if f.name != "params.spice":
            shutil.copy(f, nd / f.name)
    write_params(d, nd / "params.spice", div_log2=pv.get("DIV_LOG2"))
    bad = 0
    spec = specfile.load()
    currents = sorted(set(_row(spec, "scbc_eff_conv")["conditions"]["ISRC"]) | {lim.i_min})
    if not EFF_BENCH.is_file():
        log("  scbc efficiency / delivered power: not yet simulated (no benches/tb_scbc_efficiency.spice)")
    else:
        jobs, ops = [], []
        for i in currents:
            op = cache.get(d, i)
            ops.append(op)
            jobs.append(spice.Job(bench=EFF_BENCH, params={"ISRC": i, "FSW": float(op.f), "CODE": op.code},
                                  netlist_dir=nd, tag="sizing-verify", pdk=spec["pdk"]))
        # each run is bounded by the bench's step budget and CPU backstop, not by wall-clock seconds
        log(f"  running {len(jobs)} tb_scbc_efficiency jobs on {workers} worker(s)")
        try:
            results = spice.run_many(jobs, workers=workers)
        except spice.SpiceError as e:
            log(f"  scbc efficiency: simulation failed: {e}")
            return 1
        log(f"  {'ISRC':>6} {'figure':>14} {'model':>10} {'sim':>10} {'diff':>9} {'allowed':>9}")
        for op, r in zip(ops, results):
            if r.error:
                log(f"  {op.iph * 1e6:5g}u  simulation failed: {r.error}")
                bad += 1
                continue
            m = r.metrics
            rows = [("P_store uW", float(op.p_store) * 1e6, m.get("scbc_pout", math.nan) * 1e6, "rel", TOL_POWER_REL),
                    ("eff_conv", float(op.eff_conv), m.get("scbc_eff_conv", math.nan), "abs", TOL_EFF_ABS),
                    ("eff_e2e", float(op.eff_e2e), m.get("scbc_eff_e2e", math.nan), "abs", TOL_EFF_ABS),
                    ("V_in V", float(op.vin), m.get("scbc_vin", math.nan), "abs", TOL_VIN_ABS)]
            for name, mv, sv, kind, tol in rows:
                diff = (sv - mv) / mv if kind == "rel" and mv else sv - mv
                ok = abs(diff) <= tol
                bad += not ok
                dtxt = f"{diff:+.1%}" if kind == "rel" else f"{diff:+.3f}"
                ttxt = f"{tol:.0%}" if kind == "rel" else f"{tol:.3f}"
                log(f"  {op.iph * 1e6:5g}u {name:>14} {mv:10.4g} {sv:10.4g} {dtxt:>9} {ttxt:>9}"
                    f"  {'ok' if ok else 'OUTSIDE'}")
    for fig, bench in (("decision error ratio", "tb_ceripple_decision"), ("monitor power", "tb_ceripple_power"),
                       ("linearity", "tb_monitor_transfer"), ("CDS residual", "tb_monitor_cds")):
        if not (ROOT / "benches" / f"{bench}.spice").is_file():
            log(f"  {fig}: not yet simulated (no benches/{bench}.spice)")
        else:
            log(f"  {fig}: bench {bench} exists; run `make sim` with the chosen params (not compared here)")
    log("  comparator offset: benches/tb_comparator_offset.spice sizes the pair in netlist/comparator.spice,"
        " not from params.spice, so it does not see the chosen size: not compared")
    log(f"verify: {bad} figure(s) outside the allowed disagreement")
    return bad


# ------------------------------------------------------------------------------ main
def run_sizing(pop=40, gen=25, seed=1, workers=2, bound_overrides=None, spec=None, log=print,
               limit_overrides=None):
    spec = spec or specfile.load()
    lim = limits_from_spec(spec)
    for k, v in (limit_overrides or {}).items():
        setattr(lim, k, v)
    bounds = ceripple_bounds(lim, bound_overrides)
    base = M.Design(v_store=lim.v_store)
    cache = ConverterCache(workers)
    stats = {}
    seed_x = x_from(base)
    seed_fg = figures(design_from(seed_x, base), lim, cache)
    lim.net_ref = seed_fg.net
    t0 = time.time()
    res = search(make_evaluator(lim, base, cache, stats), bounds, 2, len(CONSTRAINT_NAMES), pop=pop,
                 gen=gen, seed=seed, seeds=[seed_x], hv_ref=HV_REF, log=log)
    wall = time.time() - t0
    xs = [dict(res.fixed, **dict(zip(res.names, row))) for row in res.X]
    # choose on the drawn (snapped) designs: snapping C_SAMPLE/C_INT to the 0.5 um grid moves
    # the ratio by a few %, enough to cross the target
    snapped = [drawn(design_from(x, base))["design"] for x in xs]
    sf = [figures(d, lim, cache) for d in snapped]
    k = choose([(f.ratio, f.power) for f in sf], [all(g <= 0 for g in f.constraints(lim)) for f in sf])
    chosen = snapped[k]
    bench = {"pop": pop, "gen": gen, "seed": seed, "workers": workers, "wall": wall, "n_evals": res.n_evals,
             "evals_per_s": stats["n"] / max(stats["model_s"], 1e-9),
             "evals_per_s_total": res.n_evals / max(wall, 1e-9),
             "conv_computed": cache.computed, "conv_s": cache.seconds,
             "conv_gen": res.converged_gen, "conv_evals": res.converged_evals}
    return {"res": res, "lim": lim, "bounds": bounds, "base": base, "cache": cache, "chosen": chosen,
            "chosen_fg": sf[k], "seed_fg": seed_fg,
            "bench": bench}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ceripple.sizing", description=__doc__.splitlines()[0])
    ap.add_argument("--pop", type=int, default=40)
    ap.add_argument("--gen", type=int, default=25)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--workers", type=int, default=2, help="processes for the converter optima")
    ap.add_argument("--bound", action="append", default=[], metavar="NAME=LO,HI",
                    help="override a search bound (repeatable)")
    ap.add_argument("--out", default=str(ROOT / "netlist" / "params.spice"), help="params file to write")
    ap.add_argument("--docs", default=str(ROOT / "docs"), help="where sizing.md and sizing_pareto.png go")
    ap.add_argument("--verify", action="store_true", help="simulate the chosen point and compare")
    a = ap.parse_args(argv)
    saved = BUILD / "sizing" / "chosen.json"
    if a.verify and saved.is_file():
        # verify the point the last `make size` chose; re-searching would take minutes and
        # could rewrite the params file the other benches use
        try:
            lim = limits_from_spec(specfile.load())
        except (SizingError, specfile.SpecError) as e:
            print(f"sizing: {e}", file=sys.stderr)
            return 2
        j = json.loads(saved.read_text())
        d = M.Design(**j["design"])
        cache = ConverterCache(a.workers)
        fg = figures(d, lim, cache)
        print(f"verify: chosen point from {saved}: ratio {fg.ratio:.3f}  power {fg.power * 1e9:.1f} nW")
        verify(d, lim, j["params"], cache, workers=a.workers)
        return 0
    try:
        overrides = dict(parse_bound(b) for b in a.bound)
        if a.pop < 4 or a.gen < 1:
            raise BoundError("--pop must be >= 4 and --gen >= 1")
        r = run_sizing(a.pop, a.gen, a.seed, a.workers, overrides)
    except SizingError as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 2
    except specfile.SpecError as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 2
    res, lim, b, fg, sfg = r["res"], r["lim"], r["bench"], r["chosen_fg"], r["seed_fg"]
    print(f"\nbenchmark: {b['n_evals']} design evaluations in {b['wall']:.1f} s;"
          f" model evals/s {b['evals_per_s']:.0f} (on cached converter optima),"
          f" {b['evals_per_s_total']:.1f}/s end to end; {b['conv_computed']} best_setting calls"
          f" ({b['conv_s']:.1f} s); converged at generation {b['conv_gen']} ({b['conv_evals']} evaluations)")
    pv = write_params(r["chosen"], a.out)
    print(f"chosen: ratio {fg.ratio:.3f}  power {fg.power * 1e9:.1f} nW  area {fg.area:.4f} mm2"
          f"  -> {a.out}")
    print(f"seed:   ratio {sfg.ratio:.3f}  power {sfg.power * 1e9:.1f} nW")
    docs = Path(a.docs)
    plot(res, (sfg.ratio, sfg.power), (fg.ratio, fg.power), docs / "sizing_pareto.png", lim.power)
    write_md(docs / "sizing.md", res, r["bounds"], r["base"], sfg, r["chosen"], fg, lim, b, a.out, pv)
    out = BUILD / "sizing"
    out.mkdir(parents=True, exist_ok=True)
    (out / "chosen.json").write_text(json.dumps({"design": asdict(r["chosen"]), "params": pv,
                                                 "bench": b}, indent=1, default=float))
    if any(g > 0 for g in fg.constraints(lim)):
        print("sizing: the chosen point violates a constraint after snapping to drawn values", file=sys.stderr)
        return 2
    if a.verify:
        verify(r["chosen"], lim, pv, r["cache"], workers=a.workers)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
