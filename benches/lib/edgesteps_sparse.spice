* edgesteps_sparse -- bench-only breakpoint train around the edges of one clock phase (no circuit
* element); the sparse form of `edgesteps` (same interface: td, w, per). A breakpoint at 0, 0.7 and
* 1.4 ns after the phase's rise and after its fall; ngspice restarts small after each, so its steps stay
* well below the 0.5-15 ns steps that made the monitor's static flops land in their other state
* (docs/cells/monitor.md, "Divider and tolerances"). With the trapezoidal rule it was no cheaper (trap
* rings on the divider's output edge and stalls there, docs/cells/monitor.md "The CI form"); with
* method=gear it is. A bench using it keeps its own count check (INVALID on a miscount).
* td: the phase's rise start; w: its rise time plus its high time (= its fall start - td); per: period.
.subckt edgesteps_sparse td=0 w=1u per=1u
V0 n0 0 PULSE(0 1 {td + 0*700p} 1p 1p {w} {per})
R0 n0 0 1meg
V1 n1 0 PULSE(0 1 {td + 1*700p} 1p 1p {w} {per})
R1 n1 0 1meg
V2 n2 0 PULSE(0 1 {td + 2*700p} 1p 1p {w} {per})
R2 n2 0 1meg
.ends edgesteps_sparse
