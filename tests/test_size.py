"""Switch, taper and budget sizing"""

import csv
import json
import math
import re
from pathlib import Path

import pytest

from bridgesizer import equations, fit, size, wiring
from bridgesizer.cli import main as cli
from bridgesizer.design import load_design
from bridgesizer.errors import DesignError, KitError
from bridgesizer.kits import get_kit

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "design_sky130.toml"
SAMPLE = CASES / "fit_sample.csv"
MODELS = {"nfet": 1010.0, "pfet": 1010.0}


@pytest.fixture(scope="module")
def factors():
    return wiring.kit_factors(get_kit("sky130"), 27, 125)


@pytest.fixture
def table():
    return fit.load_fit(SAMPLE)


def set_figure(table, role, corner, temp_c, column, value):
    rows = (table["role"] == role) & (table["corner"] == corner) & (table["temp_c"] == temp_c)
    assert rows.sum() == 1
    table.loc[rows, column] = value


def design_with(tmp_path, **values):
    text = DESIGN.read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    path = tmp_path / "design.toml"
    path.write_text(text)
    (tmp_path / "design_limits_sky130.toml").write_text((CASES / "design_limits_sky130.toml").read_text())
    return load_design(path)


# Whole sizing on the sample table

def test_sizing_of_the_sample(table, factors):
    sizing = size.size(load_design(DESIGN), table, factors, MODELS)
    leg = sizing["switch_leg"]
    assert leg["pfet"] == pytest.approx(leg["pfet"] | {
        "model": "sky130_fd_pr__pfet_g5v0d10v5", "l_um": 0.5, "finger_w_um": 28.0, "nf": 36,
        "instances": 14, "fingers": 504, "w_total_um": 14112.0})
    assert leg["nfet"]["model"] == "sky130_fd_pr__nfet_g5v0d10v5"
    assert (leg["nfet"]["instances"], leg["nfet"]["fingers"], leg["nfet"]["w_total_um"]) == (8, 288, 8064.0)
    assert leg["nfet"]["rw_worst_corner"] == leg["pfet"]["rw_worst_corner"] == "ss_hot"
    assert sizing["finger"]["reason"] == "tap_distance"

    predicted = sizing["predicted"]
    for key in ("ron_high_ohm", "ron_low_ohm", "path_res_ohm", "path_res_wired_ohm"):
        assert set(predicted[key]) == {"tt", "ss_hot", "ff_cold"}
    assert predicted["path_res_ohm"]["ss_hot"] == pytest.approx(3021 / 8064 + 9072 / 14112, abs=1e-6)
    assert max(predicted["path_res_ohm"].values()) <= 1.05
    assert max(predicted["path_res_wired_ohm"].values()) <= 1.40
    assert predicted["ron_high_ohm"]["ff_cold"] == pytest.approx(5331 / 14112, abs=1e-6)

    budgets = sizing["budgets"]
    assert budgets["irms_ma"] == pytest.approx(55.90, abs=0.01)
    assert budgets["sine_limit_mw"] == pytest.approx(155.26, abs=0.01)
    assert budgets["loss_budget_limit_mw"] == pytest.approx(25.0)
    assert budgets["conduction_wired_mw"] + budgets["switching_mw"] < budgets["loss_budget_target_mw"]
    assert sizing["wiring_k"]["met1"] == pytest.approx(factors["met1"].k, abs=1e-4)
    assert sizing["wiring_k_magic"]["metal3"] == pytest.approx(factors["met3"].k, abs=1e-4)


def test_sizing_taper_has_one_even_count(table, factors):
    taper = size.size(load_design(DESIGN), table, factors, MODELS)["taper"]
    assert taper["parity"] == "even"
    assert taper["high"]["stages"] == taper["low"]["stages"]
    assert taper["high"]["stages"] % 2 == 0
    assert taper["high"]["cload_pf"] > taper["low"]["cload_pf"]


@pytest.mark.parametrize("cin1", [8, 15])
def test_taper_of_the_fitted_loads(tmp_path, table, factors, cin1):
    design = design_with(tmp_path, cin1_ff=cin1)
    taper = size.size(design, table, factors, MODELS)["taper"]
    high, low = taper["high"], taper["low"]
    print(f"Cin1 {cin1} fF: N {high['stages']}, alone {high['stages_alone']} and {low['stages_alone']}")
    assert high["stages"] == low["stages"] == 8
    assert high["stage_input_ff"][0] == pytest.approx(cin1)
    assert high["stage_input_ff"][-1] * high["factor"] == pytest.approx(high["cload_pf"] * 1e3, rel=1e-3)


# Worst corner

@pytest.mark.parametrize("hot, cold, corner", [(3021, 3500, "ff_cold"), (3500, 3021, "ss_hot")])
def test_worst_rw_in_both_orders(table, factors, hot, cold, corner):
    set_figure(table, "nfet_hv", "ss", 125, "rw_ohm_um", hot)
    set_figure(table, "nfet_hv", "ff", -40, "rw_ohm_um", cold)
    leg = size.size(load_design(DESIGN), table, factors, MODELS)["switch_leg"]
    assert leg["nfet"]["rw_worst_corner"] == corner
    assert leg["nfet"]["rw_worst_ohm_um"] == 3500


def test_points_outside_the_locked_corners_are_ignored(table, factors):
    set_figure(table, "pfet_hv", "tt", 125, "rw_ohm_um", 50000)
    set_figure(table, "pfet_hv", "ss", -40, "rw_ohm_um", 50000)
    leg = size.size(load_design(DESIGN), table, factors, MODELS)["switch_leg"]
    assert leg["pfet"]["rw_worst_ohm_um"] == 9072


def test_worst_helper_in_both_orders():
    assert size.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert size.worst({"a": 2.0, "b": 1.0}) == ("a", 2.0)


def test_missing_corner_row_fails(table, factors):
    table = table[~((table["role"] == "nfet_hv") & (table["corner"] == "ff") & (table["temp_c"] == -40))]
    table.attrs["path"] = "sample"
    with pytest.raises(DesignError, match=r"nfet_hv ff -40"):
        size.size(load_design(DESIGN), table, factors, MODELS)


def test_fit_at_another_drive_fails(table, factors):
    set_figure(table, "pfet_hv", "tt", 27, "vdrive_v", 5.0)
    with pytest.raises(DesignError, match=r"pfet_hv is fitted at 5 V"):
        size.size(load_design(DESIGN), table, factors, MODELS)


# Finger width and count

@pytest.mark.parametrize("bounds, reason", [
    ({"tap_distance": 28.0, "gate_rc": 46.0, "models": 1010.0}, "tap_distance"),
    ({"tap_distance": 28.0, "gate_rc": 27.999, "models": 1010.0}, "gate_rc"),
    ({"tap_distance": 28.0, "gate_rc": 46.0, "models": 20.0}, "models"),
])
def test_finger_takes_the_tightest_bound(bounds, reason):
    width, chosen = size.choose_finger(bounds)
    assert chosen == reason
    assert width <= min(bounds.values())
    assert width > min(bounds.values()) - size.FINGER_GRID_UM


def test_finger_bounds_from_design(tmp_path):
    design = design_with(tmp_path, tap_distance_um=10, ring_clearance_um=0.5)
    bounds = size.finger_limits(design, 55.0, 1.6e-15, 140e-12, 1010.0)
    assert bounds["tap_distance"] == pytest.approx(19.0)
    assert bounds["gate_rc"] == pytest.approx(math.sqrt(3 * 0.5 * 140e-12 / (55.0 * 1.6e-15)))
    assert bounds["models"] == 1010.0


def test_instance_counts_stay_within_the_budget():
    nfet, pfet = size.instance_counts(3021, 9072, 1.05, 28.0, 36)
    assert (nfet, pfet) == (8, 14)
    assert 3021 / (nfet * 1008) + 9072 / (pfet * 1008) <= 1.05


def test_instance_counts_just_past_the_budget():
    at = 3021 / (8 * 1008) + 9072 / (14 * 1008)
    assert size.instance_counts(3021, 9072, at, 28.0, 36) == (8, 14)
    nfet, pfet = size.instance_counts(3021, 9072, at - 1e-4, 28.0, 36)
    assert nfet + pfet > 22
    assert 3021 / (nfet * 1008) + 9072 / (pfet * 1008) <= at - 1e-4


def test_instance_counts_follow_the_larger_rw():
    nfet, pfet = size.instance_counts(9072, 3021, 1.05, 28.0, 36)
    assert (nfet, pfet) == (14, 8)


# Model bins

def test_model_width_limit_of_the_kit():
    kit = get_kit("sky130")
    model_file = kit.model_dir / "continuous" / "models_fet.spice"
    for role in ("nfet_hv", "pfet_hv"):
        assert size.model_width_limit(model_file, kit.devices[role].model, 0.5) >= 100


def test_model_width_limit_outside_the_bins():
    kit = get_kit("sky130")
    model_file = kit.model_dir / "continuous" / "models_fet.spice"
    with pytest.raises(KitError, match="L = 0.2 um"):
        size.model_width_limit(model_file, kit.devices["nfet_hv"].model, 0.2)
    with pytest.raises(KitError, match="no binned models found for nokit_fet"):
        size.model_width_limit(model_file, "nokit_fet", 0.5)


def test_model_bins_of_a_small_file(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(".subckt dev d g s b\n.model dev.1 nmos\n+ lmin = 5e-7 lmax = 6e-7 wmin = 1e-6\n"
                    "+ wmax = 4e-5\n.model dev.2 nmos\n+ lmin = 5e-7 lmax = 6e-7 wmin = 4e-5 wmax = 7e-5\n"
                    ".ends\n")
    assert size.model_width_limit(path, "dev", 0.5) == pytest.approx(70.0)
    with pytest.raises(KitError, match="cannot read"):
        size.model_width_limit(tmp_path / "absent.spice", "dev", 0.5)


# The verb

def test_size_verb_writes_the_sizing(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    assert cli(["size", str(DESIGN), "--fit", str(SAMPLE), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "finger width bound" in printed and "tap_distance" in printed
    content = json.loads(out.read_text())
    assert list(content)[0] == "generated_by"
    assert content["generated_by"].startswith("bridgesizer size ")
    assert content["kit"] == "sky130"
    assert not Path(content["design"]).is_absolute()
    assert Path(content["design"]).resolve() == DESIGN.resolve()
    assert not Path(content["fit"]["path"]).is_absolute()
    assert content["switch_leg"]["nfet"]["fingers"] == 288
    assert list(tmp_path.iterdir()) == [out]


def test_size_verb_with_a_missing_fit_writes_nothing(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    assert cli(["size", str(DESIGN), "--fit", str(tmp_path / "absent.csv"), "--out", str(out)]) == 2
    assert "absent.csv does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_size_verb_with_a_garbled_fit(tmp_path, capsys):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(SAMPLE.read_text().replace(",3021,", ",three thousand,"))
    assert cli(["size", str(DESIGN), "--fit", str(garbled), "--out", str(tmp_path / "s.json")]) == 2
    assert "garbled.csv" in capsys.readouterr().err


def test_size_verb_refuses_unknown_kit(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    assert cli(["size", str(design), "--fit", str(SAMPLE), "--out", str(tmp_path / "s.json")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_equations_used_for_the_widths(table, factors):
    sizing = size.size(load_design(DESIGN), table, factors, MODELS)
    wn, wp = equations.split_widths(3021, 9072, 1.05)
    assert sizing["switch_leg"]["nfet"]["w_ideal_um"] == pytest.approx(wn, abs=0.1)
    assert sizing["switch_leg"]["pfet"]["w_ideal_um"] == pytest.approx(wp, abs=0.1)


# The planted fault

def test_low_side_quarter_patch_cuts_the_nfet_fingers(tmp_path, table, factors):
    import importlib.util
    import shutil
    import subprocess

    from bridgesizer.kits import require_tool

    root = Path(__file__).parents[1]
    (tmp_path / "bridgesizer").mkdir()
    shutil.copy(root / "bridgesizer" / "size.py", tmp_path / "bridgesizer" / "size.py")
    patch = root / "tests" / "faults" / "low_side_quarter.patch"
    assert patch.read_text().startswith("# Deliberate test bug")
    result = subprocess.run([require_tool("patch"), "-p1", "--batch", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout

    spec = importlib.util.spec_from_file_location("patched_size", tmp_path / "bridgesizer" / "size.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    clean = size.size(load_design(DESIGN), table, factors, MODELS)["switch_leg"]
    faulty = patched.size(load_design(DESIGN), table, factors, MODELS)["switch_leg"]
    assert faulty["nfet"]["fingers"] * 4 == clean["nfet"]["fingers"]
    assert faulty["pfet"] == clean["pfet"]


# Width from the specification's inputs

REPO = Path(__file__).parents[1]


def test_specification_inputs_give_the_committed_sizes(factors):
    committed = json.loads((REPO / "data" / "sky130" / "sizing.json").read_text())
    table = fit.load_fit(REPO / "data" / "sky130" / "device_fit.csv")
    sizing = size.size(load_design(REPO / "designs" / "sky130.toml"), table, factors, MODELS)
    print(f"sizing: {sizing['width']['binds']} row binds at {sizing['width']['drawn_um']} um")
    for kind in ("nfet", "pfet"):
        for key in ("instances", "nf", "finger_w_um", "w_total_um"):
            assert sizing["switch_leg"][kind][key] == committed["switch_leg"][kind][key]
    assert sizing["width"]["binds"] == "path"
    assert sizing["width"]["device_budget_ohm"] == pytest.approx(1.05)
    assert sizing["budgets"]["efficiency_pct"] >= 93


def test_specification_inputs_give_the_committed_gate_drive(factors):
    committed = json.loads((REPO / "data" / "sky130" / "sizing.json").read_text())["gate_drive"]
    table = fit.load_fit(REPO / "data" / "sky130" / "device_fit.csv")
    sizing = size.size(load_design(REPO / "designs" / "sky130.toml"), table, factors, MODELS)
    drive = json.loads(json.dumps(sizing["gate_drive"]))
    print(f"sizing: gate drive of {', '.join(name for name in drive if name not in ('basis', 'predicted'))}")
    assert list(drive) == list(committed)
    for name in committed:
        assert drive[name] == committed[name], name


def test_heavier_load_widens_the_switches(tmp_path, table, factors):
    design = design_with(tmp_path, power_mw=200, load_ohm=16)
    sizing = size.size(design, table, factors, MODELS)
    plain = size.size(load_design(DESIGN), table, factors, MODELS)
    width, budgets = sizing["width"], sizing["budgets"]
    print(f"16 ohm, 200 mW: {width['binds']} binds, {width['drawn_um']} um, {budgets['efficiency_pct']}%")
    assert width["binds"] == "efficiency"
    assert width["drawn_um"] > plain["width"]["drawn_um"] * 1.2
    assert width["device_budget_ohm"] < 1.05
    assert 93 <= budgets["efficiency_pct"] < 93.5

    # The efficiency row's low edge meets 93% and a width just under it does not
    model = size.loss_model(design, table, design.limits.corners)
    assert model.at_total(width["chosen_um"]).efficiency == pytest.approx(0.93, abs=1e-6)
    assert model.at_total(width["chosen_um"] * 0.99).efficiency < 0.93


def test_low_power_stops_naming_both_rows(tmp_path, table, factors):
    design = design_with(tmp_path, power_mw=1, efficiency_target_pct=80)
    with pytest.raises(DesignError) as error:
        size.size(design, table, factors, MODELS)
    text = str(error.value)
    print(f"1 mW into 32 ohm: {text}")
    assert "the path row needs at least 21.49 mm" in text
    assert "the efficiency row (80% at 1 mW into 32 ohm) holds only from" in text
    assert re.search(r"best predicted efficiency is 8\d\.\d% at \d+\.\d\d mm", text)


def low_power_design(tmp_path):
    """1 mW into 32 ohm with an 80% target, beside a copy of the limits."""
    design = tmp_path / "design.toml"
    design.write_text(re.sub(r"^power_mw = .*$", "power_mw = 1", DESIGN.read_text(), flags=re.M)
                      .replace("efficiency_target_pct = 93", "efficiency_target_pct = 80"))
    (tmp_path / "design_limits_sky130.toml").write_text((CASES / "design_limits_sky130.toml").read_text())
    return design


def test_low_power_writes_no_sizing(tmp_path, capsys):
    design = low_power_design(tmp_path)
    out = tmp_path / "sizing.json"
    assert cli(["size", str(design), "--fit", str(SAMPLE), "--out", str(out)]) == 2
    assert "the path row needs" in capsys.readouterr().err
    assert not out.exists()


def test_unreachable_efficiency_names_the_best(tmp_path, table, factors):
    design = design_with(tmp_path, power_mw=1, efficiency_target_pct=99)
    with pytest.raises(DesignError, match=r"efficiency row \(99% .*\) is met at no width: the best predicted"):
        size.size(design, table, factors, MODELS)


BEST = size.Point({"nfet": 3000.0, "pfet": 5000.0}, 1.0, 0.0, 0.0, 0.0, 0.95, ())
DESCRIBE = {"path": "the path row needs at least X", "efficiency": "Y"}


@pytest.mark.parametrize("path_um, low_um, high_um, chosen, binds", [
    (20000.0, 12000.0, 400000.0, 20000.0, "path"),
    (12000.0, 20000.0, 400000.0, 20000.0, "efficiency"),
    (20000.0, None, None, 20000.0, "path"),
    (20000.0, 20000.0, 20000.0, 20000.0, "path"),
])
def test_choose_width_picks_the_binding_row(path_um, low_um, high_um, chosen, binds):
    assert size.choose_width(path_um, low_um, high_um, BEST, 0.93, DESCRIBE) == (chosen, binds)


def test_choose_width_just_past_the_efficiency_range():
    with pytest.raises(DesignError, match=r"holds only from 12.00 to 20.00 mm"):
        size.choose_width(20000.1, 12000.0, 20000.0, BEST, 0.93, DESCRIBE)


def test_device_figures_at_a_corner_and_at_the_worst(table):
    model = size.loss_model(load_design(DESIGN), table, load_design(DESIGN).limits.corners)
    widths = {"nfet": 8064.0, "pfet": 14112.0}
    assert model.device_ohm(widths, "tt") == pytest.approx(2156 / 8064 + 6882 / 14112, rel=1e-3)
    assert model.device_ohm(widths) == pytest.approx(3021 / 8064 + 9072 / 14112, rel=1e-3)
    share = model.widths(1000.0)
    assert share["nfet"] / share["pfet"] == pytest.approx(math.sqrt(3021 / 9072), rel=1e-3)


def test_predicted_conduction_against_the_schematic_ron(tmp_path, factors):
    """Irms^2 times the ron bench's schematic path at tt, from ngspice, against the sweep's loss."""
    from bridgesizer import spice, wirecorner

    table = fit.load_fit(REPO / "data" / "sky130" / "device_fit.csv")
    design = load_design(REPO / "designs" / "sky130.toml")
    leg = json.loads((REPO / "data" / "sky130" / "sizing.json").read_text())["switch_leg"]
    widths = {kind: leg[kind]["w_total_um"] for kind in ("nfet", "pfet")}
    model = size.loss_model(design, table, design.limits.corners)
    predicted = model.conduction_w(widths, "tt", wired=False)

    # Run the ron bench on the schematic netlist at tt
    kit = get_kit("sky130")
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"pvdd": 3.3}}
    deck = REPO / "benches" / "sky130" / "ron_switches.sp"
    body = wirecorner.deck_body(deck.read_text(), ["switch_leg"], deck)
    text = wirecorner.corner_deck("* ron bench, schematic", kit, corner,
                                  REPO / "cells" / "sky130" / "switch_leg.spice", body, "klu")
    print("size: ron bench on the schematic netlist at tt")
    paths = spice.run(text, tmp_path, "ron_tt", ("path_res_ohm",))["path_res_ohm"]
    simulated = equations.irms(design.power_w, design.load_ohm) ** 2 * max(paths)
    print(f"size: conduction {predicted * 1e3:.4f} mW predicted, {simulated * 1e3:.4f} mW from ngspice")
    assert predicted == pytest.approx(simulated, rel=0.03)


# The sweep

def test_sweep_marks_the_design_point(tmp_path, capsys):
    out = tmp_path / "sweep.csv"
    assert cli(["sweep", str(DESIGN), "--fit", str(SAMPLE), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "design" in printed and "path row least" in printed
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by `bridgesizer sweep ")
    rows = list(csv.DictReader(lines[1:]))
    marked = [row for row in rows if row["mark"] == "design"]
    assert len(marked) == 1 and float(marked[0]["total_mm"]) == pytest.approx(22.176)
    assert float(marked[0]["area_mm2"]) == pytest.approx(22176 * 1.597 / 1e6, abs=1e-4)
    totals = [float(row["total_mm"]) for row in rows]
    assert totals == sorted(totals) and len(rows) >= 25


def test_sweep_without_a_design_point(tmp_path, capsys):
    design = low_power_design(tmp_path)
    out = tmp_path / "sweep.csv"
    assert cli(["sweep", str(design), "--fit", str(SAMPLE), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "sweep: no design point: the path row needs" in printed
    assert ",design" not in out.read_text()


def test_sweep_of_a_garbled_design_fails(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text().replace("efficiency_target_pct = 93", "efficiency_target_pct = \"high\""))
    assert cli(["sweep", str(design), "--fit", str(SAMPLE), "--out", str(tmp_path / "s.csv")]) == 2
    assert "output.efficiency_target_pct must be a number" in capsys.readouterr().err
    assert not (tmp_path / "s.csv").exists()
