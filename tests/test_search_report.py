"""Search cost, limit moves and CI projection of the bench report"""

from pathlib import Path

import pytest

from anark.formats.liberty_reader import parse_liberty
from anark.reports.search import (
    SearchReportError, cell_rows, landed_counts, largest_moves, points, projection, step_seconds,
)

CASES = Path(__file__).parent / "cases" / "search"


def library(setup, pulse):
    rows = ", ".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in setup)
    return parse_liberty(f"""library (case) {{
  cell (CELL_X) {{
    pin (D) {{
      direction : input;
      timing () {{
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (c2) {{
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ({rows});
        }}
      }}
    }}
    pin (CLK) {{
      direction : input;
      timing () {{
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (c1) {{
          index_1 ("5, 20");
          values ("{pulse[0]:g}, {pulse[1]:g}");
        }}
      }}
    }}
  }}
}}
""")


def test_landed_counts_read_the_search_rows():
    print("report: the landed bench report gives setup_hold and min_pulse_width decks")
    counts = landed_counts(CASES / "landed_bench.md")
    assert counts[("CELL_X", "setup_hold")]["decks"] == 40
    assert counts[("CELL_X", "min_pulse_width")]["decks"] == 20
    assert ("CELL_X", "delay") not in counts


@pytest.mark.parametrize("text", ["# Benchmark\n\nno table\n", "| CELL_X | setup_hold | many | 0 | 1 | 1 |\n"])
def test_garbled_landed_report_fails(tmp_path, text):
    print("report: a landed report with no readable search row is an error")
    path = tmp_path / "bench.md"
    path.write_text(text)
    with pytest.raises(SearchReportError):
        landed_counts(path)


@pytest.mark.parametrize("first,second", [(0.31, 0.05), (0.05, 0.31)])
def test_largest_move_in_both_orders(first, second):
    print(f"report: moves of {first} and {second} ps in two tables, the larger is reported first")
    landed = library([[1, 2], [3, 4]], [10, 20])
    built = {"CELL_X": library([[1, 2 + first], [3, 4]], [10, 20 - second])}
    moves = largest_moves(built, landed, ["CELL_X"])
    assert moves[0]["move"] == pytest.approx(max(first, second))
    assert moves[1]["move"] == pytest.approx(min(first, second))


def test_moves_of_different_tables_fail():
    print("report: a built library without a landed table is an error")
    landed = library([[1, 2], [3, 4]], [10, 20])
    built = parse_liberty("library (case) { cell (CELL_X) { pin (D) { direction : input; } } }")
    with pytest.raises(SearchReportError):
        largest_moves({"CELL_X": built}, landed, ["CELL_X"])


def test_points_of_each_kind():
    print("report: a 2 by 2 setup table and a 3-point pulse table")
    entries = [
        {"timing_type": "setup_rising", "tables": {"rise_constraint": {"values": [[1, 2], [3, 4]]}}},
        {"timing_type": "min_pulse_width", "tables": {"rise_constraint": {"values": [1, 2, 3]}}},
    ]
    assert points(entries, "setup_hold") == 4
    assert points(entries, "min_pulse_width") == 3


def test_step_times_and_a_missing_log_section(tmp_path):
    print("report: step times come from the start and end lines; a log without them is an error")
    log = tmp_path / "build.log"
    log.write_text("== step test started at 100\nrunning\n== step test ended at 160\n== step sample started at 160\n")
    assert step_seconds(log) == {"test": 60}
    log.write_text("nothing timed\n")
    with pytest.raises(SearchReportError):
        step_seconds(log)


def test_projection_by_hand():
    print("report: 600 s of pytest, 90 s of fixed points and the budgets of the parts not built")
    steps = {"test": 600, "survey-r": 60, "sample": 1200, "signoff": 600, "fixed": 90, "stats": 6, "pending": 0}
    lines = projection(steps, 2)
    table = {line.split(" | ")[0].lstrip("| "): float(line.split(" | ")[1]) for line in lines if line.startswith("| ")
             and not line.startswith("| Step") and not line.startswith("| ---")}
    assert table["venv, install and pytest"] == pytest.approx(10.0)
    assert table["fixed constraint points of DFFASRHQNx1, ICGx2 and SDFHx1 from the committed library"] == pytest.approx(1.5)
    assert table["total"] == pytest.approx((600 + 60 + 1200 + 600 + 90 + 6) / 60 + 9 + 4 + 2, abs=0.2)
    with pytest.raises(SearchReportError):
        projection({"test": 1}, 2)
    without_pending = {step: seconds for step, seconds in steps.items() if step != "pending"}
    with pytest.raises(SearchReportError, match="pending"):
        projection(without_pending, 2)


def test_cell_new_to_the_landed_build_is_listed_apart():
    print("report: a cell the landed build measured no constraint of is listed, not compared; one it"
          " measured must have its landed rows")
    record = {"entries": [
        {"timing_type": "setup_rising", "tables": {"rise_constraint": {"values": [[1, 2], [3, 4]]}}},
        {"timing_type": "min_pulse_width", "tables": {"rise_constraint": {"values": [1, 2]}}},
    ], "kinds": {"setup_hold": {"decks_run": 20}, "min_pulse_width": {"decks_run": 8}}}
    empty = parse_liberty("library (case) { cell (CELL_X) { area : 1; } }")
    totals = {"setup_hold": [0, 0, 0], "min_pulse_width": [0, 0, 0]}
    lines = cell_rows("CELL_X", record, {}, empty, "landed.md", totals)
    assert lines == ["| CELL_X | setup_hold | 4 | 20 | 5.00 | none | not measured in the landed build |",
                     "| CELL_X | min_pulse_width | 2 | 8 | 4.00 | none | not measured in the landed build |"]
    assert totals == {"setup_hold": [0, 0, 0], "min_pulse_width": [0, 0, 0]}

    counts = {("CELL_X", "setup_hold"): {"decks": 24}, ("CELL_X", "min_pulse_width"): {"decks": 10}}
    lines = cell_rows("CELL_X", record, counts, library([[1, 2], [3, 4]], [1, 2]), "landed.md", totals)
    assert lines[0] == "| CELL_X | setup_hold | 4 | 20 | 5.00 | 24 | 6.00 |"
    assert totals == {"setup_hold": [4, 20, 24], "min_pulse_width": [2, 8, 10]}
    with pytest.raises(SearchReportError, match="no setup_hold row for CELL_X"):
        cell_rows("CELL_X", record, {}, library([[1, 2], [3, 4]], [1, 2]), "landed.md", totals)
