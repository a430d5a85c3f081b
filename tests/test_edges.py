"""Dead-time and duty measurements on synthetic waveforms"""

from pathlib import Path

import numpy
import pytest

from bridgesizer import edges
from bridgesizer.errors import DesignError, SimulationError

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "hbridge_sky130.limits.toml"
PVDD = 3.3
VDD = 1.8
VTHN = 0.8
VTHP = 1.0
PERIOD_S = 4e-6
LEAD_S = 2e-9
STEP_S = 10e-12
RAMP_S = 0.5e-9
HEADER = "time v(in) v(out) v(xdut.gh) v(xdut.gl)"


def ramp(time, cross_s, level, start, stop):
    """A straight edge from start to stop that passes level at cross_s."""
    slope = (stop - start) / RAMP_S
    begin = cross_s - (level - start) / slope
    return numpy.clip(start + slope * (time - begin), min(start, stop), max(start, stop))


def edge_columns(time, edge, gate_off_s, gate_on_s, out_s=None, input_s=LEAD_S):
    """IN, OUT, GH and GL of one edge, each gate crossing its threshold when asked."""
    rising = edge == "rising"
    level_in = ramp(time, input_s, VDD / 2, 0, VDD) if rising else ramp(time, input_s, VDD / 2, VDD, 0)
    out_s = gate_on_s if out_s is None else out_s
    out = ramp(time, out_s, PVDD / 2, 0, PVDD) if rising else ramp(time, out_s, PVDD / 2, PVDD, 0)
    if rising:
        gl = ramp(time, gate_off_s, VTHN, PVDD, 0)
        gh = ramp(time, gate_on_s, PVDD - VTHP, PVDD, 0)
    else:
        gh = ramp(time, gate_off_s, PVDD - VTHP, 0, PVDD)
        gl = ramp(time, gate_on_s, VTHN, 0, PVDD)
    return [level_in, out, gh, gl]


def write_wave(path, time, columns, header=HEADER):
    with open(path, "w") as out:
        out.write(header + "\n")
        for row in zip(time, *columns):
            out.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_state(folder, bench, **more):
    values = {"vdd_v": VDD, "pvdd_v": PVDD, "period_s": PERIOD_S, "duty": 0.5, "lead_s": LEAD_S}
    if bench == "dead":
        values.update(vthn_v=VTHN, vthp_v=VTHP)
    values.update(more)
    text = "".join(f"{name} {' '.join(map(str, value)) if isinstance(value, list) else value}\n"
                   for name, value in values.items())
    (folder / f"{bench}_state.txt").write_text(text)


def dead_run(folder, rise_ns, fall_ns):
    """A dead bench's run folder whose windows have the given dead times."""
    time = numpy.arange(0, 100e-9 + STEP_S / 2, STEP_S)
    write_state(folder, "dead")
    off = LEAD_S + 1e-9
    write_wave(folder / "dead_rise.txt", time, edge_columns(time, "rising", off, off + rise_ns * 1e-9))
    write_wave(folder / "dead_fall.txt", time, edge_columns(time, "falling", off, off + fall_ns * 1e-9))
    return folder


def duty_run(folder, rise_ns, fall_ns, duty=0.5):
    time = numpy.arange(0, 100e-9 + STEP_S / 2, STEP_S)
    write_state(folder, "duty", duty=duty)
    for edge, suffix, delay_ns in (("rising", "rise", rise_ns), ("falling", "fall", fall_ns)):
        out_s = LEAD_S + delay_ns * 1e-9
        columns = edge_columns(time, edge, LEAD_S + 0.5e-9, out_s, out_s=out_s)
        write_wave(folder / f"duty_{suffix}.txt", time, columns)
    return folder


@pytest.fixture
def limits():
    return edges.read_limits(LIMITS)


@pytest.mark.parametrize("dead_ns, passes", [(0.99, False), (1.01, True), (9.99, True), (10.01, False)])
@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_dead_time_against_the_row(tmp_path, limits, dead_ns, passes, edge):
    print(f"edges: {edge} dead time of {dead_ns} ns against the dead_time row")
    rise, fall = (dead_ns, 5.0) if edge == "rising" else (5.0, dead_ns)
    figures = edges.measure_dead(dead_run(tmp_path, rise, fall), limits)
    values = figures["dead_time_ns"]
    assert values == pytest.approx([rise, fall], abs=1e-6)
    measured = values[0] if edge == "rising" else values[1]
    assert edges.within(measured, limits["dead_time"]) is passes
    assert limits["dead_time"] == (1, 10)


@pytest.mark.parametrize("error_pct, passes", [(0.49, True), (0.51, False)])
@pytest.mark.parametrize("longer", ["falling", "rising"])
def test_duty_error_against_the_row(tmp_path, limits, error_pct, passes, longer):
    print(f"edges: duty error of {error_pct}% with the {longer} delay the longer")
    spread_ns = error_pct / 100 * PERIOD_S * 1e9
    rise, fall = (2.0, 2.0 + spread_ns) if longer == "falling" else (2.0 + spread_ns, 2.0)
    figures = edges.measure_duty(duty_run(tmp_path, rise, fall), limits)
    assert figures["tpd_rise_ns"] == pytest.approx([rise], abs=1e-6)
    assert figures["tpd_fall_ns"] == pytest.approx([fall], abs=1e-6)
    assert figures["duty_error_pct"] == pytest.approx([error_pct], abs=1e-6)
    assert figures["duty_error_pct"][0] >= 0
    assert edges.within(figures["duty_error_pct"][0], limits["duty_error"]) is passes


@pytest.mark.parametrize("values, index", [([3.0, 9.5], 1), ([9.5, 3.0], 0), ([1.2, 5.0], 0), ([5.0, 1.2], 1),
                                           ([0.5, 11.0], 1), ([11.0, 0.5], 0)])
def test_worst_of_unequal_values(values, index):
    assert edges.worst(values, (1, 10)) == index


@pytest.mark.parametrize("rise, fall, named", [(9.8, 4.0, "rising edge"), (4.0, 9.8, "falling edge")])
def test_worst_edge_is_printed(tmp_path, limits, capsys, rise, fall, named):
    edges.measure_dead(dead_run(tmp_path, rise, fall), limits)
    last = capsys.readouterr().out.splitlines()[-1]
    print(last)
    assert "9.800 ns" in last and named in last and "within 1 to 10" in last


def test_worst_of_nothing_fails():
    with pytest.raises(SimulationError):
        edges.worst([], (1, 10))


def test_main_prints_figures_last(tmp_path, capsys):
    dead_run(tmp_path, 3.0, 4.0)
    assert edges.main(["dead", "--dir", str(tmp_path), "--limits", str(LIMITS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    figures = [line for line in lines if " = " in line]
    assert figures == ["dead_time_ns = 3", "dead_time_ns = 4", "dead_rise_ns = 3", "dead_fall_ns = 4"]
    assert all("=" not in line for line in lines if line not in figures)


def test_signoff_dir_is_the_default(tmp_path, capsys, monkeypatch):
    duty_run(tmp_path, 2.0, 3.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert edges.main(["duty", "--limits", str(LIMITS)]) == 0
    assert "duty_error_pct = 0.025" in capsys.readouterr().out


def test_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert edges.main(["dead", "--limits", str(LIMITS)]) == 1
    assert " = " not in capsys.readouterr().out


def _no_crossing(folder, gate):
    dead_run(folder, 3.0, 4.0)
    time = numpy.arange(0, 100e-9 + STEP_S / 2, STEP_S)
    columns = edge_columns(time, "rising", LEAD_S + 1e-9, LEAD_S + 4e-9)
    columns[2 if gate == "GH" else 3][:] = PVDD
    write_wave(folder / "dead_rise.txt", time, columns)


@pytest.mark.parametrize("gate", ["GH", "GL"])
def test_window_without_crossing_fails(tmp_path, limits, capsys, gate):
    print(f"edges: {gate} never crosses its threshold in the rising window")
    _no_crossing(tmp_path, gate)
    with pytest.raises(SimulationError):
        edges.measure_dead(tmp_path, limits)
    assert edges.main(["dead", "--dir", str(tmp_path), "--limits", str(LIMITS)]) == 1
    captured = capsys.readouterr()
    assert "dead_time_ns" not in captured.out and "FAIL" in captured.err


def test_output_without_crossing_fails(tmp_path, limits):
    duty_run(tmp_path, 2.0, 3.0)
    time = numpy.arange(0, 100e-9 + STEP_S / 2, STEP_S)
    columns = edge_columns(time, "falling", LEAD_S + 0.5e-9, LEAD_S + 3e-9, out_s=LEAD_S + 3e-9)
    columns[1][:] = PVDD
    write_wave(tmp_path / "duty_fall.txt", time, columns)
    with pytest.raises(SimulationError, match="never crosses"):
        edges.measure_duty(tmp_path, limits)


def test_overlap_reads_negative(tmp_path, limits):
    print("edges: GH on 0.3 ns before GL is off reads -0.3 ns")
    dead_run(tmp_path, -0.3, 4.0)
    figures = edges.measure_dead(tmp_path, limits)
    assert figures["dead_time_ns"][0] == pytest.approx(-0.3, abs=1e-6)
    assert not edges.within(figures["dead_time_ns"][0], limits["dead_time"])


def test_unsettled_window_fails(tmp_path, limits):
    dead_run(tmp_path, 3.0, 4.0)
    time = numpy.arange(0, 100e-9 + STEP_S / 2, STEP_S)
    columns = edge_columns(time, "rising", LEAD_S + 1e-9, LEAD_S + 4e-9)
    columns[3] = numpy.maximum(columns[3], ramp(time, 80e-9, VTHN, 0, PVDD))
    write_wave(tmp_path / "dead_rise.txt", time, columns)
    with pytest.raises(SimulationError):
        edges.measure_dead(tmp_path, limits)


@pytest.mark.parametrize("damage", ["missing", "empty", "no header", "no column", "word", "short row", "nan",
                                    "one point", "backwards"])
def test_missing_or_garbled_waveform_fails(tmp_path, limits, damage):
    print(f"edges: waveform {damage}")
    dead_run(tmp_path, 3.0, 4.0)
    path = tmp_path / "dead_fall.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "no header":
        path.write_text("\n".join(lines[1:]) + "\n")
    elif damage == "no column":
        path.write_text("\n".join([lines[0].replace("v(xdut.gl)", "v(xdut.gx)")] + lines[1:]) + "\n")
    elif damage == "word":
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "short row":
        lines[40] = " ".join(lines[40].split()[:3])
        path.write_text("\n".join(lines) + "\n")
    elif damage == "nan":
        lines[40] = " ".join(lines[40].split()[:4] + ["nan"])
        path.write_text("\n".join(lines) + "\n")
    elif damage == "one point":
        path.write_text("\n".join(lines[:2]) + "\n")
    else:
        lines[40], lines[41] = lines[41], lines[40]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        edges.measure_dead(tmp_path, limits)


@pytest.mark.parametrize("damage", ["missing", "no threshold", "word", "twice"])
def test_missing_or_garbled_state_fails(tmp_path, limits, damage):
    dead_run(tmp_path, 3.0, 4.0)
    path = tmp_path / "dead_state.txt"
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "no threshold":
        path.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("vthp_v")))
    elif damage == "word":
        path.write_text(text.replace("vthn_v 0.8", "vthn_v low"))
    else:
        path.write_text(text + "vthn_v 0.8\n")
    with pytest.raises(SimulationError):
        edges.measure_dead(tmp_path, limits)


@pytest.mark.parametrize("text", ["", "kind = 'analog'\n", "[[spec]]\nname = 'dead_time'\nmin = 'one'\n",
                                  "[[spec]\nname = 'x'\n"])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(DesignError):
        edges.row_limits(edges.read_limits(path), "dead_time", str(path))


def test_missing_limits_fail(tmp_path, capsys):
    dead_run(tmp_path, 3.0, 4.0)
    assert edges.main(["dead", "--dir", str(tmp_path), "--limits", str(tmp_path / "none.toml")]) == 1
    assert " = " not in capsys.readouterr().out


def pulse_columns(time, name, starts, widths_ns, handovers):
    """A train of input pulses; handovers gives each pulse's gate times, or None where the gates stay."""
    rest_in, pulse_in = (0, VDD) if name == "high" else (VDD, 0)
    level_in = numpy.full_like(time, rest_in, dtype=float)
    gh = numpy.full_like(time, PVDD if name == "high" else 0.0, dtype=float)
    gl = gh.copy()
    for start, width, gates in zip(starts, widths_ns, handovers):
        slot = (time >= start - 1e-9) & (time < start + 90e-9)
        middle = start + width * 0.5e-9
        edge = numpy.where(time < middle, ramp(time, start, VDD / 2, rest_in, pulse_in),
                           ramp(time, start + width * 1e-9, VDD / 2, pulse_in, rest_in))
        level_in = numpy.where(slot, edge, level_in)
        if gates is None:
            continue
        off1, on1, off2, on2 = gates
        if name == "high":
            low = numpy.maximum(ramp(time, off1, VTHN, PVDD, 0), ramp(time, on2, VTHN, 0, PVDD))
            high = numpy.maximum(ramp(time, on1, PVDD - VTHP, PVDD, 0), ramp(time, off2, PVDD - VTHP, 0, PVDD))
        else:
            high = numpy.minimum(ramp(time, off1, PVDD - VTHP, 0, PVDD), ramp(time, on2, PVDD - VTHP, PVDD, 0))
            low = numpy.minimum(ramp(time, on1, VTHN, 0, PVDD), ramp(time, off2, VTHN, PVDD, 0))
        gh = numpy.where(slot, high, gh)
        gl = numpy.where(slot, low, gl)
    return [level_in, numpy.zeros_like(time), gh, gl]


def test_pulse_trains(tmp_path, limits, capsys):
    print("edges: a high train with two handovers per pulse, a low train with none and then two")
    dead_run(tmp_path, 3.0, 4.0)
    write_state(tmp_path, "dead", high_pulse_ns=[4.5, 7.5], low_pulse_ns=[4.5, 7.5])
    time = numpy.arange(0, 202e-9, STEP_S)
    starts = [LEAD_S, LEAD_S + 100e-9]
    gates = [(start + 1e-9, start + 4e-9, start + (width + 1) * 1e-9, start + (width + 6) * 1e-9)
             for start, width in zip(starts, (4.5, 7.5))]
    write_wave(tmp_path / "dead_high.txt", time, pulse_columns(time, "high", starts, (4.5, 7.5), gates))
    low = (None, (starts[1] + 1e-9, starts[1] + 6e-9, starts[1] + 8.5e-9, starts[1] + 11.5e-9))
    write_wave(tmp_path / "dead_low.txt", time, pulse_columns(time, "low", starts, (4.5, 7.5), low))
    figures = edges.measure_dead(tmp_path, limits)
    print(capsys.readouterr().out)
    assert figures["dead_time_ns"] == pytest.approx([3.0, 4.0, 3.0, 5.0, 3.0, 5.0, 5.0, 3.0], abs=1e-6)


def test_leg_not_at_rest_after_a_pulse_fails(tmp_path, limits):
    dead_run(tmp_path, 3.0, 4.0)
    write_state(tmp_path, "dead", high_pulse_ns=[4.5])
    time = numpy.arange(0, 91e-9, STEP_S)
    gates = [(LEAD_S + 1e-9, LEAD_S + 4e-9, LEAD_S + 5.5e-9, LEAD_S + 300e-9)]
    write_wave(tmp_path / "dead_high.txt", time, pulse_columns(time, "high", [LEAD_S], (4.5,), gates))
    with pytest.raises(SimulationError, match="not back at rest"):
        edges.measure_dead(tmp_path, limits)


def test_pulse_count_must_match(tmp_path, limits):
    dead_run(tmp_path, 3.0, 4.0)
    write_state(tmp_path, "dead", high_pulse_ns=[4.5, 7.5, 9.5])
    time = numpy.arange(0, 202e-9, STEP_S)
    starts = [LEAD_S, LEAD_S + 100e-9]
    write_wave(tmp_path / "dead_high.txt", time, pulse_columns(time, "high", starts, (4.5, 7.5), (None, None)))
    with pytest.raises(SimulationError, match="input crossings"):
        edges.measure_dead(tmp_path, limits)


def test_pulse_width_must_match(tmp_path, limits):
    dead_run(tmp_path, 3.0, 4.0)
    write_state(tmp_path, "dead", high_pulse_ns=[4.5, 8.5])
    time = numpy.arange(0, 202e-9, STEP_S)
    starts = [LEAD_S, LEAD_S + 100e-9]
    write_wave(tmp_path / "dead_high.txt", time, pulse_columns(time, "high", starts, (4.5, 7.5), (None, None)))
    with pytest.raises(SimulationError, match="wide"):
        edges.measure_dead(tmp_path, limits)


def test_handover_order():
    print("edges: handovers in time order, overlaps negative")
    time = numpy.arange(0, 40e-9, STEP_S)
    state = {"pvdd_v": PVDD, "vthn_v": VTHN, "vthp_v": VTHP}
    gl = numpy.minimum(ramp(time, 5e-9, VTHN, PVDD, 0) + ramp(time, 30e-9, VTHN, 0, PVDD), PVDD)
    gh = numpy.maximum(ramp(time, 8e-9, PVDD - VTHP, PVDD, 0), ramp(time, 29e-9, PVDD - VTHP, 0, PVDD))
    wave = edges.Waveform(Path("synthetic"), time, {"v(xdut.gh)": gh, "v(xdut.gl)": gl})
    found, on = edges.handovers(wave, state)
    assert [(one.edge, round(one.dead_ns, 6)) for one in found] == [("rising", 3.0), ("falling", 1.0)]
    assert on == {"low": True, "high": False}

    gh = numpy.maximum(ramp(time, 8e-9, PVDD - VTHP, PVDD, 0), ramp(time, 31e-9, PVDD - VTHP, 0, PVDD))
    wave = edges.Waveform(Path("synthetic"), time, {"v(xdut.gh)": gh, "v(xdut.gl)": gl})
    found, _ = edges.handovers(wave, state)
    assert [(one.edge, round(one.dead_ns, 6)) for one in found] == [("rising", 3.0), ("falling", -1.0)]

    gh = ramp(time, 8e-9, PVDD - VTHP, PVDD, 0)
    gl = numpy.minimum(ramp(time, 5e-9, VTHN, PVDD, 0) + ramp(time, 30e-9, VTHN, 0, PVDD), PVDD)
    wave = edges.Waveform(Path("synthetic"), time, {"v(xdut.gh)": gh, "v(xdut.gl)": gl})
    with pytest.raises(SimulationError, match="still on"):
        edges.handovers(wave, state)


# the whole block's duty windows

BRIDGE_HEADER = "time v(ina) v(outa) v(inb) v(outb)"


def leg_edge(time, edge, delay_ns):
    """IN and OUT of one leg whose output crosses half PVDD delay_ns after its input."""
    level_in, out, _, _ = edge_columns(time, edge, LEAD_S + 0.5e-9, LEAD_S + delay_ns * 1e-9,
                                       out_s=LEAD_S + delay_ns * 1e-9)
    return [level_in, out]


def bridge_duty_run(folder, legs, duty=0.1):
    """Delays (rising, falling) in ns of leg A and leg B; leg B falls while leg A rises."""
    time = numpy.arange(0, 100e-9 + STEP_S / 2, STEP_S)
    write_state(folder, "bridge_duty", duty=duty)
    (a_rise, a_fall), (b_rise, b_fall) = legs
    write_wave(folder / "bridge_duty_rise.txt", time,
               leg_edge(time, "rising", a_rise) + leg_edge(time, "falling", b_fall), BRIDGE_HEADER)
    write_wave(folder / "bridge_duty_fall.txt", time,
               leg_edge(time, "falling", a_fall) + leg_edge(time, "rising", b_rise), BRIDGE_HEADER)
    return folder


@pytest.mark.parametrize("legs, worst", [(((2.0, 6.0), (3.0, 2.0)), "A"), (((3.0, 2.0), (2.0, 6.0)), "B")])
def test_bridge_duty_of_unequal_legs_in_either_order(tmp_path, limits, capsys, legs, worst):
    print(f"edges: whole block with delays {legs}, leg {worst} the worse")
    figures = edges.measure_bridge_duty(bridge_duty_run(tmp_path, legs), limits)
    expected = [abs(fall - rise) / (PERIOD_S * 1e9) * 100 for rise, fall in legs]
    assert figures["duty_error_pct"] == pytest.approx(expected, abs=1e-6)
    assert figures["tpd_rise_ns"] == pytest.approx([rise for rise, _ in legs], abs=1e-6)
    assert figures["tpd_fall_ns"] == pytest.approx([fall for _, fall in legs], abs=1e-6)
    assert f"worst leg {worst}, 0.1000%" in capsys.readouterr().out


@pytest.mark.parametrize("leg", [0, 1])
@pytest.mark.parametrize("error_pct, passes", [(0.49, True), (0.51, False)])
def test_bridge_duty_against_the_row(tmp_path, limits, leg, error_pct, passes):
    spread_ns = error_pct / 100 * PERIOD_S * 1e9
    legs = [(2.0, 2.0), (2.0, 2.0)]
    legs[leg] = (2.0, 2.0 + spread_ns)
    figures = edges.measure_bridge_duty(bridge_duty_run(tmp_path, legs), limits)
    assert figures["duty_error_pct"][leg] == pytest.approx(error_pct, abs=1e-6)
    assert edges.within(figures["duty_error_pct"][leg], limits["duty_error"]) is passes


@pytest.mark.parametrize("damage", ["missing", "column", "garbled"])
def test_bridge_duty_with_a_bad_window_fails(tmp_path, limits, capsys, damage):
    bridge_duty_run(tmp_path, ((2.0, 3.0), (2.0, 3.0)))
    path = tmp_path / "bridge_duty_fall.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "column":
        path.write_text(path.read_text().replace("v(outb)", "v(other)", 1))
    else:
        lines = path.read_text().splitlines()
        lines[40] = lines[40][:30]
        path.write_text("\n".join(lines) + "\n")
    assert edges.main(["bridge_duty", "--dir", str(tmp_path), "--limits", str(LIMITS)]) == 1
    assert "FAIL" in capsys.readouterr().err
