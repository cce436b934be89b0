* cold start without natives: the sky130_fd_pr__nfet_03v3_nvt pair of the real cell is named here only
.subckt coldstart VIN VSTORE VSS CSDONE
XN1 VIN CSDONE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
XP1 CSDONE VIN VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends coldstart
