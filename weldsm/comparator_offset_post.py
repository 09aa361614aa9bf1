"""Comparator offsets and hysteresis from the comparator_offset bench's record: each comparator's input and
decision, clock by clock, over a ramp up and down about its own threshold."""

import os
from pathlib import Path

import numpy as np

from weldsm import spice_data
from weldsm.kit import ROOT

DECK = ROOT / "benches" / "comparator_offset.sp"
COMPARATORS = 8
LSB = 0.03125
VECTORS = [f"q{k}" for k in range(COMPARATORS)] + [f"input{k}" for k in range(COMPARATORS)]
LOGIC_LOW = 0.25
LOGIC_HIGH = 0.75
JUMP = 4


def threshold(comparator):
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


def sweep(inputs, centre):
    """The run of clocks that ramps about centre: the record is cut where the input jumps, and the piece
    whose middle lies nearest the centre is taken."""
    steps = np.abs(np.diff(inputs))
    cuts = np.flatnonzero(steps > JUMP * np.median(steps)) + 1
    pieces = np.split(np.arange(len(inputs)), cuts)
    middles = [abs((inputs[piece].max() + inputs[piece].min()) / 2 - centre) for piece in pieces]
    return pieces[int(np.argmin(middles))]


def trip(levels, decided, rising):
    """Mid-way between the last input decided one way and the first decided the other, on a monotonic ramp
    that starts on the far side and changes decision exactly once."""
    order = np.diff(levels)
    if not np.all(order > 0 if rising else order < 0):
        raise ValueError(f"the {'rising' if rising else 'falling'} ramp is not monotonic")
    after = decided if rising else ~decided
    changes = np.flatnonzero(after[1:] != after[:-1])
    if after[0] or not after[-1]:
        raise ValueError(f"the decision does not change on the {'rising' if rising else 'falling'} ramp "
                         f"between {levels[0] * 1e3:.4g} and {levels[-1] * 1e3:.4g} mV")
    if len(changes) != 1:
        raise ValueError(f"the decision changes {len(changes)} times on the {'rising' if rising else 'falling'} ramp")
    i = changes[0]
    return float(levels[i] + levels[i + 1]) / 2


def comparator(inputs, decided, centre):
    """Rising and falling trips of one comparator, in V."""
    piece = sweep(inputs, centre)
    levels, piece_decided = inputs[piece], decided[piece]
    top = int(np.argmax(levels))
    if top == 0 or top == len(levels) - 1:
        raise ValueError("the ramp does not rise and then fall")
    rising = trip(levels[:top + 1], piece_decided[:top + 1], rising=True)
    falling = trip(levels[top:], piece_decided[top:], rising=False)
    return rising, falling


def measure(columns, parameters, vdd):
    times = columns["time"]
    sampled, decided_at = clocks(times, parameters)
    offsets, hysteresis = [], []
    for k in range(COMPARATORS):
        inputs = np.interp(sampled, times, columns[f"input{k}"])
        decided = decisions(times, columns[f"q{k}"], decided_at, vdd, f"q{k}")
        try:
            rising, falling = comparator(inputs, decided, threshold(k))
        except ValueError as error:
            raise ValueError(f"comparator {k}: {error}") from None
        offsets.append((rising + falling) / 2 - threshold(k))
        hysteresis.append(rising - falling)
    offsets, hysteresis = 1e3 * np.array(offsets), 1e3 * np.array(hysteresis)
    figures = {f"offset{k}_mv": value for k, value in enumerate(offsets)}
    figures |= {f"hysteresis{k}_mv": value for k, value in enumerate(hysteresis)}
    figures |= {
        "offset_mean_mv": float(np.mean(offsets)),
        "offset_rms_mv": float(np.sqrt(np.mean(offsets ** 2))),
        "hysteresis_mean_mv": float(np.mean(hysteresis)),
        "hysteresis_worst_mv": float(hysteresis[np.argmax(np.abs(hysteresis))]),
    }
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    columns = spice_data.table(folder / "comparator_offset.data", VECTORS)
    figures = measure(columns, spice_data.parameters(DECK.read_text()), float(os.environ["SIGNOFF_VDD"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
