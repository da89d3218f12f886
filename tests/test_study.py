import copy
from types import SimpleNamespace

import numpy as np
import pytest

from brisk_victim.liberty import Table
from brisk_victim.model import TIME_SCALE, decode_times, encode_times
from brisk_victim.stage import MIDDLE
from brisk_victim.waveform import ramp_times
from brisk_victim.study import CellStudy, Limits, StudyError

AOI = "sky130_fd_sc_hd__a21oi_1"


@pytest.fixture(scope="module")
def study(sky130, tmp_path_factory):
    return CellStudy(sky130, "tt", AOI, build_root=tmp_path_factory.mktemp("build"), jobs=1)


def test_side_states_share_their_group_held_out_locations(study):
    by_group = {}
    for track in study.tracks:
        key = (track.arc.related_pin, track.input_edge)
        by_group.setdefault(key, set()).add(track.held_out)
    assert len(by_group[("B1", "rise")]) == 1
    assert len(next(iter(by_group[("B1", "rise")]))) == 12
    assert all(len(draws) == 1 for draws in by_group.values())
    draws = [next(iter(value)) for value in by_group.values()]
    assert len(set(draws)) == len(draws)


def test_run_limit_and_held_out_stay_below_one_brute_force_sweep(sky130, tmp_path):
    with pytest.raises(StudyError, match="run limit 37 and 12 held-out points reach the brute-force count 49"):
        CellStudy(sky130, "tt", AOI, build_root=tmp_path, jobs=1, limits=Limits(runs=37))
    CellStudy(sky130, "tt", AOI, build_root=tmp_path, jobs=1, limits=Limits(runs=36))


def test_brute_force_counts_the_union_of_each_edge_grids(study):
    # a rising output: delay on 3 by 2 points and transition on 2 by 3 share four, so 8 points; a falling one: 6
    delay = Table((1.0, 2.0, 3.0), (1.0, 2.0), ((0.0,) * 2,) * 3)
    slew = Table((1.0, 2.0), (1.0, 2.0, 3.0), ((0.0,) * 3,) * 2)
    group = {"cell_rise": delay, "rise_transition": slew, "cell_fall": delay, "fall_transition": delay}
    tables = {(track.arc.related_pin, track.arc.output, track.arc.sense): group for track in study.tracks}
    rising = sum(1 for track in study.tracks if track.output_edge == "rise")
    falling = len(study.tracks) - rising
    assert study.brute_force_runs(tables) == 8 * rising + 6 * falling


def test_stop_fraction_and_refinement_margin_stay_within_the_bound(sky130, tmp_path):
    with pytest.raises(StudyError, match="stop fraction 0.51 and refinement margin 0.5 together exceed the bound"):
        CellStudy(sky130, "tt", AOI, build_root=tmp_path, jobs=1, limits=Limits(stop_fraction=0.51))
    assert CellStudy(sky130, "tt", AOI, build_root=tmp_path, jobs=1, limits=Limits(stop_fraction=0.5)).rule.fraction \
        == 0.5


def output_times(study, transition, delay, factor):
    # the output as a ramp factor times slower than the input, its 50 % point delay after the input's
    lower, upper = study.thresholds.lower, study.thresholds.upper
    times = np.array(ramp_times(factor * transition, lower, upper))
    middle = ramp_times(transition, lower, upper)[MIDDLE]
    return tuple(times - times[MIDDLE] + middle + delay)


def test_last_round_error_against_a_hand_calculation(study):
    track = copy.copy(study.tracks[0])
    track.training = [(100e-12, 5e-15, output_times(study, 100e-12, 80e-12, 2.0))]
    slew = 2.0 * 100e-12 / study.thresholds.derate
    track.checks = [(100e-12, 5e-15, 83.2e-12, 0.97 * slew)]
    errors = study.last_round(track)
    # delay 80 ps, bound 4 ps, miss 3.2 ps; slew 3 % off against 5 %
    assert errors["delay"] == pytest.approx([0.8])
    assert errors["transition"] == pytest.approx([0.6])


def test_last_round_with_a_failed_point_holds_no_errors(study):
    track = copy.copy(study.tracks[0])
    track.training = [(100e-12, 5e-15, output_times(study, 100e-12, 80e-12, 2.0))]
    track.checks = [(100e-12, 5e-15, 80e-12, 2e-10), (200e-12, 5e-15, 90e-12, 3e-10)]
    assert study.last_round(track) == {"delay": [], "transition": []}


def test_leave_one_out_errors_land_on_their_own_track(study, monkeypatch):
    first, second = copy.copy(study.tracks[0]), copy.copy(study.tracks[1])
    first.training = [(100e-12, 5e-15, output_times(study, 100e-12, 80e-12, 2.0)),
                      (300e-12, 9e-15, output_times(study, 300e-12, 150e-12, 1.5))]
    second.training = [(50e-12, 2e-15, output_times(study, 50e-12, 40e-12, 3.0))]
    targets = encode_times([times for track in (first, second) for _, _, times in track.training])

    # the second track's one point predicted 2.4 ps late: its delay bound is the 2 ps floor
    predicted = targets.copy()
    predicted[2, 0] = np.arcsinh((decode_times(targets[2:])[0, 0] + 2.4e-12) / TIME_SCALE)
    monkeypatch.setattr(study, "tracks", [first, second])
    monkeypatch.setattr(study, "model", SimpleNamespace(leave_one_out=lambda: predicted))
    errors = study.leave_one_out()
    assert list(errors[first.stream]["delay"]) == pytest.approx([0, 0], abs=1e-9)
    assert list(errors[second.stream]["delay"]) == pytest.approx([1.2])
    assert list(errors[second.stream]["transition"]) == pytest.approx([0], abs=1e-9)


def test_timing_edges_list_each_group_and_edge_once(study):
    edges = study.timing_edges()
    assert [(group[0], edge) for group, edge, _ in edges] == [
        ("A1", "rise"), ("A1", "fall"), ("A2", "rise"), ("A2", "fall"), ("B1", "rise"), ("B1", "fall")]
    assert [len(members) for _, _, members in edges] == [1, 1, 1, 1, 3, 3]


def test_a_group_without_one_output_edge_is_refused(study, monkeypatch):
    monkeypatch.setattr(study, "tracks", [track for track in study.tracks if track.output_edge == "fall"])
    with pytest.raises(StudyError, match="A1->Y negative_unate: no arc gives an output rise"):
        study.timing_edges()
