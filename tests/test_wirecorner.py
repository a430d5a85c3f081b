"""The wire-corner path resistance"""

import math
import os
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


# the command

def test_missing_extracted_netlist_fails(tmp_path, monkeypatch, capsys):
    print("a missing extracted netlist stops the command with a non-zero exit")
    (tmp_path / "build/sky130/gds").mkdir(parents=True)
    (tmp_path / "build/sky130/gds/switch_leg.gds").write_bytes(b"")
    (tmp_path / "ron.sp").write_text("* ron\n.end\n")
    (tmp_path / "hbridge.toml").write_text(
        'kit = "sky130"\n[library]\ncells = ["switch_leg"]\nlayout = "build/sky130/gds/{cell}.gds"\n'
        '[[cell]]\nname = "switch_leg"\nports = "GH GL OUT PVDD VSS"\n'
        '[[bench]]\nname = "ron"\ndeck = "ron.sp"\n'
        '[[spec]]\nname = "path_resistance"\nfigure = "ron.path_res_ohm"\nmax = 1.5\n'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
        '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\nres = "high"\ncap = "high"\n')
    monkeypatch.chdir(tmp_path)
    assert wirecorner.main(["--config", "hbridge.toml"]) != 0
    assert "build/extracted/switch_leg.spice does not exist" in capsys.readouterr().err
