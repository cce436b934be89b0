scbc stress: max voltage across any terminal pair of every switch device over one steady period
*@ cpu: 38 (ff/-20: 30.7 and 37.7 CPU-s in two runs; tt/27 26.7, ss/85 28.4; measured 2026-12-17, 4-9 runs sharing 8 cores)
*@ cells: scbc
* conditions: ISRC (40u), FSW (Hz), CODE (15)
* the solar model (subckt solar P N iph tramp) comes from tests/cases/solar.spice, which the runner
* includes in every deck: IS/N live only there
* hand estimate of the steady flying-cap voltage so the transient starts near steady state:
* VSTORE = 4 Vin - Iout (R_SSL + R_FSL), Iout = ISRC/4, R_SSL = 9/(C_tot f), R_FSL ~ 20 R_on(CODE)
.param ctot_est=129.5p ron_est={8e3/max(CODE,1)}
.param vc_est={min(0.7, (1.2 + ISRC/4*(9/(ctot_est*FSW) + 20*ron_est))/4)}
.param tper={1/FSW}

Xsol vsrc 0 solar iph={ISRC}
* ammeter: source current into the converter
Vmeas vsrc VIN 0
* ideal store
Vsto VSTORE 0 1.2
* CLK high = PH1 for 3/4 of the period: with a current-fed input the parallel phase must take 3/4 of the
* source charge (3 caps) and the series phase 1/4 (1 cap), or VIN swings into the cell diode
Vclk CLK 0 PULSE(1.2 0 {0.75*tper} 1n 1n {0.25*tper-1n} {tper})
Ven EN 0 1.2
VS0 SW0 0 {1.2*(CODE - 2*floor(CODE/2))}
VS1 SW1 0 {1.2*(floor(CODE/2) - 2*floor(CODE/4))}
VS2 SW2 0 {1.2*(floor(CODE/4) - 2*floor(CODE/8))}
VS3 SW3 0 {1.2*(floor(CODE/8) - 2*floor(CODE/16))}
X1 VIN VSTORE 0 CLK EN SW0 SW1 SW2 SW3 PH1 PH2 FLY1T FLY1B scbc
* reference solar cell for the maximum-power point (swept alone by its own source)
Xref vref 0 solar iph={ISRC}
Vref vref 0 0
* CLK starts high = PH1 (parallel charge): caps tops at Vc, bottoms at 0
.ic v(VIN)={vc_est} v(FLY1T)={vc_est} v(FLY1B)=0 v(x1.t2)={vc_est} v(x1.b2)=0 v(x1.t3)={vc_est} v(x1.b3)=0 v(x1.h)={vc_est} v(x1.vhi)={vc_est+1.1}


.control
echo "COND ISRC $&ISRC"
echo "COND FSW $&FSW"
echo "COND CODE $&CODE"
* Same 40-cycle run as tb_scbc_efficiency (settled after 10 cycles from the hand-model .ic).
let per = 1/FSW
let ncyc = 40
let tstop = ncyc*per
let tstep = per/50
let tmax = per/30
* the run is ncyc converter cycles whatever FSW is: the budget is counted per cycle
* step budget: reference 115.03 accepted points per cycle (4601 in 40 cycles at ff/-20, ISRC 40 uA, FSW 1.5 MHz, CODE 15; tt/27 4487, ss/85 4449; measured 2026-12-17), 1.5x
let budget = ceil(1.5 * 115.03 * ncyc)
stop after $&budget
tran $&tstep $&tstop 0 $&tmax
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
end
* window = the last full period
let tlast = tstop - per
let win = time ge tlast
* every terminal pair of every converter device, all four segments (code 15): power switches (nfet bulk
* = VSS, pfet bulk = its upper terminal / VSTORE), the S10 drivers on the raised rail vhi and the vhi
* pump (the only devices that see more than VSTORE)
let vmax = 0
let d = vecmax(abs(v(fly1t)-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_0)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_0)-v(x1.t3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-v(x1.t3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.t3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(fly1b))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.b2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.b3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g7_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-v(x1.g2_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g7_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g89_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(x1.b2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(x1.g89_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g89_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g89_0)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g10_0)-v(x1.t3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vstore)-v(x1.t3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vstore)-v(x1.g10_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(sw0)-v(x1.g10_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph2)-v(x1.g10_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g10_0)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph2)-v(sw0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(sw0)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph2)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g10_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(sw0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(ph2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_1)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_1)-v(x1.t3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g7_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-v(x1.g2_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g7_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g89_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(x1.g89_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g89_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g89_1)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g10_1)-v(x1.t3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vstore)-v(x1.g10_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(sw1)-v(x1.g10_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph2)-v(x1.g10_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g10_1)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph2)-v(sw1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(sw1)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g10_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(sw1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_2)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_2)-v(x1.t3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g7_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-v(x1.g2_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g7_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g89_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(x1.g89_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g89_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g89_2)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g10_2)-v(x1.t3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vstore)-v(x1.g10_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(sw2)-v(x1.g10_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph2)-v(x1.g10_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g10_2)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph2)-v(sw2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(sw2)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g10_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(sw2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_3)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_3)-v(x1.t3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g7_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-v(x1.g2_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g7_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g89_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(x1.g89_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g89_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g89_3)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g10_3)-v(x1.t3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vstore)-v(x1.g10_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(sw3)-v(x1.g10_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph2)-v(x1.g10_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g10_3)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph2)-v(sw3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(sw3)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.g10_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(sw3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.h)-v(x1.xp))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph1)-v(x1.h))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-v(x1.h))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.h))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph1)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(ph1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(ph1)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.h)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(0-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(en)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vstore)-v(x1.vhi))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(en)-v(vstore))*win)
if d > vmax
 let vmax = d
end
let vhimax = vecmax(v(x1.vhi)*win)
echo METRIC scbc_switch_vmax $&vmax
echo METRIC scbc_vhi_max $&vhimax
.endc
.end
