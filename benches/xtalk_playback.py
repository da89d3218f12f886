#!/usr/bin/env python3
import argparse
import csv
import functools
import importlib.util
import math
import os
import re
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
CLIFF = BENCHES.parent / "src" / "brisk_victim" / "cliff.py"

POINT_COLUMNS = ("cell", "kind", "related_pin", "output", "sense", "side", "input_edge", "direction",
                 "victim_transition", "aggressor_transition", "net", "coupling_capacitance", "skew", "place")
TABLE_COLUMNS = ("kit", "corner", "cell", "kind", "related_pin", "output", "sense", "side", "input_edge",
                 "output_edge", "quiet_level", "direction", "victim_transition", "aggressor_transition", "net",
                 "net_capacitance", "net_resistance", "coupling_split", "receiver_cell", "receiver_pin",
                 "receiver_node", "slew_lower", "slew_upper", "coupling_capacitance", "skew", "quiet_delay", "branch",
                 "cliff_low", "cliff_high", "window_early", "window_late", "nose_coupling", "nose_skew",
                 "functional_glitch", "value")
KINDS = ("delta_delay", "glitch_peak")
TABLE_KINDS = KINDS + ("glitch_width",)
AXES = {
    "delta_delay": ("coupling_capacitance", "skew"),
    "glitch_peak": ("coupling_capacitance", "aggressor_transition"),
    "glitch_width": ("coupling_capacitance", "aggressor_transition"),
}

# key columns a point names, as text and as numbers
POINT_KEYS = {
    "delta_delay": (("cell", "kind", "related_pin", "output", "sense", "side", "input_edge", "direction", "net"),
                    ("victim_transition", "aggressor_transition")),
    "glitch_peak": (("cell", "kind", "output", "side", "net"), ()),
}
EMPTY_IN_GLITCH = ("related_pin", "sense", "input_edge", "direction", "victim_transition", "skew")
NUMBER_COLUMNS = ("victim_transition", "aggressor_transition", "slew_lower", "slew_upper", "coupling_capacitance",
                  "skew", "quiet_delay", "cliff_low", "cliff_high", "window_early", "window_late", "nose_coupling",
                  "nose_skew", "functional_glitch", "value")
LIST_COLUMNS = ("net_capacitance", "net_resistance", "coupling_split")
BEFORE, AFTER, BOTH = "before", "after", "both"
BRANCHES = (BEFORE, AFTER)
CLIFF_COLUMNS = ("cliff_low", "cliff_high")
# columns that hold one value per coupling row of a table
ROW_COLUMNS = ("branch",) + CLIFF_COLUMNS + ("quiet_delay",)
# columns that hold one value per table
WINDOW_COLUMNS = ("window_early", "window_late")
NOSE_COLUMNS = ("nose_coupling", "nose_skew")
TABLE_ONLY = WINDOW_COLUMNS + NOSE_COLUMNS + ("functional_glitch",)
TABLE_NEEDS = {
    "delta_delay": ("related_pin", "output", "sense", "side", "input_edge", "output_edge", "direction",
                    "victim_transition", "skew", "quiet_delay") + WINDOW_COLUMNS,
    "glitch_peak": ("output", "side", "quiet_level"),
    "glitch_width": ("output", "side", "quiet_level"),
}
COMMON_NEEDS = ("aggressor_transition", "net", "net_capacitance", "net_resistance", "coupling_split", "receiver_cell",
                "receiver_pin", "receiver_node", "slew_lower", "slew_upper", "coupling_capacitance", "value")

SUPPLIES = {"sky130hd": {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")

TOLERANCE = 1e-9
SPLIT_TOLERANCE = 1e-6
DELTA_SHARE = 0.05
DELTA_FLOOR = 2e-12
PEAK_BOUND_MV = 30.0
QUIET_SHARE = 0.10
SETTLE_SHARE = 0.02
LEAD_SHARE = 0.1
STEPS_PER_RAMP = 40
MAX_STEPS = 20000
TAIL_RAMPS = 3
NET_CONSTANTS = 10
TAIL_TIME = 1e-9
JOBS = 4
LOG_LINES = 20

# crash guard only: a run that reaches it fails the bench
WALL_LIMIT = 900

# a table left out by a pending row whose reason starts so is still played back, from the file of left-out tables
# beside the written ones, and its worst goes to LEFT_OUT in the bench's folder and never into the spec figures
PLAYBACK_MISS = "misses at playback"
LEFT_OUT = "left-out.csv"
LEFT_OUT_COLUMNS = ("key", "kind", "points", "worst_ratio")

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\w+)", re.IGNORECASE)


class PlaybackError(Exception):
    pass


class Unsettled(PlaybackError):
    pass


@dataclass
class Point:
    line: int
    row: dict
    kind: str
    place: str
    coupling: float
    second: float
    transitions: dict
    side: dict

    def label(self):
        row = self.row
        side = " ".join(f"{pin}:{value}" for pin, value in self.side.items()) or "-"
        if self.kind == "delta_delay":
            return (f"{row['related_pin']}->{row['output']} {row['input_edge']} {row['direction']} side {side} "
                    f"net {row['net']} victim {row['victim_transition']} s aggressor {row['aggressor_transition']} s "
                    f"coupling {row['coupling_capacitance']} F skew {row['skew']} s")
        return (f"{row['output']} side {side} net {row['net']} coupling {row['coupling_capacitance']} F "
                f"aggressor {row['aggressor_transition']} s")


# on a table with a cliff, second holds the skews before it from each row's low end and after_second those after it
# from each row's high end, as cliff.reading takes them
@dataclass
class Table:
    rows: list
    first: list
    second: list
    values: list
    after: list = None
    after_second: list = None
    lows: list = None
    highs: list = None
    window: tuple = None
    functional: float = None
    quiet_delays: list = None


@dataclass
class Job:
    index: int
    point: Point
    table: float
    circuit: dict
    quiet_delay: float = 0.0
    left_out: str = ""
    reading: object = None


@dataclass
class Outcome:
    job: Job
    simulated: float = None
    error: str = ""
    run_side: str = ""

    def table_side(self):
        reading = self.job.reading
        side = reading.side if reading is not None else ""
        if side and self.run_side not in BRANCHES:
            raise PlaybackError(f"{self.job.point.kind} at line {self.job.point.line} reads a table with a cliff but "
                                f"its run shows no side")
        return side

    @property
    def table(self):
        """The table value the point is judged against: inside the cliff's last halving, the side its run shows."""
        if self.table_side() == BOTH:
            return self.job.reading.before if self.run_side == BEFORE else self.job.reading.after
        return self.job.table

    @property
    def side_miss(self):
        side = self.table_side()
        return side in BRANCHES and self.run_side != side


def same(first, second):
    return first == second or abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlaybackError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlaybackError(f"{where}: {text!r} is not finite")
    return value


def parse_list(text, where):
    words = text.split()
    if not words:
        raise PlaybackError(f"{where}: no values")
    return [parse_number(word, where) for word in words]


def parse_side(text, where):
    if text == "-":
        return {}
    side = {}
    for word in text.split():
        pin, equals, value = word.partition("=")
        if not pin or not equals or value not in ("0", "1"):
            raise PlaybackError(f"{where}: side {text!r} is not PIN=0 or PIN=1 words")
        if pin in side:
            raise PlaybackError(f"{where}: side {text!r} names {pin} twice")
        side[pin] = int(value)
    if not side:
        raise PlaybackError(f"{where}: side is empty")
    return side


def spice(value):
    return format(value, ".9g")


# files

def read_rows(path, columns, what):
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"{path}: {what} not found")
    numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise PlaybackError(f"{path}: {what} is empty")
    records = list(csv.reader(line for _, line in numbered))
    if len(records) != len(numbered):
        raise PlaybackError(f"{path}: {what} holds a field across lines")
    header = [name.strip() for name in records[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlaybackError(f"{path}: {what} lacks column {', '.join(missing)}")
    unknown = [name for name in header if name not in columns]
    if unknown:
        raise PlaybackError(f"{path}: {what} has unknown column {', '.join(unknown)}")
    if len(set(header)) != len(header):
        raise PlaybackError(f"{path}: {what} repeats a column")
    rows = []
    for (number, _), record in zip(numbered[1:], records[1:]):
        if len(record) != len(header):
            raise PlaybackError(f"{path}:{number}: {len(record)} fields where the header has {len(header)}")
        rows.append((number, {name: value.strip() for name, value in zip(header, record)}))
    return rows


def read_subckts(path):
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"{path}: cell netlist not found")
    lines = path.read_text().splitlines()
    subckts = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise PlaybackError(f"{path}:{number}: .subckt without a name")
        tokens = words[2:]
        for follow in lines[number:]:
            if not follow.lstrip().startswith("+"):
                break
            tokens += follow.lstrip()[1:].split()
        if "params:" in (token.lower() for token in tokens):
            tokens = tokens[:[token.lower() for token in tokens].index("params:")]
        ports = tuple(token for token in tokens if "=" not in token)
        if not ports:
            raise PlaybackError(f"{path}:{number}: .subckt {words[1]} has no ports")
        if words[1] in subckts:
            raise PlaybackError(f"{path}:{number}: .subckt {words[1]} is defined twice")
        subckts[words[1]] = ports
    if not subckts:
        raise PlaybackError(f"{path}: no .subckt")
    return subckts


def read_pending(path):
    """Reasons by key."""
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"{path}: pending list not found")
    reasons = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and not words[0].startswith("#"):
            reasons[words[0]] = words[1].strip() if len(words) > 1 else ""
    return reasons


def read_points(path, cell):
    points = []
    for line, row in read_rows(path, POINT_COLUMNS, "point list"):
        if row["cell"] != cell:
            continue
        where = f"{path}:{line}"
        kind = row["kind"]
        if kind not in KINDS:
            raise PlaybackError(f"{where}: kind {kind!r} is not played back (delta_delay or glitch_peak)")
        if kind == "delta_delay":
            empty = [name for name in POINT_COLUMNS if not row[name]]
            if empty:
                raise PlaybackError(f"{where}: delta_delay point leaves {', '.join(empty)} empty")
            if row["input_edge"] not in ("rise", "fall"):
                raise PlaybackError(f"{where}: input_edge {row['input_edge']!r} is not rise or fall")
            if row["direction"] not in ("opposite", "same"):
                raise PlaybackError(f"{where}: direction {row['direction']!r} is not opposite or same")
            transitions = {name: parse_number(row[name], f"{where}: {name}")
                           for name in ("victim_transition", "aggressor_transition")}
            second = parse_number(row["skew"], f"{where}: skew")
        else:
            filled = [name for name in EMPTY_IN_GLITCH if row[name]]
            if filled:
                raise PlaybackError(f"{where}: glitch_peak point fills {', '.join(filled)}")
            empty = [name for name in POINT_COLUMNS if name not in EMPTY_IN_GLITCH and not row[name]]
            if empty:
                raise PlaybackError(f"{where}: glitch_peak point leaves {', '.join(empty)} empty")
            transitions = {}
            second = parse_number(row["aggressor_transition"], f"{where}: aggressor_transition")
        side = parse_side(row["side"], f"{where}: side")
        coupling = parse_number(row["coupling_capacitance"], f"{where}: coupling_capacitance")
        points.append(Point(line, row, kind, row["place"], coupling, second, transitions, side))
    return points


def read_table_rows(path, kit, corner, cell):
    rows = []
    for line, row in read_rows(path, TABLE_COLUMNS, "crosstalk table"):
        where = f"{path}:{line}"
        for name, wanted in (("kit", kit), ("corner", corner), ("cell", cell)):
            if row[name] != wanted:
                raise PlaybackError(f"{where}: {name} {row[name]!r} in the table of {kit}/{corner}/{cell}")
        kind = row["kind"]
        if kind not in TABLE_KINDS:
            raise PlaybackError(f"{where}: kind {kind!r} is unknown")
        empty = [name for name in TABLE_NEEDS[kind] + COMMON_NEEDS if not row[name]]
        if empty:
            raise PlaybackError(f"{where}: {kind} row leaves {', '.join(empty)} empty")
        parsed = {"line": line, "text": row}
        for name in NUMBER_COLUMNS:
            if row[name]:
                parsed[name] = parse_number(row[name], f"{where}: {name}")
        for name in LIST_COLUMNS:
            parsed[name] = parse_list(row[name], f"{where}: {name}")
        check_cliff(row, parsed, where)
        if not row["receiver_node"].isdigit() or int(row["receiver_node"]) < 1:
            raise PlaybackError(f"{where}: receiver_node {row['receiver_node']!r} is not a node from 1")
        parsed["receiver_node"] = int(row["receiver_node"])
        if kind == "delta_delay":
            if row["output_edge"] not in ("rise", "fall"):
                raise PlaybackError(f"{where}: output_edge {row['output_edge']!r} is not rise or fall")
        elif row["quiet_level"] not in ("0", "1"):
            raise PlaybackError(f"{where}: quiet_level {row['quiet_level']!r} is not 0 or 1")
        rows.append(parsed)
    return rows


def check_cliff(row, parsed, where):
    branch = row["branch"]
    if branch not in ("",) + BRANCHES:
        raise PlaybackError(f"{where}: branch {branch!r} is not empty, before or after")
    if row["kind"] != "delta_delay":
        filled = [name for name in ROW_COLUMNS[:-1] + TABLE_ONLY if row[name]]
        if filled:
            raise PlaybackError(f"{where}: {row['kind']} row fills {', '.join(filled)}, which only a delta_delay "
                                f"table has")
        return

    # bracket and the side's own skew
    low, high = (row[name] for name in CLIFF_COLUMNS)
    if not branch and (low or high):
        raise PlaybackError(f"{where}: cliff bracket {low or '-'} to {high or '-'} on a row without a branch")
    if branch and not (low and high):
        raise PlaybackError(f"{where}: cliff bracket {low or '-'} to {high or '-'} of a {branch} row has an end empty")
    if branch and parsed["cliff_low"] > parsed["cliff_high"]:
        raise PlaybackError(f"{where}: cliff_low {low} is above cliff_high {high}")
    if branch == BEFORE and parsed["skew"] > 0.0:
        raise PlaybackError(f"{where}: skew {row['skew']} of a before row lies after the cliff's low end, from "
                            f"which it is taken")
    if branch == AFTER and parsed["skew"] < 0.0:
        raise PlaybackError(f"{where}: skew {row['skew']} of an after row lies before the cliff's high end, from "
                            f"which it is taken")

    # window and nose
    if parsed["window_early"] > parsed["window_late"]:
        raise PlaybackError(f"{where}: window_early {row['window_early']} is after window_late {row['window_late']}")
    nose = [row[name] for name in NOSE_COLUMNS]
    if any(nose) and not all(nose):
        raise PlaybackError(f"{where}: nose at coupling {nose[0] or '-'} and skew {nose[1] or '-'} has one of the "
                            f"two empty")
    if any(nose) and not branch:
        raise PlaybackError(f"{where}: nose on a row without a branch, though only a table with a cliff has one")


# tables

# the characterisation writes this same text from its table rows, so numbers keep the point file's spelling
def table_key(row, kit, corner):
    side = row["side"].replace(" ", ",")
    head = f"xtalk:{kit}/{corner}/{row['cell']}/{row['kind']}"
    if row["kind"] == "delta_delay":
        return (f"{head}/{row['related_pin']}/{row['output']}/{row['sense']}/{side}/{row['input_edge']}/"
                f"{row['direction']}/{row['victim_transition']}/{row['aggressor_transition']}/{row['net']}")
    return f"{head}/{row['output']}/{side}/{row['net']}"


def find_table(point, rows, where):
    texts, numbers = POINT_KEYS[point.kind]
    found = [row for row in rows
             if all(row["text"][name] == point.row[name] for name in texts)
             and all(same(row[name], point.transitions[name]) for name in numbers)]
    if not found:
        return None
    names = AXES[point.kind]
    for name in TABLE_COLUMNS:
        if name in names + ("value",) + ROW_COLUMNS:
            continue
        for row in found[1:]:
            if name in NUMBER_COLUMNS and row["text"][name] and found[0]["text"][name]:
                agree = same(row[name], found[0][name])
            elif name in LIST_COLUMNS:
                agree = (len(row[name]) == len(found[0][name])
                         and all(same(a, b) for a, b in zip(row[name], found[0][name])))
            else:
                agree = row["text"][name] == found[0]["text"][name]
            if not agree:
                raise PlaybackError(f"{where}: rows {found[0]['line']} and {row['line']} of one table differ in {name}")

    # sides of a cliff, which share their coupling rows and brackets but not their skew axes
    sides = {}
    for row in found:
        sides.setdefault(row["text"]["branch"], []).append(row)
    head = found[0]["line"]
    if "" in sides and len(sides) > 1:
        raise PlaybackError(f"{where}: table at line {head} mixes rows with a branch and rows without one")
    if "" not in sides and len(sides) == 1:
        present = next(iter(sides))
        missing = next(branch for branch in BRANCHES if branch != present)
        raise PlaybackError(f"{where}: table at line {head} has the {present} side of a cliff and no {missing} side")
    first, second, values = full_grid(sides.get("", sides.get(BEFORE)), names, where)
    table = Table(found, first, second, values, quiet_delays=quiet_delays(found, first, names, where))
    if point.kind == "delta_delay":
        table.window = (found[0]["window_early"], found[0]["window_late"])
        table.functional = found[0].get("functional_glitch")
    if table.functional is not None and first[-1] >= table.functional:
        raise PlaybackError(f"{where}: table at line {head} has a coupling row at {first[-1]:.6g} F, though its "
                            f"functional glitch stands from {table.functional:.6g} F")
    if "" in sides:
        return table
    after_first, table.after_second, table.after = full_grid(sides[AFTER], names, where)
    if not same_axis(first, after_first):
        raise PlaybackError(f"{where}: the before and after sides of the table at line {head} differ in their "
                            f"coupling rows")
    table.lows, table.highs = brackets(found, first, names[0], where)
    return table


def quiet_delays(rows, first_axis, names, where):
    """The quiet victim's delay of each coupling row of a delta-delay table, from which its skew is taken; every row
    at one coupling, on either side of a cliff, carries the same one."""
    if names != AXES["delta_delay"]:
        return None
    found = {}
    for row in rows:
        index = axis_index(first_axis, row[names[0]])
        if index in found and not same(found[index][0], row["quiet_delay"]):
            raise PlaybackError(f"{where}: rows {found[index][1]} and {row['line']} at {names[0]} "
                                f"{row['text'][names[0]]} differ in quiet_delay")
        found.setdefault(index, (row["quiet_delay"], row["line"]))
    return [found[index][0] for index in range(len(first_axis))]


def quiet_delay_at(table, point):
    """The quiet delay at a point's coupling, linear between the table's coupling rows as the study's anchors are."""
    rule = cliff_rule()
    try:
        low, share = rule.locate(table.first, point.coupling, "coupling_capacitance")
    except rule.CliffError as error:
        raise PlaybackError(str(error)) from None
    high = min(low + 1, len(table.first) - 1)
    return table.quiet_delays[low] + share * (table.quiet_delays[high] - table.quiet_delays[low])


def full_grid(rows, names, where):
    first_name, second_name = names
    first_axis = axis_values(row[first_name] for row in rows)
    second_axis = axis_values(row[second_name] for row in rows)
    grid = {}
    for row in rows:
        cell = (axis_index(first_axis, row[first_name]), axis_index(second_axis, row[second_name]))
        if cell in grid:
            raise PlaybackError(f"{where}:{row['line']}: {first_name} {row['text'][first_name]} and "
                                f"{second_name} {row['text'][second_name]} appear twice in one table")
        grid[cell] = row["value"]
    if len(grid) != len(first_axis) * len(second_axis):
        raise PlaybackError(f"{where}: table at line {rows[0]['line']} is not a full grid: {len(grid)} rows for "
                            f"{len(first_axis)} by {len(second_axis)} axis values")
    values = [[grid[i, j] for j in range(len(second_axis))] for i in range(len(first_axis))]
    return first_axis, second_axis, values


def same_axis(first, second):
    return len(first) == len(second) and all(same(a, b) for a, b in zip(first, second))


def brackets(rows, first_axis, name, where):
    """The cliff's bracket of each coupling row as its low ends and its high ends; every row at one coupling, on
    either side, carries the same one."""
    found = {}
    for row in rows:
        index = axis_index(first_axis, row[name])
        bracket = (row["cliff_low"], row["cliff_high"])
        known, line = found.setdefault(index, (bracket, row["line"]))
        if not all(map(same, known, bracket)):
            raise PlaybackError(f"{where}: rows {line} and {row['line']} at {name} {row['text'][name]} differ in "
                                f"the cliff's bracket")
    return ([found[index][0][0] for index in range(len(first_axis))],
            [found[index][0][1] for index in range(len(first_axis))])


def axis_values(values):
    axis = []
    for value in sorted(values):
        if not axis or not same(axis[-1], value):
            axis.append(value)
    return axis


def axis_index(axis, value):
    return next(index for index, entry in enumerate(axis) if same(entry, value))


@functools.cache
def cliff_rule():
    """The one rule by which every reader takes a table, loaded from the tree the bench stands in by its path, so
    that the bench needs no installed package."""
    if not CLIFF.is_file():
        raise PlaybackError(f"{CLIFF}: the reading rule of crosstalk tables is not found")
    spec = importlib.util.spec_from_file_location("xtalk_cliff", CLIFF)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except (OSError, SyntaxError, ImportError) as error:
        raise PlaybackError(f"{CLIFF}: the reading rule does not load ({error})") from None
    return module


def table_value(table, point):
    """The reading of a table at a point, by the rule of every reader. The point's own columns name an axis it lies
    outside, so those are located first; a coupling in a functional-glitch region keeps that reason."""
    rule = cliff_rule()
    names = AXES[point.kind]
    try:
        rule.check_coupling(table, point.coupling)
        rule.locate(table.first, point.coupling, names[0])
        if table.after is None:
            rule.locate(table.second, point.second, names[1])
        return rule.reading(table, point.coupling, point.second)
    except rule.CliffError as error:
        raise PlaybackError(str(error)) from None


# circuit

def ramp_length(transition, row):
    lower, upper = row["slew_lower"], row["slew_upper"]
    if not 0.0 <= lower < upper <= 1.0:
        raise PlaybackError(f"row {row['line']}: slew thresholds {lower} and {upper} are not 0 <= lower < upper <= 1")
    if transition <= 0.0:
        raise PlaybackError(f"row {row['line']}: transition {transition} is not positive")
    return transition / (upper - lower)


def ramp(start, length, edge, vdd):
    begin, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return f"0 {spice(begin)} {spice(start)} {spice(begin)} {spice(start + length)} {spice(end)}"


def net_shape(row, where):
    capacitances, resistances, split = row["net_capacitance"], row["net_resistance"], row["coupling_split"]
    count = len(capacitances)
    if count < 2:
        raise PlaybackError(f"{where}: net of {count} node")
    if len(resistances) != count - 1 or len(split) != count:
        raise PlaybackError(f"{where}: {count} net capacitances need {count - 1} resistances and {count} coupling "
                            f"shares, not {len(resistances)} and {len(split)}")
    if any(value < 0.0 for value in capacitances + split) or any(value <= 0.0 for value in resistances):
        raise PlaybackError(f"{where}: negative net capacitance or coupling share, or a resistance not above zero")
    if abs(sum(split) - 1.0) > SPLIT_TOLERANCE:
        raise PlaybackError(f"{where}: coupling shares add up to {sum(split):.9g}, not 1")
    if not 1 <= row["receiver_node"] <= count - 1:
        raise PlaybackError(f"{where}: receiver_node {row['receiver_node']} is not one of nodes 1 to {count - 1}")
    return count


def net_constant(row, coupling):
    return sum(row["net_resistance"]) * (sum(row["net_capacitance"]) + coupling)


def net_text(prefix, row, coupling, coupled_to, cell, receiver_nodes):
    lines = []
    for k, capacitance in enumerate(row["net_capacitance"]):
        if capacitance > 0.0:
            lines.append(f"c_{prefix}{k} {prefix}{k} 0 {spice(capacitance)}")
    for k, resistance in enumerate(row["net_resistance"], 1):
        lines.append(f"r_{prefix}{k} {prefix}{k - 1} {prefix}{k} {spice(resistance)}")
    for k, share in enumerate(row["coupling_split"]):
        if share > 0.0 and coupling > 0.0:
            lines.append(f"c_{prefix}_coupling{k} {prefix}{k} {coupled_to} {spice(share * coupling)}")
    for k in range(1, len(row["net_capacitance"])):
        lines.append(f"x{prefix}_receiver{k} {receiver_nodes(f'{prefix}{k}', f'{prefix}_open{k}')} {cell}")
    return "\n".join(lines)


# the inputs of a cell are the pins its row names, so any other signal port is an output
def victim_nodes(ports, supplies, output, output_node, driven, side):
    """Ports of one victim copy: the measured output on output_node and every other output open on a node of the
    copy's own, so that the coupled and the quiet copy share only inputs and supplies."""
    nodes = []
    for port in ports:
        if port in supplies:
            nodes.append(supplies[port])
        elif port == output:
            nodes.append(output_node)
        elif port in driven:
            nodes.append(driven[port])
        elif port in side:
            nodes.append("vdd" if side[port] else "0")
        else:
            nodes.append(f"{output_node}_{port}")
    return " ".join(nodes)


def check_pins(ports, supplies, output, pins, where):
    if output not in ports or output in supplies:
        raise PlaybackError(f"{where}: output {output} is not a signal port of the cell")
    for pin in pins:
        if pin not in ports or pin in supplies or pin == output:
            raise PlaybackError(f"{where}: pin {pin} is not an input port of the cell")


def cell_inputs(rows, where):
    """The cell's inputs: every pin that its table rows name as a related pin or in a side state."""
    inputs = set()
    for row in rows:
        text = row["text"]
        if text.get("related_pin"):
            inputs.add(text["related_pin"])
        inputs.update(parse_side(text["side"], f"{where}:{row['line']}"))
    return inputs


def check_inputs(inputs, setting, where):
    # a row that leaves out an input would leave it open as if it were an output
    if inputs != setting["inputs"]:
        raise PlaybackError(f"{where}: the row names inputs {', '.join(sorted(inputs))}, where the cell's tables name "
                            f"{', '.join(sorted(setting['inputs']))}")


def check_receiver(pin, inputs, where):
    if pin not in inputs:
        raise PlaybackError(f"{where}: receiver pin {pin} is not one of the inputs the row names "
                            f"({', '.join(sorted(inputs))})")


def receivers(ports, supplies, inputs, output, pin):
    """Ports of a receiver copy: pin on the net node, the other inputs at ground, the measured output on the open
    node and every other output open beside it."""
    def nodes(node, open_node):
        words = []
        for port in ports:
            if port in supplies:
                words.append(supplies[port])
            elif port == pin:
                words.append(node)
            elif port in inputs:
                words.append("0")
            elif port == output:
                words.append(open_node)
            else:
                words.append(f"{open_node}_{port}")
        return " ".join(words)
    return nodes


def timing(lengths, end, constant, stretch):
    stop = (end + TAIL_RAMPS * max(lengths) + NET_CONSTANTS * constant + TAIL_TIME) * 2 ** stretch
    step = max(min(lengths) / STEPS_PER_RAMP, stop / MAX_STEPS)
    return step, stop


def placement(job):
    """Ramp lengths, the victim input's 50 % point and the aggressor's skew after it, the earlier ramp starting at
    the lead. The table's skew is taken from the quiet victim's 50 % point at the measured node, which lies the row's
    quiet delay after the victim input's."""
    point, row = job.point, job.circuit
    skew = point.second + job.quiet_delay
    victim_length = ramp_length(point.transitions["victim_transition"], row)
    aggressor_length = ramp_length(point.transitions["aggressor_transition"], row)
    lead = LEAD_SHARE * max(victim_length, aggressor_length)
    middle = lead + max(victim_length / 2, aggressor_length / 2 - skew)
    return victim_length, aggressor_length, middle, skew


def delta_deck(job, setting, stretch):
    point, row = job.point, job.circuit
    cell, ports, supplies, vdd = setting["cell"], setting["ports"], setting["supplies"], setting["vdd"]
    where = cell
    output, related = point.row["output"], point.row["related_pin"]
    check_pins(ports, supplies, output, [related, *point.side], where)
    if related in point.side:
        raise PlaybackError(f"{where}: related pin {related} is also held by the side state")
    inputs = {related, *point.side}
    check_pins(ports, supplies, output, [row["text"]["receiver_pin"]], where)
    check_receiver(row["text"]["receiver_pin"], inputs, where)
    check_inputs(inputs, setting, where)
    net_shape(row, f"table row at line {row['line']}")
    input_edge, output_edge = point.row["input_edge"], row["text"]["output_edge"]
    aggressor_edge = output_edge if point.row["direction"] == "same" else flip(output_edge)

    victim_length, aggressor_length, middle, skew = placement(job)
    victim_start = middle - victim_length / 2
    aggressor_start = middle + skew - aggressor_length / 2
    end = max(victim_start + victim_length, aggressor_start + aggressor_length)
    lengths = (victim_length, aggressor_length)
    step, stop = timing(lengths, end, net_constant(row, point.coupling), stretch)

    receiver = receivers(ports, supplies, inputs, output, row["text"]["receiver_pin"])
    node = row["receiver_node"]
    text = template("xtalk_coupled.sp").substitute(
        cell=cell, label=point.label(), header=setting["header"], netlist=setting["netlist"],
        temp=spice(setting["temp"]), vdd=spice(vdd),
        victim_ramp=ramp(victim_start, victim_length, input_edge, vdd),
        coupled_ports=victim_nodes(ports, supplies, output, "coupled0", {related: "input"}, point.side),
        coupled_net=net_text("coupled", row, point.coupling, "aggressor", cell, receiver),
        quiet_ports=victim_nodes(ports, supplies, output, "quiet0", {related: "input"}, point.side),
        quiet_net=net_text("quiet", row, point.coupling, "held", cell, receiver),
        aggressor_ramp=ramp(aggressor_start, aggressor_length, aggressor_edge, vdd),
        held=spice(0.0 if aggressor_edge == "rise" else vdd), step=spice(step), stop=spice(stop),
        coupled_node=f"coupled{node}", quiet_node=f"quiet{node}", half=spice(vdd / 2), output_edge=output_edge,
        settle_time=spice(stop - step))
    return text


def glitch_deck(job, setting, stretch):
    point, row = job.point, job.circuit
    cell, ports, supplies, vdd = setting["cell"], setting["ports"], setting["supplies"], setting["vdd"]
    where = cell
    output = point.row["output"]
    check_pins(ports, supplies, output, list(point.side), where)
    inputs = set(point.side)
    check_pins(ports, supplies, output, [row["text"]["receiver_pin"]], where)
    check_receiver(row["text"]["receiver_pin"], inputs, where)
    check_inputs(inputs, setting, where)
    net_shape(row, f"table row at line {row['line']}")
    rising = row["text"]["quiet_level"] == "0"

    aggressor_length = ramp_length(point.second, row)
    lead = LEAD_SHARE * aggressor_length
    step, stop = timing((aggressor_length,), lead + aggressor_length, net_constant(row, point.coupling), stretch)

    receiver = receivers(ports, supplies, inputs, output, row["text"]["receiver_pin"])
    text = template("xtalk_glitch.sp").substitute(
        cell=cell, label=point.label(), header=setting["header"], netlist=setting["netlist"],
        temp=spice(setting["temp"]), vdd=spice(vdd),
        victim_ports=victim_nodes(ports, supplies, output, "victim0", {}, point.side),
        victim_net=net_text("victim", row, point.coupling, "aggressor", cell, receiver),
        aggressor_ramp=ramp(lead, aggressor_length, "rise" if rising else "fall", vdd),
        step=spice(step), stop=spice(stop), victim_node=f"victim{row['receiver_node']}",
        quiet_time=spice(lead / 2), extreme="max" if rising else "min", settle_time=spice(stop - step))
    return text


DECKS = {"delta_delay": delta_deck, "glitch_peak": glitch_deck}


def flip(edge):
    return "fall" if edge == "rise" else "rise"


def template(name):
    path = BENCHES / name
    if not path.is_file():
        raise PlaybackError(f"{path}: deck template not found")
    return string.Template(path.read_text())


# simulation

def run_ngspice(folder, name, text, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                   errors="replace", stdin=subprocess.DEVNULL, timeout=WALL_LIMIT)
    except subprocess.TimeoutExpired:
        raise PlaybackError(f"{deck}: ngspice killed after {WALL_LIMIT} s") from None
    except OSError as error:
        raise PlaybackError(f"ngspice: {error}") from None
    log = completed.stdout + completed.stderr
    (folder / f"{name}.log").write_text(log)
    tail = "\n".join(log.splitlines()[-LOG_LINES:])
    if completed.returncode != 0:
        raise PlaybackError(f"{deck}: ngspice exit {completed.returncode}\n{tail}")
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    failed = [match.group(1) for line in errors if (match := MEASURE_ERROR.match(line))]
    if len(failed) != len(errors):
        raise PlaybackError(f"{deck}: ngspice error: {'; '.join(errors)}")
    values = {}
    for line in completed.stdout.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            name_found = match.group(1).lower()
            try:
                values[name_found] = float(match.group(2))
            except ValueError:
                raise PlaybackError(f"{deck}: measure line {line.strip()!r} is not parsed") from None
            if not math.isfinite(values[name_found]):
                raise PlaybackError(f"{deck}: measure {name_found} is {match.group(2)}")
    missing = [name for name in names if name not in values]
    if missing:
        raise Unsettled(f"{deck}: measure {', '.join(missing)} failed\n{tail}")
    return values


def settled(deck, node_value, rail, vdd, what):
    if abs(node_value - rail) > SETTLE_SHARE * vdd:
        raise Unsettled(f"{deck}: {what} ends at {node_value:.4g} V, not within {SETTLE_SHARE:.0%} of vdd of "
                        f"{rail:.4g} V")


def simulate_delta(job, setting, folder, stretch):
    text = delta_deck(job, setting, stretch)
    name = f"delta_stop{2 ** stretch}"
    values = run_ngspice(folder, name, text, ("coupled", "quiet", "coupled_end", "quiet_end"))
    rail = setting["vdd"] if job.circuit["text"]["output_edge"] == "rise" else 0.0
    settled(folder / f"{name}.sp", values["coupled_end"], rail, setting["vdd"], "coupled receiver pin")
    settled(folder / f"{name}.sp", values["quiet_end"], rail, setting["vdd"], "quiet receiver pin")
    _, _, middle, skew = placement(job)
    rule = cliff_rule()
    try:
        side = rule.run_side(values["coupled"], middle + skew)
    except rule.CliffError as error:
        raise PlaybackError(f"{folder / name}.sp: {error}") from None
    return values["coupled"] - values["quiet"], side


def simulate_glitch(job, setting, folder, stretch):
    text = glitch_deck(job, setting, stretch)
    name = f"glitch_stop{2 ** stretch}"
    values = run_ngspice(folder, name, text, ("level", "extreme", "peak", "ending"))
    vdd = setting["vdd"]
    quiet = int(job.circuit["text"]["quiet_level"]) * vdd
    if abs(values["level"] - quiet) > QUIET_SHARE * vdd:
        raise PlaybackError(f"{folder / name}.sp: measured node sits at {values['level']:.4g} V before the aggressor, "
                            f"but the table's quiet_level {job.circuit['text']['quiet_level']} means {quiet:.4g} V")
    settled(folder / f"{name}.sp", values["ending"], quiet, vdd, "receiver pin")
    return values["peak"], ""


def simulate(job, setting):
    folder = setting["folder"] / f"point_{job.index:03d}_{job.point.kind}"
    run = simulate_delta if job.point.kind == "delta_delay" else simulate_glitch
    try:
        try:
            simulated, side = run(job, setting, folder, 0)
        except Unsettled:
            simulated, side = run(job, setting, folder, 1)
        return Outcome(job, simulated, run_side=side)
    except PlaybackError as error:
        return Outcome(job, error=str(error))


# judging

def delta_ratio(table, simulated):
    return abs(table - simulated) / max(DELTA_SHARE * abs(simulated), DELTA_FLOOR)


def glitch_error_mv(table, simulated):
    return abs(table - simulated) * 1e3


def left_out_figures(outcomes):
    """Per key of a table left out for a miss at playback: its kind, the points played back and their worst error
    over the bound (max(5 %, 2 ps) for delta delay, 30 mV for glitch peak)."""
    found = {}
    for outcome in outcomes:
        job = outcome.job
        if not job.left_out:
            continue
        if job.point.kind == "delta_delay":
            ratio = delta_ratio(outcome.table, outcome.simulated)
        else:
            ratio = glitch_error_mv(outcome.table, outcome.simulated) / PEAK_BOUND_MV
        kind, points, worst = found.get(job.left_out, (job.point.kind, 0, ratio))
        found[job.left_out] = (kind, points + 1, max(worst, ratio))
    return found


def side_text(outcome):
    """Where a point of a table with a cliff was judged, and a side miss named."""
    side = outcome.table_side()
    if not side:
        return ""
    reading = outcome.job.reading
    if side == BOTH:
        return (f"; inside the cliff's last halving, judged on the {outcome.run_side} side that its run shows "
                f"(before {reading.before:.6g} s, after {reading.after:.6g} s)")
    if outcome.side_miss:
        return f"; side miss: the table reads the {side} side of the cliff, its run shows the {outcome.run_side} side"
    return f"; {side} side of the cliff, as its run shows"


def figures(outcomes, skipped):
    """Info lines and figure lines of judged outcomes, and a line for each table left out for a miss at playback,
    whose points never enter the figures; fails over an empty set."""
    lines = []
    worst = {}
    misses = 0
    for outcome in sorted(outcomes, key=lambda item: item.job.index):
        point, table, simulated = outcome.job.point, outcome.table, outcome.simulated
        mark = "left-out " if outcome.job.left_out else ""
        if point.kind == "delta_delay":
            ratio = delta_ratio(table, simulated)
            if not mark:
                worst["delta_delay"] = max(worst.get("delta_delay", ratio), ratio)
                misses += outcome.side_miss
            lines.append(f"{mark}{point.place} delta_delay at line {point.line}: {point.label()}: table {table:.6g} s, "
                         f"simulated {simulated:.6g} s, error {abs(table - simulated):.4g} s, ratio {ratio:.4f}"
                         f"{side_text(outcome)}")
        else:
            error = glitch_error_mv(table, simulated)
            if not mark:
                worst["glitch_peak"] = max(worst.get("glitch_peak", error), error)
            lines.append(f"{mark}{point.place} glitch_peak at line {point.line}: {point.label()}: "
                         f"table {table * 1e3:.4f} mV, simulated {simulated * 1e3:.4f} mV, error {error:.4f} mV")
    for point, key in skipped:
        lines.append(f"skipped {point.kind} at line {point.line}: {point.label()}: its table is pending, row {key}")
    for key, (kind, points, ratio) in sorted(left_out_figures(outcomes).items()):
        lines.append(f"left-out table {key}: worst {ratio:.6g} of its bound over {points} "
                     f"{'point' if points == 1 else 'points'}")
    for kind in KINDS:
        judged = sum(1 for outcome in outcomes if outcome.job.point.kind == kind and not outcome.job.left_out)
        played = sum(1 for outcome in outcomes if outcome.job.point.kind == kind and outcome.job.left_out)
        lines.append(f"{kind}: {judged} judged, {sum(1 for point, _ in skipped if point.kind == kind)} excused, "
                     f"{played} played back from left-out tables")
    for kind in KINDS:
        if kind not in worst:
            raise PlaybackError(f"no judged {kind} point, so no worst {kind} figure is printed")
    lines.append(f"delta_delay_worst_ratio = {worst['delta_delay']:.6g}")
    lines.append(f"glitch_peak_worst_mv = {worst['glitch_peak']:.6g}")
    lines.append(f"delta_delay_side_misses = {misses}")
    return lines


def write_results(path, outcomes):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("line", "place", "kind", "table", "simulated", "error", "figure", "left_out", "side",
                         "run_side"))
        for outcome in sorted(outcomes, key=lambda item: item.job.index):
            point = outcome.job.point
            side = outcome.job.reading.side if outcome.job.reading is not None else ""
            if outcome.simulated is None:
                writer.writerow((point.line, point.place, point.kind, spice(outcome.job.table), "", "", "",
                                 outcome.job.left_out, side, ""))
                continue
            table = outcome.table
            figure = (delta_ratio(table, outcome.simulated) if point.kind == "delta_delay"
                      else glitch_error_mv(table, outcome.simulated))
            writer.writerow((point.line, point.place, point.kind, spice(table), spice(outcome.simulated),
                             spice(abs(table - outcome.simulated)), spice(figure), outcome.job.left_out, side,
                             outcome.run_side))


def write_left_out(path, outcomes):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(LEFT_OUT_COLUMNS)
        for key, (kind, points, ratio) in sorted(left_out_figures(outcomes).items()):
            writer.writerow((key, kind, points, spice(ratio)))


# bench

def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise PlaybackError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in ENVIRONMENT}


def prepare(arguments):
    values = environment()
    corner = values["SIGNOFF_CORNER"]
    if arguments.kit not in SUPPLIES:
        raise PlaybackError(f"kit {arguments.kit} has no supply map in the bench")
    header = Path(values["SIGNOFF_HEADER"]).resolve()
    if not header.is_file():
        raise PlaybackError(f"{header}: model header not found")
    netlist = Path(values["SIGNOFF_NETLIST"]).resolve()
    subckts = read_subckts(netlist)
    if arguments.cell:
        cell = arguments.cell
        if cell not in subckts:
            raise PlaybackError(f"{netlist}: no .subckt {cell}")
    elif len(subckts) != 1:
        raise PlaybackError(f"{netlist}: {len(subckts)} .subckt definitions where one cell is expected")
    else:
        cell = next(iter(subckts))
    supplies = SUPPLIES[arguments.kit]
    ports = subckts[cell]
    missing = [name for name in supplies if name not in ports]
    if missing:
        raise PlaybackError(f"{netlist}: {cell} lacks supply port {', '.join(missing)}")
    vdd = parse_number(values["SIGNOFF_VDD"], "SIGNOFF_VDD")
    if vdd <= 0.0:
        raise PlaybackError(f"SIGNOFF_VDD {vdd} is not positive")
    folder = Path(values["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return {"kit": arguments.kit, "corner": corner, "cell": cell, "ports": ports, "subckts": subckts,
            "supplies": supplies, "header": header, "netlist": netlist, "folder": folder,
            "vdd": vdd, "temp": parse_number(values["SIGNOFF_TEMP"], "SIGNOFF_TEMP")}


def plan(arguments, setting):
    """Jobs for the judged points and for those of tables left out for a miss at playback, and the skipped points
    with the pending keys of their tables."""
    cell = setting["cell"]
    points = read_points(arguments.points, cell)
    pending = read_pending(arguments.pending)
    folder = Path(arguments.tables) / setting["corner"]
    written_path, left_out_path = folder / f"{cell}.csv", folder / f"{cell}.left-out.csv"
    tables = {written_path: read_table_rows(written_path, setting["kit"], setting["corner"], cell)}
    # a pin that the netlist lacks is reported on its own row
    ports = set(setting["ports"]) - set(setting["supplies"])
    setting["inputs"] = cell_inputs(tables[written_path], written_path) & ports
    jobs, skipped = [], []
    for point in points:
        where = f"{arguments.points}:{point.line}"
        key = table_key(point.row, setting["kit"], setting["corner"])
        listed = pending.get(key, "").startswith(PLAYBACK_MISS)
        if key in pending and not listed:
            skipped.append((point, key))
            continue
        table_path = left_out_path if listed else written_path
        if table_path not in tables:
            tables[table_path] = read_table_rows(table_path, setting["kit"], setting["corner"], cell)
        table = find_table(point, tables[table_path], table_path)
        if table is None and listed:
            raise PlaybackError(f"{where}: {point.kind} {point.label()} has no table in {table_path}, though "
                                f"pending row {key} names a miss at playback")
        if table is None:
            raise PlaybackError(f"{where}: {point.kind} {point.label()} has no table in {table_path} "
                                f"and no pending row {key}")
        circuit = table.rows[0]
        receiver = circuit["text"]["receiver_cell"]
        if receiver not in setting["subckts"]:
            raise PlaybackError(f"{table_path}:{circuit['line']}: receiver_cell {receiver} is not in the netlist")
        if receiver != cell:
            raise PlaybackError(f"{table_path}:{circuit['line']}: receiver_cell {receiver} is not the victim cell "
                                f"{cell}, and only copies of the victim are played back as receivers")
        if point.kind == "delta_delay":
            check_sense(point.row["sense"], point.row["input_edge"], circuit["text"]["output_edge"],
                        f"{table_path}:{circuit['line']}")
        try:
            reading = table_value(table, point)
            job = Job(len(jobs), point, reading.value, circuit, left_out=key if listed else "", reading=reading)
            if point.kind == "delta_delay":
                job.quiet_delay = quiet_delay_at(table, point)
            DECKS[point.kind](job, setting, 0)
        except PlaybackError as error:
            raise PlaybackError(f"{where}: {point.kind} {point.label()}: {error}") from None
        jobs.append(job)
    for kind in KINDS:
        if not any(job.point.kind == kind and not job.left_out for job in jobs):
            raise PlaybackError(f"{cell} has no judged {kind} point in {arguments.points} "
                                f"({sum(1 for point, _ in skipped if point.kind == kind)} excused), "
                                f"so no worst {kind} figure is printed")
    return jobs, skipped


def check_sense(sense, input_edge, output_edge, where):
    expected = {"positive_unate": input_edge, "negative_unate": flip(input_edge)}
    if sense not in expected:
        raise PlaybackError(f"{where}: sense {sense!r} is not positive_unate or negative_unate")
    if output_edge != expected[sense]:
        raise PlaybackError(f"{where}: output_edge {output_edge} does not follow a {sense} arc from input {input_edge}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Play crosstalk table points back in ngspice.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--points", required=True)
    parser.add_argument("--tables", required=True)
    parser.add_argument("--pending", required=True)
    parser.add_argument("--cell", help="victim cell in place of the netlist's one .subckt")
    parser.add_argument("--jobs", type=int, default=JOBS)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        cliff_rule()
        setting = prepare(arguments)
        jobs, skipped = plan(arguments, setting)
    except PlaybackError as error:
        print(f"playback failed: {error}", file=sys.stderr)
        return 1

    print(f"playing back {len(jobs)} points of {setting['cell']} at {setting['corner']} in {setting['folder']}")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(lambda job: simulate(job, setting), jobs))
    write_results(setting["folder"] / "playback.csv", outcomes)

    failures = [outcome for outcome in outcomes if outcome.error]
    if failures:
        for outcome in failures:
            point = outcome.job.point
            print(f"playback failed: {point.kind} at line {point.line}: {point.label()}: {outcome.error}",
                  file=sys.stderr)
        print(f"{len(failures)} of {len(outcomes)} points failed", file=sys.stderr)
        return 1
    try:
        lines = figures(outcomes, skipped)
    except PlaybackError as error:
        print(f"playback failed: {error}", file=sys.stderr)
        return 1
    write_left_out(setting["folder"] / LEFT_OUT, outcomes)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
