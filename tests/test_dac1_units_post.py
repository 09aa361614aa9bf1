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
FREQUENCY = 1e6

# plates and couplings of the cases, in fF: every n plate couples 0.7 fF into sump and every p plate 0.3 fF into
# sumn, vrefp 5 fF and vrefn 3 fF into both summing nodes, and sump 5 fF into sumn
P_PLATES_FF = [253, 248, 252, 249, 254, 247, 251, 250]
N_PLATES_FF = [253, 248, 254, 247, 252, 249, 255, 246]
WEIGHTS_FF = [505, 495, 505, 495, 505, 495, 505, 495]
ZERO_CODE_FF = -2000
CINT_FF = (8010, 7990)
SUM_FF = (305, 295)
SWITCHED_FF = (4160, 4140)
SUM_COUPLING_FF = 5
CS1_FF = (2000, 2010)

# the stuck case: equal 250 fF plates, and unit 5's n plate floats when d5 is one, so it weighs
# 250 + 125 - 0.35 - 0.3 fF against 499 fF for the others
STUCK_UNIT = 5
STUCK_WEIGHT_FF = 374.35
STUCK_OTHERS_FF = 499


def plate_charges(code, p_plates, n_plates, stuck=None, crossed=None):
    """Charges into sump and sumn with vrefp at +0.5 and vrefn at -0.5, in fF."""
    sump = sumn = 5 * 0.5 + 3 * -0.5
    for unit, (p_plate, n_plate) in enumerate(zip(p_plates, n_plates)):
        p_level = 0.5 if code[unit] else -0.5
        n_level = -p_level
        if unit == crossed:
            p_level = -p_level
        if code[unit] and unit == stuck:
            n_level = 0
        sump += p_plate * p_level + 0.7 * n_level
        sumn += n_plate * n_level + 0.3 * p_level
    return sump, sumn


def summing_drive(extra=(0, 0)):
    """Charges into the sump and sumn ammeters while they drive their nodes by +0.5 and -0.5 V, in fF."""
    load_p = CINT_FF[0] + SUM_FF[0] + extra[0]
    load_n = CINT_FF[1] + SUM_FF[1] + extra[1]
    return -(0.5 * load_p + SUM_COUPLING_FF), 0.5 * load_n + SUM_COUPLING_FF


def case_text(garbled=False, stuck=None, crossed=None):
    """The bench's table for the plates above. Each current carries a small real part, which the measurement
    must ignore."""
    if stuck is None:
        p_plates, n_plates = P_PLATES_FF, N_PLATES_FF
    else:
        p_plates = n_plates = [250] * 8
    codes = [[0] * 8] + [[int(unit == k) for unit in range(8)] for k in range(8)]
    charges = [plate_charges(code, p_plates, n_plates, stuck, crossed) for code in codes]
    charges += [summing_drive(SWITCHED_FF), summing_drive(), (0.5 * CINT_FF[0], -0.5 * CINT_FF[1])]
    currents = []
    for plot, (sump, sumn) in enumerate(charges, start=1):
        currents += [(f"ac{plot}.vmsp#branch", sump), (f"ac{plot}.vmsn#branch", sumn)]
    currents += [("ac13.vmcm#branch", CS1_FF[0]), ("ac14.vmcm#branch", CS1_FF[1])]
    names, values = ["frequency"], [f"{FREQUENCY:.10e}"]
    for index, (name, charge_ff) in enumerate(currents):
        names += [name, name]
        values += [f"{((index % 5) - 2) * 1e-9:.10e}", f"{2 * math.pi * FREQUENCY * charge_ff * 1e-15:.10e}"]
    if garbled:
        values[24] = values[24][:-2]
    return "# written by PYTHONPATH=. python3 tests/test_dac1_units_post.py\n" + " ".join(names) + "\n" + " ".join(values) + "\n"


def run_main(folder, log="Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"):
    if log is not None:
        (folder / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "weldsm.dac1_units_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures_of(name):
    return dac1_units_post.measure(*dac1_units_post.read(CASES / name))


def test_weights_are_differential_against_code_zero():
    figures = figures_of("dac1_units.data")
    assert [figures[f"weight{unit}_ff"] for unit in range(8)] == pytest.approx(WEIGHTS_FF, abs=1e-4)
    assert figures["zero_code_ff"] == pytest.approx(ZERO_CODE_FF, abs=1e-4)
    assert figures["weight_mean_ff"] == pytest.approx(500, abs=1e-4)
    assert figures["unit_sigma_pct"] == pytest.approx(1.0, abs=1e-6)


def test_code_charge_is_zero_code_plus_weights():
    frequency, currents = dac1_units_post.read(CASES / "dac1_units.data")
    figures = dac1_units_post.measure(frequency, currents)
    code = [1, 0, 1, 1, 0, 0, 1, 0]
    sump, sumn = plate_charges(code, P_PLATES_FF, N_PLATES_FF)
    predicted = figures["zero_code_ff"] + sum(figures[f"weight{unit}_ff"] for unit in range(8) if code[unit])
    assert predicted == pytest.approx(sump - sumn, abs=1e-4)


def test_capacitances_per_side():
    figures = figures_of("dac1_units.data")
    assert figures["cint1_ff"] == pytest.approx(8000, abs=1e-4)
    assert figures["sum_ff"] == pytest.approx(300 + 2 * SUM_COUPLING_FF, abs=1e-4)
    assert figures["switched_ff"] == pytest.approx(4150, abs=1e-4)


def test_cs1_sides_and_sign():
    figures = figures_of("dac1_units.data")
    assert figures["cs1p_ff"] == pytest.approx(2000, abs=1e-4)
    assert figures["cs1n_ff"] == pytest.approx(2010, abs=1e-4)
    assert figures["cs1_mismatch_pct"] == pytest.approx(200 * -10 / 4010, abs=1e-6)


def test_n_plate_that_stays_off_vrefn_weighs_three_quarters():
    figures = figures_of("dac1_units_stuck.data")
    weights = [figures[f"weight{unit}_ff"] for unit in range(8)]
    assert weights[STUCK_UNIT] == pytest.approx(STUCK_WEIGHT_FF, abs=1e-4)
    others = [weight for unit, weight in enumerate(weights) if unit != STUCK_UNIT]
    assert others == pytest.approx([STUCK_OTHERS_FF] * 7, abs=1e-4)
    assert weights[STUCK_UNIT] / STUCK_OTHERS_FF == pytest.approx(0.75, abs=0.002)


def test_unit_with_crossed_p_plate_is_a_figure(tmp_path):
    # unit 3's p plate moves against its n plate, so the unit carries only its couplings
    (tmp_path / "dac1_units.data").write_text(case_text(crossed=3))
    figures = dac1_units_post.measure(*dac1_units_post.read(tmp_path / "dac1_units.data"))
    assert figures["weight3_ff"] == pytest.approx(N_PLATES_FF[3] - P_PLATES_FF[3] - 0.7 + 0.3, abs=1e-4)
    assert figures["weight2_ff"] == pytest.approx(WEIGHTS_FF[2], abs=1e-4)


def test_swapped_summing_nodes_fail():
    frequency, currents = dac1_units_post.read(CASES / "dac1_units.data")
    swapped = {}
    for name, value in currents.items():
        other = name.replace("vmsp", "vmsx").replace("vmsn", "vmsp").replace("vmsx", "vmsn")
        swapped[other] = value
    with pytest.raises(ValueError):
        dac1_units_post.measure(frequency, swapped)


def test_swapped_capacitance_drives_fail():
    frequency, currents = dac1_units_post.read(CASES / "dac1_units.data")
    for plot in (10, 11, 12):
        swapped = dict(currents)
        swapped[f"ac{plot}.vmsp#branch"] = currents[f"ac{plot}.vmsn#branch"]
        swapped[f"ac{plot}.vmsn#branch"] = currents[f"ac{plot}.vmsp#branch"]
        with pytest.raises(ValueError):
            dac1_units_post.measure(frequency, swapped)


def test_main_prints_every_figure(tmp_path):
    shutil.copy(CASES / "dac1_units.data", tmp_path / "dac1_units.data")
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert list(printed) == [f"weight{unit}_ff" for unit in range(8)] + [
        "zero_code_ff", "weight_mean_ff", "unit_sigma_pct", "cs1p_ff", "cs1n_ff", "cs1_mismatch_pct",
        "cint1_ff", "sum_ff", "switched_ff"]
    assert [float(printed[f"weight{unit}_ff"]) for unit in range(8)] == pytest.approx(WEIGHTS_FF, abs=1e-3)
    assert float(printed["unit_sigma_pct"]) == pytest.approx(1.0, abs=1e-5)
    assert float(printed["cs1_mismatch_pct"]) == pytest.approx(-0.498753, abs=1e-5)
    assert float(printed["switched_ff"]) == pytest.approx(4150, abs=1e-2)


def test_transient_operating_point_fails(tmp_path):
    shutil.copy(CASES / "dac1_units.data", tmp_path / "dac1_units.data")
    done = run_main(tmp_path, "Warning: source stepping failed\nNote: Transient op started\n")
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_missing_log_fails(tmp_path):
    shutil.copy(CASES / "dac1_units.data", tmp_path / "dac1_units.data")
    done = run_main(tmp_path, log=None)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_missing_record_fails(tmp_path):
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "dac1_units_garbled.data", tmp_path / "dac1_units.data")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


@pytest.mark.parametrize("vector", ["ac14.vmcm#branch", "ac12.vmsn#branch", "ac1.vmsp#branch"])
def test_missing_vector_fails(tmp_path, vector):
    header, row = (CASES / "dac1_units.data").read_text().split("\n")[1:3]
    names, values = header.split(), row.split()
    keep = [i for i, name in enumerate(names) if name != vector]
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
    assert (CASES / "dac1_units_stuck.data").read_text() == case_text(stuck=STUCK_UNIT)
    assert (CASES / "dac1_units_garbled.data").read_text() == case_text(garbled=True)


if __name__ == "__main__":
    (CASES / "dac1_units.data").write_text(case_text())
    (CASES / "dac1_units_stuck.data").write_text(case_text(stuck=STUCK_UNIT))
    (CASES / "dac1_units_garbled.data").write_text(case_text(garbled=True))
