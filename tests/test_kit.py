"""Kit names and the command line's refusals"""

import pytest

from anark.cli import main
from anark.kit import KitError, kit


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
