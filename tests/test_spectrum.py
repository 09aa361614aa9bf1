import numpy as np
import pytest

from weldsm import spectrum

LENGTH = 65536
SIGNAL_BIN = 101
BAND_BIN = 512


def tone(amplitude, signal_bin, phase=0.3):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / LENGTH + phase)


def test_white_noise_gives_its_in_band_share():
    noise_rms = 1e-3
    record = tone(0.5, SIGNAL_BIN) + np.random.default_rng(4).normal(0, noise_rms, LENGTH)
    # white noise spreads evenly over the LENGTH / 2 bins, and the band keeps bins 2 to BAND_BIN
    expected = 10 * np.log10(0.5 ** 2 / 2 / (noise_rms ** 2 * (BAND_BIN - 1) / (LENGTH / 2)))
    figures = spectrum.measure(record, SIGNAL_BIN, BAND_BIN)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert figures["signal_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_largest_harmonic_sets_sfdr_in_either_order():
    for second, third in ((1e-3, 3e-4), (3e-4, 1e-3)):
        record = tone(1.0, SIGNAL_BIN) + tone(second, 2 * SIGNAL_BIN, 1.1) + tone(third, 3 * SIGNAL_BIN, 2.0)
        figures = spectrum.measure(record, SIGNAL_BIN, BAND_BIN)
        assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
        assert figures["spur_bin"] == (2 if second > third else 3) * SIGNAL_BIN
        assert figures["sndr_db"] == pytest.approx(-10 * np.log10(1e-6 + 9e-8), abs=0.01)


def test_harmonic_above_the_band_is_left_out():
    record = tone(1.0, SIGNAL_BIN) + tone(1e-2, 6 * SIGNAL_BIN) + tone(1e-4, 5 * SIGNAL_BIN)
    figures = spectrum.measure(record, SIGNAL_BIN, BAND_BIN)
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["spur_bin"] == 5 * SIGNAL_BIN


def test_offset_is_not_noise():
    plain = spectrum.measure(tone(1.0, SIGNAL_BIN) + tone(1e-3, 2 * SIGNAL_BIN), SIGNAL_BIN, BAND_BIN)
    offset = spectrum.measure(0.2 + tone(1.0, SIGNAL_BIN) + tone(1e-3, 2 * SIGNAL_BIN), SIGNAL_BIN, BAND_BIN)
    assert offset["sndr_db"] == pytest.approx(plain["sndr_db"], abs=1e-6)


def test_bad_records_fail():
    record = tone(1.0, SIGNAL_BIN)
    with pytest.raises(ValueError):
        spectrum.measure(record[:-1], SIGNAL_BIN, BAND_BIN)
    broken = record.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.measure(broken, SIGNAL_BIN, BAND_BIN)
    with pytest.raises(ValueError):
        spectrum.measure(record, 600, BAND_BIN)
    with pytest.raises(ValueError):
        spectrum.measure(np.zeros(LENGTH), SIGNAL_BIN, BAND_BIN)
