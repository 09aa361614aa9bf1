"""Behavioural model of the weldsm modulator, clock by clock.

Voltages are differential, in volts. The loop is

    v1[n+1] = v1[n] + a1 (x[n] - y1[n])
    v2[n+1] = v2[n] + c2 v1[n] - b2 y2[n]
    t[k][n] = v2[n] > threshold k,  d[n] = encoder(t[n]),  y[n] = DAC(d[n])

and each departure from it is a term that Terms can switch off."""

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 2.56e6
OSR = 64
BAND_HZ = CLOCK_HZ / (2 * OSR)
FULL_SCALE = 0.5
UNITS = 8
STEP = 2 * FULL_SCALE / UNITS
NOMINAL_THRESHOLDS = tuple((2 * k - 7) * STEP / 4 for k in range(UNITS))


@dataclasses.dataclass(frozen=True)
class Terms:
    ktc: bool = True
    ota_noise: bool = True
    finite_gain: bool = True
    settling: bool = True
    offsets: bool = True
    dac_mismatch: bool = True

    @classmethod
    def none(cls):
        return cls(**{field.name: False for field in dataclasses.fields(cls)})


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Circuit figures, per side where a capacitance. The defaults are the plan's values."""

    temperature_c: float = 27.0
    vref: float = 0.5

    # first integrator
    cs1: float = 2e-12
    cint1: float = 8e-12
    switched1: float = 4e-12
    summing1: float = 0.0
    dac1_zero: float = -8 * 250e-15
    dac1_weights: tuple = (500e-15,) * UNITS

    # second integrator
    cs2: float = 400e-15
    dac2: float = 200e-15
    cint2: float = 200e-15

    # amplifiers: dc gain in dB at three differential outputs, about -0.28, 0 and +0.28 V
    ota1_gain_db: tuple = (math.inf, math.inf, math.inf)
    ota1_outputs: tuple = (-0.28, 0.0, 0.28)
    ota2_gain_db: tuple = (math.inf, math.inf, math.inf)
    ota2_outputs: tuple = (-0.28, 0.0, 0.28)

    # ota1 input-referred noise: in-band total from .noise, white density, loop crossover in phi2
    ota1_inband_v2: float = 0.0
    ota1_white_v2_hz: float = 0.0
    ota1_crossover_hz: float = 15e6

    # first integrator settling: slew rate, linear time constant and the time that the transfer has
    slew_v_s: float = math.inf
    tau_s: float = 0.0
    window_s: float = 195e-9

    thresholds: tuple = NOMINAL_THRESHOLDS

    @property
    def dac1_capacitance(self):
        """DAC1 per side: each weight is the differential charge of a unit, twice its capacitance."""
        return float(np.sum(self.dac1_weights)) / 2


def ktc_variance(capacitance, dac, temperature_c):
    """Input-referred variance a clock of bottom-plate sampling onto capacitance and a dac of dac: each plate
    takes kT/C when it is sampled and again when its charge is transferred, on both sides."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    return 4 * kt / capacitance + 4 * kt * dac / capacitance ** 2


def noise_gain(parameters):
    """OTA1 input noise to the modulator input. Each clock carries the noise voltage of the summing node away
    on every capacitance that phi2 switches onto it, and brings in the signal on cs1 alone."""
    return parameters.switched1 / parameters.cs1


def ota1_variance(parameters):
    """Input-referred variance a clock of OTA1's noise, as white noise of the same in-band power.

    The white floor, band-limited by the integrating-phase loop (noise bandwidth pi/2 times its crossover) and
    sampled, folds evenly into the Nyquist band. What the .noise run holds in band above that floor is flicker,
    which is not folded."""
    flicker = parameters.ota1_inband_v2 - parameters.ota1_white_v2_hz * BAND_HZ
    if flicker < 0:
        raise ValueError(f"the in-band noise {parameters.ota1_inband_v2:.4g} V2 is below its own white floor "
                         f"{parameters.ota1_white_v2_hz * BAND_HZ:.4g} V2")
    folded = parameters.ota1_white_v2_hz * math.pi / 2 * parameters.ota1_crossover_hz / OSR
    return OSR * (flicker + folded) * noise_gain(parameters) ** 2


def inband_noise(parameters, terms=Terms()):
    """The in-band noise power that each source adds at the input, V2."""
    sources = {}
    if terms.ktc:
        sources["ktc1_v2"] = ktc_variance(parameters.cs1, parameters.dac1_capacitance, parameters.temperature_c) / OSR
    if terms.ota_noise:
        sources["ota1_v2"] = ota1_variance(parameters) / OSR
    return sources


class GainCurve:
    """Inverse dc gain over the output swing, quadratic through three measured points and held at the
    outermost beyond them."""

    def __init__(self, gains_db, outputs):
        if len(gains_db) != 3 or len(outputs) != 3 or not outputs[0] < outputs[1] < outputs[2]:
            raise ValueError(f"a gain curve needs three gains at three rising outputs, not {gains_db} at {outputs}")
        inverse = [10 ** (-gain / 20) for gain in gains_db]
        if any(value < 0 or not math.isfinite(value) for value in inverse):
            raise ValueError(f"gains {gains_db} dB do not make a gain curve")
        self.low, self.high = outputs[0], outputs[2]
        self.coefficients = np.polyfit(outputs, inverse, 2)

    def __call__(self, output):
        clipped = min(max(output, self.low), self.high)
        a, b, c = self.coefficients
        return (a * clipped + b) * clipped + c


class Integrator:
    """A switched-capacitor integrator with finite, output-dependent OTA gain.

    With inverse gain e the summing node sits at -e v, and charge conservation over a clock gives
    v[n+1] = p v[n] + g a (u[n]), with p and g below."""

    def __init__(self, switched, summing, integrating, curve):
        self.switched, self.summing, self.integrating = switched, summing, integrating
        self.curve = curve

    def factors(self, inverse_gain):
        held = self.integrating * (1 + inverse_gain) + self.summing * inverse_gain
        transfer = held + self.switched * inverse_gain
        return held / transfer, self.integrating / transfer

    def step(self, state, charge_step):
        """State after a clock whose ideal step is charge_step, with the gain taken at the new output."""
        if self.curve is None:
            return state + charge_step
        pole, gain = self.factors(self.curve(state))
        estimate = pole * state + gain * charge_step
        pole, gain = self.factors(self.curve(estimate))
        return pole * state + gain * charge_step


def settling_residual(step, slew, tau, window):
    """Part of a step not yet transferred when phi2 opens: linear settling with time constant tau, after a
    slew at slew for steps larger than slew tau."""
    size = abs(step)
    if size == 0 or tau <= 0:
        return 0.0
    if size <= slew * tau:
        return step * math.exp(-window / tau)
    slewing = size / slew - tau
    if slewing >= window:
        return math.copysign(size - slew * window, step)
    return math.copysign(slew * tau * math.exp(-(window - slewing) / tau), step)


def swap(bits, sign):
    """A switching block: each pair of its input goes to the upper and lower halves, crossed when sign is 1."""
    upper = [bits[2 * i + 1] if sign else bits[2 * i] for i in range(len(bits) // 2)]
    lower = [bits[2 * i] if sign else bits[2 * i + 1] for i in range(len(bits) // 2)]
    return upper, lower


class Encoder:
    """The tree of seven switching blocks of logic/weldsm_logic.sv, in the order layer3, layer2_upper,
    layer2_lower and layer1 blocks 0 to 3. Each block's sign toggles at the end of the clock when DEM is on and
    its input of that clock was odd."""

    def __init__(self, dem=True):
        self.dem = dem
        self.signs = [0] * 7

    def __call__(self, thermometer):
        inputs = [list(thermometer)]
        half_upper, half_lower = swap(inputs[0], self.signs[0])
        inputs += [half_upper, half_lower]
        quarters = [*swap(half_upper, self.signs[1]), *swap(half_lower, self.signs[2])]
        inputs += quarters
        d = []
        for k, quarter in enumerate(quarters):
            upper, lower = swap(quarter, self.signs[3 + k])
            d += [upper[0], lower[0]]
        if self.dem:
            self.signs = [sign ^ (sum(block) & 1) for sign, block in zip(self.signs, inputs)]
        return d


@dataclasses.dataclass
class Record:
    code: np.ndarray
    v1: np.ndarray
    v2: np.ndarray


class Modulator:
    def __init__(self, parameters=Parameters(), terms=Terms(), dem=True, seed=1):
        self.parameters, self.terms, self.dem = parameters, terms, dem
        self.random = np.random.default_rng(seed)
        p = parameters

        self.a1 = p.cs1 / p.cint1
        self.c2 = p.cs2 / p.cint2
        self.b2 = p.dac2 / p.cint2
        ideal = terms.finite_gain is False
        self.first = Integrator(p.switched1, p.summing1, p.cint1, None if ideal else GainCurve(p.ota1_gain_db, p.ota1_outputs))
        self.second = Integrator(p.cs2 + p.dac2, 0.0, p.cint2, None if ideal else GainCurve(p.ota2_gain_db, p.ota2_outputs))

        self.thresholds = np.array(p.thresholds if terms.offsets else NOMINAL_THRESHOLDS)
        weights = np.array(p.dac1_weights if terms.dac_mismatch else [np.mean(p.dac1_weights)] * UNITS)
        zero = p.dac1_zero if terms.dac_mismatch else -np.sum(weights) / 2
        self.dac1_zero = zero * p.vref / p.cs1
        self.dac1_weights = weights * p.vref / p.cs1

    def input_noise(self, length):
        """Noise of the first stage, a clock at a time, at the modulator input."""
        p, terms = self.parameters, self.terms
        variance = 0.0
        if terms.ktc:
            variance += ktc_variance(p.cs1, p.dac1_capacitance, p.temperature_c)
        if terms.ota_noise:
            variance += ota1_variance(p)
        return self.random.normal(0.0, math.sqrt(variance), length) if variance else np.zeros(length)

    def second_noise(self, length):
        """kT/C of cs2 and dac2, at v1."""
        p = self.parameters
        if not self.terms.ktc:
            return np.zeros(length)
        return self.random.normal(0.0, math.sqrt(ktc_variance(p.cs2, p.dac2, p.temperature_c)), length)

    def run(self, x):
        x = np.asarray(x, dtype=float)
        p = self.parameters
        first_noise, second_noise = self.input_noise(len(x)), self.second_noise(len(x))
        encoder = Encoder(self.dem)
        settle = self.terms.settling and p.tau_s > 0
        v1 = v2 = 0.0
        record = Record(np.zeros(len(x), dtype=int), np.zeros(len(x)), np.zeros(len(x)))

        for n, sample in enumerate(x):
            thermometer = [int(v2 > threshold) for threshold in self.thresholds]
            d = encoder(thermometer)
            count = sum(thermometer)
            y1 = self.dac1_zero + float(np.dot(self.dac1_weights, d))
            y2 = STEP * count - FULL_SCALE

            step1 = self.a1 * (sample + first_noise[n] - y1)
            if settle:
                step1 -= settling_residual(step1, p.slew_v_s, p.tau_s, p.window_s)
            step2 = self.c2 * (v1 + second_noise[n]) - self.b2 * y2
            v1, v2 = self.first.step(v1, step1), self.second.step(v2, step2)

            record.code[n], record.v1[n], record.v2[n] = count, v1, v2
        return record


def output(record):
    """The modulator's output in full-scale units, from its code."""
    return (record.code - UNITS / 2) / (UNITS / 2)


def sine(amplitude_fs, signal_bin, length, settle=0):
    """A coherent sine of amplitude_fs full scale on signal_bin of a record of length, with settle clocks ahead."""
    n = np.arange(-settle, length)
    return amplitude_fs * FULL_SCALE * np.sin(2 * np.pi * signal_bin * n / length)
