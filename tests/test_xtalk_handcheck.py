import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from brisk_victim import cliff
from brisk_victim.crosstalk import read_table, read_tables, written
from brisk_victim.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "xtalk" / "sky130hd" / "tt"
AOI = "sky130_fd_sc_hd__a21oi_1"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
INPUTS = {AOI: ("A1", "A2", "B1"), INVERTER: ("A",)}
VDD = 1.8
SWING = 0.6
STEP = 0.2e-12
START = 0.3e-9
STOP = 3e-9
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# the driver's own output diffusion, a hand allowance for the charge-sharing estimate
DRIVER_CAPACITANCE = 2e-15

pytestmark = [pytest.mark.built, pytest.mark.ngspice]


def cut_cell(kit, cell):
    lines = kit.netlist.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return "\n".join(lines[start:end + 1])


def table(cell, kind, **key):
    """The one table of a built file whose row matches every key given."""
    found = [entry for entry in read_tables(TABLES / f"{cell}.csv").values()
             if entry[0]["kind"] == kind and all(entry[0][name] == value for name, value in key.items())]
    assert len(found) == 1, f"{len(found)} {kind} tables match {key}"
    return found[0]


def simulate(folder, body, nodes, cells, stop=STOP):
    """Waveforms of nodes from a plain transient with a fixed step, as (time, voltage per node)."""
    kit = load_kit("sky130hd")
    deck = "\n".join(["* crosstalk hand check", *kit.model_lines("tt"), *(cut_cell(kit, cell) for cell in cells),
                      ".temp 25", body,
                      f".tran {STEP} {stop} 0 {STEP}", ".control", "run",
                      f"wrdata waves.txt {' '.join(f'v({node})' for node in nodes)}", "quit", ".endc", ".end"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    data = np.loadtxt(folder / "waves.txt")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(len(nodes))]


def ramp(name, node, start, transition, rising):
    full = transition / SWING
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return f"{name} {node} 0 pwl(0 {low} {start} {low} {start + full} {high})"


def instance(name, cell, inputs, output):
    """A cell instance with the inputs given by pin and every other input at 0."""
    return f"{name} {' '.join(inputs.get(pin, '0') for pin in INPUTS[cell])} VGND VNB VPB VPWR {output} {cell}"


def net(prefix, aggressor, coupling, row):
    """The table row's net, written out by hand: a capacitor per node, the resistors between them, the coupling
    split over the nodes as the row gives it and a receiver on every node past the driver's."""
    capacitances = [float(value) for value in row["net_capacitance"].split()]
    resistances = [float(value) for value in row["net_resistance"].split()]
    split = [float(value) for value in row["coupling_split"].split()]
    lines = [f"c{prefix}{k} {prefix}{k} 0 {value}" for k, value in enumerate(capacitances)]
    lines += [f"r{prefix}{k + 1} {prefix}{k} {prefix}{k + 1} {value}" for k, value in enumerate(resistances)]
    lines += [f"cc{prefix}{k} {prefix}{k} {aggressor} {coupling * share}" for k, share in enumerate(split)]
    lines += [instance(f"x{prefix}r{k}", row["receiver_cell"], {row["receiver_pin"]: f"{prefix}{k}"}, f"{prefix}out{k}")
              for k in range(1, len(capacitances))]
    return "\n".join(lines)


def held(side):
    """Sources holding the side inputs of a table's side column, such as A2=1,B1=0 or A1=0 A2=1 B1=0."""
    pairs = [item.split("=") for item in side.replace(",", " ").split() if "=" in item]
    return [f"v{pin.lower()} {pin} 0 {VDD if value == '1' else 0}" for pin, value in pairs]


SUPPLIES = f"vpwr VPWR 0 {VDD}\nvpb VPB 0 {VDD}\nvgnd VGND 0 0\nvnb VNB 0 0"


def last_crossing(time, voltage, level, rising):
    above = voltage > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    changes = [index for index in changes if above[index + 1] == rising]
    index = changes[-1]
    return time[index] + (level - voltage[index]) * (time[index + 1] - time[index]) / (voltage[index + 1] - voltage[index])


# the weakest hold of each victim, quiet high, on the net where its glitch is largest
GLITCH_CASES = [pytest.param(INVERTER, "A=0", "long", id="clkinv_8"),
                pytest.param(AOI, "A1=0 A2=1 B1=0", "short", id="a21oi_1", marks=pytest.mark.whole)]


@pytest.mark.parametrize("cell, side, net_name", GLITCH_CASES)
def test_glitch_peak_against_charge_sharing_and_a_second_simulation(tmp_path, cell, side, net_name):
    # the fastest aggressor in the last coupling interval, away from the domain's corners where the study trains
    row, couplings, transitions, values = table(cell, "glitch_peak", side=side, net=net_name)
    coupling, transition = float(np.sqrt(couplings[-2] * couplings[-1])), transitions[0]
    written = read_table(couplings, transitions, values, coupling, transition)
    _, width_couplings, width_transitions, widths = table(cell, "glitch_width", side=side, net=net_name)
    written_width = read_table(width_couplings, width_transitions, widths, coupling, transition)

    levels = dict(item.split("=") for item in side.split())
    inputs = {pin: f"i{pin.lower()}" for pin in INPUTS[cell]}
    body = "\n".join([SUPPLIES, *(f"v{pin.lower()} i{pin.lower()} 0 {VDD if levels[pin] == '1' else 0}"
                                   for pin in INPUTS[cell]),
                      ramp("vagg", "agg", START, transition, rising=False),
                      instance("xdut", cell, inputs, "n0"), net("n", "agg", coupling, row)])
    far = f"n{row['receiver_node']}"
    time, (voltage,) = simulate(tmp_path, body, [far], {cell, row["receiver_cell"]})
    quiet = voltage[time < START][-1]
    peak = voltage.min() - quiet
    half = quiet + peak / 2
    below = time[voltage < half]
    width = below[-1] - below[0]

    # a falling aggressor pulls a quiet-high victim down, so the peak is negative
    assert quiet == pytest.approx(VDD, abs=0.01)
    assert peak < 0 and written < 0
    assert abs(written - peak) <= max(0.1 * abs(peak), 5e-3)
    assert abs(written_width - width) <= max(0.05 * width, 2e-12)

    # charge sharing onto the whole victim net, with no help from its driver, bounds the peak from above; a 1x
    # driver holds so little that the peak reaches at least half of it
    receiver = float(json.loads((TABLES / f"{cell}.json").read_text())["receiver_capacitance"])
    total = sum(float(value) for value in row["net_capacitance"].split()) + receiver + DRIVER_CAPACITANCE + coupling
    estimate = VDD * coupling / total
    assert abs(written) <= estimate
    if cell == AOI:
        assert abs(written) >= estimate / 2


DELTA_CASES = [pytest.param(INVERTER, "A", "long", id="clkinv_8"),
               pytest.param(AOI, "A1", "short", id="a21oi_1", marks=pytest.mark.whole)]


@pytest.mark.parametrize("cell, pin, net_name", DELTA_CASES)
def test_delta_delay_against_a_second_simulation(tmp_path, cell, pin, net_name):
    # the input rises and the output falls beside a rising aggressor, at the largest coupling and the skew of the
    # largest delta there at least 20 ps before any cliff, where a small shift of the cliff moves nothing
    tables = read_tables(TABLES / f"{cell}.csv")
    key = next(key for key, (row, *_) in tables.items()
               if row["kind"] == "delta_delay" and row["branch"] in ("", "before") and row["related_pin"] == pin
               and row["input_edge"] == "rise" and row["direction"] == "opposite" and row["net"] == net_name)
    row, couplings, skews, values = tables[key]
    table = written(tables, key[:-1])
    i = len(couplings) - 1
    away = np.flatnonzero(skews <= -20e-12) if row["branch"] else np.arange(len(skews))
    if row["branch"]:
        away = away[skews[away] + row["lows"][i] >= row["window"][0]]
    j = int(away[np.argmax(values[i][away])])
    skew = skews[j] + (row["lows"][i] if row["branch"] else 0.0)
    read = table.read(couplings[i], skew)
    written_value = read.value
    transition = float(row["victim_transition"])
    aggressor = float(row["aggressor_transition"])
    # the table's skew is taken from the quiet victim's 50 % point at the measured node
    middle = START + transition / SWING / 2 + row["quiet_delays"][i]
    aggressor_start = middle + skew - aggressor / SWING / 2

    # the quiet copy's aggressor sits at 0
    body = "\n".join([SUPPLIES, ramp("vin", "in", START, transition, rising=True), *held(row["side"]),
                      ramp("vagg", "agg", aggressor_start, aggressor, rising=True), "vquiet still 0 0",
                      instance("xc", cell, {pin: "in"} | side_nodes(row["side"]), "c0"),
                      net("c", "agg", couplings[i], row),
                      instance("xq", cell, {pin: "in"} | side_nodes(row["side"]), "q0"),
                      net("q", "still", couplings[i], row)])
    far = row["receiver_node"]
    time, (coupled, quiet) = simulate(tmp_path, body, [f"c{far}", f"q{far}"], {cell, row["receiver_cell"]})
    last = last_crossing(time, coupled, VDD / 2, False)
    delta = last - last_crossing(time, quiet, VDD / 2, False)

    assert written_value > 5e-12, "the hand check needs a delta that a factor of 2 moves past the bound"
    assert abs(written_value - delta) <= max(0.05 * abs(delta), 2e-12)
    if read.side:
        assert cliff.run_side(last, middle + skew) == read.side


def side_nodes(side):
    return {item.split("=")[0]: item.split("=")[0] for item in side.replace(",", " ").split() if "=" in item}


@pytest.mark.whole
def test_cliff_against_a_second_simulation(tmp_path):
    # A2 falls and Y rises on the long net, beside a falling aggressor; its cliff on the largest coupling row, read
    # 1 ps outside each end of the bracket by the readers' rule, where the victim's edge ends near 2 ns after the
    # input's. Each run's own side comes from its last crossing against the aggressor's 50 % point
    listed = (f"xtalk:sky130hd/tt/{AOI}/delta_delay/A2/Y/negative_unate/A1=1,B1=0/fall/opposite/1.225e-10/1.225e-10/"
              f"long")
    if listed in (ROOT / "signoff" / "pending").read_text():
        pytest.xfail(f"{listed} is left out of the written tables by its pending row")
    tables = read_tables(TABLES / f"{AOI}.csv")
    key = next(key for key, (row, *_) in tables.items()
               if row["kind"] == "delta_delay" and row["branch"] == "before" and row["related_pin"] == "A2"
               and row["input_edge"] == "fall" and row["direction"] == "opposite" and row["net"] == "long")
    row, couplings, _, _ = tables[key]
    table = written(tables, key[:-1])
    index = len(couplings) - 1
    coupling = couplings[index]
    transition = float(row["victim_transition"])
    aggressor = float(row["aggressor_transition"])
    middle = START + transition / SWING / 2 + row["quiet_delays"][index]

    found = {}
    for side, skew in (("before", row["lows"][index] - 1e-12), ("after", row["highs"][index] + 1e-12)):
        aggressor_start = middle + skew - aggressor / SWING / 2
        body = "\n".join([SUPPLIES, ramp("va2", "A2", START, transition, rising=False), f"va1 A1 0 {VDD}",
                          "vb1 B1 0 0", ramp("vagg", "agg", aggressor_start, aggressor, rising=False),
                          f"vquiet still 0 {VDD}",
                          instance("xc", AOI, {"A1": "A1", "A2": "A2", "B1": "B1"}, "c0"), net("c", "agg", coupling, row),
                          instance("xq", AOI, {"A1": "A1", "A2": "A2", "B1": "B1"}, "q0"), net("q", "still", coupling, row)])
        far = row["receiver_node"]
        time, (coupled, quiet) = simulate(tmp_path / side, body, [f"c{far}", f"q{far}"], {AOI}, stop=6e-9)
        last = last_crossing(time, coupled, VDD / 2, True)
        delta = last - last_crossing(time, quiet, VDD / 2, True)
        read = table.read(coupling, skew)
        found[side] = (delta, read.value, read.side, cliff.run_side(last, middle + skew))

    # the simulated delta delay falls across the bracket, each side of the table follows its own side, and each run
    # shows the side the table reads
    (before, read_before, side_before, run_before), (after, read_after, side_after, run_after) = (
        found["before"], found["after"])
    assert (side_before, run_before, side_after, run_after) == ("before", "before", "after", "after"), found
    assert before - after > max(0.05 * abs(before), 2e-12), found
    assert read_before - read_after > max(0.05 * abs(read_before), 2e-12), found
    for simulated, read in ((before, read_before), (after, read_after)):
        assert abs(read - simulated) <= max(0.2 * abs(simulated), 5e-12), found


