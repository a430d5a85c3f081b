"""Drawn wiring ledger of switch_leg"""

import dataclasses
import json

import pytest

from bridgesizer.errors import BridgeError
from bridgesizer.kits import get_kit
from bridgesizer.layout import ledger, switch_leg

SIZING = {
    "switch_leg": {
        "pfet": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "l_um": 0.5, "finger_w_um": 5.0, "nf": 4, "instances": 2},
        "nfet": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "l_um": 0.5, "finger_w_um": 5.0, "nf": 4, "instances": 3},
    }
}
KINDS = ["diff_p", "licon_p", "li1", "mcon", "via", "met1+met2", "via2", "met3", "via3", "met4+met5", "via4"]


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn_wiring")
    print("ledger: drawing a small switch_leg with its ledger")
    path = folder / "wiring" / "switch_leg.json"
    switch_leg.build_switch_leg(SIZING, folder / "gds", folder / "work", ledger_path=path,
                                generated_by="bridgesizer build tests/small.toml")
    return folder, json.loads(path.read_text())


def element(content, side, layer, pin=None, name=None):
    found = [item for item in content["elements"] if item["side"] == side and item["layer"] == layer
             and (pin is None or item["branch"].startswith(f"{pin} pin"))
             and (name is None or name in item["name"])]
    assert len(found) == 1, f"{side} {layer} {pin} {name}: {len(found)} elements"
    return found[0]


# Distributed current

def test_strip_collected_at_one_end_counts_a_third():
    assert ledger.strip_integral((0, 9), (9, 10)) == pytest.approx(3.0)
    assert ledger.strip_integral((0, 9), (-1, 0)) == pytest.approx(3.0)


def test_strip_collected_in_the_middle_counts_a_twelfth():
    # Each half carries half the current over half the length
    assert ledger.strip_integral((0, 12), (6, 6)) == pytest.approx(12 / 12)
    assert ledger.strip_integral((0, 12), (-1, 13)) == 0


def test_strip_between_collectors_splits_at_the_middle():
    integral, fractions = ledger.shared_strip((0, 20), [(0, 2), (18, 20)])
    assert [fraction for _, fraction in fractions] == pytest.approx([0.5, 0.5])
    # Two stretches of 8 um, each carrying 0.4 of the strip's current at its far end
    assert integral == pytest.approx(2 * 0.4 ** 2 * 8 / 3)
    integral, fractions = ledger.shared_strip((0, 20), [(18, 20), (0, 2)])
    assert [fraction for _, fraction in fractions] == pytest.approx([0.5, 0.5])


def test_strip_without_feed_fails():
    with pytest.raises(ValueError, match="empty feed"):
        ledger.strip_integral((3, 3), (0, 1))


# Kit values

def test_kit_values_and_units():
    values = ledger.kit_values(get_kit("sky130"))
    print(f"ledger: met1 {values['met1']}, via {values['via']}, licon_p {values['licon_p']}")
    assert values["met1"] == (0.124, "ohm/sq")
    assert values["met3"] == (0.046, "ohm/sq")
    assert values["via"] == (4.5, "ohm/cut")
    assert values["licon_n"] == (182.0, "ohm/cut")
    assert values["licon_p"] == (600.0, "ohm/cut")
    assert values["diff_n"] == (120.0, "ohm/sq")
    assert values["met4+met5"][0] == pytest.approx(1 / (1 / 0.046 + 1 / 0.0275))


# Ledger of the small leg

def test_hand_calculation_of_one_strap(small):
    _, content = small
    strap = element(content, "low", "met3", pin="OUT")
    print(f"ledger: {strap}")

    # The nfet drain strap of each row: 5.04 um long, 2.3 um wide, 0.046 ohm/sq
    length, width, sheet = 5.04, 2.3, 0.046
    squares = length / width
    assert strap["length_um"] == pytest.approx(length)
    assert strap["width_um"] == pytest.approx(width)
    assert strap["squares"] == pytest.approx(squares, rel=1e-5)
    assert strap["value"] == sheet
    assert strap["count"] == 3

    # Fed over the 4.54 um row; the via3 array reaches x = 1.37 um, so 3.17 um is carried
    # to its edge, a stretch that counts a third and holds 3.17/4.54 of the strap's current.
    # Each of the three rows carries a third of the side's current.
    feed, stretch = 4.54, 4.54 - 1.37
    one_strap = sheet / width * stretch ** 3 / (3 * feed ** 2)
    hand = 3 * one_strap * (1 / 3) ** 2
    print(f"ledger: strap by hand {hand:.6g} ohm, in the ledger {strap['ohm']:.6g} ohm")
    assert strap["ohm"] == pytest.approx(hand, rel=1e-5)
    assert strap["ohm"] == pytest.approx(sheet * squares * strap["factor"] / strap["count"], rel=1e-5)


def test_ledger_holds_every_element_kind(small):
    _, content = small
    for side, device, pins in (("high", "p", ("PVDD", "OUT")), ("low", "n", ("OUT", "VSS"))):
        for pin in pins:
            layers = [item["layer"] for item in content["elements"]
                      if item["side"] == side and item["branch"].startswith(f"{pin} pin")]
            print(f"ledger: {side} side, {pin} branch: {layers}")
            expected = [kind.replace("_p", f"_{device}") for kind in KINDS] + ["met4+met5"]
            assert sorted(layers) == sorted(expected)
            assert element(content, side, "met4+met5", pin=pin, name=f"{pin} bus to its pin")["count"] == 2


def test_ledger_adds_up(small):
    _, content = small
    for item in content["elements"]:
        units = item["squares"] if item["cuts"] is None else 1 / item["cuts"]
        assert item["ohm"] > 0, item["name"]
        assert item["ohm"] == pytest.approx(item["value"] * units * item["factor"] / item["count"], rel=1e-4)
        assert item["value"] == content["values"][item["layer"]]["value"]
    for side in ("high", "low"):
        total = sum(item["ohm"] for item in content["elements"] if item["side"] == side)
        print(f"ledger: {side} side {total:.6g} ohm")
        assert content["sides"][side]["ohm"] == pytest.approx(total, rel=1e-5)
    assert content["path_ohm"] == pytest.approx(content["sides"]["high"]["ohm"] + content["sides"]["low"]["ohm"],
                                                rel=1e-5)
    assert content["generated_by"] == "bridgesizer build tests/small.toml"
    assert content["switches"]["nfet"]["instances"] == 3


def test_contact_columns_follow_the_generator(small):
    _, content = small
    licon = element(content, "low", "licon_n", pin="VSS")
    diffusion = element(content, "low", "diff_n", pin="VSS")
    print(f"ledger: {licon['cuts']} licon cuts a column, diffusion {diffusion['length_um']} um")
    # Six source columns, two fingers each, so they share evenly
    assert licon["count"] == 6 and licon["factor"] == pytest.approx(1.0)
    assert licon["ohm"] == pytest.approx(182.0 / licon["cuts"] / 6, rel=1e-5)
    # Nine drain columns, the outer ones serving one finger
    drains = element(content, "low", "licon_n", pin="OUT")
    assert drains["count"] == 9
    assert drains["factor"] == pytest.approx(9 * 3 * (2 * 1 + 1 * 4) / 12 ** 2)
    assert diffusion["count"] == 12 and diffusion["width_um"] == 5.0


def test_prediction_follows_the_drawing(small):
    folder, content = small
    sides = {side: switch_leg.read_side(SIZING, side, "test") for side in ("pfet", "nfet")}
    values = ledger.kit_values(get_kit("sky130"))
    _, drawn = switch_leg.build_layout(sides, folder / "work" / "devices", switch_leg.Rules(bus_h=10000))
    narrow = ledger.ledger(drawn, values)
    before = element(content, "low", "met4+met5", pin="VSS", name="VSS bus to its pin")
    after = element(narrow, "low", "met4+met5", pin="VSS", name="VSS bus to its pin")
    print(f"ledger: VSS bus {before['width_um']} um -> {after['width_um']} um, "
          f"{before['ohm']:.4g} -> {after['ohm']:.4g} ohm")
    assert after["width_um"] == 10.0
    assert after["ohm"] == pytest.approx(2 * before["ohm"], rel=1e-5)


def test_drawing_without_via3_fails(small):
    folder, _ = small
    sides = {side: switch_leg.read_side(SIZING, side, "test") for side in ("pfet", "nfet")}
    _, drawn = switch_leg.build_layout(sides, folder / "work" / "devices", switch_leg.Rules())
    broken = dataclasses.replace(drawn, via3=[item for item in drawn.via3 if item.side != "nfet"])
    with pytest.raises(ValueError, match="no source wiring of the nfet array|no drain wiring of the nfet array"):
        ledger.ledger(broken, ledger.kit_values(get_kit("sky130")))


def test_ledger_is_written_the_same_twice(tmp_path, small):
    folder, content = small
    path = tmp_path / "again.json"
    switch_leg.build_switch_leg(SIZING, tmp_path / "gds", tmp_path / "work", ledger_path=path,
                                generated_by="bridgesizer build tests/small.toml")
    assert json.loads(path.read_text()) == content
    assert (folder / "wiring" / "switch_leg.json").read_text() == path.read_text()


def test_missing_kit_fails_and_writes_nothing(tmp_path, monkeypatch):
    print("ledger: PDK_ROOT pointing nowhere")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(BridgeError, match="does not exist"):
        switch_leg.build_switch_leg(SIZING, tmp_path / "gds", tmp_path / "work", ledger_path=tmp_path / "l.json")
    assert not (tmp_path / "l.json").exists()
