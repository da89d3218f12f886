import csv
import json
from pathlib import Path

import numpy as np

from .gate import FIGURES, judge
from .liberty import delay_bound


def mean_errors(measured, predicted):
    """MAE and MARE as the Graph-SRAM paper defines them (Section IV-A, equations 4 and 5)."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.size == 0:
        raise ValueError("MAE and MARE need equal, non-empty sets of values")
    if np.any(measured == 0):
        raise ValueError("MARE is undefined where a measured value is zero")
    error = np.abs(measured - predicted)
    return float(error.mean()), float((error / np.abs(measured)).mean())


class ReportError(Exception):
    pass


def side_state_rows(data):
    """Rows of every timing group and input edge with more than one side state: each state's delay and slew at the
    middle point of the kit grid, and how far its delay lies below the slowest state's anywhere on that grid."""
    groups = {}
    for row in data.get("per_state", []):
        key = (row["related_pin"], row["output"], row["sense"], row["input_edge"])
        groups.setdefault(key, []).append(row)
    rows = []
    for (pin, output, sense, input_edge), members in sorted(groups.items()):
        if len(members) < 2:
            continue
        delays = np.array([member["delay"] for member in members], dtype=float)
        slowest = delays.max(axis=0)
        for member, delay in zip(members, delays):
            i, j = (len(member["index_1"]) - 1) // 2, (len(member["index_2"]) - 1) // 2
            side = " ".join(f"{name}={value}" for name, value in member["side"])
            below = float(np.max((slowest - delay) / slowest))
            rows.append(f"| {data['cell']} | {pin}->{output} {sense} | {input_edge} | {side} | "
                        f"{delay[i][j] * 1e12:.2f} | {member['slew'][i][j] * 1e12:.2f} | "
                        f"{member['index_1'][i] * 1e9:.4g} ns, {member['index_2'][j] * 1e12:.4g} pF | "
                        f"{100 * below:.1f} |")
    return rows


def kit_median(folder, corner_name):
    """signoff's kit median from its report.json and every cell's median from its reference table, whose median
    over all entries must agree with signoff's figure."""
    folder = Path(folder)
    path = folder / "report.json"
    if not path.is_file():
        raise ReportError(f"{path}: no signoff report")
    report = json.loads(path.read_text())
    prefix = f"kit_median_error_{corner_name}_"
    figures = {name: figure for name, figure in report.get("figures", {}).items()
               if name.startswith(prefix) and name.endswith("_pct") and "constraints" not in name}
    if len(figures) != 1:
        raise ReportError(f"{path}: {len(figures)} kit median figures for corner {corner_name}, not one")
    (name, figure), = figures.items()
    value = figure["value"] if isinstance(figure, dict) else figure
    table = folder / "models" / f"reference.{corner_name}.csv"
    if not table.is_file():
        raise ReportError(f"{table}: no reference table")
    errors = {}
    with table.open(newline="") as handle:
        for line, row in enumerate(csv.DictReader(handle), 2):
            try:
                own, shipped = float(row["own_ps"]), float(row["kit_ps"])
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{table}:{line}: no own_ps and kit_ps numbers") from None
            if shipped == 0 or not np.isfinite(own) or not np.isfinite(shipped):
                raise ReportError(f"{table}:{line}: kit value {shipped} gives no relative error")
            errors.setdefault(row["cell"], []).append(100 * abs(own - shipped) / abs(shipped))
    if not errors:
        raise ReportError(f"{table}: no entries")
    overall = float(np.median([error for values in errors.values() for error in values]))
    # the table is printed with fewer digits than signoff computes with
    if abs(overall - value) > 0.01:
        raise ReportError(f"{table}: median {overall:.4f} % of its entries, against signoff's {value:.4f} %")
    cells = {cell: (float(np.median(values)), len(values)) for cell, values in sorted(errors.items())}
    return {"figure": name, "value": float(value), "verdict": report.get("verdict"), "name": report.get("name"),
            "entries": sum(len(values) for values in errors.values()), "cells": cells}


def cell_report(kit, corner_name, build, commit, signoff=None):
    lines = [f"# {kit.name} {corner_name}", "",
             f"Made by `brisk-victim characterise --kit {kit.name} --corner {corner_name}` and "
             f"`brisk-victim report --kit {kit.name} --corner {corner_name}` at commit {commit}, "
             "from an empty cache unless the run counts say otherwise.", ""]
    lines += ["## Run counts", "",
              "Brute force here is one run per point of each arc's written delay and transition grids, side state "
              "and input edge, with the kit's own grid beside it. Both are given for information, because the "
              "written grids come from the model; the cost is judged against the sweep in the benchmark report. "
              "Timing runs include the held-out runs.", "",
              "| cell | timing runs | brute force, written grids | share | brute force, kit grid | "
              "pin capacitance runs | rounds | CPU s | wall s |",
              "|---|---|---|---|---|---|---|---|---|"]
    loaded = []
    for cell in kit.cells:
        path = Path(build) / "results" / kit.name / corner_name / f"{cell}.json"
        data = json.loads(path.read_text())
        loaded.append(data)
        pin_runs = sum(pin["runs"] for pin in data["pins"].values())
        lines.append(f"| {cell} | {data['timing_runs']} | {data['brute_force_runs']} | "
                     f"{data['timing_runs'] / data['brute_force_runs']:.2f} | {data['brute_force_runs_kit_grid']} | "
                     f"{pin_runs} | {data['rounds']} | {data['cpu_seconds']:.0f} | {data['wall_seconds']:.0f} |")
    lines += ["", "## Stopping", "",
              "An arc and input edge stops by the stop rule once the leave-one-out residuals of its training points "
              "and the errors of its last round's points, predicted before they were run, are all below "
              f"{loaded[0]['limits']['stop_fraction'] if loaded else ''} of their bounds in delay and transition, "
              "or else at its run or round limit. The worst figure is the one the last check found.", "",
              "| cell | arc | input | training runs | stopped by | rounds | worst / bound | worst figure |",
              "|---|---|---|---|---|---|---|---|"]
    for data in loaded:
        for track in data["tracks"]:
            worst = track["stop_worst"]
            figure = "" if worst is None else f"{worst['source']} {worst['figure']}"
            ratio = "" if worst is None else f"{worst['ratio']:.2f}"
            lines.append(f"| {data['cell']} | {track['arc']} | {track['input_edge']} | {track['training']} | "
                         f"{track['stop']} | {track['stop_round']} | {ratio} | {figure} |")
    lines += ["", "## Errors at held-out points", "",
              "Each timing group and input edge has its held-out locations from a Sobol sequence with a seed of its "
              "own plus points on the lightest-load row and the fastest-transition column, simulated for every side "
              "state and never trained on. Each state's model is judged against its own run. The bound is 5 % or "
              "2 ps, whichever is larger.", "",
              "| cell | arc | input | points | delay MAE ps | delay MARE % | slew MAE ps | slew MARE % | worst / bound |",
              "|---|---|---|---|---|---|---|---|---|"]
    for data in loaded:
        for track in data["tracks"]:
            rows = track["unseen"]
            if not rows:
                lines.append(f"| {data['cell']} | {track['arc']} | {track['input_edge']} | 0 | | | | | |")
                continue
            delay = mean_errors([r["delay"] for r in rows], [r["delay_predicted"] for r in rows])
            slew = mean_errors([r["slew"] for r in rows], [r["slew_predicted"] for r in rows])
            worst = max(abs(r[f"{f}_predicted"] - r[f]) / delay_bound(r[f]) for r in rows for f in FIGURES)
            lines.append(f"| {data['cell']} | {track['arc']} | {track['input_edge']} | {len(rows)} | "
                         f"{delay[0] * 1e12:.2f} | {100 * delay[1]:.2f} | {slew[0] * 1e12:.2f} | "
                         f"{100 * slew[1]:.2f} | {worst:.2f} |")
    lines += ["", "## Written tables at held-out points", "",
              "Each written table, read bilinearly on its grid, against the largest run value of its figure over "
              "the side states at every held-out location of its group.", "",
              "| cell | timing group | worst / bound | where |", "|---|---|---|---|"]
    for data in loaded:
        for (pin, output, sense), verdict in sorted(judge(data).items()):
            tables = [record for record in verdict.records if record["source"] == "table"]
            if not tables:
                lines.append(f"| {data['cell']} | {pin}->{output} {sense} | | not judged |")
                continue
            worst = max(tables, key=lambda record: record["ratio"])
            lines.append(f"| {data['cell']} | {pin}->{output} {sense} | {worst['ratio']:.2f} | {worst['arc']} "
                         f"input {worst['input_edge']} at {worst['transition'] * 1e9:.4g} ns, "
                         f"{worst['load'] * 1e12:.4g} pF |")
    state_rows = [row for data in loaded for row in side_state_rows(data)]
    if state_rows:
        lines += ["", "## Side states", "",
                  "Where several side states sensitise a timing group, each table holds the slowest state at every "
                  "point. Each state's model values are given at the middle point of the kit grid, with the largest "
                  "share by which its delay lies below the slowest state's anywhere on that grid.", "",
                  "| cell | timing group | input | side state | delay ps | slew ps | at | below the slowest, % |",
                  "|---|---|---|---|---|---|---|---|", *state_rows]
    lines += ["", "## Pin capacitance", "", "| cell | pin | rise fF | fall fF |", "|---|---|---|---|"]
    for data in loaded:
        for pin, values in sorted(data["pins"].items()):
            lines.append(f"| {data['cell']} | {pin} | {values['rise_capacitance'] * 1e15:.2f} | "
                         f"{values['fall_capacitance'] * 1e15:.2f} |")
    if signoff is not None:
        median = kit_median(signoff, corner_name)
        lines += ["", "## Kit median", "",
                  f"`signoff run signoff/{median['name']}.toml` on this build ended in SIGNOFF {median['verdict']}. Its "
                  f"reference check compares every delay and slew entry of the written library with the kit's own "
                  f"table at the same index and gives the median relative difference, {median['value']:.2f} % over "
                  f"{median['entries']} entries ({median['figure']}, bound 25 % on the plain netlist). Each cell's "
                  "median is taken here from signoff's reference table by the same definition, and the median of "
                  "all its entries agrees with signoff's figure.", "",
                  "| cell | entries | median % |", "|---|---|---|"]
        for cell, (value, count) in median["cells"].items():
            lines.append(f"| {cell} | {count} | {value:.2f} |")
    return "\n".join(lines) + "\n"


def xtalk_report(kit, corner_name, build, commit):
    victims = kit.crosstalk.get("victims", [])
    loaded, sweeps = [], {}
    for cell in victims:
        loaded.append(json.loads((Path(build) / "xtalk" / kit.name / corner_name / f"{cell}.json").read_text()))
        path = Path(build) / "sweep" / kit.name / corner_name / f"{cell}-xtalk.json"
        if path.is_file():
            sweeps[cell] = json.loads(path.read_text())
    built = ", ".join(sorted({str(data.get("commit", "unknown")) for data in loaded}))
    swept = ", ".join(sorted({str(data.get("commit", "unknown")) for data in sweeps.values()})) or "none"
    lines = [f"# {kit.name} {corner_name} crosstalk", "",
             f"Made by `brisk-victim xtalk --kit {kit.name} --corner {corner_name}` at commit {built} and "
             f"`brisk-victim xtalk-report --kit {kit.name} --corner {corner_name}` at commit {commit}, from an empty "
             "cache unless the run counts say otherwise. The sweep columns come from `brisk-victim xtalk-sweep` "
             f"(commit {swept}) where its results are in the build folder.", ""]
    lines += ["## Run counts", "",
              "The study's runs include its anchor runs (the quiet victim at a few couplings), the runs that close "
              "each skew window at the largest coupling, the cliff search and the functional-glitch runs, its held-out runs and "
              "the receiver's pin capacitance. The written tables' points count one run per point of every "
              "delta-delay and glitch-peak grid, left-out tables included. The sweep simulates the same tables point "
              "by point from the study's start grid and refines them from its own runs by the writer's rule, "
              "counting every run. CPU seconds include child processes.", "",
              "| cell | study runs | anchor, window, scan runs | written table points | sweep runs | study CPU s | "
              "sweep CPU s | cores | rounds |", "|---|---|---|---|---|---|---|---|---|"]
    for data in loaded:
        sweep = sweeps.get(data["cell"])
        lines.append(f"| {data['cell']} | {data['runs']} | {data['anchor_runs']}, {data['window_runs']}, "
                     f"{data['scan_runs']} | {data['brute_force_runs']} | "
                     f"{sweep['runs'] if sweep else 'not run'} | {data['cpu_seconds']:.0f} | "
                     f"{format(sweep['cpu_seconds'], '.0f') if sweep else 'not run'} | {data.get('cores', '')} | "
                     f"{data['rounds']} |")
    lines += ["", "## Stopping", "",
              "A delta-delay track stops on its leave-one-out and last-round errors in delta delay, a glitch track on "
              "those in glitch peak and glitch width, each below the stop fraction of its bound, or else at its run "
              "or round limit. A run crossed 50 % more than once where the coupled victim was pushed back across "
              "half the swing.", "",
              "| cell | kind | tracks | stopped by the rule | run limit | round limit | runs that crossed 50 % more "
              "than once | tracks with a cliff |", "|---|---|---|---|---|---|---|---|"]
    for data in loaded:
        for family in ("delta", "glitch"):
            tracks = [track for track in data["tracks"] if track["kind"] == family]
            count = {reason: sum(track["stop"] == reason for track in tracks)
                     for reason in ("stop rule", "run limit", "round limit")}
            crossed = sum(track["crossings"] for track in tracks)
            cliffs = sum(1 for track in tracks if track.get("cliffs"))
            lines.append(f"| {data['cell']} | {family} | {len(tracks)} | {count['stop rule']} | {count['run limit']} | "
                         f"{count['round limit']} | {crossed} | {cliffs} |")
    found = [(data["cell"], track) for data in loaded for track in data["tracks"]
             if track.get("cliffs") or track.get("functional") or track.get("cliff_note")]
    lines += ["", "## Cliffs", "",
              "Each opposite-aggressor track's cliff is searched on every coupling row: each run lies before the cliff "
              "where the coupled victim's last 50 % crossing comes after the aggressor's 50 % point, and after it "
              "otherwise. The bracket is the last interval of the halving of that label, in skew from the quiet "
              "victim's 50 % point; its width is the last halving's, or wider where the step across it came within "
              "the bound first. The three-crossing region reaches the cliff on a row whose last run before it "
              "crossed more than once, and its nose is the lowest such coupling. The crossing check counts the runs "
              "after the cliff that crossed more than once.", ""]
    if found:
        lines += ["| cell | track | rows | cliff at the largest coupling ps | step there ps | widest bracket ps | "
                  "nose | functional glitch from fF | after the cliff, crossed more than once |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for cell, track in found:
            rows = track.get("cliffs") or []
            top = rows[-1] if rows else None
            nose = track.get("nose") or {}
            nose_text = {"inside": f"{nose.get('coupling', 0) * 1e15:.4g} fF, {nose.get('skew', 0) * 1e12:.1f} ps",
                         "below": "below the lowest coupling"}.get(nose.get("state"), "none")
            functional = track.get("functional")
            check = track.get("crossing_check", {}).get("after more than once", 0)
            lines.append(f"| {cell} | {track['label']} | {len(rows)} | "
                         + (f"{top['low'] * 1e12:.1f} to {top['high'] * 1e12:.1f} | "
                            f"{abs(top['after'] - top['before']) * 1e12:.1f} | "
                            f"{max(row['high'] - row['low'] for row in rows) * 1e12:.2f} | " if top
                            else f"{track.get('cliff_note') or 'none'} | | | ")
                         + f"{nose_text} | "
                         + (f"{functional['coupling'] * 1e15:.4g} | " if functional else "none | ")
                         + f"{check} |")
    else:
        lines.append("No track has a cliff.")
    lines += ["", "## Errors at held-out points", "",
              "Every track has its held-out points from a Sobol sequence with a seed of its own, plus points inside "
              "both ends of the skew window and on both sides of each cliff, never trained on. The "
              "model and the written table, read bilinearly, are judged against each run. The bound is "
              "max(5 %, 2 ps) for delta delay and glitch width and 30 mV for glitch peak. Tables left out stand in "
              "signoff/pending with their measured error.", "",
              "| cell | figure | tables written | tables left out | points | model MAE | table MAE | "
              "worst model / bound | worst table / bound | worst written track |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for data in loaded:
        for kind in ("delta_delay", "glitch_peak", "glitch_width"):
            keys = {key for key, verdict in data["verdicts"].items() if verdict["kind"] == kind}
            written = {key for key in keys if not data["verdicts"][key]["listed"]}
            rows = [row for track in data["tracks"] for row in track["unseen"]
                    if row["kind"] == kind and row["key"] in written]
            if not rows:
                lines.append(f"| {data['cell']} | {kind} | {len(written)} | {len(keys) - len(written)} | 0 | | | | | "
                             f"not judged |")
                continue
            unit, scale = ("mV", 1e3) if kind == "glitch_peak" else ("ps", 1e12)
            model = np.mean([abs(row["model"] - row["simulated"]) for row in rows]) * scale
            table = np.mean([abs(row["table"] - row["simulated"]) for row in rows]) * scale
            worst = max(rows, key=lambda row: max(row["model_ratio"], row["table_ratio"]))
            label = next(track["label"] for track in data["tracks"] if track["stream"] == worst["stream"])
            lines.append(f"| {data['cell']} | {kind} | {len(written)} | {len(keys) - len(written)} | {len(rows)} | "
                         f"{model:.3f} {unit} | {table:.3f} {unit} | "
                         f"{max(row['model_ratio'] for row in rows):.2f} | "
                         f"{max(row['table_ratio'] for row in rows):.2f} | {label} |")
    lines += ["", "## Errors at judged grid nodes", "",
              "Every written table is judged at grid nodes of its own: those of largest predictive deviation over "
              "the bound, one on the largest-coupling row, one on the fastest-aggressor column of a glitch table and "
              "a few drawn with a fixed seed, and on a delta-delay table whose model is known the largest delta delay "
              "of every row, the points between neighbouring rows at those peaks, the skew midpoints beside each "
              "peak on its row and between rows, the grid nodes beside each peak and the points on the line joining "
              "neighbouring peaks, each simulated. A table that misses at a node, or at one of those crest picks by "
              "more than half its bound, trains on that run and is judged again at fresh nodes, a fixed count of "
              "rounds; the runs it trained on are counted as refined and are no longer judged. A track whose tables "
              "miss after training on crest picks within the bound goes back to its training before them where its "
              "tables then hold at every judged run.", "",
              "| cell | figure | tables written | node runs | refined on | judged nodes | worst table / bound | "
              "worst written track |", "|---|---|---|---|---|---|---|---|"]
    for data in loaded:
        for kind in ("delta_delay", "glitch_peak", "glitch_width"):
            family = "delta" if kind == "delta_delay" else "glitch"
            tracks = [track for track in data["tracks"] if track["kind"] == family]
            written = {key for key, verdict in data["verdicts"].items()
                       if verdict["kind"] == kind and not verdict["listed"]}
            rows = [(track, row) for track in tracks for row in track.get("nodes", [])
                    if row["kind"] == kind and row["key"] in written]
            runs = sum(track.get("node_runs", 0) for track in tracks)
            refined = sum(track.get("node_refined", 0) for track in tracks)
            if not rows:
                lines.append(f"| {data['cell']} | {kind} | {len(written)} | {runs} | {refined} | 0 | | not judged |")
                continue
            track, worst = max(rows, key=lambda pair: pair[1]["table_ratio"])
            lines.append(f"| {data['cell']} | {kind} | {len(written)} | {runs} | {refined} | {len(rows)} | "
                         f"{worst['table_ratio']:.2f} | {track['label']} |")
    return "\n".join(lines) + "\n"
