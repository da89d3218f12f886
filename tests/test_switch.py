import itertools
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from brisk_victim.kit import load_kit
from brisk_victim.netlist import Connectivity, Transistor
from brisk_victim.stage import Arc
from brisk_victim.switch import (MAX_INPUTS, MAX_PATHS, Expression, ExpressionError, SwitchError, arcs,
                                 driver_features, evaluate, function, liberty_functions, output_levels,
                                 quiet_level, slowest, truth_table)

CASES = Path(__file__).parent / "cases"
SKY130_CELLS = ["clkinv_8", "a21oi_1", "mux2_2", "fa_1", "nand2_1", "buf_1"]
ASAP7_CELLS = ["INVx1_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]


def hd(name):
    return f"sky130_fd_sc_hd__{name}"


@pytest.fixture(scope="module")
def sky130_liberty(sky130):
    return sky130.liberty_text("tt")


@pytest.fixture(scope="module")
def asap7_liberty(asap7):
    return asap7.liberty_text("TT")


@pytest.fixture(scope="module")
def cases():
    return replace(load_kit("sky130hd"), netlist=CASES / "netlist_switch.sp")


def same_function(first, second, pins):
    for values in itertools.product((0, 1), repeat=len(pins)):
        state = dict(zip(pins, values))
        if evaluate(first, state) != evaluate(second, state):
            return False
    return True


def compare_with_liberty(kit, cell, text):
    table = truth_table(kit, cell)
    shipped = liberty_functions(text, cell)
    assert sorted(shipped) == sorted(table.outputs)
    for output in table.outputs:
        ours = function(kit, cell, output)
        assert set(Expression(shipped[output]).names) <= set(table.inputs)
        assert same_function(ours, shipped[output], table.inputs), (cell, output, ours, shipped[output])


@pytest.mark.parametrize("name", SKY130_CELLS)
def test_sky130_functions_match_liberty(sky130, sky130_liberty, name):
    compare_with_liberty(sky130, hd(name), sky130_liberty)


@pytest.mark.parametrize("cell", ASAP7_CELLS)
def test_asap7_functions_match_liberty(asap7, asap7_liberty, cell):
    compare_with_liberty(asap7, cell, asap7_liberty)


def test_function_strings(sky130):
    assert function(sky130, hd("clkinv_8"), "Y") == "!A"
    assert function(sky130, hd("buf_1"), "X") == "A"
    assert function(sky130, hd("a21oi_1"), "Y") == "(!A2&!B1) | (!A1&!B1)"
    table = truth_table(sky130, hd("fa_1"))
    assert table.inputs == ("A", "B", "CIN") and table.outputs == ("COUT", "SUM")
    assert table.value("SUM", {"A": 1, "B": 1, "CIN": 0}) == 0
    assert table.value("COUT", {"A": 1, "B": 1, "CIN": 0}) == 1


def test_unknown_outputs(cases):
    table = truth_table(cases, "pull_down_only")
    assert table.value("Y", {"A": 1}) == 0
    assert table.value("Y", {"A": 0}) is None
    with pytest.raises(SwitchError, match="output Y is unknown at A=0"):
        function(cases, "pull_down_only", "Y")

    fight = truth_table(cases, "fighting")
    assert fight.value("Y", {"A": 0, "B": 1}) is None
    assert fight.value("Y", {"A": 0, "B": 0}) == 1
    assert fight.value("Y", {"A": 1, "B": 1}) == 0
    assert fight.value("Y", {"A": 1, "B": 0}) is None


def test_bad_supply_level(cases):
    kit = replace(cases, supplies={**cases.supplies, "VPWR": "0.9"})
    with pytest.raises(SwitchError, match="supply VPWR has level '0.9'"):
        truth_table(kit, "pull_down_only")


def test_expression_operators():
    values = {"A": 1, "B": 0, "C": 1}
    cases = {
        "!A": 0, "A'": 0, "!B'": 0, "A&B": 0, "A*C": 1, "A B": 0, "A C": 1, "(A)(C)": 1, "A|B": 1, "B+B": 0,
        "A^C": 0, "A^B": 1, "0": 0, "1": 1, "!(A&B)": 1, "B | A & C": 1, "B | A & B": 0, "A ^ C B": 0,
        "!A B": 0, "!B C": 1, "(!A * !B) + (!C)": 0, "(A&C) | (B)": 1,
    }
    for text, expected in cases.items():
        assert evaluate(text, values) == expected, text

    # xor binds before and, and before or
    assert evaluate("A ^ B & B", values) == 0
    assert evaluate("B & C ^ A", values) == 0
    assert evaluate("A | B ^ A", values) == 1


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A $ B", "& A", "!"])
def test_garbled_expressions(text):
    with pytest.raises(ExpressionError, match="expression"):
        evaluate(text, {"A": 1, "B": 0})


def test_expression_needs_every_pin():
    with pytest.raises(ExpressionError, match="no value for pin B"):
        evaluate("A & B", {"A": 1})


def test_liberty_functions_missing_cell(sky130_liberty):
    with pytest.raises(SwitchError, match="cell sky130_fd_sc_hd__nocell not found"):
        liberty_functions(sky130_liberty, hd("nocell"))
    with pytest.raises(SwitchError, match="unbalanced"):
        liberty_functions('cell ("x") { pin (Y) { function : "A" ; }', "x")


def test_arcs(sky130):
    found = arcs(sky130, hd("a21oi_1"))
    labels = [arc.label() for arc in found]
    assert labels == [
        "A1->Y negative_unate [A2=1 B1=0]",
        "A2->Y negative_unate [A1=1 B1=0]",
        "B1->Y negative_unate [A1=0 A2=0]",
        "B1->Y negative_unate [A1=0 A2=1]",
        "B1->Y negative_unate [A1=1 A2=0]",
    ]
    assert found[0] == Arc(hd("a21oi_1"), "A1", "Y", "negative_unate", (("A2", 1), ("B1", 0)))

    select = [arc for arc in arcs(sky130, hd("mux2_2")) if arc.related_pin == "S"]
    assert [(arc.sense, arc.side) for arc in select] == [
        ("positive_unate", (("A0", 0), ("A1", 1))),
        ("negative_unate", (("A0", 1), ("A1", 0))),
    ]
    total = [arc for arc in arcs(sky130, hd("fa_1")) if arc.related_pin == "A" and arc.output == "SUM"]
    assert sorted(arc.sense for arc in total) == ["negative_unate"] * 2 + ["positive_unate"] * 2
    assert len(arcs(sky130, hd("fa_1"))) == 6 + 12


def test_output_levels(sky130):
    inverter = arcs(sky130, hd("clkinv_8"))[0]
    assert output_levels(sky130, hd("clkinv_8"), inverter, "rise") == (1, 0)
    assert output_levels(sky130, hd("clkinv_8"), inverter, "fall") == (0, 1)
    buffer = arcs(sky130, hd("buf_1"))[0]
    assert output_levels(sky130, hd("buf_1"), buffer, "fall") == (1, 0)
    with pytest.raises(SwitchError, match="neither rise nor fall"):
        output_levels(sky130, hd("buf_1"), buffer, "high")

    blocked = Arc(hd("a21oi_1"), "A1", "Y", "negative_unate", (("A2", 0), ("B1", 0)))
    with pytest.raises(SwitchError, match="does not toggle Y"):
        output_levels(sky130, hd("a21oi_1"), blocked, "rise")
    wrong_sense = replace(inverter, sense="positive_unate")
    with pytest.raises(SwitchError, match="gives an output fall for an input rise"):
        output_levels(sky130, hd("clkinv_8"), wrong_sense, "rise")


def test_quiet_level(sky130):
    low = quiet_level(sky130, hd("nand2_1"), "Y", {"A": 1, "B": 1})
    assert (low.level, low.aggressor_edge, low.glitch) == (0, "rise", "positive")
    high = quiet_level(sky130, hd("nand2_1"), "Y", (("A", 0), ("B", 1)))
    assert (high.level, high.aggressor_edge, high.glitch) == (1, "fall", "negative")
    with pytest.raises(SwitchError, match="lacks pins \\['B'\\]"):
        quiet_level(sky130, hd("nand2_1"), "Y", {"A": 1})
    with pytest.raises(SwitchError, match="pin B has value 2"):
        quiet_level(sky130, hd("nand2_1"), "Y", {"A": 1, "B": 2})
    with pytest.raises(SwitchError, match="Q is not an output"):
        quiet_level(sky130, hd("nand2_1"), "Q", {"A": 1, "B": 1})


def test_slowest_both_orders():
    first, second = (("A", 0),), (("A", 1),)
    values = {first: np.array([[1.0, 5.0], [2.0, 7.0]]), second: np.array([[3.0, 2.0], [2.5, 6.0]])}
    for ordered in (values, dict(reversed(list(values.items())))):
        maximum, chosen = slowest(ordered)
        assert np.array_equal(maximum, [[3.0, 5.0], [2.5, 7.0]])
        assert chosen.tolist() == [[second, first], [second, first]]


def test_slowest_tie_takes_first_sorted_state():
    first, second = (("A", 0),), (("A", 1),)
    for ordered in ({first: [2.0, 1.0], second: [2.0, 0.5]}, {second: [2.0, 0.5], first: [2.0, 1.0]}):
        maximum, chosen = slowest(ordered)
        assert maximum.tolist() == [2.0, 1.0]
        assert chosen.tolist() == [first, first]


def test_slowest_rejects_bad_input():
    with pytest.raises(ValueError, match="no side states"):
        slowest({})
    with pytest.raises(ValueError, match="not finite"):
        slowest({(("A", 0),): [1.0, np.nan]})
    with pytest.raises(ValueError, match="shape"):
        slowest({(("A", 0),): [1.0, 2.0], (("A", 1),): [1.0]})


def test_features_clkinv(sky130):
    cell = hd("clkinv_8")
    arc = arcs(sky130, cell)[0]
    fall = driver_features(sky130, cell, arc, "rise")
    assert fall["conductance_ratio"] == pytest.approx(8 * 0.42 / 0.15)
    assert fall["switch_length"] == pytest.approx(0.15e-6)
    assert fall["gate_area"] == pytest.approx((12 * 1.0 + 8 * 0.42) * 0.15e-12)
    assert (fall["fins"], fall["stack_depth"], fall["stack_position"], fall["inverting_stages"]) == (0, 1, 1, 1)
    rise = driver_features(sky130, cell, arc, "fall")
    assert rise["conductance_ratio"] == pytest.approx(12 * 1.0 / 0.15)
    assert set(rise) == {"conductance_ratio", "holding_ratio", "holding_position", "attached_width", "fins",
                         "switch_length", "stack_depth", "stack_position", "gate_area", "inverting_stages",
                         "first_conductance_ratio", "first_holding_ratio", "first_attached_width"}
    assert rise["holding_ratio"] == pytest.approx(8 * 0.42 / 0.15)
    assert rise["attached_width"] == pytest.approx(12 * 1.0 + 8 * 0.42)
    # one stage: the first stage is the output stage
    assert rise["first_conductance_ratio"] == rise["conductance_ratio"]
    assert rise["first_holding_ratio"] == rise["holding_ratio"]
    assert rise["first_attached_width"] == rise["attached_width"]


def test_features_a21oi_side_states(sky130):
    # A1 and A2 share the final pull-up path; they differ in the pull-down stack that held Y low
    cell = hd("a21oi_1")
    first, second = arcs(sky130, cell)[:2]
    assert (first.related_pin, second.related_pin) == ("A1", "A2")
    one = driver_features(sky130, cell, first, "fall")
    two = driver_features(sky130, cell, second, "fall")
    assert one["conductance_ratio"] == pytest.approx(two["conductance_ratio"])
    assert one["holding_ratio"] == pytest.approx(1 / (0.15 / 0.65 + 0.15 / 0.65))
    assert (one["holding_position"], two["holding_position"]) == (1, 2)
    # widths in um: Y sees pB1, nB1, nA1, the pull-up node pB1, pA1, pA2, and with A1 still high nA1's
    # source and nA2's drain
    assert one["attached_width"] == pytest.approx(1.0 + 0.65 + 0.65 + 3 * 1.0)
    assert two["attached_width"] == pytest.approx(one["attached_width"] + 2 * 0.65)


def test_features_a21oi_series(sky130):
    cell = hd("a21oi_1")
    arc = arcs(sky130, cell)[0]
    fall = driver_features(sky130, cell, arc, "rise")
    single = 0.65 / 0.15
    assert fall["conductance_ratio"] == pytest.approx(1 / (1 / single + 1 / single))
    assert (fall["stack_depth"], fall["stack_position"], fall["inverting_stages"]) == (2, 1, 1)

    # A1's pfet sits next to VPWR, below the B1 pfet
    rise = driver_features(sky130, cell, arc, "fall")
    assert rise["conductance_ratio"] == pytest.approx(1 / (0.15 / 1.0 + 0.15 / 1.0))
    assert (rise["stack_depth"], rise["stack_position"]) == (2, 2)
    for arc in arcs(sky130, cell):
        assert driver_features(sky130, cell, arc, "rise")["inverting_stages"] == 1


def test_features_buffer(sky130):
    cell = hd("buf_1")
    arc = arcs(sky130, cell)[0]
    rise = driver_features(sky130, cell, arc, "rise")
    assert rise["conductance_ratio"] == pytest.approx(0.79 / 0.15)
    assert rise["inverting_stages"] == 2
    assert rise["stack_position"] == 1
    assert rise["switch_length"] == pytest.approx(0.15e-6)
    assert rise["gate_area"] == pytest.approx((0.79 + 0.52) * 0.15e-12)
    fall = driver_features(sky130, cell, arc, "fall")
    assert fall["conductance_ratio"] == pytest.approx(0.52 / 0.15)


def test_features_mux_select(sky130):
    cell = hd("mux2_2")
    positive, negative = [arc for arc in arcs(sky130, cell) if arc.related_pin == "S"]
    assert driver_features(sky130, cell, positive, "rise")["inverting_stages"] == 2
    assert driver_features(sky130, cell, negative, "rise")["inverting_stages"] == 3


def test_features_mux_first_stage(sky130):
    # A0 to X with S=0: the first stage pulls a_79_21# low through nA0 and the nfet on S's inverse, and the
    # unselected branch hangs on that net by pA1 (A1=0) or nA1 (A1=1)
    cell = hd("mux2_2")
    low, high = [arc for arc in arcs(sky130, cell) if arc.related_pin == "A0"]
    assert (dict(low.side)["A1"], dict(high.side)["A1"]) == (0, 1)
    one = driver_features(sky130, cell, low, "rise")
    two = driver_features(sky130, cell, high, "rise")
    assert one["conductance_ratio"] == two["conductance_ratio"] == pytest.approx(2 * 1.0 / 0.15)
    assert one["first_conductance_ratio"] == pytest.approx(1 / (0.15 / 0.42 + 0.15 / 0.42))
    assert one["first_holding_ratio"] == pytest.approx(1 / (0.15 / 0.64 + 0.15 / 0.64))
    # widths in um: nS-bar source 0.42, nA0 both ends 0.84, pA0 and nA1 drains 0.64 and 0.42, then pA1 both
    # ends and its series pfet's drain (A1=0), or nA1's other end and nS's drain (A1=1)
    assert one["first_attached_width"] == pytest.approx(0.42 + 0.84 + 0.64 + 0.42 + 2 * 0.64 + 0.64)
    assert two["first_attached_width"] == pytest.approx(0.42 + 0.84 + 0.64 + 0.64 + 2 * 0.42 + 0.42)


def test_features_fins(asap7):
    inverter = arcs(asap7, "INVx1_ASAP7_75t_R")[0]
    features = driver_features(asap7, "INVx1_ASAP7_75t_R", inverter, "rise")
    assert features["fins"] == 3
    assert features["conductance_ratio"] == pytest.approx(81 / 20)
    assert features["gate_area"] == pytest.approx(2 * 81e-9 * 20e-9)

    nand = arcs(asap7, "NAND2xp5_ASAP7_75t_R")[0]
    fall = driver_features(asap7, "NAND2xp5_ASAP7_75t_R", nand, "rise")
    assert fall["fins"] == pytest.approx(1.5)
    assert fall["stack_depth"] == 2

    buffer = arcs(asap7, "BUFx4_ASAP7_75t_R")[0]
    features = driver_features(asap7, "BUFx4_ASAP7_75t_R", buffer, "rise")
    assert features["fins"] == 12 and features["inverting_stages"] == 2


def test_features_mixed_fins(cases):
    arc = arcs(cases, "mixed_fins")[0]
    with pytest.raises(SwitchError, match="mixes finned and planar"):
        driver_features(cases, "mixed_fins", arc, "rise")
    rise = driver_features(cases, "mixed_fins", arc, "fall")
    assert rise["fins"] == 0


def synthetic(ports, transistors):
    nets = sorted({*ports, *(net for item in transistors for net in (item.drain, item.gate, item.source))})
    supplies = {"VPWR": "vdd", "VGND": "0"}
    return Connectivity("synthetic", tuple(ports), supplies, tuple(nets), {net: net for net in nets},
                        tuple(transistors))


def device(name, drain, gate, source, polarity="n"):
    return Transistor(name, drain, gate, source, "VGND" if polarity == "n" else "VPWR", "model", polarity,
                      0.42e-6, 0.15e-6)


def test_input_count_limit(sky130):
    for count, allowed in ((MAX_INPUTS, True), (MAX_INPUTS + 1, False)):
        inputs = [f"I{index}" for index in range(count)]
        cell = synthetic(["VPWR", "VGND", *inputs, "Y"], [device("M0", "Y", "I0", "VGND")])
        if allowed:
            assert len(truth_table(sky130, cell).rows) == 2 ** count
        else:
            with pytest.raises(SwitchError, match=f"{count} inputs, at most {MAX_INPUTS}"):
                truth_table(sky130, cell)


def ladder(extra):
    """A pull-down of 12 diamonds in series (4096 paths), plus extra direct paths to VGND."""
    transistors = [device("P0", "Y", "A", "VPWR", "p")]
    top = "Y"
    for index in range(12):
        bottom = "VGND" if index == 11 else f"n{index}"
        for side in ("a", "b"):
            middle = f"m{index}{side}"
            transistors += [device(f"T{index}{side}", top, "A", middle), device(f"B{index}{side}", middle, "A", bottom)]
        top = bottom
    transistors += [device(f"D{index}", "Y", "A", f"d{index}") for index in range(extra)]
    transistors += [device(f"E{index}", f"d{index}", "A", "VGND") for index in range(extra)]
    return synthetic(["VPWR", "VGND", "A", "Y"], transistors)


def test_path_count_limit(sky130):
    arc = Arc("synthetic", "A", "Y", "negative_unate", ())
    features = driver_features(sky130, ladder(0), arc, "rise")
    assert features["stack_depth"] == 24
    assert features["conductance_ratio"] == pytest.approx(0.42 / 0.15 / 12)
    with pytest.raises(SwitchError, match=f"more than {MAX_PATHS} on paths from Y"):
        driver_features(sky130, ladder(1), arc, "rise")
