"""Tester procedure: the counter code that sets ctrl inside the timing window."""

from dataclasses import dataclass

WIDTH = 16
GOOD = "10"


class WindowError(RuntimeError):
    """No code reads 2'b10 on every cycle, so the die has no setting."""


@dataclass
class Window:
    codes: list        # the highest group of consecutive passing codes
    cstart: int
    cend: int


def groups(passing):
    """Runs of consecutive codes, in rising order, from a set of passing codes."""
    runs = []
    for code in sorted(set(passing)):
        if runs and code == runs[-1][-1] + 1:
            runs[-1].append(code)
        else:
            runs.append([code])
    return runs


def choose(passing, width=WIDTH):
    """Centre of the highest group of consecutive passing codes.

    A lower group sets ctrl while the current edge is still in the chain, which reads 2'b10
    on every cycle but gives a gain of 1, so only the highest group is taken. With an even
    count the lower of the two middle codes is taken.
    """
    runs = groups(passing)
    if not runs:
        raise WindowError("no code reads 2'b10 on every cycle")
    highest = runs[-1]
    cstart = highest[(len(highest) - 1) // 2]
    return Window(codes=highest, cstart=cstart, cend=cstart + width)


def cycle_passes(dbug_values, measured):
    """True when the last `measured` dbug reads are all 2'b10."""
    if measured < 1 or len(dbug_values) < measured:
        return False
    return all(value == GOOD for value in dbug_values[-measured:])


def margin_codes(window, cstart):
    """Codes between cstart and the nearest failing code on either side, less one."""
    return min(cstart - window.codes[0], window.codes[-1] - cstart)
