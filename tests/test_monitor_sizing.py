"""Rail monitor sizing"""

import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from bridgesizer import fit, monitor, size, wiring
from bridgesizer.design import load_design
from bridgesizer.errors import BridgeError, DesignError
from bridgesizer.kits import get_kit

REPO = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
FIT = REPO / "data" / "sky130" / "device_fit.csv"
MODELS = {"nfet": 1010.0, "pfet": 1010.0}
ENDS = ("tt_-40c", "tt_125c", "ss_-40c", "ss_125c", "ff_-40c", "ff_125c")
RAILS = {"tt": 1.8, "ss": 1.62, "ff": 1.98}

# Square-law devices with round figures (k' in A/V^2, threshold in V)
HAND_N = size.DeviceCorner(kprime=1e-4, vth=0.5, cg=0.0, qg=0.0, cd=0.0, l_fit_um=0.5)
HAND_P = size.DeviceCorner(kprime=5e-5, vth=0.5, cg=0.0, qg=0.0, cd=0.0, l_fit_um=0.5)


def hand_drive(**values):
    figures = {"monitor_w_um": 1.0, "monitor_load_l_um": 1.0, "monitor_current_ratio": 1.0,
               "monitor_hysteresis_ratio": 1.5, "monitor_ripple_v": 0.15, "latch_w_um": 1.0, "latch_l_um": 1.0,
               "shifter_flip_ratio": 1.0}
    return SimpleNamespace(**(figures | values))


def point(trip, release, shifter=1.0):
    return monitor.Point(trip_v=trip, release_v=release, shifter_lowest_v=shifter, static_a=0.0)


def drive_table():
    text = (REPO / "designs" / "sky130.toml").read_text()
    return text[text.index("[gate_drive]"):]


def design_file(tmp_path, replace=None):
    """The test design with the committed [gate_drive] table, edited by regular expression."""
    text = (CASES / "design_sky130.toml").read_text() + "\n" + drive_table()
    for pattern, new in (replace or {}).items():
        text, count = re.subn(pattern, new, text, flags=re.M)
        assert count == 1, pattern
    path = tmp_path / "design.toml"
    path.write_text(text)
    (tmp_path / "design_limits_sky130.toml").write_text((CASES / "design_limits_sky130.toml").read_text())
    return path


def with_value(tmp_path, key, value):
    return design_file(tmp_path, {rf"^{key} = .*$": f"{key} = {value}"})


@pytest.fixture(scope="module")
def table():
    return fit.load_fit(FIT)


@pytest.fixture(scope="module")
def committed():
    return json.loads((REPO / "data" / "sky130" / "sizing.json").read_text())["gate_drive"]


@pytest.fixture(scope="module")
def ends(table):
    return [monitor.End(process, temp, size.device_corner(table, "nfet_hv", process, temp),
                        size.device_corner(table, "pfet_hv", process, temp))
            for process in RAILS for temp in (-40, 125)]


@pytest.fixture(scope="module")
def design():
    return load_design(REPO / "designs" / "sky130.toml")


def committed_shifter(committed):
    pull_down = committed["level_shifter"]["MN1"]
    return pull_down["finger_w_um"] * pull_down["nf"] * pull_down["instances"], pull_down["l_um"]


# One point by hand

def test_square_law_currents_at_one_rail():
    # sense 1/1 saturates at VDD = 1.5 V with X at 1.5 V and carries 1e-4 * 1^2 / 2
    assert HAND_N.current(1.0, 1.0, 1.5, 1.5) == pytest.approx(5e-5)
    # load 1/2 with Vgs = 3.0 - 1.5 V saturates too and carries 5e-5 / 2 * 1^2 / 2
    assert HAND_P.current(1.0, 2.0, 1.5, 1.5) == pytest.approx(1.25e-5)
    # at VDD = 0.8 V the load's overdrive of 1.7 V exceeds Vds, so it is in triode
    assert HAND_P.current(1.0, 2.0, 2.2, 1.5) == pytest.approx(2.5e-5 * (1.7 * 1.5 - 1.5 ** 2 / 2))
    assert HAND_N.current(1.0, 1.0, 0.5, 1.5) == 0.0


def test_trip_and_release_against_the_hand_solved_crossings():
    # The trip solves 1e-4 (v - 0.5)^2 = 2.5e-5 (2.5 - v)^2, so 2 (v - 0.5) = 2.5 - v. The hysteresis stack
    # of L 3 at ratio 1.5 doubles the load, so the release solves sqrt(2) (v - 0.5) = 2.5 - v.
    end = monitor.End("tt", -40, HAND_N, HAND_P)
    found = monitor.evaluate(end, 1.0, hand_drive(), 3.0, (9.0, 0.5), 1.8)
    print(f"monitor: hand point trip {found.trip_v:.6f} V, release {found.release_v:.6f} V")
    assert end.name == "tt_-40c"
    assert found.trip_v == pytest.approx(3.5 / 3, abs=1e-6)
    assert found.release_v == pytest.approx((2.5 + 0.5 * math.sqrt(2)) / (1 + math.sqrt(2)), abs=1e-6)

    # The latch 1/1 at Vds = |Vth| carries 5e-5 (2.5 * 0.5 - 0.125), which the 9/0.5 pull-down meets
    # 0.25 V over its threshold.
    assert found.shifter_lowest_v == pytest.approx(0.75)
    # load stack at the 1.8 V rail with X low carries 5e-5 / 2 * 0.7^2 / 2
    assert found.static_a == pytest.approx(6.125e-6)


def test_weaker_sense_trips_higher():
    end = monitor.End("tt", -40, HAND_N, HAND_P)
    plain = monitor.evaluate(end, 1.0, hand_drive(), 3.0, (9.0, 0.5), 1.8)
    weak = monitor.evaluate(end, 1.0, hand_drive(monitor_current_ratio=0.25), 3.0, (9.0, 0.5), 1.8)
    # a quarter of the sense current meets the load at 1.5 V, where both saturate
    assert weak.trip_v == pytest.approx(1.5, abs=1e-6)
    assert weak.trip_v > plain.trip_v and weak.release_v > plain.release_v


@pytest.mark.parametrize("pull, push, expected", [
    (lambda v: v, lambda v: 1 - v, 0.5),
    (lambda v: 2 * v, lambda v: 1 - v, 1 / 3),
    (lambda v: 1.0, lambda v: 0.0, 0.0),
    (lambda v: v, lambda v: 2.0, None),
    (lambda v: v, lambda v: 1.0, None),
])
def test_crossing_by_bisection(pull, push, expected):
    found = monitor._crossing(pull, push, 0.0, 1.0)
    if expected is None:
        assert found is None
    else:
        assert found == pytest.approx(expected, abs=1e-9)


# Margins and the window

def test_window_top_from_the_lowest_rail():
    assert monitor.window(hand_drive(), [1.8, 1.62, 1.98]) == pytest.approx(1.47)
    assert monitor.window(hand_drive(), [1.98, 1.8, 1.62]) == pytest.approx(1.47)
    assert monitor.window(hand_drive(monitor_ripple_v=0.0), [1.62, 1.8]) == pytest.approx(1.62)


@pytest.mark.parametrize("trip, release", [(1.20, 1.30), (1.30, 1.20)])
def test_margins_take_the_lower_and_the_higher_point(trip, release):
    low, high = monitor.margins({"tt_-40c": point(trip, release)}, 1.47)
    print(f"monitor: trip {trip} V, release {release} V: {low * 1e3:.1f} mV low, {high * 1e3:.1f} mV high")
    assert low == pytest.approx(0.20)
    assert high == pytest.approx(0.17)


@pytest.mark.parametrize("order", [("tt_-40c", "ss_125c"), ("ss_125c", "tt_-40c")])
def test_margins_take_the_least_end(order):
    # tt -40 C is nearer the shifter, ss 125 C nearer the top
    points = {"tt_-40c": point(1.10, 1.30), "ss_125c": point(1.25, 1.42)}
    low, high = monitor.margins({name: points[name] for name in order}, 1.47)
    assert low == pytest.approx(0.10)
    assert high == pytest.approx(0.05)


def test_margins_just_inside_and_just_past_each_edge():
    assert monitor.margins({"a": point(1.001, 1.3)}, 1.47)[0] == pytest.approx(1e-3)
    assert monitor.margins({"a": point(0.999, 1.3)}, 1.47)[0] == pytest.approx(-1e-3)
    assert monitor.margins({"a": point(1.3, 0.999)}, 1.47)[0] < 0
    assert monitor.margins({"a": point(1.2, 1.469)}, 1.47)[1] == pytest.approx(1e-3)
    assert monitor.margins({"a": point(1.2, 1.471)}, 1.47)[1] == pytest.approx(-1e-3)
    assert monitor.margins({"a": point(1.471, 1.2)}, 1.47)[1] < 0


def test_one_end_past_the_edge_spoils_the_margin():
    points = {name: point(1.2, 1.3) for name in ENDS}
    points["ff_125c"] = point(1.2, 1.471)
    assert monitor.margins(points, 1.47)[1] == pytest.approx(-1e-3)
    points["ff_125c"] = point(0.999, 1.3)
    assert monitor.margins(points, 1.47)[0] == pytest.approx(-1e-3)


# Sense L on the committed fit

def test_committed_sense_length_and_margins(ends, design, committed):
    shifter = committed_shifter(committed)
    length, low, high, points = monitor.choose_sense_l(ends, design.gate_drive, 3.3, shifter,
                                                       list(RAILS.values()), RAILS)
    print(f"monitor: sense L {length} um, {low * 1e3:.1f} mV above the shifter, {high * 1e3:.1f} mV below 1.47 V")
    basis = committed["basis"]["monitor"]
    assert length == basis["sense_l_um"] == committed["rail_monitor"]["MNS"]["l_um"]
    assert low * 1e3 == pytest.approx(basis["least_margin_below_mv"], abs=0.1)
    assert high * 1e3 == pytest.approx(basis["least_margin_above_mv"], abs=0.1)
    assert sorted(points) == sorted(ENDS)
    for name, found in points.items():
        figures = committed["predicted"]["rail_monitor"][name]
        assert found.trip_v == pytest.approx(figures["trip_v"], abs=5e-4), name
        assert found.release_v == pytest.approx(figures["release_v"], abs=5e-4), name
        assert found.shifter_lowest_v < found.trip_v < found.release_v < basis["window_top_v"], name


def test_chosen_length_has_the_largest_least_margin(ends, design, committed):
    shifter = committed_shifter(committed)
    best = monitor.choose_sense_l(ends, design.gate_drive, 3.3, shifter, list(RAILS.values()), RAILS)
    least = {}
    for step in range(int(round((20.0 - 0.5) / 0.5)) + 1):
        length = 0.5 + 0.5 * step
        points = {end.name: monitor.evaluate(end, length, design.gate_drive, 3.3, shifter, RAILS[end.process])
                  for end in ends}
        least[length] = min(monitor.margins(points, 1.47))
    print(f"monitor: least margin {least[0.5] * 1e3:.0f} mV at 0.5 um, {least[20.0] * 1e3:.0f} mV at 20 um")
    assert best[0] == max(least, key=least.get)
    assert min(best[1], best[2]) == pytest.approx(max(least.values()))

    # the order of the ends changes nothing
    again = monitor.choose_sense_l(ends[::-1], design.gate_drive, 3.3, shifter, list(RAILS.values())[::-1], RAILS)
    assert again[:3] == best[:3]


def test_ripple_over_the_window_leaves_no_sense_length(ends, design, committed):
    # 1.62 V less 0.5 V lies under the shifter's lowest rail at ss -40 C
    drive = SimpleNamespace(**vars(design.gate_drive) | {"monitor_ripple_v": 0.5})
    with pytest.raises(DesignError, match=r"no window between the level shifter's lowest working rail and "
                                          r"1.120 V .*monitor_ripple_v.*: at best -\d+ mV above the shifter"):
        monitor.choose_sense_l(ends, drive, 3.3, committed_shifter(committed), list(RAILS.values()), RAILS)


def test_monitor_that_never_releases_is_refused():
    # a sense threshold above PVDD never lets the sense device pull X low
    dead = size.DeviceCorner(kprime=1e-4, vth=3.5, cg=0.0, qg=0.0, cd=0.0, l_fit_um=0.5)
    end = monitor.End("ss", -40, dead, HAND_P)
    with pytest.raises(DesignError, match="the rail monitor never releases at ss_-40c with a sense L of 1 um"):
        monitor.evaluate(end, 1.0, hand_drive(), 3.0, (9.0, 0.5), 1.62)
    with pytest.raises(DesignError, match="no window .*: no sense L releases it"):
        monitor.choose_sense_l([monitor.End("tt", -40, HAND_N, HAND_P), end], hand_drive(monitor_load_l_um=2.0),
                               3.0, (9.0, 0.5), [1.8, 1.62], {"tt": 1.8, "ss": 1.62})


def test_sizing_refuses_a_ripple_over_the_window(tmp_path, table):
    factors = wiring.kit_factors(get_kit("sky130"), 27, 125)
    design = load_design(with_value(tmp_path, "monitor_ripple_v", 0.5))
    with pytest.raises(DesignError, match="the rail monitor has no window"):
        size.size(design, table, factors, MODELS)


# Design keys

def test_committed_monitor_keys_load(tmp_path):
    drive = load_design(design_file(tmp_path)).gate_drive
    assert (drive.monitor_ripple_v, drive.monitor_w_um, drive.monitor_load_l_um) == (0.15, 0.42, 20.0)
    assert (drive.monitor_current_ratio, drive.monitor_hysteresis_ratio) == (1.15, 3.2)


@pytest.mark.parametrize("key", ["shifter_flip_ratio", "monitor_ripple_v", "monitor_w_um", "monitor_load_l_um",
                                 "monitor_current_ratio", "monitor_hysteresis_ratio"])
def test_missing_monitor_key(tmp_path, key):
    path = design_file(tmp_path, {rf"^{key} = .*\n": ""})
    with pytest.raises(DesignError, match=rf"design.toml: missing key gate_drive.{key}$"):
        load_design(path)


@pytest.mark.parametrize("key, value, message", [
    ("monitor_w_um", "-0.42", "gate_drive.monitor_w_um must be positive, got -0.42"),
    ("monitor_w_um", "0", "gate_drive.monitor_w_um must be positive"),
    ("monitor_load_l_um", "-20.0", "gate_drive.monitor_load_l_um must be positive"),
    ("monitor_ripple_v", "-0.001", "gate_drive.monitor_ripple_v must not be negative, got -0.001"),
    ("monitor_current_ratio", "0", "gate_drive.monitor_current_ratio must be positive"),
    ("monitor_hysteresis_ratio", "-3.2", "gate_drive.monitor_hysteresis_ratio must be positive"),
    ("monitor_current_ratio", '"1.15"', "gate_drive.monitor_current_ratio must be a number, got '1.15'"),
    ("monitor_hysteresis_ratio", "nan", "gate_drive.monitor_hysteresis_ratio must be a number"),
    ("monitor_load_l_um", "true", "gate_drive.monitor_load_l_um must be a number, got True"),
    ("monitor_ripple_v", "[0.15]", "gate_drive.monitor_ripple_v must be a number"),
])
def test_garbled_monitor_key(tmp_path, key, value, message):
    print(f"monitor: {key} = {value}")
    with pytest.raises(DesignError, match=re.escape(message)):
        load_design(with_value(tmp_path, key, value))


def test_zero_ripple_loads(tmp_path):
    assert load_design(with_value(tmp_path, "monitor_ripple_v", "0.0")).gate_drive.monitor_ripple_v == 0.0


def test_unknown_monitor_key(tmp_path):
    path = design_file(tmp_path, {r"^monitor_w_um = .*$": "monitor_w_um = 0.42\nmonitor_sense_l_um = 20.0"})
    with pytest.raises(DesignError, match="unknown key gate_drive.monitor_sense_l_um"):
        load_design(path)


def test_garbled_design_file_fails(tmp_path):
    path = design_file(tmp_path, {r"^monitor_w_um = .*$": "monitor_w_um = = 0.42"})
    with pytest.raises(DesignError, match="design.toml is not valid TOML"):
        load_design(path)


def test_monitor_width_under_the_kit_minimum(tmp_path):
    assert load_design(with_value(tmp_path, "monitor_w_um", "0.42")).gate_drive.monitor_w_um == 0.42
    with pytest.raises(DesignError, match=r"gate_drive.monitor_w_um = 0.41 is below the kit's 0.42 um"):
        load_design(with_value(tmp_path, "monitor_w_um", "0.41"))


def test_monitor_load_length_under_the_kit_minimum(tmp_path):
    with pytest.raises(DesignError, match=r"gate_drive.monitor_load_l_um = 0.49 is below the kit's 0.5 um"):
        load_design(with_value(tmp_path, "monitor_load_l_um", "0.49"))


def test_monitor_length_past_the_model_bins(tmp_path):
    assert load_design(with_value(tmp_path, "monitor_load_l_um", "20.0")).gate_drive.monitor_load_l_um == 20.0
    with pytest.raises(DesignError, match=r"gate_drive.monitor_load_l_um = 20.5 is above the 20 um"):
        load_design(with_value(tmp_path, "monitor_load_l_um", "20.5"))