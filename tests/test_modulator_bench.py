import numpy as np
import pytest

from weldsm import modulator_bench, spice_data

PERIOD = 390.625e-9
VDD = 1.2
PARAMETERS = {"tclk": PERIOD, "tstop": 200 * PERIOD, "fin": 12.8e3, "amplitude": 0.125297}


def record(levels_of_cycle, release_cycle=5, current=-100e-6, rst_edge=5e-9, lost_units=lambda k: 0):
    """Columns as the bench writes them: d and t hold level n in the second half of each cycle, d less the lost units."""
    times = np.arange(0, 200 * PERIOD + 1e-12, PERIOD / 8)
    release = release_cycle * PERIOD + rst_edge
    times = np.unique(np.concatenate([times, [release - 1e-10, release + 1e-10]]))
    cycle = np.floor(times / PERIOD).astype(int)
    columns = {"time": times, "rst_int": np.where(times < release, VDD, 0.0), "idd": np.full(len(times), current)}
    levels = np.array([levels_of_cycle(k - release_cycle) for k in cycle])
    lost = np.array([lost_units(k - release_cycle) for k in cycle])
    for bit in range(8):
        columns[f"d{bit}"] = np.where(levels - lost > bit, VDD, 0.0)
        columns[f"t{bit}"] = np.where(levels > bit, VDD, 0.0)
    return columns


def ideal_of_cycle(k, sign=1):
    sampled = (5 + k - 2) * PERIOD + PERIOD / 2
    return sign * 2 * PARAMETERS["amplitude"] * np.sin(2 * np.pi * PARAMETERS["fin"] * sampled) / 0.5


def first_order_levels(sign):
    """Levels of a first-order delta-sigma quantiser following the ideal record (or its negative)."""
    state, levels = 0.0, {}
    for k in range(-10, 200):
        target = ideal_of_cycle(k, sign)
        level = int(np.clip(np.round(4 + 4 * (target + state)), 0, 8))
        state += target - (level - 4) / 4
        levels[k] = level
    return lambda k: levels.get(k, 4)


def test_constant_level_gives_its_full_scale_share_and_the_current():
    parameters = dict(PARAMETERS, amplitude=0.0)
    figures, output, ideal = modulator_bench.measure(record(lambda k: 6), parameters, VDD)
    assert figures["tracking_error_pct"] == pytest.approx(50.0)
    assert figures["idd_ua"] == pytest.approx(100.0)
    assert figures["release_us"] == pytest.approx((5 * PERIOD + 5e-9) * 1e6, abs=1e-3)
    assert set(output) == {0.5}


def test_clocks_with_lost_units_are_counted():
    figures, _, _ = modulator_bench.measure(record(lambda k: 6), PARAMETERS, VDD)
    assert figures["conservation_misses"] == 0
    lossy = record(lambda k: 8, lost_units=lambda k: 2 if k % 10 == 3 else 0)
    figures, _, _ = modulator_bench.measure(lossy, PARAMETERS, VDD)
    cycles = 200 - 5
    assert figures["conservation_misses"] == len([k for k in range(cycles) if k % 10 == 3])


def dc_levels(level):
    """Levels of a first-order loop converting a dc input of level full scale."""
    state, levels = 0.0, {}
    for k in range(-10, 200):
        code = int(np.clip(np.round(4 + 4 * (level + state)), 0, 8))
        state += level - (code - 4) / 4
        levels[k] = code
    return lambda k: levels.get(k, 4)


@pytest.mark.parametrize("level", [0.9, -0.9, 0.3])
def test_dc_mean_follows_the_input_and_a_swapped_sign_does_not(level):
    parameters = dict(PARAMETERS, level=level)
    figures, output = modulator_bench.measure_dc(record(dc_levels(level)), parameters, VDD)
    assert len(output) == modulator_bench.DC_CLOCKS
    assert figures["dc_mean_fs"] == pytest.approx(level, abs=0.01)
    assert figures["dc_error_pct"] < 1.0
    swapped, _ = modulator_bench.measure_dc(record(dc_levels(-level)), parameters, VDD)
    assert swapped["dc_error_pct"] == pytest.approx(200 * abs(level), abs=1.0)


def test_dc_error_of_a_stuck_code():
    figures, _ = modulator_bench.measure_dc(record(lambda k: 6), dict(PARAMETERS, level=0.9), VDD)
    assert figures["dc_mean_fs"] == pytest.approx(0.5)
    assert figures["dc_error_pct"] == pytest.approx(40.0)


def test_dc_record_too_short_fails():
    parameters = dict(PARAMETERS, level=0.9, tstop=50 * PERIOD)
    with pytest.raises(ValueError):
        modulator_bench.measure_dc(record(dc_levels(0.9)), parameters, VDD)


def test_dc_level_is_set_once():
    deck = "* dc\n.param tclk=1n level=0 vcmin=0.25\nvinp a 0 {vcmin+level*0.25}\n"
    assert ".param tclk=1n level=-0.9 vcmin=0.25" in modulator_bench.with_level(deck, -0.9)
    with pytest.raises(ValueError):
        modulator_bench.with_level("* dc\nvinp a 0 0.3\n", 0.9)


def test_shaped_output_tracks_and_a_swapped_sign_does_not():
    following, _, _ = modulator_bench.measure(record(first_order_levels(1)), PARAMETERS, VDD)
    swapped, _, _ = modulator_bench.measure(record(first_order_levels(-1)), PARAMETERS, VDD)
    assert following["tracking_error_pct"] < 2.0
    assert swapped["tracking_error_pct"] > 40.0


def test_no_release_fails():
    columns = record(lambda k: 4)
    columns["rst_int"][:] = VDD
    with pytest.raises(ValueError):
        modulator_bench.measure(columns, PARAMETERS, VDD)


def test_release_away_from_a_clock_rise_fails():
    with pytest.raises(ValueError):
        modulator_bench.measure(record(lambda k: 4, rst_edge=150e-9), PARAMETERS, VDD)


def test_bit_between_levels_fails():
    columns = record(lambda k: 4)
    columns["d3"] = np.full(len(columns["time"]), VDD / 2)
    with pytest.raises(ValueError):
        modulator_bench.measure(columns, PARAMETERS, VDD)


def test_table_reads_wrdata_and_refuses_garbage(tmp_path):
    good = tmp_path / "good.data"
    good.write_text("0 1 0 5\n1e-9 2 1e-9 6\n")
    columns = spice_data.table(good, ["a", "b"])
    assert list(columns["b"]) == [5.0, 6.0]
    bad = tmp_path / "bad.data"
    bad.write_text("0 1 0\n1e-9 2 1e-9\n")
    with pytest.raises(ValueError):
        spice_data.table(bad, ["a", "b"])
    with pytest.raises(ValueError):
        spice_data.table(tmp_path / "missing.data", ["a"])
    garbled = tmp_path / "garbled.data"
    garbled.write_text("0 1 0 nan\n1e-9 2 1e-9 6\n")
    with pytest.raises(ValueError):
        spice_data.table(garbled, ["a", "b"])


def test_parameters_and_numbers():
    deck = ".param tclk=390.625n fin=12.8k amplitude=0.125297\n.param tstop={200*tclk}\n"
    assert spice_data.parameters(deck) == pytest.approx({"tclk": 390.625e-9, "fin": 12.8e3, "amplitude": 0.125297})
    assert spice_data.number("1meg") == 1e6
    with pytest.raises(ValueError):
        spice_data.number("fast")


def test_errors_found_in_a_log():
    assert spice_data.errors("doing analysis\nError: no such vector v(x)\n")
    assert spice_data.errors("trouble: Timestep too small; time = 1e-6")
    assert spice_data.errors("Instance: a.xlogic.acore   Message: d_cosim failed to load simulation binary x.so.")
    assert not spice_data.errors("Note: Simulation executed from .control section\n")


SHOW = """ PSP103VA: A simulator independent device loaded with OSDI
     device n.x1.xp.nsg13_lv_pmos n.x1.xn.nsg13_lv_nmos
      model x1.xp:sg13g2_lv_pmos_ x1.xn:sg13g2_lv_nmos_
         as               6.8e-13               3.4e-13
         ad               3.8e-13                     0

Note: Simulation executed from .control section
"""


def test_junction_areas_are_read_per_device():
    areas = spice_data.junction_areas(SHOW)
    assert areas == [("n.x1.xp.nsg13_lv_pmos", 6.8e-13, 3.8e-13), ("n.x1.xn.nsg13_lv_nmos", 3.4e-13, 0.0)]


def test_junction_areas_count_devices_whose_cut_names_repeat():
    # show cuts names to 20 characters, so two blocks of the same subcircuit show the same names
    cut = SHOW.replace("n.x1.xp.nsg13_lv_pmos", "n.xmodulator.xquantiz").replace("n.x1.xn.nsg13_lv_nmos", "n.xmodulator.xquantiz")
    areas = spice_data.junction_areas(cut + cut.replace("3.4e-13", "5e-13"))
    assert len(areas) == 4
    assert [area for _, area, _ in areas] == [6.8e-13, 3.4e-13, 6.8e-13, 5e-13]


def test_junction_areas_with_a_missing_row_fail():
    with pytest.raises(ValueError):
        spice_data.junction_areas(SHOW.replace("         ad               3.8e-13                     0\n", ""))


def test_compose_reads_includes_from_their_own_folders(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "top.sp").write_text(".subckt top a\nr1 a 0 1k\n.ends\n")
    (tmp_path / "benches" / "shared.sp").write_text("* shared\n.include ../circuits/top.sp\nx1 n top\n")
    monkeypatch.setattr(modulator_bench, "DECK", tmp_path / "benches" / "bench.sp")
    text = modulator_bench.compose("* title\n.include shared.sp\n.tran 1n 2n\n", "/h.spice", "/n.spice")
    lines = text.split("\n")
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert ".subckt top a" in lines and "x1 n top" in lines and ".tran 1n 2n" in lines
    assert not any(line.startswith(".include ../") or line == ".include shared.sp" for line in lines)


def test_table_keeps_the_last_of_equal_times_and_refuses_time_going_back(tmp_path):
    repeated = tmp_path / "repeated.data"
    repeated.write_text("0 1 0 5\n1e-9 2 1e-9 6\n1e-9 3 1e-9 7\n2e-9 4 2e-9 8\n")
    columns = spice_data.table(repeated, ["a", "b"])
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]
    assert list(columns["a"]) == [1.0, 3.0, 4.0]
    assert list(columns["b"]) == [5.0, 7.0, 8.0]
    backwards = tmp_path / "backwards.data"
    backwards.write_text("0 1 0 5\n2e-9 2 2e-9 6\n1e-9 3 1e-9 7\n")
    with pytest.raises(ValueError):
        spice_data.table(backwards, ["a", "b"])


def test_failed_operating_point_is_found_in_a_log():
    failed = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
              "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n")
    assert spice_data.operating_point_failed(failed)
    assert spice_data.operating_point_failed("Note: Transient op started\nNote: Transient op finished successfully\n")
    stepped = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert not spice_data.operating_point_failed(stepped)
    assert not spice_data.operating_point_failed("Initial Transient Solution\n")


@pytest.mark.parametrize("level", [1.1, -1.1])
def test_over_range_reads_full_scale_of_its_own_sign(level):
    figures, _ = modulator_bench.measure_dc(record(lambda k: 8 if level > 0 else 0), dict(PARAMETERS, level=level), VDD)
    assert figures["dc_same_sign_fs"] == pytest.approx(1.0)
    folded, _ = modulator_bench.measure_dc(record(lambda k: 0 if level > 0 else 8), dict(PARAMETERS, level=level), VDD)
    assert folded["dc_same_sign_fs"] == pytest.approx(-1.0)
