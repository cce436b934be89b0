"""The ngspice runner: decks, parsing, and every failure path gives a clear SpiceError."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ceripple import spice

CASES = Path(__file__).parent / "cases"
NFET = CASES / "tb_unit_nfet.spice"
THREADS = CASES / "tb_unit_threads.spice"
# a deck without the kit's models loads in milliseconds: the runner's limits are cheap to test on it
RC = "R1 a b 1k\nC1 b 0 1n\nV1 a 0 sin(0 1 1meg)\n"


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.build_deck(spice.Job(bench=NFET, params={"VG": 0.5}))


def test_bad_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="has no kit 'sky130A'"):
        spice.pdk_root()


def test_kit_name_is_the_specs(tmp_path):
    # a kit that is not under $PDK_ROOT is a one-line error, never a run on another kit
    with pytest.raises(spice.SpiceError, match="no kit 'nokit'"):
        spice.pdk_root("nokit")
    with pytest.raises(spice.SpiceError, match="no kit 'nokit'"):
        spice.build_deck(spice.Job(bench=NFET, params={"VG": 0.5}, pdk="nokit"))
    assert spice.kit_lib("sky130A").is_file()       # the name the spec gives today


def test_sim_with_a_spec_naming_nokit_stops(tmp_path):
    import yaml
    from ceripple import specfile
    spec = yaml.safe_load(specfile.SPEC.read_text())
    spec["pdk"] = "nokit"
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(spec))
    r = subprocess.run(["python3", "-m", "ceripple", "sim", "--spec", str(f), "--param", "comparator_static"],
                       cwd=spice.ROOT, capture_output=True, text=True)
    assert r.returncode == 2 and "no kit 'nokit'" in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert "METRIC" not in r.stdout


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
    b.write_text("title\n*@ cpu: 1\n*@ cells: nosuchcell\n.end\n")
    with pytest.raises(spice.SpiceError, match="view of cell 'nosuchcell' missing"):
        spice.build_deck(spice.Job(bench=b))


def test_parse_metrics():
    m = spice.parse_metrics("foo\nMETRIC a 1.5e-3\nMETRIC b -2\nMETRICS c 3\n")
    assert m == {"a": 1.5e-3, "b": -2.0}
    with pytest.raises(spice.SpiceError, match="non-numeric"):
        spice.parse_metrics("METRIC a nan_or_text")
    # a value Python reads as a float is still no figure when it is not finite (tests/test_trust_runner.py)
    with pytest.raises(spice.SpiceError, match="METRIC a is not finite"):
        spice.parse_metrics("METRIC a nan")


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
    b.write_text(f"no figure\n*@ cpu: 1\nR1 a 0 1k\nV1 a 0 1\n.control\n{control}.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match=match):
        spice.run(spice.Job(bench=b))


def test_nonconvergence_is_an_error(tmp_path):
    b = tmp_path / "tb_bad.spice"
    # a syntax error: ngspice names the line and the runner must not pass it
    b.write_text("broken\n*@ cpu: 1\nR1 a 0 1k\nXbad a 0 nosuchsubckt\nV1 a 0 1\n.control\nop\necho METRIC x 1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.run(spice.Job(bench=b))


def _budget_bench(tmp_path, budget, name="tb_budget"):
    """An RC deck: 2 us of a 1 MHz sine at a 1 ns maximum step, ~2000 accepted points."""
    b = tmp_path / f"{name}.spice"
    b.write_text(f"budget\n*@ cpu: 1\n{RC}.control\nstop after {budget}\ntran 1n 2u 0 1n\n"
                 f"let n = length(time)\nlet tl = time[n-1]\nif n >= {budget}\n"
                 "  echo \"INVALID step budget exhausted at t=$&tl s\"\nend\n"
                 "meas tran vb find v(b) at=1.9u\necho METRIC vb $&vb\n.endc\n.end\n")
    return b


def test_step_budget(tmp_path):
    # just inside: the budget holds the run's points and the run gives its figure and its counts
    ok = spice.run(spice.Job(bench=_budget_bench(tmp_path, 20000)))
    n = ok.stats["accepted"]
    assert 1900 <= n < 20000 and ok.stats["rejected"] >= 0 and ok.stats["iterations"] > n
    assert "vb" in ok.metrics
    # one point short of what the run needs: an error naming the run and where it stopped, no figure
    with pytest.raises(spice.SpiceError, match=r"step budget exhausted at t=1\.\d+[eE]-06") as e:
        spice.run(spice.Job(bench=_budget_bench(tmp_path, n - 1, "tb_budget_short")))
    assert "tb_budget_short" in str(e.value) and e.value.stats["accepted"] == n - 1
    # a bench that forgets to check its budget is still caught by the runner (ngspice's own words)
    b = tmp_path / "tb_budget_silent.spice"
    b.write_text(f"silent\n*@ cpu: 1\n{RC}.control\nstop after 100\ntran 1n 2u 0 1n\necho METRIC x 1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="step budget exhausted"):
        spice.run(spice.Job(bench=b))


def test_a_budget_ngspice_cannot_read_is_an_error(tmp_path):
    # $& prints two million as 2E+06, which `stop after` cannot parse: ngspice then runs with no budget
    b = tmp_path / "tb_budget_unread.spice"
    b.write_text(f"unread\n*@ cpu: 1\n{RC}.control\nlet b = 2000000\nstop after $&b\ntran 1n 2u 0 1n\n"
                 "echo METRIC x 1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="Syntax error parsing breakpoint"):
        spice.run(spice.Job(bench=b))


@pytest.mark.parametrize("control, match", [
    ("tran 1n 2u\necho METRIC x 1\n", "transient without a step budget"),
    ("tran 1n 2u\nstop after 10\necho METRIC x 1\n", "transient without a step budget"),
])
def test_transient_needs_a_budget(tmp_path, control, match):
    b = tmp_path / "tb_nobudget.spice"
    b.write_text(f"no budget\n*@ cpu: 1\n{RC}.control\n{control}.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match=match):
        spice.build_deck(spice.Job(bench=b))
    b.write_text(f"dot tran\n*@ cpu: 1\n{RC}.tran 1n 2u\n.end\n")
    with pytest.raises(spice.SpiceError, match=".tran card"):
        spice.build_deck(spice.Job(bench=b))


def test_bench_needs_its_reference_cpu(tmp_path):
    b = tmp_path / "tb_nocpu.spice"
    b.write_text(f"no cpu\n{RC}.control\nop\necho METRIC x 1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match=r"no '\*@ cpu:"):
        spice.build_deck(spice.Job(bench=b))


def test_cpu_backstop(tmp_path):
    # a run that would go on for hours (a 10 s transient at a 1 ns step, budget far beyond it) is
    # stopped by RLIMIT_CPU at CPU_FLOOR CPU seconds: CPU seconds, whatever the machine's load
    b = tmp_path / "tb_hang.spice"
    b.write_text(f"hang\n*@ cpu: 1\n{RC}.control\nstop after 2000000000\ntran 1n 10 0 1n\n"
                 "echo METRIC x 1\n.endc\n.end\n")
    assert spice.cpu_limit(b) == spice.CPU_FLOOR
    with pytest.raises(spice.SpiceError, match="CPU backstop") as e:
        spice.run(spice.Job(bench=b))
    assert e.value.stats["cpu_s"] >= spice.CPU_FLOOR * 0.95
    # the partial log is kept and the message names it: a stopped run is not a lost result
    log = Path(str(e.value).split("(log ")[-1].rstrip(")"))
    assert log.name == "ngspice.log" and log.is_file()
    assert spice.cpu_limit(NFET) == max(spice.CPU_FLOOR, spice.CPU_FACTOR * 10)
    assert "killed by signal" not in str(e.value) and "a hang" in str(e.value)


def test_a_run_killed_from_outside_is_named_so_not_a_hang(tmp_path):
    """SIGKILL from outside (as the out-of-memory killer sends), a few CPU-s into a run: it fails, and its
    message names the signal and the CPU time against the limit, not the backstop."""
    import signal
    import threading
    b = tmp_path / "tb_killed.spice"
    b.write_text(f"killed\n*@ cpu: 1\n{RC}.control\nstop after 2000000000\ntran 1n 10 0 1n\n"
                 "echo METRIC x 1\n.endc\n.end\n")
    job = spice.Job(bench=b, tag="killed")
    done = threading.Event()

    def killer():
        # the run's own ngspice, found by its folder, once it has used a little CPU
        rundir = spice.run_dir(job)
        while not done.is_set():
            for pid in filter(str.isdigit, os.listdir("/proc")):
                try:
                    if os.readlink(f"/proc/{pid}/cwd") == str(rundir) and "ngspice" in Path(f"/proc/{pid}/comm").read_text():
                        done.wait(2.0)
                        os.kill(int(pid), signal.SIGKILL)
                        return
                except OSError:
                    continue
            done.wait(0.05)

    th = threading.Thread(target=killer)
    th.start()
    try:
        with pytest.raises(spice.SpiceError) as e:
            spice.run(job)
    finally:
        done.set()
        th.join()
    msg = str(e.value)
    assert "killed by signal 9 (SIGKILL)" in msg and f"of {spice.CPU_FLOOR:.0f} allowed CPU-s" in msg, msg
    assert "CPU backstop:" not in msg and "a hang" not in msg
    assert e.value.stats["cpu_s"] < spice.CPU_FLOOR


@pytest.mark.parametrize("rc, cpu, says", [
    (-24, 150.0, "CPU backstop: stopped after 150 CPU-s"),        # SIGXCPU at the soft limit
    (-9, 155.0, "CPU backstop: stopped after 155 CPU-s"),         # the hard limit's SIGKILL just past it
    (-9, 17.0, "killed by signal 9 (SIGKILL) after 17 of 150 allowed CPU-s"),
    (-15, 3.0, "killed by signal 15 (SIGTERM) after 3 of 150 allowed CPU-s"),
    (0, 149.0, None), (1, 20.0, None),
])
def test_the_stop_is_named_from_the_exit_status_and_the_cpu_time(rc, cpu, says):
    got = spice.stopped(rc, cpu, 150)
    assert (got is None) if says is None else got.startswith(says), got


def test_run_many_keeps_errors(tmp_path):
    b = tmp_path / "tb_nometric2.spice"
    b.write_text("no metric\n*@ cpu: 1\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    rs = spice.run_many([spice.Job(bench=NFET, params={"VG": 0.6}), spice.Job(bench=b)], workers=2)
    assert rs[0].error is None and rs[1].error and "no METRIC" in rs[1].error


def test_run_uses_one_thread():
    # ngspice 45 ignores OMP_NUM_THREADS and starts num_threads (default 2) device threads; two such
    # runs on 2 cores spin-wait on each other, so the run folder's .spiceinit sets one thread. The
    # bench reads the thread count of its own ngspice process from /proc after a BSIM4 transient.
    r = spice.run(spice.Job(bench=THREADS))
    assert r.metrics["threads"] == 1
    assert "set num_threads=1" in Path(r.rundir, ".spiceinit").read_text()
    assert r.stats["cpu_s"] > 0 and r.stats["accepted"] > 100


def test_thread_count_can_fail(tmp_path):
    # the same deck in the same place without the run folder's .spiceinit: ngspice's default, 2 threads
    # (the check above would see it)
    r = spice.run(spice.Job(bench=THREADS, tag="control"))
    Path(r.rundir, ".spiceinit").unlink()
    p = subprocess.run([spice.ngspice_bin(), "-b", "deck.spice"], cwd=r.rundir, capture_output=True, text=True)
    assert spice.parse_metrics(p.stdout)["threads"] == 2


def test_plant_is_derived_in_the_runs_own_folder(tmp_path):
    # one run folder a worker: a planted derivation is written into the run's folder, never into a
    # folder another worker shares (the old build/derived/<name> was rewritten under running jobs)
    b = tmp_path / "tb_plant.spice"
    b.write_text(f"plant\n*@ cpu: 10\n*@ cells: monitor\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho METRIC x 1\n.endc\n.end\n")
    shared = spice.BUILD / "derived"
    before = shared.exists()
    rs = spice.run_many([spice.Job(bench=b, plant="monitor_d8", tag=t) for t in ("a", "b")], workers=2)
    assert all(r.error is None for r in rs), [r.error for r in rs]
    assert rs[0].rundir != rs[1].rundir
    for r in rs:
        nd = Path(r.rundir) / "netlist"
        deck = Path(r.rundir, "deck.spice").read_text()
        assert f'.include "{nd / "monitor.spice"}"' in deck and f'.include "{nd / "params.spice"}"' in deck
        assert re.search(r"^\.param\s+DIV_LOG2\s*=\s*3\b", (nd / "params.spice").read_text(), re.M)
    assert shared.exists() == before
    # a derivation that does not apply is an error naming the run, never a run on the real netlist
    with pytest.raises(spice.SpiceError, match="unknown derivation 'nope'"):
        spice.run(spice.Job(bench=b, plant="nope"))


BENCHES = sorted((spice.ROOT / "benches").glob("tb_*.spice")) + sorted(CASES.glob("tb_*.spice"))


@pytest.mark.parametrize("bench", BENCHES, ids=lambda b: b.name)
def test_every_bench_has_its_reference_cpu_and_a_step_budget_for_each_transient(bench):
    # the runner refuses a transient without `stop after` at run time; this holds every bench to it
    # before any runs, with the reference counts written beside the budgets and no placeholder left
    text = bench.read_text()
    assert spice.bench_cpu(bench, text) > 0
    cpu_line = next(l for l in text.splitlines() if l.startswith("*@ cpu:"))
    assert "(" in cpu_line and "PROVISIONAL" not in cpu_line and "@" not in cpu_line[7:], cpu_line
    spice.check_step_budget(bench, text)
    ctl = spice.control_lines(text)
    if any(l.lower().startswith("tran ") for l in ctl):
        assert "step budget" in text and "reference" in text, "no reference count beside the budget"
        assert "INVALID step budget exhausted" in text, "the bench does not say where a budget ran out"
    assert "@R" not in text and "@B" not in text and "@EXTRA@" not in text, "placeholder left in the bench"
    # its condition declaration (COND echo lines, *@ default:, *@ optional:) and validity gates parse
    spice.conditions_of(bench, text)
    spice.valid_gates(bench, text)
