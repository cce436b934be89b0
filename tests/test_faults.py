"""Derived netlists: a fault that does not apply is an error, never a silent pass."""
import pytest

from ceripple import faults


def test_unknown_derivation():
    with pytest.raises(faults.FaultError, match="unknown derivation"):
        faults.derive("nope")


def test_pex_not_supported():
    with pytest.raises(faults.FaultError, match="schematic view only"):
        faults.derive("csample_quarter", view="pex")


def test_csample_quarter_shrinks_area(tmp_path):
    src = tmp_path / "n"
    src.mkdir()
    (src / "params.spice").write_text(".param CS_W=18 CS_L=18\n")
    out = faults.derive("csample_quarter", src=src)
    assert "CS_W=9" in (out / "params.spice").read_text() and "CS_L=9" in (out / "params.spice").read_text()


def test_pattern_must_match(tmp_path):
    src = tmp_path / "n"
    src.mkdir()
    (src / "coldstart.spice").write_text(".subckt coldstart a b\nM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n")
    with pytest.raises(faults.FaultError, match="matches nothing"):
        faults.derive("coldstart_no_native", src=src)
