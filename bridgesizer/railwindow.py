"""Rail monitor's window bench"""

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from bridgesizer import gatedrive
from bridgesizer.benches import GENERATED_BY, _templates
from bridgesizer.edges import crossings, read_state, read_waveform
from bridgesizer.errors import BridgeError, DesignError, SimulationError
from bridgesizer.files import read_json

BENCH = "monitor"
STATE = "monitor_state.txt"
WAVEFORM = "monitor_rail.txt"
STATE_KEYS = ("vdd_v", "pvdd_v", "floor_v", "steps", "step_s", "high_at_s", "low_at_s")
COLUMNS = ("v(vdd)", "v(idle)", "v(phase)", "v(xls.oa)", "v(xls.ob)")
PROBES = " ".join(COLUMNS)
FIGURES = ("monitor_trip_v", "monitor_release_v", "shifter_lowest_v", "above_shifter_mv", "below_rail_mv")

# Rail schedule. The floor lies below every predicted trip and below the lowest rail at
# which the latch has followed its input in any run (about 0.7 V at ff, 125 C). A trip
# is read at the step where IDLE has risen and a release where it has fallen, so each
# lies up to one step past the true point, on the side that narrows the window.
FLOOR_V = 0.6
STEPS = 160
STEP_S = 20e-6
RAIL_EDGE_S = 100e-9
INPUT_EDGE_S = 1e-9
TSTEP_S = 1e-9
TMAX_S = 1e-6
ABSTOL_A = 1e-10

# Two samples of one step must show the same rail within this
RAIL_TOLERANCE_V = 1e-3


@dataclass(frozen=True)
class Step:
    index: int
    rail_v: float
    high_ok: bool
    low_ok: bool

    @property
    def followed(self):
        return self.high_ok and self.low_ok


@dataclass(frozen=True)
class Window:
    trip_v: float
    release_v: float
    shifter_lowest_v: float
    top_v: float

    @property
    def above_shifter_mv(self):
        return (min(self.trip_v, self.release_v) - self.shifter_lowest_v) * 1e3

    @property
    def below_rail_mv(self):
        return (self.top_v - max(self.trip_v, self.release_v)) * 1e3

    def figures(self):
        return {"monitor_trip_v": self.trip_v, "monitor_release_v": self.release_v,
                "shifter_lowest_v": self.shifter_lowest_v, "above_shifter_mv": self.above_shifter_mv,
                "below_rail_mv": self.below_rail_mv}


# Deck

def rail_points(steps=STEPS, step_s=STEP_S, edge_s=RAIL_EDGE_S):
    """Time and level expression of every corner of the rail's staircase, down and back up."""
    def level(index):
        if index == 0 or index == 2 * steps:
            return "vdd"
        if index == steps:
            return "rail_floor"
        if index < steps:
            return f"vdd - {index} * rail_step"
        return f"rail_floor + {index - steps} * rail_step"

    points = [(0.0, level(0))]
    for index in range(1, 2 * steps + 1):
        start = index * step_s
        points += [(start, level(index - 1)), (start + edge_s, level(index))]
    points.append(((2 * steps + 1) * step_s, level(2 * steps)))
    return points


def render_monitor(sizing, source="sizing", generated_by=GENERATED_BY, floor_v=FLOOR_V, steps=STEPS,
                   step_s=STEP_S):
    """The window deck: the level shifter and the rail monitor on one logic rail, stepped down and up."""
    gatedrive.cells(sizing, source)
    window_top(sizing, source)
    if not (isinstance(steps, int) and steps >= 2 and step_s > 0 and floor_v > 0):
        raise DesignError(f"a rail schedule needs two steps or more and a positive floor, not {steps} "
                          f"steps to {floor_v} V")
    return _templates().get_template("monitor.sp.j2").render(
        generated_by=generated_by, floor_v=floor_v, steps=steps, step_s=step_s,
        rail=rail_points(steps, step_s), high_at_s=step_s / 3, low_at_s=2 * step_s / 3,
        edge_s=INPUT_EDGE_S, tstep_s=TSTEP_S, tmax_s=TMAX_S, abstol_a=ABSTOL_A, stop_s=(2 * steps + 1) * step_s,
        probes=PROBES)


# Inputs

def window_top(sizing, source="sizing"):
    """The highest rail at which the monitor may still hold, gate_drive.basis.monitor.window_top_v."""
    try:
        value = sizing["gate_drive"]["basis"]["monitor"]["window_top_v"]
    except (KeyError, TypeError):
        raise DesignError(f"{source}: no gate_drive.basis.monitor.window_top_v; run `bridgesizer size`") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{source}: gate_drive.basis.monitor.window_top_v is {value!r}, not a rail")
    return float(value)


def lowest_rail(path):
    """The lowest logic rail over the corners of a limits file."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"limits file {path} does not exist") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"limits file {path} cannot be read: {error}") from None
    rails = [corner.get("vdd") if isinstance(corner, dict) else None for corner in document.get("corner", [])]
    if not rails or not all(isinstance(rail, (int, float)) and not isinstance(rail, bool) and rail > 0
                            for rail in rails):
        raise DesignError(f"limits file {path}: every [[corner]] needs a positive vdd, found {rails}")
    return float(min(rails))


def checked_top(sizing_path, limits_path):
    """The window top of the sizing, which must lie below the lowest rail of the limits."""
    top = window_top(read_json(Path(sizing_path), "sizing"), f"sizing {sizing_path}")
    rail = lowest_rail(limits_path)
    if top >= rail:
        raise DesignError(f"sizing {sizing_path}: window top {top:.3f} V is not below the lowest logic rail "
                          f"{rail:.3f} V of {limits_path}")
    return top, rail


# Measurement

def schedule(state):
    steps = state["steps"]
    if steps != int(steps) or steps < 2:
        raise SimulationError(f"the deck wrote {steps!r} rail steps, not a whole number of two or more")
    if not 0 < state["high_at_s"] < state["low_at_s"] < state["step_s"]:
        raise SimulationError("the deck's input toggles do not fall inside one rail step")
    if not 0 < state["floor_v"] < state["vdd_v"]:
        raise SimulationError(f"the rail floor {state['floor_v']:g} V is not below the corner's rail "
                              f"{state['vdd_v']:g} V")
    return int(steps), state["step_s"]


def idle_edges(wave, state):
    """Rail at which IDLE rises past PVDD/2 while the rail falls, and falls past it while the rail rises."""
    steps, step_s = schedule(state)
    half = state["pvdd_v"] / 2
    if wave["v(idle)"][0] > half:
        raise SimulationError(f"{wave.path}: IDLE is asserted at the start, with the rail at "
                              f"{wave['v(vdd)'][0]:.3f} V")
    found = crossings(wave.time, wave["v(idle)"], half)
    rises = [when for when, way in found if way > 0]
    falls = [when for when, way in found if way < 0]
    if not rises:
        raise SimulationError(f"{wave.path}: the monitor never trips, IDLE stays below {half:.3f} V down to "
                              f"{wave['v(vdd)'].min():.3f} V")
    if not falls:
        raise SimulationError(f"{wave.path}: the monitor never releases, IDLE stays above {half:.3f} V "
                              f"up to {wave['v(vdd)'][-1]:.3f} V")
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise SimulationError(f"{wave.path}: IDLE crosses {half:.3f} V {len(found)} times, not once up and once "
                              "down")
    if rises[0] >= (steps + 1) * step_s or falls[0] <= steps * step_s:
        raise SimulationError(f"{wave.path}: IDLE rises at {rises[0] * 1e3:.3f} ms and falls at "
                              f"{falls[0] * 1e3:.3f} ms, not on the falling and the rising rail")
    rail = wave["v(vdd)"]
    return float(numpy.interp(rises[0], wave.time, rail)), float(numpy.interp(falls[0], wave.time, rail))


def latch_steps(wave, state):
    """The latch's state at the end of each half of every step: OA low after INP high, high after it."""
    steps, step_s = schedule(state)
    half = state["pvdd_v"] / 2
    stop = (2 * steps + 1) * step_s
    if wave.time[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"{wave.path}: the run ends at {wave.time[-1] * 1e3:.4f} ms, before the rail's last "
                              f"step at {stop * 1e3:.4f} ms")

    def at(name, when):
        return float(numpy.interp(when, wave.time, wave[name]))

    # read the latch where each half of a step ends, before the input or the rail moves
    found = []
    for index in range(2 * steps + 1):
        start = index * step_s
        high_end, low_end = start + state["low_at_s"], start + step_s
        rails = at("v(vdd)", high_end), at("v(vdd)", low_end)
        if abs(rails[0] - rails[1]) > RAIL_TOLERANCE_V:
            raise SimulationError(f"{wave.path}: the rail moves from {rails[0]:.4f} to {rails[1]:.4f} V within "
                                  f"step {index}")
        if at("v(phase)", high_end) < 0.5 or at("v(phase)", start + state["high_at_s"] / 2) > 0.5:
            raise SimulationError(f"{wave.path}: the input is not high in the middle of step {index}")
        high_ok = at("v(xls.oa)", high_end) < half < at("v(xls.ob)", high_end)
        low_ok = at("v(xls.ob)", low_end) < half < at("v(xls.oa)", low_end)
        found.append(Step(index, rails[0], high_ok, low_ok))
    return found


def shifter_lowest(steps, path="waveform"):
    """The lowest rail level at and above which the latch followed both toggles on both ramps."""
    if not steps:
        raise SimulationError(f"{path}: no rail step")
    # group the steps of both ramps by rail level, then walk down from the top
    levels = {}
    for step in steps:
        key = round(step.rail_v / RAIL_TOLERANCE_V)
        levels.setdefault(key, []).append(step)
    lowest = None
    for key in sorted(levels, reverse=True):
        if not all(step.followed for step in levels[key]):
            break
        lowest = min(step.rail_v for step in levels[key])
    if lowest is None:
        top = max(step.rail_v for step in steps)
        raise SimulationError(f"{path}: the level shifter's latch never follows its input, not even at {top:.3f} V")
    return lowest


def measure(folder, top_v):
    folder = Path(folder)
    state = read_state(folder / STATE, STATE_KEYS)
    wave = read_waveform(folder / WAVEFORM, COLUMNS)
    print(f"{BENCH}: rail from {state['vdd_v']:.3f} V to {state['floor_v']:.3f} V and back in "
          f"{int(state['steps'])} steps each way, PVDD {state['pvdd_v']:.3f} V", flush=True)

    # find the monitor's edges
    trip, release = idle_edges(wave, state)
    print(f"{BENCH}: IDLE rises at {trip:.4f} V on the falling rail and falls at {release:.4f} V on the "
          "rising rail", flush=True)

    # find the shifter's lowest working rail
    steps = latch_steps(wave, state)
    lowest = shifter_lowest(steps, wave.path)
    failed = sorted({round(step.rail_v, 4) for step in steps if not step.followed})
    if min(step.rail_v for step in steps) >= lowest:
        print(f"{BENCH}: the latch follows down to the floor, so {lowest:.4f} V bounds its lowest rail from "
              "above", flush=True)
    else:
        levels = "one rail level" if len(failed) == 1 else f"{len(failed)} rail levels"
        print(f"{BENCH}: the latch follows both toggles at every step from {lowest:.4f} V up, and misses at "
              f"{levels} up to {max(failed):.4f} V", flush=True)

    # place both edges in the window
    window = Window(trip, release, lowest, top_v)
    print(f"{BENCH}: {window.above_shifter_mv:.1f} mV above the shifter's lowest rail and "
          f"{window.below_rail_mv:.1f} mV below the window top {top_v:.3f} V", flush=True)
    return window


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bridgesizer.railwindow",
                                     description="rail monitor's trip and release against the level shifter's "
                                                 "lowest working rail, from one run of the monitor bench")
    parser.add_argument("--dir", help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--limits", required=True, help="limits file whose corners give the lowest logic rail")
    parser.add_argument("--sizing", required=True, help="sizing that holds gate_drive.basis.monitor.window_top_v")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SimulationError("no run folder: give --dir or set SIGNOFF_DIR")
        top, rail = checked_top(args.sizing, args.limits)
        print(f"{BENCH}: window top {top:.3f} V, the lowest logic rail {rail:.3f} V less "
              f"{(rail - top) * 1e3:.0f} mV of ripple", flush=True)
        window = measure(folder, top)
    except BridgeError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    for name, value in window.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
