"""Derived netlists: a fault that does not apply is an error, never a silent pass."""
import pytest

from ceripple import faults


def test_unknown_derivation():
    with pytest.raises(faults.FaultError, match="unknown derivation"):
        faults.derive("nope")


def test_pex_not_supported():
    with pytest.raises(faults.FaultError, match="schematic view only"):
        faults.derive("csample_quarter", view="pex")


def test_csample_quarter_shrinks_area():
    # on the real netlist: C_S halved on both sides, and the decision bench's D = 8 divider stacked on
    import re
    from ceripple.spice import ROOT
    real = (ROOT / "netlist" / "params.spice").read_text()
    w, l = (float(re.search(rf"\b{k}=(\d+(?:\.\d+)?)", real).group(1)) for k in ("CS_W", "CS_L"))
    out = faults.derive("csample_quarter")
    p = (out / "params.spice").read_text()
    assert f"CS_W={w / 2:g}" in p and f"CS_L={l / 2:g}" in p
    assert not re.search(r"^XC3\s", (out / "monitor.spice").read_text(), re.M)


def test_pattern_must_match(tmp_path):
    src = tmp_path / "n"
    src.mkdir()
    (src / "coldstart.spice").write_text(".subckt coldstart a b\nM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n")
    with pytest.raises(faults.FaultError, match="matches nothing"):
        faults.derive("coldstart_no_native", src=src)
