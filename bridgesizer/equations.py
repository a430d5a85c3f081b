"""Sizing equations"""

import math
from dataclasses import dataclass

from bridgesizer.errors import DesignError


def _positive(name, value):
    if not value > 0:
        raise DesignError(f"{name} must be positive, got {value}")


# Budgets

def irms(power_w, load_ohm):
    _positive("output power", power_w)
    _positive("load resistance", load_ohm)
    return math.sqrt(power_w / load_ohm)


def sine_power_limit(pvdd_v, load_ohm, path_ohm):
    """Largest full-scale sine power into the load through a path of path_ohm."""
    _positive("PVDD", pvdd_v)
    _positive("load resistance", load_ohm)
    if path_ohm < 0:
        raise DesignError(f"path resistance must not be negative, got {path_ohm}")
    peak = pvdd_v * load_ohm / (load_ohm + path_ohm)
    return peak ** 2 / (2 * load_ohm)


def ic_power_budget(speaker_w, efficiency):
    """Largest power lost in the block for Pspk / (Pspk + Pic) >= efficiency."""
    _positive("speaker power", speaker_w)
    if not 0 < efficiency < 1:
        raise DesignError(f"efficiency must lie between 0 and 1, got {efficiency}")
    return speaker_w * (1 / efficiency - 1)


def efficiency(speaker_w, ic_w):
    return speaker_w / (speaker_w + ic_w)


def conduction_loss(irms_a, path_ohm):
    return irms_a ** 2 * path_ohm


def switching_loss(gate_charge_c, pvdd_v, carrier_hz):
    """Supply power that charges gate_charge_c once per carrier period."""
    return gate_charge_c * pvdd_v * carrier_hz


# On-resistance

def ron_square_law(l_m, kprime_a_per_v2, w_m, vgs_v, vt_v):
    """On-resistance in deep triode, the hearing-aid paper's eq. 4.9."""
    return l_m / (kprime_a_per_v2 * w_m * (vgs_v - vt_v))


def width_square_law(l_m, kprime_a_per_v2, ron_ohm, vgs_v, vt_v):
    """Eq. 4.9 solved for the width."""
    _positive("on-resistance", ron_ohm)
    if vgs_v <= vt_v:
        raise DesignError(f"gate drive {vgs_v} V does not exceed the threshold {vt_v} V")
    return l_m / (kprime_a_per_v2 * ron_ohm * (vgs_v - vt_v))


def width_ratio(rho_n, rho_p):
    """Wn/Wp that minimises Wn + Wp for a given Rn + Rp."""
    _positive("nfet R*W", rho_n)
    _positive("pfet R*W", rho_p)
    return math.sqrt(rho_n / rho_p)


def split_widths(rho_n, rho_p, path_ohm):
    """Widths (Wn, Wp) with rho_n/Wn + rho_p/Wp = path_ohm and Wn/Wp = sqrt(rho_n/rho_p)."""
    _positive("path resistance budget", path_ohm)
    geometric = rho_p * width_ratio(rho_n, rho_p)
    return (rho_n + geometric) / path_ohm, (rho_p + geometric) / path_ohm


# Tapered driver

NON_INVERTING = "even"
INVERTING = "odd"


@dataclass(frozen=True)
class Taper:
    stages: int
    factor: float
    cload_f: float
    cin1_f: float

    def stage_inputs_f(self):
        return [self.cin1_f * self.factor ** k for k in range(self.stages)]


def taper_stages(ratios, parity):
    """One stage count of the given parity for every taper ratio Cload/Cin1.

    The count is the nearest one of that parity to the mean of ln(Cload/Cin1),
    so that tapers driving unequal loads keep one sense. A tie goes to the larger
    count, because the delay rises more slowly above the optimum than below it.
    """
    if parity not in (NON_INVERTING, INVERTING):
        raise DesignError(f"taper parity must be '{NON_INVERTING}' or '{INVERTING}', got {parity!r}")
    ratios = list(ratios)
    if not ratios:
        raise DesignError("no taper load given")
    for ratio in ratios:
        if not ratio > 1:
            raise DesignError(f"taper load must exceed the first stage's input, got Cload/Cin1 = {ratio}")

    target = sum(math.log(ratio) for ratio in ratios) / len(ratios)
    wanted = 0 if parity == NON_INVERTING else 1
    smallest = 2 if parity == NON_INVERTING else 1
    below = math.floor(target)
    if below % 2 != wanted:
        below -= 1
    above = below + 2
    stages = above if above - target <= target - below else below
    return max(stages, smallest)


def taper(cload_f, cin1_f, stages):
    _positive("taper load", cload_f)
    _positive("first stage input capacitance", cin1_f)
    if stages < 1:
        raise DesignError(f"taper needs at least one stage, got {stages}")
    return Taper(stages, (cload_f / cin1_f) ** (1 / stages), cload_f, cin1_f)


def matched_tapers(loads_f, cin1_f, parity):
    """Tapers for several loads with one stage count of the given parity."""
    _positive("first stage input capacitance", cin1_f)
    stages = taper_stages([load / cin1_f for load in loads_f], parity)
    return [taper(load, cin1_f, stages) for load in loads_f]


def nearest_stages(cload_f, cin1_f):
    """The paper's count for one load, ln(Cload/Cin1) rounded with no parity rule."""
    return max(1, round(math.log(cload_f / cin1_f)))


# Ramp generator

def ramp_current(capacitance_f, swing_v, charge_s):
    """Constant charging current of the ramp, I = C dV/dt (eq. 4.2)."""
    _positive("charge time", charge_s)
    return capacitance_f * swing_v / charge_s


# Output filter

@dataclass(frozen=True)
class Filter:
    load_ohm: float
    fc_hz: float
    l_leg_h: float
    c_load_f: float
    half_r_ohm: float
    half_l_h: float
    half_c_f: float


def butterworth(load_ohm, fc_hz):
    """Second-order Butterworth LC filter for a bridge load, from the half circuit."""
    _positive("load resistance", load_ohm)
    _positive("filter corner", fc_hz)
    half_r = load_ohm / 2
    half_l = math.sqrt(2) * half_r / (2 * math.pi * fc_hz)
    half_c = 1 / (math.sqrt(2) * 2 * math.pi * fc_hz * half_r)
    return Filter(load_ohm, fc_hz, half_l, half_c / 2, half_r, half_l, half_c)


# Gate drive

def kprime(rw_ohm_um, l_um, vdrive_v, vth_v):
    """Process transconductance k' in A/V^2 from triode R*W at the drive: R = L / (k' W (Vgs - Vt))."""
    _positive("R*W", rw_ohm_um)
    if vdrive_v <= vth_v:
        raise DesignError(f"drive {vdrive_v} V does not exceed the threshold {vth_v} V")
    return l_um / (rw_ohm_um * (vdrive_v - vth_v))


def drain_current(kprime_a_per_v2, w_um, l_um, vov_v, vds_v):
    """Square-law drain current, k' W/L (Vov Vds - Vds^2/2) in triode and k' W/L Vov^2/2 in saturation."""
    if vov_v <= 0:
        return 0.0
    beta = kprime_a_per_v2 * w_um / l_um
    vds = min(abs(vds_v), vov_v)
    return beta * (vov_v * vds - vds ** 2 / 2)


def inverter_threshold(beta_n, vth_n, beta_p, vth_p, vdd_v):
    """Input at which both devices of an inverter carry the same saturation current."""
    ratio = math.sqrt(beta_p / beta_n)
    return (vth_n + ratio * (vdd_v - vth_p)) / (1 + ratio)


def ramp_time(capacitance_f, current_a, v_from, v_to, steps=200):
    """Time to move a node by C dV/I(V) from v_from to v_to, with I(V) the charging current at V."""
    _positive("ramp capacitance", capacitance_f)
    width = (v_to - v_from) / steps
    total = 0.0
    for step in range(steps):
        level = v_from + (step + 0.5) * width
        current = current_a(level)
        if not current > 0:
            raise DesignError(f"no charging current at {level:.3f} V, so the ramp never ends")
        total += abs(width) / current
    return capacitance_f * total


def gate_delay(tau_s, effort, fanout, parasitic):
    """Logical-effort delay tau (g h + p) of one gate."""
    return tau_s * (effort * fanout + parasitic)


def fo4_tau(fo4_s, parasitic=1.0):
    """Delay unit tau of logical effort from an FO4 inverter delay, fo4 = tau (4 + p)."""
    _positive("FO4 delay", fo4_s)
    return fo4_s / (4 + parasitic)


def edge_currents(duty, pvdd_v, load_ohm, inductance_h, carrier_hz):
    """Inductor current out of the leg at its rising and falling edge, periodic state of a
    half-circuit returned to PVDD/2: I_dc -/+ PVDD D (1 - D) / (2 L f)."""
    if not 0 < duty < 1:
        raise DesignError(f"duty must lie between 0 and 1, got {duty}")
    _positive("filter inductance", inductance_h)
    _positive("carrier frequency", carrier_hz)
    mean = (duty - 0.5) * pvdd_v / load_ohm
    ripple = pvdd_v * duty * (1 - duty) / (inductance_h * carrier_hz)
    return mean - ripple / 2, mean + ripple / 2


def pull_down_width(ratio, latch_current_a, kprime_a_per_v2, l_um, vov_v):
    """Pull-down width whose saturation current at overdrive vov_v is ratio times the latch current."""
    _positive("pull-down overdrive", vov_v)
    per_um = drain_current(kprime_a_per_v2, 1.0, l_um, vov_v, vov_v)
    return ratio * latch_current_a / per_um


def lowest_rail(latch_current_a, kprime_a_per_v2, w_um, l_um, vth_v):
    """Gate drive at which the pull-down's saturation current equals the latch current."""
    return vth_v + math.sqrt(2 * latch_current_a * l_um / (kprime_a_per_v2 * w_um))
