# coldstart: NOT WORKING (second attempt, handed back unfinished)

`.subckt coldstart VIN VSTORE VSS CSDONE` in `netlist/coldstart.spice`. Benches:
`benches/tb_coldstart_startup.spice` (conditions ISRC, TRAMP, CSTORE; fixed 20 ms window) and
`benches/tb_coldstart_handover.spice` (ISRC, TRAMP; store ideal 0 -> 1.3 -> 1.2 V, idle window 0.6-1 ms).
The spec must pass ISRC and CSTORE to tb_coldstart_startup (the bench may not define them). Proposed:
CSTORE = 1e-9; ISRC still to be chosen, because no run has yet started up.

**Status: the cell does not start at any corner it was run at, and handover fails.** Nothing below is a spec figure.

## As drawn
- Ring: 5 inverters, each a native `nfet_03v3_nvt` 0.42/0.8 pull-down with an lvt PMOS 20/0.35 pull-up, and 0.2 pF MiM on each node.
- Buffers: two phases, with a native 3/0.8 and PMOS 150/0.35 in the last stage.
- Pump: 6 cross-coupled stages (native 2/0.8, lvt PMOS 40/0.35, 2 x 2 pF MiM each).
- Output switch: regular `pfet_01v8` 10/0.5, gate on CSDONE.
- Header: lvt PMOS 4 x 100/0.35, gate on CSDONE.
- Detector: 3 diode-connected `nfet_01v8` 0.42/8 against a gate-grounded leaker, driving two inverters.

## Measured
Inverter VTC at an ideal 0.3 V supply, native 1/0.8 against lvt PMOS W/0.35:

| k = Wp/Wn | ss -20 high / gain | tt 27 high / gain | ff 85 low / gain |
|---|---|---|---|
| 10 | 0.04 V / 2.7 | 0.28 / 6.0 | 0.005 / 2.8 |
| 40 | 0.22 / 8.0 | 0.29 / 5.6 | 0.021 / 2.6 |
| 100 | 0.28 / 7.8 | 0.30 / 5.2 | 0.051 / 2.5 |

(A PMOS with L = 1 is far weaker: at k = 40, ss high = 1.5 mV.)

Ring, buffers and 6-stage pump at an ideal 0.3 V supply, with the pump output held at 1.0 V, over 100 µs:

| corner | f | clock swing | I(VDD) |
|---|---|---|---|
| ss -20 | 189 kHz | 0-0.19 V | 0.27 µA |
| tt 27 | 4.8 MHz | 0-0.30 V | 6.3 µA |
| ff 85 | 17.9 MHz | 0.05-0.29 V | 50 µA |

Full start-up bench, ISRC = 5 µA, TRAMP = 10 µs, CSTORE = 1 nF:

| corner | coldstart_time | VIN avg | I_in | V_store at 20 ms | wall time |
|---|---|---|---|---|---|
| ff 85 | 1 (fail) | 0.060 V | 5.0 µA | 4 µV | 45 s |
| ss -20 | 1 (fail) | 0.444 V | 0.55 µA | 3.9 mV | 417 s |
| tt 27 | no result: killed at the 900 s timeout | - | - | - | > 900 s |

Handover at ff 85 (ISRC = 5 µA, store 1.2 V): CSDONE = 0 (the detector never tripped).
iq_store = 2.9 µA and iq_vin = 5.0 µA (VIN collapsed to 0.079 V), both fails. Wall time 13 s.

Detector alone (store ramped 0 -> 1.4 V in 10 ms, then 1.2 V):

| variant | ss -20 | tt 27 | ff 85 | I from store when done |
|---|---|---|---|---|
| 2 lvt diodes + lvt leaker | trip 0.96 V | - | trip 0.81 V | 16 nA (ff) |
| 2 regular diodes, leaker 0.42/2 | no trip at 1.33 V | trip 1.25 V | high already below 0.56 V | 8 nA (tt), 15 nA (ff): inverter crowbar, since x only reaches 0.58-0.71 V |
| 3 regular diodes (as drawn) | no trip | no trip | no trip | - |

At a store of about 0.28 V, all variants show CSDONE around 0.09 V, which is not a clean 0.

## Why it fails, and what to do next
1. **ff: the source collapses.** The oscillator's static current is mostly lvt PMOS off-leakage on
   440 µm of ring and buffer PMOS, plus the natives' zero-Vgs current. It far exceeds 5 µA, so VIN
   falls to 0.06 V. Needed: a current limit on the ring supply that holds across corners, or much
   less PMOS width (k ≈ 40 on smaller natives), or a higher ISRC.
2. **ss: the pump does not pump.** The clock swings 0.19 V at 189 kHz. The pump's lvt PMOS at 0.19 V
   of gate drive is too weak, and the natives' reverse leakage eats the charge. Options: Dickson or
   cross-coupled stages whose gates are driven by a boosted clock, or more swing.
3. **tt: too slow to simulate.** The ring runs at about 5 MHz, over 100 k cycles in 20 ms. Frequency
   varies about 100x across corners (the lvt PMOS current at 0.3 V), so a ring slow enough to simulate
   at tt is too slow to pump at ss. A relaxation oscillator with a corner-stable current would fix both.
4. **Detector.** No variant gave a rising trip inside 1.0-1.3 V at all three corners while drawing
   under 1 nA when done. Two needs remain: a rail-to-rail x (regenerative stage) that still defaults
   to not-done, and a threshold that does not move with corner (combine the PTAT leak-ratio diodes with CTAT Vth).
5. **Native-replaced check:** not run. The native version does not start either, so the check would
   show nothing yet. All natives are L = 0.8, which is legal for `nfet_01v8_lvt`, so the text-replaced
   netlist is legal.
