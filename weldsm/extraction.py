"""The extracted integ1 with each transistor's fingers joined into one device, for simulation."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ["w", "ad", "as", "pd", "ps"]
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


def number(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a value: {text!r}")
    return float(match[1]) * SCALES[match[2]]


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and parameters of a transistor line, or None for another line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "xX" or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"a transistor parameter without a value: {line!r}")
        parameters[key] = value
    for key in SUMMED + ["l"]:
        if key not in parameters:
            raise ValueError(f"a transistor without {key}: {line!r}")
        number(parameters[key])
    name, drain, gate, source, bulk, model = fields[:6]
    return name, drain, gate, source, bulk, model, parameters


def join_fingers(text):
    """The netlist with parallel transistors of equal length, model, gate and bulk joined, and every other line kept."""
    groups = {}
    order = []
    kept = []
    for line in logical_lines(text):
        mos = parse_mos(line)
        if mos is None:
            kept.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, parameters = mos
        if "ng" in parameters or "m" in parameters:
            raise ValueError(f"an extracted transistor that already has fingers: {line!r}")
        key = (model, number(parameters["l"]), gate, bulk, tuple(sorted([drain, source])))
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(("mos", key))
        groups[key].append(mos)

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        fingers = groups[item]
        name, drain, gate, source, bulk, model, parameters = fingers[0]
        joined = dict(parameters)
        joined["w"] = f"{sum(number(finger[6]['w']) for finger in fingers):.6g}"

        # junction areas and perimeters follow the net, since fingers alternate their drain and source
        for drain_key, source_key in [("ad", "as"), ("pd", "ps")]:
            on_drain = 0.0
            on_source = 0.0
            for finger in fingers:
                finger_drain = number(finger[6][drain_key])
                finger_source = number(finger[6][source_key])
                if finger[1] == drain:
                    on_drain += finger_drain
                    on_source += finger_source
                else:
                    on_drain += finger_source
                    on_source += finger_drain
            joined[drain_key] = f"{on_drain:.6g}"
            joined[source_key] = f"{on_source:.6g}"
        joined["ng"] = str(len(fingers))
        values = " ".join(f"{key}={value}" for key, value in joined.items())
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} {values}")
    return "\n".join(out) + "\n", sum(len(group) for group in groups.values()), len(groups)


def lump_coupling(text, floor, ground=("vss", "0")):
    """The netlist with each coupling capacitor under floor moved to ground at both of its nets.

    Most of Magic's coupling capacitors are a fraction of a femtofarad, and every one of them adds two
    entries to the circuit matrix of the whole-circuit runs.
    """
    grounded = {}
    order = []
    kept = []
    moved = 0
    for line in logical_lines(text):
        fields = line.split()
        if fields and fields[0][0] in "cC" and len(fields) >= 4 and fields[0].lower() != ".ends":
            if len(fields) != 4:
                raise ValueError(f"a capacitor line with more than a value: {line!r}")
            value = number(fields[3])
            first, second = fields[1], fields[2]
            if first not in ground and second not in ground and value < floor:
                for net in (first, second):
                    if net not in grounded:
                        grounded[net] = 0.0
                        order.append(net)
                    grounded[net] += value
                moved += 1
                continue
        kept.append(line)
    ends = next((index for index, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise ValueError("the netlist has no .ends")
    lumps = [f"Cground{index} {net} {ground[0]} {grounded[net]:.6g}" for index, net in enumerate(order)]
    return "\n".join(kept[:ends] + lumps + kept[ends:]) + "\n", moved


def main():
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("source", type=Path)
    options.add_argument("target", type=Path)
    options.add_argument("--coupling-floor", type=float, default=1e-15)
    arguments = options.parse_args()
    text = arguments.source.read_text()
    if ".subckt" not in text or ".ends" not in text:
        sys.exit(f"{arguments.source} holds no subcircuit")
    joined, before, after = join_fingers(text)
    if before == 0:
        sys.exit(f"{arguments.source} holds no transistor")
    lumped, coupling = lump_coupling(joined, arguments.coupling_floor)
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(f"* generated by weldsm/extraction.py from {arguments.source}\n" + lumped)
    print(f"{before} extracted transistors joined into {after}; "
          f"{coupling} coupling capacitors under {arguments.coupling_floor:g} F moved to ground")


if __name__ == "__main__":
    main()
