"""Settling figures of the first integrator from the int1_settle bench's record: step, slew rate, the time constant
and residual of the linear tail, the transfer window and the time to settle to 0.1%."""

import os
from pathlib import Path

import numpy as np

from weldsm import spice_data
from weldsm.wakeup_post import crossing

VECTORS = ["v1p", "v1n", "clk", "phi2", "phi2d"]
SPACING = 1e-9
TOLERANCE = 0.2
FLOOR = 2e-5
FIT_SPREAD = 0.2
TAIL_POINTS = 6
BAND = 1e-3


def events(columns):
    """The last CLK fall that a CLK rise follows in the record, and after it the phi2 rise, the phi2d rise (the
    transfer), that CLK rise and the phi2 fall (the phi2 switches open), in s. No phase moves before the CLK
    rise, so the record up to it holds the settling alone."""
    times = columns["time"]
    low = min(np.min(columns[name]) for name in ("clk", "phi2"))
    high = max(np.max(columns[name]) for name in ("clk", "phi2"))
    middle = (low + high) / 2
    above = columns["clk"] > middle
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if not len(falls) or not len(rises) or rises[-1] < falls[0]:
        raise ValueError("the record holds no CLK fall followed by a CLK rise")
    last_fall = times[falls[falls < rises[-1]][-1]]
    clk_fall = crossing(times, columns["clk"], middle, last_fall, rising=False)
    phi2_rise = crossing(times, columns["phi2"], middle, clk_fall, rising=True)
    transfer = crossing(times, columns["phi2d"], middle, clk_fall, rising=True)
    clk_rise = crossing(times, columns["clk"], middle, transfer, rising=True)
    opening = crossing(times, columns["phi2"], middle, transfer, rising=False)
    if not clk_fall < phi2_rise < transfer < clk_rise < opening:
        raise ValueError("the phases of the half period are out of order")
    return clk_fall, phi2_rise, transfer, clk_rise, opening


def linear_tail(times, values, start, stop, direction, scale):
    """Slew rate in the direction of the step, and the fit ln|difference| = a + b t of the linear tail, from the
    successive differences of samples SPACING apart between start and stop. The tail ends where the differences
    stay under FLOOR times scale, and reaches back while the local time constant of each pair of differences is
    within TOLERANCE of that of the last TAIL_POINTS, so an overshoot that the tail recovers from is left out."""
    grid = np.arange(start, stop, SPACING)
    differences = np.diff(np.interp(grid, times, values))
    peak = int(np.argmax(differences * direction))
    slew = differences[peak] * direction / SPACING
    if slew <= 0:
        raise ValueError("the output never moves in the direction of the step")
    loud = np.flatnonzero(np.abs(differences) > FLOOR * scale)
    end = int(loud[-1]) + 1 if len(loud) else 0
    if end - peak <= TAIL_POINTS:
        raise ValueError("the output does not settle within the window and has no linear tail")

    with np.errstate(divide="ignore", invalid="ignore"):
        ratios = differences[1:end] / differences[:end - 1]
        constants = np.where((ratios > 0) & (ratios < 1), -SPACING / np.log(ratios), np.nan)
    last = constants[-TAIL_POINTS:]
    if np.any(np.isnan(last)):
        raise ValueError("the output's last differences before the floor do not decay, so it has no linear tail")
    expected = np.median(last)
    begin = end - 1
    while begin - 1 > peak and abs(constants[begin - 1] / expected - 1) < TOLERANCE:
        begin -= 1
    if end - begin < TAIL_POINTS:
        raise ValueError(f"the linear tail holds {end - begin} differences, under {TAIL_POINTS}")
    tail_times = grid[begin:end]
    logs = np.log(np.abs(differences[begin:end]))
    slope, intercept = np.polyfit(tail_times, logs, 1)
    spread = np.sqrt(np.mean((logs - (intercept + slope * tail_times)) ** 2))
    if slope >= 0 or spread > FIT_SPREAD:
        raise ValueError(f"the tail is not exponential: its log differences scatter by {spread:.3g} about the fit")
    return slew, np.sign(differences[end - 1]), intercept, slope


def measure(columns):
    times = columns["time"]
    output = columns["v1p"] - columns["v1n"]
    clk_fall, phi2_rise, transfer, clk_rise, opening = events(columns)
    start = float(np.interp(phi2_rise, times, output))
    rough = float(np.interp(clk_rise, times, output)) - start
    if rough == 0:
        raise ValueError("the output does not step")
    direction = np.sign(rough)
    slew, sign, intercept, slope = linear_tail(times, output, transfer, clk_rise, direction, abs(rough))

    # the error left at t is the sum of the differences still to come, a geometric series
    ratio = np.exp(slope * SPACING)
    def error(at):
        return sign * np.exp(intercept + slope * at) / (1 - ratio)

    reference = clk_rise - (clk_rise - transfer) % SPACING
    final = float(np.interp(reference, times, output)) + error(reference)
    step = final - start
    band = BAND * abs(step)
    kept = (times >= clk_fall) & (times <= reference)
    outside = np.flatnonzero(np.abs(final - output[kept]) > band)
    if not len(outside):
        raise ValueError("the output never leaves the 0.1% band")
    index = np.flatnonzero(kept)[outside[-1]]
    if times[index + 1] > reference:
        settled = (np.log(band * (1 - ratio)) - intercept) / slope
    else:
        excess = np.abs(final - output[index:index + 2]) - band
        settled = times[index] + excess[0] * (times[index + 1] - times[index]) / (excess[0] - excess[1])
    return {
        "step_mv": step * 1e3,
        "slew_v_per_us": slew * 1e-6,
        "tau_ns": -1e9 / slope,
        "window_ns": (opening - transfer) * 1e9,
        "residual_ppm": 1e6 * error(opening) / step,
        "settle_ns": (settled - clk_fall) * 1e9,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spice_data.check_operating_point(folder)
    figures = measure(spice_data.table(folder / "int1_settle.data", VECTORS))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
