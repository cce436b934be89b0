"""The required figures are guarded: every limit and condition of the required rows is pinned to the
specification's own words, and a spec that makes any of them easier fails. The short (CI) form may run
fewer conditions, never easier ones."""
import copy

import pytest

from ceripple import specfile

SPEC = specfile.load()


def _row(spec, name):
    return next(r for r in spec["parameters"] if r["name"] == name)


def _span(vals):
    return min(vals), max(vals)


def violations(spec) -> list[str]:
    """What in `spec` is easier than the required figures (empty: every one holds)."""
    out = []

    def need(ok, what):
        if not ok:
            out.append(what)
    rows = {r["name"]: r for r in spec["parameters"]}
    for name in ("monitor_power", "monitor_linearity", "decision_ok", "cds_residual", "coldstart_time", "area"):
        need(name in rows, f"{name}: the row is missing")
    if out:
        return out
    # monitor plus comparator <= 60 nW at 1.2 V, over the whole light range
    r = rows["monitor_power"]
    need(r["spec"] == {"maximum": 60} and r["unit"] == "nW" and float(r.get("scale", 1)) == 1e9,
         "monitor_power: <= 60 nW")
    need(spec["default_conditions"]["VSTORE"]["typical"] == 1.2, "monitor_power: at VSTORE 1.2 V")
    need(_span(r["conditions"]["ISRC"]) == (1e-6, 40e-6), "monitor_power: over 1-40 uA")
    # integrator output within 3 % of full scale of a straight line over 1-40 uA (32 dB)
    r = rows["monitor_linearity"]
    need(r["spec"] == {"maximum": 3} and r["unit"] == "%FS" and "fit" in r, "monitor_linearity: <= 3 %FS of a line fit")
    need(_span(r["conditions"]["ISRC"]) == (1e-6, 40e-6), "monitor_linearity: over 1-40 uA (32 dB)")
    # correct choice between settings 3 % apart
    r = rows["decision_ok"]
    need(r["spec"] == {"minimum": 1}, "decision_ok: every decision correct (>= 1)")
    need(r["conditions"]["DELTA"] == [0.03], "decision_ok: settings 3 % apart")
    need(_span(r["conditions"]["ISRC"]) == (1e-6, 40e-6), "decision_ok: over 1-40 uA")
    need(sorted(r["conditions"]["ORDER"]) == [0, 1], "decision_ok: both orders")
    # CDS residual <= 2 mV with a 5 mV planted offset, of either sign
    r = rows["cds_residual"]
    need(r["spec"] == {"maximum": 2} and r["unit"] == "mV" and float(r["scale"]) == 1e3 and r.get("abs"),
         "cds_residual: |residual| <= 2 mV")
    need(sorted(r["conditions"]["VOS"]) == [-5e-3, 5e-3], "cds_residual: planted offset +-5 mV")
    # cold start to 1.0 V from 0.3 V within 20 ms: a source held at 0.30 V, an empty 1 nF store
    r = rows["coldstart_time"]
    need(r["spec"] == {"maximum": 20} and r["unit"] == "ms" and float(r["scale"]) == 1e3,
         "coldstart_time: within 20 ms")
    need(r["conditions"].get("VIN") == [0.3], "coldstart_time: from a source held at 0.30 V")
    need("ISRC" not in r["conditions"], "coldstart_time: no solar cell standing in for the 0.30 V source")
    need(r["conditions"].get("CSTORE") == [1e-9], "coldstart_time: into the empty 1 nF store")
    need(sorted(r["conditions"].get("TRAMP", [])) == [10e-6, 10e-3], "coldstart_time: fast and slow ramps")
    # area < 0.12 mm2 (equal fails)
    r = rows["area"]
    need(r["spec"] == {"maximum": 0.12, "strict": True} and r["unit"] == "mm2", "area: < 0.12 mm2, equal fails")
    # the CI form runs a subset of each row's conditions, never another (easier) value; the bench-form
    # keys below set how long a run is, not what it is measured under
    for r in spec["parameters"]:
        for k, vals in (r.get("short") or {}).items():
            if k == "TWIN":   # a shorter window is harder, never easier (not reached reads 1 s)
                need(all(v <= max(r["conditions"][k]) for v in vals), f"{r['name']}: short TWIN beyond the row's")
                continue
            if k == "TXMIN":   # the replay's division shortened to a transfer >= TXMIN: per-measurement figures
                # are the same while the integrator settles; 80 us read the same as the design's D at 10 uA
                # (docs/cells/monitor.md, "The replayed sequence"); never in the full form
                need(all(v >= 80e-6 for v in vals) and "TXMIN" not in (r.get("conditions") or {}),
                     f"{r['name']}: short TXMIN below the 80 us the settling was shown for, or in the full form")
                continue
            if k == "CHGTOL":  # numerical accuracy: the CI form at ngspice's default at most, the full form tighter
                need(all(v <= 1e-14 for v in vals) and all(v <= min(vals) for v in r["conditions"].get(k, [])),
                     f"{r['name']}: short CHGTOL looser than ngspice's default or than the full form")
                continue
            if k in ("NMEAS", "NRESET"):   # per-measurement CDS figures, normalised by N (hand analysis, section 8)
                need(all(v >= 1 and float(v).is_integer() for v in vals), f"{r['name']}: short {k} not a whole count")
                continue
            need(k in (r.get("conditions") or {}) and set(vals) <= set(r["conditions"][k]),
                 f"{r['name']}: short {k} {vals} not among the row's conditions")
    return out


def test_the_required_figures_hold():
    assert violations(SPEC) == []


EASIER = [
    ("monitor_power 60.06 nW", lambda s: _row(s, "monitor_power").update(spec={"maximum": 60.06})),
    ("monitor_power at 1.3 V", lambda s: s["default_conditions"]["VSTORE"].update(typical=1.3)),
    ("monitor_power from 2 uA", lambda s: _row(s, "monitor_power")["conditions"].update(ISRC=[2e-6, 10e-6, 40e-6])),
    ("linearity 3.003 %FS", lambda s: _row(s, "monitor_linearity").update(spec={"maximum": 3.003})),
    ("linearity to 20 uA", lambda s: _row(s, "monitor_linearity")["conditions"].update(ISRC=[1e-6, 10e-6, 20e-6])),
    ("decision 3.1 % apart", lambda s: _row(s, "decision_ok")["conditions"].update(DELTA=[0.031])),
    ("decision one order", lambda s: _row(s, "decision_ok")["conditions"].update(ORDER=[0])),
    ("decision minimum 0.999", lambda s: _row(s, "decision_ok").update(spec={"minimum": 0.999})),
    ("cds 2.002 mV", lambda s: _row(s, "cds_residual").update(spec={"maximum": 2.002})),
    ("cds offset 4.995 mV", lambda s: _row(s, "cds_residual")["conditions"].update(VOS=[4.995e-3, -5e-3])),
    ("cds one sign", lambda s: _row(s, "cds_residual")["conditions"].update(VOS=[5e-3])),
    ("cold start 20.02 ms", lambda s: _row(s, "coldstart_time").update(spec={"maximum": 20.02})),
    ("cold start from 0.3003 V", lambda s: _row(s, "coldstart_time")["conditions"].update(VIN=[0.3003])),
    ("cold start from a 5 uA cell", lambda s: _row(s, "coldstart_time")["conditions"].update(ISRC=[5e-6])),
    ("cold start into 0.9 nF", lambda s: _row(s, "coldstart_time")["conditions"].update(CSTORE=[0.9e-9])),
    ("area 0.12012 mm2", lambda s: _row(s, "area").update(spec={"maximum": 0.12012, "strict": True})),
    ("area equal passes", lambda s: _row(s, "area").update(spec={"maximum": 0.12})),
    ("CI form easier", lambda s: _row(s, "cds_residual")["short"].update(VOS=[1e-3])),
    ("CI form transfer 79.9 us", lambda s: _row(s, "monitor_linearity")["short"].update(TXMIN=[79.9e-6])),
    ("full form with a short transfer", lambda s: _row(s, "cds_residual")["conditions"].update(TXMIN=[80e-6])),
    ("CI form CHGTOL looser than the default", lambda s: _row(s, "cds_residual")["short"].update(CHGTOL=[1.01e-14])),
    ("full form looser than the CI form", lambda s: _row(s, "monitor_linearity")["conditions"].update(CHGTOL=[2e-14])),
]


@pytest.mark.parametrize("what, ease", EASIER, ids=[e[0] for e in EASIER])
def test_an_easier_figure_fails_the_guard(what, ease):
    spec = copy.deepcopy(SPEC)
    ease(spec)
    assert violations(spec), f"the guard let '{what}' through"
