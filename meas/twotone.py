"""Two-tone IMD3 from an ngspice transient."""

import argparse
import sys

import numpy as np

from meas import rawfile
from meas.spectrum import MeasurementError, bins, check_waveform, dbm, window_spectrum


def measure_window(time, voltage, start, stop, f1, f2, load):
    """Tone powers (dBm) and IM3 sidebands (dBc to the adjacent tone) of one window."""
    if f1 <= 0 or f2 <= 0 or f1 == f2:
        raise MeasurementError("the two tones must be positive and distinct")
    if load <= 0:
        raise MeasurementError("the load must be positive")
    low, high = min(f1, f2), max(f1, f2)
    if 2 * low - high <= 0:
        raise MeasurementError("the tones are too far apart for a lower IM3 product")
    length = stop - start
    bins(high - low, length, "the tone spacing")
    bins(f1, length, "tone 1")

    amplitudes, width = window_spectrum(time, voltage, start, stop, 2 * high - low, "output")
    index = {f: int(round(f / width)) for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)}
    tone1 = dbm(amplitudes[index[f1]], load)
    tone2 = dbm(amplitudes[index[f2]], load)

    # each product against the tone beside it, so swapped tones change nothing
    product1 = dbm_or_floor(amplitudes[index[2 * f1 - f2]], load) - tone1
    product2 = dbm_or_floor(amplitudes[index[2 * f2 - f1]], load) - tone2
    im3_low, im3_high = (product1, product2) if f1 < f2 else (product2, product1)
    return {"tone1_dbm": tone1, "tone2_dbm": tone2,
            "im3_low_dbc": im3_low, "im3_high_dbc": im3_high,
            "imd3_dbc": max(im3_low, im3_high)}


def dbm_or_floor(amplitude, load):
    """A product can vanish in a clean synthetic signal; put it at -300 dBm, not minus infinity."""
    power = np.abs(amplitude) ** 2 / (2 * load)
    return 10 * np.log10(max(power, 1e-33) / 1e-3)


def interpolate(levels, values, target, reach=3.0):
    """Linear in dB against output tone power, between the two points nearest the target.

    Extrapolation is allowed up to reach dB past the outer point."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(levels) < 2:
        raise MeasurementError("two windows at two levels are needed to interpolate")
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if np.any(np.diff(levels) < 0.1):
        raise MeasurementError("the windows' output levels are within 0.1 dB of each other")
    if target < levels[0] - reach or target > levels[-1] + reach:
        raise MeasurementError(
            f"target {target:.3f} dBm is more than {reach} dB outside the measured "
            f"{levels[0]:.3f} to {levels[-1]:.3f} dBm")
    upper = int(np.clip(np.searchsorted(levels, target), 1, len(levels) - 1))
    x0, x1 = levels[upper - 1], levels[upper]
    y0, y1 = values[upper - 1], values[upper]
    return float(y0 + (y1 - y0) * (target - x0) / (x1 - x0))


def measure(time, voltage, windows, f1, f2, load, target_dbm, input_step_db=None):
    """Per-window results, and the summary interpolated to target_dbm per output tone.

    With input_step_db (the drive of the second window over the first), the summary also gives
    the gain change between the windows: positive means the residual cubic is expansive."""
    time, voltage = check_waveform(time, voltage, "output")
    results = [measure_window(time, voltage, start, stop, f1, f2, load)
               for start, stop in windows]
    levels = [(r["tone1_dbm"] + r["tone2_dbm"]) / 2 for r in results]
    lower, upper = ("tone1_dbm", "tone2_dbm") if f1 < f2 else ("tone2_dbm", "tone1_dbm")
    summary = {
        "imd3_dbc": interpolate(levels, [r["imd3_dbc"] for r in results], target_dbm),
        "im3_low_dbc": interpolate(levels, [r["im3_low_dbc"] for r in results], target_dbm),
        "im3_high_dbc": interpolate(levels, [r["im3_high_dbc"] for r in results], target_dbm),
        "pout_tone_dbm": float(target_dbm),
        "pout_first_dbm": levels[0],
        "pout_last_dbm": levels[-1],
        "tone_low_dbm": interpolate(levels, [r[lower] for r in results], target_dbm),
        "tone_high_dbm": interpolate(levels, [r[upper] for r in results], target_dbm),
    }
    # the upper tone over the lower one, the in-band tilt
    summary["tilt_db"] = summary["tone_high_dbm"] - summary["tone_low_dbm"]
    if input_step_db is not None:
        if len(results) != 2:
            raise MeasurementError("the gain change needs exactly two windows")
        summary["gain_change_db"] = (levels[1] - levels[0]) - input_step_db
    return results, summary


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.twotone", description=__doc__,
        epilog="Output tone power is the mean of the two tones in dB, per window.")
    parser.add_argument("rawfile")
    parser.add_argument("--node", required=True, help="output node, e.g. rfout or v(rfout)")
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--window", type=float, nargs=2, action="append", required=True,
                        metavar=("START", "STOP"))
    parser.add_argument("--target-dbm", type=float, required=True)
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--plot", default=None, help="plot name or index in a file of several")
    args = parser.parse_args(argv)

    try:
        plot_choice = args.plot
        if plot_choice is not None and plot_choice.lstrip("-").isdigit():
            plot_choice = int(plot_choice)
        plot = rawfile.read(args.rawfile, plot_choice)
        if plot.names[0].lower() != "time":
            raise MeasurementError(f"{args.rawfile}: plot '{plot.plotname}' is not a transient")
        results, summary = measure(plot.real("time"), plot.real(args.node), args.window,
                                   args.f1, args.f2, args.load, args.target_dbm)
    except (rawfile.RawFileError, MeasurementError, OSError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1

    for number, result in enumerate(results, 1):
        for key in ("tone1_dbm", "tone2_dbm", "im3_low_dbc", "im3_high_dbc"):
            print(f"{key}_{number} = {result[key]:.4f}")
    for key in ("imd3_dbc", "im3_low_dbc", "im3_high_dbc", "pout_tone_dbm", "tilt_db"):
        print(f"{key} = {summary[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
