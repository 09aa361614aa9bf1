import pytest

from weldsm import model, model_bench

NETLIST = ".subckt integ1 a b\n.ends\n* comment\n.SUBCKT bias pd\n.ends\n"


def block_figures():
    """Block-bench figures of a plan-like first integrator and quantizer, in the units that the benches print."""
    figures = {
        "ota1_loop": {"dm_ugf_mhz": 12.5, "dc_gain_db": 70.6},
        "ota1_swing": {"dc_gain_neg_db": 70.0, "dc_gain_mid_db": 70.6, "dc_gain_pos_db": 69.0,
                       "held_neg_mv": -280.0, "held_mid_mv": 0.0, "held_pos_mv": 280.0},
        "ota2_swing": {"dc_gain_neg_db": 60.0, "dc_gain_mid_db": 61.0, "dc_gain_pos_db": 59.0,
                       "outp_neg_v": 0.491, "outn_neg_v": 0.770, "outp_mid_v": 0.631, "outn_mid_v": 0.630,
                       "outp_pos_v": 0.771, "outn_pos_v": 0.490},
        "ota1_noise": {"inoise_uv": 8.5, "white_nv": 15.0},
        "int1_settle": {"step_mv": 125.0, "slew_v_per_us": 30.0, "tau_ns": 12.0, "window_ns": 180.0, "residual_ppm": 1.0},
        "dac1_units": {"zero_code_ff": -2010.0, "cs1p_ff": 2030.0, "cs1n_ff": 2040.0, "cint1_ff": 8100.0,
                       "sum_ff": 2800.0, "switched_ff": 4300.0},
        "quantizer_thresholds": {f"threshold{k}_mv": (2 * k - 7) * 31.25 + k for k in range(8)},
    }
    figures["dac1_units"] |= {f"weight{k}_ff": 500.0 + k for k in range(8)}
    return figures


def test_figures_are_read_once_each():
    text = "Doing analysis at TEMP = 27.000000\ndm_ugf              =  1.249903e+07\ndm_ugf_mhz = 12.499\nx = 3\n"
    assert model_bench.read_figures(text, ("dm_ugf_mhz", "x"), "log") == {"dm_ugf_mhz": 12.499, "x": 3.0}


@pytest.mark.parametrize("text", ["dm_ugf_mhz = 12.4x9\n", "other = 1\n", "dm_ugf_mhz = 1\ndm_ugf_mhz = 2\n",
                                  "dm_ugf_mhz = nan\n", ""])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        model_bench.read_figures(text, ("dm_ugf_mhz",), "log")


def test_compose_drops_the_cells_that_the_netlist_gives():
    deck = "* title\n.include ../circuits/integ1.sp\n.INCLUDE ../circuits/bias.sp\nv1 a 0 1\n"
    composed = model_bench.compose(deck, "/h/header.spice", NETLIST, "/h/cells.spice")
    assert composed.split("\n")[:3] == ["* title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert "circuits" not in composed
    assert "v1 a 0 1" in composed
    with pytest.raises(ValueError):
        model_bench.compose("* title\n.include ../circuits/clockgen.sp\n", "h", NETLIST, "n")


def test_inner_nets_of_a_drawn_cell_take_their_extracted_names():
    netlist = (".subckt integ1 a b\nX46 xota_ap phi1 xota_ctl vss sg13_lv_nmos w=1u\n.ends integ1\n"
               ".subckt integ2 a b\nxota a b c ota2\n.ends\n")
    deck = ("* title\nxdut a\n+ b integ1\nx2 a b integ2\n"
            "rctl q xdut.xota.ctl 10meg\ne1 q 0 vol='v(xdut.xota.ctl) + v(x2.xota.ctl)'\nrb xdut.botp 0 1\n")
    composed = model_bench.compose(deck, "h", netlist, "n")
    assert "rctl q xdut.xota_ctl 10meg" in composed
    assert "v(xdut.xota_ctl) + v(x2.xota.ctl)" in composed
    assert "rb xdut.botp 0 1" in composed
    with pytest.raises(ValueError):
        model_bench.compose("* title\nxdut a b integ1\nr1 xdut.xota.gone 0 1\n", "h", netlist, "n")


def test_deck_parameters_are_set_once():
    deck = "* title\n.param step=5m\n.param clocks=100\n.param steps=3\n"
    changed = model_bench.with_parameters(deck, {"step": "20m", "clocks": "25"})
    assert changed == "* title\n.param step=20m\n.param clocks=25\n.param steps=3\n"
    with pytest.raises(ValueError):
        model_bench.with_parameters(deck, {"period": "1n"})
    with pytest.raises(ValueError):
        model_bench.with_parameters(deck + ".param step=1m\n", {"step": "20m"})


def test_parameters_follow_the_figures():
    values = model_bench.parameters(block_figures(), 85.0)
    assert values.temperature_c == 85.0
    assert values.cs1 == pytest.approx(2035e-15)
    assert values.cint1 == pytest.approx(8100e-15)
    assert values.switched1 == pytest.approx(4300e-15)
    assert values.summing1 == pytest.approx(2800e-15)
    assert values.dac1_zero == pytest.approx(-2010e-15)
    assert values.dac1_weights == pytest.approx([(500 + k) * 1e-15 for k in range(8)])
    assert values.ota1_gain_db == (70.0, 70.6, 69.0)
    assert values.ota1_outputs == pytest.approx((-0.28, 0.0, 0.28))
    assert values.ota2_gain_db == (60.0, 61.0, 59.0)
    assert values.ota2_outputs == pytest.approx((-0.279, 0.001, 0.281))
    assert values.ota1_inband_v2 == pytest.approx(72.25e-12)
    assert values.ota1_white_v2_hz == pytest.approx(225e-18)
    assert values.ota1_crossover_hz == pytest.approx(12.5e6)
    assert values.slew_v_s == pytest.approx(30e6)
    assert values.tau_s == pytest.approx(12e-9)
    assert values.window_s == pytest.approx(180e-9)
    assert values.thresholds == pytest.approx([((2 * k - 7) * 31.25 + k) * 1e-3 for k in range(8)])
    assert model.noise_gain(values) == pytest.approx(4300 / 2035)


def test_outputs_that_do_not_rise_fail():
    figures = block_figures()
    figures["ota2_swing"]["outp_mid_v"] = 0.95
    with pytest.raises(ValueError):
        model.Modulator(model_bench.parameters(figures, 27.0))


def test_model_runs_on_block_figures():
    figures, _ = model_bench.convert(model_bench.parameters(block_figures(), 85.0), seed=3)
    assert 70 < figures["sndr_db"] < 90
    assert figures["signal_db"] == pytest.approx(-3.0, abs=0.3)
