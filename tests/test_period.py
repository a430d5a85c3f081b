"""The one-period benchmark's arithmetic"""

import math
from pathlib import Path

import pytest

from bridgesizer import period, spice
from bridgesizer.design import load_design
from bridgesizer.errors import DesignError, SimulationError

REPO = Path(__file__).resolve().parents[1]
PERIOD_S = 1 / 250e3


def test_operating_point_from_the_design():
    print("benchmark operating point from designs/sky130.toml")
    operating = period.operating_point(load_design(REPO / "designs" / "sky130.toml"))
    assert operating.power_w == pytest.approx(0.1)
    assert operating.load_ohm == 32
    assert operating.carrier_hz == pytest.approx(250e3)
    assert operating.inductance_h == pytest.approx(144e-6, rel=2e-3)
    assert operating.capacitance_f == pytest.approx(140.7e-9, rel=2e-3)


def test_duty_for_100_mw():
    print("duty for 100 mW into 32 ohm through 1.2 ohm from 3.3 V")
    duty = period.duty_for_power(0.1, 32, 3.3, 1.2)
    assert duty == pytest.approx(0.5 * (1 + math.sqrt(3.2) * 33.2 / (32 * 3.3)))
    assert duty == pytest.approx(0.7812, abs=1e-4)


@pytest.mark.parametrize("power", [0.4, -0.1, 0.0])
def test_impossible_power_fails(power):
    with pytest.raises(DesignError):
        period.duty_for_power(power, 32, 3.3, 1.2)


def test_periodic_state_returns_after_one_period():
    print("the state at the start of the period comes back at its end")
    duty = period.duty_for_power(0.1, 32, 3.3, 1.2)
    current, voltage = period.periodic_state(3.3, 1.2, 32, 144e-6, 140.7e-9, PERIOD_S, duty)
    assert current == pytest.approx(voltage / 32, rel=0.05)
    assert voltage == pytest.approx(math.sqrt(3.2), rel=0.05)


def test_deck_state_against_a_long_run_from_rest(tmp_path):
    print("deck arithmetic against 40 periods from rest of the ideal circuit")
    operating = period.Operating(0.1, 32, 250e3, 144e-6, 140.7e-9)
    deck = period.render(operating, ideal_rpath=1.2, periods=40, from_rest=True)
    figures = spice.run(deck, tmp_path, "ideal", ("rpath_ohm", "duty", "i_start_a", "v_start_v",
                                                  "i_end_a", "v_end_v"))
    assert figures["rpath_ohm"] == pytest.approx(1.2, rel=1e-3)
    assert figures["i_end_a"] == pytest.approx(figures["i_start_a"], rel=0.01)
    assert figures["v_end_v"] == pytest.approx(figures["v_start_v"], rel=0.01)
    current, voltage = period.periodic_state(3.3, figures["rpath_ohm"], 32, 144e-6, 140.7e-9, PERIOD_S,
                                             figures["duty"])
    assert figures["i_start_a"] == pytest.approx(current, rel=1e-4)
    assert figures["v_start_v"] == pytest.approx(voltage, rel=1e-4)


def test_core_minutes():
    assert period.core_minutes(90) == pytest.approx(1.5)
    for bad in (0, -1, float("nan")):
        with pytest.raises(SimulationError):
            period.core_minutes(bad)


def test_time_split():
    log = "Netlist loading time = 80.5\nTotal analysis time (seconds) = 20.0\nTransient analysis time = 19.5\n"
    phases = period.split_time(log, 101.0)
    assert phases["reading"] == pytest.approx(81.0)
    assert phases["transient"] == pytest.approx(19.5)


def test_log_without_rusage_fails():
    with pytest.raises(SimulationError):
        period.split_time("Netlist loading time = 80.5\n", 100.0)
