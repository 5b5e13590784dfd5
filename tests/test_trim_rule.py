import csv
import math
import os

import numpy as np
import pytest

from bench import trim_rule
from bench.deck import SimulationError
from bench.trim_rule import OUTPUT_OFFSET, OUTPUT_TARGET_MA, RuleError, codes, load, output_code
from tools import trim_rule_fit
from tools.trim_rule_fit import COLUMNS, FEATURES, TABLE, best_codes, choose, excess, filled, fit, predict, read_tables


def part(current_at_8, **readings):
    return dict({"i_out_inferred_ma": current_at_8}, **readings)


def current(k, code):
    # 1/I rises by the same step at each output code
    return k / (code + OUTPUT_OFFSET)


@pytest.mark.parametrize("code", [2, 5, 8, 11, 13])
def test_output_code_finds_the_target(code):
    # a part whose code gives exactly the target, read at code 8
    k = OUTPUT_TARGET_MA * (code + OUTPUT_OFFSET)
    assert output_code(part(current(k, 8)), 8) == code


def test_output_code_from_another_read_code():
    k = OUTPUT_TARGET_MA * (10 + OUTPUT_OFFSET)
    assert output_code(part(current(k, 3)), 3) == 10


def test_output_code_direction():
    # a part short of current takes a lower code, which gives more current
    assert output_code(part(0.9 * OUTPUT_TARGET_MA), 8) < 8
    assert output_code(part(1.1 * OUTPUT_TARGET_MA), 8) > 8


def test_output_code_clamps_at_the_ends():
    assert output_code(part(0.5 * OUTPUT_TARGET_MA), 8) == 0
    assert output_code(part(2.0 * OUTPUT_TARGET_MA), 8) == 15


@pytest.mark.parametrize("value", [0.0, -21.0, math.nan, math.inf, "x", None])
def test_output_code_refuses_bad_current(value):
    with pytest.raises(RuleError):
        output_code(part(value), 8)


def test_output_code_refuses_missing_current():
    with pytest.raises(RuleError):
        output_code({}, 8)


def rule_file(tmp_path, text):
    path = tmp_path / "rule.toml"
    path.write_text(text)
    return str(path)


def test_driver_rule_applies_slopes(tmp_path):
    driver = load(rule_file(tmp_path, "[driver]\nintercept = -20\n[driver.slopes]\nvg2 = 20.0\nr_cal = 0.01\n"))
    readings = part(OUTPUT_TARGET_MA * (8 + OUTPUT_OFFSET) / (8 + OUTPUT_OFFSET), tp_vg2=1.2, cal_r_ohm=1000.0)
    # -20 + 24 + 10 = 14
    assert codes(readings, (6, 8), driver) == (14, 8)
    readings["tp_vg2"] = 0.8
    assert codes(readings, (6, 8), driver) == (6, 8)
    # the input match's bound: no driver code under 3, whatever the line gives
    for vg2, code in ((0.1, 3), (0.6, 3), (0.65, 3), (0.7, 4), (2.0, 15)):
        readings["tp_vg2"] = vg2
        assert codes(readings, (6, 8), driver)[0] == code, vg2


@pytest.mark.parametrize("text", [
    "",
    "[driver]\nintercept = 3\n",
    "[driver]\n[driver.slopes]\nvg2 = 1.0\n",
    "[driver]\nintercept = 3\n[driver.slopes]\nvg3 = 1.0\n",
    "[driver]\nintercept = 3\n[driver.slopes]\nvg2 = 'one'\n",
    "[driver\nintercept = 3\n",
])
def test_driver_rule_refuses_incomplete_files(tmp_path, text):
    with pytest.raises(RuleError):
        load(rule_file(tmp_path, text))


def test_driver_rule_refuses_missing_file(tmp_path):
    with pytest.raises(RuleError):
        load(str(tmp_path / "none.toml"))


def test_driver_rule_refuses_missing_reading(tmp_path):
    driver = load(rule_file(tmp_path, "[driver]\nintercept = 3\n[driver.slopes]\nvg1 = 1.0\n"))
    with pytest.raises(RuleError):
        codes(part(OUTPUT_TARGET_MA), (6, 8), driver)


# the fit

CODES = np.arange(16)


def bowls(best, depth=0.4):
    """IMD3 tables whose minimum at each corner is at best (which may fall between codes)."""
    return -50 + depth * (CODES[None, :] - np.asarray(best, float)[:, None]) ** 2


def test_excess_against_each_corners_best():
    imd3 = bowls([3, 10])
    assert np.allclose(excess(imd3, np.array([3, 10])), [0, 0])
    assert np.allclose(excess(imd3, np.array([5, 9])), [1.6, 0.4])


def test_excess_under_the_floor_counts_as_the_floor():
    # a null 12 dB deep from code 4: codes under -55 dBc cost nothing, the code above it 2 dB
    imd3 = np.array([[-80.0, -80.0, -80.0, -53.0, -58.0, -67.0, -56.0] + [-40.0] * 9])
    assert excess(imd3, np.array([4])).tolist() == [0.0]
    assert excess(imd3, np.array([3])).tolist() == [2.0]
    assert excess(imd3, np.array([3]), floor=-70.0).tolist() == [14.0]


def test_best_code_only_among_the_codes_the_rule_may_set():
    # the deepest point at code 2 lies under the input match's bound; code 5 is the best allowed
    imd3 = bowls([2, 9])
    imd3[0, 5] = -49.9
    assert best_codes(imd3).tolist() == [5, 9]
    assert excess(imd3, np.array([5, 9])) == pytest.approx([0.0, 0.0])
    assert excess(imd3, np.array([3, 9])) == pytest.approx([0.3, 0.0])
    # code 3 (-49.6 dBc) best once code 5 reads higher
    imd3[0, 5] = -49.5
    assert best_codes(imd3).tolist() == [3, 9]


def test_fit_sets_no_code_under_the_bound():
    # corners whose best codes run under 3 get code 3 at the least
    x = np.linspace(-0.3, 0.3, 7)[:, None]
    best = np.rint(4 + 10 * x[:, 0])
    intercept, slopes = fit(bowls(best), x)
    assert predict(intercept, slopes, x).tolist() == np.clip(best, 3, 15).tolist()
    assert predict(intercept, slopes, x).min() == 3


@pytest.mark.parametrize("slope", [12.0, -12.0])
def test_fit_recovers_a_line_of_either_sign(slope):
    x = np.linspace(-0.3, 0.3, 9)[:, None]
    best = np.clip(np.rint(7 + slope * x[:, 0]), 0, 15)
    intercept, slopes = fit(bowls(best), x)
    assert np.array_equal(predict(intercept, slopes, x), best)
    assert np.sign(slopes[0]) == np.sign(slope)


def test_fit_follows_the_worst_corner():
    # two corners read alike, so they share a code: the steep bowl's best at 8 costs the shallow
    # one 1.6 dB, while code 7 would cost the steep one 2 dB
    imd3 = np.vstack([bowls([4], depth=0.1), bowls([8], depth=2.0), bowls([12])])
    x = np.array([[0.0], [0.0], [1.0]])
    intercept, slopes = fit(imd3, x)
    assert predict(intercept, slopes, x).tolist() == [8, 8, 12]
    # and the same with the corners in the other order
    intercept, slopes = fit(imd3[[1, 0, 2]], x)
    assert predict(intercept, slopes, x).tolist() == [8, 8, 12]


def test_choose_picks_the_reading_that_tracks_the_best_code():
    rng = np.random.default_rng(3)
    signal = np.linspace(1.0, 1.4, 10)
    features = np.column_stack([rng.normal(size=10), signal, rng.normal(size=10)])
    best = np.clip(np.rint(4 + 25 * (signal - 1.0)), 0, 15)
    intercept, chosen, fitted, outside, _ = choose(bowls(best), features, names=("a", "b", "c"), max_features=1)
    assert list(chosen) == ["b"]
    assert np.array_equal(fitted, best)
    assert outside.max() <= 0.4 + 1e-9
    # in the rule's own terms
    assert np.array_equal(np.clip(np.rint(intercept + chosen["b"] * signal), 0, 15), best)


def test_choose_refuses_constant_readings():
    with pytest.raises(SimulationError):
        choose(bowls([3, 5, 7]), np.ones((3, 2)), names=("a", "b"))


def write_corner(folder, corner, rows):
    path = os.path.join(folder, "spec", trim_rule_fit.BENCH, corner)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, TABLE), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def corner_rows(corner, best, reading):
    return [[corner, code, 8, f"{-50 + 0.4 * (code - best) ** 2:.4f}", "kept"] + [reading] * len(FEATURES)
            for code in range(16)]


def test_read_tables(tmp_path):
    write_corner(str(tmp_path), "tt", corner_rows("tt", 4, "1.0"))
    write_corner(str(tmp_path), "ss_hot", corner_rows("ss_hot", 9, "2.0"))
    imd3, features, failures = read_tables(str(tmp_path), ("tt", "ss_hot"))
    assert imd3.argmin(axis=1).tolist() == [4, 9]
    assert features[:, 0].tolist() == [1.0, 2.0]
    assert failures == {}


def test_read_tables_keeps_failed_points(tmp_path):
    rows = corner_rows("tt", 4, "1.0")
    rows[7][3:5] = ["", "failed: ac: ngspice failed"]
    write_corner(str(tmp_path), "tt", rows)
    imd3, _, failures = read_tables(str(tmp_path), ("tt",))
    assert np.isnan(imd3[0, 7]) and np.isfinite(imd3[0, 6])
    assert failures == {("tt", 7): "ac: ngspice failed"}


@pytest.mark.parametrize("cells", [["", "kept"], ["-50.1", "failed: x"], ["-50.1", "measured"]])
def test_read_tables_refuses_mixed_rows(tmp_path, cells):
    rows = corner_rows("tt", 4, "1.0")
    rows[7][3:5] = cells
    write_corner(str(tmp_path), "tt", rows)
    with pytest.raises(SimulationError):
        read_tables(str(tmp_path), ("tt",))


def test_filled_joins_neighbours_and_drops_empty_corners():
    imd3 = np.array([[-40.0, np.nan, -50.0, np.nan], [np.nan] * 4, [-45.0, -46.0, -47.0, -48.0]])
    kept, result = filled(imd3)
    assert kept.tolist() == [True, False, True]
    assert result.tolist() == [[-40.0, -45.0, -50.0, -50.0], [-45.0, -46.0, -47.0, -48.0]]


def test_read_tables_refuses_missing_corner(tmp_path):
    write_corner(str(tmp_path), "tt", corner_rows("tt", 4, "1.0"))
    with pytest.raises(SimulationError):
        read_tables(str(tmp_path), ("tt", "ss_hot"))


def test_read_tables_refuses_truncated_table(tmp_path):
    write_corner(str(tmp_path), "tt", corner_rows("tt", 4, "1.0")[:-1])
    with pytest.raises(SimulationError):
        read_tables(str(tmp_path), ("tt",))


def test_read_tables_refuses_readings_that_differ(tmp_path):
    rows = corner_rows("tt", 4, "1.0")
    rows[5][-1] = "1.5"
    write_corner(str(tmp_path), "tt", rows)
    with pytest.raises(SimulationError):
        read_tables(str(tmp_path), ("tt",))


def test_read_tables_refuses_garbled_number(tmp_path):
    rows = corner_rows("tt", 4, "1.0")
    rows[2][3] = "nan"
    write_corner(str(tmp_path), "tt", rows)
    with pytest.raises(SimulationError):
        read_tables(str(tmp_path), ("tt",))


def test_features_are_the_rules():
    assert FEATURES == tuple(trim_rule.FEATURES)
