"""Process kits the tool knows"""

import os
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from bridgesizer.errors import KitError, ToolMissing


@dataclass(frozen=True)
class Device:
    role: str
    model: str
    polarity: str
    l_min_um: float
    oxide: str


@dataclass(frozen=True)
class DrawingPolicy:
    """Drawing policy of the power switches on a kit"""

    # Devices plus the extracted wiring, each resistor scaled by its layer's k
    wired_target_ohm: float
    # Wiring of one conducting path at the worst corner, held by the wire-corner run
    wiring_allowance_ohm: float
    # Cell area per um of switch width, for the sweep's area column
    area_um2_per_um: float

    @property
    def device_budget_ohm(self):
        return self.wired_target_ohm - self.wiring_allowance_ohm


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    devices: dict = field(default_factory=dict)
    policy: DrawingPolicy = None
    pvdd: float = 3.3

    @property
    def pdk_root(self) -> Path:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError(f"kit {self.name}: PDK_ROOT is not set")
        path = Path(root) / self.pdk
        if not path.is_dir():
            raise KitError(f"kit {self.name}: {path} does not exist")
        return path

    @property
    def model_lib(self) -> Path:
        return self.pdk_root / "libs.tech/combined/sky130.lib.spice"

    @property
    def model_dir(self) -> Path:
        return self.pdk_root / "libs.tech/combined"

    @property
    def xschemrc(self) -> Path:
        return self.pdk_root / "libs.tech/xschem/xschemrc"

    @property
    def magicrc(self) -> Path:
        return self.pdk_root / f"libs.tech/magic/{self.pdk}.magicrc"


SKY130 = Kit(
    name="sky130",
    pdk="sky130A",
    devices={
        "nfet_hv": Device("nfet_hv", "sky130_fd_pr__nfet_g5v0d10v5", "n", 0.5, "thick"),
        "pfet_hv": Device("pfet_hv", "sky130_fd_pr__pfet_g5v0d10v5", "p", 0.5, "thick"),
        "nfet_lv": Device("nfet_lv", "sky130_fd_pr__nfet_01v8", "n", 0.15, "thin"),
        "pfet_lv": Device("pfet_lv", "sky130_fd_pr__pfet_01v8", "p", 0.15, "thin"),
    },
    # The area figure is switch_leg's 35,412 um2 (signoff's LVS area) over its 22,176 um of
    # switch width at 28 um fingers, met4 and met5 combs and 20 um buses.
    policy=DrawingPolicy(wired_target_ohm=1.40, wiring_allowance_ohm=0.35, area_um2_per_um=1.597),
)

KITS = {"sky130": SKY130}


def get_kit(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}': this tool knows {known}") from None


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise ToolMissing(f"the tool '{name}' is not on PATH; install it before running this verb")
    return path
