# monitor: ripple-sensing energy monitor

`.subckt monitor VSTORE VSS IBIAS_MON PH1 PH2 FLY1T FLY1B RST SEL HOLD VINT1 VINT2` in
`netlist/monitor.spice`. The subcircuits it uses are in the same file: `monitor_ota` (the amplifier,
instance `XOTA`), `monitor_bias`, the logic cells, `monitor_dffr`, `monitor_tg` (lvt switch),
`monitor_tgr` (regular-Vt C_S switch), `monitor_invs` (slow inverter, delays) and `monitor_cint_sw`.

## Failure modes the switching avoids (debug copy D = 8, ideal FLY1 source, 20 kHz, tt 27 °C)
1. **SPICE node names are case-blind** (`monitor_cint_sw`). A port `PB` and an internal node `pb`
   (output of the P=0 AND gate) are one node: the internal inverter drives the cell's `Pb` net and
   the P=0 switches (Y→ninv, X→out) never close. In every half B (P = 0) the integration cap is
   then out of the loop: C_S's charge has nowhere to go, ninv sits at VR + V_C (≈ 0.85 V), and the
   OTA rails its output at 0 V (measured in the half-B transfer: ninv 0.849 V, out 0.000 V, VINT1
   (X plate) 0.49 V ≠ out): a stuck integrator. The internal nodes are named `k*`.
2. **The debug stimulus must keep FLY1 continuous at the phase edges.** B-sources that drop
   FLY1T/FLY1B to 0 V the instant PH1/PH2 fall take FLY1 away before the sampling switch has
   opened, so C_S samples garbage (−0.23 V on csb). The debug deck uses a triangle V_C that is
   continuous at the phase edges.
3. **C_S must not float with both plates** after a sample. The opening sampling switches inject
   charge onto a node with almost no capacitance to ground: with C_S floating for half a cycle
   both plates fell 0.175 V and csb went to −0.20 V (junction forward-biased, charge lost).
4. **The C_S polarity must hold through W.** `sp = P xnor qa` is 0 for half a cycle inside W (qa
   changes one PH2 before P = qa2): harmless while no C_S switch is driven in W, wrong once C_S is
   parked.
5. **lvt C_S switches leak**: a parked C_S top plate (VR + V_FLY1 ≈ 0.9 V) loses 1.7 mV in 25 µs.

## The C_S and C_INT switching (all in netlist/monitor.spice)
- `monitor_cint_sw`: internal nodes named `k*`; EN is delayed by two slow inverters (`kend`) so the
  ninv/out switches close only after Y has left VR and Y returns to VR only after they opened
  (break-before-make, no ninv–VR short at the W edges).
- **Park**: C_S's reference plate (csb, or csa when sp = 0) is on VR whenever C_S is not sampling
  (`pk = nor(smpr, smpd)`). The transfer then only connects the signal plate to ninv, and at that
  instant the other plate has been on VR for half a cycle or more: "bottom plate on VR before the
  top plate reaches ninv" holds by construction, not by a race between two switches on one edge.
- **Sampling order** (each step two `monitor_invs` later): park off → csb on FLY1B (`smp`) → csa on
  FLY1T (`smpd`) … csb off (bottom-plate sampling: the charge is frozen before the FLY1T switch
  injects) → csa off → park on. C_S floats for ~15 ns (csb dips to −0.13 V for that time, then
  sits on VR); the sampled V_C is kept to 1 mV (0.3781 V sampled, 0.3781 V parked).
- `sp = P xnor qa2d` (qa2d: qa2 through the same buffer as P): constant 1 in normal operation;
  with the swap tied off (fault) it still alternates per half, switching at PH2 of cycle k+1.
- C_S switches (XSA, XSB2, XTA1/2, XTB1/2) are regular-Vt TGs (`monitor_tgr`).
- The OTA has a 5 nA tail, which is enough: at 20 kHz the half-A transfer step (ninv +0.35 V,
  out +0.35 V) slews back and settles within the first transfer cycle (out 0.86 → 0.43 V, ninv back
  at VR − 6.6 mV with VOS = 5 mV inside 50 µs).

## Architecture (as drawn)
- Measurement = D = 2^8 PH1 cycles, in two halves set by the top divider bit `qt`:
  - half A: C_S is connected across FLY1 during PH1 of one cycle, opens at the PH1 fall (V_high),
    is parked (csb on VR), then transferred (csa → ninv) from cycle k+2 to the next qt edge.
  - half B: the same for V_low, with C_S across FLY1 during PH2.
- The integration cap is flipped between the halves (P), so Q_X += C_S(V_high − e_A) −
  C_S(V_low − e_B) = C_S·ΔV when e_A = e_B (offset). Gain C_S/C_INT = 0.203 per measurement
  (C_S 0.659 pF, C_INT 3.25 pF, tb_monitor_noise); measured 0.204 from a single half-A transfer.
- HOLD and SEL are latched only at a measurement boundary (qa2 rise). A measurement is never cut.
- Readout: held, the Y plate of C_INTk is on VR and the X plate is VINTk: VINTk − VR = Q_k/C_INT.
- RST (asynchronous): both plates of both caps to VR, OTA in unity feedback, divider to "half B".
- VR: nfet source follower (~0.516 V tt) with a 2.5 nA sink and a 30×30 µm MiM. Parking csb
  (at FLY1B: 0 V in half A, V_IN in half B) on VR steps VR down by up to 25 mV (half A); the
  follower recovers with τ ≈ 25 µs.
- OTA: 5T, PMOS lvt input 8/2, nfet lvt loads 1/8, 5 nA tail mirrored from IBIAS_MON.
- DIV_LOG2 is structural (XC0..XC7 + XQT tap); ngspice 45's `.if` breaks the kit library, so the
  short divider is a derivation (above), not a parameter.

## Timing (cycle k = the PH1 rise where qt toggles)
```
PH1 edge:    k          k+1                    k+2 ...              k+D/2
qt:     ----X------------------------------------------------------X----
qa:     ----------------X-------------------------------------------------   (1 PH1 later)
qb:     -----------------------------X------------------------------------   (2 PH1 later)
qa2 / P:         (PH2 of k+1) X-----------------------------------------------
W=qa^qb:________________/‾‾‾‾‾‾‾‾‾‾‾‾\____________________________________
sample:         half A: PH1 of k+1 | half B: PH2 of k+1  (csb then csa on FLY1)
park (ref plate on VR): on ... off only while sampling (+ two slow-inverter delays) ... on
C_INT:   connected ...|  floats (flip at qa2) |  connected ... (break-before-make vs Y→VR)
FB:                    PH2 of k+1 only (OTA unity while C_INT floats)
transfer T:  on ...|off (k .. k+2)           |on  ...................|off
```

## Planted offset / fault substitutions (faults.py; both regexes match the current netlist)
- `ota_offset`: `XOTA ninv vr out ...` → `XOTA ninv_os vr out ...` + `VOS ninv_os ninv {VOS}`.
- `ota_offset_noswap`: additionally `XPB qa2 P ...` → `XPB VSTORE P ...`: C_INT never flips, the
  C_S polarity sp alternates instead (sp = P xnor qa2d = qa2d), so the cell still forms
  V_high − V_low but adds the offset twice per measurement (expected residual 2·VOS).

## Bench options (binding for every bench that instances `monitor`, including top level)
`.option chgtol=1e-18 abstol=1e-12 reltol=1e-4` (charge accuracy: the default chgtol, 10 fC, is of
the order of one C_S ripple packet; abstol 1e-12, not 1e-15: section "Sequencer clock gate, abstol"),
the monitor's phases with 1 ns edges and an `edgesteps` breakpoint train on each (section "Divider and
tolerances"). The stand-in converters use a smooth logistic conductance (B-source,
1/200 Ω) instead of the `sw` model: with `sw` (and with method=gear too) both CDS runs stopped with
"timestep too small" at a phase edge (tt 27 °C, D = 8, 10 kHz and 20 kHz).

## Derivation monitor_d8 (ceripple/faults.py)
Shortens the divider from 8 to 3 stages (D = 256 → 8) on a copy of netlist/, so every monitor
bench runs in minutes. Substitutions (Python `re`, flags=re.M, each must match):
```
("monitor.spice", r"^XC[3-7]\s.*\n", "")                              # removes 5 lines XC3..XC7
("monitor.spice", r"^(XQT\s+)c7b\b", r"\1c2b")                        # top-bit tap moves to stage 2
("params.spice",  r"^(\.param\s+DIV_LOG2\s*=\s*)8\b", r"\g<1>3")      # benches read D = 2^DIV_LOG2
```
Stacked with a plant (`ota_offset`, `ota_offset_noswap`) the d8 substitutions are simply added
to that derivation's list (they touch other lines; the plant regexes `^(XOTA\s+)ninv\b` and
`^(XPB\s+)qa2\b` still match the new netlist — checked by applying all of them on a copy).
The benches take D from DIV_LOG2 (`TB_D = pwr(2, DIV_LOG2)`), so the same bench is right for both
netlists. `params.spice` is not a monitor file: the third substitution only changes the copy.

Why per-measurement figures do not depend on D (as long as everything settles in D/2 − 2 cycles):
- One measurement moves Q = C_S[(V_A − e_A) − (V_B − e_B)] onto C_INT, where V_A/V_B are the
  C_S voltages sampled at one PH1 fall and one PH2 fall, and e_A/e_B = V(ninv) − V(VR) at the end
  of each half's transfer. Sampling is a one-cycle event at fixed cycle positions (k+1 of each
  half) whatever D is; e_X is the settled value of the OTA loop (offset + finite-gain error) once
  the transfer has lasted longer than the OTA's and VR's settling; D only sets how long the
  transfer lasts (D/2 − 2 cycles).
- Everything else that happens per measurement (flip of C_INT, the park interval, the held
  interval of C_INT in W, the FB interval) is counted in cycles from the qt edge and is the same
  for every D ≥ 8.
- What grows with D is only what is integrated over the whole half: a leakage current into ninv.
  It enters both halves with the same sign at ninv and is flipped on C_INT like an offset, so it
  cancels to first order per measurement (it does not cancel when the swap is tied off).
- So with the bench clock chosen such that the transfer settles in 2 cycles (TB_FB = 10 kHz: the
  OTA settles in < 50 µs, VR's follower tail has τ ≈ 25 µs), CDS residual and the step per
  measurement at D = 8 are those of D = 256 up to the settling tail (e^−8 of a 0.14 V VR step,
  < 0.1 mV, at 200 µs). With D = 256 at the real clock (0.23–1.9 MHz) the transfer lasts
  126 cycles = 66–550 µs, i.e. ≥ 2.6 VR time constants at 40 µA; a full-length (D = 256) run at
  40 µA must check this: there the VR tail is *not* negligible (see "Open").

## Benches
### tb_monitor_cds (row cds_residual, plant ota_offset; run with the d8 derivation stacked)
- Stand-in 1:4 converter (bench only): the real converter's ripple at ISRC = 10 µA
  (TB_F = 0.86 MHz) reproduced at TB_FB = 10 kHz by scaling its caps by TB_F/TB_FB; switches
  are smooth 200 Ω conductances. Reset for NRESET cycles, then N = NMEAS measurements on C_INT1
  (8 and 2 in make signoff, 4 and 1 in CI: "The CI form" below), then HOLD; read VINT1 − VINT2
  (VINT2 = unused cap at VR).
- The transient runs twice in one deck: with VOS as the runner set it, and with `alterparam
  VOS = 0` + `reset` (once only when the runner sets VOS = 0). Ripple, sampling instants, charge injection, VR steps and the OTA's own
  offset are identical in both runs, so
  `cds_residual = (dV(VOS) − dV(0)) / (N·g)` with `g = dV(0) / (N·ripple)`,
  ripple = V(FLY1) 0.03 period before the PH1 fall minus before the following PH2 fall, mid-window.
  It is the planted offset's effect on one measurement, referred to the C_S input (V). Without
  CDS it is 2·VOS; with CDS it should be ~0. g (≈ C_S/C_INT) is the monitor_gain row.
### tb_monitor_transfer (row monitor_linearity; run with the d8 derivation)
- Same stand-in at TB_FB = 10 kHz with caps scaled by TB_F(ISRC)/TB_FB (TB_F from 0.23 MHz at
  1 µA to 1.9 MHz at 40 µA); N = 2 measurements.
- `monitor_pdel` = 1.2 V × charge into the store / window time.
- `monitor_vint` = (VINT1 − VINT2)/N × TB_TW·TB_F/256, i.e. the output the real monitor builds
  in a fixed TB_TW = 1 ms of real time (2^8 cycles per measurement at TB_F). **Why this
  definition**: the step per measurement follows the ripple ∝ ISRC/TB_F and is *not* proportional
  to power when TB_F follows ISRC^0.575 (a fixed count of N measurements makes monitor_vint ∝ P^0.43
  and must fail the 3 % row by construction).
  Over a fixed time the measurement count ∝ TB_F, and the product tracks delivered energy.
## Sequencer clock gate, abstol, where the run time goes
**Clock gate on the sequencer flops** (`monitor_cg`, instances XCG1/XCG2): XFA/XFB see PH1 only while
qt, qa, qb differ (E1 = dta or w), XFA2 sees PH2 only while qa2 lags qa (E2). The enable is latched while
the clock is low (TG latch), so a gated pulse is always a whole PH1/PH2 pulse, two gate delays late; the
flops capture on the same cycle as without the gate. Reason: static 7474 flops clocked every converter
cycle toggle their internal nodes on every edge, three flops' worth of switched energy per cycle on top of
the divider's first stage (hand_analysis section 9). The layout with the gate: Magic and KLayout DRC 0,
LVS 0 errors. tb_monitor_cds at tt 27 with the gate reads residual −0.053 mV, g 0.1895, sequence errors 0:
the gate leaves the CDS figures unchanged (−0.052 mV, 0.1895 without it).

**abstol 1e-12, not 1e-15.** At abstol 1e-15 runs stop with "timestep too small" (ff 85 CDS at the
planted VOS source, the power chain at 47 µs on `vfire#branch`, the decision chain at the first edge on
the comparator's sources). abstol is the current tolerance of every branch unknown, including the
near-zero currents of ideal voltage sources that drive only gates; 1 fA is below what Newton resolves on
a 3324-equation system with pF gate loads at 100 ps steps. At 1e-12 (the default; 2e-4 of the 5 nA tail)
the same decks run through; chgtol (1e-18) keeps the charge accuracy, and the tt CDS figures do not move
(above). The benches keep ideal sources: no Norton-source workaround is needed.

**Run-time profile** (tb_monitor_cds deck, 3 cycles, tt, `rusage`): 3324 circuit equations, 4637 time
points, 15 458 iterations (19 073 at abstol 1e-15), 67 s. 95 % of the time points lie within 2 ns of the
four monitor phase edges of a cycle (~350 per edge): the 20 × 100 ps breakpoint train restarts the step
after every breakpoint. Same 3 cycles: no train 1957 points, a 3 × 700 ps train 2291 points. The unit
divider deck counts cleanly at tt/ss −20/ff 85/sf/fs with 10 × 200 ps, 5 × 400 ps and 3 × 700 ps trains
(15 of 15 runs), so a sparser train roughly halves a monitor bench's time points. tb_monitor_cds uses the
sparse train with gear ("The CI form" below); tb_monitor_transfer, tb_ceripple_decision and
tb_ceripple_power keep the 20 × 100 ps train.

## The CI form of tb_monitor_cds
The bench takes NMEAS (measurements) and NRESET (reset cycles) from the runner; CI runs 1 after 4 (21
converter cycles a transient instead of 33), make signoff 2 after 8. With VOS = 0 the deck runs one
transient (its residual is 0 by construction, the gain is measured): the planted C_S/4 fault needs the
gain only. It integrates with **gear and the sparse 3 x 700 ps train** (benches/lib/edgesteps_sparse.spice).

Why gear: with the trapezoidal rule the run time is chaotic. The progress lines of a sparse-train tt run
show ~3580 CPU-s spent on one PH1 rise (200 us) and 630 s on another: the divider output c0 overshoots to
1.415 V on the 1.2 V rail there (trapezoidal ringing) and the step stalls; the dense train spends 100-220 s
at each of eight edges of the C_S/4 run the same way. Gear damps the ringing; no edge then costs more than
~20 s. The unit divider deck counts cleanly with the sparse train and gear at tt, ss −20, ff 85, sf and fs
(tests/test_monitor_divider.py), and every CDS run checks its own count.

Measured with one ngspice thread, D = 8, VOS = 5 mV unless said:

| form | corner | netlist | cds_residual | monitor_gain | CPU |
|---|---|---|---|---|---|
| NMEAS 2, NRESET 8, dense train, trap | tt 27 | real | −0.0530 mV | 0.1895 | 1617 s |
| same | ss −20 | real | −0.807 mV | 0.2352 | 2119 s |
| NMEAS 1, NRESET 4, dense, trap | tt 27 | real | −0.0515 mV | 0.1902 | 1009 s |
| same | ss −20 | real | −0.733 mV | 0.2364 | 1515 s |
| same | ff 85 | real | −0.0136 mV | 0.1837 | 2879 s |
| same | tt 27 | swap tied off | +8.93 mV | 0.2240 | 3128 s |
| NMEAS 1, NRESET 4, sparse, trap | tt 27 | real | — | — | > 7185 s, unfinished (second transient) |
| same | tt 27 | C_S/4 | (two transients) | 0.0450 | 621 s |
| same | tt 27 | swap tied off | +8.93 mV | 0.2240 | 1928 s |
| NMEAS 1, NRESET 4, dense, gear | tt 27 | real | −0.0547 mV | 0.1900 | 966 s |
| NMEAS 1, NRESET 4, sparse, gear (the CI form) | tt 27 | real | −0.0526 mV | 0.1900 | 603–686 s |
| same | ss −20 | real | −0.713 mV | 0.2335 | 611 s |
| same | ff 85 | real | −0.0142 mV | 0.1837 | 574 s |
| same | tt 27 | swap tied off | +8.94 mV | 0.2238 | 590 s |
| same, VOS = 0 (one transient) | tt 27 | C_S/4 | 0 | 0.0450 | 313 s |

The short form reads what the full form reads (tt −0.0515 against −0.0530 mV, gain 0.1902 against
0.1895; ss −0.733 against −0.807 mV). The ss gain, 0.235, is above C_S/C_INT ≈ 0.20 in both forms: not
explained. The swap tied off reads +8.93 mV (2·VOS = 10 mV expected); C_S/4 reads 0.237x the gain.

## Measured numbers, sequence-checked (ngspice 45, sky130A, schematic, D = 8; netlist before the sequencer clock gate)
Every figure below comes from a run whose own count check (divider stage-0 toggles, qt edges) found
0 errors, at abstol 1e-15. The next table predates that check and is void where it disagrees.

| bench | corner | condition | figure | value |
|---|---|---|---|---|
| tb_monitor_cds (1 ns phases + edgesteps) | tt 27 | VOS = +5 mV, ripple 60.64 mV | cds_residual / monitor_gain | **−0.052 mV** / **0.1895** (dV(VOS) 22.960 mV, dV(0) 22.980 mV) |
| tb_monitor_cds (1 ns phases, no trains) | tt 27 | same | same | −0.052 mV / 0.1895 |
| tb_monitor_cds (1 ns phases, no trains) | ff 85 | same | — | INVALID: 4 miscounts (stage 0 toggled twice in one 0.57 ns step) |
| tb_monitor_cds (1 ns phases + edgesteps) | ff 85 | same | — | "timestep too small" at a PH2 rise, node: the planted VOS source (abstol 1e-15; at 1e-12 it runs through, "The CI form") |
| tb_monitor_cds (5 ns phases + edgesteps) | tt 27 | same | — | "timestep too small" (VOS run), 10 miscounts (VOS = 0 run) |
| tb_monitor_transfer (1 ns phases, no trains) | tt 27 | ISRC 1 / 2 / 5 / 10 / 20 / 40 µA | monitor_pdel (µW) | 0.150 / 0.432 / 1.298 / 2.757 / 5.691 / 11.570 |
| same | | | monitor_vint (mV) | 1.667 / 5.577 / 17.86 / 38.80 / 80.97 / 163.6 |
| same | | | gain per measurement | 0.150 / 0.174 / 0.185 / 0.189 / 0.192 / 0.190 |
| same | | | **monitor_linearity** | **0.35 %FS** (limit 3 %FS), docs/monitor_transfer.png |

Reading: the gain falls at the low end (0.150 at 1 µA against 0.19 above 10 µA), the finite-OTA-gain
intercept described under "Open"; over the 32 dB range it costs 0.35 %FS of linearity because the
low-power points are small in absolute terms. The 3 % decision at 1 µA sees the full effect in
relative terms: that is the decision bench's job (docs/cells/ceripple.md).

## Measured numbers before the sequence check (ngspice 45, sky130A, tt 27 °C; schematic; D = 8 via the d8 substitutions)
| bench / deck | condition | figure | value |
|---|---|---|---|
| tb_monitor_cds (+ota_offset) | VOS = +5 mV, 10 µA-equivalent ripple (60.7 mV sampled), N = 2 | cds_residual | **22.6 µV** (dV(VOS) 22.2466 mV, dV(0) 22.2383 mV, g 0.183) |
| tb_monitor_cds (+ota_offset_noswap) | VOS = +5 mV, same | cds_residual | **0.176 V** (dV(VOS) 103.8 mV, dV(0) 26.6 mV, g 0.220): fails as it must; sequence-checked the tied-off swap reads +8.93 mV against the expected 2·VOS = 10 mV ("The CI form") |
| debug deck, ideal FLY1 triangle, 10 kHz, 75 % PH1 | VOS = +5 mV, ripple sampled 26.8 mV | step per measurement | 5.2 mV (ideal 0.204 × 26.8 = 5.47 mV: 95 %) |
| same | | e = ninv − VR at end of transfer | half A −6.6 mV (out 0.43 V), half B −8.4 mV (out 0.51 V) |
| OTA alone, DC sweep, out 0.43→0.55 V | | DC gain | 47 (33 dB); 58 with input L = 4, 69 with L = 8; loads L 16 or tail L 16: no change |
| tb_monitor_transfer (d8), first version (charge by `integ` on the interpolated grid: pdel void) | ISRC 1 µA / 10 µA / 40 µA | ripple; step per measurement; gain; monitor_vint | 12.4 / 60.7 / 114.7 mV; 1.54 / 11.15 / 22.11 mV; 0.124 / 0.184 / 0.193; 1.39 / 37.7 / 165.7 mV |
| same, 40 µA (charge by a 1 F integrator node; runner flagged the OP "singular matrix" warning) | 40 µA | monitor_pdel | 11.57 µW (V_IN 0.373 V) |
| tb_monitor_transfer (d8), final bench (1 nF charge integrator) | 1 µA | monitor_vint / monitor_pdel / gain | 1.28 mV / 0.150 µW / 0.114 |
| same | 10 µA | monitor_vint / monitor_pdel | **−82.4 mV** / 2.76 µW: step −24.4 mV per measurement, a divider miscount (the first version gave +11.15 mV with identical ripple 60.65 mV; sequence-checked: +11.49 mV) |
| tb_monitor_noise | | monitor_ota_vn / monitor_ktc / VR | 322 µV / 237 µV / 0.516 V |

## Open
- **monitor_linearity at ss −20 and ff 85 is not measured.** A transfer run is a 33-cycle transient of
  the whole monitor with the dense edge trains (~13–21 CPU-min at tt; ss and ff runs are longer), so the
  row is on spec/unmet.yaml. The change that makes it affordable: the monitor's analog core driven by
  replayed sequencer timing, then the NMEAS/NRESET short form as in tb_monitor_cds (spec/unmet.yaml).
- The step per measurement has a negative intercept of ~1.0–1.3 mV (1/10/40 µA: 1.54, 11.15,
  22.11 mV vs 0.204 × ripple = 2.53, 12.37, 23.4 mV), consistent with the finite-gain term below.
- **OTA DC gain is only ~47** (tt, output 0.43–0.55 V). e = ninv − VR differs between the halves
  by Δout/A ≈ 1.8 mV because out sits at different levels in half A and half B (the sampled
  V_FLY1 is ~0.35 V in both, so the outputs differ by ~2·g·V_FLY1). CDS cannot remove that: it
  shows as the 5–10 % gain deficit (g 0.183 at 61 mV ripple vs 0.204) and, since Δout depends on
  V_FLY1 (i.e. V_IN) and on the integrator state, as a small offset/leak (~2g/A ≈ 0.9 % of the
  held value per measurement). It does not affect cds_residual (identical in both runs). Fix:
  cascode or gain-boosted output (~60 dB); longer input L alone buys little (table).
- **VR recovery at the real clock**: each park steps VR down by up to ~25 mV (half A) and the
  follower recovers with τ ≈ 25 µs. At D = 256 the transfer lasts 126 cycles = 550 µs at 1 µA but
  only 66 µs (≈ 2.6 τ) at 40 µA; the OTA follows VR with its own lag, so a few-mV half-A/half-B
  difference in e is possible at 40 µA. The D = 8 benches at 10 kHz (200 µs transfer) do not show
  this. Check at full length at 40 µA, or give VR more bias/cap.
- No monitor transient has a finished run at D = 256; tb_monitor_cds is the only monitor bench measured at
  ss −20 and ff 85.

## Divider and tolerances
A broken sequence can hide a fault: a C_S/4 planted-fault run read a gain of 0.185 against 0.183 for
the real design, so the integrator step did not follow C_S. Waveforms of both runs (D = 8, tt) show why:
the faulted run **skipped half B** (C_INT flipped without a half-B sample), so its two measurements
integrated C_S·V_high alone, which at C_S/4 happens to equal C_S·(V_high − V_low) at full C_S.

**Cause (measured with `tests/cases/tb_unit_divider.spice`, three `monitor_dffr` toggle stages at
10 kHz, reltol 1e-4, 3 ms):**
- With 100 ns clock ramps the counter miscounts 6 times in 28 cycles (15 with a two-inverter clock
  buffer in front, so it is not the slow edge as such). At a failing instant, 30–45 ns into a ramp,
  ngspice takes a single 8–14 ns step across which the idle output latch (X5/X6, clock still low) and
  then the whole flop land in the other state: all nodes change in one step, nothing propagates.
  Options do not help (gear, `itl4` up to 200, `bypass=0`, tighter `chgtol/abstol`, `xmu`, `trtol`);
  `reltol = 3e-4` happens to count cleanly, the default tolerances too, but neither is a fix.
- With **1 ns edges** (what the converter's gate drivers produce) every edge is a source breakpoint
  and the counter counts cleanly at tt (0 errors in 98 cycles, with and without a clock buffer), and
  a full CDS run at tt counts cleanly too (gain 0.189 per measurement, residual −0.05 mV). But it is
  not robust: the same CDS run at ff/85 °C miscounted (stage 0 toggled twice within one 0.57 ns step
  at a PH1 rise, the latch resolved wrongly), and the unit deck miscounted at ss/−20 °C with 1 ns
  edges and, with `method=gear`, at sf and ff with 1–5 ns edges. Whether a corner passes depends on
  the step pattern, not on the circuit.
- **The fix that holds at every corner:** a bench-only breakpoint train around each phase edge
  (`benches/lib/edgesteps.spice`: 20 copies of the phase shifted by 100 ps; each PULSE corner is a
  breakpoint and ngspice restarts with a small step after it), so the solver takes ≤ 100 ps steps for
  2 ns after every rise and fall. With it the unit deck counts cleanly for 98 cycles at tt, ss/−20,
  ff/85, sf and fs with 1 ns and 5 ns edges, trap and gear (20 of 20 runs, with 50 ps and with 100 ps spacing).
  The sparse 3 × 700 ps train (`benches/lib/edgesteps_sparse.spice`) counts cleanly with gear ("The CI form").
- The monitor benches (`tb_monitor_cds`, `tb_monitor_transfer`, `tb_ceripple_decision`) drive the
  monitor with 1 ns phases plus the trains and keep 100 ns ramps only for the bench's smooth stand-in
  switches (a second copy of each phase, same instants; the monitor samples at the start of a ramp,
  the stand-in switches at its middle); the stand-in has no flops to mis-step, and its slow ramps
  keep its step count down.
- Kept as a guard: all three benches count, over their integration windows, divider stage-0 toggles
  and qt edges; any miscount makes the run print `INVALID …`, which the runner turns into an error
  ("invalid run"), so a broken sequence cannot produce a figure. `tests/test_monitor_divider.py`
  shows the check passing under the benches' clock at five corners and failing with 100 ns ramps and no train.
