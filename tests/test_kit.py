"""Kit names and the command line's refusals"""

import pytest

from anark.cli import main
from anark.formats.lef import cell_area, lef_path
from anark.kit import KitError, cells_flavour, flavour_of, kit
from anark.liberty.build import library_name


def test_kit_paths_exist():
    print("kit: asap7 files are on the machine")
    found = kit().check()
    assert found.netlist.name == "asap7sc7p5t_28_R.sp"
    assert found.corner.vdd == 0.7 and found.corner.temp == 25


@pytest.mark.parametrize("name,flavour,corner", [("nokit", "R", "tt"), ("asap7", "Q", "tt"), ("asap7", "R", "nocorner")])
def test_wrong_names_fail(name, flavour, corner):
    print(f"kit: {name} {flavour} {corner} is refused")
    with pytest.raises(KitError):
        kit(name, flavour, corner)


def test_command_refuses_wrong_kit(capsys):
    print("kit: the command exits 2 on a wrong kit")
    assert main(["--kit", "nokit", "netlist", "DFFHQNx2_ASAP7_75t_R"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_command_refuses_absent_cell(tmp_path, monkeypatch, capsys):
    print("kit: the command refuses a cell the kit lacks")
    monkeypatch.chdir(tmp_path)
    assert main(["netlist", "ASYNC_DFFHx1_ASAP7_75t_R"]) == 1
    error = capsys.readouterr().err
    assert "ASYNC_DFFHx1_ASAP7_75t_R" in error
    assert not (tmp_path / "build" / "netlists" / "ASYNC_DFFHx1_ASAP7_75t_R.sp").exists()


# Flavours from the cell's suffix

@pytest.mark.parametrize("cell,flavour", [
    ("DFFHQNx1_ASAP7_75t_R", "R"), ("DFFHQNx1_ASAP7_75t_L", "L"), ("DFFHQNx1_ASAP7_75t_SL", "SL"),
    ("dffhqnx1_asap7_75t_sl", "SL"),
])
def test_flavour_from_suffix(cell, flavour):
    print(f"kit: {cell} is of flavour {flavour}")
    assert flavour_of(cell) == flavour


@pytest.mark.parametrize("cell", ["DFFHQNx1_ASAP7_75t", "DFFHQNx1_ASAP7_75t_Q", "DFF_CASE_RL"])
def test_cell_without_flavour_refused(cell):
    with pytest.raises(KitError, match="none of the flavour suffixes"):
        flavour_of(cell)


def test_cells_of_two_flavours_refused():
    print("kit: one command names cells of one flavour")
    assert cells_flavour(["DHLx1_ASAP7_75t_SL", "ICGx1_ASAP7_75t_SL"]) == "SL"
    assert cells_flavour([]) is None
    with pytest.raises(KitError, match="more than one flavour"):
        cells_flavour(["DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_L"])
    with pytest.raises(KitError, match="more than one flavour"):
        cells_flavour(["DHLx1_ASAP7_75t_L", "DHLx1_ASAP7_75t_R"])


@pytest.mark.parametrize("flavour,threshold", [("R", "RVT"), ("L", "LVT"), ("SL", "SLVT")])
def test_flavour_files(flavour, threshold):
    print(f"kit: flavour {flavour} reads its own netlist, SEQ Liberty, LEF and library name")
    found = kit(flavour=flavour).check()
    assert found.netlist.name == f"asap7sc7p5t_28_{flavour}.sp"
    assert found.seq_liberty.name == f"asap7sc7p5t_SEQ_{threshold}_TT_nldm_220123.lib"
    assert lef_path(flavour).name.startswith(f"asap7sc7p5t_28_{flavour}_1x_")
    assert library_name(found) == f"asap7sc7p5t_anark_SEQ_{threshold}_TT"
    assert cell_area(f"DFFHQNx1_ASAP7_75t_{flavour}") > 0


def test_command_opens_the_cell_flavour(tmp_path, monkeypatch):
    print("kit: the netlist stage of an SL cell reads the SL netlist")
    monkeypatch.chdir(tmp_path)
    assert main(["netlist", "DHLx1_ASAP7_75t_SL"]) == 0
    text = (tmp_path / "build" / "netlists" / "DHLx1_ASAP7_75t_SL.sp").read_text()
    assert "asap7sc7p5t_28_SL.sp" in text and "nmos_slvt" in text and "nmos_rvt" not in text


def test_command_refuses_two_flavours(capsys):
    print("kit: merge refuses cells of two flavours")
    assert main(["merge", "DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_L"]) == 2
    assert "more than one flavour" in capsys.readouterr().err
