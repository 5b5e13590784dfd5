"""IMD3 at the codes that the tester's trim rule sets, against the fixed codes of ip/trim.spice and
the best driver code near the rule's (make trim-record).

As a command bench it records one corner or one mismatch sample into its run folder's table. With
--collect it joins the corners' and the samples' tables into one record in doc/records and a plot."""

import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench import trim_rule  # noqa: E402
from bench.deck import (SimulationError, corner_tables, nominal_codes, record_tool, revision, timed,  # noqa: E402
                        write_record)
from bench.imd3_run import imd3  # noqa: E402
from bench.trimread_run import reading  # noqa: E402
from meas.rawfile import RawFileError  # noqa: E402
from meas.spectrum import MeasurementError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = os.path.join(ROOT, "doc", "records", "trim_record.csv")
PLOT = os.path.join(ROOT, "doc", "trim_record.png")
REVISION_FOLDERS = ("ip", "bench", "meas", "tools")
BENCH = "record"
TABLE = "trim_record.csv"
# the two signoff runs' folders under the record's folder
CORNER_RUNS = "corners"
SAMPLE_RUNS = "samples"
LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
CROSSINGS = ("ss_cold_high", "ff_hot_low", "ss_hot_bcs", "ff_cold_wcs", "ff_hot_split", "tt_res_wcs", "tt_res_bcs")
CORNERS = LOCKED + CROSSINGS
CODES = trim_rule.CODES
# the driver codes that the rule may set, and so the search's range
DRIVER_CODES = trim_rule.DRIVER_CODES

# The samples are another draw than the imd3 row's, whose seeds are 1 to 10: signoff's --seed 1
# gives seeds 10001 to 10010.
SAMPLE_CORNER = "tt"
SAMPLES = 10
SAMPLE_DRAW = 1
ROW_SEEDS = range(1, SAMPLES + 1)
SAMPLE_LABEL = re.compile(rf"^{SAMPLE_CORNER}_sample_(\d+)$")

# at most three ngspice runs at once
WORKERS = 3
EXTRA_STEPS = 3

COLUMNS = ["corner", "seed", "fixed_d_code", "fixed_o_code", "imd3_fixed_dbc", "rule_d_exact", "rule_d_code",
           "rule_o_code", "imd3_rule_dbc", "best_d_code", "imd3_best_dbc", "searched", "driver_rule", "status"]
RECORD_COLUMNS = COLUMNS[:11] + ["rule_minus_best_db", "rule_minus_fixed_db", "search_end"] + COLUMNS[11:]
FAILURES = (SimulationError, MeasurementError, RawFileError, trim_rule.RuleError, KeyError, OSError)


def neighbours(code):
    return [step for step in (code, code - 1, code + 1) if step in DRIVER_CODES]


def lowest(found, centre):
    """The code of lowest IMD3; a tie goes to the code nearer centre, then to the lower code."""
    return min(found, key=lambda code: (found[code], abs(code - centre), code))


def search(rule_code, measure, extra_steps=EXTRA_STEPS):
    """The driver code of lowest IMD3 near rule_code, and IMD3 at every code measured.

    measure(code) gives IMD3 in dBc. After rule_code and its neighbours, the search steps on in the
    direction in which IMD3 fell, one code at a time while it still falls."""
    found = {code: measure(code) for code in neighbours(rule_code)}
    code = lowest(found, rule_code)
    if code != rule_code:
        step = 1 if code > rule_code else -1
        for _ in range(extra_steps):
            if code + step not in DRIVER_CODES:
                break
            found[code + step] = measure(code + step)
            if found[code + step] >= found[code]:
                break
            code += step
    return lowest(found, rule_code), found


def search_end(best, found):
    """Whether the best code has higher IMD3 on both sides, or where the search stopped short of that."""
    if best is None:
        return ""
    if any(code < best for code in found) and any(code > best for code in found):
        return "minimum"
    if best in (DRIVER_CODES[0], DRIVER_CODES[-1]):
        return "range end"
    return "step limit"


class Runs:
    """The imd3 bench's two-tone runs at this corner, each pair of codes run once."""

    def __init__(self, folder, pool):
        self.folder, self.pool, self.jobs = folder, pool, {}

    def start(self, codes):
        if codes not in self.jobs:
            where = os.path.join(self.folder, f"d{codes[0]:02d}_o{codes[1]:02d}")
            params = {"trim_d_code": codes[0], "trim_o_code": codes[1]}
            self.jobs[codes] = self.pool.submit(imd3, where, params)
        return self.jobs[codes]

    def imd3(self, codes):
        value = self.start(codes).result()["imd3_dbc"]
        if not math.isfinite(value):
            raise SimulationError(f"IMD3 at codes {codes[0]}/{codes[1]} reads {value}")
        return value


def rule_text(driver):
    terms = [f"{driver['intercept']:.6g}"] + [f"{slope:+.6g}*{name}" for name, slope in driver["slopes"].items()]
    return " ".join(terms)


def sample_seed():
    """The mismatch sample's seed, or None at a corner."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed:
        return None
    if int(seed) in ROW_SEEDS:
        raise SimulationError(f"seed {seed} is one of the imd3 row's samples; run the record's samples "
                              f"with --seed {SAMPLE_DRAW}")
    return int(seed)


def number(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def record_codes(runs, seed, driver, fixed):
    """IMD3 at each kind of code, every searched code's IMD3, and each part that failed with its reason.

    A part that fails leaves its figures None and the others go on."""
    values = dict.fromkeys(("fixed", "exact", "rule_d", "rule_o", "rule", "best_d", "best"))
    searched, failures = {}, []
    runs.start(fixed)

    # tester's reading and the rule's codes
    try:
        readings = reading(os.path.join(runs.folder, "read"))
        values["exact"] = trim_rule.driver_exact(readings, driver)
        values["rule_d"], values["rule_o"] = trim_rule.codes(readings, fixed, driver)
    except FAILURES as error:
        failures.append(f"reading: {error}")

    if values["rule_d"] is not None:
        rule = (values["rule_d"], values["rule_o"])
        runs.start(rule)
        if seed is None:
            for code in neighbours(rule[0]):
                runs.start((code, rule[1]))
        try:
            values["rule"] = runs.imd3(rule)
        except FAILURES as error:
            failures.append(f"rule's codes: {error}")
        # driver codes around the rule's, at its output code
        if seed is None:
            def measured(code):
                searched[code] = runs.imd3((code, rule[1]))
                return searched[code]

            try:
                values["best_d"], _ = search(rule[0], measured)
                values["best"] = searched[values["best_d"]]
            except FAILURES as error:
                failures.append(f"search: {error}")

    # fixed codes, started first
    try:
        values["fixed"] = runs.imd3(fixed)
    except FAILURES as error:
        failures.append(f"fixed codes: {error}")
    return values, searched, failures


def corner_table():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    seed = sample_seed()
    label = corner if seed is None else f"{corner}_sample_{seed}"
    try:
        driver = trim_rule.load()
    except trim_rule.RuleError as error:
        raise SimulationError(str(error)) from None
    fixed = nominal_codes()
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = Runs(folder, pool)
        (values, searched, failures), wall = timed(record_codes, runs, seed, driver, fixed)
    print(f"# {label}: {len(runs.jobs)} two-tone runs, {wall:.0f} s wall", file=sys.stderr)

    # four decimals in the table, so that the record's differences are rounded once
    row = [label, "" if seed is None else seed, fixed[0], fixed[1], number(values["fixed"], 4),
           number(values["exact"], 3), "" if values["rule_d"] is None else values["rule_d"],
           "" if values["rule_o"] is None else values["rule_o"], number(values["rule"], 4),
           "" if values["best_d"] is None else values["best_d"], number(values["best"], 4),
           " ".join(f"{code}:{searched[code]:.4f}" for code in sorted(searched)), rule_text(driver),
           "failed: " + "; ".join(failures) if failures else "ok"]
    with open(os.path.join(folder, TABLE), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerow(row)

    for name, key in (("imd3_fixed_dbc", "fixed"), ("imd3_rule_dbc", "rule"), ("imd3_best_dbc", "best")):
        if values[key] is not None:
            print(f"{name} = {values[key]:.4f}")
    for name in ("rule_d", "rule_o", "best_d"):
        if values[name] is not None:
            print(f"{name}_code = {values[name]}")
    if values["rule"] is not None and values["best"] is not None:
        print(f"rule_minus_best_db = {values['rule'] - values['best']:.4f}")
    if values["rule"] is not None and values["fixed"] is not None:
        print(f"rule_minus_fixed_db = {values['rule'] - values['fixed']:.4f}")
    if failures:
        raise SimulationError(f"{len(failures)} parts failed at {label}; see {TABLE}")


def sample_labels(folder):
    """The mismatch samples' run folders, in the order of their seeds."""
    runs = os.path.join(folder, "spec", BENCH)
    if not os.path.isdir(runs):
        raise SimulationError(f"{runs} is missing: the mismatch samples were not run")
    seeds = sorted(int(match.group(1)) for match in map(SAMPLE_LABEL.match, os.listdir(runs)) if match)
    if len(seeds) != SAMPLES:
        raise SimulationError(f"{runs} holds {len(seeds)} samples at {SAMPLE_CORNER}, not {SAMPLES}")
    if any(seed in ROW_SEEDS for seed in seeds):
        raise SimulationError(f"{runs} holds samples of the imd3 row's seeds {ROW_SEEDS[0]}-{ROW_SEEDS[-1]}")
    return [f"{SAMPLE_CORNER}_sample_{seed}" for seed in seeds]


def parse_searched(text, where):
    found = {}
    for item in text.split():
        code, _, value = item.partition(":")
        try:
            code, value = int(code), float(value)
        except ValueError:
            raise SimulationError(f"{where}: searched reads {text!r}") from None
        if code not in CODES or code in found or not math.isfinite(value):
            raise SimulationError(f"{where}: searched reads {text!r}")
        found[code] = value
    return found


def parse_row(line):
    """One table line as numbers; a number that does not parse, or an ok row that lacks one, fails."""
    def value(column, kind):
        text = line[COLUMNS.index(column)]
        if text == "":
            return None
        try:
            result = kind(text)
        except ValueError:
            raise SimulationError(f"{line[0]}: {column} reads {text!r}") from None
        if kind is int and column != "seed" and result not in CODES or kind is float and not math.isfinite(result):
            raise SimulationError(f"{line[0]}: {column} reads {text!r}")
        return result

    entry = {"corner": line[0], "searched": parse_searched(line[COLUMNS.index("searched")], line[0]),
             "driver_rule": line[COLUMNS.index("driver_rule")], "status": line[COLUMNS.index("status")]}
    for column in ("seed", "fixed_d_code", "fixed_o_code", "rule_d_code", "rule_o_code", "best_d_code"):
        entry[column] = value(column, int)
    for column in ("imd3_fixed_dbc", "rule_d_exact", "imd3_rule_dbc", "imd3_best_dbc"):
        entry[column] = value(column, float)
    sample = SAMPLE_LABEL.match(entry["corner"])
    if (entry["seed"] is None) == bool(sample) or sample and int(sample.group(1)) != entry["seed"]:
        raise SimulationError(f"{line[0]}: seed {entry['seed']} does not match the run")
    if entry["status"] != "ok" and not entry["status"].startswith("failed: "):
        raise SimulationError(f"{line[0]}: status reads {entry['status']!r}")
    wanted = ["fixed_d_code", "fixed_o_code", "imd3_fixed_dbc", "rule_d_exact", "rule_d_code", "rule_o_code",
              "imd3_rule_dbc"] + ([] if sample else ["best_d_code", "imd3_best_dbc"])
    if entry["status"] == "ok" and any(entry[column] is None for column in wanted):
        raise SimulationError(f"{line[0]}: an ok row lacks a figure")
    if sample and entry["searched"]:
        raise SimulationError(f"{line[0]}: a mismatch sample lists searched codes")
    if not sample and entry["status"] == "ok":
        found, best = entry["searched"], entry["best_d_code"]
        # rounding in the table can tie codes that the search told apart
        if best not in found or found[best] > min(found.values()) + 0.006 or \
                abs(found[best] - entry["imd3_best_dbc"]) > 0.006:
            raise SimulationError(f"{line[0]}: the best code is not the lowest of the searched codes")
    return entry


def read_record(folder):
    """Every corner's row, then every sample's, from the two signoff runs under folder."""
    corners, samples = os.path.join(folder, CORNER_RUNS), os.path.join(folder, SAMPLE_RUNS)
    lines = corner_tables(corners, BENCH, CORNERS, TABLE, COLUMNS, 1)
    lines += corner_tables(samples, BENCH, sample_labels(samples), TABLE, COLUMNS, 1)
    entries = [parse_row(line) for line in lines]
    rules = {entry["driver_rule"] for entry in entries}
    if len(rules) != 1:
        raise SimulationError(f"the runs used {len(rules)} different driver rules: {', '.join(sorted(rules))}")
    return entries


def difference(first, second):
    return None if first is None or second is None else first - second


def record_line(entry):
    def code(value):
        return "" if value is None else str(value)

    return [entry["corner"], code(entry["seed"]), code(entry["fixed_d_code"]), code(entry["fixed_o_code"]),
            number(entry["imd3_fixed_dbc"]), number(entry["rule_d_exact"], 3), code(entry["rule_d_code"]),
            code(entry["rule_o_code"]), number(entry["imd3_rule_dbc"]), code(entry["best_d_code"]),
            number(entry["imd3_best_dbc"]),
            number(difference(entry["imd3_rule_dbc"], entry["imd3_best_dbc"])),
            number(difference(entry["imd3_rule_dbc"], entry["imd3_fixed_dbc"])),
            search_end(entry["best_d_code"], entry["searched"]),
            " ".join(f"{code}:{value:.2f}" for code, value in sorted(entry["searched"].items())),
            entry["driver_rule"], entry["status"]]


def write(entries, header, path=RECORD, plot_path=PLOT):
    write_record(path, header, RECORD_COLUMNS, [record_line(entry) for entry in entries])
    plot(entries, plot_path)


def plot(entries, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(9, 3.6))
    positions = range(len(entries))
    # hollow and larger where the rule's codes are the fixed ones, so that neither hides the other
    for key, label, marker, colour, size, face in (("imd3_fixed_dbc", "fixed codes", "s", "0.4", 10, "none"),
                                                   ("imd3_rule_dbc", "rule's codes", "o", "tab:blue", 5, None),
                                                   ("imd3_best_dbc", "best driver code", "v", "tab:green", 6, None)):
        points = [(x, entry[key]) for x, entry in zip(positions, entries) if entry[key] is not None]
        if points:
            axis.plot(*zip(*points), linestyle="none", marker=marker, color=colour, markersize=size,
                      markerfacecolor=face, label=label)
    failed = [x for x, entry in zip(positions, entries) if entry["status"] != "ok"]
    for x in failed:
        axis.axvspan(x - 0.4, x + 0.4, color="tab:red", alpha=0.15, linewidth=0,
                     label="run failed" if x == failed[0] else None)
    samples = [x for x, entry in zip(positions, entries) if entry["seed"] is not None]
    if samples:
        axis.axvline(samples[0] - 0.5, color="0.3", linestyle=":", linewidth=0.8)
    names = [f"seed {entry['seed']}" if entry["seed"] is not None else entry["corner"] for entry in entries]
    axis.set_xticks(list(positions), names, rotation=60, ha="right", fontsize=7)
    axis.set_ylabel("IMD3 at 2 dBm per tone (dBc)")
    axis.grid(axis="y", linewidth=0.4)
    axis.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def collect(folder):
    entries = read_record(folder)
    seeds = [entry["seed"] for entry in entries if entry["seed"] is not None]
    header = (f"Generated by make trim-record (signoff sim tools/crossings.toml {BENCH} --corner "
              f"{','.join(CORNERS)} --samples 0, signoff sim tools/crossings.toml {BENCH} --corner "
              f"{SAMPLE_CORNER} --samples {SAMPLES} --seed {SAMPLE_DRAW}, then tools/trim_record.py --collect) "
              f"at {revision(REVISION_FOLDERS)}; extracted core; IMD3 at 2 dBm per tone from the imd3 bench's "
              f"two-tone run; driver rule {entries[0]['driver_rule']} (intercept and slopes of the readings); "
              f"mismatch samples at {SAMPLE_CORNER} with seeds {seeds[0]}-{seeds[-1]}, the imd3 row's are "
              f"{ROW_SEEDS[0]}-{ROW_SEEDS[-1]}; best is the lowest IMD3 of the driver codes searched at the "
              f"rule's output code, and search_end says whether it has higher IMD3 on both sides; differences in dB")
    write(entries, header)
    print(f"trim_record: {RECORD}, {PLOT}")


if __name__ == "__main__":
    record_tool("trim record", corner_table, collect)
