"""Planted faults through the real checker: a spec row is run on a netlist derived by
ceripple.faults, and the checker's verdict on it is returned.  The test passes only if the checker
reports FAIL for the fault (and PASS for the same row on the real netlist, where asked).

    python -m ceripple.faultcheck ROW PLANT [--corner tt/27]
"""
from __future__ import annotations

import argparse
import copy
import sys

from ceripple import check, sim, specfile


def _row(spec, row_name: str, plant: str | None, corners) -> dict:
    """A copy of spec row `row_name` limited to `corners`, without Monte Carlo, with `plant` applied."""
    rows = [r for r in spec["parameters"] if r["name"] == row_name]
    if not rows:
        raise specfile.SpecError(f"no spec row named {row_name}")
    row = copy.deepcopy(rows[0])
    row["corners"] = row["short_corners"] = list(corners)
    row["mc"] = False
    if plant:
        row["plant"] = plant
        row.setdefault("metric", row_name)   # the bench prints the real row's name
        row["name"] = f"{row_name}__{plant}"
    return row


def verdicts_many(cases, corners=("tt/27",), form="short", spec=None):
    """{(row, plant): {corner: (status, value, note)}} for several planted rows run in one parallel batch
    (make test's planted faults then share the cores instead of running one after another)."""
    spec = spec or specfile.load()
    rows = [_row(spec, row_name, plant, corners) for row_name, plant in cases]
    if rows:
        sim.run_rows(rows, form=form, log=lambda *_: None, record_times=False)
    return {case: {cs: (st, v, note) for r, cs, st, v, m, mc, note in
                   check.evaluate({**spec, "parameters": [row]})}
            for case, row in zip(cases, rows)}


def verdicts(row_name: str, plant: str | None, corners=("tt/27",), form="short", spec=None):
    """{corner: (status, value, note)} of one spec row run (short form) with `plant` applied."""
    return verdicts_many([(row_name, plant)], corners, form, spec)[(row_name, plant)]


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="ceripple.faultcheck")
    p.add_argument("row")
    p.add_argument("plant")
    p.add_argument("--corner", action="append", default=None)
    a = p.parse_args(argv)
    v = verdicts(a.row, a.plant, tuple(a.corner or ["tt/27"]))
    for cs, (st, val, note) in v.items():
        print(f"{a.row} with {a.plant} at {cs}: {st} ({val}) {note}")
    # an errored run (note "ERROR ...") measured nothing: it is not a caught fault
    caught = all(st == "FAIL" and not note.startswith("ERROR") for st, _, note in v.values())
    print("fault CAUGHT" if caught else "fault NOT caught")
    return 0 if caught else 1


if __name__ == "__main__":
    sys.exit(main())
