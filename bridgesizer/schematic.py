"""Schematics and netlists of the switch leg and its gate drive"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import jinja2

from bridgesizer import gatedrive
from bridgesizer.files import write_text
from bridgesizer.errors import BridgeError, DesignError, KitError
from bridgesizer.kits import get_kit, require_tool

CELL = "switch_leg"
PORTS = ("GH", "GL", "OUT", "PVDD", "VSS")
PORT_KINDS = {"GH": "ipin", "GL": "ipin", "OUT": "iopin", "PVDD": "iopin", "VSS": "iopin"}

# W is the total width of all nf fingers, as the kit's symbols (their fet_drc
# divides W by nf) and BSIM4 model take it. netgen adds up the widths of the
# per-finger devices that Magic extracts, so LVS sees the same total.
SIDES = {
    "pfet": {
        "symbol": "pfet_g5v0d10v5",
        "model": "sky130_fd_pr__pfet_g5v0d10v5",
        "prefix": "MP",
        "nets": {"D": "OUT", "G": "GH", "S": "PVDD", "B": "PVDD"},
        "pins": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    },
    "nfet": {
        "symbol": "nfet_g5v0d10v5",
        "model": "sky130_fd_pr__nfet_g5v0d10v5",
        "prefix": "MN",
        "nets": {"D": "OUT", "G": "GL", "S": "VSS", "B": "VSS"},
        "pins": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    },
}

PITCH = 200
WIRE = 20
PFET_ROW = -200
NFET_ROW = 100
XSCHEM_TIMEOUT_S = None


class NetlistError(BridgeError):
    """xschem failed to give a usable netlist."""


def _templates():
    return jinja2.Environment(
        loader=jinja2.PackageLoader("bridgesizer", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def format_um(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text or "0"


def _close(a, b):
    return abs(a - b) <= 1e-6 * max(1.0, abs(a), abs(b))


def switch_sizes(sizing, source="sizing"):
    """The checked sizes of both switches of a leg, by side."""
    try:
        leg = sizing["switch_leg"]
    except (KeyError, TypeError):
        raise DesignError(f"{source}: no 'switch_leg' section") from None
    sizes = {}
    for side, spec in SIDES.items():
        try:
            entry = leg[side]
            size = {
                "model": str(entry["model"]),
                "l_um": float(entry["l_um"]),
                "finger_w_um": float(entry["finger_w_um"]),
                "nf": entry["nf"],
                "instances": entry["instances"],
            }
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"{source}: switch_leg.{side} lacks or garbles {error}") from None
        where = f"{source}: switch_leg.{side}"

        # check the device against the kit
        if size["model"] != spec["model"]:
            raise DesignError(f"{where}: model {size['model']} is not {spec['model']}")
        for key in ("nf", "instances"):
            value = size[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise DesignError(f"{where}: {key} must be a positive whole number, not {value!r}")
        if size["l_um"] < 0.5:
            raise DesignError(f"{where}: L = {size['l_um']} um is below the kit's 0.5 um")
        if size["finger_w_um"] <= 0:
            raise DesignError(f"{where}: finger width {size['finger_w_um']} um is not positive")

        # check the totals against the parts
        fingers = size["nf"] * size["instances"]
        if "fingers" in entry and entry["fingers"] != fingers:
            raise DesignError(f"{where}: fingers {entry['fingers']} is not nf x instances = {fingers}")
        total = fingers * size["finger_w_um"]
        if "w_total_um" in entry and not _close(float(entry["w_total_um"]), total):
            raise DesignError(
                f"{where}: w_total_um {entry['w_total_um']} is not fingers x finger width = {total:g}")
        size["w_um"] = size["finger_w_um"] * size["nf"]
        sizes[side] = size
    return sizes


def _devices(sizes):
    devices = []
    label = 0
    for side, spec in SIDES.items():
        size = sizes[side]
        row = PFET_ROW if side == "pfet" else NFET_ROW
        for index in range(size["instances"]):
            x = index * PITCH
            pins = []
            for pin, (dx, dy) in spec["pins"].items():
                x1, y1 = x + dx, row + dy
                left = pin == "G"
                x2 = x1 - WIRE if left else x1 + WIRE
                pins.append({"x1": x1, "y1": y1, "x2": x2, "y2": y1, "flip": 0 if left else 1,
                             "net": spec["nets"][pin], "index": label})
                label += 1
            devices.append({
                "name": f"{spec['prefix']}{index}",
                "symbol": spec["symbol"],
                "x": x,
                "y": row,
                "l": format_um(size["l_um"]),
                "w": format_um(size["w_um"]),
                "nf": size["nf"],
                "pins": pins,
            })
    return devices


def render(sizing, source="the sizing"):
    """The symbol and schematic text of the switch leg, by file name."""
    sizes = switch_sizes(sizing, source)
    environment = _templates()
    ports = [{"name": name, "kind": PORT_KINDS[name], "x": -3 * PITCH, "y": PFET_ROW + 40 * i}
             for i, name in enumerate(PORTS)]
    summary = {side: {"instances": sizes[side]["instances"], "model": sizes[side]["model"],
                      "w": format_um(sizes[side]["w_um"]), "nf": sizes[side]["nf"],
                      "l": format_um(sizes[side]["l_um"])} for side in SIDES}
    schematic = environment.get_template("switch_leg.sch.j2").render(
        source=source, ports=ports, devices=_devices(sizes),
        pfet=summary["pfet"], nfet=summary["nfet"],
        text_x=-PITCH, pfet_text_y=PFET_ROW - 90, nfet_text_y=NFET_ROW - 90)
    symbol = environment.get_template("switch_leg.sym.j2").render(source=source)
    return {f"{CELL}.sch": schematic, f"{CELL}.sym": symbol}


def write_switch_leg(sizing, out_dir, source="the sizing"):
    """Write switch_leg.sym and switch_leg.sch into out_dir; returns the schematic's path."""
    paths = {name: write_text(Path(out_dir) / name, text) for name, text in render(sizing, source).items()}
    return paths[f"{CELL}.sch"]


# Gate drive

KIT_SYMBOLS = {model: model.removeprefix("sky130_fd_pr__")
               for model in (*gatedrive.THICK.values(), *gatedrive.THIN.values())}
THICK_MODELS = frozenset(gatedrive.THICK.values())
FET_TERMINALS = {"D": "d", "G": "g", "S": "s", "B": "b"}

SUPPLY_PORTS = ("VDD", "PVDD")
GROUND_PORTS = ("VSS",)
PIN_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}
SWITCH_LEG_KINDS = {port: {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
                    for port, kind in PORT_KINDS.items()}

CELL_PITCH = 500
ROW_GAP = 200
_PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)", re.MULTILINE)


def instance_names(device):
    """Names of a device's instances in the schematic, one per instance."""
    if device.instances == 1:
        return [device.name]
    return [f"{device.name}_{index}" for index in range(device.instances)]


def gate_drive_cells(sizing, source="sizing"):
    """The gate-drive cells of one leg, checked against the sizing they came from."""
    if not isinstance(sizing, dict) or not isinstance(sizing.get("gate_drive"), dict):
        raise DesignError(f"{source}: no gate_drive section, or it is not a table of cells")
    cells = gatedrive.cells(sizing, source)
    drive = sizing["gate_drive"]

    # refuse sizes that no described device takes
    unknown = sorted(set(drive) - set(cells) - set(gatedrive.NOT_CELLS))
    if unknown:
        raise DesignError(f"{source}: gate_drive holds {', '.join(unknown)}, which is no gate-drive cell "
                          f"(the cells are {', '.join(cells)})")
    for cell in cells.values():
        where = f"{source}: gate_drive.{cell.name}"
        unused = sorted(set(drive[cell.name]) - {device.name for device in cell.devices})
        if unused:
            raise DesignError(f"{where} sizes {', '.join(unused)}, which the cell does not hold")

        # check the description itself
        for port in cell.ports:
            if port not in cell.nets():
                raise DesignError(f"{where}: port {port} reaches no device")
        names = [name for device in cell.devices for name in instance_names(device)]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise DesignError(f"{where}: instance names {', '.join(twice)} are used twice")
        for device in cell.devices:
            if not (math.isfinite(device.finger_w_um) and math.isfinite(device.l_um)):
                raise DesignError(f"{where}.{device.name}: finger width {device.finger_w_um} um "
                                  f"and L {device.l_um} um must be finite")
            if device.model not in KIT_SYMBOLS:
                raise DesignError(f"{where}.{device.name}: the kit has no symbol for {device.model}")
            thin = device.model not in THICK_MODELS
            if thin and (cell.domain != "logic" or "PVDD" in device.terminals().values()):
                raise DesignError(f"{where}.{device.name}: thin-oxide {device.model} in the PVDD domain")
    return cells


def _cell_kinds(cell):
    """in, out or inout for each port: a port seen only by gates is an input."""
    kinds = {}
    for port in cell.ports:
        if port in SUPPLY_PORTS or port in GROUND_PORTS:
            kinds[port] = "inout"
        elif any(net == port for device in cell.devices
                 for terminal, net in device.terminals().items() if terminal != "g"):
            kinds[port] = "out"
        else:
            kinds[port] = "in"
    return kinds


def _side(x, y):
    if abs(x) >= abs(y):
        return "left" if x < 0 else "right"
    return "top" if y < 0 else "bottom"


def _label(x1, y1, side, net, index):
    """A short wire out of a pin and the net label at its end."""
    dx, dy, flip = {"left": (-WIRE, 0, 0), "right": (WIRE, 0, 1),
                    "top": (0, -2 * WIRE, 1), "bottom": (0, 2 * WIRE, 1)}[side]
    return {"x1": x1, "y1": y1, "x2": x1 + dx, "y2": y1 + dy, "flip": flip,
            "net": net, "index": index}


def symbol_pins(text):
    """Pins of an xschem symbol in pinlist order: name, x, y, dir."""
    pins = []
    for match in _PIN_BOX.finditer(text):
        x = (float(match.group(1)) + float(match.group(3))) / 2
        y = (float(match.group(2)) + float(match.group(4))) / 2
        x, y = (int(value) if value.is_integer() else round(value, 3) for value in (x, y))
        pins.append((match.group(5), x, y, match.group(6)))
    return pins


def _symbol_layout(ports, kinds):
    """Pins of a generic cell symbol: inputs left, outputs right, supplies above, ground below."""
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for port in ports:
        if port in GROUND_PORTS:
            sides["bottom"].append(port)
        elif port in SUPPLY_PORTS:
            sides["top"].append(port)
        else:
            sides["left" if kinds[port] == "in" else "right"].append(port)
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    box = {"x": max(100, 40 * max(len(sides["top"]), len(sides["bottom"]))), "y": max(60, 20 * rows + 20)}

    pins = {}
    for side, names in sides.items():
        step = 40 if side in ("left", "right") else 80
        for index, name in enumerate(names):
            offset = round((index - (len(names) - 1) / 2) * step)
            edge_x, edge_y = {"left": (-box["x"], offset), "right": (box["x"], offset),
                              "top": (offset, -box["y"]), "bottom": (offset, box["y"])}[side]
            x, y = {"left": (edge_x - WIRE, edge_y), "right": (edge_x + WIRE, edge_y),
                    "top": (edge_x, edge_y - WIRE), "bottom": (edge_x, edge_y + WIRE)}[side]
            text_x, text_y, text_flip = {"left": (edge_x + 5, edge_y - 6, 0), "right": (edge_x - 5, edge_y - 6, 1),
                                         "top": (edge_x + 4, edge_y + 4, 0),
                                         "bottom": (edge_x + 4, edge_y - 18, 0)}[side]
            pins[name] = {"name": name, "dir": kinds[name], "x": x, "y": y, "edge_x": edge_x, "edge_y": edge_y,
                          "text_x": text_x, "text_y": text_y, "text_flip": text_flip}
    return box, [pins[port] for port in ports]


def _ports(ports, kinds, x, y):
    return [{"name": name, "kind": PIN_SYMBOLS[kinds[name]], "x": x, "y": y + 40 * index}
            for index, name in enumerate(ports)]


def _cell_schematic(cell):
    """Devices of a cell in columns by role, pfets above nfets, a label on every pin."""
    groups = {}
    for device in cell.devices:
        groups.setdefault(device.role, []).append(device)
    devices, texts = [], []
    column = 0
    label = 0
    for role, members in groups.items():
        rows = {"pfet": [], "nfet": []}
        for device in members:
            rows[device.kind] += [(name, device) for name in instance_names(device)]
        if role:
            texts.append({"text": role.replace("_", " "), "x": column * PITCH - 40, "y": PFET_ROW - 90,
                          "size": 0.4})
        for kind, row in rows.items():
            pin_offsets = SIDES[kind]["pins"]
            for offset, (name, device) in enumerate(row):
                x, y = (column + offset) * PITCH, PFET_ROW if kind == "pfet" else NFET_ROW
                pins = []
                for pin, (dx, dy) in pin_offsets.items():
                    net = device.terminals()[FET_TERMINALS[pin]]
                    pins.append(_label(x + dx, y + dy, "left" if pin == "G" else "right", net, label))
                    label += 1
                devices.append({"fet": True, "name": name, "symbol": KIT_SYMBOLS[device.model], "x": x, "y": y,
                                "l": format_um(device.l_um), "w": format_um(device.w_um), "nf": device.nf,
                                "pins": pins})
        column += max(len(rows["pfet"]), len(rows["nfet"]))
    return devices, texts


def _half_bridge_schematic(instances, symbols, kinds):
    """Subcell instances in columns by signal order, a label on every pin."""
    driven = {}
    for instance in instances:
        for port, net in instance.nets.items():
            if kinds[instance.cell][port] == "out":
                driven.setdefault(net, set()).add(instance.name)

    # place each cell one column after the cells that drive its inputs
    column = {instance.name: 0 for instance in instances}
    for _ in instances:
        for instance in instances:
            drivers = [driver for port, net in instance.nets.items() if kinds[instance.cell][port] == "in"
                       for driver in driven.get(net, ()) if driver != instance.name]
            column[instance.name] = max([0] + [column[driver] + 1 for driver in drivers])

    devices = []
    label = 0
    heights = {}
    for instance in instances:
        pins = symbols[instance.cell]
        x = column[instance.name] * CELL_PITCH
        y = heights.get(x, 0)
        heights[x] = y + max(pin_y for *_, pin_y, _ in pins) - min(pin_y for *_, pin_y, _ in pins) + ROW_GAP
        wires = []
        for name, pin_x, pin_y, _ in pins:
            wires.append(_label(round(x + pin_x), round(y + pin_y), _side(pin_x, pin_y), instance.nets[name], label))
            label += 1
        devices.append({"fet": False, "name": instance.name, "symbol": instance.cell, "x": x, "y": y,
                        "pins": wires})
    return devices


def _top_kinds(top, ports, instances, symbols, kinds):
    """in, out or inout for each port of a cell of subcells, checked against its instances."""
    for instance in instances:
        if instance.cell not in kinds:
            raise DesignError(f"{top}: instance {instance.name} is of {instance.cell}, which is no cell")
        names = [name for name, *_ in symbols[instance.cell]]
        if sorted(instance.nets) != sorted(names):
            raise DesignError(f"{top}: instance {instance.name} connects {', '.join(instance.nets)}, "
                              f"but {instance.cell} has ports {', '.join(names)}")
    found = {}
    for port in ports:
        seen = {kinds[instance.cell][name] for instance in instances
                for name, net in instance.nets.items() if net == port}
        if not seen:
            raise DesignError(f"{top}: port {port} reaches no instance")
        if port in SUPPLY_PORTS or port in GROUND_PORTS or "inout" in seen:
            found[port] = "inout"
        else:
            found[port] = "out" if "out" in seen else "in"

    # every inner net needs an instance that drives it
    for net in dict.fromkeys(net for instance in instances for net in instance.nets.values()):
        if net in ports:
            continue
        driven = [instance.name for instance in instances for name, inner in instance.nets.items()
                  if inner == net and kinds[instance.cell][name] in ("out", "inout")]
        if not driven:
            raise DesignError(f"{top}: inner net {net} is driven by no instance")
    return found


def render_gate_drive(sizing, source="the sizing"):
    """Symbols and schematics of every gate-drive cell, of half_bridge and of hbridge, by file name."""
    cells = gate_drive_cells(sizing, source)
    environment = _templates()
    files = {}

    # gate-drive cells
    kinds = {CELL: SWITCH_LEG_KINDS}
    symbols = {CELL: symbol_pins(environment.get_template("switch_leg.sym.j2").render(source=source))}
    for cell in cells.values():
        kinds[cell.name] = _cell_kinds(cell)
        box, pins = _symbol_layout(cell.ports, kinds[cell.name])
        files[f"{cell.name}.sym"] = environment.get_template("cell.sym.j2").render(
            source=source, box=box, pins=pins)
        symbols[cell.name] = symbol_pins(files[f"{cell.name}.sym"])
        devices, texts = _cell_schematic(cell)
        files[f"{cell.name}.sch"] = environment.get_template("cell.sch.j2").render(
            source=source, texts=texts, devices=devices,
            ports=_ports(cell.ports, kinds[cell.name], -2 * PITCH, PFET_ROW))

    # half bridge, then the whole block of two legs and the rail monitor
    for top, ports, instances in ((gatedrive.HALF_BRIDGE, gatedrive.HALF_BRIDGE_PORTS,
                                   gatedrive.half_bridge_instances()),
                                  (gatedrive.HBRIDGE, gatedrive.HBRIDGE_PORTS, gatedrive.hbridge_instances())):
        kinds[top] = _top_kinds(top, ports, instances, symbols, kinds)
        box, pins = _symbol_layout(ports, kinds[top])
        files[f"{top}.sym"] = environment.get_template("cell.sym.j2").render(source=source, box=box, pins=pins)
        symbols[top] = symbol_pins(files[f"{top}.sym"])
        files[f"{top}.sch"] = environment.get_template("cell.sch.j2").render(
            source=source, texts=[], devices=_half_bridge_schematic(instances, symbols, kinds),
            ports=_ports(ports, kinds[top], -CELL_PITCH, 0))
    return files


def write_gate_drive(sizing, out_dir, source="the sizing"):
    """Write the gate-drive cells', half_bridge's and hbridge's .sym and .sch into out_dir; returns the paths."""
    files = render_gate_drive(sizing, source)
    return {name: write_text(Path(out_dir) / name, text) for name, text in files.items()}


def subcircuits(text):
    """Each .subckt of a netlist by name: its ports, its lines and whether an .ends closes it."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1]
            found[current] = {"ports": words[2:], "lines": [], "ends": False}
        elif keyword == ".ends" and current is not None:
            found[current]["ends"] = True
            current = None
        elif current is not None:
            found[current]["lines"].append(line)
    return found


def _instances(lines):
    """Subcircuit instances among a subcircuit's lines: name, nets, cell."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX" and not any("=" in word for word in words):
            found.append((words[0], words[1:-1], words[-1]))
    return found


def flat_devices(text, top):
    """Devices of top's netlist with the hierarchy expanded: path name, d g s b nets, model."""
    found = subcircuits(text)
    devices = []

    def expand(cell, nets, prefix, depth):
        if cell not in found or depth > len(found):
            raise NetlistError(f"cannot expand {prefix or top}: no .subckt {cell}, or it holds itself")
        mapping = dict(zip(found[cell]["ports"], nets))
        for line in found[cell]["lines"]:
            words = line.split()
            if not words or words[0][0] not in "xX":
                continue
            local = [mapping.get(net, prefix + net) for net in words[1:]]
            if any("=" in word for word in words):
                devices.append((prefix + words[0], local[:4], words[5]))
            else:
                expand(words[-1], local[:-1], f"{prefix}{words[0]}.", depth + 1)

    expand(top, found[top]["ports"] if top in found else [], "", 0)
    return devices


def thin_devices_on_pvdd(text, top, rails=("VDD", "VSS")):
    """Devices that are not thick oxide and have a terminal on a net that PVDD reaches through channels."""
    devices = flat_devices(text, top)
    reached = {"PVDD"}
    grown = True
    while grown:
        grown = False
        for _, (drain, _, source, _), _ in devices:
            for near, far in ((drain, source), (source, drain)):
                if near in reached and far not in reached and far not in rails:
                    reached.add(far)
                    grown = True
    return [(name, model, sorted(reached & set(nets))) for name, nets, model in devices
            if model not in THICK_MODELS and reached & set(nets)]


def _expected_ports(name, sch):
    fixed = {CELL: list(PORTS), gatedrive.HALF_BRIDGE: list(gatedrive.HALF_BRIDGE_PORTS),
             gatedrive.HBRIDGE: list(gatedrive.HBRIDGE_PORTS)}
    if name in fixed:
        return fixed[name]
    symbol = Path(sch).parent / f"{name}.sym"
    if not symbol.is_file():
        raise NetlistError(f"{sch}: .subckt {name} has no symbol {symbol.name} beside the schematic")
    return [pin for pin, *_ in symbol_pins(symbol.read_text())]


def _check_hierarchy(text, cell, sch):
    """Hold every subcircuit to its symbol's ports and every instance to a defined subcircuit."""
    found = subcircuits(text)
    for name, body in found.items():
        if not body["ends"]:
            raise NetlistError(f"{sch}: .subckt {name} has no .ends")
        expected = _expected_ports(name, sch)
        if body["ports"] != expected:
            raise NetlistError(
                f"{sch}: .subckt {name} has ports '{' '.join(body['ports'])}', not '{' '.join(expected)}'")
        for instance, nets, subcell in _instances(body["lines"]):
            if subcell not in found:
                raise NetlistError(f"{sch}: {name} holds {instance} of {subcell}, which the netlist does not define")
            if len(nets) != len(found[subcell]["ports"]):
                raise NetlistError(f"{sch}: {name}.{instance} has {len(nets)} nets for the "
                                   f"{len(found[subcell]['ports'])} ports of {subcell}")

    # keep thin oxide off every net that PVDD reaches
    if "PVDD" in found[cell]["ports"]:
        exposed = thin_devices_on_pvdd(text, cell)
        if exposed:
            raise NetlistError(f"{sch}: " + "; ".join(
                f"{name} ({model}) is on {', '.join(nets)}, which PVDD reaches" for name, model, nets in exposed))

    # hold the instances of half_bridge and hbridge to the description
    tops = {gatedrive.HALF_BRIDGE: gatedrive.half_bridge_instances, gatedrive.HBRIDGE: gatedrive.hbridge_instances}
    for top, described_by in tops.items():
        if top not in found:
            continue
        held = {instance: (nets, subcell) for instance, nets, subcell in _instances(found[top]["lines"])}
        described = {instance.name: instance for instance in described_by()}
        if sorted(held) != sorted(described):
            raise NetlistError(f"{sch}: {top} holds {', '.join(sorted(held))}, "
                               f"not {', '.join(sorted(described))}")
        for name, instance in described.items():
            nets, subcell = held[name]
            if subcell != instance.cell:
                raise NetlistError(f"{sch}: {top}.{name} is of {subcell}, not {instance.cell}")
            expected = [instance.nets.get(port, "?") for port in found[subcell]["ports"]]
            if nets != expected:
                raise NetlistError(f"{sch}: {top}.{name} is '{' '.join(nets)} {subcell}', "
                                   f"not '{' '.join(expected)} {instance.cell}'")


def _clean_netlist(text, cell, sch):
    """Check xschem's netlist of cell and drop the machine's paths from it."""
    ports = " ".join(PORTS) if cell == CELL else None
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise NetlistError(f"{sch}: xschem wrote no .subckt {cell} (is the schematic's top_subckt set?)")
    if ports is not None and header.group(1).split() != list(PORTS):
        raise NetlistError(
            f"{sch}: .subckt {cell} has ports '{header.group(1).strip()}', not '{ports}'")
    if not re.search(r"^\.ends\b", text[header.end():], re.MULTILINE | re.IGNORECASE):
        raise NetlistError(f"{sch}: .subckt {cell} has no .ends")
    missing = re.findall(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.MULTILINE)
    if missing:
        names = ", ".join(f"{symbol} (instance {instance})" for instance, symbol in missing)
        raise NetlistError(f"{sch}: xschem found no symbol for {names}")
    _check_hierarchy(text, cell, sch)

    # keep file names only, so that no machine path is written
    lines = [re.sub(r"^(\*\* (?:sch|sym)_path: )(.*)$", lambda match: match.group(1) + Path(match.group(2)).name,
                    line) for line in text.splitlines()]
    title = f"* {cell}: generated by bridgesizer build from {Path(sch).name} with xschem; do not edit"
    return "\n".join([title] + lines) + "\n"


def netlist(sch, out_dir, kit="sky130"):
    """Netlist sch with xschem for LVS and simulation; returns the .spice path."""
    xschem = require_tool("xschem")
    sch = Path(sch).resolve()
    if not sch.is_file():
        raise NetlistError(f"schematic {sch} does not exist")
    rcfile = get_kit(kit).xschemrc
    if not rcfile.is_file():
        raise KitError(f"kit {kit}: no xschemrc at {rcfile}")
    cell = sch.stem
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    # xschem will not start without its user folder
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    staging = Path(tempfile.mkdtemp(prefix=".netlist-", dir=out_dir))
    try:
        command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                   "--tcl", "set top_subckt 1; set lvs_netlist 1; set undo_type memory",
                   "-o", str(staging), "-N", f"{cell}.spice", str(sch)]
        try:
            proc = subprocess.run(command, cwd=sch.parent, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True, timeout=XSCHEM_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise NetlistError(f"{sch}: xschem did not finish within {XSCHEM_TIMEOUT_S} s") from None
        output = (proc.stdout + proc.stderr).strip()
        written = staging / f"{cell}.spice"
        if proc.returncode != 0:
            # xschem exits non-zero on a missing symbol and says why only in the netlist
            if written.is_file():
                output += "\n" + "\n".join(line for line in written.read_text(errors="replace").splitlines()
                                           if "IS MISSING" in line)
            raise NetlistError(f"{sch}: xschem exited with {proc.returncode}:\n{output.strip()[-2000:]}")
        if not written.is_file():
            raise NetlistError(f"{sch}: xschem exited cleanly but wrote no netlist:\n{output[-2000:]}")
        text = _clean_netlist(written.read_text(errors="replace"), cell, sch)
        target = out_dir / f"{cell}.spice"
        written.write_text(text)
        os.replace(written, target)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return target
