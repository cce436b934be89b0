# ceripple specification table (CACE-shaped). The one place limits live.
# Frozen at milestone 1; every limit equals the required figure or carries a written revision in
# docs/hand_analysis.md ("Limits" section). `required:` is the requirement's own words (null for a row
# the design adds, marked added: true).
# Units: `spec` values are in the row's `unit`; benches print SI and `scale` converts.
name: ceripple
description: SKY130 solar harvester with 1:4 SC boost and ripple-sensing MPPT
pdk: sky130A

# A row's verdict is the checker's (ceripple/check.py) against the one list of figures not yet met,
# spec/unmet.yaml: make test runs every row at every corner below in its short form (`short:`
# conditions, `short_seeds`, `short_plant`), make signoff in full; what fails is on that list, and so is
# what does not fit CI (`ci: false`: those row x corners are not run by make test at all).
# top_level: true: the bench simulates the top cell `ceripple` whole; such a row runs at tt/27 only.
cells: [scbc, monitor, comparator, coldstart, ceripple]

pins:
  VIN:       {direction: input,  domain: solar, range: [0.25, 0.45], unit: V, description: solar input (two series mm2 cells)}
  VSTORE:    {direction: inout,  domain: store, range: [0.0, 1.3], unit: V, description: "1.2 V store; supply of monitor, comparator and logic"}
  VSS:       {direction: ground, domain: "-", description: ground and substrate}
  CLK:       {direction: input,  domain: store, range: [0, 1.2], unit: V, description: converter clock f_sw (10 kHz - 5 MHz)}
  EN:        {direction: input,  domain: store, description: "converter enable, low = sleep (switches off, store isolated)"}
  SW0:       {direction: input,  domain: store, description: width code bit 0 (1 unit)}
  SW1:       {direction: input,  domain: store, description: width code bit 1 (2 units)}
  SW2:       {direction: input,  domain: store, description: width code bit 2 (4 units)}
  SW3:       {direction: input,  domain: store, description: width code bit 3 (8 units)}
  IBIAS_MON: {direction: input,  domain: store, range: [2e-9, 10e-9], unit: A, description: "monitor OTA bias current into the pin, 5 nA nominal, from a source on VSTORE; the pin sinks it into a diode-connected nfet to VSS at 0.23-0.44 V over the range and corners, so the source needs 0.76 V of compliance below VSTORE"}
  IBIAS_CMP: {direction: input,  domain: store, range: [2e-9, 10e-9], unit: A, description: "comparator bias input, the range the bias source may give (5 nA nominal, a current-source output on VSTORE); the pin TAKES NO DC CURRENT: the dynamic comparator needs no bias and the pin ends on a gate, so such a source saturates at VSTORE and delivers nothing; without a source tie the pin to VSTORE; an ideal current source without compliance has no operating point on it"}
  RST:       {direction: input,  domain: store, description: monitor reset of C_INT1 and C_INT2}
  SEL:       {direction: input,  domain: store, description: "0 integrates on C_INT1, 1 on C_INT2"}
  HOLD:      {direction: input,  domain: store, description: "stop integrating, hold for the comparator"}
  FIRE:      {direction: input,  domain: store, description: comparator clock; rising edge decides}
  DOUT:      {direction: output, domain: store, description: 1 when C_INT1 holds more delivered energy; held until next FIRE}
  CSDONE:    {direction: output, domain: store, description: "cold start finished, cold-start path idle"}

default_conditions:
  VSTORE: {typical: 1.2, unit: V}
  temperature: {minimum: -20, typical: 27, maximum: 85, unit: C, reason: indoor and outdoor sensor node; MiM and leakage models valid}
  ISRC: {minimum: 1e-6, maximum: 40e-6, unit: A, reason: required 1-40 uA (32 dB)}
  IBIAS_MON: {typical: 5e-9, unit: A}
  IBIAS_CMP: {typical: 5e-9, unit: A}
  CSTORE_COLD: {typical: 1e-9, unit: F, reason: cold start is specified into an empty 1 nF store decoupling cap, the battery disconnected}

# Everything the specification asks for beyond the rows. An item counts as built only on evidence of
# this run (ceripple/inventory.py), never on a flag typed here; an item not built is on spec/unmet.yaml.
#   views:    schematic = netlist/<cell>.spice defines the subcircuit LVS compares against;
#             drc / lvs = a report made from today's layout/ and netlist/ (provenance stamp) with 0 errors;
#             layout = both of those; pex = a fresh extraction and a row of the cell measured on it in this form;
#             the top cell's (the last of cells:) hand-over views beside its layout:
#             lef = views/<cell>.lef, the committed copy of the LEF written from today's layout with the pin
#             table's pins, directions and uses and the drawn box (signoff/lef.sh); model = a behavioural model
#             of the pins checked against the transistor-level block; datasheet = the committed datasheet of
#             the run's form (docs/datasheet.md: CI's) agreeing with this run's figures
#   benches:  a spec row ran it and gave a figure in this form
#   faults:   its test (marked @pytest.mark.fault(name)) ran in this run and caught it
#   features: the spec row that measures it exists and gave a figure in this form
inventory:
  views:
    scbc:       [schematic, layout, drc, lvs, pex]
    monitor:    [schematic, layout, drc, lvs, pex]
    comparator: [schematic, layout, drc, lvs, pex]
    coldstart:  [schematic, layout, drc, lvs, pex]
    ceripple:   [schematic, layout, drc, lvs, pex, lef, model, datasheet]
  benches:
    - {name: tb_scbc_efficiency, what: converter efficiency against source current}
    - {name: tb_scbc_leakage, what: sleep leakage from the store}
    - {name: tb_monitor_transfer, what: integrator output against delivered power (linearity)}
    - {name: tb_monitor_cds, what: CDS residual with a planted 5 mV offset}
    - {name: tb_comparator_offset, what: comparator offset sigma and kickback}
    - {name: tb_ceripple_decision, what: the 3 % decision through the chain}
    - {name: tb_coldstart_startup, what: cold start at the slow and fast light ramps}
    - {name: tb_ceripple_power, what: monitor plus comparator power while tracking}
    - {name: tb_monitor_noise, what: OTA noise and kT/C that size the transient-noise sources}
    - {name: tb_monitor_seq, what: the monitor's sequencer alone against the reference sequence}
    - {name: tb_monitor_div, what: "the monitor's divider as drawn, every stage: converter cycles per measurement"}
    - {name: tb_ceripple_block, what: "the top netlist simulated whole, deciding between two settings"}
    - {name: tb_ceripple_code, what: "the width code at the block's pins against the converter cell's at the same code"}
  faults:
    # the specification's named faults
    - {name: csample_quarter, check: decision_ok, what: "C_SAMPLE shrunk fourfold: the 3 % decision must fail"}
    - {name: cds_swap_tied_off, check: cds_residual, what: "P1/P2 polarity swap tied off: the CDS residual must fail"}
    - {name: natives_replaced, check: coldstart_time, what: "native start-up devices replaced by lvt: cold start from 0.3 V must fail"}
    - {name: flycap_plates_shorted, check: lvs, what: "a flying cap's plates shorted in layout: LVS must fail"}
    - {name: mim_spacing_cut, check: drc, what: "MiM-to-MiM spacing cut in layout: DRC must fail"}
    - {name: guard_ring_removed, check: guard_ring, what: "the monitor's guard ring removed: the ring check must fail"}
    # the generic kinds
    - {name: device_missized, check: lvs, what: "a key device mis-sized in layout: LVS must fail"}
    - {name: net_opened, check: lvs, what: "a net opened in layout: LVS must fail"}
    - {name: net_shorted, check: lvs, what: "two nets shorted in layout: LVS must fail"}
    - {name: spacing_cut, check: drc, what: "a spacing cut between two shapes: DRC must fail"}
  features:
    # next release; each names the spec row that will measure it
    - {name: ratio_1_3_1_5, row: scbc_eff_ratio, what: "selectable 1:3 and 1:5 conversion ratios"}
    - {name: gate_drive_knob, row: scbc_gate_drive, what: "a gate-drive amplitude knob"}
    - {name: hill_climb_cosim, row: mppt_tracking, what: "a Verilog hill-climbing controller co-simulated through ngspice d_cosim"}
    - {name: canary_cell, row: canary_voc_fraction, what: "a fractional-V_OC canary cell"}

# corners: "corner/temperature", run in both forms; short: the CI form's conditions (make test).
# pex: where the row also runs on the extracted view (corners, conditions, a tuned row's grid: a subset of
# the row's; the schematic runs all of them in either form); without it the extracted view runs the form's
# whole plan. A tuned row's extracted figure at the grid point given stands beside the schematic's best.
# pex: false: not run on the extracted view (the reason beside it).
parameters:
  # ------------------------------------------------------------------ required rows
  - name: monitor_power
    cell: ceripple
    description: monitor plus comparator average power at 1.2 V while tracking (divider, sampling, OTA, comparator)
    required: "<= 60 nW at 1.2 V"
    spec: {maximum: 60}
    unit: nW
    scale: 1.0e9
    bench: tb_ceripple_power
    metric: ceripple_monitor_power
    conditions: {ISRC: [1e-6, 10e-6, 40e-6]}
    derived: &conv_rule
      FSW: "ISRC*3.75e10"
      CODE: "1 if ISRC < 3e-6 else 3 if ISRC < 7e-6 else 7 if ISRC < 30e-6 else 15"
    short: {ISRC: [40e-6]}
    # the CI form's divider D = 8 (monitor_d8): every per-measurement event (sampling, transfer, the
    # sequencer's flops, one FIRE a window) happens 32x as often as at the design's D = 256, while the five
    # stages it lacks toggle 0.24 times a cycle together: an upper bound of the design's power, never an
    # easier figure (docs/hand_analysis.md section 9). The full form runs the design's divider.
    short_plant: monitor_d8
    # not on the extracted view: the chain bench on three extracted cells is not run yet (its cost)
    pex: false
    corners: [tt/27, ff/85, ss/-20]
    mc: false

  - name: monitor_linearity
    cell: monitor
    description: integrator output against delivered power over 1-40 uA, largest deviation from a straight-line fit
    required: "within 3 % of full scale (32 dB)"
    spec: {maximum: 3}
    unit: "%FS"
    bench: tb_monitor_transfer
    # the analog core on the real converter, its sequence replayed (SEQ 0; ceripple/seqref.py); one
    # measurement after NRESET converter cycles under reset and W0 to the first one. The CI form's replay
    # divides by the smallest D whose transfer lasts TXMIN (docs/cells/monitor.md, "The replayed sequence")
    # min_slope: V_int must rise with delivered power (docs/hand_analysis.md section 3) by at least 1000 V/W:
    # below it the whole 1-40 uA range (~9.4 uW delivered) spans < 9.4 mV on C_INT and a 3 % step (0.28 mV)
    # is under a tenth of the comparator's 3-sigma offset (3.2 mV, section 10): a flat, inverted or vanishing
    # transfer is not linear however straight. The design reads 1.4e4-2.7e4 V/W (0.2 V at 9.4 uW)
    fit: {x: monitor_pdel, y: monitor_vint, min_slope: 1000}
    conditions: {ISRC: [1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 40e-6], NMEAS: [1], NRESET: [10], W0: [4], SEQ: [0], CHGTOL: [1e-16]}
    short: {ISRC: [1e-6, 10e-6, 40e-6], NMEAS: [1], NRESET: [10], W0: [4], SEQ: [0], TXMIN: [80e-6], CHGTOL: [1e-14]}
    derived: *conv_rule
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: monitor_sampling_error
    cell: monitor
    added: true
    description: voltage on C_S at the instant its sampling switch opens against FLY1's own voltage then, as % of FLY1's ripple between the two sampling instants; the worse half
    required: null
    # the decision budget (docs/hand_analysis.md section 4): a 3 % power difference must not be eaten by a
    # sampling error that differs between two settings; +-1 % of the ripple leaves two thirds of it
    spec: {maximum: 1}
    unit: "%"
    abs: true
    bench: tb_monitor_transfer
    conditions: {ISRC: [1e-6, 10e-6, 40e-6], NMEAS: [1], NRESET: [10], W0: [4], SEQ: [0], CHGTOL: [1e-16]}
    short: {ISRC: [1e-6, 10e-6, 40e-6], NMEAS: [1], NRESET: [10], W0: [4], SEQ: [0], TXMIN: [80e-6], CHGTOL: [1e-14]}
    derived: *conv_rule
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: monitor_seq_errors
    cell: monitor
    added: true
    description: the sequencer alone against the reference sequence from the specification (missing, extra or glitching edges on every output that steers a switch), PH1/PH2 at the converter's f_sw
    required: null
    spec: {maximum: 0}
    unit: count
    bench: tb_monitor_seq
    short_plant: monitor_d8   # the CI form's divider D = 8; the full form the design's D = 256
    conditions: {ISRC: [1e-6, 10e-6, 40e-6]}
    derived: {FSW: "ISRC*3.75e10"}
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: decision_ok
    cell: ceripple
    description: comparator picks the setting with 3 % more delivered power, both orders, transient noise on, comparator offset 1 mV against it
    required: "correct choice between two settings 3 % apart"
    spec: {minimum: 1}
    unit: "1=correct"
    bench: tb_ceripple_decision
    plant: monitor_d8   # divider D = 8 (docs/cells/monitor.md); the converter is the bench's time-scaled stand-in
    conditions: {ISRC: [1e-6, 3e-6, 10e-6, 40e-6], ORDER: [0, 1], DELTA: [0.03]}
    short: {ISRC: [40e-6], ORDER: [0, 1], DELTA: [0.03]}
    derived: &decision_rule
      FSW: "ISRC*3.75e10"
      KB: "kb(ISRC, FSW, DELTA)"   # ceripple/decision.py: setting B's switch factor for DELTA less power
    corners: [tt/27, ss/-20, ff/85]
    mc: {seeds: 10, short_seeds: 0, corners: [tt/27]}

  - name: decision_delta
    cell: ceripple
    added: true
    description: power difference the two settings of the decision bench actually had (measured in the same run); keeps the 3 % test from getting easier by a calibration error
    required: null
    spec: {maximum: 3.3}
    unit: "%"
    bench: tb_ceripple_decision
    plant: monitor_d8
    conditions: {ISRC: [1e-6, 3e-6, 10e-6, 40e-6], ORDER: [0, 1], DELTA: [0.03]}
    short: {ISRC: [40e-6], ORDER: [0, 1], DELTA: [0.03]}
    derived: *decision_rule
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: decision_dmin
    cell: ceripple
    added: true
    description: margin of the decision, the smallest power difference the integrated signal still carries past the 1 mV comparator offset (measured power difference x 1 mV / |VINT1 - VINT2|)
    required: "report the margin"
    spec: {maximum: 3}
    unit: "%"
    bench: tb_ceripple_decision
    plant: monitor_d8
    conditions: {ISRC: [1e-6, 3e-6, 10e-6, 40e-6], ORDER: [0, 1], DELTA: [0.03]}
    short: {ISRC: [40e-6], ORDER: [0, 1], DELTA: [0.03]}
    derived: *decision_rule
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: block_decision_ok
    cell: ceripple
    added: true
    description: the whole block as netlist/ceripple.spice wires it (the bench instantiates no cell) picks the converter setting that delivered more energy into the store, both orders (DOUT as the pin table defines it)
    required: null
    spec: {minimum: 1}
    unit: "1=correct"
    bench: tb_ceripple_block
    # Settings: width code 1 and code 0 (every segment off: no charge through the flying caps, nothing
    # delivered), so the right answer stands whatever the monitor's accuracy; the 3 % decision is
    # decision_ok's. D = 8 (monitor_d8) in both forms: at 1 uA (37.5 kHz) a measurement is 8 cycles and the
    # transfer 53 us; what the row checks, the connections of the top and the sense of DOUT, does not
    # depend on D.
    plant: monitor_d8
    conditions: {ISRC: [1e-6], CODEA: [1], CODEB: [0], ORDER: [0, 1]}
    derived: {FSW: "ISRC*3.75e10"}
    # one top-level run confirms the chain, at typical: each cell's own rows cover the corners, and a
    # connection of the top does not move with the process
    top_level: true
    corners: [tt/27]
    mc: false

  - name: block_slope
    cell: ceripple
    added: true
    description: sign and size of the integrated ripple against delivered power through the whole block, (VINT1 - VINT2)/(P1 - P2) over the two settings of block_decision_ok
    required: null
    # the floor of monitor_linearity's min_slope (docs/hand_analysis.md section 3): the integrator output
    # must rise with delivered power by at least 1000 V/W; a top that wires the ripple backwards reads < 0
    spec: {minimum: 1000}
    unit: V/W
    bench: tb_ceripple_block
    plant: monitor_d8
    conditions: {ISRC: [1e-6], CODEA: [1], CODEB: [0], ORDER: [0, 1]}
    derived: {FSW: "ISRC*3.75e10"}
    # one top-level run confirms the chain, at typical: each cell's own rows cover the corners, and a
    # connection of the top does not move with the process
    top_level: true
    corners: [tt/27]
    mc: false

  - name: block_code_error
    cell: ceripple
    added: true
    description: the width code at the block's pins reaches the converter with the pin table's weights (SW0 1 unit ... SW3 8 units); worst over the 16 codes of the converter's charging-path conductance in the block against the converter cell's own at the same code, in units of its 1-unit segment
    required: null
    # half a unit: a code bit on another weight moves some code's conductance by at least one unit (bits
    # 0 and 1 exchanged: codes 1 and 2 by one unit each), so at less than half a unit the block's converter
    # is nearer the code at its pins than any other code
    spec: {maximum: 0.5}
    unit: units
    bench: tb_ceripple_code
    # VIN at the solar input's middle; the AC point where the flying caps' reactance is below the
    # switches' resistance at the low codes (docs/cells/ceripple.md)
    conditions: {VIN: [0.35], VIN_F: [1e7]}
    # a connection of the top does not move with the process
    top_level: true
    corners: [tt/27]
    mc: false

  - name: monitor_div_cycles
    cell: monitor
    added: true
    description: converter cycles per measurement as the monitor's divider is drawn, every stage of it (PH1 rises from the reset release to the top counter bit's first edge, and from it to the second)
    required: null
    # the design's D = 2^DIV_LOG2 (netlist/params.spice; docs/cells/monitor.md gives the integrator gain it
    # sets: 0.1976 at 40 uA for D = 256, 0.1360 for 128); a count of whole cycles, so half a cycle either
    # side admits D alone (tests/test_monitor_divider.py holds the limits to 2^DIV_LOG2 -/+ 0.5)
    spec: {minimum: 255.5, maximum: 256.5}
    unit: cycles
    bench: tb_monitor_div
    # the fan-in cone of qt: every stage as drawn, without the phase sequencer it feeds (ceripple/faults.py)
    plant: monitor_qt_cone
    # the converter rule's clock at 40 uA; the count does not depend on it
    conditions: {FSW: [1.5e6]}
    # the count at typical and the two extremes, as every cell row (the flops' timing moves with them)
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: cds_residual
    cell: monitor
    description: residual input-referred offset after CDS with a planted 5 mV offset at the amplifier input
    required: "<= 2 mV with a planted 5 mV offset"
    spec: {maximum: 2}
    unit: mV
    scale: 1.0e3
    abs: true
    bench: tb_monitor_cds
    plant: ota_offset   # the offset source in series with the amplifier's input
    # the analog core on the real converter at 10 uA, its sequence replayed (SEQ 0); NMEAS measurements
    # after NRESET converter cycles under reset. The CI form: one measurement, the replay's division
    # the smallest whose transfer lasts TXMIN (D = 64 at 10 uA; the design's 256 reads the same:
    # docs/cells/monitor.md, "The replayed sequence")
    conditions: {ISRC: [10e-6], VOS: [5e-3, -5e-3], NMEAS: [2], NRESET: [10], W0: [4], SEQ: [0], CHGTOL: [1e-16]}
    short: {ISRC: [10e-6], VOS: [5e-3], NMEAS: [1], NRESET: [10], W0: [4], SEQ: [0], TXMIN: [80e-6], CHGTOL: [1e-14]}
    derived: *conv_rule
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: monitor_gain
    cell: monitor
    added: true
    description: integrator step per measurement over the ripple C_S holds after its samples (about C_S/C_INT), from the CDS bench's runs
    required: null
    # floor from the decision budget (docs/hand_analysis.md section 10): 3 % of the ripple x g x N must
    # clear the comparator's 3-sigma offset; below 0.1 it does not for an 8-measurement window
    spec: {minimum: 0.1}
    unit: V/V
    bench: tb_monitor_cds
    plant: ota_offset
    conditions: {ISRC: [10e-6], VOS: [5e-3, -5e-3], NMEAS: [2], NRESET: [10], W0: [4], SEQ: [0], CHGTOL: [1e-16]}
    short: {ISRC: [10e-6], VOS: [5e-3], NMEAS: [1], NRESET: [10], W0: [4], SEQ: [0], TXMIN: [80e-6], CHGTOL: [1e-14]}
    derived: *conv_rule
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: coldstart_time
    cell: coldstart
    description: empty 1 nF store from 0 V to 1.0 V from a source held at 0.30 V, fast (10 us) and slow (10 ms) ramps
    required: "to 1.0 V from 0.3 V within 20 ms"
    spec: {maximum: 20}
    unit: ms
    scale: 1.0e3
    bench: tb_coldstart_startup
    # VIN: the source held at 0.30 V (an ideal bench source ramped over TRAMP); TWIN: the simulated
    # window, the row's 20 ms limit. The CI form simulates 4 ms: a shorter window can only read "not
    # reached" (1 s), never pass sooner, so it is not easier (the planted fault runs the same window)
    conditions: {TRAMP: [10e-6, 10e-3], VIN: [0.3], CSTORE: [1e-9], TWIN: [20e-3]}
    short: {TRAMP: [10e-6], VIN: [0.3], CSTORE: [1e-9], TWIN: [4e-3]}
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: area
    cell: ceripple
    description: block area; per cell the drawn layout bounding box where one exists (build/layout), else netlist device areas with spacing halo
    required: "< 0.12 mm2"
    spec: {maximum: 0.12, strict: true}   # "<": equal fails
    unit: mm2
    bench: py:area
    corners: [tt/27]
    mc: false

  # ------------------------------------------------------------------ added rows (not among the required figures)
  - name: scbc_eff_conv
    cell: scbc
    added: true
    description: conversion efficiency P_store/P_in at the best (f_sw, width code), store at 1.2 V
    required: null
    spec: {minimum: 55}
    unit: "%"
    scale: 100
    bench: tb_scbc_efficiency
    conditions: {ISRC: [2e-6, 5e-6, 10e-6, 20e-6, 40e-6]}
    short: {ISRC: [10e-6, 40e-6]}
    tune: &scbc_tune
      by: scbc_pout
      # base rule from the first sweep (docs/cells/scbc.md): f_sw = 3.75e10 Hz/A x I_src, code 1/3/7/15 by decade
      grid: {KF: [0.7, 1.0, 1.4], KC: [0.5, 1.0, 2.0]}
      short_grid: {KF: [1.0], KC: [1.0]}
      derived:
        FSW: "KF*ISRC*3.75e10"
        CODE: "min(15, max(1, round(KC*(1 if ISRC < 3e-6 else 3 if ISRC < 7e-6 else 7 if ISRC < 30e-6 else 15))))"
    # extracted (C to substrate and coupling: the MiM and routing parasitics the schematic lacks; signoff/pex.sh says why no R): the two light levels where
    # switch and bottom-plate losses weigh most, tt, at the rule's operating point
    pex: {corners: [tt/27], conditions: {ISRC: [10e-6, 40e-6]}, grid: {KF: [1.0], KC: [1.0]}}
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: scbc_eff_e2e
    cell: scbc
    added: true
    description: end-to-end efficiency P_store/P_mpp (source's maximum available power), 2-40 uA
    required: null
    spec: {minimum: 50}
    unit: "%"
    scale: 100
    bench: tb_scbc_efficiency
    conditions: {ISRC: [2e-6, 5e-6, 10e-6, 20e-6, 40e-6]}
    short: {ISRC: [10e-6, 40e-6]}
    tune: *scbc_tune
    pex: {corners: [tt/27], conditions: {ISRC: [10e-6, 40e-6]}, grid: {KF: [1.0], KC: [1.0]}}
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: scbc_eff_e2e_low
    cell: scbc
    added: true
    description: end-to-end efficiency at 1 uA, where V_mpp = 0.25 V lies below the 0.30 V a fixed 1:4 ratio needs
    required: null
    spec: {minimum: 30}
    unit: "%"
    scale: 100
    bench: tb_scbc_efficiency
    metric: scbc_eff_e2e
    conditions: {ISRC: [1e-6]}
    tune: *scbc_tune
    pex: {corners: [tt/27], grid: {KF: [1.0], KC: [1.0]}}
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: scbc_sleep_leak
    cell: scbc
    added: true
    description: current drawn from the 1.2 V store with EN low, source dark and lit
    required: null
    spec: {maximum: 5}
    unit: nA
    scale: 1.0e9
    abs: true   # a current read as |I|: a store fed back through the switches (negative) leaks as much
    bench: tb_scbc_leakage
    conditions: {LIGHT: [0, 1], ISRC: [10e-6]}
    short: {LIGHT: [0], ISRC: [10e-6]}
    corners: [ff/85, tt/27, ss/-20]
    mc: false

  - name: scbc_switch_vmax
    cell: scbc
    added: true
    description: largest voltage across any terminal pair of any converter device over a period, 40 uA, code 15
    required: null
    spec: {maximum: 1.8}
    unit: V
    bench: tb_scbc_stress
    conditions: {ISRC: [40e-6], FSW: [1.5e6], CODE: [15]}
    corners: [ff/-20, tt/27, ss/85]
    mc: false

  - name: comparator_offset
    cell: comparator
    added: true
    description: input-referred offset of preamp + latch, mismatch Monte Carlo (worst |offset| of the seeds)
    required: null
    spec: {maximum: 5}
    unit: mV
    scale: 1.0e3
    abs: true
    bench: tb_comparator_offset
    conditions: {VCM: [0.6], MCONLY: [1]}
    corners: [tt/27, ss/-20, ff/85]
    mc: {seeds: 200, short_seeds: 30, corners: [tt/27, ss/-20, ff/85]}

  - name: comparator_offset_sigma
    cell: comparator
    added: true
    description: sigma of the comparator's input-referred offset over the Monte Carlo seeds
    required: null
    spec: {maximum: 1.5}
    unit: mV
    scale: 1.0e3
    bench: tb_comparator_offset
    metric: comparator_offset
    reduce: sigma
    conditions: {VCM: [0.6], MCONLY: [1]}
    corners: [tt/27, ss/-20, ff/85]
    mc: {seeds: 200, short_seeds: 30, corners: [tt/27, ss/-20, ff/85]}

  - name: comparator_kickback
    cell: comparator
    added: true
    description: peak differential disturbance a decision puts on C_INT1/C_INT2 (3.3 pF each)
    required: null
    spec: {maximum: 1.0}
    unit: mV
    scale: 1.0e3
    abs: true
    bench: tb_comparator_offset
    metric: comparator_kickback_diff
    conditions: {VCM: [0.6]}
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: comparator_undecided
    cell: comparator
    added: true
    description: decisions of the offset search not resolved in time, over the integrator output range (VCM 0.3-0.9 V)
    required: null
    spec: {maximum: 0}
    unit: count
    bench: tb_comparator_offset
    conditions: {VCM: [0.3, 0.6, 0.9]}
    short: {VCM: [0.3, 0.9]}
    corners: [tt/27, ss/-20, ff/85]
    mc: false

  - name: comparator_static
    cell: comparator
    added: true
    description: supply current between decisions (no static current is the requirement)
    required: null
    spec: {maximum: 100}
    unit: pA
    scale: 1.0e12
    abs: true   # a current read as |I|: a supply current of either sign is static current
    bench: tb_comparator_power
    corners: [ff/85, tt/27, ss/-20]
    mc: false

  - name: mppt_overhead
    cell: ceripple
    added: true
    description: monitor power as a fraction of the power delivered at 1 uA (reference design 5 % at 1.4 uA)
    required: null
    spec: {maximum: 20}
    unit: "%"
    scale: 100
    bench: tb_ceripple_power
    metric: ceripple_mppt_overhead
    conditions: {ISRC: [1e-6]}
    derived: *conv_rule
    # as monitor_power: the CI form's D = 8 reads the monitor's power from above
    short_plant: monitor_d8
    pex: false
    corners: [tt/27, ff/85, ss/-20]
    mc: false

  - name: coldstart_iq_store
    cell: coldstart
    added: true
    description: current the cold-start path draws from the store after handover
    required: null
    spec: {maximum: 1}
    unit: nA
    scale: 1.0e9
    abs: true   # a current read as |I|: current into the store through the cold-start path is as wrong as out
    bench: tb_coldstart_handover
    conditions: {ISRC: [5e-6], TRAMP: [10e-6]}
    corners: [ff/85, tt/27, ss/-20]
    mc: false

  - name: coldstart_iq_vin
    cell: coldstart
    added: true
    description: current the cold-start path draws from the source after handover
    required: null
    spec: {maximum: 10}
    unit: nA
    scale: 1.0e9
    abs: true   # a current read as |I|: the source fed from the store (negative) is a draw as well
    bench: tb_coldstart_handover
    conditions: {ISRC: [5e-6], TRAMP: [10e-6]}
    corners: [ff/85, tt/27, ss/-20]
    mc: false

  - name: drc
    cell: ceripple
    added: true
    description: Magic drc(full) plus the kit's KLayout deck, errors summed over the cells with a report, each cell named (a cell without one is an inventory view on spec/unmet.yaml)
    required: null
    spec: {maximum: 0}
    unit: errors
    bench: signoff:drc
    corners: [tt/27]
    mc: false

  - name: lvs
    cell: ceripple
    added: true
    description: netgen LVS mismatches (nets, devices, properties) summed over the cells with a report, each cell named (a cell without one is an inventory view on spec/unmet.yaml)
    required: null
    spec: {maximum: 0}
    unit: errors
    bench: signoff:lvs
    corners: [tt/27]
    mc: false
