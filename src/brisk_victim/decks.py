import math
import re
import string
from dataclasses import dataclass
from pathlib import Path

from .kit import ROOT
from .stage import LEVELS, MIDDLE
from .waveform import MeasureError, check_edge, check_times, level_times, level_voltage, parse_measures, pwl, rail_times

DECKS = ROOT / "decks"

# the cell's own output capacitance is unknown before simulation; a small fixed allowance keeps
# the time scale sane at tiny loads
CELL_OUTPUT_CAPACITANCE = 2e-15
SETTLE_CONSTANTS = 6
# the input's breakpoints sit at multiples of a twentieth of its swing. With 50 steps a swing they fell on half
# steps and ngspice stopped some points with "timestep too small" (a21oi_1 B1 at 0.2823 ns); with 53 none of the
# ramp's breakpoints is a half step
STEPS_PER_EDGE = 53
MAX_STEPS = 5000
LEAD_FRACTION = 0.05
SETTLE_TOLERANCE = 0.02
MAX_DOUBLINGS = 3

PIN_HOLD_SWINGS = 10
PIN_SETTLE_FRACTION = 0.01

LEVEL_NAMES = tuple(f"level_{round(level * 100):02d}" for level in LEVELS)
STAGE_NAMES = LEVEL_NAMES + ("settle",)
PIN_NAMES = ("charge_rise", "charge_fall", "current_rise", "current_fall")
MARK = "bv-point"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    kind: str
    text: str
    params: tuple[tuple[str, str], ...]
    step: float
    stop: float
    names: tuple[str, ...]
    origin: float
    vdd: float
    final: float
    hold: float = 0.0
    stretch: int = 0
    # control-block lines run after each transient, for measures whose level comes from another measure
    after: tuple[str, ...] = ()

    @property
    def structure(self):
        """The deck without its parameter values and analysis line; decks that share it can be batched."""
        own = f".param {params_text(self.params)}"
        lines = [line for line in self.text.splitlines() if line != own and not line.startswith(".tran ")]
        return "\n".join(lines + list(self.after))

    @property
    def keyed(self):
        """Everything of the deck that decides its output, for the cache key."""
        return "\n".join((self.text,) + self.after)


def number(value):
    return format(float(value), ".9g")


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"{path}: deck template not found")
    return string.Template(path.read_text())


def subckt_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: prepared cell file not found")
    lines = path.read_text().splitlines()
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        tokens = words[2:]
        for follow in lines[line_number:]:
            if not follow.startswith("+"):
                break
            tokens += follow[1:].split()
        ports = [token for token in tokens if "=" not in token]
        if not ports:
            raise DeckError(f"{path}:{line_number}: subckt {cell} has no ports")
        return tuple(ports)
    raise DeckError(f"{path}: no .subckt {cell}")


def port_nodes(kit, corner, ports, driven, side, path):
    """Instance nodes in port order and the source lines for supplies and side inputs."""
    side = dict(side)
    for pin, value in side.items():
        if pin not in ports:
            raise DeckError(f"{path}: side pin {pin} is not a port of the cell")
        if value not in (0, 1):
            raise DeckError(f"{path}: side pin {pin} has state {value!r}, not 0 or 1")
    for pin in driven:
        if pin not in ports:
            raise DeckError(f"{path}: pin {pin} is not a port of the cell")
        if pin in side:
            raise DeckError(f"{path}: pin {pin} is also a side input")
    sources = []
    for port in ports:
        if port in kit.supplies:
            sources.append(f"v_{port} {port} 0 {number(kit.supply_voltage(port, corner))}")
        elif port in side:
            sources.append(f"v_{port} {port} 0 {number(corner.vdd * side[port])}")
    return " ".join(ports), "\n".join(sources)


def ramp_text(pairs, prefix="tin"):
    """PWL text with the times as parameters tin0, tin1, ... after the opening pair at time zero."""
    params = []
    words = [f"0 {number(pairs[0][1])}"]
    for index, (time, voltage) in enumerate(pairs[1:]):
        params.append((f"{prefix}{index}", number(time)))
        words.append(f"{{{prefix}{index}}} {number(voltage)}")
    return " ".join(words), params


def params_text(params):
    return " ".join(f"{name}={value}" for name, value in params)


def stage_deck(kit, corner_name, point, cell_file, stretch=0):
    corner = kit.corner(corner_name)
    if point.kit != kit.name or point.corner != corner_name:
        raise DeckError(f"point for {point.kit}/{point.corner} rendered for {kit.name}/{corner_name}")
    if not (math.isfinite(point.resistance) and point.resistance > 0.0):
        raise DeckError(f"{point.arc.label()}: resistance {point.resistance} is not positive")
    if not (math.isfinite(point.load) and point.load >= 0.0):
        raise DeckError(f"{point.arc.label()}: load {point.load} is negative or not finite")
    if not 0 <= stretch <= MAX_DOUBLINGS:
        raise DeckError(f"stretch {stretch} is outside 0 to {MAX_DOUBLINGS}")
    check_edge(point.input_edge)
    arc = point.arc
    if arc.related_pin == arc.output:
        raise DeckError(f"{arc.label()}: related pin is the output")
    vdd = corner.vdd
    ports = subckt_ports(cell_file, arc.cell)
    nodes, sources = port_nodes(kit, corner, ports, (arc.related_pin, arc.output), arc.side, cell_file)

    # time scale from the circuit
    input_times = check_times(point.input_times, "input")
    first, last = rail_times(input_times)
    swing = last - first
    start = LEAD_FRACTION * swing + input_times[0] - first
    ramp = pwl(input_times, point.input_edge, vdd, start)
    constant = point.resistance * (point.load + CELL_OUTPUT_CAPACITANCE)
    stop = (ramp[-1][0] + SETTLE_CONSTANTS * constant) * 2 ** stretch
    step = max(min(swing, constant) / STEPS_PER_EDGE, stop / MAX_STEPS)

    # ngspice can fail a find at exactly the stop time as out of interval, so settle is read one step early
    settle_time = stop - step
    ramp_words, params = ramp_text(ramp)
    params += [("load", number(point.load)), ("settle_time", number(settle_time))]
    output_edge = point.output_edge
    values = {f"v{round(level * 100):02d}": number(level_voltage(level, output_edge, vdd)) for level in LEVELS}
    text = template("stage.sp").substitute(
        cell=arc.cell, arc=arc.label(), input_edge=point.input_edge, models="\n".join(kit.model_lines(corner_name)),
        cell_file=Path(cell_file), params=params_text(params), temp=number(corner.temp), sources=sources,
        related=arc.related_pin, ramp=ramp_words, ports=nodes, output=arc.output, step=number(step),
        stop=number(stop), output_edge=output_edge, **values)
    return Deck("stage", text, tuple(params), float(number(step)), float(number(stop)), STAGE_NAMES,
                float(number(start)), vdd, level_voltage(1.0, output_edge, vdd), stretch=stretch)


def pin_deck(kit, corner_name, cell, pin, side, input_times, cell_file, stretch=0):
    corner = kit.corner(corner_name)
    if not 0 <= stretch <= MAX_DOUBLINGS:
        raise DeckError(f"stretch {stretch} is outside 0 to {MAX_DOUBLINGS}")
    vdd = corner.vdd
    ports = subckt_ports(cell_file, cell)
    nodes, sources = port_nodes(kit, corner, ports, (pin,), side, cell_file)

    # rise, hold, fall, hold
    input_times = check_times(input_times, "input")
    first, last = rail_times(input_times)
    swing = last - first
    hold = PIN_HOLD_SWINGS * swing * 2 ** stretch
    lead = LEAD_FRACTION * swing
    rise = pwl(input_times, "rise", vdd, lead + input_times[0] - first)
    middle = rise[-1][0] + hold
    fall = pwl(input_times, "fall", vdd, middle + input_times[0] - first)
    stop = fall[-1][0] + hold
    step = max(swing / STEPS_PER_EDGE, stop / MAX_STEPS)
    settle_time = stop - step
    ramp_words, params = ramp_text(rise + fall[1:])
    params += [("middle", number(middle)), ("settle_time", number(settle_time))]
    label = " ".join(f"{name}={value}" for name, value in side) or "-"
    text = template("pincap.sp").substitute(
        cell=cell, pin=pin, side=label, models="\n".join(kit.model_lines(corner_name)), cell_file=Path(cell_file),
        params=params_text(params), temp=number(corner.temp), sources=sources, ramp=ramp_words, ports=nodes,
        step=number(step), stop=number(stop))
    return Deck("pincap", text, tuple(params), float(number(step)), float(number(stop)), PIN_NAMES,
                float(number(lead)), vdd, 0.0, hold=hold, stretch=stretch)


def read_stage(deck, text):
    """Output level times from the 5 % point of the input; MeasureError when missing or unsettled."""
    values = parse_measures(text, deck.names)
    if abs(values["settle"] - deck.final) > SETTLE_TOLERANCE * deck.vdd:
        raise MeasureError(f"output at {values['settle']:.4g} V, not within {SETTLE_TOLERANCE:.0%} of "
                           f"{deck.final:.4g} V at {deck.stop:.4g} s")
    return level_times(values, LEVEL_NAMES, deck.origin)


def read_pin(deck, text):
    """(rise, fall) capacitance as charge over swing; MeasureError when missing or unsettled."""
    values = parse_measures(text, deck.names)
    capacitance = []
    for edge in ("rise", "fall"):
        charge = values[f"charge_{edge}"]
        residue = abs(values[f"current_{edge}"]) * deck.hold
        if charge == 0.0 or residue > PIN_SETTLE_FRACTION * abs(charge):
            raise MeasureError(f"pin current {values[f'current_{edge}']:.4g} A after the {edge} would move "
                               f"{residue:.4g} C over a hold, against {charge:.4g} C charge")
        capacitance.append(abs(charge) / deck.vdd)
    return tuple(capacitance)


def batch_text(decks):
    """One deck that runs every point in turn with alterparam and reset, marking each point's output."""
    if not decks:
        raise DeckError("empty batch")
    structure = decks[0].structure
    for deck in decks[1:]:
        if deck.structure != structure:
            raise DeckError("decks in a batch differ in more than parameter values and analysis")
    lines = [line for line in decks[0].text.splitlines() if not line.startswith(".tran ")]
    if lines[-1].lower() != ".end":
        raise DeckError("deck does not close with .end")
    lines.pop()
    lines.append(".control")
    for index, deck in enumerate(decks):
        if index:
            lines += [f"alterparam {name}={value}" for name, value in deck.params]
            lines.append("reset")
        lines += [f"echo {MARK} {index} begin", f"tran {number(deck.step)} {number(deck.stop)} 0 {number(deck.step)}",
                  *deck.after, f"echo {MARK} {index} end"]
    # batch mode runs the netlist's own analysis after the control block unless told to quit
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_points(stdout):
    """Output text of every point whose run finished, by index."""
    sections = {}
    current = None
    pattern = re.compile(rf"^{MARK} (\d+) (begin|end)\s*$")
    for line in stdout.splitlines():
        match = pattern.match(line)
        if match:
            index, state = int(match.group(1)), match.group(2)
            if state == "begin":
                current = (index, [])
            elif current is not None and current[0] == index:
                sections[index] = "\n".join(current[1])
                current = None
            continue
        if current is not None:
            current[1].append(line)
    return sections


# coupled stage and glitch

COUPLED_NAMES = ("coupled_last", "coupled_first", "quiet_05", "quiet_50", "quiet_95", "coupled_settle",
                 "quiet_settle", "coupled_crossings")
GLITCH_NAMES = ("quiet", "settle", "extreme", "width_start", "width_end")
QUIET_TOLERANCE = 0.1


def net_lines(prefix, net, aggressor):
    """Node capacitors, line resistors and coupling capacitors of one copy of a net; nodes are PREFIX0 to PREFIXN-1."""
    lines = []
    for node, (capacitance, share) in enumerate(zip(net.capacitances, net.split())):
        lines.append(f"c_{prefix}{node} {prefix}{node} 0 {number(capacitance)}")
        lines.append(f"cc_{prefix}{node} {prefix}{node} {aggressor} {{coupling*{number(share)}}}")
        if node:
            lines.append(f"r_{prefix}{node} {prefix}{node - 1} {prefix}{node} {number(net.resistances[node - 1])}")
    return lines


def receiver_lines(prefix, net, cell, ports, cell_inputs, receiver_pin, supplies):
    """A copy of the cell on every node past the driver's, on receiver_pin, its other inputs at ground."""
    if receiver_pin not in cell_inputs:
        raise DeckError(f"{cell}: receiver pin {receiver_pin} is not an input")
    lines = []
    for node in range(1, net.nodes):
        nodes = []
        for port in ports:
            if port == receiver_pin:
                nodes.append(f"{prefix}{node}")
            elif port in cell_inputs:
                nodes.append("0")
            elif port in supplies:
                nodes.append(port)
            else:
                nodes.append(f"{prefix}r{node}_{port}")
        lines.append(f"x{prefix}r{node} {' '.join(nodes)} {cell}")
    return lines


def victim_nodes(ports, output, node, shared):
    """Ports of one victim copy: the measured output on node, inputs and supplies shared, every other output open
    on a node of its own, because the coupled and quiet copies of a cell of two outputs must not be joined."""
    return " ".join(node if port == output else port if port in shared else f"{node}_{port}" for port in ports)


def ramp_span(times):
    first, last = rail_times(check_times(times, "ramp"))
    return first, last


def coupled_corner(kit, corner_name, point, label, stretch, zero_coupling):
    """The corner of a coupled or glitch point, after checking the point's kit, coupling, resistance and stretch."""
    if point.kit != kit.name or point.corner != corner_name:
        raise DeckError(f"point for {point.kit}/{point.corner} rendered for {kit.name}/{corner_name}")
    least = "negative" if zero_coupling else "not positive"
    if not (math.isfinite(point.coupling) and (point.coupling > 0.0 or (zero_coupling and point.coupling == 0.0))):
        raise DeckError(f"{label}: coupling {point.coupling} is {least} or not finite")
    if not (math.isfinite(point.resistance) and point.resistance > 0.0):
        raise DeckError(f"{label}: resistance {point.resistance} is not positive")
    if not 0 <= stretch <= MAX_DOUBLINGS:
        raise DeckError(f"stretch {stretch} is outside 0 to {MAX_DOUBLINGS}")
    return kit.corner(corner_name)


def coupled_deck(kit, corner_name, point, cell_file, stretch=0):
    corner = coupled_corner(kit, corner_name, point, point.arc.label(), stretch, zero_coupling=True)
    arc = point.arc
    vdd = corner.vdd
    ports = subckt_ports(cell_file, arc.cell)
    _, sources = port_nodes(kit, corner, ports, (arc.related_pin, arc.output), arc.side, cell_file)

    # ramps placed so that neither leaves its rail before the lead
    input_first, input_last = ramp_span(point.input_times)
    aggressor_first, aggressor_last = ramp_span(point.aggressor_times)
    input_swing, aggressor_swing = input_last - input_first, aggressor_last - aggressor_first
    lead = LEAD_FRACTION * max(input_swing, aggressor_swing)
    input_middle = point.input_times[MIDDLE]
    aggressor_middle = point.aggressor_times[MIDDLE]
    start = lead - input_first
    aggressor_start = start + input_middle + point.skew - aggressor_middle
    if aggressor_start + aggressor_first < lead:
        shift = lead - (aggressor_start + aggressor_first)
        start += shift
        aggressor_start += shift
    ramp = pwl(point.input_times, point.input_edge, vdd, start)
    aggressor = pwl(point.aggressor_times, point.aggressor_edge, vdd, aggressor_start)

    # time scale from the circuit as rendered, coupling and receivers included
    coupling = point.coupling
    capacitance = sum(point.net.loaded(point.receiver_capacitance)) + coupling + CELL_OUTPUT_CAPACITANCE
    constant = (point.resistance + sum(point.net.resistances)) * capacitance
    stop = (max(ramp[-1][0], aggressor[-1][0]) + SETTLE_CONSTANTS * constant) * 2 ** stretch
    fine = min(input_swing, aggressor_swing, constant) / STEPS_PER_EDGE

    # a circuit whose settling would take more than MAX_STEPS steps of its ramps' size (ramps under about a sixteenth
    # of its constant) is stepped on that constant, because its output moves on it and ngspice still lands on every
    # breakpoint of the ramps. At the ramps' step, a coupling 1000 times too large took every run to the step cap
    if SETTLE_CONSTANTS * constant > MAX_STEPS * fine:
        fine = constant / STEPS_PER_EDGE
    step = max(fine, stop / MAX_STEPS)

    # the square resistance is a coarse upper guess, so where the anchors have measured the quiet victim's edge the
    # stop is taken from it: a first-order edge spans ln(19) time constants from 5 to 95 %. On fa_1, whose decks
    # hold eight copies of the cell, most of the steps fell after both victims had settled
    if point.quiet_edge is not None:
        early, late = point.quiet_edge
        if not (math.isfinite(early) and math.isfinite(late) and 0.0 <= early < late):
            raise DeckError(f"{arc.label()}: quiet edge from {early} to {late} s is not an edge")
        measured = (late - early) / math.log(19.0)
        latest = max(ramp[-1][0], aggressor[-1][0], start + late)
        stop = min(stop, (latest + SETTLE_CONSTANTS * measured) * 2 ** stretch)
    settle_time = stop - step

    ramp_words, params = ramp_text(ramp)
    aggressor_words, aggressor_params = ramp_text(aggressor, "tag")
    params += aggressor_params + [("coupling", number(coupling)), ("settle_time", number(settle_time))]
    supplies = set(kit.supplies)
    lines = {}
    for prefix, node_aggressor in (("c", "aggressor"), ("q", "quiet")):
        lines[prefix] = "\n".join(net_lines(prefix, point.net, node_aggressor) + receiver_lines(
            prefix, point.net, arc.cell, ports, point.cell_inputs, point.receiver_pin, supplies))
    shared = set(point.cell_inputs) | set(kit.supplies)
    output_edge = point.output_edge
    values = {f"v{round(level * 100):02d}": number(level_voltage(level, output_edge, vdd)) for level in (0.05, 0.5, 0.95)}
    text = template("coupled.sp").substitute(
        cell=arc.cell, arc=arc.label(), input_edge=point.input_edge, aggressor_edge=point.aggressor_edge,
        models="\n".join(kit.model_lines(corner_name)), cell_file=Path(cell_file), params=params_text(params),
        temp=number(corner.temp), sources=sources, related=arc.related_pin, ramp=ramp_words,
        aggressor=aggressor_words, quiet_level=number(aggressor[0][1]),
        coupled_ports=victim_nodes(ports, arc.output, "c0", shared), coupled_net=lines["c"],
        quiet_ports=victim_nodes(ports, arc.output, "q0", shared), quiet_net=lines["q"],
        coupled_node=f"c{point.net.far}", quiet_node=f"q{point.net.far}", output_edge=output_edge,
        step=number(step), stop=number(stop), **values)

    # every crossing of half the swing at the coupled receiver pin, in either direction; a victim pushed back
    # across 50 % crosses three times or more
    node = f"v(c{point.net.far})"
    after = (f"let bv_above = {node} gt {values['v50']}",
             "let bv_count = length(bv_above)",
             "let coupled_crossings = mean(abs(bv_above[1,bv_count-1] - bv_above[0,bv_count-2])) * (bv_count - 1)",
             'echo "coupled_crossings = $&coupled_crossings"')
    return Deck("coupled", text, tuple(params), float(number(step)), float(number(stop)), COUPLED_NAMES,
                float(number(start)), vdd, level_voltage(1.0, output_edge, vdd), stretch=stretch, after=after)


def read_coupled(deck, text):
    """Delta delay and the quiet victim's 5, 50 and 95 % times, from the victim input's 5 % point."""
    values = parse_measures(text, deck.names)
    for name in ("coupled_settle", "quiet_settle"):
        if abs(values[name] - deck.final) > SETTLE_TOLERANCE * deck.vdd:
            raise MeasureError(f"{name.split('_')[0]} victim at {values[name]:.4g} V, not within "
                               f"{SETTLE_TOLERANCE:.0%} of {deck.final:.4g} V at {deck.stop:.4g} s")
    times = {name: values[name] - deck.origin for name in COUPLED_NAMES[:5]}
    if not times["quiet_05"] < times["quiet_50"] < times["quiet_95"]:
        raise MeasureError("quiet victim's 5, 50 and 95 % points are out of order")
    return {"delta": times["coupled_last"] - times["quiet_50"],
            "second_crossing": times["coupled_last"] - times["coupled_first"],
            "crossings": int(round(values["coupled_crossings"])),
            "quiet": (times["quiet_05"], times["quiet_50"], times["quiet_95"])}


def glitch_deck(kit, corner_name, point, cell_file, stretch=0):
    # a glitch needs some coupling, where the uncoupled anchor of a coupled deck has none
    corner = coupled_corner(kit, corner_name, point, point.cell, stretch, zero_coupling=False)
    vdd = corner.vdd
    ports = subckt_ports(cell_file, point.cell)
    _, sources = port_nodes(kit, corner, ports, (point.output,), point.state, cell_file)

    first, last = ramp_span(point.aggressor_times)
    swing = last - first
    lead = LEAD_FRACTION * swing
    start = lead - first
    edge = point.quiet.aggressor_edge
    aggressor = pwl(point.aggressor_times, edge, vdd, start)
    capacitance = sum(point.net.loaded(point.receiver_capacitance)) + point.coupling + CELL_OUTPUT_CAPACITANCE
    constant = (point.resistance + sum(point.net.resistances)) * capacitance
    stop = (aggressor[-1][0] + SETTLE_CONSTANTS * constant) * 2 ** stretch
    step = max(min(swing, constant) / STEPS_PER_EDGE, stop / MAX_STEPS)
    settle_time = stop - step

    aggressor_words, params = ramp_text(aggressor, "tag")
    params += [("coupling", number(point.coupling)), ("quiet_time", number(lead / 2)),
               ("settle_time", number(settle_time))]
    net = "\n".join(net_lines("n", point.net, "aggressor") + receiver_lines(
        "n", point.net, point.cell, ports, point.cell_inputs, point.receiver_pin, set(kit.supplies)))
    node = f"n{point.net.far}"
    state = " ".join(f"{pin}={value}" for pin, value in point.state)
    text = template("glitch.sp").substitute(
        cell=point.cell, output=point.output, state=state, aggressor_edge=edge,
        models="\n".join(kit.model_lines(corner_name)), cell_file=Path(cell_file), params=params_text(params),
        temp=number(corner.temp), sources=sources, aggressor=aggressor_words,
        ports=victim_nodes(ports, point.output, "n0", set(point.cell_inputs) | set(kit.supplies)), net=net,
        node=node, step=number(step), stop=number(stop))

    # half of the peak depends on the peak, so the width is measured in the control block
    positive = edge == "rise"
    after = (f"meas tran extreme {'max' if positive else 'min'} v({node})",
             f"let half = (extreme + v({node})[0]) / 2",
             f"meas tran width_start when v({node})=$&half {'rise' if positive else 'fall'}=1",
             f"meas tran width_end when v({node})=$&half {'fall' if positive else 'rise'}=last")
    return Deck("glitch", text, tuple(params), float(number(step)), float(number(stop)), GLITCH_NAMES,
                float(number(start)), vdd, vdd * point.quiet.level, stretch=stretch, after=after)


def read_glitch(deck, text):
    """Signed peak (V) and width beyond half the peak (s); the quiet level is checked against the expected rail."""
    values = parse_measures(text, deck.names)
    if abs(values["quiet"] - deck.final) > QUIET_TOLERANCE * deck.vdd:
        raise MeasureError(f"victim quiet at {values['quiet']:.4g} V, not within {QUIET_TOLERANCE:.0%} of the "
                           f"expected {deck.final:.4g} V")
    if abs(values["settle"] - values["quiet"]) > SETTLE_TOLERANCE * deck.vdd:
        raise MeasureError(f"victim at {values['settle']:.4g} V at {deck.stop:.4g} s, not back within "
                           f"{SETTLE_TOLERANCE:.0%} of its quiet {values['quiet']:.4g} V")
    width = values["width_end"] - values["width_start"]
    if not width > 0.0:
        raise MeasureError(f"glitch width {width:.4g} s is not positive")
    return {"peak": values["extreme"] - values["quiet"], "width": width}
