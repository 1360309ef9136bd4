import shutil
import subprocess

import pytest

from enkjit import logic


def test_bench_known_answer(cases):
    result = logic.read_bench((cases / "logic_tb.txt").read_text())
    assert [case.name for case in result.cases] == ["centre", "rounds_disagree"]
    assert (result.errors, result.cycles, result.rule_cycles, result.checks) == (1, 103, 60, 1490)
    reset = logic.read_reset((cases / "reset_tb.txt").read_text())
    figures = logic.figures(result, reset)
    assert figures["errors"] == 1 and figures["unknown_outputs"] == 1
    assert figures["checks_centre"] == 726 and figures["cycles_rounds_disagree"] == 54


@pytest.mark.parametrize("cut", [
    lambda text: "",                                                    # no output at all
    lambda text: text.replace("logic_tb: done\n", ""),                  # ended early
    lambda text: text.replace("checks 726, errors 1", "checks 726, errors 1 x"),      # garbled line
    lambda text: text.replace("cycles 103", "cycles 104"),              # totals do not add up
    lambda text: text.replace("logic_tb: error at 1005.0857 ns", "logic_tb: error at ??? ns"),
    lambda text: "\n".join(line for line in text.splitlines() if "error at" not in line),  # counted, not printed
    lambda text: text.replace("checks 764", "checks 0").replace("checks 1490", "checks 726"),  # a case checked nothing
    lambda text: text + "logic_tb: done\nlogic_tb: cases 2, cycles 103, rule cycles 60, checks 1490, errors 1\n",
])
def test_bench_output_that_cannot_be_read_fails(cases, cut):
    with pytest.raises(logic.LogicError):
        logic.read_bench(cut((cases / "logic_tb.txt").read_text()))


@pytest.mark.parametrize("cut", [
    lambda text: "",
    lambda text: text.replace("reset_tb: done\n", ""),
    lambda text: text.replace("unknown outputs 1", "unknown outputs 0"),   # listed one, counted none
    lambda text: text.replace("unknown outputs 1", "unknown outputs one"),
    lambda text: text.replace("samples 957", "samples 0"),
])
def test_reset_output_that_cannot_be_read_fails(cases, cut):
    with pytest.raises(logic.LogicError):
        logic.read_reset(cut((cases / "reset_tb.txt").read_text()))


def test_simulation_that_fails_to_run_is_an_error(tmp_path):
    if shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    with pytest.raises(logic.LogicError):
        logic.simulate(tmp_path / "missing.vvp", tmp_path / "missing.log")


def test_benches_pass_on_the_rtl(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not installed")
    bench = logic.read_bench(logic.simulate(logic.build(tmp_path, logic.LOGIC_TOP), tmp_path / "logic.log"))
    reset = logic.read_reset(logic.simulate(logic.build(tmp_path, logic.RESET_TOP), tmp_path / "reset.log"))
    assert bench.errors == 0 and len(bench.cases) >= 14 and bench.rule_cycles > 300
    assert reset.unknown_outputs == 0 and reset.valid_bits > 0


def test_planted_fault_is_counted(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("patch") is None:
        pytest.fail("Icarus Verilog or patch is not installed")
    for path in [*logic.SURROUNDINGS, *logic.BENCHES.values(), *logic.RTL]:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(logic.ROOT / path, tmp_path / path)
    patch = logic.ROOT / "tests/faults/rtl_dbug_clocks.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    vvp = logic.build(tmp_path / "build", logic.LOGIC_TOP, root=tmp_path)
    bench = logic.read_bench(logic.simulate(vvp, tmp_path / "logic.log"))
    assert bench.errors > 0
