import numpy as np
import pytest

from weldsm import wakeup_post

PERIOD = 390.625e-9
PARAMETERS = {"tclk": PERIOD, "tstop": 20e-6, "trelease": 1.175e-6, "tedge": 1e-9}
RELEASE = 1.175e-6 + 0.5e-9
VDD = 1.2


def step(times, at, rising=True):
    """0 to VDD (or back) in 1 ns from the instant at."""
    ramp = np.clip((times - at) / 1e-9, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def record(cm_tau=0.2e-6, bias_tau=0.3e-6, cm_offset=0.0, faststart=0.0, bias=10e-6,
           supply_up=10e-9, reset_end=20e-9, clock_fall=200e-9, clock_rise=400e-9):
    """Edges of vddsw, lrst and lclk are given from the release; vddsw rises over 20 ns."""
    times = np.union1d(np.linspace(0, 20e-6, 40001), RELEASE + np.arange(0, 500e-9, 0.5e-9))
    after = np.clip(times - RELEASE, 0, None)
    rising = np.where(times > RELEASE, 1 - np.exp(-after / bias_tau), 0.0)
    cm = 0.6 + cm_offset + 0.3 * np.exp(-after / cm_tau)
    return {"time": times, "v1p": cm + 0.05, "v1n": cm - 0.05, "v2p": cm.copy(), "v2n": cm.copy(),
            "vcmo": np.full(len(times), 0.6), "ibias1": -bias * rising, "ibias2": -bias / 2 * rising,
            "faststart": np.full(len(times), faststart),
            "vddsw": VDD * np.clip((times - RELEASE - supply_up) / 20e-9 + 0.9, 0, 1),
            "lrst": step(times, RELEASE + reset_end - 0.5e-9, rising=False),
            "lclk": VDD - step(times, RELEASE + clock_fall - 0.5e-9) + step(times, RELEASE + clock_rise - 0.5e-9)}


def test_ready_is_the_slower_of_bias_and_common_mode():
    # bias within 5% after tau ln 20, common mode within 20 mV of a 300 mV step after tau ln 15
    for cm_tau, bias_tau in ((0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)):
        figures, _ = wakeup_post.measure(record(cm_tau, bias_tau), PARAMETERS, VDD)
        expected = max(bias_tau * np.log(20), cm_tau * np.log(15)) * 1e6
        assert figures["ready_us"] == pytest.approx(expected, abs=PERIOD / 2 * 1e6)


def test_settled_figures():
    figures, _ = wakeup_post.measure(record(cm_offset=-0.025, faststart=0.2e-6), PARAMETERS, VDD)
    assert figures["bias_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["faststart_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["cm_offset_mv"] == pytest.approx(25.0, rel=1e-3)


def test_dead_bias_fails():
    with pytest.raises(ValueError):
        wakeup_post.measure(record(bias=0.0), PARAMETERS, VDD)


def test_short_record_fails():
    columns = {name: values[:20000] for name, values in record().items()}
    with pytest.raises(ValueError):
        wakeup_post.measure(columns, PARAMETERS, VDD)


def test_samples_sit_before_each_edge():
    times = wakeup_post.phase_ends(PERIOD, 1e-6, 2e-6)
    assert np.allclose((times + 2e-9) / (PERIOD / 2), np.round((times + 2e-9) / (PERIOD / 2)))
    assert times[0] > 1e-6 and times[-1] < 2e-6


@pytest.mark.parametrize("supply_up, reset_end, clock_rise", [(10e-9, 22e-9, 400e-9), (30e-9, 22e-9, 15e-9)])
def test_reset_margins_have_their_sign_and_size(supply_up, reset_end, clock_rise):
    columns = record(supply_up=supply_up, reset_end=reset_end, clock_fall=min(clock_rise, 200e-9) - 5e-9,
                     clock_rise=clock_rise)
    figures, _ = wakeup_post.measure(columns, PARAMETERS, VDD)
    assert figures["supply_margin_ns"] == pytest.approx((reset_end - supply_up) * 1e9, abs=0.05)
    assert figures["clock_margin_ns"] == pytest.approx((clock_rise - reset_end) * 1e9, abs=0.05)


@pytest.mark.parametrize("missing", ["vddsw", "lrst", "lclk"])
def test_missing_reset_edge_fails(missing):
    columns = record()
    columns[missing] = np.full(len(columns["time"]), VDD if missing == "lrst" else 0.0)
    with pytest.raises(ValueError):
        wakeup_post.measure(columns, PARAMETERS, VDD)


def test_reset_low_at_release_fails():
    columns = record()
    columns["lrst"] = np.where(columns["time"] < RELEASE - 100e-9, VDD, 0.0)
    with pytest.raises(ValueError):
        wakeup_post.measure(columns, PARAMETERS, VDD)


def test_a_failed_or_missing_operating_point_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit, match="missing"):
        wakeup_post.main()
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(SystemExit, match="operating point"):
        wakeup_post.main()
