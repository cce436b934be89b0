"""Run the spec table's benches (``ceripple sim``): expand rows into runs, share identical runs
between rows, run them in parallel, reduce each row per corner and write build/results/<view>/."""
from __future__ import annotations

import itertools
import json
import math
import shutil
import statistics
import sys
import time
from pathlib import Path

import numpy as np

from ceripple import datasheet, faults, specfile, spice, unmet
from ceripple.spice import BUILD, ROOT

RESULTS = BUILD / "results"
FORMS = ("short", "full")
MC_SEED_BASE = 1000   # seeds are MC_SEED_BASE + i, recorded with every result


def results_dir(view: str, form: str = "short") -> Path:
    """build/results/<form>/<view>: the short (make test) and full (make signoff) runs never overwrite
    each other, so each form's committed datasheet is written from a run of that form only."""
    if form not in FORMS:
        raise specfile.SpecError(f"unknown form '{form}' (one of {', '.join(FORMS)})")
    return RESULTS / form / view


def _grid(d: dict) -> list[dict]:
    keys = list(d)
    return [dict(zip(keys, vals)) for vals in itertools.product(*(d[k] for k in keys))]


def _kb(isrc, fsw, delta):
    from ceripple import decision   # runs the stand-in calibration only when a row asks for it
    return decision.kb(isrc, fsw, delta)


def _derive(expr_map: dict, p: dict) -> dict:
    out = dict(p)
    for k, expr in (expr_map or {}).items():
        try:  # spec-owned arithmetic on the row's own condition names (and the decision calibration)
            out[k] = float(eval(expr, {"__builtins__": {"min": min, "max": max, "round": round}, "kb": _kb},
                                dict(out)))
        except Exception as e:
            raise specfile.SpecError(f"derived {k} = '{expr}' cannot be evaluated: {e}")
    return out


def plant_of(row: dict, form: str) -> str:
    """The derivation a row's runs use in `form`: `short_plant:` in the CI form where the row has one
    (e.g. the sequencer's D = 8 divider), else `plant:`."""
    if form == "short" and "short_plant" in row:
        return row["short_plant"] or ""
    return row.get("plant", "") or ""


def _job(row, c, t, p, view, seed, pdk=spice.DEFAULT_PDK, form="full") -> spice.Job:
    """One run of a row; a planted derivation is applied by the runner in the run's own folder."""
    return spice.Job(bench=ROOT / "benches" / f"{row['bench']}.spice", corner=c, temp=t, params=p,
                     view=view, seed=seed, plant=plant_of(row, form), pdk=pdk)


def view_corners(row: dict, view: str = "schematic") -> list[str]:
    """The corners a row runs at on `view`: all of the row's on the schematic; on the extracted view the
    row's `pex: {corners}` where it names them (an extracted run costs several schematic runs)."""
    if view != "schematic" and "corners" in specfile.pex_subset(row):
        return list(row["pex"]["corners"])
    return list(row["corners"])


def row_plan(row: dict, form: str, corners_override=None, skip=frozenset(), derive=True, view="schematic"):
    """[(corner, temp, seed, cond, [tune-point params...])] for one row.  Both forms run every corner of
    the row; the short form may run fewer conditions (`short:`) and Monte Carlo seeds (`short_seeds`).
    On the extracted view a row's `pex:` (corners, conditions: a subset of the schematic's) replaces
    both in either form. `skip`: {(row, corner): conditions or None} not run (spec/unmet.yaml entries
    with ci: false, in the short form; an entry covers only the conditions it lists, the others still
    run). derive=False: the plan's runs without their derived parameters (the checker's; a derivation
    may calibrate by simulation)."""
    conds = row.get("conditions") or {}
    if form == "short" and "short" in row:
        conds = row["short"]
    if view != "schematic" and "conditions" in specfile.pex_subset(row):
        conds = row["pex"]["conditions"]
    corners = view_corners(row, view)
    if corners_override:
        corners = [c for c in corners if override_selects(corners_override, c)]
    mc = row.get("mc") or {}
    plan = []
    for cs in corners:
        c, t = specfile.parse_corner(cs)
        seeds = [None]
        if mc:
            n = mc.get("short_seeds" if form == "short" else "seeds", 0)
            if cs in mc.get("corners", []) and n:
                seeds = [MC_SEED_BASE + i for i in range(n)]
        for cond in _grid(conds) if conds else [{}]:
            if skip and unmet.skipped(skip, row["name"], cs, cond):
                continue
            tune = row.get("tune")
            grid = (tune.get("short_grid", tune["grid"]) if form == "short" else tune["grid"]) if tune else {}
            if tune and view != "schematic" and "grid" in specfile.pex_subset(row):
                grid = row["pex"]["grid"]    # the extracted view's tune points (a subset of the grid)
            points = ([] if not derive else
                      [_derive(tune.get("derived"), {**cond, **g}) for g in _grid(grid)] if tune
                      else [_derive(row.get("derived"), cond)])
            for seed in seeds:
                plan.append((cs, c, t, seed, cond, points))
    return plan


def override_selects(override, cs: str) -> bool:
    """Whether a --corners item list selects the row corner `cs` ('tt/27'): an item names a process
    corner (tt) or a corner with its temperature (tt/27)."""
    return specfile.parse_corner(cs)[0] in override or cs in override


def _figure(row: dict, p: dict, metric: str) -> float:
    """One run's METRIC `metric` as a finite float; else ValueError naming the run."""
    m = p.get("metrics")
    if not isinstance(m, dict) or metric not in m:
        raise ValueError(f"{row['name']}: the run at {p.get('cond')} seed={p.get('seed')} printed no METRIC {metric}")
    v = m[metric]
    if not specfile.is_figure(v):
        raise ValueError(f"{row['name']}: non-finite METRIC {metric} = {v} at {p.get('cond')} seed={p.get('seed')}"
                         f" (a figure that is not a number is an error, never a pass)")
    return float(v)


def reduce_row(row: dict, per_point: list[dict]) -> dict:
    """per_point: [{cond, seed, metrics}] of one corner -> value, mc stats, detail. Every figure must be
    finite; a two-sided limit reduces to the worse of its two extremes (both recorded in `sides`)."""
    metric = row.get("metric", row["name"])
    scale = row.get("scale", 1.0)
    if not per_point:
        raise ValueError(f"{row['name']}: no run gave a figure")
    if "fit" in row:
        return _reduce_fit(row, per_point)
    vals = []
    for p in per_point:
        v = _figure(row, p, metric) * scale
        vals.append(abs(v) if row.get("abs") else v)
    out = {}
    seeds = [p for p in per_point if p["seed"] is not None]
    if seeds:
        raw = [_figure(row, p, metric) * scale for p in seeds]
        out["mc"] = {"n": len(raw), "mean": statistics.fmean(raw),
                     "sigma": statistics.stdev(raw) if len(raw) > 1 else 0.0,
                     "worst": max(raw, key=abs), "seeds": [p["seed"] for p in seeds]}
    if row.get("reduce") == "sigma":
        if len(seeds) < 2:
            raise ValueError(f"{row['name']}: reduce: sigma needs at least two Monte Carlo seeds, got {len(seeds)}")
        out["value"] = out["mc"]["sigma"]
    else:
        out["value"] = specfile.worst(row, vals)
        if "maximum" in row["spec"] and "minimum" in row["spec"]:
            out["sides"] = {"min": min(vals), "max": max(vals)}
    return out


def _reduce_fit(row: dict, per_point: list[dict]) -> dict:
    """The largest deviation (%FS of the span of y) from a straight-line fit of y against x, and the
    line's slope (the checker holds it to the row's fit: min_slope). Fit rows take no seeds, scale or abs
    (specfile refuses them); a seeded point here is refused rather than dropped."""
    fit = row["fit"]
    seeded = [p for p in per_point if p.get("seed") is not None]
    if seeded:
        raise ValueError(f"{row['name']}: a straight-line fit is over the nominal runs; got a Monte Carlo "
                         f"seed ({seeded[0]['seed']})")
    x = np.array([_figure(row, p, fit["x"]) for p in per_point])
    y = np.array([_figure(row, p, fit["y"]) for p in per_point])
    if len(x) < 3:
        raise ValueError(f"{row['name']}: straight-line fit needs >= 3 points, got {len(x)}")
    if np.ptp(x) == 0:
        raise ValueError(f"{row['name']}: straight-line fit needs more than one {fit['x']}, got {x[0]:g} at every point")
    a, b = np.polyfit(x, y, 1)
    fs = float(np.ptp(y))
    if fs == 0:
        # a flat transfer has no full scale to measure against: it deviates nothing and carries nothing;
        # its slope (0) fails min_slope in the checker
        dev = np.zeros_like(y)
    else:
        dev = np.abs(y - (a * x + b)) / fs * 100
    return {"value": float(dev.max()), "fit": {"slope": float(a), "offset": float(b), "fs": fs,
            "min_slope": fit.get("min_slope"), "x": x.tolist(), "y": y.tolist(), "dev_pct": dev.tolist()}}


def slope_fault(row: dict, fit: dict) -> str | None:
    """None when a fit row's transfer (reduce_row's `fit`) rises with the sign of its min_slope and at least
    its magnitude; else why (flat: y does not move at all, its fitted slope is rounding noise)."""
    floor, slope = row["fit"]["min_slope"], fit["slope"]
    flat = fit.get("fs") == 0 or slope == 0
    if flat or not math.isfinite(slope) or slope * floor <= 0 or abs(slope) < abs(floor):
        return (f"transfer slope {slope:.4g} against the floor {floor:.4g} (fit: min_slope, same sign, at least as "
                f"steep): {'flat' if flat else 'inverted' if slope * floor < 0 else 'too shallow'}")
    return None


def _pick_tuned(row, results) -> tuple[object | None, list[str]]:
    """(the tune point with the largest `by`, [why each other point gave no figure]). A tune point that
    errored is an error of the row: the best of the rest is no figure of the whole grid."""
    by = row["tune"]["by"]
    errs, ok = [], []
    for r in results:
        if r.error is not None:
            errs.append(f"tune point {r.job['params']}: {r.error}")
        elif not specfile.is_figure(r.metrics.get(by)):
            errs.append(f"tune point {r.job['params']}: METRIC {by} missing or not finite ({r.metrics.get(by)})")
        else:
            ok.append(r)
    if errs or not ok:
        return None, errs or ["no tune point gave a figure"]
    return max(ok, key=lambda r: r.metrics[by]), []


def run_rows(rows, form="short", view="schematic", corners=None, jobs=None, log=print, record_times=True,
             skip=frozenset(), pdk=spice.DEFAULT_PDK, outdir=None):
    """Run the rows' benches; returns {row name: result dict}, written to build/results/<form>/<view>/
    (or `outdir`: the planted-fault check's own runs, which never write a row's result of the batch).
    A run that gives no figure is recorded in its row's errors (the checker's verdict), not raised."""
    from ceripple import pybench
    plans, jobmap, order = {}, {}, []
    for row in rows:
        if row["bench"].startswith(("py:", "signoff:")):
            continue
        plans[row["name"]] = row_plan(row, form, corners, skip, view=view)
        for cs, c, t, seed, cond, points in plans[row["name"]]:
            for p in points:
                job = _job(row, c, t, p, view, seed, pdk, form)
                if job.key() not in jobmap:
                    jobmap[job.key()] = job
                    order.append(job)
    # longest first (the bench's reference CPU seconds, *@ cpu:, is the cost hint): the long monitor runs
    # start at once and the short ones fill the other core, so the batch ends near total CPU / workers
    order.sort(key=lambda j: -j.cost())
    done = {}
    t0 = time.time()
    head = datasheet.git_head()

    def progress(r):
        done[len(done)] = r
        state = "ERROR " + r.error if r.error else " ".join(f"{k}={v:.4g}" for k, v in r.metrics.items())
        st = r.stats
        log(f"[{len(done)}/{len(order)}] {r.job['bench']} {r.job['corner']}/{r.job['temp']:g} "
            f"{r.job['params']} seed={r.job['seed']} {st.get('cpu_s', 0):.1f} CPU-s "
            f"{st.get('accepted', '-')} pts {state}")

    results = spice.run_many(order, workers=jobs, progress=progress) if order else []
    bykey = {j.key(): r for j, r in zip(order, results)}
    out = {}
    outdir = Path(outdir) if outdir is not None else results_dir(view, form)
    outdir.mkdir(parents=True, exist_ok=True)
    for row in rows:
        name = row["name"]
        if row["bench"].startswith(("py:", "signoff:")):
            res = pybench.run(row, view) or {"row": name, "view": view, "corners": {}, "errors": []}
            res["form"] = form
        else:
            res = {"row": name, "view": view, "form": form, "corners": {}, "errors": []}
            by_corner: dict[str, list] = {}
            for cs, c, t, seed, cond, points in plans[name]:
                rs = [bykey[_job(row, c, t, p, view, seed, pdk, form).key()] for p in points]
                if row.get("tune"):
                    r, errs = _pick_tuned(row, rs)
                else:
                    r, errs = rs[0], ([rs[0].error] if rs[0].error else [])
                if errs:
                    # every errored run is the row's error at its condition (a tune grid with one good
                    # point and eight errored ones is not measured)
                    res["errors"] += [f"{cs} {cond} seed={seed}: {e}" for e in errs]
                    continue
                by_corner.setdefault(cs, []).append({"cond": cond, "seed": seed, "metrics": r.metrics,
                                                     "params": r.job["params"], "wall": r.wall,
                                                     "stats": r.stats})
            for cs, pts in by_corner.items():
                try:
                    red = reduce_row(row, pts)
                except (ValueError, KeyError) as e:
                    res["errors"].append(f"{cs}: {e}")
                    continue
                res["corners"][cs] = {**red, "points": pts}
        res["started"], res["time"] = t0, time.time()   # the checker holds both to the sources' age
        res["commit"] = head                            # what the datasheet names as its source
        (outdir / f"{name}.json").write_text(json.dumps(res, indent=1, default=float))
        out[name] = res
    summary = cost_summary(results)
    if record_times:
        (BUILD / "times.json").write_text(json.dumps(summary, indent=1))
    log(f"ran {len(order)} simulations in {time.time() - t0:.0f} s on {jobs or spice.nproc()} workers, "
        f"{sum(s['cpu_s'] for s in summary.values()):.0f} CPU-s in all")
    return out


def cost_summary(results) -> dict:
    """Per bench: runs, errored runs, CPU seconds (total, longest), accepted time points (total, most),
    and the most CPU a run used as a fraction of its backstop (a benchmark to watch, not a verdict)."""
    out = {}
    for r in results:
        st = r.stats or {}
        s = out.setdefault(r.job["bench"], {"runs": 0, "errors": 0, "cpu_s": 0.0, "cpu_max_s": 0.0,
                                            "points": 0, "points_max": 0, "backstop_used": 0.0})
        s["runs"] += 1
        s["errors"] += bool(r.error)
        cpu = float(st.get("cpu_s", 0.0))
        s["cpu_s"] += cpu
        s["cpu_max_s"] = max(s["cpu_max_s"], cpu)
        s["points"] += int(st.get("accepted", 0))
        s["points_max"] = max(s["points_max"], int(st.get("accepted", 0)))
        if st.get("cpu_limit_s"):
            s["backstop_used"] = max(s["backstop_used"], cpu / st["cpu_limit_s"])
    return out


def select(spec, cell=None, only=None):
    rows = spec["parameters"]
    if cell:
        rows = [r for r in rows if r["cell"] == cell]
    if only:
        missing = set(only) - {r["name"] for r in rows}
        if missing:
            raise specfile.SpecError(f"no spec row named {', '.join(sorted(missing))}")
        rows = [r for r in rows if r["name"] in only]
    return rows


def _has_view(row: dict, view: str) -> bool:
    """A row runs on an extracted view only if every cell its bench uses has one and no schematic-only
    derivation is needed; otherwise it is said why (and it stays NOT MEASURED in that view)."""
    if row["bench"].startswith(("py:", "signoff:")):
        return False
    if row.get("pex") is False:
        print(f"sim: {row['name']}: pex: false in the spec -> not run on {view}")
        return False
    if row.get("plant") or row.get("short_plant"):
        print(f"sim: {row['name']}: needs derivation {row.get('plant') or row.get('short_plant')} (schematic only) -> not run on {view}")
        return False
    text = (ROOT / "benches" / f"{row['bench']}.spice").read_text()
    missing = [c for c in spice.cells_of(text) if not spice.view_file(c, view).is_file()]
    if missing:
        print(f"sim: {row['name']}: no {view} view of {', '.join(missing)} (make pex) -> not run on {view}")
        return False
    inner = spice.inner_subckts_used(text)
    if inner:
        # an extraction holds the cell's own subcircuit only, flattened: a bench that drives a part of
        # a cell (monitor_core on a replayed sequence) has no extracted view of that part
        print(f"sim: {row['name']}: the bench instantiates {', '.join(inner)}, a part of a cell that the "
              f"{view} view (one flat subcircuit per cell) does not hold -> not run on {view}")
        return False
    if view == "pex":
        # an extracted netlist made from other sources than today's layout/ and netlist/ is refused
        from ceripple import provenance
        stale = [r for r in (provenance.pex_stale_reason(c) for c in spice.cells_of(text)) if r]
        if stale:
            print(f"sim: {row['name']}: {stale[0]} -> not run on {view}")
            return False
    return True


def _select_corners(rows: list[dict], override: list[str]) -> list[dict]:
    """The rows a --corners override selects a corner of. Each item (a process corner such as ss, or a
    corner such as ss/-20) must select a corner of some selected row, else a one-line error naming the
    corners expected; a row none of whose corners is selected is not run (its result is not rewritten)."""
    have = list(dict.fromkeys(cs for r in rows for cs in r["corners"]))
    expected = (f"the selected rows' corners are {' '.join(have)} (give process corners "
                f"{','.join(dict.fromkeys(specfile.parse_corner(c)[0] for c in have))} or corners as written there)")
    if not override or any(not c for c in override):
        raise specfile.SpecError(f"--corners '{','.join(override)}' has an empty item: {expected}")
    for item in override:
        if not any(override_selects([item], cs) for cs in have):
            raise specfile.SpecError(f"--corners {item} selects no corner: {expected}")
    keep = [r for r in rows if any(override_selects(override, cs) for cs in r["corners"])]
    for r in rows:
        if r not in keep:
            print(f"sim: {r['name']}: none of its corners ({' '.join(r['corners'])}) is among --corners "
                  f"{','.join(override)} -> not run")
    return keep


def main(a) -> int:
    """Exit 0 when every selected row has its result written (a run that gave no figure is in the row's
    errors: the checker's verdict); 2 on bad input (spec, kit, ngspice, bench); 4 when no bench ran."""
    try:
        spec = specfile.load(a.spec)
        spice.pdk_root(spec["pdk"])
        spice.ngspice_bin()
        skip = {}
        if a.form == "short":
            skip = unmet.not_in_ci(unmet.load(None, spec))
        rows = select(spec, a.cell, a.only)
        corners = None
        if a.corners is not None:
            corners = [c.strip() for c in a.corners.split(",")]
            rows = _select_corners(rows, corners)
        for r in rows:
            if not r["bench"].startswith(("py:", "signoff:")) and not (ROOT / "benches" / f"{r['bench']}.spice").is_file():
                raise specfile.SpecError(f"row {r['name']}: bench benches/{r['bench']}.spice does not exist")
        for (name, cs), conds in sorted(skip.items()):
            if any(r["name"] == name for r in rows):
                which = "" if not conds else " at " + ", ".join(f"{k}={'/'.join(f'{v:g}' for v in vs)}" for k, vs in conds.items())
                print(f"sim: {name} {cs}{which}: not run in the short form (spec/unmet.yaml, ci: false)")
        if a.view != "schematic":
            rows = [r for r in rows if _has_view(r, a.view)]
        if not (a.cell or a.only or corners):
            # a whole-table run: no result of an earlier run may stand in for a row this run did not give
            shutil.rmtree(results_dir(a.view, a.form), ignore_errors=True)
            if a.view == "schematic":
                # the planted faults share the batch (and the cores); tests/test_planted.py compares them
                rows = rows + faults.fault_rows(spec)
        out = run_rows(rows, a.form, a.view, corners, a.jobs, skip=skip, pdk=spec["pdk"])
    except (spice.SpiceError, specfile.SpecError, faults.FaultError) as e:
        print(f"ceripple sim: {e}", file=sys.stderr)
        return 2
    for n, r in out.items():
        for e in r.get("errors", []):
            print(f"ceripple sim: {n}: {e} (recorded: the checker reports it)", file=sys.stderr)
    benches = {r["name"] for r in rows if not r["bench"].startswith(("py:", "signoff:"))}
    if benches and not any(out[n]["corners"] or out[n].get("errors") for n in benches if n in out):
        print("ceripple sim: no bench ran (no row gave a figure or an error)", file=sys.stderr)
        return 4
    return 0
