"""The modulator bench: the transistor modulator with its logic, run through signoff's header and netlist."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from weldsm import decimation, spice_data
from weldsm.kit import ROOT

DECK = ROOT / "benches" / "modulator.sp"
BITS = [f"d{k}" for k in range(8)]
VECTORS = BITS + ["rst_int", "idd"]
FULL_SCALE = 0.5
DELAY_CLOCKS = 2


def inline(text, folder):
    """The deck with the project's .include files read in, each from the folder of the file that names it."""
    def read(match):
        path = (folder / match[1]).resolve()
        return inline(path.read_text(), path.parent)

    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", read, text.replace("$ROOT", str(ROOT)))


def compose(deck_text, header, netlist):
    """The deck with signoff's models and cells ahead of its own text."""
    title, _, rest = deck_text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{inline(rest, DECK.parent)}"


def output_levels(columns, times, vdd):
    """Number of DAC bits high at each time, which the code register holds one lclk later."""
    levels = np.zeros(len(times))
    for bit in BITS:
        values = np.interp(times, columns["time"], columns[bit])
        if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
            raise ValueError(f"{bit} is between logic levels at a sampling time")
        levels += values > 0.5 * vdd
    return levels


def measure(columns, parameters, vdd):
    """tracking error in % of full scale, mean supply current in uA while converting, and the records compared."""
    period, stop = parameters["tclk"], parameters["tstop"]
    release = decimation.falling_edge(columns["time"], columns["rst_int"], vdd / 2)
    first = math.floor(release / period)
    if release - first * period > period / 4:
        raise ValueError(f"rst_int fell {release * 1e9:.1f} ns, not just after a clock rise")
    cycles = np.arange(int((stop - (first + 0.75) * period) / period) + 1)
    starts = (first + cycles) * period
    output = (output_levels(columns, starts + 0.75 * period, vdd) - 4) / 4
    sampled = starts - DELAY_CLOCKS * period + 0.5 * period
    ideal = 2 * parameters["amplitude"] * np.sin(2 * np.pi * parameters["fin"] * sampled) / FULL_SCALE
    error = decimation.tracking_error(output, ideal)

    times = np.concatenate([[release], columns["time"][columns["time"] > release]])
    current = -np.trapezoid(np.interp(times, columns["time"], columns["idd"]), times) / (times[-1] - release)
    return {"tracking_error_pct": 100 * error, "idd_ua": current * 1e6, "release_us": release * 1e6}, output, ideal


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck_text = DECK.read_text()
    deck = folder / "modulator.run.sp"
    deck.write_text(compose(deck_text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    (folder / "modulator.data").unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    (folder / "modulator.log").write_text(log)
    problems = spice_data.errors(log) + [f"exit code {done.returncode}"] * bool(done.returncode)
    if problems:
        sys.exit(f"ngspice failed on the modulator: {problems[0]}; see {folder}/modulator.log")

    # the kit's wrappers compute junction areas only where the schematic leaves them unset
    areas = spice_data.junction_areas(log)
    if not areas:
        sys.exit(f"the modulator log lists no MOS device; see {folder}/modulator.log")
    if bare := [device for device, source, drain in areas if min(source, drain) <= 0]:
        sys.exit(f"{len(bare)} MOS devices have no junction area, {bare[0]} first; see {folder}/modulator.log")

    columns = spice_data.table(folder / "modulator.data", VECTORS)
    figures, output, ideal = measure(columns, spice_data.parameters(deck_text), vdd)
    np.savetxt(folder / "modulator.levels", np.column_stack([output, ideal]), header="output ideal (full scale units)")
    print(f"mos_devices = {len(areas)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"time_points = {len(columns['time'])}")
    print(f"cpu_s = {cpu_s:.6g}")


if __name__ == "__main__":
    main()
