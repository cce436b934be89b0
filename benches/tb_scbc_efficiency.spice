scbc efficiency: solar model -> scbc -> ideal 1.2 V store, steady state at ISRC, FSW, CODE
*@ cpu: 42 (ss/-20, ISRC 10 uA, FSW 375 kHz, CODE 7: 41.4 and 38.1 CPU-s in two runs; the full grid 25-41 CPU-s; measured 2026-12-17, 4-9 runs sharing 8 cores)
*@ cells: scbc
* the two 15-cycle windows agree within 1 %: P_store is settled (see the run length below)
*@ valid: scbc_settle < 0.01
* KF, KC: the tuning grid's factors on the converter rule (spec rows); a run given FSW and CODE directly
* (the sizing search's verify) has none
*@ optional: KF KC
* conditions: ISRC (A, photocurrent), FSW (Hz), CODE (0..15 switch width code); KF, KC only echoed (they made
* FSW and CODE)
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
echo "COND KF $&KF"
echo "COND KC $&KC"
* P_mpp of the source at this temperature: dc sweep of the reference cell alone, then a 0.1 mV sweep
* around the coarse maximum
dc Vref 0 0.9 2m
let pref = v(vref)*i(vref)
let pmpp0 = vecmax(pref)
let vmpp = vecmax(v(vref)*(pref ge pmpp0))
let va = vmpp - 0.004
let vb = vmpp + 0.004
dc Vref $&va $&vb 0.1m
let pref = v(vref)*i(vref)
let pmpp = vecmax(pref)
set pmppv = "$&pmpp"
* Run length: with every cap node started at the hand-model level (.ic above) P_store is flat after the
* first 10 cycles within window noise (0.1-0.3 %, +-1 % at 1 uA) at tt 1/40 uA and ff 85 C 1/10 uA
* (10-cycle window averages over 100-150 cycles, docs/cells/scbc.md). 40 cycles: 10 to settle, then two 15-cycle windows; scbc_settle
* is their relative difference and must stay < 1 %. Default trapezoidal integration: gear moved P_store
* by 1.5 % (numerical damping), halving the max step moved it < 0.1 %.
let per = 1/FSW
let ncyc = 40
let nmeas = 15
let tstop = ncyc*per
let tstep = per/50
let tmax = per/30
* the run is ncyc converter cycles whatever FSW is: the budget is counted per cycle (the dc sweeps above
* run before any stop after). The most per cycle over the rows' grid (ISRC 1-40 uA, KF 0.7/1/1.4, KC
* 0.5/1/2, tt/27, ss/-20, ff/85: 4031-4973 points) and the sizing search's verify points (FSW 89 kHz -
* 1.585 MHz, CODE 1-4, its own switch widths: 3919-4219)
* step budget: reference 124.33 accepted points per cycle (4973 in 40 cycles at ss/-20, ISRC 10 uA, KF 0.7, KC 2: FSW 262.5 kHz, CODE 14; measured 2026-12-17), 1.5x
let budget = ceil(1.5 * 124.33 * ncyc)
stop after $&budget
tran $&tstep $&tstop 0 $&tmax
* the lets above live in the dc plot: set them again in the tran plot
let per = 1/FSW
let ncyc = 40
let nmeas = 15
let tstop = ncyc*per
let budget = ceil(1.5 * 124.33 * ncyc)
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
end
let tstart = (ncyc-nmeas)*per
let pmpp = $pmppv
let pin_t = v(vin)*i(vmeas)
let pout_t = 1.2*i(vsto)
meas tran pin AVG pin_t from=$&tstart to=$&tstop
meas tran pout AVG pout_t from=$&tstart to=$&tstop
meas tran vinav AVG v(vin) from=$&tstart to=$&tstop
* settling check: the same average one window earlier
let tst2 = tstart - nmeas*per
meas tran pout_prev AVG pout_t from=$&tst2 to=$&tstart
let effc = pout/pin
let effe = pout/pmpp
echo METRIC scbc_pin $&pin
echo METRIC scbc_pout $&pout
echo METRIC scbc_eff_conv $&effc
echo METRIC scbc_eff_e2e $&effe
echo METRIC scbc_vin $&vinav
echo METRIC scbc_pmpp $&pmpp
echo METRIC scbc_pout_prev $&pout_prev
let settle = abs(pout - pout_prev)/max(abs(pout), 1e-15)
echo METRIC scbc_settle $&settle
.endc
.end
