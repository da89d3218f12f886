import math

import numpy as np
import pytest

from brisk_victim import crosstalk
from brisk_victim.crosstalk import CrosstalkError, CrosstalkStudy, Limits, Track, Written, bracket_at, read_branches
from brisk_victim.net import Net
from brisk_victim.stage import Arc

AOI = "sky130_fd_sc_hd__a21oi_1"


def run(delta, crossings=1):
    return {"delta": delta, "crossings": crossings}


# the widest step

def test_widest_step_in_either_order():
    runs = [(0.0, run(1e-12)), (1e-10, run(5e-12)), (2e-10, run(40e-12)), (3e-10, run(41e-12))]
    assert [skew for skew, _ in crosstalk.widest_step(runs)] == [1e-10, 2e-10]
    assert [skew for skew, _ in crosstalk.widest_step(runs[::-1])] == [1e-10, 2e-10]
    with pytest.raises(CrosstalkError):
        crosstalk.widest_step(runs[:1])


def test_widest_step_takes_a_change_of_crossings_before_a_wider_smooth_step():
    runs = [(0.0, run(1e-12)), (1e-10, run(30e-12)), (2e-10, run(34e-12)), (3e-10, run(40e-12, 3))]
    assert [skew for skew, _ in crosstalk.widest_step(runs)] == [2e-10, 3e-10]
    assert [skew for skew, _ in crosstalk.widest_step(runs[::-1])] == [2e-10, 3e-10]


# a break keeps its step at the last halving, and must be beyond its bound

@pytest.mark.parametrize("before, after, previous, expected", [
    (30e-12, 10e-12, 20e-12 / 0.76, True), (30e-12, 10e-12, 20e-12 / 0.74, False),
    (10e-12, 30e-12, 20e-12 / 0.76, True), (10e-12, 30e-12, 20e-12 / 0.74, False),
    (40e-12, 37.9e-12, 2.1e-12, True), (40e-12, 38.1e-12, 1.9e-12, False),
    (38.1e-12, 40e-12, 1.9e-12, False)])
def test_break_just_past_its_limits(before, after, previous, expected):
    # 2 ps is the bound below 40 ps
    assert crosstalk.is_break(before, after, previous) is expected


# the bracket between rows

ROWS = [{"coupling": 2e-15, "low": 100e-12, "high": 102e-12}, {"coupling": 6e-15, "low": 300e-12, "high": 304e-12}]


def test_bracket_read_linearly_between_rows_and_absent_outside():
    low, high = bracket_at(ROWS, [2e-15, 3e-15, 6e-15, 1e-15, 7e-15])
    # a quarter of the way from 2 to 6 fF
    assert low[:3] == pytest.approx([100e-12, 150e-12, 300e-12])
    assert high[:3] == pytest.approx([102e-12, 152.5e-12, 304e-12])
    assert np.isnan(low[3:]).all() and np.isnan(high[3:]).all()


# reading a table with a break

def broken_table():
    first = (1e-15, 2e-15, 6e-15)
    second = (0.0, 100e-12, 200e-12, 400e-12)
    before = np.array([[1.0, 2.0, 4.0, 8.0], [3.0, 5.0, 9.0, 17.0], [6.0, 11.0, 19.0, 35.0]]) * 1e-12
    after = np.array([[1.5, 2.5, 4.5, 8.5], [0.5, 0.7, 0.9, 1.3], [0.2, 0.3, 0.6, 1.1]]) * 1e-12
    lows = (math.nan, 100e-12, 300e-12)
    highs = (math.nan, 102e-12, 304e-12)
    return Written(first, second, before, True, after, lows, highs)


def bilinear(grid, i, j, u, v):
    return ((1 - u) * (1 - v) * grid[i][j] + u * (1 - v) * grid[i + 1][j] + (1 - u) * v * grid[i][j + 1]
            + u * v * grid[i + 1][j + 1])


def test_break_read_before_it_off_the_grid_in_both_axes():
    table = broken_table()
    # a quarter from 2 to 6 fF, where the bracket is 150 to 152.5 ps; half-way from 0 to 100 ps of skew
    expected = bilinear(table.values, 1, 0, 0.25, 0.5)
    assert read_branches(table, 3e-15, 50e-12) == pytest.approx(expected)


def test_break_read_after_it_in_the_last_interval_of_both_axes():
    table = broken_table()
    # three quarters from 2 to 6 fF (bracket 250 to 253 ps), half-way from 200 to 400 ps
    expected = bilinear(table.after, 1, 2, 0.75, 0.5)
    assert read_branches(table, 5e-15, 300e-12) == pytest.approx(expected)
    assert read_branches(table, 6e-15, 400e-12) == pytest.approx(1.1e-12)


def test_break_fades_where_one_row_has_none():
    table = broken_table()
    # between 1 and 2 fF the lower row has no bracket, so the 2 fF row's bracket, 100 to 102 ps, stands
    assert read_branches(table, 1.5e-15, 300e-12) == pytest.approx(bilinear(table.after, 0, 2, 0.5, 0.5))
    assert read_branches(table, 1.5e-15, 50e-12) == pytest.approx(bilinear(table.values, 0, 0, 0.5, 0.5))


def test_break_absent_where_no_row_has_one():
    table = broken_table()
    table = Written(table.first, table.second, table.values, True, table.after, (math.nan, math.nan, 300e-12),
                    (math.nan, math.nan, 304e-12))
    assert read_branches(table, 1.5e-15, 300e-12) == pytest.approx(bilinear(table.values, 0, 2, 0.5, 0.5))


@pytest.mark.parametrize("coupling, skew, side", [(6e-15, 400e-12, "after"), (5e-15, 350e-12, "after"),
                                                  (6e-15, 200e-12, "before"), (4e-15, 100e-12, "before")])
def test_break_on_the_last_row_alone(coupling, skew, side):
    # a break found at the largest coupling only, bracket 300 to 304 ps, which stands down to 2 fF
    table = broken_table()
    table = Written(table.first, table.second, table.values, True, table.after, (math.nan, math.nan, 300e-12),
                    (math.nan, math.nan, 304e-12))
    grid = table.after if side == "after" else table.values
    u = (coupling - 2e-15) / 4e-15
    j = int(np.searchsorted(table.second, skew, side="right") - 1)
    j = min(j, len(table.second) - 2)
    v = (skew - table.second[j]) / (table.second[j + 1] - table.second[j])
    assert read_branches(table, coupling, skew) == pytest.approx(bilinear(grid, 1, j, u, v))


def test_inside_the_bracket_both_sides_stand():
    table = broken_table()
    before = bilinear(table.values, 1, 1, 0.25, 0.51)
    after = bilinear(table.after, 1, 1, 0.25, 0.51)
    # at 3 fF the bracket is 150 to 152.5 ps; the larger side is the sign-off value
    assert read_branches(table, 3e-15, 151e-12) == pytest.approx(max(before, after))
    assert read_branches(table, 3e-15, 151e-12, [3]) == pytest.approx(before)
    assert read_branches(table, 3e-15, 151e-12, [1]) == pytest.approx(after)


def test_break_read_outside_an_axis_is_refused():
    with pytest.raises(CrosstalkError):
        read_branches(broken_table(), 7e-15, 0.0)


# searching a row

def break_track(stream=0):
    arc = Arc(AOI, "B1", "Y", "negative_unate", (("A1", 0), ("A2", 1)))
    return Track("delta", Net("short", (1.5e-15, 2.5e-15), (40.0,)), stream, arc=arc, input_edge="fall",
                 direction="opposite", victim_transition=1.225e-10, aggressor_transition=1.225e-10,
                 lower=(0.1e-15, -200e-12), upper=(6e-15, 600e-12))


class Searching:
    """A study whose runs follow a made-up delta delay: a slope, and from threshold up a jump down to zero at a skew
    that moves with the coupling, with three crossings before it."""
    cell = AOI
    search_rows = CrosstalkStudy.search_rows
    scanned = CrosstalkStudy.scanned
    trace_breaks = CrosstalkStudy.trace_breaks

    def __init__(self, threshold=1e-15, fail_at=None, limits=Limits()):
        self.limits = limits
        self.threshold = threshold
        self.fail_at = fail_at
        self.requests = []

    def place(self, coupling):
        return 100e-12 + 50e-12 * math.log(coupling / 1e-15)

    def simulate(self, requests):
        self.requests += requests
        outcomes = []
        for _, coupling, skew, _ in requests:
            if self.fail_at is not None and skew >= self.fail_at:
                outcomes.append((None, "did not settle", 1))
            elif coupling >= self.threshold and skew <= self.place(coupling):
                outcomes.append((run(0.5 * (skew + 200e-12), 3), "", 1))
            else:
                outcomes.append((run(0.0), "", 1))
        return outcomes


def test_a_row_search_brackets_a_jump_and_keeps_its_runs():
    study = Searching()
    track = break_track()
    row, = study.search_rows([(track, 6e-15, -200e-12, 600e-12, 17)])
    place = study.place(6e-15)
    # 17 points 50 ps apart, then six halvings to 0.78 ps
    assert row["low"] <= place < row["high"] and row["high"] - row["low"] == pytest.approx(50e-12 / 64)
    assert row["jump"] and row["crossings"] == (3, 1)
    assert track.scan_runs == 17 + 6 and len(track.scanned) == 23 and len(study.requests) == 23


def test_a_smooth_slope_is_no_break():
    study = Searching(threshold=1.0)
    track = break_track()
    row, = study.search_rows([(track, 6e-15, -200e-12, 600e-12, 17)])
    assert not row["jump"]


class Steep(Searching):
    """A smooth delta delay whose slope reaches 20 ps a picosecond at the place, with no change of crossings."""

    def simulate(self, requests):
        self.requests += requests
        return [(run(100e-12 * math.tanh((self.place(coupling) - skew) / 5e-12)), "", 1)
                for _, coupling, skew, _ in requests]


def test_a_steep_smooth_slope_is_no_break():
    # after six halvings the step across 0.78 ps is still about 15 ps, far beyond the bound, but it halved
    row, = Steep().search_rows([(break_track(), 6e-15, -200e-12, 600e-12, 17)])
    assert abs(row["before"] - row["after"]) > 10e-12
    assert not row["jump"]


class Gap(Searching):
    """The made-up break, smoothed into a steep slope between 2.5 and 3.5 fF."""

    def simulate(self, requests):
        outcomes = Searching.simulate(self, [request for request in requests if not 2.5e-15 < request[1] < 3.5e-15])
        smooth = iter([(run(100e-12 * math.tanh((self.place(coupling) - skew) / 5e-12)), "", 1)
                       for _, coupling, skew, _ in requests if 2.5e-15 < coupling < 3.5e-15])
        self.requests += [request for request in requests if 2.5e-15 < request[1] < 3.5e-15]
        plain = iter(outcomes)
        return [next(smooth) if 2.5e-15 < request[1] < 3.5e-15 else next(plain) for request in requests]


def traced(study):
    """A break track traced by a made-up study, and the couplings of its break rows."""
    track = break_track()
    study.tracks = [track]
    study.trace_breaks()
    return track, [row["coupling"] for row in track.breaks]


def test_a_middle_row_without_a_break_is_not_kept():
    track, couplings = traced(Gap(threshold=0.45e-15))
    # as in the plain case, but the row at 3.03 fF finds a smooth step, so it is dropped and its halves are not
    # searched, and the bracket between 1.53 and 6 fF is read on the line between them
    assert couplings == pytest.approx([0.775e-15, 1.09e-15, 1.533e-15, 6e-15], rel=3e-3)
    assert all(row["jump"] for row in track.breaks)


def test_a_failed_search_run_stops_the_study():
    with pytest.raises(CrosstalkError, match="break search run"):
        Searching(fail_at=550e-12).search_rows([(break_track(), 6e-15, -200e-12, 600e-12, 17)])


def test_the_break_is_followed_down_to_where_it_vanishes():
    study = Searching(threshold=0.45e-15)
    track, couplings = traced(study)
    starts = np.geomspace(0.1e-15, 6e-15, 4)
    # start rows at 6, 1.53 and 0.39 fF: the last has no jump, so the vanishing coupling is halved once between
    # 0.39 and 1.53 fF (0.77 fF, a break). Between break rows the made-up break bends in log coupling: at 3.03 fF
    # it lies 11 ps from the line between 1.53 and 6 fF, so both halves are searched again, and at 1.09, 2.16 and
    # 4.27 fF it lies within 3 ps of the line, so they are not
    assert track.break_floor == pytest.approx(starts[1])
    middles = [math.sqrt(starts[1] * starts[2]), 1.09e-15, starts[2], 2.16e-15, 3.03e-15, 4.27e-15, starts[3]]
    assert couplings == pytest.approx(middles, rel=3e-3)
    for row in track.breaks:
        assert row["low"] <= study.place(row["coupling"]) < row["high"]


def test_side_of_a_point_by_the_bracket_and_its_crossings():
    study = Searching()
    track = break_track()
    track.breaks = [dict(row, before=1e-10, after=0.0, crossings=(3, 1), jump=True) for row in ROWS]
    sides = CrosstalkStudy.side(study, track, [3e-15, 3e-15, 1e-15, 3e-15, 3e-15], [100e-12, 200e-12, 500e-12,
                                                                                   151e-12, 151e-12],
                                [1, 1, 1, 3, 1])
    assert list(sides) == ["before", "after", "", "before", "after"]
    track.breaks = []
    assert list(CrosstalkStudy.side(study, track, [3e-15], [100e-12])) == [""]
