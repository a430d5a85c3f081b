"""half_bridge layout"""

import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bridgesizer import gatedrive
from bridgesizer.errors import DesignError, ToolMissing
from bridgesizer.layout import half_bridge, switch_leg
from bridgesizer.layout.draw import LAYERS

FAULT = Path(__file__).resolve().parent / "faults" / "guard_ring_deleted.patch"
SWITCHES = {
    "pfet": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "l_um": 0.5, "finger_w_um": 5.0, "nf": 4, "instances": 2},
    "nfet": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "l_um": 0.5, "finger_w_um": 5.0, "nf": 4, "instances": 3},
}
GATE_CELLS = ("input_inverters", "level_shifter", "non_overlap", "taper_high", "taper_low")
SIZED = GATE_CELLS + ("rail_monitor",)
PORTS = {"IN", "IDLE", "OUT", "VDD", "PVDD", "VSS"}
METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20), (72, 5): (72, 20)}


class Uniform(dict):
    """A gate-drive table that gives every device one size."""

    def __init__(self, l_um):
        super().__init__()
        self.l_um = l_um

    def __missing__(self, name):
        return {"finger_w_um": 1.0, "l_um": self.l_um}


def small_sizing() -> dict:
    """A small switch_leg and gate drive, with one multi-finger, multi-instance stage in each taper."""
    sizing = {"switch_leg": json.loads(json.dumps(SWITCHES)), "taper": {"high": {"stages": 2}, "low": {"stages": 2}}}
    probe = dict(sizing, gate_drive={name: Uniform(0.15 if name == "input_inverters" else 0.5) for name in SIZED})
    sizing["gate_drive"] = {name: {device.name: {"finger_w_um": device.finger_w_um, "l_um": device.l_um,
                                                 "nf": 1, "instances": 1} for device in cell.devices}
                            for name, cell in gatedrive.cells(probe).items()}
    sizing["gate_drive"]["taper_high"]["MP2"].update(finger_w_um=4.0, nf=4, instances=2)
    sizing["gate_drive"]["taper_low"]["MN2"].update(finger_w_um=3.0, nf=2, instances=2)
    return sizing


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("half_bridge")
    print("layout: drawing a small half_bridge")
    sizing = small_sizing()
    gds = half_bridge.build_half_bridge(sizing, folder / "gds", folder / "work")
    layout = db.Layout()
    layout.read(str(gds))
    return sizing, gds, layout


def flat(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def instance_boxes(top, name):
    return [instance.bbox() for instance in top.each_inst() if instance.cell.name == name]


def test_gds_is_written_with_one_top_cell(drawn):
    _, gds, layout = drawn
    print(f"layout: {gds}")
    assert gds.name == "half_bridge.gds" and gds.is_file()
    assert [cell.name for cell in layout.top_cells()] == ["half_bridge"]
    assert not list(gds.parent.glob(".half_bridge.*"))


def test_each_cell_is_placed_once_by_name(drawn):
    sizing, _, layout = drawn
    top = layout.cell("half_bridge")
    counts = {}
    for instance in top.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + instance.size()
    print(f"layout: half_bridge holds {counts}")
    assert counts == {name: 1 for name in GATE_CELLS + ("switch_leg",)}

    # Count the devices of every gate-drive cell of the leg against the description
    for name, cell in gatedrive.cells(sizing).items():
        if name not in GATE_CELLS:
            continue
        children = {}
        for instance in layout.cell(name).each_inst():
            children[instance.cell.name] = children.get(instance.cell.name, 0) + instance.size()
        print(f"layout: {name} holds {children}")
        assert all(child.startswith(f"{name}_") for child in children)
        assert sum(children.values()) == sum(device.instances for device in cell.devices)


def test_switch_leg_cell_is_its_own_drawing(drawn, tmp_path):
    sizing, _, layout = drawn
    print("layout: switch_leg inside half_bridge against switch_leg drawn alone")
    alone = db.Layout()
    alone.read(str(switch_leg.build_switch_leg(sizing, tmp_path / "gds", tmp_path / "work")))
    inside = layout.cell("switch_leg")
    children = sorted(layout.cell(index).name for index in inside.called_cells())
    assert children == sorted(cell.name for cell in alone.each_cell() if cell.name != "switch_leg")

    # Compare every layer flattened, texts included
    pairs = {(info.layer, info.datatype) for layout_of in (layout, alone)
             for info in (layout_of.get_info(index) for index in layout_of.layer_indexes())}
    for pair in sorted(pairs):
        shapes = []
        for layout_of in (layout, alone):
            index = layout_of.find_layer(*pair)
            cell = layout_of.cell("switch_leg")
            if index is None:
                shapes.append((db.Region(), []))
                continue
            texts = sorted(f"{item.shape().text}" for item in cell.begin_shapes_rec(index) if item.shape().is_text())
            shapes.append((db.Region(cell.begin_shapes_rec(index)), texts))
        assert (shapes[0][0] ^ shapes[1][0]).is_empty(), f"switch_leg differs on {pair}"
        assert shapes[0][1] == shapes[1][1], f"switch_leg labels differ on {pair}"


def test_ports_are_labelled_on_metal_in_top_cell(drawn):
    _, _, layout = drawn
    top = layout.cell("half_bridge")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = ((info.layer, info.datatype), shape.text.trans.disp)
    print(f"layout: labels {sorted(found)}")
    assert set(found) == PORTS
    for name, (layer, point) in found.items():
        assert layer in METALS, f"{name} is on {layer}"
        metal = db.Region(top.begin_shapes_rec(layout.layer(*METALS[layer])))
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (metal & probe).is_empty(), f"{name} is not on its metal"


def loops_around(region, box):
    """Merged polygons of a layer whose hole holds a box."""
    region = region.dup()
    region.min_coherence = True
    found = []
    for polygon in region.each_merged():
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            if not db.Region(box).inside(hole).is_empty():
                found.append(polygon)
    return found


def test_logic_corner_is_inside_closed_rings(drawn):
    _, _, layout = drawn
    top = layout.cell("half_bridge")
    p_tap = flat(layout, top, "tap") & flat(layout, top, "psdm")
    well = flat(layout, top, "nwell")
    n_tap = flat(layout, top, "tap") & flat(layout, top, "nsdm")
    for name in ("input_inverters", "level_shifter", "non_overlap"):
        (box,) = instance_boxes(top, name)
        guards = loops_around(p_tap, box)
        wells = loops_around(well, box)
        taps = loops_around(n_tap & well, box)
        print(f"layout: {name} inside {len(guards)} p+ tap, {len(wells)} n-well and {len(taps)} n+ tap loops")
        assert guards and wells and taps

    # Keep the switches and tapers outside both rings
    for name in ("switch_leg", "taper_high", "taper_low"):
        (box,) = instance_boxes(top, name)
        print(f"layout: {name} outside the rings")
        assert not loops_around(p_tap, box) and not loops_around(well, box)


def test_guard_ring_is_contacted_along_every_side(drawn):
    _, _, layout = drawn
    top = layout.cell("half_bridge")
    p_tap = flat(layout, top, "tap") & flat(layout, top, "psdm")
    (box,) = instance_boxes(top, "level_shifter")
    (loop,) = loops_around(p_tap, box)
    cuts = flat(layout, top, "licon") & db.Region(loop)
    frame = loop.bbox()
    print(f"layout: {cuts.count()} licon on the guard ring {frame}")
    for side in (db.Box(frame.left, frame.bottom, frame.left + 500, frame.top),
                 db.Box(frame.right - 500, frame.bottom, frame.right, frame.top),
                 db.Box(frame.left, frame.bottom, frame.right, frame.bottom + 500),
                 db.Box(frame.left, frame.top - 500, frame.right, frame.top)):
        assert (cuts & db.Region(side)).count() > 10


def test_thin_cell_lies_outside_hvi(drawn):
    _, _, layout = drawn
    top = layout.cell("half_bridge")
    hvi = flat(layout, top, "hvi")
    (thin,) = instance_boxes(top, "input_inverters")
    print("layout: HVI against the input inverters and the thick-oxide cells")
    assert (hvi & db.Region(thin)).is_empty()
    for name in ("level_shifter", "non_overlap", "taper_high", "taper_low"):
        (box,) = instance_boxes(top, name)
        assert (db.Region(box) - hvi).is_empty(), f"{name} is not wholly under HVI"


def garble(sizing, path, value):
    *keys, last = path
    entry = sizing
    for key in keys:
        entry = entry[key]
    if value is None:
        del entry[last]
    else:
        entry[last] = value
    return sizing


@pytest.mark.parametrize("path, value, message", [
    (("gate_drive",), None, "no gate_drive section"),
    (("gate_drive", "non_overlap"), None, "gate_drive has no 'non_overlap' cell"),
    (("gate_drive", "level_shifter", "MN1", "finger_w_um"), "ten", "gate_drive.level_shifter.MN1"),
    (("gate_drive", "level_shifter", "MN1"), None, "gate_drive.level_shifter.MN1"),
    (("gate_drive", "taper_low", "MP1", "nf"), 0, "nf must be a positive whole number"),
    (("gate_drive", "taper_high", "MN1", "l_um"), 0.45, "below the kit's 0.5 um"),
    (("gate_drive", "input_inverters", "MP1", "finger_w_um"), 1.005, "not a multiple of 0.01 um"),
    (("taper", "low", "stages"), 3, "one even stage count"),
])
def test_garbled_gate_drive_is_refused(tmp_path, path, value, message):
    print(f"layout: sizing with {'.'.join(path)} = {value!r}")
    sizing = garble(small_sizing(), path, value)
    with pytest.raises(DesignError, match=message):
        half_bridge.build_half_bridge(sizing, tmp_path / "gds", tmp_path / "work")
    assert not (tmp_path / "gds").exists()


def test_missing_magic_raises_and_leaves_no_gds(tmp_path, monkeypatch):
    print("layout: PATH without magic")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ToolMissing, match="magic"):
        half_bridge.build_half_bridge(small_sizing(), tmp_path / "gds", tmp_path / "work")
    assert not (tmp_path / "gds").exists()


def test_command_reports_unreadable_sizing(tmp_path, capsys):
    print("layout: command on a garbled sizing file")
    path = tmp_path / "sizing.json"
    path.write_text("{not json")
    assert half_bridge.main([str(path), str(tmp_path / "gds")]) == 1
    assert str(path) in capsys.readouterr().err


def test_fault_patch_deletes_guard_ring(tmp_path):
    print("layout: half_bridge.py with the guard_ring_deleted patch")
    assert shutil.which("patch"), "patch is not on PATH"
    package = tmp_path / "tree" / "bridgesizer" / "layout"
    package.mkdir(parents=True)
    shutil.copy(Path(half_bridge.__file__), package / "half_bridge.py")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path / "tree", capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Draw with the patched script
    spec = importlib.util.spec_from_file_location("patched_half_bridge", package / "half_bridge.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    layout = db.Layout()
    layout.read(str(patched.build_half_bridge(small_sizing(), tmp_path / "gds", tmp_path / "work")))
    top = layout.cell("half_bridge")
    (box,) = instance_boxes(top, "level_shifter")
    p_tap = flat(layout, top, "tap") & flat(layout, top, "psdm")
    print("layout: looking for a p+ tap loop round the level shifter")
    assert not loops_around(p_tap, box)
    assert loops_around(flat(layout, top, "nwell"), box)
