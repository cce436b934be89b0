* edgesteps -- bench-only breakpoint train around the edges of one clock phase (no circuit element).
* ngspice 45 integrates the monitor's static flops wrongly when it steps across a clock edge and the
* regeneration behind it in one 0.5-15 ns step: the latches land in their other state (measured:
* docs/cells/monitor.md, "Divider and tolerances"; time-step options did not cure it, corner by corner).
* Every PULSE corner is a breakpoint and ngspice restarts small after each, so 40 copies of the phase,
* shifted by DT = 50 ps, force <= 50 ps steps for 2 ns after its rise and after its fall.
* td: the phase's rise start; w: its rise time plus its high time (= its fall start - td); per: period.
.subckt edgesteps td=0 w=1u per=1u
V0 n0 0 PULSE(0 1 {td + 0*50p} 1p 1p {w} {per})
R0 n0 0 1meg
V1 n1 0 PULSE(0 1 {td + 1*50p} 1p 1p {w} {per})
R1 n1 0 1meg
V2 n2 0 PULSE(0 1 {td + 2*50p} 1p 1p {w} {per})
R2 n2 0 1meg
V3 n3 0 PULSE(0 1 {td + 3*50p} 1p 1p {w} {per})
R3 n3 0 1meg
V4 n4 0 PULSE(0 1 {td + 4*50p} 1p 1p {w} {per})
R4 n4 0 1meg
V5 n5 0 PULSE(0 1 {td + 5*50p} 1p 1p {w} {per})
R5 n5 0 1meg
V6 n6 0 PULSE(0 1 {td + 6*50p} 1p 1p {w} {per})
R6 n6 0 1meg
V7 n7 0 PULSE(0 1 {td + 7*50p} 1p 1p {w} {per})
R7 n7 0 1meg
V8 n8 0 PULSE(0 1 {td + 8*50p} 1p 1p {w} {per})
R8 n8 0 1meg
V9 n9 0 PULSE(0 1 {td + 9*50p} 1p 1p {w} {per})
R9 n9 0 1meg
V10 n10 0 PULSE(0 1 {td + 10*50p} 1p 1p {w} {per})
R10 n10 0 1meg
V11 n11 0 PULSE(0 1 {td + 11*50p} 1p 1p {w} {per})
R11 n11 0 1meg
V12 n12 0 PULSE(0 1 {td + 12*50p} 1p 1p {w} {per})
R12 n12 0 1meg
V13 n13 0 PULSE(0 1 {td + 13*50p} 1p 1p {w} {per})
R13 n13 0 1meg
V14 n14 0 PULSE(0 1 {td + 14*50p} 1p 1p {w} {per})
R14 n14 0 1meg
V15 n15 0 PULSE(0 1 {td + 15*50p} 1p 1p {w} {per})
R15 n15 0 1meg
V16 n16 0 PULSE(0 1 {td + 16*50p} 1p 1p {w} {per})
R16 n16 0 1meg
V17 n17 0 PULSE(0 1 {td + 17*50p} 1p 1p {w} {per})
R17 n17 0 1meg
V18 n18 0 PULSE(0 1 {td + 18*50p} 1p 1p {w} {per})
R18 n18 0 1meg
V19 n19 0 PULSE(0 1 {td + 19*50p} 1p 1p {w} {per})
R19 n19 0 1meg
V20 n20 0 PULSE(0 1 {td + 20*50p} 1p 1p {w} {per})
R20 n20 0 1meg
V21 n21 0 PULSE(0 1 {td + 21*50p} 1p 1p {w} {per})
R21 n21 0 1meg
V22 n22 0 PULSE(0 1 {td + 22*50p} 1p 1p {w} {per})
R22 n22 0 1meg
V23 n23 0 PULSE(0 1 {td + 23*50p} 1p 1p {w} {per})
R23 n23 0 1meg
V24 n24 0 PULSE(0 1 {td + 24*50p} 1p 1p {w} {per})
R24 n24 0 1meg
V25 n25 0 PULSE(0 1 {td + 25*50p} 1p 1p {w} {per})
R25 n25 0 1meg
V26 n26 0 PULSE(0 1 {td + 26*50p} 1p 1p {w} {per})
R26 n26 0 1meg
V27 n27 0 PULSE(0 1 {td + 27*50p} 1p 1p {w} {per})
R27 n27 0 1meg
V28 n28 0 PULSE(0 1 {td + 28*50p} 1p 1p {w} {per})
R28 n28 0 1meg
V29 n29 0 PULSE(0 1 {td + 29*50p} 1p 1p {w} {per})
R29 n29 0 1meg
V30 n30 0 PULSE(0 1 {td + 30*50p} 1p 1p {w} {per})
R30 n30 0 1meg
V31 n31 0 PULSE(0 1 {td + 31*50p} 1p 1p {w} {per})
R31 n31 0 1meg
V32 n32 0 PULSE(0 1 {td + 32*50p} 1p 1p {w} {per})
R32 n32 0 1meg
V33 n33 0 PULSE(0 1 {td + 33*50p} 1p 1p {w} {per})
R33 n33 0 1meg
V34 n34 0 PULSE(0 1 {td + 34*50p} 1p 1p {w} {per})
R34 n34 0 1meg
V35 n35 0 PULSE(0 1 {td + 35*50p} 1p 1p {w} {per})
R35 n35 0 1meg
V36 n36 0 PULSE(0 1 {td + 36*50p} 1p 1p {w} {per})
R36 n36 0 1meg
V37 n37 0 PULSE(0 1 {td + 37*50p} 1p 1p {w} {per})
R37 n37 0 1meg
V38 n38 0 PULSE(0 1 {td + 38*50p} 1p 1p {w} {per})
R38 n38 0 1meg
V39 n39 0 PULSE(0 1 {td + 39*50p} 1p 1p {w} {per})
R39 n39 0 1meg
.ends edgesteps
