"""Reading what ngspice writes: .param values of a deck, wrdata tables and errors in a log."""

import re
from pathlib import Path

import numpy as np

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|"
                    r"^.*(could not find|unknown subckt|unable to open|cannot open|failed to load).*")


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def parameters(deck_text):
    """The plain numbers given by .param lines; expressions are left out."""
    found = {}
    for line in deck_text.split("\n"):
        if re.match(r"(?i)\s*\.param\s", line):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)", line):
                try:
                    found[name.lower()] = number(value)
                except ValueError:
                    pass
    return found


def table(path, names):
    """A wrdata file of the named vectors: {'time': ..., name: ...}. wrdata repeats the time before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path} can't be read as an ngspice table: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise ValueError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * len(names)} columns for {names}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not a number")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        if not np.array_equal(data[:, 2 * index], data[:, 0]):
            raise ValueError(f"{path}: the time column of {name} differs from the first")
        columns[name] = data[:, 2 * index + 1]
    # steps under the printed precision repeat a time, and the last sample at that time is kept
    step = np.diff(columns["time"])
    if np.any(step < 0):
        raise ValueError(f"{path}: time goes back at row {int(np.flatnonzero(step < 0)[0]) + 2}")
    kept = np.append(step > 0, True)
    return {name: values[kept] for name, values in columns.items()}


def errors(log_text):
    return [match.group(0).strip() for match in ERRORS.finditer(log_text)]


def operating_point_failed(log_text):
    """True where every stepping method failed and ngspice fell back to a transient operating point."""
    return bool(re.search(r"(?im)^\s*(warning: )?source stepping failed|^\s*note: transient op started", log_text))


def check_operating_point(folder):
    """Fails unless the run.log in folder shows that every operating point converged."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing, so the operating point can't be checked")
    if operating_point_failed(log.read_text(errors="replace")):
        raise ValueError(f"an operating point did not converge and ngspice fell back to a transient one; see {log}")


def junction_areas(log_text):
    """[(device, as, ad)] for every MOS column of 'show all : as ad', in the order shown.

    show cuts device names to 20 characters, so names repeat and serve only to point at a device."""
    found = []
    for section in re.findall(r"(?ms)^ *PSP\w*:.*?\n(.*?)(?:^\s*$|\Z)", log_text):
        rows = {}
        for line in section.split("\n"):
            words = line.split()
            if words:
                rows.setdefault(words[0], []).extend(words[1:])
        devices, areas, drains = rows.get("device", []), rows.get("as", []), rows.get("ad", [])
        if not devices or len(areas) != len(devices) or len(drains) != len(devices):
            raise ValueError("a block of 'show' output has devices without both junction areas")
        found += [(device, number(area), number(drain)) for device, area, drain in zip(devices, areas, drains)]
    return found
