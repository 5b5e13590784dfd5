"""Synthetic two-tone and compression transients of known answer, written as ngspice raw files.

Run as a script to write the default cases into a folder (tests/cases by default)."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from meas import rawfile  # noqa: E402

LOAD = 50.0
F1, F2 = 2.40e9, 2.42e9
CARRIER = 2.4e9
TWO_TONE_WINDOWS = [(60e-9, 110e-9), (160e-9, 210e-9)]


def amplitude(power_dbm, load=LOAD):
    """Peak voltage of a sine that puts power_dbm into load."""
    return np.sqrt(2 * load * 1e-3 * 10 ** (power_dbm / 10))


def uneven_time(stop, low=3e-12, high=7e-12, seed=1):
    """Time points as uneven as ngspice's, with a fixed seed."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(low, high, int(stop / low) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def two_tone(time, tone1_dbm, tone2_dbm, low_dbc, high_dbc, f1=F1, f2=F2):
    """Tones at f1 and f2, 2f1-f2 at low_dbc below tone 1, 2f2-f1 at high_dbc below tone 2.

    The phases are arbitrary, and a DC offset and a second harmonic are added because
    a real output has them."""
    a1, a2 = amplitude(tone1_dbm), amplitude(tone2_dbm)
    return (a1 * np.cos(2 * np.pi * f1 * time + 0.4)
            + a2 * np.cos(2 * np.pi * f2 * time - 1.1)
            + a1 * 10 ** (low_dbc / 20) * np.cos(2 * np.pi * (2 * f1 - f2) * time + 2.0)
            + a2 * 10 ** (high_dbc / 20) * np.cos(2 * np.pi * (2 * f2 - f1) * time - 0.7)
            + 0.05 * a1 * np.cos(2 * np.pi * 2 * f1 * time)
            + 0.013)


def two_tone_stepped(levels, stop=220e-9, switch=125e-9, f1=F1, f2=F2):
    """One transient with two levels, each (tone1, tone2, low_dbc, high_dbc)."""
    time = uneven_time(stop)
    first, second = levels
    voltage = np.where(time < switch, two_tone(time, *first, f1=f1, f2=f2),
                       two_tone(time, *second, f1=f1, f2=f2))
    return time, voltage


def write_two_tone(path, levels, binary=True, f1=F1, f2=F2):
    time, voltage = two_tone_stepped(levels, f1=f1, f2=f2)
    rawfile.write(path, ["time", "v(rfout)"], ["time", "voltage"], [time, voltage],
                  title="synthetic two-tone", binary=binary)
    return path


# Compression: a cubic (or quintic) amplifier with matched 50 ohm input and output.
STEP = 12e-9
SETTLE = 2e-9
SUPPLY_12, SUPPLY_33 = 1.2, 3.3


def fundamental(coefficients, amplitude_in):
    """Output fundamental (peak) of sum c_k x^k for x = A cos(wt), odd k up to 5."""
    c1, c3, c5 = coefficients
    return c1 * amplitude_in + 0.75 * c3 * amplitude_in ** 3 + 0.625 * c5 * amplitude_in ** 5


def supply_currents(amplitude_in):
    """Idle currents plus a class-AB rise with drive, both in amperes, positive out of the supply."""
    return np.full_like(amplitude_in, 2.5e-3), 21e-3 + 0.05 * amplitude_in


def compression(levels_dbm, coefficients, stop=None):
    """A stepped single tone: the source's available power per step, in dBm.

    Returns the vectors and the per-step input amplitude at the port."""
    steps = len(levels_dbm)
    stop = stop or steps * STEP
    time = uneven_time(stop, low=2e-12, high=6e-12, seed=3)
    index = np.minimum((time // STEP).astype(int), steps - 1)

    # matched port: half the open-circuit voltage, current into the port v/50
    open_circuit = 2 * amplitude(np.asarray(levels_dbm))
    port = open_circuit / 2
    phase = 2 * np.pi * CARRIER * time
    x = port[index] * np.cos(phase)
    vin = x
    iin = x / LOAD
    c1, c3, c5 = coefficients
    out = c1 * x + c3 * x ** 3 + c5 * x ** 5 + 0.02
    i12, i33 = supply_currents(port[index])
    return {"time": time, "v(rfout)": out, "v(rfin)": vin,
            "i(vrf)": -iin, "i(vdd12)": -i12, "i(vdd33)": -i33}, port


def compression_windows(count):
    return [(k * STEP + SETTLE, k * STEP + SETTLE + 10e-9) for k in range(count)]


def write_compression(path, levels_dbm, coefficients, binary=True):
    vectors, port = compression(levels_dbm, coefficients)
    names = list(vectors)
    kinds = ["time", "voltage", "voltage", "current", "current", "current"]
    rawfile.write(path, names, kinds, [vectors[n] for n in names],
                  title="synthetic compression", binary=binary)
    return port


# Defaults: tones at 0 and 3 dBm, IM3 rising 2 dB per dB, low side worse
TWO_TONE_LEVELS = [(0.0, 0.0, -37.0, -39.0), (3.0, 3.0, -31.0, -33.0)]
CUBIC = (10.0, -100.0, 0.0)
EXPANDING = (10.0, 60.0, -4000.0)
COMPRESSION_LEVELS = [-30.0, -24.0, -20.0, -18.0, -16.0, -15.0, -14.0, -13.0] + list(
    np.arange(-12.0, -3.9, 0.5))


def main(folder=None):
    folder = folder or os.path.dirname(os.path.abspath(__file__))
    write_two_tone(os.path.join(folder, "two_tone.raw"), TWO_TONE_LEVELS)
    write_compression(os.path.join(folder, "compression.raw"), COMPRESSION_LEVELS, CUBIC)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else None)
