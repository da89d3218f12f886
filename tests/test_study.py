import pytest

from brisk_victim.liberty import Table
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
