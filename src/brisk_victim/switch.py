import itertools
import re
from dataclasses import dataclass

import numpy as np

from .netlist import Cell, Connectivity, connectivity, read_cell
from .stage import Arc

SUPPLY_LEVELS = {"vdd": 1, "0": 0}
EDGES = ("rise", "fall")
MAX_INPUTS = 12
MAX_PATHS = 4096


class SwitchError(Exception):
    pass


class ExpressionError(ValueError):
    pass


@dataclass(frozen=True, eq=False)
class TruthTable:
    cell: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    rows: dict

    def value(self, output, state):
        state = full_state(self, state)
        return self.rows[tuple(state[pin] for pin in self.inputs)][output]


@dataclass(frozen=True)
class Quiet:
    output: str
    level: int
    aggressor_edge: str
    glitch: str


def view(kit, cell):
    if isinstance(cell, Connectivity):
        return cell
    if isinstance(cell, Cell):
        return connectivity(cell)
    return connectivity(read_cell(kit, cell))


def pins(net_view):
    channel = {net for item in net_view.transistors for net in (item.drain, item.source)}
    signals = [port for port in net_view.ports if port not in net_view.supplies]
    return tuple(port for port in signals if port not in channel), tuple(port for port in signals if port in channel)


def supply_drive(net_view):
    drive = {}
    for port, level in net_view.supplies.items():
        if level not in SUPPLY_LEVELS:
            raise SwitchError(f"{net_view.name}: supply {port} has level {level!r}, expected vdd or 0")
        drive[port] = SUPPLY_LEVELS[level]
    return drive


def conducts(transistor, values):
    gate = values.get(transistor.gate)
    return gate == (1 if transistor.polarity == "n" else 0)


def resolve(net_view, drive):
    """Logic value of every net: driven nets keep theirs, the rest follow on switches to a driven net."""
    values = {net: None for net in net_view.nets}
    values.update(drive)
    internal = [net for net in net_view.nets if net not in drive]
    for _ in range(len(net_view.nets) + 2):
        neighbours = {net: [] for net in net_view.nets}
        for item in net_view.transistors:
            if conducts(item, values):
                neighbours[item.drain].append(item.source)
                neighbours[item.source].append(item.drain)
        settled = dict(values)
        seen = set()
        for start in internal:
            if start in seen:
                continue
            group, reached, pending = [], set(), [start]
            seen.add(start)
            while pending:
                net = pending.pop()
                group.append(net)
                for other in neighbours[net]:
                    if other in drive:
                        reached.add(drive[other])
                    elif other not in seen:
                        seen.add(other)
                        pending.append(other)
            level = reached.pop() if len(reached) == 1 else None
            for net in group:
                settled[net] = level
        if settled == values:
            return values
        values = settled
    raise SwitchError(f"{net_view.name}: net values do not settle")


def full_state(table, state):
    state = dict(state)
    unknown = sorted(set(state) - set(table.inputs))
    missing = [pin for pin in table.inputs if pin not in state]
    if unknown or missing:
        raise SwitchError(f"{table.cell}: state {state} has unknown pins {unknown} and lacks pins {missing}")
    for pin, value in state.items():
        if value not in (0, 1):
            raise SwitchError(f"{table.cell}: pin {pin} has value {value!r}, expected 0 or 1")
    return state


def truth_table(kit, cell):
    net_view = view(kit, cell)
    inputs, outputs = pins(net_view)
    if not outputs:
        raise SwitchError(f"{net_view.name}: no output pin drives a transistor channel")
    if len(inputs) > MAX_INPUTS:
        raise SwitchError(f"{net_view.name}: {len(inputs)} inputs, at most {MAX_INPUTS} are enumerated")
    supplies = supply_drive(net_view)
    rows = {}
    for values in itertools.product((0, 1), repeat=len(inputs)):
        settled = resolve(net_view, {**supplies, **dict(zip(inputs, values))})
        rows[values] = {output: settled[output] for output in outputs}
    return TruthTable(net_view.name, inputs, outputs, rows)


def prime_implicants(minterms, count):
    terms = {tuple(format(term, f"0{count}b")) for term in minterms}
    primes = set()
    while terms:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(terms), 2):
            differ = [i for i in range(count) if first[i] != second[i]]
            if len(differ) == 1 and "-" not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = "-"
                merged.add(tuple(term))
                used.update((first, second))
        primes |= terms - used
        terms = merged
    return primes


def covers(term, minterm, count):
    bits = format(minterm, f"0{count}b")
    return all(want in ("-", bit) for want, bit in zip(term, bits))


def minimal_cover(minterms, count):
    primes = sorted(prime_implicants(minterms, count))
    covered = {term: {item for item in minterms if covers(term, item, count)} for term in primes}
    chosen = []
    for item in sorted(minterms):
        holders = [term for term in primes if item in covered[term]]
        if len(holders) == 1 and holders[0] not in chosen:
            chosen.append(holders[0])
    remaining = set(minterms) - set().union(*(covered[term] for term in chosen))
    while remaining:
        best = max(primes, key=lambda term: (len(covered[term] & remaining), term.count("-")))
        chosen.append(best)
        remaining -= covered[best]
    return sorted(chosen, key=lambda term: (-term.count("-"), term))


def function(kit, cell, output):
    table = truth_table(kit, cell)
    if output not in table.outputs:
        raise SwitchError(f"{table.cell}: {output} is not an output (outputs: {', '.join(table.outputs)})")
    count = len(table.inputs)
    minterms = []
    for index, (values, result) in enumerate(table.rows.items()):
        if result[output] is None:
            state = " ".join(f"{pin}={value}" for pin, value in zip(table.inputs, values))
            raise SwitchError(f"{table.cell}: output {output} is unknown at {state}")
        if result[output]:
            minterms.append(index)
    if not minterms:
        return "0"
    terms = []
    for term in minimal_cover(minterms, count):
        literals = [pin if bit == "1" else f"!{pin}" for pin, bit in zip(table.inputs, term) if bit != "-"]
        terms.append("&".join(literals))
    if terms == [""]:
        return "1"
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({term})" for term in terms)


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<constant>[01])|(?P<operator>[!'&*|+^()]))")


class Expression:
    """A Liberty boolean expression; inversion binds first, then XOR, AND and OR."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        stripped = text.rstrip()
        while position < len(stripped):
            match = TOKEN.match(stripped, position)
            if not match:
                raise ExpressionError(f"expression {text!r}: unexpected {stripped[position:].strip()[:1]!r} "
                                      f"at column {position + 1}")
            kind = match.lastgroup
            self.tokens.append((kind, match.group(kind), position))
            position = match.end()
        self.position = 0
        self.tree = self.disjunction()
        if self.position != len(self.tokens):
            raise ExpressionError(f"expression {text!r}: unexpected {self.tokens[self.position][1]!r} "
                                  f"at column {self.tokens[self.position][2] + 1}")
        self.names = tuple(sorted({value for kind, value, _ in self.tokens if kind == "name"}))

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None, len(self.text))

    def take(self, *values):
        kind, value, _ = self.peek()
        if kind == "operator" and value in values:
            self.position += 1
            return True
        return False

    def disjunction(self):
        terms = [self.conjunction()]
        while self.take("|", "+"):
            terms.append(self.conjunction())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def conjunction(self):
        terms = [self.exclusive()]
        while True:
            if self.take("&", "*"):
                terms.append(self.exclusive())
                continue
            kind, value, _ = self.peek()
            if kind in ("name", "constant") or value in ("!", "("):
                terms.append(self.exclusive())
                continue
            break
        return ("and", terms) if len(terms) > 1 else terms[0]

    def exclusive(self):
        terms = [self.inversion()]
        while self.take("^"):
            terms.append(self.inversion())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def inversion(self):
        if self.take("!"):
            return ("not", self.inversion())
        node = self.primary()
        while self.take("'"):
            node = ("not", node)
        return node

    def primary(self):
        kind, value, column = self.peek()
        if kind == "name":
            self.position += 1
            return ("name", value)
        if kind == "constant":
            self.position += 1
            return ("constant", int(value))
        if self.take("("):
            node = self.disjunction()
            if not self.take(")"):
                raise ExpressionError(f"expression {self.text!r}: missing ')' at column {self.peek()[2] + 1}")
            return node
        found = "end" if kind is None else repr(value)
        raise ExpressionError(f"expression {self.text!r}: expected a pin, constant or '(' but found {found} "
                              f"at column {column + 1}")

    def evaluate(self, values):
        def walk(node):
            kind, body = node
            if kind == "name":
                if body not in values:
                    raise ExpressionError(f"expression {self.text!r}: no value for pin {body}")
                return int(values[body])
            if kind == "constant":
                return body
            if kind == "not":
                return 1 - walk(body)
            results = [walk(item) for item in body]
            if kind == "and":
                return int(all(results))
            if kind == "or":
                return int(any(results))
            return sum(results) % 2
        return walk(self.tree)


def evaluate(text, values):
    return Expression(text).evaluate(values)


def closing_brace(text, start):
    depth = 1
    position = start
    while 0 <= position < len(text):
        character = text[position]
        if character == '"':
            position = text.find('"', position + 1)
        elif text.startswith("/*", position):
            position = text.find("*/", position)
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position
        if position >= 0:
            position += 1
    raise SwitchError("liberty: unbalanced braces or quotes")


def liberty_functions(text, cell):
    """Function strings of a cell's output pins in Liberty text."""
    match = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not match:
        raise SwitchError(f"liberty: cell {cell} not found")
    block = text[match.end():closing_brace(text, match.end())]
    functions = {}
    for pin in re.finditer(r'\bpin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', block):
        body = block[pin.end():closing_brace(block, pin.end())]
        found = re.search(r'\bfunction\s*:\s*"([^"]*)"', body)
        if found:
            functions[pin.group(1)] = found.group(1)
    return functions


def arcs(kit, cell):
    table = truth_table(kit, cell)
    found = []
    for output in table.outputs:
        for pin in table.inputs:
            others = [item for item in table.inputs if item != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                side = tuple(sorted(zip(others, values)))
                low = table.value(output, {**dict(side), pin: 0})
                high = table.value(output, {**dict(side), pin: 1})
                if low is None or high is None or low == high:
                    continue
                sense = "positive_unate" if high == 1 else "negative_unate"
                found.append(Arc(table.cell, pin, output, sense, side))
    return found


def edge_states(arc, input_edge):
    if input_edge not in EDGES:
        raise SwitchError(f"input edge {input_edge!r} is neither rise nor fall")
    start = 0 if input_edge == "rise" else 1
    side = dict(arc.side)
    return {**side, arc.related_pin: start}, {**side, arc.related_pin: 1 - start}


def input_logic(arc, input_edge):
    """(pin, level before the event, 1 where the pin switches) of every input of the arc, by pin name."""
    start, _ = edge_states(arc, input_edge)
    return tuple((pin, start[pin], int(pin == arc.related_pin)) for pin in sorted(start))


def output_levels(kit, cell, arc, input_edge):
    table = truth_table(kit, cell)
    if arc.output not in table.outputs or arc.related_pin not in table.inputs:
        raise SwitchError(f"{table.cell}: arc {arc.label()} does not belong to this cell")
    start, final = edge_states(arc, input_edge)
    before, after = table.value(arc.output, start), table.value(arc.output, final)
    if before is None or after is None or before == after:
        raise SwitchError(f"{table.cell}: arc {arc.label()} does not toggle {arc.output} ({before} to {after})")
    edge = "rise" if after == 1 else "fall"
    if edge != arc.output_edge(input_edge):
        raise SwitchError(f"{table.cell}: arc {arc.label()} gives an output {edge} for an input {input_edge}")
    return before, after


def quiet_level(kit, cell, output, state):
    table = truth_table(kit, cell)
    if output not in table.outputs:
        raise SwitchError(f"{table.cell}: {output} is not an output (outputs: {', '.join(table.outputs)})")
    level = table.value(output, state)
    if level is None:
        raise SwitchError(f"{table.cell}: output {output} is unknown under {dict(state)}")
    if level == 0:
        return Quiet(output, 0, "rise", "positive")
    return Quiet(output, 1, "fall", "negative")


def slowest(values_by_state):
    """Elementwise maximum over side states, and per entry the state that gave it (the first in sorted order on a tie)."""
    if not values_by_state:
        raise ValueError("no side states to choose from")
    states = sorted(values_by_state)
    arrays = [np.asarray(values_by_state[state], dtype=float) for state in states]
    for state, array in zip(states, arrays):
        if array.shape != arrays[0].shape:
            raise ValueError(f"state {state} has shape {array.shape}, state {states[0]} has {arrays[0].shape}")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"state {state} holds a value that is not finite")
    stack = np.stack(arrays)
    index = np.argmax(stack, axis=0)
    maximum = np.take_along_axis(stack, index[np.newaxis], axis=0)[0]
    chosen = np.empty(index.shape, dtype=object)
    for position, item in np.ndenumerate(index):
        chosen[position] = states[item]
    return maximum, chosen


def on_paths(net_view, values, drive, start, level):
    """Simple paths of on devices from a net to nets driven at level, parallel devices merged into one step."""
    steps = {}
    for item in net_view.transistors:
        if conducts(item, values) and item.drain != item.source:
            key = tuple(sorted((item.drain, item.source)))
            steps.setdefault(key, []).append(item)
    neighbours = {}
    for first, second in steps:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)

    paths = []
    pending = [(start, [start])]
    while pending:
        net, trail = pending.pop()
        for other in sorted(neighbours.get(net, [])):
            if other in trail:
                continue
            if other in drive:
                if drive[other] == level:
                    paths.append(trail + [other])
                    if len(paths) > MAX_PATHS:
                        raise SwitchError(f"{net_view.name}: more than {MAX_PATHS} on paths from {start}")
                continue
            pending.append((other, trail + [other]))
    if not paths:
        raise SwitchError(f"{net_view.name}: no on path from {start} to a net at {level}")
    return paths, steps


def path_steps(path):
    return [tuple(sorted(pair)) for pair in zip(path, path[1:])]


def reduce_network(net_view, paths, steps, drive, start, weight):
    """Conductance from start to the driven end of the on paths: parallel adds, series is harmonic."""
    used = {step for path in paths for step in path_steps(path)}
    nets = sorted({net for step in used for net in step if net not in drive} - {start})
    index = {net: position for position, net in enumerate([start] + nets)}
    matrix = np.zeros((len(index), len(index)))
    for first, second in used:
        conductance = sum(weight(item) for item in steps[(first, second)])
        for near, far in ((first, second), (second, first)):
            if near in index:
                matrix[index[near], index[near]] += conductance
                if far in index:
                    matrix[index[near], index[far]] -= conductance
    current = np.zeros(len(index))
    current[0] = 1.0
    return 1.0 / np.linalg.solve(matrix, current)[0]


def stage_outputs(net_view, drive, outputs):
    """For each gate net, the nets it can switch: stage outputs in the channel groups of its devices."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for item in net_view.transistors:
        if item.drain not in drive and item.source not in drive:
            parent[root(item.drain)] = root(item.source)
    gates = {item.gate for item in net_view.transistors}
    members = {}
    for net in net_view.nets:
        if net not in drive:
            members.setdefault(root(net), set()).add(net)
    following = {}
    for item in net_view.transistors:
        for end in (item.drain, item.source):
            if end not in drive:
                group = members[root(end)]
                following.setdefault(item.gate, set()).update(net for net in group if net in gates or net in outputs)
    return following


def inverting_stages(net_view, drive, outputs, pin, output, parity):
    following = stage_outputs(net_view, drive, outputs)
    seen = {(pin, 0)}
    frontier = [(pin, 0)]
    for count in range(1, 2 * len(net_view.nets) + 1):
        upcoming = []
        for net, odd in frontier:
            for other in sorted(following.get(net, ())):
                state = (other, 1 - odd)
                if state == (output, parity):
                    return count
                if state not in seen:
                    seen.add(state)
                    upcoming.append(state)
        frontier = upcoming
        if not frontier:
            break
    raise SwitchError(f"{net_view.name}: no chain of stages from {pin} to {output} with the arc's sense")


def geometry(net_view, item):
    if item.w is None or item.l is None:
        raise SwitchError(f"{net_view.name}: transistor {item.name} has no W or L")
    return item.w, item.l


def attached_diffusion(net_view, values, drive, output):
    """Width (fins on FinFET kits) of the diffusion joined to the output through on devices, driven nets excluded."""
    attached = {output}
    growing = True
    while growing:
        growing = False
        for item in net_view.transistors:
            if not conducts(item, values):
                continue
            for near, far in ((item.drain, item.source), (item.source, item.drain)):
                if near in attached and far not in attached and far not in drive:
                    attached.add(far)
                    growing = True
    width = 0.0
    for item in net_view.transistors:
        size = (item.nfin if item.nfin is not None else geometry(net_view, item)[0] / 1e-6) * item.nf * item.m
        width += size * ((item.drain in attached) + (item.source in attached))
    return width


def driver_features(kit, cell, arc, input_edge):
    net_view = view(kit, cell)
    inputs, outputs = pins(net_view)
    before, after = output_levels(kit, net_view, arc, input_edge)
    start_state, final_state = edge_states(arc, input_edge)
    supplies = supply_drive(net_view)
    start_drive = {**supplies, **start_state}
    final_drive = {**supplies, **final_state}
    start_values = resolve(net_view, start_drive)
    final_values = resolve(net_view, final_drive)

    # output stage network
    paths, steps = on_paths(net_view, final_values, final_drive, arc.output, after)

    def ratio(item):
        width, length = geometry(net_view, item)
        return width * item.nf * item.m / length

    conductance = reduce_network(net_view, paths, steps, final_drive, arc.output, ratio)

    # network that holds the output before the event; side states that share the final path differ here
    held_paths, held_steps = on_paths(net_view, start_values, start_drive, arc.output, before)
    holding = reduce_network(net_view, held_paths, held_steps, start_drive, arc.output, ratio)
    held_positions = [position for path in held_paths for position, step in enumerate(path_steps(path), 1)
                      for item in held_steps[step] if item.gate == arc.related_pin]
    holding_position = min(held_positions) if held_positions else 0

    # diffusion that the output still sees once the event is over, internal nodes of its stacks included
    attached_width = attached_diffusion(net_view, final_values, final_drive, arc.output)
    devices = [item for path in paths for step in path_steps(path) for item in steps[step]]
    finned = [item.nfin is not None for item in devices]
    if all(finned):
        fins = reduce_network(net_view, paths, steps, final_drive, arc.output,
                              lambda item: item.nfin * item.nf * item.m)
    elif not any(finned):
        fins = 0.0
    else:
        raise SwitchError(f"{net_view.name}: the on path from {arc.output} mixes finned and planar devices")
    depth = max(len(path) - 1 for path in paths)

    # switching device and its stack position
    # walk back from the output through the gates that changed, so a multi-stage cell finds the device on
    # the related pin in the first stage that drives the output's transition
    candidates = []
    level_nets = [arc.output]
    seen = {arc.output}
    while level_nets and not candidates:
        feeding = []
        for net in level_nets:
            stage_paths, stage_steps = on_paths(net_view, final_values, final_drive, net, final_values[net])
            for path in stage_paths:
                for position, step in enumerate(path_steps(path), 1):
                    for item in stage_steps[step]:
                        if item.gate == arc.related_pin:
                            candidates.append((position, item, net))
                        elif (item.gate not in final_drive and item.gate not in seen
                              and final_values[item.gate] is not None
                              and final_values[item.gate] != start_values[item.gate]):
                            seen.add(item.gate)
                            feeding.append(item.gate)
        level_nets = sorted(feeding)
    if not candidates:
        raise SwitchError(f"{net_view.name}: no device on {arc.related_pin} conducts a switching net on {arc.label()}")
    position = min(position for position, _, _ in candidates)
    length = max(geometry(net_view, item)[1] for _, item, _ in candidates)

    # first stage, the one whose gate is the related pin; in a cell of several stages the side state changes the
    # diffusion that its output net sees (mux2_2 A0 to X: the A1 branch hangs an n or a p stack on that net)
    first = min(net for place, _, net in candidates if place == position)
    first_paths, first_steps = on_paths(net_view, final_values, final_drive, first, final_values[first])
    first_conductance = reduce_network(net_view, first_paths, first_steps, final_drive, first, ratio)
    first_held_paths, first_held_steps = on_paths(net_view, start_values, start_drive, first, start_values[first])
    first_holding = reduce_network(net_view, first_held_paths, first_held_steps, start_drive, first, ratio)
    first_attached = attached_diffusion(net_view, final_values, final_drive, first)

    area = 0.0
    for item in net_view.transistors:
        if item.gate == arc.related_pin:
            width, gate_length = geometry(net_view, item)
            area += width * gate_length * item.nf * item.m
    parity = 0 if arc.sense == "positive_unate" else 1
    stages = inverting_stages(net_view, {**supplies, **dict.fromkeys(inputs, 0)}, outputs, arc.related_pin,
                              arc.output, parity)
    return {
        "conductance_ratio": float(conductance),
        "holding_ratio": float(holding),
        "holding_position": float(holding_position),
        "attached_width": float(attached_width),
        "fins": float(fins),
        "switch_length": float(length),
        "stack_depth": float(depth),
        "stack_position": float(position),
        "gate_area": float(area),
        "inverting_stages": float(stages),
        "first_conductance_ratio": float(first_conductance),
        "first_holding_ratio": float(first_holding),
        "first_attached_width": float(first_attached),
    }


def holding_features(kit, cell, output, state):
    """W/L of the on network that holds a quiet output at its level under a full input state, its depth, and the
    width of diffusion attached to the output."""
    net_view = view(kit, cell)
    level = truth_table(kit, net_view).value(output, state)
    if level is None:
        raise SwitchError(f"{net_view.name}: output {output} is unknown under {dict(state)}")
    drive = {**supply_drive(net_view), **dict(state)}
    values = resolve(net_view, drive)
    paths, steps = on_paths(net_view, values, drive, output, level)

    def ratio(item):
        width, length = geometry(net_view, item)
        return width * item.nf * item.m / length

    attached_width = attached_diffusion(net_view, values, drive, output)
    return {"holding_ratio": float(reduce_network(net_view, paths, steps, drive, output, ratio)),
            "holding_depth": float(max(len(path) - 1 for path in paths)),
            "attached_width": float(attached_width), "level": level}
