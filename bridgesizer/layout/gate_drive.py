"""Gate-drive cell layout, SKY130"""

import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bridgesizer.errors import BridgeError, DesignError, KitError
from bridgesizer.kits import get_kit, require_tool
from bridgesizer.layout.draw import RULES, Drawing, layer_index, shape_boxes

DEVICE_TCL = Path(__file__).with_name("sky130_devices.tcl")

# Sizes must sit on this grid (nm) so that a device centred by the generator stays on the 5 nm grid
SIZE_GRID = 10


@dataclass(frozen=True)
class Variant:
    name: str
    model: str
    kind: str
    oxide: str
    finger_w_um: float
    l_um: float
    nf: int


@dataclass(frozen=True)
class Stub:
    """A met2 riser from a device terminal to the device's channel-side edge."""

    terminal: str
    x: int
    width: int


@dataclass
class Template:
    variant: Variant
    cell: db.Cell
    box: db.Box
    well: db.Box
    stubs: list

    def pitch(self) -> int:
        centres = sorted(stub.x for stub in self.stubs)
        return min(b - a for a, b in zip(centres, centres[1:]))


@dataclass
class CellLayout:
    name: str
    cell: db.Cell
    box: db.Box
    ports: dict
    oxide: str


def plan_variants(cell, source: str = "sizing") -> dict:
    """One variant per distinct device size of a cell, by device name."""
    sizes, chosen, counts = {}, {}, {}
    for device in cell.devices:
        for value, what in ((device.finger_w_um, "finger width"), (device.l_um, "L")):
            nm = value * 1000
            if abs(nm - round(nm / SIZE_GRID) * SIZE_GRID) > 1e-6:
                raise DesignError(f"{source}: gate_drive.{cell.name}.{device.name}: {what} {value:g} um is not a "
                                  f"multiple of {SIZE_GRID / 1000:g} um, so the device would leave the 5 nm grid")
        key = (device.model, round(device.finger_w_um * 1000), round(device.l_um * 1000), device.nf)
        if key not in sizes:
            counts[device.kind] = counts.get(device.kind, 0) + 1
            sizes[key] = Variant(f"{cell.name}_{device.kind}{counts[device.kind]}", device.model, device.kind,
                                 device.oxide, device.finger_w_um, device.l_um, device.nf)
        chosen[device.name] = sizes[key]
    return chosen


def generate_variants(variants: list, work_dir: Path) -> Path:
    """Draw each device variant with Magic's own generator and stream it out."""
    magic = require_tool("magic")
    magicrc = get_kit("sky130").magicrc
    if not magicrc.is_file():
        raise KitError(f"kit sky130: Magic startup file {magicrc} does not exist")

    # Write the batch script
    gds_dir = work_dir / "devices"
    gds_dir.mkdir(parents=True, exist_ok=True)
    entries = " ".join(f"{{{variant.name} {variant.model} {variant.finger_w_um:g} {variant.l_um:g} {variant.nf}}}"
                       for variant in variants)
    script = work_dir / "devices.tcl"
    script.write_text(f"set model_list [list {entries}]\nset gds_dir {{{gds_dir}}}\nsource {{{DEVICE_TCL}}}\n")

    # Run Magic in batch
    log = work_dir / "devices.log"
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)]
    print(f"gate drive: drawing {len(variants)} device variants with Magic")
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work_dir, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    for variant in variants:
        gds = gds_dir / f"{variant.name}.gds"
        if result.returncode != 0 or not gds.is_file() or f"device {variant.name}:" not in text:
            raise BridgeError(f"Magic did not draw {variant.name} (exit {result.returncode}); "
                              f"script {script}, log {log}")
    return gds_dir


def union(boxes) -> db.Box:
    total = db.Box()
    for box in boxes:
        total += box
    return total


def strap_device(layout: db.Layout, cell: db.Cell, variant: Variant) -> Template:
    """Strap a generated device and bring each terminal to its channel-side edge on met2."""
    index = layer_index(layout)
    name = cell.name
    box = cell.bbox()
    diff = db.Region(cell.shapes(index["diff"])).bbox()
    taps = shape_boxes(cell, index["tap"])
    if diff.empty() or len(taps) != 4:
        raise BridgeError(f"device cell {name}: Magic's output has no diffusion or no four-sided tap ring")
    ring = union(taps)
    side = min(min(tap.width(), tap.height()) for tap in taps)

    # Sort the generator's first metal
    columns, top_pads, bottom_pads = [], [], []
    for shape in shape_boxes(cell, index["met1"]):
        if shape.left < diff.left or shape.right > diff.right:
            raise BridgeError(f"device cell {name}: first metal at {shape} lies beside the diffusion")
        if shape.bottom >= diff.top:
            top_pads.append(shape)
        elif shape.top <= diff.bottom:
            bottom_pads.append(shape)
        else:
            columns.append(shape)
    columns.sort(key=lambda column: column.center().x)
    if len(columns) != variant.nf + 1 or len(top_pads) + len(bottom_pads) < variant.nf:
        raise BridgeError(f"device cell {name}: found {len(columns)} columns and "
                          f"{len(top_pads) + len(bottom_pads)} gate pads for nf = {variant.nf}")
    drawing = Drawing(layout, cell)
    edge = box.top
    stubs = []

    # Strap source and drain columns, drain first
    centres = [column.center().x for column in columns]
    pitch = min(b - a for a, b in zip(centres, centres[1:]))
    width = min(RULES["column_w"], (pitch - RULES["column_space"]) // 10 * 10)
    for number, column in enumerate(columns):
        x = column.center().x
        strap = db.Box(x - width // 2, column.bottom, x + width // 2, column.top)
        riser = db.Box(x - width // 2, column.bottom, x + width // 2, edge)
        drawing.rect("met1", strap)
        drawing.rect("met2", riser)
        drawing.connect("via1", strap, riser)
        stubs.append(Stub("d" if number % 2 == 0 else "s", x, width))

    # Join the gate pads into bars and take them up the ring's left side
    half = RULES["stub_w"] // 2
    left = ring.left + side // 2
    right = ring.right - side // 2
    bars = []
    if top_pads:
        pads = union(top_pads)
        bars.append(db.Box(left - half, pads.bottom, pads.right, pads.top + RULES["bar_grow"]))
    if bottom_pads:
        pads = union(bottom_pads)
        bars.append(db.Box(left - half, pads.bottom - RULES["bar_grow"], pads.right, pads.top))
    gate = db.Box(left - half, min(bar.bottom for bar in bars), left + half, edge)
    drawing.rect("met2", gate)
    for bar in bars:
        drawing.rect("met1", bar)
        if not drawing.connect("via1", bar, gate):
            raise BridgeError(f"device cell {name}: no room for a via on its gate bar")
    stubs.insert(0, Stub("g", left, 2 * half))

    # Contact the ring's right side and take it up as the body
    inner = (ring.bottom + side, ring.top - side)
    strip = db.Box(right - half, inner[0], right + half, inner[1])
    body = db.Box(right - half, inner[0], right + half, edge)
    drawing.rect("met1", strip)
    drawing.connect("mcon", db.Box(right - 85, ring.bottom, right + 85, ring.top), strip)
    drawing.rect("met2", body)
    drawing.connect("via1", strip, body)
    stubs.append(Stub("b", right, 2 * half))

    # Drop the generator's own boundary
    cell.shapes(index["boundary"]).clear()
    well = db.Region(cell.shapes(index["nwell"])).bbox()
    return Template(variant, cell, box, well, stubs)


def row_gap(left, right) -> int:
    """Space between two neighbouring devices in a row."""
    if left.kind != right.kind:
        return RULES["mixed_gap"]
    if left.kind == "pfet" and left.b != right.b:
        return RULES["well_gap"]
    return RULES["device_gap"]


def track_width(current_um: float) -> int:
    width = round(current_um * RULES["track_nm_per_um"] / 10) * 10
    return max(RULES["track_min_w"], min(RULES["track_max_w"], width))


def row_width(members: list) -> int:
    width = sum(template.box.width() for _, template in members)
    return width + sum(row_gap(a, b) for (a, _), (b, _) in zip(members, members[1:]))


def split_rows(items: list) -> dict:
    """Keep a small or thin cell in one row, and put the pfets of a larger one in a mirrored row."""
    oxides = {device.oxide for device, _ in items}
    kinds = {device.kind for device, _ in items}
    if "thin" in oxides or len(items) <= RULES["single_row_devices"] or len(kinds) < 2:
        return {"bottom": items, "top": []}
    rows = {"bottom": [item for item in items if item[0].kind == "nfet"],
            "top": [item for item in items if item[0].kind == "pfet"]}
    for device, template in rows["top"]:
        if template.pitch() < RULES["top_stub_pitch"]:
            return {"bottom": items, "top": []}

    # Move the last device of the wider row to the end of the other while that narrows the cell
    while True:
        wide, narrow = ("top", "bottom") if row_width(rows["top"]) > row_width(rows["bottom"]) else ("bottom", "top")
        if len(rows[wide]) < 2:
            break
        trial = {wide: rows[wide][:-1], narrow: rows[narrow] + rows[wide][-1:]}
        if max(map(row_width, trial.values())) >= max(map(row_width, rows.values())) or \
                (narrow == "top" and rows[wide][-1][1].pitch() < RULES["top_stub_pitch"]):
            break
        rows = trial
    return {"bottom": rows["bottom"], "top": rows["top"]}


def draw_cell(layout: db.Layout, cell, chosen: dict, templates: dict) -> CellLayout:
    """Place a cell's devices in rows about a channel of met3 tracks, one net to a track."""
    oxides = {device.oxide for device in cell.devices}
    if len(oxides) != 1:
        raise DesignError(f"gate_drive.{cell.name} mixes thin and thick devices; each cell is drawn on one oxide")
    top = layout.create_cell(cell.name)
    drawing = Drawing(layout, top)
    items = [(device, templates[chosen[device.name].name]) for device in cell.devices
             for _ in range(device.instances)]
    rows = split_rows(items)

    # Space each row from the left
    placed = []
    width = 0
    for row, members in rows.items():
        x = 0
        previous = None
        for device, template in members:
            if previous is not None:
                x += row_gap(previous, device)
            placed.append((row, device, template, x - template.box.left))
            x += template.box.width()
            previous = device
        width = max(width, x)

    # Gather the stubs of every net
    stubs, current = {}, {}
    for row, device, template, dx in placed:
        nets = device.terminals()
        for stub in template.stubs:
            stubs.setdefault(nets[stub.terminal], []).append((row, dx + stub.x, stub.width))
        for terminal in ("d", "s"):
            current[nets[terminal]] = current.get(nets[terminal], 0.0) + device.w_um

    # Give each port a whole track and pack the other nets from the left
    spans = {}
    for net, ends in stubs.items():
        low = min(x - w // 2 for _, x, w in ends) - RULES["track_overhang"]
        high = max(x + w // 2 for _, x, w in ends) + RULES["track_overhang"]
        spans[net] = (max(0, low), min(width, high))
    packed = []
    for port in cell.ports:
        spans[port] = (0, width)
        packed.append([port])
    for net in sorted((net for net in stubs if net not in cell.ports), key=lambda net: spans[net]):
        for group in packed[len(cell.ports):]:
            if spans[group[-1]][1] + RULES["track_space"] <= spans[net][0]:
                group.append(net)
                break
        else:
            packed.append([net])

    # Stack the tracks above the first row
    tracks = {}
    y = RULES["channel_gap"]
    for group in packed:
        height = max(track_width(current.get(net, 0.0)) for net in group)
        for net in group:
            tracks[net] = db.Box(spans[net][0], y, spans[net][1], y + track_width(current.get(net, 0.0)))
            drawing.rect("met3", tracks[net])
        y += height + RULES["track_space"]
    pad_bottom = y
    pad_top = pad_bottom + RULES["pad_h"]

    # Place the devices, the second row mirrored onto the channel
    wells = []
    for row, device, template, dx in placed:
        if row == "bottom":
            trans = db.Trans(dx, -template.box.top)
        else:
            trans = db.Trans(db.Trans.M0, dx, pad_top + template.box.top)
        top.insert(db.CellInstArray(template.cell.cell_index(), trans))
        wells.append((row, device, template.well.transformed(trans) if not template.well.empty() else None))

    # Bring every stub to its track
    half_pad = RULES["pad_w"] // 2
    half_top = RULES["top_stub_w"] // 2
    for net, ends in stubs.items():
        track = tracks[net]
        for row, x, w in ends:
            if row == "bottom":
                riser = db.Box(x - w // 2, 0, x + w // 2, track.top)
                drawing.rect("met2", riser)
                drawing.connect("via2", riser, track)
                continue
            riser = db.Box(x - w // 2, pad_bottom, x + w // 2, pad_top)
            pad = db.Box(x - half_pad, pad_bottom, x + half_pad, pad_top)
            drop = db.Box(x - half_top, track.bottom, x + half_top, pad_top)
            drawing.rect("met2", riser)
            drawing.rect("met3", pad)
            drawing.rect("met4", drop)
            drawing.connect("via2", riser, pad)
            drawing.connect("via3", pad, drop)
            drawing.connect("via3", track, drop)

    # Join the wells of neighbouring pfets on one body
    for (row_a, device_a, well_a), (row_b, device_b, well_b) in zip(wells, wells[1:]):
        if well_a is None or well_b is None or row_a != row_b or device_a.b != device_b.b:
            continue
        if 0 < well_b.left - well_a.right < RULES["well_gap"]:
            drawing.box("nwell", well_a.right, max(well_a.bottom, well_b.bottom), well_b.left,
                        min(well_a.top, well_b.top))

    # Cover a thick-oxide cell with one HVI
    if oxides == {"thick"}:
        drawing.rect("hvi", top.bbox())
    return CellLayout(cell.name, top, top.bbox(), {port: tracks[port] for port in cell.ports}, oxides.pop())
