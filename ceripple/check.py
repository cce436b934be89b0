"""The checker: the spec table against the results of one form's run and the unmet list
(``ceripple check``, ``make check``).  It is CI's one verdict.

One line per row and corner: required figure, limit, measured value (with MC mean/sigma/worst), margin,
and the verdict: PASS; FAIL (outside the limit, errored or not measured, and not on spec/unmet.yaml;
or on the list although it passes); UNMET (on the list).  The full form also fails while the list holds
an entry.  Optionally writes the same table as a datasheet (make test: build/, make signoff: docs/)."""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

from ceripple import inventory, specfile, unmet
from ceripple.sim import results_dir
from ceripple.spice import ROOT


def fmtv(v):
    if v is None:
        return "-"
    a = abs(v)
    return f"{v:.3g}" if (a >= 1e-3 and a < 1e4) or a == 0 else f"{v:.3e}"


def limit_text(row):
    lim = row["spec"]
    parts = []
    eq = "" if lim.get("strict") else "="
    if "minimum" in lim:
        parts.append(f">{eq} {fmtv(lim['minimum'])}")
    if "maximum" in lim:
        parts.append(f"<{eq} {fmtv(lim['maximum'])}")
    return " and ".join(parts) + f" {row['unit']}"


def _err_corner(e: str) -> str:
    """The corner an error line of sim.run_rows names ('tt/27 {...}' or 'tt/27: ...'), else '-'."""
    tok = e.split(" ")[0].rstrip(":")
    return tok if "/" in tok else "-"


def evaluate(spec, view="schematic", form="short"):
    """[(row, corner, status, value, margin, mc, note)] for every row and corner of the spec, from the
    results of the `form` run.  status is the measurement's own: PASS, FAIL, ERROR (a run of that
    corner gave no figure: the corner is not fully measured) or NOT MEASURED."""
    out = []
    rdir = results_dir(view, form)
    for row in spec["parameters"]:
        f = rdir / f"{row['name']}.json"
        res = json.loads(f.read_text()) if f.is_file() else None
        for cs in dict.fromkeys(row["corners"]):
            if res is None:
                out.append((row, cs, "NOT MEASURED", None, None, None, "no result"))
                continue
            errs = [e for e in res.get("errors", []) if _err_corner(e) in (cs, "-")]
            c = res["corners"].get(cs)
            value = margin = mc = None
            if c is not None:
                value, mc = c["value"], c.get("mc")
                ok, margin = specfile.limit_check(row, value)
            if errs:
                out.append((row, cs, "ERROR", value, margin, mc, "ERROR " + errs[0][:200]))
            elif c is None:
                out.append((row, cs, "NOT MEASURED", None, None, None, f"not run in the {res.get('form', '')} form"))
            else:
                out.append((row, cs, "PASS" if ok else "FAIL", value, margin, mc, _points_note(spec, row, c)))
    return out


def _points_note(spec, row, c) -> str:
    """'N pts', or for a per-cell row (DRC, LVS) each cell by name with its count and the cells of the
    spec that have no report."""
    cells = [p["cond"].get("cell") for p in c["points"] if isinstance(p.get("cond"), dict)]
    if not cells or None in cells:
        return f"{len(c['points'])} pts"
    metric = row.get("metric", row["name"])
    got = ", ".join(f"{p['cond']['cell']} {fmtv(p['metrics'][metric])}" for p in c["points"])
    missing = [x for x in spec["cells"] if x not in cells]
    return got + (f"; no report: {', '.join(missing)} (inventory views)" if missing else "")


def item_verdicts(spec, entries, form="short", view="schematic"):
    """The checker's verdict on each inventory item against the list: [(kind, item, verdict, evidence,
    blocking)]. BUILT; FAIL (not built and not listed); UNMET (listed, not built); LISTED-BUILT (listed
    but built: the entry must go). An entry listed for its CI cost (ci: false) that is built in the full
    form stays UNMET, as rows do."""
    idx = unmet.item_index(entries)
    out = []
    for kind, item, built, why in inventory.evaluate(spec, form, view):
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
    [(row, corner, verdict, value, margin, mc, note, blocking)].  verdict: PASS, FAIL, UNMET (listed and
    not met), LISTED-PASS (listed but met: the entry must go).  An entry listed only for its CI cost
    (ci: false) that passes in the full form stays UNMET: it is not met in CI until the run fits there."""
    idx = unmet.index(entries)
    out = []
    for row, cs, st, v, m, mc, note in rows:
        e = idx.get((row["name"], cs))
        if e is not None and st == "PASS" and form == "full" and not e["ci"]:
            out.append((row, cs, "UNMET", v, m, mc, f"PASS in the full form; not run in CI ({e['cost']})", False))
        elif e is not None and st == "PASS":
            out.append((row, cs, "LISTED-PASS", v, m, mc, "PASSes now: remove it from spec/unmet.yaml", True))
        elif e is not None:
            out.append((row, cs, "UNMET", v, m, mc, f"{st}; listed {unmet.fmt(e['measured'])}: {e['reason']}", False))
        elif st == "PASS":
            out.append((row, cs, "PASS", v, m, mc, note, False))
        else:
            out.append((row, cs, "FAIL", v, m, mc, f"{st}, not on spec/unmet.yaml" +
                        (f": {note}" if note.startswith(("ERROR", "not run", "no result")) else ""), True))
    return out


def _status_text(verdict, v, m, note, unit):
    if verdict == "PASS":
        return "PASS"
    if verdict == "UNMET":
        return f"UNMET ({note.split(';')[0]}{'' if v is None else f', {fmtv(v)} {unit}'}; on the list)"
    if verdict == "LISTED-PASS":
        return f"FAIL (passes, {fmtv(v)} {unit}, but listed: remove it from spec/unmet.yaml)"
    if v is not None and not note.startswith("ERROR"):
        return f"FAIL ({fmtv(v)} {unit}, margin {fmtv(m)}; not on the list)"
    return f"FAIL ({note})"


def table(vrows) -> list[str]:
    hdr = "| row | cell | required | limit | corner | measured | MC mean / sigma / worst | margin | status |"
    lines = [hdr, "|" + "---|" * 9]
    for row, cs, vd, v, m, mc, note, _ in vrows:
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


def views_side_by_side(spec, form) -> list[str]:
    """Rows measured on the extracted view next to the same rows on the schematic (issue 8)."""
    pex = {(r["name"], cs): (st, v) for r, cs, st, v, *_ in evaluate(spec, "pex", form) if st != "NOT MEASURED"}
    if not pex:
        return ["## Schematic against extracted layout", "",
                "No row has been run on the extracted view in this form (`make pex` then "
                f"`make sim VIEW=pex FORM={form}`).", ""]
    sch = {(r["name"], cs): (st, v) for r, cs, st, v, *_ in evaluate(spec, "schematic", form)}
    out = ["## Schematic against extracted layout", "",
           "| row | limit | corner | schematic | extracted (R+C) | change | extracted status |",
           "|---|---|---|---|---|---|---|"]
    byname = {r["name"]: r for r in spec["parameters"]}
    for (name, cs), (st, v) in pex.items():
        s_st, s_v = sch.get((name, cs), ("NOT MEASURED", None))
        ch = f"{(v - s_v) / abs(s_v) * 100:+.1f} %" if v is not None and s_v not in (None, 0) else "-"
        out.append(f"| {name} | {limit_text(byname[name])} | {cs} | {fmtv(s_v)} ({s_st}) | {fmtv(v)} | {ch} | {st} |")
    return out + [""]


def summary(c: dict, entries, irows=()) -> str:
    ic = {k: sum(1 for r in irows if r[2] == k) for k in ("BUILT", "FAIL", "UNMET", "LISTED-BUILT")}
    return (f"{c['PASS']} PASS, {c['FAIL'] + c['LISTED-PASS']} FAIL, {c['UNMET']} UNMET (on the list); "
            f"inventory {ic['BUILT']} built, {ic['FAIL'] + ic['LISTED-BUILT']} FAIL, {ic['UNMET']} UNMET; "
            f"spec/unmet.yaml holds {unmet.length_text(entries)}")


def write_datasheet(vrows, entries, spec, view, form, path, irows=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    c = counts(vrows)
    doc = ["# ceripple datasheet (generated by `ceripple check`; do not edit)", "",
           f"Generated {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())} from the {form}-form run "
           f"({'make signoff' if form == 'full' else 'make test'}), view: {view}.", "",
           f"**{summary(c, entries, irows)}.** Every figure below was produced by that run (build/results/{form}/{view}). "
           "PASS: inside its limit. FAIL: outside it, or not measured, and not on the list (number and margin). "
           "UNMET: on spec/unmet.yaml (the one list of what is not yet met or built), with this run's number where it ran.",
           "", *table(vrows), "", "## What the specification names beyond the rows (inventory)", "",
           *item_table(irows), "", "## Not yet met or built (spec/unmet.yaml)", "",
           *unmet.table(entries, spec, {(r[0]["name"], r[1]): (r[2], r[3]) for r in evaluate(spec, view, form)},
                        {(k, i): w for k, i, _, w, _ in irows}), ""]
    doc += views_side_by_side(spec, form)
    from ceripple import plots
    doc += plots.scbc_model_vs_sim(view, form)
    for png in plots.from_results(view, form, path.parent):
        doc += [f"![{png.stem}]({png.name})", ""]
    path.write_text("\n".join(doc))


def main(a) -> int:
    try:
        spec = specfile.load(a.spec)
        entries = unmet.load(a.unmet, spec)
    except specfile.SpecError as e:
        print(f"ceripple check: {e}", file=sys.stderr)
        return 2
    raw = evaluate(spec, a.view, a.form)
    vrows = verdicts(raw, entries, a.form)
    irows = item_verdicts(spec, entries, a.form, a.view)
    print("\n".join(table(vrows)))
    print()
    print("\n".join(item_table(irows)))
    if a.datasheet:
        write_datasheet(vrows, entries, spec, a.view, a.form, ROOT / a.datasheet, irows)
        print(f"check: datasheet written to {a.datasheet}")
    for row, cs, vd, v, m, mc, note, blocking in vrows:
        if blocking:
            print(f"check: {row['name']} {cs}: {note}" + ("" if v is None else f" ({fmtv(v)} {row['unit']})"),
                  file=sys.stderr)
    for kind, item, vd, why, blocking in irows:
        if blocking:
            print(f"check: {kind} {item}: {why}", file=sys.stderr)
    c = counts(vrows)
    print(f"\ncheck ({a.form} form, {a.view}): {summary(c, entries, irows)}")
    rc = 1 if any(r[7] for r in vrows) or any(r[4] for r in irows) else 0
    block = unmet.blocking(entries)
    if a.form == "full" and block:
        print(f"check: the full form fails while spec/unmet.yaml holds entries short of {unmet.ATTEMPTS_NEEDED} "
              f"recorded attempts and an analysis ({len(block)} of {len(entries)})", file=sys.stderr)
        rc = 1
    return rc
