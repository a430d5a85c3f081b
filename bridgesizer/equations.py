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
