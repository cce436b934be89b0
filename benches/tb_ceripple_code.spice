ceripple code: the width code at the block's pins reaches the converter with the pin table's weights
*@ cpu: 60 (tt/27: 52 CPU-s, 16 operating points and AC points; measured 2026-12-18)
*@ cells: scbc monitor comparator coldstart ceripple
*@ valid: block_code_monotonic == 1
* The device under test is the top cell `ceripple` as netlist/ceripple.spice wires it (XDUT); the
* reference is the converter cell `scbc` alone (XREF), its SW0..SW3 pins driven straight from the code's
* bits. The pin table gives the block's SWk the converter's weight 2^k (SW0 1 unit ... SW3 8 units), so at
* every code the converter inside the block must show the conductance the converter cell shows at that
* same code.
*
* What is measured: the conductance of the converter's charging path, seen from VIN. CLK is held high,
* so PH1 stands: S1..S3 tie each flying cap's top plate to VIN and S4..S6 its bottom plate to VSS, through
* the segments the code turns on (segment k: 2^k units of WSW_N_UNIT). At VIN_F the flying caps'
* reactance (~370 ohm for one 43 pF cap at 10 MHz) is below the switches' resistance at the low codes, so
* Re(Y) at VIN climbs with the number of units on: 6.4e-5 S at code 0 (gate and junction paths), 2.4e-4 S
* at code 1, 1.6e-3 S at code 8, 2.6e-3 S at code 15 (tt/27, VIN 0.35 V; measured 2026-12-18). PH2 cannot
* be read this way: with CLK low the series column's nodes float at DC and the operating point is set by
* leakage, not by the switches. Inside the converter segment k's PH2 switches share its SWk input with
* its PH1 switches, so the block's pins are mapped by PH1 alone.
* Both are ideal-source driven (VIN, VSTORE): a conductance, not a power bench.
*
* Conditions: VIN (V, the solar input's level, DC), VIN_F (Hz, the AC point).
* Figures:
*   block_code_error: max over the 16 codes of |G_block(c) - G_cell(c)| / G_unit, in units of the
*     converter's 1-unit segment, G_unit = G_cell(1) - G_cell(0). A code bit wired to the wrong weight
*     moves some code by at least one unit (bit 0 and bit 1 exchanged: codes 1 and 2 by one unit each).
*   block_code_g_<c>, block_code_gref_<c>: the two conductances at code c (S), for the cross-check
*     (tests/test_code_map.py measures the same by a transient).
*   block_code_monotonic: 1 when G_cell rises with every step of the code, 0 .. 15 (the reference
*     converter is binary-weighted and each unit adds conductance): a validity gate, a reference that
*     is not is no reference.
Vin VIN 0 DC {VIN} AC 1
Vinr VINR 0 DC {VIN} AC 1
VST VSTORE 0 1.2
VCLK CLK 0 1.2
VEN EN 0 1.2
VS0 SW0 0 0
VS1 SW1 0 0
VS2 SW2 0 0
VS3 SW3 0 0
* the block's other pins at their idle levels: monitor in reset, comparator not fired; the bias pins as
* the pin table says (5 nA into IBIAS_MON from the store, IBIAS_CMP tied to VSTORE)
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
* no transient (16 operating points, one AC point each): no step budget to set
let ytop = vector(16)
let yref = vector(16)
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
  ac lin 1 $&VIN_F $&VIN_F
  let yt1 = real(-i(vin))
  let yr1 = real(-i(vinr))
  let ytop[c] = yt1
  let yref[c] = yr1
  destroy
  let c = c + 1
end
let gunit = yref[1] - yref[0]
let err = 0
let mono = 1
let c = 0
while c lt 16
  let e = abs(ytop[c] - yref[c])/gunit
  if e gt err
    let err = e
  end
  if c gt 0
    if yref[c] le yref[c - 1]
      let mono = 0
    end
  end
  let ytc = ytop[c]
  let yrc = yref[c]
  echo METRIC block_code_g_$&c $&ytc
  echo METRIC block_code_gref_$&c $&yrc
  let c = c + 1
end
echo METRIC block_code_monotonic $&mono
echo METRIC block_code_error $&err
.endc
.end
