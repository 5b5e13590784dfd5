"""The chain model against the transistors at points that it was not fitted on (make model-check):
other driver codes at 2.00 dBm per output tone, and 5.00 dBm per tone at the nominal codes. With
--collect, the corners' tables go into one record in doc/records."""

import copy
import csv
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.deck import SimulationError, corner_tables, nominal_codes, record_tool, revision, write_record  # noqa: E402
from bench.imd3_run import TARGET_DBM, imd3  # noqa: E402
from bench.model_run import characterise  # noqa: E402
from model.chain import ModelError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = os.path.join(ROOT, "doc", "records", "model_check.csv")
REVISION_FOLDERS = ("ip", "bench", "meas", "model", "tools")
TABLE = "model_check.csv"
CORNERS = ("tt", "ss_hot")
DRIVER_CODES = (5, 10)
HIGH_DBM = 5.0
COLUMNS = ["corner", "trim_d_code", "trim_o_code", "pout_tone_dbm", "imd3_model_full_dbc",
           "imd3_model_kept_dbc", "imd3_transistor_dbc", "diff_full_db", "diff_kept_db",
           "fit_residual_driver", "fit_residual_output", "status"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def model_imd3(chain, power):
    return chain.two_tone(chain.drive_for(power))["imd3_dbc"]


def row(corner, codes, power, full, kept, transistor, residual, status="ok"):
    """One point of the table; model minus transistor, signed, for each model variant."""
    def number(value, digits=2):
        return "" if value is None else f"{value:.{digits}f}"

    def difference(model):
        return None if model is None or transistor is None else model - transistor

    return [corner, codes[0], codes[1], f"{power:.2f}", number(full), number(kept), number(transistor),
            number(difference(full)), number(difference(kept)),
            number(residual.get("tone_fit_residual_driver"), 5), number(residual.get("tone_fit_residual_output"), 5), status]


def point(folder, codes, power):
    """The model's blocks at these codes (two ngspice runs at a time) beside the transistor run."""
    params = {"trim_d_code": codes[0], "trim_o_code": codes[1]}
    where = os.path.join(folder, f"d{codes[0]:02d}_o{codes[1]:02d}_{power:.0f}dbm")
    with ThreadPoolExecutor(2) as pool:
        model = pool.submit(characterise, os.path.join(where, "model"), params)
        measured = pool.submit(imd3, os.path.join(where, "transistor"), params, target_dbm=power)
        chain, residual = model.result()
        transistor = measured.result()["imd3_dbc"]
    return chain, residual, transistor


def corner_table():
    """Every point at the corner that signoff set, one after another, into the run folder's table."""
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    nominal = nominal_codes()
    points = [(nominal, HIGH_DBM)] + [((code, nominal[1]), TARGET_DBM) for code in DRIVER_CODES]
    results, envelopes = {}, None
    for codes, power in points:
        started = time.time()
        try:
            results[codes, power] = point(folder, codes, power)
        except (SimulationError, ModelError) as error:
            results[codes, power] = error
        print(f"# codes {codes[0]}/{codes[1]} at {power:.2f} dBm: {time.time() - started:.0f} s wall",
              file=sys.stderr)
        if codes == nominal and not isinstance(results[codes, power], Exception):
            fitted = results[codes, power][0]
            envelopes = [(stage.envelope.copy(), stage.second) for stage in (fitted.driver, fitted.output)]

    rows, failed = [], 0
    for codes, power in points:
        result = results[codes, power]
        if isinstance(result, Exception):
            rows.append(row(corner, codes, power, None, None, None, {}, f"failed: {result}"))
            failed += 1
            continue
        chain, residual, transistor = result
        full = model_imd3(chain, power)
        status = "ok" if chain.within_fit(chain.drive_for(power)) else "ok, gates beyond the fitted span"
        if codes == nominal:
            kept = full
        elif envelopes is None:
            kept, status = None, status + "; no kept variant, the nominal codes failed"
        else:
            # DC sweeps and AC at these codes, the single tones' terms from the nominal codes
            other = copy.deepcopy(chain)
            for stage, (envelope, second) in zip((other.driver, other.output), envelopes):
                stage.envelope, stage.second = envelope.copy(), second
            kept = model_imd3(other, power)
        rows.append(row(corner, codes, power, full, kept, transistor, residual, status))
        label = f"d{codes[0]}_o{codes[1]}_{power:.0f}dbm"
        print(f"imd3_transistor_{label}_dbc = {transistor:.4f}")
        print(f"err_full_{label}_db = {abs(full - transistor):.4f}")
        if kept is not None:
            print(f"err_kept_{label}_db = {abs(kept - transistor):.4f}")

    with open(os.path.join(folder, TABLE), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    if failed:
        raise SimulationError(f"{failed} of {len(points)} points failed to run; see {TABLE}")


def collect(folder):
    """The corners' tables from a signoff run folder, in one record with the command that made it."""
    rows = corner_tables(folder, "check", CORNERS, TABLE, COLUMNS, 1 + len(DRIVER_CODES))
    drive_code, output_code = nominal_codes()
    write_record(RECORD, f"Generated by make model-check (signoff sim tools/model.toml check --corner "
                 f"{','.join(CORNERS)}, then tools/model_check.py --collect) at {revision(REVISION_FOLDERS)}; "
                 f"extracted core; the model from its blocks (full: every block run at the point's codes; "
                 f"kept: DC sweeps and AC at the point's codes, the single tones' terms from codes "
                 f"{drive_code}/{output_code}) against the imd3 bench's two-tone run; diff is model "
                 f"minus transistor", COLUMNS, rows)
    print(f"model_check: {RECORD}")


if __name__ == "__main__":
    record_tool("model check", corner_table, collect)
