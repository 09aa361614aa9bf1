import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from weldsm import int1_settle_post, spice_data
from weldsm.kit import ROOT

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 390.625e-9
CLK_FALL = PERIOD / 2
PHI2_RISE = CLK_FALL + 7.37e-9
TRANSFER = CLK_FALL + 10.29e-9
OPENING = PERIOD + 1.32e-9

# tests/cases/int1_settle.data: the output kicks 20 mV against the step in 1 ns from the transfer, slews at
# 6 V/us and settles to -125 mV with an 18 ns tail whose slope meets the slew rate
KICK = 0.020
SLEW = 6e6
TAU = 18e-9
STEP = -0.125
AMPLITUDE = SLEW * TAU
JOIN = TRANSFER + 1e-9 + (KICK - (STEP + AMPLITUDE)) / SLEW
RESIDUAL_PPM = 1e6 * AMPLITUDE * np.exp(-(OPENING - JOIN) / TAU) / abs(STEP)
SETTLE_NS = 1e9 * (JOIN + TAU * np.log(AMPLITUDE / (1e-3 * abs(STEP))) - CLK_FALL)


def times():
    """Uneven steps from 180 ns, as a simulator takes them: 0.3 and 0.4 ns in turn."""
    return 180e-9 + np.cumsum(np.tile([0.3e-9, 0.4e-9], 310)) - 0.3e-9


def ramp(at, centre, width, before, after):
    return np.interp(at, [centre - width / 2, centre + width / 2], [before, after])


def output(at, tail=True, sign=1):
    kick = KICK * np.clip((at - TRANSFER) / 1e-9, 0, 1)
    slewing = KICK - SLEW * (at - TRANSFER - 1e-9)
    if tail:
        settled = STEP + AMPLITUDE * np.exp(-(at - JOIN) / TAU)
        values = np.where(at < TRANSFER + 1e-9, kick, np.where(at < JOIN, slewing, settled))
    else:
        values = np.where(at < TRANSFER + 1e-9, kick, slewing * 0.3)
    return sign * values


def columns(tail=True, sign=1):
    at = times()
    difference = output(at, tail, sign)
    clk = np.maximum(ramp(at, CLK_FALL, 1e-9, VDD, 0), ramp(at, PERIOD, 1e-9, 0, VDD))
    phi2 = np.minimum(ramp(at, PHI2_RISE, 2.4e-9, 0, VDD), ramp(at, OPENING, 1.8e-9, VDD, 0))
    phi2d = ramp(at, TRANSFER, 2.8e-9, 0, VDD)
    return {"time": at, "v1p": 0.63 + difference / 2, "v1n": 0.63 - difference / 2, "clk": clk, "phi2": phi2,
            "phi2d": phi2d}


def case_text(tail=True, garbled=False):
    record = columns(tail)
    lines = ["# written by PYTHONPATH=. python3 tests/test_int1_settle_post.py"]
    for row in range(len(record["time"])):
        words = []
        for name in int1_settle_post.VECTORS:
            words += [f"{record['time'][row]:.12e}", f"{record[name][row]:.10e}"]
        lines.append(" ".join(words))
    if garbled:
        lines[300] = lines[300][:40] + "x" + lines[300][41:]
    return "\n".join(lines) + "\n"


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "weldsm.int1_settle_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_slewing_then_exponential():
    figures = int1_settle_post.measure(spice_data.table(CASES / "int1_settle.data", int1_settle_post.VECTORS))
    assert figures["step_mv"] == pytest.approx(STEP * 1e3, abs=1e-3)
    assert figures["slew_v_per_us"] == pytest.approx(SLEW * 1e-6, rel=1e-3)
    assert figures["tau_ns"] == pytest.approx(TAU * 1e9, rel=1e-3)
    assert figures["window_ns"] == pytest.approx((OPENING - TRANSFER) * 1e9, abs=0.01)
    assert figures["residual_ppm"] == pytest.approx(RESIDUAL_PPM, rel=0.01)
    assert figures["settle_ns"] == pytest.approx(SETTLE_NS, abs=0.05)


def test_positive_step_mirrors_the_figures():
    negative = int1_settle_post.measure(columns())
    positive = int1_settle_post.measure(columns(sign=-1))
    assert positive["step_mv"] == pytest.approx(-negative["step_mv"], abs=1e-6)
    for name in ("slew_v_per_us", "tau_ns", "window_ns", "residual_ppm", "settle_ns"):
        assert positive[name] == pytest.approx(negative[name], rel=1e-6)


def test_slew_rate_ignores_the_kick_against_the_step():
    kick_rate = KICK / 1e-9
    assert kick_rate > 3 * SLEW
    figures = int1_settle_post.measure(columns())
    assert figures["slew_v_per_us"] == pytest.approx(SLEW * 1e-6, rel=1e-3)


def test_last_half_period_is_measured():
    record = columns()
    earlier = columns(sign=-1)
    earlier["time"] = earlier["time"] - PERIOD
    both = {name: np.concatenate([earlier[name], record[name]]) for name in record}
    assert int1_settle_post.measure(both) == pytest.approx(int1_settle_post.measure(record), rel=1e-9)


def test_settling_past_the_window_is_extrapolated():
    record = columns()
    slow = dict(record)
    at = record["time"]
    slower = STEP + AMPLITUDE * np.exp(-(at - JOIN) / (3 * TAU))
    late = np.where(at < JOIN, output(at), slower)
    slow["v1p"], slow["v1n"] = 0.63 + late / 2, 0.63 - late / 2
    figures = int1_settle_post.measure(slow)
    assert figures["tau_ns"] == pytest.approx(3 * TAU * 1e9, rel=1e-3)
    expected = 1e9 * (JOIN + 3 * TAU * np.log(AMPLITUDE / (1e-3 * abs(STEP))) - CLK_FALL)
    assert figures["settle_ns"] > (OPENING - CLK_FALL) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, rel=1e-3)


def test_record_without_a_tail_fails():
    with pytest.raises(ValueError):
        int1_settle_post.measure(spice_data.table(CASES / "int1_settle_no_tail.data", int1_settle_post.VECTORS))


def test_missing_transfer_fails():
    record = columns()
    record["phi2d"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError):
        int1_settle_post.measure(record)


def test_main_prints_every_figure(tmp_path):
    shutil.copy(CASES / "int1_settle.data", tmp_path / "int1_settle.data")
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert list(printed) == ["step_mv", "slew_v_per_us", "tau_ns", "window_ns", "residual_ppm", "settle_ns"]
    assert float(printed["tau_ns"]) == pytest.approx(TAU * 1e9, rel=1e-3)


def test_transient_operating_point_fails(tmp_path):
    shutil.copy(CASES / "int1_settle.data", tmp_path / "int1_settle.data")
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


@pytest.mark.parametrize("case", [None, "int1_settle_garbled.data"])
def test_missing_or_garbled_record_fails(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "int1_settle.data")
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_case_files_are_the_records_above():
    assert (CASES / "int1_settle.data").read_text() == case_text()
    assert (CASES / "int1_settle_no_tail.data").read_text() == case_text(tail=False)
    assert (CASES / "int1_settle_garbled.data").read_text() == case_text(garbled=True)


if __name__ == "__main__":
    (CASES / "int1_settle.data").write_text(case_text())
    (CASES / "int1_settle_no_tail.data").write_text(case_text(tail=False))
    (CASES / "int1_settle_garbled.data").write_text(case_text(garbled=True))
