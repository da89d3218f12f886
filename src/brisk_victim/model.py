import functools
import hashlib
import pickle
import warnings
from pathlib import Path

import numpy as np
from scipy.linalg import solve_triangular
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel
from threadpoolctl import threadpool_limits

from .stage import LEVELS, MIDDLE

TIME_SCALE = 40e-12
KERNEL_POINTS = 500
# the optimiser starts from the initial kernel only; two more random starts tripled the cost of a fit and moved
# no held-out error past its bound
RESTARTS = 0
# the first time and the ten gaps each take one kernel: the gaps share their length scales
WAVEFORM_GROUPS = ((0,), tuple(range(1, len(LEVELS))))
# raised whenever a stored model would no longer load or predict as a fresh one does
FORM = 4


class ModelError(Exception):
    pass


def one_thread(method):
    # a multithreaded BLAS sums in an order set by its thread count, which moved written tables in the
    # seventh digit between machines
    @functools.wraps(method)
    def wrapped(*args, **kwargs):
        with threadpool_limits(limits=1):
            return method(*args, **kwargs)
    return wrapped


def encode_times(times):
    """Waveform target: first time through asinh, then the ten gaps in logarithms."""
    times = np.atleast_2d(np.asarray(times, dtype=float))
    gaps = np.diff(times, axis=1)
    if times.shape[1] != len(LEVELS):
        raise ModelError(f"a waveform has {len(LEVELS)} times, got {times.shape[1]}")
    if not np.all(np.isfinite(times)) or np.any(gaps <= 0):
        raise ModelError("waveform times must be finite and increasing")
    return np.column_stack([np.arcsinh(times[:, 0] / TIME_SCALE), np.log(gaps)])


def decode_times(target):
    target = np.atleast_2d(target)
    first = np.sinh(target[:, 0]) * TIME_SCALE
    return np.column_stack([first, first[:, None] + np.cumsum(np.exp(target[:, 1:]), axis=1)])


def level_deviation(target, deviation, upto, start=0):
    """Deviation of time[upto] - time[start], linearised, with the target errors taken as fully correlated.

    The errors of neighbouring levels share their cause, so their contributions add rather than add in squares.
    """
    target = np.atleast_2d(target)
    deviation = np.atleast_2d(deviation)
    total = np.zeros(len(target))
    if start == 0:
        total += TIME_SCALE * np.cosh(target[:, 0]) * deviation[:, 0]
    for gap in range(start + 1, upto + 1):
        total += np.exp(target[:, gap]) * deviation[:, gap]
    return total


class Scaler:
    """Standardises the features that vary in the data it was built on and drops the constant ones.

    A query must hold the dropped features at their values in that data, since the model never saw them change.
    """

    def __init__(self, features):
        features = np.atleast_2d(np.asarray(features, dtype=float))
        spread = features.std(axis=0)
        self.keep = spread > 1e-12 * np.maximum(1.0, np.abs(features).max(axis=0))
        if not self.keep.any():
            raise ModelError("every feature is constant")
        self.mean = features.mean(axis=0)[self.keep]
        self.spread = spread[self.keep]
        self.fixed = features[0, ~self.keep]

    @property
    def width(self):
        return int(self.keep.sum())

    def __call__(self, features):
        features = np.atleast_2d(np.asarray(features, dtype=float))
        dropped = features[:, ~self.keep]
        differs = np.abs(dropped - self.fixed) > 1e-12 * np.maximum(1.0, np.abs(self.fixed))
        if differs.any():
            columns = np.flatnonzero(~self.keep)[differs.any(axis=0)]
            raise ModelError(f"features {', '.join(str(column) for column in columns)} differ from the one value "
                             f"they held in the data the model was built on")
        return (features[:, self.keep] - self.mean) / self.spread


def data_hash(*arrays, extra=""):
    digest = hashlib.sha256(extra.encode())
    for array in arrays:
        array = np.ascontiguousarray(np.asarray(array, dtype=float))
        digest.update(str(array.shape).encode())
        digest.update(array.tobytes())
    return digest.hexdigest()


class StageModel:
    """Gaussian-process regression of one target kind of one cell, kit and corner.

    The target columns are fitted in groups, each with one kernel whose hyperparameters are shared by its columns.
    """

    def __init__(self, seed=1, groups=WAVEFORM_GROUPS, restarts=RESTARTS):
        self.seed = seed
        self.groups = None if groups is None else tuple(tuple(int(c) for c in group) for group in groups)
        self.restarts = restarts
        self.kernels = None
        self.regressors = None
        self.scaler = None
        self.targets = None

    @staticmethod
    def initial_kernel(width):
        # ngspice repeats a run exactly, so the noise term only absorbs step-control scatter; with a ceiling of 1e-2
        # the optimiser took the shape of 24 points for noise and the clkinv_8 held-out error passed its bound
        return (ConstantKernel(1.0, (1e-3, 1e3))
                * Matern(length_scale=np.ones(width), length_scale_bounds=(1e-2, 1e3), nu=2.5)
                + WhiteKernel(1e-6, (1e-10, 1e-5)))

    @staticmethod
    def checked(features, targets):
        features = np.atleast_2d(np.asarray(features, dtype=float))
        targets = np.asarray(targets, dtype=float)
        targets = targets.reshape(len(targets), -1)
        if len(features) != len(targets) or len(features) < 2:
            raise ModelError(f"{len(features)} feature rows for {len(targets)} target rows")
        if not np.all(np.isfinite(features)) or not np.all(np.isfinite(targets)):
            raise ModelError("features and targets must be finite")
        return features, targets

    def column_groups(self, count):
        groups = self.groups or tuple((column,) for column in range(count))
        columns = sorted(column for group in groups for column in group)
        if columns != list(range(count)):
            raise ModelError(f"kernel groups {groups} do not hold each of {count} target columns once")
        return groups

    @staticmethod
    def part(targets, group):
        # a lone column is fitted as a vector, as scikit-learn treats one output
        return targets[:, group[0]] if len(group) == 1 else targets[:, list(group)]

    @one_thread
    def optimise(self, features, targets):
        """Fit each group's kernel once, on at most KERNEL_POINTS points drawn with the fixed seed."""
        features, targets = self.checked(features, targets)
        groups = self.column_groups(targets.shape[1])
        self.scaler = Scaler(features)
        if len(features) > KERNEL_POINTS:
            chosen = np.sort(np.random.default_rng(self.seed).choice(len(features), KERNEL_POINTS, replace=False))
            features, targets = features[chosen], targets[chosen]
        self.kernels = []
        for group in groups:
            regressor = GaussianProcessRegressor(self.initial_kernel(self.scaler.width), normalize_y=True,
                                                 n_restarts_optimizer=self.restarts, random_state=self.seed)
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", ConvergenceWarning)
                regressor.fit(self.scaler(features), self.part(targets, group))
            self.kernels.append(regressor.kernel_)
        return self.kernels

    @one_thread
    def fit(self, features, targets):
        """One Cholesky solve per group with the held kernels."""
        if self.kernels is None:
            raise ModelError("the kernels are fitted once with optimise() before fit()")
        features, targets = self.checked(features, targets)
        groups = self.column_groups(targets.shape[1])
        if len(groups) != len(self.kernels):
            raise ModelError(f"{targets.shape[1]} target columns for {len(self.kernels)} kernels")
        scaled = self.scaler(features)
        self.regressors = [
            GaussianProcessRegressor(kernel, normalize_y=True, optimizer=None).fit(scaled, self.part(targets, group))
            for group, kernel in zip(groups, self.kernels)
        ]
        self.targets = targets
        return self

    def assemble(self, parts, rows):
        groups = self.column_groups(self.targets.shape[1])
        result = np.empty((rows, self.targets.shape[1]))
        for group, values in zip(groups, parts):
            result[:, list(group)] = np.asarray(values).reshape(rows, len(group))
        return result

    @one_thread
    def predict(self, features, deviation=True):
        """Mean and deviation of every row; without the deviation, which costs a solve against every training row
        per query, the second is None."""
        if self.regressors is None:
            raise ModelError("the model is not fitted")
        scaled = self.scaler(features)
        if not deviation:
            return self.assemble([regressor.predict(scaled) for regressor in self.regressors], len(scaled)), None
        results = [regressor.predict(scaled, return_std=True) for regressor in self.regressors]
        return (self.assemble([mean for mean, _ in results], len(scaled)),
                self.assemble([spread for _, spread in results], len(scaled)))

    @one_thread
    def leave_one_out(self):
        """Target of every training row as predicted from all the other rows, in closed form with the held kernels.

        With K the kernel matrix of the training rows, the residual of row i is (K^-1 y)_i / (K^-1)_ii.
        """
        if self.regressors is None:
            raise ModelError("the model is not fitted")
        parts = []
        for regressor in self.regressors:
            inverse = solve_triangular(regressor.L_, np.eye(len(regressor.L_)), lower=True, check_finite=False)
            diagonal = np.sum(inverse ** 2, axis=0)
            alpha = regressor.alpha_.reshape(len(diagonal), -1)
            parts.append(alpha / diagonal[:, None] * np.atleast_1d(regressor._y_train_std))
        return self.targets - self.assemble(parts, len(self.targets))

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".tmp")
        temporary.write_bytes(pickle.dumps(self))
        temporary.replace(path)

    @staticmethod
    def load(path):
        model = pickle.loads(Path(path).read_bytes())
        if model.scaler is not None and not hasattr(model.scaler, "fixed"):
            raise ModelError(f"{path}: saved without the values of its dropped features; delete it to optimise "
                             f"again")
        return model


def middle_deviation(target, deviation):
    return level_deviation(target, deviation, MIDDLE)
