import json
import shutil

import pytest

from blameshift.liberty import LibertyError, read_constraints, write

CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def written(cases, tmp_path):
    paths, left_out = write(cases / "run_small", tmp_path, "blameshift liberty --run run_small")
    assert not left_out
    return paths[0]


def test_rising_knee_fills_setup_rise_and_hold_fall(written):
    tables = read_constraints(written, CELL)

    clocks, datas, setup = tables["setup_rising", "rise_constraint"]
    _, _, hold = tables["hold_rising", "fall_constraint"]
    assert clocks == [0.01, 0.5]
    assert datas == [0.01, 0.2, 1.5]
    assert setup[1][2] == pytest.approx(0.224)
    assert hold[1][2] == pytest.approx(0.074)


def test_falling_knee_fills_setup_fall_and_hold_rise(written):
    tables = read_constraints(written, CELL)

    _, _, setup = tables["setup_rising", "fall_constraint"]
    _, _, hold = tables["hold_rising", "rise_constraint"]
    assert setup[0][1] == pytest.approx(1.117)
    assert hold[0][1] == pytest.approx(0.966)


def test_setup_is_largest_over_hold_edge_slews_in_either_order(cases, tmp_path):
    from blameshift.liberty import constraint_tables
    from blameshift.run import read_csv
    rows = read_csv(cases / "run_small" / "constraints.csv")
    tables, _ = constraint_tables(rows, CELL, "largest_knee")
    base = tables["setup_rising", "rise_constraint"][2][0][0]

    # The largest of 0.101, 0.104 and 0.107 at the first data slew, then swap which one is largest
    for row in rows:
        if row["edge"] == "rise" and row["clock_slew_ns"] == "0.01" and row["lead_slew_ns"] == "0.01":
            row["s_written_ps"] = {"0.01": "150", "0.2": "104", "1.5": "107"}[row["trail_slew_ns"]]
    first, _ = constraint_tables(rows, CELL, "largest_knee")
    for row in rows:
        if row["edge"] == "rise" and row["clock_slew_ns"] == "0.01" and row["lead_slew_ns"] == "0.01":
            row["s_written_ps"] = {"0.01": "104", "0.2": "107", "1.5": "150"}[row["trail_slew_ns"]]
    second, _ = constraint_tables(rows, CELL, "largest_knee")

    assert base == pytest.approx(0.107)
    assert first["setup_rising", "rise_constraint"][2][0][0] == pytest.approx(0.150)
    assert second["setup_rising", "rise_constraint"][2][0][0] == pytest.approx(0.150)


def test_guard_raises_each_entry_by_its_own_node(cases, tmp_path):
    from blameshift.guard import write
    from blameshift.liberty import constraint_tables
    from blameshift.run import read_csv
    rows = read_csv(cases / "run_small" / "constraints.csv")
    plain, _ = constraint_tables(rows, CELL, "largest_knee")
    clocks, datas, _ = plain["setup_rising", "rise_constraint"]
    # Every node's guard differs, and each edge and entry has its own.
    found = {(edge, entry): [[offset + 10 * i + j for j in range(len(datas))] for i in range(len(clocks))]
             for offset, (edge, entry) in enumerate([("rise", "setup"), ("rise", "hold"), ("fall", "setup"), ("fall", "hold")])}
    path = tmp_path / "guard.json"
    write(path, found, clocks, datas, "test")

    guarded, _ = constraint_tables(rows, CELL, "largest_knee", path)

    for (timing_type, table), edge, entry in ((("setup_rising", "rise_constraint"), "rise", "setup"),
                                              (("hold_rising", "fall_constraint"), "rise", "hold"),
                                              (("setup_rising", "fall_constraint"), "fall", "setup"),
                                              (("hold_rising", "rise_constraint"), "fall", "hold")):
        for i in range(len(clocks)):
            for j in range(len(datas)):
                extra = found[edge, entry][i][j] / 1000
                assert guarded[timing_type, table][2][i][j] == pytest.approx(plain[timing_type, table][2][i][j] + extra,
                                                                            abs=1e-12)


def test_template_puts_clock_on_index_1(written):
    text = written.read_text()
    template = text[text.index('lu_table_template ("constraint_'):]
    template = template[:template.index("}")]

    assert template.index("variable_1 : related_pin_transition") < template.index("variable_2 : constrained_pin_transition")
    assert 'index_1 ("0.01, 0.5")' in template
    assert 'index_2 ("0.01, 0.2, 1.5")' in template


def test_header_names_generator_and_rule(written):
    head = written.read_text().splitlines()[:3]

    assert "blameshift liberty --run run_small" in head[0]
    assert "knee" in head[2]


def test_unmet_knee_leaves_setup_and_hold_out(cases, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(cases / "run_small", folder)
    text = (folder / "constraints.csv").read_text().splitlines()
    text[3] = text[3].replace(",met,", ",unmet,").rstrip(",") + ",knee bound 1.2 ps is over 1 ps"
    assert ",unmet," in text[3]
    (folder / "constraints.csv").write_text("\n".join(text) + "\n")

    paths, left_out = write(folder, tmp_path / "lib", "test")

    assert len(left_out) == 1 and "1.2 ps" in left_out[0]
    assert "setup_rising" not in paths[0].read_text()


def test_configured_reason_leaves_setup_and_hold_out(cases, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(cases / "run_small", folder)
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["settings"]["constraint"]["left_out"] = "they miss the off-grid check"
    (folder / "manifest.json").write_text(json.dumps(manifest))

    paths, left_out = write(folder, tmp_path / "lib", "test")

    text = paths[0].read_text()
    assert left_out == ["sky130_fd_sc_hd__dfxtp_1 setup and hold: they miss the off-grid check"]
    assert "setup_rising" not in text and "hold_rising" not in text
    assert "Setup and hold are not written: they miss the off-grid check" in text.splitlines()[2]
    assert read_constraints(paths[0], "sky130_fd_sc_hd__dfxtp_1", optional=True) == {}
    with pytest.raises(LibertyError, match="0 of the 4"):
        read_constraints(paths[0], "sky130_fd_sc_hd__dfxtp_1")


def test_proof_only_run_is_refused(cases, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(cases / "run_small", folder)
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["proof_only"] = True
    (folder / "manifest.json").write_text(json.dumps(manifest))

    with pytest.raises(LibertyError, match="proof slew pair alone"):
        write(folder, tmp_path / "lib", "test")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(LibertyError, match="manifest.json"):
        write(tmp_path / "nothing", tmp_path, "test")


def test_garbled_table_fails_on_read_back(written):
    text = written.read_text()
    start = text.index("timing_type : setup_rising")
    text = text[:start] + text[start:].replace('index_2 ("0.01, 0.2, 1.5")', 'index_2 ("0.01, 0.2")', 1)
    written.write_text(text)

    with pytest.raises(LibertyError, match="does not match its index"):
        read_constraints(written, CELL)


def test_missing_hold_table_fails_on_read_back(written):
    text = written.read_text().replace("timing_type : hold_rising;", "timing_type : hold_falling;")
    written.write_text(text)

    with pytest.raises(LibertyError, match="2 of the 4"):
        read_constraints(written, CELL)


@pytest.mark.parametrize("name, point", [("slow_edge", "knee"), ("largest_knee", "hold_line"), ("mirror", "hold_line")])
def test_points_of_another_rule_are_not_written(cases, name, point):
    from blameshift.liberty import LibertyError, constraint_tables
    from blameshift.run import read_csv
    rows = read_csv(cases / "run_small" / "constraints.csv")
    for row in rows:
        row["point"] = point if row["lead_slew_ns"] != row["trail_slew_ns"] else "knee"

    with pytest.raises(LibertyError, match=f"holds a {point} point .* but the {name} rule writes from"):
        constraint_tables(rows, CELL, name)


def test_run_without_a_rule_is_not_written(cases, tmp_path):
    import shutil
    from blameshift.liberty import LibertyError, write
    folder = tmp_path / "run"
    shutil.copytree(cases / "run_small", folder)
    (folder / "manifest.json").write_text((folder / "manifest.json").read_text().replace('"largest_knee"', '"nokit"'))

    with pytest.raises(LibertyError, match="no written-point rule 'nokit'"):
        write(folder, tmp_path / "out", "test")


# A cell with an asynchronous reset and a second, inverted output

@pytest.fixture
def reset_library(cases, tmp_path):
    from blameshift.liberty import write
    paths, left_out = write(cases / "run_reset", tmp_path, "test")
    assert not left_out
    return paths[0]


def test_reset_cell_writes_its_state_pins_and_arcs(reset_library):
    from blameshift.liberty import read_pin_tables
    text = reset_library.read_text()

    assert 'ff ("IQ", "IQN") {' in text and 'clear : "!RESET_B";' in text
    assert 'function : "IQN";' in text and 'voltage_map (VDD, 1.2);' in text and 'pg_pin ("VSS")' in text
    assert "VPWR" not in text
    reset = read_pin_tables(reset_library, "sg13g2_dfrbp_1", "RESET_B")
    assert set(reset) == {("CLK", "recovery_rising", "rise_constraint"), ("CLK", "removal_rising", "rise_constraint"),
                          ("RESET_B", "min_pulse_width", "fall_constraint")}
    # Recovery at clock 2.5074 ns and RESET_B 0.0186 ns: the made-up value of that row
    assert reset["CLK", "recovery_rising", "rise_constraint"][2][1][0] == pytest.approx(0.323)
    q_n = read_pin_tables(reset_library, "sg13g2_dfrbp_1", "Q_N")
    assert set(q_n) == {("CLK", "rising_edge", table) for table in ("cell_rise", "cell_fall", "rise_transition",
                                                                      "fall_transition")} | {
        ("RESET_B", "preset", "cell_rise"), ("RESET_B", "preset", "rise_transition")}


def test_outputs_read_back_by_transition(cases, reset_library):
    from blameshift.kits import kit
    from blameshift.liberty import check_outputs
    from blameshift.run import read_csv

    assert check_outputs(reset_library, "sg13g2_dfrbp_1", kit("sg13g2"), read_csv(cases / "run_reset" / "arcs.csv")) == []


def test_q_n_written_with_its_transitions_swapped_fails(cases, reset_library):
    from blameshift.kits import kit
    from blameshift.liberty import check_outputs
    from blameshift.run import read_csv
    text = reset_library.read_text()
    start = text.index('    pin ("Q_N") {')
    body = text[start:].replace("cell_rise (", "cell_swap (").replace("cell_fall (", "cell_rise (").replace("cell_swap (", "cell_fall (")
    reset_library.write_text(text[:start] + body)

    problems = check_outputs(reset_library, "sg13g2_dfrbp_1", kit("sg13g2"), read_csv(cases / "run_reset" / "arcs.csv"))

    assert any(problem.startswith("Q_N rising_edge cell_fall") for problem in problems)


def test_reset_table_with_an_unmet_point_is_left_out(cases, tmp_path):
    import shutil
    from blameshift.liberty import read_pin_tables, write
    folder = tmp_path / "run"
    shutil.copytree(cases / "run_reset", folder)
    lines = (folder / "arcs.csv").read_text().splitlines()
    dropped = next(number for number, line in enumerate(lines) if line.split(",")[1] == "removal_rising")
    (folder / "arcs.csv").write_text("\n".join(lines[:dropped] + lines[dropped + 1:]) + "\n")

    paths, left_out = write(folder, tmp_path / "out", "test")

    assert left_out == ["sg13g2_dfrbp_1 removal_rising: 1 of 4 points unmet, the first at 0.0186/0.0186 ns"]
    kinds = {key[1] for key in read_pin_tables(paths[0], "sg13g2_dfrbp_1", "RESET_B")}
    assert kinds == {"recovery_rising", "min_pulse_width"}


def test_reset_tables_take_their_own_grid(cases, tmp_path):
    import json
    import shutil
    from blameshift.liberty import read_pin_tables, write
    folder = tmp_path / "run"
    shutil.copytree(cases / "run_reset", folder)
    manifest = json.loads((folder / "manifest.json").read_text())
    # A RESET_B slew of its own between the constraint grid's two, with made-up values there
    manifest["settings"]["reset"] = {"clock_slews_ns": [0.0186, 2.5074], "reset_slews_ns": [0.0186, 0.9, 2.5074]}
    (folder / "manifest.json").write_text(json.dumps(manifest))
    added = [f"sg13g2_dfrbp_1,{kind},RESET_B,CLK,{clock},0.9,{value},ns,0.0003"
             for kind, clock, value in (("recovery_rising", 0.0186, 0.4), ("recovery_rising", 2.5074, 0.41),
                                        ("removal_rising", 0.0186, 0.06), ("removal_rising", 2.5074, 0.07))]
    (folder / "arcs.csv").write_text((folder / "arcs.csv").read_text() + "\n".join(added) + "\n")

    paths, left_out = write(folder, tmp_path / "out", "test")

    assert left_out == []
    recovery = read_pin_tables(paths[0], "sg13g2_dfrbp_1", "RESET_B")["CLK", "recovery_rising", "rise_constraint"]
    assert recovery[1] == [0.0186, 0.9, 2.5074]
    assert recovery[2] == [[0.317, 0.4, 0.32], [0.323, 0.41, 0.326]]
    assert 'lu_table_template ("reset_timing_2x3")' in paths[0].read_text()


def test_reset_entries_carry_their_guard(cases, tmp_path):
    import json
    import shutil
    from blameshift.guard import write as write_guard
    from blameshift.liberty import read_pin_tables, write
    folder = tmp_path / "run"
    shutil.copytree(cases / "run_reset", folder)
    grid = [0.0186, 2.5074]
    guard_path = tmp_path / "reset_guard.json"
    write_guard(guard_path, {("reset", "recovery"): [[1.0, 2.0], [3.0, 4.0]], ("reset", "removal"): [[0.0, 0.5], [0.0, 0.0]]},
                grid, grid, "test")
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["settings"]["reset"] = {"clock_slews_ns": grid, "reset_slews_ns": grid, "guard": str(guard_path)}
    (folder / "manifest.json").write_text(json.dumps(manifest))

    paths, _ = write(folder, tmp_path / "out", "test")

    tables = read_pin_tables(paths[0], "sg13g2_dfrbp_1", "RESET_B")
    # Recovery at clock 2.5074 ns and RESET_B 0.0186 ns: 0.323 ns and 3 ps; removal at 0.0186/2.5074 ns: 0.052 ns and 0.5 ps
    assert tables["CLK", "recovery_rising", "rise_constraint"][2][1][0] == pytest.approx(0.326)
    assert tables["CLK", "removal_rising", "rise_constraint"][2][0][1] == pytest.approx(0.0525)
    assert "raised by its interpolation guard" in paths[0].read_text()


def test_reset_guard_of_another_grid_fails(cases, tmp_path):
    import json
    import shutil
    from blameshift.guard import GuardError, write as write_guard
    from blameshift.liberty import write
    folder = tmp_path / "run"
    shutil.copytree(cases / "run_reset", folder)
    guard_path = tmp_path / "reset_guard.json"
    write_guard(guard_path, {("reset", "recovery"): [[0.0] * 3] * 2, ("reset", "removal"): [[0.0] * 3] * 2},
                [0.0186, 2.5074], [0.0186, 1.0, 2.5074], "test")
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["settings"]["reset"] = {"clock_slews_ns": [0.0186, 2.5074], "reset_slews_ns": [0.0186, 2.5074],
                                     "guard": str(guard_path)}
    (folder / "manifest.json").write_text(json.dumps(manifest))

    with pytest.raises(GuardError, match="made for the grid"):
        write(folder, tmp_path / "out", "test")


@pytest.mark.parametrize("sample", [True, False])
def test_a_ci_sample_says_it_is_not_for_timing(cases, tmp_path, sample):
    import json
    import shutil
    from blameshift.liberty import write
    folder = tmp_path / "run"
    shutil.copytree(cases / "run_reset", folder)
    if sample:
        manifest = json.loads((folder / "manifest.json").read_text())
        manifest["settings"]["constraint"]["points"] = "lib/sg13g2_typ/{cell}.points.csv"
        (folder / "manifest.json").write_text(json.dumps(manifest))

    paths, _ = write(folder, tmp_path / "out", "test")

    assert ("not for timing" in paths[0].read_text()) is sample
