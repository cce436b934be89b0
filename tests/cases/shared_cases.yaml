# The shared damage cases and what each must show (ceripple/cases.py, make cases, run by .ci/run).
# The case folders come from ../shared/cases/ beside the repository (each holds *.patch files, each a
# deliberate damage of the design, and a README); this file is ours: for each folder's name, the spec rows
# and corners the check reads, and the verdict every patch of the folder must give on a copy of the tree.
# expect: FAIL = some row x corner FAILs through a measured figure (or its bench refused the run for the
# circuit's behaviour: a sequencer that miscounts, a validity gate) and none is without a figure otherwise;
# the unpatched design must pass the same rows and corners or stand on spec/unmet.yaml with its figure.
# corners: in the order they are tried; the first corner where a row FAILs ends a patch (CI fails on a
# FAIL at any corner), so a damage that shows at typical costs one run and one that shows only at an
# extreme (leakage at ff 85) is still found.
# conditions: one condition of the rows whose values are tried one at a time in that order (the copy's spec
# narrowed to each), stopping at the first that FAILs: a damage that shows in either order is found, at one
# run's cost when it shows in the first.
c-top-wiring:
  rows: [block_decision_ok, block_slope]
  corners: [tt/27]
  conditions: {ORDER: [0, 1]}
  expect: FAIL
c-top-code:
  rows: [block_code_error]
  corners: [tt/27]
  expect: FAIL
c-divider-stage:
  rows: [monitor_div_cycles]
  corners: [tt/27]
  expect: FAIL
c-monitor-power:
  rows: [monitor_power]
  corners: [tt/27, ff/85, ss/-20]
  expect: FAIL
c-lvs-damage:
  check: lvs
