"""Testbenches for signoff"""

from pathlib import Path

import jinja2

from bridgesizer.files import write_text
from bridgesizer.schematic import switch_sizes

LOAD_MA = 80
FIGURES = {"ron": ("path_res_ohm", "ron_high_ohm", "ron_low_ohm")}


def _templates():
    return jinja2.Environment(
        loader=jinja2.PackageLoader("bridgesizer", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_ron(load_ma=LOAD_MA):
    """The ron deck: both conducting paths of the bridge at load_ma."""
    return _templates().get_template("ron.sp.j2").render(load_ma=load_ma, load_a=f"{load_ma / 1000:g}")


def write_benches(sizing, out_dir, source="sizing"):
    """Write every bench deck into out_dir; returns their paths by bench name."""
    # check the sizing
    switch_sizes(sizing, source)
    decks = {"ron": render_ron()}

    out_dir = Path(out_dir)
    return {name: write_text(out_dir / f"{name}.sp", text) for name, text in decks.items()}
