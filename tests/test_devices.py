"""The departure from the specification's device rule ("switches and logic use nfet_01v8_lvt and
pfet_01v8_lvt, L of 0.35 um"), as the README states it: its table of every MOS device line is the one
ceripple/devices.py reads from netlist/ today (a device changed, added or removed without the README
following fails), the rule's grouping is right on made-up netlists, and the off-currents the README gives
as the reason are re-measured at tt 27 and ff 85 (tests/cases/tb_unit_ioff.spice)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ceripple import devices, spice

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
IOFF = ROOT / "tests" / "cases" / "tb_unit_ioff.spice"
# README table row -> the bench's metric
ROWS = {"pfet_01v8_lvt, L 0.35 (the rule)": "ioff_pfet_lvt_l035",
        "pfet_01v8, L 0.35 (the design's logic)": "ioff_pfet_l035",
        "nfet_01v8_lvt, L 0.35 (the rule)": "ioff_nfet_lvt_l035",
        "nfet_01v8, L 0.15 (the design's logic)": "ioff_nfet_l015",
        "nfet_01v8, L 0.35": "ioff_nfet_l035"}
UNIT = {"pA": 1e-12, "nA": 1e-9, "uA": 1e-6, "µA": 1e-6}


def readme_table() -> str:
    m = re.search(r"<!-- devices:begin -->\n(.*?)\n<!-- devices:end -->", README.read_text(), re.S)
    assert m, "README.md has no devices:begin / devices:end section"
    return m.group(1).strip()


def test_readme_lists_every_device_as_the_netlists_hold_it():
    assert readme_table() == devices.table(), "README's device table differs from netlist/: paste python3 -m ceripple.devices"


def test_the_rule_is_lvt_at_0_35(tmp_path):
    (tmp_path / "params.spice").write_text(".param LSW=0.35 LX=0.15\n")
    (tmp_path / "cellx.spice").write_text(
        ".subckt cellx_inv a y vdd vss l=0.35\n"
        "XP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l={l}\n"
        "XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35\n"
        ".ends\n"
        ".subckt cellx a y vdd vss\n"
        "XS1 a y vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l={LSW}\n"
        "XS2 a y vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l={LX}\n"
        "XS3 a y vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.355\n"
        "XI a y vdd vss cellx_inv\n"
        ".ends\n")
    got = {(g.subckt, g.model[len(devices.PREFIX):], g.l_text): (g.follows, g.instances) for g in devices.groups(tmp_path)}
    assert got == {("cellx_inv", "pfet_01v8_lvt", "{l}"): (True, ["XP"]),       # lvt, L from the default
                   ("cellx_inv", "nfet_01v8", "0.35"): (False, ["XN"]),         # regular Vt
                   ("cellx", "nfet_01v8_lvt", "{LSW}"): (True, ["XS1"]),
                   ("cellx", "nfet_01v8_lvt", "{LX}"): (False, ["XS2"]),        # L 0.15
                   ("cellx", "nfet_01v8_lvt", "0.355"): (False, ["XS3"])}       # L just past 0.35


def readme_ioff() -> dict:
    out = {}
    for line in README.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[0] in ROWS:
            vals = []
            for c in cells[1:3]:
                m = re.fullmatch(r"([0-9.]+) (pA|nA|uA|µA)", c)
                assert m, f"README ioff cell '{c}' of {cells[0]}"
                vals.append(float(m.group(1)) * UNIT[m.group(2)])
            out[ROWS[cells[0]]] = vals
    assert set(out) == set(ROWS.values()), f"README's off-current table lacks {set(ROWS.values()) - set(out)}"
    return out


@pytest.mark.parametrize("i, corner, temp", [(0, "tt", 27.0), (1, "ff", 85.0)])
def test_the_off_currents_the_readme_gives_are_measured(i, corner, temp):
    r = spice.run(spice.Job(bench=IOFF, corner=corner, temp=temp))
    assert r.error is None, r.error
    for name, vals in readme_ioff().items():
        got = abs(r.metrics[name])
        assert got == pytest.approx(vals[i], rel=0.05), (name, corner, got, vals[i])
    m = {k: abs(v) for k, v in r.metrics.items()}
    # the reason as the README words it: the rule's pfet leaks 1e5..1e7 times the regular one
    assert 1e5 < m["ioff_pfet_lvt_l035"] / m["ioff_pfet_l035"] < 1e7
