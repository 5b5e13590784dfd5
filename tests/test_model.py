import numpy as np
import pytest

from bench.deck import SimulationError, inline
from model import blocks
from model.blocks import fundamental
from model.chain import (F1_HZ, F2_HZ, GRID_HZ, SAMPLES, Chain, DriverSide, ModelError, OutputSide, Stage,
                         joined)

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


# the cut: each side's linear network and the two joined

def ladder(frequency, termination):
    """A known driver side: 1 V behind 50 ohm into g1 (shunt C and R), then a series R-L to the cut.

    Returns v(cut), i(cut) into the termination and v(g1) for a termination admittance."""
    omega = 2 * np.pi * frequency
    source, shunt, series = 50.0, 1 / 400 + 1j * omega * 0.6e-12, 12.0 + 1j * omega * 2e-9
    nodal = np.zeros((len(frequency), 2, 2), dtype=complex)
    nodal[:, 0, 0] = 1 / source + shunt + 1 / series
    nodal[:, 0, 1] = nodal[:, 1, 0] = -1 / series
    nodal[:, 1, 1] = 1 / series + termination
    drive = np.zeros((len(frequency), 2), dtype=complex)
    drive[:, 0] = 1 / source
    gate1, cut = np.linalg.solve(nodal, drive[..., None])[..., 0].T
    return cut, termination * cut, gate1


def ladder_thevenin(frequency):
    omega = 2 * np.pi * frequency
    source, shunt, series = 50.0, 1 / 400 + 1j * omega * 0.6e-12, 12.0 + 1j * omega * 2e-9
    front = 1 / (1 / source + shunt)
    return front / source, series + front, front


def stage_input(frequency):
    """A known output side: 3 ohm into a gate of 0.9 pF and 800 ohm, 40 mS into 50 ohm beside 1 pF."""
    omega = 2 * np.pi * frequency
    gate = 1 / 800 + 1j * omega * 0.9e-12
    admittance = 1 / (3.0 + 1 / gate)
    ratio = 1 / (1 + 3.0 * gate)
    out = -0.04 / (1 / 50 + 1j * omega * 1e-12)
    return admittance, ratio, out


def test_thevenin_from_two_terminations_of_a_known_network():
    open_voltage, impedance, front = ladder_thevenin(GRID)
    runs = [ladder(GRID, np.full(len(GRID), 1 / r, dtype=complex)) for r in (50.0, 1000.0)]
    side = DriverSide.from_terminations(GRID, *runs)
    assert side.open_voltage == pytest.approx(open_voltage, rel=1e-9)
    assert side.impedance == pytest.approx(impedance, rel=1e-9)
    assert side.gate_open == pytest.approx(open_voltage, rel=1e-9)
    assert side.gate_per_amp == pytest.approx(-front, rel=1e-9)


def test_thevenin_is_the_same_from_the_terminations_in_either_order():
    runs = [ladder(GRID, np.full(len(GRID), 1 / r + 1j * 1e-3, dtype=complex)) for r in (30.0, 700.0)]
    one, other = DriverSide.from_terminations(GRID, *runs), DriverSide.from_terminations(GRID, *runs[::-1])
    assert one.impedance == pytest.approx(other.impedance, rel=1e-9)
    assert one.open_voltage == pytest.approx(other.open_voltage, rel=1e-9)


def test_joined_sides_give_the_direct_answer_of_the_whole_network():
    admittance, ratio, transfer = stage_input(GRID)
    driver = DriverSide.from_terminations(
        GRID, *[ladder(GRID, np.full(len(GRID), 1 / r, dtype=complex)) for r in (50.0, 1000.0)])
    # the output side as its own run would read it: 1 V at the cut
    output = OutputSide.from_port(GRID, np.ones(len(GRID)), admittance, ratio, ratio * transfer)
    cut, gate1, gate2, out = joined(driver, output)
    direct_cut, _, direct_gate1 = ladder(GRID, admittance)
    assert cut == pytest.approx(direct_cut, rel=1e-9)
    assert gate1 == pytest.approx(direct_gate1, rel=1e-9)
    assert gate2 == pytest.approx(direct_cut * ratio, rel=1e-9)
    assert out == pytest.approx(direct_cut * ratio * transfer, rel=1e-9)
    chain = Chain.from_blocks(linear(), linear(), driver, output)
    assert chain.h_v == pytest.approx(direct_cut * ratio / direct_gate1, rel=1e-9)
    k = int(round(2.4e9 / GRID_HZ)) - 1
    assert chain.gain() == pytest.approx(20 * np.log10(2 * abs(out[k])), abs=1e-9)


def test_terminations_that_draw_the_same_current_are_refused():
    run = ladder(GRID, np.full(len(GRID), 1 / 50.0, dtype=complex))
    with pytest.raises(ModelError, match="same current"):
        DriverSide.from_terminations(GRID, run, run)


def test_a_short_or_broken_termination_run_is_refused():
    first, second = (ladder(GRID, np.full(len(GRID), 1 / r, dtype=complex)) for r in (50.0, 1000.0))
    with pytest.raises(ModelError):
        DriverSide.from_terminations(GRID, first, tuple(v[:-1] for v in second))
    broken = tuple(v.copy() for v in second)
    broken[1][300] = np.nan
    with pytest.raises(ModelError):
        DriverSide.from_terminations(GRID, first, broken)


def test_an_output_run_with_no_voltage_or_a_nan_is_refused():
    ones = np.ones(len(GRID), dtype=complex)
    cut = ones.copy()
    cut[10] = 0
    with pytest.raises(ModelError):
        OutputSide.from_port(GRID, cut, ones, ones, ones)
    out = ones.copy()
    out[10] = np.nan
    with pytest.raises(ModelError):
        OutputSide.from_port(GRID, ones, ones, ones, out)
    with pytest.raises(ModelError):
        OutputSide.from_port(GRID, ones[:-1], ones[:-1], ones[:-1], ones[:-1])


def test_sides_on_different_bins_are_not_joined():
    driver = DriverSide.from_terminations(
        GRID, *[ladder(GRID, np.full(len(GRID), 1 / r, dtype=complex)) for r in (50.0, 1000.0)])
    ones = np.ones(len(GRID) - 1, dtype=complex)
    with pytest.raises(ModelError):
        joined(driver, OutputSide.from_port(GRID[:-1], ones, ones, ones, ones))


# envelope terms, each stage from its own block

AMPLITUDES = np.array([1e-3, 0.05, 0.08, 0.12, 0.15, 0.2, 0.25, 0.3])


def test_describing_function_of_a_cubic_and_of_an_envelope_term():
    stage = Stage(np.array([0.0, 1.0, 0.4, 0.8]))
    assert stage.describe(AMPLITUDES) == pytest.approx(1 + 0.75 * 0.8 * AMPLITUDES ** 2, rel=1e-9)
    stage = Stage(np.array([0.0, 1.0]), envelope=np.array([-2.0 + 1.0j, 0.0, 0.0, 0.0]))
    assert stage.describe(AMPLITUDES) == pytest.approx(1 + (-2.0 + 1.0j) * AMPLITUDES ** 2, rel=1e-9)


def test_envelope_fit_recovers_a_known_stage_behind_any_linear_gain():
    truth = Stage(np.array([1e-3, 0.05, 0.02, 0.04, -0.03]),
                  envelope=np.array([-0.9 + 0.3j, 4.0 - 1.0j, -20.0 + 6.0j, 60.0 - 30.0j]))
    block = 3.2 * np.exp(0.7j)
    gain = block * truth.describe(AMPLITUDES) / truth.describe(AMPLITUDES[:1])
    model = Stage(truth.coefficients.copy())
    residual = model.fit_envelope(AMPLITUDES, gain, block)
    assert residual < 1e-9
    assert model.envelope == pytest.approx(truth.envelope, rel=1e-6)


def test_envelope_fit_reads_the_sign_of_b3():
    for b3 in (-1.5, 1.5):
        gain = 1 + b3 * AMPLITUDES ** 2
        model = Stage(np.array([0.0, 1.0]))
        model.fit_envelope(AMPLITUDES, gain, gain[0])
        assert model.envelope[0].real == pytest.approx(b3, rel=1e-3)


def test_envelope_fit_takes_the_polynomials_share_first():
    # a stage whose block compresses exactly as its cubic says needs no envelope term
    stage = Stage(np.array([0.0, 1.0, 0.0, -2.0]))
    gain = 5.0 * stage.describe(AMPLITUDES)
    assert stage.fit_envelope(AMPLITUDES, gain, gain[0]) < 1e-12
    assert np.max(np.abs(stage.envelope)) < 1e-6


def test_envelope_fit_leaves_a_residual_where_three_terms_cant_follow():
    # levels that alternate 1% up and down: no even power series of the amplitude follows them
    gain = 1 + 0.01 * np.array([0, 1, -1, 1, -1, 1, -1, 1])
    stage = Stage(np.array([0.0, 1.0]))
    assert 2e-3 < stage.fit_envelope(AMPLITUDES, gain, gain[0]) < 0.02


def test_envelope_fit_refuses_a_block_at_another_bias():
    gain = 1 - 2 * AMPLITUDES ** 2
    stage = Stage(np.array([0.0, 1.0]))
    with pytest.raises(ModelError, match="not of one circuit"):
        stage.fit_envelope(AMPLITUDES, gain, 10 ** (0.5 / 20))
    with pytest.raises(ModelError, match="not of one circuit"):
        stage.fit_envelope(AMPLITUDES, gain, np.exp(0.1j))


def test_envelope_fit_refuses_a_large_first_level():
    amplitude = AMPLITUDES.copy()
    amplitude[0] = 0.03
    with pytest.raises(ModelError, match="small"):
        Stage(np.array([0.0, 1.0])).fit_envelope(amplitude, np.ones(len(amplitude)), 1.0)


def test_envelope_fit_refuses_missing_or_garbled_levels():
    gain = 1 - 2 * AMPLITUDES ** 2
    stage = Stage(np.array([0.0, 1.0]))
    with pytest.raises(ModelError):
        stage.fit_envelope(AMPLITUDES, gain[:-1], 1.0)
    with pytest.raises(ModelError):
        stage.fit_envelope(AMPLITUDES[:4], gain[:4], 1.0)
    broken = gain.astype(complex)
    broken[3] = np.nan
    with pytest.raises(ModelError):
        stage.fit_envelope(AMPLITUDES, broken, 1.0)
    broken[3] = 0
    with pytest.raises(ModelError):
        stage.fit_envelope(AMPLITUDES, broken, 1.0)


def test_second_harmonic_of_a_square_law_and_of_its_even_term():
    stage = Stage(np.array([0.0, 1.0, 0.6]))
    assert stage.describe_second(AMPLITUDES) == pytest.approx(0.3 * AMPLITUDES ** 2, rel=1e-9)
    stage.second = 0.1 - 0.2j
    assert stage.describe_second(AMPLITUDES) == pytest.approx((0.4 - 0.2j) * AMPLITUDES ** 2, rel=1e-9)
    # the even term adds nothing at the carrier
    assert stage.describe(AMPLITUDES) == pytest.approx(np.ones(len(AMPLITUDES)), abs=1e-12)


def test_second_harmonic_fit_recovers_a_known_even_term_in_both_signs():
    for d2 in (-0.07 + 0.02j, 0.05 - 0.03j):
        truth = Stage(np.array([0.0, 1.0, 0.6, 0.2, -0.5]), second=d2)
        measured = truth.describe_second(AMPLITUDES)
        model = Stage(truth.coefficients.copy())
        assert model.fit_second(AMPLITUDES, measured) < 1e-9
        assert model.second == pytest.approx(d2, rel=1e-6)


def test_second_harmonic_fit_refuses_missing_or_garbled_levels():
    stage = Stage(np.array([0.0, 1.0, 0.6]))
    measured = stage.describe_second(AMPLITUDES)
    with pytest.raises(ModelError):
        stage.fit_second(AMPLITUDES, measured[:-1])
    with pytest.raises(ModelError):
        stage.fit_second(AMPLITUDES[:1], measured[:1])
    broken = measured.copy()
    broken[2] = np.nan
    with pytest.raises(ModelError):
        stage.fit_second(AMPLITUDES, broken)


def test_an_even_term_moves_imd3_only_through_the_next_stage():
    # the driver's second-order products reach the output stage's square law through the interstage
    plain = flat_chain(Stage(np.array([0.0, 1.0, 0.5])), Stage(np.array([0.0, 1.0, 0.5])))
    even = flat_chain(Stage(np.array([0.0, 1.0, 0.5]), second=-0.125), Stage(np.array([0.0, 1.0, 0.5])))
    alone = flat_chain(Stage(np.array([0.0, 1.0, 0.5]), second=-0.125), linear())
    level = level_for(0.05)
    assert even.two_tone(level)["imd3_dbc"] < plain.two_tone(level)["imd3_dbc"] - 1
    assert alone.two_tone(level)["imd3_dbc"] < -200


def test_an_envelope_term_acts_on_imd3_as_a_cubic_would():
    # b3 A^2 on one tone is 3/4 a3 A^2, so b3 = 3/4 a3 gives the same IM3 as the polynomial
    a3, amplitude = 0.8, 0.05
    polynomial = flat_chain(cubic(a3), linear())
    envelope = flat_chain(cubic(0.0), linear())
    envelope.driver.envelope = np.array([0.75 * a3, 0.0, 0.0, 0.0])
    level = level_for(amplitude)
    assert envelope.two_tone(level)["imd3_dbc"] == pytest.approx(
        polynomial.two_tone(level)["imd3_dbc"], abs=0.1)


# the single-tone run's reading

def test_fundamental_reads_amplitude_and_phase():
    time = np.linspace(0, 20e-9, 20001)
    wave = 0.3 * np.cos(2 * np.pi * 2.4e9 * time + 0.7) + 0.1 * np.cos(2 * np.pi * 4.8e9 * time)
    value = fundamental(time, wave, 5e-9, 15e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)


def test_fundamental_refuses_a_window_past_the_run():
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
    down = HalfSweep(np.linspace(0, -0.5, 251), 0.005 + 0.05 * np.linspace(0, -0.5, 251))
    up = HalfSweep(np.linspace(0, 0.5, 251), 0.005 + 0.05 * np.linspace(0, 0.5, 251))
    whole = blocks.sweep(down, up, "i")
    assert np.all(np.diff(whole.offset) > 0)
    assert len(whole.offset) == 501
    assert whole.current[250] == pytest.approx(0.005)


def test_sweep_refuses_halves_that_start_at_different_biases():
    down = HalfSweep(np.linspace(0, -0.5, 251), 0.00496 + 0.05 * np.linspace(0, -0.5, 251))
    up = HalfSweep(np.linspace(0, 0.5, 251), 0.005 + 0.05 * np.linspace(0, 0.5, 251))
    with pytest.raises(SimulationError):
        blocks.sweep(down, up, "i")


def test_tone_gain_is_per_volt_of_the_generators_sine():
    # the generator runs as a sine, so a wave of twice its amplitude and in phase reads 2
    time = np.linspace(0, 30e-9, 60001)
    level = -10.0
    amplitude = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
    wave = 2 * amplitude * np.sin(2 * np.pi * 2.4e9 * time)
    run = blocks.Tone(np.array([level]), {"out": np.array([fundamental(time, wave, 10e-9, 20e-9)])})
    assert run.gain("out")[0] == pytest.approx(2.0, rel=1e-3)
    assert run.gain("out", 4.0)[0] == pytest.approx(0.5, rel=1e-3)


# the block decks' sources and loads at 2.4 GHz

def test_termination_meets_a_known_load_at_its_harmonics():
    known = (1e4, 0.43e-12, 25.0, 0.47e-12)
    frequency = np.array(blocks.LOAD_HARMONICS) * 2.4e9
    asked = blocks.load_admittance(known, frequency)
    fitted = blocks.termination_of(asked)
    assert blocks.load_admittance(fitted, frequency) == pytest.approx(asked, rel=1e-4)
    assert all(value > 0 for value in fitted)


def test_termination_refuses_a_load_that_gives_power_back():
    frequency = np.array(blocks.LOAD_HARMONICS) * 2.4e9
    asked = blocks.load_admittance((1e4, 0.43e-12, 25.0, 0.47e-12), frequency)
    asked[0] = -asked[0].real + 1j * asked[0].imag
    with pytest.raises(SimulationError, match="termination"):
        blocks.termination_of(asked)


def test_source_meets_the_interstages_shape_at_its_harmonics():
    # a shunt coil beside a coupling capacitor into a drain tank, as the interstage is built
    known = (1.9e-9, 600.0, 2.4e-12, 0.85e-9, 5e-12, 200.0)
    frequency = np.array(blocks.SOURCE_HARMONICS) * 2.4e9
    asked = blocks.source_impedance(known, frequency)
    fitted = blocks.source_of(asked)
    assert blocks.source_impedance(fitted, frequency) == pytest.approx(asked, rel=2e-3)


def test_source_refuses_an_impedance_with_negative_resistance():
    frequency = np.array(blocks.SOURCE_HARMONICS) * 2.4e9
    asked = blocks.source_impedance((1.9e-9, 600.0, 2.4e-12, 0.85e-9, 5e-12, 200.0), frequency)
    asked[1] = -5.0 + 1j * asked[1].imag
    with pytest.raises(SimulationError, match="source"):
        blocks.source_of(asked)


def test_harmonics_are_read_off_the_grid_in_order():
    values = GRID.astype(complex)
    assert blocks.harmonics(values, GRID, (1, 2, 4)) == pytest.approx([2.4e9, 4.8e9, 9.6e9])
    with pytest.raises(SimulationError):
        blocks.harmonics(values[:200], GRID[:200], (1, 2))


def test_block_edits_each_match_one_line_of_the_chain():
    for deck, edits in ((blocks.DRIVER_DECK, blocks.DRIVER_SWEEP), (blocks.OUTPUT_DECK, blocks.OUTPUT_SWEEP)):
        text = blocks.edited("\n".join(inline(deck)), blocks.CUT + edits)
        assert "Xstrap2 g2cut g2 " in text
        assert text.count("Xtac ") == 0


def test_an_edit_that_matches_no_line_or_two_fails():
    with pytest.raises(SimulationError, match="matched 0"):
        blocks.edited("Xa 1 2 r\n", ((r"^Xb .*$", "Xc"),))
    with pytest.raises(SimulationError, match="matched 2"):
        blocks.edited("Xa 1 2 r\nXa 3 4 r\n", ((r"^Xa .*$", "Xc"),))


# the out-of-sample record

def test_check_row_gives_model_minus_transistor_for_each_variant():
    from tools import model_check
    line = model_check.row("tt", (5, 8), 2.0, -47.0, -44.5, -45.0, {"tone_fit_residual_driver": 1e-4, "tone_fit_residual_output": 2e-5})
    record = dict(zip(model_check.COLUMNS, line))
    assert record["diff_full_db"] == "-2.00"
    assert record["diff_kept_db"] == "0.50"
    assert record["imd3_transistor_dbc"] == "-45.00"
    assert record["status"] == "ok"


def test_check_row_of_a_failed_point_holds_no_figures():
    from tools import model_check
    line = model_check.row("ss_hot", (10, 8), 2.0, None, None, None, {}, "failed: no run")
    record = dict(zip(model_check.COLUMNS, line))
    assert all(record[name] == "" for name in model_check.COLUMNS
               if name.startswith(("imd3_", "diff_", "fit_")))
    assert record["status"].startswith("failed")


def write_table(folder, corner, rows, columns=None):
    from tools import model_check
    import csv
    where = folder / "spec" / "check" / corner
    where.mkdir(parents=True)
    with open(where / model_check.TABLE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns or model_check.COLUMNS)
        writer.writerows(rows)


def check_rows(corner):
    from tools import model_check
    return [model_check.row(corner, codes, power, -47.0, -47.5, -46.0, {"tone_fit_residual_driver": 1e-4, "tone_fit_residual_output": 1e-5})
            for codes, power in (((14, 8), 5.0), ((5, 8), 2.0), ((10, 8), 2.0))]


def test_check_collect_refuses_a_missing_corner(tmp_path):
    from tools import model_check
    write_table(tmp_path, "tt", check_rows("tt"))
    with pytest.raises(SimulationError, match="missing"):
        model_check.collect(str(tmp_path))


@pytest.mark.parametrize("damage", ["short", "columns", "corner"])
def test_check_collect_refuses_a_table_that_is_not_whole(tmp_path, damage):
    from tools import model_check
    write_table(tmp_path, "tt", check_rows("tt"))
    rows = check_rows("ss_hot")
    if damage == "short":
        rows = rows[:-1]
    elif damage == "corner":
        rows[1][0] = "tt"
    write_table(tmp_path, "ss_hot", rows, model_check.COLUMNS[:-1] if damage == "columns" else None)
    with pytest.raises(SimulationError, match="not a whole table"):
        model_check.collect(str(tmp_path))


def test_bench_fit_recovers_both_stages_from_their_own_blocks():
    from bench import model_run
    index = model_run.TONE_INDEX
    load_network = (1e4, 0.43e-12, 25.0, 0.47e-12)
    load = blocks.load_admittance(load_network, GRID)
    driver_side = DriverSide.from_terminations(
        GRID, *[ladder(GRID, np.full(len(GRID), 1 / r, dtype=complex)) for r in (50.0, 1000.0)])
    _, ratio, transfer = stage_input(GRID)
    output_side = OutputSide.from_port(GRID, np.ones(len(GRID)), load, ratio, ratio * transfer)
    truth = Chain.from_blocks(Stage(np.array([4e-3, 0.05, 0.15, 0.2]), envelope=np.array([-0.5 + 0.2j, 3.0, 0, 0]),
                                    second=-0.3 + 0.1j),
                              Stage(np.array([0.02, 0.06, 0.03, -0.02]), envelope=np.array([-0.15 - 0.1j, 0.2j, 0, 0])),
                              driver_side, output_side)
    levels = np.array([-60.0, -30.0, -27.0, -24.0, -22.0, -20.0, -18.0, -16.0])
    source = blocks.source_phasor(levels)
    cut, gate1, gate2, out = joined(driver_side, output_side)
    phase = 2 * np.pi * 120 * np.arange(SAMPLES) / SAMPLES

    def through(stage, phasor):
        wave = np.abs(phasor) * np.cos(phase + np.angle(phasor))
        spectrum = np.fft.rfft(stage.output(wave)) * 2 / SAMPLES
        return spectrum[120], spectrum[240]

    first, second, outs = [], [], []
    for s in source:
        y1, y1_second = through(truth.driver, gate1[index] * s)
        first.append(y1 * cut[index] / gate1[index])
        second_cut = driver_side.open_voltage[239] / (1 + driver_side.impedance[239] * load[239])
        second_gate = driver_side.gate_open[239] + driver_side.gate_per_amp[239] * load[239] * second_cut
        second.append(y1_second * second_cut / second_gate)
        y2, _ = through(truth.output, gate2[index] * abs(driver_side.open_voltage[index]) * s
                        / driver_side.open_voltage[index])
        outs.append(y2 * out[index] / gate2[index])
    measured = blocks.Blocks(None, None, driver_side, output_side,
                             blocks.Tone(levels, {"g2in": np.array(first)}, {"g2in": np.array(second)}, load_network),
                             blocks.Tone(levels, {"rfout": np.array(outs)}))
    model = Chain.from_blocks(Stage(truth.driver.coefficients.copy()), Stage(truth.output.coefficients.copy()),
                              driver_side, output_side)
    residuals = model_run.fit_envelopes(model, measured)
    assert max(residuals.values()) < 1e-6
    for fitted, known in ((model.driver, truth.driver), (model.output, truth.output)):
        assert fitted.envelope[0] == pytest.approx(known.envelope[0], rel=1e-3)
        swing = np.linspace(0.01, 0.3, 7)
        assert fitted.describe(swing) == pytest.approx(known.describe(swing), rel=1e-5)
    assert model.driver.second == pytest.approx(truth.driver.second, rel=1e-6)
