"""Drawn wiring of switch_leg"""

from dataclasses import dataclass, field
from pathlib import Path

from bridgesizer import wiring
from bridgesizer.errors import KitError
from bridgesizer.files import write_json

CELL = "switch_leg"
NM = 1e-3

# Only the typical values are read, so the hot temperature plays no part
TYPICAL_C = 27.0
HOT_C = 125.0

# The kit's diffusion sheets, which the wiring factors do not carry: (parameter, unit)
DIFFUSION = {"diff_n": ("sw_rdn", "ohm/sq"), "diff_p": ("sw_rdp", "ohm/sq")}

# Each side of the leg, its device and the pin that each branch ends at
SIDES = {
    "high": {"device": "pfet", "first": ("source", "PVDD"), "second": ("drain", "OUT")},
    "low": {"device": "nfet", "first": ("drain", "OUT"), "second": ("source", "VSS")},
}
CONTACT_LAYER = {"pfet": "licon_p", "nfet": "licon_n"}
DIFFUSION_LAYER = {"pfet": "diff_p", "nfet": "diff_n"}
STACKS = {"met1+met2": ("met1", "met2"), "met4+met5": ("met4", "met5")}


# Drawn record

@dataclass(frozen=True)
class ColumnContacts:
    """Contacts of one source or drain column of a generated device, in nm."""

    licon: int
    mcon: int
    li_width: int
    hops: tuple          # offset of each licon cut to the nearest mcon cut
    gap: int             # diffusion from the gate edge to the licon cuts


@dataclass(frozen=True)
class Column:
    side: str
    kind: str
    fingers: int
    y0: int
    y1: int
    width: int
    via1: int
    via2: tuple          # (band bottom, band top, cuts) for each band of its kind
    contacts: ColumnContacts


@dataclass(frozen=True)
class Band:
    side: str
    kind: str
    row: int
    x0: int
    x1: int
    y0: int
    y1: int
    feed: tuple          # x span of the device columns below the band
    instances: int


@dataclass(frozen=True)
class Via3Array:
    side: str
    kind: str
    finger: int
    row: int
    band: tuple
    x0: int
    x1: int
    cuts: int


@dataclass(frozen=True)
class Finger:
    side: str
    kind: str
    index: int
    x0: int
    x1: int
    y0: int
    y1: int
    via4: int


@dataclass(frozen=True)
class Bus:
    name: str
    x0: int
    y0: int
    x1: int
    y1: int
    via4: int


@dataclass
class DrawnWiring:
    """Every shape of the power path, recorded as it is drawn."""

    switches: dict = field(default_factory=dict)
    arrays: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)
    bands: list = field(default_factory=list)
    via3: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    buses: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)


# Distributed current

def strip_integral(feed, collector):
    """Integral of the squared current along a strip fed uniformly over feed and drained at collector.

    feed and collector are (start, stop) spans on one axis. Feed inside the collector
    reaches it directly, and feed on either side travels to the collector's edge. With
    the feed's current taken as 1, the result (a length) times sheet over width is the
    power-equivalent resistance."""
    f0, f1 = feed
    c0, c1 = collector
    length = f1 - f0
    if length <= 0:
        raise ValueError("empty feed")
    total = 0.0
    for stretch in (max(0, min(f1, c0) - f0), max(0, f1 - max(f0, c1))):
        total += stretch ** 3 / (3 * length ** 2)
    return total


def cells(span, collectors):
    """Split span between collectors at the midpoints of their gaps; returns (feed, collector) pairs."""
    collectors = sorted(collectors)
    pairs = []
    start = span[0]
    for number, (c0, c1) in enumerate(collectors):
        if number + 1 < len(collectors):
            stop = (c1 + collectors[number + 1][0]) / 2
        else:
            stop = span[1]
        low, high = max(start, span[0]), min(stop, span[1])
        if high > low:
            pairs.append(((low, high), (c0, c1)))
        start = stop
    return pairs


def shared_strip(span, collectors):
    """Integral and per-collector fractions of a strip fed uniformly over span and drained at collectors."""
    length = span[1] - span[0]
    integral = 0.0
    fractions = []
    for feed, collector in cells(span, collectors):
        weight = (feed[1] - feed[0]) / length
        integral += strip_integral(feed, collector) * weight ** 2
        fractions.append((collector, weight))
    return integral, fractions


# Kit values

def kit_values(kit):
    """Typical sheet (ohm/sq) and cut (ohm/cut) values of every layer the ledger uses."""
    factors = wiring.kit_factors(kit, TYPICAL_C, HOT_C)
    values = {layer: (item.typical, item.unit) for layer, item in factors.items()}

    # Read the diffusion sheets from the same nominal file as the wiring factors
    continuous = kit.model_dir / "continuous"
    corner = wiring.corner_factor(kit.model_lib, wiring.HIGH_FILE)
    params = wiring.corner_params(continuous / wiring.TYPICAL_FILE, corner)
    for layer, (name, unit) in DIFFUSION.items():
        if name not in params:
            raise KitError(f"{continuous / wiring.TYPICAL_FILE}: parameter {name} is missing")
        values[layer] = (params[name], unit)
    for stack, layers in STACKS.items():
        values[stack] = (1 / sum(1 / values[layer][0] for layer in layers), "ohm/sq")
    return values


# Ledger

@dataclass
class Element:
    side: str
    branch: str
    name: str
    layer: str
    treatment: str
    value: float
    unit: str
    ohm: float
    count: int
    length_um: float | None = None
    width_um: float | None = None
    cuts: int | None = None

    @property
    def squares(self):
        return None if self.length_um is None else self.length_um / self.width_um

    @property
    def factor(self):
        single = self.value * (self.squares if self.cuts is None else 1 / self.cuts) / self.count
        return self.ohm / single

    def as_dict(self):
        return {
            "side": self.side,
            "branch": self.branch,
            "name": self.name,
            "layer": self.layer,
            "length_um": _round(self.length_um),
            "width_um": _round(self.width_um),
            "squares": _round(self.squares),
            "cuts": self.cuts,
            "count": self.count,
            "factor": _round(self.factor),
            "value": _round(self.value),
            "unit": self.unit,
            "ohm": _round(self.ohm),
            "treatment": self.treatment,
        }


def _round(value, digits=6):
    if value is None:
        return None
    return float(f"{value:.{digits}g}")


class Branch:
    """Elements from one pin to the channels of one side, all carrying that side's current."""

    def __init__(self, drawn, values, side, kind, pin):
        self.drawn = drawn
        self.values = values
        self.side = side
        self.device = SIDES[side]["device"]
        self.kind = kind
        self.pin = pin
        self.label = f"{pin} pin to the {self.device} {kind}s"
        self.elements = []
        switch = drawn.switches[self.device]
        self.fingers = switch["instances"] * switch["nf"]
        self.finger_w = switch["finger_w_um"]
        self.columns = [column for column in drawn.columns if column.side == self.device and column.kind == kind]
        self.bands = [band for band in drawn.bands if band.side == self.device and band.kind == kind]
        self.arrays = [item for item in drawn.via3 if item.side == self.device and item.kind == kind]
        self.comb = [finger for finger in drawn.fingers if finger.side == self.device and finger.kind == kind]
        if not (self.columns and self.bands and self.arrays and self.comb):
            raise ValueError(f"{CELL}: the drawing recorded no {kind} wiring of the {self.device} array")

    def add(self, name, layer, treatment, ohm, count, length=None, width=None, cuts=None):
        value, unit = self.values[layer]
        self.elements.append(Element(self.side, self.label, name, layer, treatment, value, unit, ohm, count,
                                     None if length is None else length * NM,
                                     None if width is None else width * NM, cuts))

    def share(self, column):
        return column.fingers / self.fingers

    def column_split(self, column):
        """Integral of the column's own current along it, and the fraction each band of its kind takes."""
        bands = [(b0, b1) for b0, b1, _ in column.via2]
        return shared_strip((column.y0, column.y1), bands)

    def build(self):
        self.contacts()
        self.column_metal()
        self.straps()
        self.comb_fingers()
        self.bus()
        return self.elements

    # Contact columns
    def contacts(self):
        first = self.columns[0]
        contact = CONTACT_LAYER[self.device]
        diffusion = DIFFUSION_LAYER[self.device]
        count = len(self.columns)

        ohm = sum(self.values[diffusion][0] * column.contacts.gap / (self.finger_w / NM) * column.fingers
                  for column in self.columns) / self.fingers ** 2
        self.add("diffusion from each gate edge to the contacts", diffusion,
                 "each finger side's own sheet, the fingers in parallel", ohm, self.fingers,
                 first.contacts.gap, self.finger_w / NM)

        ohm = sum(self.values[contact][0] / column.contacts.licon * self.share(column) ** 2
                  for column in self.columns)
        self.add("licon cuts of the columns", contact,
                 "cuts of a column in parallel, columns sharing by the fingers they serve", ohm, count,
                 cuts=first.contacts.licon)

        hops = first.contacts.hops
        mean_hop = sum(hops) / len(hops)
        ohm = sum(self.values["li1"][0] * sum(column.contacts.hops) / column.contacts.li_width
                  / len(column.contacts.hops) ** 2 * self.share(column) ** 2 for column in self.columns)
        self.add("li1 from each licon cut to the nearest mcon cut", "li1",
                 "one hop per licon cut, hops of a column in parallel", ohm, count * len(hops),
                 mean_hop, first.contacts.li_width)

        ohm = sum(self.values["mcon"][0] / column.contacts.mcon * self.share(column) ** 2
                  for column in self.columns)
        self.add("mcon cuts of the columns", "mcon",
                 "cuts of a column in parallel, columns sharing by the fingers they serve", ohm, count,
                 cuts=first.contacts.mcon)

        ohm = sum(self.values["via"][0] / column.via1 * self.share(column) ** 2 for column in self.columns)
        self.add("via1 cuts of the columns", "via",
                 "cuts of a column in parallel, columns sharing by the fingers they serve", ohm, count,
                 cuts=first.via1)

    # Columns up to the met3 straps
    def column_metal(self):
        first = self.columns[0]
        count = len(self.columns)
        sheet = self.values["met1+met2"][0]
        metal = via2 = 0.0
        for column in self.columns:
            integral, fractions = self.column_split(column)
            share = self.share(column)
            metal += sheet / column.width * integral * share ** 2
            cuts = {(b0, b1): n for b0, b1, n in column.via2}
            for band, fraction in fractions:
                if cuts[band] < 1:
                    raise ValueError(f"{CELL}: a {self.kind} column of the {self.device} array has no via2 "
                                     f"in the band at y = {band[0] * NM:g} um")
                via2 += self.values["via2"][0] / cuts[band] * (fraction * share) ** 2
        self.add("met1 and met2 columns to the straps of their kind", "met1+met2",
                 "fed uniformly along the column, each stretch outside a strap of its kind "
                 "collected at the nearer strap edge", metal, count, first.y1 - first.y0, first.width)
        self.add("via2 cuts of the columns", "via2",
                 "the cuts of each strap in parallel, each strap taking its stretch of the column",
                 via2, count, cuts=sum(n for _, _, n in first.via2))

    def band_currents(self):
        """Current of each strap, a fraction of the side's current."""
        instances = self.drawn.switches[self.device]["instances"]
        reference = next(column for column in self.columns if column.fingers == 2)
        _, fractions = self.column_split(reference)
        by_offset = {band[0] - reference.y0: fraction for band, fraction in fractions}
        currents = {}
        for band in self.bands:
            row_columns = [column for column in self.columns
                           if column.y0 <= band.y0 and band.y1 <= column.y1]
            offset = band.y0 - row_columns[0].y0
            currents[band] = band.instances / instances * by_offset[offset]
        return currents

    # met3 straps and via3
    def straps(self):
        currents = self.band_currents()
        sheet = self.values["met3"][0]
        metal = via3 = 0.0
        self.finger_currents = {}
        for band in self.bands:
            arrays = [item for item in self.arrays if item.row == band.row and item.band == (band.y0, band.y1)]
            if not arrays:
                raise ValueError(f"{CELL}: a {self.kind} strap of the {self.device} array reaches no via3")
            integral, fractions = shared_strip(band.feed, [(item.x0, item.x1) for item in arrays])
            current = currents[band]
            metal += sheet / (band.y1 - band.y0) * integral * current ** 2
            for item in arrays:
                fraction = sum(value for collector, value in fractions if collector == (item.x0, item.x1))
                via3 += self.values["via3"][0] / item.cuts * (fraction * current) ** 2
                self.finger_currents[item.finger] = self.finger_currents.get(item.finger, 0) + fraction * current
        longest = max(self.bands, key=lambda band: band.x1 - band.x0)
        self.add("met3 straps to the via3 of the fingers of their kind", "met3",
                 "fed uniformly by the columns along the row, each stretch carried to the nearer via3 array",
                 metal, len(self.bands), longest.x1 - longest.x0, longest.y1 - longest.y0)
        self.add("via3 arrays under the fingers", "via3",
                 "the cuts of an array in parallel, each array taking its stretch of the strap",
                 via3, len(self.arrays), cuts=max(item.cuts for item in self.arrays))

    # met4 and met5 fingers and via4
    def comb_fingers(self):
        bus = self.drawn.buses[self.pin]
        array = self.drawn.arrays[self.device]
        sheet = self.values["met4+met5"][0]
        metal = via4 = 0.0
        longest = None
        for finger in self.comb:
            current = self.finger_currents.get(finger.index, 0.0)
            if bus.y0 >= array[3]:
                over, lead = array[3] - array[2], bus.y0 - array[3]
            else:
                over, lead = array[3] - array[2], array[2] - bus.y1
            integral = over / 3 + lead
            metal += sheet / (finger.x1 - finger.x0) * integral * current ** 2
            if finger.via4 < 1:
                raise ValueError(f"{CELL}: a {self.kind} finger over the {self.device} array has no via4")
            via4 += self.values["via4"][0] / finger.via4 * current ** 2
            if longest is None or over + lead > longest[0]:
                longest = (over + lead, finger.x1 - finger.x0)
        self.add(f"met4 and met5 fingers to the {self.pin} bus", "met4+met5",
                 "fed uniformly over the array, counted a third there and in full from the array to the bus",
                 metal, len(self.comb), *longest)
        self.add("via4 arrays of the fingers", "via4",
                 "the cuts of a finger in parallel, each finger taking its share of the straps",
                 via4, len(self.comb), cuts=max(finger.via4 for finger in self.comb))

    # Bus to the pin
    def bus(self):
        bus = self.drawn.buses[self.pin]
        pin = self.drawn.pins[self.pin]
        span = (min(finger.x0 for finger in self.comb), max(finger.x1 for finger in self.comb))
        height = bus.y1 - bus.y0
        integral = strip_integral(span, (pin[0], pin[2]))
        ohm = self.values["met4+met5"][0] / height * integral
        half = max(pin[0] - span[0], span[1] - pin[2])
        self.add(f"{self.pin} bus to its pin", "met4+met5",
                 "fed uniformly along the span of the fingers, each half collected at the pin",
                 ohm, 2, half, height)


def ledger(drawn, values, generated_by="", kit="sky130"):
    """The ledger of a drawn switch_leg as a dictionary ready for JSON."""
    elements = []
    sides = {}
    for side, entry in SIDES.items():
        for branch in ("first", "second"):
            kind, pin = entry[branch]
            elements += Branch(drawn, values, side, kind, pin).build()
        sides[side] = {"device": entry["device"], "pins": [entry["first"][1], entry["second"][1]]}

    # Sum the rounded figures, so that the file adds up as written
    rows = [item.as_dict() for item in elements]
    for side in sides:
        sides[side]["ohm"] = _round(sum(row["ohm"] for row in rows if row["side"] == side))
    used = {item.layer for item in elements}
    used = sorted(used | {layer for stack in used & set(STACKS) for layer in STACKS[stack]})
    return {
        "generated_by": generated_by,
        "cell": CELL,
        "kit": kit,
        "basis": "Power-equivalent resistance of the drawn wiring at the kit's typical sheet and cut "
                 "values, with every finger carrying an equal share of its side's current. Each element's "
                 "ohms are value times squares (or one over cuts) times factor over count.",
        "switches": drawn.switches,
        "values": {layer: {"value": _round(values[layer][0]), "unit": values[layer][1]} for layer in used},
        "elements": rows,
        "sides": sides,
        "path_ohm": _round(sides["high"]["ohm"] + sides["low"]["ohm"]),
    }
