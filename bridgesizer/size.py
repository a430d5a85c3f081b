"""Switch, taper and budget sizing"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from bridgesizer import equations, fit, gatedrive, monitor, wiring
from bridgesizer.design import load_design
from bridgesizer.files import shown, write_json
from bridgesizer.errors import DesignError, KitError

SWITCH_ROLES = {"nfet": "nfet_hv", "pfet": "pfet_hv"}
LEGS = 2
FINGER_GRID_UM = 0.01

TAPER_PARITY = equations.NON_INVERTING
TAPER_PARITY_REASON = ("GH must follow the NAND output and GL the NOR output in the same sense, "
                       "because the cross-coupled interlock acts on those outputs; each taper is "
                       "therefore non-inverting, with an even stage count")

FINGER_REASONS = {
    "tap_distance": "taps stand only in the ring around each instance, so a finger's middle must lie "
                    "within switch.tap_distance_um of the ring: 2 * (tap distance - ring clearance)",
    "gate_rc": "the distributed RC of a finger's gate, contacted at one end, reaches switch.gate_rc_fo4 "
               "of the fastest fitted FO4 delay, with poly at the high corner and 125 C",
    "models": "the widest finger that a bin of the kit's models covers at this length",
}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Model limits

def _statements(lines):
    """SPICE statements with their '+' continuation lines joined."""
    statements = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and statements:
            statements[-1] += " " + text[1:]
        else:
            statements.append(text)
    return statements


def model_bins(model_file, subckt):
    """(lmin, lmax, wmin, wmax) in um of every binned model inside subckt."""
    model_file = Path(model_file)
    try:
        lines = model_file.read_text().splitlines()
    except OSError as error:
        raise KitError(f"cannot read the kit file {model_file}: {error.strerror}") from None

    bins = []
    inside = False
    for statement in _statements(lines):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == ".model":
            found = {key.lower(): float(value) for key, value in
                     re.findall(rf"\b(lmin|lmax|wmin|wmax)\s*=\s*({_NUMBER})", statement, re.I)}
            if len(found) == 4:
                bins.append(tuple(found[key] * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
    if not bins:
        raise KitError(f"{model_file}: no binned models found for {subckt}")
    return bins


def model_width_limit(model_file, subckt, l_um):
    """Widest finger that a bin of subckt covers at length l_um."""
    covering = [wmax for lmin, lmax, wmin, wmax in model_bins(model_file, subckt)
                if lmin - 1e-9 <= l_um <= lmax + 1e-9]
    if not covering:
        raise KitError(f"{model_file}: no bin of {subckt} covers L = {l_um:g} um")
    return max(covering)


# Device figures at the locked corners

def corner_figures(table, role, corners, column):
    """{corner name: figure} at each locked corner's process and temperature."""
    return {corner.name: fit.lookup(table, role, corner.process, corner.temp_c, column)
            for corner in corners}


def worst(figures):
    """(corner, value) of the largest figure."""
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def check_drive(table, role, pvdd_v):
    where = table.attrs.get("path", "device table")
    rows = table[table["role"] == role]
    if rows.empty:
        raise DesignError(f"{where}: no rows for {role}")
    off = rows[(rows["vdrive_v"] - pvdd_v).abs() > 1e-6]
    if not off.empty:
        raise DesignError(f"{where}: {role} is fitted at {off['vdrive_v'].iloc[0]:g} V, "
                          f"not at the design's PVDD of {pvdd_v:g} V")


# Finger width and count

def finger_limits(design, rsh_poly, cg_f_per_um, fo4_s, model_um):
    """Widest finger each bound allows, in um."""
    tap = 2 * (design.tap_distance_um - design.ring_clearance_um)

    # Poly contacted at one end: distributed RC = Rsh * Cg * W^2 / (3 L)
    tau = design.gate_rc_fo4 * fo4_s
    gate_rc = math.sqrt(3 * design.l_um * tau / (rsh_poly * cg_f_per_um))
    return {"tap_distance": tap, "gate_rc": gate_rc, "models": model_um}


def choose_finger(limits):
    reason = min(limits, key=lambda key: limits[key])
    width = math.floor(limits[reason] / FINGER_GRID_UM + 1e-6) * FINGER_GRID_UM
    return round(width, 6), reason


def instance_counts(rho_n, rho_p, budget_ohm, finger_um, nf):
    """(nfet, pfet) instance counts of least total width with Rn + Rp <= budget_ohm.

    Of equal widths the pair with the lower resistance is taken."""
    instance_um = finger_um * nf
    ideal_n, ideal_p = equations.split_widths(rho_n, rho_p, budget_ohm)
    best = None
    first = max(1, math.floor(rho_p / budget_ohm / instance_um) + 1)
    last = math.ceil(ideal_p / instance_um) + math.ceil(ideal_n / instance_um)
    for pfet in range(first, last + 1):
        spare = budget_ohm - rho_p / (pfet * instance_um)
        if spare <= 0:
            continue
        nfet = math.ceil(rho_n / (spare * instance_um) - 1e-9)
        resistance = rho_n / (nfet * instance_um) + rho_p / (pfet * instance_um)
        choice = (nfet + pfet, resistance, nfet, pfet)
        if best is None or choice < best:
            best = choice
    if best is None:
        raise DesignError(f"no instance counts reach {budget_ohm:g} ohm")
    return best[2], best[3]


# Width against loss

@dataclass(frozen=True)
class Point:
    """Predicted figures of one pair of switch widths."""

    widths: dict
    device_ohm: float
    conduction_w: float
    gate_w: float
    drain_w: float
    efficiency: float
    tapers: tuple

    @property
    def total_um(self):
        return sum(self.widths.values())

    @property
    def loss_w(self):
        return self.conduction_w + self.gate_w + self.drain_w


@dataclass(frozen=True)
class LossModel:
    """Loss of the bridge against switch width, each term at its worst locked corner.

    The conduction loss runs through the devices and the kit's wiring allowance. The
    gate charge of the switches and their tapers and the drain capacitance of both
    switches are charged from PVDD once per carrier period in each leg."""

    power_w: float
    irms_a: float
    pvdd_v: float
    carrier_hz: float
    cin1_f: float
    wiring_ohm: float
    rho: dict
    qg_c_per_um: dict
    cg_f_per_um: dict
    cd_f_per_um: dict

    @property
    def worst_rho(self):
        return {kind: max(figures.values()) for kind, figures in self.rho.items()}

    def widths(self, total_um):
        """nfet and pfet widths of a total, in the ratio of least total width."""
        rho = self.worst_rho
        ratio = equations.width_ratio(rho["nfet"], rho["pfet"])
        return {"nfet": total_um * ratio / (1 + ratio), "pfet": total_um / (1 + ratio)}

    def device_ohm(self, widths, corner=None):
        """Devices of one conducting path, at a corner or with each device at its worst."""
        rho = self.worst_rho if corner is None else {kind: self.rho[kind][corner] for kind in self.rho}
        return rho["nfet"] / widths["nfet"] + rho["pfet"] / widths["pfet"]

    def conduction_w(self, widths, corner=None, wired=True):
        ohms = self.device_ohm(widths, corner) + (self.wiring_ohm if wired else 0.0)
        return equations.conduction_loss(self.irms_a, ohms)

    def at(self, widths):
        loads = [self.cg_f_per_um["pfet"] * widths["pfet"], self.cg_f_per_um["nfet"] * widths["nfet"]]
        high, low = equations.matched_tapers(loads, self.cin1_f, TAPER_PARITY)
        charge = LEGS * sum(self.qg_c_per_um[kind] * widths[kind] * (1 + 1 / (taper.factor - 1))
                            for kind, taper in (("pfet", high), ("nfet", low)))
        gate = equations.switching_loss(charge, self.pvdd_v, self.carrier_hz)
        drain_c = LEGS * sum(self.cd_f_per_um[kind] * widths[kind] for kind in widths)
        drain = equations.switching_loss(drain_c * self.pvdd_v, self.pvdd_v, self.carrier_hz)
        conduction = self.conduction_w(widths)
        return Point(dict(widths), self.device_ohm(widths), conduction, gate, drain,
                     equations.efficiency(self.power_w, conduction + gate + drain), (high, low))

    def at_total(self, total_um):
        return self.at(self.widths(total_um))

    def least_total_um(self):
        """Narrowest total whose smaller taper load still exceeds the first stage's input."""
        share = min(self.widths(1.0)[kind] * self.cg_f_per_um[kind] for kind in ("nfet", "pfet"))
        return 2 * self.cin1_f / share


def loss_model(design, table, corners):
    def worst_per_um(column, scale):
        return {kind: worst(corner_figures(table, role, corners, column))[1] * scale
                for kind, role in SWITCH_ROLES.items()}

    return LossModel(
        power_w=design.power_w,
        irms_a=equations.irms(design.power_w, design.load_ohm),
        pvdd_v=design.pvdd_v,
        carrier_hz=design.carrier_hz,
        cin1_f=design.cin1_f,
        wiring_ohm=design.kit.policy.wiring_allowance_ohm,
        rho={kind: corner_figures(table, role, corners, "rw_ohm_um") for kind, role in SWITCH_ROLES.items()},
        qg_c_per_um=worst_per_um("qg_fc_per_um", 1e-15),
        cg_f_per_um=worst_per_um("cg_ff_per_um", 1e-15),
        cd_f_per_um=worst_per_um("cd_ff_per_um", 1e-15),
    )


SWEEP_POINTS = 400
SWEEP_SPAN = 100
BISECTIONS = 60


def _crossing(model, target, inside, outside):
    """Total width where the efficiency crosses target, between a width that meets it and one that does not."""
    for _ in range(BISECTIONS):
        middle = math.sqrt(inside * outside)
        if model.at_total(middle).efficiency >= target:
            inside = middle
        else:
            outside = middle
    return inside


def efficiency_range(model, target, reference_um):
    """(lowest, highest, best) total width for the efficiency target, over a span around reference_um.

    lowest or highest is None where the target still holds at that end of the span,
    and both are None where no width meets it. best is the Point of highest efficiency."""
    low = max(reference_um / SWEEP_SPAN, model.least_total_um())
    high = reference_um * SWEEP_SPAN
    grid = numpy.geomspace(low, high, SWEEP_POINTS)
    points = [model.at_total(total) for total in grid]
    peak = max(range(len(points)), key=lambda index: points[index].efficiency)
    best = points[peak]
    if best.efficiency < target:
        return None, None, best

    below = [index for index in range(peak) if points[index].efficiency < target]
    above = [index for index in range(peak + 1, len(points)) if points[index].efficiency < target]
    lowest = _crossing(model, target, grid[below[-1] + 1], grid[below[-1]]) if below else None
    highest = _crossing(model, target, grid[above[0] - 1], grid[above[0]]) if above else None
    return lowest, highest, best


def choose_width(path_um, efficiency_low_um, efficiency_high_um, best, target, describe):
    """Smallest total width that meets the path row and the efficiency row, and the row that binds.

    efficiency_low_um or efficiency_high_um is None where the range is open at that end."""
    if best.efficiency < target:
        raise DesignError(
            f"{describe['path']}, but the efficiency row ({describe['efficiency']}) is met at no width: "
            f"the best predicted efficiency is {best.efficiency * 100:.1f}% at {best.total_um / 1e3:.2f} mm")
    low = efficiency_low_um or 0.0
    if efficiency_high_um is not None and path_um > efficiency_high_um:
        raise DesignError(
            f"{describe['path']}, but the efficiency row ({describe['efficiency']}) holds only from "
            f"{low / 1e3:.2f} to {efficiency_high_um / 1e3:.2f} mm; the best predicted efficiency is "
            f"{best.efficiency * 100:.1f}% at {best.total_um / 1e3:.2f} mm")
    if path_um >= low:
        return path_um, "path"
    return low, "efficiency"


# Sizing

def size(design, table, factors, model_limits_um):
    limits = design.limits
    corners = limits.corners
    policy = design.kit.policy
    for role in SWITCH_ROLES.values():
        check_drive(table, role, design.pvdd_v)

    # Set the budgets
    irms = equations.irms(design.power_w, design.load_ohm)
    sine_limit = equations.sine_power_limit(design.pvdd_v, design.load_ohm, limits.path_res_max_ohm)
    loss_limit = equations.ic_power_budget(design.power_w, limits.efficiency_min_pct / 100)
    loss_target = equations.ic_power_budget(design.power_w, design.efficiency_target)

    # Pick the worst R*W of each switch
    model = loss_model(design, table, corners)
    rho = model.rho
    worst_rho = {kind: worst(figures) for kind, figures in rho.items()}
    rho_n, rho_p = worst_rho["nfet"][1], worst_rho["pfet"][1]

    # Find the least width of each row
    ideal_n, ideal_p = equations.split_widths(rho_n, rho_p, policy.device_budget_ohm)
    path_um = ideal_n + ideal_p
    low_um, high_um, best = efficiency_range(model, design.efficiency_target, path_um)
    describe = {
        "path": f"the path row needs at least {path_um / 1e3:.2f} mm of switch width per leg "
                f"({policy.device_budget_ohm:g} ohm of devices at the worst corner)",
        "efficiency": f"{design.efficiency_target * 100:g}% at {design.power_w * 1e3:g} mW "
                      f"into {design.load_ohm:g} ohm",
    }
    chosen_um, binds = choose_width(path_um, low_um, high_um, best, design.efficiency_target, describe)
    budget_ohm = policy.device_budget_ohm if binds == "path" else model.device_ohm(model.widths(chosen_um))

    # Choose the finger width
    cg = {kind: worst(corner_figures(table, role, corners, "cg_ff_per_um")) for kind, role in SWITCH_ROLES.items()}
    fo4 = {kind: corner_figures(table, role, corners, "fo4_delay_ps") for kind, role in SWITCH_ROLES.items()}
    fastest = min((value, name) for figures in fo4.values() for name, value in figures.items())
    poly = factors["poly"]
    rsh_poly = poly.high * poly.thermal
    cg_max = max(value for _, value in cg.values()) * 1e-15
    bounds = finger_limits(design, rsh_poly, cg_max, fastest[0] * 1e-12, min(model_limits_um.values()))
    finger_um, reason = choose_finger(bounds)

    # Count the instances
    count_n, count_p = instance_counts(rho_n, rho_p, budget_ohm, finger_um, design.nf)
    counts = {"nfet": count_n, "pfet": count_p}
    width = {kind: counts[kind] * design.nf * finger_um for kind in counts}
    ideal = model.widths(chosen_um)

    # Hold the whole instances to the efficiency target
    point = model.at(width)
    if point.efficiency < design.efficiency_target:
        raise DesignError(f"whole instances give {point.total_um / 1e3:.2f} mm of switch width and a predicted "
                          f"efficiency of {point.efficiency * 100:.2f}%, under the target "
                          f"{design.efficiency_target * 100:g}%; the efficiency row holds only up to "
                          f"{(high_um or 0) / 1e3:.2f} mm")

    leg = {}
    for kind in ("pfet", "nfet"):
        role = SWITCH_ROLES[kind]
        leg[kind] = {
            "model": design.kit.devices[role].model,
            "l_um": design.l_um,
            "finger_w_um": finger_um,
            "nf": design.nf,
            "instances": counts[kind],
            "fingers": counts[kind] * design.nf,
            "w_total_um": round(width[kind], 6),
            "w_ideal_um": round(ideal[kind], 1),
            "rw_worst_ohm_um": worst_rho[kind][1],
            "rw_worst_corner": worst_rho[kind][0],
        }

    # Predict each locked corner
    allowance = policy.wiring_allowance_ohm
    high = {name: rho["pfet"][name] / width["pfet"] for name in rho["pfet"]}
    low = {name: rho["nfet"][name] / width["nfet"] for name in rho["nfet"]}
    path = {name: high[name] + low[name] for name in high}
    predicted = {
        "ron_high_ohm": _rounded(high),
        "ron_low_ohm": _rounded(low),
        "path_res_ohm": _rounded(path),
        "path_res_wired_ohm": _rounded({name: value + allowance for name, value in path.items()}),
    }

    # Size the tapers
    high_taper, low_taper = point.tapers
    tapers = {"parity": TAPER_PARITY, "parity_reason": TAPER_PARITY_REASON,
              "cin1_ff": round(design.cin1_f * 1e15, 6)}
    for side, item, kind in (("high", high_taper, "pfet"), ("low", low_taper, "nfet")):
        tapers[side] = {
            "gate": "GH" if side == "high" else "GL",
            "cload_pf": round(item.cload_f * 1e12, 4),
            "cload_corner": cg[kind][0],
            "stages": item.stages,
            "factor": round(item.factor, 4),
            "stage_input_ff": [round(value * 1e15, 2) for value in item.stage_inputs_f()],
            "stages_alone": equations.nearest_stages(item.cload_f, item.cin1_f),
        }

    filter_ = equations.butterworth(design.load_ohm, design.filter_fc_hz)
    sizing = {
        "kit": design.kit.name,
        "switch_leg": leg,
        "width": {
            "binds": binds,
            "path_least_um": round(path_um, 1),
            "efficiency_low_um": None if low_um is None else round(low_um, 1),
            "efficiency_high_um": None if high_um is None else round(high_um, 1),
            "efficiency_best_pct": round(best.efficiency * 100, 3),
            "efficiency_best_um": round(best.total_um, 1),
            "chosen_um": round(chosen_um, 1),
            "device_budget_ohm": round(budget_ohm, 6),
            "drawn_um": round(point.total_um, 1),
        },
        "predicted": predicted,
        "wiring_allowance": {
            "ohm": round(allowance, 6),
            "basis": "path_res_wired_ohm adds the kit's wiring allowance at every corner: the share of "
                     "the wired target left to the extracted wiring, each resistor scaled by its layer's k",
        },
        "finger": {
            "width_um": finger_um,
            "reason": reason,
            "reason_text": FINGER_REASONS[reason],
            "limits_um": _rounded(bounds, 3),
            "poly_sheet_ohm": round(rsh_poly, 3),
            "fo4_fastest_ps": fastest[0],
            "fo4_fastest_corner": fastest[1],
        },
        "taper": tapers,
        "budgets": {
            "irms_ma": round(irms * 1e3, 4),
            "sine_limit_mw": round(sine_limit * 1e3, 3),
            "loss_budget_limit_mw": round(loss_limit * 1e3, 3),
            "loss_budget_target_mw": round(loss_target * 1e3, 3),
            "conduction_devices_mw": round(model.conduction_w(width, wired=False) * 1e3, 4),
            "conduction_wired_mw": round(point.conduction_w * 1e3, 4),
            "conduction_at_limit_mw": round(equations.conduction_loss(irms, limits.path_res_max_ohm) * 1e3, 4),
            "switching_mw": round(point.gate_w * 1e3, 4),
            "drain_mw": round(point.drain_w * 1e3, 4),
            "efficiency_pct": round(point.efficiency * 100, 3),
        },
        "filter": {
            "l_leg_uh": round(filter_.l_leg_h * 1e6, 3),
            "c_load_nf": round(filter_.c_load_f * 1e9, 3),
            "half_l_uh": round(filter_.half_l_h * 1e6, 3),
            "half_c_nf": round(filter_.half_c_f * 1e9, 3),
            "half_r_ohm": filter_.half_r_ohm,
        },
        "wiring_k": {layer: round(item.k, 4) for layer, item in factors.items()},
        "wiring_k_magic": {name: round(value, 4) for name, value in wiring.magic_factors(factors).items()},
    }

    # Size the gate drive where the design asks for it
    if design.gate_drive is not None:
        sizing["gate_drive"] = gate_drive(design, table, tapers, leg, finger_um, filter_)
    return sizing


def _rounded(values, digits=6):
    return {key: round(value, digits) for key, value in values.items()}


# Gate drive

DRIVE_ROLES = {"nfet": "nfet_hv", "pfet": "pfet_hv"}
LOGIC_ROLES = {"nfet": "nfet_lv", "pfet": "pfet_lv"}
THICK_L_UM = gatedrive.L_MIN_UM["thick"]
THIN_L_UM = gatedrive.L_MIN_UM["thin"]
DUTIES = (0.1, 0.5, 0.9)
WIDTH_MIN_UM = 0.42
CAP_BISECTIONS = 60

# Logical effort and parasitic delay of each gate, in units of an inverter's
INVERTER = (1.0, 1.0)
NAND2 = (4 / 3, 2.0)
NOR2 = (5 / 3, 2.0)

DRIVE_RULES = {
    "tapers": "each stage's input capacitance from the taper section, split Wp = taper_pn_ratio * Wn "
              "with the largest fitted gate capacitance per um",
    "logic": "every PVDD-domain gate is the unit inverter (logic_wn_um, logic_pn_ratio) scaled up to drive "
             "its load at logic_fanout, never below unit; series devices are doubled",
    "level_shifter": "pull-downs carry shifter_drive_ratio times the latch pfet's current with the other "
                     "latch pfet at its threshold, at the lowest corner rail less shifter_margin_v, slow "
                     "process, both temperature ends",
    "timing": "each timing node's capacitor centres the predicted dead time of its edge on the geometric "
              "mean of the dead-time window, fastest against slowest corner",
    "block": "the strong device of each timing element resets its node with a time constant of "
             "block_tau_ps at the worst fitted R*W",
    "rail_monitor": "the sense nfet's L leaves the largest least margin between the trip and release points "
                    "and the window from the level shifter's lowest working rail to the lowest corner rail "
                    "less monitor_ripple_v, at every process and both temperature ends",
    "fingers": "at most the switch finger width, an even count past one finger, at most switch.nf "
               "fingers an instance and more instances beyond",
}


def device_fingers(w_um, l_um, finger_max_um, nf_max):
    """A device's width as {finger_w_um, l_um, nf, instances}."""
    w_um = max(w_um, WIDTH_MIN_UM)
    count = math.ceil(w_um / finger_max_um - 1e-9)
    if count <= 1:
        return {"finger_w_um": round(w_um, 2), "l_um": l_um, "nf": 1, "instances": 1}
    instances = math.ceil(count / nf_max)
    nf = math.ceil(count / instances)
    nf += nf % 2
    finger = max(round(w_um / (nf * instances), 2), WIDTH_MIN_UM)
    return {"finger_w_um": finger, "l_um": l_um, "nf": nf, "instances": instances}


@dataclass(frozen=True)
class DeviceCorner:
    """Fitted figures of one device at one process and temperature, in SI units."""

    kprime: float
    vth: float
    cg: float
    qg: float
    cd: float
    l_fit_um: float

    def gate(self, w_um, l_um):
        """Gate capacitance of a device, the fitted figure per um scaled by L."""
        return self.cg * w_um * l_um / self.l_fit_um

    def current(self, w_um, l_um, vgs, vds):
        return equations.drain_current(self.kprime, w_um, l_um, abs(vgs) - self.vth, vds)


def device_corner(table, role, process, temp_c):
    def get(column):
        return fit.lookup(table, role, process, temp_c, column)

    l_fit = get("l_um")
    return DeviceCorner(
        kprime=equations.kprime(get("rw_ohm_um"), l_fit, get("vdrive_v"), get("vth_v")),
        vth=get("vth_v"), cg=get("cg_ff_per_um") * 1e-15, qg=get("qg_fc_per_um") * 1e-15,
        cd=get("cd_ff_per_um") * 1e-15, l_fit_um=l_fit)


@dataclass(frozen=True)
class CornerFigures:
    name: str
    vdd_v: float
    hv: dict
    lv: dict
    tau_hv: float
    tau_lv: float


def corner_devices(table, corner):
    hv = {kind: device_corner(table, role, corner.process, corner.temp_c) for kind, role in DRIVE_ROLES.items()}
    lv = {kind: device_corner(table, role, corner.process, corner.temp_c) for kind, role in LOGIC_ROLES.items()}
    fo4 = {family: fit.lookup(table, roles["nfet"], corner.process, corner.temp_c, "fo4_delay_ps") * 1e-12
           for family, roles in (("hv", DRIVE_ROLES), ("lv", LOGIC_ROLES))}
    return CornerFigures(corner.name, corner.vdd_v, hv, lv,
                         equations.fo4_tau(fo4["hv"]), equations.fo4_tau(fo4["lv"]))


class GateDriveSizer:
    """Device widths of one leg's gate drive and the figures predicted from them."""

    def __init__(self, design, table, taper, switch_leg, finger_um, filter_):
        self.design, self.drive = design, design.gate_drive
        self.table, self.taper, self.switch_leg = table, taper, switch_leg
        self.finger_um, self.filter = finger_um, filter_
        self.pvdd = design.pvdd_v
        corners = design.limits.corners
        self.corners = [corner_devices(table, corner) for corner in corners]

        # Size loads at the largest fitted gate capacitance
        self.cg = {kind: max(item.hv[kind].cg for item in self.corners) for kind in DRIVE_ROLES}
        self.cg_thin = {kind: max(item.lv[kind].cg for item in self.corners) for kind in LOGIC_ROLES}
        self.cd = {kind: max(item.hv[kind].cd for item in self.corners) for kind in DRIVE_ROLES}
        self.l_fit = {family: {kind: getattr(self.corners[0], family)[kind].l_fit_um for kind in DRIVE_ROLES}
                      for family in ("hv", "lv")}
        self.rw_worst = {kind: worst(corner_figures(table, role, corners, "rw_ohm_um"))[1]
                         for kind, role in DRIVE_ROLES.items()}
        self.typical = design.limits.corner_by_res("typical").name
        name = worst(corner_figures(table, DRIVE_ROLES["nfet"], corners, "rw_ohm_um"))[0]
        self.slow_process = design.limits.corner(name).process
        self.slow = {temp: {kind: device_corner(table, role, self.slow_process, temp)
                            for kind, role in DRIVE_ROLES.items()}
                     for temp in (design.temp_min_c, design.temp_max_c)}
        self.pull_down_um = self.pull_down_width()
        self.monitor_ends = [monitor.End(process, temp, device_corner(table, DRIVE_ROLES["nfet"], process, temp),
                                         device_corner(table, DRIVE_ROLES["pfet"], process, temp))
                             for process in dict.fromkeys(corner.process for corner in corners)
                             for temp in (design.temp_min_c, design.temp_max_c)]
        self.corner_rails = {corner.process: corner.vdd_v for corner in corners}
        self.monitor_l_um, self.monitor_low_v, self.monitor_high_v, self.monitor_points = monitor.choose_sense_l(
            self.monitor_ends, self.drive, self.pvdd, (self.pull_down_um, THICK_L_UM),
            [corner.vdd_v for corner in corners], self.corner_rails)

        # Take each device's kind from the cells themselves
        placeholder = self.widths(WIDTH_MIN_UM, WIDTH_MIN_UM)
        built = gatedrive.cells({"gate_drive": self.section(placeholder), "taper": taper}, "gate-drive sizing")
        self.kinds = {name: {device.name: device.kind for device in cell.devices} for name, cell in built.items()}
        for name, devices in placeholder.items():
            if set(devices) != set(self.kinds[name]):
                raise DesignError(f"the gate-drive sizing and the {name} cell name different devices")

    def section(self, cells):
        return {name: {device: device_fingers(w, l, self.finger_um, self.design.nf)
                       for device, (w, l) in devices.items()} for name, devices in cells.items()}

    # Sizes

    def unit(self, thin=False):
        cg = self.cg_thin if thin else self.cg
        wn = self.drive.logic_wn_um
        return wn * cg["nfet"] + wn * self.drive.logic_pn_ratio * cg["pfet"]

    def strength(self, load_f, thin=False):
        return max(1.0, load_f / (self.drive.logic_fanout * self.unit(thin)))

    def gate_cap(self, widths, kinds):
        """Gate capacitance of thick-oxide devices at the largest fitted figure per um, scaled by L."""
        return sum(self.cg[kind] * w * l / self.l_fit["hv"][kind] for kind, (w, l) in zip(kinds, widths))

    def widths(self, cap_high_um, cap_low_um):
        """Width and L of every device, in um, for the two timing capacitors' widths."""
        drive, cg = self.drive, self.cg
        wn0, wp0 = drive.logic_wn_um, drive.logic_wn_um * drive.logic_pn_ratio
        cells = {}

        # Split each taper stage
        ratio = drive.taper_pn_ratio
        for side in ("high", "low"):
            stages = {}
            for index, cin_ff in enumerate(self.taper[side]["stage_input_ff"], 1):
                wn = cin_ff * 1e-15 / (cg["nfet"] + ratio * cg["pfet"])
                stages[f"MP{index}"] = (ratio * wn, THICK_L_UM)
                stages[f"MN{index}"] = (wn, THICK_L_UM)
            cells[f"taper_{side}"] = stages

        # Timing elements with unit output inverters
        lcap = drive.timing_cap_l_um
        release = drive.release_w_um
        block_n = self.rw_worst["nfet"] * self.node_cap(cap_high_um, "high") / drive.block_tau_s
        block_p = self.rw_worst["pfet"] * self.node_cap(cap_low_um, "low") / drive.block_tau_s
        thick = THICK_L_UM
        element = {
            "MPTH": (release, drive.release_l_um["pfet"]), "MNTH": (block_n, thick),
            "MCH": (cap_high_um, lcap), "MPFL": (wp0, thick), "MNFL": (wn0, thick),
            "MPTL": (block_p, thick), "MNTL": (release, drive.release_l_um["nfet"]),
            "MCL": (cap_low_um, lcap), "MPFH": (wp0, thick), "MNFH": (wn0, thick),
        }

        # Sense inverters drive the element inputs
        sense_high = self.strength(self.gate_cap([element["MPTH"], element["MNTH"]], ("pfet", "nfet")))
        sense_low = self.strength(self.gate_cap([element["MPTL"], element["MNTL"]], ("pfet", "nfet")))
        sense = {"MPH": (sense_high * wp0, thick), "MNH": (sense_high * wn0, thick),
                 "MPL": (sense_low * wp0, thick), "MNL": (sense_low * wn0, thick)}

        # NAND and NOR drive the first taper stage and a sense inverter
        first = {side: self.gate_cap([cells[f"taper_{side}"]["MP1"], cells[f"taper_{side}"]["MN1"]],
                                     ("pfet", "nfet")) for side in ("high", "low")}
        nand = self.strength(first["high"] + self.gate_cap([sense["MPH"], sense["MNH"]], ("pfet", "nfet")))
        nor = self.strength(first["low"] + self.gate_cap([sense["MPL"], sense["MNL"]], ("pfet", "nfet")))
        gates = {
            "MPA1": (nand * wp0, thick), "MPA2": (nand * wp0, thick),
            "MNA1": (2 * nand * wn0, thick), "MNA2": (2 * nand * wn0, thick),
            "MPO1": (2 * nor * wp0, thick), "MPO2": (2 * nor * wp0, thick),
            "MNO1": (nor * wn0, thick), "MNO2": (nor * wn0, thick),
        }
        order = ("MPA1", "MPA2", "MNA1", "MNA2", "MPO1", "MPO2", "MNO1", "MNO2", "MPH", "MNH", "MPL", "MNL",
                 "MPTH", "MNTH", "MCH", "MPFL", "MNFL", "MPTL", "MNTL", "MCL", "MPFH", "MNFH")
        merged = gates | sense | element
        cells["non_overlap"] = {name: merged[name] for name in order}

        # Level shifter: buffer onto S, pull-downs from the flip rule
        s_load = self.gate_cap([gates["MPA1"], gates["MNA1"], gates["MPO1"], gates["MNO1"]],
                               ("pfet", "nfet", "pfet", "nfet"))
        buffer = self.strength(s_load)
        pull_down = self.pull_down_um
        latch = (drive.latch_w_um, drive.latch_l_um)
        cells["level_shifter"] = {
            "MN1": (pull_down, thick), "MN2": (pull_down, thick), "MP1": latch, "MP2": latch,
            "MP4": (2 * buffer * wp0, thick), "MP3": (2 * buffer * wp0, thick),
            "MN3": (buffer * wn0, thick), "MN4": (buffer * wn0, thick),
        }

        # Rail monitor: long sense and load devices, its output inverter drives both legs' IDLE inputs
        small, load_l = drive.monitor_w_um, drive.monitor_load_l_um
        idle_load = 2 * self.gate_cap([cells["level_shifter"]["MP4"], cells["level_shifter"]["MN4"]],
                                      ("pfet", "nfet"))
        output = self.strength(idle_load)
        cells["rail_monitor"] = {"MNS": (small, self.monitor_l_um)}
        for name in ("MPS1", "MPS2", "MPH1", "MPH2", "MPH3", "MPH4"):
            cells["rail_monitor"][name] = (small, load_l)
        cells["rail_monitor"] |= {"MPX": (small, thick), "MNX": (small, thick),
                                  "MPI": (output * wp0, thick), "MNI": (output * wn0, thick)}

        # Input inverters on the logic rail drive the pull-downs
        inp_load = cg["nfet"] * pull_down
        second = self.strength(inp_load, thin=True)
        first_inv = self.strength(inp_load + second * self.unit(thin=True), thin=True)
        cells["input_inverters"] = {
            "MP1": (first_inv * wp0, THIN_L_UM), "MN1": (first_inv * wn0, THIN_L_UM),
            "MP2": (second * wp0, THIN_L_UM), "MN2": (second * wn0, THIN_L_UM),
        }
        order = ("input_inverters", "level_shifter", "non_overlap", "taper_high", "taper_low", "rail_monitor")
        return {name: cells[name] for name in order}

    def node_cap(self, cap_um, side):
        """Timing node capacitance at the largest fitted figures, in F.

        The block device's drain is sized from the node, so its share is found by iteration."""
        drive = self.drive
        cap_kind, block_kind, release_kind = ("pfet", "nfet", "pfet") if side == "high" else ("nfet", "pfet", "nfet")
        fixed = (self.gate_cap([(cap_um, drive.timing_cap_l_um)], (cap_kind,))
                 + self.gate_cap([(drive.logic_wn_um, THICK_L_UM),
                                  (drive.logic_wn_um * drive.logic_pn_ratio, THICK_L_UM)], ("nfet", "pfet"))
                 + self.cd[release_kind] * drive.release_w_um)
        total = fixed
        for _ in range(20):
            block = self.rw_worst[block_kind] * total / drive.block_tau_s
            total = fixed + self.cd[block_kind] * block
        return total

    def pull_down_width(self):
        """Widest pull-down that the flip rule asks for over both temperature ends of the slow process."""
        drive, design = self.drive, self.design
        rail = min(corner.vdd_v for corner in design.limits.corners) - drive.shifter_margin_v
        widths = {}
        for temp, devices in self.slow.items():
            n, p = devices["nfet"], devices["pfet"]
            latch = p.current(drive.latch_w_um, drive.latch_l_um, self.pvdd, p.vth)
            if rail <= n.vth:
                raise DesignError(f"the level shifter's rail of {rail:g} V is below the pull-down threshold "
                                  f"{n.vth:.3f} V at {self.slow_process} {temp:g} C")
            widths[temp] = equations.pull_down_width(drive.shifter_drive_ratio, latch, n.kprime, THICK_L_UM,
                                                     rail - n.vth)
        self.flip_rail = rail
        self.pull_down_by_temp = widths
        return max(widths.values())

    # Predictions

    def timing(self, cells, corner):
        """Predicted delays of one corner, in s, for the given widths.

        Gates: tau (g h + p) with tau = FO4 / 5 at the corner. Taper: N tau (A + 1), its last edge
        spanning twice a stage delay, so a gate crosses fraction f of its swing (f - 1/2) 2 tau (A + 1)
        after its midpoint. Timing node: C dV / I(V) from the rail to the output inverter's threshold,
        with I the release device's square-law current times ramp_current_ratio. Level shifter: the
        node swings PVDD/2 with the pull-down's saturation current less the latch's, and back with the
        latch's alone."""
        hv, lv, tau, pvdd = corner.hv, corner.lv, corner.tau_hv, self.pvdd
        drive, wn0 = self.drive, self.drive.logic_wn_um
        no, ls = cells["non_overlap"], cells["level_shifter"]

        def cap(cell, names, family=None):
            figures = family or hv
            return sum(figures[self.kinds[cell][name]].gate(*cells[cell][name]) for name in names)

        def gate(kind, load, cell, names):
            effort, parasitic = kind
            return equations.gate_delay(tau, effort, load / cap(cell, names), parasitic)

        # Taper stages and the threshold crossings of the last edge
        tapers = {}
        for side in ("high", "low"):
            stage = equations.gate_delay(tau, INVERTER[0], self.taper[side]["factor"], INVERTER[1])
            tapers[side] = (self.taper[side]["stages"] * stage, 2 * stage)

        def taper_to(side, done):
            total, edge = tapers[side]
            return total + (done - 0.5) * edge

        gh_on, gl_on = pvdd - hv["pfet"].vth, hv["nfet"].vth
        low_off, high_off = (pvdd - gl_on) / pvdd, gh_on / pvdd
        low_on, high_on = gl_on / pvdd, hv["pfet"].vth / pvdd

        # Ramp each timing node to its output inverter's threshold
        threshold = equations.inverter_threshold(
            hv["nfet"].kprime * wn0 / 0.5, hv["nfet"].vth,
            hv["pfet"].kprime * wn0 * drive.logic_pn_ratio / 0.5, hv["pfet"].vth, pvdd)
        node_high, node_low = self.node_at(no, "high", hv), self.node_at(no, "low", hv)
        ratio = drive.ramp_current_ratio
        ramp_high = equations.ramp_time(
            node_high, lambda v: ratio["pfet"] * hv["pfet"].current(*no["MPTH"], pvdd, pvdd - v), 0.0, threshold)
        ramp_low = equations.ramp_time(
            node_low, lambda v: ratio["nfet"] * hv["nfet"].current(*no["MNTL"], pvdd, v), pvdd, threshold)

        # Add the gates of each feedback path
        nand_load = cap("taper_high", ["MP1", "MN1"]) + cap("non_overlap", ["MPH", "MNH"])
        nor_load = cap("taper_low", ["MP1", "MN1"]) + cap("non_overlap", ["MPL", "MNL"])
        t_nand = gate(NAND2, nand_load, "non_overlap", ["MPA1", "MNA1"])
        t_nor = gate(NOR2, nor_load, "non_overlap", ["MPO1", "MNO1"])
        t_sense_high = gate(INVERTER, cap("non_overlap", ["MPTH", "MNTH"]), "non_overlap", ["MPH", "MNH"])
        t_sense_low = gate(INVERTER, cap("non_overlap", ["MPTL", "MNTL"]), "non_overlap", ["MPL", "MNL"])
        t_fl = gate(INVERTER, cap("non_overlap", ["MPO2", "MNO2"]), "non_overlap", ["MPFL", "MNFL"])
        t_fh = gate(INVERTER, cap("non_overlap", ["MPA2", "MNA2"]), "non_overlap", ["MPFH", "MNFH"])
        delay_rise = t_sense_low + ramp_low + t_fh + t_nand
        delay_fall = t_sense_high + ramp_high + t_fl + t_nor
        dead_rise = delay_rise + taper_to("high", high_on) - taper_to("low", low_off)
        dead_fall = delay_fall + taper_to("low", low_on) - taper_to("high", high_off)

        # Input inverters on the logic rail
        inn_load = cap("level_shifter", ["MN2"]) + cap("input_inverters", ["MP2", "MN2"], lv)
        t_inn = equations.gate_delay(corner.tau_lv, 1, inn_load / cap("input_inverters", ["MP1", "MN1"], lv), 1)
        t_inp = equations.gate_delay(corner.tau_lv, 1, cap("level_shifter", ["MN1"])
                                     / cap("input_inverters", ["MP2", "MN2"], lv), 1)

        # Level shifter and its buffer onto S
        node = (cap("level_shifter", ["MP3", "MN3", "MP2"])
                + hv["nfet"].cd * ls["MN1"][0] + hv["pfet"].cd * ls["MP1"][0])
        pull = hv["nfet"].current(ls["MN1"][0], ls["MN1"][1], corner.vdd_v, 0.75 * pvdd)
        hold = hv["pfet"].current(*ls["MP1"], pvdd, 0.25 * pvdd)
        if pull <= hold:
            raise DesignError(f"the level shifter does not flip at {corner.name}: its pull-down carries "
                              f"{pull * 1e6:.1f} uA against the latch's {hold * 1e6:.1f} uA")
        t_pull = node * pvdd / 2 / (pull - hold)
        t_latch = node * pvdd / 2 / hv["pfet"].current(*ls["MP1"], pvdd, 0.75 * pvdd)
        t_buffer = gate(INVERTER, cap("non_overlap", ["MPA1", "MNA1", "MPO1", "MNO1"]), "level_shifter",
                        ["MP3", "MN3"])
        s_rise = t_inn + t_inp + t_pull + t_buffer
        s_fall = t_inn + t_pull + t_latch + t_buffer

        # Turn each switch off from IN
        off_low = s_rise + t_nor + taper_to("low", low_off)
        off_high = s_fall + t_nand + taper_to("high", high_off)
        return {"dead_rise": dead_rise, "dead_fall": dead_fall, "delay_rise": delay_rise,
                "delay_fall": delay_fall, "off_low": off_low, "off_high": off_high,
                "s_rise": s_rise, "s_fall": s_fall, "threshold": threshold,
                "node_high": node_high, "node_low": node_low}

    def node_at(self, no, side, hv):
        """Timing node capacitance at one corner: capacitor, output inverter, block and release drains."""
        if side == "high":
            cap = hv["pfet"].gate(*no["MCH"])
            names, drains = ("MPFL", "MNFL"), (("nfet", "MNTH"), ("pfet", "MPTH"))
        else:
            cap = hv["nfet"].gate(*no["MCL"])
            names, drains = ("MPFH", "MNFH"), (("pfet", "MPTL"), ("nfet", "MNTL"))
        load = sum(hv[self.kinds["non_overlap"][name]].gate(*no[name]) for name in names)
        return cap + load + sum(hv[kind].cd * no[name][0] for kind, name in drains)

    def output_edges(self, timing, duty):
        """(rising, falling) delay from IN to OUT at PVDD/2 for the periodic state of a duty."""
        pvdd, leg = self.pvdd, self.switch_leg
        c_out = sum(max(item.hv[kind].cd for item in self.corners) * leg[kind]["w_total_um"] for kind in leg)
        rise_a, fall_a = equations.edge_currents(duty, pvdd, self.filter.half_r_ohm, self.filter.half_l_h,
                                                 self.design.carrier_hz)

        # Current into OUT lifts it as soon as the low side is off; otherwise the high side must turn on
        rise = timing["off_low"] + (min(c_out * pvdd / 2 / -rise_a, timing["dead_rise"]) if rise_a < 0
                                    else timing["dead_rise"])
        fall = timing["off_high"] + (min(c_out * pvdd / 2 / fall_a, timing["dead_fall"]) if fall_a > 0
                                     else timing["dead_fall"])
        return rise, fall

    def spread(self, cells, key):
        values = [self.timing(cells, corner)[key] for corner in self.corners]
        return min(values), max(values)

    def solve_cap(self, key, other_um, high):
        """Capacitor width whose predicted dead time has its corner spread centred in the window."""
        drive = self.drive
        centre = math.sqrt(drive.dead_time_min_s * drive.dead_time_max_s)

        def centred(width):
            cells = self.widths(width, other_um) if high else self.widths(other_um, width)
            shortest, longest = self.spread(cells, key)
            return math.sqrt(shortest * longest) - centre

        narrow, wide = WIDTH_MIN_UM, 1000.0
        if centred(narrow) >= 0:
            return narrow
        if centred(wide) < 0:
            raise DesignError(f"no timing capacitor up to {wide:g} um wide reaches the dead-time window's "
                              f"middle of {centre * 1e9:.2f} ns")
        for _ in range(CAP_BISECTIONS):
            middle = math.sqrt(narrow * wide)
            if centred(middle) < 0:
                narrow = middle
            else:
                wide = middle
        return wide

    def size(self):
        # Centre each edge's dead time, each capacitor in turn
        cap_high = cap_low = WIDTH_MIN_UM
        for _ in range(3):
            cap_high = self.solve_cap("dead_fall", cap_low, high=True)
            cap_low = self.solve_cap("dead_rise", cap_high, high=False)
        cells = self.widths(round(cap_high, 2), round(cap_low, 2))
        return cells

    def predict(self, cells):
        drive, pvdd = self.drive, self.pvdd
        period = 1 / self.design.carrier_hz
        predicted = {"dead_time_ns": {}, "delay_ns": {}, "duty_error_pct": {}, "driver_power_mw": {},
                     "designed_delay_ns": {}, "shifter_lowest_rail_v": {}}
        for corner in self.corners:
            timing = self.timing(cells, corner)
            for key in ("dead_rise", "dead_fall"):
                value = timing[key]
                if not drive.dead_time_min_s <= value <= drive.dead_time_max_s:
                    raise DesignError(
                        f"the predicted {'rising' if key == 'dead_rise' else 'falling'}-edge dead time at "
                        f"{corner.name} is {value * 1e9:.2f} ns, outside gate_drive.dead_time_min_ns to "
                        f"dead_time_max_ns ({drive.dead_time_min_s * 1e9:g} to {drive.dead_time_max_s * 1e9:g} ns)")
            predicted["dead_time_ns"][corner.name] = {"rising": round(timing["dead_rise"] * 1e9, 3),
                                                      "falling": round(timing["dead_fall"] * 1e9, 3)}
            rise, fall = self.output_edges(timing, 0.5)
            predicted["delay_ns"][corner.name] = {"rising": round(rise * 1e9, 3), "falling": round(fall * 1e9, 3)}
            errors = {}
            for duty in DUTIES:
                rise, fall = self.output_edges(timing, duty)
                errors[f"{duty:g}"] = round((fall - rise) / period * 100, 4)
            predicted["duty_error_pct"][corner.name] = errors
            predicted["driver_power_mw"][corner.name] = round(self.driver_power(cells, corner) * 1e3, 4)
            if corner.name == self.typical:
                predicted["designed_delay_ns"] = {"rising": round(timing["delay_rise"] * 1e9, 3),
                                                  "falling": round(timing["delay_fall"] * 1e9, 3)}
        delays = predicted["designed_delay_ns"]
        delays["d"] = max(delays["rising"], delays["falling"])
        for temp, devices in self.slow.items():
            n, p = devices["nfet"], devices["pfet"]
            latch = p.current(drive.latch_w_um, drive.latch_l_um, pvdd, p.vth)
            pull = cells["level_shifter"]["MN1"]
            predicted["shifter_lowest_rail_v"][f"{self.slow_process}_{temp:g}c"] = round(
                equations.lowest_rail(latch, drive.shifter_flip_ratio * n.kprime, pull[0], pull[1], n.vth), 3)
        predicted["rail_monitor"] = {
            name: {"trip_v": round(point.trip_v, 3), "release_v": round(point.release_v, 3),
                   "shifter_lowest_v": round(point.shifter_lowest_v, 3),
                   "static_ua": round(point.static_a * 1e6, 4)}
            for name, point in self.monitor_points.items()}
        return predicted

    def driver_power(self, cells, corner):
        """Gate charge of one leg's gate drive and switches, Q V f, each gate swung to its own rail."""
        charge_hv = charge_lv = 0.0
        for name, devices in cells.items():
            thin = name == "input_inverters"
            for device, (w, l) in devices.items():
                figures = (corner.lv if thin else corner.hv)[self.kinds[name][device]]
                share = figures.qg * w * l / figures.l_fit_um
                if thin:
                    charge_lv += share
                else:
                    charge_hv += share
        for kind, item in self.switch_leg.items():
            charge_hv += corner.hv[kind].qg * item["w_total_um"] * item["l_um"] / corner.hv[kind].l_fit_um
        return (equations.switching_loss(charge_hv, self.pvdd, self.design.carrier_hz)
                + equations.switching_loss(charge_lv, corner.vdd_v, self.design.carrier_hz))


def gate_drive(design, table, taper, switch_leg, finger_um, filter_):
    """The gate_drive section: every device as fingers, the rules that sized them and the predictions."""
    sizer = GateDriveSizer(design, table, taper, switch_leg, finger_um, filter_)
    cells = sizer.size()
    predicted = sizer.predict(cells)
    section = sizer.section(cells)
    typical = next(corner for corner in sizer.corners if corner.name == sizer.typical)
    timing = sizer.timing(cells, typical)
    section["basis"] = {
        "rules": DRIVE_RULES,
        "shifter_rail_v": round(sizer.flip_rail, 4),
        "pull_down_um_by_temp": {f"{temp:g}": round(value, 3) for temp, value in sizer.pull_down_by_temp.items()},
        "timing_node_ff": {"TH": round(timing["node_high"] * 1e15, 2), "TL": round(timing["node_low"] * 1e15, 2)},
        "output_threshold_v": round(timing["threshold"], 4),
        "dead_time_centre_ns": round(math.sqrt(design.gate_drive.dead_time_min_s
                                               * design.gate_drive.dead_time_max_s) * 1e9, 3),
    }
    section["basis"]["monitor"] = {
        "sense_l_um": sizer.monitor_l_um,
        "window_top_v": round(monitor.window(design.gate_drive, [corner.vdd_v for corner in design.limits.corners]),
                              4),
        "least_margin_below_mv": round(sizer.monitor_low_v * 1e3, 1),
        "least_margin_above_mv": round(sizer.monitor_high_v * 1e3, 1),
    }
    section["predicted"] = predicted
    return section


# Output

def _mm(value):
    return "open" if value is None else f"{value / 1e3:.2f}"


def width_lines(width):
    """Rows that say which row binds the switch width."""
    return [
        ("path row, least width", _mm(width["path_least_um"]), "mm"),
        ("efficiency row, widths", f"{_mm(width['efficiency_low_um'])} to {_mm(width['efficiency_high_um'])}", "mm"),
        ("efficiency at best", f"{width['efficiency_best_pct']:.1f}% at {_mm(width['efficiency_best_um'])}", "mm"),
        ("binding row", width["binds"], ""),
        ("device budget", f"{width['device_budget_ohm']:.4f}", "ohm"),
        ("switch width, drawn", _mm(width["drawn_um"]), "mm"),
    ]


def table_lines(sizing):
    leg, budgets, predicted = sizing["switch_leg"], sizing["budgets"], sizing["predicted"]
    finger, taper = sizing["finger"], sizing["taper"]
    rows = [
        ("Irms into the load", f"{budgets['irms_ma']:.1f}", "mA"),
        ("full-scale sine limit", f"{budgets['sine_limit_mw']:.1f}", "mW"),
        ("loss budget at the limit", f"{budgets['loss_budget_limit_mw']:.2f}", "mW"),
        ("loss budget at the target", f"{budgets['loss_budget_target_mw']:.2f}", "mW"),
        ("conduction loss, devices", f"{budgets['conduction_devices_mw']:.2f}", "mW"),
        ("conduction loss, wired", f"{budgets['conduction_wired_mw']:.2f}", "mW"),
        ("gate drive loss", f"{budgets['switching_mw']:.3f}", "mW"),
        ("drain capacitance loss", f"{budgets['drain_mw']:.3f}", "mW"),
        ("predicted efficiency", f"{budgets['efficiency_pct']:.1f}", "%"),
    ]
    rows += width_lines(sizing["width"])
    for kind in ("nfet", "pfet"):
        item = leg[kind]
        rows += [
            (f"{kind} worst R*W ({item['rw_worst_corner']})", f"{item['rw_worst_ohm_um']:.0f}", "ohm um"),
            (f"{kind} ideal width", f"{item['w_ideal_um']:.0f}", "um"),
            (f"{kind} instances x nf x finger",
             f"{item['instances']} x {item['nf']} x {item['finger_w_um']:g}", "um"),
            (f"{kind} fingers, width", f"{item['fingers']}, {item['w_total_um']:.0f}", "um"),
        ]
    rows.append(("finger width bound", finger["reason"], ""))
    for name, value in finger["limits_um"].items():
        rows.append((f"  {name} allows", f"{value:.1f}", "um"))
    for name in predicted["path_res_ohm"]:
        rows.append((f"path, devices ({name})", f"{predicted['path_res_ohm'][name]:.3f}", "ohm"))
    for name in predicted["path_res_wired_ohm"]:
        rows.append((f"path with wiring ({name})", f"{predicted['path_res_wired_ohm'][name]:.3f}", "ohm"))
    for side in ("high", "low"):
        item = taper[side]
        rows.append((f"taper {item['gate']}: Cload, N, A",
                     f"{item['cload_pf']:.2f} pF, {item['stages']}, {item['factor']:.3f}", ""))
    rows.append(("taper parity", taper["parity"], ""))
    if "gate_drive" in sizing:
        rows += drive_lines(sizing["gate_drive"])
    for layer, value in sizing["wiring_k"].items():
        rows.append((f"k {layer}", f"{value:.3f}", ""))

    width = max(len(label) for label, _, _ in rows)
    return [f"{label:<{width}}  {value:>18}  {unit}".rstrip() for label, value, unit in rows]


def drive_lines(drive):
    """Rows of the gate drive's predictions."""
    predicted, basis = drive["predicted"], drive["basis"]
    shifter = drive["level_shifter"]["MN1"]
    rows = [
        ("designed delay d", f"{predicted['designed_delay_ns']['d']:.2f}", "ns"),
        ("shifter rail to flip at", f"{basis['shifter_rail_v']:.2f}", "V"),
        ("shifter pull-down width", f"{shifter['finger_w_um'] * shifter['nf'] * shifter['instances']:.2f}", "um"),
    ]
    for name, value in predicted["shifter_lowest_rail_v"].items():
        rows.append((f"shifter lowest rail ({name})", f"{value:.3f}", "V"))
    for name, point in predicted["rail_monitor"].items():
        rows.append((f"monitor trip / release / shifter ({name})",
                     f"{point['trip_v']:.3f} / {point['release_v']:.3f} / {point['shifter_lowest_v']:.3f}", "V"))
    for name, dead in predicted["dead_time_ns"].items():
        rows.append((f"dead time, rise / fall ({name})", f"{dead['rising']:.2f} / {dead['falling']:.2f}", "ns"))
    for name, errors in predicted["duty_error_pct"].items():
        rows.append((f"duty error at 0.1 / 0.5 / 0.9 ({name})", " / ".join(f"{value:.3f}" for value in errors.values()),
                     "%"))
    for name, value in predicted["driver_power_mw"].items():
        rows.append((f"driver power, one leg ({name})", f"{value:.3f}", "mW"))
    return rows


def load_inputs(design_path, fit_path=None, verb="size"):
    """The design, the device table, the wiring factors and the model width limits."""
    design = load_design(design_path)
    kit = design.kit
    fit_path = Path(fit_path) if fit_path else Path("data") / kit.name / "device_fit.csv"
    print(f"{verb}: design {design.path}, limits {design.limits.path}")
    table = fit.load_fit(fit_path)
    print(f"{verb}: device table {fit_path}")

    typical = design.limits.corner("tt")
    hot = design.limits.corner_by_res("high")
    factors = wiring.kit_factors(kit, typical.temp_c, hot.temp_c)
    print(f"{verb}: wiring factors at {hot.name} ({hot.temp_c:g} C) against {typical.name} ({typical.temp_c:g} C)")

    model_file = kit.model_dir / "continuous" / "models_fet.spice"
    model_limits = {kind: model_width_limit(model_file, kit.devices[role].model, design.l_um)
                    for kind, role in SWITCH_ROLES.items()}
    return design, table, factors, model_limits, fit_path


def main(args):
    design, table, factors, model_limits, fit_path = load_inputs(args.design, args.fit)
    kit = design.kit
    out_path = Path(args.out) if args.out else Path("data") / kit.name / "sizing.json"

    sizing = size(design, table, factors, model_limits)
    content = {
        "generated_by": f"bridgesizer size {shown(args.design)}"
                        + (f" --fit {shown(fit_path)}" if args.fit else ""),
        "kit": kit.name,
        "design": shown(args.design),
        "fit": {"path": shown(fit_path), "model_hash": table.attrs.get("model_hash")},
    }
    content.update({key: value for key, value in sizing.items() if key != "kit"})

    for line in table_lines(sizing):
        print(line)
    print(f"size: the {sizing['width']['binds']} row binds the switch width")
    if "gate_drive" not in sizing:
        print(f"size: {design.path} has no [gate_drive] table, so the sizing holds no gate drive")
    write_json(out_path, content)
    print(f"size: wrote {out_path}")
    return 0
