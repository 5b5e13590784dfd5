"""Datasheet curves from a signoff run's folder: S-parameters, and Pout and PAE against Pin.

    python3 tools/datasheet_plots.py build/signoff/dablin/spec "CI run of commit abc1234"
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.p1db_post import CARRIER, WINDOW  # noqa: E402
from meas import rawfile  # noqa: E402
from meas.compression import measure_step, pae_pct  # noqa: E402
from meas.spectrum import MeasurementError  # noqa: E402
from meas.steps import plateau_windows  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "datasheet")
CORNERS = {"tt": (1.2, 3.3), "ss_hot": (1.08, 3.0), "ss_cold": (1.08, 3.0), "ff_cold": (1.32, 3.6),
           "ff_hot": (1.32, 3.6)}


def sparameters(spec, run):
    figure, (gain_axis, k_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        plot = rawfile.read(os.path.join(spec, "sparam", corner, "sparam.raw"))
        frequency = plot.scale.real / 1e9
        gain_axis.plot(frequency, plot.real("s21db"), label=f"S21 {corner}")
        if corner == "tt":
            gain_axis.plot(frequency, plot.real("s11db"), "k--", label="S11 tt")
            gain_axis.plot(frequency, plot.real("s22db"), "k:", label="S22 tt")
        k_axis.semilogy(frequency, plot.real("kfactor"), label=corner)
    gain_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_ylabel("dB")
    gain_axis.set_ylim(-30, 30)
    gain_axis.legend(fontsize=6)
    k_axis.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    k_axis.set_xlabel("frequency (GHz)")
    k_axis.set_ylabel("Rollett K")
    k_axis.legend(fontsize=6)
    figure.suptitle(f"S-parameters, extracted core, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "sparam.png"), dpi=100)


def compression(spec, run):
    figure, (pout_axis, pae_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner, (vdd, vdd33) in CORNERS.items():
        plot = rawfile.read(os.path.join(spec, "p1db", corner, "p1db.raw"))
        time = plot.real("time")
        supplies = [("i(vsup12)", plot.real("i(vsup12)"), vdd), ("i(vsup33)", plot.real("i(vsup33)"), vdd33)]
        steps = [measure_step(time, plot.real("v(rfout)"), plot.real("v(rfin)"), plot.real("i(vgen_i)"),
                              supplies, start, stop, CARRIER, 50.0)
                 for start, stop in plateau_windows(time, plot.real("v(lvl)"), WINDOW)]
        steps.sort(key=lambda step: step["pin_dbm"])
        pin = [step["pin_dbm"] for step in steps]
        pout = [step["pout_dbm"] for step in steps]
        pae = [pae_pct(step["pout_dbm"], step["pin_dbm"], step["pdc_mw"]) for step in steps]
        pout_axis.plot(pin, pout, marker=".", label=corner)
        pae_axis.plot(pin, pae, marker=".", label=corner)
    pout_axis.set_xlabel("input power delivered (dBm)")
    pout_axis.set_ylabel("output power (dBm)")
    pout_axis.legend(fontsize=6)
    pae_axis.set_xlabel("input power delivered (dBm)")
    pae_axis.set_ylabel("PAE (%)")
    pae_axis.legend(fontsize=6)
    figure.suptitle(f"Single tone at 2.4 GHz, extracted core, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "pout_pae.png"), dpi=100)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, run = argv[1], argv[2]
    os.makedirs(OUT, exist_ok=True)
    try:
        sparameters(spec, run)
        compression(spec, run)
    except (MeasurementError, rawfile.RawFileError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
