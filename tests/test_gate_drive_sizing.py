"""Gate-drive sizing"""

import math
import re
from pathlib import Path

import pytest

from bridgesizer import equations, fit, gatedrive, size, wiring
from bridgesizer.design import load_design
from bridgesizer.errors import DesignError
from bridgesizer.kits import get_kit

REPO = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
FIT = REPO / "data" / "sky130" / "device_fit.csv"
MODELS = {"nfet": 1010.0, "pfet": 1010.0}
CELLS = ("input_inverters", "level_shifter", "non_overlap", "taper_high", "taper_low", "rail_monitor")
MONITOR_ENDS = ("tt_-40c", "tt_125c", "ss_-40c", "ss_125c", "ff_-40c", "ff_125c")


def drive_table():
    text = (REPO / "designs" / "sky130.toml").read_text()
    return text[text.index("[gate_drive]"):]


def design_with(tmp_path, **values):
    """The test design with the committed [gate_drive] table, keys replaced by value."""
    text = (CASES / "design_sky130.toml").read_text() + "\n" + drive_table()
    for key, value in values.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    path = tmp_path / "design.toml"
    path.write_text(text)
    (tmp_path / "design_limits_sky130.toml").write_text((CASES / "design_limits_sky130.toml").read_text())
    return path


@pytest.fixture(scope="module")
def factors():
    return wiring.kit_factors(get_kit("sky130"), 27, 125)


@pytest.fixture(scope="module")
def table():
    return fit.load_fit(FIT)


@pytest.fixture(scope="module")
def sizing(table, factors, tmp_path_factory):
    design = load_design(design_with(tmp_path_factory.mktemp("design")))
    print("gate drive: sizing the test design on the committed fit")
    return size.size(design, table, factors, MODELS)


def total_width(device):
    return device["finger_w_um"] * device["nf"] * device["instances"]


def largest(table, role, column):
    return max(fit.lookup(table, role, process, temp, column)
               for process, temp in (("tt", 27), ("ss", 125), ("ff", -40)))


# Equations at hand-calculated points

def test_kprime_from_triode_rw():
    # 0.5 um / (2000 ohm um * 2.5 V)
    assert equations.kprime(2000, 0.5, 3.3, 0.8) == pytest.approx(1e-4)
    with pytest.raises(DesignError, match="does not exceed the threshold"):
        equations.kprime(2000, 0.5, 0.8, 0.8)


def test_drain_current_in_triode_and_saturation():
    # beta = 1e-4 * 2 / 1 = 2e-4 A/V^2
    assert equations.drain_current(1e-4, 2, 1, 1.0, 0.5) == pytest.approx(2e-4 * (0.5 - 0.125))
    assert equations.drain_current(1e-4, 2, 1, 1.0, 2.0) == pytest.approx(1e-4)
    assert equations.drain_current(1e-4, 2, 1, 1.0, -2.0) == pytest.approx(1e-4)
    assert equations.drain_current(1e-4, 2, 1, -0.1, 1.0) == 0.0


def test_inverter_threshold_of_a_balanced_inverter():
    assert equations.inverter_threshold(1e-4, 0.8, 1e-4, 1.0, 3.3) == pytest.approx(1.55)
    # a stronger pfet lifts the threshold
    assert equations.inverter_threshold(1e-4, 0.8, 4e-4, 1.0, 3.3) == pytest.approx((0.8 + 2 * 2.3) / 3)


def test_ramp_time_at_a_constant_current():
    # 100 fF * 1.5 V / 10 uA, in either direction
    assert equations.ramp_time(100e-15, lambda v: 10e-6, 0.0, 1.5) == pytest.approx(15e-9)
    assert equations.ramp_time(100e-15, lambda v: 10e-6, 3.3, 1.5) == pytest.approx(18e-9)
    with pytest.raises(DesignError, match="never ends"):
        equations.ramp_time(100e-15, lambda v: 0.0, 0.0, 1.5)


def test_gate_delay_from_fo4():
    tau = equations.fo4_tau(200e-12)
    assert tau == pytest.approx(40e-12)
    assert equations.gate_delay(tau, 4 / 3, 3, 2) == pytest.approx(240e-12)


def test_edge_currents_of_the_half_circuit():
    # 3.3 V * 0.25 / (144 uH * 250 kHz) / 2 at 50%
    rise, fall = equations.edge_currents(0.5, 3.3, 16, 144e-6, 250e3)
    assert (rise, fall) == pytest.approx((-11.458e-3, 11.458e-3), abs=1e-6)
    rise, fall = equations.edge_currents(0.1, 3.3, 16, 144e-6, 250e3)
    assert (rise, fall) == pytest.approx((-0.0825 - 4.125e-3, -0.0825 + 4.125e-3))
    for duty in (0, 1):
        with pytest.raises(DesignError, match="duty must lie between 0 and 1"):
            equations.edge_currents(duty, 3.3, 16, 144e-6, 250e3)


def test_pull_down_width_and_lowest_rail():
    # 1e-4 A/V^2 / 0.5 um * 0.5 V^2 / 2 = 25 uA per um, against 4 * 50 uA
    assert equations.pull_down_width(4, 50e-6, 1e-4, 0.5, 0.5) == pytest.approx(8.0)
    assert equations.lowest_rail(50e-6, 1e-4, 8.0, 0.5, 0.9) == pytest.approx(1.15)
    with pytest.raises(DesignError, match="overdrive"):
        equations.pull_down_width(4, 50e-6, 1e-4, 0.5, 0.0)


# Fingers

@pytest.mark.parametrize("width, expected", [
    (0.3, (0.42, 1, 1)),
    (20.0, (20.0, 1, 1)),
    (28.0, (28.0, 1, 1)),
    (56.0, (28.0, 2, 1)),
    (70.0, (17.5, 4, 1)),
    (1008.0, (28.0, 36, 1)),
    (1100.0, (27.5, 20, 2)),
])
def test_device_fingers(width, expected):
    device = size.device_fingers(width, 0.5, 28.0, 36)
    assert (device["finger_w_um"], device["nf"], device["instances"]) == expected


def test_fingers_keep_the_rules_over_a_range_of_widths():
    for step in range(1, 400):
        width = 7.3 * step
        device = size.device_fingers(width, 0.5, 28.0, 36)
        assert device["finger_w_um"] <= 28.0
        assert device["nf"] == 1 or device["nf"] % 2 == 0
        assert device["nf"] <= 36
        assert total_width(device) == pytest.approx(width, rel=0.01)


# Rules of the sizing

def test_taper_stages_split_by_the_ratio(sizing, table):
    cg_n, cg_p = largest(table, "nfet_hv", "cg_ff_per_um"), largest(table, "pfet_hv", "cg_ff_per_um")
    drive = sizing["gate_drive"]
    for side in ("high", "low"):
        for index, cin in enumerate(sizing["taper"][side]["stage_input_ff"], 1):
            wn = cin / (cg_n + 2.0 * cg_p)
            assert total_width(drive[f"taper_{side}"][f"MN{index}"]) == pytest.approx(wn, rel=0.01)
            assert total_width(drive[f"taper_{side}"][f"MP{index}"]) == pytest.approx(2.0 * wn, rel=0.01)


def test_taper_parity(sizing):
    drive = sizing["gate_drive"]
    stages = sizing["taper"]["high"]["stages"]
    assert stages == sizing["taper"]["low"]["stages"] and stages % 2 == 0
    for side in ("high", "low"):
        assert sorted(drive[f"taper_{side}"]) == sorted(f"M{kind}{index}" for kind in "NP"
                                                        for index in range(1, stages + 1))
    cells = gatedrive.cells(sizing)
    assert [device.g for device in cells["taper_high"].devices[-2:]] == [f"N{stages - 1}"] * 2
    odd = dict(sizing, taper={side: dict(sizing["taper"][side], stages=stages - 1) for side in ("high", "low")})
    with pytest.raises(DesignError, match="even stage count"):
        gatedrive.cells(odd)


def test_nand_drives_its_load_at_the_fanout(sizing, table):
    # unit inverter 1 um / 2 um, loads at the largest fitted gate capacitance
    cg_n, cg_p = largest(table, "nfet_hv", "cg_ff_per_um"), largest(table, "pfet_hv", "cg_ff_per_um")
    unit = cg_n + 2 * cg_p
    no = sizing["gate_drive"]["non_overlap"]
    sense = total_width(no["MNH"]) * cg_n + total_width(no["MPH"]) * cg_p
    strength = (15.0 + sense) / (3 * unit)
    assert strength > 1
    assert total_width(no["MPA1"]) == pytest.approx(2 * strength, abs=0.01)
    assert total_width(no["MNA1"]) == pytest.approx(2 * strength, abs=0.01)
    # the NOR's pfets are in series, so twice the unit ratio
    assert total_width(no["MPO1"]) == pytest.approx(4 * total_width(no["MNO1"]), abs=0.02)


def test_pull_down_from_the_slow_cold_rows(sizing, table):
    # ss at -40 C binds: k' from R*W and threshold, latch pfet 1/1 at Vds = |Vth|
    rw_n, vth_n = (fit.lookup(table, "nfet_hv", "ss", -40, column) for column in ("rw_ohm_um", "vth_v"))
    rw_p, vth_p = (fit.lookup(table, "pfet_hv", "ss", -40, column) for column in ("rw_ohm_um", "vth_v"))
    kn, kp = 0.5 / (rw_n * (3.3 - vth_n)), 0.5 / (rw_p * (3.3 - vth_p))
    latch = kp * ((3.3 - vth_p) * vth_p - vth_p ** 2 / 2)
    width = 4 * latch / (kn / 0.5 * (1.52 - vth_n) ** 2 / 2)
    assert total_width(sizing["gate_drive"]["level_shifter"]["MN1"]) == pytest.approx(width, abs=0.01)
    basis = sizing["gate_drive"]["basis"]
    assert basis["shifter_rail_v"] == pytest.approx(1.52)
    assert basis["pull_down_um_by_temp"]["-40"] > basis["pull_down_um_by_temp"]["125"]


def test_block_device_time_constant(sizing, table, factors, tmp_path):
    design = load_design(design_with(tmp_path))
    sizer = size.GateDriveSizer(design, table, sizing["taper"], sizing["switch_leg"], 28.0,
                                equations.butterworth(32, 25e3))
    no = sizing["gate_drive"]["non_overlap"]
    node = sizer.node_cap(total_width(no["MCH"]), "high")
    assert total_width(no["MNTH"]) == pytest.approx(3020.61 * node / 60e-12, abs=0.01)


def test_dead_time_centred_in_the_window(sizing):
    dead = sizing["gate_drive"]["predicted"]["dead_time_ns"]
    centre = math.sqrt(2.5 * 6.0)
    for edge in ("rising", "falling"):
        values = [dead[corner][edge] for corner in dead]
        print(f"gate drive: {edge} dead time {values} ns")
        assert math.sqrt(min(values) * max(values)) == pytest.approx(centre, rel=0.01)
        assert all(2.5 <= value <= 6.0 for value in values)


def test_duty_error_follows_the_dead_time(sizing):
    # Current into OUT at duty 0.1 holds it up through the falling edge's dead time, and the reverse at 0.9
    predicted = sizing["gate_drive"]["predicted"]
    for corner, errors in predicted["duty_error_pct"].items():
        dead = predicted["dead_time_ns"][corner]
        assert errors["0.1"] > abs(errors["0.5"]) and errors["0.9"] < -abs(errors["0.5"])
        assert errors["0.1"] - errors["0.9"] == pytest.approx((dead["rising"] + dead["falling"]) / 4000 * 100,
                                                             rel=0.05)


def test_driver_power_of_one_device(sizing, table, tmp_path):
    design = load_design(design_with(tmp_path))
    sizer = size.GateDriveSizer(design, table, sizing["taper"], {}, 28.0, equations.butterworth(32, 25e3))
    tt = next(corner for corner in sizer.corners if corner.name == "tt")
    power = sizer.driver_power({"taper_high": {"MP1": (10.0, 0.5)}, "input_inverters": {"MN1": (2.0, 0.15)}}, tt)
    qg_p = fit.lookup(table, "pfet_hv", "tt", 27, "qg_fc_per_um") * 1e-15
    qg_thin = fit.lookup(table, "nfet_lv", "tt", 27, "qg_fc_per_um") * 1e-15
    assert power == pytest.approx((qg_p * 10 * 3.3 + qg_thin * 2 * 1.8) * 250e3)


def test_designed_delay_and_sizes_reach_the_cells(sizing):
    drive = sizing["gate_drive"]
    delays = drive["predicted"]["designed_delay_ns"]
    assert delays["d"] == max(delays["rising"], delays["falling"])
    cells = gatedrive.cells(sizing)
    assert list(cells) == list(CELLS)
    for device in cells["non_overlap"].devices + cells["level_shifter"].devices + cells["rail_monitor"].devices:
        assert device.oxide == "thick" and device.l_um >= 0.5
    assert {device.oxide for device in cells["input_inverters"].devices} == {"thin"}


def test_shifter_nor_devices_follow_the_buffer(sizing):
    shifter = sizing["gate_drive"]["level_shifter"]
    # MP4 in series with MP3 is doubled like it, MN4 in parallel with MN3 matches it
    assert total_width(shifter["MP4"]) == pytest.approx(total_width(shifter["MP3"]))
    assert total_width(shifter["MN4"]) == pytest.approx(total_width(shifter["MN3"]))
    assert total_width(shifter["MP3"]) == pytest.approx(4 * total_width(shifter["MN3"]), abs=0.02)


def test_rail_monitor_sizes_from_the_design(sizing):
    drive = sizing["gate_drive"]
    monitor = drive["rail_monitor"]
    basis = drive["basis"]["monitor"]
    print(f"gate drive: monitor sense L {basis['sense_l_um']} um, window top {basis['window_top_v']} V")
    assert monitor["MNS"] == {"finger_w_um": 0.42, "l_um": basis["sense_l_um"], "nf": 1, "instances": 1}
    for name in ("MPS1", "MPS2", "MPH1", "MPH2", "MPH3", "MPH4"):
        assert monitor[name] == {"finger_w_um": 0.42, "l_um": 20.0, "nf": 1, "instances": 1}, name
    for name in ("MPX", "MNX"):
        assert monitor[name] == {"finger_w_um": 0.42, "l_um": 0.5, "nf": 1, "instances": 1}, name
    assert 0.5 <= basis["sense_l_um"] <= 20.0
    assert basis["window_top_v"] == pytest.approx(1.47)


def test_monitor_output_drives_both_legs(sizing, table):
    # IDLE carries MP4 and MN4 of two level shifters, at the fan-out of the unit inverter
    cg_n, cg_p = largest(table, "nfet_hv", "cg_ff_per_um"), largest(table, "pfet_hv", "cg_ff_per_um")
    drive = sizing["gate_drive"]
    shifter, monitor = drive["level_shifter"], drive["rail_monitor"]
    load = 2 * (total_width(shifter["MP4"]) * cg_p + total_width(shifter["MN4"]) * cg_n)
    strength = max(1.0, load / (3 * (cg_n + 2 * cg_p)))
    assert total_width(monitor["MNI"]) == pytest.approx(strength, abs=0.01)
    assert total_width(monitor["MPI"]) == pytest.approx(2 * strength, abs=0.01)


def test_monitor_window_holds_at_every_end(sizing):
    drive = sizing["gate_drive"]
    predicted, basis = drive["predicted"]["rail_monitor"], drive["basis"]["monitor"]
    assert sorted(predicted) == sorted(MONITOR_ENDS)
    low = min(min(end["trip_v"], end["release_v"]) - end["shifter_lowest_v"] for end in predicted.values())
    high = min(basis["window_top_v"] - max(end["trip_v"], end["release_v"]) for end in predicted.values())
    print(f"gate drive: monitor {low * 1e3:.1f} mV over the shifter, {high * 1e3:.1f} mV under the top")
    for name, end in predicted.items():
        assert end["shifter_lowest_v"] < end["trip_v"] < end["release_v"] < basis["window_top_v"], name
        assert 0 < end["static_ua"] < 2, name
    assert low * 1e3 == pytest.approx(basis["least_margin_below_mv"], abs=1.0)
    assert high * 1e3 == pytest.approx(basis["least_margin_above_mv"], abs=1.0)

    # the shifter's lowest rail at the slow ends is the one that sized its pull-downs
    for name, rail in drive["predicted"]["shifter_lowest_rail_v"].items():
        assert predicted[name]["shifter_lowest_v"] == pytest.approx(rail, abs=2e-3), name


# Bad inputs

def test_design_without_gate_drive_writes_none(table, factors):
    sizing = size.size(load_design(CASES / "design_sky130.toml"), table, factors, MODELS)
    assert "gate_drive" not in sizing


def test_window_just_wider_and_just_narrower_than_the_spread(table, factors, tmp_path):
    # The rising edge spreads by about 1.666 from the fastest corner to the slowest
    wide = load_design(design_with(tmp_path, dead_time_min_ns=3.0, dead_time_max_ns=5.02))
    assert "gate_drive" in size.size(wide, table, factors, MODELS)
    narrow = load_design(design_with(tmp_path, dead_time_min_ns=3.0, dead_time_max_ns=4.98))
    with pytest.raises(DesignError, match=r"rising-edge dead time at \w+ is .* outside"):
        size.size(narrow, table, factors, MODELS)


def test_shifter_rail_under_the_threshold_fails(table, factors, tmp_path):
    design = load_design(design_with(tmp_path, shifter_margin_v=0.7))
    with pytest.raises(DesignError, match=r"rail of 0.92 V is below the pull-down threshold .* ss -40 C"):
        size.size(design, table, factors, MODELS)


def test_fit_without_thin_rows_fails(table, factors, tmp_path):
    design = load_design(design_with(tmp_path))
    thick = table[~table["role"].isin(["nfet_lv", "pfet_lv"])].copy()
    thick.attrs = dict(table.attrs)
    with pytest.raises(DesignError, match="rows for nfet_lv"):
        size.size(design, thick, factors, MODELS)


def test_size_verb_prints_the_gate_drive(tmp_path, capsys):
    from bridgesizer.cli import main as cli

    out = tmp_path / "sizing.json"
    assert cli(["size", str(design_with(tmp_path)), "--fit", str(FIT), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "designed delay d" in printed and "shifter lowest rail (ss_-40c)" in printed
    assert "monitor trip / release / shifter (ff_125c)" in printed
    assert '"gate_drive"' in out.read_text()
