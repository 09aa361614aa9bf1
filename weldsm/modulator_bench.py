"""The modulator bench: the transistor modulator with its logic, run through signoff's header and netlist."""

import argparse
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
DC_DECK = ROOT / "benches" / "modulator_dc.sp"
BITS = [f"d{k}" for k in range(8)]
THRESHOLDS = [f"t{k}" for k in range(8)]
VECTORS = BITS + THRESHOLDS + ["rst_int", "idd"]
FULL_SCALE = 0.5
DELAY_CLOCKS = 2
DC_CLOCKS = 48
PRIORITY = -10


def raise_priority():
    """Let ngspice keep a whole core where the system allows it: the sines are CI's longest runs and share the
    machine with the model's samples and the block benches."""
    try:
        os.nice(PRIORITY)
    except OSError:
        pass


def inline(text, folder):
    """The deck with the project's .include files read in, each from the folder of the file that names it."""
    def read(match):
        path = (folder / match[1]).resolve()
        return inline(path.read_text(), path.parent)

    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", read, text.replace("$ROOT", str(ROOT)))


def compose(deck_text, header, netlist, folder=None):
    """The deck with signoff's models and cells ahead of its own text."""
    title, _, rest = deck_text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{inline(rest, folder or DECK.parent)}"


def output_levels(columns, times, vdd, bits=BITS):
    """Number of bits high at each time; for the DAC bits, the level that the code register holds one lclk later."""
    levels = np.zeros(len(times))
    for bit in bits:
        values = np.interp(times, columns["time"], columns[bit])
        if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
            raise ValueError(f"{bit} is between logic levels at a sampling time")
        levels += values > 0.5 * vdd
    return levels


def clock_starts(columns, period, stop, vdd):
    """Instants of the clock rises from the fall of rst_int to the end of the record."""
    release = decimation.falling_edge(columns["time"], columns["rst_int"], vdd / 2)
    first = math.floor(release / period)
    if release - first * period > period / 4:
        raise ValueError(f"rst_int fell {release * 1e9:.1f} ns, not just after a clock rise")
    cycles = np.arange(int((stop - (first + 0.75) * period) / period) + 1)
    return release, (first + cycles) * period


def conservation_misses(columns, times, vdd):
    """Clocks in which the encoder's output has a different number of units high than the quantizer's."""
    return int(np.count_nonzero(output_levels(columns, times, vdd) != output_levels(columns, times, vdd, THRESHOLDS)))


def measure(columns, parameters, vdd):
    """tracking error in % of full scale, mean supply current in uA while converting, and the records compared."""
    period, stop = parameters["tclk"], parameters["tstop"]
    release, starts = clock_starts(columns, period, stop, vdd)
    output = (output_levels(columns, starts + 0.75 * period, vdd) - 4) / 4
    sampled = starts - DELAY_CLOCKS * period + 0.5 * period
    ideal = 2 * parameters["amplitude"] * np.sin(2 * np.pi * parameters["fin"] * sampled) / FULL_SCALE
    error = decimation.tracking_error(output, ideal)

    times = np.concatenate([[release], columns["time"][columns["time"] > release]])
    current = -np.trapezoid(np.interp(times, columns["time"], columns["idd"]), times) / (times[-1] - release)
    figures = {
        "tracking_error_pct": 100 * error,
        "idd_ua": current * 1e6,
        "release_us": release * 1e6,
        "conservation_misses": conservation_misses(columns, starts + 0.75 * period, vdd),
    }
    return figures, output, ideal


def measure_dc(columns, parameters, vdd):
    """Error of the decimated mean against a dc input, both in full scale, over the first DC_CLOCKS after release.

    Every decimated output whose filter lies wholly within those clocks counts."""
    period, stop = parameters["tclk"], parameters["tstop"]
    _, starts = clock_starts(columns, period, stop, vdd)
    if len(starts) < DC_CLOCKS:
        raise ValueError(f"the record holds {len(starts)} clocks after release, not {DC_CLOCKS}")
    times = starts[:DC_CLOCKS] + 0.75 * period
    output = (output_levels(columns, times, vdd) - 4) / 4
    decimated = decimation.sinc3(output)[decimation.PARTIAL:]
    if not len(decimated):
        raise ValueError(f"{DC_CLOCKS} clocks leave no decimated output with a full filter")
    mean = float(np.mean(decimated))
    figures = {
        "dc_mean_fs": mean,
        "dc_error_pct": 100 * abs(mean - parameters["level"]),
        "dc_same_sign_fs": mean * np.sign(parameters["level"]),
        "conservation_misses": conservation_misses(columns, times, vdd),
    }
    return figures, output


def with_level(deck_text, level):
    """The dc deck with its input level set, in full scale."""
    text, count = re.subn(r"(?im)^(\.param\s.*\blevel\s*=\s*)\S+", lambda match: f"{match[1]}{level:g}", deck_text)
    if count != 1:
        raise ValueError(f"the dc deck sets level {count} times, not once")
    return text


def main():
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--dc", type=float, help="convert this dc level (full scale) in place of the sine")
    options.add_argument("--deck", type=Path, help="another deck of the same form, for time-step trials")
    arguments = options.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dc = arguments.dc is not None
    source = arguments.deck or (DC_DECK if dc else DECK)
    deck_text = with_level(source.read_text(), arguments.dc) if dc else source.read_text()
    deck = folder / "modulator.run.sp"
    deck.write_text(compose(deck_text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], source.resolve().parent))
    (folder / "modulator.data").unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          preexec_fn=raise_priority)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    (folder / "modulator.log").write_text(log)
    problems = spice_data.errors(log) + [f"exit code {done.returncode}"] * bool(done.returncode)
    if problems:
        sys.exit(f"ngspice failed on the modulator: {problems[0]}; see {folder}/modulator.log")
    if spice_data.operating_point_failed(log):
        sys.exit(f"the operating point did not converge and ngspice fell back to a transient one; see {folder}/modulator.log")

    # the kit's wrappers compute junction areas only where the schematic leaves them unset
    areas = spice_data.junction_areas(log)
    if not areas:
        sys.exit(f"the modulator log lists no MOS device; see {folder}/modulator.log")
    if bare := [device for device, source, drain in areas if min(source, drain) <= 0]:
        sys.exit(f"{len(bare)} MOS devices have no junction area, {bare[0]} first; see {folder}/modulator.log")

    columns = spice_data.table(folder / "modulator.data", VECTORS)
    parameters = spice_data.parameters(deck_text)
    if dc:
        figures, output = measure_dc(columns, parameters, vdd)
        np.savetxt(folder / "modulator.levels", output, header="output (full scale units)")
    else:
        figures, output, ideal = measure(columns, parameters, vdd)
        np.savetxt(folder / "modulator.levels", np.column_stack([output, ideal]), header="output ideal (full scale units)")
    clocks = (columns["time"][-1] - columns["time"][0]) / parameters["tclk"]
    print(f"mos_devices = {len(areas)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"time_points = {len(columns['time'])}")
    print(f"points_per_clock = {len(columns['time']) / clocks:.6g}")
    print(f"cpu_s = {cpu_s:.6g}")


if __name__ == "__main__":
    main()
