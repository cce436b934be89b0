monitor transfer: integrator output vs power delivered to the store (stand-in 1:4 converter)
*@ cells: monitor
* STATUS: not yet validated (the monitor cell does not integrate correctly yet; see docs/cells/monitor.md).
* Condition: ISRC (solar photocurrent). The stand-in converter (ideal switches, bench only) runs at
* TB_F, chosen so the flying-cap ripple spans the brief's ~25 mV (1 uA) .. ~120 mV (40 uA).
* The monitor integrates TB_N measurements (D = 2^DIV_LOG2 cycles each) from reset; HOLD ends it.
.param TB_F = {2.3e5*pwr(ISRC/1e-6, 0.575)}
.param TB_D = 256
.param TB_N = 8
.param TB_NR = 64
.param TB_TNO = {0.02/TB_F}
.param TB_TR = {(TB_NR + 0.75)/TB_F}
.param TB_T0 = {(TB_NR + TB_D/2 + 1)/TB_F}
.param TB_T1 = {TB_T0 + TB_N*TB_D/TB_F}
.param TB_TH = {TB_T1 - 0.25*TB_D/TB_F}
.param TB_TE = {TB_T1 + 6/TB_F}
.csparam TB_T0 = {TB_T0}
.csparam TB_T1 = {TB_T1}
.csparam TB_TE = {TB_TE}
.csparam TB_F = {TB_F}
.csparam TB_N = {TB_N}

* ---- source and stand-in 1:4 series-parallel converter (PH1: caps parallel across VIN;
* PH2: VIN + 3 caps in series into the store)
Xsol vin 0 solar iph={ISRC}
CIN vin 0 2n
.ic v(vin)=0.34
VST vst 0 1.2
.model swm sw(vt=0.6 vh=0.1 ron=200 roff=1e12)
C1 f1t f1b 43.2p
C2 f2t f2b 43.2p
C3 f3t f3b 43.2p
S11 f1t vin ph1 0 swm
S12 f1b 0 ph1 0 swm
S13 f2t vin ph1 0 swm
S14 f2b 0 ph1 0 swm
S15 f3t vin ph1 0 swm
S16 f3b 0 ph1 0 swm
S21 f1b vin ph2 0 swm
S22 f1t f2b ph2 0 swm
S23 f2t f3b ph2 0 swm
S24 f3t vst ph2 0 swm
VP1 ph1 0 PULSE(0 1.2 0 2n 2n {0.5/TB_F - TB_TNO - 2n} {1/TB_F})
VP2 ph2 0 PULSE(0 1.2 {0.5/TB_F} 2n 2n {0.5/TB_F - TB_TNO - 2n} {1/TB_F})

* ---- monitor
* Without these the divider flips state in ngspice 45 on large time steps (chgtol default 1e-14 C
* is above the charge of a min-size logic node, so the step control cannot see its transitions).
* Measured: 3-bit counter + full cell, 50 cycles: only this set counted correctly; ~6x slower.
.option chgtol=1e-18 abstol=1e-15 reltol=1e-4
VDDM vdd 0 1.2
IBM vdd ibias 5n
VRST rst 0 PULSE(1.2 0 {TB_TR} 1n 1n 1 2)
VHOLD hold 0 PULSE(0 1.2 {TB_TH} 1n 1n 1 2)
VSEL sel 0 0
XMON vdd 0 ibias ph1 ph2 f1t f1b rst sel hold vint1 vint2 monitor

.control
option interp
let tstop = TB_TE
let tmax = 0.05/TB_F
tran $&tmax $&tstop
meas tran q_del integ i(vst) from=$&TB_T0 to=$&TB_T1
meas tran v1 find v(vint1) at=$&TB_TE
meas tran v2 find v(vint2) at=$&TB_TE
meas tran vin_avg avg v(vin) from=$&TB_T0 to=$&TB_T1
let pdel = -1.2*q_del/(TB_T1 - TB_T0)
let vint = v1 - v2
* ripple seen at the monitor: V(FLY1) at the end of PH1 minus at the end of PH2, one cycle mid-window
let tk = TB_T0 + floor(0.5*(TB_T1-TB_T0)*TB_F)/TB_F
let ta = tk + 0.5/TB_F - 0.03/TB_F
let tb = tk + 1/TB_F - 0.03/TB_F
meas tran fa find v(f1t,f1b) at=$&ta
meas tran fb find v(f1t,f1b) at=$&tb
let ripple = fa - fb
echo "# F=$&TB_F vin=$&vin_avg ripple=$&ripple v1=$&v1 v2=$&v2"
echo METRIC monitor_vint $&vint
echo METRIC monitor_pdel $&pdel
.endc
.end
