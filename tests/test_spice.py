from pathlib import Path

import pytest

from enkjit import spice

CASES = Path(__file__).parent / "cases"

# an event dump in the form that ngspice's eprvcd writes
EVENTS = """$date December 24, 2026 11:39:21 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! xtop.clk_d $end
$var wire 1 " xtop.tick_e_d $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#1000
1!
0"
#2000
0!
#3000
1"
"""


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


def test_event_counts_leave_out_the_initial_values(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(EVENTS)
    assert spice.event_counts(path) == {"xtop.clk_d": 2, "xtop.tick_e_d": 2}


def test_event_counts_fail_on_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="was not written"):
        spice.event_counts(tmp_path / "events.vcd")


def test_event_counts_fail_on_an_unknown_line(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(EVENTS + "1?\n")
    with pytest.raises(spice.SimulationError, match="cannot read"):
        spice.event_counts(path)


def test_event_counts_fail_without_nodes(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text("$enddefinitions $end\n#0\n")
    with pytest.raises(spice.SimulationError, match="declares no event node"):
        spice.event_counts(path)
