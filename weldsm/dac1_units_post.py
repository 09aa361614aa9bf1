"""DAC1 unit weights, cs1 and the summing-node capacitances from the dac1_units bench's ammeter currents."""

import math
import os
from pathlib import Path

import numpy as np

from weldsm import spice_data

UNITS = 8
ZERO_CODE = 1
SUM_PHI2 = 10
SUM_PHI1 = 11
FB_DRIVEN = 12
CS1_PLOTS = {"cs1p": 13, "cs1n": 14}


def read(path):
    """The frequency and {vector: complex value} of a one-point wrdata table written with wr_singlescale and
    wr_vecnames, where a complex vector takes two columns under the same name."""
    try:
        lines = [line.split() for line in Path(path).read_text().split("\n")
                 if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise ValueError(f"{path} can't be read: {error}") from None
    if len(lines) != 2:
        raise ValueError(f"{path} has {len(lines)} lines, not a header and one point")
    names, words = lines
    if names[0] != "frequency" or len(names) != len(words) or len(names) % 2 != 1:
        raise ValueError(f"{path}: the header {names[:3]}... does not match its {len(words)} values")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values) or values[0] <= 0:
        raise ValueError(f"{path} holds a value that is not finite, or no frequency")
    currents = {}
    for index in range(1, len(names), 2):
        name = names[index].lower()
        if names[index + 1].lower() != name or name in currents:
            raise ValueError(f"{path}: {names[index]} is not one complex vector")
        currents[name] = complex(values[index], values[index + 1])
    return values[0], currents


def charge(frequency, currents, plot, source):
    """Charge that flows from the ammeter's node into the ammeter for one volt of drive, in F. The bench puts
    each ammeter's plus end on the node that it holds."""
    name = f"ac{plot}.{source}#branch"
    if name not in currents:
        raise ValueError(f"the record has no {name}")
    return currents[name].imag / (2 * math.pi * frequency)


def differential(frequency, currents, plot):
    """Charge into sump less charge into sumn."""
    return charge(frequency, currents, plot, "vmsp") - charge(frequency, currents, plot, "vmsn")


def measure(frequency, currents):
    """Unit weights against the all-zero code and the figures of the bench, in F and %."""
    zero = differential(frequency, currents, ZERO_CODE)
    weights = np.array([differential(frequency, currents, ZERO_CODE + 1 + unit) - zero for unit in range(UNITS)])
    # One unit may weigh nothing or less, and is then a figure. A whole dac that moves the wrong way is a
    # record with its summing nodes crossed.
    if not np.sum(weights) > 0:
        raise ValueError(f"the eight units weigh {np.sum(weights) * 1e15:.4g} fF together, "
                         "where raising the code must raise sump's charge and lower sumn's")

    # driving sump up and sumn down by half a volt each draws the charge of one side's capacitance
    cint1 = differential(frequency, currents, FB_DRIVEN)
    phi1 = -differential(frequency, currents, SUM_PHI1)
    phi2 = -differential(frequency, currents, SUM_PHI2)
    capacitances = {"cint1": cint1, "sum": phi1 - cint1, "switched": phi2 - phi1}
    for name, value in capacitances.items():
        if value <= 0:
            raise ValueError(f"{name} reads {value * 1e15:.4g} fF, where it must be positive")

    cs1 = {side: charge(frequency, currents, plot, "vmcm") for side, plot in CS1_PLOTS.items()}
    if min(cs1.values()) <= 0:
        raise ValueError(f"cs1 reads {cs1['cs1p'] * 1e15:.4g} and {cs1['cs1n'] * 1e15:.4g} fF")

    mean = float(np.mean(weights))
    figures = {f"weight{unit}_ff": float(weight) * 1e15 for unit, weight in enumerate(weights)}
    figures.update({
        "zero_code_ff": zero * 1e15,
        "weight_mean_ff": mean * 1e15,
        "unit_sigma_pct": 100 * float(np.std(weights)) / mean,
        "cs1p_ff": cs1["cs1p"] * 1e15,
        "cs1n_ff": cs1["cs1n"] * 1e15,
        "cs1_mismatch_pct": 200 * (cs1["cs1p"] - cs1["cs1n"]) / (cs1["cs1p"] + cs1["cs1n"]),
        "cint1_ff": cint1 * 1e15,
        "sum_ff": capacitances["sum"] * 1e15,
        "switched_ff": capacitances["switched"] * 1e15,
    })
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spice_data.check_operating_point(folder)
    figures = measure(*read(folder / "dac1_units.data"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
