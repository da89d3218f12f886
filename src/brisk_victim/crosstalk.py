import csv
import io
import json
import math
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cliff, liberty, netlist, pending, runner, sampling, switch, waveform
from .cache import Cache
from .cliff import AFTER, BEFORE, BOTH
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
# one model per side of a cliff: delta_after beyond it, delta_delay before it and wherever a track has none
MODELS = ("delta_delay", "delta_after", "glitch_peak", "glitch_width")
SIDE_MODELS = {BEFORE: "delta_delay", AFTER: "delta_after"}
# delta delay has a model per track and side of its cliff, fitted on that track's own points, because one model over
# a cell's tracks took its length scales from its steepest tracks and read the others wrongly between their own runs;
# such a model's kernel is optimised again once its points have grown by this factor since the last optimisation
PER_TRACK = ("delta_delay", "delta_after")
REOPTIMISE = 1.5
FIGURES = {"delta_after": "delta_delay"}
# every figure with a bound takes part in stopping its track
STOP_KINDS = {"delta": ("delta_delay",), "glitch": ("glitch_peak", "glitch_width")}
STOP_RULE = "stop rule"
# the window's late end is closed where the delta delay at the largest coupling is below this
WINDOW_CLOSED = 2e-12
# a settled victim whose own glitch reaches this share of the supply crosses 50 % by itself
FUNCTIONAL_SHARE = 0.5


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
    # cliff search: a scan of the window at the largest coupling, halvings of the side label to a fixed width on
    # every row, a count of widenings of a row's first bracket, rounds of rows between rows, and halvings in coupling
    # toward the nose
    scan_points: int = 17
    halvings: int = 6
    cliff_widenings: int = 4
    cliff_rounds: int = 3
    nose_halvings: int = 4
    # node judge: per written table and round, the nodes of largest predictive deviation over the bound, one on the
    # largest-coupling row, one on the fastest-aggressor column of a glitch table, the largest delta delay of every
    # row with the nodes and skew midpoints beside it and a few drawn with a fixed seed, because deviation alone
    # misses what the model has not sampled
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
    cliffs: list = field(default_factory=list)
    nose: object = None
    functional: object = None
    cliff_problems: list = field(default_factory=list)
    cliff_note: str = ""
    scanned: list = field(default_factory=list)
    held_out: tuple = ()
    training: list = field(default_factory=list)
    unseen: list = field(default_factory=list)
    nodes: list = field(default_factory=list)
    crest: set = field(default_factory=set)
    node_runs: int = 0
    node_refined: int = 0
    node_returned: int = 0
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
        self.functional_runs = 0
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
            if kind == "anchor":
                skew, edge = float(second), None
            else:
                early, middle, late = (float(value[0]) for value in self.quiet_at(track, coupling))
                skew, edge = float(second) + middle, (early, late)
            return CoupledPoint(
                self.kit.name, self.corner_name, track.arc, track.input_edge, self.ramp(track.victim_transition),
                track.net, self.table.inputs, self.setup.receiver_pin, self.receiver_capacitance, float(coupling),
                self.ramp(track.aggressor_transition), skew, track.direction,
                self.resistance(polarity, track.driver["conductance_ratio"]), edge)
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
            if kind in ("anchor", "sweep", "window", "scan", "functional"):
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

    # functional glitch

    def final_state(self, track):
        """Every input's level once a delta-delay track's victim input has switched."""
        levels = dict(track.arc.side, **{track.arc.related_pin: 1 if track.input_edge == "rise" else 0})
        return tuple((pin, levels[pin]) for pin in self.table.inputs)

    def functional_glitch(self):
        """Where an opposite aggressor's dip on the settled victim crosses 50 % by itself, a delta delay has no
        meaning: per final state, net and aggressor transition of the opposite-aggressor tracks, a glitch run at the
        largest coupling, and where its peak reaches half the supply, halvings in log coupling to the coupling from
        which it does, confirmed by the run there. Those tracks' couplings end at the last coupling below, so that
        their window's late end is taken there; a track whose glitch crosses at the lowest coupling has no table."""
        groups = {}
        for track in self.tracks:
            if track.kind == "delta" and track.direction == "opposite":
                groups.setdefault((self.final_state(track), track.net.name, track.aggressor_transition), []).append(
                    track)
        glitch = {(track.state, track.net.name, track.quiet.output): track for track in self.tracks
                  if track.kind == "glitch"}
        half = FUNCTIONAL_SHARE * self.corner.vdd
        searches = []
        for (state, net, transition), tracks in groups.items():
            holder = glitch.get((state, net, tracks[0].arc.output))
            if holder is None:
                raise CrosstalkError(f"{self.cell}: no glitch state {side_text(state)} on net {net} for the "
                                     f"functional-glitch check of {tracks[0].label()}")
            searches.append((holder, transition, tracks))
        bounds = {id(tracks): [tracks[0].lower[0], tracks[0].upper[0], None, None] for _, _, tracks in searches}
        active = [(holder, transition, tracks, "top") for holder, transition, tracks in searches]
        for step in range(self.limits.halvings + 2):
            if not active:
                break
            requests = []
            for holder, transition, tracks, place in active:
                low, high, _, _ = bounds[id(tracks)]
                coupling = {"top": high, "bottom": low}.get(place, float(np.sqrt(low * high)))
                requests.append((holder, coupling, transition, "functional"))
            following = []
            for (holder, transition, tracks, place), request, (value, log, runs) in zip(
                    active, requests, self.simulate(requests)):
                self.functional_runs += runs
                coupling = request[1]
                if value is None:
                    for track in tracks:
                        track.cliff_problems.append(f"the functional-glitch run at {coupling * 1e15:.4g} fF failed")
                    continue
                crosses = abs(value["peak"]) >= half
                entry = bounds[id(tracks)]
                if place == "top":
                    if crosses:
                        entry[3] = value["peak"]
                        following.append((holder, transition, tracks, "bottom"))
                    continue
                if place == "bottom":
                    if crosses:
                        for track in tracks:
                            track.functional = {"coupling": coupling, "peak": value["peak"], "below": None,
                                                "all": True}
                        continue
                    entry[2] = value["peak"]
                    following.append((holder, transition, tracks, "middle"))
                    continue
                if crosses:
                    entry[1], entry[3] = coupling, value["peak"]
                else:
                    entry[0], entry[2] = coupling, value["peak"]
                if step < self.limits.halvings + 1:
                    following.append((holder, transition, tracks, "middle"))
            active = following
        for _, _, tracks in searches:
            low, high, below, peak = bounds[id(tracks)]
            if peak is None or tracks[0].functional is not None:
                continue
            for track in tracks:
                track.functional = {"coupling": high, "peak": peak, "below": low, "peak_below": below, "all": False}
                track.upper = (low, track.upper[1])

    # cliff search

    def run_side(self, track, coupling, second, value):
        """The side of the cliff a coupled run shows: its victim's last 50 % crossing against the aggressor's 50 %
        point, both from the victim input's 50 % point."""
        middle = self.ramp(track.victim_transition)[MIDDLE]
        last = value["delta"] + value["quiet"][1] - middle
        return cliff.run_side(last, float(self.plain(track, [coupling], [second])[0]))

    def scanned(self, track, coupling, skew, outcome):
        value, log, runs = outcome
        track.scan_runs += runs
        if value is None:
            raise CrosstalkError(f"{self.cell} {track.label()}: the cliff search run at {coupling * 1e15:.4g} fF and "
                                 f"skew {skew * 1e12:.1f} ps failed\n{log}")
        track.scanned.append((float(coupling), float(skew), value))
        return value

    def drive(self, searches):
        """Runs the searches of many tracks side by side. Each is a generator that yields the points (coupling, skew)
        it needs next and is sent their values; every run is counted and kept as training data of its side."""
        waiting = []
        for track, search in searches:
            try:
                waiting.append((track, search, next(search)))
            except StopIteration:
                pass
        while waiting:
            requests = [(track, coupling, skew, "scan") for track, _, points in waiting for coupling, skew in points]
            outcomes = iter(self.simulate(requests))
            following = []
            for track, search, points in waiting:
                values = [self.scanned(track, coupling, skew, next(outcomes)) for coupling, skew in points]
                try:
                    following.append((track, search, search.send(values)))
                except StopIteration:
                    pass
            waiting = following

    def scan_step(self, track):
        return (track.upper[1] - track.lower[1]) / (self.limits.scan_points - 1)

    def cliff_width(self, track):
        """The width of the last halving on every row: the scan's step halved the fixed count of times."""
        return self.scan_step(track) / 2 ** self.limits.halvings

    def halve(self, track, coupling, low, high, stop_within=True):
        """Halvings of the side label between a run before the cliff and one after it, (skew, value) each, until the
        interval is no wider than the last halving's width or, with stop_within, the step in delta delay across it
        is within its bound. Returns the row."""
        count = 0
        while high[0] - low[0] > self.cliff_width(track) * (1 + 1e-9) and not (stop_within
                                                                               and within(low[1], high[1])):
            middle = (low[0] + high[0]) / 2
            value, = yield [(coupling, middle)]
            if self.run_side(track, coupling, middle, value) == BEFORE:
                low = (middle, value)
            else:
                high = (middle, value)
            count += 1
        return cliff_row(coupling, low, high, count)

    def row_search(self, track, coupling, guess, width, stop_within=False):
        """The cliff on one coupling row: the label bracketed from two runs a width either side of a guess, each end
        moved outward by doubling steps while it shows the wrong side, up to a count, then halved. An end that
        reaches the window's end on the wrong side puts the row's cliff there (the cliff leaves the window). Returns
        the row, or None with the track's problem where the count runs out."""
        early, late = track.lower[1], track.upper[1]
        guess = min(max(guess, early), late)
        low, high = max(guess - width, early), min(guess + width, late)
        values = yield [(coupling, low), (coupling, high)]
        low, high = (low, values[0]), (high, values[1])
        for end, wrong in ((0, AFTER), (1, BEFORE)):
            step, widenings = width, 0
            while self.run_side(track, coupling, *(low if end == 0 else high)) == wrong:
                edge = early if end == 0 else late
                current = low if end == 0 else high
                if abs(current[0] - edge) <= 1e-9 * max(abs(early), abs(late)):
                    return clamped_row(coupling, current, "early" if end == 0 else "late")
                if widenings == self.limits.cliff_widenings:
                    track.cliff_problems.append(
                        f"the cliff search at {coupling * 1e15:.4g} fF found no change of side within "
                        f"{widenings} widenings of its bracket")
                    return None
                widenings += 1
                step *= 2
                skew = max(current[0] - step, early) if end == 0 else min(current[0] + step, late)
                value, = yield [(coupling, skew)]
                if end == 0:
                    high, low = low, (skew, value)
                else:
                    low, high = high, (skew, value)
        return (yield from self.halve(track, coupling, low, high, stop_within))

    def early_edge(self, track, row):
        """The early edge of the three-crossing region on a row whose run before the cliff crossed more than once:
        the change of the crossing count bracketed before the cliff and halved to the last halving's width."""
        coupling, early = row["coupling"], track.lower[1]
        late_end = (row["low"], {"crossings": row["crossings"][0]})
        step = self.scan_step(track)
        start = None
        for _ in range(self.limits.cliff_widenings + 1):
            skew = max(late_end[0] - step, early)
            value, = yield [(coupling, skew)]
            if value["crossings"] <= 1:
                start = (skew, value)
                break
            late_end = (skew, value)
            if skew <= early:
                row["early"] = (early, early)
                return
            step *= 2
        if start is None:
            track.cliff_problems.append(f"the three-crossing region at {coupling * 1e15:.4g} fF reaches past "
                                        f"{self.limits.cliff_widenings} widenings before its cliff")
            return
        while late_end[0] - start[0] > self.cliff_width(track) * (1 + 1e-9):
            middle = (start[0] + late_end[0]) / 2
            value, = yield [(coupling, middle)]
            if value["crossings"] > 1:
                late_end = (middle, value)
            else:
                start = (middle, value)
        row["early"] = (start[0], late_end[0])

    def cliff_search(self, track):
        """The cliff of one opposite-aggressor track on every row: a scan of the window at the largest coupling, then
        down the table's start couplings a row search near the cliff extrapolated from the rows above, the nose
        where the three-crossing region ends between two rows, and rows between rows where the cliff read linearly
        between them misses the searched one by more than the last halving."""
        early, late = track.lower[1], track.upper[1]
        top = track.upper[0]
        skews = [float(skew) for skew in np.linspace(early, late, self.limits.scan_points)]
        values = yield [(top, skew) for skew in skews]
        labels = [self.run_side(track, top, skew, value) for skew, value in zip(skews, values)]
        pairs = [k for k in range(len(skews) - 1) if labels[k] == BEFORE and labels[k + 1] == AFTER]
        if not pairs:
            track.cliff_note = (f"no change from before to after the cliff in the scan at the largest coupling "
                                f"({labels.count(BEFORE)} runs before, {labels.count(AFTER)} after)")
            return
        k = max(pairs, key=lambda k: abs(values[k + 1]["delta"] - values[k]["delta"]))
        row = yield from self.halve(track, top, (skews[k], values[k]), (skews[k + 1], values[k + 1]))
        rows = [row]

        # the start rows below, the cliff moving with the coupling
        for coupling in sorted((c for c in self.table_couplings(track) if c < top * (1 - 1e-9)), reverse=True):
            row = yield from self.row_search(track, coupling, extrapolated(rows, coupling), self.scan_step(track),
                                             stop_within=True)
            if row is None:
                return
            rows.append(row)
        rows.sort(key=lambda item: item["coupling"])

        # a label that changes where the delta delay steps by no more than its bound on every row is no cliff, and
        # the track is read as one table; its search runs train its one model
        if not any(steep(row) for row in rows):
            track.cliff_note = (f"the step across the change of side is within its bound on all {len(rows)} start "
                                f"rows")
            return

        # a row whose halving stopped on a small step is halved on to the last halving's width, because inside its
        # bracket a reader takes both sides' values at its ends and sees nothing between them
        for index, row in enumerate(rows):
            if row["high"] - row["low"] > self.cliff_width(track) * (1 + 1e-9) and not row["clamped"]:
                ends = [{"delta": row[name], "crossings": crossings}
                        for name, crossings in zip(("before", "after"), row["crossings"])]
                halved = yield from self.halve(track, row["coupling"], (row["low"], ends[0]), (row["high"], ends[1]),
                                               stop_within=False)
                rows[index] = dict(halved, halvings=row["halvings"] + halved["halvings"])
        for row in rows:
            if row["region"]:
                yield from self.early_edge(track, row)

        # the nose: the region's lowest row and the free row below it, halved in coupling
        regions = [row["region"] for row in rows]
        if any(regions):
            lowest = regions.index(True)
            if lowest == 0:
                track.nose = {"state": "below", "coupling": rows[0]["coupling"]}
            else:
                free, region = rows[lowest - 1], rows[lowest]
                for _ in range(self.limits.nose_halvings):
                    coupling = float(np.sqrt(free["coupling"] * region["coupling"]))
                    width = max(abs(centre(region) - centre(free)), 4 * self.cliff_width(track))
                    row = yield from self.row_search(track, coupling, linear(free, region, coupling), width)
                    if row is None:
                        return
                    rows.append(row)
                    if row["region"]:
                        yield from self.early_edge(track, row)
                        region = row
                    else:
                        free = row
                track.nose = {"state": "inside", "coupling": region["coupling"], "skew": region["low"],
                              "free": free["coupling"], "early": region.get("early")}
            rows.sort(key=lambda item: item["coupling"])

        # rows between rows, where the cliff bends away from the line between them
        intervals = list(zip(rows, rows[1:]))
        for round_ in range(self.limits.cliff_rounds + 1):
            following = []
            for below, above in intervals:
                coupling = float(np.sqrt(below["coupling"] * above["coupling"]))
                guess = linear(below, above, coupling)
                width = max(4 * self.cliff_width(track), abs(centre(above) - centre(below)) / 4)
                row = yield from self.row_search(track, coupling, guess, width)
                if row is None:
                    return
                miss = abs(centre(row) - guess)
                if miss <= row["high"] - row["low"]:
                    continue
                if row["region"]:
                    yield from self.early_edge(track, row)
                rows.append(row)
                if round_ == self.limits.cliff_rounds:
                    track.cliff_problems.append(
                        f"the cliff at {coupling * 1e15:.4g} fF lies {miss * 1e12:.2f} ps from the line between the "
                        f"rows at {below['coupling'] * 1e15:.4g} and {above['coupling'] * 1e15:.4g} fF after "
                        f"{self.limits.cliff_rounds} rounds of rows between rows")
                else:
                    following += [(below, row), (row, above)]
            intervals = following
            if not intervals:
                break
        track.cliffs = sorted(rows, key=lambda item: item["coupling"])

    def largest_row(self, track):
        """The scan of the window at the largest coupling alone, for a track with a same-direction aggressor, which
        has no cliff; its runs train the track's model where its delta delay is largest."""
        yield [(track.upper[0], float(skew)) for skew in np.linspace(track.lower[1], track.upper[1],
                                                                      self.limits.scan_points)]

    def trace_cliffs(self):
        """The cliff of every opposite-aggressor delta-delay track (Method, The cliff), and the scan at the largest
        coupling of every other."""
        self.drive([(track, self.cliff_search(track) if track.direction == "opposite" else self.largest_row(track))
                    for track in self.tracks if track.kind == "delta" and not self.dead(track)])

    def dead(self, track):
        """A track whose settled victim's own glitch crosses 50 % at its lowest coupling has no delta delay."""
        return bool(track.functional and track.functional.get("all"))

    def table_couplings(self, track):
        """The start grid's couplings of a delta-delay track: evenly in logarithm and the anchors' couplings, up to
        the track's largest."""
        coupling = np.geomspace(track.lower[0], track.upper[0], self.limits.coupling_points)
        anchors = [anchor[0] for anchor in track.anchors if anchor[0] <= track.upper[0] * (1 + 1e-9)]
        return np.unique(np.concatenate([coupling, anchors]))

    def cliff_bracket(self, track, couplings):
        """The cliff's bracket at arrays of coupling, read linearly in coupling between its rows."""
        couplings = np.atleast_1d(np.asarray(couplings, dtype=float))
        rows = track.cliffs
        first = [row["coupling"] for row in rows]
        return (np.interp(couplings, first, [row["low"] for row in rows]),
                np.interp(couplings, first, [row["high"] for row in rows]))

    def side(self, track, couplings, skews):
        """Side of the cliff at each point by the track's rows, as a reader of its table decides it: "" on a track
        without a cliff, "before" at or before the bracket's low end, "after" at or after its high end, else
        "both"."""
        couplings = np.atleast_1d(np.asarray(couplings, dtype=float))
        skews = np.atleast_1d(np.asarray(skews, dtype=float))
        if track.kind != "delta" or not track.cliffs:
            return np.full(couplings.shape, "", dtype=object)
        rows = track.cliffs
        first, lows, highs = ([row[name] for row in rows] for name in ("coupling", "low", "high"))
        # the rows span the track's couplings, and a coupling a rounding beyond them takes the end row
        couplings = np.clip(couplings, first[0], first[-1])
        return np.array([cliff.side(first, lows, highs, float(c), float(s)) for c, s in zip(couplings, skews)],
                        dtype=object)

    def run_sides(self, track, points):
        """Each run's own side, (coupling, skew, value) each; "" on a track without a cliff."""
        if track.kind != "delta" or not track.cliffs:
            return ["" for _ in points]
        return [self.run_side(track, coupling, skew, value) for coupling, skew, value in points]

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

    def vector(self, track, coupling, second, quiet=None, model="delta_delay"):
        """Feature rows at arrays of coupling and skew (or aggressor transition); quiet holds the quiet victim's 5,
        50 and 95 % points per row, from each run's own quiet copy when training and from the anchors when not. On a
        track with a cliff, each side's model also takes the skew from its own end of the cliff's bracket."""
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
        plain_skew = second
        position = (second - middle) / swing
        done = np.clip(0.5 - position, 0.0, 1.0)
        ended = np.maximum(middle - second - swing / 2, 0.0)
        rows = [columns + [np.log(c / 1e-15), p, d, np.arcsinh(e / swing), np.log(w / 1e-12), np.arcsinh(e / w)]
                for c, p, d, e, w in zip(coupling, position, done, ended, spread)]
        rows = np.array(rows, dtype=float)
        if track.cliffs:
            # the delta delay before a cliff follows the cliff, which moves with the coupling faster than the victim's
            # edge does
            low, high = self.cliff_bracket(track, coupling)
            end = high if model == "delta_after" else low
            rows = np.column_stack([rows, (plain_skew - self.plain(track, coupling, end)) / swing])
        return rows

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

    def model_of(self, track, sides):
        """The model of each side: delta_after after a cliff, delta_delay before it and on a track without one."""
        return np.array([SIDE_MODELS.get(side, "delta_delay") for side in sides], dtype=object)

    def model_keys(self):
        """(model, stream) of every model: a stream for a track's own delta-delay models, None for a cell's."""
        keys = [(model, None) for model in MODELS if model not in PER_TRACK]
        return keys + [(model, track.stream) for track in self.tracks if track.kind == "delta" and not self.dead(track)
                       for model in PER_TRACK]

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
                # each side of a cliff is fitted on the runs that show that side by their own waveform
                sides = self.run_sides(track, [points[index] for index in chosen])
                chosen = chosen[self.model_of(track, sides) == model]
                quiet = self.quiet_of(track, values)[chosen] if len(chosen) else None
            if not len(chosen):
                continue
            rows.append(self.vector(track, couplings[chosen], seconds[chosen], quiet, model))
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
            raise CrosstalkError(f"{self.cell} {track.label()}: no {model} model, so no side of its cliff was sampled")
        mean, spread = self.models[key].predict(self.vector(track, couplings, seconds, model=model),
                                                deviation=deviation)
        mean = mean[:, 0]
        deviation = spread[:, 0] if deviation else np.zeros(len(mean))
        kind = FIGURES.get(model, model)
        if kind == "glitch_width":
            figure = self.figure(kind, mean)
            return figure, figure * deviation
        scale = {"delta_delay": DELTA_SCALE, "glitch_peak": PEAK_SCALE}[kind]
        return self.figure(kind, mean), scale * np.cosh(mean) * deviation

    def predict(self, kind, track, couplings, seconds, sides=None, deviation=True):
        """Figure and deviation of each point from the model of its side of the cliff, as the track's rows decide it;
        inside the cliff's last halving the larger of the two sides at their ends of it, unless sides names each
        point's own (a run's side)."""
        couplings = np.atleast_1d(np.asarray(couplings, dtype=float))
        seconds = np.atleast_1d(np.asarray(seconds, dtype=float))
        if kind != "delta_delay" or not track.cliffs:
            return self.predict_model(kind, track, couplings, seconds, deviation)
        read = self.side(track, couplings, seconds)
        if sides is not None:
            read = np.where(read == BOTH, np.asarray(sides, dtype=object), read)
        figure, spread = np.full(len(couplings), -np.inf), np.zeros(len(couplings))
        low, high = self.cliff_bracket(track, couplings)
        # inside the bracket each side is read at its own end, as a reader of the table reads it, and a side's model
        # is never asked beyond its own runs
        ends = {BEFORE: np.minimum(seconds, low), AFTER: np.maximum(seconds, high)}
        for side, model in SIDE_MODELS.items():
            chosen = np.flatnonzero((read == side) | (read == BOTH))
            if not len(chosen):
                continue
            value, deviation_ = self.predict_model(model, track, couplings[chosen], ends[side][chosen], deviation)
            take = (read[chosen] == side) | (value > figure[chosen])
            figure[chosen[take]], spread[chosen[take]] = value[take], deviation_[take]
        return figure, spread

    # the adaptive loop

    def run(self):
        self.pin_runs = self.measure_receiver()
        self.anchor()
        self.functional_glitch()
        self.close_windows()
        self.trace_cliffs()
        requests = []
        for track in self.tracks:
            if self.dead(track):
                track.stop = "functional glitch"
                continue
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
        has a cliff, on both sides of it: just past its last halving and half a start-grid interval away at the
        largest coupling, half a start-grid interval away between its two highest rows, where the cliff is read
        between rows, and just above and just below its nose."""
        if track.kind != "delta" or self.dead(track):
            return np.zeros((0, 2))
        early, late = track.lower[1], track.upper[1]
        step = (late - early) / (self.limits.skew_points - 1) / 2
        points = [(track.upper[0], early + step), (track.upper[0], late - step)]
        if not track.cliffs:
            return np.array(points)
        width = self.cliff_width(track)
        places = [(track.upper[0], 2.5 * width), (track.upper[0], step)]
        rows = [row["coupling"] for row in track.cliffs]
        if len(rows) > 1:
            places.append((float(np.sqrt(rows[-1] * rows[-2])), step))
        nose = track.nose or {}
        if nose.get("state") == "inside":
            ratio = math.sqrt(nose["coupling"] / nose["free"])
            places += [(nose["coupling"] * ratio, step), (nose["free"] / ratio, step)]
        for coupling, distance in places:
            low, high = (float(end[0]) for end in self.cliff_bracket(track, [coupling]))
            for skew in (low - distance, high + distance):
                if early < skew < late:
                    points.append((coupling, skew))
        return np.array(points)

    def check_fittable(self):
        short = [track.label() for track in self.tracks if len(track.training) < 4 and not self.dead(track)]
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
                track.stop = STOP_RULE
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
        if self.dead(track):
            return result
        for kind in kinds:
            if track.cliffs:
                result[(track.stream, kind)] = self.cliff_table(track)
                continue

            def evaluate(x, y, kind=kind, track=track):
                shape = np.shape(x)
                return self.predict(kind, track, np.ravel(x), np.ravel(y), deviation=False)[0].reshape(shape)

            first, second = self.start_grid(track)
            first, second, converged = liberty.refine(first, second, evaluate, bound=BOUNDS[kind],
                                                      max_points=self.limits.max_points)
            x, y = np.meshgrid(first, second, indexing="ij")
            window = (track.lower[1], track.upper[1]) if track.kind == "delta" else None
            functional = track.functional["coupling"] if track.functional else None
            result[(track.stream, kind)] = Written(tuple(first), tuple(second), evaluate(x, y), converged,
                                                   window=window, functional=functional)
        return result

    # node judge

    def table_nodes(self, track, table, inside_only=True):
        """Grid nodes of a written table as (coupling, second) rows, with their written values and the grid each lies
        on (0, or 1 for the grid after a cliff); on a table with a cliff, the nodes of both sides' grids, their skews
        taken from the quiet victim's 50 % point, only those inside the window unless inside_only is false."""
        x, y = (axis.ravel() for axis in np.meshgrid(table.first, table.second, indexing="ij"))
        values = np.asarray(table.values, dtype=float).ravel()
        if table.after is None:
            return np.column_stack([x, y]), values, np.zeros(len(x), dtype=int)
        early, late = table.window
        low, high = self.cliff_bracket(track, x)
        before = np.column_stack([x, y + low])
        x, y = (axis.ravel() for axis in np.meshgrid(table.first, table.after_second, indexing="ij"))
        low, high = self.cliff_bracket(track, x)
        after = np.column_stack([x, y + high])
        nodes = np.vstack([before, after])
        values = np.concatenate([values, np.asarray(table.after, dtype=float).ravel()])
        grids = np.concatenate([np.zeros(len(before), dtype=int), np.ones(len(after), dtype=int)])
        if not inside_only:
            return nodes, values, grids
        slack = 1e-9 * max(abs(early), abs(late))
        inside = (nodes[:, 1] >= early - slack) & (nodes[:, 1] <= late + slack)
        return nodes[inside], values[inside], grids[inside]

    def taken(self, track):
        """Every point of a track that a training, held-out, judged or playback run already holds."""
        taken = [(c, s) for c, s, _ in self.points(track) + track.unseen + track.nodes]
        taken += [(c, s) for c, s, _, _ in track.failed]
        taken += [point["axes"] for point in self.playback if matches(point, self, track)]
        return np.array(taken).reshape(-1, 2)

    def node_candidates(self, track, kind, table):
        """Grid nodes of a written table that a node run may take, with their values and grids as table_nodes gives
        them: none that a training, held-out, judged or playback run already holds."""
        nodes, values, grids = self.table_nodes(track, table)
        drop = {i for i, _ in sampling.same_points(nodes, self.taken(track))}
        keep = [i for i in range(len(nodes)) if i not in drop]
        return nodes[keep], values[keep], grids[keep]

    def bracket_move(self, track, table, grid, row, coupling):
        """How far a grid's own end of the cliff's bracket, read linearly between rows, lies at a coupling from where
        it lies at a row, so that a point off the row keeps its skew on that grid's axis; 0 without a cliff."""
        if table.after is None:
            return 0.0
        ends = self.cliff_bracket(track, [coupling, row])[grid]
        return float(ends[0] - ends[1])

    def neighbour_rows(self, track, table):
        """Each two neighbouring coupling rows of each grid of a delta-delay table, as (grid, low, high, crests), with
        the skews of the two rows' largest delta delay in magnitude among the nodes inside the window."""
        nodes, values, grids = self.table_nodes(track, table)
        pairs = []
        for grid in np.unique(grids):
            on = grids == grid
            rows = np.unique(nodes[on, 0])
            crests = []
            for coupling in rows:
                within = np.flatnonzero(on & (nodes[:, 0] == coupling))
                crests.append(float(nodes[within[np.argmax(np.abs(values[within]))], 1]))
            pairs += [(grid, low, high, pair) for low, high, pair in zip(rows[:-1], rows[1:], zip(crests, crests[1:]))]
        return pairs

    def between_rows(self, track, table):
        """Points between each two neighbouring coupling rows of each grid of a delta-delay table, at their middle
        coupling and at the skew of either row's largest delta delay in magnitude, taken on the grid's own skew
        axis where the table has a cliff; points outside the window are dropped."""
        points = []
        for grid, low, high, crests in self.neighbour_rows(track, table):
            middle = (low + high) / 2
            for coupling, crest in zip((low, high), crests):
                points.append((float(middle), crest + self.bracket_move(track, table, grid, coupling, middle)))
        return in_window(table, points)

    def crest_points(self, track, table):
        """Points beside each row's crest of a delta-delay table, where a reader interpolates: the midpoints of the
        skew intervals on either side of each row's largest delta delay in magnitude, on the row and at the middle
        coupling of the row and each neighbouring row, and on the row the grid nodes at the far end of those
        intervals, taken on the grid's own skew axis where the table has a cliff; points outside the window are
        dropped, but an interval that ends beyond the window still has its midpoint."""
        nodes, values, grids = self.table_nodes(track, table, inside_only=False)
        points = []
        for grid in np.unique(grids):
            on = grids == grid
            rows = np.unique(nodes[on, 0])
            for index, coupling in enumerate(rows):
                within = np.flatnonzero(on & (nodes[:, 0] == coupling))
                within = within[np.argsort(nodes[within, 1])]
                peak = int(np.argmax(np.abs(values[within])))
                neighbours = [nodes[within[other], 1] for other in (peak - 1, peak + 1) if 0 <= other < len(within)]
                beside = [(nodes[within[peak], 1] + skew) / 2 for skew in neighbours]
                points += [(float(coupling), float(skew)) for skew in neighbours]
                targets = [coupling] + [(coupling + other) / 2 for other in rows[max(index - 1, 0):index + 2]
                                        if other != coupling]
                for target in targets:
                    shift = self.bracket_move(track, table, grid, coupling, target)
                    points += [(float(target), float(skew + shift)) for skew in beside]
        points = in_window(table, points)
        return points[[i for i in range(len(points)) if not sampling.same_points(points[i:i + 1], points[:i])]]

    def crest_line(self, track, table):
        """Points between each two neighbouring coupling rows of each grid of a delta-delay table on the line that
        joins the two rows' largest delta delays in magnitude, at a quarter, half and three quarters of the coupling
        interval, taken on the grid's own skew axis where the table has a cliff."""
        points = []
        for grid, low, high, crests in self.neighbour_rows(track, table):
            for share in (0.25, 0.5, 0.75):
                target = low + share * (high - low)
                skew = sum(weight * (crest + self.bracket_move(track, table, grid, coupling, target))
                           for weight, coupling, crest in zip((1 - share, share), (low, high), crests))
                points.append((float(target), float(skew)))
        return np.unique(np.array(points).reshape(-1, 2), axis=0)

    def choose_nodes(self, track, tables, round_):
        """The nodes of one round for each table of a track: the largest predictive deviation over the bound, the
        largest-coupling row, the fastest-aggressor column of a glitch table, a few drawn with a fixed seed, and on a
        converged delta-delay table of a known track the largest delta delay in magnitude on every row of each grid,
        the points between neighbouring rows at either row's largest, the crest points beside each row's largest and
        the points on the line joining neighbouring rows' largest. The crest's own picks are kept on the track, where
        the judge trains on those past the writer's margin."""
        chosen = []
        for index, kind in enumerate(sorted(kind for stream, kind in tables if stream == track.stream)):
            table = tables[(track.stream, kind)]
            nodes, values, grids = self.node_candidates(track, kind, table)
            fresh = [i for i in range(len(nodes)) if not chosen or not sampling.same_points(nodes[i:i + 1],
                                                                                         np.array(chosen))]
            nodes, values, grids = nodes[fresh], values[fresh], grids[fresh]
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

            # a review reads a row at its peak first, and deviation does not point at what the model has not sampled;
            # a grid at its point limit or a model not known to hold fails its table whatever its nodes show
            stopped = track.judgement and track.judgement.ratio
            peaks = kind == "delta_delay" and table.converged and known(track.stop, stopped)
            if peaks:
                for grid in np.unique(grids):
                    for coupling in np.unique(nodes[grids == grid, 0]):
                        within = np.flatnonzero((grids == grid) & (nodes[:, 0] == coupling))
                        peak = int(within[np.argmax(np.abs(values[within]))])
                        if peak not in picked:
                            picked.append(peak)
                        track.crest.add(tuple(map(float, nodes[peak])))
            rest = [i for i in range(len(nodes)) if i not in picked]
            generator = np.random.default_rng([XTALK_NODE_SEED, track.stream, round_, index])
            count = min(self.limits.node_drawn, len(rest))
            picked += [rest[i] for i in sorted(generator.choice(len(rest), size=count, replace=False))] if count else []
            chosen += [tuple(map(float, nodes[i])) for i in picked]

            # a table is read linearly between rows and between skews, where a model within its bound at every node
            # can still miss, most where a row's crest lies between two skews or moves in skew from row to row
            if peaks:
                taken = self.taken(track)
                for point in np.vstack([self.between_rows(track, table), self.crest_points(track, table),
                                        self.crest_line(track, table)]):
                    if not sampling.same_points(point[None, :], np.vstack([taken, np.array(chosen).reshape(-1, 2)])):
                        chosen.append(tuple(map(float, point)))
                        track.crest.add(chosen[-1])
        return chosen

    def node_rows(self, track, tables, nodes=None):
        """Judged node runs of a track that it does not train on (all of them unless nodes are given), against the
        written tables."""
        return self.judged(track, tables, track.nodes if nodes is None else nodes, "node")

    def judge_nodes(self):
        """Judge every written table at its own grid nodes, each simulated like a held-out point. A track whose table
        misses at a node, or at a fresh crest pick by more than the writer's margin, trains on that run, its tables
        are written again and judged at fresh nodes and at the nodes judged before, up to node_rounds times; a miss
        in the last round stands in the table's verdict. Runs that pass stay judged against the final tables. A
        track whose final tables miss, but whose tables held at every run judged against them when it last trained
        on crest picks within the bound alone, is fitted again on the runs it had trained on then, and keeps those
        tables where they hold at every run judged since."""
        tables = self.tables()
        active = [track for track in self.tracks]
        held = {}
        for round_ in range(self.limits.node_rounds + 1):
            requests = [(track, coupling, second, "node") for track in active
                        for coupling, second in self.choose_nodes(track, tables, round_)]
            judged = {id(track): len(track.nodes) for track in active}
            self.simulate(requests)
            missed = []
            for track in active:
                fresh = {(c, s) for c, s, _ in track.nodes[judged[id(track)]:]}

                # a node that passed before the last fit is judged again, because training moves a model elsewhere
                rows = self.node_rows(track, tables)
                misses = {(row["coupling"], row["second"]) for row in rows if row["table_ratio"] > 1.0}

                # a model too flat across a crest agrees with a run there within the bound and still misses beside it,
                # and the writer splits no interval until the model follows the run
                margin = {(row["coupling"], row["second"]) for row in rows
                          if row["table_ratio"] > liberty.REFINE_MARGIN
                          and (row["coupling"], row["second"]) in fresh & track.crest}
                if margin and not misses and self.holds(track, tables):
                    held[id(track)] = list(track.training)
                misses |= margin
                if misses and round_ < self.limits.node_rounds:
                    track.training += [entry for entry in track.nodes if (entry[0], entry[1]) in misses]
                    track.nodes = [entry for entry in track.nodes if (entry[0], entry[1]) not in misses]
                    track.node_refined += len(misses)
                    missed.append(track)
            if not missed:
                break
            self.refit(missed, tables)
            active = missed

        # training on runs within the bound can move a model off transistor runs elsewhere on its track
        tried = [track for track in self.tracks if id(track) in held and not self.holds(track, tables)]
        final = {id(track): (track.training, track.nodes, track.node_refined) for track in tried}
        for track in tried:
            before = {(c, s) for c, s, _ in held[id(track)]}
            returned = [entry for entry in track.training if (entry[0], entry[1]) not in before]
            track.training, track.nodes = held[id(track)], track.nodes + returned
            track.node_refined -= len(returned)
        if tried:
            self.refit(tried, tables)
        restored = [track for track in tried if not self.holds(track, tables)]
        for track in restored:
            track.training, track.nodes, track.node_refined = final[id(track)]
        if restored:
            self.refit(restored, tables)
        for track in tried:
            track.node_returned = len(final[id(track)][0]) - len(track.training)
        self.written = tables
        return tables

    def holds(self, track, tables):
        """Whether a track's tables converged and hold their bound, on the side the run shows, at every held-out and
        judged node run."""
        rows = self.judged(track, tables, track.unseen + track.nodes, "node")
        kinds = ("delta_delay",) if track.kind == "delta" else ("glitch_peak", "glitch_width")
        return (all((track.stream, kind) in tables and tables[(track.stream, kind)].converged for kind in kinds)
                and all(row["table_ratio"] <= 1.0 and not row["side_miss"] for row in rows))

    def refit(self, tracks, tables):
        """Fit the models again and write the tables of the given tracks again, and on a glitch track's change
        every glitch table of the cell, whose glitch models are shared."""
        self.fit()
        changed = {track.stream for track in tracks}
        if any(track.kind == "glitch" for track in tracks):
            changed |= {track.stream for track in self.tracks if track.kind == "glitch"}
        for track in self.tracks:
            if track.stream in changed:
                tables.update(self.track_tables(track))

    def cliff_table(self, track):
        """A delta-delay table with a cliff: a grid per side, each refined on its own model, on the union of their
        coupling rows, which hold every searched row of the cliff. Each side's skew axis is taken from its own end of
        the cliff's bracket, read linearly between rows, so that the cliff lies at 0 on every row and a grid does not
        chase it; a node beyond the window's end holds the value at that end, which no reading inside the window
        takes except between rows."""
        early, late = track.lower[1], track.upper[1]
        rows = [row["coupling"] for row in track.cliffs]

        def evaluator(model):
            def evaluate(x, y):
                shape = np.shape(x)
                x, y = np.ravel(x), np.ravel(y)
                low, high = self.cliff_bracket(track, x)
                skew = np.clip(y + low, early, low) if model == "delta_delay" else np.clip(y + high, high, late)
                return self.predict_model(model, track, x, skew, deviation=False)[0].reshape(shape)
            return evaluate

        first = np.unique(np.concatenate([self.table_couplings(track), rows]))
        low, high = self.cliff_bracket(track, first)
        spans = (max(float(np.max(low - early)), self.cliff_width(track)),
                 max(float(np.max(late - high)), self.cliff_width(track)))
        before = liberty.refine(first, np.linspace(-spans[0], 0.0, self.limits.skew_points), evaluator("delta_delay"),
                                bound=delta_bound, max_points=self.limits.max_points)
        after = liberty.refine(first, np.linspace(0.0, spans[1], self.limits.skew_points), evaluator("delta_after"),
                               bound=delta_bound, max_points=self.limits.max_points)
        first = distinct(np.unique(np.concatenate([before[0], after[0], rows])))
        low, high = self.cliff_bracket(track, first)
        values = evaluator("delta_delay")(*np.meshgrid(first, before[1], indexing="ij"))
        beyond = evaluator("delta_after")(*np.meshgrid(first, after[1], indexing="ij"))
        nose = track.nose if track.nose and track.nose.get("state") == "inside" else None
        return Written(tuple(first), tuple(before[1]), values, before[2] and after[2], beyond, tuple(after[1]),
                       tuple(low), tuple(high), (early, late), None if nose is None else (nose["coupling"],
                                                                                          nose["skew"]),
                       track.functional["coupling"] if track.functional else None)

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
        the bound. A table is read by the one rule of readers (cliff.reading); inside the cliff's last halving, where
        it returns both sides, a run is judged at the side its own waveform shows, and outside it a run that shows the
        other side is a side miss."""
        rows = []
        kinds = ("delta_delay",) if track.kind == "delta" else ("glitch_peak", "glitch_width")
        if (track.stream, kinds[0]) not in tables:
            return rows
        for (coupling, second, value), own in zip(runs, self.run_sides(track, runs)):
            for kind in kinds:
                actual = float(self.figure(kind, self.targets(kind, [value]))[0])
                sides = [own] if kind == "delta_delay" and own else None
                model = float(self.predict(kind, track, [coupling], [second], sides, deviation=False)[0][0])
                read = tables[(track.stream, kind)].read(coupling, second)
                written = read.value
                if read.side == BOTH:
                    written = read.before if own == BEFORE else read.after
                bound = float(BOUNDS[kind](np.array(actual)))
                rows.append({"stream": track.stream, "key": self.key(track, kind), "kind": kind, "place": place,
                             "coupling": coupling, "second": second, "crossings": value.get("crossings", 1),
                             "side": read.side, "run_side": own,
                             "side_miss": read.side in (BEFORE, AFTER) and own != read.side,
                             "simulated": actual, "model": model, "table": written,
                             "model_ratio": abs(model - actual) / bound, "table_ratio": abs(written - actual) / bound})
        return rows


@dataclass(frozen=True)
class Written:
    """A written table: its axes and values, and where it has a cliff, the values after it on their own skew axis,
    the cliff's bracket on every coupling row, the skew window, the nose and the coupling from which a functional
    glitch stands; on a cliff table second holds the skews before the cliff, from its low end."""
    first: tuple
    second: tuple
    values: object
    converged: bool
    after: object = None
    after_second: tuple = ()
    lows: tuple = ()
    highs: tuple = ()
    window: tuple = None
    nose: tuple = None
    functional: float = None

    def read(self, coupling, second):
        try:
            return cliff.reading(self, coupling, second)
        except cliff.CliffError as error:
            raise CrosstalkError(str(error)) from None


def in_window(table, points):
    """Distinct (coupling, second) points, on a table with a cliff only those whose skew lies inside its window."""
    points = np.unique(np.array(points).reshape(-1, 2), axis=0)
    if table.after is None:
        return points
    early, late = table.window
    return points[(points[:, 1] >= early) & (points[:, 1] <= late)]


def within(before, after):
    """Whether the step in delta delay between two runs is within its bound."""
    step = abs(after["delta"] - before["delta"])
    return bool(step <= delta_bound(max(abs(before["delta"]), abs(after["delta"]))))


def steep(row):
    """Whether the delta delay steps across a row's bracket by more than its bound."""
    before, after = row["before"], row["after"]
    return bool(abs(after - before) > delta_bound(max(abs(before), abs(after))))


def cliff_row(coupling, low, high, halvings):
    """A row of the cliff from its last two runs, (skew, value) each, before and after it."""
    return {"coupling": float(coupling), "low": float(low[0]), "high": float(high[0]), "before": low[1]["delta"],
            "after": high[1]["delta"], "crossings": (low[1]["crossings"], high[1]["crossings"]),
            "region": low[1]["crossings"] > 1, "halvings": halvings, "clamped": ""}


def clamped_row(coupling, run, place):
    """A row whose cliff leaves the window at its early or late end: the whole row lies after (early) or before
    (late) the cliff, and the bracket closes on that end."""
    skew, value = run
    return {"coupling": float(coupling), "low": float(skew), "high": float(skew), "before": value["delta"],
            "after": value["delta"], "crossings": (value["crossings"],) * 2, "region": False, "halvings": 0,
            "clamped": place}


def centre(row):
    return (row["low"] + row["high"]) / 2


def linear(below, above, coupling):
    """The cliff's centre at a coupling on the line in coupling between two rows, as a reader reads it."""
    share = (coupling - below["coupling"]) / (above["coupling"] - below["coupling"])
    return centre(below) + share * (centre(above) - centre(below))


def extrapolated(rows, coupling):
    """A first guess of the cliff on a lower row: the row above's where one row is searched, else the line in log
    coupling through the two lowest searched rows."""
    if len(rows) == 1:
        return centre(rows[0])
    below, above = rows[-1], rows[-2]
    share = math.log(coupling / below["coupling"]) / math.log(above["coupling"] / below["coupling"])
    return centre(below) + share * (centre(above) - centre(below))


def distinct(axis, tolerance=1e-6):
    """An ascending axis without the values that lie within a relative tolerance of the next one. Refinement that
    chases the step at a break row halves its interval down to rows that a CSV's nine digits cannot tell apart
    (a21oi_1 A1 to Y on the long net: seven rows between 20.99999 and 21 fF), so the row nearer the step is kept."""
    axis = np.asarray(axis, dtype=float)
    keep = np.ones(len(axis), dtype=bool)
    keep[:-1] = np.abs(np.diff(axis)) > tolerance * np.maximum(np.abs(axis[:-1]), np.abs(axis[1:]))
    return axis[keep]


def start_grid(study, track):
    """A table's first grid: couplings evenly in logarithm and, for delta delay, skews evenly over the window plus
    the skews at which the aggressor's edge starts and ends at the quiet victim's 50 % point; for a glitch,
    aggressor transitions evenly in logarithm."""
    coupling = np.geomspace(track.lower[0], track.upper[0], study.limits.coupling_points)
    if track.kind == "glitch":
        return coupling, np.geomspace(track.lower[1], track.upper[1], study.limits.transition_points)
    # the anchors' couplings are rows, so that the quiet delay of every row lies on the anchors' line
    coupling = study.table_couplings(track)
    half = study.swing(track.aggressor_transition) / 2
    uniform = np.linspace(track.lower[1], track.upper[1], study.limits.skew_points)
    bends = [value for value in (-half, half) if track.lower[1] < value < track.upper[1]]
    return coupling, np.unique(np.concatenate([uniform, bends]))


def read_table(first, second, values, x, y):
    """Bilinear reading of a crosstalk table without a cliff by the readers' rule; a query outside either axis is
    refused."""
    try:
        return cliff.bilinear(first, second, values, x, y)
    except cliff.CliffError as error:
        raise CrosstalkError(str(error)) from None


def matches(point, study, track):
    """Whether a playback point belongs to a track's table."""
    if point["cell"] != study.cell:
        return False
    if track.kind == "glitch":
        return point["kind"] == "glitch_peak" and point["output"] == track.quiet.output \
            and point["side"] == side_text(track.state) and point["net"] == track.net.name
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
            table = tables.get((track.stream, kind))
            if table is None:
                continue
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
            extra = {name: "" for name in TABLE_NUMBERS}
            if table.window is not None:
                extra.update(window_early=number(table.window[0]), window_late=number(table.window[1]))
            if table.nose is not None:
                extra.update(nose_coupling=number(table.nose[0]), nose_skew=number(table.nose[1]))
            if table.functional is not None:
                extra["functional_glitch"] = number(table.functional)
            branches = [("", table.second, table.values)] if table.after is None else [
                ("before", table.second, table.values), ("after", table.after_second, table.after)]
            for branch, axis, values in branches:
                for i, coupling in enumerate(table.first):
                    bracket = {"cliff_low": "", "cliff_high": ""}
                    if branch:
                        bracket = {"cliff_low": number(table.lows[i]), "cliff_high": number(table.highs[i])}
                    delay = number(float(study.quiet_at(track, [coupling])[1][0])) if track.kind == "delta" else ""
                    for j, other in enumerate(axis):
                        row = dict(common, **key, **bracket, **extra, kind=kind, branch=branch,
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
    whose late end stayed open, a cliff search whose count ran out, a functional glitch at every coupling, a judged
    point whose run shows the other side of the cliff than the table reads)."""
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
            for problem in track.get("cliff_problems", []):
                problems.append(f"{track['label']}: {problem}")
            stop = track.get("stop_worst") or {}
            if not known(track.get("stop"), stop.get("ratio")):
                problems.append(f"{track['label']} {kind}: sampling ended at its {track.get('stop') or 'unknown stop'} "
                                f"with its stop rule at {stop.get('ratio', math.nan):.2f} of the bound "
                                f"({stop.get('source', 'not judged')}), so the model is not known to hold between its "
                                f"runs")
            functional = track.get("functional") or {}
            if functional.get("all"):
                problems.append(f"{track['label']}: the settled victim's own glitch crosses 50 % from the lowest "
                                f"coupling, {functional['coupling'] * 1e15:.4g} fF ({functional['peak'] * 1e3:.1f} mV),"
                                f" so the table holds no delta delay")
            judged = [(row, source) for row in rows for source in ("model", "table")]
            judged += [(row, "table") for row in track.get("nodes", []) if row["kind"] == kind]
            for row in [row for row, source in judged if source == "table" and row.get("side_miss")]:
                problems.append(f"{track['label']} {kind}: the table reads the {row['side']} side of the cliff at "
                                f"{row['coupling'] * 1e15:.4g} fF and {row['second'] * 1e12:.1f} ps, where its "
                                f"{'judged node' if row['place'] == 'node' else 'held-out'} run shows the "
                                f"{row['run_side']} side")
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


def known(stop, ratio):
    """Whether sampling left a track's model known to hold between its own runs: it met its stop rule, or it ended at
    a count limit with its stop rule's worst error (ratio, over the bound) within the bound."""
    return stop == STOP_RULE or (ratio is not None and math.isfinite(ratio) and ratio <= 1.0)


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


def crossing_check(study, track):
    """Runs of a track with a cliff by their own side and their count of 50 % crossings, the recorded check of the
    side label: a run after the cliff that crossed more than once is counted apart."""
    runs = track.scanned + track.training + track.unseen + track.nodes
    counts = {}
    for side, (_, _, value) in zip(study.run_sides(track, runs), runs):
        if side:
            key = f"{side} {'once' if value['crossings'] <= 1 else 'more than once'}"
            counts[key] = counts.get(key, 0) + 1
    return counts


def table_entry(study, track, kind, tables):
    table = tables.get((track.stream, kind))
    if table is None:
        return {"key": study.key(track, kind), "converged": False, "points": 0}
    points = len(table.first) * (len(table.second) + len(table.after_second))
    return {"key": study.key(track, kind), "converged": table.converged, "points": points}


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
            "window": [track.lower[1], track.upper[1]] if track.kind == "delta" else None,
            "window_open": track.window_open, "window_runs": track.window_runs, "scan_runs": track.scan_runs,
            "cliffs": track.cliffs, "nose": track.nose, "functional": track.functional,
            "cliff_problems": list(track.cliff_problems), "cliff_note": track.cliff_note,
            "crossing_check": crossing_check(study, track) if track.kind == "delta" else {},
            "held_out": len(track.held_out),
            "tables": {kind: table_entry(study, track, kind, tables) for kind in kinds},
            "failed": [{"coupling": c, "second": s, "kind": kind, "log": log} for c, s, kind, log in track.failed],
            "unseen": [row for row in errors if row["stream"] == track.stream],
            "nodes": study.node_rows(track, tables), "node_runs": track.node_runs,
            "node_refined": track.node_refined, "node_returned": track.node_returned,
        })
    grid = sum(len(table.first) * (len(table.second) + len(table.after_second))
               for (stream, kind), table in tables.items() if kind != "glitch_width")
    return {
        "kit": study.kit.name, "corner": study.corner_name, "cell": study.cell,
        "limits": {key: getattr(study.limits, key) for key in study.limits.__dataclass_fields__},
        "rounds": study.rounds, "cpu_seconds": study.cpu_seconds, "wall_seconds": time.time() - started,
        "cores": os.cpu_count(), "jobs": study.jobs,
        "runs": sum(track.runs + track.window_runs + track.scan_runs for track in study.tracks) + study.anchor_runs
        + study.pin_runs + study.functional_runs,
        "anchor_runs": study.anchor_runs, "pin_runs": study.pin_runs, "functional_runs": study.functional_runs,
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
# columns that hold one value per table
TABLE_NUMBERS = ("window_early", "window_late", "nose_coupling", "nose_skew", "functional_glitch")


def read_tables(path):
    """Tables of one CSV file: key -> (key row, axis 1, axis 2, values), each a full grid, a cliff's two sides as two
    tables whose key ends in their branch, each on its own skew axis; the key row of a side also holds the cliff's
    bracket of every coupling row ("lows" and "highs"), the window ("window"), the nose ("nose", None where the table
    has none) and the functional-glitch coupling ("functional", None where it has none), and that of a delta-delay
    table the quiet delay of every coupling row ("quiet_delays")."""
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
                     float(row["cliff_low"] or "nan"), float(row["cliff_high"] or "nan"),
                     float(row["quiet_delay"] or "nan"))
            extra = tuple(float(row[name]) if row[name] else None for name in TABLE_NUMBERS)
        except ValueError:
            raise CrosstalkError(f"{path}:{number_}: garbled number") from None
        if row["branch"] and not (entry[3] <= entry[4]):
            raise CrosstalkError(f"{path}:{number_}: garbled cliff bracket")
        if row["branch"] and None in extra[:2]:
            raise CrosstalkError(f"{path}:{number_}: a side of a cliff without its window")
        group = groups.setdefault(key, (row, extra, []))
        if group[1] != extra:
            raise CrosstalkError(f"{path}:{number_}: window, nose or functional glitch differ within one table")
        group[2].append(entry)
    tables = {}
    for key, (row, extra, entries) in groups.items():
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
        early, late, nose_coupling, nose_skew, functional = extra
        tables[key] = (dict(row, lows=lows, highs=highs, quiet_delays=delays,
                            window=None if early is None else (early, late),
                            nose=None if nose_coupling is None else (nose_coupling, nose_skew),
                            functional=functional), np.array(first), np.array(second), values)
    for key in tables:
        if key[-1] and key[:-1] + ({"before": "after", "after": "before"}[key[-1]],) not in tables:
            raise CrosstalkError(f"{path}: the {key[-1]} side of a cliff has no other side")
    return tables


def written(tables, key):
    """A Written table from read_tables, by the key without its branch."""
    if key + ("",) in tables:
        row, first, second, values = tables[key + ("",)]
        return Written(tuple(first), tuple(second), values, True, window=row["window"],
                       functional=row["functional"])
    row, first, second, values = tables[key + ("before",)]
    other, other_first, other_second, after = tables[key + ("after",)]
    if not np.array_equal(first, other_first):
        raise CrosstalkError("the two sides of a cliff differ in their coupling rows")
    if not (np.allclose(row["lows"], other["lows"], rtol=0, atol=1e-18)
            and np.allclose(row["highs"], other["highs"], rtol=0, atol=1e-18)):
        raise CrosstalkError("the two sides of a cliff differ in its bracket")
    return Written(tuple(first), tuple(second), values, True, after, tuple(other_second), tuple(row["lows"]),
                   tuple(row["highs"]), row["window"], row["nose"], row["functional"])


def point_row(row, coupling, second, place):
    delta = row["kind"] == "delta_delay"
    return {"cell": row["cell"], "kind": row["kind"], "related_pin": row["related_pin"], "output": row["output"],
            "sense": row["sense"], "side": row["side"], "input_edge": row["input_edge"], "direction": row["direction"],
            "victim_transition": row["victim_transition"],
            "aggressor_transition": row["aggressor_transition"] if delta else number(second),
            "net": row["net"], "coupling_capacitance": number(coupling), "skew": number(second) if delta else "",
            "place": place}


def committed_points(path):
    """The rows of a committed point list as they stand; a missing list holds none."""
    path = Path(path)
    if not path.is_file():
        return []
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if rows and set(rows[0]) != set(POINT_COLUMNS):
        raise CrosstalkError(f"{path}: columns differ from the point list's")
    return rows


def review_points(path):
    """The rows of a committed point list placed at the review's nodes and beside them, as they stand."""
    return [row for row in committed_points(path) if row["place"].startswith("review")]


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
