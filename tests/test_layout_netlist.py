import os

import pytest

from layout.netlist import logical_lines, micrometres, read_core

CASE = os.path.join(os.path.dirname(__file__), "cases", "core_snippet.spice")


def test_units():
    assert micrometres("11.19u") == pytest.approx(11.19)
    assert micrometres("450n") == pytest.approx(0.45)
    assert micrometres("4e-6") == pytest.approx(4.0)


def test_ports_and_sizes():
    ports, devices = read_core([CASE], top="top")
    assert ports == ["g1", "d1", "vg1", "trim_d0", "trim_d0_n", "vss"]
    assert sorted(devices) == ["M1", "MB1", "MG1a", "MS1a", "MT1a"]
    mirror = devices["MB1"]
    assert (mirror.w, mirror.l, mirror.ng, mirror.rfmode) == pytest.approx((11.19, 0.13, 3, 1))
    assert devices["MS1a"].ng == 1 and devices["MS1a"].w == pytest.approx(1.0)
    assert (devices["MG1a"].w, devices["MG1a"].l) == pytest.approx((0.5, 0.2))


def test_nets_seen_from_the_top():
    _, devices = read_core([CASE], top="top")
    driver = devices["M1"]
    assert (driver.drain, driver.gate, driver.source) == ("d1", "g1", "vss")
    assert (driver.w, driver.ng) == pytest.approx((240.0, 60))
    finger, switch, pull_down = devices["MT1a"], devices["MS1a"], devices["MG1a"]
    assert (finger.drain, finger.gate, finger.source) == ("vg1", "fg1a", "vss")
    assert (switch.drain, switch.gate, switch.source) == ("fg1a", "trim_d0", "vg1")
    assert (pull_down.drain, pull_down.gate, pull_down.source) == ("fg1a", "trim_d0_n", "vss")


def test_continuations_join_and_comments_drop():
    text = "* title\nXa d g\n* between\n+ s b nmos ; tail\n+ w=1u\nXb d g s b nmos\n"
    assert logical_lines(text) == ["Xa d g s b nmos w=1u", "Xb d g s b nmos"]


def test_continuation_without_a_line_fails():
    with pytest.raises(ValueError, match="no line to continue"):
        logical_lines("* title\n+ w=1u\n")


def test_project_core_parses():
    root = os.path.dirname(os.path.dirname(__file__))
    ports, devices = read_core([os.path.join(root, "ip", name) for name in ("core.spice", "driver.spice", "cascode.spice")])
    assert "vss" in ports and {"M1", "M2", "M3", "MB1", "MB2"} <= set(devices)
    assert devices["M3"].source == devices["M2"].drain


FINGERS = os.path.join(os.path.dirname(__file__), "cases", "core_fingers.spice")


def test_fingers_join_into_their_row():
    _, devices = read_core([FINGERS], top="top")
    assert sorted(devices) == ["M1", "MB1"]
    row = devices["M1"]
    assert (row.w, row.ng, row.drain, row.gate, row.source) == pytest.approx((24.0, 6, "d1", "g1", "vss"))
    assert (devices["MB1"].w, devices["MB1"].ng) == pytest.approx((8.0, 2))


def test_finger_on_other_nets_fails():
    with pytest.raises(ValueError, match="differs from the other fingers of M1"):
        read_core([FINGERS], top="odd")


def test_project_trim_gates_never_float():
    """Every trim finger's gate has a pass from its mirror's gate and a pull-down to vss."""
    root = os.path.dirname(os.path.dirname(__file__))
    ports, devices = read_core([os.path.join(root, "ip", name) for name in ("core.spice", "driver.spice", "cascode.spice")])
    fingers = [d for d in devices.values() if d.name.startswith("MT")]
    assert len(fingers) == 8
    for finger in fingers:
        assert finger.source == "vss" and finger.drain in ("vg1", "vg2")
        switches = [d for d in devices.values() if finger.gate in (d.drain, d.source) and d is not finger]
        ends = sorted(d.source if d.drain == finger.gate else d.drain for d in switches)
        assert ends == sorted([finger.drain, "vss"]), finger.name
        assert all(d.gate in ports for d in switches), finger.name


def test_project_rows_have_their_finger_counts():
    root = os.path.dirname(os.path.dirname(__file__))
    _, devices = read_core([os.path.join(root, "ip", name) for name in ("core.spice", "driver.spice", "cascode.spice")])
    assert [devices[name].ng for name in ("M1", "M2", "M3")] == [80, 100, 200]
    assert [devices[name].w for name in ("M1", "M2", "M3")] == pytest.approx([320.0, 400.0, 800.0])


def test_project_trim_fingers_are_binary():
    """Each mirror's trim fingers are 1, 2, 4 and 8 fingers of one width, and its base splits in two."""
    root = os.path.dirname(os.path.dirname(__file__))
    _, devices = read_core([os.path.join(root, "ip", name) for name in ("core.spice", "driver.spice", "cascode.spice")])
    for mirror, gate in (("MB1", "vg1"), ("MB2", "vg2")):
        base = devices[mirror]
        assert base.ng % 2 == 0, mirror
        fingers = sorted((d for d in devices.values() if d.name.startswith("MT") and d.drain == gate), key=lambda d: d.ng)
        assert [d.ng for d in fingers] == [1, 2, 4, 8], mirror
        assert {(round(d.w / d.ng, 4), d.l, d.model) for d in fingers} == {(fingers[0].w, fingers[0].l, fingers[0].model)}, mirror
