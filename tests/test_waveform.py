import subprocess

import pytest

from brisk_victim.stage import LEVELS, MIDDLE
from brisk_victim.waveform import (MeasureError, delay, level_times, parse_measures, pwl, ramp_times, rail_times,
                                   transition)

NAMES = tuple(f"level_{round(level * 100):02d}" for level in LEVELS)


def linear(swing, offset=0.0):
    return tuple(offset + (level - LEVELS[0]) * swing for level in LEVELS)


def test_ramp_times_span_the_full_swing():
    sky130 = ramp_times(60e-12, 0.2, 0.8)
    assert sky130 == pytest.approx(linear(100e-12), abs=1e-18)
    assert sky130[0] == 0.0
    assert sky130[MIDDLE] == pytest.approx(45e-12)
    assert ramp_times(80e-12, 0.1, 0.9) == pytest.approx(linear(100e-12), abs=1e-18)


@pytest.mark.parametrize("transition_, lower, upper", [
    (60e-12, 0.8, 0.8), (60e-12, 0.8, 0.2), (60e-12, -0.01, 0.8), (60e-12, 0.2, 1.01),
    (0.0, 0.2, 0.8), (-1e-12, 0.2, 0.8), (float("nan"), 0.2, 0.8)])
def test_ramp_times_reject_bad_input(transition_, lower, upper):
    with pytest.raises(ValueError):
        ramp_times(transition_, lower, upper)


def test_pwl_extends_to_the_rails_and_holds():
    pairs = pwl(linear(100e-12), "rise", 1.8, 20e-12)
    assert pairs[0] == (0.0, 0.0)
    assert pairs[1] == pytest.approx((15e-12, 0.0))
    assert pairs[2] == pytest.approx((20e-12, 0.09))
    assert pairs[2 + MIDDLE] == pytest.approx((65e-12, 0.9))
    assert pairs[-1] == pytest.approx((115e-12, 1.8))
    assert len(pairs) == len(LEVELS) + 3

    falling = pwl(linear(100e-12), "fall", 1.8, 20e-12)
    assert [voltage for _, voltage in falling] == pytest.approx([1.8, 1.8, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72,
                                                                 0.54, 0.36, 0.18, 0.09, 0.0])


def test_pwl_uses_the_end_slopes_of_a_shaped_input():
    times = list(linear(100e-12))
    times[1] = 10e-12
    times = [value + (5e-12 if index > 1 else 0.0) for index, value in enumerate(times)]
    times[-1] = times[-2] + 20e-12
    first, last = rail_times(times)
    assert first == pytest.approx(-10e-12)
    assert last == pytest.approx(times[-1] + 20e-12)


def test_pwl_rejects_early_start_and_bad_times():
    times = linear(100e-12)
    with pytest.raises(ValueError, match="not after time zero"):
        pwl(times, "rise", 1.8, 5e-12)
    assert pwl(times, "rise", 1.8, 5.001e-12)[1][0] > 0.0
    with pytest.raises(ValueError, match="not after"):
        pwl(times[:3] + times[4:5] + times[3:4] + times[5:], "rise", 1.8, 20e-12)
    with pytest.raises(ValueError, match="10 times"):
        pwl(times[:10], "rise", 1.8, 20e-12)
    with pytest.raises(ValueError, match="neither"):
        pwl(times, "up", 1.8, 20e-12)


def test_delay_may_be_negative():
    input_times = ramp_times(1.5e-9, 0.2, 0.8)

    # output 5 to 50 % all before the input's 50 %
    early = linear(20e-12, input_times[MIDDLE] - 12e-12)
    assert all(value < input_times[MIDDLE] for value in early[:MIDDLE + 1])
    assert delay(input_times, early) == pytest.approx(-3e-12)

    # output 5 to 40 % before, 50 % just after
    late = linear(20e-12, input_times[MIDDLE] - 8e-12)
    assert all(value < input_times[MIDDLE] for value in late[:MIDDLE])
    assert delay(input_times, late) == pytest.approx(1e-12)


def test_transition_thresholds_and_derate():
    times = linear(100e-12, 7e-12)
    assert transition(times, 0.2, 0.8, 1.0) == pytest.approx(60e-12)
    assert transition(times, 0.1, 0.9, 1.0) == pytest.approx(80e-12)
    assert transition(times, 0.2, 0.8, 0.5) == pytest.approx(120e-12)
    assert transition(times, 0.25, 0.75, 1.0) == pytest.approx(50e-12)
    assert transition(times, 0.05, 0.95, 1.0) == pytest.approx(90e-12)
    for lower, upper in ((0.049, 0.8), (0.2, 0.951), (0.8, 0.2), (0.5, 0.5)):
        with pytest.raises(ValueError):
            transition(times, lower, upper, 1.0)
    for derate in (0.0, -1.0, float("inf")):
        with pytest.raises(ValueError):
            transition(times, 0.2, 0.8, derate)


def test_transition_of_a_short_edge_is_small():
    assert transition(linear(1e-15), 0.2, 0.8, 1.0) == pytest.approx(6e-16)


def measure_text(times):
    lines = ["  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {value:.6e}" for name, value in zip(NAMES, times)]
    return "\n".join(lines + ["Total analysis time (seconds) = 0.05"])


def test_parse_measures_and_levels():
    times = linear(100e-12, 40e-12)
    values = parse_measures(measure_text(times), NAMES)
    assert level_times(values, NAMES, 40e-12) == pytest.approx(linear(100e-12), abs=1e-18)


def test_levels_out_of_order_fail():
    times = list(linear(100e-12, 40e-12))
    times[3], times[4] = times[4], times[3]
    values = parse_measures(measure_text(times), NAMES)
    with pytest.raises(MeasureError, match="level 0.40"):
        level_times(values, NAMES, 0.0)
    times[3] = times[4]
    with pytest.raises(MeasureError):
        level_times(parse_measures(measure_text(times), NAMES), NAMES, 0.0)


@pytest.mark.parametrize("line, reason", [
    ("level_50            =  failed", "level_50 failed"),
    ("Error: measure  level_50  when : out of interval", "level_50 failed"),
    (" .measure tran level_50 when v(y)=0.9 fall=last failed!", "level_50 failed"),
    ("level_50            =  1.2.3e-10", "garbled"),
    ("level_50            =  1.2e-10junk", "garbled"),
    ("level_50            =  nan", "level_50 is nan"),
])
def test_parse_measures_rejects_failed_and_garbled(line, reason):
    lines = [text for text in measure_text(linear(100e-12)).splitlines() if not text.startswith("level_50")]
    with pytest.raises(MeasureError, match=reason):
        parse_measures("\n".join(lines + [line]), NAMES)


def test_parse_measures_rejects_a_repeated_measure():
    text = measure_text(linear(100e-12)) + "\nlevel_50            =  1.0e-10"
    with pytest.raises(MeasureError, match="appears twice"):
        parse_measures(text, NAMES)


def test_parse_measures_reports_missing():
    text = "\n".join(line for line in measure_text(linear(100e-12)).splitlines() if not line.startswith("level_95"))
    with pytest.raises(MeasureError, match="level_95 is missing"):
        parse_measures(text, NAMES)
    with pytest.raises(MeasureError, match="missing"):
        parse_measures("", NAMES)


@pytest.mark.ngspice
def test_bump_before_the_edge_is_not_taken(tmp_path):
    # falling node: a dip to 1.0 V that comes back, then the real edge from 500 ps
    vdd = 1.8
    edge = pwl(linear(100e-12), "fall", vdd, 505e-12)
    bump = [(0.0, vdd), (100e-12, vdd), (150e-12, 1.0), (200e-12, vdd)]
    pairs = bump + edge[1:]
    source = " ".join(f"{time:.9g} {voltage:.9g}" for time, voltage in pairs)
    measures = [f".measure tran {name} when v(n)={vdd * (1 - level):.9g} fall=last"
                for name, level in zip(NAMES, LEVELS)]
    measures.append(f".measure tran first_10 when v(n)={vdd * 0.9:.9g} fall=1")
    deck = "\n".join(["* bump before a falling edge", f"vn n 0 pwl({source})", "rn n 0 1k",
                      ".tran 1e-12 800e-12 0 1e-12", *measures, ".end"]) + "\n"
    (tmp_path / "bump.sp").write_text(deck)
    completed = subprocess.run(["ngspice", "-b", "bump.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr

    values = parse_measures(completed.stdout, NAMES + ("first_10",))
    assert values["first_10"] < 200e-12
    assert level_times(values, NAMES, 505e-12) == pytest.approx(linear(100e-12), abs=0.05e-12)
