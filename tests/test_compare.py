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
    sizing = json.loads((CASES / "compare_sizing.json").read_text())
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
    rows, elsewhere = compare.compare(DESIGN, report, CASES / "compare_sizing.json")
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
    sizing = write_sizing(tmp_path, ron_low_extracted_ohm={"ff_cold": 0.2444 * factor})
    rows, _ = compare.compare(DESIGN, report, sizing)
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
    rows = rows_by_key(compare.compare(DESIGN, report, CASES / "compare_sizing.json")[0])
    assert rows[("ss_hot", "path_res_extracted_ohm")].simulated == 0.95
    assert rows[("ss_hot", "ron_high_extracted_ohm")].simulated == 0.475


def test_worst_of_a_lower_bound_is_the_least():
    assert compare.worst([80.2, 79.9], largest=False) == 79.9
    assert compare.worst([79.9, 80.2], largest=False) == 79.9
    assert compare.worst([79.9, 80.2]) == 80.2
    assert compare.worst(1.0) == 1.0


def test_missing_report_fails(tmp_path):
    with pytest.raises(compare.ReportError, match="absent/report.json does not exist"):
        compare.compare(DESIGN, tmp_path / "absent" / "report.json", CASES / "compare_sizing.json")


def test_garbled_report_fails(tmp_path):
    report = write_report(tmp_path / "signoff", report='{"checks": {"spec": ')
    with pytest.raises(compare.ReportError, match="is not valid JSON"):
        compare.compare(DESIGN, report, CASES / "compare_sizing.json")


def test_report_without_spec_section_fails(tmp_path):
    report = write_report(tmp_path / "signoff", report=json.dumps({"verdict": "FAIL", "checks": {"lvs": {}}}))
    with pytest.raises(compare.ReportError, match="has no spec section"):
        compare.compare(DESIGN, report, CASES / "compare_sizing.json")


def test_figure_missing_from_a_run_fails(tmp_path):
    runs = json.loads(json.dumps(RUNS))
    del runs["tt"]["ron_low_ohm"]
    report = write_report(tmp_path / "signoff", runs)
    with pytest.raises(SimulationError, match="figure ron_low_ohm missing"):
        compare.compare(DESIGN, report, CASES / "compare_sizing.json")


def test_corner_without_a_run_fails(tmp_path):
    runs = {corner: RUNS[corner] for corner in ("tt", "ss_hot")}
    report = write_report(tmp_path / "signoff", runs)
    with pytest.raises(compare.ReportError, match="bench ron has no run at corner ff_cold"):
        compare.compare(DESIGN, report, CASES / "compare_sizing.json")


def test_row_without_a_judged_value_fails(tmp_path):
    report = write_report(tmp_path / "signoff", values={"tt": 0.784, "ss_hot": 1.012})
    with pytest.raises(compare.ReportError, match="no value of spec row path_resistance at corner ff_cold"):
        compare.compare(DESIGN, report, CASES / "compare_sizing.json")


def test_row_in_error_fails(tmp_path):
    text = json.loads((CASES / "compare_report.json").read_text())
    text["checks"]["spec"]["items"][0].update(status="error", text="3 of 3 runs gave no value")
    report = write_report(tmp_path / "signoff", report=json.dumps(text))
    with pytest.raises(compare.ReportError, match="path_resistance has no value: 3 of 3 runs"):
        compare.compare(DESIGN, report, CASES / "compare_sizing.json")


def test_log_disagreeing_with_the_judged_value_fails(tmp_path):
    report = write_report(tmp_path / "signoff", values={"tt": 0.784, "ss_hot": 1.2, "ff_cold": 0.6484})
    with pytest.raises(compare.ReportError, match="is 1.2, but the run log's worst ron.path_res_ohm is 1.012"):
        compare.compare(DESIGN, report, CASES / "compare_sizing.json")


def test_sizing_without_predictions_fails(tmp_path):
    report = write_report(tmp_path / "signoff")
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"switch_leg": {}}))
    with pytest.raises(DesignError, match="has no predicted section"):
        compare.compare(DESIGN, report, sizing)
    sizing.write_text("{garbled")
    with pytest.raises(DesignError, match="is not valid JSON"):
        compare.compare(DESIGN, report, sizing)


def test_prediction_no_bench_prints_fails(tmp_path):
    report = write_report(tmp_path / "signoff")
    sizing = json.loads((CASES / "compare_sizing.json").read_text())
    sizing["predicted"]["efficiency_pct"] = {"tt": 93.0}
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(DesignError, match="no bench prints the predicted figure efficiency_pct"):
        compare.compare(DESIGN, report, path)


def project(tmp_path, runs=RUNS, **predicted):
    """A project folder with the default paths of the compare verb."""
    (tmp_path / "designs").mkdir()
    design = tmp_path / "designs" / "sky130.toml"
    design.write_text(f'kit = "sky130"\nlimits = "{REPO / "signoff" / "hbridge_sky130.limits.toml"}"\n')
    (tmp_path / "data" / "sky130").mkdir(parents=True)
    shutil.copy(write_sizing(tmp_path, **predicted), tmp_path / "data" / "sky130" / "sizing.json")
    write_report(tmp_path / "build" / "signoff" / "hbridge_sky130", runs)
    return design


def test_verb_prints_a_miss_and_succeeds(tmp_path, monkeypatch, capsys):
    print("compare: the verb with one MISS")
    project(tmp_path, path_res_extracted_ohm={"tt": 0.784 * 1.25})
    monkeypatch.chdir(tmp_path)
    assert main(["compare", "designs/sky130.toml"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "1 marked MISS" in out
    csv = (tmp_path / "build" / "sky130" / "compare" / "predicted_vs_simulated.csv").read_text()
    assert csv.splitlines()[0] == ("corner,prediction,figure,predicted,simulated,difference_pct,limit,margin,"
                                   "unit,netlist,mark")
    assert "tt,path_res_extracted_ohm,ron.path_res_ohm,0.98,0.784,+25.0,<= 1.5,+0.716,ohm,layout,MISS" in csv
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
        compare.compare(DESIGN, report, CASES / "compare_sizing.json")


def test_sizing_with_no_layout_prediction_fails(tmp_path):
    print("compare: a sizing that predicts only the schematic")
    report = write_report(tmp_path / "signoff")
    sizing = json.loads((CASES / "compare_sizing.json").read_text())
    for name in ("path_res_extracted_ohm", "ron_high_extracted_ohm", "ron_low_extracted_ohm", "path_res_wired_ohm"):
        del sizing["predicted"][name]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(compare.DesignError, match="layout netlist"):
        compare.compare(DESIGN, report, path)
