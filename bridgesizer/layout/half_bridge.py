"""half_bridge layout, SKY130"""

import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bridgesizer import gatedrive
from bridgesizer.errors import BridgeError, DesignError
from bridgesizer.layout import draw, gate_drive, switch_leg
from bridgesizer.layout.draw import LABEL_LAYERS, LAYERS, N_RING, P_RING, PIN_LAYERS, RULES, VIAS, Drawing, draw_ring

CELL = gatedrive.HALF_BRIDGE
SWITCH = switch_leg.CELL

# Nets of the guard rings of the logic corner
GUARD_NET = "VSS"
WELL_NET = "PVDD"


@dataclass
class Pin:
    name: str
    layer: str
    metal: db.Box
    pin: db.Box


@dataclass
class Terminal:
    """A met3 track end that the channel reaches, from its left or right."""

    net: str
    x: int
    bottom: int
    top: int
    side: str


@dataclass
class Trunk:
    net: str
    width: int
    box: db.Box = field(default_factory=db.Box)


def read_description(sizing: dict, source: str) -> tuple:
    """The gate-drive cells and half_bridge's instances, checked for one placement each."""
    instances = gatedrive.half_bridge_instances()
    used = {instance.cell for instance in instances}
    cells = {name: cell for name, cell in gatedrive.cells(sizing, source).items() if name in used}
    for port in (GUARD_NET, WELL_NET):
        if port not in gatedrive.HALF_BRIDGE_PORTS:
            raise DesignError(f"{CELL} has no port {port} for its guard rings")
    seen = set()
    for instance in instances:
        if instance.cell not in cells and instance.cell != SWITCH:
            raise DesignError(f"{CELL} instance {instance.name} is of an unknown cell {instance.cell}")
        if instance.cell in seen:
            raise DesignError(f"{CELL} places {instance.cell} twice; the layout places each cell once")
        seen.add(instance.cell)
        if instance.cell in cells:
            missing = [port for port in cells[instance.cell].ports if port not in instance.nets]
            if missing:
                raise DesignError(f"{CELL} instance {instance.name} leaves {', '.join(missing)} unconnected")
    if SWITCH not in seen:
        raise DesignError(f"{CELL} holds no {SWITCH}")
    return cells, instances


def labelled_pins(layout: db.Layout, cell: db.Cell) -> dict:
    """Labelled pins of a cell with the largest metal shape under each, its own or its subcells'."""
    pins = {}
    for metal, pair in LABEL_LAYERS.items():
        label = layout.find_layer(*pair)
        if label is None:
            continue
        for shape in cell.shapes(label).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
            pin = [box for box in (s.bbox() for s in cell.shapes(layout.layer(*PIN_LAYERS[metal])).each())
                   if box.overlaps(probe)]
            under = [item.shape().bbox().transformed(item.trans())
                     for item in cell.begin_shapes_rec_overlapping(layout.layer(*LAYERS[metal]), probe).each()]
            if not pin or not under:
                raise BridgeError(f"{cell.name}: label {shape.text.string} has no pin or metal under it")
            pins[shape.text.string] = Pin(shape.text.string, metal, max(under, key=lambda box: box.area()), pin[0])
    return pins


def switch_pins(layout: db.Layout, cell: db.Cell) -> dict:
    """Labelled pins of switch_leg with the metal shape under each."""
    return labelled_pins(layout, cell)


def order_trunks(trunks: dict, terminals: list) -> list:
    """Order trunks from left to right so that no left and right track ends of two nets overlap."""
    after = {net: set() for net in trunks}
    for left in terminals:
        for right in terminals:
            if left.side != "left" or right.side != "right" or left.net == right.net:
                continue
            if left.net in trunks and right.net in trunks and \
                    left.bottom < right.top + RULES["track_space"] and right.bottom < left.top + RULES["track_space"]:
                after[left.net].add(right.net)

    # Prefer nets reached only from the left at the left
    sides = {net: {terminal.side for terminal in terminals if terminal.net == net} for net in trunks}
    rank = {net: (0 if sides[net] == {"left"} else 2 if sides[net] == {"right"} else 1, number)
            for number, net in enumerate(trunks)}
    before = {net: sum(net in later for later in after.values()) for net in trunks}
    order = []
    while len(order) < len(trunks):
        ready = [net for net in trunks if net not in order and before[net] == 0]
        if not ready:
            left = ", ".join(net for net in trunks if net not in order)
            raise BridgeError(f"{CELL}: the channel cannot order the trunks of {left} without crossing track ends")
        chosen = min(ready, key=lambda net: rank[net])
        order.append(chosen)
        for net in after[chosen]:
            before[net] -= 1
    return order


def place_drivers(drivers: list, layouts: dict, switch_box: db.Box, gap: int) -> dict:
    """Put each taper beside the gate bus it drives, its output track within the bus."""
    offsets = {}
    below = None
    for instance, port, pin in sorted(drivers, key=lambda entry: -entry[2].metal.center().y):
        cell = layouts[instance.cell]
        track = cell.ports[port]
        bus = pin.metal
        dx = switch_box.left - gap - cell.box.right
        dy = bus.center().y - track.center().y
        if below is not None and cell.box.top + dy > below - RULES["cell_gap"]:
            dy = below - RULES["cell_gap"] - cell.box.top
        if track.bottom + dy < bus.bottom or track.top + dy > bus.top:
            raise BridgeError(f"{CELL}: {instance.cell}'s {port} track does not fit beside the {pin.name} bus "
                              f"({bus.bottom / 1000:.3f} to {bus.top / 1000:.3f} um)")
        offsets[instance.name] = (dx, dy)
        below = cell.box.bottom + dy
    return offsets


def draw_bridge(drawing: Drawing, track: db.Box, pin: Pin, switch_box: db.Box, switch_metal: dict):
    """Carry a taper's output track over switch_leg's edge onto its gate bus."""
    near = switch_box.left - RULES["bridge_gap"]
    run = db.Box(track.right, track.bottom, near, track.top)
    jump = db.Box(near - RULES["bridge_via"], track.bottom, pin.metal.right, track.top)
    pad = db.Box(pin.metal.left, track.bottom, pin.metal.right, track.top)

    # Keep clear of switch_leg's own metal
    for layer, box in (("met3", pad), ("met4", jump)):
        clash = switch_metal[layer] & db.Region(box.enlarged(RULES["track_space"], RULES["track_space"]))
        if not clash.is_empty():
            raise BridgeError(f"{CELL}: the bridge to {pin.name} meets switch_leg's {layer} at {clash.bbox()}")
    drawing.rect("met3", run)
    drawing.rect("met4", jump)
    drawing.rect("met3", pad)
    drawing.connect("via3", run, jump)
    drawing.connect("via3", pad, jump)
    drawing.connect("via2", pin.metal & pad, pad)


def draw_feed(drawing: Drawing, net: str, left: int, right: int, strips: dict, drivers: list, layouts: dict,
              offsets: dict):
    """Run a met5 column down from a supply strip to the output end of each taper track on that net."""
    strip = strips[net]
    low, high = strip.bottom, strip.top
    reached = []
    others = [box.enlarged(RULES["feed_space"] - 1, RULES["feed_space"] - 1)
              for other, box in strips.items() if other != net]
    for instance, _, _ in drivers:
        for port, port_net in instance.nets.items():
            if port_net != net:
                continue
            track = layouts[instance.cell].ports[port].moved(*offsets[instance.name])
            middle = track.center().y
            half = max(track.height(), RULES["feed_pad_h"]) // 2
            pad = db.Box(left, middle - half, right, middle + half)
            column = db.Box(left, min(low, pad.bottom), right, max(high, pad.top))

            # Leave a track that the column cannot reach past another supply's strip to the channel
            if any(column.overlaps(other) for other in others):
                continue
            low, high = column.bottom, column.top
            reached.append((track, pad))
    if not reached:
        return
    column = db.Box(left, low, right, high)
    drawing.rect("met5", column)
    for track, pad in reached:
        run = db.Box(track.right, track.bottom, right, track.top)
        drawing.rect("met3", run)
        drawing.rect("met4", pad)
        drawing.connect("via3", run, pad)
        drawing.connect("via4", pad, column)


def find_drivers(pins: dict, switch_instance, gate_instances: list) -> list:
    """The one gate-drive port on each gate bus of switch_leg."""
    drivers = []
    for pin in pins.values():
        if pin.layer != "met2":
            continue
        net = switch_instance.nets[pin.name]
        found = [(instance, port) for instance in gate_instances
                 for port, port_net in instance.nets.items() if port_net == net]
        if len(found) != 1:
            raise DesignError(f"{CELL}: net {net} on the {pin.name} bus is driven by {len(found)} gate-drive "
                              f"ports; the layout places exactly one beside the bus")
        drivers.append((found[0][0], found[0][1], pin))
    names = [instance.name for instance, _, _ in drivers]
    if len(set(names)) != len(names):
        raise DesignError(f"{CELL}: one cell drives two gate buses")
    return drivers


def plan_feeds(bus_nets: dict, drivers: list, switch_box: db.Box) -> tuple:
    """Columns for a met5 feed of each supply that the tapers share with switch_leg, and the room they need."""
    feeds = {}
    right = switch_box.left - RULES["bridge_gap"] - RULES["bridge_via"] - RULES["feed_margin"]
    for net in bus_nets:
        if any(net in instance.nets.values() for instance, _, _ in drivers):
            feeds[net] = (right - RULES["feed_w"], right)
            right -= RULES["feed_w"] + RULES["feed_space"]
    gap = max(RULES["driver_gap"], switch_box.left - right - RULES["feed_space"] + RULES["feed_margin"])
    return feeds, gap


def lay_trunks(trunks: dict, terminals: list, bus_nets: dict, right: int) -> int:
    """Set each trunk's box from the right edge of the channel leftwards and return the channel's left edge."""
    x = right
    for net in reversed(order_trunks(trunks, terminals)):
        trunk = trunks[net]
        ends = [terminal for terminal in terminals if terminal.net == net]
        low = min(terminal.bottom for terminal in ends) - RULES["trunk_end"]
        high = max(terminal.top for terminal in ends) + RULES["trunk_end"]
        if net in bus_nets:
            low = min(low, bus_nets[net].metal.bottom)
            high = max(high, bus_nets[net].metal.top)
        trunk.box = db.Box(x - trunk.width, low, x, high)
        x -= trunk.width + RULES["trunk_space"]
    return x + RULES["trunk_space"]


def draw_rings(drawing: Drawing, cells_box: db.Box, ties: list) -> db.Box:
    """Draw the p+ guard ring and the n-well ring round the logic corner, each with a met3 tie on its right."""
    margin = RULES["ring_margin"] + P_RING["psdm"]
    guard = cells_box.enlarged(margin, margin)
    guard_outer = draw_ring(drawing, guard.left, guard.bottom, guard.right, guard.top, P_RING)
    reach = RULES["ring_space"] + N_RING["nwell"]
    well = guard_outer.enlarged(reach, reach)
    well_outer = draw_ring(drawing, well.left, well.bottom, well.right, well.top, N_RING)
    for terminal, centre in zip(ties, (guard.right, well.right)):
        half = P_RING["met1"]
        drawing.stack(db.Box(centre - half, terminal.bottom, centre + half, terminal.top), "met1", "met3")
        terminal.x = centre - half
    return well_outer


def cover_hvi(drawing: Drawing, outer: db.Box, logic: list, layouts: dict, offsets: dict):
    """Cover the logic corner and its rings with one HVI, with a hole over each thin-oxide cell."""
    hvi = db.Region(outer.enlarged(RULES["hvi_margin"], RULES["hvi_margin"]))
    boxes = {instance.cell: layouts[instance.cell].box.moved(*offsets[instance.name]) for instance in logic}
    for instance in logic:
        if layouts[instance.cell].oxide != "thin":
            continue
        hole = boxes[instance.cell].enlarged(RULES["hvi_hole"], RULES["hvi_hole"])
        for other in logic:
            if layouts[other.cell].oxide != "thin" and boxes[other.cell].overlaps(hole):
                raise BridgeError(f"{CELL}: the HVI hole over {instance.cell} reaches {other.cell}")
        hvi -= db.Region(hole)
    for polygon in hvi.each():
        drawing.top.shapes(drawing.index["hvi"]).insert(polygon)


def label_ports(drawing: Drawing, strips: dict, trunks: dict, pins: dict, switch_instance):
    """Label each port on its met5 strip, its met4 trunk or switch_leg's own pin."""
    half = RULES["pin_w"] // 2
    inset = RULES["via4_inset"]
    for port in gatedrive.HALF_BRIDGE_PORTS:
        if port in strips:
            strip = strips[port]
            middle = strip.center().x
            drawing.label("met5", port, db.Box(middle - half, strip.bottom + inset, middle + half, strip.top - inset))
        elif port in trunks:
            trunk = trunks[port].box
            middle = trunk.center().y
            drawing.label("met4", port, db.Box(trunk.left, middle - half, trunk.right, middle + half))
        else:
            found = [pin for pin in pins.values() if switch_instance.nets[pin.name] == port]
            if not found:
                raise DesignError(f"{CELL}: port {port} reaches no cell")
            drawing.label(found[0].layer, port, found[0].pin)


def drop_crowded_cuts(cell: db.Cell, layer: int, space: int) -> int:
    """Remove every cut that overlaps or crowds one drawn before it.

    Where a track crosses a strap of its own net, the two via arrays land on one
    metal overlap and their cuts interleave; either array alone joins the two metals."""
    kept = {}
    crowded = []
    for shape in cell.shapes(layer).each():
        box = shape.bbox()
        reach = box.enlarged(space - 1, space - 1)
        key = (box.left // 1000, box.bottom // 1000)
        near = [other for dx in (-1, 0, 1) for dy in (-1, 0, 1) for other in kept.get((key[0] + dx, key[1] + dy), ())]
        if any(reach.overlaps(other) for other in near):
            crowded.append(shape)
        else:
            kept.setdefault(key, []).append(box)
    for shape in crowded:
        cell.shapes(layer).erase(shape)
    return len(crowded)


def assemble(layout: db.Layout, instances: tuple, layouts: dict, switch_cell: db.Cell) -> tuple:
    """Place the cells of one leg, ring the logic corner and wire the top level; return it and its trunks."""
    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top)
    top.insert(db.CellInstArray(switch_cell.cell_index(), db.Trans()))
    switch_box = switch_cell.bbox()
    pins = switch_pins(layout, switch_cell)
    switch_instance = next(instance for instance in instances if instance.cell == SWITCH)
    gate_instances = [instance for instance in instances if instance.cell != SWITCH]
    for name in switch_instance.nets:
        if name not in pins:
            raise BridgeError(f"{SWITCH} has no labelled pin {name}")

    # Put the tapers beside the gate buses, leaving room for the supply feeds
    drivers = find_drivers(pins, switch_instance, gate_instances)
    bus_nets = {switch_instance.nets[pin.name]: pin for pin in pins.values() if pin.layer == "met5"}
    feeds, gap = plan_feeds(bus_nets, drivers, switch_box)
    offsets = place_drivers(drivers, layouts, switch_box, gap)

    # Stack the logic corner bottom up, clear of its rings
    logic = [instance for instance in gate_instances if instance.name not in offsets]
    well_margin = RULES["ring_margin"] + 2 * P_RING["psdm"] + RULES["ring_space"] + 2 * N_RING["nwell"]
    y = switch_box.bottom + well_margin
    for instance in logic:
        box = layouts[instance.cell].box
        offsets[instance.name] = (-box.left, y - box.bottom)
        y += box.height() + RULES["cell_gap"]
    cells_box = db.Box()
    for instance in logic:
        cells_box += layouts[instance.cell].box.moved(*offsets[instance.name])

    # Collect the track ends that the channel joins, with a ring tie below and above the cells
    terminals = []
    for instance in gate_instances:
        dx, dy = offsets[instance.name]
        side = "left" if instance in logic else "right"
        for port, track in layouts[instance.cell].ports.items():
            track = track.moved(dx, dy)
            terminals.append(Terminal(instance.nets[port], track.right if side == "left" else track.left,
                                      track.bottom, track.top, side))
    low = cells_box.bottom - (RULES["ring_margin"] + RULES["tie_w"]) // 2
    high = cells_box.top + (RULES["ring_margin"] - RULES["tie_w"]) // 2
    ties = [Terminal(GUARD_NET, 0, low, low + RULES["tie_w"], "left"),
            Terminal(WELL_NET, 0, high, high + RULES["tie_w"], "left")]
    terminals += ties

    # Give a trunk to every net joined in the channel or labelled there
    counts = {}
    for terminal in terminals:
        counts[terminal.net] = counts.get(terminal.net, 0) + 1
    trunks = {}
    for terminal in terminals:
        net = terminal.net
        if net not in trunks and (counts[net] > 1 or net in gatedrive.HALF_BRIDGE_PORTS):
            trunks[net] = Trunk(net, RULES["supply_trunk_w"] if net in bus_nets else RULES["trunk_w"])
    right = min(layouts[instance.cell].box.left + offsets[instance.name][0] for instance, _, _ in drivers)
    channel_left = lay_trunks(trunks, terminals, bus_nets, right - RULES["channel_margin"]) \
        - RULES["channel_margin"]

    # Move the logic corner against the channel and place every gate-drive cell
    shift = channel_left - (cells_box.right + well_margin)
    for instance in logic:
        dx, dy = offsets[instance.name]
        offsets[instance.name] = (dx + shift, dy)
    cells_box = cells_box.moved(shift, 0)
    for terminal in terminals:
        if terminal.side == "left":
            terminal.x += shift
    for instance in gate_instances:
        top.insert(db.CellInstArray(layouts[instance.cell].cell.cell_index(), db.Trans(*offsets[instance.name])))
    well_outer = draw_rings(drawing, cells_box, ties)

    # Run each track end to its trunk
    for terminal in terminals:
        if terminal.net not in trunks:
            continue
        trunk = trunks[terminal.net].box
        if terminal.side == "left":
            run = db.Box(terminal.x, terminal.bottom, trunk.right, terminal.top)
        else:
            run = db.Box(trunk.left, terminal.bottom, terminal.x, terminal.top)
        drawing.rect("met3", run)
        drawing.connect("via3", run, trunk)
    for trunk in trunks.values():
        drawing.rect("met4", trunk.box)

    # Join the supply trunks to switch_leg's buses on met5 and feed the tapers' output ends
    strips = {}
    for net, pin in bus_nets.items():
        if net in trunks:
            trunk = trunks[net].box
            strips[net] = db.Box(trunk.left, pin.metal.bottom, pin.metal.left, pin.metal.top)
            drawing.rect("met5", strips[net])
            drawing.connect("via4", trunk, strips[net])
    for net, (left, right) in feeds.items():
        if net in strips:
            draw_feed(drawing, net, left, right, strips, drivers, layouts, offsets)

    # Carry each taper's output onto its gate bus
    switch_metal = {layer: db.Region(switch_cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
                    for layer in ("met3", "met4")}
    for instance, port, pin in drivers:
        track = layouts[instance.cell].ports[port].moved(*offsets[instance.name])
        draw_bridge(drawing, track, pin, switch_box, switch_metal)

    cover_hvi(drawing, well_outer, logic, layouts, offsets)
    label_ports(drawing, strips, trunks, pins, switch_instance)
    for via in ("via2", "via3", "via4"):
        drop_crowded_cuts(top, layout.layer(*LAYERS[via]), VIAS[via][1])
    drawing.rect("boundary", top.bbox())
    return top, {net: trunk.box for net, trunk in trunks.items()}


@dataclass
class Drawn:
    layout: db.Layout
    top: db.Cell
    cells: dict
    trunks: dict


def draw_half_bridge(sizing: dict, work_dir: Path, source: str = "sizing", extra: tuple = ()) -> Drawn:
    """Draw half_bridge, and the extra gate-drive cells beside it in the same layout."""
    work_dir = Path(work_dir).resolve()
    cells, instances = read_description(sizing, source)
    described = gatedrive.cells(sizing, source)
    for name in extra:
        if name not in described:
            raise DesignError(f"{source}: no gate-drive cell {name} to draw")
        cells[name] = described[name]
    sides = {side: switch_leg.read_side(sizing, side, source) for side in ("pfet", "nfet")}
    chosen = {name: gate_drive.plan_variants(cell, source) for name, cell in cells.items()}
    variants = list({variant.name: variant for table in chosen.values() for variant in table.values()}.values())
    for name, cell in cells.items():
        count = sum(device.instances for device in cell.devices)
        print(f"half_bridge: {name}, {count} devices in {len(set(chosen[name].values()))} variants")

    # Draw the switches and every device variant with Magic
    (work_dir / SWITCH).mkdir(parents=True, exist_ok=True)
    switch_gds = switch_leg.generate_devices(sides, work_dir / SWITCH)
    layout, _ = switch_leg.build_layout(sides, switch_gds, switch_leg.Rules())
    (work_dir / CELL).mkdir(parents=True, exist_ok=True)
    variant_gds = gate_drive.generate_variants(variants, work_dir / CELL)

    # Strap the variants and draw each gate-drive cell
    templates = {}
    for variant in variants:
        layout.read(str(variant_gds / f"{variant.name}.gds"))
        cell = layout.cell(variant.name)
        if cell is None:
            raise BridgeError(f"{variant_gds / variant.name}.gds holds no cell {variant.name}")
        templates[variant.name] = gate_drive.strap_device(layout, cell, variant)
    layouts = {name: gate_drive.draw_cell(layout, cell, chosen[name], templates) for name, cell in cells.items()}
    top, trunks = assemble(layout, instances, layouts, layout.cell(SWITCH))
    box = top.dbbox()
    print(f"half_bridge: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")
    return Drawn(layout, top, layouts, trunks)


def write_gds(layout: db.Layout, out_dir: Path, name: str) -> Path:
    """Write out_dir/NAME.gds beside the target and rename it when complete."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{name}.gds"
    handle, temporary = tempfile.mkstemp(prefix=f".{name}.", suffix=".gds", dir=out_dir)
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    print(f"{name}: wrote {target}")
    return target


def build_half_bridge(sizing: dict, out_dir: Path, work_dir: Path, source: str = "sizing") -> Path:
    """Draw half_bridge from the sizing and write out_dir/half_bridge.gds."""
    drawn = draw_half_bridge(sizing, work_dir, source)
    return write_gds(drawn.layout, out_dir, CELL)


def main(argv=None) -> int:
    return draw.cell_main(CELL, build_half_bridge, argv)


if __name__ == "__main__":
    sys.exit(main())
