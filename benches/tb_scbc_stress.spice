scbc stress: max voltage across any terminal pair of every switch device over one steady period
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
.ic v(VIN)={vc_est} v(FLY1T)={vc_est} v(FLY1B)=0 v(x1.t2)={vc_est} v(x1.b2)=0 v(x1.t3)={vc_est} v(x1.b3)=0


.control
let per = 1/FSW
let ncyc = 120
let tstop = ncyc*per
let tstep = per/50
let tmax = per/30
tran $&tstep $&tstop 0 $&tmax
* window = the last full period
let tlast = tstop - per
let win = time ge tlast
* every switch segment: power device plus, for the AC-coupled pfets, the refresh pair and keeper, which
* share the nodes listed (source/bulk, drain, g, gb); bulk of nfets is VSS (node 0)
let vmax = 0
let d = vecmax(abs(v(fly1t)-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_0)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_0)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_0)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_0)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_0)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_0)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_0)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_0)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g1_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_0)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g2_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2_0)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2_0)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.xs8_0.g))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.xs8_0.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_0.g)-v(x1.xs8_0.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_0.g)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_0.gb)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.xs9_0.g))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.xs9_0.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_0.g)-v(x1.xs9_0.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_0.g)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_0.gb)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(x1.g2b_0))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(vstore))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2b_0)-v(vstore))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_1)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_1)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_1)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_1)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_1)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_1)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_1)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_1)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g1_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_1)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g2_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2_1)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2_1)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.xs8_1.g))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.xs8_1.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_1.g)-v(x1.xs8_1.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_1.g)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_1.gb)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.xs9_1.g))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.xs9_1.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_1.g)-v(x1.xs9_1.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_1.g)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_1.gb)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(x1.g2b_1))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(vstore))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2b_1)-v(vstore))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_2)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_2)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_2)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g1_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g2_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2_2)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2_2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.xs8_2.g))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.xs8_2.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_2.g)-v(x1.xs8_2.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_2.g)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_2.gb)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.xs9_2.g))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.xs9_2.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_2.g)-v(x1.xs9_2.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_2.g)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_2.gb)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(x1.g2b_2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(vstore))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2b_2)-v(vstore))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1t)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_3)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_3)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_3)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.g1_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g1_3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(x1.g2_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(fly1b)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2_3)-v(vin))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2_3)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(vin)-0)*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.xs8_3.g))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(x1.xs8_3.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b2)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_3.g)-v(x1.xs8_3.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_3.g)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs8_3.gb)-v(fly1t))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.xs9_3.g))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.xs9_3.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.b3)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_3.g)-v(x1.xs9_3.gb))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_3.g)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.xs9_3.gb)-v(x1.t2))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(x1.g2b_3))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.t3)-v(vstore))*win)
if d > vmax
 let vmax = d
end
let d = vecmax(abs(v(x1.g2b_3)-v(vstore))*win)
if d > vmax
 let vmax = d
end
echo METRIC scbc_switch_vmax $&vmax
.endc
.end
