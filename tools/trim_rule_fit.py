"""The tester's driver rule from the chain's model (make trim-rule; writes bench/trim_rule.toml).

As a command bench at the corner that signoff sets: the tester's reading at the nominal codes
(bench/trimread.sp), the rule's output code from it, the model from its blocks at the nominal
driver code and that output code, then the model's IMD3 at every driver code, each from that
code's driver sweep and AC runs beside the nominal code's output side, with the single tones'
envelope terms of the nominal code (the model check's 'kept' variant). With --collect it reads
every corner's table and fits the driver code as a linear function of the readings, choosing the
readings by the worst excess over the model's best code that each choice leaves, and gives each
corner's excess out of sample."""

import copy
import csv
import itertools
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench import trim_rule  # noqa: E402
from bench.deck import SimulationError, corner_tables, nominal_codes, record_tool, revision  # noqa: E402
from bench.imd3_run import TARGET_DBM  # noqa: E402
from bench.model_run import FIT_DBM, characterise  # noqa: E402
from bench.trimread_run import reading  # noqa: E402
from model import blocks as block_runs  # noqa: E402
from meas.rawfile import RawFileError  # noqa: E402
from model.chain import ModelError, fit_chain  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REVISION_FOLDERS = ("ip", "bench", "meas", "model", "tools")
BENCH = "rulefit"
TABLE = "trim_rule_fit.csv"
LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
CROSSINGS = ("ss_cold_high", "ff_hot_low", "ss_hot_bcs", "ff_cold_wcs", "ff_hot_split", "tt_res_wcs", "tt_res_bcs")
CORNERS = LOCKED + CROSSINGS
FEATURES = tuple(trim_rule.FEATURES)
COLUMNS = ["corner", "trim_d_code", "trim_o_code", "imd3_model_dbc", "variant"] + list(FEATURES)
# the driver code's sweep; each code's DC and AC runs run one code at a time beside the nominal code's
# whole characterisation
SWEEP_WORKERS = 1
# the linear rules tried: every single reading, and every pair of readings
MAX_FEATURES = 2
# Eleven corners and a sharp null at ss_hot leave room to fit noise, so a second reading must
# earn its place.
SECOND_READING_DB = 1.0
INTERCEPT_STEP = 0.05
FAILURES = (SimulationError, ModelError, RawFileError)
# A corner's null can reach -70 dBc a code wide (ff_hot by the model), and chasing it would cost
# the shallow corners the margin that the row needs, so IMD3 under this counts as this.
FLOOR_DBC = -55.0


def kept(chain, nominal):
    """chain with the nominal characterisation's envelope and even terms in place of its own."""
    other = copy.deepcopy(chain)
    for stage, source in zip((other.driver, other.output), (nominal.driver, nominal.output)):
        stage.envelope, stage.second = source.envelope.copy(), source.second
    return other


def imd3_at(chain):
    return chain.two_tone(chain.drive_for(TARGET_DBM))["imd3_dbc"]


def chain_at(driver_runs_result, nominal_blocks, nominal_chain):
    """The chain from one driver code's sweep and AC runs beside the nominal code's output side,
    with the nominal code's envelope and even terms."""
    sweep, side = driver_runs_result
    blocks = block_runs.Blocks(sweep, nominal_blocks.output, side, nominal_blocks.output_side)
    return kept(fit_chain(blocks, FIT_DBM), nominal_chain)


def corner_table():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    read_codes = nominal_codes()
    readings = reading(os.path.join(folder, "read"))
    output = trim_rule.output_code(readings, read_codes[1])
    values = [f"{trim_rule.feature(readings, name):.7g}" for name in FEATURES]

    def params(code):
        return {"trim_d_code": code, "trim_o_code": output}

    # the driver code moves only the driver's bias, so each code reruns the driver's side alone
    others = [code for code in trim_rule.CODES if code != read_codes[0]]
    figures = {}
    with ThreadPoolExecutor(1 + SWEEP_WORKERS) as pool:
        nominal_job = pool.submit(characterise, os.path.join(folder, f"d{read_codes[0]:02d}"),
                                  params(read_codes[0]), True)
        jobs = {code: pool.submit(block_runs.simulate_driver, os.path.join(folder, f"d{code:02d}"), params(code))
                for code in others}
        try:
            nominal, _, nominal_blocks = nominal_job.result()
            figures[read_codes[0]] = (imd3_at(nominal), "full")
        except FAILURES as error:
            nominal = None
            figures = {code: (None, f"failed: the nominal code's model: {error}") for code in trim_rule.CODES}
        for code, job in jobs.items():
            try:
                result = job.result()
                if nominal is not None:
                    figures[code] = (imd3_at(chain_at(result, nominal_blocks, nominal)), "kept")
            except FAILURES as error:
                figures[code] = (None, f"failed: {error}")

    with open(os.path.join(folder, TABLE), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for code in trim_rule.CODES:
            value, variant = figures[code]
            writer.writerow([corner, code, output, "" if value is None else f"{value:.4f}", variant] + values)
    print(f"rule_o_code = {output}")
    for code in trim_rule.CODES:
        if figures[code][0] is not None:
            print(f"imd3_model_d{code:02d}_dbc = {figures[code][0]:.4f}")
    failed = [code for code in trim_rule.CODES if figures[code][0] is None]
    if failed:
        raise SimulationError(f"the model failed at driver codes {failed}; see {TABLE}")
    best = min(figures, key=lambda code: (figures[code][0], code))
    print(f"best_model_d_code = {best}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{what} reads {text!r}")
    return value


def read_tables(folder, corners=CORNERS):
    """IMD3 by corner and code (corners x codes, nan where the model failed), each corner's
    readings (corners x features) and the reason of every failed point."""
    rows = corner_tables(folder, BENCH, corners, TABLE, COLUMNS, len(trim_rule.CODES))
    imd3 = np.full((len(corners), len(trim_rule.CODES)), np.nan)
    features = np.full((len(corners), len(FEATURES)), np.nan)
    failures = {}
    for row in rows:
        i, code = corners.index(row[0]), int(row[1])
        if row[4].startswith("failed: ") and row[3] == "":
            failures[row[0], code] = row[4][len("failed: "):]
        elif row[4] in ("full", "kept"):
            imd3[i, code] = number(row[3], f"IMD3 at {row[0]}, code {code}")
        else:
            raise SimulationError(f"a row at {row[0]}, code {code} is neither a figure nor a failure")
        found = [number(value, f"a reading at {row[0]}") for value in row[5:]]
        if not np.all(np.isnan(features[i])) and not np.allclose(features[i], found):
            raise SimulationError(f"the readings at {row[0]} differ between codes")
        features[i] = found
    if not np.all(np.isfinite(features)):
        raise SimulationError("a corner's table lacks a reading")
    return imd3, features, failures


def filled(imd3):
    """The corners with at least one figure, each code that failed filled in dB along a line
    between its nearest good neighbours (the nearest one beyond the last)."""
    kept = np.any(np.isfinite(imd3), axis=1)
    result = imd3[kept].copy()
    codes = np.arange(imd3.shape[1])
    for row in result:
        good = np.isfinite(row)
        row[~good] = np.interp(codes[~good], codes[good], row[good])
    return kept, result


# the driver codes that the rule may set (the input match bounds them from below)
LOWEST, HIGHEST = trim_rule.DRIVER_CODES[0], trim_rule.DRIVER_CODES[-1]


def best_codes(imd3):
    """Each corner's code of lowest IMD3 among the codes that the rule may set."""
    return LOWEST + imd3[:, LOWEST:HIGHEST + 1].argmin(axis=1)


def excess(imd3, codes, floor=FLOOR_DBC):
    """Each corner's IMD3 at its code over its best code's among the codes that the rule may set,
    in dB, with IMD3 under floor taken as floor."""
    rows = np.arange(imd3.shape[0])
    clipped = np.maximum(imd3, floor)
    return clipped[rows, codes] - clipped[:, LOWEST:HIGHEST + 1].min(axis=1)


def fit(imd3, x, steps=97):
    """Intercept and slopes of code = round(intercept + x . slopes), clamped to the codes that the
    rule may set, whose worst excess (as excess gives it) over the corners is least (ties: least
    mean excess, then the flattest slopes).

    x holds one column per reading, already centred; the slopes are searched on a grid of steps
    points that spans up to 24 codes over each reading's spread, the intercept in
    INTERCEPT_STEP steps."""
    spans = np.ptp(x, axis=0)
    if np.any(spans <= 0):
        raise SimulationError("a reading is the same at every corner and can't set a slope")
    grids = [np.linspace(-24, 24, steps) / span for span in spans]
    intercepts = np.arange(0, 15 + INTERCEPT_STEP / 2, INTERCEPT_STEP)
    clipped = np.maximum(imd3, FLOOR_DBC)
    lowest = clipped[:, LOWEST:HIGHEST + 1].min(axis=1)
    rows = np.arange(imd3.shape[0])
    best = None
    for slopes in itertools.product(*grids):
        slopes = np.array(slopes)
        codes = np.clip(np.rint(intercepts[:, None] + x @ slopes), LOWEST, HIGHEST).astype(int)
        over = clipped[rows, codes] - lowest
        worst, mean = over.max(axis=1), over.mean(axis=1)
        k = np.lexsort((np.abs(intercepts - 7.5), mean, worst))[0]
        key = (round(worst[k], 9), round(mean[k], 9), float(np.sum(np.abs(slopes * spans))))
        if best is None or key < best[0]:
            best = (key, intercepts[k], slopes)
    return best[1], best[2]


def predict(intercept, slopes, x):
    return np.clip(np.rint(intercept + x @ slopes), LOWEST, HIGHEST).astype(int)


def leave_one_out(imd3, x):
    """Each corner's excess at the code of a rule fitted on the other corners."""
    result = np.empty(imd3.shape[0])
    for i in range(imd3.shape[0]):
        others = np.arange(imd3.shape[0]) != i
        intercept, slopes = fit(imd3[others], x[others])
        result[i] = excess(imd3[i:i + 1], predict(intercept, slopes, x[i:i + 1]))[0]
    return result


def choose(imd3, features, names=FEATURES, max_features=MAX_FEATURES):
    """The set of readings whose rule leaves the least worst excess, a second reading counting
    only where it lowers that by SECOND_READING_DB; its fit, codes, and each corner's excess when
    the rule is fitted on the other corners (out of sample)."""
    centre = features.mean(axis=0)
    trials = []
    for count in range(1, max_features + 1):
        for subset in itertools.combinations(range(len(names)), count):
            x = features[:, subset] - centre[list(subset)]
            if np.any(np.ptp(x, axis=0) <= 0):
                continue
            intercept, slopes = fit(imd3, x)
            over = excess(imd3, predict(intercept, slopes, x))
            trials.append(((over.max() + (count - 1) * SECOND_READING_DB, over.mean()), subset,
                           (intercept, slopes, over)))
    if not trials:
        raise SimulationError("no reading varies over the corners")
    trials.sort(key=lambda trial: trial[0])
    _, subset, (intercept, slopes, _) = trials[0]
    x = features[:, subset] - centre[list(subset)]
    outside = leave_one_out(imd3, x)
    # in the rule's own terms: intercept + sum(slope * reading)
    raw_intercept = intercept - float(slopes @ centre[list(subset)])
    chosen = {names[k]: float(slope) for k, slope in zip(subset, slopes)}
    return raw_intercept, chosen, predict(intercept, slopes, x), outside, trials


def write_rule(path, intercept, slopes, corners, imd3, codes, outside, source, notes=()):
    best = best_codes(imd3)
    lines = [
        "# Generated by tools/trim_rule_fit.py --collect (make trim-rule); do not edit.",
        f"# From {source}.",
        f"# The driver code is round(intercept + sum of slope * reading), clamped to {LOWEST}-{HIGHEST}, where the input",
        "# match holds; the readings are the tester's at the nominal codes (bench/trim_rule.py names",
        "# them). The fit is the one of least worst excess over the model's best code from",
        f"# {LOWEST} to {HIGHEST} at the corners below, IMD3 under {FLOOR_DBC:.0f} dBc",
        f"# counted as that, and a second reading is used only where it lowers that by {SECOND_READING_DB:.0f} dB. The",
        "# last column is each corner's excess when the rule is fitted on the other corners.",
        "# corner          rule  best  model IMD3 at rule / best (dBc)  excess  out of sample (dB)",
    ]
    over = excess(imd3, codes)
    for i, corner in enumerate(corners):
        lines.append(f"# {corner:15s} {codes[i]:4d}  {best[i]:4d}  {imd3[i, codes[i]]:8.2f} / {imd3[i, best[i]]:8.2f}"
                     f"           {over[i]:5.2f}   {outside[i]:5.2f}")
    if notes:
        lines.append("# Points where the model failed; a failed code is filled along a line in dB between")
        lines.append("# its neighbours, and a corner with no model is left out of the fit:")
        lines += [f"#   {note}" for note in notes]
    lines += ["", "[driver]", f"intercept = {intercept:.6g}", "", "[driver.slopes]"]
    lines += [f"{name} = {slope:.6g}" for name, slope in slopes.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def collect(folder, corners=CORNERS):
    table, features, failures = read_tables(folder, corners)
    kept, imd3 = filled(table)
    used = [corner for corner, keep in zip(corners, kept) if keep]
    if len(used) < len(LOCKED) + 2 or not set(LOCKED) <= set(used):
        raise SimulationError(f"the model ran at {', '.join(used)}, too few corners for the fit")
    intercept, slopes, codes, outside, trials = choose(imd3, features[kept])
    source = (f"the tables of signoff sim tools/crossings.toml {BENCH} --corner {','.join(corners)} "
              f"(extracted core, the model from its blocks), fitted at {revision(REVISION_FOLDERS)}")
    notes = [f"{corner} code {code}: {reason}" for (corner, code), reason in sorted(failures.items())
             if corner in used]
    notes += [f"{corner}: not fitted, {failures[corner, 0]}" for corner in corners if corner not in used]
    write_rule(trim_rule.RULE, intercept, slopes, used, imd3, codes, outside, source, notes)
    # the rule as the tester applies it must give the codes that the fit scored
    driver = trim_rule.load()
    for i, corner in enumerate(used):
        readings = {trim_rule.FEATURES[name]: features[kept][i, k] for k, name in enumerate(FEATURES)}
        applied = trim_rule.driver_code(readings, driver)
        if applied != codes[i]:
            raise SimulationError(f"the written rule gives code {applied} at {corner}, the fit {codes[i]}")
    for _, subset, (_, _, over) in trials[:5]:
        print(f"# readings {', '.join(FEATURES[k] for k in subset)}: worst excess {over.max():.2f} dB, mean {over.mean():.2f} dB")
    print(f"rule: {trim_rule.RULE}")


if __name__ == "__main__":
    record_tool("trim rule fit", corner_table, collect)
