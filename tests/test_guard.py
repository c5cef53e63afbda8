import json

import pytest

from blameshift.guard import GuardError, guards, read, write

CLOCKS = [0.01, 0.5, 1.5]
DATAS = [0.01, 0.5, 1.5]


def middle_rows(shortfalls):
    """grid.csv rows of one pass: {(edge, entry, axis, middle, other): shortfall ps}, every other row 0."""
    rows = []
    for edge in ("rise", "fall"):
        for entry in ("setup", "hold", "s_inf"):
            for axis, index, others in (("clock", CLOCKS, DATAS), ("data", DATAS, CLOCKS)):
                for low, high in zip(index, index[1:]):
                    middle = (low + high) / 2
                    for other in others:
                        short = shortfalls.get((edge, entry, axis, middle, other), 0.0)
                        rows.append({"pass": 1, "edge": edge, "axis": axis, "middle_ns": str(middle),
                                     "other_ns": str(other), "entry": entry, "miss_ps": str(-short)})
    return rows


def test_cell_guard_adds_the_two_axes_and_reaches_its_four_corners():
    # Cell (0.01..0.5, 0.5..1.5): clock-axis shortfall 3 ps on its upper data line, data-axis 2 ps on its left clock line.
    rows = middle_rows({("rise", "hold", "clock", 0.255, 1.5): 3.0, ("rise", "hold", "data", 1.0, 0.01): 2.0})

    found = guards(rows, CLOCKS, DATAS)

    assert found["rise", "hold"] == [[0.0, 5.0, 5.0], [0.0, 5.0, 5.0], [0.0, 0.0, 0.0]]
    assert found["rise", "setup"] == [[0.0] * 3] * 3
    assert found["fall", "hold"] == [[0.0] * 3] * 3


@pytest.mark.parametrize("first, second", [(1.0, 4.0), (4.0, 1.0)])
def test_node_takes_the_larger_of_its_cells(first, second):
    # Two cells share the node (0.5, 0.5); each carries only a clock-axis shortfall.
    rows = middle_rows({("fall", "setup", "clock", 0.255, 0.5): first, ("fall", "setup", "clock", 1.0, 0.5): second})

    found = guards(rows, CLOCKS, DATAS)

    assert found["fall", "setup"][1][1] == max(first, second)
    assert found["fall", "setup"][0][1] == first
    assert found["fall", "setup"][2][1] == second


def test_interpolation_above_the_rule_needs_no_guard():
    rows = middle_rows({})
    for row in rows:
        row["miss_ps"] = "4.0"

    assert guards(rows, CLOCKS, DATAS)["rise", "setup"] == [[0.0] * 3] * 3


def test_missing_middle_fails():
    rows = [row for row in middle_rows({}) if not (row["axis"] == "data" and row["middle_ns"] == "1.0")]

    with pytest.raises(GuardError, match="no .* at the data middle 1 ns"):
        guards(rows, CLOCKS, DATAS)


def test_garbled_miss_fails():
    rows = middle_rows({})
    rows[3]["miss_ps"] = "short"

    with pytest.raises(GuardError, match="garbled"):
        guards(rows, CLOCKS, DATAS)


def test_file_round_trip_and_grid_check(tmp_path):
    found = guards(middle_rows({("rise", "setup", "data", 1.0, 0.5): 2.5}), CLOCKS, DATAS)
    path = tmp_path / "guard.json"
    write(path, found, CLOCKS, DATAS, "test")

    assert read(path, CLOCKS, DATAS) == {key: value for key, value in found.items()}
    with pytest.raises(GuardError, match="made for the grid"):
        read(path, CLOCKS, [0.01, 0.255, 0.5, 1.5])


@pytest.mark.parametrize("change", ["negative", "short row", "missing edge"])
def test_unusable_guard_file_fails(tmp_path, change):
    found = guards(middle_rows({}), CLOCKS, DATAS)
    path = tmp_path / "guard.json"
    write(path, found, CLOCKS, DATAS, "test")
    data = json.loads(path.read_text())
    if change == "negative":
        data["guards_ps"][0]["values"][0][0] = -1.0
    elif change == "short row":
        data["guards_ps"][0]["values"][0] = [0.0, 0.0]
    else:
        data["guards_ps"] = [item for item in data["guards_ps"] if item["edge"] != "fall"]
    path.write_text(json.dumps(data))

    with pytest.raises(GuardError, match="no usable"):
        read(path, CLOCKS, DATAS)


def test_missing_guard_file_fails(tmp_path):
    with pytest.raises(GuardError, match="missing"):
        read(tmp_path / "guard.json", CLOCKS, DATAS)


def reset_rows(shortfalls):
    """Reset study rows of one pass, {(entry, axis, middle, other): shortfall ps}, beside setup rows of the same grid."""
    rows = [row for row in middle_rows({}) if row["entry"] == "setup"]
    for entry in ("recovery", "removal"):
        for axis, index, others in (("clock", CLOCKS, DATAS), ("data", DATAS, CLOCKS)):
            for low, high in zip(index, index[1:]):
                middle = (low + high) / 2
                for other in others:
                    rows.append({"pass": 1, "edge": "reset", "axis": axis, "middle_ns": str(middle), "other_ns": str(other),
                                 "entry": entry, "miss_ps": str(-shortfalls.get((entry, axis, middle, other), 0.0))})
    return rows


def test_reset_guards_come_from_the_reset_rows_alone(tmp_path):
    from blameshift.guard import RESET_EDGES, RESET_ENTRIES
    # Removal short by 1.5 ps at the clock middle 1 ns on the 1.5 ns reset line: the upper right cell and its nodes.
    found = guards(reset_rows({("removal", "clock", 1.0, 1.5): 1.5}), CLOCKS, DATAS, RESET_ENTRIES)

    assert set(found) == {("reset", "recovery"), ("reset", "removal")}
    assert found["reset", "removal"] == [[0.0] * 3, [0.0, 1.5, 1.5], [0.0, 1.5, 1.5]]
    assert found["reset", "recovery"] == [[0.0] * 3] * 3
    path = tmp_path / "reset_guard.json"
    write(path, found, CLOCKS, DATAS, "test")
    assert read(path, CLOCKS, DATAS, RESET_ENTRIES, RESET_EDGES) == found
    # A setup guard file is not a reset guard file.
    with pytest.raises(GuardError, match="no usable reset recovery guards"):
        write(path, guards(middle_rows({}), CLOCKS, DATAS), CLOCKS, DATAS, "test")
        read(path, CLOCKS, DATAS, RESET_ENTRIES, RESET_EDGES)
