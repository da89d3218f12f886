import csv
import importlib.util
import io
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
         "--pending", "pending"], cwd=folder, env=dict(os.environ, **environment(models, folder)),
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
    assert figures("\n".join(lines)) == pytest.approx({"delta_delay_worst_ratio": 0.3, "glitch_peak_worst_mv": 4.0},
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


# a delta delay table with a break, read by hand

AFTER_GRID = {(1e-14, 1e-11): 9, (1e-14, 2e-11): 14, (1e-14, 5e-11): 10,
              (2e-14, 1e-11): 11, (2e-14, 2e-11): 13, (2e-14, 5e-11): 17,
              (4e-14, 1e-11): 15, (4e-14, 2e-11): 20, (4e-14, 5e-11): 16}
BRACKETS = {1e-14: ("", ""), 2e-14: ("1.1e-11", "1.3e-11"), 4e-14: ("1.3e-11", "1.7e-11")}


def break_rows():
    return [dict(DELTA_ROW, coupling_capacitance=repr(c), skew=repr(s), value=repr(v * 1e-12), branch=branch,
                 break_low=BRACKETS[c][0], break_high=BRACKETS[c][1])
            for branch, values in (("before", HAND_GRID), ("after", AFTER_GRID)) for (c, s), v in values.items()]


@pytest.mark.parametrize("coupling, skew, hand", [
    # bracket 1.15 to 1.4e-11 at u = 0.25, before grid at v = 0.1: 1.35 + 1.35 + 0.525 + 0.2
    (2.5e-14, 1.1e-11, 3.425),
    # bracket 1.2 to 1.5e-11 at u = 0.5, after grid at v = 0.8: 1.1 + 1.5 + 5.2 + 8.0
    (3e-14, 1.8e-11, 15.8),
    # last intervals, bracket 1.25 to 1.6e-11 at u = 0.75, after grid at v = 0.8: 0.65 + 3.0 + 3.4 + 9.6
    (3.5e-14, 4.4e-11, 16.65),
    # the 1e-14 row has no break, so the 2e-14 row's bracket stands and the after grid is read at u = 0.5, v = 0.8:
    # 1.4 + 1.3 + 4.0 + 6.8
    (1.5e-14, 4.4e-11, 13.5),
    # and below that bracket the before grid, at u = 0.5, v = 0.05: 0.475 + 0.95 + 0.075 + 0.175
    (1.5e-14, 1.05e-11, 1.675),
], ids=["before", "after", "last intervals", "after beside a row without a bracket",
        "before beside a row without a bracket"])
def test_break_is_read_on_the_point_side(tmp_path, models, monkeypatch, coupling, skew, hand):
    point = dict(DELTA_POINT, coupling_capacitance=repr(coupling), skew=repr(skew))
    table = table_text(break_rows() + BASE_ROWS[4:])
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


def test_point_inside_the_bracket_is_refused(tmp_path, models):
    point = dict(DELTA_POINT, coupling_capacitance="3e-14", skew="1.35e-11")
    table = table_text(break_rows() + BASE_ROWS[4:])
    completed = run_bench(tmp_path, models, points_text([point, GLITCH_POINT]), table)
    failed(completed, "skew 1.35e-11 s lies inside the break bracket 1.2e-11 to 1.5e-11 s")
    assert "coupling 3e-14 F skew 1.35e-11 s" in completed.stderr


@pytest.mark.parametrize("damage, words", [
    ("one branch", "has the before side of a break and no after side"),
    ("one-ended bracket", "has one end empty"),
    ("low above high", "break_low 1.3e-11 is above break_high 1.1e-11"),
    ("branch on a glitch row", "glitch_peak row fills branch"),
    ("sides differ in a bracket", "differ in their break bracket"),
])
def test_damaged_break_fails(tmp_path, models, damage, words):
    rows, glitches = break_rows(), BASE_ROWS[4:]
    if damage == "one branch":
        rows = [row for row in rows if row["branch"] == "before"]
    elif damage == "one-ended bracket":
        rows[4]["break_high"] = ""
    elif damage == "low above high":
        rows[4].update(break_low="1.3e-11", break_high="1.1e-11")
    elif damage == "branch on a glitch row":
        glitches = [dict(row, branch="before") for row in glitches]
    elif damage == "sides differ in a bracket":
        rows[13]["break_high"] = "1.4e-11"
    failed(run_bench(tmp_path, models, points_text([DELTA_POINT, GLITCH_POINT]), table_text(rows + glitches)), words)


# judging

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_largest_in_either_order(order):
    # ratios 0.3 and 0.8 of a 2 ps bound, errors of 4 mV and 9 mV
    deltas = [judged("delta_delay", 10.6e-12, 10e-12, 0), judged("delta_delay", 11.6e-12, 10e-12, 1)]
    glitches = [judged("glitch_peak", 0.104, 0.1, 2), judged("glitch_peak", 0.109, 0.1, 3)]
    outcomes = [deltas[order[0]], glitches[order[0]], deltas[order[1]], glitches[order[1]]]
    printed = figures("\n".join(playback.figures(outcomes, [])))
    assert printed == pytest.approx({"delta_delay_worst_ratio": 0.8, "glitch_peak_worst_mv": 9.0}, rel=1e-5)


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
    assert figures(completed.stdout) == pytest.approx({"delta_delay_worst_ratio": 0.8, "glitch_peak_worst_mv": 7.0},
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
    assert figures(completed.stdout) == pytest.approx({"delta_delay_worst_ratio": 0.8, "glitch_peak_worst_mv": 7.0},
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
    assert figures(completed.stdout) == pytest.approx({"delta_delay_worst_ratio": 0.8, "glitch_peak_worst_mv": 7.0},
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
