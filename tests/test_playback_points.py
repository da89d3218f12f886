import math

import numpy as np
import pytest

from brisk_victim import cliff, crosstalk, playback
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


# the two sides of a cliff

BEFORE_OFFSETS = (-1.6e-10, -1e-10, -0.5e-10, 0.0)
AFTER_OFFSETS = (0.0, 0.4e-10, 1e-10, 2.5e-10)
WINDOW = (-1e-10, 1.5e-10)
# the cliff moves 80 ps later from 1 to 8 fF, 10 ps wide
LOWS = (-60e-12, -20e-12, 20e-12, 60e-12)
HIGHS = (-50e-12, -10e-12, 30e-12, 70e-12)
# on the 1 and 2 fF rows the cliff has left the window at its early end, so the bracket was searched on two rows
CLAMPED_LOWS = (-100e-12, -100e-12, -20e-12, 60e-12)
CLAMPED_HIGHS = (-100e-12, -100e-12, -10e-12, 70e-12)
BEFORE = twisted((0, 10, 40, 90), (0, 15, 45, 95), 2)
AFTER = twisted((0, 30, 70, 120), (0, 10, 30, 60), 1)


def cliff_tables(before=BEFORE, after=AFTER, lows=LOWS, highs=HIGHS, window=WINDOW, nose=(3e-15, 0.0)):
    """Both sides of a cliff as read_tables gives them, each on its own skew axis from its end of the bracket."""
    row = delta_row()
    key = tuple(row.get(column, "") for column in crosstalk.TABLE_KEYS) + (row["aggressor_transition"],)
    tables = {}
    for branch, offsets, values in (("before", BEFORE_OFFSETS, before), ("after", AFTER_OFFSETS, after)):
        side = dict(row, branch=branch, lows=np.array(lows), highs=np.array(highs), window=window, nose=nose,
                    functional=None, quiet_delays=np.full(len(COUPLING), 50e-12))
        tables[key + (branch,)] = (side, np.array(COUPLING), np.array(offsets), np.array(values, dtype=float) * 1e-12)
    return tables


def cliff_table(tables):
    return crosstalk.written(tables, next(iter(tables))[:-1])


def placed(tables, held_out=()):
    return [(point["place"], float(point["coupling_capacitance"]), float(point["skew"]))
            for point in playback.choose(tables, list(held_out))]


def held_at(coupling, skew, ratio):
    return {"key": crosstalk.table_key(delta_row()), "kind": "delta_delay", "coupling": coupling, "second": skew,
            "model_ratio": ratio}


def end_at(ends, coupling):
    return float(np.interp(coupling, COUPLING, ends))


@pytest.mark.parametrize("lows, highs", [(LOWS, HIGHS), (CLAMPED_LOWS, CLAMPED_HIGHS)])
def test_points_of_a_cliff_read_their_own_side_outside_the_bracket(lows, highs):
    tables = cliff_tables(lows=lows, highs=highs)
    table = cliff_table(tables)
    held_out = [held_at(3e-15, 1e-10, 2.0)]
    points = placed(tables, held_out)
    assert {place.split()[0] for place, _, _ in points} == {"before", "after"}
    for place, coupling, skew in points:
        assert cliff.reading(table, coupling, skew).side == place.split()[0]
        assert not end_at(lows, coupling) < skew < end_at(highs, coupling)
        assert WINDOW[0] <= skew <= WINDOW[1]


def test_moving_cliff_searched_on_two_rows_puts_its_points_on_the_side_they_read():
    # the after side is steepest between 2 and 4 fF, where a rule that took a row pair with one searched bracket
    # as without a cliff would put every point on the before grid
    after = twisted((0, 5, 60, 70), (0, 10, 20, 25), 0.1)
    chosen = {place: (coupling, skew)
              for place, coupling, skew in placed(cliff_tables(after=after, lows=CLAMPED_LOWS, highs=CLAMPED_HIGHS))}
    coupling = math.sqrt(8) * 1e-15
    assert chosen["after steepest"] == near((coupling, 20e-12 + end_at(CLAMPED_HIGHS, coupling)))
    assert chosen["after steepest"][1] < CLAMPED_LOWS[2]
    table = cliff_table(cliff_tables(lows=CLAMPED_LOWS, highs=CLAMPED_HIGHS))
    assert cliff.reading(table, *chosen["after steepest"]).side == "after"

    # the before grid of the clamped rows lies before the window
    assert all(coupling > 2e-15 for place, (coupling, _) in chosen.items() if place.startswith("before"))


@pytest.mark.parametrize("nose, row", [
    ((3e-15, 0.0), 4e-15), ((2e-15, 0.0), 2e-15), ((2e-15 * (1 + 1e-6), 0.0), 4e-15), ((0.5e-15, 0.0), 1e-15),
    ((9e-15, 0.0), None), (None, None)])
def test_beside_the_cliff_and_near_the_nose_on_both_sides(nose, row):
    chosen = {place: (coupling, skew) for place, coupling, skew in placed(cliff_tables(nose=nose))}
    # half-way from the cliff to the next node of each side: 25 ps before its low end, 20 ps after its high end
    assert chosen["before cliff"] == near((8e-15, 35e-12))
    assert chosen["after cliff"] == near((8e-15, 90e-12))
    if row is None:
        assert "before nose" not in chosen and "after nose" not in chosen
    else:
        assert chosen["before nose"] == near((row, end_at(LOWS, row) - 25e-12))
        assert chosen["after nose"] == near((row, end_at(HIGHS, row) + 20e-12))


@pytest.mark.parametrize("held_out, taken", [
    ([(3e-15, 1e-10, 2.0)], "after"), ([(3e-15, -6e-11, 2.0)], "before"), ([(3e-15, 5e-12, 2.0)], None),
    ([(3e-15, 1e-10, 2.0), (3e-15, -6e-11, 1.9)], "after"), ([(3e-15, -6e-11, 1.9), (3e-15, 1e-10, 2.0)], "after"),
    ([(3e-15, 1e-10, 1.9), (3e-15, -6e-11, 2.0)], "before"), ([(3e-15, -6e-11, 2.0), (3e-15, 1e-10, 1.9)], "before")])
def test_worst_held_out_point_is_taken_on_its_own_side_only(held_out, taken):
    # at 3 fF the bracket runs from 0 to 10 ps
    tables = cliff_tables()
    chosen = {place: (coupling, skew) for place, coupling, skew in placed(tables, [held_at(*entry) for entry in held_out])}
    found = {place.split()[0] for place in chosen if place.endswith("held-out")}
    assert found == ({taken} if taken else set())
    if taken:
        worst = max(held_out, key=lambda entry: entry[2])
        assert chosen[f"{taken} held-out"] == near(worst[:2])


@pytest.mark.parametrize("branch", ["before", "after"])
@pytest.mark.parametrize("rows, interval", [((0, 30, 32, 50), 0), ((0, 18, 20, 50), 2)])
def test_steepest_interval_of_a_side_in_either_order(branch, rows, interval):
    # the twist puts the steepest step next to the cliff on each side
    twist, offset, ends = (-0.1, -25e-12, LOWS) if branch == "before" else (0.1, 20e-12, HIGHS)
    values = twisted(rows, (0, 3, 6, 9), twist)
    tables = cliff_tables(**{branch: values})
    chosen = {place: (coupling, skew) for place, coupling, skew in placed(tables)}
    coupling = math.sqrt(COUPLING[interval] * COUPLING[interval + 1])
    assert chosen[f"{branch} steepest"] == near((coupling, offset + end_at(ends, coupling)))


@pytest.mark.parametrize("branch, place, share, chosen", [
    ("before", "before steepest", 1 + 1e-6, True), ("before", "before steepest", 1 - 1e-6, False),
    ("after", "after cliff", 1 + 1e-6, True), ("after", "after cliff", 1 - 1e-6, False)])
def test_window_just_past_a_point_of_each_side(branch, place, share, chosen):
    # the steepest point before the cliff stands 25 ps before its low end at the geometric middle of 1 and 2 fF
    values = twisted((0, 30, 32, 50), (0, 3, 6, 9), -0.1)
    coupling = math.sqrt(2) * 1e-15 if branch == "before" else 8e-15
    skew = -25e-12 + end_at(LOWS, coupling) if branch == "before" else 90e-12
    window = (skew * share, WINDOW[1]) if branch == "before" else (WINDOW[0], skew * share)
    found = {name: (at, value) for name, at, value in placed(cliff_tables(before=values, window=window))}
    assert (place in found) is chosen
    if chosen:
        assert found[place] == near((coupling, skew))


def test_cliff_tables_from_the_csv_reader(tmp_path):
    tables = cliff_tables()
    rows = []
    for key, (row, first, second, values) in tables.items():
        for i, coupling in enumerate(first):
            for j, offset in enumerate(second):
                entry = {column: "" for column in crosstalk.COLUMNS}
                entry.update({column: value for column, value in row.items() if column in crosstalk.COLUMNS})
                entry.update(coupling_capacitance=crosstalk.number(coupling), skew=crosstalk.number(offset),
                             value=crosstalk.number(values[i, j]), cliff_low=crosstalk.number(LOWS[i]),
                             cliff_high=crosstalk.number(HIGHS[i]), window_early=crosstalk.number(WINDOW[0]),
                             window_late=crosstalk.number(WINDOW[1]), nose_coupling="3e-15", nose_skew="0",
                             quiet_delay="5e-11")
                rows.append(entry)
    path = tmp_path / "tables.csv"
    crosstalk.write_csv(path, rows)
    assert playback.choose(crosstalk.read_tables(path), []) == playback.choose(tables, [])


def garbled(tables, change):
    key = next(iter(tables))
    row, first, second, values = tables[key]
    if change == "other side":
        return {key: tables[key]}
    if change == "branch":
        return {key[:-1] + ("after",) if name == key else name: table for name, table in tables.items()}
    if change == "axis":
        return tables | {key: (row, first, second - 1e-12, values)}
    if change == "bracket":
        return tables | {key: (dict(row, highs=row["highs"] + 1e-12), first, second, values)}
    if change == "missing bracket":
        lows = np.array(row["lows"])
        lows[0] = math.nan
        return {name: (dict(table[0], lows=lows), *table[1:]) for name, table in tables.items()}
    return {name: (dict(table[0], window=None), *table[1:]) for name, table in tables.items()}


@pytest.mark.parametrize("change", ["other side", "branch", "axis", "bracket", "missing bracket", "window"])
def test_garbled_cliff_is_refused(change):
    with pytest.raises(PlaybackPointError):
        playback.choose(garbled(cliff_tables(), change), [])


@pytest.mark.parametrize("coupling, skew", [(9e-15, 1e-10), (3e-15, 2e-10)])
def test_held_out_point_outside_a_cliff_table_is_refused(coupling, skew):
    with pytest.raises(PlaybackPointError):
        playback.choose(cliff_tables(), [held_at(coupling, skew, 2.0)])
