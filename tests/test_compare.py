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
    assert csv.splitlines()[0] == ("corner,prediction,basis,figure,predicted,simulated,difference_pct,limit,"
                                   "margin,unit,netlist,mark")
    assert ("tt,path_res_extracted_ohm,drawn wiring,ron.path_res_ohm,0.98,0.784,+25.0,<= 1.5,+0.716,ohm,layout,"
            "MISS") in csv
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
