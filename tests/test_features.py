import numpy as np
import pytest

from brisk_victim.features import DRIVER_KEYS, NAMES, FeatureError, NetFeatures, shape, stage_vector
from brisk_victim.stage import LEVELS, MIDDLE
from brisk_victim.waveform import ramp_times

DRIVER = {
    "conductance_ratio": 2.5, "holding_ratio": 0.8, "holding_position": 1, "attached_width": 1.3, "fins": 0,
    "switch_length": 150e-9, "stack_depth": 2, "stack_position": 1, "gate_area": 0.4e-12, "inverting_stages": 1,
    "first_conductance_ratio": 1.2, "first_holding_ratio": 0.6, "first_attached_width": 2.1,
}


def vector(driver=DRIVER, net=None, transition=60e-12):
    net = net or NetFeatures.lone_capacitor(10e-15)
    return stage_vector(driver, 0, 1, 0, net, ramp_times(transition, 0.2, 0.8), transition)


def test_driver_table_names_every_key():
    assert set(DRIVER) == set(DRIVER_KEYS)


def test_vector_matches_names():
    values = vector()
    assert len(values) == len(NAMES)
    named = dict(zip(NAMES, values))
    assert named["log_conductance_ratio"] == pytest.approx(np.log(2.5))
    assert named["log_switch_length"] == pytest.approx(np.log(150))
    assert named["log_total_capacitance"] == pytest.approx(np.log(10))
    assert named["log_transition"] == pytest.approx(np.log(60))
    # 60 ps over 2.5 times the conductance of a square into 10 fF and the 2 fF allowed for the cell's own output
    assert named["log_transition_over_time_constant"] == pytest.approx(np.log(60 * 2.5 / 12))
    assert named["output_after"] == 1


def test_lone_capacitor_features_are_finite():
    net = NetFeatures.lone_capacitor(3e-15)
    assert (net.total_capacitance, net.near_share, net.far_time_constant) == (3e-15, 1.0, 0.0)
    values = dict(zip(NAMES, vector(net=net)))
    assert np.all(np.isfinite(list(values.values())))
    assert values["near_share"] == 1.0 and values["far_time_constant"] == 0.0


@pytest.mark.parametrize("key", ["conductance_ratio", "inverting_stages"])
def test_missing_driver_key_fails(key):
    driver = {name: value for name, value in DRIVER.items() if name != key}
    with pytest.raises(FeatureError, match=f"lack {key}"):
        vector(driver)


def test_zero_conductance_names_the_feature():
    with np.errstate(divide="ignore"), pytest.raises(FeatureError, match="not finite: log_conductance_ratio, log_transition_over_time_constant$"):
        vector({**DRIVER, "conductance_ratio": 0.0})


def test_nan_load_names_the_feature():
    with pytest.raises(FeatureError, match="log_total_capacitance"):
        vector(net=NetFeatures.lone_capacitor(float("nan")))


def test_shape_of_a_ramp_is_zero():
    for transition in (10e-12, 60e-12, 1.5e-9):
        assert shape(ramp_times(transition, 0.2, 0.8)) == pytest.approx(np.zeros(len(LEVELS) - 2), abs=1e-12)


def test_shape_of_a_bent_waveform():
    times = list(ramp_times(100e-12, 0.2, 0.8))
    span = times[-1] - times[0]
    times[MIDDLE] += 0.1 * span
    bent = shape(times)
    assert bent[MIDDLE - 1] == pytest.approx(0.1)
    assert np.count_nonzero(np.abs(bent) > 1e-12) == 1


@pytest.mark.parametrize("times", [
    ramp_times(60e-12, 0.2, 0.8)[:-1],
    (0.0,) * len(LEVELS),
    tuple(reversed(ramp_times(60e-12, 0.2, 0.8))),
])
def test_shape_refuses_bad_waveforms(times):
    with pytest.raises(FeatureError):
        shape(times)
