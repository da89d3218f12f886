import argparse
import dataclasses
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import benchmark, crosstalk, gate, liberty, mapping, pending, playback, report
from .kit import ROOT, KitError, load_kit
from .netlist import write_atomic
from .study import CellStudy, StudyError

BUILD = ROOT / "build"


def results_path(build, kit_name, corner_name, cell):
    return Path(build) / "results" / kit_name / corner_name / f"{cell}.json"


def library_path(build, kit_name, corner_name):
    return Path(build) / "lib" / kit_name / corner_name / f"{kit_name}_{corner_name}.lib"


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return found.stdout.strip() or "unknown"


def write_json(path, data):
    write_atomic(path, json.dumps(data, indent=1, sort_keys=True))


def characterise(arguments):
    kit = load_kit(arguments.kit)
    cells = arguments.cell or list(kit.cells)
    for cell in cells:
        started = time.time()
        study = CellStudy(kit, arguments.corner, cell, build_root=arguments.build, jobs=arguments.jobs).run()
        tables = study.tables()
        pins = study.pin_capacitances()
        tracks = []
        for track in study.tracks:
            tracks.append({
                "arc": track.arc.label(), "related_pin": track.arc.related_pin, "output": track.arc.output,
                "sense": track.arc.sense, "side": [list(pair) for pair in track.arc.side],
                "input_edge": track.input_edge, "output_edge": track.output_edge,
                "training": len(track.training), "runs": track.runs,
                "stop": track.stop, "stop_round": track.stop_round,
                "stop_worst": None if track.judgement is None or track.judgement.figure is None else {
                    "figure": track.judgement.figure, "source": track.judgement.source,
                    "ratio": track.judgement.ratio},
                "held_out": [list(location) for location in track.held_out],
                "failed": [{"transition": t, "load": c, "kind": kind, "log": log} for t, c, kind, log in track.failed],
                "unseen": study.unseen_errors(track),
            })
        data = {
            "kit": kit.name, "corner": arguments.corner, "cell": cell, "commit": commit(),
            "limits": dataclasses.asdict(study.limits),
            "rounds": study.rounds, "cpu_seconds": study.cpu_seconds, "wall_seconds": time.time() - started,
            "optimise_seconds": study.optimise_seconds, "training_points": len(study.data()[0]),
            "peak_memory_mb": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
            "brute_force_runs": study.brute_force_runs(tables),
            "brute_force_runs_kit_grid": study.brute_per_track * len(study.tracks),
            "runs": sum(track.runs for track in study.tracks) + sum(pin["runs"] for pin in pins.values()),
            "timing_runs": sum(track.runs for track in study.tracks),
            "tracks": tracks, "pins": pins, "per_state": study.per_state(),
            "tables": [
                {"related_pin": pin, "output": output, "sense": sense,
                 "tables": {kind: {"index_1": list(table.index_1), "index_2": list(table.index_2),
                                   "values": [list(row) for row in table.values]}
                            for kind, table in kinds.items()}}
                for (pin, output, sense), kinds in tables.items()
            ],
            "domain": {"transition": list(study.domain.transition), "load": list(study.domain.load)},
        }
        path = results_path(arguments.build, kit.name, arguments.corner, cell)
        write_json(path, data)
        print(f"{cell}: {data['timing_runs']} timing runs against {data['brute_force_runs']} by brute force on the "
              f"written grids ({data['brute_force_runs_kit_grid']} on the kit grid), {study.rounds} rounds, "
              f"{study.cpu_seconds:.0f} s CPU -> {path}")
    return 0


def write_liberty(arguments):
    kit = load_kit(arguments.kit)
    rows = pending.read(arguments.pending)
    cells_out, groups_out = pending.left_out(rows, kit.name, arguments.corner)
    header = liberty.shipped_header(kit, arguments.corner)
    views, failures = [], []
    for cell in kit.cells:
        path = results_path(arguments.build, kit.name, arguments.corner, cell)
        if not path.is_file():
            raise StudyError(f"{path}: no characterisation results for {cell}")
        data = json.loads(path.read_text())
        verdicts = gate.judge(data)
        failed = [track["arc"] for track in data["tracks"] if track["failed"]]
        for _, pin, output, sense in sorted(item for item in groups_out if item[0] == cell):
            if (pin, output, sense) not in verdicts:
                failures.append(f"{cell} {pin}->{output} {sense}: the pending list leaves out a group that the "
                                f"results do not hold")
        for (pin, output, sense), verdict in sorted(verdicts.items()):
            label = f"{cell} {pin}->{output} {sense}"
            if cell in cells_out or (cell, pin, output, sense) in groups_out:
                if verdict.passed and (cell, pin, output, sense) in groups_out:
                    failures.append(f"{label}: left out by the pending list but every held-out point is within "
                                    f"its bound; remove its row")
                continue
            failures += [f"{label}: {problem}" for problem in verdict.problems]
            if verdict.worst is not None and verdict.worst["ratio"] > 1:
                failures.append(f"{label}: {gate.describe(verdict.worst)} is beyond its bound and the pending "
                                f"list does not leave it out")
        if failed:
            print(f"{cell}: failed runs on {', '.join(sorted(set(failed)))}", file=sys.stderr)
        if cell in cells_out:
            continue
        views.append(liberty.cell_view(kit, arguments.corner, cell, data, groups_out))
    if failures:
        for line in failures:
            print(f"error: {line}", file=sys.stderr)
        return 1
    target = library_path(arguments.build, kit.name, arguments.corner)
    command = f"brisk-victim liberty --kit {kit.name} --corner {arguments.corner}"
    liberty.write_library(target, f"{kit.name}_{arguments.corner}", header, views,
                          f"{command}, from the project's own ngspice runs")
    print(f"wrote {target} with {len(views)} cells")
    if arguments.sample:
        sample = ROOT / "liberty" / target.name
        sample.parent.mkdir(parents=True, exist_ok=True)
        sample.write_text(target.read_text())
        print(f"copied to {sample}")
    return 0


# the exit status of a crosstalk build whose tables are all written but whose gate or listing fails, apart from the
# 1 of an error that stopped it; a fault build that judges the written tables by the bench takes it as built
TABLES_MISS = 3


def xtalk_path(build, kit_name, corner_name):
    return Path(build) / "xtalk" / kit_name / corner_name


def left_out_path(folder, cell):
    """The tables that signoff/pending leaves out, written apart for the playback bench."""
    return Path(folder) / f"{cell}.left-out.csv"


def playback_path(kit_name):
    return ROOT / "benches" / f"xtalk_points_{kit_name}.csv"


def victims(kit, arguments):
    """The victims a crosstalk build takes: those named, else the kit's fixed CI sample with --sample, else all."""
    every = list(kit.crosstalk.get("victims", []))
    if arguments.cell:
        return arguments.cell
    if not getattr(arguments, "sample", False):
        return every
    sample = kit.crosstalk.get("sample")
    if not sample:
        raise KitError(f"{kit.name}: the crosstalk description has no sample of victims")
    unknown = [cell for cell in sample if cell not in every]
    if unknown:
        raise KitError(f"{kit.name}: crosstalk sample names {', '.join(unknown)}, which are not victims")
    return list(sample)


def characterise_xtalk(arguments):
    kit = load_kit(arguments.kit)
    rows = pending.read(arguments.pending)
    left_out = pending.xtalk_left_out(rows, kit.name, arguments.corner)
    playback = crosstalk.read_playback(playback_path(kit.name))
    folder = xtalk_path(arguments.build, kit.name, arguments.corner)
    failures = []
    built = commit()
    for cell in victims(kit, arguments):
        started = time.time()
        study = crosstalk.CrosstalkStudy(kit, arguments.corner, cell, build_root=arguments.build, jobs=arguments.jobs,
                                         playback=playback).run()
        tables = study.tables()
        data = dict(crosstalk.results(study, tables, started), commit=built)
        verdicts = crosstalk.judge(data)
        data["verdicts"] = {key: {"kind": verdict.kind, "passed": verdict.passed, "worst": verdict.worst,
                                  "problems": list(verdict.problems), "listed": key in left_out}
                            for key, verdict in verdicts.items()}
        write_json(folder / f"{cell}.json", data)
        for key in sorted(left_out):
            if key.split("/")[2] == cell and key not in verdicts:
                failures.append(f"{key}: the pending list leaves out a table that the study does not have; remove "
                                f"its row")
        failures += crosstalk.listing_problems(verdicts, {row.key: row.reason for row in rows
                                                         if row.key in left_out})
        crosstalk.write_csv(folder / f"{cell}.csv", crosstalk.table_rows(study, tables, left_out))
        crosstalk.write_csv(left_out_path(folder, cell), crosstalk.table_rows(study, tables, left_out, listed=True))
        crossed = sum(track["crossings"] for track in data["tracks"])
        print(f"{cell}: {data['runs']} crosstalk runs against {data['brute_force_runs']} points in its written tables, "
              f"{study.rounds} rounds, {data['node_runs']} node runs, {study.cpu_seconds:.0f} s CPU, {crossed} runs "
              f"crossed 50 % more than once -> "
              f"{folder / (cell + '.csv')}")
        written = {key for key in verdicts if key not in left_out}
        for kind in crosstalk.KINDS:
            worst = crosstalk.worst_of(verdicts, kind, written)
            if worst is not None:
                print(f"  {kind}: worst at held-out points and judged nodes over the written tables "
                      f"{crosstalk.describe(worst)}")
    write_atomic(folder / "xtalk-schema.json", crosstalk.SCHEMA.read_text())
    if failures:
        for line in failures:
            print(f"error: {line}", file=sys.stderr)
        return TABLES_MISS
    return 0


def sweep_xtalk(arguments):
    kit = load_kit(arguments.kit)
    built = commit()
    for cell in arguments.cell or list(kit.crosstalk.get("victims", [])):
        started, cpu = time.time(), benchmark.cpu_seconds(own=True)
        result = crosstalk.CrosstalkSweep(kit, arguments.corner, cell, build_root=arguments.build,
                                          jobs=arguments.jobs).run()
        cpu = benchmark.cpu_seconds(own=True) - cpu
        unconverged = [f"{result.study.tracks[stream].label()} {kind}"
                       for (stream, kind), (_, _, converged) in sorted(result.tables.items()) if not converged]
        data = {"kit": kit.name, "corner": arguments.corner, "cell": cell, "commit": built, "jobs": arguments.jobs, "cores": os.cpu_count(),
                "runs": result.runs, "cpu_seconds": cpu, "wall_seconds": time.time() - started,
                "points": sum(rows * columns for (_, kind), (rows, columns, _) in result.tables.items()
                              if kind != "glitch_width"),
                "unconverged": unconverged}
        path = Path(arguments.build) / "sweep" / kit.name / arguments.corner / f"{cell}-xtalk.json"
        write_json(path, data)
        print(f"{cell}: {result.runs} crosstalk runs in the sweep, {data['points']} points in its tables, "
              f"{len(unconverged)} tables at their point limit, {cpu:.0f} s CPU, {data['wall_seconds']:.0f} s wall "
              f"-> {path}")
    return 0


def write_playback(arguments):
    kit = load_kit(arguments.kit)
    folder = xtalk_path(arguments.build, kit.name, arguments.corner)
    rows = pending.read(arguments.pending)
    left_out = pending.xtalk_left_out(rows, kit.name, arguments.corner)
    replayed = {row.key for row in rows if row.key in left_out and row.reason.startswith(pending.PLAYBACK_MISS)}
    target = playback_path(kit.name)
    victims = list(kit.crosstalk.get("victims", []))
    chosen = arguments.cell or victims
    for cell in chosen:
        if cell not in victims:
            raise crosstalk.CrosstalkError(f"{cell} is not a crosstalk victim of {kit.name}")
    points, built = [], set()
    for cell in chosen:
        data = json.loads((folder / f"{cell}.json").read_text())
        built.add(str(data.get("commit", "unknown")))
        held_out = [row for track in data["tracks"] for row in track["unseen"]]
        tables = {key: table for key, table in crosstalk.read_tables(folder / f"{cell}.csv").items()
                  if crosstalk.table_key(table[0]) not in left_out}

        # a table left out for a miss at playback keeps its points, so that its row can be shown stale
        if any(key.split("/")[2] == cell for key in replayed):
            tables.update({key: table for key, table in crosstalk.read_tables(left_out_path(folder, cell)).items()
                           if crosstalk.table_key(table[0]) in replayed})
        points += playback.choose(tables, held_out)

    # the review's points stand whatever the build, and so do the points of victims not chosen again
    review = crosstalk.review_points(target)
    kept = [row for row in crosstalk.committed_points(target) if arguments.cell and row["cell"] not in chosen
            and not row["place"].startswith("review")]
    options = "".join(f" --cell {cell}" for cell in arguments.cell or [])
    carried = sorted({row["cell"] for row in kept})
    note = (f"generated by brisk-victim playback-points --kit {kit.name} --corner {arguments.corner}{options} from the "
            f"tables built at {', '.join(sorted(built))}, the tables left out for a miss at playback included; "
            + (f"the points of {', '.join(carried)} are carried over from the list before; " if carried else "") +
            f"the {len(review)} rows placed 'review node', 'review midpoint' and 'review point' are carried over from "
            f"the list before: the first two at the grid nodes of a build of commit ecabd90 where a deck sharing no "
            f"code with the project found written tables beyond their bound and at the interval midpoints beside them "
            f"(design review, N7 and N8), the last at the grid nodes and points of a build of commit 46cf256 and "
            f"between the grid nodes beside a row's crest of builds of commits 5bad60e and 5a330c6 where the playback "
            f"bench found written delta-delay tables beyond their bound (design review, W2 and W3); the crosstalk study "
            f"refuses to train on any of these points")
    crosstalk.write_points(target, kept + points + review, note)
    print(f"wrote {len(points)} chosen, {len(kept)} carried over and {len(review)} review playback points to {target}")
    return 0


def show_pending(arguments):
    rows = pending.read(arguments.pending)
    print(f"signoff/pending: {len(rows)} rows")
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    messages = pending.problems(rows, arguments.pending)

    # left-out crosstalk tables, against the tables and sign-off of this build
    scope = {}
    for _, parts in pending.xtalk_rows(rows):
        if parts[0] not in scope:
            kit = load_kit(parts[0])
            scope[parts[0]] = (victims(kit, argparse.Namespace(cell=None, sample=False)),
                               victims(kit, argparse.Namespace(cell=None, sample=arguments.sample)))

    def results(kit_name, corner_name, cell):
        return xtalk_path(arguments.build, kit_name, corner_name) / f"{cell}.json"

    lines, failures = pending.stale_xtalk(rows, scope, results, arguments.signoff)
    if lines:
        print(f"left-out crosstalk tables, against {arguments.build} and {arguments.signoff}:")
    for line in lines:
        print(f"  {line}")
    messages += failures
    for message in messages:
        print(f"error: {message}", file=sys.stderr)
    return 1 if messages else 0


def release(arguments):
    rows = pending.read(arguments.pending)
    if rows:
        print(f"error: no release while signoff/pending holds {len(rows)} rows", file=sys.stderr)
        return 1
    print("signoff/pending is empty")
    return 0


def write_report(arguments):
    kit = load_kit(arguments.kit)
    text = report.cell_report(kit, arguments.corner, arguments.build, commit(), signoff=arguments.signoff)
    target = ROOT / "reports" / f"{kit.name}_{arguments.corner}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    return 0


def write_xtalk_report(arguments):
    kit = load_kit(arguments.kit)
    target = ROOT / "reports" / f"xtalk_{kit.name}_{arguments.corner}.md"
    write_atomic(target, report.xtalk_report(kit, arguments.corner, arguments.build, commit()))
    print(f"wrote {target}")
    return 0


def sweep_cells(arguments):
    kit = load_kit(arguments.kit)
    for cell in arguments.cell or list(kit.cells):
        started, cpu = time.time(), benchmark.cpu_seconds(own=True)
        result = benchmark.sweep(kit, arguments.corner, cell, build_root=arguments.build, jobs=arguments.jobs,
                                 per_process=arguments.per_process)
        cpu = benchmark.cpu_seconds(own=True) - cpu
        data = dict(result.record(), commit=commit(), jobs=arguments.jobs, cpu_seconds=cpu,
                    wall_seconds=time.time() - started)
        path = benchmark.sweep_path(arguments.build, kit.name, arguments.corner, cell)
        write_json(path, data)
        mode = ", one process a point" if arguments.per_process else ""
        print(f"{cell}: {result.runs} runs on {result.points} points of {len(result.tracks)} arcs and edges{mode}, "
              f"{cpu:.0f} s CPU, {data['wall_seconds']:.0f} s wall -> {path}")
    return 0


def compare_cells(arguments):
    kit = load_kit(arguments.kit)
    comparison = benchmark.compare(kit.name, arguments.corner, arguments.cell or list(kit.cells),
                                   build_root=arguments.build, jobs=arguments.jobs, repeats=arguments.repeats,
                                   per_process=arguments.per_process, study_results=results_path)
    for line in comparison.summary():
        print(line)
    target = ROOT / "reports" / f"benchmark_{kit.name}_{arguments.corner}.md"
    write_atomic(target, comparison.report(benchmark.command_line(arguments, BUILD), commit()))
    print(f"wrote {target}")
    return 0 if comparison.passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="brisk-victim")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--pending", type=Path, default=pending.PENDING)
    commands = parser.add_subparsers(dest="command", required=True)

    def kit_step(name, help, run, cells=False):
        step = commands.add_parser(name, help=help)
        step.add_argument("--kit", required=True)
        step.add_argument("--corner", required=True)
        if cells:
            step.add_argument("--cell", action="append")
            step.add_argument("--jobs", type=int, default=os.cpu_count())
        step.set_defaults(run=run)
        return step

    kit_step("characterise", "sample, simulate and fit the stage model of cells", characterise, cells=True)
    step = kit_step("xtalk", "sample, simulate and fit the crosstalk study of victims and write their tables",
                    characterise_xtalk, cells=True)
    step.add_argument("--sample", action="store_true", help="only the kit's fixed sample of victims, as CI builds")
    kit_step("xtalk-sweep", "brute-force sweep of the crosstalk tables, refined from its own runs, outside CI",
             sweep_xtalk, cells=True)
    step = kit_step("playback-points", "choose the committed playback points from built crosstalk tables",
                    write_playback)
    step.add_argument("--cell", action="append", help="choose the points of this victim only and keep the others'")
    step = kit_step("liberty", "write the NLDM library of a kit and corner", write_liberty)
    step.add_argument("--sample", action="store_true", help="also copy the library to liberty/")
    step = kit_step("report", "write the short error and run-count report to reports/", write_report)
    step.add_argument("--signoff", type=Path, help="signoff's output folder of this build, for the kit median")
    kit_step("xtalk-report", "write the short crosstalk report to reports/", write_xtalk_report)
    kit_step("map", "map designs/adder4_mux.v onto the written library with Yosys and time it with OpenSTA",
             mapping.run)
    step = kit_step("sweep", "brute-force sweep of cells on the kit grid, refined from its own runs", sweep_cells,
                    cells=True)
    step.add_argument("--per-process", action="store_true", help="one ngspice process a point, without the cache")
    step = kit_step("benchmark", "runs and CPU seconds of characterise against the sweep, outside CI", compare_cells,
                    cells=True)
    step.add_argument("--repeats", type=int, default=2)
    step.add_argument("--per-process", action="store_true", help="also run the per-process sweep once")

    step = commands.add_parser("pending", help="print signoff/pending, check that no accuracy gate stands on it and "
                                               "that every left-out crosstalk table still misses")
    step.add_argument("--signoff", type=Path, required=True,
                      help="signoff's output folder of this build, for the played-back left-out tables")
    step.add_argument("--sample", action="store_true",
                      help="the build took only the kit's sample of crosstalk victims; the others are not checked")
    step.set_defaults(run=show_pending)

    step = commands.add_parser("release", help="refuses while signoff/pending holds any row")
    step.set_defaults(run=release)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (KitError, StudyError, pending.PendingError, liberty.LibertyError, benchmark.SweepError,
            benchmark.BenchmarkError, crosstalk.CrosstalkError, mapping.MappingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
