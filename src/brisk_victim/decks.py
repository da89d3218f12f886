import math
import re
import string
from dataclasses import dataclass
from pathlib import Path

from .kit import ROOT
from .stage import LEVELS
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

    @property
    def structure(self):
        """The deck without its parameter values and analysis line; decks that share it can be batched."""
        own = f".param {params_text(self.params)}"
        return "\n".join(line for line in self.text.splitlines() if line != own and not line.startswith(".tran "))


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


def ramp_text(pairs):
    """PWL text with the times as parameters tin0, tin1, ... after the opening pair at time zero."""
    params = []
    words = [f"0 {number(pairs[0][1])}"]
    for index, (time, voltage) in enumerate(pairs[1:]):
        params.append((f"tin{index}", number(time)))
        words.append(f"{{tin{index}}} {number(voltage)}")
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
                  f"echo {MARK} {index} end"]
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
