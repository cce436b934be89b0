"""The monitor sequencer's reference: what `monitor_seq` must do, cycle by cycle, computed from its
specification (docs/cells/monitor.md, "Timing"), not from its netlist.

Three users:
  - tb_monitor_seq (the transistor-level sequencer alone): `check_run` compares every output that steers
    a switch with `reference()` on the bench's own input edges, and fails a missing, extra or glitching
    edge (runner hook `*@ post: monitor_seq`);
  - the analog-core benches (tb_monitor_cds, tb_monitor_transfer): `drive_subckt` writes the sequence as
    bench sources (PWL) into the run's folder (runner hook `*@ stimulus: monitor_seq_drive`), so the core
    runs without a flop in the deck; with SEQ = 1 the same subcircuit holds the real `monitor_seq`
    instead (the golden cross-check of the pair);
  - tests (tests/test_seqref.py) that hold the reference to the specification's timing.

Logic of the specification (cycle k = the PH1 rise at which the divider's top bit qt changes):
  qt   top bit of an up-counter of PH1 rises (period D = 2^DIV_LOG2), counted from the reset release;
  qa   = qt one PH1 rise later (k+1), qb = qa one PH1 rise later (k+2), both on PH1 rises gated by
       e1 = (qt != qa) or (qa != qb), latched while PH1 is low;
  qa2  = qa at the next PH2 rise (gated by qa != qa2, latched while PH2 is low); on its rise the flops
       ien = not HOLD and sl = SEL take their inputs;
  P    = qa2 (the CDS swap), or a constant when the netlist ties the swap off (planted fault);
  sp   = not(P xor qa2), taken on the gated PH1 rises (reset: 1);
  w = qa xor qb;  tr = not(qt xor qb);  sa = qa and not qa2;  sb = w and not qa;
  int1 = ien and not sl and not w;  int2 = ien and sl and not w;  fb = not(ien and not(w and PH2)).
This module imports nothing of the package but the paths: the runner (ceripple/spice.py) imports it.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ceripple.paths import ROOT

# the sequencer's outputs to the core, in monitor_seq's port order after its inputs
OUTPUTS = ("rsti", "sa", "sb", "sp", "tr", "int1", "int2", "fb", "P")
# internal state the sequencer bench also checks (names inside monitor_seq)
STATE = ("qt", "qa", "qab", "qb", "qa2", "ien", "sl", "slb_q", "w")
CHECKED = STATE + OUTPUTS
VDD = 1.2
# Replayed timing, per corner (the core benches run at tt/27, ss/-20 and ff/85 only; another corner is a
# one-line error). `ph`: where the converter's phases cross mid-rail after the CLK edge that starts them
# (scbc's non-overlap generator: PH1 rises and PH2 falls after CLK rises, PH1 falls and PH2 rises after CLK
# falls; measured on scbc alone at 10 uA, code 7, 2026-12-17: the load does not follow the code, every
# segment's gate takes PH1/PH2). `d`: each sequencer output's delay after the phase edge that causes it
# (tb_monitor_seq, D = 8, the middle of its measured range over 1/10/40 uA, 2026-12-17). Every replayed
# edge thus falls where the flat monitor's does, within a fraction of a ns: the sampling window sb, for
# one, must end after the PH2 fall it gates (real: 12 ns after at tt; at the CLK edge itself it raced it).
REPLAY_TIMING = {
    "tt/27": {"ph": {"ph1_rise": 11.65e-9, "ph1_fall": 2.04e-9, "ph2_rise": 12.36e-9, "ph2_fall": 1.61e-9},
              "d": {"rsti": 0.1e-9, "sa": 2.0e-9, "sb": 2.4e-9, "sp": 1.73e-9, "tr": 2.25e-9, "int1": 2.6e-9,
                    "int2": 2.6e-9, "fb": 0.57e-9, "P": 1.65e-9}},
    "ss/-20": {"ph": {"ph1_rise": 18.63e-9, "ph1_fall": 3.31e-9, "ph2_rise": 21.79e-9, "ph2_fall": 2.55e-9},
               "d": {"rsti": 0.2e-9, "sa": 3.5e-9, "sb": 4.2e-9, "sp": 3.0e-9, "tr": 3.8e-9, "int1": 4.6e-9,
                     "int2": 4.6e-9, "fb": 0.87e-9, "P": 2.95e-9}},
    "ff/85": {"ph": {"ph1_rise": 7.49e-9, "ph1_fall": 1.44e-9, "ph2_rise": 8.09e-9, "ph2_fall": 1.14e-9},
              "d": {"rsti": 0.05e-9, "sa": 1.15e-9, "sb": 1.4e-9, "sp": 0.98e-9, "tr": 1.4e-9, "int1": 1.55e-9,
                    "int2": 1.55e-9, "fb": 0.33e-9, "P": 0.96e-9}},
}
REPLAY_EDGE = 0.3e-9      # rise/fall time of a replayed edge (a 0.42 um logic gate's output)
DUTY = 0.75               # CLK high = PH1 for 3/4 of the period (the converter's rule)
# run parameters the generated drive reads (a spec row's conditions reach a stimulus bench through these)
DRIVE_PARAMS = ("FSW", "NRESET", "NMEAS", "W0", "SEQ", "SEL", "TXMIN")


class SeqError(ValueError):
    """Bad input to the reference (a one-line message)."""


@dataclass
class Event:
    t: float
    name: str      # PH1, PH2, RST, SEL, HOLD
    value: int


@dataclass
class Reference:
    initial: dict                       # signal -> level at t = 0
    edges: dict = field(default_factory=dict)   # signal -> [(t of the causing input edge, new level)]
    qt_edges: list = field(default_factory=list)  # times of the PH1 rises at which qt changed (cycle k)


def div_log2(netlist_dir: Path | None = None) -> int:
    """DIV_LOG2 of the run's params.spice (the D = 8 derivation sets 3)."""
    f = (Path(netlist_dir) if netlist_dir else ROOT / "netlist") / "params.spice"
    m = re.search(r"^\.param\s+DIV_LOG2\s*=\s*(\d+)\b", f.read_text(), re.M)
    if not m:
        raise SeqError(f"{f}: no '.param DIV_LOG2=<n>'")
    return int(m.group(1))


def swap_of(netlist_dir: Path | None = None) -> int | None:
    """None when P follows qa2 (the CDS swap); else the constant P the netlist ties it to (the planted
    fault ties the polarity buffer's input, line XPB, to the supply)."""
    f = (Path(netlist_dir) if netlist_dir else ROOT / "netlist") / "monitor.spice"
    m = re.search(r"^XPB\s+(\S+)\s+P\b", f.read_text(), re.M | re.I)
    if not m:
        raise SeqError(f"{f}: no polarity buffer line 'XPB <in> P ...' in monitor_seq")
    src = m.group(1).lower()
    if src == "qa2":
        return None
    if src in ("vstore", "vdd"):
        return 1
    if src in ("vss", "0"):
        return 0
    raise SeqError(f"{f}: XPB's input '{m.group(1)}' is neither qa2 nor a supply")


def reference(events: list[Event], D: int, swap: int | None = None) -> Reference:
    """The sequence the specification asks for, on the given input edges (sorted by time). RST is
    taken as high before its first event."""
    if D < 4 or D & (D - 1):
        raise SeqError(f"D = {D}: the divider's period must be a power of two >= 4")
    L = int(math.log2(D))
    s = dict(cnt=0, qt=0, qa=0, qb=0, qa2=0, ien=0, sl=0, sp=1, e1l=0, e2l=0,
             ph1=0, ph2=0, rst=1, sel=0, hold=0)

    def view():
        qt, qa, qb, qa2, ien, sl = s["qt"], s["qa"], s["qb"], s["qa2"], s["ien"], s["sl"]
        w = qa ^ qb
        P = qa2 if swap is None else swap
        return {"qt": qt, "qa": qa, "qab": 1 - qa, "qb": qb, "qa2": qa2, "ien": ien, "sl": sl,
                "slb_q": 1 - sl, "w": w, "rsti": s["rst"], "sa": qa & (1 - qa2), "sb": w & (1 - qa),
                "sp": s["sp"], "tr": 1 - (qt ^ qb), "int1": ien & (1 - sl) & (1 - w),
                "int2": ien & sl & (1 - w), "fb": 1 - (ien & (1 - (w & s["ph2"]))), "P": P}

    def reset():
        s.update(cnt=0, qt=0, qa=0, qb=0, qa2=0, ien=0, sl=0, sp=1)

    reset()
    ref = Reference(initial=view())
    prev = view()
    for ev in sorted(events, key=lambda e: e.t):
        v = int(ev.value)
        if ev.name == "RST":
            s["rst"] = v
            if v:
                reset()
        elif ev.name == "SEL":
            s["sel"] = v
        elif ev.name == "HOLD":
            s["hold"] = v
        elif ev.name == "PH1":
            if v and not s["ph1"] and not s["rst"]:
                cur = view()
                if s["e1l"]:           # gated edge: the flops take the values before the edge
                    P = cur["P"]
                    s["sp"] = 1 - (P ^ s["qa2"])
                    s["qa"], s["qb"] = s["qt"], s["qa"]
                s["cnt"] = (s["cnt"] + 1) % D
                qt = (s["cnt"] >> (L - 1)) & 1
                if qt != s["qt"]:
                    ref.qt_edges.append(ev.t)
                s["qt"] = qt
            s["ph1"] = v
        elif ev.name == "PH2":
            if v and not s["ph2"] and not s["rst"] and s["e2l"]:
                rose = s["qa"] and not s["qa2"]
                s["qa2"] = s["qa"]
                if rose:
                    s["ien"], s["sl"] = 1 - s["hold"], s["sel"]
            s["ph2"] = v
        else:
            raise SeqError(f"unknown input '{ev.name}'")
        # the clock gates' latches are transparent while their phase is low
        if not s["ph1"]:
            s["e1l"] = (s["qt"] ^ s["qa"]) | (s["qa"] ^ s["qb"])
        if not s["ph2"]:
            s["e2l"] = s["qa"] ^ s["qa2"]
        cur = view()
        for k in CHECKED:
            if cur[k] != prev[k]:
                ref.edges.setdefault(k, []).append((ev.t, cur[k]))
        prev = cur
    return ref


def clock_events(fsw: float, ncyc: int, t_rst: float, hold=(), sel=(), tno: float = 0.0,
                 t0: float = 0.0, ph: dict | None = None) -> list[Event]:
    """Input edges of `ncyc` converter cycles: PH1 from t0 + n/fsw for DUTY of the period less the
    non-overlap `tno`, PH2 from there to the period's end less `tno`; or, with `ph` (REPLAY_TIMING's), each
    phase edge that long after the CLK edge that starts it (CLK rises at n/fsw, falls DUTY later). RST
    falls at t_rst; HOLD / SEL: [(t, level)]."""
    T = 1.0 / fsw
    ev = [Event(0.0, "RST", 1), Event(t_rst, "RST", 0)]
    for n in range(ncyc):
        t = t0 + n * T
        if ph:
            ev += [Event(t + ph["ph1_rise"], "PH1", 1), Event(t + DUTY * T + ph["ph1_fall"], "PH1", 0),
                   Event(t + DUTY * T + ph["ph2_rise"], "PH2", 1), Event(t + T + ph["ph2_fall"], "PH2", 0)]
        else:
            ev += [Event(t, "PH1", 1), Event(t + DUTY * T - tno, "PH1", 0),
                   Event(t + DUTY * T, "PH2", 1), Event(t + T - tno, "PH2", 0)]
    ev += [Event(t, "HOLD", v) for t, v in hold] + [Event(t, "SEL", v) for t, v in sel]
    return sorted(ev, key=lambda e: e.t)


# ------------------------------------------------------------------ the sequencer bench's check
def crossings(t, y, vth=VDD / 2):
    """[(time, +1 rising / -1 falling)] of y through vth, linear between points."""
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - vth, y[i] - vth
        if (a < 0) != (b < 0):
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a) if b != a else t[i]
            out.append((tc, 1 if b >= 0 else -1))
    return out


def _merge_runts(xs, min_pulse):
    """Drop pulses narrower than min_pulse (a pair of opposite crossings closer than it); return
    (edges, number of runts dropped)."""
    out, runts = [], 0
    for x in xs:
        if out and out[-1][1] == -x[1] and x[0] - out[-1][0] < min_pulse:
            out.pop()
            runts += 1
        else:
            out.append(x)
    return out, runts


def compare(t, waves: dict, ref: Reference, t_check: float, t_end: float, dmax: float,
            min_pulse: float = 0.2e-9):
    """Each checked signal against the reference from t_check (after the reset release) to t_end.
    Returns (errors [str], delays {signal: [s]}, runts {signal: n})."""
    import numpy as np
    errors, delays, runts = [], {}, {}
    for k in CHECKED:
        if k.lower() not in waves:
            errors.append(f"{k}: not in the bench's data")
            continue
        y = waves[k.lower()]
        lvl0 = ref.initial[k]
        exp = [(te, v) for te, v in ref.edges.get(k, []) if te < t_check]
        if exp:
            lvl0 = exp[-1][1]
        i0 = int(np.searchsorted(t, t_check))
        if i0 >= len(t):
            errors.append(f"{k}: no data after t={t_check:.4g}")
            continue
        if (y[i0] > VDD / 2) != bool(lvl0):
            errors.append(f"{k}: level {y[i0]:.2f} V at t={t_check:.4g} s, expected {lvl0}")
        xs = [x for x in crossings(t, y) if t_check <= x[0] <= t_end]
        xs, runts[k] = _merge_runts(xs, min_pulse)
        want = [(te, 1 if v else -1) for te, v in ref.edges.get(k, []) if t_check <= te <= t_end - dmax]
        j = 0
        for te, d in want:
            # measured edges before this expected one are extra (glitches or wrong edges)
            while j < len(xs) and xs[j][0] < te:
                errors.append(f"{k}: extra {'rising' if xs[j][1] > 0 else 'falling'} edge at t={xs[j][0]:.6g} s")
                j += 1
            if j < len(xs) and xs[j][1] == d and xs[j][0] <= te + dmax:
                delays.setdefault(k, []).append(xs[j][0] - te)
                j += 1
            else:
                errors.append(f"{k}: missing {'rising' if d > 0 else 'falling'} edge after t={te:.6g} s")
        for x in xs[j:]:
            if x[0] <= t_end - dmax:
                errors.append(f"{k}: extra {'rising' if x[1] > 0 else 'falling'} edge at t={x[0]:.6g} s")
    return errors, delays, runts


def read_wrdata(path: Path):
    """ngspice `wrdata` with wr_singlescale and wr_vecnames: a header of names, then rows."""
    import numpy as np
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SeqError(f"{path}: empty")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise SeqError(f"{path}: {len(names)} names, {data.shape[1]} columns")
    return {n: data[:, i] for i, n in enumerate(names)}


def _name(col: str) -> str:
    """'v(xs.qa)' or 'xs.qa' or 'qa' -> 'qa'."""
    m = re.fullmatch(r"(?:v\()?([^()]+)\)?", col)
    return (m.group(1) if m else col).split(".")[-1]


def check_run(rundir: Path, params: dict, netlist_dir: Path | None = None) -> tuple[dict, list]:
    """tb_monitor_seq's post-check: (metrics, invalid reasons). Reads seq.txt (the bench's wrdata of the
    inputs and every checked signal) and seqcfg.txt (its stimulus instants), builds the reference on the
    bench's own input edges, and compares."""
    rundir = Path(rundir)
    cols = read_wrdata(rundir / "seq.txt")
    t = cols.pop(next(iter(cols)))
    waves = {_name(c).lower(): y for c, y in cols.items()}
    txt = (rundir / "seqcfg.txt").read_text().split()
    cfg = {txt[i]: float(txt[i + 1]) for i in range(0, len(txt) - 1, 2)}
    D = 2 ** div_log2(netlist_dir)
    swap = swap_of(netlist_dir)
    ev = []
    for name in ("PH1", "PH2", "RST", "SEL", "HOLD"):
        key = name.lower()
        if key not in waves:
            return {}, [f"input {name} not in the bench's data"]
        y = waves[key]
        if name == "RST":
            ev.append(Event(0.0, "RST", int(y[0] > VDD / 2)))
        elif y[0] > VDD / 2:
            ev.append(Event(0.0, name, 1))
        ev += [Event(tc, name, 1 if d > 0 else 0) for tc, d in crossings(t, y)]
    ref = reference(ev, D, swap)
    errors, delays, runts = compare(t, waves, ref, cfg["t_check"], float(t[-1]), cfg["dmax"])
    alld = [d for v in delays.values() for d in v]
    n_edges = sum(len(v) for v in delays.values())
    report = [f"# monitor_seq against the reference: D={D} swap={'P=qa2' if swap is None else f'P tied {swap}'}"
              f" {n_edges} edges matched, {len(errors)} errors, runts (< 0.2 ns) "
              f"{sum(runts.values())} {dict((k, n) for k, n in runts.items() if n)}"]
    for k in CHECKED:
        if delays.get(k):
            report.append(f"# delay {k}: {min(delays[k])*1e9:.3f} .. {max(delays[k])*1e9:.3f} ns over {len(delays[k])} edges")
    report += [f"# ERROR {e}" for e in errors[:40]]
    (rundir / "seqcheck.txt").write_text("\n".join(report) + "\n")
    if len(ref.qt_edges) < 4:
        return {}, [f"the bench ran {len(ref.qt_edges)} qt edges; the check needs >= 4 (two measurements)"]
    metrics = {"monitor_seq_errors": float(len(errors)), "monitor_seq_edges": float(n_edges),
               "monitor_seq_delay_max": max(alld) if alld else float("nan")}
    return metrics, []


# ------------------------------------------------------------------ the replayed sequence
def _pwl(points, tedge=REPLAY_EDGE):
    """PWL corner list of a logic level sequence [(t, level)] starting at t = 0."""
    out = [(0.0, points[0][1] * VDD)]
    for t, v in points[1:]:
        prev = out[-1][1]
        if v * VDD == prev:
            continue
        t = max(t, out[-1][0] + 1e-12)
        out += [(t, prev), (t + tedge, v * VDD)]
    return " ".join(f"{t:.12g} {v:g}" for t, v in out)


def replay_division(fsw: float, dnet: int, txmin=None) -> int:
    """The replay's division D. Without TXMIN the design's own (dnet, the netlist's DIV_LOG2). With TXMIN
    (a short form's condition, seconds) the smallest power of two from 8 whose transfer, D/2 - 2 converter
    cycles, lasts at least TXMIN, never more than dnet: every per-measurement figure is the same while the
    integrator settles within the transfer (docs/cells/monitor.md, "The replayed sequence")."""
    if txmin is None:
        return dnet
    txmin = float(txmin)
    if not txmin > 0:
        raise SeqError(f"TXMIN = {txmin}: the shortest transfer must be a positive time")
    D = 8
    # 1e-9 relative: FSW derived as ISRC*3.75e10 is 375000.00000000006 at 10 uA, not a shorter transfer
    while D < dnet and (D // 2 - 2) / fsw < txmin * (1 - 1e-9):
        D *= 2
    return min(D, dnet)


def drive_subckt(params: dict, netlist_dir: Path | None = None, corner: str = "tt/27") -> str:
    """The subcircuit `monitor_seq_drive VDD VSS PH1 PH2 RST SEL HOLD <outputs>` for one core-bench run.
    SEQ = 0: the reference sequence as PWL sources (bench-only; every edge where REPLAY_TIMING puts it for
    the run's corner); SEQ = 1: the real `monitor_seq`. Timing parameters (all of the run): FSW, NRESET (cycles under
    reset), W0 (cycles from the reset release to the first qt edge, <= D/2: the counter starts preset, as
    nothing in the core moves before the first measurement), NMEAS, SEL, TXMIN (replay_division). Also
    writes .csparam lines with the instants a bench reads (CLK-based: cycle k starts at k/FSW)."""
    req = ("FSW", "NRESET", "NMEAS")
    miss = [k for k in req if k not in params]
    if miss:
        raise SeqError(f"monitor_seq_drive needs run parameters {', '.join(miss)}")
    fsw, nr, nm = float(params["FSW"]), int(params["NRESET"]), int(params["NMEAS"])
    dnet = 2 ** div_log2(netlist_dir)
    seq = int(params.get("SEQ", 0))
    D = replay_division(fsw, dnet, params.get("TXMIN"))
    if seq == 1 and D != dnet:
        raise SeqError(f"monitor_seq_drive: SEQ=1 runs the netlist's divider (D = {dnet}), not TXMIN's D = {D}")
    w0 = int(params.get("W0", D // 2))
    sel = int(params.get("SEL", 0))
    if fsw <= 0 or nr < 1 or nm < 1 or not (1 <= w0 <= D // 2) or seq not in (0, 1):
        raise SeqError(f"monitor_seq_drive: FSW={fsw} NRESET={nr} NMEAS={nm} W0={w0} SEQ={seq} out of range "
                       f"(FSW > 0, NRESET, NMEAS >= 1, 1 <= W0 <= D/2 = {D // 2}, SEQ 0 or 1)")
    if seq == 1 and w0 != D // 2:
        raise SeqError("monitor_seq_drive: SEQ=1 runs the real divider, which waits D/2 cycles (W0 = D/2)")
    T = 1.0 / fsw
    t_rst = (nr - 0.1) * T                  # reset released in PH2 of the last reset cycle
    k0 = nr + w0 - 1                        # cycle index of the first qt edge (PH1 rise at k0*T)
    t_meas0 = k0 * T                        # first measurement starts (half A's qt edge)
    t_end_meas = t_meas0 + nm * D * T       # end of the NMEAS-th measurement (next qt edge)
    hold_t = t_end_meas - 0.25 * D * T      # HOLD rises inside the last measurement's half B
    ncyc = k0 + nm * D + 4
    if corner not in REPLAY_TIMING:
        raise SeqError(f"monitor_seq_drive: no replayed timing for corner {corner} "
                       f"(measured for {', '.join(REPLAY_TIMING)})")
    timing = REPLAY_TIMING[corner]
    ev = clock_events(fsw, ncyc, t_rst, hold=[(hold_t, 1)], sel=[(0.0, sel)], ph=timing["ph"])
    # the counter's preset (replay only): D/2 - W0 PH1 rises that happened "before" the release
    pre = [Event(t_rst + 1e-15 * (i + 1), "PH1", v) for i in range(D // 2 - w0) for v in (1, 0)]
    swap = swap_of(netlist_dir)
    ref = reference(sorted(ev + pre, key=lambda e: e.t), D, swap)
    if abs(ref.qt_edges[0] - (t_meas0 + timing["ph"]["ph1_rise"])) > 1e-12:
        raise SeqError(f"monitor_seq_drive: first qt edge at {ref.qt_edges[0]:.6g} s, expected {t_meas0:.6g} s")
    lines = [f"* generated by ceripple/seqref.py for this run: FSW={fsw:g} D={D} NRESET={nr} W0={w0} "
             f"NMEAS={nm} SEQ={seq} swap={swap}",
             f".csparam TB_T0={t_meas0!r}", f".csparam TB_T1={t_end_meas!r}", f".csparam TB_TR={t_rst!r}",
             f".csparam TB_D={D}", f".csparam TB_TEND={(ncyc - 0.5) * T!r}", f".csparam TB_HOLD={hold_t!r}",
             ".subckt monitor_seq_drive VDD VSS PH1 PH2 RST SEL HOLD " + " ".join(OUTPUTS)]
    if seq == 1:
        lines.append("Xs VDD VSS PH1 PH2 RST SEL HOLD " + " ".join(OUTPUTS) + " monitor_seq")
        # bench-only breakpoints every 0.7 ns for 6.3 ns after each CLK edge, where the converter's PH1 /
        # PH2 edges fall whatever its non-overlap delay: the static flops need short steps across their
        # clock edges (docs/cells/monitor.md, "Divider and tolerances")
        for i in range(3):
            lines.append(f"XBK1_{i} edgesteps_sparse td={i * 2.1e-9!r} w={DUTY * T!r} per={T!r}")
            lines.append(f"XBK2_{i} edgesteps_sparse td={DUTY * T + i * 2.1e-9!r} w={(1 - DUTY) * T!r} per={T!r}")
    else:
        lines.append("* bench sources (no circuit element): the reference sequence, RST/SEL/HOLD pins unused")
        for k in OUTPUTS:
            pts = [(0.0, ref.initial[k])] + [(te + timing["d"][k], v) for te, v in ref.edges.get(k, [])
                                             if te > 0]
            lines.append(f"V{k} {k} VSS PWL({_pwl(pts)})")
        lines.append("R_rst RST VSS 1e12\nR_sel SEL VSS 1e12\nR_hold HOLD VSS 1e12")
    lines.append(".ends monitor_seq_drive")
    # the bench's own RST / SEL / HOLD sources follow the same instants
    lines += [f".param TB_TRST={t_rst!r} TB_THOLD={hold_t!r} TB_SEL={sel}"]
    return "\n".join(lines) + "\n"


# the breakpoints phase_edgesteps puts at each converter phase edge: two edgesteps_sparse trains (0, 0.7,
# 1.4 ns after their start), the first starting this long before the edge's measured instant
EDGE_LEAD = 2.1e-9


def phase_edgesteps(params: dict, netlist_dir: Path | None = None, corner: str = "tt/27") -> str:
    """The subcircuit `phase_edgesteps` (no pins, bench-only breakpoint sources) for a bench whose monitor is
    clocked by the real converter's PH1 / PH2 (CLK rising at k/FSW, k >= 1, high DUTY of the period): at
    each phase edge, where REPLAY_TIMING puts it for the run's corner after the CLK edge that starts it,
    breakpoints from EDGE_LEAD before it to 1.4 ns after it, so the static flops never see one long step
    across their clock edge (docs/cells/monitor.md, "Divider and tolerances"). 24 breakpoints a cycle,
    against 72 for a train over the whole 0-25 ns span in which the phase edges fall at some corner. The
    netlist is not read (the signature is the stimulus generators' own)."""
    if "FSW" not in params:
        raise SeqError("phase_edgesteps needs run parameter FSW")
    fsw = float(params["FSW"])
    if not fsw > 0:
        raise SeqError(f"phase_edgesteps: FSW={fsw} must be positive")
    if corner not in REPLAY_TIMING:
        raise SeqError(f"phase_edgesteps: no phase timing for corner {corner} (measured for {', '.join(REPLAY_TIMING)})")
    ph, T = REPLAY_TIMING[corner]["ph"], 1.0 / fsw
    # (rise instant of the first cycle's edge, time from that rise to the same phase's fall)
    phases = {"ph1": (T + ph["ph1_rise"], DUTY * T + ph["ph1_fall"] - ph["ph1_rise"]),
              "ph2": (T + DUTY * T + ph["ph2_rise"], (1 - DUTY) * T + ph["ph2_fall"] - ph["ph2_rise"])}
    lines = [f"* generated by ceripple/seqref.py for this run: FSW={fsw:g}, corner {corner}",
             ".subckt phase_edgesteps"]
    for name, (t0, w) in phases.items():
        for i, early in enumerate((EDGE_LEAD, 0.0)):
            lines.append(f"XBK_{name}_{i} edgesteps_sparse td={t0 - early!r} w={w!r} per={T!r}")
    lines.append(".ends phase_edgesteps")
    return "\n".join(lines) + "\n"


# name -> (generator, the run parameters it reads, those of them it has a default for: a bench that uses
# it may leave those out of a run, spice.conditions_of)
STIMULI = {"monitor_seq_drive": (drive_subckt, DRIVE_PARAMS, DRIVE_PARAMS),
           "phase_edgesteps": (phase_edgesteps, ("FSW",), ())}


def stimulus_params(name: str) -> tuple[tuple, tuple]:
    """(the run parameters stimulus `name` reads, those it has a default for); SeqError if there is none."""
    if name not in STIMULI:
        raise SeqError(f"unknown stimulus '{name}' (one of {', '.join(STIMULI)})")
    return STIMULI[name][1], STIMULI[name][2]


def stimulus(name: str, params: dict, netlist_dir: Path | None = None, corner: str = "tt/27") -> str:
    stimulus_params(name)
    return STIMULI[name][0](params, netlist_dir, corner)


POST = {"monitor_seq": check_run}
