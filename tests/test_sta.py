import os
import re
import shutil
import subprocess

import pytest

from blameshift.interp import bilinear
from blameshift.liberty import read_constraints, write
from conftest import ROOT

# Cell, netlist and whether the slews of its cases are index positions rather than ns
LIBRARIES = {
    "sky130": ("sky130_fd_sc_hd__dfxtp_1", "top_dfxtp_1.v", False),
    "sg13g2": ("sg13g2_dfrbp_1", "top_dfrbp_1.v", True),
}

# The sg13g2 cases are positions along the committed file's own index (1.5 lies halfway between
# its second and third points), so they stay inside the index when the library is regenerated.
ON_INDEX_1 = [
    ("sky130", (0.5, 0.01, 0.01)),
    ("sky130", (0.01, 0.5, 0.5)),
    ("sky130", (0.01, 0.2, 1.5)),
    ("sky130", (0.5, 1.5, 0.2)),
    ("sg13g2", (1, 2, 2)),
    ("sg13g2", (2, 0, 3)),
    ("sg13g2", (0, 3, 1)),
]
OFF_GRID = [
    ("sky130", (0.3, 0.9, 0.9)),
    ("sg13g2", (0.4, 1.7, 1.3)),
    ("sg13g2", (2.6, 2.3, 2.8)),
]


# The committed sg13g2 library holds no setup or hold table while they miss the off-grid check.
LEFT_OUT = pytest.mark.xfail(strict=True, reason="listed miss (blameshift:table:sg13g2_dfrbp_1/setup_hold): "
                             "lib/sg13g2_typ/sg13g2_dfrbp_1.lib leaves setup and hold out")


def cases_of(points):
    return [pytest.param(name, point, id=f"{name}-" + "-".join(f"{value:g}" for value in point),
                         marks=[LEFT_OUT] if name == "sg13g2" else [])
            for name, point in points]


def along(axis, position):
    whole = min(int(position), len(axis) - 2)
    return axis[whole] + (position - whole) * (axis[whole + 1] - axis[whole])


def slews(name, tables, point):
    if not LIBRARIES[name][2]:
        return point
    clocks, rises, _ = tables["setup_rising", "rise_constraint"]
    _, falls, _ = tables["hold_rising", "fall_constraint"]
    clock, rise, fall = point
    return along(clocks, clock), along(rises, rise), along(falls, fall)


def lookup(lib, cell, netlist, clock, rise, fall):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) is not on PATH")
    environment = dict(os.environ, LIB=str(lib), NETLIST=str(netlist), CELL=cell,
                       CLOCK_SLEW=str(clock), RISE_SLEW=str(rise), FALL_SLEW=str(fall))
    done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "sta" / "constraint_lookup.tcl")],
                          capture_output=True, text=True, env=environment, timeout=60)
    output = done.stdout + done.stderr
    complaints = [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]
    assert not complaints, output

    setup = re.search(r"(-?[\d.]+)\s+-?[\d.]+\s+library setup time", done.stdout)
    hold = re.search(r"(-?[\d.]+)\s+-?[\d.]+\s+library hold time", done.stdout)
    assert done.returncode == 0 and setup and hold, output
    return -float(setup[1]), float(hold[1])


@pytest.fixture
def library(name, cases, tmp_path):
    cell, netlist, _ = LIBRARIES[name]
    if name == "sky130":
        paths, _ = write(cases / "run_small", tmp_path, "test")
        path = paths[0]
    else:
        path = ROOT / "lib" / "sg13g2_typ" / f"{cell}.lib"
    return path, cell, ROOT / "sta" / netlist


def against_bilinear(library, name, point, placed):
    """OpenSTA's setup and hold at the case's slews against bilinear interpolation of the file's own tables;
    placed(setup table, hold table, clock, rise, fall) asserts where the case lies."""
    path, cell, netlist = library
    tables = read_constraints(path, cell)
    setup_table, hold_table = tables["setup_rising", "rise_constraint"], tables["hold_rising", "fall_constraint"]
    clock, rise, fall = slews(name, tables, point)
    placed(setup_table, hold_table, clock, rise, fall)

    setup, hold = lookup(path, cell, netlist, clock, rise, fall)

    assert setup == pytest.approx(bilinear(*setup_table, clock, rise), abs=1e-4)
    assert hold == pytest.approx(bilinear(*hold_table, clock, fall), abs=1e-4)


@pytest.mark.parametrize("name, point", cases_of(ON_INDEX_1))
def test_opensta_reads_clock_on_index_1(library, name, point):
    def asymmetric(setup_table, hold_table, clock, rise, fall):
        assert clock != rise or clock != fall

    against_bilinear(library, name, point, asymmetric)


@pytest.mark.parametrize("name, point", cases_of(OFF_GRID))
def test_opensta_off_grid_lookup_matches_bilinear(library, name, point):
    def off_grid(setup_table, hold_table, clock, rise, fall):
        assert clock not in setup_table[0] + hold_table[0]
        assert rise not in setup_table[1] and fall not in hold_table[1]

    against_bilinear(library, name, point, off_grid)
