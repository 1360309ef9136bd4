import pytest

from enkjit import leakage

REPORT = """\
cells = 624
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           0.000000e+00 0.000000e+00 1.344973e-09 1.344973e-09  53.5%
Combinational        0.000000e+00 0.000000e+00 1.167481e-09 1.167481e-09  46.5%
------------------------------------------------------------------------
Total                1.000000e-06 2.000000e-06 2.512454e-09 3.002512e-06 100.0%
                             0.0%         0.0%       100.0%
"""


def test_leakage_of_a_known_netlist(cases):
    power = leakage.sta_power(cases / "tiny.lib", cases / "tiny_netlist.v", "tiny")
    assert power["cells"] == 6
    assert power["leakage_w"] == pytest.approx(4 * 0.0025e-9 + 2 * 0.0100e-9)


def test_leakage_unit_of_the_library_is_applied(cases):
    power = leakage.sta_power(cases / "tiny_unit_uw.lib", cases / "tiny_netlist.v", "tiny")
    assert power["leakage_w"] == pytest.approx(0.03e-6)


def test_cell_missing_from_the_library_fails(cases):
    with pytest.raises(leakage.LeakageError):
        leakage.sta_power(cases / "tiny.lib", cases / "tiny_unknown_cell.v", "tiny")
    with pytest.raises(leakage.LeakageError):
        leakage.sta_power(cases / "no_such.lib", cases / "tiny_netlist.v", "tiny")


def test_power_report_columns():
    power = leakage.read_power_report(REPORT)
    assert power["cells"] == 624
    assert power["internal_w"] == 1e-6
    assert power["switching_w"] == 2e-6
    assert power["leakage_w"] == 2.512454e-09


def test_garbled_power_report_fails():
    with pytest.raises(leakage.LeakageError):
        leakage.read_power_report(REPORT.replace("Total    ", "Tot"))
    with pytest.raises(leakage.LeakageError):
        leakage.read_power_report(REPORT.replace("cells = 624\n", ""))
    with pytest.raises(leakage.LeakageError):
        leakage.read_power_report(REPORT + REPORT.splitlines()[-2] + "\n")


def test_analog_figure_must_be_printed_once():
    assert leakage.analog_figure("x\nanalog_na = 12.5\n") == 12.5
    with pytest.raises(leakage.LeakageError):
        leakage.analog_figure("analog_na = 1\nanalog_na = 2\n")
    with pytest.raises(leakage.LeakageError):
        leakage.analog_figure("analog_na = \n")
