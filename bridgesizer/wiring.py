"""Wiring factors of the kit's interconnect"""

import re
from dataclasses import dataclass
from pathlib import Path

from bridgesizer.errors import KitError

HIGH_FILE = "parameters_res_high.spice"
TYPICAL_FILE = "parameters_res_nom.spice"
MODEL_FILE = "models_resistors.spice"
LIBRARY_FILE = "sky130.lib.spice"
RESCAP_TYPICAL = "res_typical__cap_typical.spice"
RESCAP_HIGH = "res_high__cap_high.spice"

# layer: (resistance parameter, temperature coefficient suffix, unit)
LAYERS = {
    "poly": ("sw_rp1", "sky130_fd_pr__res_generic_pobody", "ohm/sq"),
    "li1": ("sw_rl1", "rl1", "ohm/sq"),
    "met1": ("sw_sky130_fd_pr__res_generic_m1_rs", "sky130_fd_pr__res_generic_m1", "ohm/sq"),
    "met2": ("sw_sky130_fd_pr__res_generic_m2_rs", "sky130_fd_pr__res_generic_m2", "ohm/sq"),
    "met3": ("sw_sky130_fd_pr__res_generic_m3_rs", "sky130_fd_pr__res_generic_m3", "ohm/sq"),
    "met4": ("sw_sky130_fd_pr__res_generic_m4_rs", "sky130_fd_pr__res_generic_m4", "ohm/sq"),
    "met5": ("sw_sky130_fd_pr__res_generic_m5_rs", "sky130_fd_pr__res_generic_m5", "ohm/sq"),
    "mcon": ("sw_rcl1", "rcl1", "ohm/cut"),
    "licon_n": ("sw_rcn", "rcn", "ohm/cut"),
    "licon_poly": ("sw_rcp1", "rcgp", "ohm/cut"),
    "via": ("sw_rcvia", "rvia", "ohm/cut"),
    "via2": ("sw_rcvia2", "rvia2", "ohm/cut"),
    "via3": ("sw_rcvia3", "rvia3", "ohm/cut"),
    "via4": ("sw_rcvia4", "rvia4", "ohm/cut"),
}

# The continuous parameter files give no corner for the p+ contact, so it is
# read from the kit's rescap corner files: (parameter, temperature coefficient suffix, unit)
RESCAP_LAYERS = {
    "licon_p": ("rcp", "rcp", "ohm/cut"),
}

# Magic's names for each layer, from the kit's tech file
MAGIC_NAMES = {
    "poly": ["poly", "p"],
    "li1": ["li1", "li", "locali"],
    "met1": ["met1", "m1", "metal1"],
    "met2": ["met2", "m2", "metal2"],
    "met3": ["met3", "m3", "metal3"],
    "met4": ["met4", "m4", "metal4"],
    "met5": ["met5", "m5", "metal5"],
    "mcon": ["mcon", "viali", "m1c", "v0"],
    "licon_n": ["ndc", "nsc", "mvndc", "mvnsc"],
    "licon_p": ["pdc", "psc", "mvpdc", "mvpsc"],
    "licon_poly": ["pc", "xpc"],
    "via": ["via", "via1", "m2c", "v1"],
    "via2": ["via2", "m3c", "v2"],
    "via3": ["via3", "v3"],
    "via4": ["via4", "v4"],
}

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
VIAS = ["mcon", "via", "via2", "via3", "via4"]
CONTACTS = ["licon_n", "licon_p", "licon_poly"]

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_CORNER_PARAM = re.compile(
    rf"^\.param\s+(\w+)\s*=\s*\{{\s*({_NUMBER})\s*\+\s*corner_factor\s*\*\s*({_NUMBER})\s*\}}", re.I)
_PLAIN_PARAM = re.compile(rf"^\.param\s+(\w+)\s*=\s*({_NUMBER})\s*(?:$|\s)", re.I)
_CONTINUED_PARAM = re.compile(rf"^\+\s*(\w+)\s*=\s*({_NUMBER})\s*$", re.I)


@dataclass(frozen=True)
class Factor:
    layer: str
    unit: str
    typical: float
    high: float
    tc1: float
    tc2: float
    delta_t: float

    @property
    def sheet_ratio(self):
        return self.high / self.typical

    @property
    def thermal(self):
        return 1 + self.tc1 * self.delta_t + self.tc2 * self.delta_t ** 2

    @property
    def k(self):
        return self.sheet_ratio * self.thermal


def _read(path):
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"cannot read the kit file {path}: {error.strerror}") from None


def corner_params(path, corner_factor):
    """Parameters of the form {base + corner_factor*step}, evaluated."""
    values = {}
    for line in _read(path):
        match = _CORNER_PARAM.match(line.strip())
        if match:
            name, base, step = match.groups()
            values[name.lower()] = float(base) + corner_factor * float(step)
    return values


def plain_params(path):
    values = {}
    for line in _read(path):
        match = _PLAIN_PARAM.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def continued_params(path):
    """Parameters written one to a continuation line, as in the rescap files."""
    values = {}
    for line in _read(path):
        match = _CONTINUED_PARAM.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def corner_factor(library, params_file):
    """corner_factor of the library sections that include params_file."""
    factors = set()
    section = None
    section_factor = None
    includes = False
    for line in _read(library):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            section, section_factor, includes = words[1], None, False
        elif keyword == ".endl":
            if includes:
                if section_factor is None:
                    raise KitError(f"{library}: section {section} includes {params_file} "
                                   "but sets no corner_factor")
                factors.add(section_factor)
            section = None
        elif section and keyword == ".param":
            match = re.match(rf"\.param\s+corner_factor\s*=\s*({_NUMBER})", line.strip(), re.I)
            if match:
                section_factor = float(match.group(1))
        elif section and keyword == ".include" and line.strip().endswith(params_file):
            includes = True

    if not factors:
        raise KitError(f"{library}: no section includes {params_file}")
    if len(factors) > 1:
        raise KitError(f"{library}: sections that include {params_file} disagree on corner_factor "
                       f"({sorted(factors)})")
    return factors.pop()


def wiring_factors(model_dir, typical_c, hot_c, library=None, rescap_dir=None):
    """k of every layer and via, the high corner at hot_c against typical at typical_c."""
    model_dir = Path(model_dir)
    rescap_dir = Path(rescap_dir) if rescap_dir else model_dir.parent / "rescap"
    library = Path(library) if library else model_dir / LIBRARY_FILE
    high_path = model_dir / HIGH_FILE
    typical_path = model_dir / TYPICAL_FILE
    model_path = model_dir / MODEL_FILE

    factor = corner_factor(library, HIGH_FILE)
    high = corner_params(high_path, factor)
    typical = corner_params(typical_path, factor)
    coefficients = plain_params(model_path)

    def lookup(table, name, path):
        try:
            return table[name.lower()]
        except KeyError:
            raise KitError(f"{path}: parameter {name} is missing") from None

    # Each source: its layers, typical and high tables and their paths
    rescap_typical_path = rescap_dir / RESCAP_TYPICAL
    rescap_high_path = rescap_dir / RESCAP_HIGH
    sources = [
        (LAYERS, typical, typical_path, high, high_path),
        (RESCAP_LAYERS, continued_params(rescap_typical_path), rescap_typical_path,
         continued_params(rescap_high_path), rescap_high_path),
    ]
    factors = {}
    for layers, typical_table, typical_source, high_table, high_source in sources:
        for layer, (resistance, suffix, unit) in layers.items():
            factors[layer] = Factor(
                layer=layer,
                unit=unit,
                typical=lookup(typical_table, resistance, typical_source),
                high=lookup(high_table, resistance, high_source),
                tc1=lookup(coefficients, "tc1" + suffix, model_path),
                tc2=coefficients.get(("tc2" + suffix).lower(), 0.0),
                delta_t=hot_c - typical_c,
            )
            if factors[layer].typical <= 0:
                raise KitError(f"{typical_source}: {resistance} is not positive")
    return factors


def kit_factors(kit, typical_c, hot_c):
    return wiring_factors(kit.model_dir / "continuous", typical_c, hot_c, library=kit.model_lib)


def magic_factors(factors):
    """k by every Magic name of each layer, for scaling extracted resistors."""
    by_name = {}
    for layer, names in MAGIC_NAMES.items():
        if layer in factors:
            for name in names:
                by_name[name] = factors[layer].k
    return by_name
