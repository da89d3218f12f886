import math

import numpy as np

from . import cliff, crosstalk
from .decks import number

PLAYED = ("delta_delay", "glitch_peak")
NUMBERS = ("coupling", "second", "model_ratio")


class PlaybackPointError(Exception):
    pass


def middle(axis, index, geometric):
    low, high = float(axis[index]), float(axis[index + 1])
    return math.sqrt(low * high) if geometric else (low + high) / 2


def span(axis, value):
    """Grid indices a reading at value uses: the grid value it sits on, else the two either side."""
    slack = 1e-9 * max(abs(axis[0]), abs(axis[-1]))
    if not axis[0] - slack <= value <= axis[-1] + slack:
        raise PlaybackPointError(f"{value:.6g} lies outside the table's {axis[0]:.6g} to {axis[-1]:.6g}")
    near = np.flatnonzero(np.abs(axis - value) <= slack)
    if near.size:
        return slice(int(near[0]), int(near[0]) + 1)
    index = min(max(int(np.searchsorted(axis, value)) - 1, 0), len(axis) - 2)
    return slice(index, index + 2)


def checkable(table, coupling, second):
    """Whether a run at this point can disagree with the table's reading: off the grid nodes, and where the corners
    read differ by more than the bound of the largest of them."""
    row, first, other, values = table
    corners = values[span(first, coupling), span(other, second)]
    if corners.size == 1:
        return False
    return float(np.ptp(corners)) > float(crosstalk.BOUNDS[row["kind"]](np.max(np.abs(corners))))


def along(values, axis):
    grid = values if axis == 0 else values.T
    return grid, np.abs(np.diff(grid, axis=0))


def cell(grid, axis, interval, node):
    """The cell on an interval of one axis, next to a grid value of the other on its more changing side."""
    sides = [k for k in (node - 1, node) if 0 <= k < grid.shape[1] - 1]
    side = max(sides, key=lambda k: float(np.ptp(grid[interval:interval + 2, k:k + 2])))
    return (interval, side) if axis == 0 else (side, interval)


def steepest(values):
    best = None
    for axis in (0, 1):
        grid, steps = along(values, axis)
        interval, node = (int(index) for index in np.unravel_index(int(np.argmax(steps)), steps.shape))
        if best is None or steps[interval, node] > best[0]:
            best = (steps[interval, node], cell(grid, axis, interval, node))
    return best[1]


def last_changing(values, axis, bound):
    grid, steps = along(values, axis)
    changing = np.flatnonzero(np.any(steps > bound(np.maximum(np.abs(grid[:-1]), np.abs(grid[1:]))), axis=1))
    if not changing.size:
        return None
    return cell(grid, axis, int(changing[-1]), int(np.argmax(steps[changing[-1]])))


def worst_held_out(held_out):
    worst = {}
    for entry in held_out:
        try:
            key, kind = entry["key"], entry["kind"]
            numbers = {name: float(entry[name]) for name in NUMBERS}
        except (KeyError, TypeError, ValueError) as error:
            raise PlaybackPointError(f"garbled held-out row {entry!r} ({error!r})") from None
        if not all(map(math.isfinite, numbers.values())):
            raise PlaybackPointError(f"held-out row of {key} has a number that is not finite")
        if key not in worst or numbers["model_ratio"] > worst[key]["model_ratio"]:
            worst[key] = dict(numbers, key=key, kind=kind)
    return worst


def cliff_side(tables, key):
    """The written table that a side of a cliff is read from, with both its sides; a side without the other, with a
    garbled bracket or window, or whose skew axis does not meet the cliff at 0 is refused."""
    row, _, other, _ = tables[key]
    branch, name = row["branch"], crosstalk.table_key(row)
    if branch not in (cliff.BEFORE, cliff.AFTER) or not isinstance(key, tuple) or key[-1] != branch:
        raise PlaybackPointError(f"{name}: key {key!r} does not end in its branch {branch!r}")
    try:
        table = crosstalk.written(tables, key[:-1])
    except KeyError:
        raise PlaybackPointError(f"{name}: the {branch} side of a cliff has no other side") from None
    except crosstalk.CrosstalkError as error:
        raise PlaybackPointError(f"{name}: {error}") from None
    lows, highs = np.array(table.lows, dtype=float), np.array(table.highs, dtype=float)
    if lows.shape != (len(table.first),) or not (np.isfinite(lows).all() and np.isfinite(highs).all()
                                                 and (lows <= highs).all()):
        raise PlaybackPointError(f"{name}: garbled cliff bracket")
    if table.window is None or not all(map(math.isfinite, table.window)) or table.window[0] >= table.window[1]:
        raise PlaybackPointError(f"{name}: a side of a cliff without a window")
    end = other[-1] if branch == cliff.BEFORE else other[0]
    if abs(end) > cliff.TOLERANCE * max(abs(other[0]), abs(other[-1])):
        raise PlaybackPointError(f"{name}: the {branch} side's skew axis ends at {end:.6g} s, not at the cliff")
    return table


def cliff_end(table, branch, coupling):
    try:
        low, high = cliff.cliff_at(table, coupling)
    except cliff.CliffError as error:
        raise PlaybackPointError(str(error)) from None
    return low if branch == cliff.BEFORE else high


def nose_row(first, nose):
    if nose is None:
        return None
    above = np.flatnonzero(first >= nose[0] * (1 - cliff.TOLERANCE))
    return int(above[0]) if above.size else None


def side_read(table, coupling, skew, key=None):
    """The side a point reads at the nine digits that the point list keeps, as the bench reads it."""
    try:
        return cliff.reading(table, float(number(coupling)), float(number(skew))).side
    except cliff.CliffError as error:
        raise PlaybackPointError(f"held-out row of {key}: {error}" if key else str(error)) from None


def side_candidates(table, written, grid, entry):
    """Candidates of a side of a cliff as (place, coupling, offset on the side's grid, skew from the quiet victim),
    the side's grid candidates first; a grid point outside the window, or reading the other side or both, is
    dropped."""
    row, first, other, _ = table
    branch = row["branch"]
    beside = other[-2] / 2 if branch == cliff.BEFORE else other[1] / 2
    grid = list(grid) + [("cliff", first[-1], beside)]
    nose = nose_row(first, written.nose)
    if nose is not None:
        grid.append(("nose", first[nose], beside))
    early, late = written.window
    slack = cliff.TOLERANCE * max(abs(early), abs(late))
    candidates = []
    for place, coupling, offset in grid:
        skew = offset + cliff_end(written, branch, coupling)
        if early - slack <= skew <= late + slack and side_read(written, coupling, skew) == branch:
            candidates.append((f"{branch} {place}", coupling, offset, skew))

    # worst held-out run of the key
    if entry is not None:
        coupling, skew = entry["coupling"], entry["second"]
        if side_read(written, coupling, skew, entry["key"]) == branch:
            candidates.append((f"{branch} held-out", coupling, skew - cliff_end(written, branch, coupling), skew))
    return candidates


def choose(tables, held_out):
    """Playback points of every delta-delay and glitch-peak table, each where the table's reading can miss. Each side
    of a cliff is chosen on its own grid, and its points are written at their skew from the quiet victim."""
    worst = worst_held_out(held_out)
    points = []
    for key, table in tables.items():
        row, first, other, values = table
        if row["kind"] not in PLAYED or len(first) < 2 or len(other) < 2:
            continue
        bound = crosstalk.BOUNDS[row["kind"]]
        geometric = row["kind"] != "delta_delay"
        entry = worst.get(crosstalk.table_key(row))
        if entry is not None and entry["kind"] != row["kind"]:
            raise PlaybackPointError(f"held-out row of {entry['key']} names kind {entry['kind']}")

        # candidates in order of preference
        cells = (("steepest", steepest(values)), ("last coupling", last_changing(values, 0, bound)),
                 ("last second axis", last_changing(values, 1, bound)))
        grid = [(place, middle(first, found[0], True), middle(other, found[1], geometric))
                for place, found in cells if found is not None]
        if row.get("branch"):
            candidates = side_candidates(table, cliff_side(tables, key), grid, entry)
        else:
            candidates = [(place, coupling, second, second) for place, coupling, second in grid]
            if entry is not None:
                candidates.append(("held-out", entry["coupling"], entry["second"], entry["second"]))

        # checkable ones, once each
        seen = set()
        for place, coupling, second, skew in candidates:
            point = crosstalk.point_row(row, coupling, skew, place)
            spot = (point["coupling_capacitance"], point["skew"], point["aggressor_transition"])
            if spot not in seen and checkable(table, coupling, second):
                seen.add(spot)
                points.append(point)
    return points
