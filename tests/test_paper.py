"""Worked example of the hearing-aid paper"""

import pytest

from bridgesizer import paper
from bridgesizer.cli import main as cli


@pytest.fixture(scope="module")
def figures():
    return {figure.name: figure for figure in paper.figures()}


def value(figures, start):
    matches = [figure.value for name, figure in figures.items() if name.startswith(start)]
    assert len(matches) == 1, start
    return matches[0]


def test_irms(figures):
    assert value(figures, "Irms") == pytest.approx(0.25)


def test_ron_per_switch(figures):
    assert value(figures, "Ron for 1 mW") == pytest.approx(16.0)


def test_width_from_eq_4_9(figures):
    assert value(figures, "width from eq. 4.9") == pytest.approx(28.15, abs=0.01)


def test_loss_budget_for_90_percent(figures):
    assert value(figures, "block loss") == pytest.approx(55.56, abs=0.01)


def test_ramp_current_against_the_printed_figure(figures):
    ramp = figures["ramp charging current, eq. 4.2"]
    assert ramp.value == pytest.approx(0.5013, abs=1e-4)
    assert ramp.printed == "0920 uA"
    assert "does not follow" in ramp.note


def test_taper(figures):
    assert value(figures, "taper stages") == 8
    assert value(figures, "taper factor") == pytest.approx(2.68, abs=0.005)


def test_filter(figures):
    assert value(figures, "inductor per leg") == pytest.approx(144.0, abs=0.1)
    assert value(figures, "capacitor across") == pytest.approx(140.7, abs=0.05)
    assert value(figures, "half circuit RH") == 16
    assert value(figures, "half circuit LH") == pytest.approx(144.0, abs=0.1)
    assert value(figures, "half circuit CH") == pytest.approx(281.3, abs=0.1)


def test_paper_verb_prints_every_figure(capsys, figures):
    assert cli(["paper"]) == 0
    out = capsys.readouterr().out
    for name in figures:
        assert name in out
    assert "0920 uA" in out
    assert "0.5013" in out
    assert "2.681" in out
