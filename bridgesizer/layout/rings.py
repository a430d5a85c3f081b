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
PSDM = (94, 20)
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
GUARD_LAYERS = {
    "nwell": LAYERS["nwell"], "tap": LAYERS["tap"], "psdm": PSDM, "nsdm": LAYERS["nsdm"], "licon": LAYERS["licon"],
}
SHIFTER = "level_shifter"
SWITCHES = "switch_leg"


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


def read_top(path, cell_name: str | None = None) -> tuple:
    """Read a GDS file and return the layout and its named cell, or its one top cell."""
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
    tops = sorted(top.name for top in layout.top_cells())
    if cell_name is None:
        if len(tops) != 1:
            raise BridgeError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}), name one with --cell")
        cell_name = tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise BridgeError(f"{path}: no cell {cell_name} (top cells: {', '.join(tops) or 'none'})")
    return layout, cell


def layer_region(layout: db.Layout, cell: db.Cell, pair: tuple) -> db.Region:
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def flat_region(layout: db.Layout, cell: db.Cell, name: str, pair: tuple) -> db.Region:
    """Flatten one layer under a cell; a layer with no shapes is an error."""
    region = layer_region(layout, cell, pair)
    if region.is_empty():
        raise BridgeError(f"layer {name} {pair[0]}/{pair[1]} is missing from {cell.name}")
    return region


def placements(layout: db.Layout, top: db.Cell, name: str) -> list:
    """Transformations into the top cell of every placement of a named cell below it."""
    cell = layout.cell(name)
    if cell is None:
        return []
    iterator = top.begin_instances_rec()
    iterator.targets = [cell.cell_index()]
    return [item.trans() * item.inst_trans() for item in iterator.each()]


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
    """Boxes of the polygons of a layer that reach past the target on every side, closed or not."""
    frame = target.bbox()
    boxes = [polygon.bbox() for polygon in coherent(region).each_merged()]
    return [box for box in boxes if box.enlarged(-1, -1).contains(frame.p1) and box.enlarged(-1, -1).contains(frame.p2)]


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


def gate_arrays(gates: db.Region, diff: db.Region) -> list:
    """Group gates into arrays and return the active area and gate count of each."""
    arrays = []
    for cluster in gates.sized(ARRAY_SPACE // 2).each_merged():
        members = gates.interacting(db.Region(cluster))
        arrays.append((diff.interacting(members), members.count()))
    arrays.sort(key=lambda entry: (entry[0].bbox().bottom, entry[0].bbox().left))
    return arrays


def nfet_arrays(layers: dict) -> list:
    """Group thick-oxide nfet gates into arrays and return the active area of each."""
    gates = (layers["poly"] & layers["diff"] & layers["hvi"]) - layers["nwell"]
    return gate_arrays(gates, layers["diff"])


def check_tap_loop(kind: str, loop: Loop, contacts: db.Region) -> tuple:
    """Walk the sides of a tap loop and return its worst side and gap."""
    cuts = contacts.inside(loop.region())
    print(f"rings:   {kind} loop {box_text(loop.polygon.bbox())}, {cuts.count()} licon on it")
    worst = None
    for side in loop_sides(loop):
        count, gap = side_gap(side, cuts)
        axis = "x" if side.horizontal else "y"
        print(f"rings:     {side.name} side {um(side.span()[1] - side.span()[0])} um, {count} licon, "
              f"longest uncontacted stretch {um(gap.length())} um at {axis} = {um(gap.start)} to {um(gap.end)}")
        if worst is None or gap.length() > worst[1].length():
            worst = (side, gap)
    return worst


def best_loop(kind: str, loops: list, contacts: db.Region, limit: int, owner: str = "its") -> str | None:
    """Walk every tap loop, keep the best contacted one and return why it fails, or None."""
    results = [check_tap_loop(kind, loop, contacts) for loop in loops]
    side, gap = min(results, key=lambda entry: entry[1].length())
    if gap.length() > limit:
        return f"{um(gap.length())} um of {owner} {side.name} side has no licon (limit {um(limit)} um)"
    print(f"rings:   closed and tapped, longest uncontacted stretch {um(gap.length())} um on the {side.name} side")
    return None


def clear_of(kind: str, loops: list, switches: list) -> tuple:
    """Keep the loops whose hole holds no switch, and name a switch held by one of the others."""
    kept, reason = [], None
    for loop in loops:
        hole = db.Region(loop.hole)
        held = [name for name, area in switches if not area.overlapping(hole).is_empty()]
        frame = box_text(loop.polygon.bbox())
        if not held:
            print(f"rings:   {kind} loop {frame} holds it")
            kept.append(loop)
            continue
        print(f"rings:   {kind} loop {frame} holds it and {len(held)} switch devices")
        more = f" and {len(held) - 1} more switch devices" if len(held) > 1 else ""
        reason = reason or f"the {kind} loop at {frame} holds {held[0]}{more}"
    return kept, reason


def well_taps(layers: dict, target: db.Region, switches: list = ()) -> tuple:
    """Find the n+ tap loops in the closed n-well loops around a target; return them, or why there are none."""
    wells = enclosing_loops(layers["nwell"], target)
    if not wells:
        return [], f"no closed n-well loop holds it, {open_reason('n-well', layers['nwell'], target)}"
    wells, held = clear_of("n-well", wells, switches)
    if not wells:
        return [], held

    # Keep the n+ tap inside those wells
    well_region = db.Region()
    for well in wells:
        well_region.insert(well.polygon)
    ring_tap = layers["tap"] & layers["nsdm"] & well_region
    taps = enclosing_loops(ring_tap, target)
    if not taps:
        return [], f"no closed n+ tap loop in its n-well loop, {open_reason('n+ tap', ring_tap, target)}"
    return taps, None


def collector_arrays(layout: db.Layout, cell: db.Cell, layers: dict) -> list:
    """Thick-oxide nfet arrays of every switch_leg placement under a cell, or of the cell itself if it holds none."""
    legs = [] if cell.name == SWITCHES else placements(layout, cell, SWITCHES)
    if not legs:
        return [(f"nfet array {number}", array, gates) for number, (array, gates) in enumerate(nfet_arrays(layers), 1)]

    # Find the arrays once in switch_leg and carry them into each placement
    leg = layout.cell(SWITCHES)
    own = {name: layer_region(layout, leg, COLLECTOR_LAYERS[name]) for name in ("nwell", "diff", "poly", "hvi")}
    arrays = nfet_arrays(own)
    found = []
    for place, trans in enumerate(legs, 1):
        for array, gates in arrays:
            found.append((f"nfet array {len(found) + 1} ({SWITCHES} {place})", array.transformed(trans), gates))
    return found


def check_collector(path, cell_name: str | None = None, limit: int = CONTACT_GAP) -> tuple:
    """Hold every thick-oxide nfet array to a closed, tapped collector ring; return the count and the failures."""
    layout, cell = read_top(path, cell_name)
    cell_name = cell.name
    print(f"rings: collector check of {cell_name} in {path}")
    layers = {name: flat_region(layout, cell, name, pair) for name, pair in COLLECTOR_LAYERS.items()}

    # Find the arrays
    arrays = collector_arrays(layout, cell, layers)
    if not arrays:
        raise BridgeError(f"no thick-oxide nfet array in {cell_name} (no poly over diff under hvi outside nwell)")
    failures = []
    for label, array, gates in arrays:
        print(f"rings: {label}, {gates} gates in {array.count()} active areas, {box_text(array.bbox())}")

        # Find the n+ tap loops in n-well loops around it
        taps, reason = well_taps(layers, array)
        if taps:
            reason = best_loop("n+ tap", taps, layers["licon"], limit)
        if reason:
            failures.append((label, f"collector ring open around {label}: {reason}"))
    return len(arrays), failures


def switch_devices(layout: db.Layout, top: db.Cell) -> list:
    """Name and area of every switch device cell placement and every thick-oxide array of switch_leg."""
    legs = placements(layout, top, SWITCHES)
    if not legs:
        raise BridgeError(f"no {SWITCHES} instance in {top.name}, so the switches cannot be found")
    leg = layout.cell(SWITCHES)
    switches = []

    # Place the device cells wherever they stand
    for index in sorted(leg.called_cells()):
        device = layout.cell(index)
        for trans in placements(layout, top, device.name):
            box = device.bbox().transformed(trans)
            switches.append((f"{device.name} at {box_text(box)}", db.Region(box)))

    # Find the thick-oxide arrays, placed or flat
    layers = {name: layer_region(layout, leg, pair) for name, pair in
              (("poly", POLY), ("diff", LAYERS["diff"]), ("hvi", LAYERS["hvi"]))}
    arrays = gate_arrays(layers["poly"] & layers["diff"] & layers["hvi"], layers["diff"])
    for trans in legs:
        for number, (array, _) in enumerate(arrays, 1):
            area = array.transformed(trans)
            switches.append((f"thick-oxide array {number} of {SWITCHES} at {box_text(area.bbox())}", area))
    if not switches:
        raise BridgeError(f"{SWITCHES} holds no device cell and no thick-oxide gate, so the switches cannot be found")
    return switches


def check_guard(path, cell_name: str | None = None, limit: int = CONTACT_GAP) -> tuple:
    """Hold every level_shifter placement to a closed, tapped p+ guard ring and n-well ring with no switch inside."""
    layout, cell = read_top(path, cell_name)
    cell_name = cell.name
    print(f"rings: guard ring check of {cell_name} in {path}")
    layers = {name: flat_region(layout, cell, name, pair) for name, pair in GUARD_LAYERS.items()}

    # Find the level shifters and the switches
    shifters = placements(layout, cell, SHIFTER)
    if not shifters:
        raise BridgeError(f"no {SHIFTER} instance in {cell_name}")
    switches = switch_devices(layout, cell)
    print(f"rings: {len(switches)} switch devices and arrays in {SWITCHES}")

    # Hold each placement, box and all, so that the rings of its own devices never count
    failures = []
    p_tap = layers["tap"] & layers["psdm"]
    for number, trans in enumerate(shifters, 1):
        label = f"{SHIFTER} {number}"
        target = db.Region(layout.cell(SHIFTER).bbox().transformed(trans))
        print(f"rings: {label} at {box_text(target.bbox())}")

        # Walk the p+ guard ring
        loops = enclosing_loops(p_tap, target)
        if loops:
            loops, reason = clear_of("p+ tap", loops, switches)
        else:
            reason = f"no closed p+ tap loop holds it, {open_reason('p+ tap', p_tap, target)}"
        if loops:
            reason = best_loop("p+ tap", loops, layers["licon"], limit, "its p+ tap loop's")
        if reason:
            failures.append((label, f"guard ring of {label}: {reason}"))

        # Walk the n-well ring
        taps, reason = well_taps(layers, target, switches)
        if taps:
            reason = best_loop("n+ tap", taps, layers["licon"], limit, "its n+ tap loop's")
        if reason:
            failures.append((label, f"guard ring of {label}: {reason}"))
    return len(shifters), failures


# Check, prefix of an input error, failing and passing verdicts
CHECKS = {
    "collector": (check_collector, "", "collector ring open around {failed} of {count} nfet arrays",
                  "collector ring closed and tapped around every nfet array ({count})"),
    "guard": (check_guard, "guard ring check cannot run: ",
              "guard ring fails around {failed} of {count} level_shifter instances",
              "guard ring and n-well ring closed, tapped and clear of the switches around every level_shifter "
              "instance ({count})"),
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m bridgesizer.layout.rings",
                                     description="Check the rings of a layout.")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the file's one top cell)")
    args = parser.parse_args(argv)
    check, prefix, failed_text, passed_text = CHECKS[args.check]
    started = time.perf_counter()
    try:
        count, failures = check(args.gds, args.cell)
    except BridgeError as error:
        print(f"rings: FAIL {prefix}{error}")
        return 1
    seconds = time.perf_counter() - started
    for _, failure in failures:
        print(f"rings: {failure}")
    if failures:
        failed = len({label for label, _ in failures})
        print(f"rings: FAIL {failed_text.format(failed=failed, count=count)} ({seconds:.1f} s)")
        return 1
    print(f"rings: PASS {passed_text.format(count=count)}, no licon gap over {um(CONTACT_GAP)} um ({seconds:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
