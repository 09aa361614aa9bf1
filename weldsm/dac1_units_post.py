"""DAC1 unit weights and cs1 from the dac1_units bench's currents into the summing nodes and vcm."""

import math
import os
from pathlib import Path

import numpy as np

UNITS = 8
ZERO_CODE = 1
CS1_PLOTS = {"cs1p": 10, "cs1n": 11}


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
    """Charge that the ammeter passes out of its node for one volt on the driven source, in F."""
    name = f"ac{plot}.{source}#branch"
    if name not in currents:
        raise ValueError(f"the record has no {name}")
    return -currents[name].imag / (2 * math.pi * frequency)


def measure(frequency, currents):
    """Each unit's differential weight (sump's charge less sumn's, against code zero) and cs1 on each side."""
    zero_p = charge(frequency, currents, ZERO_CODE, "vmsp")
    zero_n = charge(frequency, currents, ZERO_CODE, "vmsn")
    weights = np.array([(charge(frequency, currents, ZERO_CODE + 1 + unit, "vmsp") - zero_p)
                        - (charge(frequency, currents, ZERO_CODE + 1 + unit, "vmsn") - zero_n)
                        for unit in range(UNITS)])
    if np.any(weights <= 0):
        raise ValueError(f"unit {int(np.argmin(weights))} weighs {weights.min() * 1e15:.4g} fF, "
                         "where code one on a unit must raise sump's charge and lower sumn's")
    cs1 = {side: charge(frequency, currents, plot, "vmcm") for side, plot in CS1_PLOTS.items()}
    if min(cs1.values()) <= 0:
        raise ValueError(f"cs1 reads {cs1['cs1p'] * 1e15:.4g} and {cs1['cs1n'] * 1e15:.4g} fF")
    mean = float(np.mean(weights))
    figures = {
        "weight_mean_ff": mean * 1e15,
        "unit_sigma_pct": 100 * float(np.std(weights)) / mean,
        "cs1p_ff": cs1["cs1p"] * 1e15,
        "cs1n_ff": cs1["cs1n"] * 1e15,
        "cs1_mismatch_pct": 200 * (cs1["cs1p"] - cs1["cs1n"]) / (cs1["cs1p"] + cs1["cs1n"]),
    }
    return weights, figures


def main():
    weights, figures = measure(*read(Path(os.environ["SIGNOFF_DIR"]) / "dac1_units.data"))
    for weight in weights:
        print(f"weight_ff = {weight * 1e15:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
