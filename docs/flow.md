# How a bench runs (the runner contract)

A bench `benches/tb_<cell>_<what>.spice` holds the test circuit and one `.control` block; nothing else.
`ceripple/spice.py` writes a deck per run: the bench's first line (title), then

1. `.lib $PDK_ROOT/<pdk>/libs.tech/combined/sky130.lib.spice <corner>` (`<pdk>`: the spec's `pdk:`) (`<corner>_mm` plus
   `.options seed=N` for a mismatch Monte-Carlo sample — one run per sample, seeds fixed by the caller),
2. `.temp T`,
3. `.include netlist/params.spice` (sizes owned by the sizing search),
4. `.include` of each cell named in the bench's `*@ cells: a b c` line, in the chosen view
   (schematic `netlist/<cell>.spice`, pex `build/pex/<cell>.pex.spice`) — one bench, every view,
5. the solar model `tests/cases/solar.spice` (`Xs VIN 0 solar iph={ISRC} tramp={TRAMP}`), first so that its
   definition is the one in force,
6. each run condition as `.param NAME=value` and `.csparam NAME=value`; the bench reads them as
   `{NAME}` in elements and as the vector `NAME` in `.control` (`$&NAME` in echo), and echoes each as
   `COND NAME value` (the gates below); a `*@ default:` of the bench for a condition the run leaves out,
   the same way,

then the rest of the bench, with `rusage` (accepted/rejected points, iterations) before each `quit` and at
the end of its `.control` block. The bench gives no `.lib`, no `.include` of a cell, no `.temp`.
A bench must not define a `.param` the runner sets (the spec's `conditions`). The kit is the spec's `pdk:`
under `$PDK_ROOT` (a name that is not there is a one-line error, never a run on another kit).

Figures are printed as `METRIC <name> <value>` (SI units, name = spec row); nothing else is parsed.

### Limits by count, never by wall-clock seconds
No verdict depends on how loaded the machine is:
- **Step budget.** Every transient runs from `.control` after `stop after N` (accepted time points; a
  `.tran` card or a `tran` before any `stop after` is refused by the runner). N is about 1.5x a reference
  count written in a comment beside it (`* step budget: reference ...`, where and when it was measured); a
  bench whose length follows its conditions (converter cycles) computes N from a reference count per cycle.
  After each transient the bench prints `INVALID step budget exhausted at t=...` when it stopped short, and
  the runner turns that (and ngspice's own "condition met: stop after N") into an error naming the run.
  `stop after` breakpoints persist for the rest of the deck: a bench that needs another budget for a later
  transient deletes them first (`delete all`).
- **CPU backstop.** Line 2 of a bench is `*@ cpu: S (where it was measured)`: the CPU seconds of its
  costliest run. The runner runs ngspice under RLIMIT_CPU = max(30 s, 5 x S), against hangs only; it is CPU
  time, so a busy machine does not reach it sooner. `S` also orders the batch (costliest first).
- **One thread a run.** Each run folder gets a `.spiceinit` with `set num_threads=1` (ngspice 45 ignores
  `OMP_NUM_THREADS`); `tests/test_runner.py` reads the thread count of a run's ngspice from `/proc`.
- **One run folder a worker.** `build/runs/<bench>-<corner>-<key>/` is emptied before the run; a planted
  derivation (`ceripple/faults.py`) is applied into its own `netlist/` there, never into a shared folder.
- Each run writes `stats.json` (and `result.json` when it gave a figure): accepted and rejected time points,
  Newton iterations, CPU seconds, the backstop, the Monte Carlo seed. `make test` ends with the per-bench
  CPU table (`ceripple times`), a benchmark to watch, not a timed test.

A run fails (one line, recorded in its row) on: no METRIC, INVALID, ngspice error/non-convergence, an
exhausted step budget, the CPU backstop, and on each of the runner's gates below.

### The runner's gates: no figure it has not checked
`ceripple/spice.py` (module docstring) holds the rules; `tests/test_trust_runner.py` tests each just past
and just inside its limit.
- **Finite figures.** A `METRIC` that is not a finite number (`nan`, `inf`, ngspice's `-INF` for ln(0))
  or has no value (`$&x` of a vector a failed `meas` never made prints nothing) is an error naming it.
- **Undefined names.** ngspice goes on after a control expression that reads an undefined vector or
  parameter (`let vc = vcm` without VCM: `Error: RHS "vcm" invalid`) with an empty or unchanged value;
  those messages (UNDEFINED_PATTERNS, as ngspice 45 prints them) fail the run. A bench reads a missing
  measurement as such from the waveform first (tb_coldstart_startup: `vecmax` before `meas ... when`).
- **Conditions echoed.** Each bench echoes every condition it takes, one line each, with the value it
  actually read, before its first analysis: `echo "COND VCM $&vc"`. The echo lines are the declaration:
  the runner refuses, before the run, a job that gives a condition the bench does not echo (misspelt or
  unused) or leaves out one it echoes, and after the run a value that differs from the job's (relative
  1e-9 on the job's value as `$&` prints it, 6 significant digits). A job's conditions are the row's plus
  its derived and tuned values (`ceripple/sim.py` row_plan). A condition a run may leave out is declared:
  `*@ default: NAME=value` (the runner writes the default; the echo shows it) or `*@ optional: NAME`
  (echoed empty when absent); a `*@ stimulus:` generator's parameters (ceripple/seqref.py DRIVE_PARAMS)
  are optional so, the generator owning their defaults. A bench defines no `.param` of a condition.
- **Validity gates.** `*@ valid: <metric> <op> <value>` (op `<`, `<=`, `>`, `>=`, `==`) is a condition
  on the run's own figures without which they are no measurement; a gate that does not hold, or whose
  metric is missing or not finite, fails the run naming bench, metric, value and limit. Today:
  `scbc_settle < 0.01` (tb_scbc_efficiency: the two averaging windows agree), `comparator_errors == 0`
  (tb_comparator_power: every decision reads back right), `coldstart_csdone > 1.08` (tb_coldstart_handover:
  the handover happened, CSDONE high over the idle window), `block_pdelta > 5e-08` (tb_ceripple_block: the
  two settings delivered at least 50 nW apart, so the decision between them is one), `block_code_monotonic
  == 1` (tb_ceripple_code: the converter cell's conductance rises with every code step, so it is a
  reference), `monitor_div_asym <= 1` (tb_monitor_div: the measurement's two halves are equal),
  `ceripple_latch_split > 0.6` (tb_ceripple_power: the comparator's output latch holds a decision when the
  window opens, not the symmetric point only the operating point holds).
- **Simulator defaults.** A leakage bench sets gmin itself (ngspice's 1e-12 S across every device was
  most of the pA figures), the reason beside it. `tests/test_trust_runner.py` fails when a recorded figure
  (`build/results/short/schematic/`) is its bench's resolution step or a default: gmin x the voltage, the
  offset search's last step or window edge, the simulated window's end, a division's floor, a running
  maximum's starting value.

- **Generated stimulus and Python checks.** `*@ stimulus: NAME` makes the runner write bench sources for
  the run into its folder as `stimulus.spice` (ceripple/seqref.py `stimulus`: today `monitor_seq_drive`,
  the monitor's sequence replayed for the run's corner, conditions and derived netlist) and include it;
  `*@ post: NAME` runs a Python check on the run's own data after ngspice (seqref.POST: today
  `monitor_seq`, the sequencer against its reference), whose figures join the bench's METRIC lines and
  whose refusal fails the run like an `INVALID` line.

Try one run: `python -m ceripple run benches/tb_x.spice --corner ss --temp -20 --param ISRC=1e-6 [--seed 1]`
(prints METRIC lines and the run folder under `build/runs/`, with `deck.spice` and `ngspice.log`).

## What the specification names beyond its rows: the inventory
`spec/ceripple.yaml` `inventory:` lists every view of every cell (schematic, layout, DRC, LVS, extracted),
the benches, the planted faults (the specification's named ones and the generic kinds, each with the check
that must catch it) and the next release's features. `ceripple/inventory.py` decides from this run's outputs
alone whether each is built: a view from the netlist or from sign-off reports whose provenance stamp matches
today's layout/ and netlist/ with 0 errors (the layout needs both DRC and LVS; the extracted view a row
measured on it); a bench from a row that gave a figure in this form; a fault from its test, marked
`@pytest.mark.fault(name)`, having run and caught it in this run (`build/evidence/faults/`, cleared by make
test and make signoff first); a feature from its spec row giving a figure. An item not built is on
`spec/unmet.yaml` (kind view, bench, fault or feature) or CI fails naming it; an item built and still listed
fails CI until its entry goes.

## Forms, the verdict and the unmet list
- Both forms run every corner of every row: `short` (make test, CI) with the row's `short:` conditions,
  `short_seeds` Monte Carlo seeds and `short_plant` derivation, `full` (make signoff) with all of them; a
  row x corner that spec/unmet.yaml marks `ci: false` is not run by make test at all (its CPU cost is the
  reason: today the decision rows), and a `top_level: true` row (the top cell simulated whole) has tt/27 only. Results go to
  `build/results/<form>/<view>/`; a whole-table run first clears its folder, so no old figure stands in.
- A run that gives no figure (ngspice error, INVALID, no METRIC, step budget, CPU backstop) is recorded in its row as an
  error; so is every errored point of a tuned row's grid (the best of the rest is no figure of the row).
  `ceripple sim` exits 0 once every row's result is written, 2 on bad input (a `--corners` item that
  selects no corner of the selected rows is bad input, named with the corners expected), 4 if no bench ran.
  The verdict is the checker's alone (`ceripple check --form short|full`), on every view the spec names
  (schematic, and pex where the extracted view has results; `--view` reads one):
  - the checker trusts nothing it has not checked: it re-reduces each row x corner from the result's
    points (the recorded value must be what they give), requires every run of the form's plan (each
    condition and Monte Carlo seed) to have a figure or an error, and reads a figure that is not a finite
    number as an error (a NaN or an infinity never passes); a full-form result must carry this run's
    provenance (each point its ngspice run's stats and seed, and a time no older than the netlists, the
    bench and, on the extracted view, the extraction it read); a row on the extracted view needs a
    current extraction of each of its cells; the DRC/LVS rows read every cell's report themselves
    (`provenance.read_report`): a cell whose view the inventory names and the list does not hold must
    have a report made from today's layout/ and netlist/;
  - a row with `abs: true` (leakage and other currents, offsets) reads the magnitude (|I| in the table);
    a two-sided limit is checked on both sides; a `fit:` row also needs the transfer's slope of the sign
    of `min_slope` and at least its size (a flat or inverted transfer is no transfer);
  - PASS: inside the limit; FAIL: outside it, errored or not measured, and not on `spec/unmet.yaml`;
  - UNMET: on the list (it does not fail CI). An entry covers only the corners and conditions it lists:
    the rest of the corner is judged on its own. A listed row x corner that PASSes fails CI until
    removed; one whose figure is worse than the listed `measured` (further past the limit by more than
    1 % of it), or that gives no figure where one is listed, or whose result is not to be trusted fails
    CI; a better figure stays UNMET and the check prints the number to write;
  - the full form fails, and `make release` refuses to tag, while the list holds an entry short of three
    recorded attempts (`attempts:` commit, change, figure) and an analysis (`analysis:` the section of
    docs/hand_analysis.md that shows the figure out of reach); such an entry stays printed as unmet with
    its best figure. `make release` reads every view, as the full check does.
- An entry with `ci: false` is not run by make test (its CPU cost is its reason); make signoff runs it.
  With `conditions:` it skips only those; the row's other conditions at that corner still run.
- Planted faults (`ceripple/faults.py` EXPECTED, `tests/test_planted.py`) run in both forms, each against
  the real design's figure from the same form's run. What the fault check runs itself goes to
  `build/fault_results/<form>/`, never over a row's result of the batch; `falls` needs the faulted
  figure of the real one's sign.

## Top-level pins (spec/ceripple.yaml `pins:`; every cell and bench uses these names)
| pin | dir | domain | meaning |
|---|---|---|---|
| VIN | in | solar | solar input, 0.25–0.45 V |
| VSTORE | inout | store | 1.2 V store (also the supply of monitor, comparator, logic) |
| VSS | ground | — | ground / substrate |
| CLK | in | 1.2 V | converter clock (f_sw), **75 % high** (high = PH1, parallel phase: with a current-fed input the parallel phase takes 3/4 of the source charge, docs/cells/scbc.md) |
| EN | in | 1.2 V | converter enable (low = sleep). The converter has no reverse-current guard: the controller holds EN low when V_IN < 0.30 V (the store would feed back through the last switch) |
| SW0..SW3 | in | 1.2 V | width code, binary-weighted switch segments (1,2,4,8 units) |
| IBIAS_MON | in | store | 5 nA bias current into the pin (source from VSTORE); the pin sinks it into a diode-connected nfet at 0.23–0.44 V (2–10 nA, every corner): 0.76 V of compliance below VSTORE |
| IBIAS_CMP | in | store | **takes no DC current**: the dynamic comparator needs no bias, the pin ends on a gate; a current-source output (the pin table's 2–10 nA, from VSTORE) saturates at VSTORE and delivers nothing; with no source, tie the pin to VSTORE (an ideal source without compliance has no operating point) |
| RST | in | 1.2 V | monitor: reset both integration caps |
| SEL | in | 1.2 V | monitor: 0 integrates on C_INT1, 1 on C_INT2 |
| HOLD | in | 1.2 V | monitor: stop integrating, hold for READ |
| FIRE | in | 1.2 V | comparator: clock; a rising edge decides |
| DOUT | out | 1.2 V | decision: 1 when C_INT1 holds more delivered energy |
| CSDONE | out | store | cold start finished (store ready), cold-start path idle |

Cell pin orders (subcircuit headers):
- `scbc VIN VSTORE VSS CLK EN SW0 SW1 SW2 SW3 PH1 PH2 FLY1T FLY1B` — PH1/PH2: the non-overlapping phases
  (1.2 V logic, outputs) that the monitor samples on; FLY1T/FLY1B: top/bottom plates of flying cap 1.
- `monitor VSTORE VSS IBIAS_MON PH1 PH2 FLY1T FLY1B RST SEL HOLD VINT1 VINT2`
- `comparator VSTORE VSS IBIAS_CMP INP INN FIRE DOUT`
- `coldstart VIN VSTORE VSS CSDONE`
