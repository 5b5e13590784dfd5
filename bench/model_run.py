"""The chain's model against the transistors: IMD3 at 2.00 dBm per output tone, same corner."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.deck import command  # noqa: E402
from bench.imd3_run import STEP_DB, TARGET_DBM, imd3  # noqa: E402
from model import blocks as block_runs  # noqa: E402
from model.chain import ModelError, fit_chain  # noqa: E402

# single-tone levels above the one that gives the target linearly; the two-tone peak is +6 dB
TONE_OFFSETS_DB = (-6.0, -2.0, 2.0, 5.0, 8.0)
# the small-signal level sits at least 10 dB under the lowest of them at every corner: the
# extracted core's 27 dB of gain at the cold corners puts that one near -31 dBm
SMALL_DBM = -50.0
# the stages are fitted over the gate swings of the transistor run's upper window
FIT_DBM = TARGET_DBM + 1.5


def characterise(folder, params=None):
    """Block runs and fits at this corner: the chain model and its fit residual."""
    sweeps = block_runs.simulate(os.path.join(folder, "blocks"), params)
    chain = fit_chain(sweeps, FIT_DBM)
    linear = TARGET_DBM - chain.gain()
    levels = [SMALL_DBM] + [linear + offset for offset in TONE_OFFSETS_DB]
    tone = block_runs.tone(os.path.join(folder, "tone"), levels, params)
    residual = chain.fit_envelopes(tone.levels, tone.gate1, tone.gate2, tone.out)
    return chain, residual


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
        "gain_change_model_db": second["tone_dbm"] - first["tone_dbm"] - STEP_DB,
        "driver_a3_a1_dc": chain.driver.ratio(3),
        "output_a3_a1_dc": chain.output.ratio(3),
        "driver_a3_a1": chain.driver.rf_ratio(),
        "output_a3_a1": chain.output.rf_ratio(),
        "interstage_gain": chain.interstage(),
        "chain_a3_a1": chain.chain_ratio(),
    }


def timed(task, *args):
    """The task's result and its wall time."""
    started = time.time()
    result = task(*args)
    return result, time.time() - started


def main():
    folder = os.environ["SIGNOFF_DIR"]
    started = time.process_time()

    # The block runs with the single-tone run and the transistor two-tone run share no results,
    # so they run side by side, one ngspice process each: the bench's wall time is the longer of
    # the two, which sets the tail of a whole sign-off run.
    with ThreadPoolExecutor(2) as pool:
        model = pool.submit(timed, characterise, folder)
        measured = pool.submit(timed, imd3, os.path.join(folder, "transistor"))
        (chain, residual), built = model.result()
        transistor, transistor_wall = measured.result()

    model_cpu = time.process_time()
    figures = predict(chain, transistor["pin_tone_dbm"])
    model_cpu = time.process_time() - model_cpu

    figures["tone_fit_residual"] = residual
    figures["imd3_transistor_dbc"] = transistor["imd3_dbc"]
    figures["gain_change_transistor_db"] = transistor["gain_change_db"]
    figures["imd3_err_db"] = abs(figures["imd3_model_dbc"] - transistor["imd3_dbc"])
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"# block runs, single-tone run and fits {built:.0f} s wall, transistor two-tone run "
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
