"""One pessimism figure against a second simulation: the setup pessimism of the committed library's
rising-D pair at 10 ps clock slew, 10 ps setup edge and 1.5 ns hold edge.

The figure comes from the study's bisection at the written hold. The pair pulled in by the figure
less 2 ps must still pass, and by the figure plus 2 ps must fail, each simulated as a pair on its own."""

import pytest

from blameshift.cache import Cache
from blameshift.config import load
from blameshift.context import Context, spiceinit
from blameshift.contour import NS, PS, Bench, pair_instances
from blameshift.liberty import read_constraints
from blameshift.pool import Pool
from blameshift.study import pessimism

from conftest import CELL, ROOT

pytestmark = pytest.mark.ngspice

LIBRARY = ROOT / "lib" / "sky130hd_tt" / f"{CELL}.lib"
CLOCK, LEAD, TRAIL = 0.01, 0.01, 1.5


@pytest.fixture
def context(tmp_path, cell_netlist):
    settings = load(ROOT / "configs" / "sky130hd_tt.toml")
    pool = Pool(workers=4, cache=Cache(tmp_path / "cache"), work=tmp_path / "work", spiceinit=spiceinit(settings))
    return Context(settings, CELL, pool, cell_netlist)


def entry(tables, timing_type, table, clock, slew):
    clocks, datas, values = tables[timing_type, table]
    return values[clocks.index(clock)][datas.index(slew)] * NS


def test_setup_pessimism_against_pairs_pulled_in_around_it(context):
    tables = read_constraints(LIBRARY, CELL)
    setup = entry(tables, "setup_rising", "rise_constraint", CLOCK, LEAD)
    hold = entry(tables, "hold_rising", "fall_constraint", CLOCK, TRAIL)
    bench = Bench(context, "rise", CLOCK * NS, LEAD * NS, TRAIL * NS)
    # The figure's bound does not enter the check, so its time-step term is a plain 0.5 ps here.
    stand_ins = {(kind, "rise"): 0.5 * PS for kind in ("setup_pessimism", "hold_pessimism")}

    item, = pessimism(context, [(bench, setup, hold)], "point", stand_ins)

    assert item.passed, item.note
    assert item.setup > 4 * PS, "the check needs a figure past the 2 ps pulls on both sides"
    verdicts = pair_instances(context, [(bench, setup - (item.setup - 2 * PS), hold),
                                        (bench, setup - (item.setup + 2 * PS), hold)], context.step, "point second")
    assert verdicts[0].passed, f"pulled in by {item.setup / PS - 2:.2f} ps the pair fails"
    assert not verdicts[1].passed, f"pulled in by {item.setup / PS + 2:.2f} ps the pair still passes"
