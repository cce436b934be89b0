"""Netlists derived from the real ones: planted test stimuli (an offset the bench needs at a node
inside a cell) and planted faults (make test proves a check catches them).

Each derivation copies netlist/ into a folder the caller owns (the runner: the run's own folder,
build/runs/<run>/netlist, so no worker ever reads a copy another one rewrites) and applies regex
substitutions.  A substitution that matches nothing is an error, and so is one that matches only text the
simulator ignores or that is no circuit (a comment, a .subckt/.ends header, a control line): every
substitution must change at least one device line of its file (params.spice: at least one .param value).
A fault that does not apply must never pass."""
from __future__ import annotations

import copy
import re
import shutil
from collections import Counter
from pathlib import Path

from ceripple import netlist
from ceripple.paths import ROOT


class FaultError(RuntimeError):
    pass


# The monitor's divider shortened from D = 256 to 8 (3 stages) so a monitor bench runs in minutes;
# per-measurement CDS and transfer figures do not depend on D while the OTA settles in D/2 - 2 cycles
# (argued and checked in docs/cells/monitor.md, "Derivation monitor_d8"). Benches read D = 2^DIV_LOG2.
def monitor_div(log2: int) -> list:
    """The divider cut to `log2` stages (D = 2^log2): stages XC<log2>..XC7 removed, the top-bit tap
    moved to the last one kept, DIV_LOG2 set to match (benches read D = 2^DIV_LOG2)."""
    return [("monitor.spice", rf"^XC[{log2}-7]\s.*\n", ""),
            ("monitor.spice", r"^(XQT\s+)c7b\b", rf"\g<1>c{log2 - 1}b"),
            ("params.spice", r"^(\.param\s+DIV_LOG2\s*=\s*)8\b", rf"\g<1>{log2}")]


MONITOR_D8 = monitor_div(3)
# D = 16: the flat monitor's golden cross-check at 1 uA (37.5 kHz), where the transfer (6 cycles, 160 us)
# settles in the fewest converter cycles
MONITOR_D16 = monitor_div(4)


# The divider as drawn, for the run that counts it (tb_monitor_div): `monitor_seq` reduced to the fan-in
# cone of its top counter bit qt, every instance through which some signal can reach qt, found on the
# netlist's own connections. Nothing of the divider is cut or rewritten: every stage, the tap and the
# reset path stay as drawn, whatever their number or wiring; what goes is the phase sequencer after qt,
# which qt does not depend on, so the run costs a third of the whole sequencer's.
SUPPLIES = {"vstore", "vss", "vdd", "0"}   # as _logical_lines gives them: folded case
_MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def _subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """name -> (ports, element lines as word lists: instances, transistors, capacitors, resistors) of every
    .subckt in `text`, in the folded case of _logical_lines."""
    return {n: (s["ports"], [l.split() for l in s["body"]])
            for n, s in netlist.subckts(_logical_lines(text), "xcrm").items()}


def _nets(words: list[str]) -> tuple[list[str], str]:
    """(the nets, the model or subcircuit) of one instance line."""
    body = [x for x in words[1:] if "=" not in x]
    return body[:-1], body[-1]


def driving_ports(subckts) -> dict[str, set[str]]:
    """Per subcircuit, the ports through which it can move a net: a port on a transistor's drain or source,
    a capacitor's or a resistor's terminal, or a driving port of an instance inside. A port that reaches
    only gates is an input. (A transmission gate's terminals count both ways: more is kept, never less.)"""
    drive: dict[str, set[str]] = {}

    def of(name, seen=()):
        if name in drive:
            return drive[name]
        ports, lines = subckts[name]
        d = set()
        for w in lines:
            nets, model = _nets(w)
            if _MOS.match(model) and len(nets) == 4:
                d |= {nets[0], nets[2]}
            elif model in subckts and model not in seen:
                sub = of(model, seen + (name,))
                d |= {n for n, p in zip(nets, subckts[model][0]) if p in sub}
            else:
                d |= set(nets)
        drive[name] = d & set(ports)
        return drive[name]

    for name in subckts:
        of(name)
    return drive


def fanin_cone(text: str, cell: str, net: str) -> list[str]:
    """The instance names of subcircuit `cell` in `text` that can move `net`: the instance driving it,
    then those driving any net of an instance already kept, to closure (supplies excluded)."""
    subckts = _subckts(text)
    cell, net = cell.lower(), net.lower()
    if cell not in subckts:
        raise FaultError(f"no .subckt {cell}")
    drive = driving_ports(subckts)
    insts = []
    for w in subckts[cell][1]:
        nets, model = _nets(w)
        ports = subckts[model][0] if model in subckts else None
        drives = ({n for n, p in zip(nets, ports) if p in drive[model]} if ports is not None else set(nets))
        insts.append((w[0], set(nets), drives))
    want, keep = {net}, []
    grew = True
    while grew:
        grew = False
        for name, nets, drives in insts:
            if name not in keep and drives & want:
                keep.append(name)
                want |= nets - SUPPLIES
                grew = True
    if not keep:
        raise FaultError(f"nothing in {cell} drives {net}")
    return keep


def _keep_cone(cell: str, net: str):
    """A substitution callable: the .subckt `cell` with only the instances of `net`'s fan-in cone."""
    def rep(m):
        keep = set(fanin_cone(m.string, cell, net))   # the whole file: the subcircuits the cell uses
        out = []
        for line in m.group(0).splitlines(keepends=True):
            w = line.split()
            if w and w[0][0] in "XxCcRrMm" and w[0].lower() not in keep:
                continue
            out.append(line)
        return "".join(out)
    return rep


SEQ_BLOCK = r"(?s)^\.subckt\s+monitor_seq\b.*?^\.ends\s+monitor_seq\b"
MONITOR_QT_CONE = [("monitor.spice", SEQ_BLOCK, _keep_cone("monitor_seq", "qt"))]

OTA_OFFSET = [("monitor.spice", r"^(XOTA\s+)ninv\b(.*)$", r"\1ninv_os\2\nVOS ninv_os ninv {VOS}")]
# the polarity buffer's input tied high: P never toggles (netlist/monitor.spice, line XPB). The replayed
# sequence reads the same line (ceripple/seqref.py swap_of), so the core benches see the fault too.
NO_SWAP = [("monitor.spice", r"^(XPB\s+)qa2\b", r"\1VSTORE")]

# name -> (why, [(file, pattern, replacement: str or callable as for re.sub)])
DERIVATIONS: dict[str, tuple[str, list[tuple[str, str, str]]]] = {
    "ota_offset": ("planted offset VOS in series with the integrator amplifier's input (bench stimulus)",
                   OTA_OFFSET),
    "monitor_d8": ("monitor divider D = 8 for short transients (bench speed only)", MONITOR_D8),
    "monitor_qt_cone": ("the monitor's sequencer reduced to the fan-in cone of its top counter bit qt: the divider "
                        "as drawn, all its stages, without the phase sequencer it feeds (tb_monitor_div)",
                        MONITOR_QT_CONE),
    "ota_offset_d16": ("the planted offset on the D = 16 divider (the flat monitor's golden cross-check)",
                       OTA_OFFSET + MONITOR_D16),
    "ota_offset_noswap": (
        "planted offset plus the P1/P2 polarity swap tied off (fault: CDS must fail)", OTA_OFFSET + NO_SWAP),
    "csample_quarter": (
        "C_SAMPLE shrunk fourfold (fault: the 3 % decision must fail)",
        # both sides halved: area / 4 (periphery / 2, so the value drops to ~0.26x)
        [("params.spice", r"\b(CS_[WL])=(\d+(?:\.\d+)?)",
          lambda m: f"{m.group(1)}={float(m.group(2)) / 2:g}")]),
    "seq_window_race": (
        "the half-A sampling window taken from w, as before the sequencer bench (w falls 1.6-2 ns after PH1 "
        "rises at k+2): the sequencer check must fail", [("monitor.spice", r"^(XSWA\s+)qa\s+qa2b\b", r"\1qa w")]
        + MONITOR_D8),
    "coldstart_no_native": (
        "native nfet_03v3_nvt start-up devices replaced by nfet_01v8_lvt (fault: cold start must fail)",
        [("coldstart.spice", r"sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__nfet_01v8_lvt")]),
}


# How each planted fault must move its figure against the real design's at the same corner and
# conditions (tests/test_planted.py; it holds whether or not the real row is on spec/unmet.yaml).
# The faulted runs join the benches' own batch (ceripple sim), so their conditions are fixed here.
#   name -> (spec row, metric compared, rule, k, extra run conditions of the faulted run)
#   falls:      faulted <= real / k (same sign)
#   past_limit: the faulted figure beyond the row's limit, and further from it than the real design's
FAULT_CORNER = "tt/27"
EXPECTED = {
    # the integrator step is C_S/C_INT per measurement: a quarter of the area is ~0.26x the value.
    # VOS = 0: the gain comes from the bench's VOS = 0 transient alone, so the faulted run needs only it
    "csample_quarter": ("monitor_gain", "monitor_gain", "falls", 3.0, {"VOS": 0.0}),
    # without the P1/P2 swap both halves add the offset: ~2 x 5 mV residual against a 2 mV limit
    "ota_offset_noswap": ("cds_residual", "cds_residual", "past_limit", None, {}),
    # without the natives the ring and the pump do not start from 0.3 V: the store at the end of the
    # row's own window must fall at least threefold. From a source held at 0.30 V (tt 27) the real
    # design's store reads 0.0745 V at 4 ms and 0.355 V at 20 ms (it does not reach 1.0 V: on the list);
    # with lvt devices in place of the natives it reads 0.0012 V at 4 ms
    "coldstart_no_native": ("coldstart_time", "coldstart_vstore_end", "falls", 3.0, {}),
    # the sequencer's half-A window from w again (the race the sequencer bench found): sa then holds through
    # cycle k+1's PH2 and falls at k+2, so the check must count errors (past the row's limit of 0)
    "seq_window_race": ("monitor_seq_errors", "monitor_seq_errors", "past_limit", None, {"ISRC": 1e-5}),
}


def at_fault_corner(row: dict) -> dict:
    """A copy of `row` run at the fault corner only, without Monte Carlo."""
    row = copy.deepcopy(row)
    row["corners"], row["mc"] = [FAULT_CORNER], False
    return row


def fault_row(spec, plant: str) -> dict:
    """The copy of the fault's spec row that runs it: its corner only, no Monte Carlo, the plant applied,
    EXPECTED's extra conditions set in both forms; named <row>__<plant>."""
    row_name, _, _, _, extra = EXPECTED[plant]
    rows = [r for r in spec["parameters"] if r["name"] == row_name]
    if not rows:
        raise FaultError(f"planted fault {plant}: no spec row named {row_name}")
    row = at_fault_corner(rows[0])
    for sec in ("conditions", "short"):
        if sec in row or sec == "conditions":
            row[sec] = {**(row.get(sec) or {}), **{k: [float(v)] for k, v in extra.items()}}
    row["plant"] = plant
    row.pop("short_plant", None)         # the fault's derivation in both forms
    row.setdefault("metric", row_name)   # the bench prints the real row's name
    row["name"] = f"{row_name}__{plant}"
    return row


def fault_rows(spec) -> list[dict]:
    return [fault_row(spec, p) for p in sorted(EXPECTED)]


PARAMS_FILE = "params.spice"   # the sizes file: its derivations change .param values, not devices


def _logical_lines(text: str) -> list[str]:
    """The deck's lines as the simulator reads them: '+' continuations joined to their line, inline
    comments ('$ ', ';', '//') cut, blanks dropped, case and runs of blanks folded (SPICE is
    case-insensitive), so that a change to a comment or to spacing is no change."""
    out: list[str] = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;|\s//", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
            continue
        out.append(line)
    return [" ".join(l.lower().split()) for l in out]


def device_lines(text: str) -> Counter:
    """Instance and element lines (a letter first: M, X, C, V, ...) outside .control blocks, counted:
    not comments, not dot-lines (.param, .subckt, .ends, .model, ...), not control-block commands."""
    dev: Counter = Counter()
    control = False
    for line in _logical_lines(text):
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif not control and line[0].isalpha():
            dev[line] += 1
    return dev


def _param_value(v: str):
    try:
        return float(v)
    except ValueError:
        return v.strip("{}'\"").replace(" ", "")


def param_values(text: str) -> dict:
    """name -> value of every .param assignment (names and expressions in lower case, as SPICE reads
    them; numbers compared as numbers: 18 and 18.0 are one value)."""
    vals = {}
    for line in _logical_lines(text):
        if line.startswith(".param"):
            for m in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s=]+)", line[len(".param"):]):
                vals[m.group(1)] = _param_value(m.group(2))
    return vals


def _unchanged(fname: str, before: str, after: str) -> str | None:
    """Why `after` is no change to the circuit of `before` (None when it is one)."""
    if Path(fname).name == PARAMS_FILE:
        if param_values(before) == param_values(after):
            return "changes no .param value"
    elif device_lines(before) == device_lines(after):
        return "changes no device line"
    return None


def derive(name: str, dst: Path, view: str = "schematic", src: Path | None = None) -> Path:
    """Copy `src` (netlist/) to `dst` (a folder the caller owns, replaced) and apply the derivation's
    substitutions. Each substitution must match, and must change the circuit: at least one device line
    of its file, or one .param value of params.spice. A substitution that hits only a comment (the
    device's name mentioned in a note, say) applies without error yet plants nothing, so it is an error
    here; so is a file whose substitutions, taken together, leave its circuit as it was."""
    if name not in DERIVATIONS:
        raise FaultError(f"unknown derivation '{name}' (one of {', '.join(DERIVATIONS)})")
    if view != "schematic":
        raise FaultError(f"derivation '{name}' is defined on the schematic view only, not '{view}'")
    src = src or ROOT / "netlist"
    dst = Path(dst)
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(src, dst)
    _, subs = DERIVATIONS[name]
    original: dict[str, str] = {}
    for fname, pat, rep in subs:
        f = dst / fname
        if not f.is_file():
            raise FaultError(f"derivation '{name}': {fname} does not exist")
        text = f.read_text()
        original.setdefault(fname, text)
        new, n = re.subn(pat, rep, text, flags=re.M)
        if n == 0:
            raise FaultError(f"derivation '{name}': pattern /{pat}/ matches nothing in {fname}")
        why = _unchanged(fname, text, new)
        if why:
            raise FaultError(f"derivation '{name}': pattern /{pat}/ in {fname} {why} "
                             f"(it matched only comments, headers, control lines or spacing)")
        f.write_text(new)
    for fname, text in original.items():
        why = _unchanged(fname, text, (dst / fname).read_text())
        if why:
            raise FaultError(f"derivation '{name}': its substitutions together leave {fname} as it was ({why})")
    return dst
