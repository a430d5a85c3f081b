"""Switch-leg schematic and netlist"""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import jinja2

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
    lines = [f"** sch_path: {Path(sch).name}" if line.startswith("** sch_path:") else line
             for line in text.splitlines()]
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
