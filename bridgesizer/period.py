# One-period benchmark

import argparse
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy
import scipy.linalg

from bridgesizer import equations, spice
from bridgesizer.design import load_design
from bridgesizer.errors import BridgeError, DesignError, SimulationError
from bridgesizer.kits import get_kit
from bridgesizer.wirecorner import find, model_lines, need, read_config, read_netlist, SIGNOFF_NETLIST

EDGE_S = 1e-9
NONOVERLAP_S = 5e-9
TMAX_S = 10e-9
SETTLE_S = 100e-9
AIM_CORE_MINUTES = 1.5

FIGURES = ("rpath_ohm", "duty", "i_start_a", "v_start_v", "loss_uj", "pic_w", "pout_w", "drift_pct")
_RUSAGE = {
    "analysis": re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M),
    "transient": re.compile(r"^Transient analysis time = (\S+)", re.M),
    "loading": re.compile(r"^Netlist loading time = (\S+)", re.M),
    "expansion": re.compile(r"^Subckt and Param expansion time = (\S+)", re.M),
    "parsing": re.compile(r"^Netlist parsing time = (\S+)", re.M),
    "timepoints": re.compile(r"^Transient timepoints = (\S+)", re.M),
    "equations": re.compile(r"^Circuit Equations = (\S+)", re.M),
}


@dataclass(frozen=True)
class Operating:
    power_w: float
    load_ohm: float
    carrier_hz: float
    inductance_h: float
    capacitance_f: float


def operating_point(design, power_w=None):
    """Power, load, carrier and the Butterworth filter of a design."""
    filter_ = equations.butterworth(design.load_ohm, design.filter_fc_hz)
    return Operating(design.power_w if power_w is None else power_w, design.load_ohm, design.carrier_hz,
                     filter_.l_leg_h, filter_.c_load_f)


def duty_for_power(power, load, pvdd, rpath):
    """Duty of leg A (leg B at its complement) for power into the load, averaged."""
    if power <= 0 or load <= 0 or pvdd <= 0 or rpath < 0:
        raise DesignError(f"no duty for {power} W into {load} ohm from {pvdd} V through {rpath} ohm")
    duty = 0.5 * (1 + math.sqrt(power * load) * (load + rpath) / (load * pvdd))
    if duty >= 1:
        raise DesignError(f"{power} W into {load} ohm through {rpath} ohm needs a duty of {duty:.3f}")
    return duty


def periodic_state(pvdd, rpath, load, inductance, capacitance, period, duty):
    """Loop current and filter voltage at the start of the period, in the periodic state.

    The loop is both legs' inductors, the capacitor with the load across it and the
    path resistance, driven at +PVDD while leg A is high and -PVDD otherwise. Leg A
    is high from (1 - duty) T / 2 for duty T."""
    loop_l = 2 * inductance
    matrix = numpy.array([[-rpath / loop_l, -1 / loop_l], [1 / capacitance, -1 / (load * capacitance)]])
    steady = numpy.array([1 / (load + rpath), load / (load + rpath)]) * pvdd
    t_on = (1 - duty) * period / 2
    first, middle, last = (scipy.linalg.expm(matrix * dt) for dt in (t_on, duty * period, period - t_on - duty * period))
    step = 2 * steady
    loop = last @ middle @ first
    right = last @ (numpy.eye(2) - middle) @ step
    start = numpy.linalg.solve(numpy.eye(2) - loop, right) - steady
    return float(start[0]), float(start[1])


def render(operating, header=(), ideal_rpath=None, pvdd=3.3, periods=1, from_rest=False):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("bridgesizer", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("period.sp.j2").render(
        header=list(header), ideal=ideal_rpath is not None, ideal_rpath=ideal_rpath, pvdd=pvdd,
        power=operating.power_w, load=operating.load_ohm, inductance=operating.inductance_h,
        capacitance=operating.capacitance_f, period=1 / operating.carrier_hz, edge=EDGE_S, nonoverlap=NONOVERLAP_S, tmax=TMAX_S, tstep=TMAX_S,
        settle=SETTLE_S, periods=periods, from_rest=from_rest)


def core_minutes(cpu_seconds):
    if not math.isfinite(cpu_seconds) or cpu_seconds <= 0:
        raise SimulationError(f"CPU time {cpu_seconds!r} s cannot be right")
    return cpu_seconds / 60


def split_time(log_text, cpu_seconds):
    """CPU time by phase from ngspice's rusage report; reading is what analysis leaves."""
    found = {}
    for name, pattern in _RUSAGE.items():
        match = pattern.search(log_text)
        if match:
            found[name] = float(match.group(1))
    if "analysis" not in found:
        raise SimulationError("the ngspice log holds no rusage report")
    found["reading"] = cpu_seconds - found["analysis"]
    return found


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(config_path, design_path, corner_name, cell, run_dir, power):
    operating = operating_point(load_design(design_path), power)
    config = read_config(config_path)
    kit = get_kit(config.get("kit", ""))
    corner = find(config, "corner", corner_name, config_path)
    for key in ("process", "vdd", "temp"):
        need(corner, key, config_path)
    netlist_path = Path(SIGNOFF_NETLIST.format(cell=cell))
    netlist = read_netlist(netlist_path, cell)
    pvdd = float(corner.get("params", {}).get("pvdd", kit.pvdd))

    options = config.get("spice", {}).get("options", "")
    header = model_lines(kit, corner)
    header += [".param " + " ".join(f"{name}={value}" for name, value in
                                    {"vdd": corner["vdd"], **corner.get("params", {})}.items()),
               f".temp {corner['temp']}"]
    if options:
        header.append(f".options {options}")
    header.append(f'.include "{netlist_path.resolve()}"')
    deck = render(operating, header, pvdd=pvdd)

    print(f"period benchmark: {cell} at {corner_name}, {netlist.devices} devices, "
          f"{netlist.resistors} resistors, {netlist.capacitors} capacitors ({netlist_path})")
    before = _children_cpu()
    figures = spice.run(deck, run_dir, "period", FIGURES)
    cpu = _children_cpu() - before
    phases = split_time(figures.log.read_text(errors="replace"), cpu)

    minutes = core_minutes(cpu)
    print(f"path resistance {figures['rpath_ohm']:.4f} ohm, duty {figures['duty']:.4f}, "
          f"start {figures['i_start_a'] * 1e3:.2f} mA, {figures['v_start_v']:.4f} V")
    print(f"loss {figures['loss_uj'] * 1e3:.3f} nJ over the period, Pic {figures['pic_w'] * 1e3:.3f} mW, "
          f"Pout {figures['pout_w'] * 1e3:.2f} mW, loop current drift {figures['drift_pct']:+.2f}%")
    print(f"ngspice CPU {cpu:.1f} s: reading {phases['reading']:.1f} s, analysis {phases['analysis']:.1f} s "
          f"(transient {phases.get('transient', math.nan):.1f} s, {phases.get('timepoints', 0):.0f} timepoints, "
          f"{phases.get('equations', 0):.0f} equations), wall {figures.seconds:.1f} s")
    print(f"core-minutes {minutes:.2f} (aim {AIM_CORE_MINUTES:g})")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bridgesizer.period",
                                     description="one carrier period of the extracted switch legs")
    parser.add_argument("--config", default="signoff/hbridge_sky130.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default="switch_leg")
    parser.add_argument("--design", default="designs/sky130.toml")
    parser.add_argument("--power", type=float, default=None, help="output power in W (default the design's)")
    parser.add_argument("--run-dir", default="build/period")
    args = parser.parse_args(argv)
    try:
        return run(args.config, args.design, args.corner, args.cell, args.run_dir, args.power)
    except BridgeError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
