import dataclasses
import math
import subprocess

import numpy as np
import pytest

from weldsm import model, spectrum
from weldsm.kit import ROOT

LENGTH = 65536
SETTLE = 1024
SIGNAL_BIN = 101
BAND_BIN = 512
AMPLITUDE = 10 ** (-3 / 20)


def figures(parameters=model.Parameters(), terms=model.Terms.none(), dem=True, seed=1):
    x = model.sine(AMPLITUDE, SIGNAL_BIN, LENGTH, SETTLE)
    record = model.Modulator(parameters, terms, dem=dem, seed=seed).run(x)
    return spectrum.measure(model.output(record)[SETTLE:], SIGNAL_BIN, BAND_BIN)


def signal_power():
    return (AMPLITUDE * model.FULL_SCALE) ** 2 / 2


def reference_loop(x):
    """Second-order error-feedback loop, Y = X + (1 - z^-1)^2 E, with the same nine levels."""
    levels = np.linspace(-1, 1, 9)
    previous = before = 0.0
    y = np.zeros(len(x))
    for n, sample in enumerate(x):
        wanted = sample - 2 * previous + before
        y[n] = levels[np.argmin(np.abs(levels - wanted))]
        before, previous = previous, y[n] - wanted
    return y


def test_ideal_loop_against_error_feedback():
    x = model.sine(AMPLITUDE, SIGNAL_BIN, LENGTH, SETTLE) / model.FULL_SCALE
    reference = spectrum.measure(reference_loop(x)[SETTLE:], SIGNAL_BIN, BAND_BIN)
    ideal = figures()
    assert ideal["sndr_db"] == pytest.approx(reference["sndr_db"], abs=0.5)
    assert 90 < ideal["sndr_db"] < 98


def test_ktc_alone_against_its_computed_snr():
    # capacitors a hundred times smaller put kT/C 40 dB over the quantisation noise
    parameters = model.Parameters(temperature_c=85, cs1=20e-15, cint1=80e-15, switched1=40e-15,
                                  dac1_zero=-8 * 2.5e-15, dac1_weights=(5e-15,) * 8, cs2=4e-15, dac2=2e-15, cint2=2e-15)
    variance = 4 * model.BOLTZMANN * (85 + 273.15) * (1 / 20e-15 + 20e-15 / 20e-15 ** 2)
    assert model.ktc_variance(20e-15, 20e-15, 85) == pytest.approx(variance, rel=1e-12)
    expected = 10 * np.log10(signal_power() / (variance / model.OSR))
    measured = figures(parameters, model.Terms(ktc=True, ota_noise=False, finite_gain=False, settling=False,
                                               offsets=False, dac_mismatch=False))
    assert measured["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_ota_noise_referral():
    parameters = model.Parameters(switched1=4.4e-12, ota1_inband_v2=1e-7 ** 2 * 40, ota1_white_v2_hz=0.0)
    assert model.noise_gain(parameters) == pytest.approx(2.2)
    assert model.ota1_variance(parameters) / model.OSR == pytest.approx(40e-14 * 2.2 ** 2)

    # white floor alone: pi/2 times the crossover, sampled, folded over the Nyquist band
    white = dataclasses.replace(parameters, ota1_white_v2_hz=1e-16, ota1_inband_v2=1e-16 * model.BAND_HZ,
                                ota1_crossover_hz=10e6)
    assert model.ota1_variance(white) / model.OSR == pytest.approx(1e-16 * math.pi / 2 * 10e6 / 64 * 2.2 ** 2)

    below_floor = dataclasses.replace(white, ota1_inband_v2=0.5e-16 * model.BAND_HZ)
    with pytest.raises(ValueError):
        model.ota1_variance(below_floor)

    # 40 dB over quantisation noise, and 6 dB less with twice the switched capacitance
    loud = dataclasses.replace(parameters, switched1=2e-12, ota1_inband_v2=signal_power() * 10 ** (-6.0))
    terms = model.Terms(ktc=False, ota_noise=True, finite_gain=False, settling=False, offsets=False, dac_mismatch=False)
    once = figures(loud, terms)["sndr_db"]
    twice = figures(dataclasses.replace(loud, switched1=4e-12), terms)["sndr_db"]
    assert once == pytest.approx(60.0, abs=0.5)
    assert once - twice == pytest.approx(20 * np.log10(2), abs=0.5)


def test_dac_mismatch_is_shaped_by_the_encoder():
    weights = np.array([505, 495, 510, 490, 503, 497, 508, 492]) * 1e-15
    parameters = model.Parameters(dac1_weights=tuple(weights), dac1_zero=-weights.sum() / 2)
    terms = model.Terms(ktc=False, ota_noise=False, finite_gain=False, settling=False, offsets=False, dac_mismatch=True)
    shaped = figures(parameters, terms, dem=True)
    unshaped = figures(parameters, terms, dem=False)
    assert unshaped["sfdr_db"] < 70
    assert unshaped["spur_bin"] in (2 * SIGNAL_BIN, 3 * SIGNAL_BIN, 4 * SIGNAL_BIN, 5 * SIGNAL_BIN)
    assert shaped["sfdr_db"] > unshaped["sfdr_db"] + 15
    assert shaped["sndr_db"] > unshaped["sndr_db"] + 15

    # switched off, the same weights give the ideal loop
    assert figures(parameters, model.Terms.none(), dem=False)["sndr_db"] == pytest.approx(figures()["sndr_db"], abs=1e-9)


def test_threshold_offsets_move_the_thresholds():
    shifted = tuple(threshold + 0.01 for threshold in model.NOMINAL_THRESHOLDS)
    modulator = model.Modulator(model.Parameters(thresholds=shifted), model.Terms())
    assert modulator.thresholds == pytest.approx(np.array(model.NOMINAL_THRESHOLDS) + 0.01)
    modulator = model.Modulator(model.Parameters(thresholds=shifted), model.Terms.none())
    assert modulator.thresholds == pytest.approx(model.NOMINAL_THRESHOLDS)


def test_finite_gain_leaks_the_integrator():
    curve = model.GainCurve((60.0, 60.0, 60.0), (-0.28, 0.0, 0.28))
    integrator = model.Integrator(switched=4e-12, summing=2e-12, integrating=8e-12, curve=curve)
    pole, gain = integrator.factors(1e-3)
    assert pole == pytest.approx(1 - 4 / 8 * 1e-3, rel=1e-5)
    assert gain == pytest.approx(1 - (1 + 6 / 8) * 1e-3, rel=1e-5)
    assert integrator.step(0.1, 0.0) == pytest.approx(0.1 * pole)

    # the curve passes its three points and is held beyond them
    curve = model.GainCurve((50.0, 60.0, 56.0), (-0.279, 0.001, 0.281))
    assert curve(-0.279) == pytest.approx(10 ** (-50 / 20))
    assert curve(0.001) == pytest.approx(10 ** (-60 / 20))
    assert curve(0.281) == pytest.approx(10 ** (-56 / 20))
    assert curve(0.5) == pytest.approx(curve(0.281))
    assert curve(-0.5) == pytest.approx(curve(-0.279))
    with pytest.raises(ValueError):
        model.GainCurve((60.0, 60.0), (-0.28, 0.28))
    with pytest.raises(ValueError):
        model.GainCurve((60.0, 60.0, 60.0), (0.28, 0.0, -0.28))


def test_settling_residual():
    assert model.settling_residual(0.01, 50e6, 10e-9, 100e-9) == pytest.approx(0.01 * math.exp(-10))
    assert model.settling_residual(-0.01, 50e6, 10e-9, 100e-9) == pytest.approx(-0.01 * math.exp(-10))
    # at 10 V/us a 0.2 V step slews for 0.2 / 10e6 - 10 ns = 10 ns first, and leaves 0.1 V to settle
    assert model.settling_residual(0.2, 10e6, 10e-9, 100e-9) == pytest.approx(0.1 * math.exp(-9))
    assert model.settling_residual(0.2, 1e6, 10e-9, 100e-9) == pytest.approx(0.2 - 0.1)
    assert model.settling_residual(0.2, 50e6, 0.0, 100e-9) == 0.0


def test_encoder_conserves_the_code_and_bounds_each_sign_sum():
    random = np.random.default_rng(2)
    encoder = model.Encoder(dem=True)
    running = np.zeros(7)
    for _ in range(5000):
        level = random.integers(0, 9)
        thermometer = [int(k < level) for k in range(8)]
        signs = list(encoder.signs)
        d = encoder(thermometer)
        assert sum(d) == level
        # a block's sign toggles on each odd input, so its swaps alternate and their sum stays within one
        toggled = [old != new for old, new in zip(signs, encoder.signs)]
        running += [(1 if old else -1) * flip for old, flip in zip(signs, toggled)]
        assert np.all(np.abs(running) <= 1)


def test_encoder_follows_the_rtl_bit_for_bit(tmp_path):
    compiled = tmp_path / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "tests" / "cases" / "encoder_trace_tb.sv"),
                    str(ROOT / "logic" / "weldsm_logic.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(compiled), "+clocks=3000"], capture_output=True, text=True, check=True)
    rows = [line.split() for line in done.stdout.split("\n") if line and line[0] in "01"]
    assert len(rows) == 3000
    encoder = model.Encoder()
    for t, dem, d in rows:
        encoder.dem = dem == "1"
        assert "".join(str(bit) for bit in reversed(encoder([int(bit) for bit in reversed(t)]))) == d
