import subprocess
import sys
import time
import re
from concurrent.futures import Executor, Future, ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import pytest

from brisk_victim import decks, runner
from brisk_victim.cache import Cache
from brisk_victim.decks import LEVEL_NAMES, DeckError, number, read_stage, stage_deck
from brisk_victim.kit import load_kit
from brisk_victim.runner import (Outcome, SimulationError, simulate_pin_capacitance, simulate_stages,
                                 spiceinit_text)
from brisk_victim.stage import MIDDLE, Arc, StagePoint
from brisk_victim.waveform import delay, ramp_times

from test_decks import cut_cell

CASES = Path(__file__).parent / "cases"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
ARC = Arc(INVERTER, "A", "Y", "negative_unate", ())
LOADS = (5e-15, 10e-15, 20e-15, 40e-15)
CRASH = (sys.executable, str(CASES / "runner_crash.py"))


def point(edge="rise", load=10e-15, resistance=1000.0, transition=60e-12):
    return StagePoint("sky130hd", "tt", ARC, edge, ramp_times(transition, 0.2, 0.8), load, resistance)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130hd")


@pytest.fixture(scope="module")
def prepared(kit, tmp_path_factory):
    return {INVERTER: cut_cell(kit, INVERTER, tmp_path_factory.mktemp("cells"))}


def single_run(kit, item, prepared, folder):
    """One point as its own deck, run by plain ngspice."""
    deck = stage_deck(kit, "tt", item, prepared[INVERTER])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text(kit))
    (folder / "single.sp").write_text(deck.text)
    completed = subprocess.run(["ngspice", "-b", "single.sp"], cwd=folder, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    return read_stage(deck, completed.stdout)


@pytest.fixture(scope="module")
def reference(kit, prepared, tmp_path_factory):
    points = [point(load=load) for load in LOADS]
    results = simulate_stages(kit, "tt", points, prepared, cache=None, run_root=tmp_path_factory.mktemp("run"),
                              jobs=1)
    assert [result.status for result in results] == ["ok"] * len(LOADS)
    return points, results


@pytest.mark.ngspice
def test_batch_matches_single_point_decks(kit, prepared, reference, tmp_path):
    points, results = reference
    assert [result.runs for result in results] == [1] * len(LOADS)
    for index in (0, 3):
        alone = single_run(kit, points[index], prepared, tmp_path / f"single-{index}")
        assert alone == pytest.approx(results[index].output_times, rel=1e-3)
    delays = [delay(item.input_times, result.output_times) for item, result in zip(points, results)]
    assert delays == sorted(delays)


@pytest.mark.ngspice
def test_negative_delay_point(kit, prepared, tmp_path):
    item = point(load=0.5e-15, transition=1.5e-9)
    result, = simulate_stages(kit, "tt", [item], prepared, cache=None, run_root=tmp_path, jobs=1)
    assert result.ok
    assert delay(item.input_times, result.output_times) < 0.0
    assert result.output_times[0] < item.input_times[MIDDLE]


@pytest.mark.ngspice
def test_a_crash_in_a_batch_reruns_its_points_alone(kit, prepared, reference, tmp_path, monkeypatch):
    points, expected = reference
    monkeypatch.setenv("RUNNER_CRASH_LOAD", number(LOADS[2]))
    monkeypatch.setenv("RUNNER_CRASH_BATCH_ONLY", "1")
    results = simulate_stages(kit, "tt", points, prepared, cache=None, run_root=tmp_path, jobs=1, command=CRASH)
    assert [result.status for result in results] == ["ok"] * len(LOADS)

    # ngspice's buffered output may or may not carry the points finished before the kill
    assert [result.runs for result in results][2:] == [2, 2]
    assert all(result.runs in (1, 2) for result in results[:2])
    for result, reference_result in zip(results, expected):
        assert result.output_times == reference_result.output_times


@pytest.mark.ngspice
def test_a_point_that_crashes_fails_alone(kit, prepared, reference, tmp_path, monkeypatch):
    points, expected = reference
    monkeypatch.setenv("RUNNER_CRASH_LOAD", number(LOADS[1]))
    monkeypatch.delenv("RUNNER_CRASH_BATCH_ONLY", raising=False)
    results = simulate_stages(kit, "tt", points, prepared, cache=None, run_root=tmp_path, jobs=2, command=CRASH)
    assert [result.status for result in results] == ["ok", "failed", "ok", "ok"]
    assert results[1].output_times is None
    assert "ngspice exit -9 before the point finished" in results[1].log
    for index in (0, 2, 3):
        assert results[index].output_times == expected[index].output_times


@pytest.mark.ngspice
def test_an_unsettled_point_runs_again_with_a_longer_stop(kit, prepared, reference, tmp_path):
    points, expected = reference
    result, = simulate_stages(kit, "tt", [point(load=LOADS[3], resistance=1.0)], prepared, cache=None,
                              run_root=tmp_path, jobs=1)
    assert result.ok
    assert 2 <= result.runs <= 4
    assert result.output_times == pytest.approx(expected[3].output_times, rel=5e-3)


@pytest.mark.ngspice
def test_a_point_that_never_settles_fails(kit, prepared, tmp_path):
    cache = Cache(tmp_path / "cache")
    result, = simulate_stages(kit, "tt", [point(load=300e-15, resistance=1e-3, transition=10e-12)], prepared,
                              cache=cache, run_root=tmp_path / "run", jobs=1)
    assert result.status == "failed"
    assert result.output_times is None
    assert result.runs == 4
    assert "measure" in result.log or "not within" in result.log
    assert not (tmp_path / "cache").exists() or not list((tmp_path / "cache").rglob("*.txt"))


@pytest.mark.ngspice
def test_cache_hits_and_corrupted_entries(kit, prepared, reference, tmp_path):
    points, expected = reference
    cache = Cache(tmp_path / "cache")
    first = simulate_stages(kit, "tt", points[:2], prepared, cache=cache, run_root=tmp_path / "run", jobs=1)
    assert [result.runs for result in first] == [1, 1]
    again = simulate_stages(kit, "tt", points[:2], prepared, cache=cache, run_root=tmp_path / "run", jobs=1)
    assert [result.runs for result in again] == [0, 0]
    assert [result.output_times for result in again] == [result.output_times for result in first]

    entry = cache.path(cache.key(stage_deck(kit, "tt", points[1], prepared[INVERTER]).text, spiceinit_text(kit)))
    entry.write_text(entry.read_text().replace("level_50", "level_55"))
    repaired = simulate_stages(kit, "tt", points[:2], prepared, cache=cache, run_root=tmp_path / "run", jobs=1)
    assert [result.runs for result in repaired] == [0, 1]
    assert [result.output_times for result in repaired] == [result.output_times for result in first]
    assert first[1].output_times == expected[1].output_times


@pytest.mark.ngspice
def test_order_workers_and_executors(kit, prepared, tmp_path):
    points = [point(edge, load) for load in (3e-15, 12e-15, 30e-15) for edge in ("rise", "fall")]
    with ThreadPoolExecutor(max_workers=4) as executor:
        threaded = simulate_stages(kit, "tt", points, prepared, cache=None, run_root=tmp_path / "threads", jobs=2,
                                   executor=executor)
    assert [result.point for result in threaded] == points
    assert all(result.ok for result in threaded)
    assert sorted(path.name for path in (tmp_path / "threads").iterdir()) == ["worker-0", "worker-1"]

    with ProcessPoolExecutor(max_workers=2) as executor:
        processes = simulate_stages(kit, "tt", points[::-1], prepared, cache=None, run_root=tmp_path / "processes",
                                    jobs=2, executor=executor)
    assert [result.output_times for result in processes] == [result.output_times for result in threaded[::-1]]


@pytest.mark.ngspice
def test_missing_tool_and_cell_fail(kit, prepared, tmp_path):
    with pytest.raises(SimulationError, match="no-such-ngspice"):
        simulate_stages(kit, "tt", [point()], prepared, cache=None, run_root=tmp_path, jobs=1,
                        command=("no-such-ngspice",))
    with pytest.raises(DeckError, match="no prepared netlist"):
        simulate_stages(kit, "tt", [point()], {}, cache=None, run_root=tmp_path, jobs=1)
    with pytest.raises(ValueError, match="jobs 0"):
        simulate_stages(kit, "tt", [point()], prepared, cache=None, run_root=tmp_path, jobs=0)


@pytest.mark.ngspice
def test_pin_capacitance(kit, prepared, tmp_path):
    # 12 pfets 1 x 0.15 um and 8 nfets 0.42 x 0.15 um hold about 2.3 um2 of gate
    cache = Cache(tmp_path / "cache")
    arguments = (kit, "tt", INVERTER, "A", (), 60e-12, prepared, cache, tmp_path / "run")
    measured = simulate_pin_capacitance(*arguments, thresholds=(0.2, 0.8))
    assert measured.runs == 1
    assert 10e-15 < measured.rise_capacitance < 40e-15
    assert 10e-15 < measured.fall_capacitance < 40e-15
    again = simulate_pin_capacitance(*arguments, thresholds=(0.2, 0.8))
    assert again.runs == 0
    assert (again.rise_capacitance, again.fall_capacitance) == (measured.rise_capacitance, measured.fall_capacitance)


@pytest.mark.ngspice
def test_batch_timing(kit, prepared, tmp_path, capsys):
    points = [point(load=load, transition=transition) for transition in (10e-12, 50e-12, 100e-12, 500e-12, 1.5e-9)
              for load in (1e-15, 5e-15, 20e-15, 100e-15)]
    start = time.perf_counter()
    batched = simulate_stages(kit, "tt", points, prepared, cache=None, run_root=tmp_path / "batch", jobs=1)
    middle = time.perf_counter()
    alone = [simulate_stages(kit, "tt", [item], prepared, cache=None, run_root=tmp_path / "alone", jobs=1)[0]
             for item in points]
    end = time.perf_counter()
    with capsys.disabled():
        print(f"\n{len(points)} clkinv_8 points, one thread: one batch {middle - start:.2f} s, "
              f"single-point processes {end - middle:.2f} s")
    for first, second in zip(batched, alone):
        assert first.ok and second.ok
        assert first.output_times == pytest.approx(second.output_times, rel=1e-3)


class ScriptedExecutor(Executor):
    """Answers every batch from a script instead of running ngspice."""

    def __init__(self, answer):
        self.answer = answer
        self.batches = []

    def submit(self, function, command, folder, text, spiceinit):
        self.batches.append(text)
        future = Future()
        future.set_result(self.answer(text))
        return future


def batch_points(text):
    """(index, load, stop) of every point in a batch deck."""
    load = re.search(r"^\.param .*\bload=(\S+)", text, re.MULTILINE).group(1)
    found = []
    for line in text.splitlines():
        if line.startswith("alterparam load="):
            load = line.split("=", 1)[1]
        if line.startswith("tran "):
            found.append((len(found), float(load), float(line.split()[2])))
    return found


def section(index, body):
    return f"bv-point {index} begin\n{body}\nbv-point {index} end\n"


def settled(settle=0.0):
    lines = [f"{name} = {1e-10 + 1e-12 * position:.6e}" for position, name in enumerate(LEVEL_NAMES)]
    return "\n".join(lines + [f"settle = {settle:.6e}"])


def test_batches_follow_jobs_and_the_batch_limit(kit, prepared, tmp_path, monkeypatch):
    points = [point(load=load * 1e-15) for load in range(1, 11)]
    executor = ScriptedExecutor(lambda text: Outcome(0, "".join(section(index, settled())
                                                                    for index, _, _ in batch_points(text)), ""))
    results = simulate_stages(kit, "tt", points, prepared, cache=None, run_root=tmp_path, jobs=3, executor=executor)
    assert all(result.ok and result.runs == 1 for result in results)
    assert [len(batch_points(text)) for text in executor.batches] == [4, 4, 2]

    monkeypatch.setattr(runner, "MAX_BATCH", 3)
    executor.batches.clear()
    simulate_stages(kit, "tt", points, prepared, cache=None, run_root=tmp_path, jobs=1, executor=executor)
    assert [len(batch_points(text)) for text in executor.batches] == [3, 3, 3, 1]


def test_unsettled_points_double_their_stop_alone(kit, prepared, tmp_path):
    points = [point(load=5e-15), point(load=7e-15)]
    first_stop = stage_deck(kit, "tt", points[1], prepared[INVERTER]).stop

    def answer(text):
        sections = []
        for index, load, stop in batch_points(text):
            late = load == 7e-15 and stop < 3.9 * first_stop
            sections.append(section(index, settled(0.5 if late else 0.0)))
        return Outcome(0, "".join(sections), "")

    executor = ScriptedExecutor(answer)
    results = simulate_stages(kit, "tt", points, prepared, cache=None, run_root=tmp_path, jobs=1, executor=executor)
    assert [result.runs for result in results] == [1, 3]
    assert [[stop / first_stop for _, _, stop in batch_points(text)] for text in executor.batches[1:]] == \
        [[pytest.approx(2.0)], [pytest.approx(4.0)]]


def test_garbled_output_fails_after_every_doubling(kit, prepared, tmp_path):
    executor = ScriptedExecutor(lambda text: Outcome(0, section(0, settled().replace("level_50 = ", "level_50 = 1.")),
                                                     ""))
    result, = simulate_stages(kit, "tt", [point()], prepared, cache=None, run_root=tmp_path, jobs=1,
                              executor=executor)
    assert result.status == "failed"
    assert result.runs == decks.MAX_DOUBLINGS + 1
    assert "level_50 has garbled value" in result.log


def test_an_unfinished_point_is_run_again_alone(kit, prepared, tmp_path):
    points = [point(load=load) for load in LOADS]

    def answer(text):
        found = batch_points(text)
        if len(found) > 1:
            return Outcome(0, section(0, settled()) + section(1, settled()) + "bv-point 2 begin\n", "")
        return Outcome(0, section(0, settled()), "")

    executor = ScriptedExecutor(answer)
    results = simulate_stages(kit, "tt", points, prepared, cache=None, run_root=tmp_path, jobs=1, executor=executor)
    assert [result.runs for result in results] == [1, 1, 2, 2]
    assert all(result.ok for result in results)


@pytest.mark.ngspice
@pytest.mark.parametrize("edge, load", [("rise", 74.1677e-15), ("fall", 14.0109e-15)])
def test_breakpoints_off_the_half_steps_settle(kit, tmp_path, edge, load):
    # with 50 steps a swing both points stopped with "timestep too small" at the input's 10 % point
    cell = "sky130_fd_sc_hd__a21oi_1"
    arc = Arc(cell, "B1", "Y", "negative_unate", (("A1", 0), ("A2", 1)))
    item = StagePoint("sky130hd", "tt", arc, edge, ramp_times(0.282311e-9, 0.2, 0.8), load, 40e3)
    results = simulate_stages(kit, "tt", [item], {cell: cut_cell(kit, cell, tmp_path)}, cache=None,
                              run_root=tmp_path / "run", jobs=1)
    assert results[0].ok, results[0].log
