# Resistor network reduction

import heapq
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from bridgesizer.errors import DesignError

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)

# Ground is global in every subcircuit, so it is never removed.
GROUND = {"0", "gnd"}


@dataclass
class Reduction:
    source: Path
    target: Path
    before: int = 0
    after: int = 0
    dead_ends: int = 0
    series: int = 0
    stars: int = 0
    parallel: int = 0
    loops: int = 0
    nodes_before: int = 0
    nodes_after: int = 0
    fallbacks: int = 0

    def add(self, other):
        for name in ("before", "after", "dead_ends", "series", "stars", "parallel", "loops",
                     "nodes_before", "nodes_after", "fallbacks"):
            setattr(self, name, getattr(self, name) + getattr(other, name))


@dataclass
class _Block:
    lines: list = field(default_factory=list)
    edges: list = field(default_factory=list)
    kept: set = field(default_factory=set)
    names: dict = field(default_factory=dict)
    insert_at: int = None


def spice_value(text):
    match = _VALUE.match(text)
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIX[match.group(2).lower()]
    return value if math.isfinite(value) else None


def _join(adjacency, a, b, siemens):
    """Add a conductance between a and b; returns True where it lands in parallel with one."""
    links_a = adjacency[a]
    old = links_a.get(b)
    if old is None:
        links_a[b] = siemens
        adjacency[b][a] = siemens
        return False
    links_a[b] = adjacency[b][a] = old + siemens
    return True


def reduce_resistors(edges, kept, largest_star=2, counts=None):
    """The resistors (a, b, ohms) reduced exactly at DC, every node in kept left in place.

    A node outside kept that ends one resistor is a dead end and goes with it. One that
    joins two resistors and nothing else is replaced by their series resistor. With
    largest_star above 2, a node that joins up to largest_star resistors is replaced by
    the resistors between each pair of its neighbours (star-mesh transform). The free
    node with the fewest resistors goes first. Resistors between the same two nodes
    become one, and a resistor from a node to itself is dropped.

    Star-mesh elimination can leave more resistors than it found, on a compact mesh
    with few kept nodes, and the network is then reduced by series merges alone."""
    own = Reduction(None, None)
    reduced = _eliminate(edges, kept, largest_star, own)
    if largest_star > 2 and own.after > own.before:
        own = Reduction(None, None, fallbacks=1)
        reduced = _eliminate(edges, kept, 2, own)
    if counts is not None:
        counts.add(own)
    return reduced


def _eliminate(edges, kept, largest_star, counts):
    adjacency = {}

    # read the conductances and merge the parallel pairs
    for a, b, ohms in edges:
        counts.before += 1
        if a == b:
            counts.loops += 1
            continue
        if a not in adjacency:
            adjacency[a] = {}
        if b not in adjacency:
            adjacency[b] = {}
        if _join(adjacency, a, b, 1.0 / ohms):
            counts.parallel += 1
    counts.nodes_before += len(adjacency)

    # eliminate free nodes, fewest resistors first
    pending = [(len(links), node) for node, links in adjacency.items()
               if node not in kept and len(links) <= largest_star]
    heapq.heapify(pending)
    while pending:
        degree, node = heapq.heappop(pending)
        links = adjacency.get(node)
        if links is None:
            continue
        if len(links) != degree:
            if len(links) <= largest_star:
                heapq.heappush(pending, (len(links), node))
            continue
        del adjacency[node]
        neighbours = list(links.items())
        for other, _ in neighbours:
            del adjacency[other][node]
        if degree == 1:
            counts.dead_ends += 1
        elif degree == 2:
            counts.series += 1
        elif degree > 2:
            counts.stars += 1
        total = sum(siemens for _, siemens in neighbours)
        for i, (a, siemens_a) in enumerate(neighbours):
            for b, siemens_b in neighbours[i + 1:]:
                if _join(adjacency, a, b, siemens_a * siemens_b / total):
                    counts.parallel += 1
        for other, _ in neighbours:
            if other not in kept and len(adjacency[other]) <= largest_star:
                heapq.heappush(pending, (len(adjacency[other]), other))

    # list each remaining resistor once
    reduced = []
    done = set()
    for node, links in adjacency.items():
        for other, siemens in links.items():
            if other not in done:
                reduced.append((node, other, 1.0 / siemens))
        done.add(node)
    counts.after += len(reduced)
    counts.nodes_after += len(adjacency)
    return reduced


def _logical_lines(path):
    """Lines of a SPICE netlist with continuations joined, as (number, text, raw lines)."""
    result = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not result or result[-1][1].lstrip().startswith("*"):
                raise DesignError(f"{path}, line {number}: continuation {stripped!r} follows no element")
            first, text, raw = result[-1]
            result[-1] = (first, f"{text} {stripped[1:]}", raw + [line])
        else:
            result.append((number, line, [line]))
    return result


def read_blocks(path):
    """The netlist split into its top level and subcircuits, with resistors and kept nodes apart.

    Node names are compared without case, as ngspice reads them."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"netlist {path} does not exist")
    top = _Block()
    blocks = [top]
    current = top
    global_nodes = set(GROUND)
    control = False
    for number, text, raw in _logical_lines(path):
        words = text.split()
        head = words[0].lower() if words else ""
        if control or head == ".control" or not words or head.startswith("*"):
            control = head != ".endc" and (control or head == ".control")
            current.lines += raw
            continue

        # mark subcircuit bounds and their ports
        if head == ".subckt":
            if current is not top:
                raise DesignError(f"{path}, line {number}: subcircuit inside a subcircuit")
            if len(words) < 2:
                raise DesignError(f"{path}, line {number}: cannot read {text.strip()!r}")
            current = _Block()
            blocks.append(current)
            current.lines += raw
            current.kept.update(word.lower() for word in words[2:] if "=" not in word)
            continue
        if head == ".ends":
            if current is top:
                raise DesignError(f"{path}, line {number}: .ends without .subckt")
            current.lines += raw
            current = top
            continue
        if head == ".global":
            global_nodes.update(word.lower() for word in words[1:])

        # read a resistor, keep every other line and the nodes it names
        if head[0] == "r":
            value = spice_value(words[3]) if len(words) == 4 else None
            if value is None or value <= 0:
                raise DesignError(f"{path}, line {number}: cannot read resistor {text.strip()!r}")
            a, b = words[1].lower(), words[2].lower()
            current.names.setdefault(a, words[1])
            current.names.setdefault(b, words[2])
            current.edges.append((a, b, value))
            if current.insert_at is None:
                current.insert_at = len(current.lines)
            continue
        current.lines += raw
        current.kept.update(word.lower() for word in words[1:] if "=" not in word)
    if current is not top:
        raise DesignError(f"{path}: subcircuit without .ends")
    for block in blocks:
        block.kept |= global_nodes
    return blocks


def reduce_netlist(source, target, largest_star=2):
    """Write source to target with every resistor network reduced exactly at DC.

    Device terminals, capacitor nodes, ports, ground and any node named outside a
    resistor stay (see reduce_resistors). Returns the counts of the reduction."""
    source, target = Path(source), Path(target)
    blocks = read_blocks(source)
    counts = Reduction(source, target)
    out = []
    number = 0
    for block in blocks:
        reduced = reduce_resistors(block.edges, block.kept, largest_star, counts)
        resistor_lines = []
        for a, b, ohms in reduced:
            resistor_lines.append(f"R{number} {block.names[a]} {block.names[b]} {ohms:.12g}")
            number += 1
        where = block.insert_at if block.insert_at is not None else len(block.lines)
        out += block.lines[:where] + resistor_lines + block.lines[where:]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(out) + "\n")
    return counts
