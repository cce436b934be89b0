tb_comparator_offset -- input offset (binary search), kickback on 3.3 pF, delay at 1 mV overdrive
*@ cells: comparator
* Conditions: VCM (input common mode, V; 0.6 if not given), MCONLY (1: offset only; optional). Seed -> tt_mm etc. (runner).
* Instance A: inputs from ideal sources (offset search, delay).
* Instance B: inputs on 3.3 pF caps that float after t=0.3us, as on C_INT1/C_INT2 (kickback).
VDD VSTORE 0 1.2
IBA VSTORE IBA 5n
IBB VSTORE IBB 5n
VF FIRE 0 PULSE(0 1.2 0.5u 10n 10n 4u 6u)
* d(t) = VOS + VDS*SG: SG flips the overdrive sign each decision for the delay run
VCMS cm 0 DC 0.6
VOSS vos 0 DC 0
VDSS vds 0 DC 0
VSG sg 0 PWL(0 -1 5u -1 5.01u 1 11u 1 11.01u -1)
BP inpa 0 V = v(cm) + 0.5*(v(vos) + v(vds)*v(sg))
BN inna 0 V = v(cm) - 0.5*(v(vos) + v(vds)*v(sg))
XA VSTORE 0 IBA inpa inna FIRE douta comparator
* sampling switches open before the first FIRE; the caps then hold the inputs alone
VSW swc 0 PWL(0 1 0.3u 1 0.31u 0)
SP inpa inpb swc 0 swmod
SN inna innb swc 0 swmod
.model swmod sw vt=0.5 vh=0.1 ron=1k roff=1e15
CP inpb 0 3.3p
CN innb 0 3.3p
XB VSTORE 0 IBB inpb innb FIRE doutb comparator
.control
let vc = 0.6
let vc = vcm
alter vcms dc = vc
* one decision per tran (t < 5u so SG = -1, VDS = 0): DOUT at 2us tells the sign of d - offset
* tmax 1-3 ns: with much longer steps the trapezoidal rule parks the latch on its unstable balance point
let lo = -0.012
let hi = 0.012
let nund = 0
let k = 0
while k < 11
  let mid = (lo + hi)/2
  alter voss dc = mid
  tran 0.5n 2u 0 3n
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
let vos = (lo + hi)/2
echo "METRIC comparator_offset $&vos"
* decisions not taken within 1.5 us of FIRE (0 = the search is valid)
echo "METRIC comparator_undecided $&nund"
* MCONLY=1 (optional condition) stops here: the Monte-Carlo only needs the offset
let mco = 0
let mco = mconly
if mco > 0.5
  quit
end
* three decisions at d = vos -1m, +1m, -1m (FIRE at 0.5, 6.5, 12.5 us)
alter voss dc = vos
alter vdss dc = 0.001
tran 0.2n 17u 0 1n
meas tran tdr trig v(fire) val=0.6 rise=2 targ v(douta) val=0.6 rise=1 td=6u
meas tran tdf trig v(fire) val=0.6 rise=3 targ v(douta) val=0.6 fall=1 td=12u
let dly = max(tdr, tdf)
echo "METRIC comparator_delay $&dly"
echo "METRIC comparator_delay_rise $&tdr"
echo "METRIC comparator_delay_fall $&tdf"
* kickback: disturbance of each floating cap relative to its value just before the first FIRE
meas tran p0 find v(inpb) at=0.45u
meas tran n0 find v(innb) at=0.45u
let ep = v(inpb) - p0
let en = v(innb) - n0
let ed = ep - en
meas tran pmax max ep from=0.45u to=17u
meas tran pmin min ep from=0.45u to=17u
meas tran nmax max en from=0.45u to=17u
meas tran nmin min en from=0.45u to=17u
meas tran dmax max ed from=0.45u to=17u
meas tran dmin min ed from=0.45u to=17u
* held error left on the caps after one full decision (FIRE back low)
meas tran dnet find ed at=5.5u
meas tran pnet find ep at=5.5u
let kse = max(max(abs(pmax), abs(pmin)), max(abs(nmax), abs(nmin)))
let kdf = max(abs(dmax), abs(dmin))
echo "METRIC comparator_kickback $&kse"
echo "METRIC comparator_kickback_diff $&kdf"
echo "METRIC comparator_kickback_held_diff $&dnet"
echo "METRIC comparator_kickback_held_cm $&pnet"
meas tran db1 find v(doutb) at=4u
meas tran db2 find v(doutb) at=10u
echo "METRIC comparator_capin_dout1 $&db1"
echo "METRIC comparator_capin_dout2 $&db2"
.endc
.end
