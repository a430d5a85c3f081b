"""The sequence bench's figures"""

import re
from pathlib import Path

import numpy
import pytest

from bridgesizer import benches, edges, sequence, spice
from bridgesizer.design import load_design
from bridgesizer.errors import SimulationError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = REPO / "signoff" / "hbridge_sky130.limits.toml"
PERIOD_S = 4e-6
VDD = 1.62
PVDD = 3.3
STATE = {
    "vdd_v": VDD, "pvdd_v": PVDD, "period_s": PERIOD_S, "duty": 0.78,
    "a_zero_s": 4.1e-6, "a_from_s": 12.1e-6, "b_top_s": 100.1e-6,
    "c_fall_s": 5.76e-6, "c_zero_s": 5.86e-6, "c_from_s": 13.86e-6, "d_top_s": 10.1e-6,
    "b_latch_a_v": 0.0, "b_latch_b_v": PVDD,
}
STOPS = {"a": 16.1e-6, "b": 102.1e-6, "c": 17.86e-6, "d": 12.1e-6}


# Synthetic runs

def write_state(folder, state=STATE):
    (folder / "sequence_state.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in state.items()))


def write_wave(path, columns):
    names = ["time", *sequence.COLUMNS]
    rows = numpy.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>18s}" for name in names)]
    lines += [" ".join(f"{value:18.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def case_wave(case, offset=0.0, across=0.0, stop=None):
    """One case of a normal run, with offset added to V(OUTA) - V(OUTB) once the rail is gone
    and a bump of across volts on the load in the static cases."""
    stop = STOPS[case] if stop is None else stop
    time = numpy.linspace(0, stop, 4001)
    zeros = numpy.zeros_like(time)
    pvdd = numpy.full_like(time, PVDD)
    outa, outb, fa, fb = zeros.copy(), zeros.copy(), zeros.copy(), zeros.copy()
    current = -numpy.full_like(time, 1e-3)
    if case in ("a", "c"):
        zero = STATE[f"{case}_zero_s"]
        vdd = numpy.interp(time, [0, zero - 2e-6, zero, stop], [0 if case == "a" else VDD, VDD, 0, 0])
        running = (time > zero - 3e-6) & (time < zero - 1e-6)
        outa[running] = PVDD
        outa[time > zero] += offset / 2
        outb[time > zero] -= offset / 2
        if case == "c":
            current[(time > STATE["c_fall_s"]) & (time < STATE["c_zero_s"])] = -0.02
    else:
        top = STATE[f"{case}_top_s"]
        ramp = numpy.interp(time, [0, 0.1e-6, top, stop], [0, 0, 1, 1])
        vdd = VDD * ramp if case == "b" else zeros.copy()
        if case == "d":
            pvdd = PVDD * ramp
        bump = numpy.exp(-((time - top / 2) / (top / 20)) ** 2) * across
        fa, fb = bump / 2, -bump / 2
    return {"time": time, "v(vdd)": vdd, "v(pvdd)": pvdd, "v(outa)": outa, "v(outb)": outb, "v(fa)": fa,
            "v(fb)": fb, "i(vpvdd)": current}


def run_folder(folder, **changes):
    write_state(folder)
    for case in sequence.CASES:
        write_wave(folder / f"sequence_{case}.txt", changes.get(case, case_wave(case)))
    return folder


def limits():
    return edges.read_limits(LIMITS)


# Figures of a normal run

def test_normal_run_passes(tmp_path, capsys):
    print("sequence: a run whose legs stay idle while the rail is absent")
    figures = sequence.measure(run_folder(tmp_path), limits())
    assert figures["out_diff_mv"] == pytest.approx([0, 0, 0, 0], abs=1e-9)
    assert figures["peak_pvdd_ma"] == pytest.approx([20])
    assert "within at most 50 mV" in capsys.readouterr().out


def test_main_prints_every_case(tmp_path, capsys):
    run_folder(tmp_path, a=case_wave("a", offset=0.012), b=case_wave("b", across=0.003))
    assert sequence.main(["--dir", str(tmp_path), "--limits", str(LIMITS)]) == 0
    printed = re.findall(r"^out_diff_mv = (\S+)$", capsys.readouterr().out, re.MULTILINE)
    assert [float(value) for value in printed] == pytest.approx([12, 3, 0, 0], abs=1e-3)


# Just past the row, either way

@pytest.mark.parametrize("case", ["a", "c"])
@pytest.mark.parametrize("offset_mv, passes", [(49.5, True), (50.5, False), (-49.5, True), (-50.5, False)])
def test_switching_cases_against_the_row(tmp_path, case, offset_mv, passes):
    print(f"sequence: case {case} with {offset_mv:+g} mV across the bridge after the rail is gone")
    figures = sequence.measure(run_folder(tmp_path, **{case: case_wave(case, offset=offset_mv / 1000)}), limits())
    value = figures["out_diff_mv"][list(sequence.CASES).index(case)]
    assert value == pytest.approx(abs(offset_mv), rel=1e-6)
    assert edges.within(value, edges.row_limits(limits(), sequence.ROW)) is passes


@pytest.mark.parametrize("case", ["b", "d"])
@pytest.mark.parametrize("across_mv, passes", [(49.5, True), (50.5, False), (-49.5, True), (-50.5, False)])
def test_static_cases_against_the_row(tmp_path, case, across_mv, passes):
    print(f"sequence: case {case} with a bump of {across_mv:+g} mV across the load")
    figures = sequence.measure(run_folder(tmp_path, **{case: case_wave(case, across=across_mv / 1000)}), limits())
    value = figures["out_diff_mv"][list(sequence.CASES).index(case)]
    assert value == pytest.approx(abs(across_mv), rel=1e-3)
    assert edges.within(value, edges.row_limits(limits(), sequence.ROW)) is passes


@pytest.mark.parametrize("stuck, sign", [("a", 1), ("c", 1), ("a", -1), ("c", -1)])
def test_stuck_leg_is_the_worst_in_either_order(tmp_path, capsys, stuck, sign):
    print(f"sequence: leg {'A' if sign > 0 else 'B'} held high in case {stuck}, a small offset in the other case")
    other = "c" if stuck == "a" else "a"
    folder = run_folder(tmp_path, **{stuck: case_wave(stuck, offset=sign * PVDD),
                                     other: case_wave(other, offset=-sign * 0.01)})
    figures = sequence.measure(folder, limits())
    values = figures["out_diff_mv"]
    assert values[list(sequence.CASES).index(stuck)] == pytest.approx(3300, rel=1e-6)
    assert values[list(sequence.CASES).index(other)] == pytest.approx(10, rel=1e-6)
    assert f"worst case {stuck}, 3300.000 mV" in capsys.readouterr().out


def test_mean_over_one_period():
    time = numpy.linspace(0, 2 * PERIOD_S, 801)
    square = numpy.where((time % PERIOD_S) < PERIOD_S / 4, 1.0, 0.0)
    wave = edges.Waveform(Path("square"), time, {"v(outa)": square, "v(outb)": numpy.zeros_like(time)})
    assert sequence.mean_difference(wave, PERIOD_S, 2 * PERIOD_S) == pytest.approx(0.25, abs=0.01)


# Runs that must fail

@pytest.mark.parametrize("missing", ["sequence_a.txt", "sequence_d.txt", "sequence_state.txt"])
def test_missing_file_fails(tmp_path, capsys, missing):
    run_folder(tmp_path)
    (tmp_path / missing).unlink()
    assert sequence.main(["--dir", str(tmp_path), "--limits", str(LIMITS)]) == 1
    assert "FAIL" in capsys.readouterr().err


def test_garbled_waveform_fails(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / "sequence_b.txt").write_text((CASES / "sequence_garbled.txt").read_text())
    assert sequence.main(["--dir", str(tmp_path), "--limits", str(LIMITS)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    run_folder(tmp_path)
    path = tmp_path / "sequence_c.txt"
    path.write_text(path.read_text().replace("i(vpvdd)", "i(vother)", 1))
    with pytest.raises(SimulationError, match="no column i\\(vpvdd\\)"):
        sequence.measure(tmp_path, limits())


def test_missing_state_key_fails(tmp_path):
    run_folder(tmp_path)
    write_state(tmp_path, {name: value for name, value in STATE.items() if name != "c_from_s"})
    with pytest.raises(SimulationError, match="lacks c_from_s"):
        sequence.measure(tmp_path, limits())


def test_run_that_ends_before_the_window_fails(tmp_path):
    run_folder(tmp_path, a=case_wave("a", stop=14e-6))
    with pytest.raises(SimulationError, match="short of the window"):
        sequence.measure(tmp_path, limits())


def test_rail_still_present_in_the_window_fails(tmp_path):
    wave = case_wave("c")
    wave["v(vdd)"] = numpy.where(wave["time"] > STATE["c_zero_s"], 0.1, wave["v(vdd)"])
    run_folder(tmp_path, c=wave)
    with pytest.raises(SimulationError, match="not absent"):
        sequence.measure(tmp_path, limits())


def test_block_that_never_switched_fails(tmp_path):
    wave = case_wave("a")
    wave["v(outa)"] = numpy.zeros_like(wave["time"])
    run_folder(tmp_path, a=wave)
    with pytest.raises(SimulationError, match="never left the idle state"):
        sequence.measure(tmp_path, limits())


def test_unfinished_ramp_fails(tmp_path):
    wave = case_wave("b")
    wave["v(vdd)"] = wave["v(vdd)"] * 0.9
    run_folder(tmp_path, b=wave)
    with pytest.raises(SimulationError, match="short of"):
        sequence.measure(tmp_path, limits())


def test_logic_rail_during_the_pvdd_ramp_fails(tmp_path):
    wave = case_wave("d")
    wave["v(vdd)"] = numpy.full_like(wave["time"], 0.5)
    run_folder(tmp_path, d=wave)
    with pytest.raises(SimulationError, match="not absent"):
        sequence.measure(tmp_path, limits())


def test_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sequence.main(["--limits", str(LIMITS)]) == 1
    assert "no run folder" in capsys.readouterr().err


# The deck

def sequence_deck():
    sizing = {"filter": {"l_leg_uh": 144.051, "c_load_nf": 140.674, "half_r_ohm": 16.0}}
    return benches.render_sequence(sizing, load_design(REPO / "designs" / "sky130.toml"))


def test_sequence_deck_is_bare():
    print("sequence: one deck with four cases, lengths by count and TMAX set")
    deck = sequence_deck()
    lines = deck.splitlines()
    assert lines[0].startswith("sequence:") and lines[1].startswith("* Generated by bridgesizer build")
    assert not re.search(r"^\s*\.(lib|include|model|subckt|option|temp)\b", deck, re.MULTILINE | re.IGNORECASE)
    # its own .ic parameters only, never one that signoff sets
    assert not re.search(r"^\s*\.param\s+(vdd|pvdd)\b", deck, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^xdut ina inb outa outb vdd pvdd vss hbridge$", deck, re.MULTILINE)
    assert re.search(r"^la ma fa 0\.000144051$", deck, re.MULTILINE)
    assert re.search(r"^cload fa fb 1\.40674e-07$", deck, re.MULTILINE)
    assert re.search(r"^rload fa fb 32$", deck, re.MULTILINE)
    assert re.search(r"^vvdd vdd 0 pwl\(0 \{vdd\} 1 \{vdd\}\)$", deck, re.MULTILINE)
    assert "uic" not in deck
    trans = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert [tmax for _, _, tmax in trans] == ["5e-08", "5e-07", "5e-08", "5e-07"]
    for case in sequence.CASES:
        assert f"wrdata sequence_{case}.txt {benches.SEQUENCE_PROBES}" in deck
    for key in sequence.STATE_KEYS:
        assert re.search(rf'^echo "{key} \S+" >>? sequence_state.txt$', deck, re.MULTILINE), key
    assert deck.count(".ic v(xdut.xa.xls.oa)={ic_a_oa} v(xdut.xa.xls.ob)={ic_a_ob} v(xdut.xb.xls.oa)={ic_b_oa} "
                      "v(xdut.xb.xls.ob)={ic_b_ob}") == 1
    for line in (".param ic_a_oa = 0", ".param ic_a_ob = {pvdd}", ".param ic_b_oa = {pvdd}", ".param ic_b_ob = 0"):
        assert line in deck
    assert len(re.findall(r"^reset$", deck, re.MULTILINE)) == 2
    assert "out_diff_mv is the mean of" in deck


# The whole block with an ideal monitor: the legs follow their inputs while the
# logic rail is above 1.3 V and are held low below it
STAND_IN_BLOCK = """
.param pvdd=3.3 vdd=1.62
.subckt level_shifter IN PVDD VSS
roa OA VSS 1meg
rob OB VSS 1meg
coa OA VSS 10f
cob OB VSS 10f
.ends
.subckt half_bridge IN IDLE OUT VDD PVDD VSS
xls IN PVDD VSS level_shifter
bdrive drive VSS v = v(PVDD, VSS) * (0.5 + 0.5 * tanh((v(IN, VSS) - 0.5 * v(VDD, VSS)) / 0.2))
+ * (0.5 - 0.5 * tanh((v(IDLE, VSS) - 0.5 * v(PVDD, VSS)) / 0.2))
rout drive OUT 0.4
cout OUT VSS 1n
.ends
.subckt hbridge INA INB OUTA OUTB VDD PVDD VSS
bidle IDLE VSS v = v(PVDD, VSS) * (0.5 - 0.5 * tanh((v(VDD, VSS) - 1.3) / 0.02))
xa INA IDLE OUTA VDD PVDD VSS half_bridge
xb INB IDLE OUTB VDD PVDD VSS half_bridge
.ends
"""


def test_sequence_deck_on_a_stand_in_block(tmp_path):
    print("sequence: the deck and its post script on a block with an ideal monitor")
    deck = sequence_deck()
    title, rest = deck.split("\n", 1)
    figures = spice.run(f"{title}\n{STAND_IN_BLOCK}\n{rest}", tmp_path, "sequence", ("rpath_ohm", "duty"),
                        timeout_s=300)
    print(dict(figures))
    # the stand-in's soft drive leaves a little of the rail across each output resistor
    rpath = figures["rpath_ohm"]
    assert rpath == pytest.approx(0.8, rel=0.05)
    assert figures["duty"] == pytest.approx(0.5 * (1 + 3.2 ** 0.5 * (32 + rpath) / (32 * 3.3)), rel=1e-4)
    result = sequence.measure(figures.deck.parent, limits())
    print(result)
    assert all(value < 20 for value in result["out_diff_mv"])


@pytest.mark.parametrize("latch_a, latch_b, message", [
    (PVDD, PVDD, "leg A's latch started with OA at 3.3 V"),
    (1.651, PVDD, "leg A's latch started with OA at 1.651 V"),
    (1.649, 1.651, None),
    (0.0, 1.649, "leg B's latch started with OA at 1.649 V"),
    (0.0, 0.0, "leg B's latch started with OA at 0 V"),
])
def test_case_b_latch_start(tmp_path, latch_a, latch_b, message):
    print(f"sequence: case b with OA at {latch_a} V (leg A) and {latch_b} V (leg B) at the first point")
    run_folder(tmp_path)
    write_state(tmp_path, STATE | {"b_latch_a_v": latch_a, "b_latch_b_v": latch_b})
    if message is None:
        assert sequence.measure(tmp_path, limits())["out_diff_mv"][1] >= 0
        return
    with pytest.raises(SimulationError, match=re.escape(message)):
        sequence.measure(tmp_path, limits())
