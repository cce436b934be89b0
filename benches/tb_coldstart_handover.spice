coldstart handover: store held at 1.2 V, cold-start path idle currents
*@ cpu: 23 (tt/27: 19.9 and 22.2 CPU-s in two runs; ff/85 16.2, ss/-20 15.9; measured 2026-12-17, 4-9 runs sharing 8 cores)
*@ cells: coldstart
* the idle currents are those after a handover: CSDONE must sit at a logic high (within 10 % of the 1.2 V
* store) over the whole idle window, or the cold-start path was still running
*@ valid: coldstart_csdone > 1.08
* Conditions (from the runner): ISRC photocurrent (A), TRAMP photocurrent ramp (s).
* The store is an ideal source so that its current is the cell's draw from the store; it is brought
* up past the detector's rising threshold (1.3 V) and back to 1.2 V, as after a real start-up.
XSOL vin 0 solar iph={ISRC} tramp={TRAMP}
VIS vin vin_c 0
XCS vin_c vst_c 0 csdone coldstart
VST vstore 0 pwl(0 0 50u 1.3 100u 1.2)
VSS vstore vst_c 0
* gmin: ngspice puts gmin (default 1e-12 S) across the junctions and channels of every device; at the
* default those conductances were most of coldstart_iq_store at tt/27 (12.2 pA against the cell's 1.2 pA)
* and ss/-20 (10.1 against 0.15 pA). At 1e-16 S the figures are the cell's: they moved < 0.5 % from 1e-16
* to 1e-17 S at tt/27, ss/-20 and ff/85 (measured 2026-12-17).
.option method=gear reltol=1e-3 abstol=1e-13 vntol=1e-6 gmin=1e-16
.control
echo "COND ISRC $&ISRC"
echo "COND TRAMP $&TRAMP"
* the run length is fixed (1 ms)
* step budget: reference 11566 accepted points (tt/27, ISRC 5 uA, TRAMP 10 us; ff/85 10030, ss/-20 10093; measured 2026-12-17), 1.5x
let budget = 17349
stop after 17349
tran 100n 1m uic
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
end
* idle window: 0.5 ms after the store settled at 1.2 V
meas tran iqst avg i(VSS) from=0.6m to=1m
meas tran iqin avg i(VIS) from=0.6m to=1m
meas tran vcs avg v(csdone) from=0.6m to=1m
meas tran vinv avg v(vin) from=0.6m to=1m
echo "METRIC coldstart_csdone $&vcs"
echo "METRIC coldstart_iq_store $&iqst"
echo "METRIC coldstart_iq_vin $&iqin"
echo "METRIC coldstart_vin_idle $&vinv"
.endc
