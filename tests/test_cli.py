"""One-line errors of the command line"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from anark.kit import kit as open_kit

ROOT = Path(__file__).resolve().parent.parent
CELL = "DHLx1_ASAP7_75t_R"


def anark(*words, cwd, env=None):
    merged = {**os.environ, "PYTHONPATH": str(ROOT), "ANARK_WORKERS": "1", **(env or {})}
    for name, value in (env or {}).items():
        if value is None:
            merged.pop(name)
    return subprocess.run([sys.executable, "-m", "anark.cli", *words], cwd=cwd, env=merged,
                          capture_output=True, text=True, timeout=600)


def one_line_error(result, *phrases):
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0, result.stdout
    assert "Traceback" not in result.stderr
    assert len(lines) == 1, result.stderr
    for phrase in phrases:
        assert phrase in lines[0], lines[0]
    return lines[0]


@pytest.fixture(scope="module")
def discovered(tmp_path_factory):
    """A build folder holding DHLx1's simulated netlist and discovery."""
    folder = tmp_path_factory.mktemp("discovered")
    for stage in ("netlist", "discover"):
        result = anark(stage, CELL, cwd=folder)
        assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture
def work(discovered, tmp_path):
    shutil.copytree(discovered / "build", tmp_path / "build")
    return tmp_path


def test_lower_case_name_is_refused(tmp_path):
    print("cli: a cell name in another spelling is refused at the netlist stage")
    result = anark("netlist", CELL.lower(), cwd=tmp_path)
    one_line_error(result, CELL.lower(), CELL)
    assert not (tmp_path / "build" / "netlists").exists()


def test_truncated_kit_liberty(work):
    print("cli: a truncated kit Liberty gives one line naming it")
    kit = open_kit()
    flow = work / "flow"
    copy = flow / kit.seq_liberty.relative_to(kit.flow_home)
    copy.parent.mkdir(parents=True)
    text = kit.seq_liberty.read_text()
    copy.write_text(text[: len(text) // 2])
    result = anark("arcs", CELL, cwd=work, env={"FLOW_HOME": str(flow)})
    one_line_error(result, str(copy))


def test_truncated_stage_file(work):
    print("cli: a truncated discovery.json is named with what to do")
    path = work / "build" / "cells" / CELL / "discovery.json"
    path.write_text(path.read_text()[:100])
    result = anark("arcs", CELL, cwd=work)
    one_line_error(result, "build/cells/DHLx1_ASAP7_75t_R/discovery.json", "rerun anark discover")


def test_torn_cache(work):
    print("cli: a torn cache file is named, with the advice to delete it")
    cache = work / "build" / "cache" / f"{CELL}.tt.sqlite"
    cache.parent.mkdir(parents=True)
    cache.write_bytes(b"SQLite format 3\0" + b"\xff" * 300)
    result = anark("arcs", CELL, cwd=work)
    one_line_error(result, str(Path("build") / "cache" / f"{CELL}.tt.sqlite"), "delete")


def test_build_folder_that_cannot_be_written(work):
    print("cli: a build path that is a file gives one line naming it")
    blocked = work / "blocked"
    blocked.write_text("not a folder\n")
    result = anark("--build", "blocked", "netlist", CELL, cwd=work)
    one_line_error(result, "blocked")


@pytest.mark.parametrize("value", ["0", "-1", "2.5", "abc"])
def test_bad_worker_count(work, value):
    print(f"cli: ANARK_WORKERS={value} is refused on one line")
    result = anark("arcs", CELL, cwd=work, env={"ANARK_WORKERS": value})
    one_line_error(result, "ANARK_WORKERS", repr(value))


@pytest.mark.parametrize("library", ["/nonexistent/libngspice.so", "/bin/ls"])
def test_bad_libngspice(work, library):
    print(f"cli: ANARK_LIBNGSPICE={library} is refused on one line")
    result = anark("arcs", CELL, cwd=work, env={"ANARK_LIBNGSPICE": library})
    one_line_error(result, "ANARK_LIBNGSPICE", library)


def test_empty_arcs_file_fails_timing(work):
    print("cli: an arcs.json with no arcs fails the timing stage, naming what discovery derives")
    (work / "build" / "cells" / CELL / "arcs.json").write_text('{"arcs": [], "confirmation": []}\n')
    result = anark("timing", CELL, cwd=work)
    line = one_line_error(result, "arcs.json does not match discovery.json", "CLK to Q", "D to Q")
    assert "rerun anark arcs" in line.lower()
    assert not (work / "build" / "cells" / CELL / "tables.json").exists()
    assert not (work / "build" / "run").exists()
