"""Each comparator's own mean and spread of its threshold over the mismatch samples of quantizer_thresholds, read
from the post logs of signoff sim runs (make comparator-spread)."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from weldsm import quantizer_post

BENCH = "quantizer_thresholds"
LINE = re.compile(r"(\w+) = (\S+)")


def figures(path):
    try:
        lines = Path(path).read_text().strip().split("\n")
    except OSError as error:
        raise ValueError(f"{path} can't be read: {error}") from None
    found = {}
    for line in lines:
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{path}: {line!r} is not a figure")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise ValueError(f"{path}: {line!r} is not a number") from None
    return found


def thresholds(folder, corner, samples):
    """Thresholds in mV of every sample of one corner's run, a row a sample."""
    rows = []
    for sample in range(1, samples + 1):
        path = Path(folder) / "spec" / BENCH / f"{corner}_sample_{sample}" / "post.log"
        found = figures(path)
        names = [f"threshold{k}_mv" for k in range(quantizer_post.COMPARATORS)]
        missing = [name for name in names if name not in found]
        if missing:
            raise ValueError(f"{path} has no {missing[0]}")
        rows.append([found[name] for name in names])
    extra = Path(folder) / "spec" / BENCH / f"{corner}_sample_{samples + 1}"
    if extra.exists():
        raise ValueError(f"{extra} exists, so the run holds more than {samples} samples")
    return np.array(rows)


def spread(values):
    """Mean and sample standard deviation of each column."""
    if len(values) < 2:
        raise ValueError("a spread needs two samples or more")
    return values.mean(axis=0), values.std(axis=0, ddof=1)


def main():
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("folder", type=Path, help="folder holding one signoff sim output folder a corner")
    options.add_argument("--samples", type=int, required=True)
    options.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    arguments = options.parse_args()
    print("corner comparator nominal_mv mean_mv mean_error_mv sigma_mv")
    try:
        for corner in arguments.corners:
            mean, sigma = spread(thresholds(arguments.folder / corner, corner, arguments.samples))
            for k in range(quantizer_post.COMPARATORS):
                nominal = 1e3 * quantizer_post.nominal(k)
                print(f"{corner} {k} {nominal:.2f} {mean[k]:.2f} {mean[k] - nominal:.2f} {sigma[k]:.2f}")
    except ValueError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
