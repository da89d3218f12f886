import math

import pytest

from brisk_victim.features import NetFeatures
from brisk_victim.net import Net, NetError, moments, reduce


def test_two_node_net_by_hand():
    # Y(s) = s C0 + s C1 / (1 + s R C1) = s (C0 + C1) - s^2 R C1^2 + s^3 R^2 C1^3
    near, far, resistance = 1e-15, 3e-15, 200.0
    y1, y2, y3 = moments((near, far), (resistance,))
    assert y1 == pytest.approx(4e-15, rel=1e-12)
    assert y2 == pytest.approx(-200.0 * 9e-30, rel=1e-12)
    assert y3 == pytest.approx(200.0 ** 2 * 27e-45, rel=1e-12)

    # the pi model of a two-node net is the net itself
    features = reduce((near, far), (resistance,))
    assert features.total_capacitance == pytest.approx(4e-15, rel=1e-12)
    assert features.near_share == pytest.approx(0.25, rel=1e-12)
    assert features.far_time_constant == pytest.approx(200.0 * 3e-15, rel=1e-12)


def test_ladder_second_moment_is_resistance_times_downstream_capacitance_squared():
    capacitances = (2e-15, 3e-15, 4e-15, 1e-15)
    resistances = (100.0, 50.0, 25.0)
    downstream = [sum(capacitances[k:]) for k in range(1, 4)]
    expected = -sum(r * c ** 2 for r, c in zip(resistances, downstream))
    assert moments(capacitances, resistances)[1] == pytest.approx(expected, rel=1e-12)


def test_lone_capacitor_is_finite():
    assert reduce((5e-15,), ()) == NetFeatures.lone_capacitor(5e-15)
    features = Net("one", (5e-15,), ()).features()
    assert math.isfinite(features.far_time_constant) and features.near_share == 1.0


def test_receivers_load_every_node_past_the_driver():
    net = Net("line", (1e-15, 2e-15, 3e-15), (10.0, 10.0))
    assert net.loaded(1e-15) == pytest.approx((1e-15, 3e-15, 4e-15), rel=1e-12)
    assert net.fanout == 2 and net.far == 2
    assert sum(net.split()) == pytest.approx(1.0)


@pytest.mark.parametrize("capacitances, resistances", [
    ((1e-15, 1e-15), ()),
    ((1e-15, 1e-15), (10.0, 10.0)),
    ((1e-15, -1e-15), (10.0,)),
    ((1e-15, 1e-15), (0.0,)),
    ((1e-15, float("nan")), (10.0,)),
    ((1e-15,) * 6, (10.0,) * 5),
])
def test_garbled_net_is_refused(capacitances, resistances):
    with pytest.raises(NetError):
        Net("bad", capacitances, resistances)
