import os
import subprocess
import sys

import numpy as np
import pytest

from weldsm import quantizer_post
from weldsm.kit import ROOT

PARAMETERS = quantizer_post.timing()
PERIOD = PARAMETERS["period"]
VDD = 1.2
NOMINAL = [-218.75, -156.25, -93.75, -31.25, 31.25, 93.75, 156.25, 218.75]

# Rising trips lie mid-way between rising samples (-247.5 + 5n mV) and falling trips mid-way between falling
# samples (-245 + 5n mV), so each is read exactly.
TRIPS = [(-222.5, -220), (-152.5, -150), (-97.5, -95), (-27.5, -30), (27.5, 25), (97.5, 95), (152.5, 155), (212.5, 210)]
THRESHOLDS = [-221.25, -151.25, -96.25, -28.75, 26.25, 96.25, 153.75, 211.25]
HYSTERESIS = [-2.5, -2.5, -2.5, 2.5, 2.5, 2.5, -2.5, 2.5]


def v2(times):
    """The deck's ramp in V: up from vlow, one step a clock, turning a quarter clock after a sample."""
    period, tsample, step = PARAMETERS["period"], PARAMETERS["tsample"], PARAMETERS["step"]
    turn = (PARAMETERS["clocks"] + 0.25) * period + tsample
    rise = PARAMETERS["vlow"] + step * (times - tsample) / period
    return np.where(times <= turn, rise, 2 * (PARAMETERS["vlow"] + step * (turn - tsample) / period) - rise)


def record(trips=TRIPS, inverted=()):
    """Two rows a clock, at the sample and at the decision; t shows the former decision at the sample."""
    count = 2 * int(PARAMETERS["clocks"]) + 1
    start = np.arange(count) * PERIOD
    sampled = start + PARAMETERS["tsample"]
    times = np.ravel(np.column_stack([sampled, start + PARAMETERS["tdecide"]]))
    levels = v2(sampled)
    rising = np.arange(count) <= np.argmax(levels)
    columns = {"time": times}
    for k, (up, down) in enumerate(trips):
        decided = levels > np.where(rising, up, down) * 1e-3
        if k in inverted:
            decided = ~decided
        shown = np.concatenate([[False], decided[:-1]])
        columns[f"t{k}"] = VDD * np.ravel(np.column_stack([shown, decided]))
    columns["v2"] = v2(times)
    columns["iref"] = np.full(len(times), -12.5e-6)
    columns["idd"] = np.where(times % PERIOD < PERIOD / 2, -1e-6, -3e-6)
    return columns


def write(columns, folder, log="Initial Transient Solution\n"):
    data = np.column_stack([column for name in quantizer_post.VECTORS for column in (columns["time"], columns[name])])
    np.savetxt(folder / quantizer_post.RECORD, data, fmt="%.12e")
    (folder / "run.log").write_text(log)


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "weldsm.quantizer_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def measure(columns):
    return quantizer_post.measure(columns, PARAMETERS, VDD)


def test_ramp_resolves_a_quarter_of_a_step():
    assert PARAMETERS["step"] == pytest.approx(5e-3)
    sampled = np.arange(2 * int(PARAMETERS["clocks"]) + 1) * PERIOD + PARAMETERS["tsample"]
    levels = np.round(v2(sampled) * 1e3, 6)
    top = int(np.argmax(levels))
    assert np.all(np.diff(levels[:top + 1]) == 5) and np.all(np.diff(levels[top + 1:]) == -5)
    assert set(np.mod(levels[:top + 1], 5)) == {0} and set(np.mod(levels[top + 1:], 5)) == {2.5}
    assert levels.min() < NOMINAL[0] - 30 and levels.max() > NOMINAL[-1] + 30


def test_thresholds_and_hysteresis_of_each_comparator():
    figures = measure(record())
    assert [figures[f"threshold{k}_mv"] for k in range(8)] == pytest.approx(THRESHOLDS, abs=1e-6)
    assert [figures[f"hysteresis{k}_mv"] for k in range(8)] == pytest.approx(HYSTERESIS, abs=1e-6)
    errors = np.subtract(THRESHOLDS, NOMINAL)
    assert figures["threshold_error_mv"] == pytest.approx(7.5, abs=1e-6)
    assert figures["offset_rms_mv"] == pytest.approx(np.sqrt(np.mean(errors ** 2)), abs=1e-6)


def test_currents():
    figures = measure(record())
    assert figures["ladder_current_ua"] == pytest.approx(12.5, rel=1e-6)
    assert figures["supply_ua"] == pytest.approx(2.0, rel=0.02)


# comparator 5 one step late, and comparator 3 with its taps swapped (threshold +31.25 mV for -31.25 mV)
@pytest.mark.parametrize("comparator, trip, threshold, worst", [(5, (102.5, 100), 101.25, 7.5), (3, (27.5, 30), 28.75, 60)])
def test_misplaced_trip_shows(comparator, trip, threshold, worst):
    trips = list(TRIPS)
    trips[comparator] = trip
    figures = measure(record(trips))
    assert figures[f"threshold{comparator}_mv"] == pytest.approx(threshold, abs=1e-6)
    assert figures["threshold4_mv"] == pytest.approx(26.25, abs=1e-6)
    assert figures["threshold_error_mv"] == pytest.approx(worst, abs=1e-6)


def trips(thresholds):
    """Trips read exactly as these thresholds (mV), a quarter step either side of each, rising first where
    that lies on the rising samples' mid-points."""
    step, low = PARAMETERS["step"] * 1e3, PARAMETERS["vlow"] * 1e3
    found = []
    for threshold in thresholds:
        up = threshold + step / 4
        if abs((up - low - step / 2) / step - round((up - low - step / 2) / step)) > 1e-9:
            up = threshold - step / 4
        found.append((up, 2 * threshold - up))
    return found


@pytest.mark.parametrize("second, sixth, worst", [(7.5, -5, 7.5), (-5, 7.5, 7.5), (5, -10, 10), (-10, 5, 10)])
def test_worst_error_in_either_order(second, sixth, worst):
    thresholds = list(NOMINAL)
    thresholds[2] += second
    thresholds[6] += sixth
    figures = measure(record(trips(thresholds)))
    assert figures["threshold_error_mv"] == pytest.approx(worst, abs=1e-6)
    assert figures["threshold2_mv"] == pytest.approx(NOMINAL[2] + second, abs=1e-6)
    assert figures["threshold6_mv"] == pytest.approx(NOMINAL[6] + sixth, abs=1e-6)
    assert figures["offset_rms_mv"] == pytest.approx(np.hypot(second, sixth) / np.sqrt(8), abs=1e-6)


def test_trip_outside_the_ramp_fails():
    trips = list(TRIPS)
    trips[7] = (257.5, 255)
    with pytest.raises(ValueError, match="comparator 7"):
        measure(record(trips))


def test_decision_that_changes_twice_fails():
    columns = record()
    decided = np.arange(1, len(columns["time"]), 2)
    high = decided[columns["t4"][decided] > 0]
    columns["t4"][high[3]] = 0.0
    with pytest.raises(ValueError, match="comparator 4: the decision changes 3 times"):
        measure(columns)


def test_inverted_decision_fails():
    with pytest.raises(ValueError, match="comparator 2"):
        measure(record(inverted=(2,)))


def test_unsettled_decision_fails():
    columns = record()
    columns["t6"] = np.where(columns["t6"] > 0, VDD / 2, 0.0)
    with pytest.raises(ValueError, match="t6"):
        measure(columns)


def test_record_cut_before_the_falling_ramp_fails():
    columns = {name: values[:2 * int(PARAMETERS["clocks"]) + 2] for name, values in record().items()}
    with pytest.raises(ValueError, match="rise and then fall"):
        measure(columns)


def test_main_prints_every_figure(tmp_path):
    write(record(), tmp_path)
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert len(figures) == 20
    assert float(figures["threshold1_mv"]) == pytest.approx(-151.25, abs=1e-4)
    assert float(figures["hysteresis7_mv"]) == pytest.approx(2.5, abs=1e-4)


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_garbled_record_fails(tmp_path):
    write(record(), tmp_path)
    path = tmp_path / quantizer_post.RECORD
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_failed_operating_point_fails(tmp_path):
    write(record(), tmp_path, log="Warning: source stepping failed\nNote: Transient op started\n")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "operating point" in done.stderr


def test_missing_log_fails(tmp_path):
    write(record(), tmp_path)
    (tmp_path / "run.log").unlink()
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
