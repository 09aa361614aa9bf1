import subprocess
import sys

import numpy as np
import pytest

from weldsm import comparator_spread
from weldsm.kit import ROOT

NOMINAL = [-218.75, -156.25, -93.75, -31.25, 31.25, 93.75, 156.25, 218.75]


def write_run(folder, corner, rows):
    """One post log a sample, as the quantizer_thresholds post script prints it."""
    for sample, row in enumerate(rows, start=1):
        path = folder / corner / "spec" / "quantizer_thresholds" / f"{corner}_sample_{sample}"
        path.mkdir(parents=True)
        lines = [f"threshold{k}_mv = {value:.6g}" for k, value in enumerate(row)]
        lines += [f"hysteresis{k}_mv = 2.5" for k in range(8)]
        lines += ["threshold_error_mv = 9", "offset_rms_mv = 5", "ladder_current_ua = 12.6", "supply_ua = 1.1"]
        (path / "post.log").write_text("\n".join(lines) + "\n")


def samples(shifts):
    """Rows of thresholds: comparator k moves by shifts[k] times -1, 0 and +1 over three samples, about a
    mean 1 mV under nominal."""
    return [[nominal - 1 + sign * shift for nominal, shift in zip(NOMINAL, shifts)] for sign in (-1, 0, 1)]


def run(folder, *arguments):
    return subprocess.run([sys.executable, "-m", "weldsm.comparator_spread", str(folder), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_mean_and_sigma_of_each_comparator(tmp_path):
    shifts = [1, 2, 3, 4, 5, 6, 7, 16]
    write_run(tmp_path, "tt", samples(shifts))
    mean, sigma = comparator_spread.spread(comparator_spread.thresholds(tmp_path / "tt", "tt", 3))
    assert mean == pytest.approx(np.subtract(NOMINAL, 1), abs=1e-4)
    assert sigma == pytest.approx(shifts, abs=1e-4)


def test_main_prints_every_comparator_at_every_corner(tmp_path):
    write_run(tmp_path, "tt", samples([2] * 8))
    write_run(tmp_path, "slow", samples([4] * 8))
    done = run(tmp_path, "--samples", "3", "--corners", "tt", "slow")
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in done.stdout.strip().split("\n")[1:]]
    assert len(rows) == 16
    assert rows[7] == ["tt", "7", "218.75", "217.75", "-1.00", "2.00"]
    assert rows[8] == ["slow", "0", "-218.75", "-219.75", "-1.00", "4.00"]


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, "tt", samples([2] * 8)[:2])
    done = run(tmp_path, "--samples", "3", "--corners", "tt")
    assert done.returncode != 0
    assert "tt_sample_3" in done.stderr


def test_extra_sample_fails(tmp_path):
    write_run(tmp_path, "tt", samples([2] * 8))
    done = run(tmp_path, "--samples", "2", "--corners", "tt")
    assert done.returncode != 0


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, "tt", samples([2] * 8))
    done = run(tmp_path, "--samples", "3")
    assert done.returncode != 0
    assert "slow" in done.stderr


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path, "tt", samples([2] * 8))
    path = tmp_path / "tt" / "spec" / "quantizer_thresholds" / "tt_sample_2" / "post.log"
    path.write_text(path.read_text().replace("threshold4_mv = ", "threshold4_mv = x"))
    done = run(tmp_path, "--samples", "3", "--corners", "tt")
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_log_without_a_threshold_fails(tmp_path):
    write_run(tmp_path, "tt", samples([2] * 8))
    path = tmp_path / "tt" / "spec" / "quantizer_thresholds" / "tt_sample_1" / "post.log"
    path.write_text("\n".join(line for line in path.read_text().split("\n") if not line.startswith("threshold6_mv")))
    done = run(tmp_path, "--samples", "3", "--corners", "tt")
    assert done.returncode != 0
    assert "threshold6_mv" in done.stderr


def test_one_sample_gives_no_spread(tmp_path):
    write_run(tmp_path, "tt", samples([2] * 8)[:1])
    with pytest.raises(ValueError):
        comparator_spread.spread(comparator_spread.thresholds(tmp_path / "tt", "tt", 1))
