import csv
import importlib.util
import io
import json
import os
import re
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import pytest

from brisk_victim import pending as pending_list
from brisk_victim.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "xtalk_playback.py"
POINTS = CASES / "playback_points.csv"
TABLE = CASES / "playback_table.csv"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
DELTA_KEY = f"xtalk:sky130hd/tt/{INVERTER}/delta_delay/A/Y/negative_unate/-/rise/opposite/5e-11/5e-11/n2"
SAME_KEY = f"xtalk:sky130hd/tt/{INVERTER}/delta_delay/A/Y/negative_unate/-/rise/same/5e-11/5e-11/n2"
GLITCH_KEY = f"xtalk:sky130hd/tt/{INVERTER}/glitch_peak/Y/A=1/n2"
HIGH_KEY = f"xtalk:sky130hd/tt/{INVERTER}/glitch_peak/Y/A=0/n2"
FIGURE_KEY = f"xtalk:sky130hd/tt/{INVERTER}/delta_delay"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
VDD = 1.8


def load_bench():
    spec = importlib.util.spec_from_file_location("xtalk_playback", BENCH)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


playback = load_bench()


@pytest.fixture(scope="session")
def models(tmp_path_factory):
    """Model header of sky130hd tt and the clkinv_8 .subckt cut from the kit's netlist."""
    kit = load_kit("sky130hd")
    folder = tmp_path_factory.mktemp("playback_models")
    header = folder / "header.sp"
    header.write_text("\n".join(kit.model_lines("tt")) + "\n")
    lines = kit.netlist.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", INVERTER])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    netlist = folder / f"{INVERTER}.sp"
    netlist.write_text("\n".join(lines[start:end + 1]) + "\n")
    return header, netlist


def environment(models, folder):
    header, netlist = models
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder / "run"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "25"}


def write_case(folder, points, table, pending, left_out=None):
    """pending holds keys, listed as not built, or (key, reason) pairs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tables" / "tt").mkdir(parents=True, exist_ok=True)
    if table is not None:
        (folder / "tables" / "tt" / f"{INVERTER}.csv").write_text(table)
    if left_out is not None:
        (folder / "tables" / "tt" / f"{INVERTER}.left-out.csv").write_text(left_out)
    (folder / "points.csv").write_text(points)
    rows = [(entry, "not built") if isinstance(entry, str) else entry for entry in pending]
    (folder / "pending").write_text("# crosstalk rows\n" + "".join(f"{key}  {reason}\n" for key, reason in rows))
    return Namespace(kit="sky130hd", points=str(folder / "points.csv"), tables=str(folder / "tables"),
                     pending=str(folder / "pending"), cell=None)


def run_bench(folder, models, points, table, pending=(), left_out=None):
    write_case(folder, points, table, pending, left_out)
    completed = subprocess.run(
        [sys.executable, str(BENCH), "--kit", "sky130hd", "--points", "points.csv", "--tables", "tables",
         "--pending", "pending", "--jobs", "2"], cwd=folder, env=dict(os.environ, **environment(models, folder)),
        capture_output=True, text=True, timeout=300)
    return completed


def figures(text):
    return {match.group(1): float(match.group(2)) for line in text.splitlines() if (match := FIGURE.match(line))}


def plan(folder, models, monkeypatch, points, table, pending=(), left_out=None):
    arguments = write_case(folder, points, table, pending, left_out)
    for name, value in environment(models, folder).items():
        monkeypatch.setenv(name, value)
    setting = playback.prepare(arguments)
    return setting, *playback.plan(arguments, setting)


def failed(completed, words):
    assert completed.returncode != 0, completed.stdout
    assert not figures(completed.stdout), completed.stdout
    assert words in completed.stderr, completed.stderr


# tables as rows

def case_rows(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def rows_text(rows, columns):
    handle = io.StringIO()
    writer = csv.DictWriter(handle, columns, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return handle.getvalue()


def table_text(rows):
    return rows_text(rows, playback.TABLE_COLUMNS)


def points_text(rows):
    return rows_text(rows, playback.POINT_COLUMNS)


BASE_ROWS = case_rows(TABLE)
BASE_POINTS = case_rows(POINTS)
DELTA_ROW = BASE_ROWS[0]
GLITCH_ROW = BASE_ROWS[4]
DELTA_POINT = BASE_POINTS[0]
GLITCH_POINT = BASE_POINTS[1]


def grid(base, first, second, value, **changes):
    """Rows of one table over coupling capacitance and the kind's second axis."""
    name = "skew" if base["kind"] == "delta_delay" else "aggressor_transition"
    return [dict(base, coupling_capacitance=repr(c), **{name: repr(s)}, value=repr(value(c, s)), **changes)
            for c in first for s in second]


def judged(kind, table, simulated, index):
    row = dict(DELTA_POINT if kind == "delta_delay" else GLITCH_POINT)
    point = playback.Point(index + 2, row, kind, row["place"], 1.5e-14, 0.0, {}, {})
    return playback.Outcome(playback.Job(index, point, table, {}), simulated)


# reading

@pytest.mark.parametrize("damage, words", [
    ("garbled value", "is not a number"),
    ("garbled point", "is not a number"),
    ("missing column", "lacks column receiver_node"),
    ("empty file", "is empty"),
    ("missing file", "not found"),
    ("missing row", "is not a full grid"),
    ("repeated row", "appear twice"),
])
def test_damaged_inputs_fail(tmp_path, models, damage, words):
    points, table = POINTS.read_text(), TABLE.read_text()
    if damage == "garbled value":
        table = table.replace(",1.3e-11\n", ",1.3e-1l\n")
    elif damage == "garbled point":
        points = points.replace(",1.5e-14,1e-11,", ",1.5e-14,1e-1x,")
    elif damage == "missing column":
        rows = [{name: value for name, value in row.items() if name != "receiver_node"} for row in BASE_ROWS]
        table = rows_text(rows, [name for name in playback.TABLE_COLUMNS if name != "receiver_node"])
    elif damage == "empty file":
        table = ""
    elif damage == "missing file":
        table = None
    elif damage == "missing row":
        table = table_text(BASE_ROWS[1:])
    elif damage == "repeated row":
        table = table_text(BASE_ROWS + [dict(BASE_ROWS[2], value="1.7e-11")])
    failed(run_bench(tmp_path, models, points, table), words)


@pytest.mark.parametrize("pending", [(), (FIGURE_KEY,)], ids=["no row", "figure row"])
def test_point_without_a_table_fails(tmp_path, models, pending):
    point = dict(DELTA_POINT, direction="same")
    completed = run_bench(tmp_path, models, points_text([point, GLITCH_POINT]), TABLE.read_text(), pending)
    failed(completed, "has no table in")
    assert f"no pending row {SAME_KEY}" in completed.stderr


def test_point_without_a_table_is_excused_by_a_pending_row(tmp_path, models, monkeypatch):
    point = dict(DELTA_POINT, direction="same")
    _, jobs, skipped = plan(tmp_path, models, monkeypatch, points_text([DELTA_POINT, point, GLITCH_POINT]),
                            TABLE.read_text(), pending=[SAME_KEY])
    assert [(item.point.kind, item.point.row["direction"]) for item in jobs] == [
        ("delta_delay", "opposite"), ("glitch_peak", "")]
    assert [(item.row["direction"], key) for item, key in skipped] == [("same", SAME_KEY)]


def test_listed_table_present_in_the_csv_is_skipped(tmp_path, models, monkeypatch):
    points = points_text([DELTA_POINT, GLITCH_POINT, GLITCH_HIGH])
    _, jobs, skipped = plan(tmp_path, models, monkeypatch, points, played_tables((0.0, 0.0, 0.0, 0.0)),
                            pending=[HIGH_KEY])
    assert [item.point.line for item in jobs] == [2, 3]
    assert [(item.line, key) for item, key in skipped] == [(4, HIGH_KEY)]


def test_only_excused_points_print_no_figure(tmp_path, models):
    points = [dict(DELTA_POINT, net="n9"), dict(GLITCH_POINT, net="n9")]
    pending = [key.replace("/n2", "/n9") for key in (DELTA_KEY, GLITCH_KEY)]
    completed = run_bench(tmp_path, models, points_text(points), TABLE.read_text(), pending)
    failed(completed, "no judged delta_delay point")


@pytest.mark.parametrize("row, key", [
    (dict(DELTA_POINT, side="A1=0 A2=1", victim_transition="1.225e-10"),
     f"xtalk:sky130hd/tt/{INVERTER}/delta_delay/A/Y/negative_unate/A1=0,A2=1/rise/opposite/1.225e-10/5e-11/n2"),
    (BASE_POINTS[2], "xtalk:sky130hd/tt/sky130_fd_sc_hd__a21oi_1/glitch_peak/Y/A1=1,A2=1,B1=0/n2"),
], ids=["two-pin side", "glitch"])
def test_table_key_by_hand(row, key):
    assert playback.table_key(row, "sky130hd", "tt") == key


def test_no_worst_figure_over_an_empty_kind():
    with pytest.raises(playback.PlaybackError, match="no judged delta_delay point"):
        playback.figures([judged("glitch_peak", 0.1, 0.1, 0)], [])


@pytest.mark.parametrize("change, words", [
    ({"coupling_capacitance": "2.5e-14"}, "coupling_capacitance 2.5e-14 is outside"),
    ({"skew": "-1e-11"}, "skew -1e-11 is outside"),
])
def test_point_outside_an_axis_is_refused(tmp_path, models, change, words):
    points = points_text([dict(DELTA_POINT, **change), GLITCH_POINT])
    failed(run_bench(tmp_path, models, points, TABLE.read_text()), words)


def test_glitch_point_outside_the_transition_axis_is_refused(tmp_path, models):
    points = points_text([DELTA_POINT, dict(GLITCH_POINT, aggressor_transition="8e-11")])
    failed(run_bench(tmp_path, models, points, TABLE.read_text()), "aggressor_transition 8e-11 is outside")


# tables left out for a miss at playback

PLAYBACK_ROW = ("misses at playback: 1.67 times its bound at its steepest committed point (table 116.4 ps against "
                "107.4 ps simulated)")
LOOSE_FIGURE = re.compile(r"^\s*(?:\w+\.)?[A-Za-z_]\w*\s*=")


def same_rows():
    return [dict(row, direction="same") for row in BASE_ROWS[:4]]


def left_out(outcome, key):
    outcome.job.left_out = key
    return outcome


def test_table_left_out_for_a_miss_at_playback_is_planned_from_its_own_file(tmp_path, models, monkeypatch):
    points = points_text([DELTA_POINT, GLITCH_POINT, EXCUSED, GLITCH_HIGH])
    _, jobs, skipped = plan(tmp_path, models, monkeypatch, points, TABLE.read_text(),
                            pending=[(SAME_KEY, PLAYBACK_ROW), HIGH_KEY], left_out=table_text(same_rows()))
    assert [(job.point.line, job.left_out) for job in jobs] == [(2, ""), (3, ""), (4, SAME_KEY)]
    assert jobs[2].circuit["text"]["direction"] == "same"
    assert [(point.line, key) for point, key in skipped] == [(5, HIGH_KEY)]


def test_left_out_file_missing_or_without_the_listed_table_fails(tmp_path, models):
    points = points_text([DELTA_POINT, GLITCH_POINT, EXCUSED])
    listed = [(SAME_KEY, PLAYBACK_ROW)]
    failed(run_bench(tmp_path / "absent", models, points, TABLE.read_text(), listed),
           f"{INVERTER}.left-out.csv: crosstalk table not found")
    completed = run_bench(tmp_path / "other", models, points, TABLE.read_text(), listed,
                          left_out=table_text(BASE_ROWS[:4]))
    failed(completed, f"though pending row {SAME_KEY} names a miss at playback")


def test_points_of_left_out_tables_alone_print_no_figure(tmp_path, models):
    points = points_text([EXCUSED, GLITCH_POINT])
    completed = run_bench(tmp_path, models, points, TABLE.read_text(), [(SAME_KEY, PLAYBACK_ROW)],
                          left_out=table_text(same_rows()))
    failed(completed, "no judged delta_delay point")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_left_out_tables_have_their_own_worst_and_stay_out_of_the_figures(order):
    # written: 0.3 of a 2 ps bound and 4 mV; left out: 0.3 and 1.2 of a 2 ps bound on one table and 36 mV, 1.2 of
    # 30 mV, on another
    written = [judged("delta_delay", 10.6e-12, 10e-12, 0), judged("glitch_peak", 0.104, 0.1, 1)]
    same = [left_out(judged("delta_delay", 10.6e-12, 10e-12, 2), SAME_KEY),
            left_out(judged("delta_delay", 12.4e-12, 10e-12, 3), SAME_KEY)]
    high = left_out(judged("glitch_peak", 0.136, 0.1, 4), HIGH_KEY)
    lines = playback.figures(written + [same[order[0]], high, same[order[1]]], [])
    assert figures("\n".join(lines)) == pytest.approx({"delta_delay_worst_ratio": 0.3, "glitch_peak_worst_mv": 4.0,
                                                       "delta_delay_side_misses": 0},
                                                       rel=1e-5)
    assert f"left-out table {SAME_KEY}: worst 1.2 of its bound over 2 points" in lines
    assert f"left-out table {HIGH_KEY}: worst 1.2 of its bound over 1 point" in lines
    assert "delta_delay: 1 judged, 0 excused, 2 played back from left-out tables" in lines
    assert not [line for line in lines if line.startswith("left-out") and LOOSE_FIGURE.match(line)]


def test_left_out_figures_are_read_back_by_the_pending_check(tmp_path):
    assert (playback.LEFT_OUT, playback.LEFT_OUT_COLUMNS, playback.PLAYBACK_MISS) == (
        pending_list.PLAYED_BACK, tuple(pending_list.PLAYED_COLUMNS), pending_list.PLAYBACK_MISS)
    folder = tmp_path / "spec" / "xtalk_clkinv_8" / "tt"
    folder.mkdir(parents=True)
    playback.write_left_out(folder / playback.LEFT_OUT, [judged("delta_delay", 10.6e-12, 10e-12, 0)])
    assert pending_list.played_back(tmp_path) == {}
    outcomes = [judged("delta_delay", 10.6e-12, 10e-12, 0),
                left_out(judged("delta_delay", 12.4e-12, 10e-12, 1), SAME_KEY),
                left_out(judged("glitch_peak", 0.103, 0.1, 2), HIGH_KEY)]
    playback.write_left_out(folder / playback.LEFT_OUT, outcomes)
    found = {key: ratio for key, (ratio, _) in pending_list.played_back(tmp_path).items()}
    assert found == pytest.approx({SAME_KEY: 1.2, HIGH_KEY: 0.1}, rel=1e-6)


# interpolation worked by hand

FIRST_AXIS = (1e-14, 2e-14, 4e-14)
SECOND_AXIS = (1e-11, 2e-11, 5e-11)
HAND_GRID = {(1e-14, 1e-11): 1, (1e-14, 2e-11): 3, (1e-14, 5e-11): 4,
             (2e-14, 1e-11): 2, (2e-14, 2e-11): 7, (2e-14, 5e-11): 5,
             (4e-14, 1e-11): 6, (4e-14, 2e-11): 8, (4e-14, 5e-11): 12}


@pytest.mark.parametrize("coupling, skew, hand", [
    # first intervals at u = 0.25, v = 0.2: 0.6 + 0.4 + 0.45 + 0.35
    (1.25e-14, 1.2e-11, 1.8),
    # last intervals at u = 0.75, v = 0.8: 0.35 + 1.2 + 1.0 + 7.2
    (3.5e-14, 4.4e-11, 9.75),
    (4e-14, 5e-11, 12.0),
])
def test_bilinear_interpolation_by_hand(tmp_path, models, monkeypatch, coupling, skew, hand):
    rows = [dict(DELTA_ROW, coupling_capacitance=repr(c), skew=repr(s), value=repr(v * 1e-12))
            for (c, s), v in reversed(HAND_GRID.items())]
    point = dict(DELTA_POINT, coupling_capacitance=repr(coupling), skew=repr(skew))
    table = table_text(rows + BASE_ROWS[4:])
    _, jobs, _ = plan(tmp_path, models, monkeypatch, points_text([point, GLITCH_POINT]), table)
    assert jobs[0].table == pytest.approx(hand * 1e-12, rel=1e-12)


# the quiet delay from which a table's skew is taken

QUIET_DELAYS = {1e-14: 80e-12, 2e-14: 100e-12, 4e-14: 160e-12}


def quiet_rows(**changes):
    return [dict(DELTA_ROW, coupling_capacitance=repr(c), skew=repr(s), value=repr(v * 1e-12),
                 quiet_delay=repr(QUIET_DELAYS[c]), **changes) for (c, s), v in HAND_GRID.items()]


def aggressor_after_victim(deck):
    """The aggressor ramp's start less the victim ramp's, from the pwl sources of a coupled deck."""
    starts = {}
    for line in deck.splitlines():
        words = line.replace("(", " ").replace(")", " ").split()
        if words[:1] in (["v_input"], ["v_aggressor"]):
            starts[words[0]] = float(words[words.index("pwl") + 3])
    return starts["v_aggressor"] - starts["v_input"]


@pytest.mark.parametrize("coupling, hand", [
    # off the rows at u = 0.25, and in the last interval at u = 0.75: 100 + 0.75 * 60
    (1.25e-14, 85e-12), (3.5e-14, 145e-12), (4e-14, 160e-12)])
def test_quiet_delay_read_between_rows_by_hand(tmp_path, models, monkeypatch, coupling, hand):
    point = dict(DELTA_POINT, coupling_capacitance=repr(coupling), skew="2e-11")
    _, jobs, _ = plan(tmp_path, models, monkeypatch, points_text([point, GLITCH_POINT]),
                      table_text(quiet_rows() + BASE_ROWS[4:]))
    assert jobs[0].quiet_delay == pytest.approx(hand, rel=1e-12)


def test_aggressor_placed_by_the_quiet_delay(tmp_path, models, monkeypatch):
    # the same victim and aggressor ramps, so the aggressor starts skew plus quiet delay after the victim
    point = dict(DELTA_POINT, coupling_capacitance="2e-14", skew="2e-11")
    setting, jobs, _ = plan(tmp_path, models, monkeypatch, points_text([point, GLITCH_POINT]),
                            table_text(quiet_rows() + BASE_ROWS[4:]))
    deck = playback.DECKS["delta_delay"](jobs[0], setting, 0)
    assert aggressor_after_victim(deck) == pytest.approx(120e-12, rel=1e-9)


def test_rows_of_one_coupling_that_differ_in_quiet_delay_fail(tmp_path, models):
    rows = quiet_rows()
    rows[4] = dict(rows[4], quiet_delay="1.01e-10")
    completed = run_bench(tmp_path, models, points_text([DELTA_POINT, GLITCH_POINT]), table_text(rows + BASE_ROWS[4:]))
    failed(completed, "differ in quiet_delay")


def test_delta_row_without_a_quiet_delay_fails(tmp_path, models):
    rows = [dict(row, quiet_delay="") if row["kind"] == "delta_delay" else row for row in BASE_ROWS]
    failed(run_bench(tmp_path, models, points_text([DELTA_POINT, GLITCH_POINT]), table_text(rows)),
           "leaves quiet_delay empty")


# a delta-delay table with a cliff, read by hand

# each side on its own skew axis, from the row's low end before the cliff and from its high end after it
BEFORE_SKEWS = (-4e-11, -1e-11, 0.0)
AFTER_SKEWS = (0.0, 1e-11, 4e-11)
BEFORE_GRID = {1e-14: (2, 5, 7), 2e-14: (3, 8, 12), 4e-14: (6, 10, 90)}
AFTER_GRID = {1e-14: (30, 22, 9), 2e-14: (40, 25, 11), 4e-14: (52, 33, 14)}
CLIFF = {1e-14: ("1e-11", "1.2e-11"), 2e-14: ("1.2e-11", "1.5e-11"), 4e-14: ("1.6e-11", "2e-11")}
WINDOW = {"window_early": "-2e-11", "window_late": "5e-11"}


def cliff_rows(**changes):
    rows = []
    for branch, skews, grid in (("before", BEFORE_SKEWS, BEFORE_GRID), ("after", AFTER_SKEWS, AFTER_GRID)):
        for coupling, values in grid.items():
            low, high = CLIFF[coupling]
            rows += [dict(DELTA_ROW, coupling_capacitance=repr(coupling), skew=repr(skew), value=repr(value * 1e-12),
                          branch=branch, cliff_low=low, cliff_high=high, **WINDOW, **changes)
                     for skew, value in zip(skews, values)]
    return rows


def cliff_jobs(folder, models, monkeypatch, places, rows=None):
    points = [dict(DELTA_POINT, coupling_capacitance=repr(coupling), skew=repr(skew)) for coupling, skew in places]
    table = table_text((cliff_rows() if rows is None else rows) + BASE_ROWS[4:])
    setting, jobs, _ = plan(folder, models, monkeypatch, points_text(points + [GLITCH_POINT]), table)
    return setting, jobs[:-1]


def run_of(job, simulated, run_side):
    return playback.Outcome(job, simulated, run_side=run_side)


def test_table_columns_are_the_schema_columns():
    assert playback.TABLE_COLUMNS == tuple(json.loads((ROOT / "doc" / "xtalk-schema.json").read_text())["columns"])


@pytest.mark.parametrize("coupling, skew, side, hand", [
    # bracket 1.1 to 1.35e-11 at u = 0.5; before grid at -1.4 - 1.1 = -2.5e-11, v = 0.5: 0.5 + 0.75 + 1.25 + 2.0
    (1.5e-14, -1.4e-11, "before", 4.5),
    # bracket 1.4 to 1.75e-11 at u = 0.5; after grid at 2.25 - 1.75 = 0.5e-11, v = 0.5: 10 + 13 + 6.25 + 8.25
    (3e-14, 2.25e-11, "after", 37.5),
    # last intervals, bracket 1.5 to 1.875e-11 at u = 0.75; after grid at 4 - 1.875 = 2.125e-11, v = 0.375:
    # 3.90625 + 15.46875 + 1.03125 + 3.9375
    (3.5e-14, 4e-11, "after", 24.34375),
    # last intervals before the cliff, at 1 - 1.5 = -0.5e-11, v = 0.5: 1.0 + 3.75 + 1.5 + 33.75
    (3.5e-14, 1e-11, "before", 40.0),
    # the cliff moves between the rows: 1.25e-11 lies inside the 2e-14 row's bracket but before the bracket 1.3 to
    # 1.625e-11 at u = 0.25; at -0.05e-11, v = 0.95: 0.3 + 0.125 + 8.55 + 21.375
    (2.5e-14, 1.25e-11, "before", 30.35),
    # and 1.7e-11 lies inside the 4e-14 row's bracket but after the one at u = 0.25; at 0.075e-11, v = 0.075:
    # 27.75 + 12.025 + 1.40625 + 0.61875
    (2.5e-14, 1.7e-11, "after", 41.8),
], ids=["before", "after", "last intervals after", "last intervals before", "before where the cliff moves",
        "after where the cliff moves"])
def test_cliff_is_read_on_the_point_side(tmp_path, models, monkeypatch, coupling, skew, side, hand):
    _, jobs = cliff_jobs(tmp_path, models, monkeypatch, [(coupling, skew)])
    assert jobs[0].reading.side == side
    assert jobs[0].table == pytest.approx(hand * 1e-12, rel=1e-12)


def test_cliff_reading_against_one_worked_by_hand(tmp_path, models, monkeypatch):
    # bilinear on the after grid at the skew less the cliff's high end, read linearly between the rows
    coupling, skew = 2.6e-14, 3.1e-11
    u = (coupling - 2e-14) / 2e-14
    high = 1.5e-11 + u * (2e-11 - 1.5e-11)
    v = (skew - high - 1e-11) / 3e-11
    lower = AFTER_GRID[2e-14][1] + v * (AFTER_GRID[2e-14][2] - AFTER_GRID[2e-14][1])
    upper = AFTER_GRID[4e-14][1] + v * (AFTER_GRID[4e-14][2] - AFTER_GRID[4e-14][1])
    _, jobs = cliff_jobs(tmp_path, models, monkeypatch, [(coupling, skew)])
    assert jobs[0].table == pytest.approx((lower + u * (upper - lower)) * 1e-12, rel=1e-12)


@pytest.mark.parametrize("coupling, skew, before, after, run_side", [
    # bracket 1.1 to 1.35e-11; both sides at their own end: before (7 + 12) / 2, after (30 + 40) / 2
    (1.5e-14, 1.2e-11, 9.5, 35.0, "before"),
    (1.5e-14, 1.2e-11, 9.5, 35.0, "after"),
    # bracket 1.4 to 1.75e-11, where the before side is the larger: (12 + 90) / 2 and (40 + 52) / 2
    (3e-14, 1.6e-11, 51.0, 46.0, "before"),
    (3e-14, 1.6e-11, 51.0, 46.0, "after"),
], ids=["after larger, before run", "after larger, after run", "before larger, before run",
        "before larger, after run"])
def test_point_inside_the_last_halving_is_judged_at_its_run_side(tmp_path, models, monkeypatch, coupling, skew,
                                                                 before, after, run_side):
    _, jobs = cliff_jobs(tmp_path, models, monkeypatch, [(coupling, skew)])
    reading = jobs[0].reading
    assert reading.side == "both"
    assert (reading.before, reading.after) == pytest.approx((before * 1e-12, after * 1e-12), rel=1e-12)
    assert jobs[0].table == pytest.approx(max(before, after) * 1e-12)
    own = (before if run_side == "before" else after) * 1e-12
    simulated = own + 1e-12
    lines = playback.figures([run_of(jobs[0], simulated, run_side), judged("glitch_peak", 0.1, 0.1, 1)], [])
    assert figures("\n".join(lines)) == pytest.approx(
        {"delta_delay_worst_ratio": 1e-12 / bound(simulated), "glitch_peak_worst_mv": 0.0,
         "delta_delay_side_misses": 0}, rel=1e-5)
    assert f"inside the cliff's last halving, judged on the {run_side} side that its run shows" in lines[0]


def test_clamped_row_and_a_functional_glitch_just_above_the_last_row_are_read(tmp_path, models, monkeypatch):
    # the 1e-14 row's cliff left the window at its early end, so its bracket closes on it
    rows = [dict(row, cliff_low="-2e-11", cliff_high="-2e-11", functional_glitch="4.0000001e-14")
            if row["coupling_capacitance"] == repr(1e-14) else dict(row, functional_glitch="4.0000001e-14")
            for row in cliff_rows()]
    _, jobs = cliff_jobs(tmp_path, models, monkeypatch, [(1e-14, 0.0)], rows)
    # after grid at 0 + 2e-11 = 2e-11, v = 1 / 3: 22 + (9 - 22) / 3
    assert jobs[0].reading.side == "after"
    assert jobs[0].table == pytest.approx((22 - 13 / 3) * 1e-12, rel=1e-12)


@pytest.mark.parametrize("coupling, skew, functional, words", [
    (2e-14, 5.1e-11, "", "skew 5.1e-11 s is outside the table's window -2e-11 to 5e-11 s"),
    (2e-14, -2.1e-11, "", "skew -2.1e-11 s is outside the table's window"),
    (5e-14, 2e-11, "", "coupling_capacitance 5e-14 is outside"),
    (5e-14, 2e-11, "5e-14", "lies in the functional-glitch region from 5e-14 F"),
    (4.5e-14, 2e-11, "5e-14", "lies between the last row 4e-14 F and the functional-glitch region"),
], ids=["after the window", "before the window", "above the rows", "functional glitch", "below a functional glitch"])
def test_point_the_cliff_rule_refuses_fails(tmp_path, models, coupling, skew, functional, words):
    point = dict(DELTA_POINT, coupling_capacitance=repr(coupling), skew=repr(skew))
    table = table_text(cliff_rows(functional_glitch=functional) + BASE_ROWS[4:])
    completed = run_bench(tmp_path, models, points_text([point, GLITCH_POINT]), table)
    failed(completed, words)
    assert f"coupling {coupling!r} F skew {skew!r} s" in completed.stderr


def test_bench_without_the_cliff_rule_fails(tmp_path, models):
    # a tree that holds the bench but no src/brisk_victim/cliff.py
    (tmp_path / "tree" / "benches").mkdir(parents=True)
    copy = tmp_path / "tree" / "benches" / BENCH.name
    copy.write_text(BENCH.read_text())
    write_case(tmp_path, POINTS.read_text(), TABLE.read_text(), ())
    completed = subprocess.run(
        [sys.executable, str(copy), "--kit", "sky130hd", "--points", "points.csv", "--tables", "tables",
         "--pending", "pending"], cwd=tmp_path, env=dict(os.environ, **environment(models, tmp_path)),
        capture_output=True, text=True, timeout=300)
    failed(completed, "cliff.py: the reading rule of crosstalk tables is not found")


def damage_cliff(rows, glitches, damage):
    """A cliff table and glitch rows with one column damaged."""
    after = [index for index, row in enumerate(rows) if row["branch"] == "after"]
    if damage == "one branch":
        rows = [row for row in rows if row["branch"] == "before"]
    elif damage == "one-ended bracket":
        rows[4]["cliff_high"] = ""
    elif damage == "low just above high":
        rows[4].update(cliff_low="1.2000001e-11", cliff_high="1.2e-11")
    elif damage == "garbled bracket":
        rows[4]["cliff_low"] = "1.2e-1x"
    elif damage == "bracket without a branch":
        rows = [dict(row, branch="") for row in rows if row["branch"] == "before"]
    elif damage == "sides differ in a bracket":
        rows[after[4]]["cliff_high"] = "1.4e-11"
    elif damage == "sides differ in coupling rows":
        rows = [row for index, row in enumerate(rows) if index not in after[6:]]
    elif damage == "before skew after its low end":
        rows[0]["skew"] = "1e-15"
    elif damage == "after skew before its high end":
        rows[after[0]]["skew"] = "-1e-15"
    elif damage == "branch on a glitch row":
        glitches = [dict(row, branch="before") for row in glitches]
    elif damage == "window on a glitch row":
        glitches = [dict(row, **WINDOW) for row in glitches]
    elif damage == "functional glitch on a glitch row":
        glitches = [dict(row, functional_glitch="5e-14") for row in glitches]
    elif damage == "nose on a glitch row":
        glitches = [dict(row, nose_coupling="3e-14", nose_skew="1.4e-11") for row in glitches]
    elif damage == "missing window":
        rows[3]["window_late"] = ""
    elif damage == "garbled window":
        rows[3]["window_early"] = "-2e-1l"
    elif damage == "window early just after late":
        rows = [dict(row, window_early="5.0000001e-11") for row in rows]
    elif damage == "window differs within a table":
        rows[after[2]]["window_late"] = "4.9e-11"
    elif damage == "one-ended nose":
        rows = [dict(row, nose_coupling="3e-14") for row in rows]
    elif damage == "garbled nose":
        rows = [dict(row, nose_coupling="3e-14", nose_skew="1.4e-1x") for row in rows]
    elif damage == "nose differs within a table":
        rows = [dict(row, nose_coupling="3e-14", nose_skew="1.4e-11") for row in rows[:-1]] + [
            dict(rows[-1], nose_coupling="3e-14", nose_skew="1.5e-11")]
    elif damage == "nose on a table without a cliff":
        rows = [dict(row, nose_coupling="3e-14", nose_skew="1.4e-11") for row in BASE_ROWS[:4]]
    elif damage == "functional glitch at the last row":
        rows = [dict(row, functional_glitch="4e-14") for row in rows]
    elif damage == "garbled functional glitch":
        rows = [dict(row, functional_glitch="5e-1x") for row in rows]
    elif damage == "functional glitch differs within a table":
        rows = [dict(row, functional_glitch="5e-14") for row in rows[1:]] + rows[:1]
    return rows, glitches


@pytest.mark.parametrize("damage, words", [
    ("one branch", "has the before side of a cliff and no after side"),
    ("one-ended bracket", "of a before row has an end empty"),
    ("low just above high", "cliff_low 1.2000001e-11 is above cliff_high 1.2e-11"),
    ("garbled bracket", "cliff_low: '1.2e-1x' is not a number"),
    ("bracket without a branch", "on a row without a branch"),
    ("sides differ in a bracket", "differ in the cliff's bracket"),
    ("sides differ in coupling rows", "differ in their coupling rows"),
    ("before skew after its low end", "skew 1e-15 of a before row lies after the cliff's low end"),
    ("after skew before its high end", "skew -1e-15 of an after row lies before the cliff's high end"),
    ("branch on a glitch row", "glitch_peak row fills branch"),
    ("window on a glitch row", "glitch_peak row fills window_early, window_late"),
    ("functional glitch on a glitch row", "glitch_peak row fills functional_glitch"),
    ("nose on a glitch row", "glitch_peak row fills nose_coupling, nose_skew"),
    ("missing window", "delta_delay row leaves window_late empty"),
    ("garbled window", "window_early: '-2e-1l' is not a number"),
    ("window early just after late", "window_early 5.0000001e-11 is after window_late 5e-11"),
    ("window differs within a table", "differ in window_late"),
    ("one-ended nose", "has one of the two empty"),
    ("garbled nose", "nose_skew: '1.4e-1x' is not a number"),
    ("nose differs within a table", "differ in nose_skew"),
    ("nose on a table without a cliff", "nose on a row without a branch"),
    ("functional glitch at the last row", "has a coupling row at 4e-14 F, though its functional glitch stands from"),
    ("garbled functional glitch", "functional_glitch: '5e-1x' is not a number"),
    ("functional glitch differs within a table", "differ in functional_glitch"),
])
def test_damaged_cliff_fails(tmp_path, models, damage, words):
    rows, glitches = damage_cliff(cliff_rows(), BASE_ROWS[4:], damage)
    completed = run_bench(tmp_path, models, points_text([DELTA_POINT, GLITCH_POINT]), table_text(rows + glitches))
    failed(completed, words)
    assert re.search(r"\.csv(:\d+)?: ", completed.stderr), completed.stderr


# the side a run shows

@pytest.mark.parametrize("shift, side", [(1e-15, "before"), (-1e-15, "after")])
def test_run_side_from_the_aggressor_middle_by_hand(tmp_path, models, monkeypatch, shift, side):
    # 50 ps ramps over 60 % of the swing last 83.33 ps, and the lead is a tenth of one, so the victim input's 50 %
    # point lies at 8.33 + 41.67 = 50 ps and the aggressor's at 50 ps plus the 10 ps skew and no quiet delay
    setting, jobs = cliff_jobs(tmp_path, models, monkeypatch, [(1.5e-14, 1e-11)], BASE_ROWS[:4])
    measured = {"coupled": 60e-12 + shift, "quiet": 55e-12, "coupled_end": 0.0, "quiet_end": 0.0}
    monkeypatch.setattr(playback, "run_ngspice", lambda *arguments: measured)
    delta, own = playback.simulate_delta(jobs[0], setting, tmp_path / "run", 0)
    assert (delta, own) == (pytest.approx(5e-12 + shift, rel=1e-9), side)


@pytest.mark.parametrize("place, run_side, miss", [
    ((1.5e-14, -1.4e-11), "after", "the table reads the before side of the cliff, its run shows the after side"),
    ((3e-14, 2.25e-11), "before", "the table reads the after side of the cliff, its run shows the before side"),
], ids=["before read, after run", "after read, before run"])
def test_side_miss_is_counted_and_named(tmp_path, models, monkeypatch, place, run_side, miss):
    _, jobs = cliff_jobs(tmp_path, models, monkeypatch, [place, place])
    table = jobs[0].table
    outcomes = [run_of(jobs[0], table, run_side), run_of(jobs[1], table, jobs[1].reading.side),
                judged("glitch_peak", 0.1, 0.1, 2)]
    lines = playback.figures(outcomes, [])
    assert lines[-3:] == ["delta_delay_worst_ratio = 0", "glitch_peak_worst_mv = 0", "delta_delay_side_misses = 1"]
    assert lines[0].endswith(f"ratio 0.0000; side miss: {miss}")
    assert lines[1].endswith(f"; {jobs[1].reading.side} side of the cliff, as its run shows")


def test_side_misses_in_both_orders_add_up_and_left_out_ones_stay_out(tmp_path, models, monkeypatch):
    places = [(1.5e-14, -1.4e-11), (3e-14, 2.25e-11), (1.5e-14, -1.4e-11)]
    _, jobs = cliff_jobs(tmp_path, models, monkeypatch, places)
    jobs[2].left_out = DELTA_KEY
    outcomes = [run_of(jobs[0], jobs[0].table, "after"), run_of(jobs[1], jobs[1].table, "before"),
                run_of(jobs[2], jobs[2].table, "after"), judged("glitch_peak", 0.1, 0.1, 3)]
    lines = playback.figures(outcomes, [])
    assert figures("\n".join(lines))["delta_delay_side_misses"] == 2
    assert lines[2].startswith("left-out grid delta_delay") and "side miss" in lines[2]


def test_no_side_miss_on_a_table_without_a_cliff():
    lines = playback.figures([judged("delta_delay", 10.6e-12, 10e-12, 0), judged("glitch_peak", 0.1, 0.1, 1)], [])
    assert lines[-1] == "delta_delay_side_misses = 0"
    assert lines[0].endswith("ratio 0.3000")


def test_point_of_a_cliff_table_without_its_run_side_fails(tmp_path, models, monkeypatch):
    _, jobs = cliff_jobs(tmp_path, models, monkeypatch, [(1.5e-14, -1.4e-11)])
    with pytest.raises(playback.PlaybackError, match="its run shows no side"):
        playback.figures([run_of(jobs[0], jobs[0].table, ""), judged("glitch_peak", 0.1, 0.1, 1)], [])


# judging

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_largest_in_either_order(order):
    # ratios 0.3 and 0.8 of a 2 ps bound, errors of 4 mV and 9 mV
    deltas = [judged("delta_delay", 10.6e-12, 10e-12, 0), judged("delta_delay", 11.6e-12, 10e-12, 1)]
    glitches = [judged("glitch_peak", 0.104, 0.1, 2), judged("glitch_peak", 0.109, 0.1, 3)]
    outcomes = [deltas[order[0]], glitches[order[0]], deltas[order[1]], glitches[order[1]]]
    printed = figures("\n".join(playback.figures(outcomes, [])))
    assert printed == pytest.approx({"delta_delay_worst_ratio": 0.8, "glitch_peak_worst_mv": 9.0,
                                    "delta_delay_side_misses": 0}, rel=1e-5)


@pytest.mark.parametrize("simulated, table, ratio", [
    (0.5e-12, 2.6e-12, 1.05),
    (0.5e-12, 2.4e-12, 0.95),
    (-0.5e-12, -2.6e-12, 1.05),
    (200e-12, 210.2e-12, 1.02),
    (200e-12, 209.8e-12, 0.98),
    (200e-12, 189.8e-12, 1.02),
])
def test_ratio_either_side_of_the_bound(simulated, table, ratio):
    outcomes = [judged("delta_delay", table, simulated, 0), judged("glitch_peak", 0.1, 0.1, 1)]
    printed = figures("\n".join(playback.figures(outcomes, [])))
    assert printed["delta_delay_worst_ratio"] == pytest.approx(ratio, rel=1e-5)
    assert (printed["delta_delay_worst_ratio"] > 1.0) == (ratio > 1.0)


@pytest.mark.parametrize("side, tie, level, start, extreme", [
    ("A=1", "vdd", "0", 0.0, "max"),
    ("A=0", "0", "1", VDD, "min"),
])
def test_glitch_direction_follows_the_quiet_level(tmp_path, models, monkeypatch, side, tie, level, start, extreme):
    rows = BASE_ROWS[:4] + [dict(row, side=side, quiet_level=level) for row in BASE_ROWS[4:]]
    setting, jobs, _ = plan(tmp_path, models, monkeypatch, points_text([DELTA_POINT, dict(GLITCH_POINT, side=side)]),
                            table_text(rows))
    text = playback.glitch_deck(jobs[1], setting, 0)
    ramp = re.search(r"^v_aggressor aggressor 0 pwl\(([^)]*)\)", text, re.MULTILINE).group(1).split()
    assert [float(ramp[1]), float(ramp[-1])] == [start, VDD - start]
    assert f".measure tran extreme {extreme} v(victim1)" in text
    assert f"\nxvictim {tie} 0 0 vdd vdd victim0 {INVERTER}\n" in text


# decks of cells by their ports

ONE_OUTPUT = {
    INVERTER: ({}, {}),
    "sky130_fd_sc_hd__a21oi_1": ({"related_pin": "A1", "side": "A2=1 B1=0", "receiver_pin": "A1"},
                                 {"side": "A1=1 A2=1 B1=0", "receiver_pin": "A1"}),
    "sky130_fd_sc_hd__mux2_2": ({"related_pin": "A0", "output": "X", "sense": "positive_unate", "side": "A1=0 S=0",
                                 "output_edge": "rise", "receiver_pin": "A0"},
                                {"output": "X", "side": "A0=0 A1=0 S=1", "receiver_pin": "A0"}),
}
ONE_OUTPUT_DECKS = CASES / "playback_one_output_decks.txt"


def cell_case(cell, delta, glitch):
    """A delta and a glitch point of a cell and its tables, from the clkinv_8 ones with the cell's own pins."""
    rows = [dict(row, cell=cell, receiver_cell=cell, **(delta if row["kind"] == "delta_delay" else glitch))
            for row in BASE_ROWS]
    points = [{name: value for name, value in dict(point, cell=cell, **changes).items()
               if name in playback.POINT_COLUMNS} for point, changes in ((DELTA_POINT, delta), (GLITCH_POINT, glitch))]
    return points, rows


def rendered(folder, monkeypatch, netlist, cell, points, rows):
    """The decks of a cell's points, planned against the cell's .subckt in netlist, with the header and netlist
    named without their folder so that the text does not depend on where the test runs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tables" / "tt").mkdir(parents=True, exist_ok=True)
    (folder / "tables" / "tt" / f"{cell}.csv").write_text(table_text(rows))
    (folder / "points.csv").write_text(points_text(points))
    (folder / "pending").write_text("# crosstalk rows\n")
    (folder / "header.sp").write_text("* models\n")
    environment = {"SIGNOFF_HEADER": folder / "header.sp", "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder / "run",
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": VDD, "SIGNOFF_TEMP": 25}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    arguments = Namespace(kit="sky130hd", points=str(folder / "points.csv"), tables=str(folder / "tables"),
                          pending=str(folder / "pending"), cell=cell)
    setting = playback.prepare(arguments)
    jobs, _ = playback.plan(arguments, setting)
    setting.update(header=Path("header.sp"), netlist=Path(Path(netlist).name))
    return [playback.DECKS[job.point.kind](job, setting, 0) for job in jobs]


def test_decks_of_one_output_cells_are_unchanged(tmp_path, monkeypatch, sky130):
    decks = []
    for cell, (delta, glitch) in ONE_OUTPUT.items():
        decks += rendered(tmp_path / cell, monkeypatch, sky130.netlist, cell, *cell_case(cell, delta, glitch))
    assert "".join(decks) == ONE_OUTPUT_DECKS.read_text()


TWO_OUTPUTS = CASES / "netlist_two_outputs.sp"
TWO_CELL = "nand_and_inverter"
TWO_INPUTS = ("A", "B", "CIN")
TWO_PORTS = ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
SUPPLY_NODES = {"0", "vdd"}
THREE_NODES = {"net_capacitance": "2e-15 3e-15 1e-15", "net_resistance": "300 200", "coupling_split": "0.4 0.3 0.3",
               "receiver_node": "2"}
# COUT = !(A B) and SUM = !CIN
TWO_OUTPUT_ROWS = {
    "COUT": ({"related_pin": "A", "output": "COUT", "side": "B=1 CIN=0", "receiver_pin": "A", **THREE_NODES},
             {"output": "COUT", "side": "A=1 B=1 CIN=0", "receiver_pin": "A", **THREE_NODES}),
    "SUM": ({"related_pin": "CIN", "output": "SUM", "side": "A=0 B=1", "receiver_pin": "B", **THREE_NODES},
            {"output": "SUM", "side": "A=0 B=1 CIN=1", "receiver_pin": "B", **THREE_NODES}),
}


def instances(deck):
    """Instance nodes by instance name and port, from the x lines of a deck."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            assert words[-1] == TWO_CELL and len(words) == len(TWO_PORTS) + 2, line
            found[words[0]] = dict(zip(TWO_PORTS, words[1:-1]))
    return found


def two_output_decks(folder, monkeypatch, output):
    return rendered(folder, monkeypatch, TWO_OUTPUTS, TWO_CELL, *cell_case(TWO_CELL, *TWO_OUTPUT_ROWS[output]))


def check_receivers(copies, prefix, output, receiver_pin):
    other = next(port for port in TWO_OUTPUT_ROWS if port != output)
    receivers = {name: nodes for name, nodes in copies.items() if name.startswith(f"x{prefix}_receiver")}
    assert sorted(receivers) == [f"x{prefix}_receiver1", f"x{prefix}_receiver2"]
    for name, nodes in receivers.items():
        k = name.removeprefix(f"x{prefix}_receiver")
        assert nodes[receiver_pin] == f"{prefix}{k}"
        assert [nodes[pin] for pin in TWO_INPUTS if pin != receiver_pin] == ["0", "0"]
        assert (nodes[output], nodes[other]) == (f"{prefix}_open{k}", f"{prefix}_open{k}_{other}")


@pytest.mark.parametrize("output", TWO_OUTPUT_ROWS)
def test_other_output_of_a_two_output_cell_is_open_in_the_delta_deck(tmp_path, monkeypatch, output):
    other = next(port for port in TWO_OUTPUT_ROWS if port != output)
    delta, _ = two_output_decks(tmp_path, monkeypatch, output)
    copies = instances(delta)
    assert (copies["xcoupled"][output], copies["xcoupled"][other]) == ("coupled0", f"coupled0_{other}")
    assert (copies["xquiet"][output], copies["xquiet"][other]) == ("quiet0", f"quiet0_{other}")
    check_receivers(copies, "coupled", output, TWO_OUTPUT_ROWS[output][0]["receiver_pin"])
    check_receivers(copies, "quiet", output, TWO_OUTPUT_ROWS[output][0]["receiver_pin"])

    # the two copies meet only on inputs and supplies
    coupled = {node for name, nodes in copies.items() if name.startswith("xcoupled") for node in nodes.values()}
    quiet = {node for name, nodes in copies.items() if name.startswith("xquiet") for node in nodes.values()}
    assert coupled & quiet <= SUPPLY_NODES | {"input"}

    # every output on a node of its own, and the open ones nowhere else in the deck
    words = delta.split()
    outputs = [nodes[port] for nodes in copies.values() for port in TWO_OUTPUT_ROWS]
    assert len(set(outputs)) == len(outputs) and not set(outputs) & SUPPLY_NODES
    assert [node for node in outputs if words.count(node) != 1] == ["coupled0", "quiet0"]


@pytest.mark.parametrize("output", TWO_OUTPUT_ROWS)
def test_other_output_of_a_two_output_cell_is_open_in_the_glitch_deck(tmp_path, monkeypatch, output):
    other = next(port for port in TWO_OUTPUT_ROWS if port != output)
    _, glitch = two_output_decks(tmp_path, monkeypatch, output)
    copies = instances(glitch)
    side = dict(word.split("=") for word in TWO_OUTPUT_ROWS[output][1]["side"].split())
    assert [copies["xvictim"][pin] for pin in TWO_INPUTS] == ["vdd" if side[pin] == "1" else "0" for pin in TWO_INPUTS]
    assert (copies["xvictim"][output], copies["xvictim"][other]) == ("victim0", f"victim0_{other}")
    check_receivers(copies, "victim", output, TWO_OUTPUT_ROWS[output][1]["receiver_pin"])
    words = glitch.split()
    outputs = [nodes[port] for nodes in copies.values() for port in TWO_OUTPUT_ROWS]
    assert len(set(outputs)) == len(outputs) and not set(outputs) & SUPPLY_NODES
    assert [node for node in outputs if words.count(node) != 1] == ["victim0"]


def two_output_row_fails(folder, monkeypatch, kind, change, words):
    delta, glitch = TWO_OUTPUT_ROWS["COUT"]
    if kind == "delta_delay":
        delta = dict(delta, **change)
    else:
        glitch = dict(glitch, **change)
    with pytest.raises(playback.PlaybackError, match=re.escape(words)):
        rendered(folder, monkeypatch, TWO_OUTPUTS, TWO_CELL, *cell_case(TWO_CELL, delta, glitch))


@pytest.mark.parametrize("kind, change, words", [
    ("delta_delay", {"related_pin": "D"}, "pin D is not an input port of the cell"),
    ("delta_delay", {"side": "B=1 D=0"}, "pin D is not an input port of the cell"),
    ("delta_delay", {"output": "Q"}, "output Q is not a signal port of the cell"),
    ("delta_delay", {"receiver_pin": "D"}, "pin D is not an input port of the cell"),
    ("glitch_peak", {"side": "A=1 B=1 D=0"}, "pin D is not an input port of the cell"),
    ("glitch_peak", {"output": "Q"}, "output Q is not a signal port of the cell"),
    ("glitch_peak", {"receiver_pin": "D"}, "pin D is not an input port of the cell"),
], ids=["related pin", "side pin", "output", "receiver pin", "glitch side pin", "glitch output", "glitch receiver pin"])
def test_two_output_row_naming_a_pin_the_cell_lacks_fails(tmp_path, monkeypatch, kind, change, words):
    two_output_row_fails(tmp_path, monkeypatch, kind, change, words)


@pytest.mark.parametrize("kind, change, words", [
    ("delta_delay", {"receiver_pin": "SUM"}, "receiver pin SUM is not one of the inputs the row names (A, B, CIN)"),
    ("delta_delay", {"receiver_pin": "COUT"}, "pin COUT is not an input port of the cell"),
    ("glitch_peak", {"side": "A=1 B=1", "receiver_pin": "CIN"},
     "receiver pin CIN is not one of the inputs the row names (A, B)"),
], ids=["other output", "measured output", "input the row leaves out"])
def test_receiver_pin_outside_the_row_inputs_fails(tmp_path, monkeypatch, kind, change, words):
    two_output_row_fails(tmp_path, monkeypatch, kind, change, words)


@pytest.mark.parametrize("kind, change, words", [
    ("delta_delay", {"side": "B=1"}, "the row names inputs A, B, where the cell's tables name A, B, CIN"),
    ("glitch_peak", {"side": "A=1 B=1"}, "the row names inputs A, B, where the cell's tables name A, B, CIN"),
], ids=["delta delay", "glitch"])
def test_row_that_leaves_out_an_input_fails(tmp_path, monkeypatch, kind, change, words):
    # the other kind's rows name every input, so the cell's inputs are known from its tables
    two_output_row_fails(tmp_path, monkeypatch, kind, change, words)


# ngspice on clkinv_8

DELTA_SAME = dict(DELTA_POINT, input_edge="fall", direction="same", place="steepest")
GLITCH_HIGH = dict(GLITCH_POINT, side="A=0", place="last")
EXCUSED = dict(DELTA_POINT, direction="same")
PLAYED = [DELTA_POINT, DELTA_SAME, GLITCH_POINT, GLITCH_HIGH, EXCUSED]
COUPLING = (1e-14, 2e-14)
SKEW = (0.0, 4e-11)
AGGRESSOR = (4e-11, 7e-11)


def played_rows(targets):
    """Rows of tables whose bilinear reading at each played point gives its target, with four unequal corners."""
    opposite, same, low, high = targets

    def delta(target):
        return lambda c, s: target + 1e-12 * (c - 1.5e-14) / 1e-14 + 0.5e-12 * (s - 1e-11) / 4e-11

    def glitch(target):
        return lambda c, s: target + 0.01 * (c - 1.5e-14) / 1e-14 + 0.004 * (s - 5e-11) / 3e-11

    rows = grid(DELTA_ROW, COUPLING, SKEW, delta(opposite))
    rows += grid(DELTA_ROW, COUPLING, SKEW, delta(same), input_edge="fall", output_edge="rise", direction="same")
    rows += grid(GLITCH_ROW, COUPLING, AGGRESSOR, glitch(low))
    rows += grid(GLITCH_ROW, COUPLING, AGGRESSOR, glitch(high), side="A=0", quiet_level="1")
    return rows


def played_tables(targets):
    return table_text(played_rows(targets))


def results(folder):
    with open(folder / "run" / "playback.csv") as handle:
        return {row["place"] + " " + row["kind"]: row for row in csv.DictReader(handle)}


def bound(delta):
    return max(0.05 * abs(delta), 2e-12)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, models):
    folder = tmp_path_factory.mktemp("played")
    completed = run_bench(folder, models, points_text(PLAYED), played_tables((0.0, 0.0, 0.0, 0.0)), [SAME_KEY])
    assert completed.returncode == 0, completed.stderr
    found = results(folder)
    return tuple(float(found[key]["simulated"]) for key in (
        "grid delta_delay", "steepest delta_delay", "steepest glitch_peak", "last glitch_peak"))


@pytest.mark.ngspice
def test_played_figures_are_known(tmp_path, models, simulated):
    opposite, same, low, high = simulated

    # an opposite aggressor slows the victim, a same one speeds it, and the peak follows the quiet level
    assert opposite > 0.0 > same
    assert low > 0.0 > high

    targets = (opposite + 0.5 * bound(opposite), same - 0.8 * bound(same), low + 0.007, high - 0.003)
    completed = run_bench(tmp_path, models, points_text(PLAYED), played_tables(targets), [SAME_KEY])
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout) == pytest.approx({"delta_delay_worst_ratio": 0.8, "glitch_peak_worst_mv": 7.0,
                                                       "delta_delay_side_misses": 0},
                                                      abs=0.01)
    found = results(tmp_path)
    assert float(found["grid delta_delay"]["figure"]) == pytest.approx(0.5, abs=1e-3)
    assert float(found["last glitch_peak"]["figure"]) == pytest.approx(3.0, abs=0.01)
    assert "skipped delta_delay at line 6: A->Y rise same side - net n2" in completed.stdout
    assert f"its table is pending, row {SAME_KEY}" in completed.stdout


@pytest.mark.ngspice
@pytest.mark.parametrize("present", [False, True], ids=["absent", "present"])
def test_listed_table_is_skipped_and_the_rest_judged(tmp_path, models, simulated, present):
    opposite, same, low, high = simulated

    # the listed table reads 40 mV off, so judging it would move the worst glitch figure
    targets = (opposite + 0.5 * bound(opposite), same - 0.8 * bound(same), low + 0.007, high - 0.04)
    rows = [row for row in played_rows(targets) if present or row["side"] != "A=0"]
    completed = run_bench(tmp_path, models, points_text(PLAYED[:4]), table_text(rows), [HIGH_KEY])
    assert completed.returncode == 0, completed.stderr
    skips = [line for line in completed.stdout.splitlines() if line.startswith("skipped")]
    assert len(skips) == 1 and skips[0].startswith("skipped glitch_peak at line 5:"), completed.stdout
    assert skips[0].endswith(f"its table is pending, row {HIGH_KEY}")
    assert "delta_delay: 2 judged, 0 excused" in completed.stdout
    assert "glitch_peak: 1 judged, 1 excused" in completed.stdout
    assert figures(completed.stdout) == pytest.approx({"delta_delay_worst_ratio": 0.8, "glitch_peak_worst_mv": 7.0,
                                                       "delta_delay_side_misses": 0},
                                                      abs=0.01)
    assert "last glitch_peak" not in results(tmp_path)


@pytest.mark.ngspice
def test_table_left_out_for_a_miss_at_playback_is_played_back_apart(tmp_path, models, simulated):
    opposite, same, low, high = simulated

    # the left-out table reads 40 mV off, 1.33 of the bound, so judging it would move the worst glitch figure
    rows = played_rows((opposite + 0.5 * bound(opposite), same - 0.8 * bound(same), low + 0.007, high - 0.04))
    written = [row for row in rows if row["side"] != "A=0"]
    listed = [row for row in rows if row["side"] == "A=0"]
    completed = run_bench(tmp_path, models, points_text(PLAYED[:4]), table_text(written), [(HIGH_KEY, PLAYBACK_ROW)],
                          left_out=table_text(listed))
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout) == pytest.approx({"delta_delay_worst_ratio": 0.8, "glitch_peak_worst_mv": 7.0,
                                                       "delta_delay_side_misses": 0},
                                                      abs=0.01)
    assert "glitch_peak: 1 judged, 0 excused, 1 played back from left-out tables" in completed.stdout
    own = [line for line in completed.stdout.splitlines() if line.startswith("left-out table")]
    assert len(own) == 1 and own[0].startswith(f"left-out table {HIGH_KEY}: worst "), completed.stdout
    assert float(own[0].split(": worst ")[1].split()[0]) == pytest.approx(40.0 / 30.0, abs=0.001)
    with open(tmp_path / "run" / playback.LEFT_OUT) as handle:
        found = list(csv.DictReader(handle))
    assert [(row["key"], row["kind"], row["points"]) for row in found] == [(HIGH_KEY, "glitch_peak", "1")]
    assert float(found[0]["worst_ratio"]) == pytest.approx(40.0 / 30.0, abs=0.001)


@pytest.mark.ngspice
def test_swapped_signs_are_caught(tmp_path, models, simulated):
    opposite, same, low, high = simulated
    completed = run_bench(tmp_path, models, points_text(PLAYED), played_tables((-opposite, -same, -low, -high)),
                          [SAME_KEY])
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    ratios = [2 * abs(delta) / bound(delta) for delta in (opposite, same)]
    assert min(ratios) > 5.0
    assert printed["delta_delay_worst_ratio"] == pytest.approx(max(ratios), rel=1e-4)
    assert printed["glitch_peak_worst_mv"] == pytest.approx(2e3 * max(abs(low), abs(high)), abs=0.01)
    found = results(tmp_path)
    assert float(found["last glitch_peak"]["figure"]) == pytest.approx(2e3 * abs(high), abs=0.01)


@pytest.mark.ngspice
def test_quiet_level_disagreeing_with_the_state_fails(tmp_path, models):
    # A=1 holds Y at 0, so a row claiming quiet_level 1 is wrong
    rows = BASE_ROWS[:4] + [dict(row, quiet_level="1") for row in BASE_ROWS[4:]]
    completed = run_bench(tmp_path, models, POINTS.read_text(), table_text(rows))
    failed(completed, "quiet_level 1")


@pytest.mark.ngspice
def test_side_misses_of_simulated_runs_are_counted(tmp_path, models):
    # an aggressor 100 ps before the victim's 50 % point leaves its last crossing after the aggressor's (before the
    # cliff), and one 100 ps after it leaves it before (after the cliff); the 1e-14 row's cliff lies late and the
    # 2e-14 row's early, so that the table reads the other side at two points
    brackets = {1e-14: ("1.2e-10", "1.3e-10"), 2e-14: ("-1.5e-10", "-1.2e-10")}
    rows = [dict(DELTA_ROW, coupling_capacitance=repr(coupling), skew=repr(skew), value=value, branch=branch,
                 cliff_low=brackets[coupling][0], cliff_high=brackets[coupling][1], window_early="-2e-10",
                 window_late="2e-10")
            for branch, skews, value in (("before", (-4e-10, 0.0), "1e-11"), ("after", (0.0, 4e-10), "5e-12"))
            for coupling in COUPLING for skew in skews]
    places = {"late": (1e-14, 1e-10), "early": (2e-14, -1e-10), "agreeing": (1e-14, -1e-10),
              "halving": (1e-14, 1.25e-10)}
    points = [dict(DELTA_POINT, coupling_capacitance=repr(coupling), skew=repr(skew), place=place)
              for place, (coupling, skew) in places.items()]
    completed = run_bench(tmp_path, models, points_text(points + [GLITCH_POINT]),
                          table_text(rows + BASE_ROWS[4:]))
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["delta_delay_side_misses"] == 2
    found = results(tmp_path)
    sides = {place: (found[f"{place} delta_delay"]["side"], found[f"{place} delta_delay"]["run_side"])
             for place in places}
    assert sides == {"late": ("before", "after"), "early": ("after", "before"), "agreeing": ("before", "before"),
                     "halving": ("both", "after")}
    assert float(found["halving delta_delay"]["table"]) == pytest.approx(5e-12)
    misses = [line for line in completed.stdout.splitlines() if "side miss" in line]
    assert [line.split()[0] for line in misses] == ["late", "early"], completed.stdout
