"""switch_leg layout, SKY130"""

import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bridgesizer.errors import BridgeError, DesignError, KitError
from bridgesizer.files import write_json
from bridgesizer.kits import get_kit, require_tool
from bridgesizer.layout import draw, ledger
from bridgesizer.layout.draw import LAYERS, Drawing, shape_boxes, snap

CELL = "switch_leg"
SIDES = {"pfet": "sky130_fd_pr__pfet_g5v0d10v5", "nfet": "sky130_fd_pr__nfet_g5v0d10v5"}
DEVICE_TCL = Path(__file__).with_name("sky130_devices.tcl")


@dataclass
class Rules:
    """Drawing choices of the power routing, in nm."""

    column_w: int = 300          # met1 and met2 over each source and drain column
    band_target: int = 6800      # height of one met3 strap across the fingers
    bands: int = 0               # straps per finger height, 0 to derive from band_target
    band_gap: int = 400
    comb_w: int = 6000           # met4 and met5 fingers over the arrays
    comb_gap: int = 1600
    bus_h: int = 20000           # PVDD, OUT and VSS buses on met4 and met5
    gate_bus_w: int = 2000
    gate_bus_gap: int = 1000
    hvi_margin: int = 500
    pin_w: int = 2000            # pin shape along each bus
    columns: tuple = ()          # instances per row (nfet, pfet), empty to choose
    collector: bool = True       # n-well ring to PVDD around the nfet array
    collector_space: int = 2000
    collector_strap_w: int = 3000


@dataclass
class Device:
    """Geometry of one generated device cell, in its own nm."""

    cell: db.Cell
    boundary: db.Box
    diff: db.Box
    columns: list
    top_pads: db.Box
    bottom_pads: db.Box
    contacts: list


def read_side(sizing: dict, side: str, source: str) -> dict:
    try:
        leg = sizing[CELL]
        entry = leg[side]
    except (KeyError, TypeError):
        raise DesignError(f"{source}: no '{CELL}.{side}' entry in the sizing") from None
    values = {}
    kinds = {str: "a name", float: "a number", int: "a whole number"}
    for key, kind in (("model", str), ("l_um", float), ("finger_w_um", float), ("nf", int), ("instances", int)):
        if key not in entry:
            raise DesignError(f"{source}: '{CELL}.{side}' has no '{key}'")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (str,) if kind is str else (int, float)) \
                or (kind is int and value != int(value)):
            raise DesignError(f"{source}: '{CELL}.{side}.{key}' = {value!r} is not {kinds[kind]}")
        values[key] = kind(value)
    if values["model"] != SIDES[side]:
        raise DesignError(f"{source}: '{CELL}.{side}.model' is {values['model']}, the layout draws {SIDES[side]}")
    if values["nf"] < 2 or values["nf"] % 2:
        raise DesignError(f"{source}: '{CELL}.{side}.nf' = {values['nf']} must be even, so both outer columns are drains")
    if values["instances"] < 1:
        raise DesignError(f"{source}: '{CELL}.{side}.instances' = {values['instances']} must be at least 1")
    if not 0.42 <= values["finger_w_um"] <= 100:
        raise DesignError(f"{source}: '{CELL}.{side}.finger_w_um' = {values['finger_w_um']} is outside 0.42 to 100 um")
    if values["l_um"] < 0.5:
        raise DesignError(f"{source}: '{CELL}.{side}.l_um' = {values['l_um']} is below the 0.5 um minimum")
    if "fingers" in entry and int(entry["fingers"]) != values["nf"] * values["instances"]:
        raise DesignError(f"{source}: '{CELL}.{side}.fingers' = {entry['fingers']} is not nf times instances")
    return values


def generate_devices(sides: dict, work_dir: Path) -> Path:
    """Draw each device variant with Magic's own generator and stream it out."""
    magic = require_tool("magic")
    kit = get_kit("sky130")
    magicrc = kit.magicrc
    if not magicrc.is_file():
        raise KitError(f"kit sky130: Magic startup file {magicrc} does not exist")

    # Write the batch script
    gds_dir = work_dir / "devices"
    gds_dir.mkdir(parents=True, exist_ok=True)
    entries = []
    for side, values in sides.items():
        entries.append(f"{{{CELL}_{side} {side} {values['finger_w_um']:g} {values['l_um']:g} {values['nf']}}}")
    script = work_dir / "devices.tcl"
    script.write_text(
        f"set device_list [list {' '.join(entries)}]\n"
        f"set gds_dir {{{gds_dir}}}\n"
        f"source {{{DEVICE_TCL}}}\n"
    )

    # Run Magic in batch
    log = work_dir / "devices.log"
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)]
    print(f"switch_leg: drawing {len(sides)} device variants with Magic")
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work_dir, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    for side in sides:
        gds = gds_dir / f"{CELL}_{side}.gds"
        if result.returncode != 0 or not gds.is_file() or f"switch device {CELL}_{side}:" not in text:
            raise BridgeError(f"Magic did not draw {CELL}_{side} (exit {result.returncode}); "
                              f"script {script}, log {log}")
    return gds_dir


def column_contacts(cell: db.Cell, column: db.Box, diff: db.Box, index: dict) -> ledger.ColumnContacts:
    """Contact cuts, local interconnect and diffusion gap of one source or drain column."""
    def inside(layer):
        return sorted((box for box in shape_boxes(cell, index[layer])
                       if column.left <= box.center().x <= column.right
                       and diff.bottom <= box.center().y <= diff.top), key=lambda box: box.center().y)

    licon = inside("licon")
    mcon = inside("mcon")
    li = inside("li")
    if not licon or not mcon or not li:
        raise BridgeError(f"device cell {cell.name}: the column at x = {column.center().x} nm lacks "
                          "licon, mcon or li")
    hops = tuple(min(abs(cut.center().y - via.center().y) for via in mcon) for cut in licon)

    # Measure the diffusion from the nearest gate edge to the licon cuts
    edges = []
    for gate in shape_boxes(cell, index["poly"]):
        if gate.top < diff.top or gate.bottom > diff.bottom:
            continue
        if gate.right <= licon[0].left:
            edges.append(licon[0].left - gate.right)
        elif gate.left >= licon[0].right:
            edges.append(gate.left - licon[0].right)
    if not edges:
        raise BridgeError(f"device cell {cell.name}: no gate beside the column at x = {column.center().x} nm")
    return ledger.ColumnContacts(len(licon), len(mcon), li[0].width(), hops, min(edges))


def analyse_device(layout: db.Layout, cell: db.Cell, nf: int, index: dict) -> Device:
    """Find columns, gate pads and ring of a generated device."""
    name = cell.name
    boundary = db.Region(cell.shapes(index["boundary"])).bbox()
    diff = db.Region(cell.shapes(index["diff"])).bbox()
    if boundary.empty() or diff.empty():
        raise BridgeError(f"device cell {name}: no boundary or diffusion in Magic's output")

    # Sort first-metal shapes
    columns, top_pads, bottom_pads, ring = [], [], [], []
    for box in shape_boxes(cell, index["met1"]):
        inside_x = box.left >= diff.left and box.right <= diff.right
        if inside_x and box.bottom >= diff.bottom and box.top <= diff.top and box.height() > box.width():
            columns.append(box)
        elif inside_x and box.bottom >= diff.top:
            top_pads.append(box)
        elif inside_x and box.top <= diff.bottom:
            bottom_pads.append(box)
        else:
            ring.append(box)
    columns.sort(key=lambda box: box.center().x)
    if len(columns) != nf + 1 or len(top_pads) != nf or len(bottom_pads) != nf:
        raise BridgeError(f"device cell {name}: found {len(columns)} columns, {len(top_pads)} and "
                          f"{len(bottom_pads)} gate pads for nf = {nf}")

    def union(boxes):
        total = db.Box()
        for box in boxes:
            total += box
        return total

    if ring or db.Region(cell.shapes(index["tap"])).is_empty():
        raise BridgeError(f"device cell {name}: the guard ring is missing or carries metal")
    contacts = [column_contacts(cell, column, diff, index) for column in columns]
    return Device(cell, boundary, diff, columns, union(top_pads), union(bottom_pads), contacts)


def split_bands(bottom: int, top: int, rules: Rules) -> list:
    """Split a finger's height into straps, alternately drain and source, drain first."""
    height = top - bottom
    count = rules.bands or max(2, 2 * round(height / (2 * rules.band_target)))
    while count > 2 and (height - (count - 1) * rules.band_gap) / count < 1000:
        count -= 1
    band = snap((height - (count - 1) * rules.band_gap) // count)
    bands = []
    for k in range(count):
        y0 = bottom + k * (band + rules.band_gap)
        bands.append((y0, y0 + band, "drain" if k % 2 == 0 else "source"))
    return bands


def draw_array(drawing: Drawing, side: str, device: Device, instances: int, columns: int, origin: tuple,
               rules: Rules) -> dict:
    """Place one side's instances and strap fingers, rings and gates up to met3."""
    pitch_x = device.boundary.width()
    pitch_y = device.boundary.height()
    rows = math.ceil(instances / columns)
    x_left, y_bottom = origin
    row_spans = []
    gate_bars = []

    for row in range(rows):
        count = min(columns, instances - row * columns)
        dy = y_bottom - device.boundary.bottom + row * pitch_y
        dx0 = x_left - device.boundary.left

        # Place the instances of this row
        for k in range(count):
            dx = dx0 + k * pitch_x
            drawing.top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(int(dx), int(dy))))

        row_x0 = dx0 + device.boundary.left
        row_x1 = dx0 + (count - 1) * pitch_x + device.boundary.right
        bands = [(b0 + dy, b1 + dy, kind) for b0, b1, kind in split_bands(device.diff.bottom, device.diff.top, rules)]

        # Strap every column on met1 and met2
        half = rules.column_w // 2
        for k in range(count):
            dx = dx0 + k * pitch_x
            for number, column in enumerate(device.columns):
                kind = "drain" if number % 2 == 0 else "source"
                xc = column.center().x + dx
                y0 = column.bottom + dy
                y1 = column.top + dy
                drawing.box("met1", xc - half, y0, xc + half, y1)
                drawing.box("met2", xc - half, y0, xc + half, y1)
                via1 = drawing.cuts("via1", xc - half, y0 + 85, xc + half, y1 - 85)
                via2 = []
                for b0, b1, band_kind in bands:
                    if band_kind == kind:
                        cuts = drawing.cuts("via2", xc - 100, max(b0, y0 + 85) + 100, xc + 100,
                                            min(b1, y1 - 85) - 100)
                        via2.append((b0, b1, cuts))
                fingers = 1 if number in (0, len(device.columns) - 1) else 2
                drawing.wiring.columns.append(ledger.Column(side, kind, fingers, y0, y1, rules.column_w, via1,
                                                            tuple(via2), device.contacts[number]))

        # Tie each guard ring side to the source straps
        for k in range(count + 1):
            xe = row_x0 + k * pitch_x
            for b0, b1, band_kind in bands:
                if band_kind == "source":
                    drawing.cuts("mcon", xe - 85, b0 + 100, xe + 85, b1 - 100)
                    drawing.box("met1", xe - half, b0, xe + half, b1)
                    drawing.box("met2", xe - half, b0, xe + half, b1)
                    drawing.cuts("via1", xe - half, b0 + 100, xe + half, b1 - 100)
                    drawing.cuts("via2", xe - 100, b0 + 100, xe + 100, b1 - 100)

        # Run met3 straps across the row
        strap_x0 = row_x0 - 250
        strap_x1 = row_x1 + 250
        for b0, b1, band_kind in bands:
            drawing.box("met3", strap_x0, b0, strap_x1, b1)
            drawing.wiring.bands.append(ledger.Band(side, band_kind, row, strap_x0, strap_x1, b0, b1,
                                                    (row_x0, row_x1), count))

        # Join gate pads at both finger ends
        for pads, upper in ((device.top_pads, True), (device.bottom_pads, False)):
            g0, g1 = (pads.bottom, pads.top + 100) if upper else (pads.bottom - 100, pads.top)
            for k in range(count):
                dx = dx0 + k * pitch_x
                drawing.box("met1", pads.left + dx, g0 + dy, pads.right + dx, g1 + dy)
                drawing.cuts("via1", pads.left + dx + 85, g0 + dy, pads.right + dx - 85, g1 + dy)
            gate_bars.append((g0 + dy, g1 + dy))

        row_spans.append((row_x0, row_x1, bands))

    # Frame of the array: ring centre lines
    x0 = x_left
    x1 = x_left + min(columns, instances) * pitch_x
    y1 = y_bottom + rows * pitch_y
    drawing.wiring.arrays[side] = (x0, x1, y_bottom, y1)
    return {"x0": x0, "x1": x1, "y0": y_bottom, "y1": y1, "rows": row_spans, "gate_bars": gate_bars}


def draw_comb(drawing: Drawing, side: str, array: dict, x0: int, x1: int, drain_to: tuple, source_to: tuple,
              rules: Rules):
    """Interleave drain and source fingers on met4 and met5 over an array."""
    width = x1 - x0
    count = max(2, int((width + rules.comb_gap) // (rules.comb_w + rules.comb_gap)))
    finger_w = snap((width + rules.comb_gap) // count - rules.comb_gap)
    pitch = finger_w + rules.comb_gap
    for k in range(count):
        kind = "drain" if k % 2 == 0 else "source"
        f0 = x0 + k * pitch
        f1 = f0 + finger_w
        y0, y1 = drain_to if kind == "drain" else source_to
        drawing.box("met4", f0, y0, f1, y1)
        drawing.box("met5", f0, y0, f1, y1)

        # Keep the finger's via4 over the array, clear of the bus's own cuts
        via4 = drawing.cuts("via4", f0 + 310, max(y0, array["y0"]) + 310, f1 - 310, min(y1, array["y1"]) - 310)
        drawing.wiring.fingers.append(ledger.Finger(side, kind, k, f0, f1, y0, y1, via4))

        # Drop to the matching met3 straps
        for row, (row_x0, row_x1, bands) in enumerate(array["rows"]):
            c0 = max(f0, row_x0 - 250)
            c1 = min(f1, row_x1 + 250)
            if c1 - c0 < 500:
                continue
            for b0, b1, band_kind in bands:
                if band_kind == kind:
                    cuts = drawing.cuts("via3", c0 + 100, b0 + 100, c1 - 100, b1 - 100)
                    if cuts:
                        drawing.wiring.via3.append(ledger.Via3Array(side, kind, k, row, (b0, b1), c0 + 100,
                                                                    c1 - 100, cuts))


def draw_bus(drawing: Drawing, name: str, x0, y0, x1, y1):
    drawing.box("met4", x0, y0, x1, y1)
    drawing.box("met5", x0, y0, x1, y1)
    via4 = drawing.cuts("via4", x0 + 310, y0 + 310, x1 - 310, y1 - 310)
    drawing.wiring.buses[name] = ledger.Bus(name, int(x0), int(y0), int(x1), int(y1), via4)


def draw_gate_bus(drawing: Drawing, array: dict, rules: Rules) -> db.Box:
    """Collect the gate bars of an array into met2 buses on both sides."""
    left = array["x0"] - rules.gate_bus_gap - rules.gate_bus_w
    right = array["x1"] + rules.gate_bus_gap + rules.gate_bus_w
    bottom = min(g0 for g0, _ in array["gate_bars"])
    top = max(g1 for _, g1 in array["gate_bars"])
    for g0, g1 in array["gate_bars"]:
        drawing.box("met2", left, g0, right, g1)
    drawing.box("met2", left, bottom, left + rules.gate_bus_w, top)
    drawing.box("met2", right - rules.gate_bus_w, bottom, right, top)
    return db.Box(int(left), int(bottom), int(left + rules.gate_bus_w), int(top))


def draw_collector(drawing: Drawing, inner: db.Box, top_y: int, rules: Rules) -> tuple:
    """Draw an n-well ring with its n+ tap around a box and strap both sides up to top_y on met3."""
    half = {"nwell": 800, "nsdm": 375, "tap": 250, "li": 165, "met1": 165}
    cx0 = inner.left - rules.collector_space - half["nwell"]
    cx1 = inner.right + rules.collector_space + half["nwell"]
    cy0 = inner.bottom - rules.collector_space - half["nwell"]
    cy1 = inner.top + rules.collector_space + half["nwell"]

    # Draw the ring layers side by side
    for layer, h in half.items():
        drawing.box(layer, cx0 - h, cy0 - h, cx1 + h, cy0 + h)
        drawing.box(layer, cx0 - h, cy1 - h, cx1 + h, cy1 + h)
        drawing.box(layer, cx0 - h, cy0 - h, cx0 + h, cy1 + h)
        drawing.box(layer, cx1 - h, cy0 - h, cx1 + h, cy1 + h)
    for via in ("licon", "mcon"):
        drawing.cuts(via, cx0 + 400, cy0 - 85, cx1 - 400, cy0 + 85)
        drawing.cuts(via, cx0 + 400, cy1 - 85, cx1 - 400, cy1 + 85)
        drawing.cuts(via, cx0 - 85, cy0 + 400, cx0 + 85, cy1 - 400)
        drawing.cuts(via, cx1 - 85, cy0 + 400, cx1 + 85, cy1 - 400)

    # Strap the vertical sides on met2 and met3
    strap = rules.collector_strap_w // 2
    straps = []
    for xc in (cx0, cx1):
        drawing.box("met2", xc - 165, cy0 + 400, xc + 165, cy1 - 400)
        drawing.cuts("via1", xc - 165, cy0 + 400, xc + 165, cy1 - 400)
        drawing.cuts("via2", xc - 165, cy0 + 400, xc + 165, cy1 - 400)
        drawing.box("met3", xc - strap, cy0 + 300, xc + strap, top_y)
        straps.append((xc - strap, xc + strap))
    outer = db.Box(cx0 - half["nwell"], cy0 - half["nwell"], cx1 + half["nwell"], cy1 + half["nwell"])
    return outer, straps


def choose_columns(sides: dict, devices: dict, rules: Rules) -> dict:
    """Pick instances per row for the smallest, squarest leg."""
    best = None
    extra_height = 3 * rules.bus_h + 4 * rules.comb_gap
    for n_columns in range(1, sides["nfet"]["instances"] + 1):
        for p_columns in range(1, sides["pfet"]["instances"] + 1):
            width = height = 0
            for side, columns in (("nfet", n_columns), ("pfet", p_columns)):
                box = devices[side].boundary
                rows = math.ceil(sides[side]["instances"] / columns)
                width = max(width, columns * box.width())
                height += rows * box.height()
            height += extra_height
            cost = width * height * (1 + 0.5 * abs(math.log(width / height)))
            if best is None or cost < best[0]:
                best = (cost, n_columns, p_columns)
    return {"nfet": best[1], "pfet": best[2]}


def build_layout(sides: dict, gds_dir: Path, rules: Rules) -> tuple:
    """Place both arrays, centred on each other, and wire them."""
    layout = db.Layout()
    layout.dbu = 0.001
    for side in sides:
        gds = gds_dir / f"{CELL}_{side}.gds"
        layout.read(str(gds))
        if not layout.has_cell(f"{CELL}_{side}"):
            raise BridgeError(f"{gds} holds no cell {CELL}_{side}")
    index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    devices = {side: analyse_device(layout, layout.cell(f"{CELL}_{side}"), values["nf"], index)
               for side, values in sides.items()}
    if rules.columns:
        columns = dict(zip(("nfet", "pfet"), rules.columns))
    else:
        columns = choose_columns(sides, devices, rules)
    widths = {side: min(columns[side], sides[side]["instances"]) * devices[side].boundary.width() for side in sides}
    full = max(widths.values())
    offset = {side: snap((full - widths[side]) // 2) for side in sides}

    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top)
    drawing.wiring.switches = {side: dict(values) for side, values in sides.items()}

    # Stack the floorplan from the bottom: VSS bus, nfet array, OUT bus, pfet array, PVDD bus
    gap = rules.comb_gap
    vss_bus = (0, rules.bus_h)
    nfet = draw_array(drawing, "nfet", devices["nfet"], sides["nfet"]["instances"], columns["nfet"],
                      (offset["nfet"], vss_bus[1] + gap), rules)
    out_bus = (nfet["y1"] + gap, nfet["y1"] + gap + rules.bus_h)
    pfet = draw_array(drawing, "pfet", devices["pfet"], sides["pfet"]["instances"], columns["pfet"],
                      (offset["pfet"], out_bus[1] + gap), rules)
    pvdd_bus = (pfet["y1"] + gap, pfet["y1"] + gap + rules.bus_h)

    # Wire the combs and buses
    x0, x1 = -250, full + 250
    n_comb = (nfet["x0"] - 250, nfet["x1"] + 250)
    p_comb = (pfet["x0"] - 250, pfet["x1"] + 250)
    join = 1000
    draw_comb(drawing, "nfet", nfet, *n_comb, drain_to=(nfet["y0"], out_bus[0] + join),
              source_to=(vss_bus[1] - join, nfet["y1"]), rules=rules)
    draw_comb(drawing, "pfet", pfet, *p_comb, drain_to=(out_bus[1] - join, pfet["y1"]),
              source_to=(pfet["y0"], pvdd_bus[0] + join), rules=rules)
    draw_bus(drawing, "VSS", x0, vss_bus[0], x1, vss_bus[1])
    draw_bus(drawing, "OUT", x0, out_bus[0], x1, out_bus[1])

    # Collect the gates
    gl = draw_gate_bus(drawing, nfet, rules)
    gh = draw_gate_bus(drawing, pfet, rules)

    # Surround the nfet array with a collector ring, its straps clear of both arrays
    n_devices = db.Box()
    for instance in top.each_inst():
        if instance.cell.name == f"{CELL}_nfet":
            n_devices += instance.bbox()
    reach = min(gl.left, gh.left)
    guarded = n_devices + db.Box(reach, gl.bottom, full - reach, gl.top)
    ring = db.Box()
    p0, p1 = x0, x1
    if rules.collector:
        ring, straps = draw_collector(drawing, guarded, pvdd_bus[1] - 310, rules)
        p0, p1 = min(p0, straps[0][0]), max(p1, straps[1][1])
        for s0, s1 in straps:
            drawing.cuts("via3", s0 + 100, pvdd_bus[0] + 100, s1 - 100, pvdd_bus[1] - 400)
    draw_bus(drawing, "PVDD", p0, pvdd_bus[0], p1, pvdd_bus[1])

    # Cover the pfet array with one n-well and every thick-oxide device with one HVI
    p_wells = db.Region()
    for instance in top.each_inst():
        if instance.cell.name == f"{CELL}_pfet":
            p_wells.insert(db.Region(instance.cell.begin_shapes_rec(index["nwell"])).transformed(instance.trans))
    well = p_wells.bbox()
    drawing.box("nwell", well.left, well.bottom, well.right, well.top)
    devices_box = db.Box()
    for instance in top.each_inst():
        devices_box += instance.bbox()
    if not ring.empty():
        devices_box += ring
    hvi = devices_box.enlarged(rules.hvi_margin, rules.hvi_margin)
    drawing.box("hvi", hvi.left, hvi.bottom, hvi.right, hvi.top)

    # Drop the generator's own boundaries
    for device in devices.values():
        device.cell.shapes(index["boundary"]).clear()
    outline = top.bbox()
    drawing.box("boundary", outline.left, outline.bottom, outline.right, outline.top)

    # Label the ports
    mid = snap(full // 2)
    half_pin = min(rules.pin_w, x1 - x0 - 620) // 2
    drawing.label("met5", "VSS", db.Box(mid - half_pin, vss_bus[0] + 310, mid + half_pin, vss_bus[1] - 310))
    drawing.label("met5", "OUT", db.Box(mid - half_pin, out_bus[0] + 310, mid + half_pin, out_bus[1] - 310))
    drawing.label("met5", "PVDD", db.Box(mid - half_pin, pvdd_bus[0] + 310, mid + half_pin, pvdd_bus[1] - 310))
    drawing.label("met2", "GL", gl)
    drawing.label("met2", "GH", gh)
    return layout, drawing.wiring


def build_switch_leg(sizing: dict, out_dir: Path, work_dir: Path, rules: Rules | None = None,
                     source: str = "sizing", ledger_path: Path | None = None, generated_by: str = "") -> Path:
    """Draw switch_leg from the sizing and write out_dir/switch_leg.gds, and the wiring ledger if asked."""
    rules = rules or Rules()
    out_dir = Path(out_dir)
    work_dir = Path(work_dir).resolve()
    sides = {side: read_side(sizing, side, source) for side in ("pfet", "nfet")}
    for side, values in sides.items():
        print(f"switch_leg: {side} {values['instances']} x nf {values['nf']} x {values['finger_w_um']:g} um")
    work_dir.mkdir(parents=True, exist_ok=True)
    gds_dir = generate_devices(sides, work_dir)
    layout, drawn = build_layout(sides, gds_dir, rules)

    # Price the drawn wiring before anything is written
    content = None
    if ledger_path is not None:
        try:
            content = ledger.ledger(drawn, ledger.kit_values(get_kit("sky130")), generated_by)
        except ValueError as error:
            raise BridgeError(f"wiring ledger: {error}") from None

    # Write beside the target and rename when complete
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{CELL}.gds"
    handle, temporary = tempfile.mkstemp(prefix=f".{CELL}.", suffix=".gds", dir=out_dir)
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    print(f"switch_leg: wrote {target}")
    if content is not None:
        write_json(ledger_path, content)
        sides_text = ", ".join(f"{side} {entry['ohm']:.4f}" for side, entry in content["sides"].items())
        print(f"switch_leg: drawn wiring {sides_text}, path {content['path_ohm']:.4f} ohm; ledger {ledger_path}")
    return target


def main(argv=None) -> int:
    return draw.cell_main(CELL, build_switch_leg, argv)


if __name__ == "__main__":
    sys.exit(main())
