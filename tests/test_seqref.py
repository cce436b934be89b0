"""The monitor sequencer's reference (ceripple/seqref.py): its sequence against the specification's timing,
the check that tb_monitor_seq relies on (it must fail a missing, extra, glitching or late edge, one past
each limit, and pass one just inside), and the replayed sequence the core benches run on."""
import re

import numpy as np
import pytest

from ceripple import faults, seqref

F = 375e3
T = 1 / F


def _ref(D=8, nr=2, ncyc=40, hold=(), sel=(), swap=None):
    ev = seqref.clock_events(F, ncyc, (nr - 0.1) * T, hold=hold, sel=sel, tno=5e-9)
    return seqref.reference(ev, D, swap), ev


def _levels(ref, k, times):
    """The reference's level of signal k at each time (edges take effect at their cause)."""
    out, lvl, edges = [], ref.initial[k], ref.edges.get(k, [])
    j = 0
    for t in times:
        while j < len(edges) and edges[j][0] <= t:
            lvl = edges[j][1]
            j += 1
        out.append(lvl)
    return np.array(out)


def test_reference_follows_the_specification_timing():
    """qt toggles every D/2 PH1 rises from the release; qa one PH1 rise later, qb two; qa2 at the PH2
    rise after qa; P follows qa2; sp holds 1; tr is low from k to k+2; ien / sl latch at the qa2 rise."""
    D, nr = 8, 2
    ref, _ = _ref(D, nr, 40, hold=[(30.3 * T, 1)], sel=[(10.3 * T, 1)])
    k0 = nr + D // 2 - 1       # the first PH1 rise after the release is cycle nr
    assert [round(t / T, 6) for t in ref.qt_edges] == [k0 + i * D // 2 for i in range(len(ref.qt_edges))]
    qa = [round(t / T, 6) for t, _ in ref.edges["qa"]]
    qb = [round(t / T, 6) for t, _ in ref.edges["qb"]]
    qa2 = [round(t / T, 6) for t, _ in ref.edges["qa2"]]
    assert qa == [k + 1 for k in [round(t / T) for t in ref.qt_edges]][:len(qa)]
    assert qb == [k + 2 for k in [round(t / T) for t in ref.qt_edges]][:len(qb)]
    assert qa2 == [round(k + 1.75, 6) for k in [round(t / T) for t in ref.qt_edges]][:len(qa2)]
    assert [v for _, v in ref.edges["P"]] == [v for _, v in ref.edges["qa2"]]
    assert "sp" not in ref.edges and ref.initial["sp"] == 1
    # tr low exactly from the qt edge (k) to qb's (k+2)
    tr = ref.edges["tr"]
    assert [round(t / T, 6) for t, v in tr if v == 0] == [round(t / T, 6) for t in ref.qt_edges][:len([1 for _, v in tr if v == 0])]
    # ien rises at the first qa2 rise, falls at the first qa2 rise after HOLD; sl at the first after SEL
    ien = ref.edges["ien"]
    assert ien[0][1] == 1 and abs(ien[0][0] - (k0 + 1.75) * T) < 1e-12
    assert ien[-1][1] == 0 and ien[-1][0] > 30.3 * T
    assert ref.edges["sl"][0][1] == 1 and ref.edges["sl"][0][0] > 10.3 * T


def test_sampling_windows_cover_one_phase_each():
    """sa (half A) covers PH1 of k+1 and ends before PH1 of k+2; sb (half B) covers PH2 of k+1."""
    ref, _ = _ref(8, 2, 40)
    for t, v in ref.edges["sa"]:
        n = t / T
        assert (v == 1 and abs(n - round(n)) < 1e-9) or (v == 0 and abs(n % 1 - 0.75) < 1e-9)
    for t, v in ref.edges["sb"]:
        assert abs((t / T) % 1) < 1e-9


def test_the_swap_tied_off_holds_P_and_alternates_sp():
    ref, _ = _ref(8, 2, 40, swap=1)
    assert "P" not in ref.edges and ref.initial["P"] == 1
    assert len(ref.edges["sp"]) >= 3


def _synth(ref, ev, t_end, delay=1.5e-9, edge=0.2e-9):
    """Waveforms the reference predicts, each edge `delay` after its cause (a ramp of `edge`): a perfect
    sequencer, on one grid holding every corner of every signal."""
    pw = {}
    for k in seqref.CHECKED:
        pts = [(0.0, ref.initial[k] * 1.2)]
        for te, v in ref.edges.get(k, []):
            a = te + delay
            pts += [(a, pts[-1][1]), (a + edge, v * 1.2)]
        pts.append((t_end, pts[-1][1]))
        pw[k] = pts
    t = np.unique(np.array([x for pts in pw.values() for x, _ in pts] + [e.t for e in ev if e.t <= t_end]))
    waves = {k.lower(): np.interp(t, [x for x, _ in pts], [y for _, y in pts]) for k, pts in pw.items()}
    return t, waves


def _check(waves, t, ref, t_check, dmax=20e-9):
    return seqref.compare(t, waves, ref, t_check, float(t[-1]), dmax)


@pytest.fixture(scope="module")
def clean():
    ref, ev = _ref(8, 2, 30, hold=[(20.3 * T, 1)], sel=[(8.3 * T, 1)])
    t, waves = _synth(ref, ev, 30 * T)
    return ref, t, waves


def test_a_perfect_sequence_passes(clean):
    ref, t, waves = clean
    errors, delays, _ = _check(waves, t, ref, 1.95 * T)
    assert errors == []
    assert all(abs(d - 1.5e-9) < 0.3e-9 for v in delays.values() for d in v)


def _inject(t, waves, name, t0, width, level):
    """A pulse of `width` to `level` (V) in one signal, on a refined grid shared by all signals."""
    extra = np.array([t0, t0 + 1e-13, t0 + width, t0 + width + 1e-13])
    tn = np.unique(np.concatenate([t, extra]))
    out = {k: np.interp(tn, t, y) for k, y in waves.items()}
    m = (tn >= t0 + 1e-13) & (tn <= t0 + width)
    out[name] = np.where(m, level, out[name])
    return tn, out


@pytest.mark.parametrize("width,fails", [(0.21e-9, True), (0.19e-9, False)])
def test_a_glitch_from_0p2_ns_fails_and_a_shorter_runt_passes(clean, width, fails):
    """A pulse >= 0.2 ns where tr should hold is an error; one just shorter is a runt (reported only)."""
    ref, t, waves = clean
    t0 = 16.4 * T
    assert _levels(ref, "tr", [t0])[0] == 1
    tn, w = _inject(t, waves, "tr", t0, width, 0.0)
    errors, _, runts = _check(w, tn, ref, 1.95 * T)
    assert bool(errors) is fails, errors
    if not fails:
        assert runts["tr"] == 1


@pytest.mark.parametrize("sig", ["qa", "sp", "int2", "fb", "P", "sa", "sb"])
def test_one_signal_wrong_while_the_rest_pass(clean, sig):
    """Each checked output, one at a time: a 5 ns pulse against its level fails, the others pass."""
    ref, t, waves = clean
    t0 = 17.2 * T
    lvl = _levels(ref, sig, [t0])[0]
    tn, w = _inject(t, waves, sig.lower(), t0, 5e-9, 1.2 * (1 - lvl))
    errors, _, _ = _check(w, tn, ref, 1.95 * T)
    assert errors and all(e.startswith(f"{sig}:") for e in errors), errors


def test_a_missing_edge_fails(clean):
    ref, t, waves = clean
    te, v = ref.edges["qb"][1]
    w = dict(waves)
    w["qb"] = np.where(t > te, waves["qb"][np.searchsorted(t, te) - 1], waves["qb"])
    errors, _, _ = _check(w, t, ref, 1.95 * T)
    assert any("qb: missing" in e for e in errors)


@pytest.mark.parametrize("late,fails", [(20.5e-9, True), (19.5e-9, False)])
def test_an_edge_later_than_dmax_fails_and_one_inside_passes(late, fails):
    ref, ev = _ref(8, 2, 30)
    t, waves = _synth(ref, ev, 30 * T, delay=late - 0.2e-9)
    errors, _, _ = _check(waves, t, ref, 1.95 * T, dmax=20e-9)
    assert bool(errors) is fails, errors[:3]


def test_wrong_level_at_the_release_fails(clean):
    ref, t, waves = clean
    w = dict(waves)
    w["ien"] = np.full(len(t), 1.2)
    errors, _, _ = _check(w, t, ref, 1.95 * T)
    assert any(e.startswith("ien: level") for e in errors)


def test_replay_division_is_the_design_s_unless_a_short_form_asks():
    assert seqref.replay_division(375e3, 256) == 256
    # 80 us of transfer: D/2 - 2 cycles; 1 uA (37.5 kHz) 16, 10 uA 64, 40 uA the design's 256
    assert seqref.replay_division(37.5e3, 256, 80e-6) == 16
    assert seqref.replay_division(375e3, 256, 80e-6) == 64
    assert seqref.replay_division(10e-6 * 3.75e10, 256, 80e-6) == 64     # the spec's own float
    assert seqref.replay_division(375e3 * (1 + 1e-6), 256, 80e-6) == 128
    assert seqref.replay_division(1.5e6, 256, 80e-6) == 256
    assert seqref.replay_division(3e6, 256, 80e-6) == 256     # never more than the design's
    with pytest.raises(seqref.SeqError):
        seqref.replay_division(375e3, 256, 0)


def test_the_replay_is_the_reference(tmp_path):
    """Every PWL source of the generated drive steps where the reference does, at the corner's timing."""
    txt = seqref.drive_subckt({"FSW": F, "NRESET": 10, "NMEAS": 2, "W0": 4, "SEQ": 0})
    D = 2 ** seqref.div_log2()
    m = {k: float(v) for k, v in re.findall(r"\.csparam (TB_\w+)=(\S+)", txt)}
    assert m["TB_D"] == D and abs(m["TB_T0"] - (10 + 4 - 1) * T) < 1e-12
    assert abs(m["TB_T1"] - m["TB_T0"] - 2 * D * T) < 1e-12
    for k in seqref.OUTPUTS:
        pw = re.search(rf"^V{k} {k} VSS PWL\(([^)]*)\)", txt, re.M | re.I)
        assert pw, k
        vals = [float(x) for x in pw.group(1).split()]
        pts = list(zip(vals[::2], vals[1::2]))
        steps = [(pts[i][0], pts[i + 1][1]) for i in range(len(pts) - 1) if pts[i][1] != pts[i + 1][1]]
        assert all(b[0] > a[0] for a, b in zip(pts, pts[1:])), f"{k}: PWL times not increasing"
        # SEL = 0: C_INT2 never connects; sp holds 1; rsti falls once
        assert len(steps) >= {"sp": 0, "int2": 0, "rsti": 1}.get(k, 2), k
    # the real sequencer in its place (SEQ = 1) only on the netlist's own division
    assert "monitor_seq" in seqref.drive_subckt({"FSW": F, "NRESET": 10, "NMEAS": 1, "SEQ": 1})
    with pytest.raises(seqref.SeqError):
        seqref.drive_subckt({"FSW": F, "NRESET": 10, "NMEAS": 1, "SEQ": 1, "TXMIN": 80e-6})
    with pytest.raises(seqref.SeqError):
        seqref.drive_subckt({"FSW": F, "NMEAS": 1})


def test_the_planted_swap_fault_reaches_the_replay(tmp_path):
    """ota_offset_noswap ties XPB in the netlist; the replay reads it: P constant, sp alternating."""
    nd = faults.derive("ota_offset_noswap", tmp_path / "n")
    assert seqref.swap_of(nd) == 1 and seqref.swap_of() is None
    txt = seqref.drive_subckt({"FSW": F, "NRESET": 10, "NMEAS": 2, "W0": 4}, nd)
    p = re.search(r"^VP P VSS PWL\(([^)]*)\)", txt, re.M).group(1).split()
    assert set(p[1::2]) == {"1.2"}
    sp = re.search(r"^Vsp sp VSS PWL\(([^)]*)\)", txt, re.M).group(1).split()
    assert {"0", "1.2"} <= set(sp[1::2])


def test_every_condition_reaches_its_bench():
    """Each condition and derived name of a simulated row is read by its bench (a parameter in the deck)
    or, for a bench with a generated stimulus, by the drive generator: no condition is silently unused."""
    from ceripple import specfile
    from ceripple.paths import ROOT
    spec = specfile.load()
    for row in spec["parameters"]:
        if row["bench"].startswith(("py:", "signoff:")):
            continue
        text = (ROOT / "benches" / f"{row['bench']}.spice").read_text()
        body = "\n".join(l for l in text.splitlines() if not l.lstrip().startswith("*"))
        names = set(row.get("conditions") or {}) | set(row.get("short") or {}) | set(row.get("derived") or {})
        stim = re.search(r"^\*@\s*stimulus:\s*(\S+)", text, re.M)
        reads = seqref.stimulus_params(stim.group(1))[0] if stim else ()
        def used(n):
            return (re.search(rf"(?<![A-Za-z0-9_]){n}(?![A-Za-z0-9_])", body, re.I) is not None
                    or n in reads)
        derived = row.get("derived") or {}
        for n in names:
            # a condition may reach the bench only through a derived value (ISRC -> FSW)
            via = [d for d, expr in derived.items() if re.search(rf"\b{n}\b", str(expr)) and used(d)]
            assert used(n) or via, f"{row['name']}: condition {n} unused by {row['bench']}"


@pytest.mark.parametrize("corner", sorted(seqref.REPLAY_TIMING))
def test_replayed_edges_fall_where_the_flat_monitors_do(corner):
    """At each corner the half-B window sb ends at the PH1 rise of k+2 plus the sequencer's delay, after the
    PH2 fall that ends the sample (a window ending at the CLK edge itself raced that fall)."""
    tm = seqref.REPLAY_TIMING[corner]
    txt = seqref.drive_subckt({"FSW": F, "NRESET": 10, "NMEAS": 1, "W0": 4}, corner=corner)
    vals = [float(x) for x in re.search(r"^Vsb sb VSS PWL\(([^)]*)\)", txt, re.M).group(1).split()]
    pts = list(zip(vals[::2], vals[1::2]))
    falls = [pts[i][0] for i in range(len(pts) - 1) if pts[i][1] > 0.6 > pts[i + 1][1]]
    assert falls
    k = round(falls[0] / T)          # the CLK rise of cycle k+2
    assert abs(falls[0] - (k * T + tm["ph"]["ph1_rise"] + tm["d"]["sb"])) < 1e-12
    assert falls[0] > k * T + tm["ph"]["ph2_fall"] + 1e-9


def test_a_corner_without_replayed_timing_is_an_error():
    with pytest.raises(seqref.SeqError, match="no replayed timing"):
        seqref.drive_subckt({"FSW": F, "NRESET": 10, "NMEAS": 1, "W0": 4}, corner="sf/27")


def _breakpoints(txt: str, T: float, n: int = 3) -> list[float]:
    """The breakpoint instants phase_edgesteps' trains put in the first n cycles (edgesteps_sparse: a PULSE
    at td, td + 0.7 ns, td + 1.4 ns, each rising at td and falling w later, period per)."""
    out = []
    for td, w, per in re.findall(r"edgesteps_sparse td=(\S+) w=(\S+) per=(\S+)", txt):
        td, w, per = float(td), float(w), float(per)
        assert abs(per - T) < 1e-15
        for k in range(n):
            for i in range(3):
                out += [td + i * 0.7e-9 + k * T, td + i * 0.7e-9 + w + k * T]
    return sorted(out)


@pytest.mark.parametrize("corner", sorted(seqref.REPLAY_TIMING))
def test_phase_edgesteps_bracket_every_phase_edge_of_the_corner(corner):
    """Every PH1/PH2 edge of the converter (CLK rising at k/FSW, k >= 1; the edge the corner's measured delay
    after the CLK edge that starts it) has a breakpoint at most EDGE_LEAD before it and one at least 1.4 ns
    after it; 24 breakpoints a cycle."""
    ph = seqref.REPLAY_TIMING[corner]["ph"]
    txt = seqref.stimulus("phase_edgesteps", {"FSW": F}, None, corner)
    bps = _breakpoints(txt, T)
    assert len(bps) == 24 * 3
    for k in (1, 2):
        t = k * T
        edges = [t + ph["ph1_rise"], t + seqref.DUTY * T + ph["ph1_fall"], t + seqref.DUTY * T + ph["ph2_rise"],
                 t + T + ph["ph2_fall"]]
        for e in edges:
            assert any(e - seqref.EDGE_LEAD - 1e-15 <= b <= e for b in bps), (corner, k, e)
            assert any(e + 1.4e-9 - 1e-15 <= b <= e + 2.2e-9 for b in bps), (corner, k, e)


def test_phase_edgesteps_off_its_corner_misses_the_edges():
    """The trains follow the corner: ss's phase edges fall outside tt's trains (the PH1 rise lags 7 ns more)."""
    ph = seqref.REPLAY_TIMING["ss/-20"]["ph"]
    bps = _breakpoints(seqref.stimulus("phase_edgesteps", {"FSW": F}, None, "tt/27"), T)
    e = T + ph["ph1_rise"]
    assert not any(e - seqref.EDGE_LEAD <= b <= e + 1.4e-9 for b in bps)


def test_phase_edgesteps_refuses_a_corner_without_timing_and_a_missing_clock():
    with pytest.raises(seqref.SeqError, match="no phase timing"):
        seqref.stimulus("phase_edgesteps", {"FSW": F}, None, "sf/27")
    with pytest.raises(seqref.SeqError, match="needs run parameter FSW"):
        seqref.stimulus("phase_edgesteps", {}, None, "tt/27")
    with pytest.raises(seqref.SeqError, match="unknown stimulus"):
        seqref.stimulus("no_such_stimulus", {"FSW": F}, None, "tt/27")
