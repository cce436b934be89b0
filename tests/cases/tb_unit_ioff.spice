unit-test bench: off-current per um of width (Vgs = 0, |Vds| = 1.2 V) of the switch and logic devices
*@ cpu: 20 (tt/27: a few CPU-s, the kit's model loading and one op)
* W = 1 um each: the device rule's lvt at L = 0.35 um against the regular-Vt devices the logic uses
* (nfet L 0.15 and 0.35, pfet L 0.35), drains at the store's 1.2 V
VDD vdd 0 1.2
VN1 dn1 vdd 0
VN2 dn2 vdd 0
VN3 dn3 vdd 0
VP1 dp1 0 0
VP2 dp2 0 0
XN1 dn1 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35
XN2 dn2 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XN3 dn3 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.35
XP1 dp1 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XP2 dp2 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35
.option gmin=1e-18
.control
op
let n_lvt_035 = i(VN1)
let n_reg_015 = i(VN2)
let n_reg_035 = i(VN3)
let p_lvt_035 = -i(VP1)
let p_reg_035 = -i(VP2)
echo METRIC ioff_nfet_lvt_l035 $&n_lvt_035
echo METRIC ioff_nfet_l015 $&n_reg_015
echo METRIC ioff_nfet_l035 $&n_reg_035
echo METRIC ioff_pfet_lvt_l035 $&p_lvt_035
echo METRIC ioff_pfet_l035 $&p_reg_035
.endc
.end
