import pytest

from blameshift.pending import main


def test_project_rows_pass(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nblameshift:monitor  not built yet\n")

    assert main([str(path)]) == 0


@pytest.mark.parametrize("key", ["sky130hd:reference", "sky130hd:arcs:sky130_fd_sc_hd__dfxtp_1/tt/cell_rise",
                                 "blameshift:arcs:power", "blameshift:check:contour_direct",
                                 "blameshift:check:constraint_offgrid",
                                 "blameshift:check:contour_direct:sky130_fd_sc_hd__dfxtp_1/rise/knee..hold_branch_1",
                                 "blameshift:check:constraint_offgrid:sky130_fd_sc_hd__dfxtp_1/fall/0.9/1.2/1.2",
                                 "blameshift:check:timed_paths",
                                 "blameshift:check:timed_paths:sky130_fd_sc_hd__dfxtp_1.lib/l4_reg->c4a_reg/rise",
                                 "blameshift:check:energy_method"])
def test_accuracy_gate_row_fails(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"blameshift:monitor  not built yet\n{key}  12% over\n")

    assert main([str(path)]) == 1


def test_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("blameshift:monitor\n")

    with pytest.raises(SystemExit, match="key and its reason"):
        main([str(path)])


def test_missing_list_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        main([str(tmp_path / "pending")])


@pytest.mark.parametrize("key", ["blameshift:check:timed_paths_later", "blameshift:check:contour_directly",
                                 "blameshift:contour:refinement:sky130_fd_sc_hd__dfxtp_1/rise/setup_branch_3..setup_branch_2"])
def test_rows_that_are_no_accuracy_gate_pass(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"{key}  not built yet\n")

    assert main([str(path)]) == 0
