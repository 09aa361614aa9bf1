import pytest

from weldsm import crossings

OUTPUT = """ota1_loop slow temp=-40.0 vdd=1.32: dc_gain_db=70.1, phase_margin_deg=80.2
row ota1_gain, met on the schematic: 70.1 dB (at least 60) at slow
row ota1_pm, missed on the schematic: 50.2 deg (at least 55) at slow
Not a sign-off. Schematic of ota1; runs in build/crossings/x
"""


def test_rows_and_figures_are_read():
    figures, rows = crossings.parse(OUTPUT, "ota1_loop")
    assert figures == "dc_gain_db=70.1, phase_margin_deg=80.2"
    assert rows == [("ota1_gain", "met", "on the schematic: 70.1 dB (at least 60) at slow"),
                    ("ota1_pm", "missed", "on the schematic: 50.2 deg (at least 55) at slow")]


def test_a_failed_bench_line_is_kept():
    figures, rows = crossings.parse("int1_step fast: ngspice: Timestep too small\nrow int1_settling, not measured: 1 of 1 runs\n", "int1_step")
    assert figures.startswith("ngspice")
    assert rows[0][1] == "not measured"


def test_unexpected_or_missing_lines_fail():
    with pytest.raises(ValueError):
        crossings.parse(OUTPUT + "Traceback (most recent call last):\n", "ota1_loop")
    with pytest.raises(ValueError):
        crossings.parse("", "ota1_loop")
    with pytest.raises(ValueError):
        crossings.parse(OUTPUT, "ota2_loop")
