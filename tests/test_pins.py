"""What the block's current-input pins take, against what the pin table says of them.

Every pin the specification gives in amperes is a bias input; for each one a bench here measures what the
pin does with it: IBIAS_MON sinks its 2-10 nA into a diode-connected nfet at a pin voltage inside the
store (the compliance the pin table states), IBIAS_CMP takes no DC current at all (the pin table, the
README and the datasheet say so, and to tie it to VSTORE when no source is wired; tied there, the cell
still decides both ways). A spec pin in amperes without a bench here fails, so a new bias pin cannot go
unmeasured; a malformed pin entry is a one-line error."""
from __future__ import annotations

import re
from pathlib import Path

import pytest
import yaml

from ceripple import check, specfile, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NO_DC = "TAKES NO DC CURRENT"
# the bench that measures each current pin, and what the pin table must say of it
BENCH = {"IBIAS_MON": CASES / "tb_unit_ibias_mon.spice", "IBIAS_CMP": CASES / "tb_unit_ibias_cmp.spice"}


@pytest.fixture(scope="module")
def spec():
    return specfile.load()


def num(v) -> float:
    return float(v)


def test_every_current_pin_has_its_bench(spec):
    current = sorted(n for n, p in spec["pins"].items() if p.get("unit") == "A")
    assert current == sorted(BENCH), f"a pin given in A without a bench here: {set(current) ^ set(BENCH)}"


def test_the_pin_table_readme_flow_and_datasheet_say_ibias_cmp_takes_nothing(spec):
    d = spec["pins"]["IBIAS_CMP"]["description"]
    assert NO_DC in d and "tie the pin to VSTORE" in d, d
    assert NO_DC not in spec["pins"]["IBIAS_MON"]["description"]
    readme = (ROOT / "README.md").read_text()
    assert re.search(r"`IBIAS_CMP` \*\*takes no DC current", readme)
    assert "tie the pin\n  to VSTORE" in readme or "tie the pin to VSTORE" in readme
    flow = (ROOT / "docs" / "flow.md").read_text()
    assert re.search(r"^\| IBIAS_CMP \| in \| store \| \*\*takes no DC current\*\*", flow, re.M)
    # the datasheet prints the pin table as the specification gives it
    rows = "\n".join(check.pin_table(spec))
    assert f"| IBIAS_CMP | input | store | 2e-09 .. 1e-08 A | {d} |" in rows


@pytest.mark.parametrize("bad, says", [
    ("  EN:        {direction: input,  domain: store, description: \"converter enable, low = sleep (switches off, store isolated)\"}",
     None),
    ("  EN:        {direction: input,  domain: store, description: converter enable, low = sleep (switches off, store isolated)}",
     "stray key"),
    ("  EN:        {direction: sideways,  domain: store, description: converter enable}", "needs a direction"),
])
def test_a_malformed_pin_is_a_one_line_error(tmp_path, bad, says):
    text = (ROOT / "spec" / "ceripple.yaml").read_text()
    line = next(l for l in text.splitlines() if l.startswith("  EN:"))
    f = tmp_path / "spec.yaml"
    f.write_text(text.replace(line, bad))
    if says is None:
        specfile.load(f)
        return
    with pytest.raises(specfile.SpecError, match=says) as e:
        specfile.load(f)
    assert "\n" not in str(e.value)


def run(bench: Path, corner="tt", temp=27.0, **params) -> dict:
    r = spice.run(spice.Job(bench=bench, corner=corner, temp=temp, params=params))
    assert r.error is None, r.error
    return r.metrics


def test_ibias_cmp_tied_to_vstore_takes_nothing_and_the_cell_decides():
    m = run(BENCH["IBIAS_CMP"])
    assert abs(m["ibias_cmp_pin_current"]) <= 1e-12, m         # the kit models no gate current: 0 A
    assert m["dout_plus"] > 1.0 and m["dout_minus"] < 0.2, m    # +5 mV -> 1, -5 mV -> 0


def test_ibias_mon_sinks_its_range_inside_the_stated_compliance(spec):
    """tt: the pin at 0.31 / 0.37 V at 2 / 10 nA; the pin table states 0.23-0.44 V over the corners
    (measured by hand at ff 85 and ss -20 with the same bench: 0.233 / 0.303 and 0.383 / 0.436 V)"""
    lo, hi = (num(x) for x in spec["pins"]["IBIAS_MON"]["range"])
    assert (lo, hi) == (2e-9, 10e-9), "the bench feeds the ends of the range: 2 and 10 nA"
    m = run(BENCH["IBIAS_MON"])
    d = spec["pins"]["IBIAS_MON"]["description"]
    vmin, vmax = (float(x) for x in re.search(r"at ([0-9.]+)-([0-9.]+) V", d).groups())
    for k in ("ibias_mon_pin_voltage_2n", "ibias_mon_pin_voltage_10n"):
        assert vmin <= m[k] <= vmax, (k, m[k], d)
    assert m["ibias_mon_pin_voltage_2n"] < m["ibias_mon_pin_voltage_10n"]    # a diode: more current, higher
