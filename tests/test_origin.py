import pytest

from brisk_victim.decks import read_stage, stage_deck
from brisk_victim.kit import load_kit
from brisk_victim.stage import LEVELS, MIDDLE, Arc, StagePoint
from brisk_victim.waveform import delay, from_origin, ramp_times

from test_decks import INVERTER, cut_cell

ARC = Arc(INVERTER, "A", "Y", "negative_unate", ())


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130hd")


def shaped(times):
    # the same 5 % and 95 % points as the ramp, slow at the start and fast at the end
    span = times[-1] - times[0]
    fractions = [(level - LEVELS[0]) / (LEVELS[-1] - LEVELS[0]) for level in LEVELS]
    return tuple(times[0] + span * fraction ** 1.5 for fraction in fractions)


def five_percent_time(deck, kit):
    params = dict(deck.params)
    pairs = deck.text.split("pwl(")[1].split(")")[0].split()
    vdd = kit.corner("tt").vdd
    for time, voltage in zip(pairs[2::2], pairs[3::2]):
        if abs(float(voltage) - LEVELS[0] * vdd) < 1e-9:
            return float(params[time.strip("{}")])
    raise AssertionError("no 5 % point in the input source")


@pytest.mark.parametrize("form", ["ramp", "shaped"])
def test_times_start_at_the_input_five_percent_point(kit, tmp_path, form):
    ramp = ramp_times(300e-12, 0.2, 0.8)
    times = ramp if form == "ramp" else shaped(ramp)
    point = StagePoint("sky130hd", "tt", ARC, "rise", times, 10e-15, 1000.0)
    deck = stage_deck(kit, "tt", point, cut_cell(kit, INVERTER, tmp_path))
    assert five_percent_time(deck, kit) == pytest.approx(deck.origin, abs=1e-15)

    # measured absolute times come back from that point, for either input
    measured = [deck.origin + 100e-12 + 10e-12 * index for index in range(len(LEVELS))]
    text = "".join(f"level_{round(level * 100):02d} = {value:.12e}\n" for level, value in zip(LEVELS, measured))
    text += f"settle = {0.0:.6e}\n"
    output = read_stage(deck, text)
    assert output[0] == pytest.approx(100e-12, abs=1e-15)


def late_input():
    # an input whose 5 % point is at 100 ps, and an output 60 ps after its 50 % point, taken from that 5 % point
    ramp = ramp_times(300e-12, 0.2, 0.8)
    shifted = tuple(value + 100e-12 for value in ramp)
    output = tuple(ramp[MIDDLE] + 60e-12 + 20e-12 * (index - MIDDLE) for index in range(len(LEVELS)))
    return shifted, output


def test_shifted_input_is_refused():
    shifted, output = late_input()
    with pytest.raises(ValueError, match="from_origin"):
        StagePoint("sky130hd", "tt", ARC, "rise", shifted, 10e-15, 1000.0)
    with pytest.raises(ValueError, match="from_origin"):
        delay(shifted, output)


def test_from_origin_keeps_the_offset():
    shifted, output = late_input()
    times, offset = from_origin(shifted)
    assert times[0] == 0.0
    assert offset == pytest.approx(100e-12)
    assert delay(times, output) == pytest.approx(60e-12)
    assert tuple(offset + value for value in times) == pytest.approx(shifted, abs=1e-24)
    assert StagePoint("sky130hd", "tt", ARC, "rise", times, 10e-15, 1000.0).input_times == times
