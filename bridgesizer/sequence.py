"""Logic-rail sequence figures"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from bridgesizer import edges
from bridgesizer.errors import BridgeError, SimulationError

ROW = "logic_rail_absent"
CASES = {
    "a": "logic rail up and down in 2 us while switching",
    "b": "logic rail up in 100 us, inputs low, leg A's latch started wrong",
    "c": "logic rail collapsed while leg A is high",
    "d": "PVDD up with the logic rail absent",
}
STATE_KEYS = ("vdd_v", "pvdd_v", "period_s", "duty", "a_zero_s", "a_from_s", "b_top_s", "c_fall_s", "c_zero_s",
              "c_from_s", "d_top_s", "b_latch_a_v", "b_latch_b_v")
COLUMNS = ("v(vdd)", "v(pvdd)", "v(outa)", "v(outb)", "v(fa)", "v(fb)", "i(vpvdd)")

# The logic rail counts as absent below 1% of its corner value, and a ramp as done above 99%
ABSENT_FRACTION = 0.01
REACHED_FRACTION = 0.99


def mean_difference(wave, start, stop):
    """Mean of V(OUTA) - V(OUTB) from start to stop; the waveform must cover both ends."""
    if not stop > start:
        raise SimulationError(f"{wave.path}: an empty window from {start:.6g} s to {stop:.6g} s")
    if wave.time[0] > start or wave.time[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"{wave.path}: runs from {wave.time[0]:.6g} s to {wave.time[-1]:.6g} s, "
                              f"short of the window {start:.6g} s to {stop:.6g} s")
    part = wave.window(start, min(stop, wave.time[-1]))
    difference = part["v(outa)"] - part["v(outb)"]
    area = numpy.sum(numpy.diff(part.time) * (difference[1:] + difference[:-1]) / 2)
    return float(area / (part.time[-1] - part.time[0]))


def largest_across(wave):
    """The largest |V(FA) - V(FB)| across the load over the whole case."""
    return float(numpy.max(numpy.abs(wave["v(fa)"] - wave["v(fb)"])))


def switched(wave, state, stop):
    """Whether an output crossed half PVDD before stop, so that the block left the idle state."""
    early = wave.window(wave.time[0], stop)
    level = state["pvdd_v"] / 2
    return any(edges.crossings(early.time, early[name], level) for name in ("v(outa)", "v(outb)"))


def rail_absent(wave, state, start, stop):
    part = wave.window(start, min(stop, wave.time[-1]))
    highest = float(numpy.max(numpy.abs(part["v(vdd)"])))
    if highest > ABSENT_FRACTION * state["vdd_v"]:
        raise SimulationError(f"{wave.path}: the logic rail reaches {highest:.4g} V from {start:.6g} s on, "
                              f"so it is not absent")


def switching_case(wave, state, case):
    """Cases a and c: the mean bridge voltage over one carrier period, a set count of periods after the rail is gone."""
    zero, start = state[f"{case}_zero_s"], state[f"{case}_from_s"]
    stop = start + state["period_s"]
    if not zero < start:
        raise SimulationError(f"{wave.path}: the window at {start:.6g} s opens before the rail is gone at {zero:.6g} s")
    if not switched(wave, state, zero):
        raise SimulationError(f"{wave.path}: no output crosses half PVDD before the logic rail is gone, "
                              "so the block never left the idle state")
    rail_absent(wave, state, zero, stop)
    return mean_difference(wave, start, stop)


def static_case(wave, state, case):
    """Cases b and d: the largest voltage across the load, once the ramp is known to have run."""
    top = state[f"{case}_top_s"]
    if wave.time[-1] < top:
        raise SimulationError(f"{wave.path}: ends at {wave.time[-1]:.6g} s, before the ramp is done at {top:.6g} s")
    rail, corner = ("v(vdd)", state["vdd_v"]) if case == "b" else ("v(pvdd)", state["pvdd_v"])
    reached = float(wave[rail][-1])
    if reached < REACHED_FRACTION * corner:
        raise SimulationError(f"{wave.path}: {rail} ends at {reached:.4g} V, short of {corner:.4g} V")
    if case == "d":
        rail_absent(wave, state, wave.time[0], wave.time[-1])
    else:
        started(state)
    return largest_across(wave)


def started(state):
    """Case b: leg A's latch node OA low (the state of a high input) and leg B's high at the first point."""
    half = state["pvdd_v"] / 2
    if not state["b_latch_a_v"] < half:
        raise SimulationError(f"case b: leg A's latch started with OA at {state['b_latch_a_v']:.4g} V, not in the "
                              f"state of a high input (below {half:.4g} V), so the case tests nothing")
    if not state["b_latch_b_v"] > half:
        raise SimulationError(f"case b: leg B's latch started with OA at {state['b_latch_b_v']:.4g} V, not in the "
                              f"state of a low input (above {half:.4g} V)")


def peak_supply_current(wave, state):
    """The largest current drawn from PVDD from the collapse to one period after the rail is gone."""
    part = wave.window(state["c_fall_s"], min(state["c_zero_s"] + state["period_s"], wave.time[-1]))
    return float(numpy.max(-part["i(vpvdd)"]))


def measure(folder, limits):
    folder = Path(folder)
    state = edges.read_state(folder / "sequence_state.txt", STATE_KEYS)
    bounds = edges.row_limits(limits, ROW)
    print(f"sequence: duty {state['duty']:.4f}, carrier period {state['period_s'] * 1e6:g} us", flush=True)

    values = []
    peak = None
    for case, about in CASES.items():
        wave = edges.read_waveform(folder / f"sequence_{case}.txt", COLUMNS)
        if case in ("a", "c"):
            volts = switching_case(wave, state, case)
            how = "mean of V(OUTA) - V(OUTB) over one period"
        else:
            volts = static_case(wave, state, case)
            how = "largest |V(FA) - V(FB)|"
        millivolts = abs(volts) * 1000
        verdict = "within" if edges.within(millivolts, bounds) else "outside"
        print(f"sequence: case {case}, {about}: {how} {volts * 1000:+.3f} mV, {verdict} "
              f"{edges.bounds_text(bounds)} mV", flush=True)
        values.append(millivolts)
        if case == "c":
            peak = peak_supply_current(wave, state)
            print(f"sequence: case c, peak PVDD current from the collapse on {peak * 1000:.2f} mA", flush=True)

    index = edges.worst(values, bounds)
    print(f"sequence: worst case {list(CASES)[index]}, {values[index]:.3f} mV", flush=True)
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"sequence figures {values} are not all finite")
    return {"out_diff_mv": values, "peak_pvdd_ma": [peak * 1000]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bridgesizer.sequence",
                                     description="DC across the load in each logic-rail case of one sequence run")
    parser.add_argument("--dir", help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--limits", required=True, help="limits file whose logic_rail_absent row the figures meet")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SimulationError("no run folder: give --dir or set SIGNOFF_DIR")
        figures = measure(folder, edges.read_limits(args.limits))
    except BridgeError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
