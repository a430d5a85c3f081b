"""Build step: inputs and partial views"""

import json
from pathlib import Path

import pytest

from bridgesizer import build
from bridgesizer.cli import main
from bridgesizer.errors import DesignError, KitError

ROOT = Path(__file__).resolve().parents[1]

SIZING = {
    "switch_leg": {
        side: {"model": f"sky130_fd_pr__{side}_g5v0d10v5", "l_um": 0.5, "finger_w_um": 5.0, "nf": 4, "instances": 2}
        for side in ("pfet", "nfet")
    }
}


@pytest.fixture
def design(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text('kit = "sky130"\n')
    return path


def write_sizing(tmp_path, sizing):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


def test_unknown_kit_is_refused(tmp_path):
    print("build: a design naming nokit")
    path = tmp_path / "design.toml"
    path.write_text('kit = "nokit"\n')
    with pytest.raises(KitError, match="nokit"):
        build.read_kit_name(path)


def test_missing_design_names_the_file(tmp_path):
    with pytest.raises(DesignError, match="absent.toml"):
        build.read_kit_name(tmp_path / "absent.toml")


def test_garbled_design_names_the_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("kit = [\n")
    with pytest.raises(DesignError, match="garbled.toml"):
        build.read_kit_name(path)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        build.read_sizing(tmp_path / "sizing.json")


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("{not json")
    with pytest.raises(DesignError, match="not valid JSON"):
        build.read_sizing(path)


def test_incomplete_sizing_names_the_key(tmp_path):
    sizing = json.loads(json.dumps(SIZING))
    del sizing["switch_leg"]["nfet"]["nf"]
    with pytest.raises(DesignError, match="switch_leg.nfet lacks or garbles 'nf'"):
        build.read_sizing(write_sizing(tmp_path, sizing))


def test_failed_view_leaves_no_partial_views(tmp_path, design, monkeypatch):
    print("build: a failing view leaves nothing behind")
    from bridgesizer import benches

    def broken(sizing, out_dir, source=None):
        out_dir.mkdir(parents=True)
        (out_dir / "ron.sp").write_text("half a deck")
        raise DesignError("stand-in failure")

    monkeypatch.setattr(benches, "write_benches", broken)
    out = tmp_path / "out"
    with pytest.raises(DesignError, match="stand-in failure"):
        build.build(design, write_sizing(tmp_path, SIZING), out, views=("benches",))
    assert not (out / "sky130").exists()
    assert not (out / "sky130.staging").exists()


def test_cli_reports_error_and_exit_code(tmp_path, capsys):
    path = tmp_path / "design.toml"
    path.write_text('kit = "nokit"\n')
    assert main(["build", str(path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_layout_view_writes_the_wiring_ledger(tmp_path, design, monkeypatch):
    print("build: the layout view and its ledger")
    monkeypatch.chdir(tmp_path)
    # The gate drive's buses need the committed switches, so the whole committed sizing is built
    sizing = json.loads((ROOT / "data" / "sky130" / "sizing.json").read_text())
    final = build.build(design.relative_to(tmp_path), write_sizing(tmp_path, sizing).relative_to(tmp_path),
                        tmp_path / "out", views=("layout",))
    ledger = json.loads((final / "wiring" / "switch_leg.json").read_text())
    print(f"build: {ledger['generated_by']}, path {ledger['path_ohm']} ohm")
    assert ledger["generated_by"] == "bridgesizer build design.toml"
    assert ledger["path_ohm"] > 0
    assert (final / "gds" / "switch_leg.gds").is_file()
    assert (final / "gds" / "half_bridge.gds").is_file()
    assert not (tmp_path / "out" / "sky130.staging").exists()


def test_schematic_view_netlists_every_signed_off_cell(tmp_path, design, monkeypatch):
    print("build: the schematic view of the committed sizing")
    monkeypatch.chdir(tmp_path)
    sizing = tmp_path / "build" / "sky130" / "sizing.json"
    sizing.parent.mkdir(parents=True)
    sizing.write_text((ROOT / "data" / "sky130" / "sizing.json").read_text())
    final = build.build(design.relative_to(tmp_path), sizing.relative_to(tmp_path), tmp_path / "out",
                        views=("schematic",))
    cells = sorted(path.name for path in (final / "cells").iterdir())
    print(f"build: {', '.join(cells)}")
    assert cells == sorted(f"{cell}.spice" for cell in (*build.NETLISTED, "switch_leg"))
    for name in cells:
        assert (final / "cells" / name).read_text() == (ROOT / "cells" / "sky130" / name).read_text(), name
    for path in sorted((ROOT / "xschem" / "sky130").iterdir()):
        assert (final / "xschem" / path.name).read_text() == path.read_text(), path.name
    assert sorted(path.name for path in (final / "xschem").iterdir()) == sorted(
        path.name for path in (ROOT / "xschem" / "sky130").iterdir())


def test_schematic_view_without_gate_drive_leaves_nothing(tmp_path, design):
    with pytest.raises(DesignError, match="no gate_drive section"):
        build.build(design, write_sizing(tmp_path, SIZING), tmp_path / "out", views=("schematic",))
    assert not (tmp_path / "out" / "sky130").exists()
    assert not (tmp_path / "out" / "sky130.staging").exists()
