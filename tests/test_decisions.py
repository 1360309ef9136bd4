import numpy as np
import pytest

from enkjit import decisions, spice

VDD = 1.8
STEP = 10e-12
HALF = 0.9e-9


def square(t, start, half, high=VDD):
    """high for the first half of each period from start, 0 for the second, 20 ps edges."""
    phase = ((t - start) % (2 * half)) / half
    value = np.where(phase < 1, high, 0.0)
    return np.convolve(value, np.ones(2) / 2, mode="same")


def clock(t, rises, width=20e-9, ramp=300e-12):
    value = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise + ramp / 2) / ramp, 0, 1)
        down = np.clip((t - rise - width + ramp / 2) / ramp, 0, 1)
        value += VDD * (up - down)
    return value


def bench(raw_of, rises):
    """Time, out and one site whose inputs toggle every 0.9 ns and whose raw raw_of gives."""
    t = np.arange(0.0, rises[-1] + 40e-9, STEP)
    inp = square(t, 1e-9, HALF)
    inn = VDD - inp
    return t, clock(t, rises), inp, inn, raw_of(t, inp)


# out rises 0.45 ns into a half: inp is high at the first rise and low at the second
RISES = [1e-9 + 22 * HALF + 0.45e-9, 1e-9 + 79 * HALF + 0.45e-9]


def following(rises):
    def raw_of(t, inp):
        raw = np.zeros_like(t)
        for rise in rises:
            raw[t > rise + 0.2e-9] = VDD if np.interp(rise, t, inp) > VDD / 2 else 0.0
        return raw
    return raw_of


def test_right_decisions():
    t, out, inp, inn, raw = bench(following(RISES), RISES)
    results = decisions.judge(t, out, {1: (inp, inn, raw)}, VDD)
    assert [(r[0], r[1], r[2], r[3]) for r in results] == [(1, 1, True, True), (1, 2, False, True)]
    # the rise lies 0.45 ns from the input edges on both sides, give or take the 20 ps edge
    assert min(r[4] for r in results) == pytest.approx(0.45e-9, abs=20e-12)


def test_stuck_high_is_wrong_on_low_input_only():
    t, out, inp, inn, _ = bench(following(RISES), RISES)
    stuck = np.full_like(t, VDD)
    results = decisions.judge(t, out, {3: (inp, inn, stuck)}, VDD)
    assert [r[3] for r in results] == [True, False]


def test_swapped_inputs_read_every_decision_wrong():
    t, out, inp, inn, raw = bench(following(RISES), RISES)
    results = decisions.judge(t, out, {1: (inn, inp, raw)}, VDD)
    assert [r[3] for r in results] == [False, False]


def test_raw_that_settles_late_or_mid_rail_is_wrong():
    late = [rise + 3e-9 for rise in RISES]
    t, out, inp, inn, raw = bench(following(late), RISES)
    assert [r[3] for r in decisions.judge(t, out, {1: (inp, inn, raw)}, VDD)] == [False, False]
    middle = np.full_like(t, VDD / 2)
    assert [r[3] for r in decisions.judge(t, out, {1: (inp, inn, middle)}, VDD)] == [False, False]


def test_sites_are_judged_apart_in_order():
    t, out, inp, inn, raw = bench(following(RISES), RISES)
    stuck = np.zeros_like(t)
    results = decisions.judge(t, out, {7: (inp, inn, stuck), 2: (inp, inn, raw)}, VDD)
    assert [(r[0], r[3]) for r in results] == [(2, True), (2, True), (7, False), (7, True)]


def test_rise_near_an_input_edge_fails():
    rises = [1e-9 + 22 * HALF + 0.2e-9, 1e-9 + 79 * HALF + 0.45e-9]
    t, out, inp, inn, raw = bench(following(rises), rises)
    with pytest.raises(decisions.DecisionError, match="site 1, edge 1"):
        decisions.judge(t, out, {1: (inp, inn, raw)}, VDD)


def test_out_that_never_rises_fails():
    t, _, inp, inn, raw = bench(following(RISES), RISES)
    with pytest.raises(decisions.DecisionError):
        decisions.judge(t, np.zeros_like(t), {1: (inp, inn, raw)}, VDD)


def test_wrdata_header(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text("time v(x1.clk) v(x1.inp) v(x1.inn) v(x1.raw) v(x12.inp) v(x12.inn) v(x12.raw)\n"
                    "0 0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0 0\n")
    assert decisions.site_names(path) == [1, 12]


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        decisions.site_names(tmp_path / "decisions.txt")
    path = tmp_path / "decisions.txt"
    path.write_text("time v(x1.clk) v(x1.inp)\n0 0 0\n")
    with pytest.raises(decisions.DecisionError):
        decisions.site_names(path)
    path.write_text("time v(x1.clk) v(x1.inp) v(x1.inn) v(x1.raw)\n0 0 0 0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, ["time", "v(x1.raw)"])
