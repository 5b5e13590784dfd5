import numpy as np
import pytest

from model.blocks import fundamental
from model.chain import F1_HZ, F2_HZ, GRID_HZ, SAMPLES, Chain, ModelError, Stage

GRID = GRID_HZ * np.arange(1, SAMPLES // 2)
VOLTS_PER_AVAILABLE = 2 * np.sqrt(2 * 50 * 1e-3)   # source amplitude at 0 dBm


def flat_chain(driver, output, h_in=1.0, h_v=1.0, h_out=1.0):
    """A chain whose transfer functions are the same at every frequency."""
    ones = np.ones(len(GRID), dtype=complex)
    return Chain(driver, output, GRID, h_in * ones, h_v * ones, h_out * ones)


def linear():
    return Stage(np.array([0.0, 1.0]))


def cubic(a3, gm=0.05):
    return Stage(np.array([1e-3, gm, 0.0, gm * a3]))


def level_for(amplitude):
    """Available power per tone that puts amplitude on a gate behind a unit h_in."""
    return 20 * np.log10(amplitude / VOLTS_PER_AVAILABLE)


# the chain's two-tone arithmetic

def test_cubic_alone_gives_three_quarters_a3_a_cubed():
    a3, amplitude = 0.8, 0.05
    chain = flat_chain(cubic(a3), linear())
    result = chain.two_tone(level_for(amplitude))
    expected = 20 * np.log10(0.75 * a3 * amplitude ** 3 / amplitude)
    assert result["im3_low_dbc"] == pytest.approx(expected, abs=0.1)
    assert result["im3_high_dbc"] == pytest.approx(expected, abs=0.1)


def test_cubic_in_the_output_stage_is_scaled_by_the_interstage_gain():
    a3, amplitude, gain = 0.8, 0.02, 2.5
    chain = flat_chain(linear(), cubic(a3), h_v=gain)
    result = chain.two_tone(level_for(amplitude))
    expected = 20 * np.log10(0.75 * a3 * (gain * amplitude) ** 2)
    assert result["imd3_dbc"] == pytest.approx(expected, abs=0.1)


def test_twice_the_drive_raises_a_pure_cubic_by_twice_as_many_db():
    chain = flat_chain(cubic(0.5), linear())
    low = chain.two_tone(level_for(0.02))["imd3_dbc"]
    high = chain.two_tone(level_for(0.04))["imd3_dbc"]
    assert high - low == pytest.approx(20 * np.log10(4), abs=0.05)


def test_sign_of_a3_sets_the_sign_of_the_gain_change():
    def change(a3):
        chain = flat_chain(cubic(a3), linear())
        first = chain.two_tone(level_for(0.05))["tone_dbm"]
        second = chain.two_tone(level_for(0.05) + 2)["tone_dbm"]
        return second - first - 2

    assert change(+1.0) > 0.01
    assert change(-1.0) < -0.01
    assert change(+1.0) == pytest.approx(-change(-1.0), rel=0.1)


def test_opposite_cubics_cancel_through_the_interstage():
    gain, a3 = 2.0, 0.8
    chain = flat_chain(cubic(a3), cubic(-a3 / gain ** 2), h_v=gain)
    single = flat_chain(cubic(a3), linear(), h_v=gain)
    level = level_for(0.01)
    assert chain.two_tone(level)["imd3_dbc"] < single.two_tone(level)["imd3_dbc"] - 30


def test_chain_ratio_reads_the_driver_cubic_and_its_sign():
    for a3 in (2.0, -3.0):
        assert flat_chain(cubic(a3), linear()).chain_ratio() == pytest.approx(a3, rel=1e-3)


def test_chain_ratio_refers_the_output_cubic_to_the_driver_gate():
    chain = flat_chain(linear(), cubic(-0.5), h_v=3.0)
    assert chain.chain_ratio() == pytest.approx(-0.5 * 9, rel=1e-3)


def test_second_order_terms_land_through_the_interstage_at_their_own_frequency():
    # a2 in both stages gives a cubic product only where the interstage passes f2 - f1 or 2f
    driver = Stage(np.array([0.0, 1.0, 0.5]))
    output = Stage(np.array([0.0, 1.0, 0.5]))
    passing = flat_chain(driver, output)
    blocking = flat_chain(driver, output)
    band = (GRID > 1.2e9) & (GRID < 3.6e9)
    blocking.h_v = np.where(band, 1.0, 0.0).astype(complex)
    level = level_for(0.05)
    assert passing.two_tone(level)["imd3_dbc"] > blocking.two_tone(level)["imd3_dbc"] + 20


def test_drive_for_gives_the_asked_output_tone():
    chain = flat_chain(cubic(0.5), linear(), h_out=10.0)
    level = chain.drive_for(2.0)
    assert chain.two_tone(level)["tone_dbm"] == pytest.approx(2.0, abs=1e-3)


def test_swapped_tones_give_the_same_products():
    chain = flat_chain(Stage(np.array([0.0, 1.0, 0.3, 0.7])), linear())
    one = chain.two_tone(level_for(0.05), F1_HZ, F2_HZ)
    other = chain.two_tone(level_for(0.05), F2_HZ, F1_HZ)
    assert one["im3_low_dbc"] == pytest.approx(other["im3_low_dbc"], abs=1e-9)
    assert one["im3_high_dbc"] == pytest.approx(other["im3_high_dbc"], abs=1e-9)


def test_unequal_products_keep_their_sides_in_both_orders():
    # the upper product is the worse one once the interstage passes 2.44 GHz at twice the gain
    chain = flat_chain(linear(), cubic(0.8))
    chain.h_out = np.where(np.isclose(GRID, 2 * F2_HZ - F1_HZ), 2.0, 1.0).astype(complex)
    for f1, f2 in ((F1_HZ, F2_HZ), (F2_HZ, F1_HZ)):
        result = chain.two_tone(level_for(0.05), f1, f2)
        assert result["im3_high_dbc"] - result["im3_low_dbc"] == pytest.approx(20 * np.log10(2), abs=0.01)
        assert result["imd3_dbc"] == result["im3_high_dbc"]


@pytest.mark.parametrize("tones", [(2.39e9, 2.41e9), (2.40e9, 2.43e9)])
def test_tones_off_the_grid_are_refused(tones):
    chain = flat_chain(cubic(0.5), linear())
    with pytest.raises(ModelError, match="grid"):
        chain.two_tone(level_for(0.05), *tones)


# fits

def test_fit_recovers_a_known_polynomial():
    offset = np.linspace(-0.3, 0.3, 301)
    coefficients = np.array([5e-3, 0.05, 0.1, 0.2, -0.3, 0.4, 0.1, -0.2])
    current = np.polynomial.polynomial.polyval(offset, coefficients)
    stage = Stage.fit(offset, current, 0.3, order=7)
    assert stage.coefficients == pytest.approx(coefficients, rel=1e-6, abs=1e-9)
    assert stage.ratio(3) == pytest.approx(0.2 / 0.05)


def test_fit_uses_only_the_span():
    offset = np.linspace(-0.5, 0.5, 501)
    current = 0.05 * offset + np.where(np.abs(offset) > 0.25, 1.0, 0.0)
    stage = Stage.fit(offset, current, 0.2, order=5)
    assert stage.gm == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("points", [5, 12, 20])
def test_fit_refuses_a_sweep_with_too_few_points(points):
    offset = np.linspace(-0.3, 0.3, points)
    with pytest.raises(ModelError):
        Stage.fit(offset, 0.05 * offset, 0.3, order=7)


def test_fit_refuses_nan():
    offset = np.linspace(-0.3, 0.3, 301)
    current = 0.05 * offset
    current[150] = np.nan
    with pytest.raises(ModelError):
        Stage.fit(offset, current, 0.3)


def test_fit_refuses_a_sweep_that_misses_one_side():
    offset = np.linspace(0.0, 0.3, 301)
    with pytest.raises(ModelError):
        Stage.fit(offset, 0.05 * offset, 0.3)


def test_fit_refuses_a_falling_transconductance():
    offset = np.linspace(-0.3, 0.3, 301)
    with pytest.raises(ModelError):
        Stage.fit(offset, -0.05 * offset, 0.3)


def test_chain_refuses_an_ac_run_off_the_grid():
    ones = np.ones(len(GRID), dtype=complex)
    with pytest.raises(ModelError):
        Chain.from_ac(linear(), linear(), GRID * 1.01, ones, ones, ones)
    with pytest.raises(ModelError):
        Chain.from_ac(linear(), linear(), GRID[:-1], ones[:-1], ones[:-1], ones[:-1])


def test_chain_refuses_nan_in_the_ac_run():
    ones = np.ones(len(GRID), dtype=complex)
    broken = ones.copy()
    broken[100] = np.nan
    with pytest.raises(ModelError):
        Chain.from_ac(linear(), linear(), GRID, ones, broken, ones)


# envelope terms

def single_tone_run(chain, levels):
    rows = np.array([chain.tone(level) for level in levels])
    return rows[:, 0], rows[:, 1], rows[:, 2]


def test_envelope_fit_recovers_known_terms_in_both_stages():
    truth = flat_chain(cubic(1.5), cubic(-0.4), h_v=2.0, h_out=3.0)
    truth.driver.envelope = np.array([-0.9 + 0.3j, 4.0 - 1.0j, -20.0 + 6.0j])
    truth.output.envelope = np.array([-0.2 - 0.1j, 0.5 + 0.2j, -1.5 + 0.5j])
    levels = [level_for(1e-3)] + [level_for(a) for a in (0.02, 0.04, 0.06, 0.08, 0.1)]
    gate1, gate2, out = single_tone_run(truth, levels)

    model = flat_chain(cubic(1.5), cubic(-0.4), h_v=2.0, h_out=3.0)
    residual = model.fit_envelopes(levels, gate1, gate2, out)
    assert residual < 1e-6
    assert model.driver.envelope == pytest.approx(truth.driver.envelope, rel=1e-3, abs=1e-4)
    assert model.output.envelope == pytest.approx(truth.output.envelope, rel=1e-3, abs=1e-4)


def test_envelope_term_acts_on_imd3_as_a_cubic_would():
    # b3 A^2 on one tone is 3/4 a3 A^2, so b3 = 3/4 a3 gives the same IM3 as the polynomial
    a3, amplitude = 0.8, 0.05
    polynomial = flat_chain(cubic(a3), linear())
    envelope = flat_chain(cubic(0.0), linear())
    envelope.driver.envelope = np.array([0.75 * a3, 0.0, 0.0])
    level = level_for(amplitude)
    assert envelope.two_tone(level)["imd3_dbc"] == pytest.approx(
        polynomial.two_tone(level)["imd3_dbc"], abs=0.1)


def test_envelope_fit_refuses_a_large_first_level():
    chain = flat_chain(cubic(1.0), linear())
    levels = [level_for(a) for a in (0.02, 0.03, 0.04, 0.06, 0.08, 0.1)]
    with pytest.raises(ModelError):
        chain.fit_envelopes(levels, *single_tone_run(chain, levels))


def test_envelope_fit_refuses_runs_at_another_bias():
    truth = flat_chain(cubic(1.0), linear(), h_out=2.0)
    levels = [level_for(1e-3)] + [level_for(a) for a in (0.02, 0.04, 0.06, 0.08, 0.1)]
    gate1, gate2, out = single_tone_run(truth, levels)
    model = flat_chain(cubic(1.0), linear(), h_out=2.6)
    with pytest.raises(ModelError):
        model.fit_envelopes(levels, gate1, gate2, out)


def test_envelope_fit_refuses_a_missing_level():
    chain = flat_chain(cubic(1.0), linear())
    levels = [level_for(1e-3)] + [level_for(a) for a in (0.02, 0.04, 0.06, 0.08, 0.1)]
    gate1, gate2, out = single_tone_run(chain, levels)
    with pytest.raises(ModelError):
        chain.fit_envelopes(levels, gate1[:-1], gate2, out)
    gate2 = gate2.copy()
    gate2[3] = np.nan
    with pytest.raises(ModelError):
        chain.fit_envelopes(levels, gate1, gate2, out)


# the single-tone run's reading

def test_fundamental_reads_amplitude_and_phase():
    time = np.linspace(0, 20e-9, 20001)
    wave = 0.3 * np.cos(2 * np.pi * 2.4e9 * time + 0.7) + 0.1 * np.cos(2 * np.pi * 4.8e9 * time)
    value = fundamental(time, wave, 5e-9, 15e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)


def test_fundamental_refuses_a_window_past_the_run():
    from bench.deck import SimulationError
    time = np.linspace(0, 10e-9, 10001)
    with pytest.raises(SimulationError):
        fundamental(time, np.sin(time), 5e-9, 15e-9)


class HalfSweep:
    """A stand-in for one DC plot of the sweep deck."""

    def __init__(self, offsets, currents):
        self.scale = np.asarray(offsets, dtype=float)
        self._currents = np.asarray(currents, dtype=float)

    def real(self, name):
        return self._currents


def test_sweep_joins_its_halves_in_rising_order():
    from model.blocks import sweep
    down = HalfSweep(np.linspace(0, -0.5, 251), 0.005 + 0.05 * np.linspace(0, -0.5, 251))
    up = HalfSweep(np.linspace(0, 0.5, 251), 0.005 + 0.05 * np.linspace(0, 0.5, 251))
    joined = sweep(down, up, "i")
    assert np.all(np.diff(joined.offset) > 0)
    assert len(joined.offset) == 501
    assert joined.current[250] == pytest.approx(0.005)


def test_sweep_refuses_halves_that_start_at_different_biases():
    from bench.deck import SimulationError
    from model.blocks import sweep
    down = HalfSweep(np.linspace(0, -0.5, 251), 0.00496 + 0.05 * np.linspace(0, -0.5, 251))
    up = HalfSweep(np.linspace(0, 0.5, 251), 0.005 + 0.05 * np.linspace(0, 0.5, 251))
    with pytest.raises(SimulationError):
        sweep(down, up, "i")
