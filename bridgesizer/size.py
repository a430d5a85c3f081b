"""Switch, taper and budget sizing"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from bridgesizer import equations, fit, wiring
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
    return {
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


def _rounded(values, digits=6):
    return {key: round(value, digits) for key, value in values.items()}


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
    for layer, value in sizing["wiring_k"].items():
        rows.append((f"k {layer}", f"{value:.3f}", ""))

    width = max(len(label) for label, _, _ in rows)
    return [f"{label:<{width}}  {value:>18}  {unit}".rstrip() for label, value, unit in rows]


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
    write_json(out_path, content)
    print(f"size: wrote {out_path}")
    return 0
