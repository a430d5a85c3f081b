"""Edge window against a whole period"""

from pathlib import Path

import numpy
import pytest

from bridgesizer import windowcheck
from bridgesizer.errors import DesignError, SimulationError
from bridgesizer.wirecorner import read_config

REPO = Path(__file__).resolve().parents[1]
PVDD = 3.3
VDD = 1.8
VTHN = 0.8
VTHP = 1.0
LEAD_S = 2e-9
PERIOD_S = 4e-6
HEADER = "time v(in) v(out) v(xdut.gh) v(xdut.gl)"


def ramp(time, cross_s, level, start, stop, length_s=0.5e-9):
    slope = (stop - start) / length_s
    begin = cross_s - (level - start) / slope
    return numpy.clip(start + slope * (time - begin), min(start, stop), max(start, stop))


def rising_edge(time, edge_s, dead_ns, delay_ns):
    """IN, OUT, GH and GL around one rising edge at edge_s."""
    return [ramp(time, edge_s, VDD / 2, 0, VDD), ramp(time, edge_s + delay_ns * 1e-9, PVDD / 2, 0, PVDD),
            ramp(time, edge_s + (1 + dead_ns) * 1e-9, PVDD - VTHP, PVDD, 0),
            ramp(time, edge_s + 1e-9, VTHN, PVDD, 0)]


def write(path, time, columns, header=HEADER):
    with open(path, "w") as out:
        out.write(header + "\n")
        for row in zip(time, *columns):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_state(folder, **more):
    values = {"vdd_v": VDD, "pvdd_v": PVDD, "period_s": PERIOD_S, "duty": 0.5, "lead_s": LEAD_S,
              "vthn_v": VTHN, "vthp_v": VTHP, **more}
    (folder / "dead_state.txt").write_text("".join(f"{name} {value}\n" for name, value in values.items()))


def window_folder(folder, dead_ns, delay_ns):
    time = numpy.arange(0, 100e-9, 10e-12)
    write_state(folder)
    write(folder / "dead_rise.txt", time, rising_edge(time, LEAD_S + 0.05e-9, dead_ns, delay_ns))
    return folder


def period_folder(folder, dead_ns, delay_ns, current_a=-11.5e-3):
    """One period with the inductor: rising, falling and rising again."""
    write_state(folder, i_start_a=current_a)
    fall_s, again_s = LEAD_S + PERIOD_S / 2, LEAD_S + PERIOD_S
    time = numpy.unique(numpy.concatenate([
        numpy.arange(0, 100e-9, 10e-12), numpy.arange(100e-9, fall_s - 50e-9, 5e-9),
        numpy.arange(fall_s - 50e-9, fall_s + 50e-9, 10e-12), numpy.arange(fall_s + 50e-9, again_s - 50e-9, 5e-9),
        numpy.arange(again_s - 50e-9, again_s + 98e-9, 10e-12)]))
    first = rising_edge(time, LEAD_S, 3.0, 2.0)
    second = rising_edge(time, again_s, dead_ns, delay_ns)
    falling = [ramp(time, fall_s, VDD / 2, VDD, 0), ramp(time, fall_s + 3e-9, PVDD / 2, PVDD, 0),
               ramp(time, fall_s + 1e-9, PVDD - VTHP, 0, PVDD), ramp(time, fall_s + 5e-9, VTHN, 0, PVDD)]
    columns = []
    for index in range(4):
        column = numpy.where(time < fall_s - 10e-9, first[index], falling[index])
        column = numpy.where(time > again_s - 10e-9, second[index], column)
        columns.append(column)
    current = numpy.full_like(time, current_a)
    write(folder / "dead_period.txt", time, columns + [current], header=HEADER + " i(vkick)")
    return folder


@pytest.mark.parametrize("dead, delay, agrees", [
    (0.09, 0.0, True), (-0.09, 0.0, True), (0.0, 0.09, True), (0.0, -0.09, True),
    (0.11, 0.0, False), (-0.11, 0.0, False), (0.0, 0.11, False), (0.0, -0.11, False),
])
def test_agreement_just_inside_and_outside(dead, delay, agrees):
    window = windowcheck.Edge(4.0, 2.7)
    period = windowcheck.Edge(4.0 + dead, 2.7 + delay)
    assert windowcheck.agree(window, period)[2] is agrees
    assert windowcheck.agree(period, window)[2] is agrees


def test_agreement_of_nothing_fails():
    with pytest.raises(SimulationError):
        windowcheck.agree(windowcheck.Edge(float("nan"), 2.7), windowcheck.Edge(4.0, 2.7))


def test_window_and_period_edges(tmp_path):
    print("window check: the window's edge and the same edge one period later, from synthetic waveforms")
    (tmp_path / "window").mkdir()
    window = windowcheck.window_edge(window_folder(tmp_path / "window", 4.2, 2.7))
    assert window.dead_ns == pytest.approx(4.2, abs=1e-6)
    assert window.delay_ns == pytest.approx(2.7, abs=1e-6)
    (tmp_path / "period").mkdir()
    edge, (start, at_edge), periodic = windowcheck.period_edge(period_folder(tmp_path / "period", 4.25, 2.65))
    assert edge.dead_ns == pytest.approx(4.25, abs=1e-6)
    assert edge.delay_ns == pytest.approx(2.65, abs=1e-6)
    assert start == pytest.approx(-11.5e-3) and at_edge == pytest.approx(-11.5e-3) and periodic == -11.5e-3
    assert windowcheck.agree(window, edge)[2]


def test_period_run_with_one_rising_edge_fails(tmp_path):
    folder = period_folder(tmp_path, 4.0, 2.7)
    lines = (folder / "dead_period.txt").read_text().splitlines()
    cut = [line for line in lines[1:] if float(line.split()[0]) < PERIOD_S]
    (folder / "dead_period.txt").write_text("\n".join([lines[0]] + cut) + "\n")
    with pytest.raises(SimulationError, match="rising input edges"):
        windowcheck.period_edge(folder)


@pytest.mark.parametrize("damage", ["missing", "no current", "garbled"])
def test_missing_or_garbled_period_fails(tmp_path, damage):
    folder = period_folder(tmp_path, 4.0, 2.7)
    path = folder / "dead_period.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "no current":
        path.write_text(path.read_text().replace(" i(vkick)", " i(vother)", 1))
    else:
        path.write_text(path.read_text().replace("e-", "x-", 5))
    with pytest.raises(SimulationError):
        windowcheck.period_edge(folder)


def test_window_without_crossing_fails(tmp_path):
    folder = window_folder(tmp_path, 4.0, 2.7)
    path = folder / "dead_rise.txt"
    lines = path.read_text().splitlines()
    flat = [" ".join(line.split()[:3] + [f"{PVDD:.12e}", line.split()[4]]) for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + flat) + "\n")
    with pytest.raises(SimulationError):
        windowcheck.window_edge(folder)


def test_netlists(tmp_path, monkeypatch):
    print("window check: netlists of the schematic and of the extraction")
    monkeypatch.chdir(tmp_path)
    config = {"library": {"cells": ["half_bridge", "switch_leg"], "schematic": "cells/{cell}.spice"}}
    with pytest.raises(DesignError, match="signoff extract"):
        windowcheck.netlist_lines(config, "config.toml", schematic=False)
    with pytest.raises(DesignError, match="does not exist"):
        windowcheck.netlist_lines(config, "config.toml", schematic=True)

    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "switch_leg.spice").write_text(".subckt switch_leg GH GL OUT PVDD VSS\n.ends\n")
    (tmp_path / "cells" / "half_bridge.spice").write_text(
        ".subckt half_bridge IN IDLE OUT VDD PVDD VSS\nxsw GH GL OUT PVDD VSS switch_leg\n.ends\n")
    lines, path = windowcheck.netlist_lines(config, "config.toml", schematic=True)
    assert [line.split("/")[-1] for line in lines] == ['half_bridge.spice"', 'switch_leg.spice"']

    # the whole block's netlist, which defines half_bridge again, stays out
    config["library"]["cells"] = ["hbridge", "half_bridge", "switch_leg"]
    (tmp_path / "cells" / "hbridge.spice").write_text(
        ".subckt hbridge INA INB OUTA OUTB VDD PVDD VSS\nxa INA IDLE OUTA VDD PVDD VSS half_bridge\n.ends\n"
        ".subckt half_bridge IN IDLE OUT VDD PVDD VSS\n.ends\n")
    lines, _ = windowcheck.netlist_lines(config, "config.toml", schematic=True)
    assert [line.split("/")[-1] for line in lines] == ['half_bridge.spice"', 'switch_leg.spice"']

    # kit devices come with the models
    (tmp_path / "cells" / "half_bridge.spice").write_text(
        ".subckt half_bridge IN IDLE OUT VDD PVDD VSS\nxsw GH GL OUT PVDD VSS switch_leg\n"
        "XMN1 OA INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=7.2 nf=1\n.ends\n")
    lines, _ = windowcheck.netlist_lines(config, "config.toml", schematic=True)
    assert [line.split("/")[-1] for line in lines] == ['half_bridge.spice"', 'switch_leg.spice"']
    (tmp_path / "cells" / "half_bridge.spice").write_text(
        ".subckt half_bridge IN IDLE OUT VDD PVDD VSS\nxsw GH GL OUT PVDD VSS switch_leg\n.ends\n"
        ".SUBCKT switch_leg GH GL OUT PVDD VSS\n.ends\n")
    lines, _ = windowcheck.netlist_lines(config, "config.toml", schematic=True)
    assert len(lines) == 1

    (tmp_path / "cells" / "half_bridge.spice").write_text(".subckt other A B\n.ends\n")
    with pytest.raises(DesignError, match="no subcircuit"):
        windowcheck.netlist_lines(config, "config.toml", schematic=True)

    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "half_bridge.spice").write_text(".subckt half_bridge IN OUT VDD PVDD VSS\n.ends\n")
    lines, path = windowcheck.netlist_lines(config, "config.toml", schematic=False)
    assert path == Path("build/extracted/half_bridge.spice") and len(lines) == 1


def test_header_at_tt(monkeypatch):
    monkeypatch.chdir(REPO)
    config = read_config("signoff/hbridge_sky130.toml")
    lines = windowcheck.header_lines(config, "signoff/hbridge_sky130.toml", "tt", ['.include "x.spice"'])
    assert lines[0].startswith(".lib ") and lines[0].endswith(" tt")
    assert ".param vdd=1.8 pvdd=3.3" in lines and ".temp 27" in lines and lines[-1] == '.include "x.spice"'
    with pytest.raises(DesignError):
        windowcheck.header_lines(config, "signoff/hbridge_sky130.toml", "nocorner", [])
