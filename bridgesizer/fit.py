"""`bridgesizer fit KIT`: device constants from ngspice runs of the kit's models.

One deck per process corner and temperature covers all four devices: a DC
sweep (triode R*W, constant-current threshold, off leakage) and a transient
(gate charge, drain junction charge, FO4 inverter delay). The table goes to
data/KIT/device_fit.csv with a hash of the model files the decks load, and
`--check` re-simulates tt 27 C against it.
"""

import hashlib
import io
import math
import os
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from bridgesizer import spice
from bridgesizer.files import write_text
from bridgesizer.errors import BridgeError, DesignError, KitError, SimulationError
from bridgesizer.kits import get_kit

CORNERS = ("tt", "ss", "ff")
TEMPS_C = (-40, 27, 125)
LOGIC_RAIL_V = {"tt": 1.8, "ss": 1.62, "ff": 1.98}

W_UM = 10.0          # width of the device under test, one finger (nf = 1)
RW_WIDTHS_UM = (2.0, 50.0)  # R*W also at these one-finger widths (the models are binned in W)
VDS_TRIODE_V = 0.05  # |Vds| for R*W and for the threshold
ITH_A_PER_SQ = 100e-9  # threshold criterion: |Id| = 100 nA * W/L at |Vds| = 50 mV
# Source/drain diffusion as xschem's sky130 symbols write it for nf = 1:
# ad = as = 0.29 um * W, pd = ps = 2 * (W + 0.29 um).
DIFF_EXT_UM = 0.29
# Unit inverters for FO4 (Wn, Wp in um): about balanced on the R*W ratio.
FO4_UNIT_UM = {"hv": (1.0, 3.0), "lv": (1.0, 2.0)}
FO4_FANOUT = 4
SWEEP_STEPS = 2000   # gate sweep 0 to the rail in 2000 steps (1.65 mV for 3.3 V)
RAMP_S = 1e-9        # gate and drain ramps for the charge measurements

ROLES = ("nfet_hv", "pfet_hv", "nfet_lv", "pfet_lv")
KEY_COLUMNS = ["kit", "role", "model", "corner", "temp_c", "vdrive_v"]
FIGURE_COLUMNS = ["rw_ohm_um", "vth_v", "cg_ff_per_um", "qg_fc_per_um", "cd_ff_per_um",
                  "ioff_na_per_um", "fo4_delay_ps", "fo4_rise_ps", "fo4_fall_ps",
                  "l_um", "w_um"]
# written by the fit, optional when reading (hand-written sample tables lack them)
EXTRA_COLUMNS = [f"rw_w{w:g}_ohm_um" for w in RW_WIDTHS_UM]
REQUIRED_COLUMNS = KEY_COLUMNS + FIGURE_COLUMNS
COLUMNS = REQUIRED_COLUMNS + EXTRA_COLUMNS
NUMERIC_COLUMNS = ["temp_c", "vdrive_v"] + FIGURE_COLUMNS

CHECK_CORNER, CHECK_TEMP_C = "tt", 27
# --check tolerances (relative). The check runs the same deck as the fit, so
# on the same ngspice the figures agree exactly; the tolerance allows for
# another ngspice build. rw, vth and cg are what the sizing leans on.
CHECK_TOL = {"rw_ohm_um": 0.01, "vth_v": 0.01, "cg_ff_per_um": 0.01, "qg_fc_per_um": 0.01,
             "cd_ff_per_um": 0.02, "fo4_delay_ps": 0.02, "ioff_na_per_um": 0.05,
             **{f"rw_w{w:g}_ohm_um": 0.01 for w in RW_WIDTHS_UM}}

_HASH_LINE = re.compile(r"^#\s*model_hash\s*=\s*([0-9a-f]{64})\s*$")


# ---------------------------------------------------------------- the kit

@dataclass(frozen=True)
class Dut:
    """One device under test in a deck."""
    role: str
    model: str
    sign: int       # +1 nfet, -1 pfet: node voltages are sign * magnitude
    l_um: float
    oxide: str      # thick / thin
    key: str        # short name used in node and figure names

    @property
    def family(self):
        return "hv" if self.oxide == "thick" else "lv"


def duts(kit):
    out = []
    for role in ROLES:
        device = kit.devices[role]
        sign = 1 if device.polarity == "n" else -1
        key = ("n" if sign > 0 else "p") + ("hv" if device.oxide == "thick" else "lv")
        out.append(Dut(role, device.model, sign, device.l_min_um, device.oxide, key))
    return out


def drive_rail(kit, dut, corner):
    """The gate drive and drain rail of a device: PVDD for thick oxide, the
    corner's logic rail for thin oxide (which only ever sees the logic rail)."""
    return kit.pvdd if dut.oxide == "thick" else LOGIC_RAIL_V[corner]


def _diff(w_um):
    ad = DIFF_EXT_UM * w_um
    pd_ = 2 * (w_um + DIFF_EXT_UM)
    return f"ad={ad:g} as={ad:g} pd={pd_:g} ps={pd_:g}"


# ---------------------------------------------------------------- model hash

_DIRECTIVE = re.compile(r"^\s*\.(include|incl|inc|lib|endl)\b\s*(.*)$", re.IGNORECASE)


def _unquote(text):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] and text[0] in "\"'":
        return text[1:-1]
    return text


def _args(rest):
    try:
        return shlex.split(rest.split("$")[0], comments=False)
    except ValueError:
        return [_unquote(rest)]


def model_files(lib, sections):
    """Every file that `.lib lib SECTION` loads for the given sections: the
    library itself and all it reaches by .include and .lib calls, recursively."""
    lib = Path(os.path.normpath(os.path.abspath(lib)))
    files = set()
    seen = set()
    cache = {}

    def lines_of(path):
        if path not in cache:
            try:
                cache[path] = path.read_text(errors="replace").splitlines()
            except OSError as error:
                raise KitError(f"model file {path}: {error}") from None
            files.add(path)
        return cache[path]

    def resolve(base, name):
        name = os.path.expandvars(_unquote(name))
        path = Path(name) if os.path.isabs(name) else base.parent / name
        return Path(os.path.normpath(path))

    def walk(path, section):
        if (path, section) in seen:
            return
        seen.add((path, section))
        lines = lines_of(path)
        inside = section is None     # a whole file: top level only
        depth = 0                    # inside a section definition we skip
        found = section is None
        for line in lines:
            match = _DIRECTIVE.match(line)
            if not match:
                continue
            word, rest = match.group(1).lower(), match.group(2)
            args = _args(rest)
            if word == "endl":
                if section is not None and inside:
                    return
                depth = max(0, depth - 1)
                continue
            if word == "lib" and len(args) == 1:
                # a section definition
                if section is not None and not inside and args[0].lower() == section.lower():
                    inside, found = True, True
                elif section is None:
                    depth += 1
                continue
            if not inside or depth:
                continue
            if word == "lib" and len(args) >= 2:
                walk(resolve(path, args[0]), args[1])
            elif word in ("include", "incl", "inc") and args:
                walk(resolve(path, args[0]), None)
        if not found:
            raise KitError(f"model library {path}: no section '.lib {section}'")

    for section in sections:
        walk(lib, section)
    return sorted(files)


def model_hash(kit, sections=CORNERS):
    """sha256 over the model files the fit decks load, in sorted order of
    their paths relative to the kit's folder ($PDK_ROOT/<pdk>), each path and
    content in the hash, so the hash does not depend on where PDK_ROOT is."""
    root = kit.pdk_root
    return hash_files(model_files(kit.model_lib, sections), root)


def hash_files(files, root):
    rels = sorted((os.path.relpath(path, root).replace(os.sep, "/"), path) for path in files)
    digest = hashlib.sha256()
    for rel, path in rels:
        data = Path(path).read_bytes()
        digest.update(f"{rel}\n{len(data)}\n".encode())
        digest.update(data)
    return digest.hexdigest()


# ---------------------------------------------------------------- the deck

def deck(kit, corner, temp_c):
    """One deck: all four devices at one corner and temperature."""
    lib = kit.model_lib
    lines = [f"* bridgesizer fit {kit.name}: corner {corner}, {temp_c} C",
             f".lib \"{lib}\" {corner}",
             f".temp {temp_c}",
             "* gmin 1e-18 S: the default 1e-12 S puts a floor of 0.33 pA/um under ioff (1e-15: 0.3 fA/um)",
             ".option gmin=1e-18",
             f"* sweep: every gate follows sign * rail * v(s) / {SWEEP_STEPS} (integer steps end exactly)",
             "Vs s 0 0"]
    meas_dc, meas_tran, alters = [], [], []
    for dut in duts(kit):
        k, sg, rail = dut.key, dut.sign, drive_rail(kit, dut, corner)
        dev = f"{dut.model} w={W_UM:g} l={dut.l_um:g} nf=1 {_diff(W_UM)}"
        ith = ITH_A_PER_SQ * W_UM / dut.l_um
        # the current a voltage source reports flows into its + terminal, so
        # an nfet drain source shows -Id and a pfet one +|Id|
        lines += [
            f"* {dut.role}: {dut.model}, L = {dut.l_um} um, rail {rail} V",
            f"Eg_{k} g_{k} 0 s 0 {sg * rail / SWEEP_STEPS:.12g}",
            f"Vd_{k} d_{k} 0 {sg * VDS_TRIODE_V:g}",
            f"Xtri_{k} d_{k} g_{k} 0 0 {dev}",
            f"Vo_{k} o_{k} 0 {sg * rail:g}",
            f"Xoff_{k} o_{k} 0 0 0 {dev}",
            f"Vcg_{k} cg_{k} 0 pwl(0 0 100p 0 {100e-12 + RAMP_S:g} {sg * rail:g})",
            f"Xcg_{k} 0 cg_{k} 0 0 {dev}",
            f"Vcd_{k} cd_{k} 0 pwl(0 0 100p 0 {100e-12 + RAMP_S:g} {sg * rail:g})",
            f"Vcb_{k} cb_{k} 0 0",
            f"Xcd_{k} cd_{k} 0 0 cb_{k} {dev}",
        ]
        for w in RW_WIDTHS_UM:
            lines += [f"Vd{w:g}_{k} d{w:g}_{k} 0 {sg * VDS_TRIODE_V:g}",
                      f"Xtri{w:g}_{k} d{w:g}_{k} g_{k} 0 0 {dut.model} w={w:g} l={dut.l_um:g} "
                      f"nf=1 {_diff(w)}"]
            meas_dc.append(f"meas dc id{w:g}_{k} find i(Vd{w:g}_{k}) at={SWEEP_STEPS}")
        meas_dc += [
            f"meas dc id_{k} find i(Vd_{k}) at={SWEEP_STEPS}",
            f"meas dc vth_{k} find v(g_{k}) when i(Vd_{k})={-sg * ith:g}",
            f"meas dc ioff_{k} find i(Vo_{k}) at=0",
        ]
        t_end = 100e-12 + RAMP_S + 100e-12
        meas_tran += [
            f"meas tran qg_{k} integ i(Vcg_{k}) from=0 to={t_end:g}",
            f"meas tran qb_{k} integ i(Vcb_{k}) from=0 to={t_end:g}",
        ]
    # FO4 chains: input -> A (x1) -> B (x4, measured) -> C (x16) -> D (x64)
    for family in ("hv", "lv"):
        n = next(d for d in duts(kit) if d.family == family and d.sign > 0)
        p = next(d for d in duts(kit) if d.family == family and d.sign < 0)
        rail = drive_rail(kit, n, corner)
        wn, wp = FO4_UNIT_UM[family]
        lines += [
            f"* FO4 chain, {family}: Wn = {wn} um, Wp = {wp} um, rail {rail} V",
            # held at 0 V through the DC sweep (the chains cost iterations there
            # and at ff -40 C fail to converge point by point), set before tran
            f"Vdd_{family} vdd_{family} 0 0",
            f"Vin_{family} in_{family} 0 pulse(0 {rail:g} 200p 50p 50p 2n 5n)",
        ]
        stages = [("a", "in", "n1", 1), ("b", "n1", "n2", FO4_FANOUT),
                  ("c", "n2", "n3", FO4_FANOUT ** 2), ("d", "n3", "n4", FO4_FANOUT ** 3)]
        # m= on the instance of a kit subcircuit multiplies its device (checked
        # against parallel copies); it does not reach through a subcircuit of
        # our own, hence the flat inverters
        for stage, node_in, node_out, copies in stages:
            a, b, vdd = f"{node_in}_{family}", f"{node_out}_{family}", f"vdd_{family}"
            lines += [
                f"Xp{stage}_{family} {b} {a} {vdd} {vdd} {p.model} w={wp:g} l={p.l_um:g} nf=1 "
                f"{_diff(wp)} m={copies}",
                f"Xn{stage}_{family} {b} {a} 0 0 {n.model} w={wn:g} l={n.l_um:g} nf=1 "
                f"{_diff(wn)} m={copies}",
            ]
        half = rail / 2
        alters.append(f"alter Vdd_{family} dc = {rail:g}")
        meas_tran += [
            f"meas tran tr_{family} trig v(n1_{family}) val={half:g} fall=1 "
            f"targ v(n2_{family}) val={half:g} rise=1",
            f"meas tran tf_{family} trig v(n1_{family}) val={half:g} rise=1 "
            f"targ v(n2_{family}) val={half:g} fall=1",
        ]
    lines += [".control",
              f"dc Vs 0 {SWEEP_STEPS} 1", *meas_dc,
              *alters, "tran 0.5p 4.5n 0 2p", *meas_tran,
              "echo \"deck_done = 1\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def expected(kit):
    names = ["deck_done"]
    for dut in duts(kit):
        names += [f"{w}_{dut.key}" for w in ("id", "vth", "ioff", "qg", "qb")]
        names += [f"id{w:g}_{dut.key}" for w in RW_WIDTHS_UM]
    names += ["tr_hv", "tf_hv", "tr_lv", "tf_lv"]
    return names


def figures_to_rows(kit, corner, temp_c, figures, where="deck"):
    """Raw deck figures -> table rows (per um of width)."""
    rows = []

    def one(name):
        value = figures[name]
        if isinstance(value, list):
            raise SimulationError(f"{where}: figure {name} printed {len(value)} times")
        return value

    for dut in duts(kit):
        k, sg, rail = dut.key, dut.sign, drive_rail(kit, dut, corner)
        idrive = -sg * one(f"id_{k}")
        qg = -sg * one(f"qg_{k}")
        # the body source of the drain-ramp device sees the junction charge
        qb = sg * one(f"qb_{k}")
        ioff = -sg * one(f"ioff_{k}")
        tr, tf = one(f"tr_{dut.family}"), one(f"tf_{dut.family}")
        for name, value in (("triode drain current", idrive), ("gate charge", qg),
                            ("drain junction charge", qb), ("rise delay", tr), ("fall delay", tf)):
            if not value > 0:
                raise SimulationError(f"{where}: {dut.role} {name} is {value:g}, not positive")
        rw_w = {}
        for w in RW_WIDTHS_UM:
            i_w = -sg * one(f"id{w:g}_{k}")
            if not i_w > 0:
                raise SimulationError(f"{where}: {dut.role} triode current at W = {w:g} um "
                                      f"is {i_w:g}, not positive")
            rw_w[f"rw_w{w:g}_ohm_um"] = VDS_TRIODE_V / i_w * w
        rows.append({
            "kit": kit.name, "role": dut.role, "model": dut.model, "corner": corner,
            "temp_c": temp_c, "vdrive_v": rail,
            "rw_ohm_um": VDS_TRIODE_V / idrive * W_UM,
            "vth_v": abs(one(f"vth_{k}")),
            "cg_ff_per_um": qg / rail / W_UM * 1e15,
            "qg_fc_per_um": qg / W_UM * 1e15,
            "cd_ff_per_um": qb / rail / W_UM * 1e15,
            "ioff_na_per_um": ioff / W_UM * 1e9,
            "fo4_delay_ps": (tr + tf) / 2 * 1e12,
            "fo4_rise_ps": tr * 1e12,
            "fo4_fall_ps": tf * 1e12,
            "l_um": dut.l_um,
            "w_um": W_UM,
            **rw_w,
        })
    return rows


def simulate(kit, corner, temp_c, run_dir):
    """Run one deck; return (rows, ngspice seconds)."""
    name = f"{corner}_{'m' if temp_c < 0 else ''}{abs(temp_c)}c"
    figures = spice.run(deck(kit, corner, temp_c), run_dir, name, expect=expected(kit))
    return figures_to_rows(kit, corner, temp_c, figures, where=str(figures.deck)), figures.seconds


# ---------------------------------------------------------------- the table

def header(kit, hash_hex, extra=()):
    wn_hv, wp_hv = FO4_UNIT_UM["hv"]
    wn_lv, wp_lv = FO4_UNIT_UM["lv"]
    lines = [
        f"generated by `bridgesizer fit {kit.name}`; do not edit by hand, re-run the fit",
        f"models: {kit.pdk}/libs.tech/combined/sky130.lib.spice sections {', '.join(CORNERS)}; "
        f"ngspice with num_threads=1, ng_nomodcheck, ngbehavior=hsa",
        f"devices: W = {W_UM:g} um, nf = 1 (W is the total width over nf fingers), L = l_um; "
        f"ad = as = {DIFF_EXT_UM} um * W, pd = ps = 2 * (W + {DIFF_EXT_UM} um); all figures per um of W",
        f"vdrive_v: thick oxide PVDD = {kit.pvdd} V; thin oxide the corner's logic rail "
        f"(tt 1.8, ss 1.62, ff 1.98 V); voltages are magnitudes, body tied to source",
        f"rw_ohm_um: |Vds|/|Id| * W at |Vgs| = vdrive_v, |Vds| = {VDS_TRIODE_V * 1e3:g} mV",
        f"vth_v: constant current, |Vgs| where |Id| = {ITH_A_PER_SQ * 1e9:g} nA * W/L "
        f"at |Vds| = {VDS_TRIODE_V * 1e3:g} mV",
        "qg_fc_per_um: gate charge for |Vgs| swung 0 to vdrive_v with Vd = Vs = Vb; "
        "cg_ff_per_um = qg / vdrive_v",
        "cd_ff_per_um: drain-body junction charge / swing for |Vdb| 0 to vdrive_v at Vgs = 0 "
        "(junction only, no gate-drain overlap)",
        "ioff_na_per_um: |Id| at Vgs = 0, |Vds| = vdrive_v (channel plus drain junction leakage; "
        "gmin 1e-18 S, below which the figures no longer move)",
        f"rw_w{{W}}_ohm_um: R*W as rw_ohm_um for one finger of W = "
        f"{', '.join(f'{w:g}' for w in RW_WIDTHS_UM)} um (the models are binned in W, so R*W "
        f"moves a few % with finger width; for W over nf fingers read it at W/nf)",
        f"fo4_delay_ps: mean of rise and fall 50%-50% delay of a unit inverter driving "
        f"{FO4_FANOUT} copies of itself at vdrive_v (stage 2 of a x1/x4/x16/x64 chain); "
        f"unit thick oxide Wn = {wn_hv:g} um, Wp = {wp_hv:g} um; thin oxide Wn = {wn_lv:g} um, "
        f"Wp = {wp_lv:g} um; same inverter on the nfet and pfet rows",
        *extra,
        f"model_hash = {hash_hex}",
    ]
    return "".join(f"# {line}\n" for line in lines)


def write_table(path, kit, hash_hex, rows, extra=()):
    """Write to a temporary file beside path and move it into place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    frame = pd.DataFrame(rows, columns=COLUMNS)
    order = {r: i for i, r in enumerate(ROLES)}
    frame = frame.sort_values(["role", "corner", "temp_c"],
                              key=lambda s: s.map(order) if s.name == "role" else
                              (s.map({c: i for i, c in enumerate(CORNERS)}) if s.name == "corner" else s))
    body = frame.to_csv(index=False, float_format="%.6g", lineterminator="\n")
    write_text(path, header(kit, hash_hex, extra) + body)


def load_fit(path):
    """Read a device table: a DataFrame with attrs model_hash and path.

    Raises DesignError naming the file on a missing file, a missing hash
    line, a missing column, a row that does not parse or a value that is not
    a finite number."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"device table {path} does not exist; run `bridgesizer fit KIT`") from None
    except OSError as error:
        raise DesignError(f"device table {path}: {error}") from None
    hashes = [m.group(1) for m in map(_HASH_LINE.match, text.splitlines()) if m]
    if len(hashes) != 1:
        raise DesignError(f"device table {path}: needs exactly one '# model_hash = <sha256>' line, "
                          f"found {len(hashes)}")
    body = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("#"))
    try:
        frame = pd.read_csv(io.StringIO(body), dtype=str, keep_default_na=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, ValueError) as error:
        raise DesignError(f"device table {path}: does not parse as CSV: "
                          f"{str(error).strip()}") from None
    missing = [c for c in REQUIRED_COLUMNS if c not in frame.columns]
    if missing:
        raise DesignError(f"device table {path}: missing column(s) {', '.join(missing)}")
    if frame.empty:
        raise DesignError(f"device table {path}: no rows")
    for column in NUMERIC_COLUMNS + [c for c in EXTRA_COLUMNS if c in frame.columns]:
        values = pd.to_numeric(frame[column].str.strip(), errors="coerce")
        bad = frame.index[values.isna() | ~values.apply(lambda v: math.isfinite(v) if v == v else False)]
        if len(bad):
            row = int(bad[0])
            raise DesignError(f"device table {path}: row {row + 1}, column {column}: "
                              f"{frame.at[row, column]!r} is not a number")
        frame[column] = values
    for column in ("kit", "role", "model", "corner"):
        frame[column] = frame[column].str.strip()
        empty = frame.index[frame[column] == ""]
        if len(empty):
            raise DesignError(f"device table {path}: row {int(empty[0]) + 1}, column {column} is empty")
    unknown = sorted(set(frame["role"]) - set(ROLES))
    if unknown:
        raise DesignError(f"device table {path}: unknown role(s) {', '.join(unknown)}")
    dup = frame.duplicated(["kit", "role", "corner", "temp_c"])
    if dup.any():
        row = int(frame.index[dup][0])
        raise DesignError(f"device table {path}: row {row + 1} repeats a role, corner and temperature")
    frame.attrs["model_hash"] = hashes[0]
    frame.attrs["path"] = str(path)
    return frame


def lookup(table, role, corner, temp_c, column):
    """One figure of the table: the row of role, corner and temperature."""
    where = table.attrs.get("path", "device table")
    if column not in table.columns:
        raise DesignError(f"{where}: no column {column}")
    rows = table[(table["role"] == role) & (table["corner"] == corner)
                 & ((table["temp_c"] - float(temp_c)).abs() < 1e-9)]
    if len(rows) != 1:
        have = sorted({(r, c, int(t)) for r, c, t in
                       zip(table["role"], table["corner"], table["temp_c"]) if r == role})
        raise DesignError(f"{where}: {len(rows)} rows for {role} {corner} {temp_c} C "
                          f"(table has {have or 'no rows for that role'})")
    return float(rows.iloc[0][column])


# ---------------------------------------------------------------- the check

def compare(table, rows, tolerances=CHECK_TOL):
    """Simulated rows against the table. Returns a list of failure messages."""
    where = table.attrs.get("path", "device table")
    failures = []
    for row in rows:
        for column, tol in tolerances.items():
            try:
                have = lookup(table, row["role"], row["corner"], row["temp_c"], column)
            except DesignError as error:
                failures.append(str(error))
                break
            new = row[column]
            err = abs(new - have) / max(abs(have), 1e-30)
            if err > tol:
                failures.append(f"{where}: {row['role']} {row['corner']} {row['temp_c']} C "
                                f"{column}: table {have:.6g}, simulated {new:.6g} "
                                f"({err * 100:.2f}% > {tol * 100:g}%)")
    return failures


def check(kit, path, run_dir, simulate_fn=None, out=None):
    """`fit --check`: the table parses, its model hash is current, and one
    re-simulated point per device (tt 27 C) agrees with it."""
    out = out or sys.stdout
    table = load_fit(path)
    hash_now = model_hash(kit)
    if table.attrs["model_hash"] != hash_now:
        raise DesignError(
            f"device table {path}: stale model hash (table {table.attrs['model_hash'][:12]}..., "
            f"kit now {hash_now[:12]}...): the kit's models changed, so the fit must be redone "
            f"with `bridgesizer fit {kit.name}`")
    needed = [(role, c, t) for role in ROLES for c in CORNERS for t in TEMPS_C]
    for role, c, t in needed:
        lookup(table, role, c, t, "rw_ohm_um")     # raises on a missing row
    simulate_fn = simulate_fn or simulate
    rows, seconds = simulate_fn(kit, CHECK_CORNER, CHECK_TEMP_C, run_dir)
    failures = compare(table, rows)
    for row in rows:
        print(f"check {row['role']:8s} {CHECK_CORNER} {CHECK_TEMP_C} C: "
              f"rw {row['rw_ohm_um']:.1f} ohm um, vth {row['vth_v']:.4f} V, "
              f"cg {row['cg_ff_per_um']:.4f} fF/um", file=out)
    if failures:
        raise DesignError("fit check failed:\n  " + "\n  ".join(failures))
    print(f"fit check passed: {path} matches a re-simulation at {CHECK_CORNER} {CHECK_TEMP_C} C "
          f"({seconds:.1f} s of ngspice), model hash current", file=out)
    return 0


# ---------------------------------------------------------------- the verb

def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                              timeout=60, stdin=subprocess.DEVNULL).stdout
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    match = re.search(r"ngspice-(\S+)", text)
    return match.group(1) if match else "unknown"


def default_jobs():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def fit(kit, path, run_dir, jobs=0, out=None):
    """Run the 9 decks with a pool of `jobs` workers and write the table."""
    out = out or sys.stdout
    spice.require_tool("ngspice")
    hash_hex = model_hash(kit)
    jobs = jobs or default_jobs()
    points = [(c, t) for c in CORNERS for t in TEMPS_C]
    start = time.monotonic()
    rows, seconds, failures = [], 0.0, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, kit, c, t, run_dir): (c, t) for c, t in points}
        for future in as_completed(futures):
            c, t = futures[future]
            try:
                got, s = future.result()
            except BridgeError as error:
                failures.append(f"{c} {t} C: {error}")
                for other in futures:
                    other.cancel()
                continue
            rows += got
            seconds += s
            print(f"fit {kit.name} {c} {t:>4} C: {s:.1f} s", file=out)
    if failures:
        raise SimulationError("fit failed, table not written:\n  " + "\n  ".join(failures))
    wall = time.monotonic() - start
    extra = [f"run: {len(points)} decks, {jobs} workers, wall {wall:.0f} s, "
             f"{seconds / 60:.2f} core-minutes of ngspice, ngspice-{ngspice_version()}"]
    write_table(path, kit, hash_hex, rows, extra)
    print(f"wrote {path}: {len(rows)} rows; wall {wall:.1f} s, "
          f"{seconds / 60:.2f} core-minutes ({jobs} workers)", file=out)
    return wall, seconds


def main(args):
    kit = get_kit(args.kit)
    path = Path(args.out) if args.out else Path("data") / kit.name / "device_fit.csv"
    run_dir = Path("build") / "fit" / kit.name
    if args.jobs < 0:
        raise BridgeError(f"--jobs {args.jobs}: must be 0 (nproc) or more")
    if args.check:
        return check(kit, path, run_dir / "check")
    fit(kit, path, run_dir, jobs=args.jobs)
    return 0
