# coldstart: sub-threshold CMOS ring + native-switch cross-coupled pump + native-compensated detector

`.subckt coldstart VIN VSTORE VSS CSDONE` in `netlist/coldstart.spice`. Benches: `tb_coldstart_startup` (ISRC, TRAMP,
CSTORE; 20 ms window, max step 200 ns, **method=trap**) and `tb_coldstart_handover` (ISRC, TRAMP; ideal store
0 -> 1.3 -> 1.2 V, idle window 0.6-1 ms). Every number below comes from a simulation of this design: the
bench rows are runner runs (`python -m ceripple run ...`, folders under build/runs/), the device and block
figures come from scratch decks (not in the repository).

**Status:** tt 27 and ss -20 start up within 20 ms at both light ramps, and handover meets both
current limits at tt 27 and ff 85. **ff 85 start-up FAILs** (10 us ramp): the store reaches only 0.70 V at 20 ms.
- The sizing before it (single natives, drivers 36/10 um PMOS) reached 0.613 V at 20 ms at ff 85.
- ss -20 with the 10 ms ramp passes with only 3.4 % margin.

## Circuit
| block | what | why |
|---|---|---|
| header XHD | lvt PMOS 80/0.35 from VIN to the ring/driver rail `vdd`, gate on CSDONE | On at Vsg = VIN while CSDONE = 0. After handover its Vgs is +0.75 V (CSDONE 1.2 V, VIN 0.45 V), so it is reverse-biased and its leak is gone. |
| ring | 5 lvt inverters (NMOS 8/1, PMOS 0.42/0.35), ~20 fF MiM per node | The ring runs sub-threshold at 0.3-0.45 V. Clock period: ss -20 ~6.2 us, ff 85 ~0.41 us. |
| drivers | one tapered chain (4/0.42 -> 15/3 -> 40/6), then ck = 100/24 from a3 and ckb = 100/24 through one more 40/6 inverter | Each phase drives four 2.9 pF pump caps. |
| pump | 4 Pelliconi stages (`cs_pst1`). Natives: `nfet_03v3_nvt` 0.42/0.8 cross-coupled pairs, **each a stack of two**. Transfer devices: lvt PMOS pairs 10/0.35, well on the stage output. Caps: 38x38 um MiM (2.9 pF) | The pump runs from VIN into node `po`. |
| output switch XOUT | regular `pfet_01v8` 4/0.35, gate on CSDONE, well on VSTORE | Vgs = 0 leak is ~1 pA/um at ff 85. The pump output rides ~0.5-0.8 V above an empty store to drive this switch on. |
| detector | regular PMOS diode 4/0.5 from the store into x, against a sink of 3 stacked natives (gates on VSS). Then x -> inverter (lvt NMOS input) -> xb -> CSDONE | Latch: XLAT holds xb low, XI1P2 cuts inverter 1's pull-up, and a delayed copy csd2 opens XSWP, which takes the diode path off. Once latched, nothing conducts. |
| CSDONE hold-down | 0.5 pF MiM + lvt NMOS at Vgs = 0 | Without these, CSDONE followed VIN through the header's gate capacitance (0.23-0.3 V), and the ring was starved. |

MiM total ≈ 11,900 um² (pump 11,550). Devices are small, so the area is about 0.013 mm² before spacing.

### Where the native devices are essential
The ring and its drivers are CMOS (lvt). The native devices carry the work in two places:

1. **The pump switches.** When a switch is on, its Vgs is only the clock swing (0.3-0.45 V), and from stage 2 on its source sits 0.5-1.5 V above the substrate.
   - Native `nfet_03v3_nvt` at Vgs = 0.44 V conducts 2.3-4 uA/um at every corner, even as a stack of two with Vsb = 0.9 V.
   - `nfet_01v8_lvt` at Vgs = 0.45 V gives 10 nA/um (ss) to 0.1 uA/um (tt) at Vsb = 0, and body effect makes it far less.
2. **The detector's current sink.** This is the three-native stack with gates on VSS. Its current rises ~100x from ss to ff, and this cancels the Vth drift of the PMOS diode.

Planted fault `coldstart_no_native` (`python -m ceripple.faultcheck coldstart_time coldstart_no_native`): the derivation replaces every `nfet_03v3_nvt` by `nfet_01v8_lvt`, same W/L, and runs a 4 ms window in which the real design reaches 1.0 V (2.96 ms at tt 27); the faulted store must stay below 0.5 V and reads 0.03 V at 3 ms (docs/hand_analysis.md section 8).
- Why it fails: lvt at Vgs 0.45 V is 10-100x weaker than the native and loses more to body effect, so the pump cannot lift the store.
- The lvt replacement also turns the detector's sink into a pA leaker, so CSDONE may latch early, which stops the ring.
- Why lvt: it is the kit's lowest-Vth non-native NMOS, so it is the fairest replacement.
- Why not `nfet_g5v0d10v5`: it has a higher Vth and would fail more obviously.

## Measured: from a source held at 0.30 V (the row's condition)
The specification's row is "to 1.0 V from 0.3 V within 20 ms": `tb_coldstart_startup` holds the input at
VIN = 0.30 V with an ideal bench source (ramped over TRAMP), an empty 1 nF store, TRAMP 10 us:

| corner | store at 4 ms | store at 20 ms | coldstart_time | CPU-s (20 ms) |
|---|---|---|---|---|
| tt 27 | 0.0745 V | 0.355 V | not reached | 145 |
| ss −20 | — | 0.016 V (the ring does not start) | not reached | 64 |
| ff 85 | — | 0.245 V | not reached | 1002 |

With lvt devices in place of the natives (planted fault) the store reads 0.0012 V at 4 ms (tt 27). The row is
on spec/unmet.yaml at every corner until the redesign; the tables below are from a solar cell at 5 uA, whose
input sat near 0.40 V: an easier condition than the specification's.

## Measured: start-up bench (CSTORE 1 nF, ISRC 5 uA)
| corner | TRAMP | coldstart_time | VIN avg | I_in avg |
|---|---|---|---|---|
| tt 27 | 10 us | **2.96 ms** | 0.399 V | 2.78 uA |
| tt 27 | 10 ms | **8.46 ms** | 0.339 V | 1.07 uA |
| ss -20 | 10 us | **13.37 ms** | 0.444 V | 0.52 uA |
| ss -20 | 10 ms | **19.32 ms** (3.4 % margin) | 0.413 V | 0.37 uA |
| ff 85 | 10 us | **FAIL**: 0.702 V at 20 ms (coldstart_time reads 1 s = not reached) | 0.327 V | 4.30 uA |
| ff 85 | 10 ms | not measured | | |

At ff 85 ring and driver leakage pull the source down (VIN ~0.33 V, 4.3 uA drawn, source limited). A 5 ms
scratch deck of the same cell and solar model (100 ns step, trap) gives the early trajectory: 0.140 / 0.275 /
0.396 / 0.504 / 0.594 V at 1 / 2 / 3 / 4 / 5 ms, VIN 0.326 V, 4.31 uA.
- An exponential fit to those points (V∞ ≈ 1.26 V, τ ≈ 7.7 ms) does not hold: the 20 ms bench run ends at
  0.702 V, so the pump's ceiling at ff 85 is far below what the early slope suggests.
- The detector fires at 1.14 V at ff, so a pump sized for ff 85 must lift the store above that, not only to 1.0 V.

Plot: `docs/coldstart_startup.png`. It shows V(VSTORE) against time for both ramps at **tt 27 and ss -20 only** (no ff 85 curve).
- The curves come from re-running the runner's decks with `wrdata` added; the re-runs printed the same METRIC values.
- The bench stops at 1.02 V.
- The slope change near 0.38 V (ss) is where the regular-PMOS output switch takes over from its source-well diode.

Minimum source level at tt 27 (TRAMP 10 us, 20 ms window): not measured. At ISRC 5 uA, tt draws 1-2.8 uA, so the level is probably well below 5 uA, but that is not a measurement.

## Measured: handover bench (ISRC 5 uA, TRAMP 10 us)
| corner | CSDONE | iq_store (limit 1 nA) | iq_vin (limit 10 nA) | VIN idle |
|---|---|---|---|---|
| tt 27 | 1.2 V | **0.012 nA** | **-0.34 nA** | 0.451 V |
| ff 85 | 1.2 V | **0.24 nA** | **-0.19 nA** | 0.451 V |

A negative iq_vin means a sub-nA net current flows *into* the source node, i.e. leakage from the store through XOUT and the pump.

## Detector threshold (scratch deck, store ramped at 0.9 V/ms, detector alone)
The rising threshold measured ss -20 **1.187 V**, tt **1.200 V**, ff 85 **1.141 V**. The window that works is above 1.0 V (otherwise the
store stops short of 1.0 V) and below 1.3 V (the handover bench only goes to 1.3 V).

Once latched, the detector draws 13 pA at tt and 0.25 nA at ff 85 (at 1.35 V).

Variants that failed, all measured:
- lvt/regular diode stacks against a Vgs = 0 lvt leaker fired at 0.45-0.76 V.
- A single native sink was ~100x too strong: no fire below 1.4 V.
- XSWP switched by CSDONE directly hung at a mid level at ff. That is negative feedback through the diode path, which is why it is now switched by the delayed copy csd2.
- A sink switch gated by xb misfired at low store voltage, because xb is not defined below ~0.3 V.

## Things learned (measured)
- **Native L bin.** `nfet_03v3_nvt` at L = 0.5 leaks 11 uA/um at Vgs = 0, Vds = 0.44 V (tt), against 0.46 uA/um at L = 0.8. Use L = 0.8.
- **Off-leak of the cross-coupled native.** The off native in a Pelliconi stage sees Vgs = 0, not -Vclk. Its reverse leak, per um at Vsb 0.44 V, is 78 nA (tt) and 583 nA (ff); with Vsb 0.9 V it is 11 nA and 150 nA. At ff this leak sets the pump's ceiling:
  - single natives: the store tended to ~1.07 V at ff (fit to a 5 ms run; that sizing reached 0.613 V at 20 ms),
  - stacks of two: ~1.26 V by the same kind of fit (the 20 ms run reaches 0.702 V): the fits overstate the ceiling, but the order holds.
- **lvt PMOS on/off across corners.** On at ss -20 (Vgs 0.45 V) is 153 nA/um; off-leak at ff 85 (Vgs 0) is 145 nA/um. Every um of driver PMOS that helps ss is ~0.1 uA of crowbar at ff. This is the design's central trade-off:
  - ff runs with VIN ~0.33 V and 4.3 uA drawn (source limited),
  - ss runs at VIN 0.44 V with only 0.4-0.5 uA drawn.
- **Gear and the ring.** With Gear and a 100-200 ns step, the ring's unstable start-up equilibrium is integrated as stable at ff: the ring sat at 0.30 V forever. With trap it starts. The start-up bench uses trap for this reason.
- **An input switch does not isolate the pump.** With an input switch (lvt PMOS between VIN and the pump) the pump nodes float up to the store after handover. With the well on VIN the switch's drain-well diode conducted (80 nA, ff); with the well on the pump side its channel sat at Vgs = 0 (37 nA, ff). The output switch with its well on the store is what isolates.

## Layout
`bash signoff/layout.sh coldstart` draws the cell from `netlist/coldstart.spice` alone (`layout/coldstart.tcl`; the generator is
described in docs/signoff.md, "Layout generator"). Column floor plan: three banks at the left (the pooled pump, ring and
driver devices; the driver chain; the detector), the MiM blocks at the right on the cap channel.
- The 19 natives (`nfet_03v3_nvt`, kit generator `sky130_fd_pr__nfet_03v3_nvt_draw`, Magic types `mvndiff`/`nnfet`) stand in
  two thick-oxide blocks: the pump's 16 in bank 0, the detector's XS1-XS3 in bank 2. Each block has its own closed MV p-tap
  ring (`mvpsubdiff`) tied to VSS, 2 µm from any 1.8 V device; the GDS carries HVI (75/20) over exactly the 19 native
  diffusions and no 1.8 V one (read back with the klayout module).
- Nine n-wells, one per well net and bank: vdd (twice), VIN, VSTORE (twice), p1, p2, p3 and po (each pump stage's PMOS pair
  sits in the well of its output).
- MiM: the eight 38 × 38 µm pump caps in one row (each cap has one unit, and every unit drops to the channel below, so the
  grid has a single row), the five ring caps and XCD beside them.

| step | result | time (cores 2-7) |
|---|---|---|
| layout | 507 × 143 µm (0.072 mm²) incl. the outer ring | 1.8 s |
| DRC | Magic 0, KLayout 0 | 1.4 s + 16 s |
| LVS (from the GDS) | unique match, 78 = 78 devices, 44 nets, no property errors | 2.1 s + 0.0 s |
| guard ring | exit 0 (both MV rings counted: contacted and tied) | 1 s |
| PEX | `build/pex/coldstart.pex.spice`, 374 C; R+C view 2540 R | 1.8 s |

Open: the bounding box is mostly empty (the bank column is 143 µm tall, the cap row 42 µm) and 5.6 times the netlist
estimate (0.013 mm²); with it the block's area row reads the drawn 0.072 mm² instead of the estimate. The single cap row
comes from the grid's rule that every unit drops to the channel below it; a second row needs drops between plates
(capm to foreign metal3) or a second channel. The extracted view has not been simulated.

## What fails / open
1. **ff 85 start-up FAILs** (0.702 V at 20 ms with the 10 us ramp; on spec/unmet.yaml).
   - At ff the ring and drivers leak: the source sits at ~0.33 V with 4.3 uA drawn, and the pump's ceiling lies below 1.0 V.
   - The detector threshold at ff is 1.14 V, so the ceiling must clear that too.
   - The change that closes it: ring and pump sized for ff 85, with cold start from a real 0.30 V source at every corner (spec/unmet.yaml).
   - A ff run is costly (~17 CPU-min): the ff clock is ~2.4 MHz over the whole 20 ms window.
2. **ss -20 with the 10 ms ramp has 3.4 % margin** (19.32 ms).
   - More driver PMOS width speeds up ss but costs ff (see the trade-off in "Things learned").
   - The real fix is a gate-boosted driver: pre-drivers powered from pump node p1, so that the off PMOS sees Vgs > 0. Not tried.
3. **Minimum ISRC** not measured.
4. **Run cost**: tt 2.6, ss -20 1.8 and ff 85 16.9 CPU-min a start-up run with the 10 us ramp (docs/hand_analysis.md section 8).
5. **Handover after a real start-up** (not the ideal-store bench) was not run. The detector, latch and header/XOUT path were checked only with the ideal store.
