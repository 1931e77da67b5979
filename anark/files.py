"""Build folder paths and safe writes"""

import json
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from anark.errors import AnarkError


class StageFileError(AnarkError):
    pass


@dataclass(frozen=True)
class Build:
    root: Path = Path("build")

    def cell(self, cell):
        return Path(self.root) / "cells" / cell

    def netlist(self, cell):
        return Path(self.root) / "netlists" / f"{cell}.sp"

    def cache(self, cell, corner):
        return Path(self.root) / "cache" / f"{cell}.{corner}.sqlite"

    def run(self, cell):
        return Path(self.root) / "run" / cell

    def library_folder(self, profile):
        return Path(self.root) / "lib" / profile

    def cell_library(self, profile, cell):
        return self.library_folder(profile) / "cells" / f"{cell}.lib"

    def discovery(self, cell):
        return self.cell(cell) / "discovery.json"

    def arcs(self, cell):
        return self.cell(cell) / "arcs.json"

    def tables(self, cell):
        return self.cell(cell) / "tables.json"

    def constraints(self, cell, profile):
        return self.cell(cell) / f"constraints.{profile}.json"

    def gate(self, cell, profile):
        return self.cell(cell) / f"gate.{profile}.json"

    def findings(self, cell, profile):
        return self.cell(cell) / f"findings.{profile}.txt"


def write_text(path, text):
    """Write a file whole or not at all: a scratch file in the same folder, then a rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(scratch, 0o644)
        os.replace(scratch, path)
    except BaseException:
        Path(scratch).unlink(missing_ok=True)
        raise
    return path


def save_json(path, data, announce=True):
    path = write_text(path, json.dumps(data, indent=1, sort_keys=True) + "\n")
    if announce:
        print(f"wrote {path}")
    return path


def load_json(path, stage=None):
    path = Path(path)
    rerun = f"run anark {stage} first" if stage else "run the stage that writes it first"
    if not path.is_file():
        raise StageFileError(f"{path} is missing: {rerun}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        fix = f"rerun anark {stage}" if stage else "rerun the stage that writes it"
        raise StageFileError(f"{path} is not whole JSON ({error}): delete it and {fix}") from None
