import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from weldsm import comparator_offset_post, spice_data
from weldsm.kit import ROOT

CASES = Path(__file__).parent / "cases"
PERIOD = 390.625e-9
PARAMETERS = {"period": PERIOD, "tsample": 191.5e-9, "tdecide": 350e-9}
VDD = 1.2

# trips of tests/cases/comparator_offset.data in mV from each nominal threshold, rising and falling
TRIPS = [(3, 0), (-5, -6), (1, 0), (-1, -4), (7, 6), (-1, -2), (5, 0), (-7, -4)]
OFFSETS = [1.5, -5.5, 0.5, -2.5, 6.5, -1.5, 2.5, -5.5]
HYSTERESIS = [3, 1, 1, 3, 1, 1, 5, -3]


def ramp():
    """Levels in mV: even from -20 up to 20, then odd from 19 down to -19, so that a rising trip at an odd level
    and a falling trip at an even one each fall mid-way between two samples."""
    return np.concatenate([np.arange(-20, 21, 2), np.arange(19, -20, -2)]).astype(float), 21


def record(trips, halves=True):
    """A record like the bench's: comparators 0 to 3 ramp about their thresholds in the first half while 4 to 7
    take their partners' inputs, then the other way round, or all of them in one half; two rows a clock, at the
    sample and the decision."""
    levels, rising_count = ramp()
    rising = np.arange(len(levels)) < rising_count
    rounds = [0, 1] if halves else [0]
    clocks = len(levels) * len(rounds)
    start = np.arange(clocks) * PERIOD
    times = np.sort(np.concatenate([start + PARAMETERS["tsample"], start + PARAMETERS["tdecide"]]))
    columns = {"time": times}
    for k, (up, down) in enumerate(trips):
        mine = comparator_offset_post.threshold(k)
        inputs, decided = [], []
        for half in rounds:
            measured = not halves or (k < 4) == (half == 0)
            centre = mine if measured else comparator_offset_post.threshold(7 - k)
            values = centre + levels * 1e-3
            trip = mine + np.where(rising, up, down) * 1e-3
            inputs.append(values)
            decided.append(values > trip)
        inputs, decided = np.concatenate(inputs), np.concatenate(decided)
        columns[f"input{k}"] = np.repeat(inputs, 2)
        # q shows the former decision at the sample and the new one from the decision on
        shown = np.concatenate([[False], decided[:-1]])
        columns[f"q{k}"] = VDD * np.ravel(np.column_stack([shown, decided]))
    return columns


def write(columns, path, header=""):
    names = comparator_offset_post.VECTORS
    data = np.column_stack([column for name in names for column in (columns["time"], columns[name])])
    np.savetxt(path, data, fmt="%.9e", header=header)


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "weldsm.comparator_offset_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_case_file_is_the_record_of_the_trips():
    columns = spice_data.table(CASES / "comparator_offset.data", comparator_offset_post.VECTORS)
    for name, values in record(TRIPS).items():
        assert columns[name] == pytest.approx(values, abs=1e-12)


def test_offsets_and_hysteresis_of_each_comparator():
    columns = spice_data.table(CASES / "comparator_offset.data", comparator_offset_post.VECTORS)
    figures = comparator_offset_post.measure(columns, PARAMETERS, VDD)
    assert [figures[f"offset{k}_mv"] for k in range(8)] == pytest.approx(OFFSETS, abs=1e-6)
    assert [figures[f"hysteresis{k}_mv"] for k in range(8)] == pytest.approx(HYSTERESIS, abs=1e-6)
    assert figures["offset_mean_mv"] == pytest.approx(np.mean(OFFSETS), abs=1e-6)
    assert figures["offset_rms_mv"] == pytest.approx(np.sqrt(np.mean(np.square(OFFSETS))), abs=1e-6)
    assert figures["hysteresis_mean_mv"] == pytest.approx(np.mean(HYSTERESIS), abs=1e-6)
    assert figures["hysteresis_worst_mv"] == pytest.approx(5, abs=1e-6)


def test_one_half_alone_gives_the_same_figures():
    figures = comparator_offset_post.measure(record(TRIPS, halves=False), PARAMETERS, VDD)
    assert [figures[f"offset{k}_mv"] for k in range(8)] == pytest.approx(OFFSETS, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [((5, 0), (-1, 2), 5), ((-1, 2), (5, 0), 5),
                                                   ((-3, 4), (3, 2), -7), ((3, 2), (-3, 4), -7)])
def test_worst_hysteresis_in_either_order(first, second, worst):
    trips = [(1, 0)] * 8
    trips[2], trips[5] = first, second
    figures = comparator_offset_post.measure(record(trips), PARAMETERS, VDD)
    assert figures["hysteresis_worst_mv"] == pytest.approx(worst, abs=1e-6)


def test_main_prints_every_figure(tmp_path):
    shutil.copy(CASES / "comparator_offset.data", tmp_path / "comparator_offset.data")
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert len(figures) == 20
    assert float(figures["offset1_mv"]) == pytest.approx(-5.5, abs=1e-4)
    assert float(figures["hysteresis7_mv"]) == pytest.approx(-3, abs=1e-4)


def test_missing_record_fails(tmp_path):
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_garbled_record_fails(tmp_path):
    lines = (CASES / "comparator_offset.data").read_text().split("\n")
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "comparator_offset.data").write_text("\n".join(lines))
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_trip_outside_the_ramp_fails():
    trips = list(TRIPS)
    trips[3] = (25, 24)
    with pytest.raises(ValueError, match="comparator 3"):
        comparator_offset_post.measure(record(trips), PARAMETERS, VDD)


def test_decision_that_changes_twice_fails():
    columns = record(TRIPS)
    decisions = np.arange(1, len(columns["time"]), 2)
    high = decisions[columns["q4"][decisions] > 0]
    columns["q4"][high[2]] = 0.0
    with pytest.raises(ValueError, match="comparator 4"):
        comparator_offset_post.measure(columns, PARAMETERS, VDD)


def test_inverted_decision_fails():
    columns = record(TRIPS)
    columns["q2"] = VDD - columns["q2"]
    with pytest.raises(ValueError, match="comparator 2"):
        comparator_offset_post.measure(columns, PARAMETERS, VDD)


def test_unsettled_decision_fails():
    columns = record(TRIPS)
    columns["q6"] = np.where(columns["q6"] > 0, VDD / 2, 0.0)
    with pytest.raises(ValueError, match="q6"):
        comparator_offset_post.measure(columns, PARAMETERS, VDD)


def test_record_cut_before_the_falling_ramp_fails():
    columns = {name: values[:120] for name, values in record(TRIPS).items()}
    with pytest.raises(ValueError):
        comparator_offset_post.measure(columns, PARAMETERS, VDD)


if __name__ == "__main__":
    write(record(TRIPS), CASES / "comparator_offset.data", header="written by PYTHONPATH=. python3 tests/test_comparator_offset_post.py")
