"""Single-tone compression (P1dB, PAE, gain at back-off) from a stepped-level transient.

Currents are ngspice source currents, which flow into the source's + terminal. The generator
(+ on the generator node, - on ground, 50 ohm in series to the input port) and each supply
(+ on the supply, - on ground) deliver power, so their currents are negative, and the current
into the circuit is minus the vector."""

import argparse
import sys

import numpy as np

from meas import rawfile
from meas.spectrum import MeasurementError, bins, check_waveform, dbm, window_spectrum


def measure_step(time, out, vin, iin, supplies, start, stop, frequency, load):
    """Pin delivered (dBm), Pout (dBm), gain (dB) and Pdc (mW) of one window."""
    length = stop - start
    bin_index = bins(frequency, length, "the carrier")

    spectrum_out, _ = window_spectrum(time, out, start, stop, frequency, "output")
    spectrum_vin, _ = window_spectrum(time, vin, start, stop, frequency, "input voltage")
    spectrum_iin, _ = window_spectrum(time, iin, start, stop, frequency, "input current")
    pout = dbm(spectrum_out[bin_index], load)

    # power into the port at the carrier; the current into the port is minus the source's
    delivered = 0.5 * np.real(spectrum_vin[bin_index] * np.conj(-spectrum_iin[bin_index]))
    if delivered <= 0:
        raise MeasurementError(
            f"window [{start:.6g}, {stop:.6g}] s: input power {delivered:.3g} W is not positive; "
            "the input current must be the generator's own (ngspice's current into its + terminal)")
    pin = 10 * np.log10(delivered / 1e-3)

    pdc = 0.0
    for name, current, volts in supplies:
        dc = window_spectrum(time, current, start, stop, frequency, name)[0][0].real
        pdc += -volts * dc
    if pdc <= 0:
        raise MeasurementError(
            f"window [{start:.6g}, {stop:.6g}] s: DC power {pdc * 1e3:.4g} mW is not positive; "
            "supply currents must be ngspice's (into the + terminal, so negative when supplying)")
    return {"pin_dbm": pin, "pout_dbm": pout, "gain_db": pout - pin, "pdc_mw": pdc * 1e3}


def pae_pct(pout_dbm, pin_dbm, pdc_mw):
    """Power-added efficiency in percent, from output and input power in dBm and DC power in mW."""
    return 100 * (10 ** (np.asarray(pout_dbm) / 10) - 10 ** (np.asarray(pin_dbm) / 10)) / np.asarray(pdc_mw)


def crossing(x, y, level):
    """x where y first falls to level, linear between steps."""
    for index in range(1, len(y)):
        if y[index] <= level < y[index - 1] or y[index] == level:
            x0, x1, y0, y1 = x[index - 1], x[index], y[index - 1], y[index]
            return float(x0 + (x1 - x0) * (level - y0) / (y1 - y0)) if y1 != y0 else float(x1)
    return None


def summarize(steps):
    if len(steps) < 2:
        raise MeasurementError("at least two steps are needed")
    ordered = sorted(steps, key=lambda s: s["pin_dbm"])
    pin = np.array([s["pin_dbm"] for s in ordered])
    pout = np.array([s["pout_dbm"] for s in ordered])
    gain = np.array([s["gain_db"] for s in ordered])
    pdc = np.array([s["pdc_mw"] for s in ordered])
    if np.any(np.diff(pin) < 0.05):
        raise MeasurementError("two steps have the same input power")

    gain_ss = gain[0]
    pin1db = crossing(pin, gain, gain_ss - 1)
    if pin1db is None:
        raise MeasurementError(
            f"gain never falls 1 dB below its small-signal {gain_ss:.3f} dB "
            f"(least {gain.min():.3f} dB at {pin[np.argmin(gain)]:.2f} dBm in)")
    op1db = pin1db + gain_ss - 1

    # PAE in mW, linear between the steps around Pin1dB
    pae = pae_pct(pout, pin, pdc)
    pae_1db = float(np.interp(pin1db, pin, pae))

    # gain 6 dB below OP1dB, taken before the compression point
    below = pin <= pin1db
    backoff = op1db - 6
    levels, gains = pout[below], gain[below]
    if backoff < levels.min():
        raise MeasurementError(
            f"the lowest step ({levels.min():.2f} dBm out) is above the 6 dB back-off level "
            f"({backoff:.2f} dBm)")
    levels, gains = np.append(levels, op1db), np.append(gains, gain_ss - 1)
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("output power does not rise with input power below P1dB")
    gain_backoff = float(np.interp(backoff, levels, gains))
    return steps, {"op1db_dbm": op1db, "pae_pct": pae_1db, "gain_ss_db": gain_ss,
                   "gain_backoff_db": gain_backoff - gain_ss, "pin1db_dbm": pin1db}


def measure(time, out, vin, iin, supplies, windows, frequency, load):
    time_out, out = check_waveform(time, out, "output")
    _, vin = check_waveform(time, vin, "input voltage")
    _, iin = check_waveform(time, iin, "input current")
    checked = [(name, check_waveform(time, current, name)[1], volts)
               for name, current, volts in supplies]
    if not checked:
        raise MeasurementError("no supply given, so there is no DC power")
    if load <= 0 or frequency <= 0:
        raise MeasurementError("frequency and load must be positive")
    steps = [measure_step(time_out, out, vin, iin, checked, start, stop, frequency, load)
             for start, stop in windows]
    return summarize(steps)


def supply_argument(text):
    name, colon, volts = text.rpartition(":")
    try:
        value = float(volts)
    except ValueError:
        value = None
    if not colon or not name or value is None or value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not VECTOR:VOLTS")
    return name, value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.compression", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("rawfile")
    parser.add_argument("--out", required=True, help="output node into the load")
    parser.add_argument("--in-node", required=True, help="input port node")
    parser.add_argument("--in-current", required=True, help="the generator source's current")
    parser.add_argument("--supply", type=supply_argument, action="append", required=True,
                        metavar="VECTOR:VOLTS")
    parser.add_argument("--f", type=float, required=True, help="carrier frequency")
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--window", type=float, nargs=2, action="append", required=True,
                        metavar=("START", "STOP"))
    args = parser.parse_args(argv)

    try:
        plot = rawfile.read(args.rawfile)
        if plot.names[0].lower() != "time":
            raise MeasurementError(f"{args.rawfile}: plot '{plot.plotname}' is not a transient")
        supplies = [(name, plot.real(name), volts) for name, volts in args.supply]
        steps, summary = measure(plot.real("time"), plot.real(args.out), plot.real(args.in_node),
                                 plot.real(args.in_current), supplies, args.window, args.f,
                                 args.load)
    except (rawfile.RawFileError, MeasurementError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    for key in ("op1db_dbm", "pae_pct", "gain_ss_db", "gain_backoff_db", "pin1db_dbm"):
        print(f"{key} = {summary[key]:.4f}")
    for number, step in enumerate(steps, 1):
        for key in ("pin_dbm", "pout_dbm", "gain_db", "pdc_mw"):
            print(f"{key}_{number} = {step[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
