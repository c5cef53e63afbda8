import pytest

from blameshift.compare import CompareError, arcs, compare, entries, main
from blameshift.run import ARC_COLUMNS, CONSTRAINT_COLUMNS, write_csv

CELL = "sky130_fd_sc_hd__dfxtp_1"
CLOCK = 0.1
SLEWS = (0.01, 0.2)


def knee(edge, lead, trail, s, h, bound, status="met"):
    """A constraints.csv row: the knee (s, h) with its bound, the asymptotes 30 ps inside it with bounds
    of a fifth and a tenth of the knee's."""
    return {"cell": CELL, "edge": edge, "clock_slew_ns": str(CLOCK), "lead_slew_ns": str(lead),
            "trail_slew_ns": str(trail), "s_inf_ps": str(s - 30), "s_inf_bound_ps": str(bound / 5),
            "h_inf_ps": str(h - 30), "h_inf_bound_ps": str(bound / 10), "s_knee_ps": str(s), "h_knee_ps": str(h),
            "knee_bound_ps": str(bound), "s_written_ps": str(s + bound), "h_written_ps": str(h + bound),
            "status": status}


def grid():
    """Both edges over one clock slew and two data slews, every value its own."""
    places = [(edge, lead, trail) for edge in ("rise", "fall") for lead in SLEWS for trail in SLEWS]
    return [knee(edge, lead, trail, 100 + 7 * number, -40 - 3 * number, 1 + 0.25 * number)
            for number, (edge, lead, trail) in enumerate(places)]


def moved(rows, shifts, column="s_knee_ps"):
    """A copy of the rows with a figure of the rows at the given row numbers shifted by ps."""
    rows = [dict(row) for row in rows]
    for number, shift in shifts.items():
        rows[number][column] = str(float(rows[number][column]) + shift)
    return rows


def arc(table, index_2, value):
    return {"cell": CELL, "table": table, "pin": "Q", "related_pin": "CLK", "index_1": "0.01",
            "index_2": str(index_2), "value": str(value), "unit": "ns"}


def write_run(folder, rows, arc_rows):
    folder.mkdir()
    write_csv(folder / "constraints.csv", rows, CONSTRAINT_COLUMNS)
    write_csv(folder / "arcs.csv", arc_rows, ARC_COLUMNS)
    return str(folder)


S_KNEE = ("rise D s_knee", CELL, CLOCK, 0.01)


# entries: the contour figures at equal slews

def test_equal_slew_rows_give_four_figures_each_with_its_bound():
    found = entries(grid(), "old")

    # Rows 0 and 3 of each edge are the equal-slew ones; the unequal rows are not compared.
    assert len(found) == 2 * 2 * 4
    assert found[S_KNEE] == (100.0, 1.0)
    assert found[("rise D h_inf", CELL, CLOCK, 0.2)] == (-49.0 - 30, 1.75 / 10)
    assert found[("fall D s_inf", CELL, CLOCK, 0.01)] == (128.0 - 30, 2.0 / 5)


def test_unmet_equal_slew_knee_fails():
    rows = grid()
    rows[3]["status"] = "unmet"

    with pytest.raises(CompareError, match=r"old: the knee rise 0.1/0.2 ns is unmet"):
        entries(rows, "old")


def test_unmet_unequal_point_is_not_compared():
    rows = grid()
    rows[1]["status"] = "unmet"

    assert entries(rows, "old") == entries(grid(), "old")


@pytest.mark.parametrize("column, text", [("s_knee_ps", "1.0.7"), ("knee_bound_ps", ""), ("h_inf_bound_ps", "x"),
                                          ("trail_slew_ns", "fast")])
def test_garbled_number_names_its_column(column, text):
    rows = grid()
    rows[4][column] = text

    with pytest.raises(CompareError, match=f"old: {column} is '{text}', not a number"):
        entries(rows, "old")


def test_run_without_knees_fails():
    with pytest.raises(CompareError, match="old has no knee at equal slews"):
        entries([], "old")


# against the bounds

@pytest.mark.parametrize("shift, over", [(2.01, True), (1.99, False)])
def test_difference_against_the_sum_of_bounds(shift, over):
    summary, outside = compare(grid(), moved(grid(), {0: shift}))

    assert outside == ([(pytest.approx(shift), 2.0, S_KNEE)] if over else [])
    assert ("rise D s_knee", 2, pytest.approx(shift), 2.0, int(over)) in summary


@pytest.mark.parametrize("first, second, allowed", [(0.5, 0.8, 3.5), (0.8, 0.5, 2.0)])
def test_largest_difference_of_a_figure(first, second, allowed):
    summary, outside = compare(grid(), moved(grid(), {0: first, 3: second}))

    assert ("rise D s_knee", 2, pytest.approx(0.8), allowed, 0) in summary
    assert outside == []


def test_run_that_lacks_a_figure_fails():
    rows = grid()
    for row in rows:
        row["lead_slew_ns"] = row["lead_slew_ns"].replace("0.2", "0.3")
        row["trail_slew_ns"] = row["trail_slew_ns"].replace("0.2", "0.3")

    with pytest.raises(CompareError, match="new has no figure at .* which old has"):
        compare(grid(), rows)


def test_figures_at_added_slews_are_not_judged():
    rows = grid() + [knee(edge, lead, trail, 50.0, -90.0, 0.5) for edge in ("rise", "fall")
                     for lead, trail in ((0.01, 0.4), (0.2, 0.4), (0.4, 0.4), (0.4, 0.01), (0.4, 0.2))]

    summary, over = compare(grid(), rows)

    assert sum(row[1] for row in summary) == 16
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
    with pytest.raises(CompareError, match="arcs.csv of new lacks points that old holds"):
        arcs([arc("cell_rise", 0.001, 0.3)], [arc("cell_rise", 0.002, 0.3)])


def test_arcs_of_a_fuller_grid_judge_the_shared_points():
    old = [arc("cell_rise", 0.001, 0.3)]
    new = [arc("cell_rise", 0.001, 0.303), arc("cell_rise", 0.002, 0.9)]

    assert arcs(old, new)["cell_rise"] == (1, pytest.approx(0.01), pytest.approx(3.0), None, 0)


# command line

@pytest.mark.parametrize("shift, code", [(2.01, 1), (1.99, 0)])
def test_exit_code_follows_the_bounds(tmp_path, capsys, shift, code):
    old = write_run(tmp_path / "old", grid(), [arc("cell_rise", 0.001, 0.3)])
    new = write_run(tmp_path / "new", moved(grid(), {0: shift}), [arc("cell_rise", 0.001, 0.303)])

    assert main([old, new]) == code
    assert ("over: rise D s_knee" in capsys.readouterr().out) == (code == 1)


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
