"""Signoff configurations of the project"""

import tomllib
from pathlib import Path

import pytest

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"


@pytest.mark.parametrize("name", ["anark.toml", "anark.full.toml"])
def test_signoff_writes_its_own_netlist(name):
    print(f"signoff config: {name} leaves the netlist to signoff, so Anark's netlist code is not judged by itself")
    config = tomllib.loads((SIGNOFF / name).read_text())
    assert "netlist" not in config["library"]
    assert all("netlist" not in cell for cell in config.get("cell", []))
