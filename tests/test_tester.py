import json

import pytest

from enkjit import tester


def test_windows_from_the_cases(cases):
    table = json.loads((cases / "passing_codes.json").read_text())
    for name, case in table.items():
        window = tester.choose(case["passing"])
        assert window.codes == case["codes"], name
        assert (window.cstart, window.cend) == (case["cstart"], case["cend"]), name


def test_lower_group_is_never_taken():
    window = tester.choose([0, 1, 2, 3, 4, 25, 26, 27])
    assert window.cstart == 26


def test_empty_window_is_an_error():
    with pytest.raises(tester.WindowError):
        tester.choose([])


def test_cycle_check():
    assert tester.cycle_passes(["00", "10", "10", "10"], 3)
    assert not tester.cycle_passes(["10", "10", "01", "10"], 3)
    assert not tester.cycle_passes(["10", "11", "10", "10"], 3)
    assert not tester.cycle_passes(["10", "10"], 3)
    assert not tester.cycle_passes(["10"], 0)


@pytest.mark.parametrize("passing, cstart, margin", [
    ([20, 21, 22, 23, 24], 21, 1),
    ([20, 21, 22, 23, 24], 23, 1),
    ([20, 21, 22, 23, 24], 22, 2),
])
def test_margin_takes_the_nearer_side(passing, cstart, margin):
    assert tester.margin_codes(tester.choose(passing), cstart) == margin
