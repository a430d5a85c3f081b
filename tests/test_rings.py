"""Collector and guard ring checks"""

import importlib.util
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bridgesizer.errors import BridgeError
from bridgesizer.layout import rings, switch_leg

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "collector_ring_open.patch"
SIZING = {
    "switch_leg": {
        "pfet": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "l_um": 0.5, "finger_w_um": 5.0, "nf": 4, "instances": 2},
        "nfet": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "l_um": 0.5, "finger_w_um": 5.0, "nf": 4, "instances": 3},
    }
}
SHAPES = ("nwell", "nsdm", "tap", "li", "met1", "met2", "met3")
CUTS = ("licon", "mcon", "via1", "via2")
RING_WIDTH = 1600
SEED = 20261223
WELL = db.Box(-14000, -14000, 24000, 19000)
OUTER_TAP = db.Box(-13000, -13000, 23000, 18000)
INNER_TAP = db.Box(-10000, -10000, 20000, 15000)
GUARD = db.Box(-5000, -5000, 9000, 7000)
GUARD_WELL = db.Box(-9000, -9000, 13000, 11000)
SWITCH_PLACE = db.Trans(30000, 0)
SWITCH_GUARD = db.Box(25000, -5000, 46000, 26000)
SWITCH_WELL = db.Box(21000, -9000, 50000, 30000)
TAP_WIDTH = 500
WELL_WIDTH = 2000
DEVICE_RING = 300
PSDM = rings.PSDM


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    print("rings: drawing a small switch_leg")
    return switch_leg.build_switch_leg(SIZING, folder / "gds", folder / "work")


def load(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell("switch_leg")


def flat(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair)))


def collector_frame(layout, top):
    loops = [polygon for polygon in flat(layout, top, switch_leg.LAYERS["nwell"]).each_merged() if polygon.holes()]
    assert len(loops) == 1
    return loops[0]


def clear(layout, top, area, shapes=SHAPES, cuts=CUTS):
    """Clip the ring layers of the top cell out of an area, removing cuts whole."""
    for name in shapes + cuts:
        index = layout.layer(*switch_leg.LAYERS[name])
        region = db.Region(top.shapes(index))
        kept = region.not_interacting(area) if name in cuts else region - area
        top.shapes(index).clear()
        top.shapes(index).insert(kept)


def mutant(built, folder, edit):
    layout, top = load(built)
    edit(layout, top)
    path = folder / "mutant.gds"
    layout.write(str(path))
    return path


def run(path, capsys, *options, check="collector"):
    status = rings.main([check, str(path), *options])
    lines = capsys.readouterr().out.strip().splitlines()
    print("\n".join(lines))
    return status, lines


def assert_open(path, capsys, reason):
    status, lines = run(path, capsys)
    assert status == 1
    assert lines[-1].startswith("rings: FAIL collector ring open")
    assert any("collector ring open" in line and reason in line for line in lines[:-1]), reason


# Built layout and its mutants

def test_built_layout_passes(built, capsys):
    print("rings: the built layout")
    status, lines = run(built, capsys)
    assert status == 0
    assert lines[-1].startswith("rings: PASS collector ring closed and tapped around every nfet array (1)")
    assert sum(" side " in line and "licon," in line for line in lines) == 4


def test_untapped_side_fails(built, tmp_path, capsys):
    print("rings: tap, nsdm, licon and mcon taken off the left side")

    def edit(layout, top):
        frame = collector_frame(layout, top).bbox()
        side = db.Region(db.Box(frame.left, frame.bottom, frame.left + RING_WIDTH, frame.top))
        clear(layout, top, side, shapes=("tap", "nsdm"), cuts=("licon", "mcon"))

    assert_open(mutant(built, tmp_path, edit), capsys, "no closed n+ tap loop in its n-well loop")


def test_gap_with_legal_ends_fails(built, tmp_path, capsys):
    print("rings: a 4 um gap through every layer of the bottom side")

    def edit(layout, top):
        frame = collector_frame(layout, top).bbox()
        middle = frame.center().x
        clear(layout, top, db.Region(db.Box(middle - 2000, frame.bottom, middle + 2000, frame.bottom + RING_WIDTH)))

    assert_open(mutant(built, tmp_path, edit), capsys, "no closed n-well loop holds it")


def test_corner_gap_fails(built, tmp_path, capsys):
    print("rings: the lower left corner cut through every layer")

    def edit(layout, top):
        frame = collector_frame(layout, top).bbox()
        corner = db.Box(frame.left, frame.bottom, frame.left + RING_WIDTH, frame.bottom + RING_WIDTH)
        clear(layout, top, db.Region(corner))

    assert_open(mutant(built, tmp_path, edit), capsys, "no closed n-well loop holds it")


def test_ring_around_wrong_array_fails(built, tmp_path, capsys):
    print("rings: no ring around the nfets, one around the pfets instead")

    def edit(layout, top):
        clear(layout, top, db.Region(collector_frame(layout, top)))
        gates = flat(layout, top, rings.POLY) & flat(layout, top, switch_leg.LAYERS["diff"])
        pfet_well = flat(layout, top, switch_leg.LAYERS["nwell"]).interacting(gates).bbox()
        drawing = switch_leg.Drawing(layout, top)
        switch_leg.draw_collector(drawing, pfet_well, pfet_well.top + 5000, switch_leg.Rules())

    path = mutant(built, tmp_path, edit)
    layout, top = load(path)
    nwell = flat(layout, top, switch_leg.LAYERS["nwell"])
    pfet_diff = flat(layout, top, switch_leg.LAYERS["diff"]) & nwell
    assert rings.enclosing_loops(nwell, pfet_diff)
    assert_open(path, capsys, "no n-well goes round it")


def test_no_nfet_array_fails(built, tmp_path, capsys):
    print("rings: the nfet instances deleted")

    def edit(layout, top):
        layout.delete_cell(layout.cell("switch_leg_nfet").cell_index())

    status, lines = run(mutant(built, tmp_path, edit), capsys)
    assert status == 1
    assert lines[-1].startswith("rings: FAIL no thick-oxide nfet array in switch_leg")


@pytest.mark.parametrize("name", ["tap", "nwell", "licon", "nsdm", "hvi"])
def test_missing_layer_fails(built, tmp_path, capsys, name):
    print(f"rings: layer {name} deleted")
    pair = switch_leg.LAYERS[name]

    def edit(layout, top):
        layout.delete_layer(layout.find_layer(*pair))

    status, lines = run(mutant(built, tmp_path, edit), capsys)
    assert status == 1
    assert lines[-1] == f"rings: FAIL layer {name} {pair[0]}/{pair[1]} is missing from switch_leg"


@pytest.mark.parametrize("offset, passes", [(-10, True), (10, False)])
def test_contact_gap_at_limit(built, tmp_path, capsys, offset, passes):
    stretch = rings.CONTACT_GAP + offset
    print(f"rings: licon gap of {stretch} nm on the bottom side")

    def edit(layout, top):
        frame = collector_frame(layout, top).bbox()
        index = layout.layer(*switch_leg.LAYERS["licon"])
        band = db.Box(frame.left, frame.bottom, frame.right, frame.bottom + RING_WIDTH)
        cuts = sorted((shape.bbox() for shape in top.shapes(index).each_overlapping(band)), key=lambda box: box.left)
        middle = len(cuts) // 2
        shift = stretch - (cuts[middle + 2].left - cuts[middle - 1].right)
        region = db.Region(top.shapes(index)) - db.Region(cuts[middle]) - db.Region(cuts[middle + 1]) \
            - db.Region(cuts[middle + 2])
        region.insert(cuts[middle + 2].moved(shift, 0))
        top.shapes(index).clear()
        top.shapes(index).insert(region)

    status, lines = run(mutant(built, tmp_path, edit), capsys)
    bottom = [line for line in lines if "bottom side" in line and "licon," in line]
    assert len(bottom) == 1 and f"longest uncontacted stretch {stretch / 1000:.3f} um" in bottom[0]
    if passes:
        assert status == 0 and lines[-1].startswith("rings: PASS")
    else:
        assert status == 1 and lines[-1].startswith("rings: FAIL collector ring open")
        assert f"{stretch / 1000:.3f} um of its bottom side has no licon" in lines[-2]


# Unreadable inputs

@pytest.mark.parametrize("kind, message", [
    ("random", "not a GDS file"),
    ("empty", "not a GDS file"),
    ("header", "garbled GDS"),
    ("truncated", "garbled GDS"),
])
def test_garbled_gds_fails(built, tmp_path, capsys, kind, message):
    print(f"rings: a {kind} GDS")
    noise = random.Random(SEED).randbytes(4000)
    data = {
        "random": noise,
        "empty": b"",
        "header": rings.GDS_HEADER + noise,
        "truncated": built.read_bytes()[: built.stat().st_size // 2],
    }[kind]
    path = tmp_path / "garbled.gds"
    path.write_bytes(data)
    status, lines = run(path, capsys)
    assert status == 1
    assert lines[-1].startswith(f"rings: FAIL {path}: {message}")


def test_missing_file_fails(tmp_path, capsys):
    print("rings: a GDS that does not exist")
    path = tmp_path / "absent.gds"
    status, lines = run(path, capsys)
    assert status == 1
    assert lines[-1] == f"rings: FAIL {path}: no such file"


def test_missing_top_cell_fails(built, capsys):
    print("rings: a cell name that is not in the GDS")
    status, lines = run(built, capsys, "--cell", "nocell")
    assert status == 1
    assert lines[-1] == f"rings: FAIL {built}: no cell nocell (top cells: switch_leg)"


# Planted fault

def test_fault_patch_opens_ring(tmp_path):
    print("rings: switch_leg.py with the collector_ring_open patch")
    assert shutil.which("patch"), "patch is not on PATH"
    package = tmp_path / "tree" / "bridgesizer" / "layout"
    package.mkdir(parents=True)
    shutil.copy(Path(switch_leg.__file__), package / "switch_leg.py")
    shutil.copy(switch_leg.DEVICE_TCL, package / switch_leg.DEVICE_TCL.name)
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path / "tree",
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Draw with the patched script
    spec = importlib.util.spec_from_file_location("patched_switch_leg", package / "switch_leg.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    gds = patched.build_switch_leg(SIZING, tmp_path / "gds", tmp_path / "work")

    # Check it the way make does
    result = subprocess.run([sys.executable, "-m", "bridgesizer.layout.rings", "collector", str(gds)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1
    assert "rings: FAIL collector ring open around 1 of 1 nfet arrays" in result.stdout
    assert "no closed n-well loop holds it" in result.stdout


# Ring walking on drawn shapes

def rectangle_ring(outer: db.Box, width: int) -> db.Region:
    return db.Region(outer) - db.Region(outer.enlarged(-width, -width))


def contact_ring(outer: db.Box, width: int, skips=()) -> db.Region:
    """Licon along the centre line of a rectangle ring, 0.4 um clear of each corner."""
    cuts = db.Region()
    half = width // 2
    x0, y0, x1, y1 = outer.left + half, outer.bottom + half, outer.right - half, outer.top - half
    runs = {
        "bottom": [(x, y0) for x in range(x0 + 400, x1 - 400 - 170 + 1, 340)],
        "top": [(x, y1) for x in range(x0 + 400, x1 - 400 - 170 + 1, 340)],
        "left": [(x0, y) for y in range(y0 + 400, y1 - 400 - 170 + 1, 340)],
        "right": [(x1, y) for y in range(y0 + 400, y1 - 400 - 170 + 1, 340)],
    }
    for side, points in runs.items():
        for number, (x, y) in enumerate(points):
            if (side, number) in skips:
                continue
            if side in ("bottom", "top"):
                cuts.insert(db.Box(x, y - 85, x + 170, y + 85))
            else:
                cuts.insert(db.Box(x - 85, y, x + 85, y + 170))
    return cuts


def drawn_gds(path: Path, taps: list, nsdm: list | None = None) -> Path:
    """Write one nfet under hvi, an n-well ring and the given tap loops with their licon."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("switch_leg")
    shapes = {name: top.shapes(layout.layer(*switch_leg.LAYERS[name]))
              for name in ("diff", "hvi", "nwell", "tap", "nsdm", "licon")}
    top.shapes(layout.layer(*rings.POLY)).insert(db.Box(4000, -600, 4500, 5600))
    shapes["diff"].insert(db.Box(0, 0, 10000, 5000))
    shapes["hvi"].insert(db.Box(-30000, -30000, 40000, 35000))
    shapes["nwell"].insert(rectangle_ring(WELL, 6000))
    for outer, skips in taps:
        shapes["tap"].insert(rectangle_ring(outer, 500))
        shapes["licon"].insert(contact_ring(outer, 500, skips))
    for outer in (nsdm if nsdm is not None else [WELL]):
        shapes["nsdm"].insert(rectangle_ring(outer, 6000))
    layout.write(str(path))
    return path


def skipped(side: str, count: int, first: int = 10) -> set:
    return {(side, number) for number in range(first, first + count)}


@pytest.mark.parametrize("inner_bare", [True, False])
def test_nested_tap_loops_pass_in_either_order(tmp_path, capsys, inner_bare):
    print(f"rings: two tap loops, the {'inner' if inner_bare else 'outer'} one without licon")
    bare = set().union(*(skipped(side, 200, first=0) for side in ("bottom", "top", "left", "right")))
    taps = [(INNER_TAP, bare if inner_bare else set()), (OUTER_TAP, set() if inner_bare else bare)]
    status, lines = run(drawn_gds(tmp_path / "nested.gds", taps), capsys)
    assert status == 0
    assert sum("n+ tap loop" in line for line in lines) == 2


@pytest.mark.parametrize("long_side, short_side", [("bottom", "top"), ("top", "bottom")])
def test_worst_side_is_named_in_either_order(tmp_path, capsys, long_side, short_side):
    print(f"rings: three licon missing on the {long_side} side, one on the {short_side} side")
    taps = [(INNER_TAP, skipped(long_side, 3) | skipped(short_side, 1))]
    status, lines = run(drawn_gds(tmp_path / "sides.gds", taps), capsys)
    assert status == 1
    assert f"1.190 um of its {long_side} side has no licon" in lines[-2]


@pytest.mark.parametrize("case", ["tap outside the well", "tap without nsdm"])
def test_tap_loop_must_be_n_plus_in_the_well(tmp_path, capsys, case):
    print(f"rings: {case}")
    if case == "tap outside the well":
        path = drawn_gds(tmp_path / "tap.gds", [(db.Box(-6000, -6000, 16000, 11000), set())],
                         nsdm=[db.Box(-7000, -7000, 17000, 12000)])
    else:
        path = drawn_gds(tmp_path / "tap.gds", [(INNER_TAP, set())], nsdm=[db.Box(30000, 30000, 38000, 34000)])
    assert_open(path, capsys, "no closed n+ tap loop in its n-well loop")


def test_largest_gap_in_either_order():
    print("rings: largest gap with the long gap first and last")
    first = rings.largest_gap((0, 2000), [(1700, 1800), (0, 100), (1300, 1400)])
    last = rings.largest_gap((0, 2000), [(400, 500), (0, 100), (1700, 1800)])
    assert (first.start, first.end) == (100, 1300)
    assert (last.start, last.end) == (500, 1700)
    assert rings.largest_gap((0, 500), [(0, 100)]).length() == 400
    assert rings.largest_gap((0, 500), [(-50, 600)]).length() == 0
    assert rings.largest_gap((0, 500), []).length() == 500


def test_enclosing_loops():
    print("rings: loops around a target, closed, open and crossed")
    target = db.Region(db.Box(0, 0, 1000, 1000))
    ring = rectangle_ring(db.Box(-2000, -2000, 3000, 3000), 500)
    assert len(rings.enclosing_loops(ring, target)) == 1
    assert not rings.enclosing_loops(ring - db.Region(db.Box(0, -2000, 10, 0)), target)
    assert not rings.enclosing_loops(ring - db.Region(db.Box(-2000, -2000, -1500, -1500)), target)
    assert not rings.enclosing_loops(ring, db.Region(db.Box(0, 0, 1000, 2800)))


def test_sides_of_uneven_ring_take_in_corners():
    print("rings: sides of a ring with a wide bottom")
    region = db.Region(db.Box(0, 0, 10000, 8000)) - db.Region(db.Box(1000, 2000, 9000, 7000))
    loop = rings.enclosing_loops(region, db.Region(db.Box(4000, 4000, 5000, 5000)))[0]
    sides = {side.name: side.box for side in rings.loop_sides(loop)}
    assert sides == {
        "bottom": db.Box(0, 0, 10000, 2000), "top": db.Box(0, 7000, 10000, 8000),
        "left": db.Box(0, 0, 1000, 8000), "right": db.Box(9000, 0, 10000, 8000),
    }


def test_sides_of_notched_ring_are_told_apart():
    print("rings: sides of a ring with a notch in its bottom")
    region = db.Region(db.Box(0, 0, 10000, 10000)) - db.Region(db.Box(1000, 1000, 9000, 9000))
    region += db.Region(db.Box(4000, 1000, 6000, 3000))
    loop = rings.enclosing_loops(region, db.Region(db.Box(4000, 5000, 5000, 6000)))[0]
    sides = rings.loop_sides(loop)
    names = [side.name for side in sides]
    assert len(sides) == 8 and len(set(names)) == 8
    assert sum(name.startswith("bottom (y = ") for name in names) == 3
    assert all(side.span()[1] > side.span()[0] for side in sides)


def test_slanted_loop_is_refused():
    print("rings: a loop with slanted edges")
    hull = [db.Point(x, y) for x, y in ((0, 1000), (1000, 0), (4000, 0), (5000, 1000), (5000, 4000),
                                        (4000, 5000), (1000, 5000), (0, 4000))]
    octagon = db.Polygon(hull)
    octagon.insert_hole([db.Point(x, y) for x, y in ((1000, 1500), (1500, 1000), (3500, 1000), (4000, 1500),
                                                     (4000, 3500), (3500, 4000), (1500, 4000), (1000, 3500))])
    loop = rings.enclosing_loops(db.Region(octagon), db.Region(db.Box(2000, 2000, 3000, 3000)))[0]
    with pytest.raises(BridgeError, match="slanted edge"):
        rings.loop_sides(loop)


# Guard ring around a drawn level shifter

def device_cell(layout, name, diff, poly, tap_pair, well=False):
    """One device with its own tap ring, as Magic's generator draws it."""
    cell = layout.create_cell(name)
    layer = {name: layout.layer(*pair) for name, pair in switch_leg.LAYERS.items()}
    cell.shapes(layer["diff"]).insert(diff)
    cell.shapes(layer["poly"]).insert(poly)
    ring = diff.enlarged(1500, 1500)
    cell.shapes(layer["tap"]).insert(rectangle_ring(ring, DEVICE_RING))
    cell.shapes(layout.layer(*tap_pair)).insert(rectangle_ring(ring, DEVICE_RING))
    if well:
        cell.shapes(layer["nwell"]).insert(ring.enlarged(500, 500))
    return cell


def tapped_ring(layout, cell, outer, implant, skips=(), cut=None):
    """A contacted tap ring under an implant, with an optional cut through all three layers."""
    tap = rectangle_ring(outer, TAP_WIDTH)
    cuts = contact_ring(outer, TAP_WIDTH, skips)
    if cut is not None:
        tap -= db.Region(cut)
        cuts = cuts.not_interacting(db.Region(cut))
    for pair in (switch_leg.LAYERS["tap"], implant):
        cell.shapes(layout.layer(*pair)).insert(tap)
    cell.shapes(layout.layer(*switch_leg.LAYERS["licon"])).insert(cuts)


def guard_gds(path: Path, guards=(GUARD,), wells=(GUARD_WELL,), skips=(), cut=None, well_tap=True,
              ring_cell="half_bridge", flat_switch=False, extra_licon=(), drop=()) -> Path:
    """Write half_bridge with one level_shifter device, a small switch_leg and the given rings."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("half_bridge")

    # Draw the level shifter, its device ring contacted so that only the enclosure tells it apart
    shifter = layout.create_cell("level_shifter")
    device = device_cell(layout, "level_shifter_nfet", db.Box(0, 0, 4000, 2000), db.Box(1800, -500, 2200, 2500), PSDM)
    device.shapes(layout.layer(*switch_leg.LAYERS["hvi"])).insert(db.Box(-1000, -1000, 5000, 3000))
    device.shapes(layout.layer(*switch_leg.LAYERS["licon"])).insert(contact_ring(db.Box(-1500, -1500, 5500, 3500),
                                                                                DEVICE_RING))
    shifter.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(shifter.cell_index(), db.Trans()))

    # Draw the switches, as cells or flat
    leg = layout.create_cell("switch_leg")
    nfet = device_cell(layout, "switch_leg_nfet", db.Box(0, 0, 10000, 5000), db.Box(4000, -600, 4500, 5600), PSDM)
    pfet = device_cell(layout, "switch_leg_pfet", db.Box(0, 0, 10000, 5000), db.Box(4000, -600, 4500, 5600),
                       switch_leg.LAYERS["nsdm"], well=True)
    for device, place in ((nfet, db.Trans()), (pfet, db.Trans(0, 12000))):
        leg.insert(db.CellInstArray(device.cell_index(), place))
    leg.shapes(layout.layer(*switch_leg.LAYERS["hvi"])).insert(db.Box(-3000, -3000, 13000, 20000))
    if flat_switch:
        leg.flatten(True)
    top.insert(db.CellInstArray(leg.cell_index(), SWITCH_PLACE))

    # Draw the rings
    holder = layout.cell(ring_cell)
    for outer in guards:
        tapped_ring(layout, holder, outer, PSDM, skips, cut)
    for outer in wells:
        holder.shapes(layout.layer(*switch_leg.LAYERS["nwell"])).insert(rectangle_ring(outer, WELL_WIDTH))
        if well_tap:
            tapped_ring(layout, holder, outer.enlarged(-500, -500), switch_leg.LAYERS["nsdm"])
    holder.shapes(layout.layer(*switch_leg.LAYERS["licon"])).insert(db.Region(list(extra_licon)))
    for pair in drop:
        layout.delete_layer(layout.find_layer(*pair))
    layout.write(str(path))
    return path


def run_guard(path, capsys, *options):
    return run(path, capsys, *options, check="guard")


def assert_guard_fails(path, capsys, reason):
    status, lines = run_guard(path, capsys)
    assert status == 1
    assert lines[-1].startswith("rings: FAIL guard ring fails around 1 of 1 level_shifter instances")
    assert any(line.startswith("rings: guard ring of level_shifter 1: ") and reason in line
               for line in lines[:-1]), reason


def test_guard_ring_passes(tmp_path, capsys):
    print("rings: level shifter inside a contacted p+ ring and n-well ring, switches outside")
    status, lines = run_guard(guard_gds(tmp_path / "guard.gds"), capsys)
    assert status == 0
    assert lines[-1].startswith("rings: PASS guard ring and n-well ring closed, tapped and clear of the switches "
                                "around every level_shifter instance (1), no licon gap over 1.000 um")
    assert "rings: 4 switch devices and arrays in switch_leg" in lines
    assert sum("closed and tapped, longest" in line for line in lines) == 2


def test_guard_ring_deleted_fails(tmp_path, capsys):
    print("rings: no guard ring, only the contacted ring of the level shifter's own device")
    path = guard_gds(tmp_path / "deleted.gds", guards=())
    assert_guard_fails(path, capsys, "no closed p+ tap loop holds it, no p+ tap goes round it")


def test_guard_ring_inside_level_shifter_fails(tmp_path, capsys):
    print("rings: both rings drawn inside the level_shifter cell")
    path = guard_gds(tmp_path / "inside.gds", ring_cell="level_shifter")
    status, lines = run_guard(path, capsys)
    assert status == 1
    assert any("no closed p+ tap loop holds it" in line for line in lines)
    assert any("no closed n-well loop holds it" in line for line in lines)


@pytest.mark.parametrize("where", ["side", "corner"])
def test_guard_ring_gap_fails(tmp_path, capsys, where):
    print(f"rings: a 2 um gap through tap, psdm and licon at the {where} of the guard ring")
    cut = {"side": db.Box(1000, GUARD.top - TAP_WIDTH, 3000, GUARD.top),
           "corner": db.Box(GUARD.left, GUARD.bottom, GUARD.left + TAP_WIDTH, GUARD.bottom + TAP_WIDTH)}[where]
    path = guard_gds(tmp_path / "gap.gds", cut=cut)
    assert_guard_fails(path, capsys, "goes round it but is not a closed loop")


def test_guard_ring_around_switches_fails(tmp_path, capsys):
    print("rings: both rings around switch_leg instead of the level shifter")
    path = guard_gds(tmp_path / "switches.gds", guards=(SWITCH_GUARD,), wells=(SWITCH_WELL,))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("half_bridge")
    p_tap = flat(layout, top, switch_leg.LAYERS["tap"]) & flat(layout, top, PSDM)
    assert rings.enclosing_loops(p_tap, db.Region(layout.cell("switch_leg").bbox().transformed(SWITCH_PLACE)))
    assert_guard_fails(path, capsys, "no closed p+ tap loop holds it, no p+ tap goes round it")
    assert_guard_fails(path, capsys, "no closed n-well loop holds it, no n-well goes round it")


@pytest.mark.parametrize("flat_switch", [False, True])
def test_switch_inside_guard_ring_fails(tmp_path, capsys, flat_switch):
    print(f"rings: both rings around the level shifter and the switches, drawn {'flat' if flat_switch else 'as cells'}")
    path = guard_gds(tmp_path / "both.gds", guards=(GUARD + SWITCH_GUARD,), wells=(GUARD_WELL + SWITCH_WELL,),
                     flat_switch=flat_switch)
    held = "holds thick-oxide array 1 of switch_leg at (30.000, 0.000; 40.000, 5.000) um and 1 more" \
        if flat_switch else "holds switch_leg_pfet at (28.000, 10.000; 42.000, 19.000) um and 3 more"
    assert_guard_fails(path, capsys, f"the p+ tap loop at (-5.000, -5.000; 46.000, 26.000) um {held}")
    assert_guard_fails(path, capsys, f"the n-well loop at (-9.000, -9.000; 50.000, 30.000) um {held}")


def test_ring_clear_of_switches_is_kept(tmp_path, capsys):
    print("rings: one p+ ring around everything and one around the level shifter alone")
    path = guard_gds(tmp_path / "two.gds", guards=(db.Box(-10000, -10000, 47000, 27000), GUARD))
    status, lines = run_guard(path, capsys)
    assert status == 0
    assert "rings:   p+ tap loop (-10.000, -10.000; 47.000, 27.000) um holds it and 4 switch devices" in lines
    assert "rings:   p+ tap loop (-5.000, -5.000; 9.000, 7.000) um holds it" in lines


@pytest.mark.parametrize("inner_bare", [True, False])
def test_nested_guard_rings_pass_in_either_order(tmp_path, capsys, inner_bare):
    print(f"rings: two p+ rings, the {'inner' if inner_bare else 'outer'} one without licon")
    outer = GUARD.enlarged(1500, 1500)
    bare = set().union(*(skipped(side, 200, first=0) for side in ("bottom", "top", "left", "right")))
    path = guard_gds(tmp_path / "nested.gds", guards=(GUARD, outer), wells=(GUARD_WELL.enlarged(1000, 1000),),
                     skips=bare)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("half_bridge")
    licon = layout.layer(*switch_leg.LAYERS["licon"])
    contacted = outer if inner_bare else GUARD
    top.shapes(licon).insert(contact_ring(contacted, TAP_WIDTH))
    layout.write(str(path))
    status, lines = run_guard(path, capsys)
    assert status == 0
    assert sum("p+ tap loop" in line and "licon on it" in line for line in lines) == 2


def test_missing_n_well_ring_fails(tmp_path, capsys):
    print("rings: the n-well ring deleted")
    assert_guard_fails(guard_gds(tmp_path / "nowell.gds", wells=()), capsys,
                       "no closed n-well loop holds it, no n-well goes round it")


def test_n_well_ring_without_tap_fails(tmp_path, capsys):
    print("rings: an n-well ring with no n+ tap")
    assert_guard_fails(guard_gds(tmp_path / "notap.gds", well_tap=False), capsys,
                       "no closed n+ tap loop in its n-well loop, no n+ tap goes round it")


@pytest.mark.parametrize("offset, passes", [(-10, True), (10, False)])
def test_guard_contact_gap_at_limit(tmp_path, capsys, offset, passes):
    stretch = rings.CONTACT_GAP + offset
    print(f"rings: licon gap of {stretch} nm on the bottom side of the guard ring")

    # Drop three cuts and put one back so that the longer gap is exactly the stretch
    half = TAP_WIDTH // 2
    ninth_right = GUARD.left + half + 400 + 9 * 340 + 170
    y = GUARD.bottom + half
    extra = db.Box(ninth_right + stretch, y - 85, ninth_right + stretch + 170, y + 85)
    path = guard_gds(tmp_path / "limit.gds", skips=skipped("bottom", 3), extra_licon=(extra,))
    status, lines = run_guard(path, capsys)
    bottom = [line for line in lines if "bottom side" in line and "licon," in line]
    assert f"longest uncontacted stretch {stretch / 1000:.3f} um" in bottom[0]
    if passes:
        assert status == 0
    else:
        assert status == 1
        assert f"{stretch / 1000:.3f} um of its p+ tap loop's bottom side has no licon" in lines[-2]


@pytest.mark.parametrize("name", ["tap", "psdm", "nsdm", "nwell", "licon"])
def test_guard_missing_layer_fails(tmp_path, capsys, name):
    print(f"rings: layer {name} deleted")
    pair = PSDM if name == "psdm" else switch_leg.LAYERS[name]
    status, lines = run_guard(guard_gds(tmp_path / "layer.gds", drop=(pair,)), capsys)
    assert status == 1
    assert lines[-1] == f"rings: FAIL guard ring check cannot run: layer {name} {pair[0]}/{pair[1]} " \
                        "is missing from half_bridge"


@pytest.mark.parametrize("cell", ["level_shifter", "switch_leg"])
def test_guard_missing_cell_fails(tmp_path, capsys, cell):
    print(f"rings: the {cell} instance deleted")
    path = guard_gds(tmp_path / "cell.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.delete_cell(layout.cell(cell).cell_index())
    layout.write(str(path))

    # Deleting the cell leaves its devices as top cells, so name the one to check
    status, lines = run_guard(path, capsys, "--cell", "half_bridge")
    assert status == 1
    assert lines[-1].startswith(f"rings: FAIL guard ring check cannot run: no {cell} instance in half_bridge")


def test_guard_empty_switch_leg_fails(tmp_path, capsys):
    print("rings: a switch_leg cell with no devices and no gates")
    path = guard_gds(tmp_path / "empty.gds")
    layout = db.Layout()
    layout.read(str(path))
    leg = layout.cell("switch_leg")
    leg.flatten(True)
    leg.clear()
    layout.write(str(path))
    status, lines = run_guard(path, capsys)
    assert status == 1
    assert lines[-1] == "rings: FAIL guard ring check cannot run: switch_leg holds no device cell and no " \
                        "thick-oxide gate, so the switches cannot be found"


@pytest.mark.parametrize("kind, message", [
    ("random", "not a GDS file"),
    ("empty", "not a GDS file"),
    ("header", "garbled GDS"),
    ("truncated", "garbled GDS"),
])
def test_guard_garbled_gds_fails(tmp_path, capsys, kind, message):
    print(f"rings: a {kind} GDS for the guard ring check")
    whole = guard_gds(tmp_path / "whole.gds")
    noise = random.Random(SEED).randbytes(4000)
    data = {
        "random": noise,
        "empty": b"",
        "header": rings.GDS_HEADER + noise,
        "truncated": whole.read_bytes()[: whole.stat().st_size // 2],
    }[kind]
    path = tmp_path / "garbled.gds"
    path.write_bytes(data)
    status, lines = run_guard(path, capsys)
    assert status == 1
    assert lines[-1].startswith(f"rings: FAIL guard ring check cannot run: {path}: {message}")


def test_guard_missing_file_and_cell_fail(tmp_path, capsys):
    print("rings: a GDS that does not exist, and a top cell that is not in the GDS")
    path = tmp_path / "absent.gds"
    status, lines = run_guard(path, capsys)
    assert status == 1
    assert lines[-1] == f"rings: FAIL guard ring check cannot run: {path}: no such file"
    status, lines = run_guard(guard_gds(tmp_path / "guard.gds"), capsys, "--cell", "nocell")
    assert status == 1
    assert lines[-1].startswith("rings: FAIL guard ring check cannot run: ")
    assert "no cell nocell (top cells: half_bridge)" in lines[-1]


def test_guard_command_line(tmp_path):
    print("rings: the guard ring check run as a module")
    path = guard_gds(tmp_path / "guard.gds")
    command = [sys.executable, "-m", "bridgesizer.layout.rings", "guard", str(path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0 and "rings: PASS guard ring" in result.stdout
    path.write_bytes(b"")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1 and "rings: FAIL guard ring check cannot run" in result.stdout


# Two legs, the second mirrored

LEG_PLACES = (db.Trans(0, 0), db.Trans(db.Trans.M90, 150000, 0))


def two_switch_gds(path: Path, ringed: tuple) -> Path:
    """Write hbridge with one nfet switch_leg placed twice and a collector ring around the given placements."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hbridge")
    leg = layout.create_cell("switch_leg")
    leg.shapes(layout.layer(*rings.POLY)).insert(db.Box(4000, -600, 4500, 5600))
    leg.shapes(layout.layer(*switch_leg.LAYERS["diff"])).insert(db.Box(0, 0, 10000, 5000))
    leg.shapes(layout.layer(*switch_leg.LAYERS["hvi"])).insert(db.Box(-30000, -30000, 40000, 35000))
    for place in LEG_PLACES:
        top.insert(db.CellInstArray(leg.cell_index(), place))
    for number in ringed:
        place = LEG_PLACES[number]
        for name in ("nwell", "nsdm"):
            top.shapes(layout.layer(*switch_leg.LAYERS[name])).insert(rectangle_ring(WELL, 6000).transformed(place))
        top.shapes(layout.layer(*switch_leg.LAYERS["tap"])).insert(rectangle_ring(INNER_TAP, 500).transformed(place))
        top.shapes(layout.layer(*switch_leg.LAYERS["licon"])).insert(contact_ring(INNER_TAP, 500).transformed(place))
    layout.write(str(path))
    return path


def array_label(lines, box: db.Box) -> str:
    """The label that the check gave the array drawn at a box."""
    text = rings.box_text(box)
    (line,) = [line for line in lines if line.startswith("rings: nfet array") and line.endswith(text)]
    return line[len("rings: "):line.index(", ")]


def test_collector_rings_of_both_legs_pass(tmp_path, capsys):
    print("rings: two switch_leg placements, each in its own collector ring")
    status, lines = run(two_switch_gds(tmp_path / "both.gds", (0, 1)), capsys)
    assert status == 0
    assert f"rings: collector check of hbridge in {tmp_path / 'both.gds'}" in lines
    assert lines[-1].startswith("rings: PASS collector ring closed and tapped around every nfet array (2)")


@pytest.mark.parametrize("ringed", [0, 1])
def test_collector_ring_of_one_leg_only_fails(tmp_path, capsys, ringed):
    print(f"rings: a collector ring around switch_leg placement {ringed + 1} of 2 only")
    status, lines = run(two_switch_gds(tmp_path / "one.gds", (ringed,)), capsys)
    assert status == 1
    assert lines[-1].startswith("rings: FAIL collector ring open around 1 of 2 nfet arrays")
    bare = db.Box(0, 0, 10000, 5000).transformed(LEG_PLACES[1 - ringed])
    label = array_label(lines, bare)
    assert lines[-2].startswith(f"rings: collector ring open around {label}: no closed n-well loop holds it")


def two_leg_gds(path: Path, ringed: tuple) -> Path:
    """Write hbridge with half_bridge placed twice, its rings drawn in hbridge around the given placements."""
    layout = db.Layout()
    layout.read(str(guard_gds(path, guards=(), wells=())))
    top = layout.create_cell("hbridge")
    for place in LEG_PLACES:
        top.insert(db.CellInstArray(layout.cell("half_bridge").cell_index(), place))
    for number in ringed:
        place = LEG_PLACES[number]
        tapped_ring(layout, top, GUARD.transformed(place), PSDM)
        well = GUARD_WELL.transformed(place)
        top.shapes(layout.layer(*switch_leg.LAYERS["nwell"])).insert(rectangle_ring(well, WELL_WIDTH))
        tapped_ring(layout, top, well.enlarged(-500, -500), switch_leg.LAYERS["nsdm"])
    layout.write(str(path))
    return path


def test_guard_rings_of_both_legs_pass(tmp_path, capsys):
    print("rings: two half_bridge placements, each level shifter in its own rings")
    status, lines = run_guard(two_leg_gds(tmp_path / "both.gds", (0, 1)), capsys)
    assert status == 0
    assert "rings: 8 switch devices and arrays in switch_leg" in lines
    assert lines[-1].startswith("rings: PASS guard ring and n-well ring closed, tapped and clear of the switches "
                                "around every level_shifter instance (2)")


@pytest.mark.parametrize("ringed", [0, 1])
def test_guard_ring_of_one_leg_only_fails(tmp_path, capsys, ringed):
    print(f"rings: rings around the level shifter of half_bridge placement {ringed + 1} of 2 only")
    status, lines = run_guard(two_leg_gds(tmp_path / "one.gds", (ringed,)), capsys)
    assert status == 1
    assert lines[-1].startswith("rings: FAIL guard ring fails around 1 of 2 level_shifter instances")
    bare = rings.box_text(db.Box(-1500, -1500, 5500, 3500).transformed(LEG_PLACES[1 - ringed]))
    (line,) = [line for line in lines if line.startswith("rings: level_shifter ") and line.endswith(bare)]
    label = line[len("rings: "):line.index(" at ")]
    failures = [line for line in lines if line.startswith("rings: guard ring of ")]
    assert failures and all(line.startswith(f"rings: guard ring of {label}: no closed ") for line in failures)


def test_two_top_cells_need_a_cell_name(tmp_path, capsys):
    print("rings: a GDS with two top cells and no --cell")
    path = two_switch_gds(tmp_path / "tops.gds", (0, 1))
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("stray").shapes(layout.layer(*switch_leg.LAYERS["diff"])).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    for check in ("collector", "guard"):
        status, lines = run(path, capsys, check=check)
        assert status == 1
        assert lines[-1].endswith(f"{path}: 2 top cells (hbridge, stray), name one with --cell")
    status, lines = run(path, capsys, "--cell", "hbridge")
    assert status == 0
