import math

import numpy as np
import pytest

from brisk_victim import cliff, crosstalk
from brisk_victim.cliff import AFTER, BEFORE, BOTH, CliffError
from brisk_victim.crosstalk import CrosstalkError, CrosstalkStudy, Limits, Track, Written
from brisk_victim.net import Net
from brisk_victim.stage import Arc

AOI = "sky130_fd_sc_hd__a21oi_1"


# the side label

def test_a_jump_and_a_smooth_fall_share_the_label():
    # a jump: the victim crossed, was pushed back and crossed last after the aggressor's 50 % point
    assert cliff.run_side(380e-12, 300e-12) == BEFORE
    # a smooth fall past the cliff: the victim crossed once, before the aggressor's 50 % point
    assert cliff.run_side(290e-12, 300e-12) == AFTER
    assert cliff.run_side(300.001e-12, 300e-12) == BEFORE
    assert cliff.run_side(299.999e-12, 300e-12) == AFTER


@pytest.mark.parametrize("last, middle", [(math.nan, 0.0), (0.0, math.inf)])
def test_a_label_from_a_garbled_time_fails(last, middle):
    with pytest.raises(CliffError):
        cliff.run_side(last, middle)


# a table with a cliff, a nose and a functional-glitch region, whose corners all differ

FIRST = (1e-15, 2e-15, 2.2e-15, 6e-15)
LOWS = (50e-12, 100e-12, 112e-12, 300e-12)
HIGHS = (51e-12, 101e-12, 113e-12, 302e-12)
BEFORE_AXIS = (-500e-12, -200e-12, -50e-12, 0.0)
AFTER_AXIS = (0.0, 100e-12, 400e-12)
BEFORE_VALUES = np.array([[1.0, 3.0, 7.0, 20.0], [2.0, 5.0, 11.0, 41.0], [2.5, 6.0, 13.0, 55.0],
                          [4.0, 9.0, 30.0, 190.0]]) * 1e-12
AFTER_VALUES = np.array([[9.0, 4.0, 0.5], [12.0, 5.0, 0.7], [17.0, 6.0, 0.8], [40.0, 8.0, 1.1]]) * 1e-12


def cliff_table():
    return Written(FIRST, BEFORE_AXIS, BEFORE_VALUES, True, AFTER_VALUES, AFTER_AXIS, LOWS, HIGHS,
                   (-400e-12, 600e-12), (2.2e-15, 112e-12), 7e-15)


def bilinear(first, second, values, x, y):
    i = max(k for k in range(len(first) - 1) if first[k] <= x)
    j = max(k for k in range(len(second) - 1) if second[k] <= y)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1]
            + u * v * values[i + 1][j + 1])


def cliff_by_hand(coupling, ends):
    i = max(k for k in range(len(FIRST) - 1) if FIRST[k] <= coupling)
    share = (coupling - FIRST[i]) / (FIRST[i + 1] - FIRST[i])
    return ends[i] + share * (ends[i + 1] - ends[i])


@pytest.mark.parametrize("coupling, skew, side", [
    # off the grid in both axes, before the cliff, a quarter of the way from 2.2 to 6 fF
    (3.15e-15, -100e-12, BEFORE),
    # the last interval of both axes on each side
    (5e-15, 230e-12, BEFORE),
    (5e-15, 500e-12, AFTER),
    # between two rows where the cliff moves from 100 to 112 ps
    (2.1e-15, 104e-12, BEFORE),
    (2.1e-15, 108e-12, AFTER),
    # just above and just below the nose at 2.2 fF
    (2.25e-15, 110e-12, BEFORE),
    (2.15e-15, 110e-12, AFTER)])
def test_a_cliff_table_read_by_hand(coupling, skew, side):
    table = cliff_table()
    low, high = cliff_by_hand(coupling, LOWS), cliff_by_hand(coupling, HIGHS)
    if side == BEFORE:
        expected = bilinear(FIRST, BEFORE_AXIS, BEFORE_VALUES, coupling, skew - low)
    else:
        expected = bilinear(FIRST, AFTER_AXIS, AFTER_VALUES, coupling, skew - high)
    read = cliff.reading(table, coupling, skew)
    assert read.side == side
    assert read.value == pytest.approx(expected, rel=1e-12)
    assert cliff.cliff_at(table, coupling) == pytest.approx((low, high), rel=1e-12)


def test_inside_the_last_halving_both_sides_stand_and_the_larger_is_the_value():
    table = cliff_table()
    # at 6 fF the bracket is 300 to 302 ps: 190 ps before it and 40 ps after it
    read = cliff.reading(table, 6e-15, 301e-12)
    assert read.side == BOTH
    assert (read.before, read.after, read.value) == pytest.approx((190e-12, 40e-12, 190e-12))
    # the larger in the other order
    swapped = Written(FIRST, BEFORE_AXIS, BEFORE_VALUES * 0.1, True, AFTER_VALUES, AFTER_AXIS, LOWS, HIGHS,
                      (-400e-12, 600e-12), None, None)
    read = cliff.reading(swapped, 6e-15, 301e-12)
    assert (read.before, read.after, read.value) == pytest.approx((19e-12, 40e-12, 40e-12))


def test_the_bracket_ends_belong_to_their_sides():
    table = cliff_table()
    assert cliff.reading(table, 6e-15, 300e-12).side == BEFORE
    assert cliff.reading(table, 6e-15, 302e-12).side == AFTER
    assert cliff.reading(table, 6e-15, 300.1e-12).side == BOTH


@pytest.mark.parametrize("coupling, skew, words", [
    (6.5e-15, 0.0, "between the last row"),
    (7e-15, 0.0, "functional-glitch region"),
    (9e-15, 0.0, "functional-glitch region"),
    (0.9e-15, 0.0, "outside"),
    (3e-15, -401e-12, "window"),
    (3e-15, 601e-12, "window")])
def test_a_query_outside_the_table_is_refused(coupling, skew, words):
    with pytest.raises(CliffError, match=words):
        cliff.reading(cliff_table(), coupling, skew)


def test_a_plain_table_reads_bilinearly_with_no_side():
    table = Written(FIRST, BEFORE_AXIS, BEFORE_VALUES, True)
    read = cliff.reading(table, 3e-15, -100e-12)
    assert read.side == ""
    assert read.value == pytest.approx(bilinear(FIRST, BEFORE_AXIS, BEFORE_VALUES, 3e-15, -100e-12))


# the cliff search on made-up runs

def cliff_track(stream=0):
    arc = Arc(AOI, "B1", "Y", "negative_unate", (("A1", 0), ("A2", 1)))
    return Track("delta", Net("short", (1.5e-15, 2.5e-15), (40.0,)), stream, arc=arc, input_edge="fall",
                 direction="opposite", victim_transition=1.225e-10, aggressor_transition=1.225e-10,
                 lower=(0.1e-15, -200e-12), upper=(6e-15, 600e-12))


class Searching:
    """A study whose runs follow a made-up delta delay: before a cliff that moves with the coupling it follows the
    aggressor, with three crossings from the threshold coupling up, and after it is nearly nothing."""
    cell = AOI
    drive = CrosstalkStudy.drive
    scanned = CrosstalkStudy.scanned
    halve = CrosstalkStudy.halve
    row_search = CrosstalkStudy.row_search
    early_edge = CrosstalkStudy.early_edge
    cliff_search = CrosstalkStudy.cliff_search
    trace_cliffs = CrosstalkStudy.trace_cliffs
    largest_row = CrosstalkStudy.largest_row
    dead = CrosstalkStudy.dead
    table_couplings = CrosstalkStudy.table_couplings
    scan_step = CrosstalkStudy.scan_step
    cliff_width = CrosstalkStudy.cliff_width
    cliff_bracket = CrosstalkStudy.cliff_bracket
    side = CrosstalkStudy.side

    def __init__(self, threshold=1e-15, fail_at=None, limits=Limits(coupling_points=4), region=30e-12):
        self.limits = limits
        self.threshold = threshold
        self.fail_at = fail_at
        self.region = region
        self.requests = []

    def place(self, coupling):
        return 100e-12 + 50e-12 * math.log(coupling / 1e-15)

    def value(self, coupling, skew):
        if skew <= self.place(coupling):
            crossings = 3 if coupling >= self.threshold and skew > self.place(coupling) - self.region else 1
            return {"delta": 0.5 * (skew + 200e-12) + 20e-12, "crossings": crossings, "side": BEFORE}
        return {"delta": 0.2e-12, "crossings": 1, "side": AFTER}

    def run_side(self, track, coupling, skew, value):
        return value["side"]

    def simulate(self, requests):
        self.requests += requests
        outcomes = []
        for _, coupling, skew, _ in requests:
            if self.fail_at is not None and skew >= self.fail_at:
                outcomes.append((None, "did not settle", 1))
            else:
                outcomes.append((self.value(coupling, skew), "", 1))
        return outcomes


def traced(study, track=None):
    track = track or cliff_track()
    study.tracks = [track]
    study.trace_cliffs()
    return track


def test_the_top_row_is_scanned_and_halved_to_the_last_halving():
    study = Searching()
    track = cliff_track()
    search = study.cliff_search(track)
    points = next(search)
    assert len(points) == 17 and {coupling for coupling, _ in points} == {6e-15}
    traced(study, track)
    top = track.cliffs[-1]
    # 17 points 50 ps apart, then six halvings to 0.78 ps
    assert top["coupling"] == 6e-15 and top["halvings"] == 6
    assert top["low"] <= study.place(6e-15) < top["high"]
    assert top["high"] - top["low"] == pytest.approx(50e-12 / 64)


def test_the_cliff_is_found_on_every_start_row_and_its_runs_are_kept():
    study = Searching()
    track = traced(study)
    starts = np.geomspace(0.1e-15, 6e-15, 4)
    couplings = [row["coupling"] for row in track.cliffs]
    for coupling in starts:
        assert any(math.isclose(coupling, row, rel_tol=1e-12) for row in couplings)
    for row in track.cliffs:
        assert row["low"] <= study.place(row["coupling"]) < row["high"]
        assert row["high"] - row["low"] <= 50e-12 / 64 * (1 + 1e-9)
    assert track.scan_runs == len(study.requests) == len(track.scanned)
    assert not track.cliff_problems


def test_a_row_is_added_where_the_linear_cliff_misses_the_searched_one():
    study = Searching()
    track = traced(study)
    rows = track.cliffs
    # the made-up cliff is linear in log coupling, so between 1.53 and 6 fF the line in coupling misses it by about
    # 20 ps at 3.03 fF, far beyond the last halving, and rows are added there
    assert any(1.53e-15 < row["coupling"] < 6e-15 for row in rows)
    for below, above in zip(rows, rows[1:]):
        middle = math.sqrt(below["coupling"] * above["coupling"])
        line = crosstalk.linear(below, above, middle)
        assert abs(line - study.place(middle)) < 12e-12


def test_a_spent_count_of_rounds_lists_the_table():
    track = traced(Searching(limits=Limits(coupling_points=4, cliff_rounds=0)))
    assert any("rounds of rows between rows" in problem for problem in track.cliff_problems)


class Smooth(Searching):
    """A smooth fall with one crossing everywhere, 20 ps a picosecond at its steepest."""

    def value(self, coupling, skew):
        side = BEFORE if skew <= self.place(coupling) else AFTER
        delta = 50e-12 * (1 + math.tanh((self.place(coupling) - skew) / 5e-12))
        return {"delta": delta, "crossings": 1, "side": side}


def test_a_smooth_fall_has_its_cliff_on_every_row_and_no_nose():
    study = Smooth()
    track = traced(study)
    assert len(track.cliffs) >= 4 and track.nose is None
    for row in track.cliffs:
        assert row["low"] <= study.place(row["coupling"]) < row["high"]
        assert not row["region"]


class Gentle(Searching):
    """A fall of 1 ps over 100 ps, within the bound across any interval."""

    def value(self, coupling, skew):
        side = BEFORE if skew <= self.place(coupling) else AFTER
        return {"delta": 1e-12 * (1 + math.tanh((self.place(coupling) - skew) / 100e-12)), "crossings": 1,
                "side": side}


def test_a_step_within_its_bound_on_every_row_is_no_cliff():
    study = Gentle()
    track = traced(study)
    assert track.cliffs == [] and "within its bound" in track.cliff_note
    # the scan at the largest coupling and two or three runs on each lower start row, no halving, no row between
    # rows
    assert 17 + 3 * 2 <= track.scan_runs <= 17 + 3 * 3


class Fading(Searching):
    """The made-up jump above 3 fF, and below it a fall within its bound."""

    def value(self, coupling, skew):
        if coupling > 3e-15:
            return Searching.value(self, coupling, skew)
        return Gentle.value(self, coupling, skew)


def test_rows_of_a_track_with_a_cliff_are_halved_to_the_last_halving():
    # the start rows below 3 fF stop their halving on a step within the bound, and once the top row shows a cliff
    # they are halved on, so that no bracket hides what lies inside it
    track = traced(Fading())
    assert all(row["high"] - row["low"] <= 50e-12 / 64 * (1 + 1e-9) for row in track.cliffs)
    assert any(row["coupling"] < 3e-15 for row in track.cliffs)


class Leaving(Searching):
    """A cliff that leaves the window's early end below 0.5 fF."""

    def place(self, coupling):
        return -190e-12 + 300e-12 * math.log(coupling / 0.5e-15) / math.log(12)


def test_a_cliff_that_leaves_the_window_closes_its_row_on_the_window_end():
    study = Leaving()
    track = traced(study)
    lowest = track.cliffs[0]
    assert lowest["coupling"] == pytest.approx(0.1e-15)
    assert lowest["clamped"] == "early" and lowest["low"] == lowest["high"] == -200e-12
    # the whole row lies after the cliff, except its very end
    assert list(study.side(track, [0.1e-15, 0.1e-15], [-150e-12, 500e-12])) == [AFTER, AFTER]


def test_a_region_on_the_top_row_alone_has_its_nose_below_it():
    study = Searching(threshold=4e-15)
    track = traced(study)
    nose = track.nose
    assert nose["state"] == "inside"
    assert 4e-15 <= nose["coupling"] and nose["free"] < 4e-15
    # four halvings of the coupling ratio between the rows at 1.53 and 6 fF
    assert nose["coupling"] / nose["free"] == pytest.approx((6 / 1.533) ** (1 / 16), rel=1e-3)
    assert nose["early"][0] < nose["skew"]


def test_a_region_reaching_the_lowest_row_has_its_nose_below_the_couplings():
    track = traced(Searching(threshold=0.05e-15))
    assert track.nose == {"state": "below", "coupling": pytest.approx(0.1e-15)}


def test_the_early_edge_of_the_region_is_halved():
    study = Searching(region=30e-12)
    track = traced(study)
    top = track.cliffs[-1]
    early = top["early"]
    edge = study.place(6e-15) - 30e-12
    assert early[0] <= edge < early[1] and early[1] - early[0] <= 50e-12 / 64 * (1 + 1e-9)


def test_a_spent_count_of_widenings_lists_the_table():
    class Far(Searching):
        def place(self, coupling):
            return 550e-12 if coupling > 3e-15 else -150e-12

    track = traced(Far(limits=Limits(coupling_points=4, cliff_widenings=1)))
    assert any("widenings" in problem for problem in track.cliff_problems)


def test_a_failed_search_run_stops_the_study():
    with pytest.raises(CrosstalkError, match="cliff search run"):
        traced(Searching(fail_at=550e-12))


@pytest.mark.parametrize("skew, side", [(100e-12, BEFORE), (200e-12, AFTER), (151e-12, BOTH)])
def test_side_of_a_point_by_the_rows(skew, side):
    track = cliff_track()
    track.cliffs = [{"coupling": 2e-15, "low": 100e-12, "high": 102e-12},
                    {"coupling": 6e-15, "low": 300e-12, "high": 304e-12}]
    # a quarter of the way from 2 to 6 fF the bracket is 150 to 152.5 ps
    assert list(CrosstalkStudy.side(Searching(), track, [3e-15], [skew])) == [side]
    track.cliffs = []
    assert list(CrosstalkStudy.side(Searching(), track, [3e-15], [skew])) == [""]


# the functional-glitch region

class Glitching:
    """A study whose glitch peak grows in proportion to the coupling, 0.9 V at the crossing coupling."""
    cell = AOI
    functional_glitch = CrosstalkStudy.functional_glitch
    final_state = CrosstalkStudy.final_state

    class corner:
        vdd = 1.8

    class table:
        inputs = ("A1", "A2", "B1")

    def __init__(self, crossing, limits=Limits(), fail=False):
        self.crossing = crossing
        self.limits = limits
        self.fail = fail
        self.functional_runs = 0
        self.requests = []
        track = cliff_track()
        holder = Track("glitch", track.net, 1, state=(("A1", 0), ("A2", 1), ("B1", 0)),
                       quiet=type("Quiet", (), {"output": "Y"})())
        self.tracks = [track, holder]

    def simulate(self, requests):
        self.requests += requests
        if self.fail:
            return [(None, "did not settle", 1) for _ in requests]
        return [({"peak": -0.9 * coupling / self.crossing, "width": 1e-10}, "", 1) for _, coupling, _, _ in requests]


def test_the_functional_glitch_starts_where_a_run_crosses_half_the_supply():
    study = Glitching(3e-15)
    study.functional_glitch()
    track = study.tracks[0]
    functional = track.functional
    # confirmed by its own run, and the coupling below it ends the track
    assert abs(functional["peak"]) >= 0.9 and functional["coupling"] >= 3e-15
    assert functional["below"] < 3e-15 and abs(functional["peak_below"]) < 0.9
    assert track.upper[0] == functional["below"]
    # six halvings of the ratio 60 between 0.1 and 6 fF
    assert functional["coupling"] / functional["below"] == pytest.approx(60 ** (1 / 64), rel=1e-9)


@pytest.mark.parametrize("crossing, functional", [(6.001e-15, False), (6e-15, True)])
def test_a_glitch_just_short_of_half_the_supply_is_no_functional_glitch(crossing, functional):
    study = Glitching(crossing)
    study.functional_glitch()
    assert (study.tracks[0].functional is not None) is functional
    assert study.functional_runs == (1 if not functional else 1 + 1 + 6)


def test_a_glitch_that_crosses_at_the_lowest_coupling_leaves_no_delta_delay():
    study = Glitching(0.05e-15)
    study.functional_glitch()
    track = study.tracks[0]
    assert track.functional["all"] and CrosstalkStudy.dead(study, track)


def test_a_failed_functional_glitch_run_fails_the_table():
    study = Glitching(3e-15, fail=True)
    study.functional_glitch()
    assert any("functional-glitch run" in problem for problem in study.tracks[0].cliff_problems)


# the gate on the side each run shows

def side_row(side, own, ratio=0.1, place="unseen"):
    return {"kind": "delta_delay", "key": "xtalk:a/delta_delay", "coupling": 3e-15, "second": 1e-10,
            "simulated": 5e-11, "model": 5e-11, "table": 5e-11, "model_ratio": ratio, "table_ratio": ratio,
            "side": side, "run_side": own, "side_miss": side in (BEFORE, AFTER) and own != side, "place": place}


def side_verdict(rows, nodes=()):
    track = {"label": "a", "kind": "delta", "failed": [], "held_out": len(rows), "stop": "stop rule",
             "stop_worst": {"figure": "delta_delay", "source": "leave-one-out", "ratio": 0.4},
             "tables": {"delta_delay": {"key": "xtalk:a/delta_delay", "converged": True}}, "unseen": list(rows),
             "nodes": list(nodes)}
    return crosstalk.judge({"tracks": [track]})["xtalk:a/delta_delay"]


@pytest.mark.parametrize("rows", [[side_row(BEFORE, AFTER), side_row(AFTER, AFTER)],
                                  [side_row(AFTER, AFTER), side_row(BEFORE, AFTER)],
                                  [side_row(AFTER, BEFORE), side_row(BEFORE, BEFORE)]])
def test_a_run_on_the_other_side_than_the_table_reads_fails_its_table(rows):
    verdict = side_verdict(rows)
    assert not verdict.passed
    assert any("side of the cliff" in problem for problem in verdict.problems)


def test_a_run_inside_the_last_halving_or_on_the_read_side_passes():
    assert side_verdict([side_row(BOTH, AFTER), side_row(BEFORE, BEFORE), side_row(AFTER, AFTER)]).passed
    assert not side_verdict([side_row(BOTH, AFTER)], [side_row(BEFORE, AFTER, place="node")]).passed


class Judging:
    """A study with one cliff table whose model reads the table and whose runs show the side they are given."""
    judged = CrosstalkStudy.judged
    run_sides = CrosstalkStudy.run_sides

    def __init__(self, track):
        self.track = track

    def key(self, track, kind):
        return "xtalk:a/delta_delay"

    def figure(self, kind, target):
        return target

    def targets(self, kind, values):
        return np.array([value["delta"] for value in values])

    def run_side(self, track, coupling, second, value):
        return value["side"]

    def predict(self, kind, track, couplings, seconds, sides=None, deviation=True):
        return np.array([cliff_table().read(c, s).value for c, s in zip(couplings, seconds)]), None


@pytest.mark.parametrize("own, simulated", [(BEFORE, 190e-12), (AFTER, 40e-12)])
def test_a_run_inside_the_last_halving_is_judged_at_its_own_side(own, simulated):
    track = cliff_track()
    track.cliffs = [{"coupling": 6e-15, "low": 300e-12, "high": 302e-12}]
    study = Judging(track)
    row, = study.judged(track, {(0, "delta_delay"): cliff_table()},
                        [(6e-15, 301e-12, {"delta": simulated, "side": own, "crossings": 1})], "unseen")
    assert row["side"] == BOTH and not row["side_miss"]
    assert row["table"] == pytest.approx(simulated) and row["table_ratio"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("skew, own, miss", [(100e-12, AFTER, True), (100e-12, BEFORE, False),
                                             (500e-12, BEFORE, True), (500e-12, AFTER, False)])
def test_judged_rows_name_a_side_miss(skew, own, miss):
    track = cliff_track()
    track.cliffs = [{"coupling": 6e-15, "low": 300e-12, "high": 302e-12}]
    study = Judging(track)
    row, = study.judged(track, {(0, "delta_delay"): cliff_table()},
                        [(5e-15, skew, {"delta": 1e-11, "side": own, "crossings": 1})], "unseen")
    assert row["side_miss"] is miss and row["run_side"] == own


# the written file

@pytest.fixture
def writing(sky130, tmp_path):
    """A study with one opposite-aggressor track of a21oi_1, for writing its table."""
    study = CrosstalkStudy(sky130, "tt", AOI, build_root=tmp_path)
    study.receiver_capacitance = 2e-15
    track = next(track for track in study.tracks if track.kind == "delta" and track.direction == "opposite")
    track.anchors = ((1e-15, 50e-12, 100e-12, 180e-12), (6e-15, 200e-12, 400e-12, 600e-12))
    study.tracks = [track]
    return study, track


def test_a_cliff_table_reads_the_same_from_its_file(writing, tmp_path):
    study, track = writing
    table = cliff_table()
    path = tmp_path / "tables.csv"
    crosstalk.write_csv(path, crosstalk.table_rows(study, {(track.stream, "delta_delay"): table}))
    tables = crosstalk.read_tables(path)
    key = next(iter(tables))[:-1]
    back = crosstalk.written(tables, key)
    assert back.window == pytest.approx(table.window) and back.nose == pytest.approx(table.nose)
    assert back.functional == pytest.approx(table.functional)
    for coupling, skew in ((3.15e-15, -100e-12), (5e-15, 500e-12), (2.1e-15, 104e-12), (6e-15, 301e-12)):
        assert cliff.reading(back, coupling, skew).value == pytest.approx(table.read(coupling, skew).value, rel=1e-6)
        assert cliff.reading(back, coupling, skew).side == table.read(coupling, skew).side


def test_a_side_of_a_cliff_without_its_other_side_is_refused(writing, tmp_path):
    study, track = writing
    rows = [row for row in crosstalk.table_rows(study, {(track.stream, "delta_delay"): cliff_table()})
            if row["branch"] == "before"]
    path = tmp_path / "tables.csv"
    crosstalk.write_csv(path, rows)
    with pytest.raises(CrosstalkError, match="no other side"):
        crosstalk.read_tables(path)
    rows[0]["cliff_low"] = "garbled"
    crosstalk.write_csv(path, rows)
    with pytest.raises(CrosstalkError, match="garbled"):
        crosstalk.read_tables(path)


def test_a_same_direction_track_is_scanned_at_its_largest_coupling_alone():
    study = Searching()
    track = cliff_track()
    track.direction = "same"
    traced(study, track)
    assert track.cliffs == [] and track.scan_runs == 17
    assert {coupling for coupling, _, _ in track.scanned} == {6e-15}
