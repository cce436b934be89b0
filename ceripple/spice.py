"""Batch ngspice runner.

A bench (benches/tb_<cell>_<what>.spice) holds only the test circuit and its
.control block.  The runner writes a deck per run that puts in front of it:
the kit library at the chosen corner (``<corner>_mm`` for mismatch Monte
Carlo, with ``.options seed=N``), the temperature, the sizing parameter file,
the DUT cell netlists of the chosen *view* (schematic: netlist/<cell>.spice;
pex: build/pex/<cell>.pex.spice), and the run's conditions as ``.param`` and
``.csparam`` (so the .control block can read them as vectors).

A bench names the cells it needs in a comment line ``*@ cells: a b c`` and its reference CPU cost in
``*@ cpu: <seconds> (<where it was measured>)``.  Figures are printed as ``METRIC <name> <value>``; only
those are parsed.

No verdict depends on how loaded the machine is: a run is limited by counts, never by wall-clock
seconds.  Every transient of a bench runs under a step budget (``stop after N`` accepted time points,
about 1.5x a reference count written beside it); a run that exhausts it is an error naming the run.
The only other limit is a CPU-time backstop against hangs (RLIMIT_CPU, CPU_FACTOR x the bench's
reference CPU seconds): CPU seconds, not wall seconds, so a busy machine does not reach it sooner.
Each run's result.json records its accepted/rejected time points, Newton iterations and CPU seconds.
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

from ceripple import faults, seqref
from ceripple.paths import BUILD, ROOT, RUNS  # noqa: F401 (re-exported)
SOLAR = ROOT / "tests" / "cases" / "solar.spice"
BENCHLIB = ROOT / "benches" / "lib"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VIEWS = ("schematic", "pex")

METRIC_RE = re.compile(r"^METRIC\s+(\S+)\s+(\S+)\s*$", re.M)
# ngspice keeps going after some failures; these strings mean the figure is void
FAIL_PATTERNS = ("timestep too small", "no convergence", "singular matrix",
                 "Error on line", "could not find a valid modelname",
                 "unknown subckt", "Unknown subckt", "doAnalyses: TRAN:  Timestep",
                 "simulation(s) aborted", "fatal error",
                 # a `stop after` count ngspice cannot parse (e.g. 1.2E+06 from $&) sets no step budget
                 "Syntax error parsing breakpoint")


SPICEINIT = "set num_threads=1\n"
# the kit every run uses unless the caller names the spec's (`pdk:` of spec/ceripple.yaml)
DEFAULT_PDK = "sky130A"
CPU_FACTOR = 5.0      # CPU-time backstop: RLIMIT_CPU = CPU_FACTOR x the bench's reference (*@ cpu:)
CPU_FLOOR = 30.0      # s: never below this (model loading alone is ~5-14 s a run)
CPU_RE = re.compile(r"^\*@\s*cpu:\s*([0-9.eE+]+)", re.M)
# `*@ stimulus: NAME`: bench sources generated for the run (ceripple/seqref.py stimulus) into the run's
# folder as stimulus.spice; `*@ post: NAME`: a Python check of the run's data (seqref.POST) whose figures
# join the bench's METRIC lines
STIM_RE = re.compile(r"^\*@\s*stimulus:\s*(\S+)", re.M)
POST_RE = re.compile(r"^\*@\s*post:\s*(\S+)", re.M)
STIMULUS = "stimulus.spice"
# ngspice's own words when a `stop after N` breakpoint (the step budget) ends a transient
BUDGET_RE = re.compile(r"condition met:\s*stop\s+after\s+(\d+)")
# statistics the runner asks for at the end of every deck (`rusage`, totals over the deck's circuit)
STATS = {"accepted": r"Accepted timepoints\s*=\s*(\d+)", "rejected": r"Rejected timepoints\s*=\s*(\d+)",
         "iterations": r"Total iterations\s*=\s*(\d+)", "tran_iterations": r"Transient iterations\s*=\s*(\d+)"}
RUSAGE = "rusage totiter traniter accept rejected"


class SpiceError(RuntimeError):
    """A run that produced no trustworthy figure (``stats``: what the run cost, when it ran)."""

    def __init__(self, msg, stats=None):
        super().__init__(msg)
        self.stats = stats or {}


def pdk_root(pdk: str | None = None) -> Path:
    """$PDK_ROOT, checked to hold kit `pdk` (the spec's `pdk:`) with its combined ngspice library."""
    pdk = pdk or DEFAULT_PDK
    p = os.environ.get("PDK_ROOT")
    if not p:
        raise SpiceError(f"PDK_ROOT is not set: point it at the directory that holds {pdk}")
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", pdk) or not (Path(p) / pdk).is_dir():
        raise SpiceError(f"PDK_ROOT={p} has no kit '{pdk}' (the spec's pdk: names a kit under $PDK_ROOT)")
    lib = Path(p) / pdk / "libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise SpiceError(f"PDK_ROOT={p}: kit '{pdk}' has no libs.tech/combined/sky130.lib.spice")
    return Path(p)


def kit_lib(pdk: str | None = None) -> Path:
    return pdk_root(pdk) / (pdk or DEFAULT_PDK) / "libs.tech/combined/sky130.lib.spice"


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


def bench_cpu(bench: Path, text: str | None = None) -> float:
    """The bench's reference CPU seconds (``*@ cpu: S``): the backstop's base and the batch's cost hint."""
    text = Path(bench).read_text() if text is None else text
    m = CPU_RE.search(text)
    if not m:
        raise SpiceError(f"{Path(bench).name}: no '*@ cpu: <reference CPU seconds>' line (the CPU backstop's base)")
    return float(m.group(1))


def cpu_limit(bench: Path, text: str | None = None) -> int:
    return int(max(CPU_FLOOR, CPU_FACTOR * bench_cpu(bench, text)))


def control_lines(text: str) -> list[str]:
    """The lines of the bench's .control blocks."""
    out, inside = [], False
    for line in text.splitlines():
        s = line.strip().lower()
        if s.startswith(".control"):
            inside = True
        elif s.startswith(".endc"):
            inside = False
        elif inside:
            out.append(line.strip())
    return out


def check_step_budget(bench: Path, text: str) -> None:
    """Every transient must run under a step budget: a `stop after N` before the first `tran`."""
    if re.search(r"^\s*\.tran\b", text, re.M | re.I):
        raise SpiceError(f"{Path(bench).name}: a .tran card runs without a step budget; run the transient "
                         "from .control after 'stop after N'")
    budget = False
    for line in control_lines(text):
        if re.match(r"stop\s+after\s+\S+", line, re.I):
            budget = True
        elif re.match(r"tran\b", line, re.I) and not budget:
            raise SpiceError(f"{Path(bench).name}: transient without a step budget ('stop after N' before '{line}')")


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
    netlist_dir: Path | None = None  # a copy of netlist/ to run instead (the sizing search's)
    plant: str = ""                  # a derivation (ceripple/faults.py) applied in the run's own folder
    overrides: dict = field(default_factory=dict)  # cell -> replacement netlist file
    tag: str = ""
    pdk: str = DEFAULT_PDK           # the kit under $PDK_ROOT (the spec's pdk:)

    def key(self) -> str:
        d = dict(bench=str(self.bench), corner=self.corner, temp=self.temp,
                 params=sorted(self.params.items()), view=self.view, seed=self.seed,
                 nd=str(self.netlist_dir), plant=self.plant,
                 ov=sorted((k, str(v)) for k, v in self.overrides.items()), tag=self.tag, pdk=self.pdk)
        return hashlib.sha1(json.dumps(d, default=str).encode()).hexdigest()[:12]

    def cost(self) -> float:
        """Reference CPU seconds of the bench (the batch runs the costliest first)."""
        return bench_cpu(self.bench)


@dataclass
class Result:
    job: dict
    metrics: dict
    wall: float
    rundir: str
    error: str | None = None
    stats: dict = field(default_factory=dict)   # accepted/rejected points, iterations, cpu_s, cpu_limit_s


def fmt(v) -> str:
    return repr(float(v)) if isinstance(v, (int, float)) else str(v)


def build_deck(job: Job, netlist_dir: Path | None = None) -> str:
    """The deck of one run; `netlist_dir` (the run folder's derived copy) overrides job.netlist_dir."""
    if job.corner not in CORNERS:
        raise SpiceError(f"unknown corner '{job.corner}' (one of {' '.join(CORNERS)})")
    bench = Path(job.bench)
    if not bench.is_file():
        raise SpiceError(f"bench not found: {bench}")
    text = bench.read_text()
    check_step_budget(bench, text)
    bench_cpu(bench, text)
    netlist_dir = netlist_dir or job.netlist_dir
    title, _, body = text.partition("\n")
    lib = kit_lib(job.pdk)
    section = job.corner + ("_mm" if job.seed is not None else "")
    head = [title, f"* ceripple runner: corner={section} temp={job.temp} view={job.view} seed={job.seed}",
            f'.lib "{lib}" {section}', f".temp {fmt(job.temp)}"]
    if job.seed is not None:
        head.append(f".options seed={int(job.seed)}")
    # the solar model is the one test-bench source every bench shares; included first so that
    # it is the definition in force (ngspice keeps the first .subckt of a name)
    head.append(f'.include "{SOLAR}"')
    # bench-only sources shared by several benches (benches/lib: stimuli, never a circuit element)
    for f in sorted(BENCHLIB.glob("*.spice")) if BENCHLIB.is_dir() else []:
        head.append(f'.include "{f}"')
    params = (Path(netlist_dir) if netlist_dir else ROOT / "netlist") / "params.spice"
    if params.is_file():
        head.append(f'.include "{params}"')
    for cell in cells_of(text):
        f = Path(job.overrides.get(cell) or view_file(cell, job.view, netlist_dir))
        if not f.is_file():
            raise SpiceError(f"{job.view} view of cell '{cell}' missing: {f}")
        head.append(f'.include "{f}"')
    for k, v in job.params.items():
        head.append(f".param {k}={fmt(v)}")
        head.append(f".csparam {k}={fmt(v)}")
    if STIM_RE.search(text):
        head.append(f'.include "{STIMULUS}"')   # written into the run's folder by run()
    return "\n".join(head) + "\n" + _with_stats(body)


def _with_stats(body: str) -> str:
    """The bench body with `rusage` (points, iterations) before each `quit` of its .control blocks and
    as the last command of its last one: every way out of the deck reports what the run cost."""
    lines = body.splitlines()
    ends = [i for i, l in enumerate(lines) if l.strip().lower().startswith(".endc")]
    out = []
    for i, l in enumerate(lines):
        if re.fullmatch(r"\s*(quit|exit)\b.*", l, re.I) or (ends and i == ends[-1]):
            out.append(RUSAGE)
        out.append(l)
    return "\n".join(out) + "\n"


def parse_stats(log: str) -> dict:
    out = {}
    for k, pat in STATS.items():
        m = re.findall(pat, log)
        if m:
            out[k] = int(m[-1])
    return out


def parse_metrics(text: str) -> dict:
    out = {}
    for name, val in METRIC_RE.findall(text):
        try:
            out[name] = float(val)
        except ValueError:
            raise SpiceError(f"METRIC {name} has a non-numeric value '{val}'")
    return out


def run_dir(job: Job) -> Path:
    return RUNS / f"{Path(job.bench).stem}-{job.corner}-{job.key()}"


def _spawn(exe: str, rundir: Path, limit: int) -> tuple[int, float, float]:
    """Run ngspice in `rundir` under RLIMIT_CPU = limit s; (exit status, CPU s, wall s). The shell sets
    the limit and execs ngspice in place, so wait4's resource usage is ngspice's own."""
    t0 = time.time()
    with open(rundir / "stdout.txt", "w") as out, open(rundir / "stderr.txt", "w") as err:
        p = subprocess.Popen(["sh", "-c", f'ulimit -t {int(limit)} && exec "$0" -b deck.spice', exe],
                             cwd=rundir, stdout=out, stderr=err, stdin=subprocess.DEVNULL,
                             env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)   # reaped here: Popen must not wait again
    return p.returncode, ru.ru_utime + ru.ru_stime, time.time() - t0


def run(job: Job) -> Result:
    """Run one job; raises SpiceError with a one-line reason (and the run's stats) on any failure."""
    exe = ngspice_bin()
    rundir = run_dir(job)
    # the run's own folder, emptied: nothing of an earlier run (a derived netlist, a log) stands in
    shutil.rmtree(rundir, ignore_errors=True)
    rundir.mkdir(parents=True)
    nd = None
    if job.plant:
        try:
            nd = faults.derive(job.plant, rundir / "netlist", view=job.view, src=job.netlist_dir)
        except faults.FaultError as e:
            raise SpiceError(f"{rundir.name}: {e}")
    deck = build_deck(job, nd)
    limit = cpu_limit(job.bench)
    (rundir / "deck.spice").write_text(deck)
    btext = Path(job.bench).read_text()
    stim, post = STIM_RE.search(btext), POST_RE.search(btext)
    if stim:
        try:
            (rundir / STIMULUS).write_text(seqref.stimulus(stim.group(1), job.params, nd or job.netlist_dir))
        except seqref.SeqError as e:
            raise SpiceError(f"{rundir.name}: stimulus {stim.group(1)}: {e}")
    # one thread per ngspice: run_many already fills every core with jobs. ngspice 45 reads its own
    # num_threads (default 2) from .spiceinit in the run folder and ignores OMP_NUM_THREADS; two
    # two-thread runs pinned to 2 cores spin-wait on each other (a 19 s unit deck ran > 6 min).
    (rundir / ".spiceinit").write_text(SPICEINIT)
    rc, cpu, wall = _spawn(exe, rundir, limit)
    out = (rundir / "stdout.txt").read_text(errors="replace")
    log = out + "\n" + (rundir / "stderr.txt").read_text(errors="replace")
    (rundir / "ngspice.log").write_text(log)
    stats = {**parse_stats(log), "cpu_s": round(cpu, 2), "cpu_limit_s": limit, "seed": job.seed}
    (rundir / "stats.json").write_text(json.dumps(stats, indent=1))
    where = f"(log {rundir / 'ngspice.log'})"

    def fail(msg):
        raise SpiceError(f"{rundir.name}: {msg} {where}", stats)

    if rc < 0 or cpu >= limit:
        reached = re.findall(r"Reference value\s*:\s*(\S+)", log)
        fail(f"CPU backstop: stopped after {cpu:.0f} CPU-s (limit {limit} s = {CPU_FACTOR:g} x the bench's "
             f"reference){f', simulated time reached {reached[-1]} s' if reached else ''}; a hang, not a figure")
    # a bench checks its own stimulus, sequence and step budget and declares a broken run INVALID
    invalid = [l[8:].strip() for l in out.splitlines() if l.startswith("INVALID ")]
    budget = BUDGET_RE.search(log)
    if budget:
        said = next((i for i in invalid if "step budget" in i), None)
        fail(said or f"step budget exhausted ({budget.group(1)} accepted time points)")
    bad = [s for s in FAIL_PATTERNS if s.lower() in log.lower()]
    metrics = parse_metrics(out)
    if bad:
        fail(f"ngspice reported '{bad[0]}'")
    if rc != 0:
        fail(f"ngspice exit {rc}")
    if invalid:
        fail(f"invalid run: {invalid[0]}")
    if post:
        if post.group(1) not in seqref.POST:
            fail(f"unknown post-check '{post.group(1)}' (one of {', '.join(seqref.POST)})")
        try:
            more, bad_post = seqref.POST[post.group(1)](rundir, job.params, nd or job.netlist_dir)
        except (seqref.SeqError, OSError, ValueError, KeyError) as e:
            fail(f"post-check {post.group(1)}: {e}")
        if bad_post:
            fail(f"invalid run: {bad_post[0]}")
        metrics.update(more)
    if not metrics:
        fail("bench printed no METRIC line")
    res = Result(job=_jobdict(job), metrics=metrics, wall=wall, rundir=str(rundir), stats=stats)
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
                out[i] = Result(job=_jobdict(jobs[i]), metrics={}, wall=0.0, rundir="", error=str(e),
                                stats=e.stats)
            if progress:
                progress(out[i])
    return out  # type: ignore[return-value]
