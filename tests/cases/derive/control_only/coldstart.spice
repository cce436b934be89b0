* the native model's name only in dot-lines (an unused wrapper's .subckt/.ends) and a control block
.subckt sky130_fd_pr__nfet_03v3_nvt_wrap d g s b
XW d g s b sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
.ends sky130_fd_pr__nfet_03v3_nvt_wrap
.subckt coldstart VIN VSTORE VSS CSDONE
XN1 VIN CSDONE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
.ends coldstart
.control
echo sky130_fd_pr__nfet_03v3_nvt
.endc
