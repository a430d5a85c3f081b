"""Gate-drive cells of one leg"""

import math
from dataclasses import dataclass, field

from bridgesizer.errors import DesignError

THICK = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
THIN = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
L_MIN_UM = {"thick": 0.5, "thin": 0.15}

# Keys of the sizing's gate_drive section that hold no cell
NOT_CELLS = ("basis", "predicted")

HALF_BRIDGE = "half_bridge"
HALF_BRIDGE_PORTS = ("IN", "IDLE", "OUT", "VDD", "PVDD", "VSS")
HBRIDGE = "hbridge"
HBRIDGE_PORTS = ("INA", "INB", "OUTA", "OUTB", "VDD", "PVDD", "VSS")
RAIL_MONITOR = "rail_monitor"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    oxide: str
    d: str
    g: str
    s: str
    b: str
    finger_w_um: float
    l_um: float
    nf: int = 1
    instances: int = 1
    role: str = ""

    @property
    def model(self):
        return (THICK if self.oxide == "thick" else THIN)[self.kind]

    @property
    def w_um(self):
        """Width of one instance, all fingers together."""
        return self.finger_w_um * self.nf

    @property
    def total_w_um(self):
        return self.w_um * self.instances

    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    domain: str
    devices: tuple = ()

    def nets(self):
        names = []
        for device in self.devices:
            for net in device.terminals().values():
                if net not in names:
                    names.append(net)
        return names


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict = field(default_factory=dict)


# Connections of each cell; sizes come from the sizing's gate_drive section
def _input_inverters(size):
    return Cell("input_inverters", ("IN", "INN", "INP", "VDD", "VSS"), "logic", (
        size("MP1", "pfet", "thin", d="INN", g="IN", s="VDD", b="VDD"),
        size("MN1", "nfet", "thin", d="INN", g="IN", s="VSS", b="VSS"),
        size("MP2", "pfet", "thin", d="INP", g="INN", s="VDD", b="VDD"),
        size("MN2", "nfet", "thin", d="INP", g="INN", s="VSS", b="VSS"),
    ))


def _level_shifter(size):
    # OA falls when INP rises, so the NOR of OA and IDLE gives S in the sense of IN and
    # holds S low, both legs idle, while the rail monitor asserts IDLE
    return Cell("level_shifter", ("INP", "INN", "IDLE", "S", "PVDD", "VSS"), "pvdd", (
        size("MN1", "nfet", "thick", d="OA", g="INP", s="VSS", b="VSS", role="pull_down"),
        size("MN2", "nfet", "thick", d="OB", g="INN", s="VSS", b="VSS", role="pull_down"),
        size("MP1", "pfet", "thick", d="OA", g="OB", s="PVDD", b="PVDD", role="latch"),
        size("MP2", "pfet", "thick", d="OB", g="OA", s="PVDD", b="PVDD", role="latch"),
        size("MP4", "pfet", "thick", d="SP", g="IDLE", s="PVDD", b="PVDD", role="buffer"),
        size("MP3", "pfet", "thick", d="S", g="OA", s="SP", b="PVDD", role="buffer"),
        size("MN3", "nfet", "thick", d="S", g="OA", s="VSS", b="VSS", role="buffer"),
        size("MN4", "nfet", "thick", d="S", g="IDLE", s="VSS", b="VSS", role="buffer"),
    ))


def _rail_monitor(size):
    # MNS pulls X low against the two load pfets while the logic rail is up. The loads
    # take their gates from the rail too, so they weaken as it rises and the static current
    # stays small. While X is high (rail absent) the hysteresis branch adds to the load,
    # so the release lies above the trip. X is then squared up into IDLE.
    return Cell(RAIL_MONITOR, ("VDD", "IDLE", "PVDD", "VSS"), "pvdd", (
        size("MNS", "nfet", "thick", d="X", g="VDD", s="VSS", b="VSS", role="sense"),
        size("MPS1", "pfet", "thick", d="X", g="VDD", s="PS", b="PVDD", role="load"),
        size("MPS2", "pfet", "thick", d="PS", g="VDD", s="PVDD", b="PVDD", role="load"),
        size("MPH1", "pfet", "thick", d="X", g="XB", s="H1", b="PVDD", role="hysteresis_switch"),
        size("MPH2", "pfet", "thick", d="H1", g="VDD", s="H2", b="PVDD", role="hysteresis"),
        size("MPH3", "pfet", "thick", d="H2", g="VDD", s="H3", b="PVDD", role="hysteresis"),
        size("MPH4", "pfet", "thick", d="H3", g="VDD", s="PVDD", b="PVDD", role="hysteresis"),
        size("MPX", "pfet", "thick", d="XB", g="X", s="PVDD", b="PVDD", role="square"),
        size("MNX", "nfet", "thick", d="XB", g="X", s="VSS", b="VSS", role="square"),
        size("MPI", "pfet", "thick", d="IDLE", g="XB", s="PVDD", b="PVDD", role="output"),
        size("MNI", "nfet", "thick", d="IDLE", g="XB", s="VSS", b="VSS", role="output"),
    ))


def _non_overlap(size):
    # NAND low turns the high side on, NOR high turns the low side on.
    # XH is high while the high side is on, XL high while the low side is off. Each
    # timing element passes its input's asserting edge at once and delays the other:
    # TH is pulled down by a strong nfet and released through a long weak pfet, TL the
    # reverse. FL blocks the NOR while high, FH blocks the NAND while low. Each timing
    # capacitor is a gate on its node with the channel on the far rail, so that it stays in
    # inversion over the whole ramp and the delay follows the release current alone.
    return Cell("non_overlap", ("S", "NH", "NL", "PVDD", "VSS"), "pvdd", (
        size("MPA1", "pfet", "thick", d="NH", g="S", s="PVDD", b="PVDD", role="nand"),
        size("MPA2", "pfet", "thick", d="NH", g="FH", s="PVDD", b="PVDD", role="nand"),
        size("MNA1", "nfet", "thick", d="NH", g="S", s="NA", b="VSS", role="nand"),
        size("MNA2", "nfet", "thick", d="NA", g="FH", s="VSS", b="VSS", role="nand"),
        size("MPO1", "pfet", "thick", d="NO", g="S", s="PVDD", b="PVDD", role="nor"),
        size("MPO2", "pfet", "thick", d="NL", g="FL", s="NO", b="PVDD", role="nor"),
        size("MNO1", "nfet", "thick", d="NL", g="S", s="VSS", b="VSS", role="nor"),
        size("MNO2", "nfet", "thick", d="NL", g="FL", s="VSS", b="VSS", role="nor"),
        size("MPH", "pfet", "thick", d="XH", g="NH", s="PVDD", b="PVDD", role="sense"),
        size("MNH", "nfet", "thick", d="XH", g="NH", s="VSS", b="VSS", role="sense"),
        size("MPL", "pfet", "thick", d="XL", g="NL", s="PVDD", b="PVDD", role="sense"),
        size("MNL", "nfet", "thick", d="XL", g="NL", s="VSS", b="VSS", role="sense"),
        size("MPTH", "pfet", "thick", d="TH", g="XH", s="PVDD", b="PVDD", role="release"),
        size("MNTH", "nfet", "thick", d="TH", g="XH", s="VSS", b="VSS", role="block"),
        size("MCH", "pfet", "thick", d="PVDD", g="TH", s="PVDD", b="PVDD", role="timing_cap"),
        size("MPFL", "pfet", "thick", d="FL", g="TH", s="PVDD", b="PVDD", role="element_out"),
        size("MNFL", "nfet", "thick", d="FL", g="TH", s="VSS", b="VSS", role="element_out"),
        size("MPTL", "pfet", "thick", d="TL", g="XL", s="PVDD", b="PVDD", role="block"),
        size("MNTL", "nfet", "thick", d="TL", g="XL", s="VSS", b="VSS", role="release"),
        size("MCL", "nfet", "thick", d="VSS", g="TL", s="VSS", b="VSS", role="timing_cap"),
        size("MPFH", "pfet", "thick", d="FH", g="TL", s="PVDD", b="PVDD", role="element_out"),
        size("MNFH", "nfet", "thick", d="FH", g="TL", s="VSS", b="VSS", role="element_out"),
    ))


def _taper(name, stages, size):
    devices = []
    for stage in range(1, stages + 1):
        source = "IN" if stage == 1 else f"N{stage - 1}"
        drain = "OUT" if stage == stages else f"N{stage}"
        devices.append(size(f"MP{stage}", "pfet", "thick", d=drain, g=source, s="PVDD", b="PVDD",
                            role=f"stage{stage}"))
        devices.append(size(f"MN{stage}", "nfet", "thick", d=drain, g=source, s="VSS", b="VSS",
                            role=f"stage{stage}"))
    return Cell(name, ("IN", "OUT", "PVDD", "VSS"), "pvdd", tuple(devices))


def _sizer(table, cell_name, source):
    def size(name, kind, oxide, d, g, s, b, role=""):
        where = f"{source}: gate_drive.{cell_name}.{name}"
        try:
            entry = table[name]
            finger = float(entry["finger_w_um"])
            length = float(entry["l_um"])
            nf = entry.get("nf", 1)
            instances = entry.get("instances", 1)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise DesignError(f"{where} lacks or garbles {error}") from None
        for key, value in (("nf", nf), ("instances", instances)):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise DesignError(f"{where}: {key} must be a positive whole number, not {value!r}")
        if not (math.isfinite(finger) and math.isfinite(length)):
            raise DesignError(f"{where}: finger width and L must be finite, not {finger!r} and {length!r}")
        if finger < 0.42:
            raise DesignError(f"{where}: finger width {finger:g} um is below 0.42 um")
        if length < L_MIN_UM[oxide]:
            raise DesignError(f"{where}: L = {length:g} um is below the kit's {L_MIN_UM[oxide]} um")
        return Device(name, kind, oxide, d, g, s, b, finger, length, nf, instances, role)
    return size


def cells(sizing, source="sizing"):
    """The gate-drive cells, by name, in signal order: one leg's, then the rail monitor that both share."""
    try:
        drive = sizing["gate_drive"]
        if not isinstance(drive, dict):
            raise TypeError("gate_drive is not a table")
        stages = {side: int(sizing["taper"][side]["stages"]) for side in ("high", "low")}
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{source}: no gate_drive section or taper stage count ({error})") from None
    if stages["high"] != stages["low"] or stages["high"] % 2:
        raise DesignError(f"{source}: the tapers need one even stage count, not {stages}")

    def table(name):
        if not isinstance(drive.get(name), dict):
            raise DesignError(f"{source}: gate_drive has no '{name}' cell")
        return _sizer(drive[name], name, source)

    # Refuse sizes that no device takes, such as a renamed device or a longer taper

    built = [
        _input_inverters(table("input_inverters")),
        _level_shifter(table("level_shifter")),
        _non_overlap(table("non_overlap")),
        _taper("taper_high", stages["high"], table("taper_high")),
        _taper("taper_low", stages["low"], table("taper_low")),
        _rail_monitor(table(RAIL_MONITOR)),
    ]
    for cell in built:
        described = {device.name for device in cell.devices}
        extra = sorted(set(drive[cell.name]) - described)
        if extra:
            raise DesignError(f"{source}: gate_drive.{cell.name} sizes {', '.join(extra)}, "
                              "which the cell does not hold")
    return {cell.name: cell for cell in built}


def half_bridge_instances():
    """Subcells of half_bridge and the nets on their ports."""
    return (
        Instance("xin", "input_inverters", {"IN": "IN", "INN": "INN", "INP": "INP", "VDD": "VDD", "VSS": "VSS"}),
        Instance("xls", "level_shifter", {"INP": "INP", "INN": "INN", "IDLE": "IDLE", "S": "S", "PVDD": "PVDD",
                                          "VSS": "VSS"}),
        Instance("xno", "non_overlap", {"S": "S", "NH": "NH", "NL": "NL", "PVDD": "PVDD", "VSS": "VSS"}),
        Instance("xth", "taper_high", {"IN": "NH", "OUT": "GH", "PVDD": "PVDD", "VSS": "VSS"}),
        Instance("xtl", "taper_low", {"IN": "NL", "OUT": "GL", "PVDD": "PVDD", "VSS": "VSS"}),
        Instance("xsw", "switch_leg", {"GH": "GH", "GL": "GL", "OUT": "OUT", "PVDD": "PVDD", "VSS": "VSS"}),
    )


def hbridge_instances():
    """Subcells of hbridge: the two legs, mirrored in the layout, and the rail monitor."""
    def leg(name, side):
        return Instance(name, HALF_BRIDGE, {"IN": f"IN{side}", "IDLE": "IDLE", "OUT": f"OUT{side}", "VDD": "VDD",
                                            "PVDD": "PVDD", "VSS": "VSS"})

    return (
        leg("xa", "A"),
        leg("xb", "B"),
        Instance("xmon", RAIL_MONITOR, {"VDD": "VDD", "IDLE": "IDLE", "PVDD": "PVDD", "VSS": "VSS"}),
    )
