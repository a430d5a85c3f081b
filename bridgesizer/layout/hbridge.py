"""hbridge layout, SKY130"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bridgesizer import gatedrive
from bridgesizer.errors import BridgeError, DesignError
from bridgesizer.layout import draw, half_bridge
from bridgesizer.layout.draw import LAYERS, RULES, Drawing

CELL = gatedrive.HBRIDGE
LEG = gatedrive.HALF_BRIDGE
MONITOR = gatedrive.RAIL_MONITOR

# Cells also written alone, each as the top cell of its own file
ALONE = ("level_shifter", MONITOR)

# Nets that the legs share with the rail monitor, and the leg ports that reach the channel below the block
SHARED = ("IDLE", "VDD", "PVDD", "VSS")
LANES = ("IN", "IDLE", "VDD")

# Spaces of the top-level wiring (nm)
SPACE = {"met3": 400, "met4": 400, "met5": 1600}
PAD = {"met3": 2000, "met4": 1200, "met5": 2000}


@dataclass
class Leg:
    name: str
    nets: dict
    trans: db.Trans


def read_description(sizing: dict, source: str) -> tuple:
    """The two legs and the monitor instance, checked against the wiring drawn here."""
    instances = gatedrive.hbridge_instances()
    cells = gatedrive.cells(sizing, source)
    ports = {LEG: gatedrive.HALF_BRIDGE_PORTS, MONITOR: cells[MONITOR].ports}
    for instance in instances:
        if instance.cell not in ports:
            raise DesignError(f"{CELL} instance {instance.name} is of an unknown cell {instance.cell}; "
                              f"the layout places {LEG} and {MONITOR}")
        missing = [port for port in ports[instance.cell] if port not in instance.nets]
        if missing:
            raise DesignError(f"{CELL} instance {instance.name} leaves {', '.join(missing)} unconnected")
        extra = [port for port in instance.nets if port not in ports[instance.cell]]
        if extra:
            raise DesignError(f"{CELL} instance {instance.name} names {', '.join(extra)}, "
                              f"which {instance.cell} does not have")
    legs = [instance for instance in instances if instance.cell == LEG]
    monitors = [instance for instance in instances if instance.cell == MONITOR]
    if len(legs) != 2 or len(monitors) != 1:
        raise DesignError(f"{CELL} holds {len(legs)} {LEG} and {len(monitors)} {MONITOR}; "
                          f"the layout places two legs and one monitor")
    monitor = monitors[0]

    # Hold the description to the wiring drawn below
    for leg in legs:
        for net in SHARED:
            if leg.nets[net] != monitor.nets[net]:
                raise DesignError(f"{CELL}: {leg.name}.{net} is on {leg.nets[net]}, not on the monitor's "
                                  f"{monitor.nets[net]}; the layout joins them")
    for port in ("IN", "OUT"):
        if legs[0].nets[port] == legs[1].nets[port]:
            raise DesignError(f"{CELL}: both legs put {port} on {legs[0].nets[port]}")
    reached = {net for instance in instances for net in instance.nets.values()}
    unreached = [port for port in gatedrive.HBRIDGE_PORTS if port not in reached]
    if unreached:
        raise DesignError(f"{CELL} port {', '.join(unreached)} reaches no instance")
    named = {net for leg in legs for net in (leg.nets["IN"], leg.nets["OUT"])} | {monitor.nets[net] for net in SHARED}
    unnamed = [net for net in named if net not in gatedrive.HBRIDGE_PORTS and net != monitor.nets["IDLE"]]
    if unnamed:
        raise DesignError(f"{CELL}: net {', '.join(unnamed)} reaches a leg but is no port of {CELL}")
    return legs, monitor


def flat_metal(layout: db.Layout, cell: db.Cell, trans: db.Trans, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).transformed(trans)


def flat_all(layout: db.Layout, cell: db.Cell, trans: db.Trans) -> db.Region:
    """Every drawn layer of a cell but its boundary, in one region."""
    region = db.Region()
    for name, pair in LAYERS.items():
        if name != "boundary":
            region += db.Region(cell.begin_shapes_rec(layout.layer(*pair)))
    return region.transformed(trans)


def clear(region: db.Region, box: db.Box, space: int, own=()) -> bool:
    """True if no shape of the region but the given own boxes comes within space of a box."""
    near = region & db.Region(box.enlarged(space, space))
    for shape in own:
        near -= db.Region(shape.enlarged(space, space))
    return near.is_empty()


def require_clear(region: db.Region, box: db.Box, layer: str, what: str, own=()):
    if not clear(region, box, SPACE[layer], own):
        raise BridgeError(f"{CELL}: the {what} meets a leg's {layer} near {box.to_dtype(0.001)}")


def pad(centre_x: int, bottom: int, width: int, height: int) -> db.Box:
    return db.Box(centre_x - width // 2, bottom, centre_x + width // 2, bottom + height)


def facing_edge(layout: db.Layout, cell: db.Cell, bus: db.Box) -> db.Box:
    """The right edge of the met5 shape that holds a bus, as a 1 nm strip."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["met5"]))).merged()
    shape = metal.interacting(db.Region(bus))
    frame = shape.bbox()
    return (shape & db.Region(db.Box(frame.right - 1, frame.bottom, frame.right, frame.top))).bbox()


def join_buses(drawing: Drawing, left: db.Box, right: db.Box, metals: dict, layers: tuple) -> db.Box:
    """Bridge two facing edges of one net across the gap between the legs."""
    if left.right > right.left or left.bottom != right.bottom or left.top != right.top:
        raise BridgeError(f"{CELL}: the buses at {left.to_dtype(0.001)} and {right.to_dtype(0.001)} do not face")
    bar = db.Box(left.right, left.bottom, right.left, left.top)
    for layer in layers:
        require_clear(metals[layer], bar, layer, "bar between the legs", own=(left, right))
        drawing.rect(layer, bar)
    if len(layers) > 1:
        drawing.connect("via4", bar, bar)
    return bar


def place_monitor(monitor, legs_all: db.Region, metals: dict, lanes: dict, pvdd: db.Box, low: int, high: int):
    """Stand the monitor on its end left of leg A's channel, as low as its runs to the channel allow."""
    rotation = db.Trans(db.Trans.R90, 0, 0)
    box = monitor.box.transformed(rotation)
    right = min(lane.left for lane in lanes.values()) - RULES["cell_gap"]
    tracks = {port: track.transformed(rotation) for port, track in monitor.ports.items()}
    order = sorted(tracks, key=lambda port: tracks[port].left)
    if order[0] != "VSS":
        raise BridgeError(f"{CELL}: {MONITOR}'s VSS track is not its outermost, so it cannot leave below the others")
    pitch = RULES["trunk_w"] + RULES["trunk_space"]
    targets = {"VDD": lanes["VDD"], "IDLE": lanes["IDLE"], "PVDD": pvdd}
    below = RULES["trunk_space"] + (len(order) - 1) * pitch + PAD["met3"]

    # Clip the legs to the monitor's column once, so that each trial position is checked quickly
    dx = right - box.right
    reach = max(SPACE.values()) + RULES["cell_gap"]
    left = min(box.left + dx, tracks["VSS"].right + dx - PAD["met3"]) - reach
    column = db.Region(db.Box(left, low - reach, max(target.right for target in targets.values()) + reach, high))
    legs_all = legs_all & column
    metals = {layer: metals[layer] & column for layer in ("met3", "met4")}
    for y in range(low, high - box.height() - below, 500):
        trans = db.Trans(right - box.right, y + below - box.bottom)
        placed = box.moved(trans.disp.x, trans.disp.y)
        if not clear(legs_all, placed, RULES["cell_gap"]):
            continue

        # Turn the rightmost track first, so that each run passes below the ends of the tracks right of it
        runs = {}
        level = placed.bottom - RULES["trunk_space"]
        for port in reversed(order[1:]):
            track = tracks[port].moved(trans.disp.x, trans.disp.y)
            runs[port] = db.Box(track.left, level - RULES["trunk_w"], targets[port].right, level)
            level -= pitch
        track = tracks["VSS"].moved(trans.disp.x, trans.disp.y)
        foot = db.Box(track.right - PAD["met3"], level - PAD["met3"], track.right, level)
        if all(clear(metals["met3"], run, SPACE["met3"]) for run in runs.values()) and \
                all(clear(metals[layer], foot, SPACE[layer]) for layer in ("met3", "met4")):
            return trans, rotation, runs, foot
    raise BridgeError(f"{CELL}: no room for {MONITOR} left of leg A's channel")


def build_layout(layout: db.Layout, leg_cell: db.Cell, trunks: dict, monitor, legs: list) -> db.Cell:
    """Place both legs, the second mirrored so that the switches face each other, and the rail monitor."""
    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top)
    box = leg_cell.bbox()
    shift = -box.right - RULES["leg_gap"] // 2
    places = [Leg(legs[0].name, legs[0].nets, db.Trans(shift, 0)),
              Leg(legs[1].name, legs[1].nets, db.Trans(db.Trans.M90, -shift, 0))]
    for leg in places:
        top.insert(db.CellInstArray(leg_cell.cell_index(), leg.trans))
    a, b = places
    legs_all = flat_all(layout, leg_cell, a.trans) + flat_all(layout, leg_cell, b.trans)
    metals = {name: flat_metal(layout, leg_cell, a.trans, name) + flat_metal(layout, leg_cell, b.trans, name)
              for name in ("met3", "met4", "met5")}
    pins = half_bridge.labelled_pins(layout, leg_cell)
    for port in gatedrive.HALF_BRIDGE_PORTS:
        if port not in pins:
            raise BridgeError(f"{LEG} has no labelled pin {port}")
    for port in LANES:
        if pins[port].layer != "met4" or pins[port].metal != trunks.get(port):
            raise BridgeError(f"{LEG}'s {port} is not labelled on its met4 trunk")
    if "PVDD" not in trunks:
        raise BridgeError(f"{LEG} has no PVDD trunk")

    # Join the switches' PVDD and VSS buses between the legs
    switch = next((instance for instance in leg_cell.each_inst() if instance.cell.name == half_bridge.SWITCH), None)
    if switch is None:
        raise BridgeError(f"{LEG} holds no {half_bridge.SWITCH}")
    buses = {name: pin.metal for name, pin in half_bridge.labelled_pins(layout, switch.cell).items()
             if pin.layer == "met5"}
    for net in ("PVDD", "VSS"):
        if net not in buses:
            raise BridgeError(f"{half_bridge.SWITCH} has no met5 {net} bus")
    edges = {net: facing_edge(layout, switch.cell, buses[net]).transformed(switch.trans) for net in ("PVDD", "VSS")}
    bars = {net: join_buses(drawing, edge.transformed(a.trans), edge.transformed(b.trans), metals, ("met4", "met5"))
            for net, edge in edges.items()}

    # Stand the monitor left of leg A's channel
    lanes = {leg.name: {port: trunks[port].transformed(leg.trans) for port in LANES} for leg in places}
    pvdd = trunks["PVDD"].transformed(a.trans)
    trans, rotation, runs, foot = place_monitor(monitor, legs_all, metals, lanes[a.name], pvdd, box.bottom,
                                                 box.top)
    placement = trans * rotation
    top.insert(db.CellInstArray(monitor.cell.cell_index(), placement))
    tracks = {port: track.transformed(placement) for port, track in monitor.ports.items()}
    for port, run in runs.items():
        track = tracks[port]
        riser = db.Box(track.left, run.bottom, track.right, track.bottom)
        drawing.rect("met3", riser)
        drawing.rect("met3", run)
    drawing.connect("via3", runs["PVDD"], pvdd)

    # Take the monitor's VSS down over leg A's logic corner on met5
    track = tracks["VSS"]
    drawing.rect("met3", db.Box(track.left, foot.bottom, track.right, track.bottom))
    drawing.rect("met3", foot)

    # Lay the channel below the block, IDLE nearest
    pitch = RULES["trunk_w"] + RULES["trunk_space"]
    channel_top = box.bottom - RULES["channel_margin"]
    rows = {}
    for number, net in enumerate(("IDLE", "VDD", "VSS")):
        high = channel_top - number * pitch
        rows[net] = (high - RULES["trunk_w"], high)
    column = db.Box(foot.left, rows["VSS"][0] - (PAD["met5"] - RULES["trunk_w"]) // 2, foot.right, foot.top)
    require_clear(metals["met5"], column, "met5", f"column of {MONITOR}'s VSS")
    drawing.rect("met5", column)
    for end in (foot, db.Box(foot.left, column.bottom, foot.right, column.bottom + PAD["met5"])):
        drawing.rect("met4", end)
        drawing.connect("via4", end, column)
    channel = {
        "IDLE": db.Box(lanes[a.name]["IDLE"].left, rows["IDLE"][0], lanes[b.name]["IDLE"].right, rows["IDLE"][1]),
        "VDD": db.Box(lanes[a.name]["VDD"].left, rows["VDD"][0], lanes[b.name]["VDD"].right, rows["VDD"][1]),
        "VSS": db.Box(column.left, rows["VSS"][0], RULES["trunk_w"] // 2, rows["VSS"][1]),
    }
    for net, row in channel.items():
        drawing.rect("met3", row)
    drawing.connect("via3", foot, foot)
    drawing.connect("via3", channel["VSS"], db.Box(foot.left, column.bottom, foot.right, column.bottom + PAD["met5"]))

    # Take the monitor's VSS up into the VSS bar at the middle
    half = RULES["trunk_w"] // 2
    riser = db.Box(-half, channel["VSS"].bottom, half, bars["VSS"].bottom + RULES["trunk_w"])
    drawing.rect("met4", riser)
    drawing.connect("via3", channel["VSS"], riser)

    # Run each leg's IN, VDD and IDLE trunk down its own lane to the channel, and leg A's up to the monitor
    pin_rows = {"IN": rows["VSS"][0] - RULES["trunk_space"], "VDD": rows["VSS"][0] - RULES["trunk_space"]
                - PAD["met5"] - SPACE["met5"]}
    pin_pads = {}
    for leg in places:
        for port, lane in lanes[leg.name].items():
            net = leg.nets[port]
            low = channel[net].bottom if net in channel else None
            if port == "IN" or (port == "VDD" and leg is a):
                low = pin_rows[port] - PAD["met5"]
            high = runs[port].top if leg is a and port in runs else lane.top
            wire = db.Box(lane.left, low, lane.right, high)
            require_clear(metals["met4"], wire, "met4", f"{leg.name} {port} lane", own=(lane,))
            drawing.rect("met4", wire)
            if net in channel:
                drawing.connect("via3", channel[net], wire)
            if leg is a and port in runs:
                drawing.connect("via3", runs[port], wire)
            if low < channel["VSS"].bottom:
                middle = lane.center().x
                landing = pad(middle, low, PAD["met4"], PAD["met5"])
                top_pad = pad(middle, low, PAD["met5"], PAD["met5"])
                drawing.rect("met4", landing)
                drawing.rect("met5", top_pad)
                drawing.connect("via4", landing, top_pad)
                pin_pads[net] = top_pad

    # Label every port on met5
    half_pin = RULES["pin_w"] // 2
    inset = RULES["via4_inset"]
    for net, bar in bars.items():
        middle = bar.center().x
        drawing.label("met5", net, db.Box(max(bar.left, middle - half_pin), bar.bottom + inset,
                                          min(bar.right, middle + half_pin), bar.top - inset))
    for leg in places:
        drawing.label("met5", leg.nets["OUT"], pins["OUT"].pin.transformed(leg.trans))
    for net, top_pad in pin_pads.items():
        drawing.label("met5", net, top_pad)
    labelled = set(drawing.wiring.pins)
    if labelled != set(gatedrive.HBRIDGE_PORTS):
        raise BridgeError(f"{CELL}: labelled {', '.join(sorted(labelled))}, not the ports "
                          f"{', '.join(gatedrive.HBRIDGE_PORTS)}")
    drawing.rect("boundary", top.bbox())
    return top


def write_alone(layout: db.Layout, cell_layout, out_dir: Path) -> Path:
    """Write one gate-drive cell as the top cell of its own file, each port labelled on its met3 track."""
    alone = db.Layout()
    alone.dbu = layout.dbu
    top = alone.create_cell(cell_layout.name)
    top.copy_tree(cell_layout.cell)
    drawing = Drawing(alone, top)
    for port, track in cell_layout.ports.items():
        drawing.label("met3", port, db.Box(track.left, track.bottom, track.left + RULES["pin_w"], track.top))
    return half_bridge.write_gds(alone, out_dir, cell_layout.name)


def build_hbridge(sizing: dict, out_dir: Path, work_dir: Path, source: str = "sizing") -> Path:
    """Draw hbridge from the sizing and write out_dir/hbridge.gds, with level_shifter and rail_monitor alone."""
    legs, _ = read_description(sizing, source)
    drawn = half_bridge.draw_half_bridge(sizing, work_dir, source, extra=(MONITOR,))
    top = build_layout(drawn.layout, drawn.top, drawn.trunks, drawn.cells[MONITOR], legs)
    box = top.dbbox()
    print(f"hbridge: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")
    target = half_bridge.write_gds(drawn.layout, out_dir, CELL)
    for name in ALONE:
        write_alone(drawn.layout, drawn.cells[name], out_dir)
    return target


def main(argv=None) -> int:
    return draw.cell_main(CELL, build_hbridge, argv)


if __name__ == "__main__":
    sys.exit(main())
