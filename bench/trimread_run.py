"""The tester's DC reading of one part at the nominal codes, the trim rule's codes from it, and
the part's stage currents and quiescent power from a DC run at those codes."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench import trim_rule  # noqa: E402
from bench.deck import SimulationError, command, compose, nominal_codes, run, timed  # noqa: E402

FOLDER = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(FOLDER, "trimread.sp")
CODE_RANGE = range(16)

READINGS = ("tp_zero", "tp_vss", "tp_cal", "tp_vg1", "tp_vg2", "tp_vs1", "tp_vs2", "tp_vcas")
INFERRED = ("cal_r_ohm", "i_drv_inferred_ma", "i_out_inferred_ma")
ACTUAL = ("node_vcal", "node_vg1", "node_vg2", "node_vs1", "node_vs2", "node_vcasdc",
          "i_drv_actual_ma", "i_out_actual_ma", "err_drv_pct", "err_out_pct")
CODES = ("trim_d_code", "trim_o_code")
QUIESCENT = ("driver_ma", "output_ma", "vdd12_mw", "vdd33_mw", "pdc_mw")

QUIESCENT_DECK = """Dablin stage currents and quiescent power at one pair of trim codes, mission mode
.include {dut}
.option method=gear reltol=1e-4 klu
.csparam code_d={{trim_d_code}} code_o={{trim_o_code}}

* Supplies
vsup12 vdd12_src 0 pwl(0 0 1u {{vdd}})
rsup12 vdd12_src vdd12 0.2
vsup33 vdd33_src 0 pwl(0 0 1u {{vdd33}})
rsup33 vdd33_src vdd33 0.2

* Controller held in reset, tester on tp
vtck tck_src 0 0
rtck tck_src tck 50
vtdi tdi_src 0 0
rtdi tdi_src tdi 50
vtrst trst_src 0 0
rtrst trst_src trst_n 50
rtester tp 0 10meg

* RF ports terminated
rrfin rfin 0 50
rrfout rfout 0 50

.control
set num_threads=1
save v(vdd12_src) v(vdd33_src) i(vsup12) i(vsup33) l.xdut.xl1.l1#branch l.xdut.xl3.l1#branch
tran 10n 8u 0 20n
meas tran v12 avg v(vdd12_src) from=7u to=8u
meas tran v33 avg v(vdd33_src) from=7u to=8u
meas tran i12 avg i(vsup12) from=7u to=8u
meas tran i33 avg i(vsup33) from=7u to=8u
meas tran idrv avg l.xdut.xl1.l1#branch from=7u to=8u
meas tran iout avg l.xdut.xl3.l1#branch from=7u to=8u
let driver_ma = 1000*idrv
let output_ma = 1000*iout
let vdd12_mw = -1000*i12*v12
let vdd33_mw = -1000*i33*v33
let pdc_mw = vdd12_mw + vdd33_mw
let trim_d_code = code_d
let trim_o_code = code_o
print driver_ma output_ma vdd12_mw vdd33_mw pdc_mw trim_d_code trim_o_code
.endc
.end
"""


def figures(output, names):
    """Each name's value in ngspice's output, where it must be printed once as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"'{name} = number' is printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise SimulationError(f"{name} reads {found[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} reads {found[0]!r}")
        values[name] = value
    return values


def trim_code(value, name):
    if value != round(value) or round(value) not in CODE_RANGE:
        raise SimulationError(f"{name} reads {value!r}, not a trim code")
    return int(round(value))


def parse_reading(output):
    """The tester's readings, the figures inferred from them, the true ones, and the codes set."""
    values = figures(output, READINGS + INFERRED + ACTUAL + CODES)
    for name in CODES:
        values[name] = trim_code(values[name], name)
    return values


def figures_at_codes(output, names, driver_code, output_code, run):
    """The named figures of a run that must also print the trim codes it simulated, and those
    codes must be the given ones."""
    values = figures(output, names + CODES)
    simulated = tuple(trim_code(values.pop(name), name) for name in CODES)
    if simulated != (driver_code, output_code):
        raise SimulationError(f"the {run} simulated codes {simulated}, not {(driver_code, output_code)}")
    return values


def parse_quiescent(output, driver_code, output_code):
    values = figures_at_codes(output, QUIESCENT, driver_code, output_code, "DC run")
    # Each stage's current comes in through its drain coil and each supply delivers power, so a
    # figure at or under zero has been read the wrong way round
    for name in QUIESCENT:
        if values[name] <= 0:
            raise SimulationError(f"{name} reads {values[name]!r}, not a positive figure")
    return values


def codes(readings):
    """The rule's driver and output-stage codes for a part read at the nominal codes."""
    read_codes = (readings["trim_d_code"], readings["trim_o_code"])
    if read_codes != nominal_codes():
        raise SimulationError(f"the part was read at codes {read_codes}, not at the nominal {nominal_codes()}")
    try:
        return trim_rule.codes(readings, read_codes)
    except trim_rule.RuleError as error:
        raise SimulationError(f"trim rule: {error}") from error


def reading(folder, conditions=None):
    """The tester's reading at the corner, or with conditions (temp and supplies, as
    bench.deck.nominal_conditions gives them) in place of the corner's own."""
    if conditions is None:
        return parse_reading(run("trimread", compose(BENCH), folder))
    supplies = {name: value for name, value in conditions.items() if name != "temp"}
    return parse_reading(run("trimread", compose(BENCH, supplies, temp=conditions["temp"]), folder))


def quiescent(folder, driver_code, output_code):
    bench = os.path.join(folder, "quiescent_bench.sp")
    with open(bench, "w") as handle:
        handle.write(QUIESCENT_DECK.format(dut=os.path.join(FOLDER, "dut.spice")))
    deck = compose(bench, {"trim_d_code": driver_code, "trim_o_code": output_code})
    return parse_quiescent(run("quiescent", deck, folder), driver_code, output_code)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    readings, read_wall = timed(reading, folder)
    driver_code, output_code = codes(readings)
    power, dc_wall = timed(quiescent, folder, driver_code, output_code)

    for name in READINGS + INFERRED + ACTUAL:
        print(f"{name} = {readings[name]:.7g}")
    print(f"read_d_code = {readings['trim_d_code']}")
    print(f"read_o_code = {readings['trim_o_code']}")
    print(f"trim_d_code = {driver_code}")
    print(f"trim_o_code = {output_code}")
    for name in QUIESCENT:
        print(f"dc_{name} = {power[name]:.6g}")
    print(f"# reading run {read_wall:.0f} s wall, DC run {dc_wall:.0f} s wall")


if __name__ == "__main__":
    command("trimread", main)
