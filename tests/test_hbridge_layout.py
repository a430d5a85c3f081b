"""hbridge layout"""

import json

import klayout.db as db
import pytest

from bridgesizer import gatedrive
from bridgesizer.errors import DesignError
from bridgesizer.layout import hbridge
from bridgesizer.layout.draw import LABEL_LAYERS, LAYERS, PIN_LAYERS

SWITCHES = {
    "pfet": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "l_um": 0.5, "finger_w_um": 5.0, "nf": 4, "instances": 2},
    "nfet": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "l_um": 0.5, "finger_w_um": 5.0, "nf": 4, "instances": 3},
}
WIRING = ("met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5")


class Uniform(dict):
    """A gate-drive table that gives every device one size."""

    def __init__(self, thin):
        super().__init__()
        self.thin = thin

    def __missing__(self, name):
        return {"finger_w_um": 1.0, "l_um": 0.15 if self.thin else 0.5}


def small_sizing() -> dict:
    """A small switch_leg and one size for every gate-drive device."""
    sizing = {"switch_leg": json.loads(json.dumps(SWITCHES)), "taper": {"high": {"stages": 2}, "low": {"stages": 2}}}
    names = ("input_inverters", "level_shifter", "non_overlap", "taper_high", "taper_low", "rail_monitor")
    probe = dict(sizing, gate_drive={name: Uniform(name == "input_inverters") for name in names})
    sizing["gate_drive"] = {name: {device.name: {"finger_w_um": device.finger_w_um, "l_um": device.l_um}
                                   for device in cell.devices}
                            for name, cell in gatedrive.cells(probe).items()}
    return sizing


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hbridge")
    print("layout: drawing a small hbridge")
    gds = hbridge.build_hbridge(small_sizing(), folder / "gds", folder / "work")
    layout = db.Layout()
    layout.read(str(gds))
    return gds, layout


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def labels(layout, cell) -> dict:
    """Texts of a cell by name, with their metal and point."""
    found = {}
    for metal, pair in LABEL_LAYERS.items():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (metal, db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y))
    return found


def placed(top, name) -> list:
    return [instance for instance in top.each_inst() if instance.cell.name == name]


def test_files_hold_one_top_cell_each(drawn):
    gds, _ = drawn
    for name in ("hbridge", "level_shifter", "rail_monitor"):
        path = gds.parent / f"{name}.gds"
        print(f"layout: {path}")
        alone = read(path)
        assert [cell.name for cell in alone.top_cells()] == [name]
    assert not list(gds.parent.glob(".*.gds"))


def test_all_ports_are_labelled_on_met5_in_top_cell(drawn):
    _, layout = drawn
    top = layout.cell("hbridge")
    found = labels(layout, top)
    print(f"layout: hbridge labels {sorted(found)}")
    assert set(found) == set(gatedrive.HBRIDGE_PORTS)
    metal = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["met5"])))
    pins = db.Region(top.shapes(layout.layer(*PIN_LAYERS["met5"])))
    for name, (layer, point) in found.items():
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert layer == "met5", f"{name} is on {layer}"
        assert not (metal & probe).is_empty() and not (pins & probe).is_empty(), f"{name} has no met5 pin"


def test_second_leg_is_mirrored(drawn):
    _, layout = drawn
    top = layout.cell("hbridge")
    legs = placed(top, "half_bridge")
    assert len(legs) == 2 and len(placed(top, "rail_monitor")) == 1
    first, second = sorted(legs, key=lambda instance: instance.bbox().left)
    print(f"layout: legs at {first.trans} and {second.trans}")
    assert not first.trans.is_mirror() and second.trans.is_mirror()
    assert second.bbox() == first.bbox().transformed(db.Trans(db.Trans.M90, 0, 0))

    # Compare the switches' metal of the two legs, mirrored back
    for name in ("met4", "met5"):
        index = layout.layer(*LAYERS[name])
        cell = layout.cell("half_bridge")
        shapes = [db.Region(cell.begin_shapes_rec(index)).transformed(instance.trans) for instance in (first, second)]
        assert (shapes[0] ^ shapes[1].transformed(db.Trans(db.Trans.M90, 0, 0))).is_empty()


def netlist(layout, top):
    """Flat connectivity of the wiring layers alone, so that no device joins two nets."""
    flat = layout.dup()
    flat.cell(top.name).flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat.cell(top.name), []))
    regions = {name: l2n.make_layer(flat.layer(*LAYERS[name]), name) for name in WIRING}
    for name in WIRING:
        l2n.connect(regions[name])
    for lower, via, upper in zip(WIRING[::2], WIRING[1::2], WIRING[2::2]):
        l2n.connect(regions[lower], regions[via])
        l2n.connect(regions[via], regions[upper])
    l2n.extract_netlist()
    return l2n, regions, flat


def test_shared_nets_reach_every_instance(drawn):
    gds, layout = drawn
    top = layout.cell("hbridge")
    l2n, regions, _ = netlist(layout, top)

    def net_at(metal, point):
        net = l2n.probe_net(regions[metal], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        assert net is not None, f"no {metal} at {point}"
        return net.cluster_id

    # Find each port of each instance from the labels of its own cell
    alone = read(gds.parent / "rail_monitor.gds")
    own = {"half_bridge": labels(layout, layout.cell("half_bridge")),
           "rail_monitor": labels(alone, alone.cell("rail_monitor"))}
    nets = {}
    for instance in placed(top, "half_bridge") + placed(top, "rail_monitor"):
        for port in ("IDLE", "VDD", "VSS", "PVDD"):
            metal, point = own[instance.cell.name][port]
            nets.setdefault(port, set()).add(net_at(metal, instance.trans * point))
    for port, (metal, point) in labels(layout, top).items():
        if port in nets:
            nets[port].add(net_at(metal, point))
    print(f"layout: clusters {nets}")
    assert all(len(found) == 1 for found in nets.values())
    assert len({next(iter(found)) for found in nets.values()}) == len(nets)


def test_grounds_join_only_at_the_vss_pin(drawn):
    gds, layout = drawn
    top = layout.cell("hbridge")
    _, point = labels(layout, top)["VSS"]
    probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)

    # Cut the top cell's own metal at the VSS pin and look for the three grounds apart
    cut = layout.dup()
    bar = next(shape.bbox() for shape in cut.cell("hbridge").shapes(cut.layer(*LAYERS["met5"])).each()
               if shape.bbox().overlaps(probe))
    for name in ("met4", "via4", "met5"):
        shapes = cut.cell("hbridge").shapes(cut.layer(*LAYERS[name]))
        for shape in [shape for shape in shapes.each() if shape.bbox().overlaps(bar)]:
            shapes.erase(shape)
    l2n, regions, _ = netlist(cut, cut.cell("hbridge"))
    alone = read(gds.parent / "rail_monitor.gds")
    ends = [(instance, labels(layout, layout.cell("half_bridge"))["VSS"]) for instance in placed(top, "half_bridge")]
    ends += [(instance, labels(alone, alone.cell("rail_monitor"))["VSS"]) for instance in placed(top, "rail_monitor")]
    clusters = []
    for instance, (metal, point) in ends:
        where = instance.trans * point
        net = l2n.probe_net(regions[metal], db.DPoint(where.x * layout.dbu, where.y * layout.dbu))
        assert net is not None
        clusters.append(net.cluster_id)
    print(f"layout: grounds of the legs and the monitor without the VSS bar: {clusters}")
    assert len(set(clusters)) == 3


def test_ports_are_distinct_nets(drawn):
    _, layout = drawn
    top = layout.cell("hbridge")
    l2n, regions, _ = netlist(layout, top)
    clusters = {}
    for port, (metal, point) in labels(layout, top).items():
        net = l2n.probe_net(regions[metal], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        clusters[port] = net.cluster_id
    print(f"layout: port clusters {clusters}")
    assert len(set(clusters.values())) == len(gatedrive.HBRIDGE_PORTS)


def test_alone_cells_are_the_placed_cells_labelled(drawn):
    gds, layout = drawn
    for name in hbridge.ALONE:
        alone = read(gds.parent / f"{name}.gds")
        cell = alone.cell(name)
        found = labels(alone, cell)
        print(f"layout: {name} alone, labels {sorted(found)}")
        ports = {"level_shifter": gatedrive.cells(small_sizing())["level_shifter"].ports,
                 "rail_monitor": gatedrive.cells(small_sizing())["rail_monitor"].ports}[name]
        assert set(found) == set(ports) and all(metal == "met3" for metal, _ in found.values())
        assert not labels(layout, layout.cell(name))
        for layer in ("diff", "poly", "met1", "met2", "met3", "met4", "hvi", "nwell"):
            shapes = [db.Region(source.cell(name).begin_shapes_rec(source.layer(*LAYERS[layer])))
                      for source in (layout, alone)]
            assert (shapes[0] ^ shapes[1]).is_empty(), f"{name} differs on {layer}"


def broken(instances):
    return lambda: instances


@pytest.mark.parametrize("case, message", [
    ("missing port", "instance xmon leaves VDD unconnected"),
    ("unknown cell", "instance xc is of an unknown cell charge_pump"),
    ("third leg", "holds 3 half_bridge and 1 rail_monitor"),
    ("split idle", "xb.IDLE is on IDLE_B, not on the monitor's IDLE"),
])
def test_broken_description_is_refused(tmp_path, monkeypatch, case, message):
    print(f"layout: hbridge description with a {case}")
    legs = list(gatedrive.hbridge_instances())
    nets = {"VDD": "VDD", "IDLE": "IDLE", "PVDD": "PVDD", "VSS": "VSS"}
    if case == "missing port":
        legs[2] = gatedrive.Instance("xmon", "rail_monitor", {"IDLE": "IDLE", "PVDD": "PVDD", "VSS": "VSS"})
    elif case == "unknown cell":
        legs.append(gatedrive.Instance("xc", "charge_pump", nets))
    elif case == "third leg":
        legs.append(gatedrive.Instance("xc", "half_bridge", dict(legs[0].nets, IN="INC", OUT="OUTC")))
    else:
        legs[1] = gatedrive.Instance("xb", "half_bridge", dict(legs[1].nets, IDLE="IDLE_B"))
    monkeypatch.setattr(gatedrive, "hbridge_instances", broken(tuple(legs)))
    with pytest.raises(DesignError, match=message):
        hbridge.build_hbridge(small_sizing(), tmp_path / "gds", tmp_path / "work")
    assert not (tmp_path / "gds").exists()


def test_port_that_reaches_no_instance_is_refused(tmp_path, monkeypatch):
    print("layout: hbridge with a port EN that no instance takes")
    monkeypatch.setattr(gatedrive, "HBRIDGE_PORTS", gatedrive.HBRIDGE_PORTS + ("EN",))
    with pytest.raises(DesignError, match="port EN reaches no instance"):
        hbridge.build_hbridge(small_sizing(), tmp_path / "gds", tmp_path / "work")


def test_command_reports_unreadable_sizing(tmp_path, capsys):
    print("layout: command on a garbled sizing file")
    path = tmp_path / "sizing.json"
    path.write_text("{not json")
    assert hbridge.main([str(path), str(tmp_path / "gds")]) == 1
    assert str(path) in capsys.readouterr().err
