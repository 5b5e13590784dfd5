"""Block runs that the chain model takes its terms from, at the corner signoff sets.

The chain is cut between the interstage and the output stage's gate strap. The driver deck holds
the chain's source, input match, driver and interstage up to the cut, with the cut terminated
behind a DC block; the output deck drives the strap's cut end as the interstage drives it, into
the output match and 50 ohm. Both keep the rest of the chain (mirrors, references, controller,
mux idle), so every stage sits at its own bias.

| Run | Deck | Gives |
|---|---|---|
| two AC runs, cut at 50 ohm and 1 kohm | driver | the interstage's Thevenin source at the cut, v(g1)'s dependence on the cut current |
| AC run, driven at the cut | output | the output stage's input admittance, v(g2)/v(cut), v(rfout)/v(g2) |
| DC sweep of each gate | its own | each stage's polynomial |
| single tone, cut loaded as the output stage loads it | driver | the driver's envelope and even terms |
| single tone from the interstage's source | output | the output stage's envelope terms |
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from bench.deck import SimulationError, compose, run
from meas import rawfile
from model.chain import GRID_HZ, SAMPLES, TONE_HZ, DriverSide, OutputSide

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench")
DRIVER_DECK = os.path.join(BENCHES, "model_driver.sp")
OUTPUT_DECK = os.path.join(BENCHES, "model_output.sp")
# Each level is held for a step and read over its last 10 ns. After 8 ns the driver block still
# moved by up to 0.003 dB against its reading after 12 ns (its drain feed and bias), while the
# output block was within 0.0001 dB of it after 4 ns, so the output deck steps faster.
DRIVER_STEP, DRIVER_SETTLE = 22e-9, 12e-9
OUTPUT_STEP, OUTPUT_SETTLE = 16e-9, 6e-9
TONE_LEVELS = 8
OMEGA = 2 * np.pi * TONE_HZ

# the model's harmonic-balance grid, every bin of one period but DC and the last
GRID_POINTS = SAMPLES // 2 - 1

# block runs side by side, one ngspice process each
WORKERS = 2

# sweep half-ranges about each gate's bias
DRIVER_SPAN = 0.5
OUTPUT_SPAN = 0.9
SWEEP_STEP = 0.002

# the driver deck's two terminations for the interstage's Thevenin source: shunt R and C, then
# the series branch's R and C (ohm, farad), which the AC runs leave open
OPEN_F = 1e-18
TERMINATIONS = ((50.0, 0.0, 1.0, OPEN_F), (1000.0, 0.0, 1.0, OPEN_F))
# the driver deck's DC block at the cut
BLOCK_F = 1e-6
# The single tones' sources and loads match the chain's at 2.4 GHz and at the harmonics that the
# stage itself makes there. At tt the interstage reads 7.4-30j ohm at 4.8 GHz, where a series R
# and L matched at 2.4 GHz alone read 13.6+63j, and the output stage's b3 moved by about a third
# between the two.
LOAD_HARMONICS = (1, 2, 3)
SOURCE_HARMONICS = (1, 2, 3, 4)
# largest miss of a fitted network, relative, at 2.4 GHz and at the harmonics
MATCH_FUNDAMENTAL = 0.005
MATCH_HARMONIC = 0.1

# The strap's end at the output stage's gate is cut from the interstage, and both sides of the
# cut and the interstage's bias node come out as ports of the chain.
CUT = (
    (r"^(\.subckt dablin .* tp)$", r"\1 g2in g2cut n2"),
    (r"^(Xdut .* tp)( dablin)$", r"\1 g2in g2cut n2\2"),
    (r"^Xstrap2 g2in (g2 .*)$", r"Xstrap2 g2cut \1"),
)

# The controller's co-simulation runs once a deck, so the sweep decks, with several analyses,
# hold the mux idle with each select line tied low through about a buffer's output resistance.
IDLE = (r"^Xtac tck tdi trst_n (sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7) vdd12 vss tac$",
        "\n".join(f"Rsel{k} sel{k} vss 500" for k in range(8)))

# A 0 V source in series with the stage's bias feed at its mirror end, and one in its drain
# choke at the supply end, so the DC sweep moves its gate about its own bias with the real mirror.
DRIVER_SWEEP = (
    (r"^(Xrfeed1 g1in )vg1( .*)$", r"\1vg1s\2\nVsweep1 vg1s vg1 dc 0"),
    (r"^(Xl1 vdd12d )d1( .*)$", r"\1d1s\2\nVdrain1 d1s d1 dc 0"),
    IDLE,
)
OUTPUT_SWEEP = (
    (r"^(Xrfeed2 n2 )vg2( .*)$", r"\1vg2s\2\nVsweep2 vg2s vg2 dc 0"),
    (r"^(Xl3 vdd33 )d3( .*)$", r"\1d3s\2\nVdrain3 d3s d3 dc 0"),
    IDLE,
)


def sweep_control(source, sense, span):
    # KLU is ngspice's other sparse solver (see bench/imd3.sp).
    # Each sweep starts at the bias and runs outward, one half at a time, and each half starts
    # from a reset circuit. At ff_cold an operating point that began from the last point of the
    # sweep before it did not converge.
    return f"""
.control
set num_threads=1
set appendwrite
option klu
dc {source} 0 {-span} {-SWEEP_STEP}
write sweep.raw {sense}
reset
dc {source} 0 {span} {SWEEP_STEP}
write sweep.raw {sense}
.endc
.end
"""


# The AC runs keep the controller. Without it, ac's operating point at ss_cold fell back to a
# transient one and read 2.9 dB more gain.
def ac_control(vectors):
    return f"""
.control
set num_threads=1
option klu
save {vectors}
ac lin {GRID_POINTS} {GRID_HZ} {GRID_POINTS * GRID_HZ}
write ac.raw {vectors}
.endc
.end
"""


DRIVER_AC = "v(xdut.g1) v(g2in) i(vterm)"
OUTPUT_AC = "v(g2cut) i(vcut) v(xdut.g2) v(rfout)"


@dataclass
class Sweep:
    """Drain current of one stage against its gate's offset from bias."""
    offset: np.ndarray
    current: np.ndarray


@dataclass
class Tone:
    """Complex fundamentals (and second harmonics) of one block's single-tone run at each level."""
    levels: np.ndarray
    waves: dict
    seconds: dict = None
    termination: tuple = None

    def gain(self, name, scale=1.0):
        """The named fundamental per volt of the chain's source (times scale) at each level."""
        return self.waves[name] / (scale * source_phasor(self.levels))


@dataclass
class Blocks:
    driver: Sweep
    output: Sweep
    driver_side: DriverSide
    output_side: OutputSide
    driver_tone: Tone = None
    output_tone: Tone = None


def edited(text, edits):
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise SimulationError(f"model blocks: '{pattern}' matched {count} lines of the chain, not 1")
    return text


def body(deck, params, edits=()):
    """The block deck cut at the strap, with edits, up to its control block."""
    text = edited(compose(deck, params), CUT + tuple(edits))
    return text[:text.lower().index("\n.control")] + "\n"


def fresh(folder, name):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name)
    if os.path.exists(path):
        os.remove(path)
    return path


def solved(name, text, folder, raw, read):
    """What read makes of the run's raw file, from a run with KLU or, where that run or its reading
    fails, from a run with ngspice's default solver.

    At ss_cold and ff_cold KLU lost the operating point at a few trim codes (singular matrix at
    the senses' rppd nodes), or a sweep's first step off the bias jumped by 5-9% of its current,
    where the default solver gave a smooth result."""
    try:
        fresh(folder, raw)
        run(name, text, folder)
        return read()
    except SimulationError as error:
        print(f"{name} in {folder}: {error}; running again without KLU", file=sys.stderr)
    fresh(folder, raw)
    run(name, text.replace("\noption klu\n", "\n"), folder)
    return read()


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
    # a stage's drain current rises with its gate, so a fall is a jump between solutions
    if np.any(np.diff(current) <= 0):
        raise SimulationError(f"model blocks: the current through {sense} falls as the gate rises")
    return Sweep(offset, current)


def stage_sweep(folder, params, stage):
    """The DC sweep of one stage's gate in its own deck."""
    if stage == "driver":
        deck, edits, source, sense, span = DRIVER_DECK, DRIVER_SWEEP, "v.xdut.vsweep1", "i(v.xdut.vdrain1)", DRIVER_SPAN
    else:
        deck, edits, source, sense, span = OUTPUT_DECK, OUTPUT_SWEEP, "v.xdut.vsweep2", "i(v.xdut.vdrain3)", OUTPUT_SPAN
    raw = os.path.join(folder, "sweep.raw")

    def read():
        plots = rawfile.read_plots(raw)
        if len(plots) != 2:
            raise SimulationError(f"model blocks: {raw} holds {len(plots)} plots, not 2")
        return sweep(*plots, sense)

    return solved("sweep", body(deck, params, edits) + sweep_control(source, sense, span), folder, "sweep.raw", read)


def ac(folder, deck, params, vectors):
    """One AC run of a block deck on the model's grid: frequency and each vector."""
    def read():
        plot = rawfile.read(os.path.join(folder, "ac.raw"))
        frequency = plot.real("frequency")
        if len(frequency) != GRID_POINTS or abs(frequency[0] - GRID_HZ) > 1:
            raise SimulationError(f"model blocks: the AC run in {folder} is not on the model's grid")
        return frequency, [plot.vector(name) for name in vectors.split()]

    return solved("ac", body(deck, params) + ac_control(vectors), folder, "ac.raw", read)


def driver_ac(folder, params, termination):
    """The driver deck's AC run with the cut terminated as termination gives: v(cut), i(cut), v(g1)."""
    params = dict(params or {}, **termination_params(termination))
    frequency, (gate1, cut, current) = ac(folder, DRIVER_DECK, params, DRIVER_AC)
    return frequency, cut, current, gate1


def output_ac(folder, params):
    """The output deck's AC run driven at the cut: v(cut), i(cut), v(g2), v(rfout)."""
    frequency, (cut, current, gate2, out) = ac(folder, OUTPUT_DECK, params, OUTPUT_AC)
    return frequency, cut, current, gate2, out


def fundamental(time, values, start, stop, frequency=TONE_HZ):
    """Complex amplitude at frequency over a whole number of periods, from a resampled window."""
    if time[0] > start or time[-1] < stop:
        raise SimulationError(f"model tone: the run does not cover {start:.3g}-{stop:.3g} s")
    grid = np.linspace(start, stop, 4097)[:-1]
    return 2 * np.mean(np.interp(grid, time, values) * np.exp(-2j * np.pi * frequency * grid))


def source_phasor(levels):
    """The generator's open-circuit fundamental at each available power; it runs as a sine."""
    return -1j * 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(levels, dtype=float) / 10))


def tone(folder, deck, params, levels, names, step, settle, second=False):
    """A block deck's single-tone run at its eight available powers (dBm), the first one small.

    With second set, each vector's second harmonic is read as well."""
    if len(levels) != TONE_LEVELS:
        raise SimulationError(f"model tone: the decks step through exactly {TONE_LEVELS} levels")
    params = dict(params or {})
    params.update({f"l{k}": f"{level:.4f}" for k, level in enumerate(levels)})
    params["tstep"] = f"{step * 1e9:.4f}n"
    name = os.path.splitext(os.path.basename(deck))[0]
    raw = fresh(folder, f"{name}.raw")
    run(name, edited(compose(deck, params), CUT), folder)
    plot = rawfile.read(raw)
    time = plot.real("time")
    windows = [(k * step + settle, (k + 1) * step) for k in range(len(levels))]
    waves, seconds = {}, {}
    for vector in names:
        wave = plot.real(f"v({vector})")
        waves[vector] = np.array([fundamental(time, wave, *window) for window in windows])
        if second:
            seconds[vector] = np.array([fundamental(time, wave, *window, 2 * TONE_HZ) for window in windows])
    return Tone(np.asarray(levels, dtype=float), waves, seconds)


def harmonics(values, frequency, orders):
    """The values at the tone's harmonics of the given orders, off the model's grid."""
    indices = [int(round(order * TONE_HZ / GRID_HZ)) - 1 for order in orders]
    if max(indices) >= len(values) or \
            np.max(np.abs(np.asarray(frequency)[indices] - np.array(orders) * TONE_HZ)) > 1.0:
        raise SimulationError("model blocks: the AC run does not reach the tone's harmonics")
    return np.asarray(values)[indices]


def load_admittance(termination, frequency):
    """The driver deck's termination as the cut sees it behind the DC block."""
    resistance, capacitance, series_resistance, series_capacitance = termination
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    shunt = 1 / resistance + 1j * omega * capacitance + 1 / (series_resistance + 1 / (1j * omega * series_capacitance))
    return 1 / (1 / shunt + 1 / (1j * omega * BLOCK_F))


def source_impedance(source, frequency):
    """The output deck's source: a shunt branch, L parallel R, beside a series C into a tank."""
    shunt_inductance, shunt_resistance, series_capacitance, tank_inductance, tank_capacitance, tank_resistance = source
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    shunt = 1 / (1 / (1j * omega * shunt_inductance) + 1 / shunt_resistance)
    tank = 1 / (1 / (1j * omega * tank_inductance) + 1j * omega * tank_capacitance + 1 / tank_resistance)
    return 1 / (1 / shunt + 1 / (1 / (1j * omega * series_capacitance) + tank))


def matched(network, target, orders, starts, what):
    """The element values (all positive) whose network meets target at the tone's harmonics."""
    target = np.asarray(target, dtype=complex)
    frequency = np.array(orders) * TONE_HZ
    weights = np.where(np.array(orders) == 1, 10.0, 1.0)

    def miss(logs):
        error = (network(np.exp(logs), frequency) - target) / np.abs(target) * weights
        return np.concatenate([error.real, error.imag])

    best = min((least_squares(miss, np.log(start)) for start in starts), key=lambda fit: fit.cost)
    values = np.exp(best.x)
    relative = np.abs(network(values, frequency) / target - 1)
    if relative[0] > MATCH_FUNDAMENTAL or np.max(relative[1:]) > MATCH_HARMONIC:
        raise SimulationError(f"model blocks: no {what} meets the chain's at 2.4 GHz and its harmonics "
                              f"(misses {', '.join(f'{value:.3f}' for value in relative)})")
    return tuple(values)


def termination_of(admittance):
    """The driver deck's termination for the output stage's input admittance at LOAD_HARMONICS."""
    scale = abs(admittance[0])
    capacitance = scale / OMEGA
    starts = [(scale * g, capacitance * c, r / scale, capacitance * s)
              for g in (0.01, 0.1) for c in (0.3, 1.0) for r in (0.03, 0.3) for s in (0.3, 1.0)]
    return matched(load_admittance, admittance, LOAD_HARMONICS, starts, "termination")


def source_of(impedance):
    """The output deck's source network for the interstage's impedance at SOURCE_HARMONICS."""
    scale = abs(impedance[0])
    inductance, capacitance = scale / OMEGA, 1 / (OMEGA * scale)
    starts = [(inductance * a, scale * 20, capacitance * b, inductance * c, capacitance * d, scale * 10)
              for a in (0.03, 0.3) for b in (1.0, 5.0) for c in (0.3, 1.0) for d in (0.3, 1.0)]
    return matched(source_impedance, impedance, SOURCE_HARMONICS, starts, "source")


def termination_params(termination):
    names = ("rterm", "cterm", "rser", "cser")
    return {name: f"{value:.8g}" for name, value in zip(names, termination)}


def driver_tone(folder, params, levels, admittance):
    """The driver deck's single tone with the cut loaded as the output stage loads it.

    admittance is the output stage's input admittance at LOAD_HARMONICS. The run keeps the
    termination it was made with, for the cut's response at the second harmonic."""
    termination = termination_of(admittance)
    result = tone(folder, DRIVER_DECK, dict(params or {}, **termination_params(termination)), levels,
                  ("g2in",), DRIVER_STEP, DRIVER_SETTLE, second=True)
    result.termination = termination
    return result


def output_tone(folder, params, levels, open_voltage, impedance):
    """The output deck's single tone from the interstage's Thevenin source at the chain's levels.

    impedance is the interstage's source impedance at SOURCE_HARMONICS."""
    source = source_of(impedance)
    names = ("lsh", "rsh", "cse", "ltank", "ctank", "rtank")
    params = dict(params or {}, thgain=f"{abs(open_voltage):.8g}",
                  **{name: f"{value:.8g}" for name, value in zip(names, source)})
    return tone(folder, OUTPUT_DECK, params, levels, ("xdut.g2", "rfout"), OUTPUT_STEP, OUTPUT_SETTLE)


def terminations(pool, where, params):
    """The driver deck's AC runs at both of TERMINATIONS, submitted to pool."""
    return [pool.submit(driver_ac, where(f"driver_ac_{k}"), params, termination)
            for k, termination in enumerate(TERMINATIONS)]


def simulate_driver(folder, params=None):
    """The driver's side of the cut alone: its DC sweep and its AC runs, WORKERS at a time."""
    def where(name):
        return os.path.join(folder, name)

    with ThreadPoolExecutor(WORKERS) as pool:
        terminated = terminations(pool, where, params)
        sweep_job = pool.submit(stage_sweep, where("driver_sweep"), params, "driver")
        (frequency, *first), (_, *second) = (job.result() for job in terminated)
        return sweep_job.result(), DriverSide.from_terminations(frequency, first, second)


def simulate(folder, params=None, levels=None):
    """Every block run at this corner in folder, WORKERS at a time; trim codes and other .param in params.

    levels, when given, takes both sides of the cut and returns the single-tone runs' levels. The
    tone runs then start as soon as the AC runs are done, ahead of the DC sweeps, since they are
    the longest."""
    def where(name):
        return os.path.join(folder, name)

    with ThreadPoolExecutor(WORKERS) as pool:
        terminated = terminations(pool, where, params)
        port = pool.submit(output_ac, where("output_ac"), params)
        if levels is None:
            sweeps = [pool.submit(stage_sweep, where(f"{stage}_sweep"), params, stage) for stage in ("driver", "output")]
        (frequency, *first), (_, *second) = (job.result() for job in terminated)
        driver_side = DriverSide.from_terminations(frequency, first, second)
        output_side = OutputSide.from_port(*port.result())
        tones = [None, None]
        if levels is not None:
            chosen = levels(driver_side, output_side)
            k = int(round(TONE_HZ / GRID_HZ)) - 1
            load = harmonics(output_side.admittance, frequency, LOAD_HARMONICS)
            source = harmonics(driver_side.impedance, frequency, SOURCE_HARMONICS)
            tones = [pool.submit(driver_tone, where("driver_tone"), params, chosen, load),
                     pool.submit(output_tone, where("output_tone"), params, chosen,
                                 driver_side.open_voltage[k], source)]
            sweeps = [pool.submit(stage_sweep, where(f"{stage}_sweep"), params, stage) for stage in ("driver", "output")]
        driver, output = (job.result() for job in sweeps)
        tones = [job if job is None else job.result() for job in tones]
    return Blocks(driver, output, driver_side, output_side, *tones)
