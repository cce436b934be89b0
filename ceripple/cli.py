"""Command line: ``python -m ceripple <command>`` (also the ``ceripple`` script)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path


def _kv(items):
    out = {}
    for it in items or []:
        if "=" not in it:
            raise SystemExit(f"ceripple: bad --param '{it}' (want NAME=VALUE)")
        k, v = it.split("=", 1)
        try:
            out[k] = float(v)
        except ValueError:
            raise SystemExit(f"ceripple: --param {k} needs a number, got '{v}'")
    return out


def cmd_run(a) -> int:
    from ceripple import spice, specfile
    try:
        job = spice.Job(bench=Path(a.bench), corner=a.corner, temp=a.temp, params=_kv(a.param),
                        view=a.view, seed=a.seed, plant=a.plant or "", pdk=specfile.load(a.spec)["pdk"])
        r = spice.run(job)
    except (spice.SpiceError, specfile.SpecError) as e:
        print(f"ceripple run: {e}", file=sys.stderr)
        return 2
    for k, v in r.metrics.items():
        print(f"METRIC {k} {v:.6g}")
    st = r.stats
    print(f"# {st.get('cpu_s', 0):.1f} CPU-s, {st.get('accepted', '-')} accepted / {st.get('rejected', '-')} "
          f"rejected points, {st.get('iterations', '-')} iterations, in {r.rundir}")
    return 0


def cmd_sim(a) -> int:
    from ceripple import sim
    return sim.main(a)


def cmd_check(a) -> int:
    from ceripple import check
    return check.main(a)


def _spec_and_list(cmd):
    """(spec, unmet entries), or None after a one-line error naming the command."""
    from ceripple import specfile, unmet
    try:
        spec = specfile.load()
        return spec, unmet.load(None, spec)
    except specfile.SpecError as e:
        print(f"ceripple {cmd}: {e}", file=sys.stderr)
        return None


def cmd_unmet(a) -> int:
    from ceripple import check, unmet
    got = _spec_and_list("unmet")
    if got is None:
        return 2
    spec, entries = got
    from ceripple import inventory
    now = check.measured_by_view(spec, check.spec_views(spec), a.form, entries)
    built = {(k, i): ("built: " if ok else "") + why for k, i, ok, why in inventory.evaluate(spec, a.form, a.view, now)}
    print("\n".join(unmet.table(entries, spec, now, built)))
    return 0


def cmd_release(a) -> int:
    import subprocess
    from argparse import Namespace
    from ceripple import check
    from ceripple.spice import ROOT
    got = _spec_and_list("release")
    if got is None:
        return 2
    _, entries = got
    from ceripple import unmet
    block = unmet.blocking(entries)
    if block:
        print(f"ceripple release: refused: spec/unmet.yaml holds {len(block)} of {len(entries)} entries short of "
              f"{unmet.ATTEMPTS_NEEDED} recorded attempts and an analysis (no release while a figure is not met, "
              f"unless shown out of reach): {', '.join(e.get('row') or e['item'] for e in block)}", file=sys.stderr)
        return 1
    # every view the spec names (the schematic and the extracted one), each result this run's
    if check.main(Namespace(spec=None, unmet=None, view=None, form="full", datasheet="")) != 0:
        print("ceripple release: refused: the full-form check (make signoff) does not pass on every view the "
              "specification names", file=sys.stderr)
        return 1
    import re
    version = re.search(r'^version\s*=\s*"([^"]+)"', (ROOT / "pyproject.toml").read_text(), re.M).group(1)
    if a.dry_run:
        print(f"ceripple release: v{version} could be tagged")
        return 0
    return subprocess.run(["git", "tag", "-a", f"v{version}", "-m", f"ceripple v{version}"], cwd=ROOT).returncode


def cmd_times(a) -> int:
    import json
    from ceripple.spice import BUILD
    f = BUILD / "times.json"
    if not f.is_file():
        print("times: no build/times.json (run ceripple sim first)", file=sys.stderr)
        return 2
    d = json.loads(f.read_text())
    print(f"{'bench':28s} {'runs':>5s} {'err':>4s} {'CPU s':>9s} {'max CPU s':>10s} {'points':>10s} "
          f"{'max points':>10s} {'backstop':>8s}")
    for b, t in sorted(d.items(), key=lambda kv: -kv[1]["cpu_s"]):
        print(f"{b:28s} {t['runs']:5d} {t['errors']:4d} {t['cpu_s']:9.1f} {t['cpu_max_s']:10.1f} {t['points']:10d} "
              f"{t['points_max']:10d} {t['backstop_used']:7.0%}")
    print(f"{'all':28s} {sum(t['runs'] for t in d.values()):5d} {sum(t['errors'] for t in d.values()):4d} "
          f"{sum(t['cpu_s'] for t in d.values()):9.1f}")
    return 0


def cmd_kit(a) -> int:
    """The kit the spec's pdk: names, found under $PDK_ROOT; else one line and exit 2."""
    from ceripple import spice, specfile
    try:
        pdk = specfile.load(a.spec)["pdk"]
        print(f"kit {pdk}: {spice.kit_lib(pdk)}")
    except (spice.SpiceError, specfile.SpecError) as e:
        print(f"ceripple kit: {e}", file=sys.stderr)
        return 2
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="ceripple")
    sub = p.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="run one bench once and print its METRIC lines")
    r.add_argument("bench")
    r.add_argument("--corner", default="tt")
    r.add_argument("--temp", type=float, default=27.0)
    r.add_argument("--param", action="append", metavar="NAME=VALUE")
    r.add_argument("--view", default="schematic")
    r.add_argument("--seed", type=int, default=None, help="mismatch MC seed (uses <corner>_mm)")
    r.add_argument("--plant", default=None, help="a derivation of ceripple/faults.py, applied in the run folder")
    r.add_argument("--spec", default=None, help="the spec whose pdk: names the kit (default spec/ceripple.yaml)")
    r.set_defaults(fn=cmd_run)
    s = sub.add_parser("sim", help="run the benches of the spec table")
    s.add_argument("--form", choices=("short", "full"), default="short")
    s.add_argument("--cell", default=None, help="only rows of this cell")
    s.add_argument("--param", dest="only", action="append", help="only this spec row (repeatable)")
    s.add_argument("--view", default="schematic")
    s.add_argument("--corners", default=None, help="comma list of process corners (tt,ss) or corners (ss/-20) "
                   "to run of each row's; an item that selects no corner is an error")
    s.add_argument("--spec", default=None)
    s.add_argument("--jobs", type=int, default=None)
    s.set_defaults(fn=cmd_sim)
    c = sub.add_parser("check", help="the spec table against one form's results and spec/unmet.yaml (CI's verdict)")
    c.add_argument("--form", choices=("short", "full"), default="short",
                   help="short: make test's run; full: make signoff's (fails while the unmet list holds a row)")
    c.add_argument("--spec", default=None)
    c.add_argument("--unmet", default=None, help="the unmet list (default spec/unmet.yaml)")
    c.add_argument("--view", default=None, choices=("schematic", "pex"),
                   help="only this view (default: every view the spec names, schematic and pex)")
    c.add_argument("--datasheet", default="", help="also write the table as a datasheet at this path")
    c.set_defaults(fn=cmd_check)
    u = sub.add_parser("unmet", help="print spec/unmet.yaml as a table, with its length")
    u.add_argument("--form", choices=("short", "full"), default="short", help="whose run's numbers to show beside it")
    u.add_argument("--view", default="schematic")
    u.set_defaults(fn=cmd_unmet)
    rl = sub.add_parser("release", help="tag a release: refused while spec/unmet.yaml holds a row or the full check fails")
    rl.add_argument("--dry-run", action="store_true", help="say whether a release could be cut, tag nothing")
    rl.set_defaults(fn=cmd_release)
    t = sub.add_parser("times", help="per-bench CPU seconds and time points of the last sim (a benchmark, not a test)")
    t.set_defaults(fn=cmd_times)
    k = sub.add_parser("kit", help="check that the kit the spec names (pdk:) is under $PDK_ROOT")
    k.add_argument("--spec", default=None)
    k.set_defaults(fn=cmd_kit)
    a = p.parse_args(argv)
    return a.fn(a)
