"""The chain's gain and distortion: two polynomial stages joined by the interstage's complex gain.

Each stage's drain current is a polynomial in its gate's offset from bias,

    i(v) = c0 + c1 v + c2 v^2 + ... + cN v^N,

fitted to a DC sweep. We write a stage's output as the gate voltage that would give the same
current through its linear term, y = (i(v) - c0) / c1, so the next element is a plain voltage
gain measured by AC analysis of the whole chain:

    v1(f) = Hin(f) vs(f)            source to the driver's gate
    v2(f) = Hv(f) y1(f)             driver's gate to the output stage's gate, Hv = v(g2) / v(g1)
    vo(f) = Hout(f) y2(f)           output stage's gate to the load, Hout = v(rfout) / v(g2)

Every frequency of the 20 MHz grid gets its own Hv, so the second-order products of the
driver at f2 - f1 and near 2f reach the output stage's gate as the interstage passes them, and
mix there with the tones into 2f1 - f2 and 2f2 - f1. The stages are evaluated in time over one
50 ns period, so every product of order N lands on its own bin with no truncation.

A DC sweep leaves out what acts only at RF: the gate capacitances' bias dependence, which
detunes the interstage, and the drains' swing. Each stage therefore adds an odd envelope term

    e(t) = Re{ (b3 |u|^2 + b5 |u|^4 + b7 |u|^6) u },

where u is the analytic in-band part of its gate voltage and the b are complex (gain and phase
change with amplitude). A single tone of amplitude A sees the stage's gain scaled by
1 + b3 A^2 + b5 A^4 + b7 A^6, so the b are fitted to each stage's gain at 2.4 GHz in a
single-tone run of the chain at five levels above a small one, after the polynomials have taken
their share. Three terms, not two: at ss_hot on the extracted core b3 and b5 left a fit residual
of 0.0023 and the model 5.1 dB off the transistors; with b7 the residual is 0.00015 (CI run of
e1972a7, refitted from its raw files). Where the chain sits near an IMD3 null (ss_hot at trim
code 14) the fitted terms still leave the model 11.7 dB off: a single-tone fit of the whole
chain does not settle the two-tone figure there (doc/failures.md).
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
ENVELOPE_TERMS = 3          # b3, b5 and b7
SMALL_SIGNAL_DB = 0.2       # small-tone gain of the single-tone run against the AC run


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
    envelope: np.ndarray = None   # b3, b5, b7 in 1/V^2, 1/V^4, 1/V^6
    span: float = np.inf       # the gate offsets that the fit covered, +/- V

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
        """The polynomial's output and the envelope term."""
        u = analytic(v)
        magnitude = np.abs(u) ** 2
        gain = sum(b * magnitude ** (k + 1) for k, b in enumerate(self.envelope))
        return self.normalized(v) + np.real(gain * u)


@dataclass
class Chain:
    driver: Stage
    output: Stage
    frequency: np.ndarray   # grid, GRID_HZ to (SAMPLES/2 - 1) GRID_HZ
    h_in: np.ndarray
    h_v: np.ndarray
    h_out: np.ndarray

    @classmethod
    def from_ac(cls, driver, output, frequency, gate1, gate2, out):
        """Transfer functions from one AC run of the chain driven by its source (1 V open circuit)."""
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

    def fit_envelopes(self, levels, gate1, gate2, out, passes=3):
        """Fit both stages' envelope terms to a single-tone run of the chain.

        levels are the tone's available powers (dBm), the first one small; gate1, gate2 and out
        the complex fundamentals that the run gave at each. Each stage's gain (source to g2 for
        the driver, which takes the input's own small change along, g2 to the load for the
        output stage) against its small-signal value is matched at every level."""
        levels = np.asarray(levels, dtype=float)
        gate1, gate2, out = (np.asarray(v, dtype=complex) for v in (gate1, gate2, out))
        if not (len(levels) == len(gate1) == len(gate2) == len(out)):
            raise ModelError("each tone level needs its three fundamentals")
        if len(levels) < ENVELOPE_TERMS + 1:
            raise ModelError(f"{len(levels)} tone levels are too few for {ENVELOPE_TERMS} envelope terms")
        if not all(np.all(np.isfinite(v)) and np.all(v != 0) for v in (gate1, gate2, out)):
            raise ModelError("a tone level has no fundamental")
        if np.any(levels[1:] <= levels[0] + 10):
            raise ModelError("the first tone level must be small, 10 dB under the others")
        small = self.tone(levels[0])
        for name, measured, modelled in (("driver's gate", gate1[0], small[0]), ("load", out[0], small[2])):
            if abs(20 * np.log10(abs(measured / modelled))) > SMALL_SIGNAL_DB:
                raise ModelError(f"at the small tone the {name} reads {abs(measured):.4g} V in the run and "
                                 f"{abs(modelled):.4g} V in the AC model: the two runs are not at one bias")
        source = 10 ** (levels / 20)
        measured_driver = gate2 / source / (gate2[0] / source[0])
        measured_output = out / gate2 / (out[0] / gate2[0])
        for _ in range(passes):
            model = np.array([self.tone(level) for level in levels])
            model_driver = model[:, 1] / source / (model[0, 1] / source[0])
            model_output = model[:, 2] / model[:, 1] / (model[0, 2] / model[0, 1])
            for stage, amplitude, miss in ((self.driver, np.abs(gate1), measured_driver - model_driver),
                                           (self.output, np.abs(gate2), measured_output - model_output)):
                powers = np.stack([amplitude[1:] ** (2 * (k + 1)) for k in range(ENVELOPE_TERMS)], axis=1)
                stage.envelope = stage.envelope + np.linalg.lstsq(powers, miss[1:], rcond=None)[0]
        model = np.array([self.tone(level) for level in levels])
        model_driver = model[:, 1] / source / (model[0, 1] / source[0])
        model_output = model[:, 2] / model[:, 1] / (model[0, 2] / model[0, 1])
        return max(np.max(np.abs(measured_driver - model_driver)),
                   np.max(np.abs(measured_output - model_output)))


def fit_chain(blocks, peak_dbm, margin=1.3, order=ORDER):
    """A chain whose stages are fitted over the gate swings that peak_dbm of output per tone gives.

    The spans come from a first fit over the whole sweep, then the stages are fitted again
    over margin times the peak offsets that the first chain predicts at that drive."""
    def stages(span1, span2):
        return (Stage.fit(blocks.driver.offset, blocks.driver.current, span1, order),
                Stage.fit(blocks.output.offset, blocks.output.current, span2, order))

    span1 = np.max(np.abs(blocks.driver.offset))
    span2 = np.max(np.abs(blocks.output.offset))
    chain = None
    for _ in range(2):
        driver, output = stages(span1, span2)
        chain = Chain.from_ac(driver, output, blocks.frequency, blocks.gate1, blocks.gate2, blocks.out)
        peak1, peak2 = chain.gate_peaks(chain.drive_for(peak_dbm))
        span1 = min(margin * peak1, np.max(np.abs(blocks.driver.offset)))
        span2 = min(margin * peak2, np.max(np.abs(blocks.output.offset)))
    driver, output = stages(span1, span2)
    return Chain.from_ac(driver, output, blocks.frequency, blocks.gate1, blocks.gate2, blocks.out)
