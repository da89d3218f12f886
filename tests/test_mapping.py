import json
import os
import stat
from collections import Counter
from pathlib import Path

import pytest

from brisk_victim import cli, mapping
from brisk_victim.liberty import read_library

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = {cell.name for cell in read_library(CASES / "mapping_library.lib").children("cell")}
CELLS = Counter({"sky130_fd_sc_hd__a21oi_1": 1, "sky130_fd_sc_hd__clkinv_8": 1, "sky130_fd_sc_hd__nand2_1": 2})

# one line of each listed ABC note as ABC prints it
NOTE_LINES = {
    "combinational": 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
    "full adder": 'ABC: Warning: Detected 1 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").',
}


def case(name):
    return (CASES / name).read_text()


def judged(**texts):
    """Verdict on the clean cases with the given texts in their place; None stands for a missing file."""
    for name, file in (("yosys", "mapping_yosys.txt"), ("sta", "mapping_sta.txt"), ("netlist", "mapping_netlist.v")):
        texts.setdefault(name, case(file))
    return mapping.judge(texts["yosys"], texts["sta"], texts["netlist"], LIBRARY)


def with_line(text, line):
    after = "ABC: + scorr \n"
    assert after in text
    return text.replace(after, after + line + "\n", 1)


# logs and reports

def test_clean_logs_pass():
    verdict = judged()
    assert verdict.problems == []
    assert verdict.cells == CELLS
    assert verdict.area == pytest.approx(28.7792)
    assert verdict.path.arrival == pytest.approx(0.1914)
    assert verdict.path.slack == pytest.approx(9.8086) and verdict.path.met
    assert verdict.path.endpoint.startswith("result[0] ")


def test_every_note_has_a_line():
    assert len(NOTE_LINES) == len(mapping.ABC_NOTES)
    for pattern, reason in mapping.ABC_NOTES:
        assert reason
        assert [line for line in NOTE_LINES.values() if pattern.fullmatch(line)]


@pytest.mark.parametrize("name", sorted(NOTE_LINES))
def test_listed_note_alone_passes(name):
    line = NOTE_LINES[name]
    verdict = judged(yosys=with_line(case("mapping_yosys.txt"), line))
    assert verdict.problems == []
    assert verdict.notes == Counter({line: 1})


@pytest.mark.parametrize("line", [
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").!',
    'Warning: The network is combinational (run "fraig" or "fraig_sweep").',
    'ABC: Warning: Detected 2 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").',
    'ABC: Warning: Detected 1 multi-output cells (for example, "sky130_fd_sc_hd__fa_2").',
    "ABC: Warning: Detected 1 multi-output cells.",
])
def test_note_near_misses_fail(line):
    assert judged(yosys=with_line(case("mapping_yosys.txt"), line)).problems


@pytest.mark.parametrize("tool, line", [
    ("yosys", "Warning: Replacing memory \\ram with list of registers."),
    ("yosys", "Warnings: 1 unique messages, 1 total"),
    ("sta", "Warning 198: adder4_mux.v line 20, module sky130_fd_sc_hd__nand2_1 not found. "
            "Creating black box for _5_."),
    ("yosys", "ERROR: ABC script did not complete successfully"),
    ("yosys", "** cmd error: aborting 'source abc.script'"),
    ("sta", "Error: 171 adder4_mux.v line 12, syntax error"),
])
def test_extra_warning_or_error_fails(tool, line):
    text = case(f"mapping_{tool}.txt")
    verdict = judged(**{tool: line + "\n" + text})
    assert verdict.problems == [f"{tool} log line 1: {line}"]


def test_folder_name_is_not_a_warning():
    text = with_line(case("mapping_yosys.txt"), "ABC: + read_lib -w /tmp/error/sky130hd_tt.lib ")
    assert mapping.log_problems(text, "yosys", mapping.ABC_NOTES, [Path("/tmp/error/sky130hd_tt.lib")])[0] == []
    assert mapping.log_problems(text, "yosys", mapping.ABC_NOTES)[0]


@pytest.mark.parametrize("tool", ["yosys", "sta"])
@pytest.mark.parametrize("text, problem", [(None, "no log"), ("", "the log is empty"), ("\n  \n", "the log is empty")])
def test_missing_or_empty_log_fails(tool, text, problem):
    assert f"{tool}: {problem}" in judged(**{tool: text}).problems


@pytest.mark.parametrize("text, reason", [
    ("No paths found.\n", "found no path"),
    (case("mapping_sta.txt").replace("slack (MET)", "slack"), "has no slack"),
    ("\n".join(line for line in case("mapping_sta.txt").splitlines() if not line.startswith("Startpoint")),
     "has no Startpoint"),
    (case("mapping_sta.txt").replace("   data arrival time", "   data time"), "has no arrival"),
])
def test_report_without_a_path_fails(text, reason):
    assert any(reason in problem for problem in judged(sta=text).problems)


def test_violated_slack_is_read():
    text = case("mapping_sta.txt").replace("9.8086   slack (MET)", "-0.0100   slack (VIOLATED)")
    path = mapping.worst_path(text)
    assert path.slack == pytest.approx(-0.01) and not path.met


# stat report

@pytest.mark.parametrize("old, new, reason", [
    ("=== adder4_mux ===", "=== other ===", "no stat report on adder4_mux"),
    ("        4   28.779 cells\n", "", "no cell count"),
    ("        2    7.507   sky130_fd_sc_hd__nand2_1\n", "", "stat lists 2 cells against a total of 4"),
    ("   Chip area for module '\\adder4_mux': 28.779200\n", "", "no chip area"),
    ("   Chip area for module '\\adder4_mux': 28.779200", "   Chip area for module '\\adder4_mux': area",
     "not a number"),
])
def test_stat_report_faults(old, new, reason):
    text = case("mapping_yosys.txt")
    assert old in text
    with pytest.raises(mapping.MappingError, match=reason):
        mapping.stat_cells(text.replace(old, new))


def test_stat_without_cell_list_fails():
    text = case("mapping_yosys.txt")
    start = text.index("        1    5.005")
    end = text.index("\n\n", start)
    with pytest.raises(mapping.MappingError, match="no cell list"):
        mapping.stat_cells(text[:start] + text[end + 1:])


def test_stat_differing_from_netlist_fails():
    text = case("mapping_yosys.txt").replace("        2    7.507   sky130_fd_sc_hd__nand2_1",
                                             "        1    3.754   sky130_fd_sc_hd__nand2_1\n"
                                             "        1    3.754   sky130_fd_sc_hd__nand2_2")
    assert judged(yosys=text).problems == ["yosys: the stat cell list differs from the mapped netlist"]


# netlist

AND_CELL = "  \\$_AND_  _8_ (\n    .A(a[1]),\n    .B(b[1]),\n    .Y(result[1])\n  );\n"


def test_unmapped_yosys_cell_fails():
    netlist = case("mapping_netlist.v").replace("  assign result", AND_CELL + "  assign result")
    verdict = judged(netlist=netlist)
    assert "Yosys internal cell $_AND_ left unmapped (1)" in verdict.problems


def test_cell_outside_library_fails():
    netlist = case("mapping_netlist.v").replace("sky130_fd_sc_hd__clkinv_8 _4_", "sky130_fd_sc_hd__xor2_1 _4_")
    assert "cell sky130_fd_sc_hd__xor2_1 (1) is not in the written library" in judged(netlist=netlist).problems


@pytest.mark.parametrize("old, new, reason", [
    ("endmodule", "", "module adder4_mux is not closed"),
    ("module adder4_mux(", "module other(", "modules other, expected only adder4_mux"),
    ("assign carry_out = _2_;", "assign carry_out = _2_ & a[1];", "logic left in"),
    ("assign carry_out = _2_;", "assign carry_out = select ? _2_ : a[1];", "logic left in"),
    ("    .A(select),\n", "    .A(select)\n    .Q(select),\n", "unparsed statement"),
    ("  wire _0_;\n", "  always @(a) ;\n", "unparsed statement"),
    ("  sky130_fd_sc_hd__nand2_1 _5_ (", "  sky130_fd_sc_hd__nand2_1 (", "unparsed statement"),
])
def test_garbled_netlist_fails(old, new, reason):
    text = case("mapping_netlist.v")
    assert old in text
    with pytest.raises(mapping.MappingError, match=reason):
        mapping.netlist_cells(text.replace(old, new))


def test_netlist_without_cells_fails():
    text = case("mapping_netlist.v")
    start, end = text.index("  sky130_fd_sc_hd__clkinv_8"), text.index("  assign result")
    with pytest.raises(mapping.MappingError, match="has no cells"):
        mapping.netlist_cells(text[:start] + text[end:])


@pytest.mark.parametrize("text", [None, "", "module adder4_mux(a);\n"])
def test_missing_or_empty_netlist_fails(text):
    assert judged(netlist=text).problems


# tool runs

def fake_tool(folder, name, body):
    path = folder / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


@pytest.mark.parametrize("body, problem", [
    ("exit 3", "yosys: exited with status 3"),
    ("kill -9 $$", "yosys: killed by signal 9"),
    ("", None),
])
def test_tool_exit(tmp_path, monkeypatch, body, problem):
    fake_tool(tmp_path, "yosys", body)
    monkeypatch.setenv("PATH", str(tmp_path))
    problems = mapping.run_tool("yosys", ["yosys"], dict(os.environ), tmp_path / "yosys.log", tmp_path)
    assert problems == ([] if problem is None else [problem])


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert mapping.run_tool("sta", ["sta"], dict(os.environ), tmp_path / "sta.log", tmp_path) == [
        "sta: not found on PATH"]
    assert not (tmp_path / "sta.log").exists()


def fake_build(tmp_path, monkeypatch, yosys_body):
    build = tmp_path / "build"
    library = build / "lib" / "sky130hd" / "tt" / "sky130hd_tt.lib"
    library.parent.mkdir(parents=True)
    library.write_text(case("mapping_library.lib"))
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "yosys", yosys_body)
    fake_tool(tools, "sta", f"cat {CASES / 'mapping_sta.txt'}")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    return build


def summary(build):
    return json.loads((build / "mapping" / "sky130hd" / "tt" / "summary.json").read_text())


def test_map_command_with_stand_in_tools(tmp_path, monkeypatch, capsys):
    build = fake_build(tmp_path, monkeypatch,
                       f'cat {CASES / "mapping_yosys.txt"}\ncp {CASES / "mapping_netlist.v"} "$NETLIST"')
    assert cli.main(["--build", str(build), "map", "--kit", "sky130hd", "--corner", "tt"]) == 0
    data = summary(build)
    assert data["passed"] and data["problems"] == []
    assert data["cells"] == dict(CELLS) and data["cell_count"] == 4
    assert data["worst_path"]["arrival"] == pytest.approx(0.1914)
    printed = capsys.readouterr().out
    assert "     2  sky130_fd_sc_hd__nand2_1" in printed and "arrival 0.1914 ns" in printed


def test_map_command_without_netlist_fails(tmp_path, monkeypatch):
    build = fake_build(tmp_path, monkeypatch, f'cat {CASES / "mapping_yosys.txt"}')
    assert cli.main(["--build", str(build), "map", "--kit", "sky130hd", "--corner", "tt"]) == 1
    data = summary(build)
    assert not data["passed"]
    assert "no mapped netlist" in data["problems"] and "sta: no log" in data["problems"]


def test_map_command_removes_old_results(tmp_path, monkeypatch):
    build = fake_build(tmp_path, monkeypatch, "exit 1")
    folder = build / "mapping" / "sky130hd" / "tt"
    folder.mkdir(parents=True)
    (folder / "adder4_mux.v").write_text(case("mapping_netlist.v"))
    (folder / "sta.log").write_text(case("mapping_sta.txt"))
    assert cli.main(["--build", str(build), "map", "--kit", "sky130hd", "--corner", "tt"]) == 1
    assert "yosys: exited with status 1" in summary(build)["problems"]
    assert not (folder / "adder4_mux.v").exists() and not (folder / "sta.log").exists()


def test_map_command_without_library_fails(tmp_path):
    assert cli.main(["--build", str(tmp_path), "map", "--kit", "sky130hd", "--corner", "tt"]) == 1
    assert any(problem.startswith("library: ") for problem in summary(tmp_path)["problems"])


def test_map_command_unknown_kit_fails(tmp_path):
    assert cli.main(["--build", str(tmp_path), "map", "--kit", "nokit", "--corner", "tt"]) == 1


# written library

@pytest.mark.built
@pytest.mark.tools
def test_map_on_written_library():
    build = Path(os.environ.get("BRISK_VICTIM_BUILD", ROOT / "build"))
    assert cli.main(["--build", str(build), "map", "--kit", "sky130hd", "--corner", "tt"]) == 0
    data = summary(build)
    assert data["passed"] and data["cell_count"] > 0
    assert not [cell for cell in data["cells"] if cell.startswith("$")]
