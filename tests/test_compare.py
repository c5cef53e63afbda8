import pytest

from blameshift.compare import CompareError, arcs, compare, entries, main
from blameshift.run import ARC_COLUMNS, CONSTRAINT_COLUMNS, write_csv

CELL = "sky130_fd_sc_hd__dfxtp_1"
CLOCK = 0.1
SLEWS = (0.01, 0.2)
SETUP_RISE = ("setup rise_constraint", CELL, CLOCK, 0.01)


def knee(edge, lead, trail, s, h, bound, status="met"):
    return {"cell": CELL, "edge": edge, "clock_slew_ns": str(CLOCK), "lead_slew_ns": str(lead),
            "trail_slew_ns": str(trail), "s_written_ps": str(s), "h_written_ps": str(h),
            "knee_bound_ps": str(bound), "status": status}


def grid():
    """Both edges over one clock slew and two data slews, every value its own."""
    places = [(edge, lead, trail) for edge in ("rise", "fall") for lead in SLEWS for trail in SLEWS]
    return [knee(edge, lead, trail, 100 + 7 * number, -40 - 3 * number, 1 + 0.25 * number)
            for number, (edge, lead, trail) in enumerate(places)]


def moved(rows, shifts):
    """A copy of the rows with s of the knees at the given row numbers shifted by ps."""
    rows = [dict(row) for row in rows]
    for number, shift in shifts.items():
        rows[number]["s_written_ps"] = str(float(rows[number]["s_written_ps"]) + shift)
    return rows


def arc(table, index_2, value):
    return {"cell": CELL, "table": table, "pin": "Q", "related_pin": "CLK", "index_1": "0.01",
            "index_2": str(index_2), "value": str(value), "unit": "ns"}


def write_run(folder, rows, arc_rows):
    folder.mkdir()
    write_csv(folder / "constraints.csv", rows, CONSTRAINT_COLUMNS)
    write_csv(folder / "arcs.csv", arc_rows, ARC_COLUMNS)
    return str(folder)


# entries

@pytest.mark.parametrize("first, second", [(101.0, 104.0), (104.0, 101.0)])
def test_entry_is_the_largest_knee_with_its_bound(first, second):
    rows = [knee("rise", 0.01, 0.01, first, -40, 2.0), knee("rise", 0.01, 0.2, second, -45, 3.0),
            knee("rise", 0.2, 0.01, 90.0, -60, 1.0), knee("rise", 0.2, 0.2, 95.0, -50, 1.0)]

    found = entries(rows, "old")

    assert found[SETUP_RISE] == (104.0, 2.0 if first > second else 3.0)
    assert found[("hold fall_constraint", CELL, CLOCK, 0.2)] == (-45.0, 3.0)


def test_grid_writes_four_tables_of_two():
    found = entries(grid(), "old")

    assert len(found) == 8
    assert found[SETUP_RISE] == (107.0, 1.25)
    assert found[("hold rise_constraint", CELL, CLOCK, 0.01)] == (-52.0, 2.0)


def test_unmet_knee_fails():
    rows = grid()
    rows[2]["status"] = "unmet"

    with pytest.raises(CompareError, match=r"old: the knee rise 0.1/0.2/0.01 ns is unmet"):
        entries(rows, "old")


@pytest.mark.parametrize("column, text", [("s_written_ps", "1.0.7"), ("knee_bound_ps", ""), ("trail_slew_ns", "fast")])
def test_garbled_number_names_its_column(column, text):
    rows = grid()
    rows[5][column] = text

    with pytest.raises(CompareError, match=f"old: {column} is '{text}', not a number"):
        entries(rows, "old")


def test_run_without_knees_fails():
    with pytest.raises(CompareError, match="old has no knee"):
        entries([], "old")


# against the bounds

@pytest.mark.parametrize("shift, over", [(2.51, True), (2.49, False)])
def test_difference_against_the_sum_of_bounds(shift, over):
    summary, outside = compare(grid(), moved(grid(), {1: shift}))

    assert outside == ([(pytest.approx(shift), 2.5, SETUP_RISE)] if over else [])
    assert ("setup rise_constraint", 2, pytest.approx(shift), 2.5, int(over)) in summary


@pytest.mark.parametrize("first, second, allowed", [(0.5, 0.8, 3.5), (0.8, 0.5, 2.5)])
def test_largest_difference_of_a_table(first, second, allowed):
    summary, outside = compare(grid(), moved(grid(), {1: first, 3: second}))

    assert ("setup rise_constraint", 2, pytest.approx(0.8), allowed, 0) in summary
    assert outside == []


def test_run_that_lacks_an_entry_fails():
    rows = grid()
    for row in rows:
        row["lead_slew_ns"] = row["lead_slew_ns"].replace("0.2", "0.3")
        row["trail_slew_ns"] = row["trail_slew_ns"].replace("0.2", "0.3")

    with pytest.raises(CompareError, match="new writes no entry at .* which old writes"):
        compare(grid(), rows)


def test_incomplete_grid_fails():
    rows = grid()[1:]

    with pytest.raises(CompareError, match=r"old: no knee at \(clock, setup edge, hold edge\)"):
        entries(rows, "old")


def test_entries_at_added_slews_are_not_judged():
    rows = grid() + [knee(edge, lead, trail, 50.0, -90.0, 0.5) for edge in ("rise", "fall")
                     for lead, trail in ((0.01, 0.4), (0.2, 0.4), (0.4, 0.4), (0.4, 0.01), (0.4, 0.2))]

    summary, over = compare(grid(), rows)

    assert sum(row[1] for row in summary) == 8
    assert not over


# arcs.csv

@pytest.mark.parametrize("first, second", [(0.01, 0.02), (0.02, 0.01)])
def test_largest_relative_difference_per_table(first, second):
    old = [arc("cell_rise", 0.001, 0.3), arc("cell_rise", 0.01, 0.4), arc("rise_transition", 0.001, 0.05)]
    new = [arc("cell_rise", 0.001, 0.3 * (1 + first)), arc("cell_rise", 0.01, 0.4 * (1 + second)),
           arc("rise_transition", 0.001, 0.0505)]

    found = arcs(old, new)

    # Differences in ps, from values in ns; rows without a bound are not judged.
    assert found["cell_rise"] == (2, pytest.approx(0.02), pytest.approx(1000 * max(0.3 * first, 0.4 * second)), None, 0)
    assert found["rise_transition"] == (1, pytest.approx(0.01), pytest.approx(0.5), None, 0)


@pytest.mark.parametrize("shift, over", [(0.00049, 0), (0.00051, 1)])
def test_pulse_width_against_the_sum_of_its_bounds(shift, over):
    # Bounds of 0.2 and 0.3 ps allow 0.5 ps.
    old = [dict(arc("min_pulse_width_high", "", 0.15), bound="0.0002")]
    new = [dict(arc("min_pulse_width_high", "", 0.15 + shift), bound="0.0003")]
    assert arcs(old, new)["min_pulse_width_high"][3:] == (pytest.approx(0.5), over)


def test_arcs_at_different_points_fail():
    with pytest.raises(CompareError, match="hold different points"):
        arcs([arc("cell_rise", 0.001, 0.3)], [arc("cell_rise", 0.002, 0.3)])


# command line

@pytest.mark.parametrize("shift, code", [(2.51, 1), (2.49, 0)])
def test_exit_code_follows_the_bounds(tmp_path, capsys, shift, code):
    old = write_run(tmp_path / "old", grid(), [arc("cell_rise", 0.001, 0.3)])
    new = write_run(tmp_path / "new", moved(grid(), {1: shift}), [arc("cell_rise", 0.001, 0.303)])

    assert main([old, new]) == code
    assert ("over: setup rise_constraint" in capsys.readouterr().out) == (code == 1)


@pytest.mark.parametrize("argv", [[], ["old"], ["old", "new", "third"]])
def test_usage_without_two_runs(argv):
    assert main(argv) == 2


def test_missing_run_folder_fails(tmp_path, capsys):
    old = write_run(tmp_path / "old", grid(), [arc("cell_rise", 0.001, 0.3)])

    assert main([old, str(tmp_path / "missing")]) == 1
    assert "constraints.csv is missing" in capsys.readouterr().err


def test_unknown_edge_fails_cleanly(tmp_path):
    rows = grid()
    rows[0]["edge"] = "rising"
    old = write_run(tmp_path / "old", grid(), [arc("cell_rise", 0.001, 0.3)])
    new = write_run(tmp_path / "new", rows, [arc("cell_rise", 0.001, 0.3)])

    assert main([old, new]) == 1


def test_garbled_arc_value_fails_cleanly(tmp_path):
    old = write_run(tmp_path / "old", grid(), [arc("cell_rise", 0.001, 0.3)])
    new = write_run(tmp_path / "new", grid(), [arc("cell_rise", 0.001, "0.3.1")])

    assert main([old, new]) == 1
