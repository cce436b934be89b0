ceripple stand-in converter alone: delivered power against the switch-resistance setting (decision calibration)
*@ cpu: 14 (3 uA, KS = 31.6: 13.9 CPU-s; 6-14 over the calibration grid, 4 currents x 34 KS at tt/27; measured 2026-12-17 on a loaded 8-core machine)
* The bench-only 1:4 stand-in of tb_ceripple_decision / tb_monitor_transfer (same caps, same time
* scaling, same smooth switch law), with every switch resistance scaled by KS. ceripple.decision
* bisects KS for the second setting of the 3 % decision (power (1 - DELTA) x the first). It has no
* chip device: corner and temperature do not change its result (the solar cell is held at 27 C).
* Conditions: ISRC (A), FSW (the converter's clock at ISRC, Hz), KS (switch resistance factor,
* 1 = 200 ohm).
.param TB_F = {FSW}
.param TB_FB = 10k
.param TB_K = {TB_F/TB_FB}
.param TB_TNO = {0.02/TB_FB}
Xsol vin 0 solar iph={ISRC}
CIN vin 0 {0.2n*TB_K}
VST vst 0 1.2
.func gsw(x) {1/(200*KS*(1+exp(-(x-0.6)*40))) + 1e-12}
B11 f1t vin I = V(f1t,vin)*gsw(V(ph1))
B12 f1b 0 I = V(f1b)*gsw(V(ph1))
B13 f2t vin I = V(f2t,vin)*gsw(V(ph1))
B14 f2b 0 I = V(f2b)*gsw(V(ph1))
B15 f3t vin I = V(f3t,vin)*gsw(V(ph1))
B16 f3b 0 I = V(f3b)*gsw(V(ph1))
B21 f1b vin I = V(f1b,vin)*gsw(V(ph2))
B22 f1t f2b I = V(f1t,f2b)*gsw(V(ph2))
B23 f2t f3b I = V(f2t,f3b)*gsw(V(ph2))
B24 f3t vst I = V(f3t,vst)*gsw(V(ph2))
C1 f1t f1b {43.2p*TB_K}
C2 f2t f2b {43.2p*TB_K}
C3 f3t f3b {43.2p*TB_K}
.ic v(vin)=0.30 v(f1t)=0.30 v(f1b)=0 v(f2t)=0.30 v(f2b)=0 v(f3t)=0.30 v(f3b)=0
VP1 ph1 0 PULSE(0 1.2 0 100n 100n {0.75/TB_FB - TB_TNO - 100n} {1/TB_FB})
VP2 ph2 0 PULSE(0 1.2 {0.75/TB_FB} 100n 100n {0.25/TB_FB - TB_TNO - 100n} {1/TB_FB})
* the decision bench's tolerances: with the defaults (reltol 1e-3, chgtol 1e-14) the 32 ns switch
* transients at KS = 1 lost charge numerically; the stand-in read 81.8 nW at 1 uA where the same
* circuit gives 90.8 nW at these tolerances (V_IN 0.3281 V in both) and the decision chain 89-90.5 nW,
* so the calibrated B setting sat 10.7 % below A instead of 3 % (docs/cells/ceripple.md).
.option chgtol=1e-18 abstol=1e-12 reltol=1e-4
.control
echo "COND ISRC $&ISRC"
echo "COND FSW $&FSW"
echo "COND KS $&KS"
* step budget: reference 3110 accepted points (3 uA, KS = 1, the most over the calibration grid of
* ceripple.decision: ISRC 1, 3, 10, 40 uA x KS 1 .. 2000, 2631-3110; no chip device, so no corner
* changes it; measured 2026-12-17), 1.5x
stop after 4665
* 20 cycles to settle (V_IN time constant <= 5 cycles at 1 uA), 20 cycles averaged
tran 5u 4m uic
let npts = length(time)
if npts >= 4665
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
  quit
end
meas tran ist avg i(vst) from=2m to=4m
meas tran vinav avg v(vin) from=2m to=4m
let pdel = 1.2*ist
echo METRIC standin_pdel $&pdel
echo METRIC standin_vin $&vinav
.endc
.end
