# ceripple (top level): the 3 % decision and the tracking power

`.subckt ceripple` in `netlist/ceripple.spice` wires `scbc`, `monitor`, `comparator` and `coldstart` on one
store. Two benches simulate that netlist whole (`tb_ceripple_block`, `tb_ceripple_code`); two more exercise the chain with the
cells wired in the bench (`tb_ceripple_power`, which needs the monitor's supply apart, and
`tb_ceripple_decision`, on a stand-in converter). The figures CI measures are in `docs/datasheet.md` (the
decision rows are not run by CI and have none there), the reasoning here.

## The top netlist simulated whole: `tb_ceripple_block` (rows block_decision_ok, block_slope)
What it proves: the connections of `netlist/ceripple.spice` between the converter's flying cap and phases, the
monitor and the comparator, and the sense of DOUT. Not the width code's bits: any wiring of them that turns a
segment on at code 1 passes it (`tb_ceripple_code` below holds them). The bench instantiates
`ceripple` and nothing else of the design: the solar model on VIN, an ideal 1.2 V store whose ammeter gives
the delivered power, CLK at the converter rule's 37.5 kHz (1 µA), the width code, the two 5 nA bias currents,
RST/SEL/HOLD/FIRE. The monitor is clocked by the converter's own PH1/PH2 and samples its own FLY1, as in the
block; breakpoints sit at the converter's phase edges for the run's corner (`phase_edgesteps`, from the
timing measured on scbc alone) and the divider's count is checked over both measurements.

- **Sequence** (D = 8, `monitor_d8`): reset 2 cycles, measurement 0 on C_INT1 with the first setting, the
  code and SEL switch a quarter measurement before measurement 1, measurement 1 on C_INT2 with the second,
  HOLD, FIRE. ORDER 0 puts setting A (code 1) first, ORDER 1 setting B (code 0: every segment off, no
  charge through the flying caps). Code 0 makes the right answer independent of the monitor's accuracy:
  the row is about wiring and sense, the 3 % decision is decision_ok's.
- **Figures**: block_decision_ok = 1 when DOUT names the setting that delivered more energy into the store
  over its own window (the pin table's definition of DOUT); block_slope = (VINT1 − VINT2)/(P1 − P2), which
  must be positive and at least monitor_linearity's 1000 V/W floor.
- **The comparator's latch**: FIRE pulses once in the reset too. The operating point leaves the output
  latch at its symmetric point (Q = QB ≈ 0.48–0.50 V at every corner; the comparator alone then draws 83 nA
  from the store at tt), a state no running latch holds; the decision in the reset resolves it before the
  windows open, and the bench refuses a run whose latch is undecided when the first window opens
  (`block_latch_split > 0.6`). The table below was measured before this FIRE was added; with it the design's
  two orders read the same to 1 % (+54.3 / −47.6 nW, 1.03e5 V/W; −47.7 / +53.9 nW, 3.68e4 V/W; 2026-12-18):
  in the block the operating point had left the latch decided at tt.
- **Why tt only**: one top-level run confirms the chain; each cell's rows cover the corners.
- **What it catches**: the flying-cap plates swapped at the monitor's pins (the integrated ripple changes
  sign: DOUT names the worse setting in both orders and the slope is negative); the comparator's inputs
  swapped (slope right, DOUT wrong); a phase, SEL/HOLD or integration cap on the wrong pin (the count check
  or the decision). The layout is drawn from the same netlist, so LVS cannot see any of these.
- **Accuracy**: gear at reltol 1e-4. The store's ammeter carries the drivers' gate charge at every edge
  (microamps) against the ~100 nW the settings differ by: at ngspice's default reltol the same run read
  −46.7 / −147.6 nW for the two windows, at reltol 1e-4 +54.3 / −47.6 nW, as at reltol 1e-4 with chgtol
  1e-18 (+54.3 / −47.7 nW, 3.3x the CPU); the integrated ripple read 10.3–10.5 mV in all of them.
- **Measured** (tt 27, 1 µA, 37.5 kHz, D = 8; ~290 CPU-s a run, 25 converter cycles; measured 2026-12-17):

| top netlist | ORDER | P(first window) | P(second window) | VINT1 − VINT2 | DOUT | block_decision_ok | block_slope |
|---|---|---|---|---|---|---|---|
| as designed | 0 (code 1 first) | +54.3 nW | −47.6 nW | +10.5 mV | 1 | 1 | 1.03e5 V/W |
| as designed | 1 (code 0 first) | −47.7 nW | +53.9 nW | −3.74 mV | 0 | 1 | 3.68e4 V/W |
| plates swapped at the monitor (shared case c-top-wiring) | 0 | +57.3 nW | −43.2 nW | −6.50 mV | 0 | **0** | **−6.46e4 V/W** |
| plates swapped at the monitor | 1 | −44.3 nW | +59.2 nW | +8.68 mV | 1 | **0** | **−8.38e4 V/W** |

  P is the power into the store with the monitor's and comparator's draw (~40 nW at 1 µA) taken out of it:
  code 0 reads their draw alone. The two orders integrate different amounts (10.5 against 3.7 mV), the
  order asymmetry the decision bench also shows; it is not analysed here, and both orders decide right
  with the comparator's offset (1.5 mV without mismatch) well inside the smaller one.

## The width code at the block's pins: `tb_ceripple_code` (row block_code_error)
What it proves: the block's SW0..SW3 reach the converter with the pin table's weights (SW0 1 unit ... SW3 8
units). `tb_ceripple_block` cannot: it compares code 1 with code 0, and code 0 turns every segment off, so
any wiring that turns some segment on at code 1 passes it (the code bits in reverse order read
block_decision_ok 1 in both orders, with code 1 delivering what the converter's code 8 delivers).

- **Method**: the top cell as the netlist wires it, and beside it the converter cell alone with its code
  pins on the same bits. CLK is held high, so PH1 stands: the switches S1..S6 of the segments the code
  turns on tie the flying caps between VIN and VSS. At each of the 16 codes an operating point and one
  .ac point at VIN_F = 10 MHz give the conductance Re(Y) the converter shows at VIN; there the caps'
  reactance (~370 Ω for one 43 pF cap) is below the switches' resistance at the low codes, and Re(Y) climbs
  with every unit switched on. PH2 cannot be read so (with CLK low the series column floats at DC); inside
  the converter a segment's PH2 switches hang on the same SWk input as its PH1 switches.
- **Figure**: block_code_error = the worst over the codes of |G_block − G_cell| in units of the converter's
  1-unit segment (G_cell(1) − G_cell(0)); limit 0.5 units, half the step between neighbouring codes. The
  bench refuses a reference that does not rise with every code step (`block_code_monotonic`).
- **Measured** (tt 27, VIN 0.35 V, 10 MHz; 55 CPU-s a run; measured 2026-12-18): G 6.4e-5 S at code 0,
  2.4e-4 at 1, 8.1e-4 at 4, 1.6e-3 at 8, 2.6e-3 S at 15; the block agrees with the cell to 0.0072 units
  (the monitor's sampling capacitor across FLY1 is the difference). Wired otherwise (tests/test_code_map.py
  and the shared case c-top-code):

| top netlist | block_code_error |
|---|---|
| as designed | 0.0072 units |
| SW1 and SW2 exchanged at the converter | 2.26 units |
| SW0 also on the converter's SW1 input | 1.98 units |
| the four bits in reverse order (shared case c-top-code) | 9.3 units |

- **Cross-check by another method** (tests/test_code_map.py, in make test): a large-signal transient of
  the same two circuits (tests/cases/tb_unit_code_tran.spice: a 5 mV, 10 MHz sine on VIN, the current
  projected on it over two periods after eight) reads every code's conductance in both circuits to within
  0.1-0.6 % of the .ac's (3.6 % at code 0, 0.014 units), and the block at each code reads as the
  converter's own code, none other.

## Tracking power: `tb_ceripple_power` (rows monitor_power, mppt_overhead)
Real converter (`scbc`, solar model, ideal 1.2 V store) + real `monitor` + `comparator` on their own ideal
1.2 V source, so their current is measured alone; one divider period averaged after 24 settling cycles, one
comparator decision inside it and one before it (the output latch then holds a decision when the window opens,
as in the running block; the operating point alone leaves it at its symmetric point, hand_analysis section 9). ngspice's default tolerances, gear and the sparse breakpoint train: a power
bench, not a charge bench (the tight tolerances moved the figure by 1 % at six times the cost). The CI form
cuts the divider to D = 8 (`short_plant: monitor_d8`), which repeats every per-measurement event 32x as often
as the design's D = 256: an upper bound of the design's power; make signoff runs D = 256. The per-cycle
energy and the figures: `docs/hand_analysis.md` section 9.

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
- **Sequence**: reset, N = 2 measurements of setting 1 on C_INT1, two held measurements while the setting
  changes and the converter settles (one is too few for V_IN at 1 µA), N = 2 of setting 2 on C_INT2, hold, FIRE. ORDER 0 puts the better
  setting first, ORDER 1 second.
- **Noise**: a Gaussian value per cycle (sampling kT/C of C_S and the OTA's integrated input noise,
  332 µV rms) in series with FLY1T, drawn in the bench's .control with a fixed seed.
- **Comparator offset**: 1 mV (about its MC σ, 1.07 mV) added against the right answer.
- `decision_dmin` = DELTA × 1 mV / |VINT1 − VINT2|: the power difference at which the integrated
  signal would only equal the planted comparator offset (the margin the specification asks to report).
- **Bench form**: the comparator is unpowered while the monitor integrates and decides on the held values
  in a second transient (powered during the integration, the 40 µA runs stopped with "timestep too small"
  at a PH2 fall, trouble node the comparator's input source). In the control language `>` is output
  redirection: the bench compares with `gt`.

## Planted fault
`csample_quarter` (C_S with both sides halved, stacked on `monitor_d8`): the signal drops ~4×, under the
1 mV offset, and decision_ok must become 0 (tests/test_planted.py).

## Measured (tt 27 °C, schematic, D = 8 derivation, single runs through the runner)
The decision rows are on spec/unmet.yaml, NOT MEASURED through `ceripple sim`; the figures below are
single runs of the bench, sequence-checked where marked.

With the stand-in calibrated at the chain's tolerances (KB 62.3 at 1 µA, 7.13 at 40 µA; abstol 1e-12,
sequence-checked):

| ISRC | ORDER | P(setting 1) | P(setting 2) | measured Δ | VINT1 − VINT2 | decision_ok | decision_dmin |
|---|---|---|---|---|---|---|---|
| 1 µA | 0 | 90.26 nW | 88.40 nW | 2.06 % | +0.37 mV | **0** (DOUT wrong) | 8.1 % |
| 40 µA | 0 | 11.224 µW | 11.039 µW | 1.65 % | +9.08 mV | 1 | 0.33 % |

ORDER 1 and 3 / 10 µA are not measured with this calibration.

With the stand-in calibrated at ngspice's default tolerances (KB 219 at 1 µA, 7.41 at 40 µA; see "What the
runs show"); unless marked, at abstol 1e-15 and before the benches' sequence check:

| ISRC | ORDER | P(setting 1) | P(setting 2) | measured Δ | VINT1 − VINT2 | DOUT | decision_ok |
|---|---|---|---|---|---|---|---|
| 1 µA | 0 | 88.98 nW | 79.42 nW | 10.7 % | +6.20 mV | 1 | 1 |
| 1 µA | 1 | 80.97 nW | 90.53 nW | 10.6 % | −3.95 mV | 0 | 1 |
| 40 µA | 0 | 11.210 µW | 11.006 µW | 1.81 % | +8.92 mV | 1 | 1 |
| 40 µA | 1 | 11.234 µW | 11.420 µW | 1.62 % | −65.0 mV | 0 | 1 |
| 1 µA (abstol 1e-12, sequence-checked; decision_dmin 1.02 %) | 0 | 88.99 nW | 79.47 nW | 10.69 % | +2.93 mV | 1 | 1 |
| 40 µA, C_S/4 (fault; an earlier version of the bench) | 0 | 11.21 µW | 11.01 µW | 1.8 % | +1.23 mV | 1 | 1: **not caught** |

## What the runs show (open)
- **The comparator decides as planted**: it picks the better setting whenever |VINT1 − VINT2| exceeds the
  1 mV adverse offset (every run above but one), and the wrong one at +0.37 mV.
- **At 1 µA the signal is too small.** +0.37 mV is below the 1 mV adverse comparator offset the bench
  plants, and below the section-10 estimate Δ × N × g × ripple ≈ 0.0206 × 2 × 0.15 × 154 mV ≈ 0.95 mV
  (g 0.15 at 1 µA from the transfer bench); the shortfall is not analysed. Under the bench's conditions
  the required 3 % decision FAILs at 1 µA. The hand analysis (section 10) sized the decision for N = 8
  measurements a setting (4x the signal); the bench's N = 2 keeps its run time down. The change that
  closes it: N a setting taken from the operating table (with the integrator range it needs) as a design
  parameter, the comparator's offset cancelled, and the real converter's settings (spec/unmet.yaml); then
  both orders at every current.
- **The calibration must run at the chain's tolerances.** At ngspice's default tolerances the stand-in
  calibration bench loses charge on the switch transients (200 Ω × 162 pF = 32 ns at KS = 1), while the
  chain runs at reltol 1e-4 / chgtol 1e-18: at 1 µA the stand-in read 81.8 nW where the same circuit at
  the chain's tolerances gives 90.8 nW (V_IN 0.3281 V in both runs; KS = 25: 88.7 nW either way, KS = 219:
  79.5 nW either way). That artefact made the power appear to rise with KS at 1 µA and put B at KS = 219,
  10.7 % below A instead of 3 %. tb_ceripple_standin therefore runs at the chain's tolerances and the
  calibration cache is keyed by a hash of that bench. Even so the chain sees less than the 3 % the
  stand-in calibration promises (2.06 % at 1 µA, 1.65 % at 40 µA): the calibration errs on the hard side,
  and `decision_delta` (≤ 3.3 %) bounds the other side.
- **Order asymmetry**: for the same pair of settings the integrated difference is +8.9 mV in one order and
  −65 mV in the other at 40 µA (+6.2 / −3.95 mV at 1 µA; an earlier version of the bench also gave +64.7 mV
  once). The expected size is Δ × 2 × g × 154 mV ≈ 1–7 mV: some windows integrate ~60 mV too much. These
  runs predate the benches' sequence check; a divider miscount (docs/cells/monitor.md, "Divider and
  tolerances") produced the same kind of wrong integration in the monitor benches, but whether it explains
  this asymmetry is not checked.
