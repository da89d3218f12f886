import warnings
from dataclasses import dataclass

import numpy as np
from scipy.stats import qmc

START_SEED = 11
CANDIDATE_SEED = 23
UNSEEN_SEED = 37
EDGE_SEED = 41


class SamplingError(Exception):
    pass


@dataclass(frozen=True)
class Domain:
    """Input transition and load ranges of a study, in seconds and farads; sampled in logarithms."""
    transition: tuple[float, float]
    load: tuple[float, float]

    def __post_init__(self):
        for name, (low, high) in (("transition", self.transition), ("load", self.load)):
            if not (0 < low < high and np.isfinite(high)):
                raise SamplingError(f"{name} range {low}..{high} is not a positive interval")

    def scale(self, unit):
        unit = np.atleast_2d(unit)
        transition = np.exp(np.log(self.transition[0]) + unit[:, 0] * np.log(self.transition[1] / self.transition[0]))
        load = np.exp(np.log(self.load[0]) + unit[:, 1] * np.log(self.load[1] / self.load[0]))
        return np.column_stack([transition, load])

    def corners(self):
        return self.scale(np.array([[0, 0], [0, 1], [1, 0], [1, 1]], dtype=float))


def sobol(count, seed, stream=0):
    """count scrambled Sobol points in the unit square; stream separates sets drawn with one seed."""
    if count <= 0:
        return np.zeros((0, 2))
    engine = qmc.Sobol(2, scramble=True, seed=np.random.default_rng([seed, stream]))
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        return engine.random(count)


def start_points(domain, count, stream):
    """The study's first points: the domain's four corners and a scrambled Sobol set.

    The corners are added because the regression extrapolates poorly beyond its points, and the written tables
    reach the corners of the kit's grid.
    """
    return np.vstack([domain.corners(), domain.scale(sobol(count, START_SEED, stream))])


def candidate_points(domain, count, stream, grid=None):
    points = [domain.scale(sobol(count, CANDIDATE_SEED, stream))]
    if grid is not None:
        transitions, loads = grid
        points.append(np.array([(t, c) for t in transitions for c in loads]))
        middle_transitions = (np.asarray(transitions[1:]) + np.asarray(transitions[:-1])) / 2
        middle_loads = (np.asarray(loads[1:]) + np.asarray(loads[:-1])) / 2
        points.append(np.array([(t, c) for t in middle_transitions for c in middle_loads]))
    return np.vstack(points)


def unseen_points(domain, count, edge_count, stream):
    """Held-out points: a Sobol set with a seed of its own, then edge_count points on the lightest-load row and
    edge_count on the fastest-transition column, where the tables are read most; never trained on."""
    inner = domain.scale(sobol(count, UNSEEN_SEED, stream))
    if edge_count <= 0:
        return inner
    engine = qmc.Sobol(1, scramble=True, seed=np.random.default_rng([EDGE_SEED, stream]))
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        along = engine.random(2 * edge_count)[:, 0]
    lightest = np.column_stack([along[:edge_count], np.zeros(edge_count)])
    fastest = np.column_stack([np.zeros(edge_count), along[edge_count:]])
    return np.vstack([inner, domain.scale(lightest), domain.scale(fastest)])


def pick(ratios, count):
    """Indices of the count candidates with the largest deviation-to-bound ratio, largest first."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size and not np.all(np.isfinite(ratios)):
        raise SamplingError("a candidate's predicted deviation is not finite")
    order = np.argsort(-ratios, kind="stable")
    return [int(index) for index in order[:count]]


@dataclass(frozen=True)
class Judgement:
    met: bool
    figure: str | None
    source: str | None
    index: int | None
    ratio: float


@dataclass(frozen=True)
class StopRule:
    """An arc stops when every leave-one-out residual of its training points and every error of its last round's
    points, predicted before they were added, is below fraction of its bound, in each of the target kind's own
    figures.

    Each figure maps to errors over bounds. A figure the rule names but is not given, or a value that is not a
    finite number, is refused, and a round without points to judge never stops an arc.
    """
    figures: tuple[str, ...]
    fraction: float

    def __post_init__(self):
        if not self.figures:
            raise SamplingError("a stop rule names at least one figure")
        if not 0 < self.fraction <= 1:
            raise SamplingError(f"stop fraction {self.fraction} is outside (0, 1]")

    def judge(self, leave_one_out, last_round):
        worst = Judgement(False, None, None, None, -np.inf)
        empty = False
        for source, ratios in (("leave-one-out", leave_one_out), ("last round", last_round)):
            missing = [figure for figure in self.figures if figure not in ratios]
            if missing:
                raise SamplingError(f"{source} errors lack {', '.join(missing)}")
            for figure in self.figures:
                values = np.asarray(ratios[figure], dtype=float).reshape(-1)
                if not np.all(np.isfinite(values)) or np.any(values < 0):
                    raise SamplingError(f"{source} {figure} errors are not finite and non-negative")
                if values.size == 0:
                    empty = True
                    continue
                index = int(np.argmax(values))
                if values[index] > worst.ratio:
                    worst = Judgement(False, figure, source, index, float(values[index]))
        return Judgement(not empty and worst.ratio < self.fraction, worst.figure, worst.source, worst.index,
                         max(worst.ratio, 0.0))


def same_points(first, second, tolerance=1e-9):
    """Pairs (i, j) where first[i] equals second[j] within a relative tolerance."""
    first = np.atleast_2d(np.asarray(first, dtype=float))
    second = np.atleast_2d(np.asarray(second, dtype=float))
    if first.size == 0 or second.size == 0:
        return []
    close = np.all(np.abs(first[:, None, :] - second[None, :, :])
                   <= tolerance * np.maximum(np.abs(first[:, None, :]), np.abs(second[None, :, :])), axis=2)
    return [tuple(map(int, pair)) for pair in np.argwhere(close)]
