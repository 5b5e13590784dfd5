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
    assert figures["lv_vgd_max_v"] == pytest.approx(0.7 + 0.6, abs=1e-3)


def test_driver_gate_drain_either_sign():
    time = np.linspace(0, 1e-9, 101)
    plot = cascode_plot()
    plot.vectors["time"] = time
    for name in ("d3", "vcas", "g2", "mid"):
        plot.vectors[f"v(xdut.{name})"] = np.ones_like(time)
    plot.vectors["v(xdut.g1)"] = np.full_like(time, 0.5)
    plot.vectors["v(xdut.d1)"] = 0.5 + 1.6 * time / 1e-9 - 0.4
    assert p1db_post.stress(plot, 0, 1e-9)["lv_vgd_max_v"] == pytest.approx(1.2, abs=1e-6)
    plot.vectors["v(xdut.d1)"] = 0.5 - 1.6 * time / 1e-9 + 0.4
    assert p1db_post.stress(plot, 0, 1e-9)["lv_vgd_max_v"] == pytest.approx(1.2, abs=1e-6)
    assert p1db_post.stress(plot, 0, 0.5e-9)["lv_vgd_max_v"] == pytest.approx(0.4, abs=1e-6)


def test_driver_gate_drain_missing_node_fails():
    plot = cascode_plot()
    del plot.vectors["v(xdut.d1)"]
    with pytest.raises(KeyError):
        p1db_post.stress(plot, 0, 2e-9)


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


MUX_DECK = """test mux deck
.subckt channel in tp sel rail vss
xinv selb sel vss vss sg13_lv_nmos w=1u l=0.13u
xpass in
+ sel tp vss sg13_hv_nmos w=4u l=0.45u ; pass device
xpassp in selb tp rail sg13_hv_pmos w=4u l=0.45u
.ends channel
.subckt mux a b sel0 sel1 tp vcas vss
rfeed vcas rail 5k
xchannel0 a tp sel0 rail vss channel
xchannel1 b tp sel1 rail vss channel
* idle pull-down
xidle tp rail idle 0 sg13_hv_nmos w=1u l=0.45u
.ends mux
.subckt top in1 in2 out vss
xmux in1 vcasf s0 s1 out vcasf vss mux
xother in2 vss vss vss sg13_hv_nmos w=1u l=0.45u
.ends top
xdut n1 n2 tp 0 top
.control
tran 1n 10n
.endc
.end
"""


def test_mux_devices_by_top_level_name():
    devices = dict(p1db_post.mos_devices(MUX_DECK, "xdut.xmux"))
    assert sorted(devices) == ["xdut.xmux.xchannel0.xinv", "xdut.xmux.xchannel0.xpass",
                               "xdut.xmux.xchannel0.xpassp", "xdut.xmux.xchannel1.xinv",
                               "xdut.xmux.xchannel1.xpass", "xdut.xmux.xchannel1.xpassp",
                               "xdut.xmux.xidle"]
    assert devices["xdut.xmux.xchannel1.xpass"] == {"d": "xdut.vcasf", "g": "xdut.s1", "s": "tp", "b": None}
    assert devices["xdut.xmux.xchannel0.xpassp"] == {
        "d": "n1", "g": "xdut.xmux.xchannel0.selb", "s": "tp", "b": "xdut.xmux.rail"}
    assert devices["xdut.xmux.xidle"] == {"d": "tp", "g": "xdut.xmux.rail", "s": "xdut.xmux.idle", "b": None}


@pytest.mark.parametrize("old, new, message", [
    (".ends channel\n", "", "opens inside"),
    (".ends top\n", "", "no .ends"),
    ("xdut n1 n2 tp 0 top", "xdut n1 tp 0 top", "3 nodes for 4 ports"),
    ("xmux in1", "xmux2 in1", "0 instances xmux"),
    ("vcasf vss mux", "vcasf vss muxx", "does not define"),
    ("xpass in\n", "xpass in\n\n+ sel\n", "has 5 terminals"),
])
def test_garbled_mux_netlist_fails(old, new, message):
    deck = MUX_DECK.replace(old, new, 1)
    assert deck != MUX_DECK
    with pytest.raises(MeasurementError, match=message):
        p1db_post.mos_devices(deck, "xdut.xmux")


def mux_plot(vcas_swing, rail_swing):
    time = np.linspace(0, 1e-9, 201)
    phase = 2 * np.pi * 2.4e9 * time
    return Plot(**{
        "time": time,
        "v(n1)": np.full_like(time, 0.5),
        "v(xdut.vcasf)": 3.0 + vcas_swing * np.sin(phase),
        "v(xdut.s0)": np.zeros_like(time),
        "v(xdut.s1)": np.zeros_like(time),
        "v(tp)": np.full_like(time, 0.1),
        "v(xdut.xmux.rail)": 2.9 + rail_swing * np.sin(phase),
        "v(xdut.xmux.idle)": np.full_like(time, 0.05),
        "v(xdut.xmux.xchannel0.selb)": np.full_like(time, 1.2),
        "v(xdut.xmux.xchannel1.selb)": np.full_like(time, 1.1),
    })


@pytest.mark.parametrize("swings, answer", [
    ((0.05, 0.02), (3.05, "xdut.xmux.xchannel1.xpass", "gd")),
    ((0.05, 0.2), (3.1, "xdut.xmux.xidle", "gb")),
])
def test_mux_stress_picks_the_worst_either_order(swings, answer):
    devices = p1db_post.mos_devices(MUX_DECK, "xdut.xmux")
    for order in (devices, devices[::-1]):
        peak, name, pair = p1db_post.terminal_stress(mux_plot(*swings), 0, 1e-9, order)
        assert peak == pytest.approx(answer[0], abs=1e-3)
        assert (name, pair) == answer[1:]


def test_mux_stress_within_the_window():
    devices = p1db_post.mos_devices(MUX_DECK, "xdut.xmux")
    plot = mux_plot(0.05, 0.02)
    plot.vectors["v(tp)"][100:] = -1.0
    assert p1db_post.terminal_stress(plot, 0, 0.45e-9, devices)[0] == pytest.approx(3.05, abs=1e-3)
    assert p1db_post.terminal_stress(plot, 0, 1e-9, devices)[0] == pytest.approx(4.05, abs=1e-3)


def test_mux_stress_missing_node_fails():
    plot = mux_plot(0.05, 0.02)
    del plot.vectors["v(xdut.xmux.rail)"]
    with pytest.raises(KeyError):
        p1db_post.terminal_stress(plot, 0, 1e-9, p1db_post.mos_devices(MUX_DECK, "xdut.xmux"))
