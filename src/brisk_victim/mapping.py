import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .kit import ROOT, load_kit
from .liberty import LibertyError, read_library, time_scale
from .netlist import write_atomic

DESIGN = ROOT / "designs" / "adder4_mux.v"
TOP = "adder4_mux"
SYNTH_SCRIPT = ROOT / "synth" / "map.tcl"
STA_SCRIPT = ROOT / "sta" / "time_mapped.tcl"

PROBLEM = re.compile(r"\b(warn|warning|warnings|error|errors|fatal|critical)\b", re.IGNORECASE)

# notes that ABC prints on a good mapping of the adder, each with its reason, and no other warning or error passes
ABC_NOTES = (
    (re.compile(r'ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.'),
     "scorr looks for equivalent latches, and the design has none"),
    (re.compile(r'ABC: Warning: Detected 1 multi-output cells \(for example, "sky130_fd_sc_hd__fa_1"\)\.'),
     "the default script maps onto single-output cells, so the full adder (COUT and SUM) is left out"),
)


class MappingError(Exception):
    pass


# logs

def log_problems(text, tool, notes=(), paths=()):
    """Warning and error lines of a tool's log, less the listed notes, and the notes seen with their counts."""
    if text is None:
        return [f"{tool}: no log"], Counter()
    if not text.strip():
        return [f"{tool}: the log is empty"], Counter()
    problems, seen = [], Counter()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        judged = line
        # the known paths are masked, so that a folder named error does not fail the check
        for path in paths:
            judged = judged.replace(str(path), "<path>")
        if not PROBLEM.search(judged):
            continue
        if any(pattern.fullmatch(line) for pattern, _ in notes):
            seen[line] += 1
        else:
            problems.append(f"{tool} log line {number}: {line}")
    return problems, seen


# mapped netlist

VERILOG_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<string>"[^"\n]*")
  | (?P<punct>[()\[\]{},;:.#=])
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)

DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1"}


def verilog_statements(text):
    statements, current = [], []
    for match in VERILOG_TOKEN.finditer(text):
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        value = match.group()
        if kind == "name" and value == "endmodule":
            if current:
                statements.append(current)
            statements.append([(kind, value)])
            current = []
        elif value == ";":
            statements.append(current)
            current = []
        else:
            current.append((kind, value))
    if current:
        statements.append(current)
    return statements


def connections(words):
    """Whether words are the named connections of an instance, as in .A(a[0]), .Y(_1_)."""
    items, depth, current = [], 0, []
    for word in words:
        if word == "," and depth == 0:
            items.append(current)
            current = []
            continue
        depth += {"(": 1, ")": -1, "{": 1, "}": -1}.get(word, 0)
        if depth < 0:
            return False
        current.append(word)
    items.append(current)
    if depth:
        return False
    for item in items:
        if len(item) < 4 or item[0] != "." or item[2] != "(":
            return False
        depth = 0
        for number, word in enumerate(item[2:], 3):
            depth += {"(": 1, ")": -1}.get(word, 0)
            if depth == 0 and number != len(item):
                return False
        if depth:
            return False
    return True


def netlist_cells(text, top=TOP):
    """Instance counts by cell of a flat netlist from write_verilog -noexpr, raising on a garbled netlist."""
    if text is None:
        raise MappingError("no mapped netlist")
    modules, cells, module = [], Counter(), None
    for statement in verilog_statements(text):
        if not statement:
            continue
        words = [value for _, value in statement]
        shown = " ".join(words)[:80]
        first_kind, first = statement[0]
        if first == "module":
            if module is not None or len(words) < 2:
                raise MappingError(f"netlist: unexpected module statement '{shown}'")
            module = words[1]
            modules.append(module)
        elif first == "endmodule":
            if module is None:
                raise MappingError("netlist: endmodule without a module")
            module = None
        elif module is None:
            raise MappingError(f"netlist: '{shown}' outside a module")
        elif first in DECLARATIONS:
            continue
        elif first == "assign":
            # -noexpr writes Yosys's own gates as instances, so logic in an assign was never mapped
            logic = [value for kind, value in statement[1:]
                     if kind in ("other", "string") or (kind == "punct" and value in ".#")]
            if logic or words.count("=") != 1:
                raise MappingError(f"netlist: logic left in '{shown}'")
        elif first_kind in ("name", "escaped") and len(statement) >= 3:
            position = 1
            if words[1] == "#":
                depth, position = 0, 2
                for position in range(2, len(words)):
                    depth += {"(": 1, ")": -1}.get(words[position], 0)
                    if depth == 0:
                        break
                position += 1
            if (position + 1 >= len(statement) or statement[position][0] not in ("name", "escaped")
                    or words[position + 1] != "(" or words[-1] != ")"
                    or not connections(words[position + 2:-1])):
                raise MappingError(f"netlist: unparsed statement '{shown}'")
            cells[first.removeprefix("\\")] += 1
        else:
            raise MappingError(f"netlist: unparsed statement '{shown}'")
    if module is not None:
        raise MappingError(f"netlist: module {module} is not closed")
    if not modules:
        raise MappingError("netlist: no module")
    if modules != [top]:
        raise MappingError(f"netlist: modules {', '.join(modules)}, expected only {top}")
    if not cells:
        raise MappingError(f"netlist: module {top} has no cells")
    return cells


def cell_problems(cells, library_cells):
    problems = []
    for cell, count in sorted(cells.items()):
        if cell.startswith("$"):
            problems.append(f"Yosys internal cell {cell} left unmapped ({count})")
        elif cell not in library_cells:
            problems.append(f"cell {cell} ({count}) is not in the written library")
    return problems


# yosys statistics

SECTION = re.compile(r"^(\d+(\.\d+)*\. |End of script)")
STAT_CELLS = re.compile(r"^\s*(\d+)\s+(?:\S+\s+)?cells$")
STAT_CELL = re.compile(r"^\s+(\d+)\s+(?:[-+.\deE]+\s+)?(\S+)$")
CHIP_AREA = re.compile(r"^\s*Chip area for (?:top )?module '\\?(\S+)':\s*(\S+)$")


def stat_cells(text, top=TOP):
    """Cell list and chip area of the last stat report on the top module in a Yosys log."""
    lines = text.splitlines() if text else []
    starts = [number for number, line in enumerate(lines) if line.strip() in (f"=== {top} ===", f"=== \\{top} ===")]
    if not starts:
        raise MappingError(f"yosys: no stat report on {top}")
    section = lines[starts[-1] + 1:]
    section = section[:next((number for number, line in enumerate(section) if SECTION.match(line)), len(section))]
    totals = [number for number, line in enumerate(section) if STAT_CELLS.match(line)]
    if not totals:
        raise MappingError("yosys: the stat report has no cell count")
    total = int(STAT_CELLS.match(section[totals[0]]).group(1))
    cells = Counter()
    for line in section[totals[0] + 1:]:
        found = STAT_CELL.match(line)
        if found is None:
            break
        cells[found.group(2)] += int(found.group(1))
    if not cells:
        raise MappingError("yosys: the stat report has no cell list")
    if sum(cells.values()) != total:
        raise MappingError(f"yosys: stat lists {sum(cells.values())} cells against a total of {total}")
    areas = [CHIP_AREA.match(line) for line in section if CHIP_AREA.match(line)]
    if not areas or areas[-1].group(1) != top:
        raise MappingError(f"yosys: the stat report has no chip area of {top}")
    try:
        area = float(areas[-1].group(2))
    except ValueError:
        raise MappingError(f"yosys: chip area {areas[-1].group(2)!r} is not a number") from None
    return cells, area


# opensta report

REPORT_NUMBER = r"(-?\d+(?:\.\d+)?)"
ARRIVAL = re.compile(rf"^\s*{REPORT_NUMBER}\s+data arrival time$")
SLACK = re.compile(rf"^\s*{REPORT_NUMBER}\s+slack \((MET|VIOLATED)\)$")


@dataclass
class TimedPath:
    startpoint: str
    endpoint: str
    arrival: float
    slack: float
    met: bool


def worst_path(text):
    """Startpoint, endpoint, arrival and slack of the one path of report_checks."""
    if not text:
        raise MappingError("sta: no report")
    if "No paths found." in text:
        raise MappingError("sta: report_checks found no path")
    found = {}
    for line in text.splitlines():
        for key in ("Startpoint", "Endpoint"):
            if line.startswith(f"{key}: "):
                found.setdefault(key, line.split(": ", 1)[1].strip())
        match = ARRIVAL.match(line)
        if match:
            found.setdefault("arrival", float(match.group(1)))
        match = SLACK.match(line)
        if match:
            found.setdefault("slack", (float(match.group(1)), match.group(2) == "MET"))
    missing = [key for key in ("Startpoint", "Endpoint", "arrival", "slack") if key not in found]
    if missing:
        raise MappingError(f"sta: the path report has no {', '.join(missing)}")
    return TimedPath(found["Startpoint"], found["Endpoint"], found["arrival"], *found["slack"])


# runs

@dataclass
class Verdict:
    problems: list[str] = field(default_factory=list)
    notes: Counter = field(default_factory=Counter)
    cells: Counter = field(default_factory=Counter)
    area: float | None = None
    path: TimedPath | None = None


def judge(yosys_log, sta_log, netlist, library_cells, top=TOP, paths=()):
    """Verdict on the texts of both logs and the mapped netlist, where None stands for a missing file."""
    verdict = Verdict()
    problems, verdict.notes = log_problems(yosys_log, "yosys", ABC_NOTES, paths)
    verdict.problems += problems
    verdict.problems += log_problems(sta_log, "sta", (), paths)[0]
    try:
        verdict.cells = netlist_cells(netlist, top)
        verdict.problems += cell_problems(verdict.cells, library_cells)
    except MappingError as error:
        verdict.problems.append(str(error))
    if yosys_log:
        try:
            listed, verdict.area = stat_cells(yosys_log, top)
            if verdict.cells and listed != verdict.cells:
                verdict.problems.append("yosys: the stat cell list differs from the mapped netlist")
        except MappingError as error:
            verdict.problems.append(str(error))
    if sta_log:
        try:
            verdict.path = worst_path(sta_log)
        except MappingError as error:
            verdict.problems.append(str(error))
    return verdict


def run_tool(tool, command, environment, log, folder):
    """Runs a tool with its output in log and returns the problems of a missing tool or a bad exit."""
    if shutil.which(tool) is None:
        return [f"{tool}: not found on PATH"]
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=folder,
                                    stdin=subprocess.DEVNULL)
    except OSError as error:
        return [f"{tool}: {error}"]
    if result.returncode < 0:
        return [f"{tool}: killed by signal {-result.returncode}"]
    if result.returncode:
        return [f"{tool}: exited with status {result.returncode}"]
    return []


def read_text(path):
    return path.read_text(errors="replace") if path.is_file() else None


def mapping_path(build, kit_name, corner_name):
    return Path(build) / "mapping" / kit_name / corner_name


def run(arguments):
    kit = load_kit(arguments.kit)
    kit.corner(arguments.corner)
    library = Path(arguments.build) / "lib" / kit.name / arguments.corner / f"{kit.name}_{arguments.corner}.lib"
    folder = mapping_path(arguments.build, kit.name, arguments.corner)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.v"
    logs = {"yosys": folder / "yosys.log", "sta": folder / "sta.log"}
    summary = folder / "summary.json"
    for path in (netlist, summary, *logs.values()):
        path.unlink(missing_ok=True)

    problems, library_cells, unit = [], set(), None
    try:
        group = read_library(library)
        library_cells = {cell.name for cell in group.children("cell")}
        unit = time_scale(group.require("time_unit"), group.where())
    except LibertyError as error:
        problems.append(f"library: {error}")
    environment = dict(os.environ, LIBERTY=str(library), NETLIST=str(netlist), DESIGN=str(DESIGN), TOP=TOP)
    if not problems:
        problems += run_tool("yosys", ["yosys", "-c", str(SYNTH_SCRIPT)], environment, logs["yosys"], folder)
    if netlist.is_file():
        problems += run_tool("sta", ["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], environment,
                             logs["sta"], folder)

    verdict = judge(read_text(logs["yosys"]), read_text(logs["sta"]), read_text(netlist), library_cells,
                    paths=(library, folder, DESIGN, SYNTH_SCRIPT, STA_SCRIPT))
    problems += verdict.problems
    data = {
        "kit": kit.name, "corner": arguments.corner, "library": str(library), "design": str(DESIGN), "top": TOP,
        "passed": not problems, "problems": problems, "cells": dict(sorted(verdict.cells.items())),
        "cell_count": sum(verdict.cells.values()), "area": verdict.area,
        "notes": [{"line": line, "count": count} for line, count in sorted(verdict.notes.items())],
        "time_unit": unit, "worst_path": None if verdict.path is None else {
            "startpoint": verdict.path.startpoint, "endpoint": verdict.path.endpoint,
            "arrival": verdict.path.arrival, "slack": verdict.path.slack, "met": verdict.path.met},
        "logs": {tool: str(path) for tool, path in logs.items()}, "netlist": str(netlist),
    }
    write_atomic(summary, json.dumps(data, indent=1))

    for cell, count in sorted(verdict.cells.items()):
        print(f"  {count:4d}  {cell}")
    area = "" if verdict.area is None else f", area {verdict.area:g} um2"
    print(f"{TOP}: {sum(verdict.cells.values())} cells{area}")
    if verdict.path is not None and unit is not None:
        nanoseconds = unit / 1e-9
        print(f"worst path {verdict.path.startpoint} -> {verdict.path.endpoint}: arrival "
              f"{verdict.path.arrival * nanoseconds:.4g} ns, slack {verdict.path.slack * nanoseconds:.4g} ns")
    for line in problems:
        print(f"error: {line}", file=sys.stderr)
    print(f"map {'passed' if not problems else 'failed'}: {summary}")
    return 0 if not problems else 1
