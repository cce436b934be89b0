monitor transfer on the real converter: integrator output against power delivered, and the sampling error
*@ cpu: 500 (full form, ss/-20 40 uA, D = 256, CHGTOL 1e-16: 497 CPU-s; the CI form 189-231 CPU-s at 40 uA; measured 2026-12-17, 4-6 runs sharing 8 cores)
*@ cells: scbc monitor
*@ stimulus: monitor_seq_drive
* The monitor's analog core on the real converter, as tb_monitor_cds (solar source at ISRC; FSW and CODE
* derived by the spec's converter rule; the sequence from `monitor_seq_drive`, SEQ = 0 replayed, 1 the
* real sequencer). Conditions: ISRC, NMEAS, NRESET, W0, DLOG2 (the replay's division; see the spec row).
*
* Figures:
*   monitor_pdel: power the converter delivers into the store over the NMEAS measurements (its own
*     ammeter: the core's supply current is not in it).
*   monitor_vint: the integrator output the monitor builds in a fixed TB_TW = 1 ms with the design's
*     division D_net = 2^DIV_LOG2 of the netlist: (VINT1 - VINT2)/NMEAS * TB_TW*FSW/D_net. A fixed time
*     window makes the output track energy: the step per measurement follows the ripple (~ISRC/FSW) and
*     the number of measurements in the window follows FSW.
*   monitor_sampling_error: at the instant each sampling switch opens (csb's, bottom-plate sampling:
*     smp falls through mid-rail), the voltage across C_S against FLY1's own voltage at that instant,
*     as % of FLY1's ripple between the two instants (half A: V_high at the PH1 fall, half B: V_low at
*     the PH2 fall); the larger of the two halves, signed, over the NMEAS measurements.
*   monitor_gain_tr: the integrator step per measurement over the ripple C_S holds (as monitor_gain).
.param TB_T = {1/FSW}
.param TB_N = {NMEAS}
.param TB_TW = 1m
.param TB_DNET = {pwr(2, DIV_LOG2)}
.csparam TB_T = {TB_T}
.csparam TB_N = {TB_N}
.csparam TB_TW = {TB_TW}
.csparam TB_DNET = {TB_DNET}
* hand estimate of the steady flying-cap voltage (as tb_scbc_efficiency) so the converter starts near it
.param ctot_est=129.5p ron_est={8e3/max(CODE,1)}
.param vc_est={min(0.7, (1.2 + ISRC/4*(9/(ctot_est*FSW) + 20*ron_est))/4)}

Xsol vin 0 solar iph={ISRC}
VST vst 0 1.2
* the converter's own ammeter: power into the store without the monitor's supply current
VMS vst vsto 0
Vclk clk 0 PULSE(1.2 0 {0.75*TB_T} 1n 1n {0.25*TB_T-1n} {TB_T})
Ven en 0 1.2
VS0 sw0 0 {1.2*(CODE - 2*floor(CODE/2))}
VS1 sw1 0 {1.2*(floor(CODE/2) - 2*floor(CODE/4))}
VS2 sw2 0 {1.2*(floor(CODE/4) - 2*floor(CODE/8))}
VS3 sw3 0 {1.2*(floor(CODE/8) - 2*floor(CODE/16))}
X1 vin vsto 0 clk en sw0 sw1 sw2 sw3 ph1 ph2 fly1t fly1b scbc
.ic v(vin)={vc_est} v(fly1t)={vc_est} v(fly1b)=0 v(x1.t2)={vc_est} v(x1.b2)=0 v(x1.t3)={vc_est} v(x1.b3)=0 v(x1.h)={vc_est} v(x1.vhi)={vc_est+1.1}

IBM vst ibias 5n
VRST rst 0 PULSE(1.2 0 {TB_TRST} 1n 1n 1 2)
VHOLD hold 0 PULSE(0 1.2 {TB_THOLD} 1n 1n 1 2)
VSEL sel 0 {1.2*TB_SEL}
Xdrv vst 0 ph1 ph2 rst sel hold rsti sa sb sp tr int1 int2 fb p monitor_seq_drive
Xcore vst 0 ibias ph1 ph2 fly1t fly1b rsti sa sb sp tr int1 int2 fb p vint1 vint2 monitor_core

.control
echo "COND ISRC $&ISRC"
echo "COND FSW $&FSW"
echo "COND CODE $&CODE"
echo "COND NMEAS $&NMEAS"
echo "COND NRESET $&NRESET"
echo "COND W0 $&W0"
echo "COND SEQ $&SEQ"
echo "COND CHGTOL $&CHGTOL"
echo "COND TXMIN $&TXMIN"
* Numerical accuracy is a condition of the row (CHGTOL, the step control's charge tolerance, set after
* every reset): ngspice's default 1e-14 C is 5-20 % of a C_S packet (50-230 fC); against 1e-16 it moved
* the residual by 0.14 mV and the gain by 0.12 % (tt 10 uA, D = 64: +0.17 against +0.03 mV, 0.1964
* against 0.1966) at half the CPU. A step limit of T/10 instead of T/30 moved the residual by 1.2 mV.
* The CI form runs the default, the full form 1e-16 (spec/ceripple.yaml).
* step budget: reference 310 accepted points per converter cycle of the transient (the full form's most:
* 83487 in 274 cycles at ss/-20 40 uA, CHGTOL 1e-16; the CI form, CHGTOL 1e-14, 111-118 over 1/10/40 uA and
* tt/27, ss/-20, ff/85; measured 2026-12-17), 1.5x.
let ncyc = TB_TEND/TB_T + 0.5
let budget = ceil(1.5*310*ncyc)
let bud_k = floor(budget/1000)
let bud_r = budget - 1000*bud_k
let bud_1 = floor(bud_r/100)
let bud_2 = floor(bud_r/10) - 10*bud_1
let bud_3 = bud_r - 100*bud_1 - 10*bud_2
let tmax = TB_T/30
option chgtol=$&CHGTOL
stop after $&bud_k$&bud_1$&bud_2$&bud_3
tran $&tmax $&TB_TEND 0 $&tmax
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
  quit
end
* i(vms) flows into the converter's VSTORE pin: the delivered power is its negative
let pst = -1.2*i(vms)
meas tran pdel avg pst from=$&TB_T0 to=$&TB_T1
meas tran vin_avg avg v(vin) from=$&TB_T0 to=$&TB_T1
let trd = TB_TEND - 0.1*TB_T
meas tran v1 find v(vint1) at=$&trd
meas tran v2 find v(vint2) at=$&trd
let dvm = (v1 - v2)/TB_N
let vint = dvm*TB_TW*FSW/TB_DNET
* sampling: per measurement m, half A samples in cycle k+1 (PH1), half B in cycle k+D/2+1 (PH2)
let vcs = v(xcore.csa) - v(xcore.csb)
let fly = v(fly1t) - v(fly1b)
let m = 0
let rs = 0
let rt = 0
let emax = 0
while m lt TB_N
  let tk = TB_T0 + m*TB_D*TB_T
  let fa = tk + 1.5*TB_T
  let fbx = tk + (0.5*TB_D + 1.9)*TB_T
  meas tran ta when v(xcore.smp)=0.6 fall=1 from=$&fa
  meas tran tb when v(xcore.smp)=0.6 fall=1 from=$&fbx
  meas tran csa_a find vcs at=$&ta
  meas tran fly_a find fly at=$&ta
  meas tran csa_b find vcs at=$&tb
  meas tran fly_b find fly at=$&tb
  let rip = fly_a - fly_b
  let ea = 100*(csa_a - fly_a)/rip
  let eb = 100*(csa_b - fly_b)/rip
  echo "# measurement $&m: t_open A $&ta B $&tb FLY1 $&fly_a / $&fly_b C_S $&csa_a / $&csa_b error A $&ea % B $&eb %"
  if abs(ea) gt abs(emax)
    let emax = ea
  end
  if abs(eb) gt abs(emax)
    let emax = eb
  end
  * C_S held (parked, just before each transfer at k+2 of the half)
  let ha = tk + 1.98*TB_T
  let hb = tk + (0.5*TB_D + 1.98)*TB_T
  meas tran cha find vcs at=$&ha
  meas tran chb find vcs at=$&hb
  let rs = rs + cha - chb
  let rt = rt + rip
  let m = m + 1
end
let g = dvm/(rs/TB_N)
let rtm = rt/TB_N
echo "# FSW=$&FSW vin=$&vin_avg true ripple=$&rtm dV/measurement=$&dvm gain=$&g v1=$&v1 v2=$&v2"
echo METRIC monitor_vint $&vint
echo METRIC monitor_pdel $&pdel
echo METRIC monitor_sampling_error $&emax
echo METRIC monitor_gain_tr $&g
.endc
.end
