import csv

import pytest

from bench.deck import SimulationError
from tools import trim_record
from tools.trim_record import COLUMNS, CORNERS, RECORD_COLUMNS, read_record, sample_seed, search, search_end, write

SEEDS = range(10001, 10011)
RULE = "6 +0*vg2"


def valley(centre):
    """IMD3 with its lowest point at centre, steeper above it than below, and every call counted."""
    calls = []

    def measure(code):
        calls.append(code)
        return -50.0 + (1.0 if code > centre else 0.6) * (code - centre) ** 2

    return measure, calls


# search

def test_minimum_at_the_rule_takes_no_extra_step():
    measure, calls = valley(6)
    best, found = search(6, measure)
    assert best == 6
    assert sorted(found) == [5, 6, 7]
    assert sorted(calls) == [5, 6, 7]


# IMD3's minimum below and above the rule's code, past the three extra steps either way, and at the
# lowest code that the rule may set (3); 3 reads higher than 4 in the first case, which ends the
# search, and no code under 3 is run
@pytest.mark.parametrize("valley_at, start, best_code, searched", [
    (4, 6, 4, [3, 4, 5, 6, 7]),
    (8, 6, 8, [5, 6, 7, 8, 9]),
    (0, 9, 5, [5, 6, 7, 8, 9, 10]),
    (15, 3, 7, [3, 4, 5, 6, 7]),
    (15, 4, 8, [3, 4, 5, 6, 7, 8]),
    (1, 4, 3, [3, 4, 5]),
    (1, 3, 3, [3, 4]),
])
def test_search_steps_toward_the_minimum(valley_at, start, best_code, searched):
    measure, calls = valley(valley_at)
    best, found = search(start, measure)
    assert best == best_code
    assert sorted(found) == searched
    assert sorted(calls) == searched


@pytest.mark.parametrize("valley_at, start, end, from_start, from_end", [
    (-3, 4, 3, [3, 4, 5], [3, 4]),
    (18, 14, 15, [13, 14, 15], [14, 15]),
])
def test_stops_at_the_range_end(valley_at, start, end, from_start, from_end):
    measure, calls = valley(valley_at)
    best, found = search(start, measure)
    assert best == end
    assert sorted(found) == from_start
    assert end in calls
    best, found = search(end, measure)
    assert best == end
    assert sorted(found) == from_end


def test_search_end():
    measure, _ = valley(4)
    assert search_end(*search(6, measure)) == "minimum"
    measure, _ = valley(0)
    assert search_end(*search(9, measure)) == "step limit"
    measure, _ = valley(15)
    assert search_end(*search(3, measure)) == "step limit"
    measure, _ = valley(-3)
    assert search_end(*search(4, measure)) == "range end"
    measure, _ = valley(18)
    assert search_end(*search(15, measure)) == "range end"
    assert search_end(None, {}) == ""


# one corner's or sample's parts

class FakeRuns:
    """Two-tone runs by codes, from a function of the driver code; failing codes raise."""

    def __init__(self, imd3_of, failing=()):
        self.folder, self.imd3_of, self.failing, self.started = "nowhere", imd3_of, failing, []

    def start(self, codes):
        if codes not in self.started:
            self.started.append(codes)

    def imd3(self, codes):
        self.start(codes)
        if codes in self.failing:
            raise SimulationError(f"ngspice failed at {codes}")
        return self.imd3_of(codes[0]) + (0.5 if codes[1] != 8 else 0.0)


DRIVER = {"intercept": 7.2, "slopes": {}}


@pytest.fixture
def tester(monkeypatch):
    # 21.57 mA read at output code 8 asks for code 8 again
    monkeypatch.setattr(trim_record, "reading", lambda folder: {"i_out_inferred_ma": 21.57})


def test_corner_parts(tester):
    measure, _ = valley(4)
    runs = FakeRuns(measure)
    values, searched, failures = trim_record.record_codes(runs, None, DRIVER, (6, 8))
    assert failures == []
    assert (values["rule_d"], values["rule_o"], values["exact"]) == (7, 8, pytest.approx(7.2))
    assert values["fixed"] == measure(6) and values["rule"] == measure(7)
    assert values["best_d"] == 4 and values["best"] == measure(4)
    assert sorted(searched) == [3, 4, 5, 6, 7, 8]
    # the fixed codes are a searched code here, and run once
    assert sorted(runs.started) == [(code, 8) for code in range(3, 9)]


def test_sample_parts_run_no_search(tester):
    measure, _ = valley(4)
    runs = FakeRuns(measure)
    values, searched, failures = trim_record.record_codes(runs, 10001, DRIVER, (6, 8))
    assert failures == [] and searched == {} and values["best_d"] is None
    assert values["rule"] == measure(7) and values["fixed"] == measure(6)
    assert sorted(runs.started) == [(6, 8), (7, 8)]


def test_failed_run_leaves_the_other_parts(tester):
    measure, _ = valley(4)
    values, searched, failures = trim_record.record_codes(FakeRuns(measure, [(5, 8)]), None, DRIVER, (6, 8))
    assert len(failures) == 1 and failures[0].startswith("search: ")
    assert values["best_d"] is None and values["rule"] == measure(7) and values["fixed"] == measure(6)
    assert sorted(searched) == [6, 7, 8]


def test_failed_reading_leaves_the_fixed_codes(monkeypatch):
    def broken(folder):
        raise SimulationError("trimread: ngspice failed")

    monkeypatch.setattr(trim_record, "reading", broken)
    measure, _ = valley(4)
    values, searched, failures = trim_record.record_codes(FakeRuns(measure), None, DRIVER, (6, 8))
    assert failures == ["reading: trimread: ngspice failed"]
    assert values["fixed"] == measure(6) and values["rule"] is None and searched == {}


@pytest.mark.parametrize("seed", ["", "10003"])
def test_corner_table_writes_a_row_that_collect_reads(tester, monkeypatch, tmp_path, capsys, seed):
    measure, _ = valley(4)
    monkeypatch.setattr(trim_record, "imd3", lambda folder, params: {"imd3_dbc": measure(params["trim_d_code"])})
    monkeypatch.setattr(trim_record.trim_rule, "load", lambda: DRIVER)
    monkeypatch.setattr(trim_record, "nominal_codes", lambda: (6, 8))
    label = "tt_sample_10003" if seed else "tt"
    folder = tmp_path / "spec" / "record" / label
    folder.mkdir(parents=True)
    for name, value in (("SIGNOFF_DIR", str(folder)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, value)
    trim_record.corner_table()
    with open(folder / "trim_record.csv", newline="") as handle:
        lines = list(csv.reader(handle))
    assert lines[0] == COLUMNS and len(lines) == 2
    entry = trim_record.parse_row(lines[1])
    assert entry["corner"] == label and entry["status"] == "ok"
    assert entry["imd3_rule_dbc"] == pytest.approx(measure(7), abs=1e-4)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["rule_minus_fixed_db"]) == pytest.approx(measure(7) - measure(6), abs=1e-4)
    if seed:
        assert entry["seed"] == 10003 and entry["best_d_code"] is None and "rule_minus_best_db" not in figures
    else:
        assert entry["best_d_code"] == 4
        assert float(figures["rule_minus_best_db"]) == pytest.approx(measure(7) - measure(4), abs=1e-4)


# the record's seeds

def test_seeds(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert sample_seed() is None
    monkeypatch.setenv("SIGNOFF_SEED", "10004")
    assert sample_seed() == 10004
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(SimulationError, match="imd3 row"):
        sample_seed()


# collect

def corner_line(corner, fixed=-48.0, rule=-49.0, best=None, status="ok"):
    best = rule - 1.0 if best is None else best
    return [corner, "", 6, 8, f"{fixed:.2f}", "5.400", 5, 8, f"{rule:.2f}", 4, f"{best:.2f}",
            f"3:{best + 0.5:.2f} 4:{best:.2f} 5:{rule:.2f} 6:{rule + 0.25:.2f}", RULE, status]


def sample_line(seed, fixed=-47.0, rule=-47.5):
    return [f"tt_sample_{seed}", seed, 6, 8, f"{fixed:.2f}", "6.000", 6, 8, f"{rule:.2f}", "", "", "", RULE, "ok"]


def write_table(folder, label, lines):
    path = folder / "spec" / "record" / label
    path.mkdir(parents=True, exist_ok=True)
    with open(path / "trim_record.csv", "w", newline="") as handle:
        csv.writer(handle).writerows([COLUMNS, *lines])


@pytest.fixture
def folders(tmp_path):
    corners, samples = tmp_path / "corners", tmp_path / "samples"
    for number, corner in enumerate(CORNERS):
        write_table(corners, corner, [corner_line(corner, rule=-49.0 - number / 10)])
    for seed in SEEDS:
        write_table(samples, f"tt_sample_{seed}", [sample_line(seed)])
    return tmp_path, corners, samples


def test_whole_record_reads_in_order(folders):
    entries = read_record(folders[0])
    assert [entry["corner"] for entry in entries] == list(CORNERS) + [f"tt_sample_{seed}" for seed in SEEDS]
    assert entries[2]["imd3_rule_dbc"] == pytest.approx(-49.2)
    assert entries[-1]["seed"] == 10010 and entries[-1]["best_d_code"] is None


def test_failed_corner_is_kept(folders):
    root, corners, _ = folders
    line = ["ss_hot", "", 6, 8, "-47.00", "", "", "", "", "", "", "", RULE, "failed: reading: ngspice failed"]
    write_table(corners, "ss_hot", [line])
    entries = read_record(root)
    assert entries[1]["status"].startswith("failed: ") and entries[1]["imd3_rule_dbc"] is None


@pytest.mark.parametrize("lines", [[], [corner_line("ss_cold")[:-3]], [corner_line("ss_cold")] * 2])
def test_truncated_table_fails(folders, lines):
    root, corners, _ = folders
    write_table(corners, "ss_cold", lines)
    with pytest.raises(SimulationError, match="not a whole table"):
        read_record(root)


@pytest.mark.parametrize("column, text", [(4, "-4x.1"), (4, "nan"), (6, "16"), (7, "-1"), (13, "fine"), (12, "7 +0*vg2"),
                                          (11, "3:-50.5 4:-5x"), (11, "3:-50.5 3:-50.0"), (11, "16:-50.0"),
                                          (11, "3:-51.0 4:-50.0 5:-49.0"), (9, "5"), (10, "-49.50")])
def test_garbled_table_fails(folders, column, text):
    root, corners, _ = folders
    line = corner_line("ff_hot")
    line[column] = text
    write_table(corners, "ff_hot", [line])
    with pytest.raises(SimulationError):
        read_record(root)


def test_best_code_tied_after_rounding_reads(folders):
    root, corners, _ = folders
    line = corner_line("ff_cold", rule=-49.0, best=-50.0)
    line[11] = "3:-50.00 4:-50.00 5:-49.00"
    write_table(corners, "ff_cold", [line])
    assert read_record(root)[3]["best_d_code"] == 4


def test_missing_corner_fails(folders):
    root, corners, _ = folders
    (corners / "spec" / "record" / "tt_res_bcs" / "trim_record.csv").unlink()
    with pytest.raises(SimulationError, match="missing"):
        read_record(root)


def test_missing_or_wrong_samples_fail(folders, tmp_path):
    root, _, samples = folders
    (samples / "spec" / "record").rename(tmp_path / "elsewhere")
    with pytest.raises(SimulationError, match="not run"):
        read_record(root)
    (tmp_path / "elsewhere").rename(samples / "spec" / "record")
    (samples / "spec" / "record" / "tt_sample_10005" / "trim_record.csv").unlink()
    with pytest.raises(SimulationError, match="missing"):
        read_record(root)
    (samples / "spec" / "record" / "tt_sample_10005").rmdir()
    with pytest.raises(SimulationError, match="9 samples"):
        read_record(root)
    write_table(samples, "tt_sample_5", [sample_line(5)])
    with pytest.raises(SimulationError, match="imd3 row"):
        read_record(root)


# an ok corner row lacking its best figure, a sample row with searched codes, and a sample row
# whose seed is not its run's
@pytest.mark.parametrize("run, label, line, column, value, match", [
    ("corners", "tt", lambda: corner_line("tt"), 10, "", "lacks"),
    ("samples", "tt_sample_10007", lambda: sample_line(10007), 11, "6:-47.50", "searched"),
    ("samples", "tt_sample_10003", lambda: sample_line(10003), 1, 10004, "seed"),
])
def test_garbled_row_fails(folders, run, label, line, column, value, match):
    root, corners, samples = folders
    row = line()
    row[column] = value
    write_table(corners if run == "corners" else samples, label, [row])
    with pytest.raises(SimulationError, match=match):
        read_record(root)


# writer

def test_record_and_plot(tmp_path):
    entries = [
        trim_record.parse_row([str(value) for value in corner_line("tt", fixed=-43.0, rule=-45.0, best=-47.5)]),
        trim_record.parse_row([str(value) for value in corner_line("ss_hot", fixed=-50.0, rule=-48.0, best=-48.5)]),
        trim_record.parse_row(["ff_hot", "", "6", "8", "", "", "", "", "", "", "", "", RULE, "failed: fixed codes: hung"]),
        trim_record.parse_row([str(value) for value in sample_line(10001, fixed=-46.0, rule=-47.25)]),
    ]
    record, picture = tmp_path / "record.csv", tmp_path / "record.png"
    write(entries, "Generated by a test", record, picture)
    with open(record, newline="") as handle:
        first = handle.readline()
        rows = list(csv.DictReader(handle))
    assert first == "# Generated by a test\n"
    assert list(rows[0]) == RECORD_COLUMNS
    assert [row["corner"] for row in rows] == ["tt", "ss_hot", "ff_hot", "tt_sample_10001"]
    assert rows[0]["rule_minus_best_db"] == "2.50" and rows[0]["rule_minus_fixed_db"] == "-2.00"
    assert rows[1]["rule_minus_best_db"] == "0.50" and rows[1]["rule_minus_fixed_db"] == "2.00"
    assert rows[0]["search_end"] == "minimum" and rows[3]["search_end"] == ""
    assert rows[0]["searched"] == "3:-47.00 4:-47.50 5:-45.00 6:-44.75"
    assert rows[2]["rule_minus_best_db"] == "" and rows[2]["status"] == "failed: fixed codes: hung"
    assert rows[3]["rule_minus_best_db"] == "" and rows[3]["rule_minus_fixed_db"] == "-1.25"
    assert rows[3]["seed"] == "10001"
    with open(picture, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size > 5000
