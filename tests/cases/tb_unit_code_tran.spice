code map by transient: the block's and the converter cell's charging-path conductance at each width code
*@ cpu: 120 (tt/27, NSET 8, NAVG 2: 113.5 CPU-s; measured 2026-12-18)
*@ cells: scbc monitor comparator coldstart ceripple
* The cross-check of tb_ceripple_code by another method (tests/test_code_map.py): the same two circuits
* (the top cell `ceripple` as the netlist wires it, and the converter cell alone) and the same state (CLK
* high: PH1 stands), but a large-signal transient instead of a small-signal AC point. VIN carries a
* VIN_A sine at VIN_F about its DC level; after NSET periods (the flying caps settle about the sine), the
* current is projected on the sine over NAVG periods: G = (2 / (NAVG T)) int i(t) sin(w t) dt / VIN_A, the
* in-phase (conductance) part, what .ac's Re(Y) is at the same frequency.
Vin VIN 0 DC {VIN} SIN({VIN} {VIN_A} {VIN_F})
Vinr VINR 0 DC {VIN} SIN({VIN} {VIN_A} {VIN_F})
VST VSTORE 0 1.2
VCLK CLK 0 1.2
VEN EN 0 1.2
VS0 SW0 0 0
VS1 SW1 0 0
VS2 SW2 0 0
VS3 SW3 0 0
IBM VSTORE IBIAS_MON 5n
VIC IBIAS_CMP VSTORE 0
VRST RST 0 1.2
VSEL SEL 0 0
VHOLD HOLD 0 0
VFIRE FIRE 0 0
XDUT VIN VSTORE 0 CLK EN SW0 SW1 SW2 SW3 IBIAS_MON IBIAS_CMP RST SEL HOLD FIRE DOUT CSDONE ceripple
XREF VINR VSTORE 0 CLK EN SW0 SW1 SW2 SW3 PH1R PH2R FLYRT FLYRB scbc
.control
echo "COND VIN $&VIN"
echo "COND VIN_F $&VIN_F"
echo "COND VIN_A $&VIN_A"
echo "COND NSET $&NSET"
echo "COND NAVG $&NAVG"
* step budget: reference 20 accepted points per period at most (a fixed step of T/20), 16 runs of
* NSET + NAVG periods: the budget is 1.5x that count per run
let tper = 1/VIN_F
let tend = (NSET + NAVG)*tper
let tstep = tper/20
let t0 = NSET*tper
let budget = ceil(1.5*20*(NSET + NAVG))
let c = 0
while c lt 16
  let b0 = floor(c/1) - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let v0 = 1.2*b0
  let v1 = 1.2*b1
  let v2 = 1.2*b2
  let v3 = 1.2*b3
  alter vs0 dc = $&v0
  alter vs1 dc = $&v1
  alter vs2 dc = $&v2
  alter vs3 dc = $&v3
  stop after $&budget
  tran $&tstep $&tend 0 $&tstep
  let npts = length(time)
  if npts >= budget
    let tl = time[npts-1]
    echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
    quit
  end
  let w = 2*pi*VIN_F
  let pt = -i(vin)*sin(w*time)
  let pr = -i(vinr)*sin(w*time)
  meas tran qt integ pt from=$&t0 to=$&tend
  meas tran qr integ pr from=$&t0 to=$&tend
  let yt = 2*qt/(NAVG*tper*VIN_A)
  let yr = 2*qr/(NAVG*tper*VIN_A)
  echo METRIC tran_g_$&c $&yt
  echo METRIC tran_gref_$&c $&yr
  destroy
  let c = c + 1
end
.endc
.end
