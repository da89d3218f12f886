import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from brisk_victim.crosstalk import read_table, read_tables, written
from brisk_victim.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "xtalk" / "sky130hd" / "tt"
AOI = "sky130_fd_sc_hd__a21oi_1"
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


def simulate(folder, body, nodes):
    """Waveforms of nodes from a plain transient with a fixed step, as (time, voltage per node)."""
    kit = load_kit("sky130hd")
    deck = "\n".join(["* crosstalk hand check", *kit.model_lines("tt"), cut_cell(kit, AOI), ".temp 25", body,
                      f".tran {STEP} {STOP} 0 {STEP}", ".control", "run",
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


def net(prefix, aggressor, coupling):
    # the short net: 1.5 fF, 40 ohm, 2.5 fF, an a21oi_1 on A1 at the far node, coupling split evenly
    return "\n".join([
        f"c{prefix}0 {prefix}0 0 1.5e-15", f"c{prefix}1 {prefix}1 0 2.5e-15", f"r{prefix}1 {prefix}0 {prefix}1 40",
        f"cc{prefix}0 {prefix}0 {aggressor} {coupling / 2}", f"cc{prefix}1 {prefix}1 {aggressor} {coupling / 2}",
        f"x{prefix}r {prefix}1 0 0 VGND VNB VPB VPWR {prefix}rout {AOI}"])


SUPPLIES = f"vpwr VPWR 0 {VDD}\nvpb VPB 0 {VDD}\nvgnd VGND 0 0\nvnb VNB 0 0"


def last_crossing(time, voltage, level, rising):
    above = voltage > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    changes = [index for index in changes if above[index + 1] == rising]
    index = changes[-1]
    return time[index] + (level - voltage[index]) * (time[index + 1] - time[index]) / (voltage[index + 1] - voltage[index])


def test_glitch_peak_against_charge_sharing_and_a_second_simulation(tmp_path):
    # the weakest hold of a21oi_1, quiet high, hit by the fastest aggressor in the last coupling interval, away
    # from the domain's corners where the study trains
    row, couplings, transitions, values = table(AOI, "glitch_peak", side="A1=0 A2=1 B1=0", net="short")
    coupling, transition = float(np.sqrt(couplings[-2] * couplings[-1])), transitions[0]
    written = read_table(couplings, transitions, values, coupling, transition)
    _, width_couplings, width_transitions, widths = table(AOI, "glitch_width", side="A1=0 A2=1 B1=0", net="short")
    written_width = read_table(width_couplings, width_transitions, widths, coupling, transition)

    body = "\n".join([SUPPLIES, "va1 A1 0 0", f"va2 A2 0 {VDD}", "vb1 B1 0 0",
                      ramp("vagg", "agg", START, transition, rising=False),
                      f"xdut A1 A2 B1 VGND VNB VPB VPWR n0 {AOI}", net("n", "agg", coupling)])
    time, (far,) = simulate(tmp_path, body, ["n1"])
    quiet = far[time < START][-1]
    peak = far.min() - quiet
    half = quiet + peak / 2
    below = time[far < half]
    width = below[-1] - below[0]

    # a falling aggressor pulls a quiet-high victim down, so the peak is negative
    assert quiet == pytest.approx(VDD, abs=0.01)
    assert peak < 0 and written < 0
    assert abs(written - peak) <= max(0.1 * abs(peak), 5e-3)
    assert abs(written_width - width) <= max(0.05 * width, 2e-12)

    # charge sharing onto the whole victim net, with no help from its driver, bounds the peak from above
    receiver = float(json.loads((TABLES / f"{AOI}.json").read_text())["receiver_capacitance"])
    total = 1.5e-15 + 2.5e-15 + receiver + DRIVER_CAPACITANCE + coupling
    estimate = VDD * coupling / total
    assert estimate / 2 <= abs(written) <= estimate


def test_delta_delay_against_a_second_simulation(tmp_path):
    row, couplings, skews, values = table(AOI, "delta_delay", related_pin="A1", input_edge="rise",
                                          direction="opposite", net="short")
    i = len(couplings) - 1
    j = int(np.argmax(values[i]))
    written, skew = values[i, j], skews[j]
    transition = float(row["victim_transition"])
    aggressor = float(row["aggressor_transition"])
    middle = START + transition / SWING / 2
    aggressor_start = middle + skew - aggressor / SWING / 2

    # A1 rises, Y falls; the opposite aggressor rises, the quiet copy's sits at 0
    body = "\n".join([SUPPLIES, ramp("va1", "A1", START, transition, rising=True), f"va2 A2 0 {VDD}", "vb1 B1 0 0",
                      ramp("vagg", "agg", aggressor_start, aggressor, rising=True), "vquiet still 0 0",
                      f"xc A1 A2 B1 VGND VNB VPB VPWR c0 {AOI}", net("c", "agg", couplings[i]),
                      f"xq A1 A2 B1 VGND VNB VPB VPWR q0 {AOI}", net("q", "still", couplings[i])])
    time, (coupled, quiet) = simulate(tmp_path, body, ["c1", "q1"])
    delta = last_crossing(time, coupled, VDD / 2, False) - last_crossing(time, quiet, VDD / 2, False)

    assert written > 5e-12, "the hand check needs a delta that a factor of 2 moves past the bound"
    assert abs(written - delta) <= max(0.05 * abs(delta), 2e-12)


def test_break_against_a_second_simulation(tmp_path):
    # A1 falls and Y rises on the short net, beside a falling aggressor; its largest break row, read 1 ps outside
    # each end of the bracket
    listed = (f"xtalk:sky130hd/tt/{AOI}/delta_delay/A1/Y/negative_unate/A2=1,B1=0/fall/opposite/1.225e-10/1.225e-10/"
              f"short")
    if listed in (ROOT / "signoff" / "pending").read_text():
        pytest.xfail(f"{listed} is left out of the written tables by its pending row")
    tables = read_tables(TABLES / f"{AOI}.csv")
    key = next(key for key, (row, *_) in tables.items()
               if row["kind"] == "delta_delay" and row["branch"] == "before" and row["related_pin"] == "A1"
               and row["input_edge"] == "fall" and row["direction"] == "opposite" and row["net"] == "short")
    row, couplings, _, _ = tables[key]
    table = written(tables, key[:-1])
    index = int(np.flatnonzero(~np.isnan(row["highs"]))[-1])
    coupling = couplings[index]
    transition = float(row["victim_transition"])
    aggressor = float(row["aggressor_transition"])
    middle = START + transition / SWING / 2

    found = {}
    for side, skew in (("before", row["lows"][index] - 1e-12), ("after", row["highs"][index] + 1e-12)):
        aggressor_start = middle + skew - aggressor / SWING / 2
        body = "\n".join([SUPPLIES, ramp("va1", "A1", START, transition, rising=False), f"va2 A2 0 {VDD}",
                          "vb1 B1 0 0", ramp("vagg", "agg", aggressor_start, aggressor, rising=False),
                          f"vquiet still 0 {VDD}",
                          f"xc A1 A2 B1 VGND VNB VPB VPWR c0 {AOI}", net("c", "agg", coupling),
                          f"xq A1 A2 B1 VGND VNB VPB VPWR q0 {AOI}", net("q", "still", coupling)])
        time, (coupled, quiet) = simulate(tmp_path / side, body, ["c1", "q1"])
        delta = last_crossing(time, coupled, VDD / 2, True) - last_crossing(time, quiet, VDD / 2, True)
        found[side] = (delta, table.read(coupling, skew))

    # the simulated delta delay jumps down across the bracket, and each side of the table follows its own side
    (before, read_before), (after, read_after) = found["before"], found["after"]
    assert before - after > max(0.05 * abs(before), 2e-12), found
    assert read_before - read_after > max(0.05 * abs(read_before), 2e-12), found
    for simulated, read in ((before, read_before), (after, read_after)):
        assert abs(read - simulated) <= max(0.2 * abs(simulated), 5e-12), found

