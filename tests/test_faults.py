"""Derived netlists: a fault that does not apply is an error, never a silent pass."""
import pytest

from ceripple import faultcheck, faults


def test_unknown_derivation(tmp_path):
    with pytest.raises(faults.FaultError, match="unknown derivation"):
        faults.derive("nope", tmp_path / "out")


def test_pex_not_supported(tmp_path):
    with pytest.raises(faults.FaultError, match="schematic view only"):
        faults.derive("csample_quarter", tmp_path / "out", view="pex")


def test_csample_quarter_shrinks_area(tmp_path):
    # on the real netlist: C_S halved on both sides, nothing else (the core bench replays the design's D)
    import re
    from ceripple.spice import ROOT
    real = (ROOT / "netlist" / "params.spice").read_text()
    w, l = (float(re.search(rf"\b{k}=(\d+(?:\.\d+)?)", real).group(1)) for k in ("CS_W", "CS_L"))
    out = faults.derive("csample_quarter", dst=tmp_path / "out")
    p = (out / "params.spice").read_text()
    assert f"CS_W={w / 2:g}" in p and f"CS_L={l / 2:g}" in p
    assert (out / "monitor.spice").read_text() == (ROOT / "netlist" / "monitor.spice").read_text()


def test_pattern_must_match(tmp_path):
    src = tmp_path / "n"
    src.mkdir()
    (src / "coldstart.spice").write_text(".subckt coldstart a b\nM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n")
    with pytest.raises(faults.FaultError, match="matches nothing"):
        faults.derive("coldstart_no_native", src=src, dst=tmp_path / "out")   # into the caller's folder, never a shared one


def _row(name):
    from ceripple import specfile
    return next(r for r in specfile.load()["parameters"] if r["name"] == name)


@pytest.mark.parametrize("plant,real,faulted,caught", [
    # C_S/4: the gain must fall at least 3x; a fault that stops moving it (or moves it 2.99x) is not caught
    ("csample_quarter", {"monitor_gain": 0.19}, {"monitor_gain": 0.19 / 3.01}, True),
    ("csample_quarter", {"monitor_gain": 0.19}, {"monitor_gain": 0.19 / 2.99}, False),
    ("csample_quarter", {"monitor_gain": 0.19}, {"monitor_gain": 0.19}, False),
    # swap tied off: the residual (V; row in mV, abs, max 2) must be past the limit, either sign
    ("ota_offset_noswap", {"cds_residual": 0.05e-3}, {"cds_residual": 2.01e-3}, True),
    ("ota_offset_noswap", {"cds_residual": 0.05e-3}, {"cds_residual": -2.01e-3}, True),
    ("ota_offset_noswap", {"cds_residual": 0.05e-3}, {"cds_residual": 1.99e-3}, False),
    ("ota_offset_noswap", {"cds_residual": 0.05e-3}, {"cds_residual": 0.05e-3}, False),
    # natives replaced: the store at the end of the same window must fall at least threefold
    ("coldstart_no_native", {"coldstart_vstore_end": 0.0745}, {"coldstart_vstore_end": 0.0745 / 3.01}, True),
    ("coldstart_no_native", {"coldstart_vstore_end": 0.0745}, {"coldstart_vstore_end": 0.0745 / 2.99}, False),
    ("coldstart_no_native", {"coldstart_vstore_end": 0.0745}, {"coldstart_vstore_end": 0.0745}, False),
    # a run without the figure is never a caught fault
    ("csample_quarter", {"monitor_gain": 0.19}, {}, False),
])
def test_a_fault_that_stops_moving_its_figure_is_not_caught(plant, real, faulted, caught):
    row = _row(faults.EXPECTED[plant][0])
    ok, why = faultcheck.moved(plant, row, real, faulted)
    assert ok is caught, why


def test_every_fault_has_a_prediction_and_a_derivation():
    assert set(faults.EXPECTED) <= set(faults.DERIVATIONS)
    for plant, (row, metric, rule, k, extra) in faults.EXPECTED.items():
        assert _row(row)["name"] == row and rule in ("falls", "past_limit")


def test_fault_rows_run_one_corner_on_the_derived_netlist():
    from ceripple import faultcheck, specfile
    for r in faults.fault_rows(specfile.load()):
        row, plant = r["name"].split("__")
        assert r["plant"] == plant and r["corners"] == [faults.FAULT_CORNER] and not r["mc"]
        assert r.get("metric", row) == _row(row).get("metric", row)
        for k, v in faults.EXPECTED[plant][4].items():
            assert r["conditions"][k] == [v] and r.get("short", {k: [v]})[k] == [v]
