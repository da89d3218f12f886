"""Side and value of a point of a crosstalk table: the one rule that the study, its gate and node judge, the
playback-point chooser, the playback bench and the hand checks read a table by. Standard library only, because the
bench loads this file by its path."""
import math
from dataclasses import dataclass

BEFORE = "before"
AFTER = "after"
BOTH = "both"
TOLERANCE = 1e-9


class CliffError(Exception):
    pass


@dataclass(frozen=True)
class Reading:
    """side is "" on a table without a cliff, "before" or "after", or "both" inside the cliff's last halving, where
    value is the larger of the two sides' values (the sign-off value) and both stand in before and after."""
    side: str
    value: float
    before: float
    after: float


def run_side(last_crossing, aggressor_middle):
    """The side of the cliff a coupled run lies on, from its own waveform: before the cliff the victim's last 50 %
    crossing comes after the aggressor's 50 % point (it waited for the dip), after the cliff it came first. A jump
    with three crossings and a smooth fall both change this label at their cliff. Both times from one origin."""
    if not (math.isfinite(last_crossing) and math.isfinite(aggressor_middle)):
        raise CliffError(f"a run's last crossing {last_crossing!r} or aggressor middle {aggressor_middle!r} is not "
                         f"finite")
    return BEFORE if last_crossing > aggressor_middle else AFTER


def locate(axis, value, name):
    """Index of the interval of an ascending axis that holds value, and the share across it; a value outside the
    axis beyond a relative tolerance is refused."""
    slack = TOLERANCE * max(abs(axis[0]), abs(axis[-1]))
    if not axis[0] - slack <= value <= axis[-1] + slack:
        raise CliffError(f"{name} {value:.6g} is outside the table's {axis[0]:.6g} to {axis[-1]:.6g}")
    if len(axis) == 1:
        return 0, 0.0
    value = min(max(value, axis[0]), axis[-1])
    index = 0
    while index < len(axis) - 2 and value >= axis[index + 1]:
        index += 1
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def bilinear(first, second, values, x, y, names=("coupling", "second axis")):
    i, u = locate(first, x, names[0])
    j, v = locate(second, y, names[1])
    i2, j2 = min(i + 1, len(first) - 1), min(j + 1, len(second) - 1)
    return float((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i2][j] + (1 - u) * v * values[i][j2]
                 + u * v * values[i2][j2])


def bracket(first, lows, highs, coupling):
    """The cliff's bracket (low, high) at a coupling, read linearly in coupling between the two rows around it."""
    i, u = locate(first, coupling, "coupling")
    i2 = min(i + 1, len(first) - 1)
    return lows[i] + u * (lows[i2] - lows[i]), highs[i] + u * (highs[i2] - highs[i])


def side(first, lows, highs, coupling, second):
    """The side of the cliff at a point by its rows: before at or before the bracket's low end, after at or after
    its high end, both inside it."""
    low, high = bracket(first, lows, highs, coupling)
    if second <= low:
        return BEFORE
    if second >= high:
        return AFTER
    return BOTH


def cliff_at(table, coupling):
    return bracket(table.first, table.lows, table.highs, coupling)


def check_coupling(table, coupling):
    """A coupling above the last row of a table with a functional-glitch region lies in it, where a delta delay has
    no meaning, and is refused with that reason."""
    functional = getattr(table, "functional", None)
    last = table.first[-1]
    if functional is not None and coupling > last * (1 + TOLERANCE):
        if coupling >= functional * (1 - TOLERANCE):
            raise CliffError(f"coupling {coupling:.6g} F lies in the functional-glitch region from {functional:.6g} F,"
                             f" where the settled victim's own glitch crosses 50 % and a delta delay has no meaning")
        raise CliffError(f"coupling {coupling:.6g} F lies between the last row {last:.6g} F and the functional-glitch "
                         f"region from {functional:.6g} F")


def reading(table, coupling, second):
    """A table read at a point. On a table without a cliff (after is None) the value is read bilinearly. On a table
    with one, the cliff's bracket at the coupling is read linearly between rows; a skew at or before its low end
    reads the before side, at or after its high end the after side, each side's grid taking the skew from its own
    end of the bracket; inside the bracket both sides are read at their ends and the larger is the value."""
    check_coupling(table, coupling)
    if getattr(table, "after", None) is None:
        value = bilinear(table.first, table.second, table.values, coupling, second)
        return Reading("", value, value, value)
    early, late = table.window
    slack = TOLERANCE * max(abs(early), abs(late))
    if not early - slack <= second <= late + slack:
        raise CliffError(f"skew {second:.6g} s is outside the table's window {early:.6g} to {late:.6g} s")
    low, high = cliff_at(table, coupling)
    before = bilinear(table.first, table.second, table.values, coupling, min(second - low, 0.0),
                      ("coupling", "skew before the cliff"))
    after = bilinear(table.first, table.after_second, table.after, coupling, max(second - high, 0.0),
                     ("coupling", "skew after the cliff"))
    found = side(table.first, table.lows, table.highs, coupling, second)
    value = {BEFORE: before, AFTER: after, BOTH: max(before, after)}[found]
    return Reading(found, value, before, after)


def side_at(table, coupling, second):
    return reading(table, coupling, second).side
