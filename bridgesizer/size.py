"""Switch, taper and budget sizing"""

import json
import math
import os
import re
from pathlib import Path

from bridgesizer import equations, fit, wiring
from bridgesizer.design import load_design
from bridgesizer.files import write_text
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


# Sizing

def size(design, table, factors, model_limits_um):
    limits = design.limits
    corners = limits.corners
    for role in SWITCH_ROLES.values():
        check_drive(table, role, design.pvdd_v)

    # Set the budgets
    irms = equations.irms(design.power_w, design.load_ohm)
    sine_limit = equations.sine_power_limit(design.pvdd_v, design.load_ohm, limits.path_res_max_ohm)
    loss_limit = equations.ic_power_budget(design.power_w, limits.efficiency_min_pct / 100)
    loss_target = equations.ic_power_budget(design.power_w, design.efficiency_target)

    # Pick the worst R*W of each switch
    rho = {kind: corner_figures(table, role, corners, "rw_ohm_um") for kind, role in SWITCH_ROLES.items()}
    worst_rho = {kind: worst(figures) for kind, figures in rho.items()}
    rho_n, rho_p = worst_rho["nfet"][1], worst_rho["pfet"][1]
    ideal_n, ideal_p = equations.split_widths(rho_n, rho_p, design.device_budget_ohm)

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
    count_n, count_p = instance_counts(rho_n, rho_p, design.device_budget_ohm, finger_um, design.nf)
    counts = {"nfet": count_n, "pfet": count_p}
    width = {kind: counts[kind] * design.nf * finger_um for kind in counts}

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
            "w_ideal_um": round(ideal_n if kind == "nfet" else ideal_p, 1),
            "rw_worst_ohm_um": worst_rho[kind][1],
            "rw_worst_corner": worst_rho[kind][0],
        }

    # Predict each locked corner
    allowance = design.wired_target_ohm - design.device_budget_ohm
    high = {name: rho["pfet"][name] / width["pfet"] for name in rho["pfet"]}
    low = {name: rho["nfet"][name] / width["nfet"] for name in rho["nfet"]}
    path = {name: high[name] + low[name] for name in high}
    # The extraction uses typical sheet resistance, so the layout's share of the
    # allowance there is the allowance over the largest metal k, split evenly.
    metal_k = max(factors[layer].k for layer in wiring.METALS)
    extracted = allowance / metal_k
    predicted = {
        "path_res_extracted_ohm": _rounded({name: value + extracted for name, value in path.items()}),
        "ron_high_extracted_ohm": _rounded({name: value + extracted / 2 for name, value in high.items()}),
        "ron_low_extracted_ohm": _rounded({name: value + extracted / 2 for name, value in low.items()}),
        "ron_high_ohm": _rounded(high),
        "ron_low_ohm": _rounded(low),
        "path_res_ohm": _rounded(path),
        "path_res_wired_ohm": _rounded({name: value + allowance for name, value in path.items()}),
    }

    # Size the tapers
    loads = {"high": cg["pfet"][1] * 1e-15 * width["pfet"], "low": cg["nfet"][1] * 1e-15 * width["nfet"]}
    high_taper, low_taper = equations.matched_tapers([loads["high"], loads["low"]], design.cin1_f, TAPER_PARITY)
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

    # Estimate the losses
    qg = {kind: worst(corner_figures(table, role, corners, "qg_fc_per_um"))[1] * 1e-15
          for kind, role in SWITCH_ROLES.items()}
    gate_charge = LEGS * sum(
        qg[kind] * width[kind] * (1 + 1 / (taper.factor - 1))
        for kind, taper in (("pfet", high_taper), ("nfet", low_taper)))
    switching = equations.switching_loss(gate_charge, design.pvdd_v, design.carrier_hz)
    worst_path = max(path.values())
    conduction = {
        "devices": equations.conduction_loss(irms, worst_path),
        "wired": equations.conduction_loss(irms, worst_path + allowance),
        "limit": equations.conduction_loss(irms, limits.path_res_max_ohm),
    }
    efficiency = equations.efficiency(design.power_w, conduction["wired"] + switching)

    filter_ = equations.butterworth(design.load_ohm, design.filter_fc_hz)
    return {
        "kit": design.kit.name,
        "switch_leg": leg,
        "predicted": predicted,
        "wiring_allowance": {
            "ohm": round(allowance, 6),
            "extracted_ohm": round(extracted, 6),
            "basis": "path_res_wired_ohm adds switch.wired_target_ohm less switch.device_budget_ohm "
                     "at every corner, the share of the path left to the extracted wiring scaled "
                     "by each layer's k; the *_extracted_ohm figures add that share divided by the "
                     "largest metal k, the wiring at typical sheet resistance, half to each side",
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
            "conduction_devices_mw": round(conduction["devices"] * 1e3, 4),
            "conduction_wired_mw": round(conduction["wired"] * 1e3, 4),
            "conduction_at_limit_mw": round(conduction["limit"] * 1e3, 4),
            "switching_mw": round(switching * 1e3, 4),
            "efficiency_pct": round(efficiency * 100, 3),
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

def _shown(path):
    """A path as recorded in the sizing, relative so that no machine path is written."""
    return Path(os.path.relpath(Path(path).absolute())).as_posix()


def write_json(path, content):
    write_text(path, json.dumps(content, indent=2) + "\n")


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
        ("switching loss", f"{budgets['switching_mw']:.3f}", "mW"),
        ("predicted efficiency", f"{budgets['efficiency_pct']:.1f}", "%"),
    ]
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


def main(args):
    design = load_design(args.design)
    kit = design.kit
    fit_path = Path(args.fit) if args.fit else Path("data") / kit.name / "device_fit.csv"
    out_path = Path(args.out) if args.out else Path("data") / kit.name / "sizing.json"

    print(f"size: design {design.path}, limits {design.limits.path}")
    table = fit.load_fit(fit_path)
    print(f"size: device table {fit_path}")

    typical = design.limits.corner("tt")
    hot = design.limits.corner_by_res("high")
    factors = wiring.kit_factors(kit, typical.temp_c, hot.temp_c)
    print(f"size: wiring factors at {hot.name} ({hot.temp_c:g} C) against {typical.name} ({typical.temp_c:g} C)")

    model_file = kit.model_dir / "continuous" / "models_fet.spice"
    model_limits = {kind: model_width_limit(model_file, kit.devices[role].model, design.l_um)
                    for kind, role in SWITCH_ROLES.items()}

    sizing = size(design, table, factors, model_limits)
    content = {
        "generated_by": f"bridgesizer size {_shown(args.design)}"
                        + (f" --fit {_shown(fit_path)}" if args.fit else ""),
        "kit": kit.name,
        "design": _shown(args.design),
        "fit": {"path": _shown(fit_path), "model_hash": table.attrs.get("model_hash")},
    }
    content.update({key: value for key, value in sizing.items() if key != "kit"})

    for line in table_lines(sizing):
        print(line)
    write_json(out_path, content)
    print(f"size: wrote {out_path}")
    return 0
