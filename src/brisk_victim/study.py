import json
import os
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import features, liberty, netlist, runner, sampling, switch, waveform
from .cache import Cache
from .model import FORM, StageModel, data_hash, decode_times, encode_times, level_deviation
from .stage import LEVELS, MIDDLE, StagePoint

BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12
EDGES = ("rise", "fall")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
WAVEFORM_FIGURES = ("delay", "transition")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Limits:
    """Counts that bound one cell's study; every one is a count, never a time."""
    start: int = 16
    unseen: int = 6
    edge: int = 3
    runs: int = 36
    rounds: int = 12
    per_figure: int = 2
    stop_fraction: float = 0.5
    candidates: int = 256
    seed: int = 1
    # 3000 points took 4.8 GB in one likelihood evaluation; a model stays below that count
    training: int = 2500


@dataclass(frozen=True)
class Thresholds:
    lower: float
    upper: float
    derate: float

    @staticmethod
    def from_header(header):
        attributes = header.attributes
        lower = float(attributes["slew_lower_threshold_pct_rise"]) / 100
        upper = float(attributes["slew_upper_threshold_pct_rise"]) / 100
        for edge in ("fall",):
            if (float(attributes[f"slew_lower_threshold_pct_{edge}"]) / 100 != lower
                    or float(attributes[f"slew_upper_threshold_pct_{edge}"]) / 100 != upper):
                raise StudyError(f"{header.source}: rise and fall slew thresholds differ")
        return Thresholds(lower, upper, float(attributes.get("slew_derate_from_library", "1")))


def bound(value):
    return np.maximum(BOUND_SHARE * np.abs(value), BOUND_FLOOR)


@dataclass
class Track:
    """One arc (with its side state) and one input edge: the unit of sampling."""
    arc: object
    input_edge: str
    stream: int
    driver: dict
    before: int
    after: int
    held_out: tuple = ()
    training: list = field(default_factory=list)
    unseen: list = field(default_factory=list)
    failed: list = field(default_factory=list)
    runs: int = 0
    # points of the last round with the delay and slew predicted before they were run
    checks: list = field(default_factory=list)
    stop: str = ""
    stop_round: int = 0
    judgement: object = None

    @property
    def output_edge(self):
        return self.arc.output_edge(self.input_edge)

    def label(self):
        return f"{self.arc.label()} input {self.input_edge}"


def sample_rounds(study, requests):
    """Run the start requests, then rounds of the study's own choice until every track stops; the study gives
    simulate, check_fittable, fit, judge_stops, next_requests, room, tracks, limits and rounds."""
    study.simulate(requests)
    study.check_fittable()
    study.fit()
    while True:
        study.judge_stops()
        requests = study.next_requests() if study.rounds < study.limits.rounds else []
        if not requests:
            break
        study.rounds += 1
        study.simulate(requests)
        study.check_fittable()
        study.fit()
    for track in study.tracks:
        if not track.stop:
            if study.room(track) <= 0:
                track.stop = "run limit"
            elif study.rounds >= study.limits.rounds:
                track.stop = "round limit"
            else:
                track.stop = "no candidate left"
            track.stop_round = study.rounds
    return study


class CellStudy:
    def __init__(self, kit, corner_name, cell, *, build_root, jobs=None, executor=None, limits=Limits()):
        self.kit = kit
        self.corner_name = corner_name
        self.corner = kit.corner(corner_name)
        self.cell = cell
        self.build_root = Path(build_root).resolve()
        self.jobs = jobs or os.cpu_count()
        self.executor = executor
        self.limits = limits
        self.header = liberty.shipped_header(kit, corner_name)
        self.thresholds = Thresholds.from_header(self.header)
        self.grids = liberty.shipped_grids(kit, corner_name, cell)
        transitions = sorted({value for grid in self.grids.values() for value in grid[0]})
        loads = sorted({value for grid in self.grids.values() for value in grid[1]})
        self.grid = (transitions, loads)
        self.domain = sampling.Domain((transitions[0], transitions[-1]), (loads[0], loads[-1]))
        if limits.stop_fraction + liberty.REFINE_MARGIN > 1:
            raise StudyError(f"stop fraction {limits.stop_fraction} and refinement margin {liberty.REFINE_MARGIN} "
                             f"together exceed the bound")
        self.rule = sampling.StopRule(WAVEFORM_FIGURES, limits.stop_fraction)
        brute = len(transitions) * len(loads)
        if limits.runs + self.held_out_count >= brute:
            raise StudyError(f"{cell}: run limit {limits.runs} and {self.held_out_count} held-out points reach the "
                             f"brute-force count {brute} of one arc and edge")
        self.brute_per_track = brute
        self.cache = Cache(self.build_root / "cache")
        self.run_root = self.build_root / "runs" / kit.name / corner_name / cell
        self.prepared = {cell: netlist.prepare(kit, cell, self.build_root)}
        self.tracks = []
        for arc in switch.arcs(kit, cell):
            for input_edge in EDGES:
                before, after = switch.output_levels(kit, cell, arc, input_edge)
                driver = switch.driver_features(kit, cell, arc, input_edge)
                self.tracks.append(Track(arc, input_edge, len(self.tracks), driver, before, after))
        if not self.tracks:
            raise StudyError(f"{cell}: the switch-level evaluation found no arc")

        # held-out locations are drawn once per timing group and input edge, and every side state runs at each
        draws = {}
        for track in self.tracks:
            key = (track.arc.related_pin, track.arc.output, track.arc.sense, track.input_edge)
            if key not in draws:
                draws[key] = tuple(map(tuple, sampling.unseen_points(self.domain, limits.unseen, limits.edge,
                                                                     len(draws))))
            track.held_out = draws[key]
        self.model = None
        self.optimise_seconds = 0.0
        self.cpu_seconds = 0.0
        self.rounds = 0

    @property
    def held_out_count(self):
        return self.limits.unseen + 2 * self.limits.edge

    # points and simulation

    def resistance(self, track):
        # a coarse guess for the stop time only; a point that has not settled is run again for longer
        polarity = "p" if track.output_edge == "rise" else "n"
        if polarity not in self.kit.square_resistance:
            raise StudyError(f"{self.kit.source}: devices.square_resistance has no {polarity} entry")
        return self.kit.square_resistance[polarity] / max(track.driver["conductance_ratio"], 1e-3)

    def point(self, track, transition, load):
        times = waveform.ramp_times(transition, self.thresholds.lower, self.thresholds.upper)
        return StagePoint(self.kit.name, self.corner_name, track.arc, track.input_edge, times, float(load),
                          self.resistance(track))

    def simulate(self, requests):
        """requests: (track, transition, load, kind) tuples; results are filed on their tracks."""
        if not requests:
            return
        points = [self.point(track, transition, load) for track, transition, load, _ in requests]
        started = time.process_time()
        children = os.times()
        results = runner.simulate_stages(self.kit, self.corner_name, points, self.prepared, cache=self.cache,
                                         run_root=self.run_root, jobs=self.jobs, executor=self.executor)
        after = os.times()
        self.cpu_seconds += (time.process_time() - started) + (after.children_user - children.children_user) \
            + (after.children_system - children.children_system)
        for (track, transition, load, kind), result in zip(requests, results):
            track.runs += result.runs
            if not result.ok:
                track.failed.append((transition, load, kind, result.log))
                continue
            entry = (transition, load, tuple(result.output_times))
            (track.training if kind == "training" else track.unseen).append(entry)

    # features and targets

    def vector(self, track, transition, load):
        times = waveform.ramp_times(transition, self.thresholds.lower, self.thresholds.upper)
        return features.stage_vector(track.driver, track.before, track.after, 0,
                                     features.NetFeatures.lone_capacitor(load), times, transition,
                                     switch.input_logic(track.arc, track.input_edge))

    def data(self):
        rows, targets = [], []
        for track in self.tracks:
            for transition, load, times in track.training:
                rows.append(self.vector(track, transition, load))
                targets.append(encode_times(times)[0])
        return np.array(rows), np.array(targets)

    def refuse_unseen(self):
        for track in self.tracks:
            trained = np.array([(t, c) for t, c, _ in track.training])
            unseen = np.array([(t, c) for t, c, _ in track.unseen])
            if len(trained) and len(unseen) and sampling.same_points(unseen, trained):
                raise StudyError(f"{self.cell} {track.label()}: an unseen point is in the training set")

    def fit(self):
        self.refuse_unseen()
        rows, targets = self.data()
        if len(rows) > self.limits.training:
            raise StudyError(f"{self.cell}: {len(rows)} training points exceed the model's cap of "
                             f"{self.limits.training}")
        if self.model is None:
            self.model = self.optimised(rows, targets)
        self.model.fit(rows, targets)

    def optimised(self, rows, targets):
        # the starting kernel enters the key, so a change to the kernel's form fits again
        model = StageModel(self.limits.seed)
        key = data_hash(rows, targets, extra=f"form {FORM} seed {model.seed} groups {model.groups} "
                                            f"restarts {model.restarts} {StageModel.initial_kernel(rows.shape[1])!r}")
        path = self.build_root / "models" / self.kit.name / self.corner_name / self.cell / f"waveform-{key}.pickle"
        if path.is_file():
            return StageModel.load(path)
        started, wall = time.process_time(), time.time()
        model.optimise(rows, targets)
        self.cpu_seconds += time.process_time() - started
        self.optimise_seconds = time.time() - wall
        model.save(path)
        return model

    # predictions

    def predict(self, track, transitions, loads):
        """Delay and transition with their deviations at arrays of ramp transitions and loads."""
        transitions = np.atleast_1d(np.asarray(transitions, dtype=float))
        loads = np.atleast_1d(np.asarray(loads, dtype=float))
        rows = np.array([self.vector(track, t, c) for t, c in zip(transitions, loads)])
        mean, deviation = self.model.predict(rows)
        delay, slew = self.figures(decode_times(mean), transitions)
        lower = LEVELS.index(self.thresholds.lower)
        upper = LEVELS.index(self.thresholds.upper)
        delay_deviation = level_deviation(mean, deviation, MIDDLE)
        slew_deviation = level_deviation(mean, deviation, upper, lower) / self.thresholds.derate
        return delay, slew, delay_deviation, slew_deviation

    def figures(self, times, transitions):
        """Delay and slew of output level times (one row per point) driven by ramps of the given transitions."""
        times = np.atleast_2d(times)
        input_middle = np.array([waveform.ramp_times(t, self.thresholds.lower, self.thresholds.upper)[MIDDLE]
                                 for t in np.atleast_1d(transitions)])
        lower = LEVELS.index(self.thresholds.lower)
        upper = LEVELS.index(self.thresholds.upper)
        return (times[:, MIDDLE] - input_middle,
                (times[:, upper] - times[:, lower]) / self.thresholds.derate)

    def measured(self, times, transition):
        input_times = waveform.ramp_times(transition, self.thresholds.lower, self.thresholds.upper)
        return (waveform.delay(input_times, times),
                waveform.transition(times, self.thresholds.lower, self.thresholds.upper, self.thresholds.derate))

    # the adaptive loop

    def run(self):
        requests = []
        for track in self.tracks:
            for transition, load in sampling.start_points(self.domain, self.limits.start, track.stream):
                requests.append((track, transition, load, "training"))
            for transition, load in track.held_out:
                requests.append((track, transition, load, "unseen"))
        return sample_rounds(self, requests)

    def room(self, track):
        return self.limits.runs - (len(track.training) + sum(1 for f in track.failed if f[2] == "training"))

    def leave_one_out(self):
        """Delay and slew errors over their bounds of every track's training points, each predicted from the rest."""
        predicted = decode_times(self.model.leave_one_out())
        result, start = {}, 0
        for track in self.tracks:
            count = len(track.training)
            transitions = np.array([t for t, _, _ in track.training])
            times = np.array([times for _, _, times in track.training])
            delay, slew = self.figures(times, transitions)
            delay_loo, slew_loo = self.figures(predicted[start:start + count], transitions)
            result[track.stream] = {"delay": np.abs(delay_loo - delay) / bound(delay),
                                    "transition": np.abs(slew_loo - slew) / bound(slew)}
            start += count
        return result

    def last_round(self, track):
        """Errors over their bounds of the last round's points, against the prediction made when they were chosen.

        A point of that round that failed leaves nothing to judge it by, so the round holds no errors.
        """
        delay_errors, slew_errors = [], []
        settled = {(t, c): times for t, c, times in track.training}
        for transition, load, delay_predicted, slew_predicted in track.checks:
            if (transition, load) not in settled:
                return {"delay": [], "transition": []}
            delay, slew = self.measured(settled[(transition, load)], transition)
            delay_errors.append(abs(delay_predicted - delay) / bound(delay))
            slew_errors.append(abs(slew_predicted - slew) / bound(slew))
        return {"delay": delay_errors, "transition": slew_errors}

    def judge_stops(self):
        residuals = self.leave_one_out()
        for track in self.tracks:
            if track.stop:
                continue
            track.judgement = self.rule.judge(residuals[track.stream], self.last_round(track))
            if track.judgement.met:
                track.stop = "stop rule"
                track.stop_round = self.rounds

    def check_fittable(self):
        short = [track.label() for track in self.tracks if len(track.training) < 4]
        if short:
            raise StudyError(f"{self.cell}: too few settled runs to fit: {'; '.join(short)}")

    def next_requests(self):
        requests = []
        for track in self.tracks:
            track.checks = []
            room = self.room(track)
            if track.stop or room <= 0:
                continue
            candidates = sampling.candidate_points(self.domain, self.limits.candidates, track.stream, self.grid)
            used = np.array([(t, c) for t, c, _ in track.training]
                            + [(t, c) for t, c, kind, _ in track.failed])
            taken = {i for i, _ in sampling.same_points(candidates, used)}
            unseen = np.array([(t, c) for t, c, _ in track.unseen])
            taken |= {i for i, _ in sampling.same_points(candidates, unseen)}
            keep = [i for i in range(len(candidates)) if i not in taken]
            candidates = candidates[keep]
            delay, slew, delay_deviation, slew_deviation = self.predict(track, candidates[:, 0], candidates[:, 1])
            chosen = []
            for ratio in (delay_deviation / bound(delay), slew_deviation / bound(slew)):
                open_positions = np.setdiff1d(np.arange(len(ratio)), chosen)
                picked = sampling.pick(ratio[open_positions], self.limits.per_figure)
                chosen += [int(open_positions[index]) for index in picked]
            for index in chosen[:room]:
                transition, load = float(candidates[index, 0]), float(candidates[index, 1])
                track.checks.append((transition, load, float(delay[index]), float(slew[index])))
                requests.append((track, transition, load, "training"))
        return requests

    # results

    def unseen_errors(self, track):
        if not track.unseen:
            return []
        transitions = np.array([t for t, _, _ in track.unseen])
        loads = np.array([c for _, c, _ in track.unseen])
        delay, slew, _, _ = self.predict(track, transitions, loads)
        rows = []
        for index, (transition, load, times) in enumerate(track.unseen):
            measured_delay, measured_slew = self.measured(times, transition)
            rows.append({
                "transition": transition, "load": load,
                "delay": measured_delay, "delay_predicted": float(delay[index]),
                "slew": measured_slew, "slew_predicted": float(slew[index]),
            })
        return rows

    def timing_edges(self):
        """(timing group, output edge, side-state tracks) in order of group and edge; every group needs both edges."""
        groups = {}
        for track in self.tracks:
            arc = track.arc
            groups.setdefault((arc.related_pin, arc.output, arc.sense), []).append(track)
        result = []
        for (pin, output, sense), tracks in sorted(groups.items()):
            for output_edge in EDGES:
                members = [track for track in tracks if track.output_edge == output_edge]
                if not members:
                    raise StudyError(f"{self.cell} {pin}->{output} {sense}: no arc gives an output {output_edge}")
                result.append(((pin, output, sense), output_edge, members))
        return result

    def tables(self):
        """Slowest side state at each point of each timing group, on the kit grid plus refinement."""
        result = {}
        for (pin, output, sense), output_edge, members in self.timing_edges():
            tables = result.setdefault((pin, output, sense), {})
            delay_kind, slew_kind = f"cell_{output_edge}", f"{output_edge}_transition"

            # each table takes the largest of its own figure over the side states; taking the slew of the
            # slowest-delay state instead jumps where that state changes, which no grid can follow
            def slowest(x, y, members=members):
                shape = np.shape(x)
                x, y = np.ravel(x), np.ravel(y)
                predicted = {track.arc.side: self.predict(track, x, y)[:2] for track in members}
                delays, _ = switch.slowest({side: values[0] for side, values in predicted.items()})
                slews, _ = switch.slowest({side: values[1] for side, values in predicted.items()})
                return delays.reshape(shape), slews.reshape(shape)

            for kind, part in ((delay_kind, 0), (slew_kind, 1)):
                index_1, index_2 = self.grids[(pin, output, kind)]
                evaluate = (lambda x, y, part=part, slowest=slowest: slowest(x, y)[part])
                index_1, index_2, converged = liberty.refine(index_1, index_2, evaluate)
                if not converged:
                    raise StudyError(f"{self.cell} {pin}->{output} {kind}: grid refinement hit its point limit")
                x, y = np.meshgrid(index_1, index_2, indexing="ij")
                values = evaluate(x, y)
                tables[kind] = liberty.Table(tuple(index_1), tuple(index_2),
                                             tuple(tuple(float(v) for v in row) for row in values))
        return result

    def brute_force_runs(self, tables):
        """Runs of a sweep of the written tables: one per point of the union of each arc's delay and transition
        grids for its output edge, per side state and input edge."""
        total = 0
        for track in self.tracks:
            kinds = tables[(track.arc.related_pin, track.arc.output, track.arc.sense)]
            edge = track.output_edge
            points = {(x, y) for kind in (f"cell_{edge}", f"{edge}_transition")
                      for x in kinds[kind].index_1 for y in kinds[kind].index_2}
            total += len(points)
        return total

    def per_state(self):
        """Delay and slew of every side state on the kit grid, for the error report."""
        rows = []
        for track in self.tracks:
            kind = f"cell_{track.output_edge}"
            index_1, index_2 = self.grids[(track.arc.related_pin, track.arc.output, kind)]
            x, y = np.meshgrid(index_1, index_2, indexing="ij")
            delay, slew, _, _ = self.predict(track, x.ravel(), y.ravel())
            rows.append({"arc": track.arc.label(), "related_pin": track.arc.related_pin, "output": track.arc.output,
                         "sense": track.arc.sense, "side": [list(pair) for pair in track.arc.side],
                         "input_edge": track.input_edge, "index_1": list(index_1), "index_2": list(index_2),
                         "delay": delay.reshape(x.shape).tolist(), "slew": slew.reshape(x.shape).tolist()})
        return rows

    def pin_capacitances(self):
        transitions = self.grid[0]
        transition = float(np.exp(np.mean(np.log([transitions[0], transitions[-1]]))))
        result = {}
        for pin in sorted({track.arc.related_pin for track in self.tracks}):
            side = next(track.arc.side for track in self.tracks if track.arc.related_pin == pin)
            measured = runner.simulate_pin_capacitance(
                self.kit, self.corner_name, self.cell, pin, side, transition, self.prepared, self.cache,
                self.run_root / f"pin-{pin}", thresholds=(self.thresholds.lower, self.thresholds.upper))
            result[pin] = {"rise_capacitance": measured.rise_capacitance,
                           "fall_capacitance": measured.fall_capacitance, "runs": measured.runs}
        return result
