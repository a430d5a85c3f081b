"""Design input"""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from bridgesizer import equations
from bridgesizer.files import read_toml
from bridgesizer.errors import BridgeError, DesignError, KitError
from bridgesizer.kits import get_kit

# key: (type, check)
SCHEMA = {
    "kit": (str, None),
    "limits": (str, None),
    "output": {
        "power_mw": (float, "positive"),
        "load_ohm": (float, "positive"),
        "carrier_khz": (float, "positive"),
        "filter_fc_khz": (float, "positive"),
        "efficiency_target_pct": (float, "percent"),
    },
    "rails": {
        "pvdd_v": (float, "positive"),
        "logic_v": (float, "positive"),
    },
    "temperature": {
        "min_c": (float, None),
        "max_c": (float, None),
    },
    "switch": {
        "l_um": (float, "positive"),
        "tap_distance_um": (float, "positive"),
        "ring_clearance_um": (float, "not negative"),
        "nf": (int, "positive"),
        "gate_rc_fo4": (float, "positive"),
    },
    "taper": {
        "cin1_ff": (float, "positive"),
    },
}

# Optional: without it the sizing holds no gate drive
GATE_DRIVE_SCHEMA = {
    "dead_time_min_ns": (float, "positive"),
    "dead_time_max_ns": (float, "positive"),
    "shifter_margin_v": (float, "not negative"),
    "shifter_drive_ratio": (float, "positive"),
    "latch_w_um": (float, "positive"),
    "latch_l_um": (float, "positive"),
    "logic_wn_um": (float, "positive"),
    "logic_pn_ratio": (float, "positive"),
    "logic_fanout": (float, "positive"),
    "taper_pn_ratio": (float, "positive"),
    "block_tau_ps": (float, "positive"),
    "release_w_um": (float, "positive"),
    "release_nfet_l_um": (float, "positive"),
    "release_pfet_l_um": (float, "positive"),
    "ramp_current_ratio_nfet": (float, "fraction"),
    "ramp_current_ratio_pfet": (float, "fraction"),
    "timing_cap_l_um": (float, "positive"),
    "shifter_flip_ratio": (float, "positive"),
    "monitor_ripple_v": (float, "not negative"),
    "monitor_w_um": (float, "positive"),
    "monitor_load_l_um": (float, "positive"),
    "monitor_current_ratio": (float, "positive"),
    "monitor_hysteresis_ratio": (float, "positive"),
}

MIN_WIDTH_UM = 0.42
THICK_L_MIN_UM = 0.5
# Longest L of the continuous g5v0d10v5 models' last bin (20.2 um), on the 0.5 um search grid
THICK_L_MAX_UM = 20.0


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    res: str
    vdd_v: float = None


@dataclass(frozen=True)
class Limits:
    path: Path
    path_res_max_ohm: float
    efficiency_min_pct: float
    corners: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise DesignError(f"{self.path}: no corner named {name}")

    def corner_by_res(self, res):
        matches = [corner for corner in self.corners if corner.res == res]
        if len(matches) != 1:
            raise DesignError(f"{self.path}: expected one corner with res = \"{res}\", "
                              f"found {len(matches)}")
        return matches[0]


@dataclass(frozen=True)
class Design:
    path: Path
    kit: object
    limits: Limits
    power_w: float
    load_ohm: float
    carrier_hz: float
    filter_fc_hz: float
    efficiency_target: float
    pvdd_v: float
    logic_v: float
    temp_min_c: float
    temp_max_c: float
    l_um: float
    tap_distance_um: float
    ring_clearance_um: float
    nf: int
    gate_rc_fo4: float
    cin1_f: float
    gate_drive: object = None


@dataclass(frozen=True)
class GateDriveDesign:
    dead_time_min_s: float
    dead_time_max_s: float
    shifter_margin_v: float
    shifter_drive_ratio: float
    latch_w_um: float
    latch_l_um: float
    logic_wn_um: float
    logic_pn_ratio: float
    logic_fanout: float
    taper_pn_ratio: float
    block_tau_s: float
    release_w_um: float
    release_l_um: dict
    ramp_current_ratio: dict
    timing_cap_l_um: float
    shifter_flip_ratio: float
    monitor_ripple_v: float
    monitor_w_um: float
    monitor_load_l_um: float
    monitor_current_ratio: float
    monitor_hysteresis_ratio: float


def _check(path, table, schema, prefix=""):
    values = {}
    for key in table:
        if key not in schema:
            raise DesignError(f"{path}: unknown key {prefix}{key}")
    for key, rule in schema.items():
        name = prefix + key
        if key not in table:
            raise DesignError(f"{path}: missing key {name}")
        value = table[key]
        if isinstance(rule, dict):
            if not isinstance(value, dict):
                raise DesignError(f"{path}: {name} must be a table")
            values.update(_check(path, value, rule, name + "."))
            continue

        kind, check = rule
        if kind is str:
            if not isinstance(value, str) or not value:
                raise DesignError(f"{path}: {name} must be a non-empty string")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise DesignError(f"{path}: {name} must be a whole number, got {value!r}")
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"{path}: {name} must be a number, got {value!r}")
            value = float(value)
        if check == "positive" and not value > 0:
            raise DesignError(f"{path}: {name} must be positive, got {value}")
        if check == "not negative" and value < 0:
            raise DesignError(f"{path}: {name} must not be negative, got {value}")
        if check == "percent" and not 0 < value < 100:
            raise DesignError(f"{path}: {name} must lie between 0 and 100, got {value}")
        if check == "fraction" and not 0 < value <= 1:
            raise DesignError(f"{path}: {name} must lie above 0 and at most 1, got {value}")
        values[name] = value
    return values


def _spec_row(path, rows, name, bound):
    matches = [row for row in rows if row.get("name") == name]
    if len(matches) != 1:
        raise DesignError(f"{path}: expected one [[spec]] row named {name}, found {len(matches)}")
    value = matches[0].get(bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: [[spec]] {name} has no numeric {bound}")
    return float(value)


def load_limits(path):
    path = Path(path)
    data = read_toml(path, "limits file")
    rows = data.get("spec")
    if not isinstance(rows, list):
        raise DesignError(f"{path}: no [[spec]] rows")
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise DesignError(f"{path}: no [[corner]] tables")

    parsed = []
    for index, corner in enumerate(corners):
        for key in ("name", "process", "temp"):
            if key not in corner:
                raise DesignError(f"{path}: corner {index + 1} has no {key}")
        temp = corner["temp"]
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise DesignError(f"{path}: corner {corner['name']}: temp must be a number")
        vdd = corner.get("vdd")
        if vdd is not None and (isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0):
            raise DesignError(f"{path}: corner {corner['name']}: vdd must be a positive number")
        parsed.append(Corner(corner["name"], corner["process"], float(temp), corner.get("res", "typical"),
                             None if vdd is None else float(vdd)))

    return Limits(
        path=path,
        path_res_max_ohm=_spec_row(path, rows, "path_resistance", "max"),
        efficiency_min_pct=_spec_row(path, rows, "efficiency", "min"),
        corners=tuple(parsed),
    )


def load_design(path):
    """Read and check a design file; relative paths in it are taken from its own folder."""
    path = Path(path)
    table = read_toml(path, "design file")
    drive = table.pop("gate_drive", None)
    values = _check(path, table, SCHEMA)
    if drive is not None:
        if not isinstance(drive, dict):
            raise DesignError(f"{path}: gate_drive must be a table")
        values.update(_check(path, drive, GATE_DRIVE_SCHEMA, "gate_drive."))

    try:
        kit = get_kit(values["kit"])
    except KitError as error:
        raise KitError(f"{path}: kit: {error}") from None

    limits_path = Path(os.path.normpath(path.parent / values["limits"]))
    try:
        limits = load_limits(limits_path)
    except BridgeError as error:
        raise DesignError(f"{path}: limits: {error}") from None

    design = Design(
        path=path,
        kit=kit,
        limits=limits,
        power_w=values["output.power_mw"] * 1e-3,
        load_ohm=values["output.load_ohm"],
        carrier_hz=values["output.carrier_khz"] * 1e3,
        filter_fc_hz=values["output.filter_fc_khz"] * 1e3,
        efficiency_target=values["output.efficiency_target_pct"] / 100,
        pvdd_v=values["rails.pvdd_v"],
        logic_v=values["rails.logic_v"],
        temp_min_c=values["temperature.min_c"],
        temp_max_c=values["temperature.max_c"],
        l_um=values["switch.l_um"],
        tap_distance_um=values["switch.tap_distance_um"],
        ring_clearance_um=values["switch.ring_clearance_um"],
        nf=values["switch.nf"],
        gate_rc_fo4=values["switch.gate_rc_fo4"],
        cin1_f=values["taper.cin1_ff"] * 1e-15,
        gate_drive=None if drive is None else _gate_drive(values),
    )
    _consistent(design)
    return design


def _gate_drive(values):
    def get(key):
        return values["gate_drive." + key]

    return GateDriveDesign(
        dead_time_min_s=get("dead_time_min_ns") * 1e-9,
        dead_time_max_s=get("dead_time_max_ns") * 1e-9,
        shifter_margin_v=get("shifter_margin_v"),
        shifter_drive_ratio=get("shifter_drive_ratio"),
        latch_w_um=get("latch_w_um"),
        latch_l_um=get("latch_l_um"),
        logic_wn_um=get("logic_wn_um"),
        logic_pn_ratio=get("logic_pn_ratio"),
        logic_fanout=get("logic_fanout"),
        taper_pn_ratio=get("taper_pn_ratio"),
        block_tau_s=get("block_tau_ps") * 1e-12,
        release_w_um=get("release_w_um"),
        release_l_um={"nfet": get("release_nfet_l_um"), "pfet": get("release_pfet_l_um")},
        ramp_current_ratio={"nfet": get("ramp_current_ratio_nfet"), "pfet": get("ramp_current_ratio_pfet")},
        timing_cap_l_um=get("timing_cap_l_um"),
        shifter_flip_ratio=get("shifter_flip_ratio"),
        monitor_ripple_v=get("monitor_ripple_v"),
        monitor_w_um=get("monitor_w_um"),
        monitor_load_l_um=get("monitor_load_l_um"),
        monitor_current_ratio=get("monitor_current_ratio"),
        monitor_hysteresis_ratio=get("monitor_hysteresis_ratio"),
    )


def _consistent(design):
    path, limits = design.path, design.limits

    # Output power against a full-scale sine
    limit_w = equations.sine_power_limit(design.pvdd_v, design.load_ohm, limits.path_res_max_ohm)
    if design.power_w > limit_w:
        raise DesignError(
            f"{path}: output.power_mw = {design.power_w * 1e3:g} exceeds {limit_w * 1e3:.1f} mW, "
            f"the most a full-scale sine delivers into {design.load_ohm:g} ohm from "
            f"{design.pvdd_v:g} V through the {limits.path_res_max_ohm:g} ohm path limit of {limits.path}")

    # Budgets inside the specification
    if design.efficiency_target * 100 < limits.efficiency_min_pct:
        raise DesignError(f"{path}: output.efficiency_target_pct = {design.efficiency_target * 100:g} "
                          f"is below the limit {limits.efficiency_min_pct:g} of {limits.path}")
    policy = design.kit.policy
    if policy.wired_target_ohm > limits.path_res_max_ohm:
        raise DesignError(f"kit {design.kit.name}: the wired target of {policy.wired_target_ohm:g} ohm "
                          f"exceeds the limit {limits.path_res_max_ohm:g} ohm of {limits.path}")
    if policy.device_budget_ohm <= 0:
        raise DesignError(f"kit {design.kit.name}: the wiring allowance of {policy.wiring_allowance_ohm:g} ohm "
                          f"leaves nothing for the devices under {policy.wired_target_ohm:g} ohm")

    # Rails and fingers
    if design.logic_v >= design.pvdd_v:
        raise DesignError(f"{path}: rails.logic_v = {design.logic_v:g} must be below "
                          f"rails.pvdd_v = {design.pvdd_v:g}")
    if design.ring_clearance_um >= design.tap_distance_um:
        raise DesignError(f"{path}: switch.ring_clearance_um = {design.ring_clearance_um:g} leaves "
                          f"no finger inside switch.tap_distance_um = {design.tap_distance_um:g}")

    # Temperature range against the corners
    if design.temp_min_c >= design.temp_max_c:
        raise DesignError(f"{path}: temperature.min_c = {design.temp_min_c:g} must be below "
                          f"temperature.max_c = {design.temp_max_c:g}")
    for corner in limits.corners:
        if not design.temp_min_c <= corner.temp_c <= design.temp_max_c:
            raise DesignError(f"{path}: corner {corner.name} of {limits.path} runs at {corner.temp_c:g} C, "
                              f"outside temperature.min_c to temperature.max_c")

    if design.gate_drive is not None:
        _consistent_gate_drive(design)


def _consistent_gate_drive(design):
    path, drive = design.path, design.gate_drive

    # Dead-time window and the shifter's rail
    if drive.dead_time_min_s >= drive.dead_time_max_s:
        raise DesignError(f"{path}: gate_drive.dead_time_min_ns = {drive.dead_time_min_s * 1e9:g} must be "
                          f"below gate_drive.dead_time_max_ns = {drive.dead_time_max_s * 1e9:g}")
    rails = [corner.vdd_v for corner in design.limits.corners]
    if None in rails:
        raise DesignError(f"{design.limits.path}: every corner needs a vdd for the level shifter's rail")
    if drive.shifter_margin_v >= min(rails):
        raise DesignError(f"{path}: gate_drive.shifter_margin_v = {drive.shifter_margin_v:g} leaves no rail "
                          f"under the lowest corner rail of {min(rails):g} V")

    # Devices the kit can draw
    for key, value, least in (("release_w_um", drive.release_w_um, MIN_WIDTH_UM),
                              ("latch_w_um", drive.latch_w_um, MIN_WIDTH_UM),
                              ("logic_wn_um", drive.logic_wn_um, MIN_WIDTH_UM),
                              ("latch_l_um", drive.latch_l_um, THICK_L_MIN_UM),
                              ("release_nfet_l_um", drive.release_l_um["nfet"], THICK_L_MIN_UM),
                              ("release_pfet_l_um", drive.release_l_um["pfet"], THICK_L_MIN_UM),
                              ("timing_cap_l_um", drive.timing_cap_l_um, THICK_L_MIN_UM),
                              ("monitor_w_um", drive.monitor_w_um, MIN_WIDTH_UM),
                              ("monitor_load_l_um", drive.monitor_load_l_um, THICK_L_MIN_UM)):
        if value < least:
            raise DesignError(f"{path}: gate_drive.{key} = {value:g} is below the kit's {least:g} um")
    if drive.monitor_load_l_um > THICK_L_MAX_UM:
        raise DesignError(f"{path}: gate_drive.monitor_load_l_um = {drive.monitor_load_l_um:g} is above the "
                          f"{THICK_L_MAX_UM:g} um that the kit's thick-oxide models take")
    if drive.logic_fanout <= 1:
        raise DesignError(f"{path}: gate_drive.logic_fanout = {drive.logic_fanout:g} must exceed 1")
