"""The chain's model against the transistors: IMD3 at 2.00 dBm per output tone, same corner.

The model takes every term from runs of each stage alone with its real source and load
(model/blocks.py); no run of the whole chain enters it."""

import copy
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.deck import command, timed  # noqa: E402
from bench.imd3_run import STEP_DB, TARGET_DBM, imd3  # noqa: E402
from meas.twotone import interpolate  # noqa: E402
from model import blocks as block_runs  # noqa: E402
from model.chain import GRID_HZ, TONE_HZ, ModelError, fit_chain, joined  # noqa: E402

# single-tone levels above the one that gives the target linearly; the two-tone peak is +6 dB
TONE_OFFSETS_DB = (-6.0, -3.0, 0.0, 2.0, 4.0, 6.0, 8.0)
# the small-signal level sits at least 10 dB under the lowest of them at every corner: the
# extracted core's 27 dB of gain at the cold corners puts that one near -31 dBm
SMALL_DBM = -50.0
# the stages are fitted over the gate swings of the transistor run's upper window
FIT_DBM = TARGET_DBM + 1.5
TONE_INDEX = int(round(TONE_HZ / GRID_HZ)) - 1


def tone_levels(driver_side, output_side):
    """The single-tone runs' source levels, from the joined linear network's gain."""
    out = joined(driver_side, output_side)[3][TONE_INDEX]
    linear = TARGET_DBM - 20 * np.log10(2 * abs(out))
    return [SMALL_DBM] + [linear + offset for offset in TONE_OFFSETS_DB]


def fit_envelopes(chain, blocks):
    """Each stage's terms at RF from its own block's single tone, and the fit residual of each.

    The driver is fitted on v(cut)/source, so the input network's own change with level goes
    with it. The output stage is fitted on v(rfout)/source from the interstage's Thevenin source,
    so its gate's own change goes with it, which the linear h_v otherwise misses. Each takes the
    model's linear gate amplitude at the level as its abscissa. The driver's second harmonic at
    the cut, referred back through the block's own network at 4.8 GHz, gives its even term; the
    output stage's second harmonic reaches no other stage, so it has none."""
    cut, _, _, out = (values[TONE_INDEX] for values in joined(blocks.driver_side, blocks.output_side))
    open_voltage = blocks.driver_side.open_voltage[TONE_INDEX]
    levels = blocks.driver_tone.levels
    source = np.abs(block_runs.source_phasor(levels))
    if not np.array_equal(levels, blocks.output_tone.levels):
        raise ModelError("the two blocks' single tones were run at different levels")
    gate1 = abs(chain.h_in[TONE_INDEX]) * source
    gate2 = abs(chain.h_in[TONE_INDEX] * chain.h_v[TONE_INDEX]) * source
    residuals = {
        "tone_fit_residual_driver": chain.driver.fit_envelope(gate1, blocks.driver_tone.gain("g2in"), cut),
        "tone_fit_residual_output": chain.output.fit_envelope(
            gate2, blocks.output_tone.gain("rfout", abs(open_voltage)), out / open_voltage),
    }

    side = blocks.driver_side
    index = 2 * (TONE_INDEX + 1) - 1
    load = block_runs.load_admittance(blocks.driver_tone.termination, side.frequency[index])
    second_cut = side.open_voltage[index] / (1 + side.impedance[index] * load)
    transfer = second_cut / (side.gate_open[index] + side.gate_per_amp[index] * load * second_cut)
    # the gate's tone carries h_in's phase and the generator's sine
    rotation = np.exp(-2j * (np.angle(chain.h_in[TONE_INDEX]) - np.pi / 2))
    second = blocks.driver_tone.seconds["g2in"] / transfer * rotation
    residuals["second_fit_residual_driver"] = chain.driver.fit_second(gate1[1:], second[1:])
    return residuals


def characterise(folder, params=None, with_blocks=False):
    """Block runs and fits at this corner: the chain model and each stage's fit residual, and
    with with_blocks the block runs too."""
    blocks = block_runs.simulate(os.path.join(folder, "blocks"), params, tone_levels)
    chain = fit_chain(blocks, FIT_DBM)
    residuals = fit_envelopes(chain, blocks)
    return (chain, residuals, blocks) if with_blocks else (chain, residuals)


def second_ratio(chain):
    """The driver's second harmonic against its polynomial's alone, at the level that gives the
    target linearly."""
    swing = abs(chain.h_in[TONE_INDEX]) * abs(block_runs.source_phasor(TARGET_DBM - chain.gain()))
    polynomial = copy.copy(chain.driver)
    polynomial.second = 0j
    return abs(chain.driver.describe_second(swing)[0] / polynomial.describe_second(swing)[0])


def predict(chain, first_dbm):
    """Model figures at the target, and at the transistor run's two drives."""
    drive = chain.drive_for(TARGET_DBM)
    result = chain.two_tone(drive)
    first, second = chain.two_tone(first_dbm), chain.two_tone(first_dbm + STEP_DB)
    return {
        "imd3_model_dbc": result["imd3_dbc"],
        "im3_low_model_dbc": result["im3_low_dbc"],
        "im3_high_model_dbc": result["im3_high_dbc"],
        "pin_model_dbm": drive,
        # the model read as the imd3 bench reads the transistors: two drives, interpolated
        "imd3_model_windows_dbc": interpolate([first["tone_dbm"], second["tone_dbm"]],
                                              [first["imd3_dbc"], second["imd3_dbc"]], TARGET_DBM),
        "gain_change_model_db": second["tone_dbm"] - first["tone_dbm"] - STEP_DB,
        "driver_a3_a1_dc": chain.driver.ratio(3),
        "output_a3_a1_dc": chain.output.ratio(3),
        "driver_a3_a1": chain.driver.rf_ratio(),
        "output_a3_a1": chain.output.rf_ratio(),
        "interstage_gain": chain.interstage(),
        "driver_second_ratio": second_ratio(chain),
        "chain_a3_a1": chain.chain_ratio(),
    }


def main():
    folder = os.environ["SIGNOFF_DIR"]
    started = time.process_time()

    # The block runs and the transistor two-tone run share no results, so they run side by side,
    # the blocks two at a time: the bench's wall time is the longer of the two, which sets the
    # tail of a whole sign-off run.
    with ThreadPoolExecutor(2) as pool:
        model = pool.submit(timed, characterise, folder)
        measured = pool.submit(timed, imd3, os.path.join(folder, "transistor"))
        (chain, residual), built = model.result()
        transistor, transistor_wall = measured.result()

    model_cpu = time.process_time()
    figures = predict(chain, transistor["pin_tone_dbm"])
    model_cpu = time.process_time() - model_cpu

    figures.update(residual)
    figures["imd3_transistor_dbc"] = transistor["imd3_dbc"]
    figures["gain_change_transistor_db"] = transistor["gain_change_db"]
    figures["imd3_err_db"] = abs(figures["imd3_model_dbc"] - transistor["imd3_dbc"])
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"# block runs and fits {built:.0f} s wall, transistor two-tone run "
          f"{transistor_wall:.0f} s wall, side by side; model prediction {model_cpu:.2f} s CPU "
          f"(process CPU in all {time.process_time() - started:.1f} s)")


def guarded():
    """A fit that the model refuses fails the bench like a failed simulation."""
    try:
        main()
    except ModelError as error:
        raise block_runs.SimulationError(f"model: {error}") from error


if __name__ == "__main__":
    command("model", guarded)
