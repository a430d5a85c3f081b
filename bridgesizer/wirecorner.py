# Wire-corner path resistance

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy
import scipy.sparse
import scipy.sparse.linalg

from bridgesizer import network, spice, wiring
from bridgesizer.errors import BridgeError, DesignError, KitError, SimulationError
from bridgesizer.kits import get_kit, require_tool
from bridgesizer.network import spice_value

EXTRACT_SCRIPT = Path(__file__).parent / "layout" / "extract_rc.tcl"
SIGNOFF_NETLIST = "build/extracted/{cell}.spice"
SIGNOFF_VALUES = "build/signoff/{name}/spec/values.csv"
AGREEMENT = 0.03
HEAVY_JOBS = 2
MAGIC_TIMEOUT_S = None

# Free nodes of Magic's networks join three resistors or more, so series merges alone
# remove none. Star-mesh elimination up to 12 resistors a node leaves the fewest
# resistors on switch_leg (622,312 down to about 46,000).
LARGEST_STAR = 12
REDUCTION_TOLERANCE = 1e-6
UNREDUCED_TOLERANCE = 0.001

# Layer of every resistance class in the extract section of the kit's Magic tech file.
# A class that is missing here, or whose layer has no k, takes the largest k of all.
MAGIC_LAYERS = {
    "allli": "li1",
    "allm1": "met1",
    "allm2": "met2",
    "allm3": "met3",
    "allm4": "met4",
    "allm5": "met5",
    "allpolynonres": "poly",
    "rmp": "poly",
    "mcon": "mcon",
    "m2c": "via",
    "m3c": "via2",
    "via3": "via3",
    "via4": "via4",
    "ndiff": "diff", "nsd": "diff", "pdiff": "diff", "psd": "diff",
    "mvndiff": "diff", "mvnsd": "diff", "mvpdiff": "diff", "mvpsd": "diff",
    "ndc": "licon_n", "nsc": "licon_n", "ndic": "licon_n", "ndilvtc": "licon_n", "nndic": "licon_n",
    "pdc": "licon_p", "psc": "licon_p", "pdic": "licon_p", "pdilvtc": "licon_p", "pdihvtc": "licon_p",
    "mvndc": "licon_n", "mvnsc": "licon_n", "mvndic": "licon_n",
    "mvpdc": "licon_p", "mvpsc": "licon_p", "mvpdic": "licon_p",
    "pc": "licon_poly", "xpc": "licon_poly",
    "pwell": "well", "isosub": "well", "dnwell": "well", "nwell": "well", "rpw": "well",
    "mrdl": "rdl", "mrdlc": "rdl",
    "mimcc": "mimcc", "mim2cc": "mimcc",
}

# Resistor bodies are devices, not wiring: their models carry the corner, so they stay as drawn.
DEVICE_TYPES = {"ndiffres", "pdiffres", "mvndiffres", "mvpdiffres", "mrp1", "xhrpoly", "uhrpoly"}

_TECH_LINE = re.compile(r"^(\s*)(resist|contact)(\s+)(\S+)(\s+)(\S+)(.*)$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


@dataclass
class TechRow:
    kind: str
    types: str
    layer: str
    k: float
    typical: float
    scaled: float


@dataclass
class Netlist:
    path: Path
    devices: int = 0
    resistors: int = 0
    capacitors: int = 0
    ports: list = field(default_factory=list)


# Technology scaling

def class_layer(types):
    """Layer of a resist or contact class such as "(allm1)/metal1" or "ndc,nsc".

    Returns None for a resistor body and "" where the layer can't be told."""
    names = types.split("/")[0].strip("()")
    layers = set()
    for name in names.split(","):
        name = name.strip().lstrip("*")
        if name in DEVICE_TYPES:
            return None
        layers.add(MAGIC_LAYERS.get(name, ""))
    if len(layers) != 1:
        return ""
    return layers.pop()


def scale_tech(text, k_by_layer, source="tech file"):
    """The Magic tech file with every wiring resistance of its extract section times k.

    A class whose layer can't be told, or whose layer has no k, takes the largest k
    of k_by_layer. Returns the new text and one TechRow per scaled line."""
    if not k_by_layer:
        raise KitError(f"{source}: no wiring factors to scale with")
    largest = max(k_by_layer.values())
    lines = text.splitlines(keepends=True)
    rows = []
    inside = False
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not inside:
            inside = stripped == "extract"
            continue
        if stripped == "end":
            inside = False
            continue
        match = _TECH_LINE.match(line.rstrip("\n"))
        if not match:
            if stripped.split()[:1] in (["resist"], ["contact"]):
                raise KitError(f"{source}, line {number + 1}: cannot read {stripped!r}")
            continue
        indent, kind, gap1, types, gap2, value, rest = match.groups()
        if value == "None":
            continue
        if not _NUMBER.match(value):
            raise KitError(f"{source}, line {number + 1}: resistance {value!r} is not a number")
        layer = class_layer(types)
        if layer is None:
            continue
        k = k_by_layer.get(layer, largest)
        typical = float(value)
        # Magic misreads a fractional milliohm value, and the networks it then extracts
        # lose their metal, so round up to whole milliohms.
        scaled = math.ceil(typical * k - 1e-9)
        rows.append(TechRow(kind, types, layer or "unknown", k, typical, scaled))
        ending = "\n" if line.endswith("\n") else ""
        lines[number] = f"{indent}{kind}{gap1}{types}{gap2}{scaled:d}{rest}{ending}"
    if not rows:
        raise KitError(f"{source}: no resist or contact line in an extract section")
    return "".join(lines), rows


# Netlists

def read_netlist(path, cell):
    """Count the devices, resistors and capacitors of cell in an extracted netlist.

    A resistor or capacitor line that does not read as NAME NODE NODE VALUE fails."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"extracted netlist {path} does not exist")
    netlist = Netlist(path)
    found = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            found = True
            netlist.ports = words[2:]
        elif head[0] in "xm":
            netlist.devices += 1
        elif head[0] in "rc":
            if len(words) < 4 or spice_value(words[3]) is None:
                raise DesignError(f"{path}, line {number}: cannot read {line.strip()!r}")
            if head[0] == "r":
                netlist.resistors += 1
            else:
                netlist.capacitors += 1
    if not found:
        raise DesignError(f"{path}: no subcircuit {cell}")
    if netlist.devices == 0:
        raise DesignError(f"{path}: subcircuit {cell} holds no device")
    return netlist


def resistors(path):
    """Resistors of a netlist as (node, node, ohms)."""
    table = []
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Rr":
            continue
        value = spice_value(words[3]) if len(words) >= 4 else None
        if value is None or value <= 0:
            raise DesignError(f"{path}, line {number}: cannot read {line.strip()!r}")
        table.append((words[1], words[2], value))
    return table


def port_resistance(table, ports):
    """Resistance of each port's network from the port to all its device terminals at once.

    Magic names the pieces of net P as P.nN and the device terminals as P.tN."""
    result = {}
    for port in ports:
        edges = [(a, b, r) for a, b, r in table if a.split(".")[0] == port and b.split(".")[0] == port]
        nodes = sorted({n for a, b, _ in edges for n in (a, b)})
        terminals = {n for n in nodes if re.fullmatch(rf"{re.escape(port)}\.t\d+", n)}
        if port not in nodes or not terminals:
            continue
        index = {}
        for node in nodes:
            index[node] = 0 if node in terminals else index.setdefault(node, None)
        free = [n for n in nodes if n not in terminals]
        for number, node in enumerate(free, 1):
            index[node] = number
        size = len(free) + 1
        rows, cols, values = [], [], []
        for a, b, r in edges:
            i, j, g = index[a], index[b], 1.0 / r
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            values += [g, g, -g, -g]
        matrix = scipy.sparse.csr_matrix((values, (rows, cols)), shape=(size, size))[1:, 1:]
        current = numpy.zeros(size - 1)
        current[index[port] - 1] = 1.0
        voltage = scipy.sparse.linalg.spsolve(matrix.tocsc(), current)
        result[port] = float(voltage[index[port] - 1])
    return result


def check_scaling(typical, scaled, ports, k_values, slack=0.005):
    """Hold the scaled extraction to the typical one, port by port.

    Where every resistor of a network is scaled by a factor between the smallest
    and largest k, so is the resistance from its port to its devices. A network
    that Magic split in another way, or whose metal it lost, falls outside."""
    low, high = min(k_values) * (1 - slack), max(k_values) * (1 + slack)
    first = port_resistance(resistors(typical), ports)
    second = port_resistance(resistors(scaled), ports)
    if not first:
        raise SimulationError(f"{typical}: no port has a resistor network to its devices")
    ratios = {}
    for port, value in first.items():
        if port not in second:
            raise SimulationError(f"{scaled}: port {port} has no resistor network to its devices")
        ratios[port] = second[port] / value
        if not low <= ratios[port] <= high:
            raise SimulationError(f"{scaled}: the network of {port} is {ratios[port]:.3f} times its typical "
                                  f"value ({value:.4g} ohm), outside k = {min(k_values):.3f} to {max(k_values):.3f}")
    return first, ratios


def check_reduction(expected, reduced, ports, tolerance=REDUCTION_TOLERANCE):
    """Hold each port network of the reduced netlist to its resistance before reduction.

    The reduction is exact at DC, so any difference beyond rounding is a fault of it."""
    found = port_resistance(resistors(reduced), ports)
    worst = 0.0
    for port, value in expected.items():
        if port not in found:
            raise SimulationError(f"{reduced}: port {port} lost its resistor network in the reduction")
        difference = (found[port] - value) / value
        if not abs(difference) <= tolerance:
            raise SimulationError(f"{reduced}: the network of {port} is {found[port]:.6g} ohm after the "
                                  f"reduction against {value:.6g} ohm before it")
        worst = max(worst, abs(difference))
    return worst


def reduce_extraction(netlist, largest_star=LARGEST_STAR):
    """Write the reduced netlist next to the extracted one; returns the counts."""
    netlist = Path(netlist)
    return network.reduce_netlist(netlist, netlist.with_name(f"{netlist.stem}_reduced.spice"), largest_star)


def set_ports(path, cell, ports):
    """Write the subcircuit line of cell with ports in the given order.

    Magic writes the pins of a flattened GDS cell in no fixed order, or none."""
    path = Path(path)
    lines = path.read_text().splitlines()
    body = " ".join(lines)
    missing = [port for port in ports if not re.search(rf"(?<![\w.]){re.escape(port)}(?![\w])", body)]
    if missing:
        raise DesignError(f"{path}: port {', '.join(missing)} of {cell} is not a net of the extraction")
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            lines[number] = f".subckt {cell} {' '.join(ports)}"
            path.write_text("\n".join(lines) + "\n")
            return
    raise DesignError(f"{path}: no subcircuit {cell}")


# Magic extraction

def extract(kit, gds, cell, ports, folder, tech=None, timeout_s=MAGIC_TIMEOUT_S):
    """Run the project's RC extraction of cell in folder; returns the netlist path."""
    magic = require_tool("magic")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    log = folder / "magic.log"
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, EXTRACT_GDS=str(Path(gds).resolve()), EXTRACT_CELL=cell,
               EXTRACT_SPICE=netlist.name, EXTRACT_TECH=str(Path(tech).resolve()) if tech else "")
    try:
        with open(log, "w") as out:
            proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc),
                                   str(EXTRACT_SCRIPT)], cwd=folder, env=env, stdout=out,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{gds}: Magic extraction did not finish within {timeout_s:.0f} s (log {log})") from None
    output = log.read_text(errors="replace")
    if proc.returncode != 0 or not netlist.is_file():
        raise SimulationError(f"{gds}: Magic extraction of {cell} wrote no netlist (exit {proc.returncode}, log {log})")
    expected = Path(tech).resolve() if tech else kit.magicrc.parent / f"{kit.pdk}.tech"
    used = re.search(r"^extract_rc: technology (\S+)", output, re.M)
    if not used or Path(used.group(1)).resolve() != Path(expected).resolve():
        raise SimulationError(f"{gds}: Magic did not extract with {expected} (log {log})")
    set_ports(netlist, cell, ports)
    return netlist


def magic_stages(log):
    """CPU seconds of each stage of an extraction, from the lines extract_rc.tcl prints."""
    stages = {}
    last = None
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    for name, seconds in re.findall(r"^extract_rc: (\w+) done at ([\d.]+) s$", text, re.M):
        seconds = float(seconds)
        if last is not None:
            stages[name] = seconds - last
        last = seconds
    return stages


# Decks

def model_lines(kit, corner):
    """Model library lines for a corner, with its res and cap section swapped in."""
    library = kit.model_lib
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    if res == "typical" and cap == "typical":
        return [f'.lib "{library}" {process}']

    try:
        text = library.read_text()
    except OSError as error:
        raise KitError(f"cannot read the model library {library}: {error.strerror}") from None
    match = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise KitError(f"{library}: no section {process}")
    swaps = {"parameters_res_nom": f"parameters_res_{res}", "parameters_cap_nom": f"parameters_cap_{cap}",
             "res_typical__cap_typical": f"res_{res}__cap_{cap}"}
    done = set()
    lines = [f"* section {process} of {library.name}, wiring and passives {res}/{cap}"]
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include":
            name = words[1].strip('"')
            for old, new in swaps.items():
                if old in name:
                    name = name.replace(old, new)
                    done.add(old)
            path = library.parent / name
            if not path.is_file():
                raise KitError(f"{library}: section {process} with {res}/{cap} needs {path}, which does not exist")
            lines.append(f'.include "{path}"')
        else:
            lines.append(line)
    for old in ("parameters_res_nom", "parameters_cap_nom"):
        if old not in done:
            raise KitError(f"{library}: section {process} does not include {old}, so {res}/{cap} can't be set")
    return lines


def deck_body(text, cells, source):
    """The bench deck without its title, models, temperature and copies of the cells."""
    lines = text.splitlines()
    if not lines:
        raise DesignError(f"bench deck {source} is empty")
    body = []
    skipping = None
    for line in lines[1:]:
        words = line.split()
        head = words[0].lower() if words else ""
        if skipping:
            if head == ".ends":
                skipping = None
            continue
        if head == ".subckt" and len(words) > 1 and words[1] in cells:
            skipping = words[1]
            continue
        if head in (".lib", ".include", ".inc", ".temp"):
            continue
        body.append(line)
    if skipping:
        raise DesignError(f"bench deck {source}: subcircuit {skipping} has no .ends")
    return body


def corner_deck(title, kit, corner, netlist, body, options):
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    lines = [f"{title} at {corner['name']}"]
    lines += model_lines(kit, corner)
    lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    lines.append(f".temp {corner['temp']}")
    if options:
        lines.append(f".options {options}")
    lines.append(f'.include "{Path(netlist).resolve()}"')
    return "\n".join(lines + body) + "\n"


# Judgement

def judge(paths, limit):
    """Worst path, margin and verdict; an empty or non-finite set never passes."""
    values = list(paths)
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise SimulationError(f"path resistances {values!r} cannot be judged")
    worst = max(values)
    return worst, limit - worst, worst <= limit


def agreement(own, reference, tolerance=AGREEMENT):
    """Largest relative difference of own against reference, path by path, and whether it is within tolerance."""
    if len(own) != len(reference) or not own:
        raise SimulationError(f"cannot compare {len(own)} paths with {len(reference)}")
    differences = []
    for mine, theirs in zip(own, reference):
        if not (math.isfinite(mine) and math.isfinite(theirs)) or theirs <= 0:
            raise SimulationError(f"path resistances {own} and {reference} cannot be compared")
        differences.append((mine - theirs) / theirs)
    worst = max(differences, key=abs)
    return worst, abs(worst) <= tolerance


def worst_agreement(own, signoff_worst, tolerance=AGREEMENT):
    """Agreement of the worst own path with signoff's worst path of the same corner."""
    if not own:
        raise SimulationError("no own path to compare with signoff's")
    return agreement([max(own)], [signoff_worst], tolerance)


# Signoff's figures

def signoff_values_path(config, config_path):
    name = config.get("name", Path(config_path).stem)
    if "$" in name:
        raise DesignError(f"{config_path}: the name {name!r} holds a variable, so signoff's folder can't be told")
    return Path(SIGNOFF_VALUES.format(name=name))


def signoff_value(path, row, where, layout=None, unit="ohm"):
    """Signoff's figure of a spec row at one corner, from spec/values.csv of its last run.

    The file must be newer than the layout, and must hold exactly one line for the row
    and corner, measured on the extracted layout in unit. Signoff keeps the worst value
    of each corner there."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"signoff's values {path} do not exist: run signoff run first")
    if layout is not None and path.stat().st_mtime < Path(layout).stat().st_mtime:
        raise DesignError(f"{path} is older than {layout}: run signoff run again")
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DesignError(f"cannot read signoff's values {path}: {error}") from None
    columns = ["row", "where", "value", "unit", "netlist"]
    if not lines or [word.strip() for word in lines[0]] != columns:
        raise DesignError(f"{path}: the header is not {','.join(columns)}")

    # find the one line of the row at the corner
    found = []
    for number, words in enumerate(lines[1:], 2):
        if not words:
            continue
        if len(words) != len(columns):
            raise DesignError(f"{path}, line {number}: cannot read {','.join(words)!r}")
        entry = dict(zip(columns, (word.strip() for word in words)))
        if entry["row"] == row and entry["where"] == where:
            found.append((number, entry))
    if not found:
        raise DesignError(f"{path}: no line for {row} at {where}")
    if len(found) > 1:
        raise DesignError(f"{path}: {len(found)} lines for {row} at {where} (lines "
                          f"{', '.join(str(number) for number, _ in found)})")
    number, entry = found[0]

    # check what it was measured on
    if entry["netlist"] != "layout":
        raise DesignError(f"{path}, line {number}: {row} at {where} was measured on the "
                          f"{entry['netlist'] or 'unnamed'} netlist, not the extracted layout")
    if entry["unit"] != unit:
        raise DesignError(f"{path}, line {number}: {row} at {where} is in {entry['unit'] or 'no unit'!r}, not {unit}")
    value = float(entry["value"]) if _NUMBER.match(entry["value"]) else math.nan
    if not (math.isfinite(value) and value > 0):
        raise DesignError(f"{path}, line {number}: {row} at {where} is {entry['value']!r}, not a positive number")
    return value


# Configuration

def read_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"cannot read the sign-off configuration {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    included = config.get("include")
    if included:
        included = Path(included)
        try:
            limits = tomllib.loads(included.read_text())
        except OSError as error:
            raise DesignError(f"{path}: cannot read its include {included}: {error.strerror}") from None
        for key, value in limits.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            else:
                config.setdefault(key, value)
    return config


def find(config, table, name, source):
    for row in config.get(table, []):
        if row.get("name") == name:
            return row
    raise DesignError(f"{source}: no [[{table}]] named {name}")


def need(row, key, source):
    try:
        return row[key]
    except KeyError:
        raise DesignError(f"{source}: {row.get('name', 'an entry')} has no {key}") from None


# Command

class Clock:
    """Wall and CPU seconds of each phase, this process and its children together.

    A child's CPU time counts once it has been waited for, so each phase ends after
    its pools have shut down."""

    def __init__(self):
        self.phases = []
        self.start = self.mark = self.now()

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return time.monotonic(), own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def lap(self, name):
        now = self.now()
        wall, cpu = now[0] - self.mark[0], now[1] - self.mark[1]
        self.phases.append((name, wall, cpu))
        self.mark = now
        print(f"  {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")

    def report(self):
        now = self.now()
        print(f"{'time':12s} {'wall s':>8s} {'CPU s':>8s}")
        for name, wall, cpu in self.phases:
            print(f"{name:12s} {wall:8.1f} {cpu:8.1f}")
        wall, cpu = now[0] - self.start[0], now[1] - self.start[1]
        print(f"{'total':12s} {wall:8.1f} {cpu:8.1f} ({cpu / 60:.2f} core-minutes)")


def switches_deck(bench_deck, bench_name):
    """The switches-only deck that benches.py writes next to the bench's own, such as ron_switches.sp."""
    bench_deck = Path(bench_deck)
    return bench_deck.with_name(f"{bench_name}_switches{bench_deck.suffix}")


def run(config_path, corner_name, reference_corner, cell, run_dir, signoff_values=None, signoff_netlist=None,
        unreduced=False, deck_path=None):
    clock = Clock()
    config = read_config(config_path)
    kit = get_kit(config.get("kit", ""))
    library = config.get("library", {})
    cells = library.get("cells", [])
    if cell is None:
        if len(cells) != 1:
            raise DesignError(f"{config_path}: name the cell, one of {cells}")
        cell = cells[0]
    ports = need(find(config, "cell", cell, config_path), "ports", config_path).split()
    spec = find(config, "spec", "path_resistance", config_path)
    bench_name, _, figure = need(spec, "figure", config_path).partition(".")
    limit = float(need(spec, "max", config_path))
    corner = find(config, "corner", corner_name, config_path)
    reference = find(config, "corner", reference_corner, config_path)
    for row in (corner, reference):
        for key in ("process", "vdd", "temp"):
            need(row, key, config_path)
    # The bench itself runs on the whole block, whose gate drive the wiring netlists lack
    bench_deck = Path(need(find(config, "bench", bench_name, config_path), "deck", config_path))
    deck = Path(deck_path) if deck_path else switches_deck(bench_deck, bench_name)
    options = config.get("spice", {}).get("options", "")

    # check the inputs
    gds = Path(library.get("layout", "").format(cell=cell))
    inputs = [(gds, "layout"), (deck, "bench deck")]
    if signoff_netlist:
        signoff_netlist = Path(signoff_netlist)
        inputs.append((signoff_netlist, "signoff's extracted netlist"))
    for path, what in inputs:
        if not path.is_file():
            raise DesignError(f"{what} {path} does not exist")
    if signoff_netlist:
        if signoff_netlist.stat().st_mtime < gds.stat().st_mtime:
            raise DesignError(f"{signoff_netlist} is older than {gds}: run signoff extract {config_path} {cell}")
        read_netlist(signoff_netlist, cell)
    else:
        values = Path(signoff_values) if signoff_values else signoff_values_path(config, config_path)
        signoff_ohms = signoff_value(values, spec["name"], reference_corner, gds)
        print(f"signoff's {spec['name']} at {reference_corner}: {signoff_ohms:.6g} ohm, worst path ({values})")
    body = deck_body(deck.read_text(), cells, deck)
    print(f"wire corner deck: {deck}")

    # write the scaled technology
    factors = wiring.kit_factors(kit, reference["temp"], corner["temp"])
    k_by_layer = {layer: factor.k for layer, factor in factors.items()}
    folder = Path(run_dir) / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    tech_path = kit.magicrc.parent / f"{kit.pdk}.tech"
    scaled_text, rows = scale_tech(tech_path.read_text(), k_by_layer, tech_path)
    scaled_tech = folder / f"{kit.pdk}_k.tech"
    scaled_tech.write_text(scaled_text)
    print(f"wire corner {corner_name}: k at {corner['temp']} C against {reference['temp']} C")
    for layer in sorted(k_by_layer, key=lambda name: -k_by_layer[name]):
        print(f"  {layer:6s} k = {k_by_layer[layer]:.3f}")
    unknown = sorted({row.types for row in rows if row.layer not in k_by_layer})
    print(f"  {len(unknown)} Magic classes take the largest k, {max(k_by_layer.values()):.3f}: {' '.join(unknown)}")

    # extract twice
    print(f"extracting {gds} with the kit's tech and with the scaled copy")
    with ThreadPoolExecutor(HEAVY_JOBS) as pool:
        typical_job = pool.submit(extract, kit, gds, cell, ports, folder / "extract_typical")
        scaled_job = pool.submit(extract, kit, gds, cell, ports, folder / "extract_scaled", scaled_tech)
        typical_netlist, scaled_netlist = typical_job.result(), scaled_job.result()
    for name, path in (("typical", typical_netlist), ("scaled", scaled_netlist)):
        stages = magic_stages(path.parent / "magic.log")
        print(f"  {name} Magic CPU: " + (", ".join(f"{stage} {seconds:.1f} s" for stage, seconds in stages.items())
                                           or "no stage times in its log"))
    clock.lap("extraction")

    # reduce both networks
    print(f"reducing the networks (star-mesh up to {LARGEST_STAR} resistors a node)")
    with ProcessPoolExecutor(HEAVY_JOBS) as pool:
        jobs = {"typical": pool.submit(reduce_extraction, typical_netlist),
                "scaled": pool.submit(reduce_extraction, scaled_netlist)}
        reductions = {name: job.result() for name, job in jobs.items()}
    for name, counts in reductions.items():
        print(f"  {name:8s} {counts.before} resistors and {counts.nodes_before} nodes to {counts.after} and "
              f"{counts.nodes_after} ({counts.dead_ends} dead ends, {counts.series} series, {counts.stars} stars, "
              f"{counts.parallel} parallel merges, {counts.loops} loops)")
    clock.lap("reduction")

    # check the scaled networks and the reduction
    netlists = [("typical", typical_netlist), ("scaled", scaled_netlist),
                ("typical reduced", reductions["typical"].target), ("scaled reduced", reductions["scaled"].target)]
    if signoff_netlist:
        netlists.insert(0, ("signoff", signoff_netlist))
    for name, path in netlists:
        netlist = read_netlist(path, cell)
        print(f"  {name:16s} {netlist.devices} devices, {netlist.resistors} resistors, "
              f"{netlist.capacitors} capacitors ({netlist.path})")
    typical_ohms, ratios = check_scaling(typical_netlist, scaled_netlist, ports, [row.k for row in rows])
    for port, ratio in ratios.items():
        print(f"  {port} network, port to devices: {typical_ohms[port]:.4g} ohm typical, {ratio:.3f} times scaled")
    scaled_ohms = {port: typical_ohms[port] * ratios[port] for port in typical_ohms}
    drift = max(check_reduction(typical_ohms, reductions["typical"].target, ports),
                check_reduction(scaled_ohms, reductions["scaled"].target, ports))
    print(f"  reduced networks, port to devices: largest change {drift:.1e} (allowed {REDUCTION_TOLERANCE:.0e})")
    clock.lap("checks")

    # simulate the reduced networks
    title = f"* {bench_name} bench, wire corner"
    own_name, scaled_name = f"{reference_corner}_own", f"{corner_name}_scaled"
    decks = {
        own_name: corner_deck(title, kit, reference, reductions["typical"].target, body, options),
        scaled_name: corner_deck(title, kit, corner, reductions["scaled"].target, body, options),
    }
    if signoff_netlist:
        decks[f"{reference_corner}_signoff"] = corner_deck(title, kit, reference, signoff_netlist, body, options)
    if unreduced:
        decks[f"{corner_name}_unreduced"] = corner_deck(title, kit, corner, scaled_netlist, body, options)
    print(f"running {len(decks)} ngspice decks in {folder}")
    with ThreadPoolExecutor(HEAVY_JOBS) as pool:
        jobs = {name: pool.submit(spice.run, text, folder, name, (figure,)) for name, text in decks.items()}
        results = {name: job.result() for name, job in jobs.items()}
    for name, result in results.items():
        print(f"  {name}: {result.seconds:.1f} s wall")
    paths = {name: _as_list(result[figure]) for name, result in results.items()}
    clock.lap("ngspice")

    # compare the own extraction with signoff's
    if signoff_netlist:
        signoff_paths = paths[f"{reference_corner}_signoff"]
        difference, agrees = agreement(paths[own_name], signoff_paths)
    else:
        signoff_paths = [signoff_ohms]
        difference, agrees = worst_agreement(paths[own_name], signoff_ohms)
    print(f"{reference_corner}, typical wiring: own extraction {_ohms(paths[own_name])}, "
          f"signoff's {_ohms(signoff_paths)}, largest difference {difference * 100:+.2f}% "
          f"(allowed {AGREEMENT * 100:.0f}%)")

    # compare the reduced network with the whole one
    same = True
    if unreduced:
        unreduced_paths = paths[f"{corner_name}_unreduced"]
        change, same = agreement(paths[scaled_name], unreduced_paths, UNREDUCED_TOLERANCE)
        print(f"{corner_name}, wiring times k: reduced {_ohms(paths[scaled_name])}, whole {_ohms(unreduced_paths)}, "
              f"largest difference {change * 100:+.4f}% (allowed {UNREDUCED_TOLERANCE * 100:.1f}%)")

    # judge the scaled run
    scaled_paths = paths[scaled_name]
    worst, margin, passed = judge(scaled_paths, limit)
    for number, value in enumerate(scaled_paths, 1):
        print(f"{corner_name}, wiring times k: path {number} {value:.4f} ohm")
    print(f"worst {worst:.4f} ohm, limit {limit:g} ohm, margin {margin:+.4f} ohm ({margin / limit * 100:+.1f}%)")
    clock.report()

    if not agrees:
        print(f"FAIL: the own extraction differs from signoff's by {difference * 100:+.2f}%, "
              f"so the scaled figure does not stand for signoff's netlist")
        return 1
    if not same:
        print(f"FAIL: the reduced network differs from the whole one by {change * 100:+.4f}%")
        return 1
    print("PASS" if passed else f"FAIL: {worst:.4f} ohm is above the limit of {limit:g} ohm")
    return 0 if passed else 1


def _as_list(value):
    return value if isinstance(value, list) else [value]


def _ohms(values):
    return " / ".join(f"{value:.4f}" for value in values) + " ohm"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bridgesizer.wirecorner",
                                     description="path resistance with the extracted wiring scaled by k")
    parser.add_argument("--config", default="signoff/hbridge_sky130.toml")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--reference", default="tt", help="corner of the comparison with signoff's figure")
    parser.add_argument("--cell", help="cell to extract (default the configuration's only cell)")
    parser.add_argument("--run-dir", default="build/wirecorner")
    parser.add_argument("--signoff-values",
                        help="signoff's spec/values.csv (default that of the configuration's last signoff run)")
    parser.add_argument("--signoff-netlist",
                        help="simulate this netlist of signoff extract at the reference corner instead "
                             f"(it writes {SIGNOFF_NETLIST.format(cell='CELL')})")
    parser.add_argument("--unreduced", action="store_true",
                        help="also simulate the whole scaled network and hold the reduced one to it")
    parser.add_argument("--deck", help="deck on the pair of switch legs (default BENCH_switches.sp next to the "
                                       "deck of the path-resistance row's bench)")
    args = parser.parse_args(argv)
    try:
        return run(args.config, args.corner, args.reference, args.cell, args.run_dir,
                   args.signoff_values, args.signoff_netlist, args.unreduced, args.deck)
    except BridgeError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
