import math
import re
from pathlib import Path

import pytest

from enkjit import noise
from enkjit.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent


def test_device_contributions(cases):
    devices, total = noise.contributions((cases / "noise_print.txt").read_text())
    assert total == pytest.approx(1e-14)
    assert devices == pytest.approx({"xstage.xm3sn": 6e-15, "xstage.xm3n": 3e-15, "xbias.xrs": 1e-15})
    shares = noise.shares(devices, total)
    assert shares["stage_sources"] == pytest.approx(60.0)
    assert shares["stage_switches"] == pytest.approx(30.0)
    assert shares["poly_resistor"] == pytest.approx(10.0)
    assert shares["bias_cell"] == pytest.approx(10.0)


@pytest.mark.parametrize("change", [
    ("onoise_total = 1.000000e-14", "onoise_total = 3.162278e-07"),
    ("onoise_total = 1.000000e-14", ""),
    ("onoise_total = 1.000000e-14", "onoise_total = -1.0e-14"),
    ("onoise_total = 1.000000e-14", "onoise_total = nan"),
])
def test_garbled_noise_print_fails(cases, change):
    text = (cases / "noise_print.txt").read_text().replace(*change)
    with pytest.raises(SimulationError):
        noise.contributions(text)
    with pytest.raises(SimulationError):
        noise.contributions("")


def test_edge_jitter_is_charge_noise_over_current():
    # sqrt(4e-24 * 100e-12 / 2) / 10e-6
    assert noise.edge_jitter(4e-24, 100e-12, 10e-6) == pytest.approx(math.sqrt(2) * 1e-12, rel=1e-9)
    with pytest.raises(SimulationError):
        noise.edge_jitter(4e-24, 100e-12, 0.0)


def test_faster_edge_gets_the_shorter_time():
    fall, rise = noise.edge_durations(1.4e-9, 20e-6, 10e-6)
    assert (fall, rise) == pytest.approx((1e-10 / 1.5, 2e-10 / 1.5))
    rise_first = noise.edge_durations(1.4e-9, 10e-6, 20e-6)
    assert rise_first == pytest.approx((rise, fall))
    with pytest.raises(SimulationError):
        noise.edge_durations(1.4e-9, -1e-6, 10e-6)


def test_period_and_clk_jitter():
    assert noise.period_jitter(1e-12, 2e-12) == pytest.approx(math.sqrt(35) * 1e-12)
    assert noise.accumulated(5e-12, 2e-9) == pytest.approx(25e-12)


def test_deck_stage_is_a_copy_of_the_cell():
    cell = (ROOT / "cells/enkjit_fastring.spice").read_text()
    devices = {line.split("$")[0].strip() for line in cell.splitlines() if line[:1] in "xc"}
    deck = (ROOT / "benches/top/fastring_noise.cir").read_text()
    stage = re.search(r"(?ms)^\.subckt fastring_stage.*?^\.ends", deck).group(0).splitlines()[1:-1]
    assert len(stage) == 14
    for line in stage:
        assert line.strip() in devices
