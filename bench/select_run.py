"""Shift of gain and stage currents with each wired test-mux channel selected, one run a channel.

Each run holds its own idle reference, so the shift is read within one simulation."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench import tester  # noqa: E402
from bench.deck import SimulationError, command, compose, figure, run  # noqa: E402
from meas import rawfile  # noqa: E402
from meas.spectrum import bins, check_waveform, dbm, window_spectrum  # noqa: E402

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "select.sp")
CODES = (0, 1, 2, 3, 4, 5, 7)
CARRIER = 2.4e9
AVAILABLE_DBM = -30.0
# 6 periods, 3 ns after the tone is fully on
IDLE_WINDOW = (3.004e-6, 3.0065e-6)
SELECTED_WINDOW = (7.004e-6, 7.0065e-6)


def gain_db(time, out, window):
    spectrum, _ = window_spectrum(time, out, *window, CARRIER, "output")
    return dbm(spectrum[bins(CARRIER, window[1] - window[0], "the carrier")], 50.0) - AVAILABLE_DBM


def deck(code):
    """The bench with the tester's sources for one word ahead of its control block, and the
    selected channel's select line read where the stage currents are."""
    text = compose(BENCH)
    control = text.index("\n.control")
    text = text[:control + 1] + tester.sources(tester.select(code)) + text[control + 1:]
    check = (f"meas tran sel_idle_v max v(xdut.sel{code}) from=2.5u to=2.9u\n"
             f"meas tran sel_on_v min v(xdut.sel{code}) from=6.5u to=6.9u\n"
             f"echo \"sel_idle_v = $&sel_idle_v\"\necho \"sel_on_v = $&sel_on_v\"\n")
    if text.count("\nsave v(rfout) v(gate) ") != 1:
        raise SimulationError("select.sp's save line has changed")
    text = text.replace("\nsave v(rfout) v(gate) ", f"\nsave v(rfout) v(gate) v(xdut.sel{code}) ")
    end = text.index("\n.endc")
    return text[:end + 1] + check + text[end + 1:]


def channel(code):
    folder = os.path.join(os.environ["SIGNOFF_DIR"], f"code{code}")
    output = run("select", deck(code), folder)
    plot = rawfile.read(os.path.join(folder, "select.raw"))
    time, out = check_waveform(plot.real("time"), plot.real("v(rfout)"), "output")
    # a word that never reached the mux would leave both windows idle and the shifts at zero
    if figure(output, "sel_on_v") < 0.9 * float(os.environ["SIGNOFF_VDD"]) or figure(output, "sel_idle_v") > 0.1:
        raise SimulationError(f"code {code}: sel{code} did not go from low to high with the word")
    idle, selected = gain_db(time, out, IDLE_WINDOW), gain_db(time, out, SELECTED_WINDOW)
    return {"gain_idle_db": idle, "s21_shift_db": abs(selected - idle),
            "iq_shift_pct": max(figure(output, "drv_shift_pct"), figure(output, "out_shift_pct"))}


def worst(figures, name):
    return max(result[name] for result in figures.values())


def main():
    figures = {code: channel(code) for code in CODES}
    for code, result in figures.items():
        for name, value in result.items():
            print(f"{name}_code{code} = {value:.5f}")
    print(f"s21_shift_db = {worst(figures, 's21_shift_db'):.5f}")
    print(f"iq_shift_pct = {worst(figures, 'iq_shift_pct'):.5f}")


if __name__ == "__main__":
    command("select", main)
