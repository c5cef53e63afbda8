import os
import re
import shutil
import subprocess

import pytest

from blameshift.liberty import read_constraints, write
from blameshift.interp import bilinear

CELL = "sky130_fd_sc_hd__dfxtp_1"


def lookup(lib, root, clock, rise, fall):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) is not on PATH")
    environment = dict(os.environ, LIB=str(lib), NETLIST=str(root / "sta" / "top_dfxtp_1.v"),
                       CLOCK_SLEW=str(clock), RISE_SLEW=str(rise), FALL_SLEW=str(fall))
    done = subprocess.run(["sta", "-no_init", "-exit", str(root / "sta" / "constraint_lookup.tcl")],
                          capture_output=True, text=True, env=environment, timeout=60)
    setup = re.search(r"(-?[\d.]+)\s+-?[\d.]+\s+library setup time", done.stdout)
    hold = re.search(r"(-?[\d.]+)\s+-?[\d.]+\s+library hold time", done.stdout)
    assert done.returncode == 0 and setup and hold, done.stdout + done.stderr
    return -float(setup[1]), float(hold[1])


@pytest.fixture
def lib(cases, tmp_path):
    paths, _ = write(cases / "run_small", tmp_path, "test")
    return paths[0]


@pytest.mark.parametrize("clock, rise, fall", [(0.5, 0.01, 0.01), (0.01, 0.5, 0.5), (0.01, 0.2, 1.5), (0.5, 1.5, 0.2)])
def test_opensta_reads_clock_on_index_1(lib, cases, clock, rise, fall):
    from conftest import ROOT
    tables = read_constraints(lib, CELL)
    clocks, datas, setup_rise = tables["setup_rising", "rise_constraint"]
    _, _, hold_fall = tables["hold_rising", "fall_constraint"]

    setup, hold = lookup(lib, ROOT, clock, rise, fall)

    assert setup == pytest.approx(bilinear(clocks, datas, setup_rise, clock, rise), abs=1e-4)
    assert hold == pytest.approx(bilinear(clocks, datas, hold_fall, clock, fall), abs=1e-4)


def test_opensta_off_grid_lookup_matches_bilinear(lib):
    from conftest import ROOT
    tables = read_constraints(lib, CELL)
    clocks, datas, setup_rise = tables["setup_rising", "rise_constraint"]

    setup, _ = lookup(lib, ROOT, 0.3, 0.9, 0.9)

    assert setup == pytest.approx(bilinear(clocks, datas, setup_rise, 0.3, 0.9), abs=1e-4)
