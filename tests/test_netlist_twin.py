"""The flat device list that the layout and LVS take from the netlists (ceripple.netlist.read_cell, also
behind signoff/flatparams.py) against ngspice's own expansion of the same netlist (`listing expand`):
every transistor's model, L, nets and total W x m, and every MiM cap's units, must be what the
simulator simulates. Independent method: ngspice evaluates the parameters and the subcircuit
multipliers itself. It caught a subcircuit's own sizing parameter `m` (scbc_and2, scbc_hinv) read as a
copy count as well, which drew the converter's drivers m times too large while LVS, reading the same
list, passed."""
from __future__ import annotations

import os
import re
import subprocess
from collections import defaultdict

import pytest

from ceripple import specfile
from ceripple.netlist import read_cell
from ceripple.paths import ROOT

CELLS = ["scbc", "monitor", "comparator", "coldstart"]
MOS_LINE = re.compile(r"^\s*\d+\s*:\s*m\.(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(.*)$")
CAP_LINE = re.compile(r"^\s*\d+\s*:\s*c\.(\S+)\s+(\S+)\s+(\S+)\s+c=\s*(\S+)(.*)$")


def _num(rest: str, key: str, default: float | None = None) -> float:
    m = re.search(rf"\b{key}=\s*([-+0-9.eE]+)", rest)
    if not m:
        if default is None:
            raise AssertionError(f"no {key}= in '{rest[:80]}'")
        return default
    return float(m.group(1))


def ngspice_devices(cell: str) -> tuple[dict, dict]:
    """({(model, L, {d, s}, g, b): total W x m}, {(top, bot): units}) as ngspice expands the cell, the
    cell instantiated as X1 on nets named as its ports."""
    net = read_cell(cell)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = "\n".join([
        f"* {cell} as ngspice expands it",
        f'.lib "{pdk}/{specfile.load()["pdk"]}/libs.tech/combined/sky130.lib.spice" tt',
        f'.include "{ROOT / "netlist" / "params.spice"}"',
        f'.include "{ROOT / "netlist" / (cell + ".spice")}"',
        f"X1 {' '.join(net['ports'])} {cell}",
        ".control", "listing expand", ".endc", ".end", ""])
    r = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=600)
    mos, caps = defaultdict(float), defaultdict(float)
    for line in r.stdout.splitlines():
        if ".model" in line:
            continue
        m = MOS_LINE.match(line)
        if m:
            inst, d, g, s, b, rest = m.groups()
            model = inst.rsplit(".", 1)[-1].removeprefix("msky130_fd_pr__")
            key = (model, round(_num(rest, "l"), 4), frozenset((d.lower(), s.lower())), g.lower(), b.lower())
            mos[key] += _num(rest, "w") * _num(rest, "m", 1.0)
            continue
        c = CAP_LINE.match(line)
        if c and c.group(1).startswith("x1."):
            inst, top, bot, _, rest = c.groups()
            caps[(top.lower(), bot.lower())] += _num(rest, "m", 1.0)
    assert mos, f"ngspice listed no transistor of {cell}:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}"
    return dict(mos), dict(caps)


def _net(n: str, ports: set) -> str:
    """read_cell's net name as ngspice spells it: ports as they are, internal nets under x1 with '.'
    for '/', the copy tags [i] of a multiplied subcircuit dropped (ngspice multiplies in place)."""
    n = re.sub(r"\[\d+\]", "", n)
    return n.lower() if n in ports else "x1." + n.replace("/", ".").lower()


def layout_devices(cell: str) -> tuple[dict, dict]:
    net = read_cell(cell)
    ports = set(net["ports"])
    mos, caps = defaultdict(float), defaultdict(float)
    for d in net["devices"]:
        if d["kind"] == "cap":
            caps[(_net(d["nets"]["top"], ports), _net(d["nets"]["bot"], ports))] += d["m"]
            continue
        n = {k: _net(v, ports) for k, v in d["nets"].items()}
        key = (d["model"].removeprefix("sky130_fd_pr__"), round(d["l"], 4), frozenset((n["d"], n["s"])), n["g"], n["b"])
        mos[key] += d["w"] * d["m"]
    return dict(mos), dict(caps)


@pytest.mark.parametrize("cell", CELLS)
def test_layout_device_list_is_what_ngspice_simulates(cell):
    sim_mos, sim_caps = ngspice_devices(cell)
    lay_mos, lay_caps = layout_devices(cell)
    bad = [(k, sim_mos.get(k), lay_mos.get(k)) for k in set(sim_mos) | set(lay_mos)
           if abs(sim_mos.get(k, 0.0) - lay_mos.get(k, 0.0)) > 1e-6 * max(1.0, sim_mos.get(k, 0.0))]
    assert not bad, (f"{cell}: {len(bad)} transistor groups differ (key, ngspice W*m, layout W*m), e.g. "
                     + "; ".join(f"{k[0]} L={k[1]} {sorted(k[2])} g={k[3]}: {a} vs {b}" for k, a, b in sorted(bad, key=str)[:4]))
    assert sim_caps == lay_caps, f"{cell}: MiM units ngspice {sim_caps} vs layout {lay_caps}"


def test_the_twin_sees_a_subcircuit_copy_count_error():
    """The comparison fails when the layout's reading of m on a subcircuit doubles a driver."""
    sim_mos, _ = ngspice_devices("scbc")
    lay_mos, _ = layout_devices("scbc")
    k = next(k for k in lay_mos if k[3] == "x1.g1b_3" and k[0] == "nfet_01v8")
    lay_mos[k] *= 2
    assert abs(sim_mos[k] - lay_mos[k]) > 1e-6
