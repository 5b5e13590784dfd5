"""The tester's trim rule: both trim codes from one DC reading of the part through the mux.

The tester reads the part at the nominal codes of ip/trim.spice (bench/trimread.sp): the
calibration resistor, the idle level, vg1, vg2, vs1, vs2 and vcas. From them:

- The output-stage code holds the output stage's current at its typical value. Each output
  code adds the same mirror width to the denominator of the current, so the current's inverse
  rises linearly with the code, I(c) = I(r) (c_r + OFFSET) / (c + OFFSET), and the code that
  gives the target is c = (c_r + OFFSET) I(r) / I_target - OFFSET, rounded.
- The driver code is a linear function of the readings, aimed at the gm3 cancellation rather than
  at a current: its coefficients come from the chain's model at the five locked corners and the
  corner crossings (tools/trim_rule_fit.py writes bench/trim_rule.toml). The input match bounds it
  from below (DRIVER_LOWEST).
"""

import math
import os
import tomllib

RULE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "trim_rule.toml")
CODES = range(16)
# A lower driver code raises the driver's current and gm, and with them the real part of its
# input, which detunes the input match; fast transistors, cold, with wcs passives leave the least
# margin. There S11 over the band reads -7.74 dB at code 2 and -8.36 dB at code 3 (output code 2;
# 0.13 dB better at output code 8), about 0.6 dB a code (rulesparam at ff_cold_wcs, extracted
# core), so the rule sets no driver code under 3.
DRIVER_LOWEST = 3
DRIVER_CODES = range(DRIVER_LOWEST, CODES[-1] + 1)

# the output stage's current at code 8 and tt as the tester infers it (trimread at tt on the
# extracted core; the coil carries 21.43 mA)
OUTPUT_TARGET_MA = 21.57
# 1/I against the output code is a line that crosses zero 34 codes under code 0, within 0.25% at
# every code (biastrim at tt: 26.57 mA at code 0, 18.42 mA at code 15)
OUTPUT_OFFSET = 34.0
# the readings that a driver rule may use, and where each comes from in the tester's record
FEATURES = {
    "vg1": "tp_vg1",
    "vg2": "tp_vg2",
    "vcas": "tp_vcas",
    "vs1": "tp_vs1",
    "vs2": "tp_vs2",
    "r_cal": "cal_r_ohm",
    "i_drv": "i_drv_inferred_ma",
    "i_out": "i_out_inferred_ma",
}


class RuleError(ValueError):
    """A reading that the rule can't use, or a rule file that is not whole."""


def clamp(code, codes=CODES):
    return min(max(code, codes[0]), codes[-1])


def number(readings, name):
    try:
        value = float(readings[name])
    except (KeyError, TypeError, ValueError):
        raise RuleError(f"the reading has no number for {name}") from None
    if not math.isfinite(value):
        raise RuleError(f"{name} reads {value!r}")
    return value


def output_code(readings, read_code):
    """The output code whose current is nearest the target, from the current read at read_code."""
    current = number(readings, "i_out_inferred_ma")
    if current <= 0:
        raise RuleError(f"the output stage's inferred current reads {current} mA, not a positive current")
    exact = (read_code + OUTPUT_OFFSET) * current / OUTPUT_TARGET_MA - OUTPUT_OFFSET
    return clamp(round(exact))


def feature(readings, name):
    if name not in FEATURES:
        raise RuleError(f"the rule names a reading '{name}' that the tester does not take")
    return number(readings, FEATURES[name])


def load(path=RULE):
    """The driver's coefficients: intercept and one slope per named reading."""
    try:
        with open(path, "rb") as handle:
            rule = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"{path}: {error}") from None
    driver = rule.get("driver")
    if not isinstance(driver, dict) or not isinstance(driver.get("slopes"), dict) or "intercept" not in driver:
        raise RuleError(f"{path} has no [driver] intercept and slopes")
    for name, value in driver["slopes"].items():
        if name not in FEATURES or not isinstance(value, (int, float)):
            raise RuleError(f"{path}: slope {name} = {value!r} is not a slope of a reading")
    return driver


def driver_exact(readings, driver):
    """The driver code before rounding and the ends of DRIVER_CODES."""
    return driver["intercept"] + sum(slope * feature(readings, name) for name, slope in driver["slopes"].items())


def driver_code(readings, driver):
    return clamp(round(driver_exact(readings, driver)), DRIVER_CODES)


def codes(readings, read_codes, driver=None):
    """Driver and output codes for the part read at read_codes (driver, output)."""
    driver = load() if driver is None else driver
    return driver_code(readings, driver), output_code(readings, read_codes[1])
