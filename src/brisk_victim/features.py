from dataclasses import dataclass

import numpy as np

from .decks import CELL_OUTPUT_CAPACITANCE
from .stage import LEVELS

DRIVER_KEYS = ("conductance_ratio", "holding_ratio", "holding_position", "attached_width", "fins", "switch_length", "stack_depth", "stack_position", "gate_area",
               "inverting_stages", "first_conductance_ratio", "first_holding_ratio", "first_attached_width")
NAMES = (
    "log_conductance_ratio", "log_holding_ratio", "holding_position", "log_attached_width", "fins", "log_switch_length", "stack_depth", "stack_position", "log_gate_area",
    "inverting_stages", "log_first_conductance_ratio", "log_first_holding_ratio", "log_first_attached_width", "fanout", "output_before", "output_after", "log_total_capacitance", "near_share",
    "far_time_constant", "log_transition", "log_transition_over_time_constant", "log_transition_over_first_stage",
    *(f"shape_{int(level * 100)}" for level in LEVELS[1:-1]),
)


class FeatureError(Exception):
    pass


@dataclass(frozen=True)
class NetFeatures:
    """A net reduced to total capacitance, near-end share and far-end time constant."""
    total_capacitance: float
    near_share: float
    far_time_constant: float

    @staticmethod
    def lone_capacitor(capacitance):
        return NetFeatures(capacitance, 1.0, 0.0)


def shape(input_times):
    """Deviation of the inner input levels from a ramp through the 5 % and 95 % points, per unit of that span."""
    times = np.asarray(input_times, dtype=float)
    span = times[-1] - times[0]
    if len(times) != len(LEVELS) or not span > 0:
        raise FeatureError("an input waveform has 11 increasing times")
    levels = np.asarray(LEVELS)
    ramp = times[0] + (levels - levels[0]) / (levels[-1] - levels[0]) * span
    return (times[1:-1] - ramp[1:-1]) / span


def stage_vector(driver, output_before, output_after, fanout, net, input_times, transition, inputs=()):
    """Feature vector of a stage; inputs holds (pin, level before the event, 1 where the pin switches) for every
    input of the cell, which tells apart arcs and side states whose devices look alike to the other groups."""
    missing = [key for key in DRIVER_KEYS if key not in driver]
    if missing:
        raise FeatureError(f"driver features lack {', '.join(missing)}")
    values = [
        np.log(driver["conductance_ratio"]),
        np.log(driver["holding_ratio"]),
        driver["holding_position"],
        np.log(driver["attached_width"]),
        driver["fins"],
        np.log(driver["switch_length"] / 1e-9),
        driver["stack_depth"],
        driver["stack_position"],
        np.log(driver["gate_area"] / 1e-12),
        driver["inverting_stages"],
        np.log(driver["first_conductance_ratio"]),
        np.log(driver["first_holding_ratio"]),
        np.log(driver["first_attached_width"]),
        fanout,
        output_before,
        output_after,
        np.log(net.total_capacitance / 1e-15),
        net.near_share,
        np.arcsinh(net.far_time_constant / 1e-12),
        np.log(transition / 1e-12),
        # the output transition bends where the input transition passes the driver's own time constant; that
        # bend runs diagonally in log transition and log load, where an axis-aligned kernel smoothed it away
        # (a21oi_1 A1 to Y rise_transition 2.2 ps high at 0.1225 ns and 0.5 fF), and this ratio straightens it
        np.log(transition / 1e-12) - np.log((net.total_capacitance + CELL_OUTPUT_CAPACITANCE) / 1e-15)
        + np.log(driver["conductance_ratio"]),
        # the same bend for the first stage of a cell of several stages, whose load does not move with the output's
        np.log(transition / 1e-12) + np.log(driver["first_conductance_ratio"]) - np.log(driver["first_attached_width"]),
        *shape(input_times),
        *(value for _, level, switching in inputs for value in (level, switching)),
    ]
    names = NAMES + tuple(name for pin, _, _ in inputs for name in (f"level_{pin}", f"switching_{pin}"))
    vector = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(vector)):
        bad = [name for name, value in zip(names, vector) if not np.isfinite(value)]
        raise FeatureError(f"features not finite: {', '.join(bad)}")
    return vector
