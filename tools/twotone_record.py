"""Two-tone runs side by side at one corner (make twotone-record): the imd3 bench's own timing, the
same tones in 100 ns windows, and the earlier run on 2.39/2.41 GHz. With --collect, the corners'
tables go into one record in doc/records."""

import csv
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.deck import SimulationError, command, corner_tables, revision  # noqa: E402
from bench.imd3_run import Timing, imd3  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = os.path.join(ROOT, "doc", "records", "twotone_windows.csv")
TRIM = os.path.join(ROOT, "ip", "trim.spice")
REVISION_FOLDERS = ("ip", "bench", "meas", "tools")
TABLE = "twotone_record.csv"
CORNERS = ("tt", "ss_hot")

# the earlier bench: first window at 20 ns, the second 11 ns after the step, tran to 231.2 ns
CASES = {
    "new": Timing(),
    "new_tones_100ns": Timing(window=100e-9),
    "old": Timing(2.39e9, 2.41e9, 100e-9, 20e-9, 11e-9),
}
MEASURED = ("imd3_dbc", "tone_low_dbm", "tone_high_dbm", "tilt_db", "gain_change_db")
COLUMNS = ["corner", "case", "f1_ghz", "f2_ghz", "window_ns", "start_settle_ns", "step_settle_ns",
           "imd3_dbc", "tone_low_dbm", "tone_high_dbm", "tilt_db", "gain_change_db",
           "simulated_ns", "cpu_s", "wall_s"]
# differences between cases, as rows of their own: the windows' own error and the tones' move
DIFFERENCES = (("new", "new_tones_100ns"), ("new_tones_100ns", "old"))
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def one_case(name):
    """One case in its own process, so that its children's CPU time is its ngspice runs' alone."""
    timing = CASES[name]
    started = time.time()
    figures = imd3(os.path.join(os.environ["SIGNOFF_DIR"], name), timing=timing)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for key in MEASURED:
        print(f"{key} = {figures[key]:.6f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


def launch(name):
    result = subprocess.run([sys.executable, os.path.abspath(__file__), "--case", name],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"case {name} failed: {result.stderr.strip()[-500:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise SimulationError(f"case {name} printed an unparsed line: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    missing = [key for key in MEASURED + ("cpu_s", "wall_s") if key not in figures]
    if missing:
        raise SimulationError(f"case {name} printed no {', '.join(missing)}")
    return figures


def row(corner, name, figures):
    timing = CASES[name]
    return [corner, name, f"{timing.f1 / 1e9:.2f}", f"{timing.f2 / 1e9:.2f}", f"{timing.window * 1e9:.0f}",
            f"{timing.start_settle * 1e9:.1f}", f"{timing.step_settle * 1e9:.1f}",
            *(f"{figures[key]:.4f}" for key in MEASURED),
            f"{timing.stop * 1e9:.1f}", f"{figures['cpu_s']:.0f}", f"{figures['wall_s']:.0f}"]


def difference(corner, first, second, results):
    changes = [results[first][key] - results[second][key] for key in MEASURED]
    return [corner, f"{first} - {second}", "", "", "", "", "", *(f"{value:+.4f}" for value in changes),
            "", "", ""]


def corner_table():
    """All cases at the corner signoff set, side by side, into the run folder's table."""
    corner = os.environ["SIGNOFF_CORNER"]
    with ThreadPoolExecutor(len(CASES)) as pool:
        results = dict(zip(CASES, pool.map(launch, CASES)))
    rows = [row(corner, name, results[name]) for name in CASES]
    rows += [difference(corner, first, second, results) for first, second in DIFFERENCES]
    with open(os.path.join(os.environ["SIGNOFF_DIR"], TABLE), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)

    windows = results["new"]["imd3_dbc"] - results["new_tones_100ns"]["imd3_dbc"]
    tones = results["new_tones_100ns"]["imd3_dbc"] - results["old"]["imd3_dbc"]
    print(f"windows_err_db = {abs(windows):.4f}")
    print(f"tones_move_db = {tones:.4f}")
    for name in CASES:
        print(f"imd3_{name}_dbc = {results[name]['imd3_dbc']:.4f}")
        print(f"cpu_{name}_s = {results[name]['cpu_s']:.1f}")


def collect(folder):
    """The corners' tables from a signoff run folder, in one record with the command that made it."""
    rows = corner_tables(folder, "record", CORNERS, TABLE, COLUMNS, len(CASES) + len(DIFFERENCES))
    with open(TRIM) as handle:
        codes = re.search(r"^\.param trim_d_code=(\d+) trim_o_code=(\d+)", handle.read(), re.MULTILINE)
    if not codes:
        raise SimulationError(f"{TRIM} has no .param line of trim codes")
    with open(RECORD, "w", newline="") as handle:
        handle.write(f"# Generated by make twotone-record (signoff sim tools/twotone.toml record --corner "
                     f"{','.join(CORNERS)}, then tools/twotone_record.py --collect) at {revision(REVISION_FOLDERS)}; "
                     f"extracted core, trim codes {codes.group(1)}/{codes.group(2)}; cpu_s is the "
                     f"ngspice CPU time of the case's AC and transient runs\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    print(f"twotone_record: {RECORD}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--case"] and len(sys.argv) == 3 and sys.argv[2] in CASES:
        command("twotone case", lambda: one_case(sys.argv[2]))
    elif sys.argv[1:2] == ["--collect"] and len(sys.argv) == 3:
        command("twotone record", lambda: collect(sys.argv[2]))
    elif len(sys.argv) == 1:
        command("twotone record", corner_table)
    else:
        sys.exit("usage: twotone_record.py [--case NAME | --collect FOLDER]")
