"""Compression point, PAE and device stress from the p1db bench's raw file."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout import netlist  # noqa: E402
from meas import rawfile  # noqa: E402
from meas.compression import measure  # noqa: E402
from meas.spectrum import MeasurementError  # noqa: E402
from meas.steps import plateau_windows  # noqa: E402

CARRIER = 2.4e9
WINDOW = 10e-9  # 24 carrier periods at the end of every level step
ENVELOPE_DBM = 8.0  # two tones of 2 dBm peak at 6 dB over one
VDSAT = "@n.xmprobe.nsg13_hv_nmos[vdss]"
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd")
MUX = "xdut.xmux"


def stress(plot, start, stop):
    """Peak terminal voltages of the hv cascode and the lv driver within one window."""
    time = plot.real("time")
    inside = (time >= start) & (time <= stop)
    node = {name: plot.real(f"v(xdut.{name})")[inside]
            for name in ("d1", "g1", "g2", "d3", "vcas", "mid")}
    mid = node["mid"]
    return {
        "hv_vds_max_v": max(np.max(node["d3"] - mid), np.max(mid)),
        "hv_vgd_max_v": max(np.max(np.abs(node["d3"] - node["vcas"])), np.max(np.abs(mid - node["g2"]))),
        "hv_vgs_max_v": max(np.max(np.abs(node["vcas"] - mid)), np.max(np.abs(node["g2"]))),
        "lv_vds_max_v": np.max(node["d1"]),
        "lv_vgs_max_v": np.max(np.abs(node["g1"])),
        "lv_vgd_max_v": np.max(np.abs(node["d1"] - node["g1"])),
    }


def logical_lines(text):
    """A netlist's lines, lowercased, with continuations joined and comments dropped."""
    try:
        return netlist.logical_lines(text.lower())
    except ValueError as error:
        raise MeasurementError(f"netlist: {error}") from error


def subcircuits(text):
    """Every subcircuit's ports and body lines, and the top level's lines under None."""
    bodies = {None: ([], [])}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            bodies[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends outside a subcircuit")
            current = None
        elif current is not None or not words[0].startswith("."):
            bodies[current][1].append(words)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return bodies


def instance(words):
    """An X line's nodes and the subcircuit it calls."""
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if len(plain) < 2:
        raise MeasurementError(f"instance {words[0]} has no nodes")
    return plain[:-1], plain[-1]


def mos_devices(text, path):
    """Every kit MOS under an instance path (xdut.xmux) of a deck, as its name and the top-level
    names of its drain, gate, source and body; None stands for ground."""
    bodies = subcircuits(text)
    nets = {}
    cell = None
    prefix = ""
    for name in path.split("."):
        matches = [words for words in bodies[cell][1] if words[0] == name]
        if len(matches) != 1:
            raise MeasurementError(f"{prefix or 'the top level'} holds {len(matches)} instances {name}")
        nodes, called = instance(matches[0])
        if called not in bodies:
            raise MeasurementError(f"instance {name} calls {called}, which the netlist does not define")
        outer = [global_net(node, nets, prefix) for node in nodes]
        ports = bodies[called][0]
        if len(ports) != len(outer):
            raise MeasurementError(f"instance {name} has {len(outer)} nodes for {len(ports)} ports")
        nets = dict(zip(ports, outer))
        prefix = f"{prefix}.{name}" if prefix else name
        cell = called

    devices = []

    def expand(cell, nets, prefix):
        for words in bodies[cell][1]:
            if not words[0].startswith("x"):
                continue
            nodes, called = instance(words)
            inner = [global_net(node, nets, prefix) for node in nodes]
            name = f"{prefix}.{words[0]}"
            if called in KIT_MOS:
                if len(inner) != 4:
                    raise MeasurementError(f"{name} has {len(inner)} terminals")
                devices.append((name, dict(zip(("d", "g", "s", "b"), inner))))
            elif called in bodies:
                ports = bodies[called][0]
                if len(ports) != len(inner):
                    raise MeasurementError(f"{name} has {len(inner)} nodes for {len(ports)} ports")
                expand(called, dict(zip(ports, inner)), name)

    expand(cell, nets, prefix)
    if not devices:
        raise MeasurementError(f"no MOS device under {path}")
    return devices


def global_net(node, nets, prefix):
    """A subcircuit's net under its top-level name; ngspice keeps node 0 global."""
    if node in GROUND:
        return None
    if node in nets:
        return nets[node]
    return f"{prefix}.{node}" if prefix else node


def terminal_stress(plot, start, stop, devices):
    """Largest gate-drain, gate-source, drain-source or gate-body voltage of any device within
    one window, with the device and the pair."""
    time = plot.real("time")
    inside = (time >= start) & (time <= stop)
    waves = {}
    for _, terminals in devices:
        for net in terminals.values():
            if net is not None and net not in waves:
                waves[net] = plot.real(f"v({net})")[inside]
    zero = np.zeros(np.count_nonzero(inside))
    worst = (-1.0, "", "")
    for name, terminals in devices:
        wave = {key: zero if net is None else waves[net] for key, net in terminals.items()}
        for pair in ("gd", "gs", "ds", "gb"):
            peak = np.max(np.abs(wave[pair[0]] - wave[pair[1]]))
            if peak > worst[0]:
                worst = (float(peak), name, pair)
    return worst


def headroom(plot, start, stop):
    """Lowest mid node and its lowest margin over M2's instantaneous Vdsat within one window."""
    time = plot.real("time")
    inside = (time >= start) & (time <= stop)
    mid = plot.real("v(xdut.mid)")[inside]
    vdsat = plot.real(VDSAT)[inside]
    return {"mid_min_v": np.min(mid), "m2_vdsat_v": vdsat[np.argmin(mid - vdsat)],
            "m2_margin_v": np.min(mid - vdsat)}


def envelope_steps(steps):
    """The two steps whose outputs bracket the two-tone test's peak envelope."""
    ordered = sorted(range(len(steps)), key=lambda k: steps[k]["pin_dbm"])
    for below, above in zip(ordered, ordered[1:]):
        if steps[below]["pout_dbm"] < ENVELOPE_DBM <= steps[above]["pout_dbm"]:
            return below, above
    raise MeasurementError(f"no two steps bracket {ENVELOPE_DBM} dBm out")


def at_envelope(steps, pair, values):
    """A figure of the two bracketing steps, interpolated to the peak envelope in output dBm."""
    low, high = (steps[k]["pout_dbm"] for k in pair)
    share = (ENVELOPE_DBM - low) / (high - low)
    return values[0] + share * (values[1] - values[0])


def nearest_step(steps, pin_dbm):
    return min(range(len(steps)), key=lambda k: abs(steps[k]["pin_dbm"] - pin_dbm))


def input_steps(steps, pin_dbm):
    """The two steps whose input levels bracket pin_dbm."""
    ordered = sorted(range(len(steps)), key=lambda k: steps[k]["pin_dbm"])
    for below, above in zip(ordered, ordered[1:]):
        if steps[below]["pin_dbm"] <= pin_dbm <= steps[above]["pin_dbm"]:
            return below, above
    raise MeasurementError(f"no two steps bracket {pin_dbm:.2f} dBm in")


def at_input(steps, pair, pin_dbm, values):
    """A figure of the two bracketing steps, interpolated to pin_dbm in input dBm."""
    low, high = (steps[k]["pin_dbm"] for k in pair)
    share = (pin_dbm - low) / (high - low)
    return values[0] + share * (values[1] - values[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd33 = float(os.environ["SIGNOFF_VDD33"])
    plot = rawfile.read(os.path.join(folder, "p1db.raw"))
    time = plot.real("time")
    windows = plateau_windows(time, plot.real("v(lvl)"), WINDOW)
    supplies = [("i(vsup12)", plot.real("i(vsup12)"), vdd), ("i(vsup33)", plot.real("i(vsup33)"), vdd33)]
    steps, summary = measure(time, plot.real("v(rfout)"), plot.real("v(rfin)"), plot.real("i(vgen_i)"),
                             supplies, windows, CARRIER, 50.0)
    for name, value in summary.items():
        print(f"{name} = {value:.4f}")

    # M2's headroom at P1dB, and at the peak envelope of the two-tone test
    at_p1db = nearest_step(steps, summary["pin1db_dbm"])
    for name, value in headroom(plot, *windows[at_p1db]).items():
        print(f"{name} = {value:.4f}")
    below, above = envelope_steps(steps)
    margins = [headroom(plot, *windows[k])["m2_margin_v"] for k in (below, above)]
    print(f"m2_margin_envelope_v = {at_envelope(steps, (below, above), margins):.4f}")

    # stress at P1dB + 3 dB of input, between the two steps that bracket it
    target = summary["pin1db_dbm"] + 3
    pair = input_steps(steps, target)
    peaks = [stress(plot, *windows[k]) for k in pair]
    print(f"stress_pin_dbm = {target:.3f}")
    for name in peaks[0]:
        print(f"{name} = {at_input(steps, pair, target, [peak[name] for peak in peaks]):.4f}")

    # test mux under RF, at the same input level
    with open(os.path.join(folder, "run.sp")) as deck:
        devices = mos_devices(deck.read(), MUX)
    worst = [terminal_stress(plot, *windows[k], devices) for k in pair]
    print(f"mux_rf_max_v = {at_input(steps, pair, target, [peak[0] for peak in worst]):.4f}")
    print(f"p1db_post: mux_rf_max_v from {worst[-1][1]}, {worst[-1][2]}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, rawfile.RawFileError, KeyError, OSError) as error:
        print(f"p1db_post: {error}", file=sys.stderr)
        sys.exit(1)
