* one native device (XN1); the model is also named in this comment: sky130_fd_pr__nfet_03v3_nvt
.subckt coldstart VIN VSTORE VSS CSDONE
XN1 VIN CSDONE VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8
XN2 CSDONE VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
.ends coldstart
