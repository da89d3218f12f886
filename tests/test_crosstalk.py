import csv
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from brisk_victim import cli, crosstalk, decks, pending, runner, sampling, switch
from brisk_victim.crosstalk import CrosstalkError, Setup, judge, read_table
from brisk_victim.kit import load_kit
from brisk_victim.net import Net
from brisk_victim.stage import Arc, CoupledPoint, GlitchPoint
from brisk_victim.waveform import MeasureError, ramp_times

INVERTER = "sky130_fd_sc_hd__clkinv_8"
AOI = "sky130_fd_sc_hd__a21oi_1"


def cut_cell(kit, cell, folder):
    lines = kit.netlist.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    path = Path(folder) / f"{cell}.sp"
    path.write_text("\n".join(lines[start:end + 1]) + "\n")
    return path


# reading tables

def corner_table():
    first = (1e-15, 2e-15, 4e-15)
    second = (-1e-10, 0.0, 2e-10)
    values = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 7.0, 15.0]])
    return first, second, values


def test_table_read_off_the_grid_in_both_axes():
    first, second, values = corner_table()
    # a quarter into the first coupling interval and half into the first skew interval, by hand
    expected = 0.75 * 0.5 * 1.0 + 0.25 * 0.5 * 3.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 5.0
    assert read_table(first, second, values, 1.25e-15, -0.5e-10) == pytest.approx(expected)


def test_table_read_in_the_last_interval_of_both_axes():
    first, second, values = corner_table()
    # half into 2..4 fF and three quarters into 0..200 ps
    expected = 0.5 * 0.25 * 5.0 + 0.5 * 0.25 * 7.0 + 0.5 * 0.75 * 9.0 + 0.5 * 0.75 * 15.0
    assert read_table(first, second, values, 3e-15, 1.5e-10) == pytest.approx(expected)
    assert read_table(first, second, values, 4e-15, 2e-10) == pytest.approx(15.0)


@pytest.mark.parametrize("x, y", [(0.99e-15, 0.0), (4.01e-15, 0.0), (2e-15, -1.01e-10), (2e-15, 2.01e-10)])
def test_table_read_outside_an_axis_is_refused(x, y):
    with pytest.raises(CrosstalkError):
        read_table(*corner_table(), x, y)


# the gate

def track(label, ratios, kind="delta_delay", failed=(), held_out=None, **extra):
    family = "delta" if kind == "delta_delay" else "glitch"
    key = f"xtalk:{label}/{kind}"
    return {"label": label, "kind": family, "failed": list(failed), "tables": {kind: {"key": key, "converged": True}},
            "stop": "stop rule", "stop_worst": {"figure": kind, "source": "leave-one-out", "ratio": 0.4},
            "held_out": len(ratios) if held_out is None else held_out,
            "unseen": [{"kind": kind, "key": key, "coupling": 1e-15, "second": 0.0, "simulated": 1e-11,
                        "model": 1e-11, "table": 1e-11, "model_ratio": model, "table_ratio": table}
                       for model, table in ratios]} | extra


def verdict(tracks, label="a", kind="delta_delay"):
    return judge({"tracks": tracks})[f"xtalk:{label}/{kind}"]


@pytest.mark.parametrize("kind", ["delta_delay", "glitch_peak"])
@pytest.mark.parametrize("stop, ratio, passed", [("stop rule", 0.4, True), ("run limit", 1.0, True),
                                                 ("run limit", 1.01, False), ("round limit", 4.13, False),
                                                 ("run limit", math.nan, False), ("run limit", None, False)])
def test_sampling_that_ended_at_a_limit_with_its_stop_rule_past_the_bound_is_not_known(kind, stop, ratio, passed):
    judged = track("a", [(0.1, 0.1)], kind=kind, stop=stop,
                   stop_worst=None if ratio is None else {"figure": kind, "source": "leave-one-out", "ratio": ratio})
    result = verdict([judged], kind=kind)
    assert result.passed == passed
    assert any("not known to hold" in problem for problem in result.problems) != passed


def test_gate_just_past_and_just_under_the_bound():
    passing = verdict([track("a", [(0.99, 0.5)])])
    failing = verdict([track("a", [(0.5, 1.01)])])
    assert passing.passed
    assert not failing.passed and failing.worst["source"] == "table"


def test_gate_takes_the_worst_in_either_order():
    for ratios in ([(0.3, 0.2), (0.8, 0.1)], [(0.8, 0.1), (0.3, 0.2)]):
        assert verdict([track("a", ratios)]).worst["ratio"] == 0.8
    for tracks in ([track("a", [(0.2, 0.2)]), track("b", [(0.6, 0.6)])],
                   [track("b", [(0.6, 0.6)]), track("a", [(0.2, 0.2)])]):
        worst = crosstalk.worst_of(judge({"tracks": tracks}), "delta_delay")
        assert worst["label"] == "b"
        assert crosstalk.worst_of(judge({"tracks": tracks}), "delta_delay", {"xtalk:a/delta_delay"})["label"] == "a"


def test_gate_fails_on_a_failed_or_missing_held_out_run():
    assert not verdict([track("a", [(0.1, 0.1)], failed=[{"kind": "unseen"}])]).passed
    assert not verdict([track("a", [])]).passed
    assert not verdict([track("a", [(float("nan"), 0.1)])]).passed


def test_gate_fails_a_track_one_held_out_run_short():
    assert verdict([track("a", [(0.1, 0.1)] * 6, held_out=6)]).passed
    short = verdict([track("a", [(0.1, 0.1)] * 5, held_out=6)])
    assert not short.passed and "5 settled held-out runs of 6" in short.problems[0]


def test_gate_fails_an_open_window_and_an_unconverged_grid():
    opened = verdict([track("a", [(0.1, 0.1)], window_open=(4e-10, 3e-12))])
    assert not opened.passed and "3.0 ps at skew 400.0 ps" in opened.problems[0]
    unconverged = track("a", [(0.1, 0.1)])
    unconverged["tables"]["delta_delay"]["converged"] = False
    assert not verdict([unconverged]).passed
    # a break that the table carries is judged by its errors alone
    found = {"coupling": 6e-15, "low": 1e-10, "high": 1.02e-10, "before": 1.9e-10, "after": 0.0, "crossings": [3, 1]}
    assert verdict([track("a", [(0.1, 0.1)], breaks=[found])]).passed


# the node judge

def noded(label, nodes, held_out=((0.1, 0.1),), failed=()):
    judged = track(label, list(held_out), failed=failed)
    key = judged["tables"]["delta_delay"]["key"]
    judged["nodes"] = [{"kind": "delta_delay", "key": key, "place": "node", "coupling": coupling, "second": 0.0,
                        "simulated": 1e-11, "model": 1e-11, "table": 1e-11, "model_ratio": 0.0, "table_ratio": ratio}
                       for coupling, ratio in nodes]
    return judged


def test_node_just_past_the_bound_fails_and_just_inside_passes():
    assert verdict([noded("a", [(1e-15, 0.99)])]).passed
    failing = verdict([noded("a", [(1e-15, 1.01)])])
    assert not failing.passed
    assert failing.worst["place"] == "node" and failing.worst["ratio"] == 1.01
    assert "judged node" in crosstalk.miss_text(failing)


def test_nodes_of_unequal_error_give_one_verdict_in_either_order():
    for nodes in ([(1e-15, 0.4), (2e-15, 1.3)], [(2e-15, 1.3), (1e-15, 0.4)]):
        found = verdict([noded("a", nodes)])
        assert not found.passed and found.worst["coupling"] == 2e-15 and found.worst["ratio"] == 1.3
    for nodes in ([(1e-15, 0.4), (2e-15, 0.7)], [(2e-15, 0.7), (1e-15, 0.4)]):
        found = verdict([noded("a", nodes)])
        assert found.passed and found.worst["coupling"] == 2e-15


def test_node_worse_than_every_held_out_point_sets_the_worst():
    found = verdict([noded("a", [(3e-15, 0.9)], held_out=[(0.2, 0.3)])])
    assert found.passed and found.worst["place"] == "node" and found.worst["ratio"] == 0.9
    found = verdict([noded("a", [(3e-15, 0.1)], held_out=[(0.2, 0.3)])])
    assert found.worst.get("place") != "node" and found.worst["ratio"] == 0.3


def test_failed_node_run_fails_the_table():
    found = verdict([noded("a", [(1e-15, 0.1)], failed=[{"kind": "node"}])])
    assert not found.passed and "1 node runs failed" in found.problems[0]


def test_node_with_an_error_that_is_not_finite_fails():
    assert not verdict([noded("a", [(1e-15, float("nan"))])]).passed


# setup and pending rows

def test_setup_of_the_kit(sky130):
    setup = Setup.from_kit(sky130, AOI)
    assert setup.receiver_pin == "A1" and {net.nodes for net in setup.nets} == {2, 4}
    with pytest.raises(CrosstalkError):
        Setup.from_kit(sky130, "sky130_fd_sc_hd__nand2_1")


def test_setup_refuses_a_garbled_section(sky130):
    for change in ({"coupling_floor": 7e-15}, {"coupling_ground_share": -1.0}, {"coupling_floor": "small"},
                   {"aggressor_range": [2.823e-10, 1e-11]}):
        broken = dict(sky130.crosstalk, **change)
        with pytest.raises(CrosstalkError):
            Setup.from_kit(type(sky130)(**{**sky130.__dict__, "crosstalk": broken}), AOI)
    missing = {key: value for key, value in sky130.crosstalk.items() if key != "nets"}
    with pytest.raises(CrosstalkError):
        Setup.from_kit(type(sky130)(**{**sky130.__dict__, "crosstalk": missing}), AOI)


def test_coupling_follows_the_net(sky130):
    setup = Setup.from_kit(sky130, AOI)
    ranges = {net.name: setup.coupling(net) for net in setup.nets}
    # 1.5 times 4 fF and 14 fF of ground capacitance
    assert ranges["short"] == pytest.approx((0.1e-15, 6e-15))
    assert ranges["long"] == pytest.approx((0.1e-15, 21e-15))


def test_wrong_kit_is_refused():
    with pytest.raises(Exception, match="nokit"):
        load_kit("nokit")


DELTA_KEY = (f"xtalk:sky130hd/tt/{AOI}/delta_delay/B1/Y/negative_unate/A1=0,A2=1/fall/same/1.225e-10/1.225e-10/"
             f"long")
GLITCH_KEY = f"xtalk:sky130hd/tt/{AOI}/glitch_peak/Y/A1=1,A2=1,B1=0/short"


def test_pending_rows_leave_out_a_table(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{DELTA_KEY}  held-out error 2.9 ps against a bound of 2 ps\n"
                    f"{GLITCH_KEY}  held-out error 31 mV against a bound of 30 mV\n"
                    f"{GLITCH_KEY.replace('/tt/', '/ss/')}  held-out error 31 mV at the slow corner\n")
    rows = pending.read(path)
    assert pending.xtalk_left_out(rows, "sky130hd", "tt") == {DELTA_KEY, GLITCH_KEY}
    assert pending.problems(rows, path) == []
    path.write_text(f"{DELTA_KEY}  the model misses somewhere\n")
    assert pending.problems(pending.read(path), path)
    for key in (f"xtalk:sky130hd/tt/{AOI}/delta_delay", DELTA_KEY.rsplit("/", 1)[0], GLITCH_KEY + "/extra",
                f"xtalk:sky130hd/tt/{AOI}/glitch_slope/Y/A1=1/short", DELTA_KEY.replace("/same/", "//")):
        path.write_text(f"{key}  held-out error 2.9 ps here\n")
        with pytest.raises(pending.PendingError):
            pending.xtalk_left_out(pending.read(path), "sky130hd", "tt")


def test_table_key_of_both_kinds():
    delta = {"kit": "sky130hd", "corner": "tt", "cell": AOI, "kind": "delta_delay", "related_pin": "B1",
             "output": "Y", "sense": "negative_unate", "side": "A1=0 A2=1", "input_edge": "fall", "direction": "same",
             "victim_transition": "1.225e-10", "aggressor_transition": "1.225e-10", "net": "long"}
    glitch = {"kit": "sky130hd", "corner": "tt", "cell": AOI, "kind": "glitch_peak", "output": "Y",
              "side": "A1=1 A2=1 B1=0", "net": "short"}
    assert crosstalk.table_key(delta) == DELTA_KEY
    assert crosstalk.table_key(glitch) == GLITCH_KEY


# points and files

def point_file(tmp_path, rows):
    path = tmp_path / "points.csv"
    with path.open("w") as handle:
        handle.write("# test points\n")
        writer = csv.DictWriter(handle, fieldnames=crosstalk.POINT_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)
    return path


def delta_point(**changes):
    row = {"cell": INVERTER, "kind": "delta_delay", "related_pin": "A", "output": "Y", "sense": "negative_unate",
           "side": "-", "input_edge": "rise", "direction": "opposite", "victim_transition": "1.225e-10",
           "aggressor_transition": "1.225e-10", "net": "short", "coupling_capacitance": "1e-15", "skew": "2e-11",
           "place": "grid"}
    return row | changes


def test_playback_points_read_and_garbled(tmp_path):
    points = crosstalk.read_playback(point_file(tmp_path, [delta_point()]))
    assert points[0]["axes"] == (1e-15, 2e-11)
    assert crosstalk.read_playback(tmp_path / "absent.csv") == []
    with pytest.raises(CrosstalkError):
        crosstalk.read_playback(point_file(tmp_path, [delta_point(skew="fast")]))


def test_review_points_are_carried_over(tmp_path):
    rows = [delta_point(place="steepest"), delta_point(place="review node", skew="3e-11"),
            delta_point(place="review midpoint", skew="4e-11")]
    kept = crosstalk.review_points(point_file(tmp_path, rows))
    assert [row["skew"] for row in kept] == ["3e-11", "4e-11"]
    assert crosstalk.review_points(tmp_path / "absent.csv") == []
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("cell,kind\nx,delta_delay\n")
    with pytest.raises(CrosstalkError):
        crosstalk.review_points(garbled)


def test_playback_points_take_tables_left_out_for_a_playback_miss(tmp_path, monkeypatch):
    folder = tmp_path / "xtalk" / "sky130hd" / "tt"
    folder.mkdir(parents=True)
    for cell in load_kit("sky130hd").crosstalk["victims"]:
        (folder / f"{cell}.json").write_text('{"commit": "abc1234", "tracks": []}')
    keys = {name: f"xtalk:sky130hd/tt/{AOI}/delta_delay/{name}" for name in ("written", "replayed", "missed")}
    tables = {"written": {("w",): ({"key": keys["written"]},)},
              "left-out": {("r",): ({"key": keys["replayed"]},), ("m",): ({"key": keys["missed"]},)}}
    monkeypatch.setattr(crosstalk, "read_tables", lambda path: tables["left-out" if "left-out" in path.name else
                                                                      "written"] if AOI in path.name else {})
    monkeypatch.setattr(crosstalk, "table_key", lambda row: row["key"])
    chosen = []
    monkeypatch.setattr(cli.playback, "choose", lambda found, held_out: chosen.append(sorted(found)) or [])
    target = point_file(tmp_path, [delta_point(place="review node")])
    monkeypatch.setattr(cli, "playback_path", lambda kit_name: target)
    listed = tmp_path / "pending"
    listed.write_text(f"{keys['replayed']}  misses at playback: 1.2 times its bound at a point\n"
                      f"{keys['missed']}  misses: 3.1 times its bound at a held-out point\n")
    monkeypatch.setattr(pending, "xtalk_left_out", lambda rows, kit, corner: {keys["replayed"], keys["missed"]})
    assert cli.main(["--build", str(tmp_path), "--pending", str(listed), "playback-points", "--kit", "sky130hd",
                     "--corner", "tt"]) == 0
    assert chosen[1] == [("r",), ("w",)]
    assert [row["place"] for row in crosstalk.review_points(target)] == ["review node"]
    assert "built at abc1234" in target.read_text().splitlines()[0]



def test_playback_points_of_one_victim_keep_the_others(tmp_path, monkeypatch):
    folder = tmp_path / "xtalk" / "sky130hd" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{AOI}.json").write_text('{"commit": "def5678", "tracks": []}')
    monkeypatch.setattr(crosstalk, "read_tables", lambda path: {})
    monkeypatch.setattr(cli.playback, "choose", lambda found, held_out: [delta_point(cell=AOI, place="steepest")])
    target = point_file(tmp_path, [delta_point(place="steepest"), delta_point(cell=AOI, place="held-out"),
                                   delta_point(place="review node", skew="3e-11")])
    monkeypatch.setattr(cli, "playback_path", lambda kit_name: target)
    listed = tmp_path / "pending"
    listed.write_text("")
    arguments = ["--build", str(tmp_path), "--pending", str(listed), "playback-points", "--kit", "sky130hd",
                 "--corner", "tt"]
    assert cli.main(arguments + ["--cell", AOI]) == 0
    rows = crosstalk.committed_points(target)
    assert [(row["cell"], row["place"]) for row in rows] == [(INVERTER, "steepest"), (AOI, "steepest"),
                                                             (INVERTER, "review node")]
    note = target.read_text().splitlines()[0]
    assert f"--cell {AOI}" in note and "built at def5678" in note and f"the points of {INVERTER} are carried" in note

    # a cell that is not a victim is refused and leaves the list as it was
    before = target.read_text()
    assert cli.main(arguments + ["--cell", "sky130_fd_sc_hd__buf_1"]) == 1
    assert target.read_text() == before

class FakeStudy:
    cell = INVERTER
    points = crosstalk.CrosstalkStudy.points


def fake_track(training):
    arc = Arc(INVERTER, "A", "Y", "negative_unate", ())
    return crosstalk.Track("delta", Net("short", (1e-15, 2e-15), (40.0,)), 0, arc=arc, input_edge="rise",
                           direction="opposite", victim_transition=1.225e-10, aggressor_transition=1.225e-10,
                           training=training)


def test_training_on_a_playback_point_is_refused(tmp_path):
    points = crosstalk.read_playback(point_file(tmp_path, [delta_point()]))
    study = FakeStudy()
    study.playback = points
    study.tracks = [fake_track([(1e-15, 2e-11, {})])]
    with pytest.raises(CrosstalkError, match="playback point"):
        crosstalk.CrosstalkStudy.refuse_playback(study)
    study.tracks = [fake_track([(1.1e-15, 2e-11, {})])]
    crosstalk.CrosstalkStudy.refuse_playback(study)
    other = crosstalk.read_playback(point_file(tmp_path, [delta_point(direction="same")]))
    study.playback = other
    study.tracks = [fake_track([(1e-15, 2e-11, {})])]
    crosstalk.CrosstalkStudy.refuse_playback(study)



@pytest.mark.parametrize("measured, other", [("COUT", "SUM"), ("SUM", "COUT")])
def test_glitch_point_matches_only_its_own_output(measured, other):
    # a cell of two outputs has a glitch track per output under the same side state and net
    adder = "sky130_fd_sc_hd__fa_1"
    study = FakeStudy()
    study.cell = adder
    state = (("A", 0), ("B", 0), ("CIN", 0))
    point = {"cell": adder, "kind": "glitch_peak", "output": measured, "side": crosstalk.side_text(state),
             "net": "short"}
    net = Net("short", (1.5e-15, 2.5e-15), (40.0,))
    tracks = {output: crosstalk.Track("glitch", net, 0, state=state, quiet=switch.Quiet(output, 0, "rise", "positive"))
              for output in (measured, other)}
    assert crosstalk.matches(point, study, tracks[measured])
    assert not crosstalk.matches(point, study, tracks[other])

def table_file(tmp_path, values, first=(1e-15, 2e-15), second=(0.0, 1e-10, 2e-10), drop=0):
    rows = []
    for i, coupling in enumerate(first):
        for j, skew in enumerate(second):
            row = {column: "" for column in crosstalk.COLUMNS}
            row.update({"kit": "sky130hd", "corner": "tt", "cell": INVERTER, "kind": "delta_delay",
                        "related_pin": "A", "output": "Y", "sense": "negative_unate", "side": "-",
                        "input_edge": "rise", "output_edge": "fall", "direction": "opposite",
                        "victim_transition": "1.225e-10", "aggressor_transition": "1.225e-10", "net": "short",
                        "net_capacitance": "1e-15 2e-15", "net_resistance": "40", "coupling_split": "0.5 0.5",
                        "receiver_cell": INVERTER, "receiver_pin": "A", "receiver_node": "1", "slew_lower": "0.2",
                        "slew_upper": "0.8", "coupling_capacitance": repr(coupling), "skew": repr(skew),
                        "value": repr(values[i][j])})
            rows.append(row)
    path = tmp_path / "table.csv"
    crosstalk.write_csv(path, rows[:len(rows) - drop])
    return path


def test_tables_read_back_with_their_key(tmp_path):
    values = [[1e-12, 5e-12, 0.0], [2e-12, 9e-12, 1e-12]]
    tables = crosstalk.read_tables(table_file(tmp_path, values))
    (row, first, second, grid), = tables.values()
    assert grid.tolist() == values
    assert crosstalk.table_key(row) == (f"xtalk:sky130hd/tt/{INVERTER}/delta_delay/A/Y/negative_unate/-/rise/"
                                        f"opposite/1.225e-10/1.225e-10/short")


def test_table_that_is_not_a_full_grid_is_refused(tmp_path):
    with pytest.raises(CrosstalkError, match="full grid"):
        crosstalk.read_tables(table_file(tmp_path, [[0.0] * 3] * 2, drop=1))
    with pytest.raises(CrosstalkError):
        crosstalk.read_tables(tmp_path / "absent.csv")


def test_row_outside_the_schema_is_refused(tmp_path):
    with pytest.raises(CrosstalkError):
        crosstalk.write_csv(tmp_path / "bad.csv", [{"kit": "sky130hd"}])


# decks

def coupled_point(kit, coupling=2e-15, direction="opposite", skew=0.0, net=None):
    arc = Arc(AOI, "A1", "Y", "negative_unate", (("A2", 1), ("B1", 0)))
    times = ramp_times(1.225e-10, 0.2, 0.8)
    net = net or Net("long", (3e-15, 4e-15, 4e-15, 3e-15), (120.0, 120.0, 120.0))
    return CoupledPoint(kit.name, "tt", arc, "rise", times, net, ("A1", "A2", "B1"), "A1", 2e-15, coupling, times,
                        skew, direction, 20e3)


def test_coupled_deck_renders_both_victims(sky130, tmp_path):
    path = cut_cell(sky130, AOI, tmp_path)
    deck = decks.coupled_deck(sky130, "tt", coupled_point(sky130), path)
    lines = deck.text.splitlines()
    assert sum(line.startswith("cc_c") for line in lines) == 4 and sum(line.startswith("cc_q") for line in lines) == 4
    assert "cc_c3 c3 aggressor {coupling*0.25}" in lines and "cc_q3 q3 quiet {coupling*0.25}" in lines
    assert sum(line.startswith("xcr") for line in lines) == 3 and "xcr2 c2 0 0 VGND VNB VPB VPWR cr2_Y " \
        f"{AOI}" in lines
    assert "xcoupled A1 A2 B1 VGND VNB VPB VPWR c0" in deck.text and "v(c3)" in deck.text and "v(q3)" in deck.text
    # output falls, so an opposite aggressor rises from 0 and the quiet copy's aggressor sits at 0
    assert "v_quiet quiet 0 0" in lines and "v_aggressor aggressor 0 pwl(0 0 " in deck.text
    same = decks.coupled_deck(sky130, "tt", coupled_point(sky130, direction="same"), path)
    assert "v_quiet quiet 0 1.8" in same.text.splitlines()


def test_coupled_copies_of_a_two_output_cell_share_only_inputs_and_supplies(sky130, tmp_path):
    # the coupled and quiet copies of fa_1 on COUT each leave SUM open on a node of their own
    adder = "sky130_fd_sc_hd__fa_1"
    path = cut_cell(sky130, adder, tmp_path)
    times = ramp_times(1.225e-10, 0.2, 0.8)
    point = CoupledPoint(sky130.name, "tt", Arc(adder, "A", "COUT", "positive_unate", (("B", 0), ("CIN", 1))),
                         "rise", times, Net("short", (1.5e-15, 2.5e-15), (40.0,)), ("A", "B", "CIN"), "A", 2e-15,
                         1e-15, times, 0.0, "opposite", 20e3)
    lines = decks.coupled_deck(sky130, "tt", point, path).text.splitlines()
    assert f"xcoupled A B CIN VGND VNB VPB VPWR c0 c0_SUM {adder}" in lines
    assert f"xquiet A B CIN VGND VNB VPB VPWR q0 q0_SUM {adder}" in lines


def test_coupled_stop_time_follows_the_coupling(sky130, tmp_path):
    path = cut_cell(sky130, AOI, tmp_path)
    small = decks.coupled_deck(sky130, "tt", coupled_point(sky130, coupling=1e-15), path)
    large = decks.coupled_deck(sky130, "tt", coupled_point(sky130, coupling=1e-12), path)
    assert large.stop > 20 * small.stop


def circuit_constant(point):
    capacitance = sum(point.net.loaded(point.receiver_capacitance)) + point.coupling + decks.CELL_OUTPUT_CAPACITANCE
    return (point.resistance + sum(point.net.resistances)) * capacitance


def ramp_swing(times):
    first, last = decks.ramp_span(times)
    return last - first


def ramp_step(point, stop):
    """The step of a coupled deck stepped on its ramps, the only step its decks had before the constant's."""
    fine = min(ramp_swing(point.input_times), ramp_swing(point.aggressor_times), circuit_constant(point))
    return max(fine / decks.STEPS_PER_EDGE, stop / decks.MAX_STEPS)


def cap_coupling(point, swing):
    """The coupling at which settling takes exactly MAX_STEPS steps of swing / STEPS_PER_EDGE."""
    constant = decks.MAX_STEPS * swing / (decks.STEPS_PER_EDGE * decks.SETTLE_CONSTANTS)
    resistance = point.resistance + sum(point.net.resistances)
    return (constant - circuit_constant(replace(point, coupling=0.0))) / resistance


def test_coupled_step_on_the_constant_just_past_the_step_cap(sky130, tmp_path):
    path = cut_cell(sky130, AOI, tmp_path)
    point = coupled_point(sky130)
    edge = cap_coupling(point, ramp_swing(point.input_times))
    under = replace(point, coupling=edge * (1 - 1e-3))
    deck = decks.coupled_deck(sky130, "tt", under, path)
    assert deck.step == pytest.approx(ramp_step(under, deck.stop), rel=1e-8)
    assert deck.stop / deck.step == pytest.approx(decks.MAX_STEPS, rel=1e-6)

    over = replace(point, coupling=edge * (1 + 1e-3))
    deck = decks.coupled_deck(sky130, "tt", over, path)
    assert deck.step == pytest.approx(circuit_constant(over) / decks.STEPS_PER_EDGE, rel=1e-8)
    assert deck.stop / deck.step < decks.MAX_STEPS / 10
    stretched = decks.coupled_deck(sky130, "tt", over, path, stretch=decks.MAX_DOUBLINGS)
    assert stretched.step == deck.step and stretched.stop == pytest.approx(deck.stop * 2 ** decks.MAX_DOUBLINGS)

    # 10 fF read as 10 pF
    wrong = decks.coupled_deck(sky130, "tt", replace(point, coupling=10e-12), path)
    assert wrong.stop / wrong.step < decks.MAX_STEPS / 10


@pytest.mark.parametrize("fast_input", [True, False])
def test_coupled_step_takes_the_shorter_ramp_in_either_order(sky130, tmp_path, fast_input):
    path = cut_cell(sky130, AOI, tmp_path)
    fast, slow = ramp_times(1.225e-10, 0.2, 0.8), ramp_times(4.9e-10, 0.2, 0.8)
    point = replace(coupled_point(sky130), input_times=fast if fast_input else slow,
                    aggressor_times=slow if fast_input else fast)
    short, long = cap_coupling(point, ramp_swing(fast)), cap_coupling(point, ramp_swing(slow))
    assert short < long
    between = replace(point, coupling=(short + long) / 2)
    deck = decks.coupled_deck(sky130, "tt", between, path)
    assert deck.step == pytest.approx(circuit_constant(between) / decks.STEPS_PER_EDGE, rel=1e-8)
    before = replace(point, coupling=short * (1 - 1e-3))
    deck = decks.coupled_deck(sky130, "tt", before, path)
    assert deck.step == pytest.approx(ramp_step(before, deck.stop), rel=1e-8)


@pytest.mark.ngspice
def test_clean_coupled_decks_are_stepped_on_their_ramps(sky130, tmp_path):
    # every victim's drivers on both nets over the kit's coupling range, early and late skews and every stretch,
    # with the receivers' pin capacitance measured, so the cache of a clean study stays valid
    for cell in sky130.crosstalk["victims"]:
        study = crosstalk.CrosstalkStudy(sky130, "tt", cell, build_root=tmp_path / cell)
        study.measure_receiver()
        drivers = {}
        for track in study.tracks:
            if track.kind == "delta":
                drivers.setdefault((track.net.name, study.point(track, 1e-15, 0.0, "anchor").resistance), track)
        assert {net for net, _ in drivers} == {"short", "long"}
        for track in drivers.values():
            for coupling in np.geomspace(*study.setup.coupling(track.net), 7):
                for skew in (-5e-10, 0.0, 3e-9):
                    point = study.point(track, coupling, skew, "anchor")
                    for stretch in range(decks.MAX_DOUBLINGS + 1):
                        deck = decks.coupled_deck(sky130, "tt", point, study.prepared, stretch)
                        assert deck.step == pytest.approx(ramp_step(point, deck.stop), rel=1e-8), (cell, point)


def measured_stop(deck, early, late):
    """Six time constants of the quiet victim's measured edge after the latest of both ramps and its 95 % point."""
    params = dict(deck.params)
    ends = [float(params[max((name for name in params if name.startswith(prefix)),
                             key=lambda name: int(name[len(prefix):]))]) for prefix in ("tin", "tag")]
    latest = max(*ends, deck.origin + late)
    return latest + decks.SETTLE_CONSTANTS * (late - early) / math.log(19.0)


@pytest.mark.parametrize("skew, latest", [(4e-10, "aggressor"), (-3e-10, "victim")])
def test_coupled_stop_from_the_measured_quiet_edge(sky130, tmp_path, skew, latest):
    # an aggressor that ends after the quiet victim's 95 % point sets the stop, and one that ends before it does not
    path = cut_cell(sky130, AOI, tmp_path)
    point = coupled_point(sky130, coupling=4e-15, skew=skew)
    coarse = decks.coupled_deck(sky130, "tt", point, path)
    early, late = 60e-12, 260e-12
    deck = decks.coupled_deck(sky130, "tt", replace(point, quiet_edge=(early, late)), path)
    params = dict(deck.params)
    aggressor_end = float(params["tag12"])
    assert (aggressor_end > deck.origin + late) == (latest == "aggressor")
    assert deck.stop == pytest.approx(measured_stop(deck, early, late), rel=1e-8)
    assert deck.stop < coarse.stop / 2
    assert deck.step == coarse.step
    assert float(params["settle_time"]) == pytest.approx(deck.stop - deck.step, rel=1e-8)
    stretched = decks.coupled_deck(sky130, "tt", replace(point, quiet_edge=(early, late)), path, stretch=2)
    assert stretched.stop == pytest.approx(4 * deck.stop, rel=1e-8) and stretched.step == deck.step


def test_coupled_stop_never_passes_the_coarse_stop(sky130, tmp_path):
    path = cut_cell(sky130, AOI, tmp_path)
    point = coupled_point(sky130, coupling=4e-15)
    coarse = decks.coupled_deck(sky130, "tt", point, path)
    # an edge just long enough to reach the coarse stop, and one just longer
    early = 60e-12
    span = (coarse.stop - coarse.origin - early) / (1 + decks.SETTLE_CONSTANTS / math.log(19.0))
    under = decks.coupled_deck(sky130, "tt", replace(point, quiet_edge=(early, early + span * 0.999)), path)
    over = decks.coupled_deck(sky130, "tt", replace(point, quiet_edge=(early, early + span * 1.001)), path)
    assert under.stop < coarse.stop and over.stop == coarse.stop


@pytest.mark.parametrize("edge", [(2.6e-10, 6e-11), (6e-11, 6e-11), (-1e-12, 2.6e-10), (float("nan"), 2.6e-10),
                                  (6e-11, float("inf"))])
def test_garbled_quiet_edge_is_refused(sky130, tmp_path, edge):
    path = cut_cell(sky130, AOI, tmp_path)
    with pytest.raises(decks.DeckError, match="quiet edge"):
        decks.coupled_deck(sky130, "tt", replace(coupled_point(sky130), quiet_edge=edge), path)


def test_points_carry_the_quiet_edge_of_their_coupling(anchored):
    study, track = anchored
    # a third of the way from 1.5 to 6 fF between the anchors
    point = study.point(track, 3e-15, 30e-12)
    assert point.quiet_edge == pytest.approx((90e-12 + 110e-12 / 3, 260e-12 + 340e-12 / 3), rel=1e-12)
    assert study.point(track, 3e-15, 0.0, "anchor").quiet_edge is None


@pytest.mark.ngspice
def test_measured_stop_gives_the_coarse_stop_crossings(sky130, tmp_path):
    # second simulation: the same point at the coarse stop and at the stop of its own quiet edge
    study = crosstalk.CrosstalkStudy(sky130, "tt", AOI, build_root=tmp_path / "study")
    study.receiver_capacitance = 2e-15
    track = next(track for track in study.tracks if track.kind == "delta" and track.net.name == "long"
                 and track.direction == "opposite")
    anchor = study.point(track, 10e-15, 0.0, "anchor")
    (first, _, _), = runner.simulate_points(sky130, "tt", [anchor], [study.prepared], decks.coupled_deck,
                                            decks.read_coupled, cache=None, run_root=tmp_path / "anchor", jobs=1)
    early, middle, late = first["quiet"]
    point = replace(anchor, skew=middle + 50e-12)
    shortened = replace(point, quiet_edge=(early, late))
    assert decks.coupled_deck(sky130, "tt", shortened, study.prepared).stop < \
        decks.coupled_deck(sky130, "tt", point, study.prepared).stop / 2
    results = runner.simulate_points(sky130, "tt", [point, shortened], [study.prepared] * 2, decks.coupled_deck,
                                     decks.read_coupled, cache=None, run_root=tmp_path / "runs", jobs=2)
    (coarse, _, _), (measured, _, _) = results
    assert measured["delta"] == pytest.approx(coarse["delta"], abs=0.1e-12)
    assert measured["quiet"] == pytest.approx(coarse["quiet"], abs=0.1e-12)


def test_skew_places_the_aggressor(sky130, tmp_path):
    path = cut_cell(sky130, AOI, tmp_path)
    for skew in (-3e-10, 0.0, 2e-10):
        deck = decks.coupled_deck(sky130, "tt", coupled_point(sky130, skew=skew), path)
        params = dict(deck.params)
        # the sixth level time of each ramp is its 50 % point
        assert float(params["tag6"]) - float(params["tin6"]) == pytest.approx(skew, abs=1e-15)
        assert min(float(params["tin0"]), float(params["tag0"])) > 0.0


def test_coupled_reading(sky130):
    deck = decks.Deck("coupled", "", (), 1e-12, 1e-9, decks.COUPLED_NAMES, 1e-11, 1.8, 0.0)
    text = ("coupled_last = 2.1e-10\ncoupled_first = 1.9e-10\nquiet_05 = 1.1e-10\nquiet_50 = 1.6e-10\n"
            "quiet_95 = 2.4e-10\ncoupled_settle = 0.01\nquiet_settle = 0.0\ncoupled_crossings = 3\n")
    value = decks.read_coupled(deck, text)
    assert value["delta"] == pytest.approx(5e-11) and value["second_crossing"] == pytest.approx(2e-11)
    assert value["crossings"] == 3
    with pytest.raises(MeasureError):
        decks.read_coupled(deck, text.replace("coupled_settle = 0.01", "coupled_settle = 0.05"))
    with pytest.raises(MeasureError):
        decks.read_coupled(deck, text.replace("quiet_50 = 1.6e-10\n", ""))


def test_glitch_deck_and_reading(sky130, tmp_path):
    path = cut_cell(sky130, AOI, tmp_path)
    state = (("A1", 1), ("A2", 1), ("B1", 0))
    quiet = switch.quiet_level(sky130, AOI, "Y", dict(state))
    point = GlitchPoint(sky130.name, "tt", AOI, "Y", state, quiet, Net("short", (1.5e-15, 2.5e-15), (40.0,)),
                        ("A1", "A2", "B1"), "A1", 2e-15, 1e-15, ramp_times(5.31e-11, 0.2, 0.8), 20e3)
    deck = decks.glitch_deck(sky130, "tt", point, path)
    assert quiet.level == 0 and "meas tran extreme max v(n1)" in deck.after
    assert "v_aggressor aggressor 0 pwl(0 0 " in deck.text and deck.final == 0.0
    text = "quiet = 0.001\nsettle = 0.002\nextreme = 0.121\nwidth_start = 1e-10\nwidth_end = 1.8e-10\n"
    assert decks.read_glitch(deck, text) == pytest.approx({"peak": 0.12, "width": 8e-11})
    with pytest.raises(MeasureError, match="quiet"):
        decks.read_glitch(deck, text.replace("quiet = 0.001", "quiet = 0.5"))
    with pytest.raises(MeasureError):
        decks.read_glitch(deck, text.replace("width_end = 1.8e-10", "width_end = 0.9e-10"))


def test_glitch_quiet_level_and_recovery_just_past_their_limits(sky130, tmp_path):
    deck = decks.Deck("glitch", "", (), 1e-12, 1e-9, decks.GLITCH_NAMES, 1e-11, 1.8, 1.8)
    text = "quiet = {quiet}\nsettle = {settle}\nextreme = 1.5\nwidth_start = 1e-10\nwidth_end = 2e-10\n"
    # 10 % of 1.8 V is 0.18 V from the rail, and 2 % is 0.036 V back to the quiet level
    assert decks.read_glitch(deck, text.format(quiet=1.625, settle=1.625))["peak"] == pytest.approx(-0.125)
    with pytest.raises(MeasureError, match="quiet"):
        decks.read_glitch(deck, text.format(quiet=1.615, settle=1.615))
    decks.read_glitch(deck, text.format(quiet=1.8, settle=1.765))
    with pytest.raises(MeasureError):
        decks.read_glitch(deck, text.format(quiet=1.8, settle=1.763))


def test_coupled_settle_just_past_its_limit():
    deck = decks.Deck("coupled", "", (), 1e-12, 1e-9, decks.COUPLED_NAMES, 1e-11, 1.8, 0.0)
    text = ("coupled_last = 2e-10\ncoupled_first = 2e-10\nquiet_05 = 1e-10\nquiet_50 = 1.5e-10\nquiet_95 = 2e-10\n"
            "coupled_settle = {settle}\nquiet_settle = 0.0\ncoupled_crossings = 1\n")
    assert decks.read_coupled(deck, text.format(settle=0.035))["second_crossing"] == 0.0
    with pytest.raises(MeasureError):
        decks.read_coupled(deck, text.format(settle=0.037))


def test_holding_network_of_quiet_states(sky130):
    low = switch.holding_features(sky130, AOI, "Y", (("A1", 1), ("A2", 1), ("B1", 0)))
    pair = switch.holding_features(sky130, AOI, "Y", (("A1", 0), ("A2", 0), ("B1", 0)))
    one = switch.holding_features(sky130, AOI, "Y", (("A1", 0), ("A2", 1), ("B1", 0)))
    assert low["level"] == 0 and pair["level"] == 1 and one["level"] == 1
    # with A1 and A2 low both pfets of that pair conduct beside each other, in series with B1's
    assert pair["holding_ratio"] > one["holding_ratio"]
    assert low["holding_depth"] == 2 and pair["holding_depth"] == 2


class FakeSweepStudy:
    def __init__(self, fail_at=None):
        self.simulated = []
        self.fail_at = fail_at
        self.cell = AOI

    def simulate(self, requests):
        self.simulated += [(coupling, second) for _, coupling, second, _ in requests]
        return [(None, "did not settle", 1) if (coupling, second) == self.fail_at else
                ({"delta": coupling * 1e3 + second}, "", 1) for _, coupling, second, _ in requests]

    def figure(self, kind, target):
        return target

    def targets(self, kind, values):
        return np.array([value["delta"] for value in values])


def sweep_with(study):
    sweep = object.__new__(crosstalk.CrosstalkSweep)
    sweep.study, sweep.runs, sweep.failed, sweep.tables = study, 0, [], {}
    return sweep


def test_sweep_runs_each_point_once_and_stops_on_a_failure():
    study = FakeSweepStudy()
    sweep = sweep_with(study)
    track = fake_track([])
    evaluate = sweep.evaluate(track, "delta_delay", {})
    x, y = np.meshgrid([1e-15, 2e-15], [0.0, 1e-10], indexing="ij")
    assert evaluate(x, y) == pytest.approx(x * 1e3 + y)
    evaluate(x, y)
    assert sweep.runs == 4 and len(study.simulated) == 4
    failing = sweep_with(FakeSweepStudy(fail_at=(2e-15, 1e-10)))
    with pytest.raises(CrosstalkError, match="sweep run"):
        failing.evaluate(track, "delta_delay", {})(x, y)


def test_coupling_of_a_rendered_point_is_checked(sky130, tmp_path):
    path = cut_cell(sky130, AOI, tmp_path)
    decks.coupled_deck(sky130, "tt", coupled_point(sky130, coupling=0.0), path)
    for coupling in (-1e-18, float("nan")):
        with pytest.raises(decks.DeckError, match="coupling"):
            decks.coupled_deck(sky130, "tt", coupled_point(sky130, coupling=coupling), path)
    state = (("A1", 1), ("A2", 1), ("B1", 0))
    quiet = switch.quiet_level(sky130, AOI, "Y", dict(state))
    for coupling in (0.0, -1e-18):
        point = GlitchPoint(sky130.name, "tt", AOI, "Y", state, quiet, Net("short", (1.5e-15, 2.5e-15), (40.0,)),
                            ("A1", "A2", "B1"), "A1", 2e-15, coupling, ramp_times(5.31e-11, 0.2, 0.8), 20e3)
        with pytest.raises(decks.DeckError, match="not positive"):
            decks.glitch_deck(sky130, "tt", point, path)


def test_glitch_tracks_stop_on_peak_and_width():
    rule = crosstalk.sampling.StopRule(crosstalk.STOP_KINDS["glitch"], 0.5)
    calm = {"glitch_peak": [0.1, 0.2], "glitch_width": [0.3]}
    assert rule.judge(calm, calm).met
    # the peak well inside, the width just past half its bound
    wide = {"glitch_peak": [0.1], "glitch_width": [0.3, 0.51]}
    judgement = rule.judge(wide, calm)
    assert not judgement.met and judgement.figure == "glitch_width"
    with pytest.raises(crosstalk.sampling.SamplingError):
        rule.judge({"glitch_peak": [0.1]}, calm)


def test_listing_agrees_with_the_verdicts():
    passing = verdict([track("a", [(0.5, 0.5)])])
    failing = verdict([track("a", [(0.5, 1.5)])])
    verdicts = {"xtalk:a": passing, "xtalk:b": failing}
    assert crosstalk.listing_problems(verdicts, {"xtalk:b": "misses: 1.5 times its bound"}) == []
    assert crosstalk.listing_problems(verdicts, {"xtalk:a": "misses at playback: 2.37 times its bound",
                                                 "xtalk:b": "misses: 1.5 times its bound"}) == []
    stale = crosstalk.listing_problems(verdicts, {"xtalk:a": "misses: 0.5 times its bound",
                                                  "xtalk:b": "misses: 1.5 times its bound"})
    assert len(stale) == 1 and stale[0].startswith("xtalk:a: left out")
    unlisted = crosstalk.listing_problems(verdicts, {})
    assert len(unlisted) == 1 and unlisted[0].startswith("xtalk:b: misses")


class WrittenStudy:
    rounds = 1
    cpu_seconds = 0.0

    def __init__(self, *arguments, **keywords):
        pass

    def run(self):
        return self

    def tables(self):
        return {}


@pytest.mark.parametrize("problems, status", [([], 0), (["xtalk:a: misses"], cli.TABLES_MISS)])
def test_xtalk_exits_3_on_written_tables_that_miss(tmp_path, monkeypatch, problems, status):
    written = []
    monkeypatch.setattr(crosstalk, "CrosstalkStudy", WrittenStudy)
    monkeypatch.setattr(crosstalk, "results", lambda study, tables, started: {"runs": 0, "brute_force_runs": 0,
                                                                              "node_runs": 0, "tracks": []})
    monkeypatch.setattr(crosstalk, "judge", lambda data: {})
    monkeypatch.setattr(crosstalk, "listing_problems", lambda verdicts, listed: list(problems))
    monkeypatch.setattr(crosstalk, "table_rows", lambda study, tables, left_out, listed=False: [])
    monkeypatch.setattr(crosstalk, "write_csv", lambda path, rows: written.append(path))
    pending_file = tmp_path / "pending"
    pending_file.write_text("release1:kit:asap7  not built: no ASAP7 library is written\n")
    assert cli.main(["--build", str(tmp_path), "--pending", str(pending_file), "xtalk", "--kit", "sky130hd",
                     "--corner", "tt", "--cell", INVERTER]) == status
    # the tables are written either way, so a fault build can judge them
    assert [path.name for path in written] == [f"{INVERTER}.csv", f"{INVERTER}.left-out.csv"]



def test_sample_of_victims(sky130):
    class Arguments:
        cell = None
        sample = True

    assert cli.victims(sky130, Arguments()) == [INVERTER]
    Arguments.sample = False
    assert cli.victims(sky130, Arguments()) == [INVERTER, AOI, "sky130_fd_sc_hd__mux2_2",
                                                "sky130_fd_sc_hd__fa_1"]
    Arguments.cell = [AOI]
    assert cli.victims(sky130, Arguments()) == [AOI]


@pytest.mark.parametrize("sample", [None, [], ["sky130_fd_sc_hd__nand2_1"]])
def test_sample_that_is_missing_or_not_a_victim_is_refused(sky130, sample):
    class Arguments:
        cell = None
        sample = True

    section = {key: value for key, value in sky130.crosstalk.items() if key != "sample"}
    if sample is not None:
        section["sample"] = sample
    with pytest.raises(cli.KitError):
        cli.victims(type(sky130)(**{**sky130.__dict__, "crosstalk": section}), Arguments)


# skew from the quiet victim's 50 % point

ANCHORS = ((0.1e-15, 50e-12, 100e-12, 180e-12), (0.4e-15, 60e-12, 120e-12, 200e-12),
           (1.5e-15, 90e-12, 170e-12, 260e-12), (6e-15, 200e-12, 400e-12, 600e-12))


@pytest.fixture
def anchored(sky130, tmp_path):
    study = crosstalk.CrosstalkStudy(sky130, "tt", AOI, build_root=tmp_path)
    study.receiver_capacitance = 2e-15
    track = next(track for track in study.tracks if track.kind == "delta" and track.net.name == "short")
    track.anchors = ANCHORS
    track.lower, track.upper = (0.1e-15, -300e-12), (6e-15, 500e-12)
    return study, track


@pytest.mark.parametrize("coupling, middle", [
    # off the anchors, a third of the way from 1.5 to 6 fF, and on the last anchor
    (3e-15, 170e-12 + 230e-12 / 3), (6e-15, 400e-12), (0.25e-15, 110e-12)])
def test_deck_skew_taken_from_the_quiet_victim(anchored, coupling, middle):
    study, track = anchored
    assert study.point(track, coupling, 30e-12).skew == pytest.approx(middle + 30e-12, rel=1e-12)
    # an anchor run finds the quiet victim's timing, so its skew stands as given
    assert study.point(track, coupling, 0.0, "anchor").skew == 0.0


def test_skew_feature_is_the_share_of_the_aggressor_swing(anchored):
    study, track = anchored
    swing = study.swing(track.aggressor_transition)
    row = study.vector(track, [3e-15, 6e-15], [0.25 * swing, -swing])
    # position, the share done and the time since the aggressor's edge ended, at the quiet victim's own timing
    assert row[:, -5] == pytest.approx([0.25, -1.0])
    assert row[:, -4] == pytest.approx([0.25, 1.0])
    assert row[:, -3] == pytest.approx([0.0, np.arcsinh(0.5)])


def test_rows_carry_the_quiet_delay_of_their_coupling(anchored):
    study, track = anchored
    first, second = study.start_grid(track)
    # the anchors' couplings are rows of the start grid, and the aggressor's edge starts and ends at the quiet
    # victim's 50 % point on two of its skews
    half = study.swing(track.aggressor_transition) / 2
    assert {anchor[0] for anchor in ANCHORS} <= set(first)
    assert {-half, half} <= set(second)
    values = np.zeros((len(first), len(second)))
    tables = {(track.stream, "delta_delay"): crosstalk.Written(tuple(first), tuple(second), values, True)}
    study.tracks = [track]
    rows = crosstalk.table_rows(study, tables)
    delays = {float(row["coupling_capacitance"]): float(row["quiet_delay"]) for row in rows}
    assert delays[6e-15] == pytest.approx(400e-12) and delays[0.4e-15] == pytest.approx(120e-12)


def quiet_value(study, track, coupling, delta):
    middle = study.ramp(track.victim_transition)[crosstalk.MIDDLE]
    early, centre, late = (float(times[0]) for times in study.quiet_at(track, [coupling]))
    return {"delta": delta, "crossings": 1, "quiet": (middle + early, middle + centre, middle + late)}


def test_track_model_trains_on_its_own_track_and_a_repeated_run_once(anchored):
    study, track = anchored
    other = next(item for item in study.tracks if item.kind == "delta" and item is not track)
    other.anchors, other.lower, other.upper = track.anchors, track.lower, track.upper
    track.training = [(3e-15, 0.0, quiet_value(study, track, 3e-15, 5e-12)),
                      (6e-15, 1e-11, quiet_value(study, track, 6e-15, 9e-12))]
    # a scan that took the same coupling and skew as a corner
    track.scanned = [(6e-15, 1e-11, quiet_value(study, track, 6e-15, 9e-12)),
                     (6e-15, 2e-11, quiet_value(study, track, 6e-15, 7e-12))]
    other.training = [(1e-15, 0.0, quiet_value(study, other, 1e-15, 1e-12))]
    rows, targets, owners = study.data("delta_delay", track.stream)
    assert owners == [(track.stream, 0), (track.stream, 1), (track.stream, 3)]
    assert len(rows) == 3 and targets == pytest.approx(np.arcsinh(np.array([5, 9, 7]) / 40))
    _, _, together = study.data("delta_delay")
    assert (other.stream, 0) in together and len(together) == 4


def test_delta_models_per_track_and_glitch_models_per_cell(anchored):
    study, _ = anchored
    keys = study.model_keys()
    delta = [track.stream for track in study.tracks if track.kind == "delta"]
    assert ("glitch_peak", None) in keys and ("glitch_width", None) in keys
    assert {key for key in keys if key[0] == "delta_delay"} == {("delta_delay", stream) for stream in delta}
    assert {key for key in keys if key[0] == "delta_after"} == {("delta_after", stream) for stream in delta}


class NodeStudy(crosstalk.CrosstalkStudy):
    """A study over one delta-delay track on a 3 by 3 grid, whose model reads the simulated value everywhere but at
    the nodes named wrong, until it trains on them."""

    def __init__(self, wrong, limits=crosstalk.Limits(), offset=2.5e-12):
        self.tracks = [crosstalk.Track("delta", Net("short", (1e-15,), ()), 0, stop="stop rule")]
        self.limits = limits
        self.playback = []
        self.written = None
        self.wrong = set(wrong)
        self.offset = offset
        self.fits = 0

    # every value under the 2 ps floor of the bound, so the bound is alike at every node
    def truth(self, coupling, second):
        return 1e-13 * coupling / 1e-15 + 0.01 * second

    def key(self, track, kind):
        return "xtalk:test/delta_delay"

    def predict(self, kind, track, couplings, seconds, crossings=None, deviation=True):
        trained = {(c, s) for c, s, _ in track.training}
        values = [self.truth(c, s) + (self.offset if (c, s) in self.wrong and (c, s) not in trained else 0.0)
                  for c, s in zip(np.atleast_1d(couplings), np.atleast_1d(seconds))]
        # deviation grows with coupling, so the largest-deviation nodes lie on the top row
        return np.array(values), np.atleast_1d(couplings) / 1e-15 * 1e-13

    def simulate(self, requests):
        for track, coupling, second, kind in requests:
            value = {"delta": self.truth(coupling, second), "crossings": 1}
            {"training": track.training, "node": track.nodes}.get(kind, track.unseen).append(
                (coupling, second, value))

    def fit(self):
        self.fits += 1

    def track_tables(self, track):
        first, second = (1e-15, 2e-15, 4e-15), (-1e-11, 0.0, 1e-11)
        x, y = np.meshgrid(first, second, indexing="ij")
        values = self.predict("delta_delay", track, x.ravel(), y.ravel())[0].reshape(x.shape)
        return {(track.stream, "delta_delay"): crosstalk.Written(first, second, values, True)}


def test_node_miss_is_trained_on_and_judged_again_at_fresh_nodes():
    study = NodeStudy({(4e-15, 0.0)}, crosstalk.Limits(node_deviation=1, node_drawn=1, node_rounds=3))
    study.judge_nodes()
    track = study.tracks[0]
    rows = study.node_rows(track, study.tables())
    judged = {(row["coupling"], row["second"]) for row in rows}
    trained = {(c, s) for c, s, _ in track.training}
    # the first round takes the top row's first node by deviation and its second as the largest-coupling row's node,
    # which misses; the crest picks read between it and a right node are 0.625 and 0.70 of the bound out and train too
    expected = [(3e-15, 0.0), (3.5e-15, 2.5e-12), (4e-15, -5e-12), (4e-15, 0.0), (4e-15, 5e-12)]
    assert sorted(trained) == [pytest.approx(point, rel=1e-9) for point in expected]
    assert track.node_refined == 5 and study.fits == 1
    assert not judged & trained and all(row["table_ratio"] <= 1.0 for row in rows)
    assert len(judged) + len(trained) == len(track.nodes) + len(track.training)


class LargeNodeStudy(NodeStudy):
    """A node study whose delta delays run from 80 to 420 ps, so that a bound of 5 % lets a node be wrong without
    being its row's largest; training on a run named in poison makes the nodes it names wrong by 6 ps until they are
    trained on themselves."""

    def __init__(self, wrong, poison, offset, rounds=1):
        super().__init__(wrong, crosstalk.Limits(node_deviation=0, node_drawn=0, node_rounds=rounds), offset)
        self.poison = poison

    def truth(self, coupling, second):
        return 1e-10 * coupling / 1e-15 + 2 * second

    def predict(self, kind, track, couplings, seconds, crossings=None, deviation=True):
        values, deviations = super().predict(kind, track, couplings, seconds, crossings, deviation)
        trained = {(c, s) for c, s, _ in track.training}
        poisoned = set().union(*[nodes for run, nodes in self.poison.items() if run in trained])
        shift = [6e-12 if (c, s) in poisoned - trained else 0.0
                 for c, s in zip(np.atleast_1d(couplings), np.atleast_1d(seconds))]
        return values + np.array(shift), deviations


@pytest.mark.parametrize("wrong, poison, returned", [
    ({(4e-15, 0.0)}, {(4e-15, 0.0): {(1e-15, -1e-11)}}, True),
    ({(4e-15, 0.0), (1e-15, -1e-11)}, {}, False)])
def test_a_track_goes_back_to_the_tables_before_its_crest_training_where_they_hold(wrong, poison, returned):
    # the node at 0 ps beside the top row's peak reads 11 ps out of 20.5 ps and trains; the node at 1 fF and -10 ps,
    # judged in the last round, is 6 ps out of 4 ps, because that training moved it or because it was always wrong
    study = LargeNodeStudy(wrong, poison, 11e-12)
    study.judge_nodes()
    track = study.tracks[0]
    trained = [(c, s) for c, s, _ in track.training]
    assert trained == ([] if returned else [(4e-15, 0.0)])
    assert (track.node_returned, track.node_refined, study.fits) == ((1, 0, 2) if returned else (0, 1, 3))
    assert study.holds(track, study.tables()) == returned
    assert ((4e-15, 0.0) in {(c, s) for c, s, _ in track.nodes}) == returned


def test_a_node_that_a_later_fit_moves_out_of_its_bound_trains():
    # training on the crest pick at 4 fF and 0 ps moves the node at 1 fF and 0 ps, judged in the first round at
    # 100 ps, 6 ps out of a bound of 5 ps; the second round judges it again and trains on it
    study = LargeNodeStudy({(4e-15, 0.0)}, {(4e-15, 0.0): {(1e-15, 0.0)}}, 11e-12, rounds=2)
    study.judge_nodes()
    track = study.tracks[0]
    assert [(c, s) for c, s, _ in track.training] == [(4e-15, 0.0), (1e-15, 0.0)]
    assert (track.node_refined, track.node_returned, study.fits) == (2, 0, 2)
    assert study.holds(track, study.tables())


def test_a_table_at_its_point_limit_does_not_hold():
    study = NodeStudy(set())
    track = study.tracks[0]
    table = study.tables()[(0, "delta_delay")]
    assert study.holds(track, study.tables())
    assert not study.holds(track, {(0, "delta_delay"): crosstalk.Written(table.first, table.second, table.values,
                                                                          False)})


def test_node_miss_that_stays_after_the_last_round_stands():
    wrong = {(c, s) for c in (1e-15, 2e-15, 4e-15) for s in (-1e-11, 0.0, 1e-11)}
    study = NodeStudy(wrong, crosstalk.Limits(node_deviation=1, node_drawn=0, node_rounds=1))
    study.judge_nodes()
    track = study.tracks[0]
    # the first round takes 18 points, each a wrong node or read within a cell of one, which miss or, on the crest,
    # lie past the writer's margin and train the model; the last round takes the 13 left, on the rows' early half
    assert track.node_refined == 18 and study.fits == 1 and len(track.nodes) == 13
    rows = study.node_rows(track, study.tables())
    expected = [(1e-15, -1e-11), (1.25e-15, -1e-11), (1.5e-15, -1e-11), (1.75e-15, -1e-11), (2e-15, -1e-11)]
    missed = sorted((row["coupling"], row["second"]) for row in rows if row["table_ratio"] > 1.0)
    assert missed == [pytest.approx(point, rel=1e-9) for point in expected]
    # past the margin in the last round, a crest pick only passes
    assert any(0.5 < row["table_ratio"] <= 1.0 for row in rows)


def test_nodes_skip_training_held_out_and_playback_points(monkeypatch):
    study = NodeStudy(set(), crosstalk.Limits(node_deviation=9, node_drawn=0, node_rounds=0))
    track = study.tracks[0]
    track.training.append((4e-15, 1e-11, {"delta": 0.0, "crossings": 1}))
    track.unseen.append((4e-15, 0.0, {"delta": 0.0, "crossings": 1}))
    study.playback = [{"axes": (4e-15, -1e-11)}]
    monkeypatch.setattr(crosstalk, "matches", lambda point, owner, candidate: True)
    chosen = study.choose_nodes(track, study.tables(), 0)
    taken = {(4e-15, 1e-11), (4e-15, 0.0), (4e-15, -1e-11)}
    # six nodes, then two points between the rows at their peaks, five crest points and four on the line joining
    # the peaks, none of them where a run already lies
    assert len(chosen) == 17 and all(node[0] in (1e-15, 2e-15) for node in chosen[:6]) and not taken & set(chosen)
    # the largest deviation first: what is left of the top row
    assert chosen[0][0] == 2e-15


def row_peaks(study, table):
    study.predict = lambda kind, track, c, s, crossings=None, deviation=True: (np.zeros(len(c)), np.ones(len(c)))
    return study.choose_nodes(study.tracks[0], {(0, "delta_delay"): table}, 0)


def test_nodes_take_the_largest_delta_delay_in_magnitude_on_every_row():
    study = NodeStudy(set(), crosstalk.Limits(node_deviation=0, node_drawn=0, node_rounds=0))
    first, second = (1e-15, 2e-15, 4e-15), (-1e-11, 0.0, 1e-11)
    # the peak comes first on one row, last on another and negative on the third
    values = np.array([[9e-12, 1e-12, -2e-12], [1e-12, -3e-12, 8e-12], [2e-12, -7e-12, 6e-12]])
    chosen = row_peaks(study, crosstalk.Written(first, second, values, True))
    # the top row's first node as its own pick, then each row's peak, then the middle of each two neighbouring rows
    # at either row's peak, then the skew midpoints and nodes beside each row's peak on the row and the midpoints
    # between rows, then the line joining neighbouring peaks
    expected = [(4e-15, -1e-11), (1e-15, -1e-11), (2e-15, 1e-11), (4e-15, 0.0),
                (1.5e-15, -1e-11), (1.5e-15, 1e-11), (3e-15, 0.0), (3e-15, 1e-11),
                (1e-15, -5e-12), (1e-15, 0.0), (1.5e-15, -5e-12), (1.5e-15, 5e-12), (2e-15, 0.0), (2e-15, 5e-12),
                (3e-15, -5e-12), (3e-15, 5e-12), (4e-15, -5e-12), (4e-15, 5e-12), (4e-15, 1e-11),
                (1.25e-15, -5e-12), (1.5e-15, 0.0), (1.75e-15, 5e-12), (2.5e-15, 7.5e-12), (3.5e-15, 2.5e-12)]
    assert chosen == [pytest.approx(node, rel=1e-9) for node in expected]
    assert study.tracks[0].crest == set(chosen[1:])


def test_crest_points_lie_beside_each_row_peak_on_the_row_and_between_rows():
    study = NodeStudy(set())
    first, second = (1e-15, 2e-15, 4e-15), (-2e-11, -1e-11, 0.0, 3e-11)
    # the peak lies inside the row on the first row, first on the second and last on the third
    values = np.array([[1e-12, 9e-12, 2e-12, 0.0], [-8e-12, 1e-12, 2e-12, 3e-12], [0.0, 1e-12, 2e-12, 7e-12]])
    points = study.crest_points(study.tracks[0], crosstalk.Written(first, second, values, True))
    expected = [(1e-15, -2e-11), (1e-15, -1.5e-11), (1e-15, -5e-12), (1e-15, 0.0), (1.5e-15, -1.5e-11),
                (1.5e-15, -5e-12), (2e-15, -1.5e-11), (2e-15, -1e-11), (3e-15, -1.5e-11), (3e-15, 1.5e-11),
                (4e-15, 0.0), (4e-15, 1.5e-11)]
    assert [tuple(point) for point in points] == [pytest.approx(point, rel=1e-9) for point in expected]


def cliff_table(track, late):
    """A delta-delay table of two rows with a cliff whose bracket moves between the rows: -5 to 5 ps at 1 fF, -11 to
    -1 ps at 4 fF, so -8 to 2 ps at 2.5 fF; the window runs from -40 ps to late."""
    track.cliffs = [{"coupling": 1e-15, "low": -5e-12, "high": 5e-12},
                    {"coupling": 4e-15, "low": -11e-12, "high": -1e-12}]
    before = np.array([[3e-11, 5e-11, 4e-11], [6e-11, 2e-11, 1e-11]])
    after = np.array([[1e-12, 2e-12, 0.0], [0.0, -1e-12, -4e-12]])
    return crosstalk.Written((1e-15, 4e-15), (-2e-11, -1e-11, 0.0), before, True, after, (0.0, 1e-11, 2e-11),
                             (-5e-12, -11e-12), (5e-12, -1e-12), (-4e-11, late))


@pytest.mark.parametrize("late", [4e-11, 1.9e-11])
def test_crest_points_on_both_sides_of_a_cliff(late):
    study = NodeStudy(set())
    track = study.tracks[0]
    table = cliff_table(track, late)
    points = [tuple(point) for point in study.crest_points(track, table)]
    # before the cliff the first row peaks at -15 ps between nodes at -25 and -5 ps, and the last at -31 ps beside
    # -21 ps; after it the first row peaks at 15 ps between nodes at 5 and 25 ps, and the last at 19 ps beside 9 ps;
    # between the rows the bracket moves by 3 ps either way; a window ending at 19 ps drops the node at 25 ps and
    # the midpoint at 20 ps
    before = [(1e-15, -2.5e-11), (1e-15, -2e-11), (1e-15, -1e-11), (1e-15, -5e-12), (2.5e-15, -2.3e-11),
              (2.5e-15, -1.3e-11), (4e-15, -2.6e-11), (4e-15, -2.1e-11)]
    after = [(1e-15, 5e-12), (1e-15, 1e-11), (1e-15, 2e-11), (1e-15, 2.5e-11), (2.5e-15, 7e-12), (2.5e-15, 1.7e-11),
             (4e-15, 9e-12), (4e-15, 1.4e-11)]
    expected = sorted(point for point in before + after if point[1] <= late)
    assert sorted(points) == [pytest.approx(point, rel=1e-9) for point in expected]


def test_crest_line_joins_neighbouring_row_peaks():
    study = NodeStudy(set())
    track = study.tracks[0]
    # the first row peaks at -20 ps, the second at 10 ps in magnitude
    values = np.array([[9e-12, 1e-12, 2e-12, 0.0], [0.0, 1e-12, 2e-12, -8e-12]])
    table = crosstalk.Written((1e-15, 3e-15), (-2e-11, -1e-11, 0.0, 1e-11), values, True)
    expected = [(1.5e-15, -1.25e-11), (2e-15, -5e-12), (2.5e-15, 2.5e-12)]
    assert [tuple(point) for point in study.crest_line(track, table)] == [pytest.approx(point) for point in expected]

    # on the cliff table each grid's peaks sit 10 and 20 ps (before) or 10 and 20 ps (after) past their own end of a
    # bracket that moves by 6 ps between the rows
    before = [(1.75e-15, -1.9e-11), (2.5e-15, -2.3e-11), (3.25e-15, -2.7e-11)]
    after = [(1.75e-15, 1.6e-11), (2.5e-15, 1.7e-11), (3.25e-15, 1.8e-11)]
    points = [tuple(point) for point in study.crest_line(track, cliff_table(track, 4e-11))]
    assert sorted(points) == [pytest.approx(point, rel=1e-9) for point in sorted(before + after)]


@pytest.mark.parametrize("wrong, offset, known, trained", [
    ((4e-15, 0.0), 1.02e-12, True, True), ((4e-15, 0.0), 0.98e-12, True, False),
    ((4e-15, -1e-11), 1.9e-12, False, False)])
def test_a_crest_pick_past_the_writers_margin_trains(wrong, offset, known, trained):
    study = NodeStudy({wrong}, crosstalk.Limits(node_deviation=0, node_drawn=0, node_rounds=1), offset)
    track = study.tracks[0]
    if not known:
        track.stop = "run limit"
        track.judgement = sampling.Judgement(False, "delta_delay", "leave-one-out", 0, 1.5)
    study.judge_nodes()
    # the node at 0 ps beside the top row's peak at 10 ps is a crest pick; on a track not known to hold there are
    # none, and the node at -10 ps is only the top row's own pick; each reads its offset over a bound of 2 ps
    assert wrong in {(c, s) for c, s, _ in track.nodes + track.training}
    assert ({(c, s) for c, s, _ in track.training} == {wrong}) == trained and study.fits == int(trained)
    assert track.node_refined == int(trained)


def test_a_grid_at_its_point_limit_takes_no_row_peaks():
    study = NodeStudy(set(), crosstalk.Limits(node_deviation=0, node_drawn=0, node_rounds=0))
    values = np.array([[9e-12, 1e-12, -2e-12], [1e-12, -3e-12, 8e-12], [2e-12, -7e-12, 6e-12]])
    chosen = row_peaks(study, crosstalk.Written((1e-15, 2e-15, 4e-15), (-1e-11, 0.0, 1e-11), values, False))
    assert chosen == [(4e-15, -1e-11)]


@pytest.mark.parametrize("ratio, peaks", [(1.0, True), (1.01, False), (None, False)])
def test_row_peaks_only_where_sampling_left_the_model_known(ratio, peaks):
    study = NodeStudy(set(), crosstalk.Limits(node_deviation=0, node_drawn=0, node_rounds=0))
    track = study.tracks[0]
    track.stop = "run limit"
    track.judgement = None if ratio is None else sampling.Judgement(False, "delta_delay", "leave-one-out", 0, ratio)
    values = np.array([[9e-12, 1e-12, -2e-12], [1e-12, -3e-12, 8e-12], [2e-12, -7e-12, 6e-12]])
    chosen = row_peaks(study, crosstalk.Written((1e-15, 2e-15, 4e-15), (-1e-11, 0.0, 1e-11), values, True))
    assert len(chosen) == (24 if peaks else 1)


@pytest.mark.parametrize("late, between", [(4e-11, 4), (2.1e-11, 3)])
def test_row_peaks_and_points_between_rows_on_both_sides_of_a_cliff(late, between):
    study = NodeStudy(set(), crosstalk.Limits(node_deviation=0, node_drawn=0, node_rounds=0))
    track = study.tracks[0]
    table = cliff_table(track, late)
    chosen = row_peaks(study, table)
    # each side's skew is its axis value past its own end of the bracket, on the rows and at their middle; a point
    # between rows beyond the window's late end is dropped
    nodes = [(1e-15, -1.5e-11), (1e-15, 1.5e-11), (4e-15, -3.1e-11), (4e-15, 1.9e-11)]
    middle = [(2.5e-15, -2.8e-11), (2.5e-15, -1.8e-11), (2.5e-15, 1.2e-11), (2.5e-15, 2.2e-11)][:between]
    peaks = chosen[:len(nodes) + between]
    assert sorted(peaks) == [pytest.approx(node, rel=1e-9) for node in sorted(nodes + middle)]
    crest = [tuple(point) for point in study.crest_points(track, table)]
    line = [(1.75e-15, -1.9e-11), (3.25e-15, -2.7e-11), (1.75e-15, 1.6e-11), (3.25e-15, 1.8e-11)]
    assert sorted(chosen[len(peaks):]) == [pytest.approx(point, rel=1e-9) for point in sorted(crest + line)]


def test_glitch_nodes_take_the_fastest_aggressor_column():
    study = NodeStudy(set(), crosstalk.Limits(node_deviation=1, node_drawn=0, node_rounds=0))
    track = study.tracks[0]
    track.kind = "glitch"
    study.predict = lambda kind, track, c, s, crossings=None, deviation=True: (np.zeros(len(c)), np.asarray(c) * 1.0)
    first, second = (1e-15, 2e-15, 4e-15), (1e-11, 3e-11, 1e-10)
    table = crosstalk.Written(first, second, np.zeros((3, 3)), True)
    chosen = study.choose_nodes(track, {(0, "glitch_peak"): table}, 0)
    # the largest deviation (top row), then the top row's next best, then the fastest column's best
    assert chosen[0][0] == 4e-15 and any(s == 1e-11 for _, s in chosen)
    assert len(chosen) == 3


# the file of left-out tables

def held_out_worst(kind, ratio):
    return {"label": "a track", "kind": kind, "coupling": 1e-15, "second": 1e-11, "source": "model", "model": 3e-12,
            "table": 3e-12, "simulated": 1e-12, "ratio": ratio}


def test_left_out_tables_are_written_to_their_own_file(anchored, tmp_path, monkeypatch):
    study, track = anchored
    glitches = [item for item in study.tracks if item.kind == "glitch"][:2]
    study.tracks = [track] + glitches
    first, second = study.start_grid(track)
    tables = {(track.stream, "delta_delay"): crosstalk.Written(tuple(first), tuple(second),
                                                               np.zeros((len(first), len(second))), True)}
    for item in glitches:
        for kind in ("glitch_peak", "glitch_width"):
            tables[(item.stream, kind)] = crosstalk.Written((1e-15, 2e-15), (1e-11, 5e-11), np.zeros((2, 2)), True)
    every = {study.key(item, kind) for item in study.tracks
             for kind in (("delta_delay",) if item.kind == "delta" else ("glitch_peak", "glitch_width"))}
    listed = {study.key(track, "delta_delay"), study.key(glitches[0], "glitch_peak")}
    assert len(every) == 5

    # listed tables miss at a held-out point and the others pass, so the build's own gate passes
    study.run, study.tables = (lambda: study), (lambda: tables)
    monkeypatch.setattr(crosstalk, "CrosstalkStudy", lambda *arguments, **keywords: study)
    monkeypatch.setattr(crosstalk, "results", lambda study, tables, started: {"runs": 0, "brute_force_runs": 0,
                                                                              "node_runs": 0, "tracks": []})
    monkeypatch.setattr(crosstalk, "judge", lambda data: {
        key: crosstalk.Verdict(key.split("/")[3], held_out_worst(key.split("/")[3], 2.0 if key in listed else 0.5),
                               ()) for key in every})
    pending_file = tmp_path / "pending"
    pending_file.write_text("".join(f"{key}  misses: 2.0 times its bound (model 3.0 ps against 1.0 ps simulated)\n"
                                    for key in sorted(listed)))
    assert cli.main(["--build", str(tmp_path), "--pending", str(pending_file), "xtalk", "--kit", "sky130hd",
                     "--corner", "tt", "--cell", AOI]) == 0

    folder = cli.xtalk_path(tmp_path, "sky130hd", "tt")
    written = crosstalk.read_tables(folder / f"{AOI}.csv")
    left_out = crosstalk.read_tables(cli.left_out_path(folder, AOI))
    assert {crosstalk.table_key(row) for row, *_ in written.values()} == every - listed
    assert {crosstalk.table_key(row) for row, *_ in left_out.values()} == listed


@pytest.mark.parametrize("peak", [-0.9, -0.066, 0.0015, 0.35])
def test_glitch_peak_target_round_trip(peak):
    study = object.__new__(crosstalk.CrosstalkStudy)
    target = study.targets("glitch_peak", [{"peak": peak}])
    # asinh(peak / 30 mV): the sign kept, about linear under 30 mV and logarithmic above
    assert target[0] == pytest.approx(math.asinh(peak / 0.030))
    assert study.figure("glitch_peak", target)[0] == pytest.approx(peak)


def test_axis_rows_closer_than_the_csv_can_tell_are_merged():
    axis = crosstalk.distinct([1e-15, 2.09999999e-14, 2.099999999e-14, 2.1e-14])
    assert list(axis) == [1e-15, 2.1e-14]
    assert list(crosstalk.distinct([1e-15, 2e-15, 2.1e-14])) == [1e-15, 2e-15, 2.1e-14]
    # a millionth apart is still two rows
    assert len(crosstalk.distinct([1.0, 1.0 + 2e-6])) == 2
