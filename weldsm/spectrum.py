"""SNDR and SFDR of a coherently sampled modulator record, with a Hann window.

A tone on bin k of a Hann-windowed record spreads over bins k - 1 to k + 1 and DC over bins 0 and 1, so a
tone's power is taken as the sum of three bins and the band starts at bin 2."""

import numpy as np

TONE_BINS = 1
FIRST_BIN = 2


def window(length):
    """Periodic Hann window, which leaves a coherent tone in exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def power_spectrum(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 64 or len(record) % 2:
        raise ValueError(f"a spectrum needs an even, one-dimensional record of at least 64 samples, not shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a missing or non-finite sample")
    return np.abs(np.fft.rfft(record * window(len(record)))) ** 2


def tone_power(spectrum, centre):
    return float(np.sum(spectrum[centre - TONE_BINS:centre + TONE_BINS + 1]))


def measure(record, signal_bin, band_bin):
    """sndr_db over bins 2 to band_bin, sfdr_db against the largest tone in that band, and the signal in dB of
    the record's unit (dB full scale for a record in full-scale units: a sine of amplitude 1 reads 0 dB)."""
    spectrum = power_spectrum(record)
    if not FIRST_BIN + 2 * TONE_BINS < signal_bin < band_bin - 2 * TONE_BINS or band_bin >= len(spectrum) - 1:
        raise ValueError(f"signal bin {signal_bin} must lie inside the band of bins {FIRST_BIN} to {band_bin}, "
                         f"and the band inside the record's {len(spectrum) - 1} bins")
    signal = tone_power(spectrum, signal_bin)
    in_band = float(np.sum(spectrum[FIRST_BIN:band_bin + 1]))
    noise = in_band - signal
    if not signal > 0 or not noise > 0:
        raise ValueError(f"the record has signal power {signal:g} and in-band noise power {noise:g}")

    # a spur is any three-bin group inside the band that does not touch the signal's bins
    centres = [k for k in range(FIRST_BIN + TONE_BINS, band_bin - TONE_BINS + 1) if abs(k - signal_bin) > 2 * TONE_BINS]
    spurs = np.array([tone_power(spectrum, k) for k in centres])
    spur_bin = centres[int(np.argmax(spurs))]

    # a full-scale unit sine gives (N/4)^2 + 2 (N/8)^2 in its three bins
    full_scale = 3 * len(record) ** 2 / 32
    return {
        "sndr_db": 10 * np.log10(signal / noise),
        "sfdr_db": 10 * np.log10(signal / spurs.max()),
        "signal_db": 10 * np.log10(signal / full_scale),
        "spur_bin": spur_bin,
    }
