"""Measurement windows at the ends of a stepped generator level."""

import numpy as np

from meas.spectrum import MeasurementError


def plateau_windows(time, level, length, settle=None, ramp=None):
    """One window of the given length at the end of each plateau of level.

    level is the generator's set level as the simulator saved it (dBm, say). Runs of one value
    shorter than ramp (default: 0.05 length) are the points of a step's edge and are skipped.
    A plateau shorter than length plus settle (default: 0.4 length) is refused, because its
    start still carries the step's transient."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.ndim != 1 or len(time) != len(level) or len(time) < 2:
        raise MeasurementError("time and level must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(level))):
        raise MeasurementError("non-finite time or level")
    if length <= 0:
        raise MeasurementError("window length must be positive")
    settle = 0.4 * length if settle is None else settle
    ramp = 0.05 * length if ramp is None else ramp

    rounded = np.round(level, 6)
    edges = np.nonzero(np.diff(rounded))[0]
    starts = np.concatenate(([time[0]], time[edges + 1]))
    stops = np.concatenate((time[edges], [time[-1]]))
    windows = []
    for start, stop in zip(starts, stops):
        if stop - start < ramp:
            continue
        if stop - start < length + settle - 1e-15:
            raise MeasurementError(
                f"level step [{start:.6g}, {stop:.6g}] s is shorter than the window and its settling")
        windows.append((float(stop - length), float(stop)))
    if not windows:
        raise MeasurementError("the level has no plateau")
    return windows
