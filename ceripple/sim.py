"""Run the spec table's benches (``ceripple sim``): expand rows into runs, share identical runs
between rows, run them in parallel, reduce each row per corner and write build/results/<view>/."""
from __future__ import annotations

import itertools
import json
import shutil
import statistics
import sys
import time
from pathlib import Path

import numpy as np

from ceripple import faults, specfile, spice
from ceripple.spice import BUILD, ROOT

RESULTS = BUILD / "results"
FORMS = ("short", "full")
MC_SEED_BASE = 1000   # seeds are MC_SEED_BASE + i, recorded with every result


def results_dir(view: str, form: str = "short") -> Path:
    """build/results/<form>/<view>: the short (make test) and full (make signoff) runs never overwrite
    each other, so the tracked datasheet can only be written from a full run."""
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


def row_plan(row: dict, form: str, corners_override=None, skip=frozenset()):
    """[(corner, temp, seed, cond, [tune-point params...])] for one row.  Both forms run every corner of
    the row; the short form may run fewer conditions (`short:`) and Monte Carlo seeds (`short_seeds`).
    `skip`: (row, corner) pairs not run (spec/unmet.yaml entries with ci: false, in the short form)."""
    conds = row.get("conditions") or {}
    if form == "short" and "short" in row:
        conds = row["short"]
    corners = [cs for cs in row["corners"] if (row["name"], cs) not in skip]
    if corners_override:
        corners = [c for c in corners if specfile.parse_corner(c)[0] in corners_override]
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
            tune = row.get("tune")
            grid = (tune.get("short_grid", tune["grid"]) if form == "short" else tune["grid"]) if tune else {}
            points = ([_derive(tune.get("derived"), {**cond, **g}) for g in _grid(grid)] if tune
                      else [_derive(row.get("derived"), cond)])
            for seed in seeds:
                plan.append((cs, c, t, seed, cond, points))
    return plan


def reduce_row(row: dict, per_point: list[dict]) -> dict:
    """per_point: [{cond, seed, metrics}] of one corner -> value, mc stats, detail."""
    metric = row.get("metric", row["name"])
    scale = row.get("scale", 1.0)
    if "fit" in row:
        pts = [p for p in per_point if p["seed"] is None]
        x = np.array([p["metrics"][row["fit"]["x"]] for p in pts])
        y = np.array([p["metrics"][row["fit"]["y"]] for p in pts])
        if len(x) < 3:
            raise ValueError(f"{row['name']}: straight-line fit needs >= 3 points, got {len(x)}")
        a, b = np.polyfit(x, y, 1)
        fs = float(np.max(np.abs(y)) if np.ptp(y) == 0 else np.ptp(y))
        dev = np.abs(y - (a * x + b)) / fs * 100
        return {"value": float(dev.max()), "fit": {"slope": a, "offset": b, "fs": fs,
                "x": x.tolist(), "y": y.tolist(), "dev_pct": dev.tolist()}}
    vals = []
    for p in per_point:
        if metric not in p["metrics"]:
            raise ValueError(f"{row['name']}: bench printed no METRIC {metric}")
        v = p["metrics"][metric] * scale
        vals.append(abs(v) if row.get("abs") else v)
    out = {}
    seeds = [p for p in per_point if p["seed"] is not None]
    if seeds:
        raw = [p["metrics"][metric] * scale for p in seeds]
        out["mc"] = {"n": len(raw), "mean": statistics.fmean(raw),
                     "sigma": statistics.stdev(raw) if len(raw) > 1 else 0.0,
                     "worst": max(raw, key=abs), "seeds": [p["seed"] for p in seeds]}
    if row.get("reduce") == "sigma":
        if not seeds:
            raise ValueError(f"{row['name']}: reduce: sigma needs Monte Carlo seeds")
        out["value"] = out["mc"]["sigma"]
    else:
        out["value"] = max(vals) if specfile.worst_is_max(row) else min(vals)
    return out


def _pick_tuned(row, results):
    by = row["tune"]["by"]
    ok = [r for r in results if r.error is None and by in r.metrics]
    if not ok:
        return None
    return max(ok, key=lambda r: r.metrics[by])


def run_rows(rows, form="short", view="schematic", corners=None, jobs=None, log=print, record_times=True,
             skip=frozenset(), pdk=spice.DEFAULT_PDK):
    """Run the rows' benches; returns {row name: result dict}, written to build/results/<form>/<view>/.
    A run that gives no figure is recorded in its row's errors (the checker's verdict), not raised."""
    from ceripple import pybench
    plans, jobmap, order = {}, {}, []
    for row in rows:
        if row["bench"].startswith(("py:", "signoff:")):
            continue
        plans[row["name"]] = row_plan(row, form, corners, skip)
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
    outdir = results_dir(view, form)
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
                r = _pick_tuned(row, rs) if row.get("tune") else rs[0]
                if r is None or r.error:
                    err = (r.error if r else "; ".join(x.error or "" for x in rs))
                    res["errors"].append(f"{cs} {cond} seed={seed}: {err}")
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
        res["time"] = time.time()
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
    if row.get("plant") or row.get("short_plant"):
        print(f"sim: {row['name']}: needs derivation {row.get('plant') or row.get('short_plant')} (schematic only) -> not run on {view}")
        return False
    text = (ROOT / "benches" / f"{row['bench']}.spice").read_text()
    missing = [c for c in spice.cells_of(text) if not spice.view_file(c, view).is_file()]
    if missing:
        print(f"sim: {row['name']}: no {view} view of {', '.join(missing)} (make pex) -> not run on {view}")
        return False
    if view == "pex":
        # an extracted netlist made from other sources than today's layout/ and netlist/ is refused
        from ceripple import provenance
        stale = [r for r in (provenance.pex_stale_reason(c) for c in spice.cells_of(text)) if r]
        if stale:
            print(f"sim: {row['name']}: {stale[0]} -> not run on {view}")
            return False
    return True


def main(a) -> int:
    """Exit 0 when every selected row has its result written (a run that gave no figure is in the row's
    errors: the checker's verdict); 2 on bad input (spec, kit, ngspice, bench); 4 when no bench ran."""
    try:
        spec = specfile.load(a.spec)
        spice.pdk_root(spec["pdk"])
        spice.ngspice_bin()
        skip = frozenset()
        if a.form == "short":
            from ceripple import unmet
            skip = unmet.not_in_ci(unmet.load(None, spec))
        rows = select(spec, a.cell, a.only)
        corners = a.corners.split(",") if a.corners else None
        for r in rows:
            if not r["bench"].startswith(("py:", "signoff:")) and not (ROOT / "benches" / f"{r['bench']}.spice").is_file():
                raise specfile.SpecError(f"row {r['name']}: bench benches/{r['bench']}.spice does not exist")
        for name, cs in sorted(skip):
            if any(r["name"] == name for r in rows):
                print(f"sim: {name} {cs}: not run in the short form (spec/unmet.yaml, ci: false)")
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
