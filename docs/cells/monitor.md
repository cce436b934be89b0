# monitor: ripple-sensing energy monitor (status: NOT WORKING YET, in debug)

`.subckt monitor VSTORE VSS IBIAS_MON PH1 PH2 FLY1T FLY1B RST SEL HOLD VINT1 VINT2` in
`netlist/monitor.spice`. The subcircuits it uses are in the same file: `monitor_ota` (the amplifier,
instance `XOTA`), `monitor_bias`, the logic cells, `monitor_dffr`, `monitor_tg` and `monitor_cint_sw`.

## Status at hand-off (honest)
- Logic sequencing **works** when the bench uses the options below. The check was a debug copy
  with a 3-stage divider (D = 8), an ideal FLY1 stimulus and 20 kHz.
- The analog transfer **does not work yet**. In half B (V_low, FLY1T ≈ 0.72 V) the transfer starts,
  ninv jumps to ≈0.82 V, the OTA output rails at 0 V and stays there, and the integrated value is
  wrong. The debug run (ripple 30 mV, N = 4) gave VINT1−VINT2 = 0.27 V; the expected value is
  4·0.2·0.03 = 0.024 V. C_S's bottom plate (csb) also dips to −0.23 V at the start of each
  transfer: the plate floats while the top plate is connected. That forward-biases the nfet
  junctions and leaks charge. Suspected causes, in order:
  1. The TA/TB transfer switches do not connect both plates at the same instant.
  2. The OTA cannot absorb the common-mode step of the C_S plates at transfer start (the output
     swing needed is ~0.3 V beyond the rail).
  - Fix to try next: pre-connect the b plate to VR one gate delay *before* the a plate reaches
    ninv. Alternatively, precharge C_S's b plate to VR before the a plate.
- **No transfer table, no CDS residual and no corner figures exist.** The full-length bench
  (D = 256, ~2300 converter cycles) was never completed. One run with the old logic ran more than
  5 minutes and I killed it. At the options below, 50 cycles take ~5 min, so a D = 256 run would
  take hours. That is not usable as is; see "Run time".

## Architecture (as drawn)
- Measurement = D = 2^8 PH1 cycles, in two halves set by the top divider bit `qt`:
  - half A: C_S is connected across FLY1 during PH1 of one cycle, opens at the PH1 fall (V_high),
    then is transferred into the integrator.
  - half B: the same for V_low, with C_S across FLY1 during PH2.
- Transfer: C_S plate a → ninv, plate b → VR. The integration cap is flipped between the halves
  (P), so Q_X += C_S(V_high − V_os) − C_S(V_low − V_os) = C_S·ΔV. The offset cancels inside every
  measurement. Gain is C_S/C_INT = 0.203 per measurement (C_S 0.659 pF, C_INT 3.25 pF, measured
  in tb_monitor_noise).
- HOLD and SEL are latched only at a measurement boundary (the qa2 rise). A measurement is never
  cut in half.
- Readout: when held, the Y plate of C_INTk is on VR and the X plate is VINTk, so
  VINTk − VR = Q_k/C_INT. The offset does not appear in the readout.
- RST (asynchronous): both plates of both caps go to VR, the OTA is in unity feedback, and the
  divider resets to the "half B" state. The first full measurement after release therefore starts
  with a V_high sample.
- VR: the nfet source follower (~0.52 V tt) pulls up fast. C_S's b plate always pulls VR down
  (FLY1B ≤ VR), and a plain diode reference was dragged to 0 V in the first try.
- OTA: 5T, PMOS lvt input 8/2, nfet lvt loads 1/8, 5 nA tail mirrored from IBIAS_MON. The pin has
  a diode-connected nfet_01v8_lvt 1/4.
- DIV_LOG2 is **structural** (8 stages XC0..XC7 plus the XQT tap). ngspice 45's `.if` breaks the
  kit library's parameter evaluation: any `.if` in an included file gives "Undefined parameter
  [rrdl] …" fatal errors. So the stage count cannot follow the parameter.

## Timing (cycle k = the PH1 rise where qt toggles)
```
PH1 edge:    k          k+1                    k+2 ...              k+D/2
qt:     ----X------------------------------------------------------X----
qa:     ----------------X-------------------------------------------------   (1 PH1 later)
qb:     -----------------------------X------------------------------------   (2 PH1 later)
qa2 / P:         (PH2 of k+1) X-----------------------------------------------
W=qa^qb:________________/‾‾‾‾‾‾‾‾‾‾‾‾\____________________________________
sample:         half A: PH1 of k+1 | half B: PH2 of k+1  (C_S across FLY1)
C_INT:   connected ...|  floats (flip at qa2) |  connected ...
FB:                    PH2 of k+1 only (OTA unity while C_INT floats)
transfer T:  on ...|off (k .. k+2)           |on  ...................|off
```

## Planted offset / fault substitutions (text replacement on a copy of netlist/monitor.spice)
- Offset VOS at the amplifier's inverting input (`plant: ota_offset`). Replace the line
  `XOTA ninv vr out vbp VSTORE VSS monitor_ota` with:
  ```
  XOTA ninv_os vr out vbp VSTORE VSS monitor_ota
  VOS ninv_os ninv {VOS}
  ```
  A hand check on a copy in /tmp was **not done**; the cell does not integrate correctly yet.
- CDS swap tied off ("no swap"). Replace `XPB qa2 P VSTORE VSS monitor_buf` with
  `XPB VSTORE P VSTORE VSS monitor_buf`.
  - C_INT then never flips. The C_S transfer polarity, sp = P xnor qa, alternates instead, so the
    circuit still forms V_high − V_low.
  - The offset is then not cancelled: −2·C_S·V_os per measurement, i.e. 2 mV at the output per
    measurement for 5 mV. Expected, not simulated.

## Bench options (binding for every bench that instances `monitor`, including top level)
`.option chgtol=1e-18 abstol=1e-15 reltol=1e-4`.

- **Without these options the divider miscounts.** With the default chgtol = 1e-14 C, which is
  above the charge of a min-size logic node, ngspice lets a latch flip to its other state inside
  one large step.
- What I tested (counter-error counts over 30 cycles, 50 µs period):
  - Errors at defaults, with method=gear, trtol 0.1–1, bypass=0, klu, pivtol, noopiter, and with
    tighter tmax. Smaller tmax gave *more* errors.
  - A 3-stage ripple counter: 0 errors at chgtol=1e-18.
  - A synchronous counter: 0 errors at chgtol=1e-20 trtol=1, and at
    chgtol=1e-18 abstol=1e-15 reltol=1e-4.
  - The full cell (D = 8 copy): correct only with chgtol=1e-18 abstol=1e-15 reltol=1e-4.
- The same hazard applies to any ngspice bench with static logic at µs–ms periods. The
  comparator's and scbc's logic benches may be affected.

## Measured numbers (ngspice 45, sky130A)
| bench | corner | figure | value | run time |
|---|---|---|---|---|
| tb_monitor_noise | tt 27 °C | monitor_ota_vn: OTA input-referred, unity feedback at VR, 1 Hz–100 kHz | 322 µV rms | 3.1 s |
| tb_monitor_noise | tt 27 °C | monitor_ktc: sqrt(4kT/C_S + kT·C_INT/C_S²), per measurement, input-referred | 237 µV rms | (same run) |
| tb_monitor_noise | tt 27 °C | VR operating point | 0.516 V | (same run) |
| tb_monitor_noise | tt 27 °C | C_S / C_INT (AC-measured, kit model) | 0.659 pF / 3.248 pF | (same run) |

- monitor_ktc uses kT at 300 K whatever the corner temperature is.
- The 322 µV is integrated over the whole band. The CDS removes its 1/f part below
  ~FSW/D, so this is an upper bound, not the per-sample noise.

Not measured yet: the transfer table (tt, ss −20 °C, ff 85 °C), monitor_cds_residual and
monitor_cds_residual_noswap.

## Run time
- tb_monitor_noise: 3 s.
- tb_monitor_transfer (stand-in converter, D = 256, N = 8): not finished.
- Debug copy (D = 8, 50 cycles, ideal FLY1 source), default options: 30–55 s; with the required
  options: ~5 min.
- Consequences:
  - The D = 256 transfer bench needs either a bench-selectable shorter divider, or a cheaper
    logic model strategy.
  - A shorter divider needs `.if`, which is broken with the kit library. A second netlist view
    would be the lead's call.
