tb_comparator_power -- average VSTORE power at one decision per ms, the current between decisions, readback
*@ cpu: 56 (ss/-20: 51.1 and 55.1 CPU-s in two runs; tt/27 48.5, ff/85 50.4; measured 2026-12-17, 4-9 runs sharing 8 cores)
*@ cells: comparator
* The decisions read back: every one right, or the power is not that of a working comparator
*@ valid: comparator_errors == 0
* No conditions: the inputs sit at 0.6 V common mode (mid-store, where the integrators hold VINT1/VINT2;
* no row varies it: the common-mode range is the offset bench's, tb_comparator_offset).
* IBIAS_CMP is fed from its own rail VDDB, so i(VDD) is the cell's own current only. The source models
* a mirror output: 5 nA, falling to 0 as the pin nears the rail (the cell ends the pin on a gate).
* The 5 mV input flips sign 50 us before every decision (outside the static windows) so DOUT toggles.
VDD VSTORE 0 1.2
VDDB vddb 0 1.2
BIB vddb IBIAS I = 5n*(1 - exp(-(v(vddb) - v(IBIAS))/0.05))
VF FIRE 0 PULSE(0 1.2 100u 10n 10n 10u 1m)
VCMS cm 0 DC 0.6
VSG sg 0 PULSE(-1 1 1.05m 1u 1u 998u 2m)
BP inp 0 V = v(cm) + 0.0025*v(sg)
BN inn 0 V = v(cm) - 0.0025*v(sg)
X1 VSTORE 0 IBIAS inp inn FIRE dout comparator
* breakpoints every 2 ns for 2 us after each FIRE edge (repeated each 1 ms): the latch must regenerate
* on small steps or the trapezoidal rule parks it on its balance point and decisions read back wrong
VBK bk 0 PWL(0 0 100u 0
+ 100.010u 0 100.012u 0 100.014u 0 100.016u 0 100.018u 0 100.020u 0 100.022u 0 100.024u 0 100.026u 0 100.028u 0 100.030u 0 100.032u 0
+ 100.034u 0 100.036u 0 100.038u 0 100.040u 0 100.042u 0 100.044u 0 100.046u 0 100.048u 0 100.050u 0 100.052u 0 100.054u 0 100.056u 0
+ 100.058u 0 100.060u 0 100.062u 0 100.064u 0 100.066u 0 100.068u 0 100.070u 0 100.072u 0 100.074u 0 100.076u 0 100.078u 0 100.080u 0
+ 100.082u 0 100.084u 0 100.086u 0 100.088u 0 100.090u 0 100.092u 0 100.094u 0 100.096u 0 100.098u 0 100.100u 0 100.102u 0 100.104u 0
+ 100.106u 0 100.108u 0 100.110u 0 100.112u 0 100.114u 0 100.116u 0 100.118u 0 100.120u 0 100.122u 0 100.124u 0 100.126u 0 100.128u 0
+ 100.130u 0 100.132u 0 100.134u 0 100.136u 0 100.138u 0 100.140u 0 100.142u 0 100.144u 0 100.146u 0 100.148u 0 100.150u 0 100.152u 0
+ 100.154u 0 100.156u 0 100.158u 0 100.160u 0 100.162u 0 100.164u 0 100.166u 0 100.168u 0 100.170u 0 100.172u 0 100.174u 0 100.176u 0
+ 100.178u 0 100.180u 0 100.182u 0 100.184u 0 100.186u 0 100.188u 0 100.190u 0 100.192u 0 100.194u 0 100.196u 0 100.198u 0 100.200u 0
+ 100.202u 0 100.204u 0 100.206u 0 100.208u 0 100.210u 0 100.212u 0 100.214u 0 100.216u 0 100.218u 0 100.220u 0 100.222u 0 100.224u 0
+ 100.226u 0 100.228u 0 100.230u 0 100.232u 0 100.234u 0 100.236u 0 100.238u 0 100.240u 0 100.242u 0 100.244u 0 100.246u 0 100.248u 0
+ 100.250u 0 100.252u 0 100.254u 0 100.256u 0 100.258u 0 100.260u 0 100.262u 0 100.264u 0 100.266u 0 100.268u 0 100.270u 0 100.272u 0
+ 100.274u 0 100.276u 0 100.278u 0 100.280u 0 100.282u 0 100.284u 0 100.286u 0 100.288u 0 100.290u 0 100.292u 0 100.294u 0 100.296u 0
+ 100.298u 0 100.300u 0 100.302u 0 100.304u 0 100.306u 0 100.308u 0 100.310u 0 100.312u 0 100.314u 0 100.316u 0 100.318u 0 100.320u 0
+ 100.322u 0 100.324u 0 100.326u 0 100.328u 0 100.330u 0 100.332u 0 100.334u 0 100.336u 0 100.338u 0 100.340u 0 100.342u 0 100.344u 0
+ 100.346u 0 100.348u 0 100.350u 0 100.352u 0 100.354u 0 100.356u 0 100.358u 0 100.360u 0 100.362u 0 100.364u 0 100.366u 0 100.368u 0
+ 100.370u 0 100.372u 0 100.374u 0 100.376u 0 100.378u 0 100.380u 0 100.382u 0 100.384u 0 100.386u 0 100.388u 0 100.390u 0 100.392u 0
+ 100.394u 0 100.396u 0 100.398u 0 100.400u 0 100.402u 0 100.404u 0 100.406u 0 100.408u 0 100.410u 0 100.412u 0 100.414u 0 100.416u 0
+ 100.418u 0 100.420u 0 100.422u 0 100.424u 0 100.426u 0 100.428u 0 100.430u 0 100.432u 0 100.434u 0 100.436u 0 100.438u 0 100.440u 0
+ 100.442u 0 100.444u 0 100.446u 0 100.448u 0 100.450u 0 100.452u 0 100.454u 0 100.456u 0 100.458u 0 100.460u 0 100.462u 0 100.464u 0
+ 100.466u 0 100.468u 0 100.470u 0 100.472u 0 100.474u 0 100.476u 0 100.478u 0 100.480u 0 100.482u 0 100.484u 0 100.486u 0 100.488u 0
+ 100.490u 0 100.492u 0 100.494u 0 100.496u 0 100.498u 0 100.500u 0 100.502u 0 100.504u 0 100.506u 0 100.508u 0 100.510u 0 100.512u 0
+ 100.514u 0 100.516u 0 100.518u 0 100.520u 0 100.522u 0 100.524u 0 100.526u 0 100.528u 0 100.530u 0 100.532u 0 100.534u 0 100.536u 0
+ 100.538u 0 100.540u 0 100.542u 0 100.544u 0 100.546u 0 100.548u 0 100.550u 0 100.552u 0 100.554u 0 100.556u 0 100.558u 0 100.560u 0
+ 100.562u 0 100.564u 0 100.566u 0 100.568u 0 100.570u 0 100.572u 0 100.574u 0 100.576u 0 100.578u 0 100.580u 0 100.582u 0 100.584u 0
+ 100.586u 0 100.588u 0 100.590u 0 100.592u 0 100.594u 0 100.596u 0 100.598u 0 100.600u 0 100.602u 0 100.604u 0 100.606u 0 100.608u 0
+ 100.610u 0 100.612u 0 100.614u 0 100.616u 0 100.618u 0 100.620u 0 100.622u 0 100.624u 0 100.626u 0 100.628u 0 100.630u 0 100.632u 0
+ 100.634u 0 100.636u 0 100.638u 0 100.640u 0 100.642u 0 100.644u 0 100.646u 0 100.648u 0 100.650u 0 100.652u 0 100.654u 0 100.656u 0
+ 100.658u 0 100.660u 0 100.662u 0 100.664u 0 100.666u 0 100.668u 0 100.670u 0 100.672u 0 100.674u 0 100.676u 0 100.678u 0 100.680u 0
+ 100.682u 0 100.684u 0 100.686u 0 100.688u 0 100.690u 0 100.692u 0 100.694u 0 100.696u 0 100.698u 0 100.700u 0 100.702u 0 100.704u 0
+ 100.706u 0 100.708u 0 100.710u 0 100.712u 0 100.714u 0 100.716u 0 100.718u 0 100.720u 0 100.722u 0 100.724u 0 100.726u 0 100.728u 0
+ 100.730u 0 100.732u 0 100.734u 0 100.736u 0 100.738u 0 100.740u 0 100.742u 0 100.744u 0 100.746u 0 100.748u 0 100.750u 0 100.752u 0
+ 100.754u 0 100.756u 0 100.758u 0 100.760u 0 100.762u 0 100.764u 0 100.766u 0 100.768u 0 100.770u 0 100.772u 0 100.774u 0 100.776u 0
+ 100.778u 0 100.780u 0 100.782u 0 100.784u 0 100.786u 0 100.788u 0 100.790u 0 100.792u 0 100.794u 0 100.796u 0 100.798u 0 100.800u 0
+ 100.802u 0 100.804u 0 100.806u 0 100.808u 0 100.810u 0 100.812u 0 100.814u 0 100.816u 0 100.818u 0 100.820u 0 100.822u 0 100.824u 0
+ 100.826u 0 100.828u 0 100.830u 0 100.832u 0 100.834u 0 100.836u 0 100.838u 0 100.840u 0 100.842u 0 100.844u 0 100.846u 0 100.848u 0
+ 100.850u 0 100.852u 0 100.854u 0 100.856u 0 100.858u 0 100.860u 0 100.862u 0 100.864u 0 100.866u 0 100.868u 0 100.870u 0 100.872u 0
+ 100.874u 0 100.876u 0 100.878u 0 100.880u 0 100.882u 0 100.884u 0 100.886u 0 100.888u 0 100.890u 0 100.892u 0 100.894u 0 100.896u 0
+ 100.898u 0 100.900u 0 100.902u 0 100.904u 0 100.906u 0 100.908u 0 100.910u 0 100.912u 0 100.914u 0 100.916u 0 100.918u 0 100.920u 0
+ 100.922u 0 100.924u 0 100.926u 0 100.928u 0 100.930u 0 100.932u 0 100.934u 0 100.936u 0 100.938u 0 100.940u 0 100.942u 0 100.944u 0
+ 100.946u 0 100.948u 0 100.950u 0 100.952u 0 100.954u 0 100.956u 0 100.958u 0 100.960u 0 100.962u 0 100.964u 0 100.966u 0 100.968u 0
+ 100.970u 0 100.972u 0 100.974u 0 100.976u 0 100.978u 0 100.980u 0 100.982u 0 100.984u 0 100.986u 0 100.988u 0 100.990u 0 100.992u 0
+ 100.994u 0 100.996u 0 100.998u 0 101.000u 0 101.002u 0 101.004u 0 101.006u 0 101.008u 0 101.010u 0 101.012u 0 101.014u 0 101.016u 0
+ 101.018u 0 101.020u 0 101.022u 0 101.024u 0 101.026u 0 101.028u 0 101.030u 0 101.032u 0 101.034u 0 101.036u 0 101.038u 0 101.040u 0
+ 101.042u 0 101.044u 0 101.046u 0 101.048u 0 101.050u 0 101.052u 0 101.054u 0 101.056u 0 101.058u 0 101.060u 0 101.062u 0 101.064u 0
+ 101.066u 0 101.068u 0 101.070u 0 101.072u 0 101.074u 0 101.076u 0 101.078u 0 101.080u 0 101.082u 0 101.084u 0 101.086u 0 101.088u 0
+ 101.090u 0 101.092u 0 101.094u 0 101.096u 0 101.098u 0 101.100u 0 101.102u 0 101.104u 0 101.106u 0 101.108u 0 101.110u 0 101.112u 0
+ 101.114u 0 101.116u 0 101.118u 0 101.120u 0 101.122u 0 101.124u 0 101.126u 0 101.128u 0 101.130u 0 101.132u 0 101.134u 0 101.136u 0
+ 101.138u 0 101.140u 0 101.142u 0 101.144u 0 101.146u 0 101.148u 0 101.150u 0 101.152u 0 101.154u 0 101.156u 0 101.158u 0 101.160u 0
+ 101.162u 0 101.164u 0 101.166u 0 101.168u 0 101.170u 0 101.172u 0 101.174u 0 101.176u 0 101.178u 0 101.180u 0 101.182u 0 101.184u 0
+ 101.186u 0 101.188u 0 101.190u 0 101.192u 0 101.194u 0 101.196u 0 101.198u 0 101.200u 0 101.202u 0 101.204u 0 101.206u 0 101.208u 0
+ 101.210u 0 101.212u 0 101.214u 0 101.216u 0 101.218u 0 101.220u 0 101.222u 0 101.224u 0 101.226u 0 101.228u 0 101.230u 0 101.232u 0
+ 101.234u 0 101.236u 0 101.238u 0 101.240u 0 101.242u 0 101.244u 0 101.246u 0 101.248u 0 101.250u 0 101.252u 0 101.254u 0 101.256u 0
+ 101.258u 0 101.260u 0 101.262u 0 101.264u 0 101.266u 0 101.268u 0 101.270u 0 101.272u 0 101.274u 0 101.276u 0 101.278u 0 101.280u 0
+ 101.282u 0 101.284u 0 101.286u 0 101.288u 0 101.290u 0 101.292u 0 101.294u 0 101.296u 0 101.298u 0 101.300u 0 101.302u 0 101.304u 0
+ 101.306u 0 101.308u 0 101.310u 0 101.312u 0 101.314u 0 101.316u 0 101.318u 0 101.320u 0 101.322u 0 101.324u 0 101.326u 0 101.328u 0
+ 101.330u 0 101.332u 0 101.334u 0 101.336u 0 101.338u 0 101.340u 0 101.342u 0 101.344u 0 101.346u 0 101.348u 0 101.350u 0 101.352u 0
+ 101.354u 0 101.356u 0 101.358u 0 101.360u 0 101.362u 0 101.364u 0 101.366u 0 101.368u 0 101.370u 0 101.372u 0 101.374u 0 101.376u 0
+ 101.378u 0 101.380u 0 101.382u 0 101.384u 0 101.386u 0 101.388u 0 101.390u 0 101.392u 0 101.394u 0 101.396u 0 101.398u 0 101.400u 0
+ 101.402u 0 101.404u 0 101.406u 0 101.408u 0 101.410u 0 101.412u 0 101.414u 0 101.416u 0 101.418u 0 101.420u 0 101.422u 0 101.424u 0
+ 101.426u 0 101.428u 0 101.430u 0 101.432u 0 101.434u 0 101.436u 0 101.438u 0 101.440u 0 101.442u 0 101.444u 0 101.446u 0 101.448u 0
+ 101.450u 0 101.452u 0 101.454u 0 101.456u 0 101.458u 0 101.460u 0 101.462u 0 101.464u 0 101.466u 0 101.468u 0 101.470u 0 101.472u 0
+ 101.474u 0 101.476u 0 101.478u 0 101.480u 0 101.482u 0 101.484u 0 101.486u 0 101.488u 0 101.490u 0 101.492u 0 101.494u 0 101.496u 0
+ 101.498u 0 101.500u 0 101.502u 0 101.504u 0 101.506u 0 101.508u 0 101.510u 0 101.512u 0 101.514u 0 101.516u 0 101.518u 0 101.520u 0
+ 101.522u 0 101.524u 0 101.526u 0 101.528u 0 101.530u 0 101.532u 0 101.534u 0 101.536u 0 101.538u 0 101.540u 0 101.542u 0 101.544u 0
+ 101.546u 0 101.548u 0 101.550u 0 101.552u 0 101.554u 0 101.556u 0 101.558u 0 101.560u 0 101.562u 0 101.564u 0 101.566u 0 101.568u 0
+ 101.570u 0 101.572u 0 101.574u 0 101.576u 0 101.578u 0 101.580u 0 101.582u 0 101.584u 0 101.586u 0 101.588u 0 101.590u 0 101.592u 0
+ 101.594u 0 101.596u 0 101.598u 0 101.600u 0 101.602u 0 101.604u 0 101.606u 0 101.608u 0 101.610u 0 101.612u 0 101.614u 0 101.616u 0
+ 101.618u 0 101.620u 0 101.622u 0 101.624u 0 101.626u 0 101.628u 0 101.630u 0 101.632u 0 101.634u 0 101.636u 0 101.638u 0 101.640u 0
+ 101.642u 0 101.644u 0 101.646u 0 101.648u 0 101.650u 0 101.652u 0 101.654u 0 101.656u 0 101.658u 0 101.660u 0 101.662u 0 101.664u 0
+ 101.666u 0 101.668u 0 101.670u 0 101.672u 0 101.674u 0 101.676u 0 101.678u 0 101.680u 0 101.682u 0 101.684u 0 101.686u 0 101.688u 0
+ 101.690u 0 101.692u 0 101.694u 0 101.696u 0 101.698u 0 101.700u 0 101.702u 0 101.704u 0 101.706u 0 101.708u 0 101.710u 0 101.712u 0
+ 101.714u 0 101.716u 0 101.718u 0 101.720u 0 101.722u 0 101.724u 0 101.726u 0 101.728u 0 101.730u 0 101.732u 0 101.734u 0 101.736u 0
+ 101.738u 0 101.740u 0 101.742u 0 101.744u 0 101.746u 0 101.748u 0 101.750u 0 101.752u 0 101.754u 0 101.756u 0 101.758u 0 101.760u 0
+ 101.762u 0 101.764u 0 101.766u 0 101.768u 0 101.770u 0 101.772u 0 101.774u 0 101.776u 0 101.778u 0 101.780u 0 101.782u 0 101.784u 0
+ 101.786u 0 101.788u 0 101.790u 0 101.792u 0 101.794u 0 101.796u 0 101.798u 0 101.800u 0 101.802u 0 101.804u 0 101.806u 0 101.808u 0
+ 101.810u 0 101.812u 0 101.814u 0 101.816u 0 101.818u 0 101.820u 0 101.822u 0 101.824u 0 101.826u 0 101.828u 0 101.830u 0 101.832u 0
+ 101.834u 0 101.836u 0 101.838u 0 101.840u 0 101.842u 0 101.844u 0 101.846u 0 101.848u 0 101.850u 0 101.852u 0 101.854u 0 101.856u 0
+ 101.858u 0 101.860u 0 101.862u 0 101.864u 0 101.866u 0 101.868u 0 101.870u 0 101.872u 0 101.874u 0 101.876u 0 101.878u 0 101.880u 0
+ 101.882u 0 101.884u 0 101.886u 0 101.888u 0 101.890u 0 101.892u 0 101.894u 0 101.896u 0 101.898u 0 101.900u 0 101.902u 0 101.904u 0
+ 101.906u 0 101.908u 0 101.910u 0 101.912u 0 101.914u 0 101.916u 0 101.918u 0 101.920u 0 101.922u 0 101.924u 0 101.926u 0 101.928u 0
+ 101.930u 0 101.932u 0 101.934u 0 101.936u 0 101.938u 0 101.940u 0 101.942u 0 101.944u 0 101.946u 0 101.948u 0 101.950u 0 101.952u 0
+ 101.954u 0 101.956u 0 101.958u 0 101.960u 0 101.962u 0 101.964u 0 101.966u 0 101.968u 0 101.970u 0 101.972u 0 101.974u 0 101.976u 0
+ 101.978u 0 101.980u 0 101.982u 0 101.984u 0 101.986u 0 101.988u 0 101.990u 0 101.992u 0 101.994u 0 101.996u 0 101.998u 0 102.000u 0
+ 1m 0) r=0
RBK bk 0 1meg
* gmin: ngspice puts gmin (default 1e-12 S) across the junctions and channels of every device; at the
* default those conductances were most of comparator_static (tt/27 26.4 pA against the cell's 2.3 pA,
* ss/-20 20.1 against -3.3 pA, ff/85 59.2 against 34.1 pA). At 1e-16 S the figure is the cell's: it moved
* < 0.1 % from 1e-16 to 1e-17 S at all three corners (1e-15 S: 1 %; measured 2026-12-17). abstol stays at
* its default: 1e-15 A moved the figures < 0.1 % at tt/27 and ff/85 and stopped ss/-20 ("timestep too
* small" in a decision).
.option gmin=1e-16
.control
* the run length is fixed (5.05 ms, max step 50 ns, 2 ns breakpoint trains after each FIRE)
* step budget: reference 123178 accepted points (tt/27; ff/85 123149, ss/-20 123085; measured 2026-12-17), 1.5x
let budget = 184767
stop after 184767
tran 1n 5.05m 0 50n
let npts = length(time)
if npts >= budget
  let tl = time[npts-1]
  echo "INVALID step budget exhausted at t=$&tl s ($&npts accepted points)"
end
* five whole periods, each with one decision at its start + 0.1 ms
meas tran iavg avg i(vdd) from=50u to=5.05m
meas tran ist avg i(vdd) from=0.3m to=0.95m
meas tran ist2 avg i(vdd) from=4.3m to=4.95m
let p = -1.2*iavg
let st = max(-ist, -ist2)
let e = p*1e-3
echo "METRIC comparator_power $&p"
echo "METRIC comparator_static $&st"
echo "METRIC comparator_energy_per_decision $&e"
* decision k (FIRE at 0.1 + k ms) sees sg = -1 for even k (DOUT 0), +1 for odd k (DOUT 1)
let nerr = 0
meas tran d0 find v(dout) at=0.5m
meas tran d1 find v(dout) at=1.5m
meas tran d2 find v(dout) at=2.5m
meas tran d3 find v(dout) at=3.5m
meas tran d4 find v(dout) at=4.5m
if d0 > 0.6
  let nerr = nerr + 1
end
if d1 < 0.6
  let nerr = nerr + 1
end
if d2 > 0.6
  let nerr = nerr + 1
end
if d3 < 0.6
  let nerr = nerr + 1
end
if d4 > 0.6
  let nerr = nerr + 1
end
echo "METRIC comparator_errors $&nerr"
.endc
.end
