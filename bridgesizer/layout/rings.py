"""Ring checks of the layout"""

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bridgesizer.errors import BridgeError
from bridgesizer.layout.switch_leg import LAYERS

POLY = (66, 20)
GDS_HEADER = b"\x00\x06\x00\x02"

# Gates closer than this (nm) belong to one array
ARRAY_SPACE = 5000

# The drawn ring leaves 0.65 to 0.82 um between its outer corner and the first licon of a side,
# and 0.17 um between cuts, so 1.0 um passes every drawn ring and fails three cuts missing in a row.
CONTACT_GAP = 1000

COLLECTOR_LAYERS = {
    "nwell": LAYERS["nwell"], "diff": LAYERS["diff"], "poly": POLY, "hvi": LAYERS["hvi"],
    "tap": LAYERS["tap"], "nsdm": LAYERS["nsdm"], "licon": LAYERS["licon"],
}


@dataclass
class Loop:
    """A polygon of a merged layer and the hole that holds the target."""

    polygon: db.Polygon
    hole: db.Polygon

    def region(self) -> db.Region:
        return db.Region(self.polygon)


@dataclass
class Side:
    """A straight run of a loop, from hole edge to hull, corners included."""

    name: str
    box: db.Box
    horizontal: bool

    def span(self) -> tuple:
        if self.horizontal:
            return self.box.left, self.box.right
        return self.box.bottom, self.box.top


@dataclass
class Gap:
    start: int
    end: int

    def length(self) -> int:
        return self.end - self.start


def um(value) -> str:
    return f"{value / 1000:.3f}"


def box_text(box: db.Box) -> str:
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def read_top(path, cell_name: str) -> tuple:
    """Read a GDS file and return the layout and its named cell."""
    path = Path(path)
    if not path.is_file():
        raise BridgeError(f"{path}: no such file")
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise BridgeError(f"{path}: not a GDS file (no header record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise BridgeError(f"{path}: garbled GDS ({reason})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise BridgeError(f"{path}: no cell {cell_name} (top cells: {tops})")
    return layout, cell


def flat_region(layout: db.Layout, cell: db.Cell, name: str, pair: tuple) -> db.Region:
    """Flatten one layer under a cell; a layer with no shapes is an error."""
    index = layout.find_layer(*pair)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise BridgeError(f"layer {name} {pair[0]}/{pair[1]} is missing from {cell.name}")
    return region


def coherent(region: db.Region) -> db.Region:
    """Merge a layer so that shapes touching at a corner stay apart."""
    region = region.dup()
    region.min_coherence = True
    return region


def enclosing_loops(region: db.Region, target: db.Region) -> list:
    """Closed loops of a layer whose hole holds every shape of the target."""
    loops = []
    for polygon in coherent(region).each_merged():
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            if (target - db.Region(hole)).is_empty():
                loops.append(Loop(polygon, hole))
    return loops


def surrounding(region: db.Region, target: db.Region) -> list:
    """Boxes of the polygons of a layer that span the target, closed or not."""
    frame = target.bbox()
    return [polygon.bbox() for polygon in coherent(region).each_merged()
            if polygon.bbox().contains(frame.p1) and polygon.bbox().contains(frame.p2)]


def open_reason(kind: str, region: db.Region, target: db.Region) -> str:
    spans = surrounding(region, target)
    if not spans:
        return f"no {kind} goes round it"
    return f"the {kind} at {box_text(spans[0])} goes round it but is not a closed loop"


def loop_sides(loop: Loop) -> list:
    """Split a Manhattan loop into one side per edge of its hole."""
    region = loop.region()
    frame = loop.polygon.bbox()
    points = list(loop.hole.each_point_hull())
    sides, where = [], []
    for a, b in zip(points, points[1:] + points[:1]):
        if a.x != b.x and a.y != b.y:
            raise BridgeError(f"loop {box_text(frame)} has a slanted edge, only Manhattan loops are walked")
        horizontal = a.y == b.y
        middle = db.Point((a.x + b.x) // 2, (a.y + b.y) // 2)

        # Find the outward direction from the hole
        if horizontal:
            outward = -1 if loop.hole.inside(db.Point(middle.x, middle.y + 1)) else 1
        else:
            outward = -1 if loop.hole.inside(db.Point(middle.x + 1, middle.y)) else 1
        name = {(True, -1): "bottom", (True, 1): "top", (False, -1): "left", (False, 1): "right"}[horizontal, outward]

        # Measure the least depth of material outward of the edge
        line = a.y if horizontal else a.x
        low, high = sorted((a.x, b.x) if horizontal else (a.y, b.y))
        far = (frame.bottom if outward < 0 else frame.top) if horizontal else \
            (frame.left if outward < 0 else frame.right)
        probe = db.Box(low, min(line, far), high, max(line, far)) if horizontal else \
            db.Box(min(line, far), low, max(line, far), high)
        depth = abs(far - line)
        for void in (db.Region(probe) - region).each():
            edge = void.bbox()
            if horizontal:
                near = edge.top if outward < 0 else edge.bottom
            else:
                near = edge.right if outward < 0 else edge.left
            depth = min(depth, abs(near - line))
        if depth == 0:
            raise BridgeError(f"loop {box_text(frame)} has no material outward of its {name} edge")

        # Run the band along the whole frame to take in the corners
        edge_end = line + outward * depth
        if horizontal:
            band = db.Box(frame.left, min(line, edge_end), frame.right, max(line, edge_end))
            seed = db.Box(middle.x, min(line, line + outward), middle.x + 1, max(line, line + outward))
        else:
            band = db.Box(min(line, edge_end), frame.bottom, max(line, edge_end), frame.top)
            seed = db.Box(min(line, line + outward), middle.y, max(line, line + outward), middle.y + 1)
        piece = (db.Region(band) & region).interacting(db.Region(seed))
        sides.append(Side(name, piece.bbox(), horizontal))
        where.append(f"{'y' if horizontal else 'x'} = {um(line)} um, {'x' if horizontal else 'y'} = "
                     f"{um(low)} to {um(high)} um")

    # Place sides that share a direction by their hole edge
    names = [side.name for side in sides]
    for side, edge in zip(sides, where):
        if names.count(side.name) > 1:
            side.name = f"{side.name} ({edge})"
    return sides


def largest_gap(span: tuple, intervals: list) -> Gap:
    """Longest stretch of a span that no interval covers."""
    low, high = span
    position = low
    worst = Gap(low, low)
    for start, end in sorted(intervals):
        start, end = max(start, low), min(end, high)
        if start - position > worst.length():
            worst = Gap(position, start)
        position = max(position, end)
    if high - position > worst.length():
        worst = Gap(position, high)
    return worst


def side_gap(side: Side, contacts: db.Region) -> tuple:
    """Count the contacts of a side and find its longest uncontacted stretch."""
    inside = contacts & db.Region(side.box)
    boxes = [polygon.bbox() for polygon in inside.each()]
    intervals = [(box.left, box.right) if side.horizontal else (box.bottom, box.top) for box in boxes]
    return len(boxes), largest_gap(side.span(), intervals)


def nfet_arrays(layers: dict) -> list:
    """Group thick-oxide nfet gates into arrays and return the active area of each."""
    gates = (layers["poly"] & layers["diff"] & layers["hvi"]) - layers["nwell"]
    arrays = []
    for cluster in gates.sized(ARRAY_SPACE // 2).each_merged():
        members = gates.interacting(db.Region(cluster))
        arrays.append((layers["diff"].interacting(members), members.count()))
    arrays.sort(key=lambda entry: (entry[0].bbox().bottom, entry[0].bbox().left))
    return arrays


def check_tap_loop(loop: Loop, contacts: db.Region) -> tuple:
    """Walk the sides of a tap loop and return its worst side and gap."""
    cuts = contacts.inside(loop.region())
    print(f"rings:   n+ tap loop {box_text(loop.polygon.bbox())}, {cuts.count()} licon on it")
    worst = None
    for side in loop_sides(loop):
        count, gap = side_gap(side, cuts)
        axis = "x" if side.horizontal else "y"
        print(f"rings:     {side.name} side {um(side.span()[1] - side.span()[0])} um, {count} licon, "
              f"longest uncontacted stretch {um(gap.length())} um at {axis} = {um(gap.start)} to {um(gap.end)}")
        if worst is None or gap.length() > worst[1].length():
            worst = (side, gap)
    return worst


def check_collector(path, cell_name: str = "switch_leg", limit: int = CONTACT_GAP) -> tuple:
    """Hold every thick-oxide nfet array to a closed, tapped collector ring; return the count and the failures."""
    layout, cell = read_top(path, cell_name)
    print(f"rings: collector check of {cell_name} in {path}")
    layers = {name: flat_region(layout, cell, name, pair) for name, pair in COLLECTOR_LAYERS.items()}

    # Find the arrays
    arrays = nfet_arrays(layers)
    if not arrays:
        raise BridgeError(f"no thick-oxide nfet array in {cell_name} (no poly over diff under hvi outside nwell)")
    failures = []
    n_tap = layers["tap"] & layers["nsdm"]
    for number, (array, gates) in enumerate(arrays, 1):
        label = f"nfet array {number}"
        print(f"rings: {label}, {gates} gates in {array.count()} active areas, {box_text(array.bbox())}")

        # Find the n-well loops around it
        wells = enclosing_loops(layers["nwell"], array)
        if not wells:
            failures.append(f"collector ring open around {label}: no closed n-well loop holds it, "
                            f"{open_reason('n-well', layers['nwell'], array)}")
            continue
        for well in wells:
            print(f"rings:   n-well loop {box_text(well.polygon.bbox())} holds it")

        # Find the n+ tap loops inside those wells
        well_region = db.Region()
        for well in wells:
            well_region.insert(well.polygon)
        ring_tap = n_tap & well_region
        taps = enclosing_loops(ring_tap, array)
        if not taps:
            failures.append(f"collector ring open around {label}: no closed n+ tap loop in its n-well loop, "
                            f"{open_reason('n+ tap', ring_tap, array)}")
            continue

        # Walk every tap loop and keep the best
        results = [check_tap_loop(loop, layers["licon"]) for loop in taps]
        side, gap = min(results, key=lambda entry: entry[1].length())
        if gap.length() > limit:
            failures.append(f"collector ring open around {label}: {um(gap.length())} um of its {side.name} side "
                            f"has no licon (limit {um(limit)} um)")
        else:
            print(f"rings:   closed and tapped, longest uncontacted stretch {um(gap.length())} um "
                  f"on the {side.name} side")
    return len(arrays), failures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m bridgesizer.layout.rings",
                                     description="Check the rings of a layout.")
    parser.add_argument("check", choices=["collector"])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="switch_leg")
    args = parser.parse_args(argv)
    started = time.perf_counter()
    try:
        arrays, failures = check_collector(args.gds, args.cell)
    except BridgeError as error:
        print(f"rings: FAIL {error}")
        return 1
    seconds = time.perf_counter() - started
    for failure in failures:
        print(f"rings: {failure}")
    if failures:
        print(f"rings: FAIL collector ring open around {len(failures)} of {arrays} nfet arrays ({seconds:.1f} s)")
        return 1
    print(f"rings: PASS collector ring closed and tapped around every nfet array ({arrays}), "
          f"no licon gap over {um(CONTACT_GAP)} um ({seconds:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
