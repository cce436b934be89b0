# The one list of what is not yet met or not yet built (ceripple/unmet.py reads it; `make unmet` prints
# it). make test and make signoff print it at their end, with its length by kind. The checker
# (ceripple/check.py):
#   - a row x corner that FAILs, errors or is NOT MEASURED, or an item of the spec's inventory that this
#     run does not show built, and is not here, fails CI;
#   - an entry that now PASSes (is built) fails CI until it is removed: the list only shrinks when the
#     design improves;
#   - make signoff (the full form) fails, and make release refuses to tag, while it holds an entry short of
#     three recorded attempts and an analysis.
# Entry (kind: row, the default): row, corners (and conditions where narrower than the row's), measured
# (the value last measured in the row's unit, or NOT MEASURED). Entry of kind view | bench | fault |
# feature: item (as the spec's inventory names it), measured: NOT BUILT. Both: reason (one line),
# closes_by (the change expected to close it); optionally attempts: [{commit, change, figure}] and
# analysis: "docs/hand_analysis.md §N" (the section showing the figure out of reach).
# ci: false = not run (built) by make test at all; only for a run that does not fit the 60 min / 2 core
# budget even made cheaper, with its CPU cost in `cost` (make signoff runs it).
# A row entry covers only the corners and conditions it lists (the row's other conditions at that corner
# must pass on their own). Its `measured` is a bound: this run's figure further past the limit than it by
# more than 1 % fails CI, and so does a listed figure that stops being measured (an error); a better
# figure stays unmet and the checker prints the number to write here.
unmet:
  - row: monitor_power
    corners: [tt/27]
    measured: 238
    reason: "CI form (tb_ceripple_power on the monitor_d8 derivation, an upper bound: D = 8 repeats every per-measurement event 32x as often as the design's D = 256), 40 uA, 1.5 MHz: 238 nW against 60; the D = 8 sampling, transfer and sequencer events at 1.5 MHz are most of it (38.1 nW at 1 uA); the design's D = 256 is run by make signoff only"
    closes_by: "the programmable division and a sampling switch that passes the whole ripple, the monitor's power read at D = 256 in CI (docs/hand_analysis.md section 9)"

  - row: monitor_power
    corners: [ss/-20]
    measured: 195
    reason: "CI form, as at tt: 195 nW at 40 uA, 1.5 MHz (D = 8, an upper bound of the design's power)"
    closes_by: "as monitor_power at tt/27"

  - row: monitor_power
    corners: [ff/85]
    measured: 781
    reason: "CI form, as at tt: 781 nW at 40 uA (D = 8); at ff 85 the sequencer's regular-Vt logic leaks 180-216 nW whatever f_sw (tb_monitor_seq), which no division removes"
    closes_by: "a sequencer that does not leak its static draw at ff 85 (longer or stacked logic devices), then the programmable division"

  - row: mppt_overhead
    corners: [tt/27]
    measured: 43.2
    reason: "tb_ceripple_power on D = 8 (an upper bound of the monitor's power; run through ceripple run, 2026-12-18, the comparator's latch decided before the window), 1 uA, 37.5 kHz: the monitor and comparator take 38.1 nW against 88.4 nW delivered"
    closes_by: "as monitor_power: the monitor's power at D = 256 with the programmable division"
    ci: false
    cost: "~270 CPU-s a run (the chain bench at 1 uA, 32 cycles on D = 8), 3 corners: beside monitor_power's three runs, the top-level runs and the shared cases it would take CI past 60 min on 2 cores (a clean-clone .ci/run on 2 cores, 2026-12-17: unit tests 12.4 min, then ~5400 CPU-s of benches with it)"

  - row: mppt_overhead
    corners: [ss/-20]
    measured: 35.3
    reason: "as at tt/27 (D = 8, 2026-12-18): 30.7 nW against 87.0 nW delivered at 1 uA"
    closes_by: "as mppt_overhead at tt/27"
    ci: false
    cost: "~270 CPU-s a run (the chain bench at 1 uA, 32 cycles on D = 8), 3 corners: beside monitor_power's three runs, the top-level runs and the shared cases it would take CI past 60 min on 2 cores (a clean-clone .ci/run on 2 cores, 2026-12-17: unit tests 12.4 min, then ~5400 CPU-s of benches with it)"

  - row: mppt_overhead
    corners: [ff/85]
    measured: 332
    reason: "as at tt/27 (D = 8, 2026-12-18): 270 nW against 81.2 nW delivered at 1 uA; of it the sequencer's regular-Vt logic leaks 180-216 nW at ff 85 whatever f_sw (tb_monitor_seq), the rest is the D = 8 events. (The 867 % listed before counted the comparator's output latch held at its symmetric point by the operating point until the window's FIRE, ~430 nW that no running circuit draws; the bench now decides once before the window and refuses a window that opens on an undecided latch)"
    closes_by: "as monitor_power at ff/85: the sequencer's leakage"
    ci: false
    cost: "~270 CPU-s a run (the chain bench at 1 uA, 32 cycles on D = 8), 3 corners: beside monitor_power's three runs, the top-level runs and the shared cases it would take CI past 60 min on 2 cores (a clean-clone .ci/run on 2 cores, 2026-12-17: unit tests 12.4 min, then ~5400 CPU-s of benches with it)"

  - row: decision_ok
    corners: [tt/27, ss/-20, ff/85]
    measured: NOT MEASURED
    reason: "one decision run is ~50 stand-in cycles of the monitor with edge trains (3253 s complete at tt, shared machine); by hand at 1 uA tt it decided wrong (+0.37 mV against the 1 mV adverse offset, N = 2)"
    closes_by: "issue 21 (N from the operating table, comparator offset cancelled, real converter settings), on the analog core with the replayed sequence (tb_monitor_cds's way)"
    ci: false
    cost: "~55 CPU-min a run, 2 orders x 3 corners"

  - row: decision_delta
    corners: [tt/27, ss/-20, ff/85]
    measured: NOT MEASURED
    reason: "same decision bench as decision_ok (tb_ceripple_decision)"
    closes_by: "issue 21, as decision_ok"
    ci: false
    cost: "~55 CPU-min a run, 2 orders x 3 corners"

  - row: decision_dmin
    corners: [tt/27, ss/-20, ff/85]
    measured: NOT MEASURED
    reason: "same decision bench as decision_ok (tb_ceripple_decision); the figure now divides by the measured power difference, not the target"
    closes_by: "issue 21, as decision_ok"
    ci: false
    cost: "~55 CPU-min a run, 2 orders x 3 corners"

  - row: monitor_linearity
    corners: [tt/27, ss/-20, ff/85]
    measured: 7.64
    reason: "the analog core on the real converter (CI form, 1/10/40 uA): 7.64 %FS at tt, 4.24 at ss -20, 3.41 at ff 85; the C_S sampling switch does not track FLY1 in half B (monitor_sampling_error), so the integrated ripple is off by -88..+35 % and the step per measurement does not follow the delivered power"
    closes_by: "issue 20: a sampling switch that passes the whole ripple (bootstrapped or boosted gate), then the linearity again"

  - row: monitor_sampling_error
    corners: [tt/27, ss/-20, ff/85]
    measured: 88.3
    reason: "half B (C_S across FLY1 during PH2, FLY1T at 0.55-0.70 V) through the regular-Vt transmission gate: C_S stops following FLY1 near mid-rail; CI form, worse half: tt +16.7/+34.6/-24.2 %, ss -29.6/-36.5/-88.3 %, ff +1.6/+33.8/+20.4 % of the ripple at 1/10/40 uA; half A within 8 %"
    closes_by: "issue 20: a sampling switch that passes the whole ripple at 1-40 uA, tt/ss/ff"

  - row: comparator_undecided
    corners: [tt/27]
    conditions: {VCM: [0.9]}
    measured: NOT MEASURED
    reason: "the run is an error: the offset search reads 1.5-1.6 mV without mismatch, and the delay decisions at +-1 mV about that offset never toggle DOUT, so the bench's delay measurement finds no edge (printed empty and dropped before the runner refused undefined figures)"
    closes_by: "the comparator's delay decisions resolved at the searched offset (its offset by a second method, issue 29), or the delay taken with a larger overdrive and said so"

  - row: comparator_undecided
    corners: [ff/85]
    conditions: {VCM: [0.3]}
    measured: NOT MEASURED
    reason: "as at tt VCM 0.9: the delay decisions at +-1 mV about the searched offset (1.5-1.6 mV without mismatch) never toggle DOUT, and the run is an error"
    closes_by: "as the tt/27 VCM 0.9 entry"

  - row: coldstart_time
    corners: [tt/27, ss/-20, ff/85]
    measured: 1000
    reason: "from a source held at 0.30 V the empty 1 nF store does not reach 1.0 V in 20 ms at any corner (TRAMP 10 us): 0.355 V at tt, 0.016 V at ss (the ring does not start), 0.245 V at ff; coldstart_time reads 1 s when not reached (CI's 4 ms window: 0.0745 V at tt)"
    closes_by: "issue 18: the cold-start redesign, from a real 0.30 V source at every corner (ring and pump sized for ss and ff)"

  - row: area
    corners: [tt/27]
    measured: 0.437
    reason: "the drawn top (layout/ceripple.tcl, 700 x 624 um): the four cells (scbc 0.118, monitor 0.080, coldstart 0.072, comparator 0.012 mm2, 0.282 mm2 together) placed with routing channels between them and scbc raised to line up its flying-cap ports with the monitor's, leaving empty area below it"
    closes_by: "issue 23: a dense floorplan of the whole block (dense monitor and comparator, cap_mim_m3_2 over logic)"

  # ------------------------------------------------------------------ views not built
  - kind: view
    item: coldstart/pex
    measured: NOT BUILT
    reason: "extracted in CI (C and coupling, 374 C); no coldstart row runs on the extracted view in make test (the 4-20 ms start-up transients)"
    closes_by: "the cold-start redesign's rows on the extracted view (issue 18), in CI with the main job's budget (issue 31)"
    ci: false
    cost: "make signoff runs them: 6 start-up runs and 6 handover runs"

  - kind: view
    item: ceripple/pex
    measured: NOT BUILT
    reason: "the top is laid out, DRC and LVS clean in CI, but not extracted: no PEX of the hierarchy and no post-PEX spine run of the whole block yet"
    closes_by: "issue 19: the top's PEX and the spine check on the extracted small-form block"

  - kind: view
    item: ceripple/model
    measured: NOT BUILT
    reason: "no behavioural model of the block's pins (DOUT against the two integrated energies, CSDONE, the pin currents): the block is handed over with its layout, LEF and datasheet only"
    closes_by: "a behavioural model of the pins (views/), and a row that runs it beside tb_ceripple_block and compares DOUT, the slope and the currents"

  - kind: view
    item: monitor/pex
    measured: NOT BUILT
    reason: "extracted as one flat cell; the monitor rows run the analog core (monitor_core) on the replayed sequence, which the flat extraction does not hold apart"
    closes_by: "the core extracted apart (or the flat extracted cell in the core benches' SEQ = 1 form) with the whole-block layout (issue 19)"
    ci: false
    cost: "extracted-view runs of every row of the cell, make signoff only"

  - kind: view
    item: comparator/pex
    measured: NOT BUILT
    reason: "extracted; no comparator row is measured on the extracted view in make test"
    closes_by: "make signoff runs the rows on the extracted view; post-layout rows in CI with the layout gates (issue 30)"
    ci: false
    cost: "extracted-view runs of every row of the cell, make signoff only"

  # the converter on its extracted layout (the C + coupling view, at the rule's operating point; make test)
  - row: scbc_eff_conv
    view: pex
    corners: [tt/27]
    measured: 43.2
    reason: "extracted: 56.7 % at 10 uA, 43.2 % at 40 uA against the schematic's 79.0 / 68.0 % (devices alone 77.4 / 65.9 %): the logic and gate wiring (0.79 pF), the pump nodes (0.29 pF) and the MiM bottom plates switched every cycle cost ~22 points (docs/cells/scbc.md, Layout)"
    closes_by: "issue 23: the power stage drawn as tiles beside the cap array (drivers abutting their switches, logic in abutted cells, short pump)"

  - row: scbc_eff_e2e
    view: pex
    corners: [tt/27]
    measured: 38.0
    reason: "same extracted runs as scbc_eff_conv: 52.6 % at 10 uA, 38.0 % at 40 uA"
    closes_by: "issue 23, as scbc_eff_conv on the extracted view"

  - row: scbc_eff_e2e_low
    view: pex
    corners: [tt/27]
    measured: 23.3
    reason: "extracted at 1 uA (37.5 kHz, code 1): 23.3 % (conversion 40.7 %), the same wiring losses against a tenth of the power"
    closes_by: "issue 23, as scbc_eff_conv on the extracted view"

  - row: coldstart_time
    view: pex
    corners: [tt/27, ss/-20, ff/85]
    measured: NOT MEASURED
    reason: "the extracted cold-start cell has not been simulated yet (laid out this revision); the schematic itself does not start from 0.30 V"
    closes_by: "issue 18: the cold-start redesign, its rows on the schematic and the extracted view"
    ci: false
    cost: "make signoff only (extracted start-up and handover transients)"

  - row: coldstart_iq_store
    view: pex
    corners: [ff/85, tt/27, ss/-20]
    measured: NOT MEASURED
    reason: "the extracted cold-start cell has not been simulated yet (laid out this revision); the schematic itself does not start from 0.30 V"
    closes_by: "issue 18: the cold-start redesign, its rows on the schematic and the extracted view"
    ci: false
    cost: "make signoff only (extracted start-up and handover transients)"

  - row: coldstart_iq_vin
    view: pex
    corners: [ff/85, tt/27, ss/-20]
    measured: NOT MEASURED
    reason: "the extracted cold-start cell has not been simulated yet (laid out this revision); the schematic itself does not start from 0.30 V"
    closes_by: "issue 18: the cold-start redesign, its rows on the schematic and the extracted view"
    ci: false
    cost: "make signoff only (extracted start-up and handover transients)"

  # ------------------------------------------------------------------ benches not run by a row
  - kind: bench
    item: tb_ceripple_decision
    measured: NOT BUILT
    reason: "its rows (decision_*) are on the list for their CI cost"
    closes_by: "the 3 % decision through the real chain (issue 21)"
    ci: false
    cost: "~55 CPU-min a run, 2 orders x 3 corners"

  - kind: bench
    item: tb_monitor_noise
    measured: NOT BUILT
    reason: "no spec row runs the .noise bench that sizes the transient-noise sources"
    closes_by: "a row that holds the transient-noise sources to the .noise bench (issue 21)"

  # ------------------------------------------------------------------ planted faults not built
  - kind: fault
    item: csample_quarter
    measured: NOT BUILT
    reason: "C_S/4 is shown on a proxy (the integrator gain falls to 0.24x), not on the 3 % decision"
    closes_by: "the decision bench in CI on the real chain (issue 21)"

  - kind: fault
    item: natives_replaced
    measured: NOT BUILT
    reason: "shown only on a proxy: from the source held at 0.30 V the store at the end of the window falls from 0.0745 V to 0.0012 V (tt, 4 ms), but the real design does not reach 1.0 V either, so 'cold start must fail' cannot yet be shown against a design that starts"
    closes_by: "cold start from a real 0.30 V source at every corner (issue 18)"

  - kind: fault
    item: net_shorted
    measured: NOT BUILT
    reason: "no layout fault shorts two nets"
    closes_by: "the layout gates: two nets shorted must fail LVS (issue 30)"

  # ------------------------------------------------------------------ next-release features
  - kind: feature
    item: ratio_1_3_1_5
    measured: NOT BUILT
    reason: "the converter has one fixed 1:4 ratio"
    closes_by: "selectable 1:3 and 1:5 ratios in scbc, with their efficiency row"

  - kind: feature
    item: gate_drive_knob
    measured: NOT BUILT
    reason: "the switch drivers swing the full 1.2 V store only"
    closes_by: "a gate-drive amplitude knob in scbc, with its row"

  - kind: feature
    item: hill_climb_cosim
    measured: NOT BUILT
    reason: "no controller: the benches drive the monitor and comparator by hand"
    closes_by: "a Verilog hill-climbing controller co-simulated through ngspice d_cosim, with its tracking row"

  - kind: feature
    item: canary_cell
    measured: NOT BUILT
    reason: "no fractional-V_OC canary cell"
    closes_by: "a canary cell and its V_OC-fraction row"
