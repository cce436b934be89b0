* the native model's name only after inline comment marks of device lines
.subckt coldstart VIN VSTORE VSS CSDONE
XN1 VIN CSDONE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 $ was sky130_fd_pr__nfet_03v3_nvt
XN2 CSDONE VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ; sky130_fd_pr__nfet_03v3_nvt before
.ends coldstart
