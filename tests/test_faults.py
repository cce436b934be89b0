"""Derived netlists: a fault that does not apply is an error, never a silent pass."""
from pathlib import Path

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


CASES = Path(__file__).resolve().parent / "cases" / "derive"


@pytest.mark.parametrize("case,plant,why", [
    # the native model named only in a comment: the substitution matches, yet plants nothing
    ("comment_only", "coldstart_no_native", "changes no device line"),
    ("inline_comment_only", "coldstart_no_native", "changes no device line"),
    ("control_only", "coldstart_no_native", "changes no device line"),
    # params.spice: the sizes named only in a comment change no .param value
    ("params_comment_only", "csample_quarter", "changes no .param value"),
])
def test_a_substitution_that_changes_no_device_fails(tmp_path, case, plant, why):
    with pytest.raises(faults.FaultError, match=why) as e:
        faults.derive(plant, src=CASES / case, dst=tmp_path / "out")
    msg = str(e.value)
    assert "\n" not in msg and f"'{plant}'" in msg and (".spice" in msg), msg


@pytest.mark.parametrize("case,plant,fname", [
    # just inside: exactly one device line (or one .param value) changes, the comment beside it too
    ("one_device", "coldstart_no_native", "coldstart.spice"),
    ("continuation", "coldstart_no_native", "coldstart.spice"),
    ("params_one_value", "csample_quarter", "params.spice"),
])
def test_a_substitution_that_changes_one_device_applies(tmp_path, case, plant, fname):
    out = faults.derive(plant, src=CASES / case, dst=tmp_path / "out")
    before, after = (CASES / case / fname).read_text(), (out / fname).read_text()
    if fname == faults.PARAMS_FILE:
        b, a = faults.param_values(before), faults.param_values(after)
        assert [k for k in b if b[k] != a.get(k)] == ["cs_w"]   # names folded to lower case
    else:
        assert sum((faults.device_lines(before) - faults.device_lines(after)).values()) == 1


def test_substitutions_that_undo_each_other_fail(tmp_path, monkeypatch):
    # each substitution changes a device line, but the file ends as it began
    monkeypatch.setitem(faults.DERIVATIONS, "round_trip", ("a change and its undoing", [
        ("coldstart.spice", r"nfet_03v3_nvt", "nfet_01v8_lvt"),
        ("coldstart.spice", r"^(XN1 .*)nfet_01v8_lvt", r"\1nfet_03v3_nvt")]))
    with pytest.raises(faults.FaultError, match="together leave coldstart.spice as it was"):
        faults.derive("round_trip", src=CASES / "one_device", dst=tmp_path / "out")


def test_device_lines_ignore_comments_and_control():
    text = ("* M0 a b c d nfet\n.subckt x a b\nM1 a b 0 0 NFET w=1 $ note\n+ l=2\n"
            ".param W=1\n.ends x\n.control\nlet a = 1\n.endc\n")
    assert faults.device_lines(text) == faults.device_lines(text.replace("note", "other"))
    assert list(faults.device_lines(text)) == ["m1 a b 0 0 nfet w=1 l=2"]
    assert faults.param_values(".param A = 18 B={2*A}\n* .param C=1\n") == {"a": 18.0, "b": "2*a"}
    assert faults.param_values(".param A=18.0") == faults.param_values(".param A=18")


@pytest.mark.parametrize("plant", sorted(faults.DERIVATIONS))
def test_every_derivation_changes_devices_only_in_its_files(tmp_path, plant):
    # on the real netlist: every file it names has at least one device line (params.spice: a .param
    # value) changed, every other file of netlist/ is byte for byte the real one, none added or lost
    from ceripple.spice import ROOT
    real = ROOT / "netlist"
    out = faults.derive(plant, dst=tmp_path / "out")
    named = {f for f, _, _ in faults.DERIVATIONS[plant][1]}
    assert sorted(p.name for p in out.iterdir()) == sorted(p.name for p in real.iterdir())
    for f in sorted(p.name for p in real.iterdir()):
        before, after = (real / f).read_text(), (out / f).read_text()
        if f not in named:
            assert after == before, f"{plant} changed {f}, which it does not name"
        elif f == faults.PARAMS_FILE:
            b, a = faults.param_values(before), faults.param_values(after)
            assert any(b[k] != a.get(k) for k in b) or set(a) != set(b), f"{plant}: no .param value of {f} changed"
        else:
            gone = faults.device_lines(before) - faults.device_lines(after)
            new = faults.device_lines(after) - faults.device_lines(before)
            assert gone or new, f"{plant}: no device line of {f} changed"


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
