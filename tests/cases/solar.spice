* solar: two series ~1 mm2 solar cells lumped as one photocurrent source and one diode.
* Fitted (docs/hand_analysis.md, ceripple/model.py SOLAR_*) so that the maximum-power voltage spans the
* required 0.25 V (1 uA) to 0.45 V (40 uA): N = 2.42 (1.21 per cell), IS = 3.7 nA.
* Series/shunt R left out: at <= 40 uA a few-ohm series R drops < 1 mV, and a mm2 cell's
* shunt (> 10 MOhm) draws < 45 nA at 0.45 V, under 5 % of the smallest photocurrent.
* temp=27: the source is specified by its I-V at 27 C (1-40 uA, V_mpp 0.25-0.45 V); chip corners
* stress the chip, not the cell (a hot cell would move V_oc by ~ -4 mV/K, a different light level).
* iph: photocurrent; tramp > 0 ramps it linearly from 0 over tramp seconds (cold-start benches).
.subckt solar P N iph=1u tramp=0
Bph N P I={iph} * min(1, tramp > 0 ? time/max(tramp,1e-15) : 1)
Dsol P N dsolar_cer temp=27
.model dsolar_cer D(IS=3.7e-9 N=2.42)
.ends solar
