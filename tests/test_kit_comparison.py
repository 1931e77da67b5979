"""Kit comparison report"""

import json
import shutil
from pathlib import Path

import pytest

from anark.errors import AnarkError
from anark.reports.kit_comparison import PERCENT_EDGES, PICOSECOND_EDGES, Entry, histogram, kit_comparison_report, worst

CASE = Path(__file__).parent / "cases" / "kit_comparison"
FIXTURE = Path(__file__).parent / "fixtures" / "kit_comparison"


def copy_case(tmp_path):
    folder = tmp_path / "anark"
    shutil.copytree(CASE, folder)
    return folder


def histogram_row(text, title, label):
    """The counts of one bin row in the histogram under title."""
    part = text.split(f"### Histogram of {title}")[1]
    row = next(line for line in part.splitlines() if line.startswith(f"| {label} |"))
    return [int(cell) for cell in row.strip("|").split("|")[1:]]


def test_bins_take_their_lower_edge():
    print("kit comparison: values at and just past bin edges")
    counts = histogram([4.99, 5.0, 5.01, -0.01, 0.0, -25.01, 25.0, 1e9], PERCENT_EDGES)
    assert len(counts) == len(PERCENT_EDGES) + 1
    assert sum(counts) == 8
    assert counts[0] == 1
    assert counts[-1] == 2
    assert counts[PERCENT_EDGES.index(5)] == 1
    assert counts[PERCENT_EDGES.index(5) + 1] == 2
    assert counts[PERCENT_EDGES.index(0)] == 1
    assert counts[PERCENT_EDGES.index(0) + 1] == 1
    assert histogram([-50, -50.01, 50, 49.99], PICOSECOND_EDGES)[:2] == [1, 1]


@pytest.mark.parametrize("errors, expected", [([-12.0, 11.0], -12.0), ([11.0, -12.0], -12.0),
                                              ([13.0, -9.0], 13.0), ([-9.0, 13.0], 13.0)])
def test_worst_is_the_largest_magnitude_in_either_order(errors, expected):
    print(f"kit comparison: worst of {errors}")
    entries = [Entry("cell_rise", f"entry {at}", error) for at, error in enumerate(errors)]
    entries.insert(1, Entry("cell_rise", "blank", None, "kit_ps is empty"))
    assert worst(entries).error == expected


def test_hand_written_case(tmp_path, capsys):
    print("kit comparison: hand-written csv and report.json")
    out = tmp_path / "reports" / "kit-comparison.md"
    assert kit_comparison_report(copy_case(tmp_path), out, run="Made from the hand-written case.") == 0
    text = out.read_text()
    assert "Made from the hand-written case." in text
    assert "`models/reference.tt.csv`" in text and "`report.json`" in text
    kit, ngspice = text.split("## Against signoff's simulation")

    # summary rows against the kit
    assert "| cell_rise | 5 | 0 | +4.99% | 5.01% | -12.00% | DFFHQNx2_ASAP7_75t_R CLK-QN cell_rise [1 0] |" in kit
    assert "| cell_fall | 3 | 1 | -0.50% | 11.50% | -12.00% | DFFHQNx2_ASAP7_75t_R CLK-QN cell_fall [0 1] |" in kit
    assert "| rise_transition | 2 | 0 | +2.00% | 11.00% | +13.00% | DFFHQNx2_ASAP7_75t_R CLK-QN rise_transition [0 0] |" in kit
    assert "| fall_transition | 3 | 1 | +2.00% | 11.00% | +13.00% | DFFHQNx2_ASAP7_75t_R CLK-QN fall_transition [0 1] |" in kit
    assert "| setup_rising | 4 | 0 | +0.95 ps | 3.50 ps | -58.00 ps | DFFHQNx2_ASAP7_75t_R CLK-D fall_constraint [0 1] |" in kit
    assert "| hold_falling | 2 | 0 | +30.25 ps | 30.25 ps | +60.50 ps | DFFHQNx2_ASAP7_75t_R CLK-D rise_constraint [0 0] |" in kit

    # histogram rows against the kit
    delays = "delay and slew error (%)"
    assert histogram_row(kit, delays, "2 to 5") == [2, 0, 0, 0]
    assert histogram_row(kit, delays, "5 to 10") == [1, 0, 0, 0]
    assert histogram_row(kit, delays, "-25 to -10") == [1, 1, 0, 0]
    assert histogram_row(kit, delays, "10 to 25") == [1, 1, 1, 1]
    assert histogram_row(kit, delays, "-10 to -5") == [0, 0, 1, 1]
    constraints = "constraint error (ps)"
    assert histogram_row(kit, constraints, "below -50") == [0, 1]
    assert histogram_row(kit, constraints, "-1 to 0") == [0, 1]
    assert histogram_row(kit, constraints, "0 to 1") == [1, 0]
    assert histogram_row(kit, constraints, "2 to 5") == [0, 1]
    assert histogram_row(kit, constraints, "5 to 10") == [0, 1]
    assert histogram_row(kit, constraints, "50 or more") == [1, 0]

    # rows that carry no value
    assert "- cell_fall DFFHQNx2_ASAP7_75t_R CLK-QN cell_fall [1 0]: the kit gives 0 ps" in kit
    assert "- fall_transition DFFHQNx2_ASAP7_75t_R CLK-QN fall_transition [1 0]: own_ps is empty" in kit

    # against ngspice, at corner tt only
    assert "This happened for 2 of 6 entries." in ngspice
    assert "| cell_rise | 2 | 0 | -1.42% | 2.42% | -3.85% | DFFHQNx2_ASAP7_75t_R/tt/delay/CLK-QN/rise/between |" in ngspice
    assert "| cell_fall | 2 | 1 | +4.00% | 4.00% | +4.00% | DFFHQNx2_ASAP7_75t_R/tt/delay/CLK-QN/fall |" in ngspice
    assert "| rise_transition | 1 | 0 | +1.50% |" in ngspice
    assert "| fall_transition | 1 | 0 | -4.00% |" in ngspice
    assert histogram_row(ngspice, delays, "1 to 2") == [1, 0, 1, 0]
    assert histogram_row(ngspice, delays, "-5 to -2") == [1, 0, 0, 1]
    assert histogram_row(ngspice, delays, "2 to 5") == [0, 1, 0, 0]
    assert "- cell_fall DFFHQNx2_ASAP7_75t_R/tt/delay/CLK-QN/fall/between: ngspice_ps is empty" in ngspice
    assert "/ss/" not in text
    assert f"wrote {out}" in capsys.readouterr().out


def test_real_run_excerpt(tmp_path):
    print("kit comparison: excerpt of the signoff run of commit 924f085")
    out = tmp_path / "kit-comparison.md"
    assert kit_comparison_report(FIXTURE, out) == 0
    text = out.read_text()
    kit, ngspice = text.split("## Against signoff's simulation")
    assert "signoff 1.6c for the run anark (verdict PASS)" in text
    assert "| min_pulse_width | 20 | 0 | -26.66 ps | 26.66 ps | -235.73 ps | DFFLQNx1_ASAP7_75t_R CLK-CLK rise_constraint [4] |" in kit
    assert "| hold_rising | 4 | 0 | -2.43 ps |" in kit and "| +6.27 ps | DFFHQNx2_ASAP7_75t_R CLK-D fall_constraint [4 4] |" in kit
    assert "| cell_rise | 8 | 0 | +4.05% |" in kit
    assert histogram_row(kit, "constraint error (ps)", "below -50")[2] == 8
    assert "This happened for 0 of 32 entries." in ngspice
    assert "| cell_rise | 8 | 0 | -0.29% | 0.29% | -1.44% | DHLx1_ASAP7_75t_R/tt/delay/D-Q/rise |" in ngspice
    assert "Entries without a value" not in text


def test_pipe_in_an_arc_name_is_escaped(tmp_path):
    print("kit comparison: a when condition with | in the worst entry")
    folder = copy_case(tmp_path)
    path = folder / TABLE
    path.write_text(path.read_text().replace("CLK-QN,rising_edge,cell_rise,1 0", "CLK-QN@SE|D,rising_edge,cell_rise,1 0"))
    out = tmp_path / "kit-comparison.md"
    kit_comparison_report(folder, out)
    assert "| -12.00% | DFFHQNx2_ASAP7_75t_R CLK-QN@SE\\|D cell_rise [1 0] |" in out.read_text()


def blank_own(text):
    header, *rows = text.splitlines()
    return "\n".join([header] + [",".join(row.split(",")[:5] + ["", row.split(",")[6]]) for row in rows]) + "\n"


def items_of(text):
    return json.loads(text)["checks"]["arcs"]["items"]


def with_items(text, items):
    data = json.loads(text)
    data["checks"]["arcs"]["items"] = items
    return json.dumps(data)


TABLE = "models/reference.tt.csv"
RUN = "report.json"
GARBLED = {
    "csv missing": (TABLE, None, "is missing"),
    "report missing": (RUN, None, "is missing"),
    "no kit_ps column": (TABLE, lambda text: "\n".join(line.rsplit(",", 1)[0] for line in text.splitlines()), "no column kit_ps"),
    "unparsed own_ps": (TABLE, lambda text: text.replace(",104.99,", ",104.9.9,"), "line 2 has own_ps '104.9.9'"),
    "own_ps not finite": (TABLE, lambda text: text.replace(",104.99,", ",nan,"), "line 2 has own_ps 'nan'"),
    "short row": (TABLE, lambda text: text.replace(",105.01,100\n", ",105.01\n"), "line 3 has 6 fields"),
    "header only": (TABLE, lambda text: text.splitlines()[0] + "\n", "has no table entry"),
    "empty csv": (TABLE, lambda text: "", "no column cell"),
    "unknown table": (TABLE, lambda text: text.replace(",cell_rise,0 0,", ",cell_sideways,0 0,"), "cell_sideways"),
    "no value anywhere": (TABLE, lambda text: blank_own(text), "no entry that carries a value"),
    "csv not text": (TABLE, b"cell,arc\n\xff\xfe\n", "not readable CSV"),
    "report not an object": (RUN, lambda text: "[]", "not laid out as a signoff report"),
    "report cut short": (RUN, lambda text: text[:200], "not whole JSON"),
    "no arcs check": (RUN, lambda text: json.dumps({"version": "1.6c", "name": "anark", "verdict": "PASS", "checks": {}}), "'arcs'"),
    "no verdict": (RUN, lambda text: text.replace('"verdict"', '"outcome"'), "'verdict'"),
    "table_ps a string": (RUN, lambda text: text.replace('"table_ps": 101,', '"table_ps": "101",'), "table_ps '101'"),
    "ngspice_ps missing": (RUN, lambda text: with_items(text, [{key: value for key, value in item.items() if key != "ngspice_ps"}
                                                                for item in items_of(text)]), "ngspice_ps None"),
    "ngspice_ps garbled": (RUN, lambda text: text.replace('"ngspice_ps": [50, 50]', '"ngspice_ps": [50, "x"]'), "ngspice_ps 'x'"),
    "item name garbled": (RUN, lambda text: text.replace("tt/slew/CLK-QN/fall", "tt/slew-CLK-QN-fall"), "no CELL/CORNER"),
    "no item at tt": (RUN, lambda text: text.replace("/tt/", "/ff/"), "no arcs item with table_ps at corner tt"),
    "every ngspice_ps empty": (RUN, lambda text: with_items(text, [item | {"ngspice_ps": []} for item in items_of(text)]),
                               "no arcs item at corner tt that carries a value"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_missing_or_garbled_input_fails(tmp_path, name):
    print(f"kit comparison: {name} must fail")
    folder = copy_case(tmp_path)
    file, change, words = GARBLED[name]
    path = folder / file
    if change is None:
        path.unlink()
    elif isinstance(change, bytes):
        path.write_bytes(change)
    else:
        path.write_text(change(path.read_text()))
    out = tmp_path / "kit-comparison.md"
    with pytest.raises(AnarkError) as caught:
        kit_comparison_report(folder, out)
    message = str(caught.value)
    assert str(path) in message
    assert words in message
    assert "\n" not in message
    assert not out.exists()
