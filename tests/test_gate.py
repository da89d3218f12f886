import dataclasses
import json

import numpy as np
import pytest

from brisk_victim import cli, gate
from brisk_victim.kit import load_kit
from brisk_victim.pending import group_key
from brisk_victim.stage import LEVELS, Arc
from brisk_victim.study import CellStudy, Limits, StudyError, Track, bound

AOI = "sky130_fd_sc_hd__a21oi_1"
SENSE = "negative_unate"
PAST = "B1"
WITHIN = "A1"
HOLDING = (("A2", 1), ("B1", 0))
LIMITS = {"unseen": 4, "edge": 1}
LOCATIONS = [(100e-12, 10e-15), (300e-12, 40e-15), (50e-12, 2e-15), (700e-12, 300e-15), (200e-12, 0.5e-15),
             (10e-12, 100e-15)]
GRID = {"index_1": [10e-12, 100e-12, 1.5e-9], "index_2": [0.5e-15, 10e-15, 1.4e-12]}
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def written(transition, load):
    # linear in each axis with no cross term, so the bilinear lookup gives it exactly between grid points
    return 20e-12 + 0.1 * transition + 1e3 * load


def unseen(transition, load, offset=0.0, error=0.0, slew_offset=0.0, slew_error=0.0):
    delay = written(transition, load) + offset
    slew = written(transition, load) + slew_offset
    return {"transition": transition, "load": load, "delay": delay, "delay_predicted": delay + error,
            "slew": slew, "slew_predicted": slew + slew_error}


def track(pin, side, edge, rows=None, locations=LOCATIONS):
    arc = Arc(AOI, pin, "Y", SENSE, side)
    rows = [unseen(t, c) for t, c in locations] if rows is None else rows
    return {"arc": arc.label(), "related_pin": pin, "output": "Y", "sense": SENSE, "side": [list(p) for p in side],
            "input_edge": edge, "output_edge": arc.output_edge(edge), "training": 24, "runs": 30, "failed": [],
            "held_out": [list(location) for location in locations], "unseen": rows}


def tables(pin):
    values = [[written(t, c) for c in GRID["index_2"]] for t in GRID["index_1"]]
    return {"related_pin": pin, "output": "Y", "sense": SENSE,
            "tables": {kind: {**GRID, "values": values} for kind in KINDS}}


FIRST, SECOND = (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1))


def results(tracks=None):
    tracks = tracks or [track(WITHIN, HOLDING, edge) for edge in ("rise", "fall")] + \
        [track(PAST, side, edge) for side in (FIRST, SECOND) for edge in ("rise", "fall")]
    pins = {pin: {"rise_capacitance": 2.3e-15, "fall_capacitance": 2.2e-15, "runs": 1} for pin in ("A1", "A2", "B1")}
    return {"kit": "sky130hd", "corner": "tt", "cell": AOI, "limits": LIMITS, "tracks": tracks, "pins": pins,
            "tables": [tables(WITHIN), tables(PAST)],
            "domain": {"transition": [10e-12, 1.5e-9], "load": [0.5e-15, 1.4e-12]}}


def replace_track(data, pin, side, edge, rows=None, locations=LOCATIONS):
    for index, item in enumerate(data["tracks"]):
        if (item["related_pin"], item["input_edge"], item["side"]) == (pin, edge, [list(p) for p in side]):
            data["tracks"][index] = track(pin, side, edge, rows, locations)
            return data
    raise AssertionError(f"no track {pin} {side} input {edge}")


def rows_with(location_index, **values):
    return [unseen(t, c, **(values if index == location_index else {})) for index, (t, c) in enumerate(LOCATIONS)]


# models at held-out points

def test_results_as_built_pass():
    verdicts = gate.judge(results())
    assert set(verdicts) == {(WITHIN, "Y", SENSE), (PAST, "Y", SENSE)}
    assert all(verdict.passed for verdict in verdicts.values())


@pytest.mark.parametrize("ratio, passed", [(0.998, True), (1.002, False)])
def test_model_error_just_inside_and_past_its_bound(ratio, passed):
    data = results()
    value = written(*LOCATIONS[1])
    replace_track(data, PAST, SECOND, "fall", rows=rows_with(1, error=ratio * bound(value)))
    verdict = gate.judge(data)[(PAST, "Y", SENSE)]
    assert verdict.passed is passed
    assert (verdict.worst["source"], verdict.worst["figure"]) == ("model", "delay")
    assert verdict.worst["ratio"] == pytest.approx(ratio)
    assert verdict.worst["arc"] == f"{PAST}->Y {SENSE} [A1=0 A2=1]"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_does_not_depend_on_row_order(order):
    data = results()
    replace_track(data, PAST, FIRST, "rise", rows=rows_with(0, slew_error=-3e-12)[::order])
    replace_track(data, PAST, SECOND, "rise", rows=rows_with(2, error=2e-12)[::order])
    data["tracks"] = data["tracks"][::order]
    worst = gate.judge(data)[(PAST, "Y", SENSE)].worst
    assert (worst["figure"], worst["arc"]) == ("slew", f"{PAST}->Y {SENSE} [A1=0 A2=0]")
    assert worst["ratio"] == pytest.approx(3e-12 / bound(written(*LOCATIONS[0])))


def test_bound_has_a_two_picosecond_floor():
    assert bound(20e-12) == pytest.approx(2e-12)
    assert bound(40e-12) == pytest.approx(2e-12)
    assert bound(41e-12) == pytest.approx(2.05e-12)
    assert bound(-100e-12) == pytest.approx(5e-12)


# the written table against the slowest state

@pytest.mark.parametrize("slower", [FIRST, SECOND])
def test_table_judged_against_the_slowest_state(slower):
    # the table holds the slower state; the other state runs 10 ps faster at one location, twice the
    # bound, so a table judged against the faster state would fail
    faster = SECOND if slower == FIRST else FIRST
    data = results()
    replace_track(data, PAST, faster, "rise", rows=rows_with(1, offset=-10e-12, slew_offset=-10e-12))
    verdict = gate.judge(data)[(PAST, "Y", SENSE)]
    assert verdict.passed
    assert verdict.worst["ratio"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("slower", [FIRST, SECOND])
def test_table_of_the_faster_state_fails(slower):
    data = results()
    replace_track(data, PAST, slower, "rise", rows=rows_with(1, offset=10e-12))
    verdict = gate.judge(data)[(PAST, "Y", SENSE)]
    assert not verdict.passed
    assert (verdict.worst["source"], verdict.worst["figure"]) == ("table", "delay")
    assert verdict.worst["arc"] == f"{PAST}->Y {SENSE} cell_fall"
    assert verdict.worst["error"] == pytest.approx(10e-12)


def test_table_read_between_grid_points():
    # 300 ps, 40 fF lies in the last interval of both axes, where the table reads the linear function exactly;
    # the runs of both states read lower by just past the bound, and the models follow them
    data = results()
    value = written(*LOCATIONS[1])
    offset = -1.002 * 0.05 * value / (1 + 1.002 * 0.05)
    for side in (FIRST, SECOND):
        replace_track(data, PAST, side, "fall", rows=rows_with(1, slew_offset=offset))
    verdict = gate.judge(data)[(PAST, "Y", SENSE)]
    assert not verdict.passed
    assert (verdict.worst["source"], verdict.worst["figure"]) == ("table", "slew")
    assert verdict.worst["arc"] == f"{PAST}->Y {SENSE} rise_transition"
    assert verdict.worst["ratio"] == pytest.approx(1.002)


# held-out runs that did not settle

def test_failed_held_out_runs_fail_the_gate():
    # all six held-out runs of one edge fail to settle
    data = results()
    for item in data["tracks"]:
        if item["related_pin"] == WITHIN and item["input_edge"] == "fall":
            item["failed"] = [{"transition": t, "load": c, "kind": "unseen", "log": "timestep too small"}
                              for t, c in LOCATIONS]
            item["unseen"] = []
    verdict = gate.judge(data)[(WITHIN, "Y", SENSE)]
    assert not verdict.passed
    assert len(verdict.problems) == len(LOCATIONS)
    assert all("held-out run failed" in problem and "input fall" in problem for problem in verdict.problems)


def test_one_state_missing_a_run_fails():
    data = results()
    replace_track(data, PAST, SECOND, "rise", rows=rows_with(0)[1:])
    verdict = gate.judge(data)[(PAST, "Y", SENSE)]
    assert verdict.problems == [f"0 held-out runs on {PAST}->Y {SENSE} [A1=0 A2=1] input rise at 0.1 ns, "
                                f"0.01 pF, expected one"]


def test_short_held_out_set_fails_the_gate():
    short = LOCATIONS[:-1]
    data = results()
    for side in (FIRST, SECOND):
        replace_track(data, PAST, side, "fall", rows=[unseen(t, c) for t, c in short], locations=short)
    verdict = gate.judge(data)[(PAST, "Y", SENSE)]
    assert verdict.problems == ["input fall: 5 held-out locations, below the limit of 6"]


def test_states_held_out_at_different_locations_fail():
    moved = LOCATIONS[:-1] + [(20e-12, 100e-15)]
    data = results()
    replace_track(data, PAST, SECOND, "fall", rows=[unseen(t, c) for t, c in moved], locations=moved)
    assert gate.judge(data)[(PAST, "Y", SENSE)].problems == [
        "input fall: side states were held out at different locations"]


def test_group_without_written_tables_fails():
    data = results()
    data["tables"] = data["tables"][:1]
    assert "no written tables" in gate.judge(data)[(PAST, "Y", SENSE)].problems


# the liberty command

@pytest.fixture(scope="module")
def kit():
    return dataclasses.replace(load_kit("sky130hd"), cells=(AOI,))


def failing_results():
    data = results()
    value = written(*LOCATIONS[1])
    replace_track(data, PAST, SECOND, "fall", rows=rows_with(1, error=1.002 * bound(value)))
    return data


@pytest.fixture
def build(tmp_path, monkeypatch, kit):
    monkeypatch.setattr(cli, "load_kit", lambda name: kit)
    path = cli.results_path(tmp_path / "build", "sky130hd", "tt", AOI)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(failing_results()))
    return tmp_path / "build"


def liberty(build, tmp_path, *lines):
    pending = tmp_path / "pending"
    pending.write_text("# gate test\n" + "".join(f"{line}\n" for line in lines))
    return cli.main(["--build", str(build), "--pending", str(pending), "liberty", "--kit", "sky130hd",
                     "--corner", "tt"])


def omit(pin, reason="held-out delay error of 5.0 % on the fall edge"):
    return f"{group_key('sky130hd', 'tt', AOI, pin, 'Y', SENSE)}  {reason}"


def test_group_beyond_its_bound_fails(build, tmp_path, capsys):
    assert liberty(build, tmp_path) == 1
    errors = capsys.readouterr().err
    assert f"error: {AOI} {PAST}->Y {SENSE}: model delay error 4.51 ps (5.0 %)" in errors
    assert "is beyond its bound and the pending list does not leave it out" in errors
    assert f"{WITHIN}->Y" not in errors
    assert not cli.library_path(build, "sky130hd", "tt").exists()


def test_omit_row_leaves_the_group_out(build, tmp_path, capsys):
    assert liberty(build, tmp_path, omit(PAST)) == 0
    assert "error" not in capsys.readouterr().err
    text = cli.library_path(build, "sky130hd", "tt").read_text()
    assert f'related_pin : "{WITHIN}";' in text
    assert f'related_pin : "{PAST}";' not in text


def test_omit_row_on_a_passing_group_fails(build, tmp_path, capsys):
    assert liberty(build, tmp_path, omit(PAST), omit(WITHIN)) == 1
    errors = capsys.readouterr().err
    assert f"{AOI} {WITHIN}->Y {SENSE}: left out by the pending list but every held-out" in errors
    assert "remove its row" in errors
    assert "beyond its bound" not in errors


def test_present_row_leaves_the_cell_out(build, tmp_path, capsys):
    assert liberty(build, tmp_path, f"sky130hd:liberty:{AOI}/tt/present  held-out delay error of 5.0 % on B1") == 0
    assert "beyond its bound" not in capsys.readouterr().err
    assert AOI not in cli.library_path(build, "sky130hd", "tt").read_text()


def test_garbled_omit_row_fails(build, tmp_path, capsys):
    assert liberty(build, tmp_path, f"omit:sky130hd/tt/{AOI}/Y/{SENSE}  held-out delay error of 5.0 %") == 1
    assert "is not omit:KIT/CORNER/CELL/PIN/OUTPUT/SENSE" in capsys.readouterr().err


def test_omit_row_on_an_unknown_group_fails(build, tmp_path, capsys):
    assert liberty(build, tmp_path, omit(PAST), omit("C1")) == 1
    assert "C1" in capsys.readouterr().err


def test_missing_results_fail(build, tmp_path, capsys):
    cli.results_path(build, "sky130hd", "tt", AOI).unlink()
    assert liberty(build, tmp_path) == 1
    assert f"no characterisation results for {AOI}" in capsys.readouterr().err


def test_failed_held_out_edge_stops_the_library(build, tmp_path, capsys):
    data = results()
    for item in data["tracks"]:
        if item["related_pin"] == WITHIN and item["input_edge"] == "fall":
            item["failed"] = [{"transition": t, "load": c, "kind": "unseen", "log": "x"} for t, c in LOCATIONS]
            item["unseen"] = []
    cli.results_path(build, "sky130hd", "tt", AOI).write_text(json.dumps(data))
    assert liberty(build, tmp_path) == 1
    assert f"{AOI} {WITHIN}->Y {SENSE}: held-out run failed on" in capsys.readouterr().err
    assert not cli.library_path(build, "sky130hd", "tt").exists()


# unseen points kept out of training

def study(training, unseen_points):
    times = tuple(1e-12 * (index + 1) for index in range(len(LEVELS)))
    arc = Arc(AOI, PAST, "Y", SENSE, (("A1", 0), ("A2", 0)))
    member = Track(arc, "rise", 0, {}, 0, 1, training=[(t, c, times) for t, c in training],
                   unseen=[(t, c, times) for t, c in unseen_points])
    other = Track(Arc(AOI, WITHIN, "Y", SENSE, ()), "fall", 1, {}, 1, 0,
                  training=[(50e-12, 5e-15, times)], unseen=[(70e-12, 7e-15, times)])
    cell = object.__new__(CellStudy)
    cell.cell = AOI
    cell.tracks = [other, member]
    return cell


def test_refuse_unseen_point_in_training():
    cell = study([(50e-12, 5e-15), (100e-12, 10e-15)], [(70e-12, 7e-15), (100e-12, 10e-15)])
    with pytest.raises(StudyError, match=rf"{AOI} {PAST}->Y {SENSE} \[A1=0 A2=0\] input rise: an unseen point"):
        cell.refuse_unseen()


def test_refuse_unseen_passes_apart_points():
    # 70 ps, 7 fF is the other track's unseen point, and 10 fF is 1e-8 apart, past the tolerance
    cell = study([(50e-12, 5e-15), (70e-12, 7e-15), (100e-12, 10e-15 * (1 + 1e-8))],
                 [(100e-12, 10e-15), (120e-12, 12e-15)])
    cell.refuse_unseen()
    cell.tracks[1].training.clear()
    cell.refuse_unseen()


def test_training_cap_refuses_one_point_past_it():
    cell = study([(50e-12, 5e-15), (100e-12, 10e-15)], [(70e-12, 7e-15)])
    cell.limits = Limits(training=2)
    cell.vector = lambda track, transition, load: np.array([transition, load])
    with pytest.raises(StudyError, match="3 training points exceed the model's cap of 2"):
        cell.fit()
