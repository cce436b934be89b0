unit-test bench: one nfet_01v8_lvt drain current (exercises the runner, not a design)
*@ cpu: 10 (tt/27: 7.3 CPU-s, model loading and one op)
X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35
V1 d 0 0.6
V2 g 0 {VG}
.control
op
let i = -i(V1)
echo METRIC id $&i
.endc
.end
