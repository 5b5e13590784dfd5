"""Gain of the whole chain's 2.4 GHz tone, from the chain bench's raw file."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import rawfile  # noqa: E402
from meas.spectrum import MeasurementError, bins, check_waveform, dbm, window_spectrum  # noqa: E402

CARRIER = 2.4e9
AVAILABLE_DBM = -30.0
WINDOW = (9.020e-6, 9.030e-6)  # 24 periods, 20 ns after the tone starts


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "chain.raw"))
    time, out = check_waveform(plot.real("time"), plot.real("v(rfout)"), "output")
    spectrum, _ = window_spectrum(time, out, *WINDOW, CARRIER, "output")
    pout = dbm(spectrum[bins(CARRIER, WINDOW[1] - WINDOW[0], "the carrier")], 50.0)
    print(f"pout_dbm = {pout:.4f}")
    print(f"gain_db = {pout - AVAILABLE_DBM:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, rawfile.RawFileError, KeyError, OSError) as error:
        print(f"chain_post: {error}", file=sys.stderr)
        sys.exit(1)
