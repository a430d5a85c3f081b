"""The wire-corner path resistance"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from bridgesizer import wirecorner
from bridgesizer.errors import DesignError, KitError, SimulationError
from bridgesizer.kits import get_kit

CASES = Path(__file__).parent / "cases"
K = {"met1": 1.5, "met3": 1.6, "li1": 1.3, "mcon": 2.1, "via": 2.9}
PORTS = ["GH", "GL", "OUT", "PVDD", "VSS"]


def scaled_lines(name="wirecorner_extract.tech"):
    text, rows = wirecorner.scale_tech((CASES / name).read_text(), K, name)
    return text.splitlines(), {row.types: row for row in rows}


# scaling of the tech file

def test_known_layer_takes_its_k():
    print("met1 and mcon lines take their own k")
    lines, rows = scaled_lines()
    assert rows["(allm1)/metal1"].scaled == math.ceil(125 * 1.5)
    assert rows["(allm3)/metal3"].scaled == math.ceil(47 * 1.6)
    assert rows["mcon"].scaled == math.ceil(9300 * 2.1)
    assert any(line.split()[:3] == ["resist", "(allm1)/metal1", "188"] for line in lines)


def test_layer_without_k_takes_the_largest():
    print("a layer with no k and a class of no known layer take the largest k")
    _, rows = scaled_lines()
    assert rows["ndc,nsc"].layer == "licon_n"
    assert rows["ndc,nsc"].k == max(K.values())
    assert rows["(allfoo)/metal9"].layer == "unknown"
    assert rows["(allfoo)/metal9"].scaled == math.ceil(100 * max(K.values()))


def test_resistor_bodies_and_other_sections_stay():
    print("resistor bodies, non-electrical types and other sections are left alone")
    lines, rows = scaled_lines()
    assert "mvndiffres/active" not in rows
    assert any(line.split() == ["resist", "mvndiffres/active", "114000", "0.5"] for line in lines)
    assert any(line.split() == ["resist", "blocktypes", "None"] for line in lines)
    assert " mcon li m1" in lines


def test_scaled_values_are_whole_milliohms():
    print("Magic reads whole milliohms only")
    lines, _ = scaled_lines()
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0] in ("resist", "contact") and words[2] != "None":
            assert "." not in words[2], line


def test_garbled_resistance_fails():
    print("a resistance that is not a number stops the scaling")
    with pytest.raises(KitError, match="forty-seven"):
        scaled_lines("wirecorner_garbled.tech")


def test_no_extract_section_fails():
    with pytest.raises(KitError, match="no resist or contact"):
        wirecorner.scale_tech("tech\n sky130A\nend\n", K)


# netlists

def test_netlist_counts():
    netlist = wirecorner.read_netlist(CASES / "wirecorner_typical.spice", "switch_leg")
    assert (netlist.devices, netlist.resistors, netlist.capacitors) == (2, 5, 1)
    assert netlist.ports == PORTS


def test_garbled_resistor_line_fails():
    print("a resistor line without a value fails")
    with pytest.raises(DesignError, match="R2 OUT.n0 OUT.t1"):
        wirecorner.read_netlist(CASES / "wirecorner_garbled.spice", "switch_leg")
    with pytest.raises(DesignError, match="R2 OUT.n0 OUT.t1"):
        wirecorner.resistors(CASES / "wirecorner_garbled.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        wirecorner.read_netlist(tmp_path / "switch_leg.spice", "switch_leg")


def test_port_resistance():
    table = wirecorner.resistors(CASES / "wirecorner_typical.spice")
    ohms = wirecorner.port_resistance(table, PORTS)
    assert ohms["OUT"] == pytest.approx(9.0)
    assert ohms["PVDD"] == pytest.approx(20.0)
    assert "GH" not in ohms


def test_scaled_network_within_k():
    print("every port network of the scaled extraction lies within the smallest and largest k")
    _, ratios = wirecorner.check_scaling(CASES / "wirecorner_typical.spice", CASES / "wirecorner_scaled.spice",
                                         PORTS, list(K.values()))
    assert ratios["OUT"] == pytest.approx((6 + 29 * 15.2 / 44.2) / 9)
    assert ratios["VSS"] == pytest.approx(2.9)


def test_scaled_network_that_lost_its_metal_fails():
    print("a scaled network below the smallest k fails")
    with pytest.raises(SimulationError, match="OUT"):
        wirecorner.check_scaling(CASES / "wirecorner_typical.spice", CASES / "wirecorner_lost.spice",
                                 PORTS, list(K.values()))


# judgement

def test_limit_holds_at_the_limit():
    assert wirecorner.judge([1.5], 1.5)[2]


def test_just_past_the_limit_fails():
    worst, margin, passed = wirecorner.judge([1.5001], 1.5)
    assert not passed
    assert margin == pytest.approx(-0.0001)


@pytest.mark.parametrize("paths", [[1.2, 1.45], [1.45, 1.2]])
def test_worst_path_in_either_order(paths):
    worst, margin, passed = wirecorner.judge(paths, 1.5)
    assert worst == 1.45 and margin == pytest.approx(0.05) and passed


@pytest.mark.parametrize("paths", [[1.2, 1.6], [1.6, 1.2]])
def test_one_bad_path_fails_in_either_order(paths):
    assert not wirecorner.judge(paths, 1.5)[2]


@pytest.mark.parametrize("paths", [[], [float("nan")], [1.2, float("inf")]])
def test_no_figure_is_never_a_pass(paths):
    with pytest.raises(SimulationError):
        wirecorner.judge(paths, 1.5)


def test_agreement_with_signoff():
    print("the own extraction must agree with signoff's within 3%")
    assert wirecorner.agreement([1.029, 1.0], [1.0, 1.0])[1]
    assert not wirecorner.agreement([1.0, 1.031], [1.0, 1.0])[1]
    assert not wirecorner.agreement([1.031, 1.0], [1.0, 1.0])[1]
    assert wirecorner.agreement([0.96, 1.01], [1.0, 1.0])[0] == pytest.approx(-0.04)
    with pytest.raises(SimulationError):
        wirecorner.agreement([1.0], [1.0, 1.0])


# decks

def test_high_corner_swaps_the_passives():
    lines = wirecorner.model_lines(get_kit("sky130"), {"process": "ss", "res": "high", "cap": "high"})
    text = "\n".join(lines)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert "_nom" not in text and "typical" not in text


def test_typical_corner_uses_the_library_section():
    assert wirecorner.model_lines(get_kit("sky130"), {"process": "tt"})[0].endswith(" tt")


def test_deck_body_drops_models_and_cells():
    deck = ("* title\n.lib models.lib tt\n.include cell.spice\n.temp 27\n"
            ".subckt switch_leg GH GL OUT PVDD VSS\nR1 OUT VSS 1\n.ends\nxa a b c d e switch_leg\n.end\n")
    body = wirecorner.deck_body(deck, ["switch_leg"], "deck")
    assert body == ["xa a b c d e switch_leg", ".end"]


# signoff's figure

def values_copy(tmp_path, text=None, name="values.csv"):
    path = tmp_path / name
    path.write_text(text if text is not None else (CASES / "wirecorner_values.csv").read_text())
    return path


def test_signoff_value_at_tt(tmp_path):
    print("signoff's tt figure is read from its values")
    assert wirecorner.signoff_value(CASES / "wirecorner_values.csv", "path_resistance", "tt") == 0.957959
    assert wirecorner.signoff_value(CASES / "wirecorner_values.csv", "path_resistance", "ss_hot") == 1.22316


def test_missing_values_fail(tmp_path):
    print("a missing values file fails and says what to run")
    with pytest.raises(DesignError, match="do not exist: run signoff run"):
        wirecorner.signoff_value(tmp_path / "values.csv", "path_resistance", "tt")


def test_garbled_values_line_fails():
    print("a line with the wrong number of fields fails with its line number")
    with pytest.raises(DesignError, match="line 2: cannot read"):
        wirecorner.signoff_value(CASES / "wirecorner_values_garbled.csv", "path_resistance", "tt")


@pytest.mark.parametrize("old, new, message", [
    ("path_resistance,tt,", "path_resistance,typical,", "no line for path_resistance at tt"),
    ("0.957959", "nan", "not a positive number"),
    ("0.957959", "-0.957959", "not a positive number"),
    ("0.957959", "", "not a positive number"),
    ("0.957959", "0.96 ohm", "not a positive number"),
    ("0.957959,ohm", "0.957959,mohm", "not ohm"),
    ("0.957959,ohm,layout", "0.957959,ohm,schematic", "schematic netlist, not the extracted layout"),
    ("row,where,value,unit,netlist", "row,corner,value,unit,netlist", "header"),
])
def test_bad_tt_line_fails(tmp_path, old, new, message):
    text = (CASES / "wirecorner_values.csv").read_text().replace(old, new, 1)
    with pytest.raises(DesignError, match=message):
        wirecorner.signoff_value(values_copy(tmp_path, text), "path_resistance", "tt")


def test_two_lines_for_tt_fail(tmp_path):
    print("two tt lines of the row are ambiguous, whichever value comes first")
    good = (CASES / "wirecorner_values.csv").read_text()
    for extra in ("path_resistance,tt,0.9,ohm,layout\n", "path_resistance,tt,1.1,ohm,layout\n"):
        with pytest.raises(DesignError, match="2 lines for path_resistance at tt"):
            wirecorner.signoff_value(values_copy(tmp_path, good + extra), "path_resistance", "tt")


def test_empty_values_fail(tmp_path):
    with pytest.raises(DesignError, match="header"):
        wirecorner.signoff_value(values_copy(tmp_path, ""), "path_resistance", "tt")


def test_values_older_than_the_layout_fail(tmp_path):
    print("values from a run before the layout was built do not stand for it")
    values = values_copy(tmp_path)
    layout = tmp_path / "switch_leg.gds"
    layout.write_bytes(b"")
    os.utime(values, (1_000_000, 1_000_000))
    with pytest.raises(DesignError, match="older than"):
        wirecorner.signoff_value(values, "path_resistance", "tt", layout)
    os.utime(layout, (999_999, 999_999))
    assert wirecorner.signoff_value(values, "path_resistance", "tt", layout) == 0.957959


def test_values_folder_follows_the_configuration_name():
    assert wirecorner.signoff_values_path({}, "signoff/hbridge_sky130.toml") == \
        Path("build/signoff/hbridge_sky130/spec/values.csv")
    assert wirecorner.signoff_values_path({"name": "leg"}, "signoff/hbridge_sky130.toml") == \
        Path("build/signoff/leg/spec/values.csv")
    with pytest.raises(DesignError, match="variable"):
        wirecorner.signoff_values_path({"name": "leg-$variant"}, "x.toml")


# reduction

def test_reduced_networks_keep_their_resistance(tmp_path):
    print("the reduced copy of an extraction holds every port network of the whole one")
    source = tmp_path / "switch_leg.spice"
    source.write_text((CASES / "wirecorner_typical.spice").read_text())
    counts = wirecorner.reduce_extraction(source)
    assert counts.target == tmp_path / "switch_leg_reduced.spice"
    expected = wirecorner.port_resistance(wirecorner.resistors(source), PORTS)
    assert wirecorner.check_reduction(expected, counts.target, PORTS) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("factor, passes", [(1 + 0.9e-6, True), (1 - 0.9e-6, True),
                                            (1 + 1.1e-6, False), (1 - 1.1e-6, False)])
def test_reduction_just_past_its_tolerance_fails(factor, passes):
    expected = {port: value * factor for port, value in
                wirecorner.port_resistance(wirecorner.resistors(CASES / "wirecorner_typical.spice"), PORTS).items()}
    if passes:
        wirecorner.check_reduction(expected, CASES / "wirecorner_typical.spice", PORTS)
    else:
        with pytest.raises(SimulationError, match="after the reduction"):
            wirecorner.check_reduction(expected, CASES / "wirecorner_typical.spice", PORTS)


def test_reduction_that_loses_a_network_fails():
    with pytest.raises(SimulationError, match="GH lost its resistor network"):
        wirecorner.check_reduction({"GH": 1.0}, CASES / "wirecorner_typical.spice", PORTS)


@pytest.mark.parametrize("own", [[0.96, 0.98], [0.98, 0.96]])
def test_worst_own_path_against_signoff_in_either_order(own):
    print("the worst own path is held to signoff's worst, whichever path it is")
    difference, agrees = wirecorner.worst_agreement(own, 1.0)
    assert difference == pytest.approx(-0.02) and agrees
    assert not wirecorner.worst_agreement([own[0], 1.031], 1.0)[1]
    assert not wirecorner.worst_agreement([1.031, own[0]], 1.0)[1]
    with pytest.raises(SimulationError):
        wirecorner.worst_agreement([], 1.0)


def test_unreduced_comparison_at_a_tenth_of_a_percent():
    print("the reduced and the whole scaled network must agree within 0.1%, in either order")
    tolerance = wirecorner.UNREDUCED_TOLERANCE
    assert wirecorner.agreement([1.0009, 1.0], [1.0, 1.0], tolerance)[1]
    assert not wirecorner.agreement([1.0011, 1.0], [1.0, 1.0], tolerance)[1]
    assert not wirecorner.agreement([1.0, 1.0011], [1.0, 1.0], tolerance)[1]
    assert not wirecorner.agreement([1.0, 0.9989], [1.0, 1.0], tolerance)[1]


def test_clock_counts_children(capsys):
    print("the CPU time of a phase includes the processes it waited for")
    clock = wirecorner.Clock()
    subprocess.run([sys.executable, "-c", "sum(range(20_000_000))"], check=True)
    clock.lap("child")
    name, wall, cpu = clock.phases[0]
    assert name == "child" and cpu > 0.1 and wall > 0
    clock.report()
    assert "core-minutes" in capsys.readouterr().out


def test_magic_stage_times(tmp_path):
    log = tmp_path / "magic.log"
    log.write_text("extract_rc: start done at 0.25 s\nextract_rc: gds_read done at 1.5 s\n"
                   "other\nextract_rc: extresist done at 17.5 s\n")
    assert wirecorner.magic_stages(log) == {"gds_read": 1.25, "extresist": 16.0}
    assert wirecorner.magic_stages(tmp_path / "none.log") == {}


# the command

CONFIG = (
    'kit = "sky130"\n[library]\ncells = ["switch_leg"]\nlayout = "build/sky130/gds/{cell}.gds"\n'
    '[[cell]]\nname = "switch_leg"\nports = "GH GL OUT PVDD VSS"\n'
    '[[bench]]\nname = "ron"\ndeck = "ron.sp"\n'
    '[[spec]]\nname = "path_resistance"\nfigure = "ron.path_res_ohm"\nmax = 1.5\n'
    '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
    '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\nres = "high"\ncap = "high"\n')


def command_folder(tmp_path, monkeypatch):
    (tmp_path / "build/sky130/gds").mkdir(parents=True)
    (tmp_path / "build/sky130/gds/switch_leg.gds").write_bytes(b"")
    (tmp_path / "ron.sp").write_text("* ron\n.end\n")
    (tmp_path / "ron_switches.sp").write_text("* ron_switches\n.end\n")
    (tmp_path / "hbridge.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)


def test_missing_extracted_netlist_fails(tmp_path, monkeypatch, capsys):
    print("a missing netlist of signoff extract stops the command with a non-zero exit")
    command_folder(tmp_path, monkeypatch)
    assert wirecorner.main(["--config", "hbridge.toml", "--signoff-netlist", "build/extracted/switch_leg.spice"]) != 0
    assert "build/extracted/switch_leg.spice does not exist" in capsys.readouterr().err


def test_missing_signoff_values_fail(tmp_path, monkeypatch, capsys):
    print("without a signoff run the command stops before it extracts anything")
    command_folder(tmp_path, monkeypatch)
    assert wirecorner.main(["--config", "hbridge.toml"]) == 2
    error = capsys.readouterr().err
    assert "build/signoff/hbridge/spec/values.csv do not exist" in error
    assert not (tmp_path / "build/wirecorner").exists()


def test_garbled_signoff_values_fail(tmp_path, monkeypatch, capsys):
    command_folder(tmp_path, monkeypatch)
    values = tmp_path / "build/signoff/hbridge/spec/values.csv"
    values.parent.mkdir(parents=True)
    values.write_text((CASES / "wirecorner_values_garbled.csv").read_text())
    assert wirecorner.main(["--config", "hbridge.toml"]) == 2
    assert "line 2: cannot read" in capsys.readouterr().err


def test_switches_deck_sits_next_to_the_bench_deck():
    deck = wirecorner.switches_deck("build/sky130/benches/ron.sp", "ron")
    assert deck == Path("build/sky130/benches/ron_switches.sp")


def test_missing_switches_deck_fails(tmp_path, monkeypatch, capsys):
    print("the wire corner refuses to run without the deck on the pair of switch legs")
    command_folder(tmp_path, monkeypatch)
    (tmp_path / "ron_switches.sp").unlink()
    assert wirecorner.main(["--config", "hbridge.toml"]) == 2
    assert "bench deck ron_switches.sp does not exist" in capsys.readouterr().err


def test_deck_option_names_the_deck(tmp_path, monkeypatch, capsys):
    command_folder(tmp_path, monkeypatch)
    assert wirecorner.main(["--config", "hbridge.toml", "--deck", "other.sp"]) == 2
    assert "bench deck other.sp does not exist" in capsys.readouterr().err
