import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from brisk_victim.kit import load_kit
from brisk_victim.liberty import (
    CellView, InputPin, LibertyError, OutputPin, PgPin, Table, Timing, delay_bound,
    interpolate, lef_area, library_cell, library_grids, library_header, merged_header, parse, read_library, refine,
    shipped_cell, shipped_grids, shipped_header, write_library,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "liberty_small.lib"
SCRIPT = ROOT / "sta" / "read_liberty.tcl"


def small_text():
    return SMALL.read_text()


def small_library(text=None):
    return parse(small_text() if text is None else text, "small.lib")[0]


def kit_lef(name):
    if name == "sky130hd":
        return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    return Path(os.environ["FLOW_HOME"]) / "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"


# parser

def test_parse_small_file():
    library = small_library()
    assert library.kind == "library" and library.name == "small_tt"
    assert library.attributes["delay_model"] == "table_lookup"
    assert library.attributes["time_unit"] == "1ps"
    assert library.complex_values("capacitive_load_unit") == [(["1", "ff"], 10)]
    assert [args for args, _ in library.complex_values("voltage_map")] == [["PWR", "0.9"], ["GND", "0"]]
    cell = library.child("cell", "small_inv")
    assert cell.attributes["area"] == "1.5"
    assert cell.attributes["cell_footprint"] == "inv"
    table = cell.child("pin", "Y").children("timing")[0].children("cell_rise")[0]
    assert table.complex_values("values")[0][0] == ["1, 2", "3, 4", "5, 6"]
    assert table.line == 61
    assert table.complex_values("values")[0][1] == 64
    assert cell.child("pin", "Y").children("timing")[0].children("cell_fall")[0].line == 68


@pytest.mark.parametrize("text, line, reason", [
    ("library (a) {\n  cell (b) {\n  }\n", 4, "library a opened at line 1 is not closed"),
    ("library (a) {\n}\n}\n", 3, "'}' without an open group"),
    ('library (a) {\n  time_unit : "1ns ;\n}\n', 2, "unterminated string"),
    ("library (a) {\n  /* open\n}\n", 2, "unterminated comment"),
    ("library (a) {\n  time_unit : ;\n}\n", 2, "attribute time_unit has no value"),
    ("library (a) {\n  index_1 (1 2) ;\n}\n", 2, "expected ',' or ')'"),
    ("library (a) {\n  area 1 ;\n}\n", 2, "expected ':' or '(' after area"),
    ("library (a) {\n  area : 1 \\ 2 ;\n}\n", 2, "unexpected character"),
])
def test_parse_errors_name_file_and_line(text, line, reason):
    with pytest.raises(LibertyError, match=re.escape(f"bad.lib:{line}: {reason}")):
        parse(text, "bad.lib")


def test_line_numbers_count_continuations_and_comments():
    text = 'library (a) {\n  /* one\n two */\n  values ("1", \\\n "2") ;\n  area : ;\n}\n'
    with pytest.raises(LibertyError, match="bad.lib:6: attribute area has no value"):
        parse(text, "bad.lib")


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="file not found"):
        read_library(tmp_path / "absent.lib")


# header

def test_small_header():
    header = library_header(small_library())
    assert header.time_scale == 1e-12
    assert header.capacitance_scale == 1e-15
    assert header.voltage_map == {"PWR": "0.9", "GND": "0"}
    assert header.operating_conditions == ("typical", {"voltage": "0.9", "temperature": "40"})
    assert header.technology == "cmos"
    assert header.attributes["slew_lower_threshold_pct_rise"] == "30"
    assert "wire_load" not in header.attributes and "area" not in header.attributes


@pytest.mark.parametrize("old, new, reason", [
    ("  slew_upper_threshold_pct_rise : 70 ;\n", "", "has no slew_upper_threshold_pct_rise"),
    ('time_unit : "1ps"', 'time_unit : "2ps"', "time_unit '2ps' is not understood"),
    ("capacitive_load_unit (1, ff)", "capacitive_load_unit (1, farad)", "capacitive_load_unit"),
    ("delay_model : table_lookup", "delay_model : polynomial", "is not table_lookup"),
    ("default_operating_conditions : typical", "default_operating_conditions : fast", "no operating_conditions"),
])
def test_header_faults(old, new, reason):
    text = small_text()
    assert old in text
    with pytest.raises(LibertyError, match=re.escape(reason)):
        library_header(small_library(text.replace(old, new)))


def test_merged_header_rejects_disagreement_in_either_order():
    first = small_library()
    second = parse(small_text().replace('time_unit : "1ps"', 'time_unit : "1ns"'), "other.lib")[0]
    with pytest.raises(LibertyError, match="other.lib: attributes differs from small.lib"):
        merged_header([first, second])
    with pytest.raises(LibertyError, match="small.lib: attributes differs from other.lib"):
        merged_header([second, first])
    assert merged_header([first, small_library()]).time_scale == 1e-12


def test_shipped_header_sky130():
    header = shipped_header(load_kit("sky130hd"), "tt")
    assert header.time_scale == 1e-9
    assert header.capacitance_scale == 1e-12
    assert header.attributes["delay_model"] == "table_lookup"
    assert header.operating_conditions[0] == header.attributes["default_operating_conditions"]
    assert {"VPWR", "VGND", "VPB", "VNB"} <= set(header.voltage_map)


def test_shipped_header_asap7_merges_three_files():
    kit = load_kit("asap7")
    assert len(kit.corner("TT").liberty) == 3
    header = shipped_header(kit, "TT")
    assert header.time_scale == 1e-12
    assert header.capacitance_scale == 1e-15
    assert {"VDD", "VSS"} <= set(header.voltage_map)


def test_shipped_header_unknown_corner():
    with pytest.raises(Exception, match="corner 'nocorner' is not described"):
        shipped_header(load_kit("sky130hd"), "nocorner")


# grids

def test_grids_follow_template_variable_order():
    grids = library_grids([small_library()], "small_inv")
    transitions, loads = grids[("A", "Y", "cell_rise")]
    assert transitions == pytest.approx((10e-12, 20e-12))
    assert loads == pytest.approx((0.5e-15, 1e-15, 2e-15))
    transitions, loads = grids[("A", "Y", "cell_fall")]
    assert transitions == pytest.approx((1e-12, 2e-12))
    assert loads == pytest.approx((1e-15, 2e-15, 3e-15))


@pytest.mark.parametrize("old, new, reason", [
    ("cell_rise (load_first)", "cell_rise (absent)", "table template absent not found"),
    ("variable_2 : input_net_transition", "variable_2 : related_pin_transition", "is not a transition or a load"),
    ("variable_2 : input_net_transition", "variable_2 : total_output_net_capacitance", "both variables"),
    ('index_2 ("10, 20")', 'index_2 ("10, x")', "is not a list of numbers"),
    ('related_pin : "A" ;', "", "timing group has no related_pin"),
])
def test_grid_faults(old, new, reason):
    text = small_text()
    assert old in text
    with pytest.raises(LibertyError, match=re.escape(reason)):
        library_grids([small_library(text.replace(old, new))], "small_inv")


def test_repeated_arc_with_a_second_grid_fails():
    text = small_text()
    timing = text[text.index("      timing () {"):text.index("    }\n  }\n}")]
    same = small_library(text.replace(timing, timing + timing))
    assert len(library_grids([same], "small_inv")) == 2
    other = timing.replace('index_2 ("10, 20")', 'index_2 ("10, 30")')
    with pytest.raises(LibertyError, match="cell_rise A->Y uses a second grid"):
        library_grids([small_library(text.replace(timing, timing + other))], "small_inv")


def test_shipped_grids_sky130():
    grids = shipped_grids(load_kit("sky130hd"), "tt", "sky130_fd_sc_hd__clkinv_8")
    assert sorted(grids) == [("A", "Y", kind) for kind in
                             ("cell_fall", "cell_rise", "fall_transition", "rise_transition")]
    transitions, loads = grids[("A", "Y", "cell_rise")]
    assert len(transitions) == 7 and len(loads) == 7
    assert transitions[0] == pytest.approx(0.01e-9)
    assert all(b > a for a, b in zip(loads, loads[1:]))
    assert 1e-16 < loads[0] < loads[-1] < 1e-11


def test_shipped_grids_asap7_merges_conditional_arcs():
    grids = shipped_grids(load_kit("asap7"), "TT", "AOI22xp5_ASAP7_75t_R")
    assert {key[0] for key in grids} == {"A1", "A2", "B1", "B2"}
    assert len(grids) == 16
    transitions, loads = grids[("B2", "Y", "fall_transition")]
    assert transitions[0] == pytest.approx(5e-12)
    assert 1e-17 < loads[0] < loads[-1] < 1e-12


def test_missing_cell():
    with pytest.raises(LibertyError, match="no cell nocell"):
        library_grids([small_library()], "nocell")


def test_cell_in_two_libraries():
    with pytest.raises(LibertyError, match="cell small_inv is also described"):
        library_cell([small_library(), small_library()], "small_inv", CASES / "liberty_cells.lef")


# cell facts

def test_small_cell():
    cell = library_cell([small_library()], "small_inv", CASES / "liberty_cells.lef")
    assert cell.area == pytest.approx(1.5)
    assert cell.footprint == "inv"
    assert [(pin.name, pin.pg_type, pin.voltage_name) for pin in cell.pg_pins] == [
        ("PWR", "primary_power", "PWR"), ("GND", "primary_ground", "GND")]
    assert [(pin.name, pin.direction, pin.function) for pin in cell.pins] == [("A", "input", None), ("Y", "output", "!A")]
    assert cell.pins[1].related_power_pin == "PWR" and cell.pins[1].related_ground_pin == "GND"


def test_lef_faults(tmp_path):
    lef = CASES / "liberty_cells.lef"
    with pytest.raises(LibertyError, match="liberty_cells.lef:7: macro small_nosize has no SIZE"):
        lef_area(lef, "small_nosize")
    with pytest.raises(LibertyError, match="no macro nocell"):
        lef_area(lef, "nocell")
    with pytest.raises(LibertyError, match="file not found"):
        lef_area(tmp_path / "absent.lef", "small_inv")
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO small_inv\n  SIZE 0.5 3 ;\nEND small_inv\n")
    with pytest.raises(LibertyError, match="garbled.lef:2: SIZE line not understood"):
        lef_area(garbled, "small_inv")


def test_shipped_cell_sky130_area_from_lef():
    cell = shipped_cell(load_kit("sky130hd"), "tt", "sky130_fd_sc_hd__a21oi_1", kit_lef("sky130hd"))
    assert cell.area == pytest.approx(1.84 * 2.72)
    assert cell.footprint == "sky130_fd_sc_hd__a21oi"
    assert {pin.name for pin in cell.pg_pins} == {"VPWR", "VGND", "VPB", "VNB"}
    pins = {pin.name: pin for pin in cell.pins}
    assert sorted(pins) == ["A1", "A2", "B1", "Y"]
    assert pins["Y"].direction == "output" and pins["Y"].function
    assert pins["A1"].related_power_pin == "VPWR"


def test_shipped_cell_asap7_area_from_lef():
    cell = shipped_cell(load_kit("asap7"), "TT", "INVx1_ASAP7_75t_R", kit_lef("asap7"))
    assert cell.area == pytest.approx(0.162 * 0.27)
    assert cell.footprint is None
    assert {pin.name: pin.direction for pin in cell.pins} == {"A": "input", "Y": "output"}


# writing

def synthetic_table(index_1, index_2, base, slope_1, slope_2):
    values = [[base + slope_1 * x + slope_2 * y for y in index_2] for x in index_1]
    return Table(tuple(index_1), tuple(index_2), tuple(map(tuple, values)))


def synthetic_timing(related_pin, sense, index_1, index_2, offset):
    # made-up linear delays and transitions, not taken from any library
    tables = {
        "cell_rise": synthetic_table(index_1, index_2, 20e-12 + offset, 0.3, 4e3),
        "cell_fall": synthetic_table(index_1, index_2, 15e-12 + offset, 0.25, 3e3),
        "rise_transition": synthetic_table(index_1, index_2, 10e-12, 0.5, 8e3),
        "fall_transition": synthetic_table(index_1, index_2, 8e-12, 0.4, 6e3),
    }
    return Timing(related_pin, sense, tables)


def synthetic_cells(power, ground, extra_pg=()):
    pg_pins = [PgPin(power, "primary_power", power), PgPin(ground, "primary_ground", ground)] + list(extra_pg)
    transitions = (10e-12, 40e-12, 160e-12)
    loads_small = (1e-15, 4e-15, 16e-15, 64e-15)
    loads_large = (2e-15, 8e-15, 32e-15)

    def input_pin(name, capacitance):
        return InputPin(name, capacitance, capacitance * 1.02, capacitance * 0.98, 160e-12, power, ground)

    inverter = CellView(
        "synthetic_inv", 1.25, pg_pins, [input_pin("A", 2e-15)],
        [OutputPin("Y", "!A", 64e-15, 400e-12, power, ground,
                   [synthetic_timing("A", "negative_unate", transitions, loads_small, 0.0)])],
        footprint="synthetic_inv")
    nand = CellView(
        "synthetic_nand2", 1.5, pg_pins, [input_pin("B", 2.2e-15), input_pin("A", 2.1e-15)],
        [OutputPin("Y", "!(A&B)", 32e-15, 400e-12, power, ground,
                   [synthetic_timing("B", "negative_unate", transitions, loads_large, 3e-12),
                    synthetic_timing("A", "negative_unate", transitions, loads_large, 2e-12)])])
    return [inverter, nand]


def test_write_round_trip(tmp_path):
    header = library_header(small_library())
    path = write_library(tmp_path / "small.lib", "small_tt", header, synthetic_cells("PWR", "GND"), "brisk-victim test")
    text = path.read_text()
    assert text.splitlines()[0] == "/* generated by brisk-victim: brisk-victim test */"

    library = read_library(path)
    assert library.name == "small_tt"
    assert library_header(library).attributes == header.attributes
    assert [group.name for group in library.children("cell")] == ["synthetic_inv", "synthetic_nand2"]
    templates = {group.name: group for group in library.children("lu_table_template")}
    assert sorted(templates) == ["delay_3x3", "delay_3x4"]
    assert templates["delay_3x4"].complex_values("index_2")[0][0] == ["1, 2, 3, 4"]

    # picoseconds and femtofarads, 7 significant digits
    cell = library.child("cell", "synthetic_inv")
    assert cell.attributes["area"] == "1.25"
    pin = cell.child("pin", "A")
    assert pin.attributes["capacitance"] == "2"
    assert pin.attributes["rise_capacitance"] == "2.04"
    output = cell.child("pin", "Y")
    assert output.attributes["max_capacitance"] == "64"
    assert output.attributes["max_transition"] == "400"
    table = output.children("timing")[0].child("cell_rise", "delay_3x4")
    assert table.complex_values("index_1")[0][0] == ["10, 40, 160"]
    assert table.complex_values("values")[0][0][0] == "27, 39, 87, 279"

    grids = library_grids([library], "synthetic_nand2")
    assert sorted({key[0] for key in grids}) == ["A", "B"]
    assert grids[("A", "Y", "cell_fall")][1] == pytest.approx((2e-15, 8e-15, 32e-15))


def test_write_is_sorted_and_deterministic(tmp_path):
    header = library_header(small_library())
    cells = synthetic_cells("PWR", "GND")
    first = write_library(tmp_path / "a.lib", "small_tt", header, cells, "x").read_text()
    second = write_library(tmp_path / "b.lib", "small_tt", header, cells[::-1], "x").read_text()
    assert first == second
    nand = first[first.index('cell ("synthetic_nand2")'):]
    assert nand.index('pin ("A")') < nand.index('pin ("B")')
    assert nand.index('related_pin : "A"') < nand.index('related_pin : "B"')


def test_number_format(tmp_path):
    header = library_header(small_library())
    cells = synthetic_cells("PWR", "GND")
    cells[0].inputs[0].capacitance = 1.23456789e-15
    cells[0].area = -0.0
    text = write_library(tmp_path / "a.lib", "small_tt", header, cells, "x").read_text()
    assert "capacitance : 1.234568;" in text
    assert "area : 0;" in text


def mutate(cells, change):
    change(cells)
    return cells


@pytest.mark.parametrize("change, reason", [
    (lambda cells: setattr(cells[0].outputs[0].timings[0].tables["cell_rise"], "values", ((1e-12,) * 4,) * 2),
     "values are (2, 4), axes are (3, 4)"),
    (lambda cells: setattr(cells[0].outputs[0].timings[0].tables["cell_rise"], "index_1", (10e-12, 5e-12, 20e-12)),
     "index_1 is not strictly increasing"),
    (lambda cells: cells[0].outputs[0].timings[0].tables.pop("fall_transition"), "needs exactly"),
    (lambda cells: setattr(cells[0].outputs[0].timings[0], "related_pin", "Z"), "arc from Z, which is not an input"),
    (lambda cells: setattr(cells[0].outputs[0].timings[0], "sense", "unate"), "timing_sense 'unate'"),
    (lambda cells: setattr(cells[0].inputs[0], "related_power_pin", "VDD"), "names VDD, which is not a pg_pin"),
    (lambda cells: setattr(cells[0].pg_pins[0], "voltage_name", "VDDX"), "VDDX is not in voltage_map"),
    (lambda cells: setattr(cells[1], "name", "synthetic_inv"), "cell names repeat"),
    (lambda cells: setattr(cells[0].inputs[0], "capacitance", float("nan")), "cannot write nan"),
    (lambda cells: cells[1].outputs[0].timings.append(cells[1].outputs[0].timings[0]),
     "pin Y has two negative_unate groups from B"),
])
def test_write_faults(tmp_path, change, reason):
    header = library_header(small_library())
    cells = mutate(synthetic_cells("PWR", "GND"), change)
    with pytest.raises(ValueError, match=re.escape(reason)):
        write_library(tmp_path / "a.lib", "small_tt", header, cells, "x")


def two_sense_cell(power, ground, extra_pg=()):
    # a select pin drives the output both ways, as S does on sky130_fd_sc_hd__mux2_2
    transitions = (10e-12, 40e-12, 160e-12)
    loads = (1e-15, 4e-15, 16e-15)
    pg_pins = [PgPin(power, "primary_power", power), PgPin(ground, "primary_ground", ground)] + list(extra_pg)
    inputs = [InputPin(name, 2e-15, 2.04e-15, 1.96e-15, 160e-12, power, ground) for name in ("A0", "A1", "S")]
    timings = [synthetic_timing("S", "positive_unate", transitions, loads, 7e-12),
               synthetic_timing("A1", "positive_unate", transitions, loads, 1e-12),
               synthetic_timing("S", "negative_unate", transitions, loads, 0.0),
               synthetic_timing("A0", "positive_unate", transitions, loads, 1e-12)]
    output = OutputPin("X", "(A0&!S) | (A1&S)", 16e-15, 400e-12, power, ground, timings)
    return CellView("synthetic_mux2", 2.5, pg_pins, inputs, [output])


def test_two_sense_group_written_and_read(tmp_path):
    header = library_header(small_library())
    cell = two_sense_cell("PWR", "GND")
    path = write_library(tmp_path / "mux.lib", "small_tt", header, [cell], "x")
    again = write_library(tmp_path / "again.lib", "small_tt", header,
                          [replace(cell, outputs=[replace(cell.outputs[0], timings=cell.outputs[0].timings[::-1])])],
                          "x")
    assert path.read_text() == again.read_text()

    timings = read_library(path).child("cell", "synthetic_mux2").child("pin", "X").children("timing")
    found = [(timing.attributes["related_pin"], timing.attributes["timing_sense"]) for timing in timings]
    assert found == [("A0", "positive_unate"), ("A1", "positive_unate"), ("S", "negative_unate"),
                     ("S", "positive_unate")]

    # the two select groups part by their 7 ps offset
    first = {timing.attributes["timing_sense"]: timing.child("cell_rise", "delay_3x3").complex_values("values")
             for timing in timings if timing.attributes["related_pin"] == "S"}
    assert first["negative_unate"][0][0][0] == "27, 39, 87"
    assert first["positive_unate"][0][0][0] == "34, 46, 94"


def test_repeated_pin_and_sense_refused(tmp_path):
    header = library_header(small_library())
    cell = two_sense_cell("PWR", "GND")
    timings = cell.outputs[0].timings
    timings[2] = replace(timings[2], sense="positive_unate")
    with pytest.raises(ValueError, match="cell synthetic_mux2: pin X has two positive_unate groups from S"):
        write_library(tmp_path / "mux.lib", "small_tt", header, [cell], "x")


def test_write_rejects_bad_name_and_command(tmp_path):
    header = library_header(small_library())
    cells = synthetic_cells("PWR", "GND")
    with pytest.raises(ValueError, match="not an identifier"):
        write_library(tmp_path / "a.lib", "small tt", header, cells, "x")
    with pytest.raises(ValueError, match="cannot go into a comment"):
        write_library(tmp_path / "a.lib", "small_tt", header, cells, "x */ y")


# interpolation

def test_interpolate_worked_by_hand():
    index_1 = (1.0, 2.0, 4.0)
    index_2 = (10.0, 20.0)
    values = ((1.0, 3.0), (2.0, 7.0), (6.0, 5.0))
    # grid points
    assert interpolate(index_1, index_2, values, 2.0, 10.0) == pytest.approx(2.0)
    assert interpolate(index_1, index_2, values, 4.0, 20.0) == pytest.approx(5.0)
    # last interval, u = 0.75, v = 0.2: 0.2*2 + 0.6*6 + 0.05*7 + 0.15*5
    assert interpolate(index_1, index_2, values, 3.5, 12.0) == pytest.approx(5.1)
    # above both axes from the last intervals, u = v = 1.5: 0.25*2 - 0.75*6 - 0.75*7 + 2.25*5
    assert interpolate(index_1, index_2, values, 5.0, 25.0) == pytest.approx(2.0)
    # below both axes from the first intervals, u = -1, v = -0.5: 3*1 - 1.5*2 - 1*3 + 0.5*7
    assert interpolate(index_1, index_2, values, 0.0, 5.0) == pytest.approx(0.5)
    # first interval, u = 0.5, v = 0.5
    assert interpolate(index_1, index_2, values, 1.5, 15.0) == pytest.approx(3.25)
    both = interpolate(index_1, index_2, values, np.array([3.5, 0.0]), np.array([12.0, 5.0]))
    assert both == pytest.approx([5.1, 0.5])


def test_interpolate_faults():
    with pytest.raises(ValueError, match="values are"):
        interpolate((1.0, 2.0), (1.0, 2.0), ((1.0, 2.0),), 1.5, 1.5)
    with pytest.raises(ValueError, match="two points"):
        interpolate((1.0,), (1.0, 2.0), ((1.0, 2.0),), 1.5, 1.5)


def test_reread_after_rewrite(tmp_path):
    path = tmp_path / "a.lib"
    path.write_text(small_text())
    assert read_library(path).name == "small_tt"
    path.write_text(small_text().replace("library (small_tt)", "library (small_ff)") + "\n")
    assert read_library(path).name == "small_ff"


# refinement

def constant_bound(size):
    return lambda value: np.full(np.shape(value), size)


def midpoint_errors(index_1, index_2, function):
    """Largest miss at the edge midpoints and at the cell centres."""
    index_1 = np.asarray(index_1)
    index_2 = np.asarray(index_2)
    grid = function(*np.meshgrid(index_1, index_2, indexing="ij"))
    middle_1 = (index_1[:-1] + index_1[1:]) / 2
    middle_2 = (index_2[:-1] + index_2[1:]) / 2

    def miss(x, y):
        xx, yy = np.meshgrid(x, y, indexing="ij")
        return np.abs(interpolate(index_1, index_2, grid, xx, yy) - function(xx, yy)).max()

    return max(miss(middle_1, index_2), miss(index_1, middle_2)), miss(middle_1, middle_2)


def test_refine_one_axis():
    function = lambda x, y: x ** 2 + y
    index_1, index_2, converged = refine((0.0, 1.0), (0.0, 1.0), function, constant_bound(0.01), margin=0.5)
    assert converged
    # x squared misses by h^2/4 at a midpoint, so h = 1/8 is the first spacing within 0.005
    assert index_1 == pytest.approx(tuple(np.linspace(0, 1, 9)))
    assert index_2 == (0.0, 1.0)
    assert midpoint_errors(index_1, index_2, function)[0] <= 0.005


def test_refine_both_axes():
    function = lambda x, y: x ** 2 + 2 * y ** 2
    index_1, index_2, converged = refine((0.0, 1.0), (0.0, 1.0), function, constant_bound(0.01), margin=0.5)
    assert converged
    # the edges alone stop at 9 by 17 points, where the centres miss by 0.0059; the x axis, which misses more
    # there, is split once more
    assert len(index_1) == 17
    assert len(index_2) == 17
    edges, centres = midpoint_errors(index_1, index_2, function)
    assert edges <= 0.005
    assert centres <= 0.005


@pytest.mark.parametrize("height, expected", [(0.00499, (0.0, 1.0)), (0.00501, (0.0, 0.5, 1.0))])
def test_refine_checks_cell_centres(height, expected):
    # zero on every grid line and edge midpoint of the unit cell, so only its centre shows the bump
    function = lambda x, y: height * np.sin(np.pi * x) * np.sin(np.pi * y)
    index_1, index_2, converged = refine((0.0, 1.0), (0.0, 1.0), function, constant_bound(0.01), margin=0.5)
    assert converged
    assert (index_1, index_2) == (expected, expected)
    assert midpoint_errors(index_1, index_2, function)[1] <= 0.005


def test_refine_splits_the_axis_that_misses_more():
    for function, axis in ((lambda x, y: 0.012 * x ** 2 + 0.009 * y ** 2, 0),
                           (lambda x, y: 0.009 * x ** 2 + 0.012 * y ** 2, 1)):
        # each edge misses within 0.005, the centre by 0.00525
        index_1, index_2, converged = refine((0.0, 1.0), (0.0, 1.0), function, constant_bound(0.01), margin=0.5)
        assert converged
        split, kept = (index_1, index_2) if axis == 0 else (index_2, index_1)
        assert split == (0.0, 0.5, 1.0) and kept == (0.0, 1.0)


def test_refine_just_past_the_margin():
    # a*x^2 on [0, 1] misses by a/4 at the midpoint, against a limit of 0.5 * 1
    at_limit = refine((0.0, 1.0), (0.0, 1.0), lambda x, y: 2.0 * x ** 2 + y, constant_bound(1.0), margin=0.5)
    assert at_limit == ((0.0, 1.0), (0.0, 1.0), True)
    past = refine((0.0, 1.0), (0.0, 1.0), lambda x, y: 2.02 * x ** 2 + y, constant_bound(1.0), margin=0.5)
    assert past == ((0.0, 0.5, 1.0), (0.0, 1.0), True)


def test_refine_stops_at_the_point_limit():
    index_1, index_2, converged = refine((0.0, 1.0), (0.0, 1.0), lambda x, y: x ** 2 + y, constant_bound(0.01),
                                         max_points=4)
    assert not converged
    assert index_1 == (0.0, 0.5, 1.0)
    assert index_2 == (0.0, 1.0)


def test_refine_faults():
    with pytest.raises(ValueError, match="not finite"):
        refine((0.0, 1.0), (0.0, 1.0), lambda x, y: np.where(x > 0.4, np.nan, x) + y, constant_bound(0.01))
    with pytest.raises(ValueError, match="strictly increasing"):
        refine((0.0, 0.0), (0.0, 1.0), lambda x, y: x + y, constant_bound(0.01))


def test_delay_bound_picks_the_larger_limit():
    assert delay_bound(1e-10) == pytest.approx(5e-12)
    assert delay_bound(-1e-10) == pytest.approx(5e-12)
    assert delay_bound(1e-11) == pytest.approx(2e-12)
    assert delay_bound(np.array([1e-11, 1e-10])) == pytest.approx([2e-12, 5e-12])


def test_refine_delay_like_model():
    # synthetic delay, roughly 20 ps + 4 kohm * C with a square-root slew term
    model = lambda slew, load: 20e-12 + 4e3 * load + 0.2 * np.sqrt(slew * 100e-12)
    index_1, index_2, converged = refine((5e-12, 1.5e-9), (0.5e-15, 100e-15), model, margin=0.5)
    assert converged
    assert index_2 == (0.5e-15, 100e-15)
    assert len(index_1) > 2
    grid = model(*np.meshgrid(index_1, index_2, indexing="ij"))
    middle = (np.asarray(index_1[:-1]) + np.asarray(index_1[1:])) / 2
    for load in index_2:
        error = np.abs(interpolate(index_1, index_2, grid, middle, load) - model(middle, load))
        assert np.all(error <= 0.5 * delay_bound(model(middle, load)))


# OpenSTA and Yosys

KIT_SUPPLIES = {
    "sky130hd": ("tt", "VPWR", "VGND", [PgPin("VPB", "nwell", "VPB"), PgPin("VNB", "pwell", "VNB")]),
    "asap7": ("TT", "VDD", "VSS", []),
}


def written_library(tmp_path, kit_name):
    corner, power, ground, extra = KIT_SUPPLIES[kit_name]
    header = shipped_header(load_kit(kit_name), corner)
    cells = synthetic_cells(power, ground, extra)
    return write_library(tmp_path / f"{kit_name}_{corner}.lib", f"{kit_name}_{corner}", header, cells,
                         "pytest tests/test_liberty.py")


def run_sta(path):
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "LIBERTY": str(path)}, timeout=120)
    return result, (result.stdout + result.stderr).splitlines()


def problems(lines):
    return [line for line in lines if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]


@pytest.mark.tools
@pytest.mark.parametrize("kit_name", sorted(KIT_SUPPLIES))
def test_sta_reads_written_library_cleanly(tmp_path, kit_name):
    path = written_library(tmp_path, kit_name)
    result, lines = run_sta(path)
    assert problems(lines) == []
    assert result.returncode == 0
    assert lines == [f"read_liberty: {path} library {path.stem} cells 2"]


@pytest.mark.tools
def test_sta_reads_two_sense_groups(tmp_path):
    corner, power, ground, extra = KIT_SUPPLIES["sky130hd"]
    header = shipped_header(load_kit("sky130hd"), corner)
    path = write_library(tmp_path / "sky130hd_mux.lib", "sky130hd_mux", header, [two_sense_cell(power, ground, extra)],
                         "pytest tests/test_liberty.py")
    result, lines = run_sta(path)
    assert problems(lines) == []
    assert result.returncode == 0
    assert lines == [f"read_liberty: {path} library sky130hd_mux cells 1"]


@pytest.mark.tools
def test_sta_reports_a_broken_library(tmp_path):
    path = written_library(tmp_path, "sky130hd")
    text = path.read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace('cell_rise ("delay_3x4")', 'cell_rise ("delay_9x9")', 1))
    _, lines = run_sta(broken)
    assert any(line.startswith("Warning") and "delay_9x9" in line for line in lines)
    broken.write_text(text.rsplit("}", 1)[0] + "}}\n")
    result, lines = run_sta(broken)
    assert any(line.startswith("Error") for line in lines)
    assert result.returncode != 0


@pytest.mark.tools
def test_sta_script_needs_a_file(tmp_path):
    result, lines = run_sta(tmp_path / "absent.lib")
    assert result.returncode != 0
    assert lines == [f"Error: read_liberty.tcl: {tmp_path / 'absent.lib'} is not readable"]
    environment = {key: value for key, value in os.environ.items() if key != "LIBERTY"}
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                            env=environment, timeout=120)
    assert result.returncode != 0
    assert "set LIBERTY" in result.stdout


@pytest.mark.tools
@pytest.mark.parametrize("kit_name", sorted(KIT_SUPPLIES))
def test_yosys_reads_written_library(tmp_path, kit_name):
    path = written_library(tmp_path, kit_name)
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert problems((result.stdout + result.stderr).splitlines()) == []


@pytest.mark.tools
def test_yosys_reports_a_broken_library(tmp_path):
    path = written_library(tmp_path, "asap7")
    path.write_text(path.read_text().replace('pin ("A") {', 'pin ("A") {{', 1))
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert problems((result.stdout + result.stderr).splitlines())
