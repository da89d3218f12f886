import math

import numpy as np
import pytest

from brisk_victim import crosstalk, playback
from brisk_victim.playback import PlaybackPointError

INVERTER = "sky130_fd_sc_hd__clkinv_8"
COUPLING = (1e-15, 2e-15, 4e-15, 8e-15)
SKEW = (-1e-10, 0.0, 1e-10, 2e-10)
TRANSITION = (2e-11, 8e-11, 3.2e-10)
STEEP = [[0, 1, 2], [20, 19, 4], [21, 22, 6]]


def delta_row():
    return {"kit": "sky130hd", "corner": "tt", "cell": INVERTER, "kind": "delta_delay", "related_pin": "A",
            "output": "Y", "sense": "negative_unate", "side": "-", "input_edge": "rise", "direction": "opposite",
            "victim_transition": "1.225e-10", "aggressor_transition": "1.225e-10", "net": "short"}


def glitch_row(kind="glitch_peak"):
    return {"kit": "sky130hd", "corner": "tt", "cell": INVERTER, "kind": kind, "related_pin": "", "output": "Y",
            "sense": "", "side": "A=1", "input_edge": "", "direction": "", "victim_transition": "",
            "aggressor_transition": "", "net": "short"}


def table(values, row=None, second=SKEW, scale=1e-12):
    row = row or delta_row()
    values = np.array(values, dtype=float) * scale
    first, second = np.array(COUPLING[:values.shape[0]]), np.array(second[:values.shape[1]])
    return {crosstalk.table_key(row): (row, first, second, values)}


def twisted(rows, columns, twist):
    """Sum of a coupling and a second-axis figure less a small twist, so no two corners of a cell agree."""
    return [[a + b - twist * i * j for j, b in enumerate(columns)] for i, a in enumerate(rows)]


def held(tables, coupling, second, ratio):
    (key, (row, *_)), = tables.items()
    return {"key": key, "kind": row["kind"], "coupling": coupling, "second": second, "model_ratio": ratio}


def near(expected):
    return pytest.approx(expected, rel=1e-6, abs=0)


def places(tables, held_out=()):
    return {point["place"]: (float(point["coupling_capacitance"]),
                             float(point["skew"] or point["aggressor_transition"]))
            for point in playback.choose(tables, list(held_out))}


# steepest interval

@pytest.mark.parametrize("values, expected", [
    (STEEP, (math.sqrt(2) * 1e-15, -0.5e-10)),
    (np.array(STEEP)[::-1, ::-1], (math.sqrt(8) * 1e-15, 0.5e-10)),
    ([[0, 20, 21], [1, 25, 30], [2, 22, 23]], (math.sqrt(2) * 1e-15, -0.5e-10))])
def test_steepest_interval_in_either_place_and_axis(values, expected):
    assert places(table(values))["steepest"] == near(expected)


# points that check nothing

def test_grid_nodes_and_flat_cells_are_not_chosen():
    # only the cell at the 30 ps corner changes
    flat = table([[10, 10, 10], [10, 10, 10], [10, 10, 30]])
    step = (math.sqrt(8) * 1e-15, 0.5e-10)
    assert places(flat) == {"steepest": near(step)}
    assert places(flat, [held(flat, 1.5e-15, -0.5e-10, 5.0)]) == {"steepest": near(step)}
    assert places(flat, [held(flat, 4e-15 * (1 + 1e-10), 1e-10, 5.0)]) == {"steepest": near(step)}
    single = next(iter(flat.values()))
    assert not playback.checkable(single, 4e-15, 1e-10)
    assert playback.checkable(single, 3e-15, 1e-10)
    assert not playback.checkable(single, 3e-15, 0.0)


# last changing interval

@pytest.mark.parametrize("change, coupling, skew", [
    (2.01, (math.sqrt(32) * 1e-15, -0.5e-10), (math.sqrt(2) * 1e-15, 1.5e-10)),
    (1.99, (math.sqrt(8) * 1e-15, -0.5e-10), (math.sqrt(2) * 1e-15, 0.5e-10))])
def test_last_interval_past_the_bound_along_each_axis(change, coupling, skew):
    values = twisted([0, 10, 14, 14 + change], [0, 20, 24, 24 + change], 0.1)
    chosen = places(table(values))
    assert chosen["last coupling"] == near(coupling)
    assert chosen["last second axis"] == near(skew)
    assert chosen["steepest"] == near((math.sqrt(2) * 1e-15, -0.5e-10))


# held-out location

@pytest.mark.parametrize("reverse", [False, True])
def test_held_out_with_the_largest_model_error(reverse):
    tables = table(STEEP)
    held_out = [held(tables, 1.5e-15, 0.3e-10, 0.4), held(tables, 3e-15, -0.7e-10, 1.7)]
    chosen = places(tables, held_out[::-1] if reverse else held_out)
    assert chosen["held-out"] == near((3e-15, -0.7e-10))


# glitch peak

@pytest.mark.parametrize("change, chosen", [(0.031, True), (0.029, False)])
def test_glitch_peak_bound_and_geometric_transition(change, chosen):
    values = twisted([0, 0.2, 0.2 + change], [0, 0.3, 0.35], 0.005)
    tables = table(values, glitch_row(), TRANSITION, 1.0) | table(values, glitch_row("glitch_width"), TRANSITION, 1.0)
    points = playback.choose(tables, [])
    assert {point["kind"] for point in points} == {"glitch_peak"}
    assert {point["skew"] for point in points} == {""}
    found = places(tables)
    assert found["steepest"] == near((math.sqrt(2) * 1e-15, 4e-11))
    if chosen:
        assert found["last coupling"] == near((math.sqrt(8) * 1e-15, 4e-11))
    else:
        # under the bound the last changing coupling interval is the first, whose point the steepest one already took
        assert "last coupling" not in found


# garbled held-out rows

@pytest.mark.parametrize("change", [{"key": None}, {"model_ratio": float("nan")}, {"model_ratio": float("inf")},
                                    {"model_ratio": "high"}, {"kind": "glitch_peak"}, {"coupling": 9e-15}])
def test_garbled_held_out_row_is_refused(change):
    tables = table(STEEP)
    entry = held(tables, 1.5e-15, 0.3e-10, 0.4) | change
    entry = {name: value for name, value in entry.items() if value is not None}
    with pytest.raises(PlaybackPointError):
        playback.choose(tables, [entry])


# the two sides of a break

def sides(before, after, lows, highs):
    tables = {}
    for branch, values in (("before", before), ("after", after)):
        row = dict(delta_row(), branch=branch, lows=np.array(lows), highs=np.array(highs))
        tables[(branch,)] = (row, np.array(COUPLING), np.array(SKEW), np.array(values, dtype=float) * 1e-12)
    return tables


def test_points_of_a_break_lie_on_their_own_side():
    before = twisted((0, 10, 40, 90), (0, 15, 45, 95), 2)
    after = twisted((0, 30, 70, 120), (0, 10, 30, 60), 1)
    # no break on the lightest row; at 8 fF it lies between 50 and 52 ps
    lows, highs = (math.nan, -40e-12, 10e-12, 50e-12), (math.nan, -38e-12, 12e-12, 52e-12)
    tables = sides(before, after, lows, highs)
    for branch in ("before", "after"):
        points = playback.choose({(branch,): tables[(branch,)]}, [])
        assert points
        for point in points:
            coupling, skew = float(point["coupling_capacitance"]), float(point["skew"])
            index = min(int(np.searchsorted(COUPLING, coupling, side="right")) - 1, 2)
            if math.isnan(lows[index]):
                assert branch == "before"
                continue
            share = (coupling - COUPLING[index]) / (COUPLING[index + 1] - COUPLING[index])
            low = lows[index] + share * (lows[index + 1] - lows[index])
            high = highs[index] + share * (highs[index + 1] - highs[index])
            assert skew < low if branch == "before" else skew > high
    placed = {(point["place"], point["coupling_capacitance"], point["skew"]) for point in playback.choose(tables, [])}
    # beside the bracket on the 8 fF row: half-way from 0 to 50 ps before it, and from 52 to 100 ps after it
    assert ("before break", "8e-15", "2.5e-11") in placed
    assert ("after break", "8e-15", "7.6e-11") in placed
