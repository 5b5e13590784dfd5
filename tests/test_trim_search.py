import pytest

from tools.trim_search import choose, target


def spread(**values):
    return {"gain_change_db": values}


def test_target_centres_the_corners():
    # corners at -0.20 and +0.06 dB about tt move together with the code
    aim = target(spread(tt=0.0, ss_hot=-0.2, ff_cold=0.06))
    assert aim == pytest.approx(0.07)
    assert -0.2 + aim == pytest.approx(-(0.06 + aim))


def test_target_follows_the_sign():
    assert target(spread(tt=0.01, ss_hot=0.11, ff_cold=0.02)) == pytest.approx(-0.05)
    assert target(spread(ff_cold=0.02, tt=0.01, ss_hot=0.11)) == pytest.approx(-0.05)


def test_choose_nearest_in_either_order():
    figures = {4: {"gain_change_db": -0.01}, 6: {"gain_change_db": 0.03}, 8: {"gain_change_db": 0.07}}
    assert choose(figures, 0.035) == 6
    assert choose(dict(reversed(list(figures.items()))), 0.035) == 6
    assert choose(figures, -0.5) == 4
