import dataclasses
import json

import numpy as np
import pytest

from brisk_victim import cli
from brisk_victim.kit import load_kit
from brisk_victim.pending import group_key
from brisk_victim.stage import LEVELS, Arc
from brisk_victim.study import CellStudy, Limits, StudyError, Track, bound

AOI = "sky130_fd_sc_hd__a21oi_1"
SENSE = "negative_unate"
PAST = "B1"
WITHIN = "A1"


def unseen(delay, delay_predicted, slew=80e-12, slew_predicted=80e-12, transition=100e-12, load=10e-15):
    return {"transition": transition, "load": load, "delay": delay, "delay_predicted": delay_predicted,
            "slew": slew, "slew_predicted": slew_predicted}


def track(pin, side, edge, rows):
    arc = Arc(AOI, pin, "Y", SENSE, side)
    return {"arc": arc.label(), "related_pin": pin, "output": "Y", "sense": SENSE, "side": [list(p) for p in side],
            "input_edge": edge, "output_edge": arc.output_edge(edge), "training": 24, "runs": 30, "failed": [],
            "unseen": rows}


def tables(pin):
    grid = {"index_1": [10e-12, 100e-12, 1.5e-9], "index_2": [0.5e-15, 10e-15, 1.4e-12]}
    values = [[20e-12 + 0.3 * t + 5e3 * c for c in grid["index_2"]] for t in grid["index_1"]]
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    return {"related_pin": pin, "output": "Y", "sense": SENSE,
            "tables": {kind: {**grid, "values": values} for kind in kinds}}


def results(past_error=5.01e-12, within_error=4.99e-12):
    # B1 misses its 5 ps bound at 100 ps on one side state only; A1 stays just inside it
    tracks = [
        track(WITHIN, (("A2", 1), ("B1", 0)), "rise", [unseen(100e-12, 100e-12 + within_error)]),
        track(WITHIN, (("A2", 1), ("B1", 0)), "fall", [unseen(60e-12, 61e-12)]),
        track(PAST, (("A1", 0), ("A2", 0)), "rise", [unseen(50e-12, 51e-12)]),
        track(PAST, (("A1", 0), ("A2", 1)), "fall", [unseen(90e-12, 89e-12), unseen(100e-12, 100e-12 + past_error)]),
    ]
    pins = {pin: {"rise_capacitance": 2.3e-15, "fall_capacitance": 2.2e-15, "runs": 1} for pin in ("A1", "A2", "B1")}
    return {"kit": "sky130hd", "corner": "tt", "cell": AOI, "tracks": tracks, "pins": pins,
            "tables": [tables(WITHIN), tables(PAST)],
            "domain": {"transition": [10e-12, 1.5e-9], "load": [0.5e-15, 1.4e-12]}}


# worst unseen error per group

def test_misses_pick_the_worst_group_member():
    misses = cli.unseen_misses(results())
    assert set(misses) == {(WITHIN, "Y", SENSE), (PAST, "Y", SENSE)}
    past = misses[(PAST, "Y", SENSE)]
    assert past["ratio"] == pytest.approx(1.002)
    assert (past["figure"], past["input_edge"]) == ("delay", "fall")
    assert past["arc"] == f"{PAST}->Y {SENSE} [A1=0 A2=1]"
    assert misses[(WITHIN, "Y", SENSE)]["ratio"] == pytest.approx(0.998)


def test_misses_do_not_depend_on_row_order():
    data = results()
    for item in data["tracks"]:
        item["unseen"].reverse()
    data["tracks"].reverse()
    assert cli.unseen_misses(data)[(PAST, "Y", SENSE)]["ratio"] == pytest.approx(1.002)


@pytest.mark.parametrize("rows, figure, ratio", [
    ([unseen(20e-12, 22.01e-12, 80e-12, 81e-12)], "delay", 1.005),
    ([unseen(20e-12, 21e-12, 80e-12, 84.1e-12)], "slew", 1.025),
    ([unseen(20e-12, 21e-12, 80e-12, 84.1e-12), unseen(20e-12, 22.01e-12, 80e-12, 81e-12)], "slew", 1.025),
    ([unseen(20e-12, 22.01e-12, 80e-12, 81e-12), unseen(20e-12, 21e-12, 80e-12, 84.1e-12)], "slew", 1.025),
    ([unseen(20e-12, 22.2e-12, 80e-12, 84.1e-12)], "delay", 1.1),
    ([unseen(20e-12, 17.99e-12, 80e-12, 76.1e-12)], "delay", 1.005),
])
def test_misses_take_delay_or_slew(rows, figure, ratio):
    data = {"tracks": [track(PAST, (), "rise", rows)]}
    miss = cli.unseen_misses(data)[(PAST, "Y", SENSE)]
    assert (miss["figure"], miss["ratio"]) == (figure, pytest.approx(ratio))


def test_bound_has_a_two_picosecond_floor():
    assert bound(20e-12) == pytest.approx(2e-12)
    assert bound(40e-12) == pytest.approx(2e-12)
    assert bound(41e-12) == pytest.approx(2.05e-12)
    assert bound(-100e-12) == pytest.approx(5e-12)


# the liberty command

@pytest.fixture(scope="module")
def kit():
    return dataclasses.replace(load_kit("sky130hd"), cells=(AOI,))


@pytest.fixture
def build(tmp_path, monkeypatch, kit):
    monkeypatch.setattr(cli, "load_kit", lambda name: kit)
    path = cli.results_path(tmp_path / "build", "sky130hd", "tt", AOI)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(results()))
    return tmp_path / "build"


def liberty(build, tmp_path, *lines):
    pending = tmp_path / "pending"
    pending.write_text("# gate test\n" + "".join(f"{line}\n" for line in lines))
    return cli.main(["--build", str(build), "--pending", str(pending), "liberty", "--kit", "sky130hd",
                     "--corner", "tt"])


def omit(pin, reason="unseen delay error of 5.0 % on the fall edge"):
    return f"{group_key('sky130hd', 'tt', AOI, pin, 'Y', SENSE)}  {reason}"


def test_group_beyond_its_bound_fails(build, tmp_path, capsys):
    assert liberty(build, tmp_path) == 1
    errors = capsys.readouterr().err
    assert f"error: {AOI} {PAST}->Y {SENSE}: unseen delay error 5.01 ps (5.0 %)" in errors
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
    assert f"{AOI} {WITHIN}->Y {SENSE}: left out by the pending list but every unseen" in errors
    assert "remove its row" in errors
    assert "beyond its bound" not in errors


def test_present_row_leaves_the_cell_out(build, tmp_path, capsys):
    assert liberty(build, tmp_path, f"sky130hd:liberty:{AOI}/tt/present  unseen delay error of 5.0 % on B1 fall") == 0
    assert "beyond its bound" not in capsys.readouterr().err
    assert AOI not in cli.library_path(build, "sky130hd", "tt").read_text()


def test_garbled_omit_row_fails(build, tmp_path, capsys):
    assert liberty(build, tmp_path, f"omit:sky130hd/tt/{AOI}/Y/{SENSE}  unseen delay error of 5.0 %") == 1
    assert "is not omit:KIT/CORNER/CELL/PIN/OUTPUT/SENSE" in capsys.readouterr().err



def test_omit_row_on_an_unknown_group_fails(build, tmp_path, capsys):
    assert liberty(build, tmp_path, omit(PAST), omit("C1")) == 1
    assert "C1" in capsys.readouterr().err

def test_missing_results_fail(build, tmp_path, capsys):
    cli.results_path(build, "sky130hd", "tt", AOI).unlink()
    assert liberty(build, tmp_path) == 1
    assert f"no characterisation results for {AOI}" in capsys.readouterr().err


def test_group_without_unseen_points_fails(build, tmp_path, capsys):
    data = results(past_error=1e-12)
    for item in data["tracks"]:
        if item["related_pin"] == PAST:
            item["failed"] = [{"transition": row["transition"], "load": row["load"], "kind": "unseen", "log": "x"}
                              for row in item["unseen"]]
            item["unseen"] = []
    cli.results_path(build, "sky130hd", "tt", AOI).write_text(json.dumps(data))
    assert liberty(build, tmp_path) == 1
    assert f"{PAST}->Y" in capsys.readouterr().err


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
