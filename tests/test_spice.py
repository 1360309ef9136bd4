from pathlib import Path

import pytest

from enkjit import spice

CASES = Path(__file__).parent / "cases"


def test_statistics_reads_the_rusage_report():
    found = spice.statistics((CASES / "rusage.txt").read_text())
    assert found == {"points": 1000, "rejected": 10, "iterations": 3000, "equations": 42,
                     "seconds": 12, "load_seconds": 9, "factor_seconds": 1.5, "solve_seconds": 0.5}


def test_statistics_fails_without_the_report():
    with pytest.raises(spice.SimulationError, match="no run statistics"):
        spice.statistics("Transient timepoints = 1000\n")


def test_statistics_fails_on_a_garbled_value():
    text = (CASES / "rusage.txt").read_text().replace("= 9\n", "= nine\n")
    with pytest.raises(spice.SimulationError, match="cannot read"):
        spice.statistics(text)


def test_event_counts_leave_out_the_initial_values():
    assert spice.event_counts(CASES / "events.vcd") == {"xtop.clk_d": 2, "xtop.tick_e_d": 2}


def test_event_counts_fail_on_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="was not written"):
        spice.event_counts(tmp_path / "events.vcd")


def test_event_counts_fail_on_an_unknown_line(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text((CASES / "events.vcd").read_text() + "1?\n")
    with pytest.raises(spice.SimulationError, match="cannot read"):
        spice.event_counts(path)


def test_event_counts_fail_without_nodes(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text("$enddefinitions $end\n#0\n")
    with pytest.raises(spice.SimulationError, match="declares no event node"):
        spice.event_counts(path)
