import pytest

from enkjit import flow

POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.426294e-04 1.644598e-05 1.351981e-09 2.590768e-04  27.3%
Combinational        3.519025e-05 3.548364e-05 1.689743e-09 7.067558e-05   7.4%
------------------------------------------------------------------------
Total                7.485284e-04 2.017859e-04 4.202243e-09 9.503185e-04 100.0%
                            78.8%        21.2%         0.0%
"""


def test_slacks_and_antennas_from_openroad(cases):
    text = (cases / "flow_sta.txt").read_text()
    assert flow.read_slacks(text) == (-3.5379, 0.1754)
    assert flow.read_antennas(text) == (0, 2)


def test_missing_or_repeated_slack_fails(cases):
    text = (cases / "flow_sta.txt").read_text()
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text.replace("worst slack min", "worst slack"))
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text + "worst slack max 1.0\n")
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text.replace("-3.5379", "n/a"))
    with pytest.raises(flow.FlowError):
        flow.read_antennas(text.replace("[INFO ANT-0002]", "[INFO ANT-0003]"))


def test_worst_corner_in_either_order():
    assert flow.worst({"slow": -3.5, "fast": 0.02}) == -3.5
    assert flow.worst({"slow": 0.02, "fast": -3.5}) == -3.5


def test_route_violations_are_the_last_iteration(cases):
    text = (cases / "flow_route.log").read_text()
    assert flow.read_route_violations(text) == 3
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(text.replace("[INFO DRT-0198] Complete detail routing.", ""))
    with pytest.raises(flow.FlowError):
        flow.read_route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_total_power():
    assert flow.read_total_power(POWER) == pytest.approx(9.503185e-04)
    with pytest.raises(flow.FlowError):
        flow.read_total_power(POWER.replace("Total  ", "Sum    "))


def test_flow_without_its_home_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError):
        flow.make(tmp_path, "finish")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError):
        flow.make(tmp_path, "finish")


def test_failing_step_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["false"], tmp_path / "step.log")
