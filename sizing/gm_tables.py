"""gm/ID tables of the driver and output-stage devices from the gmsweep run."""

import argparse
import os
import re
import sys

import numpy as np
from scipy.signal import savgol_filter

from layout.netlist import flatten, merge_fingers, read_subcircuits
from meas import rawfile

RUN_DIR = "build/signoff/gm_sweep.sim.gmsweep/spec/gmsweep/tt"
IQ_DIR = "build/signoff/dablin.sim.iq/spec/iq"
OUT_DIR = "build/sizing"
IP_DIR = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "ip")

TEMPERATURES = {"cold": -40, "room": 27, "hot": 85}

# The sweep deck instantiates these subcircuits from ip/; each device's size is read from there.
# The stage currents are the ones that the iq bench prints at tt and each temperature.
DEVICES = {
    "lv": {"stage": "M1 driver", "file": "driver.spice", "subcircuit": "driver", "device": "M1", "vector": "vd1#branch",
           "figure": "driver_ma", "bias": "Vds at vdd"},
    "hv": {"stage": "M2 under M3", "file": "cascode.spice", "subcircuit": "cascode", "device": "M2",
           "vector": "vd2#branch", "figure": "output_ma", "bias": "vcas 0.46 V under vdd33"},
}

# Savitzky-Golay fit over 21 points of 2 mV: wide enough to keep the third derivative clean
# of solver noise, narrow against the 100 mV scale of the gm3 features.
WINDOW = 21
ORDER = 5


class SizingError(RuntimeError):
    pass


def device_size(path, subcircuit, name):
    """Model, W (um), L (um) and fingers of one device of a subcircuit, its fingers joined."""
    try:
        subcircuits = read_subcircuits([path])
        if subcircuit not in subcircuits:
            raise SizingError(f"{path}: no subcircuit {subcircuit}")
        devices = merge_fingers(flatten(subcircuits, subcircuit))
    except (KeyError, ValueError) as error:
        raise SizingError(f"{path}: {error}") from error
    if name not in devices:
        raise SizingError(f"{path}: no device {name}")
    device = devices[name]
    return device.model, device.w, device.l, device.ng


def label(device, ip_dir=IP_DIR):
    info = DEVICES[device]
    model, width, length, fingers = device_size(os.path.join(ip_dir, info["file"]), info["subcircuit"],
                                                info["device"])
    return (f"{info['stage']}: {model}, {fingers} x {width / fingers:g} um, L {length:g} um",
            width)


def stage_currents(iq_dir, temperature):
    """Both stage currents (A) from the iq run at tt and one temperature."""
    path = os.path.join(iq_dir, f"tt_temp_{float(temperature)}", "run.log")
    if not os.path.exists(path):
        raise SizingError(f"{path} is missing; run the iq bench at tt with --at temp=-40,27,85")
    with open(path) as handle:
        text = handle.read()
    currents = {}
    for device, info in DEVICES.items():
        found = re.findall(rf"^{info['figure']} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not found:
            raise SizingError(f"{path}: no line '{info['figure']} = number'")
        currents[device] = float(found[-1]) * 1e-3
        if currents[device] <= 0:
            raise SizingError(f"{path}: {info['figure']} is not positive")
    return currents


def derivatives(vgs, current):
    """gm1, gm2 and gm3 as Taylor coefficients: gm2 = Id''/2, gm3 = Id'''/6."""
    steps = np.diff(vgs)
    if len(vgs) < 3 * WINDOW or np.ptp(steps) > 1e-6 * np.mean(steps) or np.mean(steps) <= 0:
        raise SizingError("the Vgs sweep must be uniform, rising and long enough")
    step = float(np.mean(steps))
    gm1 = savgol_filter(current, WINDOW, ORDER, deriv=1, delta=step)
    gm2 = savgol_filter(current, WINDOW, ORDER, deriv=2, delta=step) / 2
    gm3 = savgol_filter(current, WINDOW, ORDER, deriv=3, delta=step) / 6
    return gm1, gm2, gm3


def sweep(run_dir, device, tag):
    path = os.path.join(run_dir, f"gm_{device}_{tag}.raw")
    plot = rawfile.read(path)
    vgs = plot.real(plot.names[0])
    current = -plot.real(DEVICES[device]["vector"])
    if np.any(current[vgs > 0.3] <= 0):
        raise SizingError(f"{path}: drain current is not positive above Vgs 0.3 V")
    gm1, gm2, gm3 = derivatives(vgs, current)

    # drop the ends, where the fit has only one side
    inner = slice(WINDOW // 2, -(WINDOW // 2))
    table = {"vgs": vgs, "id": current, "gm_id": gm1 / current,
             "gm1": gm1, "gm2": gm2, "gm3": gm3}
    return {key: values[inner] for key, values in table.items()}


def at_current(table, target):
    """Values at the Vgs where Id reaches target; Id rises monotonically in the sweep."""
    current = table["id"]
    if not (current[0] < target < current[-1]):
        raise SizingError(f"{target * 1e3:.2f} mA is outside the sweep")
    if np.any(np.diff(current) <= 0):
        raise SizingError("drain current does not rise monotonically with Vgs")
    return {key: float(np.interp(target, current, values)) for key, values in table.items()}


def gm3_zeros(table, low_current=1e-6):
    """Vgs of every sign change of gm3 above a current floor, where solver noise rules."""
    valid = table["id"] > low_current
    gm3 = table["gm3"]
    zeros = []
    for index in np.nonzero(valid[:-1] & valid[1:] & (np.sign(gm3[:-1]) != np.sign(gm3[1:])))[0]:
        fraction = gm3[index] / (gm3[index] - gm3[index + 1])
        zeros.append({key: float(values[index] + fraction * (values[index + 1] - values[index]))
                      for key, values in table.items()})
    return zeros


def write_csv(path, name, temperature, table):
    header = (f"generated by sizing/gm_tables.py from sizing/gm_sweep.sp, do not edit\n"
              f"{name}, {temperature} C, tt\n"
              f"gm2 = Id''/2 and gm3 = Id'''/6 (Taylor coefficients)\n"
              "vgs_v,id_a,gm_id_per_v,gm1_a_per_v,gm2_a_per_v2,gm3_a_per_v3")
    columns = np.column_stack([table[key] for key in ("vgs", "id", "gm_id", "gm1", "gm2", "gm3")])
    np.savetxt(path, columns, delimiter=",", header=header, fmt="%.6e")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=RUN_DIR)
    parser.add_argument("--iq-dir", default=IQ_DIR)
    parser.add_argument("--out-dir", default=OUT_DIR)
    parser.add_argument("--ip-dir", default=IP_DIR)
    args = parser.parse_args(argv)

    try:
        os.makedirs(args.out_dir, exist_ok=True)
        for device, info in DEVICES.items():
            title, width = label(device, args.ip_dir)
            for tag, temperature in TEMPERATURES.items():
                table = sweep(args.run_dir, device, tag)
                write_csv(os.path.join(args.out_dir, f"gm_{device}_{tag}.csv"),
                          title, temperature, table)

                current = stage_currents(args.iq_dir, temperature)[device]
                bias = at_current(table, current)
                name = f"{device}_{tag}"
                print(f"{name}_bias_ma = {current * 1e3:.4f}")
                print(f"{name}_bias_vgs_v = {bias['vgs']:.4f}")
                print(f"{name}_bias_gm_id = {bias['gm_id']:.3f}")
                print(f"{name}_bias_gm3_a_per_v3 = {bias['gm3']:.5g}")
                print(f"{name}_bias_gm3_over_gm1 = {bias['gm3'] / bias['gm1']:.4g}")
                print(f"{name}_bias_gm3_sign = {int(np.sign(bias['gm3']))}")
                print(f"{name}_bias_density_ua_per_um = {bias['id'] * 1e6 / width:.3f}")
                zeros = gm3_zeros(table)
                if not zeros:
                    raise SizingError(f"{name}: gm3 never crosses zero in the sweep")
                for count, zero in enumerate(zeros, 1):
                    print(f"{name}_gm3_zero{count}_vgs_v = {zero['vgs']:.4f}")
                    print(f"{name}_gm3_zero{count}_gm_id = {zero['gm_id']:.3f}")
                    print(f"{name}_gm3_zero{count}_density_ua_per_um = "
                          f"{zero['id'] * 1e6 / width:.3f}")
    except (rawfile.RawFileError, SizingError, OSError) as error:
        print(f"gm_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
