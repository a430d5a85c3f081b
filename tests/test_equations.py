"""Sizing equations"""

import math

import pytest

from bridgesizer import equations
from bridgesizer.errors import BridgeError, DesignError


# Budgets

def test_irms_of_100mw_into_32_ohm():
    assert equations.irms(0.1, 32) == pytest.approx(55.9017e-3, rel=1e-5)


@pytest.mark.parametrize("power, load", [(0, 32), (-0.1, 32), (0.1, 0), (0.1, -32)])
def test_irms_refuses_nonpositive_input(power, load):
    with pytest.raises(DesignError):
        equations.irms(power, load)


def test_sine_limit_through_the_path_limit():
    assert equations.sine_power_limit(3.3, 32, 1.5) * 1e3 == pytest.approx(155.26, abs=0.01)


def test_sine_limit_without_a_path_is_the_ideal_bridge():
    assert equations.sine_power_limit(3.3, 32, 0) == pytest.approx(3.3 ** 2 / 64)


def test_sine_limit_falls_with_path_resistance():
    assert equations.sine_power_limit(3.3, 32, 1.6) < equations.sine_power_limit(3.3, 32, 1.5)


def test_sine_limit_refuses_negative_path():
    with pytest.raises(DesignError):
        equations.sine_power_limit(3.3, 32, -0.1)


def test_loss_budget_from_efficiency():
    assert equations.ic_power_budget(0.1, 0.8) == pytest.approx(0.025)
    assert equations.efficiency(0.1, 0.025) == pytest.approx(0.8)


@pytest.mark.parametrize("value", [0.0, 1.0, 1.2, -0.5])
def test_loss_budget_refuses_efficiency_outside_zero_to_one(value):
    with pytest.raises(DesignError):
        equations.ic_power_budget(0.1, value)


def test_conduction_and_switching_loss():
    assert equations.conduction_loss(55.9e-3, 1.4) == pytest.approx(4.3749e-3, rel=1e-4)
    assert equations.switching_loss(100e-12, 3.3, 250e3) == pytest.approx(82.5e-6)


# On-resistance and widths

def test_square_law_width_round_trip():
    width = equations.width_square_law(340e-9, 263e-6, 16e-3, 3.3, 0.43)
    assert width == pytest.approx(28.15e-3, rel=1e-3)
    assert equations.ron_square_law(340e-9, 263e-6, width, 3.3, 0.43) == pytest.approx(16e-3)


def test_square_law_refuses_drive_at_threshold():
    with pytest.raises(DesignError):
        equations.width_square_law(340e-9, 263e-6, 16e-3, 0.43, 0.43)


def test_split_widths_meet_the_budget_at_the_optimum_ratio():
    wn, wp = equations.split_widths(3021, 9072, 1.05)
    assert 3021 / wn + 9072 / wp == pytest.approx(1.05)
    assert wn / wp == pytest.approx(math.sqrt(3021 / 9072))
    assert wn == pytest.approx(7863, abs=1)
    assert wp == pytest.approx(13626, abs=1)


def test_split_widths_beat_any_other_ratio():
    wn, wp = equations.split_widths(3021, 9072, 1.05)
    for ratio in (0.4, 0.7, 0.9):
        other_p = (3021 / ratio + 9072) / 1.05
        assert other_p * (1 + ratio) > wn + wp


def test_width_ratio_is_not_symmetric():
    assert equations.width_ratio(3021, 9072) == pytest.approx(0.5771, abs=1e-4)
    assert equations.width_ratio(9072, 3021) == pytest.approx(1 / 0.5771, abs=1e-3)


# Tapers

HIGH_LOAD = 21.8e-12
LOW_LOAD = 12.6e-12


@pytest.mark.parametrize("cin1", [8e-15, 15e-15])
def test_taper_gives_one_even_count_for_both_sides(cin1):
    high, low = equations.matched_tapers([HIGH_LOAD, LOW_LOAD], cin1, equations.NON_INVERTING)
    print(f"Cin1 {cin1 * 1e15:g} fF: N = {high.stages}, A = {high.factor:.3f} and {low.factor:.3f}")
    assert high.stages == low.stages
    assert high.stages % 2 == 0
    assert high.cin1_f * high.factor ** high.stages == pytest.approx(HIGH_LOAD)
    assert low.cin1_f * low.factor ** low.stages == pytest.approx(LOW_LOAD)


def test_taper_rounded_alone_would_invert_one_side_at_8ff():
    assert equations.nearest_stages(HIGH_LOAD, 8e-15) == 8
    assert equations.nearest_stages(LOW_LOAD, 8e-15) == 7
    assert equations.taper_stages([HIGH_LOAD / 8e-15, LOW_LOAD / 8e-15], "even") == 8


def test_taper_rounded_alone_would_invert_both_sides_at_15ff():
    assert equations.nearest_stages(HIGH_LOAD, 15e-15) == 7
    assert equations.nearest_stages(LOW_LOAD, 15e-15) == 7
    assert equations.taper_stages([HIGH_LOAD / 15e-15, LOW_LOAD / 15e-15], "even") == 8


def test_taper_order_of_loads_does_not_matter():
    forward = equations.matched_tapers([HIGH_LOAD, LOW_LOAD], 8e-15, "even")
    backward = equations.matched_tapers([LOW_LOAD, HIGH_LOAD], 8e-15, "even")
    assert forward[0] == backward[1] and forward[1] == backward[0]


def test_taper_odd_parity():
    assert equations.taper_stages([HIGH_LOAD / 8e-15, LOW_LOAD / 8e-15], "odd") == 7
    assert equations.taper_stages([math.exp(8.2)], "odd") == 9


def test_taper_rounds_to_the_nearest_count_of_the_parity():
    assert equations.taper_stages([math.exp(6.9)], "even") == 6
    assert equations.taper_stages([math.exp(7.1)], "even") == 8
    assert equations.taper_stages([math.exp(0.5)], "even") == 2


def test_paper_taper():
    assert equations.nearest_stages(40e-12, 15e-15) == 8
    assert equations.taper(40e-12, 15e-15, 8).factor == pytest.approx(2.68, abs=0.005)


@pytest.mark.parametrize("ratios, parity", [([0.5], "even"), ([1.0], "even"), ([], "even"),
                                            ([100.0], "both")])
def test_taper_refuses_bad_input(ratios, parity):
    with pytest.raises(BridgeError):
        equations.taper_stages(ratios, parity)


# Ramp and filter

def test_ramp_current_does_not_give_the_printed_figure():
    current = equations.ramp_current(1.1e-12, 1.8, 3950e-9)
    assert current == pytest.approx(0.5013e-6, rel=1e-3)
    assert current != pytest.approx(920e-6, rel=0.5)


def test_butterworth_for_32_ohm_and_25_khz():
    lc = equations.butterworth(32, 25e3)
    assert lc.l_leg_h == pytest.approx(144e-6, rel=2e-3)
    assert lc.c_load_f == pytest.approx(140.7e-9, rel=1e-3)
    assert lc.half_r_ohm == 16
    assert lc.half_l_h == pytest.approx(144e-6, rel=2e-3)
    assert lc.half_c_f == pytest.approx(281e-9, rel=2e-3)

    # Butterworth: corner of the half circuit at fc and Q = 1/sqrt(2)
    omega = 1 / math.sqrt(lc.half_l_h * lc.half_c_f)
    assert omega / (2 * math.pi) == pytest.approx(25e3)
    assert lc.half_r_ohm * math.sqrt(lc.half_c_f / lc.half_l_h) == pytest.approx(1 / math.sqrt(2))


def test_butterworth_refuses_zero_load():
    with pytest.raises(DesignError):
        equations.butterworth(0, 25e3)
