import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from weldsm import dac1_units_post
from weldsm.kit import ROOT

CASES = Path(__file__).parent / "cases"

# tests/cases/dac1_units.data holds the currents of eight units with p plates of 253 248 252 249 254 247 251
# 250 fF and n plates of 253 248 254 247 252 249 255 246 fF, 0.7 fF from every n plate into sump, 0.3 fF from
# every p plate into sumn and 5 fF from vrefp into both, at 1 MHz; cs1 is 2000 fF on p and 2010 fF on n
WEIGHTS_FF = [505, 495, 505, 495, 505, 495, 505, 495]
P_PLATES_FF = [253, 248, 252, 249, 254, 247, 251, 250]
N_PLATES_FF = [253, 248, 254, 247, 252, 249, 255, 246]
FREQUENCY = 1e6


def case_text(garbled=False):
    """The bench's table for the plates above: code zero puts every n plate on vrefp, code k the p plate of unit k
    alone. Each current carries a small real part, which the measurement must ignore."""
    charges = [(8 * 0.7 + 5, sum(N_PLATES_FF) + 5)]
    for k in range(8):
        charges.append((P_PLATES_FF[k] + 7 * 0.7 + 5, sum(N_PLATES_FF) - N_PLATES_FF[k] + 0.3 + 5))
    names, values = ["frequency"], [f"{FREQUENCY:.10e}"]
    currents = []
    for plot, (sump, sumn) in enumerate(charges, start=1):
        currents += [(f"ac{plot}.vmsp#branch", sump), (f"ac{plot}.vmsn#branch", sumn)]
    currents += [("ac10.vmcm#branch", 2000), ("ac11.vmcm#branch", 2010)]
    for index, (name, charge_ff) in enumerate(currents):
        names += [name, name]
        values += [f"{((index % 5) - 2) * 1e-9:.10e}", f"{-2 * math.pi * FREQUENCY * charge_ff * 1e-15:.10e}"]
    if garbled:
        values[24] = values[24][:-4]
    return ("# written by PYTHONPATH=. python3 tests/test_dac1_units_post.py\n" + " ".join(names) + "\n" + " ".join(values) + "\n")


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "weldsm.dac1_units_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_weights_are_differential_against_code_zero():
    weights, figures = dac1_units_post.measure(*dac1_units_post.read(CASES / "dac1_units.data"))
    assert weights * 1e15 == pytest.approx(WEIGHTS_FF, abs=1e-4)
    assert figures["weight_mean_ff"] == pytest.approx(500, abs=1e-4)
    assert figures["unit_sigma_pct"] == pytest.approx(1.0, abs=1e-6)


def test_cs1_sides_and_sign():
    _, figures = dac1_units_post.measure(*dac1_units_post.read(CASES / "dac1_units.data"))
    assert figures["cs1p_ff"] == pytest.approx(2000, abs=1e-4)
    assert figures["cs1n_ff"] == pytest.approx(2010, abs=1e-4)
    assert figures["cs1_mismatch_pct"] == pytest.approx(200 * -10 / 4010, abs=1e-6)


def test_swapped_summing_nodes_fail():
    frequency, currents = dac1_units_post.read(CASES / "dac1_units.data")
    swapped = {}
    for name, value in currents.items():
        other = name.replace("vmsp", "vmsx").replace("vmsn", "vmsp").replace("vmsx", "vmsn")
        swapped[other] = value
    with pytest.raises(ValueError):
        dac1_units_post.measure(frequency, swapped)


def test_main_prints_every_figure(tmp_path):
    shutil.copy(CASES / "dac1_units.data", tmp_path / "dac1_units.data")
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = [line.split(" = ") for line in done.stdout.strip().split("\n")]
    assert [float(value) for name, value in printed if name == "weight_ff"] == pytest.approx(WEIGHTS_FF, abs=1e-3)
    figures = {name: float(value) for name, value in printed if name != "weight_ff"}
    assert figures["unit_sigma_pct"] == pytest.approx(1.0, abs=1e-5)
    assert figures["cs1_mismatch_pct"] == pytest.approx(-0.498753, abs=1e-5)


def test_missing_record_fails(tmp_path):
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "dac1_units_garbled.data", tmp_path / "dac1_units.data")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_missing_vector_fails(tmp_path):
    header, row = (CASES / "dac1_units.data").read_text().split("\n")[1:3]
    names, values = header.split(), row.split()
    keep = [i for i, name in enumerate(names) if name != "ac11.vmcm#branch"]
    (tmp_path / "dac1_units.data").write_text(" ".join(names[i] for i in keep) + "\n"
                                              + " ".join(values[i] for i in keep) + "\n")
    with pytest.raises(ValueError):
        dac1_units_post.measure(*dac1_units_post.read(tmp_path / "dac1_units.data"))


def test_header_and_values_that_disagree_fail(tmp_path):
    header, row = (CASES / "dac1_units.data").read_text().split("\n")[1:3]
    (tmp_path / "dac1_units.data").write_text(header + "\n" + " ".join(row.split()[:-1]) + "\n")
    with pytest.raises(ValueError):
        dac1_units_post.read(tmp_path / "dac1_units.data")



def test_case_files_are_the_plates_above():
    assert (CASES / "dac1_units.data").read_text() == case_text()
    assert (CASES / "dac1_units_garbled.data").read_text() == case_text(garbled=True)


if __name__ == "__main__":
    (CASES / "dac1_units.data").write_text(case_text())
    (CASES / "dac1_units_garbled.data").write_text(case_text(garbled=True))
