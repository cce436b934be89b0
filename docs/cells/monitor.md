# monitor: ripple-sensing energy monitor

`.subckt monitor VSTORE VSS IBIAS_MON PH1 PH2 FLY1T FLY1B RST SEL HOLD VINT1 VINT2` in
`netlist/monitor.spice`: one LVS unit (one layout), made of two subcircuits verified apart:
- `monitor_seq` (the sequencer): the divider, the phase flops XFA/XFB/XFA2/XFE/XFS, the sp flop, the
  clock gates and their logic. Outputs: `rsti`, `sa`/`sb` (the half-A/half-B sampling windows), `sp`,
  `tr`, `int1`, `int2`, `fb`, `P`.
- `monitor_core` (the analog core): the sampling gates (window AND the converter's own PH1/PH2) and the
  switch drivers, C_S and its switches, the OTA (`monitor_ota`, instance `XOTA`), `monitor_bias`,
  C_INT1/2 with their dummies, `monitor_cint_sw`.
The subcircuits they use are in the same file: the logic cells, `monitor_dffr`, `monitor_tg` (lvt
switch), `monitor_tgr` (regular-Vt C_S switch), `monitor_invs` (slow inverter, delays).

## Verification: the sequencer and the analog core apart
Why: the monitor rows used to come from flat transients of the whole cell on a stand-in converter (17 nF
at 10 kHz, 200 Ω switches, its own clock rule), D = 8, with breakpoint trains around every edge: ~1000
CPU-s a CDS run at tt, 79 % of the time points within 2 ns of a phase edge, and the stand-in's FLY1 flat
long before the sampling switch opened, so no bench saw how C_S tracks the real flying cap.

**The sequencer bench, `tb_monitor_seq`** (row `monitor_seq_errors`). The transistor-level `monitor_seq`
alone, PH1/PH2 at the spec's f_sw (ISRC × 3.75e10: 37.5 kHz, 375 kHz, 1.5 MHz), 3/4 duty, 1 ns edges,
reset, then SEL raised inside the first measurement and HOLD inside the second's half B, so every output
moves. CI divides by 8 (`short_plant: monitor_d8`), make signoff by the design's 256. The bench writes
its waveforms; `ceripple/seqref.py` (runner hook `*@ post: monitor_seq`) rebuilds the reference sequence
from the specification's logic (the module's docstring; "Timing" below) on the run's own input edges and
compares qt qa qab qb qa2 ien sl slb_q w and the outputs rsti sa sb sp tr int1 int2 fb P from the reset
release on. An error is a missing edge, an extra edge, a pulse of 0.2 ns or more where the signal should
hold, an edge more than 20 ns after its cause, or a wrong level at the release (pulses under 0.2 ns are
counted as runts and reported). Its synthetic cases (tests/test_seqref.py) plant each kind one step past
its limit and one just inside. It also prints the sequencer's energy: per measurement, per idle converter
cycle, and the gate charge its PH1/PH2 inputs take from the converter's drivers (× VSTORE).

Races it found in the netlist as it was, and their fixes (the reference caught each as an error):
- `w` falls 1.6–2.0 ns after PH1 rises at k+2, so `nand(w, qa, PH1)` pulsed the half-A sample for ~2 ns
  with park off. The half-A window is now `qa and not qa2` (`XSWA`), which ends at the qa2 rise in PH2 of
  k+1. Planted back (derivation `seq_window_race`), the check counts the errors (a planted fault in CI).
- `tr = nor(dta, w)` is fed by two xors that both switch at k+1 (dta falls, w rises) with unequal delays:
  a possible pulse. `tr = xnor(qt, qb)` (`XTRX`/`XTR`) is the same function from two flop outputs that
  never change together.
- `sp = xnor(P, qa2d)` glitched 0.34 ns at each qa2 edge (P and qa2d skewed by their loads), swapping
  the parked plate. sp is now taken by a flop on the gated PH1 edges (`XSPF`, k+1 and k+2), when P and
  qa2d have long settled; reset sets it to 1. With the swap tied off it still alternates, one PH1 later.
- The transfer gate could close while the half-B sampling switch was still on: tr rises at the PH1 rise
  of k+2, a non-overlap and two gate delays after the PH2 fall that ends the half-B sample, about when
  csa's sampling switch opens. The transfer gates now take `pk` (park on) as a third input (`XG1`,
  `XG2`): break-before-make by construction, whatever the delays.
- The sampling gates (`XSH`, `XSL`, `XS`) moved into the core: the instant C_S opens is set by the
  converter's own PH1/PH2 through two gates, never by the sequencer's delays.

Measured (CI form, D = 8, ngspice 45, one thread): 0 errors at tt 27, ss −20 and ff 85 at 1, 10 and 40 µA,
80 edges matched a run; output delays 0.6–2.7 ns (tt), up to 4.7 ns (ss −20); 44–60 CPU-s a run (gear,
the sparse breakpoint train, default tolerances: at reltol 1e-4 / chgtol 1e-18 the same run took 223 CPU-s
with the same verdict). Energy per measurement (D = 8) 0.70 pJ at tt; per idle cycle 24–51 fJ at tt,
0.14–4.8 pJ at ff 85 (leakage: 180–216 nW whatever f_sw, against the 60 nW power row); the phase inputs
take 8.4–9.7 fJ a cycle from the converter's drivers.

**The replayed sequence.** `ceripple/seqref.py` `drive_subckt` writes, for each core-bench run, the
subcircuit `monitor_seq_drive` into the run's folder (runner hook `*@ stimulus: monitor_seq_drive`,
included in the deck): SEQ = 0 holds one PWL source per sequencer output, the reference sequence on the
bench's own clock; SEQ = 1 holds the real `monitor_seq` instead (with breakpoint trains after every CLK
edge). Each replayed edge falls where the flat monitor's does (`REPLAY_TIMING`, per corner): the
converter's phase edges lag CLK by its non-overlap generator (measured on scbc alone: PH1 rises 11.6 / 18.6
/ 7.5 ns and PH2 rises 12.4 / 21.8 / 8.1 ns after the CLK edge, PH1 and PH2 fall 1.1-3.3 ns after it, at
tt 27 / ss −20 / ff 85), and each output lags its phase edge by the sequencer's delay (tb_monitor_seq:
0.6-2.7 ns at tt, 0.9-4.7 at ss, 0.3-1.6 at ff). With the outputs at the CLK edges themselves, the half-B
window sb fell with the PH2 fall it gates (a race the replay made up: the real sb falls 12 ns later at
tt). A corner without measured timing is a one-line error. The core benches instantiate the drive
beside `monitor_core` and the real converter, so the two forms differ in the sequencer only. The replay
knows the planted swap fault: it reads the polarity buffer's line (XPB) of the run's netlist, and a tied
input holds P. Run parameters: FSW, NRESET (converter cycles under reset; the converter settles from the
hand estimate), NMEAS, W0 (cycles from the release to the first qt edge; the replay presets the divider,
as nothing in the core moves before the first measurement; SEQ = 1 waits the real D/2), TXMIN.

**TXMIN: how short the CI form's division may be.** The transfer lasts D/2 − 2 converter cycles. The OTA
has a 5 nA tail and must move C_S × V_FLY1 (~0.66 pF × 0.35 V ≈ 0.23 pC) each half: ≥ 46 µs of slewing,
then linear settling. Measured at tt 27, 10 µA (375 kHz), one measurement, VOS 5 mV (gear for D = 256):

| D | transfer | monitor_gain | cds_residual |
|---|---|---|---|
| 16 | 16 µs | 0.0140 | −4.71 mV |
| 32 | 37 µs | 0.0931 | −3.70 mV |
| 64 | 80 µs | 0.19638 | +0.17 mV |
| 128 | 165 µs | 0.19693 | +0.07 mV |
| 256 | 336 µs | 0.19638 | −0.15 mV |

and at 40 µA (1.5 MHz): D = 32 0.0061, 64 0.0170, 128 0.1360, 256 (the design's, 84 µs) 0.1976 (tt),
0.167 at ss −20: **at 40 µA the design's own division leaves the transfer barely settled** (ss).
The CI form therefore replays the smallest D whose transfer lasts TXMIN = 80 µs (16 at 1 µA, 64 at 10 µA,
the design's 256 at 40 µA; never more than the design's), the full form the design's D everywhere. A test
(tests/test_required.py) holds the CI form to TXMIN ≥ 80 µs and keeps TXMIN out of the full form.

**Numerical accuracy is a condition (CHGTOL).** The step control's charge tolerance, set after every
reset from the row's conditions. Same run as above at D = 64:

| options | cds_residual | monitor_gain | CPU |
|---|---|---|---|
| default (chgtol 1e-14), step ≤ T/30 | +0.170 mV | 0.19638 | 111 s |
| default, step ≤ T/10 | −0.981 mV | 0.19887 | 98 s |
| chgtol 1e-16, trap | +0.029 mV | 0.19662 | 220 s |
| chgtol 1e-16, gear | +0.015 mV | 0.19638 | 403 s |
| chgtol 1e-16, reltol 3e-4 | −0.008 mV | 0.19679 | 428 s |
| VOS −5 mV, default | −0.040 mV | 0.19725 | 114 s |

At reltol 1e-4 / chgtol 1e-16 the run exceeded 600 points a cycle (not finished). The CI form runs the
default (residual within ~0.15 mV of the tight figures, gain within 0.15 %), the full form 1e-16 (within
0.04 mV); the step limit stays T/30.

**The core benches** (`tb_monitor_cds`, `tb_monitor_transfer`): the real `scbc` with the solar source at
the spec's FSW and width-code rule (`derived: *conv_rule`), an ideal 1.2 V store, `monitor_core` on FLY1T/
FLY1B, `monitor_seq_drive`. The converter runs every cycle; no flop is in the deck with SEQ = 0.
- `tb_monitor_cds` (rows cds_residual, monitor_gain; 10 µA): the transient with VOS, then with VOS = 0;
  `cds_residual = (dV(VOS) − dV(0))/(N·g)`, `g = dV(0)/(N·ripple_held)`, where ripple_held is what C_S
  holds after its half-A minus after its half-B sample (read while parked, just before each transfer) in
  the VOS = 0 run: the gain is the integrator's own step, not the sampler's (that is the next row).
- `tb_monitor_transfer` (rows monitor_linearity, monitor_sampling_error): monitor_pdel from the converter's
  own ammeter (the core's supply is not in it); monitor_vint = (VINT1 − VINT2)/N × 1 ms × FSW / D_design;
  monitor_sampling_error at the instant csb's sampling switch opens (smp through mid-rail): the voltage
  across C_S against FLY1's at that instant, as % of FLY1's ripple between the two instants, the worse half.

**Golden cross-check** (tests/test_golden.py, make signoff): the cds bench with SEQ = 1 (the flat monitor:
real sequencer clocked by the real converter) against SEQ = 0, at 1 µA on the D = 16 divider (derivation
`ota_offset_d16`: the transfer, 6 cycles or 160 µs, settles in the fewest cycles; at 10 µA on D = 64 the
flat run exceeded 55 CPU-min), CHGTOL 1e-16, every corner: residual within 0.1 mV, gain within 1 %.
Measured (flat against replay; flat runs 1069-1192 CPU-s, replays 137-172 CPU-s):

| corner | cds_residual flat / replay | monitor_gain flat / replay |
|---|---|---|
| tt 27 | −0.002 / +0.062 mV (Δ 0.064) | 0.19908 / 0.19942 (0.17 %) |
| ss −20 | −0.617 / +0.345 mV (**Δ 0.96, past 0.1**) | 0.18613 / 0.18615 (0.01 %) |
| ff 85 | +0.052 / +0.084 mV (Δ 0.032) | 0.19213 / 0.19238 (0.13 %) |

The gain agrees everywhere; the residual at tt and ff. At ss −20 the residual is not a stable figure of the
design: it follows the instant the half-A sampling window opens. Measured on the replay
(`tests/cases/replay_edge_sensitivity.py CORNER sa SHIFT_NS [lvt]`: the golden pair's replay with the `sa`
output's delay moved, optionally with the C_S sampling switches XSA/XSB2 made low-Vt):

| corner | switch | sa −1 ns | sa as measured | sa +1 ns |
|---|---|---|---|---|
| tt 27 | regular Vt (design) | +0.106 mV | +0.062 mV | +0.046 mV |
| ff 85 | regular Vt (design) | – | +0.084 mV | −0.101 mV |
| ss −20 | regular Vt (design) | −0.748 mV | +0.345 mV | −0.528 mV |
| ss −20 | low Vt (experiment) | −0.034 mV | −0.458 mV | −0.305 mV |

Moving `sa` by 1 ns moves the ss residual by up to 1.1 mV, not monotonically; the flat run's own `sa` edge
(its gate delays at 1 µA) reads −0.617 mV. Mechanism: the window opens a few ns into PH1, while FLY1 is
still slewing after the converter's phase edge. At ss −20 the transmission gate barely conducts with
FLY1T near mid-rail (the same dead zone that gives `monitor_sampling_error` 88 %), so C_S takes its charge
during the first nanoseconds, while the slewing FLY1 passes through the gate's conducting range, and then
hardly follows FLY1 to its settled level: the sample, and with it the difference between the VOS and the
0 runs, depends on where in that slew the window opened. Low-Vt gates cut the spread from 1.09 to
0.42 mV but do not remove it (at −20 °C they conduct weakly at mid-rail too). So the ss disagreement is not
the replay's: the core reads a different residual for a 1 ns different edge whatever drives it. The cure is
a sampling switch that conducts fully over FLY1's whole range (a bootstrapped or boosted gate), whose
sample then no longer depends on when it began (issue 20, which also holds the switch to
`cds_residual`). Until then the golden test fails at ss −20 in make signoff, and the CI form's ss residual
(−0.90 mV at 10 µA, limit 2 mV) carries a ±1 mV uncertainty from the same cause.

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

## Planted offset / fault substitutions (ceripple/faults.py; each regex must match the current netlist)
- `ota_offset`: `XOTA ninv vr out ...` → `XOTA ninv_os vr out ...` + `VOS ninv_os ninv {VOS}` (in
  `monitor_core`). `ota_offset_d64` adds the D = 64 divider (the golden cross-check).
- `ota_offset_noswap`: additionally `XPB qa2 P ...` → `XPB VSTORE P ...` (in `monitor_seq`): C_INT never
  flips, the C_S polarity sp alternates instead (sp = not(P xor qa2d), taken on the gated PH1 edges), so
  the cell still forms V_high − V_low but adds the offset twice per measurement (expected residual 2·VOS).
  The replayed sequence reads the same line (seqref.swap_of), so the core benches see the fault.
- `csample_quarter`: C_S's two sides halved (area / 4) in params.spice.
- `seq_window_race`: the half-A window from w again (`XSWA qa w`), on the D = 8 divider: the sequencer
  check must count errors.

## Bench options
The core benches (SEQ = 0) hold no flop: trap, ngspice's default tolerances but the charge tolerance of
the row (CHGTOL), a step limit of T/30 ("Numerical accuracy is a condition" above). The sequencer bench
and the SEQ = 1 form hold the flops: 1 ns phases (the converter's drivers give them) and a breakpoint train
after each clock edge ("Divider and tolerances"); the sequencer bench integrates with gear. abstol 1e-12,
not 1e-15 ("Sequencer clock gate, abstol"). The chain benches (tb_ceripple_decision, tb_ceripple_power)
still run the flat monitor with `.option chgtol=1e-18 abstol=1e-12 reltol=1e-4` on the stand-in.

## Derivation monitor_d8 (ceripple/faults.py)
Shortens the divider from 8 to 3 stages (D = 256 → 8) on a copy of netlist/ (`monitor_div(3)`; `monitor_div(6)` gives
D = 64). Today it serves the sequencer bench's CI form and the chain benches; the core benches replay the
sequence instead. Substitutions (Python `re`, flags=re.M, each must match):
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

## The divider as drawn: `tb_monitor_div` (row monitor_div_cycles)
The short-form benches that hold the sequencer run `monitor_d8`, which deletes stages XC3..XC7: a fault in
those lines never reaches the simulator there (a stage clocked from the wrong flop halved the design's
measurement and CI stayed green). This row counts the divider the design holds, every stage of it.

- **Derivation `monitor_qt_cone`** (ceripple/faults.py): `monitor_seq` reduced to the fan-in cone of qt,
  found on the netlist's connections (an instance is kept when one of the nets it can drive, a port on a
  transistor's drain or source, feeds a kept instance). On the design: XRB, XRI, XC0..XC7, XQT, as drawn;
  the phase sequencer, which qt feeds but which does not feed qt, goes. On a damaged netlist the cone
  follows the damage (XC5 clocked from c3b: XC5 kept, XC4 no longer in it). The cone costs a third of the
  whole sequencer (at tt without the breakpoint train: 94 against ~350 CPU-s for the same cycles).
- **Run**: ideal PH1/PH2 at 1.5 MHz, reset 2 cycles, D + 4 cycles, the sparse breakpoint train after PH1's edges (without it ff 85 miscounted); qt sampled mid-cycle; halves A
  and B are the PH1 rises from the reset release to qt's first edge and from it to the second, the figure
  their sum; limits 2^DIV_LOG2 ∓ 0.5, a count of whole cycles (tests/test_monitor_divider.py holds them to params.spice). An
  edge the run does not reach leaves a lower bound past D. Validity gate: the halves differ by at most 1.
- **Measured** (2026-12-18): design 128 + 128 = 256 cycles at tt 27, ss −20 and ff 85 (~155 CPU-s a corner); the shared case c-divider-stage (XC5
  clocked from stage 3) 64 + 64 = 128; stage 6 fed its own Q (stuck) 258 + 0, a lower bound (the run's length).
- **Cross-check by another method** (tests/test_monitor_divider.py, make test): the same cone written as a
  Verilog netlist of logic models of its two cells and run in Icarus (event-driven), counted the same way:
  the same halves to the cycle on the design and on the stuck stage.
- What it does not cover: the power those stages draw (monitor_power's CI form runs D = 8; make signoff
  runs D = 256) and the sequencer's timing at the extreme corners (tb_monitor_seq, D = 8).

## History: the stand-in benches (retired with the split)
Until the sequencer and the core were verified apart, tb_monitor_cds and tb_monitor_transfer ran the flat
monitor on a stand-in converter. What they measured is kept here as a record; none of it is a figure of
today's design (the netlist changed: see "Races it found").
### the stand-in tb_monitor_cds (row cds_residual, plant ota_offset; run with the d8 derivation stacked)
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
### the stand-in tb_monitor_transfer (row monitor_linearity; run with the d8 derivation)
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

## History: the CI form of the stand-in tb_monitor_cds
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

## History: measured numbers, sequence-checked (stand-in benches; ngspice 45, sky130A, schematic, D = 8; netlist before the sequencer clock gate)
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

## History: measured numbers before the sequence check (stand-in benches; ngspice 45, sky130A, tt 27 °C; schematic; D = 8 via the d8 substitutions)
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

## Measured on the real converter (CI form: one measurement, TXMIN 80 us, CHGTOL 1e-14)
| row | tt 27 | ss −20 | ff 85 |
|---|---|---|---|
| monitor_seq_errors (1/10/40 µA, D = 8) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| cds_residual (10 µA, VOS +5 mV) | +0.067 mV | −0.899 mV | −0.024 mV |
| monitor_gain (10 µA) | 0.1971 | 0.1748 | 0.2006 |
| monitor_sampling_error, worse half, 1 / 10 / 40 µA | +16.7 / +34.6 / −24.2 % | −29.6 / −36.5 / −88.3 % | +1.6 / +33.8 / +20.4 % |
| monitor_linearity (1/10/40 µA) | 7.64 %FS | 4.24 %FS | 3.41 %FS |

(The replay at each corner's timing, REPLAY_TIMING; with every output at the CLK edges the same runs read
cds_residual +0.167 / −0.985 / −0.035 mV and linearity 7.45 / 3.04 / 3.41 %FS.) Half A (C_S across FLY1
during PH1, FLY1T ≈ V_IN ≈ 0.3 V) tracks within 0.4 % at 1 and 10 µA and 1.8–3.6 % at 40 µA (−7.8 % in the
full form at ss −20); half B (FLY1T at 0.55–0.70 V) does not: the regular-Vt transmission gate of
`monitor_tgr` has a dead zone near mid-rail on a 1.2 V supply, C_S stops following FLY1 as it falls through
PH2, and the sampled ripple is off by −88 to +35 %. That error, not the integrator, fails the linearity.
Planted faults on the core bench (tt, CI form): C_S/4 reads a gain of 0.0512 against 0.1970 (0.26x, must
fall 3x); the swap tied off reads +9.62 mV (2·VOS = 10 mV expected, limit 2 mV).

Full form, the design's D = 256 at CHGTOL 1e-16: tt 10 µA two measurements, cds_residual +0.064 mV and
gain 0.1959 (1527 CPU-s); ss −20 40 µA transfer, sampling error −88.6 % and gain 0.167 (497 CPU-s).

CPU per run (one thread, 6 runs sharing 8 cores): sequencer 44–60 s; cds 10 µA D = 64 ~100 s (two
transients of 81 cycles; 161–214 s at D = 128); transfer 31–33 s at 1 µA (D = 16), 109–142 s at 10 µA
(D = 128), 189–231 s at 40 µA (D = 256). Before: the flat stand-in CDS run 574–686 s a corner (gear, sparse
train), the transfer 13–21 min at tt and unfinished at ss/ff in 30 min.

## Open
- **The sampling switch (issue 20).** Half B's dead zone (above): a bootstrapped or boosted-gate switch,
  or a topology that never passes mid-rail; then the linearity and the decision again.
- **Settling at 40 µA.** The design's D = 256 gives an 84 µs transfer at 1.5 MHz; the gain reads 0.1976
  at tt but 0.167 at ss −20 (0.1845 at 10 µA): the 5 nA OTA slews C_S × V_FLY1 in about that time. A
  programmable division (issue 20) that keeps the measurement near 1 kHz gives ~500 µs.
- **The sequencer's leakage at ff 85**: 180–216 nW whatever f_sw (tb_monitor_seq's idle-cycle energy),
  three times the 60 nW power row by itself. Smaller or longer logic devices, or fewer of them (issue 20).
- **OTA DC gain is only ~47** (tt, output 0.43–0.55 V): e = ninv − VR differs between the halves by
  Δout/A; it shows as a few % of gain deficit and does not affect cds_residual. Fix: cascode or
  gain-boosted output.
- **The CDS residual at ss −20 depends on ns-level edge placement** (the golden cross-check above): up to
  1.1 mV for a 1 ns move of the half-A window's opening, against < 0.2 mV at tt and ff. Cause: the
  regular-Vt sampling gate barely conducts at mid-rail at −20 °C, so C_S takes its charge while FLY1 is
  still slewing after the phase edge. Cure: the full-range sampling switch of issue 20.
- **The extracted view**: the flat extraction does not hold the core apart, so the core benches run on the
  schematic only (spec/unmet.yaml, monitor/pex).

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
