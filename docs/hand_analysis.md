# ceripple — hand analysis and milestone-1 limits

All numbers in this file come from `ceripple/model.py` (run `python -m ceripple.plots` and the snippet in
the table captions) or from `../shared/kit-facts.md`; the reference design is Power Management Circuits for
Miniature Sensor Systems, chapter 3, "A Ripple Voltage Sensing MPPT Circuit" (§3.1–§3.5). Units SI unless written.

## 1. The source: two series 1 mm² cells

`tests/cases/solar.spice`: photocurrent `iph` in parallel with one lumped diode, I = iph − IS·(exp(V/(N·V_T)) − 1).
The specification requires a maximum-power voltage from 0.25 V (1 µA) to 0.45 V (40 µA). V_mpp ≈ V_oc − N·V_T·ln(1 + V_mpp/(N·V_T)),
so the 32 dB span of current moves V_mpp by ≈ N·V_T·ln 40 = 0.2 V → N ≈ 2.4. A 1-D fit (`model.solar_mpp`) gives
**N = 2.42 (1.21 per cell), IS = 3.7 nA**: V_mpp = 0.250 V at 1 µA and 0.450 V at 40 µA; V_oc = 0.35 V … 0.58 V.
Series R (a few Ω) drops < 1 mV at 40 µA and a mm² cell's shunt (> 10 MΩ) draws < 45 nA at 0.45 V, < 5 % of the
smallest photocurrent: both left out. Family: `docs/solar_iv.png`.

![solar](solar_iv.png)

## 2. The converter: fixed 1:4 series-parallel

Three flying caps C = C_tot/3 (C_tot ≈ 129.5 pF: 102 units of 25×25 µm `cap_mim_m3_1`, 1.27 pF each).
Phase 1 (charge) puts the three caps in parallel across VIN; phase 2 stacks VIN + 3 caps onto the store.
Charge multipliers are 1 for every cap and every switch (10 switches: 6 in phase 1, 4 in phase 2), so

- R_SSL = Σ a_c²/(C_i·f) = 3/(C·f) = **9/(C_tot·f)** (70 kΩ at 128 pF, 1 MHz),
- R_FSL = 2·Σ R_i·a_i² = **20·R_on** (equal switches, 50 % duty), R_on = ½(R_on,n·/W_n + R_on,p·/W_p),
  with R_on·W = 2.6 kΩ·µm (nfet_01v8_lvt, L 0.35, V_GS 1.2 V: 1.1 kΩ·µm at L 0.15 scaled by L) and 7.0 kΩ·µm (pfet),
- R_out = √(R_SSL² + R_FSL²); I_out = max(0, 4·V_in − V_store)/R_out; I_in = 4·I_out + I_bp.
- Bottom-plate loss: with the bottom (metal3) plate on the low-swing side, C1..C3's bottom plates move by
  V_in, 2V_in, 3V_in per cycle: P_bp = 0.006·C·14·V_in²·f (drawn from the input).
- Gate drive: N_SW·code·(W_n+W_p)/2·C_G·1.2²·f·1.5 from the store (C_G = 3.6 fF/µm at L 0.35; 1.5 for the driver chain).

The source sets V_in: I_solar(V_in) = I_in(V_in) (`model.converter`), and the best (f, code) maximises the
power into the store (`model.best_setting`).

**Ratio bound and the low end.** η_conv ≤ V_store/(4·V_in): nothing is delivered below 0.30 V into 1.2 V; 85.7 %
at 0.35 V, 66.7 % at 0.45 V. With the source fitted above, V_mpp < 0.30 V below about 2.5 µA, so the converter
cannot operate the cell at its MPP there: it settles where 4·V_in − 1.2 V just covers the R_out drop, i.e. at
V_in ≈ 0.32 V at 1 µA, where the cell gives 0.29 µA less than at its MPP. **What the spec promises at 0.25–0.30 V:
no delivery below 0.30 V (the ratio forbids it); from 0.30 V to V_mpp the block delivers but off the MPP.** The
end-to-end efficiency at 1 µA is therefore its own row with its own limit (below).

Model at tt 27 °C, best (f_sw, code) — `docs/model_efficiency.png`:

| I_src | V_mpp | P_mpp | f_sw | code | V_in | P_store | conv | e2e | ripple | D | N | V_int | err ratio | P_mon |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 uA | 0.250 V | 0.201 uW | 89 kHz | 1 | 0.316 V | 0.091 uW | 67.1 % | 45.2 % | 21.1 mV | 16 | 89 | 377 mV | 0.81 | 22.1 nW |
| 2 uA | 0.286 V | 0.471 uW | 178 kHz | 1 | 0.328 V | 0.316 uW | 73.6 % | 67.0 % | 35.8 mV | 64 | 44 | 318 mV | 0.82 | 24.7 nW |
| 5 uA | 0.335 V | 1.415 uW | 398 kHz | 1 | 0.345 V | 1.046 uW | 74.2 % | 74.0 % | 52.2 mV | 256 | 25 | 260 mV | 0.93 | 32.1 nW |
| 10 uA | 0.373 V | 3.197 uW | 631 kHz | 2 | 0.360 V | 2.304 uW | 72.4 % | 72.1 % | 73.5 mV | 512 | 20 | 290 mV | 0.82 | 40.1 nW |
| 20 uA | 0.411 V | 7.141 uW | 1000 kHz | 2 | 0.389 V | 4.868 uW | 68.9 % | 68.2 % | 97.0 mV | 1024 | 16 | 303 mV | 0.77 | 52.8 nW |
| 40 uA | 0.450 V | 15.795 uW | 1585 kHz | 4 | 0.410 V | 10.024 uW | 65.3 % | 63.5 % | 128.1 mV | 2048 | 12 | 317 mV | 0.72 | 72.9 nW |

![model efficiency](model_efficiency.png)

## 3. Ripple sensing and the CDS integrator

Each flying cap carries the output charge q = I_out/f per cycle, so its ripple is ΔV = q/C (21 mV at 1 µA,
128 mV at 40 µA): **ripple ∝ charge delivered per cycle**. C_SAMPLE (0.662 pF ≈ C_FLY1/64.8, the ratio of Power
Management Circuits for Miniature Sensor Systems, §3.1) connected across
C_FLY1 at the end of each phase sees ΔV·C/(C + C_S) (−1.5 % by charge sharing) and hands C_S·ΔV to the integrator:
gain g = C_S/C_INT = 0.662/3.26 = 0.20 per sample. Over a window T_int = 16 ms at one sample every D converter
cycles, N = T_int·f/D samples accumulate V_int = N·g·ΔV ∝ q·f = I_out: **V_int ∝ delivered power** for a fixed D.

At fixed D the span of V_int is the span of power, 110× (41 dB) over 1–40 µA, so either 1 µA gives a few mV or
40 µA saturates. The reference design sets the divider from its look-up table (HEMCLK_DIV; Power Management
Circuits for Miniature Sensor Systems, §3.3). Here too: D = 2^k,
k = 3…11, chosen per light level as the smallest D that keeps V_int ≤ 0.44 V (`model.div_for`); the two settings
under comparison share D and T_int, so their V_int ratio is their power ratio. The linearity row is measured at
one fixed D across the whole range (what the requirement of a straight line against delivered power means).

## 4. Noise and error budget of one decision

- kT/C: each step samples C_S twice (kT/C_S each), scaled by g into C_INT, √N accumulation, plus one reset of
  C_INT: σ_out = √(N·2kT/C_S·g² + kT/C_INT) = 0.22 mV (1 µA, N = 89) … 0.09 mV (40 µA). Two windows: ×√2.
- OTA offset: without the P1/P2 swap every sample adds g·V_os (5 mV → 1 mV a sample: the integrator saturates
  within ~450 samples, i.e. within one window at 1 µA). With CDS the residue is V_os/A_0 (60 dB → 5 µV) plus
  charge-injection mismatch (~50 µV referred to the ripple) = 55 µV, ×N·g ×2 worst-case sign.
- Comparator: σ_os = A_VT,p·√2/√(WL) = 13.9 mV·µm·1.41/10 µm = 2.0 mV for a 20×5 µm pair; kickback 0.3 mV.
- Signal: 3 % of V_int ≈ 8–11 mV. Ratio (3σ noise + offsets + 3σ comparator + kickback)/signal = 0.72–0.93
  < 1 at every current: the decision is feasible, with the comparator offset the largest term — why its σ row
  asks ≤ 1.5 mV.

## 5. Power and area

- OTA: 3 branches × 5 nA × 1.2 V = 18 nW; divider (first stage at f, halving): 4·C·V²·f with C = 6 fF →
  35 fJ·f; sampling-switch drivers at f/D; comparator ≈ 1 pJ per decision every 32 ms.
- Total 22 nW at 1 µA (f 89 kHz) to 73 nW at 40 µA (f 1.6 MHz): **the model says the 60 nW row fails at the
  highest f with a 6 fF divider node and a 15 nA OTA**; the sizing search (docs/sizing.md) trades OTA bias, and
  the monitor cell must keep the divider's switched capacitance near 3 fF/node. The limit stays at 60 nW.
- Area: 102 flying units with a 1.5 µm halo (0.074 mm²) + C_S + 2×4 C_INT units + 8 dummies + 20 pF input
  decoupling + 10 pF cold-start pump + 0.012 mm² of transistors: 0.108 mm² < 0.12 mm².

## 6. Milestone-1 limits (frozen; `spec/ceripple.yaml`)

Required rows — every limit **equals the specification's required figure**, none revised:

| row | required | limit | conditions and why |
|---|---|---|---|
| monitor_power | ≤ 60 nW at 1.2 V | ≤ 60 nW | 1, 10, 40 µA (40 µA: highest f, the divider's worst), tt 27, ff 85 (leakage), ss −20 |
| monitor_linearity | within 3 % FS, 1–40 µA | ≤ 3 %FS | 6 currents, fixed D; tt, ss −20, ff 85 |
| decision_ok | correct at 3 % | = 1 (correct) | 1, 3, 10, 40 µA, both orders, trnoise on, tt/ss/ff + 10-seed MC |
| cds_residual | ≤ 2 mV with 5 mV planted | ≤ 2 mV | ±5 mV at the OTA input, tt/ss −20/ff 85 |
| coldstart_time | 1.0 V from 0.3 V in 20 ms | ≤ 20 ms | empty 1 nF store, light ramp 10 µs and 10 ms, tt/ss −20/ff 85 |
| area | < 0.12 mm² | ≤ 0.12 mm² | netlist device areas with halo until the top layout exists |

Added rows (limits from this analysis):

| row | limit | reason |
|---|---|---|
| scbc_eff_conv | ≥ 55 % (2–40 µA) | model 65–74 %; 10 points for transistor-level drivers and corners; ratio bound 67–86 % |
| scbc_eff_e2e | ≥ 50 % (2–40 µA) | model 64–74 %; published integrated SC harvesters at µW levels report 50–70 % |
| scbc_eff_e2e_low | ≥ 30 % (1 µA) | model 45 %: the ratio forces V_in ≈ 0.32 V against V_mpp 0.25 V (section 2) |
| scbc_sleep_leak | ≤ 5 nA | store isolated; ~150 µm of lvt switch at 85 °C leaks ~1–3 nA; 5 nA is 2 % of the smallest delivered current (0.25 µA) |
| scbc_switch_vmax | ≤ 1.8 V | rated V of the 1.8 V devices; 4·V_in reaches 1.8 V at 0.45 V |
| comparator_offset (MC worst) | ≤ 5 mV | 3σ of the σ limit plus margin; section 4 |
| comparator_offset_sigma | ≤ 1.5 mV | section 4: the largest term of the budget at ratio < 1 |
| comparator_kickback | ≤ 1 mV | ≤ 10 % of the smallest 3 % signal (8 mV) |
| comparator_static | ≤ 100 pA | "no static current": 100 pA is 0.12 nW, junction leakage of a small cell at 85 °C |
| mppt_overhead | ≤ 20 % at 1 µA | from the required figures: 60 nW against 1 µA × 0.3 V = 20 %; the model gives 24 % at 1 µA (P_store 91 nW) — a predicted FAIL unless the OTA bias and divider shrink; the reference design reports 5 % at 1.4 µA (Power Management Circuits for Miniature Sensor Systems, §3.4) with a reconfigurable ratio that this fixed 1:4 block does not have |
| coldstart_iq_store | ≤ 1 nA | handover must leave the store alone (1 nA = 0.4 % of the smallest delivered current) |
| coldstart_iq_vin | ≤ 10 nA | 1 % of the smallest photocurrent |
| drc, lvs | 0 | no rule waived |

Temperature range −20 … 85 °C: an indoor/outdoor sensor node; cold (ss −20) stresses start-up and speed, hot
(ff 85) stresses leakage and the nA biases.

## 7. Model against simulation (scbc)

The datasheet (`docs/datasheet.md`, the CI form) prints the hand model beside the simulation at every operating
point the two efficiency rows simulate (scbc_eff_e2e_low, scbc_eff_conv).
At tt (short form): 1 µA/37.5 kHz/code 1: conv 74 % model vs 80 % sim, e2e 36 % vs 45 %; 10 µA/375 kHz/code 7:
66 % vs 79 %, 65 % vs 74 %; 40 µA/1.5 MHz/code 15: 59 % vs 68 %, 56 % vs 60 %. The model is pessimistic by
6–13 points of conversion efficiency, for three reasons that the numbers bear out:

- **Gate drive.** The model charges N_SW·code·(W_n+W_p)/2·3.6 fF/µm at 1.2 V with a 1.5× driver factor: at
  code 15, 1.5 MHz that is 1.75 µW, 19 % of the 9.4 µW delivered. The drawn converter drives only the switches
  that switch in a phase and its segment drivers are minimum-size; the simulated loss is well below this.
- **Bottom plate.** The model takes 0.6 % of the MiM value on the swinging plates (14·α·C·V_in²·f: 0.4 µW at
  40 µA); the kit's `cap_mim_m3_1` model has no bottom-plate capacitance, so the simulation does not see it.
  Extraction (PEX) will: the schematic figures are optimistic by about that much.
- **V_in.** The model's V_in is 25–50 mV higher than the simulation's: its R_FSL (20·R_on with every switch at
  V_GS = 1.2 V) is close to the drawn one only at code 15; at small codes the model's R_out is larger, so it
  lets the source rise further towards V_oc. The simulated converter holds V_in nearer V_mpp at 10 µA (0.340 V
  against V_mpp 0.373 V), which is why its e2e is higher there.
The model is kept as the seed of the sizing search (its trade-offs point the right way) and these three terms
are the recalibration list for `make size-verify`.

**Source temperature.** The solar model is held at 27 °C in every bench (`temp=27` on its diode): the spec
defines the source by its I–V (1–40 µA, V_mpp 0.25–0.45 V), and chip corners stress the chip. A cell at 85 °C
would lose ~4 mV/K of V_oc and fall below the 0.30 V the 1:4 ratio needs at the low currents: that is a
different light condition, not a chip corner.

**Converter clock.** The drawn converter needs CLK high for 75 % of the period: with a current-fed input the
parallel phase takes 3/4 of the source charge (three caps) and the series phase 1/4 (one cap); at 50 % the
input swings into the cell diode (e2e 41 % against 63 % at 40 µA, docs/cells/scbc.md).

## 8. CI (short) form, corners and the unmet list
The limits are the same in both forms. Both forms run **every corner of every row** but two kinds: a row x
corner that does not fit the 60 min / 2-core budget even made cheaper is on `spec/unmet.yaml` with `ci: false`
and its cost, and make test does not run it (today the three decision rows: `tb_ceripple_decision` is ~55
CPU-min a run; and mppt_overhead, the power bench at 1 µA, ~270 CPU-s a corner); a top-level row (`top_level: true`: the top cell simulated whole, one run that confirms the
chain) runs at tt/27 only. The CI form (make test) differs from make signoff only in a row's `short:`
conditions, its Monte Carlo seeds (`short_seeds`) and its `short_plant` derivation (the monitor's divider cut
to D = 8 where that reads the figure from the hard side: the power rows, section 9). What does not pass is on
`spec/unmet.yaml` with its number and reason; the checker fails CI on anything else (docs/flow.md).

Corners that make every simulated row cover typical and both extremes (beyond the row's other corners):

| row | corner | why that corner |
|---|---|---|
| scbc_sleep_leak | ss −20 | the cold extreme; leakage is worst at ff 85, which it already had |
| scbc_switch_vmax | ss 85 | slow drivers at the hot end: the switch nodes move slowest, the overlap is longest |
| comparator_static | ss −20 | as the leakage row; ff 85 already the worst |
| comparator_offset_sigma | ss −20, ff 85 | the Monte Carlo ran at tt only in CI; σ(V_T) and g_m/I_D move with corner and temperature |
| coldstart_iq_store / _vin | ss −20 | the detector's threshold and the native devices' leakage move most at the cold end |
| mppt_overhead | ss −20 | as monitor_power (same bench) |

The layout rows (area, drc, lvs) have no process corner; they stay at tt/27.

CI cost, one ngspice thread a run (`.spiceinit num_threads=1`; with ngspice's default two threads, two runs
on 2 cores spin-wait on each other: a 19 s unit deck ran > 6 min). A clean-clone `.ci/run` on 2 cores (empty
HOME, taskset on two cores of an 8-core machine, 2026-12-17) took 50 min wall: unit and sign-off tests 12.1
min, then 153 simulations in 3625 CPU-s (1815 s wall), the converter's extracted rows, the checker, and the
shared damage cases (make cases: three patches, one run each, ~7 min):
| bench | runs | CPU-s | note |
|---|---|---|---|
| tb_comparator_offset | 99 | 766 | 30 Monte Carlo seeds at each of three corners; on the recorded results 10 or 15 seeds read σ above the 1.5 mV limit at every corner, an artefact of a small sample, so the CI form keeps 30 |
| tb_monitor_transfer | 9 | 675 | the analog core on the real converter, 1/10/40 µA at three corners (D 16/64/256 by TXMIN) |
| tb_ceripple_power | 3 | 611 | monitor_power at 40 µA, three corners, D = 8 (section 9) |
| tb_ceripple_block | 2 | 486 | the top netlist whole, both orders, tt (docs/cells/ceripple.md) |
| tb_ceripple_code | 1 | 55 | the width code at the top's pins against the converter cell's, tt (docs/cells/ceripple.md; measured 2026-12-18, not in the 153 above) |
| tb_monitor_div | 3 | 469 | the monitor's divider as drawn, every stage, three corners (docs/cells/monitor.md; measured 2026-12-18, not in the 153 above) |
| tb_monitor_cds | 5 | 367 | 10 µA at three corners (D = 64), and the two planted faults |
| tb_monitor_seq | 10 | 332 | the sequencer alone, D = 8, 1/10/40 µA at three corners, and the planted race |
| the rest | 25 | 388 | cold start 151, scbc 175, comparator power 62 |

mppt_overhead (the same power bench at 1 µA, ~200-270 CPU-s a corner) and the decision rows (~55 CPU-min a
run) stay off CI for this budget (spec/unmet.yaml, ci: false).

The monitor's benches cost 2645 CPU-s for 24 runs that measure four rows and a sequencer at three corners
on the real converter; the stand-in CDS bench they replace cost 2164 CPU-s for one row at one corner (its
ss and ff runs and the whole transfer bench were off CI for their cost). The cold start runs from the
source held at 0.30 V over the CI form's 4 ms window (the whole 20 ms: tt 2.4, ss 1.1, ff 16.7 CPU-min;
the store reaches 0.355, 0.016 and 0.245 V, never 1.0 V: on the list at every corner; a shorter window can
only read "not reached", so it is not an easier condition).

The monitor's core benches run in CI with one measurement, the replay divided by the smallest D whose
transfer lasts 80 µs, and ngspice's default charge tolerance; make signoff runs two measurements on the
design's D = 256 at CHGTOL 1e-16 (docs/cells/monitor.md, "TXMIN" and "Numerical accuracy"): at tt 10 µA
the full form reads +0.064 mV and a gain of 0.1959 (1527 CPU-s) against +0.167 mV and 0.1970 in CI.

The planted faults run in CI and in make signoff in the benches' own batch, each against the real design
at tt 27 (ceripple/faults.py EXPECTED): C_S/4 must cut the gain at least 3x (C_S/C_INT: a quarter of the
area is ~0.26x the value; measured on the core bench 0.0512 against 0.1970, 0.26x); the swap tied off must
put the residual past the 2 mV limit (2·VOS = 10 mV expected, +9.62 mV measured); the sequencer's half-A
window taken from w again must give sequence errors (6 measured, the limit is 0); the natives replaced must cut the store at the end of the
row's own window at least threefold (from the source held at 0.30 V at tt 27 over 4 ms: 0.0745 V real,
0.0012 V faulted).

## 9. Monitor power against the 60 nW row

**Per-cycle energy.** The static part (~25 nW: the OTA's 5 nA tail and its mirror, the 2.5 nA VR follower and
bias leg) is what remains at the lowest f_sw. On top of it every converter cycle costs switched energy. The
model's 35 fJ·f (section 5) counts only the divider's first stage (~6 fF a node). The sequencer flip-flops
XFA, XFB (clocked by PH1) and XFA2 (PH2) are static 7474-type cells whose internal nodes toggle on every
clock edge even when their input does not change: clocked every cycle, four flip-flops, not one, would
switch every cycle. They are therefore clock-gated (monitor_cg, latched enable; docs/cells/monitor.md), so
per converter cycle only the divider's first stage, the two clock gates' input stages and the PH1/PH2 gates
that are held by a low input see the clock.

**The divider's count is part of the figure.** The power bench checks the divider's count over its window.
A miscounting divider (docs/cells/monitor.md, "Divider and tolerances") can toggle qt every 4 cycles instead
of every 128, so the sequencer and the sampling switch run 32x too often and the power read is far too high
(114 nW at 40 µA in such a run): a figure from a run with a miscount is void.

**Measured.** The chain bench (real scbc + monitor + comparator, 24 settling cycles and one divider period)
ran at reltol 1e-4 / chgtol 1e-18 with the dense breakpoint train: 1892 CPU-s for the D = 8 run at tt 40 µA,
more than 83 CPU-min unfinished at D = 256. It is a power bench, not a charge bench: at ngspice's default
tolerances with gear and the sparse train the same D = 8 run reads 237.1 nW against 239.1 nW in 317 CPU-s
(the other variants within 1 %, tb_ceripple_power's comments), so CI runs it. The CI form (the monitor_d8
derivation, real converter, sequence checked) is the upper bound below (monitor_power's 40 µA column in CI;
the 1 µA runs by hand, mppt_overhead being off CI for its cost); make signoff runs the design's D = 256 (not
measured yet).

| corner | monitor_power, 40 µA (1.5 MHz) | at 1 µA (37.5 kHz) | mppt_overhead, 1 µA |
|---|---|---|---|
| tt 27 | 238 nW | 38.1 nW | 43.2 % |
| ss −20 | 195 nW | 30.7 nW | 35.3 % |
| ff 85 | 781 nW | 270 nW | 332 % |

(measured 2026-12-18.) At ff 85 the sequencer's regular-Vt logic leaks 180–216 nW whatever f_sw
(tb_monitor_seq), the rest is the same D = 8 events. The comparator's output latch (an SR latch after the
regenerative stage) decides once in the settling stretch, before the window, as it has in the block, which
decides every other measurement. With its only FIRE inside the window, the operating point left it at its
symmetric point (Q = QB = 0.50 V at ff 85, 1 µA) until that FIRE, the latch and its buffers conducting
through: ~1100 nW a cycle against 230–360 nW after it, and the window read 704 nW (mppt_overhead 867 %), a
state no running latch holds for more than nanoseconds after power-up. At 40 µA the operating point had
left it decided; the extra FIRE moved those figures by +0.6 / +1.0 / +1.4 % (tt / ss / ff: 237 / 193 / 770 nW
before). The bench refuses a window that opens on an undecided latch (`ceripple_latch_split > 0.6`). How reproducible: the same deck gives the same figure; the ss −20 figure read 194.8 nW
with the clock at exactly 1.5 MHz and 193.1 nW at the rule's 3.75e10 × 40 µA (1.5 MHz + 2e-10 Hz), the step
pattern alone: the list's 1 % is about the spread a harmless change of the run can give. Earlier upper bounds at tt 27 (tight tolerances): 37.9 nW at 1 µA, 106 nW at 10 µA,
239 nW at 40 µA (mppt overhead 42 %, 4.5 %, 2.5 %). What the CI form catches: an extra bias-mirror leg of 20x
the diode's width reads 466 nW at tt 40 µA, both sequencer clock gates held open 259 nW (D = 8 has the gates
open half its cycles, so the open gate adds ~22 nW here where tb_monitor_seq's idle-cycle energy says ~45 nW
at D = 256); both past the listed 238 nW (237 when they were measured) by more than the list's 1 %. What the CI form cannot see: the
divider stages it deletes (XC3..XC7, five flops toggling 0.24 times a cycle together); a fault that draws
power only there shows in make signoff's D = 256 run alone. With D = 8 every per-measurement event (sampling, transfer, flop sequencing, one FIRE a
window) happens 32x as often as at D = 256, while the five divider stages it lacks toggle only 0.24 times a
cycle together, less than one half-measurement's flop toggles; so these are upper bounds of the D = 256
power. At 1 µA the bound is under 60 nW; at 10 and 40 µA it proves nothing either way.
The limit stays at the required 60 nW: it is the design target.

## 10. The integrator-gain floor (row monitor_gain, added)

The decision compares two windows of N measurements. With the converter rule f_sw = 3.75e10·I_SRC the
charge per cycle per flying cap is I_SRC/(4 f_sw) = 6.7 pC whatever the light, so the FLY1 ripple is
≈ 6.7 pC / 43.2 pF = 154 mV at every current; one measurement adds g × 154 mV to C_INT (g ≈ C_S/C_INT,
0.20 drawn), so the integrator (±0.3 V of room around VR) holds N ≈ 8 measurements. A 3 % power
difference is then 0.03 × N × g × 154 mV = 37 mV × g at N = 8. It must clear the comparator's offset
(3σ = 3.2 mV from the 30-seed MC, σ 1.07 mV) plus the accumulated noise (332 µV a sample, ×g×√(4N) ≈
g × 1.9 mV): 37 g > 3.2 mV + 1.9 g mV gives **g > 0.091**; the row asks g ≥ 0.1. C_S shrunk fourfold
(the planted fault) gives g ≈ 0.05: the decision fails, and so does this row — which is why the CI form
uses it to catch the fault (the decision bench itself is in make signoff, docs/cells/ceripple.md).

The simulated gain is only as good as the run's sequencing: a C_S/4 run that skipped half B read
g = 0.185, as much as the real design (docs/cells/monitor.md, "Divider and tolerances"), so tb_monitor_cds
rejects a run whose divider miscounts. Sequence-checked, with the monitor's phases at 1 ns and a breakpoint
train on every edge, the real design reads g = 0.1895 per measurement at tt 27 (0.93 of the drawn 0.204;
the deficit is the OTA's finite gain, docs/cells/monitor.md) and a CDS residual of −0.05 mV; C_S/4 reads
g = 0.045. The CI form runs the row at tt 27 with the C_S/4 fault (section 8); ss −20 (0.2335) and ff 85
(0.1837) pass and are on spec/unmet.yaml for their CI cost.
