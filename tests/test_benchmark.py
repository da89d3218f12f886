import json
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from brisk_victim import benchmark, liberty, runner
from brisk_victim.benchmark import (Comparison, Figures, Sweep, SweepError, Unfinished, compare, read_alone,
                                    run_alone, sweep, sweep_path)
from brisk_victim.cli import main, results_path
from brisk_victim.decks import LEVEL_NAMES, MAX_DOUBLINGS, stage_deck
from brisk_victim.runner import Outcome, spiceinit_text
from brisk_victim.stage import LEVELS, MIDDLE, StageResult
from brisk_victim.study import CellStudy
from brisk_victim.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
GARBLE = (sys.executable, str(CASES / "sweep_garble.py"))


@pytest.fixture(scope="module")
def study(sky130, tmp_path_factory):
    return CellStudy(sky130, "tt", INVERTER, build_root=tmp_path_factory.mktemp("build"), jobs=1)


def rising(study, transition=60e-12, load=10e-15):
    track = next(track for track in study.tracks if track.output_edge == "rise")
    return study.point(track, transition, load)


def answer(deck, drop=(), replace=None):
    lines = [f"{name} = {deck.origin + 1e-11 * (position + 1):.6e}" for position, name in enumerate(LEVEL_NAMES)
             if name not in drop]
    text = "\n".join(lines + [f"settle = {deck.final:.6e}"])
    return text.replace(*replace) if replace else text


def test_reader_refuses_a_missing_level_a_garbled_value_and_a_killed_process(sky130, study):
    deck = stage_deck(sky130, "tt", rising(study), study.prepared[INVERTER])
    assert len(read_alone(deck, Outcome(0, answer(deck), ""))) == len(LEVELS)
    with pytest.raises(MeasureError, match="level_50 is missing"):
        read_alone(deck, Outcome(0, answer(deck, drop=("level_50",)), ""))
    with pytest.raises(MeasureError, match="level_50 has garbled value"):
        read_alone(deck, Outcome(0, answer(deck, replace=("level_50 = ", "level_50 = 1.")), ""))
    with pytest.raises(Unfinished, match="exit -9"):
        read_alone(deck, Outcome(-9, answer(deck), ""))


@pytest.mark.ngspice
def test_one_process_a_point_matches_the_batched_runner(sky130, study, tmp_path):
    point = rising(study)
    alone = run_alone(sky130, "tt", point, study.prepared[INVERTER], spiceinit_text(sky130), tmp_path / "alone")
    batched, = runner.simulate_stages(sky130, "tt", [point], study.prepared, cache=None, run_root=tmp_path / "batch",
                                      jobs=1)
    assert alone[1:] == (1, "")
    assert batched.runs == 1
    assert alone[0] == pytest.approx(batched.output_times, rel=1e-3)


@pytest.mark.ngspice
def test_a_garbled_level_fails_the_point_after_every_doubling(sky130, study, tmp_path, monkeypatch):
    monkeypatch.setenv("SWEEP_GARBLE", "garble")
    times, runs, log = run_alone(sky130, "tt", rising(study), study.prepared[INVERTER], spiceinit_text(sky130),
                                 tmp_path, command=GARBLE)
    assert times is None
    assert runs == MAX_DOUBLINGS + 1
    assert "level_50 has garbled value" in log


def synthetic(edge, transition, load):
    delay = 8e-12 + 0.15 * transition + 2.5e3 * load + 4e-12 * np.sqrt(transition / 1e-11) * np.log1p(load / 1e-15)
    slew = 6e-12 + 0.6 * transition + 5e3 * load + 1e-11 * np.sqrt(load / 1e-15)
    return (delay * 1.2, slew) if edge == "rise" else (delay, slew * 1.1)


class Stub:
    """Stands in for simulate_stages: ramp-like output levels of a made-up delay and slew, a failure or cache hit
    where asked."""

    def __init__(self, thresholds, failing=lambda point: False, cached=lambda point: False):
        self.thresholds = thresholds
        self.failing = failing
        self.cached = cached
        self.asked = []

    def transition(self, point):
        swing = point.input_times[-1] / (LEVELS[-1] - LEVELS[0])
        return swing * (self.thresholds.upper - self.thresholds.lower)

    def __call__(self, kit, corner_name, points, prepared, **options):
        results = []
        for point in points:
            self.asked.append((point.input_edge, point.input_times, point.load))
            if self.failing(point):
                results.append(StageResult(point, None, "failed", log="stub failure", runs=MAX_DOUBLINGS + 1))
                continue
            results.append(StageResult(point, self.times(point), "ok", runs=0 if self.cached(point) else 1))
        return results

    def times(self, point):
        delay, slew = synthetic(point.output_edge, self.transition(point), point.load)
        spread = slew * self.thresholds.derate / (self.thresholds.upper - self.thresholds.lower)
        return tuple(point.input_times[MIDDLE] + delay + (level - 0.5) * spread for level in LEVELS)


def test_run_count_holds_every_midpoint_and_centre_refine_evaluated(sky130, study, tmp_path, monkeypatch):
    lightest = study.grid[1][0]
    stub = Stub(study.thresholds, cached=lambda point: point.load == lightest)
    monkeypatch.setattr(runner, "simulate_stages", stub)
    evaluated = []
    refine = liberty.refine

    def recording(index_1, index_2, evaluate, **options):
        seen = set()
        evaluated.append(seen)

        def wrapped(x, y):
            seen.update(zip(np.ravel(x).tolist(), np.ravel(y).tolist()))
            return evaluate(x, y)

        return refine(index_1, index_2, wrapped, **options)

    monkeypatch.setattr(liberty, "refine", recording)
    result = sweep(sky130, "tt", INVERTER, build_root=tmp_path, jobs=1)

    # one timing group: cell_rise and rise_transition, then cell_fall and fall_transition
    assert len(evaluated) == 4
    expected = {"rise": evaluated[0] | evaluated[1], "fall": evaluated[2] | evaluated[3]}
    for track in result.tracks:
        points = expected[track.output_edge]
        assert set(track.points) == points
        assert len(track.points) == len(points)
        assert track.runs == sum(1 for _, load in points if load != lightest)
    assert result.runs == sum(track.runs for track in result.tracks)
    assert len(stub.asked) == len(set(stub.asked)) == result.points
    assert all(len(track.points) > len(study.grid[0]) * len(study.grid[1]) for track in result.tracks)
    assert len(result.grids[("A", "Y", "negative_unate")]["cell_rise"][1]) > 7


def test_one_process_a_point_uses_one_folder_per_worker(sky130, study, tmp_path, monkeypatch):
    stub = Stub(study.thresholds)
    folders = set()

    def alone(kit, corner_name, point, cell_file, spiceinit, folder, command):
        folders.add(Path(folder).name)
        return stub.times(point), 2, ""

    monkeypatch.setattr(benchmark, "run_alone", alone)
    result = sweep(sky130, "tt", INVERTER, build_root=tmp_path, jobs=2, per_process=True)
    assert folders == {"process-0", "process-1"}
    assert result.runs == 2 * result.points
    with pytest.raises(SweepError, match="takes no executor"):
        sweep(sky130, "tt", INVERTER, build_root=tmp_path, jobs=2, per_process=True, executor=object())


def test_a_failed_point_raises_and_gets_no_value(sky130, study, tmp_path, monkeypatch):
    middle = (study.grid[1][2] + study.grid[1][3]) / 2
    monkeypatch.setattr(runner, "simulate_stages", Stub(study.thresholds, failing=lambda point: point.load == middle))
    with pytest.raises(SweepError, match=r"points failed\n.*A->Y .* failed after 4 runs\nstub failure"):
        sweep(sky130, "tt", INVERTER, build_root=tmp_path, jobs=1)


def test_each_table_takes_the_largest_value_over_the_states():
    # the first state is slower at the first location and faster at the second, its slew the other way round
    values = {(0, 1.0, 1.0): (5.0, 1.0), (1, 1.0, 1.0): (3.0, 2.0),
              (0, 2.0, 1.0): (4.0, 9.0), (1, 2.0, 1.0): (6.0, 7.0)}
    tracks = [SimpleNamespace(stream=stream, label=lambda: "state") for stream in (0, 1)]
    fake = SimpleNamespace(cell="cell", tracks=tracks, measured=lambda times, transition: times)
    state = Sweep(fake, lambda requests: [(values[(track.stream, t, c)], 1, "") for track, t, c in requests])
    x, y = np.array([[1.0], [2.0]]), np.array([[1.0], [1.0]])
    for members in (tracks, tracks[::-1]):
        assert state.figure(members, 0)(x, y).tolist() == [[5.0], [6.0]]
        assert state.figure(members, 1)(x, y).tolist() == [[2.0], [9.0]]
    assert state.runs == {0: 2, 1: 2}


def test_sweep_and_study_alternate_each_in_an_emptied_folder(tmp_path, monkeypatch):
    calls = []

    def child(words, **options):
        build, command = Path(words[4]), words[5]
        calls.append((command, "--per-process" in words, sorted(path.name for path in build.iterdir())))
        path = (results_path if command == "characterise" else sweep_path)(build, "sky130hd", "tt", INVERTER)
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"timing_runs": 96} if command == "characterise" else {"runs": 300}))
        (build / "stale").touch()
        return subprocess.CompletedProcess(words, 0)

    monkeypatch.setattr(subprocess, "run", child)
    monkeypatch.delenv("CI", raising=False)
    comparison = compare("sky130hd", "tt", [INVERTER], build_root=tmp_path, jobs=2, repeats=2, per_process=True,
                         study_results=results_path, say=lambda line: None)
    assert calls == [("sweep", False, []), ("characterise", False, []), ("sweep", False, []),
                     ("characterise", False, []), ("sweep", True, [])]
    assert [item.runs for item in comparison.figures["per-process"][INVERTER]] == [300]
    assert comparison.ratios()[0] == pytest.approx(96 / 300)


def test_comparison_says_when_runs_differ_between_repeats():
    comparison = Comparison("sky130hd", "tt", [INVERTER], 4, 2, {
        "sweep": {INVERTER: [Figures(300, 100.0, 30.0), Figures(302, 110.0, 31.0)]},
        "study": {INVERTER: [Figures(96, 40.0, 25.0), Figures(96, 42.0, 26.0)]}})
    assert comparison.ratios()[0] == pytest.approx(96 / 300)
    assert comparison.ratios()[1] == pytest.approx(41.0 / 105.0)
    assert not comparison.passed
    text = comparison.report("brisk-victim benchmark --kit sky130hd --corner tt --jobs 4 --repeats 2", "0c0f3c2")
    assert "sweep runs of sky130_fd_sc_hd__clkinv_8 differ between repeats: 300, 302" in text
    assert "| total | 300 | 96 | 0.32 |" in text


def test_commands_refuse_an_unknown_kit_and_ci(tmp_path, monkeypatch, capsys):
    assert main(["--build", str(tmp_path), "sweep", "--kit", "nokit", "--corner", "tt", "--jobs", "1"]) == 1
    assert "nokit" in capsys.readouterr().err
    monkeypatch.setenv("CI", "true")
    assert main(["--build", str(tmp_path), "benchmark", "--kit", "sky130hd", "--corner", "tt", "--jobs", "1"]) == 1
    assert "outside CI only" in capsys.readouterr().err
    assert not (tmp_path / "benchmark").exists()


@pytest.mark.parametrize("study_runs, study_cpu, passed", [
    (100, 50.0, True), (101, 50.0, False), (100, 50.01, False), (99, 49.0, True)])
def test_comparison_bounds_just_past_and_just_under(study_runs, study_cpu, passed):
    comparison = Comparison("sky130hd", "tt", [INVERTER], 4, 1, {
        "sweep": {INVERTER: [Figures(300, 100.0, 30.0)]},
        "study": {INVERTER: [Figures(study_runs, study_cpu, 25.0)]}})
    assert comparison.passed is passed
    verdicts = {name: met for name, _, _, met in comparison.verdicts()}
    assert verdicts == {"runs": study_runs <= 100, "CPU seconds": study_cpu <= 50.0}
