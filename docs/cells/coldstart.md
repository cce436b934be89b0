# coldstart: NOT WORKING YET (work in progress)

`.subckt coldstart VIN VSTORE VSS CSDONE` in `netlist/coldstart.spice`. Benches:
`benches/tb_coldstart_startup.spice` (conditions ISRC, TRAMP, CSTORE, TSIM) and
`benches/tb_coldstart_handover.spice` (ISRC, TRAMP).

**Status:** the cell does not do its job yet. The store-level detector latches CSDONE high at power-up,
which shuts the pump off before the store reaches 1.0 V. The full start-up bench reports
`coldstart_time 1` (never got to 1.0 V) at tt 27 °C. Nothing below is a spec figure.

## Architecture (as drawn)
1. **Ring oscillator on VIN:** 5 inverters, each a native pull-down (`nfet_03v3_nvt` W/L 0.42/0.8) with a
   `pfet_01v8_lvt` 8/0.35 pull-up. Each ring node has a 0.39 pF MiM cap (14×14 µm) so the buffers can keep up.
2. **Clock buffers:** taper to two phases, last stage PMOS 256/0.35 with native pull-down 6.8/0.8.
3. **Charge pump:** 4 cross-coupled stages (native NMOS 1/0.8, lvt PMOS 40/0.35), each with 2 × 2.05 pF MiM
   (32×32 µm).
4. **Output switch XOUT:** pfet_lvt 40/1 with its gate on CSDONE and its well on VSTORE.
5. **Detector:** 4 stacked pfet_lvt diodes against a long lvt NMOS that leaks a few pA, then an inverter
   latch and an output inverter (CSDONE).
6. **Oscillator header:** native 10/0.5 driven from a VIN-side inverter of CSDONE.

MiM area is about 8 × 1024 + 5 × 196 ≈ 9,200 µm², and the devices are small next to it. That fits
inside the 0.015 mm² budget.

## Why natives, and why L = 0.8 µm
The table below is from my own DC sweep: Id at Vds = 0.3 V, per device, in A.

| device | corner | Vgs = 0 | Vgs = 0.3 V |
|---|---|---|---|
| nvt 1/0.5 | tt 27 | 9.2e-6 | 4.4e-5 |
| nvt 1/0.8 | tt 27 | 3.7e-7 | 1.2e-5 |
| nvt 1/0.8 | ss −20 | 4.3e-8 | 8.1e-6 |
| nvt 1/0.8 | ff 85 | 1.7e-6 | 1.6e-5 |
| pfet_lvt 1/0.35 (Vsg) | tt / ss / ff | 8.8e-10 / 8.4e-13 / 1.2e-7 | 3.3e-7 / 5.2e-9 / 2.8e-6 |

- The natives at L = 0.5 µm are close to depletion devices: their on/off ratio is only 5 and
  Vth ≈ −0.2 V.
- At L = 0.8 µm Vth is about 0 to +0.1 V, with an on/off ratio of 30 (tt), 190 (ss) and 9 (ff). That
  makes them the usable switch at 0.3 V.
- NMOS-only ring oscillators did not oscillate in ff, whether built with depletion loads (up to 6
  stacked) or with feed-forward push-pull stages. That is why the pull-up is a wide lvt PMOS: it is
  20 × the native's width so that in ss it beats the native's zero-Vgs leakage.

## Measured: ideal 0.3 V supply, direct ngspice (scratch decks, not benches)
**Ring alone with buffers, no ring caps:**

| corner | oscillates at 0.3 V? | frequency | VIN current |
|---|---|---|---|
| tt 27 | yes | 49 MHz | 10.7 µA |
| ss −20 | yes | 1.7 MHz | 0.23 µA |
| ff 85 | yes | 137 MHz | 59 µA |

At 0.2 V the tt and ss rings still oscillate.

**With the 0.39 pF ring caps and the 4-stage pump into 1 nF:**
- **tt:** 1.57 MHz, the clock swings the full 0–0.28 V, the input draws 10.5 µA, and the store reaches
  0.20 V at 200 µs. That simulation took 85 s.
- **ss −20:** the clock swings only 0.16 V and the pump does not pump: the store stays at 26 µV after 200 µs.

## Measured: handover (store forced by an ideal source, VIN = 0.3 V ideal)
These numbers do not meet the targets, and the detector trips at about 0.4–0.5 V instead of 1.0 V:

| corner | I from store | I from VIN |
|---|---|---|
| tt 27 | 0.14 nA (XOUT L = 1) | 3.1 µA |
| ff 85 | 37 nA | 36 µA |

Why VIN still draws current: a native header with its gate at 0 V cannot turn off.

## Open problems, in order
1. **Detector latch defaults to "done".** At power-up CSDONE follows VSTORE. It needs a not-done bias at
   low VSTORE that costs no static current once done.
2. **VIN shut-off.** Replace the native header by a wide lvt PMOS header with its gate on CSDONE (on at
   Vsg = VIN during start-up, off at +0.9 V once done).
3. **ss −20 °C clock swing.** Both the lvt PMOS pull-up (5 nA/µm at 0.3 V) and the pump PMOS are too weak.
4. **Simulation time.** The full 20 ms start-up bench at tt took 375 s, over the 2-minute limit. The step
   must resolve the MHz clock: a max step of 1 µs skipped over the ring.
5. **Not done yet:** the native-replaced check (natives → nfet_01v8_lvt), the minimum-source sweep and the
   corner table.

## Solar source
The runner contract (docs/flow.md) includes `tests/cases/solar.spice` (IS 3.7 nA, N 2.42, built-in
`tramp`) as the shared source, so both benches use `solar iph={ISRC} tramp={TRAMP}`. The brief's model
(IS = 1.9 pA, N = 2.1) was not used; this needs the lead's decision.

In tt, ISRC = 15 µA gave VIN ≈ 0.35 V average while the cell ran. That figure comes from the run above,
where CSDONE cut in early, so it is not representative.
