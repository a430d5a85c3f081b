"""switch_leg layout"""

import json

import klayout.db as db
import pytest

from bridgesizer.errors import BridgeError, DesignError, ToolMissing
from bridgesizer.layout import switch_leg

SIZING = {
    "switch_leg": {
        "pfet": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "l_um": 0.5, "finger_w_um": 5.0, "nf": 4, "instances": 2},
        "nfet": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "l_um": 0.5, "finger_w_um": 5.0, "nf": 4, "instances": 3},
    }
}
PORTS = {"GH", "GL", "OUT", "PVDD", "VSS"}
METAL_LABELS = {(68, 5), (69, 5), (70, 5), (71, 5), (72, 5)}
METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20), (72, 5): (72, 20)}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch_leg")
    print("layout: drawing a small switch_leg")
    gds = switch_leg.build_switch_leg(SIZING, folder / "gds", folder / "work")
    layout = db.Layout()
    layout.read(str(gds))
    return gds, layout


def test_gds_is_written_with_top_cell(drawn):
    gds, layout = drawn
    print(f"layout: {gds}")
    assert gds.name == "switch_leg.gds" and gds.is_file()
    assert [cell.name for cell in layout.top_cells()] == ["switch_leg"]
    assert not list(gds.parent.glob(".switch_leg.*"))


def test_ports_are_labelled_on_metal_in_top_cell(drawn):
    _, layout = drawn
    top = layout.cell("switch_leg")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = ((info.layer, info.datatype), shape.text.trans.disp)
    print(f"layout: labels {sorted(found)}")
    assert set(found) == PORTS
    for name, (layer, point) in found.items():
        assert layer in METAL_LABELS, f"{name} is on {layer}"
        metal = db.Region(top.begin_shapes_rec(layout.layer(*METALS[layer])))
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (metal & probe).is_empty(), f"{name} is not on its metal"


def test_device_count_matches_sizing(drawn):
    _, layout = drawn
    top = layout.cell("switch_leg")
    counts = {}
    for instance in top.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + instance.size()
    print(f"layout: instances {counts}")
    gate = layout.layer(66, 20)
    diff = layout.layer(65, 20)
    for side in ("pfet", "nfet"):
        values = SIZING["switch_leg"][side]
        cell = layout.cell(f"switch_leg_{side}")
        assert counts[cell.name] == values["instances"]
        channels = db.Region(cell.begin_shapes_rec(gate)) & db.Region(cell.begin_shapes_rec(diff))
        widths = sorted({polygon.bbox().height() for polygon in channels.each()})
        assert channels.count() == values["nf"]
        assert widths == [round(values["finger_w_um"] * 1000)]


def test_missing_magic_raises_and_leaves_no_gds(tmp_path, monkeypatch):
    print("layout: PATH without magic")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    out = tmp_path / "gds"
    out.mkdir()
    with pytest.raises(ToolMissing, match="magic"):
        switch_leg.build_switch_leg(SIZING, out, tmp_path / "work")
    assert not any(out.iterdir())


def test_silent_magic_raises_and_names_log(tmp_path, monkeypatch):
    print("layout: a magic that draws nothing")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text("#!/bin/sh\nexit 0\n")
    (fake / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake))
    out = tmp_path / "gds"
    with pytest.raises(BridgeError, match="devices.log"):
        switch_leg.build_switch_leg(SIZING, out, tmp_path / "work")
    assert not out.exists()


@pytest.mark.parametrize("key, value, message", [
    ("nf", 3, "must be even"),
    ("nf", "four", "is not a whole number"),
    ("finger_w_um", 0.41, "outside 0.42 to 100 um"),
    ("fingers", 7, "not nf times instances"),
    ("instances", 0, "at least 1"),
    ("model", "sky130_fd_pr__nfet_01v8", "the layout draws"),
    ("l_um", 0.49, "below the 0.5 um minimum"),
])
def test_garbled_sizing_is_refused(tmp_path, key, value, message):
    print(f"layout: sizing with nfet {key} = {value!r}")
    sizing = json.loads(json.dumps(SIZING))
    sizing["switch_leg"]["nfet"][key] = value
    with pytest.raises(DesignError, match=message):
        switch_leg.build_switch_leg(sizing, tmp_path / "gds", tmp_path / "work")
    assert not (tmp_path / "gds").exists()


def test_missing_side_is_refused(tmp_path):
    print("layout: sizing without a pfet")
    sizing = {"switch_leg": {"nfet": SIZING["switch_leg"]["nfet"]}}
    with pytest.raises(DesignError, match="switch_leg.pfet"):
        switch_leg.build_switch_leg(sizing, tmp_path / "gds", tmp_path / "work")


def test_command_reports_unreadable_sizing(tmp_path, capsys):
    print("layout: command on a garbled sizing file")
    path = tmp_path / "sizing.json"
    path.write_text("{not json")
    assert switch_leg.main([str(path), str(tmp_path / "gds")]) == 1
    assert str(path) in capsys.readouterr().err
