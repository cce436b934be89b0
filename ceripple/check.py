"""The checker: the spec table against the results of one form's run and the unmet list
(``ceripple check``, ``make check``).  It is CI's one verdict, and it trusts nothing it has not checked.

One line per row and corner (and view, and where an unmet entry covers only some conditions, per part):
required figure, limit, measured value (with MC mean/sigma/worst), margin, and the verdict: PASS; FAIL
(outside the limit, errored or not measured, and not on spec/unmet.yaml; on the list although it passes;
on the list but worse than listed or no longer measured; or a result that cannot be trusted); UNMET (on
the list, no worse than listed).  The value is re-reduced from the result's points; every run of the
form's plan must be there; a figure that is not finite is an error; the full form needs this run's
provenance; the DRC/LVS rows read the sign-off reports themselves.  The full form also fails while the
list holds an entry short of three attempts and an analysis.  Optionally writes the same table as a
datasheet (make test: build/, make signoff: docs/)."""
from __future__ import annotations

import ast
import json
import math
import re
import sys
import time
from pathlib import Path

from ceripple import datasheet, inventory, provenance, pybench, sim, specfile, spice, unmet
from ceripple.sim import results_dir
from ceripple.spice import BUILD, ROOT, VIEWS


def fmtv(v):
    if v is None:
        return "-"
    a = abs(v)
    return f"{v:.3g}" if (a >= 1e-3 and a < 1e4) or a == 0 else f"{v:.3e}"


def _limit(v) -> str:
    """A limit as the table writes it, to its own digits (6 significant): 255.5, never a rounded 256."""
    return f"{float(v):g}"


def limit_text(row):
    """The limit as written in the table; a row that reads the magnitude says so (|I| <= 5 nA)."""
    lim = row["spec"]
    parts = []
    eq = "" if lim.get("strict") else "="
    if "minimum" in lim:
        parts.append(f">{eq} {_limit(lim['minimum'])}")
    if "maximum" in lim:
        parts.append(f"<{eq} {_limit(lim['maximum'])}")
    sym = specfile.magnitude_symbol(row) + " " if row.get("abs") else ""
    return sym + " and ".join(parts) + f" {row['unit']}"


def _err_corner(e: str) -> str:
    """The corner an error line of sim.run_rows names ('tt/27 {...}' or 'tt/27: ...'), else '-'."""
    tok = e.split(" ")[0].rstrip(":")
    return tok if "/" in tok else "-"


ERR_RE = re.compile(r"^(\S+/\S+?) (\{.*?\}) seed=(\S+?): ")


def _err_run(e: str):
    """(conditions, seed) of the one run an error line names ('tt/27 {'VOS': -0.005} seed=None: why'), or
    None for an error of the whole corner (a reduction, a report) or a line that does not parse."""
    m = ERR_RE.match(str(e))
    if not m:
        return None
    try:
        cond, seed = ast.literal_eval(m.group(2)), ast.literal_eval(m.group(3))
    except (ValueError, SyntaxError):
        return None
    return (cond, seed) if isinstance(cond, dict) and (seed is None or isinstance(seed, int)) else None


def _key(cond, seed) -> tuple[str, object]:
    return json.dumps(cond, sort_keys=True), seed


def spec_views(spec) -> list[str]:
    """The views the checker reads: the schematic, and each simulated view (spice.VIEWS) that the spec's
    inventory names for some cell (pex)."""
    named = {v for vs in spec["inventory"]["views"].values() for v in vs}
    return [v for v in VIEWS if v == "schematic" or v in named]


def _sources(row, view) -> list[Path]:
    """The files a row's figure is made from: the netlists (and sizes), the bench with the shared bench
    sources and the solar model, and on the extracted view the cells' extracted netlists; the area row:
    the netlists and the drawn layouts' bounding boxes."""
    out = [f for f in (ROOT / "netlist").rglob("*") if f.is_file()]
    if row["bench"] == "py:area":
        return out + sorted((BUILD / "layout").glob("*.place.json"))
    bench = ROOT / "benches" / f"{row['bench']}.spice"
    out += [bench, ROOT / "tests" / "cases" / "solar.spice"]
    out += [f for f in (ROOT / "benches" / "lib").glob("*.spice")]
    if view != "schematic" and bench.is_file():
        out += [spice.view_file(c, view) for c in spice.cells_of(bench.read_text())]
    return [f for f in out if f.is_file()]


def _stamp_fault(row, res, view) -> str | None:
    """None when a full-form result was made after its sources last changed; else one line why. A result
    written before a netlist or bench it depends on changed is not this run's figure."""
    times = [res.get(k) for k in ("time", "started") if k in res]
    if not times or not all(isinstance(t, (int, float)) and math.isfinite(t) for t in times):
        return "the result records no time it was made (ceripple sim writes one): not this run's"
    t = min(times)
    src = _sources(row, view)
    if not src:
        return None
    newest = max(src, key=lambda f: f.stat().st_mtime)
    if newest.stat().st_mtime > t:
        return (f"made {_iso(t)}, before {newest.relative_to(ROOT) if newest.is_relative_to(ROOT) else newest} "
                f"changed ({_iso(newest.stat().st_mtime)}): not this run's (re-run ceripple sim)")
    return None


def _iso(t) -> str:
    return time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime(t))


def _expected(row, form, view="schematic") -> dict[str, set]:
    """{corner: {(condition key, seed)}} the `form`'s plan runs on `view` (every corner, condition and seed)."""
    out: dict[str, set] = {}
    for cs, c, t, seed, cond, points in sim.row_plan(row, form, derive=False, view=view):
        out.setdefault(cs, set()).add(_key(cond, seed))
    return out


def measure(row, cs, pts, errs, expected, form, recorded=None) -> dict:
    """The checker's own measurement of one row x corner (or the part of it an unmet entry covers) from the
    points the result holds: {status, value, margin, mc, note, hard}. status: PASS, FAIL, ERROR (a run
    gave no figure, or the result cannot be trusted) or NOT MEASURED. hard: the result is not to be
    trusted (non-finite, inconsistent, incomplete, not this run's, a transfer that is no transfer): no
    entry of the unmet list covers that. The value is re-reduced from the points, never read."""
    out = {"status": None, "value": None, "margin": None, "mc": None, "note": "", "hard": False}

    def done(status, note, hard=False):
        out.update(status=status, note=note, hard=hard)
        return out

    if recorded is not None and not specfile.is_figure(recorded):
        return done("ERROR", f"ERROR {cs}: the recorded figure {recorded} is not a finite number", True)
    got, red, why = set(), None, None
    for p in pts:
        if not isinstance(p, dict) or "cond" not in p or "seed" not in p:
            return done("ERROR", f"ERROR {cs}: a point without its conditions and seed: {str(p)[:80]}", True)
        got.add(_key(p["cond"], p["seed"]))
    if pts:
        try:
            red = sim.reduce_row(row, pts)
        except (ValueError, KeyError, TypeError) as e:
            why = str(e)
    if red is not None:
        out["value"], out["mc"] = red["value"], red.get("mc")
        out["margin"] = specfile.limit_check(row, red["value"])[1]
    runs = [_err_run(e) for e in errs]
    errored = expected if None in runs else {_key(*r) for r in runs}
    missing = sorted(expected - got - errored, key=str)
    if missing and (pts or errs):
        # a run of the plan neither gave a figure nor is recorded as an error: the result is not whole
        return done("ERROR", f"ERROR {cs}: not measured at {missing[0][0]} seed={missing[0][1]} ({len(missing)} "
                             f"of {len(expected)} runs of the {form} form missing, none recorded as an error)", True)
    extra = sorted(got - expected, key=str)
    if extra:
        return done("ERROR", f"ERROR {cs}: a run not in the {form} form's plan: {extra[0][0]} seed={extra[0][1]}", True)
    if why:
        return done("ERROR", f"ERROR {cs}: {why}", True)
    if recorded is not None and red is not None and not math.isclose(recorded, red["value"], rel_tol=1e-9, abs_tol=1e-15):
        return done("ERROR", f"ERROR {cs}: recorded {fmtv(recorded)} {row['unit']}, its points give "
                             f"{fmtv(red['value'])}", True)
    if form == "full" and not row["bench"].startswith(("py:", "signoff:")):
        for p in pts:
            st = p.get("stats")
            if not isinstance(st, dict) or not specfile.is_figure(st.get("cpu_s")) or st.get("seed") != p["seed"]:
                return done("ERROR", f"ERROR {cs}: the run at {p['cond']} seed={p['seed']} carries no stats of its "
                                     f"ngspice run (CPU seconds, seed): not this run's", True)
    if errs:
        return done("ERROR", "ERROR " + str(errs[0])[:200])
    if not pts:
        return done("NOT MEASURED", f"not run in the {form} form")
    ok = specfile.limit_check(row, out["value"])[0]
    if "fit" in row:
        bad = sim.slope_fault(row, red["fit"])
        if bad:
            return done("FAIL", bad, True)
    return done("PASS" if ok else "FAIL", "")


def _part_label(cs, conds: dict | None, view) -> str:
    lab = cs
    if conds:
        lab += " [" + ", ".join(f"{k}={'/'.join(fmtv(v) for v in vs)}" for k, vs in conds.items()) + "]"
    return lab if view == "schematic" else f"{lab} {view}"


def _values_of(keys, items) -> dict:
    """{condition: [values]} over the condition keys `keys` of the (condition key, seed) items."""
    out: dict = {}
    for k, _ in items:
        cond = json.loads(k)
        for name in keys:
            if name in cond and cond[name] not in out.setdefault(name, []):
                out[name].append(cond[name])
    return out


def _read(f: Path):
    """(result, None) or (None, why) for a result file; None, None when there is none."""
    if not f.is_file():
        return None, None
    try:
        res = json.loads(f.read_text())
    except (OSError, ValueError) as e:
        return None, f"{f.name} unreadable ({type(e).__name__})"
    if not isinstance(res, dict) or not isinstance(res.get("corners"), dict) or not isinstance(res.get("errors", []), list):
        return None, f"{f.name} is not a result (corners and errors)"
    return res, None


def evaluate(spec, view="schematic", form="short", entries=None, rdir=None):
    """[(row, corner, status, value, margin, mc, note, info)] for every row and corner of the spec, from the
    results of the `form` run on `view` (rdir: another folder of results). status is the measurement's
    own (see measure). On the extracted view only the rows with a result there are read (which rows must
    be is the inventory's pex view). info: what verdicts() needs to split a corner by an entry's
    conditions. `entries`: the unmet list (the DRC/LVS rows need no report of a cell whose view is on it)."""
    out = []
    rdir = Path(rdir) if rdir is not None else results_dir(view, form)
    for row in spec["parameters"]:
        f = rdir / f"{row['name']}.json"
        if view != "schematic" and not f.is_file():
            continue
        if row["bench"].startswith("signoff:"):
            out += _signoff(spec, row, f, view, form, entries)
            continue
        res, bad = _read(f)
        whole = None   # a fault of the whole result: every corner is an untrusted ERROR
        if bad:
            whole = bad
        elif res is not None and (res.get("form") != form or res.get("view") != view):
            whole = (f"the result is of the {res.get('form')} form on the {res.get('view')} view, read as the "
                     f"{form} form on {view}")
        elif res is not None and form == "full":
            whole = _stamp_fault(row, res, view)
        if whole is None and res is not None and view != "schematic":
            whole = _pex_fault(row)
        expected = _expected(row, form, view)
        for cs in dict.fromkeys(sim.view_corners(row, view)):
            info = {"view": view, "corner": cs, "points": [], "errors": [], "expected": expected.get(cs, set())}
            if whole:
                out.append((row, cs, "ERROR", None, None, None, f"ERROR {cs}: {whole}", {**info, "hard": True,
                                                                                        "whole_fault": True}))
                continue
            if res is None:
                out.append((row, cs, "NOT MEASURED", None, None, None, "no result", info))
                continue
            errs = [e for e in res.get("errors", []) if _err_corner(str(e)) in (cs, "-")]
            c = res["corners"].get(cs)
            pts = c.get("points", []) if isinstance(c, dict) else []
            if c is not None and (not isinstance(c, dict) or not isinstance(pts, list)
                                  or not all(isinstance(p, dict) and "cond" in p and "seed" in p for p in pts)):
                out.append((row, cs, "ERROR", None, None, None, f"ERROR {cs}: not a result of a corner (points with "
                            f"their conditions and seed)", {**info, "hard": True, "whole_fault": True}))
                continue
            if c is not None and not pts:
                out.append((row, cs, "ERROR", None, None, None, f"ERROR {cs}: a figure without the runs that give it",
                            {**info, "hard": True, "whole_fault": True}))
                continue
            info.update(points=pts, errors=errs)
            rec = _recorded_fault(row, cs, c, pts)
            if rec:
                out.append((row, cs, "ERROR", None, None, None, rec, {**info, "hard": True, "whole_fault": True}))
                continue
            m = measure(row, cs, pts, errs, info["expected"], form, c.get("value") if c else None)
            note = m["note"] or _points_note(spec, row, c)
            out.append((row, cs, m["status"], m["value"], m["margin"], m["mc"], note, {**info, "hard": m["hard"]}))
    return out


def _recorded_fault(row, cs, c, pts) -> str | None:
    """None unless the corner's recorded figure is not a finite number or is not what its points reduce to
    (a figure written by hand over its runs). Points that do not reduce are measure()'s to report."""
    if c is None:
        return None
    rec = c.get("value")
    if not specfile.is_figure(rec):
        return f"ERROR {cs}: the recorded figure {rec} is not a finite number"
    try:
        red = sim.reduce_row(row, pts)
    except (ValueError, KeyError, TypeError):
        return None
    if not math.isclose(rec, red["value"], rel_tol=1e-9, abs_tol=1e-15):
        return f"ERROR {cs}: recorded {fmtv(rec)} {row['unit']}, its points give {fmtv(red['value'])}"
    return None


def _pex_fault(row) -> str | None:
    """None when every cell the row's bench uses has a current extraction (provenance.pex_stale_reason)."""
    bench = ROOT / "benches" / f"{row['bench']}.spice"
    if not bench.is_file():
        return f"benches/{row['bench']}.spice missing"
    for c in spice.cells_of(bench.read_text()):
        why = provenance.pex_stale_reason(c)
        if why:
            return why
    return None


def _signoff(spec, row, f, view, form, entries):
    """The DRC/LVS row: the checker reads every cell's report itself (provenance.read_report: present, made
    from the current sources, an integer count). A cell whose view of this kind the inventory names and
    spec/unmet.yaml does not list must have one; the result's count of each cell must be its report's."""
    kind = row["bench"].split(":", 1)[1]
    listed = {i for k, i in unmet.item_index(entries or [])}
    need = [c for c, vs in spec["inventory"]["views"].items() if kind in vs and f"{c}/{kind}" not in listed]
    folder = pybench.SIGNOFF
    have = {p.name[: -len(f".{kind}.json")]: p for p in sorted(folder.glob(f"*.{kind}.json"))} if folder.is_dir() else {}
    errs, counts = [], {}
    for c in need:
        if c not in have:
            errs.append(f"no {kind} report of {c}: {folder.name}/{c}.{kind}.json missing (signoff/{kind}.sh {c})")
    for c, path in have.items():
        d, why = provenance.read_report(path)
        if why:
            errs.append(why)
        else:
            counts[c] = d["errors"]
    out = []
    res, bad = _read(f)
    if res is not None and (res.get("form") != form or res.get("view") != view):
        bad = f"the result is of the {res.get('form')} form on the {res.get('view')} view, read as the {form} form on {view}"
    for cs in dict.fromkeys(row["corners"]):
        info = {"view": view, "corner": cs, "points": [], "errors": [], "expected": set(), "hard": False}
        if bad:
            out.append((row, cs, "ERROR", None, None, None, f"ERROR {cs}: {bad}", {**info, "hard": True}))
            continue
        if res is None:
            out.append((row, cs, "NOT MEASURED", None, None, None, "no result", info))
            continue
        rerr = [str(e) for e in res.get("errors", []) if _err_corner(str(e)) in (cs, "-")]
        c = res["corners"].get(cs) or {}
        pts = c.get("points", []) if isinstance(c, dict) else []
        said = {p.get("cond", {}).get("cell"): (p.get("metrics") or {}).get(row.get("metric", row["name"]))
                for p in pts if isinstance(p, dict) and isinstance(p.get("cond"), dict)}
        value = float(sum(counts.values())) if counts else None
        margin = specfile.limit_check(row, value)[1] if value is not None else None
        if rerr or errs:
            e = (rerr + errs)[0]
            out.append((row, cs, "ERROR", value, margin, None, "ERROR " + (e if e.startswith(cs) else f"{cs}: {e}"), info))
            continue
        if not counts:
            out.append((row, cs, "NOT MEASURED", None, None, None, f"no {kind} report", info))
            continue
        if said != counts:
            diff = next(c for c in sorted(set(said) | set(counts), key=str) if said.get(c) != counts.get(c))
            out.append((row, cs, "ERROR", value, margin, None,
                        f"ERROR {cs}: the result gives {diff} {said.get(diff, 'no count')}, its report "
                        f"{counts.get(diff, 'none')}", {**info, "hard": True}))
            continue
        ok = specfile.limit_check(row, value)[0]
        out.append((row, cs, "PASS" if ok else "FAIL", value, margin, None, _points_note(spec, row, c), info))
    return out


def _points_note(spec, row, c) -> str:
    """'N pts', or for a per-cell row (DRC, LVS) each cell by name with its count and the cells of the
    spec that have no report (each one a view on spec/unmet.yaml, else the row is an error)."""
    if not isinstance(c, dict):
        return ""
    pts = [p for p in c.get("points", []) if isinstance(p, dict)]
    cells = [p["cond"].get("cell") for p in pts if isinstance(p.get("cond"), dict)]
    if not cells or None in cells:
        return f"{len(pts)} pts"
    metric = row.get("metric", row["name"])
    got = ", ".join(f"{p['cond']['cell']} {fmtv(p['metrics'][metric])}" for p in pts)
    missing = [x for x in spec["cells"] if x not in cells]
    return got + (f"; no report: {', '.join(missing)} (inventory views on spec/unmet.yaml)" if missing else "")


def item_verdicts(spec, entries, form="short", view="schematic", figures=None, writing=False):
    """The checker's verdict on each inventory item against the list: [(kind, item, verdict, evidence,
    blocking)]. BUILT; FAIL (not built and not listed); UNMET (listed, not built); LISTED-BUILT (listed
    but built: the entry must go). An entry listed for its CI cost (ci: false) that is built in the full
    form stays UNMET, as rows do. figures, writing: this run's figures and whether it writes the committed
    datasheet of its form (inventory.evaluate)."""
    idx = unmet.item_index(entries)
    out = []
    for kind, item, built, why in inventory.evaluate(spec, form, view, figures, writing):
        e = idx.get((kind, item))
        if e is not None and built and form == "full" and not e["ci"]:
            out.append((kind, item, "UNMET", f"built in the full form; not in CI ({e['cost']}): {why}", False))
        elif e is not None and built:
            out.append((kind, item, "LISTED-BUILT", f"built now ({why}): remove it from spec/unmet.yaml", True))
        elif e is not None:
            out.append((kind, item, "UNMET", f"{why}; listed: {e['reason']}", False))
        elif built:
            out.append((kind, item, "BUILT", why, False))
        else:
            out.append((kind, item, "FAIL", f"not built and not on spec/unmet.yaml: {why}", True))
    return out


def item_table(irows) -> list[str]:
    lines = ["| kind | item | status | evidence of this run |", "|---|---|---|---|"]
    for kind, item, vd, why, _ in irows:
        st = {"LISTED-BUILT": "FAIL (built, but listed: remove it from spec/unmet.yaml)",
              "FAIL": "FAIL (not built, not on the list)"}.get(vd, vd)
        lines.append(f"| {kind} | {item} | {st} | {why} |")
    return lines


def verdicts(rows, entries, form="short"):
    """The checker's verdict on each evaluated row x corner against the unmet list:
    [(row, label, verdict, value, margin, mc, note, blocking, info)]. label: the corner, with the
    conditions where an entry covers only some of them (the corner is then judged in two parts: what the
    entry lists and the rest, which must pass on its own), and the view when not the schematic.
    verdict: PASS, FAIL, UNMET (listed and not met, no worse than listed), LISTED-PASS (listed but met:
    the entry must go). A listed row x corner FAILs when its figure is worse than the listed one (by the
    row's sense, beyond unmet.TOLERANCE), when it gives no figure where a figure is listed, or when its
    result cannot be trusted; an improved figure stays UNMET and asks for the new number. An entry listed
    only for its CI cost (ci: false) that passes in the full form stays UNMET: it is not met in CI until
    the run fits there."""
    idx = {}
    out = []
    for r in rows:
        row, cs, st, v, m, mc, note = r[:7]
        info = r[7] if len(r) > 7 else {"view": "schematic", "corner": cs, "points": [], "errors": [],
                                        "expected": set(), "hard": False}
        if info["view"] not in idx:
            idx[info["view"]] = unmet.index(entries, info["view"])
        e = idx[info["view"]].get((row["name"], info["corner"]))
        conds = (e or {}).get("conditions")
        if not conds or info.get("whole_fault") or row["bench"].startswith(("py:", "signoff:")):
            meas = {"status": st, "value": v, "margin": m, "mc": mc, "note": note, "hard": info.get("hard", False)}
            out.append(_verdict(row, _part_label(info["corner"], None, info["view"]), meas, e, form, info))
            continue
        for part_entry, keep in ((e, True), (None, False)):
            pts = [p for p in info["points"] if unmet.covers(conds, p["cond"]) == keep]
            errs = [x for x in info["errors"] if _err_run(x) is None or unmet.covers(conds, _err_run(x)[0]) == keep]
            exp = {k for k in info["expected"] if unmet.covers(conds, json.loads(k[0])) == keep}
            if not (pts or exp or [x for x in errs if _err_run(x) is not None]):
                continue     # the entry covers all of this form's conditions, or none of them
            meas = measure(row, info["corner"], pts, errs, exp, form)
            meas["note"] = meas["note"] or f"{len(pts)} pts"
            shown = conds if keep else _values_of(conds, exp | {_key(p["cond"], p["seed"]) for p in pts})
            out.append(_verdict(row, _part_label(info["corner"], shown, info["view"]), meas, part_entry, form,
                                {**info, "hard": meas["hard"]}))
    return out


def _verdict(row, label, meas, e, form, info):
    st, v, m, mc, note = meas["status"], meas["value"], meas["margin"], meas["mc"], meas["note"]
    info = {**info, "entry": e, "status": st}

    def vd(verdict, text, blocking):
        return (row, label, verdict, v, m, mc, text, blocking, info)
    if meas["hard"]:
        # an untrusted result (or a transfer that is no transfer) fails whether or not the row is listed
        return vd("FAIL", f"{note}" + ("; listed, but the list covers no untrusted result" if e else
                                       ", not on spec/unmet.yaml"), True)
    if e is None:
        if st == "PASS":
            return vd("PASS", note, False)
        if st == "FAIL":
            return vd("FAIL", f"FAIL, not on spec/unmet.yaml: {fmtv(v)} {row['unit']} against {limit_text(row)}", True)
        return vd("FAIL", f"{st}, not on spec/unmet.yaml" +
                  (f": {note}" if note.startswith(("ERROR", "not run", "no result", "no ")) else ""), True)
    listed = e["measured"]
    if st == "PASS":
        if form == "full" and not e["ci"]:
            return vd("UNMET", f"PASS in the full form; not run in CI ({e['cost']})", False)
        return vd("LISTED-PASS", "PASSes now: remove it from spec/unmet.yaml", True)
    if st in ("ERROR", "NOT MEASURED"):
        if listed == unmet.NOT_MEASURED or (st == "NOT MEASURED" and form == "short" and not e["ci"]):
            return vd("UNMET", f"{st}; listed {unmet.fmt(listed)}: {e['reason']}", False)
        return vd("FAIL", f"{st}: listed at {unmet.fmt(listed)} {row['unit']}, now no figure"
                          + (f" ({note})" if note else ""), True)
    how, text = unmet.against_listed(row, listed, v)
    info["against"] = how
    if how == "worse":
        return vd("FAIL", f"FAIL, worse than listed: {text}; the list covers no more than its figure", True)
    return vd("UNMET", f"{st}; listed {unmet.fmt(listed)}: {e['reason']}", False)


def improvements(vrows, entries) -> list[str]:
    """One line per row entry whose figure this run is better than the listed one (beyond the tolerance)
    at every corner it lists, giving the number to write; it does not fail (the list shrinks when the
    design improves, and its figures follow)."""
    out = []
    for e in (x for x in entries if x.get("kind", "row") == "row"):
        mine = [r for r in vrows if r[8].get("entry") is e]
        if not mine or any(r[2] != "UNMET" or r[3] is None or r[8].get("status") != "FAIL" for r in mine):
            continue
        if {r[8]["corner"] for r in mine} != set(e["corners"]):
            continue
        row = mine[0][0]
        worst = specfile.worst(row, [r[3] for r in mine])
        how, text = unmet.against_listed(row, e["measured"], worst)
        if how == "improved":
            out.append(f"check: {row['name']} {' '.join(e['corners'])}: improved: {text}; write measured: "
                       f"{unmet.fmt(worst)} in spec/unmet.yaml")
    return out


def _status_text(verdict, v, m, note, unit):
    if verdict == "PASS":
        return "PASS"
    if verdict == "UNMET":
        return f"UNMET ({note.split(';')[0]}{'' if v is None else f', {fmtv(v)} {unit}'}; on the list)"
    if verdict == "LISTED-PASS":
        return f"FAIL (passes, {fmtv(v)} {unit}, but listed: remove it from spec/unmet.yaml)"
    if v is not None and note.startswith("FAIL, not on"):
        return f"FAIL ({fmtv(v)} {unit}, margin {fmtv(m)}; not on the list)"
    return f"FAIL ({note})"


def table(vrows) -> list[str]:
    hdr = "| row | cell | required | limit | corner | measured | MC mean / sigma / worst | margin | status |"
    lines = [hdr, "|" + "---|" * 9]
    for row, cs, vd, v, m, mc, note, *_ in vrows:
        req = row["required"] if row["required"] is not None else "(added)"
        mcs = f"{fmtv(mc['mean'])} / {fmtv(mc['sigma'])} / {fmtv(mc['worst'])} (n={mc['n']})" if mc else "-"
        lines.append(f"| {row['name']} | {row['cell']} | {req} | {limit_text(row)} | {cs} | {fmtv(v)} | {mcs} "
                     f"| {fmtv(m)} | {_status_text(vd, v, m, note, row['unit'])} |")
    return lines


def counts(vrows) -> dict:
    c = {k: 0 for k in ("PASS", "FAIL", "UNMET", "LISTED-PASS")}
    for r in vrows:
        c[r[2]] += 1
    return c


def views_side_by_side(spec, form, entries=None) -> list[str]:
    """Rows measured on the extracted view next to the same rows on the schematic (issue 8)."""
    pex = {(r["name"], cs): (st, v) for r, cs, st, v, *_ in evaluate(spec, "pex", form, entries)
           if st != "NOT MEASURED"}
    if not pex:
        return ["## Schematic against extracted layout", "",
                "No row has been run on the extracted view in this form (`make pex` then "
                f"`make sim VIEW=pex FORM={form}`).", ""]
    sch = {(r["name"], cs): (st, v) for r, cs, st, v, *_ in evaluate(spec, "schematic", form, entries)}
    byname = {r["name"]: r for r in spec["parameters"]}
    held = {c: pex_elements(c) for c in sorted({byname[n]["cell"] for n, _ in pex})}
    out = ["## Schematic against extracted layout", "",
           f"| row | limit | corner | schematic | extracted ({extracted_kind(held.values())}) | change | extracted status |",
           "|---|---|---|---|---|---|---|"]
    for (name, cs), (st, v) in pex.items():
        s_st, s_v = sch.get((name, cs), ("NOT MEASURED", None))
        if "conditions" in specfile.pex_subset(byname[name]):
            # the extracted view ran a subset of the conditions: the schematic's figure over the same ones
            s_st, s_v = _schematic_at(byname[name], cs, byname[name]["pex"]["conditions"], form)
        ch = f"{(v - s_v) / abs(s_v) * 100:+.1f} %" if v is not None and s_v not in (None, 0) else "-"
        out.append(f"| {name} | {limit_text(byname[name])} | {cs} | {fmtv(s_v)} ({s_st}) | {fmtv(v)} | {ch} | {st} |")
    out += ["", "What the extracted view simulated, counted on its netlist's element lines: "
            + "; ".join(f"{c}: {_elements_text(e)}" for c, e in held.items()) + "."]
    return out + [""]


GROUND = {"0", "vss", "gnd"}


def pex_elements(cell: str) -> dict | None:
    """What the extracted netlist the pex view simulates holds (spice.view_file): its resistor and
    capacitor element lines, and of the capacitors those between two nets (coupling) rather than to
    ground; None when the file is not there."""
    f = spice.view_file(cell, "pex")
    if not f.is_file():
        return None
    n = {"path": str(f.relative_to(ROOT)) if f.is_relative_to(ROOT) else str(f), "R": 0, "C": 0, "coupling": 0}
    for line in f.read_text().splitlines():
        w = line.split()
        if not w or w[0][0] not in "RrCc":
            continue
        kind = w[0][0].upper()
        n[kind] += 1
        if kind == "C" and len(w) > 2 and w[1].lower() not in GROUND and w[2].lower() not in GROUND:
            n["coupling"] += 1
    return n


def extracted_kind(held) -> str:
    """The extracted column's name from what the netlists hold: R+C only when every one has resistors."""
    held = list(held)
    if not held or any(e is None for e in held):
        return "netlist not found"
    if all(e["R"] > 0 for e in held):
        return "R+C"
    if any(e["R"] > 0 for e in held):
        return "R+C in part, see below"
    return "C with coupling, no R" if all(e["coupling"] > 0 for e in held) else "C to ground, no R"


def _elements_text(e) -> str:
    if e is None:
        return "its extracted netlist is not there"
    return (f"`{e['path']}`, {e['C']} capacitors ({e['coupling']} between two nets) and {e['R']} resistors"
            + ("" if e["R"] else ": the wiring's resistance is not in the figures"))


def _schematic_at(row, cs, conds: dict, form) -> tuple[str, float | None]:
    """(status, value) of the row's schematic result at corner cs reduced over the points whose
    conditions are among `conds` (the extracted view's subset); NOT MEASURED when it holds none."""
    res, bad = _read(results_dir("schematic", form) / f"{row['name']}.json")
    c = (res or {}).get("corners", {}).get(cs) if not bad else None
    pts = [p for p in (c or {}).get("points", []) if isinstance(p, dict) and all(
        any(math.isclose(float(p.get("cond", {}).get(k, math.nan)), v, rel_tol=1e-9) for v in vs)
        for k, vs in conds.items())]
    if not pts:
        return "NOT MEASURED", None
    try:
        v = sim.reduce_row(row, pts)["value"]
    except (ValueError, KeyError, TypeError):
        return "ERROR", None
    return ("PASS" if specfile.limit_check(row, v)[0] else "FAIL"), v


def summary(c: dict, entries, irows=()) -> str:
    ic = {k: sum(1 for r in irows if r[2] == k) for k in ("BUILT", "FAIL", "UNMET", "LISTED-BUILT")}
    return (f"{c['PASS']} PASS, {c['FAIL'] + c['LISTED-PASS']} FAIL, {c['UNMET']} UNMET (on the list); "
            f"inventory {ic['BUILT']} built, {ic['FAIL'] + ic['LISTED-BUILT']} FAIL, {ic['UNMET']} UNMET; "
            f"spec/unmet.yaml holds {unmet.length_text(entries)}")


def measured_by_view(spec, views, form, entries) -> dict:
    """{(row, corner): (status, value)} on the schematic and {(row, corner, view): ...} on each other view
    (the keys spec/unmet.yaml's row entries are looked up by, unmet.table)."""
    out = {}
    for v in views:
        for r in evaluate(spec, v, form, entries):
            out[(r[0]["name"], r[1]) if v == "schematic" else (r[0]["name"], r[1], v)] = (r[2], r[3])
    return out


def run_commits(spec, form, views) -> list[str]:
    """The commits this form's results were simulated at (sim.py records each run's), sorted."""
    out = set()
    for v in views:
        rdir = results_dir(v, form)
        for f in (rdir.glob("*.json") if rdir.is_dir() else []):
            res, _ = _read(f)
            if isinstance(res, dict) and isinstance(res.get("commit"), str):
                out.add(res["commit"])
    return sorted(out)


def _num(v) -> str:
    try:                        # YAML 1.1 reads 2e-9 (no dot) as a string
        return f"{float(v):g}"
    except (TypeError, ValueError):
        return str(v)


def pin_table(spec) -> list[str]:
    """The block's pins as the specification's pin table gives them (what a user wires to)."""
    out = ["## Pins (the specification's pin table)", "", "| pin | direction | domain | range | what it takes |",
           "|---|---|---|---|---|"]
    for name, p in spec["pins"].items():
        rng = (f"{_num(p['range'][0])} .. {_num(p['range'][1])} {p.get('unit', '')}".strip() if p.get("range") else "-")
        out.append(f"| {name} | {p.get('direction', '')} | {p.get('domain', '')} | {rng} | {p.get('description', '')} |")
    return out + [""]


def write_datasheet(vrows, entries, spec, view, form, path, irows=(), figures=None):
    """`view`: the view read, or None for every view the spec names (a corner on another view than the
    schematic carries the view's name). Beside it, its sidecar (ceripple/datasheet.py): this run's figures
    at full precision, its form and commits, and the markdown's hash. figures: this run's
    (measured_by_view on these views), given when the caller has them already."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    c = counts(vrows)
    views = [view] if view else spec_views(spec)
    view = view or "schematic"
    commits = run_commits(spec, form, views)
    if figures is None:
        figures = measured_by_view(spec, views, form, entries)
    doc = ["# ceripple datasheet (generated by `ceripple check`; do not edit)", "",
           f"Generated {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())} from the {form}-form run "
           f"({'make signoff' if form == 'full' else 'make test'}), views: {', '.join(views)}; "
           f"simulated at commit {', '.join(commits) or '(none recorded)'} ('+changes': with uncommitted "
           f"changes), written at {datasheet.git_head()}. The figures at full precision are in "
           f"{datasheet.sidecar(path).name} beside this file.", "",
           f"**{summary(c, entries, irows)}.** Every figure below was produced by that run "
           f"({', '.join(f'build/results/{form}/{v}' for v in views)}), re-reduced by the checker from its runs. "
           "PASS: inside its limit. FAIL: outside it, or not measured, and not on the list (number and margin). "
           "UNMET: on spec/unmet.yaml (the one list of what is not yet met or built), with this run's number where it ran.",
           "", *table(vrows), "", *pin_table(spec), "## What the specification names beyond the rows (inventory)", "",
           *item_table(irows), "", "## Not yet met or built (spec/unmet.yaml)", "",
           *unmet.table(entries, spec, figures, {(k, i): w for k, i, _, w, _ in irows}), ""]
    doc += views_side_by_side(spec, form, entries)
    from ceripple import plots
    doc += plots.scbc_model_vs_sim(view, form)
    for png in plots.from_results(view, form, path.parent):
        doc += [f"![{png.stem}]({png.name})", ""]
    text = "\n".join(doc)
    path.write_text(text)
    datasheet.write_sidecar(path, form, figures, text, commits)


def main(a) -> int:
    """The verdict on every view the spec names (a.view None) or on a.view alone: 0 when nothing fails."""
    try:
        spec = specfile.load(a.spec)
        entries = unmet.load(a.unmet, spec)
        views = [a.view] if getattr(a, "view", None) else spec_views(spec)
        for v in views:
            if v not in VIEWS:
                raise specfile.SpecError(f"unknown view '{v}' (one of {', '.join(VIEWS)})")
    except specfile.SpecError as e:
        print(f"ceripple check: {e}", file=sys.stderr)
        return 2
    vrows = []
    for v in views:
        vrows += verdicts(evaluate(spec, v, a.form, entries), entries, a.form)
    # this run's figures on every view it reads: what the committed datasheet is compared with
    figures = measured_by_view(spec, views, a.form, entries)
    committed = datasheet.COMMITTED.get(a.form)
    writing = bool(a.datasheet) and committed is not None and (ROOT / a.datasheet).resolve() == committed.resolve()
    irows = item_verdicts(spec, entries, a.form, views[0], figures, writing)
    print("\n".join(table(vrows)))
    print()
    print("\n".join(item_table(irows)))
    if a.datasheet:
        write_datasheet(vrows, entries, spec, getattr(a, "view", None), a.form, ROOT / a.datasheet, irows, figures)
        print(f"check: datasheet written to {a.datasheet}")
    for row, cs, vd, v, m, mc, note, blocking, _ in vrows:
        if blocking:
            print(f"check: {row['name']} {cs}: {note}" + ("" if v is None else f" ({fmtv(v)} {row['unit']})"),
                  file=sys.stderr)
    for kind, item, vd, why, blocking in irows:
        if blocking:
            print(f"check: {kind} {item}: {why}", file=sys.stderr)
    for line in improvements(vrows, entries):
        print(line)
    c = counts(vrows)
    print(f"\ncheck ({a.form} form, {', '.join(views)}): {summary(c, entries, irows)}")
    rc = 1 if any(r[7] for r in vrows) or any(r[4] for r in irows) else 0
    block = unmet.blocking(entries)
    if a.form == "full" and block:
        print(f"check: the full form fails while spec/unmet.yaml holds entries short of {unmet.ATTEMPTS_NEEDED} "
              f"recorded attempts and an analysis ({len(block)} of {len(entries)})", file=sys.stderr)
        rc = 1
    return rc
