import csv

import pytest

from bench.deck import SimulationError, corner_tables

COLUMNS = ["corner", "point", "value"]


def write(folder, corner, lines):
    path = folder / "spec" / "check" / corner
    path.mkdir(parents=True)
    with open(path / "table.csv", "w", newline="") as handle:
        csv.writer(handle).writerows([COLUMNS, *lines])


def test_rows_in_corner_order(tmp_path):
    write(tmp_path, "ss_hot", [["ss_hot", "a", "2"], ["ss_hot", "b", "3"]])
    write(tmp_path, "tt", [["tt", "a", "1"], ["tt", "b", "4"]])
    rows = corner_tables(tmp_path, "check", ("tt", "ss_hot"), "table.csv", COLUMNS, 2)
    assert [row[2] for row in rows] == ["1", "4", "2", "3"]


def test_missing_corner_fails(tmp_path):
    write(tmp_path, "tt", [["tt", "a", "1"]])
    with pytest.raises(SimulationError, match="missing"):
        corner_tables(tmp_path, "check", ("tt", "ss_hot"), "table.csv", COLUMNS, 1)


@pytest.mark.parametrize("lines", [[], [["tt", "a", "1"], ["tt", "b", "2"]], [["ss_hot", "a", "1"]],
                                   [["tt", "a"]]])
def test_short_long_or_garbled_table_fails(tmp_path, lines):
    write(tmp_path, "tt", lines)
    with pytest.raises(SimulationError, match="not a whole table"):
        corner_tables(tmp_path, "check", ("tt",), "table.csv", COLUMNS, 1)
