"""Block simulations that the chain model takes its terms from, at the corner signoff sets."""

import os
import re
from dataclasses import dataclass

import numpy as np

from bench.deck import SimulationError, compose, run
from meas import rawfile
from model.chain import GRID_HZ, SAMPLES

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench")
BENCH = os.path.join(BENCHES, "imd3.sp")
TONE = os.path.join(BENCHES, "model_tone.sp")
# Steps of 18 ns (8 ns to settle) moved the fundamentals at the top levels by up to 0.005 dB and
# the model's IMD3 at tt by 0.25 dB, since the output stage's gate bias still drifts after a
# step. The single-tone run ends before the transistor run beside it, so it keeps its 22 ns.
TONE_STEP = 22e-9
TONE_SETTLE = 12e-9
TONE_HZ = 2.4e9

# the model's harmonic-balance grid, every bin of one period but DC and the last
GRID_POINTS = SAMPLES // 2 - 1

# sweep half-ranges about each gate's bias
DRIVER_SPAN = 0.5
OUTPUT_SPAN = 0.9
SWEEP_STEP = 0.002

# The controller's co-simulation runs once a deck, so the sweep deck, with several analyses,
# holds the mux idle with each select line tied low through about a buffer's output resistance.
IDLE = "\n".join(f"Rsel{k} sel{k} vss 500" for k in range(8))

# Each bias feed gets a 0 V source in series at its mirror end and each drain choke one at its
# supply end, so the DC sweep moves one gate about its own bias with the real mirrors.
EDITS = (
    (r"^(Xrfeed1 g1in )vg1( .*)$", r"\1vg1s\2\nVsweep1 vg1s vg1 dc 0"),
    (r"^(Xrfeed2 n2 )vg2( .*)$", r"\1vg2s\2\nVsweep2 vg2s vg2 dc 0"),
    (r"^(Xl1 vdd12d )d1( .*)$", r"\1d1s\2\nVdrain1 d1s d1 dc 0"),
    (r"^(Xl3 vdd33 )d3( .*)$", r"\1d3s\2\nVdrain3 d3s d3 dc 0"),
    (r"^Xtac tck tdi trst_n (sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7) vdd12 vss tac$", IDLE),
)

# KLU is ngspice's other sparse solver (see bench/imd3.sp).
# Each sweep starts at the bias and runs outward, one half at a time, and each half starts from
# a reset circuit. At ff_cold an operating point that began from the last point of the sweep
# before it did not converge.
SWEEPS = f"""
.control
set num_threads=1
set appendwrite
option klu
dc v.xdut.vsweep1 0 {-DRIVER_SPAN} {-SWEEP_STEP}
write sweeps.raw i(v.xdut.vdrain1)
reset
dc v.xdut.vsweep1 0 {DRIVER_SPAN} {SWEEP_STEP}
write sweeps.raw i(v.xdut.vdrain1)
reset
dc v.xdut.vsweep2 0 {-OUTPUT_SPAN} {-SWEEP_STEP}
write sweeps.raw i(v.xdut.vdrain3)
reset
dc v.xdut.vsweep2 0 {OUTPUT_SPAN} {SWEEP_STEP}
write sweeps.raw i(v.xdut.vdrain3)
.endc
.end
"""

# The AC run is the imd3 bench's own chain, controller included, in a deck of its own. Without
# the controller, ac's operating point at ss_cold fell back to a transient one and read 2.9 dB
# more gain.
AC = f"""
.control
set num_threads=1
option klu
save v(xdut.g1) v(xdut.g2) v(rfout)
ac lin {GRID_POINTS} {GRID_HZ} {GRID_POINTS * GRID_HZ}
write ac.raw v(xdut.g1) v(xdut.g2) v(rfout)
.endc
.end
"""


@dataclass
class Sweep:
    """Drain current of one stage against its gate's offset from bias."""
    offset: np.ndarray
    current: np.ndarray


@dataclass
class Blocks:
    driver: Sweep
    output: Sweep
    frequency: np.ndarray
    gate1: np.ndarray   # v(g1) for 1 V of open-circuit source voltage
    gate2: np.ndarray
    out: np.ndarray


def body(params):
    text = compose(BENCH, params)
    return text[:text.lower().index("\n.control")] + "\n"


def sweep_deck(params):
    """The imd3 bench's chain with the sweep and sense sources, and the four half sweeps."""
    text = body(params)
    for pattern, replacement in EDITS:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise SimulationError(f"model blocks: '{pattern}' matched {count} lines of the chain, not 1")
    return text + SWEEPS


def sweep(down, up, sense):
    """One stage's sweep from its two halves, in rising order with the bias point once."""
    # Both halves start at the bias from a reset circuit. An operating point that fell back to a
    # transient one read 1.2% less driver current at ss_cold, so the two starts must agree.
    if abs(down.real(sense)[0] - up.real(sense)[0]) > 1e-3 * abs(up.real(sense)[0]):
        raise SimulationError(f"model blocks: the two halves of the sweep start at different biases ({sense})")
    offset = np.concatenate([down.scale.real[::-1], up.scale.real[1:]])
    current = np.concatenate([down.real(sense)[::-1], up.real(sense)[1:]])
    if len(offset) < 50 or not np.all(np.isfinite(current)) or np.any(np.diff(offset) <= 0):
        raise SimulationError(f"model blocks: the sweep read through {sense} is short or out of order")
    return Sweep(offset, current)


def fresh(folder, name):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name)
    if os.path.exists(path):
        os.remove(path)
    return path


def simulate(folder, params=None):
    """DC sweeps of both stages and the AC run, in folder; trim codes and other .param in params."""
    params = params or {}
    raw = fresh(folder, "sweeps.raw")
    run("sweeps", sweep_deck(params), folder)
    plots = rawfile.read_plots(raw)
    if len(plots) != 4:
        raise SimulationError(f"model blocks: {raw} holds {len(plots)} plots, not 4")
    down1, up1, down2, up2 = plots

    raw = fresh(folder, "ac.raw")
    run("ac", body(params) + AC, folder)
    ac = rawfile.read(raw)
    frequency = ac.real("frequency")
    if len(frequency) != GRID_POINTS or abs(frequency[0] - GRID_HZ) > 1:
        raise SimulationError("model blocks: the AC run is not on the model's grid")
    return Blocks(driver=sweep(down1, up1, "i(v.xdut.vdrain1)"),
                  output=sweep(down2, up2, "i(v.xdut.vdrain3)"),
                  frequency=frequency,
                  gate1=ac.vector("v(xdut.g1)"), gate2=ac.vector("v(xdut.g2)"),
                  out=ac.vector("v(rfout)"))


@dataclass
class Tone:
    """Complex fundamentals of a single-tone run at each available power."""
    levels: np.ndarray
    gate1: np.ndarray
    gate2: np.ndarray
    out: np.ndarray


def fundamental(time, values, start, stop, frequency=TONE_HZ):
    """Complex amplitude at frequency over a whole number of periods, from a resampled window."""
    if time[0] > start or time[-1] < stop:
        raise SimulationError(f"model tone: the run does not cover {start:.3g}-{stop:.3g} s")
    grid = np.linspace(start, stop, 4097)[:-1]
    return 2 * np.mean(np.interp(grid, time, values) * np.exp(-2j * np.pi * frequency * grid))


def tone(folder, levels, params=None):
    """Run the single-tone deck at six available powers (dBm), the first one small."""
    if len(levels) != 6:
        raise SimulationError("model tone: the deck steps through exactly six levels")
    params = dict(params or {})
    params.update({f"l{k}": f"{level:.4f}" for k, level in enumerate(levels)})
    params["tstep"] = f"{TONE_STEP * 1e9:.4f}n"
    raw = fresh(folder, "model_tone.raw")
    run("model_tone", compose(TONE, params), folder)
    plot = rawfile.read(raw)
    time = plot.real("time")
    values = {name: plot.real(f"v({name})") for name in ("xdut.g1", "xdut.g2", "rfout")}
    windows = [(k * TONE_STEP + TONE_SETTLE, (k + 1) * TONE_STEP) for k in range(len(levels))]
    picked = {name: np.array([fundamental(time, wave, *window) for window in windows])
              for name, wave in values.items()}
    return Tone(np.asarray(levels, dtype=float), picked["xdut.g1"], picked["xdut.g2"], picked["rfout"])
