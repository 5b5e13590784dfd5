import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

import synthetic
from meas import compression
from meas.spectrum import MeasurementError
from tests_common import ROOT, parse_figures

LEVELS = synthetic.COMPRESSION_LEVELS
SUPPLIES = (("i(vdd12)", synthetic.SUPPLY_12), ("i(vdd33)", synthetic.SUPPLY_33))


def expected(coefficients, port):
    """P1dB, PAE and back-off gain of the polynomial, solved directly."""
    def gain(a):
        return 20 * np.log10(synthetic.fundamental(coefficients, a) / a)

    def power(volts):
        return 10 * np.log10(volts ** 2 / (2 * synthetic.LOAD) / 1e-3)

    gain_ss = gain(port[0])
    a1db = brentq(lambda a: gain(a) - (gain_ss - 1), port[0], port[-1])
    op1db = power(a1db) + gain_ss - 1
    backoff = brentq(lambda a: power(synthetic.fundamental(coefficients, a)) - (op1db - 6),
                     port[0], a1db)
    i12, i33 = synthetic.supply_currents(np.array(a1db))
    pdc = synthetic.SUPPLY_12 * i12 + synthetic.SUPPLY_33 * i33
    pout_w = synthetic.fundamental(coefficients, a1db) ** 2 / (2 * synthetic.LOAD)
    pin_w = a1db ** 2 / (2 * synthetic.LOAD)
    return {"op1db_dbm": op1db, "pin1db_dbm": power(a1db), "gain_ss_db": gain_ss,
            "pae_pct": 100 * (pout_w - pin_w) / pdc,
            "gain_backoff_db": gain(backoff) - gain_ss}


def run(coefficients, levels=LEVELS, windows=None, flip_input=False, flip_supply=False):
    vectors, port = synthetic.compression(levels, coefficients)
    current = -vectors["i(vrf)"] if flip_input else vectors["i(vrf)"]
    supplies = [(name, -vectors[name] if flip_supply else vectors[name], volts)
                for name, volts in SUPPLIES]
    steps, summary = compression.measure(
        vectors["time"], vectors["v(rfout)"], vectors["v(rfin)"], current, supplies,
        windows or synthetic.compression_windows(len(levels)), synthetic.CARRIER,
        synthetic.LOAD)
    return steps, summary, port


# known answers

@pytest.mark.parametrize("coefficients", [synthetic.CUBIC, synthetic.EXPANDING],
                         ids=["compressive", "expansive"])
def test_p1db_and_pae(coefficients):
    _, summary, port = run(coefficients)
    answer = expected(coefficients, port)
    assert summary["gain_ss_db"] == pytest.approx(answer["gain_ss_db"], abs=0.005)
    assert summary["op1db_dbm"] == pytest.approx(answer["op1db_dbm"], abs=0.02)
    assert summary["pin1db_dbm"] == pytest.approx(answer["pin1db_dbm"], abs=0.02)
    assert summary["pae_pct"] == pytest.approx(answer["pae_pct"], rel=0.01)
    assert summary["gain_backoff_db"] == pytest.approx(answer["gain_backoff_db"], abs=0.01)


def test_backoff_sign():
    # the cubic compresses at back-off, the quintic with a positive cubic term expands
    assert run(synthetic.CUBIC)[1]["gain_backoff_db"] < -0.1
    assert run(synthetic.EXPANDING)[1]["gain_backoff_db"] > 0.1


def test_the_cubic_answer_is_what_we_think():
    # 1 dB point of c1 x + c3 x^3: A^2 = (1 - 10^(-1/20)) / (0.75 |c3/c1|), here -8.36 dBm in
    c1, c3, _ = synthetic.CUBIC
    a1db = np.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * abs(c3 / c1)))
    pin = 10 * np.log10(a1db ** 2 / 100 / 1e-3)
    _, summary, _ = run(synthetic.CUBIC)
    assert summary["pin1db_dbm"] == pytest.approx(pin, abs=0.03)
    assert summary["op1db_dbm"] == pytest.approx(pin + 20 * np.log10(c1) - 1, abs=0.03)


def test_each_step():
    steps, _, port = run(synthetic.CUBIC)
    assert len(steps) == len(LEVELS)
    for step, level, amplitude in zip(steps, LEVELS, port):
        # matched source, so the delivered power is the available power
        assert step["pin_dbm"] == pytest.approx(level, abs=0.005)
        i12, i33 = synthetic.supply_currents(np.array(amplitude))
        pdc = 1e3 * (synthetic.SUPPLY_12 * i12 + synthetic.SUPPLY_33 * i33)
        assert step["pdc_mw"] == pytest.approx(pdc, rel=1e-3)
        assert step["gain_db"] == pytest.approx(step["pout_dbm"] - step["pin_dbm"], abs=1e-9)
    assert steps[0]["pout_dbm"] == pytest.approx(LEVELS[0] + 20, abs=0.01)


# refused inputs

def test_never_compresses():
    with pytest.raises(MeasurementError, match="never falls 1 dB"):
        run((10.0, 0.0, 0.0))


def test_input_current_sign():
    with pytest.raises(MeasurementError, match="input power"):
        run(synthetic.CUBIC, flip_input=True)


def test_supply_current_sign():
    with pytest.raises(MeasurementError, match="DC power"):
        run(synthetic.CUBIC, flip_supply=True)


def test_window_not_whole_periods():
    windows = synthetic.compression_windows(len(LEVELS))
    windows[3] = (windows[3][0], windows[3][1] - 0.1e-9)
    with pytest.raises(MeasurementError, match="not coherent"):
        run(synthetic.CUBIC, windows=windows)


def test_lowest_step_above_backoff():
    levels = LEVELS[8:]
    with pytest.raises(MeasurementError, match="back-off"):
        run(synthetic.CUBIC, levels=levels)


def test_non_finite_supply():
    vectors, port = synthetic.compression(LEVELS, synthetic.CUBIC)
    vectors["i(vdd33)"][100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        compression.measure(vectors["time"], vectors["v(rfout)"], vectors["v(rfin)"],
                            vectors["i(vrf)"], [("i(vdd33)", vectors["i(vdd33)"], 3.3)],
                            synthetic.compression_windows(len(LEVELS)), synthetic.CARRIER, 50.0)


# command line

def cli(path, *extra, supplies=("i(vdd12):1.2", "vdd33#branch:3.3")):
    arguments = [path, "--out", "rfout", "--in-node", "rfin", "--in-current", "i(vrf)",
                 "--f", 2.4e9, "--load", 50]
    for supply in supplies:
        arguments += ["--supply", supply]
    for start, stop in synthetic.compression_windows(len(LEVELS)):
        arguments += ["--window", start, stop]
    return subprocess.run([sys.executable, "-m", "meas.compression", *map(str, arguments),
                           *extra], cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def raw_cubic(tmp_path_factory):
    path = tmp_path_factory.mktemp("compression") / "compression.raw"
    synthetic.write_compression(path, LEVELS, synthetic.CUBIC)
    return path


def test_cli(raw_cubic):
    result = cli(raw_cubic)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    head = ["op1db_dbm", "pae_pct", "gain_ss_db", "gain_backoff_db", "pin1db_dbm"]
    assert list(figures)[:5] == head
    assert len(figures) == 5 + 4 * len(LEVELS)
    answer = expected(synthetic.CUBIC, synthetic.compression(LEVELS, synthetic.CUBIC)[1])
    assert figures["op1db_dbm"] == pytest.approx(answer["op1db_dbm"], abs=0.02)
    assert figures["pae_pct"] == pytest.approx(answer["pae_pct"], rel=0.01)
    assert figures["pin_dbm_1"] == pytest.approx(LEVELS[0], abs=0.005)
    assert figures[f"pdc_mw_{len(LEVELS)}"] > figures["pdc_mw_1"]


def test_cli_fails_on_truncated_file(raw_cubic, tmp_path):
    damaged = tmp_path / "cut.raw"
    data = raw_cubic.read_bytes()
    damaged.write_bytes(data[:len(data) // 2])
    result = cli(damaged)
    assert result.returncode != 0 and "cut off" in result.stderr


def test_cli_fails_on_missing_supply(raw_cubic):
    result = cli(raw_cubic, supplies=("i(vdd12):1.2", "i(vdd5):5"))
    assert result.returncode != 0 and "no vector" in result.stderr


@pytest.mark.parametrize("supply", ["i(vdd12)", "i(vdd12):", "i(vdd12):volts", ":1.2"])
def test_cli_fails_on_bad_supply_argument(raw_cubic, supply):
    assert cli(raw_cubic, supplies=(supply,)).returncode != 0


def test_pae_of_a_known_stage():
    from meas.compression import pae_pct
    # 10 dBm out, 0 dBm in, 30 mW from the supplies: (10 - 1) / 30
    assert pae_pct(10.0, 0.0, 30.0) == pytest.approx(30.0)
    assert pae_pct(0.0, 10.0, 30.0) == pytest.approx(-30.0)
