"""The runner and the benches refuse a figure they have not checked.

- a METRIC that is not a finite number (nan, inf, ngspice's -INF for ln(0)) or has no value is an error;
- a control expression that reads an undefined vector or parameter is an error (ngspice goes on after it);
- every bench echoes the conditions it read (`COND NAME value`): a condition the run gives and the bench
  does not echo, one it echoes and the run does not give, or a value that differs is an error;
- a bench's validity gates (`*@ valid: <metric> <op> <value>`) hold on its own figures;
- no reported figure is its bench's resolution step or a simulator default (a leakage that is gmin x the
  voltage, an offset that is the search's last step, a time that is the simulated window's end).

The runner's rules are tested on synthetic inputs just past and just inside each limit (no ngspice) and on
tiny RC decks (ngspice, no kit models: milliseconds); the figure rule also on this run's recorded results
(build/results/short/schematic/*.json, written by `ceripple sim`) where they exist."""
import json
import math
import re
from pathlib import Path

import pytest

from ceripple import faults, seqref, specfile, spice

ROOT = spice.ROOT
BENCHES = sorted((ROOT / "benches").glob("tb_*.spice"))
RECORDED = ROOT / "build" / "results" / "short" / "schematic"
# a deck without the kit's models loads in milliseconds
RC = "R1 a b 1k\nC1 b 0 1n\nV1 a 0 1\n"


def _bench(tmp_path, name, control, head="", body=RC):
    b = tmp_path / f"{name}.spice"
    b.write_text(f"{name}\n*@ cpu: 1 (unit deck)\n{head}{body}.control\n{control}.endc\n.end\n")
    return b


def _one_line(e):
    msg = e if isinstance(e, str) else str(e.value)
    assert "\n" not in msg, msg
    return msg


UNDEFINED = [
    # (control, what ngspice 45 prints, the name the one-line error must show)
    # the comparator bench's old fallback: `let vc = 0.6` then `let vc = vcm` without VCM
    ("let vc = 0.6\nlet vc = vcm\n", 'Error: RHS "vcm" invalid', "vcm"),
    ("let vc = vcm*2\n", "vector vcm is not available or has zero length", "vcm"),
    ('echo "# $&nosuch"\n', "Error: &nosuch: no such variable", "nosuch"),
    ("print nosuch\n", "vector nosuch is not available or has zero length", "nosuch"),
    ("alter v1 dc = nosuch\n", "no such vector nosuch", "nosuch"),
    ("alterparam NOSUCH = 1\n", "Error: parameter 'nosuch' not found", "nosuch"),
    ("if nosuch > 0\necho x\nend\n", "vector nosuch is not available or has zero length", "nosuch"),
    ("let y = 1/0\n", "Can't evaluate", "1/0"),
]
# name -> (control, header lines, circuit, params): every real-deck case of this file, run in one batch
DECKS = {
    "tb_ninf": ("op\nlet z = ln(0)\necho METRIC ok 1\necho METRIC z $&z\n", "", RC, {}),
    "tb_undef_ok": ("op\nlet vc = 0.6\nlet w = vc*2\nprint w\nalter v1 dc = 0.5\nif vc > 0\necho x\nend\n"
                    "echo METRIC x $&w\n", "", RC, {}),
    "tb_undef_elem": ("op\necho METRIC x 1\n", "", "R1 a 0 1k\nV1 a 0 {NOSUCH}\n", {}),
    **{f"tb_undef{i}": (f"op\n{c}echo METRIC x 1\n", "", RC, {}) for i, (c, _, _) in enumerate(UNDEFINED)},
    # the tb_comparator_offset pattern: the bench echoes the value it used, not the one it was given
    "tb_cond_default": ('let vc = 0.6\necho "COND VCM $&vc"\nop\necho METRIC x 1\n', "", RC, {"VCM": 0.5}),
    "tb_cond_given": ('let vc = 0.6\necho "COND VCM $&vc"\nop\necho METRIC x 1\n', "", RC, {"VCM": 0.6}),
    "tb_cond_dflt": ('echo "COND MCONLY $&MCONLY"\nop\necho METRIC x $&MCONLY\n', "*@ default: MCONLY=0\n", RC, {}),
    "tb_cond_dflt1": ('echo "COND MCONLY $&MCONLY"\nop\necho METRIC x $&MCONLY\n', "*@ default: MCONLY=0\n", RC,
                      {"MCONLY": 1}),
    "tb_cond_opt": ('echo "COND KF $&KF"\nop\necho METRIC x 1\n', "*@ optional: KF\n", RC, {}),
    "tb_cond_opt1": ('echo "COND KF $&KF"\nop\necho METRIC x 1\n', "*@ optional: KF\n", RC, {"KF": 1.4}),
    # the same bench reading the absent name elsewhere: ngspice's error is not excused there
    "tb_cond_opt2": ('echo "COND KF $&KF"\nop\necho "# $&KF"\necho METRIC x 1\n', "*@ optional: KF\n", RC, {}),
    "tb_gate": ("op\necho METRIC settle 0.012\necho METRIC p 1\n", "*@ valid: settle < 0.01\n", RC, {}),
    "tb_gate_ok": ("op\necho METRIC settle 0.0099\n", "*@ valid: settle < 0.01\n", RC, {}),
}


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    d = tmp_path_factory.mktemp("decks")
    jobs = [spice.Job(bench=_bench(d, n, c, head=h, body=body), params=p) for n, (c, h, body, p) in DECKS.items()]
    return dict(zip(DECKS, spice.run_many(jobs)))


# ------------------------------------------------------------------ 1. non-finite figures
@pytest.mark.parametrize("val", ["nan", "NaN", "inf", "-inf", "INF", "-INF", "Infinity", "1e999"])
def test_a_non_finite_metric_is_an_error(val):
    with pytest.raises(spice.SpiceError, match=r"METRIC lk is not finite") as e:
        spice.parse_metrics(f"x\nMETRIC ok 1\nMETRIC lk {val}\n")
    assert val in _one_line(e)


@pytest.mark.parametrize("val", ["1.7976931348623157e308", "-1.7976931348623157e308", "5e-324", "0", "-0"])
def test_the_largest_and_smallest_finite_figures_pass(val):
    assert spice.parse_metrics(f"METRIC lk {val}\n") == {"lk": float(val)}


@pytest.mark.parametrize("line, match", [
    ("METRIC w ", "METRIC w has no single value"),      # `$&w` of a vector a failed meas never made
    ("METRIC w", "METRIC w has no single value"),
    ("METRIC w 1 2", "METRIC w has no single value"),
    ("METRIC", "a METRIC line has no single value"),
])
def test_a_metric_line_without_one_value_is_an_error(line, match):
    with pytest.raises(spice.SpiceError, match=match):
        spice.parse_metrics(f"METRIC a 1\n{line}\n")


def test_metrics_words_that_are_not_a_metric_line_are_not_read():
    assert spice.parse_metrics("METRICS c 3\n# METRIC d 4\nMETRIC a 1.5e-3\n") == {"a": 1.5e-3}


def test_ngspice_minus_inf_fails_the_run(decks):
    # ngspice prints ln(0) as -INF and goes on: the run is an error naming the metric
    assert re.search(r"METRIC z is not finite \('-INF'\)", _one_line(decks["tb_ninf"].error))


# ------------------------------------------------------------------ 2a. undefined names in .control
@pytest.mark.parametrize("i", range(len(UNDEFINED)), ids=[u[1][:30] for u in UNDEFINED])
def test_an_undefined_name_in_a_control_expression_is_an_error(decks, i):
    # what ngspice 45 prints (read from the run's log) is one of the runner's failure patterns, and the
    # one-line error names the undefined name
    _, said, name = UNDEFINED[i]
    msg = _one_line(decks[f"tb_undef{i}"].error or "no error")
    assert "ngspice reported" in msg and name in msg, msg
    log = Path(msg.split("(log ")[-1].rstrip(")")).read_text()
    assert said in log and any(p.lower() in said.lower() for p in spice.UNDEFINED_PATTERNS), said


def test_the_same_deck_with_every_name_defined_passes(decks):
    r = decks["tb_undef_ok"]
    assert r.error is None and r.metrics == {"x": 1.2}


def test_an_undefined_parameter_in_an_element_is_an_error(decks):
    assert "ngspice reported 'Undefined parameter [nosuch]'" in decks["tb_undef_elem"].error


def test_failure_line_excuses_only_the_optional_echoes():
    log = "a\nError: &txmin: no such variable.\nb\n"
    assert spice.failure_line(log, ["TXMIN"]) is None
    # one excuse per empty echo: a second use of the absent name is an error
    assert "no such variable" in spice.failure_line(log + "Error: &txmin: no such variable.\n", ["TXMIN"])
    assert "no such variable" in spice.failure_line(log, [])
    assert "no such variable" in spice.failure_line(log, ["KF"])


# ------------------------------------------------------------------ 2b. conditions echoed
COND_HEAD = "* VCM: the common mode\n"


def test_a_condition_the_bench_does_not_take_is_refused_before_the_run(tmp_path):
    b = _bench(tmp_path, "tb_cond", 'echo "COND VCM $&VCM"\nop\necho METRIC x 1\n')
    # a misspelt condition: the bench would have run without it
    with pytest.raises(spice.SpiceError, match=r"gives condition VCMM=0.6, which the bench does not take") as e:
        spice.build_deck(spice.Job(bench=b, params={"VCM": 0.6, "VCMM": 0.6}))
    _one_line(e)
    with pytest.raises(spice.SpiceError, match=r"does not give condition VCM, which the bench reads"):
        spice.build_deck(spice.Job(bench=b, params={}))
    deck = spice.build_deck(spice.Job(bench=b, params={"VCM": 0.6}))
    assert ".param VCM=0.6" in deck and ".csparam VCM=0.6" in deck


def test_a_bench_that_reads_its_own_default_is_an_error(decks):
    assert "tb_cond_default: condition VCM: job value 0.5, echoed 0.6" in _one_line(decks["tb_cond_default"].error)
    assert decks["tb_cond_given"].error is None and decks["tb_cond_given"].metrics == {"x": 1.0}


def test_a_declared_default_reaches_the_deck_and_is_echoed(decks, tmp_path):
    assert decks["tb_cond_dflt"].error is None and decks["tb_cond_dflt"].metrics == {"x": 0.0}
    assert "* MCONLY: the bench's default" in Path(decks["tb_cond_dflt"].rundir, "deck.spice").read_text()
    assert decks["tb_cond_dflt1"].error is None and decks["tb_cond_dflt1"].metrics == {"x": 1.0}
    # a default for a name the bench does not echo declares nothing
    b2 = _bench(tmp_path, "tb_cond_dflt2", "op\necho METRIC x 1\n", head="*@ default: MCONLY=0\n")
    with pytest.raises(spice.SpiceError, match="name MCONLY is not echoed"):
        spice.build_deck(spice.Job(bench=b2))


def test_an_optional_condition_left_out_is_echoed_empty(decks):
    assert decks["tb_cond_opt"].error is None and decks["tb_cond_opt"].metrics == {"x": 1.0}
    assert decks["tb_cond_opt1"].error is None
    assert "no such variable" in decks["tb_cond_opt2"].error


def test_a_bench_may_not_set_a_condition_it_declares(tmp_path):
    b = _bench(tmp_path, "tb_cond_param", 'echo "COND VCM $&VCM"\nop\necho METRIC x 1\n', head=".param VCM=0.6\n")
    with pytest.raises(spice.SpiceError, match="defines .param VCM, a condition it declares"):
        spice.build_deck(spice.Job(bench=b, params={"VCM": 0.6}))


@pytest.mark.parametrize("out, match", [
    ("COND A 1\n", r"condition B: job value 2.0, echoed nothing"),                      # missing
    ("COND A 1\nCOND B 2\nCOND C 3\n", r"condition C: job value \(not given\), echoed 3"),  # extra
    ("COND A 1\nCOND B 2.5\n", r"condition B: job value 2.0, echoed 2.5"),              # different
    ("COND A 1\nCOND B 2\nCOND B 3\n", r"condition B: job value 2.0, echoed 3"),        # echoed twice, once wrong
    ("COND A 1\nCOND B \n", r"condition B: job value 2.0, echoed ''"),                  # empty
    ("COND A 1\nCOND B 2\nCOND TXMIN 8e-05\n", r"condition TXMIN: job value \(not given\), echoed 8e-05"),
])
def test_echoed_conditions_differ(out, match):
    with pytest.raises(spice.SpiceError, match=match) as e:
        spice.check_echoed("tb_x", {"A": 1, "B": 2}, out, optional={"TXMIN"})
    assert _one_line(e).startswith("tb_x: condition")


def test_echoed_conditions_match():
    assert spice.check_echoed("tb_x", {"A": 1, "B": 2}, "COND A 1\nCOND B 2\nCOND B 2\n") == []
    assert spice.check_echoed("tb_x", {"A": 1}, "COND A 1\nCOND TXMIN \n", optional={"TXMIN"}) == ["TXMIN"]
    with pytest.raises(spice.SpiceError, match=r"condition TXMIN: job value \(not given\), echoed \(empty\)"):
        spice.check_echoed("tb_x", {"A": 1}, "COND A 1\nCOND TXMIN \n")


@pytest.mark.parametrize("job, echoed, ok", [
    # relative 1e-9: just inside and just past
    (1.0, "1.0000000009", True), (1.0, "0.9999999991", True),
    (1.0, "1.0000000011", False), (1.0, "0.9999999989", False),
    # $& prints 6 significant digits: the job's value at that precision
    (1.234567891, "1.23457", True), (1.234567891, "1.23456", False),
    (1.2345749, "1.23457", True), (1.2345751, "1.23457", False),
    (375000.00000000006, "375000", True), (1.2e6, "1.2E+06", True), (1e-6, "1e-06", True),
    (0.0, "0", True), (0.0, "1e-300", False),
])
def test_echoed_value_tolerance(job, echoed, ok):
    if ok:
        spice.check_echoed("tb_x", {"A": job}, f"COND A {echoed}\n")
    else:
        with pytest.raises(spice.SpiceError, match="condition A"):
            spice.check_echoed("tb_x", {"A": job}, f"COND A {echoed}\n")


def test_a_bench_of_the_specification_must_declare(tmp_path, monkeypatch):
    # outside benches/ a bench that echoes no condition is the runner's own unit deck; in benches/ it is not
    b = _bench(tmp_path, "tb_nodecl", "op\necho METRIC x 1\n")
    spice.build_deck(spice.Job(bench=b, params={"X": 1}))
    monkeypatch.setattr(spice, "BENCHES", tmp_path)
    with pytest.raises(spice.SpiceError, match="gives condition X=1.0, which the bench does not take"):
        spice.build_deck(spice.Job(bench=b, params={"X": 1}))


def _runs_of_every_bench():
    """bench name -> [set of condition names of one kind of run]: every spec row (both forms, derived
    and tuned names, the planted faults' rows) and the other callers (sizing's verify, the decision
    calibration)."""
    spec = specfile.load()
    runs: dict[str, list[set]] = {}
    for row in spec["parameters"] + faults.fault_rows(spec):
        if row["bench"].startswith(("py:", "signoff:")):
            continue
        tune = row.get("tune") or {}
        for form in ("conditions", "short"):
            if form not in row and form == "short":
                continue
            names = set(row.get(form) or {}) | set(row.get("derived") or {})
            names |= set(tune.get("grid") or {}) | set(tune.get("derived") or {})
            runs.setdefault(row["bench"], []).append(names)
    runs.setdefault("tb_scbc_efficiency", []).append({"ISRC", "FSW", "CODE"})     # ceripple/sizing.py verify
    runs.setdefault("tb_ceripple_standin", []).append({"ISRC", "FSW", "KS"})      # ceripple/decision.py
    return runs


@pytest.mark.parametrize("bench", BENCHES, ids=lambda b: b.name)
def test_every_bench_declares_the_conditions_its_runs_give(bench):
    text = bench.read_text()
    cond = spice.conditions_of(bench, text)
    for names in _runs_of_every_bench().get(bench.stem, []):
        spice.check_job_conditions(bench, {n: 1.0 for n in names}, cond)
    # one echo line a condition, before the first analysis (a run that stops early still shows them)
    ctl = spice.control_lines(text)
    first = next((i for i, l in enumerate(ctl) if re.match(r"(op|tran|dc|ac|noise)\b", l, re.I)), len(ctl))
    for name in cond.declared:
        lines = [i for i, l in enumerate(ctl) if spice.COND_DECL_RE.match(l) and
                 spice.COND_DECL_RE.match(l).group(1).upper() == name]
        assert len(lines) == 1 and lines[0] < first, f"{bench.name}: COND {name} echoed {len(lines)} times"


# what each generator's benches must echo (the sequence drive's SEL has a default and may go unechoed)
STIM_ECHO = {"monitor_seq_drive": {"FSW", "NRESET", "NMEAS", "W0", "SEQ", "TXMIN"}, "phase_edgesteps": {"FSW"}}


def test_the_stimulus_benches_echo_what_the_generator_reads():
    seen = set()
    for b in BENCHES:
        text = b.read_text()
        m = spice.STIM_RE.search(text)
        if m:
            seen.add(m.group(1))
            cond = spice.conditions_of(b, text)
            assert STIM_ECHO[m.group(1)] <= set(cond.declared), b.name
            reads, dflt = seqref.stimulus_params(m.group(1))
            assert STIM_ECHO[m.group(1)] <= set(reads) and set(dflt) <= cond.optional, b.name
            # a parameter without a default is the run's to give: never optional
            assert not (set(reads) - set(dflt)) & cond.optional, b.name
    assert seen == set(STIM_ECHO) == set(seqref.STIMULI)


def test_a_bench_naming_an_unknown_stimulus_is_refused(tmp_path):
    b = tmp_path / "tb_x.spice"
    b.write_text("x\n*@ cpu: 1 (test)\n*@ stimulus: no_such_stimulus\n.control\necho \"COND FSW $&FSW\"\n.endc\n")
    with pytest.raises(spice.SpiceError, match="unknown stimulus"):
        spice.conditions_of(b)


# ------------------------------------------------------------------ 4. validity gates
FLAGS = {"tb_comparator_power": ("comparator_errors", "==", 0.0),
         "tb_scbc_efficiency": ("scbc_settle", "<", 0.01),
         "tb_coldstart_handover": ("coldstart_csdone", ">", 1.08),
         "tb_ceripple_block": ("block_pdelta", ">", 5e-08),
         "tb_ceripple_code": ("block_code_monotonic", "==", 1.0),
         "tb_monitor_div": ("monitor_div_asym", "<=", 1.0),
         "tb_ceripple_power": ("ceripple_latch_split", ">", 0.6)}


@pytest.mark.parametrize("bench, gate", FLAGS.items())
def test_the_validity_flags_are_gates(bench, gate):
    assert gate in spice.valid_gates(ROOT / "benches" / f"{bench}.spice")


def _around(op, lim):
    """(values just inside the gate, values just past it) for one gate."""
    up, down = math.nextafter(lim, math.inf), math.nextafter(lim, -math.inf)
    return {"<": ([down], [lim, up]), "<=": ([lim, down], [up]), ">": ([up], [lim, down]),
            ">=": ([lim, up], [down]), "==": ([lim], [up, down])}[op]


GATES = [(b.stem, g) for b in BENCHES for g in spice.valid_gates(b)]


@pytest.mark.parametrize("bench, gate", GATES, ids=[f"{b}:{g[0]}" for b, g in GATES])
def test_each_gate_just_inside_passes_and_just_past_fails(bench, gate):
    metric, op, lim = gate
    inside, past = _around(op, lim)
    for v in inside:
        spice.check_valid(bench, [gate], {metric: v, "other": 1.0})
    for v in past:
        with pytest.raises(spice.SpiceError, match=rf"{bench}: validity gate {metric} .* does not hold: "
                                                   rf"{metric} = .* \(limit") as e:
            spice.check_valid(bench, [gate], {metric: v})
        _one_line(e)
    with pytest.raises(spice.SpiceError, match=rf"{bench}: validity gate .*printed no METRIC {metric}"):
        spice.check_valid(bench, [gate], {"other": 1.0})
    for v in (math.nan, math.inf, -math.inf):
        with pytest.raises(spice.SpiceError, match=rf"{bench}: validity gate .* is not a finite number"):
            spice.check_valid(bench, [gate], {metric: v})


@pytest.mark.parametrize("line", ["*@ valid: x", "*@ valid: x < ", "*@ valid: x => 1", "*@ valid: x < one",
                                  "*@ valid: x < inf", "*@ valid: < 1"])
def test_a_malformed_gate_is_an_error(tmp_path, line):
    b = _bench(tmp_path, "tb_badgate", "op\necho METRIC x 1\n", head=line + "\n")
    with pytest.raises(spice.SpiceError, match="bad '\\*@ valid:"):
        spice.build_deck(spice.Job(bench=b))


def test_a_gate_fails_a_real_run(decks):
    assert "tb_gate: validity gate settle < 0.01 does not hold: settle = 0.012 (limit 0.01)" in \
        _one_line(decks["tb_gate"].error)
    assert decks["tb_gate_ok"].error is None and decks["tb_gate_ok"].metrics == {"settle": 0.0099}


# ------------------------------------------------------------------ 6. resolution steps and defaults
NGSPICE_GMIN = 1e-12     # ngspice's default gmin (S)
SAME = 1e-2              # a figure within 1 % of a resolution step or a default is taken for it
VSTORE = 1.2


def _bench_text(name):
    return (ROOT / "benches" / f"{name}.spice").read_text()


def bench_gmin(name) -> float:
    m = re.findall(r"^\.options?\b.*\bgmin\s*=\s*([0-9.eE+-]+)", _bench_text(name), re.M | re.I)
    return float(m[-1]) if m else NGSPICE_GMIN


def offset_search_step() -> tuple[float, float]:
    """(the search's last step, its half-window) of tb_comparator_offset's binary search: from the bench."""
    text = _bench_text("tb_comparator_offset")
    lo = float(re.search(r"^let lo = (\S+)", text, re.M).group(1))
    hi = float(re.search(r"^let hi = (\S+)", text, re.M).group(1))
    n = int(re.search(r"^while k < (\d+)", text, re.M).group(1))
    return (hi - lo) / 2 ** (n + 1), hi


def _near(a, b):
    return b != 0 and abs(a - b) <= SAME * abs(b)


def _gmin_rule(bench, volts):
    def rule(fig, p):
        v = volts(p)
        for g in {bench_gmin(bench), NGSPICE_GMIN}:
            if _near(abs(fig), g * v):
                return f"|{fig:.4g} A| is gmin {g:g} S x {v:g} V: the simulator's conductance, not the circuit's"
    return rule


def _offset_rule(fig, p):
    step, hi = offset_search_step()
    if _near(abs(fig), step):
        return f"|{fig:.4g} V| is the offset search's last step ({step:.4g} V): below its resolution"
    if abs(fig) >= hi - step * (1 + SAME):
        return f"|{fig:.4g} V| is the search's window edge ({hi:g} V): the search ran out"


def _window_rule(fig, p):
    if "TWIN" in p.get("params", {}) and _near(fig, p["params"]["TWIN"]):
        return f"{fig:.4g} s is the simulated window's end (TWIN): the run stopped, nothing crossed"


def _floor_rule(metric, floor, what):
    def rule(fig, p):
        x = (p.get("metrics") or {}).get(metric)
        if x is not None and abs(x) <= floor * (1 + SAME):
            return f"{metric} = {x:.4g} is at the bench's floor {floor:g} ({what}): the figure is the floor's"
    return rule


def _init_rule(init):
    def rule(fig, p):
        if fig == init:
            return f"{fig:g} is the bench's starting value of its running maximum: no sample was taken"
    return rule


# row -> (metric read per run, rule(figure in SI, the run's point) -> why it is a default, or None)
# Each names the bench's resolution or default: ngspice's gmin across every device (leakage benches), the
# binary search's last step and window (tb_comparator_offset), the simulated window (tb_coldstart_startup),
# the divisions' floors (max(|x|, floor): tb_ceripple_decision, tb_ceripple_power, tb_scbc_efficiency) and
# the running maxima's start (tb_scbc_stress, tb_monitor_transfer).
FIGURE_RULES = {
    "comparator_static": ("comparator_static", _gmin_rule("tb_comparator_power", lambda p: VSTORE)),
    "scbc_sleep_leak": ("scbc_sleep_leak", _gmin_rule("tb_scbc_leakage", lambda p: VSTORE)),
    "coldstart_iq_store": ("coldstart_iq_store", _gmin_rule("tb_coldstart_handover", lambda p: VSTORE)),
    "coldstart_iq_vin": ("coldstart_iq_vin", _gmin_rule(
        "tb_coldstart_handover", lambda p: (p.get("metrics") or {}).get("coldstart_vin_idle", 0.45))),
    "comparator_offset": ("comparator_offset", None),   # the row's worst |offset|: see _corner_faults
    "coldstart_time": ("coldstart_time", _window_rule),
    "decision_dmin": ("decision_dmin", _floor_rule("decision_vdiff", 1e-9, "|VINT1 - VINT2| floor")),
    "mppt_overhead": ("ceripple_mppt_overhead", _floor_rule("ceripple_pstore", 1e-15, "P_store floor")),
    "scbc_eff_conv": ("scbc_eff_conv", _floor_rule("scbc_pout", 1e-15, "P_store floor of scbc_settle")),
    "scbc_eff_e2e": ("scbc_eff_e2e", _floor_rule("scbc_pout", 1e-15, "P_store floor of scbc_settle")),
    "scbc_eff_e2e_low": ("scbc_eff_e2e", _floor_rule("scbc_pout", 1e-15, "P_store floor of scbc_settle")),
    "scbc_switch_vmax": ("scbc_switch_vmax", _init_rule(0.0)),
    "monitor_sampling_error": ("monitor_sampling_error", _init_rule(0.0)),
}


def corner_faults(row_name: str, corner: dict) -> list[str]:
    """Why a recorded corner's figures are a resolution step or a default (empty when none is)."""
    metric, rule = FIGURE_RULES[row_name]
    out = []
    if row_name == "comparator_offset":
        # the row's figure: the worst |offset| over the seeds, in the row's unit (mV)
        why = _offset_rule(corner["value"] / 1e3, {})
        if why:
            out.append(f"worst offset: {why}")
        return out
    for p in corner.get("points", []):
        fig = (p.get("metrics") or {}).get(metric)
        if fig is None:
            continue
        why = rule(fig, p)
        if why:
            out.append(f"{p.get('cond')} seed={p.get('seed')}: {why}")
    return out


def test_the_rules_name_rows_of_the_specification():
    rows = {r["name"]: r for r in specfile.load()["parameters"]}
    for name, (metric, _) in FIGURE_RULES.items():
        assert name in rows, name
        assert rows[name].get("metric", name) == metric, name


def _pt(metric, fig, **more):
    return {"cond": {}, "seed": None, "metrics": {metric: fig, **more.pop("metrics", {})}, **more}


@pytest.mark.parametrize("row, bench, volts, metrics", [
    ("comparator_static", "tb_comparator_power", VSTORE, {}),
    ("scbc_sleep_leak", "tb_scbc_leakage", VSTORE, {}),
    ("coldstart_iq_store", "tb_coldstart_handover", VSTORE, {}),
    ("coldstart_iq_vin", "tb_coldstart_handover", 0.45, {"coldstart_vin_idle": 0.45}),
])
def test_a_leakage_that_is_gmin_times_the_voltage_fails(row, bench, volts, metrics):
    metric = FIGURE_RULES[row][0]
    for g in (bench_gmin(bench), NGSPICE_GMIN):
        at = g * volts
        for fig in (at, at * (1 + 0.99 * SAME), at * (1 - 0.99 * SAME), -at):     # just inside "equal"
            assert corner_faults(row, {"points": [_pt(metric, fig, metrics=metrics)]}), (g, fig)
        for fig in (at * (1 + 1.01 * SAME), at * (1 - 1.01 * SAME)):               # just past it
            assert not corner_faults(row, {"points": [_pt(metric, fig, metrics=metrics)]}), (g, fig)
    assert bench_gmin(bench) <= 1e-15     # the leakage benches set gmin themselves


def test_an_offset_at_the_search_step_or_its_edge_fails():
    step, hi = offset_search_step()
    assert step == pytest.approx(0.024 / 2 ** 12)       # 11 halvings of +-12 mV: 5.86 uV
    for fig in (step, -step, step * (1 + 0.99 * SAME), hi, hi - step, -(hi - step)):
        assert corner_faults("comparator_offset", {"value": abs(fig) * 1e3}), fig
    for fig in (step * (1 + 1.01 * SAME), step * (1 - 1.01 * SAME), hi - step * (1 + 1.01 * SAME)):
        assert not corner_faults("comparator_offset", {"value": abs(fig) * 1e3}), fig


def test_a_time_at_the_window_end_fails():
    for twin in (4e-3, 20e-3):
        for fig in (twin, twin * (1 - 0.99 * SAME)):
            assert corner_faults("coldstart_time", {"points": [_pt("coldstart_time", fig, params={"TWIN": twin})]})
        for fig in (twin * (1 - 1.01 * SAME), 1.0):       # 1 s: "not reached", past any limit (a FAIL)
            assert not corner_faults("coldstart_time",
                                     {"points": [_pt("coldstart_time", fig, params={"TWIN": twin})]})


@pytest.mark.parametrize("row, other, floor", [
    ("decision_dmin", "decision_vdiff", 1e-9), ("mppt_overhead", "ceripple_pstore", 1e-15),
    ("scbc_eff_conv", "scbc_pout", 1e-15), ("scbc_eff_e2e", "scbc_pout", 1e-15),
    ("scbc_eff_e2e_low", "scbc_pout", 1e-15),
])
def test_a_figure_made_at_a_divisions_floor_fails(row, other, floor):
    metric = FIGURE_RULES[row][0]
    for x in (floor, -floor, floor * (1 + 0.99 * SAME), 0.0):
        assert corner_faults(row, {"points": [_pt(metric, 1.0, metrics={other: x})]}), x
    assert not corner_faults(row, {"points": [_pt(metric, 1.0, metrics={other: floor * (1 + 1.01 * SAME)})]})


@pytest.mark.parametrize("row", ["scbc_switch_vmax", "monitor_sampling_error"])
def test_a_running_maximum_left_at_its_start_fails(row):
    metric = FIGURE_RULES[row][0]
    assert corner_faults(row, {"points": [_pt(metric, 0.0)]})
    for fig in (5e-324, -5e-324, 1.3):
        assert not corner_faults(row, {"points": [_pt(metric, fig)]})


def test_the_benches_still_have_the_defaults_the_rules_name():
    # a rule that names a floor or a start the bench no longer has would guard nothing
    assert "max(abs(dv), 1e-9)" in _bench_text("tb_ceripple_decision")
    assert "max(pst, 1e-15)" in _bench_text("tb_ceripple_power")
    assert "max(abs(pout), 1e-15)" in _bench_text("tb_scbc_efficiency")
    assert "let vmax = 0\n" in _bench_text("tb_scbc_stress")
    assert "let emax = 0\n" in _bench_text("tb_monitor_transfer")
    assert "tran 200n $&TWIN" in _bench_text("tb_coldstart_startup")


RECORDED_ROWS = sorted(RECORDED.glob("*.json")) if RECORDED.is_dir() else []


def test_recorded_figures_are_not_a_resolution_step_or_a_default():
    """This run's recorded results (ceripple sim), every corner of every row a rule names."""
    bad = []
    for f in RECORDED_ROWS:
        res = json.loads(f.read_text())
        name = res.get("row", f.stem)
        if name not in FIGURE_RULES:
            continue
        for cs, corner in (res.get("corners") or {}).items():
            bad += [f"{name} {cs}: {why}" for why in corner_faults(name, corner)]
    assert not bad, "\n".join(bad)

