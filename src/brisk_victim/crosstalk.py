import csv
import io
import json
import math
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import liberty, netlist, runner, sampling, switch, waveform
from .cache import Cache
from .decks import coupled_deck, glitch_deck, number, read_coupled, read_glitch
from .kit import ROOT
from .model import StageModel, data_hash
from .net import Net
from .stage import DIRECTIONS, MIDDLE, CoupledPoint, GlitchPoint
from .study import sample_rounds

EDGES = ("rise", "fall")
KINDS = ("delta_delay", "glitch_peak", "glitch_width")
PEAK_BOUND = 0.030
SCHEMA = ROOT / "doc" / "xtalk-schema.json"
COLUMNS = tuple(json.loads(SCHEMA.read_text())["columns"]) if SCHEMA.is_file() else ()
# raised whenever a stored crosstalk model would no longer load or predict as a fresh one does
FORM = 1
XTALK_SEED = 53
XTALK_UNSEEN_SEED = 59
XTALK_CANDIDATE_SEED = 61


class CrosstalkError(Exception):
    pass


def delta_bound(value):
    return liberty.delay_bound(value)


def peak_bound(value):
    return np.full(np.shape(value), PEAK_BOUND)


BOUNDS = {"delta_delay": delta_bound, "glitch_peak": peak_bound, "glitch_width": delta_bound}


@dataclass(frozen=True)
class Setup:
    """The crosstalk tables of one victim cell, from the kit's [crosstalk] section."""
    nets: tuple[Net, ...]
    victim_transitions: tuple[float, ...]
    aggressor_transitions: tuple[float, ...]
    aggressor_range: tuple[float, float]
    coupling: tuple[float, float]
    receiver_pin: str

    @staticmethod
    def from_kit(kit, cell):
        section = kit.crosstalk
        if not section:
            raise CrosstalkError(f"{kit.source}: no [crosstalk] section")
        try:
            if cell not in section["victims"]:
                raise CrosstalkError(f"{kit.source}: {cell} is not a crosstalk victim")
            nets = tuple(Net(name, tuple(float(c) for c in value["capacitance"]),
                             tuple(float(r) for r in value["resistance"]))
                         for name, value in sorted(section["nets"].items()))
            coupling = tuple(float(value) for value in section["coupling"][cell])
            aggressor_range = tuple(float(value) for value in section["aggressor_range"])
            setup = Setup(nets, tuple(float(t) for t in section["victim_transitions"]),
                          tuple(float(t) for t in section["aggressor_transitions"]), aggressor_range, coupling,
                          section["receiver_pins"][cell])
        except KeyError as error:
            raise CrosstalkError(f"{kit.source}: [crosstalk] lacks {error.args[0]!r}") from None
        for name, (low, high) in (("coupling", setup.coupling), ("aggressor_range", setup.aggressor_range)):
            if not 0 < low < high:
                raise CrosstalkError(f"{kit.source}: crosstalk {name} {low}..{high} is not a positive interval")
        if not setup.nets or not setup.victim_transitions or not setup.aggressor_transitions:
            raise CrosstalkError(f"{kit.source}: crosstalk needs nets and transitions")
        return setup


@dataclass(frozen=True)
class Limits:
    """Counts that bound one victim's crosstalk study; every one is a count, never a time."""
    start: int = 16
    glitch_start: int = 4
    unseen: int = 4
    runs: int = 36
    rounds: int = 12
    per_round: int = 3
    stop_fraction: float = 0.5
    candidates: int = 256
    seed: int = 1
    training: int = 2500
    coupling_points: int = 4
    skew_points: int = 13
    transition_points: int = 4
    max_points: int = 41


@dataclass
class Track:
    """One table's worth of points: a delta-delay combination or a glitch state on a net."""
    kind: str
    net: Net
    stream: int
    arc: object = None
    input_edge: str = ""
    direction: str = ""
    victim_transition: float = 0.0
    aggressor_transition: float = 0.0
    state: tuple = ()
    quiet: object = None
    driver: dict = field(default_factory=dict)
    before: int = 0
    after: int = 0
    lower: tuple = (0.0, 0.0)
    upper: tuple = (0.0, 0.0)
    anchor: tuple = ()
    held_out: tuple = ()
    training: list = field(default_factory=list)
    unseen: list = field(default_factory=list)
    failed: list = field(default_factory=list)
    runs: int = 0
    checks: list = field(default_factory=list)
    stop: str = ""
    stop_round: int = 0
    judgement: object = None

    @property
    def output_edge(self):
        return self.arc.output_edge(self.input_edge) if self.arc else ""

    def label(self):
        if self.kind == "delta":
            return (f"{self.arc.label()} input {self.input_edge} {self.direction} victim {self.victim_transition:.4g} "
                    f"aggressor {self.aggressor_transition:.4g} net {self.net.name}")
        state = " ".join(f"{pin}={value}" for pin, value in self.state)
        return f"glitch [{state}] net {self.net.name}"

    def unit(self, points):
        """Study coordinates (coupling, skew or aggressor transition) from the unit square."""
        points = np.atleast_2d(points)
        coupling = np.exp(np.log(self.lower[0]) + points[:, 0] * np.log(self.upper[0] / self.lower[0]))
        if self.kind == "delta":
            second = self.lower[1] + points[:, 1] * (self.upper[1] - self.lower[1])
        else:
            second = np.exp(np.log(self.lower[1]) + points[:, 1] * np.log(self.upper[1] / self.lower[1]))
        return np.column_stack([coupling, second])

    def corners(self):
        return self.unit(np.array([[0, 0], [0, 1], [1, 0], [1, 1]], dtype=float))


class CrosstalkStudy:
    def __init__(self, kit, corner_name, cell, *, build_root, jobs=None, executor=None, limits=Limits(),
                 playback=None):
        self.kit = kit
        self.corner_name = corner_name
        self.corner = kit.corner(corner_name)
        self.cell = cell
        self.build_root = Path(build_root).resolve()
        self.jobs = jobs or os.cpu_count()
        self.executor = executor
        self.limits = limits
        self.setup = Setup.from_kit(kit, cell)
        header = liberty.shipped_header(kit, corner_name)
        attributes = header.attributes
        self.lower_threshold = float(attributes["slew_lower_threshold_pct_rise"]) / 100
        self.upper_threshold = float(attributes["slew_upper_threshold_pct_rise"]) / 100
        if limits.stop_fraction + liberty.REFINE_MARGIN > 1:
            raise CrosstalkError(f"stop fraction {limits.stop_fraction} and refinement margin "
                                 f"{liberty.REFINE_MARGIN} together exceed the bound")
        self.rules = {"delta": sampling.StopRule(("delta_delay",), limits.stop_fraction),
                      "glitch": sampling.StopRule(("glitch_peak",), limits.stop_fraction)}
        self.cache = Cache(self.build_root / "cache")
        self.run_root = self.build_root / "runs" / kit.name / corner_name / cell / "xtalk"
        self.prepared = netlist.prepare(kit, cell, self.build_root)
        self.table = switch.truth_table(kit, cell)
        if self.setup.receiver_pin not in self.table.inputs:
            raise CrosstalkError(f"{cell}: receiver pin {self.setup.receiver_pin} is not an input")
        self.playback = playback or []
        self.receiver_capacitance = None
        self.models = {}
        self.cpu_seconds = 0.0
        self.rounds = 0
        self.anchor_runs = 0
        self.pin_runs = 0
        self.tracks = []
        for arc in switch.arcs(kit, cell):
            for input_edge in EDGES:
                before, after = switch.output_levels(kit, cell, arc, input_edge)
                driver = switch.driver_features(kit, cell, arc, input_edge)
                for direction in DIRECTIONS:
                    for victim_transition in self.setup.victim_transitions:
                        for aggressor_transition in self.setup.aggressor_transitions:
                            for net in self.setup.nets:
                                self.tracks.append(Track(
                                    "delta", net, len(self.tracks), arc=arc, input_edge=input_edge,
                                    direction=direction, victim_transition=victim_transition,
                                    aggressor_transition=aggressor_transition, driver=driver, before=before,
                                    after=after))
        for output in self.table.outputs:
            for values in sorted(self.table.rows):
                state = tuple(zip(self.table.inputs, values))
                quiet = switch.quiet_level(kit, cell, output, dict(state))
                holding = switch.holding_features(kit, cell, output, state)
                for net in self.setup.nets:
                    self.tracks.append(Track(
                        "glitch", net, len(self.tracks), state=state, quiet=quiet, driver=holding,
                        lower=(self.setup.coupling[0], self.setup.aggressor_range[0]),
                        upper=(self.setup.coupling[1], self.setup.aggressor_range[1])))
        if not any(track.kind == "delta" for track in self.tracks):
            raise CrosstalkError(f"{cell}: the switch-level evaluation found no arc")

    # ramps, points and simulation

    def ramp(self, transition):
        return waveform.ramp_times(transition, self.lower_threshold, self.upper_threshold)

    def swing(self, transition):
        return transition / (self.upper_threshold - self.lower_threshold)

    def resistance(self, polarity, conductance):
        if polarity not in self.kit.square_resistance:
            raise CrosstalkError(f"{self.kit.source}: devices.square_resistance has no {polarity} entry")
        return self.kit.square_resistance[polarity] / max(conductance, 1e-3)

    def point(self, track, coupling, second):
        if track.kind == "delta":
            polarity = "p" if track.output_edge == "rise" else "n"
            return CoupledPoint(
                self.kit.name, self.corner_name, track.arc, track.input_edge, self.ramp(track.victim_transition),
                track.net, self.table.inputs, self.setup.receiver_pin, self.receiver_capacitance, float(coupling),
                self.ramp(track.aggressor_transition), float(second), track.direction,
                self.resistance(polarity, track.driver["conductance_ratio"]))
        polarity = "p" if track.driver["level"] == 1 else "n"
        return GlitchPoint(
            self.kit.name, self.corner_name, self.cell, track.quiet.output, track.state, track.quiet, track.net,
            self.table.inputs, self.setup.receiver_pin, self.receiver_capacitance, float(coupling),
            self.ramp(float(second)), self.resistance(polarity, track.driver["holding_ratio"]))

    def simulate(self, requests):
        """requests: (track, coupling, second, kind); results are filed on their tracks."""
        if not requests:
            return []
        started = time.process_time()
        children = os.times()
        outcomes = [None] * len(requests)
        for kind, render, read in (("delta", coupled_deck, read_coupled), ("glitch", glitch_deck, read_glitch)):
            chosen = [index for index, request in enumerate(requests) if request[0].kind == kind]
            if not chosen:
                continue
            points = [self.point(*requests[index][:3]) for index in chosen]
            results = runner.simulate_points(self.kit, self.corner_name, points, [self.prepared] * len(points),
                                             render, read, cache=self.cache, run_root=self.run_root,
                                             jobs=self.jobs, executor=self.executor)
            for index, result in zip(chosen, results):
                outcomes[index] = result
        after = os.times()
        self.cpu_seconds += (time.process_time() - started) + (after.children_user - children.children_user) \
            + (after.children_system - children.children_system)
        for (track, coupling, second, kind), (value, log, runs) in zip(requests, outcomes):
            if kind in ("anchor", "sweep"):
                continue
            track.runs += runs
            if value is None:
                track.failed.append((coupling, second, kind, log))
                continue
            entry = (float(coupling), float(second), value)
            (track.training if kind == "training" else track.unseen).append(entry)
        return outcomes

    def measure_receiver(self):
        pin = self.setup.receiver_pin
        side = tuple((other, 0) for other in self.table.inputs if other != pin)
        transition = float(np.exp(np.mean(np.log(self.setup.victim_transitions))))
        measured = runner.simulate_pin_capacitance(
            self.kit, self.corner_name, self.cell, pin, side, transition, {self.cell: self.prepared}, self.cache,
            self.run_root / f"pin-{pin}", thresholds=(self.lower_threshold, self.upper_threshold))
        self.receiver_capacitance = (measured.rise_capacitance + measured.fall_capacitance) / 2
        return measured.runs

    def anchor(self):
        """The quiet victim's 5, 50 and 95 % points at the receiver with no coupling, per arc, edge, transition and
        net; they place each delta-delay track's skew window, which no coupling value moves."""
        keys = {}
        for track in self.tracks:
            if track.kind == "delta":
                keys.setdefault((track.arc, track.input_edge, track.victim_transition, track.net), []).append(track)
        requests = [(tracks[0], 0.0, 0.0, "anchor") for tracks in keys.values()]
        outcomes = self.simulate(requests)
        for (key, tracks), (value, log, runs) in zip(keys.items(), outcomes):
            self.anchor_runs += runs
            if value is None:
                raise CrosstalkError(f"{self.cell} {tracks[0].label()}: the uncoupled anchor run failed\n{log}")
            middle = self.ramp(key[2])[MIDDLE]
            quiet = tuple(time - middle for time in value["quiet"])
            for track in tracks:
                half = self.swing(track.aggressor_transition) / 2
                spread = quiet[2] - quiet[0]
                track.anchor = quiet
                track.lower = (self.setup.coupling[0], quiet[0] - half - spread)
                track.upper = (self.setup.coupling[1], quiet[2] + half + spread / 2)

    # features

    def quiet_middle(self, track, couplings):
        """The quiet victim's 50 % point against coupling, a straight line through the anchor and the track's runs;
        the copy beside the quiet aggressor carries the coupling capacitors to a fixed level."""
        couplings = np.asarray(couplings, dtype=float)
        middle = self.ramp(track.victim_transition)[MIDDLE]
        x = [0.0] + [c for c, _, _ in track.training]
        y = [track.anchor[1]] + [value["quiet"][1] - middle for _, _, value in track.training]
        if len(x) < 2:
            return np.full(couplings.shape, track.anchor[1])
        slope, intercept = np.polyfit(x, y, 1)
        return intercept + slope * couplings

    def vector(self, track, coupling, second, quiet_middle=None):
        coupling = np.atleast_1d(np.asarray(coupling, dtype=float))
        second = np.atleast_1d(np.asarray(second, dtype=float))
        net = track.net.features(self.receiver_capacitance)
        common = [np.log(net.total_capacitance / 1e-15), net.near_share, np.arcsinh(net.far_time_constant / 1e-12),
                  track.net.fanout]
        if track.kind == "glitch":
            columns = [np.log(track.driver["holding_ratio"]), track.driver["holding_depth"],
                       np.log(track.driver["attached_width"]), track.driver["level"], *common]
            rows = [columns + [np.log(c / 1e-15), np.log(t / 1e-12)] for c, t in zip(coupling, second)]
            return np.array(rows, dtype=float)
        driver = track.driver
        columns = [np.log(driver["conductance_ratio"]), np.log(driver["holding_ratio"]), driver["holding_position"],
                   np.log(driver["attached_width"]), np.log(driver["switch_length"] / 1e-9), driver["stack_depth"],
                   driver["stack_position"], np.log(driver["gate_area"] / 1e-12), driver["inverting_stages"],
                   track.before, track.after, 1.0 if track.direction == "opposite" else 0.0,
                   np.log(track.victim_transition / 1e-12), np.log(track.aggressor_transition / 1e-12), *common]
        if quiet_middle is None:
            quiet_middle = self.quiet_middle(track, coupling)
        swing = self.swing(track.aggressor_transition)

        # the aggressor moves the victim's last crossing only while its edge overlaps the victim's, so the skew
        # enters as the share of the aggressor's swing done by the victim's 50 % point and the time since the
        # aggressor's edge ended; a plain skew put kinks at both ends of the overlap that no kernel followed. An
        # early aggressor's disturbance decays at the victim's own pace, so that time is also taken over the
        # quiet victim's 5 to 95 % span
        spread = track.anchor[2] - track.anchor[0]
        position = (second - quiet_middle) / swing
        done = np.clip(0.5 - position, 0.0, 1.0)
        ended = np.maximum(quiet_middle - second - swing / 2, 0.0)
        rows = [columns + [np.log(c / 1e-15), p, d, np.arcsinh(e / swing), np.log(spread / 1e-12),
                           np.arcsinh(e / spread)]
                for c, p, d, e in zip(coupling, position, done, ended)]
        return np.array(rows, dtype=float)

    def targets(self, kind, values):
        if kind == "delta_delay":
            return np.array([value["delta"] for value in values])
        if kind == "glitch_peak":
            return np.array([value["peak"] for value in values])
        return np.log(np.array([value["width"] for value in values]) / 1e-12)

    def figure(self, kind, target):
        return np.exp(target) * 1e-12 if kind == "glitch_width" else target

    def data(self, kind):
        family = "delta" if kind == "delta_delay" else "glitch"
        rows, targets = [], []
        for track in self.tracks:
            if track.kind != family or not track.training:
                continue
            couplings = np.array([c for c, _, _ in track.training])
            seconds = np.array([s for _, s, _ in track.training])
            rows.append(self.vector(track, couplings, seconds))
            targets.append(self.targets(kind, [value for _, _, value in track.training]))
        return np.vstack(rows), np.concatenate(targets)

    # fitting

    def refuse_playback(self):
        for track in self.tracks:
            trained = np.array([(c, s) for c, s, _ in track.training])
            for point in self.playback:
                if matches(point, self, track) and len(trained) and sampling.same_points(
                        np.array([point["axes"]]), trained):
                    raise CrosstalkError(f"{self.cell} {track.label()}: a playback point is in the training set")
            unseen = np.array([(c, s) for c, s, _ in track.unseen])
            if len(trained) and len(unseen) and sampling.same_points(unseen, trained):
                raise CrosstalkError(f"{self.cell} {track.label()}: a held-out point is in the training set")

    def fit(self):
        self.refuse_playback()
        for kind in KINDS:
            rows, targets = self.data(kind)
            if len(rows) > self.limits.training:
                raise CrosstalkError(f"{self.cell} {kind}: {len(rows)} training points exceed the cap of "
                                     f"{self.limits.training}")
            if kind not in self.models:
                self.models[kind] = self.optimised(kind, rows, targets)
            self.models[kind].fit(rows, targets)

    def optimised(self, kind, rows, targets):
        model = StageModel(self.limits.seed, groups=((0,),))
        key = data_hash(rows, targets, extra=f"{kind} form {FORM} seed {model.seed} restarts {model.restarts} "
                                              f"{StageModel.initial_kernel(rows.shape[1])!r}")
        path = self.build_root / "models" / self.kit.name / self.corner_name / self.cell / f"{kind}-{key}.pickle"
        if path.is_file():
            return StageModel.load(path)
        started = time.process_time()
        model.optimise(rows, targets)
        self.cpu_seconds += time.process_time() - started
        model.save(path)
        return model

    def predict(self, kind, track, couplings, seconds):
        """Figure and its deviation at arrays of coupling and skew (or aggressor transition)."""
        couplings = np.atleast_1d(np.asarray(couplings, dtype=float))
        seconds = np.atleast_1d(np.asarray(seconds, dtype=float))
        mean, deviation = self.models[kind].predict(self.vector(track, couplings, seconds))
        mean, deviation = mean[:, 0], deviation[:, 0]
        if kind == "glitch_width":
            figure = self.figure(kind, mean)
            return figure, figure * deviation
        return mean, deviation

    def stop_kind(self, track):
        return "delta_delay" if track.kind == "delta" else "glitch_peak"

    # the adaptive loop

    def run(self):
        self.pin_runs = self.measure_receiver()
        self.anchor()
        requests = []
        for track in self.tracks:
            count = self.limits.start if track.kind == "delta" else self.limits.glitch_start
            unit = sampling.sobol(count, XTALK_SEED, track.stream)
            for coupling, second in np.vstack([track.corners(), track.unit(unit)]):
                requests.append((track, coupling, second, "training"))
            track.held_out = tuple(map(tuple, track.unit(sampling.sobol(self.limits.unseen, XTALK_UNSEEN_SEED,
                                                                        track.stream))))
            for coupling, second in track.held_out:
                requests.append((track, coupling, second, "unseen"))
        return sample_rounds(self, requests)

    def check_fittable(self):
        short = [track.label() for track in self.tracks if len(track.training) < 4]
        if short:
            raise CrosstalkError(f"{self.cell}: too few settled runs to fit: {'; '.join(short)}")

    def room(self, track):
        return self.limits.runs - (len(track.training) + sum(1 for f in track.failed if f[2] == "training"))

    def leave_one_out(self, kind):
        predicted = self.models[kind].leave_one_out()[:, 0]
        family = "delta" if kind == "delta_delay" else "glitch"
        result, start = {}, 0
        for track in self.tracks:
            if track.kind != family:
                continue
            count = len(track.training)
            actual = self.targets(kind, [value for _, _, value in track.training])
            figure = self.figure(kind, actual)
            result[track.stream] = np.abs(self.figure(kind, predicted[start:start + count]) - figure) \
                / BOUNDS[kind](figure)
            start += count
        return result

    def last_round(self, track, kind):
        settled = {(c, s): value for c, s, value in track.training}
        errors = []
        for coupling, second, predicted in track.checks:
            if (coupling, second) not in settled:
                return []
            actual = self.figure(kind, self.targets(kind, [settled[(coupling, second)]]))[0]
            errors.append(abs(predicted - actual) / BOUNDS[kind](actual))
        return errors

    def judge_stops(self):
        residuals = {kind: self.leave_one_out(kind) for kind in ("delta_delay", "glitch_peak")}
        for track in self.tracks:
            if track.stop:
                continue
            kind = self.stop_kind(track)
            track.judgement = self.rules[track.kind].judge({kind: residuals[kind][track.stream]},
                                                           {kind: self.last_round(track, kind)})
            if track.judgement.met:
                track.stop = "stop rule"
                track.stop_round = self.rounds

    def next_requests(self):
        requests = []
        for track in self.tracks:
            track.checks = []
            room = self.room(track)
            if track.stop or room <= 0:
                continue
            kind = self.stop_kind(track)
            candidates = track.unit(sampling.sobol(self.limits.candidates, XTALK_CANDIDATE_SEED, track.stream))
            used = np.array([(c, s) for c, s, _ in track.training] + [(c, s) for c, s, _, _ in track.failed]
                            + [(c, s) for c, s, _ in track.unseen])
            taken = {i for i, _ in sampling.same_points(candidates, used)}
            candidates = candidates[[i for i in range(len(candidates)) if i not in taken]]
            figure, deviation = self.predict(kind, track, candidates[:, 0], candidates[:, 1])
            chosen = sampling.pick(deviation / BOUNDS[kind](figure), min(self.limits.per_round, room))
            for index in chosen:
                coupling, second = float(candidates[index, 0]), float(candidates[index, 1])
                track.checks.append((coupling, second, float(figure[index])))
                requests.append((track, coupling, second, "training"))
        return requests

    # tables

    def start_grid(self, track):
        coupling = np.geomspace(self.setup.coupling[0], self.setup.coupling[1], self.limits.coupling_points)
        if track.kind == "glitch":
            second = np.geomspace(track.lower[1], track.upper[1], self.limits.transition_points)
            return coupling, second
        middle = float(self.quiet_middle(track, [np.sqrt(self.setup.coupling[0] * self.setup.coupling[1])])[0])
        half = self.swing(track.aggressor_transition) / 2
        uniform = np.linspace(track.lower[1], track.upper[1], self.limits.skew_points)
        bends = [value for value in (middle - half, middle + half) if track.lower[1] < value < track.upper[1]]
        return coupling, np.unique(np.concatenate([uniform, bends]))

    def tables(self):
        """Per track and kind: (coupling axis, second axis, values) on the start grid plus refinement."""
        result = {}
        for track in self.tracks:
            kinds = ("delta_delay",) if track.kind == "delta" else ("glitch_peak", "glitch_width")
            for kind in kinds:
                def evaluate(x, y, kind=kind, track=track):
                    shape = np.shape(x)
                    return self.predict(kind, track, np.ravel(x), np.ravel(y))[0].reshape(shape)

                first, second = self.start_grid(track)
                first, second, converged = liberty.refine(first, second, evaluate, bound=BOUNDS[kind],
                                                          max_points=self.limits.max_points)
                if not converged:
                    raise CrosstalkError(f"{self.cell} {track.label()} {kind}: grid refinement hit its point limit")
                x, y = np.meshgrid(first, second, indexing="ij")
                result[(track.stream, kind)] = (tuple(first), tuple(second), evaluate(x, y))
        return result

    def held_out_errors(self, tables):
        """Model and written table against every held-out run, as errors over the bound."""
        rows = []
        for track in self.tracks:
            kinds = ("delta_delay",) if track.kind == "delta" else ("glitch_peak", "glitch_width")
            for coupling, second, value in track.unseen:
                for kind in kinds:
                    actual = float(self.figure(kind, self.targets(kind, [value]))[0])
                    model = float(self.predict(kind, track, [coupling], [second])[0][0])
                    written = float(read_table(*tables[(track.stream, kind)], coupling, second))
                    bound = float(BOUNDS[kind](np.array(actual)))
                    rows.append({"stream": track.stream, "kind": kind, "coupling": coupling, "second": second,
                                 "simulated": actual, "model": model, "table": written,
                                 "model_ratio": abs(model - actual) / bound, "table_ratio": abs(written - actual) / bound})
        return rows


def read_table(first, second, values, x, y):
    """Bilinear reading of a crosstalk table, linear in both axes; a query outside either axis is refused."""
    for axis, value, name in ((first, x, "coupling"), (second, y, "second axis")):
        tolerance = 1e-9 * max(abs(axis[0]), abs(axis[-1]))
        if not axis[0] - tolerance <= value <= axis[-1] + tolerance:
            raise CrosstalkError(f"{name} {value:.6g} is outside the table's {axis[0]:.6g} to {axis[-1]:.6g}")
    return liberty.interpolate(first, second, values, x, y)


def matches(point, study, track):
    """Whether a playback point belongs to a track's table."""
    if point["cell"] != study.cell:
        return False
    if track.kind == "glitch":
        return point["kind"] == "glitch_peak" and point["side"] == side_text(track.state) \
            and point["net"] == track.net.name
    return (point["kind"] == "delta_delay" and point["related_pin"] == track.arc.related_pin
            and point["output"] == track.arc.output and point["sense"] == track.arc.sense
            and point["side"] == side_text(track.arc.side) and point["input_edge"] == track.input_edge
            and point["direction"] == track.direction and point["net"] == track.net.name
            and math.isclose(point["victim_transition"], track.victim_transition, rel_tol=1e-9)
            and math.isclose(point["aggressor_transition"], track.aggressor_transition, rel_tol=1e-9))


def side_text(side):
    return " ".join(f"{pin}={value}" for pin, value in side) or "-"


def read_playback(path):
    """Committed playback points; a missing list means no point yet, a garbled one stops the study."""
    path = Path(path)
    if not path.is_file():
        return []
    points = []
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    for number_, row in enumerate(csv.DictReader(lines), 2):
        try:
            kind = row["kind"]
            point = {"cell": row["cell"], "kind": kind, "related_pin": row["related_pin"], "output": row["output"],
                     "sense": row["sense"], "side": row["side"], "input_edge": row["input_edge"],
                     "direction": row["direction"], "net": row["net"],
                     "victim_transition": float(row["victim_transition"]) if row["victim_transition"] else 0.0,
                     "aggressor_transition": float(row["aggressor_transition"])}
            second = float(row["skew"]) if kind == "delta_delay" else point["aggressor_transition"]
            point["axes"] = (float(row["coupling_capacitance"]), second)
        except (KeyError, ValueError, TypeError) as error:
            raise CrosstalkError(f"{path}:{number_}: garbled playback point ({error})") from None
        points.append(point)
    return points


def table_rows(study, tables):
    """CSV rows of every table, one per grid point, in the schema's column order."""
    rows = []
    for track in study.tracks:
        kinds = ("delta_delay",) if track.kind == "delta" else ("glitch_peak", "glitch_width")
        net = track.net
        common = {"kit": study.kit.name, "corner": study.corner_name, "cell": study.cell, "net": net.name,
                  "net_capacitance": " ".join(number(c) for c in net.capacitances),
                  "net_resistance": " ".join(number(r) for r in net.resistances),
                  "coupling_split": " ".join(number(s) for s in net.split()),
                  "receiver_cell": study.cell, "receiver_pin": study.setup.receiver_pin,
                  "receiver_node": str(net.far), "slew_lower": number(study.lower_threshold),
                  "slew_upper": number(study.upper_threshold)}
        for kind in kinds:
            first, second, values = tables[(track.stream, kind)]
            if track.kind == "delta":
                key = {"related_pin": track.arc.related_pin, "output": track.arc.output, "sense": track.arc.sense,
                       "side": side_text(track.arc.side), "input_edge": track.input_edge,
                       "output_edge": track.output_edge, "quiet_level": "", "direction": track.direction,
                       "victim_transition": number(track.victim_transition),
                       "aggressor_transition": number(track.aggressor_transition)}
            else:
                key = {"related_pin": "", "output": track.quiet.output, "sense": "", "side": side_text(track.state),
                       "input_edge": "", "output_edge": "", "quiet_level": str(track.driver["level"]),
                       "direction": "", "victim_transition": ""}
            for i, coupling in enumerate(first):
                for j, other in enumerate(second):
                    row = dict(common, **key, kind=kind, coupling_capacitance=number(coupling),
                               value=number(values[i][j]))
                    if track.kind == "delta":
                        row["skew"] = number(other)
                    else:
                        row["skew"] = ""
                        row["aggressor_transition"] = number(other)
                    rows.append(row)
    return rows


def write_csv(path, rows):
    if not COLUMNS:
        raise CrosstalkError(f"{SCHEMA}: the crosstalk schema is missing")
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        if set(row) != set(COLUMNS):
            raise CrosstalkError(f"a table row has columns {sorted(set(row) ^ set(COLUMNS))} out of the schema")
        writer.writerow(row)
    netlist.write_atomic(Path(path), buffer.getvalue())


# results and the gate

@dataclass(frozen=True)
class Verdict:
    kind: str
    worst: dict | None
    problems: tuple[str, ...]

    @property
    def passed(self):
        return not self.problems and self.worst is not None and self.worst["ratio"] <= 1.0


def judge(data):
    """Per figure: the worst held-out error over the bound, of the model and of the written table, and the problems
    that leave a figure unjudged (a failed held-out run, a track without held-out runs)."""
    verdicts = {}
    for kind in KINDS:
        family = "delta" if kind == "delta_delay" else "glitch"
        tracks = [track for track in data["tracks"] if track["kind"] == family]
        problems, worst = [], None
        if not tracks:
            problems.append(f"{kind}: no track")
        for track in tracks:
            failed = [item for item in track["failed"] if item["kind"] == "unseen"]
            if failed:
                problems.append(f"{track['label']}: {len(failed)} held-out runs failed")
            rows = [row for row in track["unseen"] if row["kind"] == kind]
            if not rows:
                problems.append(f"{track['label']}: no settled held-out run")
            for row in rows:
                for source in ("model", "table"):
                    ratio = row[f"{source}_ratio"]
                    if not math.isfinite(ratio):
                        problems.append(f"{track['label']}: {source} error is not finite")
                    elif worst is None or ratio > worst["ratio"]:
                        worst = dict(row, ratio=ratio, source=source, label=track["label"])
        verdicts[kind] = Verdict(kind, worst, tuple(problems))
    return verdicts


def describe(worst):
    unit, scale = ("mV", 1e3) if worst["kind"] == "glitch_peak" else ("ps", 1e12)
    return (f"{worst['label']} {worst['kind']} at {worst['coupling'] * 1e15:.3g} fF and {worst['second']:.4g}: "
            f"{worst['source']} {worst[worst['source']] * scale:.3f} {unit} against {worst['simulated'] * scale:.3f} "
            f"{unit}, {worst['ratio']:.2f} of the bound")


def results(study, tables, started):
    errors = study.held_out_errors(tables)
    tracks = []
    for track in study.tracks:
        tracks.append({
            "label": track.label(), "kind": track.kind, "stream": track.stream, "net": track.net.name,
            "runs": track.runs, "training": len(track.training), "stop": track.stop, "stop_round": track.stop_round,
            "stop_worst": None if track.judgement is None or track.judgement.figure is None else {
                "figure": track.judgement.figure, "source": track.judgement.source, "ratio": track.judgement.ratio},
            "second_crossings": sum(1 for _, _, value in track.training + track.unseen
                                    if track.kind == "delta" and value["second_crossing"] > 0.0),
            "window": [track.lower[1], track.upper[1]] if track.kind == "delta" else None,
            "failed": [{"coupling": c, "second": s, "kind": kind, "log": log} for c, s, kind, log in track.failed],
            "unseen": [row for row in errors if row["stream"] == track.stream],
        })
    grid = sum(len(first) * len(second) for (stream, kind), (first, second, _) in tables.items()
               if kind != "glitch_width")
    return {
        "kit": study.kit.name, "corner": study.corner_name, "cell": study.cell,
        "limits": {key: getattr(study.limits, key) for key in study.limits.__dataclass_fields__},
        "rounds": study.rounds, "cpu_seconds": study.cpu_seconds, "wall_seconds": time.time() - started,
        "runs": sum(track.runs for track in study.tracks) + study.anchor_runs + study.pin_runs,
        "anchor_runs": study.anchor_runs, "pin_runs": study.pin_runs,
        "brute_force_runs": grid, "receiver_capacitance": study.receiver_capacitance, "tracks": tracks,
    }


# playback points

POINT_COLUMNS = ("cell", "kind", "related_pin", "output", "sense", "side", "input_edge", "direction",
                 "victim_transition", "aggressor_transition", "net", "coupling_capacitance", "skew", "place")
TABLE_KEYS = ("cell", "kind", "related_pin", "output", "sense", "side", "input_edge", "direction",
              "victim_transition", "quiet_level", "net")


def read_tables(path):
    """Tables of one CSV file: key -> (key row, axis 1, axis 2, values); each must be a full grid."""
    path = Path(path)
    if not path.is_file():
        raise CrosstalkError(f"{path}: no crosstalk tables")
    groups = {}
    for number_, row in enumerate(csv.DictReader(path.read_text().splitlines()), 2):
        if set(row) != set(COLUMNS):
            raise CrosstalkError(f"{path}:{number_}: columns differ from the schema")
        axis = "skew" if row["kind"] == "delta_delay" else "aggressor_transition"
        key = tuple(row[column] for column in TABLE_KEYS) + (
            (row["aggressor_transition"],) if row["kind"] == "delta_delay" else ())
        try:
            entry = (float(row["coupling_capacitance"]), float(row[axis]), float(row["value"]))
        except ValueError:
            raise CrosstalkError(f"{path}:{number_}: garbled number") from None
        groups.setdefault(key, (row, []))[1].append(entry)
    tables = {}
    for key, (row, entries) in groups.items():
        first = sorted({entry[0] for entry in entries})
        second = sorted({entry[1] for entry in entries})
        if len(entries) != len(first) * len(second):
            raise CrosstalkError(f"{path}: a {row['kind']} table is not a full grid")
        values = np.full((len(first), len(second)), np.nan)
        for coupling, other, value in entries:
            values[first.index(coupling), second.index(other)] = value
        tables[key] = (row, np.array(first), np.array(second), values)
    return tables


def point_row(row, coupling, second, place):
    delta = row["kind"] == "delta_delay"
    return {"cell": row["cell"], "kind": row["kind"], "related_pin": row["related_pin"], "output": row["output"],
            "sense": row["sense"], "side": row["side"], "input_edge": row["input_edge"], "direction": row["direction"],
            "victim_transition": row["victim_transition"],
            "aggressor_transition": row["aggressor_transition"] if delta else number(second),
            "net": row["net"], "coupling_capacitance": number(coupling), "skew": number(second) if delta else "",
            "place": place}


def middle(axis, index, geometric):
    low, high = axis[index], axis[index + 1]
    return float(np.sqrt(low * high)) if geometric and low > 0 else float((low + high) / 2)


def playback_points(tables):
    """Points a playback bench runs on one cell's tables: for each delta direction and each quiet level, the table
    with the largest figure, read on its largest grid value away from the table's corners, between grid points on
    its steepest interval of the second axis, and in the last interval of each axis."""
    chosen = {}
    for key, (row, first, second, values) in tables.items():
        if row["kind"] == "glitch_width":
            continue
        group = (row["kind"], row["direction"] or row["quiet_level"])
        size = float(np.max(np.abs(values)))
        if group not in chosen or size > chosen[group][0]:
            chosen[group] = (size, row, first, second, values)
    points = []
    for group in sorted(chosen):
        _, row, first, second, values = chosen[group]
        geometric = row["kind"] != "delta_delay"

        # the study trains on the corners of its domain, which are corners of every table
        size = np.abs(values).copy()
        for i in (0, len(first) - 1):
            for j in (0, len(second) - 1):
                size[i, j] = -1.0
        i, j = np.unravel_index(int(np.argmax(size)), values.shape)
        points.append(point_row(row, first[i], second[j], "grid"))

        # steepest step along the second axis, read between two coupling rows as well
        steps = np.abs(np.diff(values, axis=1))
        row_index, column = np.unravel_index(int(np.argmax(steps)), steps.shape)
        lower = min(row_index, len(first) - 2)
        points.append(point_row(row, middle(first, lower, True), middle(second, column, geometric), "steepest"))
        points.append(point_row(row, middle(first, len(first) - 2, True), second[j], "last coupling"))
        points.append(point_row(row, first[i], middle(second, len(second) - 2, geometric), "last second axis"))
    return points


def write_points(path, points, note):
    buffer = io.StringIO()
    buffer.write(f"# {note}\n")
    writer = csv.DictWriter(buffer, fieldnames=POINT_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for point in points:
        writer.writerow(point)
    netlist.write_atomic(Path(path), buffer.getvalue())


# brute-force sweep of the same tables

class CrosstalkSweep:
    """Every table of a victim simulated point by point: the study's start grid, refined from its own simulated
    midpoints by the writer's rule, every run counted. The delta-delay skew grid takes its bends from the uncoupled
    anchor runs, because the sweep has no model to place them."""

    def __init__(self, kit, corner_name, cell, *, build_root, jobs=None, limits=Limits()):
        self.study = CrosstalkStudy(kit, corner_name, cell, build_root=build_root, jobs=jobs, limits=limits)
        # a fresh run for every point, so the count and the CPU seconds are the sweep's own
        self.study.cache = None
        self.study.run_root = self.study.run_root.parent / "xtalk-sweep"
        self.runs = 0
        self.failed = []
        self.tables = {}

    def evaluate(self, track, kind, memo):
        def simulate(x, y):
            shape = np.shape(x)
            wanted = [(float(a), float(b)) for a, b in zip(np.ravel(x), np.ravel(y))]
            missing = sorted({point for point in wanted if point not in memo})
            if missing:
                outcomes = self.study.simulate([(track, a, b, "sweep") for a, b in missing])
                for point, (value, log, runs) in zip(missing, outcomes):
                    self.runs += runs
                    if value is None:
                        self.failed.append((track.label(), point, log))
                        raise CrosstalkError(f"{self.study.cell} {track.label()}: the sweep run at {point} failed\n"
                                             f"{log}")
                    memo[point] = value
            return np.array([self.study.figure(kind, self.study.targets(kind, [memo[point]]))[0]
                             for point in wanted]).reshape(shape)
        return simulate

    def run(self):
        study = self.study
        self.runs += study.measure_receiver()
        study.anchor()
        self.runs += study.anchor_runs
        for track in study.tracks:
            memo = {}
            kinds = ("delta_delay",) if track.kind == "delta" else ("glitch_peak", "glitch_width")
            for kind in kinds:
                first, second = self.start_grid(track)
                first, second, converged = liberty.refine(first, second, self.evaluate(track, kind, memo),
                                                          bound=BOUNDS[kind], max_points=study.limits.max_points)
                self.tables[(track.stream, kind)] = (len(first), len(second), converged)
        return self

    def start_grid(self, track):
        study = self.study
        coupling = np.geomspace(study.setup.coupling[0], study.setup.coupling[1], study.limits.coupling_points)
        if track.kind == "glitch":
            return coupling, np.geomspace(track.lower[1], track.upper[1], study.limits.transition_points)
        half = study.swing(track.aggressor_transition) / 2
        uniform = np.linspace(track.lower[1], track.upper[1], study.limits.skew_points)
        bends = [value for value in (track.anchor[1] - half, track.anchor[1] + half)
                 if track.lower[1] < value < track.upper[1]]
        return coupling, np.unique(np.concatenate([uniform, bends]))
