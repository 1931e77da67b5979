"""Netlist reader, finger merging and the simulated netlist"""

import re
from pathlib import Path

import pytest

from anark.kit import kit
from anark.netlist import (
    Cell,
    CellNotFound,
    Device,
    NetlistError,
    merge_fingers,
    read_cell,
    write_simulated,
)
from anark.netlist.reader import parse_value

CASES = Path(__file__).parent / "cases"
KIT_NETLIST = kit().netlist
FLOP = "DFFHQNx2_ASAP7_75t_R"
LOW_FLOP = "DFFLQNx1_ASAP7_75t_R"
SCHEMATIC_NETS = {
    "CLK", "D", "QN", "VDD", "VSS", "clkn", "clkp", "db",
    "m1", "m2", "mf0", "mf1", "s1", "s2", "sf0", "sf1",
}


def cards(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def output_stage(devices):
    return [device for device in devices if "QN" in (device.drain, device.source)]


@pytest.fixture(scope="module")
def kit_cells():
    cells = {name: read_cell(KIT_NETLIST, name) for name in (FLOP, LOW_FLOP)}
    print(f"read {FLOP} and {LOW_FLOP} from {KIT_NETLIST}")
    return cells


# Hand-written schematics

@pytest.mark.parametrize("case, name", [("dff_rise.cdl", "DFFR_CASE"), ("dff_fall.cdl", "DFFF_CASE")])
def test_schematic_flop(case, name):
    cell = read_cell(CASES / case, name)
    print(f"{name}: {len(cell.devices)} devices, nets {' '.join(cell.nets)}")
    assert cell.name == name
    assert cell.ports == ["CLK", "D", "QN", "VDD", "VSS"]
    assert cell.signal_ports == ["CLK", "D", "QN"]
    assert len(cell.devices) == 26
    assert set(cell.nets) == SCHEMATIC_NETS
    first = cell.devices[0]
    assert (first.name, first.kind, first.model, first.nfin) == ("MC0", "nmos", "nmos_rvt", 2)
    assert first.length == pytest.approx(20e-9, rel=1e-12)


@pytest.mark.parametrize("case, name", [("dff_rise.cdl", "DFFR_CASE"), ("dff_fall.cdl", "DFFF_CASE")])
def test_schematic_fingers(case, name):
    merged = merge_fingers(read_cell(CASES / case, name))
    print(f"{name}: {len(merged)} devices after merging")
    assert len(merged) == 24
    stage = {device.kind: device for device in output_stage(merged)}
    assert set(stage) == {"nmos", "pmos"}
    assert (stage["nmos"].name, stage["nmos"].nfin, stage["nmos"].fingers) == ("MO0", 6, 2)
    assert (stage["pmos"].name, stage["pmos"].nfin, stage["pmos"].fingers) == ("MO2", 6, 2)


def test_fingers_swapped_and_apart():
    print("merging fingers with drain and source swapped")
    first = Device("M1", "nmos", "nmos_rvt", "Y", "A", "VSS", "VSS", nfin=2)
    swapped = Device("M2", "nmos", "nmos_rvt", "VSS", "A", "Y", "VSS", nfin=3)
    for order in ([first, swapped], [swapped, first]):
        cell = Cell("PAIR", ["A", "Y", "VDD", "VSS"], list(order))
        merged = merge_fingers(cell)
        assert len(merged) == 1
        assert (merged[0].name, merged[0].nfin, merged[0].fingers) == (order[0].name, 5, 2)
    assert first.nfin == 2 and swapped.nfin == 3

    print("keeping fingers apart that differ in gate, model or length")
    others = [
        Device("M3", "nmos", "nmos_rvt", "Y", "B", "VSS", "VSS", nfin=2),
        Device("M4", "nmos", "nmos_lvt", "Y", "A", "VSS", "VSS", nfin=2),
        Device("M5", "nmos", "nmos_rvt", "Y", "A", "VSS", "VSS", nfin=2, length=4e-8),
    ]
    cell = Cell("APART", ["A", "B", "Y", "VDD", "VSS"], [first, *others])
    assert [device.nfin for device in merge_fingers(cell)] == [2, 2, 2, 2]


# Failures

def test_garbled_line():
    print("reading a cell whose second device card is cut short")
    with pytest.raises(NetlistError) as caught:
        read_cell(CASES / "garbled.cdl", "GARBLED_CASE")
    message = str(caught.value)
    assert "garbled.cdl:4:" in message
    assert "MP0 Y VDD l=20n nfin=2" in message


def test_bad_fin_count():
    print("reading a device with a fractional fin count")
    with pytest.raises(NetlistError, match=r"garbled\.cdl:9: nfin 2\.5"):
        read_cell(CASES / "garbled.cdl", "FRACTIONAL_FIN_CASE")


def test_absent_cell():
    for path in (CASES / "dff_rise.cdl", KIT_NETLIST):
        print(f"asking {path.name} for ASYNC_DFFHx1_ASAP7_75t_R")
        with pytest.raises(CellNotFound) as caught:
            read_cell(path, "ASYNC_DFFHx1_ASAP7_75t_R")
        assert "ASYNC_DFFHx1_ASAP7_75t_R" in str(caught.value)
        assert str(path) in str(caught.value)


def test_missing_file():
    print("reading from a file that does not exist and from an unknown form")
    with pytest.raises(NetlistError, match="cannot read"):
        read_cell(CASES / "nokit.sp", FLOP)
    with pytest.raises(NetlistError, match="unknown netlist form"):
        read_cell(CASES / "make_flops.py", FLOP)


def test_values():
    print("parsing SPICE numbers with scale suffixes")
    assert parse_value("162.00n") == pytest.approx(162e-9, rel=1e-12)
    assert parse_value("20n") == 2e-8
    assert parse_value("0.00905618f") == pytest.approx(9.05618e-18, rel=1e-12)
    assert parse_value("2e-08") == 2e-8
    assert parse_value("1Meg") == 1e6
    assert parse_value("3") == 3.0
    for text in ("abc", "1.2.3", ""):
        with pytest.raises(ValueError):
            parse_value(text)


# PM pieces

def test_pm_stub_piece():
    print("reading an extracted cell whose PM has a piece on capacitors only")
    cell = read_cell(CASES / "pm_pieces.sp", "INV_STUB")
    assert cell.ports == ["VSS", "VDD", "A", "Y"]
    assert set(cell.nets) == {"A", "Y", "VDD", "VSS", "N_M2_d"}
    assert [(device.name, device.gate, device.drain) for device in cell.devices] == [
        ("M0", "A", "Y"), ("M1", "A", "Y"), ("M2", "A", "N_M2_d")
    ]


def test_pm_split_piece():
    print("reading an extracted cell whose PM splits between two devices")
    with pytest.raises(NetlistError, match=r"pm_pieces\.sp:34: PM_INV_SPLIT%A splits into 2"):
        read_cell(CASES / "pm_pieces.sp", "INV_SPLIT")


def test_resistor_floor(tmp_path):
    print("writing the small extracted cell with resistors around the floor")
    out = write_simulated(CASES / "pm_pieces.sp", "INV_STUB", tmp_path / "INV_STUB.sp")
    text = out.read_text()
    resistors = {(line.split()[0], line.split()[3]) for line in cards(text) if line[0] in "rR"}
    assert resistors == {("r1", "0.05"), ("r2", "0.05"), ("r1", "0.051")}
    assert "+ nfin=2 $X=0.08 $Y=0.189" in text
    assert "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08\n" in text


# Kit cells

@pytest.mark.parametrize("name", [FLOP, LOW_FLOP])
def test_kit_flop(kit_cells, name):
    cell = kit_cells[name]
    print(f"{name}: {len(cell.devices)} devices, nets {' '.join(cell.nets)}")
    assert cell.ports == ["VSS", "VDD", "CLK", "D", "QN"]
    assert {"CLK", "D", "QN", "VDD", "VSS"} <= set(cell.nets)
    assert not [net for net in cell.nets if net.startswith("N_")]
    assert all(device.length == 2e-8 for device in cell.devices)
    assert {device.bulk for device in cell.devices if device.kind == "nmos"} == {"VSS"}
    assert {device.bulk for device in cell.devices if device.kind == "pmos"} == {"VDD"}


def test_kit_flop_fingers(kit_cells):
    cell = kit_cells[FLOP]
    assert len(cell.devices) == 26
    assert len(output_stage(cell.devices)) == 4
    stage = output_stage(merge_fingers(cell))
    print(f"{FLOP}: output stage after merging {[(device.name, device.nfin) for device in stage]}")
    assert sorted((device.kind, device.nfin, device.fingers) for device in stage) == [
        ("nmos", 6, 2), ("pmos", 6, 2)
    ]
    assert len(merge_fingers(cell)) == 24


def test_kit_simulated(kit_cells, tmp_path):
    out = write_simulated(KIT_NETLIST, FLOP, tmp_path / "netlists" / f"{FLOP}.sp")
    text = out.read_text()
    print(f"wrote {out.name}: {len(text.splitlines())} lines")
    first = text.splitlines()[0]
    assert first.startswith("*") and "anark.netlist" in first and str(KIT_NETLIST) in first

    # Check the three edits
    joined = cards(text)
    devices = [card for card in joined if card[0] in "MmNn"]
    assert len(devices) == 26 and all(card.startswith("NM") for card in devices)
    assert not re.search(r"(?<![$\w])[Ww]=", text)
    values = [parse_value(card.split()[3]) for card in joined if card[0] in "rR"]
    assert values and min(values) >= 0.05
    assert values.count(0.05) > 0
    assert len([card for card in joined if card.lower().startswith(".subckt")]) == 16

    # Read the written netlist back
    again = read_cell(out, FLOP)
    original = kit_cells[FLOP]
    assert again.ports == original.ports
    assert [(device.name, device.drain, device.gate, device.source, device.nfin) for device in again.devices] == [
        ("N" + device.name, device.drain, device.gate, device.source, device.nfin) for device in original.devices
    ]
