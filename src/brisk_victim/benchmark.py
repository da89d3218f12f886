import json
import os
import queue
import resource
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, liberty, runner, switch
from .kit import ROOT
from .study import CellStudy
from .waveform import MeasureError

RUN_SHARE = 1 / 3
CPU_SHARE = 1 / 2
KINDS = ("sweep", "study")


class SweepError(Exception):
    pass


class BenchmarkError(Exception):
    pass


class Unfinished(Exception):
    pass


def sweep_path(build, kit_name, corner_name, cell):
    return Path(build) / "sweep" / kit_name / corner_name / f"{cell}.json"


def cpu_seconds(own=False):
    """User and system seconds of the waited-for child processes, and of this process as well when own is set."""
    whose = (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF) if own else (resource.RUSAGE_CHILDREN,)
    return sum(usage.ru_utime + usage.ru_stime for usage in map(resource.getrusage, whose))


# one point as its own process

def read_alone(deck, outcome):
    """Level times of a point run as its own ngspice process, read from that process's output."""
    if outcome.returncode is None or outcome.returncode < 0:
        raise Unfinished(f"ngspice exit {outcome.returncode} before the point finished")
    return decks.read_stage(deck, outcome.stdout)


def run_alone(kit, corner_name, point, cell_file, spiceinit, folder, command=("ngspice",)):
    """(times or None, runs, log) of one point, run again with a doubled stop time while it has not settled."""
    runs, failure = 0, ""
    for stretch in range(decks.MAX_DOUBLINGS + 1):
        deck = decks.stage_deck(kit, corner_name, point, cell_file, stretch)
        outcome = runner.run_ngspice(tuple(command), folder, deck.text, spiceinit)
        runs += 1
        log = f"{runner.tail(outcome.stdout)}\n{runner.tail(outcome.stderr)}"
        try:
            return read_alone(deck, outcome), runs, ""
        except Unfinished as error:
            return None, runs, f"{error}\n{log}"
        except MeasureError as error:
            failure = f"{error}\n{log}"
    return None, runs, failure


def one_process_each(study, pool, jobs, run_root, command):
    spiceinit = runner.spiceinit_text(study.kit)
    cell_file = runner.cell_file(study.prepared, study.cell)
    slots = queue.SimpleQueue()
    for slot in range(jobs):
        slots.put(slot)

    # the pool never runs more than jobs points, so a free slot is always waiting
    def run(point):
        slot = slots.get()
        try:
            return run_alone(study.kit, study.corner_name, point, cell_file, spiceinit,
                             Path(run_root) / f"process-{slot}", command)
        finally:
            slots.put(slot)

    def simulate(requests):
        points = [study.point(track, transition, load) for track, transition, load in requests]
        try:
            return list(pool.map(run, points))
        except runner.SimulationError as error:
            raise SweepError(str(error)) from None

    return simulate


def batched(study, jobs, executor, run_root, command):
    def simulate(requests):
        points = [study.point(track, transition, load) for track, transition, load in requests]
        try:
            results = runner.simulate_stages(study.kit, study.corner_name, points, study.prepared,
                                             cache=study.cache, run_root=run_root, jobs=jobs, executor=executor,
                                             command=command)
        except runner.SimulationError as error:
            raise SweepError(str(error)) from None
        return [(result.output_times if result.ok else None, result.runs, result.log) for result in results]

    return simulate


# the sweep

class Sweep:
    """Delay and slew of a cell's tracks from their own runs, every point simulated once."""

    def __init__(self, study, simulate):
        self.study = study
        self.simulate = simulate
        self.values = {}
        self.points = {track.stream: [] for track in study.tracks}
        self.runs = {track.stream: 0 for track in study.tracks}

    def fill(self, requests):
        wanted = [(track, transition, load) for track, transition, load in requests
                  if (track.stream, transition, load) not in self.values]
        wanted = list({(track.stream, t, c): (track, t, c) for track, t, c in wanted}.values())
        if not wanted:
            return
        failed = []
        for (track, transition, load), (times, runs, log) in zip(wanted, self.simulate(wanted)):
            self.runs[track.stream] += runs
            if times is None:
                failed.append(f"{track.label()} at {transition:.6g} s, {load:.6g} F failed after {runs} runs\n{log}")
                continue
            self.values[(track.stream, transition, load)] = self.study.measured(times, transition)
            self.points[track.stream].append((transition, load))
        if failed:
            raise SweepError(f"{self.study.cell}: {len(failed)} of {len(wanted)} points failed\n" + "\n".join(failed))

    def figure(self, members, part):
        """evaluate(x, y) for refine: the largest of delay (part 0) or slew (part 1) over the member tracks."""
        def evaluate(x, y):
            shape = np.shape(x)
            locations = [(float(a), float(b)) for a, b in zip(np.ravel(x), np.ravel(y))]
            self.fill([(track, t, c) for track in members for t, c in dict.fromkeys(locations)])
            values = {track.stream: [self.values[(track.stream, t, c)][part] for t, c in locations]
                      for track in members}
            largest, _ = switch.slowest(values)
            return largest.reshape(shape)

        return evaluate

    def grids(self):
        """Refined (index_1, index_2) of every timing group and table kind, from the kit grid."""
        study = self.study
        result = {}
        for (pin, output, sense), edge, members in study.timing_edges():
            label = f"{study.cell} {pin}->{output} {sense}"
            for kind, part in ((f"cell_{edge}", 0), (f"{edge}_transition", 1)):
                if (pin, output, kind) not in study.grids:
                    raise SweepError(f"{label}: the kit's Liberty has no {kind} grid")
                index_1, index_2 = study.grids[(pin, output, kind)]
                index_1, index_2, converged = liberty.refine(index_1, index_2, self.figure(members, part))
                if not converged:
                    raise SweepError(f"{label} {kind}: grid refinement hit its point limit")
                result.setdefault((pin, output, sense), {})[kind] = (index_1, index_2)
        return result


@dataclass
class SweptTrack:
    label: str
    input_edge: str
    output_edge: str
    runs: int
    points: list


@dataclass
class SweepResult:
    kit: str
    corner: str
    cell: str
    per_process: bool
    tracks: list
    grids: dict

    @property
    def runs(self):
        return sum(track.runs for track in self.tracks)

    @property
    def points(self):
        return sum(len(track.points) for track in self.tracks)

    def record(self):
        return {
            "kit": self.kit, "corner": self.corner, "cell": self.cell, "per_process": self.per_process,
            "runs": self.runs, "points": self.points,
            "tracks": [{"arc": track.label, "input_edge": track.input_edge, "output_edge": track.output_edge,
                        "runs": track.runs, "point_count": len(track.points),
                        "points": [list(point) for point in track.points]} for track in self.tracks],
            "grids": [{"related_pin": pin, "output": output, "sense": sense,
                       "tables": {kind: {"index_1": list(index_1), "index_2": list(index_2)}
                                  for kind, (index_1, index_2) in kinds.items()}}
                      for (pin, output, sense), kinds in sorted(self.grids.items())],
        }


def sweep(kit, corner_name, cell, *, build_root, jobs, executor=None, command=("ngspice",), per_process=False):
    """Brute-force sweep of one cell: the kit grid refined from its own simulated midpoints by the writer's rule."""
    if per_process and executor is not None:
        raise SweepError("a per-process sweep runs its own threads and takes no executor")
    study = CellStudy(kit, corner_name, cell, build_root=build_root, jobs=jobs, executor=executor)
    run_root = study.run_root / ("sweep-per-process" if per_process else "sweep")
    with ExitStack() as stack:
        if per_process:
            pool = stack.enter_context(ThreadPoolExecutor(max_workers=study.jobs))
            simulate = one_process_each(study, pool, study.jobs, run_root, command)
        else:
            simulate = batched(study, study.jobs, executor, run_root, command)
        state = Sweep(study, simulate)
        grids = state.grids()
    tracks = [SweptTrack(track.arc.label(), track.input_edge, track.output_edge, state.runs[track.stream],
                         state.points[track.stream]) for track in study.tracks]
    return SweepResult(kit.name, corner_name, cell, per_process, tracks, grids)


# the benchmark

@dataclass(frozen=True)
class Figures:
    runs: int
    cpu: float
    wall: float


def run_child(words, folder, log):
    """(CPU s, wall s) of one brisk-victim command run as a child process in its own emptied build folder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cpu, wall = cpu_seconds(), time.perf_counter()
    with open(log, "w") as stream:
        completed = subprocess.run([sys.executable, "-m", "brisk_victim.cli", "--build", str(folder), *words],
                                   cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    cpu, wall = cpu_seconds() - cpu, time.perf_counter() - wall
    if completed.returncode != 0:
        raise BenchmarkError(f"brisk-victim {shlex.join(words)} exited with {completed.returncode}, log {log}:\n"
                             f"{runner.tail(Path(log).read_text(errors='replace'))}")
    return cpu, wall


def read_runs(path, key):
    path = Path(path)
    if not path.is_file():
        raise BenchmarkError(f"{path}: the child wrote no results")
    data = json.loads(path.read_text())
    if key not in data:
        raise BenchmarkError(f"{path}: no {key}")
    return int(data[key])


def in_ci():
    return os.environ.get("CI", "").strip().lower() not in ("", "0", "false")


def share(part, whole):
    # an empty sweep gives no ratio, and nan fails every bound
    return part / whole if whole else float("nan")


@dataclass
class Comparison:
    kit: str
    corner: str
    cells: list
    jobs: int
    repeats: int
    figures: dict = field(default_factory=dict)

    def each(self, kind, cell):
        return self.figures[kind][cell]

    def totals(self, kind):
        """Figures of every repeat summed over the cells."""
        rows = [self.each(kind, cell) for cell in self.cells]
        return [Figures(sum(row[i].runs for row in rows), sum(row[i].cpu for row in rows),
                        sum(row[i].wall for row in rows)) for i in range(len(rows[0]))]

    def series(self, kind, cell=None):
        return self.totals(kind) if cell is None else self.each(kind, cell)

    def median(self, kind, cell=None):
        series = self.series(kind, cell)
        return Figures(series[0].runs, statistics.median(item.cpu for item in series),
                       statistics.median(item.wall for item in series))

    def ratios(self, cell=None, against="sweep"):
        study, other = self.median("study", cell), self.median(against, cell)
        return tuple(share(getattr(study, name), getattr(other, name)) for name in ("runs", "cpu", "wall"))

    def disagreements(self):
        found = []
        for kind in KINDS:
            for cell in self.cells:
                runs = [item.runs for item in self.each(kind, cell)]
                if len(set(runs)) > 1:
                    found.append(f"{kind} runs of {cell} differ between repeats: {', '.join(map(str, runs))}")
        return found

    def verdicts(self):
        runs, cpu, _ = self.ratios()
        return [("runs", runs, RUN_SHARE, runs <= RUN_SHARE), ("CPU seconds", cpu, CPU_SHARE, cpu <= CPU_SHARE)]

    @property
    def passed(self):
        return not self.disagreements() and all(met for *_, met in self.verdicts())

    def summary(self):
        lines = []
        for cell in self.cells + [None]:
            runs, cpu, wall = self.ratios(cell)
            sweep, study = self.median("sweep", cell), self.median("study", cell)
            each = {kind: {figure: " ".join(f"{getattr(item, figure):.1f}" for item in self.series(kind, cell))
                           for figure in ("cpu", "wall")} for kind in KINDS}
            line = (f"{cell or 'total'}: runs {sweep.runs} sweep, {study.runs} study, ratio {runs:.2f}; "
                    f"CPU s {sweep.cpu:.1f} sweep ({each['sweep']['cpu']}), {study.cpu:.1f} study "
                    f"({each['study']['cpu']}), ratio {cpu:.2f}; wall s {sweep.wall:.1f} sweep "
                    f"({each['sweep']['wall']}), {study.wall:.1f} study ({each['study']['wall']}), ratio {wall:.2f}")
            if "per-process" in self.figures:
                alone = self.median("per-process", cell)
                line += f"; per-process sweep {alone.runs} runs, {alone.cpu:.1f} s CPU, {alone.wall:.1f} s wall"
            lines.append(line)
        lines.append(f"cores {os.cpu_count()} ({len(os.sched_getaffinity(0))} available), jobs {self.jobs}, "
                     f"medians over {self.repeats} repeats")
        for name, ratio, share, met in self.verdicts():
            lines.append(f"study/sweep {name} {ratio:.2f} against at most {share:.2f}: {'met' if met else 'missed'}")
        lines += self.disagreements()
        return lines

    def report(self, command, commit):
        lines = [f"# Benchmark {self.kit} {self.corner}", "",
                 f"Written by the benchmark command, `{command}`, at commit {commit}, on a machine with "
                 f"{os.cpu_count()} cores ({len(os.sched_getaffinity(0))} available to the process) and with "
                 f"{self.jobs} jobs.", "",
                 "The study (`brisk-victim characterise`) is compared with a brute-force sweep "
                 "(`brisk-victim sweep`) of the same cells. The sweep runs every point of the kit's grid for each "
                 "side state and input edge through the batched runner, and it refines that grid from its own "
                 "simulated midpoints and cell centres by the rule of the Liberty writer, counting every run. "
                 f"Each command ran as a child process in its own emptied build folder, so each started from an "
                 f"empty cache, and sweep and study alternated over {self.repeats} repeats. CPU seconds are user "
                 "and system time with child processes included.", "",
                 "The study's count is its timing runs, training and held-out with reruns included. Its CPU seconds "
                 "also hold the pin-capacitance runs and the assembly of the Liberty tables, neither of which the "
                 "sweep has.", "",
                 "## Results", "",
                 "Run counts are those of the first repeat, and CPU and wall seconds are medians over the repeats. "
                 f"The study must use at most {RUN_SHARE:.2f} of the sweep's runs and at most {CPU_SHARE:.2f} of "
                 "its CPU seconds, both judged on the totals.", "",
                 "| cell | sweep runs | study runs | runs ratio | sweep CPU s | study CPU s | CPU ratio | "
                 "sweep wall s | study wall s | wall ratio |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        for cell in self.cells + [None]:
            runs, cpu, wall = self.ratios(cell)
            sweep, study = self.median("sweep", cell), self.median("study", cell)
            lines.append(f"| {cell or 'total'} | {sweep.runs} | {study.runs} | {runs:.2f} | {sweep.cpu:.1f} | "
                         f"{study.cpu:.1f} | {cpu:.2f} | {sweep.wall:.1f} | {study.wall:.1f} | {wall:.2f} |")
        lines += ["", "| figure | study / sweep | bound | verdict |", "|---|---|---|---|"]
        for name, ratio, share, met in self.verdicts():
            lines.append(f"| {name} | {ratio:.2f} | {share:.2f} | {'met' if met else 'missed'} |")
        disagreements = self.disagreements()
        if disagreements:
            lines += ["", "The run counts differ between repeats, so the figures are not reproducible:", ""]
            lines += [f"- {line}" for line in disagreements]

        lines += ["", "## Each repeat", "",
                  "| repeat | cell | sweep CPU s | study CPU s | sweep wall s | study wall s |",
                  "|---|---|---|---|---|---|"]
        for repeat in range(self.repeats):
            for cell in self.cells + [None]:
                sweep, study = self.series("sweep", cell)[repeat], self.series("study", cell)[repeat]
                lines.append(f"| {repeat + 1} | {cell or 'total'} | {sweep.cpu:.1f} | {study.cpu:.1f} | "
                             f"{sweep.wall:.1f} | {study.wall:.1f} |")

        if "per-process" in self.figures:
            lines += ["", "## Sweep with one process a point", "",
                      "The same sweep with every point in its own ngspice process and no cache, as a user's script "
                      "runs it today, was run once and is given for information only.", "",
                      "| cell | runs | CPU s | wall s | study / per-process CPU |", "|---|---|---|---|---|"]
            for cell in self.cells + [None]:
                alone = self.median("per-process", cell)
                lines.append(f"| {cell or 'total'} | {alone.runs} | {alone.cpu:.1f} | {alone.wall:.1f} | "
                             f"{self.ratios(cell, 'per-process')[1]:.2f} |")
        return "\n".join(lines) + "\n"


def compare(kit_name, corner_name, cells, *, build_root, jobs, repeats, per_process, study_results, say=print):
    """Sweep and study of every cell, each a child process in an emptied folder, alternating over the repeats.

    study_results(build, kit_name, corner_name, cell) is the path of the characterise command's results.
    """
    if in_ci():
        raise BenchmarkError("the benchmark runs outside CI only")
    if repeats < 1 or jobs < 1:
        raise BenchmarkError(f"repeats {repeats} and jobs {jobs} must both be at least 1")
    if not cells:
        raise BenchmarkError("no cells to compare")
    root = Path(build_root).resolve() / "benchmark" / kit_name / corner_name
    common = ["--kit", kit_name, "--corner", corner_name, "--jobs", str(jobs)]
    comparison = Comparison(kit_name, corner_name, list(cells), jobs, repeats,
                            {kind: {cell: [] for cell in cells} for kind in KINDS})

    def measure(kind, cell):
        folder = root / kind / cell
        if kind == "study":
            words, path, key = ["characterise"], study_results(folder, kit_name, corner_name, cell), "timing_runs"
        else:
            words, path, key = ["sweep"], sweep_path(folder, kit_name, corner_name, cell), "runs"
        words += [*common, "--cell", cell] + (["--per-process"] if kind == "per-process" else [])
        cpu, wall = run_child(words, folder, root / kind / f"{cell}.log")
        runs = read_runs(path, key)
        comparison.figures.setdefault(kind, {}).setdefault(cell, []).append(Figures(runs, cpu, wall))
        say(f"{kind} {cell}: {runs} runs, {cpu:.1f} s CPU, {wall:.1f} s wall")

    for repeat in range(repeats):
        say(f"repeat {repeat + 1} of {repeats}")
        for cell in cells:
            measure("sweep", cell)
            measure("study", cell)
    if per_process:
        for cell in cells:
            measure("per-process", cell)
    return comparison


def command_line(arguments, default_build):
    words = ["brisk-victim"]
    build = Path(arguments.build).resolve()
    if build != Path(default_build).resolve():
        words += ["--build", str(build.relative_to(ROOT) if build.is_relative_to(ROOT) else build)]
    words += ["benchmark", "--kit", arguments.kit, "--corner", arguments.corner]
    for cell in arguments.cell or ():
        words += ["--cell", cell]
    words += ["--jobs", str(arguments.jobs), "--repeats", str(arguments.repeats)]
    if arguments.per_process:
        words.append("--per-process")
    return shlex.join(words)
