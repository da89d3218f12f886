import os
import re
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    number: int
    text: str
    comment: str = ""


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    lines: tuple[Line, ...]
    header: Line
    path: Path


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    polarity: str
    w: float | None
    l: float | None
    nf: float = 1.0
    nfin: float | None = None
    m: float = 1.0


@dataclass(frozen=True)
class Resistor:
    name: str
    nodes: tuple[str, str]
    value: float


@dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple[str, str]
    value: float


@dataclass(frozen=True, eq=False)
class Cell:
    name: str
    ports: tuple[str, ...]
    supplies: dict[str, str]
    transistors: tuple[Transistor, ...]
    resistors: tuple[Resistor, ...]
    capacitors: tuple[Capacitor, ...]
    subcircuits: tuple[str, ...]
    path: Path


@dataclass(frozen=True, eq=False)
class Connectivity:
    name: str
    ports: tuple[str, ...]
    supplies: dict[str, str]
    nets: tuple[str, ...]
    merged: dict[str, str]
    transistors: tuple[Transistor, ...]


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
GEOMETRY = ("w", "l")
_parsed = {}


def parse_number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def statements(path, text):
    """Logical lines: continuations joined, `*` lines dropped, `$` comments kept apart."""
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        body, dollar, rest = raw.partition("$")
        comment = (dollar + rest).strip()
        stripped = body.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"{path}:{number}: continuation line with no statement before it")
            current[1].append(stripped[1:].strip())
            if comment:
                current[2].append(comment)
            continue
        if current is not None:
            yield Line(current[0], " ".join(part for part in current[1] if part), " ".join(current[2]))
        current = [number, [stripped], [comment] if comment else []]
    if current is not None:
        yield Line(current[0], " ".join(part for part in current[1] if part), " ".join(current[2]))


def words_of(text):
    # parameters may be written with spaces around the equals sign
    return re.sub(r"\s*=\s*", "=", text).split()


def parse_subcircuits(path):
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text netlist ({error.reason})") from None
    found = {}
    lower = {}
    header = None
    ports = ()
    body = []
    for line in statements(path, text):
        words = words_of(line.text)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise NetlistError(f"{path}:{line.number}: .subckt inside subckt {words_of(header.text)[1]}")
            if len(words) < 2 or "=" in words[1]:
                raise NetlistError(f"{path}:{line.number}: .subckt without a name")
            names = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                names.append(word)
            if len({name.lower() for name in names}) != len(names):
                raise NetlistError(f"{path}:{line.number}: subckt {words[1]} repeats a port")
            header, ports, body = line, tuple(names), []
        elif keyword == ".ends":
            if header is None:
                raise NetlistError(f"{path}:{line.number}: .ends without .subckt")
            name = words_of(header.text)[1]
            if name.lower() in lower:
                earlier = found[lower[name.lower()]].header.number
                raise NetlistError(f"{path}:{header.number}: subckt {name} is already defined at line {earlier}")
            found[name] = Subcircuit(name, ports, tuple(body), header, path)
            lower[name.lower()] = name
            header = None
        elif header is not None:
            body.append(line)
        elif keyword != ".end":
            raise NetlistError(f"{path}:{line.number}: statement outside a subckt: {line.text}")
    if header is not None:
        raise NetlistError(f"{path}:{header.number}: subckt {words_of(header.text)[1]} has no .ends")
    return found


def read_subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: file not found")
    status = path.stat()
    key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
    if key not in _parsed:
        if len(_parsed) >= 8:
            _parsed.clear()
        _parsed[key] = parse_subcircuits(path)
    return dict(_parsed[key])


def find(subcircuits, name):
    if name in subcircuits:
        return subcircuits[name]
    for key, value in subcircuits.items():
        if key.lower() == name.lower():
            return value
    return None


def device_models(kit):
    models = {name.lower(): "n" for name in kit.nfet}
    models.update({name.lower(): "p" for name in kit.pfet})
    return models


def split_element(words):
    nodes = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    return nodes, params


def is_transistor(kit, words, models):
    initial = words[0][0].upper()
    if initial == "M" and kit.instance == "M":
        return True
    if initial == "X" and kit.instance == "X":
        nodes, _ = split_element(words)
        return bool(nodes) and nodes[-1].lower() in models
    return False


class Flattener:
    def __init__(self, kit, subcircuits):
        self.kit = kit
        self.subcircuits = subcircuits
        self.models = device_models(kit)
        self.transistors = []
        self.resistors = []
        self.capacitors = []
        self.used = []

    def expand(self, subcircuit, prefix, mapping, stack):
        if subcircuit.name not in self.used:
            self.used.append(subcircuit.name)
        scope = dict(mapping)

        def node(name):
            key = name.lower()
            if key == "0":
                return "0"
            if key not in scope:
                scope[key] = prefix + name
            return scope[key]

        for line in subcircuit.lines:
            where = f"{subcircuit.path}:{line.number}"
            words = words_of(line.text)
            name = words[0]
            initial = name[0].upper()
            nodes, params = split_element(words)
            if name.startswith("."):
                raise NetlistError(f"{where}: {name} inside subckt {subcircuit.name} is not supported")
            if is_transistor(self.kit, words, self.models):
                self.transistor(where, prefix + name, nodes, params, node)
            elif initial in "RC":
                if len(nodes) != 3:
                    raise NetlistError(f"{where}: {name} needs two nodes and a value, found {' '.join(words[1:])!r}")
                value = parse_number(nodes[2], where)
                if value < 0 or (initial == "R" and value == 0):
                    raise NetlistError(f"{where}: {name} has value {nodes[2]}")
                kind = Resistor if initial == "R" else Capacitor
                target = self.resistors if initial == "R" else self.capacitors
                target.append(kind(prefix + name, (node(nodes[0]), node(nodes[1])), value))
            elif initial == "X":
                if len(nodes) < 2:
                    raise NetlistError(f"{where}: instance {name} names no subckt")
                child = find(self.subcircuits, nodes[-1])
                if child is None:
                    raise NetlistError(f"{where}: unknown subcircuit {nodes[-1]}")
                if child.name.lower() in stack:
                    raise NetlistError(f"{where}: subckt {child.name} instantiates itself")
                if len(nodes) - 1 != len(child.ports):
                    raise NetlistError(f"{where}: instance {name} has {len(nodes) - 1} nodes, "
                                       f"subckt {child.name} has {len(child.ports)} ports")
                ports = {port.lower(): node(net) for port, net in zip(child.ports, nodes)}
                self.expand(child, f"{prefix}{name}/", ports, stack | {child.name.lower()})
            else:
                raise NetlistError(f"{where}: element {name} is not a transistor, resistor, capacitor or instance")

    def transistor(self, where, name, nodes, params, node):
        if len(nodes) != 5:
            raise NetlistError(f"{where}: transistor {name} needs drain, gate, source, bulk and model, "
                               f"found {' '.join(nodes)!r}")
        model = nodes[4]
        polarity = self.models.get(model.lower())
        if polarity is None:
            raise NetlistError(f"{where}: model {model} is neither an nfet nor a pfet of kit {self.kit.name}")
        values = {}
        for key in ("w", "l", "nf", "nfin", "m", "mult"):
            if key in params:
                values[key] = parse_number(params[key], where)
                if values[key] <= 0:
                    raise NetlistError(f"{where}: transistor {name} has {key}={params[key]}")
        for key in GEOMETRY:
            if key in values:
                values[key] *= self.kit.scale
        drain, gate, source, bulk = (node(item) for item in nodes[:4])
        self.transistors.append(Transistor(
            name, drain, gate, source, bulk, model, polarity, values.get("w"), values.get("l"),
            nf=values.get("nf", 1.0), nfin=values.get("nfin"), m=values.get("m", 1.0) * values.get("mult", 1.0)))


def cell_subcircuit(kit, cell):
    subcircuits = read_subcircuits(kit.netlist)
    top = find(subcircuits, cell)
    if top is None:
        raise NetlistError(f"{kit.netlist}: cell {cell} not found")
    return subcircuits, top


def read_cell(kit, cell):
    subcircuits, top = cell_subcircuit(kit, cell)
    flattener = Flattener(kit, subcircuits)
    flattener.expand(top, "", {port.lower(): port for port in top.ports}, frozenset({top.name.lower()}))
    ports = {port.lower(): port for port in top.ports}
    supplies = {ports[name.lower()]: level for name, level in kit.supplies.items() if name.lower() in ports}
    return Cell(top.name, top.ports, supplies, tuple(flattener.transistors), tuple(flattener.resistors),
                tuple(flattener.capacitors), tuple(flattener.used), top.path)


def connectivity(cell):
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for resistor in cell.resistors:
        first, second = (root(node) for node in resistor.nodes)
        if first != second:
            parent[max(first, second)] = min(first, second)
    for transistor in cell.transistors:
        for node in (transistor.drain, transistor.gate, transistor.source, transistor.bulk):
            root(node)
    for port in cell.ports:
        root(port)

    # a merged net takes its port's name, else its least member name
    groups = {}
    for node in parent:
        groups.setdefault(root(node), []).append(node)
    merged = {}
    for members in groups.values():
        ports = [port for port in cell.ports if port in members]
        if len(ports) > 1:
            raise NetlistError(f"{cell.path}: cell {cell.name} joins ports {' and '.join(ports)} through resistors")
        name = ports[0] if ports else ("0" if "0" in members else min(members))
        for member in members:
            merged[member] = name

    transistors = tuple(
        replace(item, drain=merged[item.drain], gate=merged[item.gate], source=merged[item.source],
                bulk=merged[item.bulk])
        for item in cell.transistors)
    return Connectivity(cell.name, cell.ports, dict(cell.supplies), tuple(sorted(set(merged.values()))), merged,
                        transistors)


def rewrite(kit, line, models):
    words = words_of(line.text)
    if is_transistor(kit, words, models):
        name = kit.rename_prefix + words[0]
        kept = [word for word in words[1:] if "=" not in word or word.split("=")[0].lower() not in kit.drop_params]
        words = [name] + kept
    text = " ".join(words)
    if line.comment and not kit.strip_dollar:
        text = f"{text} {line.comment}"
    return text


def prepare(kit, cell, build_root):
    read_cell(kit, cell)
    subcircuits, top = cell_subcircuit(kit, cell)
    models = device_models(kit)

    # the cell and every subckt below it, in file order
    used = {top.name: top}
    pending = [top]
    while pending:
        for line in pending.pop().lines:
            words = words_of(line.text)
            if words[0][0].upper() == "X" and not is_transistor(kit, words, models):
                nodes, _ = split_element(words)
                child = find(subcircuits, nodes[-1])
                if child.name not in used:
                    used[child.name] = child
                    pending.append(child)

    output = [f"* {top.name} from {kit.netlist.name} for ngspice"]
    for subcircuit in sorted(used.values(), key=lambda item: item.header.number):
        output.append(rewrite(kit, subcircuit.header, models))
        output.extend(rewrite(kit, line, models) for line in subcircuit.lines)
        output.append(".ends")
    target = Path(build_root) / kit.name / "cells" / f"{top.name}.sp"
    write_atomic(target, "\n".join(output) + "\n")
    return target


def write_atomic(target, text):
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
