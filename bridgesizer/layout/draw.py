"""Shared SKY130 drawing"""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from bridgesizer.layout import ledger

GRID = 5

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "nsdm": (93, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "hvi": (75, 20),
    "boundary": (235, 4), "psdm": (94, 20),
}
LABEL_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN_LAYERS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# Cut size and space (nm)
VIAS = {
    "licon": (170, 170),
    "mcon": (170, 190),
    "via1": (150, 170),
    "via2": (200, 200),
    "via3": (200, 200),
    "via4": (800, 800),
}

# Metals below and above each cut
METALS = {"mcon": ("li", "met1"), "via1": ("met1", "met2"), "via2": ("met2", "met3"),
          "via3": ("met3", "met4"), "via4": ("met4", "met5")}

# Enclosure of a cut by the metal below and above, (all sides, two adjacent sides)
ENCLOSURE = {
    "mcon": ((0, 0), (30, 60)),
    "via1": ((55, 85), (55, 85)),
    "via2": ((40, 85), (65, 85)),
    "via3": ((60, 90), (65, 65)),
    "via4": ((190, 190), (310, 310)),
}

# Widths, spaces and margins of the gate drive and the top level (nm)
RULES = {
    # device straps and stubs
    "column_w": 300,            # widest met1 and met2 over a source or drain column
    "column_space": 160,        # kept between neighbouring columns
    "stub_w": 300,              # met2 of a gate or body stub
    "bar_grow": 100,            # gate bar beyond the pads, away from the diffusion
    "top_stub_w": 340,          # met4 stub of a mirrored row
    "top_stub_pitch": 680,      # least stub pitch of a mirrored row
    "pad_w": 380,               # met3 pad of a via stack
    "pad_h": 700,
    # devices in a row
    "device_gap": 600,          # same kind and body, wells joined
    "mixed_gap": 1000,          # nfet beside pfet
    "well_gap": 2000,           # n-wells on different nets (nwell.8)
    "single_row_devices": 4,    # at most this many in a one-row cell
    # channel
    "channel_gap": 500,
    "track_min_w": 500,
    "track_max_w": 4000,
    "track_nm_per_um": 1.0,     # track width per um of device width on the net
    "track_space": 400,         # m3.3cd
    "track_overhang": 200,
    # top level
    "cell_gap": 3000,
    "ring_margin": 2000,        # cells to the p+ guard ring
    "ring_space": 1000,         # p+ guard ring to the n-well ring
    "ring_cut_inset": 400,
    "tie_w": 1000,
    "trunk_w": 1000,
    "supply_trunk_w": 6000,
    "trunk_space": 500,
    "trunk_end": 1000,
    "channel_margin": 1500,
    "driver_gap": 3000,         # tapers to switch_leg, at least
    "bridge_gap": 500,
    "bridge_via": 2000,
    "feed_w": 8000,             # met5 supply feed beside the tapers' outputs
    "feed_space": 1600,         # m5.2
    "feed_margin": 1000,
    "feed_pad_h": 2000,
    "hvi_margin": 500,
    "hvi_hole": 1000,           # thin cells to the edge of the hole in the HVI
    "pin_w": 2000,
    "leg_gap": 2000,            # between the mirrored legs of hbridge
    "via4_inset": 310,          # met5 enclosure of via4
}

# Half widths of the ring layers about their centre line (nm)
P_RING = {"psdm": 375, "tap": 250, "li": 165, "met1": 165}
N_RING = {"nwell": 800, "nsdm": 375, "tap": 250, "li": 165, "met1": 165}


def snap(value) -> int:
    """Round down to the 5 nm manufacturing grid."""
    return int(value // GRID * GRID)


def shape_boxes(cell: db.Cell, layer: int) -> list:
    return [shape.bbox() for shape in cell.shapes(layer).each()]


def layer_index(layout: db.Layout) -> dict:
    return {name: layout.layer(*pair) for name, pair in LAYERS.items()}


class Drawing:
    """Shapes of one cell, by layer name."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.layout = layout
        self.top = top
        self.index = layer_index(layout)
        self.wiring = ledger.DrawnWiring()

    def box(self, layer: str, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))

    def rect(self, layer: str, box: db.Box):
        self.top.shapes(self.index[layer]).insert(box)

    def cuts(self, via: str, x0, y0, x1, y1):
        """Fill a rectangle with an array of cuts, centred."""
        size, space = VIAS[via]
        pitch = size + space
        nx = (x1 - x0 + space) // pitch
        ny = (y1 - y0 + space) // pitch
        if nx < 1 or ny < 1:
            return 0
        start_x = snap(x0 + (x1 - x0 - (nx * pitch - space)) // 2)
        start_y = snap(y0 + (y1 - y0 - (ny * pitch - space)) // 2)
        shapes = self.top.shapes(self.index[via])
        for i in range(int(nx)):
            for j in range(int(ny)):
                x = start_x + i * pitch
                y = start_y + j * pitch
                shapes.insert(db.Box(int(x), int(y), int(x + size), int(y + size)))
        return int(nx * ny)

    def connect(self, via: str, lower: db.Box, upper: db.Box) -> int:
        """Cut between two overlapping metal boxes, each enclosing the cuts by its own rule."""
        region = None
        for box, (side, adjacent) in zip((lower, upper), ENCLOSURE[via]):
            # Give the larger enclosure to the box's long axis
            if box.width() >= box.height():
                inner = db.Box(box.left + adjacent, box.bottom + side, box.right - adjacent, box.top - side)
            else:
                inner = db.Box(box.left + side, box.bottom + adjacent, box.right - side, box.top - adjacent)
            region = inner if region is None else region & inner
        if region.empty():
            return 0
        return self.cuts(via, region.left, region.bottom, region.right, region.top)

    def stack(self, box: db.Box, low: str, high: str) -> int:
        """Draw a via stack over one box from metal low to metal high."""
        order = ["li", "met1", "met2", "met3", "met4", "met5"]
        first, last = order.index(low), order.index(high)
        for metal in order[first + 1:last + 1]:
            self.rect(metal, box)
        cuts = 0
        for via, (below, above) in METALS.items():
            if order.index(below) >= first and order.index(above) <= last:
                cuts += self.connect(via, box, box)
        return cuts

    def label(self, layer: str, text: str, box: db.Box):
        centre = box.center()
        label_layer = self.layout.layer(*LABEL_LAYERS[layer])
        pin_layer = self.layout.layer(*PIN_LAYERS[layer])
        self.top.shapes(label_layer).insert(db.Text(text, db.Trans(centre.x, centre.y)))
        self.top.shapes(pin_layer).insert(box)
        self.wiring.pins[text] = (box.left, box.bottom, box.right, box.top)


def draw_ring(drawing: Drawing, cx0, cy0, cx1, cy1, half: dict, inset: int = RULES["ring_cut_inset"]):
    """Draw a tap ring about its centre line, contacted up to met1 along every side."""
    for layer, h in half.items():
        drawing.box(layer, cx0 - h, cy0 - h, cx1 + h, cy0 + h)
        drawing.box(layer, cx0 - h, cy1 - h, cx1 + h, cy1 + h)
        drawing.box(layer, cx0 - h, cy0 - h, cx0 + h, cy1 + h)
        drawing.box(layer, cx1 - h, cy0 - h, cx1 + h, cy1 + h)
    for via in ("licon", "mcon"):
        drawing.cuts(via, cx0 + inset, cy0 - 85, cx1 - inset, cy0 + 85)
        drawing.cuts(via, cx0 + inset, cy1 - 85, cx1 - inset, cy1 + 85)
        drawing.cuts(via, cx0 - 85, cy0 + inset, cx0 + 85, cy1 - inset)
        drawing.cuts(via, cx1 - 85, cy0 + inset, cx1 + 85, cy1 - inset)
    outer = max(half.values())
    return db.Box(cx0 - outer, cy0 - outer, cx1 + outer, cy1 + outer)


def cell_main(cell: str, build, argv=None) -> int:
    """Command line of a layout module: draw cell from a sizing file into a folder."""
    from bridgesizer.errors import BridgeError, DesignError

    parser = argparse.ArgumentParser(prog=f"python3 -m bridgesizer.layout.{cell}",
                                     description=f"Draw the SKY130 {cell} layout from a sizing file.")
    parser.add_argument("sizing", type=Path)
    parser.add_argument("out_dir", type=Path)
    parser.add_argument("--work", type=Path, help=f"folder for Magic's files (default OUT_DIR/{cell}_work)")
    args = parser.parse_args(argv)
    try:
        try:
            sizing = json.loads(args.sizing.read_text())
        except OSError as error:
            raise DesignError(f"{args.sizing}: cannot read the sizing ({error.strerror})") from None
        except json.JSONDecodeError as error:
            raise DesignError(f"{args.sizing}: not valid JSON ({error})") from None
        build(sizing, args.out_dir, args.work or args.out_dir / f"{cell}_work", source=str(args.sizing))
    except BridgeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
