"""Reading and validating spec/ceripple.yaml. A malformed row is a one-line error, never skipped."""
from __future__ import annotations

import math
from pathlib import Path

import yaml

from ceripple.spice import CORNERS, ROOT

SPEC = ROOT / "spec" / "ceripple.yaml"
# keys of the old ratchet: the checker's verdict against spec/unmet.yaml replaced them (issue 13)
RETIRED = {"short_corners": "every row runs at every corner in both forms; what does not fit CI goes on spec/unmet.yaml",
           "fault_ci": "planted faults run in CI; see tests/test_planted.py",
           "status": "a cell's state is the checker's verdict and spec/unmet.yaml",
           "timeout": "runs are limited by counts (each transient's step budget in its bench) and a CPU-time "
                      "backstop (the bench's *@ cpu: line), never by wall-clock seconds"}


INVENTORY_KINDS = ("view", "bench", "fault", "feature")
VIEW_NAMES = ("schematic", "layout", "drc", "lvs", "pex", "lef", "model", "datasheet")
# the views a block is handed over with beside its layout: of the top cell only (the pin table is its own)
HANDOVER_VIEWS = ("lef", "model", "datasheet")


class SpecError(ValueError):
    pass


def parse_corner(s: str) -> tuple[str, float]:
    try:
        c, t = str(s).split("/")
        t = float(t)
    except ValueError:
        raise SpecError(f"corner '{s}' is not 'corner/temperature' (e.g. tt/27)")
    if c not in CORNERS:
        raise SpecError(f"corner '{s}': '{c}' is not one of {' '.join(CORNERS)}")
    return c, t


def read_yaml(path: Path, what: str, error=SpecError):
    """A YAML file's contents; a missing or malformed file is a one-line `error`."""
    try:
        return yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{what} not found: {path}")
    except yaml.YAMLError as e:
        raise error(f"{path}: not valid YAML ({str(e).splitlines()[0]})")


def load(path: str | Path | None = None) -> dict:
    path = Path(path or SPEC)
    spec = read_yaml(path, "spec file")
    validate(spec, path)
    return spec


PIN_KEYS = {"direction", "domain", "range", "unit", "description"}
PIN_DIRECTIONS = ("input", "output", "inout", "ground")


def _validate_pins(spec: dict, path) -> None:
    """Each pin a mapping of PIN_KEYS only (a comma in an unquoted description of a YAML flow mapping
    splits it into stray keys), with a direction and a description."""
    if not isinstance(spec["pins"], dict) or not spec["pins"]:
        raise SpecError(f"{path}: pins must map each pin's name to its direction, domain and description")
    for name, p in spec["pins"].items():
        if not isinstance(p, dict):
            raise SpecError(f"{path}: pin {name} must be a mapping")
        stray = sorted(str(k) for k in set(p) - PIN_KEYS)
        if stray:
            raise SpecError(f"{path}: pin {name} has stray key(s) {', '.join(repr(k) for k in stray)} (quote a "
                            f"description that holds a comma)")
        if p.get("direction") not in PIN_DIRECTIONS or not isinstance(p.get("description"), str):
            raise SpecError(f"{path}: pin {name} needs a direction ({', '.join(PIN_DIRECTIONS)}) and a description")


def validate(spec: dict, path="spec") -> None:
    if not isinstance(spec, dict):
        raise SpecError(f"{path}: top level must be a mapping")
    for key in ("pdk", "pins", "parameters", "cells", "inventory"):
        if key not in spec:
            raise SpecError(f"{path}: missing '{key}' section")
    if not isinstance(spec["pdk"], str) or not spec["pdk"]:
        raise SpecError(f"{path}: pdk must name the kit under $PDK_ROOT (e.g. sky130A)")
    tlim = _temperature_bounds(spec, path)
    if not isinstance(spec["cells"], list) or not all(isinstance(c, str) for c in spec["cells"]):
        raise SpecError(f"{path}: cells must be a list of cell names")
    _validate_inventory(spec, path)
    _validate_pins(spec, path)
    seen = set()
    for i, row in enumerate(spec["parameters"]):
        where = f"{path}: parameter #{i + 1} ({row.get('name', '?') if isinstance(row, dict) else row})"
        if not isinstance(row, dict):
            raise SpecError(f"{where}: must be a mapping")
        for key in ("name", "cell", "spec", "unit", "bench", "corners"):
            if key not in row:
                raise SpecError(f"{where}: missing '{key}'")
        for k in set(row) & set(RETIRED):
            raise SpecError(f"{where}: '{k}' is retired: {RETIRED[k]}")
        if isinstance(row.get("mc"), dict) and "short_corners" in row["mc"]:
            raise SpecError(f"{where}: mc 'short_corners' is retired: {RETIRED['short_corners']}")
        if row["name"] in seen:
            raise SpecError(f"{where}: duplicate name")
        seen.add(row["name"])
        if row["cell"] not in spec["cells"]:
            raise SpecError(f"{where}: cell '{row['cell']}' not in cells:")
        lim = row["spec"]
        if not isinstance(lim, dict) or not set(lim) & {"minimum", "maximum"} or \
                set(lim) - {"minimum", "maximum", "typical", "strict"}:
            raise SpecError(f"{where}: spec must give minimum and/or maximum (and strict: true where equal fails)")
        for k, v in lim.items():
            if k == "strict":
                if not isinstance(v, bool):
                    raise SpecError(f"{where}: spec strict must be true or false")
            elif not isinstance(v, (int, float)) or isinstance(v, bool):
                raise SpecError(f"{where}: spec {k} '{v}' is not a number")
        if "required" not in row:
            raise SpecError(f"{where}: missing 'required' (null for an added row)")
        if row["required"] is None and not row.get("added"):
            raise SpecError(f"{where}: a row without a required figure must be marked added: true")
        for c in row["corners"]:
            _, temp = parse_corner(c)
            if tlim and not tlim[0] <= temp <= tlim[1]:
                raise SpecError(f"{where}: corner {c} lies outside default_conditions.temperature "
                                f"[{tlim[0]:g}, {tlim[1]:g}] C")
        if "scale" in row:
            try:  # YAML 1.1 reads 1.0e9 (no exponent sign) as a string
                row["scale"] = float(row["scale"])
            except (TypeError, ValueError):
                raise SpecError(f"{where}: scale '{row['scale']}' is not a number")
        if "top_level" in row and (row["top_level"] is not True or row["corners"] != ["tt/27"]):
            raise SpecError(f"{where}: top_level: true (the top cell simulated whole) runs at tt/27 only")
        if "abs" in row and not isinstance(row["abs"], bool):
            raise SpecError(f"{where}: abs must be true or false (true: the row reads the magnitude |x|)")
        if "fit" in row:
            _validate_fit(row, where)
        if "pex" in row:
            _validate_pex(row, where)
        for sec in ("conditions", "short"):
            for k, vals in (row.get(sec) or {}).items():
                if not isinstance(vals, list):
                    raise SpecError(f"{where}: {sec} {k} must be a list of numbers")
                try:  # YAML 1.1 reads 1e-6 (no dot) as a string
                    row[sec][k] = [float(v) for v in vals]
                except (TypeError, ValueError):
                    raise SpecError(f"{where}: {sec} {k} has a value that is not a number: {vals}")


def _validate_inventory(spec: dict, path) -> None:
    inv = spec["inventory"]
    if not isinstance(inv, dict) or set(inv) != {"views", "benches", "faults", "features"}:
        raise SpecError(f"{path}: inventory must give exactly views, benches, faults and features")
    views = inv["views"]
    if not isinstance(views, dict):
        raise SpecError(f"{path}: inventory views must map each cell to its views")
    for cell, vs in views.items():
        if cell not in spec["cells"]:
            raise SpecError(f"{path}: inventory views: '{cell}' is not one of cells:")
        if not isinstance(vs, list) or any(v not in VIEW_NAMES for v in vs):
            raise SpecError(f"{path}: inventory views of {cell}: each one of {', '.join(VIEW_NAMES)}")
        if cell != spec["cells"][-1] and set(vs) & set(HANDOVER_VIEWS):
            raise SpecError(f"{path}: inventory views of {cell}: {', '.join(HANDOVER_VIEWS)} are the top cell's "
                            f"({spec['cells'][-1]}) hand-over views")
    need = {"benches": {"name", "what"}, "faults": {"name", "check", "what"}, "features": {"name", "row", "what"}}
    for sec, keys in need.items():
        if not isinstance(inv[sec], list):
            raise SpecError(f"{path}: inventory {sec} must be a list")
        names = set()
        for it in inv[sec]:
            if not isinstance(it, dict) or set(it) != keys:
                raise SpecError(f"{path}: inventory {sec}: each item gives exactly {', '.join(sorted(keys))}: {it}")
            if it["name"] in names:
                raise SpecError(f"{path}: inventory {sec}: '{it['name']}' twice")
            names.add(it["name"])


def inventory_items(spec: dict) -> dict[str, list[str]]:
    """{kind: [item names]} of the spec's inventory (views as '<cell>/<view>')."""
    inv = spec["inventory"]
    return {"view": [f"{c}/{v}" for c, vs in inv["views"].items() for v in vs],
            "bench": [b["name"] for b in inv["benches"]],
            "fault": [f["name"] for f in inv["faults"]],
            "feature": [f["name"] for f in inv["features"]]}


def _temperature_bounds(spec: dict, path) -> tuple[float, float] | None:
    """(minimum, maximum) of default_conditions.temperature, which bounds every corner's temperature."""
    t = (spec.get("default_conditions") or {}).get("temperature")
    if t is None:
        return None
    try:
        return float(t["minimum"]), float(t["maximum"])
    except (KeyError, TypeError, ValueError):
        raise SpecError(f"{path}: default_conditions.temperature needs numeric minimum and maximum")


def pex_subset(row: dict) -> dict:
    """The row's extracted-view subset (`pex:` corners / conditions / grid); {} where it names none or
    keeps the row off the extracted view (pex: false, which sim._has_view reads)."""
    px = row.get("pex")
    return px if isinstance(px, dict) else {}


def _validate_pex(row: dict, where: str) -> None:
    """pex: {corners, conditions, grid}: where the row runs on the extracted view (an extracted run costs several
    schematic ones). A subset of the schematic's: its corners among the row's, every condition of the row
    given, each value one the row's conditions list, so that each extracted figure has a schematic figure
    at the same point to stand beside (check.views_side_by_side)."""
    px = row["pex"]
    if px is False:
        return                  # not run on the extracted view (the spec says why beside it)
    if not isinstance(px, dict) or not px or set(px) - {"corners", "conditions", "grid"}:
        raise SpecError(f"{where}: pex must be false or give corners, conditions and/or grid (the extracted view's subset)")
    if "grid" in px:
        full = (row.get("tune") or {}).get("grid")
        g = px["grid"]
        if not full or not isinstance(g, dict) or set(g) != set(full) or any(
                not isinstance(v, list) or not v or any(x not in full[k] for x in v) for k, v in g.items()):
            raise SpecError(f"{where}: pex grid must give each of the row's tune grid keys, a subset of its values "
                            f"({full})")
    cs = px.get("corners", row["corners"])
    if not isinstance(cs, list) or not cs or any(c not in row["corners"] for c in cs):
        raise SpecError(f"{where}: pex corners {cs} must be a non-empty list of the row's corners {row['corners']}")
    if "conditions" in px:
        conds, mine = row.get("conditions") or {}, px["conditions"]
        if not isinstance(mine, dict) or set(mine) != set(conds):
            raise SpecError(f"{where}: pex conditions must give each of the row's conditions "
                            f"({', '.join(conds) or 'none'}), a subset of its values")
        for k, vals in mine.items():
            try:
                vals = [float(v) for v in vals] if isinstance(vals, list) and vals else None
            except (TypeError, ValueError):
                vals = None
            full = [float(v) for v in conds[k]]
            if vals is None or any(not any(math.isclose(v, f, rel_tol=1e-9) for f in full) for v in vals):
                raise SpecError(f"{where}: pex conditions {k} {mine[k]} must be a non-empty list of the row's "
                                f"values {conds[k]}")
            mine[k] = vals


def _validate_fit(row: dict, where: str) -> None:
    """fit: {x, y, min_slope}: the row's figure is the largest deviation (%FS) of y from a straight line
    through (x, y) over its conditions, and the line must rise (or, for a negative min_slope, fall) at
    least |min_slope| in y's unit per x's unit: a flat, inverted or vanishing transfer is no transfer.
    The figure is set by the fit itself, so a fit row takes no scale, abs or Monte Carlo seeds (the fit is
    over the nominal runs; a seed would be dropped unseen)."""
    fit = row["fit"]
    if not isinstance(fit, dict) or set(fit) != {"x", "y", "min_slope"}:
        raise SpecError(f"{where}: fit must give exactly x, y (METRIC names) and min_slope (the floor of the "
                        f"transfer's slope, its sign the transfer's)")
    try:  # YAML 1.1 reads 1.0e3 (no exponent sign) as a string
        fit["min_slope"] = float(fit["min_slope"])
    except (TypeError, ValueError):
        raise SpecError(f"{where}: fit min_slope '{fit['min_slope']}' is not a number")
    if fit["min_slope"] == 0 or not math.isfinite(fit["min_slope"]):
        raise SpecError(f"{where}: fit min_slope must be a finite non-zero slope (its sign is the transfer's)")
    for k in ("scale", "abs", "reduce", "tune"):
        if k in row:
            raise SpecError(f"{where}: a fit row takes no '{k}' (its figure is the fit's %FS deviation)")
    mc = row.get("mc")
    if mc not in (None, False) and (mc or {}).get("seeds", 0) + (mc or {}).get("short_seeds", 0) > 0:
        raise SpecError(f"{where}: a fit row takes no Monte Carlo seeds (the fit is over the nominal runs)")


def is_figure(v) -> bool:
    """A finite number (not a bool): anything else (NaN, an infinity, a missing or textual value) is no
    figure, whatever a comparison with it would say."""
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def limit_check(row: dict, value: float) -> tuple[bool, float]:
    """(pass, margin) in the row's unit; margin > 0 means inside the limit. At the limit itself a row
    passes, unless its spec says strict: true (the requirement reads "<" or ">": equal fails). Both limits
    of a two-sided row are checked; the margin is the smaller. A value that is not a finite number never
    passes (margin nan): a NaN compares false and an infinity would pass a one-sided limit."""
    if not is_figure(value):
        return False, float("nan")
    lim = row["spec"]
    margins = []
    if "maximum" in lim:
        margins.append(lim["maximum"] - value)
    if "minimum" in lim:
        margins.append(value - lim["minimum"])
    m = min(margins)
    return (m > 0 if lim.get("strict") else m >= 0), m


def worst(row: dict, vals) -> float:
    """The worst of a row's figures against its limit: the largest for a maximum, the smallest for a
    minimum, and for a two-sided limit whichever of the two extremes has the smaller margin (each side
    is checked). Every figure must be finite (a NaN in max/min makes the answer depend on the order)."""
    vals = [float(v) for v in vals]
    if not vals:
        raise ValueError("no figure to reduce")
    bad = [v for v in vals if not math.isfinite(v)]
    if bad:
        raise ValueError(f"non-finite figure {bad[0]}")
    lo, hi = min(vals), max(vals)
    lim = row["spec"]
    if "maximum" in lim and "minimum" in lim:
        return lo if limit_check(row, lo)[1] < limit_check(row, hi)[1] else hi
    return hi if "maximum" in lim else lo


def magnitude_symbol(row: dict) -> str:
    """How an abs: true row's figure is written: |I| for a current, |V| for a voltage, else |x|."""
    unit = str(row.get("unit", ""))
    return "|I|" if unit.endswith("A") else "|V|" if unit.endswith("V") else "|x|"
