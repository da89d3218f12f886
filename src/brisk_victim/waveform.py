import math
import re

import numpy as np

from .stage import LEVELS, MIDDLE

EDGES = ("rise", "fall")


class MeasureError(Exception):
    pass


def check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge {edge!r} is neither rise nor fall")
    return edge


def check_times(times, what="waveform", error=ValueError):
    times = tuple(float(value) for value in times)
    if len(times) != len(LEVELS):
        raise error(f"{what}: {len(times)} times for {len(LEVELS)} levels")
    for level, value in zip(LEVELS, times):
        if not math.isfinite(value):
            raise error(f"{what}: time at level {level:.2f} is {value}")
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise error(f"{what}: level {LEVELS[index]:.2f} at {times[index]:.6g} s is not after "
                        f"level {LEVELS[index - 1]:.2f} at {times[index - 1]:.6g} s")
    return times


def ramp_times(transition, lower, upper):
    if not 0.0 <= lower < upper <= 1.0:
        raise ValueError(f"slew thresholds {lower}, {upper} are not 0 <= lower < upper <= 1")
    if not (math.isfinite(transition) and transition > 0.0):
        raise ValueError(f"transition {transition} is not a positive time")
    swing = transition / (upper - lower)
    return tuple((level - LEVELS[0]) * swing for level in LEVELS)


def level_voltage(level, edge, vdd):
    return vdd * level if check_edge(edge) == "rise" else vdd * (1.0 - level)


def rail_times(times):
    """Times of the 0 % and 100 % points, extending the first and last segment."""
    times = check_times(times)
    lead = (times[1] - times[0]) / (LEVELS[1] - LEVELS[0]) * LEVELS[0]
    tail = (times[-1] - times[-2]) / (LEVELS[-1] - LEVELS[-2]) * (1.0 - LEVELS[-1])
    return times[0] - lead, times[-1] + tail


def pwl(times, edge, vdd, start):
    times = check_times(times)
    first, last = rail_times(times)
    origin = start - times[0]
    if origin + first <= 0.0:
        raise ValueError(f"ramp would leave the rail at {origin + first:.6g} s, not after time zero "
                         f"(5 % point at {start:.6g} s)")
    pairs = [(0.0, level_voltage(0.0, edge, vdd)), (origin + first, level_voltage(0.0, edge, vdd))]
    pairs += [(origin + value, level_voltage(level, edge, vdd)) for level, value in zip(LEVELS, times)]
    pairs.append((origin + last, level_voltage(1.0, edge, vdd)))
    return pairs


def from_origin(times):
    """Times shifted to start at their own 5 % point, and the offset taken off."""
    times = check_times(times, "input")
    offset = times[0]
    return tuple(value - offset for value in times), offset


def delay(input_times, output_times):
    # output times count from the input's 5 % point, so an input that starts elsewhere would shift the delay
    if input_times[0] != 0.0:
        raise ValueError(f"input times start at {input_times[0]} s, not at their 5 % point; shift them with "
                         f"from_origin and add the offset back")
    return output_times[MIDDLE] - input_times[MIDDLE]


def time_at(times, level):
    if not LEVELS[0] <= level <= LEVELS[-1]:
        raise ValueError(f"level {level} is outside the measured {LEVELS[0]} to {LEVELS[-1]}")
    return float(np.interp(level, LEVELS, times))


def transition(times, lower, upper, derate):
    if not lower < upper:
        raise ValueError(f"slew thresholds {lower}, {upper} are not lower < upper")
    if not (math.isfinite(derate) and derate > 0.0):
        raise ValueError(f"slew derate {derate} is not positive")
    times = check_times(times)
    return (time_at(times, upper) - time_at(times, lower)) / derate


MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_LINE = re.compile(r"^\s*\.meas\w*\s+\w+\s+([A-Za-z_]\w*)\b.*\bfailed", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*Error:\s*measure\s+([A-Za-z_]\w*)\s*(.*)$", re.IGNORECASE)


def parse_measures(text, names):
    wanted = {name.lower(): name for name in names}
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        for pattern in (FAILED_LINE, ERROR_LINE):
            match = pattern.match(line)
            if match and match.group(1).lower() in wanted:
                raise MeasureError(f"line {number}: measure {wanted[match.group(1).lower()]} failed: {line.strip()}")
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        token = match.group(2)
        if token.lower().startswith("failed"):
            raise MeasureError(f"line {number}: measure {name} failed")
        if name in values:
            raise MeasureError(f"line {number}: measure {name} appears twice")
        try:
            value = float(token)
        except ValueError:
            raise MeasureError(f"line {number}: measure {name} has garbled value {token!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"line {number}: measure {name} is {token}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        others = f" ({len(missing)} missing)" if len(missing) > 1 else ""
        raise MeasureError(f"measure {missing[0]} is missing{others}")
    return values


def level_times(values, names, origin):
    """The 11 level times from absolute measures, taken from origin, in level order."""
    times = tuple(values[name] - origin for name in names)
    return check_times(times, "output", MeasureError)
