import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from brisk_victim import switch
from brisk_victim.kit import read_text

TABLE_KINDS = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
SENSES = ("negative_unate", "non_unate", "positive_unate")
TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = tuple(
    f"{name}_{edge}"
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in ("fall", "rise")
)
REQUIRED = ("delay_model",) + UNITS + THRESHOLDS
OPTIONAL = ("slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage", "in_place_swap_mode",
            "bus_naming_style", "default_operating_conditions")

TIME_PREFIXES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAPACITANCE_PREFIXES = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}


class LibertyError(Exception):
    pass


# parsed groups

@dataclass
class Group:
    kind: str
    args: list[str]
    source: str
    line: int
    attributes: dict[str, str] = field(default_factory=dict)
    attribute_lines: dict[str, int] = field(default_factory=dict)
    complex: list[tuple[str, list[str], int]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def where(self, line=None):
        return f"{self.source}:{self.line if line is None else line}"

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.name == name]
        return found[0] if found else None

    def complex_values(self, name):
        return [(args, line) for key, args, line in self.complex if key == name]

    def require(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.where()}: {self.kind} {self.name} has no {name}")
        return self.attributes[name]


TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f]+|\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
  | (?P<punct>[{}();:,])
  | (?P<word>[^\s{}();:,"\\/]+(?:/(?![/*])[^\s{}();:,"\\/]*)*)
  | (?P<bad>/\*|"|.)
""", re.VERBOSE | re.DOTALL)

CONTINUATION = re.compile(r"\\\r?\n")


def tokenize(text, source):
    tokens = []
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "newline":
            line += 1
        elif kind == "space" or kind == "comment":
            line += value.count("\n")
        elif kind == "bad":
            reason = {"/*": "unterminated comment", '"': "unterminated string"}.get(value, f"unexpected character {value!r}")
            raise LibertyError(f"{source}:{line}: {reason}")
        elif kind == "string":
            tokens.append(("value", CONTINUATION.sub("", value[1:-1]), line))
            line += value.count("\n")
        elif kind == "punct":
            tokens.append((value, value, line))
        else:
            tokens.append(("value", value, line))
    tokens.append(("end", "", line))
    return tokens


def parse(text, source="<text>"):
    """Top-level groups of a Liberty text; errors name source and line."""
    tokens = tokenize(text, source)
    position = 0

    def fail(line, reason):
        raise LibertyError(f"{source}:{line}: {reason}")

    def arguments():
        nonlocal position
        found = []
        while True:
            kind, value, line = tokens[position]
            if kind == ")":
                position += 1
                return found
            if kind != "value":
                fail(line, f"expected a value or ')', found {value or 'end of file'!r}")
            found.append(value)
            position += 1
            kind, value, line = tokens[position]
            if kind == ",":
                position += 1
            elif kind != ")":
                fail(line, f"expected ',' or ')', found {value or 'end of file'!r}")

    def statements(parent):
        nonlocal position
        while True:
            kind, value, line = tokens[position]
            if kind == "end":
                if parent.kind:
                    fail(line, f"{parent.kind} {parent.name} opened at line {parent.line} is not closed")
                return
            if kind == "}":
                if not parent.kind:
                    fail(line, "'}' without an open group")
                position += 1
                return
            if kind == ";":
                position += 1
                continue
            if kind != "value":
                fail(line, f"expected an attribute or group name, found {value!r}")
            name = value
            position += 1
            kind, value, separator_line = tokens[position]
            if kind == ":":
                position += 1
                words = []
                while True:
                    kind, value, next_line = tokens[position]
                    # a missing ';' is accepted at the end of a line, as the ASAP7 files leave it off after area
                    if kind in (";", "}", "end") or (words and next_line > separator_line):
                        break
                    if kind != "value":
                        fail(next_line, f"unexpected {value!r} in the value of {name}")
                    words.append(value)
                    position += 1
                if not words:
                    fail(separator_line, f"attribute {name} has no value")
                if kind == ";":
                    position += 1
                parent.attributes[name] = " ".join(words)
                parent.attribute_lines[name] = separator_line
            elif kind == "(":
                position += 1
                args = arguments()
                kind, value, _ = tokens[position]
                if kind == "{":
                    position += 1
                    group = Group(name, args, source, line)
                    parent.groups.append(group)
                    statements(group)
                else:
                    if kind == ";":
                        position += 1
                    parent.complex.append((name, args, line))
            else:
                fail(separator_line, f"expected ':' or '(' after {name}, found {value or 'end of file'!r}")

    top = Group("", [], source, 0)
    statements(top)
    return top.groups


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: file not found")
    status = path.stat()
    return cached_library(str(path), status.st_mtime_ns, status.st_size)


@lru_cache(maxsize=8)
def cached_library(path, modified, size):
    libraries = [group for group in parse(read_text(path), path) if group.kind == "library"]
    if len(libraries) != 1:
        raise LibertyError(f"{path}: expected one library group, found {len(libraries)}")
    return libraries[0]


def kit_libraries(kit, corner_name):
    return [read_library(path) for path in kit.corner(corner_name).liberty]


# units

def time_scale(text, where):
    match = re.fullmatch(r"\s*(1|10|100)\s*([a-z]+)\s*", text.lower())
    if not match or match.group(2) not in TIME_PREFIXES:
        raise LibertyError(f"{where}: time_unit {text!r} is not understood")
    return float(match.group(1)) * TIME_PREFIXES[match.group(2)]


def capacitance_scale(args, where):
    if len(args) != 2 or args[1].lower() not in CAPACITANCE_PREFIXES:
        raise LibertyError(f"{where}: capacitive_load_unit {args!r} is not understood")
    try:
        value = float(args[0])
    except ValueError:
        raise LibertyError(f"{where}: capacitive_load_unit {args!r} is not understood") from None
    return value * CAPACITANCE_PREFIXES[args[1].lower()]


# header

@dataclass
class Header:
    """Library-level fields kept from a shipped Liberty, values as written there."""
    attributes: dict[str, str]
    capacitive_load_unit: tuple[str, str]
    voltage_map: dict[str, str]
    operating_conditions: tuple[str, dict[str, str]] | None
    technology: str | None
    source: str

    @property
    def time_scale(self):
        return time_scale(self.attributes["time_unit"], self.source)

    @property
    def capacitance_scale(self):
        return capacitance_scale(self.capacitive_load_unit, self.source)


def library_header(library):
    where = library.where()
    attributes = {name: library.require(name) for name in REQUIRED}
    attributes.update({name: library.attributes[name] for name in OPTIONAL if name in library.attributes})
    if attributes["delay_model"] != "table_lookup":
        raise LibertyError(f"{where}: delay_model {attributes['delay_model']!r} is not table_lookup")

    loads = library.complex_values("capacitive_load_unit")
    if len(loads) != 1:
        raise LibertyError(f"{where}: expected one capacitive_load_unit, found {len(loads)}")
    capacitive_load_unit = tuple(loads[0][0])
    capacitance_scale(capacitive_load_unit, library.where(loads[0][1]))
    time_scale(attributes["time_unit"], library.where(library.attribute_lines["time_unit"]))

    voltage_map = {}
    for args, line in library.complex_values("voltage_map"):
        if len(args) != 2:
            raise LibertyError(f"{library.where(line)}: voltage_map needs a name and a value, found {args!r}")
        voltage_map[args[0]] = args[1]

    operating_conditions = None
    if "default_operating_conditions" in attributes:
        name = attributes["default_operating_conditions"]
        group = library.child("operating_conditions", name)
        if group is None:
            raise LibertyError(f"{where}: default_operating_conditions {name!r} has no operating_conditions group")
        operating_conditions = (name, dict(group.attributes))

    technology = library.complex_values("technology")
    return Header(attributes, capacitive_load_unit, voltage_map, operating_conditions,
                  technology[0][0][0] if technology and technology[0][0] else None, library.source)


def merged_header(libraries):
    """One header for several files of a corner; every kept field must agree."""
    headers = [library_header(library) for library in libraries]
    if not headers:
        raise LibertyError("no Liberty files given")
    first = headers[0]
    for other in headers[1:]:
        for label in ("attributes", "capacitive_load_unit", "voltage_map", "operating_conditions", "technology"):
            if getattr(first, label) != getattr(other, label):
                raise LibertyError(f"{other.source}: {label} differs from {first.source}")
    return first


def shipped_header(kit, corner_name):
    return merged_header(kit_libraries(kit, corner_name))


# cells

def find_cell(libraries, cell):
    found = [(library, group) for library in libraries for group in library.children("cell") if group.name == cell]
    if not found:
        sources = ", ".join(library.source for library in libraries)
        raise LibertyError(f"{sources}: no cell {cell}")
    if len(found) > 1:
        raise LibertyError(f"{found[1][1].where()}: cell {cell} is also described at {found[0][1].where()}")
    return found[0]


def numbers(text, where):
    try:
        return tuple(float(item) for item in text.replace(",", " ").split())
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None


def table_grid(library, table, scales):
    """(transitions, loads) of one table in SI, in that order whatever the template's variable order."""
    template = library.child("lu_table_template", table.name)
    if template is None:
        raise LibertyError(f"{table.where()}: table template {table.name} not found")
    axes = []
    for number in (1, 2):
        variable = template.attributes.get(f"variable_{number}")
        if variable not in scales:
            raise LibertyError(f"{template.where()}: variable_{number} {variable!r} is not a transition or a load")
        index = table.complex_values(f"index_{number}") or template.complex_values(f"index_{number}")
        if not index or len(index[0][0]) != 1:
            raise LibertyError(f"{table.where()}: {table.kind} has no usable index_{number}")
        values = numbers(index[0][0][0], table.where(index[0][1]))
        axes.append((variable, tuple(value * scales[variable] for value in values)))
    if axes[0][0] == axes[1][0]:
        raise LibertyError(f"{template.where()}: both variables are {axes[0][0]}")
    grid = dict(axes)
    return grid[TRANSITION], grid[LOAD]


def library_grids(libraries, cell):
    header = merged_header(libraries)
    scales = {TRANSITION: header.time_scale, LOAD: header.capacitance_scale}
    library, group = find_cell(libraries, cell)
    grids = {}
    for pin in group.children("pin"):
        for timing in pin.children("timing"):
            related = timing.attributes.get("related_pin")
            if related is None:
                raise LibertyError(f"{timing.where()}: timing group has no related_pin")
            for table in timing.groups:
                if table.kind not in TABLE_KINDS:
                    continue
                key = (related, pin.name, table.kind)
                grid = table_grid(library, table, scales)
                # arcs split by when or sdf_cond repeat a key, which is fine while they share one grid
                if key in grids and grids[key] != grid:
                    raise LibertyError(f"{table.where()}: {table.kind} {related}->{pin.name} uses a second grid")
                grids[key] = grid
    if not grids:
        raise LibertyError(f"{group.where()}: cell {cell} has no delay tables")
    return grids


def shipped_grids(kit, corner_name, cell):
    return library_grids(kit_libraries(kit, corner_name), cell)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass
class ShippedPin:
    name: str
    direction: str
    function: str | None
    related_power_pin: str | None
    related_ground_pin: str | None


@dataclass
class ShippedCell:
    name: str
    area: float
    footprint: str | None
    pg_pins: list[PgPin]
    pins: list[ShippedPin]


def lef_area(path, cell):
    """width * height of a LEF macro in um^2."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: file not found")
    inside = False
    start = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if words[:2] == ["MACRO", cell]:
            inside = True
            start = number
        elif inside and words[:2] == ["END", cell]:
            raise LibertyError(f"{path}:{start}: macro {cell} has no SIZE")
        elif inside and words and words[0] == "SIZE":
            if len(words) < 4 or words[2] != "BY":
                raise LibertyError(f"{path}:{number}: SIZE line not understood")
            try:
                return float(words[1]) * float(words[3])
            except ValueError:
                raise LibertyError(f"{path}:{number}: SIZE line not understood") from None
    if inside:
        raise LibertyError(f"{path}:{start}: macro {cell} has no SIZE")
    raise LibertyError(f"{path}: no macro {cell}")


def library_cell(libraries, cell, lef):
    _, group = find_cell(libraries, cell)
    pg_pins = [PgPin(pin.name, pin.require("pg_type"), pin.require("voltage_name")) for pin in group.children("pg_pin")]
    pins = [
        ShippedPin(pin.name, pin.require("direction"), pin.attributes.get("function"),
                   pin.attributes.get("related_power_pin"), pin.attributes.get("related_ground_pin"))
        for pin in group.children("pin")
    ]
    if not pins:
        raise LibertyError(f"{group.where()}: cell {cell} has no pins")
    return ShippedCell(cell, lef_area(lef, cell), group.attributes.get("cell_footprint"), pg_pins, pins)


def shipped_cell(kit, corner_name, cell, lef):
    return library_cell(kit_libraries(kit, corner_name), cell, lef)


# cells to write, in SI

@dataclass
class Table:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]


@dataclass
class Timing:
    related_pin: str
    sense: str
    tables: dict[str, Table]


@dataclass
class InputPin:
    name: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float
    max_transition: float
    related_power_pin: str
    related_ground_pin: str


@dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float
    max_transition: float
    related_power_pin: str
    related_ground_pin: str
    timings: list[Timing]


@dataclass
class CellView:
    name: str
    area: float
    pg_pins: list[PgPin]
    inputs: list[InputPin]
    outputs: list[OutputPin]
    footprint: str | None = None


# writing

def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} into a Liberty file")
    text = f"{value:.7g}"
    return "0" if text == "-0" else text


def quoted(text):
    if '"' in text or "\n" in text:
        raise ValueError(f"cannot quote {text!r}")
    return f'"{text}"'


def plain(text):
    try:
        return number(text)
    except ValueError:
        return quoted(text)


def check_table(cell, timing, kind, table):
    where = f"cell {cell} arc {timing.related_pin} {kind}"
    for label, index in (("index_1", table.index_1), ("index_2", table.index_2)):
        if len(index) < 2:
            raise ValueError(f"{where}: {label} needs at least two points")
        if any(b <= a for a, b in zip(index, index[1:])):
            raise ValueError(f"{where}: {label} is not strictly increasing")
    shape = np.shape(np.asarray(table.values, dtype=float))
    if shape != (len(table.index_1), len(table.index_2)):
        raise ValueError(f"{where}: values are {shape}, axes are {(len(table.index_1), len(table.index_2))}")


def check_cell(cell, header):
    pg_names = {pin.name for pin in cell.pg_pins}
    for pin in cell.pg_pins:
        if pin.voltage_name not in header.voltage_map:
            raise ValueError(f"cell {cell.name}: pg_pin {pin.name} voltage {pin.voltage_name} is not in voltage_map")
    inputs = {pin.name for pin in cell.inputs}
    names = [pin.name for pin in cell.pg_pins + cell.inputs + cell.outputs]
    if len(set(names)) != len(names):
        raise ValueError(f"cell {cell.name}: pin names repeat")
    for pin in cell.inputs + cell.outputs:
        for supply in (pin.related_power_pin, pin.related_ground_pin):
            if supply not in pg_names:
                raise ValueError(f"cell {cell.name}: pin {pin.name} names {supply}, which is not a pg_pin")
    if not cell.outputs:
        raise ValueError(f"cell {cell.name}: no output pin")
    for pin in cell.outputs:
        # one input may drive an output both ways, as S does on mux2, so only a repeated sense is refused
        groups = set()
        for timing in pin.timings:
            if (timing.related_pin, timing.sense) in groups:
                raise ValueError(f"cell {cell.name}: pin {pin.name} has two {timing.sense} groups "
                                 f"from {timing.related_pin}")
            groups.add((timing.related_pin, timing.sense))
        for timing in pin.timings:
            if timing.related_pin not in inputs:
                raise ValueError(f"cell {cell.name}: arc from {timing.related_pin}, which is not an input")
            if timing.sense not in SENSES:
                raise ValueError(f"cell {cell.name}: timing_sense {timing.sense!r} is not one of {SENSES}")
            # OpenSTA warns about a rise table without its transition, so every arc carries all four
            if sorted(timing.tables) != sorted(TABLE_KINDS):
                raise ValueError(f"cell {cell.name}: arc {timing.related_pin} needs exactly {TABLE_KINDS}")
            for kind, table in timing.tables.items():
                check_table(cell.name, timing, kind, table)


def template_name(table):
    return f"delay_{len(table.index_1)}x{len(table.index_2)}"


def row(values, scale):
    return ", ".join(number(value / scale) for value in values)


def write_library(path, library_name, header, cells, command):
    """Write cells (SI values) as NLDM Liberty in the header's units; command goes into the first line."""
    if not re.fullmatch(r"[A-Za-z_]\w*", library_name):
        raise ValueError(f"library name {library_name!r} is not an identifier")
    if "*/" in command or "\n" in command:
        raise ValueError(f"command {command!r} cannot go into a comment")
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise ValueError("cell names repeat")
    for cell in cells:
        check_cell(cell, header)
    time = header.time_scale
    load = header.capacitance_scale

    lines = [f"/* generated by brisk-victim: {command} */", f"library ({quoted(library_name)}) {{"]
    if header.technology:
        lines.append(f"  technology ({quoted(header.technology)});")
    lines.append(f"  delay_model : {quoted(header.attributes['delay_model'])};")
    for name in UNITS:
        lines.append(f"  {name} : {quoted(header.attributes[name])};")
    lines.append(f"  capacitive_load_unit ({number(header.capacitive_load_unit[0])}, "
                 f"{quoted(header.capacitive_load_unit[1])});")
    for name in sorted(header.attributes):
        if name not in ("delay_model", "default_operating_conditions") + UNITS:
            lines.append(f"  {name} : {plain(header.attributes[name])};")
    for name in sorted(header.voltage_map):
        lines.append(f"  voltage_map ({quoted(name)}, {number(header.voltage_map[name])});")
    if header.operating_conditions:
        name, attributes = header.operating_conditions
        lines.append(f"  operating_conditions ({quoted(name)}) {{")
        lines.extend(f"    {key} : {plain(attributes[key])};" for key in sorted(attributes))
        lines.append("  }")
        lines.append(f"  default_operating_conditions : {quoted(name)};")

    # one template per table size
    sizes = sorted({(len(table.index_1), len(table.index_2))
                    for cell in cells for pin in cell.outputs for timing in pin.timings
                    for table in timing.tables.values()})
    for first, second in sizes:
        lines.append(f"  lu_table_template (\"delay_{first}x{second}\") {{")
        lines.append(f"    variable_1 : {TRANSITION};")
        lines.append(f"    variable_2 : {LOAD};")
        lines.append(f"    index_1 (\"{', '.join(str(i) for i in range(1, first + 1))}\");")
        lines.append(f"    index_2 (\"{', '.join(str(i) for i in range(1, second + 1))}\");")
        lines.append("  }")

    for cell in sorted(cells, key=lambda item: item.name):
        lines.append(f"  cell ({quoted(cell.name)}) {{")
        lines.append(f"    area : {number(cell.area)};")
        if cell.footprint:
            lines.append(f"    cell_footprint : {quoted(cell.footprint)};")
        for pin in sorted(cell.pg_pins, key=lambda item: item.name):
            lines.append(f"    pg_pin ({quoted(pin.name)}) {{")
            lines.append(f"      pg_type : {pin.pg_type};")
            lines.append(f"      voltage_name : {quoted(pin.voltage_name)};")
            lines.append("    }")
        for pin in sorted(cell.inputs, key=lambda item: item.name):
            lines.append(f"    pin ({quoted(pin.name)}) {{")
            lines.append("      direction : input;")
            lines.append(f"      capacitance : {number(pin.capacitance / load)};")
            lines.append(f"      fall_capacitance : {number(pin.fall_capacitance / load)};")
            lines.append(f"      max_transition : {number(pin.max_transition / time)};")
            lines.append(f"      related_ground_pin : {quoted(pin.related_ground_pin)};")
            lines.append(f"      related_power_pin : {quoted(pin.related_power_pin)};")
            lines.append(f"      rise_capacitance : {number(pin.rise_capacitance / load)};")
            lines.append("    }")
        for pin in sorted(cell.outputs, key=lambda item: item.name):
            lines.append(f"    pin ({quoted(pin.name)}) {{")
            lines.append("      direction : output;")
            lines.append(f"      function : {quoted(pin.function)};")
            lines.append(f"      max_capacitance : {number(pin.max_capacitance / load)};")
            lines.append(f"      max_transition : {number(pin.max_transition / time)};")
            lines.append(f"      related_ground_pin : {quoted(pin.related_ground_pin)};")
            lines.append(f"      related_power_pin : {quoted(pin.related_power_pin)};")
            for timing in sorted(pin.timings, key=lambda item: (item.related_pin, item.sense)):
                lines.append("      timing () {")
                lines.append(f"        related_pin : {quoted(timing.related_pin)};")
                lines.append(f"        timing_sense : {timing.sense};")
                lines.append("        timing_type : combinational;")
                for kind in TABLE_KINDS:
                    table = timing.tables[kind]
                    values = np.asarray(table.values, dtype=float)
                    lines.append(f"        {kind} ({quoted(template_name(table))}) {{")
                    lines.append(f"          index_1 (\"{row(table.index_1, time)}\");")
                    lines.append(f"          index_2 (\"{row(table.index_2, load)}\");")
                    rows = [f"\"{row(values[i], time)}\"" for i in range(len(values))]
                    lines.append("          values (" + ", \\\n                  ".join(rows) + ");")
                    lines.append("        }")
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# tables

def interpolate(index_1, index_2, values, x, y):
    """Bilinear lookup as OpenSTA does for NLDM, extrapolating from the edge interval outside the grid."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(index_1) < 2 or len(index_2) < 2 or values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"values are {values.shape}, axes are {(len(index_1), len(index_2))}; each needs two points")
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    i = np.clip(np.searchsorted(index_1, x, side="right") - 1, 0, len(index_1) - 2)
    j = np.clip(np.searchsorted(index_2, y, side="right") - 1, 0, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


# the model and the table's interpolation share the bound of a written figure: a cell centre may take this
# share of it, and the model's stop fraction may take no more than the rest
REFINE_MARGIN = 0.5


def delay_bound(value):
    """Allowed error of a delay or transition in seconds."""
    return np.maximum(0.05 * np.abs(value), 2e-12)


def midpoint_misses(index_1, index_2, evaluate, bound):
    """Misses of bilinear interpolation against the model, in units of bound, at the midpoints of the intervals of
    axis 1 and of axis 2 on the grid lines, and at the cell centres."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    middle_1 = (index_1[:-1] + index_1[1:]) / 2
    middle_2 = (index_2[:-1] + index_2[1:]) / 2
    grid, along_1, along_2, centre = (
        np.asarray(evaluate(*np.meshgrid(x, y, indexing="ij")), dtype=float)
        for x, y in ((index_1, index_2), (middle_1, index_2), (index_1, middle_2), (middle_1, middle_2)))
    if not all(np.all(np.isfinite(values)) for values in (grid, along_1, along_2, centre)):
        raise ValueError("the model gave a value that is not finite")
    linear_1 = (grid[:-1, :] + grid[1:, :]) / 2
    linear_2 = (grid[:, :-1] + grid[:, 1:]) / 2
    linear_centre = (grid[:-1, :-1] + grid[1:, :-1] + grid[:-1, 1:] + grid[1:, 1:]) / 4
    return (np.abs(linear_1 - along_1) / bound(along_1), np.abs(linear_2 - along_2) / bound(along_2),
            np.abs(linear_centre - centre) / bound(centre))


def refine(index_1, index_2, evaluate, bound=delay_bound, margin=REFINE_MARGIN, max_points=25):
    """Add interval midpoints until bilinear interpolation stays within margin * bound of the model at every
    interval midpoint and cell centre.

    evaluate(x, y) takes arrays of transition and load; returns (index_1, index_2, converged).
    """
    index_1 = sorted(float(value) for value in index_1)
    index_2 = sorted(float(value) for value in index_2)
    for index in (index_1, index_2):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise ValueError("each axis needs at least two strictly increasing points")
    while True:
        miss_1, miss_2, miss_centre = midpoint_misses(index_1, index_2, evaluate, bound)
        split_1 = np.any(miss_1 > margin, axis=1)
        split_2 = np.any(miss_2 > margin, axis=0)

        # a cell whose centre misses is split on the axis whose own midpoints miss more there, on both at a tie
        cell_1 = np.maximum(miss_1[:, :-1], miss_1[:, 1:])
        cell_2 = np.maximum(miss_2[:-1, :], miss_2[1:, :])
        centre = miss_centre > margin
        split_1 |= np.any(centre & (cell_1 >= cell_2), axis=1)
        split_2 |= np.any(centre & (cell_2 >= cell_1), axis=0)

        first = [(a + b) / 2 for a, b, split in zip(index_1, index_1[1:], split_1) if split]
        second = [(a + b) / 2 for a, b, split in zip(index_2, index_2[1:], split_2) if split]
        if not first and not second:
            return tuple(index_1), tuple(index_2), True
        if len(index_1) + len(first) > max_points or len(index_2) + len(second) > max_points:
            return tuple(index_1), tuple(index_2), False
        index_1 = sorted(index_1 + first)
        index_2 = sorted(index_2 + second)


# assembly from characterisation results

def cell_view(kit, corner_name, cell, data, groups_out=()):
    """A CellView from one cell's results; groups_out holds (cell, pin, output, sense) left out by the pending list."""
    shipped = shipped_cell(kit, corner_name, cell, kit.lef)
    domain = data["domain"]
    inputs, outputs = [], []
    for pin in shipped.pins:
        if pin.direction == "input":
            if pin.name not in data["pins"]:
                raise LibertyError(f"{cell}: no measured capacitance for input {pin.name}")
            measured = data["pins"][pin.name]
            rise, fall = measured["rise_capacitance"], measured["fall_capacitance"]
            inputs.append(InputPin(pin.name, (rise + fall) / 2, rise, fall, domain["transition"][1],
                                   pin.related_power_pin, pin.related_ground_pin))
        elif pin.direction == "output":
            timings = []
            for group in data["tables"]:
                if group["output"] != pin.name or (cell, group["related_pin"], group["output"], group["sense"]) in groups_out:
                    continue
                tables = {kind: Table(tuple(table["index_1"]), tuple(table["index_2"]),
                                      tuple(tuple(row) for row in table["values"]))
                          for kind, table in group["tables"].items()}
                timings.append(Timing(group["related_pin"], group["sense"], tables))
            outputs.append(OutputPin(pin.name, switch.function(kit, cell, pin.name), domain["load"][1],
                                     domain["transition"][1], pin.related_power_pin, pin.related_ground_pin,
                                     timings))
        else:
            raise LibertyError(f"{cell}: pin {pin.name} has direction {pin.direction}, which is not written yet")
    return CellView(cell, shipped.area, shipped.pg_pins, inputs, outputs, shipped.footprint)
