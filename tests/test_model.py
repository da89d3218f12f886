import numpy as np
import pytest

from brisk_victim import model
from brisk_victim.model import (TIME_SCALE, ModelError, Scaler, StageModel, decode_times, encode_times,
                                level_deviation)
from brisk_victim.stage import LEVELS, MIDDLE


def waveform(points):
    """Smooth increasing times over a 2-D input: first time and gaps grow with both coordinates."""
    points = np.atleast_2d(points)
    x, y = points[:, 0], points[:, 1]
    first = 10e-12 * (1 + x) + 5e-12 * np.sin(2 * y)
    spacing = np.asarray(LEVELS[1:]) - np.asarray(LEVELS[:-1])
    gaps = (20e-12 * (1 + x * y + 0.5 * y ** 2))[:, None] * spacing[None, :] / 0.1
    return np.column_stack([first, first[:, None] + np.cumsum(gaps, axis=1)])


def grid(count):
    axis = np.linspace(0.0, 1.0, count)
    return np.array([(x, y) for x in axis for y in axis])


# targets

def test_times_round_trip():
    times = waveform(grid(3))
    assert decode_times(encode_times(times)) == pytest.approx(times, rel=1e-12, abs=1e-24)


def test_negative_first_time_round_trips():
    times = np.array(waveform([[0.5, 0.5]])[0]) - 30e-12
    assert times[0] < 0
    target = encode_times(times)
    assert target[0, 0] == pytest.approx(np.arcsinh(times[0] / TIME_SCALE))
    assert decode_times(target)[0] == pytest.approx(times, rel=1e-12, abs=1e-24)


@pytest.mark.parametrize("change", ["equal", "backwards", "nan", "inf"])
def test_encode_refuses_bad_times(change):
    times = list(waveform([[0.2, 0.3]])[0])
    if change == "equal":
        times[4] = times[3]
    elif change == "backwards":
        times[4] = times[3] - 1e-15
    elif change == "nan":
        times[6] = float("nan")
    else:
        times[-1] = float("inf")
    with pytest.raises(ModelError, match="finite and increasing"):
        encode_times(times)


@pytest.mark.parametrize("count", [len(LEVELS) - 1, len(LEVELS) + 1])
def test_encode_refuses_wrong_count(count):
    with pytest.raises(ModelError, match=f"got {count}"):
        encode_times(np.arange(1, count + 1) * 1e-12)


def test_level_deviation_adds_correlated_errors():
    # zero targets make each gap's derivative one and the first time's TIME_SCALE
    target = np.zeros((1, len(LEVELS)))
    deviation = np.array([[2.0] + [1e-12 * (gap + 1) for gap in range(1, len(LEVELS))]])
    middle = 2.0 * TIME_SCALE + sum(1e-12 * (gap + 1) for gap in range(1, MIDDLE + 1))
    assert middle == pytest.approx(100e-12)
    assert level_deviation(target, deviation, MIDDLE)[0] == pytest.approx(middle)
    assert level_deviation(target, deviation, 8, 2)[0] == pytest.approx(1e-12 * (4 + 5 + 6 + 7 + 8 + 9))


def test_level_deviation_matches_a_linear_step():
    target = encode_times(waveform([[0.4, 0.7]]))
    deviation = np.full_like(target, 1e-6)
    shifted = decode_times(target + deviation)[0] - decode_times(target)[0]
    assert level_deviation(target, deviation, MIDDLE)[0] == pytest.approx(shifted[MIDDLE], rel=1e-4)
    change = shifted[9] - shifted[2]
    assert level_deviation(target, deviation, 9, 2)[0] == pytest.approx(change, rel=1e-4)


# scaler

def test_scaler_drops_constant_columns():
    features = np.column_stack([np.linspace(0, 1, 5), np.full(5, 3.0), np.linspace(2, 10, 5)])
    scaler = Scaler(features)
    assert list(scaler.keep) == [True, False, True]
    assert scaler.width == 2
    scaled = scaler(features)
    assert scaled.shape == (5, 2)
    assert scaled.mean(axis=0) == pytest.approx([0, 0], abs=1e-12)
    assert scaled.std(axis=0) == pytest.approx([1, 1])


def test_query_differing_in_a_dropped_feature_is_refused():
    features = np.column_stack([np.linspace(0, 1, 5), np.full(5, 3.0), np.linspace(2, 10, 5), np.zeros(5)])
    scaler = Scaler(features)
    assert list(scaler.keep) == [True, False, True, False]

    # the held 3 allows 3e-12 either way, the held 0 allows 1e-12
    assert scaler([[0.5, 3.0 + 2.5e-12, 6.0, -0.5e-12]]).shape == (1, 2)
    with pytest.raises(ModelError, match=r"features 1 differ"):
        scaler([[0.5, 3.0 + 3.5e-12, 6.0, 0.0]])
    with pytest.raises(ModelError, match=r"features 3 differ"):
        scaler([[0.5, 3.0, 6.0, 1.5e-12]])
    with pytest.raises(ModelError, match=r"features 1, 3 differ"):
        scaler([[0.5, 3.0, 6.0, 0.0], [0.5, 2.0, 6.0, 3.0]])


def test_scaler_refuses_all_constant():
    with pytest.raises(ModelError, match="every feature is constant"):
        Scaler(np.full((4, 3), 2.0))


# stage model

@pytest.fixture(scope="module")
def fitted():
    points = grid(6)
    stage = StageModel(seed=3)
    stage.optimise(points, encode_times(waveform(points)))
    stage.fit(points, encode_times(waveform(points)))
    return stage


def test_fit_before_optimise_fails():
    points = grid(3)
    with pytest.raises(ModelError, match="optimise"):
        StageModel().fit(points, encode_times(waveform(points)))


def test_predict_before_fit_fails():
    with pytest.raises(ModelError, match="not fitted"):
        StageModel().predict(grid(2))


def test_model_predicts_unseen_points(fitted):
    unseen = np.array([[0.13, 0.71], [0.52, 0.33], [0.87, 0.91], [0.31, 0.08]])
    mean, deviation = fitted.predict(unseen)
    assert mean.shape == deviation.shape == (4, len(LEVELS))
    assert np.all(deviation > 0)
    assert decode_times(mean) == pytest.approx(waveform(unseen), rel=0.01)


def test_fit_refuses_other_column_count(fitted):
    points = grid(3)
    with pytest.raises(ModelError, match="target columns"):
        fitted.fit(points, encode_times(waveform(points))[:, :5])


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite_input_fails(bad):
    points = grid(3)
    targets = encode_times(waveform(points))
    points[4, 1] = bad
    with pytest.raises(ModelError, match="finite"):
        StageModel().optimise(points, targets)
    targets[2, 3] = bad
    with pytest.raises(ModelError, match="finite"):
        StageModel().optimise(grid(3), targets)


def test_unequal_rows_fail():
    points = grid(3)
    with pytest.raises(ModelError, match="9 feature rows for 8 target rows"):
        StageModel().optimise(points, encode_times(waveform(points))[:8])


def test_kernel_points_cap_draws_one_subset(monkeypatch):
    seen = []

    class Recording(model.GaussianProcessRegressor):
        def fit(self, X, y):
            seen.append(np.array(X))
            return super().fit(X, y)

    monkeypatch.setattr(model, "GaussianProcessRegressor", Recording)
    monkeypatch.setattr(model, "KERNEL_POINTS", 12)
    points = grid(5)
    targets = encode_times(waveform(points))[:, :2]
    StageModel(seed=5, groups=None).optimise(points, targets)
    first = seen[:]
    seen.clear()
    StageModel(seed=5, groups=None).optimise(points, targets)
    assert len(first) == len(seen) == 2
    assert all(len(rows) == 12 for rows in first + seen)
    assert all(np.array_equal(a, b) for a, b in zip(first, seen))
    seen.clear()
    StageModel(seed=6, groups=None).optimise(points, targets)
    assert not np.array_equal(first[0], seen[0])


@pytest.fixture(scope="module")
def fanout_zero():
    # every training row at fanout 0, as in the lone-capacitor stages
    points = grid(4)
    features = np.column_stack([points[:, 0], np.zeros(len(points)), points[:, 1]])
    targets = encode_times(waveform(points))[:, :2]
    stage = StageModel(seed=3, groups=None)
    stage.optimise(features, targets)
    return stage.fit(features, targets)


def test_stage_model_refuses_another_fanout(fanout_zero):
    with pytest.raises(ModelError, match=r"features 1 differ"):
        fanout_zero.predict([[0.4, 3.0, 0.6]])


def test_query_equal_in_a_dropped_feature_is_answered(fanout_zero):
    mean, deviation = fanout_zero.predict([[0.4, 0.0, 0.6], [0.7, 0.0, 0.2]])
    assert mean.shape == deviation.shape == (2, 2)
    assert mean == pytest.approx(encode_times(waveform([[0.4, 0.6], [0.7, 0.2]]))[:, :2], rel=0.01)


def test_model_saved_without_dropped_values_is_refused(fanout_zero, tmp_path):
    path = tmp_path / "waveform.pickle"
    fanout_zero.save(path)
    older = StageModel.load(path)
    del older.scaler.fixed
    older.save(path)
    with pytest.raises(ModelError, match="delete it to optimise again"):
        StageModel.load(path)


def test_save_and_load_predict_alike(fitted, tmp_path):
    path = tmp_path / "models" / "waveform.pickle"
    fitted.save(path)
    assert not path.with_suffix(".tmp").exists()
    loaded = StageModel.load(path)
    unseen = np.array([[0.25, 0.45], [0.9, 0.1]])
    for ours, theirs in zip(fitted.predict(unseen), loaded.predict(unseen)):
        assert np.array_equal(ours, theirs)


def test_mean_without_the_deviation_is_the_same(fitted):
    unseen = np.array([[0.25, 0.45], [0.9, 0.1]])
    mean, deviation = fitted.predict(unseen, deviation=False)
    assert deviation is None and np.allclose(mean, fitted.predict(unseen)[0], rtol=1e-12, atol=0)


# leave-one-out

@pytest.mark.parametrize("groups", [None, ((0,), tuple(range(1, len(LEVELS))))])
def test_leave_one_out_matches_refits_without_each_row(groups):
    # the closed form holds the kernel and the target normalisation of the full set, so the refits hold both
    points = grid(4)
    targets = encode_times(waveform(points))
    stage = StageModel(seed=3, groups=groups)
    stage.optimise(points, targets)
    stage.fit(points, targets)
    predicted = stage.leave_one_out()
    assert predicted.shape == targets.shape
    scaled = stage.scaler(points)
    for group, kernel, regressor in zip(stage.column_groups(targets.shape[1]), stage.kernels, stage.regressors):
        normalised = (targets[:, list(group)] - regressor._y_train_mean) / regressor._y_train_std
        for row in (0, 5, len(points) - 1):
            others = np.arange(len(points)) != row
            refit = model.GaussianProcessRegressor(kernel, optimizer=None).fit(scaled[others], normalised[others])
            expected = refit.predict(scaled[row:row + 1]).reshape(-1) * regressor._y_train_std \
                + regressor._y_train_mean
            assert predicted[row, list(group)] == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_leave_one_out_differs_from_the_fitted_values():
    points = grid(4)
    targets = encode_times(waveform(points))
    stage = StageModel(seed=3)
    stage.optimise(points, targets)
    stage.fit(points, targets)
    assert np.abs(stage.leave_one_out() - targets).max() > 1e-4


def test_leave_one_out_before_fit_fails():
    with pytest.raises(ModelError, match="not fitted"):
        StageModel().leave_one_out()


def test_shared_kernel_predicts_every_column():
    points = grid(5)
    targets = encode_times(waveform(points))
    stage = StageModel(seed=3, groups=((0,), tuple(range(1, len(LEVELS)))))
    assert len(stage.optimise(points, targets)) == 2
    stage.fit(points, targets)
    unseen = np.array([[0.13, 0.71], [0.52, 0.33]])
    mean, deviation = stage.predict(unseen)
    assert mean.shape == deviation.shape == (2, len(LEVELS))
    assert decode_times(mean) == pytest.approx(waveform(unseen), rel=0.01)


@pytest.mark.parametrize("groups", [((0,), (1, 2)), ((0, 1), (1, 2, 3)), ((0,), (2, 3))])
def test_groups_must_hold_each_column_once(groups):
    points = grid(3)
    StageModel(groups=None).optimise(points, encode_times(waveform(points))[:, :4])
    with pytest.raises(ModelError, match="do not hold each"):
        StageModel(groups=groups).optimise(points, encode_times(waveform(points))[:, :4])
