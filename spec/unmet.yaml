# The one list of figures not yet met (ceripple/unmet.py reads it; `make unmet` prints it).
# make test and make signoff print it at their end. The checker (ceripple/check.py):
#   - a row x corner that FAILs, errors or is NOT MEASURED and is not here fails CI;
#   - a row x corner here that now PASSes fails CI until its entry is removed: the list only shrinks
#     when the circuit improves;
#   - make signoff (the full form) fails, and make release refuses to tag, while it holds an entry.
# Entry: row, corners (and conditions where narrower than the row's), measured (the value last measured
# in the row's unit, or NOT MEASURED), reason (one line), closes_by (the change expected to close it).
# ci: false = not run by make test at all; only for a run that does not fit the 60 min / 2 core budget
# even made cheaper, with its CPU cost in `cost` (make signoff runs it).
unmet:
  - row: monitor_power
    corners: [tt/27, ff/85, ss/-20]
    measured: NOT MEASURED
    reason: "the chain run (real scbc + monitor at D = 256, 280 converter cycles with the monitor's edge breakpoint trains) did not finish in 5000 s; D = 8 derivations bound it at 37.9/106/239 nW at 1/10/40 uA (docs/hand_analysis.md section 9)"
    closes_by: "issue 20 (programmable division, sampling switch, <= 60 nW) and issue 15 (monitor benches on replayed sequencer timing, 4.4x cheaper)"
    ci: false
    cost: "> 83 CPU-min a run (5000 s, unfinished), 3 corners"

  - row: mppt_overhead
    corners: [tt/27, ff/85, ss/-20]
    measured: NOT MEASURED
    reason: "same chain bench as monitor_power (tb_ceripple_power), which did not finish in 5000 s"
    closes_by: "issue 20 and issue 15, as monitor_power"
    ci: false
    cost: "> 83 CPU-min a run (5000 s, unfinished), 3 corners"

  - row: decision_ok
    corners: [tt/27, ss/-20, ff/85]
    measured: NOT MEASURED
    reason: "one decision run is ~50 stand-in cycles of the monitor with edge trains (3253 s complete at tt, shared machine); by hand at 1 uA tt it decided wrong (+0.37 mV against the 1 mV adverse offset, N = 2)"
    closes_by: "issue 21 (N from the operating table, comparator offset cancelled, real converter settings) on issue 15's cheaper monitor benches"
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
    reason: "same decision bench as decision_ok (tb_ceripple_decision); the row also divides by the target delta, not the measured one (issue 17)"
    closes_by: "issue 21, as decision_ok; issue 17 for the figure's definition"
    ci: false
    cost: "~55 CPU-min a run, 2 orders x 3 corners"

  - row: monitor_linearity
    corners: [tt/27, ss/-20, ff/85]
    measured: NOT MEASURED
    reason: "one transfer run is a 33-cycle transient of the whole monitor with its edge breakpoint trains (~13-21 CPU-min at tt, ss/ff did not finish in 30 min); session 11 read 0.35 %FS at tt on the netlist before the sequencer clock gate"
    closes_by: "issue 15: the monitor's analog core on replayed sequencer timing (4.4x cheaper), then NMEAS/NRESET short form as in tb_monitor_cds"
    ci: false
    cost: "~15 CPU-min a run, 3 currents x 3 corners"

  - row: cds_residual
    corners: [ss/-20, ff/85]
    measured: 0.713
    reason: "passes (ss -0.713 mV, ff -0.0142 mV, gear, 1 measurement after 4 reset cycles) but its two runs add ~24 CPU-min: a clean-clone CI on 2 cores took 44:27 with them (and its monitor runs were 20 % slower on another core pair), 33:52 without; kept off to hold CI 20 % under its 60-min limit"
    closes_by: "issue 15: the monitor's analog core on replayed sequencer timing (233 against 1034 CPU-s a run)"
    ci: false
    cost: "10-12 CPU-min a run (gear, sparse train), 25-48 with the trapezoidal rule"

  - row: monitor_gain
    corners: [ss/-20, ff/85]
    measured: 0.1837
    reason: "passes (gain ss 0.2335, ff 0.1837 per measurement, floor 0.1) in the same runs as cds_residual ss/ff, kept off CI for the same budget"
    closes_by: "issue 15, as cds_residual"
    ci: false
    cost: "the cds_residual run (10-12 CPU-min)"

  - row: coldstart_time
    corners: [ff/85]
    conditions: {TRAMP: [10e-6]}
    measured: 1000
    reason: "the ring at ff 85 does not bring the empty 1 nF store to 1.0 V in the 20 ms window: 0.70 V at 20 ms (coldstart_time reads 1 s when not reached)"
    closes_by: "issue 18: cold start from a real 0.30 V source at every corner (ring and pump sized for ff 85)"
    ci: false
    cost: "17 CPU-min a run (the whole 20 ms window)"

  - row: area
    corners: [tt/27]
    measured: 0.178
    reason: "drawn monitor (0.070 mm2) and comparator bounding boxes plus netlist estimates for scbc and coldstart exceed 0.12 mm2"
    closes_by: "issue 23: a dense floorplan of the whole block (dense monitor and comparator, cap_mim_m3_2 over logic)"
