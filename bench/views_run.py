"""The schematic with estimated wire loads against the extracted core: S-parameters of the chain
and each RF stage's Y-parameters at 2.4 GHz, both at the same corner."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.deck import CORE_LOADS, command, compose, figure, inline, run  # noqa: E402
from meas import rawfile  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SPARAM = os.path.join(HERE, "sparam.sp")
STAGE_Y = os.path.join(HERE, "stage_y.sp")
VIEWS = ("schematic", "extracted")
BAND = (2.3e9, 2.5e9)
CARRIER = 2.4e9
Y_NAMES = [f"{stage}_y{port}" for stage in ("drv", "out") for port in ("11", "21", "12", "22")]


def copy_loads():
    """The estimated loads once more for each copy of the core in the Y deck."""
    lines = [line for line in inline(CORE_LOADS) if line[:1] in "xX"]
    copies = []
    for copy in ("xya", "xyb"):
        for line in lines:
            words = line.split()
            copies.append(" ".join([words[0] + copy] + [w.replace("xdut.", f"{copy}.") for w in words[1:]]))
    return copies


def with_lines(text, lines):
    control = text.index("\n.control")
    return text[:control + 1] + "\n".join(lines) + text[control:]


def s_parameters(folder):
    """|S21| in dB at the carrier and |S11| in dB over the band, from sparam.raw."""
    plot = rawfile.read(os.path.join(folder, "sparam.raw"))
    frequency = plot.real("frequency")
    s21, s11 = plot.real("s21db"), plot.real("s11db")
    band = (frequency >= BAND[0] - 1) & (frequency <= BAND[1] + 1)
    if band.sum() < 2:
        raise rawfile.RawFileError("sparam.raw has too few points in 2.3-2.5 GHz")
    return float(np.interp(CARRIER, frequency, s21)), frequency[band], s11[band]


def view(name):
    schematic = name == "schematic"
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    run("sparam", compose(SPARAM, schematic=schematic), folder)
    s21, frequency, s11 = s_parameters(folder)
    deck = compose(STAGE_Y, schematic=schematic)
    if schematic:
        deck = with_lines(deck, copy_loads())
    output = run("stage_y", deck, folder)
    y = {key: complex(figure(output, f"{key}_re_ms"), figure(output, f"{key}_im_ms")) for key in Y_NAMES}
    return {"s21": s21, "frequency": frequency, "s11": s11, "y": y}


def compare(schematic, extracted):
    """The figures of both views and their differences."""
    if not np.allclose(schematic["frequency"], extracted["frequency"]):
        raise rawfile.RawFileError("the two views' S-parameters are on different frequencies")
    figures = {}
    for name, result in (("sch", schematic), ("ext", extracted)):
        figures[f"s21_{name}_db"] = result["s21"]
        figures[f"s11_{name}_db"] = float(np.max(result["s11"]))
        for key, value in result["y"].items():
            figures[f"{key}_{name}_re_ms"] = value.real
            figures[f"{key}_{name}_im_ms"] = value.imag
    figures["s21_diff_db"] = abs(schematic["s21"] - extracted["s21"])
    figures["s11_diff_db"] = float(np.max(np.abs(schematic["s11"] - extracted["s11"])))
    for key in Y_NAMES:
        a, b = schematic["y"][key], extracted["y"][key]
        figures[f"{key}_diff_pct"] = 100 * abs(a - b) / max(abs(b), 1e-12)
    return figures


def main():
    results = {name: view(name) for name in VIEWS}
    for name, value in compare(results["schematic"], results["extracted"]).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    command("views", main)
