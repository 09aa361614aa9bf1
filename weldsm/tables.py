"""gm/ID, switch and inverter delay tables of sg13_lv devices, from ngspice."""

import argparse
import csv
import math
import os
import re
import subprocess
from pathlib import Path

from weldsm import kit

LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0)
WIDTH_UM = 10.0
VDS = 0.4
GM_ID_POINTS = (6, 8, 10, 12, 15, 18, 20)
FANOUTS = (1, 2, 4, 8)


def device_deck(device, length_um, corner, data):
    # pmos is swept with source at vdd so that every figure reads as for an nmos
    sign = -1 if device == "pmos" else 1
    source = f"{corner.vdd}" if sign < 0 else "0"
    drain = f"{corner.vdd - VDS}" if sign < 0 else f"{VDS}"
    name = f"@n.xm.nsg13_lv_{device}"
    quantities = ("ids", "gm", "gds", "cgg", "vth", "vdss")
    return "\n".join([
        f"* sg13_lv_{device} L={length_um}u at {corner.name}",
        *kit.model_lines(corner),
        f".temp {corner.temp}",
        f"vs s 0 {source}",
        f"vd d 0 {drain}",
        "vg g 0 0",
        f"xm d g s s sg13_lv_{device} w={WIDTH_UM}u l={length_um}u",
        ".control",
        "save " + " ".join(f"{name}[{quantity}]" for quantity in quantities),
        f"dc vg {source} {corner.vdd - float(source) if sign < 0 else corner.vdd} {sign * 0.005}",
        f"wrdata {data} " + " ".join(f"{name}[{quantity}]" for quantity in quantities),
        ".endc",
        ".end",
    ])


def switch_deck(corner, data):
    # on-resistance of 1 um devices at L = 0.13 um with the gate at the rail
    return "\n".join([
        f"* switch resistance at {corner.name}",
        *kit.model_lines(corner),
        f".temp {corner.temp}",
        f"vdd vdd 0 {corner.vdd}",
        "vin a 0 0",
        "vn an a 0",
        "vp ap a 0",
        "xn an vdd bn 0 sg13_lv_nmos w=1u l=0.13u",
        "xp ap 0 bp vdd sg13_lv_pmos w=1u l=0.13u",
        "vbn bn b 0",
        "vbp bp b 0",
        "vb b 0 0",
        ".control",
        f"let step = {corner.vdd} / 48",
        "let vin = 0",
        "let points = 0",
        f"while vin le {corner.vdd + 1e-9}",
        "  alter vin dc = vin",
        "  alter vb dc = vin + 0.01",
        "  op",
        f"  echo $&vin $&i(vn) $&i(vp) >> {data}",
        "  let vin = vin + step",
        "end",
        ".endc",
        ".end",
    ])


def inverter_deck(corner, fanout, data):
    # a chain of 1 um / 2 um inverters, measured on the fourth stage loaded by fanout copies
    stages = [f"x{n}n s{n + 1} s{n} 0 0 sg13_lv_nmos w=1u l=0.13u\nx{n}p s{n + 1} s{n} vdd vdd sg13_lv_pmos w=2u l=0.13u" for n in range(1, 6)]
    loads = [f"xl{k}n o{k} s5 0 0 sg13_lv_nmos w=1u l=0.13u\nxl{k}p o{k} s5 vdd vdd sg13_lv_pmos w=2u l=0.13u" for k in range(fanout - 1)]
    half = corner.vdd / 2
    return "\n".join([
        f"* inverter delay fanout {fanout} at {corner.name}",
        *kit.model_lines(corner),
        f".temp {corner.temp}",
        f"vdd vdd 0 {corner.vdd}",
        f"vin s1 0 pulse(0 {corner.vdd} 0.2n 50p 50p 2n 4n)",
        *stages,
        *loads,
        ".control",
        "tran 2p 6n",
        f"meas tran fall trig v(s4) val={half} rise=1 targ v(s5) val={half} fall=1",
        f"meas tran rise trig v(s4) val={half} fall=1 targ v(s5) val={half} rise=1",
        f"echo {fanout} $&fall $&rise > {data}",
        ".endc",
        ".end",
    ])


def run(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=kit.environment())
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|.*Timestep too small|.*failed)", log):
        raise RuntimeError(f"ngspice failed on {deck}: see {folder / name}.log")


def numbers(path):
    rows = []
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            rows.append([float(word) for word in line.split()])
    if not rows:
        raise RuntimeError(f"{path} holds no data")
    return rows


def device_rows(raw, device, length_um, corner):
    # wrdata repeats the sweep before each vector: keep one sweep column and the values
    rows = []
    for values in numbers(raw):
        vgs = abs(values[0] - (corner.vdd if device == "pmos" else 0))
        ids, gm, gds, cgg, vth, vdsat = (abs(value) for value in values[1::2])
        if ids <= 0 or gm <= 0:
            continue
        rows.append({
            "device": device, "corner": corner.name, "l_um": length_um, "vgs": round(vgs, 4),
            "id_per_um": ids / WIDTH_UM, "gm_id": gm / ids, "gm_gds": gm / gds if gds > 0 else math.inf,
            "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else 0.0, "vth": vth, "vdsat": vdsat,
        })
    return rows


def at_gm_id(rows, target):
    """The row at the target gm/ID on the inversion side, interpolated in vgs.

    The search runs down from the highest vgs, because leakage makes gm/ID ragged near vgs = 0."""
    ordered = sorted(rows, key=lambda row: row["vgs"], reverse=True)
    for high, low in zip(ordered, ordered[1:]):
        if high["gm_id"] <= target <= low["gm_id"]:
            share = (target - high["gm_id"]) / (low["gm_id"] - high["gm_id"]) if low["gm_id"] != high["gm_id"] else 0
            return {key: high[key] + share * (low[key] - high[key]) if isinstance(high[key], float) else high[key] for key in high}
        if low["gm_id"] < high["gm_id"]:
            break
    return None


def write_csv(path, rows):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def summary(device_table, switches, inverters):
    lines = ["# sg13_lv sizing tables", "",
             f"Generated by weldsm/tables.py (make tables): W = {WIDTH_UM} um, |VDS| = {VDS} V, VSB = 0.", ""]
    for corner in sorted({row["corner"] for row in device_table}, key=kit.CORNER_ORDER.index):
        for device in ("nmos", "pmos"):
            lines += [f"## {device} at {corner}", "",
                      "| L um | gm/ID | ID/W uA/um | VGS V | gm/gds | fT GHz | VDSsat V |", "|---|---|---|---|---|---|---|"]
            for length in LENGTHS_UM:
                rows = [row for row in device_table if row["device"] == device and row["corner"] == corner and row["l_um"] == length]
                for target in GM_ID_POINTS:
                    if point := at_gm_id(rows, target):
                        lines.append(f"| {length} | {target} | {point['id_per_um'] * 1e6:.3g} | {point['vgs']:.3f} | "
                                     f"{point['gm_gds']:.3g} | {point['ft_hz'] / 1e9:.3g} | {point['vdsat']:.3f} |")
            lines.append("")
    lines += ["## switches, W = 1 um, L = 0.13 um, gate at the rail", "", "| corner | Vin V | Rn kOhm | Rp kOhm | Rtg kOhm |", "|---|---|---|---|---|"]
    for row in switches:
        if row["index"] % 6 == 0:
            lines.append(f"| {row['corner']} | {row['vin']:.3f} | {row['rn_kohm']:.3g} | {row['rp_kohm']:.3g} | {row['rtg_kohm']:.3g} |")
    lines += ["", "## inverter 1 um / 2 um, L = 0.13 um", "", "| corner | fanout | tHL ps | tLH ps |", "|---|---|---|---|"]
    for row in inverters:
        lines.append(f"| {row['corner']} | {row['fanout']} | {row['fall_ps']:.1f} | {row['rise_ps']:.1f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    runs = folder / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    kit.write_spiceinit(runs)

    device_table, switches, inverters = [], [], []
    for corner in kit.CORNERS.values():
        for device in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                name = f"{device}_{length}_{corner.name}"
                raw = runs / f"{name}.data"
                raw.unlink(missing_ok=True)
                run(device_deck(device, length, corner, raw.name), runs, name)
                device_table += device_rows(raw, device, length, corner)

        raw = runs / f"switch_{corner.name}.data"
        raw.unlink(missing_ok=True)
        run(switch_deck(corner, raw.name), runs, f"switch_{corner.name}")
        for index, (vin, current_n, current_p) in enumerate(numbers(raw)):
            # 10 mV across each device
            rn = 0.01 / abs(current_n) if current_n else math.inf
            rp = 0.01 / abs(current_p) if current_p else math.inf
            switches.append({"corner": corner.name, "index": index, "vin": vin, "rn_kohm": rn / 1e3, "rp_kohm": rp / 1e3,
                             "rtg_kohm": 1 / (1 / rn + 1 / rp) / 1e3})

        for fanout in FANOUTS:
            raw = runs / f"inverter_{fanout}_{corner.name}.data"
            raw.unlink(missing_ok=True)
            run(inverter_deck(corner, fanout, raw.name), runs, f"inverter_{fanout}_{corner.name}")
            _, fall, rise = numbers(raw)[0]
            inverters.append({"corner": corner.name, "fanout": fanout, "fall_ps": fall * 1e12, "rise_ps": rise * 1e12})

    write_csv(folder / "devices.csv", device_table)
    write_csv(folder / "switches.csv", switches)
    write_csv(folder / "inverters.csv", inverters)
    (folder / "tables.md").write_text(summary(device_table, switches, inverters))
    print(f"tables written to {folder}")


if __name__ == "__main__":
    main()
