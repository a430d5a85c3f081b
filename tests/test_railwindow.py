"""Rail monitor's window bench"""

import json
import shutil
from pathlib import Path

import numpy
import pytest

from bridgesizer import fit, railwindow, size, wiring
from bridgesizer.design import load_design
from bridgesizer.edges import within
from bridgesizer.errors import DesignError, SimulationError
from bridgesizer.kits import get_kit

CASES = Path(__file__).parent / "cases"
REPO = Path(__file__).parent.parent
LIMITS = REPO / "signoff" / "hbridge_sky130.limits.toml"
SIZING = CASES / "railwindow_sizing.json"
ROW = (0, None)

# Schedule of the synthetic runs
STEP_S = 3e-6
RAIL_EDGE_S = 0.1e-6
HIGH_AT_S = 1e-6
LOW_AT_S = 2e-6
INPUT_EDGE_S = 1e-9
SETTLE_S = 0.1e-6
CROSSING_S = 1e-12


def levels(steps, vdd, floor):
    step = (vdd - floor) / steps
    down = [vdd - index * step for index in range(steps)] + [floor]
    return down + down[-2::-1]


def synthetic(folder, trip, release, lowest, steps=10, vdd=1.62, floor=0.6, pvdd=3.3, idle_at_start=0.0,
              state_lines=None):
    """Write a state file and a waveform of a run whose monitor trips and releases at the rails given
    (None: never) and whose latch follows at every step from lowest up."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rails = levels(steps, vdd, floor)
    count = len(rails)
    stop = count * STEP_S

    # rail and input corners
    rail_points = [(0.0, rails[0])]
    for index in range(1, count):
        rail_points += [(index * STEP_S, rails[index - 1]), (index * STEP_S + RAIL_EDGE_S, rails[index])]
    rail_points.append((stop, rails[-1]))
    rail_time, rail_level = map(numpy.array, zip(*rail_points))

    def rail(when):
        return float(numpy.interp(when, rail_time, rail_level))

    phase_points = []
    for index in range(count):
        start = index * STEP_S
        phase_points += [(start + HIGH_AT_S, 0.0), (start + HIGH_AT_S + INPUT_EDGE_S, 1.0),
                         (start + LOW_AT_S, 1.0), (start + LOW_AT_S + INPUT_EDGE_S, 0.0)]
    phase_time, phase_level = map(numpy.array, zip(*phase_points))

    times = set(rail_time.tolist())
    latch = []
    for index in range(count):
        start = index * STEP_S
        for offset in (HIGH_AT_S, LOW_AT_S):
            times |= {start + offset, start + offset + INPUT_EDGE_S, start + offset + SETTLE_S}
        follows = rails[index] >= lowest - 1e-6
        latch.append((start + HIGH_AT_S + SETTLE_S, 0.0 if follows else None))
        latch.append((start + LOW_AT_S + SETTLE_S, pvdd if follows else None))

    # IDLE's edges half way between two points on one rail edge
    def crossing(level, falling):
        span = range(1, steps + 1) if falling else range(steps + 1, count)
        for index in span:
            before, after = rails[index - 1], rails[index]
            if min(before, after) < level < max(before, after):
                return index * STEP_S + RAIL_EDGE_S * (level - before) / (after - before)
        raise AssertionError(f"no rail edge passes {level} V")

    edges = []
    if trip is not None:
        edges.append((crossing(trip, True), pvdd))
    if release is not None:
        edges.append((crossing(release, False), 0.0))
    for when, _ in edges:
        times |= {when - CROSSING_S, when + CROSSING_S}

    rows = []
    oa = pvdd
    events = iter(latch)
    pending = next(events)
    for when in sorted(times):
        while pending and when >= pending[0] - 1e-15:
            if pending[1] is not None:
                oa = pending[1]
            pending = next(events, None)
        idle = idle_at_start
        for edge_time, level in edges:
            if when > edge_time:
                idle = level
        phase = float(numpy.interp(when, phase_time, phase_level))
        rows.append((when, rail(when), idle, phase, oa, pvdd - oa))

    lines = [" time  v(vdd)  v(idle)  v(phase)  v(xls.oa)  v(xls.ob)"]
    lines += [" " + "  ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / railwindow.WAVEFORM).write_text("\n".join(lines) + "\n")
    if state_lines is None:
        state_lines = [f"vdd_v {vdd}", f"pvdd_v {pvdd}", f"floor_v {floor}", f"steps {steps}",
                       f"step_s {STEP_S}", f"high_at_s {HIGH_AT_S}", f"low_at_s {LOW_AT_S}"]
    (folder / railwindow.STATE).write_text("\n".join(state_lines) + "\n")
    return folder


def run(folder, capsys, sizing=SIZING):
    code = railwindow.main(["--dir", str(folder), "--limits", str(LIMITS), "--sizing", str(sizing)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, captured.err


# Hand reading

def test_trip_and_release_of_the_hand_waveform(tmp_path, capsys):
    # IDLE passes 1.65 V at 3.06 us, 60% along the rail's edge from 1.62 to 1.11 V, so the
    # trip is 1.62 - 0.6 * 0.51 = 1.314 V. It falls back at 12.07 us, 70% along the edge
    # from 1.11 to 1.62 V, so the release is 1.467 V. The latch misses at the 0.6 V floor.
    print("railwindow: the small hand waveform")
    shutil.copy(CASES / "railwindow_hand.txt", tmp_path / railwindow.WAVEFORM)
    shutil.copy(CASES / "railwindow_hand_state.txt", tmp_path / railwindow.STATE)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["monitor_trip_v"] == pytest.approx(1.314, abs=1e-9)
    assert figures["monitor_release_v"] == pytest.approx(1.467, abs=1e-9)
    assert figures["shifter_lowest_v"] == pytest.approx(1.11, abs=1e-9)
    assert figures["above_shifter_mv"] == pytest.approx(204.0, abs=1e-6)
    assert figures["below_rail_mv"] == pytest.approx(3.0, abs=1e-6)
    assert set(figures) == set(railwindow.FIGURES)


def test_synthetic_run_reads_back_its_own_points(tmp_path, capsys):
    print("railwindow: synthetic run tripping at 1.25 V, releasing at 1.38 V, latch down to 0.906 V")
    synthetic(tmp_path, 1.25, 1.38, 0.906)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["monitor_trip_v"] == pytest.approx(1.25, abs=1e-6)
    assert figures["monitor_release_v"] == pytest.approx(1.38, abs=1e-6)
    assert figures["shifter_lowest_v"] == pytest.approx(0.906, abs=1e-6)


# Edges of the window

@pytest.mark.parametrize("trip, holds", [(1.109, False), (1.111, True)])
def test_trip_just_past_the_shifter(tmp_path, capsys, trip, holds):
    print(f"railwindow: trip {trip} V against the shifter's lowest rail 1.11 V, row holds: {holds}")
    synthetic(tmp_path, trip, 1.30, 1.11)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["shifter_lowest_v"] == pytest.approx(1.11, abs=1e-6)
    assert figures["above_shifter_mv"] == pytest.approx(-1.0 if not holds else 1.0, abs=1e-6)
    assert within(figures["above_shifter_mv"], ROW) is holds
    assert within(figures["below_rail_mv"], ROW)


@pytest.mark.parametrize("release, holds", [(1.471, False), (1.469, True)])
def test_release_just_past_the_top(tmp_path, capsys, release, holds):
    print(f"railwindow: release {release} V against the window top 1.47 V, row holds: {holds}")
    synthetic(tmp_path, 1.25, release, 1.0)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["below_rail_mv"] == pytest.approx(-1.0 if not holds else 1.0, abs=1e-6)
    assert within(figures["below_rail_mv"], ROW) is holds
    assert within(figures["above_shifter_mv"], ROW)


@pytest.mark.parametrize("trip, release", [(1.25, 1.35), (1.35, 1.25)])
def test_worst_of_trip_and_release_in_either_order(tmp_path, capsys, trip, release):
    print(f"railwindow: trip {trip} V and release {release} V")
    synthetic(tmp_path, trip, release, 1.008)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["above_shifter_mv"] == pytest.approx(242.0, abs=1e-6)
    assert figures["below_rail_mv"] == pytest.approx(120.0, abs=1e-6)


@pytest.mark.parametrize("trip, release, above, below", [
    (1.25, 1.35, 250.0, 120.0), (1.35, 1.25, 250.0, 120.0), (1.48, 0.995, -5.0, -10.0), (0.995, 1.48, -5.0, -10.0)])
def test_window_margins(trip, release, above, below):
    window = railwindow.Window(trip, release, 1.0, 1.47)
    assert window.above_shifter_mv == pytest.approx(above)
    assert window.below_rail_mv == pytest.approx(below)


def test_shifter_level_missed_on_one_ramp_counts_as_missed():
    print("railwindow: a level that follows on the way down and misses on the way up")
    steps = [railwindow.Step(0, 1.62, True, True), railwindow.Step(1, 1.2, True, True),
             railwindow.Step(2, 1.0, True, True), railwindow.Step(3, 0.8, False, False),
             railwindow.Step(4, 1.0, True, False), railwindow.Step(5, 1.2, True, True),
             railwindow.Step(6, 1.62, True, True)]
    assert railwindow.shifter_lowest(steps) == 1.2
    assert railwindow.shifter_lowest(list(reversed(steps))) == 1.2


# Runs that must fail and print no figure

@pytest.mark.parametrize("trip, release, message", [
    (None, None, "the monitor never trips"),
    (1.25, None, "the monitor never releases"),
])
def test_monitor_that_never_switches_fails(tmp_path, capsys, trip, release, message):
    print(f"railwindow: expected to fail with {message!r}")
    synthetic(tmp_path, trip, release, 1.0)
    code, figures, error = run(tmp_path, capsys)
    assert code == 1
    assert message in error
    assert figures == {}


def test_idle_asserted_at_the_start_fails(tmp_path, capsys):
    synthetic(tmp_path, None, None, 1.0, idle_at_start=3.3)
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "IDLE is asserted at the start" in error


def test_latch_that_never_follows_fails(tmp_path, capsys):
    synthetic(tmp_path, 1.25, 1.35, 2.0)
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "latch never follows its input" in error


def test_idle_that_chatters_fails():
    wave = railwindow.read_waveform(CASES / "railwindow_hand.txt", railwindow.COLUMNS)
    state = railwindow.read_state(CASES / "railwindow_hand_state.txt", railwindow.STATE_KEYS)
    idle = wave.columns["v(idle)"]
    idle[20] = 0.0
    with pytest.raises(SimulationError, match="IDLE crosses 1.650 V 4 times"):
        railwindow.idle_edges(wave, state)


def test_garbled_waveform_fails(tmp_path, capsys):
    shutil.copy(CASES / "railwindow_garbled.txt", tmp_path / railwindow.WAVEFORM)
    shutil.copy(CASES / "railwindow_hand_state.txt", tmp_path / railwindow.STATE)
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "line 13: cannot read" in error


def test_missing_waveform_fails(tmp_path, capsys):
    shutil.copy(CASES / "railwindow_hand_state.txt", tmp_path / railwindow.STATE)
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "monitor_rail.txt does not exist" in error


def test_waveform_without_a_probe_fails(tmp_path, capsys):
    synthetic(tmp_path, 1.25, 1.35, 1.0)
    path = tmp_path / railwindow.WAVEFORM
    path.write_text(path.read_text().replace("v(xls.ob)", "v(xls.x)", 1))
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "has no column v(xls.ob)" in error


def test_run_cut_short_fails(tmp_path, capsys):
    synthetic(tmp_path, 1.25, 1.35, 1.0)
    path = tmp_path / railwindow.WAVEFORM
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-12]) + "\n")
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "before the rail's last step" in error


def test_missing_state_fails(tmp_path, capsys):
    synthetic(tmp_path, 1.25, 1.35, 1.0, state_lines=["vdd_v 1.62", "pvdd_v 3.3"])
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "lacks floor_v, steps" in error


def test_schedule_the_waveform_does_not_follow_fails(tmp_path, capsys):
    synthetic(tmp_path, 1.25, 1.35, 1.0, state_lines=[
        "vdd_v 1.62", "pvdd_v 3.3", "floor_v 0.6", "steps 10", f"step_s {STEP_S / 2}", "high_at_s 5e-07",
        "low_at_s 1e-06"])
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "the input is not high in the middle of step 0" in error


# Window top

def test_missing_sizing_entry_fails(tmp_path, capsys):
    synthetic(tmp_path / "run", 1.25, 1.35, 1.0)
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"gate_drive": {"basis": {"monitor": {"sense_l_um": 20.0}}}}))
    code, figures, error = run(tmp_path / "run", capsys, sizing)
    assert code == 1 and figures == {}
    assert "no gate_drive.basis.monitor.window_top_v" in error
    code, figures, error = run(tmp_path / "run", capsys, tmp_path / "absent.json")
    assert code == 1 and figures == {}
    assert "absent.json does not exist" in error


@pytest.mark.parametrize("value, message", [
    ("1.47", "is '1.47', not a rail"),
    (1.62, "is not below the lowest logic rail 1.620 V"),
    (1.7, "is not below the lowest logic rail 1.620 V"),
])
def test_window_top_against_the_limits(tmp_path, value, message):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"gate_drive": {"basis": {"monitor": {"window_top_v": value}}}}))
    with pytest.raises(DesignError, match=message):
        railwindow.checked_top(sizing, LIMITS)


def test_window_top_below_the_lowest_rail():
    top, rail = railwindow.checked_top(SIZING, LIMITS)
    assert (top, rail) == (1.47, 1.62)


def test_limits_without_rails_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(DesignError, match="every \\[\\[corner\\]\\] needs a positive vdd"):
        railwindow.lowest_rail(limits)
    with pytest.raises(DesignError, match="does not exist"):
        railwindow.lowest_rail(tmp_path / "absent.toml")


# Deck

@pytest.fixture(scope="module")
def sizing():
    print("railwindow: sizing the committed design on the committed fit")
    return size.size(load_design(REPO / "designs" / "sky130.toml"), fit.load_fit(REPO / "data" / "sky130" /
                                                                                "device_fit.csv"),
                     wiring.kit_factors(get_kit("sky130"), 27, 125), {"nfet": 1010.0, "pfet": 1010.0})


def test_deck_of_the_sizing(sizing):
    deck = railwindow.render_monitor(sizing)
    print("\n".join(deck.splitlines()[:12]))
    assert deck.splitlines()[0].startswith("monitor: ")
    assert "xls inp inn idle s pvdd vss level_shifter" in deck
    assert "xmon vdd idle pvdd vss rail_monitor" in deck
    assert f"wrdata {railwindow.WAVEFORM} {railwindow.PROBES}" in deck
    assert deck.count("rail_step}") == 2 * (2 * railwindow.STEPS - 2)
    assert f"tran 1e-09 {(2 * railwindow.STEPS + 1) * railwindow.STEP_S:.9g} 0 1e-06" in deck


def test_rail_points_go_down_and_back():
    points = railwindow.rail_points(steps=2, step_s=1e-6, edge_s=1e-7)
    assert [level for _, level in points] == ["vdd", "vdd", "vdd - 1 * rail_step", "vdd - 1 * rail_step",
                                              "rail_floor", "rail_floor", "rail_floor + 1 * rail_step",
                                              "rail_floor + 1 * rail_step", "vdd", "vdd"]
    assert points[-1][0] == pytest.approx(5e-6)


@pytest.mark.parametrize("change, message", [
    (lambda drive: drive["basis"].pop("monitor"), "no gate_drive.basis.monitor.window_top_v"),
    (lambda drive: drive.pop("rail_monitor"), "gate_drive has no 'rail_monitor' cell"),
    (lambda drive: drive["rail_monitor"]["MNS"].pop("l_um"), "gate_drive.rail_monitor.MNS lacks"),
])
def test_deck_of_an_incomplete_sizing_fails(sizing, change, message):
    broken = json.loads(json.dumps(sizing))
    change(broken["gate_drive"])
    with pytest.raises(DesignError, match=message):
        railwindow.render_monitor(broken)
