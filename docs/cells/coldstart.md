# coldstart: NOT WORKING (third attempt, native-only E/D ring + Dickson, handed back unfinished)

`.subckt coldstart VIN VSTORE VSS CSDONE` in `netlist/coldstart.spice`. Benches (names and metrics kept):
`tb_coldstart_startup` (ISRC, TRAMP, CSTORE; 20 ms window, max step 200 ns) and
`tb_coldstart_handover` (ISRC, TRAMP; ideal store 0 -> 1.3 -> 1.2 V, idle window 0.6-1 ms).

**Status: the store does not reach 1.0 V in 20 ms at tt in any run made. Handover fails both
current limits. Nothing here is a spec figure.** Every number below comes from a run made for this attempt
(scratch decks in /tmp/cs3, bench runs under build/runs/).

## As drawn
- E/D inverter `cs_edinv`. The load is a native 0.84/0.8 with its gate tied to its source (Vgs = 0).
  The driver is **three stacked** natives, 0.42/0.8 each, on the same gate.
- Ring: 5 stages, with a 20x20 µm MiM cap on each node (≈0.8 pF). An lvt NMOS `XSTP` clamps r1 to VSS when CSDONE is high.
- Phases: 2 E/D stages per phase, taken from r5 and r2. The last stage is wl 6 / wd 3.
- Pump: 6-stage Dickson. Transfer devices are diode-connected natives 1/0.8. Caps are 30x30 µm MiM (≈1.8 pF).
- Output switch: lvt PMOS 1/0.35, gate on CSDONE, well on VSTORE.
- Detector: 2 lvt diodes 0.42/4 against an lvt leaker 0.42/1, then two regular inverters. This is one of attempt 2's variants. It was not re-verified with a ramp at each corner.

## Why the brief's E/D inverter (pull-down 10x the load) cannot work
A native driver at Vgs = 0 conducts about as much per µm as the Vgs = 0 load. If it is wider than the
load, the output never rises. Single inverter VTC at an ideal 0.3 V supply (load 0.42, driver 4.2, both L 0.8): the high output is
1.1 mV at ss -20 and 10 mV at ff 85. The driver has to be *weaker* than the load at Vin = 0. Stacking it
helps, because its inner nodes rise and give the upper devices a negative Vgs.

Native `nfet_03v3_nvt` 1/0.8, Id at Vds = 0.3 V (nA):

| Vgs | ss -20 | tt 27 | ff 85 |
|---|---|---|---|
| -0.2 | 0.03 | 1.6 | 38 |
| -0.1 | 1.4 | 33 | 329 |
| 0 | 43 | 371 | 1673 |
| 0.3 | 8130 | 11980 | 15730 |

The Vgs = 0 current spreads 40x across corners. So does every E/D load current, and so does the ring frequency and supply current.
With the source at 1.0 V (Vds = 0.2 V), body effect cuts the reverse Vgs = 0 leak to 0.11 / 4.6 / 74 nA per µm.

VTC at 0.3 V, load (n x W) / driver (n stacked x W): levels at Vin = 0 / 0.3, and small-signal gain **at the trip
point** (Vin = Vout). A ring runs only if this gain exceeds about 1.24 (5 stages).

| load / driver | tt high/low, gain@trip | ff 85 high/low, gain@trip | ss -20 high/low |
|---|---|---|---|
| 0.42 / 3x0.42 | 0.206/0.010, 1.16 | 0.242/0.052, 0.71 | 0.164/0.001 |
| **0.84 / 3x0.42** (drawn) | 0.282/0.028, **1.57** | 0.274/0.090, **0.78** | 0.292/0.005 |
| 1 / 2x0.42 | 0.273/0.022, 1.51 | 0.263/0.071, 0.74 | - |
| 2 / 1x0.42 | 0.266/0.022, 1.42 | 0.253/0.068, 0.66 | - |

Stacking the *load* (2-3 natives, gates on the output) is far worse: the high level falls to 10-60 mV.
The trip point sits at only 0.05-0.11 V, where the driver is in triode, so the gain there is low.
**At ff 85 the trip-point gain is below 1 for every sizing tried, so the native E/D ring cannot oscillate at ff.**

Ring alone, 5 stages, 7x7 µm MiM (≈0.1 pF) per node, ideal 0.3 V supply, 200 µs:

| sizing | corner | oscillates | swing (r3) | f | I(VDD) |
|---|---|---|---|---|---|
| 0.42/3x0.42 | ss -20 | yes | 0.014-0.086 V | 68 kHz | 15 nA |
| 0.42/3x0.42 | tt 27 | no (settles at 0.065 V) | - | - | 0.35 µA |
| 0.42/3x0.42 | ff 85 | no (settles at 0.108 V) | - | - | 2.4 µA |
| 0.84/3x0.42 | ss -20 | yes | 0.012-0.201 V | 246 kHz | 94 nA |
| 0.84/3x0.42 | tt 27 | yes | 0.053-0.178 V | 1.71 MHz | 0.85 µA |

A 7-stage ring with 3 pF Dickson caps directly on the ring nodes (3/3x3 sizing) does not oscillate at tt. The
caps couple antiphase nodes through the conducting native diodes, and the ring settles at 0.07 V.

## Full cell, start-up bench (TRAMP 10 µs, CSTORE 1 nF)

| corner | ISRC | coldstart_time | VIN avg | I_in | V_store at 20 ms | wall |
|---|---|---|---|---|---|---|
| tt 27 | 3 µA | 1 (fail) | 0.153 V | 2.96 µA | 0.137 V | 18 s |
| tt 27 | 3 µA, last buffer stages wl 2 / wd 1 (scratch) | 1 (fail) | 0.334 V | 2.22 µA | 0.356 V | 95 s |
| tt 27 | 10 µA | 1 (fail) | 0.453 V | 4.82 µA | 0.505 V | ~95 s |
| ss -20 | 10 µA | 1 (fail) | 0.490 V | 0.74 µA | 0.246 V | 163 s |
| ff 85 | 10 µA | 1 (fail) | 0.159 V | 9.95 µA | 0.160 V | 155 s |

The pump charges the store in every run, but it stalls well below 1.0 V. Two likely causes:
1. The native "diodes" conduct in reverse at Vgs = 0: 371 nA/µm at tt at ground level.
2. The clock swing is small.

These causes were not yet separated (no node waveforms were examined).

## Handover bench (ISRC 5 µA, TRAMP 10 µs)

| corner | CSDONE | iq_store | iq_vin | VIN idle | wall |
|---|---|---|---|---|---|
| tt 27 | 1.2 V | 1.9 nA (limit 1) | 3.98 µA (limit 10 nA) | 0.352 V | 12 s |
| ff 85 | 1.2 V | 239 nA | 4.99 µA | 0.079 V | 13 s |

Clamping one ring node stops the clock, but it leaves every E/D load conducting: each low output draws its Vgs = 0 load
current, so iq_vin is the whole source. The clamp cannot meet 10 nA. The supply has to be cut, or the loads gated.
iq_store at ff is the detector (lvt diodes and leaker) plus the inverter crowbar.

## Not done
- Native-replaced check: not run, because the native version does not start.
- Minimum ISRC: not measured, for the same reason.
- Detector with a slow store ramp at the three corners: not re-measured.

## What to do next
1. **Oscillator.** The E/D gain at the trip point limits the ring (< 1 at ff). Use a stage with positive feedback
   (a Schmitt-type E/D stage, or a relaxation oscillator) so that the clock is rail-to-rail at all corners.
2. **Current spread.** The Vgs = 0 load current spreads 40x over the corners (43 nA/µm at ss to 1.67 µA/µm at ff). A ring sized for ss therefore
   collapses the source at ff. The source current (ISRC) is the only corner-free current limit available, so the design should use it.
3. **Pump.** Separate reverse leak from clock swing with an ideal-clock Dickson in a scratch deck.
   Consider a cross-coupled native stage, whose devices see -VCLK when off, instead of diodes at Vgs = 0.
4. **Handover.** Cut the ring and buffer supply, or gate the loads. A clamp alone is not enough.

Spec conditions to set: CSTORE = 1e-9 and TRAMP = [10e-6, 10e-3] for tb_coldstart_startup. ISRC is still open: no
value has started the cell yet. (VIN is about 0.3 V at tt with ISRC ≈ 3 µA and the smaller last buffer stages.)
