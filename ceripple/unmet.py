"""The one list of what is not yet met or not yet built: spec/unmet.yaml.

Each entry has a ``kind``:
- ``row`` (the default): a spec row, the corners (and, where narrower than the row, the conditions) it
  covers, the value last measured in the row's unit (or NOT MEASURED);
- ``view``, ``bench``, ``fault``, ``feature``: an item of the spec's ``inventory:`` not yet built
  (``item``: ``<cell>/<view>``, a bench, a planted fault, a next-release feature; measured: NOT BUILT).
Every entry gives the reason in one line and the change expected to close it.  An entry with
``ci: false`` is not run (or built) by ``make test``; its reason is the CPU cost, given in ``cost``.
An entry may carry ``attempts:`` (each: commit, change, figure) and ``analysis:`` (the section of
docs/hand_analysis.md that shows the figure out of reach): with three attempts and an analysis it no
longer blocks a release, and stays printed as unmet with its best figure.

The checker reads the list (ceripple.check):
- an entry covers only the corners and conditions it lists;
- a row x corner that FAILs, errors or is NOT MEASURED, or an inventory item not built, and not listed,
  fails CI; a listed one that passes (is built) fails CI ("remove it from spec/unmet.yaml");
- a listed row x corner whose figure is worse than its `measured` (by the row's sense, beyond TOLERANCE)
  or that gives no figure where a figure is listed fails CI; a better one stays unmet and the checker
  prints the number to write;
- the full form (make signoff) and make release fail while the list holds an entry short of three
  attempts and an analysis.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from ceripple import specfile
from ceripple.spice import ROOT, VIEWS

UNMET = ROOT / "spec" / "unmet.yaml"
HAND = ROOT / "docs" / "hand_analysis.md"
NOT_MEASURED = "NOT MEASURED"
NOT_BUILT = "NOT BUILT"
KINDS = ("row",) + specfile.INVENTORY_KINDS
COMMON = {"kind", "measured", "reason", "closes_by", "ci", "cost", "attempts", "analysis"}
FIELDS = {"row": COMMON | {"row", "corners", "conditions", "view"}, **{k: COMMON | {"item"} for k in specfile.INVENTORY_KINDS}}
REQUIRED = {"row": ("row", "corners", "measured", "reason", "closes_by"),
            **{k: ("item", "measured", "reason", "closes_by") for k in specfile.INVENTORY_KINDS}}
ATTEMPTS_NEEDED = 3


class UnmetError(specfile.SpecError):
    pass


def load(path: str | Path | None = None, spec: dict | None = None) -> list[dict]:
    """The list's entries, validated against the spec (rows, corners, conditions, inventory items)."""
    path = Path(path or UNMET)
    spec = spec if spec is not None else specfile.load()
    doc = specfile.read_yaml(path, "unmet list", UnmetError)
    if not isinstance(doc, dict) or not isinstance(doc.get("unmet"), list):
        raise UnmetError(f"{path}: top level must be a mapping with a list 'unmet:' (an empty list is [])")
    rows = {r["name"]: r for r in spec["parameters"]}
    items = specfile.inventory_items(spec)
    seen: dict[tuple[str, str], int] = {}
    for i, e in enumerate(doc["unmet"]):
        where = f"{path}: entry #{i + 1}"
        if not isinstance(e, dict):
            raise UnmetError(f"{where}: must be a mapping")
        kind = e.setdefault("kind", "row")
        if kind not in KINDS:
            raise UnmetError(f"{where}: kind '{kind}' is not one of {', '.join(KINDS)}")
        where += f" ({e.get('row', e.get('item', '?'))})"
        for k in REQUIRED[kind]:
            if k not in e or e[k] in (None, "", []):
                raise UnmetError(f"{where}: missing '{k}'")
        if set(e) - FIELDS[kind]:
            raise UnmetError(f"{where}: unknown field(s) {', '.join(sorted(set(e) - FIELDS[kind]))} for kind {kind}")
        if kind == "row":
            _row_entry(e, rows, seen, where, i)
        else:
            if e["item"] not in items[kind]:
                raise UnmetError(f"{where}: '{e['item']}' is not a {kind} of the spec's inventory "
                                 f"({', '.join(items[kind])})")
            if (kind, e["item"]) in seen:
                raise UnmetError(f"{where}: {kind} {e['item']} is already listed in entry #{seen[(kind, e['item'])]}")
            seen[(kind, e["item"])] = i + 1
            if e["measured"] != NOT_BUILT:
                raise UnmetError(f"{where}: measured of a {kind} must be '{NOT_BUILT}'")
        for k in ("reason", "closes_by"):
            if not isinstance(e[k], str) or "\n" in e[k].strip():
                raise UnmetError(f"{where}: {k} must be one line of text")
        ci = e.setdefault("ci", True)
        if not isinstance(ci, bool):
            raise UnmetError(f"{where}: ci must be true or false")
        if not ci and not e.get("cost"):
            raise UnmetError(f"{where}: ci: false (not run in make test) needs its CPU cost in 'cost'")
        if ci and e.get("cost"):
            raise UnmetError(f"{where}: 'cost' is only for entries with ci: false")
        _attempts(e, where)
    return doc["unmet"]


def _row_entry(e, rows, seen, where, i):
    row = rows.get(e["row"])
    if row is None:
        raise UnmetError(f"{where}: no spec row named '{e['row']}'")
    if not isinstance(e["corners"], list):
        raise UnmetError(f"{where}: corners must be a list")
    # view: the simulated view the entry covers (the schematic unless it says pex); a row's figure on the
    # extracted view is judged against its own entry, never the schematic's
    view = e.setdefault("view", "schematic")
    if view not in VIEWS:
        raise UnmetError(f"{where}: view '{view}' is not one of {', '.join(VIEWS)}")
    have = row["corners"] if view == "schematic" else [] if row.get("pex") is False else \
        specfile.pex_subset(row).get("corners", row["corners"])
    for cs in e["corners"]:
        specfile.parse_corner(cs)
        if cs not in have:
            raise UnmetError(f"{where}: corner {cs} is not one of the row's corners {have}"
                             + ("" if view == "schematic" else f" on the {view} view"))
        key = (e["row"], cs) if view == "schematic" else (e["row"], cs, view)
        if key in seen:
            raise UnmetError(f"{where}: {e['row']} {cs}{'' if view == 'schematic' else ' ' + view} is already "
                             f"listed in entry #{seen[key]}")
        seen[key] = i + 1
    if e.get("conditions") is not None and not isinstance(e["conditions"], dict):
        raise UnmetError(f"{where}: conditions must map condition names to the values the entry covers")
    if e.get("conditions") and ("fit" in row or row.get("reduce") == "sigma"):
        raise UnmetError(f"{where}: row {e['row']}'s figure spans all its conditions (a fit or a sigma): "
                         f"an entry cannot cover only some")
    for k, vals in (e.get("conditions") or {}).items():
        have = (row.get("conditions") or {}).get(k)
        if have is None:
            raise UnmetError(f"{where}: condition {k} is not a condition of row {e['row']}")
        try:
            vals = [float(v) for v in (vals if isinstance(vals, list) else [vals])]
        except (TypeError, ValueError):
            raise UnmetError(f"{where}: condition {k} has a value that is not a number")
        if any(v not in have for v in vals):
            raise UnmetError(f"{where}: condition {k} {vals} is not among the row's {have}")
        e["conditions"][k] = vals
    m = e["measured"]
    if m != NOT_MEASURED:
        try:
            e["measured"] = float(m)
        except (TypeError, ValueError):
            raise UnmetError(f"{where}: measured must be a number in {row['unit']} or '{NOT_MEASURED}', got '{m}'")
        if not math.isfinite(e["measured"]):
            raise UnmetError(f"{where}: measured must be a finite number, got '{m}'")
        if row.get("abs") and e["measured"] < 0:
            raise UnmetError(f"{where}: row {e['row']} reads the magnitude ({specfile.magnitude_symbol(row)}): "
                             f"measured must be >= 0, got {m}")


def hand_sections() -> set[str]:
    """The section numbers of docs/hand_analysis.md ('## 8. ...' -> '8')."""
    text = HAND.read_text() if HAND.is_file() else ""
    return set(re.findall(r"^##\s+(\d+)\.", text, re.M))


def _attempts(e, where):
    """attempts: [{commit, change, figure}]; analysis: 'docs/hand_analysis.md §N' naming a real section."""
    att = e.get("attempts")
    if att is not None:
        if not isinstance(att, list):
            raise UnmetError(f"{where}: attempts must be a list of {{commit, change, figure}}")
        for j, a in enumerate(att):
            if not isinstance(a, dict) or set(a) != {"commit", "change", "figure"}:
                raise UnmetError(f"{where}: attempt #{j + 1} must give exactly commit, change and figure")
            if not re.fullmatch(r"[0-9a-f]{7,40}", str(a["commit"])):
                raise UnmetError(f"{where}: attempt #{j + 1}: commit '{a['commit']}' is not a git commit hash")
            if not isinstance(a["change"], str) or not a["change"].strip():
                raise UnmetError(f"{where}: attempt #{j + 1}: change must say what was tried")
    an = e.get("analysis")
    if an is not None:
        m = re.fullmatch(r"docs/hand_analysis\.md §(\d+)", str(an))
        if not m:
            raise UnmetError(f"{where}: analysis must read 'docs/hand_analysis.md §N', got '{an}'")
        if m.group(1) not in hand_sections():
            raise UnmetError(f"{where}: analysis names section {m.group(1)}, which docs/hand_analysis.md does not have")


def out_of_reach(e: dict) -> bool:
    """Three recorded attempts and an analysis: the entry no longer blocks a release."""
    return len(e.get("attempts") or []) >= ATTEMPTS_NEEDED and bool(e.get("analysis"))


def blocking(entries: list[dict]) -> list[dict]:
    """Entries that block make signoff's verdict and a release: short of three attempts or an analysis."""
    return [e for e in entries if not out_of_reach(e)]


def attempt_figures(e: dict) -> list[float]:
    """The numeric figures of an entry's recorded attempts (printed beside its measured value)."""
    return [a["figure"] for a in e.get("attempts") or [] if isinstance(a["figure"], (int, float))]


def by_kind(entries: list[dict]) -> dict[str, int]:
    return {k: sum(1 for e in entries if e.get("kind", "row") == k) for k in KINDS}


def length_text(entries: list[dict]) -> str:
    bk = by_kind(entries)
    return (f"{len(entries)} entr{'y' if len(entries) == 1 else 'ies'} ("
            + ", ".join(f"{n} {k}" for k, n in bk.items()) + ")")


def index(entries: list[dict], view: str = "schematic") -> dict[tuple[str, str], dict]:
    """{(row, corner): entry} of the row entries that cover `view`."""
    return {(e["row"], cs): e for e in entries if e.get("kind", "row") == "row"
            and e.get("view", "schematic") == view for cs in e["corners"]}


def item_index(entries: list[dict]) -> dict[tuple[str, str], dict]:
    """{(kind, item): entry} of the inventory entries."""
    return {(e["kind"], e["item"]): e for e in entries if e.get("kind", "row") != "row"}


def covers(conditions: dict | None, cond: dict) -> bool:
    """Whether an entry's `conditions` ({name: [values]}, None or empty: all of them) cover one run's
    conditions `cond`: an entry covers only the conditions it lists. A condition the entry narrows that
    the run does not have (a planted fault's copy, other conditions) is not covered."""
    for k, vals in (conditions or {}).items():
        if k not in cond:
            return False
        try:
            v = float(cond[k])
        except (TypeError, ValueError):
            return False
        if not any(math.isclose(v, float(x), rel_tol=1e-9, abs_tol=1e-30) for x in vals):
            return False
    return True


def not_in_ci(entries: list[dict]) -> dict[tuple[str, str], dict | None]:
    """{(row, corner): the conditions the entry covers (None: all)} that make test does not run (their CPU
    cost is their entry's reason); a run whose conditions the entry does not cover still runs."""
    return {k: (e.get("conditions") or None) for k, e in index(entries).items() if not e["ci"]}


def skipped(skip: dict, row: str, corner: str, cond: dict) -> bool:
    """Whether the run of `row` at `corner` with conditions `cond` is one make test does not run."""
    return (row, corner) in skip and covers(skip[(row, corner)], cond)


# A listed figure is held as a bound: a row x corner on the list fails when this run's figure is further
# past the limit than the listed `measured` by more than TOLERANCE of the listed figure, and is reported
# improved (write the new number) when it is closer by more than that. 1 %: the list writes figures to
# three significant figures (up to 0.5 % rounding) and a rerun of the same sources on another machine moves
# the last digits (ngspice's time-step control follows floating-point order); a real regression or gain of
# a design change is larger. A count (unit count or errors) has no tolerance: one more is worse.
TOLERANCE = 0.01


def tolerance(row: dict, listed: float) -> float:
    if row.get("unit") in ("count", "errors", "1=correct"):
        return 0.0
    return TOLERANCE * abs(listed)


def against_listed(row: dict, listed, value: float) -> tuple[str, str]:
    """('worse' | 'improved' | 'as listed', one line) for this run's figure `value` of a listed row against
    the entry's `measured`, by the row's sense: the margin to its limit (negative past it), so a maximum
    row worsens upwards, a minimum row downwards and a two-sided one away from the side it fails."""
    if listed == NOT_MEASURED:
        return "improved", f"measured now ({fmt(value)}), listed {NOT_MEASURED}"
    m_new, m_old = specfile.limit_check(row, value)[1], specfile.limit_check(row, listed)[1]
    tol = tolerance(row, listed)
    if m_new < m_old - tol:
        return "worse", (f"{fmt(value)} {row['unit']} is worse than the listed {fmt(listed)} "
                         f"(by more than {TOLERANCE:.0%} of it)" if tol else
                         f"{fmt(value)} {row['unit']} is worse than the listed {fmt(listed)}")
    if m_new > m_old + tol:
        return "improved", f"{fmt(value)} {row['unit']} is better than the listed {fmt(listed)}"
    return "as listed", f"listed {fmt(listed)}"


def fmt(v) -> str:
    if isinstance(v, str):
        return v
    a = abs(v)
    return f"{v:.3g}" if (1e-3 <= a < 1e4) or a == 0 else f"{v:.3e}"


def table(entries: list[dict], spec: dict, measured: dict | None = None, built: dict | None = None) -> list[str]:
    """The list as tables by kind, with its length; `measured`: {(row, corner): (status, value)} of this
    run; `built`: {(kind, item): evidence text} of this run (ceripple.inventory)."""
    units = {r["name"]: r["unit"] for r in spec["parameters"]}
    rows = [e for e in entries if e.get("kind", "row") == "row"]
    items = [e for e in entries if e.get("kind", "row") != "row"]
    out = [f"spec/unmet.yaml: {length_text(entries)}; "
           f"{sum(len(e['corners']) for e in rows)} row x corner not yet met; "
           f"{len(blocking(entries))} block a release"]
    if rows:
        out += ["", "| row | corners | conditions | listed value | this run | in CI | attempts | reason | closes by |",
                "|---|---|---|---|---|---|---|---|---|"]
    for e in rows:
        cond = ", ".join(f"{k}={'/'.join(fmt(v) for v in vs)}" for k, vs in (e.get("conditions") or {}).items()) or "all"
        now = []
        for cs in e["corners"]:
            key = (e["row"], cs) if e.get("view", "schematic") == "schematic" else (e["row"], cs, e["view"])
            st, v = (measured or {}).get(key, (NOT_MEASURED, None))
            now.append(f"{cs}: {fmt(v) if v is not None else st}")
        listed = fmt(e["measured"]) + ("" if e["measured"] == NOT_MEASURED else f" {units[e['row']]}")
        view = "" if e.get("view", "schematic") == "schematic" else f" ({e['view']})"
        out.append(f"| {e['row']}{view} | {' '.join(e['corners'])} | {cond} | {listed} | {'; '.join(now)} | {_ci(e)} "
                   f"| {_att(e)} | {e['reason']} | {e['closes_by']} |")
    if items:
        out += ["", "| kind | item | this run | in CI | attempts | reason | closes by |", "|---|---|---|---|---|---|---|"]
    for e in items:
        now = (built or {}).get((e["kind"], e["item"]), "-")
        out.append(f"| {e['kind']} | {e['item']} | {now} | {_ci(e)} | {_att(e)} | {e['reason']} | {e['closes_by']} |")
    return out


def _ci(e):
    return "yes" if e.get("ci", True) else f"no ({e['cost']})"


def _att(e):
    n = len(e.get("attempts") or [])
    if not n and not e.get("analysis"):
        return "-"
    figs = attempt_figures(e)
    best = f", figures {'/'.join(fmt(f) for f in figs)}" if figs else ""
    return f"{n}{best}; {e.get('analysis') or 'no analysis'}" + (" (out of reach)" if out_of_reach(e) else "")
