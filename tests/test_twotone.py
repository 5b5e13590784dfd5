import subprocess
import sys

import numpy as np
import pytest

import synthetic
from meas import twotone
from meas.spectrum import MeasurementError
from tests_common import ROOT, parse_figures

WINDOWS = synthetic.TWO_TONE_WINDOWS


def run(levels, f1=synthetic.F1, f2=synthetic.F2, target=2.0, windows=WINDOWS):
    time, voltage = synthetic.two_tone_stepped(levels, f1=f1, f2=f2)
    return twotone.measure(time, voltage, windows, f1, f2, synthetic.LOAD, target)


# known answers

def test_tones_at_2_dbm_and_im3_at_minus_35_dbc():
    results, summary = run([(2.0, 2.0, -35.0, -35.0), (5.0, 5.0, -29.0, -29.0)])
    first = results[0]
    assert first["tone1_dbm"] == pytest.approx(2.0, abs=0.01)
    assert first["tone2_dbm"] == pytest.approx(2.0, abs=0.01)
    assert first["im3_low_dbc"] == pytest.approx(-35.0, abs=0.02)
    assert first["im3_high_dbc"] == pytest.approx(-35.0, abs=0.02)
    assert summary["imd3_dbc"] == pytest.approx(-35.0, abs=0.02)


def test_second_window_and_interpolation():
    # IM3 rises 2 dB per dB of tone power, so 2 dBm lies at -33 dBc
    results, summary = run(synthetic.TWO_TONE_LEVELS)
    assert results[1]["tone1_dbm"] == pytest.approx(3.0, abs=0.01)
    assert results[1]["im3_low_dbc"] == pytest.approx(-31.0, abs=0.02)
    assert summary["imd3_dbc"] == pytest.approx(-33.0, abs=0.02)
    assert summary["im3_high_dbc"] == pytest.approx(-35.0, abs=0.02)
    assert summary["pout_tone_dbm"] == 2.0


def test_gain_change_expansive_and_compressive():
    # 3 dB more output for a 2.5 dB step is 0.5 dB of expansion; swapped, 0.5 dB of compression
    time, voltage = synthetic.two_tone_stepped([(0.0, 0.0, -35.0, -35.0), (3.0, 3.0, -29.0, -29.0)])
    _, summary = twotone.measure(time, voltage, WINDOWS, synthetic.F1, synthetic.F2, synthetic.LOAD,
                                 2.0, input_step_db=2.5)
    assert summary["gain_change_db"] == pytest.approx(0.5, abs=0.02)
    assert summary["pout_first_dbm"] == pytest.approx(0.0, abs=0.01)
    assert summary["pout_last_dbm"] == pytest.approx(3.0, abs=0.01)
    time, voltage = synthetic.two_tone_stepped([(3.0, 3.0, -29.0, -29.0), (0.0, 0.0, -35.0, -35.0)])
    _, summary = twotone.measure(time, voltage, WINDOWS, synthetic.F1, synthetic.F2, synthetic.LOAD,
                                 2.0, input_step_db=-2.5)
    assert summary["gain_change_db"] == pytest.approx(-0.5, abs=0.02)


def test_gain_change_needs_two_windows():
    time, voltage = synthetic.two_tone_stepped(synthetic.TWO_TONE_LEVELS)
    with pytest.raises(MeasurementError):
        twotone.measure(time, voltage, WINDOWS[:1] * 3, synthetic.F1, synthetic.F2, synthetic.LOAD,
                        2.0, input_step_db=2.0)


def test_worse_sideband_low():
    results, summary = run([(0.0, 0.0, -33.0, -38.0), (3.0, 3.0, -27.0, -32.0)])
    assert results[0]["imd3_dbc"] == pytest.approx(-33.0, abs=0.02)
    assert summary["imd3_dbc"] == pytest.approx(-29.0, abs=0.02)


def test_worse_sideband_high():
    results, summary = run([(0.0, 0.0, -38.0, -33.0), (3.0, 3.0, -32.0, -27.0)])
    assert results[0]["imd3_dbc"] == pytest.approx(-33.0, abs=0.02)
    assert results[0]["im3_low_dbc"] == pytest.approx(-38.0, abs=0.02)
    assert summary["imd3_dbc"] == pytest.approx(-29.0, abs=0.02)


def test_each_sideband_against_its_own_tone():
    # unequal tones: the sidebands are 2f1-f2 against f1 and 2f2-f1 against f2
    results, _ = run([(2.0, -1.0, -35.0, -30.0), (5.0, 2.0, -29.0, -24.0)])
    assert results[0]["tone1_dbm"] == pytest.approx(2.0, abs=0.01)
    assert results[0]["tone2_dbm"] == pytest.approx(-1.0, abs=0.01)
    assert results[0]["im3_low_dbc"] == pytest.approx(-35.0, abs=0.02)
    assert results[0]["im3_high_dbc"] == pytest.approx(-30.0, abs=0.02)


def test_tilt_is_the_upper_tone_over_the_lower():
    _, summary = run([(1.0, 3.0, -37.0, -39.0), (4.0, 6.0, -31.0, -33.0)], target=3.5)
    assert summary["tone_low_dbm"] == pytest.approx(2.5, abs=0.01)
    assert summary["tone_high_dbm"] == pytest.approx(4.5, abs=0.01)
    assert summary["tilt_db"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_tilt_follows_frequency_not_tone_number(order):
    # the same spectrum named in both orders: 2.40 GHz 1 dB over 2.42 GHz
    f1, f2 = (synthetic.F1, synthetic.F2) if order == "rising" else (synthetic.F2, synthetic.F1)
    tones = (3.0, 2.0) if order == "rising" else (2.0, 3.0)
    levels = [(*tones, -36.0, -34.0), (tones[0] + 3, tones[1] + 3, -30.0, -28.0)]
    _, summary = run(levels, f1=f1, f2=f2, target=4.0)
    assert summary["tilt_db"] == pytest.approx(-1.0, abs=0.02)
    assert summary["tone_low_dbm"] == pytest.approx(4.5, abs=0.01)


def test_window_length_does_not_move_a_steady_signal():
    # the old 100 ns windows and the 50 ns ones read the same tones and products
    levels = [(0.0, 0.5, -37.0, -39.0), (3.0, 3.5, -31.0, -33.0)]
    time, voltage = synthetic.two_tone_stepped(levels, stop=320e-9, switch=175e-9)
    _, long = twotone.measure(time, voltage, [(50e-9, 150e-9), (200e-9, 300e-9)], synthetic.F1,
                              synthetic.F2, synthetic.LOAD, 2.0)
    _, short = twotone.measure(time, voltage, [(100e-9, 150e-9), (250e-9, 300e-9)], synthetic.F1,
                               synthetic.F2, synthetic.LOAD, 2.0)
    assert short["imd3_dbc"] == pytest.approx(long["imd3_dbc"], abs=0.005)
    assert short["tilt_db"] == pytest.approx(long["tilt_db"], abs=0.005)
    assert short["imd3_dbc"] == pytest.approx(-33.5, abs=0.02)


def test_swapped_tones():
    # f1 above f2: tone 1 is the upper tone, and 2f1-f2 is the upper sideband
    f1, f2 = synthetic.F2, synthetic.F1
    levels = [(2.0, -1.0, -36.0, -31.0), (5.0, 2.0, -30.0, -25.0)]
    results, _ = run(levels, f1=f1, f2=f2)
    assert results[0]["tone1_dbm"] == pytest.approx(2.0, abs=0.01)
    assert results[0]["tone2_dbm"] == pytest.approx(-1.0, abs=0.01)
    assert results[0]["im3_high_dbc"] == pytest.approx(-36.0, abs=0.02)
    assert results[0]["im3_low_dbc"] == pytest.approx(-31.0, abs=0.02)
    assert results[0]["imd3_dbc"] == pytest.approx(-31.0, abs=0.02)


def test_interpolation_extrapolates_a_little_and_no_further():
    assert twotone.interpolate([0.0, 3.0], [-37.0, -31.0], 4.0) == pytest.approx(-29.0)
    with pytest.raises(MeasurementError, match="outside"):
        twotone.interpolate([0.0, 3.0], [-37.0, -31.0], 8.0)
    with pytest.raises(MeasurementError):
        twotone.interpolate([1.0, 1.01], [-37.0, -31.0], 1.0)
    with pytest.raises(MeasurementError):
        twotone.interpolate([1.0], [-37.0], 1.0)


# refused inputs

def test_window_not_coherent_with_spacing():
    with pytest.raises(MeasurementError, match="not coherent"):
        run(synthetic.TWO_TONE_LEVELS, windows=[(60e-9, 105e-9), (160e-9, 210e-9)])


def test_truncated_window():
    # a window cut 5 ns short holds 0.9 periods of the 20 MHz spacing
    with pytest.raises(MeasurementError, match="not coherent"):
        run(synthetic.TWO_TONE_LEVELS, windows=[(60e-9, 110e-9), (160e-9, 205e-9)])


def test_data_ending_inside_the_last_window():
    time, voltage = synthetic.two_tone_stepped(synthetic.TWO_TONE_LEVELS)
    keep = time < 190e-9
    with pytest.raises(MeasurementError, match="outside the data"):
        twotone.measure(time[keep], voltage[keep], WINDOWS, synthetic.F1, synthetic.F2, synthetic.LOAD, 2.0)


@pytest.mark.parametrize("tones", [(2.395e9, 2.415e9), (2.39e9, 2.41e9)])
def test_tone_off_bin(tones):
    # tones off the 20 MHz grid fall between the bins of a 50 ns window
    with pytest.raises(MeasurementError, match="not coherent"):
        run(synthetic.TWO_TONE_LEVELS, f1=tones[0], f2=tones[1])


def test_sample_rate_too_low():
    time = np.arange(0, 220e-9, 250e-12)
    voltage = synthetic.two_tone(time, 2.0, 2.0, -35.0, -35.0)
    with pytest.raises(MeasurementError, match="sample rate too low"):
        twotone.measure(time, voltage, WINDOWS, synthetic.F1, synthetic.F2, 50.0, 2.0)


@pytest.mark.parametrize("damage", ["empty", "nan", "inf", "short"])
def test_bad_data(damage):
    time, voltage = synthetic.two_tone_stepped(synthetic.TWO_TONE_LEVELS)
    if damage == "empty":
        time, voltage = time[:0], voltage[:0]
    elif damage == "nan":
        voltage[len(voltage) // 3] = np.nan
    elif damage == "inf":
        time[5] = np.inf
    else:
        voltage = voltage[:-1]
    with pytest.raises(MeasurementError):
        twotone.measure(time, voltage, WINDOWS, synthetic.F1, synthetic.F2, 50.0, 2.0)


def test_window_outside_data():
    with pytest.raises(MeasurementError, match="outside the data"):
        run(synthetic.TWO_TONE_LEVELS, windows=[(60e-9, 110e-9), (200e-9, 250e-9)])


# command line

def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "meas.twotone", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def standard(path, node="rfout"):
    return cli(path, "--node", node, "--f1", synthetic.F1, "--f2", synthetic.F2,
               "--window", *WINDOWS[0], "--window", *WINDOWS[1],
               "--target-dbm", 2, "--load", 50)


@pytest.mark.parametrize("binary", [True, False])
def test_cli_prints_every_figure(tmp_path, binary):
    path = synthetic.write_two_tone(tmp_path / "two_tone.raw", synthetic.TWO_TONE_LEVELS,
                                    binary=binary)
    result = standard(path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    names = [f"{key}_{w}" for w in (1, 2)
             for key in ("tone1_dbm", "tone2_dbm", "im3_low_dbc", "im3_high_dbc")]
    names += ["imd3_dbc", "im3_low_dbc", "im3_high_dbc", "pout_tone_dbm", "tilt_db"]
    assert list(figures) == names
    assert figures["imd3_dbc"] == pytest.approx(-33.0, abs=0.02)
    assert figures["tone2_dbm_2"] == pytest.approx(3.0, abs=0.01)
    assert figures["pout_tone_dbm"] == 2.0


def test_cli_accepts_vector_name(tmp_path):
    path = synthetic.write_two_tone(tmp_path / "two_tone.raw", synthetic.TWO_TONE_LEVELS)
    assert standard(path, node="v(rfout)").returncode == 0


def test_cli_fails_on_truncated_file(tmp_path):
    path = synthetic.write_two_tone(tmp_path / "two_tone.raw", synthetic.TWO_TONE_LEVELS)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) * 2 // 3])
    result = standard(path)
    assert result.returncode != 0
    assert "cut off" in result.stderr and result.stdout == ""


def test_cli_fails_on_missing_node(tmp_path):
    path = synthetic.write_two_tone(tmp_path / "two_tone.raw", synthetic.TWO_TONE_LEVELS)
    result = standard(path, node="rfin")
    assert result.returncode != 0 and "no vector" in result.stderr


def test_cli_fails_on_missing_file(tmp_path):
    assert standard(tmp_path / "absent.raw").returncode != 0


def test_cli_fails_on_one_window(tmp_path):
    path = synthetic.write_two_tone(tmp_path / "two_tone.raw", synthetic.TWO_TONE_LEVELS)
    result = cli(path, "--node", "rfout", "--f1", synthetic.F1, "--f2", synthetic.F2,
                 "--window", *WINDOWS[0], "--target-dbm", 2)
    assert result.returncode != 0 and "two windows" in result.stderr
