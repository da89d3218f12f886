from pathlib import Path

import pytest

from brisk_victim import pending
from brisk_victim.pending import PendingError, accuracy_rows, group_key, left_out, problems, read

CASES = Path(__file__).parent / "cases"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
AOI = "sky130_fd_sc_hd__a21oi_1"


def listed(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return read(path)


# reading

def test_read_skips_comments_and_blank_lines():
    rows = read(CASES / "pending_left_out.txt")
    assert len(rows) == 7
    first = rows[0]
    assert (first.name, first.check, first.item) == ("sky130hd", "liberty", f"{AOI}/tt/present")
    assert first.reason == "unseen slew error of 7.4 % on B1 rise"
    assert first.line == 2
    assert rows[-1].key == "release1:power:leakage" and rows[-1].line == 8


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="the pending list is missing"):
        read(tmp_path / "pending")


def test_two_word_reason_fails():
    with pytest.raises(PendingError, match=r"pending_two_words.txt:3: release1:power:internal needs a reason"):
        read(CASES / "pending_two_words.txt")


def test_missing_reason_fails(tmp_path):
    with pytest.raises(PendingError, match=r":1: release1:power:leakage needs a reason"):
        listed(tmp_path, "release1:power:leakage")


def test_duplicate_key_fails():
    with pytest.raises(PendingError, match=r"pending_twice.txt:3: release1:power:leakage stands twice"):
        read(CASES / "pending_twice.txt")


def test_key_without_colon_fails():
    with pytest.raises(PendingError, match=r"pending_no_colon.txt:2: key 'release1-power-internal' has no"):
        read(CASES / "pending_no_colon.txt")


# accuracy gates

@pytest.mark.parametrize("line", [
    "sky130hd:reference  the plain reference run is off",
    f"sky130hd:arcs:{AOI}  the B1 arc misses its bound",
    "sky130hd:spec:R4  the spec row is not met",
    "asap7:arcs:INVx1_ASAP7_75t_R  the A arc misses its bound",
    "release1:report:median  the median error is too high",
    "release1:report:unseen  unseen errors are above the bound",
    "release1:report:unseen  tool broke: sta crashed on it",
])
def test_accuracy_rows_are_flagged(tmp_path, line):
    rows = listed(tmp_path, line)
    assert accuracy_rows(rows) == rows
    assert any("is an accuracy gate" in message for message in problems(rows, "pending"))


@pytest.mark.parametrize("line", [
    "release1:report:unseen  not built: the unseen histogram is not written",
    "release1:report:median  Not built: the median table is not written",
    "release1:paths:two-stage  tool: the path bench needs a tool not on this machine",
    "sky130hd:liberty:x/tt/present  unseen delay error of 6.1 %",
    "release1:power:leakage  not built: leakage power is not measured",
])
def test_other_rows_are_not_accuracy_gates(tmp_path, line):
    assert accuracy_rows(listed(tmp_path, line)) == []


# problems

def test_release_row_must_say_not_built(tmp_path):
    rows = listed(tmp_path, "release2:kit:other  the kit is not described yet")
    assert problems(rows, "pending") == [
        "pending:1: release2:kit:other: a release row says 'not built' or 'tool:' first"]


@pytest.mark.parametrize("key", [
    f"omit:sky130hd/tt/{AOI}/B1/Y/negative_unate",
    f"sky130hd:liberty:{AOI}/tt/present",
])
def test_left_out_part_names_its_error(tmp_path, key):
    rows = listed(tmp_path, f"{key}  the model misses this group")
    assert problems(rows, "pending") == [f"pending:1: {key}: a part left out names its measured error"]
    assert problems(listed(tmp_path, f"{key}  unseen delay error of 12.3 % on B1 rise"), "pending") == []
    assert problems(listed(tmp_path, f"{key}  unseen slew error 2.6 ps on B1 fall"), "pending") == []


def test_case_file_has_no_problems():
    assert problems(read(CASES / "pending_left_out.txt")) == []


def test_committed_list_passes():
    path = pending.PENDING
    assert path.is_file()
    assert problems(read(path), path) == []


# left out

def test_left_out_cells_and_groups():
    rows = read(CASES / "pending_left_out.txt")
    assert left_out(rows, "sky130hd", "tt") == ({AOI}, {(AOI, "A2", "Y", "negative_unate")})
    assert left_out(rows, "sky130hd", "ss") == ({INVERTER}, {(AOI, "A1", "Y", "negative_unate")})
    assert left_out(rows, "asap7", "TT") == ({"INVx1_ASAP7_75t_R"}, {("INVx1_ASAP7_75t_R", "A", "Y",
                                                                     "negative_unate")})
    assert left_out(rows, "nokit", "tt") == (set(), set())


def test_group_key_reads_back(tmp_path):
    key = group_key("sky130hd", "tt", AOI, "B1", "Y", "negative_unate")
    rows = listed(tmp_path, f"{key}  unseen delay error of 5.3 % on B1 rise")
    assert left_out(rows, "sky130hd", "tt") == (set(), {(AOI, "B1", "Y", "negative_unate")})


def test_garbled_omit_row_fails():
    rows = read(CASES / "pending_garbled_omit.txt")
    with pytest.raises(PendingError, match=f"omit row omit:sky130hd/tt/{AOI}/Y/negative_unate is not"):
        left_out(rows, "sky130hd", "tt")


def test_bare_omit_row_fails(tmp_path):
    with pytest.raises(PendingError, match="is not omit:KIT/CORNER"):
        left_out(listed(tmp_path, "omit:  unseen delay error of 5.3 %"), "sky130hd", "tt")


def test_garbled_omit_row_names_its_line():
    rows = read(CASES / "pending_garbled_omit.txt")
    with pytest.raises(PendingError, match=r"pending_garbled_omit.txt:2: "):
        left_out(rows, "sky130hd", "tt")


def test_release_refuses_while_a_row_stands(tmp_path, capsys):
    from brisk_victim import cli

    listed = tmp_path / "pending"
    listed.write_text("release1:cell:one  not built: one cell is missing\n")
    assert cli.main(["--pending", str(listed), "release"]) == 1
    assert "no release while signoff/pending holds 1 rows" in capsys.readouterr().err
    listed.write_text("# nothing is open\n")
    assert cli.main(["--pending", str(listed), "release"]) == 0


def test_pending_command_fails_on_an_accuracy_row(tmp_path, capsys):
    from brisk_victim import cli

    listed = tmp_path / "pending"
    listed.write_text("sky130hd:reference:tt/plain  median error is 31 % against the kit\n")
    assert cli.main(["--pending", str(listed), "pending"]) == 1
    assert "is an accuracy gate" in capsys.readouterr().err
