* the native model on a continuation line of its device
.subckt coldstart VIN VSTORE VSS CSDONE
XN1 VIN CSDONE VSS VSS
+ sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8
.ends coldstart
