unit-test bench: how many threads the ngspice of a run uses (exercises the runner, not a design)
*@ cpu: 10 (tt/27: 7 CPU-s, mostly model loading)
* A sky130 inverter (BSIM4 device evaluation is where ngspice 45 starts its num_threads threads) runs a
* short transient, then a shell script reads the ngspice process's thread count from /proc. The run
* folder is build/runs/<run>/, so the script is three levels up.
V1 in 0 PULSE(0 1.8 0 1n 1n 50n 100n)
V2 vdd 0 1.8
XM1 out in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
C1 out 0 10f
.control
* step budget: reference 1205 accepted points (tt/27), 1.5x
stop after 1800
tran 1n 1u
if length(time) >= 1800
  echo "INVALID step budget exhausted"
end
shell sh ../../../tests/cases/ngspice_threads.sh
.endc
.end
