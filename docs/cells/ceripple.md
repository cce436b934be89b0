# ceripple (top level): the 3 % decision and the tracking power

`.subckt ceripple` in `netlist/ceripple.spice` wires `scbc`, `monitor`, `comparator` and `coldstart` on one
store. Two benches exercise the chain (issue 6); the figures are in the datasheet, the reasoning here.

## Tracking power: `tb_ceripple_power` (rows monitor_power, mppt_overhead)
Real converter (`scbc`, solar model, ideal 1.2 V store) + real `monitor` (D = 256) + `comparator` on their
own ideal 1.2 V source, so their current is measured alone; one divider period averaged after 24 settling
cycles, one comparator decision inside it. Numbers and the reason for the 40 µA FAIL:
`docs/hand_analysis.md` section 9.

## The decision: `tb_ceripple_decision` (rows decision_ok, decision_delta, decision_dmin)
What it proves: two converter settings whose delivered power differs by DELTA = 3 % are integrated in turn
on C_INT1 and C_INT2 by the real monitor and compared by the real comparator, and the comparator picks the
better one, in both orders, with noise on and with the comparator's offset set against the right answer.

- **Converter: a bench stand-in, not `scbc`.** At its own clock the nA integrator needs D = 256 cycles a
  measurement; five measurements of the real converter are ~1500 cycles of a 1.5 MHz switcher with the
  monitor's tight tolerances (hours in ngspice). The stand-in is the 1:4 series-parallel network of
  `tb_monitor_transfer` (smooth 200 Ω conductances, the real 43.2 pF caps scaled by TB_F/TB_FB) run at
  TB_FB = 10 kHz, with TB_F = FSW of the converter rule (3.75e10·ISRC), so the ripple per cycle and V_IN are
  those of the real converter. The monitor runs with D = 8 (derivation `monitor_d8`, argued in
  docs/cells/monitor.md). The real-converter chain is exercised by the power bench.
- **The two settings**: the stand-in's switch resistance, ×1 (A) and ×KB (B). A larger resistance moves V_IN
  away from the cell's MPP, so less power is delivered; `ceripple/decision.py` finds KB for (1 − DELTA) of
  A's power from the stand-in alone (`tb_ceripple_standin`, a 34-point KS sweep, cached in build/). At one
  clock frequency the charge per cycle, hence the FLY1 ripple, is proportional to the delivered power, so
  this is the monitor's real task. The bench measures both powers again in its own run
  (`decision_delta`, must stay ≤ 3.3 %: a calibration error cannot make the test easier unseen).
- **Sequence**: reset, N = 2 measurements of setting 1 on C_INT1, one held measurement while the setting
  changes and the converter settles, N = 2 of setting 2 on C_INT2, hold, FIRE. ORDER 0 puts the better
  setting first, ORDER 1 second.
- **Noise**: a Gaussian value per cycle (sampling kT/C of C_S and the OTA's integrated input noise,
  332 µV rms) in series with FLY1T, drawn in the bench's .control with a fixed seed.
- **Comparator offset**: 1 mV (about its MC σ, 1.07 mV) added against the right answer.
- `decision_dmin` = DELTA × 1 mV / |VINT1 − VINT2|: the power difference at which the integrated
  signal would only equal the planted comparator offset (the margin the issue asks for).

## Planted fault
`csample_quarter` (C_S with both sides halved, stacked on `monitor_d8`): the signal drops ~4×, under the
1 mV offset, and decision_ok must become 0 (tests/test_planted.py).

## Runs so far (2026-12-16, tt 27 °C, schematic, decks built by the runner, machine load ~15–20)
Not yet through `ceripple sim` (the rows are signoff-only); each run took 25–40 min wall here. Bench as
committed (comparator unpowered while integrating, decides on the held values; two held measurements
between the settings), except the fault row, which is from the previous version.

| ISRC | ORDER | P(setting 1) | P(setting 2) | measured Δ | VINT1 − VINT2 | DOUT | decision_ok |
|---|---|---|---|---|---|---|---|
| 1 µA | 0 | 88.98 nW | 79.42 nW | 10.7 % | +6.20 mV | 1 | 1 |
| 1 µA | 1 | 80.97 nW | 90.53 nW | 10.6 % | −3.95 mV | 0 | 1 |
| 40 µA | 0 | 11.210 µW | 11.006 µW | 1.81 % | +8.92 mV | 1 | 1 |
| 40 µA | 1 | 11.234 µW | 11.420 µW | 1.62 % | −65.0 mV | 0 | 1 |
| 40 µA, C_S/4 (fault; previous bench version) | 0 | 11.21 µW | 11.01 µW | 1.8 % | +1.23 mV | 1 | 1: **not caught** |

Session 12 (abstol 1e-12, ideal sources again, comparator unpowered while integrating as committed):
- 1 µA, ORDER 0, old calibration (KB = 219): ran through (3253 s on a shared machine, sequence checked):
  P1 88.99 nW, P2 79.47 nW, Δ 10.69 %, VINT1 − VINT2 = +2.93 mV, decision_ok 1, decision_dmin 1.02 %.
  It reproduces the session-11 powers (88.98 / 79.42 nW), which is how the calibration fault was found
  (P1 at KS = 1 is 90.8 nW at the chain's tolerances, not the calibration's 81.8 nW).
- With the corrected calibration (KB 62.3 at 1 µA, 7.13 at 40 µA) the four tt runs (1 and 40 µA, both
  orders) were started through `ceripple sim` and all four hit the row's 3000 s timeout on a machine at
  load 25–33 (8 cores, shared with the CI run and the power runs). No decision row is measured with the
  corrected calibration yet.
- Afterwards, by hand (same bench and derivation, `ceripple.spice` runner, not through `ceripple sim`), 1 µA,
  ORDER 0, corrected KB 62.3, 1168 s on a lighter machine: P1 90.26 nW, P2 88.40 nW, **Δ 2.06 %** (the
  calibration now errs the hard way: 2.06 % instead of 3 %), VINT1 − VINT2 = **+0.37 mV**, DOUT wrong:
  **decision_ok 0**, decision_dmin 8.1 %. The 0.37 mV is below the 1 mV adverse comparator offset the
  bench plants, and below the section-10 estimate Δ × N × g × ripple ≈ 0.0206 × 2 × 0.15 × 154 mV ≈ 0.95 mV
  (g 0.15 at 1 µA from the transfer bench); the shortfall is not analysed yet. This is an honest FAIL of
  the brief's 3 % decision at 1 µA under the bench's conditions. The hand analysis (section 10) sized the
  decision for N = 8 measurements a setting (4x the signal); the bench's N = 2 was chosen for run time. Next: decide N (and the integrator range it needs)
  as a design parameter with a written reason, then re-run both orders.
- 40 µA, ORDER 0, corrected KB 7.13, by hand, 1635 s: P1 11.224 µW, P2 11.039 µW, Δ 1.65 % (the chain still
  sees less than the 3 % the stand-in calibration promises), VINT1 − VINT2 = +9.08 mV, **decision_ok 1**,
  decision_dmin 0.33 %. ORDER 1 and the other currents are not run.

What these say (all open):
- The comparator picked the better setting in all four real runs, with 1 mV adverse offset and noise.
- **The calibration does not hold in the chain**: 10.7 % instead of 3 % at 1 µA, 1.6–1.8 % at 40 µA, so
  `decision_delta` (≤ 3.3 %) FAILs at 1 µA and the 40 µA runs test a *smaller* difference than the brief's.
  **Cause found in session 12:** the stand-in calibration bench ran at ngspice's default tolerances, the
  chain at reltol 1e-4 / chgtol 1e-18. At KS = 1 the switch transients are 200 Ω × 162 pF = 32 ns long and
  the default tolerances lost charge on them: at 1 µA the stand-in read 81.8 nW where the same circuit at
  the chain's tolerances gives 90.8 nW (V_IN 0.3281 V in both runs; KS = 25: 88.7 nW either way, KS = 219:
  79.5 nW either way). The "power rises with KS at 1 µA" of the old curve was this artefact, and B was put
  at KS = 219, 10.7 % below A. tb_ceripple_standin now runs at the chain's tolerances, the calibration
  cache is keyed by a hash of that bench, and KB is 62.3 at 1 µA (was 219) and 7.13 at 40 µA (was 7.41).
- **Order asymmetry**: for the same pair of settings the integrated difference is +8.9 mV in one order and
  −65 mV in the other at 40 µA (+6.2 / −3.95 mV at 1 µA); the first version of the bench also gave +64.7 mV
  once. The expected size is Δ × 2 × g × 154 mV ≈ 1–7 mV. Some windows integrate ~60 mV too much: the
  "intermittent wrong integration" of docs/cells/monitor.md, now reproduced at top level. Not located.
- The 40 µA runs used to stop with "timestep too small" at a PH2 fall (trouble node the comparator's
  input source) while the comparator was powered during the integration; unpowered there, they finish.
- The `decision_ok` metric of the first version was mis-computed (`>` is output redirection in the
  control language; now `gt`).
