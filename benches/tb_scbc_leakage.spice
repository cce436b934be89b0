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
* gmin: ngspice puts gmin (default 1e-12 S) across the junctions and channels of every device, and at the
* default those conductances were most of the figure: tt/27 90.9 pA against the circuit's 17.0 pA, ss/-20
* 73.4 against 0.79 pA (LIGHT 0). At 1e-16 S the figure is the devices' own leakage: it moved < 0.5 % from
* 1e-16 to 1e-17 S at tt/27, ss/-20 and ff/85 (1e-15 S still added 10 % at ss/-20; measured 2026-12-17).
.option gmin=1e-16
.control
echo "COND LIGHT $&LIGHT"
echo "COND ISRC $&ISRC"
* no transient (an operating point only): no step budget to set
* DC operating point = the settled sleep state (flying-cap nodes find their level through leakage)
op
let leak = -i(vsto)
echo METRIC scbc_sleep_leak $&leak
echo METRIC scbc_sleep_vin $&v(vin)
.endc
.end
