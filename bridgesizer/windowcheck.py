"""Edge window against a whole period"""

import argparse
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from bridgesizer import benches, edges, spice
from bridgesizer.errors import BridgeError, DesignError, SimulationError
from bridgesizer.files import read_json
from bridgesizer.kits import get_kit
from bridgesizer.wirecorner import SIGNOFF_NETLIST, find, model_lines, need, read_config

CELL = "half_bridge"
AGREEMENT_NS = 0.1
GENERATED_BY = "python3 -m bridgesizer.windowcheck"
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
_ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
_POINTS = re.compile(r"^Transient timepoints = (\S+)", re.M)


@dataclass(frozen=True)
class Edge:
    dead_ns: float
    delay_ns: float


def netlist_lines(config, config_path, schematic):
    """Include lines for half_bridge, from signoff's extraction or from the schematics."""
    if not schematic:
        path = Path(SIGNOFF_NETLIST.format(cell=CELL))
        if not path.is_file():
            raise DesignError(f"{path} does not exist: run signoff extract {config_path} {CELL}, "
                              f"or pass --schematic before the layout exists")
        if CELL not in _SUBCKT.findall(path.read_text(errors="replace")):
            raise DesignError(f"{path}: no subcircuit {CELL}")
        return [f'.include "{path.resolve()}"'], path

    library = config.get("library", {})
    pattern = library.get("schematic")
    cells = library.get("cells", [])
    if not pattern or CELL not in cells:
        raise DesignError(f"{config_path}: [library] names no schematic for {CELL}")
    paths = {cell: Path(pattern.format(cell=cell)) for cell in cells}
    for cell, path in paths.items():
        if not path.is_file():
            raise DesignError(f"schematic netlist {path} of {cell} does not exist")
    text = paths[CELL].read_text(errors="replace")
    defined = set(_SUBCKT.findall(text))
    if CELL not in defined:
        raise DesignError(f"{paths[CELL]}: no subcircuit {CELL}")

    # add only the library cells that half_bridge uses and lacks, because the whole block's netlist
    # holds a second copy of it; kit devices come with the models
    chosen = [paths[CELL]]
    chosen += [path for cell, path in paths.items() if cell in instantiated(text) - defined]
    return [f'.include "{path.resolve()}"' for path in chosen], paths[CELL]


def instantiated(text):
    """Names of the subcircuits that the X lines of a netlist instantiate."""
    names = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            names.add(words[-1])
    return names


def header_lines(config, config_path, corner_name, includes):
    kit = get_kit(config.get("kit", ""))
    corner = find(config, "corner", corner_name, config_path)
    for key in ("process", "vdd", "temp"):
        need(corner, key, config_path)
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    lines = model_lines(kit, corner)
    lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    lines.append(f".temp {corner['temp']}")
    options = config.get("spice", {}).get("options", "")
    if options:
        lines.append(f".options {options}")
    return lines + list(includes)


def with_header(deck, header):
    title, rest = deck.split("\n", 1)
    return "\n".join([title, *header, rest])


def window_edge(folder):
    """Dead time and delay of the dead bench's rising-edge window."""
    state = edges.read_state(folder / "dead_state.txt", edges.STATE_KEYS["dead"])
    wave = edges.read_waveform(folder / "dead_rise.txt")
    handover = edges.edge_dead_time(wave, state, "rising")
    return Edge(handover.dead_ns, edges.edge_delay(wave, state, "rising") * 1e9)


def period_edge(folder):
    """The same edge after one whole period with the inductor, and the inductor current there."""
    state = edges.read_state(folder / "dead_state.txt", edges.STATE_KEYS["dead"] + ("i_start_a",))
    wave = edges.read_waveform(folder / "dead_period.txt", edges.COLUMNS + ("i(vkick)",))
    rising = [when for when, way in edges.input_edges(wave, state) if way > 0]
    if len(rising) != 2:
        raise SimulationError(f"{wave.path}: {len(rising)} rising input edges, not two")
    part = wave.window(rising[-1] - state["lead_s"])
    handover = edges.edge_dead_time(part, state, "rising")
    delay = edges.edge_delay(part, state, "rising") * 1e9
    # the inductor current just after the start sources settle, and at the edge one period later
    currents = (float(wave.window(2e-12)["i(vkick)"][0]), float(part["i(vkick)"][0]))
    return Edge(handover.dead_ns, delay), currents, state["i_start_a"]


def agree(window, period, tolerance_ns=AGREEMENT_NS):
    """Differences of dead time and delay, and whether both lie within the tolerance."""
    values = (window.dead_ns, window.delay_ns, period.dead_ns, period.delay_ns)
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise SimulationError(f"cannot compare the window's {window} with the period's {period}")
    dead = period.dead_ns - window.dead_ns
    delay = period.delay_ns - window.delay_ns
    return dead, delay, abs(dead) <= tolerance_ns and abs(delay) <= tolerance_ns


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _analysis(log):
    text = Path(log).read_text(errors="replace")
    found = _ANALYSIS.findall(text)
    points = _POINTS.findall(text)
    if not found:
        raise SimulationError(f"{log}: no rusage report")
    return float(found[-1]), int(float(points[-1])) if points else 0


def run(config_path, corner_name, schematic, sizing_path, run_dir):
    config = read_config(config_path)
    sizing = read_json(sizing_path, "sizing")
    carrier = benches.carrier_hz(sizing, source=str(sizing_path))
    includes, netlist = netlist_lines(config, config_path, schematic)
    header = header_lines(config, config_path, corner_name, includes)
    decks = {
        "window": benches.render_dead(sizing, carrier, (), windows=("rise",), source=str(sizing_path),
                                      generated_by=GENERATED_BY, report_time=True),
        "period": benches.render_dead(sizing, carrier, (), whole_period=True, source=str(sizing_path),
                                      generated_by=GENERATED_BY, report_time=True),
    }
    print(f"window check: {CELL} at {corner_name}, {'schematic' if schematic else 'extracted'} netlist {netlist}",
          flush=True)

    results = {}
    for name, deck in decks.items():
        before = _children_cpu()
        figures = spice.run(with_header(deck, header), run_dir, name, ("r_high_ohm", "r_low_ohm"))
        cpu = _children_cpu() - before
        analysis, points = _analysis(figures.log)
        print(f"window check: {name} run, ngspice CPU {cpu:.1f} s, analysis {analysis:.1f} s, "
              f"{points} time points, wall {figures.seconds:.1f} s ({figures.deck})", flush=True)
        results[name] = figures.deck.parent

    window = window_edge(results["window"])
    period, (start_a, edge_a), periodic_a = period_edge(results["period"])
    print(f"window check: inductor current {start_a * 1e3:.3f} mA at the start, {edge_a * 1e3:.3f} mA one period "
          f"later, {periodic_a * 1e3:.3f} mA in the periodic state")
    dead, delay, agrees = agree(window, period)
    print(f"window check: rising edge in its window, dead time {window.dead_ns:.3f} ns, "
          f"IN to OUT {window.delay_ns:.3f} ns")
    print(f"window check: rising edge after a whole period, dead time {period.dead_ns:.3f} ns, "
          f"IN to OUT {period.delay_ns:.3f} ns")
    print(f"window check: differences {dead:+.3f} ns and {delay:+.3f} ns, "
          f"{'within' if agrees else 'outside'} {AGREEMENT_NS:g} ns")
    return 0 if agrees else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bridgesizer.windowcheck",
                                     description="the dead bench's rising-edge window against a whole period")
    parser.add_argument("--config", default="signoff/hbridge_sky130.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sizing", default="data/sky130/sizing.json")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic netlists instead of signoff's extracted half_bridge")
    parser.add_argument("--run-dir", default="build/windowcheck")
    args = parser.parse_args(argv)
    try:
        return run(args.config, args.corner, args.schematic, args.sizing, args.run_dir)
    except BridgeError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
