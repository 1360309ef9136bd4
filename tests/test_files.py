import pytest

from enkjit import model, spice


def test_model_report(cases):
    report = model.read_report(cases / "model_report.txt")
    assert list(report.clk) == [125.0, 175.0, 225.0]
    assert list(report.out) == [133.1, 192.75]
    assert list(report.ctrl) == [176.2]
    assert list(report.fall) == [206.5]
    assert report.cycles[1] == (175.4, 0, 1, "10")
    assert [cycle[3] for cycle in report.cycles] == ["00", "10", "10"]
    assert report.ticks == (28, 27)


def test_garbled_model_report_fails(cases):
    with pytest.raises(model.ModelError):
        model.read_report(cases / "model_report_garbled.txt")
    with pytest.raises(model.ModelError):
        model.read_report(cases / "no_such_report.txt")


def test_wrdata_columns(cases):
    columns = spice.read_columns(cases / "wrdata.txt", ["time", "i(vdd)"])
    assert list(columns["i(vdd)"]) == [-1e-5, -2e-5, -3e-5]
    with pytest.raises(spice.SimulationError):
        spice.read_columns(cases / "wrdata.txt", ["v(out)"])
    with pytest.raises(spice.SimulationError):
        spice.read_columns(cases / "missing.txt", ["time"])


def test_figures_from_output():
    text = "gain = 4.5\nnoise here\n x_ps=-3e-12 \nname = \ncase 1: 4 nA\n"
    assert spice.parse_figures(text) == {"gain": 4.5, "x_ps": -3e-12}


def test_repeated_time_point_keeps_the_later_value(cases):
    columns = spice.read_columns(cases / "wrdata_repeated_time.txt", ["time", "v(clk)"])
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]
    assert list(columns["v(clk)"]) == [0.0, 0.9, 1.8]


def test_corner_from_the_signoff_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spice.corner() == (1.62, tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "low")
    with pytest.raises(spice.SimulationError):
        spice.corner()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(spice.SimulationError):
        spice.corner()
