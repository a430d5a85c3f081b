"""Edge measurements of the dead and duty benches"""

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from bridgesizer.errors import BridgeError, DesignError, SimulationError

STATE_KEYS = {
    "dead": ("vdd_v", "pvdd_v", "period_s", "duty", "lead_s", "vthn_v", "vthp_v"),
    "duty": ("vdd_v", "pvdd_v", "period_s", "duty", "lead_s"),
    "bridge_duty": ("vdd_v", "pvdd_v", "period_s", "duty", "lead_s"),
}
ROWS = {"dead": "dead_time", "duty": "duty_error", "bridge_duty": "duty_error"}
COLUMNS = ("v(in)", "v(out)", "v(xdut.gh)", "v(xdut.gl)")
EDGES = {"rise": "rising", "fall": "falling"}
# Columns of each leg in the whole block's windows; leg B runs at the complement
LEGS = {"A": ("v(ina)", "v(outa)"), "B": ("v(inb)", "v(outb)")}
OPPOSITE = {"rising": "falling", "falling": "rising"}

# A rendered pulse must show at half the rail within this of its width
WIDTH_TOLERANCE_S = 0.05e-9


@dataclass(frozen=True)
class Handover:
    edge: str
    off_s: float
    on_s: float

    @property
    def dead_ns(self):
        return (self.on_s - self.off_s) * 1e9


@dataclass
class Waveform:
    path: Path
    time: numpy.ndarray
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]

    def window(self, start, stop=math.inf):
        """The part from start to stop, each end interpolated onto the grid."""
        inside = (self.time > start) & (self.time < stop)
        times = [start, *self.time[inside]] + ([stop] if math.isfinite(stop) else [])
        times = numpy.array(times)
        return Waveform(self.path, times, {name: numpy.interp(times, self.time, values)
                                           for name, values in self.columns.items()})


# Inputs

def read_state(path, keys):
    """The scalars that a deck wrote as "name value" lines; every key in keys must be there."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"{path} does not exist; the deck wrote no state") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: {error}") from None
    state = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2 or words[0] in state:
            raise SimulationError(f"{path}, line {number}: cannot read {line.strip()!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise SimulationError(f"{path}, line {number}: {line.strip()!r} is not a name and numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path}, line {number}: {line.strip()!r} is not finite")
        state[words[0]] = values[0] if len(values) == 1 else values
    missing = [key for key in keys if key not in state]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    return state


def read_waveform(path, columns=COLUMNS):
    """A table that ngspice's wrdata wrote with one time column and vector names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"waveform {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"waveform {path}: {error}") from None
    if not lines:
        raise SimulationError(f"waveform {path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise SimulationError(f"waveform {path}: the first line {lines[0].strip()!r} is no header of vector names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise SimulationError(f"waveform {path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise SimulationError(f"waveform {path}, line {number}: cannot read {line.strip()[:80]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise SimulationError(f"waveform {path} holds {len(rows)} time points")
    table = numpy.array(rows)
    time = table[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise SimulationError(f"waveform {path}: time runs backwards")
    return Waveform(path, time, {name: table[:, index] for index, name in enumerate(names) if index})


def read_limits(path):
    """Each [[spec]] row of a limits file by name, as (min, max) with None where open."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"limits file {path} does not exist") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"limits file {path} cannot be read: {error}") from None
    rows = {}
    for row in document.get("spec", []):
        if not isinstance(row, dict) or "name" not in row:
            raise DesignError(f"limits file {path}: a [[spec]] row has no name")
        bounds = tuple(row.get(key) for key in ("min", "max"))
        if all(bound is None for bound in bounds) or not all(
                bound is None or isinstance(bound, (int, float)) and not isinstance(bound, bool) for bound in bounds):
            raise DesignError(f"limits file {path}: row {row['name']} has no numeric min or max")
        rows[row["name"]] = bounds
    return rows


def row_limits(limits, name, source="limits"):
    try:
        return limits[name]
    except KeyError:
        raise DesignError(f"{source}: no [[spec]] row {name}") from None


# Judgement

def within(value, bounds):
    low, high = bounds
    return math.isfinite(value) and (low is None or value >= low) and (high is None or value <= high)


def margin(value, bounds):
    """Distance to the nearer limit, negative outside."""
    low, high = bounds
    sides = [value - low if low is not None else math.inf, high - value if high is not None else math.inf]
    return min(sides)


def worst(values, bounds):
    """Index of the value with the least margin; the first of equals."""
    if not values:
        raise SimulationError("no value to judge")
    margins = [margin(value, bounds) for value in values]
    return margins.index(min(margins))


def bounds_text(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


# Crossings and handovers

def crossings(time, values, level):
    """Times and directions (+1 up, -1 down) at which values cross level, interpolated."""
    above = values > level
    found = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        when = t0 + (level - v0) / (v1 - v0) * (t1 - t0) if v1 != v0 else t0
        found.append((float(when), 1 if v1 > v0 else -1))
    return found


def switch_events(wave, state):
    """Each switch's turn-on and turn-off times, at its own threshold."""
    gate_on_high = state["pvdd_v"] - state["vthp_v"]
    events = [(when, "low", way > 0) for when, way in crossings(wave.time, wave["v(xdut.gl)"], state["vthn_v"])]
    events += [(when, "high", way < 0) for when, way in crossings(wave.time, wave["v(xdut.gh)"], gate_on_high)]
    initial = {"low": bool(wave["v(xdut.gl)"][0] > state["vthn_v"]),
               "high": bool(wave["v(xdut.gh)"][0] < gate_on_high)}
    return initial, sorted(events)


def handovers(wave, state):
    """Dead times where one switch turns off and the other on, and the state at the end.

    An overlap, where the incoming switch turns on before the outgoing one is off,
    counts as a negative dead time. An overlap still open at the end fails."""
    initial, events = switch_events(wave, state)
    if initial["low"] and initial["high"]:
        raise SimulationError(f"{wave.path}: both switches are on at {wave.time[0] * 1e9:.3f} ns")
    on = dict(initial)
    turned_off = {"low": None, "high": None}
    overlap = None
    found = []
    for when, switch, turns_on in events:
        other = "high" if switch == "low" else "low"
        edge = "rising" if switch == "high" else "falling"
        if turns_on:
            if on[other]:
                overlap = (switch, when)
            elif turned_off[other] is not None:
                found.append(Handover(edge, turned_off[other], when))
                turned_off[other] = None
            on[switch] = True
            turned_off[switch] = None
            continue
        on[switch] = False
        if overlap and overlap[0] == other:
            found.append(Handover("rising" if other == "high" else "falling", when, overlap[1]))
            overlap = None
        elif overlap and overlap[0] == switch:
            found.append(Handover(edge, when, overlap[1]))
            overlap = None
        else:
            turned_off[switch] = when
    if on["low"] and on["high"]:
        raise SimulationError(f"{wave.path}: both switches are still on at {wave.time[-1] * 1e9:.3f} ns")
    return found, on


def edge_dead_time(wave, state, edge):
    """The one handover of an edge window, which must end with the incoming switch on."""
    found, on = handovers(wave, state)
    incoming = "high" if edge == "rising" else "low"
    if not found:
        raise SimulationError(f"{wave.path}: no {edge} handover, a gate never crosses its threshold")
    if len(found) != 1 or found[0].edge != edge:
        raise SimulationError(f"{wave.path}: expected one {edge} handover, found "
                              + ", ".join(f"{one.edge} {one.dead_ns:.3f} ns" for one in found))
    if not on[incoming] or on["low" if incoming == "high" else "high"]:
        raise SimulationError(f"{wave.path}: the switches have not settled by {wave.time[-1] * 1e9:.3f} ns")
    return found[0]


def input_edges(wave, state):
    return crossings(wave.time, wave["v(in)"], state["vdd_v"] / 2)


def edge_delay(wave, state, edge):
    """Delay from IN at half the logic rail to OUT at half PVDD, for one edge."""
    way = 1 if edge == "rising" else -1
    inputs = input_edges(wave, state)
    if [direction for _, direction in inputs] != [way]:
        raise SimulationError(f"{wave.path}: expected one {edge} input edge, found {len(inputs)} input crossings")
    start = inputs[0][0]
    outputs = crossings(wave.time, wave["v(out)"], state["pvdd_v"] / 2)
    if not outputs:
        raise SimulationError(f"{wave.path}: OUT never crosses {state['pvdd_v'] / 2:.3f} V")
    if len(outputs) != 1 or outputs[0][1] != way or outputs[0][0] < start:
        raise SimulationError(f"{wave.path}: OUT crosses half PVDD {len(outputs)} times, not once {edge} after IN")
    return outputs[0][0] - start


def pulses(wave, state, name, expected_ns):
    """Handovers of each pulse in a train, from its leading edge to the next pulse.

    Each pulse must show its width at half the rail, and the leg must be back at
    rest before the next one."""
    leading = 1 if name == "high" else -1
    inputs = input_edges(wave, state)
    ways = [direction for _, direction in inputs]
    if len(inputs) != 2 * len(expected_ns) or ways != [leading, -leading] * len(expected_ns):
        raise SimulationError(f"{wave.path}: {len(inputs)} input crossings, not the edges of "
                              f"{len(expected_ns)} {name} pulses")
    rest = {"low": name == "high", "high": name != "high"}
    results = []
    for index, width_ns in enumerate(expected_ns):
        start, stop = inputs[2 * index][0], inputs[2 * index + 1][0]
        if abs((stop - start) - width_ns * 1e-9) > WIDTH_TOLERANCE_S:
            raise SimulationError(f"{wave.path}: pulse {index + 1} is {(stop - start) * 1e9:.3f} ns wide, "
                                  f"not {width_ns:g} ns")
        end = inputs[2 * index + 2][0] if index + 1 < len(expected_ns) else math.inf
        part = wave.window(start, end)
        found, on = handovers(part, state)
        if on != rest:
            raise SimulationError(f"{wave.path}: the leg is not back at rest {(part.time[-1] - start) * 1e9:.1f} ns "
                                  f"after the {width_ns:g} ns {name} pulse")
        results.append((width_ns, found))
    return results


# Benches

def _text(handover):
    return f"{handover.dead_ns:.3f} ns"


def measure_dead(folder, limits):
    folder = Path(folder)
    state = read_state(folder / "dead_state.txt", STATE_KEYS["dead"])
    bounds = row_limits(limits, ROWS["dead"])
    print(f"dead: thresholds {state['vthn_v']:.4f} V (nfet) and {state['vthp_v']:.4f} V (pfet), "
          f"so GH turns on below {state['pvdd_v'] - state['vthp_v']:.4f} V", flush=True)

    values, labels, edges = [], [], {}
    for suffix, edge in EDGES.items():
        wave = read_waveform(folder / f"dead_{suffix}.txt")
        handover = edge_dead_time(wave, state, edge)
        print(f"dead: {edge} edge, outgoing gate at {handover.off_s * 1e9:.3f} ns, incoming gate at "
              f"{handover.on_s * 1e9:.3f} ns, dead time {_text(handover)}", flush=True)
        values.append(handover.dead_ns)
        labels.append(f"{edge} edge")
        edges[f"dead_{suffix}_ns"] = [handover.dead_ns]

    for name in ("high", "low"):
        if f"{name}_pulse_ns" not in state:
            continue
        widths = state[f"{name}_pulse_ns"]
        widths = widths if isinstance(widths, list) else [widths]
        wave = read_waveform(folder / f"dead_{name}.txt")
        for width, found in pulses(wave, state, name, widths):
            if not found:
                print(f"dead: {name} pulse of {width:g} ns, no handover, the incoming switch stays off", flush=True)
                continue
            print(f"dead: {name} pulse of {width:g} ns, " + ", ".join(
                f"{one.edge} {_text(one)}" for one in found), flush=True)
            for one in found:
                values.append(one.dead_ns)
                labels.append(f"{one.edge} handover of the {width:g} ns {name} pulse")

    index = worst(values, bounds)
    verdict = "within" if within(values[index], bounds) else "outside"
    print(f"dead: worst of {len(values)} dead times {values[index]:.3f} ns at the {labels[index]}, "
          f"{verdict} {bounds_text(bounds)} ns", flush=True)
    return {"dead_time_ns": values, **edges}


def measure_duty(folder, limits):
    folder = Path(folder)
    state = read_state(folder / "duty_state.txt", STATE_KEYS["duty"])
    bounds = row_limits(limits, ROWS["duty"])
    delays = {}
    for suffix, edge in EDGES.items():
        wave = read_waveform(folder / f"duty_{suffix}.txt", ("v(in)", "v(out)"))
        delays[edge] = edge_delay(wave, state, edge)
        print(f"duty: {edge} edge, IN to OUT {delays[edge] * 1e9:.3f} ns", flush=True)
    error = abs(delays["falling"] - delays["rising"]) / state["period_s"] * 100
    verdict = "within" if within(error, bounds) else "outside"
    stretch = (delays["falling"] - delays["rising"]) * 1e9
    print(f"duty: at duty {state['duty']:g} the output pulse is {abs(stretch):.3f} ns "
          f"{'longer' if stretch >= 0 else 'shorter'} than the input, {error:.4f}% of the period, "
          f"{verdict} {bounds_text(bounds)}%", flush=True)
    return {"tpd_rise_ns": [delays["rising"] * 1e9], "tpd_fall_ns": [delays["falling"] * 1e9],
            "duty_error_pct": [error]}


def leg_wave(wave, leg):
    """The input and output of one leg of the whole block under the names of the one-leg benches."""
    source_in, source_out = LEGS[leg]
    return Waveform(wave.path, wave.time, {"v(in)": wave[source_in], "v(out)": wave[source_out]})


def measure_bridge_duty(folder, limits):
    folder = Path(folder)
    state = read_state(folder / "bridge_duty_state.txt", STATE_KEYS["bridge_duty"])
    bounds = row_limits(limits, ROWS["bridge_duty"])
    waves = {suffix: read_waveform(folder / f"bridge_duty_{suffix}.txt", LEGS["A"] + LEGS["B"]) for suffix in EDGES}
    figures = {"duty_error_pct": [], "tpd_rise_ns": [], "tpd_fall_ns": []}
    for leg in LEGS:
        delays = {}
        for suffix, edge in EDGES.items():
            own = edge if leg == "A" else OPPOSITE[edge]
            delays[own] = edge_delay(leg_wave(waves[suffix], leg), state, own)
            print(f"bridge_duty: leg {leg}, {own} edge, IN to OUT {delays[own] * 1e9:.3f} ns", flush=True)
        duty = state["duty"] if leg == "A" else 1 - state["duty"]
        error = abs(delays["falling"] - delays["rising"]) / state["period_s"] * 100
        verdict = "within" if within(error, bounds) else "outside"
        print(f"bridge_duty: leg {leg} at duty {duty:g}, duty error {error:.4f}%, {verdict} {bounds_text(bounds)}%",
              flush=True)
        figures["duty_error_pct"].append(error)
        figures["tpd_rise_ns"].append(delays["rising"] * 1e9)
        figures["tpd_fall_ns"].append(delays["falling"] * 1e9)
    index = worst(figures["duty_error_pct"], bounds)
    print(f"bridge_duty: worst leg {list(LEGS)[index]}, {figures['duty_error_pct'][index]:.4f}%", flush=True)
    return figures


MEASURES = {"dead": measure_dead, "duty": measure_duty, "bridge_duty": measure_bridge_duty}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bridgesizer.edges",
                                     description="dead times and delays from the waveforms of one bench run")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--dir", help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--limits", required=True, help="limits file whose rows the figures are held to")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SimulationError("no run folder: give --dir or set SIGNOFF_DIR")
        figures = MEASURES[args.bench](folder, read_limits(args.limits))
    except BridgeError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
