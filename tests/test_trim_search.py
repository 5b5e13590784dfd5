import csv

import pytest

from bench.deck import SimulationError
from tools import trim_search
from tools.trim_search import CODES, COLUMNS, CORNERS, choose, header, read_table, worst


def uniform(**corners):
    return {corner: dict(zip(CODES, values)) for corner, values in corners.items()}


def locked(**overrides):
    # every corner comfortably low, so only the overrides set the worst
    table = {corner: {code: -60.0 for code in CODES} for corner in CORNERS}
    table.update(uniform(**overrides))
    return table


def write(path, rows, columns=COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def test_worst_corner_sets_each_code():
    # ss_hot worsens at low codes and ss_cold at high ones; they cross at the middle code
    table = locked(ss_hot=(-44.0, -47.0, -50.0), ss_cold=(-48.0, -46.5, -45.0))
    assert worst(table) == {CODES[0]: (-44.0, "ss_hot"), CODES[1]: (-46.5, "ss_cold"),
                            CODES[2]: (-45.0, "ss_cold")}
    assert choose(table) == CODES[1]


def test_worst_in_both_orders():
    forward = locked(ss_hot=(-44.0, -47.0, -50.0), ss_cold=(-48.0, -46.5, -45.0))
    backward = dict(reversed(list(forward.items())))
    assert choose(backward) == choose(forward) == CODES[1]
    swapped = locked(ss_hot=(-48.0, -46.5, -45.0), ss_cold=(-44.0, -47.0, -50.0))
    assert worst(swapped)[CODES[0]] == (-44.0, "ss_cold")
    assert choose(swapped) == CODES[1]


def test_lowest_worst_not_lowest_single_figure():
    # the code with the single best figure loses to the one whose worst corner is better
    table = locked(tt=(-70.0, -50.0, -52.0), ff_hot=(-40.0, -49.0, -47.0))
    assert choose(table) == CODES[1]


def test_code_order_does_not_matter():
    table = locked(ss_hot=(-44.0, -47.0, -50.0), ss_cold=(-48.0, -46.5, -45.0))
    shuffled = {corner: dict(reversed(list(figures.items()))) for corner, figures in table.items()}
    assert choose(shuffled) == CODES[1]


def test_tie_goes_to_the_lower_code():
    table = locked(ss_hot=(-46.0, -47.0, -46.0), ss_cold=(-47.0, -48.0, -47.0))
    table["ss_hot"][CODES[1]] = -46.0
    assert choose(table) == CODES[0]
    flipped = {corner: dict(reversed(list(figures.items()))) for corner, figures in table.items()}
    assert choose(flipped) == CODES[0]


def test_missing_corner_fails():
    table = locked(ss_hot=(-44.0, -47.0, -50.0))
    del table["ss_cold"]
    with pytest.raises(SimulationError, match="ss_cold"):
        choose(table)


def test_missing_code_at_one_corner_fails():
    table = locked()
    del table["ff_hot"][CODES[2]]
    with pytest.raises(SimulationError):
        choose(table)


def test_read_table_round_trip(tmp_path):
    path = tmp_path / "trim_search.csv"
    write(path, [["ss_cold", code, 8, f"{-45.0 - code:.4f}", "0.01"] for code in CODES])
    assert read_table(str(path), "ss_cold") == {code: -45.0 - code for code in CODES}


@pytest.mark.parametrize("rows", [
    [],
    [["ss_cold", CODES[0], 8, "-45.0", "0.01"]],
    [["ss_cold", code, 8, "-45.0", "0.01"] for code in CODES][:-1] + [["ss_cold", CODES[-1], 8, "nan", "0"]],
    [["ss_cold", code, 8, "-45.0", "0.01"] for code in CODES][:-1] + [["ss_cold", CODES[-1], 8, "-4x", "0"]],
    [["ss_cold", code, 8, "-45.0", "0.01"] for code in CODES][:-1] + [["ss_cold", CODES[-1], 8]],
    [["ss_hot", code, 8, "-45.0", "0.01"] for code in CODES],
    [["ss_cold", code, 7, "-45.0", "0.01"] for code in CODES],
    [["ss_cold", CODES[0], 8, "-45.0", "0.01"]] * len(CODES),
])
def test_read_table_refuses_short_or_garbled(tmp_path, rows):
    path = tmp_path / "trim_search.csv"
    write(path, rows)
    with pytest.raises(SimulationError):
        read_table(str(path), "ss_cold")


def test_read_table_refuses_missing_file_and_header(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        read_table(str(tmp_path / "none.csv"), "tt")
    path = tmp_path / "trim_search.csv"
    write(path, [["tt", code, 8, "-45.0", "0.01"] for code in CODES], columns=["corner", "code"])
    with pytest.raises(SimulationError):
        read_table(str(path), "tt")


def test_collect_writes_the_choice(tmp_path, monkeypatch):
    figures = {"ss_hot": (-44.0, -47.0, -50.0), "ss_cold": (-48.0, -46.5, -45.0)}
    for corner in CORNERS:
        folder = tmp_path / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        values = figures.get(corner, (-60.0,) * len(CODES))
        write(folder / "trim_search.csv",
              [[corner, code, 8, f"{value:.4f}", "0.01"] for code, value in zip(CODES, values)])
    destination = tmp_path / "trim.spice"
    monkeypatch.setattr(trim_search, "TRIM", str(destination))
    monkeypatch.setattr(trim_search, "revision", lambda folders: "abc1234")
    trim_search.collect(str(tmp_path))
    text = destination.read_text()
    assert text.splitlines()[-1] == f".param trim_d_code={CODES[1]} trim_o_code=8"
    assert text.startswith("* Generated by tools/trim_search.py")
    assert "-46.50 (ss_cold)" in text


def test_collect_fails_without_a_corner(tmp_path, monkeypatch):
    for corner in CORNERS[:-1]:
        folder = tmp_path / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        write(folder / "trim_search.csv", [[corner, code, 8, "-50.0", "0.01"] for code in CODES])
    destination = tmp_path / "trim.spice"
    monkeypatch.setattr(trim_search, "TRIM", str(destination))
    with pytest.raises(SimulationError, match=CORNERS[-1]):
        trim_search.collect(str(tmp_path))
    assert not destination.exists()


def test_header_lists_every_corner_and_code():
    table = locked(ss_hot=(-44.0, -47.0, -50.0))
    text = header(table, CODES[1], "a run")
    for corner in CORNERS:
        assert corner in text
    for code in CODES:
        assert f"\n*   {code:4d}  " in text
