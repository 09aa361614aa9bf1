"""Wake-up figures from the wakeup bench's record: ready time, settled bias, fast-start share, output common modes
and the logic reset's margins."""

import os
from pathlib import Path

import numpy as np

from weldsm import decimation, spice_data
from weldsm.kit import ROOT

DECK = ROOT / "benches" / "wakeup.sp"
VECTORS = ["v1p", "v1n", "v2p", "v2n", "vcmo", "ibias1", "ibias2", "faststart", "vddsw", "lrst", "lclk"]
CM_BAND = 0.020
BIAS_BAND = 0.05
SETTLED_WINDOW = 2e-6
GUARD = 2e-9
SUPPLY_GOOD = 0.9


def phase_ends(period, start, stop):
    """Instants just before each clock edge, where the next stage takes the integrator outputs."""
    edges = np.arange(np.ceil(start / (period / 2)), np.floor(stop / (period / 2)) + 1) * period / 2
    return edges[(edges - GUARD > start) & (edges <= stop)] - GUARD


def crossing(times, values, level, after, rising):
    """Time of the first crossing of level in the given direction after the instant after, interpolated."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    above = values > level
    edges = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    found = np.flatnonzero(edges & (times[1:] > after))
    if not len(found):
        raise ValueError(f"the record never {'rises' if rising else 'falls'} through {level:g} after {after:g} s")
    i = found[0]
    return float(times[i] + (level - values[i]) * (times[i + 1] - times[i]) / (values[i + 1] - values[i]))


def reset_margins(columns, release, vdd):
    """Supply up (vddsw at 90% of vdd) to the fall of lrst, and that fall to the first lclk rise, in s."""
    times = columns["time"]
    if np.interp(release, times, columns["lrst"]) < vdd / 2:
        raise ValueError("lrst is low when power-down is released")
    supply_up = crossing(times, columns["vddsw"], SUPPLY_GOOD * vdd, release, rising=True)
    reset_end = crossing(times, columns["lrst"], vdd / 2, release, rising=False)
    first_clock = crossing(times, columns["lclk"], vdd / 2, release, rising=True)
    return reset_end - supply_up, first_clock - reset_end


def settled(times, values, stop):
    window = times >= stop - SETTLED_WINDOW
    if window.sum() < 2:
        raise ValueError("the record is too short for a settled value")
    return float(np.mean(values[window]))


def measure(columns, parameters, vdd):
    period, stop = parameters["tclk"], parameters["tstop"]
    release = parameters["trelease"] + parameters["tedge"] / 2
    times = phase_ends(period, release, columns["time"][-1])
    if columns["time"][-1] < stop * 0.999:
        raise ValueError(f"the record ends at {columns['time'][-1] * 1e6:.3g} us, before {stop * 1e6:.3g} us")
    sample = {name: np.interp(times, columns["time"], columns[name]) for name in VECTORS}
    watched = {
        "cm1": ((sample["v1p"] + sample["v1n"]) / 2, lambda final: CM_BAND),
        "cm2": ((sample["v2p"] + sample["v2n"]) / 2, lambda final: CM_BAND),
        "ibias1": (np.abs(sample["ibias1"]), lambda final: BIAS_BAND * final),
        "ibias2": (np.abs(sample["ibias2"]), lambda final: BIAS_BAND * final),
    }
    finals, ready = {}, {}
    for name, (values, band) in watched.items():
        finals[name] = settled(times, values, stop)
        if band(finals[name]) <= 0:
            raise ValueError(f"{name} settles at {finals[name]:g}, so it has no band")
        ready[name] = decimation.settled_from(times, values, finals[name], band(finals[name])) - release
    vcmo = settled(times, sample["vcmo"], stop)
    faststart = settled(times, np.abs(sample["faststart"]), stop)
    supply_margin, clock_margin = reset_margins(columns, release, vdd)
    return {
        "ready_us": max(ready.values()) * 1e6,
        "bias_ua": finals["ibias1"] * 1e6,
        "faststart_pct": 100 * faststart / finals["ibias1"],
        "cm_offset_mv": 1e3 * max(abs(finals["cm1"] - vcmo), abs(finals["cm2"] - vcmo)),
        "supply_margin_ns": supply_margin * 1e9,
        "clock_margin_ns": clock_margin * 1e9,
    }, ready


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing, so the operating point can't be checked")
    if spice_data.operating_point_failed(log.read_text(errors="replace")):
        raise SystemExit(f"the operating point did not converge and ngspice fell back to a transient one; see {log}")
    columns = spice_data.table(folder / "wakeup.data", VECTORS)
    figures, ready = measure(columns, spice_data.parameters(DECK.read_text()), float(os.environ["SIGNOFF_VDD"]))
    for name, value in ready.items():
        print(f"ready_{name}_us = {value * 1e6:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
