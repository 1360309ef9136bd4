import numpy as np
import pytest

from enkjit import blocks, measure, model, spice, top


def cycles(after_ns, before_ns=None):
    clk = np.arange(6) * 50.0
    enter = clk + 0.3
    out = clk + 30.3
    mode_rise = clk[1:] + 3.0
    fall = out[1:] + np.asarray(after_ns)
    return clk * 1e-9, enter * 1e-9, out * 1e-9, mode_rise * 1e-9, fall * 1e-9


@pytest.mark.parametrize("after", [[4.0, 6.0, 6.0, 6.0, 6.0], [6.0, 6.0, 4.0, 6.0, 6.0]])
def test_fall_margins_take_the_least_of_each(after):
    clk, enter, out, rise, fall = cycles(after)
    least_after, least_before = top.fall_margins(clk, enter, out, rise, fall, slice(1, 5))
    assert least_after == pytest.approx(4e-9, abs=1e-15)
    assert least_before == pytest.approx(50.3e-9 - 34.3e-9 - 2e-9, abs=1e-15)


def test_fall_before_the_exit_is_a_negative_margin():
    clk, enter, out, rise, fall = cycles([4.0, -1.5, 4.0, 4.0, 4.0])
    least_after, _ = top.fall_margins(clk, enter, out, rise, fall, slice(1, 5))
    assert least_after == pytest.approx(-1.5e-9, abs=1e-15)


def test_fall_margins_need_every_edge():
    clk, enter, out, rise, fall = cycles([4.0] * 5)
    with pytest.raises(measure.MeasureError):
        top.fall_margins(clk, enter, out, rise, fall[:2], slice(1, 5))
    with pytest.raises(measure.MeasureError):
        top.fall_margins(clk, enter, out, rise[3:], fall, slice(1, 5))


def test_clock_holds_wake_measured_and_probe_periods():
    edges = top.clock()
    assert edges.size == top.WAKE_EDGES + top.SPARE_PERIODS + top.MEASURED_PERIODS + 2 + top.PROBE_PERIODS
    assert top.probe_slice().stop == edges.size
    probe = np.diff(edges[top.probe_slice()])
    assert set(np.round(probe * 1e10).astype(int)) == {495, 505}
    jittered = np.diff(edges[top.measured_slice()])
    assert np.all(np.abs(jittered - 50e-9) < 0.2e-9)


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(name, str(path))


def test_whole_deck_fills_in_only_models_supply_and_root(signoff_files):
    deck = top.whole_deck(1.62)
    assert deck.splitlines()[0].startswith("enkjit whole circuit")
    assert ".param vdd=1.62" in deck
    assert "$ROOT" not in deck and str(top.ROOT / "top/enkjit_top.spice") in deck
    assert ".options method=gear" in deck


def test_whole_deck_takes_the_other_integrator_and_step(signoff_files):
    deck = top.whole_deck(1.8, method="trap", max_step="5p")
    assert ".options method=trap" in deck and "method=gear" not in deck
    assert "tran 5p 5.05u 0 5p" in deck


def test_whole_deck_needs_the_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        top.whole_deck(1.8)


def report_with_ctrl(offset_ns):
    clk = 125.0 + 50.0 * np.arange(90)
    ctrl = clk[1:] + offset_ns + 0.5
    return model.Report(clk, clk + 30.0, ctrl, np.array([]), [], (25, 25))


def test_switch_delta_known_answer():
    timing = model.Timing(0.1, 0.3, 0.001, 0.5, 0.15, 0.06, 0.8, 0.5, 1.7, 1.7, 0.2, 0.2, 1.2, 5.6, 6)
    delta = top.switch_delta(report_with_ctrl(3.0), timing)
    assert delta == pytest.approx(3.0e-9 + 0.3e-9 - 0.2e-9, abs=1e-15)


def test_switch_delta_needs_ctrl_in_the_measured_cycles():
    timing = model.Timing(0.1, 0.3, 0.001, 0.5, 0.15, 0.06, 0.8, 0.5, 1.7, 1.7, 0.2, 0.2, 1.2, 5.6, 6)
    report = report_with_ctrl(3.0)
    report.ctrl = report.ctrl[:10]
    with pytest.raises(measure.MeasureError):
        top.switch_delta(report, timing)


def test_chain_deck_takes_the_local_ctrl_times(signoff_files):
    deck = blocks.deck("chain", 1.8, ctrl_at=(0.25, 0.35))
    assert "set first_at = 0.250000" in deck and "set second_at = 0.350000" in deck
    assert "set first_at = 0.3\n" in blocks.deck("chain", 1.8)


def test_local_chain_refuses_a_switch_outside_the_flight(signoff_files, tmp_path):
    with pytest.raises(spice.SimulationError):
        blocks.local_chain(1.8, tmp_path, {"core_fast_s": 7e-9}, 7.5e-9)


def test_sweep_deck_sets_its_step_and_ends_once(signoff_files):
    deck = blocks.sweep_deck(1.8, temp=85)
    assert "set max_step = 50p" in deck and ".temp 85" in deck
    assert deck.lower().count("\n.end\n") == 1
    assert "set max_step = 20p" in blocks.sweep_deck(1.8, max_step="20p")


def chain_runs(x):
    mu_bf = 1.2e-9
    ctrl_delay = 0.4e-9
    runs = {"core_fast_s": 6 * mu_bf, "clk_in_s": 0.1e-9, "chain_in_s": 0.2e-9, "chain_out_s": 0.3e-9,
            "out_s": 0.1e-9, "enter_s": 0.1e-9, "mode_s": 0.1e-9, "ctrl_a_mode_s": 0.2e-9, "chain_x": x}
    for run, ctrl in (("first", 2.0e-9), ("second", 4.0e-9)):
        runs[f"ctrl_{run}_s"] = ctrl
        runs[f"core_{run}_s"] = 6 * x * mu_bf - (x - 1) * (ctrl + ctrl_delay)
    return runs, ctrl_delay


def test_chain_timing_takes_the_sweeps_x_and_the_ctrl_delay_of_the_runs():
    runs, ctrl_delay = chain_runs(4.5)
    timing, x = blocks.chain_timing(runs, {"ring_start_s": 1e-9, "tc_s": 1.6e-9})
    assert x == 4.5
    assert timing.mu_bs_ns == pytest.approx(4.5 * 1.2)
    assert timing.ctrl_ns == pytest.approx((blocks.COSIM_DELAY + ctrl_delay) * 1e9)
    assert blocks.two_point_x(runs) == pytest.approx(4.5)


def test_chain_timing_refuses_an_x_that_is_not_physical():
    runs, _ = chain_runs(4.5)
    runs["chain_x"] = 0.8
    with pytest.raises(spice.SimulationError):
        blocks.chain_timing(runs, {"ring_start_s": 1e-9, "tc_s": 1.6e-9})
