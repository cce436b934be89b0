monitor noise: OTA input-referred noise at its operating point, and kT/C of C_SAMPLE / C_INT
*@ cpu: 12 (tt/27: 11.8 CPU-s; ss/-20 11.1, ff/85 10.7; op, noise and ac only, no transient; measured 2026-12-17 on a loaded 8-core machine)
*@ cells: monitor
* The OTA and its bias exactly as instanced in `monitor` (monitor_bias, monitor_ota), in unity
* feedback at VR (its integrating-phase DC operating point). Band: 1 Hz .. 100 kHz (above the
* OTA's closed-loop bandwidth, so the figure holds the whole noise the samples can see).
VDD vdd 0 1.2
IB vdd ibias 5n
XB ibias vbp vr vdd 0 monitor_bias
* input source on the non-inverting input: noise is referred to it
VIN inp vr DC 0 AC 1
XO out inp out vbp vdd 0 monitor_ota
* C_S and one C_INT at the kit's values, for the kT/C term (measured, not assumed)
XCS a 0 sky130_fd_pr__cap_mim_m3_1 w={CS_W} l={CS_L}
XCI b 0 sky130_fd_pr__cap_mim_m3_1 w={CI_W} l={CI_L} mult={CI_M} m={CI_M}
VCS a 0 DC 0 AC 1
VCI b 0 DC 0 AC 1
.control
op
echo "# vr = $&v(vr) V"
noise v(out) vin dec 20 1 100k
setplot noise2
echo METRIC monitor_ota_vn $&inoise_total
ac lin 1 1k 1k
let cs = abs(i(vcs))/(2*3.14159265*1e3)
let ci = abs(i(vci))/(2*3.14159265*1e3)
let kt = 1.380649e-23*(273.15+27)
* per measurement: two samplings and two transfers each leave kT/C_S on C_S (input-referred
* directly), plus the one reset of C_INT referred back through the gain C_S/C_INT
let ktc = sqrt(4*kt/cs + kt*ci/(cs*cs))
echo "# Cs=$&cs Cint=$&ci (kT at 300 K)"
echo METRIC monitor_ktc $&ktc
.endc
.end
