"""Coherent spectra of windows cut from ngspice transients."""

import numpy as np
from scipy.interpolate import CubicSpline


class MeasurementError(ValueError):
    pass


# A window or a frequency is taken as coherent when it is within this many bins of an integer.
BIN_TOLERANCE = 1e-6


def check_waveform(time, values, name="signal"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or values.ndim != 1 or len(time) != len(values):
        raise MeasurementError(f"{name}: time and values must be vectors of one length")
    if len(time) < 4:
        raise MeasurementError(f"{name}: too few points ({len(time)})")
    if np.iscomplexobj(values):
        raise MeasurementError(f"{name}: a transient waveform must be real")
    values = values.astype(float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name}: non-finite samples")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError(f"{name}: time runs backwards")

    # ngspice may repeat a time point at a breakpoint; keep one when the values agree
    repeated = np.nonzero(steps == 0)[0]
    if len(repeated):
        scale = max(np.max(np.abs(values)), 1e-30)
        if np.any(np.abs(values[repeated + 1] - values[repeated]) > 1e-9 * scale):
            raise MeasurementError(f"{name}: repeated time points with different values")
        keep = np.ones(len(time), dtype=bool)
        keep[repeated + 1] = False
        time, values = time[keep], values[keep]
    return time, values


def bins(frequency, length, what):
    count = frequency * length
    nearest = round(count)
    if abs(count - nearest) > BIN_TOLERANCE * max(1.0, abs(count)) or nearest <= 0:
        raise MeasurementError(
            f"window of {length * 1e9:.6g} ns is not coherent with {what} "
            f"({frequency / 1e6:.6g} MHz): {count:.6f} periods")
    return int(nearest)


def window_spectrum(time, values, start, stop, highest, name="signal"):
    """Complex amplitudes (peak) of a window on its own bin grid, and the bin width.

    The waveform is resampled onto a uniform grid by a cubic spline. The grid keeps the
    simulator's median step in the window, and never has fewer than eight points per period
    of the highest frequency that is asked for."""
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"window [{start}, {stop}] is empty or reversed")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window [{start:.6g}, {stop:.6g}] s lies outside the data "
            f"[{time[0]:.6g}, {time[-1]:.6g}] s")
    length = stop - start

    # the simulator's own step must resolve the highest product
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    steps = np.diff(time[first:last + 1])
    if len(steps) < 4:
        raise MeasurementError(f"{name}: window [{start:.6g}, {stop:.6g}] s holds too few points")
    if np.max(steps) * 2 * highest >= 1:
        raise MeasurementError(
            f"{name}: sample rate too low, the largest step {np.max(steps) * 1e12:.4g} ps is "
            f"not under half a period of {highest / 1e9:.6g} GHz")

    count = max(int(np.ceil(length / np.median(steps))), int(np.ceil(8 * highest * length)))
    grid = start + np.arange(count) * (length / count)
    spline = CubicSpline(time[first:last + 1], values[first:last + 1])
    samples = spline(grid)
    amplitudes = np.fft.rfft(samples) * 2 / count
    amplitudes[0] /= 2
    return amplitudes, 1.0 / length


def dbm(amplitude, load):
    power = np.abs(amplitude) ** 2 / (2 * load)
    if power <= 0:
        raise MeasurementError("zero power where a tone is expected")
    return 10 * np.log10(power / 1e-3)
