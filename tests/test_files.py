"""Build paths and whole-file writes"""

import errno
import os

import pytest

from anark.files import Build, StageFileError, load_json, save_json, write_text


def test_failed_write_keeps_the_old_file(tmp_path, monkeypatch):
    print("files: a write that fails before its rename leaves the old file and no scratch file")
    target = tmp_path / "tables.json"
    target.write_text('{"old": 1}\n')

    def full(handle):
        raise OSError(errno.ENOSPC, "No space left on device")

    monkeypatch.setattr(os, "fsync", full)
    with pytest.raises(OSError):
        save_json(target, {"new": [0.0] * 2000})
    assert target.read_text() == '{"old": 1}\n'
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tables.json"]


def test_write_replaces_by_rename(tmp_path):
    print("files: the new file arrives whole under a new inode")
    target = tmp_path / "cell.lib"
    target.write_text("old\n")
    before = target.stat().st_ino
    write_text(target, "new\n")
    assert target.read_text() == "new\n"
    assert target.stat().st_ino != before
    assert oct(target.stat().st_mode & 0o777) == "0o644"


def test_truncated_json_names_its_file(tmp_path):
    print("files: a truncated stage file is named with what to do")
    path = tmp_path / "arcs.json"
    path.write_text('{"arcs": [')
    with pytest.raises(StageFileError) as raised:
        load_json(path, "arcs")
    message = str(raised.value)
    assert str(path) in message and "rerun anark arcs" in message and "\n" not in message


def test_missing_json_names_the_stage(tmp_path):
    print("files: a missing stage file names the stage that writes it")
    with pytest.raises(StageFileError, match="run anark timing first"):
        load_json(tmp_path / "tables.json", "timing")


def test_build_paths(tmp_path):
    print("files: every stage file has its own path under the build folder")
    build = Build(tmp_path)
    cell = "DHLx1_ASAP7_75t_R"
    assert build.netlist(cell) == tmp_path / "netlists" / f"{cell}.sp"
    assert build.discovery(cell) == tmp_path / "cells" / cell / "discovery.json"
    assert build.arcs(cell) == tmp_path / "cells" / cell / "arcs.json"
    assert build.tables(cell) == tmp_path / "cells" / cell / "tables.json"
    assert build.constraints(cell, "full") == tmp_path / "cells" / cell / "constraints.full.json"
    assert build.gate(cell, "sample") == tmp_path / "cells" / cell / "gate.sample.json"
    assert build.findings(cell, "full") == tmp_path / "cells" / cell / "findings.full.txt"
    assert build.cache(cell, "tt") == tmp_path / "cache" / f"{cell}.tt.sqlite"
    assert build.run(cell) == tmp_path / "run" / cell
    assert build.cell_library("sample", cell) == tmp_path / "lib" / "sample" / "cells" / f"{cell}.lib"
    assert build.library_folder("full") == tmp_path / "lib" / "full"
