import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from brisk_victim.kit import KitError, load_kit
from brisk_victim.netlist import (NetlistError, connectivity, parse_number, prepare, read_cell,
                                  read_subcircuits)

CASES = Path(__file__).parent / "cases"
AOI22 = "AOI22xp5_ASAP7_75t_R"
CLKINV = "sky130_fd_sc_hd__clkinv_8"


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if text in line:
            return number
    raise AssertionError(f"{text!r} is not in {path}")


def case_kit(name, netlist):
    return replace(load_kit(name), netlist=CASES / netlist)


def subckt_blocks(path, names):
    """Lines of the named subckts, found by plain text search."""
    blocks = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in names:
            current = words[1]
            blocks[current] = []
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None:
            blocks[current].append(line)
    return blocks


def element_count(lines, letter):
    return sum(1 for line in lines if line[:1].lower() == letter)


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_numbers():
    assert parse_number("1e+06u", "here") == pytest.approx(1.0)
    assert parse_number("0.00689492f", "here") == pytest.approx(6.89492e-18)
    assert parse_number("2Meg", "here") == pytest.approx(2e6)
    assert parse_number("-3.5", "here") == -3.5
    for garbled in ("4.2.0u", "1x", "u", ""):
        with pytest.raises(NetlistError, match="here: .* is not a number"):
            parse_number(garbled, "here")


def test_subcircuit_lines():
    path = CASES / "netlist_cells.sp"
    subcircuits = read_subcircuits(path)
    inverter = subcircuits["chain_inv"]
    assert inverter.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    first = inverter.lines[0]
    assert first.number == line_of(path, "X0 Y A VGND VNB")
    assert first.text == "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u"
    second = inverter.lines[1]
    assert "$" not in second.text and second.comment == "$X=0.1 $Y=0.2"
    assert [line.text.split()[0] for line in inverter.lines] == ["X0", "X1", "R1", "C1"]
    assert "loop_b" in subcircuits


def test_sky130_widths_in_metres(sky130):
    cell = read_cell(sky130, CLKINV)
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert cell.supplies == {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    pfets = [item for item in cell.transistors if item.polarity == "p"]
    nfets = [item for item in cell.transistors if item.polarity == "n"]
    assert len(pfets) == 12 and len(nfets) == 8
    assert all(item.w == pytest.approx(1e-6) and item.l == pytest.approx(0.15e-6) for item in pfets)
    assert all(item.w == pytest.approx(0.42e-6) and item.l == pytest.approx(0.15e-6) for item in nfets)
    assert all(item.nfin is None and item.nf == 1 and item.m == 1 for item in cell.transistors)

    # 2.3 um2 of gate, the order of a 20 fF input pin
    area = sum(item.w * item.l for item in cell.transistors)
    assert area == pytest.approx(2.304e-12)
    assert not cell.resistors and not cell.capacitors


def test_asap7_flattened(asap7):
    cell = read_cell(asap7, AOI22)
    assert cell.ports == ("VSS", "VDD", "A1", "A2", "B2", "B1", "Y")
    assert len(cell.transistors) == 8
    assert {item.polarity for item in cell.transistors} == {"n", "p"}
    for item in cell.transistors:
        assert (item.w, item.l, item.nfin) == (pytest.approx(8.1e-8), pytest.approx(2e-8), 3.0)

    names = [name for name in read_subcircuits(asap7.netlist) if name.startswith(f"PM_{AOI22}%")]
    blocks = subckt_blocks(asap7.netlist, [AOI22] + names)
    assert len(blocks) == 6
    assert len(cell.resistors) == sum(element_count(lines, "r") for lines in blocks.values())
    assert len(cell.capacitors) == sum(element_count(lines, "c") for lines in blocks.values())
    assert any(item.name == f"x_PM_{AOI22}%A1/r1" for item in cell.resistors)
    assert all(item.value > 0 for item in cell.resistors + cell.capacitors)


def test_asap7_connectivity(asap7):
    view = connectivity(read_cell(asap7, AOI22))
    gates = sorted(item.gate for item in view.transistors)
    assert gates == ["A1", "A1", "A2", "A2", "B1", "B1", "B2", "B2"]
    ends = {net for item in view.transistors for net in (item.drain, item.source)}
    assert {"Y", "VDD", "VSS"} <= ends
    assert len(ends) == 6
    assert {item.bulk for item in view.transistors} == {"VDD", "VSS"}


def test_nested_flattening(sky130):
    kit = case_kit("sky130hd", "netlist_cells.sp")
    cell = read_cell(kit, "TWO_STAGE")
    assert cell.name == "two_stage"
    assert cell.subcircuits == ("two_stage", "chain_inv", "wire_stub")
    assert [item.name for item in cell.transistors] == ["Xfirst/X0", "Xfirst/X1", "X2", "X3"]
    assert cell.transistors[1].m == 2
    assert cell.transistors[1].w == pytest.approx(1e-6)
    assert sorted(item.name for item in cell.resistors) == ["Xfirst/R1", "Xwire/r1", "Xwire/r2"]
    assert cell.capacitors[1].nodes == ("Xwire/mid", "VGND")

    view = connectivity(cell)
    inner = view.merged["inner"]
    assert view.merged["inner_far"] == inner and view.merged["Xwire/mid"] == inner
    assert view.transistors[2].gate == inner and view.transistors[0].drain == inner
    assert {"A", "X", "VGND", "VPWR"} <= set(view.nets)


def test_ports_joined_by_resistors():
    kit = case_kit("sky130hd", "netlist_cells.sp")
    with pytest.raises(NetlistError, match="joins ports A and Y"):
        connectivity(read_cell(kit, "joined_ports"))


@pytest.mark.parametrize("cell, marker, reason", [
    ("bad_number", "w=4.2.0u", "'4.2.0u' is not a number"),
    ("short_resistor", "R1 Y A", "R1 needs two nodes and a value"),
    ("short_transistor", "X0 Y A sky130", "needs drain, gate, source, bulk and model"),
    ("unknown_instance", "X0 A Y no_such_cell", "unknown subcircuit no_such_cell"),
    ("wrong_port_count", "Xwire A Y wire_stub", "has 2 nodes, subckt wire_stub has 3 ports"),
    ("diode_cell", "D1 A VGND", "element D1 is not a transistor"),
    ("loop_a", "Xback A B loop_a", "instantiates itself"),
])
def test_garbled_cells(cell, marker, reason):
    kit = case_kit("sky130hd", "netlist_cells.sp")
    path = CASES / "netlist_cells.sp"
    with pytest.raises(NetlistError) as caught:
        read_cell(kit, cell)
    assert str(caught.value).startswith(f"{path}:{line_of(path, marker)}: ")
    assert reason in str(caught.value)


@pytest.mark.parametrize("name, marker, reason", [
    ("netlist_continuation.sp", "+ A B C", "continuation line with no statement"),
    ("netlist_unclosed.sp", ".subckt open_cell", "has no .ends"),
    ("netlist_stray_ends.sp", ".ends", ".ends without .subckt"),
    ("netlist_outside.sp", "R2 A B 1", "statement outside a subckt"),
])
def test_garbled_files(name, marker, reason):
    path = CASES / name
    number = line_of(path, marker) if name != "netlist_stray_ends.sp" else len(path.read_text().splitlines())
    with pytest.raises(NetlistError) as caught:
        read_subcircuits(path)
    assert str(caught.value).startswith(f"{path}:{number}: ")
    assert reason in str(caught.value)


def test_missing_netlist_and_cell(sky130):
    missing = CASES / "netlist_absent.sp"
    with pytest.raises(NetlistError, match=f"^{re.escape(str(missing))}: file not found$"):
        read_cell(replace(sky130, netlist=missing), CLKINV)
    with pytest.raises(NetlistError, match=f"^{re.escape(str(sky130.netlist))}: cell sky130_fd_sc_hd__nocell not found"):
        read_cell(sky130, "sky130_fd_sc_hd__nocell")


def test_unknown_model_in_m_kit():
    kit = replace(case_kit("asap7", "netlist_finfet.sp"), nfet=frozenset({"nmos_lvt"}))
    path = CASES / "netlist_finfet.sp"
    with pytest.raises(NetlistError, match=f"^{re.escape(str(path))}:{line_of(path, 'M0 Y')}: model nmos_rvt"):
        read_cell(kit, "fin_inv")


def test_prepare_rewrites_for_ngspice(tmp_path):
    kit = case_kit("asap7", "netlist_finfet.sp")
    target = prepare(kit, "fin_inv", tmp_path)
    assert target == tmp_path / "asap7" / "cells" / "fin_inv.sp"
    lines = target.read_text().splitlines()
    assert "$" not in target.read_text()
    assert "NM0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3" in lines
    assert "NM1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3" in lines
    assert "x_PM_fin_inv%A vss A N_M0_g N_M1_g PM_fin_inv%A" in lines
    assert "r1 5 2 4.5" in lines
    assert [line for line in lines if line.startswith(".subckt")] == [
        ".subckt PM_fin_inv%A vss 5 2 3", ".subckt fin_inv VSS VDD A Y"]

    # dollar tokens stay where the kit keeps them
    kept = replace(kit, strip_dollar=False, rename_prefix="", drop_params=())
    text = prepare(kept, "fin_inv", tmp_path / "kept").read_text()
    assert "M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027" in text


def test_prepare_asap7_keeps_parasitics(asap7, tmp_path):
    target = prepare(asap7, AOI22, tmp_path)
    text = target.read_text()
    names = [name for name in read_subcircuits(asap7.netlist) if name.startswith(f"PM_{AOI22}%")]
    source = subckt_blocks(asap7.netlist, [AOI22] + names)
    prepared = subckt_blocks(target, [AOI22] + names)
    assert set(prepared) == set(source)
    for letter in "rc":
        expected = sum(element_count(lines, letter) for lines in source.values())
        assert sum(element_count(lines, letter) for lines in prepared.values()) == expected
    assert "$" not in text
    devices = [line for line in prepared[AOI22] if line.startswith("NM")]
    assert len(devices) == 8
    assert not any(re.search(r"\bW=", line, re.IGNORECASE) for line in devices)
    assert not any(line.startswith("+") for line in text.splitlines())

    # identical input gives identical bytes and leaves no temporary file
    again = prepare(asap7, AOI22, tmp_path / "other")
    assert again.read_bytes() == target.read_bytes()
    assert sorted(path.name for path in target.parent.iterdir()) == [f"{AOI22}.sp"]


def test_prepare_sky130(sky130, tmp_path):
    target = prepare(sky130, CLKINV, tmp_path)
    lines = target.read_text().splitlines()
    assert lines[1] == f".subckt {CLKINV} A VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends"
    assert sum(line.startswith("X") for line in lines) == 20
    assert "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in lines


def run_op(kit, corner, prepared, instance, sources, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit) + "\n")
    deck = [f"* {prepared.stem} operating point", *kit.model_lines(corner), f".include {prepared}", instance]
    deck += [f"V{net} {net} 0 {value}" for net, value in sources.items()]
    deck += [".op", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    found = re.search(r"^\s*y\s+(\S+)\s*$", output, re.MULTILINE)
    assert found, output
    return float(found.group(1))


@pytest.mark.ngspice
def test_prepared_asap7_runs_in_ngspice(asap7, tmp_path):
    target = prepare(asap7, AOI22, tmp_path / "build")
    vdd = asap7.corner("TT").vdd
    instance = f"X1 VSS VDD A1 A2 B2 B1 Y {AOI22}"
    high = run_op(asap7, "TT", target, instance, {"VSS": 0, "VDD": vdd, "A1": 0, "A2": 0, "B1": 0, "B2": 0},
                  tmp_path / "high")
    low = run_op(asap7, "TT", target, instance, {"VSS": 0, "VDD": vdd, "A1": vdd, "A2": vdd, "B1": 0, "B2": 0},
                 tmp_path / "low")
    assert high == pytest.approx(vdd, abs=0.01 * vdd)
    assert low == pytest.approx(0, abs=0.01 * vdd)


@pytest.mark.ngspice
def test_prepared_sky130_runs_in_ngspice(sky130, tmp_path):
    target = prepare(sky130, CLKINV, tmp_path / "build")
    vdd = sky130.corner("tt").vdd
    instance = f"X1 A VGND VNB VPB VPWR Y {CLKINV}"
    level = run_op(sky130, "tt", target, instance, {"A": 0, "VGND": 0, "VNB": 0, "VPB": vdd, "VPWR": vdd},
                   tmp_path / "run")
    assert level == pytest.approx(vdd, abs=0.01 * vdd)
