import numpy as np
import pytest

from brisk_victim.sampling import (Domain, SamplingError, StopRule, candidate_points, pick, same_points, sobol,
                                   start_points, unseen_points)

DOMAIN = Domain((10e-12, 1.5e-9), (0.5e-15, 1.4e-12))


# domain

@pytest.mark.parametrize("transition, load", [
    ((0.0, 1.5e-9), (0.5e-15, 1.4e-12)),
    ((-10e-12, 1.5e-9), (0.5e-15, 1.4e-12)),
    ((1.5e-9, 10e-12), (0.5e-15, 1.4e-12)),
    ((10e-12, 10e-12), (0.5e-15, 1.4e-12)),
    ((10e-12, 1.5e-9), (1.4e-12, 0.5e-15)),
    ((10e-12, 1.5e-9), (0.5e-15, float("inf"))),
    ((10e-12, 1.5e-9), (float("nan"), 1.4e-12)),
])
def test_domain_refuses_bad_ranges(transition, load):
    with pytest.raises(SamplingError, match="not a positive interval"):
        Domain(transition, load)


def test_corners_are_the_four_corners():
    corners = DOMAIN.corners()
    assert corners.shape == (4, 2)
    expected = {(10e-12, 0.5e-15), (10e-12, 1.4e-12), (1.5e-9, 0.5e-15), (1.5e-9, 1.4e-12)}
    assert len(same_points(corners, np.array(sorted(expected)))) == 4


def test_scale_is_logarithmic():
    middle = DOMAIN.scale([[0.5, 0.5]])[0]
    assert middle == pytest.approx([np.sqrt(10e-12 * 1.5e-9), np.sqrt(0.5e-15 * 1.4e-12)])


# sobol sets

def test_sobol_repeats_for_seed_and_stream():
    first = sobol(8, 11, 3)
    assert first.shape == (8, 2)
    assert np.all((first >= 0) & (first < 1))
    assert np.array_equal(first, sobol(8, 11, 3))
    assert not np.array_equal(first, sobol(8, 11, 4))
    assert not np.array_equal(first, sobol(8, 12, 3))


def test_sobol_of_no_points_is_empty():
    assert sobol(0, 11).shape == (0, 2)


def test_start_points_begin_with_the_corners():
    points = start_points(DOMAIN, 24, 0)
    assert points.shape == (28, 2)
    assert np.array_equal(points[:4], DOMAIN.corners())
    assert np.all((points[:, 0] >= 10e-12 * (1 - 1e-12)) & (points[:, 0] <= 1.5e-9 * (1 + 1e-12)))


@pytest.mark.parametrize("stream", range(6))
def test_unseen_points_are_never_start_points(stream):
    unseen = unseen_points(DOMAIN, 6, 3, stream)
    assert unseen.shape == (12, 2)
    assert same_points(unseen, start_points(DOMAIN, 24, stream)) == []
    assert same_points(unseen, candidate_points(DOMAIN, 256, stream, ([10e-12, 1.5e-9], [0.5e-15, 1.4e-12]))) == []


def test_held_out_points_include_domain_edges():
    unseen = unseen_points(DOMAIN, 6, 3, 0)
    lightest, fastest = unseen[6:9], unseen[9:]
    assert lightest[:, 1] == pytest.approx([0.5e-15] * 3, rel=1e-12)
    assert fastest[:, 0] == pytest.approx([10e-12] * 3, rel=1e-12)
    assert len({round(value, 20) for value in lightest[:, 0]}) == 3
    assert len({round(value, 25) for value in fastest[:, 1]}) == 3
    assert np.all((lightest[:, 0] > 10e-12) & (lightest[:, 0] < 1.5e-9))
    assert np.all((fastest[:, 1] > 0.5e-15) & (fastest[:, 1] < 1.4e-12))
    assert np.array_equal(unseen, unseen_points(DOMAIN, 6, 3, 0))
    assert unseen_points(DOMAIN, 6, 0, 0).shape == (6, 2)


def test_candidates_include_the_grid_and_its_midpoints():
    grid = ([10e-12, 100e-12, 1e-9], [1e-15, 10e-15])
    points = candidate_points(DOMAIN, 16, 0, grid)
    assert points.shape == (16 + 6 + 2, 2)
    found = same_points([[55e-12, 5.5e-15], [550e-12, 5.5e-15], [1e-9, 10e-15]], points[16:])
    assert sorted(i for i, _ in found) == [0, 1, 2]


# pick

def test_pick_takes_the_largest_first():
    assert pick([0.3, 0.9, 0.5, 0.1], 3) == [1, 2, 0]
    assert pick([0.9, 0.3], 1) == [0]
    assert pick([0.3, 0.9], 1) == [1]


def test_pick_takes_small_deviations_too():
    assert pick([1e-6, 2e-6], 2) == [1, 0]


def test_pick_of_nothing_is_empty():
    assert pick([], 2) == []


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_pick_refuses_non_finite(bad):
    with pytest.raises(SamplingError, match="not finite"):
        pick([0.5, bad, 0.3], 2)


# stop rule

RULE = StopRule(("delay", "transition"), 0.5)


def errors(delay, transition):
    return {"delay": delay, "transition": transition}


def test_rule_stops_just_under_the_fraction():
    judgement = RULE.judge(errors([0.1, 0.5 * (1 - 1e-9)], [0.2]), errors([0.3], [0.4]))
    assert judgement.met
    assert (judgement.figure, judgement.source, judgement.index) == ("delay", "leave-one-out", 1)


@pytest.mark.parametrize("source", ["leave-one-out", "last round"])
@pytest.mark.parametrize("figure", ["delay", "transition"])
def test_rule_goes_on_just_past_the_fraction(source, figure):
    loo, last = errors([0.1, 0.2], [0.1, 0.2]), errors([0.3], [0.3])
    (loo if source == "leave-one-out" else last)[figure] = [0.1, 0.5 * (1 + 1e-9)]
    judgement = RULE.judge(loo, last)
    assert not judgement.met
    assert (judgement.figure, judgement.source, judgement.index) == (figure, source, 1)
    assert judgement.ratio == pytest.approx(0.5)


def test_rule_takes_the_worst_in_either_order():
    forward = RULE.judge(errors([0.7, 0.2], [0.1]), errors([0.1], [0.3]))
    backward = RULE.judge(errors([0.2, 0.7], [0.1]), errors([0.1], [0.3]))
    assert not forward.met and not backward.met
    assert (forward.index, backward.index) == (0, 1)
    assert forward.ratio == backward.ratio == 0.7
    across = RULE.judge(errors([0.2], [0.6]), errors([0.9], [0.1]))
    assert (across.figure, across.source, across.ratio) == ("delay", "last round", 0.9)
    across = RULE.judge(errors([0.9], [0.1]), errors([0.2], [0.6]))
    assert (across.figure, across.source, across.ratio) == ("delay", "leave-one-out", 0.9)


def test_rule_without_a_last_round_goes_on():
    assert not RULE.judge(errors([0.1], [0.1]), errors([], [])).met
    assert not RULE.judge(errors([0.1], [0.1]), errors([0.1], [])).met


def test_rule_refuses_a_figure_it_lacks():
    with pytest.raises(SamplingError, match="last round errors lack transition"):
        RULE.judge(errors([0.1], [0.1]), {"delay": [0.1]})
    glitch = StopRule(("peak",), 0.5)
    with pytest.raises(SamplingError, match="leave-one-out errors lack peak"):
        glitch.judge(errors([0.1], [0.1]), errors([0.1], [0.1]))
    assert glitch.judge({"peak": [0.2]}, {"peak": [0.3]}).met


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -0.1])
def test_rule_refuses_garbled_errors(bad):
    with pytest.raises(SamplingError, match="not finite and non-negative"):
        RULE.judge(errors([0.1, bad], [0.1]), errors([0.1], [0.1]))


@pytest.mark.parametrize("fraction", [0.0, 1.5])
def test_rule_refuses_a_fraction_outside_the_bound(fraction):
    with pytest.raises(SamplingError, match="outside"):
        StopRule(("delay",), fraction)


# same points

def test_same_points_finds_equal_rows():
    first = np.array([[1e-10, 2e-15], [3e-10, 4e-15], [5e-10, 6e-15]])
    second = np.array([[5e-10, 6e-15], [7e-10, 8e-15], [1e-10, 2e-15]])
    assert same_points(first, second) == [(0, 2), (2, 0)]


def test_same_points_tolerance_edge():
    base = np.array([[1e-10, 2e-15]])
    assert same_points(base, base * [1 + 0.5e-9, 1]) == [(0, 0)]
    assert same_points(base, base * [1, 1 - 0.5e-9]) == [(0, 0)]
    assert same_points(base, base * [1 + 2e-9, 1]) == []
    assert same_points(base, base * [1, 1 - 2e-9]) == []
    assert same_points(base * [1 + 2e-9, 1], base) == []


def test_same_points_of_an_empty_set():
    assert same_points(np.zeros((0, 2)), [[1e-10, 2e-15]]) == []
