import math
from dataclasses import dataclass

import numpy as np

from .features import NetFeatures

MAX_NODES = 5


class NetError(ValueError):
    pass


@dataclass(frozen=True)
class Net:
    """A lumped RC line from the driver's output (node 0) to the far end (node N-1).

    Node k has capacitances[k] to ground and resistances[k-1] joins nodes k-1 and k. A net touching N cells has
    N nodes, with one receiver on each node past the driver's.
    """
    name: str
    capacitances: tuple[float, ...]
    resistances: tuple[float, ...]

    def __post_init__(self):
        count = len(self.capacitances)
        if not 1 <= count <= MAX_NODES:
            raise NetError(f"net {self.name}: {count} nodes, not 1 to {MAX_NODES}")
        if len(self.resistances) != count - 1:
            raise NetError(f"net {self.name}: {count} capacitors need {count - 1} resistors, "
                           f"got {len(self.resistances)}")
        for value in self.capacitances:
            if not (math.isfinite(value) and value >= 0.0):
                raise NetError(f"net {self.name}: capacitance {value} is negative or not finite")
        for value in self.resistances:
            if not (math.isfinite(value) and value > 0.0):
                raise NetError(f"net {self.name}: resistance {value} is not positive")

    @property
    def nodes(self):
        return len(self.capacitances)

    @property
    def far(self):
        return self.nodes - 1

    @property
    def fanout(self):
        return self.nodes - 1

    def split(self):
        """Share of the coupling capacitance on each node: even."""
        return tuple(1.0 / self.nodes for _ in range(self.nodes))

    def loaded(self, receiver_capacitance):
        """Node capacitances with a receiver's pin capacitance on every node past the driver's."""
        return tuple(value + (receiver_capacitance if node else 0.0) for node, value in enumerate(self.capacitances))

    def features(self, receiver_capacitance=0.0):
        return reduce(self.loaded(receiver_capacitance), self.resistances)


def moments(capacitances, resistances):
    """First three moments y1, y2, y3 of the admittance seen from node 0, Y(s) = y1 s + y2 s^2 + y3 s^3 + ..."""
    capacitances = [float(value) for value in capacitances]
    resistances = [float(value) for value in resistances]
    if len(resistances) != len(capacitances) - 1:
        raise NetError(f"{len(capacitances)} capacitors need {len(capacitances) - 1} resistors")

    # from the far end back: Y_k = s C_k + Y_(k+1) / (1 + R Y_(k+1)), as series in s up to s^3
    series = np.array([0.0, capacitances[-1], 0.0, 0.0])
    for node in range(len(capacitances) - 2, -1, -1):
        resistance = resistances[node]
        a1, a2, a3 = series[1], series[2], series[3]
        series = np.array([0.0, capacitances[node] + a1,
                           a2 - resistance * a1 ** 2,
                           a3 - 2 * resistance * a1 * a2 + resistance ** 2 * a1 ** 3])
    return float(series[1]), float(series[2]), float(series[3])


def reduce(capacitances, resistances):
    """Pi model of the three moments: total capacitance, near-end share and far-end time constant.

    A net without resistance has y2 = 0 and reduces to its total as a lone capacitor (share 1, time constant 0).
    """
    y1, y2, y3 = moments(capacitances, resistances)
    if not y1 > 0.0:
        raise NetError(f"net has total capacitance {y1}")
    if y2 == 0.0 or y3 <= 0.0:
        return NetFeatures.lone_capacitor(y1)
    far_capacitance = y2 ** 2 / y3
    resistance = -y3 ** 2 / y2 ** 3
    near_capacitance = y1 - far_capacitance
    return NetFeatures(y1, near_capacitance / y1, resistance * far_capacitance)
