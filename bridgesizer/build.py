"""Views of the stage from a committed sizing"""

import shutil
from pathlib import Path

from bridgesizer.errors import DesignError
from bridgesizer.files import read_json, read_toml, shown
from bridgesizer.kits import get_kit
from bridgesizer.schematic import switch_sizes

VIEWS = ("schematic", "benches", "layout")

# Cells that sign-off checks on their own, besides switch_leg
NETLISTED = ("hbridge", "half_bridge", "level_shifter", "rail_monitor")


def read_kit_name(design_path: Path) -> str:
    design = read_toml(design_path, "design file")
    if "kit" not in design:
        raise DesignError(f"design file {design_path} names no kit")
    return get_kit(design["kit"]).name


def read_sizing(path: Path) -> dict:
    sizing = read_json(path, "sizing", "; run `bridgesizer size` first")
    switch_sizes(sizing, f"sizing {path}")
    return sizing


def build(design_path: Path, sizing_path: Path, out_root: Path, views=VIEWS) -> Path:
    kit = read_kit_name(design_path)
    sizing = read_sizing(sizing_path)
    final = out_root / kit
    staging = out_root / f"{kit}.staging"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    try:
        if "schematic" in views:
            from bridgesizer import schematic

            print(f"build: schematic and netlist of switch_leg ({kit})", flush=True)
            schematic.write_switch_leg(sizing, staging / "xschem", source=str(sizing_path))
            schematic.netlist(staging / "xschem" / "switch_leg.sch", staging / "cells")

            print(f"build: schematics of the gate drive and netlists of {', '.join(NETLISTED)} ({kit})", flush=True)
            written = schematic.write_gate_drive(sizing, staging / "xschem", source=str(sizing_path))
            for cell in NETLISTED:
                schematic.netlist(written[f"{cell}.sch"], staging / "cells")
        if "benches" in views:
            from bridgesizer import benches

            print(f"build: benches ({kit})", flush=True)
            benches.write_benches(sizing, staging / "benches", source=str(sizing_path))
        if "layout" in views:
            from bridgesizer.layout import switch_leg

            print(f"build: layout of switch_leg and its wiring ledger ({kit})", flush=True)
            switch_leg.build_switch_leg(sizing, staging / "gds", out_root / f"{kit}.work",
                                        source=str(sizing_path),
                                        ledger_path=staging / "wiring" / "switch_leg.json",
                                        generated_by=f"bridgesizer build {shown(design_path)}")

            from bridgesizer.layout import half_bridge

            print(f"build: layout of half_bridge ({kit})", flush=True)
            half_bridge.build_half_bridge(sizing, staging / "gds", out_root / f"{kit}.work" / "half_bridge",
                                          source=str(sizing_path))

            from bridgesizer.layout import hbridge

            print(f"build: layout of hbridge, level_shifter and rail_monitor ({kit})", flush=True)
            hbridge.build_hbridge(sizing, staging / "gds", out_root / f"{kit}.work" / "hbridge",
                                  source=str(sizing_path))
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise

    # Move each finished view into place only after every requested view was written
    final.mkdir(parents=True, exist_ok=True)
    for view in sorted(staging.iterdir()):
        target = final / view.name
        shutil.rmtree(target, ignore_errors=True)
        view.rename(target)
    staging.rmdir()
    print(f"build: views in {final}", flush=True)
    return final


def main(args) -> int:
    design_path = Path(args.design)
    kit = read_kit_name(design_path)
    sizing_path = Path(args.sizing) if args.sizing else Path("data") / kit / "sizing.json"
    views = tuple(args.only) if args.only else VIEWS
    build(design_path, sizing_path, Path(args.out), views)
    return 0
