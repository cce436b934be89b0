* edgesteps -- bench-only breakpoint train around the edges of one clock phase (no circuit element).
* ngspice 45 integrates the monitor's static flops wrongly when it steps across a clock edge and the
* regeneration behind it in one 0.5-15 ns step: the latches land in their other state (measured:
* docs/cells/monitor.md, "Divider and tolerances"; time-step options did not cure it, corner by corner).
* Every PULSE corner is a breakpoint and ngspice restarts small after each, so 20 copies of the phase,
* shifted by 100 ps, force <= 100 ps steps for 2 ns after its rise and after its fall.
* td: the phase's rise start; w: its rise time plus its high time (= its fall start - td); per: period.
.subckt edgesteps td=0 w=1u per=1u
V0 n0 0 PULSE(0 1 {td + 0*100p} 1p 1p {w} {per})
R0 n0 0 1meg
V1 n1 0 PULSE(0 1 {td + 1*100p} 1p 1p {w} {per})
R1 n1 0 1meg
V2 n2 0 PULSE(0 1 {td + 2*100p} 1p 1p {w} {per})
R2 n2 0 1meg
V3 n3 0 PULSE(0 1 {td + 3*100p} 1p 1p {w} {per})
R3 n3 0 1meg
V4 n4 0 PULSE(0 1 {td + 4*100p} 1p 1p {w} {per})
R4 n4 0 1meg
V5 n5 0 PULSE(0 1 {td + 5*100p} 1p 1p {w} {per})
R5 n5 0 1meg
V6 n6 0 PULSE(0 1 {td + 6*100p} 1p 1p {w} {per})
R6 n6 0 1meg
V7 n7 0 PULSE(0 1 {td + 7*100p} 1p 1p {w} {per})
R7 n7 0 1meg
V8 n8 0 PULSE(0 1 {td + 8*100p} 1p 1p {w} {per})
R8 n8 0 1meg
V9 n9 0 PULSE(0 1 {td + 9*100p} 1p 1p {w} {per})
R9 n9 0 1meg
V10 n10 0 PULSE(0 1 {td + 10*100p} 1p 1p {w} {per})
R10 n10 0 1meg
V11 n11 0 PULSE(0 1 {td + 11*100p} 1p 1p {w} {per})
R11 n11 0 1meg
V12 n12 0 PULSE(0 1 {td + 12*100p} 1p 1p {w} {per})
R12 n12 0 1meg
V13 n13 0 PULSE(0 1 {td + 13*100p} 1p 1p {w} {per})
R13 n13 0 1meg
V14 n14 0 PULSE(0 1 {td + 14*100p} 1p 1p {w} {per})
R14 n14 0 1meg
V15 n15 0 PULSE(0 1 {td + 15*100p} 1p 1p {w} {per})
R15 n15 0 1meg
V16 n16 0 PULSE(0 1 {td + 16*100p} 1p 1p {w} {per})
R16 n16 0 1meg
V17 n17 0 PULSE(0 1 {td + 17*100p} 1p 1p {w} {per})
R17 n17 0 1meg
V18 n18 0 PULSE(0 1 {td + 18*100p} 1p 1p {w} {per})
R18 n18 0 1meg
V19 n19 0 PULSE(0 1 {td + 19*100p} 1p 1p {w} {per})
R19 n19 0 1meg
.ends edgesteps
