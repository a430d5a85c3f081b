"""Exact DC reduction of extracted resistor networks"""

from pathlib import Path

import numpy
import pytest

from bridgesizer import network, wirecorner
from bridgesizer.errors import DesignError

CASES = Path(__file__).parent / "cases"


def two_node_resistance(edges, first, second):
    """Resistance between two nodes of (a, b, ohms) edges, by nodal analysis."""
    nodes = sorted({node for a, b, _ in edges for node in (a, b)})
    index = {node: number for number, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in edges:
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohms
        matrix[j, j] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    current = numpy.zeros(len(nodes))
    current[index[first]] = 1.0
    current[index[second]] = -1.0
    keep = [number for number in range(len(nodes)) if number != index[second]]
    voltage = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], current[keep])
    return voltage[keep.index(index[first])]


def reduce_case(tmp_path, name, largest_star=2):
    target = tmp_path / f"{name}_reduced.spice"
    counts = network.reduce_netlist(CASES / f"{name}.spice", target, largest_star)
    return counts, target


# series, parallel and dead ends

def test_ladder_reduces_to_the_hand_value(tmp_path):
    print("A to B: (1 + 2 + 3) || (4 + 8) || (12 || 12) = 6 || 12 || 6 = 2.4 ohm; the dead end carries nothing")
    before = wirecorner.resistors(CASES / "network_ladder.spice")
    counts, target = reduce_case(tmp_path, "network_ladder")
    after = wirecorner.resistors(target)
    assert two_node_resistance(before, "A", "B") == pytest.approx(2.4, rel=1e-12)
    assert len(after) == 1
    assert sorted(after[0][:2]) == ["A", "B"]
    assert after[0][2] == pytest.approx(2.4, rel=1e-12)
    assert (counts.before, counts.after) == (9, 1)
    assert (counts.dead_ends, counts.series, counts.parallel, counts.stars) == (2, 3, 3, 0)


def test_parallel_pair_in_either_order():
    print("two resistors between the same nodes become one, whichever node is named first")
    for edges in ([("a", "b", 3.0), ("a", "b", 6.0)], [("a", "b", 3.0), ("b", "a", 6.0)]):
        reduced = network.reduce_resistors(edges, {"a", "b"})
        assert len(reduced) == 1 and reduced[0][2] == pytest.approx(2.0)


def test_dead_end_goes_and_its_stem_stays():
    print("a branch that ends in nothing is dropped, resistor by resistor")
    edges = [("p", "t", 1.0), ("t", "x", 5.0), ("x", "y", 5.0)]
    counts = network.Reduction(None, None)
    reduced = network.reduce_resistors(edges, {"p", "t"}, counts=counts)
    assert reduced == [("p", "t", 1.0)]
    assert counts.dead_ends == 2


def test_loop_on_one_node_is_dropped():
    counts = network.Reduction(None, None)
    reduced = network.reduce_resistors([("p", "p", 1.0), ("p", "t", 2.0)], {"p", "t"}, counts=counts)
    assert reduced == [("p", "t", 2.0)] and counts.loops == 1


# nodes that stay

def test_capacitor_device_and_ground_nodes_stay(tmp_path):
    print("a node with a capacitor or a device terminal is not merged, and ground stays")
    counts, target = reduce_case(tmp_path, "network_kept")
    after = {tuple(sorted(edge[:2])): edge[2] for edge in wirecorner.resistors(target)}
    assert after == {("PVDD", "PVDD.n0"): 5.0, ("PVDD.n0", "PVDD.t0"): 7.0,
                     ("OUT", "OUT.t1"): 2.0, ("OUT.t0", "OUT.t1"): 7.0,
                     ("0", "VSS"): 4.0}
    assert (counts.before, counts.after, counts.series) == (7, 5, 2)
    netlist = wirecorner.read_netlist(target, "switch_leg")
    assert (netlist.devices, netlist.resistors, netlist.capacitors) == (2, 5, 1)
    assert "+ OUT.t1 VSS.t0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5" in target.read_text().splitlines()


def test_via_stack_stays_under_series_merges(tmp_path):
    print("a node that joins three resistors stays when only series merges are allowed")
    counts, target = reduce_case(tmp_path, "network_bridge")
    assert (counts.before, counts.after, counts.series, counts.stars) == (5, 5, 0, 0)
    assert (sorted(tuple(sorted(edge[:2])) + edge[2:] for edge in wirecorner.resistors(target))
            == sorted(tuple(sorted(edge[:2])) + edge[2:] for edge in wirecorner.resistors(CASES / "network_bridge.spice")))


def test_star_mesh_keeps_the_bridge_resistance(tmp_path):
    print("A to B through the bridge: v(n1) = 4/7, v(n2) = 3/7 at 1 V, so 5/7 A and 1.4 ohm")
    before = wirecorner.resistors(CASES / "network_bridge.spice")
    assert two_node_resistance(before, "A", "B") == pytest.approx(1.4, rel=1e-12)
    counts, target = reduce_case(tmp_path, "network_bridge", largest_star=3)
    after = wirecorner.resistors(target)
    assert len(after) == 1 and after[0][2] == pytest.approx(1.4, rel=1e-12)
    assert counts.stars == 1


def test_names_compare_without_case():
    print("ngspice reads node names without case, so OUT.n0 and out.n0 are one node")
    edges = [("out", "out.n0", 1.0), ("out.n0", "out.t0", 2.0)]
    reduced = network.reduce_resistors(edges, {"out", "out.t0"})
    assert reduced == [("out", "out.t0", 3.0)]


def random_mesh(seed, rows=15, columns=15, terminals=12, chords=0):
    """Per port a grid of random resistors, with terminals on random nodes and random chords."""
    generator = numpy.random.default_rng(seed)
    edges, kept = [], set()
    for port in ("gh", "out", "vss"):
        names = {}
        for row in range(rows):
            for column in range(columns):
                names[row, column] = f"{port}.n{row * columns + column}"
        names[0, 0] = port
        for number, place in enumerate(generator.choice(rows * columns - 1, terminals, replace=False) + 1):
            names[divmod(int(place), columns)] = f"{port}.t{number}"
        kept |= {port} | {name for name in names.values() if ".t" in name}
        for (row, column), name in names.items():
            for other in ((row + 1, column), (row, column + 1)):
                if other in names:
                    edges.append((name, names[other], float(generator.uniform(0.01, 10))))
        nodes = list(names.values())
        for _ in range(chords):
            a, b = generator.choice(len(nodes), 2, replace=False)
            edges.append((nodes[a], nodes[b], float(generator.uniform(0.01, 10))))
    return edges, kept


@pytest.mark.parametrize("rows, columns, chords", [(3, 75, 0), (15, 15, 0), (15, 15, 100)])
def test_random_mesh_keeps_every_port_network(rows, columns, chords):
    print(f"a seeded {rows} by {columns} grid with {chords} chords a port keeps its port networks to 1e-9")
    edges, kept = random_mesh(7, rows, columns, chords=chords)
    counts = network.Reduction(None, None)
    reduced = network.reduce_resistors(edges, kept, largest_star=12, counts=counts)
    print(f"  {len(edges)} resistors to {len(reduced)}, {counts.fallbacks} fallbacks")
    assert len(reduced) <= len(edges)
    ports = ["gh", "out", "vss"]
    expected = wirecorner.port_resistance(edges, ports)
    found = wirecorner.port_resistance(reduced, ports)
    assert set(found) == set(expected) == set(ports)
    for port in ports:
        assert found[port] == pytest.approx(expected[port], rel=1e-9)


def test_strap_shrinks():
    print("a long narrow mesh, as Magic splits a strap, loses most of its resistors")
    edges, kept = random_mesh(11, 3, 75)
    counts = network.Reduction(None, None)
    reduced = network.reduce_resistors(edges, kept, largest_star=12, counts=counts)
    print(f"  {len(edges)} resistors to {len(reduced)}")
    assert len(reduced) < len(edges) / 4
    assert counts.fallbacks == 0


def test_square_mesh_falls_back_to_series_merges():
    print("a square mesh with few terminals would grow under star-mesh, so only series merges are made")
    edges, kept = random_mesh(11, 15, 15)
    counts = network.Reduction(None, None)
    reduced = network.reduce_resistors(edges, kept, largest_star=12, counts=counts)
    print(f"  {len(edges)} resistors to {len(reduced)}")
    assert counts.fallbacks == 1 and counts.stars == 0
    assert len(reduced) <= len(edges)


# inputs that fail

def test_garbled_resistor_line_fails(tmp_path):
    print("a resistor whose value is not a number stops the reduction with its line")
    with pytest.raises(DesignError, match=r"line 5: .*R1 A.n1 B one"):
        reduce_case(tmp_path, "network_garbled")


@pytest.mark.parametrize("line", ["R1 A.n1 B", "R1 A.n1 B 2.0 tc=0.01", "R1 A.n1 B 0", "R1 A.n1 B -2"])
def test_resistor_that_cannot_be_reduced_fails(tmp_path, line):
    source = tmp_path / "case.spice"
    source.write_text(f"* case\n.subckt ladder A B\nX0 A B load\nR0 A A.n1 1.0\n{line}\n.ends\n")
    with pytest.raises(DesignError, match="line 5"):
        network.reduce_netlist(source, tmp_path / "out.spice")


@pytest.mark.parametrize("text, message", [
    ("* case\n+ A B\n", "continuation"),
    ("* case\n.ends\n", "without .subckt"),
    ("* case\n.subckt a x\n.subckt b y\n.ends\n.ends\n", "inside a subcircuit"),
    ("* case\n.subckt a x\nR0 x y 1\n", "without .ends"),
])
def test_broken_structure_fails(tmp_path, text, message):
    source = tmp_path / "case.spice"
    source.write_text(text)
    with pytest.raises(DesignError, match=message):
        network.reduce_netlist(source, tmp_path / "out.spice")


def test_control_section_is_copied(tmp_path):
    print("commands of a .control section are not read as elements")
    source = tmp_path / "case.spice"
    source.write_text("* case\nX0 a b load\nR0 a c 1\nR1 c b 2\n.control\nreset\nrun\n.endc\n.end\n")
    counts = network.reduce_netlist(source, tmp_path / "out.spice")
    assert (counts.before, counts.after) == (2, 1)
    assert (tmp_path / "out.spice").read_text().splitlines() == [
        "* case", "X0 a b load", "R0 a b 3", ".control", "reset", "run", ".endc", ".end"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        network.reduce_netlist(tmp_path / "switch_leg.spice", tmp_path / "out.spice")
