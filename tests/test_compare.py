"""Predicted-versus-simulated table"""

import json
import shutil
from pathlib import Path

import pytest

from bridgesizer import compare
from bridgesizer.cli import main
from bridgesizer.errors import DesignError, SimulationError

CASES = Path(__file__).parent / "cases"
REPO = Path(__file__).parent.parent
DESIGN = CASES / "compare_design.toml"
SIZING = CASES / "compare_sizing.json"
WIRING = CASES / "compare_wiring.json"

# Two values per figure and corner, path A then path B, as the ron deck prints them
RUNS = {
    "tt": {"path_res_ohm": [0.781, 0.784], "ron_high_ohm": [0.4975, 0.4990], "ron_low_ohm": [0.2835, 0.2850]},
    "ss_hot": {"path_res_ohm": [1.012, 1.009], "ron_high_ohm": [0.6480, 0.6460], "ron_low_ohm": [0.3640, 0.3630]},
    "ff_cold": {"path_res_ohm": [0.6470, 0.6484], "ron_high_ohm": [0.4030, 0.4040], "ron_low_ohm": [0.2440, 0.2444]},
}

LOG = """
Note: Compatibility modes selected: hs a
Circuit: * run at {corner}
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
No. of Data Rows : 1
{first}
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
No. of Data Rows : 1
{second}
Note: Simulation executed from .control section
"""


def write_report(folder, runs=RUNS, report=None, values=None):
    """A signoff report folder: report.json, spec/values.csv and one ron run log per corner."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "report.json"
    if report is None:
        shutil.copy(CASES / "compare_report.json", path)
    else:
        path.write_text(report)
    if values is None:
        values = {corner: max(figures["path_res_ohm"]) for corner, figures in runs.items()}
    lines = ["row,where,value,unit,netlist"]
    lines += [f"path_resistance,{corner},{value:g},ohm,layout" for corner, value in values.items()]
    (folder / "spec").mkdir(exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for corner, figures in runs.items():
        run = folder / "spec" / "ron" / corner
        run.mkdir(parents=True)
        halves = [[f"{name} = {printed[index]:g}" for name, printed in figures.items()] for index in (0, 1)]
        (run / "run.log").write_text(LOG.format(corner=corner, first="\n".join(halves[0]),
                                                second="\n".join(halves[1])))
    return path


def write_sizing(tmp_path, **predicted):
    """The case sizing with some device predictions replaced."""
    sizing = json.loads(SIZING.read_text())
    for name, corners in predicted.items():
        sizing["predicted"][name].update(corners)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


def rows_by_key(rows):
    return {(row.corner, row.prediction): row for row in rows}


def test_table_of_every_corner(tmp_path):
    print("compare: three figures at three corners, none off by 20%")
    report = write_report(tmp_path / "signoff")
    rows, elsewhere = compare.compare(DESIGN, report, SIZING, WIRING)
    table = compare.format_table(rows)
    print(table)
    assert len(rows) == 9
    assert "MISS" not in table
    assert [row.prediction for row in rows[:3]] == ["path_res_extracted_ohm"] * 3
    assert [row.corner for row in rows[:3]] == ["tt", "ss_hot", "ff_cold"]
    row = rows_by_key(rows)[("ss_hot", "path_res_extracted_ohm")]
    assert row.simulated == 1.012
    assert row.limit == "<= 1.5"
    assert row.margin == pytest.approx(0.488)
    assert row.difference_pct == pytest.approx((1.05 - 1.012) / 1.012 * 100)
    assert row.netlist == "layout"
    assert elsewhere == {"path_res_ohm": "schematic", "ron_high_ohm": "schematic", "ron_low_ohm": "schematic",
                         "path_res_wired_ohm": "wire corner"}
    assert rows_by_key(rows)[("tt", "ron_high_extracted_ohm")].limit == ""


@pytest.mark.parametrize("factor, miss", [(1.201, True), (1.199, False), (0.799, True), (0.801, False)])
def test_miss_just_past_twenty_percent(tmp_path, factor, miss):
    print(f"compare: prediction {factor:.3f} x the simulation, MISS expected: {miss}")
    report = write_report(tmp_path / "signoff")
    sizing = write_sizing(tmp_path, ron_low_ohm={"ff_cold": 0.2444 * factor - 0.04})
    rows, _ = compare.compare(DESIGN, report, sizing, WIRING)
    row = rows_by_key(rows)[("ff_cold", "ron_low_extracted_ohm")]
    assert row.miss is miss
    line = [text for text in compare.format_table(rows).splitlines()
            if text.split()[:2] == ["ff_cold", "ron_low_extracted_ohm"]][0]
    print(line)
    assert line.endswith("MISS") is miss
    assert sum(row.miss for row in rows) == int(miss)


@pytest.mark.parametrize("order", [(0.91, 0.95), (0.95, 0.91)])
def test_worst_of_two_paths_is_taken(tmp_path, order):
    print(f"compare: ss_hot paths printed as {order}")
    runs = json.loads(json.dumps(RUNS))
    runs["ss_hot"]["path_res_ohm"] = list(order)
    runs["ss_hot"]["ron_high_ohm"] = [order[0] / 2, order[1] / 2]
    report = write_report(tmp_path / "signoff", runs)
    rows = rows_by_key(compare.compare(DESIGN, report, SIZING, WIRING)[0])
    assert rows[("ss_hot", "path_res_extracted_ohm")].simulated == 0.95
    assert rows[("ss_hot", "ron_high_extracted_ohm")].simulated == 0.475


def test_worst_of_a_lower_bound_is_the_least():
    assert compare.worst([80.2, 79.9], largest=False) == 79.9
    assert compare.worst([79.9, 80.2], largest=False) == 79.9
    assert compare.worst([79.9, 80.2]) == 80.2
    assert compare.worst(1.0) == 1.0


def test_missing_report_fails(tmp_path):
    with pytest.raises(compare.ReportError, match="absent/report.json does not exist"):
        compare.compare(DESIGN, tmp_path / "absent" / "report.json", SIZING, WIRING)


def test_garbled_report_fails(tmp_path):
    report = write_report(tmp_path / "signoff", report='{"checks": {"spec": ')
    with pytest.raises(compare.ReportError, match="is not valid JSON"):
        compare.compare(DESIGN, report, SIZING, WIRING)


def test_report_without_spec_section_fails(tmp_path):
    report = write_report(tmp_path / "signoff", report=json.dumps({"verdict": "FAIL", "checks": {"lvs": {}}}))
    with pytest.raises(compare.ReportError, match="has no spec section"):
        compare.compare(DESIGN, report, SIZING, WIRING)


def test_figure_missing_from_a_run_fails(tmp_path):
    runs = json.loads(json.dumps(RUNS))
    del runs["tt"]["ron_low_ohm"]
    report = write_report(tmp_path / "signoff", runs)
    with pytest.raises(SimulationError, match="figure ron_low_ohm missing"):
        compare.compare(DESIGN, report, SIZING, WIRING)


def test_corner_without_a_run_fails(tmp_path):
    runs = {corner: RUNS[corner] for corner in ("tt", "ss_hot")}
    report = write_report(tmp_path / "signoff", runs)
    with pytest.raises(compare.ReportError, match="bench ron has no run at corner ff_cold"):
        compare.compare(DESIGN, report, SIZING, WIRING)


def test_row_without_a_judged_value_fails(tmp_path):
    report = write_report(tmp_path / "signoff", values={"tt": 0.784, "ss_hot": 1.012})
    with pytest.raises(compare.ReportError, match="no value of spec row path_resistance at corner ff_cold"):
        compare.compare(DESIGN, report, SIZING, WIRING)


def test_row_in_error_fails(tmp_path):
    text = json.loads((CASES / "compare_report.json").read_text())
    text["checks"]["spec"]["items"][0].update(status="error", text="3 of 3 runs gave no value")
    report = write_report(tmp_path / "signoff", report=json.dumps(text))
    with pytest.raises(compare.ReportError, match="path_resistance has no value: 3 of 3 runs"):
        compare.compare(DESIGN, report, SIZING, WIRING)


def test_log_disagreeing_with_the_judged_value_fails(tmp_path):
    report = write_report(tmp_path / "signoff", values={"tt": 0.784, "ss_hot": 1.2, "ff_cold": 0.6484})
    with pytest.raises(compare.ReportError, match="is 1.2, but the run log's worst ron.path_res_ohm is 1.012"):
        compare.compare(DESIGN, report, SIZING, WIRING)


def test_sizing_without_predictions_fails(tmp_path):
    report = write_report(tmp_path / "signoff")
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"switch_leg": {}}))
    with pytest.raises(DesignError, match="has no predicted section"):
        compare.compare(DESIGN, report, sizing, WIRING)
    sizing.write_text("{garbled")
    with pytest.raises(DesignError, match="is not valid JSON"):
        compare.compare(DESIGN, report, sizing, WIRING)


def test_prediction_no_bench_prints_fails(tmp_path):
    report = write_report(tmp_path / "signoff")
    sizing = json.loads(SIZING.read_text())
    sizing["predicted"]["efficiency_pct"] = {"tt": 93.0}
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(DesignError, match="no bench prints the predicted figure efficiency_pct"):
        compare.compare(DESIGN, report, path, WIRING)


def project(tmp_path, runs=RUNS, **predicted):
    """A project folder with the default paths of the compare verb."""
    (tmp_path / "designs").mkdir()
    design = tmp_path / "designs" / "sky130.toml"
    design.write_text(f'kit = "sky130"\nlimits = "{REPO / "signoff" / "hbridge_sky130.limits.toml"}"\n')
    (tmp_path / "data" / "sky130").mkdir(parents=True)
    shutil.copy(write_sizing(tmp_path, **predicted), tmp_path / "data" / "sky130" / "sizing.json")
    shutil.copy(WIRING, tmp_path / "data" / "sky130" / "switch_leg_wiring.json")
    write_report(tmp_path / "build" / "signoff" / "hbridge_sky130", runs)
    return design


def test_verb_prints_a_miss_and_succeeds(tmp_path, monkeypatch, capsys):
    print("compare: the verb with one MISS")
    project(tmp_path, path_res_ohm={"tt": 0.784 * 1.25 - 0.1})
    monkeypatch.chdir(tmp_path)
    assert main(["compare", "designs/sky130.toml"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "1 marked MISS" in out
    csv = (tmp_path / "build" / "sky130" / "compare" / "predicted_vs_simulated.csv").read_text()
    assert csv.splitlines()[0] == ("corner,prediction,basis,figure,predicted,simulated,difference,difference_pct,"
                                   "tolerance,limit,margin,unit,netlist,mark")
    assert ("tt,path_res_extracted_ohm,drawn wiring,ron.path_res_ohm,0.98,0.784,+0.196,+25.0,20%,<= 1.5,+0.716,"
            "ohm,layout,MISS") in csv
    assert csv.count("MISS") == 1
    markdown = (tmp_path / "build" / "sky130" / "compare" / "predicted_vs_simulated.md").read_text()
    assert markdown.startswith("Made by `bridgesizer compare designs/sky130.toml`")


def test_verb_fails_without_a_report(tmp_path, monkeypatch, capsys):
    project(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert main(["compare", "designs/sky130.toml", "--report", "build/none/report.json"]) == 2
    assert "build/none/report.json does not exist" in capsys.readouterr().err
    assert not (tmp_path / "build" / "sky130" / "compare").exists()


def test_design_without_limits_fails(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text('kit = "sky130"\n')
    with pytest.raises(DesignError, match="names no limits"):
        compare.read_design(design)
    design.write_text('kit = "nokit"\nlimits = "x.toml"\n')
    with pytest.raises(compare.KitError, match="nokit"):
        compare.read_design(design)


def test_report_of_two_netlists_fails(tmp_path):
    print("compare: values.csv naming two netlists")
    report = write_report(tmp_path / "signoff")
    table = tmp_path / "signoff" / "spec" / "values.csv"
    table.write_text(table.read_text().replace("tt,0.784,ohm,layout", "tt,0.784,ohm,schematic"))
    with pytest.raises(compare.ReportError, match="one netlist"):
        compare.compare(DESIGN, report, SIZING, WIRING)


def test_sizing_without_a_device_prediction_fails(tmp_path):
    print("compare: a sizing without the device path resistance")
    report = write_report(tmp_path / "signoff")
    sizing = json.loads(SIZING.read_text())
    del sizing["predicted"]["path_res_ohm"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(compare.DesignError, match="no predicted.path_res_ohm to add the drawn wiring to"):
        compare.compare(DESIGN, report, path, WIRING)


# Drawn wiring

def write_ledger(tmp_path, change):
    ledger = json.loads(WIRING.read_text())
    change(ledger)
    path = tmp_path / "wiring.json"
    path.write_text(json.dumps(ledger))
    return path


def test_extracted_rows_add_the_drawn_wiring(tmp_path):
    print("compare: device prediction plus the ledger's wiring at every corner")
    report = write_report(tmp_path / "signoff")
    rows = rows_by_key(compare.compare(DESIGN, report, SIZING, WIRING)[0])
    sizing = json.loads(SIZING.read_text())["predicted"]
    for corner in ("tt", "ss_hot", "ff_cold"):
        for row, device, wiring in (("path_res_extracted_ohm", "path_res_ohm", 0.1),
                                    ("ron_high_extracted_ohm", "ron_high_ohm", 0.06),
                                    ("ron_low_extracted_ohm", "ron_low_ohm", 0.04)):
            print(f"compare: {corner} {row} {rows[(corner, row)].predicted:.4f}")
            assert rows[(corner, row)].predicted == pytest.approx(sizing[device][corner] + wiring, abs=1e-12)


def test_doubled_wiring_moves_the_prediction_by_exactly_that(tmp_path):
    print("compare: the same sizing with a ledger of twice the wiring")

    def double(ledger):
        for element in ledger["elements"]:
            element["ohm"] *= 2
        for side in ledger["sides"].values():
            side["ohm"] *= 2
        ledger["path_ohm"] *= 2

    report = write_report(tmp_path / "signoff")
    single = rows_by_key(compare.compare(DESIGN, report, SIZING, WIRING)[0])
    doubled = rows_by_key(compare.compare(DESIGN, report, SIZING, write_ledger(tmp_path, double))[0])
    moved = {"path_res_extracted_ohm": 0.1, "ron_high_extracted_ohm": 0.06, "ron_low_extracted_ohm": 0.04}
    for key, row in single.items():
        print(f"compare: {key} {row.predicted:.4f} -> {doubled[key].predicted:.4f}")
        assert doubled[key].predicted - row.predicted == pytest.approx(moved[key[1]], abs=1e-12)
        assert doubled[key].simulated == row.simulated


def test_sizing_extracted_figures_are_not_used(tmp_path):
    print("compare: a sizing that still carries its own extracted figures")
    report = write_report(tmp_path / "signoff")
    sizing = json.loads(SIZING.read_text())
    sizing["predicted"]["path_res_extracted_ohm"] = {"tt": 9.0, "ss_hot": 9.0, "ff_cold": 9.0}
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    rows = rows_by_key(compare.compare(DESIGN, report, path, WIRING)[0])
    assert rows[("tt", "path_res_extracted_ohm")].predicted == pytest.approx(0.8)


def test_missing_ledger_fails(tmp_path):
    report = write_report(tmp_path / "signoff")
    with pytest.raises(compare.LedgerError, match="wiring ledger .*absent.json does not exist"):
        compare.compare(DESIGN, report, SIZING, tmp_path / "absent.json")


@pytest.mark.parametrize("case, message", [
    ("ledger_truncated.json", "is not valid JSON"),
    ("ledger_unbalanced.json", "the high side's elements add up to 0.07 ohm, not its total 0.06"),
])
def test_garbled_ledger_case_fails(tmp_path, case, message):
    print(f"compare: ledger {case}")
    report = write_report(tmp_path / "signoff")
    with pytest.raises(compare.LedgerError, match=message):
        compare.compare(DESIGN, report, SIZING, CASES / case)


def _set(path, value):
    def change(ledger):
        target = ledger
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (_set(("cell",), "half_bridge"), "not the ledger of switch_leg"),
    (_set(("kit",), "nokit"), "is of kit 'nokit'"),
    (_set(("elements",), []), "no elements or no sides"),
    (_set(("elements", 2, "ohm"), "0.015"), "an element of the low side has no figure"),
    (_set(("elements", 2, "ohm"), -0.015), "an element of the low side has no figure"),
    (_set(("elements", 2, "side"), "middle"), "the low side's elements add up"),
    (_set(("sides", "low", "ohm"), None), "sides.low.ohm is None"),
    (_set(("path_ohm",), 0.11), "path_ohm is 0.11, not the sum of both sides"),
    (_set(("switches", "nfet", "instances"), 9), "drawn with nfet instances = 9, the sizing .* holds 8"),
    (_set(("switches", "pfet", "finger_w_um"), 27.5), "drawn with pfet finger_w_um = 27.5"),
])
def test_garbled_ledger_fails(tmp_path, change, message):
    report = write_report(tmp_path / "signoff")
    path = write_ledger(tmp_path, change)
    print(f"compare: ledger expected to fail with {message!r}")
    with pytest.raises(compare.LedgerError, match=message):
        compare.compare(DESIGN, report, SIZING, path)


def test_element_naming_no_side_fails(tmp_path):
    report = write_report(tmp_path / "signoff")
    path = write_ledger(tmp_path, lambda ledger: ledger["elements"].append(
        {"side": "middle", "ohm": 0.0, "name": "stray"}))
    with pytest.raises(compare.LedgerError, match="an element names no side high or low"):
        compare.compare(DESIGN, report, SIZING, path)


def test_verb_fails_without_a_ledger(tmp_path, monkeypatch, capsys):
    print("compare: the verb with no committed ledger")
    project(tmp_path)
    (tmp_path / "data" / "sky130" / "switch_leg_wiring.json").unlink()
    monkeypatch.chdir(tmp_path)
    assert main(["compare", "designs/sky130.toml"]) == 2
    assert "switch_leg_wiring.json does not exist" in capsys.readouterr().err
    assert not (tmp_path / "build" / "sky130" / "compare").exists()


# Basis column

def test_basis_of_every_row():
    assert compare.BASIS["path_res_extracted_ohm"] == "drawn wiring"
    assert compare.BASIS["ron_high_extracted_ohm"] == "drawn wiring"
    assert compare.BASIS["ron_low_extracted_ohm"] == "drawn wiring"
    assert compare.BASIS["path_res_ohm"] == "device fit"
    assert compare.BASIS["path_res_wired_ohm"] == "wiring allowance"


def test_basis_column_in_both_tables(tmp_path):
    print("compare: basis column in the CSV and the Markdown table")
    report = write_report(tmp_path / "signoff")
    rows, _ = compare.compare(DESIGN, report, SIZING, WIRING)
    assert {row.basis for row in rows} == {"drawn wiring"}
    csv_path, markdown_path = compare.write_table(rows, tmp_path / "table")
    lines = csv_path.read_text().splitlines()
    basis = lines[0].split(",").index("basis")
    assert all(line.split(",")[basis] == "drawn wiring" for line in lines[1:])
    markdown = markdown_path.read_text().splitlines()
    header = [cell.strip() for cell in markdown[2].strip("|").split("|")]
    assert header[2] == "basis"
    assert all(line.split("|")[3].strip() == "drawn wiring" for line in markdown[4:])
    print(markdown[4])


def test_basis_of_a_schematic_report(tmp_path):
    print("compare: a report of the schematic netlist holds the device-fit rows")
    report = write_report(tmp_path / "signoff")
    table = tmp_path / "signoff" / "spec" / "values.csv"
    table.write_text(table.read_text().replace(",layout", ",schematic"))
    rows, elsewhere = compare.compare(DESIGN, report, SIZING, WIRING)
    assert {row.prediction: row.basis for row in rows} == {
        "path_res_ohm": "device fit", "ron_high_ohm": "device fit", "ron_low_ohm": "device fit"}
    assert "path_res_extracted_ohm" in elsewhere


GATE_DRIVE = {"predicted": {
    "dead_time_ns": {"tt": {"rising": 3.7, "falling": 3.9}, "ss_hot": {"rising": 5.0, "falling": 4.8}},
    "delay_ns": {"tt": {"rising": 2.5, "falling": 2.8}, "ss_hot": {"rising": 3.0, "falling": 3.3}},
    "duty_error_pct": {"tt": {"0.1": 0.1, "0.5": 0.005, "0.9": -0.08},
                       "ss_hot": {"0.1": 0.13, "0.5": 0.007, "0.9": -0.11}},
}}


def test_gate_drive_predictions_keep_each_edge_apart():
    print("compare: the gate drive's predictions, flattened per edge and duty")
    rows = compare.gate_drive_predictions({"gate_drive": GATE_DRIVE}, "sizing.json")
    assert rows["dead_rise_ns"] == {"tt": 3.7, "ss_hot": 5.0}
    assert rows["dead_fall_ns"] == {"tt": 3.9, "ss_hot": 4.8}
    assert rows["tpd_rise_ns"]["ss_hot"] == 3.0 and rows["tpd_fall_ns"]["ss_hot"] == 3.3
    # the bench prints the size of the error, so a negative prediction is held by its size
    assert rows["duty_error_pct@0.9"] == {"tt": 0.08, "ss_hot": 0.11}
    assert compare.run_folder("ss_hot", compare.duty_of("duty_error_pct@0.9")) == "ss_hot_duty_0.9"
    assert compare.run_folder("tt", compare.duty_of("tpd_fall_ns")) == "tt_duty_0.5"
    assert compare.run_folder("tt", compare.duty_of("dead_rise_ns")) == "tt"


@pytest.mark.parametrize("section", [
    {},
    {"predicted": {"dead_time_ns": {"tt": {"rising": 3.7}}}},
    {"predicted": dict(GATE_DRIVE["predicted"], delay_ns={"tt": {"rising": "fast", "falling": 2.8}})},
    {"predicted": dict(GATE_DRIVE["predicted"], duty_error_pct={"tt": {"0.1": float("nan")}})},
])
def test_garbled_gate_drive_predictions_fail(section):
    with pytest.raises(DesignError):
        compare.gate_drive_predictions({"gate_drive": section}, "sizing.json")


# Whole-block rows

CORNERS = [("tt", "tt"), ("ss_hot", "ss"), ("ff_cold", "ff")]
LIMITS = REPO / "signoff" / "hbridge_sky130.limits.toml"
MONITOR = {f"{process}_{temp}c": {"trip_v": 1.2, "release_v": 1.33, "shifter_lowest_v": 1.05, "static_ua": 0.05}
           for process in ("tt", "ss", "ff") for temp in (-40, 125)}
SIMULATED_MONITOR = {"monitor_trip_v": 1.21, "monitor_release_v": 1.29, "shifter_lowest_v": 1.06}
SEQUENCE = [3.0, 12.0, 0.4, 1.5]


def write_run(folder, bench, where, lines, post=()):
    """One run folder of a bench: its run log and, if given, its post script's log."""
    run = folder / "spec" / bench / where
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log").write_text("Circuit: * run\nNote: Simulation executed from .control section\n"
                                 + "".join(f"{line}\n" for line in lines))
    if post:
        (run / "post.log").write_text("".join(f"{line}\n" for line in post))
    return run


def block_report(folder, monitor=None, sequence=None, values=None, duty=(0.21,), bridge=(0.2, 0.23), area=None,
                 temp_text="{temp}"):
    """A report folder with the whole-block runs: monitor at both ends of each corner (monitor holds
    the figures of some (corner, temp), False for no run), sequence, the duty run and the whole
    block's at ss_hot duty 0.1."""
    folder.mkdir(parents=True, exist_ok=True)
    report = json.loads((CASES / "compare_report.json").read_text())
    if area is not None:
        report["figures"][compare.AREA_FIGURE] = area
    (folder / "report.json").write_text(json.dumps(report))
    monitor = monitor or {}
    sequence = {corner: SEQUENCE for corner, _ in CORNERS} if sequence is None else sequence
    for corner, _ in CORNERS:
        for temp in (-40, 125):
            if monitor.get((corner, temp)) is False:
                continue
            figures = monitor.get((corner, temp), SIMULATED_MONITOR)
            write_run(folder, "monitor", f"{corner}_temp_{temp_text.format(temp=temp)}", [],
                      [f"{name} = {value}" for name, value in figures.items()])
        if sequence.get(corner) is not None:
            write_run(folder, "sequence", corner, [], [f"out_diff_mv = {value}" for value in sequence[corner]])
    if duty is not None:
        write_run(folder, "duty", "ss_hot_duty_0.1", [f"duty_error_pct = {value}" for value in duty])
    if bridge is not None:
        write_run(folder, "bridge_duty", "ss_hot_duty_0.1", [f"duty_error_pct = {value}" for value in bridge])
    # signoff writes a line for every value that a run prints, in the order printed
    if values is None:
        values = {corner: list(figures) for corner, figures in sequence.items() if figures}
    lines = ["row,where,value,unit,netlist"] + [f"logic_rail_absent,{corner},{value:g},mV,layout"
                                                for corner, judged in values.items()
                                                for value in (judged if isinstance(judged, list) else [judged])]
    (folder / "spec").mkdir(exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder / "report.json"


def by_key(rows):
    return {(row.corner, row.prediction): row for row in rows}


def monitor_sizing(table=None):
    return {"gate_drive": {"predicted": {"rail_monitor": MONITOR if table is None else table}}}


def test_monitor_rows_at_every_corner_and_end(tmp_path):
    print("compare: the monitor's three points at three corners and two temperature ends")
    report = block_report(tmp_path)
    rows = compare.monitor_rows(report, monitor_sizing(), "sizing.json", CORNERS, "layout")
    print(compare.format_table(rows))
    assert len(rows) == 18
    row = by_key(rows)[("ss_hot temp=-40", "rail_monitor.release_v")]
    assert (row.predicted, row.simulated, row.figure, row.unit) == (1.33, 1.29, "monitor.monitor_release_v", "V")
    assert row.difference == pytest.approx(0.04)
    assert row.tolerance == compare.MONITOR_TOLERANCE_V and not row.miss
    assert {row.corner for row in rows} == {f"{corner} temp={temp}" for corner, _ in CORNERS for temp in (-40, 125)}


def test_monitor_runs_named_with_a_decimal_temperature_are_read(tmp_path):
    report = block_report(tmp_path, temp_text="{temp:.1f}")
    rows = compare.monitor_rows(report, monitor_sizing(), "sizing.json", CORNERS, "schematic")
    assert not any(row.missing for row in rows)


@pytest.mark.parametrize("simulated, miss", [(1.2501, True), (1.2499, False), (1.1499, True), (1.1501, False)])
def test_monitor_point_just_past_its_tolerance(tmp_path, simulated, miss):
    print(f"compare: trip predicted 1.2 V, simulated {simulated} V, MISS expected: {miss}")
    report = block_report(tmp_path, monitor={("ff_cold", 125): dict(SIMULATED_MONITOR, monitor_trip_v=simulated)})
    rows = by_key(compare.monitor_rows(report, monitor_sizing(), "sizing.json", CORNERS, "layout"))
    row = rows[("ff_cold temp=125", "rail_monitor.trip_v")]
    assert row.miss is miss
    assert row.mark == ("MISS" if miss else "")
    assert sum(row.miss for row in rows.values()) == int(miss)


def test_monitor_figure_missing_prints_as_missing(tmp_path):
    print("compare: a monitor run without its release, and a corner end without a run")
    figures = {name: value for name, value in SIMULATED_MONITOR.items() if name != "monitor_release_v"}
    report = block_report(tmp_path, monitor={("tt", -40): figures, ("ss_hot", 125): False})
    rows = compare.monitor_rows(report, monitor_sizing(), "sizing.json", CORNERS, "layout")
    missing = {(row.corner, row.prediction) for row in rows if row.missing}
    assert missing == {("tt temp=-40", "rail_monitor.release_v"), ("ss_hot temp=125", "rail_monitor.trip_v"),
                       ("ss_hot temp=125", "rail_monitor.release_v"),
                       ("ss_hot temp=125", "rail_monitor.shifter_lowest_v")}
    table = compare.format_table(rows)
    print(table)
    line = [text for text in table.splitlines() if text.split()[:3] == ["tt", "temp=-40", "rail_monitor.release_v"]]
    assert "missing" in line[0] and line[0].endswith("MISSING")
    assert not any(row.miss for row in rows)


def test_monitor_figure_garbled_or_printed_twice_fails(tmp_path):
    report = block_report(tmp_path, monitor={("tt", 125): dict(SIMULATED_MONITOR, monitor_trip_v="1.2x")})
    with pytest.raises(SimulationError, match="monitor_trip_v printed as '1.2x'"):
        compare.monitor_rows(report, monitor_sizing(), "sizing.json", CORNERS, "layout")
    run = tmp_path / "twice" / "spec" / "monitor"
    report = block_report(tmp_path / "twice")
    with open(run / "tt_temp_125" / "post.log", "a") as log:
        log.write("monitor_trip_v = 1.3\n")
    with pytest.raises(compare.ReportError, match="monitor.monitor_trip_v at tt temp=125 is printed 2 times"):
        compare.monitor_rows(report, monitor_sizing(), "sizing.json", CORNERS, "layout")


@pytest.mark.parametrize("table, message", [
    ({}, "holds no temperature end"),
    ({"tt-40": MONITOR["tt_-40c"]}, "lacks or garbles"),
    ({"tt_-40": MONITOR["tt_-40c"]}, "lacks or garbles"),
    ({"tt_-40c": {"trip_v": 1.2, "release_v": 1.3}}, "lacks or garbles 'shifter_lowest_v'"),
    ({"tt_-40c": dict(MONITOR["tt_-40c"], trip_v="high")}, "trip_v at tt -40 C is not a number"),
    ({"tt_-40c": MONITOR["tt_-40c"]}, "has no end of process ss"),
])
def test_garbled_monitor_predictions_fail(tmp_path, table, message):
    report = block_report(tmp_path)
    with pytest.raises(DesignError, match=message):
        compare.monitor_rows(report, monitor_sizing(table), "sizing.json", CORNERS, "layout")
    with pytest.raises(DesignError, match="rail_monitor lacks or garbles"):
        compare.monitor_rows(report, {"gate_drive": {"predicted": {}}}, "sizing.json", CORNERS, "layout")


def test_sequence_rows_of_every_case(tmp_path):
    print("compare: four sequence cases at three corners, predicted 0 mV")
    report = block_report(tmp_path)
    limits = compare.read_limits(LIMITS)
    rows = compare.sequence_rows(report, json.loads(report.read_text()), LIMITS, limits, CORNERS, "layout")
    print(compare.format_table(rows))
    assert len(rows) == 12
    row = by_key(rows)[("ss_hot", "out_diff_mv@b")]
    assert (row.predicted, row.simulated, row.limit, row.unit) == (0.0, 12.0, "<= 50", "mV")
    assert row.tolerance_text == "50 mV" and compare._cells(row)["difference_pct"] == ""
    assert not any(row.miss for row in rows)


@pytest.mark.parametrize("value, miss", [(50.1, True), (49.9, False), (-50.1, True), (-49.9, False)])
def test_sequence_case_just_past_its_tolerance(tmp_path, value, miss):
    print(f"compare: case c at {value} mV, MISS expected: {miss}")
    sequence = {corner: SEQUENCE for corner, _ in CORNERS}
    sequence["tt"] = [3.0, 12.0, value, 1.5]
    report = block_report(tmp_path, sequence=sequence)
    rows = by_key(compare.sequence_rows(report, json.loads(report.read_text()), LIMITS, compare.read_limits(LIMITS),
                                        CORNERS, "layout"))
    assert rows[("tt", "out_diff_mv@c")].simulated == value
    assert rows[("tt", "out_diff_mv@c")].miss is miss
    assert sum(row.miss for row in rows.values()) == int(miss)


@pytest.mark.parametrize("order", [[30.0, 10.0, 0.1, 2.0], [2.0, 0.1, 10.0, 30.0]])
def test_sequence_worst_case_is_held_to_the_judged_value(tmp_path, order):
    print(f"compare: sequence cases printed as {order}")
    sequence = {corner: SEQUENCE for corner, _ in CORNERS}
    sequence["ff_cold"] = order
    report = block_report(tmp_path, sequence=sequence)
    rows = compare.sequence_rows(report, json.loads(report.read_text()), LIMITS, compare.read_limits(LIMITS),
                                 CORNERS, "layout")
    assert [row.simulated for row in rows if row.corner == "ff_cold"] == order
    values = {corner: max(figures) for corner, figures in sequence.items()}
    values["ff_cold"] = min(order)
    report = block_report(tmp_path / "judged", sequence=sequence, values=values)
    with pytest.raises(compare.ReportError, match="logic_rail_absent at ff_cold is 0.1, but the run log's worst"):
        compare.sequence_rows(report, json.loads(report.read_text()), LIMITS, compare.read_limits(LIMITS),
                              CORNERS, "layout")


def test_sequence_without_a_run_prints_as_missing(tmp_path):
    sequence = {corner: SEQUENCE for corner, _ in CORNERS}
    sequence["ss_hot"] = None
    report = block_report(tmp_path, sequence=sequence)
    rows = compare.sequence_rows(report, json.loads(report.read_text()), LIMITS, compare.read_limits(LIMITS),
                                 CORNERS, "layout")
    assert [row.corner for row in rows if row.missing] == ["ss_hot"] * 4
    assert all(row.mark == "MISSING" for row in rows if row.missing)


def test_sequence_with_a_case_short_fails(tmp_path):
    sequence = {corner: SEQUENCE for corner, _ in CORNERS}
    sequence["tt"] = [3.0, 12.0, 0.4]
    report = block_report(tmp_path, sequence=sequence)
    with pytest.raises(compare.ReportError, match="printed 3 values of out_diff_mv, not one for each"):
        compare.sequence_rows(report, json.loads(report.read_text()), LIMITS, compare.read_limits(LIMITS),
                              CORNERS, "layout")


@pytest.mark.parametrize("bridge, miss", [((0.2601, 0.2), True), ((0.2, 0.2601), True), ((0.2599, 0.2), False),
                                          ((0.2, 0.2599), False), ((0.1599, 0.1), True), ((0.1601, 0.1), False)])
def test_bridge_duty_just_past_its_tolerance(tmp_path, bridge, miss):
    print(f"compare: half_bridge 0.21%, whole block's legs {bridge}, MISS expected: {miss}")
    report = block_report(tmp_path, duty=(0.21,), bridge=bridge)
    rows = compare.bridge_duty_row(report, compare.read_limits(LIMITS), CORNERS, "layout")
    assert len(rows) == 1
    row = rows[0]
    print(compare.format_table(rows))
    assert (row.corner, row.predicted, row.simulated) == ("ss_hot duty=0.1", 0.21, max(bridge))
    assert row.miss is miss
    assert row.limit == "<= 0.5"


@pytest.mark.parametrize("duty, bridge", [(None, (0.2, 0.23)), ((0.21,), None)])
def test_bridge_duty_without_a_run_prints_as_missing(tmp_path, duty, bridge):
    report = block_report(tmp_path, duty=duty, bridge=bridge)
    (report.parent / "spec" / compare.BRIDGE_DUTY_BENCH).mkdir(parents=True, exist_ok=True)
    row = compare.bridge_duty_row(report, compare.read_limits(LIMITS), CORNERS, "layout")[0]
    assert row.missing and not row.miss and row.mark == "MISSING"
    assert "missing" in compare.format_table([row])


def test_bridge_duty_without_its_bench_is_left_out(tmp_path, capsys):
    report = block_report(tmp_path, duty=(0.21,), bridge=None)
    assert compare.bridge_duty_row(report, compare.read_limits(LIMITS), CORNERS, "layout") == []
    assert "holds no bridge_duty runs" in capsys.readouterr().out


def test_bridge_duty_needs_its_corner(tmp_path):
    report = block_report(tmp_path)
    assert compare.bridge_duty_row(report, compare.read_limits(LIMITS), [("tt", "tt")], "layout") == []


def write_gds(folder, sizes):
    import klayout.db

    folder.mkdir(parents=True, exist_ok=True)
    for cell, (width, height) in sizes.items():
        layout = klayout.db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell)
        top.shapes(layout.layer(68, 20)).insert(klayout.db.DBox(-5, 0, width - 5, height))
        layout.write(str(folder / f"{cell}.gds"))
    return folder


GDS_SIZES = {"half_bridge": (100.0, 200.0), "rail_monitor": (30.0, 40.0)}


@pytest.mark.parametrize("factor, miss", [(1.201, True), (1.199, False), (0.799, True), (0.801, False)])
def test_area_just_past_twenty_percent(tmp_path, factor, miss):
    predicted = 2 * 100 * 200 + 30 * 40
    print(f"compare: area predicted {predicted} um2, simulated {predicted / factor:.1f}, MISS expected: {miss}")
    report = block_report(tmp_path / "signoff", area=predicted / factor)
    gds = write_gds(tmp_path / "gds", GDS_SIZES)
    row = compare.area_row(json.loads(report.read_text()), LIMITS, gds, "layout")[0]
    print(compare.format_table([row]))
    assert row.predicted == pytest.approx(predicted)
    assert row.miss is miss
    assert (row.limit, row.unit, row.basis) == ("<= 200000", "um2", "drawn boxes of 2 half_bridge and rail_monitor")


def test_area_missing_prints_as_missing(tmp_path):
    report = json.loads(block_report(tmp_path / "signoff").read_text())
    row = compare.area_row(report, LIMITS, write_gds(tmp_path / "gds", GDS_SIZES), "layout")[0]
    assert row.simulated is None and row.mark == "MISSING"
    report["figures"][compare.AREA_FIGURE] = 41200.0
    row = compare.area_row(report, LIMITS, tmp_path / "nogds", "layout")[0]
    assert row.predicted is None and row.mark == "MISSING"


def test_area_of_a_garbled_layout_fails(tmp_path):
    report = json.loads(block_report(tmp_path / "signoff", area=41200.0).read_text())
    gds = write_gds(tmp_path / "gds", {"half_bridge": (100.0, 200.0), "other": (30.0, 40.0)})
    (gds / "other.gds").rename(gds / "rail_monitor.gds")
    with pytest.raises(DesignError, match="holds no cell rail_monitor"):
        compare.area_row(report, LIMITS, gds, "layout")
    (gds / "rail_monitor.gds").write_text("not a layout")
    with pytest.raises(DesignError, match="cannot be read"):
        compare.area_row(report, LIMITS, gds, "layout")
    report["figures"][compare.AREA_FIGURE] = "large"
    with pytest.raises(compare.ReportError, match="hbridge.area_um2 is not a number"):
        compare.area_row(report, LIMITS, write_gds(tmp_path / "gds2", GDS_SIZES), "layout")


def test_row_with_a_fixed_tolerance():
    row = compare.Row("tt", "out_diff_mv@a", "sequence.out_diff_mv", 0.0, 0.0, "mV", None, 50.0, "layout", "",
                      50.0)
    assert row.difference == 0 and row.difference_pct is None and not row.miss
    cells = compare._cells(row)
    assert (cells["difference"], cells["difference_pct"], cells["tolerance"]) == ("+0", "", "50 mV")
    row = compare.Row("tt", "x", "b.x", 1.0, 0.0, "V", None, None)
    assert row.miss, "a relative difference from a zero simulation cannot be held to 20%"


FULL_GATE_DRIVE = {
    "dead_time_ns": {corner: {"rising": 3.8, "falling": 4.0} for corner, _ in CORNERS},
    "delay_ns": {corner: {"rising": 2.6, "falling": 2.9} for corner, _ in CORNERS},
    "duty_error_pct": {corner: {"0.1": 0.2, "0.5": 0.01, "0.9": -0.1} for corner, _ in CORNERS},
    "rail_monitor": MONITOR,
}


def block_project(tmp_path, skip=()):
    """A project folder whose sizing has a gate drive and whose report holds every bench of the block."""
    design = project(tmp_path)
    sizing_path = tmp_path / "data" / "sky130" / "sizing.json"
    sizing = json.loads(sizing_path.read_text())
    sizing["gate_drive"] = {"predicted": FULL_GATE_DRIVE}
    sizing_path.write_text(json.dumps(sizing))
    folder = tmp_path / "build" / "signoff" / "hbridge_sky130"
    values = (folder / "spec" / "values.csv").read_text().splitlines()
    for corner, _ in CORNERS:
        write_run(folder, "dead", corner, ["dead_time_ns = 3.9", "dead_time_ns = 4.1"],
                  ["dead_rise_ns = 3.9", "dead_fall_ns = 4.1"])
        for duty in ("0.1", "0.5", "0.9"):
            error = {"0.1": 0.21, "0.5": 0.012, "0.9": 0.11}[duty]
            write_run(folder, "duty", f"{corner}_duty_{duty}", [],
                      [f"duty_error_pct = {error}", "tpd_rise_ns = 2.7", "tpd_fall_ns = 3.0"])
            values.append(f"duty_error,{corner} duty={duty},{error},%,layout")
        for temp in (-40, 125):
            if ("monitor", corner, temp) not in skip:
                write_run(folder, "monitor", f"{corner}_temp_{temp}", [],
                          [f"{name} = {value}" for name, value in SIMULATED_MONITOR.items()])
        write_run(folder, "sequence", corner, [], [f"out_diff_mv = {value}" for value in SEQUENCE])
        values += [f"logic_rail_absent,{corner},{value:g},mV,layout" for value in SEQUENCE]
    write_run(folder, "bridge_duty", "ss_hot_duty_0.1", ["duty_error_pct = 0.22", "duty_error_pct = 0.2"])
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    report = json.loads((folder / "report.json").read_text())
    report["figures"][compare.AREA_FIGURE] = 45000.0
    (folder / "report.json").write_text(json.dumps(report))
    write_gds(tmp_path / "build" / "sky130" / "gds", GDS_SIZES)
    return design


def test_verb_with_the_whole_block(tmp_path, monkeypatch, capsys):
    print("compare: the verb with every bench of the block")
    block_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert main(["compare", "designs/sky130.toml"]) == 0
    out = capsys.readouterr().out
    print(out)
    csv = (tmp_path / "build" / "sky130" / "compare" / "predicted_vs_simulated.csv").read_text()
    rows = [line.split(",") for line in csv.splitlines()[1:]]
    predictions = [row[1] for row in rows]
    assert predictions.count("rail_monitor.trip_v") == 6
    assert predictions.count("out_diff_mv@d") == 3
    assert predictions.count("bridge_duty") == 1 and predictions.count("area_um2") == 1
    assert "MISSING" not in csv
    area = [row for row in rows if row[1] == "area_um2"][0]
    assert area[3:7] == ["hbridge.area_um2", "4.12e+04", "45000", "-3800"]


def test_verb_with_a_monitor_run_missing_fails(tmp_path, monkeypatch, capsys):
    print("compare: the verb with the monitor's ss_hot run at 125 C missing")
    block_project(tmp_path, skip={("monitor", "ss_hot", 125)})
    monkeypatch.chdir(tmp_path)
    assert main(["compare", "designs/sky130.toml"]) == 1
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert "3 rows lack a figure and are marked MISSING" in captured.err
    assert "monitor.monitor_trip_v at ss_hot temp=125" in captured.err
    csv = (tmp_path / "build" / "sky130" / "compare" / "predicted_vs_simulated.csv").read_text()
    assert csv.count("MISSING") == 3
    assert "ss_hot temp=125,rail_monitor.trip_v,monitor sizing,monitor.monitor_trip_v,1.2,missing," in csv


@pytest.mark.parametrize("printed", [[3.8, 0.001, 6.8, 1.1], [6.8, 0.001, 3.8, 1.1]])
def test_judged_value_is_the_worst_of_every_line(tmp_path, printed):
    print(f"compare: values.csv holds {printed} for one corner")
    sequence = {corner: printed for corner, _ in CORNERS}
    report = block_report(tmp_path, sequence=sequence)
    judged, netlist = compare._judged(report, json.loads(report.read_text()), "logic_rail_absent", "tt")
    assert (judged, netlist) == (6.8, "layout")
    least, _ = compare._judged(report, json.loads(report.read_text()), "logic_rail_absent", "tt", largest=False)
    assert least == 0.001
    rows = compare.sequence_rows(report, json.loads(report.read_text()), LIMITS, compare.read_limits(LIMITS),
                                 CORNERS, "layout")
    assert [row.simulated for row in rows if row.corner == "tt"] == printed
