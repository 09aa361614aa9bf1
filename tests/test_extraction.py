import subprocess
import sys

import pytest

from weldsm import extraction

FINGERS = """\
.subckt pair a b g s vss
X0 a g s vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.5u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=5p pd=10u as=2p ps=6u w=3u l=0.5u pre_layout=0
X2 b g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X3 a g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 a b s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
Cw0 a b 1.5e-15
.ends pair
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameters(fields):
    return {key: extraction.number(value) for key, _, value in (field.partition("=") for field in fields[6:])}


def test_fingers_join_with_areas_on_their_nets():
    text, before, after = extraction.join_fingers(FINGERS)
    assert (before, after) == (5, 4)
    joined = parameters(devices(text)["X0"])
    assert joined["w"] == pytest.approx(5e-6)
    assert joined["ng"] == 2
    # X0 has a on its drain with 1p, X1 has a on its source with 2p
    assert joined["ad"] == pytest.approx(3e-12)
    assert joined["as"] == pytest.approx(8e-12)
    assert joined["pd"] == pytest.approx(10e-6)
    assert joined["ps"] == pytest.approx(18e-6)


def test_other_nets_lengths_and_gates_stay_apart():
    text, _, _ = extraction.join_fingers(FINGERS)
    found = devices(text)
    assert set(found) == {"X0", "X2", "X3", "X4"}
    assert parameters(found["X3"])["l"] == pytest.approx(1e-6)
    assert parameters(found["X2"])["ng"] == 1
    assert "Cw0 a b 1.5e-15" in text
    assert text.index(".subckt") < text.index("X0") < text.index(".ends")


def test_garbled_values_fail():
    with pytest.raises(ValueError):
        extraction.join_fingers(FINGERS.replace("w=2u l=1u", "w=2x l=1u"))
    with pytest.raises(ValueError):
        extraction.join_fingers(FINGERS.replace("ad=5p ", ""))
    with pytest.raises(ValueError):
        extraction.join_fingers(FINGERS.replace("pre_layout=0\nX2", "ng=2\nX2"))


def test_missing_or_empty_netlist_fails(tmp_path):
    command = [sys.executable, "-m", "weldsm.extraction"]
    missing = subprocess.run(command + [str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt pair a b\nCw0 a b 1f\n.ends pair\n")
    done = subprocess.run(command + [str(empty), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


COUPLING = """\
.subckt pair a b vss
Cw0 a b 0.4f
Cw1 a b 2e-15
Cw2 a vss 3e-15
Cw3 b a 0.3f
.ends pair
"""


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            name, first, second, value = line.split()
            found[name] = (first, second, extraction.number(value))
    return found


def test_small_coupling_moves_to_ground_on_both_nets():
    text, moved = extraction.lump_coupling(COUPLING, 1e-15)
    assert moved == 2
    found = capacitors(text)
    assert found["Cw1"] == ("a", "b", pytest.approx(2e-15))
    assert found["Cw2"] == ("a", "vss", pytest.approx(3e-15))
    grounded = {first: value for name, (first, second, value) in found.items() if name.startswith("Cground")}
    assert grounded["a"] == pytest.approx(0.7e-15)
    assert grounded["b"] == pytest.approx(0.7e-15)
    assert "Cw0" not in found and "Cw3" not in found
    assert text.rstrip().endswith(".ends pair")


def test_coupling_floor_of_zero_keeps_every_capacitor():
    text, moved = extraction.lump_coupling(COUPLING, 0.0)
    assert moved == 0
    assert set(capacitors(text)) == {"Cw0", "Cw1", "Cw2", "Cw3"}


def test_garbled_capacitors_fail():
    with pytest.raises(ValueError):
        extraction.lump_coupling(COUPLING.replace("0.4f", "0.4x"), 1e-15)
    with pytest.raises(ValueError):
        extraction.lump_coupling(COUPLING.replace(".ends pair\n", ""), 1e-15)
