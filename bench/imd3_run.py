"""IMD3 at 2.00 dBm per output tone: small-signal gain, then one two-tone transient at two levels.

The gain and the transient are two ngspice runs, since the controller's co-simulation can't be
run a second time within one."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.deck import command, compose, figure, run  # noqa: E402
from meas import rawfile  # noqa: E402
from meas.steps import plateau_windows  # noqa: E402
from meas.twotone import measure  # noqa: E402

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "imd3.sp")
TARGET_DBM = 2.0
STEP_DB = 2.0  # dstep in the deck
EDGE = 0.2e-9  # the level step's rise in the deck
F1_HZ, F2_HZ = 2.40e9, 2.42e9
WINDOW = 50e-9  # one period of the 20 MHz grid that holds both tones and both IM3 products
# The first window opens 25 ns after the tones start and the second 20 ns after the step. Until
# then the driver's drain feed and the cascode gate are still moving, and at ss_hot, where the
# chain sits near an IMD3 null, a window's IMD3 swings by over 1 dB. After them, 50 ns windows
# read within 0.08 dB of 100 ns ones at tt, ss_hot, ss_cold and ff_hot (300 ns runs with the bias
# nodes saved, cut into windows afterwards).
START_SETTLE = 25e-9
STEP_SETTLE = 20e-9


@dataclass(frozen=True)
class Timing:
    """Tones, window length and the settling ahead of each window of one two-tone run."""
    f1: float = F1_HZ
    f2: float = F2_HZ
    window: float = WINDOW
    start_settle: float = START_SETTLE
    step_settle: float = STEP_SETTLE

    @property
    def first_step(self):
        return self.start_settle + self.window

    @property
    def stop(self):
        return self.first_step + EDGE + self.step_settle + self.window

    def params(self):
        return {"f1": f"{self.f1:.6g}", "f2": f"{self.f2:.6g}",
                "tfirst": f"{self.first_step * 1e9:.4f}n", "tstop": f"{self.stop * 1e9:.4f}n"}


GAIN_CONTROL = """.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let gain_ss = db(2*v(rfout))
echo "gain_ss_db = $&gain_ss"
.endc
.end
"""


def imd3(folder=None, params=None, schematic=False, timing=Timing(), target_dbm=TARGET_DBM):
    """Figures of one IMD3 measurement at target_dbm per output tone, in the order they are printed."""
    params = dict(params or {})
    params.update(timing.params())
    deck = compose(BENCH, params, schematic)
    gain = figure(run("gain", deck[:deck.lower().index("\n.control")] + "\n" + GAIN_CONTROL, folder),
                  "gain_ss_db")
    figures = {"gain_ss_db": gain}

    # first level 1 dB under the one that the small-signal gain gives
    base = target_dbm - gain - 1
    figures["pin_tone_dbm"] = base
    params["base"] = f"{base:.4f}"
    run("imd3", compose(BENCH, params, schematic), folder)

    plot = rawfile.read(os.path.join(folder or os.environ["SIGNOFF_DIR"], "imd3.raw"))
    time = plot.real("time")
    settle = min(timing.start_settle, timing.step_settle)
    windows = plateau_windows(time, plot.real("v(lvl)"), timing.window, settle=settle)
    results, summary = measure(time, plot.real("v(rfout)"), windows, timing.f1, timing.f2, 50.0,
                               target_dbm, input_step_db=STEP_DB)
    for number, result in enumerate(results, 1):
        for name, value in result.items():
            figures[f"{name}_{number}"] = value
    figures.update(summary)
    return figures


def views():
    """Both views at the same corner, side by side in their own folders: the core's schematic with
    its estimated wire loads, and signoff's netlist of the core."""
    root = os.environ["SIGNOFF_DIR"]
    with ThreadPoolExecutor(2) as pool:
        schematic = pool.submit(imd3, os.path.join(root, "schematic"), None, True)
        extracted = pool.submit(imd3, os.path.join(root, "extracted"), None, False)
        schematic, extracted = schematic.result(), extracted.result()
    return {"imd3_schematic_dbc": schematic["imd3_dbc"], "imd3_extracted_dbc": extracted["imd3_dbc"],
            "gain_ss_schematic_db": schematic["gain_ss_db"], "gain_ss_extracted_db": extracted["gain_ss_db"],
            "imd3_diff_db": abs(schematic["imd3_dbc"] - extracted["imd3_dbc"])}


def main():
    # --views: the same measurement on the core's schematic (with its estimated wire loads) and on
    # signoff's netlist of the core, for the record of the two views
    figures = views() if sys.argv[1:] == ["--views"] else imd3()
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    command("imd3", main)
