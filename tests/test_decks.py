import re
import shutil
import subprocess
from pathlib import Path

import pytest

from brisk_victim import decks
from brisk_victim.decks import (DeckError, batch_text, pin_deck, read_pin, read_stage, split_points, stage_deck,
                                subckt_ports)
from brisk_victim.kit import load_kit
from brisk_victim.stage import LEVELS, Arc, StagePoint
from brisk_victim.waveform import MeasureError, parse_measures, ramp_times

CASES = Path(__file__).parent / "cases"

INVERTER = "sky130_fd_sc_hd__clkinv_8"
AOI = "sky130_fd_sc_hd__a21oi_1"


def cut_cell(kit, cell, folder):
    lines = kit.netlist.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    path = folder / f"{cell}.sp"
    path.write_text("\n".join(lines[start:end + 1]) + "\n")
    return path


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130hd")


@pytest.fixture
def inverter(kit, tmp_path):
    return cut_cell(kit, INVERTER, tmp_path)


def point(edge="rise", load=10e-15, resistance=1000.0, transition=60e-12, arc=None):
    arc = arc or Arc(INVERTER, "A", "Y", "negative_unate", ())
    return StagePoint("sky130hd", "tt", arc, edge, ramp_times(transition, 0.2, 0.8), load, resistance)


def test_stage_deck_lines(kit, inverter):
    deck = stage_deck(kit, "tt", point(), inverter)
    lines = deck.text.splitlines()
    assert lines[0].startswith("* brisk-victim stage sky130_fd_sc_hd__clkinv_8 A->Y")
    model = kit.model_lines("tt")
    assert lines[1:1 + len(model)] == model
    assert f".include {inverter}" in lines
    assert ".temp 25" in lines
    for supply, voltage in (("VPWR", "1.8"), ("VPB", "1.8"), ("VGND", "0"), ("VNB", "0")):
        assert f"v_{supply} {supply} 0 {voltage}" in lines
    assert "xdut A VGND VNB VPB VPWR Y sky130_fd_sc_hd__clkinv_8" in lines
    assert "cload Y 0 {load}" in lines
    assert sum(line.startswith(".tran ") for line in lines) == 1

    # falling output, last crossing, voltages from 95 % down
    measures = [line for line in lines if line.startswith(".measure tran level_")]
    assert len(measures) == len(LEVELS)
    voltages = [float(re.search(r"v\(Y\)=(\S+)", line).group(1)) for line in measures]
    assert voltages == pytest.approx([1.8 * (1 - level) for level in LEVELS])
    assert all(line.endswith(" fall=last") for line in measures)
    assert any(line.startswith(".measure tran settle find v(Y) at={settle_time}") for line in lines)

    ramp = re.search(r"^v_A A 0 pwl\((.*)\)$", deck.text, re.MULTILINE).group(1).split()
    assert [float(value) for value in ramp[1::2]] == pytest.approx([0.0, 0.0] + [1.8 * level for level in LEVELS]
                                                                   + [1.8])
    assert deck.final == 0.0
    params = dict(deck.params)
    assert float(params["tin1"]) == pytest.approx(deck.origin)
    assert float(params["load"]) == 10e-15


def test_rising_output_measures_rise(kit, inverter):
    deck = stage_deck(kit, "tt", point("fall"), inverter)
    measures = [line for line in deck.text.splitlines() if line.startswith(".measure tran level_")]
    assert all(line.endswith(" rise=last") for line in measures)
    assert measures[0].startswith(".measure tran level_05 when v(Y)=0.09 ")
    assert deck.final == 1.8


def test_side_inputs_are_tied(kit, tmp_path):
    path = cut_cell(kit, AOI, tmp_path)
    arc = Arc(AOI, "A1", "Y", "negative_unate", (("A2", 1), ("B1", 0)))
    lines = stage_deck(kit, "tt", point(arc=arc), path).text.splitlines()
    assert "v_A2 A2 0 1.8" in lines
    assert "v_B1 B1 0 0" in lines
    assert "xdut A1 A2 B1 VGND VNB VPB VPWR Y sky130_fd_sc_hd__a21oi_1" in lines

    for side, reason in (((("C1", 1),), "C1 is not a port"), ((("A2", 2),), "state 2"),
                         ((("A1", 1),), "also a side input")):
        with pytest.raises(DeckError, match=reason):
            stage_deck(kit, "tt", point(arc=Arc(AOI, "A1", "Y", "negative_unate", side)), path)
    with pytest.raises(DeckError, match="related pin is the output"):
        stage_deck(kit, "tt", point(arc=Arc(AOI, "Y", "Y", "negative_unate", ())), path)


def test_time_scale_follows_the_circuit(kit, inverter):
    light = stage_deck(kit, "tt", point(load=10e-15), inverter)
    heavy = stage_deck(kit, "tt", point(load=100e-15), inverter)
    constant = 1000.0 * (10e-15 + decks.CELL_OUTPUT_CAPACITANCE)
    assert light.step == pytest.approx(min(100e-12, constant) / decks.STEPS_PER_EDGE, rel=1e-6)
    assert heavy.stop - light.stop == pytest.approx(decks.SETTLE_CONSTANTS * 1000.0 * 90e-15, rel=1e-6)
    assert heavy.step == pytest.approx(100e-12 / decks.STEPS_PER_EDGE, rel=1e-6)
    slow = stage_deck(kit, "tt", point(load=10e-15, resistance=4000.0), inverter)
    assert slow.stop > light.stop

    stretched = stage_deck(kit, "tt", point(), inverter, stretch=decks.MAX_DOUBLINGS)
    assert stretched.stop == pytest.approx(light.stop * 2 ** decks.MAX_DOUBLINGS, rel=1e-6)
    assert stretched.step == pytest.approx(max(light.step, stretched.stop / decks.MAX_STEPS), rel=1e-6)
    assert float(dict(stretched.params)["settle_time"]) == pytest.approx(stretched.stop - stretched.step, rel=1e-6)
    with pytest.raises(DeckError, match="stretch"):
        stage_deck(kit, "tt", point(), inverter, stretch=decks.MAX_DOUBLINGS + 1)


def test_step_count_is_bounded(kit, inverter):
    deck = stage_deck(kit, "tt", point(load=1e-12, resistance=20000.0, transition=1e-12), inverter)
    assert deck.stop / deck.step <= decks.MAX_STEPS * (1 + 1e-6)


@pytest.mark.parametrize("load, resistance", [(-1e-18, 1000.0), (float("nan"), 1000.0), (10e-15, 0.0),
                                              (10e-15, -5.0), (10e-15, float("inf"))])
def test_bad_points_are_refused(kit, inverter, load, resistance):
    with pytest.raises(DeckError):
        stage_deck(kit, "tt", point(load=load, resistance=resistance), inverter)


def test_wrong_corner_is_refused(kit, inverter):
    with pytest.raises(DeckError, match="rendered for"):
        stage_deck(kit, "tt", StagePoint("nokit", "tt", point().arc, "rise", point().input_times, 1e-15, 1e3),
                   inverter)


def test_subckt_ports(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(".subckt other A Y\n.ends\n.SUBCKT cell A B\n+ C Y w=1\n.ends\n")
    assert subckt_ports(path, "cell") == ("A", "B", "C", "Y")
    with pytest.raises(DeckError, match="no .subckt missing"):
        subckt_ports(path, "missing")
    with pytest.raises(DeckError, match="not found"):
        subckt_ports(tmp_path / "absent.sp", "cell")


def test_batch_text_runs_each_point(kit, inverter):
    first = stage_deck(kit, "tt", point(load=10e-15), inverter)
    second = stage_deck(kit, "tt", point(load=30e-15, transition=100e-12), inverter)
    text = batch_text([first, second])
    lines = text.splitlines()
    control = lines[lines.index(".control"):]
    assert control[1:4] == ["echo bv-point 0 begin", f"tran {decks.number(first.step)} {decks.number(first.stop)} 0 "
                            f"{decks.number(first.step)}", "echo bv-point 0 end"]
    assert "alterparam load=3e-14" in control
    assert control.index("reset") < control.index("echo bv-point 1 begin")
    assert control[-3:] == ["quit", ".endc", ".end"]
    assert not any(line.startswith(".tran ") for line in lines)

    with pytest.raises(DeckError, match="differ"):
        batch_text([first, stage_deck(kit, "tt", point("fall"), inverter)])
    with pytest.raises(DeckError, match="empty"):
        batch_text([])


def test_split_points_keeps_finished_points():
    stdout = "noise\nbv-point 0 begin\nlevel_05 = 1e-12\nbv-point 0 end\nbv-point 1 begin\nlevel_05 = 2e-12\n"
    assert split_points(stdout) == {0: "level_05 = 1e-12"}
    assert split_points("bv-point 0 begin\nbv-point 1 end\n") == {}


def stage_text(times, settle):
    lines = [f"{name} = {value:.6e}" for name, value in zip(decks.LEVEL_NAMES, times)]
    return "\n".join(lines + [f"settle = {settle:.6e}"])


def test_read_stage_checks_the_settled_rail(kit, inverter):
    deck = stage_deck(kit, "tt", point(), inverter)
    times = [deck.origin + 20e-12 + 5e-12 * index for index in range(len(LEVELS))]
    assert read_stage(deck, stage_text(times, 0.0199 * 1.8)) == pytest.approx(
        [20e-12 + 5e-12 * index for index in range(len(LEVELS))], abs=1e-17)
    with pytest.raises(MeasureError, match="not within 2%"):
        read_stage(deck, stage_text(times, 0.0201 * 1.8))
    with pytest.raises(MeasureError, match="not after"):
        read_stage(deck, stage_text(times[:2] + times[3:4] + times[2:3] + times[4:], 0.0))


def test_pin_deck_integrates_both_edges(kit, inverter):
    deck = pin_deck(kit, "tt", INVERTER, "A", (), ramp_times(60e-12, 0.2, 0.8), inverter)
    lines = deck.text.splitlines()
    assert lines[0] == "* brisk-victim pin capacitance sky130_fd_sc_hd__clkinv_8 A [-]"
    assert ".measure tran charge_rise integ i(v_A) from=0 to={middle}" in lines
    assert ".measure tran charge_fall integ i(v_A) from={middle} to={settle_time}" in lines
    ramp = re.search(r"^v_A A 0 pwl\((.*)\)$", deck.text, re.MULTILINE).group(1).split()
    voltages = [float(value) for value in ramp[1::2]]
    assert voltages[:2] == [0.0, 0.0] and voltages[13:15] == [1.8, 1.8] and voltages[-1] == 0.0
    assert deck.hold == pytest.approx(decks.PIN_HOLD_SWINGS * 100e-12)
    assert pin_deck(kit, "tt", INVERTER, "A", (), ramp_times(60e-12, 0.2, 0.8), inverter, 2).hold == \
        pytest.approx(4 * deck.hold)


def test_read_pin_checks_the_residual_current(kit, inverter):
    deck = pin_deck(kit, "tt", INVERTER, "A", (), ramp_times(60e-12, 0.2, 0.8), inverter)
    limit = decks.PIN_SETTLE_FRACTION * 36e-15 / deck.hold
    text = "charge_rise = -3.6e-14\ncharge_fall = 3.4e-14\ncurrent_rise = {:.6e}\ncurrent_fall = 1e-12"
    assert read_pin(deck, text.format(-0.99 * limit)) == pytest.approx((2e-14, 3.4e-14 / 1.8))
    with pytest.raises(MeasureError, match="after the rise"):
        read_pin(deck, text.format(-1.01 * limit))
    with pytest.raises(MeasureError, match="charge_fall is missing"):
        read_pin(deck, "charge_rise = -3.6e-14\ncurrent_rise = 0\ncurrent_fall = 0")


@pytest.mark.ngspice
def test_find_at_the_stop_time_fails_in_ngspice(tmp_path):
    # the reason settle is read one step before the stop time
    shutil.copy(CASES / "measure_stop.sp", tmp_path)
    completed = subprocess.run(["ngspice", "-b", "measure_stop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert parse_measures(completed.stdout, ["step_early"]) == {"step_early": 1.0}
    with pytest.raises(MeasureError, match="at_stop"):
        parse_measures(completed.stdout + completed.stderr, ["at_stop"])
