import json
from pathlib import Path

import pytest

from brisk_victim import cli, pending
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
    listed = tmp_path / "pending"
    listed.write_text("release1:cell:one  not built: one cell is missing\n")
    assert cli.main(["--pending", str(listed), "release"]) == 1
    assert "no release while signoff/pending holds 1 rows" in capsys.readouterr().err
    listed.write_text("# nothing is open\n")
    assert cli.main(["--pending", str(listed), "release"]) == 0


def test_pending_command_fails_on_an_accuracy_row(tmp_path, capsys):
    listed = tmp_path / "pending"
    listed.write_text("sky130hd:reference:tt/plain  median error is 31 % against the kit\n")
    assert cli.main(["--pending", str(listed), "pending", "--signoff", str(tmp_path)]) == 1
    assert "is an accuracy gate" in capsys.readouterr().err


# left-out crosstalk tables against the build

XTALK_LIST = CASES / "pending_xtalk.txt"
PLAYED_KEY, HELD_KEY = (row.key for row in read(XTALK_LIST))


def xtalk_case(tmp_path, ratio="1.91", held=None, played=True, listed=XTALK_LIST):
    """A build of a21oi_1's tables and its sign-off folder, from the case files; held = (passed, ratio, problems)
    replaces the held-out verdict of HELD_KEY."""
    build, signoff = tmp_path / "build", tmp_path / "signoff"
    results = build / "xtalk" / "sky130hd" / "tt" / f"{AOI}.json"
    results.parent.mkdir(parents=True)
    data = json.loads((CASES / "pending_xtalk_results.json").read_text())
    if held is not None:
        verdict = data["verdicts"][HELD_KEY]
        verdict.update(passed=held[0], problems=held[2], worst=dict(verdict["worst"], ratio=held[1]))
    results.write_text(json.dumps(data))
    figures = signoff / "spec" / "xtalk_a21oi_1" / "tt" / pending.PLAYED_BACK
    figures.parent.mkdir(parents=True)
    if played:
        figures.write_text((CASES / "pending_played_back.csv").read_text().replace(",1.91\n", f",{ratio}\n"))
    return ["--build", str(build), "--pending", str(listed), "pending", "--signoff", str(signoff)]


def test_listed_tables_that_still_miss_pass(tmp_path, capsys):
    assert cli.main(xtalk_case(tmp_path)) == 0
    out = capsys.readouterr().out
    assert f"misses at playback by 1.91 times its bound: {PLAYED_KEY}" in out
    assert f"misses its gate by 18.8 times its bound: {HELD_KEY}" in out


@pytest.mark.parametrize("ratio, status", [("0.10", 1), ("1.0", 1), ("1.01", 0), ("1.2", 0)])
def test_playback_row_fails_within_its_bound(tmp_path, capsys, ratio, status):
    assert cli.main(xtalk_case(tmp_path, ratio=ratio)) == status
    printed = capsys.readouterr()
    if status:
        assert f"error: {PLAYED_KEY}: played back at {float(ratio):.3g} of its bound" in printed.err
    else:
        assert f"misses at playback by {float(ratio):.3g} times its bound: {PLAYED_KEY}" in printed.out
        assert "error:" not in printed.err


@pytest.mark.parametrize("ratio, status", [(0.10, 1), (1.0, 1), (1.01, 0), (1.2, 0)])
def test_held_out_row_fails_once_its_verdict_passed(tmp_path, capsys, ratio, status):
    assert cli.main(xtalk_case(tmp_path, held=(ratio <= 1.0, ratio, []))) == status
    printed = capsys.readouterr()
    if status:
        assert f"error: {HELD_KEY}: its gate passed at every held-out point and judged node, worst {ratio:.3g}" in printed.err
    else:
        assert f"misses its gate by {ratio:.3g} times its bound: {HELD_KEY}" in printed.out


def test_held_out_row_that_passes_on_its_errors_but_hit_a_limit_still_misses(tmp_path):
    assert cli.main(xtalk_case(tmp_path, held=(False, 0.10, ["grid refinement hit its point limit"]))) == 0


@pytest.mark.parametrize("ratio", ["1.9l", "nan", "-0.5", ""])
def test_garbled_playback_figure_fails(tmp_path, capsys, ratio):
    assert cli.main(xtalk_case(tmp_path, ratio=ratio)) == 1
    assert f"error: {PLAYED_KEY}: " in capsys.readouterr().err


@pytest.mark.parametrize("held", [("no", 18.83, []), (False, "1.2x", []), (True, 1.2, []), (True, 0.5, "none")],
                         ids=["passed not a truth value", "garbled ratio", "passed beyond the bound",
                              "problems not a list"])
def test_garbled_held_out_verdict_fails(tmp_path, capsys, held):
    assert cli.main(xtalk_case(tmp_path, held=held)) == 1
    assert f"error: {HELD_KEY}: " in (err := capsys.readouterr().err) and f"garbled verdict of {HELD_KEY}" in err


def test_garbled_results_file_fails(tmp_path, capsys):
    arguments = xtalk_case(tmp_path)
    results = tmp_path / "build" / "xtalk" / "sky130hd" / "tt" / f"{AOI}.json"
    results.write_text(results.read_text()[:-20])
    assert cli.main(arguments) == 1
    assert f"error: {HELD_KEY}: {results}: garbled crosstalk results" in capsys.readouterr().err


def test_missing_figure_and_verdict_fail(tmp_path, capsys):
    arguments = xtalk_case(tmp_path, played=False)
    (tmp_path / "build" / "xtalk" / "sky130hd" / "tt" / f"{AOI}.json").unlink()
    assert cli.main(arguments) == 1
    err = capsys.readouterr().err
    assert f"error: {PLAYED_KEY}: no played-back figure in" in err
    assert f"error: {HELD_KEY}: " in err and "no crosstalk results" in err


def test_verdict_missing_from_the_results_fails(tmp_path, capsys):
    arguments = xtalk_case(tmp_path)
    results = tmp_path / "build" / "xtalk" / "sky130hd" / "tt" / f"{AOI}.json"
    data = json.loads(results.read_text())
    del data["verdicts"][HELD_KEY]
    results.write_text(json.dumps(data))
    assert cli.main(arguments) == 1
    assert f"no verdict of {HELD_KEY}" in capsys.readouterr().err


def test_missing_signoff_folder_fails(tmp_path, capsys):
    arguments = xtalk_case(tmp_path)
    arguments[-1] = str(tmp_path / "absent")
    assert cli.main(arguments) == 1
    assert f"error: {PLAYED_KEY}: {tmp_path / 'absent'}: no sign-off folder" in capsys.readouterr().err


def test_table_played_back_by_two_benches_fails(tmp_path, capsys):
    arguments = xtalk_case(tmp_path)
    other = tmp_path / "signoff" / "spec" / "xtalk_mux2_2" / "tt" / pending.PLAYED_BACK
    other.parent.mkdir(parents=True)
    other.write_text((CASES / "pending_played_back.csv").read_text())
    assert cli.main(arguments) == 1
    assert "was played back twice" in capsys.readouterr().err


def test_sample_prints_the_rows_it_did_not_check_and_passes(tmp_path, capsys):
    # the sample's build holds no a21oi_1 results and its sign-off played back no a21oi_1 table
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    assert cli.main(["--build", str(tmp_path / "build"), "--pending", str(XTALK_LIST), "pending", "--signoff",
                     str(signoff), "--sample"]) == 0
    out = capsys.readouterr().out
    assert f"not checked by this sample: {PLAYED_KEY}" in out
    assert f"not checked by this sample: {HELD_KEY}" in out


def test_sample_checks_its_own_victims(tmp_path, capsys):
    key = f"xtalk:sky130hd/tt/{INVERTER}/glitch_peak/Y/A=1/short"
    listed = tmp_path / "pending"
    listed.write_text(XTALK_LIST.read_text() + f"{key}  misses: 31.2 mV against 30 mV at a held-out point\n")
    arguments = xtalk_case(tmp_path, listed=listed) + ["--sample"]
    results = tmp_path / "build" / "xtalk" / "sky130hd" / "tt" / f"{INVERTER}.json"
    results.write_text(json.dumps({"verdicts": {key: {"kind": "glitch_peak", "passed": True, "problems": [],
                                                      "worst": {"ratio": 0.4}, "listed": True}}}))
    assert cli.main(arguments) == 1
    printed = capsys.readouterr()
    assert f"error: {key}: its gate passed at every held-out point and judged node, worst 0.4" in printed.err
    assert f"not checked by this sample: {HELD_KEY}" in printed.out


def test_row_of_a_cell_that_is_no_victim_fails(tmp_path, capsys):
    key = "xtalk:sky130hd/tt/sky130_fd_sc_hd__nand2_1/glitch_peak/Y/A=1,B=1/short"
    listed = tmp_path / "pending"
    listed.write_text(f"{key}  misses: 31.2 mV against 30 mV at a held-out point\n")
    assert cli.main(["--pending", str(listed), "pending", "--signoff", str(tmp_path), "--sample"]) == 1
    assert "sky130_fd_sc_hd__nand2_1 is not a crosstalk victim of sky130hd" in capsys.readouterr().err
