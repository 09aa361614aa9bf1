"""Quantizer thresholds, hysteresis and currents from the quantizer_thresholds bench's record: the eight
decisions, clock by clock, over a ramp of v2 up and then down through every threshold."""

import os
from pathlib import Path

import numpy as np

from weldsm import spice_data
from weldsm.kit import ROOT

DECK = ROOT / "benches" / "quantizer_thresholds.sp"
RECORD = "quantizer_thresholds.data"
COMPARATORS = 8
LSB = 0.03125
VECTORS = [f"t{k}" for k in range(COMPARATORS)] + ["v2", "iref", "idd"]
LOGIC_LOW = 0.25
LOGIC_HIGH = 0.75


def nominal(comparator):
    return (2 * comparator - 7) * LSB


def clocks(times, parameters):
    """Sample and decision instants of every clock whose decision the record holds."""
    period, tsample, tdecide = parameters["period"], parameters["tsample"], parameters["tdecide"]
    if not 0 < tsample < tdecide < period + tsample:
        raise ValueError(f"the decision at {tdecide:g} s does not follow the sample at {tsample:g} s")
    count = int(np.floor((times[-1] - tdecide) / period + 1e-9)) + 1
    if count < 4:
        raise ValueError(f"the record ends at {times[-1]:g} s, before four decisions")
    start = np.arange(count) * period
    return start + tsample, start + tdecide


def decisions(times, values, at, vdd, name):
    levels = np.interp(at, times, values)
    unsettled = (levels > LOGIC_LOW * vdd) & (levels < LOGIC_HIGH * vdd)
    if np.any(unsettled):
        i = int(np.flatnonzero(unsettled)[0])
        raise ValueError(f"{name} is at {levels[i]:.3g} V at the decision instant {at[i]:.4g} s")
    return levels >= LOGIC_HIGH * vdd


def ramps(levels):
    """Index ranges of the rising ramp and of the falling one, which share the top sample."""
    top = int(np.argmax(levels))
    if top == 0 or top == len(levels) - 1:
        raise ValueError("v2 does not rise and then fall")
    if not np.all(np.diff(levels[:top + 1]) > 0) or not np.all(np.diff(levels[top:]) < 0):
        raise ValueError("v2 is not monotonic on each ramp")
    return slice(0, top + 1), slice(top, len(levels))


def trip(levels, decided, rising):
    """Mid-way between the last sample decided one way and the first decided the other, on a ramp that
    starts on the far side and changes decision exactly once."""
    direction = "rising" if rising else "falling"
    above = decided if rising else ~decided
    if above[0] or not above[-1]:
        raise ValueError(f"the decision does not change on the {direction} ramp "
                         f"between {levels[0] * 1e3:.4g} and {levels[-1] * 1e3:.4g} mV")
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise ValueError(f"the decision changes {len(changes)} times on the {direction} ramp")
    i = changes[0]
    return float(levels[i] + levels[i + 1]) / 2


def mean_current(times, values, start, stop):
    inside = (times > start) & (times < stop)
    at = np.concatenate([[start], times[inside], [stop]])
    return float(np.trapezoid(np.interp(at, times, values), at) / (stop - start))


def measure(columns, parameters, vdd):
    """Figures of one run: thresholds and hysteresis in mV at v2, their worst and rms errors against the
    nominal thresholds, and the ladder and supply currents in uA."""
    times = columns["time"]
    sampled, decided_at = clocks(times, parameters)
    levels = np.interp(sampled, times, columns["v2"])
    rising, falling = ramps(levels)
    thresholds, hysteresis = [], []
    for k in range(COMPARATORS):
        decided = decisions(times, columns[f"t{k}"], decided_at, vdd, f"t{k}")
        try:
            up = trip(levels[rising], decided[rising], rising=True)
            down = trip(levels[falling], decided[falling], rising=False)
        except ValueError as error:
            raise ValueError(f"comparator {k}: {error}") from None
        thresholds.append((up + down) / 2)
        hysteresis.append(up - down)
    thresholds, hysteresis = 1e3 * np.array(thresholds), 1e3 * np.array(hysteresis)
    errors = thresholds - 1e3 * np.array([nominal(k) for k in range(COMPARATORS)])

    period = parameters["period"]
    start, stop = period, np.floor(times[-1] / period) * period
    if stop <= start:
        raise ValueError("the record holds no whole clock after the first")
    figures = {f"threshold{k}_mv": value for k, value in enumerate(thresholds)}
    figures |= {f"hysteresis{k}_mv": value for k, value in enumerate(hysteresis)}
    figures |= {
        "threshold_error_mv": float(np.max(np.abs(errors))),
        "offset_rms_mv": float(np.sqrt(np.mean(errors ** 2))),
        "ladder_current_ua": -1e6 * mean_current(times, columns["iref"], start, stop),
        "supply_ua": -1e6 * mean_current(times, columns["idd"], start, stop),
    }
    return figures


def timing():
    return spice_data.parameters(DECK.read_text())


def check_log(path):
    """A run's log must exist and show a converged operating point."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing, so the operating point can't be checked")
    if spice_data.operating_point_failed(path.read_text(errors="replace")):
        raise ValueError(f"the operating point did not converge and ngspice fell back to a transient one; see {path}")


def read(folder):
    return spice_data.table(Path(folder) / RECORD, VECTORS)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        check_log(folder / "run.log")
        figures = measure(read(folder), timing(), float(os.environ["SIGNOFF_VDD"]))
    except ValueError as error:
        raise SystemExit(str(error)) from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
