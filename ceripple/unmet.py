"""The one list of figures not yet met: spec/unmet.yaml.

Each entry names a spec row, the corners (and, where it is narrower than the row, the conditions) it
covers, the value last measured in the row's unit (or NOT MEASURED), the reason in one line and the
change expected to close it.  An entry with ``ci: false`` is not run by ``make test`` at all; its
reason is the CPU cost, given in ``cost``.

The checker reads the list (ceripple.check):
- a row x corner that FAILs, errors or is NOT MEASURED and is not listed fails CI;
- a listed row x corner that PASSes fails CI ("remove it from spec/unmet.yaml");
- the full form (make signoff, make release) fails while the list holds an entry.
"""
from __future__ import annotations

from pathlib import Path

from ceripple import specfile
from ceripple.spice import ROOT

UNMET = ROOT / "spec" / "unmet.yaml"
NOT_MEASURED = "NOT MEASURED"
FIELDS = {"row", "corners", "conditions", "measured", "reason", "closes_by", "ci", "cost"}
REQUIRED = ("row", "corners", "measured", "reason", "closes_by")


class UnmetError(specfile.SpecError):
    pass


def load(path: str | Path | None = None, spec: dict | None = None) -> list[dict]:
    """The list's entries, validated against the spec (rows, corners, conditions)."""
    path = Path(path or UNMET)
    spec = spec if spec is not None else specfile.load()
    doc = specfile.read_yaml(path, "unmet list", UnmetError)
    if not isinstance(doc, dict) or not isinstance(doc.get("unmet"), list):
        raise UnmetError(f"{path}: top level must be a mapping with a list 'unmet:' (an empty list is [])")
    rows = {r["name"]: r for r in spec["parameters"]}
    seen: dict[tuple[str, str], int] = {}
    for i, e in enumerate(doc["unmet"]):
        where = f"{path}: entry #{i + 1}"
        if not isinstance(e, dict):
            raise UnmetError(f"{where}: must be a mapping")
        where += f" ({e.get('row', '?')})"
        for k in REQUIRED:
            if k not in e or e[k] in (None, "", []):
                raise UnmetError(f"{where}: missing '{k}'")
        if set(e) - FIELDS:
            raise UnmetError(f"{where}: unknown field(s) {', '.join(sorted(set(e) - FIELDS))}")
        row = rows.get(e["row"])
        if row is None:
            raise UnmetError(f"{where}: no spec row named '{e['row']}'")
        if not isinstance(e["corners"], list):
            raise UnmetError(f"{where}: corners must be a list")
        for cs in e["corners"]:
            specfile.parse_corner(cs)
            if cs not in row["corners"]:
                raise UnmetError(f"{where}: corner {cs} is not one of the row's corners {row['corners']}")
            if (e["row"], cs) in seen:
                raise UnmetError(f"{where}: {e['row']} {cs} is already listed in entry #{seen[(e['row'], cs)]}")
            seen[(e["row"], cs)] = i + 1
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
    return doc["unmet"]


def index(entries: list[dict]) -> dict[tuple[str, str], dict]:
    """{(row, corner): entry}."""
    return {(e["row"], cs): e for e in entries for cs in e["corners"]}


def not_in_ci(entries: list[dict]) -> set[tuple[str, str]]:
    """Row x corner pairs that make test does not run (their CPU cost is their entry's reason)."""
    return {k for k, e in index(entries).items() if not e["ci"]}


def fmt(v) -> str:
    if isinstance(v, str):
        return v
    a = abs(v)
    return f"{v:.3g}" if (1e-3 <= a < 1e4) or a == 0 else f"{v:.3e}"


def table(entries: list[dict], spec: dict, measured: dict | None = None) -> list[str]:
    """The list as a table, with its length; `measured`: {(row, corner): (status, value)} of this run."""
    units = {r["name"]: r["unit"] for r in spec["parameters"]}
    out = [f"spec/unmet.yaml: {len(entries)} entr{'y' if len(entries) == 1 else 'ies'} "
           f"({sum(len(e['corners']) for e in entries)} row x corner), figures not yet met"]
    if not entries:
        return out
    out += ["", "| row | corners | conditions | listed value | this run | in CI | reason | closes by |",
            "|---|---|---|---|---|---|---|---|"]
    for e in entries:
        cond = ", ".join(f"{k}={'/'.join(fmt(v) for v in vs)}" for k, vs in (e.get("conditions") or {}).items()) or "all"
        now = []
        for cs in e["corners"]:
            st, v = (measured or {}).get((e["row"], cs), (NOT_MEASURED, None))
            now.append(f"{cs}: {fmt(v) if v is not None else st}")
        listed = fmt(e["measured"]) + ("" if e["measured"] == NOT_MEASURED else f" {units[e['row']]}")
        ci = "yes" if e.get("ci", True) else f"no ({e['cost']})"
        out.append(f"| {e['row']} | {' '.join(e['corners'])} | {cond} | {listed} | {'; '.join(now)} | {ci} "
                   f"| {e['reason']} | {e['closes_by']} |")
    return out
