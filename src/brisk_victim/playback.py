import math

import numpy as np

from . import crosstalk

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


def on_side(table, coupling, second):
    """Whether a point of one side of a break lies on that side, by the bracket read linearly between the two
    coupling rows around it; where either row has no bracket the table has no break and reads its before side."""
    row, first, _, _ = table
    branch = row.get("branch", "")
    if not branch:
        return True
    index = min(max(int(np.searchsorted(first, coupling, side="right")) - 1, 0), len(first) - 2)
    lows, highs = row["lows"][index:index + 2], row["highs"][index:index + 2]
    if np.isnan(lows).any():
        return branch == "before"
    share = (coupling - first[index]) / (first[index + 1] - first[index])
    low = lows[0] + share * (lows[1] - lows[0])
    high = highs[0] + share * (highs[1] - highs[0])
    return second < low if branch == "before" else second > high


def beside_break(table):
    """The point beside the break on the largest coupling row that has one, half-way between the bracket's end on
    this side and the skew grid value before it."""
    row, first, other, _ = table
    rows = np.flatnonzero(~np.isnan(row["lows"])) if row.get("branch") else []
    if not len(rows):
        return None
    index = int(rows[-1])
    if row["branch"] == "before":
        edge = row["lows"][index]
        grid = other[other < edge]
        return (first[index], (grid[-1] + edge) / 2) if grid.size else None
    edge = row["highs"][index]
    grid = other[other > edge]
    return (first[index], (grid[0] + edge) / 2) if grid.size else None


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


def choose(tables, held_out):
    """Playback points of every delta-delay and glitch-peak table, each where the table's reading can miss; each side
    of a break is a table of its own, whose points lie on its side."""
    worst = worst_held_out(held_out)
    points = []
    for table in tables.values():
        row, first, other, values = table
        if row["kind"] not in PLAYED or len(first) < 2 or len(other) < 2:
            continue
        bound = crosstalk.BOUNDS[row["kind"]]
        geometric = row["kind"] != "delta_delay"

        # candidates in order of preference
        cells = (("steepest", steepest(values)), ("last coupling", last_changing(values, 0, bound)),
                 ("last second axis", last_changing(values, 1, bound)))
        candidates = [(place, middle(first, found[0], True), middle(other, found[1], geometric))
                      for place, found in cells if found is not None]
        beside = beside_break(table)
        if beside is not None:
            candidates.append((f"{row['branch']} break", *beside))
        entry = worst.get(crosstalk.table_key(row))
        if entry is not None:
            if entry["kind"] != row["kind"]:
                raise PlaybackPointError(f"held-out row of {entry['key']} names kind {entry['kind']}")
            candidates.append(("held-out", entry["coupling"], entry["second"]))

        # checkable ones, once each
        seen = set()
        for place, coupling, second in candidates:
            point = crosstalk.point_row(row, coupling, second, place)
            spot = (point["coupling_capacitance"], point["skew"], point["aggressor_transition"])
            if spot not in seen and on_side(table, coupling, second) and checkable(table, coupling, second):
                seen.add(spot)
                points.append(point)
    return points
