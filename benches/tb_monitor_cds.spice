monitor CDS on the real converter: residual input-referred offset with a planted amplifier offset VOS (plant: ota_offset)
*@ cpu: 1850 (full form, NMEAS 2 on D = 256, CHGTOL 1e-16: 1527 CPU-s at tt/27, 138326 points in 2 x 529 cycles; ss/tt 1.2 in the CI form, 214 against 180 CPU-s; measured 2026-12-17)
*@ cells: scbc monitor
*@ stimulus: monitor_seq_drive
* The monitor's analog core (`monitor_core`) on the real converter (`scbc`, solar source at ISRC, f_sw and
* width code by the spec's converter rule: FSW, CODE derived), its sequence from `monitor_seq_drive`
* (ceripple/seqref.py, written into the run's folder): SEQ = 0 replays the reference sequence as bench
* sources (no flop in the deck), SEQ = 1 puts the real `monitor_seq` there (the flat monitor: the golden
* cross-check of the pair, make signoff). The converter runs every cycle; the core samples FLY1 with the
* converter's own PH1 / PH2.
* Conditions: VOS (the planted offset, `VOS ninv_os ninv {VOS}` by derivation ota_offset), NMEAS
* (measurements integrated), NRESET (converter cycles under reset: the converter settles from the hand
* estimate below), W0 (cycles from the reset release to the first measurement: the replay presets the
* divider; nothing in the core moves before the first qt edge). D = 2^DIV_LOG2 of the run's netlist.
*
* The same transient is run twice: once with VOS as given, once with VOS = 0 (alterparam + reset).
* Ripple, sampling instants, charge injection and the OTA's own offset are identical in both runs, so
* their difference is the planted offset's effect alone:
*   cds_residual = (dV(VOS) - dV(0)) / (N * g),   g = dV(0) / (N * ripple_sampled)
* dV = VINT1 - VINT2 after N = NMEAS measurements (VINT2 is the unused cap, held at VR). ripple_sampled:
* the mean over the N measurements of the voltage C_S holds after its half-A sample minus after its
* half-B sample (read while parked, just before each transfer), so g is the integrator's own step.
* Without CDS the residual would be 2*VOS (both halves add the offset); with CDS ~0.
.param TB_T = {1/FSW}
.param TB_N = {NMEAS}
.param TB_NR = {NRESET}
.param TB_SEQ = {SEQ}
.csparam TB_T = {TB_T}
.csparam TB_N = {TB_N}
.csparam TB_SEQ = {TB_SEQ}
* hand estimate of the steady flying-cap voltage (as tb_scbc_efficiency) so the converter starts near it
.param ctot_est=129.5p ron_est={8e3/max(CODE,1)}
.param vc_est={min(0.7, (1.2 + ISRC/4*(9/(ctot_est*FSW) + 20*ron_est))/4)}

Xsol vin 0 solar iph={ISRC}
VST vst 0 1.2
Vclk clk 0 PULSE(1.2 0 {0.75*TB_T} 1n 1n {0.25*TB_T-1n} {TB_T})
Ven en 0 1.2
VS0 sw0 0 {1.2*(CODE - 2*floor(CODE/2))}
VS1 sw1 0 {1.2*(floor(CODE/2) - 2*floor(CODE/4))}
VS2 sw2 0 {1.2*(floor(CODE/4) - 2*floor(CODE/8))}
VS3 sw3 0 {1.2*(floor(CODE/8) - 2*floor(CODE/16))}
X1 vin vst 0 clk en sw0 sw1 sw2 sw3 ph1 ph2 fly1t fly1b scbc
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
echo "COND VOS $&VOS"
* Numerical accuracy is a condition of the row (CHGTOL, the step control's charge tolerance, set after
* every reset): ngspice's default 1e-14 C is 5-20 % of a C_S packet (50-230 fC); against 1e-16 it moved
* the residual by 0.14 mV and the gain by 0.12 % (tt 10 uA, D = 64: +0.17 against +0.03 mV, 0.1964
* against 0.1966) at half the CPU. A step limit of T/10 instead of T/30 moved the residual by 1.2 mV.
* The CI form runs the default, the full form 1e-16 (spec/ceripple.yaml).
* step budget: reference 260 accepted points per converter cycle of one transient (CHGTOL 1e-16: 235 at
* tt/27 1 uA D = 16 over its first 33 cycles, 130 at tt/27 10 uA D = 64; CHGTOL 1e-14: 56-57 over tt/27,
* ss/-20, ff/85 at 10 uA; measured 2026-12-17), 1.5x.
let ncyc = TB_TEND/TB_T + 0.5
* SEQ = 1 (the flat monitor, the golden cross-check) clocks the real sequencer's flops with breakpoint
* trains after every CLK edge: reference 700 a cycle (641 over the first 76 cycles at tt/27 10 uA, D = 64;
* 299-314 at 1 uA, D = 16, tt/27, ss/-20, ff/85; CHGTOL 1e-16, measured 2026-12-17)
let budget = ceil(1.5*(260 + 440*TB_SEQ)*ncyc)
let bud_k = floor(budget/1000)
let bud_r = budget - 1000*bud_k
let bud_1 = floor(bud_r/100)
let bud_2 = floor(bud_r/10) - 10*bud_1
let bud_3 = bud_r - 100*bud_1 - 10*bud_2
let tmax = TB_T/30
set run = 0
set vlist = ( $&VOS 0 )
set single = 0
if abs(VOS) lt 1e-15
  set vlist = ( 0 )
  set single = 1
end
foreach vos $vlist
  alterparam VOS = $vos
  reset
  option chgtol=$&CHGTOL
  stop after $&bud_k$&bud_1$&bud_2$&bud_3
  tran $&tmax $&TB_TEND 0 $&tmax
  let npts = length(time)
  if npts >= budget
    let tl = time[npts-1]
    echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
    quit
  end
  unlet npts
  let trd = TB_TEND - 0.1*TB_T
  meas tran v1 find v(vint1) at=$&trd
  meas tran v2 find v(vint2) at=$&trd
  let dv = v1 - v2
  * C_S after each sample, parked, just before its transfer (k+2 of each half, 0.02 T early)
  let vcs = v(xcore.csa) - v(xcore.csb)
  let m = 0
  let rs = 0
  while m lt TB_N
    let ta = TB_T0 + (m*TB_D + 2 - 0.02)*TB_T
    let tb = TB_T0 + (m*TB_D + 0.5*TB_D + 2 - 0.02)*TB_T
    meas tran ca find vcs at=$&ta
    meas tran cb find vcs at=$&tb
    let rs = rs + ca - cb
    let m = m + 1
  end
  let rip = rs/TB_N
  if $run eq 0
    set dvos_s = "$&dv"
  end
  * the gain's ripple from the VOS = 0 run: with the offset the sampling switches start from another
  * C_S charge, and where they do not track FLY1 fully (half B, docs/cells/monitor.md) C_S then holds
  * another voltage
  set rip_s = "$&rip"
  set dv0_s = "$&dv"
  set run = 1
end
let rip = $rip_s
let dvos = $dvos_s
let dv0 = $dv0_s
let g = dv0/(TB_N*rip)
let res = (dvos - dv0)/(TB_N*g)
echo "# sampled ripple=$&rip dV(VOS)=$&dvos dV(0)=$&dv0 gain/measurement=$&g (C_S/C_INT ~0.20)"
echo METRIC cds_residual $&res
echo METRIC monitor_gain $&g
.endc
.end
