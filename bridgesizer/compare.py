"""Predicted against simulated figures"""

import csv
import io
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from bridgesizer import spice
from bridgesizer.benches import FIGURES
from bridgesizer.files import read_json, read_toml, write_text
from bridgesizer.errors import BridgeError, DesignError, KitError
from bridgesizer.kits import get_kit

MISS_PCT = 20.0
COLUMNS = ("corner", "prediction", "basis", "figure", "predicted", "simulated", "difference", "difference_pct",
           "tolerance", "limit", "margin", "unit", "netlist", "mark")

# The extracted rows: the sizing's device prediction plus the drawn wiring of one side or the path
DRAWN = {
    "path_res_extracted_ohm": ("path_res_ohm", "path"),
    "ron_high_extracted_ohm": ("ron_high_ohm", "high"),
    "ron_low_extracted_ohm": ("ron_low_ohm", "low"),
}
BASIS = {
    "path_res_extracted_ohm": "drawn wiring",
    "ron_high_extracted_ohm": "drawn wiring",
    "ron_low_extracted_ohm": "drawn wiring",
    "path_res_ohm": "device fit",
    "ron_high_ohm": "device fit",
    "ron_low_ohm": "device fit",
    "path_res_wired_ohm": "wiring allowance",
}
LEDGER_SWITCH_KEYS = ("instances", "nf", "finger_w_um", "l_um")


class ReportError(BridgeError):
    """signoff's report is missing, garbled or lacks a figure."""


class LedgerError(DesignError):
    """The wiring ledger is missing, garbled or drawn for other switches."""


# Each prediction's bench figure and the netlist it predicts. A prediction
# not named here is held against the figure of its own name on the layout.
HELD_AGAINST = {
    "path_res_extracted_ohm": ("path_res_ohm", "layout"),
    "ron_high_extracted_ohm": ("ron_high_ohm", "layout"),
    "ron_low_extracted_ohm": ("ron_low_ohm", "layout"),
    "path_res_ohm": ("path_res_ohm", "schematic"),
    "ron_high_ohm": ("ron_high_ohm", "schematic"),
    "ron_low_ohm": ("ron_low_ohm", "schematic"),
    "path_res_wired_ohm": ("path_res_ohm", "wire corner"),
}


# Gate-drive predictions: sizing key, edge and the bench figure it predicts. The delays
# are predicted at 50% duty, so they are held against the duty run at 0.5.
GATE_DRIVE = {
    ("dead_time_ns", "rising"): ("dead_rise_ns", None),
    ("dead_time_ns", "falling"): ("dead_fall_ns", None),
    ("delay_ns", "rising"): ("tpd_rise_ns", "0.5"),
    ("delay_ns", "falling"): ("tpd_fall_ns", "0.5"),
}
# Limits shown beside a per-edge figure: those of the row over every edge
SHOWN_LIMITS = {"dead_rise_ns": "dead.dead_time_ns", "dead_fall_ns": "dead.dead_time_ns"}
AT = "@"

# Whole-block rows. Each holds its figure to a fixed tolerance in the figure's own unit,
# because a relative one means little for a 0 mV prediction or a window some 0.3 V wide.
MONITOR_BENCH = "monitor"
MONITOR_POINTS = {"trip_v": "monitor_trip_v", "release_v": "monitor_release_v",
                  "shifter_lowest_v": "shifter_lowest_v"}
MONITOR_TOLERANCE_V = 0.05
SEQUENCE_BENCH = "sequence"
SEQUENCE_FIGURE = "out_diff_mv"
SEQUENCE_CASES = ("a", "b", "c", "d")
SEQUENCE_TOLERANCE_MV = 50.0
BRIDGE_DUTY_BENCH = "bridge_duty"
BRIDGE_DUTY_AT = ("ss_hot", "0.1")
BRIDGE_DUTY_TOLERANCE_PCT = 0.05
AREA_FIGURE = "hbridge.area_um2"
AREA_CELLS = {"half_bridge": 2, "rail_monitor": 1}
BASIS.update({
    "rail_monitor": "monitor sizing",
    SEQUENCE_FIGURE: "both low sides on",
    BRIDGE_DUTY_BENCH: "half_bridge duty run",
    AREA_FIGURE: "drawn boxes of 2 half_bridge and rail_monitor",
})


def held_against(prediction):
    name = prediction.split(AT, 1)[0]
    return HELD_AGAINST.get(name, (name, "layout"))


def duty_of(prediction):
    """The duty of the run that a prediction is held against, or None for the bench's only run."""
    for (_, _), (name, duty) in GATE_DRIVE.items():
        if prediction == name:
            return duty
    return prediction.split(AT, 1)[1] if AT in prediction else None


def run_folder(corner, duty):
    return corner if duty is None else f"{corner}_duty_{duty}"


def gate_drive_predictions(sizing, sizing_path):
    """The gate drive's predictions, flattened: figure (with @duty where it has one) -> corner -> value."""
    section = sizing.get("gate_drive") if isinstance(sizing, dict) else None
    predicted = section.get("predicted") if isinstance(section, dict) else None
    if not isinstance(predicted, dict):
        raise DesignError(f"sizing {sizing_path} has no gate_drive.predicted section")
    rows = {}
    try:
        for (key, edge), (name, _) in GATE_DRIVE.items():
            rows[name] = {corner: edges[edge] for corner, edges in predicted[key].items()}
        for corner, duties in predicted["duty_error_pct"].items():
            for duty, value in duties.items():
                # the bench prints the error's size, the sizing its sign as well
                rows.setdefault(f"duty_error_pct{AT}{float(duty):g}", {})[corner] = abs(value)
    except (KeyError, TypeError, AttributeError) as error:
        raise DesignError(f"sizing {sizing_path}: gate_drive.predicted lacks or garbles {error}") from None
    for name, corners in rows.items():
        for corner, value in corners.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"sizing {sizing_path}: gate_drive prediction {name} at {corner} is not a "
                                  f"number: {value!r}")
    return rows


def report_netlist(report_path):
    """The netlist signoff simulated, as spec/values.csv names it."""
    table = Path(report_path).parent / "spec" / "values.csv"
    try:
        lines = list(csv.DictReader(io.StringIO(table.read_text())))
    except FileNotFoundError:
        raise ReportError(f"report {report_path}: {table} does not exist") from None
    names = {line.get("netlist") for line in lines}
    if len(names) != 1 or not next(iter(names)):
        raise ReportError(f"{table}: expected one netlist name, found {sorted(map(str, names))}")
    return names.pop()


@dataclass(frozen=True)
class Row:
    """One prediction against one figure. A missing value is None; a row with an absolute
    tolerance (in its own unit) is held to it in place of MISS_PCT."""

    corner: str
    prediction: str
    figure: str
    predicted: float | None
    simulated: float | None
    unit: str
    low: float | None
    high: float | None
    netlist: str = ""
    basis: str = ""
    tolerance: float | None = None

    @property
    def missing(self):
        return self.predicted is None or self.simulated is None

    @property
    def difference(self):
        return None if self.missing else self.predicted - self.simulated

    @property
    def difference_pct(self):
        if self.missing or self.simulated == 0:
            return None
        return (self.predicted - self.simulated) / abs(self.simulated) * 100

    @property
    def miss(self):
        if self.missing:
            return False
        if self.tolerance is not None:
            return abs(self.difference) > self.tolerance
        return self.difference_pct is None or abs(self.difference_pct) > MISS_PCT

    @property
    def mark(self):
        return "MISSING" if self.missing else "MISS" if self.miss else ""

    @property
    def tolerance_text(self):
        return f"{MISS_PCT:g}%" if self.tolerance is None else f"{self.tolerance:g} {self.unit}"

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        return ""

    @property
    def margin(self):
        if self.simulated is None:
            return None
        margins = []
        if self.high is not None:
            margins.append(self.high - self.simulated)
        if self.low is not None:
            margins.append(self.simulated - self.low)
        return min(margins) if margins else None


def read_design(path):
    """The kit name and the limits file of a design."""
    path = Path(path)
    design = read_toml(path, "design file")
    for key in ("kit", "limits"):
        if not isinstance(design.get(key), str):
            raise DesignError(f"design file {path} names no {key}")
    try:
        kit = get_kit(design["kit"]).name
    except KitError as error:
        raise KitError(f"{path}: {error}") from None
    return kit, Path(os.path.normpath(path.parent / design["limits"]))


def read_limits(path):
    """The specification's rows by figure (bench.name): row name, min, max, unit."""
    rows = read_toml(path, "limits file").get("spec")
    if not isinstance(rows, list):
        raise DesignError(f"limits file {path} has no [[spec]] rows")
    limits = {}
    for row in rows:
        if row.get("stretch") or row.get("samples") or "figure" not in row:
            continue
        limits[row["figure"]] = {"row": row.get("name", row["figure"]), "min": row.get("min"),
                                 "max": row.get("max"), "unit": row.get("unit", "")}
    return limits


def read_predictions(path):
    """The sizing's predictions: figure -> corner -> value."""
    path = Path(path)
    sizing = read_json(path, "sizing", "; run `bridgesizer size` first")
    predicted = sizing.get("predicted") if isinstance(sizing, dict) else None
    if not isinstance(predicted, dict) or not predicted:
        raise DesignError(f"sizing {path} has no predicted section")
    for figure, corners in predicted.items():
        if not isinstance(corners, dict) or not corners:
            raise DesignError(f"sizing {path}: predicted.{figure} holds no corners")
        for corner, value in corners.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"sizing {path}: predicted.{figure}.{corner} is not a number: {value!r}")
    return predicted


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_ledger(path, kit, sizing_path):
    """The drawn wiring of each side and of the path, in ohms, from the ledger of the build step."""
    path = Path(path)
    hint = "; run `bridgesizer build` and copy build/KIT/wiring/switch_leg.json into place"
    try:
        ledger = read_json(path, "wiring ledger", hint)
    except DesignError as error:
        raise LedgerError(str(error)) from None
    if not isinstance(ledger, dict) or ledger.get("cell") != "switch_leg":
        raise LedgerError(f"wiring ledger {path} is garbled: it is not the ledger of switch_leg")
    if ledger.get("kit") != kit:
        raise LedgerError(f"wiring ledger {path} is of kit {ledger.get('kit')!r}, the design is {kit}")

    # Hold every figure and every sum
    elements = ledger.get("elements")
    sides = ledger.get("sides")
    if not isinstance(elements, list) or not elements or not isinstance(sides, dict):
        raise LedgerError(f"wiring ledger {path} is garbled: no elements or no sides")
    wiring = {}
    for side in ("high", "low"):
        entry = sides.get(side)
        total = entry.get("ohm") if isinstance(entry, dict) else None
        if not _number(total) or total < 0:
            raise LedgerError(f"wiring ledger {path} is garbled: sides.{side}.ohm is {total!r}")
        parts = [item.get("ohm") if isinstance(item, dict) else None
                 for item in elements if not isinstance(item, dict) or item.get("side") == side]
        if not parts or not all(_number(part) and part >= 0 for part in parts):
            raise LedgerError(f"wiring ledger {path} is garbled: an element of the {side} side has no "
                              "figure in ohms")
        if not math.isclose(sum(parts), total, rel_tol=1e-4, abs_tol=1e-6):
            raise LedgerError(f"wiring ledger {path} is garbled: the {side} side's elements add up to "
                              f"{sum(parts):.6g} ohm, not its total {total:.6g}")
        wiring[side] = float(total)
    if any(not isinstance(item, dict) or item.get("side") not in ("high", "low") for item in elements):
        raise LedgerError(f"wiring ledger {path} is garbled: an element names no side high or low")
    path_ohm = ledger.get("path_ohm")
    if not _number(path_ohm) or not math.isclose(path_ohm, wiring["high"] + wiring["low"],
                                                  rel_tol=1e-4, abs_tol=1e-6):
        raise LedgerError(f"wiring ledger {path} is garbled: path_ohm is {path_ohm!r}, not the sum of "
                          "both sides")
    wiring["path"] = float(path_ohm)

    # The ledger must be of the switches that the sizing holds
    sizing = read_json(sizing_path, "sizing")
    drawn = ledger.get("switches")
    sized = sizing.get("switch_leg") if isinstance(sizing, dict) else None
    for device in ("pfet", "nfet"):
        want = sized.get(device) if isinstance(sized, dict) else None
        have = drawn.get(device) if isinstance(drawn, dict) else None
        if not isinstance(want, dict) or not isinstance(have, dict):
            raise LedgerError(f"wiring ledger {path} or sizing {sizing_path} has no switch_leg.{device}")
        for key in LEDGER_SWITCH_KEYS:
            if want.get(key) != have.get(key):
                raise LedgerError(f"wiring ledger {path} was drawn with {device} {key} = {have.get(key)!r}, "
                                  f"the sizing {sizing_path} holds {want.get(key)!r}; rebuild the layout")
    return wiring


def drawn_predictions(predicted, wiring, sizing_path):
    """The extracted rows, each device prediction plus its drawn wiring, ahead of the sizing's own rows."""
    rows = {}
    for name, (device, part) in DRAWN.items():
        if device not in predicted:
            raise DesignError(f"sizing {sizing_path} has no predicted.{device} to add the drawn wiring to")
        rows[name] = {corner: value + wiring[part] for corner, value in predicted[device].items()}
    rows.update({name: values for name, values in predicted.items() if name not in DRAWN})
    return rows


def read_report(path):
    """signoff's report.json, checked for its spec section."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"report {path} does not exist; run `signoff run` first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"report {path} is not valid JSON: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ReportError(f"report {path} has no spec section; run `signoff run` with the spec group")
    return report


def _judged(report_path, report, row, corner, duty=None, largest=True):
    """The worst value signoff judged for a row at a corner (and duty), from spec/values.csv, where a
    run that prints a figure several times gives a line for each."""
    for item in report["checks"]["spec"]["items"]:
        if item.get("name") == row and item.get("status") == "error":
            raise ReportError(f"report {report_path}: spec row {row} has no value: {item.get('text', '')}")
    table = Path(report_path).parent / "spec" / "values.csv"
    try:
        lines = list(csv.DictReader(io.StringIO(table.read_text())))
    except FileNotFoundError:
        raise ReportError(f"report {report_path}: {table} does not exist") from None
    where = f"corner {corner}" if duty is None else f"{corner} duty={duty}"
    found = []
    for line in lines:
        if line.get("row") == row and line.get("where") == (corner if duty is None else where):
            try:
                found.append((float(line["value"]), line.get("netlist", "")))
            except (TypeError, ValueError):
                raise ReportError(f"{table}: row {row} at {corner} is not a number: {line['value']!r}") from None
    if not found:
        raise ReportError(f"{table}: no value of spec row {row} at {where}")
    return worst([value for value, _ in found], largest), found[0][1]


def worst(values, largest=True):
    """The worst of the values a run printed under one name."""
    values = values if isinstance(values, list) else [values]
    return max(values) if largest else min(values)


def simulated(report_path, bench, corner, names):
    """Every value the bench printed in one run folder, by figure name, from its run log and
    the log of its post script."""
    folder = Path(report_path).parent / "spec" / bench / corner
    log = folder / "run.log"
    try:
        output = log.read_text(errors="replace")
    except FileNotFoundError:
        raise ReportError(f"report {report_path}: bench {bench} has no run at corner {corner} ({log})") from None
    post = folder / "post.log"
    if post.is_file():
        output += "\n" + post.read_text(errors="replace")
    return spice.parse(output, expect=names, deck=folder / "run.sp", log=log)


# Whole-block rows

def read_corners(path):
    """Name and process of every corner of a limits file."""
    corners = read_toml(path, "limits file").get("corner")
    if not isinstance(corners, list) or not corners:
        raise DesignError(f"limits file {path} has no [[corner]]")
    found = []
    for corner in corners:
        if not isinstance(corner, dict) or not all(isinstance(corner.get(key), str) for key in ("name", "process")):
            raise DesignError(f"limits file {path}: a [[corner]] lacks its name or process")
        found.append((corner["name"], corner["process"]))
    return found


def read_row(path, figure):
    """The row of a figure in a limits file, stretch rows included, as (min, max, unit); open if none."""
    for row in read_toml(path, "limits file").get("spec", []):
        if isinstance(row, dict) and row.get("figure") == figure and not row.get("samples"):
            return row.get("min"), row.get("max"), row.get("unit", "")
    return None, None, ""


def printed(report_path, bench, folders, names):
    """The figures of the first run folder of a bench that exists, with None for a missing figure,
    or None if no folder holds a run. A figure that is printed garbled fails."""
    for folder in folders:
        if not (Path(report_path).parent / "spec" / bench / folder / "run.log").is_file():
            continue
        try:
            found = simulated(report_path, bench, folder, names)
        except BridgeError as error:
            if "missing from the output" not in str(error):
                raise
            found = simulated(report_path, bench, folder, ())
        return {name: found.get(name.lower()) for name in names}
    return None


def single(values, figure, where):
    if values is None or not isinstance(values, list):
        return values
    raise ReportError(f"{figure} at {where} is printed {len(values)} times, not once")


def monitor_predictions(sizing, sizing_path):
    """The monitor's predicted points by process and temperature end, from gate_drive.predicted.rail_monitor."""
    try:
        table = sizing["gate_drive"]["predicted"]["rail_monitor"]
        ends = {}
        for key, points in table.items():
            process, temp = key.rsplit("_", 1)
            if not temp.endswith("c"):
                raise ValueError(key)
            ends[process, float(temp[:-1])] = {name: points[name] for name in MONITOR_POINTS}
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise DesignError(f"sizing {sizing_path}: gate_drive.predicted.rail_monitor lacks or garbles "
                          f"{error}") from None
    for (process, temp), points in ends.items():
        for name, value in points.items():
            if not _number(value):
                raise DesignError(f"sizing {sizing_path}: rail_monitor prediction {name} at {process} {temp:g} C "
                                  f"is not a number: {value!r}")
    if not ends:
        raise DesignError(f"sizing {sizing_path}: gate_drive.predicted.rail_monitor holds no temperature end")
    return ends


def monitor_rows(report_path, sizing, sizing_path, corners, netlist):
    """Trip, release and the shifter's lowest rail at each corner and temperature end."""
    ends = monitor_predictions(sizing, sizing_path)
    rows = []
    for corner, process in corners:
        temps = sorted(temp for end_process, temp in ends if end_process == process)
        if not temps:
            raise DesignError(f"sizing {sizing_path}: gate_drive.predicted.rail_monitor has no end of process "
                              f"{process} (corner {corner})")
        for temp in temps:
            where = f"{corner} temp={temp:g}"
            figures = printed(report_path, MONITOR_BENCH, [f"{corner}_temp_{temp:g}", f"{corner}_temp_{temp!r}"],
                              list(MONITOR_POINTS.values())) or {}
            for key, figure in MONITOR_POINTS.items():
                value = single(figures.get(figure), f"{MONITOR_BENCH}.{figure}", where)
                rows.append(Row(where, f"rail_monitor.{key}", f"{MONITOR_BENCH}.{figure}",
                                float(ends[process, temp][key]), value, "V", None, None, netlist,
                                BASIS["rail_monitor"], MONITOR_TOLERANCE_V))
    return rows


def sequence_rows(report_path, report, limits_path, limits, corners, netlist):
    """DC across the load in each case of the sequence bench, predicted 0 mV with both low sides on."""
    limit = limits.get(f"{SEQUENCE_BENCH}.{SEQUENCE_FIGURE}", {})
    rows = []
    for corner, _ in corners:
        figures = printed(report_path, SEQUENCE_BENCH, [corner], [SEQUENCE_FIGURE]) or {}
        values = figures.get(SEQUENCE_FIGURE)
        if values is not None:
            values = values if isinstance(values, list) else [values]
            if len(values) != len(SEQUENCE_CASES):
                raise ReportError(f"report {report_path}: {SEQUENCE_BENCH} at {corner} printed {len(values)} "
                                  f"values of {SEQUENCE_FIGURE}, not one for each of the cases "
                                  f"{', '.join(SEQUENCE_CASES)}")
            if limit:
                judged, _ = _judged(report_path, report, limit["row"], corner)
                if not math.isclose(judged, max(values), rel_tol=1e-4, abs_tol=1e-9):
                    raise ReportError(f"report {report_path}: spec row {limit['row']} at {corner} is {judged:g}, "
                                      f"but the run log's worst {SEQUENCE_BENCH}.{SEQUENCE_FIGURE} is "
                                      f"{max(values):g}")
        for index, case in enumerate(SEQUENCE_CASES):
            rows.append(Row(corner, f"{SEQUENCE_FIGURE}{AT}{case}", f"{SEQUENCE_BENCH}.{SEQUENCE_FIGURE}", 0.0,
                            None if values is None else values[index], limit.get("unit") or "mV",
                            limit.get("min"), limit.get("max"), netlist, BASIS[SEQUENCE_FIGURE],
                            SEQUENCE_TOLERANCE_MV))
    return rows


def bridge_duty_row(report_path, limits, corners, netlist):
    """The whole block's worse leg against the half_bridge duty run at the same corner and duty."""
    corner, duty = BRIDGE_DUTY_AT
    if corner not in [name for name, _ in corners]:
        return []
    folder = run_folder(corner, duty)
    figure = "duty_error_pct"
    if not (Path(report_path).parent / "spec" / BRIDGE_DUTY_BENCH).is_dir():
        print(f"compare: the report holds no {BRIDGE_DUTY_BENCH} runs, so the whole block's duty error at "
              f"{corner} duty={duty} is not held against the half_bridge run")
        return []
    alone = printed(report_path, "duty", [folder], [figure]) or {}
    whole = printed(report_path, BRIDGE_DUTY_BENCH, [folder], [figure]) or {}
    values = [None if found.get(figure) is None else worst(found[figure]) for found in (alone, whole)]
    limit = limits.get(f"duty.{figure}", {})
    return [Row(f"{corner} duty={duty}", BRIDGE_DUTY_BENCH, f"{BRIDGE_DUTY_BENCH}.{figure}", values[0], values[1],
                limit.get("unit") or "%", limit.get("min"), limit.get("max"), netlist, BASIS[BRIDGE_DUTY_BENCH],
                BRIDGE_DUTY_TOLERANCE_PCT)]


def drawn_area(gds_dir):
    """The sum of the drawn bounding boxes of the block's subcells, in um2, or None if a layout is missing."""
    import klayout.db

    total = 0.0
    for cell, count in AREA_CELLS.items():
        path = Path(gds_dir) / f"{cell}.gds"
        if not path.is_file():
            print(f"compare: no layout {path}, so the area has no prediction")
            return None
        layout = klayout.db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise DesignError(f"layout {path} cannot be read: {error}") from None
        top = layout.cell(cell)
        if top is None:
            raise DesignError(f"layout {path} holds no cell {cell}")
        box = top.dbbox()
        if box.empty():
            raise DesignError(f"layout {path}: cell {cell} is empty")
        total += count * box.width() * box.height()
    return total


def area_row(report, limits_path, gds_dir, netlist):
    figures = report.get("figures") if isinstance(report.get("figures"), dict) else {}
    value = figures.get(AREA_FIGURE)
    if value is not None and not _number(value):
        raise ReportError(f"report figure {AREA_FIGURE} is not a number: {value!r}")
    low, high, unit = read_row(limits_path, AREA_FIGURE)
    return [Row("layout", "area_um2", AREA_FIGURE, drawn_area(gds_dir), value, unit or "um2", low, high, netlist,
                BASIS[AREA_FIGURE])]


def block_rows(report_path, report, sizing, sizing_path, limits_path, limits, gds_dir, netlist):
    """The rail monitor, sequence, whole-block duty and area rows."""
    corners = read_corners(limits_path)
    rows = monitor_rows(report_path, sizing, sizing_path, corners, netlist)
    rows += sequence_rows(report_path, report, limits_path, limits, corners, netlist)
    rows += bridge_duty_row(report_path, limits, corners, netlist)
    elsewhere = {}
    if netlist == "layout":
        rows += area_row(report, limits_path, gds_dir, netlist)
    else:
        elsewhere["area_um2"] = "layout"
    return rows, elsewhere


def compare(design_path, report_path=None, sizing_path=None, wiring_path=None, gds_dir=None):
    """The rows of the table, corner by corner, and the predictions of other netlists."""
    kit, limits_path = read_design(design_path)
    report_path = Path(report_path) if report_path else Path("build/signoff") / f"hbridge_{kit}" / "report.json"
    sizing_path = Path(sizing_path) if sizing_path else Path("data") / kit / "sizing.json"
    wiring_path = Path(wiring_path) if wiring_path else Path("data") / kit / "switch_leg_wiring.json"
    limits = read_limits(limits_path)
    predicted = read_predictions(sizing_path)

    # Signoff extracts at typical sheet values with no temperature coefficient,
    # so the same drawn wiring is added at every corner
    wiring = read_ledger(wiring_path, kit, sizing_path)
    print(f"compare: drawn wiring from {wiring_path}: high side {wiring['high']:.4f}, low side "
          f"{wiring['low']:.4f}, path {wiring['path']:.4f} ohm")
    predicted = drawn_predictions(predicted, wiring, sizing_path)
    sizing = read_json(sizing_path, "sizing")
    block = isinstance(sizing, dict) and "gate_drive" in sizing
    if block:
        predicted.update(gate_drive_predictions(sizing, sizing_path))
    else:
        print(f"compare: sizing {sizing_path} has no gate_drive section, so the table holds no gate-drive or "
              "whole-block rows")
    report = read_report(report_path)

    bench_of = {name: bench for bench, names in FIGURES.items() for name in names}
    for name in predicted:
        if held_against(name)[0] not in bench_of:
            raise DesignError(f"sizing {sizing_path}: no bench prints the predicted figure {name}")

    # Hold only the predictions of the netlist that signoff simulated
    netlist_name = report_netlist(report_path)
    elsewhere = {name: held_against(name)[1] for name in predicted if held_against(name)[1] != netlist_name}
    predicted = {name: values for name, values in predicted.items() if name not in elsewhere}
    if not predicted:
        raise DesignError(f"sizing {sizing_path}: no prediction is of the {netlist_name} netlist")

    corners = []
    for values in predicted.values():
        corners += [corner for corner in values if corner not in corners]

    rows = []
    for corner in corners:
        printed = {}
        found = []
        netlist = ""
        for prediction, values in predicted.items():
            if corner not in values:
                raise DesignError(f"sizing {sizing_path}: predicted.{prediction} has no corner {corner}")
            name = held_against(prediction)[0]
            bench = bench_of[name]
            duty = duty_of(prediction)
            folder = run_folder(corner, duty)
            if (bench, folder) not in printed:
                printed[bench, folder] = simulated(report_path, bench, folder, FIGURES[bench])
            limit = limits.get(f"{bench}.{name}", {})
            largest = not (limit.get("min") is not None and limit.get("max") is None)
            value = worst(printed[bench, folder][name], largest)

            # hold the run log to the value signoff judged
            if limit:
                judged, netlist = _judged(report_path, report, limit["row"], corner, duty, largest)
                if not math.isclose(judged, value, rel_tol=1e-4, abs_tol=1e-9):
                    raise ReportError(
                        f"report {report_path}: spec row {limit['row']} at {corner} is {judged:g}, "
                        f"but the run log's worst {bench}.{name} is {value:g}")
            if value == 0:
                raise ReportError(f"report {report_path}: {bench}.{name} at {corner} is zero")
            if not limit and name in SHOWN_LIMITS:
                limit = limits.get(SHOWN_LIMITS[name], {})
            found.append((prediction, f"{bench}.{name}", float(values[corner]), value, limit))

        # name the netlist that signoff simulated at this corner
        for prediction, figure, expected, value, limit in found:
            rows.append(Row(corner, prediction, figure, expected, value, limit.get("unit") or _unit(figure),
                            limit.get("min"), limit.get("max"), netlist, BASIS.get(prediction, "sizing")))

    # Put the rows of a specified figure first, each over every corner
    order = list(predicted)
    rows.sort(key=lambda row: (row.low is None and row.high is None, order.index(row.prediction),
                               corners.index(row.corner)))
    if block:
        gds_dir = Path(gds_dir) if gds_dir else Path("build") / kit / "gds"
        extra, other = block_rows(report_path, report, sizing, sizing_path, limits_path, limits, gds_dir,
                                  netlist_name)
        rows += extra
        elsewhere.update(other)
    return rows, elsewhere


def _unit(name):
    return name.rsplit("_", 1)[-1] if "_" in name else ""


def _cells(row):
    margin, difference, percent = row.margin, row.difference, row.difference_pct
    return {
        "corner": row.corner,
        "prediction": row.prediction,
        "basis": row.basis,
        "figure": row.figure,
        "predicted": "missing" if row.predicted is None else f"{row.predicted:.4g}",
        "simulated": "missing" if row.simulated is None else f"{row.simulated:.6g}",
        "difference": "" if difference is None else f"{difference:+.4g}",
        "difference_pct": "" if percent is None or row.tolerance is not None else f"{percent:+.1f}",
        "tolerance": row.tolerance_text,
        "limit": row.limit,
        "margin": "" if margin is None else f"{margin:+.4g}",
        "unit": row.unit,
        "netlist": row.netlist,
        "mark": row.mark,
    }


def format_table(rows):
    cells = [_cells(row) for row in rows]
    widths = {name: max([len(name)] + [len(cell[name]) for cell in cells]) for name in COLUMNS}
    lines = ["  ".join(name.ljust(widths[name]) for name in COLUMNS).rstrip()]
    for cell in cells:
        lines.append("  ".join(cell[name].ljust(widths[name]) for name in COLUMNS).rstrip())
    return "\n".join(lines)


def _markdown(rows, command):
    lines = [f"Made by `{command}`. A row is marked MISS where the prediction lies more than "
             f"{MISS_PCT:g}% from the simulation, or further than the fixed tolerance that the row gives in "
             "its own unit, and MISSING where the report or the layout lacks its figure. The basis says what "
             "the prediction rests on: the wiring drawn in the layout, the kit's wiring allowance, the devices "
             "alone (device fit), or the sizing, run or drawing named.", "",
             "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for row in rows:
        cell = _cells(row)
        lines.append("| " + " | ".join(cell[name] for name in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def write_table(rows, out_dir, command="bridgesizer compare"):
    """Write the table as CSV and Markdown into out_dir; returns both paths."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow(_cells(row))
    texts = {"predicted_vs_simulated.csv": buffer.getvalue(),
             "predicted_vs_simulated.md": _markdown(rows, command)}
    return [write_text(out_dir / name, text) for name, text in texts.items()]


def main(args):
    kit, _ = read_design(args.design)
    wiring_path = getattr(args, "wiring", None)
    rows, elsewhere = compare(args.design, args.report, getattr(args, "sizing", None), wiring_path,
                              getattr(args, "gds", None))
    print(format_table(rows))
    for name, netlist in elsewhere.items():
        print(f"compare: {name} predicts the {netlist} netlist, which this report does not hold")
    misses = sum(row.miss for row in rows)
    missing = [row for row in rows if row.missing]
    command = f"bridgesizer compare {args.design}" + (f" --report {args.report}" if args.report else "")
    paths = write_table(rows, Path(getattr(args, "out", None) or "build") / kit / "compare", command)
    print(f"compare: {len(rows)} rows, {misses} marked MISS (over {MISS_PCT:g}% from the simulation, or past "
          "the row's own tolerance)")
    print(f"compare: table in {paths[0]} and {paths[1]}")
    if missing:
        print(f"compare: {len(missing)} rows lack a figure and are marked MISSING: "
              + ", ".join(sorted({f"{row.figure} at {row.corner}" for row in missing})), file=sys.stderr)
        return 1
    return 0
