import numpy as np
import pytest

from weldsm import decimation


def test_constant_passes_with_unit_gain():
    outputs = decimation.sinc3(np.full(160, 0.3))
    assert outputs[3:] == pytest.approx(0.3, abs=1e-12)


def test_impulse_response_matches_the_triple_box():
    # an impulse at 0 reaches output 0 through tap 15 of box*box*box, which is C(17, 2) = 136 of 16^3
    impulse = np.zeros(64)
    impulse[0] = 1.0
    outputs = decimation.sinc3(impulse)
    assert outputs[0] == pytest.approx(136 / 4096)
    assert sum(outputs) * 16 == pytest.approx(1.0)


def test_ramp_lags_by_the_filter_delay():
    # sinc3 by 16 delays a ramp by 3 x 15 / 2 = 22.5 input samples
    ramp = np.arange(320, dtype=float)
    outputs = decimation.sinc3(ramp)
    indices = np.arange(len(outputs)) * 16 + 15
    assert outputs[3:] == pytest.approx(indices[3:] - 22.5)


@pytest.mark.parametrize("offset", [0.01, -0.02])
def test_tracking_error_of_an_offset_is_its_size(offset):
    ideal = 0.5 * np.sin(2 * np.pi * np.arange(200) / 200)
    assert decimation.tracking_error(ideal + offset, ideal) == pytest.approx(abs(offset))


@pytest.mark.parametrize("early, late", [(0.05, 0.02), (0.02, 0.05)])
def test_tracking_error_picks_the_worst_output(early, late):
    ideal = np.zeros(200)
    output = ideal.copy()
    output[48:112] += early
    output[128:200] += late
    assert decimation.tracking_error(output, ideal) == pytest.approx(max(early, late))


def test_first_three_outputs_are_dropped():
    # an error in sample 0 reaches outputs 0 to 2 only, since the filter is 46 samples long
    output = np.zeros(200)
    output[0] = 1.0
    assert decimation.tracking_error(output, np.zeros(200)) == 0.0
    output[47] = 1.0
    assert decimation.tracking_error(output, np.zeros(200)) > 0.0


@pytest.mark.parametrize("output, ideal", [
    (np.zeros(100), np.zeros(99)),
    (np.full(100, np.nan), np.zeros(100)),
    (np.zeros(60), np.zeros(60)),
    (np.zeros(10), np.zeros(10)),
])
def test_bad_records_fail(output, ideal):
    with pytest.raises(ValueError):
        decimation.tracking_error(output, ideal)


def test_falling_edge_is_interpolated():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    assert decimation.falling_edge(times, np.array([1.2, 1.2, 0.0, 0.0]), 0.6) == pytest.approx(1.5)
    assert decimation.falling_edge(times, np.array([0.0, 1.2, 1.2, 0.0]), 0.3) == pytest.approx(2.75)


def test_falling_edge_missing_fails():
    with pytest.raises(ValueError):
        decimation.falling_edge(np.arange(4.0), np.zeros(4), 0.6)


@pytest.mark.parametrize("values, expected", [
    ([0.0, 0.5, 0.9, 1.02, 1.0, 1.0], 3.0),
    ([2.0, 1.0, 1.05, 1.0, 0.98, 1.0], 3.0),
    ([1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 0.0),
    ([0.0, 1.0, 1.0, 1.0, 1.0, 1.0], 1.0),
])
def test_settled_from_is_the_first_sample_after_the_last_exit(values, expected):
    assert decimation.settled_from(np.arange(6.0), np.array(values), 1.0, 0.03) == expected


def test_settled_from_keeps_the_band_edge_inside():
    assert decimation.settled_from(np.arange(4.0), np.array([1.5, 1.25, 0.75, 1.0]), 1.0, 0.25) == 1.0


def test_record_that_ends_outside_the_band_fails():
    with pytest.raises(ValueError):
        decimation.settled_from(np.arange(4.0), np.array([1.0, 1.0, 1.0, 1.1]), 1.0, 0.03)


@pytest.mark.parametrize("times, values, band", [
    (np.arange(3.0), np.zeros(2), 0.1),
    (np.arange(3.0), np.zeros(3), 0.0),
    (np.array([]), np.array([]), 0.1),
    (np.arange(3.0), np.array([0.0, np.nan, 0.0]), 0.1),
    (np.array([0.0, 2.0, 1.0]), np.zeros(3), 0.1),
])
def test_settled_from_bad_input_fails(times, values, band):
    with pytest.raises(ValueError):
        decimation.settled_from(times, values, 0.0, band)
