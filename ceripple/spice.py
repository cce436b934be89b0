"""Batch ngspice runner.

A bench (benches/tb_<cell>_<what>.spice) holds only the test circuit and its
.control block.  The runner writes a deck per run that puts in front of it:
the kit library at the chosen corner (``<corner>_mm`` for mismatch Monte
Carlo, with ``.options seed=N``), the temperature, the sizing parameter file,
the DUT cell netlists of the chosen *view* (schematic: netlist/<cell>.spice;
pex: build/pex/<cell>.pex.spice), and the run's conditions as ``.param`` and
``.csparam`` (so the .control block can read them as vectors).

A bench names the cells it needs in a comment line ``*@ cells: a b c``.
Figures are printed as ``METRIC <name> <value>``; only those are parsed.
"""
from __future__ import annotations

import concurrent.futures as cf
import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field, asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RUNS = BUILD / "runs"
SOLAR = ROOT / "tests" / "cases" / "solar.spice"
BENCHLIB = ROOT / "benches" / "lib"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VIEWS = ("schematic", "pex")

METRIC_RE = re.compile(r"^METRIC\s+(\S+)\s+(\S+)\s*$", re.M)
# ngspice keeps going after some failures; these strings mean the figure is void
FAIL_PATTERNS = ("timestep too small", "no convergence", "singular matrix",
                 "Error on line", "could not find a valid modelname",
                 "unknown subckt", "Unknown subckt", "doAnalyses: TRAN:  Timestep",
                 "simulation(s) aborted", "fatal error")


SPICEINIT = "set num_threads=1\n"


class SpiceError(RuntimeError):
    """A run that produced no trustworthy figure."""


def pdk_root() -> Path:
    p = os.environ.get("PDK_ROOT")
    if not p:
        raise SpiceError("PDK_ROOT is not set: point it at the directory that holds sky130A")
    lib = Path(p) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise SpiceError(f"PDK_ROOT={p} has no sky130A/libs.tech/combined/sky130.lib.spice")
    return Path(p)


def ngspice_bin() -> str:
    exe = os.environ.get("NGSPICE", "ngspice")
    path = shutil.which(exe)
    if not path:
        raise SpiceError(f"ngspice not found on PATH (looked for '{exe}'; set NGSPICE=)")
    return path


def nproc() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:  # pragma: no cover
        return os.cpu_count() or 1


def cells_of(bench_text: str) -> list[str]:
    m = re.search(r"^\*@\s*cells:\s*(.*)$", bench_text, re.M)
    return m.group(1).split() if m else []


def view_file(cell: str, view: str, netlist_dir: Path | None = None) -> Path:
    if view not in VIEWS:
        raise SpiceError(f"unknown view '{view}' (one of {', '.join(VIEWS)})")
    if view == "schematic":
        return (netlist_dir or ROOT / "netlist") / f"{cell}.spice"
    return BUILD / "pex" / f"{cell}.pex.spice"


@dataclass
class Job:
    bench: Path
    corner: str = "tt"
    temp: float = 27.0
    params: dict = field(default_factory=dict)
    view: str = "schematic"
    seed: int | None = None          # set => mismatch MC (<corner>_mm)
    timeout: float = 900.0
    netlist_dir: Path | None = None  # a derived (faulted) copy of netlist/
    overrides: dict = field(default_factory=dict)  # cell -> replacement netlist file
    tag: str = ""

    def key(self) -> str:
        d = dict(bench=str(self.bench), corner=self.corner, temp=self.temp,
                 params=sorted(self.params.items()), view=self.view, seed=self.seed,
                 nd=str(self.netlist_dir), ov=sorted((k, str(v)) for k, v in self.overrides.items()),
                 tag=self.tag, timeout=self.timeout)
        return hashlib.sha1(json.dumps(d, default=str).encode()).hexdigest()[:12]


@dataclass
class Result:
    job: dict
    metrics: dict
    wall: float
    rundir: str
    error: str | None = None


def fmt(v) -> str:
    return repr(float(v)) if isinstance(v, (int, float)) else str(v)


def build_deck(job: Job) -> str:
    if job.corner not in CORNERS:
        raise SpiceError(f"unknown corner '{job.corner}' (one of {' '.join(CORNERS)})")
    bench = Path(job.bench)
    if not bench.is_file():
        raise SpiceError(f"bench not found: {bench}")
    text = bench.read_text()
    title, _, body = text.partition("\n")
    lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    section = job.corner + ("_mm" if job.seed is not None else "")
    head = [title, f"* ceripple runner: corner={section} temp={job.temp} view={job.view} seed={job.seed}",
            f'.lib "{lib}" {section}', f".temp {fmt(job.temp)}"]
    if job.seed is not None:
        head.append(f".options seed={int(job.seed)}")
    # the solar model is the one test-bench source every bench shares; included first so that
    # it is the definition in force (ngspice keeps the first .subckt of a name)
    head.append(f'.include "{SOLAR}"')
    # bench-only helpers shared by several benches (benches/lib: sources, never a circuit element)
    for f in sorted(BENCHLIB.glob("*.spice")) if BENCHLIB.is_dir() else []:
        head.append(f'.include "{f}"')
    params = (Path(job.netlist_dir) if job.netlist_dir else ROOT / "netlist") / "params.spice"
    if params.is_file():
        head.append(f'.include "{params}"')
    for cell in cells_of(text):
        f = Path(job.overrides.get(cell) or view_file(cell, job.view, job.netlist_dir))
        if not f.is_file():
            raise SpiceError(f"{job.view} view of cell '{cell}' missing: {f}")
        head.append(f'.include "{f}"')
    for k, v in job.params.items():
        head.append(f".param {k}={fmt(v)}")
        head.append(f".csparam {k}={fmt(v)}")
    return "\n".join(head) + "\n" + body


def parse_metrics(text: str) -> dict:
    out = {}
    for name, val in METRIC_RE.findall(text):
        try:
            out[name] = float(val)
        except ValueError:
            raise SpiceError(f"METRIC {name} has a non-numeric value '{val}'")
    return out


def run(job: Job) -> Result:
    """Run one job; raises SpiceError with a one-line reason on any failure."""
    exe = ngspice_bin()
    deck = build_deck(job)
    rundir = RUNS / f"{Path(job.bench).stem}-{job.corner}-{job.key()}"
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "deck.spice").write_text(deck)
    # one thread per ngspice: run_many already fills every core with jobs. ngspice 45 reads its own
    # num_threads (default 2) from .spiceinit in the run folder and ignores OMP_NUM_THREADS; two
    # two-thread runs pinned to 2 cores spin-wait on each other (a 19 s unit deck ran > 6 min).
    (rundir / ".spiceinit").write_text(SPICEINIT)
    t0 = time.time()
    try:
        env = {**os.environ, "OMP_NUM_THREADS": "1"}
        p = subprocess.run([exe, "-b", "deck.spice"], cwd=rundir, capture_output=True, env=env,
                           text=True, timeout=job.timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as e:
        # keep what the run printed (a timeout is a result too: how far it got)
        part = "\n".join(x.decode(errors="replace") if isinstance(x, bytes) else (x or "")
                         for x in (e.stdout, e.stderr))
        (rundir / "ngspice.log").write_text(part)
        reached = re.findall(r"Reference value\s*:\s*(\S+)", part)
        where = f", simulated time reached {reached[-1]} s" if reached else ""
        raise SpiceError(f"{rundir.name}: timeout after {job.timeout:.0f} s{where} (log {rundir/'ngspice.log'})")
    wall = time.time() - t0
    log = p.stdout + "\n" + p.stderr
    (rundir / "ngspice.log").write_text(log)
    bad = [s for s in FAIL_PATTERNS if s.lower() in log.lower()]
    metrics = parse_metrics(p.stdout)
    if bad:
        raise SpiceError(f"{rundir.name}: ngspice reported '{bad[0]}' (log {rundir/'ngspice.log'})")
    if p.returncode != 0:
        raise SpiceError(f"{rundir.name}: ngspice exit {p.returncode} (log {rundir/'ngspice.log'})")
    # a bench that checks its own stimulus/sequence declares a broken run with an INVALID line
    invalid = [l[8:].strip() for l in p.stdout.splitlines() if l.startswith("INVALID ")]
    if invalid:
        raise SpiceError(f"{rundir.name}: invalid run: {invalid[0]} (log {rundir/'ngspice.log'})")
    if not metrics:
        raise SpiceError(f"{rundir.name}: bench printed no METRIC line (log {rundir/'ngspice.log'})")
    res = Result(job=_jobdict(job), metrics=metrics, wall=wall, rundir=str(rundir))
    (rundir / "result.json").write_text(json.dumps(asdict(res), indent=1, default=str))
    return res


def _jobdict(job: Job) -> dict:
    d = asdict(job)
    d["bench"] = Path(job.bench).stem
    return {k: (str(v) if isinstance(v, Path) else v) for k, v in d.items()}


def run_many(jobs: list[Job], workers: int | None = None, progress=None) -> list[Result]:
    """Run independent jobs in parallel (up to nproc).  A failed job gives a
    Result with .error set; the caller decides what that means (never a pass)."""
    workers = workers or nproc()
    out: list[Result | None] = [None] * len(jobs)
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(run, j): i for i, j in enumerate(jobs)}
        for f in cf.as_completed(futs):
            i = futs[f]
            try:
                out[i] = f.result()
            except SpiceError as e:
                out[i] = Result(job=_jobdict(jobs[i]), metrics={}, wall=0.0, rundir="", error=str(e))
            if progress:
                progress(out[i])
    return out  # type: ignore[return-value]
