import csv
import io
import json
import math
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import liberty, netlist, pending, runner, sampling, switch, waveform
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
FORM = 2
# delta delay is fitted as asinh(delta / 40 ps): linear within 40 ps, where the 2 ps floor of its bound rules, and
# logarithmic beyond, where 5 % rules, so one error of the fit costs the same share of the bound everywhere
DELTA_SCALE = 40e-12
# glitch peak is fitted as asinh(peak / 30 mV) for the same reason: a peak grows about in proportion to the coupling,
# which a kernel in log coupling followed poorly in volts over two decades (clkinv_8 on the long net at a 10 ps
# aggressor read 105 mV against 66.5 mV simulated at 3.5 fF)
PEAK_SCALE = 0.030
XTALK_SEED = 53
XTALK_UNSEEN_SEED = 59
XTALK_CANDIDATE_SEED = 61
XTALK_NODE_SEED = 67


class CrosstalkError(Exception):
    pass


def delta_bound(value):
    return liberty.delay_bound(value)


def peak_bound(value):
    return np.full(np.shape(value), PEAK_BOUND)


BOUNDS = {"delta_delay": delta_bound, "glitch_peak": peak_bound, "glitch_width": delta_bound}
# one model per side of a break: delta_after beyond it, delta_delay before it and wherever a track has none
MODELS = ("delta_delay", "delta_after", "glitch_peak", "glitch_width")
# delta delay has a model per track and side of its break, fitted on that track's own points, because one model over
# a cell's tracks took its length scales from its steepest tracks and read the others wrongly between their own runs;
# such a model's kernel is optimised again once its points have grown by this factor since the last optimisation
PER_TRACK = ("delta_delay", "delta_after")
REOPTIMISE = 1.5
FIGURES = {"delta_after": "delta_delay"}
# every figure with a bound takes part in stopping its track
STOP_KINDS = {"delta": ("delta_delay",), "glitch": ("glitch_peak", "glitch_width")}
# the window's late end is closed where the delta delay at the largest coupling is below this
WINDOW_CLOSED = 2e-12
# a row is searched between two break rows while the break there lies this far from the line between them
BREAK_BEND = 5e-12
# a jump keeps its size when its interval is halved and a smooth slope's step halves with it; a step that keeps
# more than this share of the one before the last halving is a break
BREAK_KEPT = 0.75


@dataclass(frozen=True)
class Setup:
    """The crosstalk tables of one victim cell, from the kit's [crosstalk] section."""
    nets: tuple[Net, ...]
    victim_transitions: tuple[float, ...]
    aggressor_transitions: tuple[float, ...]
    aggressor_range: tuple[float, float]
    coupling_floor: float
    coupling_ground_share: float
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
            aggressor_range = tuple(float(value) for value in section["aggressor_range"])
            setup = Setup(nets, tuple(float(t) for t in section["victim_transitions"]),
                          tuple(float(t) for t in section["aggressor_transitions"]), aggressor_range,
                          float(section["coupling_floor"]), float(section["coupling_ground_share"]),
                          section["receiver_pins"][cell])
        except KeyError as error:
            raise CrosstalkError(f"{kit.source}: [crosstalk] lacks {error.args[0]!r}") from None
        except (TypeError, ValueError) as error:
            raise CrosstalkError(f"{kit.source}: [crosstalk] holds a garbled value ({error})") from None
        if len(aggressor_range) != 2 or not 0 < aggressor_range[0] < aggressor_range[1]:
            raise CrosstalkError(f"{kit.source}: crosstalk aggressor_range {aggressor_range} is not a positive "
                                 f"interval")
        if not setup.nets or not setup.victim_transitions or not setup.aggressor_transitions:
            raise CrosstalkError(f"{kit.source}: crosstalk needs nets and transitions")
        for net in setup.nets:
            low, high = setup.coupling(net)
            if not (math.isfinite(high) and 0 < low < high):
                raise CrosstalkError(f"{kit.source}: crosstalk coupling {low:.4g} to {high:.4g} F on net {net.name} "
                                     f"is not a positive interval")
        return setup

    def coupling(self, net):
        """Coupling range of a net: the floor up to the share of the net's own ground capacitance."""
        return self.coupling_floor, self.coupling_ground_share * sum(net.capacitances)


@dataclass(frozen=True)
class Limits:
    """Counts that bound one victim's crosstalk study; every one is a count, never a time."""
    start: int = 16
    glitch_start: int = 4
    unseen: int = 4
    runs: int = 80
    rounds: int = 12
    per_round: int = 6
    stop_fraction: float = 0.5
    candidates: int = 256
    seed: int = 1
    # the kernel is optimised once on at most 500 points and then held: a held-kernel fit with its leave-one-out
    # residuals took 0.85 GB and 15.7 s on one thread at 5000 points of 26 features
    training: int = 5000
    coupling_points: int = 4
    skew_points: int = 13
    transition_points: int = 4
    max_points: int = 81
    anchor_points: int = 4
    window_extensions: int = 4
    scan_points: int = 17
    row_points: int = 5
    halvings: int = 6
    break_rounds: int = 3
    # node judge: per written table and round, the nodes of largest predictive deviation over the bound, one on the
    # largest-coupling row, one on the fastest-aggressor column of a glitch table and a few drawn with a fixed seed,
    # because deviation alone misses what the model has not sampled
    node_deviation: int = 3
    node_drawn: int = 2
    node_rounds: int = 3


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
    anchors: tuple = ()
    window_runs: int = 0
    window_open: object = None
    scan_runs: int = 0
    scan_crossings: int = 0
    breaks: list = field(default_factory=list)
    break_floor: object = None
    scanned: list = field(default_factory=list)
    held_out: tuple = ()
    training: list = field(default_factory=list)
    unseen: list = field(default_factory=list)
    nodes: list = field(default_factory=list)
    node_runs: int = 0
    node_refined: int = 0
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
        self.rules = {"delta": sampling.StopRule(STOP_KINDS["delta"], limits.stop_fraction),
                      "glitch": sampling.StopRule(STOP_KINDS["glitch"], limits.stop_fraction)}
        self.cache = Cache(self.build_root / "cache")
        self.run_root = self.build_root / "runs" / kit.name / corner_name / cell / "xtalk"
        self.prepared = netlist.prepare(kit, cell, self.build_root)
        self.table = switch.truth_table(kit, cell)
        if self.setup.receiver_pin not in self.table.inputs:
            raise CrosstalkError(f"{cell}: receiver pin {self.setup.receiver_pin} is not an input")
        self.playback = playback or []
        self.receiver_capacitance = None
        self.models = {}
        self.written = None
        self.optimised_at = {}
        self.owners = {}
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
                        lower=(self.setup.coupling(net)[0], self.setup.aggressor_range[0]),
                        upper=(self.setup.coupling(net)[1], self.setup.aggressor_range[1])))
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

    def point(self, track, coupling, second, kind="training"):
        """The deck's point of a request; a delta-delay skew is taken from the quiet victim's 50 % point at the
        request's coupling, except in an anchor run, which finds that point and places its aggressor at the victim
        input's."""
        if track.kind == "delta":
            polarity = "p" if track.output_edge == "rise" else "n"
            skew = float(second) if kind == "anchor" else float(self.plain(track, coupling, second)[0])
            return CoupledPoint(
                self.kit.name, self.corner_name, track.arc, track.input_edge, self.ramp(track.victim_transition),
                track.net, self.table.inputs, self.setup.receiver_pin, self.receiver_capacitance, float(coupling),
                self.ramp(track.aggressor_transition), skew, track.direction,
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
            points = [self.point(*requests[index]) for index in chosen]
            results = runner.simulate_points(self.kit, self.corner_name, points, [self.prepared] * len(points),
                                             render, read, cache=self.cache, run_root=self.run_root,
                                             jobs=self.jobs, executor=self.executor)
            for index, result in zip(chosen, results):
                outcomes[index] = result
        after = os.times()
        self.cpu_seconds += (time.process_time() - started) + (after.children_user - children.children_user) \
            + (after.children_system - children.children_system)
        for (track, coupling, second, kind), (value, log, runs) in zip(requests, outcomes):
            if kind in ("anchor", "sweep", "window", "scan"):
                continue
            track.runs += runs
            if kind == "node":
                track.node_runs += runs
            if value is None:
                track.failed.append((coupling, second, kind, log))
                continue
            entry = (float(coupling), float(second), value)
            {"training": track.training, "node": track.nodes}.get(kind, track.unseen).append(entry)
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
        """The quiet victim's 5, 50 and 95 % points after the victim input's 50 % point, from anchor runs at a few
        couplings per arc, edge, victim transition and net; the quiet copy carries the coupling capacitors to a fixed
        level, so its timing moves with coupling but not with the aggressor."""
        keys = {}
        for track in self.tracks:
            if track.kind == "delta":
                keys.setdefault((track.arc, track.input_edge, track.victim_transition, track.net), []).append(track)
        requests, places = [], []
        for key, tracks in keys.items():
            for coupling in np.geomspace(*self.setup.coupling(key[3]), self.limits.anchor_points):
                requests.append((tracks[0], float(coupling), 0.0, "anchor"))
                places.append(key)
        anchors = {key: [] for key in keys}
        for (track, coupling, _, _), key, (value, log, runs) in zip(requests, places, self.simulate(requests)):
            self.anchor_runs += runs
            if value is None:
                raise CrosstalkError(f"{self.cell} {track.label()}: the anchor run at {coupling * 1e15:.3g} fF "
                                     f"failed\n{log}")
            middle = self.ramp(key[2])[MIDDLE]
            anchors[key].append((coupling,) + tuple(time - middle for time in value["quiet"]))
        for key, tracks in keys.items():
            for track in tracks:
                track.anchors = tuple(anchors[key])
                half = self.swing(track.aggressor_transition) / 2
                early = min(q05 - q50 - half - (q95 - q05) for _, q05, q50, q95 in track.anchors)
                late = max(q95 - q50 + half + (q95 - q05) / 2 for _, q05, q50, q95 in track.anchors)
                track.lower = (self.setup.coupling(track.net)[0], early)
                track.upper = (self.setup.coupling(track.net)[1], late)

    def close_windows(self):
        """Extend each delta-delay track's late end until the delta delay there, at the largest coupling, is below
        WINDOW_CLOSED, because strong coupling moves the victim's edge later; a window still open after the
        extension count is kept on the track and fails its tables."""
        open_tracks = [track for track in self.tracks if track.kind == "delta"]
        for extension in range(self.limits.window_extensions + 1):
            if not open_tracks:
                return
            requests = [(track, track.upper[0], track.upper[1], "window") for track in open_tracks]
            still = []
            for track, (value, log, runs) in zip(open_tracks, self.simulate(requests)):
                track.window_runs += runs
                if value is None:
                    raise CrosstalkError(f"{self.cell} {track.label()}: the window run at skew "
                                         f"{track.upper[1] * 1e12:.1f} ps failed\n{log}")
                if abs(value["delta"]) < WINDOW_CLOSED:
                    track.window_open = None
                    continue
                track.window_open = (track.upper[1], value["delta"])
                if extension < self.limits.window_extensions:
                    _, q05, _, q95 = track.anchors[-1]
                    step = self.swing(track.aggressor_transition) / 2 + (q95 - q05) / 2
                    track.upper = (track.upper[0], track.upper[1] + step)
                    still.append(track)
            open_tracks = still

    def search_rows(self, jobs):
        """Breaks on coupling rows, jobs of (track, coupling, first skew, last skew, scan points): each row is scanned
        evenly, then its widest step (the neighbours whose delta delays differ most) is halved a fixed number of
        times. Every run is counted and kept as training data of its side of the row's bracket. A jump still beyond
        its bound after every halving is a break, because a smooth slope halves with its interval."""
        requests = [(track, coupling, float(skew), "scan") for track, coupling, first, last, points in jobs
                    for skew in np.linspace(first, last, points)]
        outcomes = iter(self.simulate(requests))
        steps = []
        for track, coupling, first, last, points in jobs:
            runs = [(skew, self.scanned(track, coupling, skew, next(outcomes)))
                    for skew in np.linspace(first, last, points)]
            steps.append(widest_step(runs))
        previous = [step_size(step) for step in steps]
        for _ in range(self.limits.halvings):
            previous = [step_size(step) for step in steps]
            requests = [(track, job[1], (low[0] + high[0]) / 2, "scan")
                        for job, (low, high), track in zip(jobs, steps, (job[0] for job in jobs))]
            for index, (request, outcome) in enumerate(zip(requests, self.simulate(requests))):
                low, high = steps[index]
                middle = (request[2], self.scanned(request[0], request[1], request[2], outcome))
                steps[index] = widest_step([low, middle, high])
        rows = []
        for (track, coupling, *_), ((low, before), (high, after)), earlier in zip(jobs, steps, previous):
            rows.append({"coupling": float(coupling), "low": float(low), "high": float(high),
                         "before": before["delta"], "after": after["delta"],
                         "crossings": (before["crossings"], after["crossings"]), "previous_step": float(earlier),
                         "jump": is_break(before["delta"], after["delta"], earlier)})
        return rows

    def scanned(self, track, coupling, skew, outcome):
        value, log, runs = outcome
        track.scan_runs += runs
        if value is None:
            raise CrosstalkError(f"{self.cell} {track.label()}: the break search run at {coupling * 1e15:.3g} fF and "
                                 f"skew {skew * 1e12:.1f} ps failed\n{log}")
        track.scan_crossings += value["crossings"] > 1
        track.scanned.append((float(coupling), float(skew), value))
        return value

    def trace_breaks(self):
        """The break of every delta-delay track on its coupling rows. A scan of the whole window at the largest
        coupling finds it; below that it is followed down the start grid's couplings, which move it to earlier skews,
        until a row has none; the coupling at which it vanishes is halved once more, and a row is searched between
        every two neighbouring break rows, so that the bracket read between rows stays close to the break."""
        tracks = [track for track in self.tracks if track.kind == "delta"]
        found = self.search_rows([(track, track.upper[0], track.lower[1], track.upper[1], self.limits.scan_points)
                                  for track in tracks])
        broken = []
        for track, row in zip(tracks, found):
            if row["jump"]:
                track.breaks = [row]
                broken.append(track)
        floors = {}
        for step in range(self.limits.coupling_points - 1):
            if not broken:
                break
            jobs = [(track, float(np.geomspace(track.lower[0], track.upper[0], self.limits.coupling_points)[-2 - step]),
                     track.lower[1], track.breaks[0]["high"], self.limits.row_points) for track in broken]
            still = []
            for track, row in zip(broken, self.search_rows(jobs)):
                if row["jump"]:
                    track.breaks.insert(0, row)
                    still.append(track)
                else:
                    floors[track.stream] = row["coupling"]
            broken = still
        vanishing = [track for track in tracks if track.stream in floors]
        if vanishing:
            jobs = [(track, float(np.sqrt(floors[track.stream] * track.breaks[0]["coupling"])), track.lower[1],
                     track.breaks[0]["high"], self.limits.row_points) for track in vanishing]
            for track, row in zip(vanishing, self.search_rows(jobs)):
                if row["jump"]:
                    track.breaks.insert(0, row)
                else:
                    floors[track.stream] = row["coupling"]
        for track in tracks:
            track.break_floor = floors.get(track.stream)

        # rows between break rows, for a fixed count of rounds, where the break bends away from the line between
        # them by more than BREAK_BEND
        open_intervals = [(track, below, above) for track in tracks for below, above in zip(track.breaks,
                                                                                             track.breaks[1:])]
        for _ in range(self.limits.break_rounds):
            if not open_intervals:
                break
            jobs = [(track, float(np.sqrt(below["coupling"] * above["coupling"])), min(below["low"], above["low"]),
                     max(below["high"], above["high"]), self.limits.row_points)
                    for track, below, above in open_intervals]
            following = []
            for (track, below, above), row in zip(open_intervals, self.search_rows(jobs)):
                # a row without a break between two with one found a smooth step, so the line between them stands
                if not row["jump"]:
                    continue
                low, high = bracket_at([below, above], [row["coupling"]])
                track.breaks = sorted(track.breaks + [row], key=lambda item: item["coupling"])
                if abs((row["low"] + row["high"]) / 2 - (low[0] + high[0]) / 2) > BREAK_BEND:
                    following += [(track, below, row), (track, row, above)]
            open_intervals = following

    def side(self, track, couplings, skews, crossings=None):
        """Side of the break of each point: "" where the track or the coupling has no break, else "before" or
        "after" of the bracket read linearly in coupling between break rows; a point inside the bracket takes the
        side its own run shows by its crossing count when given, else the nearer end."""
        couplings = np.atleast_1d(np.asarray(couplings, dtype=float))
        skews = np.atleast_1d(np.asarray(skews, dtype=float))
        if track.kind != "delta" or not track.breaks:
            return np.full(couplings.shape, "", dtype=object)
        low, high = bracket_at(track.breaks, couplings)
        sides = np.where(skews <= (low + high) / 2, "before", "after").astype(object)
        if crossings is not None:
            inside = (skews > low) & (skews < high)
            sides = np.where(inside, np.where(np.asarray(crossings) > 1, "before", "after"), sides).astype(object)
        sides[np.isnan(low)] = ""
        return sides

    # features

    def quiet_at(self, track, couplings):
        """The quiet victim's 5, 50 and 95 % points at arrays of coupling, read linearly in coupling between the
        track's anchors, because the quiet copy's delay grows about linearly with the capacitance it carries."""
        couplings = np.atleast_1d(np.asarray(couplings, dtype=float))
        anchors = np.array(track.anchors, dtype=float)
        return tuple(np.interp(couplings, anchors[:, 0], anchors[:, column]) for column in (1, 2, 3))

    def plain(self, track, couplings, seconds):
        """Skews taken from the victim input's 50 % point, for skews taken from the quiet victim's 50 % point at the
        measured node at each coupling, which the study and its tables use."""
        return np.atleast_1d(np.asarray(seconds, dtype=float)) + self.quiet_at(track, couplings)[1]

    def vector(self, track, coupling, second, quiet=None):
        """Feature rows at arrays of coupling and skew (or aggressor transition); quiet holds the quiet victim's 5,
        50 and 95 % points per row, from each run's own quiet copy when training and from the anchors when not."""
        coupling = np.atleast_1d(np.asarray(coupling, dtype=float))
        second = np.atleast_1d(np.asarray(second, dtype=float))
        net = track.net.features(self.receiver_capacitance)
        common = [np.log(net.total_capacitance / 1e-15), net.near_share, np.arcsinh(net.far_time_constant / 1e-12),
                  track.net.fanout]
        if track.kind == "glitch":
            # the input levels tell apart quiet states whose output stage looks alike, as on a cell of two stages
            columns = [np.log(track.driver["holding_ratio"]), track.driver["holding_depth"],
                       np.log(track.driver["attached_width"]), track.driver["level"],
                       *(level for _, level in track.state), *common]
            rows = [columns + [np.log(c / 1e-15), np.log(t / 1e-12)] for c, t in zip(coupling, second)]
            return np.array(rows, dtype=float)
        driver = track.driver
        columns = [np.log(driver["conductance_ratio"]), np.log(driver["holding_ratio"]), driver["holding_position"],
                   np.log(driver["attached_width"]), np.log(driver["switch_length"] / 1e-9), driver["stack_depth"],
                   driver["stack_position"], np.log(driver["gate_area"] / 1e-12), driver["inverting_stages"],
                   track.before, track.after, 1.0 if track.direction == "opposite" else 0.0,
                   np.log(track.victim_transition / 1e-12), np.log(track.aggressor_transition / 1e-12), *common]
        early, middle, late = self.quiet_at(track, coupling) if quiet is None else np.asarray(quiet, dtype=float).T
        swing = self.swing(track.aggressor_transition)
        second = self.plain(track, coupling, second)

        # the aggressor moves the victim's last crossing only while its edge overlaps the victim's, so the skew
        # enters as the share of the aggressor's swing done by the victim's 50 % point and the time since the
        # aggressor's edge ended; a plain skew put kinks at both ends of the overlap that no kernel followed. An
        # early aggressor's disturbance decays at the victim's own pace, so that time is also taken over the
        # quiet victim's 5 to 95 % span
        spread = late - early
        position = (second - middle) / swing
        done = np.clip(0.5 - position, 0.0, 1.0)
        ended = np.maximum(middle - second - swing / 2, 0.0)
        rows = [columns + [np.log(c / 1e-15), p, d, np.arcsinh(e / swing), np.log(w / 1e-12), np.arcsinh(e / w)]
                for c, p, d, e, w in zip(coupling, position, done, ended, spread)]
        return np.array(rows, dtype=float)

    def quiet_of(self, track, values):
        """The quiet victim's 5, 50 and 95 % points of runs, after the victim input's 50 % point."""
        middle = self.ramp(track.victim_transition)[MIDDLE]
        return np.array([[time - middle for time in value["quiet"]] for value in values])

    def targets(self, kind, values):
        kind = FIGURES.get(kind, kind)
        if kind == "delta_delay":
            return np.arcsinh(np.array([value["delta"] for value in values]) / DELTA_SCALE)
        if kind == "glitch_peak":
            return np.arcsinh(np.array([value["peak"] for value in values]) / PEAK_SCALE)
        return np.log(np.array([value["width"] for value in values]) / 1e-12)

    def figure(self, kind, target):
        kind = FIGURES.get(kind, kind)
        if kind == "delta_delay":
            return DELTA_SCALE * np.sinh(target)
        if kind == "glitch_peak":
            return PEAK_SCALE * np.sinh(target)
        return np.exp(target) * 1e-12

    def points(self, track):
        """Every settled run a track trains on: its start and sampled points and its break-search runs."""
        return track.training + track.scanned

    def model_of(self, track, couplings, skews, crossings=None):
        """The model of each point's side: delta_after beyond a break, delta_delay elsewhere."""
        sides = self.side(track, couplings, skews, crossings)
        return np.where(sides == "after", "delta_after", "delta_delay")

    def model_keys(self):
        """(model, stream) of every model: a stream for a track's own delta-delay models, None for a cell's."""
        keys = [(model, None) for model in MODELS if model not in PER_TRACK]
        return keys + [(model, track.stream) for track in self.tracks if track.kind == "delta" for model in PER_TRACK]

    def model_key(self, model, track):
        return (model, track.stream if model in PER_TRACK else None)

    def data(self, model, stream=None):
        """Rows, targets and (stream, point index) owners of one model's training data, of one track where stream is
        given. A run repeated at the same coupling and skew, such as a corner of the domain that a scan also took,
        trains once."""
        family = "glitch" if model.startswith("glitch") else "delta"
        rows, targets, owners = [], [], []
        for track in self.tracks:
            points = self.points(track)
            if track.kind != family or not points or (stream is not None and track.stream != stream):
                continue
            couplings = np.array([c for c, _, _ in points])
            seconds = np.array([s for _, s, _ in points])
            values = [value for _, _, value in points]
            first = {}
            for index, (coupling, second, _) in enumerate(points):
                first.setdefault((round(float(np.log(coupling)), 9), round(second * 1e15)), index)
            chosen = np.array(sorted(first.values()), dtype=int)
            quiet = None
            if family == "delta":
                crossings = [value["crossings"] for value in values]
                chosen = chosen[self.model_of(track, couplings[chosen], seconds[chosen],
                                              [crossings[index] for index in chosen]) == model]
                quiet = self.quiet_of(track, values)[chosen] if len(chosen) else None
            if not len(chosen):
                continue
            rows.append(self.vector(track, couplings[chosen], seconds[chosen], quiet))
            targets.append(self.targets(model, [values[index] for index in chosen]))
            owners += [(track.stream, int(index)) for index in chosen]
        if not rows:
            return np.zeros((0, 0)), np.zeros(0), []
        return np.vstack(rows), np.concatenate(targets), owners

    # fitting

    def refuse_playback(self):
        for track in self.tracks:
            trained = np.array([(c, s) for c, s, _ in self.points(track)])
            for point in self.playback:
                if matches(point, self, track) and len(trained) and sampling.same_points(
                        np.array([point["axes"]]), trained):
                    raise CrosstalkError(f"{self.cell} {track.label()}: a playback point is in the training set")
            unseen = np.array([(c, s) for c, s, _ in track.unseen])
            if len(trained) and len(unseen) and sampling.same_points(unseen, trained):
                raise CrosstalkError(f"{self.cell} {track.label()}: a held-out point is in the training set")

    def fit(self):
        self.refuse_playback()
        self.owners = {}
        for key in self.model_keys():
            model, stream = key
            rows, targets, owners = self.data(model, stream)
            if not len(owners):
                if model != "delta_after":
                    raise CrosstalkError(f"{self.cell} {model}: no training point")
                continue
            if len(rows) > self.limits.training:
                raise CrosstalkError(f"{self.cell} {model}: {len(rows)} training points exceed the cap of "
                                     f"{self.limits.training}")
            if key not in self.models or (model in PER_TRACK and len(rows) >= REOPTIMISE * self.optimised_at[key]):
                self.models[key] = self.optimised(model, rows, targets)
                self.optimised_at[key] = len(rows)
            self.models[key].fit(rows, targets)
            self.owners[key] = owners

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

    def predict_model(self, model, track, couplings, seconds, deviation=True):
        """Figure and its deviation from one model at arrays of coupling and skew (or aggressor transition); without
        the deviation, which tables do not need, it is zero."""
        couplings = np.atleast_1d(np.asarray(couplings, dtype=float))
        seconds = np.atleast_1d(np.asarray(seconds, dtype=float))
        key = self.model_key(model, track)
        if key not in self.models:
            raise CrosstalkError(f"{self.cell} {track.label()}: no {model} model, so no side of a break was sampled")
        mean, spread = self.models[key].predict(self.vector(track, couplings, seconds), deviation=deviation)
        mean = mean[:, 0]
        deviation = spread[:, 0] if deviation else np.zeros(len(mean))
        kind = FIGURES.get(model, model)
        if kind == "glitch_width":
            figure = self.figure(kind, mean)
            return figure, figure * deviation
        scale = {"delta_delay": DELTA_SCALE, "glitch_peak": PEAK_SCALE}[kind]
        return self.figure(kind, mean), scale * np.cosh(mean) * deviation

    def predict(self, kind, track, couplings, seconds, crossings=None, deviation=True):
        """Figure and deviation of each point from the model of its side of the break."""
        couplings = np.atleast_1d(np.asarray(couplings, dtype=float))
        seconds = np.atleast_1d(np.asarray(seconds, dtype=float))
        if kind != "delta_delay":
            return self.predict_model(kind, track, couplings, seconds, deviation)
        models = self.model_of(track, couplings, seconds, crossings)
        figure, spread = np.zeros(len(couplings)), np.zeros(len(couplings))
        for model in set(models):
            chosen = models == model
            # a point after the break lies on or above the lowest break row within the bracket's tolerance; it is
            # read on that row, as the table's grid is, because an after model of one break row holds its coupling
            # as a constant that a query a rounding away refuses
            at = np.maximum(couplings[chosen], track.breaks[0]["coupling"]) if model == "delta_after" \
                else couplings[chosen]
            figure[chosen], spread[chosen] = self.predict_model(model, track, at, seconds[chosen], deviation)
        return figure, spread

    # the adaptive loop

    def run(self):
        self.pin_runs = self.measure_receiver()
        self.anchor()
        self.close_windows()
        self.trace_breaks()
        requests = []
        for track in self.tracks:
            count = self.limits.start if track.kind == "delta" else self.limits.glitch_start
            unit = sampling.sobol(count, XTALK_SEED, track.stream)
            for coupling, second in np.vstack([track.corners(), track.unit(unit)]):
                requests.append((track, coupling, second, "training"))
            track.held_out = tuple(map(tuple, np.vstack([
                track.unit(sampling.sobol(self.limits.unseen, XTALK_UNSEEN_SEED, track.stream)),
                self.edge_points(track)])))
            for coupling, second in track.held_out:
                requests.append((track, coupling, second, "unseen"))
        sample_rounds(self, requests)
        self.judge_nodes()
        return self

    def edge_points(self, track):
        """Held-out points of a delta-delay track at its largest coupling inside both ends of the window, and where it
        has a break, half a start-grid interval beyond each side of it at the largest coupling, between its two
        highest break rows, where the bracket is read between rows, and between its lowest break row and the
        coupling below it that has none."""
        if track.kind != "delta":
            return np.zeros((0, 2))
        step = (track.upper[1] - track.lower[1]) / (self.limits.skew_points - 1) / 2
        points = [(track.upper[0], track.lower[1] + step), (track.upper[0], track.upper[1] - step)]
        places = [track.upper[0]]
        if len(track.breaks) > 1:
            places.append(float(np.sqrt(track.breaks[-1]["coupling"] * track.breaks[-2]["coupling"])))
        for coupling in places if track.breaks else []:
            low, high = bracket_at(track.breaks, [coupling])
            points += [(coupling, max(low[0] - step, track.lower[1] + step / 2)),
                       (coupling, min(high[0] + step, track.upper[1] - step / 2))]

        # where the break vanishes the table has none, which a pair beside the lowest bracket checks
        if track.breaks and track.break_floor is not None:
            coupling = float(np.sqrt(track.break_floor * track.breaks[0]["coupling"]))
            points += [(coupling, max(track.breaks[0]["low"] - step, track.lower[1] + step / 2)),
                       (coupling, min(track.breaks[0]["high"] + step, track.upper[1] - step / 2))]
        return np.array(points)

    def check_fittable(self):
        short = [track.label() for track in self.tracks if len(track.training) < 4]
        if short:
            raise CrosstalkError(f"{self.cell}: too few settled runs to fit: {'; '.join(short)}")

    def room(self, track):
        return self.limits.runs - (len(track.training) + sum(1 for f in track.failed if f[2] == "training"))

    def leave_one_out(self, kind):
        """Per stream, the leave-one-out errors over the bound of every training point of a figure, from the model of
        each point's side."""
        result = {track.stream: [] for track in self.tracks}
        values = {track.stream: self.points(track) for track in self.tracks}
        for key in [key for key in self.models if FIGURES.get(key[0], key[0]) == kind and key in self.owners]:
            predicted = self.models[key].leave_one_out()[:, 0]
            for (stream, index), guess in zip(self.owners[key], predicted):
                actual = self.figure(kind, self.targets(kind, [values[stream][index][2]]))[0]
                result[stream].append(abs(self.figure(kind, guess) - actual) / BOUNDS[kind](actual))
        return {stream: np.array(errors) for stream, errors in result.items()}

    def last_round(self, track, kind):
        settled = {(c, s): value for c, s, value in track.training}
        errors = []
        for coupling, second, predicted in track.checks:
            if (coupling, second) not in settled:
                return []
            actual = self.figure(kind, self.targets(kind, [settled[(coupling, second)]]))[0]
            errors.append(abs(predicted[kind] - actual) / BOUNDS[kind](actual))
        return errors

    def judge_stops(self):
        residuals = {kind: self.leave_one_out(kind) for kind in KINDS}
        for track in self.tracks:
            if track.stop:
                continue
            kinds = STOP_KINDS[track.kind]
            track.judgement = self.rules[track.kind].judge({kind: residuals[kind][track.stream] for kind in kinds},
                                                           {kind: self.last_round(track, kind) for kind in kinds})
            if track.judgement.met:
                track.stop = "stop rule"
                track.stop_round = self.rounds

    def next_requests(self):
        """Per track, the candidates with the largest predicted deviation over the bound in any of its figures."""
        requests = []
        for track in self.tracks:
            track.checks = []
            room = self.room(track)
            if track.stop or room <= 0:
                continue
            candidates = track.unit(sampling.sobol(self.limits.candidates, XTALK_CANDIDATE_SEED, track.stream))
            used = np.array([(c, s) for c, s, _ in self.points(track)] + [(c, s) for c, s, _, _ in track.failed]
                            + [(c, s) for c, s, _ in track.unseen])
            taken = {i for i, _ in sampling.same_points(candidates, used)}
            candidates = candidates[[i for i in range(len(candidates)) if i not in taken]]
            figures, ratios = {}, []
            for kind in STOP_KINDS[track.kind]:
                figure, deviation = self.predict(kind, track, candidates[:, 0], candidates[:, 1])
                figures[kind] = figure
                ratios.append(deviation / BOUNDS[kind](figure))
            chosen = sampling.pick(np.max(ratios, axis=0), min(self.limits.per_round, room))
            for index in chosen:
                coupling, second = float(candidates[index, 0]), float(candidates[index, 1])
                track.checks.append((coupling, second, {kind: float(figures[kind][index]) for kind in figures}))
                requests.append((track, coupling, second, "training"))
        return requests

    # tables

    def start_grid(self, track):
        return start_grid(self, track)

    def tables(self):
        """Per track and kind, the written table on the start grid plus refinement; a table that reached the point
        limit is kept for its report and fails its gate. Once the node judge has run, its last tables stand."""
        if self.written is not None:
            return dict(self.written)
        result = {}
        for track in self.tracks:
            result.update(self.track_tables(track))
        return result

    def track_tables(self, track):
        result = {}
        kinds = ("delta_delay",) if track.kind == "delta" else ("glitch_peak", "glitch_width")
        for kind in kinds:
            if track.breaks:
                result[(track.stream, kind)] = self.break_table(track)
                continue

            def evaluate(x, y, kind=kind, track=track):
                shape = np.shape(x)
                return self.predict(kind, track, np.ravel(x), np.ravel(y), deviation=False)[0].reshape(shape)

            first, second = self.start_grid(track)
            first, second, converged = liberty.refine(first, second, evaluate, bound=BOUNDS[kind],
                                                      max_points=self.limits.max_points)
            x, y = np.meshgrid(first, second, indexing="ij")
            result[(track.stream, kind)] = Written(tuple(first), tuple(second), evaluate(x, y), converged)
        return result

    # node judge

    def node_candidates(self, track, kind, table):
        """Grid nodes of a written table that a node run may take: none that a training, held-out, judged or playback
        run already holds, and none inside a break's bracket, where a reader returns both sides."""
        x, y = (axis.ravel() for axis in np.meshgrid(table.first, table.second, indexing="ij"))
        nodes = np.column_stack([x, y])
        taken = [(c, s) for c, s, _ in self.points(track) + track.unseen + track.nodes]
        taken += [(c, s) for c, s, _, _ in track.failed]
        taken += [point["axes"] for point in self.playback if matches(point, self, track)]
        drop = {i for i, _ in sampling.same_points(nodes, np.array(taken))} if taken else set()
        if table.after is not None:
            low, high = bracket_at(track.breaks, np.clip(x, track.breaks[0]["coupling"], track.breaks[-1]["coupling"]))
            inside = ~np.isnan(low) & (x >= track.breaks[0]["coupling"] * (1 - 1e-9)) & (y > low) & (y < high)
            drop |= set(np.flatnonzero(inside).tolist())
        return nodes[[i for i in range(len(nodes)) if i not in drop]]

    def choose_nodes(self, track, tables, round_):
        """The nodes of one round for each table of a track: the largest predictive deviation over the bound, the
        largest-coupling row, the fastest-aggressor column of a glitch table, and a few drawn with a fixed seed."""
        chosen = []
        for index, kind in enumerate(sorted(kind for stream, kind in tables if stream == track.stream)):
            nodes = self.node_candidates(track, kind, tables[(track.stream, kind)])
            nodes = nodes[[i for i in range(len(nodes)) if not chosen or not sampling.same_points(
                nodes[i:i + 1], np.array(chosen))]] if len(nodes) else nodes
            if not len(nodes):
                continue
            figure, deviation = self.predict(kind, track, nodes[:, 0], nodes[:, 1])
            ratios = deviation / BOUNDS[kind](figure)
            picked = sampling.pick(ratios, self.limits.node_deviation)
            named = [nodes[:, 0] >= nodes[:, 0].max() * (1 - 1e-9)]
            if track.kind == "glitch":
                named.append(nodes[:, 1] <= nodes[:, 1].min() * (1 + 1e-9))
            for mask in named:
                within = np.flatnonzero(mask)
                order = [int(within[i]) for i in sampling.pick(ratios[within], len(within))]
                picked += [i for i in order if i not in picked][:1]
            rest = [i for i in range(len(nodes)) if i not in picked]
            generator = np.random.default_rng([XTALK_NODE_SEED, track.stream, round_, index])
            count = min(self.limits.node_drawn, len(rest))
            picked += [rest[i] for i in sorted(generator.choice(len(rest), size=count, replace=False))] if count else []
            chosen += [tuple(map(float, nodes[i])) for i in picked]
        return chosen

    def node_rows(self, track, tables, nodes=None):
        """Judged node runs of a track that it does not train on (all of them unless nodes are given), against the
        written tables."""
        return self.judged(track, tables, track.nodes if nodes is None else nodes, "node")

    def judge_nodes(self):
        """Judge every written table at its own grid nodes, each simulated like a held-out point. A track whose table
        misses at a node trains on that run, its tables are written again and judged at fresh nodes, up to
        node_rounds times; a miss in the last round stands in the table's verdict. Runs that pass stay judged
        against the final tables."""
        tables = self.tables()
        active = [track for track in self.tracks]
        for round_ in range(self.limits.node_rounds + 1):
            requests = [(track, coupling, second, "node") for track in active
                        for coupling, second in self.choose_nodes(track, tables, round_)]
            judged = {id(track): len(track.nodes) for track in active}
            self.simulate(requests)
            missed = []
            for track in active:
                fresh = track.nodes[judged[id(track)]:]
                rows = self.node_rows(track, tables, fresh)
                misses = {(row["coupling"], row["second"]) for row in rows if row["table_ratio"] > 1.0}
                if misses and round_ < self.limits.node_rounds:
                    track.training += [entry for entry in fresh if (entry[0], entry[1]) in misses]
                    track.nodes = [entry for entry in track.nodes if (entry[0], entry[1]) not in misses]
                    track.node_refined += len(misses)
                    missed.append(track)
            if not missed:
                break
            self.fit()
            changed = {track.stream for track in missed}
            if any(track.kind == "glitch" for track in missed):
                changed |= {track.stream for track in self.tracks if track.kind == "glitch"}
            for track in self.tracks:
                if track.stream in changed:
                    tables.update(self.track_tables(track))
            active = missed
        self.written = tables
        return tables

    def break_table(self, track):
        """A delta-delay table with a break: one grid per side, each refined on its own model, on the union of their
        axes, which hold every break row. Every coupling row from the lowest break row up carries its bracket, read
        linearly between break rows as a reader does between table rows; the rows below it have no break, and there
        the after grid repeats the before grid, which no reading takes."""
        rows = [row["coupling"] for row in track.breaks]

        # each side's grid holds, beyond its break, its own value at the bracket, which no reading takes there; a
        # model carried past its own points would bend freely and draw refinement where nothing is read
        def evaluator(model):
            def evaluate(x, y):
                shape = np.shape(x)
                x, y = np.ravel(x), np.ravel(y)
                low, high = bracket_at(track.breaks, np.clip(x, rows[0], rows[-1]))
                if model == "delta_delay":
                    y = np.where(x >= rows[0] * (1 - 1e-9), np.minimum(y, low), y)
                else:
                    # below the lowest break row the after grid repeats the before grid, and the after model,
                    # trained from that row up, is not read there
                    y = np.maximum(y, high)
                    x = np.maximum(x, rows[0])
                return self.predict_model(model, track, x, y, deviation=False)[0].reshape(shape)
            return evaluate

        first, second = self.start_grid(track)
        first = np.unique(np.concatenate([first, rows]))
        before = liberty.refine(first, second, evaluator("delta_delay"), bound=delta_bound,
                                max_points=self.limits.max_points)
        # the after grid from the row below the lowest break row, so that it has two rows where the break has one
        start = max(0, int(np.searchsorted(first, rows[0] * (1 - 1e-9))) - 1)
        after = liberty.refine(first[start:], second, evaluator("delta_after"), bound=delta_bound,
                               max_points=self.limits.max_points)
        first = distinct(np.unique(np.concatenate([before[0], after[0]])))
        second = distinct(np.unique(np.concatenate([before[1], after[1]])))

        lows, highs = bracket_at(track.breaks, first)

        x, y = np.meshgrid(first, second, indexing="ij")
        values = evaluator("delta_delay")(x, y)
        beyond = evaluator("delta_after")(x, y)
        beyond[np.isnan(lows)] = values[np.isnan(lows)]
        return Written(tuple(first), tuple(second), values, before[2] and after[2], beyond, tuple(lows), tuple(highs))

    def key(self, track, kind):
        return table_key(self.key_row(track, kind))

    def key_row(self, track, kind):
        """The key columns of a track's table as the CSV writes them."""
        row = {"kit": self.kit.name, "corner": self.corner_name, "cell": self.cell, "kind": kind, "net": track.net.name}
        if track.kind == "delta":
            return dict(row, related_pin=track.arc.related_pin, output=track.arc.output, sense=track.arc.sense,
                        side=side_text(track.arc.side), input_edge=track.input_edge, direction=track.direction,
                        victim_transition=number(track.victim_transition),
                        aggressor_transition=number(track.aggressor_transition))
        return dict(row, output=track.quiet.output, side=side_text(track.state))

    def held_out_errors(self, tables):
        """Model and written table against every held-out run, as errors over the bound."""
        return [row for track in self.tracks for row in self.judged(track, tables, track.unseen, "held-out")]

    def judged(self, track, tables, runs, place):
        """Rows of the model and the written tables of a track against runs (coupling, second, value), as errors over
        the bound."""
        rows = []
        kinds = ("delta_delay",) if track.kind == "delta" else ("glitch_peak", "glitch_width")
        for coupling, second, value in runs:
            for kind in kinds:
                actual = float(self.figure(kind, self.targets(kind, [value]))[0])
                crossings = [value.get("crossings", 1)] if kind == "delta_delay" else None
                model = float(self.predict(kind, track, [coupling], [second], crossings, deviation=False)[0][0])
                written = tables[(track.stream, kind)].read(coupling, second, crossings)
                bound = float(BOUNDS[kind](np.array(actual)))
                rows.append({"stream": track.stream, "key": self.key(track, kind), "kind": kind, "place": place,
                             "coupling": coupling, "second": second, "crossings": value.get("crossings", 1),
                             "simulated": actual, "model": model, "table": written,
                             "model_ratio": abs(model - actual) / bound, "table_ratio": abs(written - actual) / bound})
        return rows


@dataclass(frozen=True)
class Written:
    """A written table: its axes, its values, and where it has a break, the values beyond the break and the bracket
    of every coupling row (NaN on rows without one)."""
    first: tuple
    second: tuple
    values: object
    converged: bool
    after: object = None
    lows: tuple = ()
    highs: tuple = ()

    def read(self, coupling, second, crossings=None):
        return read_branches(self, coupling, second, crossings)


def read_branches(table, x, y, crossings=None):
    """A table read bilinearly on the side of its break that the query lies on. The bracket is read linearly between
    the two coupling rows around the query; where only one of them has one, the break vanishes between them and
    that row's bracket stands over the interval, and where neither has one the table has no break there. Inside the
    bracket both sides' values stand and the larger is returned, unless a run's crossing count names its side (more
    than one crossing: before the break)."""
    before = read_table(table.first, table.second, table.values, x, y)
    if table.after is None:
        return float(before)
    first = np.asarray(table.first)
    index = int(np.clip(np.searchsorted(first, x, side="right") - 1, 0, len(first) - 2))
    lows, highs = np.asarray(table.lows, dtype=float), np.asarray(table.highs, dtype=float)
    missing = np.isnan(lows[index:index + 2])
    if missing.all():
        return float(before)
    if missing.any():
        row = index + 1 if missing[0] else index
        low, high = lows[row], highs[row]
    else:
        share = (x - first[index]) / (first[index + 1] - first[index])
        low = lows[index] + share * (lows[index + 1] - lows[index])
        high = highs[index] + share * (highs[index + 1] - highs[index])
    after = read_table(table.first, table.second, table.after, x, y)
    if y <= low:
        return float(before)
    if y >= high:
        return float(after)
    if crossings is not None:
        return float(before if np.ravel(crossings)[0] > 1 else after)
    return float(max(before, after))


def distinct(axis, tolerance=1e-6):
    """An ascending axis without the values that lie within a relative tolerance of the next one. Refinement that
    chases the step at a break row halves its interval down to rows that a CSV's nine digits cannot tell apart
    (a21oi_1 A1 to Y on the long net: seven rows between 20.99999 and 21 fF), so the row nearer the step is kept."""
    axis = np.asarray(axis, dtype=float)
    keep = np.ones(len(axis), dtype=bool)
    keep[:-1] = np.abs(np.diff(axis)) > tolerance * np.maximum(np.abs(axis[:-1]), np.abs(axis[1:]))
    return axis[keep]


def bracket_at(rows, couplings):
    """The break bracket at each coupling, read linearly in coupling between break rows; NaN below the lowest row
    and above the highest, where the table has no break."""
    couplings = np.atleast_1d(np.asarray(couplings, dtype=float))
    first = np.array([row["coupling"] for row in rows])
    tolerance = 1e-9 * first[-1]
    outside = (couplings < first[0] - tolerance) | (couplings > first[-1] + tolerance)
    low = np.interp(couplings, first, [row["low"] for row in rows])
    high = np.interp(couplings, first, [row["high"] for row in rows])
    low[outside], high[outside] = np.nan, np.nan
    return low, high


def step_size(step):
    (_, low), (_, high) = step
    return abs(high["delta"] - low["delta"])


def is_break(before, after, previous):
    """A step in delta delay across a bracket is a break when it is beyond its bound and kept more than BREAK_KEPT of
    the step before the last halving."""
    step = abs(after - before)
    return bool(step > delta_bound(max(abs(before), abs(after))) and step > BREAK_KEPT * previous)


def widest_step(runs):
    """The pair of neighbouring runs (skew, value), in skew order, whose delta delays differ most, among the pairs
    across which the count of 50 % crossings changes where there are any, because that change is what makes the
    last crossing jump."""
    runs = sorted(runs, key=lambda run: run[0])
    if len(runs) < 2:
        raise CrosstalkError("a break search needs two runs")
    pairs = list(zip(runs, runs[1:]))
    changed = [pair for pair in pairs if pair[0][1]["crossings"] != pair[1][1]["crossings"]]
    return max(changed or pairs, key=step_size)


def start_grid(study, track):
    """A table's first grid: couplings evenly in logarithm and, for delta delay, skews evenly over the window plus
    the skews at which the aggressor's edge starts and ends at the quiet victim's 50 % point; for a glitch,
    aggressor transitions evenly in logarithm."""
    coupling = np.geomspace(track.lower[0], track.upper[0], study.limits.coupling_points)
    if track.kind == "glitch":
        return coupling, np.geomspace(track.lower[1], track.upper[1], study.limits.transition_points)
    # the anchors' couplings are rows, so that the quiet delay of every row lies on the anchors' line
    coupling = np.unique(np.concatenate([coupling, [anchor[0] for anchor in track.anchors]]))
    half = study.swing(track.aggressor_transition) / 2
    uniform = np.linspace(track.lower[1], track.upper[1], study.limits.skew_points)
    bends = [value for value in (-half, half) if track.lower[1] < value < track.upper[1]]
    return coupling, np.unique(np.concatenate([uniform, bends]))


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


def table_key(row):
    """The pending-list key of the table a CSV row belongs to; the side's spaces become commas, and numbers stand as
    the CSV writes them."""
    side = row["side"].replace(" ", ",")
    head = f"xtalk:{row['kit']}/{row['corner']}/{row['cell']}/{row['kind']}"
    if row["kind"] == "delta_delay":
        return (f"{head}/{row['related_pin']}/{row['output']}/{row['sense']}/{side}/{row['input_edge']}/"
                f"{row['direction']}/{row['victim_transition']}/{row['aggressor_transition']}/{row['net']}")
    return f"{head}/{row['output']}/{side}/{row['net']}"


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


def table_rows(study, tables, left_out=frozenset(), listed=False):
    """CSV rows of every table, one per grid point, in the schema's column order; tables whose key is in left_out
    are not written, or with listed those alone are, for the file of left-out tables."""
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
            if (study.key(track, kind) in left_out) != listed:
                continue
            table = tables[(track.stream, kind)]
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
            branches = [("", table.values)] if table.after is None else [("before", table.values),
                                                                          ("after", table.after)]
            for branch, values in branches:
                for i, coupling in enumerate(table.first):
                    bracket = {"break_low": "", "break_high": ""}
                    if branch and not math.isnan(table.lows[i]):
                        bracket = {"break_low": number(table.lows[i]), "break_high": number(table.highs[i])}
                    delay = number(float(study.quiet_at(track, [coupling])[1][0])) if track.kind == "delta" else ""
                    for j, other in enumerate(table.second):
                        row = dict(common, **key, **bracket, kind=kind, branch=branch,
                                   coupling_capacitance=number(coupling), value=number(values[i][j]))
                        if track.kind == "delta":
                            row["skew"] = number(other)
                            row["quiet_delay"] = delay
                        else:
                            row["skew"] = row["quiet_delay"] = ""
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
    """Per table key: the worst error over the bound at the held-out points, of the model and of the written table,
    and at the judged grid nodes, of the written table, and the problems that fail a table whatever its errors (a
    failed held-out or node run, fewer settled held-out runs than the track drew, a grid at its point limit, a window
    whose late end stayed open)."""
    verdicts = {}
    for track in data["tracks"]:
        failed = [item for item in track["failed"] if item["kind"] == "unseen"]
        failed_nodes = [item for item in track["failed"] if item["kind"] == "node"]
        for kind, table in track["tables"].items():
            problems, worst = [], None
            if failed:
                problems.append(f"{track['label']}: {len(failed)} held-out runs failed")
            if failed_nodes:
                problems.append(f"{track['label']}: {len(failed_nodes)} node runs failed")
            rows = [row for row in track["unseen"] if row["kind"] == kind]
            if len(rows) < track["held_out"]:
                problems.append(f"{track['label']} {kind}: {len(rows)} settled held-out runs of {track['held_out']}")
            if not table["converged"]:
                problems.append(f"{track['label']} {kind}: grid refinement hit its point limit")
            if track.get("window_open"):
                skew, delta = track["window_open"]
                problems.append(f"{track['label']}: the window's late end stayed open, delta delay "
                                f"{delta * 1e12:.1f} ps at skew {skew * 1e12:.1f} ps and the largest coupling")
            judged = [(row, source) for row in rows for source in ("model", "table")]
            judged += [(row, "table") for row in track.get("nodes", []) if row["kind"] == kind]
            for row, source in judged:
                ratio = row[f"{source}_ratio"]
                if not math.isfinite(ratio):
                    problems.append(f"{track['label']} {kind}: {source} error is not finite")
                elif worst is None or ratio > worst["ratio"]:
                    worst = dict(row, ratio=ratio, source=source, label=track["label"])
            if worst is None and not problems:
                problems.append(f"{track['label']} {kind}: no settled held-out run")
            verdicts[table["key"]] = Verdict(kind, worst, tuple(problems))
    return verdicts


def worst_of(verdicts, kind, keys=None):
    """The worst error of one figure at held-out points and judged nodes over the tables named in keys (every table
    when None)."""
    chosen = [verdict.worst for key, verdict in verdicts.items() if verdict.kind == kind
              and verdict.worst is not None and (keys is None or key in keys)]
    return max(chosen, key=lambda worst: worst["ratio"]) if chosen else None


def listing_problems(verdicts, listed):
    """Tables whose listing disagrees with their verdict: a failing table that no row leaves out, and a passing one
    that a row leaves out without naming a miss at playback, which the study cannot see."""
    problems = []
    for key, verdict in verdicts.items():
        if verdict.passed and key in listed and not listed[key].startswith(pending.PLAYBACK_MISS):
            problems.append(f"{key}: left out by the pending list but every held-out point and judged node is within "
                            f"its bound and its row names no miss at playback; remove its row")
        elif not verdict.passed and key not in listed:
            problems.append(f"{key}: misses and the pending list does not leave it out: {miss_text(verdict)}")
    return problems


def miss_text(verdict):
    """One line with a failing table's measured error and its problems, for its row in the pending list."""
    parts = [] if verdict.worst is None else [f"worst {describe(verdict.worst)}"]
    return "; ".join(parts + list(verdict.problems))


def describe(worst):
    unit, scale = ("mV", 1e3) if worst["kind"] == "glitch_peak" else ("ps", 1e12)
    place = "judged node" if worst.get("place") == "node" else "held-out point"
    return (f"{worst['label']} {worst['kind']} at the {place} at {worst['coupling'] * 1e15:.3g} fF and "
            f"{worst['second']:.4g}: "
            f"{worst['source']} {worst[worst['source']] * scale:.3f} {unit} against {worst['simulated'] * scale:.3f} "
            f"{unit}, {worst['ratio']:.2f} of the bound")


def results(study, tables, started):
    errors = study.held_out_errors(tables)
    tracks = []
    for track in study.tracks:
        kinds = ("delta_delay",) if track.kind == "delta" else ("glitch_peak", "glitch_width")
        tracks.append({
            "label": track.label(), "kind": track.kind, "stream": track.stream, "net": track.net.name,
            "runs": track.runs, "training": len(track.training), "stop": track.stop, "stop_round": track.stop_round,
            "stop_worst": None if track.judgement is None or track.judgement.figure is None else {
                "figure": track.judgement.figure, "source": track.judgement.source, "ratio": track.judgement.ratio},
            "crossings": sum(1 for _, _, value in track.training + track.unseen
                             if track.kind == "delta" and value["crossings"] > 1),
            "scan_crossings": track.scan_crossings,
            "window": [track.lower[1], track.upper[1]] if track.kind == "delta" else None,
            "window_open": track.window_open, "window_runs": track.window_runs, "scan_runs": track.scan_runs,
            "breaks": track.breaks, "held_out": len(track.held_out),
            "tables": {kind: {"key": study.key(track, kind), "converged": tables[(track.stream, kind)].converged,
                              "points": len(tables[(track.stream, kind)].first) * len(tables[(track.stream, kind)].second)
                              * (1 if tables[(track.stream, kind)].after is None else 2)}
                       for kind in kinds},
            "failed": [{"coupling": c, "second": s, "kind": kind, "log": log} for c, s, kind, log in track.failed],
            "unseen": [row for row in errors if row["stream"] == track.stream],
            "nodes": study.node_rows(track, tables), "node_runs": track.node_runs,
            "node_refined": track.node_refined,
        })
    grid = sum(len(table.first) * len(table.second) * (1 if table.after is None else 2)
               for (stream, kind), table in tables.items() if kind != "glitch_width")
    return {
        "kit": study.kit.name, "corner": study.corner_name, "cell": study.cell,
        "limits": {key: getattr(study.limits, key) for key in study.limits.__dataclass_fields__},
        "rounds": study.rounds, "cpu_seconds": study.cpu_seconds, "wall_seconds": time.time() - started,
        "cores": os.cpu_count(), "jobs": study.jobs,
        "runs": sum(track.runs + track.window_runs + track.scan_runs for track in study.tracks) + study.anchor_runs
        + study.pin_runs,
        "anchor_runs": study.anchor_runs, "pin_runs": study.pin_runs,
        "window_runs": sum(track.window_runs for track in study.tracks),
        "scan_runs": sum(track.scan_runs for track in study.tracks),
        "node_runs": sum(track.node_runs for track in study.tracks),
        "brute_force_runs": grid, "receiver_capacitance": study.receiver_capacitance, "tracks": tracks,
    }


# playback points

POINT_COLUMNS = ("cell", "kind", "related_pin", "output", "sense", "side", "input_edge", "direction",
                 "victim_transition", "aggressor_transition", "net", "coupling_capacitance", "skew", "place")
TABLE_KEYS = ("cell", "kind", "related_pin", "output", "sense", "side", "input_edge", "direction",
              "victim_transition", "quiet_level", "net")


def read_tables(path):
    """Tables of one CSV file: key -> (key row, axis 1, axis 2, values), each a full grid, a break's two sides as two
    tables whose key ends in their branch; the key row of a side also holds the bracket of every coupling row
    ("lows" and "highs", NaN where the row has no break), and that of a delta-delay table the quiet delay of every
    coupling row ("quiet_delays")."""
    path = Path(path)
    if not path.is_file():
        raise CrosstalkError(f"{path}: no crosstalk tables")
    groups = {}
    for number_, row in enumerate(csv.DictReader(path.read_text().splitlines()), 2):
        if set(row) != set(COLUMNS):
            raise CrosstalkError(f"{path}:{number_}: columns differ from the schema")
        if row["branch"] not in ("", "before", "after") or (row["branch"] and row["kind"] != "delta_delay"):
            raise CrosstalkError(f"{path}:{number_}: branch {row['branch']!r} on a {row['kind']} row")
        axis = "skew" if row["kind"] == "delta_delay" else "aggressor_transition"
        key = tuple(row[column] for column in TABLE_KEYS) + (
            (row["aggressor_transition"],) if row["kind"] == "delta_delay" else ()) + (row["branch"],)
        try:
            entry = (float(row["coupling_capacitance"]), float(row[axis]), float(row["value"]),
                     float(row["break_low"] or "nan"), float(row["break_high"] or "nan"),
                     float(row["quiet_delay"] or "nan"))
        except ValueError:
            raise CrosstalkError(f"{path}:{number_}: garbled number") from None
        if row["branch"] and not (math.isnan(entry[3]) == math.isnan(entry[4])
                                  and (math.isnan(entry[3]) or entry[3] <= entry[4])):
            raise CrosstalkError(f"{path}:{number_}: garbled break bracket")
        groups.setdefault(key, (row, []))[1].append(entry)
    tables = {}
    for key, (row, entries) in groups.items():
        first = sorted({entry[0] for entry in entries})
        second = sorted({entry[1] for entry in entries})
        if len(entries) != len(first) * len(second):
            raise CrosstalkError(f"{path}: a {row['kind']} table is not a full grid")
        values = np.full((len(first), len(second)), np.nan)
        lows, highs, delays = (np.full(len(first), np.nan) for _ in range(3))
        for coupling, other, value, low, high, delay in entries:
            values[first.index(coupling), second.index(other)] = value
            index = first.index(coupling)
            lows[index], highs[index], delays[index] = low, high, delay
        tables[key] = (dict(row, lows=lows, highs=highs, quiet_delays=delays), np.array(first), np.array(second),
                       values)
    for key in tables:
        if key[-1] and key[:-1] + ({"before": "after", "after": "before"}[key[-1]],) not in tables:
            raise CrosstalkError(f"{path}: the {key[-1]} side of a break has no other side")
    return tables


def written(tables, key):
    """A Written table from read_tables, by the key without its branch."""
    if key + ("",) in tables:
        _, first, second, values = tables[key + ("",)]
        return Written(tuple(first), tuple(second), values, True)
    row, first, second, values = tables[key + ("before",)]
    _, other_first, other_second, after = tables[key + ("after",)]
    if not (np.array_equal(first, other_first) and np.array_equal(second, other_second)):
        raise CrosstalkError("the two sides of a break differ in their axes")
    return Written(tuple(first), tuple(second), values, True, after, tuple(row["lows"]), tuple(row["highs"]))


def point_row(row, coupling, second, place):
    delta = row["kind"] == "delta_delay"
    return {"cell": row["cell"], "kind": row["kind"], "related_pin": row["related_pin"], "output": row["output"],
            "sense": row["sense"], "side": row["side"], "input_edge": row["input_edge"], "direction": row["direction"],
            "victim_transition": row["victim_transition"],
            "aggressor_transition": row["aggressor_transition"] if delta else number(second),
            "net": row["net"], "coupling_capacitance": number(coupling), "skew": number(second) if delta else "",
            "place": place}


def review_points(path):
    """The rows of a committed point list placed at the review's nodes and beside them, as they stand."""
    path = Path(path)
    if not path.is_file():
        return []
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if rows and set(rows[0]) != set(POINT_COLUMNS):
        raise CrosstalkError(f"{path}: columns differ from the point list's")
    return [row for row in rows if row["place"].startswith("review")]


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
    midpoints by the writer's rule, every run counted. The skew window and the bends of the skew grid come from the
    sweep's own anchor and window runs, because the sweep has no model to place them."""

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
        study.close_windows()
        self.runs += study.anchor_runs + sum(track.window_runs for track in study.tracks)
        for track in study.tracks:
            memo = {}
            kinds = ("delta_delay",) if track.kind == "delta" else ("glitch_peak", "glitch_width")
            for kind in kinds:
                first, second = start_grid(study, track)
                first, second, converged = liberty.refine(first, second, self.evaluate(track, kind, memo),
                                                          bound=BOUNDS[kind], max_points=study.limits.max_points)
                self.tables[(track.stream, kind)] = (len(first), len(second), converged)
        return self
