"""The device fit: model hash, table reader, check, and two model-loading runs
(the committed table's --check and an independent second simulation)."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bridgesizer import fit
from bridgesizer.cli import main as cli
from bridgesizer.errors import DesignError, SimulationError
from bridgesizer.kits import SKY130

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLE = ROOT / "data" / "sky130" / "device_fit.csv"


# ---------------------------------------------------------------- model hash

def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def _tiny_pdk(root):
    """A library with sections, nested includes and a .lib call."""
    _write(root / "libs.tech/combined/lib.spice",
           "* lib\n.lib tt\n.include \"a/one.spice\"\n.lib other.spice sec\n.endl tt\n"
           ".lib ss\n.include a/slow.spice\n.endl ss\n")
    _write(root / "libs.tech/combined/a/one.spice", "* one\n.inc ../../../libs.ref/two.spice\n")
    _write(root / "libs.ref/two.spice", "* two\n.model x nmos\n")
    _write(root / "libs.tech/combined/a/slow.spice", "* slow\n")
    _write(root / "libs.tech/combined/other.spice",
           "* other\n.lib sec\n.include b.spice\n.endl sec\n.lib unused\n.include nothere.spice\n.endl\n")
    _write(root / "libs.tech/combined/b.spice", "* b\n")
    _write(root / "libs.tech/combined/not_loaded.spice", "* never\n")
    return root / "libs.tech/combined/lib.spice"


def test_model_files_follow_includes_and_lib_calls(tmp_path):
    lib = _tiny_pdk(tmp_path / "pdk")
    rel = lambda files: sorted(os.path.relpath(f, tmp_path / "pdk") for f in files)
    assert rel(fit.model_files(lib, ["tt"])) == [
        "libs.ref/two.spice", "libs.tech/combined/a/one.spice", "libs.tech/combined/b.spice",
        "libs.tech/combined/lib.spice", "libs.tech/combined/other.spice"]
    assert "libs.tech/combined/a/slow.spice" in rel(fit.model_files(lib, ["tt", "ss"]))


def test_model_files_missing_section_or_file(tmp_path):
    from bridgesizer.errors import KitError
    lib = _tiny_pdk(tmp_path / "pdk")
    with pytest.raises(KitError, match="no section '.lib ff'"):
        fit.model_files(lib, ["ff"])
    (tmp_path / "pdk/libs.ref/two.spice").unlink()
    with pytest.raises(KitError, match="two.spice"):
        fit.model_files(lib, ["tt"])


def test_hash_changes_with_a_file_and_not_with_the_location(tmp_path):
    root = tmp_path / "pdk"
    lib = _tiny_pdk(root)
    before = fit.hash_files(fit.model_files(lib, ["tt"]), root)
    moved = tmp_path / "elsewhere" / "pdk"
    shutil.copytree(root, moved)
    assert fit.hash_files(fit.model_files(moved / "libs.tech/combined/lib.spice", ["tt"]), moved) == before
    (root / "libs.tech/combined/not_loaded.spice").write_text("* changed, but never loaded\n")
    assert fit.hash_files(fit.model_files(lib, ["tt"]), root) == before
    (root / "libs.ref/two.spice").write_text("* two\n.model x nmos vth0=0.5\n")
    assert fit.hash_files(fit.model_files(lib, ["tt"]), root) != before


def test_real_kit_hash_covers_the_fet_models():
    files = [os.path.relpath(f, SKY130.pdk_root) for f in fit.model_files(SKY130.model_lib, fit.CORNERS)]
    assert "libs.tech/combined/continuous/models_fet.spice" in files
    for corner in fit.CORNERS:
        assert f"libs.tech/combined/continuous/parameters_fet_{corner}.spice" in files
    assert re.fullmatch(r"[0-9a-f]{64}", fit.model_hash(SKY130))


# ---------------------------------------------------------------- load_fit

def test_load_good_table():
    table = fit.load_fit(CASES / "fit_good.csv")
    assert len(table) == 4 and re.fullmatch(r"[0-9a-f]{64}", table.attrs["model_hash"])
    assert fit.lookup(table, "nfet_hv", "tt", 27, "rw_ohm_um") == pytest.approx(2155.7, rel=1e-3)
    assert table["rw_ohm_um"].dtype.kind == "f"


@pytest.mark.parametrize("case, message", [
    ("fit_garbled_row.csv", "does not parse"),
    ("fit_short_row.csv", "row 2, column"),
    ("fit_bad_number.csv", r"row 3, column rw_ohm_um: '78x4.678' is not a number"),
    ("fit_missing_column.csv", "missing column.*vth_v"),
    ("fit_no_hash.csv", "model_hash"),
])
def test_load_bad_tables_fail_naming_the_file(case, message):
    with pytest.raises(DesignError, match=message) as error:
        fit.load_fit(CASES / case)
    assert case in str(error.value)


def test_load_missing_file(tmp_path):
    with pytest.raises(DesignError, match=r"absent\.csv does not exist"):
        fit.load_fit(tmp_path / "absent.csv")


def test_lookup_missing_row_and_column():
    table = fit.load_fit(CASES / "fit_good.csv")
    with pytest.raises(DesignError, match="0 rows for nfet_hv ss 27"):
        fit.lookup(table, "nfet_hv", "ss", 27, "rw_ohm_um")
    with pytest.raises(DesignError, match="no column"):
        fit.lookup(table, "nfet_hv", "tt", 27, "nothing")


# ---------------------------------------------------------------- the check (no ngspice)

@pytest.fixture
def current_table(tmp_path):
    """The committed figures rewritten with the kit's current model hash."""
    rows = fit.load_fit(TABLE).to_dict("records")
    path = tmp_path / "device_fit.csv"
    fit.write_table(path, SKY130, fit.model_hash(SKY130), rows)
    return path, rows


def _fake_simulation(rows, scale=None):
    """A stand-in for the tt 27 C deck: the table's own rows, optionally scaled."""
    def simulate(kit, corner, temp_c, run_dir):
        got = [dict(r) for r in rows if r["corner"] == corner and r["temp_c"] == temp_c]
        for row in got:
            for column, factor in (scale or {}).items():
                row[column] *= factor
        return got, 0.0
    return simulate


def test_write_table_round_trip(current_table):
    path, rows = current_table
    table = fit.load_fit(path)
    assert len(table) == 36 and list(table.columns) == fit.COLUMNS
    text = path.read_text()
    assert text.startswith("# generated by `bridgesizer fit sky130`")
    assert "100 nA * W/L" in text
    assert not list(path.parent.glob("*.tmp"))


def test_check_passes_on_its_own_figures(current_table, tmp_path, capsys):
    path, rows = current_table
    assert fit.check(SKY130, path, tmp_path, simulate_fn=_fake_simulation(rows)) == 0
    assert "fit check passed" in capsys.readouterr().out


@pytest.mark.parametrize("column", ["rw_ohm_um", "vth_v", "cg_ff_per_um"])
def test_check_tolerance_edges(current_table, tmp_path, column):
    path, rows = current_table
    tol = fit.CHECK_TOL[column]
    inside = _fake_simulation(rows, {column: 1 + 0.98 * tol})
    assert fit.check(SKY130, path, tmp_path, simulate_fn=inside) == 0
    past = _fake_simulation(rows, {column: 1 + 1.02 * tol})
    with pytest.raises(DesignError, match=rf"(?s)fit check failed:.*{column}: table"):
        fit.check(SKY130, path, tmp_path, simulate_fn=past)
    below = _fake_simulation(rows, {column: 1 - 1.02 * tol})
    with pytest.raises(DesignError, match=column):
        fit.check(SKY130, path, tmp_path, simulate_fn=below)


def test_check_stale_hash_fails_before_simulating(current_table, tmp_path):
    path, rows = current_table
    text = path.read_text()
    path.write_text(re.sub(r"model_hash = [0-9a-f]{64}", "model_hash = " + "ab" * 32, text))

    def never(*args):
        raise AssertionError("simulated despite a stale hash")
    with pytest.raises(DesignError, match="stale model hash.*fit must be redone"):
        fit.check(SKY130, path, tmp_path, simulate_fn=never)


def test_check_missing_row_fails(current_table, tmp_path):
    path, rows = current_table
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(l for l in lines if not l.startswith("sky130,pfet_lv,sky130_fd_pr__pfet_01v8,ss,125,")))
    with pytest.raises(DesignError, match="0 rows for pfet_lv ss 125"):
        fit.check(SKY130, path, tmp_path, simulate_fn=_fake_simulation(rows))


@pytest.mark.parametrize("case", ["fit_garbled_row.csv", "fit_missing_column.csv", "absent.csv"])
def test_check_verb_fails_on_bad_tables(case, capsys):
    assert cli(["fit", "sky130", "--check", "--out", str(CASES / case)]) == 2
    assert case in capsys.readouterr().err


def test_fit_writes_nothing_when_a_deck_fails(tmp_path, monkeypatch):
    rows = fit.load_fit(TABLE).to_dict("records")
    ok = _fake_simulation(rows)

    def one_fails(kit, corner, temp_c, run_dir):
        if (corner, temp_c) == ("ss", 125):
            raise SimulationError("ss_125c.sp: ngspice exited with 1")
        return ok(kit, corner, temp_c, run_dir)
    monkeypatch.setattr(fit, "simulate", one_fails)
    out = tmp_path / "device_fit.csv"
    with pytest.raises(SimulationError, match="(?s)table not written.*ss 125 C"):
        fit.fit(SKY130, out, tmp_path / "run", jobs=2)
    assert not out.exists() and not list(tmp_path.glob("*.tmp"))

    monkeypatch.setattr(fit, "simulate", ok)
    fit.fit(SKY130, out, tmp_path / "run", jobs=2)
    assert len(fit.load_fit(out)) == 36


def test_deck_covers_the_four_devices():
    text = fit.deck(SKY130, "ss", 125)
    assert f'.lib "{SKY130.model_lib}" ss' in text and ".temp 125" in text
    for device in SKY130.devices.values():
        assert device.model in text
    # thin oxide at the ss logic rail, thick at PVDD
    assert "Vo_nlv o_nlv 0 1.62" in text and "Vo_phv o_phv 0 -3.3" in text
    assert set(fit.expected(SKY130)) <= set(re.findall(r"meas \w+ (\w+)", text)) | {"deck_done"}


# ---------------------------------------------------------------- the committed table

def test_committed_table_parses_and_is_complete():
    table = fit.load_fit(TABLE)
    assert len(table) == 36
    for role in fit.ROLES:
        for corner in fit.CORNERS:
            for temp in fit.TEMPS_C:
                fit.lookup(table, role, corner, temp, "rw_ohm_um")


def test_committed_table_matches_the_plan_rw():
    """The plan's ngspice R*W (Vgs 3.3 V, Vds 50 mV, W 10 um) within 0.5 %."""
    table = fit.load_fit(TABLE)
    for role, plan in (("nfet_hv", {("tt", 27): 2156, ("ss", 125): 3021, ("ff", -40): 1670}),
                       ("pfet_hv", {("tt", 27): 6882, ("ss", 125): 9072, ("ff", -40): 5331})):
        for (corner, temp), value in plan.items():
            assert fit.lookup(table, role, corner, temp, "rw_ohm_um") == pytest.approx(value, rel=5e-3)


def _toxe(model):
    """The oxide thickness of a model's bins in the kit's models_fet.spice."""
    text = (SKY130.model_dir / "continuous/models_fet.spice").read_text()
    values = set(re.findall(rf"(?ms)^\.model {model}\.\d+ .*?toxe = ([0-9.Ee+-]+)", text))
    assert len(values) == 1, values
    return float(values.pop())


@pytest.mark.parametrize("role, model", [("nfet_hv", "nhv_model"), ("pfet_hv", "phv_model"),
                                         ("nfet_lv", "nshort_model"), ("pfet_lv", "pshort_model")])
def test_gate_charge_against_cox_l(role, model):
    """Hand check: the swept-gate capacitance is Cox * L within -35 % / +45 %:
    the channel is shorter than drawn (lint) and depleted below threshold,
    the overlaps and fringe add. A factor of 2 either way fails."""
    cox_ff_per_um2 = 3.9 * 8.854e-12 / _toxe(model) * 1e3   # F/m2 -> fF/um2
    table = fit.load_fit(TABLE)
    l_um = SKY130.devices[role].l_min_um
    cg = fit.lookup(table, role, "tt", 27, "cg_ff_per_um")
    assert 0.65 < cg / (cox_ff_per_um2 * l_um) < 1.45
    assert fit.lookup(table, role, "tt", 27, "qg_fc_per_um") == pytest.approx(
        cg * fit.lookup(table, role, "tt", 27, "vdrive_v"), rel=1e-4)


# ---------------------------------------------------------------- model-loading runs (slow)

def test_check_verb_on_the_committed_table(capsys):
    """CI's `bridgesizer fit sky130 --check`: one deck, tt 27 C."""
    assert cli(["fit", "sky130", "--check", "--out", str(TABLE)]) == 0
    assert "fit check passed" in capsys.readouterr().out


SECOND = """\
* second simulation, written apart from the fit's deck: a plain .op
.lib "{lib}" tt
.temp 27
Vg g 0 3.3
Vd d 0 0.05
X10 d10 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
Vm10 d d10 0
X2 d2 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
Vm2 d d2 0
X50 d50 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5
Vm50 d d50 0
* 100 um over 10 fingers: with ngbehavior=hsa, W is the total width
Xf df g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10
Vmf d df 0
.op
.control
run
print i(vm10) i(vm2) i(vm50) i(vmf)
.endc
.end
"""


def test_second_simulation_of_rw(tmp_path):
    """R*W of nfet_g5v0d10v5 at tt 27 C from a separate .op run with its own
    ngspice call and parser, against the fitted table, within 1 %."""
    (tmp_path / "second.sp").write_text(SECOND.format(lib=SKY130.model_lib))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    proc = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    current = {m.group(1): abs(float(m.group(2))) for m in
               re.finditer(r"^i\((vm\w+)\)\s*=\s*(\S+)", proc.stdout, re.M)}
    assert set(current) == {"vm10", "vm2", "vm50", "vmf"}, proc.stdout
    table = fit.load_fit(TABLE)
    rw = lambda name, w: 0.05 / current[name] * w
    assert rw("vm10", 10) == pytest.approx(fit.lookup(table, "nfet_hv", "tt", 27, "rw_ohm_um"), rel=0.01)
    assert rw("vm2", 2) == pytest.approx(fit.lookup(table, "nfet_hv", "tt", 27, "rw_w2_ohm_um"), rel=0.01)
    assert rw("vm50", 50) == pytest.approx(fit.lookup(table, "nfet_hv", "tt", 27, "rw_w50_ohm_um"), rel=0.01)
    # ten 10 um fingers conduct ten times one 10 um device: W is total, not per finger
    assert rw("vmf", 100) == pytest.approx(rw("vm10", 10), rel=0.01)
    # and R*W is within a few % of W = 10 um from 2 to 50 um (the models are binned in W)
    assert rw("vm2", 2) == pytest.approx(rw("vm10", 10), rel=0.05)
    assert rw("vm50", 50) == pytest.approx(rw("vm10", 10), rel=0.05)
