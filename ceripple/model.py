"""Hand model of ceripple: closed-form, fast, the seed of the sizing search.

Every equation is written out in docs/hand_analysis.md with the numbers it gives.
Units are SI throughout.
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, minimize_scalar

K_B = 1.380649e-23
Q_E = 1.602176634e-19
T_NOM = 300.15

# --- solar source (tests/cases/solar.spice holds the same numbers) ---------------------------
SOLAR_IS = 3.7e-9     # A, lumped diode of two series cells
SOLAR_N = 2.42        # ideality of the lumped pair (1.21 per cell)

# --- kit numbers (../shared/kit-facts.md, re-measured where the benches rely on them) ----------
MIM_CA = 2.0e-15      # F/um^2
MIM_CP = 0.19e-15     # F/um periphery
MIM_BP = 0.006        # bottom-plate (metal3-substrate) fraction of the MiM value
MIM_SIGMA_A = 0.028   # sigma(C)/C * sqrt(area/um^2)
RON_N = 1.1e3 * 0.35 / 0.15   # ohm*um, nfet_01v8_lvt at Vgs 1.2 V scaled from L 0.15 to 0.35 um
RON_P = 7.0e3                 # ohm*um, pfet_01v8_lvt L 0.35 at |Vgs| 1.2 V
CGATE = 3.6e-15               # F/um of width at L 0.35: Cox*L (8.5 fF/um^2) + 2 overlaps
AVT_P = 13.9e-3               # V*um, pfet_01v8_lvt Vth mismatch coefficient
N_SWITCH = 10                 # 6 charge-phase + 4 series-phase switches of the 1:4 ladder
RATIO = 4


def vt(temp_c: float = 27.0) -> float:
    return K_B * (temp_c + 273.15) / Q_E


# ------------------------------------------------------------------------------ solar
def solar_current(v, iph, temp_c=27.0):
    return iph - SOLAR_IS * np.expm1(np.asarray(v) / (SOLAR_N * vt(temp_c)))


def solar_voc(iph, temp_c=27.0):
    return SOLAR_N * vt(temp_c) * math.log1p(iph / SOLAR_IS)


@functools.lru_cache(maxsize=512)
def solar_mpp(iph, temp_c=27.0):
    """(V_mpp, P_mpp) of the solar pair; cached: the converter model asks for it on every grid point."""
    voc = solar_voc(iph, temp_c)
    r = minimize_scalar(lambda v: -v * solar_current(v, iph, temp_c), bounds=(0, voc),
                        method="bounded", options={"xatol": 1e-7})
    return float(r.x), float(-r.fun)


# ------------------------------------------------------------------------------ design point
@dataclass(frozen=True)
class Design:
    c_fly_tot: float = 129.5e-12  # three flying caps in all
    w_n_unit: float = 0.5         # um, per unit of the width code
    w_p_unit: float = 1.5
    c_sample: float = 0.662e-12
    c_int: float = 3.26e-12
    div_log2: int | None = None   # D = 2**div_log2; None: chosen per light level (div_for)
    v_int_target: float = 0.44    # V, integrator swing the divider choice aims at
    i_bias_ota: float = 5e-9      # A, integrator OTA tail
    ota_branches: float = 3.0     # OTA current = branches * bias (mirror + tail + output)
    ota_gain_db: float = 60.0
    ota_vos_sigma: float = 5e-3   # planted/expected raw offset; CDS removes it
    inj_residue: float = 50e-6    # V referred to the sampled ripple: switch charge-injection mismatch
    comp_w_in: float = 20.0       # um, comparator input pair width
    comp_l_in: float = 5.0
    comp_e_dec: float = 1.0e-12   # J per decision (preamp + latch), from the comparator bench
    comp_kick: float = 0.3e-3     # V differential kickback left on C_INT after a decision
    c_logic: float = 6e-15        # F per divider node (drawn gate + wire)
    v_store: float = 1.2
    t_int: float = 16e-3          # s, integration window per setting

    @property
    def c_fly(self):
        return self.c_fly_tot / 3

    def d(self, op: "OpPoint | None" = None):
        return 2 ** (self.div_log2 if self.div_log2 is not None else div_for(op, self))

    @property
    def gain(self):
        return self.c_sample / self.c_int


# ------------------------------------------------------------------------------ converter
def r_ssl(c_tot, f):
    """Slow-switching limit of the 1:4 series-parallel ladder: sum a_c^2/(C_i f) = 3/(C f), C = C_tot/3."""
    return 9.0 / (c_tot * f)


def r_on(code: int, d: Design):
    """Effective switch resistance: the ladder mixes n and p switches; half of each."""
    wn, wp = code * d.w_n_unit, code * d.w_p_unit
    return 0.5 * (RON_N / wn + RON_P / wp)


def r_fsl(code, d: Design):
    return 2.0 * N_SWITCH * r_on(code, d)


def r_out(f, code, d: Design):
    return math.hypot(r_ssl(d.c_fly_tot, f), r_fsl(code, d))


@dataclass
class OpPoint:
    iph: float
    f: float
    code: int
    vin: float
    iin: float
    iout: float
    p_in: float
    p_store: float
    p_mpp: float
    eff_conv: float
    eff_e2e: float
    ripple: float      # flying-cap ripple per cycle (V)


def converter(iph, f, code, d: Design = Design(), temp_c=27.0) -> OpPoint:
    """Steady state with the solar source: input current balance at VIN.

    I_in = 4 I_out + I_bp,  I_out = max(0, 4 V_in - V_store)/R_out.
    Bottom plates of C1..C3 swing by V_in, 2 V_in, 3 V_in each cycle (bottom plate on the
    low side): E_bp = a C (1+4+9) V_in^2, supplied by the input.  Gate drive of N_SWITCH switches
    at 1.2 V comes from the store.
    """
    ro = r_out(f, code, d)
    bp = MIM_BP * d.c_fly * 14 * f   # I_bp = bp * V_in^2 / V_in

    def balance(v):
        iout = max(0.0, RATIO * v - d.v_store) / ro
        return float(solar_current(v, iph, temp_c)) - (RATIO * iout + bp * v)

    voc = solar_voc(iph, temp_c)
    vin = brentq(balance, 0.0, voc) if balance(voc) < 0 else voc
    iout = max(0.0, RATIO * vin - d.v_store) / ro
    iin = float(solar_current(vin, iph, temp_c))
    wg = N_SWITCH / 2 * code * (d.w_n_unit + d.w_p_unit)
    p_gate = wg * CGATE * d.v_store ** 2 * f * 1.5   # 1.5: driver chain's own switched capacitance
    p_store = d.v_store * iout - p_gate
    p_in = vin * iin
    _, pm = solar_mpp(iph, temp_c)
    return OpPoint(iph, f, code, vin, iin, iout, p_in, p_store, pm,
                   p_store / p_in if p_in > 0 else 0.0, p_store / pm, iout / f / d.c_fly)


def best_setting(iph, d: Design = Design(), temp_c=27.0, codes=range(1, 16)):
    """The (f, code) maximising delivered power; f searched on a log grid."""
    best = None
    for code in codes:
        for f in np.logspace(4, 7, 61):
            op = converter(iph, f, code, d, temp_c)
            if best is None or op.p_store > best.p_store:
                best = op
    return best


# ------------------------------------------------------------------------------ monitor
def sampled_ripple(op: OpPoint, d: Design):
    """Ripple seen by C_SAMPLE: charge sharing with C_FLY1 attenuates it by C_f/(C_f+C_s)."""
    return op.ripple * d.c_fly / (d.c_fly + d.c_sample)


V_INT_MAX = 0.45          # V, integrator output range around mid-rail at 1.2 V
DIV_LOG2_RANGE = (3, 11)   # 3-bit divider code: D = 8 ... 2048


def div_for(op, d: Design) -> int:
    """The divider code the MPPT look-up table sets for a light level: the smallest D whose window
    stays within the target swing, so that the 3 % signal is about 3 % of v_int_target at every
    current (the reference design sets HEMCLK_DIV from its look-up table the same way)."""
    if op is None:
        return 8
    per_sample = d.gain * op.ripple * d.c_fly / (d.c_fly + d.c_sample)
    n_need = d.v_int_target / max(per_sample, 1e-12)
    k = math.ceil(math.log2(max(d.t_int * op.f / n_need, 1.0)))
    return int(min(max(k, DIV_LOG2_RANGE[0]), DIV_LOG2_RANGE[1]))


def n_samples(op: OpPoint, d: Design):
    return d.t_int * op.f / d.d(op)


def integrator_out(op: OpPoint, d: Design):
    """V_int after one window: N samples of gain*dV (CDS keeps the sign per sample)."""
    return n_samples(op, d) * d.gain * sampled_ripple(op, d)


def ktc_out(op: OpPoint, d: Design, temp_c=27.0):
    """Output-referred kT/C noise of one window: two samples of C_SAMPLE per step (each
    kT/C_S, into C_INT scaled by the gain), accumulating as sqrt(N), plus one reset of C_INT."""
    kt = K_B * (temp_c + 273.15)
    n = n_samples(op, d)
    return math.sqrt(n * 2 * kt / d.c_sample * d.gain ** 2 + kt / d.c_int)


def cds_residual(d: Design):
    """Input-referred offset left after the P1/P2 swap: the finite-gain residue of the planted
    offset plus the injection mismatch the swap cannot see."""
    return d.ota_vos_sigma / 10 ** (d.ota_gain_db / 20) + d.inj_residue


def comp_offset_sigma(d: Design):
    return AVT_P / math.sqrt(d.comp_w_in * d.comp_l_in) * math.sqrt(2)


def decision_error(iph, d: Design = Design(), temp_c=27.0, delta=0.03, op: OpPoint | None = None):
    """Ratio of the worst-case error to the signal that a 3 % power difference gives.

    < 1 means the comparator picks the better setting; the noise term is taken at 3 sigma.
    Integrator saturation (output beyond +-0.45 V around mid-rail) counts as a failure.
    """
    op = op or best_setting(iph, d, temp_c)
    v = integrator_out(op, d)
    signal = delta * v
    n = n_samples(op, d)
    noise = math.sqrt(2) * ktc_out(op, d, temp_c)
    offs = n * d.gain * cds_residual(d) * 2       # worst case: residues of opposite sign
    comp = 3 * comp_offset_sigma(d) + d.comp_kick
    err = 3 * noise + offs + comp
    sat = v > V_INT_MAX
    return (err / signal if signal > 0 else math.inf), sat, v


# ------------------------------------------------------------------------------ power and area
def monitor_power(op: OpPoint, d: Design = Design(), t_decision=None):
    """Monitor + comparator average power at V_store while tracking.

    OTA: branches*I_bias*V.  Divider: the first stage toggles at f, each next at half:
    ~2 nodes * C * V^2 * f * (1 + 1/2 + ...) = 4 C V^2 f.  Sampling-switch drivers and P1/P2
    logic at f/D.  Comparator: one decision per two windows.
    """
    v, f = d.v_store, op.f
    t_decision = t_decision or 2 * d.t_int
    p_ota = d.ota_branches * d.i_bias_ota * v
    p_div = 4 * d.c_logic * v ** 2 * f
    p_samp = 20 * d.c_logic * v ** 2 * f / d.d(op)
    p_comp = d.comp_e_dec / t_decision + 5e-9 * v * 0   # comparator bias only while FIRE is high
    return p_ota + p_div + p_samp + p_comp


def mim_area(c, um_per_side_gap=1.5):
    """Footprint in um^2 of a square MiM of value c with its spacing halo."""
    s = math.sqrt(c / MIM_CA)
    return (s + um_per_side_gap) ** 2


def area(d: Design = Design(), c_decap=20e-12, c_cold=10e-12, logic_um2=12000):
    """Block area estimate (mm^2): MiM caps with halo + switches/drivers/logic allowance."""
    unit = d.c_fly_tot / 102
    a = 102 * mim_area(unit) + mim_area(d.c_sample) + 2 * 4 * mim_area(d.c_int / 4)
    a += 8 * mim_area(d.c_int / 4)            # dummies around the common centroid
    a += mim_area(c_decap) + mim_area(c_cold) + logic_um2
    return a * 1e-6
