import functools
import hashlib
import pickle
import warnings
from pathlib import Path

import numpy as np
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel
from threadpoolctl import threadpool_limits

from .stage import LEVELS, MIDDLE

TIME_SCALE = 40e-12
KERNEL_POINTS = 500
# raised whenever a stored model would no longer load or predict as a fresh one does
FORM = 3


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

    Each target column has its own kernel, because the first time and the gaps vary on different scales.
    """

    def __init__(self, seed=1):
        self.seed = seed
        self.kernels = None
        self.regressors = None
        self.scaler = None

    @staticmethod
    def initial_kernel(width):
        return (ConstantKernel(1.0, (1e-3, 1e3))
                * Matern(length_scale=np.ones(width), length_scale_bounds=(1e-2, 1e3), nu=2.5)
                + WhiteKernel(1e-6, (1e-10, 1e-2)))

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

    @one_thread
    def optimise(self, features, targets):
        """Fit each kernel's hyperparameters once, on at most KERNEL_POINTS points drawn with the fixed seed."""
        features, targets = self.checked(features, targets)
        self.scaler = Scaler(features)
        if len(features) > KERNEL_POINTS:
            chosen = np.sort(np.random.default_rng(self.seed).choice(len(features), KERNEL_POINTS, replace=False))
            features, targets = features[chosen], targets[chosen]
        self.kernels = []
        for column in range(targets.shape[1]):
            regressor = GaussianProcessRegressor(self.initial_kernel(self.scaler.width), normalize_y=True,
                                                 n_restarts_optimizer=2, random_state=self.seed)
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", ConvergenceWarning)
                regressor.fit(self.scaler(features), targets[:, column])
            self.kernels.append(regressor.kernel_)
        return self.kernels

    @one_thread
    def fit(self, features, targets):
        """One Cholesky solve per column with the held kernels."""
        if self.kernels is None:
            raise ModelError("the kernels are fitted once with optimise() before fit()")
        features, targets = self.checked(features, targets)
        if targets.shape[1] != len(self.kernels):
            raise ModelError(f"{targets.shape[1]} target columns for {len(self.kernels)} kernels")
        scaled = self.scaler(features)
        self.regressors = [
            GaussianProcessRegressor(kernel, normalize_y=True, optimizer=None).fit(scaled, targets[:, column])
            for column, kernel in enumerate(self.kernels)
        ]
        return self

    @one_thread
    def predict(self, features):
        if self.regressors is None:
            raise ModelError("the model is not fitted")
        scaled = self.scaler(features)
        results = [regressor.predict(scaled, return_std=True) for regressor in self.regressors]
        return (np.column_stack([mean for mean, _ in results]),
                np.column_stack([deviation for _, deviation in results]))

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
