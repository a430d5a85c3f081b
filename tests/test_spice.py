"""The ngspice runner and its output parser (no models: fast)."""

import pytest

from bridgesizer import spice
from bridgesizer.errors import SimulationError, ToolMissing

GOOD = """\
Note: Compatibility modes selected: hs a
Circuit: * fit
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  0.00000e+00
No. of Data Rows : 2001
id_nhv              =  -2.319433e-04
vth_nhv             =  7.996759e-01
tr_hv               =  1.860119e-10 targ=  2.445e-09 trig=  2.259e-09
i(vd) = -2.31943e-04
repeat = 1
repeat = 2.5e-3
deck_done = 1
"""


def test_parse_good_output():
    figures = spice.parse(GOOD, expect=["id_nhv", "vth_nhv", "tr_hv", "i(vd)", "deck_done"])
    assert figures["id_nhv"] == pytest.approx(-2.319433e-04)
    assert figures["vth_nhv"] == pytest.approx(0.7996759)
    assert figures["tr_hv"] == pytest.approx(1.860119e-10)   # trailing targ/trig ignored
    assert figures["i(vd)"] == pytest.approx(-2.31943e-04)
    assert figures["repeat"] == [1.0, 2.5e-3]                # printed twice: all values
    assert "doing" not in figures and "temp" not in figures


def test_parse_names_are_case_blind():
    figures = spice.parse("ID_NHV = 1e-3\n", expect=["id_nhv"])
    assert figures["id_nhv"] == 1e-3


def test_parse_missing_figure_names_deck_and_log():
    with pytest.raises(SimulationError, match=r"deck\.sp: figure vth_plv missing .*run\.log"):
        spice.parse(GOOD, expect=["id_nhv", "vth_plv"], deck="deck.sp", log="run.log")


@pytest.mark.parametrize("line", [
    "Error: measure  id_nhv  find(AT) : out of interval",
    " meas dc id_nhv find i(vd_nhv) at=1 failed!",
    "Error: unknown subckt: x1 a 0 nosuch",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Error: no such vector i(vx)",
])
def test_parse_error_line_fails(line):
    with pytest.raises(SimulationError, match="ngspice reported an error"):
        spice.parse(GOOD + line + "\n", expect=["id_nhv"], deck="d.sp", log="d.log")


def test_parse_warning_is_not_an_error():
    figures = spice.parse("Warning: singular matrix check skipped\nx = 1\n", expect=["x"])
    assert figures["x"] == 1.0


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "-", "0x12", "1e"])
def test_parse_garbled_number_fails(value):
    with pytest.raises(SimulationError, match="not a number"):
        spice.parse(f"x = {value}\n", expect=["x"], deck="d.sp", log="d.log")


def test_parse_empty_value_is_missing():
    with pytest.raises(SimulationError, match="missing"):
        spice.parse("bad = \n", expect=["bad"])


TINY = """\
* tiny deck: a divider and an RC, no models
V1 a 0 2
R1 a b 1k
R2 b 0 3k
C1 b 0 1p
.control
op
print v(b)
let ib = v(b)/3k
echo "ib = $&ib"
tran 10p 20n
meas tran vend find v(b) at=20n
.endc
.end
"""


def test_run_tiny_deck(tmp_path):
    figures = spice.run(TINY, tmp_path, "tiny", expect=["v(b)", "ib", "vend"])
    assert figures["v(b)"] == pytest.approx(1.5)
    assert figures["ib"] == pytest.approx(0.5e-3)
    assert figures["vend"] == pytest.approx(1.5, rel=1e-3)
    folder = tmp_path / "tiny"
    assert figures.deck == folder / "tiny.sp" and figures.deck.read_text() == TINY
    assert figures.log.is_file() and figures.seconds > 0
    init = (folder / ".spiceinit").read_text()
    for line in ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"):
        assert line in init.splitlines()


def test_run_error_deck_names_deck_and_log(tmp_path):
    deck = "* broken\nV1 a 0 1\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError) as error:
        spice.run(deck, tmp_path, "broken", expect=["x"])
    assert "broken.sp" in str(error.value) and "broken.log" in str(error.value)


def test_run_missing_figure(tmp_path):
    with pytest.raises(SimulationError, match="figure nothere missing"):
        spice.run(TINY, tmp_path, "tiny", expect=["nothere"])


def test_run_time_out_is_an_error(tmp_path):
    slow = "* slow\nV1 a 0 sin(0 1 1g)\nR1 a 0 1k\n.control\ntran 1f 1u\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="did not finish within"):
        spice.run(slow, tmp_path, "slow", timeout_s=1)


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolMissing, match="ngspice"):
        spice.run(TINY, tmp_path, "tiny")
