import re
import subprocess
import tomllib
from pathlib import Path
from string import Template

import pytest

from brisk_victim.kit import load_kit
from brisk_victim.liberty import LOAD, TRANSITION, interpolate, library_header, numbers, read_library, table_grid

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = CASES / "handcheck_stage.sp"
SMALL = CASES / "liberty_small.lib"
WRITTEN = ROOT / "build" / "lib" / "sky130hd" / "tt" / "sky130hd_tt.lib"
BUILD = ("PYTHONPATH=src python -m brisk_victim.cli characterise --kit sky130hd --corner tt, "
         "then the same with liberty")

LOWER, UPPER = 0.2, 0.8
STEP = 0.5e-12
EDGE_START = 0.1e-9
EDGE_SPACING = 4e-9

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PAIRS = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))
# related pin, sense, output, side inputs and one kit grid point (transition in s, load in F). clkinv_8 is
# balanced, so its two output transitions part by more than 5 % only with a slow input into a light load.
ARCS = {
    "sky130_fd_sc_hd__clkinv_8": ("A", "negative_unate", "Y", {}, 0.6507428e-9, 0.001872991e-12),
    "sky130_fd_sc_hd__a21oi_1": ("A1", "negative_unate", "Y", {"A2": 1, "B1": 0}, 0.122474e-9, 0.03223596e-12),
}
PINS = (("sky130_fd_sc_hd__clkinv_8", "A"), ("sky130_fd_sc_hd__a21oi_1", "A1"))
EPSILON_0 = 8.8541878128e-12
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# the tt corner sets sw_tox_lv_corner equal to sw_tox_lv_nom (4.148e-9 in parameters_fet_tt.spice and
# models_global.spice), so this divisor in the overlap capacitances is 1
TOX_RATIO = "sw_func_tox_lv_ratio"


class HandError(Exception):
    pass


def allowed(value):
    return max(0.05 * abs(value), 2e-12)


def within(measured, written):
    return abs(written - measured) <= allowed(measured)


def near_hand(value, hand):
    return hand / 1.5 <= value <= hand * 1.5


# written library

def written_library(path=WRITTEN):
    if not Path(path).is_file():
        pytest.fail(f"{path}: written library not found; build it first ({BUILD})")
    return read_library(path)


def table_value(library, table, transition, load):
    """One delay or transition in seconds at a point that must lie on the table's own grid."""
    header = library_header(library)
    transitions, loads = table_grid(library, table, {TRANSITION: header.time_scale, LOAD: header.capacitance_scale})
    for label, axis, value in (("transition", transitions, transition), ("load", loads, load)):
        # the written axes carry six or seven digits
        if not any(abs(point - value) <= 1e-5 * value for point in axis):
            raise HandError(f"{table.where()}: {table.kind} {label} {value:g} is not on the written grid")
    rows = table.complex_values("values")
    if len(rows) != 1:
        raise HandError(f"{table.where()}: {table.kind} has {len(rows)} values lists")
    grid = [numbers(text, table.where(rows[0][1])) for text in rows[0][0]]
    if library.child("lu_table_template", table.name).attributes.get("variable_1") == LOAD:
        grid = [list(column) for column in zip(*grid)]
    return float(interpolate(transitions, loads, grid, transition, load)) * header.time_scale


def written_timing(library, cell, related, sense, output, transition, load):
    group = library.child("cell", cell)
    if group is None:
        raise HandError(f"{library.source}: no cell {cell}")
    pin = group.child("pin", output)
    if pin is None:
        raise HandError(f"{group.where()}: cell {cell} has no pin {output}")
    timings = [timing for timing in pin.children("timing")
               if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_sense") == sense]
    if len(timings) != 1:
        raise HandError(f"{pin.where()}: {len(timings)} {sense} timing groups from {related}, expected one")
    timing = timings[0]
    values = {}
    for kind in KINDS:
        tables = timing.children(kind)
        if len(tables) != 1:
            raise HandError(f"{timing.where()}: {len(tables)} {kind} tables, expected one")
        values[kind] = table_value(library, tables[0], transition, load)
    return values


def written_capacitance(library, cell, pin_name):
    header = library_header(library)
    group = library.child("cell", cell)
    pin = group.child("pin", pin_name) if group is not None else None
    if pin is None:
        raise HandError(f"{library.source}: no pin {pin_name} on cell {cell}")
    return {name: float(pin.require(name)) * header.capacitance_scale
            for name in ("capacitance", "rise_capacitance", "fall_capacitance")}


# own deck

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise HandError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def cut_subcircuit(path, cell):
    lines = Path(path).read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            start = number
        elif start is not None and words and words[0].lower().startswith(".ends"):
            body = lines[start:number + 1]
            ports = body[0].split()[2:]
            if any(line.startswith("+") for line in body):
                raise HandError(f"{path}:{start + 1}: continuation lines in {cell} are not handled here")
            return body, ports
    if start is None:
        raise HandError(f"{path}: no subcircuit {cell}")
    raise HandError(f"{path}:{start + 1}: subcircuit {cell} has no .ends")


def stage_deck(kit, cell, related, output, sides, transition, load, sense="negative_unate"):
    corner = kit.corner("tt")
    body, ports = cut_subcircuit(kit.netlist, cell)
    vdd = corner.vdd
    swing = transition / (UPPER - LOWER)
    fall_start = EDGE_START + EDGE_SPACING
    nodes = {pin: pin.lower() for pin in ports}
    missing = sorted({related, output, *sides, "VPWR", "VPB", "VGND", "VNB"} - set(ports))
    if missing:
        raise HandError(f"{kit.netlist}: {cell} has no port {', '.join(missing)}")
    return Template(DECK.read_text()).substitute(
        cell=cell, related=related.lower(), output=output.lower(), load=f"{load:.7g}",
        models="\n".join(kit.model_lines("tt")), temp=f"{corner.temp:g}", subcircuit="\n".join(body),
        vdd=f"{vdd:g}",
        sides="\n".join(f"v{pin.lower()} {pin.lower()} 0 {vdd * value:g}" for pin, value in sides.items()),
        rise_start=f"{EDGE_START:.7g}", rise_end=f"{EDGE_START + swing:.7g}",
        fall_start=f"{fall_start:.7g}", fall_end=f"{fall_start + swing:.7g}",
        ports=" ".join(nodes[pin] for pin in ports), step=f"{STEP:g}", stop=f"{fall_start + EDGE_SPACING:.7g}",
        middle=f"{0.5 * vdd:g}", lower=f"{LOWER * vdd:g}", upper=f"{UPPER * vdd:g}",
        after_rise="rise" if sense == "positive_unate" else "fall",
        after_fall="fall" if sense == "positive_unate" else "rise",
    )


def read_measures(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise HandError(f"measure {name} appears {len(found)} times in the ngspice output")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise HandError(f"measure {name} reads {found[0]!r}") from None
    return values


def simulate(kit, cell, folder, arc=None):
    related, sense, output, sides, transition, load = arc or ARCS[cell]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in kit.spiceinit))
    (folder / "hand.sp").write_text(stage_deck(kit, cell, related, output, sides, transition, load, sense))
    completed = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                               stdin=subprocess.DEVNULL)
    (folder / "hand.out").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise HandError(f"{folder / 'hand.out'}: ngspice exited with {completed.returncode}")
    return read_measures(completed.stdout, KINDS)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130hd")


@pytest.fixture(scope="module")
def simulated(kit, tmp_path_factory):
    results = {}

    def run(cell):
        if cell not in results:
            results[cell] = simulate(kit, cell, tmp_path_factory.mktemp(cell))
        return results[cell]
    return run


# hand gate capacitance

def model_files(kit):
    return [Path(line.split(None, 1)[1]) for line in kit.model_lines("tt") if line.lower().startswith(".include")]


def device_model(files, device):
    """The BSIM model base name used inside the kit's subcircuit wrapper of device."""
    for path in files:
        lines = path.read_text().splitlines()
        for number, line in enumerate(lines):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == device:
                for inner in lines[number + 1:]:
                    parts = inner.split()
                    if parts and parts[0].lower().startswith(".ends"):
                        break
                    if parts and parts[0][0].lower() == "m" and len(parts) > 5:
                        return path, parts[5]
                raise HandError(f"{path}:{number + 1}: subcircuit {device} has no transistor line")
    raise HandError(f"no subcircuit {device} in {', '.join(str(path) for path in files)}")


def model_value(text, where):
    text = text.strip("{}")
    number, _, divisor = text.partition("/")
    if divisor and divisor != TOX_RATIO:
        raise HandError(f"{where}: value {text!r} is not a number or a number over {TOX_RATIO}")
    try:
        return float(number)
    except ValueError:
        raise HandError(f"{where}: value {text!r} is not a number") from None


def model_bin(path, model, length, width, names=("toxe", "epsrox", "cgso", "cgdo")):
    """Parameters of the bin of model that holds length by width, in SI."""
    text = Path(path).read_text()
    found = []
    for match in re.finditer(rf"^\.model\s+({re.escape(model)}\.\d+)\s+\w+\s*\n((?:\+.*\n?)+)", text,
                             re.MULTILINE | re.IGNORECASE):
        where = f"{path}:{text.count(chr(10), 0, match.start()) + 1}"
        card = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", match.group(2)))
        try:
            limits = [model_value(card[key], where) for key in ("lmin", "lmax", "wmin", "wmax")]
        except KeyError as error:
            raise HandError(f"{where}: {match.group(1)} has no {error.args[0]}") from None
        # the drawn sizes land exactly on bin edges, so compare with a picometre of slack
        if limits[0] - 1e-12 <= length < limits[1] - 1e-12 and limits[2] - 1e-12 <= width < limits[3] - 1e-12:
            found.append((where, match.group(1), card))
    if len(found) != 1:
        raise HandError(f"{path}: {len(found)} bins of {model} hold l={length:g} w={width:g}, expected one")
    where, name, card = found[0]
    missing = [key for key in names if key not in card]
    if missing:
        raise HandError(f"{where}: {name} has no {', '.join(missing)}")
    return {key: model_value(card[key], where) for key in names}


def hand_capacitance(kit, cell, pin):
    """Gate area times Cox plus source and drain overlap, over every transistor whose gate is pin."""
    body, _ = cut_subcircuit(kit.netlist, cell)
    files = model_files(kit)
    total = 0.0
    count = 0
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0][0].upper() != kit.instance or words[2] != pin:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        length = spice_number(sizes["l"]) * kit.scale
        width = spice_number(sizes["w"]) * kit.scale
        path, model = device_model(files, words[5])
        card = model_bin(path, model, length, width)
        oxide = card["epsrox"] * EPSILON_0 / card["toxe"]
        total += width * length * oxide + (card["cgso"] + card["cgdo"]) * width
        count += 1
    if count == 0:
        raise HandError(f"{kit.netlist}: no transistor of {cell} has its gate on {pin}")
    return total


# helper limits

@pytest.mark.parametrize("measured, written, inside", [
    (100e-12, 104.9e-12, True), (100e-12, 105.1e-12, False), (100e-12, 94.9e-12, False),
    (20e-12, 21.9e-12, True), (20e-12, 22.1e-12, False), (20e-12, 17.9e-12, False),
])
def test_tolerance_edges(measured, written, inside):
    assert within(measured, written) is inside


@pytest.mark.parametrize("ratio, inside", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_hand_factor_edges(ratio, inside):
    assert near_hand(ratio * 2e-15, 2e-15) is inside


def test_missing_library_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="written library not found"):
        written_library(tmp_path / "absent.lib")


@pytest.mark.parametrize("transition, load, value", [(10e-12, 0.5e-15, 1e-12), (20e-12, 2e-15, 6e-12)])
def test_table_value_with_load_first_template(transition, load, value):
    library = read_library(SMALL)
    table = library.child("cell", "small_inv").child("pin", "Y").children("timing")[0].children("cell_rise")[0]
    assert table_value(library, table, transition, load) == pytest.approx(value)


@pytest.mark.parametrize("cell, related, sense, transition, reason", [
    ("small_nand", "A", "negative_unate", 10e-12, "no cell small_nand"),
    ("small_inv", "B", "negative_unate", 10e-12, "0 negative_unate timing groups from B"),
    ("small_inv", "A", "positive_unate", 10e-12, "0 positive_unate timing groups from A"),
    ("small_inv", "A", "negative_unate", 15e-12,
     "liberty_small.lib:61: cell_rise transition 1.5e-11 is not on the written grid"),
    ("small_inv", "A", "negative_unate", 10e-12,
     "liberty_small.lib:68: cell_fall transition 1e-11 is not on the written grid"),
])
def test_written_timing_rejects(cell, related, sense, transition, reason):
    library = read_library(SMALL)
    with pytest.raises(HandError, match=reason):
        written_timing(library, cell, related, sense, "Y", transition, 1e-15)


def test_written_timing_needs_every_table(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text(SMALL.read_text().replace("cell_fall (load_first)", "ocv_fall (load_first)"))
    with pytest.raises(HandError, match="short.lib:58: 0 cell_fall tables, expected one"):
        written_timing(read_library(path), "small_inv", "A", "negative_unate", "Y", 10e-12, 1e-15)


def sensed_timing(sense, values):
    tables = "".join(f"        {kind} (load_first) {{\n          values ({values}) ;\n        }}\n" for kind in KINDS)
    return f'      timing () {{\n        related_pin : "A" ;\n        timing_sense : {sense} ;\n{tables}      }}\n'


def test_written_timing_picks_the_sense(tmp_path):
    # one input with a group of each sense, as S has on sky130_fd_sc_hd__mux2_2
    text = SMALL.read_text()
    timing = text[text.index("      timing () {"):text.index("    }\n  }\n}")]
    both = (sensed_timing("negative_unate", '"1, 2", "3, 4", "5, 6"')
            + sensed_timing("positive_unate", '"7, 8", "9, 10", "11, 12"'))
    path = tmp_path / "senses.lib"
    path.write_text(text.replace(timing, both))
    library = read_library(path)

    # the template's last load, 3 fF, and last transition, 2 ps
    negative = written_timing(library, "small_inv", "A", "negative_unate", "Y", 2e-12, 3e-15)
    positive = written_timing(library, "small_inv", "A", "positive_unate", "Y", 2e-12, 3e-15)
    assert negative == pytest.approx(dict.fromkeys(KINDS, 6e-12))
    assert positive == pytest.approx(dict.fromkeys(KINDS, 12e-12))
    with pytest.raises(HandError, match="0 non_unate timing groups from A"):
        written_timing(library, "small_inv", "A", "non_unate", "Y", 2e-12, 3e-15)


@pytest.mark.parametrize("text, reason", [
    ("cell_rise = 1e-10\n", "cell_fall appears 0 times"),
    ("cell_rise = 1e-10\ncell_fall = failed\n", "cell_fall reads 'failed'"),
    ("cell_rise = 1e-10\ncell_fall = 2e-10\ncell_fall = 2e-10\n", "cell_fall appears 2 times"),
])
def test_measure_reader_rejects(text, reason):
    with pytest.raises(HandError, match=reason):
        read_measures(text, ("cell_rise", "cell_fall"))


@pytest.mark.parametrize("text, reason", [
    (".subckt other a y\n.ends\n", "no subcircuit inv"),
    ("* head\n.subckt inv a y\nx0 y a vdd vdd p w=1 l=1\n", "cells.sp:2: subcircuit inv has no .ends"),
])
def test_cut_rejects(tmp_path, text, reason):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    with pytest.raises(HandError, match=reason):
        cut_subcircuit(path, "inv")


CARDS = """\
.model small.1 nmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 5.5E-7
+ toxe = 4E-9 epsrox = 3.9 cgso = {2E-10/sw_func_tox_lv_ratio} cgdo = 2E-10
.model small.2 nmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 7E-7
+ toxe = 4E-9 epsrox = 3.9 cgso = {2E-10*sw_nldd} cgdo = 2E-10
.model small.3 nmos
+ lmin = 1.8E-7 lmax = 2E-7 wmin = 4.2E-7 wmax = 5.5E-7
+ toxe = 4E-9 epsrox = 3.9 cgdo = 2E-10
"""


def test_model_bin_picks_bin_on_lower_edge(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(CARDS)
    card = model_bin(path, "small", 0.15e-6, 0.42e-6)
    assert card == {"toxe": 4e-9, "epsrox": 3.9, "cgso": 2e-10, "cgdo": 2e-10}


@pytest.mark.parametrize("length, width, reason", [
    (0.15e-6, 0.60e-6, r"models.spice:4: value '2E-10\*sw_nldd' is not a number"),
    (0.18e-6, 0.42e-6, "models.spice:7: small.3 has no cgso"),
    (0.15e-6, 0.30e-6, "0 bins of small hold"),
])
def test_model_bin_rejects(tmp_path, length, width, reason):
    path = tmp_path / "models.spice"
    path.write_text(CARDS)
    with pytest.raises(HandError, match=reason):
        model_bin(path, "small", length, width)


# written library against own simulation

@pytest.mark.built
def test_written_thresholds_match_deck():
    attributes = written_library().attributes
    for edge in ("rise", "fall"):
        assert float(attributes[f"input_threshold_pct_{edge}"]) == 50
        assert float(attributes[f"output_threshold_pct_{edge}"]) == 50
        assert float(attributes[f"slew_lower_threshold_pct_{edge}"]) == 100 * LOWER
        assert float(attributes[f"slew_upper_threshold_pct_{edge}"]) == 100 * UPPER
    assert float(attributes.get("slew_derate_from_library", 1)) == 1


@pytest.mark.built
@pytest.mark.ngspice
@pytest.mark.parametrize("cell", sorted(ARCS))
def test_timing_matches_own_simulation(cell, simulated):
    related, sense, output, _, transition, load = ARCS[cell]
    written = written_timing(written_library(), cell, related, sense, output, transition, load)
    measured = simulated(cell)
    for kind in KINDS:
        assert within(measured[kind], written[kind]), (
            f"{cell} {related}->{output} {kind}: simulated {measured[kind] * 1e12:.2f} ps, "
            f"written {written[kind] * 1e12:.2f} ps")


@pytest.mark.built
@pytest.mark.ngspice
@pytest.mark.parametrize("cell", sorted(ARCS))
def test_swapped_edges_would_fail(cell, simulated):
    related, sense, output, _, transition, load = ARCS[cell]
    written = written_timing(written_library(), cell, related, sense, output, transition, load)
    measured = simulated(cell)
    for rise, fall in PAIRS:
        assert not within(measured[rise], written[fall]), f"{cell}: {rise} and {fall} are too close to tell apart"
        assert not within(measured[fall], written[rise]), f"{cell}: {rise} and {fall} are too close to tell apart"


# written pin capacitance against the hand figure

@pytest.mark.built
@pytest.mark.parametrize("cell, pin", PINS)
def test_pin_capacitance_near_hand_figure(kit, cell, pin):
    # the hand figure leaves out the Miller effect and the bias dependence of the gate capacitance
    hand = hand_capacitance(kit, cell, pin)
    written = written_capacitance(written_library(), cell, pin)
    for name, value in written.items():
        assert near_hand(value, hand), (
            f"{cell} {pin} {name}: written {value * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF")


@pytest.mark.ngspice
def test_stage_runner_matches_own_simulation(kit, simulated, tmp_path):
    # the unseen-point figures of the report come through the stage deck and runner; one point of them
    # is compared here with the deck written separately from the templates
    from brisk_victim import netlist, runner, waveform
    from brisk_victim.stage import Arc, StagePoint

    cell = "sky130_fd_sc_hd__clkinv_8"
    related, sense, output, _, transition, load = ARCS[cell]
    prepared = {cell: netlist.prepare(kit, cell, tmp_path / "build")}
    arc = Arc(cell, related, output, sense, ())
    times = waveform.ramp_times(transition, LOWER, UPPER)
    points = [StagePoint(kit.name, "tt", arc, edge, times, load, 2000.0) for edge in ("rise", "fall")]
    results = runner.simulate_stages(kit, "tt", points, prepared, cache=None, run_root=tmp_path / "runs", jobs=2)
    measured = simulated(cell)
    for result, delay_kind, slew_kind in zip(results, ("cell_fall", "cell_rise"),
                                            ("fall_transition", "rise_transition")):
        assert result.ok, result.log
        delay = waveform.delay(times, result.output_times)
        slew = waveform.transition(result.output_times, LOWER, UPPER, 1.0)
        assert delay == pytest.approx(measured[delay_kind], rel=0.01, abs=0.5e-12)
        assert slew == pytest.approx(measured[slew_kind], rel=0.01, abs=0.5e-12)


@pytest.mark.built
@pytest.mark.ngspice
def test_review_point_matches_written_table(kit, tmp_path):
    from brisk_victim import netlist, runner, waveform
    from brisk_victim.stage import Arc, StagePoint

    case = tomllib.loads((CASES / "review_r1.toml").read_text())
    cell = case["cell"]
    arc = Arc(cell, case["related_pin"], case["output"], case["sense"], tuple(sorted(case["side"].items())))
    times = waveform.ramp_times(case["transition"], LOWER, UPPER)
    point = StagePoint(kit.name, "tt", arc, case["input_edge"], times, case["load"], 10e3)
    prepared = {cell: netlist.prepare(kit, cell, tmp_path / "build")}
    result = runner.simulate_stages(kit, "tt", [point], prepared, cache=None, run_root=tmp_path / "runs", jobs=1)[0]
    assert result.ok, result.log
    figure = (waveform.transition(result.output_times, LOWER, UPPER, 1.0) if case["table"].endswith("transition")
              else waveform.delay(times, result.output_times))
    assert figure == pytest.approx(case["simulated"], rel=0.01)

    written = written_timing(written_library(), cell, case["related_pin"], case["sense"], case["output"],
                             case["transition"], case["load"])[case["table"]]
    assert within(figure, written), (f"{cell} {arc.label()} {case['table']}: simulated {figure * 1e12:.2f} ps, "
                                     f"written {written * 1e12:.2f} ps")


# per-state values of the report against the separate deck

ADDER = "sky130_fd_sc_hd__fa_1"


def per_state_values(path, related, output, sense, side):
    """Delay of each input edge at the middle point of the kit grid, from the per-state rows of a result file."""
    import json

    rows = [row for row in json.loads(Path(path).read_text())["per_state"]
            if (row["related_pin"], row["output"], row["sense"]) == (related, output, sense)
            and dict(row["side"]) == side]
    if sorted(row["input_edge"] for row in rows) != ["fall", "rise"]:
        raise HandError(f"{path}: {related}->{output} {sense} {side} has no per-state row of each input edge")
    values = {}
    for row in rows:
        i, j = (len(row["index_1"]) - 1) // 2, (len(row["index_2"]) - 1) // 2
        values[row["input_edge"]] = (row["index_1"][i], row["index_2"][j], row["delay"][i][j])
    return values


@pytest.mark.built
@pytest.mark.ngspice
def test_side_state_values_match_own_simulation(kit, tmp_path):
    # CIN to SUM positive_unate holds two side states; each state's reported delay is checked against its own run,
    # and the two states part by more than the bound, so values reported under the wrong state would fail
    path = ROOT / "build" / "results" / "sky130hd" / "tt" / f"{ADDER}.json"
    measured, reported = {}, {}
    for side in ({"A": 0, "B": 0}, {"A": 1, "B": 1}):
        name = "".join(f"{pin}{value}" for pin, value in side.items())
        values = per_state_values(path, "CIN", "SUM", "positive_unate", side)
        (transition, load), = {(t, c) for t, c, _ in values.values()}
        run = simulate(kit, ADDER, tmp_path / name, ("CIN", "positive_unate", "SUM", side, transition, load))
        measured[name] = {"rise": run["cell_rise"], "fall": run["cell_fall"]}
        reported[name] = {edge: value[2] for edge, value in values.items()}
        for edge in ("rise", "fall"):
            assert within(measured[name][edge], reported[name][edge]), (
                f"{ADDER} CIN->SUM {side} input {edge}: simulated {measured[name][edge] * 1e12:.2f} ps, "
                f"reported {reported[name][edge] * 1e12:.2f} ps")
    for edge in ("rise", "fall"):
        assert not within(measured["A0B0"][edge], reported["A1B1"][edge])
        assert not within(measured["A1B1"][edge], reported["A0B0"][edge])


@pytest.mark.parametrize("rows, reason", [
    ([], "no per-state row of each input edge"),
    ([{"input_edge": "rise"}], "no per-state row of each input edge"),
])
def test_per_state_values_need_both_edges(tmp_path, rows, reason):
    import json

    base = {"related_pin": "CIN", "output": "SUM", "sense": "positive_unate", "side": [["A", 0], ["B", 0]],
            "index_1": [1e-11, 2e-11, 3e-11], "index_2": [1e-15, 2e-15], "delay": [[1e-12] * 2] * 3}
    path = tmp_path / "cell.json"
    path.write_text(json.dumps({"per_state": [{**base, **row} for row in rows]}))
    with pytest.raises(HandError, match=reason):
        per_state_values(path, "CIN", "SUM", "positive_unate", {"A": 0, "B": 0})


def test_per_state_values_take_the_middle_point(tmp_path):
    import json

    # the middle of a 3 by 2 grid is the second transition and the first load
    base = {"related_pin": "CIN", "output": "SUM", "sense": "positive_unate", "side": [["A", 1], ["B", 1]],
            "index_1": [1e-11, 2e-11, 3e-11], "index_2": [1e-15, 2e-15],
            "delay": [[1e-12, 2e-12], [3e-12, 4e-12], [5e-12, 6e-12]]}
    path = tmp_path / "cell.json"
    path.write_text(json.dumps({"per_state": [{**base, "input_edge": "rise"},
                                              {**base, "input_edge": "fall", "delay": [[7e-12] * 2] * 3}]}))
    values = per_state_values(path, "CIN", "SUM", "positive_unate", {"A": 1, "B": 1})
    assert values == {"rise": (2e-11, 1e-15, 3e-12), "fall": (2e-11, 1e-15, 7e-12)}
