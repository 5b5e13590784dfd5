import numpy as np
import pytest

from bench import p1db_post
from meas.spectrum import MeasurementError


class Plot:
    def __init__(self, **vectors):
        self.vectors = vectors

    def real(self, name):
        return self.vectors[name]


def cascode_plot():
    time = np.linspace(0, 2e-9, 201)
    phase = 2 * np.pi * 1e9 * time
    mid = 1.0 - 0.5 * np.sin(phase)
    return Plot(**{
        "time": time,
        "v(xdut.mid)": mid,
        p1db_post.VDSAT: 0.4 + 0.3 * np.sin(phase),
        "v(xdut.d3)": 3.0 + 1.5 * np.sin(phase + np.pi),
        "v(xdut.vcas)": np.full_like(time, 2.5),
        "v(xdut.g2)": 1.2 + 0.6 * np.sin(phase),
        "v(xdut.d1)": 1.2 + 0.4 * np.sin(phase + np.pi),
        "v(xdut.g1)": 0.5 + 0.2 * np.sin(phase),
    })


def test_headroom_at_the_crest():
    figures = p1db_post.headroom(cascode_plot(), 0, 2e-9)
    assert figures["mid_min_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["m2_margin_v"] == pytest.approx(0.5 - 0.7, abs=1e-3)
    assert figures["m2_vdsat_v"] == pytest.approx(0.7, abs=1e-3)


def test_stress_peaks():
    figures = p1db_post.stress(cascode_plot(), 0, 2e-9)
    assert figures["hv_vds_max_v"] == pytest.approx(4.5 - 1.5, abs=1e-3)
    assert figures["hv_vgd_max_v"] == pytest.approx(2.0, abs=1e-3)
    assert figures["lv_vds_max_v"] == pytest.approx(1.6, abs=1e-3)
    assert figures["lv_vgs_max_v"] == pytest.approx(0.7, abs=1e-3)


def test_window_limits_the_search():
    figures = p1db_post.headroom(cascode_plot(), 0.5e-9, 1e-9)
    assert figures["mid_min_v"] == pytest.approx(1.0, abs=1e-3)


def test_envelope_steps_either_order():
    steps = [{"pin_dbm": -12, "pout_dbm": 7.0}, {"pin_dbm": -10, "pout_dbm": 9.0}, {"pin_dbm": -8, "pout_dbm": 11.0}]
    below, above = p1db_post.envelope_steps(steps)
    assert (steps[below]["pin_dbm"], steps[above]["pin_dbm"]) == (-12, -10)
    reversed_steps = steps[::-1]
    below, above = p1db_post.envelope_steps(reversed_steps)
    assert (reversed_steps[below]["pin_dbm"], reversed_steps[above]["pin_dbm"]) == (-12, -10)


def test_envelope_interpolates_in_output_power():
    steps = [{"pin_dbm": -12, "pout_dbm": 7.0}, {"pin_dbm": -10, "pout_dbm": 9.0}]
    assert p1db_post.at_envelope(steps, (0, 1), [0.3, 0.1]) == pytest.approx(0.2)
    steps[1]["pout_dbm"] = 11.0
    assert p1db_post.at_envelope(steps, (0, 1), [0.3, 0.1]) == pytest.approx(0.3 - 0.05)


def test_envelope_never_reached():
    with pytest.raises(MeasurementError):
        p1db_post.envelope_steps([{"pin_dbm": -22, "pout_dbm": -1.0}, {"pin_dbm": -20, "pout_dbm": 1.0}])


def test_missing_vdsat_fails():
    plot = cascode_plot()
    del plot.vectors[p1db_post.VDSAT]
    with pytest.raises(KeyError):
        p1db_post.headroom(plot, 0, 2e-9)


def test_input_steps_either_order():
    steps = [{"pin_dbm": -10}, {"pin_dbm": -8}, {"pin_dbm": -6}]
    below, above = p1db_post.input_steps(steps, -6.5)
    assert (steps[below]["pin_dbm"], steps[above]["pin_dbm"]) == (-8, -6)
    reversed_steps = steps[::-1]
    below, above = p1db_post.input_steps(reversed_steps, -9.0)
    assert (reversed_steps[below]["pin_dbm"], reversed_steps[above]["pin_dbm"]) == (-10, -8)


def test_stress_interpolates_in_input_power():
    steps = [{"pin_dbm": -8}, {"pin_dbm": -6}]
    assert p1db_post.at_input(steps, (0, 1), -7.5, [3.0, 3.4]) == pytest.approx(3.1)
    assert p1db_post.at_input(steps, (1, 0), -7.5, [3.4, 3.0]) == pytest.approx(3.1)


def test_stress_past_the_sweep_fails():
    with pytest.raises(MeasurementError, match="bracket"):
        p1db_post.input_steps([{"pin_dbm": -8}, {"pin_dbm": -6}], -5.0)
