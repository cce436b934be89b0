"""The ngspice runner: decks, parsing, and every failure path gives a clear SpiceError."""
import os
from pathlib import Path

import pytest

from ceripple import spice

CASES = Path(__file__).parent / "cases"
NFET = CASES / "tb_unit_nfet.spice"


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.build_deck(spice.Job(bench=NFET, params={"VG": 0.5}))


def test_bad_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="has no sky130A"):
        spice.pdk_root()


def test_missing_ngspice(monkeypatch):
    monkeypatch.setenv("NGSPICE", "ngspice-that-does-not-exist")
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(spice.Job(bench=NFET, params={"VG": 0.5}))


def test_unknown_corner_and_view():
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        spice.build_deck(spice.Job(bench=NFET, corner="xx"))
    with pytest.raises(spice.SpiceError, match="unknown view"):
        spice.view_file("scbc", "layoutish")


def test_deck_has_corner_params_and_mc():
    deck = spice.build_deck(spice.Job(bench=NFET, corner="ss", temp=-20, params={"VG": 0.4}, seed=7))
    assert " ss_mm" in deck and ".options seed=7" in deck and ".temp -20.0" in deck
    assert ".param VG=0.4" in deck and ".csparam VG=0.4" in deck
    assert deck.splitlines()[0].startswith("unit-test bench")


def test_missing_cell_view(tmp_path):
    b = tmp_path / "tb_x.spice"
    b.write_text("title\n*@ cells: nosuchcell\n.end\n")
    with pytest.raises(spice.SpiceError, match="view of cell 'nosuchcell' missing"):
        spice.build_deck(spice.Job(bench=b))


def test_parse_metrics():
    m = spice.parse_metrics("foo\nMETRIC a 1.5e-3\nMETRIC b -2\nMETRICS c 3\n")
    assert m == {"a": 1.5e-3, "b": -2.0}
    with pytest.raises(spice.SpiceError, match="non-numeric"):
        spice.parse_metrics("METRIC a nan_or_text")


def test_run_and_mc_seed_changes_result():
    a = spice.run(spice.Job(bench=NFET, params={"VG": 0.5}, seed=1))
    b = spice.run(spice.Job(bench=NFET, params={"VG": 0.5}, seed=2))
    c = spice.run(spice.Job(bench=NFET, params={"VG": 0.5}, seed=1, tag="again"))
    assert 1e-9 < a.metrics["id"] < 1e-5
    assert a.metrics["id"] != b.metrics["id"]          # mismatch differs by seed
    assert a.metrics["id"] == c.metrics["id"]          # and is fixed by it
    assert a.wall > 0 and Path(a.rundir, "deck.spice").is_file()


@pytest.mark.parametrize("control, match", [
    ("op\n", "printed no METRIC"),
    # a bench that checks its own sequence declares a broken run INVALID: an error, never a figure
    ("op\necho INVALID stimulus broken\necho METRIC x 1\n", "invalid run: stimulus broken"),
])
def test_run_without_a_figure_is_an_error(tmp_path, control, match):
    b = tmp_path / "tb_nofigure.spice"
    b.write_text(f"no figure\nR1 a 0 1k\nV1 a 0 1\n.control\n{control}.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match=match):
        spice.run(spice.Job(bench=b))


def test_nonconvergence_is_an_error(tmp_path):
    b = tmp_path / "tb_bad.spice"
    # a syntax error: ngspice names the line and the runner must not pass it
    b.write_text("broken\nR1 a 0 1k\nXbad a 0 nosuchsubckt\nV1 a 0 1\n.control\nop\necho METRIC x 1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.run(spice.Job(bench=b))


def test_timeout(tmp_path):
    b = tmp_path / "tb_slow.spice"
    b.write_text("slow\nR1 a 0 1k\nC1 a 0 1n\nV1 a 0 sin(0 1 1meg)\n.control\ntran 1n 10m\n"
                 "echo METRIC x 1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="timeout") as e:
        spice.run(spice.Job(bench=b, timeout=3))
    # the partial log is kept and the message names it: a timed-out run is not a lost result
    log = Path(str(e.value).split("(log ")[-1].rstrip(")"))
    assert log.name == "ngspice.log" and log.is_file()


def test_run_many_keeps_errors(tmp_path):
    b = tmp_path / "tb_nometric2.spice"
    b.write_text("no metric\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    rs = spice.run_many([spice.Job(bench=NFET, params={"VG": 0.6}), spice.Job(bench=b)], workers=2)
    assert rs[0].error is None and rs[1].error and "no METRIC" in rs[1].error


def test_run_folder_pins_ngspice_to_one_thread():
    # ngspice 45 ignores OMP_NUM_THREADS and starts num_threads (default 2) device threads; two such
    # runs on 2 cores spin-wait on each other, so the run folder's .spiceinit sets one thread
    r = spice.run(spice.Job(bench=NFET, params={"VG": 0.5}, tag="threads"))
    assert "set num_threads=1" in Path(r.rundir, ".spiceinit").read_text()
