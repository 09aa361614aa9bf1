"""Sinc3 decimation and the tracking error of a modulator record against its ideal input."""

import numpy as np

RATIO = 16
DROPPED = 3
# outputs whose filter still reaches back before the first sample
PARTIAL = 2


def sinc3(samples, ratio=RATIO):
    """Third-order sinc filter with unit DC gain, decimated: output k is the filter at input (k + 1) ratio - 1."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < ratio:
        raise ValueError(f"sinc3 needs a one-dimensional record of at least {ratio} samples, not shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("sinc3 was given a record with a missing or non-finite sample")
    box = np.ones(ratio)
    kernel = np.convolve(np.convolve(box, box), box) / ratio ** 3
    filtered = np.convolve(samples, kernel)[: len(samples)]
    return filtered[ratio - 1 :: ratio]


def tracking_error(output, ideal, ratio=RATIO, dropped=DROPPED):
    """Largest difference of the two decimated records after the first outputs, in the unit of the inputs.

    output and ideal are aligned sample for sample and start together, so both filters start empty."""
    output, ideal = np.asarray(output, dtype=float), np.asarray(ideal, dtype=float)
    if output.shape != ideal.shape:
        raise ValueError(f"output and ideal records differ in length: {output.shape} and {ideal.shape}")
    difference = sinc3(output, ratio) - sinc3(ideal, ratio)
    if len(difference) <= dropped:
        raise ValueError(f"{len(output)} samples give {len(difference)} decimated outputs, none after the first {dropped}")
    return float(np.max(np.abs(difference[dropped:])))


def falling_edge(times, values, threshold):
    """Time of the first fall of values through threshold, interpolated."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    above = values > threshold
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if not len(crossings):
        raise ValueError(f"the record never falls through {threshold:g}")
    i = crossings[0]
    return float(times[i] + (threshold - values[i]) * (times[i + 1] - times[i]) / (values[i + 1] - values[i]))


def settled_from(times, values, final, band):
    """Time of the first sample from which the record stays within final ± band."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or not len(times):
        raise ValueError("settled_from needs equal, non-empty records of times and values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("settled_from was given a missing or non-finite sample")
    if np.any(np.diff(times) <= 0):
        raise ValueError("settled_from needs times that increase")
    if not band > 0:
        raise ValueError(f"band must be positive, not {band:g}")
    outside = np.flatnonzero(np.abs(values - final) > band)
    if not len(outside):
        return float(times[0])
    if outside[-1] == len(times) - 1:
        raise ValueError(f"the record ends outside {final:g} ± {band:g}")
    return float(times[outside[-1] + 1])
