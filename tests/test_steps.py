import numpy as np
import pytest

from meas.spectrum import MeasurementError
from meas.steps import plateau_windows


def stepped(levels, step, points=400):
    time = np.linspace(0, step * len(levels), points * len(levels) + 1)
    index = np.minimum((time / step).astype(int), len(levels) - 1)
    return time, np.asarray(levels, dtype=float)[index]


def test_windows_end_each_plateau():
    time, level = stepped([-30, -28, -26], 15e-9)
    windows = plateau_windows(time, level, 10e-9)
    assert len(windows) == 3
    for (start, stop), end in zip(windows, (15e-9, 30e-9, 45e-9)):
        assert stop == pytest.approx(end, abs=0.1e-9)
        assert stop - start == pytest.approx(10e-9)


def test_falling_levels_keep_time_order():
    time, level = stepped([-10, -20], 30e-9)
    windows = plateau_windows(time, level, 20e-9)
    assert windows[0][1] < windows[1][0]
    assert windows[1][1] == pytest.approx(60e-9)


def test_short_plateau_is_refused():
    time, level = stepped([-30, -28], 12e-9)
    with pytest.raises(MeasurementError):
        plateau_windows(time, level, 10e-9)


@pytest.mark.parametrize("bad", ["nan", "length", "short"])
def test_garbled_input_is_refused(bad):
    time, level = stepped([-30, -28], 30e-9)
    if bad == "nan":
        level[5] = np.nan
    if bad == "length":
        level = level[:-3]
    if bad == "short":
        time, level = time[:1], level[:1]
    with pytest.raises(MeasurementError):
        plateau_windows(time, level, 10e-9)


def test_ramped_edge_is_not_a_plateau():
    time = np.concatenate((np.linspace(0, 40e-9, 401), [40.05e-9, 40.1e-9, 40.15e-9],
                           np.linspace(40.2e-9, 80e-9, 400)))
    level = np.where(time < 40e-9, -30.0, -28.0)
    level[401:404] = [-29.5, -29.0, -28.5]
    windows = plateau_windows(time, level, 25e-9)
    assert len(windows) == 2
    assert windows[0][1] == pytest.approx(40e-9, abs=0.2e-9)
    assert windows[1][1] == pytest.approx(80e-9)
