scbc sleep leakage: EN low, store at 1.2 V, source dark (LIGHT=0) or lit at ISRC (LIGHT=1)
*@ cpu: 13 (ss/-20, LIGHT 1: 12.1 CPU-s; LIGHT 0 and the other corners 10.3-11.8; measured 2026-12-17, 4-9 runs sharing 8 cores)
*@ cells: scbc
* conditions: LIGHT (0/1), ISRC (A)
Xsol VIN 0 solar iph={LIGHT*ISRC}
Vsto VSTORE 0 1.2
* sleep: clock stopped, enable low, widest code (most off-devices hanging on the store)
Vclk CLK 0 0
Ven EN 0 0
VS0 SW0 0 1.2
VS1 SW1 0 1.2
VS2 SW2 0 1.2
VS3 SW3 0 1.2
X1 VIN VSTORE 0 CLK EN SW0 SW1 SW2 SW3 PH1 PH2 FLY1T FLY1B scbc
.control
* no transient (an operating point only): no step budget to set
* DC operating point = the settled sleep state (flying-cap nodes find their level through leakage)
op
let leak = -i(vsto)
echo METRIC scbc_sleep_leak $&leak
echo METRIC scbc_sleep_vin $&v(vin)
.endc
.end
