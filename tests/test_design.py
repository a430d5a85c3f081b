"""Design input"""

import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from bridgesizer import kits
from bridgesizer.design import load_design, load_limits
from bridgesizer.errors import DesignError, KitError

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "design_sky130.toml"
LIMITS = CASES / "design_limits_sky130.toml"


def variant(tmp_path, replace=None, append="", limits=None):
    """A copy of the test design in tmp_path, edited by regular expression."""
    text = DESIGN.read_text()
    for pattern, new in (replace or {}).items():
        text, count = re.subn(pattern, new, text, flags=re.M)
        assert count == 1, pattern
    path = tmp_path / "design.toml"
    path.write_text(text + append)
    limits_text = LIMITS.read_text()
    for pattern, new in (limits or {}).items():
        limits_text, count = re.subn(pattern, new, limits_text, flags=re.M)
        assert count == 1, pattern
    (tmp_path / LIMITS.name).write_text(limits_text)
    return path


def test_design_case_loads():
    design = load_design(DESIGN)
    assert design.kit.name == "sky130"
    assert design.power_w == pytest.approx(0.1)
    assert design.load_ohm == 32
    assert design.carrier_hz == pytest.approx(250e3)
    assert design.nf == 36
    assert design.cin1_f == pytest.approx(15e-15)
    assert design.limits.path_res_max_ohm == 1.5
    assert [corner.name for corner in design.limits.corners] == ["tt", "ss_hot", "ff_cold"]


def test_committed_design_loads():
    design = load_design(Path(__file__).parents[1] / "designs" / "sky130.toml")
    assert design.limits.path_res_max_ohm == 1.5
    drive = design.gate_drive
    assert (drive.monitor_ripple_v, drive.monitor_w_um, drive.monitor_load_l_um) == (0.15, 0.42, 20.0)
    assert (drive.monitor_current_ratio, drive.monitor_hysteresis_ratio) == (1.15, 3.2)


def test_gate_drive_table_is_optional():
    assert load_design(DESIGN).gate_drive is None


def test_gate_drive_that_is_no_table(tmp_path):
    path = variant(tmp_path, {r"^kit = \"sky130\"$": "kit = \"sky130\"\ngate_drive = 3"})
    with pytest.raises(DesignError, match="gate_drive must be a table"):
        load_design(path)


def test_limits_case_is_the_locked_specification():
    shared = Path(__file__).parents[1] / "signoff" / "hbridge_sky130.limits.toml"
    assert LIMITS.read_text() == shared.read_text()


def test_garbled_toml(tmp_path):
    path = variant(tmp_path, append="\n[switch\nnf = 3\n")
    with pytest.raises(DesignError, match=r"design.toml is not valid TOML"):
        load_design(path)


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match="absent.toml does not exist"):
        load_design(tmp_path / "absent.toml")


def test_missing_key(tmp_path):
    path = variant(tmp_path, {r"^nf = 36\n": ""})
    with pytest.raises(DesignError, match=r"design.toml: missing key switch.nf"):
        load_design(path)


def test_unknown_key(tmp_path):
    path = variant(tmp_path, {r"^power_mw = 100$": "power_mw = 100\nvolume = 3"})
    with pytest.raises(DesignError, match=r"design.toml: unknown key output.volume"):
        load_design(path)


def test_unknown_top_key(tmp_path):
    path = variant(tmp_path, {r"^kit = \"sky130\"$": "kit = \"sky130\"\ncorner = 3"})
    with pytest.raises(DesignError, match=r"unknown key corner"):
        load_design(path)


@pytest.mark.parametrize("value", ["0", "-100"])
def test_power_not_positive(tmp_path, value):
    path = variant(tmp_path, {r"^power_mw = 100$": f"power_mw = {value}"})
    with pytest.raises(DesignError, match=r"output.power_mw must be positive"):
        load_design(path)


@pytest.mark.parametrize("value", ["0", "-32"])
def test_load_not_positive(tmp_path, value):
    path = variant(tmp_path, {r"^load_ohm = 32$": f"load_ohm = {value}"})
    with pytest.raises(DesignError, match=r"output.load_ohm must be positive"):
        load_design(path)


@pytest.mark.parametrize("value", ["150", "155.2"])
def test_power_under_the_sine_limit_passes(tmp_path, value):
    assert load_design(variant(tmp_path, {r"^power_mw = 100$": f"power_mw = {value}"}))


@pytest.mark.parametrize("value", ["155.3", "157"])
def test_power_over_the_sine_limit_is_refused(tmp_path, value):
    path = variant(tmp_path, {r"^power_mw = 100$": f"power_mw = {value}"})
    with pytest.raises(DesignError, match=r"output.power_mw = .* exceeds 155.3 mW"):
        load_design(path)


def test_sine_limit_follows_the_limits_file(tmp_path):
    path = variant(tmp_path, {r"^power_mw = 100$": "power_mw = 150"},
                   limits={r"^max = 1.5$": "max = 3.0"})
    with pytest.raises(DesignError, match=r"exceeds 142.2 mW, .* 3 ohm path limit"):
        load_design(path)


def test_unknown_kit(tmp_path):
    path = variant(tmp_path, {r"^kit = \"sky130\"$": "kit = \"nokit\""})
    with pytest.raises(KitError, match=r"design.toml: kit: unknown kit 'nokit'"):
        load_design(path)


def test_missing_limits_file(tmp_path):
    path = variant(tmp_path, {r"^limits = .*$": "limits = \"absent.limits.toml\""})
    with pytest.raises(DesignError, match=r"limits: limits file .*absent.limits.toml does not exist"):
        load_design(path)


def test_limits_without_path_row(tmp_path):
    path = variant(tmp_path, limits={r"^name = \"path_resistance\"$": "name = \"path\""})
    with pytest.raises(DesignError, match=r"one \[\[spec\]\] row named path_resistance"):
        load_design(path)


def test_garbled_limits(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\n")
    with pytest.raises(DesignError, match="garbled.toml is not valid TOML"):
        load_limits(path)


def with_policy(monkeypatch, **values):
    kit = kits.KITS["sky130"]
    monkeypatch.setitem(kits.KITS, "sky130", dataclasses.replace(kit, policy=dataclasses.replace(kit.policy, **values)))


def test_kit_wired_target_at_and_past_the_path_limit(tmp_path, monkeypatch):
    with_policy(monkeypatch, wired_target_ohm=1.5)
    assert load_design(variant(tmp_path)).kit.policy.device_budget_ohm == pytest.approx(1.15)
    with_policy(monkeypatch, wired_target_ohm=1.51)
    with pytest.raises(DesignError, match=r"wired target of 1.51 ohm exceeds the limit 1.5"):
        load_design(variant(tmp_path))


def test_kit_wiring_allowance_must_leave_room_for_devices(tmp_path, monkeypatch):
    with_policy(monkeypatch, wiring_allowance_ohm=1.40)
    with pytest.raises(DesignError, match=r"wiring allowance of 1.4 ohm leaves nothing for the devices"):
        load_design(variant(tmp_path))


@pytest.mark.parametrize("key", ["device_budget_ohm", "wired_target_ohm"])
def test_hand_set_resistance_is_refused(tmp_path, key):
    print(f"design: a hand-set {key} is not an input")
    path = variant(tmp_path, {r"^l_um = 0.5$": f"l_um = 0.5\n{key} = 1.05"})
    with pytest.raises(DesignError, match=rf"unknown key switch.{key}"):
        load_design(path)


def test_missing_efficiency_target(tmp_path):
    path = variant(tmp_path, {r"^efficiency_target_pct = .*\n": ""})
    with pytest.raises(DesignError, match=r"missing key output.efficiency_target_pct"):
        load_design(path)


@pytest.mark.parametrize("value", ['"ninety-three"', "true", "nan", "100", "0"])
def test_garbled_efficiency_target(tmp_path, value):
    path = variant(tmp_path, {r"^efficiency_target_pct = .*$": f"efficiency_target_pct = {value}"})
    with pytest.raises(DesignError, match=r"output.efficiency_target_pct"):
        load_design(path)


def test_efficiency_target_at_and_under_the_limit(tmp_path):
    assert load_design(variant(tmp_path, {r"^efficiency_target_pct = .*$": "efficiency_target_pct = 80"}))
    path = variant(tmp_path, {r"^efficiency_target_pct = .*$": "efficiency_target_pct = 79.9"})
    with pytest.raises(DesignError, match=r"efficiency_target_pct = 79.9 is below the limit 80"):
        load_design(path)


def test_temperature_range_must_hold_every_corner(tmp_path):
    path = variant(tmp_path, {r"^min_c = -40$": "min_c = -39"})
    with pytest.raises(DesignError, match=r"corner ff_cold .* runs at -40 C"):
        load_design(path)
    path = variant(tmp_path, {r"^max_c = 125$": "max_c = 124"})
    with pytest.raises(DesignError, match=r"corner ss_hot .* runs at 125 C"):
        load_design(path)


@pytest.mark.parametrize("value", ["36.5", "true", "\"36\"", "0"])
def test_nf_must_be_a_positive_whole_number(tmp_path, value):
    path = variant(tmp_path, {r"^nf = 36$": f"nf = {value}"})
    with pytest.raises(DesignError, match=r"switch.nf"):
        load_design(path)


def test_ring_clearance_inside_tap_distance(tmp_path):
    path = variant(tmp_path, {r"^ring_clearance_um = .*$": "ring_clearance_um = 15"})
    with pytest.raises(DesignError, match=r"switch.ring_clearance_um = 15 leaves no finger"):
        load_design(path)


def test_logic_rail_below_pvdd(tmp_path):
    path = variant(tmp_path, {r"^logic_v = .*$": "logic_v = 3.3"})
    with pytest.raises(DesignError, match=r"rails.logic_v"):
        load_design(path)


def test_table_where_a_value_is_expected(tmp_path):
    path = variant(tmp_path, {r"^cin1_ff = 15$": "cin1_ff = {value = 15}"})
    with pytest.raises(DesignError, match=r"taper.cin1_ff must be a number"):
        load_design(path)


def test_paths_are_taken_from_the_design_folder(tmp_path):
    folder = tmp_path / "deeper"
    folder.mkdir()
    shutil.copy(DESIGN, folder / DESIGN.name)
    shutil.copy(LIMITS, folder / LIMITS.name)
    assert load_design(folder / DESIGN.name).limits.path == folder / LIMITS.name
