"""The chain's gain and distortion: two polynomial stages joined by the interstage's complex gain.

Every term comes from runs of one stage alone with its real source and load (model/blocks.py),
never from a run of the whole chain. The chain is cut between the interstage and the output
stage's gate strap.

Each stage's drain current is a polynomial in its gate's offset from bias,

    i(v) = c0 + c1 v + c2 v^2 + ... + cN v^N,

fitted to a DC sweep of that gate in the stage's own deck. We write a stage's output as the gate
voltage that would give the same current through its linear term, y = (i(v) - c0) / c1, so the
next element is a plain voltage gain:

    v1(f) = Hin(f) vs(f)            source to the driver's gate
    v2(f) = Hv(f) y1(f)             driver's gate to the output stage's gate, Hv = v(g2) / v(g1)
    vo(f) = Hout(f) y2(f)           output stage's gate to the load, Hout = v(rfout) / v(g2)

The driver's side of the cut is the interstage's Thevenin source with the driver's gate beside it,
from AC runs of the driver deck with two terminations (DriverSide). The output stage's side is its
input admittance at the cut, v(g2)/v(cut) and v(rfout)/v(g2), from one AC run of the output deck
driven at the cut (OutputSide). Joined, each loading the other, they give Hin, Hv and Hout on every
bin of the 20 MHz grid as the linear chain would. Every bin gets its own Hv, so the second-order
products of the driver at f2 - f1 and near 2f reach the output stage's gate as the interstage
passes them, and mix there with the tones into 2f1 - f2 and 2f2 - f1. The stages are evaluated in
time over one 50 ns period, so every product of order N lands on its own bin with no truncation.

A DC sweep leaves out what acts only at RF: the gate capacitances' bias dependence, which
detunes the interstage, and the drains' swing. Each stage therefore adds an odd envelope term

    e(t) = Re{ (b3 |u|^2 + b5 |u|^4 + b7 |u|^6 + b9 |u|^8) u },

where u is the analytic in-band part of its gate voltage and the b are complex (gain and phase
change with amplitude). A single tone of amplitude A sees the stage's gain scaled by
1 + b3 A^2 + ... + b9 A^8 beyond its polynomial's share, so each stage's b are fitted to a
single-tone run of its own block at seven levels above a small one, at the chain's source
levels: the driver's with the cut loaded as the output stage's input loads it, the output
stage's driven from the interstage's Thevenin source, each network matched at 2.4 GHz and at
the harmonics that the stage makes there.

The driver's second-order products near 2f reach the output stage's gate and mix there. Its
block's second harmonic at the cut reads about three quarters of what the DC sweep's square law
gives, so the driver adds an even term Re{ d2 u^2 }, fitted to that harmonic. It acts on the
products near 2f alone; those at f2 - f1 stay as the DC sweep gives them.
"""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import brentq

LOAD_OHM = 50.0
SAMPLES = 2048          # one 50 ns period at 40.96 GS/s
GRID_HZ = 20e6
F1_HZ = 2.40e9
F2_HZ = 2.42e9
ORDER = 7
MIN_POINTS = 20
BAND_HZ = (1.2e9, 3.6e9)   # the in-band part that the envelope term acts on
# Four terms, b3 to b9: at ss_hot three left the driver block's fit up to 0.014 dB off its run at
# the seven levels, 15% of its gain change at the lowest; four leave it within 0.0013 dB.
ENVELOPE_TERMS = 4
SMALL_SIGNAL_DB = 0.2       # a block's small-tone gain against its linear network's
TONE_HZ = 2.4e9             # the blocks' single tone


class ModelError(ValueError):
    pass


def analytic(v):
    """The in-band part of a periodic waveform as a complex envelope on the carrier."""
    spectrum = np.fft.rfft(v)
    frequency = GRID_HZ * np.arange(len(spectrum))
    keep = (frequency > BAND_HZ[0]) & (frequency < BAND_HZ[1])
    full = np.zeros(len(v), dtype=complex)
    full[:len(spectrum)][keep] = 2 * spectrum[keep]
    return np.fft.ifft(full)


@dataclass
class Stage:
    """Drain current against gate offset, as a power series about the bias point."""
    coefficients: np.ndarray   # c0 ... cN in A/V^k
    envelope: np.ndarray = None   # b3, b5, b7, b9 in 1/V^2, 1/V^4, 1/V^6, 1/V^8
    span: float = np.inf       # the gate offsets that the fit covered, +/- V
    second: complex = 0j       # d2 in 1/V, the even term at twice the carrier

    def __post_init__(self):
        if self.envelope is None:
            self.envelope = np.zeros(ENVELOPE_TERMS, dtype=complex)

    @classmethod
    def fit(cls, offset, current, span, order=ORDER):
        offset = np.asarray(offset, dtype=float)
        current = np.asarray(current, dtype=float)
        if offset.shape != current.shape or offset.ndim != 1:
            raise ModelError("a sweep needs one current for each gate offset")
        if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(current))):
            raise ModelError("the sweep holds NaN or infinite points")
        if span <= 0:
            raise ModelError("the fitting span must be positive")
        inside = np.abs(offset) <= span * (1 + 1e-9)
        if np.count_nonzero(inside) < max(MIN_POINTS, 3 * (order + 1)):
            raise ModelError(f"{np.count_nonzero(inside)} sweep points within +/-{span:.3f} V "
                             f"are too few for order {order}")
        if offset[inside].min() > -0.9 * span or offset[inside].max() < 0.9 * span:
            raise ModelError(f"the sweep does not reach +/-{span:.3f} V about the bias")
        series = Polynomial.fit(offset[inside], current[inside], order).convert()
        coefficients = np.zeros(order + 1)
        coefficients[:len(series.coef)] = series.coef
        if coefficients[1] <= 0:
            raise ModelError("the stage's transconductance at bias is not positive")
        return cls(coefficients, span=span)

    @property
    def gm(self):
        return self.coefficients[1]

    def ratio(self, k):
        """ck / c1, in 1/V^(k-1); a3/a1 < 0 is a compressive stage."""
        return self.coefficients[k] / self.coefficients[1]

    def rf_ratio(self):
        """a3/a1 at RF: the polynomial's cubic plus the envelope term's in-phase part (4/3 Re b3)."""
        return self.ratio(3) + 4 / 3 * self.envelope[0].real

    def normalized(self, v):
        """(i(v) - c0) / c1: the stage's output as an equivalent gate voltage."""
        return Polynomial(np.concatenate([[0.0], self.coefficients[1:] / self.gm]))(v)

    def output(self, v):
        """The polynomial's output, the envelope term and the even term at twice the carrier."""
        u = analytic(v)
        magnitude = np.abs(u) ** 2
        gain = sum(b * magnitude ** (k + 1) for k, b in enumerate(self.envelope))
        return self.normalized(v) + np.real(gain * u + self.second * u ** 2)

    def describe(self, amplitude, frequency=TONE_HZ):
        """Fundamental out per volt of a single tone's amplitude at the gate, at each amplitude."""
        k = int(round(frequency / GRID_HZ))
        phase = 2 * np.pi * k * np.arange(SAMPLES) / SAMPLES
        return np.array([np.fft.rfft(self.output(a * np.cos(phase)))[k] * 2 / SAMPLES / a
                         for a in np.atleast_1d(amplitude)])

    def describe_second(self, amplitude, frequency=TONE_HZ):
        """Second harmonic out for a single tone of each amplitude at the gate, in phase zero."""
        k = int(round(frequency / GRID_HZ))
        phase = 2 * np.pi * k * np.arange(SAMPLES) / SAMPLES
        return np.array([np.fft.rfft(self.output(a * np.cos(phase)))[2 * k] * 2 / SAMPLES
                         for a in np.atleast_1d(amplitude)])

    def fit_second(self, amplitude, second):
        """Fit d2 to one block's second harmonic at each level; the largest relative miss left.

        amplitude is the stage's linear gate amplitude at each level and second the block's second
        harmonic referred to the stage's output, in the phase of a gate tone at phase zero. The
        polynomial gives (c2/c1) A^2 / 2 there and more from its higher even terms; d2 A^2 is
        what the block adds at RF."""
        amplitude = np.asarray(amplitude, dtype=float)
        second = np.asarray(second, dtype=complex)
        if amplitude.shape != second.shape or amplitude.ndim != 1 or len(amplitude) < 2:
            raise ModelError("the second harmonic's fit needs one value for each of two levels or more")
        if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(second))) or \
                np.any(amplitude <= 0) or np.any(second == 0):
            raise ModelError("a tone level has no second harmonic")
        self.second = 0j
        miss = second - self.describe_second(amplitude)
        self.second = complex(np.sum(amplitude ** 2 * miss) / np.sum(amplitude ** 4))
        return float(np.max(np.abs(self.describe_second(amplitude) / second - 1)))

    def fit_envelope(self, amplitude, gain, small_signal):
        """Fit the envelope terms to one block's single-tone run; the largest miss that is left.

        amplitude is the stage's gate amplitude at each level as the model's linear network gives
        it, the first one small, and gain the block's complex gain at each level (output per volt
        of source). Each level's gain against the first is matched by the stage's describing
        function against its own at the first amplitude. small_signal is the linear network's
        gain of the same block, which the first level must read."""
        amplitude = np.asarray(amplitude, dtype=float)
        gain = np.asarray(gain, dtype=complex)
        if amplitude.shape != gain.shape or amplitude.ndim != 1:
            raise ModelError("each tone level needs one gate amplitude and one gain")
        if len(amplitude) < ENVELOPE_TERMS + 1:
            raise ModelError(f"{len(amplitude)} tone levels are too few for {ENVELOPE_TERMS} envelope terms")
        if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(gain))) or \
                np.any(amplitude <= 0) or np.any(gain == 0):
            raise ModelError("a tone level has no fundamental")
        if np.any(amplitude[1:] < 10 ** (10 / 20) * amplitude[0]):
            raise ModelError("the first tone level must be small, 10 dB under the others")
        if abs(gain[0] / small_signal - 1) > 10 ** (SMALL_SIGNAL_DB / 20) - 1:
            raise ModelError(f"at the small tone the block's gain reads {abs(gain[0]):.4g} at "
                             f"{np.degrees(np.angle(gain[0])):.1f} deg and the linear network's "
                             f"{abs(small_signal):.4g} at {np.degrees(np.angle(small_signal)):.1f} deg: "
                             "the runs are not of one circuit at one bias")
        self.envelope = np.zeros(ENVELOPE_TERMS, dtype=complex)
        base = self.describe(amplitude)
        ratio = gain / gain[0]
        powers = np.stack([amplitude ** (2 * (k + 1)) for k in range(ENVELOPE_TERMS)], axis=1)
        # ratio (base0 + b.p0) = base + b.p, which is linear in b
        matrix = powers[1:] - ratio[1:, None] * powers[0]
        self.envelope = np.linalg.lstsq(matrix, ratio[1:] * base[0] - base[1:], rcond=None)[0]
        fitted = self.describe(amplitude)
        return float(np.max(np.abs(fitted / fitted[0] - ratio)))


@dataclass
class DriverSide:
    """The driver's side of the cut per volt of the chain's open-circuit source, on the grid.

    v(cut) = open_voltage - impedance i(cut) and v(g1) = gate_open + gate_per_amp i(cut), with
    i(cut) the current into the output stage's side."""
    frequency: np.ndarray
    open_voltage: np.ndarray
    impedance: np.ndarray
    gate_open: np.ndarray
    gate_per_amp: np.ndarray

    @classmethod
    def from_terminations(cls, frequency, first, second):
        """From two runs with different terminations, each (v(cut), i(cut), v(g1)) on every bin."""
        (cut_a, current_a, gate_a), (cut_b, current_b, gate_b) = (
            [np.asarray(v, dtype=complex) for v in run] for run in (first, second))
        vectors = (cut_a, current_a, gate_a, cut_b, current_b, gate_b)
        if not all(v.shape == np.shape(frequency) for v in vectors):
            raise ModelError("each termination's run needs v(cut), i(cut) and v(g1) on every bin")
        if not all(np.all(np.isfinite(v)) for v in vectors):
            raise ModelError("a termination's run holds NaN points")
        step = current_a - current_b
        if np.any(np.abs(step) <= 1e-9 * np.maximum(np.abs(current_a), np.abs(current_b))):
            raise ModelError("the two terminations draw the same current from the cut on some bin")
        impedance = -(cut_a - cut_b) / step
        per_amp = (gate_a - gate_b) / step
        return cls(np.asarray(frequency, dtype=float), cut_a + impedance * current_a, impedance,
                   gate_a - per_amp * current_a, per_amp)


@dataclass
class OutputSide:
    """The output stage's side of the cut on the grid: its input admittance, v(g2)/v(cut) and
    v(rfout)/v(g2)."""
    frequency: np.ndarray
    admittance: np.ndarray
    gate: np.ndarray
    out: np.ndarray

    @classmethod
    def from_port(cls, frequency, cut, current, gate2, out):
        """From one run driven at the cut: v(cut), i(cut) into the stage, v(g2) and v(rfout)."""
        vectors = [np.asarray(v, dtype=complex) for v in (cut, current, gate2, out)]
        if not all(v.shape == np.shape(frequency) for v in vectors):
            raise ModelError("the output stage's run needs v(cut), i(cut), v(g2) and v(rfout) on every bin")
        if not all(np.all(np.isfinite(v)) for v in vectors):
            raise ModelError("the output stage's run holds NaN points")
        cut, current, gate2, out = vectors
        if np.any(cut == 0) or np.any(gate2 == 0):
            raise ModelError("the output stage's run has no voltage at the cut or its gate on some bin")
        return cls(np.asarray(frequency, dtype=float), current / cut, gate2 / cut, out / gate2)


def joined(driver_side, output_side):
    """v(cut), v(g1), v(g2) and v(rfout) per volt of source, with each side loading the other."""
    if driver_side.frequency.shape != output_side.frequency.shape or \
            np.max(np.abs(driver_side.frequency - output_side.frequency)) > 1.0:
        raise ModelError("the two sides of the cut are not on the same bins")
    cut = driver_side.open_voltage / (1 + driver_side.impedance * output_side.admittance)
    gate1 = driver_side.gate_open + driver_side.gate_per_amp * output_side.admittance * cut
    gate2 = output_side.gate * cut
    return cut, gate1, gate2, output_side.out * gate2


@dataclass
class Chain:
    driver: Stage
    output: Stage
    frequency: np.ndarray   # grid, GRID_HZ to (SAMPLES/2 - 1) GRID_HZ
    h_in: np.ndarray
    h_v: np.ndarray
    h_out: np.ndarray

    @classmethod
    def from_blocks(cls, driver, output, driver_side, output_side):
        """Transfer functions of the two sides of the cut joined, each loading the other."""
        _, gate1, gate2, out = joined(driver_side, output_side)
        return cls.from_ac(driver, output, driver_side.frequency, gate1, gate2, out)

    @classmethod
    def from_ac(cls, driver, output, frequency, gate1, gate2, out):
        """Transfer functions from the chain's gates and load per volt of open-circuit source."""
        frequency = np.asarray(frequency, dtype=float)
        expected = GRID_HZ * np.arange(1, SAMPLES // 2)
        if frequency.shape != expected.shape or np.max(np.abs(frequency - expected)) > 1.0:
            raise ModelError(f"the AC run is not on the model's {GRID_HZ / 1e6:g} MHz grid")
        gate1, gate2, out = (np.asarray(v, dtype=complex) for v in (gate1, gate2, out))
        if not all(np.all(np.isfinite(v)) for v in (gate1, gate2, out)):
            raise ModelError("the AC run holds NaN points")
        if np.any(gate1 == 0) or np.any(gate2 == 0):
            raise ModelError("a gate has no AC voltage on some bin")
        return cls(driver, output, frequency, gate1, gate2 / gate1, out / gate2)

    def _bin(self, frequency):
        count = frequency / GRID_HZ
        if abs(count - round(count)) > 1e-6 or not 1 <= round(count) < SAMPLES // 2:
            raise ModelError(f"{frequency / 1e6:.6g} MHz is not on the model's {GRID_HZ / 1e6:g} MHz grid")
        return int(round(count))

    def gain(self, frequency=2.4e9):
        """Small-signal voltage gain into the load for the source's available power, in dB."""
        k = self._bin(frequency) - 1
        return 20 * np.log10(2 * abs(self.h_in[k] * self.h_v[k] * self.h_out[k]))

    def interstage(self, frequency=2.4e9):
        return abs(self.h_v[self._bin(frequency) - 1])

    def spectra(self, available_dbm, f1=F1_HZ, f2=F2_HZ):
        """Complex bin amplitudes at both gates and the load for two tones of equal available power."""
        source = 2 * np.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (available_dbm / 10))
        drive = np.zeros(SAMPLES // 2 + 1, dtype=complex)
        for f in (f1, f2):
            k = self._bin(f)
            drive[k] = source * self.h_in[k - 1]
        gate1 = np.fft.irfft(drive * SAMPLES / 2, SAMPLES)
        y1 = np.fft.rfft(self.driver.output(gate1)) * 2 / SAMPLES
        v2 = np.zeros_like(y1)
        v2[1:-1] = self.h_v * y1[1:-1]
        gate2 = np.fft.irfft(v2 * SAMPLES / 2, SAMPLES)
        y2 = np.fft.rfft(self.output.output(gate2)) * 2 / SAMPLES
        vo = np.zeros_like(y2)
        vo[1:-1] = self.h_out * y2[1:-1]
        return gate1, gate2, vo

    def two_tone(self, available_dbm, f1=F1_HZ, f2=F2_HZ):
        """Tone powers in dBm and the IM3 products in dBc, each against the tone beside it."""
        *_, vo = self.spectra(available_dbm, f1, f2)
        low, high = min(f1, f2), max(f1, f2)

        def dbm(f):
            return 10 * np.log10(max(abs(vo[self._bin(f)]) ** 2 / (2 * LOAD_OHM), 1e-33) / 1e-3)

        tone_low, tone_high = dbm(low), dbm(high)
        im3_low = dbm(2 * low - high) - tone_low
        im3_high = dbm(2 * high - low) - tone_high
        return {"tone_dbm": (tone_low + tone_high) / 2, "im3_low_dbc": im3_low,
                "im3_high_dbc": im3_high, "imd3_dbc": max(im3_low, im3_high)}

    def drive_for(self, tone_dbm, low=-60.0, high=10.0):
        """Available power per tone that gives tone_dbm per output tone."""
        def miss(level):
            return self.two_tone(level)["tone_dbm"] - tone_dbm
        if miss(low) > 0 or miss(high) < 0:
            raise ModelError(f"no drive from {low} to {high} dBm gives {tone_dbm} dBm per tone")
        return brentq(miss, low, high, xtol=1e-4)

    def gate_peaks(self, available_dbm):
        """Peak gate offsets of both stages for two tones of this available power."""
        gate1, gate2, _ = self.spectra(available_dbm)
        return np.max(np.abs(gate1)), np.max(np.abs(gate2))

    def within_fit(self, available_dbm):
        """Whether both gates stay inside the offsets that their polynomials were fitted over."""
        peak1, peak2 = self.gate_peaks(available_dbm)
        return peak1 <= self.driver.span and peak2 <= self.output.span

    def chain_ratio(self, frequency=2.4e9, small=(1e-3, 2e-3)):
        """Signed a3/a1 of the whole chain at RF, referred to the driver's gate (1/V^2).

        A single tone of amplitude A at the gate sees the chain's gain scaled by
        1 + 3/4 (a3/a1) A^2 + O(A^4), cross terms included; two small amplitudes separate the
        A^2 term. Positive is an expansive residual."""
        k = self._bin(frequency)
        per_volt = abs(self.h_in[k - 1]) * 2 * np.sqrt(2 * LOAD_OHM * 1e-3)
        changes = []
        for amplitude in (0.0,) + tuple(small):
            level = -300.0 if amplitude == 0 else 20 * np.log10(amplitude / per_volt)
            gate1, _, out = self.tone(level, frequency)
            changes.append(out / gate1)
        ratios = np.array([(change / changes[0]).real - 1 for change in changes[1:]])
        a, b = small
        quadratic = (ratios[0] * b ** 4 - ratios[1] * a ** 4) / (a ** 2 * b ** 4 - b ** 2 * a ** 4)
        return 4 / 3 * quadratic

    def tone(self, available_dbm, frequency=2.4e9):
        """Fundamentals at the driver's gate, the output stage's gate and the load for one tone."""
        gate1, gate2, out = self.spectra(available_dbm, frequency, frequency)
        k = self._bin(frequency)
        return (np.fft.rfft(gate1)[k] * 2 / SAMPLES, np.fft.rfft(gate2)[k] * 2 / SAMPLES, out[k])


def fit_chain(blocks, peak_dbm, margin=1.3, order=ORDER):
    """A chain whose stages are fitted over the gate swings that peak_dbm of output per tone gives.

    The spans come from a first fit over the whole sweep, then the stages are fitted again
    over margin times the peak offsets that the first chain predicts at that drive."""
    def stages(span1, span2):
        return (Stage.fit(blocks.driver.offset, blocks.driver.current, span1, order),
                Stage.fit(blocks.output.offset, blocks.output.current, span2, order))

    span1 = np.max(np.abs(blocks.driver.offset))
    span2 = np.max(np.abs(blocks.output.offset))
    for _ in range(2):
        chain = Chain.from_blocks(*stages(span1, span2), blocks.driver_side, blocks.output_side)
        peak1, peak2 = chain.gate_peaks(chain.drive_for(peak_dbm))
        span1 = min(margin * peak1, np.max(np.abs(blocks.driver.offset)))
        span2 = min(margin * peak2, np.max(np.abs(blocks.output.offset)))
    return Chain.from_blocks(*stages(span1, span2), blocks.driver_side, blocks.output_side)
