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

A run gives a figure only when the runner has checked it; each of these is an error naming the run:

- **Non-finite figure.** A ``METRIC`` line whose value is not a finite number (``nan``, ``inf``, ngspice's
  ``-INF`` for ln(0)) or that has no value (``$&x`` of a vector a failed ``meas`` never made prints
  nothing) fails the run, naming the metric.
- **Undefined names.** ngspice reports a control expression that reads a vector or parameter nobody
  defined (``let x = nosuch``, ``$&nosuch``, ``alterparam nosuch = 1``) and goes on with an empty or
  unchanged value; those messages are in FAIL_PATTERNS (UNDEFINED_PATTERNS, as ngspice 45 prints them).
- **Conditions.** A bench declares the conditions it takes by echoing each one, one line a condition,
  with the value it actually read: ``echo "COND VCM $&vcm"`` (or the vector it derived from it). The
  echo lines are the declaration: the runner reads the names from the bench's .control lines before the
  run and refuses a job that gives a condition the bench does not echo (a misspelt or unused condition)
  or leaves out one it echoes; after the run every echoed value must equal the job's (relative 1e-9,
  on the job's value as ``$&`` prints it, 6 significant digits), once or as often as it is echoed.
  A condition a job may leave out is declared as such in the bench's header:
  ``*@ default: NAME=value`` (the runner writes the default into the deck as it writes a given
  condition, and the echo must show it), or ``*@ optional: NAME`` for a name the bench only echoes (it
  then echoes an empty value, and ngspice's "no such variable" for that echo is expected). A parameter
  a ``*@ stimulus:`` generator reads and has a default for (ceripple/seqref.py STIMULI) is optional in that
  sense: the generator owns its default. The bench must not define a ``.param``/``.csparam`` of a condition it
  declares. Every bench in benches/ is held to this; a bench elsewhere that echoes no condition (the
  unit-test benches of tests/cases, which exercise the runner, not a design) is not.
- **Validity gates.** ``*@ valid: <metric> <op> <value>`` (op one of < <= > >= ==) in a bench's header
  is a condition on its own figures that says the run measured what it claims (a settled window, a
  handover that happened, no wrong decision). A gate that does not hold, or whose metric is missing or
  not finite, fails the run naming bench, metric, value and limit (check_valid).
"""
from __future__ import annotations

import concurrent.futures as cf
import hashlib
import json
import math
import operator
import os
import re
import shutil
import signal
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
# ngspice 45's words for a control expression or element that reads a name nobody defined (checked on a
# deck: `let x = nosuch`, `print nosuch`, `if nosuch > 0` -> 'Warning from checkvalid: vector nosuch is not
# available or has zero length.' (and 'Error: RHS "nosuch" invalid' for let); `echo $&nosuch` -> 'Error:
# &nosuch: no such variable.'; `alter v1 dc = nosuch` -> 'Error: no such vector nosuch'; `alterparam NOSUCH = 1` ->
# "Error: parameter 'nosuch' not found, command 'alterparam' skipped"; `{NOSUCH}` in an element ->
# 'Undefined parameter [nosuch]'; `let x = 1/0` -> 'Error: Can't evaluate "1/0"'). ngspice goes on after
# each with an empty or unchanged value, so a misspelt condition ran the bench's default before.
UNDEFINED_PATTERNS = ("is not available or has zero length", "no such vector", "no such variable",
                      'Error: RHS "', "Can't evaluate", "Error: parameter '", "command 'alterparam' skipped",
                      "Cannot alter parameters", "Undefined parameter")
# ngspice keeps going after some failures; these strings mean the figure is void
FAIL_PATTERNS = ("timestep too small", "no convergence", "singular matrix",
                 "Error on line", "could not find a valid modelname",
                 "unknown subckt", "Unknown subckt", "doAnalyses: TRAN:  Timestep",
                 "simulation(s) aborted", "fatal error",
                 # a `stop after` count ngspice cannot parse (e.g. 1.2E+06 from $&) sets no step budget
                 "Syntax error parsing breakpoint") + UNDEFINED_PATTERNS


SPICEINIT = "set num_threads=1\n"
# the kit every run uses unless the caller names the spec's (`pdk:` of spec/ceripple.yaml)
DEFAULT_PDK = "sky130A"
CPU_FACTOR = 5.0      # CPU-time backstop: RLIMIT_CPU = CPU_FACTOR x the bench's reference (*@ cpu:)
CPU_FLOOR = 30.0      # s: never below this (model loading alone is ~5-14 s a run)
CPU_RE = re.compile(r"^\*@\s*cpu:\s*([0-9.eE+]+)", re.M)
# the reference on the extracted view, where a bench has one (an extraction multiplies the nodes)
CPU_PEX_RE = re.compile(r"^\*@\s*cpu_pex:\s*([0-9.eE+]+)", re.M)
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
# the benches of the specification: each is held to declaring its conditions (COND echo lines)
BENCHES = ROOT / "benches"
# `echo "COND NAME $&name"` in a bench's .control: the declaration of condition NAME; `COND NAME value`
# in its output: the value it read
COND_DECL_RE = re.compile(r'^echo\s+"?COND\s+([A-Za-z_]\w*)\b', re.I)
COND_OUT_RE = re.compile(r"^COND[ \t]+(\S+)[ \t]*(\S*)[ \t]*$", re.M)
DEFAULT_RE = re.compile(r"^\*@\s*default:(.*)$", re.M)
OPTIONAL_RE = re.compile(r"^\*@\s*optional:(.*)$", re.M)
# `$&` prints 6 significant digits: an echoed value is compared with the job's at that precision
ECHO_DIGITS = 6
COND_RTOL = 1e-9
# `*@ valid: <metric> <op> <value>`: a gate on the run's own figures
VALID_RE = re.compile(r"^\*@\s*valid:(.*)$", re.M)
GATE_RE = re.compile(r"\s*([A-Za-z_]\w*)\s*(<=|>=|==|<|>)\s*(\S+)\s*")
GATE_OPS = {"<": operator.lt, "<=": operator.le, ">": operator.gt, ">=": operator.ge, "==": operator.eq}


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


def inner_subckts_used(bench_text: str, netlist_dir: Path | None = None) -> list[str]:
    """Subcircuits the bench instantiates that a cell's netlist (`*@ cells:`) defines but that are not
    the cell itself (e.g. monitor_core inside netlist/monitor.spice): parts an extracted view lacks."""
    used = {ln.split()[-1].lower() for ln in bench_text.splitlines()
            if re.match(r"^\s*x", ln, re.I) and "=" not in ln.split()[-1]}
    out = []
    for cell in cells_of(bench_text):
        f = (netlist_dir or ROOT / "netlist") / f"{cell}.spice"
        if not f.is_file():
            continue
        defined = {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", f.read_text(), re.M | re.I)}
        out += sorted((defined - {cell.lower()}) & used)
    return out


def bench_cpu(bench: Path, text: str | None = None, view: str = "schematic") -> float:
    """The bench's reference CPU seconds (``*@ cpu: S``; on the extracted view ``*@ cpu_pex: S`` where the
    bench gives one): the backstop's base and the batch's cost hint."""
    text = Path(bench).read_text() if text is None else text
    if view != "schematic":
        m = CPU_PEX_RE.search(text)
        if m:
            return float(m.group(1))
    m = CPU_RE.search(text)
    if not m:
        raise SpiceError(f"{Path(bench).name}: no '*@ cpu: <reference CPU seconds>' line (the CPU backstop's base)")
    return float(m.group(1))


def cpu_limit(bench: Path, text: str | None = None, view: str = "schematic") -> int:
    return int(max(CPU_FLOOR, CPU_FACTOR * bench_cpu(bench, text, view)))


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


@dataclass
class Conditions:
    """What a bench declares about its conditions (names upper-case)."""
    declared: list          # COND echo lines, in order
    defaults: dict          # *@ default: NAME=value
    optional: set           # *@ optional: NAME, and the stimulus generator's parameters

    def checked(self, bench: Path) -> bool:
        """Every bench of the specification is checked; a bench elsewhere only when it declares one."""
        return bool(self.declared) or Path(bench).resolve().parent == BENCHES.resolve()


def _names(line: str) -> list[str]:
    return [n for n in re.split(r"[\s,]+", line.strip()) if n]


def conditions_of(bench: Path, text: str | None = None) -> Conditions:
    """The bench's declaration: its COND echo lines, `*@ default:` and `*@ optional:` lines."""
    text = Path(bench).read_text() if text is None else text
    name = Path(bench).name
    declared = []
    for line in control_lines(text):
        m = COND_DECL_RE.match(line)
        if m and m.group(1).upper() not in declared:
            declared.append(m.group(1).upper())
    defaults = {}
    for line in DEFAULT_RE.findall(text):
        for item in _names(line):
            k, eq, v = item.partition("=")
            try:
                defaults[k.upper()] = float(v)
            except ValueError:
                raise SpiceError(f"{name}: bad '*@ default:' item '{item}' (want NAME=number)") from None
            if not eq or not re.fullmatch(r"[A-Za-z_]\w*", k):
                raise SpiceError(f"{name}: bad '*@ default:' item '{item}' (want NAME=number)")
    named = {n.upper() for line in OPTIONAL_RE.findall(text) for n in _names(line)}
    optional = set(named)
    stim = STIM_RE.search(text)
    if stim:
        try:
            optional |= {n.upper() for n in seqref.stimulus_params(stim.group(1))[1]}
        except seqref.SeqError as e:
            raise SpiceError(f"{name}: {e}") from None
    c = Conditions(declared, defaults, optional)
    undeclared = sorted((set(defaults) | named) - set(declared))
    if undeclared:
        raise SpiceError(f"{name}: '*@ default:'/'*@ optional:' name {undeclared[0]} is not echoed "
                         f"(echo \"COND {undeclared[0]} $&{undeclared[0].lower()}\" declares it)")
    # the runner writes a declared condition into the deck; a .param/.csparam of it in the bench would
    # stand in for the job's value
    for m in re.finditer(r"^\s*\.(?:cs)?param\b(.*)$", text, re.M | re.I):
        for k in re.findall(r"([A-Za-z_]\w*)\s*=", m.group(1)):
            if k.upper() in declared:
                raise SpiceError(f"{name}: defines .param {k}, a condition it declares (the runner sets it)")
    return c


def check_job_conditions(bench: Path, params: dict, cond: Conditions | None = None) -> dict:
    """Before the run: the job gives every condition the bench declares (unless it has a default or is
    optional) and none it does not. Returns the conditions the deck gets: the job's and the defaults."""
    cond = cond or conditions_of(bench)
    given = {k.upper(): v for k, v in params.items()}
    if not cond.checked(bench):
        return dict(params)
    name = Path(bench).name
    for k, v in params.items():
        if k.upper() not in cond.declared:
            raise SpiceError(f"{name}: the run gives condition {k}={fmt(v)}, which the bench does not take "
                             f"(no 'echo \"COND {k.upper()} ...\"' line): a misspelt or unused condition")
    for k in cond.declared:
        if k not in given and k not in cond.defaults and k not in cond.optional:
            raise SpiceError(f"{name}: the run does not give condition {k}, which the bench reads "
                             "(no '*@ default:' for it)")
    return {**{k: v for k, v in cond.defaults.items() if k not in given}, **params}


def _same(job: float, echoed: float) -> bool:
    def close(a, b):
        return abs(a - b) <= COND_RTOL * max(abs(a), abs(b))
    return close(job, echoed) or close(float(f"{job:.{ECHO_DIGITS}g}"), echoed)


def check_echoed(bench: str, used: dict, out: str, optional=frozenset()) -> list[str]:
    """After the run: the conditions the bench echoed (`COND NAME value` lines of its output) against the
    ones the run gave it (`used`: the job's params and the bench's defaults). Returns the names echoed
    empty that the run legitimately did not give (optional ones); raises SpiceError on any difference."""
    echoed: dict[str, list[str]] = {}
    for k, v in COND_OUT_RE.findall(out):
        echoed.setdefault(k.upper(), []).append(v)
    want = {k.upper(): (k, v) for k, v in used.items()}
    for ku, (k, v) in want.items():
        if ku not in echoed:
            raise SpiceError(f"{bench}: condition {k}: job value {fmt(v)}, echoed nothing (no 'COND {ku}' line "
                             "in the output)")
        for e in echoed[ku]:
            try:
                ev = float(e)
            except ValueError:
                raise SpiceError(f"{bench}: condition {k}: job value {fmt(v)}, echoed '{e}'") from None
            if not _same(float(v), ev):
                raise SpiceError(f"{bench}: condition {k}: job value {fmt(v)}, echoed {e}")
    for ku, vals in echoed.items():
        if ku not in want and not (ku in optional and not any(vals)):
            raise SpiceError(f"{bench}: condition {ku}: job value (not given), echoed {vals[0] or '(empty)'}")
    return optional_absent(out, used, optional)


def optional_absent(out: str, used: dict, optional) -> list[str]:
    """Optional conditions the run did not give that the bench echoed empty (each as often as echoed)."""
    given = {k.upper() for k in used}
    vals: dict[str, list[str]] = {}
    for k, v in COND_OUT_RE.findall(out):
        vals.setdefault(k.upper(), []).append(v)
    return [k for k, vs in vals.items() if k not in given and k in optional and not any(vs) for _ in vs]


def failure_line(log: str, absent=()) -> str | None:
    """The first log line with one of FAIL_PATTERNS (stripped, at most 200 characters), or None. The
    'no such variable' of an optional condition's empty echo (`absent`, once per echo) is expected."""
    left = {}
    for k in absent:
        left[k] = left.get(k, 0) + 1
    for line in log.splitlines():
        m = re.fullmatch(r"\s*Error: &(\w+): no such variable\.\s*", line)
        if m and left.get(m.group(1).upper(), 0) > 0:
            left[m.group(1).upper()] -= 1
            continue
        low = line.lower()
        if any(p.lower() in low for p in FAIL_PATTERNS):
            return line.strip()[:200]
    return None


def valid_gates(bench: Path, text: str | None = None) -> list[tuple[str, str, float]]:
    """The bench's `*@ valid: <metric> <op> <value>` gates."""
    text = Path(bench).read_text() if text is None else text
    gates = []
    for line in VALID_RE.findall(text):
        m = GATE_RE.fullmatch(line)
        lim = None
        if m:
            try:
                lim = float(m.group(3))
            except ValueError:
                lim = None
        if lim is None or not math.isfinite(lim):
            raise SpiceError(f"{Path(bench).name}: bad '*@ valid:{line}' (want '<metric> <op> <number>', op one "
                             f"of {' '.join(GATE_OPS)})")
        gates.append((m.group(1), m.group(2), lim))
    return gates


def check_valid(bench: str, gates, metrics: dict) -> None:
    """Every gate holds on the run's metrics; else a one-line SpiceError naming bench, metric, value, limit."""
    for metric, op, lim in gates:
        gate = f"{metric} {op} {lim:g}"
        if metric not in metrics:
            raise SpiceError(f"{bench}: validity gate {gate}: the run printed no METRIC {metric}")
        v = metrics[metric]
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SpiceError(f"{bench}: validity gate {gate}: {metric} = {v} is not a finite number")
        if not GATE_OPS[op](v, lim):
            raise SpiceError(f"{bench}: validity gate {gate} does not hold: {metric} = {v:.6g} (limit {lim:g})")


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
        return bench_cpu(self.bench, view=self.view)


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
    valid_gates(bench, text)
    used = check_job_conditions(bench, job.params, conditions_of(bench, text))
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
    for k, v in used.items():
        if k not in job.params:
            head.append(f"* {k}: the bench's default (*@ default:), the run gives none")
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
    """The `METRIC <name> <value>` lines. A METRIC line without a value (an empty `$&`), with more than
    one, or with a value that is not a finite number (nan, inf, ngspice's -INF for ln(0)) is an error
    naming the metric: such a line is no figure, and it must not be dropped in silence either."""
    out = {}
    for line in text.splitlines():
        if not re.match(r"METRIC(\s|$)", line):
            continue
        m = METRIC_RE.fullmatch(line.rstrip("\r"))
        if not m:
            words = line.split()
            what = f"METRIC {words[1]}" if len(words) > 1 else "a METRIC line"
            raise SpiceError(f"{what} has no single value: '{line.strip()}'")
        name, val = m.groups()
        try:
            v = float(val)
        except ValueError:
            raise SpiceError(f"METRIC {name} has a non-numeric value '{val}'") from None
        if not math.isfinite(v):
            raise SpiceError(f"METRIC {name} is not finite ('{val}'): no figure")
        out[name] = v
    return out


def run_dir(job: Job) -> Path:
    return RUNS / f"{Path(job.bench).stem}-{job.corner}-{job.key()}"


# The CPU backstop's own signal: RLIMIT_CPU's soft limit is the backstop, and the kernel sends SIGXCPU
# there; the hard limit, BACKSTOP_GRACE s later, would send SIGKILL. A run that ends on any other signal
# (SIGKILL from the out-of-memory killer or from a kill) was stopped from outside, not by the backstop.
BACKSTOP_GRACE = 5


def _spawn(exe: str, rundir: Path, limit: int) -> tuple[int, float, float]:
    """Run ngspice in `rundir` under RLIMIT_CPU = limit s (soft; hard BACKSTOP_GRACE s above it); (exit
    status, CPU s, wall s). The shell sets the limit and execs ngspice in place, so wait4's resource
    usage is ngspice's own."""
    t0 = time.time()
    with open(rundir / "stdout.txt", "w") as out, open(rundir / "stderr.txt", "w") as err:
        p = subprocess.Popen(["sh", "-c", f'ulimit -S -t {int(limit)} && ulimit -H -t {int(limit) + BACKSTOP_GRACE} '
                              f'&& exec "$0" -b deck.spice', exe],
                             cwd=rundir, stdout=out, stderr=err, stdin=subprocess.DEVNULL,
                             env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)   # reaped here: Popen must not wait again
    return p.returncode, ru.ru_utime + ru.ru_stime, time.time() - t0


def stopped(rc: int, cpu: float, limit: int) -> str | None:
    """Why a run ended before its deck did, from its exit status and its CPU time (None: it was not
    stopped). The backstop is SIGXCPU, or a CPU time at the limit (the hard limit's SIGKILL just past it);
    any other signal is a stop from outside, named with the CPU time it had used."""
    if rc == -signal.SIGXCPU or cpu >= limit:
        return (f"CPU backstop: stopped after {cpu:.0f} CPU-s (limit {limit} s = {CPU_FACTOR:g} x the bench's "
                f"reference)")
    if rc < 0:
        try:
            name = signal.Signals(-rc).name
        except ValueError:
            name = "an unknown signal"
        return (f"killed by signal {-rc} ({name}) after {cpu:.0f} of {limit} allowed CPU-s: stopped from outside "
                f"(the out-of-memory killer or a kill), not by the CPU backstop")
    return None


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
    limit = cpu_limit(job.bench, view=job.view)
    (rundir / "deck.spice").write_text(deck)
    btext = Path(job.bench).read_text()
    bname = Path(job.bench).stem
    cond = conditions_of(job.bench, btext)
    used = check_job_conditions(job.bench, job.params, cond)
    gates = valid_gates(job.bench, btext)
    stim, post = STIM_RE.search(btext), POST_RE.search(btext)
    if stim:
        try:
            (rundir / STIMULUS).write_text(seqref.stimulus(stim.group(1), job.params, nd or job.netlist_dir, f"{job.corner}/{job.temp:g}"))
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

    why = stopped(rc, cpu, limit)
    if why:
        reached = re.findall(r"Reference value\s*:\s*(\S+)", log)
        fail(why + (f", simulated time reached {reached[-1]} s" if reached else "")
             + ("; a hang, not a figure" if why.startswith("CPU backstop") else "; no figure"))
    # a bench checks its own stimulus, sequence and step budget and declares a broken run INVALID
    invalid = [l[8:].strip() for l in out.splitlines() if l.startswith("INVALID ")]
    budget = BUDGET_RE.search(log)
    if budget:
        said = next((i for i in invalid if "step budget" in i), None)
        fail(said or f"step budget exhausted ({budget.group(1)} accepted time points)")
    checked = cond.checked(job.bench)
    bad = failure_line(log, optional_absent(out, used, cond.optional) if checked else [])
    if bad:
        fail(f"ngspice reported '{bad}'")
    if checked:
        try:
            check_echoed(bname, used, out, cond.optional)
        except SpiceError as e:
            fail(str(e))
    try:
        metrics = parse_metrics(out)
    except SpiceError as e:
        fail(str(e))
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
        nonfinite = [k for k, v in more.items() if not math.isfinite(float(v))]
        if nonfinite:
            fail(f"post-check {post.group(1)}: METRIC {nonfinite[0]} is not finite ({more[nonfinite[0]]}): no figure")
        metrics.update(more)
    if not metrics:
        fail("bench printed no METRIC line")
    try:
        check_valid(bname, gates, metrics)
    except SpiceError as e:
        fail(str(e))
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
