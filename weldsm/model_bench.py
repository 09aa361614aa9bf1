"""The model bench: block benches of the modulator at signoff's corner and sample, then the behavioural model
on their figures, with the -3 dBFS sine that SNDR and SFDR are stated for."""

import dataclasses
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from weldsm import dac1_units_post, int1_settle_post, model, quantizer_post, spectrum, spice_data
from weldsm.kit import ROOT

BENCHES = ROOT / "benches"
LENGTH = 65536
SETTLE = 1024
SIGNAL_BIN = 101
BAND_BIN = LENGTH * model.BAND_HZ / model.CLOCK_HZ
AMPLITUDE_DBFS = -3.0
NICE = 10
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


@dataclasses.dataclass(frozen=True)
class Block:
    deck: str
    figures: tuple
    parameters: dict = dataclasses.field(default_factory=dict)


# the figures that each block bench must print, or its post script give
BLOCKS = {
    "ota1_loop": Block("ota1_loop.sp", ("dm_ugf_mhz", "dc_gain_db")),
    "ota1_swing": Block("ota1_swing.sp", ("dc_gain_neg_db", "dc_gain_mid_db", "dc_gain_pos_db",
                                          "held_neg_mv", "held_mid_mv", "held_pos_mv")),
    "ota2_swing": Block("ota2_swing.sp", ("dc_gain_neg_db", "dc_gain_mid_db", "dc_gain_pos_db", "outp_neg_v", "outn_neg_v",
                                          "outp_mid_v", "outn_mid_v", "outp_pos_v", "outn_pos_v")),
    "ota1_noise": Block("ota1_noise.sp", ("inoise_uv", "white_nv")),
    # one clock from the reset in phi1, at under half the row bench's cost
    "int1_settle": Block("int1_settle.sp", ("step_mv", "slew_v_per_us", "tau_ns", "window_ns", "residual_ppm"),
                         {"clocks": "1"}),
    "dac1_units": Block("dac1_units.sp", tuple(f"weight{k}_ff" for k in range(model.UNITS))
                        + ("zero_code_ff", "cs1p_ff", "cs1n_ff", "cint1_ff", "sum_ff", "switched_ff")),
    # A 20 mV ramp step resolves each threshold to 5 mV in a quarter of the row bench's clocks. The model's
    # SNDR moves by under 1 dB with 16 mV of random threshold spread, so the coarser step is enough here.
    "quantizer_thresholds": Block("quantizer_thresholds.sp", tuple(f"threshold{k}_mv" for k in range(model.UNITS)),
                                  {"step": "20m", "clocks": "25"}),
}

# post scripts of the decks, on each block's own folder and deck
POSTS = {
    "dac1_units": lambda folder, deck_text, vdd: dac1_units_post.measure(*dac1_units_post.read(folder / "dac1_units.data")),
    "int1_settle": lambda folder, deck_text, vdd: int1_settle_post.measure(
        spice_data.table(folder / "int1_settle.data", int1_settle_post.VECTORS)),
    "quantizer_thresholds": lambda folder, deck_text, vdd: quantizer_post.measure(
        quantizer_post.read(folder), spice_data.parameters(deck_text), vdd),
}


def subcircuits(netlist_text):
    """{name: body} of every subcircuit of a netlist, by lower-case name."""
    found = {}
    for name, body in re.findall(r"(?ims)^\s*\.subckt\s+(\S+)[^\n]*\n(.*?)^\s*\.ends", netlist_text):
        found[name.lower()] = body.lower()
    return found


def flatten_references(text, cells):
    """Inner nets of a drawn cell by their extracted names: Magic flattens xdut.xota.ctl to xdut.xota_ctl."""
    instances = {}
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1].lower() in cells:
            instances[words[0].lower()] = cells[words[-1].lower()]

    def rename(match):
        body = instances.get(match[1].lower())
        path = match[2].lower().split(".")
        if body is None or len(path) < 2 or re.search(rf"(?m)^\s*{re.escape(path[0])}\s", body):
            return match[0]
        flat = "_".join(path)
        if not re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", body):
            raise ValueError(f"{match[0]} names no net of the netlist's {match[1]}")
        return f"{match[1]}.{flat}"

    return re.sub(r"\b(x\w+)\.([\w.]+)", rename, text, flags=re.I)


def with_parameters(deck_text, values):
    """The deck with each named .param line set to its value; each must be set exactly once."""
    for name, value in values.items():
        deck_text, count = re.subn(rf"(?im)^(\.param\s+{re.escape(name)}\s*=\s*)\S+\s*$",
                                   lambda match: f"{match[1]}{value}", deck_text)
        if count != 1:
            raise ValueError(f"the deck sets {name} {count} times on a .param line of its own, not once")
    return deck_text


def compose(deck_text, header, netlist_text, netlist_path):
    """The deck with signoff's models and cells ahead of its own text, its own copies of those cells dropped and
    its inner nets named as in the netlist."""
    cells = subcircuits(netlist_text)
    title, _, rest = deck_text.partition("\n")

    def include(match):
        if Path(match[1]).stem.lower() in cells:
            return ""
        raise ValueError(f"the deck includes {match[1]}, which is not a cell of the netlist")

    rest = re.sub(r"(?im)^\.include\s+(\S+)\s*$", include, rest)
    return f"{title}\n.include {header}\n.include {netlist_path}\n{flatten_references(rest, cells)}"


def read_figures(text, names, where):
    """The named figures of a log; each must be printed once as a number."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise ValueError(f"{where} prints {name} twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"{where} prints {name} = {value}, which is not a number") from None
            if not np.isfinite(found[name]):
                raise ValueError(f"{where} prints {name} = {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{where} does not print {', '.join(missing)}")
    return found


def lower_priority():
    """The block benches give way to the whole-circuit runs, which start beside them and take longer."""
    os.nice(NICE)


def run_blocks(folder, header, netlist):
    """Every block bench as its own ngspice process, all at once, one thread each. Returns each block's log
    text and CPU seconds."""
    netlist_text = Path(netlist).read_text()
    started = {}
    for name, block in BLOCKS.items():
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        deck_text = with_parameters((BENCHES / block.deck).read_text(), block.parameters)
        (place / "run.sp").write_text(compose(deck_text, header, netlist_text, netlist))
        log = open(place / "run.log", "w")
        started[name] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                                          preexec_fn=lower_priority), log)

    results = {}
    waiting = {process.pid: name for name, (process, _) in started.items()}
    while waiting:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in waiting:
            continue
        name = waiting.pop(pid)
        process, log = started[name]
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        results[name] = (process.returncode, usage.ru_utime + usage.ru_stime)
    return results


def check_log(name, text, returncode, folder):
    problems = spice_data.errors(text) + [f"exit code {returncode}"] * bool(returncode)
    if problems:
        raise RuntimeError(f"ngspice failed on block bench {name}: {problems[0]}; see {folder}/run.log")
    if spice_data.operating_point_failed(text):
        raise RuntimeError(f"block bench {name} did not converge in an operating point; see {folder}/run.log")


def measure_blocks(folder, header, netlist, vdd):
    """The figures of every block bench, by block, and the CPU seconds of each."""
    results = run_blocks(folder, header, netlist)
    figures, cpu = {}, {}
    for name, block in BLOCKS.items():
        place = folder / name
        returncode, cpu[name] = results[name]
        text = (place / "run.log").read_text()
        check_log(name, text, returncode, place)
        if name in POSTS:
            found = POSTS[name](place, with_parameters((BENCHES / block.deck).read_text(), block.parameters), vdd)
            missing = [figure for figure in block.figures if figure not in found]
            if missing:
                raise ValueError(f"the post script of {name} gives no {', '.join(missing)}")
            figures[name] = {figure: float(found[figure]) for figure in block.figures}
        else:
            figures[name] = read_figures(text, block.figures, f"block bench {name}")
    return figures, cpu


def parameters(figures, temperature_c):
    """The model's parameters from the block benches' figures."""
    sides = ("neg", "mid", "pos")
    ota1, ota2 = figures["ota1_swing"], figures["ota2_swing"]
    dac = figures["dac1_units"]
    settle = figures["int1_settle"]
    noise = figures["ota1_noise"]
    return model.Parameters(
        temperature_c=temperature_c,
        cs1=(dac["cs1p_ff"] + dac["cs1n_ff"]) / 2 * 1e-15,
        cint1=dac["cint1_ff"] * 1e-15,
        switched1=dac["switched_ff"] * 1e-15,
        summing1=dac["sum_ff"] * 1e-15,
        dac1_zero=dac["zero_code_ff"] * 1e-15,
        dac1_weights=tuple(dac[f"weight{k}_ff"] * 1e-15 for k in range(model.UNITS)),
        ota1_gain_db=tuple(ota1[f"dc_gain_{side}_db"] for side in sides),
        ota1_outputs=tuple(ota1[f"held_{side}_mv"] * 1e-3 for side in sides),
        ota2_gain_db=tuple(ota2[f"dc_gain_{side}_db"] for side in sides),
        ota2_outputs=tuple(ota2[f"outp_{side}_v"] - ota2[f"outn_{side}_v"] for side in sides),
        ota1_inband_v2=(noise["inoise_uv"] * 1e-6) ** 2,
        ota1_white_v2_hz=(noise["white_nv"] * 1e-9) ** 2,
        ota1_crossover_hz=figures["ota1_loop"]["dm_ugf_mhz"] * 1e6,
        slew_v_s=settle["slew_v_per_us"] * 1e6,
        tau_s=settle["tau_ns"] * 1e-9,
        window_s=settle["window_ns"] * 1e-9,
        thresholds=tuple(figures["quantizer_thresholds"][f"threshold{k}_mv"] * 1e-3 for k in range(model.UNITS)),
    )


def convert(parameters, seed, dem=True):
    """SNDR and SFDR of the -3 dBFS test tone with every term of the model."""
    x = model.sine(10 ** (AMPLITUDE_DBFS / 20), SIGNAL_BIN, LENGTH, SETTLE)
    record = model.Modulator(parameters, model.Terms(), dem=dem, seed=seed).run(x)
    return spectrum.measure(model.output(record)[SETTLE:], SIGNAL_BIN, int(BAND_BIN)), record


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    # the nominal run has no sample number; its noise takes seed 0
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        figures, cpu = measure_blocks(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
        values = parameters(figures, temperature)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"model bench: {error}")

    started = time.process_time()
    active, record = convert(values, seed, dem=True)
    inactive, _ = convert(values, seed, dem=False)
    model_cpu = time.process_time() - started

    noise = model.inband_noise(values)
    printed = {
        "sndr_db": active["sndr_db"],
        "sfdr_db": active["sfdr_db"],
        "signal_dbfs": active["signal_db"],
        "spur_bin": active["spur_bin"],
        "sndr_dem_off_db": inactive["sndr_db"],
        "sfdr_dem_off_db": inactive["sfdr_db"],
        "ktc1_inband_uv": np.sqrt(noise["ktc1_v2"]) * 1e6,
        "ota1_inband_uv": np.sqrt(noise["ota1_v2"]) * 1e6,
        "ota1_noise_gain": model.noise_gain(values),
        "v1_peak_v": float(np.max(np.abs(record.v1))),
        "v2_peak_v": float(np.max(np.abs(record.v2))),
        "dac1_unit_spread_pct": 100 * float(np.std(values.dac1_weights) / np.mean(values.dac1_weights)),
        "threshold_rms_mv": 1e3 * float(np.sqrt(np.mean((np.array(values.thresholds) - model.NOMINAL_THRESHOLDS) ** 2))),
        "model_cpu_s": model_cpu,
    }
    printed |= {f"{name}_cpu_s": seconds for name, seconds in cpu.items()}
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
