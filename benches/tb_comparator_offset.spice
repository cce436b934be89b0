tb_comparator_offset -- input offset (binary search), kickback on 3.3 pF, delay at 1 mV overdrive
*@ cpu: 432 (ss/-20, VCM 0.9: kf = 50, 431.8 and 401.6 CPU-s in two runs; kf = 1 runs 10-21 CPU-s; measured 2026-12-17, 4-9 runs sharing 8 cores)
*@ cells: comparator
* MCONLY = 0 when the row does not give it (the kickback and undecided rows need the whole run)
*@ default: MCONLY=0
* Conditions: VCM (input common mode, V), MCONLY (1: offset only, the Monte-Carlo rows; 0: the whole run).
* Seed -> tt_mm etc. (runner).
* Instance A: inputs from ideal sources (offset search, delay).
* Instance B: inputs on 3.3 pF caps that float after t=50ns, as on C_INT1/C_INT2 (kickback).
VDD VSTORE 0 1.2
* IBIAS_CMP: 5 nA from a mirror-like source on its own rail, which saturates as the pin nears the
* rail (the cell ends the pin on a gate only; an ideal 5 nA source would have no solution there)
VDDB vddb 0 1.2
BIA vddb IBA I = 5n*(1 - exp(-(v(vddb) - v(IBA))/0.05))
BIB vddb IBB I = 5n*(1 - exp(-(v(vddb) - v(IBB))/0.05))
VF FIRE 0 PULSE(0 1.2 0.1u 10n 10n 4u 6u)
* instance B is fired only in the kickback run: idle it costs the offset search almost nothing
VENB enb 0 DC 0
BFB FIREBI 0 V = v(FIRE)*v(enb)
* d(t) = VOS + VDS*SG: SG flips the overdrive sign each decision for the delay run
VCMS cm 0 DC 0.6
VOSS vos 0 DC 0
VDSS vds 0 DC 0
VSG sg 0 PWL(0 -1 5u -1 5.01u 1 11u 1 11.01u -1)
BP inpa 0 V = v(cm) + 0.5*(v(vos) + v(vds)*v(sg))
BN inna 0 V = v(cm) - 0.5*(v(vos) + v(vds)*v(sg))
XA VSTORE 0 IBA inpa inna FIRE douta comparator
* sampling switches open before the first FIRE; the caps then hold the inputs alone
VSW swc 0 PWL(0 1 50n 1 51n 0)
SP inpa inpb swc 0 swmod
SN inna innb swc 0 swmod
.model swmod sw vt=0.5 vh=0.1 ron=1k roff=1e15
CP inpb 0 3.3p
CN innb 0 3.3p
XB VSTORE 0 IBB inpb innb FIREBI doutb comparator
.control
* the common mode the run gives, no fallback: a row that does not give VCM is refused by the runner
let vc = VCM
echo "COND VCM $&vc"
alter vcms dc = vc
let mco = MCONLY
echo "COND MCONLY $&mco"
* Step budgets: every transient runs at a 3 ns max step, so its accepted points follow its window: the
* probe's is fixed (1.3 us), the search's (1.3 us) and the last run's (17 us) are stretched by kf. Per
* decision window the most was 471 points at kf = 1 (ss/-20, tt/27, ff/85, VCM 0.3/0.6/0.9 and 43 mismatch
* seeds a corner; 462-463 without mismatch) and 21709 in 65 us at kf = 50 (ss/-20, VCM 0.9).
* one decision per tran (t < 5u so SG = -1, VDS = 0): DOUT at the end tells the sign of d - offset
* tmax 3 ns: with much longer steps the trapezoidal rule parks the latch on its unstable balance point
* kf stretches every time: at ss -20 C / VCM 0.9 V the pair has |Vgs| <= 0.3 V and a decision takes
* ~40 us instead of ~0.5 us; a probe decision at d = 2 mV picks the scale
let kf = 1
alter voss dc = 0.002
* step budget: reference 471 accepted points (one 1.3 us decision at kf = 1, the most of any probe or search decision: ff/85 mismatch seed 1032; measured 2026-12-17), 1.5x
let budget = 707
stop after 707
tran 0.5n 1.3u 0 3n
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
end
let op1 = v(xa.outp)
let on1 = v(xa.outn)
let slow = min(op1[length(op1)-1], on1[length(on1)-1])
* vectors made after a tran live in its plot and vanish with the next tran: keep them in const
if slow > 0.6
  setplot const
  let kf = 50
end
setplot const
let tw = 1.3e-6*kf
let tpw = 4e-6*kf
let tper = 6e-6*kf
alter @vf[pulse] = [ 0 1.2 0.1u 10n 10n $&tpw $&tper ]
let lo = -0.012
let hi = 0.012
let nund = 0
let k = 0
* one budget for the 11 search decisions, per us of window (stop after breakpoints accumulate: the probe's goes first)
* step budget: reference 362.31 accepted points per us (471 in 1.3 us at kf = 1, ff/85 mismatch seed 1032; kf = 50: 21709 in 65 us, 334.0 per us, ss/-20 VCM 0.9; measured 2026-12-17), 1.5x
let budget = ceil(1.5 * 362.31 * tw/1e-6)
delete all
stop after $&budget
while k < 11
  let mid = (lo + hi)/2
  alter voss dc = mid
  tran 0.5n $&tw 0 3n
  let npts = length(time)
  if npts >= budget
    let tl = time[npts-1]
    echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
  end
  let dd = v(douta)
  let dl = dd[length(dd)-1]
  let op1 = v(xa.outp)
  let on1 = v(xa.outn)
  if min(op1[length(op1)-1], on1[length(on1)-1]) > 0.6
    let nund = nund + 1
  end
  if dl > 0.6
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
setplot const
let vos = (lo + hi)/2
echo "METRIC comparator_offset $&vos"
* decisions not taken within 1.2 us of FIRE (0 = the search is valid)
echo "METRIC comparator_undecided $&nund"
echo "METRIC comparator_time_scale $&kf"
* MCONLY=1 stops here: the Monte-Carlo only needs the offset
if mco > 0.5
  quit
end
* three decisions at d = vos -1m, +1m, -1m (FIRE at 0.1, 6.1, 12.1 us, times kf)
alter voss dc = vos
alter vdss dc = 0.001
alter venb dc = 1
setplot const
let t5 = 5e-6*kf
let t5b = t5 + 10n
let t11 = 11e-6*kf
let t11b = t11 + 10n
let t6 = 6e-6*kf
let t12 = 12e-6*kf
let t55 = 5.5e-6*kf
let tend = 17e-6*kf
alter @vsg[pwl] = [ 0 -1 $&t5 -1 $&t5b 1 $&t11 1 $&t11b -1 ]
* step budget: reference 338.71 accepted points per us (5758 in 17 us at kf = 1, tt/27 and ff/85 VCM 0.9; kf = 50: 283424 in 850 us, 333.4 per us, ss/-20 VCM 0.9; measured 2026-12-17), 1.5x
let budget = ceil(1.5 * 338.71 * tend/1e-6)
* the search's budget goes first
delete all
stop after $&budget
tran 0.2n $&tend 0 3n
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
end
meas tran tdr trig v(fire) val=0.6 rise=2 targ v(douta) val=0.6 rise=1 td=$&t6
meas tran tdf trig v(fire) val=0.6 rise=3 targ v(douta) val=0.6 fall=1 td=$&t12
let dly = max(tdr, tdf)
echo "METRIC comparator_delay $&dly"
echo "METRIC comparator_delay_rise $&tdr"
echo "METRIC comparator_delay_fall $&tdf"
* kickback: disturbance of each floating cap relative to its value just before the first FIRE
meas tran p0 find v(inpb) at=80n
meas tran n0 find v(innb) at=80n
let ep = v(inpb) - p0
let en = v(innb) - n0
let ed = ep - en
meas tran pmax max ep from=80n to=$&tend
meas tran pmin min ep from=80n to=$&tend
meas tran nmax max en from=80n to=$&tend
meas tran nmin min en from=80n to=$&tend
meas tran dmax max ed from=80n to=$&tend
meas tran dmin min ed from=80n to=$&tend
* held error left on the caps after one full decision (FIRE back low)
meas tran dnet find ed at=$&t55
meas tran pnet find ep at=$&t55
let kse = max(max(abs(pmax), abs(pmin)), max(abs(nmax), abs(nmin)))
let kdf = max(abs(dmax), abs(dmin))
echo "METRIC comparator_kickback $&kse"
echo "METRIC comparator_kickback_diff $&kdf"
echo "METRIC comparator_kickback_held_diff $&dnet"
echo "METRIC comparator_kickback_held_cm $&pnet"
let t4 = 4e-6*kf
let t10 = 10e-6*kf
meas tran db1 find v(doutb) at=$&t4
meas tran db2 find v(doutb) at=$&t10
echo "METRIC comparator_capin_dout1 $&db1"
echo "METRIC comparator_capin_dout2 $&db2"
.endc
.end
